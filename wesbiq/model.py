"""The filter built from model OTAs, whose parameters come from block runs at
the same corner and code, against the transistors.

Run by signoff as a command bench, like wesbiq.bench. The transistor runs go
through SIGNOFF_HEADER and SIGNOFF_NETLIST, so the array is the extracted one
wherever the configuration gives its layout."""

import argparse
import cmath
import csv
import math
import os
import re
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np


from . import measure
from .bench import figure
from .session import Macro, Session, SimulationError, deck_text, messages
from .trim import CODES, STATES, Search

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/ota.osdi"
FIXTURE = ROOT / "model/characterise.sp"
FILTER = ROOT / "model/filter.spice"
TOP = ROOT / "cells/wesbiq.spice"
MACRO_FIXTURE = ROOT / "benches/include/fixture.sp"

# the block runs: Gm and output conductance low in frequency, phase and
# capacitances at the upper target, and the current limit 0.45 V either side
LOW_FREQUENCY = 1e3
PHASE_FREQUENCY = 300e3
LIMIT_DRIVE = 0.45
VREF = 0.6

TARGET = 300e3

# THD sweep: source peaks for 50 mVpp to 1 Vpp at vin, up to 1% THD
SWEEP_PEAKS = (0.025, 0.035, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5)
ONE_PERCENT_DB = -40.0

# long spectrum: 100 mVpp, settled for 32 cycles, then 128 cycles read
SPECTRUM_PEAK = 0.05
SPECTRUM_SETTLE = 32
SPECTRUM_CYCLES = 128
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class Ota:
    gm: float
    imax: float
    rout: float
    tau: float
    cin: float
    cout: float

    def check(self, name):
        for key, value in asdict(self).items():
            if not math.isfinite(value):
                raise measure.MeasurementError(f"{name}: {key} is {value}")
        for key in ("gm", "imax", "rout"):
            if getattr(self, key) <= 0:
                raise measure.MeasurementError(f"{name}: {key} = {getattr(self, key):.4g} is not positive")
        return self


@dataclass
class Array:
    capacitance: float
    resistance: float


def ota_from(gm, output_admittance_low, phase_ratio, input_current, output_admittance, current_high, current_low, name):
    """The model of one OTA from its block runs.

    gm is the transconductance low in frequency, phase_ratio Iout/vid at the
    phase frequency, input_current the input's current for 1 V there, and the
    two currents the output's at vid = +LIMIT_DRIVE and -LIMIT_DRIVE. The
    excess phase phi (a lag when positive) becomes tau = tan(phi) / omega."""
    omega = 2 * math.pi * PHASE_FREQUENCY
    conductance = output_admittance_low.real
    if conductance <= 0:
        raise measure.MeasurementError(f"{name}: output conductance {conductance:.4g} S is not positive")
    phi = -cmath.phase(phase_ratio)
    return Ota(gm=gm, imax=(current_high - current_low) / 2, rout=1 / conductance, tau=math.tan(phi) / omega,
               cin=input_current.imag / omega, cout=output_admittance.imag / omega).check(name)


def array_from(admittance, frequency):
    """Series capacitance and resistance of one array state from its admittance."""
    if admittance.imag <= 0:
        raise measure.MeasurementError(f"the array's admittance {admittance:.4g} S is not capacitive")
    impedance = 1 / admittance
    return Array(capacitance=-1 / (2 * math.pi * frequency * impedance.imag), resistance=max(impedance.real, 0.0))


