#!/usr/bin/env python3
"""Fill the datasheet's results table from the tables that signoff leaves in
each run's spec/ folder, with the bench and the view of every row."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: written by scripts/datasheet_results.py -->"
END = "<!-- end of results -->"

MACRO = "macro in transistors, arrays and OTA slices extracted"
VIEWS = {
    "trim": MACRO,
    "noise": MACRO,
    "thd": MACRO,
    "function": MACRO,
    "writes": MACRO,
    "powerdown": MACRO,
    "testbus": MACRO,
    "idle": MACRO,
    "stability": "follower schematic on the bias DAC, codes 0 and 7",
    "model": "Verilog-A model against the macro in transistors",
    "logic": "RTL and gate-level netlist in Icarus",
    "flow": "routed block in OpenROAD",
    "array": "drawn array, extracted",
    "ratio": "integrator of four drawn slices against one, extracted",
}
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(ValueError):
    """A table or limits file that is missing, garbled or does not match."""


def read_limits(path, seen=()):
    """Each row's description and bench, in the file's order, after the rows
    of the files it includes (paths from the project's root, as signoff takes
    them), so a configuration gives its locked rows and its own."""
    if Path(path).resolve() in seen:
        raise TableError(f"{path}: includes itself")
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    included = limits.get("include", [])
    rows = {}
    for other in [included] if isinstance(included, str) else included:
        rows.update(read_limits(other, (*seen, Path(path).resolve())))
    for spec in limits.get("spec", []):
        try:
            about, figure = spec["about"], spec["figure"]
        except KeyError as missing:
            raise TableError(f"{path}: row {spec.get('name', '?')} has no {missing.args[0]}") from None
        bench = figure.split(".", 1)[0]
        if bench not in VIEWS:
            raise TableError(f"{path}: bench {bench} of row {spec.get('name', '?')} has no view here")
        rows[about] = bench
    if not rows:
        raise TableError(f"{path}: no [[spec]] rows")
    return rows


def read_table(path):
    """The rows of a signoff spec/table.md, by description."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.startswith("|")]
    if len(cells) < 3 or cells[0] != COLUMNS or not all(re.fullmatch(r"-+", cell) for cell in cells[1]):
        raise TableError(f"{path}: not a table with the columns {', '.join(COLUMNS)}")
    rows = {}
    for row in cells[2:]:
        if len(row) != len(COLUMNS):
            raise TableError(f"{path}: a row with {len(row)} cells: {' | '.join(row)}")
        rows[row[0]] = dict(zip(COLUMNS, row))
    return rows


def results(parts):
    """Markdown rows for each (limits, table) pair, in the limits' order."""
    lines = ["| Row | Limit | Worst | At | Bench | View | Status |", "|---|---|---|---|---|---|---|"]
    for limits_path, table_path in parts:
        limits = read_limits(limits_path)
        table = read_table(table_path)
        extra = set(table) - set(limits)
        if extra:
            raise TableError(f"{table_path}: rows not in {limits_path}: {', '.join(sorted(extra))}")
        for about, bench in limits.items():
            if about not in table:
                raise TableError(f"{table_path}: no row '{about}'")
            row = table[about]
            worst = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else ""
            lines.append(f"| {about} | {row['Limit']} {row['Unit']} | {worst} | {row['Where']} | {bench} "
                         f"| {VIEWS[bench]} | {row['Status']} |".replace("  ", " "))
    return lines


def fill(datasheet, lines, run):
    text = Path(datasheet).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{datasheet}: needs one '{BEGIN}' line before one '{END}' line")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = "\n".join([BEGIN, "", f"From {run}.", "", *lines, "", END])
    Path(datasheet).write_text(head + body + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("datasheet")
    parser.add_argument("--run", required=True, help="the run that made the tables, in words")
    parser.add_argument("--part", nargs=2, action="append", required=True, metavar=("LIMITS", "TABLE"),
                        help="a configuration or limits file and the spec/table.md of its run")
    arguments = parser.parse_args(argv)
    try:
        fill(arguments.datasheet, results(arguments.part), arguments.run)
    except TableError as error:
        print(f"datasheet_results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
