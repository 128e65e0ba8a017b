import copy
from pathlib import Path

import klayout.db as kdb
import pytest
from magic_gds import written_by_magic

from dufpal import centroid, registry
from dufpal.blocks import strongarm

ROOT = Path(__file__).resolve().parent.parent

# GDS layers as Magic's sky130A technology writes them: drawing, label and pin of each metal
DIFF = (65, 20)
MET1, MET2, MET3 = (68, 20), (69, 20), (70, 20)
LABELS = {"m1": (68, 5), "m2": (69, 5)}
PINS = {"m1": (68, 16), "m2": (69, 16)}
PORT_LAYERS = {"inp": "m2", "inn": "m2", "q": "m2", "qb": "m2", "clkb": "m1", "vdd": "m1", "vss": "m1"}


@pytest.fixture(scope="module")
def description():
    return registry.load(ROOT / "designs" / "strongarm.yaml")


def written(description, out):
    return written_by_magic(out, description["cell"], strongarm.layout(description, out))


@pytest.fixture(scope="module")
def layout(description, tmp_path_factory):
    return written(description, tmp_path_factory.mktemp("strongarm"))


def region(layout, layer):
    (top,) = layout.top_cells()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def mirror_image(found):
    return found.transformed(kdb.Trans.M90)


def twist_window(description):
    """Where dp and dn cross at the axis, the one part of the band that is not its own mirror image."""
    pair = strongarm.diffpair.draw("nfet", **{key: description["devices"]["input_pair"][key] for key in ("w", "l", "pattern", "dummies")})
    lower = pair.extent.top + 2 * strongarm.PITCH
    upper = pair.extent.top + 3 * strongarm.PITCH
    reach = strongarm.TWIST + 500
    return kdb.Region(kdb.Box(-reach, lower - strongarm.PITCH // 2, reach, upper + strongarm.PITCH // 2))


def test_every_port_is_labelled_once_on_its_metal_in_the_top_cell_and_the_tail_without_a_pin(layout):
    (top,) = layout.top_cells()
    found = {}
    for metal, layer in LABELS.items():
        drawn = region(layout, {"m1": MET1, "m2": MET2}[metal])
        pins = kdb.Region(top.shapes(layout.layer(*PINS[metal])))
        for shape in top.shapes(layout.layer(*layer)).each():
            if not shape.is_text():
                continue
            text = shape.text
            point = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert (point - drawn).is_empty(), text.string
            assert (point - pins).is_empty() == (text.string in strongarm.PORTS), text.string
            found.setdefault(text.string, []).append(metal)
    assert sorted(found) == sorted(strongarm.PORTS + ["tail"])
    expected = {name: [PORT_LAYERS[name]] for name in strongarm.PORTS}
    assert {name: metals for name, metals in found.items()} == {**expected, "tail": ["m2"]}


# the poly contacts of the cross-coupled gates lie at two levels, so contacts are not compared
@pytest.mark.parametrize("layer", [DIFF, MET3], ids=["diffusion", "met3"])
def test_devices_and_met3_are_mirror_images_about_the_axis(layout, layer, description):
    found = region(layout, layer)
    assert not found.is_empty()
    assert ((found ^ mirror_image(found)) - twist_window(description)).is_empty()


def test_met2_is_its_own_mirror_image_outside_the_twist(layout, description):
    found = region(layout, MET2)
    assert not found.is_empty()
    assert ((found ^ mirror_image(found)) - twist_window(description)).is_empty()


def test_the_twist_window_holds_an_asymmetry(layout, description):
    found = region(layout, MET2)
    assert not ((found ^ mirror_image(found)) & twist_window(description)).is_empty()


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
def test_every_tail_count_the_drawing_allows_draws(description, fingers):
    changed = copy.deepcopy(description)
    changed["devices"]["tail"]["fingers"] = fingers
    strongarm.check_drawable(changed)
    columns, widths = strongarm.core_columns(changed)
    block = strongarm.cmos.draw("core", columns, widths)
    tail_islands = [island for island in block.islands["n"] if island[2] == 420]
    clocked = [gate for index, (gate, _, _) in enumerate(block.gates)
               if gate.net == "clk" and any(first < 2 * index + 1 < last for first, last, _ in tail_islands)]
    assert len(clocked) == fingers


@pytest.mark.parametrize("net, places", [("vdd", (0, -1)), ("clkb", (1, -2))], ids=["limit", "precharge"])
def test_a_limit_and_a_precharge_device_stand_at_each_end_of_the_tail(description, net, places):
    columns, widths = strongarm.core_columns(description)
    block = strongarm.cmos.draw("core", columns, widths)
    ends = [block.gates[place] for place in places]
    assert [gate.net for gate, _, _ in ends] == [net, net]
    assert ends[0][1] == -ends[1][2]
    assert sum(gate.net == net for gate, _, _ in block.gates) == 2


def test_an_even_tail_is_mirrored(description):
    columns, widths = strongarm.core_columns(description)
    block = strongarm.cmos.draw("core", columns, widths)
    tails = sorted((rect.left + rect.right) // 2 for side, rect in block.contacts["tail"])
    assert tails == sorted(-x for x in tails)


def test_the_input_pair_inside_the_comparator_passes_the_centroid_check(description):
    path = ROOT / "build" / "gds" / "strongarm.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make views` builds it")
    groups = strongarm.centroid_groups(description)

    assert centroid.check(path, groups["kind"], groups["groups"], groups["dummy"], block=groups["block"]) == []
    assert centroid.check(path, groups["kind"], ["inp", "inn"], "vss", block=True) != []
