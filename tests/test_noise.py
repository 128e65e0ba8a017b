import math
import os
import re
import stat
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from dufpal import comparator_hand, noise, registry

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "noise"
# the schematic of the second simulation, as `make build/spice/strongarm.spice` writes it
SCHEMATIC = ROOT / "build" / "spice" / "strongarm.spice"
BOLTZMANN = 1.380649e-23
FIGURES = ("noise_lsb", "noise_mv", "window_low_ns", "g_low_ff", "window_high_ns", "g_high_ff")

# synthetic traces on a 5 ps grid, with clkb through VDD/2 at 5.075 ns
GRID = 5e-12
POINTS = 2001
EDGE_AT = 5.075e-9


def netlist_text(name):
    return (CASES / name).read_text()


def alpha():
    return registry.load(ROOT / "designs" / "strongarm.yaml")["alpha_min"]


def lsb(vdd=1.8):
    return 2 * vdd / 1024 * alpha()


def closed_form(gm, width, temp=27.0):
    """rms noise in V of a constant side gm over a window of the given width."""
    return math.sqrt(4 * BOLTZMANN * (temp + 273.15) / (gm * width))


# the netlist

def test_schematic_form_gives_the_fingers_of_the_nested_pair():
    sides = noise.input_devices(netlist_text("schematic.spice"))
    assert [device.gm("xlow") for device in sides["inp"]] == [
        "@m.xlow.xpair.xa_1.msky130_fd_pr__nfet_01v8[gm]",
        "@m.xlow.xpair.xa_2.msky130_fd_pr__nfet_01v8[gm]",
    ]
    assert [device.gm("xhigh") for device in sides["inn"]] == [
        "@m.xhigh.xpair.xb_1.msky130_fd_pr__nfet_01v8[gm]",
        "@m.xhigh.xpair.xb_2.msky130_fd_pr__nfet_01v8[gm]",
    ]
    assert {device.source for side in sides.values() for device in side} == {"tail"}
    assert [device.drain for device in sides["inp"]] == ["dp", "dp"]


def test_deeper_nesting_joins_every_level_in_lower_case():
    sides = noise.input_devices(netlist_text("nested.spice"))
    assert [device.gm("xlow") for device in sides["inn"]] == [
        f"@m.xlow.xpair.xb.xf_{index}.msky130_fd_pr__nfet_01v8[gm]" for index in (1, 2, 3)
    ]
    assert len(sides["inp"]) == 3


def test_extracted_form_gives_the_numbered_devices_on_the_input_ports():
    sides = noise.input_devices(netlist_text("extracted.spice"))
    assert [device.path for device in sides["inp"]] == [("x6",), ("x8",)]
    assert [device.path for device in sides["inn"]] == [("x9",), ("x10",)]
    assert sides["inn"][1].gm("xlow") == "@m.xlow.x10.msky130_fd_pr__nfet_01v8[gm]"


def edited(name, old, new):
    text = netlist_text(name)
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("name, old, new, problem", [
    ("extracted.spice", "X9 tail inn dn", "X9 tail inp dn", "3 MOS instances have their gate on inp but 1 on inn"),
    ("extracted.spice", "X8 dp inp tail", "X8 dp inn tail", "1 MOS instances have their gate on inp but 3 on inn"),
    ("extracted.spice", "X9 tail inn dn", "X9 tail vss dn", "2 MOS instances have their gate on inp but 1 on inn"),
    ("schematic.spice", "XB_2 drain_b gate_b", "XB_2 drain_b source", "2 MOS instances have their gate on inp but 1 on inn"),
    ("schematic.spice", "XPAIR dp dn inp inn tail", "XPAIR dp dn inp vss tail", "no MOS instance has its gate on inn"),
    ("extracted.spice", ".subckt strongarm inp inn", ".subckt strongarm in_p inn", "no port inp"),
])
def test_unequal_or_missing_input_devices_fail(name, old, new, problem):
    with pytest.raises(noise.NoiseError, match=problem):
        noise.input_devices(edited(name, old, new))


def test_a_netlist_without_input_devices_fails():
    text = netlist_text("extracted.spice")
    for device in ("X6 tail inp", "X8 dp inp", "X9 tail inn", "X10 dn inn"):
        text = text.replace(device, device.replace("in", "vs"))
    with pytest.raises(noise.NoiseError, match="no MOS instance has its gate on inp, inn"):
        noise.input_devices(text)


