"""Blocks of nfet and pfet islands that share vertical gates, as standard cells are drawn.

A block is a sequence of columns from left to right, alternating strips and gates.
The nfet islands lie on one side of a gap and the pfet islands on the other; each
gate crosses the islands of its side or sides and has a poly contact in the gap,
at one of two levels so that neighbouring gates can each have one. A strip column
holds, on each side, one contacted strip shared by the gates beside it, a break
between two islands, an island end, or an uncontacted node between two gates in
series. Routing is left to the caller, which gets the contact and pad positions.
"""

from dataclasses import dataclass, field

from dufpal import rules as r
from dufpal import wires
from dufpal.geometry import Cell, Rect

CONTACTED = r.CONTACT + 2 * r.CONTACT_GATE_SPACE
END = r.snap(max(r.DIFF_GATE_EXTENSION, r.CONTACT_GATE_SPACE + r.CONTACT + r.CONTACT_DIFF_ENCLOSURE))
BREAK = 2 * END + r.DIFF_SPACE
SERIES = r.POLY_SPACE
RAIL = r.CONTACT + 2 * r.TAP_CONTACT_ENCLOSURE_END  # height of a tap rail

# pads of neighbouring gates overlap in x, so two levels keep their poly apart
PAD_HEIGHT = r.CONTACT + 2 * r.CONTACT_POLY_ENCLOSURE_END
LEVEL_PITCH = PAD_HEIGHT + r.POLY_SPACE
NEAR_N = r.POLY_CONTACT_DIFF_SPACE
NEAR_P = r.POLY_CONTACT_PDIFF_SPACE
OUTER_SPACE = NEAR_N + 40  # keeps the pad's met1 clear of the met1 over the contacts
GAP = NEAR_N + LEVEL_PITCH + r.CONTACT + NEAR_P

LAYERS = {
    "n": {"diff": "ndiff", "contact": "ndc"},
    "p": {"diff": "pdiff", "contact": "pdc"},
}


@dataclass
class Gate:
    """A gate column: its net, its length in nm, and the level of its poly contact.

    Levels 0 and 1 lie in the gap, 0 nearer the side that is drawn first (below);
    level OUTSIDE puts the contact beyond the outer edge of the nfet islands, for a
    gate whose contact has no room in the gap. join = True draws a poly bar at the
    level to the next gate, whose pad is then shared (both must be on one net).
    """

    net: str
    length: int
    level: int = 0
    join: bool = False
    pad_at: int | None = None


OUTSIDE = 2


@dataclass
class Strip:
    """A strip column; n and p are (left, right) nets, None where that side has no diffusion.

    Equal nets make one contacted strip, or an uncontacted series node when the net
    starts with '~'; different nets make a break.
    """

    n: tuple = (None, None)
    p: tuple = (None, None)
    width: int = 0
    align: dict = field(default_factory=dict)


@dataclass
class Block:
    cell: Cell
    contacts: dict = field(default_factory=dict)
    pads: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)
    islands: dict = field(default_factory=dict)
    level_y: tuple = ()
    left: int = 0
    right: int = 0


def shared(pair):
    return pair[0] is not None and pair[0] == pair[1]


def strip_width(strip, outer=True):
    """Smallest width of a strip column from the needs of both sides.

    An island that ends inside the block, beside a gate that crosses nothing on that
    side, keeps half the diffusion spacing to the gate's far side as well.
    """
    need = []
    for pair in (strip.n, strip.p):
        if shared(pair):
            need.append(SERIES if pair[0].startswith("~") else CONTACTED)
        elif pair[0] is not None and pair[1] is not None:
            need.append(BREAK)
        elif pair[0] is not None or pair[1] is not None:
            need.append(END if outer else END + r.snap(r.DIFF_SPACE / 2 + r.GRID))
    return max(need + [strip.width])


