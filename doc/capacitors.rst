Capacitors and the common-centroid array
========================================

The split DAC is built from three fringe capacitor cells, the unit, the
half-unit and the bridge, placed by the common-centroid array with a ring of
dummy units. Each cell is described in designs/ and drawn by
dufpal/primitives/fringe.py, and the array by dufpal/primitives/capacitor_array.py.
Their values come from Magic's extraction of the drawn cells, never from a
model. The study that sets them is doc/dac_sizing.rst.

Fringe capacitor
----------------

The bottom plate is a solid li1 floor under the whole capacitor, a frame on
met1, met2 and met3 around it, and the bottom fingers, which hang from the
lower side of the frame. The top fingers hang from a spine inside the upper
side. Top and bottom fingers alternate with a top finger next to each side of
the frame, so the top plate sees its own bottom plate on every side and from
below, and neither the substrate nor a neighbouring unit's bit line. The layers
of each plate are joined by via strips along the frame and the spine, and the
floor by an mcon strip along the frame. The top plate leaves through a via3 on
its met3 spine and runs sideways on met4 over its own frame. A bridge also
takes its bottom plate up through a via3 on the frame's lower side and out on
met4 to the other side.

.. list-table:: Description keys
   :header-rows: 1

   * - Key
     - Meaning
   * - layers
     - finger layers, a run of m1, m2 and m3 (the frame and spines are drawn
       on all three)
   * - finger_width, finger_spacing, fingers, finger_length
     - width and spacing of every finger, count of top fingers (one fewer
       bottom finger), length of every finger, in µm
   * - spine_width
     - width of the met3 spine that holds the via3 (the met1 and met2 spines
       are as wide as their vias need)
   * - width, height
     - outline of the cell, in which the capacitor is centred
   * - top_exit, bottom_exit
     - side to which each plate leaves on met4 (bottom_exit none for a plate
       that stays on its frame)

Met3 takes 300 nm of spacing where met1 and met2 take 140 nm, so the gaps at the
met3 spine are at least 300 nm even where the fingers are closer. A description
whose fingers or spine do not fit its outline, or that breaks a width or
spacing rule of a finger layer, is refused when it is loaded.

.. list-table:: Cells of the split DAC
   :header-rows: 1

   * - Cell
     - Fingers
     - Length (µm)
     - Extracted value
   * - unit_capacitor
     - 2 top, 300 nm at 300 nm, met1 to met3
     - 1.85
     - 3.4747 fF
   * - half_unit_capacitor
     - as the unit
     - 0.47
     - 0.49990 of the unit
   * - bridge_capacitor
     - 4 top, 140 nm at 140 nm, met1 and met2
     - 1.86
     - 1.4677 of the unit (5.0999 fF)

All three share the unit's outline of 2.84 µm by 3.63 µm. The bridge must
exceed a unit by the stray of the LSB-side node divided by 15 and still fit the
unit's slot, so its fingers are at the smallest met1 and met2 pitch. The values
are from the sign-off run of signoff/primitives.toml, whose benches (below) step
one plate by VDD and integrate the charge that flows into the other.

Common-centroid array
---------------------

The array places its cells on a grid of slots and adds a ring of dummy units
around the pattern. Each group, which is each half of a bit and each bit line,
is its own net, and the description gives each group its cell, its unit count
and the top net it belongs to (top or lsb). The bridge's bottom plate is on lsb
and its top plate on top. Dummy units, in the ring and where the pattern writes
``.``, have their plates tied and joined to VSS, so they load no top plate.

Left of each column runs a channel. Each unit's bottom plate reaches the met2
track of its group in the channel right of it on a met1 stub, and the tracks run
down to a bus of met3 lines below the array, one line per group, with the
group's port at its left end. A met3 shield on VSS covers the tracks. Down the
middle of each channel runs one met4 line, on top and on lsb in turn, and every
top plate leaves its unit towards the channel that carries its net, so the two
nets never share a channel and no plate line passes over a unit. The top lines
join above the array and the lsb lines below it, each over met3 on VSS. Met4
lines on VSS run along both sides of each top channel, broken where a top plate
crosses, so that no unit's bottom plate sees the top net beside it. Strips on
VSS run between the rows on met1 to met4. The met4 of a strip keeps each unit's
bottom plate from the met4 of the top plate of the unit below it. Without it, in
a scratch extraction of the array with the DAC pattern, the MSB-side units that
had an LSB-side unit or a dummy below them came out 0.4 % lower than the rest.

The DAC's pattern (designs/capacitor_array_dac.yaml) is one side of the split
DAC, 7 × 7 units within the ring. Every group of two or more units lies in
pairs mirrored through the centre. The eight single cells (the halves of D5
and D1, D0, the two half-unit cells of D4 and the bridge) fill the 3 × 3 block
at the centre, with one inner dummy. No column holds more than four groups with
a bit line, so each channel needs four tracks. The small pattern
(designs/capacitor_array_small.yaml) is three groups of 4, 4 and 1 units.

.. list-table:: Ports of the array with the DAC pattern
   :header-rows: 1

   * - Port
     - Net
   * - e1, e2, e3, e4, d6a, d6b, d5a, d5b, d4a, d4b, d3a, d3b, d2a, d2b,
       d1a, d1b, d0
     - bottom plates of each group (a: the half that starts at VDD, b: at VSS)
   * - top
     - top plates of the MSB side and of the bridge, to the comparator
   * - lsb
     - top plates of the LSB side and bottom plate of the bridge
   * - vss
     - dummies, shields and strips

The array with the DAC pattern is 2579.6 µm² (the area figure of the sign-off
run). Its channels are 2.2 µm wide against units of 2.84 µm. An earlier pattern
that put the thermometer elements on the outer ring needed seven tracks a
channel and 3193.8 µm² (the sign-off run in CI at commit 515e7c1).

