import tomllib
from pathlib import Path

import pytest

from dufpal import centroid, dac_sizing, extracted, registry
from dufpal import rules as r
from dufpal.design import DesignError
from dufpal.primitives import capacitor_array, fringe

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "capacitors"
DAC = ROOT / "designs" / "capacitor_array_dac.yaml"
LSB_GROUPS = ["d3a", "d3b", "d2a", "d2b", "d1a", "d1b", "d0"]

# case file, key named by the error, words of the problem
REFUSED = [
    ("array_count_mismatch", "pattern", "holds 4 units of a, not 3"),
    ("array_unknown_group", "pattern", "x is not a group"),
    ("array_unequal_rows", "pattern", "rows of unequal length"),
    ("array_net_name", "groups.top", "top is a net of the array itself"),
    ("array_unknown_cell", "groups.c.cell", "quarter_unit is not one of unit, half_unit, bridge"),
    ("array_missing_cell", "cells.half_unit", "can't be read"),
    ("array_unequal_outline", "cells", "the cells differ in outline"),
    ("array_bridge_shorted", "groups.c.bottom", "top would join the two plates of c"),
]


@pytest.mark.parametrize("name, key, problem", REFUSED, ids=[case[0] for case in REFUSED])
def test_an_array_that_cant_be_drawn_is_refused(name, key, problem):
    with pytest.raises(DesignError) as caught:
        registry.load(CASES / f"{name}.yaml")

    assert caught.value.key == key
    assert problem in str(caught.value)


def test_the_dac_pattern_holds_each_group_as_the_plan_counts_it():
    design = registry.load(DAC)
    counts = {name: group["count"] for name, group in design["groups"].items()}

    assert counts == {
        "e1": 8, "e2": 8, "e3": 4, "e4": 4, "d6a": 2, "d6b": 2, "d5a": 1, "d5b": 1, "d4a": 1, "d4b": 1,
        "bridge": 1, "d3a": 4, "d3b": 4, "d2a": 2, "d2b": 2, "d1a": 1, "d1b": 1, "d0": 1,
    }
    assert design["groups"]["bridge"] == {"cell": "bridge", "count": 1, "top": "top", "bottom": "lsb"}
    assert {design["groups"][name]["top"] for name in LSB_GROUPS} == {"lsb"}


def test_multi_unit_groups_of_the_dac_pattern_lie_in_pairs_through_the_centre():
    rows = registry.load(DAC)["pattern"]
    size = len(rows)
    for row in range(size):
        for column in range(size):
            name = rows[row][column]
            mirror = rows[size - 1 - row][size - 1 - column]
            singleton = registry.load(DAC)["groups"].get(name, {}).get("count", 0) == 1
            if name != capacitor_array.DUMMY and not singleton:
                assert mirror == name, (row, column)


def test_ports_follow_the_groups_and_the_top_nets_that_plates_reach():
    small = registry.load(ROOT / "designs" / "capacitor_array_small.yaml")
    bridged = registry.load(CASES / "array_bridge.yaml")

    assert capacitor_array.ports(small) == ["a", "b", "c", "top", "vss"]
    assert capacitor_array.ports(bridged) == ["a", "b", "top", "lsb", "vss"]
    assert capacitor_array.centroid_groups(bridged) == {"kind": "capacitor", "groups": ["a", "b", "lsb"], "dummy": "vss"}


def test_the_plate_nets_take_the_channels_in_turn_and_each_plate_leaves_towards_its_own():
    plan = capacitor_array.Plan(registry.load(DAC))

    for column in range(1, plan.columns - 1):
        assert {plan.net(column), plan.net(column + 1)} == {"top", "lsb"}
        for net in ("top", "lsb"):
            side = plan.side(column, net)
            channel = column if side == "left" else column + 1
            assert plan.net(channel) == net


def test_the_channel_is_wide_enough_for_the_busiest_column():
    design = registry.load(DAC)
    plan = capacitor_array.Plan(design)

    assert capacitor_array.lane_counts(design) == [4, 3, 4, 3, 4, 3, 4]
    assert plan.lanes == 4
    assert plan.channel == 2 * capacitor_array.SHIELD_CLEARANCE + 4 * capacitor_array.TRACK


