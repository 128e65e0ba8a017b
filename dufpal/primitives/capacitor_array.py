"""Common-centroid array of fringe capacitors with a ring of dummy units.

Every unit sits in a slot of one grid. Left of each column runs a channel: the
bottom plate of each unit reaches the met2 track of its group there on a met1
stub, the tracks run down to a bus of met3 lines below the array, one line per
group, and a met3 shield on VSS covers the tracks. Down the middle of each channel
runs one met4 line, on the top net and the lsb net in turn, and each top plate
leaves its unit on met4 to the side whose channel carries its net, so no plate
line passes over a unit and the two nets never share a channel. Along both sides
of each top line runs a met4 line on VSS, so that no unit's bottom plate sees the
top net. The top lines join above the array, beyond the met3 on VSS there, and
the lsb lines below it, over met3 on VSS.
Strips on VSS run between the rows. The dummies, ring and inner, have both plates
tied and joined to the shields.
"""

from dataclasses import dataclass, field
from pathlib import Path

from dufpal import design as descriptions
from dufpal import rules as r
from dufpal import wires
from dufpal.design import DesignError, Integer, Text
from dufpal.geometry import Cell, Rect, magic_script
from dufpal.primitives import fringe

DUMMY = "."
TOP_NETS = ("top", "lsb")

TRACK = 400  # met2 track lane, wide enough for a via pad beside a plain track
SHIELD_CLEARANCE = r.M3_SPACE  # shield to the met3 frames beside the channel
# a strip on VSS between rows, on met1 to met3, keeps each unit's plates from the next row's
STRIP = fringe.VIA3 + 2 * fringe.VIA3_M3_END + 10  # wide enough for a via3 from a vss line above it
ROW_GAP = STRIP + 2 * r.M3_SPACE
BUS_WIDTH = r.VIA2 + 2 * fringe.VIA3_M3_END + 10
BUS_PITCH = BUS_WIDTH + r.M3_SPACE
LINE = fringe.VIA3 + 2 * fringe.VIA3_M4_ENCLOSURE + 10  # wide enough for a via3 on the vss line
# met3 on VSS past each side of the lsb join, so that the join's edges lie over it and not beside the bus
JOIN_MARGIN = 600
# fewest lanes, so that both met4 lines lie over the shield with the met4 spacing between them
LEAST_LANES = 4
VIA3_CLEARANCE = 150  # via3.2 less 2 x via3.4, with the met3 end of a via3 and some margin
STUB = r.VIA1


class Groups:
    """Mapping of group name to its cell, unit count, top net and, for a bridge, the net of its bottom plate."""

    def check(self, path, key, value):
        if not isinstance(value, dict) or not value:
            raise DesignError(path, key, f"expected a mapping of groups, got {type(value).__name__} {value!r}")
        checked = {}
        for name, group in value.items():
            full = f"{key}.{name}"
            if not isinstance(name, str) or not name.isidentifier() or name != name.lower():
                raise DesignError(path, full, "a group name must be a lower-case identifier, as it names a net")
            if name in TOP_NETS or name == "vss":
                raise DesignError(path, full, f"{name} is a net of the array itself")
            schema = {"cell": Text(), "count": Integer(1, 256), "top": Text(choices=TOP_NETS)}
            extra = {"bottom": Text(choices=TOP_NETS)} if isinstance(group, dict) and "bottom" in group else {}
            checked[name] = descriptions.check_mapping(path, full, {**schema, **extra}, group)
        return checked


class Pattern:
    """Rows of the inner array, top row first, each a list of group names separated by spaces ('.' for a dummy)."""

    def check(self, path, key, value):
        if not isinstance(value, list) or not value:
            raise DesignError(path, key, f"expected a list of rows, got {type(value).__name__} {value!r}")
        rows = []
        for index, row in enumerate(value):
            if not isinstance(row, str) or not row.split():
                raise DesignError(path, f"{key}[{index}]", f"expected a row of names, got {row!r}")
            rows.append(row.split())
        if len({len(row) for row in rows}) != 1:
            raise DesignError(path, key, "rows of unequal length")
        return rows


SCHEMA = {
    "cells": {"unit": Text(), "half_unit": Text(), "bridge": Text()},
    "groups": Groups(),
    "pattern": Pattern(),
}


