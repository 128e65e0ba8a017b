import decimal
import subprocess
import sys
import types
from pathlib import Path

import pytest
import yaml

from dufpal import build, design, registry
from dufpal import rules as r

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "designs"

# case file, key named by the error, words of the problem
FAULTS = [
    ("garbled", None, "is not valid YAML at line"),
    ("empty", None, "must hold a mapping"),
    ("not_utf8", None, "is not UTF-8 text"),
    ("missing_key", "l", "missing"),
    ("wrong_type", "w", "expected a number, got str 'wide'"),
    ("width_below_minimum", "w", "0.41 is below the smallest allowed value 0.42"),
    ("dummies_above_maximum", "dummies", "5 is above the largest allowed value 4"),
    ("width_not_finite", "w", "expected a finite number"),
    ("other_kit", "kit", "'nokit' is not sky130A"),
    ("cell_name_mismatch", "cell", "'diffpair_test' differs from the file's name 'cell_name_mismatch'"),
    ("unknown_key", "fingers", "unknown key"),
    ("duplicate_key", "w", "is given twice (again at line 7)"),
    ("unknown_generator", "generator", "'opamp' is not one of"),
    ("unequal_pattern", "pattern", "'ABBAB' has unequal counts of A and B"),
    ("off_centroid_pattern", "pattern", "'ABAB' does not put the centroid of A on the centre"),
    ("comparator_fraction_of_finger", "devices.tail.fingers", "expected a whole number, got float 2.5"),
    ("comparator_missing_device", "devices.reset", "missing"),
    ("comparator_off_centroid_pair", "devices.input_pair.pattern", "'AABB' does not put the centroid"),
    ("comparator_unequal_gate_length", "devices.latch_p.l", "must equal devices.latch_n.l"),
    ("comparator_unequal_strip_width", "devices.latch_p.w", "must equal devices.reset.w"),
    ("comparator_one_clock_finger", "devices.clock_n.fingers", "two fingers"),
    ("comparator_five_tail_fingers", "devices.tail.fingers", "room for 4 tail fingers"),
    ("comparator_wide_precharge", "devices.tail_reset.w", "must equal devices.tail.w"),
    ("comparator_one_precharge_finger", "devices.tail_reset.fingers", "two fingers"),
    ("comparator_narrow_limit", "devices.tail_limit.w", "must be at least devices.tail.w"),
    ("fringe_off_grid_by_1nm", "spine_width", "1.136 um is off the 5 nm grid"),
]


@pytest.mark.parametrize("name, key, problem", FAULTS, ids=[case[0] for case in FAULTS])
def test_fault_is_refused_with_file_key_and_problem(name, key, problem):
    path = CASES / f"{name}.yaml"
    with pytest.raises(design.DesignError) as caught:
        registry.load(path)

    error = caught.value
    assert error.path == str(path)
    assert error.key == key
    message = str(error)
    assert message.startswith(f"{path}: ")
    assert (f"key '{key}'" if key else "file") in message
    assert problem in message


def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "absent.yaml"
    with pytest.raises(design.DesignError, match="can't be read"):
        registry.load(path)


def test_values_at_the_limits_load():
    cell = registry.load(CASES / "width_at_minimum.yaml")

    assert cell["w"] == 0.42
    assert cell["dummies"] == 4


@pytest.mark.parametrize("name", ["diffpair_test", "strongarm"])
def test_project_descriptions_load(name):
    path = ROOT / "designs" / f"{name}.yaml"
    cell = registry.load(path)

    assert cell["cell"] == name
    assert cell["kit"] == "sky130A"
    assert cell["generator"] in registry.GENERATORS


def read_lengths(lengths):
    """Lengths in nm, written in um as a description gives them and read back by the loader's YAML."""
    text = "[" + ", ".join(f"{length // 1000}.{length % 1000:03d}" for length in lengths) + "]"
    return yaml.load(text, Loader=design.UniqueKeyLoader)


def test_every_length_on_the_grid_reads_as_on_the_grid():
    lengths = range(140, 200_001, r.GRID)
    values = read_lengths(lengths)
    accepted = [value for value in values if r.on_grid(value)]

    assert len(values) == len(lengths) == 39_973
    assert len(accepted) == 39_973
    assert [r.nm(value) for value in values] == list(lengths)
    assert {2.01, 1.005, 4.02} <= set(accepted)


def test_a_length_one_nm_off_the_grid_reads_as_off_it():
    lengths = [length + offset for length in range(140, 200_001, r.GRID) for offset in (-1, 1)]
    values = read_lengths(lengths)

    assert len(values) == 79_946
    assert not [value for value in values if r.on_grid(value)]
    assert not r.on_grid(1.0025) and not r.on_grid(float("nan"))


@pytest.mark.parametrize("value", ["2.01", None, float("inf")])
def test_a_length_that_is_no_number_is_not_taken_as_on_the_grid(value):
    with pytest.raises(decimal.InvalidOperation):
        r.on_grid(value)


def test_every_description_in_designs_loads():
    paths = sorted((ROOT / "designs").glob("*.yaml"))

    assert {path.stem for path in paths} >= {"diffpair_test", "strongarm"}
    for path in paths:
        assert registry.load(path)["cell"] == path.stem


def test_schema_module_imports_no_generator():
    result = subprocess.run(
        [sys.executable, "-c", "import sys, dufpal.design; print(*sorted(name for name in sys.modules if 'dufpal' in name))"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )

    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["dufpal", "dufpal.design"]


def test_load_checks_the_body_against_the_registry_it_is_given():
    path = CASES / "width_at_minimum.yaml"
    schema = {
        "device": design.Text(),
        "w": design.Number(0.5),
        "l": design.Number(),
        "pattern": design.Text(),
        "dummies": design.Integer(),
    }
    narrow = types.SimpleNamespace(SCHEMA=schema)

    with pytest.raises(design.DesignError, match="key 'w': 0.42 is below the smallest allowed value 0.5"):
        design.load(path, {"diffpair": narrow})
    with pytest.raises(design.DesignError, match="key 'generator': 'diffpair' is not one of opamp"):
        design.load(path, {"opamp": narrow})


def test_build_refuses_a_bad_description(tmp_path):
    path = CASES / "other_kit.yaml"
    out = tmp_path / "build"
    result = subprocess.run(
        [sys.executable, "-m", "dufpal.build", str(path), "--out", str(out), "--spice-only"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )

    assert result.returncode != 0
    assert f"error: {path}: key 'kit': kit 'nokit' is not sky130A" in result.stderr
    assert not out.exists()


def test_build_writes_the_spice_view_alone(tmp_path):
    out = tmp_path / "build"
    status = build.main([str(ROOT / "designs" / "diffpair_test.yaml"), "--out", str(out), "--spice-only"])

    assert status == 0
    spice = out / "spice" / "diffpair_test.spice"
    text = spice.read_text()
    assert ".subckt diffpair_test drain_a drain_b gate_a gate_b source vss" in text
    assert ".ends diffpair_test" in text
    assert not (out / "tcl").exists()
