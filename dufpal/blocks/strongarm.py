"""StrongARM latch comparator with output inverters, a NOR SR latch and its own clock inverter."""

from dufpal import spice
from dufpal.design import Integer, Number, Text
from dufpal.primitives import diffpair

PORTS = ["inp", "inn", "clkb", "q", "qb", "vdd", "vss"]

DEVICE = {"w": Number(0.42, 50.0), "l": Number(0.15, 10.0), "fingers": Integer(1, 64)}

PAIR = {"w": Number(0.42, 50.0), "l": Number(0.15, 10.0), "pattern": Text(), "dummies": Integer(0, 4)}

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