def load_cells(design):
    """The fringe descriptions that the array names, read from the folder of its own description."""
    folder = Path(design["path"]).parent
    shapes = {}
    for role, name in design["cells"].items():
        try:
            cell = descriptions.load(folder / f"{name}.yaml", {"fringe": fringe})
        except DesignError as error:
            raise DesignError(design["path"], f"cells.{role}", f"names a description that can't be used ({error})")
        shapes[role] = fringe.geometry(cell)
    return shapes


def validate(design):
    path = design["path"]
    shapes = load_cells(design)
    sizes = {(shape.outline_width, shape.outline_height) for shape in shapes.values()}
    if len(sizes) != 1:
        raise DesignError(path, "cells", "the cells differ in outline, so they can't share slots")
    pattern = design["pattern"]
    counts = {}
    for row in pattern:
        for name in row:
            if name != DUMMY and name not in design["groups"]:
                raise DesignError(path, "pattern", f"{name} is not a group")
            counts[name] = counts.get(name, 0) + 1
    for name, group in design["groups"].items():
        if group["cell"] not in shapes:
            raise DesignError(path, f"groups.{name}.cell", f"{group['cell']} is not one of {', '.join(shapes)}")
        if counts.get(name, 0) != group["count"]:
            raise DesignError(path, "pattern", f"holds {counts.get(name, 0)} units of {name}, not {group['count']}")
        if group.get("bottom") == group["top"]:
            raise DesignError(path, f"groups.{name}.bottom", f"{group['top']} would join the two plates of {name}")


def bottom_net(name, group):
    return group.get("bottom", name)


def ports(design):
    """Port nets in order: each group's own bottom-plate line, then the top nets that plates reach, and vss."""
    groups = design["groups"].values()
    lines = [name for name, group in design["groups"].items() if "bottom" not in group]
    used = {group["top"] for group in groups} | {group["bottom"] for group in groups if "bottom" in group}
    return lines + [net for net in TOP_NETS if net in used] + ["vss"]


def centroid_groups(design):
    nets = [bottom_net(name, group) for name, group in design["groups"].items()]
    return {"kind": "capacitor", "groups": nets, "dummy": "vss"}


def lane_counts(design):
    """Tracks that each column sends to the channel on its right: one per group with a unit in the column."""
    rows = design["pattern"]
    columns = len(rows[0])
    return [len({row[column] for row in rows} - {DUMMY} - bridged(design)) for column in range(columns)]


def bridged(design):
    return {name for name, group in design["groups"].items() if "bottom" in group}


class Plan:
    """Slot and channel sizes of one array, in nm, with the ring included in the grid."""

    def __init__(self, design):
        self.shapes = load_cells(design)
        self.shape = self.shapes["unit"]
        inner = design["pattern"]
        self.grid = [[DUMMY] * (len(inner[0]) + 2)]
        self.grid += [[DUMMY] + row + [DUMMY] for row in inner]
        self.grid += [[DUMMY] * (len(inner[0]) + 2)]
        self.rows, self.columns = len(self.grid), len(self.grid[0])
        self.lanes = max(lane_counts(design) + [LEAST_LANES])
        self.channel = 2 * SHIELD_CLEARANCE + self.lanes * TRACK
        self.pitch_x = self.shape.outline_width + self.channel
        self.pitch_y = self.shape.outline_height + ROW_GAP
        self.width = self.columns * self.pitch_x
        self.height = self.rows * self.pitch_y - ROW_GAP

    def origin(self, row, column):
        """Lower left corner of the slot of grid row (top row 0) and column."""
        return column * self.pitch_x + self.channel, (self.rows - 1 - row) * self.pitch_y

    def track_x(self, column, lane):
        left = column * self.pitch_x + SHIELD_CLEARANCE
        return left + lane * TRACK + TRACK // 2

    def shield(self, column):
        left = column * self.pitch_x + SHIELD_CLEARANCE
        return left, left + self.lanes * TRACK

    def net(self, column):
        """The one plate net whose line runs in the channel left of the column: top, then lsb, alternately."""
        return TOP_NETS[column % 2]

    def side(self, column, net):
        """Where a plate on the net leaves a unit of the column: to the channel that carries its net."""
        return "left" if self.net(column) == net else "right"

    def line(self, column):
        """x range of the plate line down the middle of the channel left of the column."""
        middle = column * self.pitch_x + self.channel // 2
        return middle - LINE // 2, middle - LINE // 2 + LINE

    def reach(self):
        """How far a plate's met4 runs past the cell's side to the far edge of the line."""
        return self.channel // 2 + LINE - LINE // 2


