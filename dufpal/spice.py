"""SPICE subcircuits rendered from the Jinja2 templates."""

from pathlib import Path

import jinja2

from dufpal import mos

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# drain and source strip beside a gate, as dufpal.mos draws it
STRIP_UM = mos.STRIP / 1000


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def number(value):
    """Formats a length in um for a netlist, without float noise."""
    return f"{value:.4g}"


def device(kind, w, l, fingers):
    """Template values of one device: its model, size and per-finger junction estimate."""
    return {
        "model": MODELS[kind],
        "w": number(w),
        "l": number(l),
        "fingers": fingers,
        "area": number(w * STRIP_UM),
        "perimeter": number(2 * (w + STRIP_UM)),
    }


def render(template, **values):
    return environment().get_template(template).render(**values)


def statements(text):
    """The lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines
