"""The library's own drawing of nfet_01v8 and pfet_01v8 finger rows and of substrate and well taps.

A finger row is one diffusion strip crossed by vertical gates. Every drain and
source strip is contacted and carried up on a met1 column to the top edge of the
cell, where the router picks it up. Gates are joined by poly bars. The bar of a
gate group lies below the strip (its met1 stub leaves through the bottom edge) or
above it (its li1 strip runs past the right end of the diffusion, where a met1
stub leaves through the top edge). Dummy gates are tied by li1 to the outer strip
beside them.
"""

from dataclasses import dataclass

from dufpal import rules as r
from dufpal.geometry import Cell, Pin, Rect

LAYERS = {
    "nfet": {"diff": "ndiff", "contact": "ndc", "gate": "nmos"},
    "pfet": {"diff": "pdiff", "contact": "pdc", "gate": "pmos"},
}

STRIP = r.CONTACT + 2 * r.CONTACT_GATE_SPACE  # diffusion between two gates
END = r.snap(max(r.DIFF_GATE_EXTENSION, r.CONTACT_GATE_SPACE + r.CONTACT + r.CONTACT_DIFF_ENCLOSURE))
COLUMN = r.VIA1  # met1 column over a strip, wide enough for via1 at its end
PAD = r.CONTACT + 2 * r.CONTACT_POLY_ENCLOSURE  # smallest poly under a poly contact
STUB_CLEARANCE = 140  # between a met1 stub and the nearest met1 column

# bar levels: the contact's distance from the diffusion edge
NEAR = {"nfet": r.POLY_CONTACT_DIFF_SPACE + 10, "pfet": r.POLY_CONTACT_PDIFF_SPACE + 5}
FAR = r.POLY_ENDCAP + r.POLY_SPACE + r.CONTACT_POLY_ENCLOSURE_END


@dataclass
class Group:
    """Gates that share a poly bar: their indices, where the bar lies and the terminal name."""

    terminal: str
    gates: list
    side: str = "below"
    level: str = "near"
    under_drains: bool = False


def gate_left(index, l):
    return END + index * (l + STRIP)


def strip_bounds(index, gates, l, w):
    """x range of drain or source strip `index` (0 is the left end)."""
    if index == 0:
        left = 0
    else:
        left = gate_left(index - 1, l) + l
    right = gate_left(index, l) if index < gates else left + END
    return left, right


def contact_x(index, gates, l):
    """Left edge of the contact column in strip `index`."""
    if index == 0:
        return END - r.CONTACT_GATE_SPACE - r.CONTACT
    return gate_left(index - 1, l) + l + r.CONTACT_GATE_SPACE


def runs_of(indices):
    """Splits gate indices into runs of neighbours."""
    runs = []
    for index in sorted(indices):
        if runs and index == runs[-1][-1] + 1:
            runs[-1].append(index)
        else:
            runs.append([index])
    return runs


