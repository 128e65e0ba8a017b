"""Straight wires, contacts and vias painted into a cell, centred on given points (nm)."""

from dufpal import rules as r
from dufpal.geometry import Rect

WIDTH = {"li": r.LI_WIDTH, "m1": r.VIA1, "m2": r.VIA2, "m3": r.VIA2 + 2 * r.VIA2_M3_ENCLOSURE + 10}

# how far a wire runs past the centre of the via or contact at its end
REACH = {
    "li": r.MCON // 2,
    "m1": r.VIA1 // 2 + r.VIA1_END,
    "m2": r.VIA2 // 2 + r.VIA2_M2_END + 5,
    "m3": r.VIA2 // 2 + r.VIA2_M3_ENCLOSURE + 10,
}


def centred(x, y, width, height):
    return Rect(r.snap(x - width / 2), r.snap(y - height / 2), r.snap(x - width / 2) + width, r.snap(y - height / 2) + height)


def vertical(cell, layer, x, y0, y1, width=None):
    """A wire from y0 to y1 at x, reaching past both ends as far as a via there needs."""
    width = width or WIDTH[layer]
    low, high = min(y0, y1) - REACH[layer], max(y0, y1) + REACH[layer]
    left = r.snap(x - width / 2)
    return cell.paint(layer, Rect(left, low, left + width, high))


def horizontal(cell, layer, y, x0, x1, height=None):
    height = height or WIDTH[layer]
    low = r.snap(y - height / 2)
    return cell.paint(layer, Rect(min(x0, x1) - REACH[layer], low, max(x0, x1) + REACH[layer], low + height))


# tall enough for met1's smallest area, and for a via1 on it with met1 past its ends
MCON_PAD = 350


def mcon(cell, x, y):
    """li1 to met1 contact with the met1 around it."""
    cell.paint("mcon", centred(x, y, r.MCON, r.MCON))
    cell.paint("m1", centred(x, y, r.VIA1, MCON_PAD))


def via1(cell, x, y):
    cell.paint("via1", centred(x, y, r.VIA1, r.VIA1))


def via2(cell, x, y):
    cell.paint("via2", centred(x, y, r.VIA2, r.VIA2))
    cell.paint("m3", centred(x, y, WIDTH["m3"], WIDTH["m3"]))
