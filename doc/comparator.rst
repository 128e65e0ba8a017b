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

Two nfets at each end of the clocked tail set the state and the current of the
tail node. A precharge nfet (gate on clkb, drain on vdd) lifts the tail node to
one threshold below VDD in every reset phase, which is above any input less a
threshold, so each decision starts from the same tail voltage whatever the last
input was (see Memory). A limiting nfet with its gate on vdd lies between the
sources of the clocked tail fingers (net foot) and vss. It lowers the tail
current, so the pair integrates at a lower current density and a higher
gm/Id, which lowers its input-referred noise and raises the gain that divides
the offset of the latch.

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
     - clock, low while the comparator evaluates; it drives the clock
       inverter and the gates of the two tail precharge nfets
   * - q, qb
     - output
     - decision held by the SR latch, q high for inp above inn. Each output
       drives one flip-flop data input placed beside the cell. With a routed
       wire of a few femtofarads on either output the energy exceeds the
       specification's 200 fJ.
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
     - 1.9
     - 0.2
     - 4
   * - tail
     - nfet_01v8
     - 0.42
     - 0.15
     - 4
   * - tail limit
     - nfet_01v8
     - 0.42
     - 0.5
     - 2
   * - tail precharge
     - nfet_01v8
     - 0.42
     - 0.15
     - 2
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
set the offset, and the pair with the tail limit sets the noise. The pair is
wide and short (W/L of 9.5 a finger) for a high gm/Id at the limited current,
and its area of 0.38 µm² a finger keeps the offset sigma under 8 mV. The latch PMOS shares its diffusion with the resets and the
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
alternate. In reset the precharge nfets recharge the tail node to one
threshold below VDD whatever the common mode, and this charge includes the
inversion charge of the pair. The hand estimate is (Cclock + Cinternal)·VDD²,
where the tail node enters Cinternal as its share of a full swing.

.. list-table::
   :header-rows: 1

   * - Node group (tt)
     - Hand capacitance (fF)
     - Swing per decision
   * - clk
     - 6.3
     - VDD
   * - dp, dn (each)
     - 5.2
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
   * - tail node, with the pair's channel, the dummies and the precharge
       sources
     - 49.7
     - VDD less one threshold

The tail node is recharged to 1.22 V at tt (VDD less the fitted threshold of a
0.15 µm nfet, without body effect), and the estimate is 201.8 fJ at both ends
of the range. The clkb input charges the gates of the precharge nfets, which
the comparator's energy does not count because clkb is driven from outside.

Decision time
~~~~~~~~~~~~~

The decision time is the sum of the clock inverter delay, the fall of the tail
node from its precharge level to the point where the pair conducts, the
integration phase, the regeneration and the two logic stages. The clocked tail
and the limit under it are taken as one device of their series conductance,
because both gates are at VDD while the pair integrates, and the tail node falls
at the saturation current of that device. In integration the drain nodes fall
by one NMOS threshold at half the tail current before the latch NMOS conducts,
and then the drain and output nodes fall together by one PMOS threshold.
Regeneration starts from the input times the integration gain gm·Vtn/(I/2)
and grows with the time constant C/gm of the latch. The saturated pair
degenerates the latch NMOS during this phase, so C is the output node and gm
is that of one latch PMOS. Each logic stage takes its own output swing plus
half the ramp of its input.

At ss_hot and the low end of the range (0.755 V) the hand estimate gives a
tail current of 19.2 µA. Its phases are 43 ps (clock), 472 ps (tail fall),
817 ps (integration), 431 ps (regeneration from 0.5 LSB), 132 ps (inverter)
and 128 ps (SR latch), which add up to 2.02 ns. The high end is faster
(1.52 ns) because the pair carries more current. The hand figure is about
18 % below the schematic simulation (2.46 ns). It leaves out the clock
feedthrough that first lifts dp and dn above VDD and the contention in the NOR
gate while s rises.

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
the pair gives 6.33 mV and the latch NMOS 28.9 mV over an integration gain of
10.9, which is 2.66 mV, so the hand estimate of the offset sigma is 6.87 mV.
The tail limit raises the integration gain from 4.45 in the drawing without
it, which is why the latch now adds little.

