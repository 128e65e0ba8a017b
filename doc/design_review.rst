Design review
=============

The plan of the converter core was reviewed before any design work, a second
review of the plan added five cases later, a third round followed the change
to split-capacitor switching, and a fourth the move to a bootstrapped sampling
switch. This page lists every case
of them all, the fix taken into the design, and the test, run or pending row of
this project that covers it. A case whose part is not built yet names its row
in signoff/pending, and that row stays until the part and its check exist.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The LSB-side node, reset to the top-plate voltage, rises to about
       1.9·VDD after a high sample, its reset switch conducts, and the top
       plate ends 43 LSB off at tt.
     - serious
     - The LSB-side node is reset to VSS through an NMOS during tracking, and
       no node of the DAC may leave VSS to VDD.
     - The split DAC resets its LSB-side nodes to VSS through an NMOS
       (doc/split_dac.rst). The carry bench (benches/carry.sp) measures the
       excursion of both top plates and both LSB-side nodes beyond the rails
       during its conversions: row excursion, at most 74.9 mV at the four corners where the bench decides (it voids at ss_cold, which stands in signoff/pending) in the sign-off
       run, and row carry_dnl, at most 0.277 LSB at the same corners.
   * - R2
     - An AC analysis at a D input measures the feedthrough of the bottom-plate
       inverter (about 1e-5 V/V) in place of the bit weight.
     - serious
     - Weights come from a transient step of each D line through its own
       inverter, compared in absolute V/V with the extracted capacitor sums.
     - The linearity command (dufpal/linearity.py) steps each line through
       its own inverter on the extracted cell at every corner: rows dnl
       (0.269 LSB) and inl (0.374 LSB) at the worst corner, with the
       cross-side responses, in runs of ``signoff sim signoff/sar_core.toml
       linearity`` at each corner (doc/split_dac.rst).
       ``test_d8_weight_agrees_with_the_capacitances_of_the_netlist`` in
       tests/test_linearity.py holds the D8 weight within 2 % of
       (C_E1 + C_E2)/C_T from the same netlist in absolute V/V.
   * - R3
     - A bridge of exactly one unit leaves no room for the stray capacitance
       of the LSB-side node, and the extracted strays give DNL of 1.14 LSB and
       INL of 2.21 LSB.
     - serious
     - Top plate enclosed by its bottom plate, and a bridge cell of its own
       sized from the extracted node until D3 weighs half of D4 within 1 %.
     - Partly. The top plate is enclosed by its bottom plate
       (tests/test_fringe.py,
       ``test_the_top_plate_is_enclosed_by_the_bottom_plate_and_apart_from_it``).
       The bridge is its own cell, sized with the sizing study's equation from
       the extracted array with the DAC pattern (row bridge_ratio of
       signoff/primitives.toml and
       ``test_the_bridge_row_holds_the_bridge_that_the_study_asks_for``). The
       study states the allowed stray, with a case just inside and one just
       past it (``test_stray_just_past_the_allowed_value_fails_the_dnl_limit``).
       The split DAC has its own bridge cell, sized until the linearity
       command's d3_ratio on the extracted split DAC came to 1.0016 at tt
       (row dac_bridge_ratio, doc/split_dac.rst), and the rows dnl and inl
       are met (0.269 LSB, 0.374 LSB).
   * - R4
     - At ff_hot the short-channel PMOS of the sampling gate leaks 10 nA to
       19 nA, and the N side of the DAC droops 21 LSB in one conversion.
     - serious
     - Sampling PMOS at L of at least 0.35 um, and every switch on a floating
       node sized for its leakage over one conversion at ff_hot.
     - The sampling pfet is drawn at L = 0.35 µm and the nfet at 0.18 µm
       (doc/split_dac.rst). The hold bench (benches/hold.sp) holds a
       full-scale and a mid-scale code for 1 µs with both inputs at the
       opposite rails: row droop, 0.119 LSB in the sign-off run.
   * - R5
     - A NAND latch straight on the StrongARM outputs loads them by its state,
       and at ss_hot the latch did not toggle for inputs of 0.5 LSB of
       alternating sign.
     - serious
     - A matched inverter on each StrongARM output, ahead of the latch.
     - The comparator bench (benches/comparator.sp): 0.5 LSB of alternating
       sign from both latch states at both ends of the common-mode range
       (VDD/2 − 0.05 V and VDD/2 + 0.06 V), on
       the extracted layout, where a decision that does not follow the input
       voids the run and fails the rows decision_time, energy and
       held_decision.
   * - R6
     - Dummy top plates tied to the top plate shrink the full scale to about
       ±0.42·VDD, and a bench that uses 2·VDD/1024 applies 2.4 times the real
       half LSB.
     - serious
     - Both plates of every dummy on VSS, and every bench takes its LSB from
       the extracted weights.
     - Partly. Both plates of every dummy of the capacitor array are tied to
       VSS, and the centroid check fails a dummy that holds met1 to met3 of
       another net (tests/test_centroid.py,
       ``test_dummy_with_metal_of_another_net_over_its_floor_fails``), which
       ``make centroid`` runs on every array. The linearity command prints
       the weight sum (0.667 at tt) and every DAC bench takes its LSB from the
       weights it measures. The comparator benches apply 0.5 LSB of
       alpha_min·2·VDD/1024 with alpha_min = 0.66, and
       ``test_the_comparator_benches_take_an_lsb_within_ten_percent_of_the_extracted_d0_weight``
       in tests/test_linearity.py holds it within 0.9 to 1.1 of the extracted
       D0 step at tt.
   * - R7
     - At ss_cold a 1 um / 2 um transmission gate is 338 kOhm at VDD/2 and
       leaves 15.8 LSB after 100 ns of tracking.
     - serious
     - Tracking lengthened to 250 ns, and the gate sized from its ss_cold
       curve against the extracted load.
     - The tracking bench (benches/tracking.sp) at ss_hot and ss_cold on the
       extracted cell: 0.0004 LSB at ss_hot and 57.1 LSB at ss_cold. The row is missed at ss_cold and stands
       in signoff/pending with that figure (doc/split_dac.rst, "Devices").
   * - R8
     - A quarter-width tail still decides far inside 10 ns at ss_hot, and a
       tail finger under 0.42 um has no model, so a faulted run crashes and
       catches nothing.
     - moderate
     - The tail is drawn as four fingers of at least 0.42 um, and the planted
       patch removes three of them. The design is not slowed so that the
       fault shows.
     - The fault tail_quarter_width in signoff/sar_core.toml (patch
       tests/faults/tail_quarter_width.patch, fails = "spec:decision_time").
       Not caught by the redrawn cell: in the faults check of the sign-off
       run the faulted layout decided every 0.5 LSB input in 2.83 ns at
       ss_hot (2.07 ns as drawn), inside 10 ns. The miss stands in
       signoff/pending as ``sar_core:faults:tail_quarter_width`` with that
       figure (doc/comparator.rst).
   * - R9
     - With a bound of one placement pitch, two adjacent E1 and E2 units
       swapped move each centroid by 1/8 pitch and pass, and a singleton at
       one pitch can land a few ulp over in floating point.
     - moderate
     - Integer database units, the one-pitch bound kept, and every group of
       two or more units on the centroid within one database unit.
     - The centroid check (dufpal/centroid.py) in integer database units:
       ``test_singleton_at_one_pitch_passes_in_x`` and ``_in_y``,
       ``test_singleton_one_dbu_past_one_pitch_fails_in_x`` and ``_in_y``,
       ``test_pair_more_than_one_dbu_off_the_centroid_fails`` and
       ``test_adjacent_e1_and_e2_units_swapped_fail`` in tests/test_centroid.py.
       The fault swapped_units of signoff/primitives.toml swaps adjacent E1
       and E2 units in the DAC pattern, and the faults check of its sign-off
       run caught it (each group 680 nm, an eighth of the pitch, off the
       centroid).
   * - R10
     - With the clock from an ideal source, the energy bench misses about
       11.4 fC per edge (20.5 fJ).
     - moderate
     - The clock enters through the comparator's own inverter, whose supply
       charge is counted.
     - The comparator bench draws the cell's whole supply charge, clock
       inverter included; tests/test_comparator_hand.py holds the energy
       simulated on the schematic at tt against (Cclock + Cinternal)·VDD².
       The energy row is met after extraction, 153.1 fJ at tt in the sign-off
       run.
   * - R11
     - One ngspice process per bit line, and sign-off run by both ``make``
       and ``make test``, take 46 to 98 minutes on two cores.
     - moderate
     - One sign-off pass per configuration with the datasheet written from
       it, one ngspice process per bench and corner, and each offset
       bisection inside one process.
     - .ci/run prints the time of each step and of each sign-off run. The
       linearity command runs one ngspice process a corner and the enob
       command will read its weights. The DAC's decks select the KLU solver,
       which ran the extracted cell with wire resistance three to six times
       faster in scratch runs, and the carry bench converts at the seven
       carries at multiples of 128 codes, because a first version with all 63
       had not finished its first corner after 20 minutes. The last CI run on
       a clean clone took 35 min 53 s on two cores.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Behind inverters that are low during reset, a NAND SR latch sees 0,0
       in every reset phase and sets both outputs high, so the decision is
       lost when the clock returns.
     - A cross-coupled NOR latch (q = NOR(r, qb), qb = NOR(s, q)), which holds
       while both inputs are low.
     - Row held_decision (comparator.held_fraction of at least 0.9 at every
       corner), which the comparator bench measures over every reset phase;
       0.986 at the worst corner in the sign-off run. The same bench with a
       NAND latch fails all its decisions (tests/cases/strongarm_nand_latch.spice).
   * - 2
     - Offset that changes between the common mode of the first decision
       and of the last can remove a code, and the offset row, which takes one
       offset per sample, does not see it.
     - The DAC holds the common mode with split-capacitor switching (third
       review), and the offset bench finds the offset at VDD/2 + 50 mV and
       VDD/2 + 60 mV, the top of the range, in every mismatch sample.
     - Row offset_shift (offset.shift_lsb, mean ± 3 sigma over 40 samples at
       tt within ±0.5 LSB): −0.204 to 0.160 LSB in the sign-off run, met.
   * - 3
     - The charge that the sampling switch leaves on the top plate as it opens
       depends on the input, and no row measures it, because the linearity
       command steps the bits after sampling.
     - The carry bench finds its transitions in terms of the applied input,
       switch opening included, and reports their endpoint-fit INL.
     - Row input_inl (carry.input_inl_lsb, at most 1 LSB): at most 0.553 LSB at the four corners where the bench decides (it voids at ss_cold, pending) in
       the sign-off run.
   * - 4
     - No bench runs the DAC and the comparator together, so kickback,
       coupling from the latch outputs to a top plate and swapped comparator
       inputs are not seen.
     - The major-carry conversions are also run on the extracted sar_core,
       with its own comparator making the decisions, to the carry limits.
     - Not built: rows core_carry_dnl and core_excursion, pending as
       ``sar_core:spec:core_carry_dnl`` and ``sar_core:spec:core_excursion``.
   * - 5
     - A tracking step that ends at a rail passes, while the step back from a
       rail to VDD/2 ends where both devices of the switch are nearly off.
     - The tracking bench steps from VSS to VDD/2 and from VDD to VDD/2, each
       from a top plate settled at the rail, and reports the larger error.
     - The tracking bench steps both top plates from VSS and from VDD, each
       from a settled rail, to VDD/2 and to the peak of the switch's
       on-resistance: 0.0004 LSB at ss_hot and 57.1 LSB at ss_cold, pending at ss_cold.

