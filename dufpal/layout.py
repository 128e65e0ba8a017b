"""Rows of devices with routing channels between them, routed by nets.

Each row has a gate channel below it and a drain-source channel above it. A pin
of a device reaches its net's met2 track in the adjacent channel on a met1 stub
and a via1. A net that appears in more than one channel is joined by met3
columns with a via2 on each of its tracks. Rows are placed mirror-symmetric about
x = 0: a pair of nets (such as op and on) gets mirrored tracks and columns, so
both sides of a differential circuit see the same wiring.
"""

from dataclasses import dataclass, field

from dufpal import rules as r
from dufpal.geometry import Cell, Rect

GAP = 300  # between the extents of neighbouring devices in a row
TRACK = r.VIA2  # met2 track height, enough for via2
TRACK_PITCH = 460
CHANNEL_MARGIN = 300
TRACK_REACH = r.VIA2 // 2 + r.VIA2_M2_END + 5  # met2 beyond the centre of its last via
STUB_REACH = r.VIA1 // 2 + r.VIA1_END  # met1 beyond the centre of its via
COLUMN_WIDTH = r.VIA2 + 2 * r.VIA2_M3_ENCLOSURE + 10
COLUMN_PITCH = 680
NWELL_MARGIN = r.NWELL_PDIFF_ENCLOSURE + 20
DIFF_LAYERS = {"pdiff", "pdc", "pmos", "nsd", "nsc", "ndiff", "ndc", "nmos", "psd", "psc"}


@dataclass
class Slot:
    cell: Cell
    nets: dict
    x: int = 0
    mirrored: bool = False

    def pins(self):
        for pin in self.cell.pins:
            net = self.nets[pin.terminal]
            x = self.x - pin.x if self.mirrored else self.x + pin.x
            yield net, x, pin.y, pin.side


@dataclass
class Row:
    kind: str
    slots: list
    y: int = 0

    @property
    def bottom(self):
        return min(slot.cell.extent.bottom for slot in self.slots)

    @property
    def top(self):
        return max(slot.cell.extent.top for slot in self.slots)


def mirror_nets(nets, mirror):
    return {terminal: mirror.get(net, net) for terminal, net in nets.items()}


def symmetric_row(kind, centre, side, mirror, taps=None):
    """Places the centre items about x = 0, the side items outwards on the left and mirrored on the right.

    centre and side hold (cell, nets) pairs; side runs from the centre outwards. A tap
    cell, when given, closes both ends of the row.
    """
    slots = []
    width = sum(cell.extent.width for cell, _ in centre) + GAP * max(len(centre) - 1, 0)
    cursor = -r.snap(width / 2)
    for cell, nets in centre:
        slots.append(Slot(cell, nets, cursor - cell.extent.left))
        cursor += cell.extent.width + GAP
    left = -r.snap(width / 2) - GAP
    outer = list(side)
    if taps is not None:
        outer.append(taps)
    for cell, nets in outer:
        x = left - cell.extent.right
        slots.append(Slot(cell, nets, x))
        slots.append(Slot(cell, mirror_nets(nets, mirror), -x, mirrored=True))
        left = x + cell.extent.left - GAP
    return Row(kind, slots)


@dataclass
class Channel:
    """Routing space between rows; pins maps a net to the pins (x, y, side) that reach it here."""

    name: str
    pins: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    count: int = 0
    bottom: int = 0

    def add(self, net, x, y, side):
        self.pins.setdefault(net, []).append((x, y, side))

    @property
    def height(self):
        return 2 * CHANNEL_MARGIN + max(self.count - 1, 0) * TRACK_PITCH

    def track_y(self, net):
        return self.bottom + CHANNEL_MARGIN + self.tracks[net] * TRACK_PITCH


def overlaps(first, second):
    return first[0] < second[1] + r.M2_SPACE and second[0] < first[1] + r.M2_SPACE


def assign_tracks(channel, mirror):
    """Left-edge track assignment; a pair of mirrored nets shares one track where the two fit."""
    done = set()
    groups = []
    for net in channel.spans:
        if net in done:
            continue
        partner = mirror.get(net)
        if partner in channel.spans and partner != net:
            first, second = channel.spans[net], channel.spans[partner]
            if overlaps(first, second):
                groups.append([net])
                groups.append([partner])
            else:
                groups.append([net, partner])
            done.update({net, partner})
        else:
            groups.append([net])
            done.add(net)
    groups.sort(key=lambda group: (min(channel.spans[net][0] for net in group), group[0]))

    occupied = []
    for group in groups:
        for index in range(len(occupied) + 1):
            if index == len(occupied):
                occupied.append([])
            if all(not overlaps(channel.spans[net], taken) for net in group for taken in occupied[index]):
                for net in group:
                    channel.tracks[net] = index
                    occupied[index].append(channel.spans[net])
                break
    channel.count = len(occupied)


