{% include "diffpair.spice.j2" %}

* test instance of the differential pair, with the taps of its body
.subckt {{ cell }} drain_a drain_b gate_a gate_b source {{ body }}
X1 drain_a drain_b gate_a gate_b source {{ body }} {{ name }}
.ends {{ cell }}
