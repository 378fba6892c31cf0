import math

import numpy as np
import pytest

from wesbiq import measure


def biquad(frequency, f0, q, gain=1.0):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


FREQUENCY = np.geomspace(10e3, 3e6, 1000)


def test_bandpass_known_answer():
    result = measure.bandpass(FREQUENCY, biquad(FREQUENCY, 123.4e3, 4.0))
    assert result.f0 == pytest.approx(123.4e3, rel=1e-3)
    assert result.q == pytest.approx(4.0, rel=5e-3)
    assert result.gain_db == pytest.approx(0.0, abs=0.01)


def test_bandpass_gain_and_low_q():
    result = measure.bandpass(FREQUENCY, biquad(FREQUENCY, 300e3, 2.0, gain=0.5))
    assert result.gain_db == pytest.approx(-6.0206, abs=0.01)
    assert result.q == pytest.approx(2.0, rel=5e-3)
    assert result.f0 == pytest.approx(300e3, rel=1e-3)


def test_unstable_pole_pair_reads_negative_q():
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * 200e3
    response = (w0 / 4) * s / (s * s - (w0 / 4) * s + w0 * w0)
    result = measure.bandpass(FREQUENCY, response)
    assert result.q == pytest.approx(-4.0, rel=5e-3)
    assert result.f0 == pytest.approx(200e3, rel=1e-3)


@pytest.mark.parametrize("f0", [5e3, 4e6])
def test_peak_outside_band_fails(f0):
    with pytest.raises(measure.MeasurementError):
        measure.bandpass(FREQUENCY, biquad(FREQUENCY, f0, 4.0))


def test_corner_of_band_fails_on_missing_3db_point():
    frequency = np.geomspace(95e3, 3e6, 500)
    with pytest.raises(measure.MeasurementError, match="-3 dB"):
        measure.bandpass(frequency, biquad(frequency, 100e3, 4.0))


@pytest.mark.parametrize("damage", ["nan", "short", "length", "falling", "zero", "text"])
def test_garbled_response_fails(damage):
    frequency, response = FREQUENCY.copy(), biquad(FREQUENCY, 100e3, 4.0)
    if damage == "nan":
        response[400] = np.nan
    elif damage == "short":
        frequency, response = frequency[:3], response[:3]
    elif damage == "length":
        response = response[:-1]
    elif damage == "falling":
        frequency = frequency[::-1]
    elif damage == "text":
        frequency = np.array([f"{value:g}" for value in frequency])
    else:
        response = np.zeros_like(response)
    with pytest.raises(measure.MeasurementError):
        measure.bandpass(frequency, response)


def sine_record(amplitudes, frequency=300e3, cycles=30, points=12000, offset=0.6):
    time = np.linspace(0, cycles / frequency, points)
    signal = offset + sum(a * np.sin(2 * np.pi * k * frequency * time) for k, a in enumerate(amplitudes, 1))
    return time, signal


def test_thd_known_answer():
    time, signal = sine_record([0.05, 0.0, 0.0005])
    assert measure.thd_db(time, signal, 300e3) == pytest.approx(-40.0, abs=0.05)
    time, signal = sine_record([0.05, 0.0005, 0.0005])
    assert measure.thd_db(time, signal, 300e3) == pytest.approx(-36.99, abs=0.05)


def test_thd_of_a_clean_tone_is_low():
    time, signal = sine_record([0.05])
    assert measure.thd_db(time, signal, 300e3) < -80


def test_tone_gain_in_both_orders():
    time, source = sine_record([0.05])
    _, output = sine_record([0.1])
    assert measure.tone_gain_db(time, output, source, 300e3) == pytest.approx(6.0206, abs=0.01)
    assert measure.tone_gain_db(time, source, output, 300e3) == pytest.approx(-6.0206, abs=0.01)


def test_tone_needs_enough_cycles():
    time, signal = sine_record([0.05], cycles=5)
    with pytest.raises(measure.MeasurementError):
        measure.thd_db(time, signal, 300e3, cycles=10)


def test_tone_of_garbled_record_fails():
    time, signal = sine_record([0.05])
    signal[100] = np.inf
    with pytest.raises(measure.MeasurementError):
        measure.thd_db(time, signal, 300e3)


