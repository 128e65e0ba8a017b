split dac: top-plate droop while a code is held for one conversion time

* timing of the frame
* the operating point is taken in hold, sampleb falls at 1 ns and sample rises a non-overlap
* later; at the opening sampleb rises a non-overlap after sample falls
.param edge=200p
.param gap=1n
.param t_open=250n
.param t_code=260n
.param t_hold=300n
.param t_end=1300n
.csparam supply={vdd}
.csparam t_hold={t_hold}
.csparam t_end={t_end}

* weights=1 steps e1, the other 'a' lines, e2 and the other 'b' lines with d0 in turn after
* a mid-scale sample, and weights=0 puts the lines at a held code
.param weights=1
.param t_e1={weights ? 260n : t_code}
.param t_a={weights ? 310n : t_code}
.param t_e2={weights ? 360n : t_code}
.param t_b={weights ? 410n : t_code}
.csparam t_e1={t_e1}
.csparam t_e2={t_e2}
.csparam t_b={t_b}

* sampled input, rails of the hold (swing=1 puts vinp at vdd) and held code
.param vdiff=0
.param swing=0
.param code=0

* bits of the held code
.param b1={floor(code/512)-2*floor(code/1024)}
.param b2={floor(code/256)-2*floor(code/512)}
.param b3={floor(code/128)-2*floor(code/256)}
.param b4={floor(code/64)-2*floor(code/128)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/16)-2*floor(code/32)}
.param b7={floor(code/8)-2*floor(code/16)}
.param b8={floor(code/4)-2*floor(code/8)}
.param b9={floor(code/2)-2*floor(code/4)}

* supply, sampling and reset
vsupply vdd 0 {vdd}
vsample sample 0 pwl(0 0 {1n+edge+gap} 0 {1n+2*edge+gap} {vdd} {t_open} {vdd} {t_open+edge} 0)
vsampleb sampleb 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0 {t_open+edge+gap} 0 {t_open+2*edge+gap} {vdd})
vreset reset 0 pwl(0 {vdd} 15n {vdd} {15n+edge} 0)

* the inputs reach the rails with the code, 40 ns before the hold starts, to keep their
* step through the open switch out of the drift
vinp vinp 0 pwl(0 {vdd/2+vdiff/2} {t_code} {vdd/2+vdiff/2} {t_code+edge} {vdd/2+swing*vdd/2})
vinn vinn 0 pwl(0 {vdd/2-vdiff/2} {t_code} {vdd/2-vdiff/2} {t_code+edge} {vdd/2-swing*vdd/2})

* side p: both halves of bit k end at b_k
ve1p e1p 0 pwl(0 0 {t_e1} 0 {t_e1+edge} {weights ? vdd : b1*vdd})
ve2p e2p 0 pwl(0 {vdd} {t_e2} {vdd} {t_e2+edge} {weights ? 0 : b1*vdd})
ve3p e3p 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights ? vdd : b2*vdd})
ve4p e4p 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : b2*vdd})
vd6ap d6ap 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights ? vdd : b3*vdd})
vd6bp d6bp 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : b3*vdd})
vd5ap d5ap 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights ? vdd : b4*vdd})
vd5bp d5bp 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : b4*vdd})
vd4ap d4ap 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights ? vdd : b5*vdd})
vd4bp d4bp 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : b5*vdd})
vd3ap d3ap 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 {t_a} 0 {t_a+edge} {weights ? vdd : b6*vdd})
vd3bp d3bp 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : b6*vdd})
vd2ap d2ap 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 {t_a} 0 {t_a+edge} {weights ? vdd : b7*vdd})
vd2bp d2bp 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : b7*vdd})
vd1ap d1ap 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 {t_a} 0 {t_a+edge} {weights ? vdd : b8*vdd})
vd1bp d1bp 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : b8*vdd})
vd0p d0p 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : b9*vdd})

* side n: both halves of bit k end at its complement
ve1n e1n 0 pwl(0 0 {t_e1} 0 {t_e1+edge} {weights ? vdd : (1-b1)*vdd})
ve2n e2n 0 pwl(0 {vdd} {t_e2} {vdd} {t_e2+edge} {weights ? 0 : (1-b1)*vdd})
ve3n e3n 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights ? vdd : (1-b2)*vdd})
ve4n e4n 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : (1-b2)*vdd})
vd6an d6an 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights ? vdd : (1-b3)*vdd})
vd6bn d6bn 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : (1-b3)*vdd})
vd5an d5an 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights ? vdd : (1-b4)*vdd})
vd5bn d5bn 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : (1-b4)*vdd})
vd4an d4an 0 pwl(0 0 {t_a} 0 {t_a+edge} {weights ? vdd : (1-b5)*vdd})
vd4bn d4bn 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : (1-b5)*vdd})
vd3an d3an 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 {t_a} 0 {t_a+edge} {weights ? vdd : (1-b6)*vdd})
vd3bn d3bn 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : (1-b6)*vdd})
vd2an d2an 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 {t_a} 0 {t_a+edge} {weights ? vdd : (1-b7)*vdd})
vd2bn d2bn 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : (1-b7)*vdd})
vd1an d1an 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 {t_a} 0 {t_a+edge} {weights ? vdd : (1-b8)*vdd})
vd1bn d1bn 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : (1-b8)*vdd})
vd0n d0n 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {weights ? 0 : (1-b9)*vdd})

