from pathlib import Path

from dufpal import extracted

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "spice" / "split_dac.spice"
ARRAY = ROOT / "build" / "extracted" / "capacitor_array_dac.spice"
SWITCH = ROOT / "build" / "extracted" / "bootstrapped_switch.spice"

# the coupling capacitors of the bootstrapped switch, which its schematic leaves to extraction
COUPLINGS = (("pgate", "kick"), ("gate", "kickb"))
LINES = "e1 e2 e3 e4 d6a d6b d5a d5b d4a d4b d3a d3b d2a d2b d1a d1b d0".split()


def stand_in(folder):
    """A quick stand-in for the extracted split DAC: its schematic devices with the extracted array primitive on each
    side, and the coupling capacitors of each switch as the extracted switch gives them.

    The sign-off runs use the extracted cell with wire resistance, which simulates about six
    times slower; the tests of the decks use this one. The three files come from `make views`.
    """
    for path in (SCHEMATIC, ARRAY, SWITCH):
        assert path.is_file(), f"{path} is missing, although the views are built before the tests"
    schematic = SCHEMATIC.read_text()
    arrays = "".join(
        f"XARR{side} {' '.join(line + side + '_plate' for line in LINES)} top{side} lsb{side} vss capacitor_array_dac\n"
        for side in "pn"
    )
    capacitances = extracted.whole(extracted.capacitances(SWITCH))
    for side in "pn":
        for first, second in COUPLINGS:
            value = extracted.between(capacitances, first, second)
            assert value > 1.0, (first, second, value)
            arrays += f"C{first}{side} {first}{side} {second}{side} {value:.4f}f\n"
    assert ".ends split_dac" in schematic
    path = Path(folder) / "split_dac.spice"
    path.write_text(schematic.replace(".ends split_dac", arrays + ".ends split_dac") + "\n" + ARRAY.read_text())
    return path
