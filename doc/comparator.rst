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
and source are on the tail node. The tail is four equal fingers. The
schematic writes every finger as its own instance, so each finger has its own
mismatch draw, as it has in the drawn cell.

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
     - 0.42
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
     - 0.42 / 0.42
     - 0.15
     - 2

Every device outside the input pair and the latch NMOS is at the smallest
width, because energy is the binding row. The input pair and the latch NMOS
set the offset. The latch PMOS shares its diffusion with the resets and the
clock inverter has one finger on each side of its output, as the layout
draws them (see Layout).

Hand sizing
-----------

The formulas below are coded in dufpal/comparator_hand.py and take the sizes
from the cell description. Capacitances come from the kit's device models
(toxe, cgso, cjs, cjsws, mjs and pbs of nshort_model and pshort_model), with
each junction averaged over a swing from 0 V to VDD. Drain currents use square
laws whose k' and threshold were fitted to ngspice operating points of single
devices 1 µm wide (ngspice -b, tt and ss_hot), at L of 0.15 µm and 0.5 µm,
with gate-source magnitudes of 0.9 V and 1.2 V and the drain-source magnitude
at VDD. The split-capacitor switching of the DAC holds the input common mode
between VDD/2 − 0.05 V and VDD/2 + 0.06 V, and the pedestal of the bootstrapped
sampling switch lowers both top plates by up to 3.5 mV more, so the bench and
the hand figures are taken at VDD/2 − 0.055 V and VDD/2 + 0.06 V.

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
     - 6.3
     - VDD
   * - dp, dn (each)
     - 3.1
     - VDD
   * - op, on (each)
     - 4.3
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

The tail node is recharged to 0.265 V at the low end of the range and to
0.375 V at the high end. The estimate is 103.7 fJ and 113.9 fJ at tt.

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

At ss_hot and the low end of the range (0.76 V) the hand estimate gives a
tail current of 34.3 µA and a time constant of 82 ps. Its phases are 43 ps
(clock), 341 ps (integration), 381 ps (regeneration from 0.5 LSB), 104 ps
(inverter) and 128 ps (SR latch), which add up to 1.00 ns. The high end is
faster (0.71 ns) because the pair carries twice the current. The hand figure
is about 25 % below the simulation. It leaves out the clock feedthrough that
first lifts dp and dn above VDD and the contention in the NOR gate while s
rises.

Offset
~~~~~~

The kit's device models give each nfet_01v8 and pfet_01v8 a threshold shift
of sw_mm_vth0_sky130_fd_pr__nfet_01v8 (3.356 mV·µm) or
sw_mm_vth0_sky130_fd_pr__pfet_01v8 (5.856 mV·µm) times a unit Gaussian,
divided by sqrt(W·L·mult) with W and L in µm. For the nfet the whole threshold
term, mismatch included, is then multiplied by the size factor
(0.064/L + 0.992)·(0.245/W + 0.965)·(0.056/(W·L) + 0.999). The sigma therefore
falls as 1/sqrt(W·L), and small nfets lose more through the size factor. The
difference of two devices has sqrt(2) times the sigma of one, and a device of
several fingers, each its own instance, has the sigma of one finger divided by
the square root of their number.

The input-referred offset is the pair's threshold difference plus the other
devices' differences divided by the gain that precedes them. At tt and VDD/2
the pair gives 5.05 mV and the latch NMOS 28.9 mV over an integration gain of
4.45, which is 6.49 mV, so the hand estimate of the offset sigma is 8.23 mV.

Offset and common mode
~~~~~~~~~~~~~~~~~~~~~~

The integration gain falls as the input common mode rises, because the pair
runs at a larger overdrive, so the latch NMOS mismatch reaches the input less
divided at a higher common mode. The pair's own mismatch is referred one to
one and does not move. The offset moves fastest at the top of the range, and
the offset bench takes its shift between VDD/2 + 50 mV and VDD/2 + 60 mV, five
times the common-mode movement within one conversion. The hand gains there are
3.93 and 3.84, which give a shift sigma of 0.167 mV (0.056 LSB) at tt. The
schematic Monte Carlo gives half of that (0.027 LSB), and the test that holds
the hand shift against it is a listed miss in tests/test_comparator_hand.py.