def test_integrated_noise_known_answer():
    frequency = np.geomspace(1e3, 10e6, 300)
    density = np.full_like(frequency, 10e-9)
    assert measure.integrated_noise(frequency, density, 10e3, 3e6) == pytest.approx(10e-9 * math.sqrt(2.99e6), rel=1e-3)
    # 1/f density: v^2 = K ln(high/low)
    flicker = 1e-6 / np.sqrt(frequency)
    assert measure.integrated_noise(frequency, flicker, 10e3, 3e6) == pytest.approx(1e-6 * math.sqrt(math.log(300)), rel=2e-3)


@pytest.mark.parametrize("band", [(5e3, 3e6), (10e3, 20e6), (3e6, 10e3)])
def test_integrated_noise_band_outside_record_fails(band):
    frequency = np.geomspace(10e3, 3e6, 100)
    with pytest.raises(measure.MeasurementError):
        measure.integrated_noise(frequency, np.full_like(frequency, 1e-8), *band)


def test_integrated_noise_negative_density_fails():
    frequency = np.geomspace(10e3, 3e6, 100)
    density = np.full_like(frequency, 1e-8)
    density[5] = -1e-8
    with pytest.raises(measure.MeasurementError):
        measure.integrated_noise(frequency, density, 10e3, 3e6)


@pytest.mark.parametrize("first, second", [(1.0, 0.9), (0.9, 1.0)])
def test_two_peaks_fail_in_both_orders(first, second):
    response = biquad(FREQUENCY, 100e3, 4.0, first) + biquad(FREQUENCY, 300e3, 4.0, second)
    with pytest.raises(measure.MeasurementError, match="second peak"):
        measure.bandpass(FREQUENCY, response)


def test_small_bump_far_below_the_peak_passes():
    response = biquad(FREQUENCY, 100e3, 4.0) + biquad(FREQUENCY, 2e6, 20.0, 0.01)
    assert measure.bandpass(FREQUENCY, response).f0 == pytest.approx(100e3, rel=1e-3)


@pytest.mark.parametrize("stop", [150e3, 2.9e6])
def test_record_short_of_its_sweep_fails(stop):
    frequency = FREQUENCY[FREQUENCY <= stop]
    with pytest.raises(measure.MeasurementError, match="short of the sweep"):
        measure.bandpass(frequency, biquad(frequency, 100e3, 4.0), band=(10e3, 3e6))


def test_record_short_of_its_sweep_start_fails():
    frequency = FREQUENCY[FREQUENCY >= 11e3]
    with pytest.raises(measure.MeasurementError, match="short of the sweep"):
        measure.bandpass(frequency, biquad(frequency, 100e3, 4.0), band=(10e3, 3e6))


def test_sweep_that_stops_within_one_step_passes():
    # ngspice's 400 points a decade from 10 kHz end at 2.985 MHz
    frequency = 10e3 * 10 ** (np.arange(991) / 400)
    result = measure.bandpass(frequency, biquad(frequency, 300e3, 4.0), band=(10e3, 3e6))
    assert result.f0 == pytest.approx(300e3, rel=1e-4)


# ngspice's full sweep, whose 991 points end on 3 MHz, and a narrow one about
# 300 kHz at 400 points a decade, as ngspice steps a band under a decade
FULL_GRID = 10e3 * 300 ** (np.arange(991) / 990)
NARROW_GRID = 200e3 * 10 ** (np.arange(141) / 400)
NARROW_BAND = (200e3, 450e3)


@pytest.mark.parametrize("f0", [150e3, 600e3])
def test_narrow_record_with_the_peak_outside_is_refused(f0):
    with pytest.raises(measure.OutsideBand, match="edge"):
        measure.bandpass(NARROW_GRID, biquad(NARROW_GRID, f0, 4.0), band=NARROW_BAND)


@pytest.mark.parametrize("f0", [210e3, 420e3])
def test_narrow_record_with_a_3db_point_outside_is_refused(f0):
    with pytest.raises(measure.OutsideBand, match="-3 dB"):
        measure.bandpass(NARROW_GRID, biquad(NARROW_GRID, f0, 4.0), band=NARROW_BAND)


@pytest.mark.parametrize("keep", [slice(0, -40), slice(40, None)])
def test_narrow_record_short_of_its_band_is_no_refusal_for_a_wider_sweep(keep):
    # a cut record stops the search, where a peak outside only asks for the full band
    frequency = NARROW_GRID[keep]
    with pytest.raises(measure.MeasurementError, match="short of the sweep") as error:
        measure.bandpass(frequency, biquad(frequency, 300e3, 4.0), band=NARROW_BAND)
    assert not isinstance(error.value, measure.OutsideBand)


