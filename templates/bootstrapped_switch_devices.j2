{#- devices of one bootstrapped switch; net maps the switch's own net names to those of the cell that holds it -#}
{%- macro switch(prefix, net, devices) %}
{%- for name, device in devices.items() %}
{%- for index in range(1, device.fingers + 1) %}
{{ prefix }}{{ name }}_{{ index }} {{ net[device.drain] }} {{ net[device.gate] }} {{ net[device.source] }} {{ net[device.body] }} {{ device.model }} w={{ device.w }} l={{ device.l }} ad={{ device.area }} as={{ device.area }} pd={{ device.perimeter }} ps={{ device.perimeter }}
{%- endfor %}
{%- endfor %}
{%- endmacro %}
