Split DAC
=========

The split DAC (cell split_dac, designs/split_dac.yaml, drawn by
dufpal/blocks/split_dac.py) holds both sides of the converter's capacitive
DAC. Each side is one common-centroid array with the DAC pattern of
doc/capacitors.rst, an inverter that drives each of its 17 bit lines between
VSS and VDD, a bootstrapped switch that samples its input onto the top plate,
and an NMOS that resets its LSB-side node to VSS. The capacitors come from
extraction, so the schematic (templates/split_dac.spice.j2) holds the devices
alone.

Operation
---------

Every bit but D0 is drawn as two halves, an a half whose bottom plate starts at
VDD and a b half that starts at VSS. E1 and E2 are the halves of D8 and E3 and
E4 those of D7. A line high puts its bottom plate at VSS. One conversion takes
1 µs.

.. list-table:: Timing of one conversion
   :header-rows: 1

   * - Time
     - Event
   * - 0 to 15 ns
     - reset high, every LSB-side line high (its plates at VSS), switches closed
   * - 20 ns
     - the a lines of D3, D2 and D1 go low, which lifts the LSB-side node to
       about 7/16 of VDD
   * - 250 ns
     - sample falls and sampleb rises, and the top plates hold the input
   * - 250 ns + 75 ns × (k − 1)
     - start of bit cycle k (k = 1 to 10). The comparator clock clkb falls
       5 ns into the cycle, and 20 ns into the cycle the lines of that
       decision switch. A first decision clocked as the switches open goes
       wrong near mid-scale.

Decision k = 1 to 8 moves the halves of bit D(9 − k). When the p top plate is
the higher, the p side's a line goes high (its plate falls to VSS) and the n
side's b line goes low (its plate rises to VDD), so the differential step is
that of the whole bit and the common mode does not move. Decision 9 raises D0
on the lower side only, and decision 10 moves nothing. The code is the ten
decisions, most significant first.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - vinp, vinn
     - inputs
   * - topp, topn
     - top plates, to the comparator
   * - sample, sampleb
     - clocks of both bootstrapped switches: sample high tracks, sampleb high
       holds, and the two are never high together
   * - reset
     - gate of both LSB-side reset devices
   * - e1p to d0p, e1n to d0n
     - inputs of the bottom-plate inverters of each side, in the array's port
       order (e1 e2 e3 e4 d6a d6b d5a d5b d4a d4b d3a d3b d2a d2b d1a d1b d0)
   * - vdd, vss
     - supply

The inner nets lsbp and lsbn (the LSB-side nodes), <line><side>_plate (each
bottom plate) and the inner nets of each switch with the side's suffix (gatep,
boostp, basep, pgatep, kickp, kickbp, pullp and those of side n) are labelled
in the top cell, so that benches can probe them and
the extracted netlist keeps their names.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (µm)
     - Reason
   * - sampling switch
     - the bootstrapped switch of designs/bootstrapped_switch.yaml
     - doc/bootstrapped_switch.rst
   * - LSB-side reset
     - 0.42 / 0.15
     - the smallest device, for the least channel charge on the node
   * - bottom-plate inverters
     - 0.42 / 0.15 each
     - the largest group, E1 or E2 with about 28 fF, settles in well under
       1 ns at ss

Each side samples through one bootstrapped switch (doc/bootstrapped_switch.rst),
which replaced the transmission gate of the first drawing. At ss_cold
(1.62 V, −40 °C) both devices of that gate were in weak inversion near VDD/2,
its on-resistance peaked at 5.57 MOhm at 0.92 V, and the tracking row was
missed by 57 LSB, while a gate large enough to track would have leaked past
the droop row at ff_hot. The bootstrapped switch holds its gate one
boost-capacitor voltage above the input, so its on-resistance is at most a few
kilohms at every corner. Its sampleb must not overlap sample: the benches of
the split DAC take the operating point in hold, let sampleb fall at 1 ns and
sample rise a non-overlap of 1 ns later, and at the opening let sampleb rise 1
ns after sample falls.

