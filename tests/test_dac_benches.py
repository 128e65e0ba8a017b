import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
import dac_netlist

from dufpal import comparator_hand as hand
from dufpal import dac_sizing, registry, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
DESCRIPTION = ROOT / "designs" / "split_dac.yaml"
LIMITS = ROOT / "signoff" / "sar_core.limits.toml"
BEHAVIOURAL = CASES / "split_dac_behavioural.spice"

# the stand-in until the extracted split_dac exists

FIGURES = {
    "hold": ["lsb_mv", "droop_lsb", "worst_case", "full_code"],
    "tracking": ["lsb_mv", "error_lsb", "worst_case"],
    "settling": ["lsb_mv", "error_lsb", "step_mv", "weight_e1p", "weight_e2n"],
}
VDD = 1.8


def bench(name):
    return BENCHES / f"{name}.sp"


def printed(text):
    return {name for line in re.findall(r"^\s*print\s+(.*)$", text, re.M) for name in line.split()}


def row_figures(name):
    """Figures of the bench that the locked rows judge."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith(f"{name}.")}


def behavioural(folder, **values):
    """The behavioural cell with some of its .param lines changed."""
    text = BEHAVIOURAL.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^\.param fake_{name}=\S+$", f".param fake_{name}={value}", text, flags=re.M)
        assert count == 1, name
    path = folder / "split_dac.spice"
    path.write_text(text)
    return path


def run_behavioural(name, netlist, folder, names):
    """Runs a deck on the behavioural cell, which needs no kit, with the header sign-off would give at 1.8 V."""
    title, body = bench(name).read_text().split("\n", 1)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.param vdd={VDD}\n.include {netlist}\n{body}")
    (folder / ".spiceinit").write_text(hand.SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment, timeout=300)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise hand.HandError(f"ngspice exited with {result.returncode} on {deck.name}")
    return hand.figures(log, names)


def behavioural_weights():
    """Bit weights of the behavioural cell: a 10 fF unit, a bridge of one unit and 150 fF on each top plate."""
    return dac_sizing.weights(10.0, bridge=10.0, parasitic=150.0)


def ideal_code(fraction):
    """Code of the ideal binary loop for an input of fraction times the full scale."""
    ideal = dac_sizing.weights(1.0)
    return int(dac_sizing.convert([fraction * ideal.sum()], ideal)[0])


# the decks as text

def post_figures(name):
    """Figures that the bench's post script prints, as the configuration names it."""
    config = tomllib.loads((ROOT / "signoff" / "sar_core.toml").read_text())
    (entry,) = [bench for bench in config["bench"] if bench["name"] == name]
    if "dufpal.stress" in entry.get("post", ""):
        return {"stress_ratio", "stress_worst_volts"}
    assert "post" not in entry, entry["post"]
    return set()


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_deck_prints_the_figures_of_its_rows(name):
    text = bench(name).read_text()
    assert row_figures(name)
    assert row_figures(name) <= printed(text) | post_figures(name)
    assert set(FIGURES[name]) <= printed(text)


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_deck_leaves_kit_and_cell_to_signoff(name):
    text = bench(name).read_text()
    assert not re.search(r"^\s*\.(include|lib|subckt|model)\b", text, re.M | re.I)
    assert re.search(r"^xdac vinp vinn topp topn sample sampleb reset$", text, re.M)
    assert re.search(r"^\+ vdd 0 split_dac$", text, re.M)


# the decks on the behavioural cell

def test_lsb_agrees_with_the_capacitors(tmp_path):
    figures = run_behavioural("hold", BEHAVIOURAL, tmp_path, FIGURES["hold"])
    lsb = 2 * VDD * behavioural_weights().sum() / 1023
    assert figures["lsb_mv"] == pytest.approx(lsb * 1e3, rel=1e-3)


def test_full_scale_code_is_that_of_the_ideal_loop(tmp_path):
    figures = run_behavioural("hold", BEHAVIOURAL, tmp_path, FIGURES["hold"])
    assert figures["full_code"] == ideal_code(0.98)