@pytest.mark.parametrize("f0, q", [(300e3, 4.0), (265e3, 3.2), (340e3, 4.8)])
def test_narrow_record_gives_the_full_figures(f0, q):
    full = measure.bandpass(FULL_GRID, biquad(FULL_GRID, f0, q), band=(10e3, 3e6))
    narrow = measure.bandpass(NARROW_GRID, biquad(NARROW_GRID, f0, q), band=NARROW_BAND)
    assert narrow.f0 == pytest.approx(full.f0, rel=1e-5)
    assert narrow.q == pytest.approx(full.q, rel=2e-5)
    assert narrow.gain_db == pytest.approx(full.gain_db, abs=1e-4)


@pytest.mark.parametrize("per_decade, q", [(60, 4.0), (400, 12.0)])
def test_grid_too_coarse_for_the_q_fails(per_decade, q):
    frequency = np.geomspace(10e3, 3e6, int(per_decade * np.log10(300)) + 1)
    with pytest.raises(measure.MeasurementError, match="too coarse"):
        measure.bandpass(frequency, biquad(frequency, 150e3, q))


def test_grid_at_the_least_points_is_accurate():
    # 190 points a decade put about 20 points inside the -3 dB width at Q = 4
    frequency = np.geomspace(10e3, 3e6, int(190 * np.log10(300)) + 1)
    result = measure.bandpass(frequency, biquad(frequency, 150e3, 4.0))
    assert result.q == pytest.approx(4.0, rel=1e-3)
    assert result.f0 == pytest.approx(150e3, rel=1e-4)
    assert result.gain_db == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("gain", [1e-300, 1e-6])
def test_dead_output_fails(gain):
    with pytest.raises(measure.MeasurementError, match="dead"):
        measure.bandpass(FREQUENCY, biquad(FREQUENCY, 100e3, 4.0, gain))


def test_quiet_output_above_the_floor_passes():
    result = measure.bandpass(FREQUENCY, biquad(FREQUENCY, 100e3, 4.0, 1e-4))
    assert result.gain_db == pytest.approx(-80.0, abs=0.01)


def harmonic(k, amplitude=0.0005):
    return [0.05] + [0.0] * (k - 2) + [amplitude]


def test_thd_counts_harmonics_2_to_10():
    time, signal = sine_record(harmonic(10), points=40000)
    assert measure.thd_db(time, signal, 300e3) == pytest.approx(-40.0, abs=0.05)
    time, signal = sine_record(harmonic(2), points=40000)
    assert measure.thd_db(time, signal, 300e3) == pytest.approx(-40.0, abs=0.05)


def test_thd_leaves_harmonic_11_out():
    time, signal = sine_record(harmonic(11), points=40000)
    assert measure.thd_db(time, signal, 300e3) < -80


def test_harmonic_beyond_the_record_fails():
    # 100 points a period hold harmonic 25 at 4 points a period, and not harmonic 26
    time, signal = sine_record([0.05], cycles=30, points=3001)
    assert len(measure.tone(time, signal, 300e3, 10, highest=25)) == 26
    with pytest.raises(measure.MeasurementError, match="beyond the record"):
        measure.tone(time, signal, 300e3, 10, highest=26)


def test_amplitude_known_answer():
    time, signal = sine_record([0.05, 0.01])
    assert measure.amplitude_pp(time, signal, 300e3) == pytest.approx(0.1, rel=1e-3)
    time, signal = sine_record([0.1])
    assert measure.amplitude_pp(time, signal, 300e3) == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("frequency", [float("nan"), 0.0, -300e3])
def test_tone_at_no_frequency_fails(frequency):
    time, signal = sine_record([0.05])
    with pytest.raises(measure.MeasurementError):
        measure.thd_db(time, signal, frequency)


def record_with_spur(harmonic_level, spur_level, frequency=300e3, cycles=40, points=40000):
    """A tone with its second harmonic and a tone at 1.5 f, each at a level in dBc."""
    time = np.linspace(0, cycles / frequency, points)
    signal = 0.6 + 0.05 * (np.sin(2 * np.pi * frequency * time) + 10 ** (harmonic_level / 20) * np.sin(4 * np.pi * frequency * time)
                           + 10 ** (spur_level / 20) * np.sin(3 * np.pi * frequency * time))
    return time, signal


