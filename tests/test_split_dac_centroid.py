import random
import shutil
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest
from magic_gds import written_by_magic

from dufpal import centroid, registry
from dufpal.blocks import split_dac
from dufpal.primitives import capacitor_array

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "split_dac.yaml"

# the two top rows of the pattern as designs/split_dac.yaml writes them, and the swaps made in a copy
TOP_ROWS = "    - e3  e2  e1  d2a e1  e2  e3\n    - d3a e4  e1  d2b e1  e4  d3a\n"
SWAPS = {
    "e1_e2": "    - e3  e1  e2  d2a e1  e2  e3\n    - d3a e4  e1  d2b e1  e4  d3a\n",
    "e3_d2a": "    - d2a e2  e1  e3  e1  e2  e3\n    - d3a e4  e1  d2b e1  e4  d3a\n",
    # both units lie in one column, so every channel keeps its tracks and the array its outline
    "e2_e4": "    - e3  e4  e1  d2a e1  e2  e3\n    - d3a e2  e1  d2b e1  e4  d3a\n",
}

ARRAY_CELL = "split_dac_array"


def drawn(folder, rows=None):
    """Draws the split DAC from a copy of designs/ in folder, with the top rows of its pattern replaced, and
    writes it with Magic; returns the copied description and the GDS."""
    shutil.copytree(ROOT / "designs", folder / "designs")
    path = folder / "designs" / "split_dac.yaml"
    if rows is not None:
        text = path.read_text()
        assert text.count(TOP_ROWS) == 1
        path.write_text(text.replace(TOP_ROWS, rows))
    design = registry.load(path)
    out = folder / "build"
    out.mkdir()
    written_by_magic(out, design["cell"], split_dac.layout(design, out))
    return path, out / "gds" / f"{design['cell']}.gds"


def run(description, gds, capsys):
    status = centroid.main([str(description), str(gds)])
    return status, capsys.readouterr().out.splitlines()


@pytest.fixture(scope="module")
def original(tmp_path_factory):
    return drawn(tmp_path_factory.mktemp("split_dac"))


@pytest.fixture(scope="module")
def column_swap(tmp_path_factory):
    return drawn(tmp_path_factory.mktemp("split_dac_e2_e4"), SWAPS["e2_e4"])


def pitch(description):
    """The x and y placement pitches of the copy's arrays in nm, which are database units in Magic's GDS."""
    plan = capacitor_array.Plan(split_dac.array_design(registry.load(description)))
    return plan.pitch_x, plan.pitch_y


def off(group, count, dx, dy):
    """The check's problem for a group whose centroid lies (dx, dy) database units off, both given as fractions."""
    halves = [2 * Fraction(value) for value in (dx, dy)]
    assert all(half.denominator == 1 for half in halves)
    dx, dy = (centroid.dbu_text(int(half)) for half in halves)
    return f"{group}: the centroid of its {count} units lies {dx}, {dy} dbu from the array centroid, beyond the 1 dbu allowed"


def test_each_side_is_checked_by_its_own_names_in_mirrored_windows():
    specs = split_dac.centroid_groups(registry.load(DESIGN))

    assert [spec["name"] for spec in specs] == ["p side", "n side"]
    for spec, side in zip(specs, split_dac.SIDES):
        assert spec["groups"][:2] == [f"e1{side}_plate", f"e2{side}_plate"]
        assert f"lsb{side}" in spec["groups"] and spec["dummy"] == "vss"
    left, bottom, right, top = specs[1]["window"]
    assert specs[0]["window"] == (-right, bottom, -left, top)
    assert left > 0


def test_the_drawn_split_dac_passes(original, capsys):
    status, lines = run(*original, capsys)

    assert status == 0, "\n".join(lines)
    assert lines == ["centroid: PASS split_dac"]


@pytest.mark.parametrize("swap", ["e1_e2", "e3_d2a"])
def test_a_swap_in_a_copy_of_the_description_fails_on_both_sides(tmp_path, capsys, swap):
    description, gds = drawn(tmp_path, SWAPS[swap])
    pitch_x, _ = pitch(description)

    status, lines = run(description, gds, capsys)

    # one unit of each group moves one pitch (e1, e2) or three (e3, d2a), and the p side is the mirror image
    if swap == "e1_e2":
        moved = [("e1", 8, Fraction(pitch_x, 8)), ("e2", 8, Fraction(-pitch_x, 8))]
    else:
        moved = [("e3", 4, Fraction(-3 * pitch_x, 4)), ("d2a", 2, Fraction(3 * pitch_x, 2))]
    expected = [f"p side: {off(f'{group}p_plate', count, dx, 0)}" for group, count, dx in moved]
    expected += [f"n side: {off(f'{group}n_plate', count, -dx, 0)}" for group, count, dx in moved]
    assert status == 1
    assert lines == expected + ["centroid: FAIL split_dac: 4 problems"]


