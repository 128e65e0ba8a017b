split dac: top-plate settling 20 ns after the halves of d8 switch

* timing of the frame and of the d8 step
* the operating point is taken in hold, sampleb falls at 1 ns and sample rises a non-overlap
* later; at the opening sampleb rises a non-overlap after sample falls
.param edge=200p
.param gap=1n
.param t_open=250n
.param t0=260n
.param t_check={t0+20n}
.param t_settled={t0+500n}
.csparam supply={vdd}
.csparam t0={t0}
.csparam t_check={t_check}
.csparam t_settled={t_settled}

* weights=1 steps e1, the other 'a' lines, e2 and the other 'b' lines with d0 in turn after
* a mid-scale sample, and weights=0 switches e1p and e2n together at t0
.param weights=1
.param t_e1=260n
.param t_a=310n
.param t_e2=360n
.param t_b=410n
.param t_e2n={weights ? t_e2 : t0}
.csparam t_e1={t_e1}
.csparam t_a={t_a}
.csparam t_e2={t_e2}
.csparam t_b={t_b}

* supply, sampling, reset and a mid-scale input
vsupply vdd 0 {vdd}
vsample sample 0 pwl(0 0 {1n+edge+gap} 0 {1n+2*edge+gap} {vdd} {t_open} {vdd} {t_open+edge} 0)
vsampleb sampleb 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0 {t_open+edge+gap} 0 {t_open+2*edge+gap} {vdd})
vreset reset 0 pwl(0 {vdd} 15n {vdd} {15n+edge} 0)
vinp vinp 0 {vdd/2}
vinn vinn 0 {vdd/2}

* bottom-plate lines
ve1p e1p 0 pwl(0 0 {t_e1} 0 {t_e1+edge} {vdd})
ve2p e2p 0 pwl(0 {vdd} {t_e2} {vdd} {t_e2+edge} {(1-weights)*vdd})
ve3p e3p 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights*vdd})
ve4p e4p 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd6ap d6ap 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights*vdd})
vd6bp d6bp 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd5ap d5ap 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights*vdd})
vd5bp d5bp 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd4ap d4ap 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights*vdd})
vd4bp d4bp 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd3ap d3ap 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 {t_a} 0 {t_a+edge} {weights*vdd})
vd3bp d3bp 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd2ap d2ap 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 {t_a} 0 {t_a+edge} {weights*vdd})
vd2bp d2bp 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd1ap d1ap 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 {t_a} 0 {t_a+edge} {weights*vdd})
vd1bp d1bp 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd0p d0p 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
ve1n e1n 0 pwl(0 0 {t_e1} 0 {t_e1+edge} {weights*vdd})
ve2n e2n 0 pwl(0 {vdd} {t_e2n} {vdd} {t_e2n+edge} 0)
ve3n e3n 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights*vdd})
ve4n e4n 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd6an d6an 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights*vdd})
vd6bn d6bn 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd5an d5an 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights*vdd})
vd5bn d5bn 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd4an d4an 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights*vdd})
vd4bn d4bn 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd3an d3an 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 {t_a} 0 {t_a+edge} {weights*vdd})
vd3bn d3bn 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd2an d2an 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 {t_a} 0 {t_a+edge} {weights*vdd})
vd2bn d2bn 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd1an d1an 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 {t_a} 0 {t_a+edge} {weights*vdd})
vd1bn d1bn 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})
vd0n d0n 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {(1-weights)*vdd})

xdac vinp vinn topp topn sample sampleb reset
+ e1p e2p e3p e4p d6ap d6bp d5ap d5bp d4ap d4bp d3ap d3bp d2ap d2bp d1ap d1bp d0p
+ e1n e2n e3n e4n d6an d6bn d5an d5bn d4an d4bn d3an d3bn d2an d2bn d1an d1bn d0n
+ vdd 0 split_dac

* half an lsb is about a millivolt on a floating node, and the default tolerance allows
* about a millivolt
.option reltol=1e-5

* the resistor mesh of the extracted supplies runs three to six times faster with the klu solver,
* with the same result
.option klu

.control
save topp topn
let failures = 0

* weight phase
tran 1n 460n 0 10n
let before = t_e1 - 1n
let after_e1 = t_a - 1n
let after_a = t_e2 - 1n
let after_e2 = t_b - 1n
let after_b = t_b + 49n
foreach side p n
  let level_0 = -100
  let level_1 = -100
  let level_2 = -100
  let level_3 = -100
  let level_4 = -100
  meas tran level_0 find v(top$side) at=$&before
  meas tran level_1 find v(top$side) at=$&after_e1
  meas tran level_2 find v(top$side) at=$&after_a
  meas tran level_3 find v(top$side) at=$&after_e2
  meas tran level_4 find v(top$side) at=$&after_b
  if ( level_0 lt -50 ) or ( level_1 lt -50 ) or ( level_2 lt -50 ) or ( level_3 lt -50 ) or ( level_4 lt -50 )
    echo "settling failed: the weight phase of side $side has no top-plate level to measure"
    let failures = failures + 1
  end
  let sum_$side = (level_0 - 2*level_2 + level_4)/supply
  let e1_$side = (level_0 - level_1)/supply
  let e2_$side = (level_3 - level_2)/supply
end

* weights of e1p and e2n, summed weights and lsb
set weight_plot = $curplot
setplot const
let sum_p = {$weight_plot}.sum_p
let sum_n = {$weight_plot}.sum_n
let weight_e1p = {$weight_plot}.e1_p
let weight_e2n = {$weight_plot}.e2_n
destroy $weight_plot
if ( sum_p lt 0.2 ) or ( sum_p gt 1 ) or ( sum_n lt 0.2 ) or ( sum_n gt 1 )
  echo "settling failed: the summed weights are out of range"
  let failures = failures + 1
end
let lsb = supply*(sum_p + sum_n)/1023

* d8 step, topp falling and topn rising
alterparam weights = 0
reset
tran 1n 800n 0 10n
let step_diff = v(topp) - v(topn)
let level_start = -100
let level_check = -100
let level_settled = -100
meas tran level_start find step_diff at=$&t0
meas tran level_check find step_diff at=$&t_check
meas tran level_settled find step_diff at=$&t_settled
set step_plot = $curplot
setplot const
let level_start = {$step_plot}.level_start
let level_check = {$step_plot}.level_check
let level_settled = {$step_plot}.level_settled
destroy $step_plot
if ( level_start lt -50 ) or ( level_check lt -50 ) or ( level_settled lt -50 )
  echo "settling failed: the d8 step has no level to measure"
  let failures = failures + 1
end
if level_start - level_settled lt 0.1*supply
  echo "settling failed: the d8 step did not move topp below topn"
  let failures = failures + 1
end

if failures gt 0
  echo "settling failed: $&failures checks failed, no figures printed"
else
  let lsb_mv = lsb*1e3
  let error_lsb = abs(level_check - level_settled)/lsb
  let step_mv = (level_start - level_settled)*1e3
  print lsb_mv error_lsb step_mv weight_e1p weight_e2n
end
.endc

.end
