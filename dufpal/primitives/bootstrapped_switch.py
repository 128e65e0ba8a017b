"""Bootstrapped NMOS sampling switch with its boost capacitor, the devices that clock it and two coupling capacitors.

While sample is high the main switch's gate rides one boost-capacitor voltage above the
input. At the opening, kick (sample inverted) lifts pgate through its coupling capacitor,
which turns gate_up off and gate_down on, so the gate falls to the capacitor's lower plate
before sampleb rises. Every device then stays within VDD of its terminals. A falling
sample also pulls the gate down through the second coupling capacitor, and a rising one
lifts it, which starts the latch of pgate and gate at either edge.
"""

import hashlib

from dufpal import cmos, spice, wires
from dufpal import rules as r
from dufpal.cmos import Gate, Strip
from dufpal.design import DesignError, Integer, Number
from dufpal.geometry import Cell, Pin, Rect, magic_script
from dufpal.primitives import diffpair, fringe

PORTS = ["vin", "top", "sample", "sampleb", "vdd", "vss"]

# every device: kind, drain, gate, source, body
DEVICES = {
    "main": ("nfet", "top", "gate", "vin", "vss"),
    "input": ("nfet", "base", "gate", "vin", "vss"),
    "base_clear": ("nfet", "base", "kick", "vss", "vss"),
    "precharge": ("pfet", "vdd", "gate", "boost", "boost"),
    "gate_up": ("pfet", "gate", "pgate", "boost", "boost"),
    "pgate_up": ("pfet", "pgate", "gate", "boost", "boost"),
    "pgate_down": ("nfet", "pgate", "gate", "base", "vss"),
    "gate_down": ("nfet", "gate", "pgate", "base", "vss"),
    "protect": ("nfet", "gate", "vdd", "pull", "vss"),
    "pull_n": ("nfet", "pull", "sampleb", "vss", "vss"),
    "pull_p": ("pfet", "pull", "sampleb", "vdd", "vdd"),
    "kick_n": ("nfet", "kick", "sample", "vss", "vss"),
    "kick_p": ("pfet", "kick", "sample", "vdd", "vdd"),
    "kickb_n": ("nfet", "kickb", "kick", "vss", "vss"),
    "kickb_p": ("pfet", "kickb", "kick", "vdd", "vdd"),
    "capacitor": ("nfet", "base", "boost", "base", "vss"),
}

# nets inside the switch, which a block that places it names per side
INNER = ["gate", "boost", "base", "pgate", "kick", "kickb", "pull"]

DEVICE = {"w": Number(0.42, 20.0), "l": Number(0.15, 20.0), "fingers": Integer(1, 1)}
COUPLING = {key: rule for key, rule in fringe.SCHEMA.items() if key not in ("top_exit", "bottom_exit")}

SCHEMA = {
    "devices": {name: DEVICE for name in DEVICES},
    "kick_capacitor": COUPLING,
    "gate_capacitor": COUPLING,
}

# devices whose gates are one poly column, and devices that share one diffusion island
SAME_LENGTH = [
    ("main", "precharge"),
    ("gate_down", "gate_up"),
    ("pgate_down", "pgate_up"),
    ("kick_n", "kick_p"),
    ("kickb_n", "kickb_p"),
    ("pull_n", "pull_p"),
]
SAME_WIDTH = [
    ("main", "input"),
    ("gate_up", "pgate_up"),
    ("base_clear", "kick_n"),
    ("kickb_n", "pull_n"),
    ("kickb_n", "protect"),
    ("kickb_p", "pull_p"),
]


def coupling_design(design, key):
    return {**design[key], "path": design["path"]}


def validate(design):
    path = design["path"]
    devices = design["devices"]
    for first, second in SAME_LENGTH:
        if devices[first]["l"] != devices[second]["l"]:
            raise DesignError(path, f"devices.{second}.l", f"must equal devices.{first}.l, because their gates are one poly line")
    for first, second in SAME_WIDTH:
        if devices[first]["w"] != devices[second]["w"]:
            raise DesignError(path, f"devices.{second}.w", f"must equal devices.{first}.w, because they share one diffusion")
    for key in ("kick_capacitor", "gate_capacitor"):
        try:
            fringe.validate(coupling_design(design, key))
        except DesignError as error:
            raise DesignError(path, f"{key}.{error.key}", error.problem) from None


