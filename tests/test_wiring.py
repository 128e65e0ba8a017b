import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dufpal import extracted, wiring

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs"
BUILT = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "wiring"
SPLIT = DESIGNS / "split_dac.yaml"
ROUND = CASES / "split_dac.spice"
CELLS = ("unit_capacitor", "half_unit_capacitor", "bridge_capacitor", "dac_bridge_capacitor")


def run(capsys, description, netlist, cells=None):
    """Exit code, every printed line, and the rows by their nets (first, second) with the verdict word."""
    code = wiring.main([str(description), str(netlist)] + (["--cells", str(cells)] if cells else []))
    lines = capsys.readouterr().out.splitlines()
    verdicts = {}
    for line in lines:
        fields = line.split()
        if " to " in line and fields[-1] in ("pass", "fail"):
            at = fields.index("to")
            verdicts[(fields[at - 1], fields[at + 1])] = fields[-1]
    return code, lines, verdicts


def built(name):
    path = BUILT / f"{name}.spice"
    assert path.is_file(), f"{path} is missing, although the views are built before the tests"
    return path


def edited(tmp_path, text, name="split_dac.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def appended(text, *cards):
    return text.replace(".ends", "\n".join(cards) + "\n.ends")


def moved(text, source, target, net, femtofarads):
    """A netlist with femtofarads of the coupling between source and net taken away and given to target and net."""
    lines = text.splitlines()
    picked = []
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0][0] in "Cc" and {name.split("__")[0] for name in fields[1:3]} == {source, net}:
            picked.append(index)
    total = sum(extracted.value(lines[index].split()[3]) for index in picked) * 1e15
    assert total > femtofarads
    for index in picked:
        fields = lines[index].split()
        fields[3] = f"{extracted.value(fields[3]) * (total - femtofarads) / total:.6e}"
        lines[index] = " ".join(fields)
    return appended("\n".join(lines) + "\n", f"Cmoved {target} {net} {femtofarads:.6f}f")


# drawn cells

@pytest.mark.parametrize("cell", ["capacitor_array_small", "capacitor_array_dac", "split_dac"])
def test_the_drawn_cells_pass(capsys, cell):
    for name in CELLS:
        built(name)
    code, lines, verdicts = run(capsys, DESIGNS / f"{cell}.yaml", built(cell))

    assert code == 0
    assert lines[-1] == "PASS"
    assert verdicts and set(verdicts.values()) == {"pass"}


def test_the_drawn_split_dac_is_checked_on_every_group_and_kept_apart_pair(capsys):
    _, lines, verdicts = run(capsys, SPLIT, built("split_dac"))

    # 18 groups a side, and each side's top plate and 17 bit lines against the other's top plate and lsb node
    assert sum(line.startswith(("p:", "n:")) for line in lines) == 36
    assert sum(line.startswith("kept apart") for line in lines) == 2 * 18 * 2 - 1
    assert ("topp", "lsbp") in verdicts and ("topn", "lsbn") in verdicts
    assert ("lsbp", "lsbn") not in verdicts and ("lsbn", "lsbp") not in verdicts


# faults in a copy of the extracted split dac

def test_the_bridge_moved_to_the_other_sides_lsb_node_fails(capsys, tmp_path):
    lines = []
    for line in built("split_dac").read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc" and {name.split("__")[0] for name in fields[1:3]} == {"topp", "lsbp"}:
            fields = [fields[0]] + [name.replace("lsbp", "lsbn") for name in fields[1:3]] + fields[3:]
        lines.append(" ".join(fields))
    code, output, verdicts = run(capsys, SPLIT, edited(tmp_path, "\n".join(lines) + "\n"), BUILT)

    assert code == 1
    assert output[-1] == "FAIL"
    assert verdicts[("topp", "lsbp")] == "fail"
    assert verdicts[("topp", "lsbn")] == "fail"
    assert verdicts[("topn", "lsbn")] == "pass"


