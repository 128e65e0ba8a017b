"""Datasheet pages in Markdown from sign-off runs: python -m dufpal.datasheet RUN [RUN ...] --out build/datasheet."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS = {"layout": "extracted layout", "schematic": "schematic"}
STATUS = re.compile(r"(met|missed|not measured)( on the schematic)?( \(stretch\))?")
VARIABLE = re.compile(r"\$(\w+)")


class DatasheetError(Exception):
    """An input that can't be turned into a page, with the file and the problem."""


@dataclass
class Value:
    where: str
    value: float
    netlist: str


@dataclass
class Row:
    name: str
    figure: str
    about: str
    label: str
    cell: str
    limit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    status: str = ""
    pending: str = ""
    values: list = field(default_factory=list)

    @property
    def measured(self):
        return not self.status.startswith("not measured")

    def worst(self):
        """Index of the value with the least margin to its limit, the first where several are equal."""

        def margin(value):
            margins = []
            if self.minimum is not None:
                margins.append(value - self.minimum)
            if self.maximum is not None:
                margins.append(self.maximum - value)
            return min(margins)

        return min(range(len(self.values)), key=lambda index: margin(self.values[index].value))


@dataclass
class Run:
    folder: Path
    name: str
    configuration: Path
    version: str
    verdict: str
    written: str
    cells: list
    rows: list


def fail(path, problem):
    raise DatasheetError(f"{path}: {problem}")


def read_text(path, missing):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        fail(path, f"missing; {missing}")
    except (OSError, UnicodeDecodeError) as error:
        fail(path, f"can't be read ({error})")


def read_report(folder):
    path = folder / "report.json"
    text = read_text(path, "the run folder holds no report of a signoff run")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        fail(path, f"is not valid JSON ({error.msg} at line {error.lineno})")
    if not isinstance(report, dict):
        fail(path, "does not hold a JSON object")
    for key in ("name", "version", "verdict"):
        if not isinstance(report.get(key), str) or not report[key]:
            fail(path, f"has no text under '{key}'")
    written = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return report, written.strftime("%Y-%m-%d %H:%M UTC")


def pending_rows(report):
    """Reasons of the rows that the run found on the pending list, by row name."""
    checks = report.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    items = spec.get("items") if isinstance(spec, dict) else None
    reasons = {}
    for item in items if isinstance(items, list) else []:
        if isinstance(item, dict) and item.get("pending"):
            reasons[item.get("name")] = item["pending"]
    return reasons


def read_configuration(root, name):
    path = root / "signoff" / f"{name}.toml"
    merged = {"spec": [], "bench": [], "cell": [], "vars": {}, "cells": []}
    seen = set()

    def collect(file):
        if file in seen:
            fail(file, "is included twice")
        seen.add(file)
        try:
            data = tomllib.loads(read_text(file, "the configuration of the run can't be read"))
        except tomllib.TOMLDecodeError as error:
            fail(file, f"is not valid TOML ({error})")
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            collect(root / include)
        for key in ("spec", "bench", "cell"):
            merged[key].extend(data.get(key, []))
        merged["vars"].update(data.get("vars", {}))
        merged["cells"].extend(data.get("library", {}).get("cells", []))

    collect(path)
    for spec in merged["spec"]:
        if not (isinstance(spec, dict) and isinstance(spec.get("name"), str) and isinstance(spec.get("figure"), str)):
            fail(path, f"a [[spec]] row has no name or figure: {spec!r}")
    for bench in merged["bench"]:
        if not (isinstance(bench, dict) and isinstance(bench.get("name"), str)):
            fail(path, f"a [[bench]] has no name: {bench!r}")
    return path, merged


def expand(path, text, variables):
    def value(match):
        if match.group(1) not in variables:
            fail(path, f"'{text}' names ${match.group(1)}, which [vars] does not set")
        return str(variables[match.group(1)])

    return VARIABLE.sub(value, text)


def deck_cells(path, cells):
    """Cells of the library that a deck instantiates, or none where the deck can't be read."""
    try:
        lines = path.read_text(encoding="utf-8").splitlines()[1:]
    except (OSError, UnicodeDecodeError):
        return set()
    statements = []
    for line in lines:
        line = line.strip()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    by_lower = {cell.lower(): cell for cell in cells}
    found = set()
    control = False
    for statement in statements:
        lower = statement.lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif not control and lower.startswith("x"):
            words = re.split(r"[;$]", lower)[0].split()
            if "params:" in words:
                words = words[: words.index("params:")]
            words = [word for word in words if "=" not in word]
            if len(words) > 1 and words[-1] in by_lower:
                found.add(by_lower[words[-1]])
    return found


