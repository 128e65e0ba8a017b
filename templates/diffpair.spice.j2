* interdigitated differential pair, {{ pattern }} with {{ dummies }} dummy finger(s) at each end
.subckt {{ name }} drain_a drain_b gate_a gate_b source body
XA drain_a gate_a source body {{ model }} w={{ w }} l={{ l }} m={{ fingers_a }} ad={{ area }} as={{ area }} pd={{ perimeter }} ps={{ perimeter }}
XB drain_b gate_b source body {{ model }} w={{ w }} l={{ l }} m={{ fingers_b }} ad={{ area }} as={{ area }} pd={{ perimeter }} ps={{ perimeter }}
{%- if dummies %}
XDUMMY source source source body {{ model }} w={{ w }} l={{ l }} m={{ 2 * dummies }} ad={{ area }} as={{ area }} pd={{ perimeter }} ps={{ perimeter }}
{%- endif %}
.ends {{ name }}
