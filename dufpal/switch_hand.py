"""Square-law on-resistance of an nfet_01v8 switch, from the model card that the kit's library bins for its size."""

import ast
import bisect
import math
import operator
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

EPSILON_OX = 3.9 * 8.854e-12
DEVICE = "sky130_fd_pr__nfet_01v8"
LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")

SUFFIXES = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# statistical functions give their mean, as in a run without mismatch or process variation
FUNCTIONS = {
    "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs, "min": min, "max": max,
    "pow": math.pow, "agauss": lambda mean, *rest: mean, "gauss": lambda mean, *rest: mean,
    "aunif": lambda mean, *rest: mean, "unif": lambda mean, *rest: mean,
}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}

TOKEN = re.compile(
    r"(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(?P<suffix>[a-zA-Z]*)"
    r"|(?P<name>[A-Za-z_]\w*)|(?P<operator>\*\*|[-+*/^(),{}])"
)
ASSIGNMENT = re.compile(r"(?<![\w.])([A-Za-z_]\w*)\s*=(?!=)")


class SwitchHandError(Exception):
    """A model file, parameter or size that gives no square-law figure, with the file and the parameter."""


@dataclass
class Line:
    """One logical line of a deck, with the physical line on which each of its parts starts."""
    path: Path
    text: str
    starts: list = field(default_factory=list)

    @property
    def number(self):
        return self.starts[0][1]

    def where(self, offset=0):
        index = bisect.bisect_right([start for start, _ in self.starts], offset) - 1
        return f"{self.path}:{self.starts[max(index, 0)][1]}"


def read(path, including=None):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        origin = f" (included from {including})" if including else ""
        raise SwitchHandError(f"{path}: can't be read{origin} ({error.strerror})") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        body = raw.split(";", 1)[0].strip()
        if not body or body.startswith("*"):
            continue
        if body.startswith("+") and lines:
            last = lines[-1]
            last.starts.append((len(last.text) + 1, number))
            last.text += " " + body[1:]
        else:
            lines.append(Line(Path(path), body, [(0, number)]))
    return lines


def section(path, name, including=None):
    """The lines of one .lib section of a library, with every file that it includes read in place."""
    body, inside, found = [], False, False
    for line in read(path, including):
        words = line.text.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == name.lower()
            found = found or inside
        elif keyword == ".endl":
            inside = False
        elif inside:
            body.append(line)
    if not found:
        raise SwitchHandError(f"{path}: no section {name!r}")
    return expand(body)


def expand(lines):
    for line in lines:
        words = line.text.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc") and len(words) >= 2:
            target = line.path.parent / words[1].strip("\"'")
            yield from expand(read(target, line.where()))
        elif keyword == ".lib" and len(words) == 3:
            yield from section(line.path.parent / words[1].strip("\"'"), words[2], line.where())
        else:
            yield line


def assignments(line):
    """name -> (value text, location) of every 'name = value' of a line outside brackets and quotes."""
    text = line.text
    depth, depths, quoted = 0, [], False
    for character in text:
        depths.append(depth)
        if character == "'":
            quoted = not quoted
        elif not quoted and character in "({[":
            depth += 1
        elif not quoted and character in ")}]":
            depth -= 1
    if depth != 0 or quoted:
        raise SwitchHandError(f"{line.where()}: unbalanced brackets or quotes in {text!r}")
    marks = [match for match in ASSIGNMENT.finditer(text) if depths[match.start()] == 0]
    found = {}
    for index, match in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        found[match.group(1).lower()] = (text[match.end():end], line.where(match.start()))
    return found


def number(digits, suffix):
    value = float(digits)
    suffix = suffix.lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    return value * SUFFIXES.get(suffix[:1], 1.0)


def python_text(text):
    """A SPICE expression rewritten as a Python one, names prefixed so that none is a keyword."""
    parts, position, text = [], 0, text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"can't read {text[position:]!r}")
        if match.group("number"):
            parts.append(repr(number(match.group("number"), match.group("suffix"))))
        elif match.group("name"):
            parts.append("n_" + match.group("name").lower())
        else:
            parts.append({"{": "(", "}": ")", "^": "**"}.get(match.group("operator"), match.group("operator")))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    if not parts:
        raise ValueError("no value")
    return " ".join(parts)


def calculate(node, resolve):
    if isinstance(node, ast.Expression):
        return calculate(node.body, resolve)
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        return resolve(node.id[2:])
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
        value = calculate(node.operand, resolve)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](calculate(node.left, resolve), calculate(node.right, resolve))
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id[2:] in FUNCTIONS
            and not node.keywords):
        return float(FUNCTIONS[node.func.id[2:]](*(calculate(argument, resolve) for argument in node.args)))
    raise ValueError(f"unsupported expression {ast.unparse(node)!r}")