Bridge
------

The LSB-side node carries the reset device and its wiring besides the strays of
the array, so the split DAC has its own bridge cell, dac_bridge_capacitor, with
the bridge cell's fingers at 1.96 µm (5.3004 fF, 1.5254 units, row
dac_bridge_ratio of signoff/primitives.toml). It was sized with the linearity
command's d3_ratio, the weight of D3 over half a whole MSB-side unit (a
quarter of D5), on the extracted split DAC at tt. With fingers of 1.97 µm the
ratio was 1.0045. At 1.96 µm it is 1.0016, inside the 0.5 % that the plan
asks (scratch runs of the command before the sign-off run, not kept).

Layout
------

The n side's array lies right of the axis and the p side's array is its mirror
image, 2 µm from it. Below each array's bus run its 17 inverters in one row
between a substrate rail and an n-well rail that cross the axis. Each output
climbs on met2 to its bus line at a place clear of the array's track channels,
and each input line runs down on met2 to the bottom edge. The two reset
devices sit at the axis in the same row, their gates joined across it, and each
LSB-side node comes down on met2 from the array's lsb join beside the axis. The
sampling switches lie above the arrays near the axis. Their top-plate
terminals reach the arrays' top joins on met4 over the switches' left edges,
sample, sampleb and VDD cross the axis on met3 under the switches, a met4 line
on the axis carries VDD from the n-well rail up to its line, and each switch's
VSS pad drops to its array's VSS line. The inner nets of both switches carry
labels with a side suffix (gatep, boostn, ...) for the tracking bench. The cell
is 7467.7 µm² (the area figure of the sign-off run of signoff/sar_core.toml at
commit 2dc03e4).

The test of the layout (tests/test_split_dac.py) checks that every drawn layer
is its own mirror image about the axis, that every port and inner net is
labelled once, and that the risers keep clear of every track of the array.
The centroid check ("Capacitors and the common-centroid array", section
"Centroid check") traces both arrays in place in the top cell, each side by its
own bit-line labels.

Capacitor wiring check
~~~~~~~~~~~~~~~~~~~~~~

The schematic holds no capacitor, so LVS compares the devices and nets alone,
and a capacitor wired to the wrong net passes drc and lvs. The wiring check
(``python -m dufpal.wiring DESCRIPTION NETLIST``, run on both arrays and the
split DAC by ``make wiring``, which ``make test`` includes) reads the extracted
netlist with the pieces of each net joined. It compares the capacitance between
each group's bottom-plate line and the top net that its description names with
the group's count times the capacitance of its cell. The bridge is compared
between its two nets, the top plate and the LSB-side node, with the value of
the bridge cell. The value of each cell is the capacitance between top and
bottom in the extracted netlist of that cell alone, read from the folder of the
checked netlist (or the folder that ``--cells`` names). It is not taken from the
array's groups, because those hold the wiring under test, and because the
bridge is a separate cell whose value is no multiple of the unit.

A group fails when its figure differs from the expected value by more than
1.0 fF. In the drawn cells the groups on the top plate couple 0.007 to 0.049 fF
more than count times their cell, the groups on the LSB-side node 0.04 to
0.36 fF more (the most on d2a), and the bridge 0.67 fF more than the bridge
cell. The arrays alone show nearly the same excess, which therefore comes from
the array and not from the wiring that the split DAC adds. The smallest wiring
error that the check must catch is a half unit on the wrong net, which moves its
group by 1.74 fF. The tolerance lies 0.33 fF above the largest excess and
0.74 fF below that error. A stray coupling of less than 1 fF is left to the
linearity rows.

