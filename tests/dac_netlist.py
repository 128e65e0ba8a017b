from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "spice" / "split_dac.spice"
ARRAY = ROOT / "build" / "extracted" / "capacitor_array_dac.spice"
LINES = "e1 e2 e3 e4 d6a d6b d5a d5b d4a d4b d3a d3b d2a d2b d1a d1b d0".split()


def stand_in(folder):
    """A quick stand-in for the extracted split DAC: its schematic devices with the extracted array primitive on each side.

    The sign-off runs use the extracted cell with wire resistance, which simulates about six
    times slower; the tests of the decks use this one. Both files come from `make views`.
    """
    for path in (SCHEMATIC, ARRAY):
        assert path.is_file(), f"{path} is missing, although the views are built before the tests"
    schematic = SCHEMATIC.read_text()
    arrays = "".join(
        f"XARR{side} {' '.join(line + side + '_plate' for line in LINES)} top{side} lsb{side} vss capacitor_array_dac\n"
        for side in "pn"
    )
    assert ".ends split_dac" in schematic
    path = Path(folder) / "split_dac.spice"
    path.write_text(schematic.replace(".ends split_dac", arrays + ".ends split_dac") + "\n" + ARRAY.read_text())
    return path