@pytest.mark.parametrize("name, old, new, problem", [
    ("extracted.spice", " op ", " op_latch ", "no net op"),
    ("schematic.spice", " on ", " on_latch ", "no net on"),
    ("extracted.spice", "X6 tail inp dp vss", "M6 tail inp dp vss", "m6 is a MOS card"),
    ("extracted.spice", "X6 tail inp dp vss", "X6 tail inp dp", "x6 of sky130_fd_pr__nfet_01v8 has 3 pins"),
    ("schematic.spice", "XPAIR dp dn inp inn tail vss", "XPAIR dp dn inp inn tail", "has 5 pins, subcircuit"),
    ("extracted.spice", ".ends", "", "not closed with .ends"),
    ("extracted.spice", ".subckt strongarm", ".subckt comparator", "no .subckt strongarm"),
    ("extracted.spice", "* strongarm in the form", "+ strongarm in the form", "line 1 continues a card"),
    ("schematic.spice", ".ends strongarm", ".ends strongarm\n.subckt strongarm inp inn\n.ends", "defined twice"),
    ("schematic.spice", ".ends diffpair_nfet_w1000_l500_abba_d1", "", "not closed before the next .subckt"),
])
def test_a_garbled_netlist_fails(name, old, new, problem):
    with pytest.raises(noise.NoiseError, match=problem):
        noise.input_devices(edited(name, old, new))


def test_a_netlist_cut_off_fails():
    with pytest.raises(noise.NoiseError, match="not closed with .ends"):
        noise.read_netlist(CASES / "garbled.spice")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="can't be read"):
        noise.read_netlist(tmp_path / "absent.spice")


def test_a_netlist_that_nests_itself_fails():
    text = ".subckt loop a b\nx1 a b loop\n.ends\n.subckt strongarm inp inn op on\nx1 inp inn loop\n.ends\n"
    with pytest.raises(noise.NoiseError, match="nest deeper"):
        noise.input_devices(text)


# the deck

def test_deck_has_both_common_modes_at_zero_differential_input(tmp_path):
    sides = noise.input_devices(netlist_text("extracted.spice"))
    text = noise.deck(tmp_path / "header.spice", tmp_path / "strongarm.spice", sides)
    lines = text.splitlines()
    assert lines[0].startswith("noise of strongarm")
    assert [line for line in lines if line.startswith(".include")] == [
        f".include {tmp_path / 'header.spice'}",
        f".include {tmp_path / 'strongarm.spice'}",
    ]
    assert "vcm_low cm_low 0 {vdd/2-0.055}" in lines
    assert "vcm_high cm_high 0 {vdd/2+0.06}" in lines
    assert "xlow cm_low cm_low clkb q_low qb_low vdd 0 strongarm" in lines
    assert "xhigh cm_high cm_high clkb q_high qb_high vdd 0 strongarm" in lines
    assert "vclk clkb 0 pulse({vdd} 0 5n 0.15n 0.15n 20n 75n)" in lines
    assert "set num_threads=1" in lines
    assert not [line for line in lines if line.lower().startswith((".subckt", ".lib", ".model", ".temp", ".param"))]

    names = noise.vectors(sides)
    assert len(names) == 1 + 2 * (2 + 4)
    assert "v(xhigh.on)" in names and "@m.xhigh.x9.msky130_fd_pr__nfet_01v8[gm]" in names
    assert f"save {' '.join(names)}" in lines
    assert f"wrdata noise.txt {' '.join(names)}" in lines


# the figure from traces

def traces(sides, vdd=1.8, gm=None, width=None, floor=0.5, falls_at=EDGE_AT, clock_low=0.0):
    """Synthetic traces: clkb falls at 5 ns and each side's gm is constant. The latch common mode falls
    linearly from VDD at falls_at towards floor*VDD, and passes 0.75 VDD after the given width. op and
    on part as they fall, so that only their common mode gives that time."""
    gm = gm or {"low": 1e-4, "high": 1e-4}
    width = width or {"low": 0.4e-9, "high": 0.4e-9}
    time = np.arange(POINTS) * GRID
    columns = {"time": time, "v(clkb)": np.interp(time, [0, 5e-9, 5.15e-9], [vdd, vdd, clock_low])}
    for level in noise.LEVELS:
        name = noise.instance(level)
        ramp = width[level] * (1 - floor) / 0.25
        common = np.interp(time, [0, falls_at, falls_at + ramp], [vdd, vdd, floor * vdd])
        parting = np.clip((time - falls_at) / width[level], 0, None) * 0.1
        columns[f"v({name}.op)"] = common + parting
        columns[f"v({name}.on)"] = common - parting
        for side in noise.SIDES:
            for device in sides[side]:
                columns[device.gm(name)] = np.full(POINTS, gm[level] / len(sides[side]))
    return columns