Simulated figures
-----------------

The comparator bench (benches/comparator.sp) applies ±0.5 LSB of
2·VDD/1024·alpha_min, alternating in sign on every clock of a 75 ns bit cycle
(20 ns evaluation, 55 ns reset), to four cells at once. Two start from q low
and two from q high, at input common modes of VDD/2 − 0.055 V and
VDD/2 + 0.06 V. A preset decision of 10 mV sets the SR latch before the 16
counted decisions. A decision whose latch output does not rise within its
evaluation phase, or whose outputs are on the wrong side of VDD/2 at its end,
fails the run, and the bench then prints no figure. The figures below are
schematic figures from ``signoff sim signoff/sar_core.toml comparator
--schematic`` on build/spice/strongarm.spice.

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_ns
     - energy_fj
     - held_fraction
   * - tt
     - 0.728
     - 110.9
     - 0.996
   * - ss_hot
     - 1.31
     - 95.9
     - 0.996
   * - ss_cold
     - 2.28
     - 81.6
     - 0.996
   * - ff_hot
     - 0.441
     - 164.7
     - 0.997
   * - ff_cold
     - 0.433
     - 130.2
     - 0.996

The energy simulated at tt is 0.97 times the hand figure and the decision time
at ss_hot is 1.31 times it (tests/test_comparator_hand.py).

The offset bench (benches/offset.sp) runs one ngspice process per mismatch
sample. It bisects the differential input with alterparam and reset to
0.02 mV, first at VDD/2 over ±100 mV and then at VDD/2 + 50 mV and
VDD/2 + 60 mV over ±10 mV about the first result, and both ends of each span
must give full and opposite decisions. It prints offset_mv at VDD/2 and
shift_lsb, the change between the two higher common modes. On the schematic
(``signoff sim signoff/sar_core.toml offset --schematic --samples 40`` at tt)
the offset sigma was 5.77 mV, 0.70 times the hand figure, and shift_lsb lay
from −0.090 to +0.073 LSB (mean ± 3 sigma).

Layout
------

The cell is drawn by dufpal/blocks/strongarm.py. Apart from the input pair,
which is the interdigitated pair primitive, every device sits in one of two
blocks of nfet and pfet islands that share vertical gates, as standard cells
do (dufpal/cmos.py). Each gate has its poly contact in the gap between the
islands, at one of two levels so that neighbouring gates can each have one.
Nets that two devices share in diffusion need no wire, and the local nets run
on li1 in the gap and on short met1 columns. The cell is mirror-symmetric about
the axis of the pair. From the bottom:

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
   * - input tracks
     - inp and inn on met2, under the gate stubs of the pair
   * - input pair
     - ABBA, two fingers per letter, one dummy at each end
   * - band
     - five met2 tracks: tail, the two tracks of the pair's drains, the
       core track of dp and dn, tail
   * - substrate rail
     - ptap, vss
   * - core block
     - nfets: two tail fingers on each side, the latch nfets at the axis;
       pfets: the four resets and the latch pfets in one strip, whose gates
       the tail fingers and latch nfets share
   * - n-well rail
     - ntap, vdd, shared by the pfets of both blocks
   * - digital block
     - pfets under the gap and nfets over it: the output inverters, the NOR
       latch, and the clock inverter at the axis with its input contact above
       its nfets
   * - substrate rail, output tracks
     - ptap, vss; q and qb on met2

The sizes that share a poly line must have equal lengths, and the devices
that share a strip equal widths (the resets and the latch pfets, the NOR gates
and the output inverters of each kind), so the description is refused where
they differ. The clock inverter has two fingers of each kind, one on each side
of the clk strip.

