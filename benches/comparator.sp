strongarm comparator: decision time, energy and held decision at +-0.5 lsb, and memory of the trip point

* lsb of the bench, 2*vdd/1024 scaled by alpha_min of the cell description
.param alpha_min=0.66
.param lsb={2*vdd/1024*alpha_min}
.param vin={0.5*lsb}
.param preset=10m
.csparam lsb_size={lsb}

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

* the control section sets memory after the decision run, for memory trials that run all four
* cases at the common mode of level and hold the sources of the decision run at zero
.param memory=0
.param decide={1-memory}
.param level=0
.param cm_trial={level == 0 ? cm_low : cm_high}
.param cm_ab={memory == 0 ? cm_low : cm_trial}
.param cm_cd={memory == 0 ? cm_high : cm_trial}

* timing of a memory trial: the history decision in the first evaluation, the input switched
* 20 ns into reset, and the tested decision in the second evaluation
.param lead=5n
.param swap={lead+2*evaluate}
.param full={512*lsb}
.param test_a=0
.param test_b=0
.param test_c=0
.param test_d=0
.csparam lead={lead}

.param clock_start={memory == 0 ? start : lead}
vclk clkb 0 pulse({vdd} 0 {clock_start} {edge} {edge} {evaluate-edge} {cycle})

* preset of one sign for the first clock, then alternating +-vin
vpre_up pre_up 0 pwl(0 {-preset*decide} {first-settle} {-preset*decide} {first-settle+1n} 0)
vpre_down pre_down 0 pwl(0 {preset*decide} {first-settle} {preset*decide} {first-settle+1n} 0)
valt_up alt_up 0 pulse({-vin*decide} {vin*decide} {first-settle} 1n 1n {cycle-1n} {2*cycle})
valt_down alt_down 0 pulse({vin*decide} {-vin*decide} {first-settle} 1n 1n {cycle-1n} {2*cycle})

* history of the memory trials: a after +full scale, b after +0.5 lsb, c after -full scale,
* d after -0.5 lsb, then the test input of each case
vtrial_a trial_a 0 pwl(0 {full*memory} {swap} {full*memory} {swap+1n} {test_a})
vtrial_b trial_b 0 pwl(0 {vin*memory} {swap} {vin*memory} {swap+1n} {test_b})
vtrial_c trial_c 0 pwl(0 {-full*memory} {swap} {-full*memory} {swap+1n} {test_c})
vtrial_d trial_d 0 pwl(0 {-vin*memory} {swap} {-vin*memory} {swap+1n} {test_d})

binp_a inp_a 0 v={cm_ab}+(v(pre_up)+v(alt_up)+v(trial_a))/2
binn_a inn_a 0 v={cm_ab}-(v(pre_up)+v(alt_up)+v(trial_a))/2
binp_b inp_b 0 v={cm_ab}+(v(pre_down)+v(alt_down)+v(trial_b))/2
binn_b inn_b 0 v={cm_ab}-(v(pre_down)+v(alt_down)+v(trial_b))/2
binp_c inp_c 0 v={cm_cd}+(v(pre_up)+v(alt_up)+v(trial_c))/2
binn_c inn_c 0 v={cm_cd}-(v(pre_up)+v(alt_up)+v(trial_c))/2
binp_d inp_d 0 v={cm_cd}+(v(pre_down)+v(alt_down)+v(trial_d))/2
binn_d inn_d 0 v={cm_cd}-(v(pre_down)+v(alt_down)+v(trial_d))/2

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

* figures and the failure count are made before the first run, so they live in the const plot,
* which outlives the plots of the memory trials and which a let in any plot changes
let slowest = 0
let largest = 0
let held = 1
let failures = 0

* the step divides none of the clock times, because 20 ps steps stopped at a clock edge
* with timestep too small
tran 43p 1300n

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

