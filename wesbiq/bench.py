"""Command benches of the whole macro: trim search first, then the figure.
The responses bench alone sweeps the coarse states untrimmed.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set; the
project root is the working folder. Figures are printed as 'name = value'."""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .session import PRECHARGE_HOLD, Macro, Session, SimulationError, deck_text
from .trim import CODES, NOMINAL_STEP, STATES, Search

TARGETS = {"100k": 100e3, "300k": 300e3}

# THD drive: 50 mV peak at the source, which must reach vin as 100 mVpp
DRIVE = 0.05
DRIVE_PP = 0.1
DRIVE_TOLERANCE = 0.02
THD_CYCLES = 10

# cycles run ahead of the THD window; the filter settles with 2Q/w0, 1.3 cycles at Q = 4
THD_SETTLE = 10

# fine code of the responses bench, where the integrators are 70 uS at tt
RESPONSE_CODE = 4

# function bench: the code is written 2 us into the run, and precharge stays
# high for 20 us after it
CODE_AT = 2e-6
SETTLE_BUDGET = 100e-6
SETTLE_TOLERANCE_DB = 0.2
FINAL_CYCLES = 10

# Writes bench: in one run from state 0 with its plates precharged, to
# state 19, back to 0 once the slow loop of state 19 (2Q/w0 about 40 us) has
# mostly recovered, then up into the state nearest 100 kHz at fine code 4,
# chosen by the nominal step from state 0 with two AC runs. The run ends a
# few cycles past the settling budget, which is all that settle_up needs.
WRITE_DOWN_AT = 2e-6
WRITE_BACK_AT = 50e-6
WRITE_UP_AT = 80e-6
WRITE_FINE = 4
UP_CYCLES = 3

# Power-down bench, at fine code 4 in the state whose f0 lies nearest 300
# kHz by the nominal step from state 0, which takes two AC runs where a trim
# takes ten. The exit run enters power-down 2 us into normal operation and
# leaves it 10 us later, when the nodes still sit where the entry stepped
# them, and ends a few cycles past the settling budget. The current run
# holds power-down for 2 ms with no tone and steps of up to 5 us, because
# the nodes take about a millisecond to drift to rest and lift the current
# until then (118 nA at 30 us against 81 nA at 1 ms, tt). An operating point
# taken in power-down was no start: at ss_cold its current fell from 2.1 to
# 1.2 uA over 8 us of transient.
PD_AT = 2e-6
PD_END = 12e-6
PD_HOLD = 2e-3
PD_STEP = 5e-6
IDD_WINDOWS = {"idd_na": (1.8e-3, 2e-3), "idd_1ms_na": (0.8e-3, 1e-3)}
PD_FINE = 4
PD_CYCLES = 3

# the filter nodes and the supply, whose extremes the write benches print
NODES = ("vout", "xdut.lp")
SUPPLY = "vdd"
PLATES = tuple(f"xdut.xc{array}.plate{k}" for array in (1, 2) for k in range(1, STATES))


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


def csv_field(value):
    return str(int(value)) if isinstance(value, (int, np.integer)) else repr(float(value))


def write_record(path, columns):
    """A CSV file with one column for each name of columns, all of one length.

    Numbers are written in full, so a measurement of the file repeats the
    bench's own: a window of whole cycles cut to nine digits can come out a
    hair short and be refused."""
    lengths = {len(values) for values in columns.values()}
    if len(lengths) != 1:
        raise measure.MeasurementError(f"the columns of {Path(path).name} differ in length")
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(columns)
        writer.writerows([csv_field(value) for value in row] for row in zip(*columns.values()))


def trim_figures(search, label, frequency):
    result = search.trim(frequency)
    figure(f"coarse_{label}", result.coarse)
    figure(f"fine_{label}", result.fine)
    figure(f"f0_{label}_khz", result.response.f0 / 1e3)
    figure(f"f0_{label}_err_pct", result.error_pct)
    figure(f"q_{label}", result.response.q)
    figure(f"gain_{label}_db", result.response.gain_db)
    return result


def trim_targets(targets, sample_targets, seed):
    """A mismatch sample (signoff sets its seed) trims to sample_targets where
    they are given, because its rows read only those; a corner run trims to targets."""
    return sample_targets if sample_targets and seed else targets


def sample_targets_of(given, environ):
    """WESBIQ_SAMPLE_TARGETS (targets with spaces between them) overrides the
    command line's, because a sweep that includes the sign-off configuration
    cannot change its bench commands."""
    text = environ.get("WESBIQ_SAMPLE_TARGETS")
    if text is None:
        return given
    if not text.split():
        raise argparse.ArgumentTypeError("no target")
    return [target(word) for word in text.split()]


