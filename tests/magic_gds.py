import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb


def written_by_magic(out, name, script):
    """Runs a cell's Magic script in out, which writes out/gds and out/lef, and reads the GDS with KLayout."""
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"{rcfile} is missing"

    (out / "gds").mkdir()
    (out / "lef").mkdir()
    path = out / f"{name}.tcl"
    path.write_text(script)
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(path)],
        cwd=out,
        capture_output=True,
        text=True,
        timeout=120,
    )
    gds = out / "gds" / f"{name}.gds"
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert gds.is_file() and gds.stat().st_size > 0, result.stdout[-2000:]
    assert (out / "lef" / f"{name}.lef").is_file()

    layout = kdb.Layout()
    layout.read(str(gds))
    return layout