Each side's top plate and 17 bit lines are kept apart from the other side's top
plate and LSB-side node, which gives 71 pairs, and a pair fails above 0.02 fF.
One LSB is a sixteenth of a unit on the top plate, because D0 is one unit on
the LSB side and eight units there weigh half a unit through the bridge. A
coupling C between a bit line and the other side's top plate therefore takes
16·C/C_unit LSB from that bit's weight, 0.09 LSB at the bound. That was half the
margin of the dnl row when the bound was chosen (0.320 LSB against 0.5 LSB in
the CI run at commit 2dc03e4), and it is less than half of the margin with the
cross-side responses (0.269 LSB). The
other pairs weigh less, because a coupling to an LSB-side node reaches the top
plate only through the bridge, and a coupling between the two top plates
changes the gain of every bit alike. No kept-apart pair of the drawn split DAC
extracts to any capacitance.

The two LSB-side nodes are not in the list. Both come down on met2 beside the
axis to the reset devices, whose gates are joined across it, and the extracted
cell couples them by 0.335 fF. A bound that passed them would be about 17 times
that of the other pairs, and a coupling between them reaches the top plates only
through the bridges. That pair is handled apart from this check, which
therefore does not catch a capacitor wired between lsbp and lsbn.

The check prints one line per group and per kept-apart pair with the figure,
the expected value or the bound and the verdict, and then PASS or FAIL. It
exits with 1 on FAIL. A netlist or cell netlist that is missing or holds a
garbled value, and a net of the description that has no capacitance in the
netlist, give an ERROR line, FAIL and exit status 2.

The figures below are those of a run of ``make wiring`` on the cells drawn at
commit aa9a182. The cells give 3.4747 fF for the unit, 1.7370 fF for the half
unit and 5.3004 fF for the DAC's bridge. Side n gives the same figures as side
p to 0.0001 fF.

.. list-table:: Figures of the wiring check on side p of the split DAC
   :header-rows: 1

   * - Group
     - Nets
     - Figure (fF)
     - Expected (fF)
   * - e1, e2
     - e1p_plate, e2p_plate to topp
     - 27.8464, 27.8349
     - 27.7973
   * - e3, e4
     - e3p_plate, e4p_plate to topp
     - 13.9182, 13.9198
     - 13.8986
   * - d6a, d6b
     - d6ap_plate, d6bp_plate to topp
     - 6.9616, 6.9624
     - 6.9493
   * - d5a, d5b
     - d5ap_plate, d5bp_plate to topp
     - 3.4850, 3.4817
     - 3.4747
   * - d4a, d4b
     - d4ap_plate, d4bp_plate to topp
     - 1.7484, 1.7468
     - 1.7370
   * - bridge
     - topp to lsbp
     - 5.9676
     - 5.3004
   * - d3a, d3b
     - d3ap_plate, d3bp_plate to lsbp
     - 14.0658, 14.0905
     - 13.8986
   * - d2a, d2b
     - d2ap_plate, d2bp_plate to lsbp
     - 7.3082, 7.0683
     - 6.9493
   * - d1a, d1b
     - d1ap_plate, d1bp_plate to lsbp
     - 3.5151, 3.5284
     - 3.4747
   * - d0
     - d0p_plate to lsbp
     - 3.6010
     - 3.4747
   * - 71 kept-apart pairs
     - the top plate and bit lines of each side to the other side's top plate
       and LSB-side node
     - 0.0000 each
     - at most 0.02

The array of the DAC pattern gives group figures within 0.011 fF of these,
with 5.7667 fF on its bridge against 5.0999 fF for the bridge cell, and the small array gives
13.9202, 13.9269 and 3.4816 fF against 13.8986, 13.8986 and 3.4747 fF. The
whole run took under 1 s once the netlists were extracted.

Benches
-------

Every bench runs on the netlist that sign-off extracts with wire resistance.
Its supply meshes make the default sparse solver several times slower than
KLU for the same result. In scratch runs at tt the first 2 µs of the carry
deck took 20 s with KLU and 73 s without, and 300 ns of the linearity deck 7 s
and 46 s, with the same top-plate level to 1e-7 V. Every deck of the DAC
therefore selects KLU.

