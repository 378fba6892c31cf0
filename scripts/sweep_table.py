#!/usr/bin/env python3
"""Tabulate a sweep's values.csv by row and corner, against the rows' limits in its configuration."""

import argparse
import csv
import math
import shlex
import sys
import tomllib
from pathlib import Path


class SweepError(ValueError):
    """A configuration or a values file that cannot be read as a sweep."""


def rows_of(config, root):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    try:
        data = tomllib.loads(Path(root, config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{config}: {error}") from None
    include = data.get("include", [])
    rows = {}
    for path in [include] if isinstance(include, str) else include:
        rows.update(rows_of(path, root))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def values_of(path):
    """(row, corner, sample or None, value) for each line of a values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise SweepError(str(error)) from None
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise SweepError(f"{path}: no rows, or not the columns row, where and value")
    records = []
    for line in lines:
        corner, _, sample = line["where"].partition(" sample ")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise SweepError(f"{path}: row {line['row']} at {line['where']} has the value {line['value']!r}") from None
        if not math.isfinite(value) or not corner or (sample and not sample.isdigit()):
            raise SweepError(f"{path}: row {line['row']} at {line['where']!r} is not a finite value at a corner")
        records.append((line["row"], corner, int(sample) if sample else None, value))
    return records


def expected_of(rows, path):
    """(row, corner) pairs that the signoff sim lines of a commands file should have measured."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SweepError(str(error)) from None
    if not lines:
        raise SweepError(f"{path}: no commands")
    pairs = []
    for line in lines:
        words = shlex.split(line)
        if words[:2] != ["signoff", "sim"] or "--corner" not in words:
            raise SweepError(f"{path}: not a signoff sim line with --corner: {line!r}")
        at = words.index("--corner")
        benches = words[3:at]
        corners = words[at + 1].split(",") if at + 1 < len(words) else []
        if not benches or not all(corners):
            raise SweepError(f"{path}: no benches or corners in {line!r}")
        no_samples = "--samples" in words and words[words.index("--samples") + 1:][:1] == ["0"]
        for name, row in rows.items():
            if row["figure"].split(".")[0] not in benches or (no_samples and row.get("samples")):
                continue
            pairs += [(name, corner) for corner in corners if corner in row.get("corners", corners)]
    return list(dict.fromkeys(pairs))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def missed(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def table(rows, records, expected=()):
    """Markdown: one line a row, one column a corner, then every miss and every pair not measured."""
    unknown = sorted({name for name, *_ in records} - set(rows))
    if unknown:
        raise SweepError(f"values for rows that the configuration does not have: {', '.join(unknown)}")
    corners = list(dict.fromkeys([corner for _, corner, _, _ in records] + [corner for _, corner in expected]))
    names = list(dict.fromkeys([name for name, *_ in records] + [name for name, _ in expected]))
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    misses = []
    unmeasured = []
    for name in names:
        row = rows[name]
        cells = []
        for corner in corners:
            found = [(sample, value) for row_name, where, sample, value in records if row_name == name and where == corner]
            values = [value for _, value in found]
            if not values:
                if (name, corner) in expected:
                    unmeasured.append((name, corner))
                    cells.append("**not measured**")
                else:
                    cells.append("")
                continue
            text = f"{values[0]:.4g}" if len(values) == 1 else f"{min(values):.4g} to {max(values):.4g} ({len(values)})"
            bad = [(sample, value) for sample, value in found if missed(row, value)]
            misses += [(name, corner, sample, value, row) for sample, value in bad]
            cells.append(f"**{text}** miss" if bad else text)
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + " |")
    lines.append("")
    if misses:
        lines.append("Misses:")
        lines.append("")
        for name, corner, sample, value, row in misses:
            where = corner if sample is None else f"{corner} sample {sample}"
            lines.append(f"- {name} at {where}: {value:.4g} against {limit_text(row)}")
        lines.append("")
    if unmeasured:
        lines.append("Not measured (no value from the run, see its log below):")
        lines.append("")
        lines += [f"- {name} at {corner}" for name, corner in unmeasured]
        lines.append("")
    if not misses and not unmeasured:
        lines.append("No row was missed.")
    elif not misses:
        lines.append("No measured value missed its row.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the sweep's configuration, relative to the project root")
    parser.add_argument("values", nargs="+", help="values.csv files of its runs")
    parser.add_argument("--root", default=".", help="the project root")
    parser.add_argument("--pick", action="append", default=[], metavar="ROWS=VALUES",
                        help="take only these rows, with commas between them, from this values.csv, at their corners "
                             "without the --at settings of the run, even where it is among the values too")
    parser.add_argument("--commands", help="the sweep's signoff sim lines, for the rows each should have measured")
    arguments = parser.parse_args(argv)
    try:
        rows = rows_of(arguments.config, arguments.root)
        picks = [pick.partition("=")[::2] for pick in arguments.pick]
        for (names, path), pick in zip(picks, arguments.pick):
            if not names or not path:
                raise SweepError(f"--pick {pick!r} is not ROWS=VALUES")
        picked = {Path(path).resolve() for _, path in picks}
        records = [record for path in arguments.values if Path(path).resolve() not in picked for record in values_of(path)]
        for names, path in picks:
            records += [(name, corner.split(" ")[0], sample, value) for name, corner, sample, value in values_of(path)
                        if name in names.split(",")]
        expected = expected_of(rows, arguments.commands) if arguments.commands else ()
        sys.stdout.write(table(rows, records, expected))
    except SweepError as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
