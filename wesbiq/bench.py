"""Command benches of the whole macro: trim search first, then the figure.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set; the
project root is the working folder. Figures are printed as 'name = value'."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .session import Macro, Session, SimulationError, deck_text
from .trim import CODES, STATES, Search

TARGETS = {"100k": 100e3, "300k": 300e3}


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def trim_figures(search, label, target):
    result = search.trim(target)
    figure(f"coarse_{label}", result.coarse)
    figure(f"fine_{label}", result.fine)
    figure(f"f0_{label}_khz", result.response.f0 / 1e3)
    figure(f"f0_{label}_err_pct", result.error_pct)
    figure(f"q_{label}", result.response.q)
    figure(f"gain_{label}_db", result.response.gain_db)
    return result


def run_trim(macro, search, labels):
    ratios = []
    for label in labels:
        result = trim_figures(search, label, TARGETS[label])
        ratios.append(search.fine_over_step(result.coarse))
    if labels == list(TARGETS):
        figure("f0_top_khz", search.f0(0, CODES - 1) / 1e3)
        figure("f0_bottom_khz", search.f0(STATES - 1, 0) / 1e3)
    figure("fine_over_step", min(ratios))


def run_noise(macro, search):
    result = trim_figures(search, "300k", TARGETS["300k"])
    total = macro.noise(result.coarse, result.fine, 10e3, 3e6)
    figure("vn_uvrms", total * 1e6)


def run_thd(macro, search):
    result = trim_figures(search, "300k", TARGETS["300k"])
    time, output, _, _ = macro.transient(result.coarse, result.fine, 0.05, TARGETS["300k"], 40)
    figure("thd_db", measure.thd_db(time, output, TARGETS["300k"], cycles=10))


def run_function(macro, search):
    """A tone at the trimmed f0, with the codes stepped from state 0, code 0 by the pins."""
    result = trim_figures(search, "300k", TARGETS["300k"])
    frequency = result.response.f0
    time, output, source_time, source = macro.transient(result.coarse, result.fine, 0.05, frequency, 40, start=(0, 0))
    source = np.interp(time, source_time, source)
    figure("gain_f0_db", measure.tone_gain_db(time, output, source, frequency, cycles=10))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wesbiq command benches")
    parser.add_argument("bench", choices=["trim", "noise", "thd", "function"])
    parser.add_argument("--targets", nargs="+", choices=list(TARGETS), default=list(TARGETS))
    arguments = parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        parser.error(f"{missing.args[0]} is not set; run this bench through signoff")
    folder = Path(folder)
    deck = folder / f"{arguments.bench}.sp"
    deck.write_text(deck_text(header, netlist, Path.cwd(), f"wesbiq {arguments.bench} bench"))
    session = Session(deck, folder, folder / f"{arguments.bench}.ngspice.log")
    macro = Macro(session)
    search = Search(macro.response)
    try:
        if arguments.bench == "trim":
            run_trim(macro, search, arguments.targets)
        else:
            {"noise": run_noise, "thd": run_thd, "function": run_function}[arguments.bench](macro, search)
        figure("ac_runs", macro.runs)
    except (measure.MeasurementError, SimulationError) as error:
        print(f"wesbiq bench {arguments.bench} stopped: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
