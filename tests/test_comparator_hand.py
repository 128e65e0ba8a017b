import math
import os
import stat
from pathlib import Path

import pytest

from dufpal import comparator_hand as hand
from dufpal import design as designs
from dufpal.blocks import strongarm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESCRIPTION = ROOT / "designs" / "strongarm.yaml"
BENCHES = [ROOT / "benches" / "comparator.sp", ROOT / "benches" / "offset.sp"]
FIGURES = ["decision_ns", "energy_fj", "held_fraction"]


@pytest.fixture(scope="module")
def design():
    return designs.load(DESCRIPTION)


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


def test_decision_time_takes_the_slower_common_mode(design):
    vdd = hand.supply("ss_hot")
    half_lsb = 0.5 * 2 * vdd / 1024 * design["alpha_min"]
    each = [sum(hand.decision_parts(design, "ss_hot", level, half_lsb).values()) for level in (vdd / 2, vdd - 0.1)]
    assert each[0] != each[1]
    assert hand.decision_time(design, "ss_hot", design["alpha_min"]) == max(each)


def test_corner_without_a_fit_fails(design):
    with pytest.raises(hand.HandError):
        hand.decision_time(design, "ff_hot", design["alpha_min"])


# mismatch as the kit's models scale it

def test_mismatch_scales_with_area():
    assert hand.mismatch_sigma("p", 1.0, 1.0) == pytest.approx(5.856e-3)
    assert hand.mismatch_sigma("p", 2.0, 2.0) == pytest.approx(5.856e-3 / 2)
    size = (0.064 + 0.992) * (0.245 + 0.965) * (0.056 + 0.999)
    assert hand.mismatch_sigma("n", 1.0, 1.0) == pytest.approx(3.356e-3 * size)


def test_mismatch_of_an_unknown_kind_fails():
    with pytest.raises(hand.HandError):
        hand.mismatch_sigma("x", 1.0, 1.0)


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
