import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import charge_solve

from dufpal import comparator_hand, dac_sizing, extracted, linearity, registry, sar

ROOT = Path(__file__).resolve().parent.parent
# the extracted DAC of the second simulation, as `make views` writes it
NETLIST = ROOT / "build" / "extracted" / "split_dac.spice"
CASES = Path(__file__).resolve().parent / "cases" / "linearity"
# ideal split dac with 2 fF between the lsb-side nodes and unequal top plates
COUPLED = CASES.parent / "split_dac_coupled.spice"

PORTS = (
    "vinp vinn topp topn sample sampleb reset "
    "e1p e2p e3p e4p d6ap d6bp d5ap d5bp d4ap d4bp d3ap d3bp d2ap d2bp d1ap d1bp d0p "
    "e1n e2n e3n e4n d6an d6bn d5an d5bn d4an d4bn d3an d3bn d2an d2bn d1an d1bn d0n "
    "vdd vss"
)
FIGURES = (
    "dnl_lsb", "inl_lsb", "weight_sum", "weight_sum_p", "weight_sum_n", "lsb_mv", "d0_weight", "d3_ratio", "lsb_cross_pct",
)
LSB_SIDE = sar.LINES[10:]


def run(folder, header, netlist, vdd="1.8"):
    environment = dict(
        os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=vdd,
    )
    return subprocess.run(
        [sys.executable, "-m", "dufpal.linearity"], cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def printed(stdout):
    found = {}
    for line in stdout.splitlines():
        name, number = line.split(" = ")
        found[name] = float(number)
    return found


def ngspice_output():
    return (CASES / "ngspice_output.txt").read_text()


# the deck

def test_every_line_is_stepped_once():
    steps = linearity.order()
    assert len(steps) == 34
    assert set(steps) == {(line, side) for line in sar.LINES for side in sar.SIDES}


def top_plates(weights):
    """Top-plate voltages in VDD after each step, from mid-scale."""
    level = {side: 0.5 for side in sar.SIDES}
    found = []
    for line, side in linearity.order():
        rises = linearity.line_kinds()[line][0]
        level[side] += -weights[side][line] if rises else weights[side][line]
        found.append(level[side])
    return found


@pytest.mark.parametrize("source", ["study_without_parasitic", "ngspice_output"])
def test_top_plates_stay_between_a_fifth_and_four_fifths_of_vdd(source):
    if source == "ngspice_output":
        weights = linearity.parse(ngspice_output())
    else:
        side = dict(zip(sar.LINES, map(float, dac_sizing.weights(1.0))))
        weights = {"p": side, "n": dict(side)}
    levels = top_plates(weights)
    assert 0.2 < min(levels) and max(levels) < 0.8
    assert min(levels) < 0.4 and max(levels) > 0.6


def test_deck_instantiates_the_cell_and_brings_no_model_of_its_own(tmp_path):
    text = linearity.deck(tmp_path / "header.spice", tmp_path / "split_dac.spice")
    lines = text.splitlines()
    assert lines[0].startswith("linearity of split_dac")
    assert [line for line in lines if line.startswith(".include")] == [
        f".include {tmp_path / 'header.spice'}",
        f".include {tmp_path / 'split_dac.spice'}",
    ]
    assert f"xdac {PORTS} split_dac" in lines
    assert not [line for line in lines if line.lower().startswith((".subckt", ".lib", ".model", ".temp"))]


def test_each_line_starts_in_its_state_and_steps_in_its_turn(tmp_path):
    text = linearity.deck(tmp_path / "header.spice", tmp_path / "split_dac.spice")
    for index, (line, side) in enumerate(linearity.order()):
        name = f"{line}{side}"
        at = 290 + 40 * index
        (points,) = re.findall(rf"^v{name} {name} 0 pwl\((.*)\)$", text, re.MULTILINE)
        if line in ("e1", "e3", "d6a", "d5a", "d4a"):
            assert points == f"0 0 {at}n 0 {at}.2n {{vdd}}"
        elif line in ("d3a", "d2a", "d1a"):
            assert points == f"0 {{vdd}} 20n {{vdd}} 20.2n 0 {at}n 0 {at}.2n {{vdd}}"
        else:
            assert points == f"0 {{vdd}} {at}n {{vdd}} {at}.2n 0"
        reads = re.findall(rf"^meas tran {name}_(\w+)([01]) find v\((\S+)\) at=(\S+)n$", text, re.MULTILINE)
        other = "n" if side == "p" else "p"
        assert sorted(reads) == [
            ("other", "0", f"top{other}", f"{at - 0.5:g}"),
            ("other", "1", f"top{other}", f"{at + 39.5:g}"),
            ("plate", "0", f"xdac.{name}_plate", f"{at - 0.5:g}"),
            ("plate", "1", f"xdac.{name}_plate", f"{at + 39.5:g}"),
            ("top", "0", f"top{side}", f"{at - 0.5:g}"),
            ("top", "1", f"top{side}", f"{at + 39.5:g}"),
        ]
        assert f"print w_{name}" in text and f"print cross_{name}" in text


# the log

def test_log_gives_the_34_weights_and_34_cross_responses():
    weights = linearity.parse(ngspice_output())
    assert weights["p"]["e1"] == 1.70574e-01
    assert weights["n"]["d0"] == 1.346223e-03
    assert weights["cross"]["n"]["e2"] == -1.44444e-06
    assert weights["cross"]["p"]["d0"] == 4.000002e-06
    assert set(weights) == {"p", "n", "cross"}
    assert all(len(weights[side]) == len(weights["cross"][side]) == 17 for side in sar.SIDES)


WEIGHT = "w_d4bp = 1.073212e-02"
CROSS = "cross_d4bp = 5.555531e-08"


def broken_log(kind):
    text = ngspice_output()
    assert WEIGHT in text and CROSS in text
    if kind == "missing":
        return text.replace(WEIGHT + "\n", "")
    if kind == "garbled":
        return text.replace(WEIGHT, "w_d4bp = 1.0732.12e-02")
    if kind == "nan":
        return text.replace(WEIGHT, "w_d4bp = nan")
    if kind == "negative":
        return text.replace(WEIGHT, "w_d4bp = -1.073212e-02")
    if kind == "twice":
        return text + WEIGHT + "\n"
    if kind == "unknown":
        return text + "w_d7ap = 1.073212e-02\n"
    if kind == "cross missing":
        return text.replace(CROSS + "\n", "")
    if kind == "cross garbled":
        return text.replace(CROSS, "cross_d4bp = 5.5555.31e-08")
    if kind == "cross nan":
        return text.replace(CROSS, "cross_d4bp = nan")
    if kind == "cross twice":
        return text + CROSS + "\n"
    if kind == "cross unknown":
        return text + "cross_d7ap = 5.555531e-08\n"
    if kind == "no cross":
        return "".join(line for line in text.splitlines(True) if not line.startswith("cross_"))
    return ""


@pytest.mark.parametrize(
    "kind, problem",
    [
        ("missing", "lacks 1 of 34 weights: d4bp"),
        ("garbled", "w_d4bp is not a number"),
        ("nan", "w_d4bp must be finite and positive"),
        ("negative", "w_d4bp must be finite and positive"),
        ("twice", "prints w_d4bp twice"),
        ("unknown", "unknown figure w_d7ap"),
        ("empty", "lacks 34 of 34 weights"),
        ("cross missing", "lacks 1 of 34 cross responses: d4bp"),
        ("cross garbled", "cross_d4bp is not a number"),
        ("cross nan", "cross_d4bp must be finite"),
        ("cross twice", "prints cross_d4bp twice"),
        ("cross unknown", "unknown figure cross_d7ap"),
        ("no cross", "lacks 34 of 34 cross responses"),
    ],
)
def test_a_log_without_every_weight_and_cross_response_fails(kind, problem):
    with pytest.raises(linearity.LinearityError, match=problem):
        linearity.parse(broken_log(kind))


# the figures

def binary():
    side = {line: 2.0 ** (7 - index // 2) for index, line in enumerate(sar.LINES[:-1])}
    side["d0"] = 1.0
    return sar.without_cross({side_name: {line: value / 1024 for line, value in side.items()} for side_name in sar.SIDES})


def test_figures_of_binary_weights():
    pairs, _ = linearity.figures(binary(), 1.8)
    found = dict(pairs)
    assert tuple(found) == FIGURES
    assert found["dnl_lsb"] < 1e-9 and found["inl_lsb"] < 1e-9
    assert found["weight_sum"] == found["weight_sum_p"] == pytest.approx(511 / 1024)
    assert found["lsb_mv"] == pytest.approx(1000 * 2 * 1.8 * 511 / 1024 / 1023)
    assert found["d0_weight"] == pytest.approx(1 / 1024)
    assert found["d3_ratio"] == pytest.approx(1.0)
    assert found["lsb_cross_pct"] == 0.0


def test_figures_take_the_cross_responses():
    weights = binary()
    for side in sar.SIDES:
        for line in LSB_SIDE:
            weights["cross"][side][line] = 0.01 * weights[side][line]
    pairs, found = linearity.figures(weights, 1.8)
    figures = dict(pairs)
    assert figures["lsb_cross_pct"] == pytest.approx(1.0)
    # own weights stay as measured, and the lsb is that of the differential weights
    assert figures["weight_sum"] == pytest.approx(511 / 1024)
    assert figures["lsb_mv"] == pytest.approx(1000 * 2 * 1.8 * (511 - 0.01 * 15) / 1024 / 1023)
    assert figures["dnl_lsb"] == pytest.approx(found.worst_dnl) and figures["dnl_lsb"] > 0.1


@pytest.mark.parametrize("p, n", [(0.004, 0.003), (0.003, 0.004), (-0.004, 0.003), (0.003, -0.004)])
def test_cross_share_takes_the_larger_side_in_either_order(p, n):
    weights = binary()
    for side, share in (("p", p), ("n", n)):
        for line in LSB_SIDE:
            weights["cross"][side][line] = share * weights[side][line]
    # noise on an MSB-side line is left out of the figure
    weights["cross"]["n"]["e4"] = 0.01 * weights["n"]["e4"]
    value, side = linearity.cross_share(weights)
    expected = "p" if abs(p) > abs(n) else "n"
    assert side == expected
    assert value == pytest.approx(p if expected == "p" else n)


def test_d3_ratio_is_the_mean_of_the_sides_in_either_order():
    weights = binary()
    weights["p"]["d3a"] *= 1.02
    weights["n"]["d3b"] *= 0.99
    first = linearity.d3_ratio(weights)
    weights["p"], weights["n"] = weights["n"], weights["p"]
    assert first == linearity.d3_ratio(weights) == pytest.approx(1 + (0.01 - 0.005) / 2)


@pytest.mark.parametrize("kind", ["line", "cross", "cross line"])
def test_figures_of_garbled_weights_fail(kind):
    weights = binary()
    if kind == "line":
        del weights["n"]["d2a"]
    elif kind == "cross":
        del weights["cross"]
    else:
        del weights["cross"]["p"]["d2a"]
    with pytest.raises(linearity.LinearityError):
        linearity.figures(weights, 1.8)


# the weights file

def weights_file(folder, kind):
    weights = linearity.parse(ngspice_output())
    if kind == "without cross":
        del weights["cross"]
    elif kind == "cross of one side":
        del weights["cross"]["n"]
    elif kind == "cross missing line":
        del weights["cross"]["p"]["d3a"]
    elif kind == "cross text":
        weights["cross"]["p"]["d3a"] = "1e-6"
    elif kind == "cross null":
        weights["cross"]["n"]["d0"] = None
    path = folder / "weights.json"
    path.write_text(json.dumps(weights, indent=2) + "\n")
    if kind == "not json":
        path.write_text(path.read_text()[:-20])
    return path


def test_weights_file_is_read_back_whole(tmp_path):
    assert linearity.read_weights(weights_file(tmp_path, "whole")) == linearity.parse(ngspice_output())


@pytest.mark.parametrize(
    "kind, problem",
    [
        ("without cross", "lack the cross responses"),
        ("cross of one side", "cross responses must be given for exactly the sides p, n"),
        ("cross missing line", r"lines missing \['d3a'\]"),
        ("cross text", "cross response of d3ap is not a finite number"),
        ("cross null", "cross response of d0n is not a finite number"),
        ("not json", "is not JSON"),
    ],
)
def test_weights_file_without_whole_cross_responses_fails(tmp_path, kind, problem):
    with pytest.raises(linearity.LinearityError, match=problem):
        linearity.read_weights(weights_file(tmp_path, kind))


def test_missing_weights_file_fails(tmp_path):
    with pytest.raises(linearity.LinearityError, match="can't be read"):
        linearity.read_weights(tmp_path / "weights.json")


# the command

@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=1.8\n")
    return path


def test_command_fails_without_its_netlist(tmp_path, header):
    result = run(tmp_path / "run", header, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "netlist" in result.stderr and "is missing" in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "run" / "weights.json").exists()


def test_command_fails_without_its_header(tmp_path):
    netlist = tmp_path / "split_dac.spice"
    netlist.write_text(".subckt split_dac a\n.ends split_dac\n")
    result = run(tmp_path / "run", tmp_path / "absent.spice", netlist)
    assert result.returncode != 0
    assert "header" in result.stderr and "is missing" in result.stderr
    assert result.stdout == ""


def test_command_fails_when_ngspice_cant_load_the_netlist(tmp_path, header):
    netlist = tmp_path / "split_dac.spice"
    netlist.write_text(f".subckt split_dac {PORTS}\nxbad topp vss no_such_model\n.ends split_dac\n")
    result = run(tmp_path / "run", header, netlist)
    assert result.returncode != 0
    assert "ngspice exited" in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "run" / "weights.json").exists()


@pytest.mark.parametrize("vdd", ["", "1.8V", "nan"])
def test_command_fails_without_a_usable_supply(tmp_path, header, vdd):
    netlist = tmp_path / "split_dac.spice"
    netlist.write_text(".subckt split_dac a\n.ends split_dac\n")
    result = run(tmp_path / "run", header, netlist, vdd)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "run").exists()


# the command on a stand-in whose coupling between the sides is known

@pytest.fixture(scope="module")
def coupled_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coupled")
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n")
    result = run(folder / "run", header, COUPLED)
    assert result.returncode == 0, result.stderr
    return printed(result.stdout), linearity.read_weights(folder / "run" / "weights.json")


def test_cross_responses_of_the_stand_in_agree_with_its_charge_solve(coupled_run):
    found, weights = coupled_run
    solved = charge_solve.weights(extracted.capacitances(COUPLED))
    for side in sar.SIDES:
        for line in LSB_SIDE:
            assert weights["cross"][side][line] == pytest.approx(solved["cross"][side][line], rel=0.01), (line, side)
    shares = {side: sum(weights["cross"][side][line] for line in LSB_SIDE) / sum(weights[side][line] for line in LSB_SIDE)
              for side in sar.SIDES}
    assert shares["p"] > 1.1 * shares["n"] > 0.011
    assert found["lsb_cross_pct"] == pytest.approx(100 * shares["p"], rel=1e-5)


def test_command_with_cross_responses_gives_the_charge_solve(coupled_run):
    found, weights = coupled_run
    dnl, inl = charge_solve.linearity(extracted.capacitances(COUPLED), 1.8)
    # the rounding of the readings alone gives 0.0002 LSB of DNL on the ideal cell without coupling
    assert found["dnl_lsb"] == pytest.approx(dnl, abs=0.005)
    assert found["inl_lsb"] == pytest.approx(inl, abs=0.005)
    apart = sar.transfer(sar.without_cross({side: weights[side] for side in sar.SIDES}), 1.8)
    assert abs(apart.worst_dnl - dnl) > 0.1
    assert abs(apart.worst_inl - inl) > 0.1


# second simulation: the transient D8 weight against the capacitances of the same netlist


@pytest.fixture(scope="module")
def extracted_run(tmp_path_factory):
    """One run of the command at tt on the extracted DAC: its printed figures and weights."""
    assert NETLIST.is_file(), f"{NETLIST} is missing, although the views are built before the tests"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so no header can be written from the kit"
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"the kit's combined library is missing: {library}"
    folder = tmp_path_factory.mktemp("linearity")
    header = folder / "header_tt.spice"
    header.write_text(f".lib {library} tt\n.temp 27\n.param vdd=1.8\n.option seed=1\n")

    result = run(folder / "run", header, NETLIST)
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert tuple(found) == FIGURES
    assert all(math.isfinite(value) for value in found.values())
    return found, linearity.read_weights(folder / "run" / "weights.json")


def test_d8_weight_agrees_with_the_capacitances_of_the_netlist(extracted_run):
    _, weights = extracted_run
    measured = weights["p"]["e1"] + weights["p"]["e2"]

    # C_T solves the nodal equations of the top plate and the floating LSB-side node together:
    # C_T = C_top - C_link**2 / C_lsb, where C_link is all capacitance between the two nodes;
    # the pieces into which wire resistance splits each net are joined first
    capacitances = extracted.whole(extracted.capacitances(NETLIST))
    link = extracted.between(capacitances, "topp", "lsbp")
    total = extracted.total(capacitances, "topp") - link ** 2 / extracted.total(capacitances, "lsbp")
    expected = (extracted.between(capacitances, "e1p_plate", "topp") + extracted.between(capacitances, "e2p_plate", "topp")) / total
    assert measured == pytest.approx(expected, rel=0.02)


def test_cross_responses_agree_with_the_capacitances_of_the_netlist(extracted_run):
    found, weights = extracted_run

    # the charge solve holds the top plates and the LSB-side nodes of both sides floating and every other net
    # fixed, and leaves out the device capacitances, which load the LSB-side nodes by under one percent
    solved = charge_solve.weights(extracted.whole(extracted.capacitances(NETLIST)))
    for side in sar.SIDES:
        measured = sum(weights["cross"][side][line] for line in LSB_SIDE)
        expected = sum(solved["cross"][side][line] for line in LSB_SIDE)
        assert measured == pytest.approx(expected, rel=0.1), side
    assert found["lsb_cross_pct"] > 0


def test_the_comparator_benches_take_an_lsb_within_ten_percent_of_the_extracted_d0_weight(extracted_run):
    found, weights = extracted_run
    design = registry.load(ROOT / "designs" / "strongarm.yaml")
    for bench in ("comparator.sp", "offset.sp"):
        assert comparator_hand.deck_alpha(ROOT / "benches" / bench) == design["alpha_min"], bench

    # the bench applies fractions of alpha_min*2*VDD/1024; the real LSB is one D0 step of either side
    for side in sar.SIDES:
        ratio = design["alpha_min"] * 2 / 1024 / weights[side]["d0"]
        assert 0.9 <= ratio <= 1.1, (side, ratio)
    assert found["d0_weight"] == pytest.approx((weights["p"]["d0"] + weights["n"]["d0"]) / 2, rel=1e-3)


