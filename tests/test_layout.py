from pathlib import Path

import klayout.db as kdb
import pytest
from magic_gds import written_by_magic

from dufpal import layout as routing
from dufpal import registry
from dufpal import rules as r
from dufpal.layout import Channel, Segment, assign_tracks, choose_columns
from dufpal.primitives import diffpair

ROOT = Path(__file__).resolve().parent.parent
GENERATORS = {"diffpair_test": diffpair}
PORTS = {"diffpair_test": ["drain_a", "drain_b", "gate_a", "gate_b", "source", "vss"]}

# GDS layers as Magic's sky130A technology writes them
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
MET3 = (70, 20)


def routed(name, out):
    """Runs the cell's layout and keeps what dufpal.layout.build was given and returned."""
    record = {}
    build = routing.build

    def spy(cell, rows, mirror, ports, keepout=0, guarded_row=None):
        channels, columns = build(cell, rows, mirror, ports, keepout, guarded_row)
        record.update(cell=cell, rows=rows, mirror=mirror, ports=ports, keepout=keepout, guarded_row=guarded_row)
        record.update(channels=channels, columns=columns)
        return channels, columns

    cell = registry.load(ROOT / "designs" / f"{name}.yaml")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(routing, "build", spy)
        record["script"] = GENERATORS[name].layout(cell, out)
    return record


def segments(record):
    for channel in record["channels"]:
        for segment in channel.segments:
            yield channel, segment


