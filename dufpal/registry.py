"""The generators that a description can name, and the loading of a description against them."""

from dufpal import design
from dufpal.blocks import split_dac, strongarm
from dufpal.primitives import bootstrapped_switch, capacitor_array, diffpair, fringe, transmission_gate

GENERATORS = {"strongarm": strongarm, "split_dac": split_dac, "diffpair": diffpair, "fringe": fringe, "capacitor_array": capacitor_array, "transmission_gate": transmission_gate, "bootstrapped_switch": bootstrapped_switch}


def load(path):
    """Reads one description and returns it checked against the schema of the generator it names."""
    return design.load(path, GENERATORS)


def generator(cell):
    """The generator module of a loaded description."""
    return GENERATORS[cell["generator"]]
