StrongARM comparator
====================

The comparator of the SAR core is a StrongARM latch with an NMOS input pair.
The cell has its own clock inverter, which turns the clock input clkb into the
internal clock clk. While clkb is high, clk is low, the clocked tail is off and
four PMOS devices hold the drain nodes (dp, dn) and the latch outputs (op, on)
at VDD. When clkb falls, the tail turns on, the input pair discharges dp and dn
at a rate set by its inputs, and the cross-coupled NMOS and PMOS pairs
regenerate the difference on op and on to full swing. A matched inverter on
each latch output (op to s, on to r) isolates the latch from the state of the
SR latch behind it, which would otherwise load op and on unequally and pull
each decision toward the previous one.

The SR latch is built of two cross-coupled NOR gates (q = NOR(r, qb) and
qb = NOR(s, q)). Both inverters are low during reset, so the NOR latch holds
the decision for the SAR register through the whole reset phase. Output q is
high when inp is above inn. The energy of the clock inverter is drawn from the
cell's own vdd and is counted in the comparator's energy.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - input
     - differential input, one top plate of the DAC each
   * - clkb
     - input
     - clock, low while the comparator evaluates
   * - q, qb
     - output
     - decision held by the SR latch, q high for inp above inn
   * - vdd, vss
     - supply
     - 1.8 V nominal, 1.62 V to 1.98 V over corners

Sizes
-----

The sizes are set in the cell description (designs/strongarm.yaml). The input
pair is an ABBA common-centroid pattern of two fingers per letter, so each
side has four fingers, with one dummy finger at each end whose gate, drain
and source are on the tail node. The tail is four equal fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W per finger (µm)
     - L (µm)
     - Fingers
   * - input pair, each side
     - nfet_01v8
     - 1.0
     - 0.5
     - 4
   * - tail
     - nfet_01v8
     - 0.42
     - 0.15
     - 4
   * - latch NMOS, each side
     - nfet_01v8
     - 1.0
     - 0.15
     - 1
   * - latch PMOS, each side
     - pfet_01v8
     - 0.5
     - 0.15
     - 1
   * - reset, each of four
     - pfet_01v8
     - 0.42
     - 0.15
     - 1
   * - output inverters
     - nfet_01v8 / pfet_01v8
     - 0.42 / 0.42
     - 0.15
     - 1
   * - NOR gates
     - nfet_01v8 / pfet_01v8
     - 0.42 / 0.42
     - 0.15
     - 1
   * - clock inverter
     - nfet_01v8 / pfet_01v8
     - 0.5 / 1.0
     - 0.15
     - 1

Every device outside the input pair and the latch NMOS is at or near the
smallest width, because energy is the binding row. The input pair and the
latch NMOS set the offset, and the tail at 0.42 µm limits the current, which
keeps the pair's overdrive lower at the high common mode.

Hand sizing
-----------

The formulas below are coded in dufpal/comparator_hand.py and take the sizes
from the cell description. Capacitances come from the kit's device models
(toxe, cgso, cjs, cjsws, mjs and pbs of nshort_model and pshort_model), with
each junction averaged over a swing from 0 V to VDD. Drain currents use square
laws whose k' and threshold were fitted to ngspice operating points of single
devices 1 µm wide (ngspice -b, tt and ss_hot), at L of 0.15 µm and 0.5 µm,
with gate-source magnitudes of 0.9 V and 1.2 V and the drain-source magnitude
at VDD.

Energy
~~~~~~

In every cycle the clock inverter charges clk, and the reset devices recharge
dp and dn, which both fall to VSS, and op and on. One inverter output and one
SR latch output rise in each decision of the bench, because its decisions
alternate. In reset the pair also recharges the tail node to about one
threshold below the input common mode, and this charge includes the inversion
charge of the pair. The hand estimate is (Cclock + Cinternal)·VDD², where the
tail node enters Cinternal as its share of a full swing.

