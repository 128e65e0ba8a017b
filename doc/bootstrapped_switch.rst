Bootstrapped sampling switch
============================

The bootstrapped switch samples one side's input onto the top plate of the
split DAC. While sample is high, the gate of its NMOS main switch rides one
boost-capacitor voltage above the input, so the gate-source voltage stays
near VDD over the whole input range and the on-resistance does not peak where
a transmission gate's does. The split DAC places one switch a side. The cell
is also a primitive of the library (dufpal/primitives/bootstrapped_switch.py,
description designs/bootstrapped_switch.yaml) with its own test instance in
signoff/sar_core.toml.

Circuit
-------

The boost capacitor is a MOS capacitor of nfet_01v8 between the upper plate
(boost) and the lower plate (base). In hold, base_clear ties the lower plate
to VSS and the precharge PMOS charges the upper plate to VDD. In tracking,
gate_up connects the upper plate to the gate of the main switch and of the
input device, and the input device connects the lower plate to the input, so
the gate follows the input one capacitor voltage higher. The gate and the
gate of gate_up (pgate) form a latch inside the boosted domain: gate_up and
gate_down drive the gate from pgate, and pgate_up and pgate_down drive pgate
from the gate. Every device of that latch has its terminals in the boosted
domain, and every PMOS whose terminals rise above VDD sits in one n-well tied
to the upper plate.

The latch is flipped by the clock through two coupling capacitors drawn with
the library's fringe structure. kick (sample inverted) couples into pgate, and
kickb (kick inverted) couples into the gate. At the opening, sample falls and
kick rises, pgate is lifted so that gate_up turns off and gate_down pulls the
gate down to the lower plate, and kickb falls a gate delay later and pulls the
gate further down. The gate therefore reaches the lower plate before sampleb
rises, and every device stays within VDD of its terminals. At the closing the
two kicks act the other way round. The protecting NMOS (protect, gate at VDD)
sits between the gate and the pull node, which an inverter of sampleb drives:
in hold it pulls the gate to VSS, and in tracking the pull node sits at VDD,
so protect sees at most one capacitor voltage. In the closing gap it lifts the
gate to VDD less a threshold, which starts the latch.

The schematic holds the fourteen transistors. The two coupling capacitors
have no device in it, like the capacitors of the arrays, and come from
extraction.

.. list-table:: Devices (designs/bootstrapped_switch.yaml)
   :header-rows: 1

   * - Device
     - Kind
     - W / L (µm)
     - Between, gate
   * - main
     - nfet
     - 0.42 / 0.15
     - top to vin, gate
   * - input
     - nfet
     - 0.42 / 1.0
     - base to vin, gate
   * - base_clear
     - nfet
     - 1.0 / 0.15
     - base to vss, kick
   * - precharge
     - pfet in the boost well
     - 0.42 / 0.15
     - vdd to boost, gate
   * - gate_up
     - pfet in the boost well
     - 0.42 / 0.15
     - boost to gate, pgate
   * - gate_down
     - nfet
     - 1.0 / 0.15
     - gate to base, pgate
   * - pgate_up
     - pfet in the boost well
     - 0.42 / 0.5
     - boost to pgate, gate
   * - pgate_down
     - nfet
     - 0.42 / 0.5
     - pgate to base, gate
   * - protect
     - nfet
     - 1.0 / 0.15
     - gate to pull, vdd
   * - pull_n, pull_p
     - inverter
     - 1.0 and 4.0 / 0.15
     - pull from sampleb
   * - kick_n, kick_p
     - inverter
     - 1.0 and 2.0 / 0.15
     - kick from sample
   * - kickb_n, kickb_p
     - inverter
     - 1.0 and 4.0 / 0.15
     - kickb from kick
   * - capacitor
     - nfet MOS capacitor
     - 5.5 / 5.5
     - gate on boost, source and drain on base

The input device is long so that the gate rises no faster than the top plate
follows a rail-to-rail step, which bounds the main switch's gate-to-top
voltage at the closing. The main switch is small for its channel charge and
its leakage at ff_hot. The coupling capacitors are 10.3 fF (kick to pgate) and
14.1 fF (kickb to gate) in the extracted test instance. A schematic probe with
the layout's strays added (not kept) closed the switch at every corner with
10 and 12 fF but not with 8 and 10 fF, and kept the device stress within 1.1
up to 12 and 15 fF, so the coupling capacitors sit inside a narrow window.

At the opening the lift of pgate also lifts the whole boosted domain by about
0.16 V at ss_cold, and the gate coupling capacitor carries that onto kickb just
as kick rises and turns kickb_p off, which is the worst stress of the switch
(kickb_n, drain to source). The wide kickb_p (4 µm) and the larger gate
coupling capacitor hold it to 1.086·VDD in scratch runs of the tracking bench,
against 1.101 with 2 µm and 12.8 fF.

