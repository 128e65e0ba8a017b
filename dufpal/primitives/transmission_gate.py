"""Transmission-gate switch: an nfet and a pfet in parallel between a and b, each with the tap of its body."""

import math

from dufpal import mos, spice, wires
from dufpal import rules as r
from dufpal.design import DesignError, Integer, Number
from dufpal.geometry import Cell, Pin, Rect, magic_script
from dufpal.primitives import diffpair

DEVICE = {"w": Number(0.42, 50.0), "l": Number(0.15, 10.0), "fingers": Integer(1, 16)}

SCHEMA = {"n": DEVICE, "p": DEVICE}

PORTS = ["a", "b", "gate_n", "gate_p", "vdd", "vss"]

# pads sit on the met2 routing tracks of the cell's own origin
PITCH = 460
OFFSET = 230

# Half sizes of a pad that holds a via2. Bottom pads stand upright because their neighbours lie
# a pitch apart in x. Top pads lie flat because track a lies a pitch below them, and they reach
# as high as the met1 around the via1 under them, which is the top edge.
NARROW = wires.WIDTH["m2"] // 2
LONG = wires.REACH["m2"]
PAD = {"down": (NARROW, LONG), "up": (LONG, wires.REACH["m1"])}
GAP = 300  # between the extents of a row and a tap, or of the two rows


def on_track(value, upward=True):
    """The nearest track coordinate at or above (or at or below) value."""
    steps = (value - OFFSET) / PITCH
    return OFFSET + PITCH * (math.ceil(steps) if upward else math.floor(steps))


def strips(fingers):
    return ["a" if index % 2 == 0 else "b" for index in range(fingers + 1)]


def row(name, kind, device, gate):
    groups = [mos.Group(gate, list(range(device["fingers"])))]
    return mos.finger_row(name, kind, r.nm(device["w"]), r.nm(device["l"]), strips(device["fingers"]), groups)


def pins_of(cell, terminal):
    return [pin for pin in cell.pins if pin.terminal == terminal]


def span(cell, layers):
    """Bounding box of the cell's own shapes on the layers."""
    found = [rect for layer, rect in cell.shapes if layer in layers]
    result = found[0]
    for rect in found[1:]:
        result = result.union(rect)
    return result


def pad(cell, x, y, side):
    half_width, half_height = PAD[side]
    return cell.paint("m2", Rect(x - half_width, y - half_height, x + half_width, y + half_height))


