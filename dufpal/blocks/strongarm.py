"""StrongARM latch comparator with output inverters, a NOR SR latch and its own clock inverter."""

from dufpal import cmos, rules, spice, wires
from dufpal.cmos import Gate, Strip
from dufpal.design import DesignError, Integer, Number, Text
from dufpal.geometry import Cell, Rect, magic_script
from dufpal.primitives import diffpair

PORTS = ["inp", "inn", "clkb", "q", "qb", "vdd", "vss"]

DEVICE = {"w": Number(0.42, 50.0), "l": Number(0.15, 10.0), "fingers": Integer(1, 64)}

PAIR = {key: rule for key, rule in diffpair.SCHEMA.items() if key != "device"}

# kind of each device in the cell
KINDS = {
    "tail": "nfet",
    "latch_n": "nfet",
    "latch_p": "pfet",
    "reset": "pfet",
    "tail_reset": "nfet",
    "tail_limit": "nfet",
    "buffer_n": "nfet",
    "buffer_p": "pfet",
    "nor_n": "nfet",
    "nor_p": "pfet",
    "clock_n": "nfet",
    "clock_p": "pfet",
}

SCHEMA = {
    "alpha_min": Number(0.5, 1.0),
    "alpha_min_reason": Text(),
    "devices": {"input_pair": PAIR, **{name: DEVICE for name in KINDS}},
}


def validate(design):
    diffpair.check_pattern(design["path"], "devices.input_pair.pattern", design["devices"]["input_pair"]["pattern"])
    check_drawable(design)


def netlist(design):
    devices = {
        name: spice.device(kind, **design["devices"][name]) for name, kind in KINDS.items()
    }
    pair = design["devices"]["input_pair"]
    values = diffpair.template_values("nfet", pair["w"], pair["l"], pair["pattern"], pair["dummies"])
    return spice.render("strongarm.spice.j2", cell=design["cell"], devices=devices, **values)



# tail fingers take these gates of the core block in turn, so an even count is mirrored
TAIL_GATES = (1, 11, 3, 9)

TWIST = 520  # half-width of the crossing of dp and dn at the axis
DIGITAL_BREAK = 1200  # digital strips beside the clock inverter, wide enough for op or on between s and vdd
PITCH = 460
DIFF_CLEARANCE = 300


def check_drawable(design):
    """The drawing shares gates and strips between devices, which asks some sizes to agree."""
    devices = design["devices"]
    path = design["path"]
    same_length = [("tail", "reset"), ("latch_n", "latch_p"), ("buffer_n", "buffer_p"), ("nor_n", "nor_p"), ("clock_n", "clock_p")]
    for first, second in same_length:
        if devices[first]["l"] != devices[second]["l"]:
            raise DesignError(path, f"devices.{second}.l", f"must equal devices.{first}.l, because their gates are one poly line")
    same_width = [("reset", "latch_p"), ("nor_n", "buffer_n"), ("nor_p", "buffer_p"), ("tail", "tail_reset")]
    for first, second in same_width:
        if devices[first]["w"] != devices[second]["w"]:
            raise DesignError(path, f"devices.{second}.w", f"must equal devices.{first}.w, because they share one diffusion")
    for name in ("latch_n", "latch_p", "reset", "buffer_n", "buffer_p", "nor_n", "nor_p"):
        if devices[name]["fingers"] != 1:
            raise DesignError(path, f"devices.{name}.fingers", "the drawing has one finger of this device")
    for name in ("clock_n", "clock_p", "tail_reset", "tail_limit"):
        if devices[name]["fingers"] != 2:
            raise DesignError(path, f"devices.{name}.fingers", "the drawing has two fingers, one on each side of the axis")
    if devices["tail_limit"]["w"] < devices["tail"]["w"]:
        raise DesignError(path, "devices.tail_limit.w", "must be at least devices.tail.w, because the tail's feet meet it on one met2 track")
    if devices["tail"]["fingers"] > len(TAIL_GATES):
        raise DesignError(path, "devices.tail.fingers", f"the drawing has room for {len(TAIL_GATES)} tail fingers")


