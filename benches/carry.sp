split dac: code widths, endpoint-fit inl and node excursion at the major carries

* carries 16j+15 -> 16j+16 for j = carry_first, carry_first + carry_stride ... up to 62. The
* default takes the seven carries at multiples of 128 codes, where the most bits change, with
* T(1) and T(1023), because a microsecond takes about 10 s on the extracted cell with wire
* resistance, and all 63 carries (carry_first=0, carry_stride=1) did not finish one corner in
* 20 minutes
.param carry_first=7
.param carry_stride=8
* each pair of conversions starts pair_offset lsb on either side of the predicted transition
.param pair_offset=0.5
.param rounds=3

* halving the step limit moved no transition by more than 0.01 lsb
.param time_step=1n
.param maximum_step=5n

* conversion timing
.param period=1u
.param tracking=250n
.param cycle=75n
.param decide=5n
.param edge=200p
.param gap=1n
.param reset_end=15n
.param raise_at=20n

* two periods of line weighing before the first conversion, nine lines in the first and
* eight lines and the grouped steps in the second
.param weighing={2*period}
.param first_slot=270n
.param slot=80n
.param settle=40n
.param group_a={period+first_slot+8*slot}
.param group_b={group_a+settle}
* the weighing steps are released in the hold before the first conversion, because lines that
* switch as sampleb falls kick the top plates while the sampling switch closes
.param release={weighing-5n}

.csparam carry_first={carry_first}
.csparam carry_stride={carry_stride}
.csparam pair_offset={pair_offset}
.csparam rounds={rounds}
.csparam time_step={time_step}
.csparam maximum_step={maximum_step}
.csparam period={period}
.csparam tracking={tracking}
.csparam cycle={cycle}
.csparam decide={decide}
.csparam weighing={weighing}
.csparam first_slot={first_slot}
.csparam slot={slot}
.csparam settle={settle}
.csparam group_a={group_a}
.csparam group_b={group_b}
.csparam supply={vdd}

vsupply vdd 0 {vdd}

* differential input, rewritten before each run of conversions
vdiff diff 0 pwl(0 0 {weighing} 0)
binp vinp 0 v={vdd/2}+v(diff)/2
binn vinn 0 v={vdd/2}-v(diff)/2

* tracking, lsb-side reset and the raise of the lsb-side a halves, every period; each period
* starts in hold, sampleb falls at 1 ns and sample rises a non-overlap later, and sampleb rises
* a non-overlap after sample falls
vsample sample 0 pulse(0 {vdd} {1n+edge+gap} {edge} {edge} {tracking-1n-2*edge-gap} {period})
vsampleb sampleb 0 pulse({vdd} 0 1n {edge} {edge} {tracking+gap-1n} {period})
vreset reset 0 pulse({vdd} 0 {reset_end} {edge} {edge} {period-reset_end-2*edge} {period})
vraise raise_a 0 pulse({vdd} 0 {raise_at} {edge} {edge} {period-raise_at-2*edge} {period})
vhold hold_a 0 pwl(0 {vdd} {weighing-edge} {vdd} {weighing} 0)

