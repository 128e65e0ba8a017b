import itertools
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest
from magic_gds import written_by_magic

from dufpal import comparator_hand as hand
from dufpal import registry, spice
from dufpal import rules as r
from dufpal.design import DesignError
from dufpal.primitives import transmission_gate as tgate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "designs"
DESIGN = ROOT / "designs" / "transmission_gate.yaml"
BENCH = ROOT / "benches" / "transmission_gate.sp"

# GDS layers as Magic's sky130A technology writes them
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

SIZES = {
    "design": ({"w": 4.0, "l": 0.15, "fingers": 3}, {"w": 4.0, "l": 0.15, "fingers": 8}),
    "smallest": ({"w": 0.42, "l": 0.15, "fingers": 1}, {"w": 0.42, "l": 0.15, "fingers": 1}),
    "many_fingers": ({"w": 1.0, "l": 0.5, "fingers": 3}, {"w": 2.0, "l": 0.35, "fingers": 4}),
    "wide_nfet": ({"w": 4.0, "l": 0.15, "fingers": 2}, {"w": 0.42, "l": 1.0, "fingers": 1}),
}


# descriptions


@pytest.mark.parametrize(
    "name, key, problem",
    [
        ("transmission_gate_missing_length", "p.l", "missing"),
        ("transmission_gate_narrow", "n.w", "0.41 is below the smallest allowed value 0.42"),
        ("transmission_gate_short", "p.l", "0.14 is below the smallest allowed value 0.15"),
        ("transmission_gate_garbled_device", "p", "expected a mapping, got str"),
        ("transmission_gate_out_of_reach", "n", "the nfet row reaches 21.36 um from its tap, over the 15 um allowed"),
    ],
)
def test_description_is_refused(name, key, problem):
    with pytest.raises(DesignError) as caught:
        registry.load(CASES / f"{name}.yaml")

    assert caught.value.key == key
    assert caught.value.problem == problem


def test_description_at_the_smallest_width_and_length_loads():
    design = registry.load(CASES / "transmission_gate_minimum.yaml")

    assert design["n"] == design["p"] == {"w": 0.42, "l": 0.15, "fingers": 1}


@pytest.mark.parametrize("kind, key", [("nfet", "n"), ("pfet", "p")])
def test_row_at_the_latch_up_reach_passes_and_one_grid_step_further_is_refused(monkeypatch, kind, key):
    design = {"cell": "case", "path": "case.yaml", "n": SIZES["design"][0], "p": SIZES["design"][1]}
    reach = {"nfet": 0, "pfet": 0}
    monkeypatch.setattr(tgate.diffpair, "farthest_from_tap", lambda cell, measured: reach[measured])

    reach[kind] = r.LATCHUP_TAP_DISTANCE
    tgate.validate(design)

    reach[kind] = r.LATCHUP_TAP_DISTANCE + r.GRID
    with pytest.raises(DesignError) as caught:
        tgate.validate(design)
    assert caught.value.key == key
    assert "reaches 15.005 um from its tap" in caught.value.problem


# netlist


def test_netlist_states_the_ports_in_the_order_of_the_configuration():
    design = registry.load(DESIGN)
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    stated = next(cell["ports"].split() for cell in config["cell"] if cell["name"] == "transmission_gate")

    header = next(line for line in tgate.netlist(design).splitlines() if line.startswith(".subckt transmission_gate "))
    assert header.split()[2:] == stated == ["a", "b", "gate_n", "gate_p", "vdd", "vss"]


def test_netlist_holds_one_instance_per_finger_between_a_and_b():
    n, p = SIZES["many_fingers"]
    design = {"cell": "case", "path": "case.yaml", "n": n, "p": p}
    devices = [line.split() for line in tgate.netlist(design).splitlines() if line.startswith("X")]

    nfets = [device for device in devices if device[5] == spice.MODELS["nfet"]]
    pfets = [device for device in devices if device[5] == spice.MODELS["pfet"]]
    assert len(nfets) == 3 and len(pfets) == 4 and len(devices) == 7
    assert all(device[1:5] == ["a", "gate_n", "b", "vss"] and device[6:8] == ["w=1", "l=0.5"] for device in nfets)
    assert all(device[1:5] == ["a", "gate_p", "b", "vdd"] and device[6:8] == ["w=2", "l=0.35"] for device in pfets)


# drawing


def centred_pad(cell, pin):
    pads = [
        rect
        for layer, rect in cell.shapes
        if layer == "m2" and rect.left + rect.right == 2 * pin.x and rect.bottom + rect.top == 2 * pin.y
    ]
    assert pads, f"no met2 pad is centred on the {pin.terminal} pin"
    return max(pads, key=lambda rect: rect.width * rect.height)


@pytest.mark.parametrize("n, p", SIZES.values(), ids=SIZES.keys())
def test_draw_gives_one_pin_per_terminal_at_the_centre_of_a_met2_pad_on_an_edge(n, p):
    cell = tgate.draw("case", n, p)

    assert sorted(pin.terminal for pin in cell.pins) == sorted(tgate.PORTS)
    assert cell.labels == []
    assert cell.extent == cell.bbox()
    for pin in cell.pins:
        pad = centred_pad(cell, pin)
        assert min(pad.width, pad.height) >= r.VIA2, pin.terminal
        assert max(pad.width, pad.height) >= r.VIA2 + 2 * r.VIA2_M2_END, pin.terminal
        if pin.side == "up":
            assert pad.top == cell.extent.top, pin.terminal
        else:
            assert pin.side == "down"
            assert pad.bottom == cell.extent.bottom, pin.terminal
        assert (pin.x - 230) % 460 == 0 and (pin.y - 230) % 460 == 0, pin.terminal