def value_of(number):
    """A SI-suffixed SPICE number, such as 60f or 1.5meg."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkgt])?", number.strip().lower())
    if not match:
        raise measure.MeasurementError(f"'{number}' is not a SPICE number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale[match.group(2)]


def wire_loads(path=TOP):
    """The wire capacitances that the top netlist puts on bp (vout) and lp."""
    loads = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[3].lower() == "cparasitic":
            parameters = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            if "c" not in parameters:
                raise measure.MeasurementError(f"{path}: '{line.strip()}' has no capacitance")
            node = words[1].lower()
            loads[node] = loads.get(node, 0.0) + value_of(parameters["c"])
    missing = {"vout", "lp"} - set(loads)
    if missing:
        raise measure.MeasurementError(f"{path} has no wire load on {', '.join(sorted(missing))}")
    return {"bp": loads["vout"], "lp": loads["lp"]}


class Blocks:
    """The OTAs on their own DACs and one array, in one ngspice session.

    The code and the state are set by altering the sources that stand for
    the logic, so no run reloads the deck."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.otas = {}
        self.arrays = {}

    def value(self, expression):
        output = self.session.command(f"print {expression}")
        rows = [row for row in messages(output) if "=" in row]
        match = re.fullmatch(rf".*=\s*({NUMBER})(?:\s*,\s*({NUMBER}))?", rows[-1]) if len(rows) == 1 else None
        if not match:
            raise measure.MeasurementError(f"'{expression}' gave no single number: {output.strip()[-200:]!r}")
        return complex(float(match.group(1)), float(match.group(2) or 0))

    def ac(self, frequency):
        self.session.analysis(f"ac lin 1 {frequency:g} {frequency:g}")
        measured = self.value("frequency").real
        if abs(measured / frequency - 1) > 1e-6:
            raise SimulationError(f"the AC run at {frequency:g} Hz reports {measured:g} Hz")

    def code(self, fine):
        for bit in range(3):
            self.session.command(f"alter vfine{bit} dc = {self.vdd * (fine >> bit & 1):g}")

    def ota(self, fine):
        """Both OTAs' models at one fine code, as {'int': Ota, 'qtr': Ota}."""
        if fine not in self.otas:
            if not 0 <= fine < CODES:
                raise ValueError(f"fine code {fine} is outside the DAC")
            self.code(fine)
            runs = {name: {} for name in ("int", "qtr")}
            self.ac(LOW_FREQUENCY)
            for name, run in runs.items():
                run["gm"] = self.value(f"real(i(vhold_{name})/(v(inp_held_{name})-v(inn_held_{name})))").real
                run["output_admittance_low"] = self.value(f"-i(vdrive_{name})/v(out_driven_{name})")
            self.ac(PHASE_FREQUENCY)
            for name, run in runs.items():
                run["phase_ratio"] = self.value(f"i(vhold_{name})/(v(inp_held_{name})-v(inn_held_{name}))")
                run["input_current"] = self.value(f"i(vsense_{name})/v(inp_held_{name})")
                run["output_admittance"] = self.value(f"-i(vdrive_{name})/v(out_driven_{name})")
            for key, level in (("current_high", VREF + LIMIT_DRIVE), ("current_low", VREF - LIMIT_DRIVE)):
                self.session.command(f"alter vsig dc = {level:g}")
                self.session.analysis("op")
                for name, run in runs.items():
                    run[key] = self.value(f"i(vhold_{name})").real
            self.session.command(f"alter vsig dc = {VREF:g}")
            self.otas[fine] = {name: ota_from(**run, name=f"{name} at code {fine}") for name, run in runs.items()}
        return self.otas[fine]

    def array(self, state):
        if state not in self.arrays:
            if not 0 <= state < STATES:
                raise ValueError(f"state {state} is outside the array")
            for switch in range(1, STATES):
                self.session.command(f"alter vsw{switch} dc = {self.vdd if switch <= state else 0:g}")
            self.ac(PHASE_FREQUENCY)
            self.arrays[state] = array_from(self.value("-i(varray)"), PHASE_FREQUENCY)
        return self.arrays[state]


class ModelMacro(Macro):
    """The model filter in the macro's own fixture. A code stands for the
    block runs' parameters at that code and state."""

    def __init__(self, session, blocks, wires, **options):
        super().__init__(session, **options)
        self.blocks = blocks
        self.wires = wires

    def parameters(self, coarse, fine):
        values = {"c_wire_bp": self.wires["bp"], "c_wire_lp": self.wires["lp"], "vout0": VREF}
        for name, ota in self.blocks.ota(fine).items():
            values.update({f"{key}_{name}": value for key, value in asdict(ota).items()})
        array = self.blocks.array(coarse)
        values.update(c_array=array.capacitance, r_array=array.resistance)
        return values

    def codes(self, coarse, fine, start=None):
        self.session.set(**{name: f"{value:.9g}" for name, value in self.parameters(coarse, fine).items()})


def model_deck(folder, vdd):
    """The model filter's deck, which loads the compiled OTA itself."""
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing; run make model")
    header = folder / "model_header.spice"
    header.write_text(f"* model header\n.param vdd={vdd:g}\n.control\npre_osdi {OSDI}\n.endc\n")
    deck = folder / "model.sp"
    deck.write_text(deck_text("wesbiq model filter", header, FILTER, MACRO_FIXTURE))
    return deck


