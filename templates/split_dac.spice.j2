* split capacitive dac, one array a side; the capacitors of the arrays come from extraction
* a line high puts its bottom plate at vss; sample high closes the switches, reset high
* ties both lsb-side nodes to vss
.subckt {{ cell }} {{ ports | join(" ") }}
{%- macro mos(instance, d, g, s, b, dev) %}
{%- for index in range(1, dev.fingers + 1) %}
{{ instance }}_{{ index }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ dev.w }} l={{ dev.l }} ad={{ dev.area }} as={{ dev.area }} pd={{ dev.perimeter }} ps={{ dev.perimeter }}
{%- endfor %}
{%- endmacro %}
{% for side in sides %}
* side {{ side }}: sampling switch and lsb-side reset
{{- mos("XSN" ~ side, "top" ~ side, "sample", "vin" ~ side, "vss", devices.switch_n) }}
{{- mos("XSP" ~ side, "top" ~ side, "sampleb", "vin" ~ side, "vdd", devices.switch_p) }}
{{- mos("XR" ~ side, "lsb" ~ side, "reset", "vss", "vss", devices.reset) }}

* side {{ side }}: bottom-plate drivers
{%- for line in lines %}
{{- mos("XDN" ~ line ~ side, line ~ side ~ "_plate", line ~ side, "vss", "vss", devices.driver_n) }}
{{- mos("XDP" ~ line ~ side, line ~ side ~ "_plate", line ~ side, "vdd", "vdd", devices.driver_p) }}
{%- endfor %}
{% endfor %}
.ends {{ cell }}
