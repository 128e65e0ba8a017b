import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dufpal import stress

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "stress"
VDD = 1.8
NFET = "sky130_fd_pr__nfet_01v8"

# one tracking phase from start-up, a hold phase and the next tracking phase, in ns
TIME = np.arange(0.0, 40.0001, 0.05)
SAMPLE = np.interp(TIME, [0, 1, 1.2, 10, 10.2, 31, 31.2, 40], [0, 0, VDD, VDD, 0, 0, VDD, VDD])
SAMPLEB = np.interp(TIME, [0, 11, 11.2, 30, 30.2, 40], [0, 0, VDD, VDD, 0, 0])


def device(name, drain, gate, source, model=NFET):
    return f"{name} {drain} {gate} {source} vss {model} w=0.42 l=0.15 nf=1"


def write_netlist(folder, *lines):
    path = folder / "switch.spice"
    path.write_text(".SUBCKT switch vinp topp sample sampleb vdd vss\n" + "\n".join(lines) + "\n.ENDS\n")
    return path


def write_waves(path, nets, peaks=(), clocks=("sample", "sampleb")):
    """A wrdata file as ngspice 45 writes it, every net at VDD/2 but for each (net, ns, volts) of peaks at one point."""
    columns = {net: np.full(len(TIME), VDD / 2) for net in nets}
    for net, at, volts in peaks:
        columns[net][np.argmin(abs(TIME - at))] = volts
    columns.update({"sample": SAMPLE, "sampleb": SAMPLEB})
    names = [net for net in columns if net in nets or net in clocks]

    lines = [" " + "".join(f"{name:<16}" for name in ["time"] + [f"v(xdac.{net})" for net in names])]
    for index, at in enumerate(TIME):
        values = [at * 1e-9] + [columns[net][index] for net in names]
        lines.append("".join(f"{value: .8e} " for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, netlist, folder, *prefixes):
    arguments = [str(netlist), "--dir", str(folder)]
    for prefix in prefixes or ("XW",):
        arguments += ["--prefix", prefix]
    code = stress.main(arguments)
    return code, capsys.readouterr().out


def figures(out):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in out.splitlines()) if value}


def worst(out):
    return next(line for line in out.splitlines() if line.startswith("stress worst device "))


def assert_failed(code, out, reason):
    assert code != 0
    assert out.startswith("stress failed: ")
    assert reason in out
    assert len(out.splitlines()) == 1
    assert "stress_ratio" not in out


@pytest.fixture(autouse=True)
def environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


@pytest.fixture
def pair(tmp_path):
    """A netlist of two devices, XWa on nets da ga sa and XWb on db gb sb."""
    return write_netlist(tmp_path, device("XWa", "da", "ga", "sa"), device("XWb", "db", "gb", "sb"))


NETS = ("da", "ga", "sa", "db", "gb", "sb")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_larger_of_two_devices_over_limit_is_worst(tmp_path, capsys, order):
    netlist = write_netlist(tmp_path, *(device(f"XW{side}", f"d{side}", f"g{side}", f"s{side}") for side in order))
    nets = [f"{kind}{side}" for side in order for kind in "dgs"]
    write_waves(tmp_path / "stress_a.txt", nets, [("ga", 5, VDD / 2 + 1.2 * VDD), ("gb", 20, VDD / 2 + 1.3 * VDD)])

    code, out = run(capsys, netlist, tmp_path)

    assert code == 0
    assert figures(out)["stress_ratio"] == pytest.approx(1.3)
    assert figures(out)["stress_worst_volts"] == pytest.approx(1.3 * VDD)
    assert worst(out).startswith("stress worst device XWb ")
    assert out.splitlines()[3:] == [
        "stress XWb 1.3000 at 20 ns (hold)",
        "stress XWa 1.2000 at 5 ns (tracking)",
    ]


def test_device_just_past_limit_is_worst(tmp_path, capsys, pair):
    write_waves(tmp_path / "stress_a.txt", NETS, [("ga", 5, VDD / 2 + 1.0999 * VDD), ("gb", 20, VDD / 2 + 1.1001 * VDD)])

    code, out = run(capsys, pair, tmp_path)

    assert code == 0
    assert figures(out)["stress_ratio"] > 1.1
    assert worst(out).startswith("stress worst device XWb ")


def test_devices_just_inside_limit_pass(tmp_path, capsys, pair):
    write_waves(tmp_path / "stress_a.txt", NETS, [("ga", 5, VDD / 2 + 1.0999 * VDD), ("gb", 20, VDD / 2 + 1.0998 * VDD)])

    code, out = run(capsys, pair, tmp_path)

    assert code == 0
    assert figures(out)["stress_ratio"] < 1.1
    assert worst(out).startswith("stress worst device XWa ")


def test_worst_is_taken_over_every_file(tmp_path, capsys, pair):
    write_waves(tmp_path / "stress_a.txt", NETS, [("ga", 5, VDD / 2 + 0.9 * VDD)])
    write_waves(tmp_path / "stress_b.txt", NETS, [("gb", 20, VDD / 2 + 1.05 * VDD)])
    write_waves(tmp_path / "stress_c.txt", NETS, [("ga", 25, VDD / 2 + 0.7 * VDD)])

    code, out = run(capsys, pair, tmp_path)

    assert code == 0
    assert figures(out)["stress_ratio"] == pytest.approx(1.05)
    assert worst(out) == "stress worst device XWb (gate-source) at 20 ns in stress_b.txt, hold"


