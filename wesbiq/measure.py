"""Measurements of the filter's response: f0, Q and gain from an AC sweep, THD
from a transient, and integrated output noise."""

from dataclasses import dataclass

import numpy as np


# points inside the -3 dB width; 400 points a decade put 36 there at Q = 4.8
LEAST_POINTS = 20


class MeasurementError(ValueError):
    """A response that is missing, garbled or outside the swept band."""


class OutsideBand(MeasurementError):
    """The peak or a -3 dB point of a response lies outside the swept band."""


@dataclass(frozen=True)
class Response:
    f0: float
    q: float
    gain_db: float


def _clean(name, values, length=None):
    array = np.asarray(values)
    if not (np.issubdtype(array.dtype, np.number) and not np.issubdtype(array.dtype, np.bool_)):
        raise MeasurementError(f"{name} holds {array.dtype} values, not numbers")
    if array.ndim != 1 or array.size < 5:
        raise MeasurementError(f"{name} needs a one-dimensional record of at least 5 points, got shape {array.shape}")
    if length is not None and array.size != length:
        raise MeasurementError(f"{name} has {array.size} points against {length}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def _crossing(x, y, level, start, step):
    """x where y falls through level, walking from index start by step (+1 or -1)."""
    index = start
    while 0 <= index + step < len(y):
        if y[index + step] <= level < y[index] or y[index + step] < level <= y[index]:
            fraction = (y[index] - level) / (y[index] - y[index + step])
            return x[index] + fraction * (x[index + step] - x[index])
        index += step
    raise OutsideBand("the -3 dB point lies outside the swept band")


def bandpass(frequency, response, band=None, least_points=LEAST_POINTS, floor_db=-100.0, second_peak_db=20.0):
    """f0 at the peak of |H|, Q from the -3 dB width with the sign of the phase
    slope at f0 (a falling phase is a stable pole pair, so Q is positive), and
    the gain at f0 in dB.

    band is the sweep that was asked for, which the record must cover to
    within one of its own steps. The -3 dB width must hold least_points
    points, the peak must stand above floor_db, and no second peak may rise
    from the valley before it within second_peak_db of the first."""
    frequency = _clean("frequency", frequency)
    response = _clean("response", response, frequency.size)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("the frequencies must be positive and rise")
    x = np.log(frequency)
    if band is not None:
        step = np.max(np.diff(x)) + 1e-9
        if x[0] > np.log(band[0]) + step or x[-1] < np.log(band[1]) - step:
            raise MeasurementError(f"the record runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                                   f"short of the sweep from {band[0]:.4g} to {band[1]:.4g} Hz")
    magnitude = np.abs(response)
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-300))
    peak = int(np.argmax(magnitude))
    if decibels[peak] < floor_db:
        raise MeasurementError(f"the output is dead: its peak is {decibels[peak]:.4g} dB, below {floor_db:g} dB")
    if peak in (0, frequency.size - 1):
        raise OutsideBand(f"the peak lies at the edge of the swept band ({frequency[peak]:.4g} Hz)")
    _single_peak(frequency, decibels, peak, second_peak_db)

    # parabola through the three points at the peak, in log frequency and dB
    x0, x1, x2 = x[peak - 1:peak + 2]
    y0, y1, y2 = decibels[peak - 1:peak + 2]
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denominator
    c = y1 - a * x1 * x1 - b * x1
    vertex = -b / (2 * a) if a < 0 else x1
    vertex = min(max(vertex, x0), x2)
    f0 = float(np.exp(vertex))
    gain_db = float(max(a * vertex * vertex + b * vertex + c, y1))

    level = gain_db - 10 * np.log10(2)
    lower = _crossing(x, decibels, level, peak, -1)
    upper = _crossing(x, decibels, level, peak, +1)
    inside = int(np.count_nonzero((x > lower) & (x < upper)))
    if inside < least_points:
        raise MeasurementError(f"the grid is too coarse for the Q: {inside} points inside the -3 dB width, "
                               f"at least {least_points} needed")
    width = np.exp(upper) - np.exp(lower)

    phase = np.unwrap(np.angle(response))
    slope = np.interp(vertex, x, np.gradient(phase, x))
    if slope == 0:
        raise MeasurementError("the phase is flat at f0, so the response is no bandpass")
    q = float(np.sign(-slope) * f0 / width)
    return Response(f0, q, gain_db)


