"""Common-centroid check of a drawn array, traced from its GDS: python -m dufpal.centroid DESCRIPTION GDS."""

import argparse
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from dufpal import design as descriptions
from dufpal import registry

DIFFUSION = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)

# conducting layers of each kind of array, bottom up, each joined to the next
STACKS = {
    "capacitor": [LI1, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, MET4],
    "transistor": [POLY, LICON, LI1, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, MET4],
}

# Magic writes each label as a text on datatype 5 of its layer
LABEL_DATATYPE = 5
LAYER_NAMES = {POLY: "poly", LI1: "li1", MET1: "met1", MET2: "met2", MET3: "met3", MET4: "met4"}

# met4 is left out because top-plate lines may pass over the ring
DUMMY_METALS = [MET1, MET2, MET3]

# the HEADER record a GDS stream begins with
GDS_HEADER = b"\x00\x06\x00\x02"

# positions named in one message before the rest are counted
SHOWN = 4


class CentroidError(Exception):
    """A check that can't run: a missing or unreadable GDS, a missing cell, or an unknown kind, group list or window."""


@dataclass(eq=False)
class Net:
    """One connected net of the traced layers, with its shapes per layer and the label texts on it."""

    shapes: dict
    labels: set = field(default_factory=set)
    name: str | None = None

    def describe(self):
        return f"net {self.name}" if self.name else "an unlabelled net"


@dataclass(eq=False)
class Unit:
    """One unit (an li1 floor or a gate) by its bounding box, and the net it lies on.

    x and y give its centre in half database units.
    """

    box: kdb.Box
    net: Net

    @property
    def x(self):
        return self.box.left + self.box.right

    @property
    def y(self):
        return self.box.bottom + self.box.top


def read_cell(gds_path, cell=None):
    """The layout of a GDS file and its cell, named or else the one top cell, flattened in place."""
    path = Path(gds_path)
    if not path.is_file():
        raise CentroidError(f"{path} does not exist")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise CentroidError(f"{path} is empty")
    if head != GDS_HEADER:
        raise CentroidError(f"{path} is not a GDS file (no HEADER record at its start)")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"{path} can't be read: {error}") from None

    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CentroidError(f"{path} holds {len(tops)} top cells, so the cell must be named")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise CentroidError(f"{path} holds no cell {cell}")
    top.flatten(True)
    return layout, top


def trace(layout, top, stack):
    """The nets of the flattened cell over a stack of conducting layers, each with its shapes per layer."""
    netlister = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = {layer: netlister.make_layer(layout.layer(*layer), f"l{layer[0]}d{layer[1]}") for layer in stack}
    for layer in stack:
        netlister.connect(regions[layer])
    for lower, upper in zip(stack, stack[1:]):
        netlister.connect(regions[lower], regions[upper])
    netlister.extract_netlist()

    circuit = netlister.netlist().circuit_by_name(top.name)
    if circuit is None:
        return []
    return [
        Net({layer: netlister.shapes_of_net(net, regions[layer], True) for layer in stack})
        for net in circuit.each_net()
    ]


def where(x, y, dbu):
    """A point in half database units, written in um."""
    return f"({x * dbu / 2:g}, {y * dbu / 2:g}) um"