Third review
------------

The first comparator drawn shifted its offset by 13 LSB (sigma of 40 extracted
samples at tt) between VDD/2 and VDD − 0.1 V, the range that upward switching on
every bit gave its input. The DAC therefore moved to split-capacitor switching,
which holds the common mode of the top plates, and the comparator now works
between VDD/2 − 0.05 V and VDD/2 + 0.06 V. The third round covers that change.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the LSB sub-array switched upward only, the common mode rises by
       7.5 LSB over the last four cycles, and the offset shift over that rise
       uses up the offset_shift row.
     - serious
     - The LSB sub-array is split as well and only D0 is raised alone. The
       offset bench measures the shift over 10 mV at the top of the
       comparator's range (VDD/2 + 50 mV to VDD/2 + 60 mV).
     - Row offset_shift (benches/offset.sp, 40 samples at tt) in the sign-off
       run. The split DAC resets its LSB-side node with every LSB-side plate
       at VSS and raises the VDD halves 5 ns after the reset opens; the carry
       bench's excursion row covers the node (at most 74.9 mV at the four corners where the bench decides (it voids at ss_cold, which stands in signoff/pending)).
   * - S2
     - Sizing the bridge against the half-unit cells of D4 carries their error
       into the LSB sub-array, leaving almost no DNL margin.
     - minor
     - The bridge is sized against one whole MSB-side unit within 0.5 %, and
       the half-unit cells are held to 0.5 %.
     - The sizing study's tolerance stack with cases just inside and just
       past the DNL limit (``test_tolerance_stack_just_past_the_limit_fails``
       and ``test_plan_stack_keeps_half_the_dnl_limit`` in
       tests/test_dac_sizing.py, doc/dac_sizing.rst). The rows half_unit_ratio
       (0.49990 drawn, 0.4975 to 0.5025) and bridge_ratio of
       signoff/primitives.toml. The split DAC's bridge was sized against the
       D3 weight (d3_ratio 1.0016 at tt, row dac_bridge_ratio), and the rows
       dnl and inl are met (0.269 LSB, 0.374 LSB).
   * - S3
     - The reset NMOS of the LSB-side node leaves its channel charge on the
       node as it opens, which with a small unit pushes the node past the
       excursion row.
     - minor
     - The node's budget counts the reset charge, and the sizing study states
       the smallest unit this allows.
     - The sizing study states the smallest unit, 1.245 fF at 1.98 V with the
       ff_hot reset charge (``test_unit_for_excursion_is_the_edge_of_the_limit``,
       doc/dac_sizing.rst), and the unit is drawn at 3.47 fF. The reset device
       is the smallest nfet (0.42/0.15 µm), and the carry bench's excursion
       row, which includes the LSB-side nodes, is met (at most 74.9 mV at the four corners where the bench decides (it voids at ss_cold, which stands in signoff/pending)).
   * - S4
     - At ss_cold the on-resistance of the sampling gate peaks away from VDD/2,
       where a tracking bench that ends at VDD/2 does not look.
     - serious
     - The on-resistance is swept over the input range at ss_cold and ss_hot,
       the gate is sized at its peak, and the tracking bench also ends its
       steps at that level.
     - The transmission-gate primitive's row switch_resistance sweeps its
       on-resistance over the input range at every corner (5.57 MOhm at
       0.92 V at ss_cold, pending as ``primitives:spec:switch_resistance``),
       and the tracking bench finds the peak itself at each corner and steps
       to it: 0.0004 LSB at ss_hot and 57.1 LSB at ss_cold, pending at ss_cold.