Offset and common mode
~~~~~~~~~~~~~~~~~~~~~~

The integration gain falls as the input common mode rises, because the pair
runs at a larger overdrive, so the latch NMOS mismatch reaches the input less
divided at a higher common mode. The pair's own mismatch is referred one to
one and does not move. The offset moves fastest at the top of the range, and
the offset bench takes its shift between VDD/2 + 50 mV and VDD/2 + 60 mV, five
times the common-mode movement within one conversion. The hand gains there are
10.03 and 9.89, which give a shift sigma of 0.041 mV (0.018 LSB) at tt. For
the drawing without the tail limit the hand shift was 0.056 LSB against
0.027 LSB from the schematic Monte Carlo, and the test that holds the hand
shift against that record is a listed miss in tests/test_comparator_hand.py.

Noise
~~~~~

The noise bench (the command ``python -m dufpal.noise``) finds the input
devices in the netlist, whose gates are inp and inn, and runs one transient
with two cells at the ends of the common-mode range and no differential input.
Each input device's channel noise is white with a one-sided density of
4kT·γ·gm(t), and it is integrated onto the drain nodes together with the signal
gm(t)·vin. The input-referred variance is therefore 4kT·γ/G, where G is the
integral of the gm of one side of the pair over the integration window. γ is
taken as 1, above the long-channel 2/3, to cover the excess noise of short
devices. The window opens as clkb falls through VDD/2 and closes as the common
mode of op and on falls through 0.75·VDD, where the latch PMOS devices conduct
and regeneration carries the decision. The bench prints noise_lsb, the larger
of the two ends in LSB of 2·VDD/1024·alpha_min, with noise_mv and each window.
It leaves out the noise of the latch, the reset devices and the tail.

The window was compared with transient noise on the schematic at tt and the
low end of the range (tests/test_noise.py). Held Gaussian samples (trrandom,
20 ps, 3.54 mV) in series with each gate and five seeds of 100 decisions at
1.5 mV give the input-referred sigma from the share of high decisions, and the
window predicts S_v·∫gm²dt/G² for such sources, with S_v the one-sided density
of each source. For the present drawing 470 of 500 decisions came out high,
which is 0.965 mV against 0.932 mV predicted (a ratio of 1.04, over a window
of 0.88 ns). The drawing without the precharge and the limit gave 425 of 500,
1.447 mV against 1.397 mV. The test holds the ratio within 0.7 to 1.4. In
scratch runs whose seeds did not take, so that they cannot be repeated, on a
drawing with a PMOS tail precharge and the pair of 1.0/0.5 µm, a window that
closes when the drains have fallen by one threshold predicted 2.05 mV and one
that closes at the end of the decision 0.89 mV, against about 1.46 mV from
transient noise. The noise of the pair therefore still counts after the drains
have fallen and stops once regeneration has set in.

Memory
------

A decision must not depend on the size of the input before it, because the
inputs shrink from one bit cycle to the next in a conversion and a moving trip
point becomes a code error at the carries. The comparator bench measures this
after its decision run. Each of its four cells bisects its trip point to
LSB/64 over ±4 LSB, after a history decision of +512 LSB (full scale), +0.5 LSB,
−512 LSB or −0.5 LSB, with the input switched 20 ns into the reset phase as the
DAC would switch it. It does so at both ends of the common-mode range and
prints the eight trip points and memory_lsb, the largest change between a
full-scale and a 0.5 LSB history of one sign.

