bootstrapped switch: on-resistance over the input range, start-up from every node at vss, gate drive and boosted nodes

* load of the switch, the top-plate capacitance of the extracted split dac (a test holds it
* against the extracted netlist)
.param load=166f

* lsb of the bench, 2*vdd/1024 scaled by alpha_min of the comparator's description
.param alpha_min=0.66
.param lsb={2*vdd/1024*alpha_min}
.csparam lsb={lsb}
.csparam supply={vdd}

* the input steps through levels from 0 to vdd while the switch tracks; at each level a current
* of +probe and then -probe flows into the top plate, and the difference of the two settled drops
* gives the on-resistance
.param levels=19
.param dwell=80n
.param probe=0.5u
.param first=5n
.csparam levels={levels}
.csparam dwell={dwell}
.csparam probe={probe}
.csparam first={first}

* the start-up run powers up from every node at vss and samples vdd twice, each sample tracking
* for 250 ns; its waveforms replace those of the sweep before it runs
.param edge=200p
.param gap=1n
.param t_first=20n
.param t_second=1020n
.param tracking=250n
.csparam edge={edge}
.csparam gap={gap}
.csparam t_first={t_first}
.csparam t_second={t_second}
.csparam tracking={tracking}

vsupply vdd 0 pwl(0 {vdd} 10n {vdd})

* resistance sweep: sampleb falls at 1 ns and sample rises a non-overlap later, and stays high
vsample sample 0 pwl(0 0 {1n+edge+gap} 0 {1n+2*edge+gap} {vdd})
vsampleb sampleb 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0)

* input staircase, and the probe current
vin vin 0 pwl(0 0 {first} 0)
iprobe 0 top pwl(0 0 {first} 0)

xdut vin top sample sampleb vdd 0 bootstrapped_switch
cload top 0 {load}

* the drops read are about a millivolt, and the default tolerance allows about a millivolt
.option reltol=1e-5

.control
set num_threads=1
save vin top sample sampleb vdd xdut.gate xdut.boost xdut.pgate xdut.base

* vectors that outlive one run are made in the const plot
setplot const
let failures = 0
let lowest_level = -1
let highest = -1
let highest_at = -1
let vgs_ratio = 0
let vgs_zero = 0
let boost_peak_v = 0
let gate_peak_v = 0
let pgate_peak_v = 0
let startup_error = -1

* staircase of the input and of the probe current
let count = levels
let points = unitvec(4*count + 2)*0
let currents = unitvec(8*count + 2)*0
let index = 0
let start = 0
let level = 0
while index lt count
  let start = first + 2*index*dwell
  let level = supply*index/(count - 1)
  let points[2 + 4*index] = start
  let points[3 + 4*index] = level
  let points[4 + 4*index] = start + 2*dwell - 0.2n
  let points[5 + 4*index] = level
  let currents[2 + 8*index] = start
  let currents[3 + 8*index] = probe
  let currents[4 + 8*index] = start + dwell - 0.2n
  let currents[5 + 8*index] = probe
  let currents[6 + 8*index] = start + dwell
  let currents[7 + 8*index] = -probe
  let currents[8 + 8*index] = start + 2*dwell - 0.2n
  let currents[9 + 8*index] = -probe
  let index = index + 1
end
alter @vin[pwl] = points
alter @iprobe[pwl] = currents
let stop = first + 2*count*dwell
tran 0.2n $&stop 0 1n
set sweep_plot = $curplot

* on-resistance at each level from the settled drops of both probe currents
let drop = v(top) - v(vin)
let index = 0
while index lt count
  let start = first + 2*index*dwell
  let moment = start + dwell - 1n
  let up = -1
  let down = -1
  meas tran up find drop at=$&moment
  let moment = start + 2*dwell - 1n
  meas tran down find drop at=$&moment
  let resistance = (up - down)/(2*probe)
  if resistance le 0
    echo "sampling failed: no on-resistance at level $&index"
    let const.failures = const.failures + 1
  end
  if index eq 0
    let const.lowest_level = resistance
  end
  if resistance gt const.highest
    let const.highest = resistance
    let const.highest_at = supply*index/(count - 1)
  end
  let index = index + 1
end

* gate-source voltage of the main switch at the inputs 0 and vdd, and the boosted nodes during the sweep
let moment = first + dwell - 1n
meas tran gate_zero find v(xdut.gate) at=$&moment
meas tran top_zero find v(top) at=$&moment
let const.vgs_zero = gate_zero - top_zero
let moment = first + 2*(count - 1)*dwell + dwell - 1n
meas tran gate_top find v(xdut.gate) at=$&moment
meas tran top_top find v(top) at=$&moment
let const.vgs_ratio = (gate_top - top_top)/supply
let const.boost_peak_v = vecmax(v(xdut.boost))
let const.gate_peak_v = vecmax(v(xdut.gate))
let const.pgate_peak_v = vecmax(v(xdut.pgate))

* start-up from every node at vss: the supply ramps up in 10 ns, and the second sample of vdd is
* compared with vdd
compose ramp values 0 0 10n 1
let ramp[3] = supply
alter @vsupply[pwl] = ramp
compose level values 0 0 10n 1
let level[3] = supply
alter @vin[pwl] = level
alter @iprobe[pwl] = [ 0 0 10n 0 ]
let edges = unitvec(18)*0
let edges[2] = t_first
let edges[4] = t_first + edge
let edges[5] = supply
let edges[6] = t_first + tracking
let edges[7] = supply
let edges[8] = t_first + tracking + edge
let edges[10] = t_second
let edges[12] = t_second + edge
let edges[13] = supply
let edges[14] = t_second + tracking
let edges[15] = supply
let edges[16] = t_second + tracking + edge
alter @vsample[pwl] = edges
let edges = unitvec(18)*0
let edges[2] = t_first + tracking + edge + gap
let edges[4] = t_first + tracking + 2*edge + gap
let edges[5] = supply
let edges[6] = t_second - gap - edge
let edges[7] = supply
let edges[8] = t_second - gap
let edges[10] = t_second + tracking + edge + gap
let edges[12] = t_second + tracking + 2*edge + gap
let edges[13] = supply
alter @vsampleb[pwl] = edges
let stop = t_second + tracking + 10n
tran 0.2n $&stop 0 1n uic
set startup_plot = $curplot
let moment = t_second + tracking - 0.1n
let second = -100
meas tran second find v(top) at=$&moment
if second lt -50
  echo "sampling failed: the second sample after power-up has no level to measure"
  let const.failures = const.failures + 1
end
let const.startup_error = abs(second - supply)
let const.boost_peak_v = max(const.boost_peak_v, vecmax(v(xdut.boost)))
let const.gate_peak_v = max(const.gate_peak_v, vecmax(v(xdut.gate)))
let const.pgate_peak_v = max(const.pgate_peak_v, vecmax(v(xdut.pgate)))

setplot const
if failures gt 0
  echo "sampling failed: $&failures checks failed, no figures printed"
  * the run must not pass, so it ends with a measure that finds nothing
  setplot $startup_plot
  meas tran sampling_void find v(top) at=-1
else
  let ron_max_kohm = highest/1e3
  let ron_peak_v = highest_at
  let ron_zero_kohm = lowest_level/1e3
  let startup_lsb = startup_error/lsb
  echo "boosted nodes: the largest voltage of each to the substrate, printed and not gated"
  print ron_max_kohm ron_peak_v ron_zero_kohm vgs_zero startup_lsb vgs_ratio boost_peak_v gate_peak_v pgate_peak_v
end
.endc

.end