def test_spectrum_bins_and_levels():
    time, signal = record_with_spur(-40, -60)
    bins, levels = measure.spectrum_dbc(time, signal, 300e3, 32)
    assert bins[1] == pytest.approx(300e3 / 32)
    assert bins[-1] == pytest.approx(3e6)
    assert levels[32] == pytest.approx(0.0, abs=1e-9)
    assert levels[64] == pytest.approx(-40, abs=0.05)
    assert levels[48] == pytest.approx(-60, abs=0.05)


@pytest.mark.parametrize("harmonic, spur, where, level", [(-40, -60, 600e3, -40), (-60, -40, 450e3, -40)])
def test_largest_spur_in_both_orders(harmonic, spur, where, level):
    time, signal = record_with_spur(harmonic, spur)
    bins, levels = measure.spectrum_dbc(time, signal, 300e3, 32)
    found, found_level = measure.largest_spur_dbc(bins, levels, 300e3)
    assert found == pytest.approx(where)
    assert found_level == pytest.approx(level, abs=0.05)


def test_spectrum_of_a_garbled_or_short_record_fails():
    time, signal = record_with_spur(-40, -60)
    signal[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.spectrum_dbc(time, signal, 300e3, 32)
    with pytest.raises(measure.MeasurementError):
        measure.spectrum_dbc(time[:1000], signal[:1000], 300e3, 32)


def test_largest_spur_needs_other_bins():
    with pytest.raises(measure.MeasurementError):
        measure.largest_spur_dbc([0.0, 300e3], [-10.0, 0.0], 300e3)


# settling of the tone gain, on a tone whose envelope settles with a known law
def settling_record(tau, step, frequency=300e3, stop=150e-6, start=2e-6, phase=0.3):
    time = np.arange(0, stop, 1 / frequency / 100)
    source = 0.6 + 0.05 * np.sin(2 * np.pi * frequency * time)
    envelope = np.where(time < start, 0.0, 1 + step * np.exp(-(time - start) / tau))
    output = 0.6 + 0.05 * envelope * np.sin(2 * np.pi * frequency * time + phase)
    return time, output, source


def test_cycle_gains_follow_the_envelope():
    time, output, source = settling_record(10e-6, -0.5)
    ends, gains = measure.cycle_gains_db(time, output, source, 300e3, 2e-6)
    assert ends[0] == pytest.approx(2e-6 + 1 / 300e3)
    assert np.diff(ends) == pytest.approx(np.full(ends.size - 1, 1 / 300e3))
    assert gains[-1] == pytest.approx(0.0, abs=0.01)
    # the first cycle reads about the envelope in its middle, 1 - 0.5 exp(-0.5 T / tau)
    expected = 20 * math.log10(1 - 0.5 * math.exp(-0.5 / 300e3 / 10e-6))
    assert gains[0] == pytest.approx(expected, abs=0.3)
    assert gains[5] == pytest.approx(20 * math.log10(1 - 0.5 * math.exp(-5.5 / 300e3 / 10e-6)), abs=0.1)


@pytest.mark.parametrize("step", [-0.5, 0.5])
def test_settling_time_known_answer(step):
    # within 0.2 dB once |step| exp(-t / tau) is below 10^(0.01) - 1 or 1 - 10^(-0.01)
    tau = 10e-6
    time, output, source = settling_record(tau, step)
    ends, gains = measure.cycle_gains_db(time, output, source, 300e3, 2e-6)
    settle = measure.settling_time(ends, gains, 0.0, 0.2)
    bound = 1 - 10 ** (-0.01) if step < 0 else 10 ** 0.01 - 1
    expected = tau * math.log(abs(step) / bound)
    assert expected - 1 / 300e3 < settle <= expected + 2 / 300e3


def settle_of(tau, step=-0.5, final_db=0.0):
    return measure.settling_time(*measure.cycle_gains_db(*settling_record(tau, step), 300e3, 2e-6), final_db, 0.2)


def test_settling_time_scales_with_the_time_constant():
    assert settle_of(10e-6) / settle_of(5e-6) == pytest.approx(2.0, rel=0.15)


def test_settled_from_the_first_cycle_reads_zero():
    assert settle_of(10e-6, step=0.0) == 0.0


@pytest.mark.parametrize("final_db", [0.5, -0.5])
def test_a_gain_short_of_the_final_value_reads_the_whole_record(final_db):
    # the record ends 0.5 dB from the final gain, as a creep from plates left at 0 V would
    time, output, source = settling_record(10e-6, -0.5)
    ends, gains = measure.cycle_gains_db(time, output, source, 300e3, 2e-6)
    assert measure.settling_time(ends, gains, final_db, 0.2) == pytest.approx(ends[-1] - 2e-6)


def test_a_late_excursion_sets_the_settling_time():
    ends = np.arange(1, 41) / 300e3
    gains = np.zeros(40)
    gains[5] = -1.0
    gains[20] = 0.3
    assert measure.settling_time(ends, gains, 0.0, 0.2) == pytest.approx(21 / 300e3)
    gains[20] = 0.1
    assert measure.settling_time(ends, gains, 0.0, 0.2) == pytest.approx(6 / 300e3)


def test_settling_refuses_bad_records():
    time, output, source = settling_record(10e-6, -0.5)
    ends, gains = measure.cycle_gains_db(time, output, source, 300e3, 2e-6)
    garbled = gains.copy()
    garbled[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(ends, garbled, 0.0, 0.2)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(ends, gains, float("nan"), 0.2)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(ends[np.r_[0:5, 6:ends.size]], gains[np.r_[0:5, 6:ends.size]], 0.0, 0.2)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_gains_db(time, output, source, 300e3, time[-1] + 1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_gains_db(time[::10], output[::10], source[::10], 300e3, 2e-6)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_gains_db(time, output[:-1], source, 300e3, 2e-6)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_gains_db(time, output, np.full(time.size, 0.6), 300e3, 2e-6)


# node extremes and averages

def node(values, start=0.0):
    time = np.linspace(start, 1e-6, len(values))
    return time, np.asarray(values, dtype=float)


@pytest.mark.parametrize("order", [0, 1])
def test_node_extremes_take_the_worst_record_in_either_order(order):
    supply = node([1.2, 1.2, 1.1, 1.2, 1.2])
    low = node([0.6, 0.2, 0.6, 0.6, 0.6])
    high = node([0.6, 0.6, 1.15, 0.7, 0.6])
    records = [low, high] if order == 0 else [high, low]
    lowest, over = measure.node_extremes(records, supply)
    assert lowest == pytest.approx(0.2)
    # 1.15 V against the supply's 1.1 V at the same instant, not against 1.2 V
    assert over == pytest.approx(0.05)


def test_node_extremes_keep_the_sign_of_an_undershoot():
    lowest, over = measure.node_extremes([node([0.6, -0.08, 0.6, 0.6, 0.6])], node([1.08] * 5))
    assert lowest == pytest.approx(-0.08) and over == pytest.approx(-0.48)


@pytest.mark.parametrize("records, supply", [
    ([], node([1.2] * 5)),
    ([node([0.6, np.nan, 0.6, 0.6, 0.6])], node([1.2] * 5)),
    ([node([0.6] * 5, start=1e-9)], node([1.2] * 5)),
    ([node([0.6] * 6)], node([1.2] * 5)),
])
def test_node_extremes_refuse_missing_or_garbled_records(records, supply):
    with pytest.raises(measure.MeasurementError):
        measure.node_extremes(records, supply)


def test_average_of_a_ramp_over_a_window():
    time = np.linspace(0, 10e-6, 101)
    assert measure.average(time, 2 * time, 2e-6, 6e-6) == pytest.approx(8e-6, rel=1e-9)
    # a window between samples is interpolated, not rounded to them
    assert measure.average(time, 2 * time, 2.05e-6, 6.05e-6) == pytest.approx(8.1e-6, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-6, 5e-6), (5e-6, 11e-6), (5e-6, 5e-6), (6e-6, 5e-6)])
def test_average_refuses_a_window_outside_the_record(start, stop):
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasurementError):
        measure.average(time, time, start, stop)


def test_average_refuses_a_garbled_record():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasurementError):
        measure.average(time, np.where(time > 5e-6, np.inf, 0), 1e-6, 9e-6)
    with pytest.raises(measure.MeasurementError):
        measure.average(time[::-1], time, 1e-6, 9e-6)
