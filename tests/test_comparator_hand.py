import copy
import math
import os
import re
import stat
from pathlib import Path

import pytest
import yaml

from dufpal import comparator_hand as hand
from dufpal import registry
from dufpal.blocks import strongarm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESCRIPTION = ROOT / "designs" / "strongarm.yaml"
BENCHES = [ROOT / "benches" / "comparator.sp", ROOT / "benches" / "offset.sp"]
FIGURES = ["decision_ns", "energy_fj", "held_fraction"]


@pytest.fixture(scope="module")
def design():
    return registry.load(DESCRIPTION)


@pytest.fixture(scope="module")
def netlist(design, tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "strongarm.spice"
    path.write_text(strongarm.netlist(design))
    return path


@pytest.fixture(scope="module")
def bench_runs(netlist, tmp_path_factory):
    runs = {}
    for corner in ("tt", "ss_hot"):
        folder = tmp_path_factory.mktemp(corner)
        runs[corner] = hand.run_bench(BENCHES[0], netlist, corner, folder, FIGURES)
    return runs


def fake_ngspice(folder, script):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


# comparison with the bench

def test_energy_agrees_with_switched_capacitance(design, bench_runs):
    estimate = hand.energy(design, hand.supply("tt")) * 1e15
    assert hand.agrees(estimate, bench_runs["tt"]["energy_fj"]), (estimate, bench_runs["tt"])


def test_decision_time_agrees_at_ss_hot(design, bench_runs):
    estimate = hand.decision_time(design, "ss_hot", design["alpha_min"]) * 1e9
    assert hand.agrees(estimate, bench_runs["ss_hot"]["decision_ns"]), (estimate, bench_runs["ss_hot"])


def test_decisions_are_held_through_reset(bench_runs):
    for corner, figures in bench_runs.items():
        assert figures["held_fraction"] >= 0.9, corner


# the agreement band

def test_band_holds_its_limits():
    assert hand.agrees(100.0, 70.0)
    assert hand.agrees(100.0, 140.0)


def test_band_rejects_just_past_its_limits():
    assert not hand.agrees(100.0, 69.99)
    assert not hand.agrees(100.0, 140.01)


def test_band_catches_a_factor_of_two():
    assert not hand.agrees(100.0, 200.0)
    assert not hand.agrees(200.0, 100.0)


@pytest.mark.parametrize("estimate, simulated", [(None, 1.0), ("1", 1.0), (1.0, math.nan), (0.0, 1.0), (-1.0, 1.0)])
def test_band_refuses_garbled_figures(estimate, simulated):
    with pytest.raises(hand.HandError):
        hand.agrees(estimate, simulated)


def test_largest_in_either_order():
    assert hand.largest([1.0, 2.0]) == 2.0
    assert hand.largest([2.0, 1.0]) == 2.0
    with pytest.raises(hand.HandError):
        hand.largest([])


def test_common_modes_are_the_ends_of_the_comparator_deck():
    found = re.findall(r"^\.param cm_(low|high)=\{vdd/2([+-][0-9.]+)\}\s*$", BENCHES[0].read_text(), re.M)
    assert {name: float(level) for name, level in found} == dict(zip(["low", "high"], hand.BENCH_LEVELS))
    assert hand.common_modes(1.8) == pytest.approx([0.845, 0.96])


@pytest.mark.parametrize("times", [(1e-9, 2e-9), (2e-9, 1e-9)], ids=["high_slower", "low_slower"])
def test_decision_time_takes_the_slower_common_mode(times, design, monkeypatch):
    delays = dict(zip(hand.common_modes(hand.supply("ss_hot")), times))
    monkeypatch.setattr(hand, "decision_parts", lambda design, corner, level, volts: {"all": delays[level]})
    assert hand.decision_time(design, "ss_hot", design["alpha_min"]) == 2e-9


@pytest.mark.parametrize("energies", [(1e-13, 2e-13), (2e-13, 1e-13)], ids=["high_larger", "low_larger"])
def test_energy_takes_the_larger_common_mode(energies, design, monkeypatch):
    vdd = hand.supply("tt")
    each = dict(zip(hand.common_modes(vdd), energies))
    monkeypatch.setattr(hand, "energy_parts", lambda design, vdd, corner, level: {"energy": each[level]})
    assert hand.energy(design, vdd) == 2e-13


def test_corner_without_a_fit_fails(design):
    with pytest.raises(hand.HandError):
        hand.decision_time(design, "ff_hot", design["alpha_min"])


# mismatch as the kit's models scale it

def test_mismatch_scales_with_area():
    assert hand.mismatch_sigma("p", 1.0, 1.0) == pytest.approx(5.856e-3)
    assert hand.mismatch_sigma("p", 2.0, 2.0) == pytest.approx(5.856e-3 / 2)
    size = (0.064 + 0.992) * (0.245 + 0.965) * (0.056 + 0.999)
    assert hand.mismatch_sigma("n", 1.0, 1.0) == pytest.approx(3.356e-3 * size)


def test_mismatch_of_fingers_averages_their_draws():
    assert hand.mismatch_sigma("p", 1.0, 1.0, 4) == pytest.approx(5.856e-3 / 2)
    assert hand.mismatch_sigma("n", 1.0, 0.5, 4) == pytest.approx(hand.mismatch_sigma("n", 1.0, 0.5) / 2)


def test_mismatch_of_an_unknown_kind_fails():
    with pytest.raises(hand.HandError):
        hand.mismatch_sigma("x", 1.0, 1.0)


# offset

def resized(design, name, **sizes):
    changed = copy.deepcopy(design)
    changed["devices"][name].update(sizes)
    return changed


def test_offset_adds_pair_and_latch_in_quadrature(design):
    sigma = hand.offset_sigma(design)
    assert sigma["offset"] == pytest.approx(math.hypot(sigma["pair"], sigma["latch"]))


def test_offset_of_the_pair_falls_with_its_finger_count(design):
    doubled = resized(design, "input_pair", pattern=design["devices"]["input_pair"]["pattern"] * 2)
    assert hand.offset_sigma(doubled)["pair"] == pytest.approx(hand.offset_sigma(design)["pair"] / math.sqrt(2))


def test_offset_of_the_latch_falls_with_its_finger_count(design):
    fingers = design["devices"]["latch_n"]["fingers"]
    quadrupled = resized(design, "latch_n", fingers=4 * fingers)
    assert hand.offset_sigma(quadrupled)["latch"] == pytest.approx(hand.offset_sigma(design)["latch"] / 2)
    assert hand.offset_sigma(quadrupled)["shift"] == pytest.approx(hand.offset_sigma(design)["shift"] / 2)


def test_shift_is_taken_between_the_levels_of_the_offset_bench(design):
    vdd = hand.supply("tt")
    latch_side = hand.devices(design)["latch_n"]
    latch = math.sqrt(2) * hand.mismatch_sigma("n", latch_side.w, latch_side.l, latch_side.fingers)
    low, high = (hand.pair_gain(design, "tt", vdd / 2 + level) for level in (0.05, 0.06))
    assert low != high
    assert hand.offset_sigma(design)["shift"] == pytest.approx(latch * abs(1 / high - 1 / low))


@pytest.fixture(scope="module")
def monte_carlo():
    return yaml.safe_load((CASES / "offset_schematic_tt.yaml").read_text())


def test_offset_agrees_with_the_schematic_monte_carlo(monte_carlo):
    estimate = hand.offset_sigma(monte_carlo)["offset"] * 1e3
    assert hand.agrees(estimate, monte_carlo["offset_sigma_mv"]), (estimate, monte_carlo["offset_sigma_mv"])


@pytest.mark.xfail(strict=True, reason="the hand shift sigma (0.056 LSB) is about twice that of the schematic "
                   "Monte Carlo run (0.027 LSB)")
def test_shift_agrees_with_the_schematic_monte_carlo(monte_carlo):
    lsb = 2 * hand.supply("tt") / 1024 * monte_carlo["alpha_min"]
    estimate = hand.offset_sigma(monte_carlo)["shift"] / lsb
    assert hand.agrees(estimate, monte_carlo["shift_sigma_lsb"]), (estimate, monte_carlo["shift_sigma_lsb"])


def test_offset_at_a_corner_without_a_fit_fails(design):
    with pytest.raises(hand.HandError):
        hand.offset_sigma(design, "ff_hot")


# the decks' lsb

@pytest.mark.parametrize("bench", BENCHES, ids=lambda path: path.name)
def test_deck_alpha_equals_the_description(bench, design):
    assert hand.deck_alpha(bench) == design["alpha_min"]


def test_deck_with_another_alpha_is_seen(design):
    assert hand.deck_alpha(CASES / "deck_other_alpha.sp") != design["alpha_min"]


@pytest.mark.parametrize("name", ["deck_without_alpha.sp", "deck_garbled_alpha.sp", "no_such_deck.sp"])
def test_deck_alpha_missing_or_garbled_fails(name):
    with pytest.raises(hand.HandError):
        hand.deck_alpha(CASES / name)


# runs that give no figure

def test_missing_ngspice_fails(netlist, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(hand.HandError, match="not on PATH"):
        hand.run_bench(BENCHES[0], netlist, "tt", tmp_path / "run", FIGURES)


def test_unset_pdk_root_fails(netlist, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(hand.HandError, match="PDK_ROOT is not set"):
        hand.run_bench(BENCHES[0], netlist, "tt", tmp_path / "run", FIGURES)


def test_missing_kit_fails(netlist, tmp_path):
    with pytest.raises(hand.HandError, match="combined library"):
        hand.run_bench(BENCHES[0], netlist, "tt", tmp_path / "run", FIGURES, pdk_root=tmp_path / "nokit")


@pytest.mark.parametrize("script, reason", [
    ("exit 1\n", "exited"),
    ("echo 'decision_ns = 1.0'\necho 'held_fraction = 0.99'\n", "energy_fj printed 0 times"),
    ("echo 'decision_ns = 1.0'\necho 'energy_fj = 1.2.3'\necho 'held_fraction = 0.99'\n", "not a number"),
    ("echo 'decision_ns = 1.0'\necho 'decision_ns = 2.0'\necho 'energy_fj = 1'\necho 'held_fraction = 1'\n", "printed 2 times"),
    ("echo 'comparator failed: case a decision 3 did not follow the input'\n", "the run failed"),
    ("echo 'decision_ns = nan'\necho 'energy_fj = 1'\necho 'held_fraction = 1'\n", "not finite"),
])
def test_fake_ngspice_without_a_usable_figure_fails(script, reason, netlist, tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path / "bin", script)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(hand.HandError, match=reason):
        hand.run_bench(BENCHES[0], netlist, "tt", tmp_path / "run", FIGURES)


def test_broken_netlist_fails(tmp_path):
    with pytest.raises(hand.HandError):
        hand.run_bench(BENCHES[0], CASES / "strongarm_unknown_model.spice", "tt", tmp_path, FIGURES)


def test_latch_that_loses_its_decision_in_reset_fails(tmp_path):
    with pytest.raises(hand.HandError, match="did not follow the input"):
        hand.run_bench(BENCHES[0], CASES / "strongarm_nand_latch.spice", "tt", tmp_path, FIGURES)