The drawing before this one, without the precharge and the limit, gave
memory_lsb of 0.344 LSB at tt, 0.281 at ss_hot, 0.203 at ss_cold, 0.484 at
ff_hot and 0.391 at ff_cold on its extracted netlist, and 0 on its schematic
(``signoff sim signoff/sar_core.toml comparator`` with and without
``--schematic`` at commit 417d070 with the memory part added to the bench).
At tt its trip point was −0.398 LSB after a full-scale input against −0.148 LSB
after a small one at the low end of the range. The cause is the tail node.
In reset the pair recharges it from dp and dn to one threshold below the
larger input, so after a full-scale input it stood at 0.91 V at the next clock
edge against 0.48 V after a small one, because no device pulls it down before
the tail turns on again. At the clock edge the tail falls by that amount, and
it couples more to dp (1.46 fF) than to dn (1.34 fF) in the extracted netlist,
so a common-mode step of the tail becomes a differential charge that depends
on the last input. Scratch runs of the memory part on copies of that extracted
netlist at tt tried three cures:

.. list-table::
   :header-rows: 1

   * - Change to the copy
     - memory_lsb
     - Trip point after a small input, low / high end (LSB)
     - Energy (fJ)
   * - none
     - 0.344
     - −0.148 / −0.227
     - 153.1
   * - dp-to-tail coupling set equal to dn-to-tail
     - 0.063
     - −0.664 / −0.867
     -
   * - PMOS precharge of the tail to VDD (gate on clk)
     - 0
     - −1.117 / −1.414
     - 169, from the charge of a run whose ±0.5 LSB decisions failed
   * - NMOS precharge of the tail to VDD less a threshold (gate on clkb)
     - 0
     - −0.602 / −0.742
     - 155

Balancing the coupling only hides the effect, which mismatch brings back, and
a full precharge to VDD moves the systematic offset past 0.5 LSB and costs
14 fJ more than the NMOS precharge. The NMOS precharge is drawn. It lifts the
tail above any input less a threshold, because its gate at VDD lies above the
largest input (VDD/2 plus half of VDD·alpha_min), so the pair is off through
reset and the tail starts every decision from one level.

Simulated figures
-----------------

The comparator bench (benches/comparator.sp) applies ±0.5 LSB of
2·VDD/1024·alpha_min, alternating in sign on every clock of a 75 ns bit cycle
(20 ns evaluation, 55 ns reset), to four cells at once. Two start from q low
and two from q high, at input common modes of VDD/2 − 0.055 V and
VDD/2 + 0.06 V. A preset decision of 10 mV sets the SR latch before the 16
counted decisions. A decision whose latch output does not rise within its
evaluation phase, or whose outputs are on the wrong side of VDD/2 at its end,
fails the run, and so does a memory trial without a full decision or a trip
point outside its span. The bench then prints no figure. The figures below
are schematic figures from ``signoff sim signoff/sar_core.toml comparator
--schematic`` on build/spice/strongarm.spice, from ideal sources on inp and
inn, with q and qb unloaded. On the DAC's floating top plates and with a load
on the outputs the decision is slower.

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_ns
     - energy_fj
     - held_fraction
     - memory_lsb
   * - tt
     - 1.30
     - 149.5
     - 0.996
     - 0
   * - ss_hot
     - 2.46
     - 129.3
     - 0.996
     - 0
   * - ss_cold
     - 3.46
     - 114.0
     - 0.997
     - 0
   * - ff_hot
     - 0.831
     - 206.5
     - 0.997
     - 0
   * - ff_cold
     - 0.720
     - 171.9
     - 0.996
     - 0

The energy simulated at tt is 0.74 times the hand figure and the decision time
at ss_hot is 1.22 times it (tests/test_comparator_hand.py).

