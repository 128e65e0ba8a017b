strongarm comparator: input offset by bisection at vdd/2, vdd/2+50m and vdd/2+60m

* lsb of the bench, 2*vdd/1024 scaled by alpha_min of the cell description
.param alpha_min=0.66
.param lsb={2*vdd/1024*alpha_min}
.csparam lsb_size={lsb}
.csparam supply={vdd}

* the pair gains little before the latch at the top of the common-mode range, and the
* default reltol flipped decisions of 0.5 lsb there, so the tolerance is tightened to about 20 uV
.option reltol=1e-5

* differential input and common mode, changed by alterparam between trials; the offset
* moves fastest with common mode at the top of the range, where the shift is taken
.param vin=0
.param step=0
.param level={step == 0 ? 0 : (step == 1 ? 50m : 60m)}
.param cm={vdd/2+level}

vclk clkb 0 pulse({vdd} 0 5n 150p 150p 25n 100n)
vinp inp 0 {cm+vin/2}
vinn inn 0 {cm-vin/2}
vsupply vdd 0 {vdd}

xdut inp inn clkb q qb vdd 0 strongarm

.control
save q qb
let span = 100m
let window = 10m
let resolution = 0.02m
let failures = 0
let centre = 0

* every trial runs in a plot of its own, so the search state stays in the const plot
foreach step 0 1 2
  alterparam step = $step
  let lo = centre - span
  let hi = centre + span

  * both ends of the span must give full, opposite decisions
  let side = 0
  while side lt 2
    let trial_vin = centre + (2*side - 1)*span
    alterparam vin = $&trial_vin
    reset
    * the step divides none of the clock times, because steps that do can end at a clock
    * edge with timestep too small
    tran 23p 30n
    let final_q = -100
    let final_qb = -100
    meas tran final_q find v(q) at=29n
    meas tran final_qb find v(qb) at=29n
    set trial = $curplot
    setplot const
    let end_q = {$trial}.final_q
    let end_qb = {$trial}.final_qb
    destroy $trial
    if ( end_q lt -50 ) or ( end_qb lt -50 )
      echo "offset failed: no output at the end of the span, common mode step $step"
      let failures = failures + 1
    end
    if side eq 0
      let wrong = ( end_q gt 0.1*supply ) or ( end_qb lt 0.9*supply )
    else
      let wrong = ( end_q lt 0.9*supply ) or ( end_qb gt 0.1*supply )
    end
    if wrong
      echo "offset failed: the offset lies outside its search span or the comparator does not decide, common mode step $step"
      let failures = failures + 1
    end
    let side = side + 1
  end

  * bisection to the resolution
  while ( hi - lo gt resolution ) and ( failures eq 0 )
    let middle = (lo + hi)/2
    alterparam vin = $&middle
    reset
    tran 23p 30n
    let final_q = -100
    let final_qb = -100
    meas tran final_q find v(q) at=29n
    meas tran final_qb find v(qb) at=29n
    set trial = $curplot
    setplot const
    let end_q = {$trial}.final_q
    let end_qb = {$trial}.final_qb
    destroy $trial
    if ( end_q lt -50 ) or ( end_qb lt -50 ) or ( abs(end_q - end_qb) lt 0.5*supply )
      echo "offset failed: undecided trial at $&middle V, common mode step $step"
      let failures = failures + 1
    else
      if end_q gt end_qb
        let hi = middle
      else
        let lo = middle
      end
    end
  end
  let trip_{$step} = (lo + hi)/2

  * the higher common modes move the offset by far less than a window, so their
  * searches start around the offset at vdd/2
  let centre = trip_0
  let span = window
end

if failures gt 0
  echo "offset failed: $&failures trials went wrong, no figures printed"
else
  let offset_mv = trip_0*1e3
  let shift_lsb = (trip_2 - trip_1)/lsb_size
  print offset_mv shift_lsb
end
.endc

.end
