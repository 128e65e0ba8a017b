strongarm comparator: decision time, energy and held decision at +-0.5 lsb

* lsb of the bench, 2*vdd/1024 scaled by alpha_min of the cell description
.param alpha_min=0.66
.param lsb={2*vdd/1024*alpha_min}
.param vin={0.5*lsb}
.param preset=10m

* the default reltol flipped decisions of 0.5 lsb where the pair gains little before
* the latch, so the tolerance is tightened to about 20 uV
.option reltol=1e-5

* timing of the bit cycle
.param cycle=75n
.param evaluate=20n
.param edge=150p
.param start=20n
.param first={start+cycle}
.param settle=35n
.param decisions=16
.csparam cycle={cycle}
.csparam evaluate={evaluate}
.csparam start={start}
.csparam decisions={decisions}
.csparam supply={vdd}

* cases a and b at the low end of the common-mode range, c and d at its high end
* a and c start from q low, b and d from q high
.param cm_low={vdd/2-0.055}
.param cm_high={vdd/2+0.06}

vclk clkb 0 pulse({vdd} 0 {start} {edge} {edge} {evaluate-edge} {cycle})

* preset of one sign for the first clock, then alternating +-vin
vpre_up pre_up 0 pwl(0 {-preset} {first-settle} {-preset} {first-settle+1n} 0)
vpre_down pre_down 0 pwl(0 {preset} {first-settle} {preset} {first-settle+1n} 0)
valt_up alt_up 0 pulse({-vin} {vin} {first-settle} 1n 1n {cycle-1n} {2*cycle})
valt_down alt_down 0 pulse({vin} {-vin} {first-settle} 1n 1n {cycle-1n} {2*cycle})

binp_a inp_a 0 v={cm_low}+(v(pre_up)+v(alt_up))/2
binn_a inn_a 0 v={cm_low}-(v(pre_up)+v(alt_up))/2
binp_b inp_b 0 v={cm_low}+(v(pre_down)+v(alt_down))/2
binn_b inn_b 0 v={cm_low}-(v(pre_down)+v(alt_down))/2
binp_c inp_c 0 v={cm_high}+(v(pre_up)+v(alt_up))/2
binn_c inn_c 0 v={cm_high}-(v(pre_up)+v(alt_up))/2
binp_d inp_d 0 v={cm_high}+(v(pre_down)+v(alt_down))/2
binn_d inn_d 0 v={cm_high}-(v(pre_down)+v(alt_down))/2

* one supply per cell, so each case has its own charge
vdd_a vdd_a 0 {vdd}
vdd_b vdd_b 0 {vdd}
vdd_c vdd_c 0 {vdd}
vdd_d vdd_d 0 {vdd}

xa inp_a inn_a clkb q_a qb_a vdd_a 0 strongarm
xb inp_b inn_b clkb q_b qb_b vdd_b 0 strongarm
xc inp_c inn_c clkb q_c qb_c vdd_c 0 strongarm
xd inp_d inn_d clkb q_d qb_d vdd_d 0 strongarm

.control
save clkb q_a qb_a q_b qb_b q_c qb_c q_d qb_d vdd_a#branch vdd_b#branch vdd_c#branch vdd_d#branch
* the step divides none of the clock times, because 20 ps steps stopped at a clock edge
* with timestep too small
tran 43p 1300n

let slowest = 0
let largest = 0
let held = 1
let failures = 0

* the first counted decision is positive in cases a and c, negative in b and d
let first_sign = 1
foreach case a b c d
  let sign = first_sign
  let first_sign = -first_sign

  let k = 1
  while k le decisions
    let fall = start + k*cycle
    let rise = fall + evaluate
    let next = fall + cycle
    if sign gt 0
      set high = q_$case
      set low = qb_$case
    else
      set high = qb_$case
      set low = q_$case
    end

    * a stale value must not pass for a failed measure, so each is preset out of range
    let clock_edge = -1
    let crossing = -1
    meas tran clock_edge when v(clkb)=$&supply/2 fall=1 td=$&fall
    meas tran crossing when v($high)=0.9*$&supply rise=1 td=$&fall
    let end_high = 0
    let end_low = $&supply
    meas tran end_high find v($high) at=$&rise
    meas tran end_low find v($low) at=$&rise
    let held_high = -100
    let held_low = -100
    meas tran held_high min v($high) from=$&rise to=$&next
    meas tran held_low max v($low) from=$&rise to=$&next

    if ( clock_edge lt fall ) or ( held_high lt -50 ) or ( held_low lt -50 )
      echo "comparator failed: case $case decision $&k has no clock edge or reset phase to measure"
      let failures = failures + 1
    end
    if ( crossing lt fall ) or ( crossing gt rise ) or ( end_high lt supply/2 ) or ( end_low gt supply/2 )
      echo "comparator failed: case $case decision $&k did not follow the input in its evaluation phase"
      let failures = failures + 1
    else
      let delay = crossing - clock_edge
      if delay gt slowest
        let slowest = delay
      end
    end
    if held_high/supply lt held
      let held = held_high/supply
    end
    if 1 - held_low/supply lt held
      let held = 1 - held_low/supply
    end

    let sign = -sign
    let k = k + 1
  end

  * charge over the counted decisions, from a little before the first clock edge
  let from = start + cycle - 1n
  let to = from + decisions*cycle
  let charge = 1
  meas tran charge integ i(vdd_{$case}) from=$&from to=$&to
  if charge ge 0
    echo "comparator failed: case $case drew no charge from its supply"
    let failures = failures + 1
  end
  let energy = -charge*supply/decisions
  if energy gt largest
    let largest = energy
  end
end

if failures gt 0
  echo "comparator failed: $&failures checks failed, no figures printed"
else
  let decision_ns = slowest*1e9
  let energy_fj = largest*1e15
  let held_fraction = held
  print decision_ns energy_fj held_fraction
end
.endc

.end