def template_devices(design):
    """Template values of every device, with the nets of its terminals."""
    found = {}
    for name, (kind, drain, gate, source, body) in DEVICES.items():
        values = spice.device(kind, **design["devices"][name])
        found[name] = {**values, "drain": drain, "gate": gate, "source": source, "body": body}
    return found


def netlist(design):
    net = {name: name for name in PORTS + INNER}
    return spice.render("bootstrapped_switch.spice.j2", cell=design["cell"], ports=PORTS, net=net, devices=template_devices(design))


def cell_name(design):
    """A name that carries every size, so that two sizes never share a cell.

    The sizes of fourteen devices and two capacitors written out make a name of some 200
    characters, on which Magic's getcell crashes, so the name carries a digest of them.
    """
    devices = design["devices"]
    sizes = "_".join(f"{r.nm(devices[name]['w'])}x{r.nm(devices[name]['l'])}" for name in DEVICES)
    couplings = "_".join(fringe.cell_name(fringe.geometry(coupling_design(design, key))) for key in ("kick_capacitor", "gate_capacitor"))
    return "bootstrap_" + hashlib.sha1(f"{sizes}_{couplings}".encode()).hexdigest()[:12]


# layout: a vdd tap rail at the bottom, the control devices over it (pfets in the vdd well under the
# gap, nfets over it), a substrate rail, the boosted devices (nfets under the gap, pfets in the boost
# well over it) and the boost tap rail. The boost capacitor and the two coupling capacitors stand to
# the right. met3 carries the nets across the cell; pins are met2 pads on the bottom edge, but for top,
# whose pad is on the top edge.

CLEARANCE = 300  # diffusion to a tap rail
PITCH = 460  # met2 tracks of the pins
OFFSET = 230
LINE = wires.WIDTH["m3"]
LINE_PITCH = LINE + r.M3_SPACE
SIDE_GAP = 1500  # devices to the capacitors on the right
CAP_GAP = 800  # between the capacitors
REACH = 900  # a coupling capacitor's met4 exit past its side, far enough for a via3 clear of its frame
PIN_DROP = 900  # pins below the vdd rail


def control_columns(devices):
    """Inverters of sample, kick and sampleb, the lower plate's clear device and the protecting nfet at the right end."""
    length = {name: r.nm(device["l"]) for name, device in devices.items()}
    columns = [
        Strip(n=(None, "base")),
        Gate("kick", length["base_clear"], 0),
        Strip(n=("vss", "vss"), p=(None, "vdd")),
        Gate("sample", length["kick_n"], 1),
        Strip(n=("kick", "kickb"), p=("kick", "kickb")),
        Gate("kick", length["kickb_n"], 0),
        Strip(n=("vss", "vss"), p=("vdd", "vdd")),
        Gate("sampleb", length["pull_n"], 1),
        Strip(n=("pull", "pull"), p=("pull", None)),
        Gate("vdd", length["protect"], 0),
        Strip(n=("gate", None)),
    ]
    width = {name: r.nm(device["w"]) for name, device in devices.items()}
    return columns, {"n": [width["base_clear"], width["kickb_n"]], "p": [width["kick_p"], width["kickb_p"]]}


def boosted_columns(devices):
    """Main switch, input device, precharge device and the latch of gate and pgate."""
    length = {name: r.nm(device["l"]) for name, device in devices.items()}
    columns = [
        Strip(n=(None, "top"), p=(None, "boost")),
        Gate("gate", length["main"], 0, join=True),
        Strip(n=("vin", "vin"), p=("vdd", None)),
        Gate("gate", length["input"], 0),
        Strip(n=("base", "gate"), p=(None, "gate")),
        Gate("pgate", length["gate_down"], 1),
        Strip(n=("base", "pgate"), p=("boost", "boost")),
        Gate("gate", length["pgate_down"], 0),
        Strip(n=("base", None), p=("pgate", None)),
    ]
    width = {name: r.nm(device["w"]) for name, device in devices.items()}
    return columns, {"n": [width["main"], width["gate_down"], width["pgate_down"]], "p": [width["precharge"], width["gate_up"]]}