@pytest.mark.parametrize(
    "peaks, terminals",
    [
        ([("ga", 5, 1.8), ("sa", 5, 0.0)], "gate-source"),
        ([("ga", 5, 1.8), ("da", 5, 0.0)], "gate-drain"),
        ([("da", 5, 1.8), ("sa", 5, 0.0)], "drain-source"),
    ],
)
def test_terminal_pair_is_reported(tmp_path, capsys, pair, peaks, terminals):
    write_waves(tmp_path / "stress_a.txt", NETS, peaks)

    code, out = run(capsys, pair, tmp_path)

    assert code == 0
    assert worst(out) == f"stress worst device XWa ({terminals}) at 5 ns in stress_a.txt, tracking"


@pytest.mark.parametrize(
    "at, phase",
    [
        (0.5, "non-overlap"),
        (5, "tracking"),
        (10.1, "opening"),
        (10.6, "opening"),
        (13.1, "opening"),
        (13.3, "hold"),
        (20, "hold"),
        (30.1, "closing"),
        (30.6, "closing"),
        (33.1, "closing"),
        (33.3, "tracking"),
    ],
)
def test_phase_of_peak_is_reported(tmp_path, capsys, pair, at, phase):
    write_waves(tmp_path / "stress_a.txt", NETS, [("gb", at, VDD / 2 + VDD)])

    code, out = run(capsys, pair, tmp_path)

    assert code == 0
    assert worst(out) == f"stress worst device XWb (gate-source) at {at:g} ns in stress_a.txt, {phase}"


def test_mos_capacitor_is_counted(tmp_path, capsys):
    netlist = write_netlist(
        tmp_path,
        device("XWpms_1", "topp", "gatep", "vinp"),
        device("XWpcap", "lower", "upper", "lower"),
    )
    write_waves(tmp_path / "stress_a.txt", ["topp", "gatep", "vinp", "lower", "upper"], [("upper", 12, VDD / 2 + 1.02 * VDD)])

    code, out = run(capsys, netlist, tmp_path, "XWp")

    assert code == 0
    assert figures(out)["stress_ratio"] == pytest.approx(1.02)
    assert worst(out) == "stress worst device XWpcap (gate-source) at 12 ns in stress_a.txt, opening"


def test_ngspice_file_end_to_end(tmp_path):
    netlist = write_netlist(tmp_path, device("XW1", "top", "gate", "in"), device("XW2", "top", "in", "vss"))
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "ngspice"), SIGNOFF_VDD="1.8")

    result = subprocess.run(
        [sys.executable, "-m", "dufpal.stress", str(netlist), "--prefix", "XW"],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )

    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        "stress_ratio = 0.611111",
        "stress_worst_volts = 1.1",
        "stress worst device XW1 (gate-source) at 0.1 ns in stress_a.txt, tracking",
        "stress XW1 0.6111 at 0.1 ns (tracking)",
        "stress XW2 0.5000 at 0 ns (non-overlap)",
    ]


# failures


def test_missing_folder_fails(tmp_path, capsys, pair):
    assert_failed(*run(capsys, pair, tmp_path / "absent"), "does not exist")


def test_folder_without_files_fails(tmp_path, capsys, pair):
    (tmp_path / "run").mkdir()
    assert_failed(*run(capsys, pair, tmp_path / "run"), "holds no stress_*.txt file")


@pytest.mark.parametrize(
    "damage, reason",
    [
        (lambda lines: [], "is empty"),
        (lambda lines: lines[:2], "fewer than two rows"),
        (lambda lines: [lines[0].replace("time", "when")] + lines[1:], "no time column"),
        (lambda lines: lines[:5] + [lines[5].replace("e-01", "e-0l", 1)] + lines[6:], "line 6 holds a field that is not a number"),
        (lambda lines: lines[:5] + [lines[5].replace("9.00000000e-01", "nan", 1)] + lines[6:], "line 6 holds a value that is not finite"),
        (lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:], "line 6 has 8 fields"),
    ],
    ids=["empty", "one row", "no time", "garbled", "not finite", "short row"],
)
def test_damaged_file_fails(tmp_path, capsys, pair, damage, reason):
    path = write_waves(tmp_path / "stress_a.txt", NETS)
    path.write_text("".join(line + "\n" for line in damage(path.read_text().splitlines())))
    assert_failed(*run(capsys, pair, tmp_path), reason)


def test_missing_net_column_fails(tmp_path, capsys, pair):
    write_waves(tmp_path / "stress_a.txt", [net for net in NETS if net != "sb"])
    assert_failed(*run(capsys, pair, tmp_path), "no column for net sb")


def test_missing_sample_column_fails(tmp_path, capsys, pair):
    write_waves(tmp_path / "stress_a.txt", NETS, clocks=("sampleb",))
    assert_failed(*run(capsys, pair, tmp_path), "no column for net sample")


def test_prefix_matching_nothing_fails(tmp_path, capsys, pair):
    write_waves(tmp_path / "stress_a.txt", NETS)
    assert_failed(*run(capsys, pair, tmp_path, "XWa", "XWn"), "prefix XWn matches no device")


def test_missing_supply_fails(tmp_path, capsys, pair, monkeypatch):
    write_waves(tmp_path / "stress_a.txt", NETS)
    monkeypatch.delenv("SIGNOFF_VDD")
    assert_failed(*run(capsys, pair, tmp_path), "SIGNOFF_VDD is not set")


def test_unknown_model_fails(tmp_path, capsys):
    netlist = write_netlist(tmp_path, device("XWa", "da", "ga", "sa"), device("XWb", "db", "gb", "sb", "sky130_fd_pr__nfet_g5v0d10v5"))
    write_waves(tmp_path / "stress_a.txt", NETS)
    assert_failed(*run(capsys, netlist, tmp_path), "model sky130_fd_pr__nfet_g5v0d10v5")