def _single_peak(frequency, decibels, peak, within_db, rise_db=1.0):
    """Walking away from the peak, |H| may never climb rise_db above the lowest
    point passed while it is still within within_db of the peak."""
    for step in (-1, +1):
        lowest = decibels[peak]
        index = peak + step
        while 0 <= index < len(decibels):
            lowest = min(lowest, decibels[index])
            if decibels[index] - lowest >= rise_db and decibels[index] >= decibels[peak] - within_db:
                raise MeasurementError(f"the response has a second peak at {frequency[index]:.4g} Hz, "
                                       f"{decibels[peak] - decibels[index]:.3g} dB below the one at {frequency[peak]:.4g} Hz")
            index += step


def _window(time, signal, frequency, cycles, highest, per_period):
    """The bin frequencies and complex amplitudes of the last whole cycles of
    a uniformly resampled transient, up to the bin of harmonic highest. The
    record must hold per_period points in every period of that harmonic."""
    time = _clean("time", time)
    signal = _clean("signal", signal, time.size)
    if highest < 1:
        raise MeasurementError("a tone needs at least one harmonic")
    first = window_start(time, frequency, cycles)
    start = time[-1] - cycles / frequency
    longest = np.max(np.diff(time[first:]))
    if longest * highest * frequency * per_period > 1 + 1e-9:
        raise MeasurementError(f"harmonic {highest} is beyond the record: the record's longest step is {longest:.3g} s, "
                               f"against {1 / (highest * frequency * per_period):.3g} s for {per_period} points a period")
    points = max(64, 8 * highest) * cycles
    grid = start + np.arange(points) * (cycles / frequency) / points
    samples = np.interp(grid, time, signal)
    spectrum = (np.fft.rfft(samples) / points * 2)[:highest * cycles + 1]
    return np.arange(spectrum.size) * frequency / cycles, spectrum


def tone(time, signal, frequency, cycles, highest=10, per_period=4):
    """Complex amplitudes of the fundamental and its harmonics up to highest
    over the last whole cycles of a uniformly resampled transient; index k is
    harmonic k. The record must hold per_period points in every period of the
    highest harmonic."""
    return _window(time, signal, frequency, cycles, highest, per_period)[1][::cycles]


def spectrum_dbc(time, signal, frequency, cycles, highest=10, per_period=4):
    """Every bin from DC to harmonic highest of the last whole cycles, as bin
    frequencies and levels in dB below the fundamental. Bins between the
    harmonics are 1/cycles of the tone apart."""
    bins, spectrum = _window(time, signal, frequency, cycles, highest, per_period)
    fundamental = abs(spectrum[cycles])
    if fundamental <= 0:
        raise MeasurementError("the fundamental is zero")
    return bins, 20 * np.log10(np.maximum(np.abs(spectrum), 1e-300) / fundamental)


def largest_spur_dbc(bins, levels, frequency):
    """The highest bin other than DC and the fundamental, as frequency and dBc."""
    bins = _clean("bins", bins)
    levels = _clean("levels", levels, bins.size)
    others = np.nonzero((bins > 0) & (np.abs(bins - frequency) > 1e-6 * frequency))[0]
    if others.size == 0:
        raise MeasurementError("the spectrum holds no bin besides DC and the fundamental")
    worst = others[np.argmax(levels[others])]
    return float(bins[worst]), float(levels[worst])


def thd_db(time, signal, frequency, cycles=10, highest=10):
    """THD in dB from harmonics 2 to highest over the fundamental."""
    amplitudes = np.abs(tone(time, signal, frequency, cycles, highest))
    if amplitudes[1] <= 0:
        raise MeasurementError("the fundamental is zero")
    distortion = np.sqrt(np.sum(amplitudes[2:] ** 2))
    return float(20 * np.log10(max(distortion, 1e-300) / amplitudes[1]))


def amplitude_pp(time, signal, frequency, cycles=10):
    """Peak-to-peak amplitude of the fundamental."""
    return float(2 * abs(tone(time, signal, frequency, cycles, highest=1)[1]))


def tone_gain_db(time, output, source, frequency, cycles=10):
    """Gain in dB of output over source at the fundamental."""
    out = tone(time, output, frequency, cycles, highest=1)[1]
    into = tone(time, source, frequency, cycles, highest=1)[1]
    if abs(into) <= 0:
        raise MeasurementError("the source tone is zero")
    return float(20 * np.log10(max(abs(out), 1e-300) / abs(into)))


def integrated_noise(frequency, density, low, high):
    """RMS value from a noise density in V/sqrt(Hz), integrated from low to high."""
    frequency = _clean("frequency", frequency)
    density = _clean("density", density, frequency.size)
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasurementError("the frequencies must rise and the density must not be negative")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise MeasurementError(f"the band {low:g} to {high:g} Hz is not inside the record")
    grid = np.geomspace(low, high, 4000)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def decibels(values):
    """20 log10 of the magnitude of each value, which must be finite and not zero."""
    magnitude = np.abs(_clean("record", values))
    if np.any(magnitude == 0):
        raise MeasurementError("the record holds a zero, which has no level in dB")
    return 20 * np.log10(magnitude)