.. list-table::
   :header-rows: 1

   * - Node group (tt)
     - Hand capacitance (fF)
     - Swing per decision
   * - clk
     - 6.0
     - VDD
   * - dp, dn (each)
     - 3.1
     - VDD
   * - op, on (each)
     - 4.4
     - VDD
   * - s or r
     - 1.6
     - VDD
   * - q or qb
     - 1.8
     - VDD
   * - tail node, with the pair's channel and the dummies
     - 51
     - common mode less one threshold

The tail node dominates at the high common mode, where it is recharged to
1.12 V. The estimate is 182 fJ at VDD − 0.1 V and 108 fJ at VDD/2 at tt. The
pair's channel area therefore costs energy in proportion to the common mode,
which limits how far the pair can be enlarged for offset.

Decision time
~~~~~~~~~~~~~

The decision time is the sum of the clock inverter delay, the integration
phase, the regeneration and the two logic stages. In integration the drain
nodes fall by one NMOS threshold at half the tail current before the latch
NMOS conducts, and then the drain and output nodes fall together by one PMOS
threshold. Regeneration starts from the input times the integration gain
gm·Vtn/(I/2) and grows with the time constant C/gm of the latch. The
saturated pair degenerates the latch NMOS during this phase, so C is the
output node and gm is that of one latch PMOS. Each logic stage takes its own
output swing plus half the ramp of its input.

At ss_hot and VDD/2 the hand estimate gives a tail current of 49 µA and a
time constant of 65 ps. Its phases are 34 ps (clock), 243 ps (integration),
314 ps (regeneration from 0.5 LSB), 87 ps (inverter) and 128 ps (SR latch),
which add up to 0.81 ns. The high common mode is faster (0.39 ns) because the pair carries
seven times the current. The hand figure is about 25 % below the simulation.
It leaves out the clock feedthrough that first lifts dp and dn above VDD and
the contention in the NOR gate while s rises.

Offset
~~~~~~

The kit's device models give each nfet_01v8 and pfet_01v8 a threshold shift
of sw_mm_vth0_sky130_fd_pr__nfet_01v8 (3.356 mV·µm) or
sw_mm_vth0_sky130_fd_pr__pfet_01v8 (5.856 mV·µm) times a unit Gaussian,
divided by sqrt(W·L·mult) with W and L in µm. For the nfet the whole threshold
term, mismatch included, is then multiplied by the size factor
(0.064/L + 0.992)·(0.245/W + 0.965)·(0.056/(W·L) + 0.999). The sigma therefore
falls as 1/sqrt(W·L), and small nfets lose more through the size factor. The
difference of two devices has sqrt(2) times the sigma of one.

Note that the models draw one value per instance, and the schematic writes
each group of fingers as one instance with m= while mult stays 1. On the
schematic the four fingers of a pair side therefore share one threshold, and
the sigma is that of a single 1.0 µm by 0.5 µm device (7.1 mV) rather than the
3.6 mV of four independent fingers.

The input-referred offset is the pair's threshold difference plus the other
devices' differences divided by the gain that precedes them. The latch NMOS
is the largest of these, because its sigma is 20.4 mV per device at 1.0 µm by
0.15 µm. The hand estimate of the offset sigma is 12.0 mV at VDD/2 (10.1 mV from the pair
and 28.9 mV from the latch NMOS over an integration gain of 4.5).

Offset and common mode
~~~~~~~~~~~~~~~~~~~~~~

The integration gain falls as the input common mode rises, because the pair
runs at a larger overdrive. At VDD − 0.1 V the hand gain is 1.7, and the
latch NMOS mismatch reaches the input almost undivided. The pair's own
mismatch is referred one to one at both common modes and does not move, so
the change of offset with common mode comes from the latch NMOS. In the hand
estimate its sigma is 28.9 mV·(1/1.7 − 1/4.5) = 10.4 mV, which is 3.5 LSB.