The shields, strips and VSS lines that keep the bit lines off the top plate
also load it. In the netlist of the array with the DAC pattern that
``signoff extract`` writes, read with dufpal/extracted.py in a scratch run, the
top net has
163.4 fF in all, of which 107.9 fF goes to the bottom plates of the MSB side,
47.8 fF to VSS and 2.0 fF to the substrate. With the comparator input and the
sampling switch added, the weights of one side sum to about 0.67. The split
DAC's linearity command measures the sum (doc/split_dac.rst), and the
comparator benches take alpha_min = 0.66 in designs/strongarm.yaml, which a
test holds against the extracted D0 weight.

Benches and rows
----------------

signoff/primitives.toml is a cells configuration that lists a test instance of
each primitive. A capacitor holds no device and has no logic, so each cell has
a bench with a binding row, which stands in for the logic model that this kind
asks for. The differential pair's test instance moved there from the
comparator's configuration.

.. list-table:: Rows of the primitives, sign-off run of signoff/primitives.toml
   :header-rows: 1

   * - Row
     - Bench
     - Figure
     - Limit
   * - unit_capacitance
     - benches/unit_capacitor.sp
     - 3.4747 fF
     - 3.40 fF to 3.55 fF
   * - half_unit_ratio
     - benches/half_unit_capacitor.sp
     - 0.49990
     - 0.4975 to 0.5025
   * - bridge_ratio
     - benches/bridge_capacitor.sp
     - 1.4677
     - 1.460 to 1.474
   * - array_ratio
     - benches/capacitor_array_dac.sp
     - 0.0598 LSB
     - at most 0.1 LSB
   * - small_array_ratio
     - benches/capacitor_array_small.sp
     - 0.024 %
     - at most 0.5 %
   * - pair_balance
     - benches/diffpair.sp
     - below 1e-10 %
     - −0.5 % to 0.5 %

The array bench steps each group's line in turn while both top nets are held
at 0 V and takes each group's capacitance to its own top net. It compares a
group on top with its unit count times the mean unit of E1 and E2, and a group
on lsb with the mean of the fifteen LSB-side units, to which the bridge is
sized. The error of each group is given in LSB of the converter, 16 for a unit
on top and 1 for a unit on lsb, and the row holds the largest. D2A has the
largest (+2.99 % of its two LSB-side units, 0.060 LSB), and on the top side
D4A (+0.48 % of a half unit, 0.038 LSB). The bench also prints ``stray_lsb``,
the largest direct coupling of an LSB-side group to top in LSB (0.055 LSB). The
LSB-side units couple to top by 0 aF to 3.6 aF each (the same scratch read of
the extracted netlist), which the linearity rows of the split DAC will judge
with the rest.

The bridge row's band is the study's bridge equation applied to the extracted
array, as ``bridge_target()`` of tests/test_capacitor_array.py computes it (its
figures printed in a scratch run): the top-side unit 3.4801 fF, the LSB-side unit 3.5428 fF, 34.98 fF on
the LSB-side node to everything but the top plate and its own units, and
0.667 fF of coupling from lsb to top besides the bridge. The drawn bridge should
then be 5.0973 fF, 1.4670 of the unit, and the row allows 0.5 % either side.
The test ``test_the_bridge_row_holds_the_bridge_that_the_study_asks_for``
recomputes this from the extracted netlists and fails when the band no longer
holds it. The LSB-side node of the split DAC adds its reset device and
wiring, so the bridge is sized again there.

Centroid check
--------------

dufpal/centroid.py reads a GDS with the klayout module, traces nets over li1 to
met4 (and poly for transistors), names them from the labels, and finds the
units of each group: a capacitor's li1 floor, or a gate where poly crosses
diffusion. It works in integer database units. A group of two or more units
fails when its centroid is off the array's centroid by more than one database
unit on either axis, and a single unit when it lies farther than one placement
pitch on either axis. The dummy ring fails when a ring position holds no unit
on the dummy net, when a group's unit lies on the ring, or when a dummy holds
met1 to met3 of another net. A pair's row fails when its end gates are not on
its dummy net. A missing, empty or garbled GDS, a missing cell and a missing
label all fail.

``make centroid`` runs the check on every array, on both arrays of the split
DAC, on the differential pair's test instance and on the comparator's input
pair, and ``make test`` runs it.
Inside the comparator the check takes only the gates on inp, inn and the tail
net, which ties the pair's dummies and is labelled for it, and leaves out the
comparator's other devices.

In the split DAC the check runs once a side on the whole top cell. The units of
a side are the li1 floors inside a window over that array's grid of slots,
which the generator gives from the place where it draws the array. The window
leaves out the drivers, the switches and the other side, and it is needed
because the dummies of both sides lie on one VSS net. The array's own labels
(e1, lsb) lie on both sides, and the nets are therefore named by the labels
with a side suffix that the split DAC draws on its bit lines and LSB-side nodes
(e1n_plate, lsbp). Each problem is printed with its side (p side or n side),
and a problem on either side fails the cell. A swap of two units in the pattern
of designs/split_dac.yaml alone fails the check of the split DAC.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - finger_spacing
     - tests/faults/finger_spacing.patch moves the first bottom finger of every
       fringe capacitor 50 nm left, cutting one gap to 250 nm
     - drc of the primitives
   * - swapped_units
     - tests/faults/swapped_units.patch swaps a unit of E2 with the unit of E1
       beside it in the DAC pattern
     - ``make centroid`` (the check reports E1 and E2 each 680 nm off the
       centroid, an eighth of the pitch of the faulted copy, whose swap puts a
       fifth group with a bit line into one column and so widens its channels)

Both were caught in the faults check of the sign-off run of
signoff/primitives.toml.
