"""Split capacitive DAC: one common-centroid array a side, its bottom-plate drivers, sampling switch and lsb-side reset."""

from pathlib import Path

from dufpal import cmos, spice, wires
from dufpal import design as descriptions
from dufpal import rules as r
from dufpal.design import DesignError, Integer, Number, Text
from dufpal.geometry import Cell, Rect, magic_script
from dufpal.primitives import bootstrapped_switch, capacitor_array, fringe

SIDES = ("p", "n")

DEVICE = {"w": Number(0.42, 50.0), "l": Number(0.15, 10.0), "fingers": Integer(1, 16)}

KINDS = {"reset": "nfet", "driver_n": "nfet", "driver_p": "pfet"}

SCHEMA = {
    "array": {key: rule for key, rule in capacitor_array.SCHEMA.items()},
    "switch": Text(),
    "devices": {name: DEVICE for name in KINDS},
}


def array_design(design):
    """The description of one side's array, as the array generator reads it."""
    return {**design["array"], "cell": f"{design['cell']}_array", "path": design["path"]}


def lines(design):
    """Bit lines of one side, in the order of the array's ports."""
    return [net for net in capacitor_array.ports(array_design(design)) if net in design["array"]["groups"]]


def ports(design):
    bits = lines(design)
    return (
        ["vinp", "vinn", "topp", "topn", "sample", "sampleb", "reset"]
        + [line + side for side in SIDES for line in bits]
        + ["vdd", "vss"]
    )


def centroid_groups(design):
    """One centroid check a side, on that side's array in the top cell.

    Each side's bit lines and lsb-side node carry labels with the side's suffix
    in the top cell (e1n_plate, lsbn), which name the nets that the array's own
    labels (e1, lsb) name on both sides at once. The window spans the array's
    columns and rows of slots where the layout places it.
    """
    array = array_design(design)
    plan = capacitor_array.Plan(array)
    spec = capacitor_array.centroid_groups(array)
    inner, outer = HALF_GAP, HALF_GAP + plan.width
    windows = {"n": (inner, 0, outer, plan.height), "p": (-outer, 0, -inner, plan.height)}
    checks = []
    for side in SIDES:
        groups = [array_net(net, side) for net in spec["groups"]]
        checks.append({**spec, "name": f"{side} side", "groups": groups, "window": windows[side]})
    return checks


def switch_design(design):
    """The sampling switch's description, which the split DAC names, read from the folder of its own description."""
    path = Path(design["path"]).parent / f"{design['switch']}.yaml"
    try:
        return descriptions.load(path, {"bootstrapped_switch": bootstrapped_switch})
    except DesignError as error:
        raise DesignError(design["path"], "switch", f"names a description that can't be used ({error})") from None


def validate(design):
    switch_design(design)
    array = array_design(design)
    try:
        capacitor_array.validate(array)
    except DesignError as error:
        raise DesignError(design["path"], "array", error.problem) from None
    used = {group["top"] for group in array["groups"].values()} | {group.get("bottom") for group in array["groups"].values()}
    if not {"top", "lsb"} <= used:
        raise DesignError(design["path"], "array.groups", "a split array needs groups on both the top and the lsb net")


def switch_nets(side):
    """The split DAC's nets of one side's switch, by the switch's own names."""
    nets = {name: name for name in ("sample", "sampleb", "vdd", "vss")}
    nets.update({"vin": "vin" + side, "top": "top" + side})
    nets.update({name: name + side for name in bootstrapped_switch.INNER})
    return nets


def netlist(design):
    devices = {name: spice.device(kind, **design["devices"][name]) for name, kind in KINDS.items()}
    switch = bootstrapped_switch.template_devices(switch_design(design))
    nets = {side: switch_nets(side) for side in SIDES}
    return spice.render("split_dac.spice.j2", cell=design["cell"], ports=ports(design), sides=SIDES, lines=lines(design), devices=devices, switch=switch, nets=nets)


