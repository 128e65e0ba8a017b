amplifier probe: gain, delay, swing, offset and enob
vdd vdd 0 {vdd}
vin in 0 dc {vdd/2} ac 1
xdut in out
+ vdd 0 amp
xload out 0 load_cap params: c=10f
.subckt load_cap a b c=1f
c1 a b {c}
.ends load_cap
.control
ac dec 10 1 1meg
.endc
.end
