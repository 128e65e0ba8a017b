{%- from "bootstrapped_switch_devices.j2" import switch as sampling_switch -%}
* split capacitive dac, one array a side; the capacitors of the arrays and of the switches come from extraction
* a line high puts its bottom plate at vss; sample high closes the bootstrapped switches and sampleb high
* holds them open, the two never high together; reset high ties both lsb-side nodes to vss
.subckt {{ cell }} {{ ports | join(" ") }}
{%- macro mos(instance, d, g, s, b, dev) %}
{%- for index in range(1, dev.fingers + 1) %}
{{ instance }}_{{ index }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ dev.w }} l={{ dev.l }} ad={{ dev.area }} as={{ dev.area }} pd={{ dev.perimeter }} ps={{ dev.perimeter }}
{%- endfor %}
{%- endmacro %}
{% for side in sides %}
* side {{ side }}: bootstrapped sampling switch and lsb-side reset
{{- sampling_switch("XW" ~ side, nets[side], switch) }}
{{- mos("XR" ~ side, "lsb" ~ side, "reset", "vss", "vss", devices.reset) }}

* side {{ side }}: bottom-plate drivers
{%- for line in lines %}
{{- mos("XDN" ~ line ~ side, line ~ side ~ "_plate", line ~ side, "vss", "vss", devices.driver_n) }}
{{- mos("XDP" ~ line ~ side, line ~ side ~ "_plate", line ~ side, "vdd", "vdd", devices.driver_p) }}
{%- endfor %}
{% endfor %}
.ends {{ cell }}