@pytest.mark.parametrize("leak, cases", [({"leak_high": "1n"}, {1, 3}), ({"leak_low": "1n"}, {2, 4})], ids=["vinp_at_vdd", "vinp_at_vss"])
def test_droop_takes_the_leaking_case(leak, cases, tmp_path):
    netlist = behavioural(tmp_path, **leak)
    figures = run_behavioural("hold", netlist, tmp_path, FIGURES["hold"])

    # 1 nA for 1 us on the top plate, whose load includes the lsb-side node behind the bridge
    counts, msb = dac_sizing.units()
    node = 10.0 * counts[~msb].sum()
    load_ff = 10.0 * counts[msb].sum() + 150.0 + 10.0 * node / (10.0 + node)
    drift_mv = 1e-9 * 1e-6 / (load_ff * 1e-15) * 1e3

    assert figures["worst_case"] in cases
    assert figures["droop_lsb"] * figures["lsb_mv"] == pytest.approx(drift_mv, rel=0.01)


@pytest.mark.parametrize("peak, cases", [(0.9, {1, 2}), (1.8, {3})], ids=["mid_scale", "vdd"])
def test_tracking_takes_the_case_that_ends_at_the_resistance_peak(peak, cases, tmp_path):
    netlist = behavioural(tmp_path, ratio_p=400, ratio_n=400, peak_p=peak, peak_n=peak)
    figures = run_behavioural("tracking", netlist, tmp_path, FIGURES["tracking"])
    assert figures["worst_case"] in cases


def test_tracking_takes_the_slower_side_in_either_order(tmp_path):
    errors = []
    for index, (ratio_p, ratio_n) in enumerate([(20, 10), (10, 20), (10, 10)]):
        folder = tmp_path / str(index)
        folder.mkdir()
        netlist = behavioural(folder, ratio_p=ratio_p, ratio_n=ratio_n, peak_p=0.9, peak_n=0.9)
        errors.append(run_behavioural("tracking", netlist, folder, FIGURES["tracking"])["error_lsb"])
    assert errors[0] == pytest.approx(errors[1], rel=0.01)
    assert errors[0] > 2 * errors[2]


def test_settling_of_ideal_drivers_is_complete(tmp_path):
    figures = run_behavioural("settling", BEHAVIOURAL, tmp_path, FIGURES["settling"])
    weights = behavioural_weights()
    assert figures["error_lsb"] < 0.01
    assert figures["weight_e1p"] == pytest.approx(weights[0], rel=1e-3)
    assert figures["weight_e2n"] == pytest.approx(weights[1], rel=1e-3)


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_dac_whose_plates_do_not_follow_fails(name, tmp_path):
    netlist = behavioural(tmp_path, drive=0)
    with pytest.raises(hand.HandError, match="failed"):
        run_behavioural(name, netlist, tmp_path, FIGURES[name])


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_missing_cell_fails(name, tmp_path):
    with pytest.raises(hand.HandError):
        run_behavioural(name, tmp_path / "missing.spice", tmp_path, FIGURES[name])


# the decks on the dac netlist at tt

@pytest.fixture(scope="module")
def dac_runs(tmp_path_factory):
    netlist = dac_netlist.stand_in(tmp_path_factory.mktemp("dac"))
    runs = {}
    for name in FIGURES:
        folder = tmp_path_factory.mktemp(name)
        runs[name] = hand.run_bench(bench(name), netlist, "tt", folder, FIGURES[name])
        runs[name + "_folder"] = folder
    return runs


def test_hold_on_the_dac(dac_runs):
    figures = dac_runs["hold"]
    assert figures["droop_lsb"] >= 0
    assert figures["worst_case"] in {1, 2, 3, 4}
    assert figures["full_code"] == ideal_code(0.98)


def test_settled_step_agrees_with_the_weight_phase(dac_runs):
    figures = dac_runs["settling"]
    expected = (figures["weight_e1p"] + figures["weight_e2n"]) * VDD * 1e3
    assert figures["step_mv"] == pytest.approx(expected, rel=0.02)


def test_tracking_writes_the_nodes_of_both_switches_for_the_stress(dac_runs):
    folder = dac_runs["tracking_folder"]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run(
        [sys.executable, "-m", "dufpal.stress", str(dac_netlist.SCHEMATIC), "--prefix", "XWp", "--prefix", "XWn"],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout
    ratio = float(re.search(r"^stress_ratio = (\S+)$", result.stdout, re.M).group(1))
    assert 0.9 < ratio < 1.2
    assert len(list(Path(folder).glob("stress_*.txt"))) == 4
