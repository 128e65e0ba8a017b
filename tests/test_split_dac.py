import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest
from magic_gds import written_by_magic

from dufpal import extracted, registry
from dufpal.blocks import split_dac
from dufpal.primitives import bootstrapped_switch
from dufpal.design import DesignError
from dufpal.primitives import capacitor_array

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "capacitors"
DESIGN = ROOT / "designs" / "split_dac.yaml"

# GDS layers as Magic's sky130A technology writes them: drawing and label of each metal
DRAWN = {"m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20)}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
MIRRORED = [(66, 20), (65, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (64, 20)]

# case file, key named by the error, words of the problem
REFUSED = [
    ("split_no_lsb", "array.groups", "needs groups on both the top and the lsb net"),
    ("split_narrow_driver", "devices.driver_n.w", "below the smallest allowed value 0.42"),
    ("split_bad_pattern", "array", "holds 5 units of b, not 4"),
    ("split_no_devices", "devices", "missing"),
]


@pytest.fixture(scope="module")
def design():
    return registry.load(DESIGN)


@pytest.fixture(scope="module")
def layout(design, tmp_path_factory):
    out = tmp_path_factory.mktemp("split_dac")
    return written_by_magic(out, design["cell"], split_dac.layout(design, out))


@pytest.mark.parametrize("name, key, problem", REFUSED, ids=[case[0] for case in REFUSED])
def test_a_split_dac_that_cant_be_drawn_is_refused(name, key, problem):
    with pytest.raises(DesignError) as caught:
        registry.load(CASES / f"{name}.yaml")

    assert caught.value.key == key
    assert problem in str(caught.value)


def test_the_netlist_and_the_configuration_state_one_port_order(design):
    config = tomllib.loads((ROOT / "signoff" / "sar_core.toml").read_text())
    (cell,) = [cell for cell in config["cell"] if cell["name"] == "split_dac"]
    subckt = next(line for line in split_dac.netlist(design).splitlines() if line.startswith(".subckt"))

    assert subckt.split()[2:] == split_dac.ports(design) == cell["ports"].split()
    assert cell["parasitics"] == "rc"


def test_each_side_has_its_driver_switch_and_reset(design):
    devices = [line.split() for line in split_dac.netlist(design).splitlines() if line.startswith("X")]
    lines = split_dac.lines(design)
    switch = len(bootstrapped_switch.DEVICES)

    assert len(devices) == 2 * (2 * len(lines) + switch + 1)
    for side in split_dac.SIDES:
        for line in lines:
            drivers = [device for device in devices if device[2] == line + side]
            assert {device[1] for device in drivers} == {f"{line}{side}_plate"}
            assert {device[3] for device in drivers} == {"vss", "vdd"}
        assert [device[1:4] for device in devices if device[1] == "lsb" + side] == [["lsb" + side, "reset", "vss"]]
        main = [device[1:4] for device in devices if device[0] == f"XW{side}main_1"]
        assert main == [["top" + side, "gate" + side, "vin" + side]]
        assert len([device for device in devices if device[0].startswith("XW" + side)]) == switch


def test_the_array_of_each_side_is_the_primitive_arrays_dac_pattern_with_its_own_bridge(design):
    primitive = registry.load(ROOT / "designs" / "capacitor_array_dac.yaml")

    assert design["array"]["pattern"] == primitive["pattern"]
    assert design["array"]["groups"] == primitive["groups"]
    assert {role: cell for role, cell in design["array"]["cells"].items() if role != "bridge"} == {
        role: cell for role, cell in primitive["cells"].items() if role != "bridge"
    }
    assert design["array"]["cells"]["bridge"] == "dac_bridge_capacitor"


def test_risers_keep_clear_of_every_track_of_the_array(design):
    plan = capacitor_array.Plan(split_dac.array_design(design))
    places = split_dac.riser_places(plan, 18, 0)
    half = split_dac.RISER // 2 + 140
    tracks = [plan.track_x(column, lane) for column in range(1, plan.columns) for lane in range(plan.lanes)]

    assert all(abs(place - track) >= half + 140 for place in places for track in tracks)
    assert all(later - earlier >= split_dac.RISER_PITCH for earlier, later in zip(places, places[1:]))


def test_more_risers_than_the_zones_hold_are_refused(design):
    plan = capacitor_array.Plan(split_dac.array_design(design))

    with pytest.raises(ValueError, match="risers fit"):
        split_dac.riser_places(plan, 1000, 0)


def region(layout, layer):
    (top,) = layout.top_cells()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def test_every_port_and_inner_net_is_labelled_in_the_top_cell(layout, design):
    (top,) = layout.top_cells()
    found = {}
    for metal, layer in LABELS.items():
        drawn = region(layout, DRAWN[metal])
        for shape in top.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                text = shape.text
                assert drawn.interacting(kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))), text.string
                found.setdefault(text.string, []).append(metal)
    inner = ["lsbp", "lsbn"] + [f"{line}{side}_plate" for side in split_dac.SIDES for line in split_dac.lines(design)]
    inner += [net + side for side in split_dac.SIDES for net in bootstrapped_switch.INNER]

    for net in split_dac.ports(design) + inner:
        assert len(found.get(net, [])) == 1, net


@pytest.mark.parametrize("layer", MIRRORED, ids=[f"{number}/{datatype}" for number, datatype in MIRRORED])
def test_the_two_sides_are_mirror_images_about_the_axis(layout, layer):
    found = region(layout, layer)

    assert (found ^ found.transformed(kdb.Trans.M90)).is_empty()


def test_a_small_array_draws_with_its_drivers(tmp_path):
    small = registry.load(CASES / "split_small.yaml")
    drawn = written_by_magic(tmp_path, small["cell"], split_dac.layout(small, tmp_path))

    assert region(drawn, DRAWN["m4"]).count() > 0


def test_the_bridge_row_holds_the_bridge_that_the_split_dac_was_sized_with():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "dac_bridge_ratio")
    unit = extracted.between(extracted.capacitances(ROOT / "build" / "extracted" / "unit_capacitor.spice"), "top", "bottom")
    bridge = extracted.between(extracted.capacitances(ROOT / "build" / "extracted" / "dac_bridge_capacitor.spice"), "top", "bottom")
    sized = 1.5254

    assert row["min"] <= bridge / unit <= row["max"]
    assert row["min"] == pytest.approx(0.995 * sized, abs=1e-4)
    assert row["max"] == pytest.approx(1.005 * sized, abs=1e-4)
