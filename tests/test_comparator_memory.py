import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from dufpal import comparator_hand as hand

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "comparator.sp"
STAND_IN = ROOT / "tests" / "cases" / "strongarm_memory.spice"
LIMITS = ROOT / "signoff" / "sar_core.limits.toml"

VDD = 1.8
LSB = 2 * VDD / 1024 * hand.deck_alpha(DECK)
SIDES = dict(zip(["low", "high"], hand.BENCH_LEVELS))
HISTORIES = ["full_up", "half_up", "full_down", "half_down"]
TRIPS = [f"trip_{history}_{side}" for side in SIDES for history in HISTORIES]
FIGURES = ["decision_ns", "energy_fj", "held_fraction", *TRIPS, "memory_lsb"]

# the deck reads each trip point to half a bisection step, so a change between two to one step
STEP = 1 / 64

# the offset keeps every trip point of these cases at least a tenth of a step off the deck's
# grid of test inputs, where the stand-in would not reach a full decision
OFFSET = 0.4 * STEP


def limits():
    return tomllib.loads(LIMITS.read_text())["spec"]


def memory_limit():
    (row,) = [row for row in limits() if row["name"] == "comparator_memory"]
    return row["max"]


def row_figures():
    """Figures of the comparator bench that the locked rows judge."""
    return {row["figure"].split(".", 1)[1] for row in limits() if row["figure"].startswith("comparator.")}


def printed(text):
    return {name for line in re.findall(r"^\s*print\s+(.*)$", text, re.M) for name in line.split()}


def stand_in(folder, offset=OFFSET, up=0.0, down=0.0, **values):
    """The behavioural comparator with some of its .param lines changed; offset, up and down in lsb."""
    values.update(offset=offset * LSB, up=up * LSB, down=down * LSB)
    text = STAND_IN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^\.param fake_{name}=\S+$", f".param fake_{name}={value}", text, flags=re.M)
        assert count == 1, name
    path = folder / "strongarm.spice"
    path.write_text(text)
    return path


def run(netlist, folder):
    """Runs the deck on a cell that needs no kit, with the header sign-off would give at 1.8 V, and returns its log."""
    title, body = DECK.read_text().split("\n", 1)
    deck = folder / "comparator.sp"
    deck.write_text(f"{title}\n.param vdd={VDD}\n.include {netlist}\n{body}")
    (folder / ".spiceinit").write_text(hand.SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment, timeout=600)
    log = result.stdout + result.stderr
    (folder / "comparator.log").write_text(log)
    if result.returncode != 0:
        raise hand.HandError(f"ngspice exited with {result.returncode} on {deck.name}")
    return log


def measure(folder, **settings):
    return hand.figures(run(stand_in(folder, **settings), folder), FIGURES)


def expected_trips(up=0.0, down=0.0, slope=0.0):
    """Trip points of the stand-in in lsb, named as the deck prints them."""
    trips = {}
    for side, level in SIDES.items():
        scale = 1 + slope * level
        shifts = {"full_up": up * scale, "half_up": 0.0, "full_down": -down * scale, "half_down": 0.0}
        trips.update({f"trip_{history}_{side}": OFFSET + shifts[history] for history in HISTORIES})
    return trips


def assert_trips(figures, **settings):
    for name, trip in expected_trips(**settings).items():
        assert figures[name] == pytest.approx(trip, abs=STEP / 2 + 1e-6), name


# the deck as text

def test_title_line_names_the_memory():
    title = DECK.read_text().split("\n", 1)[0]
    assert title.strip() and not title.startswith(("*", "."))
    assert "memory" in title


def test_deck_leaves_kit_and_cell_to_signoff():
    text = DECK.read_text()
    assert not re.search(r"^\s*\.(include|lib|subckt|model)\b", text, re.M | re.I)
    for case in "abcd":
        assert re.search(rf"^x{case} inp_{case} inn_{case} clkb q_{case} qb_{case} vdd_{case} 0 strongarm$", text, re.M)


def test_deck_prints_the_figures_of_the_locked_rows():
    assert "memory_lsb" in row_figures()
    assert row_figures() <= printed(DECK.read_text())
    assert set(FIGURES) <= printed(DECK.read_text())


# known memory on the stand-in

@pytest.mark.parametrize("memory, past", [(0.11, True), (0.09, False)], ids=["past_the_row", "inside_the_row"])
def test_known_memory_is_read_to_one_step(memory, past, tmp_path):
    figures = measure(tmp_path, up=memory, down=memory)
    assert figures["memory_lsb"] == pytest.approx(memory, abs=STEP)
    assert (figures["memory_lsb"] > memory_limit()) == past
    assert_trips(figures, up=memory, down=memory)


@pytest.mark.parametrize("up, down", [(0.2, 0.05), (0.05, 0.2), (-0.2, 0.05)],
                         ids=["positive_larger", "negative_larger", "positive_lowers_the_trip"])
def test_memory_takes_the_larger_sign(up, down, tmp_path):
    figures = measure(tmp_path, up=up, down=down)
    assert figures["memory_lsb"] == pytest.approx(max(abs(up), abs(down)), abs=STEP)
    assert_trips(figures, up=up, down=down)


@pytest.mark.parametrize("slope", [2.0, -2.0], ids=["high_larger", "low_larger"])
def test_memory_takes_the_larger_common_mode(slope, tmp_path):
    figures = measure(tmp_path, up=0.25, down=0.25, slope=slope)
    larger = max(0.25 * (1 + slope * level) for level in SIDES.values())
    assert figures["memory_lsb"] == pytest.approx(larger, abs=STEP)
    assert_trips(figures, up=0.25, down=0.25, slope=slope)


def test_cell_without_memory_reads_none(tmp_path):
    figures = measure(tmp_path)
    assert figures["memory_lsb"] == 0
    assert_trips(figures)


# cells that give no memory figure

@pytest.mark.parametrize("settings, message", [
    ({"drive": 0}, "did not follow the input"),
    ({"offset": 200}, "did not follow the input"),
    ({"width": "0.4m"}, "after full_up at the low common mode made no full decision"),
    ({"stall": 1}, "after full_up at the low common mode made no full history decision"),
    ({"up": 5}, "trip point after full_up at the low common mode lies above the search span"),
    ({"down": 5}, "trip point after full_down at the low common mode lies below the search span"),
], ids=["never_decides", "decides_one_way", "undecided_near_the_trip", "stalls_on_full_scale", "trip_above_the_span",
        "trip_below_the_span"])
def test_cell_without_a_trip_point_fails(settings, message, tmp_path):
    log = run(stand_in(tmp_path, **settings), tmp_path)
    assert "comparator failed" in log
    assert message in log
    assert not re.search(r"^\s*memory_lsb\s*=", log, re.M)
    with pytest.raises(hand.HandError, match="the run failed"):
        hand.figures(log, FIGURES)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(hand.HandError):
        hand.figures(run(tmp_path / "missing.spice", tmp_path), FIGURES)