def run_trim(search, targets):
    """targets maps each label to its frequency."""
    ratios = []
    for label, frequency in targets.items():
        result = trim_figures(search, label, frequency)
        ratios.append(search.fine_over_step(result.coarse))
    if all(label in targets for label in TARGETS):
        figure("f0_top_khz", search.f0(0, CODES - 1) / 1e3)
        figure("f0_bottom_khz", search.f0(STATES - 1, 0) / 1e3)
        figure("f0_span", search.f0(0, 0) / search.f0(STATES - 1, 0))
    figure("fine_over_step", min(ratios))


def run_noise(macro, search, folder=None):
    """With a folder, the whole spectrum of the noise run goes to noise.csv."""
    result = trim_figures(search, "300k", TARGETS["300k"])
    total, spectrum = macro.noise(result.coarse, result.fine, 10e3, 3e6)
    figure("vn_uvrms", total * 1e6)
    if folder is not None:
        write_record(Path(folder) / "noise.csv", {"frequency_hz": spectrum[:, 0], "density_v_rthz": spectrum[:, 1]})


def run_thd(macro, search, folder=None):
    """With a folder, vout and vin over the window that the THD is taken from go to thd.csv."""
    frequency = TARGETS["300k"]
    result = trim_figures(search, "300k", frequency)
    records = macro.transient(result.coarse, result.fine, DRIVE, frequency, THD_SETTLE + THD_CYCLES)
    swing = measure.amplitude_pp(*records["vin"], frequency)
    figure("vin_mvpp", swing * 1e3)
    if abs(swing / DRIVE_PP - 1) > DRIVE_TOLERANCE:
        raise measure.MeasurementError(f"vin swings {swing * 1e3:.4g} mVpp, not {DRIVE_PP * 1e3:g} mVpp")
    figure("thd_db", measure.thd_db(*records["vout"], frequency, cycles=THD_CYCLES))
    if folder is not None:
        time, output = records["vout"]
        if not np.array_equal(time, records["vin"][0]):
            raise measure.MeasurementError("vout and vin come on different time axes")
        first = measure.window_start(time, frequency, THD_CYCLES)
        write_record(Path(folder) / "thd.csv",
                     {"time_s": time[first:], "vout_v": output[first:], "vin_v": records["vin"][1][first:]})


def run_responses(macro, folder, fine=RESPONSE_CODE):
    """|H| at every coarse state at one fine code, untrimmed, into responses.csv."""
    columns = {"state": [], "code": [], "frequency_hz": [], "magnitude_db": []}
    for state in range(STATES):
        frequency, response = macro.record(state, fine)
        figure(f"f0_state{state}_khz", measure.bandpass(frequency, response, band=macro.band).f0 / 1e3)
        columns["state"].extend([state] * frequency.size)
        columns["code"].extend([fine] * frequency.size)
        columns["frequency_hz"].extend(frequency)
        columns["magnitude_db"].extend(measure.decibels(response))
    write_record(Path(folder) / "responses.csv", columns)


def settling_after(records, frequency, write_at, final_db):
    """Time from a code write until the gain of every cycle stays near
    final_db, with the cycles counted from the write."""
    time, output = records["vout"]
    source = np.interp(time, *records["signal"])
    ends, gains = measure.cycle_gains_db(time, output, source, frequency, write_at)
    return measure.settling_time(ends, gains, final_db, SETTLE_TOLERANCE_DB)


def extremes_figures(runs, plates=True):
    """node_low_v and node_over_vdd_v over every run, and the highest plate
    voltage where the runs carry the plates."""
    lows, highs = zip(*(measure.node_extremes([run[node] for node in NODES], run[SUPPLY]) for run in runs))
    figure("node_low_v", min(lows))
    figure("node_over_vdd_v", max(highs))
    if plates:
        figure("plate_max_v", max(float(np.max(run[plate][1])) for run in runs for plate in PLATES))


def run_function(macro, search):
    """A tone at the trimmed f0, from the power-up state in state 19: the
    supply is up, the nodes sit at vref and every plate is held at 0 V. The
    pins then write the code with precharge held high. The settling time
    counts from the code write to where the gain of every cycle stays near
    the AC gain at f0, and the gain is taken over the last cycles, which
    start after the settling budget."""
    result = trim_figures(search, "300k", TARGETS["300k"])
    frequency = result.response.f0
    stop = CODE_AT + SETTLE_BUDGET + (FINAL_CYCLES + 1) / frequency
    records = macro.code_write(result.coarse, result.fine, DRIVE, frequency, stop, CODE_AT,
                               CODE_AT + PRECHARGE_HOLD, (STATES - 1, 0))
    # the final gain is the AC run's at this code, whose operating point has every off plate at rest
    figure("settle_us", 1e6 * settling_after(records, frequency, CODE_AT, result.response.gain_db))
    time, output = records["vout"]
    figure("gain_f0_db", measure.tone_gain_db(time, output, np.interp(time, *records["signal"]), frequency,
                                              cycles=FINAL_CYCLES))