* memory trials, only when every decision above followed its input. Each case halves its own
* interval of the test input, from +-4 lsb to lsb/64 in nine halvings after the two ends.
setplot const
if failures eq 0
  alterparam memory = 1
  set histories = ( full_up half_up full_down half_down )
  let span = 4*lsb_size
  let trials = 11
  let history_end = lead + evaluate - 0.5n
  let tested_end = lead + cycle + evaluate - 0.5n
  let trial_length = lead + cycle + evaluate

  foreach level 0 1
    if $level eq 0
      set side = low
    else
      set side = high
    end
    alterparam level = $level
    foreach case a b c d
      let low_{$case} = -span
      let high_{$case} = span
    end

    let trial = 0
    while ( trial lt trials ) and ( failures eq 0 )
      foreach case a b c d
        if trial eq 0
          let value = -span
        else
          if trial eq 1
            let value = span
          else
            let value = (low_{$case} + high_{$case})/2
          end
        end
        let value_{$case} = value
        alterparam test_$case = $&value
      end

      * reset drops the saved vectors, so they are named again; the step divides none of the
      * clock times of a trial either
      reset
      save q_a qb_a q_b qb_b q_c qb_c q_d qb_d
      tran 43p $&trial_length
      set run = $curplot

      * a decision is full when one output is above 0.9 vdd and the other below 0.1 vdd
      let index = 1
      foreach case a b c d
        set history = $histories[$&index]
        let index = index + 1
        let history_q = -100
        let history_qb = -100
        let tested_q = -100
        let tested_qb = -100
        meas tran history_q find v(q_$case) at=$&history_end
        meas tran history_qb find v(qb_$case) at=$&history_end
        meas tran tested_q find v(q_$case) at=$&tested_end
        meas tran tested_qb find v(qb_$case) at=$&tested_end
        let history_up = ( history_q gt 0.9*supply ) and ( history_qb lt 0.1*supply )
        let history_down = ( history_qb gt 0.9*supply ) and ( history_q lt 0.1*supply )
        let tested_up = ( tested_q gt 0.9*supply ) and ( tested_qb lt 0.1*supply )
        let tested_down = ( tested_qb gt 0.9*supply ) and ( tested_q lt 0.1*supply )

        if not ( history_up or history_down )
          echo "comparator failed: memory trial $&trial after $history at the $side common mode made no full history decision"
          let failures = failures + 1
        end
        if not ( tested_up or tested_down )
          echo "comparator failed: memory trial $&trial after $history at the $side common mode made no full decision"
          let failures = failures + 1
        else
          if ( trial eq 0 ) and tested_up
            echo "comparator failed: trip point after $history at the $side common mode lies below the search span"
            let failures = failures + 1
          end
          if ( trial eq 1 ) and tested_down
            echo "comparator failed: trip point after $history at the $side common mode lies above the search span"
            let failures = failures + 1
          end
          if trial gt 1
            if tested_up
              let high_{$case} = value_{$case}
            else
              let low_{$case} = value_{$case}
            end
          end
        end
      end

      setplot const
      destroy $run
      let trial = trial + 1
    end

    foreach case a b c d
      let trip_{$case}_{$level} = (low_{$case} + high_{$case})/2/lsb_size
    end
  end
end

setplot const
if failures gt 0
  echo "comparator failed: $&failures checks failed, no figures printed"
else
  let decision_ns = slowest*1e9
  let energy_fj = largest*1e15
  let held_fraction = held
  print decision_ns energy_fj held_fraction

  * trip points in lsb, and the largest change between histories of one sign
  let trip_full_up_low = trip_a_0
  let trip_half_up_low = trip_b_0
  let trip_full_down_low = trip_c_0
  let trip_half_down_low = trip_d_0
  let trip_full_up_high = trip_a_1
  let trip_half_up_high = trip_b_1
  let trip_full_down_high = trip_c_1
  let trip_half_down_high = trip_d_1
  let memory_lsb = 0
  foreach level 0 1
    let up = abs(trip_a_{$level} - trip_b_{$level})
    let down = abs(trip_c_{$level} - trip_d_{$level})
    if up gt memory_lsb
      let memory_lsb = up
    end
    if down gt memory_lsb
      let memory_lsb = down
    end
  end
  print trip_full_up_low trip_half_up_low trip_full_down_low trip_half_down_low
  print trip_full_up_high trip_half_up_high trip_full_down_high trip_half_down_high
  print memory_lsb
end
.endc

.end