def capacitor_columns(devices):
    device = devices["capacitor"]
    columns = [Strip(n=(None, "base")), Gate("boost", r.nm(device["l"]), 0), Strip(n=("base", None))]
    return columns, {"n": r.nm(device["w"]), "p": r.nm(device["w"])}


def centre(rect):
    return (rect.left + rect.right) // 2, (rect.bottom + rect.top) // 2


def on_track(value):
    """The track coordinate nearest to value."""
    return OFFSET + PITCH * round((value - OFFSET) / PITCH)


def via2_stack(cell, x, y):
    wires.via1(cell, x, y)
    cell.paint("m2", wires.centred(x, y, r.VIA2, r.VIA2 + 2 * r.VIA2_M2_END))
    wires.via2(cell, x, y)


class Placed:
    """A cmos block painted into the cell at an offset, with its contacts and pads in cell coordinates."""

    def __init__(self, cell, block, dx, dy):
        self.block, self.dx, self.dy = block, dx, dy
        for layer, rect in block.cell.shapes:
            cell.paint(layer, rect.moved(dx, dy))

    def contact(self, net, side, index=0):
        return [rect.moved(self.dx, self.dy) for found, rect in self.block.contacts[net] if found == side][index]

    def pad(self, net, index=0):
        return self.block.pads[net][index].moved(self.dx, self.dy)

    @property
    def left(self):
        return self.block.left + self.dx

    @property
    def right(self):
        return self.block.right + self.dx