The offset bench (benches/offset.sp) runs one ngspice process per mismatch
sample. It bisects the differential input with alterparam and reset to
0.02 mV, first at VDD/2 over ±100 mV and then at VDD/2 + 50 mV and
VDD/2 + 60 mV over ±10 mV about the first result, and both ends of each span
must give full and opposite decisions. It prints offset_mv at VDD/2 and
shift_lsb, the change between the two higher common modes. For the drawing
before the precharge and the limit, the schematic (``signoff sim
signoff/sar_core.toml offset --schematic --samples 40`` at tt) gave an offset
sigma of 5.77 mV, 0.70 times the hand figure of that drawing, and shift_lsb
from −0.090 to +0.073 LSB (mean ± 3 sigma). This record is the one that
tests/test_comparator_hand.py holds the hand offset against.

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
     - nfets: from each end inwards the tail limit, the tail precharge, two
       tail fingers, and the latch nfets at the axis; pfets: the four resets
       and the latch pfets in one strip, whose gates the tail fingers and
       latch nfets share
   * - n-well rail
     - ntap, vdd, shared by the pfets of both blocks
   * - digital block
     - pfets under the gap and nfets over it: the output inverters, the NOR
       latch, and the clock inverter at the axis with its input contact above
       its nfets
   * - substrate rail, output tracks
     - ptap, vss; q and qb on met2, with a free track between them

The sizes that share a poly line must have equal lengths, and the devices
that share a strip equal widths (the resets and the latch pfets, the NOR gates
and the output inverters of each kind), so the description is refused where
they differ. The clock inverter has two fingers of each kind, one on each side
of the clk strip, and the tail precharge and the tail limit have one finger at
each end of the core block. The precharge shares its source strip with the
outer tail finger, so its width must equal that of the tail. The limit is an
island of its own beyond it, at least as wide as the tail.

The precharge drains reach the n-well rail on met1, and their gates reach clkb
through met3 risers outside the core block that join over the digital block
at the clock input. The limit gates reach the n-well rail on met1 over the
limits' vss strips, which drop to the substrate rail on li1. The feet of the
tail fingers and of both limits lie on one met2 track across the core block,
whose vias sit at the bottom of their contacts, clear of the clock pads over
them. The free track between q and qb lowers their coupling, which every
decision charges twice because the two swing in opposite directions.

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
the outer sides of these tracks, so dp and dn have the same neighbours. The
crossing stands 520 nm each side of the axis, or on the inner drains where
they lie nearer (480 nm for the present pair), so that each drain's via1 there
is stacked under the crossing's via2 rather than left at a track's end.

Scratch runs of the offset bench without mismatch (``signoff sim
signoff/sar_core.toml offset --samples 0``) on the extracted netlist gave the
systematic offset at VDD/2 at each corner. Three drawings of the crossing were
tried on the drawing with the pair of 1.0/0.5 µm. With dp and dn on stacked tracks and no crossing, dp carried 0.33 fF
more than dn and the offset was 2.4 mV to 6.2 mV. With dp on the met3 jumper
the offset was 1.5 mV to 4.1 mV, and with dn on the jumper it was −0.34 mV to
−1.25 mV. The drawing uses the last, with the jumper shortened to 520 nm each
side of the axis. The same run on the present drawing gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Systematic offset (mV)
   * - tt
     - −0.51
   * - ss_hot
     - −0.42
   * - ss_cold
     - −0.19
   * - ff_hot
     - −0.89
   * - ff_cold
     - −0.56

The offset is under 1 mV at every corner. The remaining difference is in the
coupling of dp and dn to tail and vss near the crossing.

Extracted figures
-----------------