class Scope:
    """Parameters of one level of a deck, evaluated when first asked for, falling back to the level above."""

    def __init__(self, raw, parent=None, fixed=None):
        self.raw = raw
        self.parent = parent
        self.values = {name: float(value) for name, value in (fixed or {}).items()}
        self.busy = set()

    def get(self, name):
        if name in self.values:
            return self.values[name]
        if name not in self.raw:
            if self.parent is None:
                raise KeyError(name)
            return self.parent.get(name)
        if name in self.busy:
            raise ValueError(f"{name} is defined through itself")
        text, where = self.raw[name]
        self.busy.add(name)
        try:
            self.values[name] = evaluate(text, self, where, name)
        finally:
            self.busy.discard(name)
        return self.values[name]


def evaluate(text, scope, where, name):
    try:
        value = calculate(ast.parse(python_text(text), mode="eval"), scope.get)
        if not isinstance(value, float):
            raise ValueError(f"{value!r} is not a real number")
    except SwitchHandError:
        raise
    except KeyError as error:
        raise SwitchHandError(f"{where}: parameter {name} refers to {error.args[0]}, which is not defined") from None
    except (SyntaxError, ValueError, ArithmeticError, TypeError) as error:
        reason = error.msg if isinstance(error, SyntaxError) else error
        raise SwitchHandError(f"{where}: parameter {name} = {text.strip()!r} can't be evaluated ({reason})") from None
    if not math.isfinite(value):
        raise SwitchHandError(f"{where}: parameter {name} = {text.strip()!r} is not finite")
    return value


@dataclass
class Definition:
    header: Line
    raw: dict = field(default_factory=dict)
    device: Line = None
    models: dict = field(default_factory=dict)


def collect(lines, device):
    """Global parameters, the scale option and the subcircuit that defines the device, with its model cards."""
    parameters, scale, definition, depth, inside = {}, ("1", None), None, 0, False
    for line in lines:
        words = line.text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and definition is None and len(words) > 1 and words[1].lower() == device:
                definition, inside = Definition(line, assignments(line)), True
        elif keyword == ".ends":
            depth = max(depth - 1, 0)
            inside = inside and depth > 0
        elif keyword == ".param" and (depth == 0 or inside and depth == 1):
            (parameters if depth == 0 else definition.raw).update(assignments(line))
        elif keyword.startswith(".option"):
            found = assignments(line)
            if "scale" in found:
                scale = found["scale"]
        elif inside and depth == 1 and keyword.startswith("m") and definition.device is None:
            definition.device = line
        elif inside and depth == 1 and keyword == ".model" and len(words) > 1:
            definition.models.setdefault(words[1].lower(), line)
    return parameters, scale, definition