def draw(name, columns, widths, n_below=True):
    """Draws the block with its gap from y = 0 to GAP; widths gives the diffusion width of each side's islands.

    widths maps 'n' and 'p' to a width in nm, or to a list with one width per island
    from left to right. The block is centred on x = 0. n_below puts the nfet islands
    under the gap and the pfet islands over it; otherwise the other way round.
    """
    if not columns or not isinstance(columns[0], Strip) or not isinstance(columns[-1], Strip):
        raise ValueError("a block starts and ends with a strip")
    for index, column in enumerate(columns):
        expected = Strip if index % 2 == 0 else Gate
        if not isinstance(column, expected):
            raise ValueError(f"column {index} must be a {expected.__name__}")

    # x positions
    edges = []
    x = 0
    for index, column in enumerate(columns):
        outer = index in (0, len(columns) - 1)
        width = strip_width(column, outer) if isinstance(column, Strip) else r.snap(column.length)
        edges.append((x, x + width))
        x += width
    shift = -r.snap(x / 2)
    edges = [(left + shift, right + shift) for left, right in edges]

    cell = Cell(name)
    block = Block(cell, left=edges[0][0], right=edges[-1][1])
    near = {"n": 0 if n_below else GAP, "p": GAP if n_below else 0}
    sign = {"n": -1 if n_below else 1, "p": 1 if n_below else -1}

    def span(side, width):
        """y range of an island of the side, from the gap edge outwards."""
        edge = near[side]
        return (edge - width, edge) if sign[side] < 0 else (edge, edge + width)

    # islands: runs of strips with diffusion on a side, from a strip where one starts to one where it ends
    for side in ("n", "p"):
        found = []
        start = None
        for index in range(0, len(columns), 2):
            pair = getattr(columns[index], side)
            if shared(pair):
                if start is None:
                    raise ValueError(f"{name}: the {side} strip {index // 2} belongs to no island")
                continue
            if pair[0] is not None:
                if start is None:
                    raise ValueError(f"{name}: the {side} island that ends at strip {index // 2} never starts")
                found.append((start, index))
                start = None
            elif start is not None:
                raise ValueError(f"{name}: the {side} island from strip {start // 2} has no end")
            if pair[1] is not None:
                start = index
        if start is not None:
            raise ValueError(f"{name}: the {side} diffusion runs past the last strip")
        block.islands[side] = found

    for side in ("n", "p"):
        islands = block.islands[side]
        size = widths[side]
        sizes = size if isinstance(size, list) else [size] * len(islands)
        if len(sizes) != len(islands):
            raise ValueError(f"{name}: {len(sizes)} widths for {len(islands)} {side} islands")
        block.islands[side] = [(first, last, r.snap(width)) for (first, last), width in zip(islands, sizes)]

    # diffusion and contacts
    for side in ("n", "p"):
        layers = LAYERS[side]
        for first, last, width in block.islands[side]:
            low, high = span(side, width)
            left = edges[first][1] - END
            right = edges[last][0] + END
            cell.paint(layers["diff"], Rect(left, low, right, high))
            for index in range(first, last + 1, 2):
                pair = getattr(columns[index], side)
                column = edges[index]
                if index == first:
                    net, x = pair[1], column[1] - r.CONTACT_GATE_SPACE - r.CONTACT
                elif index == last:
                    net, x = pair[0], column[0] + r.CONTACT_GATE_SPACE
                else:
                    net = pair[0]
                    where = columns[index].align.get(side, "centre")
                    if where == "left":
                        x = column[0] + r.CONTACT_GATE_SPACE
                    elif where == "right":
                        x = column[1] - r.CONTACT_GATE_SPACE - r.CONTACT
                    else:
                        x = r.snap((column[0] + column[1]) / 2) - r.CONTACT // 2
                if net.startswith("~"):
                    continue
                contact = Rect(x, low + r.CONTACT_DIFF_ENCLOSURE_END, x + r.CONTACT, high - r.CONTACT_DIFF_ENCLOSURE_END)
                cell.paint(layers["contact"], contact)
                cell.paint("li", Rect(contact.left, contact.bottom - r.LI_CONTACT_ENCLOSURE_END, contact.right, contact.top + r.LI_CONTACT_ENCLOSURE_END))
                block.contacts.setdefault(net, []).append((side, contact))

    # gates, with poly from the outer edge of each island they cross to their pad
    first = NEAR_N if n_below else NEAR_P
    n_width = max([width for _, _, width in block.islands["n"]] or [0])
    outer = -n_width - OUTER_SPACE - r.CONTACT if n_below else GAP + n_width + OUTER_SPACE
    level_y = (first, first + LEVEL_PITCH, outer)
    block.level_y = level_y
    for index in range(1, len(columns), 2):
        gate = columns[index]
        left, right = edges[index]
        low = high = None
        pad_low = level_y[gate.level] - r.CONTACT_POLY_ENCLOSURE_END
        pad_high = level_y[gate.level] + r.CONTACT + r.CONTACT_POLY_ENCLOSURE_END
        low, high = pad_low, pad_high
        for side in ("n", "p"):
            for first, last, width in block.islands[side]:
                if first < index < last:
                    a, b = span(side, width)
                    low = min(low, a - r.POLY_ENDCAP)
                    high = max(high, b + r.POLY_ENDCAP)
        cell.paint("poly", Rect(left, low, right, high))
        block.gates.append((gate, left, right))

    # pads, and poly bars that join a gate to the next
    pending = None
    for number, (gate, left, right) in enumerate(block.gates):
        if pending is not None:
            bar_left, net, level = pending
            if net != gate.net or level != gate.level:
                raise ValueError(f"{name}: gate {number} joins a gate of another net or level")
            y = level_y[level]
            bar = Rect(bar_left, y - r.CONTACT_POLY_ENCLOSURE_END, right, y + r.CONTACT + r.CONTACT_POLY_ENCLOSURE_END)
            cell.paint("poly", bar)
            centre = r.snap((bar_left + right) / 2) if gate.pad_at is None else gate.pad_at
            place_pad(block, gate.net, centre, y)
            pending = None
            if gate.join:
                raise ValueError(f"{name}: a joined gate can't join the next one too")
            continue
        if gate.join:
            pending = (left, gate.net, gate.level)
            continue
        centre = r.snap((left + right) / 2) if gate.pad_at is None else gate.pad_at
        place_pad(block, gate.net, centre, level_y[gate.level])
    if pending is not None:
        raise ValueError(f"{name}: the last gate can't join a next one")
    return block