def test_a_small_pattern_still_gets_the_fewest_lanes():
    design = registry.load(ROOT / "designs" / "capacitor_array_small.yaml")

    assert max(capacitor_array.lane_counts(design)) < capacitor_array.LEAST_LANES
    assert capacitor_array.Plan(design).lanes == capacitor_array.LEAST_LANES


def gds(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make views` builds it")
    return path


@pytest.mark.parametrize("name", ["capacitor_array_dac", "capacitor_array_small"])
def test_the_centroid_check_passes_the_drawn_arrays(name):
    design = registry.load(ROOT / "designs" / f"{name}.yaml")
    groups = capacitor_array.centroid_groups(design)

    assert centroid.check(gds(name), groups["kind"], groups["groups"], groups["dummy"]) == []


def extraction(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make views` extracts it")
    return extracted.capacitances(path)


def test_the_hand_figure_of_the_unit_agrees_with_magic():
    design = registry.load(ROOT / "designs" / "unit_capacitor.yaml")
    shape = fringe.geometry(design)
    hand = dac_sizing.hand_capacitance(
        design["finger_width"], design["finger_spacing"], design["fingers"], design["finger_length"],
        fringe.FRAME / 1000, design["spine_width"], fringe.SPINE / 1000, shape.plate_height / 1000,
        crossing=fringe.STUB_HEIGHT / 1000,
    )["total"]
    magic = extracted.between(extraction("unit_capacitor"), "top", "bottom")

    assert 0.8 < hand / magic < 1.25, (hand, magic)


def bridge_target():
    """The drawn bridge that the study's equation asks of the extracted dac array, and the unit."""
    array = extraction("capacitor_array_dac")
    unit_top = (extracted.between(array, "top", "e1") + extracted.between(array, "top", "e2")) / 16
    unit_lsb = sum(extracted.between(array, "lsb", name) for name in LSB_GROUPS) / 15
    coupling = extracted.between(array, "lsb", "top") - extracted.between(extraction("bridge_capacitor"), "top", "bottom")
    stray = extracted.total(array, "lsb") - 15 * unit_lsb - extracted.between(array, "lsb", "top")
    return dac_sizing.bridge_for(unit_lsb, stray, coupling, ratio=unit_top / unit_lsb)


def test_the_bridge_row_holds_the_bridge_that_the_study_asks_for():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "bridge_ratio")
    unit = extracted.between(extraction("unit_capacitor"), "top", "bottom")
    target = bridge_target() / unit
    drawn = extracted.between(extraction("bridge_capacitor"), "top", "bottom") / unit

    assert row["min"] <= drawn <= row["max"]
    assert row["min"] == pytest.approx(0.995 * target, abs=0.0015)
    assert row["max"] == pytest.approx(1.005 * target, abs=0.0015)


def test_the_configuration_states_the_port_order_that_each_generator_writes():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())

    for cell in config["cell"]:
        design = registry.load(ROOT / "designs" / f"{cell['name']}.yaml")
        subckt = next(line for line in registry.generator(design).netlist(design).splitlines() if line.startswith(f".subckt {cell['name']} "))
        assert subckt.split()[2:] == cell["ports"].split(), cell["name"]


def test_an_array_of_units_an_odd_number_of_grid_steps_tall_draws_on_the_grid():
    design = registry.load(CASES / "array_odd_outline.yaml")
    plan = capacitor_array.Plan(design)
    cell, _ = capacitor_array.assemble(design)
    height = plan.shape.outline_height
    stubs = [rect for layer, rect in cell.shapes if layer == "m1" and rect.height == capacitor_array.STUB]

    assert height % (2 * r.GRID) == r.GRID
    for _, rect in cell.flat_shapes():
        assert all(value % r.GRID == 0 for value in (rect.left, rect.bottom, rect.right, rect.top)), rect
    assert len(stubs) == 9
    for stub in stubs:
        assert 0 <= height - (stub.bottom + stub.top) % (2 * plan.pitch_y) <= r.GRID
