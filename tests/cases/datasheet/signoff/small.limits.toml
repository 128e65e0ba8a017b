# specification of a small test configuration for the datasheet writer
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "gain"
figure = "probe.gain_db"
min = 40
unit = "dB"
about = "open-loop gain at 1 kHz"

[[spec]]
name = "delay_rising"
figure = "probe.delay_ns"
max = 5
unit = "ns"
corners = ["tt", "ss_hot"]
reason = "the delay is stated at two corners"
about = "delay of a rising output"

[[spec]]
name = "delay_falling"
figure = "probe.delay_ns"
max = 5
unit = "ns"
corners = ["tt", "ss_hot"]
reason = "the delay is stated at two corners"
about = "delay of a falling output"

[[spec]]
name = "swing_low"
figure = "probe.swing_v"
min = 1.0
unit = "V"
corners = ["tt", "ss_hot"]
reason = "the swing is stated at two corners"
about = "output swing into the low load"

[[spec]]
name = "swing_high"
figure = "probe.swing_v"
min = 1.0
unit = "V"
corners = ["tt", "ss_hot"]
reason = "the swing is stated at two corners"
about = "output swing into the high load"

[[spec]]
name = "offset_sigma"
figure = "probe.offset_mv"
max = 8
unit = "mV"
samples = 4
statistic = "sigma"
corners = ["tt"]
reason = "mismatch is run at the typical corner"
about = "input-referred offset | over fixed-seed mismatch samples"

[[spec]]
name = "current"
figure = "meter.bias_ua"
min = 9
max = 11
unit = "uA"

[[spec]]
name = "area"
figure = "$top.area_um2"
max = 1000
unit = "um2"
about = "amplifier and bias, as one drawn cell"

[[spec]]
name = "enob"
figure = "probe.enob_bits"
min = 9.5
unit = "bit"
stretch = true

[[spec]]
name = "noise"
figure = "noise.noise_uv"
max = 5
unit = "uV"
about = "integrated input noise from 0.5 Hz to 150 Hz"