def contacted_bar(first, last, contact_low):
    """The poly bar over gates from x first to last and its poly contact, whose bottom is at contact_low."""
    centre = r.snap((first + last) / 2)
    bar_left = min(first, centre - PAD // 2 - 5)
    bar_right = max(last, centre + PAD // 2 + 5)
    contact = Rect(bar_left + r.CONTACT_POLY_ENCLOSURE, contact_low, bar_right - r.CONTACT_POLY_ENCLOSURE, contact_low + r.CONTACT)
    bar = Rect(bar_left, contact.bottom - r.CONTACT_POLY_ENCLOSURE_END, bar_right, contact.top + r.CONTACT_POLY_ENCLOSURE_END)
    return bar, contact


def finger_row(name, kind, w, l, regions, groups, dummies=()):
    """Draws one diffusion strip with len(regions) - 1 gates.

    regions: terminal of each drain or source strip, left to right.
    groups: gate groups (Group), each gate in exactly one group or in dummies.
    dummies: indices of dummy gates, tied by li1 to the outer strip beside them.
    """
    layers = LAYERS[kind]
    gates = len(regions) - 1
    cell = Cell(name)
    w, l = r.snap(w), r.snap(l)
    length = gate_left(gates - 1, l) + l + END

    # diffusion and gates
    cell.paint(layers["diff"], Rect(0, 0, length, w))
    contact_top = w - r.CONTACT_DIFF_ENCLOSURE_END
    contact_bottom = r.CONTACT_DIFF_ENCLOSURE_END

    # drain and source strips
    columns = []
    for index, terminal in enumerate(regions):
        left = contact_x(index, gates, l)
        contact = Rect(left, contact_bottom, left + r.CONTACT, contact_top)
        cell.paint(layers["contact"], contact)
        cell.paint("li", Rect(left, contact_bottom - r.LI_CONTACT_ENCLOSURE_END, left + r.CONTACT, contact_top + r.LI_CONTACT_ENCLOSURE_END))
        cell.paint("mcon", contact)
        centre = left + r.CONTACT // 2
        columns.append((terminal, centre))

    # gates, each with its end caps
    for index in range(gates):
        cell.paint("poly", Rect(gate_left(index, l), -r.POLY_ENDCAP, gate_left(index, l) + l, w + r.POLY_ENDCAP))

    # poly bars below and above the strip, one per run of neighbouring gates
    bottom = -r.POLY_ENDCAP
    top = w + r.POLY_ENDCAP
    spans = []
    for group in groups:
        offset = NEAR[kind] if group.level == "near" else FAR
        for run in runs_of(group.gates):
            first, last = gate_left(run[0], l), gate_left(run[-1], l) + l
            if group.side == "below":
                bar, pc = contacted_bar(first, last, -offset - r.CONTACT)
                bottom = min(bottom, bar.bottom)
                for index in run:
                    cell.paint("poly", Rect(gate_left(index, l), bar.top - 5, gate_left(index, l) + l, 0))
            else:
                bar, pc = contacted_bar(first, last, w + offset)
                top = max(top, bar.top)
                for index in run:
                    cell.paint("poly", Rect(gate_left(index, l), w, gate_left(index, l) + l, bar.bottom + 5))
            cell.paint("poly", bar)
            cell.paint("pc", pc)
            spans.append((group, pc, run))

    # dummies: one bar per run of neighbouring dummy gates, one level further down than the
    # gate bars so that its li1 stays clear of the strips beside it, tied to the outer strip
    for run in runs_of(dummies):
        bar, pc = contacted_bar(gate_left(run[0], l), gate_left(run[-1], l) + l, -FAR - r.CONTACT)
        for index in run:
            cell.paint("poly", Rect(gate_left(index, l), bar.top - 5, gate_left(index, l) + l, 0))
        cell.paint("poly", bar)
        cell.paint("pc", pc)
        bottom = min(bottom, bar.bottom)

        outer = run[0] if run[0] < gates / 2 else run[-1] + 1
        strip_left = contact_x(outer, gates, l)
        li_low = pc.bottom - r.LI_CONTACT_ENCLOSURE_END
        li_high = pc.top + r.LI_CONTACT_ENCLOSURE_END
        cell.paint("li", Rect(min(strip_left, pc.left), li_low, max(strip_left + r.CONTACT, pc.right), li_high))
        cell.paint("li", Rect(strip_left, li_low, strip_left + r.CONTACT, contact_bottom))

    # met1 columns of the strips, up to the top edge
    right_edge = 0
    for terminal, centre in columns:
        column = Rect(centre - COLUMN // 2, contact_bottom - r.M1_MCON_ENCLOSURE_END, centre + COLUMN // 2, top)
        cell.paint("m1", column)
        cell.pins.append(Pin(terminal, centre, top, "up"))
        right_edge = max(right_edge, column.right)

    # gate connections: li1 over the contact strip, mcon and a met1 stub
    for group, pc, run in spans:
        terminal = group.terminal
        if group.side == "below":
            # under_drains puts a stub under every drain strip of the run, so each drain of a
            # matched pair has its own gate stub below it and none has another's
            stubs = [r.snap((pc.left + pc.right) / 2)]
            if group.under_drains:
                stubs = [
                    centre
                    for index, (strip, centre) in enumerate(columns)
                    if run[0] < index <= run[-1] and strip.startswith("drain")
                ] or stubs
            li = Rect(pc.left - r.LI_CONTACT_ENCLOSURE_END, pc.bottom, pc.right + r.LI_CONTACT_ENCLOSURE_END, pc.top)
            cell.paint("li", li)
            for stub in stubs:
                cell.paint("mcon", Rect(stub - r.MCON // 2 - 5, pc.bottom, stub + r.MCON // 2 + 5, pc.top))
                cell.paint("m1", Rect(stub - COLUMN // 2, bottom, stub + COLUMN // 2, pc.top + r.M1_MCON_ENCLOSURE_END))
                cell.pins.append(Pin(terminal, stub, bottom, "down"))
        else:
            stub = r.snap(right_edge + STUB_CLEARANCE + COLUMN // 2 + 5)
            li = Rect(pc.left - r.LI_CONTACT_ENCLOSURE_END, pc.bottom, stub + r.MCON // 2 + 5, pc.top)
            cell.paint("li", li)
            cell.paint("mcon", Rect(stub - r.MCON // 2 - 5, pc.bottom, stub + r.MCON // 2 + 5, pc.top))
            cell.paint("m1", Rect(stub - COLUMN // 2, pc.bottom - r.M1_MCON_ENCLOSURE_END, stub + COLUMN // 2, top))
            cell.pins.append(Pin(terminal, stub, top, "up"))

    cell.extent = Rect(min(0, cell.bbox().left), bottom, cell.bbox().right, top)
    return cell


def length_code(value):
    """A length in um written as whole nanometres on the grid, for cell names."""
    return str(r.nm(value))


def transistor(kind, w, l, fingers, gate="below"):
    """A plain device: every gate on one bar, strips alternating source and drain.

    gate is the side of the bar; a bar above leaves its stub through the top edge,
    right of the strips, into the same channel as the drains and sources.
    """
    name = f"{kind}_w{length_code(w)}_l{length_code(l)}_f{fingers}" + ("_up" if gate == "above" else "")
    regions = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    return finger_row(name, kind, r.nm(w), r.nm(l), regions, [Group("g", list(range(fingers)), side=gate)])


TAP_LAYERS = {"ptap": ("psd", "psc"), "ntap": ("nsd", "nsc")}
TAP_WIDTH = r.CONTACT + 2 * r.CONTACT_DIFF_ENCLOSURE + 40


def tap(kind, height):
    """A column of substrate (ptap) or n-well (ntap) tap with its contact carried up on met1."""
    diff, contact = TAP_LAYERS[kind]
    height = max(r.snap(height), r.CONTACT + 2 * r.TAP_CONTACT_ENCLOSURE_END)
    cell = Cell(f"{kind}_h{length_code(height / 1000)}")
    left = (TAP_WIDTH - r.CONTACT) // 2
    cell.paint(diff, Rect(0, 0, TAP_WIDTH, height))
    cut = Rect(left, r.TAP_CONTACT_ENCLOSURE_END, left + r.CONTACT, height - r.TAP_CONTACT_ENCLOSURE_END)
    cell.paint(contact, cut)
    cell.paint("li", Rect(left, cut.bottom - r.LI_CONTACT_ENCLOSURE_END, left + r.CONTACT, cut.top + r.LI_CONTACT_ENCLOSURE_END))
    cell.paint("mcon", cut)
    centre = left + r.CONTACT // 2
    top = height + r.POLY_ENDCAP
    cell.paint("m1", Rect(centre - COLUMN // 2, cut.bottom - r.M1_MCON_ENCLOSURE_END, centre + COLUMN // 2, top))
    cell.pins.append(Pin("tap", centre, top, "up"))
    cell.extent = Rect(min(0, centre - COLUMN // 2), 0, max(TAP_WIDTH, centre + COLUMN // 2), top)
    return cell
