"""StrongARM latch comparator with output inverters, a NOR SR latch and its own clock inverter."""

from dufpal import layout as rows
from dufpal import mos, rules, spice
from dufpal.design import Integer, Number, Text
from dufpal.geometry import Cell, magic_script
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


def netlist(design):
    devices = {
        name: spice.device(kind, **design["devices"][name]) for name, kind in KINDS.items()
    }
    pair = design["devices"]["input_pair"]
    values = diffpair.template_values("nfet", pair["w"], pair["l"], pair["pattern"], pair["dummies"])
    return spice.render("strongarm.spice.j2", cell=design["cell"], devices=devices, **values)


MIRROR = {"dp": "dn", "op": "on", "s": "r", "q": "qb", "qbmid": "qmid", "inp": "inn"}
MIRROR.update({value: key for key, value in MIRROR.items()})

TAP_HEIGHT = 0.5


def device(design, name, gate="below"):
    size = design["devices"][name]
    return mos.transistor(KINDS[name], size["w"], size["l"], size["fingers"], gate)


def tail_device(design):
    """The tail, with its gates contacted above so that the clock reaches it over the pair's row.

    An even finger count is split into two mirrored halves beside the pair; an odd one
    is drawn whole on the left of the pair.
    """
    size = design["devices"]["tail"]
    fingers = size["fingers"]
    nets = {"g": "clk", "d": "tail", "s": "vss"}
    if fingers % 2:
        return mos.transistor("nfet", size["w"], size["l"], fingers, "above"), nets, False
    return mos.transistor("nfet", size["w"], size["l"], fingers // 2, "above"), nets, True


def layout(design, out):
    pair_size = design["devices"]["input_pair"]
    pair = diffpair.draw("nfet", pair_size["w"], pair_size["l"], pair_size["pattern"], pair_size["dummies"])
    ptap = (mos.tap("ptap", rules.nm(TAP_HEIGHT)), {"tap": "vss"})
    ntap = (mos.tap("ntap", rules.nm(TAP_HEIGHT)), {"tap": "vdd"})

    # input pair, tail, nmos latch and output inverter; every gate but the pair's is
    # contacted above, so the nodes of the latch stay in the channel over this row
    tail, tail_nets, split = tail_device(design)
    pair_nets = {"drain_a": "dp", "drain_b": "dn", "gate_a": "inp", "gate_b": "inn", "source": "tail"}
    centre = [(pair, pair_nets)] if split else [(tail, tail_nets), (pair, pair_nets)]
    side = [
        (device(design, "latch_n", "above"), {"g": "on", "d": "op", "s": "dp"}),
        (device(design, "buffer_n", "above"), {"g": "op", "d": "s", "s": "vss"}),
    ]
    if split:
        side.insert(0, (tail, tail_nets))
    core_n = rows.symmetric_row("nfet", centre, side, MIRROR, ptap)

    # pmos latch, resets and output inverter; the reset of dp sits at the axis, so that
    # the cross-coupled gates are far enough out for their pair of nets to twist
    core_p = rows.symmetric_row(
        "pfet",
        [],
        [
            (device(design, "reset"), {"g": "clk", "d": "dp", "s": "vdd"}),
            (device(design, "latch_p"), {"g": "on", "d": "op", "s": "vdd"}),
            (device(design, "reset"), {"g": "clk", "d": "op", "s": "vdd"}),
            (device(design, "buffer_p"), {"g": "op", "d": "s", "s": "vdd"}),
        ],
        MIRROR,
        ntap,
    )

    # clock inverter and nor latch
    latch_n = rows.symmetric_row(
        "nfet",
        [(device(design, "clock_n"), {"g": "clkb", "d": "clk", "s": "vss"})],
        [
            (device(design, "nor_n"), {"g": "q", "d": "qb", "s": "vss"}),
            (device(design, "nor_n"), {"g": "s", "d": "qb", "s": "vss"}),
        ],
        MIRROR,
        ptap,
    )
    latch_p = rows.symmetric_row(
        "pfet",
        [(device(design, "clock_p"), {"g": "clkb", "d": "clk", "s": "vdd"})],
        [
            (device(design, "nor_p"), {"g": "q", "d": "qb", "s": "qbmid"}),
            (device(design, "nor_p"), {"g": "s", "d": "qbmid", "s": "vdd"}),
        ],
        MIRROR,
        ntap,
    )

    top = Cell(design["cell"])
    ports = {net: number for number, net in enumerate(PORTS, 1)}
    keepout = pair.extent.width // 2 + rows.COLUMN_PITCH
    rows.build(top, [core_n, core_p, latch_n, latch_p], MIRROR, ports, keepout, guarded_row=0)
    return magic_script(top, f"{out}/gds/{design['cell']}.gds", f"{out}/lef/{design['cell']}.lef")
