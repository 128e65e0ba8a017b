split dac: tracking of the top plates after a step from a settled rail

* timing of the frame: the operating point is taken in hold, sampleb falls at 1 ns and sample
* rises a non-overlap later; at the opening sampleb rises a non-overlap after sample falls
.param edge=200p
.param gap=1n
.param t_open=250n
.csparam supply={vdd}

* the error is read as the switch starts to open, to keep out the charge that the switch
* leaves on the top plate as it opens, which the carry bench counts
.param t_sampled={t_open}
.csparam t_sampled={t_sampled}

* weights=1 steps e1, the other 'a' lines, e2 and the other 'b' lines with d0 in turn after
* a mid-scale sample, and weights=0 steps the inputs from a rail
.param weights=1
.param t_e1=260n
.param t_a=310n
.param t_e2=360n
.param t_b=410n
.csparam t_e1={t_e1}
.csparam t_e2={t_e2}
.csparam t_b={t_b}

* rail and targets; the top plates start at the rail, as after a sample of it
.param rail=0
.param target_p={vdd/2}
.param target_n={vdd/2}
.ic v(topp)={rail} v(topn)={rail}

* supply, sampling and reset
vsupply vdd 0 {vdd}
vsample sample 0 pwl(0 0 {1n+edge+gap} 0 {1n+2*edge+gap} {vdd} {t_open} {vdd} {t_open+edge} 0)
vsampleb sampleb 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0 {t_open+edge+gap} 0 {t_open+2*edge+gap} {vdd})
vreset reset 0 pwl(0 {vdd} 15n {vdd} {15n+edge} 0)

* inputs at their targets from the start of the frame
vinp vinp 0 {weights ? vdd/2 : target_p}
vinn vinn 0 {weights ? vdd/2 : target_n}

* bottom-plate lines, moved in the weight phase only
ve1p e1p 0 pwl(0 0 {t_e1} 0 {t_e1+edge} {weights*vdd})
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
ve2n e2n 0 pwl(0 {vdd} {t_e2} {vdd} {t_e2+edge} {(1-weights)*vdd})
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

* the sweep reads drops of a millivolt or less, and the default tolerance allows about
* a millivolt
.option reltol=1e-5

* the resistor mesh of the extracted supplies runs three to six times faster with the klu solver,
* with the same result
.option klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save topp topn vinp vinn sample sampleb vdd xdac.gatep xdac.boostp xdac.basep xdac.pgatep xdac.kickp xdac.kickbp xdac.pullp xdac.gaten xdac.boostn xdac.basen xdac.pgaten xdac.kickn xdac.kickbn xdac.pulln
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
    echo "tracking failed: the weight phase of side $side has no top-plate level to measure"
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
  echo "tracking failed: the summed weights are out of range"
  let failures = failures + 1
end
let lsb = supply*(sum_p + sum_n)/1023

* cases 1 and 2 step from vss and from vdd to vdd/2; cases 3 and 4 are the rail-to-rail steps,
* from vss to vdd, where the switch's on-resistance is highest, and back. Each case writes the
* nodes of both switches for the device stress, which the bench's post script reads
alterparam weights = 0
let stop = t_sampled + 10n
let worst = -1
let worst_case = 0
compose starts values 0 1 0 1
compose targets values 0.5 0.5 1 0
foreach case 1 2 3 4
  let from = starts[$case - 1]*supply
  let level = targets[$case - 1]*supply
  alterparam rail = $&from
  alterparam target_p = $&level
  alterparam target_n = $&level
  reset
  tran 0.1n $&stop 0 0.5n
  let top_p = -100
  let top_n = -100
  meas tran top_p find v(topp) at=$&t_sampled
  meas tran top_n find v(topn) at=$&t_sampled
  wrdata stress_{$case}.txt v(topp) v(topn) v(vinp) v(vinn) v(sample) v(sampleb) v(vdd) v(xdac.gatep) v(xdac.boostp) v(xdac.basep) v(xdac.pgatep) v(xdac.kickp) v(xdac.kickbp) v(xdac.pullp) v(xdac.gaten) v(xdac.boostn) v(xdac.basen) v(xdac.pgaten) v(xdac.kickn) v(xdac.kickbn) v(xdac.pulln)
  set case_plot = $curplot
  setplot const
  let top_p = {$case_plot}.top_p
  let top_n = {$case_plot}.top_n
  destroy $case_plot
  if ( top_p lt -50 ) or ( top_n lt -50 )
    echo "tracking failed: case $case has no sampled level to measure"
    let failures = failures + 1
  end

  * largest error of either side
  let error_p = abs(top_p - level)
  let error_n = abs(top_n - level)
  if error_p gt worst
    let worst = error_p
    let worst_case = $case
  end
  if error_n gt worst
    let worst = error_n
    let worst_case = $case
  end
end

if failures gt 0
  echo "tracking failed: $&failures checks failed, no figures printed"
else
  let lsb_mv = lsb*1e3
  let error_lsb = worst/lsb
  print lsb_mv error_lsb worst_case
end
.endc

.end