def core_columns(design):
    """Tail, latch and reset devices: nfet islands under the gap, the pfet strip over it.

    A tail precharge nfet at each end shares its source with the outer tail finger, and
    beyond it a limiting nfet with its gate on vdd takes the tail current to vss.
    """
    devices = design["devices"]
    used = set(TAIL_GATES[: devices["tail"]["fingers"]])

    def tail(column, net):
        return net if column in used else None

    tail_l = rules.nm(devices["tail"]["l"])
    latch_l = rules.nm(devices["latch_n"]["l"])
    precharge_l = rules.nm(devices["tail_reset"]["l"])
    limit_l = rules.nm(devices["tail_limit"]["l"])
    columns = [
        Strip(n=(None, "vss")),
        Gate("vdd", limit_l, 0),
        Strip(n=("foot", "vdd")),
        Gate("clkb", precharge_l, 1),
        Strip(n=("tail", tail(1, "tail")), p=(None, "dp")),
        Gate("clk", tail_l, 0, join=True),
        Strip(n=(tail(1, "foot"), tail(3, "foot")), p=("vdd", "vdd")),
        Gate("clk", tail_l, 0),
        Strip(n=(tail(3, "tail"), "op"), p=("op", "op"), align={"p": "right"}),
        Gate("on", latch_l, 0),
        Strip(n=("dp", "dn"), p=("vdd", "vdd")),
        Gate("op", latch_l, 1),
        Strip(n=("on", tail(9, "tail")), p=("on", "on"), align={"p": "left"}),
        Gate("clk", tail_l, 0, join=True),
        Strip(n=(tail(9, "foot"), tail(11, "foot")), p=("vdd", "vdd")),
        Gate("clk", tail_l, 0),
        Strip(n=(tail(11, "tail"), "tail"), p=("dn", None)),
        Gate("clkb", precharge_l, 1),
        Strip(n=("vdd", "foot")),
        Gate("vdd", limit_l, 0),
        Strip(n=("vss", None)),
    ]
    tail_w, latch_w = rules.nm(devices["tail"]["w"]), rules.nm(devices["latch_n"]["w"])
    limit_w = rules.nm(devices["tail_limit"]["w"])
    widths = [limit_w, tail_w, latch_w, latch_w, tail_w, limit_w]
    return columns, {"n": widths, "p": rules.nm(devices["reset"]["w"])}


def digital_columns(design):
    """Output inverters, nor latch and clock inverter: pfet islands under the gap, nfet islands over it."""
    devices = design["devices"]
    nor_l = rules.nm(devices["nor_n"]["l"])
    buffer_l = rules.nm(devices["buffer_n"]["l"])
    clock_l = rules.nm(devices["clock_n"]["l"])
    columns = [
        Strip(n=(None, "vss"), p=(None, "qb")),
        Gate("q", nor_l, 0),
        Strip(n=("qb", "qb"), p=("~qbmid", "~qbmid")),
        Gate("s", nor_l, 1),
        Strip(n=("vss", "vss"), p=("vdd", "vdd")),
        Gate("op", buffer_l, 0),
        Strip(n=("s", "vss"), p=("s", "vdd"), width=DIGITAL_BREAK),
        Gate("clkb", clock_l, cmos.OUTSIDE, join=True),
        Strip(n=("clk", "clk"), p=("clk", "clk")),
        Gate("clkb", clock_l, cmos.OUTSIDE),
        Strip(n=("vss", "r"), p=("vdd", "r"), width=DIGITAL_BREAK),
        Gate("on", buffer_l, 0),
        Strip(n=("vss", "vss"), p=("vdd", "vdd")),
        Gate("r", nor_l, 1),
        Strip(n=("q", "q"), p=("~qmid", "~qmid")),
        Gate("qb", nor_l, 0),
        Strip(n=("vss", None), p=("q", None)),
    ]
    nor_w = {side: rules.nm(devices[f"nor_{side}"]["w"]) for side in "np"}
    clock_w = {side: rules.nm(devices[f"clock_{side}"]["w"]) for side in "np"}
    widths = {side: [nor_w[side], clock_w[side], nor_w[side]] for side in "np"}
    return columns, widths