def write_traces(path, columns):
    names = list(columns)
    rows = [" ".join(f"{columns[name][index]:.12e}" for name in names) for index in range(POINTS)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


@pytest.fixture
def sides():
    return noise.input_devices(netlist_text("extracted.spice"))


def figures_of(path, sides, vdd=1.8, temp=27.0):
    found = noise.windows(noise.read_data(path, noise.vectors(sides)), sides, vdd)
    return dict(noise.figures(found, vdd, temp, alpha())), found


def test_constant_gm_gives_the_closed_form(tmp_path, sides):
    path = write_traces(tmp_path / "noise.txt", traces(sides, gm={"low": 2e-4, "high": 4e-4}, width={"low": 0.4e-9, "high": 0.25e-9}))
    found, windows = figures_of(path, sides)
    assert tuple(found) == FIGURES
    assert windows["low"].start == pytest.approx(EDGE_AT, abs=1e-15)
    assert found["window_low_ns"] == pytest.approx(0.4, rel=1e-6)
    assert found["window_high_ns"] == pytest.approx(0.25, rel=1e-6)
    assert found["g_low_ff"] == pytest.approx(2e-4 * 0.4e-9 * 1e15, rel=1e-6)
    assert found["g_high_ff"] == pytest.approx(4e-4 * 0.25e-9 * 1e15, rel=1e-6)
    worst = closed_form(2e-4, 0.4e-9)
    assert worst > closed_form(4e-4, 0.25e-9)
    assert found["noise_mv"] == pytest.approx(1e3 * worst, rel=1e-6)
    assert found["noise_lsb"] == pytest.approx(worst / lsb(), rel=1e-6)


def test_noise_scales_with_temperature(tmp_path, sides):
    path = write_traces(tmp_path / "noise.txt", traces(sides))
    hot, _ = figures_of(path, sides, temp=125.0)
    cold, _ = figures_of(path, sides, temp=-40.0)
    assert hot["noise_mv"] / cold["noise_mv"] == pytest.approx(math.sqrt((125 + 273.15) / (-40 + 273.15)), rel=1e-9)


def gm_for(share_of_lsb, width=0.4e-9):
    """Side gm whose noise over the window is the given share of an LSB at 1.8 V and 27 C."""
    return 4 * BOLTZMANN * 300.15 / (width * (share_of_lsb * lsb()) ** 2)


@pytest.mark.parametrize("share, past", [(0.202, True), (0.198, False)])
def test_noise_just_past_and_just_inside_a_fifth_of_an_lsb(tmp_path, sides, share, past):
    path = write_traces(tmp_path / "noise.txt", traces(sides, gm={"low": gm_for(share), "high": 2 * gm_for(share)}))
    found, _ = figures_of(path, sides)
    assert found["noise_lsb"] == pytest.approx(share, rel=1e-6)
    assert (found["noise_lsb"] > 0.2) is past


@pytest.mark.parametrize("worse", ["low", "high"])
def test_the_noisier_common_mode_is_taken_in_either_order(tmp_path, sides, worse):
    other = "high" if worse == "low" else "low"
    gm = {worse: 1e-4, other: 1.5e-4}
    path = write_traces(tmp_path / "noise.txt", traces(sides, gm=gm))
    found, _ = figures_of(path, sides)
    assert found["noise_mv"] == pytest.approx(1e3 * closed_form(1e-4, 0.4e-9), rel=1e-6)
    assert found[f"g_{worse}_ff"] < found[f"g_{other}_ff"]


def test_the_wider_window_of_equal_gm_is_quieter(tmp_path, sides):
    path = write_traces(tmp_path / "noise.txt", traces(sides, width={"low": 0.3e-9, "high": 0.6e-9}))
    found, _ = figures_of(path, sides)
    assert found["noise_mv"] == pytest.approx(1e3 * closed_form(1e-4, 0.3e-9), rel=1e-6)


@pytest.mark.parametrize("settings, problem", [
    ({"floor": 0.8}, "low common mode: the window never closes"),
    ({"falls_at": 4e-9}, "already below 0.75 VDD at the clock edge"),
    ({"clock_low": 1.0}, "clkb never falls through VDD/2"),
    ({"gm": {"low": 1e-4, "high": -1e-4}}, "high common mode: the input pair's gm integrates to"),
])
def test_a_window_that_cant_be_read_fails(tmp_path, sides, settings, problem):
    path = write_traces(tmp_path / "noise.txt", traces(sides, **settings))
    with pytest.raises(noise.NoiseError, match=problem):
        figures_of(path, sides)


def garbled_data(text, kind):
    header, first, second, rest = text.split("\n", 3)
    if kind == "nan":
        return "\n".join([header, first.replace(first.split()[2], "nan"), second, rest])
    if kind == "not_a_number":
        return "\n".join([header, first, second.replace(second.split()[3], "1.2.3e-4"), rest])
    if kind == "short_row":
        return "\n".join([header, first, " ".join(second.split()[:-1]), rest])
    if kind == "missing_column":
        return "\n".join([header.replace(" v(xhigh.on)", " v(xhigh.onx)"), first, second, rest])
    if kind == "swapped_columns":
        return "\n".join([header.replace("v(xlow.op) v(xlow.on)", "v(xlow.on) v(xlow.op)"), first, second, rest])
    if kind == "times_fall":
        return "\n".join([header, second, first, rest])
    if kind == "header_only":
        return header + "\n"
    return ""


@pytest.mark.parametrize("kind, problem", [
    ("nan", "not finite"),
    ("not_a_number", "line 3 holds a field that is not a number"),
    ("short_row", "line 3 has 13 fields, its header 14"),
    ("missing_column", "lacks v\\(xhigh.on\\)"),
    ("swapped_columns", "another order"),
    ("times_fall", "times that do not rise"),
    ("header_only", "fewer than two rows"),
    ("empty", "is empty"),
])
def test_a_garbled_data_file_fails(tmp_path, sides, kind, problem):
    good = write_traces(tmp_path / "good.txt", traces(sides)).read_text()
    path = tmp_path / "noise.txt"
    path.write_text(garbled_data(good, kind))
    with pytest.raises(noise.NoiseError, match=problem):
        noise.read_data(path, noise.vectors(sides))


def test_a_missing_data_file_fails(tmp_path, sides):
    with pytest.raises(noise.NoiseError, match="can't be read"):
        noise.read_data(tmp_path / "noise.txt", noise.vectors(sides))


def test_alpha_comes_from_the_description():
    assert noise.alpha_min() == alpha()


@pytest.mark.parametrize("path", [ROOT / "tests" / "cases" / "designs" / "garbled.yaml", CASES / "absent.yaml"])
def test_a_missing_or_garbled_description_fails(path):
    with pytest.raises(noise.NoiseError):
        noise.alpha_min(path)


# the command

def run(folder, header, netlist, path=None, **settings):
    environment = dict(
        os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt",
    )
    for name, value in settings.items():
        if value is None:
            environment.pop(name)
        else:
            environment[name] = value
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "dufpal.noise"], cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=1.8\n")
    return path