@pytest.mark.parametrize(
    "source, target, net, units",
    [
        ("e1p_plate", "e2p_plate", "topp", 1.0),
        ("d4an_plate", "d4bn_plate", "topn", 0.5),
        ("d0p_plate", "d1ap_plate", "lsbp", 1.0),
    ],
)
def test_one_units_coupling_moved_to_another_group_fails(capsys, tmp_path, source, target, net, units):
    unit = extracted.between(extracted.capacitances(built("unit_capacitor")), "top", "bottom")
    text = moved(built("split_dac").read_text(), source, target, net, units * unit)
    code, lines, verdicts = run(capsys, SPLIT, edited(tmp_path, text), BUILT)

    assert code == 1
    assert lines[-1] == "FAIL"
    assert sorted(key for key, verdict in verdicts.items() if verdict == "fail") == sorted([(source, net), (target, net)])


# limits, on the hand-made netlist with round values

def test_the_hand_made_netlist_passes(capsys):
    code, lines, verdicts = run(capsys, SPLIT, ROUND)

    assert code == 0
    assert lines[-1] == "PASS"
    assert len(verdicts) == 36 + 71


@pytest.mark.parametrize(
    "card, value, passes",
    [
        ("Ce1p e1p_plate topp", "32.99f", True),
        ("Ce1p e1p_plate topp", "33.01f", False),
        ("Ce1p e1p_plate topp", "31.01f", True),
        ("Ce1p e1p_plate topp", "30.99f", False),
        ("Cd4bn d4bn_plate topn", "2.99f", True),
        ("Cd4bn d4bn_plate topn", "3.01f", False),
        ("Cd0n d0n_plate lsbn", "3.01f", True),
        ("Cd0n d0n_plate lsbn", "2.99f", False),
        ("Cbridgep topp lsbp", "6.99f", True),
        ("Cbridgep topp lsbp", "7.01f", False),
    ],
)
def test_a_group_just_past_the_tolerance_fails_and_one_just_inside_passes(capsys, tmp_path, card, value, passes):
    text = ROUND.read_text()
    (line,) = [line for line in text.splitlines() if line.startswith(card + " ")]
    code, lines, verdicts = run(capsys, SPLIT, edited(tmp_path, text.replace(line, f"{card} {value}")), CASES)

    assert (code, lines[-1]) == ((0, "PASS") if passes else (1, "FAIL"))
    first, second = card.split()[1:]
    assert verdicts[(first, second)] == ("pass" if passes else "fail")


@pytest.mark.parametrize(
    "first, second",
    [
        ("topp", "topn"),
        ("topp", "lsbn"),
        ("topn", "lsbp"),
        ("e1p_plate", "topn"),
        ("d0n_plate", "topp"),
        ("d3an_plate", "lsbp"),
    ],
)
@pytest.mark.parametrize("value, passes", [("0.0199f", True), ("0.0201f", False)])
def test_a_cross_side_coupling_just_past_the_bound_fails_and_one_just_inside_passes(capsys, tmp_path, first, second, value, passes):
    text = appended(ROUND.read_text(), f"Cx {first} {second} {value}")
    code, lines, verdicts = run(capsys, SPLIT, edited(tmp_path, text), CASES)

    assert (code, lines[-1]) == ((0, "PASS") if passes else (1, "FAIL"))
    verdict = verdicts.get((first, second), verdicts.get((second, first)))
    assert verdict == ("pass" if passes else "fail")


def test_the_two_lsb_nodes_are_not_kept_apart(capsys, tmp_path):
    text = appended(ROUND.read_text(), "Cx lsbp lsbn 0.335f")
    code, lines, _ = run(capsys, SPLIT, edited(tmp_path, text), CASES)

    assert (code, lines[-1]) == (0, "PASS")


@pytest.mark.parametrize(
    "faults",
    [
        {"Ce2p e2p_plate topp": ("33.5f", "fail"), "Ce2n e2n_plate topn": ("32.5f", "pass")},
        {"Ce2p e2p_plate topp": ("32.5f", "pass"), "Ce2n e2n_plate topn": ("33.5f", "fail")},
        {"Cd2ap d2ap_plate lsbp": ("7.5f", "pass"), "Cd2an d2an_plate lsbn": ("6.5f", "fail")},
        {"Cd2ap d2ap_plate lsbp": ("6.5f", "fail"), "Cd2an d2an_plate lsbn": ("7.5f", "pass")},
    ],
)
def test_unequal_faults_on_the_two_sides_fail_in_either_order(capsys, tmp_path, faults):
    text = ROUND.read_text()
    for card, (value, _) in faults.items():
        (line,) = [line for line in text.splitlines() if line.startswith(card + " ")]
        text = text.replace(line, f"{card} {value}")
    code, lines, verdicts = run(capsys, SPLIT, edited(tmp_path, text), CASES)

    assert (code, lines[-1]) == (1, "FAIL")
    for card, (_, verdict) in faults.items():
        first, second = card.split()[1:]
        assert verdicts[(first, second)] == verdict


@pytest.mark.parametrize("cards", [("Cx topp lsbn 0.03f", "Cy topn lsbp 0.01f"), ("Cx topp lsbn 0.01f", "Cy topn lsbp 0.03f")])
def test_unequal_cross_side_couplings_fail_in_either_order(capsys, tmp_path, cards):
    code, lines, verdicts = run(capsys, SPLIT, edited(tmp_path, appended(ROUND.read_text(), *cards)), CASES)

    assert (code, lines[-1]) == (1, "FAIL")
    for card in cards:
        _, first, second, value = card.split()
        assert verdicts[(first, second)] == ("fail" if value == "0.03f" else "pass")


# inputs that can't be read

def test_a_missing_netlist_fails(capsys, tmp_path):
    code, lines, _ = run(capsys, SPLIT, tmp_path / "split_dac.spice", CASES)

    assert (code, lines[-1]) == (2, "FAIL")
    assert "can't be read" in lines[0]


def test_a_garbled_netlist_fails(capsys):
    code, lines, _ = run(capsys, SPLIT, CASES / "garbled.spice")

    assert (code, lines[-1]) == (2, "FAIL")
    assert "'32q' is not a number" in lines[0]


def test_a_net_that_the_netlist_lacks_fails(capsys, tmp_path):
    text = "".join(line for line in ROUND.read_text().splitlines(keepends=True) if not line.startswith("Cd0n "))
    code, lines, _ = run(capsys, SPLIT, edited(tmp_path, text), CASES)

    assert (code, lines[-1]) == (2, "FAIL")
    assert "net d0n_plate of split_dac has no capacitance" in lines[0]


def test_a_description_of_another_cell_fails(capsys):
    code, lines, _ = run(capsys, DESIGNS / "capacitor_array_dac.yaml", built("capacitor_array_small"))

    assert (code, lines[-1]) == (2, "FAIL")
    assert "net e1 of capacitor_array_dac has no capacitance" in lines[0]


@pytest.mark.parametrize(
    "name, text, problem",
    [
        ("absent", None, "can't be read"),
        ("garbled", "* garbled\n.subckt unit_capacitor top bottom\nCw0 bottom top four\n.ends\n", "'four' is not a number"),
        ("unjoined", "* plates apart\n.subckt unit_capacitor top bottom\nCw0 bottom vss 4f\n.ends\n", "no capacitance between top and bottom"),
    ],
)
def test_a_cell_netlist_that_cant_be_used_fails(capsys, tmp_path, name, text, problem):
    for cell in ("half_unit_capacitor", "dac_bridge_capacitor"):
        shutil.copy(CASES / f"{cell}.spice", tmp_path)
    if text is not None:
        (tmp_path / "unit_capacitor.spice").write_text(text)
    code, lines, _ = run(capsys, SPLIT, ROUND, tmp_path)

    assert (code, lines[-1]) == (2, "FAIL")
    assert problem in lines[0]


@pytest.mark.parametrize("description, problem", [("absent.yaml", "can't be read"), ("strongarm.yaml", "draws no capacitor array")])
def test_a_description_that_cant_be_checked_fails(capsys, description, problem):
    code, lines, _ = run(capsys, DESIGNS / description, ROUND)

    assert (code, lines[-1]) == (2, "FAIL")
    assert problem in lines[0]


def test_the_command_exits_non_zero_on_a_fault(tmp_path):
    text = ROUND.read_text().replace("Ce1p e1p_plate topp 32f", "Ce1p e1p_plate topp 36f")
    command = [sys.executable, "-m", "dufpal.wiring", str(SPLIT)]
    good = subprocess.run(command + [str(ROUND)], cwd=ROOT, capture_output=True, text=True)
    bad = subprocess.run(command + [str(edited(tmp_path, text)), "--cells", str(CASES)], cwd=ROOT, capture_output=True, text=True)

    assert (good.returncode, good.stdout.splitlines()[-1]) == (0, "PASS")
    assert (bad.returncode, bad.stdout.splitlines()[-1]) == (1, "FAIL")