def row_cell(spec, figure, benches, cells, top, root):
    """The cell whose page a row goes on."""
    if spec.get("cell"):
        return spec["cell"]
    prefix = figure.split(".")[0]
    if prefix in cells or prefix == top:
        return prefix
    bench = benches.get(prefix)
    if bench is None:
        return top
    if bench.get("cell"):
        return bench["cell"]
    if bench.get("deck"):
        instantiated = deck_cells(root / bench["deck"], cells)
        if len(instantiated) == 1:
            return instantiated.pop()
    return top


def label(spec):
    """The words that spec/table.md gives a row: its about, else its name."""
    return " ".join(str(spec.get("about") or spec["name"]).split())


def split_table_line(path, number, line):
    if not (line.startswith("|") and line.endswith("|")):
        fail(path, f"line {number}: not a table row: {line!r}")
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def parse_limit(path, number, text):
    minimum = maximum = None
    for part in text.split(", "):
        words = part.rsplit(" ", 1)
        try:
            bound = float(words[-1])
        except ValueError:
            bound = math.nan
        if len(words) != 2 or not math.isfinite(bound):
            fail(path, f"line {number}: unparsed limit {text!r}")
        if words[0] == "at least" and minimum is None:
            minimum = bound
        elif words[0] == "at most" and maximum is None:
            maximum = bound
        else:
            fail(path, f"line {number}: unparsed limit {text!r}")
    return minimum, maximum


def read_table(path, rows):
    """Takes each row's limit, unit and status from spec/table.md, matched by its label."""
    lines = read_text(path, "the run folder holds no spec table, so the spec check was not run").splitlines()
    if len(lines) < 2:
        fail(path, "holds no table")
    if split_table_line(path, 1, lines[0]) != TABLE_HEADER:
        fail(path, f"line 1: unexpected header {lines[0]!r}")
    if set(split_table_line(path, 2, lines[1])) != {"---"}:
        fail(path, f"line 2: unexpected rule {lines[1]!r}")

    unmatched = list(rows)
    for number, line in enumerate(lines[2:], start=3):
        cells = split_table_line(path, number, line)
        if len(cells) != len(TABLE_HEADER):
            fail(path, f"line {number}: expected {len(TABLE_HEADER)} columns, got {len(cells)}")
        text, limit, _, unit, _, _, _, status = cells
        row = next((row for row in unmatched if row.label == " ".join(text.split())), None)
        if row is None:
            fail(path, f"line {number}: row {text!r} is not in the configuration")
        unmatched.remove(row)
        if not STATUS.fullmatch(status):
            fail(path, f"line {number}: unparsed status {status!r}")
        row.limit = limit
        row.minimum, row.maximum = parse_limit(path, number, limit)
        row.unit = unit
        row.status = status
    if unmatched:
        fail(path, f"has no line for the row {unmatched[0].name}")


