"""Capacitor wiring check of an array or a split DAC against its extracted netlist:
python -m dufpal.wiring DESCRIPTION NETLIST [--cells FOLDER]."""

import argparse
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from dufpal import design as descriptions
from dufpal import extracted, registry
from dufpal.blocks import split_dac

# The groups of the drawn cells couple up to 0.36 fF more than count times their cell and the bridge 0.67 fF
# more than its cell, while the smallest misconnection, a half unit on the wrong net, moves its group by 1.74 fF.
TOLERANCE = 1.0  # fF

# A coupling C from a bit line to the other side's top plate takes 16 C / C_unit LSB from that bit's weight,
# 0.09 LSB at the bound. No kept-apart pair of the drawn split DAC extracts to any capacitance.
BOUND = 0.02  # fF


class WiringError(Exception):
    """A check that can't run: an unusable description, an unreadable netlist, or a net that the netlist lacks."""


@dataclass
class Coupling:
    """The capacitance between two nets of the description, against an expected value or a bound."""

    label: str
    first: str
    second: str
    figure: float
    expected: float | None = None

    @property
    def passed(self):
        if self.expected is None:
            return self.figure <= BOUND
        return abs(self.figure - self.expected) <= TOLERANCE

    def line(self, widths):
        verdict = "pass" if self.passed else "fail"
        nets = f"{self.first} to {self.second}"
        if self.expected is None:
            target = f"bound    {BOUND:8.4f} fF"
        else:
            target = f"expected {self.expected:8.4f} fF ± {TOLERANCE:g} fF"
        return f"{self.label:<{widths[0]}}  {nets:<{widths[1]}}  {self.figure:8.4f} fF  {target:<32} {verdict}"


def nets_by_side(design):
    """The array description, and for each side the function that names a net of its array (a group's
    bottom plate, top or lsb) as the checked cell does."""
    generator = design["generator"]
    if generator == "capacitor_array":
        return design, {"": lambda net: net}
    if generator == "split_dac":
        return design["array"], {side: partial(split_dac.array_net, side=side) for side in split_dac.SIDES}
    raise WiringError(f"{design['path']}: generator {generator} draws no capacitor array")


def cell_values(array, folder):
    """Top-to-bottom capacitance in fF of each cell that a group uses, from that cell's own extracted netlist."""
    values = {}
    for group in array["groups"].values():
        name = array["cells"][group["cell"]]
        if name in values:
            continue
        path = Path(folder) / f"{name}.spice"
        try:
            found = extracted.whole(extracted.capacitances(path))
        except extracted.ExtractedError as error:
            raise WiringError(f"cell {name}: {error}") from None
        value = extracted.between(found, "top", "bottom")
        if value <= 0:
            raise WiringError(f"{path}: no capacitance between top and bottom")
        values[name] = value
    return values


def expected_couplings(array, name_of, values):
    """The two nets, the groups and the expected capacitance of each pair of nets that groups join.

    A group joins its own bottom-plate line to its top net, and a bridge its top net to its bottom net;
    groups that join the same two nets add up.
    """
    pairs = {}
    for name, group in array["groups"].items():
        cell = array["cells"][group["cell"]]
        if "bottom" in group:
            first, second = name_of(group["top"]), name_of(group["bottom"])
        else:
            first, second = name_of(name), name_of(group["top"])
        key = frozenset((first, second))
        nets, groups, total = pairs.get(key, ((first, second), [], 0.0))
        pairs[key] = (nets, groups + [f"{name} ({group['count']} x {cell})"], total + group["count"] * values[cell])
    return list(pairs.values())


def apart(array, sides):
    """Pairs of nets on opposite sides that the description keeps apart.

    Each side's top plate and bit lines are paired with the other side's top plate and lsb node. The two
    lsb nodes are left out, because both come down beside the axis by design.
    """
    lines = [name for name, group in array["groups"].items() if "bottom" not in group]
    pairs = []
    for side, near in sides.items():
        far = next((name_of for other, name_of in sides.items() if other != side), None)
        if far is None:
            continue
        for net in [near("top")] + [near(name) for name in lines]:
            for across in (far("top"), far("lsb")):
                if (across, net) not in pairs:
                    pairs.append((net, across))
    return pairs


def check(description, netlist, cells=None):
    """The couplings of one description's groups and kept-apart pairs, as measured in its extracted netlist.

    WiringError is raised for a description or netlist that can't be read, a missing cell netlist, or a
    net of the description that holds no capacitance in the netlist.
    """
    try:
        design = registry.load(description)
    except descriptions.DesignError as error:
        raise WiringError(str(error)) from None
    array, sides = nets_by_side(design)
    try:
        found = extracted.whole(extracted.capacitances(netlist))
    except extracted.ExtractedError as error:
        raise WiringError(str(error)) from None
    values = cell_values(array, Path(cells) if cells else Path(netlist).parent)

    # group couplings, side by side
    rows = []
    for side, name_of in sides.items():
        for (first, second), groups, expected in expected_couplings(array, name_of, values):
            label = " + ".join(groups) if not side else f"{side}: " + " + ".join(groups)
            rows.append(Coupling(label, first, second, extracted.between(found, first, second), expected))
    rows += [Coupling("kept apart", first, second, extracted.between(found, first, second)) for first, second in apart(array, sides)]

    present = set(extracted.nets(found))
    for row in rows:
        for net in (row.first, row.second):
            if net not in present:
                raise WiringError(f"{netlist}: net {net} of {design['cell']} has no capacitance in the netlist")
    return design["cell"], values, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufpal.wiring")
    parser.add_argument("description", help="designs/CELL.yaml")
    parser.add_argument("netlist", help="build/extracted/CELL.spice")
    parser.add_argument("--cells", help="folder of the capacitor cells' extracted netlists (default: the netlist's own)")
    arguments = parser.parse_args(argv)

    try:
        cell, values, rows = check(arguments.description, arguments.netlist, arguments.cells)
    except WiringError as error:
        print(f"wiring: ERROR {error}")
        print("FAIL")
        return 2

    print(f"wiring of {cell}: " + ", ".join(f"{name} {value:.4f} fF" for name, value in values.items()))
    widths = (max(len(row.label) for row in rows), max(len(row.first) + len(row.second) + 4 for row in rows))
    for row in rows:
        print(row.line(widths))
    failed = [row for row in rows if not row.passed]
    if failed:
        print(f"wiring: {len(failed)} of {len(rows)} couplings of {cell} fail")
        print("FAIL")
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
