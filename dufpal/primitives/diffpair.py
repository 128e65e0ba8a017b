"""Interdigitated differential pair with a common-centroid finger pattern and end dummies."""

from dufpal import layout as layout_rows
from dufpal import mos, rules, spice
from dufpal.design import DesignError, Integer, Number, Text
from dufpal.geometry import Cell, magic_script

SCHEMA = {
    "device": Text(choices=("nfet", "pfet")),
    "w": Number(0.42, 50.0),
    "l": Number(0.15, 10.0),
    "pattern": Text(),
    "dummies": Integer(0, 4),
}

# each letter of a pattern is a unit of two fingers around one shared drain
FINGERS_PER_UNIT = 2


def check_pattern(path, key, pattern):
    if set(pattern) - {"A", "B"}:
        raise DesignError(path, key, f"{pattern!r} may hold only the letters A and B")
    if pattern.count("A") != pattern.count("B"):
        raise DesignError(path, key, f"{pattern!r} has unequal counts of A and B")
    centre = (len(pattern) - 1) / 2
    for letter in "AB":
        places = [index for index, unit in enumerate(pattern) if unit == letter]
        if sum(places) / len(places) != centre:
            raise DesignError(path, key, f"{pattern!r} does not put the centroid of {letter} on the centre")


def validate(design):
    check_pattern(design["path"], "pattern", design["pattern"])


def cell_name(device, w, l, pattern, dummies):
    return f"diffpair_{device}_w{mos.length_code(w)}_l{mos.length_code(l)}_{pattern.lower()}_d{dummies}"


def template_values(device, w, l, pattern, dummies):
    values = spice.device(device, w, l, 1)
    values.update(
        name=cell_name(device, w, l, pattern, dummies),
        pattern=pattern,
        dummies=dummies,
        fingers_a=FINGERS_PER_UNIT * pattern.count("A"),
        fingers_b=FINGERS_PER_UNIT * pattern.count("B"),
    )
    return values


def netlist(design):
    values = template_values(design["device"], design["w"], design["l"], design["pattern"], design["dummies"])
    return spice.render("diffpair_test.spice.j2", cell=design["cell"], **values)


def finger_plan(pattern, dummies):
    """Gate letters and strip terminals, left to right, of the pattern with its end dummies."""
    gates = ["D"] * dummies
    regions = ["source"] * (dummies + 1)
    for unit in pattern:
        gates += [unit, unit]
        regions += [f"drain_{unit.lower()}", "source"]
    gates += ["D"] * dummies
    regions += ["source"] * dummies
    return gates, regions


def draw(device, w, l, pattern, dummies):
    """The pair as its own cell; each run of gates of one side has its own poly bar below the strip."""
    gates, regions = finger_plan(pattern, dummies)
    groups = [
        mos.Group("gate_a", [index for index, gate in enumerate(gates) if gate == "A"], under_drains=True),
        mos.Group("gate_b", [index for index, gate in enumerate(gates) if gate == "B"], under_drains=True),
    ]
    dummy_gates = [index for index, gate in enumerate(gates) if gate == "D"]
    name = cell_name(device, w, l, pattern, dummies)
    return mos.finger_row(name, device, rules.nm(w), rules.nm(l), regions, groups, dummy_gates)


def layout(design, out):
    pair = draw(design["device"], design["w"], design["l"], design["pattern"], design["dummies"])
    tap_kind = "ptap" if design["device"] == "nfet" else "ntap"
    body = "vss" if design["device"] == "nfet" else "vdd"
    nets = {terminal: terminal for terminal in ("drain_a", "drain_b", "gate_a", "gate_b", "source")}
    row = layout_rows.symmetric_row(
        design["device"], [(pair, nets)], [], {}, taps=(mos.tap(tap_kind, rules.nm(design["w"])), {"tap": body})
    )
    top = Cell(design["cell"])
    ports = {net: number for number, net in enumerate(["drain_a", "drain_b", "gate_a", "gate_b", "source", body], 1)}
    layout_rows.build(top, [row], {}, ports)
    return magic_script(top, f"{out}/gds/{design['cell']}.gds", f"{out}/lef/{design['cell']}.lef")