def tap_column(cell, x, bottom, top):
    """A vertical substrate tap strip with its li1, centred on x."""
    width = cmos.RAIL
    cell.paint("psd", Rect(x - width // 2, bottom, x - width // 2 + width, top))
    cut = Rect(x - r.CONTACT // 2, bottom + r.TAP_CONTACT_ENCLOSURE_END, x - r.CONTACT // 2 + r.CONTACT, top - r.TAP_CONTACT_ENCLOSURE_END)
    cell.paint("psc", cut)
    cell.paint("li", Rect(cut.left, cut.bottom - r.LI_CONTACT_ENCLOSURE_END, cut.right, cut.top + r.LI_CONTACT_ENCLOSURE_END))
    return cut


def draw(design):
    """The switch as its own cell, with a met2 pad on a 0.46 um track for each port: top on the top edge, the others on the bottom edge."""
    devices = design["devices"]
    cell = Cell(cell_name(design))
    control_cols, control_widths = control_columns(devices)
    boosted_cols, boosted_widths = boosted_columns(devices)
    capacitor_cols, capacitor_widths = capacitor_columns(devices)
    control_block = cmos.draw("control", control_cols, control_widths, n_below=False)
    boosted_block = cmos.draw("boosted", boosted_cols, boosted_widths, n_below=True)
    capacitor_block = cmos.draw("capacitor", capacitor_cols, capacitor_widths, n_below=True)
    rail = cmos.RAIL

    # rows from the bottom: vdd rail, control block, substrate rail, boosted block, boost rail
    vdd_rail = 0
    control_y = vdd_rail + rail + CLEARANCE + max(control_widths["p"])
    vss_rail = control_y + cmos.GAP + max(control_widths["n"]) + CLEARANCE
    boosted_y = vss_rail + rail + CLEARANCE + max(boosted_widths["n"])
    boost_rail = boosted_y + cmos.GAP + max(boosted_widths["p"]) + CLEARANCE
    control = Placed(cell, control_block, 0, control_y)
    boosted = Placed(cell, boosted_block, 0, boosted_y)

    # the protecting nfet's gate leaves the control block to the right, down to the vdd rail
    tie_x = control.right + r.DIFF_SPACE + 2 * r.VIA1
    left = min(control.left, boosted.left) - rail
    right = max(boosted.right, tie_x + r.VIA1) + rail
    vdd_cut = cmos.tap_rail(cell, "ntap", left, right, vdd_rail)
    vss_cut = cmos.tap_rail(cell, "ptap", left, right, vss_rail)
    boost_cut = cmos.tap_rail(cell, "ntap", left, right, boost_rail)
    cell.paint("nwell", Rect(left - r.NWELL_NTAP_ENCLOSURE, vdd_rail - r.NWELL_NTAP_ENCLOSURE, right + r.NWELL_NTAP_ENCLOSURE, control_y + r.NWELL_PDIFF_ENCLOSURE))
    cell.paint("nwell", Rect(left - r.NWELL_NTAP_ENCLOSURE, boosted_y + cmos.GAP - r.NWELL_PDIFF_ENCLOSURE, right + r.NWELL_NTAP_ENCLOSURE, boost_rail + rail + r.NWELL_NTAP_ENCLOSURE))
    rail_y = {"vdd": vdd_rail + rail // 2, "vss": vss_rail + rail // 2, "boost": boost_rail + rail // 2}

    # boost capacitor right of the rails, with a substrate tap column joined to the substrate rail
    tap_x = right + r.DIFF_SPACE + rail
    capacitor_x = tap_x + rail // 2 + CLEARANCE - capacitor_block.left
    # the boost capacitor's island is centred on the substrate rail, where the lower plate's line crosses its contacts
    capacitor_y = max(vdd_rail + rail + CLEARANCE + capacitor_widths["n"], r.snap(rail_y["vss"] + capacitor_widths["n"] / 2))
    capacitor = Placed(cell, capacitor_block, capacitor_x, capacitor_y)
    tap_top = capacitor_y + cmos.GAP
    tap_column(cell, tap_x, vdd_rail, tap_top)
    cell.paint("psd", Rect(right, vss_rail, tap_x, vss_rail + rail))
    cell.paint("li", Rect(vss_cut.right, vss_cut.bottom, tap_x, vss_cut.top))

    # supplies of the control block, and of the boosted block's pfets
    for rect in (control.contact("vss", "n", 0), control.contact("vss", "n", 1)):
        cmos.li_to(cell, rect, vss_cut.bottom)
    for rect in (control.contact("vdd", "p", 0), control.contact("vdd", "p", 1)):
        cmos.li_to(cell, rect, vdd_cut.top)
    for index in (0, 1):
        cmos.li_to(cell, boosted.contact("boost", "p", index), boost_cut.bottom)
    tie_pad = control.pad("vdd")
    cmos.pad_line(cell, tie_pad, tie_x, 0)
    tie_y = centre(tie_pad)[1]
    wires.vertical(cell, "m1", tie_x, tie_y, rail_y["vdd"])
    wires.mcon(cell, tie_x, rail_y["vdd"])

    # control block columns: kick, pull, and the gate of the main switch at the right end
    kick_n, kick_p = control.contact("kick", "n"), control.contact("kick", "p")
    kick_x = centre(kick_n)[0]
    for rect in (kick_n, kick_p):
        cmos.cover(cell, rect)
    wires.vertical(cell, "m1", kick_x, centre(kick_p)[1], centre(kick_n)[1])
    for index in (0, 1):
        kick_y = cmos.pad_line(cell, control.pad("kick", index), kick_x, 0)
    kickb_n, kickb_p = control.contact("kickb", "n"), control.contact("kickb", "p")
    kickb_x = centre(kickb_n)[0]
    for rect in (kickb_n, kickb_p):
        cmos.cover(cell, rect)
    wires.vertical(cell, "m1", kickb_x, centre(kickb_p)[1], centre(kickb_n)[1])
    pull_n, pull_p = control.contact("pull", "n"), control.contact("pull", "p")
    for rect in (pull_n, pull_p):
        cmos.cover(cell, rect)
    pull_column = wires.vertical(cell, "m1", centre(pull_n)[0], centre(pull_p)[1], centre(pull_n)[1])
    base_low = control.contact("base", "n")
    gate_low = control.contact("gate", "n")
    for rect in (base_low, gate_low):
        cmos.cover(cell, rect)

    # boosted block columns: top, vin and vdd at the precharge device, gate and pgate
    top_n = boosted.contact("top", "n")
    cmos.cover(cell, top_n)
    vin_n, vdd_p = boosted.contact("vin", "n"), boosted.contact("vdd", "p")
    cmos.cover(cell, vin_n)
    cmos.cover(cell, vdd_p)
    gate_n, gate_p = boosted.contact("gate", "n"), boosted.contact("gate", "p")
    pgate_n, pgate_p = boosted.contact("pgate", "n"), boosted.contact("pgate", "p")
    for rect in (gate_n, gate_p, pgate_n, pgate_p):
        cmos.cover(cell, rect)
    gate_x, pgate_x = centre(gate_n)[0], centre(pgate_n)[0]
    wires.vertical(cell, "m1", gate_x, centre(gate_n)[1], centre(gate_p)[1])
    for gate_pad in boosted.block.pads["gate"]:
        gate_y = cmos.pad_line(cell, gate_pad.moved(0, boosted_y), gate_x, 0)
    pgate_y = cmos.pad_line(cell, boosted.pad("pgate"), pgate_x, 0)

    # pgate's nfet and pfet contacts stand in different strips; met1 joins them in the gap
    wires.vertical(cell, "m1", pgate_x, centre(pgate_n)[1], pgate_y)
    wires.horizontal(cell, "m1", pgate_y, pgate_x, centre(pgate_p)[0])
    wires.vertical(cell, "m1", centre(pgate_p)[0], pgate_y, centre(pgate_p)[1])
    base_high = [boosted.contact("base", "n", index) for index in (0, 1, 2)]
    for rect in base_high:
        cmos.cover(cell, rect)

    # lower plate: the three boosted contacts joined on met1 under their islands, then a met3 line over the
    # substrate rail from the control block to the boost capacitor's contacts
    base_y = rail_y["vss"]
    join_y = min(rect.bottom for rect in base_high) - r.M1_SPACE - r.VIA1
    base_x = centre(base_high[0])[0]
    for rect in base_high:
        wires.vertical(cell, "m1", centre(rect)[0], centre(rect)[1], join_y)
    wires.horizontal(cell, "m1", join_y, base_x, max(centre(rect)[0] for rect in base_high))
    wires.vertical(cell, "m1", base_x, join_y, base_y)
    base_xs = [centre(base_low)[0], base_x]
    wires.vertical(cell, "m1", base_xs[0], centre(base_low)[1], base_y)
    for index in (0, 1):
        rect = capacitor.contact("base", "n", index)
        cmos.cover(cell, rect)
        base_xs.append(centre(rect)[0])
    for x in base_xs:
        via2_stack(cell, x, base_y)
    base_line = wires.horizontal(cell, "m3", base_y, min(base_xs), max(base_xs))

    # coupling capacitors right of the boost capacitor: kick's, then the gate's, each placed so that its
    # top plate leaves on met4 at the height of its met3 line
    lines = {"gate": gate_y, "pgate": pgate_y + LINE_PITCH}
    shapes = {key: fringe.geometry(coupling_design(design, key)) for key in ("kick_capacitor", "gate_capacitor")}
    places = {}
    x = capacitor.right + CAP_GAP + REACH
    for key, net in (("kick_capacitor", "pgate"), ("gate_capacitor", "gate")):
        shape = shapes[key]
        via_y = centre(fringe.top_via(shape))[1]
        y = r.snap(lines[net] - via_y)
        cell.place(fringe.draw(shape), x, y)
        stub, _ = fringe.exits(cell, shape, x, y, "left", "none", REACH)
        places[key] = (x, y, shape, stub)
        x += shape.outline_width + CAP_GAP + REACH

    # gate: the control block's contact up on met2 to the boosted block's gate column, and on to the
    # gate capacitor, on met3 to the kick capacitor and over it on met4
    gate_low_x = centre(gate_low)[0]
    wires.via1(cell, gate_low_x, centre(gate_low)[1])
    wires.vertical(cell, "m2", gate_low_x, centre(gate_low)[1], gate_y)
    wires.via1(cell, gate_x, gate_y)
    probes = {"gate": ("m2", wires.horizontal(cell, "m2", gate_y, gate_x, gate_low_x))}
    wires.via2(cell, gate_low_x, gate_y)
    kick_stub = places["kick_capacitor"][3]
    gate_stub = places["gate_capacitor"][3]
    turn = kick_stub.left - r.M3_SPACE - fringe.VIA3_PAD
    wires.horizontal(cell, "m3", gate_y, gate_low_x, turn)
    fringe.via3(cell, turn, gate_y)
    cell.paint("m4", Rect(turn - fringe.VIA3 // 2, gate_stub.bottom, gate_stub.left + fringe.VIA3, gate_stub.top))

    # pgate: on met3 from its column to the kick capacitor's met4
    pgate_line = lines["pgate"]
    pgate_x = centre(pgate_p)[0]
    wires.vertical(cell, "m1", pgate_x, centre(pgate_p)[1], pgate_line)
    via2_stack(cell, pgate_x, pgate_line)
    pgate_turn = kick_stub.left + fringe.VIA3 // 2 + fringe.VIA3_M4_ENCLOSURE
    fringe.via3(cell, pgate_turn, pgate_line)
    probes["pgate"] = ("m3", wires.horizontal(cell, "m3", pgate_line, pgate_x, pgate_turn))

    # kick: on met3 under the coupling capacitors to the kick capacitor's frame, which is its bottom plate
    kick_line = kick_y
    via2_stack(cell, kick_x, kick_line)
    kick_place = places["kick_capacitor"]
    frame_x = kick_place[0] + kick_place[2].dx + fringe.FRAME // 2
    frame_bottom = kick_place[1] + kick_place[2].dy
    probes["base"] = ("m3", base_line)
    probes["kick"] = ("m3", wires.horizontal(cell, "m3", kick_line, kick_x, frame_x))
    wires.vertical(cell, "m3", frame_x, kick_line, frame_bottom + fringe.FRAME // 2)

    # kickb: on met3 under kick's line to the right side of the gate capacitor's frame
    kickb_line = kick_line - LINE_PITCH - r.M3_SPACE
    via2_stack(cell, kickb_x, kickb_line)
    gate_place = places["gate_capacitor"]
    frame_x = gate_place[0] + gate_place[2].dx + gate_place[2].plate_width - fringe.FRAME // 2
    frame_bottom = gate_place[1] + gate_place[2].dy
    probes["kickb"] = ("m3", wires.horizontal(cell, "m3", kickb_line, kickb_x, frame_x))
    wires.vertical(cell, "m3", frame_x, kickb_line, frame_bottom + fringe.FRAME // 2)

    # pins on the bottom edge
    pin_y = vdd_rail - PIN_DROP
    pins = {}

    # sample: its pad's li1 runs left out of the control block, down on met2
    sample_x = on_track(left - r.VIA2)
    sample_y = cmos.pad_line(cell, control.pad("sample"), sample_x, 0)
    wires.via1(cell, sample_x, sample_y)
    wires.vertical(cell, "m2", sample_x, sample_y, pin_y)
    pins["sample"] = sample_x

    # sampleb: its pad's li1 runs right out of the control block, past the protecting nfet's tie
    sampleb_x = on_track(tie_x + r.VIA1 + r.M2_SPACE + r.VIA2)
    sampleb_y = cmos.pad_line(cell, control.pad("sampleb"), sampleb_x, 0)
    wires.via1(cell, sampleb_x, sampleb_y)
    wires.vertical(cell, "m2", sampleb_x, sampleb_y, pin_y)
    pins["sampleb"] = sampleb_x

    # vin: down from its contact under the boosted block, left on met2 and down past the control block
    vin_x = on_track(sample_x - PITCH)
    vin_turn = min(rect.bottom for rect in (vin_n, top_n)) - r.M2_SPACE - r.VIA2
    wires.vertical(cell, "m1", centre(vin_n)[0], centre(vin_n)[1], vin_turn)
    wires.via1(cell, centre(vin_n)[0], vin_turn)
    wires.horizontal(cell, "m2", vin_turn, vin_x, centre(vin_n)[0])
    wires.vertical(cell, "m2", vin_x, vin_turn, pin_y)
    pins["vin"] = vin_x

    # vdd: the precharge device up over the boost rail, along the top, down the left side on met3 to the
    # vdd rail
    supply_x = on_track(vin_x - PITCH)
    supply_y = boost_rail + rail + r.M3_SPACE + LINE
    wires.vertical(cell, "m1", centre(vdd_p)[0], centre(vdd_p)[1], supply_y)
    via2_stack(cell, centre(vdd_p)[0], supply_y)
    wires.horizontal(cell, "m3", supply_y, supply_x, centre(vdd_p)[0])
    wires.vertical(cell, "m3", supply_x, supply_y, pin_y)
    rail_x = left + r.TAP_CONTACT_ENCLOSURE_END + r.MCON // 2
    wires.mcon(cell, rail_x, rail_y["vdd"])
    wires.horizontal(cell, "m1", rail_y["vdd"], supply_x, rail_x)
    via2_stack(cell, supply_x, rail_y["vdd"])
    wires.via2(cell, supply_x, pin_y)
    pins["vdd"] = supply_x

    # vss: the boost capacitor's tap column, at its foot
    vss_x = on_track(tap_x)
    wires.mcon(cell, tap_x, rail_y["vdd"])
    wires.horizontal(cell, "m1", rail_y["vdd"], tap_x, vss_x)
    wires.via1(cell, vss_x, rail_y["vdd"])
    wires.vertical(cell, "m2", vss_x, rail_y["vdd"], pin_y)
    pins["vss"] = vss_x

    # boost capacitor's gate: up on met1, left on met2 over the boost rail's end
    (boost_pad,) = capacitor.block.pads["boost"]
    boost_pad = boost_pad.moved(capacitor_x, capacitor_y)
    boost_x, boost_pad_y = centre(boost_pad)
    cmos.pad_line(cell, boost_pad, boost_x, 0)
    boost_line = rail_y["boost"]
    wires.vertical(cell, "m1", boost_x, boost_pad_y, boost_line)
    wires.via1(cell, boost_x, boost_line)
    boost_rail_x = right - r.TAP_CONTACT_ENCLOSURE_END - r.MCON // 2
    wires.mcon(cell, boost_rail_x, boost_line)
    wires.via1(cell, boost_rail_x, boost_line)
    probes["boost"] = ("m2", wires.horizontal(cell, "m2", boost_line, boost_rail_x, boost_x))

    # top: up from the main switch to the top edge
    top_x = centre(top_n)[0]
    top_pin_x = on_track(top_x)
    top_pin_y = supply_y + LINE_PITCH
    wires.vertical(cell, "m1", top_x, centre(top_n)[1], top_pin_y)
    wires.via1(cell, top_x, top_pin_y)
    wires.horizontal(cell, "m2", top_pin_y, top_x, top_pin_x)
    pins["top"] = top_pin_x

    for terminal in PORTS:
        x = pins[terminal]
        y = top_pin_y if terminal == "top" else pin_y
        side = "up" if terminal == "top" else "down"
        pin_pad(cell, x, y, side)
        cell.pins.append(Pin(terminal, x, y, side))
    probes["pull"] = ("m1", pull_column)
    box = cell.bbox()
    cell.extent = Rect(box.left, pin_y - PAD["down"][1], box.right, top_pin_y + PAD["up"][1])
    return cell, probes


def layout(design, out):
    """The test instance: the switch with each port labelled on its met2 pad and each inner net labelled, for the benches."""
    switch, probes = draw(design)
    top = Cell(design["cell"])
    top.place(switch, 0, 0)
    for pin in switch.pins:
        shape = pin_pad(top, pin.x, pin.y, pin.side)
        top.label(pin.terminal, "m2", shape, port=PORTS.index(pin.terminal) + 1)
    for net, (layer, rect) in probes.items():
        top.label(net, layer, rect)
    for kind in ("nfet", "pfet"):
        diffpair.check_taps(top, kind)
    return magic_script(top, f"{out}/gds/{design['cell']}.gds", f"{out}/lef/{design['cell']}.lef")


PAD = {"down": (wires.WIDTH["m2"] // 2, wires.REACH["m2"]), "up": (wires.REACH["m2"], wires.REACH["m1"])}


def pin_pad(cell, x, y, side):
    half_width, half_height = PAD[side]
    return cell.paint("m2", Rect(x - half_width, y - half_height, x + half_width, y + half_height))
