import re
import tomllib
from pathlib import Path

import pytest

from dufpal import comparator_hand as hand
from dufpal import extracted, registry, spice
from dufpal import rules as r
from dufpal.design import DesignError
from dufpal.primitives import bootstrapped_switch as switch
from dufpal.primitives import diffpair

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "designs"
DESIGN = ROOT / "designs" / "bootstrapped_switch.yaml"
BENCH = ROOT / "benches" / "sampling.sp"


@pytest.fixture(scope="module")
def design():
    return registry.load(DESIGN)


@pytest.fixture(scope="module")
def drawn(design):
    return switch.draw(design)


# descriptions


@pytest.mark.parametrize(
    "name, key, problem",
    [
        ("switch_unequal_length", "devices.precharge.l", "must equal devices.main.l"),
        ("switch_unequal_width", "devices.pull_n.w", "must equal devices.kickb_n.w"),
        ("switch_narrow_coupling", "kick_capacitor.width", "below the"),
        ("switch_missing_device", "devices.main", "missing"),
        ("switch_two_fingers", "devices.main.fingers", "above the largest allowed value 1"),
    ],
)
def test_description_is_refused_with_its_key(name, key, problem):
    with pytest.raises(DesignError) as caught:
        registry.load(CASES / f"{name}.yaml")

    assert caught.value.key == key
    assert problem in caught.value.problem
    assert caught.value.path.endswith(f"{name}.yaml")


# netlist


def test_netlist_states_the_ports_in_the_order_of_the_configuration(design):
    config = tomllib.loads((ROOT / "signoff" / "sar_core.toml").read_text())
    (cell,) = [cell for cell in config["cell"] if cell["name"] == "bootstrapped_switch"]
    header = next(line for line in switch.netlist(design).splitlines() if line.startswith(".subckt"))

    assert header.split()[2:] == switch.PORTS == cell["ports"].split()


def test_netlist_holds_each_device_once_on_its_nets(design):
    lines = [line.split() for line in switch.netlist(design).splitlines() if line.startswith("XW")]
    found = {line[0]: line for line in lines}

    assert len(lines) == len(switch.DEVICES)
    for name, (kind, drain, gate, source, body) in switch.DEVICES.items():
        line = found[f"XW{name}_1"]
        assert line[1:5] == [drain, gate, source, body]
        assert line[5] == spice.MODELS[kind]
        size = design["devices"][name]
        assert line[6:8] == [f"w={spice.number(size['w'])}", f"l={spice.number(size['l'])}"]


def test_the_boost_capacitor_keeps_its_junctions_on_the_lower_plate(design):
    kind, drain, gate, source, body = switch.DEVICES["capacitor"]

    assert (kind, drain, gate, source) == ("nfet", "base", "boost", "base")


def test_every_pfet_whose_terminals_ride_above_vdd_has_its_well_on_the_boost_net():
    boosted = {"gate", "boost", "pgate"}
    for name, (kind, drain, gate, source, body) in switch.DEVICES.items():
        if kind == "pfet" and {drain, source} & boosted:
            assert body == "boost", name


# drawing


def test_every_port_has_a_pad_on_a_track_of_its_edge(drawn):
    cell, _ = drawn
    pins = {pin.terminal: pin for pin in cell.pins}

    assert sorted(pins) == sorted(switch.PORTS)
    for pin in pins.values():
        assert (pin.x - 230) % 460 == 0, pin.terminal
        edge = cell.extent.top if pin.side == "up" else cell.extent.bottom
        assert abs(pin.y - edge) <= r.VIA2, pin.terminal
    assert pins["top"].side == "up"
    assert {pin.side for name, pin in pins.items() if name != "top"} == {"down"}


def test_every_inner_net_has_a_probe_shape(drawn):
    _, probes = drawn

    assert sorted(probes) == sorted(switch.INNER)


def test_diffusion_lies_within_reach_of_a_tap_of_its_well(drawn):
    cell, _ = drawn
    for kind in ("nfet", "pfet"):
        assert diffpair.farthest_from_tap(cell, kind) <= r.LATCHUP_TAP_DISTANCE, kind


def test_the_cell_name_follows_every_size(design):
    changed = {**design, "devices": {**design["devices"], "input": {**design["devices"]["input"], "l": 1.05}}}

    assert switch.cell_name(design) == switch.cell_name(dict(design))
    assert switch.cell_name(changed) != switch.cell_name(design)
    assert len(switch.cell_name(design)) < 40


# sampling bench


def test_the_sampling_bench_takes_the_lsb_of_the_comparator_benches():
    design = registry.load(ROOT / "designs" / "strongarm.yaml")

    assert hand.deck_alpha(BENCH) == design["alpha_min"]


def test_the_sampling_bench_load_is_the_top_plate_of_the_extracted_split_dac():
    text = BENCH.read_text()
    (value,) = re.findall(r"^\.param load=(\d+(?:\.\d+)?)f$", text, re.M)
    capacitances = extracted.whole(extracted.capacitances(ROOT / "build" / "extracted" / "split_dac.spice"))

    # the top plate's own total, which holds the main switch's drain and the array behind it
    for side in "pn":
        assert float(value) == pytest.approx(extracted.total(capacitances, "top" + side), rel=0.05), side
