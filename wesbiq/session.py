"""One ngspice session around the whole macro, so that a trim search and the
runs after it keep one mismatch sample."""

import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"unknown (subckt|model)|could not find|unable to open|can't find|iteration limit reached", re.I)
DONE = "@@wesbiq-done"


class SimulationError(RuntimeError):
    """ngspice stopped, or printed an error, so its results are worthless."""


class Session:
    """ngspice in pipe mode; every command's output goes to the log."""

    def __init__(self, deck, folder, log):
        self.folder = Path(folder)
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p"], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, cwd=self.folder, bufsize=1)
        self.files = 0
        try:
            self.command(f"source {Path(deck).resolve()}")
        except SimulationError:
            self.close()
            raise

    def command(self, line):
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice has stopped (exit {self.process.returncode})")
        self.log.write(f"\n>>> {line}\n")
        self.process.stdin.write(f"{line}\necho {DONE}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                raise SimulationError(f"ngspice ended during '{line}'")
            if text.strip() == DONE:
                break
            lines.append(text)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        if bad := [row.strip() for row in lines if ERROR.search(row)]:
            raise SimulationError(f"ngspice, during '{line}': {bad[0]}")
        return output

    def set(self, **parameters):
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value:g}" if isinstance(value, (int, float)) else f"alterparam {name}={value}")
        self.command("reset")

    def table(self, vector, least=2):
        """The scale and the values of one vector of the current plot, as columns."""
        self.files += 1
        path = self.folder / f"vector{self.files}.txt"
        self.command(f"wrdata {path.name} {vector}")
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise measure.MeasurementError(f"{vector}: {error}") from None
        finally:
            path.unlink(missing_ok=True)
        if data.shape[0] < least:
            raise measure.MeasurementError(f"{vector} has fewer than {least} points")
        return data

    def noise(self, analysis):
        """Run a noise analysis and return its output density as frequency and
        V/sqrt(Hz) columns. Our integral of the whole record must agree with
        ngspice's own total within 2%, or the spectrum is taken as garbled."""
        self.command(analysis)
        total = self.table("onoise_total", least=1)
        self.command("setplot previous")
        data = self.table("onoise_spectrum")
        whole = measure.integrated_noise(data[:, 0], data[:, 1], data[0, 0], data[-1, 0])
        if abs(whole / total[0, 1] - 1) > 0.02:
            raise measure.MeasurementError(f"integrated noise {whole:.4g} V against ngspice's {total[0, 1]:.4g} V")
        return data

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()


def deck_text(header, netlist, root, title="wesbiq bench"):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}",
                      f".include {Path(root, 'cells/wesbiq.spice')}", f".include {Path(root, 'benches/include/fixture.sp')}",
                      ".end", ""])


class Macro:
    """The macro in its fixture: AC response at a code, noise and transients."""

    def __init__(self, session, low=10e3, high=3e6, points=400):
        self.session = session
        self.sweep = f"ac dec {points} {low:g} {high:g}"
        self.runs = 0

    def codes(self, coarse, fine, start=None):
        start = (coarse, fine) if start is None else start
        self.session.set(coarse=coarse, fine=fine, coarse_start=start[0], fine_start=start[1])

    def response(self, coarse, fine):
        self.codes(coarse, fine)
        self.session.command(self.sweep)
        self.runs += 1
        data = self.session.table("v(vout)")
        if data.shape[1] != 3:
            raise measure.MeasurementError(f"the AC record has {data.shape[1]} columns, not frequency, real and imaginary")
        return measure.bandpass(data[:, 0], data[:, 1] + 1j * data[:, 2])

    def noise(self, coarse, fine, low, high):
        self.codes(coarse, fine)
        # the sweep overshoots the band a little, since a log sweep can stop short of its end
        data = self.session.noise(f"noise v(vout) vsignal dec 50 {low / 1.05:g} {high * 1.05:g}")
        return measure.integrated_noise(data[:, 0], data[:, 1], low, high)

    def transient(self, coarse, fine, amplitude, frequency, cycles, start=None, switch_at=1e-6):
        self.session.set(amp=amplitude, ftone=frequency, tcode=switch_at)
        self.codes(coarse, fine, start)
        stop = cycles / frequency
        self.session.command(f"tran {1 / frequency / 200:.4g} {stop:.6g} 0 {1 / frequency / 100:.4g}")
        output = self.session.table("v(vout)")
        source = self.session.table("v(signal)")
        if output.shape[1] != 2 or source.shape[1] != 2:
            raise measure.MeasurementError("a transient record needs time and one value")
        return output[:, 0], output[:, 1], source[:, 0], source[:, 1]