Ports and timing
----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vin
     - input
     - the input, from VSS to VDD
   * - top
     - output
     - the top plate
   * - sample
     - input
     - high while the switch tracks
   * - sampleb
     - input
     - high in hold; it must not overlap sample
   * - vdd, vss
     - supply
     -

sampleb must rise a non-overlap after sample falls (the benches use 1 ns, and
0.5 ns was tried in the schematic probe). The lines of the DAC must settle
before sampleb falls at the start of tracking: in a scratch run of the carry
bench, lines that switched as sampleb fell kicked the top plate while the
switch closed and left one side's switch open for that sample.

Layout
------

The test instance is 405.7 µm² (the area figure of the sign-off run of
signoff/sar_core.toml at commit 2dc03e4, which the figures below also come
from). A VDD tap rail lies at the bottom, the clock inverters
and the protecting NMOS over it (PFETs in the VDD well under their gap), a
substrate rail, the boosted devices (NFETs under their gap, PFETs in the boost
well over it) and the boost tap rail. The MOS capacitor and the two coupling
capacitors stand to the right. Pins are met2 pads on the 0.46 µm tracks: top
on the top edge, the others on the bottom edge. The inner nets carry labels in
the test instance and, with a side suffix, in the split DAC, for the benches'
probes. The cell's name carries a digest of its sizes, because a name that
spells out all of them crashes Magic's getcell.

Benches and figures
-------------------

The sampling bench (benches/sampling.sp) loads the switch with 166 fF, the
top-plate capacitance of the extracted split DAC (a test holds it to 5 %). It
steps the input through 19 levels while the switch tracks and reads the
on-resistance from two probe currents at each level. It then powers up from
every node at VSS and compares the second sample of VDD with VDD. It prints
the gate-source voltage at the VDD input and the highest voltage of the boosted
nodes, which are printed and not gated. The tracking bench of the split DAC
measures the device stress with the switches in place (doc/split_dac.rst).

.. list-table:: Figures of the sign-off run of signoff/sar_core.toml at commit 2dc03e4 (sampling bench on the test instance, tracking bench on the split DAC)
   :header-rows: 1

   * - Corner
     - ron_max_kohm
     - startup_lsb
     - vgs_ratio at the VDD input
     - boost_peak_v
     - stress_ratio (in place)
   * - tt
     - 4.09
     - 1e-13
     - 0.846
     - 3.33
     - 1.066
   * - ss_hot
     - 7.72
     - 0
     - 0.859
     - 3.02
     - 1.061
   * - ss_cold
     - 5.70
     - 0
     - 0.857
     - 3.01
     - 1.088
   * - ff_hot
     - 3.63
     - 0.0008
     - 0.815
     - 3.60
     - 1.060
   * - ff_cold
     - 2.62
     - 0
     - 0.828
     - 3.62
     - 1.069

The rows sampling_resistance (50 kOhm), startup (0.5 LSB) and device_stress
(1.1) hold at every corner. The gate-source voltage at the VDD input falls
below the 0.85·VDD that the boost capacitor was sized for at tt, ff_hot and
ff_cold (0.815 at ff_hot); no row gates it. The worst stress is at the opening
in the rail-to-rail case: base_clear (drain to source) at four corners and
kickb_n at ss_cold.

The on-resistance is compared with a second simulation: the kit's model of the
main switch alone at the gate drive that the bench prints at the input 0 V
(tests/test_switch_hand.py). The square law of the model card's vth0 and u0
reads 2.93 times lower than the bench (1.01 kOhm against 2.96 kOhm at tt),
because the short, narrow device's threshold is 0.77 V in ngspice against vth0
of 0.41 V. That case is kept as a listed miss.

Open problem
------------

The carry bench of the split DAC gives figures at ss_hot and ss_cold only. At
tt, ff_hot and ff_cold some of its conversions end far from the numpy loop,
and 2 to 8 of its 9 transitions stay undecided. A scratch run of its first
conversions at ff_hot showed the switch of the side whose input is high failing
to close: in the gap before tracking, pull rises with sampleb falling, protect
lifts the gate, and gate_down carries that onto the lower plate, which
base_clear holds only to about 0.3 V. The boost capacitor's upper plate and
pgate then start higher, the kick at the closing leaves gate_down on, and the
latch settles with the gate near 1 V while the precharge device bleeds the
upper plate to VDD. The tracking bench does not show it, because its closings
start from the operating point in hold. Narrower pull and protect devices in
islands of their own did not close the switch in that scratch run either.
Likely remedies are a pull node that rises with sample rather than with the
fall of sampleb, or a lower plate held at VSS through the closing, each of
which needs the layout of the control row redrawn. The rows carry_dnl,
input_inl and excursion stand in signoff/pending with this reason.