Fourth review
-------------

The transmission gate that sampled the top plates missed the tracking row by
57 LSB at ss_cold, so the bootstrapped switch named for the second release
was drawn for the first (doc/bootstrapped_switch.rst). The figures below come
from the sign-off run of signoff/sar_core.toml at commit 2dc03e4 (the CI run).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The device stress measured on the switch's own test instance can pass
       while the switch in the DAC is overstressed, because the main switch's
       gate rises further above its terminals with a larger load in a
       rail-to-rail step.
     - serious
     - device_stress is measured with the switch in place in the extracted
       split DAC, with steps from VSS to VDD and back, and the switch's own
       bench is loaded with the extracted top-plate capacitance.
     - The tracking bench's cases 3 and 4 (VSS to VDD and back) with the post
       script dufpal/stress.py over every device of both switches (row
       device_stress), the sampling bench's 166 fF load
       (``test_the_sampling_bench_load_is_the_top_plate_of_the_extracted_split_dac``),
       and the fault protection_removed, which the faults check catches
       (stress 1.35 to 1.94 with the fault). device_stress is 1.060 to 1.088,
       worst at ss_cold.
   * - T2
     - A PMOS gate that floats in the clock non-overlap is kicked above VDD,
       and two control devices see 1.15·VDD through it.
     - moderate
     - Every control gate is driven in both phases.
     - The clock inverters drive kick, kickb and pull in every phase, and the
       latch of gate and pgate holds both, so no gate of the switch floats;
       the tracking bench's stress covers the non-overlap and both edges
       (the post script names the phase of the worst point).
   * - T3
     - The excursion rows would fail at every corner once the switch is in
       the DAC, because its boosted nodes float at about 2·VDD by design.
     - moderate
     - The rule and the rows cover the capacitor arrays' nodes only; the
       boosted nodes are held by device_stress and their voltage is printed.
     - The carry bench's excursion watches the top plates and the LSB-side
       nodes only; the sampling bench prints boost_peak_v, gate_peak_v and
       pgate_peak_v (boost_peak_v 3.01 to 3.62 V), which are not gated.
   * - T4
     - The transmission gate's row stays open with a reason that no longer
       holds, although about 56 times its width meets it.
     - moderate
     - The transmission gate's test instance is sized for its own row.
     - designs/transmission_gate.yaml (n 4.0/0.15 µm three fingers, p
       4.0/0.15 µm eight fingers): switch_resistance 65.3 kOhm at ss_cold,
       the worst corner, against 100 kOhm (scratch ``signoff sim`` runs);
       the sign-off run of signoff/primitives.toml passes every row.
   * - T5
     - The gate boost falls below 0.85·VDD because the boost capacitor's
       sizing left out the input device's gate and the n-well on the boosted
       node.
     - minor
     - The boost capacitor is sized against every capacitance on the boosted
       nodes.
     - The 5.5 µm by 5.5 µm capacitor and the sampling bench's vgs_ratio at
       the VDD input, 0.815 to 0.859, below 0.85 at tt, ff_hot and ff_cold,
       which no row gates; sampling_resistance (2.62 to 7.72 kOhm) holds the
       result.
   * - T6
     - The switch's pedestal lowers both top plates by up to 3.5 mV, below
       the comparator bench's low end of VDD/2 − 50 mV.
     - minor
     - The comparator's range and its bench's low end move to VDD/2 − 0.055 V.
     - benches/comparator.sp (cm_low) and dufpal/comparator_hand.py
       (``test_common_modes_are_the_ends_of_the_comparator_deck``); rows
       decision_time (2.11 ns at ss_hot), energy (153.1 fJ at tt) and
       held_decision (0.986 at the worst corner).
   * - T7
     - Found after this review: the pages left out the load on q and qb,
       when clkb falls in a cycle and the decision time's sources, and
       called input_inl unmeasured at ff_cold.
     - minor
     - The pages state these.
     - doc/comparator.rst, doc/split_dac.rst, signoff/pending.