def read_values(path, rows):
    by_name = {row.name: row for row in rows}
    text = read_text(path, "the run folder holds no spec values, so the spec check was not run")
    lines = text.splitlines(keepends=True)
    reader = csv.reader(lines, strict=True)
    try:
        header = next(reader, None)
        if header != VALUES_HEADER:
            fail(path, f"line 1: expected the header {','.join(VALUES_HEADER)}, got {header!r}")
        for fields in reader:
            line = reader.line_num
            if len(fields) != len(VALUES_HEADER):
                fail(path, f"line {line}: expected {len(VALUES_HEADER)} fields, got {len(fields)}: {fields!r}")
            name, where, number_text, unit, netlist = fields
            row = by_name.get(name)
            if row is None:
                fail(path, f"line {line}: row {name!r} is not in the configuration")
            try:
                value = float(number_text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                fail(path, f"line {line}: value {number_text!r} of row {name} is not a finite number")
            if unit != row.unit:
                fail(path, f"line {line}: unit {unit!r} of row {name} differs from {row.unit!r} in spec/table.md")
            if netlist not in NETLISTS:
                fail(path, f"line {line}: unknown netlist {netlist!r}")
            if not where:
                fail(path, f"line {line}: row {name} has no place")
            row.values.append(Value(where, value, netlist))
    except csv.Error as error:
        fail(path, f"line {reader.line_num}: unparsed ({error})")

    for row in rows:
        if row.measured and not row.values:
            fail(path, f"holds no value of the row {row.name}, which spec/table.md gives as {row.status}")
        if not row.measured and row.values:
            fail(path, f"holds values of the row {row.name}, which spec/table.md gives as {row.status}")


def read_run(folder, root):
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    report, written = read_report(folder)
    try:
        path, configuration = read_configuration(root, report["name"])
    except DatasheetError as error:
        raise DatasheetError(f"{folder}: {error}") from None

    variables = configuration["vars"]
    top = variables.get("top", report["name"])
    cells = list(dict.fromkeys(configuration["cells"] + [cell["name"] for cell in configuration["cell"]]))
    benches = {bench["name"]: bench for bench in configuration["bench"]}
    pending = pending_rows(report)

    rows = []
    for spec in configuration["spec"]:
        figure = expand(path, spec["figure"], variables)
        cell = row_cell(spec, figure, benches, cells, top, root)
        about = " ".join(str(spec.get("about", "")).split())
        rows.append(Row(spec["name"], figure, about, label(spec), cell, pending=pending.get(spec["name"], "")))

    read_table(folder / "spec" / "table.md", rows)
    read_values(folder / "spec" / "values.csv", rows)
    return Run(folder, report["name"], path, report["version"], report["verdict"], written, cells, rows)


def rounded(value):
    return f"{value:.5g}"


def escape(text):
    return text.replace("|", "\\|")


def run_section(run, cell, root):
    try:
        configuration = run.configuration.relative_to(root)
    except ValueError:
        configuration = run.configuration
    lines = [
        f"## Run of {run.name}",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Configuration | {configuration} |",
        f"| Run folder | {run.folder} |",
        f"| Verdict | {run.verdict} (signoff {run.version}) |",
        f"| Report written | {run.written} |",
        "",
    ]
    rows = [row for row in run.rows if row.cell == cell]
    if not rows:
        lines += [f"No row of the specification of {run.name} is measured on {cell}.", ""]
        return lines

    lines += [
        "| Row | Figure | Limit | Unit | Worst | Where | Status | Netlist |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        status = row.status + (f" (open: {row.pending})" if row.pending else "")
        if row.values:
            worst = row.values[row.worst()]
            netlists = ", ".join(dict.fromkeys(NETLISTS[value.netlist] for value in row.values))
            measured = f"{rounded(worst.value)} | {escape(worst.where)}"
        else:
            netlists = "none"
            measured = "not measured | none"
        lines.append(
            f"| {row.name} | {escape(row.figure)} | {row.limit} | {row.unit} | {measured} | {escape(status)} | {netlists} |"
        )
    lines.append("")

    for row in rows:
        lines += [f"### {row.name}", ""]
        if row.about:
            lines += [row.about[0].upper() + row.about[1:] + ".", ""]
        if not row.values:
            lines += [f"The run gave no value of {row.name}.", ""]
            continue
        worst = row.worst()
        lines += [f"| Where | Value ({row.unit}) |", "|---|---|"]
        for index, value in enumerate(row.values):
            shown = f"**{rounded(value.value)}** (worst)" if index == worst else rounded(value.value)
            lines.append(f"| {escape(value.where)} | {shown} |")
        lines.append("")
    return lines


def page(cell, runs, root):
    lines = [
        f"# {cell}",
        "",
        f"Rows of the specification that belong to {cell}, as the sign-off runs below judged them. "
        "Each value is read from the run's spec/values.csv and printed to five significant digits. "
        "The worst value of a row, the one nearest to or furthest past its limit, is marked. "
        "The netlist column names what was simulated, which is the extracted layout "
        "or, until the layout exists, the schematic. "
        "Only a run whose verdict is PASS is signed off.",
        "",
    ]
    for run in runs:
        lines += run_section(run, cell, root)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufpal.datasheet")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders, such as build/signoff/sar_core")
    parser.add_argument("--out", type=Path, default=Path("build/datasheet"), help="folder of the pages")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root that holds signoff/")
    arguments = parser.parse_args(argv)

    try:
        runs = [read_run(folder, arguments.root) for folder in arguments.runs]
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    cells = {}
    for run in runs:
        for cell in dict.fromkeys(run.cells + [row.cell for row in run.rows]):
            cells.setdefault(cell, []).append(run)
    arguments.out.mkdir(parents=True, exist_ok=True)
    for cell, cell_runs in cells.items():
        path = arguments.out / f"{cell}.md"
        path.write_text(page(cell, cell_runs, arguments.root))
        count = sum(row.cell == cell for run in cell_runs for row in run.rows)
        print(f"wrote {path} ({count} row{'' if count == 1 else 's'})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
