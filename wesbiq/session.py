"""One ngspice session around the whole macro, so that a trim search and the
runs after it keep one mismatch sample."""

import array
import codecs
import fcntl
import os
import platform
import re
import select
import subprocess
import termios
from pathlib import Path

import numpy as np

from . import measure

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"unknown (subckt|model)|could not find|unable to open|can't find|iteration limit reached|"
                   r"no such command|command '\w+' skipped|check your input line|undefined parameter|"
                   r"cannot compute substitute|formula\(\) error|y/n", re.I)
CONTEXT = re.compile(r"netlist line no\.|line \d+", re.I)
DONE = "@@wesbiq-done"

# The session looks at a quiet ngspice once every poll period. What it sees
# there decides a stall, so the period is no limit: a slow run is never cut.
POLL_PERIOD = 0.05

# precharge stays high this long after every code write and after power-down
PRECHARGE_HOLD = 20e-6

# system call numbers of read(2), which ngspice sits in while it waits for a line
READ_CALL = {"x86_64": 0, "aarch64": 63, "riscv64": 63}


def messages(output):
    """The lines of an output that ngspice wrote of its own, without the
    commands that it echoes and the deck's title that it repeats on every load."""
    return [row.strip() for row in output.splitlines()
            if not re.match(r"\s*(ngspice \d+ ->|source |circuit:|reset re-loads circuit)", row, re.I)]


class SimulationError(RuntimeError):
    """ngspice stopped, refused a command, or waits for input that will never
    come, so its results are worthless."""


