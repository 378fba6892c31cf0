#!/usr/bin/env python3
"""Datasheet plots from the benches' run folders and the model's records."""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wesbiq import bench, measure  # noqa: E402
from wesbiq.trim import CODES, STATES  # noqa: E402

SIZE = (6, 4)
DPI = 100
COLOURS = 128
BAND = (10e3, 3e6)
TONE = bench.TARGETS["300k"]
HARMONICS = 10

# bars of harmonics that vanish stand on this floor
FLOOR_DBC = -120


class RecordError(ValueError):
    """A record that is missing, empty or garbled."""


# reading records

def read_columns(path, kinds):
    """Columns of a CSV file whose header is exactly the names of kinds, each
    converted by its kind (str, int or float); numbers must be finite."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    try:
        with open(path, newline="", encoding="utf-8") as file:
            rows = list(csv.reader(file))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise RecordError(f"{path}: {error}") from None
    if not rows:
        raise RecordError(f"{path}: the record is empty")
    header = [name.strip() for name in rows[0]]
    if header != list(kinds):
        raise RecordError(f"{path}: the header is {','.join(header)}, not {','.join(kinds)}")
    if len(rows) < 2:
        raise RecordError(f"{path}: the record holds a header and no data")

    columns = {name: [] for name in kinds}
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(kinds):
            raise RecordError(f"{path}:{line}: {len(row)} fields, not {len(kinds)}")
        for (name, kind), field in zip(kinds.items(), row):
            field = field.strip()
            try:
                value = kind(field)
            except ValueError:
                raise RecordError(f"{path}:{line}: {name} '{field}' is not a {kind.__name__}") from None
            if kind is str and not value:
                raise RecordError(f"{path}:{line}: {name} is empty")
            if kind is float and not math.isfinite(value):
                raise RecordError(f"{path}:{line}: {name} is {field}")
            columns[name].append(value)
    return {name: np.array(values) for name, values in columns.items()}


def run_folder(folder, bench_name, corner):
    path = Path(folder) / "spec" / bench_name / corner
    if not path.is_dir():
        found = sorted(item.name for item in path.parent.glob("*") if item.is_dir())
        raise RecordError(f"{path}: no run of the {bench_name} bench at {corner}"
                          + (f" (runs found: {', '.join(found)})" if found else ""))
    return path


def array_source(folder):
    """Whether a run simulated the drawn array (and the OTA slice) as
    extracted, from the cells that signoff put in the run folder."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise RecordError(f"{path}: no cells, so the source of the array is unknown")
    lines = path.read_text(errors="replace").splitlines()
    slices = any(re.match(r"\*\s*ota_quarter, extracted\b", line) for line in lines)
    for number, line in enumerate(lines):
        if re.match(r"\*\s*cap_array, extracted\b", line):
            return "extracted array and OTA slices" if slices else "extracted array"
        if re.fullmatch(r"\*\s*cap_array\s*", line) and number + 1 < len(lines) \
                and re.match(r"\.subckt\s+cap_array\b", lines[number + 1], re.I):
            return "schematic array"
    raise RecordError(f"{path}: no cap_array of a known source")


def label(bench_name, corner, folder, what=""):
    return f"{bench_name} bench, {corner}{what}: transistors, {array_source(folder)}"


def load_responses(folder, corner):
    """|H| in dB of every coarse state at one fine code, by state."""
    run = run_folder(folder, "responses", corner)
    path = run / "responses.csv"
    columns = read_columns(path, {"state": int, "code": int, "frequency_hz": float, "magnitude_db": float})
    states = sorted(set(columns["state"].tolist()))
    if states != list(range(STATES)):
        missing = sorted(set(range(STATES)) - set(states))
        raise RecordError(f"{path}: states {states[0]} to {states[-1]} with {missing or 'others'} "
                          f"where 0 to {STATES - 1} are needed")
    codes = set(columns["code"].tolist())
    if len(codes) != 1 or not codes <= set(range(CODES)):
        raise RecordError(f"{path}: fine codes {sorted(codes)}, where one code of 0 to {CODES - 1} is needed")

    curves = {}
    for state in states:
        chosen = columns["state"] == state
        frequency = columns["frequency_hz"][chosen]
        if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise RecordError(f"{path}: the frequencies of state {state} must be positive and rise")
        curves[state] = (frequency, columns["magnitude_db"][chosen])
    return {"curves": curves, "code": codes.pop(), "title": label("responses", corner, run)}


def load_noise(folder, corner):
    """Output noise density and its total over the band."""
    run = run_folder(folder, "noise", corner)
    path = run / "noise.csv"
    columns = read_columns(path, {"frequency_hz": float, "density_v_rthz": float})
    frequency, density = columns["frequency_hz"], columns["density_v_rthz"]
    try:
        total = measure.integrated_noise(frequency, density, *BAND)
    except measure.MeasurementError as error:
        raise RecordError(f"{path}: {error}") from None
    return {"frequency": frequency, "density": density, "total": total,
            "title": label("noise", corner, run, ", 300 kHz trim")}