# layout: the n side's array lies right of the axis and the p side's array is its mirror image. Under each
# array's bus run its bit-line drivers, whose outputs climb on met2 to the bus between the array's track
# channels; the lsb-side reset devices sit at the axis in the drivers' row, and the sampling switches above
# the arrays. The axis carries the reset line down to its port and a vdd line on met3 up to the switches.

HALF_GAP = 2000  # from the axis to each array's inner edge
RESET_X = 1000  # centre of the n side's reset device
RISER = wires.WIDTH["m2"]
RISER_PITCH = 950  # the drivers' pitch: an island, its ends and the diffusion spacing
DRIVER_HALF = 340  # half the diffusion of one driver
CONTACT_OFFSET = 215  # from a driver's gate to the centre of its contacts
OUTPUT_VIA = 850  # height of a driver output's via1 in the gap
RESET_VIA = 650  # height of the lsb-side via1 over the reset device
RAIL_CLEARANCE = 300  # diffusion to a tap rail
BUS_CLEARANCE = 500  # driver row to the lowest bus line
PORT_DROP = 500  # input lines below the substrate rail


def free_zones(plan):
    """x ranges (array coordinates) where a met2 riser's centre keeps clear of the array's track channels."""
    margin = RISER // 2 + r.M2_SPACE
    first = capacitor_array.SHIELD_CLEARANCE + capacitor_array.TRACK // 2 - r.VIA2 // 2
    last = capacitor_array.SHIELD_CLEARANCE + (plan.lanes - 1) * capacitor_array.TRACK + capacitor_array.TRACK // 2 + r.VIA2 // 2
    zones = [(margin, plan.pitch_x + first - margin)]
    for column in range(1, plan.columns):
        zones.append((column * plan.pitch_x + last + margin, (column + 1) * plan.pitch_x + first - margin))
    return zones


def riser_places(plan, count, start):
    """Centres (array coordinates) of count risers at least RISER_PITCH apart, from start on, each in a free zone."""
    places = []
    x = start
    for low, high in free_zones(plan):
        x = max(x, low)
        while x <= high and len(places) < count:
            places.append(x)
            x += RISER_PITCH
        if len(places) == count:
            return places
    raise ValueError(f"only {len(places)} of {count} risers fit beside the array's channels")


def inverter(length, widths):
    columns = [
        cmos.Strip(n=(None, "vss"), p=(None, "vdd")),
        cmos.Gate("in", length, 0),
        cmos.Strip(n=("out", None), p=("out", None)),
    ]
    return cmos.draw("driver", columns, widths, n_below=True)


def reset_device(length, width):
    columns = [cmos.Strip(n=(None, "vss")), cmos.Gate("reset", length, 0), cmos.Strip(n=("lsb", None))]
    return cmos.draw("reset", columns, {"n": width, "p": width}, n_below=True)


def contact(block, net, side):
    (found,) = [rect for found_side, rect in block.contacts[net] if found_side == side]
    return found


LINE = fringe.VIA3 + 2 * fringe.VIA3_M4_ENCLOSURE + 10  # met4 wide enough for a via3


class Half:
    """Shapes and labels of the n side, right of the axis; the p side is drawn as their mirror image."""

    def __init__(self):
        self.cell = Cell("half")
        self.labels = []

    def paint(self, layer, rect):
        return self.cell.paint(layer, rect)

    def label(self, net, layer, rect, both=True):
        """A label on the n side's net, and on the p side's mirror image when both is set."""
        self.labels.append((net, layer, rect, both))


def array_net(net, side):
    """The top cell's name of a net of one side's array: its top or lsb net, or the bottom plate of a group."""
    return net + side if net in capacitor_array.TOP_NETS else f"{net}{side}_plate"


def side_name(net, side):
    """The p side's name of an n side's net (lsbn, e1n_plate, vinn -> lsbp, e1p_plate, vinp)."""
    if net.endswith("_plate"):
        return net[: -len("n_plate")] + side + "_plate"
    return net[:-1] + side


