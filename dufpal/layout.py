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
class Segment:
    """One met2 track piece of a net in a channel, with the pins and met3 columns it joins."""

    net: str
    pins: list
    columns: list
    track: int = -1
    extent: tuple | None = None
    partner_track: int | None = None
    kind: str = "all"
    twisted: bool = False

    @property
    def span(self):
        if self.extent is not None:
            return self.extent
        xs = [x for x, _, _ in self.pins] + self.columns
        return (min(xs) - TRACK_REACH, max(xs) + TRACK_REACH)


@dataclass
class Channel:
    """Routing space between rows; pins maps a net to the pins (x, y, side) that reach it here."""

    name: str
    pins: dict = field(default_factory=dict)
    segments: list = field(default_factory=list)
    count: int = 0
    bottom: int = 0

    def add(self, net, x, y, side):
        self.pins.setdefault(net, []).append((x, y, side))

    @property
    def height(self):
        return 2 * CHANNEL_MARGIN + max(self.count - 1, 0) * TRACK_PITCH

    def track_y(self, segment):
        return self.bottom + CHANNEL_MARGIN + segment.track * TRACK_PITCH


def overlaps(first, second):
    return first[0] < second[1] + r.M2_SPACE and second[0] < first[1] + r.M2_SPACE


def mirrored_span(span):
    return (-span[1], -span[0])


TWIST = 500  # half-width of the crossing of a twisted pair about the axis
TWIST_CLEAR_OVER = 800  # nearest pin or column to the axis of the net that crosses on met3
TWIST_CLEAR_UNDER = 300  # the same for the net that crosses on met2


def nearest_to_axis(segment):
    xs = [abs(x) for x, _, _ in segment.pins] + [abs(x) for x in segment.columns]
    return min(xs) if xs else None


def twist_order(pair):
    """The two segments of a stacked pair, the one to cross on met3 first, or None if they can't twist.

    A twisted pair swaps tracks at the axis: the lower net crosses from the lower
    track on the left to the upper track on the right on a met3 jumper, the upper net
    on a met2 jog at the axis. Each needs its pins and columns clear of the crossing.
    """
    if any(nearest_to_axis(segment) is None for segment in pair):
        return None
    over, under = sorted(pair, key=nearest_to_axis, reverse=True)
    left, right = over.span
    if left > -(TWIST + TRACK_REACH) or right < TWIST + TRACK_REACH:
        return None
    if nearest_to_axis(over) < TWIST_CLEAR_OVER or nearest_to_axis(under) < TWIST_CLEAR_UNDER:
        return None
    return [over, under]


def assign_tracks(channel, mirror):
    """Left-edge track assignment in which mirrored segments of a pair of nets share a track.

    Where a segment and its mirror image overlap (both cross the axis), the two are
    stacked on neighbouring tracks.
    """
    groups = []
    done = set()
    for index, segment in enumerate(channel.segments):
        if index in done:
            continue
        done.add(index)
        partner = mirror.get(segment.net, segment.net)
        match = None
        if partner != segment.net:
            for other, candidate in enumerate(channel.segments):
                if other not in done and candidate.net == partner and candidate.span == mirrored_span(segment.span):
                    match = other
                    break
        if match is None:
            groups.append((False, [segment]))
            continue
        done.add(match)
        pair = sorted([segment, channel.segments[match]], key=lambda item: item.net)
        if not overlaps(pair[0].span, pair[1].span):
            groups.append((False, pair))
            continue
        ordered = twist_order(pair)
        if ordered:
            ordered[0].twisted = ordered[1].twisted = True
            pair = ordered
        groups.append((True, pair))
    groups.sort(key=lambda group: (min(item.span[0] for item in group[1]), group[1][0].net))

    occupied = []

    def free(track, segment):
        while len(occupied) <= track:
            occupied.append([])
        return all(not overlaps(segment.span, taken) for taken in occupied[track])

    for stacked, members in groups:
        track = 0
        while True:
            if stacked:
                span = (min(member.span[0] for member in members), max(member.span[1] for member in members))
                fits = all(free(track + offset, member) for offset, member in enumerate(members))
                fits = fits and all(
                    not overlaps(span, taken)
                    for spare in (track - 1, track + len(members))
                    if 0 <= spare < len(occupied)
                    for taken in occupied[spare]
                )
            else:
                fits = all(free(track, member) for member in members)
            if fits:
                break
            track += 1
        for offset, member in enumerate(members):
            member.track = track + offset if stacked else track
            occupied[member.track].append(member.span)
        if stacked:
            # keep the tracks beside a stacked pair empty over its span, so that each of the
            # two nets sees the other, and nothing else, at one pitch
            span = (min(member.span[0] for member in members), max(member.span[1] for member in members))
            for spare in (track - 1, track + len(members)):
                if spare >= 0:
                    free(spare, members[0])
                    occupied[spare].append(span)
        if stacked:
            members[0].partner_track = members[1].track
            members[1].partner_track = members[0].track
    channel.count = len([track for track in occupied if track])


