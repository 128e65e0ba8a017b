DAC sizing study
================

Each side of the converter has one split capacitive array whose top plate is
sampled through one switch and feeds one comparator input. The MSB sub-array
holds 31 units on the top plate and the LSB sub-array 15 units on the LSB-side
node, which reaches the top plate through the bridge capacitor. Every bit but
D0 is drawn as two equal halves, one starting at VDD and one at VSS, as the
architecture describes in its section "Split DAC". The study sizes the parts
that set the value of everything else: the unit capacitor, the bridge and the
tolerances of the bridge and of the half-unit cells of D4. It also states how
much matching the unit needs and how far the LSB-side node may move.

The reference design is the split DAC of "A 34fJ 10b 500 MS/s
Partial-Interleaving Pipelined SAR ADC" (section "ADC Architecture and
Implementation"). There the number of units is set by thermal noise, the unit is
a 5.5 fF fringe capacitor of 2 µm × 2.4 µm on metals 1 to 5, and the second-stage
DAC scales its reference by 16 with a 12 fF attenuation capacitor. The gain
error that this capacitor and top-plate sampling leave is measured from a code
histogram and corrected digitally. This design has no such correction. Both
equations are therefore worked again here for SKY130, 10 bits, 1 MS/s and the
supplies as references (1.62 V to 1.98 V, 1.8 V nominal), and the bridge is set
from the extracted LSB-side node.

The code is dufpal/dac_sizing.py. Unless a test is named, each figure on this
page comes from the run ``python -m dufpal.dac_sizing`` (2000 Monte Carlo
samples, seed 1), which prints each figure as a ``name = value`` line.