def merge(top, block, dy):
    """Paints a block's shapes into the top cell, moved up by dy."""
    for layer, rect in block.cell.shapes:
        top.paint(layer, rect.moved(0, dy))


def centre_x(rect):
    return (rect.left + rect.right) // 2


def contacts(block, net, side, dy):
    """(x, contact) of each contact of a net on one side, in top-cell coordinates."""
    return [(centre_x(rect), rect.moved(0, dy)) for found_side, rect in block.contacts.get(net, []) if found_side == side]


def covered_pair(top, block, net, dy):
    """Covers the one nfet and the one pfet contact of a net in a block; returns x and both contacts."""
    (x, ncontact), = contacts(block, net, "n", dy)
    (_, pcontact), = contacts(block, net, "p", dy)
    cmos.cover(top, ncontact)
    cmos.cover(top, pcontact)
    return x, ncontact, pcontact


def layout(design, out):
    devices = design["devices"]
    top = Cell(design["cell"])

    # input pair, centred on the axis, with its gate stubs down and its strips up
    size = devices["input_pair"]
    pair = diffpair.draw("nfet", size["w"], size["l"], size["pattern"], size["dummies"])
    pair_x = -(pair.extent.left + pair.extent.right) // 2
    top.place(pair, pair_x, 0)
    pins = [(pin.terminal, pin.x + pair_x, pin.y, pin.side) for pin in pair.pins]

    # input tracks under the pair, and a band between it and the core block. The pair's
    # dp and dn drains reach two tracks on which dp and dn swap at the axis, so each has
    # one drain on each; the core's dp and dn reach a track of their own over these,
    # dp on the left and dn on the right, which links down to them at mirrored points
    inn_y = pair.extent.bottom - PITCH
    inp_y = inn_y - PITCH
    names = ("tail_low", "lower", "upper", "core", "tail")
    band = {name: pair.extent.top + PITCH * (index + 1) for index, name in enumerate(names)}

    def band_track(net, x):
        """The track of a pair drain of dp or dn at x: dp is the lower one left of the axis, dn right of it."""
        left = x < 0
        return band["lower"] if left == (net == "dp") else band["upper"]

    # core block over the band, with the substrate rail between them
    core_columns_, core_widths = core_columns(design)
    core = cmos.draw("core", core_columns_, core_widths, n_below=True)
    latch_w = max(core_widths["n"])
    rail_low = band["tail"] + PITCH
    core_y = rail_low + cmos.RAIL + DIFF_CLEARANCE + latch_w
    merge(top, core, core_y)
    core_p_top = core_y + cmos.GAP + core_widths["p"]

    # n-well rail, then the digital block with its pfets under the gap
    digital_columns_, digital_widths = digital_columns(design)
    digital = cmos.draw("digital", digital_columns_, digital_widths, n_below=False)
    well_low = core_p_top + DIFF_CLEARANCE
    digital_y = well_low + cmos.RAIL + DIFF_CLEARANCE + max(digital_widths["p"])
    merge(top, digital, digital_y)
    pad_top = digital_y + digital.level_y[cmos.OUTSIDE] + rules.CONTACT + rules.CONTACT_POLY_ENCLOSURE_END
    rail_high = pad_top + DIFF_CLEARANCE
    q_y = rail_high + cmos.RAIL + PITCH
    # a free track between q and qb keeps their coupling, which every decision charges twice, small
    qb_y = q_y + 2 * PITCH

    # the supply strap at the left edge clears the q column of the digital block and the
    # clkb risers beside the core block
    outer = digital.left - 3 * rules.VIA1 // 2 - rules.M1_SPACE
    riser_reach = max(abs(x) for x in limit_columns(core)) + PITCH
    supply_x = min(outer, -riser_reach) - 2 * rules.VIA1 // 2 - rules.M1_SPACE - rules.VIA1 // 2
    edge = -supply_x + rules.VIA1
    low_rail = cmos.tap_rail(top, "ptap", -edge, edge, rail_low)
    well_rail = cmos.tap_rail(top, "ntap", -edge, edge, well_low)
    high_rail = cmos.tap_rail(top, "ptap", -edge, edge, rail_high)
    well = Rect(-edge - rules.NWELL_NTAP_ENCLOSURE, core_p_top - core_widths["p"] - rules.NWELL_PDIFF_ENCLOSURE, edge + rules.NWELL_NTAP_ENCLOSURE, digital_y + rules.NWELL_PDIFF_ENCLOSURE)
    top.paint("nwell", well)

    # pair: gates down to the input tracks, strips up into the band
    pair_nets = {"gate_a": "inp", "gate_b": "inn", "drain_a": "dp", "drain_b": "dn", "source": "tail"}
    tracks = {"inp": inp_y, "inn": inn_y}
    tracks.update(band)
    # the outermost source strips join the two tail tracks
    reach = {}
    sources = sorted({abs(x) for terminal, x, _, _ in pins if terminal == "source"})
    for terminal, x, y, side in pins:
        net = pair_nets[terminal]
        target = band_track(net, x) if net in ("dp", "dn") else tracks.get(net)
        if net == "tail":
            target = band["tail"] if abs(x) in sources[-2:] else band["tail_low"]
            wires.via1(top, x, band["tail_low"])
        wires.vertical(top, "m1", x, y, target)
        wires.via1(top, x, target)
        reach.setdefault(net, []).append(x)

    # core: tail and dp, dn contacts down into the band, vss and vdd to their rails
    outer_sources = [x for terminal, x, _, _ in pins if terminal == "source" and abs(x) in sources[-2:]]
    for x, contact in contacts(core, "tail", "n", core_y):
        cmos.cover(top, contact)
        wires.vertical(top, "m1", x, contact.top, band["tail"])
        wires.via1(top, x, band["tail"])
        reach["tail"].append(x)

        # a pair column too close for met1 spacing is joined to this one instead
        nearest = min(outer_sources, key=lambda source: abs(source - x))
        if abs(nearest - x) < rules.VIA1 + rules.M1_SPACE:
            wires.horizontal(top, "m1", band["tail"], x, nearest, height=2 * wires.REACH["m1"])
    core_x = {}
    for net in ("dp", "dn"):
        (x, contact), = contacts(core, net, "n", core_y)
        core_x[net] = x
        cmos.cover(top, contact)
        (px, pcontact), = contacts(core, net, "p", core_y)
        cmos.cover(top, pcontact)
        y = (pcontact.bottom + pcontact.top) // 2
        wires.vertical(top, "m1", x, band["core"], y)
        wires.via1(top, x, band["core"])
        wires.via1(top, x, y)
        wires.via1(top, px, y)
        wires.horizontal(top, "m2", y, x, px)
        reach[net].append(x)
    for x, contact in contacts(core, "vss", "n", core_y):
        cmos.li_to(top, contact, low_rail.top)
    for x, contact in contacts(core, "vdd", "p", core_y):
        cmos.li_to(top, contact, well_rail.bottom)

    # tail precharge: drains up to the n-well rail on met1, gates out past them to the clkb risers
    well_y = (well_rail.bottom + well_rail.top) // 2
    for x, contact in contacts(core, "vdd", "n", core_y):
        cmos.cover(top, contact)
        wires.vertical(top, "m1", x, contact.bottom + rules.CONTACT // 2, well_y)
        wires.mcon(top, x, well_y)
    # tail limit: gates up to the n-well rail over the outer vss strips, which drop to the
    # substrate rail on li1; the feet of the tail fingers join the limits on met2
    outer_vss = limit_columns(core)
    for pad in core.pads["vdd"]:
        (x,) = [x for x in outer_vss if (x < 0) == (centre_x(pad) < 0)]
        y = cmos.pad_line(top, pad, x, core_y)
        wires.vertical(top, "m1", x, y, well_y)
        wires.mcon(top, x, well_y)
    # the foot vias sit at the bottom of their contacts, clear of the clock pads over them
    feet = contacts(core, "foot", "n", core_y)
    _, nearest = min(feet, key=lambda found: abs(found[0]))
    foot_y = nearest.bottom + rules.MCON // 2
    for x, contact in feet:
        wires.mcon(top, x, foot_y)
        wires.via1(top, x, foot_y)
    wires.horizontal(top, "m2", foot_y, min(x for x, _ in feet), max(x for x, _ in feet))

    # clkb risers outside the limits
    risers = []
    for pad in core.pads["clkb"]:
        (limit_x,) = [x for x in outer_vss if (x < 0) == (centre_x(pad) < 0)]
        x = limit_x + (-1 if limit_x < 0 else 1) * PITCH
        y = cmos.pad_line(top, pad, x, core_y)
        stack(top, x, y)
        risers.append((x, y))

    # latch outputs: one met1 column each from the nfet contact through both blocks
    # to the gate of the output inverter
    for net in ("op", "on"):
        x, ncontact, _ = covered_pair(top, core, net, core_y)
        cmos.pad_line(top, core.pads[net][0], x, core_y)
        (inverter,) = digital.pads[net]
        end = cmos.pad_line(top, inverter, x, digital_y)
        wires.vertical(top, "m1", x, ncontact.bottom + rules.CONTACT // 2, end)

    # clock: the inverter output at the axis down to the bars of the reset and tail gates
    _, clock_n, clock_p = covered_pair(top, digital, "clk", digital_y)
    bars = [cmos.pad_line(top, pad, centre_x(pad), core_y) for pad in core.pads["clk"]]
    clock_y = bars[0]
    clock_top = (clock_p.bottom + clock_p.top) // 2
    wires.vertical(top, "m1", 0, clock_top, clock_n.bottom + rules.CONTACT // 2)
    wires.via1(top, 0, clock_top)
    drop = (well_rail.bottom + well_rail.top) // 2
    wires.vertical(top, "m2", 0, clock_top, drop)
    wires.via2(top, 0, drop)
    wires.vertical(top, "m3", 0, drop, clock_y)
    wires.via2(top, 0, clock_y)
    for pad in core.pads["clk"]:
        wires.via1(top, centre_x(pad), clock_y)
    xs = [centre_x(pad) for pad in core.pads["clk"]]
    wires.horizontal(top, "m2", clock_y, min(xs), max(xs))

    # digital block: s and r columns with the nor gates they drive
    for net in ("s", "r"):
        x, ncontact, pcontact = covered_pair(top, digital, net, digital_y)
        cmos.pad_line(top, digital.pads[net][0], x, digital_y)
        wires.vertical(top, "m1", x, pcontact.bottom + rules.CONTACT // 2, ncontact.top - rules.CONTACT // 2)
    for x, contact in contacts(digital, "vss", "n", digital_y):
        cmos.li_to(top, contact, high_rail.bottom)
    for x, contact in contacts(digital, "vdd", "p", digital_y):
        cmos.li_to(top, contact, well_rail.top)

    # outputs: each latch output and the nor gate it drives on the far side, up to its track
    for net, track, gate, gate_x in (("q", q_y, "q", outer), ("qb", qb_y, "qb", -outer)):
        found = contacts(digital, net, "n", digital_y) + contacts(digital, net, "p", digital_y)
        xs = []
        for x, contact in found:
            cmos.cover(top, contact)
            wires.vertical(top, "m1", x, contact.bottom + rules.CONTACT // 2, track)
            wires.via1(top, x, track)
            xs.append(x)
        y = cmos.pad_line(top, digital.pads[gate][0], gate_x, digital_y)
        wires.vertical(top, "m1", gate_x, y, track)
        wires.via1(top, gate_x, track)
        xs.append(gate_x)
        reach[net] = xs

    # clock input: the pad over the clock nfets
    (clkb_pad,) = digital.pads["clkb"]
    clkb_y = cmos.pad_line(top, clkb_pad, centre_x(clkb_pad), digital_y)
    stack(top, 0, clkb_y)
    for x, y in risers:
        wires.vertical(top, "m3", x, y, clkb_y)
    wires.horizontal(top, "m3", clkb_y, min(x for x, _ in risers), max(x for x, _ in risers))

    # tracks, each as long on both sides of the axis and as long as its partner's
    drawn = {}
    rows = {"inp": inp_y, "inn": inn_y, "q": q_y, "qb": qb_y, "tail": band["tail"], "tail_low": band["tail_low"]}
    for group in (("inp", "inn"), ("q", "qb"), ("tail", "tail_low")):
        wide = max(abs(x) for net in group for x in reach.get(net, []))
        for net in group:
            drawn[net] = wires.horizontal(top, "m2", rows[net], -wide, wide)

    # dp and dn: dp crosses from the lower track to the upper on a met3 jumper, dn from
    # the upper to the lower on a met2 jog at the axis; the links down from the core track
    # stand where a source strip stops at the lower tail track
    wide = max(abs(x) for net in ("dp", "dn") for x in pins_x(pins, pair_nets, net))
    lower, upper = band["lower"], band["upper"]

    # the crossing stands on the inner drains where they lie closer to the axis than TWIST,
    # so that each via1 there is stacked under its via2 rather than at a track's end
    inner = min(abs(x) for net in ("dp", "dn") for x in pins_x(pins, pair_nets, net))
    twist = min(TWIST, inner)
    drawn["dn"] = wires.horizontal(top, "m2", upper, -wide, -twist)
    wires.horizontal(top, "m2", lower, twist, wide)
    wires.via2(top, -twist, upper)
    wires.via2(top, twist, lower)
    wires.vertical(top, "m3", -twist, lower, upper)
    wires.horizontal(top, "m3", lower, -twist, twist)
    # the jog's tracks stop at its edges, clear of the crossing's vias on the other net
    half = wires.WIDTH["m2"] // 2
    wide_reach = wide + wires.REACH["m2"]
    drawn["dp"] = top.paint("m2", Rect(-wide_reach, lower - half, half, lower + half))
    top.paint("m2", Rect(-half, lower - half, half, upper + half))
    top.paint("m2", Rect(-half, upper - half, wide_reach, upper + half))
    link = min(x for x in sources[:-2] if x > 0)
    for net, sign in (("dp", -1), ("dn", 1)):
        wires.horizontal(top, "m2", band["core"], core_x[net], sign * link)
        wires.vertical(top, "m1", sign * link, lower, band["core"])
        wires.via1(top, sign * link, lower)
        wires.via1(top, sign * link, band["core"])

    # supplies: met1 pads on the rails, clear of the columns that cross them; a strap
    # at the left edge joins the two substrate rails
    for rail, net, x in ((low_rail, "vss", supply_x), (well_rail, "vdd", -supply_x)):
        y = (rail.bottom + rail.top) // 2
        wires.mcon(top, x, y)
        drawn[net] = wires.horizontal(top, "m1", y, x, x)
    high_y = (high_rail.bottom + high_rail.top) // 2
    wires.mcon(top, supply_x, high_y)
    wires.vertical(top, "m1", supply_x, (low_rail.bottom + low_rail.top) // 2, high_y)
    drawn["clkb"] = wires.horizontal(top, "m1", clkb_y, 0, 0)

    layers = {"inp": "m2", "inn": "m2", "q": "m2", "qb": "m2", "clkb": "m1", "vdd": "m1", "vss": "m1"}
    for number, net in enumerate(PORTS, 1):
        top.label(net, layers[net], drawn[net], port=number)

    # the tail net is labelled, though no port, so that the centroid check finds the pair's dummy gates
    top.label("tail", "m2", drawn["tail"])
    return magic_script(top, f"{out}/gds/{design['cell']}.gds", f"{out}/lef/{design['cell']}.lef")


def centroid_groups(design):
    """Nets of the centroid check of the input pair inside the comparator: its gates, and the tail that ties its dummies."""
    return {"kind": "transistor", "groups": ["inp", "inn"], "dummy": "tail", "block": True}


def limit_columns(core):
    """x of the vss contacts of the core block's nfets, which are the sources of the two tail limits."""
    found = sorted(x for x, _ in contacts(core, "vss", "n", 0))
    if len(found) != 2:
        raise ValueError(f"the core block has {len(found)} nfet contacts on vss, not the sources of two tail limits")
    return found


def stack(top, x, y):
    """via1 and via2 on one point, with met2 past both in each direction."""
    wires.via1(top, x, y)
    wires.horizontal(top, "m2", y, x, x)
    wires.vertical(top, "m2", x, y, y)
    wires.via2(top, x, y)


def pins_x(pins, nets, net):
    return [x for terminal, x, _, _ in pins if nets[terminal] == net]
