{% include "diffpair.spice.j2" %}

* strongarm latch comparator with output inverters, nor sr latch and clock inverter
* evaluates while clkb is low; q is high when inp is above inn
.subckt {{ cell }} inp inn clkb q qb vdd vss
{#- one instance per finger, each with its own mismatch draw as in the drawn cell #}
{%- macro mos(instance, d, g, s, b, dev) %}
{%- for index in range(1, dev.fingers + 1) %}
{{ instance }}_{{ index }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ dev.w }} l={{ dev.l }} ad={{ dev.area }} as={{ dev.area }} pd={{ dev.perimeter }} ps={{ dev.perimeter }}
{%- endfor %}
{%- endmacro %}

* clock inverter
{{- mos("XCLKN", "clk", "clkb", "vss", "vss", devices.clock_n) }}
{{- mos("XCLKP", "clk", "clkb", "vdd", "vdd", devices.clock_p) }}

* clocked tail, limited by an nfet on vdd for a low current density in the pair, and input pair
{{- mos("XTAIL", "tail", "clk", "foot", "vss", devices.tail) }}
{{- mos("XTL", "foot", "vdd", "vss", "vss", devices.tail_limit) }}
XPAIR dp dn inp inn tail vss {{ name }}

* regenerative latch
{{- mos("XLNP", "op", "on", "dp", "vss", devices.latch_n) }}
{{- mos("XLNN", "on", "op", "dn", "vss", devices.latch_n) }}
{{- mos("XLPP", "op", "on", "vdd", "vdd", devices.latch_p) }}
{{- mos("XLPN", "on", "op", "vdd", "vdd", devices.latch_p) }}

* reset of all four internal nodes
{{- mos("XROP", "op", "clk", "vdd", "vdd", devices.reset) }}
{{- mos("XRON", "on", "clk", "vdd", "vdd", devices.reset) }}
{{- mos("XRDP", "dp", "clk", "vdd", "vdd", devices.reset) }}
{{- mos("XRDN", "dn", "clk", "vdd", "vdd", devices.reset) }}

* tail precharge to a threshold below vdd, above any input less a threshold, so that every
* decision starts from one tail voltage whatever the last input was
{{- mos("XTR", "vdd", "clkb", "tail", "vss", devices.tail_reset) }}

* output inverters
{{- mos("XBNP", "s", "op", "vss", "vss", devices.buffer_n) }}
{{- mos("XBPP", "s", "op", "vdd", "vdd", devices.buffer_p) }}
{{- mos("XBNN", "r", "on", "vss", "vss", devices.buffer_n) }}
{{- mos("XBPN", "r", "on", "vdd", "vdd", devices.buffer_p) }}

* nor sr latch, holds while both inverters are low during reset
{{- mos("XQBNS", "qb", "s", "vss", "vss", devices.nor_n) }}
{{- mos("XQBNQ", "qb", "q", "vss", "vss", devices.nor_n) }}
{{- mos("XQBPS", "qbmid", "s", "vdd", "vdd", devices.nor_p) }}
{{- mos("XQBPQ", "qb", "q", "qbmid", "vdd", devices.nor_p) }}
{{- mos("XQNR", "q", "r", "vss", "vss", devices.nor_n) }}
{{- mos("XQNQB", "q", "qb", "vss", "vss", devices.nor_n) }}
{{- mos("XQPR", "qmid", "r", "vdd", "vdd", devices.nor_p) }}
{{- mos("XQPQB", "q", "qb", "qmid", "vdd", devices.nor_p) }}
.ends {{ cell }}