@dataclass
class Frame:
    """Where a block that places the array meets it: the bus lines (y and right end), the plate joins, the vss met3."""

    plan: Plan
    bus: dict = field(default_factory=dict)
    joins: dict = field(default_factory=dict)
    floor: Rect | None = None
    vss: Rect | None = None


def assemble(design):
    """The array as a cell, and its frame."""
    plan = Plan(design)
    shapes = plan.shapes
    groups = design["groups"]
    shape = plan.shape
    top = Cell(design["cell"])
    cells = {role: fringe.draw(each) for role, each in shapes.items()}
    dummy = fringe.draw(shape, tied=True)
    lines = [name for name in ports(design) if name in groups]
    under = (-ROW_GAP - BUS_WIDTH - 2 * JOIN_MARGIN, -ROW_GAP)
    bus_y = {name: under[0] - ROW_GAP - BUS_WIDTH // 2 - index * BUS_PITCH for index, name in enumerate(lines)}
    middle = shape.outline_height // (2 * r.GRID) * r.GRID

    # units, stubs and tracks
    reach = {}
    plates = {net: {} for net in TOP_NETS}
    for column in range(plan.columns):
        names = [plan.grid[row][column] for row in range(plan.rows)]
        order = [name for name in dict.fromkeys(names) if name != DUMMY and name in lines]
        for row, name in enumerate(names):
            x, y = plan.origin(row, column)
            if name == DUMMY:
                top.place(dummy, x, y)
                left, right = plan.shield(column)
                top.paint("m3", Rect(right, y + middle - BUS_WIDTH // 2, x + shape.dx + fringe.FRAME, y + middle + BUS_WIDTH // 2))
                continue
            group = groups[name]
            own = shapes[group["cell"]]
            top.place(cells[group["cell"]], x, y)
            side = plan.side(column, group["top"])
            bottom = plan.side(column, group["bottom"]) if "bottom" in group else "none"
            upper, lower = fringe.exits(top, own, x, y, side, bottom, plan.reach())
            plates[group["top"]].setdefault(column if side == "left" else column + 1, []).append(upper)
            if lower is not None:
                plates[group["bottom"]].setdefault(column if bottom == "left" else column + 1, []).append(lower)
                continue
            track = plan.track_x(column + 1, order.index(name))
            stub_y = y + middle
            frame = x + own.dx + own.plate_width - fringe.FRAME
            top.paint("m1", Rect(frame, stub_y - STUB // 2, track + STUB // 2 + r.VIA1_END, stub_y + STUB // 2))
            top.paint("via1", wires.centred(track, stub_y, r.VIA1, r.VIA1))
            top.paint("m2", wires.centred(track, stub_y, r.VIA1, r.VIA1 + 2 * r.VIA1_END))
            highest = reach.get((name, column), (track, stub_y))[1]
            reach[(name, column)] = (track, max(highest, stub_y))

    # tracks down to the bus
    for (name, column), (track, highest) in reach.items():
        low = bus_y[name]
        top.paint("m2", Rect(track - r.M2_WIDTH // 2, low, track + r.M2_WIDTH // 2, highest))
        top.paint("via2", wires.centred(track, low, r.VIA2, r.VIA2))
        top.paint("m2", wires.centred(track, low, r.VIA2, r.VIA2 + 2 * r.VIA2_M2_END))

    # bus lines, from the left edge to the group's last track
    frame = Frame(plan)
    for name in lines:
        right = max(track for (group, _), (track, _) in reach.items() if group == name) + BUS_WIDTH // 2
        line = top.paint("m3", Rect(0, bus_y[name] - BUS_WIDTH // 2, right, bus_y[name] + BUS_WIDTH // 2))
        frame.bus[name] = line
        top.label(name, "m3", Rect(0, line.bottom, BUS_WIDTH, line.top), port=ports(design).index(name) + 1)

    # shields over the channels, joined by a vss line above the array
    vss_bottom = plan.height + ROW_GAP
    vss = top.paint("m3", Rect(0, vss_bottom, plan.width, vss_bottom + BUS_WIDTH))
    frame.vss = vss
    for column in range(plan.columns):
        left, right = plan.shield(column)
        top.paint("m3", Rect(left, 0, right, vss.top))
    top.label("vss", "m3", Rect(0, vss.bottom, BUS_WIDTH, vss.top), port=ports(design).index("vss") + 1)

    # strips between the rows: met3 across the channels into the shields, met1, met2 and met4 beside the
    # units only; the met4 keeps a unit's bottom plate from the top plate's met4 of the unit below
    strips = [plan.origin(row - 1, 0)[1] - r.M3_SPACE - STRIP for row in range(1, plan.rows)]
    for row, low in enumerate(strips, 1):
        top.paint("m3", Rect(0, low, plan.width, low + STRIP))
        for column in range(plan.columns):
            x, _ = plan.origin(row, column)
            for layer in ("m1", "m2", "m4"):
                top.paint(layer, Rect(x, low, x + shape.outline_width, low + STRIP))
            middle = x + shape.outline_width // 2
            for via, size in (("via1", r.VIA1), ("via2", r.VIA2)):
                top.paint(via, wires.centred(middle, low + STRIP // 2, shape.outline_width - 2 * fringe.CUT_INSET, size))
            # the via3 stays clear of those of the vss lines that may end on the strip beside the unit
            top.paint("via3", wires.centred(middle, low + STRIP // 2, shape.outline_width - 2 * VIA3_CLEARANCE, fringe.VIA3))

    # met3 on vss under the lsb join, joined to the shields
    floor = top.paint("m3", Rect(0, under[0], plan.width, under[1]))
    frame.floor = floor
    for column in range(plan.columns):
        left, right = plan.shield(column)
        top.paint("m3", Rect(left, floor.bottom, right, 0))

    # plate lines down the channels, the top net joined above the array and the lsb net below it
    above = Rect(0, vss.top + fringe.M4_SPACE, plan.width, vss.top + fringe.M4_SPACE + BUS_WIDTH)
    joins = {"top": above, "lsb": floor}
    for net, channels in plates.items():
        if not channels:
            continue
        xs = []
        join = joins[net]
        middle_y = (join.bottom + join.top) // 2
        for channel, stubs in channels.items():
            left, right = plan.line(channel)
            xs += [left, right]
            low = min([middle_y - BUS_WIDTH // 2] + [stub.bottom for stub in stubs])
            high = max([middle_y + BUS_WIDTH // 2] + [stub.top for stub in stubs])
            top.paint("m4", Rect(left, low, right, high))
        join = top.paint("m4", wires.centred((min(xs) + max(xs)) // 2, middle_y, max(xs) - min(xs), BUS_WIDTH))
        top.label(net, "m4", join, port=ports(design).index(net) + 1)
        frame.joins[net] = join

    # vss lines on met4 along both sides of each top line, so that the units beside it see vss and not the
    # top net; they run as far down as the line, are broken where top plates cross them and are tied to
    high = vss.bottom - fringe.M4_SPACE
    for column, stubs in plates["top"].items():
        lowest = min(stub.bottom for stub in stubs)
        low = max([y for y in strips if y < lowest] or [floor.top + fringe.M4_SPACE])
        left = column * plan.pitch_x
        for x0 in (left, left + plan.channel - LINE):
            crossing = [stub for stub in stubs if stub.left < x0 + LINE and x0 < stub.right]
            gaps = sorted((stub.bottom - fringe.M4_SPACE, stub.top + fringe.M4_SPACE) for stub in crossing)
            start = low
            for bottom, upper in gaps + [(high, high)]:
                held = [y for y in strips if start <= y and y + STRIP <= bottom]
                if held:
                    top.paint("m4", Rect(x0, start, x0 + LINE, bottom))
                    for y in held:
                        via_y = y + (STRIP - fringe.VIA3) // 2
                        top.paint("via3", Rect(x0 + fringe.VIA3_M4_ENCLOSURE, via_y, x0 + LINE - fringe.VIA3_M4_ENCLOSURE, via_y + fringe.VIA3))
                start = max(start, upper)
    return top, frame


def layout(design, out):
    top, _ = assemble(design)
    return magic_script(top, f"{out}/gds/{design['cell']}.gds", f"{out}/lef/{design['cell']}.lef")


def netlist(design):
    nets = " ".join(ports(design))
    return (
        f"* common-centroid array of fringe capacitors, values from extraction\n"
        f".subckt {design['cell']} {nets}\n"
        f".ends {design['cell']}\n"
    )
