transmission-gate switch: highest on-resistance over the input range

* b is held 1 mV below a with the switch closed, and the current through vsense gives the
* on-resistance at each input level from 0 to vdd
.csparam supply={vdd}
vvdd vdd 0 {vdd}
vgate_n gate_n 0 {vdd}
vgate_p gate_p 0 0
vin a 0 0
bhold hold 0 v=v(a)-1e-3
vsense b hold 0
xdut a b gate_n gate_p vdd 0 transmission_gate

.control
dc vin 0 $&supply 1e-3
let ron_kohm = 1e-3/i(vsense)/1e3
meas dc highest max ron_kohm
meas dc level max_at ron_kohm
let ron_max_kohm = highest
let ron_peak_v = level
print ron_max_kohm ron_peak_v
.endc

.end