The offset bench, run with ngspice -b at tt on copies of the schematic
netlist that have a 10 mV source in series with one gate at a time, gives the
weight of each device at the input. The latch NMOS
weighs 0.08 at VDD/2 and 0.61 at VDD − 0.1 V, the pair weighs 1.0 at both,
and the latch PMOS, resets, inverters and NOR gates weigh 0.01 or less. This
predicts a shift sigma of 0.52 × 28.9 mV = 15 mV (5.0 LSB).

A shift of 0.5 LSB at three sigma needs the latch NMOS mismatch about 30
times smaller or the two weights about equal. A larger latch NMOS loads op and
on, and a weaker tail or wider pair adds tail-node charge, so every such step
costs energy at the high common mode. Sizing alone does not reach the shift
row within the energy row, so the sizes here keep the energy row with room
for layout parasitics and the shift row stays unmet.

Simulated figures
-----------------

The figures below are schematic figures, simulated on
build/spice/strongarm.spice. Figures from the extracted layout come from the
sign-off run of the whole configuration.

The comparator bench (benches/comparator.sp) applies ±0.5 LSB of
2·VDD/1024·alpha_min, alternating in sign on every clock of a 75 ns bit cycle
(20 ns evaluation, 55 ns reset), to four cells at once. Two start from q low
and two from q high, at input common modes of VDD/2 and VDD − 0.1 V. A
preset decision of 10 mV sets the SR latch before the 16 counted decisions.
A decision whose latch output does not rise within its evaluation phase, or
whose outputs are on the wrong side of VDD/2 at its end, fails the run, and
the bench then prints no figure. The run used
``signoff sim signoff/sar_core.toml comparator --schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_ns
     - energy_fj
     - held_fraction
   * - tt
     - 0.635
     - 162.7
     - 0.996
   * - ss_hot
     - 1.08
     - 137.5
     - 0.996
   * - ss_cold
     - 1.46
     - 123.1
     - 0.997
   * - ff_hot
     - 0.414
     - 247.4
     - 0.997
   * - ff_cold
     - 0.398
     - 192.5
     - 0.996

The decision_time row (10 ns at ss_hot) and the energy row (200 fJ at tt) are
met on the schematic. The energy simulated at tt is 0.89 times the hand figure
and the decision time at ss_hot is 1.34 times it.

The offset bench (benches/offset.sp) runs one ngspice process per mismatch
sample. It bisects the differential input to 0.1 mV with alterparam and reset,
once at VDD/2 and once at VDD − 0.1 V, and both ends of its ±100 mV span must
give full and opposite decisions. The run used
``signoff sim signoff/sar_core.toml offset --schematic --samples 40`` at tt.

.. list-table::
   :header-rows: 1

   * - Figure (tt, 40 samples)
     - Value
     - Row
   * - offset_mv, sigma
     - 11.1 mV
     - offset_sigma, 8 mV (stretch), missed
   * - shift_lsb, sigma
     - 5.68 LSB
     -
   * - shift_lsb, mean ± 3 sigma
     - −17.3 to 16.7 LSB
     - offset_shift, 0.5 LSB, missed

Layout
------

The cell is drawn by dufpal/blocks/strongarm.py from the primitives of the
layout library (see the layout reference page) in four rows, each mirrored
about the axis of the pair:

.. list-table::
   :header-rows: 1

   * - Row (from the bottom)
     - Devices, from the axis outwards
   * - 1, nfet
     - input pair, tail halves, latch NMOS, output inverter NMOS
   * - 2, pfet
     - reset of dp, latch PMOS, reset of op, output inverter PMOS
   * - 3, nfet
     - clock inverter NMOS, NOR NMOS
   * - 4, pfet
     - clock inverter PMOS, NOR PMOS

The pair's row is at the bottom, so that only its own nets pass over it, and
no met3 column of those nets comes within the pair's half-width plus one
column pitch of the axis. The gates of every device in that row but the pair
are contacted above the diffusion, so op, on, dp and dn stay in the channel
over the row and the channel of the PMOS row. The tail is split into two
halves of two fingers, one on each side of the pair. Every net crossing the
axis with its mirror partner is twisted at the axis.