The pair's dp drains lie at its outer units and its dn drains at the inner
ones, so the two nets cannot be routed as mirror images of each other. A
capacitance difference between dp and dn of 0.1 fF moves the systematic offset
by about 1.6 mV at tt, as a scratch run of the offset bench on the extracted
netlist with a capacitor added to dn showed (4.03 mV with none, 1.68 mV with
0.15 fF, −1.10 mV with 0.33 fF). The pair's drains of each net therefore reach
two tracks on which dp and dn swap at the axis, one on a met3 jumper and one on
a met2 jog, so each net has one drain on each track. The core's dp and dn
columns reach a track of their own, dp on the left and dn on the right, which
links down to the swapped tracks at mirrored points. Two tail tracks lie on
the outer sides of these tracks, so dp and dn have the same neighbours.

Scratch runs of the offset bench without mismatch (``signoff sim
signoff/sar_core.toml offset --samples 0``) on the extracted netlist gave the
systematic offset at VDD/2 at each corner. Three drawings of the crossing were
tried. With dp and dn on stacked tracks and no crossing, dp carried 0.33 fF
more than dn and the offset was 2.4 mV to 6.2 mV. With dp on the met3 jumper
the offset was 1.5 mV to 4.1 mV, and with dn on the jumper it was −0.34 mV to
−1.25 mV. The drawing uses the last, with the jumper shortened to 520 nm each
side of the axis:

.. list-table::
   :header-rows: 1

   * - Corner
     - Systematic offset (mV)
   * - tt
     - −0.76
   * - ss_hot
     - −0.64
   * - ss_cold
     - −0.31
   * - ff_hot
     - −1.17
   * - ff_cold
     - −0.76

The offset is under 1 mV at every corner but ff_hot, where it is 1.17 mV. The
remaining difference is in the coupling of dp and dn to tail and vss near the
crossing.

Extracted figures
-----------------

The figures below come from the run ``signoff run signoff/sar_core.toml`` on
the extracted layout (26.4 fF of wiring, 120.8 µm², against 86 fF and 462 µm²
for the first drawing of four rows with routing channels), with the benches'
LSB taken at alpha_min = 0.66 from the extracted split DAC (doc/split_dac.rst).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
   * - decision_time
     - 2.11 ns at ss_hot (2.07 ns with the low end at VDD/2 − 0.05 V)
     - 10 ns
     - met
   * - energy
     - 153.1 fJ at tt
     - 200 fJ
     - met
   * - held_decision
     - 0.986 of VDD (ss_cold, the worst corner)
     - 0.9 of VDD
     - met
   * - offset_sigma (stretch)
     - 7.01 mV, 40 samples at tt
     - 8 mV
     - met
   * - offset_shift
     - −0.204 to 0.160 LSB, mean ± 3 sigma of 40 samples at tt
     - ±0.5 LSB
     - met

Every ±0.5 LSB decision followed its input within the evaluation phase at
every corner. The energy is 3.1 fJ over the 150 fJ aimed at for the comparator
alone, which leaves 46.9 fJ of the 200 fJ row for the wiring of the core at
the comparator's ports. In a scratch run of the comparator bench
(``signoff sim signoff/sar_core.toml comparator``) on the same extracted
netlist, with the earlier alpha_min of 0.85, the decision times were 1.19 ns at tt, 3.47 ns at ss_cold, 0.75 ns at
ff_hot and 0.74 ns at ff_cold, and the energy 221.6 fJ at ff_hot.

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

With three of the four tail fingers removed (tests/faults/tail_quarter_width.patch),
the one finger left is drawn at the left end of the core block. The faults
check of the sign-off run simulated the faulted extracted layout at ss_hot:
every 0.5 LSB decision still followed its input, in 2.87 ns against 2.11 ns for
the cell as drawn (2.83 ns against 2.07 ns with the bench's low end at
VDD/2 − 0.05 V), so the decision_time row does not catch the fault. The
earlier drawing caught it only through the offset that its unbalanced routing
added, and the redrawn cell routes the tail node on its own tracks, which keeps
dp and dn balanced with any number of tail fingers. The comparator is sized for
its rows, not slowed to show the fault, and the miss stands in signoff/pending
with its figure.

Where the pair gains little before the latch, the default relative tolerance
of ngspice flipped decisions of 0.5 LSB in one sizing. Both benches
therefore set reltol to 1e-5, and their time steps avoid multiples of the
clock timing, because steps of 20 ps ended in "timestep too small" at a clock
edge.