* weighing steps, each toggling one line on both sides
vstep_e1 step_e1_a 0 pwl(0 0 {first_slot} 0 {first_slot+edge} {vdd} {first_slot+settle} {vdd} {first_slot+settle+edge} 0 {group_a} 0 {group_a+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_e2 step_e2_a 0 pwl(0 0 {first_slot+slot} 0 {first_slot+slot+edge} {vdd} {first_slot+slot+settle} {vdd} {first_slot+slot+settle+edge} 0 {group_b} 0 {group_b+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_e3 step_e3_a 0 pwl(0 0 {first_slot+2*slot} 0 {first_slot+2*slot+edge} {vdd} {first_slot+2*slot+settle} {vdd} {first_slot+2*slot+settle+edge} 0 {group_a} 0 {group_a+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_e4 step_e4_a 0 pwl(0 0 {first_slot+3*slot} 0 {first_slot+3*slot+edge} {vdd} {first_slot+3*slot+settle} {vdd} {first_slot+3*slot+settle+edge} 0 {group_b} 0 {group_b+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_d6a step_d6a_a 0 pwl(0 0 {first_slot+4*slot} 0 {first_slot+4*slot+edge} {vdd} {first_slot+4*slot+settle} {vdd} {first_slot+4*slot+settle+edge} 0 {group_a} 0 {group_a+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_d6b step_d6b_a 0 pwl(0 0 {first_slot+5*slot} 0 {first_slot+5*slot+edge} {vdd} {first_slot+5*slot+settle} {vdd} {first_slot+5*slot+settle+edge} 0 {group_b} 0 {group_b+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_d5a step_d5a_a 0 pwl(0 0 {first_slot+6*slot} 0 {first_slot+6*slot+edge} {vdd} {first_slot+6*slot+settle} {vdd} {first_slot+6*slot+settle+edge} 0 {group_a} 0 {group_a+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_d5b step_d5b_a 0 pwl(0 0 {first_slot+7*slot} 0 {first_slot+7*slot+edge} {vdd} {first_slot+7*slot+settle} {vdd} {first_slot+7*slot+settle+edge} 0 {group_b} 0 {group_b+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_d4a step_d4a_a 0 pwl(0 0 {first_slot+8*slot} 0 {first_slot+8*slot+edge} {vdd} {first_slot+8*slot+settle} {vdd} {first_slot+8*slot+settle+edge} 0 {group_a} 0 {group_a+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_d4b step_d4b_a 0 pwl(0 0 {period+first_slot} 0 {period+first_slot+edge} {vdd} {period+first_slot+settle} {vdd} {period+first_slot+settle+edge} 0 {group_b} 0 {group_b+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_d3a step_d3a_a 0 pwl(0 0 {period+first_slot+slot} 0 {period+first_slot+slot+edge} {vdd} {period+first_slot+slot+settle} {vdd} {period+first_slot+slot+settle+edge} 0 {group_a} 0 {group_a+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_d3b step_d3b_a 0 pwl(0 0 {period+first_slot+2*slot} 0 {period+first_slot+2*slot+edge} {vdd} {period+first_slot+2*slot+settle} {vdd} {period+first_slot+2*slot+settle+edge} 0 {group_b} 0 {group_b+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_d2a step_d2a_a 0 pwl(0 0 {period+first_slot+3*slot} 0 {period+first_slot+3*slot+edge} {vdd} {period+first_slot+3*slot+settle} {vdd} {period+first_slot+3*slot+settle+edge} 0 {group_a} 0 {group_a+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_d2b step_d2b_a 0 pwl(0 0 {period+first_slot+4*slot} 0 {period+first_slot+4*slot+edge} {vdd} {period+first_slot+4*slot+settle} {vdd} {period+first_slot+4*slot+settle+edge} 0 {group_b} 0 {group_b+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_d1a step_d1a_a 0 pwl(0 0 {period+first_slot+5*slot} 0 {period+first_slot+5*slot+edge} {vdd} {period+first_slot+5*slot+settle} {vdd} {period+first_slot+5*slot+settle+edge} 0 {group_a} 0 {group_a+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_d1b step_d1b_a 0 pwl(0 0 {period+first_slot+6*slot} 0 {period+first_slot+6*slot+edge} {vdd} {period+first_slot+6*slot+settle} {vdd} {period+first_slot+6*slot+settle+edge} 0 {group_b} 0 {group_b+edge} {vdd} {release} {vdd} {release+edge} 0)
vstep_d0 step_d0_a 0 pwl(0 0 {period+first_slot+7*slot} 0 {period+first_slot+7*slot+edge} {vdd} {period+first_slot+7*slot+settle} {vdd} {period+first_slot+7*slot+settle+edge} 0 {group_b} 0 {group_b+edge} {vdd} {release} {vdd} {release+edge} 0)

xdac vinp vinn topp topn sample sampleb reset
+ e1p e2p e3p e4p d6ap d6bp d5ap d5bp d4ap d4bp d3ap d3bp d2ap d2bp d1ap d1bp d0p
+ e1n e2n e3n e4n d6an d6bn d5an d5bn d4an d4bn d3an d3bn d2an d2bn d1an d1bn d0n
+ vdd 0 split_dac

* ideal comparator, b_k = 1 when topp is above topn at the decision instant
.model comparator adc_bridge(in_low=0 in_high=0)
.model logic_level adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model line_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={edge} t_fall={edge})
.model bit_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model decision d_dff(clk_delay=15n set_delay=1n reset_delay=1n rise_delay=10p fall_delay=10p)
.model gate_or d_or(rise_delay=10p fall_delay=10p)
.model gate_xor d_xor(rise_delay=10p fall_delay=10p)
.model gate_xnor d_xnor(rise_delay=10p fall_delay=10p)
.model gate_not d_inverter(rise_delay=10p fall_delay=10p)
.model first_decision d_buffer(rise_delay={decide} fall_delay={decide})
.model next_decision d_buffer(rise_delay={cycle} fall_delay={cycle})

acompare [%vd(topp topn)] [higher] comparator
alower higher lower gate_not
atiming [reset raise_a hold_a sampleb] [reset_d raise hold holding] logic_level
asteps [step_e1_a step_e2_a step_e3_a step_e4_a step_d6a_a step_d6b_a step_d5a_a step_d5b_a step_d4a_a step_d4b_a
+ step_d3a_a step_d3b_a step_d2a_a step_d2b_a step_d1a_a step_d1b_a step_d0_a]
+ [step_e1 step_e2 step_e3 step_e4 step_d6a step_d6b step_d5a step_d5b step_d4a step_d4b
+ step_d3a step_d3b step_d2a step_d2b step_d1a step_d1b step_d0] logic_level
aclear [reset_d hold] clear gate_or

* decision instants, 5 ns into each bit cycle
aclock1 holding clock1 first_decision
aclock2 clock1 clock2 next_decision
aclock3 clock2 clock3 next_decision
aclock4 clock3 clock4 next_decision
aclock5 clock4 clock5 next_decision
aclock6 clock5 clock6 next_decision
aclock7 clock6 clock7 next_decision
aclock8 clock7 clock8 next_decision
aclock9 clock8 clock9 next_decision
aclock10 clock9 clock10 next_decision

* sar register: up_k when b_k = 1, down_k when b_k = 0, both low until decision k
aup1 higher clock1 null clear up1 null decision
adown1 lower clock1 null clear down1 null decision
aup2 higher clock2 null clear up2 null decision
adown2 lower clock2 null clear down2 null decision
aup3 higher clock3 null clear up3 null decision
adown3 lower clock3 null clear down3 null decision
aup4 higher clock4 null clear up4 null decision
adown4 lower clock4 null clear down4 null decision
aup5 higher clock5 null clear up5 null decision
adown5 lower clock5 null clear down5 null decision
aup6 higher clock6 null clear up6 null decision
adown6 lower clock6 null clear down6 null decision
aup7 higher clock7 null clear up7 null decision
adown7 lower clock7 null clear down7 null decision
aup8 higher clock8 null clear up8 null decision
adown8 lower clock8 null clear down8 null decision
aup9 higher clock9 null clear up9 null decision
adown9 lower clock9 null clear down9 null decision
aup10 higher clock10 null clear up10 null decision

* msb-side lines: the a half falls on the higher side, the b half rises on the lower side
ae1p [up1 step_e1] e1p_d gate_xor
ae2p [down1 step_e2] e2p_d gate_xnor
ae1n [down1 step_e1] e1n_d gate_xor
ae2n [up1 step_e2] e2n_d gate_xnor
ae3p [up2 step_e3] e3p_d gate_xor
ae4p [down2 step_e4] e4p_d gate_xnor
ae3n [down2 step_e3] e3n_d gate_xor
ae4n [up2 step_e4] e4n_d gate_xnor
ad6ap [up3 step_d6a] d6ap_d gate_xor
ad6bp [down3 step_d6b] d6bp_d gate_xnor
ad6an [down3 step_d6a] d6an_d gate_xor
ad6bn [up3 step_d6b] d6bn_d gate_xnor
ad5ap [up4 step_d5a] d5ap_d gate_xor
ad5bp [down4 step_d5b] d5bp_d gate_xnor
ad5an [down4 step_d5a] d5an_d gate_xor
ad5bn [up4 step_d5b] d5bn_d gate_xnor
ad4ap [up5 step_d4a] d4ap_d gate_xor
ad4bp [down5 step_d4b] d4bp_d gate_xnor
ad4an [down5 step_d4a] d4an_d gate_xor
ad4bn [up5 step_d4b] d4bn_d gate_xnor

* lsb-side lines: the a halves are also high until the raise
ahigh6p [up6 raise] high6p gate_or
ahigh6n [down6 raise] high6n gate_or
ahigh7p [up7 raise] high7p gate_or
ahigh7n [down7 raise] high7n gate_or
ahigh8p [up8 raise] high8p gate_or
ahigh8n [down8 raise] high8n gate_or
ad3ap [high6p step_d3a] d3ap_d gate_xor
ad3bp [down6 step_d3b] d3bp_d gate_xnor
ad3an [high6n step_d3a] d3an_d gate_xor
ad3bn [up6 step_d3b] d3bn_d gate_xnor
ad2ap [high7p step_d2a] d2ap_d gate_xor
ad2bp [down7 step_d2b] d2bp_d gate_xnor
ad2an [high7n step_d2a] d2an_d gate_xor
ad2bn [up7 step_d2b] d2bn_d gate_xnor
ad1ap [high8p step_d1a] d1ap_d gate_xor
ad1bp [down8 step_d1b] d1bp_d gate_xnor
ad1an [high8n step_d1a] d1an_d gate_xor
ad1bn [up8 step_d1b] d1bn_d gate_xnor

* d0 is lowered on the lower side only
ad0p [down9 step_d0] d0p_d gate_xnor
ad0n [up9 step_d0] d0n_d gate_xnor

alines [e1p_d e2p_d e3p_d e4p_d d6ap_d d6bp_d d5ap_d d5bp_d d4ap_d d4bp_d d3ap_d d3bp_d d2ap_d d2bp_d d1ap_d d1bp_d d0p_d
+ e1n_d e2n_d e3n_d e4n_d d6an_d d6bn_d d5an_d d5bn_d d4an_d d4bn_d d3an_d d3bn_d d2an_d d2bn_d d1an_d d1bn_d d0n_d]
+ [e1p e2p e3p e4p d6ap d6bp d5ap d5bp d4ap d4bp d3ap d3bp d2ap d2bp d1ap d1bp d0p
+ e1n e2n e3n e4n d6an d6bn d5an d5bn d4an d4bn d3an d3bn d2an d2bn d1an d1bn d0n] line_driver
alast [up10] [last_bit] bit_level


* the resistor mesh of the extracted supplies runs three to six times faster with the klu solver,
* with the same result
.option klu

* a 1 TOhm shunt on every node: without it Newton took about 19 iterations a time point on the
* weakly driven nodes of the sampling switches, seven times slower; it draws at most 2 pA, which
* moves a top plate by about 0.005 lsb in a conversion
.option rshunt=1e12
.control
set num_threads=1
save topp topn xdac.lsbp xdac.lsbn sample reset e1p e3p d6ap d5ap d4ap d3ap d2ap d1ap d0n last_bit

* vectors that outlive one run are made in the const plot, because a run's plot is not seen from the next
setplot const
let failures = 0
let weight_p = unitvec(17)*0
let weight_n = unitvec(17)*0
let index = 0
let on = 0
let before = 0
let after = 0
let value = 0
let sum_p = 0
let sum_n = 0
let lsb = 0
let stop = 0

* line weights
let stop = weighing
tran $&time_step $&stop 0 $&maximum_step
set simulated = $curplot
foreach line e1 e2 e3 e4 d6a d6b d5a d5b d4a d4b d3a d3b d2a d2b d1a d1b d0
  if index lt 9
    let on = first_slot + index*slot
  else
    let on = period + first_slot + (index - 9)*slot
  end
  let before = on - 1n
  let after = on + settle - 1n
  meas tran top_before_p find v(topp) at=$&before
  meas tran top_after_p find v(topp) at=$&after
  meas tran top_before_n find v(topn) at=$&before
  meas tran top_after_n find v(topn) at=$&after
  let weight_p[index] = abs(top_after_p - top_before_p)/supply
  let weight_n[index] = abs(top_after_n - top_before_n)/supply
  let value = weight_p[index]
  echo "weight $line p $&value"
  let value = weight_n[index]
  echo "weight $line n $&value"
  let index = index + 1
end

* sum of the weights of a side, from the grouped steps
let before = group_a - 1n
let on = group_b - 1n
let after = group_b + settle - 1n
meas tran group_start_p find v(topp) at=$&before
meas tran group_fall_p find v(topp) at=$&on
meas tran group_rise_p find v(topp) at=$&after
meas tran group_start_n find v(topn) at=$&before
meas tran group_fall_n find v(topn) at=$&on
meas tran group_rise_n find v(topn) at=$&after
let sum_p = (group_start_p - 2*group_fall_p + group_rise_p)/supply
let sum_n = (group_start_n - 2*group_fall_n + group_rise_n)/supply
let lsb = supply*(sum_p + sum_n)/1023
echo "weight sum p $&sum_p n $&sum_n lsb $&lsb"
setplot const

* a netlist without its array moves the top plates by noise alone
if (sum_p lt 0.1) or (sum_n lt 0.1)
  echo "carry failed: the weights of a side sum to less than 0.1, so the array is missing or not driven"
  let failures = failures + 1
end

* steps of decision k on the measured weights, for b_k = 1 and b_k = 0
let step_up = unitvec(11)*0
let step_down = unitvec(11)*0
let k = 1
while k le 8
  let step_up[k] = -(weight_p[2*k - 2] + weight_n[2*k - 1])*supply
  let step_down[k] = (weight_p[2*k - 1] + weight_n[2*k - 2])*supply
  let k = k + 1
end
let step_up[9] = -weight_n[16]*supply
let step_down[9] = weight_p[16]*supply

* numpy transitions T(c) = -S_m, and the deciding decision m of each code; decision k comes
* before m when a bit below bit 10-k of c is set
let code = vector(1024)
let numpy_level = unitvec(1024)*0
let deciding = unitvec(1024)
let active = 0
let bit = 0
let k = 1
while k le 9
  let active = (code - 2^(10 - k)*floor(code/2^(10 - k))) gt 0
  let bit = floor(code/2^(10 - k)) - 2*floor(code/2^(11 - k))
  let numpy_level = numpy_level - active*(bit*step_up[k] + (1 - bit)*step_down[k])
  let deciding = deciding + active
  let k = k + 1
end

* targets: code 1, the carries and code 1023
let target = unitvec(70)*0
let centre = unitvec(70)*0
let half = unitvec(70)*0
let found = unitvec(70)*0
let level = unitvec(70)*0
let below = unitvec(70)*0
let above = unitvec(70)*0
let count = 1
let carry = carry_first
let target[0] = 1
if carry_stride lt 1
  echo "carry failed: carry_stride must be 1 or more"
  let failures = failures + 1
  let carry = 63
end
while carry le 62
  let target[count] = 16*carry + 16
  let count = count + 1
  let carry = carry + carry_stride
end
let target[count] = 1023
let count = count + 1
let q = 0
while q lt count
  let half[q] = pair_offset*lsb
  let q = q + 1
end

* rounds of conversions: the first converts half an lsb below the numpy level of every eighth
* target to find the offset that the sampling switch adds, the others convert a pair about each
* open target
let round = 0
let pending = count
let converted = 0
let points = unitvec(4)*0
let owner = unitvec(140)*0
let applied = unitvec(140)*0
let result = unitvec(140)*0
let deciding_difference = unitvec(140)*0
let last_difference = unitvec(140)*0
let calibrated = 0
let calibration_level = unitvec(20)*0
let calibration_offset = unitvec(20)*0
let offset = 0
let input = 0
let start = 0
let moment = 0
let side = 0
let worst_code_error = 0
let excursion = 0
let numpy_code = 0
let residue = 0
let span = 0
let slope = 0
let shared = 0
let low = 0
let high = 0
let nearest = 0
let transition = 0
let estimate = 0
let fraction = 0
while (round le rounds) and (pending gt 0) and (failures eq 0)

  * inputs of this round
  let converted = 0
  let q = 0
  while q lt count
    if round eq 0
      if (q - 8*floor(q/8) eq 0) or (q eq count - 1)
        let owner[converted] = q
        let applied[converted] = numpy_level[target[q]] - 0.5*lsb
        let converted = converted + 1
      end
    else
      if found[q] eq 0
        let side = -1
        while side le 1
          let owner[converted] = q
          let applied[converted] = centre[q] + side*half[q]
          let converted = converted + 1
          let side = side + 2
        end
      end
    end
    let q = q + 1
  end
  let points = unitvec(4 + 4*converted)*0
  let points[2] = weighing
  let index = 0
  while index lt converted
    let start = weighing + index*period
    let points[4 + 4*index] = start + 1n
    let points[5 + 4*index] = applied[index]
    let points[6 + 4*index] = start + period
    let points[7 + 4*index] = applied[index]
    let index = index + 1
  end
  alter @vdiff[pwl] = points
  let stop = weighing + converted*period
  * each run keeps its plot, because destroying one stops the digital models in the next run
  tran $&time_step $&stop 0 $&maximum_step
  set simulated = $curplot

  * excursion beyond the rails of each node while it floats, over the conversions
  let top_floating = (v(sample) lt 0.01*supply) and (time gt weighing)
  let lsb_floating = (v(reset) lt 0.01*supply) and (time gt weighing)
  let excursion = max(excursion, vecmax(max(v(topp) - supply, -v(topp))*top_floating))
  let excursion = max(excursion, vecmax(max(v(topn) - supply, -v(topn))*top_floating))
  let excursion = max(excursion, vecmax(max(v(xdac.lsbp) - supply, -v(xdac.lsbp))*lsb_floating))
  let excursion = max(excursion, vecmax(max(v(xdac.lsbn) - supply, -v(xdac.lsbn))*lsb_floating))

  * code and top-plate difference at the deciding and the last decision of each conversion
  let difference = v(topp) - v(topn)
  * b_1 to b_8 from the side-p a halves, b_9 from d0n, b_10 from its register bit
  let code_wave = (512*v(e1p) + 256*v(e3p) + 128*v(d6ap) + 64*v(d5ap) + 32*v(d4ap) + 16*v(d3ap) + 8*v(d2ap) + 4*v(d1ap) - 2*v(d0n))/supply + 2 + v(last_bit)
  let index = 0
  while index lt converted
    let start = weighing + index*period
    let moment = start + period - 10n
    meas tran code_read find code_wave at=$&moment
    let result[index] = floor(code_read + 0.5)
    if abs(code_read - result[index]) gt 0.01
      echo "carry failed: conversion $&index of round $&round ended with an undefined bit"
      let failures = failures + 1
    end
    let moment = start + tracking + (deciding[target[owner[index]]] - 1)*cycle + decide
    meas tran deciding_read find difference at=$&moment
    let deciding_difference[index] = deciding_read
    let moment = start + tracking + 9*cycle + decide
    meas tran last_read find difference at=$&moment
    let last_difference[index] = last_read

    * the same conversion on the measured weights
    let residue = applied[index]
    let numpy_code = 0
    let k = 1
    while k le 9
      if residue gt 0
        let numpy_code = numpy_code + 2^(10 - k)
        let residue = residue + step_up[k]
      else
        let residue = residue + step_down[k]
      end
      let k = k + 1
    end
    if residue gt 0
      let numpy_code = numpy_code + 1
    end
    let worst_code_error = max(worst_code_error, abs(result[index] - numpy_code))
    let input = applied[index]
    let code = result[index]
    echo "conversion $&input $&code $&numpy_code"
    let index = index + 1
  end

  * offset of the transitions next to the calibration conversions, as a function of the numpy level
  if round eq 0
    let index = 0
    while index lt converted
      let transition = result[index] + 1 - (result[index] - 2*floor(result[index]/2))
      let calibration_level[index] = numpy_level[transition]
      let calibration_offset[index] = applied[index] - last_difference[index] - numpy_level[transition]
      let index = index + 1
    end
    let calibrated = converted
    let q = 0
    while q lt count
      let estimate = numpy_level[target[q]]
      let offset = calibration_offset[0]
      if estimate ge calibration_level[calibrated - 1]
        let offset = calibration_offset[calibrated - 1]
      end
      let index = 0
      while index lt calibrated - 1
        if (estimate ge calibration_level[index]) and (estimate lt calibration_level[index + 1])
          let fraction = (estimate - calibration_level[index])/(calibration_level[index + 1] - calibration_level[index])
          let offset = calibration_offset[index] + fraction*(calibration_offset[index + 1] - calibration_offset[index])
        end
        let index = index + 1
      end
      let centre[q] = estimate + offset
      let q = q + 1
    end
  end

  * a pair must straddle target c, with the lower code c-2 or c-1 and the higher c or c+1
  if round gt 0
    let index = 0
    while index lt converted
      let q = owner[index]
      let low = index
      let high = index + 1
      let code = target[q]
      let span = 2^(11 - deciding[code])
      let shared = (floor(result[low]/span) eq floor(code/span)) and (floor(result[high]/span) eq floor(code/span))
      let shared = shared and (applied[high] gt applied[low]) and (deciding_difference[high] gt deciding_difference[low])
      if shared
        let slope = (deciding_difference[high] - deciding_difference[low])/(applied[high] - applied[low])
      else
        let slope = 1
      end
      if (result[low] lt code) and (result[high] ge code) and shared
        let level[q] = applied[low] - deciding_difference[low]/slope
        if (result[low] ge code - 2) and (result[high] le code + 1)
          let below[q] = applied[low] - last_difference[low]/slope
          let above[q] = applied[high] - last_difference[high]/slope
          let found[q] = 1
          let pending = pending - 1
        else
          let centre[q] = level[q]
          let half[q] = half[q]/2
        end
      else
        * from the residue of the conversion that ended nearer the target
        let nearest = low
        if abs(result[high] - code) lt abs(result[low] - code)
          let nearest = high
        end
        let transition = result[nearest] + 1 - (result[nearest] - 2*floor(result[nearest]/2))
        let centre[q] = applied[nearest] - last_difference[nearest]/slope + numpy_level[code] - numpy_level[transition]
      end
      let index = index + 2
    end
  end
  let round = round + 1
end

if (pending gt 0) and (failures eq 0)
  echo "carry failed: $&pending transitions undecided after $&rounds rounds of pairs"
  let failures = failures + 1
end

* widths of the codes on both sides of each carry, and the endpoint fit
let dnl = 0
let worst_dnl = 0
let worst_dnl_code = 0
let inl = 0
let worst_inl = 0
let worst_inl_code = 0
let fit = 0
let edge_level = 0
if failures eq 0
  let fit = (level[count - 1] - level[0])/1022
  let edge_level = level[0]
  echo "transition 1 $&edge_level"
  let q = 1
  while q lt count - 1
    let code = target[q]
    let dnl = (level[q] - below[q])/lsb - 1
    if abs(dnl) gt abs(worst_dnl)
      let worst_dnl = dnl
      let worst_dnl_code = code - 1
    end
    let dnl = (above[q] - level[q])/lsb - 1
    if abs(dnl) gt abs(worst_dnl)
      let worst_dnl = dnl
      let worst_dnl_code = code
    end
    let side = -1
    while side le 1
      let edge_level = level[q]
      if side lt 0
        let edge_level = below[q]
      end
      if side gt 0
        let edge_level = above[q]
      end
      let inl = (edge_level - level[0])/fit - (code + side - 1)
      if abs(inl) gt abs(worst_inl)
        let worst_inl = inl
        let worst_inl_code = code + side
      end
      let transition = code + side
      echo "transition $&transition $&edge_level"
      let side = side + 1
    end
    let q = q + 1
  end
  let edge_level = level[count - 1]
  echo "transition 1023 $&edge_level"
  echo "carry worst dnl $&worst_dnl at code $&worst_dnl_code, worst inl $&worst_inl at transition $&worst_inl_code"
  let dnl_lsb = abs(worst_dnl)
  let input_inl_lsb = abs(worst_inl)
  let excursion_mv = excursion*1e3
  let code_error = worst_code_error
  print dnl_lsb input_inl_lsb excursion_mv code_error
else
  echo "carry failed: $&failures checks failed, no figures printed"
  * the run must not pass, so it ends with a measure that finds nothing
  setplot $simulated
  let carry_void = 0
  meas tran carry_void find v(topp) at=-1
end
.endc

.end
