"""Interdigitated differential pair with a common-centroid finger pattern and end dummies."""

from dufpal import spice
from dufpal.design import DesignError, Integer, Number, Text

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


def length_code(value):
    return f"{value:.2f}".replace(".", "p")


def cell_name(device, w, l, pattern, dummies):
    return f"diffpair_{device}_w{length_code(w)}_l{length_code(l)}_{pattern.lower()}_d{dummies}"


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
