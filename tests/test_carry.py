import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest
import dac_netlist

from dufpal import sar

ROOT = Path(__file__).resolve().parents[1]

# the stand-in until the extracted split_dac exists

DECK = ROOT / "benches" / "carry.sp"
IDEAL = ROOT / "tests" / "cases" / "split_dac_ideal.spice"
CONFIGURATIONS = [ROOT / "signoff" / "sar_core.toml", ROOT / "signoff" / "sar_core.limits.toml"]
FIGURES = ["dnl_lsb", "input_inl_lsb", "excursion_mv", "code_error"]
VDD = 1.8

# the start-up lines that sign-off gives every ngspice run on sky130
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def printed(text):
    return {name for line in re.findall(r"^\s*print\s+(.*)$", text, re.M) for name in line.split()}


def row_figures():
    figures = set()
    for path in CONFIGURATIONS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bench, _, name = row["figure"].partition(".")
            if bench == "carry":
                figures.add(name)
    return figures


def run(folder, *parameters, netlist, kit=True, check=True):
    """Runs the deck on a netlist, at tt from the kit or at 1.8 V alone, with .param lines after it as sign-off adds its own."""
    assert Path(netlist).is_file(), f"{netlist} is missing"
    title, body = DECK.read_text().split("\n", 1)
    body = re.sub(r"^\.end\s*\Z", "", body, flags=re.M)
    lines = [title]
    if kit:
        library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
        assert library.is_file(), library
        lines += [f".lib {library} tt", ".temp 27", ".option seed=1"]
    lines += [f".param vdd={VDD}", f".include {netlist}", body]
    lines += [f".param {parameter}" for parameter in parameters] + [".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "carry.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "carry.sp"], cwd=folder, capture_output=True, text=True, env=environment, timeout=1200)
    log = result.stdout + result.stderr
    (folder / "carry.log").write_text(log)
    if not check:
        return result.returncode, log
    assert result.returncode == 0, log[-3000:]
    assert not re.search(r"^\s*(Error|Fatal)\b(?!: measure\s+carry_void)", log, re.M | re.I), log[-3000:]
    return log


def voided(log):
    """Whether the run printed no figure and ended with a failed measure, which sign-off takes as no value."""
    failed = re.search(r"^\s*meas tran carry_void .*failed!", log, re.M)
    return bool(failed) and not any(re.search(rf"^{name}\s*=", log, re.M) for name in FIGURES)


def figures(log):
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)$", log, re.M)
        assert len(values) == 1, (name, values)
        found[name] = float(values[0])
    return found


def weights(log):
    found = {side: {} for side in sar.SIDES}
    for line, side, value in re.findall(r"^weight (\w+) ([pn]) (\S+)$", log, re.M):
        found[side][line] = float(value)
    # the deck weighs each top plate alone, and the cells it runs on here have no coupling between the sides
    return sar.without_cross(found)


def sar_carry_dnl(log, carries):
    """Largest |DNL| of the SAR loop on the weights that the run printed, at the codes on both sides of these carries."""
    transfer = sar.transfer(weights(log), VDD)
    codes = np.array([code for carry in carries for code in (16 * carry + 15, 16 * carry + 16)])
    widths = transfer.transitions[codes] - transfer.transitions[codes - 1]
    return float(np.abs(widths / transfer.lsb - 1).max())


def nearby_codes(value, lines):
    """Codes of the SAR loop for an input printed to six digits, at both ends of its rounding."""
    rounding = 5e-6 * abs(value)
    return set(sar.codes([value - rounding, value, value + rounding], lines, VDD).tolist())


# the deck as text

def test_deck_prints_the_figures_of_its_rows():
    text = DECK.read_text()
    assert {"dnl_lsb", "excursion_mv", "input_inl_lsb"} <= row_figures()
    assert row_figures() <= printed(text)
    assert set(FIGURES) <= printed(text)


def test_deck_leaves_kit_and_cell_to_signoff():
    text = DECK.read_text()
    assert not re.search(r"^\s*\.(include|lib|subckt)\b", text, re.M | re.I)
    assert re.search(r"^\+ vdd 0 split_dac$", text, re.M)
    # the carries at multiples of 128 codes by default
    assert re.search(r"^\.param carry_first=7$", text, re.M)
    assert re.search(r"^\.param carry_stride=8$", text, re.M)


# two carries and mid-scale on the dac netlist at tt

@pytest.fixture(scope="module")
def dac(tmp_path_factory):
    return dac_netlist.stand_in(tmp_path_factory.mktemp("dac"))


@pytest.fixture(scope="module")
def reduced(tmp_path_factory, dac):
    return run(tmp_path_factory.mktemp("reduced"), "carry_first=0", "carry_stride=31", netlist=dac)


def test_code_error_agrees_with_the_sar_loop(reduced):
    lines = weights(reduced)
    conversions = re.findall(r"^conversion (\S+) (\d+) (\d+)$", reduced, re.M)
    assert len(conversions) >= 12
    worst = 0
    for value, code, numpy_code in conversions:
        nearby = nearby_codes(float(value), lines)
        assert int(numpy_code) in nearby, (value, numpy_code, nearby)
        worst = max(worst, min(abs(int(code) - other) for other in nearby))
    assert figures(reduced)["code_error"] == worst


def test_transitions_found_at_the_carries(reduced):
    found = dict(re.findall(r"^transition (\d+) (\S+)$", reduced, re.M))
    assert set(map(int, found)) == {1, 15, 16, 17, 511, 512, 513, 1007, 1008, 1009, 1023}
    levels = [float(found[code]) for code in sorted(found, key=int)]
    assert levels == sorted(levels)


def test_carry_dnl_agrees_with_the_sar_loop(reduced):
    assert figures(reduced)["dnl_lsb"] == pytest.approx(sar_carry_dnl(reduced, (0, 31, 62)), abs=0.05)


# the worst code on the ideal cell, with one half of D8 too large

@pytest.mark.parametrize("line, worst", [("e1p", 512), ("e2p", 511)])
def test_worst_dnl_is_found_on_either_side_of_mid_scale(line, worst, tmp_path):
    log = run(tmp_path, "carry_first=0", "carry_stride=31", f"error_{line}=0.5f", netlist=IDEAL, kit=False)
    found = re.search(r"^carry worst dnl (\S+) at code (\d+),", log, re.M)
    assert int(found[2]) == worst
    assert figures(log)["dnl_lsb"] == pytest.approx(sar_carry_dnl(log, (0, 31, 62)), abs=0.01)
    assert figures(log)["dnl_lsb"] > 0.5


# runs that can't decide

def test_pairs_forced_equal_void_the_run(tmp_path, dac):
    log = run(tmp_path, "carry_first=0", "carry_stride=63", "pair_offset=0", "rounds=1", netlist=dac)
    assert "transitions undecided" in log
    assert voided(log)


def test_netlist_without_its_array_voids_the_run(tmp_path, dac):
    netlist = tmp_path / "split_dac.spice"
    netlist.write_text("".join(line for line in dac.read_text().splitlines(True) if not re.match(r"c", line, re.I)))
    status, log = run(tmp_path, "carry_first=0", "carry_stride=63", netlist=netlist, check=False)
    # either the deck voids the run or ngspice itself gives up; sign-off takes both as no value
    assert "array is missing" in log or status != 0
    assert status != 0 or voided(log)
    assert not any(re.search(rf"^{name}\s*=", log, re.M) for name in FIGURES)