A capacitance imbalance of a fraction of a femtofarad between op and on or
dp and dn shifts the input offset by millivolts at VDD − 0.1 V, and the first
drawings of the cell had 4 mV to 30 mV of systematic offset on the extracted
netlist. In the drawing above the extracted nets op and on differ by less than
0.05 fF. A scratch bisection deck (not part of the repository, one mismatch-free
run per corner on build/extracted/strongarm.spice, starting from each latch
state) found the systematic offset within 0.61 mV at tt and 0.80 mV at ff_hot
at both common modes, and the two latch states differed by 0.05 mV or less.

Extracted figures
-----------------

The figures below come from the run ``signoff run signoff/sar_core.toml`` on
the extracted layout (86 fF of wiring, 462 µm²).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
   * - decision_time
     - 4.05 ns at ss_hot
     - 10 ns
     - met
   * - energy
     - 407 fJ at tt
     - 200 fJ
     - missed
   * - held_decision
     - 0.981 of VDD (ff_cold, the worst corner)
     - 0.9 of VDD
     - met
   * - offset_sigma (stretch)
     - 7.03 mV, 40 samples at tt
     - 8 mV
     - met
   * - offset_shift
     - −37.7 to 41.0 LSB, mean ± 3 sigma of 40 samples at tt
     - ±0.5 LSB
     - missed

The extracted offset sigma is below the schematic one because the extracted
netlist has each finger as its own device, with its own mismatch draw.

The energy is twice the limit. Most of it is wiring: with every parasitic
capacitor of the extracted netlist removed, the same devices took about
154 fJ in a scratch run of the comparator bench with a large input (alpha_min
set to 30, tt). Three drawings were tried in such scratch runs (the first
with the digital row below the pair, then with the pair's row at the bottom,
then the four rows above), and gave about 490 fJ, 355 fJ and 378 fJ. The
pair at L = 0.3 µm in place of 0.5 µm gave 337 fJ with the drawing above, at
the cost of about 1.3 times the pair's mismatch. The row stays on
signoff/pending with the sign-off figure.

Special cases
-------------

The project's row held_decision asks the SR latch to hold its decision
through every reset phase. The bench prints the worst over all reset phases
of min(V(high output)/VDD, 1 − V(low output)/VDD), which is 0.996 or more at
every corner. With a NAND latch behind the inverters (ngspice -b on the
comparator bench at tt with a copy of the schematic netlist whose NOR gates
are NAND gates), both outputs sit at VDD in every reset phase, the worst level is
0.00, no latch output rises in any evaluation phase, and the bench fails all
64 decisions and prints no figure.

With three of the four tail fingers removed (ngspice -b on the comparator
bench with the netlist rendered for one tail finger), the schematic decides in
1.58 ns at ss_hot (0.89 ns at tt), far inside the 10 ns of the decision_time
row. On the extracted layout the fault is caught by that row in the faults
check of the sign-off run, but not through its time: the one remaining tail
finger is drawn on one side of the pair, the layout is no longer balanced, and
decisions of 0.5 LSB no longer follow the input at ss_hot, which voids the
run. In a scratch bisection on the faulted extracted netlist the systematic
offset at ss_hot was −2.0 mV at VDD/2 and −7.5 mV at VDD − 0.1 V, and with a
large input the faulted cell decided in 4.25 ns (against 3.06 ns for the cell
as drawn). The comparator is sized for its rows, not slowed to show the fault.

At VDD − 0.1 V the pair gains little before the latch, and the default relative
tolerance of ngspice flipped decisions of 0.5 LSB in one sizing. Both benches
therefore set reltol to 1e-5, and their time steps avoid multiples of the
clock timing, because steps of 20 ps ended in "timestep too small" at a clock
edge.