def worst(errors):
    """The error of largest size, with its sign; the first of equal sizes."""
    if not errors:
        raise measure.MeasurementError("no error to take the worst of")
    return max(errors, key=lambda pair: abs(pair[1]))


def run_agreement(search, model, target=TARGET):
    """Trim the transistors by search, then compare f0 at every fine code of
    the trimmed state, so that a fault which moves some codes is seen."""
    trimmed = search.trim(target)
    figure("coarse_300k", trimmed.coarse)
    figure("fine_300k", trimmed.fine)
    errors = []
    for fine in range(CODES):
        error = 100 * (model.response(trimmed.coarse, fine).f0 / search.f0(trimmed.coarse, fine) - 1)
        figure(f"f0_err_pct_code{fine}", error)
        errors.append((fine, error))
    code, error = worst(errors)
    figure("worst_code", code)
    figure("f0_err_pct", error)
    return errors


def write_parameters(blocks, path):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["code", "ota", *(field.name for field in fields(Ota))])
        for fine in sorted(blocks.otas):
            for name, ota in blocks.otas[fine].items():
                writer.writerow([fine, name, *(f"{value:.6g}" for value in asdict(ota).values())])


def run_map(model, corner, path):
    """f0 of every state and code from the model, the ends of the range and
    the model's own trims to the two targets."""
    table = {(state, fine): model.response(state, fine) for state in range(STATES) for fine in range(CODES)}
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "state", "code", "f0_hz"])
        for (state, fine), response in table.items():
            writer.writerow([corner, state, fine, f"{response.f0:.6g}"])
    search = Search(lambda state, fine: table[state, fine])
    for label, target in (("100k", 100e3), ("300k", 300e3)):
        trimmed = search.trim(target)
        figure(f"coarse_{label}", trimmed.coarse)
        figure(f"fine_{label}", trimmed.fine)
        figure(f"f0_{label}_err_pct", trimmed.error_pct)
    figure("f0_top_khz", table[0, CODES - 1].f0 / 1e3)
    figure("f0_bottom_khz", table[STATES - 1, 0].f0 / 1e3)
    figure("fine_over_step", min(search.fine_over_step(state) for state in range(STATES)))
    return table


def level_at(amplitudes, thd, limit_db):
    """The amplitude at which THD first rises through limit_db, interpolated
    in log amplitude between the two points around it."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    thd = np.asarray(thd, dtype=float)
    if amplitudes.size != thd.size or amplitudes.size < 2 or not np.all(np.isfinite(amplitudes)) or not np.all(np.isfinite(thd)):
        raise measure.MeasurementError("the THD sweep needs two or more finite points of amplitude and THD")
    if np.any(np.diff(amplitudes) <= 0) or amplitudes[0] <= 0:
        raise measure.MeasurementError("the amplitudes of the THD sweep must be positive and rise")
    if thd[0] >= limit_db:
        raise measure.MeasurementError(f"THD is {thd[0]:.3g} dB at the smallest amplitude, above {limit_db:g} dB already")
    above = np.nonzero(thd >= limit_db)[0]
    if above.size == 0:
        raise measure.MeasurementError(f"THD stays below {limit_db:g} dB up to {amplitudes[-1]:.4g}")
    high = above[0]
    low = high - 1
    share = (limit_db - thd[low]) / (thd[high] - thd[low])
    return float(np.exp(np.log(amplitudes[low]) + share * np.log(amplitudes[high] / amplitudes[low])))


def run_thd(macro, model, corner, path):
    """THD against amplitude on the model at the transistors' 300 kHz trim,
    the level of 1% THD, and the dynamic range over the transistors' noise."""
    trimmed = Search(macro.response).trim(TARGET)
    figure("coarse_300k", trimmed.coarse)
    figure("fine_300k", trimmed.fine)
    noise, _ = macro.noise(trimmed.coarse, trimmed.fine, 10e3, 3e6)
    figure("noise_uvrms", noise * 1e6)

    rows = []
    for peak in SWEEP_PEAKS:
        records = model.transient(trimmed.coarse, trimmed.fine, peak, TARGET, 40)
        rows.append((measure.amplitude_pp(*records["vin"], TARGET), measure.amplitude_pp(*records["vout"], TARGET),
                     measure.thd_db(*records["vout"], TARGET, cycles=10)))
        if rows[-1][2] >= ONE_PERCENT_DB:
            break
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "vin_mvpp", "thd_db"])
        for vin, _, thd in rows:
            writer.writerow([corner, f"{vin * 1e3:.6g}", f"{thd:.6g}"])
    vin, vout, thd = (np.array(column) for column in zip(*rows))
    figure("thd_100mvpp_db", float(np.interp(np.log(0.1), np.log(vin), thd)))
    level = level_at(vin, thd, ONE_PERCENT_DB)
    output = float(np.exp(np.interp(np.log(level), np.log(vin), np.log(vout))))
    figure("vin_1pct_mvpp", level * 1e3)
    figure("vout_1pct_mvpp", output * 1e3)
    figure("dynamic_range_db", 20 * math.log10(output / (2 * math.sqrt(2)) / noise))

    # the transistors at the model's 1% level, to show how far the model holds there
    records = macro.transient(trimmed.coarse, trimmed.fine, level / 2, TARGET, 40)
    transistor_thd = measure.thd_db(*records["vout"], TARGET, cycles=10)
    figure("transistor_vin_mvpp", measure.amplitude_pp(*records["vin"], TARGET) * 1e3)
    figure("transistor_thd_db", transistor_thd)
    figure("thd_gap_db", transistor_thd - ONE_PERCENT_DB)
    return rows