The linearity command (dufpal/linearity.py) steps each of the 34 lines in
turn after a mid-scale sample, takes each settled top-plate step over its
bottom-plate step as that line's weight, reads the other side's top plate at
the same time (see "Cross-side responses" below), and runs the SAR loop of
dufpal/sar.py over all 1024 codes for DNL and endpoint-fit INL. The LSB is
2·VDD·Σw/1023 with Σw the mean of the two sides' sums of differential weights.

The carry bench (benches/carry.sp) converts at transistor level with an ideal
comparator of XSPICE digital models in the deck. Each transition is found in
terms of the applied input from a pair of conversions half an LSB either side
of it, after a first round that finds the offset the sampling switch adds. In
scratch runs on the extracted cell one microsecond of simulation took about
10 s, and the first version of the bench, with all 63 carries, had not
finished the first corner after 20 minutes. The bench therefore converts at the seven carries
at multiples of 128 codes, where the most bits change, and at T(1) and
T(1023). The other carries are not run in CI.

The hold bench holds a full-scale and a mid-scale code for 1 µs with both
inputs at the opposite rails. The tracking bench starts each top plate at a
rail and steps it from VSS and from VDD to VDD/2, and from VSS to VDD and
back, where the bootstrapped switch's on-resistance is highest (the top of the
range, by the sampling bench). It reads the error at 250 ns, as the switch
starts to open, because the charge that the switch leaves is counted by the
carry bench's input_inl. Each of its four cases writes the nodes of both
switches to a file, and its post script (dufpal/stress.py) takes the largest
voltage between gate, source and drain of every device of both switches over
those files, as a share of VDD (row device_stress), and names the device, the
pair of terminals and the phase of the clocks at that point. The settling
bench switches the halves of D8 after a mid-scale sample and reads the error
20 ns later.

The carry deck shunts every node with 1 TOhm. Without it Newton took about 19
iterations a time point on the weakly driven nodes of the switches, and 300 ns
took 18 s against 2.4 s with it (scratch runs at tt); the shunt draws at most
2 pA. The deck releases its weighing steps in the hold before the first
conversion, because lines that switched as sampleb fell kicked the top plates
while the switches closed and gave the first conversion a wrong code in a
scratch run.

The figures below are those of ``signoff run signoff/sar_core.toml`` on the
extracted cell at commit 2dc03e4 (the CI run), at the worst corner of each row.

.. list-table:: Figures of the sign-off run
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - dnl
     - 0.269 LSB at ff_hot, the worst corner (0.256 to 0.269 LSB), in the
       runs of the linearity bench with the cross-side responses
     - 0.5 LSB
   * - inl
     - 0.374 LSB at ff_hot, the worst corner (0.363 to 0.374 LSB), in the
       same runs
     - 1 LSB
   * - carry_dnl
     - 0.284 LSB at ss_hot and 0.245 LSB at ss_cold (at code 512); the runs at tt, ff_hot and ff_cold void
     - 0.5 LSB
   * - input_inl
     - met at ss_hot (0.335 LSB) and ss_cold (0.287 LSB); missed at ff_cold
       in conversions with the comparator deciding; the carry bench voids at
       tt, ff_hot and ff_cold
     - 1 LSB
   * - excursion
     - 61.3 mV at ss_hot and 61.4 mV at ss_cold; the other runs void
     - 100 mV
   * - droop
     - 0.079 LSB at ff_hot, the worst corner (0.0009 to 0.079 LSB)
     - 0.25 LSB
   * - tracking
     - 0.00022 LSB at ss_hot and 0.00002 LSB at ss_cold
     - 0.5 LSB
   * - device_stress
     - 1.088 at ss_cold, the worst corner (1.060 to 1.088)
     - 1.1
   * - settling
     - 0.0027 LSB at ss_hot, 0.0046 LSB at ss_cold
     - 0.5 LSB

