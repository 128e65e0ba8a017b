"""Writes the views of one cell: python -m dufpal.build designs/CELL.yaml [--out build]."""

import argparse
import sys
from pathlib import Path

from dufpal import design, registry


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufpal.build")
    parser.add_argument("description", help="designs/CELL.yaml")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--spice-only", action="store_true", help="write the SPICE view alone")
    arguments = parser.parse_args(argv)

    try:
        cell = registry.load(arguments.description)
    except design.DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    module = registry.generator(cell)
    out = Path(arguments.out)

    spice_path = out / "spice" / f"{cell['cell']}.spice"
    spice_path.parent.mkdir(parents=True, exist_ok=True)
    spice_path.write_text(module.netlist(cell))

    if hasattr(module, "layout") and not arguments.spice_only:
        tcl_path = out / "tcl" / f"{cell['cell']}.tcl"
        tcl_path.parent.mkdir(parents=True, exist_ok=True)
        tcl_path.write_text(module.layout(cell, out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