def run_spectrum(model, corner, path):
    """A long output spectrum at 100 mVpp and 300 kHz, at the model's own
    trim: every bin to the tenth harmonic over the last SPECTRUM_CYCLES."""
    trimmed = Search(model.response).trim(TARGET)
    figure("coarse_300k", trimmed.coarse)
    figure("fine_300k", trimmed.fine)
    records = model.transient(trimmed.coarse, trimmed.fine, SPECTRUM_PEAK, TARGET, SPECTRUM_SETTLE + SPECTRUM_CYCLES)
    time, output = records["vout"]
    figure("vin_mvpp", measure.amplitude_pp(*records["vin"], TARGET, cycles=SPECTRUM_CYCLES) * 1e3)
    bins, levels = measure.spectrum_dbc(time, output, TARGET, SPECTRUM_CYCLES)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "frequency_hz", "level_dbc"])
        for frequency, level in zip(bins, levels):
            writer.writerow([corner, f"{frequency:.6g}", f"{level:.6g}"])
    harmonics = levels[::SPECTRUM_CYCLES]
    figure("thd_db", measure.thd_db(time, output, TARGET, cycles=SPECTRUM_CYCLES))
    figure("hd2_dbc", harmonics[2])
    figure("hd3_dbc", harmonics[3])
    spur, level = measure.largest_spur_dbc(bins, levels, TARGET)
    figure("sfdr_db", -level)
    figure("sfdr_spur_khz", spur / 1e3)


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])
    except KeyError as missing:
        raise SystemExit(f"{missing.args[0]} is not set; run this bench through signoff") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wesbiq model benches")
    parser.add_argument("bench", choices=["agreement", "map", "thd", "spectrum"])
    arguments = parser.parse_args(argv)
    header, netlist, folder, vdd, corner = environment()

    sessions = []
    try:
        blocks_deck = folder / "blocks.sp"
        blocks_deck.write_text(deck_text("wesbiq model block runs", header, netlist, FIXTURE))
        blocks = Blocks(Session(blocks_deck, folder, folder / "blocks.ngspice.log"), vdd)
        sessions.append(blocks.session)

        model = ModelMacro(Session(model_deck(folder, vdd), folder, folder / "model.ngspice.log"), blocks, wire_loads())
        sessions.append(model.session)

        if arguments.bench == "map":
            run_map(model, corner, folder / "trim_map.csv")
        elif arguments.bench == "spectrum":
            run_spectrum(model, corner, folder / "spectrum.csv")
        else:
            macro_deck = folder / "macro.sp"
            macro_deck.write_text(deck_text("wesbiq macro", header, netlist, TOP, MACRO_FIXTURE))
            macro = Macro(Session(macro_deck, folder, folder / "macro.ngspice.log"))
            sessions.append(macro.session)
            if arguments.bench == "agreement":
                run_agreement(Search(macro.response, narrow=True), model)
            else:
                run_thd(macro, model, corner, folder / "thd_amplitude.csv")
            figure("ac_runs", macro.runs)
        write_parameters(blocks, folder / "model_parameters.csv")
    except (measure.MeasurementError, SimulationError, ValueError) as error:
        print(f"wesbiq model bench {arguments.bench} stopped: {error}", file=sys.stderr)
        return 1
    finally:
        for session in sessions:
            session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