def window_start(time, frequency, cycles):
    """Index of the first sample that tone() reads for the last whole cycles,
    so a record cut there gives the same tone, THD and swing."""
    time = _clean("time", time)
    if not np.isfinite(frequency) or frequency <= 0 or cycles < 1:
        raise MeasurementError("a window needs a positive frequency and at least one cycle")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the time axis must not fall")
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise MeasurementError(f"the record holds fewer than {cycles} cycles")
    return max(int(np.searchsorted(time, start, side="right")) - 1, 0)


def harmonics_dbc(time, signal, frequency, cycles=10, highest=10):
    """Level of harmonics 1 to highest in dB below the fundamental; index 0 is
    the fundamental itself at 0 dBc."""
    amplitudes = np.abs(tone(time, signal, frequency, cycles, highest))[1:]
    if amplitudes[0] <= 0:
        raise MeasurementError("the fundamental is zero")
    return 20 * np.log10(np.maximum(amplitudes, 1e-300) / amplitudes[0])


def cycle_gains_db(time, output, source, frequency, start, per_period=16):
    """Gain in dB of output over source at the tone in each whole cycle from
    start to the end of the record, with the end time of each cycle. Each
    cycle is resampled on a uniform grid, so the record must hold per_period
    points in every period."""
    time = _clean("time", time)
    output = _clean("output", output, time.size)
    source = _clean("source", source, time.size)
    if not np.isfinite(frequency) or frequency <= 0:
        raise MeasurementError("a cycle needs a positive frequency")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the time axis must rise")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"the start {start:g} s lies outside the record")
    period = 1 / frequency
    count = int(np.floor((time[-1] - start) * frequency * (1 + 1e-9)))
    if count < 1:
        raise MeasurementError("the record holds no whole cycle after the start")
    inside = time >= start
    if np.max(np.diff(time[inside])) * per_period > period * (1 + 1e-9):
        raise MeasurementError(f"the record has fewer than {per_period} points in some period")
    points = 64
    phase = np.exp(-2j * np.pi * np.arange(points) / points)
    ends, gains = [], []
    for cycle in range(count):
        grid = start + (cycle + np.arange(points) / points) * period
        out = np.dot(np.interp(grid, time, output), phase)
        samples = np.interp(grid, time, source)
        into = np.dot(samples, phase)
        if abs(into) <= 1e-9 * points * np.max(np.abs(samples)):
            raise MeasurementError(f"the source tone is zero in the cycle ending at {grid[0] + period:g} s")
        ends.append(start + (cycle + 1) * period)
        gains.append(20 * np.log10(max(abs(out), 1e-300) / abs(into)))
    return np.array(ends), np.array(gains)


def settling_time(ends, gains_db, final_db, tolerance_db):
    """Time after which the gain of every cycle stays within tolerance_db of
    final_db, counted from the start of the first cycle. Zero if the first
    cycle is already within it, and the end of the record if the last is not."""
    ends = _clean("cycle ends", ends)
    gains_db = _clean("cycle gains", gains_db, ends.size)
    if not np.isfinite(final_db) or tolerance_db <= 0:
        raise MeasurementError("settling needs a finite final gain and a positive tolerance")
    period = ends[1] - ends[0]
    if period <= 0 or np.any(np.abs(np.diff(ends) - period) > 1e-6 * period):
        raise MeasurementError("the cycles are not one period apart")
    outside = np.nonzero(np.abs(gains_db - final_db) > tolerance_db)[0]
    first_start = ends[0] - period
    return 0.0 if outside.size == 0 else float(ends[outside[-1]] - first_start)


def node_extremes(records, supply):
    """The lowest value of any record, and the highest value of any record
    less the supply at the same instant. Each record, and the supply, is a
    pair of time and value columns on one time axis."""
    if not records:
        raise MeasurementError("no node record to take extremes of")
    supply_time = _clean("supply time", supply[0])
    supply_value = _clean("supply", supply[1], supply_time.size)
    lowest, highest = np.inf, -np.inf
    for time, value in records:
        time = _clean("time", time)
        value = _clean("node", value, time.size)
        if time.size != supply_time.size or np.any(time != supply_time):
            raise MeasurementError("a node and the supply come on different time axes")
        lowest = min(lowest, float(np.min(value)))
        highest = max(highest, float(np.max(value - supply_value)))
    return lowest, highest


def average(time, value, start, stop):
    """Time average of a record from start to stop, which must lie inside it."""
    time = _clean("time", time)
    value = _clean("record", value, time.size)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the time axis must rise")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:g} to {stop:g} s is not inside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))
