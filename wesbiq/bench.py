"""Command benches of the whole macro: trim search first, then the figure.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set; the
project root is the working folder. Figures are printed as 'name = value'."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .session import Macro, Session, SimulationError, deck_text
from .trim import CODES, STATES, Search

TARGETS = {"100k": 100e3, "300k": 300e3}

# THD drive: 50 mV peak at the source, which must reach vin as 100 mVpp
DRIVE = 0.05
DRIVE_PP = 0.1
DRIVE_TOLERANCE = 0.02


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def target(text):
    """A trim target between the two specified ones, as 150k, 167.74k or
    150000, with its label: 100k and 300k keep theirs, and others take the
    target in kHz with p for the point (167p74k)."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?(?:e[+-]?\d+)?)\s*(k|meg)?(?:hz)?\s*", text, re.I)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a frequency (write 150k or 150000)")
    scale = {None: 1, "k": 1e3, "meg": 1e6}[match.group(2) and match.group(2).lower()]
    value = float(match.group(1)) * scale
    if not TARGETS["100k"] <= value <= TARGETS["300k"]:
        raise argparse.ArgumentTypeError(f"{text} lies outside 100 to 300 kHz")
    for label, specified in TARGETS.items():
        if value == specified:
            return label, value
    return f"{value / 1e3:.6g}k".replace(".", "p"), value


def trim_figures(search, label, frequency):
    result = search.trim(frequency)
    figure(f"coarse_{label}", result.coarse)
    figure(f"fine_{label}", result.fine)
    figure(f"f0_{label}_khz", result.response.f0 / 1e3)
    figure(f"f0_{label}_err_pct", result.error_pct)
    figure(f"q_{label}", result.response.q)
    figure(f"gain_{label}_db", result.response.gain_db)
    return result


def run_trim(search, targets):
    """targets maps each label to its frequency."""
    ratios = []
    for label, frequency in targets.items():
        result = trim_figures(search, label, frequency)
        ratios.append(search.fine_over_step(result.coarse))
    if all(label in targets for label in TARGETS):
        figure("f0_top_khz", search.f0(0, CODES - 1) / 1e3)
        figure("f0_bottom_khz", search.f0(STATES - 1, 0) / 1e3)
    figure("fine_over_step", min(ratios))


def run_noise(macro, search):
    result = trim_figures(search, "300k", TARGETS["300k"])
    total = macro.noise(result.coarse, result.fine, 10e3, 3e6)
    figure("vn_uvrms", total * 1e6)


def run_thd(macro, search):
    frequency = TARGETS["300k"]
    result = trim_figures(search, "300k", frequency)
    records = macro.transient(result.coarse, result.fine, DRIVE, frequency, 40)
    swing = measure.amplitude_pp(*records["vin"], frequency)
    figure("vin_mvpp", swing * 1e3)
    if abs(swing / DRIVE_PP - 1) > DRIVE_TOLERANCE:
        raise measure.MeasurementError(f"vin swings {swing * 1e3:.4g} mVpp, not {DRIVE_PP * 1e3:g} mVpp")
    figure("thd_db", measure.thd_db(*records["vout"], frequency, cycles=10))


def run_function(macro, search):
    """A tone at the trimmed f0, with the codes stepped from state 0, code 0 by the pins."""
    result = trim_figures(search, "300k", TARGETS["300k"])
    frequency = result.response.f0
    records = macro.transient(result.coarse, result.fine, DRIVE, frequency, 40, start=(0, 0))
    time, output = records["vout"]
    source_time, source = records["signal"]
    source = np.interp(time, source_time, source)
    figure("gain_f0_db", measure.tone_gain_db(time, output, source, frequency, cycles=10))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wesbiq command benches")
    parser.add_argument("bench", choices=["trim", "noise", "thd", "function"])
    parser.add_argument("--targets", nargs="+", type=target, default=list(TARGETS.items()),
                        help="trim targets from 100k to 300k (trim bench only)")
    arguments = parser.parse_args(argv)
    targets = dict(arguments.targets)
    if len(targets) != len(arguments.targets):
        parser.error("a target is given twice")
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        parser.error(f"{missing.args[0]} is not set; run this bench through signoff")
    folder = Path(folder)
    deck = folder / f"{arguments.bench}.sp"
    root = Path.cwd()
    deck.write_text(deck_text(f"wesbiq {arguments.bench} bench", header, netlist, root / "cells/wesbiq.spice",
                              root / "benches/include/fixture.sp"))
    session = None
    try:
        session = Session(deck, folder, folder / f"{arguments.bench}.ngspice.log")
        macro = Macro(session)
        search = Search(macro.response)
        if arguments.bench == "trim":
            run_trim(search, targets)
        else:
            {"noise": run_noise, "thd": run_thd, "function": run_function}[arguments.bench](macro, search)
        figure("ac_runs", macro.runs)
    except (measure.MeasurementError, SimulationError) as error:
        print(f"wesbiq bench {arguments.bench} stopped: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
