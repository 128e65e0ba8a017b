{% include "diffpair.spice.j2" %}

* test instance of the differential pair, with its substrate taps
.subckt {{ cell }} drain_a drain_b gate_a gate_b source vss
X1 drain_a drain_b gate_a gate_b source vss {{ name }}
.ends {{ cell }}