def draw(name, n, p):
    """The switch as its own cell, with a met2 pad for each terminal on its top or bottom edge.

    n and p hold w, l (um) and fingers. The nfet lies beside a ptap on the left, the pfet
    and an ntap in an n-well on the right. The drain and source columns of both rows rise
    to a met2 track each for a and b above the rows. Pads of a, gate_n, gate_p and vss
    lie on the bottom edge, those of b and vdd on the top edge.
    """
    cell = Cell(name)
    nfet = row(f"{name}_nfet", "nfet", n, "gate_n")
    pfet = row(f"{name}_pfet", "pfet", p, "gate_p")
    ptap = mos.tap("ptap", r.nm(n["w"]))
    ntap = mos.tap("ntap", r.nm(p["w"]))
    tap_column = ptap.pins[0].x

    # pad columns on tracks, a pitch or more apart
    vss_x = OFFSET
    ptap_x = vss_x - tap_column
    gate_n_local = pins_of(nfet, "gate_n")[0].x
    nfet_least = ptap_x + ptap.extent.right + GAP - nfet.extent.left
    gate_n_x = on_track(max(nfet_least + gate_n_local, vss_x + PITCH))
    nfet_x = gate_n_x - gate_n_local
    a_x = gate_n_x + PITCH

    ndiff = span(nfet, {"ndiff"}).moved(nfet_x, 0)
    pdiff_left = span(pfet, {"pdiff"}).left
    pfet_least = max(
        ndiff.right + r.NWELL_NDIFF_SPACE + r.NWELL_PDIFF_ENCLOSURE - pdiff_left,
        nfet_x + nfet.extent.right + GAP - pfet.extent.left,
    )
    gate_p_local = pins_of(pfet, "gate_p")[0].x
    gate_p_x = on_track(max(pfet_least + gate_p_local, a_x + PITCH))
    pfet_x = gate_p_x - gate_p_local

    # tracks above the rows and taps
    top = max(nfet.extent.top, pfet.extent.top, ptap.extent.top, ntap.extent.top)
    track_a = on_track(top + r.M2_SPACE)
    track_b = track_a + PITCH
    risers = {
        terminal: [(pin.x + x, device.extent.top) for device, x in ((nfet, nfet_x), (pfet, pfet_x)) for pin in pins_of(device, terminal)]
        for terminal in ("a", "b")
    }
    columns = {terminal: [x for x, _ in risers[terminal]] for terminal in risers}
    b_x = on_track(sum(columns["b"]) / len(columns["b"]), upward=False)
    track_b_right = max(columns["b"] + [b_x]) + wires.REACH["m2"]
    ntap_least = pfet_x + pfet.extent.right + GAP - ntap.extent.left + tap_column
    vdd_x = on_track(max(ntap_least, b_x + PITCH, track_b_right + r.M2_SPACE + LONG))
    ntap_x = vdd_x - tap_column

    cell.place(ptap, ptap_x, 0)
    cell.place(nfet, nfet_x, 0)
    cell.place(pfet, pfet_x, 0)
    cell.place(ntap, ntap_x, 0)

    # n-well over the pfet and its tap
    well_shapes = [span(pfet, {"pdiff"}).moved(pfet_x, 0), span(ntap, {"nsd"}).moved(ntap_x, 0)]
    well = well_shapes[0].union(well_shapes[1])
    well = Rect(
        well.left - r.NWELL_PDIFF_ENCLOSURE,
        well.bottom - r.NWELL_PDIFF_ENCLOSURE,
        well.right + r.NWELL_NTAP_ENCLOSURE,
        well.top + r.NWELL_PDIFF_ENCLOSURE,
    )
    if well.height < r.NWELL_WIDTH:
        well = Rect(well.left, well.top - r.NWELL_WIDTH, well.right, well.top)
    cell.paint("nwell", well)

    # bottom pads below everything else
    lowest = min(nfet.extent.bottom, pfet.extent.bottom, well.bottom, 0)
    bottom = on_track(lowest + LONG, upward=False)

    # drain and source columns up to their tracks
    for terminal, track in (("a", track_a), ("b", track_b)):
        for x, row_top in risers[terminal]:
            wires.vertical(cell, "m1", x, row_top, track)
            wires.via1(cell, x, track)
    wires.horizontal(cell, "m2", track_a, min(columns["a"] + [a_x]), max(columns["a"] + [a_x]))
    wires.horizontal(cell, "m2", track_b, min(columns["b"] + [b_x]), max(columns["b"] + [b_x]))
    cell.paint("m2", Rect(a_x - NARROW, bottom, a_x + NARROW, track_a))

    # gate stubs and tap columns to their pads
    for x, upper in ((gate_n_x, nfet.extent.bottom), (gate_p_x, pfet.extent.bottom), (vss_x, ptap.extent.bottom)):
        wires.vertical(cell, "m1", x, bottom, upper)
        wires.via1(cell, x, bottom)
    wires.vertical(cell, "m1", vdd_x, ntap.extent.top, track_b)
    wires.via1(cell, vdd_x, track_b)

    places = {
        "a": (a_x, bottom, "down"),
        "gate_n": (gate_n_x, bottom, "down"),
        "gate_p": (gate_p_x, bottom, "down"),
        "vss": (vss_x, bottom, "down"),
        "b": (b_x, track_b, "up"),
        "vdd": (vdd_x, track_b, "up"),
    }
    for terminal in PORTS:
        x, y, side = places[terminal]
        pad(cell, x, y, side)
        cell.pins.append(Pin(terminal, x, y, side))

    box = cell.bbox()
    cell.extent = Rect(box.left, bottom - PAD["down"][1], box.right, track_b + PAD["up"][1])
    return cell


def cell_name(n, p):
    sizes = [f"{kind}{mos.length_code(device['w'])}x{mos.length_code(device['l'])}f{device['fingers']}" for kind, device in (("n", n), ("p", p))]
    return "tgate_" + "_".join(sizes)


def validate(design):
    """Refuses a row whose far end lies out of latch-up reach of the tap beside it."""
    cell = draw(cell_name(design["n"], design["p"]), design["n"], design["p"])
    for key, kind in (("n", "nfet"), ("p", "pfet")):
        farthest = diffpair.farthest_from_tap(cell, kind)
        if farthest > r.LATCHUP_TAP_DISTANCE:
            raise DesignError(
                design["path"],
                key,
                f"the {kind} row reaches {farthest / 1000:g} um from its tap, over the {r.LATCHUP_TAP_DISTANCE / 1000:g} um allowed",
            )


def netlist(design):
    n = spice.device("nfet", **design["n"])
    p = spice.device("pfet", **design["p"])
    return spice.render("transmission_gate.spice.j2", cell=design["cell"], ports=PORTS, n=n, p=p)


def layout(design, out):
    """The test instance: the switch with each terminal labelled as a port on its met2 pad."""
    gate = draw(cell_name(design["n"], design["p"]), design["n"], design["p"])
    top = Cell(design["cell"])
    top.place(gate, 0, 0)
    for pin in gate.pins:
        shape = pad(top, pin.x, pin.y, pin.side)
        top.label(pin.terminal, "m2", shape, port=PORTS.index(pin.terminal) + 1)
    for kind in ("nfet", "pfet"):
        diffpair.check_taps(top, kind)
    return magic_script(top, f"{out}/gds/{design['cell']}.gds", f"{out}/lef/{design['cell']}.lef")
