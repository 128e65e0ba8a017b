{%- from "bootstrapped_switch_devices.j2" import switch -%}
* bootstrapped nmos sampling switch: vin to top while sample is high, open while sampleb is high
* the two clocks must not overlap at the opening; the coupling capacitors come from extraction
.subckt {{ cell }} {{ ports | join(" ") }}
{{- switch("XW", net, devices) }}
.ends {{ cell }}
