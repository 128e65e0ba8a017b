import re
import subprocess
import sys
from pathlib import Path

import pytest

from dufpal import datasheet

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
RUNS = CASES / "runs"


def write(tmp_path, *runs):
    out = tmp_path / "datasheet"
    status = datasheet.main([str(RUNS / run) for run in runs] + ["--root", str(CASES), "--out", str(out)])
    return status, out


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def values_of(text, name):
    section = text.split(f"### {name}\n", 1)[1].split("\n### ", 1)[0]
    return [line for line in section.splitlines() if line.startswith("| ") and not line.startswith("| Where")]


def test_good_run_writes_a_page_per_cell(tmp_path):
    status, out = write(tmp_path, "good")

    assert status == 0
    assert sorted(path.name for path in out.iterdir()) == ["amp.md", "bias.md", "core.md"]
    amp = (out / "amp.md").read_text()
    assert amp.startswith("# amp\n")
    assert "| Configuration | signoff/small.toml |" in amp
    assert "| Verdict | OPEN (signoff 1.6c) |" in amp
    assert re.search(r"\| Report written \| \d{4}-\d\d-\d\d \d\d:\d\d UTC \|", amp)
    assert row_line(amp, "gain") == "| gain | probe.gain_db | at least 40 | dB | 45.3 | ss_hot | met | extracted layout |"
    assert values_of(amp, "gain") == ["| tt | 52.1 |", "| ss_hot | **45.3** (worst) |", "| ff_cold | 58 |"]


def test_rows_go_to_the_cell_their_bench_holds(tmp_path):
    _, out = write(tmp_path, "good")

    amp = (out / "amp.md").read_text()
    bias = (out / "bias.md").read_text()
    core = (out / "core.md").read_text()
    for name in ["gain", "delay_rising", "delay_falling", "swing_low", "swing_high", "offset_sigma", "enob"]:
        assert f"### {name}\n" in amp
    assert row_line(bias, "current").startswith("| current | meter.bias_ua | at least 9, at most 11 | uA |")
    assert row_line(core, "area").startswith("| area | core.area_um2 | at most 1000 | um2 |")
    assert "### current" not in amp and "### area" not in amp


def test_row_of_a_bench_not_yet_configured_goes_to_the_top_cell(tmp_path):
    _, out = write(tmp_path, "good")

    assert not (out / "noise.md").exists()
    core = (out / "core.md").read_text()
    assert row_line(core, "noise") == (
        "| noise | noise.noise_uv | at most 5 | uV | not measured | none | not measured | none |"
    )


def test_worst_of_a_max_row_in_both_orders(tmp_path):
    _, out = write(tmp_path, "good")
    amp = (out / "amp.md").read_text()

    assert values_of(amp, "delay_rising") == ["| tt | 1.5 |", "| ss_hot | **3.5** (worst) |"]
    assert values_of(amp, "delay_falling") == ["| tt | **3.5** (worst) |", "| ss_hot | 1.5 |"]


def test_worst_of_a_min_row_in_both_orders(tmp_path):
    _, out = write(tmp_path, "good")
    amp = (out / "amp.md").read_text()

    assert values_of(amp, "swing_low") == ["| tt | **1.2** (worst) |", "| ss_hot | 1.6 |"]
    assert values_of(amp, "swing_high") == ["| tt | 1.6 |", "| ss_hot | **1.2** (worst) |"]


def test_worst_of_a_row_with_both_limits_is_the_least_margin(tmp_path):
    _, out = write(tmp_path, "good")
    bias = (out / "bias.md").read_text()

    assert values_of(bias, "current") == ["| tt | 10.2 |", "| ss_hot | 9.4 |", "| ff_cold | **10.9** (worst) |"]


@pytest.mark.parametrize(
    "minimum, maximum, values, worst",
    [
        (None, 5.0, [1.0, 2.0], 1),
        (None, 5.0, [2.0, 1.0], 0),
        (1.0, None, [1.5, 2.5], 0),
        (1.0, None, [2.5, 1.5], 1),
        (None, 5.0, [6.0, 5.5], 0),
        (1.0, 3.0, [1.2, 2.9], 1),
        (1.0, 3.0, [2.9, 1.05], 1),
        (None, 5.0, [2.0, 2.0], 0),
    ],
)
def test_worst_index(minimum, maximum, values, worst):
    row = datasheet.Row("row", "bench.figure", "", "row", "cell", minimum=minimum, maximum=maximum)
    row.values = [datasheet.Value(f"corner{index}", value, "layout") for index, value in enumerate(values)]

    assert row.worst() == worst


