* settings that the memory tests change
.param fake_offset=0
.param fake_up=0
.param fake_down=0
.param fake_slope=0
.param fake_reach=0.1
.param fake_width=1u
.param fake_drive=1
.param fake_stall=0

* behavioural strongarm: it decides whether inp - inn lies above its trip point, which is
* fake_offset plus a shift of fake_up after a previous input above fake_reach and of
* -fake_down after one below -fake_reach, scaled by 1 + fake_slope*(common mode - vdd/2)
.subckt strongarm inp inn clkb q qb vdd vss

* evaluation weight, 1 while clkb is low
bweight weight vss v=1 - v(clkb,vss)/v(vdd,vss)

* two-stage sample and hold of the input: the first stage tracks it in evaluation and holds
* it through reset, the second takes the first over in reset and holds it in evaluation
bfirst vss first i=1m*v(weight,vss)*(v(inp,inn) - v(first,vss))
cfirst first vss 1p
rfirst first vss 1T
bsecond vss second i=1m*(1 - v(weight,vss))*(v(first,vss) - v(second,vss))
csecond second vss 1p
rsecond second vss 1T

* trip point
bshift shift vss v=fake_up*0.5*(1 + tanh((v(second,vss) - fake_reach)/10m)) - fake_down*0.5*(1 + tanh((-v(second,vss) - fake_reach)/10m))
btrip trip vss v=fake_offset + (1 + fake_slope*((v(inp,vss) + v(inn,vss))/2 - v(vdd,vss)/2))*v(shift,vss)

* output drive, which fake_stall takes away while the input lies beyond fake_reach
bdrive drive vss v=fake_drive*100u*(1 - fake_stall*0.5*(1 + tanh((abs(v(inp,inn)) - fake_reach)/10m)))

* outputs driven in evaluation towards the side of the decision, charged from vdd and held
* in reset like an sr latch
bdecision decision vss v=0.5*(1 + tanh((v(inp,inn) - v(trip,vss))/fake_width))
bqup vdd q i=v(drive,vss)*v(weight,vss)*max(v(decision,vss)*v(vdd,vss) - v(q,vss), 0)
bqdown q vss i=v(drive,vss)*v(weight,vss)*max(v(q,vss) - v(decision,vss)*v(vdd,vss), 0)
cq q vss 10f
rq q vss 1T
bqbup vdd qb i=v(drive,vss)*v(weight,vss)*max((1 - v(decision,vss))*v(vdd,vss) - v(qb,vss), 0)
bqbdown qb vss i=v(drive,vss)*v(weight,vss)*max(v(qb,vss) - (1 - v(decision,vss))*v(vdd,vss), 0)
cqb qb vss 10f
rqb qb vss 1T
.ends strongarm