def place_pad(block, net, centre, y):
    """A poly contact centred at x with its bottom at y, under a li1 pad."""
    half = r.CONTACT // 2
    cut = Rect(centre - half, y, centre - half + r.CONTACT, y + r.CONTACT)
    block.cell.paint("poly", Rect(cut.left - r.CONTACT_POLY_ENCLOSURE, cut.bottom - r.CONTACT_POLY_ENCLOSURE_END, cut.right + r.CONTACT_POLY_ENCLOSURE, cut.top + r.CONTACT_POLY_ENCLOSURE_END))
    block.cell.paint("pc", cut)
    block.cell.paint("li", Rect(cut.left - r.LI_CONTACT_ENCLOSURE_END, cut.bottom, cut.right + r.LI_CONTACT_ENCLOSURE_END, cut.top))
    block.pads.setdefault(net, []).append(cut)


def cover(top, contact):
    """mcon and met1 over a contact column."""
    top.paint("mcon", contact)
    x = (contact.left + contact.right) // 2
    top.paint("m1", Rect(x - r.VIA1 // 2, contact.bottom - r.M1_MCON_ENCLOSURE_END, x + r.VIA1 // 2, contact.top + r.M1_MCON_ENCLOSURE_END))


def tap_rail(top, kind, left, right, bottom):
    """A substrate (ptap) or n-well (ntap) tap strip with its li1, from left to right."""
    diff, contact = {"ptap": ("psd", "psc"), "ntap": ("nsd", "nsc")}[kind]
    top.paint(diff, Rect(left, bottom, right, bottom + RAIL))
    cut = Rect(left + r.TAP_CONTACT_ENCLOSURE_END, bottom + r.TAP_CONTACT_ENCLOSURE_END, right - r.TAP_CONTACT_ENCLOSURE_END, bottom + r.TAP_CONTACT_ENCLOSURE_END + r.CONTACT)
    top.paint(contact, cut)
    top.paint("li", Rect(cut.left - r.LI_CONTACT_ENCLOSURE_END, cut.bottom, cut.right + r.LI_CONTACT_ENCLOSURE_END, cut.top))
    return cut


def li_to(top, contact, y):
    """li1 from a contact column to height y, as wide as the contact."""
    top.paint("li", Rect(contact.left, min(y, contact.bottom), contact.right, max(y, contact.top)))


def pad_line(top, pad, x, dy):
    """li1 from a gate's poly contact to x, with an mcon and its met1 at x; returns the y of that mcon's centre."""
    pad = pad.moved(0, dy)
    reach = r.LI_CONTACT_ENCLOSURE_END
    low, high = min(pad.left - reach, x - r.MCON // 2), max(pad.right + reach, x + r.MCON // 2)
    top.paint("li", Rect(low, pad.bottom, high, pad.top))
    y = (pad.bottom + pad.top) // 2
    wires.mcon(top, x, y)
    return y