def track_rect(channel, segment):
    y = channel.track_y(segment)
    return routing.Rect(segment.span[0], y - routing.TRACK // 2, segment.span[1], y + routing.TRACK // 2)


# left-edge track assignment on channels written here


def channel_of(*spans, mirror=None):
    channel = Channel("test")
    for net, span in spans:
        channel.segments.append(Segment(net, [], [], extent=span))
    assign_tracks(channel, mirror or {})
    return channel


def tracks(channel):
    return {segment.net: segment.track for segment in channel.segments}


@pytest.mark.parametrize(
    "spans, expected",
    [
        ([("long", (0, 5000)), ("short", (1000, 2000))], {"long": 0, "short": 1}),
        ([("short", (1000, 2000)), ("long", (0, 5000))], {"long": 0, "short": 1}),
        ([("short", (0, 1000)), ("long", (500, 5000))], {"short": 0, "long": 1}),
        ([("long", (500, 5000)), ("short", (0, 1000))], {"short": 0, "long": 1}),
    ],
    ids=["long-first", "long-first-listed-last", "short-first", "short-first-listed-last"],
)
def test_left_edge_takes_segments_by_their_left_end(spans, expected):
    channel = channel_of(*spans)

    assert tracks(channel) == expected
    assert channel.count == 2


def test_segments_at_the_spacing_limit_share_a_track():
    channel = channel_of(("a", (0, 1000)), ("b", (1000 + r.M2_SPACE, 2000)))

    assert tracks(channel) == {"a": 0, "b": 0}
    assert channel.count == 1


def test_segment_one_step_inside_the_spacing_limit_takes_the_next_track():
    channel = channel_of(("a", (0, 1000)), ("b", (1000 + r.M2_SPACE - r.GRID, 2000)))

    assert tracks(channel) == {"a": 0, "b": 1}
    assert channel.count == 2


def test_left_edge_reuses_the_lowest_free_track():
    channel = channel_of(
        ("long", (0, 5000)),
        ("short", (1000, 2000)),
        ("after_short", (2000 + r.M2_SPACE, 3000)),
        ("after_long", (5000 + r.M2_SPACE, 6000)),
    )

    assert tracks(channel) == {"long": 0, "short": 1, "after_short": 1, "after_long": 0}


def test_left_edge_needs_no_more_tracks_than_the_densest_point():
    spans = [(0, 3000), (500, 1000), (1200, 4000), (3200, 5000), (4200, 6000), (100, 400), (5200, 7000)]
    channel = channel_of(*[(f"n{index}", span) for index, span in enumerate(spans)])

    edges = sorted({edge for span in spans for edge in span})
    density = max(sum(1 for left, right in spans if left - r.M2_SPACE < x < right + r.M2_SPACE) for x in edges)
    assert channel.count == density


def test_mirrored_pair_shares_one_track():
    mirror = {"op": "on", "on": "op"}
    channel = channel_of(("op", (-3000, -1000)), ("other", (-4000, -2500)), ("on", (1000, 3000)), mirror=mirror)

    assert tracks(channel)["op"] == tracks(channel)["on"]
    assert tracks(channel)["other"] == 0
    assert all(segment.partner_track is None for segment in channel.segments)


def test_mirrored_pair_across_the_axis_is_stacked_on_neighbouring_tracks():
    mirror = {"inp": "inn", "inn": "inp"}
    channel = channel_of(("inp", (-2000, 2000)), ("inn", (-2000, 2000)), ("tail", (2200, 3000)), mirror=mirror)

    found = {segment.net: segment for segment in channel.segments}
    assert {found["inp"].track, found["inn"].track} == {0, 1}
    assert found["inp"].partner_track == found["inn"].track
    assert found["inn"].partner_track == found["inp"].track
    assert found["tail"].track == 0


def test_tracks_beside_a_stacked_pair_stay_empty_over_its_span():
    mirror = {"dp": "dn", "dn": "dp"}
    channel = channel_of(
        ("low", (-3000, -2500)),
        ("dp", (-2000, 1000)),
        ("dn", (-1000, 2000)),
        ("above", (-500, 500)),
        ("beside", (2000 + r.M2_SPACE, 3000)),
        mirror=mirror,
    )

    found = tracks(channel)
    assert {found["dp"], found["dn"]} == {0, 1}
    assert found["low"] == 0 and found["beside"] == 0
    assert found["above"] == 3
    assert channel.count == 4


def test_mirrored_pair_just_apart_at_the_axis_shares_a_track():
    mirror = {"op": "on", "on": "op"}
    half = r.M2_SPACE // 2
    channel = channel_of(("op", (-2000, -half)), ("on", (half, 2000)), mirror=mirror)

    assert tracks(channel) == {"op": 0, "on": 0}
    assert all(segment.partner_track is None for segment in channel.segments)


# met3 columns near the axis


GUARDED = ["gate0", "strip0"]


def test_a_net_away_from_the_guarded_row_may_come_nearer_the_axis():
    columns = choose_columns(two_channels(), {}, 3000, ["gate1"])

    reach = routing.TWIST + routing.COLUMN_WIDTH + r.M3_SPACE
    assert columns["x"]["right"] == -(-reach // routing.COLUMN_PITCH) * routing.COLUMN_PITCH


def two_channels():
    channels = []
    for name in ("gate0", "strip0"):
        channel = Channel(name)
        channel.add("x", -100, 0, "up")
        channel.add("x", 100, 0, "up")
        channels.append(channel)
    return channels


def test_columns_of_a_net_of_its_own_are_mirrored_outside_the_keepout():
    columns = choose_columns(two_channels(), {}, 3000, GUARDED)

    assert columns == {"x": {"left": -5 * routing.COLUMN_PITCH, "right": 5 * routing.COLUMN_PITCH}}


@pytest.mark.parametrize("keepout", [5 * routing.COLUMN_PITCH - routing.COLUMN_WIDTH // 2, 5 * routing.COLUMN_PITCH])
def test_column_metal_at_the_keepout_edge(keepout):
    columns = choose_columns(two_channels(), {}, keepout, GUARDED)

    assert min(abs(x) for x in columns["x"].values()) - routing.COLUMN_WIDTH // 2 >= keepout


def test_column_metal_one_step_inside_the_keepout():
    keepout = 5 * routing.COLUMN_PITCH - routing.COLUMN_WIDTH // 2 + r.GRID
    columns = choose_columns(two_channels(), {}, keepout, GUARDED)

    assert min(abs(x) for x in columns["x"].values()) - routing.COLUMN_WIDTH // 2 >= keepout


# GDS written by Magic


def magic_gds(name, out):
    record = routed(name, out)
    return record, written_by_magic(out, name, record["script"])


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """GDS of a cell as Magic writes it, made once per cell."""
    made = {}

    def get(name):
        if name not in made:
            made[name] = magic_gds(name, tmp_path_factory.mktemp(name))
        return made[name]

    return get


def region(top, layout, layer):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def mirror_image(found):
    return found.transformed(kdb.Trans.M90)


@pytest.mark.parametrize("name", ["diffpair_test"])
def test_gds_labels_every_port_on_met2_in_the_top_cell(name, written):
    _, layout = written(name)
    (top,) = layout.top_cells()
    assert top.name == name
    assert layout.dbu == pytest.approx(0.001)

    # Magic writes the text on 69/5 and a pin box on 69/16
    met2 = region(top, layout, MET2)
    pins = kdb.Region(top.shapes(layout.layer(*MET2_PIN)))
    texts = [shape.text for shape in top.shapes(layout.layer(*MET2_LABEL)).each() if shape.is_text()]
    assert sorted(text.string for text in texts) == sorted(PORTS[name])
    for text in texts:
        point = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        assert (point - met2).is_empty(), text.string
        assert (point - pins).is_empty(), text.string
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            assert cell.shapes(layout.layer(*MET2_LABEL)).is_empty(), cell.name


@pytest.mark.parametrize("name", ["diffpair_test"])
def test_gds_places_instances_where_the_rows_put_them(name, written):
    record, layout = written(name)
    (top,) = layout.top_cells()

    placed = sorted(
        (instance.cell.name, instance.trans.disp.x, instance.trans.disp.y, str(instance.trans).split()[0])
        for instance in top.each_inst()
    )
    wanted = sorted((item.cell.name, item.x, item.y, "m90" if item.mirrored else "r0") for item in record["cell"].instances)
    assert placed == wanted


@pytest.mark.parametrize("name", ["diffpair_test"])
def test_gds_met2_and_met3_are_mirror_symmetric_except_the_input_gates(name, written):
    record, layout = written(name)
    (top,) = layout.top_cells()

    allowed = kdb.Region()
    for channel, segment in segments(record):
        if segment.net in ("inp", "inn"):
            rect = track_rect(channel, segment)
            allowed.insert(kdb.Box(rect.left, rect.bottom, rect.right, rect.top))
    met2 = region(top, layout, MET2)
    met3 = region(top, layout, MET3)
    assert not met2.is_empty()
    assert ((met2 ^ mirror_image(met2)) - allowed).is_empty()
    assert (met3 ^ mirror_image(met3)).is_empty()


@pytest.mark.parametrize("name", ["diffpair_test"])
def test_gds_met2_and_met3_are_mirror_symmetric_outside_the_crossings(name, written):
    record, layout = written(name)
    (top,) = layout.top_cells()

    allowed = kdb.Region()
    for channel, segment in segments(record):
        if segment.net in ("inp", "inn"):
            rect = track_rect(channel, segment)
            allowed.insert(kdb.Box(rect.left, rect.bottom, rect.right, rect.top))
        if segment.twisted:
            y = channel.track_y(segment)
            reach = routing.TWIST + routing.COLUMN_WIDTH
            allowed.insert(kdb.Box(-reach, y - routing.TRACK_PITCH, reach, y + routing.TRACK_PITCH))
    met2 = region(top, layout, MET2)
    met3 = region(top, layout, MET3)
    assert not met2.is_empty()
    assert ((met2 ^ mirror_image(met2)) - allowed).is_empty()
    assert ((met3 ^ mirror_image(met3)) - allowed).is_empty()


# twisted pairs


def stacked(over_x, under_x, reach=5000):
    over = Segment("dp", [(-over_x, 0, "up"), (over_x, 0, "up")], [], extent=(-reach, reach))
    under = Segment("dn", [(-under_x, 0, "up"), (under_x, 0, "up")], [], extent=(-reach, reach))
    return over, under


@pytest.mark.parametrize("listed", ["over-first", "under-first"])
def test_twist_puts_the_net_further_from_the_axis_on_met3(listed):
    over, under = stacked(routing.TWIST_CLEAR_OVER + 1000, routing.TWIST_CLEAR_UNDER + 200)
    pair = [over, under] if listed == "over-first" else [under, over]

    assert routing.twist_order(pair) == [over, under]


def test_twist_at_the_clearances():
    over, under = stacked(routing.TWIST_CLEAR_OVER, routing.TWIST_CLEAR_UNDER)

    assert routing.twist_order([over, under]) == [over, under]


@pytest.mark.parametrize(
    "over_x, under_x",
    [
        (routing.TWIST_CLEAR_OVER - r.GRID, routing.TWIST_CLEAR_OVER - r.GRID),
        (routing.TWIST_CLEAR_OVER, routing.TWIST_CLEAR_UNDER - r.GRID),
    ],
    ids=["over-net-too-near", "under-net-too-near"],
)
def test_no_twist_just_inside_a_clearance(over_x, under_x):
    assert routing.twist_order(list(stacked(over_x, under_x))) is None


def test_no_twist_for_a_span_that_barely_crosses_the_axis():
    over, under = stacked(routing.TWIST_CLEAR_OVER, routing.TWIST_CLEAR_UNDER, reach=routing.TWIST + routing.TRACK_REACH - r.GRID)

    assert routing.twist_order([over, under]) is None


def test_no_twist_for_a_segment_without_pins_or_columns():
    over, _ = stacked(routing.TWIST_CLEAR_OVER, routing.TWIST_CLEAR_UNDER)
    empty = Segment("dn", [], [], extent=(-5000, 5000))

    assert routing.twist_order([over, empty]) is None