def column_slots(channels, mirror):
    """Chooses met3 column positions (x) for every net that is in more than one channel."""
    places = {}
    for channel in channels:
        for net, pins in channel.pins.items():
            places.setdefault(net, set()).add(channel.name)
            places.setdefault((net, "x"), []).extend(x for x, _, _ in pins)
    nets = sorted(net for net in places if isinstance(net, str) and len(places[net]) > 1)

    taken = set()
    columns = {}

    def nearest_free(want, pair):
        base = round(want / COLUMN_PITCH)
        for distance in range(200):
            for slot in (base + distance, base - distance):
                if slot in taken or (pair and (slot == 0 or -slot in taken)):
                    continue
                return slot
        raise RuntimeError("no free met3 column")

    for net in sorted(nets, key=lambda net: -len(places[(net, "x")])):
        if net in columns:
            continue
        xs = sorted(places[(net, "x")])
        want = xs[len(xs) // 2]
        partner = mirror.get(net)
        if partner and partner != net and partner in nets:
            slot = nearest_free(want, pair=True)
            taken.update({slot, -slot})
            columns[net] = [slot * COLUMN_PITCH]
            columns[partner] = [-slot * COLUMN_PITCH]
        elif 0 not in taken:
            taken.add(0)
            columns[net] = [0]
        else:
            slot = nearest_free(abs(want) or COLUMN_PITCH, pair=True)
            taken.update({slot, -slot})
            columns[net] = [-abs(slot) * COLUMN_PITCH, abs(slot) * COLUMN_PITCH]
    return columns


def build(cell, rows, mirror, ports):
    """Routes the rows into `cell`; ports maps each port net to its port number."""
    channels = []
    for index, row in enumerate(rows):
        below = Channel(f"gate{index}")
        above = Channel(f"strip{index}")
        for slot in row.slots:
            for net, x, y, side in slot.pins():
                (below if side == "down" else above).add(net, x, y, side)
        channels += [below, above]

    columns = column_slots(channels, mirror)
    for channel in channels:
        for net, pins in channel.pins.items():
            xs = [x for x, _, _ in pins] + columns.get(net, [])
            channel.spans[net] = (min(xs) - TRACK_REACH, max(xs) + TRACK_REACH)
        assign_tracks(channel, mirror)

    # vertical stack: gate channel, row, strip channel, next row's gate channel ...
    y = 0
    for index, row in enumerate(rows):
        below, above = channels[2 * index], channels[2 * index + 1]
        below.bottom = y
        y += below.height
        row.y = y - row.bottom
        y = row.y + row.top
        above.bottom = y
        y += above.height

    for row in rows:
        for slot in row.slots:
            cell.place(slot.cell, slot.x, row.y, slot.mirrored)
        if row.kind == "pfet":
            diffusion = [
                instance_rect
                for slot in row.slots
                for layer, rect in slot.cell.shapes
                if layer in DIFF_LAYERS
                for instance_rect in [(rect.mirrored() if slot.mirrored else rect).moved(slot.x, row.y)]
            ]
            well = diffusion[0]
            for rect in diffusion[1:]:
                well = well.union(rect)
            cell.paint("nwell", Rect(well.left - NWELL_MARGIN, well.bottom - NWELL_MARGIN, well.right + NWELL_MARGIN, well.top + NWELL_MARGIN))

    # tracks, stubs and vias
    track_rects = {}
    reach = {}
    for index, channel in enumerate(channels):
        row = rows[index // 2]
        for net, pins in channel.pins.items():
            track = channel.track_y(net)
            left, right = channel.spans[net]
            rect = cell.paint("m2", Rect(left, track - TRACK // 2, right, track + TRACK // 2))
            track_rects.setdefault(net, rect)
            for x, pin_y, side in pins:
                pin_y += row.y
                half = r.VIA1 // 2
                if side == "up":
                    cell.paint("m1", Rect(x - half, pin_y - 5, x + half, track + STUB_REACH))
                else:
                    cell.paint("m1", Rect(x - half, track - STUB_REACH, x + half, pin_y + 5))
                cell.paint("via1", Rect(x - half, track - half, x + half, track + half))
            if net in columns:
                low, high = reach.get(net, (track, track))
                reach[net] = (min(low, track), max(high, track))
                for x in columns[net]:
                    half = r.VIA2 // 2
                    cell.paint("via2", Rect(x - half, track - half, x + half, track + half))

    for net, xs in columns.items():
        low, high = reach[net]
        for x in xs:
            half = COLUMN_WIDTH // 2
            edge = r.VIA2 // 2 + r.VIA2_M3_ENCLOSURE + 5
            cell.paint("m3", Rect(x - half, low - edge, x + half, high + edge))

    for net, number in ports.items():
        cell.label(net, "m2", track_rects[net], port=number)
    return channels, columns