class Session:
    """ngspice in pipe mode; every command's output goes to the log.

    Each command is followed by an echo of a numbered marker and the name of
    the current plot. ngspice answers a broken deck with a question ("Run
    Spice anyway? y/n") that takes the marker line as its answer and then
    waits. So whenever ngspice is quiet, the session looks at what it is
    doing, and if it sits reading its input with nothing left to read and the
    marker has not come, the session stops with the lines that ngspice gave."""

    def __init__(self, deck, folder, log):
        self.deck = Path(deck).resolve()
        self.folder = Path(folder)
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p"], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, cwd=self.folder, bufsize=0)
        self.decoder = codecs.getincrementaldecoder("utf-8")(errors="replace")
        self.files = 0
        self.markers = 0
        self.plot = None
        self.plots = set()
        self.failed = False
        try:
            self.watchable()
            self.command(f"source {self.deck}")
        except SimulationError:
            self.close()
            raise

    # watching ngspice

    def proc(self, name):
        try:
            return Path(f"/proc/{self.process.pid}/{name}").read_text()
        except OSError:
            return None

    def watchable(self):
        if READ_CALL.get(platform.machine()) is None or self.proc("syscall") is None:
            if self.proc("wchan") is None:
                raise SimulationError("this machine shows neither the system call nor the wait channel of "
                                      "ngspice, so a stalled session could not be told from a slow one")

    def unread_input(self):
        count = array.array("i", [0])
        fcntl.ioctl(self.process.stdin.fileno(), termios.FIONREAD, count)
        return count[0]

    def stalled(self):
        """Why ngspice will make no more output without new input, or None."""
        status = self.proc("stat")
        if status is not None and status.rsplit(")", 1)[-1].split()[0] in ("T", "t"):
            return "ngspice is stopped"
        if self.unread_input():
            return None
        call = READ_CALL.get(platform.machine())
        syscall = self.proc("syscall")
        if call is not None and syscall is not None:
            fields = syscall.split()
            waiting = len(fields) > 1 and fields[0] == str(call) and int(fields[1], 16) == 0
        else:
            channel = self.proc("wchan") or ""
            waiting = "pipe_read" in channel or "pipe_wait" in channel
        return "ngspice waits for input that will never come" if waiting else None

    def read(self):
        """The next output of ngspice and None, or no output and the reason
        why there will be none."""
        output = self.process.stdout.fileno()
        while True:
            if select.select([output], [], [], POLL_PERIOD)[0]:
                data = os.read(output, 65536)
                if not data:
                    return "", f"ngspice ended (exit {self.process.wait()})"
                return self.decoder.decode(data), None
            reason = self.stalled()
            # output written just before ngspice blocked is still in the pipe
            if reason and not select.select([output], [], [], 0)[0]:
                return "", reason

    # commands

    def command(self, line):
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice has stopped (exit {self.process.returncode})")
        self.markers += 1
        marker = re.compile(rf"^{DONE} {self.markers} (\S+)[ \t]*\r?$", re.M)
        self.log.write(f"\n>>> {line}\n")
        try:
            self.process.stdin.write(f"{line}\necho {DONE} {self.markers} $curplot\n".encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice ended before '{line}'") from None

        text = ""
        while not (found := marker.search(text)):
            chunk, reason = self.read()
            text += chunk
            if reason:
                self.log.write(text)
                self.log.flush()
                self.failed = True
                raise SimulationError(f"{reason}, during '{line}': {self.report(text)}")
        output = text[:found.start()]
        self.log.write(text)
        self.log.flush()
        self.plot = found.group(1)
        self.plots.add(self.plot)
        if any(ERROR.search(row) for row in messages(output)):
            self.failed = True
            raise SimulationError(f"ngspice, during '{line}': {self.report(output)}")
        return output

    def report(self, output):
        """The error lines of an output, with the lines that name a place in
        the deck, and the deck's own line for each undefined parameter."""
        rows = []
        for row in messages(output):
            if (ERROR.search(row) or CONTEXT.search(row)) and row not in rows:
                rows.append(row)
        for name in dict.fromkeys(re.findall(r"undefined parameter \[(\w+)\]", output, re.I)):
            rows.extend(self.deck_lines(name))
        return " / ".join(rows) if rows else "no message"

    def deck_lines(self, name, files=50):
        """Lines of the deck and the files it includes that use {name}."""
        use = re.compile(rf"\{{[^}}]*\b{re.escape(name)}\b[^}}]*\}}", re.I)
        found, queue, read = [], [self.deck], set()
        while queue and len(read) < files:
            path = queue.pop(0)
            if path in read:
                continue
            read.add(path)
            try:
                lines = path.read_text(errors="replace").splitlines()
            except OSError:
                continue
            for number, text in enumerate(lines, 1):
                words = text.split()
                if words and words[0].lower() == ".include" and len(words) > 1:
                    queue.append((path.parent / words[1].strip("'\"")).resolve())
                elif not text.lstrip().startswith("*") and use.search(text):
                    found.append(f"deck line {path.name}:{number}: {text.strip()}")
        return found

    def analysis(self, line):
        """Run an analysis, which must leave a new plot of its own kind current."""
        before = set(self.plots)
        output = self.command(line)
        kind = line.split()[0].lower()
        if self.plot in before or not self.plot.lower().startswith(kind):
            self.failed = True
            raise SimulationError(f"'{line}' made no new plot (the current plot is {self.plot})")
        return output

    def set(self, **parameters):
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value:g}" if isinstance(value, (int, float)) else f"alterparam {name}={value}")
        self.command("reset")

    def written(self, vectors, least):
        """The columns that wrdata writes for vectors of the current plot."""
        self.files += 1
        path = self.folder / f"vector{self.files}.txt"
        self.command(f"wrdata {path.name} {' '.join(vectors)}")
        name = vectors[0] if len(vectors) == 1 else f"{vectors[0]} and the rest"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise measure.MeasurementError(f"{name}: {error}") from None
        finally:
            path.unlink(missing_ok=True)
        if data.shape[0] < least:
            raise measure.MeasurementError(f"{name}: fewer than {least} points")
        return data

    def table(self, vector, least=2):
        """The scale and the values of one vector of the current plot, as columns."""
        return self.written([vector], least)

    def tables(self, vectors, least=2):
        """Several real vectors of one plot in one file, as a dictionary of
        scale and value columns."""
        data = self.written(vectors, least)
        if data.shape[1] != 2 * len(vectors):
            raise measure.MeasurementError(f"{data.shape[1]} columns for {len(vectors)} vectors")
        return {vector: data[:, 2 * index:2 * index + 2] for index, vector in enumerate(vectors)}

    def noise(self, analysis):
        """Run a noise analysis and return its output density as frequency and
        V/sqrt(Hz) columns. Our integral of the whole record must agree with
        ngspice's own total within 2%, or the spectrum is taken as garbled."""
        before = set(self.plots)
        self.analysis(analysis)
        totals = self.plot
        total = self.table("onoise_total", least=1)
        self.command("setplot previous")
        if self.plot in before or self.plot == totals or not self.plot.startswith("noise"):
            raise SimulationError(f"the noise spectrum is not the plot before {totals} (found {self.plot})")
        data = self.table("onoise_spectrum")
        whole = measure.integrated_noise(data[:, 0], data[:, 1], data[0, 0], data[-1, 0])
        if abs(whole / total[0, 1] - 1) > 0.02:
            raise measure.MeasurementError(f"integrated noise {whole:.4g} V against ngspice's {total[0, 1]:.4g} V")
        return data

    def close(self):
        if self.process.poll() is None:
            if self.failed:
                # ngspice may still sit in a question, which would take the quit as its answer
                self.process.kill()
            else:
                try:
                    self.process.stdin.write(b"quit\n")
                except BrokenPipeError:
                    pass
            try:
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


