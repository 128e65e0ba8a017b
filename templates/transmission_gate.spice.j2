* transmission-gate switch between a and b, closed while gate_n is high and gate_p low
* each finger is its own instance, as in the drawn cell
.subckt {{ cell }} {{ ports | join(" ") }}
{%- for index in range(1, n.fingers + 1) %}
XN_{{ index }} a gate_n b vss {{ n.model }} w={{ n.w }} l={{ n.l }} ad={{ n.area }} as={{ n.area }} pd={{ n.perimeter }} ps={{ n.perimeter }}
{%- endfor %}
{%- for index in range(1, p.fingers + 1) %}
XP_{{ index }} a gate_p b vdd {{ p.model }} w={{ p.w }} l={{ p.l }} ad={{ p.area }} as={{ p.area }} pd={{ p.perimeter }} ps={{ p.perimeter }}
{%- endfor %}
.ends {{ cell }}