def library_path(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SwitchHandError("PDK_ROOT is not set, so the kit's combined library can't be found")
    return Path(pdk_root) / LIBRARY


def model_parameters(w, l, fingers=1, corner="tt", library=None, device=DEVICE):
    """The model card that the library bins for a device of w by l um over its fingers, and what a square law needs.

    vth0 and u0 are the card's binned values (u0 in m^2/Vs), vth0 with the instance's delvto added; toxe is in m
    and dl and dw are the length and width offsets (lint and wint with their size terms) in m."""
    library = Path(library) if library else library_path()
    if not library.is_file():
        raise SwitchHandError(f"{library}: the kit's combined library is missing")
    if fingers < 1 or w <= 0 or l <= 0:
        raise SwitchHandError(f"no device of w={w} um, l={l} um, {fingers} fingers")
    raw, scale_text, definition = collect(section(library, corner), device.lower())
    if definition is None:
        raise SwitchHandError(f"{library}: section {corner} defines no subcircuit {device}")
    if definition.device is None:
        raise SwitchHandError(f"{definition.header.where()}: subcircuit {device} holds no MOS device line")

    # instance values of the subcircuit, then the values it passes to its device
    globals_ = Scope(raw)
    scale = evaluate(scale_text[0], globals_, scale_text[1], "scale") if scale_text[1] else 1.0
    local = Scope(definition.raw, globals_, {"w": w, "l": l, "nf": fingers, "mult": 1.0})
    words = definition.device.text.split()
    if len(words) < 6:
        raise SwitchHandError(f"{definition.device.where()}: device line of {device} names no model")
    model = words[5].lower()
    passed = assignments(definition.device)
    size = {name: evaluate(passed[name][0], local, passed[name][1], name) if name in passed else default
            for name, default in (("l", l), ("w", w), ("nf", fingers), ("delvto", 0.0))}

    # the kit runs ngspice with ngbehavior=hsa, which bins a device of several fingers on its width per finger
    length = size["l"] * scale
    width = size["w"] / size["nf"] * scale
    card_name, card = select(definition, model, length, width, local)
    values = assignments(card)

    def get(name, default=None):
        if name not in values:
            if default is None:
                raise SwitchHandError(f"{card.where()}: model {card_name} has no parameter {name}")
            return default
        return evaluate(values[name][0], local, values[name][1], name)

    length += get("xl", 0.0)
    width += get("xw", 0.0)
    dl = get("lint", 0.0) + size_terms(get, "l", length, width)
    dw = get("wint", 0.0) + size_terms(get, "w", length, width)
    leff, weff = length - 2 * dl, width - 2 * dw
    if leff <= 0 or weff <= 0:
        raise SwitchHandError(f"{card.where()}: model {card_name} leaves no channel (leff {leff}, weff {weff} m)")
    unit = 1e-6 if get("binunit", 1.0) == 1 else 1.0

    def binned(name):
        return (get(name) + get("l" + name, 0.0) * unit / leff + get("w" + name, 0.0) * unit / weff
                + get("p" + name, 0.0) * unit ** 2 / (leff * weff))

    mobility = binned("u0")
    if mobility > 1:
        mobility /= 1e4
    toxe = get("toxe")
    if toxe <= 0 or mobility <= 0:
        raise SwitchHandError(f"{card.where()}: model {card_name} has toxe {toxe} m and u0 {mobility} m^2/Vs")
    return {
        "file": card.path, "line": card.number, "bin": card_name, "fingers": fingers,
        "vth0": binned("vth0") + size["delvto"], "delvto": size["delvto"], "u0": mobility, "toxe": toxe,
        "lint": get("lint", 0.0), "wint": get("wint", 0.0), "dl": dl, "dw": dw, "leff": leff, "weff": weff,
    }


def size_terms(get, kind, length, width):
    """The terms of dl (kind l) or dw (kind w) that scale with the drawn length and width."""
    by_length = length ** get(f"{kind}ln", 1.0)
    by_width = width ** get(f"{kind}wn", 1.0)
    return (get(f"{kind}l", 0.0) / by_length + get(f"{kind}w", 0.0) / by_width
            + get(f"{kind}wl", 0.0) / (by_length * by_width))


def select(definition, model, length, width, scope):
    """The first card of the model whose bin holds the size, by lmin <= l < lmax and wmin <= w < wmax."""

    def inside(value, low, high):
        return (value > low or math.isclose(value, low, rel_tol=1e-9)) and value < high and not math.isclose(
            value, high, rel_tol=1e-9)

    names = [name for name in definition.models if name == model or re.fullmatch(rf"{re.escape(model)}\.\w+", name)]
    if not names:
        raise SwitchHandError(f"{definition.header.where()}: no model card {model} for the device")
    for name in names:
        card = definition.models[name]
        values = assignments(card)
        limits = []
        for limit in ("lmin", "lmax", "wmin", "wmax"):
            if limit not in values:
                limits = None
                break
            limits.append(evaluate(values[limit][0], scope, values[limit][1], limit))
        if limits is None:
            if len(names) == 1:
                return name, card
            raise SwitchHandError(f"{card.where()}: binned model {name} has no lmin, lmax, wmin or wmax")
        if inside(length, *limits[:2]) and inside(width, *limits[2:]):
            return name, card
    path = definition.models[names[0]].path
    raise SwitchHandError(f"{path}: no bin of {model} holds l={length:.4g} m, w={width:.4g} m per finger")


def on_resistance(vgs, w, l, parameters):
    """Square-law channel resistance at vds = 0 in ohm, for w (over all fingers) and l in um."""
    fingers = parameters.get("fingers", 1)
    weff = fingers * (w * 1e-6 / fingers - 2 * parameters["dw"])
    leff = l * 1e-6 - 2 * parameters["dl"]
    overdrive = vgs - parameters["vth0"]
    if weff <= 0 or leff <= 0:
        raise SwitchHandError(f"w={w} um, l={l} um leave no channel after the offsets of {parameters['bin']}")
    if overdrive <= 0:
        raise SwitchHandError(f"vgs {vgs} V is not above vth0 {parameters['vth0']:.4f} V of {parameters['bin']}")
    oxide = EPSILON_OX / parameters["toxe"]
    return 1 / (parameters["u0"] * oxide * weff / leff * overdrive)