def attach_labels(layout, top, nets, stack):
    """Adds each label text to the net whose shape lies under it; returns a problem for each text on no shape."""
    problems = []
    for layer, name in LAYER_NAMES.items():
        if layer not in stack:
            continue
        index = layout.find_layer(layer[0], LABEL_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text
            single = kdb.Texts()
            single.insert(text)
            under = [net for net in nets if not net.shapes[layer].interacting(single).is_empty()]
            if not under:
                point = text.trans.disp
                place = where(2 * point.x, 2 * point.y, layout.dbu)
                problems.append(f"label {text.string} at {place} lies on no {name} shape")
            for net in under:
                net.labels.add(text.string)
    return problems


def name_nets(nets, listed):
    """Names each net by its labels, a listed name first; returns a problem for each listed name not on one net."""
    problems = []
    for net in nets:
        named = [name for name in listed if name in net.labels]
        if len(named) > 1:
            problems.append(f"labels {', '.join(named)} lie on one net")
        chosen = named or sorted(net.labels)
        net.name = "+".join(chosen) if chosen else None

    for name in listed:
        holders = sum(name in net.labels for net in nets)
        if holders == 0:
            problems.append(f"{name} has no label in the layout")
        elif holders > 1:
            problems.append(f"label {name} lies on {holders} nets that are not connected")
    return problems


def capacitor_units(nets):
    """One unit for each merged li1 polygon, on the net that holds it."""
    return [Unit(polygon.bbox(), net) for net in nets for polygon in net.shapes[LI1].merged().each()]


def transistor_units(layout, top, nets):
    """One unit for each region where poly crosses diffusion, on the net of its poly."""
    diffusion = kdb.Region(top.begin_shapes_rec(layout.layer(*DIFFUSION)))
    return [Unit(polygon.bbox(), net) for net in nets for polygon in (net.shapes[POLY] & diffusion).merged().each()]


def pitch(units, axis):
    """Placement pitch along axis ("x" or "y") in half database units.

    The pitch is the most frequent spacing between neighbouring unit centres of one
    row (for x) or one column (for y). A unit moved off its place changes at most
    two spacings of its own line, so the pitch does not move with it as long as
    the other lines keep theirs. ValueError is raised where no two units share a
    line or two spacings are equally frequent.
    """
    lines = defaultdict(set)
    for unit in units:
        along, across = (unit.x, unit.y) if axis == "x" else (unit.y, unit.x)
        lines[across].add(along)
    spacings = Counter()
    for places in lines.values():
        places = sorted(places)
        spacings.update(right - left for left, right in zip(places, places[1:]))

    line = "row" if axis == "x" else "column"
    if not spacings:
        raise ValueError(f"the {axis} pitch can't be found, because no two units share a {line}")
    ranked = spacings.most_common()
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        tied = sorted(Fraction(spacing, 2) for spacing, count in ranked if count == ranked[0][1])
        raise ValueError(f"the {axis} pitch is undecided between spacings of {', '.join(map(str, tied))} dbu")
    return ranked[0][0]


def dbu_text(half):
    """A length in half database units, written in database units."""
    value = Fraction(half, 2)
    return str(value.numerator) if value.denominator == 1 else f"{float(value):g}"


def listing(units, dbu):
    shown = ", ".join(where(unit.x, unit.y, dbu) for unit in units[:SHOWN])
    return shown + (f" and {len(units) - SHOWN} more" if len(units) > SHOWN else "")


def stray_problems(units, listed, dbu):
    """A problem for each net that holds units but is neither a listed group nor the dummy net."""
    strays = defaultdict(list)
    for unit in units:
        if unit.net.name not in listed:
            strays[unit.net].append(unit)
    problems = []
    for net, members in strays.items():
        if len(members) == 1:
            found = f"the unit at {listing(members, dbu)} lies"
        else:
            found = f"{len(members)} units at {listing(members, dbu)} lie"
        problems.append(f"{found} on {net.describe()}, which is neither a listed group nor the dummy net")
    return problems


def array_centre(units):
    """Middle of the outermost unit centres on each axis, in half database units."""
    xs = [unit.x for unit in units]
    ys = [unit.y for unit in units]
    return Fraction(min(xs) + max(xs), 2), Fraction(min(ys) + max(ys), 2)


def centroid_problems(units, groups, pitch_x, pitch_y):
    """A problem for each group off the array centroid, or with no unit; pitches in half database units."""
    centre_x, centre_y = array_centre(units)
    problems = []
    for group in groups:
        members = [unit for unit in units if unit.net.name == group]
        count = len(members)
        if not count:
            problems.append(f"{group} holds no unit")
            continue

        dx = Fraction(sum(unit.x for unit in members), count) - centre_x
        dy = Fraction(sum(unit.y for unit in members), count) - centre_y
        offset = f"{dbu_text(dx)}, {dbu_text(dy)} dbu"
        if count == 1:
            if abs(dx) > pitch_x or abs(dy) > pitch_y:
                problems.append(
                    f"{group}: its unit lies {offset} from the array centroid, "
                    f"beyond one pitch ({dbu_text(pitch_x)}, {dbu_text(pitch_y)} dbu)"
                )
        elif abs(dx) > 2 or abs(dy) > 2:
            problems.append(
                f"{group}: the centroid of its {count} units lies {offset} from the array centroid, "
                f"beyond the 1 dbu allowed"
            )
    return problems


def capacitor_ring_problems(units, dummy, pitch_x, pitch_y, dbu):
    """A problem for each ring position without a dummy and each unit of another net on the ring.

    The ring positions are those of the outermost rows and columns, stepped by the
    pitch from one outermost centre to the other, so a unit moved inside the array
    does not add positions.
    """
    xs = [unit.x for unit in units]
    ys = [unit.y for unit in units]
    left, right, bottom, top = min(xs), max(xs), min(ys), max(ys)
    for name, low, high, step in (("columns", left, right, pitch_x), ("rows", bottom, top, pitch_y)):
        if (high - low) % step:
            return [f"the outermost {name} lie {dbu_text(high - low)} dbu apart, not a whole number of pitches"]

    columns = range(left, right + 1, pitch_x)
    rows = range(bottom, top + 1, pitch_y)
    positions = sorted({(x, y) for x in columns for y in (bottom, top)} | {(x, y) for x in (left, right) for y in rows})
    dummies = {(unit.x, unit.y) for unit in units if unit.net.name == dummy}
    empty = [(x, y) for x, y in positions if (x, y) not in dummies]
    problems = [f"dummy ring: no dummy at {where(x, y, dbu)}" for x, y in empty]

    for unit in units:
        on_ring = unit.x in (left, right) or unit.y in (bottom, top)
        if on_ring and unit.net.name != dummy:
            place = where(unit.x, unit.y, dbu)
            problems.append(f"dummy ring: a unit of {unit.net.describe()} lies on the ring at {place}")
    return problems


def dummy_metal_problems(layout, top, units, nets, dummy):
    """A problem for each dummy with met1, met2 or met3 of another net within the box of its floor."""
    metals = {layer: kdb.Region(top.begin_shapes_rec(layout.layer(*layer))) for layer in DUMMY_METALS}
    problems = []
    for unit in units:
        if unit.net.name != dummy:
            continue
        footprint = kdb.Region(unit.box)
        for layer in DUMMY_METALS:
            foreign = (metals[layer] & footprint) - unit.net.shapes[layer]
            if foreign.is_empty():
                continue
            others = sorted(
                net.describe()
                for net in nets
                if net is not unit.net and not (net.shapes[layer] & footprint).is_empty()
            )
            problems.append(
                f"dummy at {where(unit.x, unit.y, layout.dbu)}: {LAYER_NAMES[layer]} over its floor "
                f"lies on {', '.join(others)}"
            )
    return problems


def transistor_ring_problems(units, dummy, dbu):
    """A problem for each end of the row whose gate is not on the dummy net."""
    row = sorted(units, key=lambda unit: unit.x)
    problems = []
    for end, unit in (("first", row[0]), ("last", row[-1])):
        if unit.net.name != dummy:
            problems.append(
                f"the {end} gate of the row, at {where(unit.x, unit.y, dbu)}, "
                f"lies on {unit.net.describe()}, not on {dummy}"
            )
    return problems


def window_box(window, dbu):
    """The window (left, bottom, right, top in nm) as a box in database units."""
    left, bottom, right, top = window
    if left >= right or bottom >= top:
        raise CentroidError(f"window {tuple(window)} nm is empty, and its corners must be given lower left first")
    return kdb.DBox(left / 1000, bottom / 1000, right / 1000, top / 1000).to_itype(dbu)


def check(gds_path, kind, groups, dummy, cell=None, block=False, window=None):
    """Problems of the common-centroid placement of an array in a GDS; an empty list passes.

    The cell (or the one top cell) is flattened and its nets are traced over the
    conducting layers of the kind and named from Magic's label texts. A capacitor
    unit is one merged li1 polygon (GDS 67/20) on the net of that polygon. A
    transistor unit is one region where poly (66/20) crosses diffusion (65/20), on
    the net of its poly; diffusion only finds the gates and is not traced. Each
    unit sits at the centre of its bounding box.

    The array's centroid is the middle of the outermost unit centres on each axis.
    Distances are measured per axis. A group of one unit fails when |dx| > pitch_x
    or |dy| > pitch_y, so a unit at exactly one pitch passes and the eight places
    around the centre (corners included) can each hold a singleton. A group of two
    or more units fails when its centroid is more than 1 database unit off on
    either axis. The pitch on each axis is taken as the most frequent spacing
    between neighbouring unit centres of one row (x) or one column (y). One unit
    moved off its place changes two spacings at most, which leaves the pitch as it
    was. A transistor row has no y pitch, and its gates must all lie on one row.

    The dummy ring of a capacitor array is whole when every position of the
    outermost rows and columns holds a unit on the dummy net, no unit of another
    net lies there, and met1 to met3 within the box of each dummy's floor lie on
    the dummy net only. The ring positions are stepped by the pitch from one
    outermost unit centre to the other. A transistor row must begin and end with a
    gate on the dummy net.

    A listed label that is missing or names more than one net, a label on no
    shape, a unit on a net that is neither a listed group nor the dummy net, and a
    group with no unit are problems as well. With block set, the array is one
    device group inside a larger cell: units on other nets belong to the cell's
    other devices and are left out rather than reported. With window set
    (left, bottom, right, top in nm), the array is made of the units whose box
    overlaps that area, which picks one of several arrays in a cell. The nets
    are still traced over the whole cell, so that the cell's own labels name
    them, and a unit of an unlisted net inside the window is still a problem.
    All arithmetic is on integer database units or exact fractions of them.

    CentroidError is raised for an unknown kind, a group list that can't be
    looked for, an empty window, or a GDS that is missing, empty, unreadable or
    without the cell.
    """
    if kind not in STACKS:
        raise CentroidError(f"kind {kind!r} is not one of {', '.join(STACKS)}")
    groups = list(groups)
    if not groups:
        raise CentroidError("no group is listed")
    listed = groups + [dummy]
    if len(set(listed)) != len(listed):
        raise CentroidError(f"a name is listed twice among the groups {', '.join(groups)} and the dummy net {dummy}")

    layout, top = read_cell(gds_path, cell)
    area = window_box(window, layout.dbu) if window is not None else None
    stack = STACKS[kind]
    nets = trace(layout, top, stack)
    problems = attach_labels(layout, top, nets, stack)
    problems += name_nets(nets, listed)

    if kind == "capacitor":
        units = capacitor_units(nets)
    else:
        units = transistor_units(layout, top, nets)
    if not units:
        return problems + [f"{top.name} holds no unit ({'li1 floor' if kind == 'capacitor' else 'gate'})"]
    if block:
        units = [unit for unit in units if unit.net.name in listed]
        if not units:
            return problems + [f"{top.name} holds no unit on {', '.join(listed)}"]
    if area is not None:
        units = [unit for unit in units if unit.box.overlaps(area)]
        if not units:
            lower = where(2 * area.left, 2 * area.bottom, layout.dbu)
            upper = where(2 * area.right, 2 * area.top, layout.dbu)
            return problems + [f"{top.name} holds no unit within the window from {lower} to {upper}"]
    units.sort(key=lambda unit: (unit.y, unit.x))
    problems += stray_problems(units, listed, layout.dbu)

    try:
        pitch_x = pitch(units, "x")
        if kind == "capacitor":
            pitch_y = pitch(units, "y")
        else:
            rows = {unit.y for unit in units}
            if len(rows) > 1:
                return problems + [f"the gates lie on {len(rows)} rows, and the transistor kind takes one row"]
            pitch_y = 0
    except ValueError as error:
        return problems + [str(error)]
    problems += centroid_problems(units, groups, pitch_x, pitch_y)

    if not any(net.name == dummy for net in nets):
        return problems + [f"dummy ring not checked, because {dummy} has no label"]
    if kind == "capacitor":
        problems += capacitor_ring_problems(units, dummy, pitch_x, pitch_y, layout.dbu)
        problems += dummy_metal_problems(layout, top, units, nets, dummy)
    else:
        problems += transistor_ring_problems(units, dummy, layout.dbu)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufpal.centroid")
    parser.add_argument("description", help="designs/CELL.yaml")
    parser.add_argument("gds", help="build/gds/CELL.gds")
    arguments = parser.parse_args(argv)

    try:
        cell = registry.load(arguments.description)
    except descriptions.DesignError as error:
        print(f"centroid: ERROR {arguments.description}: {error}")
        return 1
    name = cell["cell"]
    module = registry.generator(cell)
    if not hasattr(module, "centroid_groups"):
        print(f"centroid: ERROR {name}: generator {cell['generator']} names no centroid groups")
        return 1
    # a block with several arrays names one check for each, each with a name for its problems
    found = module.centroid_groups(cell)
    specs = found if isinstance(found, list) else [found]
    if not specs:
        print(f"centroid: ERROR {name}: generator {cell['generator']} names no array to check")
        return 1

    problems = []
    try:
        for spec in specs:
            options = {"cell": name, "block": spec.get("block", False), "window": spec.get("window")}
            prefix = f"{spec['name']}: " if "name" in spec else ""
            problems += [prefix + problem for problem in check(arguments.gds, spec["kind"], spec["groups"], spec["dummy"], **options)]
    except CentroidError as error:
        print(f"centroid: ERROR {name}: {error}")
        return 1
    for problem in problems:
        print(problem)
    if problems:
        print(f"centroid: FAIL {name}: {len(problems)} problems")
        return 1
    print(f"centroid: PASS {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
