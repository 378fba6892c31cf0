import csv
import math

import numpy as np
import pytest

from rlc_stand_in import values
from wesbiq import bench, measure
from wesbiq.trim import STATES, Search


def sine_record(amplitudes, frequency=300e3, cycles=40, per_period=200, offset=0.6):
    time = np.linspace(0, cycles / frequency, cycles * per_period + 1)
    signal = offset + sum(a * np.sin(2 * np.pi * k * frequency * time) for k, a in enumerate(amplitudes, 1))
    return time, signal


def read_csv(path):
    with open(path, newline="") as file:
        rows = list(csv.reader(file))
    return rows[0], np.array(rows[1:], dtype=float)


# measurements

def test_decibels_known_answer():
    levels = measure.decibels(np.array([0.5, 2.0, -1.0, 1j, 0.1 - 0.1j] + [1.0] * 5))
    assert levels[:5] == pytest.approx([-6.0206, 6.0206, 0.0, 0.0, -16.9897], abs=1e-4)


@pytest.mark.parametrize("bad", [0.0, np.nan, np.inf])
def test_decibels_of_a_bad_value_fails(bad):
    record = np.ones(10)
    record[3] = bad
    with pytest.raises(measure.MeasurementError):
        measure.decibels(record)


def test_harmonics_in_dbc_known_answer():
    time, signal = sine_record([0.05, 0.0005, 0.005, 0.0, 0.05 / math.sqrt(10)])
    levels = measure.harmonics_dbc(time, signal, 300e3, cycles=10, highest=10)
    assert len(levels) == 10
    assert levels[:3] == pytest.approx([0.0, -40.0, -20.0], abs=0.01)
    # linear interpolation at 40 points a period costs the fifth harmonic about 0.01 dB
    assert levels[4] == pytest.approx(-10.0, abs=0.05)
    assert levels[3] < -150 and max(levels[5:]) < -150


def test_harmonics_agree_with_thd():
    time, signal = sine_record([0.05, 0.0005, 0.001])
    levels = measure.harmonics_dbc(time, signal, 300e3)
    total = 10 * math.log10(sum(10 ** (level / 10) for level in levels[1:]))
    assert total == pytest.approx(measure.thd_db(time, signal, 300e3), abs=1e-6)


def test_harmonics_of_a_silent_record_fail():
    time = np.linspace(0, 40 / 300e3, 8001)
    with pytest.raises(measure.MeasurementError, match="fundamental is zero"):
        measure.harmonics_dbc(time, np.full_like(time, 0.6), 300e3)


def test_window_keeps_the_thd_and_nothing_less_does():
    time, signal = sine_record([0.05, 0.0003, 0.0007])
    first = measure.window_start(time, 300e3, 10)
    assert time[first] <= time[-1] - 10 / 300e3 < time[first + 1]
    whole = measure.thd_db(time, signal, 300e3, cycles=10)
    assert measure.thd_db(time[first:], signal[first:], 300e3, cycles=10) == whole
    with pytest.raises(measure.MeasurementError, match="fewer than 10 cycles"):
        measure.thd_db(time[first + 1:], signal[first + 1:], 300e3, cycles=10)


@pytest.mark.parametrize("frequency, cycles", [(300e3, 50), (float("nan"), 10), (-300e3, 10), (300e3, 0)])
def test_window_that_cannot_be_cut_fails(frequency, cycles):
    time, _ = sine_record([0.05])
    with pytest.raises(measure.MeasurementError):
        measure.window_start(time, frequency, cycles)


# the benches' records

class ToneMacro:
    """Transients of a tone with known harmonics at vout and a clean 100 mVpp at vin."""

    def transient(self, coarse, fine, amplitude, frequency, cycles, start=None):
        time, output = sine_record([0.04, 0.0004, 0.0], frequency, cycles)
        _, vin = sine_record([amplitude], frequency, cycles)
        return {"vout": (time, output), "vin": (time, vin), "signal": (time, vin)}


def flat_search():
    return Search(lambda coarse, fine: measure.Response(480e3 * 1.13 ** -coarse * 1.02 ** fine, 4.0, 0.0))


def test_thd_bench_writes_its_window(tmp_path, capsys):
    bench.run_thd(ToneMacro(), flat_search(), tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    header, data = read_csv(tmp_path / "thd.csv")
    assert header == ["time_s", "vout_v", "vin_v"]

    # ten cycles and the sample before them
    assert (data[-1, 0] - data[1, 0]) * 300e3 < 10 <= (data[-1, 0] - data[0, 0]) * 300e3
    assert measure.thd_db(data[:, 0], data[:, 1], 300e3) == pytest.approx(float(printed["thd_db"]), abs=1e-5)
    assert measure.thd_db(data[:, 0], data[:, 1], 300e3) == pytest.approx(-40.0, abs=0.01)
    assert measure.amplitude_pp(data[:, 0], data[:, 2], 300e3) == pytest.approx(0.1, rel=1e-4)
    assert measure.amplitude_pp(data[:, 0], data[:, 1], 300e3) == pytest.approx(0.08, rel=1e-4)


def test_thd_bench_refuses_vout_and_vin_on_different_times(tmp_path):
    class Skewed(ToneMacro):
        def transient(self, *arguments, **options):
            records = super().transient(*arguments, **options)
            time, vin = records["vin"]
            records["vin"] = (time * (1 + 1e-9), vin)
            return records

    with pytest.raises(measure.MeasurementError, match="different time axes"):
        bench.run_thd(Skewed(), flat_search(), tmp_path)
    assert not (tmp_path / "thd.csv").exists()


def test_record_columns_of_unequal_length_fail(tmp_path):
    with pytest.raises(measure.MeasurementError, match="differ in length"):
        bench.write_record(tmp_path / "bad.csv", {"a": [1, 2], "b": [1]})


def test_noise_bench_writes_its_spectrum(tmp_path, capsys, stand_in):
    bench.run_noise(stand_in, Search(stand_in.response), tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    header, data = read_csv(tmp_path / "noise.csv")
    assert header == ["frequency_hz", "density_v_rthz"]
    assert data[0, 0] < 10e3 and data[-1, 0] > 3e6
    total = measure.integrated_noise(data[:, 0], data[:, 1], 10e3, 3e6)
    assert total * 1e6 == pytest.approx(float(printed["vn_uvrms"]), rel=1e-6)


def test_responses_bench_writes_every_state(tmp_path, capsys, stand_in):
    bench.run_responses(stand_in, tmp_path, fine=3)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    header, data = read_csv(tmp_path / "responses.csv")
    assert header == ["state", "code", "frequency_hz", "magnitude_db"]
    assert sorted(set(data[:, 0])) == list(range(STATES)) and set(data[:, 1]) == {3}
    for state in (0, 7, 19):
        rows = data[data[:, 0] == state]
        f0 = values(state, 3)[0]
        peak = rows[np.argmax(rows[:, 3])]
        assert peak[2] == pytest.approx(f0, rel=0.003)
        assert peak[3] == pytest.approx(0.0, abs=0.01)
        assert float(printed[f"f0_state{state}_khz"]) == pytest.approx(f0 / 1e3, rel=1e-4)

        # the tank's response a decade above f0
        index = np.argmin(abs(rows[:, 2] - 10 * f0))
        frequency = rows[index, 2]
        _, _, capacitance, inductance = values(state, 3)
        s = 2j * np.pi * frequency
        tank = 1 / (s * capacitance + 1 / (s * inductance))
        assert rows[index, 3] == pytest.approx(20 * math.log10(abs(tank / (3.6e3 + tank))), abs=0.01)