def test_mismatch_row_shows_its_statistic(tmp_path):
    _, out = write(tmp_path, "good")
    amp = (out / "amp.md").read_text()

    assert row_line(amp, "offset_sigma") == (
        "| offset_sigma | probe.offset_mv | at most 8 | mV | 3.1 | tt, sigma of 4 samples | met | extracted layout |"
    )
    assert "Input-referred offset | over fixed-seed mismatch samples." in amp


def test_status_netlist_and_pending_reason_are_shown(tmp_path):
    _, out = write(tmp_path, "good")
    bias = (out / "bias.md").read_text()
    core = (out / "core.md").read_text()
    amp = (out / "amp.md").read_text()

    assert row_line(bias, "current").endswith(
        "| met on the schematic (open: the bias cell is not drawn yet) | schematic |"
    )
    assert row_line(core, "area") == (
        "| area | core.area_um2 | at most 1000 | um2 | not measured | none "
        "| not measured (open: the core is not drawn yet) | none |"
    )
    assert "The run gave no value of area." in core
    assert row_line(amp, "enob").endswith("| 9.31 | ss_hot | missed (stretch) | extracted layout |")


def test_two_runs_give_one_section_each(tmp_path):
    status, out = write(tmp_path, "good", "good")

    assert status == 0
    assert (out / "amp.md").read_text().count("## Run of small") == 2


FAULTS = [
    ("absent", "absent: no such run folder"),
    ("missing_report", "report.json: missing"),
    ("garbled_report", "report.json: is not valid JSON"),
    ("unknown_configuration", "signoff/absent.toml: missing; the configuration of the run can't be read"),
    ("row_without_figure", "signoff/broken.toml: a [[spec]] row has no name or figure"),
    ("missing_table", "spec/table.md: missing"),
    ("missing_values", "spec/values.csv: missing"),
    ("empty_values", "spec/values.csv: line 1: expected the header row,where,value,unit,netlist, got None"),
    ("bad_header", "spec/values.csv: line 1: expected the header"),
    ("garbled_value", "spec/values.csv: line 3: value '45.3dB' of row gain is not a finite number"),
    ("infinite_value", "spec/values.csv: line 9: value 'inf' of row swing_low is not a finite number"),
    ("short_line", "spec/values.csv: line 6: expected 5 fields, got 3"),
    ("unclosed_quote", "spec/values.csv: line 19: unparsed (unexpected end of data)"),
    ("blank_line", "spec/values.csv: line 10: expected 5 fields, got 0"),
    ("unknown_row", "spec/values.csv: line 2: row 'gain_peak' is not in the configuration"),
    ("wrong_unit", "spec/values.csv: line 2: unit 'V' of row gain differs from 'dB'"),
    ("unknown_netlist", "spec/values.csv: line 2: unknown netlist 'ideal'"),
    ("values_of_unmeasured_row", "spec/values.csv: holds values of the row area, which spec/table.md gives as not measured"),
    ("measured_row_without_values", "spec/values.csv: holds no value of the row gain, which spec/table.md gives as met"),
    ("unparsed_status", "spec/table.md: line 6: unparsed status 'fine'"),
    ("unparsed_limit", "spec/table.md: line 3: unparsed limit 'above 40'"),
    ("missing_table_row", "spec/table.md: has no line for the row swing_low"),
    ("unknown_table_row", "spec/table.md: line 3: row 'closed-loop gain at 1 kHz' is not in the configuration"),
]


@pytest.mark.parametrize("run, problem", FAULTS, ids=[fault[0] for fault in FAULTS])
def test_fault_fails_without_a_page(tmp_path, capsys, run, problem):
    status, out = write(tmp_path, run)

    assert status == 1
    error = capsys.readouterr().err
    assert error.startswith(f"error: {RUNS / run}")
    assert problem in error
    assert not out.exists()


def test_good_run_after_a_bad_one_still_fails(tmp_path, capsys):
    status, out = write(tmp_path, "good", "missing_values")

    assert status == 1
    assert "spec/values.csv: missing" in capsys.readouterr().err
    assert not out.exists()


def test_command_line_exit_status(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "dufpal.datasheet", str(RUNS / "missing_values"), "--root", str(CASES),
         "--out", str(tmp_path / "datasheet")],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )

    assert result.returncode == 1
    assert "spec/values.csv: missing; the run folder holds no spec values, so the spec check was not run" in result.stderr