At tt, ff_hot and ff_cold the carry bench voids: 2, 8 and 6 of its 9
transitions stay undecided after three rounds, because the bootstrapped switch
of the side with the high input can fail to close after the DAC's first
conversions (doc/bootstrapped_switch.rst, "Open problem"). Where it decides,
its DNL is worst at code 512 and agrees with the linearity command's, which is
worst at code 768 (0.265 LSB at tt). The rows carry_dnl, input_inl and
excursion stand in signoff/pending with their figures.

Cross-side responses
~~~~~~~~~~~~~~~~~~~~

The two LSB-side nodes lie either side of the axis and couple by 0.335 fF in
the extracted cell. A step on an LSB-side line therefore also moves the other
side's top plate, in the same direction and by about 0.35 % of the step of its
own top plate. The comparator decides on the difference of the two top plates,
so that share is lost from the line's differential weight.

The linearity command reads both top plates at every step. The step of the
line's own top plate over the bottom-plate step is its weight, and the step of
the other top plate over the same bottom-plate step, with its sign, is its
cross response. In every decision the SAR loop takes each switched line's
differential weight, its weight less its cross response. The command writes
both into weights.json in its run folder.

.. list-table:: Keys of weights.json
   :header-rows: 1

   * - Key
     - Content
   * - p, n
     - weight of each line of that side in V/V, by line name (e1 to d0)
   * - cross
     - cross response of each line in V/V, under the side of the line and then
       its name

The SAR loop and the command's reader refuse a file without the cross
responses, or with one of them missing or not a number.

The coupling is measured and taken into the loop, rather than removed by
shielding the LSB-side nodes from each other. The measurement follows whatever
coupling the extracted cell holds, at every corner and without a change to the
drawing, and a shield would still leave some coupling for the command to read.

.. list-table:: Linearity at tt, ``signoff sim signoff/sar_core.toml linearity --corner tt`` on the extracted cell
   :header-rows: 1

   * - Figure
     - Weights alone (commit aa9a182)
     - With cross responses
   * - dnl_lsb
     - 0.315 LSB at code 256
     - 0.265 LSB at code 768
   * - inl_lsb
     - 0.427 LSB
     - 0.373 LSB
   * - lsb_cross_pct
     - not read
     - 0.350 %

lsb_cross_pct is the larger over the two sides of the summed cross responses
of the LSB-side lines over their summed weights. It reads 0.310 % to 0.374 %
over the corners. The coupling does not change with the corner, and the spread
is the noise of a few microvolts on the readings of the smallest lines, which
moves the DNL and INL by a few thousandths of an LSB.

Second simulations
------------------

Each figure that sign-off does not simulate itself is compared once with a
second simulation or a hand calculation:

- tests/test_linearity.py runs the command at tt on the extracted cell and
  holds the D8 weight (w_e1 + w_e2 of side p) within 2 % of (C_E1 + C_E2)/C_T
  from the capacitances of the same netlist, with C_T solved for the top plate
  and the floating LSB-side node together. The same run holds the comparator
  benches' LSB (alpha_min·2·VDD/1024, alpha_min = 0.66) within 0.9 to 1.1 of
  the D0 step of each side.
- tests/test_linearity.py runs the command on an ideal stand-in with 2 fF
  between its LSB-side nodes and holds its DNL and INL within 0.005 LSB of a
  charge solve of the stand-in's capacitors, against a difference of more than
  0.1 LSB without the cross responses. The run on the extracted cell holds the
  summed cross responses of each side's LSB-side lines within 10 % of a charge
  solve of the netlist's capacitances.
- tests/test_carry.py holds the carry bench's DNL against dufpal/sar.py on the
  weights that the bench measured, and its worst code against the SAR loop on
  an ideal cell with one half of D8 too large in either direction.
- tests/test_dac_benches.py holds the settling bench's settled step against
  its own weight phase, the tracking bench's peak against the switch
  simulated alone, and the hold bench's drift against a known leak in a
  behavioural cell.

These tests run the decks on a quick stand-in of the cell (its schematic
devices with the extracted array primitive on each side) and not on the
extracted cell with wire resistance, to keep pytest short.
