* interdigitated differential pair, {{ pattern }} with {{ dummies }} dummy finger(s) at each end
* every finger is its own instance, so that each draws its own mismatch as in the drawn cell
.subckt {{ name }} drain_a drain_b gate_a gate_b source body
{%- for index in range(1, fingers_a + 1) %}
XA_{{ index }} drain_a gate_a source body {{ model }} w={{ w }} l={{ l }} ad={{ area }} as={{ area }} pd={{ perimeter }} ps={{ perimeter }}
{%- endfor %}
{%- for index in range(1, fingers_b + 1) %}
XB_{{ index }} drain_b gate_b source body {{ model }} w={{ w }} l={{ l }} ad={{ area }} as={{ area }} pd={{ perimeter }} ps={{ perimeter }}
{%- endfor %}
{%- for index in range(1, 2 * dummies + 1) %}
XDUMMY_{{ index }} source source source body {{ model }} w={{ w }} l={{ l }} ad={{ area }} as={{ area }} pd={{ perimeter }} ps={{ perimeter }}
{%- endfor %}
.ends {{ name }}