def load_thd(folder, corner):
    """Harmonics of vout in dBc, THD and the swing at vin, over the THD window."""
    run = run_folder(folder, "thd", corner)
    path = run / "thd.csv"
    columns = read_columns(path, {"time_s": float, "vout_v": float, "vin_v": float})
    time = columns["time_s"]
    try:
        levels = measure.harmonics_dbc(time, columns["vout_v"], TONE, bench.THD_CYCLES, HARMONICS)
        thd = measure.thd_db(time, columns["vout_v"], TONE, bench.THD_CYCLES, HARMONICS)
        swing = measure.amplitude_pp(time, columns["vin_v"], TONE, bench.THD_CYCLES)
    except measure.MeasurementError as error:
        raise RecordError(f"{path}: {error}") from None
    return {"levels": levels, "thd": thd, "swing": swing,
            "title": label("thd", corner, run, ", 300 kHz trim")}


def load_trim_map(folder):
    """f0 of every coarse state and fine code, by corner, as STATES x CODES arrays."""
    path = Path(folder) / "trim_map.csv"
    columns = read_columns(path, {"corner": str, "state": int, "code": int, "f0_hz": float})
    maps = {}
    for corner, state, code, f0 in zip(*columns.values()):
        if not (0 <= state < STATES and 0 <= code < CODES):
            raise RecordError(f"{path}: state {state}, code {code} at {corner} is no trim code")
        if f0 <= 0:
            raise RecordError(f"{path}: f0 of state {state}, code {code} at {corner} is {f0:g}")
        grid = maps.setdefault(corner, np.full((STATES, CODES), np.nan))
        if not np.isnan(grid[state, code]):
            raise RecordError(f"{path}: state {state}, code {code} at {corner} is given twice")
        grid[state, code] = f0
    for corner, grid in maps.items():
        if np.isnan(grid).any():
            state, code = np.argwhere(np.isnan(grid))[0]
            raise RecordError(f"{path}: {int(np.isnan(grid).sum())} codes missing at {corner}, "
                              f"the first state {state}, code {code}")
    return maps


def load_thd_amplitude(folder):
    """THD against the input swing, by corner, sorted by swing."""
    path = Path(folder) / "thd_amplitude.csv"
    columns = read_columns(path, {"corner": str, "vin_mvpp": float, "thd_db": float})
    curves = {}
    for corner, swing, thd in zip(*columns.values()):
        if swing <= 0:
            raise RecordError(f"{path}: an input swing of {swing:g} mVpp at {corner}")
        points = curves.setdefault(corner, {})
        if swing in points:
            raise RecordError(f"{path}: {swing:g} mVpp at {corner} is given twice")
        points[swing] = thd
    for corner, points in curves.items():
        if len(points) < 2:
            raise RecordError(f"{path}: {corner} has one amplitude, and a curve needs two")
    return {corner: (np.array(sorted(points)), np.array([points[key] for key in sorted(points)]))
            for corner, points in curves.items()}


# drawing

def figure():
    plot, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, which="both", alpha=0.3)
    return plot, axes


def plain_log(axis, subs=(1, 2, 5)):
    """Log ticks at subs of each decade, written as plain numbers."""
    axis.set_major_locator(matplotlib.ticker.LogLocator(subs=subs))
    axis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def save(plot, path):
    """Write a figure as a PNG of COLOURS colours, which keeps twenty
    antialiased curves to a third of their full-colour size."""
    plot.tight_layout()
    buffer = io.BytesIO()
    plot.savefig(buffer, format="png", dpi=DPI)
    plt.close(plot)
    picture = Image.open(buffer).convert("RGB")
    picture.quantize(colors=COLOURS, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE).save(path, optimize=True)
    print(f"wrote {path}")


