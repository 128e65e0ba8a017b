"""SKY130 layout rules that the generators draw to, in nanometres.

Values are those of the SkyWater SKY130 PDK design rule manual, section "Periphery
Rules" (rule names in the comments). Contacts and vias are given as Magic draws
them: a via1 or via2 box includes the metal enclosure that Magic's sky130A
technology asks for, and the cut itself is made when the GDS is written.
"""

from decimal import Decimal

GRID = 5

# diffusion and poly
DIFF_WIDTH = 150  # difftap.1
DIFF_SPACE = 270  # difftap.3
POLY_WIDTH = 150  # poly.1a
POLY_SPACE = 210  # poly.2
POLY_DIFF_SPACE = 75  # poly.4
DIFF_GATE_EXTENSION = 250  # poly.7
POLY_ENDCAP = 130  # poly.8

# local interconnect contact (licon)
CONTACT = 170  # licon.1
CONTACT_SPACE = 170  # licon.2
CONTACT_DIFF_ENCLOSURE = 40  # licon.5a
CONTACT_DIFF_ENCLOSURE_END = 60  # licon.5c, on one pair of sides
CONTACT_GATE_SPACE = 55  # licon.11
CONTACT_POLY_ENCLOSURE = 50  # licon.8
CONTACT_POLY_ENCLOSURE_END = 80  # licon.8a, on one pair of sides
POLY_CONTACT_DIFF_SPACE = 190  # licon.14
POLY_CONTACT_PDIFF_SPACE = 235  # licon.9 with psdm.5a
TAP_CONTACT_ENCLOSURE_END = 120  # licon.7

# local interconnect (li1)
LI_WIDTH = 170  # li.1
LI_SPACE = 170  # li.3
LI_CONTACT_ENCLOSURE_END = 80  # li.5, on one pair of sides

# li1 to met1 contact (mcon)
MCON = 170  # ct.1
MCON_SPACE = 190  # ct.2
M1_MCON_ENCLOSURE = 30  # m1.4
M1_MCON_ENCLOSURE_END = 60  # m1.5, on one pair of sides

# metals
M1_WIDTH = 140  # m1.1
M1_SPACE = 140  # m1.2
M2_WIDTH = 140  # m2.1
M2_SPACE = 140  # m2.2
M3_WIDTH = 300  # m3.1
M3_SPACE = 300  # m3.2

# vias as Magic draws them: cut plus enclosure on every side
VIA1 = 260  # via.1a with 2 x via.4a
VIA1_END = 30  # via.5a less via.4a, on one pair of sides, both metals
VIA2 = 280  # via2.1a with 2 x via2.4
VIA2_M2_END = 45  # via2.5 less via2.4, on one pair of sides
VIA2_M3_ENCLOSURE = 25  # m3.4 less via2.4

# wells
NWELL_WIDTH = 840  # nwell.1
NWELL_SPACE = 1270  # nwell.2a
NWELL_PDIFF_ENCLOSURE = 180  # difftap.8
NWELL_NDIFF_SPACE = 340  # difftap.9
NWELL_NTAP_ENCLOSURE = 180  # difftap.10
LATCHUP_TAP_DISTANCE = 15000  # LU.2 and LU.3: diffusion to the nearest tap of its well


def snap(value):
    """Rounds a length in nm to the manufacturing grid."""
    return int(round(value / GRID)) * GRID


def snap_down(value):
    return (int(value) // GRID) * GRID


def on_grid(um):
    """Whether a length in um is a whole number of grid steps, read from its shortest decimal text.

    um * 1000 in floating point misses some values on the grid (2.01 um gives
    2009.9999999999998), so the decimal digits are scaled instead.
    """
    return Decimal(repr(um)).scaleb(3) % GRID == 0


def nm(um):
    """Converts um to nm on the grid."""
    return snap(um * 1000)