xdac vinp vinn topp topn sample sampleb reset
+ e1p e2p e3p e4p d6ap d6bp d5ap d5bp d4ap d4bp d3ap d3bp d2ap d2bp d1ap d1bp d0p
+ e1n e2n e3n e4n d6an d6bn d5an d5bn d4an d4bn d3an d3bn d2an d2bn d1an d1bn d0n
+ vdd 0 split_dac

* the droop row is a fraction of a millivolt on a floating node, and the default
* tolerance allows about a millivolt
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
let after_a = t_e2 - 1n
let after_b = t_b + 49n
foreach side p n
  let level_0 = -100
  let level_2 = -100
  let level_4 = -100
  meas tran level_0 find v(top$side) at=$&before
  meas tran level_2 find v(top$side) at=$&after_a
  meas tran level_4 find v(top$side) at=$&after_b
  if ( level_0 lt -50 ) or ( level_2 lt -50 ) or ( level_4 lt -50 )
    echo "hold failed: the weight phase of side $side has no top-plate level to measure"
    let failures = failures + 1
  end
  let sum_$side = (level_0 - 2*level_2 + level_4)/supply
end

* summed weights and lsb
set weight_plot = $curplot
setplot const
let sum_p = {$weight_plot}.sum_p
let sum_n = {$weight_plot}.sum_n
destroy $weight_plot
if ( sum_p lt 0.2 ) or ( sum_p gt 1 ) or ( sum_n lt 0.2 ) or ( sum_n gt 1 )
  echo "hold failed: the summed weights are out of range"
  let failures = failures + 1
end
let sum_w = (sum_p + sum_n)/2
let lsb = 2*supply*sum_w/1023

* cases 1 and 2 hold the full-scale code, 3 and 4 the mid-scale one, each with vinp at
* vdd and then at vss
let unit = sum_w*supply/511
let full_scale = 0.98*sum_w*supply
alterparam weights = 0
let case = 0
let worst = -1
let worst_case = 0
foreach scale 1 0

  * code of the ideal loop on binary weights scaled to the measured sum
  let level = $scale*full_scale
  let rest = level
  let held = 0
  let k = 1
  while k le 9
    if rest gt 0
      let held = held + 2^(10-k)
      let rest = rest - unit*2^(9-k)
    else
      let rest = rest + unit*2^(9-k)
    end
    let k = k + 1
  end
  if rest gt 0
    let held = held + 1
  end
  if $scale gt 0
    let full_code = held
  end

  foreach swing 1 -1
    let case = case + 1
    alterparam vdiff = $&level
    alterparam code = $&held
    alterparam swing = $swing
    reset
    tran 1n 1300n 0 10n
    let held_diff = v(topp) - v(topn)
    let start = -100
    let highest = -100
    let lowest = 100
    meas tran start find held_diff at=$&t_hold
    meas tran highest max held_diff from=$&t_hold to=$&t_end
    meas tran lowest min held_diff from=$&t_hold to=$&t_end
    set case_plot = $curplot
    setplot const
    let start = {$case_plot}.start
    let highest = {$case_plot}.highest
    let lowest = {$case_plot}.lowest
    destroy $case_plot
    if ( start lt -50 ) or ( highest lt -50 ) or ( lowest gt 50 )
      echo "hold failed: case $&case has no held level to measure"
      let failures = failures + 1
    end
    if abs(start) gt 32*lsb
      echo "hold failed: case $&case holds its top plates $&start V apart, not near each other"
      let failures = failures + 1
    end

    * largest drift either way
    let drift = highest - start
    if start - lowest gt drift
      let drift = start - lowest
    end
    if drift gt worst
      let worst = drift
      let worst_case = case
    end
  end
end

if failures gt 0
  echo "hold failed: $&failures checks failed, no figures printed"
else
  let lsb_mv = lsb*1e3
  let droop_lsb = worst/lsb
  print lsb_mv droop_lsb worst_case full_code
end
.endc

.end