def fake_ngspice(folder, script):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def printed(stdout):
    found = {}
    for line in stdout.splitlines():
        name, number = line.split(" = ")
        found[name] = float(number)
    return found


def test_command_prints_the_figures_of_the_traces_that_ngspice_writes(tmp_path, header, sides):
    source = write_traces(tmp_path / "traces.txt", traces(sides, gm={"low": 2e-4, "high": 1e-4}))
    path = fake_ngspice(tmp_path / "bin", f"cp {source} noise.txt\n")
    result = run(tmp_path / "run", header, CASES / "extracted.spice", path)
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert tuple(found) == FIGURES
    assert found["noise_mv"] == pytest.approx(1e3 * closed_form(1e-4, 0.4e-9), rel=1e-5)
    assert (tmp_path / "run" / "noise.sp").is_file() and (tmp_path / "run" / "noise.log").is_file()


@pytest.mark.parametrize("script, problem", [
    ("exit 1\n", "ngspice exited with 1"),
    ("exit 0\n", "the data file .* can't be read"),
    ("echo 'Error: unknown subckt: xlow cm_low cm_low clkb q_low qb_low vdd 0 strongarm'\n", "log reports a failure: Error: unknown subckt"),
    ("echo 'doAnalyses: TRAN:  Timestep too small; time = 5.1e-09'\n", "Timestep too small"),
])
def test_command_fails_when_ngspice_fails(tmp_path, header, script, problem):
    path = fake_ngspice(tmp_path / "bin", script)
    result = run(tmp_path / "run", header, CASES / "extracted.spice", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "noise:" in result.stderr
    assert re.search(problem, result.stderr), result.stderr


def test_command_fails_when_the_window_never_closes(tmp_path, header, sides):
    source = write_traces(tmp_path / "traces.txt", traces(sides, floor=0.8))
    path = fake_ngspice(tmp_path / "bin", f"cp {source} noise.txt\n")
    result = run(tmp_path / "run", header, CASES / "extracted.spice", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "the window never closes" in result.stderr


def test_command_fails_without_ngspice(tmp_path, header):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run(tmp_path / "run", header, CASES / "extracted.spice", str(empty))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ngspice is not on PATH" in result.stderr


@pytest.mark.parametrize("label", ["header", "netlist"])
def test_command_fails_without_its_header_or_netlist(tmp_path, header, label):
    absent = tmp_path / "absent.spice"
    result = run(tmp_path / "run", absent if label == "header" else header, absent if label == "netlist" else CASES / "extracted.spice")
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"the {label} {absent} is missing" in result.stderr


def test_command_fails_on_a_netlist_with_unequal_sides(tmp_path, header):
    netlist = tmp_path / "strongarm.spice"
    netlist.write_text(edited("extracted.spice", "X9 tail inn dn", "X9 tail inp dn"))
    result = run(tmp_path / "run", header, netlist)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "on inp but 1 on inn" in result.stderr
    assert not (tmp_path / "run" / "noise.sp").exists()


@pytest.mark.parametrize("name, value, problem", [
    ("SIGNOFF_DIR", None, "SIGNOFF_DIR is not set"),
    ("SIGNOFF_HEADER", None, "SIGNOFF_HEADER is not set"),
    ("SIGNOFF_NETLIST", "", "SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_VDD", None, "SIGNOFF_VDD is not set"),
    ("SIGNOFF_VDD", "1.8V", "SIGNOFF_VDD is not a number above 0"),
    ("SIGNOFF_VDD", "nan", "SIGNOFF_VDD is not a number above 0"),
    ("SIGNOFF_VDD", "0", "SIGNOFF_VDD is not a number above 0"),
    ("SIGNOFF_TEMP", None, "SIGNOFF_TEMP is not set"),
    ("SIGNOFF_TEMP", "hot", "SIGNOFF_TEMP is not a number above -273.15"),
    ("SIGNOFF_TEMP", "inf", "SIGNOFF_TEMP is not a number above -273.15"),
    ("SIGNOFF_TEMP", "-300", "SIGNOFF_TEMP is not a number above -273.15"),
])
def test_command_fails_without_usable_settings(tmp_path, header, name, value, problem):
    result = run(tmp_path / "run", header, CASES / "extracted.spice", **{name: value})
    assert result.returncode != 0
    assert result.stdout == ""
    assert problem in result.stderr
    assert not (tmp_path / "run").exists()


# transient noise, its counts and its prediction

def test_noise_deck_puts_an_independent_source_in_series_with_each_gate(tmp_path):
    text = noise.noise_deck(tmp_path / "header.spice", tmp_path / "strongarm.spice", -0.055, 1.5e-3, 3.54e-3, 20e-12, 100, 7)
    lines = text.splitlines()
    assert "vsignal_p signal_p 0 {vdd/2-0.055+0.00075}" in lines
    assert "vsignal_n signal_n 0 {vdd/2-0.055-0.00075}" in lines
    assert "vnoise_p inp signal_p trrandom(2 2e-11 0 0.00354 0)" in lines
    assert "vnoise_n inn signal_n trrandom(2 2e-11 0 0.00354 0)" in lines
    assert "xdut inp inn clkb q qb vdd 0 strongarm" in lines
    assert lines.index("setseed 7") == lines.index("tran 1e-11 1005n") - 1
    assert "while k lt 100" in lines
    assert not [line for line in lines if line.lower().startswith((".option seed", ".lib", ".temp"))]


def test_start_up_file_is_read_from_its_folder(tmp_path):
    environment = noise.start_up(tmp_path)
    assert environment["SPICE_USERINIT_DIR"] == str(tmp_path.resolve())
    assert "set ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text().splitlines()


def test_counts_of_a_log():
    assert noise.counts("high = 8.4e+01\nlow = 1.6e+01\nundecided = 0.0e+00\n") == {"high": 84, "low": 16, "undecided": 0}


@pytest.mark.parametrize("log, problem", [
    ("high = 84\nlow = 16\n", "lacks the count of undecided"),
    ("high = 84\nlow = 16\nundecided = 0\nhigh = 3\n", "prints high twice"),
    ("high = 84.5\nlow = 16\nundecided = 0\n", "high is not a count"),
    ("high = 84\nlow = nan\nundecided = 0\n", "low is not a count"),
    ("high = 84\nlow = 1.6.0\nundecided = 0\n", "low is not a number"),
    ("", "lacks the count of high, low, undecided"),
])
def test_counts_of_a_garbled_log_fail(log, problem):
    with pytest.raises(noise.NoiseError, match=problem):
        noise.counts(log)


def test_probit_reads_one_sigma_at_the_share_of_one_sigma():
    share = 0.5 * (1 + math.erf(1 / math.sqrt(2)))
    assert noise.probit(share * 1e6, 1e6, 1.5e-3) == pytest.approx(1.5e-3, rel=1e-4)
    assert noise.probit(424, 500, 1.5e-3) == pytest.approx(1.459e-3, rel=1e-3)


@pytest.mark.parametrize("high", [0, 500])
def test_probit_of_unanimous_decisions_fails(high):
    with pytest.raises(noise.NoiseError, match="no sigma"):
        noise.probit(high, 500, 1.5e-3)


def test_prediction_of_constant_gm_is_the_source_density_over_the_window():
    window = noise.Window(0.0, 0.4e-9, 1e-4 * 0.4e-9, 1e-8 * 0.4e-9)
    assert window.predicted(3.54e-3, 20e-12) == pytest.approx(math.sqrt(2 * 3.54e-3 ** 2 * 20e-12 / 0.4e-9))


# second simulation: transient noise on the schematic at tt against the gm-window prediction

HOLD = 20e-12
SOURCE_SIGMA = 3.54e-3
VIN = 1.5e-3
DECISIONS = 100
SEEDS = (1, 2, 3, 4, 5)


@pytest.fixture(scope="module")
def transient_noise(tmp_path_factory):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing; make build/spice/strongarm.spice writes it"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so no header can be written from the kit"
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"the kit's combined library is missing: {library}"
    folder = tmp_path_factory.mktemp("transient_noise")
    header = folder / "header_tt.spice"
    header.write_text(f".lib {library} tt\n.temp 27\n.param vdd=1.8\n")

    gm_folder = folder / "gm"
    windows = noise.simulate(gm_folder, header, SCHEMATIC, 1.8, noise.start_up(gm_folder))
    offset = noise.LEVELS["low"]

    def decide(seed):
        return noise.run_noise(folder / f"seed_{seed}", header, SCHEMATIC, offset, VIN, SOURCE_SIGMA, HOLD, DECISIONS, seed)

    # two ngspice processes at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(decide, SEEDS))
    return windows["low"], runs


def test_every_transient_noise_decision_is_decided(transient_noise):
    _, runs = transient_noise
    for seed, found in zip(SEEDS, runs):
        assert found["undecided"] == 0, (seed, found)
        assert found["high"] + found["low"] == DECISIONS, (seed, found)


def test_transient_noise_agrees_with_the_gm_window(transient_noise):
    window, runs = transient_noise
    high = sum(found["high"] for found in runs)
    total = sum(found["high"] + found["low"] + found["undecided"] for found in runs)
    simulated = noise.probit(high, total, VIN)
    predicted = window.predicted(SOURCE_SIGMA, HOLD)
    assert comparator_hand.agrees(predicted, simulated), (simulated, predicted, high, total)


def test_band_catches_a_factor_of_two_either_way():
    assert not comparator_hand.agrees(1.0, 2.0)
    assert not comparator_hand.agrees(1.0, 0.5)