def deck_text(title, *files):
    return "\n".join([f"* {title}", *(f".include {path}" for path in files), ".end", ""])


class Macro:
    """The macro in its fixture: AC response at a code, noise and transients."""

    def __init__(self, session, low=10e3, high=3e6, points=400):
        self.session = session
        self.band = (low, high)
        self.points = points
        self.runs = 0
        self.narrow_runs = 0

    def codes(self, coarse, fine, start=None):
        start = (coarse, fine) if start is None else start
        self.session.set(coarse=coarse, fine=fine, coarse_start=start[0], fine_start=start[1])

    def record(self, coarse, fine, band=None):
        """Frequency and complex vout of one AC sweep at a code, over the full
        band or over a part of it."""
        low, high = self.band if band is None else band
        self.codes(coarse, fine)
        self.session.analysis(f"ac dec {self.points} {low:.9g} {high:.9g}")
        self.runs += 1
        self.narrow_runs += band is not None
        data = self.session.table("v(vout)")
        if data.shape[1] != 3:
            raise measure.MeasurementError(f"the AC record has {data.shape[1]} columns, not frequency, real and imaginary")
        return data[:, 0], data[:, 1] + 1j * data[:, 2]

    def response(self, coarse, fine, band=None):
        """f0, Q and gain at a code from the full band, or from the part of it
        that band covers."""
        if band is None:
            return measure.bandpass(*self.record(coarse, fine), band=self.band)
        part = (max(band[0], self.band[0]), min(band[1], self.band[1]))
        # a part too short to hold the -3 dB width would only be refused later, as a grid too coarse
        if part[1] < part[0] * 10 ** (measure.LEAST_POINTS / self.points):
            raise measure.OutsideBand(f"the band about the estimate lies outside the sweep from "
                                      f"{self.band[0]:g} to {self.band[1]:g} Hz")
        return measure.bandpass(*self.record(coarse, fine, part), band=part)

    def noise(self, coarse, fine, low, high):
        """The RMS output noise from low to high, and the spectrum it came from
        as frequency and V/sqrt(Hz) columns."""
        self.codes(coarse, fine)
        # the sweep overshoots the band a little, since a log sweep can stop short of its end
        data = self.session.noise(f"noise v(vout) vsignal dec 50 {low / 1.05:g} {high * 1.05:g}")
        return measure.integrated_noise(data[:, 0], data[:, 1], low, high), data

    def code_write(self, coarse, fine, amplitude, frequency, stop, code_at, precharge_until, start,
                   nodes=("vout", "signal")):
        """Time and value columns of each node, from the operating point at
        the start code to the code written at code_at, with precharge high
        from the start until precharge_until."""
        return self.sequence(start, [(code_at, coarse, fine)], amplitude, frequency, stop, precharge_until,
                             nodes=nodes)

    def sequence(self, start, writes, amplitude, frequency, stop, precharge_until, again=(), power_down=None,
                 tone_at=0.0, nodes=("vout", "signal"), currents=(), max_step=None):
        """Time and value columns of each node, from the operating point at
        the start code through up to three code writes given as (time,
        coarse, fine). Precharge is high from the start until
        precharge_until, or low from the start where that is None, and is
        raised again for PRECHARGE_HOLD at each time of again (two at most).
        power_down, as (from, until), holds pd high in between, from the
        operating point on where from is 0 and to the end where until lies
        beyond it, and the tone starts at tone_at. The current of each
        voltage source named in currents comes as i(name). max_step replaces
        the longest step of a hundredth of the tone's period, for a run with
        no tone to measure."""
        if len(writes) > 3 or len(again) > 2:
            raise ValueError("the fixture takes three writes and two more precharge pulses at most")
        times = [time for time, _, _ in writes] + list(again)
        if precharge_until is not None:
            times.append(precharge_until)
        if power_down is not None:
            if not 0 <= power_down[0] < power_down[1]:
                raise ValueError("power-down must end after it starts")
            times += [time for time in power_down[:1] if time != 0]
        if any(time <= 0 or time >= stop for time in times):
            raise ValueError("every event must fall inside the run")
        codes = [start] + [(coarse, fine) for _, coarse, fine in writes]
        codes += [codes[-1]] * (4 - len(codes))
        slots = [time for time, _, _ in writes] + [1.0, 1.5, 2.0][len(writes):]
        pulses = list(again) + [1.0, 1.5][len(again):]
        self.session.set(amp=amplitude, ftone=frequency, tone_at=tone_at,
                         coarse_start=codes[0][0], fine_start=codes[0][1], coarse=codes[1][0], fine=codes[1][1],
                         coarse_next=codes[2][0], fine_next=codes[2][1], coarse_last=codes[3][0], fine_last=codes[3][1],
                         tcode=slots[0], tnext=slots[1], tlast=slots[2],
                         precharge=int(precharge_until is not None),
                         tprecharge=1e-6 if precharge_until is None else precharge_until,
                         again=int(bool(again)), tagain=pulses[0],
                         tthird=pulses[1], thold=PRECHARGE_HOLD,
                         pd=int(power_down is not None),
                         pd_start=int(power_down is not None and power_down[0] == 0),
                         tpd=1.0 if power_down is None else power_down[0] or power_down[1] / 2,
                         tpd_end=2.0 if power_down is None else power_down[1])
        try:
            return self.run_transient(frequency, stop, nodes, currents, max_step)
        finally:
            if not self.session.failed:
                self.session.set(precharge=0, again=0, pd=0, pd_start=0, tone_at=0, tcode=1e-6, tnext=1, tlast=1.5,
                                 tpd=1, tpd_end=2)

    def run_transient(self, frequency, stop, nodes, currents=(), max_step=None):
        """Node records by name, and source currents as i(name). Only these
        are saved, because the extracted macro has thousands of nodes."""
        vectors = {node: f"v({node})" for node in nodes}
        vectors.update({f"i({source})": f"i({source})" for source in currents})
        self.session.command(f"save {' '.join(vectors.values())}")
        try:
            longest = 1 / frequency / 100 if max_step is None else max_step
            self.session.analysis(f"tran {1 / frequency / 200:.4g} {stop:.6g} 0 {longest:.4g}")
            tables = self.session.tables(list(vectors.values()))
        finally:
            if not self.session.failed:
                self.session.command("delete all")
        return {name: (tables[vector][:, 0], tables[vector][:, 1]) for name, vector in vectors.items()}

    def transient(self, coarse, fine, amplitude, frequency, cycles, start=None, switch_at=1e-6,
                  nodes=("vout", "vin", "signal")):
        """Time and value columns of each node, with a tone of the given peak
        amplitude at the source."""
        self.session.set(amp=amplitude, ftone=frequency, tcode=switch_at)
        self.codes(coarse, fine, start)
        return self.run_transient(frequency, cycles / frequency, nodes)