def one_side_swapped(original, swapped, side, path):
    """The drawn split DAC with the array of one side taken from a drawing whose pattern has a swap."""
    layout = kdb.Layout()
    layout.read(str(original))
    other = kdb.Layout()
    other.read(str(swapped))
    source = other.cell(ARRAY_CELL)
    assert source.bbox() == layout.cell(ARRAY_CELL).bbox()

    copy = layout.create_cell(f"{ARRAY_CELL}_swapped")
    copy.copy_tree(source)
    placements = [inst for inst in layout.cell("split_dac").each_inst() if inst.cell_index == layout.cell(ARRAY_CELL).cell_index()]
    (chosen,) = [inst for inst in placements if inst.trans.is_mirror() == (side == "p")]
    chosen.cell_index = copy.cell_index()
    layout.write(str(path))
    return path


@pytest.mark.parametrize("faulted, clean", [("p", "n"), ("n", "p")], ids=["p_side_only", "n_side_only"])
def test_a_swap_on_one_side_alone_fails(original, column_swap, tmp_path, capsys, faulted, clean):
    description, gds = original
    path = one_side_swapped(gds, column_swap[1], faulted, tmp_path / "split_dac.gds")
    _, pitch_y = pitch(description)

    status, lines = run(description, path, capsys)

    # the e2 unit moves one row down and the e4 unit one row up
    assert status == 1
    assert lines == [
        f"{faulted} side: {off(f'e2{faulted}_plate', 8, 0, Fraction(-pitch_y, 8))}",
        f"{faulted} side: {off(f'e4{faulted}_plate', 4, 0, Fraction(pitch_y, 4))}",
        "centroid: FAIL split_dac: 2 problems",
    ]
    specs = {spec["name"]: spec for spec in split_dac.centroid_groups(registry.load(description))}
    spec = specs[f"{clean} side"]
    assert centroid.check(path, spec["kind"], spec["groups"], spec["dummy"], cell="split_dac", window=spec["window"]) == []


@pytest.mark.parametrize("side", ["p", "n"])
def test_a_missing_bit_line_label_of_one_side_fails(original, tmp_path, capsys, side):
    description, gds = original
    layout = kdb.Layout()
    layout.read(str(gds))
    texts = layout.cell("split_dac").shapes(layout.find_layer(centroid.MET3[0], centroid.LABEL_DATATYPE))
    texts.erase(next(shape for shape in texts.each() if shape.is_text() and shape.text.string == f"e1{side}_plate"))
    path = tmp_path / "split_dac.gds"
    layout.write(str(path))

    status, lines = run(description, path, capsys)

    assert status == 1
    assert lines[0] == f"{side} side: e1{side}_plate has no label in the layout"
    assert all(line.startswith(f"{side} side: ") for line in lines[:-1])
    assert lines[-1].startswith("centroid: FAIL split_dac: ")


def unreadable(original, tmp_path, kind):
    path = tmp_path / "split_dac.gds"
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "garbled":
        path.write_bytes(random.Random(3).randbytes(4096))
    elif kind == "garbled_after_header":
        path.write_bytes(centroid.GDS_HEADER + random.Random(4).randbytes(4096))
    elif kind == "truncated":
        whole = original[1].read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    return path


UNREADABLE = {
    "missing": "does not exist",
    "empty": "is empty",
    "garbled": "is not a GDS file",
    "garbled_after_header": "can't be read",
    "truncated": "can't be read",
}


@pytest.mark.parametrize("kind", list(UNREADABLE))
def test_a_missing_or_garbled_gds_fails(original, tmp_path, capsys, kind):
    status, lines = run(original[0], unreadable(original, tmp_path, kind), capsys)

    assert status == 1
    assert lines[-1].startswith("centroid: ERROR split_dac: ") and UNREADABLE[kind] in lines[-1]


def test_a_gds_without_the_split_dac_fails(original, tmp_path, capsys):
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell("other").shapes(layout.layer(*centroid.LI1)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "other.gds"
    layout.write(str(path))

    status, lines = run(original[0], path, capsys)

    assert status == 1
    assert lines[-1] == f"centroid: ERROR split_dac: {path} holds no cell split_dac"