def drivers(half, design, frame):
    """The n side's drivers with their risers to the bus, its reset device, the rails and the port lines."""
    devices = design["devices"]
    widths = {"n": r.nm(devices["driver_n"]["w"]), "p": r.nm(devices["driver_p"]["w"])}
    block = inverter(r.nm(devices["driver_n"]["l"]), widths)
    reset = reset_device(r.nm(devices["reset"]["l"]), r.nm(devices["reset"]["w"]))
    cell = half.cell
    rail = cmos.RAIL
    n_width, p_width = widths["n"], widths["p"]
    bus_bottom = min(line.bottom for line in frame.bus.values())
    row_y = bus_bottom - BUS_CLEARANCE - (cmos.GAP + p_width + RAIL_CLEARANCE + rail)
    low_rail = row_y - max(n_width, r.nm(devices["reset"]["w"])) - RAIL_CLEARANCE - rail
    high_rail = row_y + cmos.GAP + p_width + RAIL_CLEARANCE
    port_y = low_rail - PORT_DROP

    def paint_block(drawn, dx):
        for layer, rect in drawn.cell.shapes:
            cell.paint(layer, rect.moved(dx, row_y))

    def at(rect, dx):
        return rect.moved(dx, row_y)

    # reset device: vss inward, the lsb-side node outward, its gate joined across the axis
    paint_block(reset, RESET_X)
    (pad,) = reset.pads["reset"]
    pad = at(pad, RESET_X)
    cell.paint("li", Rect(0, pad.bottom, pad.right + r.LI_CONTACT_ENCLOSURE_END, pad.top))
    reset_y = (pad.bottom + pad.top) // 2
    rail_top = low_rail + rail - r.TAP_CONTACT_ENCLOSURE_END
    cmos.li_to(cell, at(contact(reset, "vss", "n"), RESET_X), rail_top)
    lsb = at(contact(reset, "lsb", "n"), RESET_X)
    cmos.cover(cell, lsb)
    lsb_x = (lsb.left + lsb.right) // 2
    wires.vertical(cell, "m1", lsb_x, lsb.bottom + r.CONTACT // 2, row_y + RESET_VIA)
    wires.via1(cell, lsb_x, row_y + RESET_VIA)
    join = frame.joins["lsb"].moved(HALF_GAP, 0)
    join_y = (join.bottom + join.top) // 2
    riser = wires.vertical(cell, "m2", lsb_x, row_y + RESET_VIA, join_y)
    wires.via2(cell, lsb_x, join_y)
    fringe.via3(cell, lsb_x, join_y)
    cell.paint("m4", Rect(lsb_x - fringe.VIA3 // 2, join.bottom, join.right, join.top))
    half.label("lsbn", "m2", riser)

    # drivers, one per bit line, each output at a place clear of the array's channels
    bits = lines(design)
    first = reset.right + RESET_X + r.DIFF_SPACE + DRIVER_HALF + CONTACT_OFFSET - HALF_GAP
    places = riser_places(frame.plan, len(bits) + 1, first)
    for line, place in zip(bits, places):
        out_x = HALF_GAP + place
        centre = out_x - CONTACT_OFFSET
        paint_block(block, centre)
        ncontact, pcontact = at(contact(block, "out", "n"), centre), at(contact(block, "out", "p"), centre)
        cmos.cover(cell, ncontact)
        cmos.cover(cell, pcontact)
        wires.vertical(cell, "m1", out_x, ncontact.bottom + r.CONTACT // 2, pcontact.top - r.CONTACT // 2)
        wires.via1(cell, out_x, row_y + OUTPUT_VIA)
        bus = frame.bus[line].moved(HALF_GAP, 0)
        if out_x + RISER // 2 > bus.right:
            raise ValueError(f"the bus line of {line} ends before its driver's riser")
        bus_y = (bus.bottom + bus.top) // 2
        wires.vertical(cell, "m2", out_x, row_y + OUTPUT_VIA, bus_y)
        wires.via2(cell, out_x, bus_y)
        half.label(line + "n_plate", "m3", Rect(bus.left, bus.bottom, bus.left + capacitor_array.BUS_WIDTH, bus.top))

        cmos.li_to(cell, at(contact(block, "vss", "n"), centre), rail_top)
        cmos.li_to(cell, at(contact(block, "vdd", "p"), centre), high_rail + r.TAP_CONTACT_ENCLOSURE_END)
        (gate,) = block.pads["in"]
        in_x = centre - CONTACT_OFFSET
        in_y = cmos.pad_line(cell, at(gate, centre), in_x, 0)
        wires.via1(cell, in_x, in_y)
        port = wires.vertical(cell, "m2", in_x, in_y, port_y)
        half.label(line + "n", "m2", Rect(port.left, port.bottom, port.right, port.bottom + RISER))

    # the n-well over the pfets, to beyond the last driver; the rails across both sides are drawn with the axis
    right = HALF_GAP + places[-2] - CONTACT_OFFSET + DRIVER_HALF + RAIL_CLEARANCE
    vss_x = HALF_GAP + places[-1]
    edge = max(right, vss_x + r.VIA1)
    cell.paint("nwell", Rect(0, row_y + cmos.GAP - r.NWELL_PDIFF_ENCLOSURE, edge + r.NWELL_NTAP_ENCLOSURE, high_rail + rail + r.NWELL_NTAP_ENCLOSURE))

    # substrate rail up to the array's vss floor, in the place after the last driver
    floor = frame.floor.moved(HALF_GAP, 0)
    rail_y = low_rail + rail // 2
    wires.mcon(cell, vss_x, rail_y)
    wires.via1(cell, vss_x, rail_y)
    floor_y = (floor.bottom + floor.top) // 2
    vss_riser = wires.vertical(cell, "m2", vss_x, rail_y, floor_y)
    wires.via2(cell, vss_x, floor_y)
    return {"reset_y": reset_y, "port_y": port_y, "low_rail": low_rail, "high_rail": high_rail, "rail": rail, "edge": edge, "vss": vss_riser}


LINE_PITCH = capacitor_array.BUS_PITCH
SWITCH_X = 6500  # the switch's origin, clear of the axis and with its vss pad over the array's vss line
STACK_RISE = 700  # the top plate's vias above the switch, clear of its met2 tracks
VIN_STUB = 1500  # input line beyond the switch's pad


def switches(half, design, frame):
    """The n side's bootstrapped switch above the array: sample, sampleb, vdd and the input on met3 lines under
    it, the top plate on met4 from its pad down to the array's top join, vss down to the array's vss line."""
    switch, probes = bootstrapped_switch.draw(switch_design(design))
    join = frame.joins["top"].moved(HALF_GAP, 0)
    vss = frame.vss.moved(HALF_GAP, 0)
    width = capacitor_array.BUS_WIDTH
    rows = {"sample": join.top + r.M3_SPACE + width // 2}
    for below, row in (("sample", "sampleb"), ("sampleb", "vdd"), ("vdd", "vin")):
        rows[row] = rows[below] + LINE_PITCH
    pins = {pin.terminal: pin for pin in switch.pins}
    y = rows["vin"] + LINE_PITCH - pins["vin"].y
    half.cell.place(switch, SWITCH_X, y)
    for net, (layer, rect) in probes.items():
        half.label(net + "n", layer, rect.moved(SWITCH_X, y))

    def place(terminal):
        pin = pins[terminal]
        return SWITCH_X + pin.x, y + pin.y

    # bottom pads down to their lines, vss to the array's vss line
    ends = {}
    for terminal in ("sample", "sampleb", "vdd", "vin"):
        x, pad_y = place(terminal)
        wires.vertical(half.cell, "m2", x, pad_y, rows[terminal])
        wires.via2(half.cell, x, rows[terminal])
        ends[terminal] = x
    x, pad_y = place("vss")
    if x - wires.WIDTH["m2"] // 2 < vss.left:
        raise ValueError("the switch's vss pad lies beside the array's vss line")
    vss_y = (vss.bottom + vss.top) // 2
    wires.vertical(half.cell, "m2", x, pad_y, vss_y)
    wires.via2(half.cell, x, vss_y)
    vin = wires.horizontal(half.cell, "m3", rows["vin"], ends["vin"], ends["vin"] + VIN_STUB, width)
    half.label("vinn", "m3", vin)

    # top plate: up from the pad to a via stack, met4 down over the switch's left side to the join's
    # height, then along to the join
    x, pad_y = place("top")
    stack_y = pad_y + STACK_RISE
    half.paint("m2", Rect(x - RISER // 2, pad_y, x + RISER // 2, stack_y + wires.REACH["m2"]))
    wires.via2(half.cell, x, stack_y)
    fringe.via3(half.cell, x, stack_y)
    half.paint("m4", Rect(x - LINE // 2, join.bottom, x + LINE // 2, stack_y + LINE // 2))
    top = half.paint("m4", Rect(min(x - LINE // 2, join.left), join.bottom, max(x + LINE // 2, join.left + LINE), join.top))
    half.label("topn", "m4", top)
    return {"rows": rows, "ends": ends}


def layout(design, out):
    array_cell, frame = capacitor_array.assemble(array_design(design))
    top = Cell(design["cell"])
    top.place(array_cell, HALF_GAP, 0)
    top.place(array_cell, -HALF_GAP, 0, mirrored=True)

    half = Half()
    found = drivers(half, design, frame)
    switch = switches(half, design, frame)

    for layer, rect in half.cell.shapes:
        top.paint(layer, rect)
        top.paint(layer, rect.mirrored())
    for instance in half.cell.instances:
        top.place(instance.cell, instance.x, instance.y, instance.mirrored)
        top.place(instance.cell, -instance.x, instance.y, not instance.mirrored)

    # rails across both sides
    edge = found["edge"]
    cmos.tap_rail(top, "ptap", -edge, edge, found["low_rail"])
    cmos.tap_rail(top, "ntap", -edge, edge, found["high_rail"])

    # axis: the reset line down to its port, vdd on met4 from the n-well rail up to the switches' vdd line
    reset_y = found["reset_y"]
    wires.mcon(top, 0, reset_y)
    wires.via1(top, 0, reset_y)
    reset_port = wires.vertical(top, "m2", 0, reset_y, found["port_y"])
    vdd_y = found["high_rail"] + found["rail"] // 2
    wires.mcon(top, 0, vdd_y)
    wires.via1(top, 0, vdd_y)
    top.paint("m2", wires.centred(0, vdd_y, r.VIA2, r.VIA2 + 2 * r.VIA2_M2_END))
    wires.via2(top, 0, vdd_y)
    fringe.via3(top, 0, vdd_y)
    # the vdd line itself is the via3's met3, because a taller pad would come too near the lines beside it
    vdd_row = switch["rows"]["vdd"]
    top.paint("m4", Rect(-LINE // 2, vdd_y, LINE // 2, vdd_row + LINE // 2))
    top.paint("via3", wires.centred(0, vdd_row, fringe.VIA3, fringe.VIA3))
    width = capacitor_array.BUS_WIDTH

    # sample, sampleb and vdd across the axis
    lines = {}
    for net in ("sample", "sampleb", "vdd"):
        x = switch["ends"][net]
        lines[net] = wires.horizontal(top, "m3", switch["rows"][net], -x, x, width)

    labels = {}
    for net, layer, rect, both in half.labels:
        labels[net] = (layer, rect)
        if both:
            labels[side_name(net, "p")] = (layer, rect.mirrored())
    labels["reset"] = ("m2", Rect(reset_port.left, reset_port.bottom, reset_port.right, reset_port.bottom + RISER))
    for net, line in lines.items():
        labels[net] = ("m3", line)
    labels["vss"] = ("m2", found["vss"])
    order = ports(design)
    for net, (layer, rect) in labels.items():
        top.label(net, layer, rect, port=order.index(net) + 1 if net in order else None)
    return magic_script(top, f"{out}/gds/{design['cell']}.gds", f"{out}/lef/{design['cell']}.lef")