The figures below come from the CI run of ``signoff run
signoff/sar_core.toml`` at commit aa9a182 on the extracted layout (31.5 fF of
wiring, 166.2 µm², against 26.4 fF and 120.8 µm² for the drawing without the
precharge and the limit), with the benches' LSB taken at alpha_min = 0.66
from the extracted split DAC (doc/split_dac.rst). The noise per corner comes
from ``signoff sim signoff/sar_core.toml noise`` on the same netlist, whose
worst figure the sign-off run repeats. The benches drive the cell from ideal
sources on inp and inn, with q and qb unloaded. On the DAC's floating top
plates and with a load on the outputs the decision is slower.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
   * - decision_time
     - 3.18 ns at ss_hot (4.54 ns at ss_cold, which the row does not cover)
     - 10 ns
     - met
   * - energy
     - 191.7 fJ at tt, with q and qb unloaded
     - 200 fJ
     - met
   * - held_decision
     - 0.988 of VDD (ss_cold, the worst corner)
     - 0.9 of VDD
     - met
   * - comparator_memory
     - 0 LSB at every corner, within the LSB/64 of the bisection
     - 0.1 LSB
     - met
   * - comparator_noise
     - 0.170 LSB (0.356 mV) at ss_hot, the worst corner
     - 0.2 LSB
     - met
   * - offset_sigma (stretch)
     - 7.11 mV, 40 samples at tt
     - 8 mV
     - met
   * - offset_shift
     - −0.025 to 0.031 LSB, mean ± 3 sigma of 40 samples at tt
     - ±0.5 LSB
     - met

The noise at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - noise_lsb
     - noise_mv
     - Window, low / high end (ns)
   * - tt
     - 0.130
     - 0.301
     - 0.97 / 0.75
   * - ss_hot
     - 0.170
     - 0.356
     - 1.92 / 1.43
   * - ss_cold
     - 0.111
     - 0.231
     - 2.62 / 1.33
   * - ff_hot
     - 0.154
     - 0.392
     - 0.64 / 0.55
   * - ff_cold
     - 0.105
     - 0.268
     - 0.52 / 0.42

The aim of 0.15 LSB is reached at tt and at the cold corners, and missed at
ss_hot (0.170 LSB) and ff_hot (0.154 LSB). The drawing without the precharge
and the limit gave 0.196 LSB at tt, 0.239 at ss_hot, 0.150 at ss_cold, 0.243 at
ff_hot and 0.164 at ff_cold on the same bench (``signoff sim
signoff/sar_core.toml noise`` on the extracted cell of commit 417d070). The noise cost 38.6 fJ at tt
(153.1 fJ before), 1.07 ns at ss_hot (2.11 ns before) and 45 µm² of area. Of
the energy, the pair of 1.9/0.2 µm in place of 1.0/0.5 µm and the precharge
take nearly all. A drawing with the same pair and precharge but no limit (commit a0cdf19) gave
193.8 fJ in a ``signoff sim`` run of the comparator bench, 0.186 LSB at ff_hot
from a scratch script of the same gm-window method, and an offset sigma of 8.28 mV in ``signoff sim
signoff/sar_core.toml offset --samples 40``, which missed the stretch row, so
the limit was added. It brought the noise to 0.170 LSB and
the offset to 7.11 mV and took 2 fJ off the energy, because the tail current is
lower, at the cost of 1.5 ns at ss_hot. Reaching 0.15 LSB at ss_hot would take
a pair of about 3.0/0.25 µm, which needed 204 fJ on the schematic alone in a
scratch sweep, against 149.5 fJ for the present sizes, so the energy row sets
the noise.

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
the one finger left is drawn at the left end of the core block, next to the
precharge. The faults check of the sign-off run simulated the faulted
extracted layout at ss_hot, and every 0.5 LSB decision still followed its
input, in 3.86 ns against 3.18 ns for the cell as drawn, so the decision_time
row does not catch the fault. The tail limits under the clocked fingers set most of the
tail current, so removing clocked fingers slows the cell less than it did
before the limits (2.87 ns against 2.11 ns in an earlier sign-off run). The
comparator is sized for its rows, not slowed to show the fault, and the miss
stands in signoff/pending with its figure.

Where the pair gains little before the latch, the default relative tolerance
of ngspice flipped decisions of 0.5 LSB in one sizing. Both benches
therefore set reltol to 1e-5, and their time steps avoid multiples of the
clock timing, because steps of 20 ps ended in "timestep too small" at a clock
edge.