def run_writes(macro):
    """Writes in both directions from precharged plates, in one run from
    state 0 at its operating point with precharge held: to state 19, back to
    state 0, then up into the state nearest 100 kHz with a tone at its f0.
    The settling time counts from the last write, and the extremes of bp,
    lp and the plates are taken over the whole run."""
    up, target = state_near(macro, TARGETS["100k"], WRITE_FINE)
    figure("coarse_up", up)
    figure("f0_up_khz", target.f0 / 1e3)
    writes = [(WRITE_DOWN_AT, STATES - 1, WRITE_FINE), (WRITE_BACK_AT, 0, WRITE_FINE), (WRITE_UP_AT, up, WRITE_FINE)]
    stop = WRITE_UP_AT + SETTLE_BUDGET + UP_CYCLES / target.f0
    run = macro.sequence((0, WRITE_FINE), writes, DRIVE, target.f0, stop, WRITE_DOWN_AT + PRECHARGE_HOLD,
                         again=(WRITE_BACK_AT, WRITE_UP_AT), nodes=("signal", *NODES, SUPPLY, *PLATES))
    figure("settle_up_us", 1e6 * settling_after(run, target.f0, WRITE_UP_AT, target.gain_db))
    extremes_figures([run])


def state_near(macro, frequency, fine):
    """The coarse state whose f0 lies nearest frequency by the nominal step
    from state 0, and its response."""
    top = macro.response(0, fine)
    state = int(np.clip(round(math.log(top.f0 / frequency) / NOMINAL_STEP), 0, STATES - 1))
    return state, macro.response(state, fine)


def run_powerdown(macro):
    """Power-down entered from normal operation near 300 kHz and left with
    the sequence of the datasheet: precharge high for 20 us from the fall of
    pd, with the tone from then on. The supply current is the macro's own,
    with every pin at its idle level, late in a long power-down."""
    state, response = state_near(macro, TARGETS["300k"], PD_FINE)
    figure("coarse", state)
    figure("f0_khz", response.f0 / 1e3)
    frequency = response.f0
    nodes = ("signal", *NODES, SUPPLY)
    stop = PD_END + SETTLE_BUDGET + PD_CYCLES / frequency
    run = macro.sequence((state, PD_FINE), [], DRIVE, frequency, stop, PD_AT / 2, again=(PD_END,),
                         power_down=(PD_AT, PD_END), tone_at=PD_END, nodes=nodes)
    figure("settle_us", 1e6 * settling_after(run, frequency, PD_END, response.gain_db))

    held = macro.sequence((state, PD_FINE), [], 0.0, frequency, PD_HOLD, None,
                          power_down=(PD_AT, 2 * PD_HOLD), nodes=(*nodes, "iref"), currents=("vmacro",),
                          max_step=PD_STEP)
    for name, window in IDD_WINDOWS.items():
        figure(name, 1e9 * measure.average(*held["i(vmacro)"], *window))
    figure("iref_v", float(held["iref"][1][-1]))
    extremes_figures([run, held], plates=False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wesbiq command benches")
    parser.add_argument("bench", choices=["trim", "noise", "thd", "function", "writes", "powerdown", "responses"])
    parser.add_argument("--targets", nargs="+", type=target, default=list(TARGETS.items()),
                        help="trim targets from 100k to 300k (trim bench only)")
    parser.add_argument("--sample-targets", nargs="+", type=target,
                        help="trim targets of a mismatch sample, where SIGNOFF_SEED is set (default: --targets)")
    arguments = parser.parse_args(argv)
    try:
        sample_targets = sample_targets_of(arguments.sample_targets, os.environ)
    except argparse.ArgumentTypeError as error:
        parser.error(f"WESBIQ_SAMPLE_TARGETS: {error}")
    chosen = trim_targets(arguments.targets, sample_targets, os.environ.get("SIGNOFF_SEED"))
    targets = dict(chosen)
    if len(targets) != len(chosen):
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
        search = Search(macro.response, narrow=True)
        if arguments.bench == "trim":
            run_trim(search, targets)
        elif arguments.bench == "responses":
            run_responses(macro, folder)
        elif arguments.bench == "function":
            run_function(macro, search)
        elif arguments.bench == "writes":
            run_writes(macro)
        elif arguments.bench == "powerdown":
            run_powerdown(macro)
        else:
            {"noise": run_noise, "thd": run_thd}[arguments.bench](macro, search, folder)
        figure("ac_runs", macro.runs)
        figure("ac_narrow_runs", macro.narrow_runs)
        figure("ac_refused", len(search.refused))
    except (measure.MeasurementError, SimulationError) as error:
        print(f"wesbiq bench {arguments.bench} stopped: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