@pytest.mark.parametrize("n, p", SIZES.values(), ids=SIZES.keys())
def test_pads_lie_at_least_a_track_pitch_apart(n, p):
    cell = tgate.draw("case", n, p)

    for first, second in itertools.combinations(cell.pins, 2):
        assert max(abs(first.x - second.x), abs(first.y - second.y)) >= 460, (first.terminal, second.terminal)


def test_the_switch_of_the_design_fits_in_ten_by_ten_um():
    design = registry.load(DESIGN)
    cell = tgate.draw("case", design["n"], design["p"])

    assert cell.extent.width <= 10000 and cell.extent.height <= 10000


def test_the_test_instance_labels_each_terminal_as_a_port_on_met2_in_port_order(tmp_path):
    script = tgate.layout(registry.load(DESIGN), tmp_path).splitlines()

    ports = {}
    for index, line in enumerate(script):
        if line.startswith("label "):
            _, text, _, layer = line.split()
            assert layer == "m2"
            ports[text] = int(script[index + 1].split()[-1])
    assert ports == {terminal: number for number, terminal in enumerate(tgate.PORTS, 1)}


# the written layout


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("transmission_gate")
    design = registry.load(DESIGN)
    return out, written_by_magic(out, design["cell"], tgate.layout(design, out))


def test_gds_is_written_with_every_port_labelled_on_met2_in_the_top_cell(written):
    _, layout = written
    (top,) = layout.top_cells()
    assert top.name == "transmission_gate"

    met2 = kdb.Region(top.begin_shapes_rec(layout.layer(*MET2))).merged()
    pins = kdb.Region(top.shapes(layout.layer(*MET2_PIN)))
    texts = [shape.text for shape in top.shapes(layout.layer(*MET2_LABEL)).each() if shape.is_text()]
    assert sorted(text.string for text in texts) == sorted(tgate.PORTS)
    for text in texts:
        point = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        assert (point - met2).is_empty(), text.string
        assert (point - pins).is_empty(), text.string


# the bench against single devices


def single_devices(design, levels, folder):
    """On-resistance in kOhm of the closed switch at each input level, from each device run on its own at tt."""
    lines = ["single devices of the transmission gate", "vvdd vdd 0 {vdd}"]
    for index, level in enumerate(levels):
        for kind, gate, body in (("nfet", "vdd", "0"), ("pfet", "0", "vdd")):
            values = spice.device(kind, **design[kind[0]])
            tag = f"{kind[0]}{index}"
            lines += [f"v{tag} in{tag} 0 {level}", f"b{tag} hold{tag} 0 v=v(in{tag})-1e-3", f"vsense{tag} out{tag} hold{tag} 0"]
            for finger in range(values["fingers"]):
                lines.append(
                    f"X{tag}_{finger} in{tag} {gate} out{tag} {body} {values['model']} w={values['w']} l={values['l']} "
                    f"ad={values['area']} as={values['area']} pd={values['perimeter']} ps={values['perimeter']}"
                )
    lines += [".control", "op"]
    names = []
    for index in range(len(levels)):
        lines.append(f"let r{index}_kohm = 1e-3/(i(vsensen{index}) + i(vsensep{index}))/1e3")
        names.append(f"r{index}_kohm")
    lines += ["print " + " ".join(names), ".endc", ".end"]
    folder.mkdir(parents=True)
    deck = folder / "single.sp"
    deck.write_text("\n".join(lines) + "\n")
    unused = folder / "empty.spice"
    unused.write_text("* no cells\n")
    found = hand.run_bench(deck, unused, "tt", folder / "run", names)
    return [found[name] for name in names]


@pytest.fixture(scope="module")
def bench_and_devices(tmp_path_factory):
    out = tmp_path_factory.mktemp("transmission_gate_bench")
    design = registry.load(DESIGN)
    netlist = out / "transmission_gate.spice"
    netlist.write_text(tgate.netlist(design))
    figures = hand.run_bench(BENCH, netlist, "tt", out / "bench", ["ron_max_kohm", "ron_peak_v"])
    peak = figures["ron_peak_v"]
    levels = [peak - 0.05, peak, peak + 0.05, 0.9]
    return figures, dict(zip(("below", "peak", "above", "middle"), single_devices(design, levels, out / "single")))


def test_bench_peak_agrees_with_the_single_devices_at_tt(bench_and_devices):
    figures, single = bench_and_devices

    assert 0 < figures["ron_peak_v"] < 1.8
    assert single["peak"] > single["below"] and single["peak"] > single["above"]
    assert single["middle"] <= figures["ron_max_kohm"]
    assert hand.agrees(single["peak"], figures["ron_max_kohm"], low=0.8, high=1.25)


def test_agreement_band_catches_a_factor_of_two(bench_and_devices):
    figures, single = bench_and_devices

    assert not hand.agrees(single["peak"], 2 * figures["ron_max_kohm"], low=0.8, high=1.25)
    assert not hand.agrees(single["peak"], figures["ron_max_kohm"] / 2, low=0.8, high=1.25)