.. list-table:: Sizes chosen by the study
   :header-rows: 1
   :widths: 45 20 35

   * - Criterion
     - Least unit
     - Section
   * - kT/C noise power at most half the quantisation noise power (125 °C,
       1.62 V, 15 fF of other capacitance on each top plate)
     - 1.16 fF
     - kT/C noise
   * - LSB-side node at most 100 mV beyond a rail at 1.98 V, with the reset
       charge of ff_hot
     - 1.245 fF
     - Range of the LSB-side node
   * - room for the stray that the bridge cannot follow (the reset device's
       junction over the node's swing), over the tolerance stack
     - 0.26 fF
     - Bridge, Tolerance stack
   * - capacitor matching
     - unit sigma of 0.19 % or better
     - Capacitor matching
   * - **least unit**
     - **1.25 fF**
     - the smallest 0.05 fF step that meets all three
   * - **bridge**
     - **(15·Cu + Cl)/15**, 1.25 fF for Cl = 0
     - Bridge
   * - **drawn unit**
     - **3.47 fF**
     - Drawn unit

The least unit meets the three criteria. A larger unit meets them as well and
costs area and switching energy. The drawn unit is larger, because the
half-unit cell must be the same structure at half the value (section "Drawn
unit").

Array and weights
-----------------

One side holds the elements below. The code names each element by its bit and
the rail its bottom plate starts at (``d8_vdd`` is E1, ``d8_vss`` is E2,
``d7_vdd`` is E3 and ``d7_vss`` is E4), and each list of weights is in this
order.

.. list-table::
   :header-rows: 1

   * - Bit
     - Sub-array
     - Units, VDD half and VSS half
   * - D8
     - MSB
     - 8 and 8
   * - D7
     - MSB
     - 4 and 4
   * - D6
     - MSB
     - 2 and 2
   * - D5
     - MSB
     - 1 and 1
   * - D4
     - MSB
     - one half-unit cell each
   * - D3
     - LSB
     - 4 and 4
   * - D2
     - LSB
     - 2 and 2
   * - D1
     - LSB
     - 1 and 1
   * - D0
     - LSB
     - 1, starting at VSS

A weight is the top-plate step, in V/V, for a step of one element's bottom
plate. With CT the MSB-side capacitance plus the top plate's capacitance to
fixed nodes (Cp), CX the LSB-side capacitance plus the node's stray Cg to
fixed nodes, and B the bridge plus the coupling Cc from the top plate to the
LSB-side node, an MSB-side element C weighs C·(CX + B)/D and an LSB-side
element c weighs c·B/D, with D = CX·CT + B·(CX + CT). One LSB-side unit then
weighs B/(CX + B) of an MSB-side unit, which is 1/16 for B = CX/15. This is the
architecture's Cb = (15·Cu + Cl)/15 with

``Cl = Cg − 15·Cc``

The coupling counts fifteen times because it adds to the bridge as well. The
architecture's wording subtracts it once, which is close only while Cc is
small, as it is with the top plate enclosed by its bottom plate.

Cp enters only D. It scales the weights of a side by one factor and adds no
DNL, as the architecture states in its section "Converter frame" (tests ``test_top_plate_parasitic_scales_every_weight_alike_and_adds_no_dnl``
and ``test_lsb_unit_weighs_a_sixteenth_of_an_msb_unit``). When the two sides
differ, their factors differ slightly, and with 20 fF of Cp and 0.5 % element
errors the DNL moves by less than 0.001 LSB
(``test_top_plate_parasitic_on_unequal_sides_changes_the_dnl_only_in_second_order``).
With 15 fF of Cp the sum of one side's weights at the chosen unit is 0.727.
The comparator description takes alpha_min from the extracted split DAC
(0.66), and a smaller unit would lower it further.

kT/C noise
----------

When the sampling switch opens, the top plate holds CT plus the bridge in
series with the floating LSB-side node. The reset noise of that node does not
reach the result, because the top plate is sampled after it. The differential
noise is sqrt(2·kT/C) for C on each side, and the quantisation noise is
LSB/sqrt(12) with the LSB of 2·VDD·Σw/1023. Because Cp takes part of the
sampled charge and shrinks the LSB, 15 fF of Cp is assumed (the comparator
input, the switches and wiring, as in the comparator description). The enob
row asks for 9.5 bits. The study lets kT/C take at most half the quantisation
noise power, which alone costs 0.29 bit and leaves the rest of the half bit to
comparator noise and DNL.

.. list-table:: At the chosen unit (54.9 fF sampled on each side)
   :header-rows: 1

   * - Figure
     - 125 °C
     - −40 °C
   * - kT/C noise, differential rms
     - 447 µV
     - 342 µV
   * - quantisation noise at 1.62 V
     - 665 µV
     - 665 µV
   * - power ratio
     - 0.45
     - 0.27

The test ``test_unit_for_noise_is_the_edge_of_the_criterion`` checks that 1 %
below the least unit fails the criterion and 1 % above meets it.

Linearity loop
--------------

The SAR loop is written for the linearity command to reuse. ``weights()``
gives one side's weights from Cu, Cb, Cg, Cc, Cp and a relative error for each
element. ``convert()`` runs the loop on inputs in V/V of VDD. The first
decision is taken on the sampled input, and after each decision the higher
plate loses the VDD half of the next bit and the lower plate gains its VSS
half, while D0 is only raised on the lower side. ``linearity()`` takes the two
sides' weights and finds, for each of the 1024 codes, the levels of its ten
decisions. The lowest code input lies above the levels of its 1 decisions and
at or below those of its 0 decisions, so a code's width is exact and a missing
code has a width of zero (DNL of −1 LSB). DNL is taken from the widths of codes
1 to 1022, and INL from the transitions 1 to 1023 against the straight line
through the first and the last. The test
``test_sar_loop_lands_inside_the_code_edges`` runs 20,000 random inputs
through ``convert()`` on a mismatched array and finds each one inside the
edges of its code.

Capacitor matching
------------------

Each element's relative sigma is taken as the unit's divided by the square
root of its size in units (a half-unit cell has 1.41 times the unit's), and the
bridge as one unit. The analytic figure linearises each code's DNL in the
errors of both sides and sums the variances. The Monte Carlo run draws both
arrays and takes the sigma of each code's DNL over the samples. The worst codes
are 511 and 512, where the step of D8 meets the sum of the steps below it.

.. list-table::
   :header-rows: 1

   * - Unit sigma for a DNL within ±0.5 LSB at 3 sigma
     - Figure
   * - analytic
     - 0.186 %
   * - Monte Carlo, 2000 samples, seed 1
     - 0.186 %
   * - Monte Carlo samples within 0.5 LSB at all codes, at 0.186 %
     - 99.5 %

The kit has no mismatch coefficient for a drawn fringe capacitor. Documentation
sites, web pages and public source code were searched for a published mismatch
coefficient of metal fringe (MOM) capacitors, and none was found with its
figure. The one figure that came up was in the design notes of an unrelated
project, for a 65 nm process and without a source, and it is not used. The
study therefore gives only the sigma that the unit needs, and capacitor
matching enters no gated row.

Split ratio
-----------

Nine bits are switched on each side, and the split sets how they are shared
between the sub-arrays. The unit counts below include the bridge. The test
``test_five_msb_bits_relax_matching_over_four_at_the_same_count`` holds the
comparison of the two middle rows.

.. list-table::
   :header-rows: 1

   * - MSB-side bits
     - LSB-side bits
     - Units per side
     - Units on the sampled top plate
     - Unit sigma needed
     - Stray allowed on a one-unit bridge
   * - 3
     - 6
     - 71
     - 8.0
     - 0.095 %
     - 0.51 unit
   * - 4
     - 5
     - 47
     - 16.0
     - 0.132 %
     - 0.52 unit
   * - 5
     - 4
     - 47
     - 31.9
     - 0.186 %
     - 0.55 unit
   * - 6
     - 3
     - 71
     - 63.9
     - 0.262 %
     - 0.61 unit

Five and four bits and four and five bits both need the fewest units. Of the
two, five MSB-side bits sample on twice the array capacitance, which lowers the
kT/C noise and the share of full scale lost to Cp, and tolerate 1.4 times the
unit sigma, because an MSB-side unit is 16 LSB rather than 32. Six MSB-side bits
would relax matching further but cost 24 more units on each side.

Bridge
------

The bridge is sized for the Cl of the extracted node. If Cl then differs from
that value, the LSB sub-array no longer spans one MSB-side unit and the codes at
its carries widen or narrow. The DNL limit bounds this error.

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
   * - stray allowed on a bridge of one unit (sized for Cl = 0)
     - 0 to 0.550 unit
   * - stray allowed on a bridge sized for Cl = 1 unit
     - 0.450 to 1.587 unit
   * - one-unit bridge, 0.54 unit of stray: DNL, INL
     - 0.491 LSB, 0.952 LSB
   * - one-unit bridge, 0.56 unit of stray: DNL, INL
     - 0.509 LSB, 0.986 LSB
   * - one-unit bridge, 1.3 units of stray (design review row R3)
     - 1.13 LSB, 2.19 LSB
   * - bridge one unit too large (the planted fault)
     - 1.00 LSB, 25.0 LSB

The allowed stray error is about 0.55 unit either way, and INL reaches
0.95 LSB at its edge. The R3 case agrees with the design review's 1.14 LSB and
2.21 LSB. With the bridge one unit too large the LSB sub-array spans more than
an MSB-side unit and codes go missing, which the width-based DNL reads as
−1 LSB. The design review's 12.9 LSB for this fault is a difference of
transition levels. The tests
``test_stray_just_past_the_allowed_value_fails_the_dnl_limit`` (0.005 unit
either side of the edge) and ``test_stray_limits_of_a_bridge_sized_for_a_stray_lie_either_side``
cover the table.

The part of Cl that the bridge cannot follow is the reset device's drain
junction, which changes with the node's voltage. For the 0.42/0.15 µm reset
NMOS (the kit's cjs, cjsws, mjs and pbs, and a 0.28 µm drain strip) it is
0.210 fF at 0 V and 0.092 fF less at 1.98 V. Over the tolerance stack below,
the DNL limit leaves room for 0.357 unit of stray error on either side, in the
same or in opposite directions, which the junction's swing fills at a unit of
0.26 fF.

Tolerance stack
---------------

The half-unit cells of D4 are sized from extraction to 0.5 % of half a unit,
and the bridge is sized until D3 weighs half of one whole MSB-side unit (a half
of D5) within 0.5 %, as finding S2 of the design review asks. The table gives
the worst over all signs of the three errors on both sides.

.. list-table::
   :header-rows: 1

   * - Stack
     - Worst DNL
     - Worst INL
   * - half-units and bridge at 0.5 %, bridge against a whole unit (the plan)
     - 0.155 LSB
     - 0.291 LSB
   * - both at 1 %, bridge against a whole unit
     - 0.311 LSB
     - 0.583 LSB
   * - both at 1 %, bridge against the half-unit cells
     - 0.462 LSB
     - 0.866 LSB
   * - tolerance of both at which the DNL reaches 0.5 LSB, against a whole unit
     - 1.61 %
     -
   * - the same, against the half-unit cells
     - 1.08 %
     -

The two 1 % rows are the design review's figures
(``test_one_percent_stack_gives_the_design_review_figures``). Sizing against
the half-unit cells carries their error into the whole LSB sub-array. The width
of the code at the carry into D5 then changes by 31 times the cells' relative
error and 15 times the bridge's (in LSB), against 16 and 15 times when the
bridge is sized against a whole unit. The test
``test_tolerance_stack_just_past_the_limit_fails`` holds a stack 0.01 % above
the 1.61 % edge to fail and one 0.01 % below to pass.

Common mode of the top plates
-----------------------------

Each split step lowers one plate by a VDD half and lifts the other by a VSS
half, and equal halves hold the common mode. D0 is raised on the lower side
alone. The figures are at the chosen unit with 15 fF of Cp (LSB of 2.56 mV at
1.8 V).

.. list-table::
   :header-rows: 1

   * - Source
     - Common-mode movement in one conversion
   * - D0
     - 0.5 LSB (1.28 mV at 1.8 V)
   * - random mismatch of the halves, 3 sigma at a unit sigma of 0.186 %
     - 0.25 LSB (0.64 mV)
   * - each VSS half larger than its VDD half by 1 %
     - 1.28 LSB (3.3 mV)

A systematic difference adds up over the bits, while random differences add in
quadrature. The offset bench takes its shift over a 10 mV window, five times a
movement of 2 mV, and D0 and the random part stay within 2 mV at 1.8 V. A
systematic difference between the halves (E1 against E2, for example) is held
down by the common-centroid placement and the routing, and the carry and offset
benches see what remains.

Range of the LSB-side node
--------------------------

The node is reset to VSS while the LSB-side bottom plates are at VSS and the
top plate is held by its switch. It then takes the reset device's charge and
rises by 7/16 of VDD as the VDD halves of D3 to D1 are raised. In the
conversion of an input at VDD all VDD halves fall, which takes the node down
by 7/16 of VDD through its bits and by VDD/32 through the bridge as the top
plate falls by VDD/2. An input at VSS takes it up to 31/32 of VDD less the
reset charge. The node is taken with no stray and the top plate with no Cp,
which gives the largest swing (``test_node_without_reset_charge_stays_within_a_32nd_of_vdd``).

The reset NMOS is the 0.42/0.15 µm device of finding S3. Its charge is worked
out by the hand formula of ``reset_charge()`` on these assumptions:

- the whole channel charge Cox·W·L·(VDD − Vt) goes to the node and none to
  the VSS side
- Cox is 8.32 fF/µm² (toxe of the kit's nfet_01v8 model), and W and L are
  the drawn sizes
- Vt is the threshold at zero drain-source and body bias, 0.656 V at ff_hot
  and 0.789 V at ff_cold, from ngspice operating points of the device
  (``ngspice -b`` with the gate at 1.98 V and drain and source at 0 V)
- the gate's swing from Vt to VSS after the channel is cut adds its overlap
  charge (the model's cgso times W times Vt)

.. list-table::
   :header-rows: 1

   * - Figure (VDD of 1.98 V)
     - ff_hot
     - ff_cold
   * - channel charge
     - 0.694 fC
     - 0.625 fC
   * - channel and overlap charge
     - 0.762 fC
     - 0.706 fC

The channel charge at ff_cold is the design review's 0.6 fC
(``test_reset_charge_at_ff_cold_is_about_the_design_review_figure``). The hot
corner leaves more, because its threshold is lower, and it sets the unit. With
a 1 fF unit and 0.6 fC the node reaches 99 mV below VSS, against the design
review's 98 mV (``test_one_femtofarad_unit_with_the_review_charge_reaches_the_review_excursion``),
and with the ff_hot charge it reaches 109 mV. The review's 0.6 fC alone would
allow a unit of 0.98 fF. At the chosen unit the node lies
between −99.8 mV and 1880 mV at 1.98 V. The test
``test_unit_for_excursion_is_the_edge_of_the_limit`` holds 1 % below the least
unit to fail the 100 mV limit and 1 % above it to pass. A smaller reset device,
or a dummy device that takes back its charge, lowers the least unit.

Hand figure of the unit capacitor
---------------------------------

``hand_capacitance()`` gives the top-to-bottom plate capacitance of the fringe
unit from its geometry and Magic's sky130A extraction rules, to be compared
once with Magic's extraction of the drawn cell. The bottom plate is a solid li1
floor and a frame of width ``frame`` on met1 to met3. Inside the frame, n top
fingers and n − 1 bottom fingers of width w at spacing s alternate on each
finger layer. The bottom fingers hang from the frame's lower side, and the top
fingers from a spine that lies one spacing inside its upper side. The met3
spine may be wider than the met1 and met2 spines. The finger tips lie one
spacing from the opposite edge unless the frame's height is given, and a met4
exit of the top plate across the frame can be added.

Magic 8.3 adds a sidewall term of value × facing length / (separation + offset)
for each pair of facing edges of different nets on one layer, with nothing
between them and within the 8 µm side halo. The pair is counted once in the
installed release (8.3.629). Releases from 8.3.679 on halve this term (Magic
issue "Five parasitic extraction defects on ihp-sg13g2, with a reproducible
bench"). A side overlap of an edge onto a shape of another layer beyond it is
its coefficient × edge length × 0.6366·(atan(m·d_far) − atan(m·d_near)), where
m is 0.02 times the pair's overlap coefficient per µm and the reach ends at the
nearest shape on the edge's layer.

.. list-table:: Coefficients of the kit's Magic rules (extract style ngspice, nominal variant)
   :header-rows: 1

   * - Rule
     - met1
     - met2
     - met3
   * - defaultsidewall, value (aF/µm) and offset (µm)
     - 44, 0.25
     - 50, 0.3
     - 74, 0.40
   * - defaultoverlap onto li1 (aF/µm²)
     - 114.20
     - 37.56
     - 20.79
   * - defaultsideoverlap onto li1 (aF/µm)
     - 59.50
     - 46.28
     - 46.71
   * - defaultsideoverlap onto met3 and the overlap that sets its reach
     - 26.68, 34.54
     - 44.43, 86.19
     -
   * - defaultsideoverlap met4 onto met3, and the overlap
     -
     -
     - 70.52, 84.03

The test ``test_coefficients_are_those_of_the_kit`` reads these from the kit's
technology file. The hand figure keeps these terms:

- the sidewall between facing top- and bottom-plate edges on met1 to met3
  (finger sides, finger tips, the spine's ends and upper edge, and the spine's
  lower edge across the gaps between fingers)
- the top plate over the li1 floor with nothing between (the met1 spine, the
  lowest finger layer, and the part of the met3 spine beyond the lower spines)
- the side overlap of the top plate's edges down through the gaps onto the
  li1 floor
- the side overlap of the met1 and met2 frame edges onto the part of the met3
  spine beyond the lower spines
- a met4 exit over the frame (its area and the side overlap of its two sides)

It leaves out corner terms, the met4 exit's side overlap through the gaps onto
li1, the vias and contacts (taken as the metals they join) and anything beyond
the frame. It is meant to hold to about 20 %. ``finger_length_for()`` gives
the finger length of a target value.

The command ``python -m dufpal.dac_sizing --hand 0.3 0.3 2 0.3 0.37 0.44 0.37
0.33`` prints the figure of the shortest cell of the present drawing (two top
fingers of 0.3 µm at 0.3 µm spacing and 0.3 µm long, a 0.37 µm frame, spines of
0.44 µm and 0.37 µm, a 0.33 µm met4 exit). With fingers at that length the
spine and frame carry nearly all of the value.

.. list-table:: Shortest cell of the present drawing, by hand
   :header-rows: 1

   * - Finger layers (``--layers``)
     - Hand figure
   * - met1 to met3
     - 1.46 fF
   * - met2 and met3
     - 1.35 fF
   * - met3
     - 1.26 fF

None of these comes below the chosen 1.25 fF. With this drawing the smallest
cell that can be drawn, rather than the study, sets the unit.

Drawn unit
----------

The half-unit cells of D4 are the unit's structure with shorter fingers, so
the shortest cell of the drawing (about 1.5 fF with fingers on met1 to met3,
table above) must be at most half a unit. The unit is therefore drawn at
3.47 fF, two top fingers of 300 nm at 300 nm spacing and 1.85 µm long, which
leaves the half-unit at 0.47 µm, clear of the 0.3 µm shortest finger. The larger
unit also lowers the kT/C noise and the unit sigma that a given matching
coefficient gives.

The study takes 15 fF of other capacitance on each top plate. The extracted
array with the DAC pattern already carries about 50 fF there (its shields,
strips and VSS lines, doc/capacitors.rst), and the comparator and the sampling
switch add to it. With 55 fF, ``weights(3.47, bridge_for(3.47), parasitic=55)``
sums to 0.668 against 0.881 with 15 fF (the linearity command gives 0.667 on
the extracted split DAC at tt, doc/split_dac.rst), and ``noise_ratio(3.47, parasitic=55)`` gives a kT/C
noise power of 0.178 of the quantisation noise power against 0.135 (the least
unit for the noise criterion rises to 1.67 fF). The full scale and the LSB
shrink by the same factor. These figures are from a scratch run of the
functions named, not from the study's command.

.. list-table:: Drawn cells, sign-off run of signoff/primitives.toml
   :header-rows: 1

   * - Cell
     - Extracted value
     - Aim
   * - unit
     - 3.4747 fF
     - at least twice the shortest cell
   * - half-unit
     - 0.49990 of the unit
     - one half within 0.5 %
   * - bridge
     - 1.4677 of the unit (5.0999 fF)
     - 1.4670 of the unit within 0.5 %, from ``bridge_for()`` and the extracted
       array with the DAC pattern (doc/capacitors.rst)

The hand figure of the drawn unit, ``hand_capacitance(0.3, 0.3, 2, 1.85, 0.37,
0.44, 0.37, 3.63, crossing=0.33)``, is 3.401 fF against 3.4747 fF from Magic's
extraction of the cell (0.979 of it). The test
``test_the_hand_figure_of_the_unit_agrees_with_magic`` holds the ratio between
0.8 and 1.25, which a factor of 2 in either figure would break. Of the hand
figure, 2.70 fF is sidewall between the fingers, 0.44 fF side overlap onto the
floor, 0.19 fF overlap onto the floor and 0.06 fF the met4 exit.