def draw_responses(record, path):
    plot, axes = figure()
    colours = plt.get_cmap("viridis", STATES)
    for state, (frequency, decibels) in record["curves"].items():
        axes.semilogx(frequency / 1e3, decibels, color=colours(state), linewidth=0.9)
    scale = plt.cm.ScalarMappable(cmap=colours, norm=matplotlib.colors.BoundaryNorm(np.arange(STATES + 1) - 0.5, STATES))
    plot.colorbar(scale, ax=axes, label="coarse state", ticks=range(0, STATES, 2))
    axes.set_xlim(BAND[0] / 1e3, BAND[1] / 1e3)
    plain_log(axes.xaxis)
    axes.set_ylim(-40, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("|H| (dB)")
    axes.set_title(f"{record['title']}, fine code {record['code']}", fontsize=9)
    save(plot, path)


def draw_noise(record, path):
    plot, axes = figure()
    inside = (record["frequency"] >= BAND[0]) & (record["frequency"] <= BAND[1])
    axes.loglog(record["frequency"][inside] / 1e3, record["density"][inside] * 1e9)
    axes.set_xlim(BAND[0] / 1e3, BAND[1] / 1e3)
    plain_log(axes.xaxis)
    plain_log(axes.yaxis)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("output noise density (nV/√Hz)")
    axes.set_title(record["title"], fontsize=9)
    axes.text(0.03, 0.05, f"{record['total'] * 1e6:.1f} µVrms from 10 kHz to 3 MHz", transform=axes.transAxes)
    save(plot, path)


def draw_thd(record, path):
    plot, axes = figure()
    harmonics = np.arange(1, HARMONICS + 1)
    levels = np.maximum(record["levels"], FLOOR_DBC)
    axes.bar(harmonics, levels - FLOOR_DBC, bottom=FLOOR_DBC, width=0.5)
    for harmonic, level in zip(harmonics[1:], record["levels"][1:]):
        if level > FLOOR_DBC:
            axes.text(harmonic, level + 2, f"{level:.0f}", ha="center", fontsize=8)
    axes.set_xticks(harmonics)
    axes.set_ylim(FLOOR_DBC, 10)
    axes.set_xlabel(f"harmonic of {TONE / 1e3:g} kHz (below {FLOOR_DBC} dBc where no bar)")
    axes.set_ylabel("vout level (dBc)")
    axes.set_title(record["title"], fontsize=9)
    axes.text(0.97, 0.92, f"vin {record['swing'] * 1e3:.1f} mVpp, THD {record['thd']:.1f} dB",
              transform=axes.transAxes, ha="right")
    save(plot, path)


def draw_trim_map(maps, path):
    plot, axes = figure()
    states = np.arange(STATES)
    for index, (corner, grid) in enumerate(sorted(maps.items())):
        colour = f"C{index}"
        axes.fill_between(states, grid.min(axis=1) / 1e3, grid.max(axis=1) / 1e3, color=colour, alpha=0.25,
                          label=corner)
        axes.plot(np.repeat(states, CODES), grid.ravel() / 1e3, ".", color=colour, markersize=2)
    for target in bench.TARGETS.values():
        axes.axhline(target / 1e3, color="black", linestyle="--", linewidth=0.8)
    axes.set_yscale("log")
    plain_log(axes.yaxis, (1, 2, 3, 5))
    axes.set_xticks(range(0, STATES, 2))
    axes.set_xlabel("coarse state")
    axes.set_ylabel("f0 (kHz)")
    axes.set_title(f"Verilog-A model, f0 over fine codes 0 to {CODES - 1} at each corner", fontsize=9)
    axes.legend(fontsize=8)
    save(plot, path)


def draw_thd_amplitude(curves, path):
    plot, axes = figure()
    for corner, (swing, thd) in sorted(curves.items()):
        axes.plot(swing, thd, ".-", label=corner)
    axes.axvline(bench.DRIVE_PP * 1e3, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel(f"input swing at vin (mVpp), thd bench at {bench.DRIVE_PP * 1e3:g} mVpp dashed")
    axes.set_ylabel("THD (dB)")
    axes.set_title("Verilog-A model, THD against input swing", fontsize=9)
    axes.legend(fontsize=8)
    save(plot, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from bench runs and model records.")
    parser.add_argument("--responses", nargs=2, metavar=("DIR", "CORNER"), help="a run of the responses bench")
    parser.add_argument("--noise", nargs=2, metavar=("DIR", "CORNER"), help="a run of the noise bench")
    parser.add_argument("--thd", nargs=2, metavar=("DIR", "CORNER"), help="a run of the thd bench")
    parser.add_argument("--model", metavar="DIR", help="the folder of the model's trim_map.csv and thd_amplitude.csv")
    parser.add_argument("--out", default=str(ROOT / "doc/img"), help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    if not any([arguments.responses, arguments.noise, arguments.thd, arguments.model]):
        parser.error("give at least one of --responses, --noise, --thd and --model")

    # every record is read before anything is drawn
    drawings = []
    try:
        if arguments.responses:
            drawings.append((draw_responses, load_responses(*arguments.responses), "response.png"))
        if arguments.noise:
            drawings.append((draw_noise, load_noise(*arguments.noise), "noise.png"))
        if arguments.thd:
            drawings.append((draw_thd, load_thd(*arguments.thd), "thd_spectrum.png"))
        if arguments.model:
            drawings.append((draw_trim_map, load_trim_map(arguments.model), "trim_map.png"))
            drawings.append((draw_thd_amplitude, load_thd_amplitude(arguments.model), "thd_amplitude.png"))
    except RecordError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for draw, record, name in drawings:
        draw(record, out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
