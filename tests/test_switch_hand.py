import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from dufpal import comparator_hand as hand
from dufpal import switch_hand as switch

ROOT = Path(__file__).resolve().parents[1]
FAKE = ROOT / "tests" / "cases" / "switch_hand" / "models.lib.spice"

# the main switch of designs/bootstrapped_switch.yaml, w and l in um
MAIN = (0.42, 0.15)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sampling")
    return hand.run_bench(
        ROOT / "benches" / "sampling.sp", ROOT / "build" / "extracted" / "bootstrapped_switch.spice", "tt",
        folder, ["ron_zero_kohm", "vgs_zero"],
    )


@pytest.fixture(scope="module")
def kit():
    return switch.model_parameters(*MAIN)


# comparison with the bench

# a listed miss: the square law of the bin's vth0 and u0 gives 1.01 kohm against the bench's 2.96 kohm at tt
# (2.93 times), because the short, narrow device's threshold is 0.77 V in ngspice against vth0 of 0.41 V,
# and mobility degradation and the diffusion resistance of the kit's default nrd and nrs add the rest
@pytest.mark.xfail(strict=True, reason="the plain square law reads 2.93 times low against the bench at tt")
def test_square_law_lies_within_a_factor_of_two_of_the_bench(kit, bench):
    estimate = switch.on_resistance(bench["vgs_zero"], *MAIN, kit) / 1e3
    ratio = bench["ron_zero_kohm"] / estimate
    assert 0.5 < ratio < 2, (
        f"bench {bench['ron_zero_kohm']:.3f} kohm, square law {estimate:.3f} kohm at vgs {bench['vgs_zero']:.3f} V "
        f"({kit['bin']}, vth0 {kit['vth0']:.3f} V, u0 {kit['u0']:.4f} m^2/Vs), bench/hand {ratio:.2f}"
    )


def test_resistance_falls_as_the_gate_rises(kit, bench):
    levels = [kit["vth0"] + 0.05 + 0.1 * step for step in range(15)]
    values = [switch.on_resistance(level, *MAIN, kit) for level in levels]
    assert all(lower > higher for lower, higher in zip(values, values[1:])), values

    near = switch.on_resistance(kit["vth0"] + 0.05, *MAIN, kit)
    driven = switch.on_resistance(bench["vgs_zero"], *MAIN, kit)
    assert near > 10 * driven, (near, driven)


def test_gate_at_threshold_gives_no_figure(kit):
    with pytest.raises(switch.SwitchHandError, match="not above vth0"):
        switch.on_resistance(kit["vth0"], *MAIN, kit)


# reading the fake card

def test_short_bin_is_scaled_by_its_size_terms():
    found = switch.model_parameters(0.42, 0.15, library=FAKE)
    leff, weff = 0.15e-6 - 2e-8, 0.42e-6 - 4e-8
    assert found["bin"] == "fake_model.1"
    assert found["line"] == 17
    assert found["vth0"] == pytest.approx(0.5 - 1e-8 / leff + 0.02)
    assert found["u0"] == pytest.approx(0.03 + 3e-9 / weff)
    assert found["toxe"] == 4e-9
    assert (found["leff"], found["weff"]) == (pytest.approx(leff), pytest.approx(weff))


def test_long_bin_gives_mobility_in_square_metres():
    found = switch.model_parameters(0.5, 2.0, library=FAKE)
    assert found["bin"] == "fake_model.2"
    assert found["u0"] == pytest.approx(0.04)


def test_bins_hold_the_width_per_finger():
    assert switch.model_parameters(1.0, 0.15, fingers=2, library=FAKE)["bin"] == "fake_model.1"
    with pytest.raises(switch.SwitchHandError, match="no bin"):
        switch.model_parameters(1.0, 0.15, library=FAKE)


def test_square_law_figure_of_the_fake_card():
    found = switch.model_parameters(0.42, 0.15, library=FAKE)
    oxide = 3.9 * 8.854e-12 / 4e-9
    expected = 1 / (found["u0"] * oxide * found["weff"] / found["leff"] * (1.2 - found["vth0"]))
    assert switch.on_resistance(1.2, 0.42, 0.15, found) == pytest.approx(expected)
    assert math.isclose(switch.on_resistance(1.2, 0.84, 0.15, dict(found, fingers=2)), expected / 2)


# failures

def test_length_with_no_bin_is_refused():
    with pytest.raises(switch.SwitchHandError, match="models.lib.spice: no bin of fake_model"):
        switch.model_parameters(0.42, 0.1, library=FAKE)


def test_missing_model_file_is_named():
    with pytest.raises(switch.SwitchHandError, match="no_such_models.spice: can't be read"):
        switch.model_parameters(0.42, 0.15, corner="missing", library=FAKE)


def test_missing_library_is_named(tmp_path):
    with pytest.raises(switch.SwitchHandError, match="absent.lib.spice"):
        switch.model_parameters(0.42, 0.15, library=tmp_path / "absent.lib.spice")


def test_missing_section_is_named():
    with pytest.raises(switch.SwitchHandError, match="no section 'ff'"):
        switch.model_parameters(0.42, 0.15, corner="ff", library=FAKE)


def test_missing_pdk_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(switch.SwitchHandError, match="PDK_ROOT"):
        switch.model_parameters(*MAIN)


def test_garbled_parameter_names_its_file_and_line():
    with pytest.raises(switch.SwitchHandError, match=r"models.lib.spice:45: parameter vth0"):
        switch.model_parameters(0.42, 0.15, corner="garbled", library=FAKE)


def test_a_lone_main_switch_agrees_with_the_bench(bench, tmp_path):
    """The second simulation: the kit's model of the main switch alone, at the bench's gate drive and 1 mV."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    w, l = MAIN[0], MAIN[1]
    deck = tmp_path / "alone.sp"
    deck.write_text(
        "main switch alone\n"
        f".lib {library} tt\n.temp 27\n"
        f"xmain drain gate 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l}\n"
        f"vgate gate 0 {bench['vgs_zero']}\nvdrain drain 0 1m\n"
        ".control\nop\nlet ron = 1m/abs(i(vdrain))\nprint ron\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^ron = (\S+)$", result.stdout, re.M)
    assert result.returncode == 0 and len(found) == 1, result.stdout[-2000:]
    alone = float(found[0]) / 1e3

    # the bench adds the switch's extracted wiring, which the lone device lacks
    assert 0.5 < bench["ron_zero_kohm"] / alone < 2, (bench["ron_zero_kohm"], alone)