def choose_columns(channels, mirror, keepout, guarded=()):
    """met3 columns of every net that reaches more than one channel.

    A net of a mirrored pair gets a column on each side where it has pins, placed as
    the mirror image of its partner's. A net of its own gets a mirrored pair of
    columns. No column of a net that reaches a guarded channel is placed within
    keepout of the axis.
    """
    reach = {}
    xs = {}
    for channel in channels:
        for net, pins in channel.pins.items():
            reach.setdefault(net, set()).add(channel.name)
            xs.setdefault(net, []).extend(x for x, _, _ in pins)
    shared = sorted(net for net in reach if len(reach[net]) > 1)

    # smallest slot whose metal, not only its centre, stays out of the keepout; no
    # column comes near the met3 jumpers of twisted pairs at the axis either
    clear_of_twists = -(-(TWIST + COLUMN_WIDTH + r.M3_SPACE) // COLUMN_PITCH)
    kept_out = max(clear_of_twists, -(-(keepout + COLUMN_WIDTH // 2) // COLUMN_PITCH))
    taken = set()

    def slot_near(want, lowest):
        """A free slot on the side of want, with its mirror slot free too."""
        sign = -1 if want < 0 else 1
        base = max(lowest, round(abs(want) / COLUMN_PITCH))
        for distance in range(400):
            for magnitude in (base + distance, base - distance):
                if magnitude < lowest:
                    continue
                slot = sign * magnitude
                if slot not in taken and -slot not in taken:
                    taken.update({slot, -slot})
                    return slot
        raise RuntimeError("no free met3 column")

    columns = {}
    for net in sorted(shared, key=lambda net: (-len(xs[net]), net)):
        if net in columns:
            continue
        lowest = kept_out if reach[net] & set(guarded) else clear_of_twists
        partner = mirror.get(net, net)
        left = sorted(x for x in xs[net] if x < 0)
        right = sorted(x for x in xs[net] if x > 0)
        if partner != net and partner in shared:
            columns[net] = {}
            columns[partner] = {}
            if left:
                slot = slot_near(left[len(left) // 2], lowest)
                columns[net]["left"] = slot * COLUMN_PITCH
                columns[partner]["right"] = -slot * COLUMN_PITCH
            if right:
                slot = slot_near(right[len(right) // 2], lowest)
                columns[net]["right"] = slot * COLUMN_PITCH
                columns[partner]["left"] = -slot * COLUMN_PITCH
        else:
            spread = sorted(abs(x) for x in xs[net])
            slot = slot_near(-spread[len(spread) // 2], lowest)
            columns[net] = {"left": slot * COLUMN_PITCH, "right": -slot * COLUMN_PITCH}
    return columns


def make_segments(channels, mirror, columns):
    """Splits each net's pins in each channel into segments, and adds the crossings that join both sides.

    A segment of one net of a mirrored pair and its counterpart of the other net are
    given the same span, mirrored, so that the two see the same wiring even where
    their pins differ (as the drains of an interdigitated pair do).
    """
    for channel in channels:
        for net, pins in channel.pins.items():
            partner = mirror.get(net, net)
            sides = columns.get(net, {})
            if partner == net:
                channel.segments.append(Segment(net, list(pins), list(sides.values())))
                continue
            left = [pin for pin in pins if pin[0] <= 0]
            right = [pin for pin in pins if pin[0] > 0]
            if not sides or (left and right):
                channel.segments.append(Segment(net, list(pins), list(sides.values()), kind="cross"))
            elif left:
                channel.segments.append(Segment(net, left, [sides["left"]] if "left" in sides else [], kind="left"))
            else:
                channel.segments.append(Segment(net, right, [sides["right"]] if "right" in sides else [], kind="right"))

    # a net with columns on both sides and no channel that joins them gets a crossing without pins
    for net, sides in columns.items():
        if len(sides) < 2:
            continue
        joined = any(
            set(sides.values()) <= set(segment.columns)
            for channel in channels
            for segment in channel.segments
            if segment.net == net
        )
        if joined:
            continue
        used = [index for index, channel in enumerate(channels) if net in channel.pins]
        middle = used[len(used) // 2]
        channels[middle].segments.append(Segment(net, [], list(sides.values()), kind="cross"))

    # a column that only one segment reaches joins nothing
    uses = {}
    for channel in channels:
        for segment in channel.segments:
            for x in segment.columns:
                uses[x] = uses.get(x, 0) + 1
    for channel in channels:
        for segment in channel.segments:
            segment.columns = [x for x in segment.columns if uses[x] > 1]

    counterpart = {"left": "right", "right": "left", "cross": "cross"}
    for channel in channels:
        for segment in channel.segments:
            partner = mirror.get(segment.net, segment.net)
            if partner == segment.net or segment.kind not in counterpart or segment.extent is not None:
                continue
            for other in channel.segments:
                if other.net == partner and other.kind == counterpart[segment.kind]:
                    mine, theirs = segment.span, mirrored_span(other.span)
                    union = (min(mine[0], theirs[0]), max(mine[1], theirs[1]))
                    segment.extent = union
                    other.extent = mirrored_span(union)
                    break


def build(cell, rows, mirror, ports, keepout=0, guarded_row=None):
    """Routes the rows into `cell`; ports maps each port net to its port number.

    keepout is a half-width about the axis in which no met3 column of a net that
    reaches the channels of guarded_row is placed (the row of the input pair, whose
    two drains a column there would couple unequally).
    """
    channels = []
    for index, row in enumerate(rows):
        below = Channel(f"gate{index}")
        above = Channel(f"strip{index}")
        for slot in row.slots:
            for net, x, y, side in slot.pins():
                (below if side == "down" else above).add(net, x, y, side)
        channels += [below, above]

    guarded = []
    if guarded_row is not None:
        guarded = [channels[2 * guarded_row].name, channels[2 * guarded_row + 1].name]
    columns = choose_columns(channels, mirror, keepout, guarded)
    make_segments(channels, mirror, columns)
    for channel in channels:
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
                (rect.mirrored() if slot.mirrored else rect).moved(slot.x, row.y)
                for slot in row.slots
                for layer, rect in slot.cell.shapes
                if layer in DIFF_LAYERS
            ]
            well = diffusion[0]
            for rect in diffusion[1:]:
                well = well.union(rect)
            cell.paint("nwell", Rect(well.left - NWELL_MARGIN, well.bottom - NWELL_MARGIN, well.right + NWELL_MARGIN, well.top + NWELL_MARGIN))

    # tracks, stubs and vias
    labelled = {}
    reach = {}
    for index, channel in enumerate(channels):
        row = rows[index // 2]
        for segment in channel.segments:
            own = channel.track_y(segment)
            other = own
            if segment.partner_track is not None:
                other = channel.bottom + CHANNEL_MARGIN + segment.partner_track * TRACK_PITCH
            low, high = min(own, other), max(own, other)
            twisted = segment.twisted

            # a twisted pair swaps tracks at the axis, so the left part of one net mirrors the
            # right part of the other; the lower net crosses on met3, the upper one on met2
            left, right = segment.span
            if not twisted:
                parts = {"left": own, "right": own}
                labelled.setdefault(segment.net, cell.paint("m2", Rect(left, own - TRACK // 2, right, own + TRACK // 2)))
            elif own == low:
                parts = {"left": low, "right": high}
                labelled.setdefault(segment.net, cell.paint("m2", Rect(left, low - TRACK // 2, -TWIST + TRACK_REACH, low + TRACK // 2)))
                cell.paint("m2", Rect(TWIST - TRACK_REACH, high - TRACK // 2, right, high + TRACK // 2))
                edge = r.VIA2 // 2 + r.VIA2_M3_ENCLOSURE + 5
                for x, y in ((-TWIST, low), (TWIST, high)):
                    cell.paint("via2", Rect(x - r.VIA2 // 2, y - r.VIA2 // 2, x + r.VIA2 // 2, y + r.VIA2 // 2))
                cell.paint("m3", Rect(-TWIST - edge, low - edge, -TWIST + edge, high + edge))
                cell.paint("m3", Rect(-TWIST - edge, high - edge, TWIST + edge, high + edge))
            else:
                parts = {"left": high, "right": low}
                labelled.setdefault(segment.net, cell.paint("m2", Rect(left, high - TRACK // 2, TRACK // 2, high + TRACK // 2)))
                cell.paint("m2", Rect(-(TRACK // 2), low - TRACK // 2, TRACK // 2, high + TRACK // 2))
                cell.paint("m2", Rect(-(TRACK // 2), low - TRACK // 2, right, low + TRACK // 2))

            # in a stacked pair the stubs of both nets cross both tracks, so each couples alike
            half = r.VIA1 // 2
            for x, pin_y, side in segment.pins:
                pin_y += row.y
                track = parts["left" if x < 0 else "right"]
                if side == "up":
                    cell.paint("m1", Rect(x - half, pin_y - 5, x + half, high + STUB_REACH))
                else:
                    cell.paint("m1", Rect(x - half, low - STUB_REACH, x + half, pin_y + 5))
                cell.paint("via1", Rect(x - half, track - half, x + half, track + half))

            # a column of a stacked net also reaches its partner's track, so both columns match
            for x in segment.columns:
                track = parts["left" if x < 0 else "right"]
                top, bottom = reach.get(x, (track, track))
                reach[x] = (min(top, low), max(bottom, high))
                cell.paint("via2", Rect(x - r.VIA2 // 2, track - r.VIA2 // 2, x + r.VIA2 // 2, track + r.VIA2 // 2))

    edge = r.VIA2 // 2 + r.VIA2_M3_ENCLOSURE + 5
    for x, (low, high) in reach.items():
        half = COLUMN_WIDTH // 2
        cell.paint("m3", Rect(x - half, low - edge, x + half, high + edge))

    for net, number in ports.items():
        cell.label(net, "m2", labelled[net], port=number)
    return channels, columns
