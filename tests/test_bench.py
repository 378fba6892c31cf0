import itertools
import math

import numpy as np
import pytest

from rlc_stand_in import DRIVE_OHMS, values
from wesbiq import bench, measure
from wesbiq.measure import Response
from wesbiq.trim import CODES, STATES, Search, Trim

BOLTZMANN = 1.380649e-23
SPECIFIED = dict(bench.TARGETS)


def search_with_spans(wide, narrow):
    """Fine span 1.20 over the states of wide, 1.16 over those of narrow, against a 1.13 step."""

    def measure(coarse, fine):
        span = 1.20 if coarse in wide else 1.16 if coarse in narrow else 1.18
        return Response(520e3 / span * 1.13 ** -coarse * span ** (fine / (CODES - 1)), 4.0, 0.0)

    return Search(measure)


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


@pytest.mark.parametrize("wide, narrow", [(range(0, 8), range(8, 20)), (range(8, 20), range(0, 8))])
def test_fine_over_step_takes_the_worse_trim_in_both_orders(capsys, wide, narrow):
    bench.run_trim(search_with_spans(wide, narrow), SPECIFIED)
    figures = printed(capsys)
    assert figures["fine_over_step"] == pytest.approx(math.log(1.16) / math.log(1.13), rel=1e-6)
    assert abs(figures["f0_100k_err_pct"]) < 1.5 and abs(figures["f0_300k_err_pct"]) < 1.5


@pytest.mark.parametrize("text, label, value", [("100k", "100k", 100e3), ("100000", "100k", 100e3), ("300kHz", "300k", 300e3),
                                                ("150k", "150k", 150e3), ("167.74k", "167p74k", 167.74e3),
                                                ("0.22meg", "220k", 220e3), ("2.5e5", "250k", 250e3)])
def test_target_labels(text, label, value):
    assert bench.target(text) == (label, pytest.approx(value))


@pytest.mark.parametrize("arguments", [["99k"], ["301k"], ["150"], ["abc"], ["150k", "150000"], ["nan"], ["-150k"]])
def test_bad_targets_are_refused(arguments):
    with pytest.raises(SystemExit):
        bench.main(["trim", "--targets", *arguments])


def test_a_mismatch_sample_takes_its_own_targets():
    both = [bench.target("100k"), bench.target("300k")]
    upper = [bench.target("300k")]
    assert bench.trim_targets(both, upper, "3") == upper
    assert bench.trim_targets(both, upper, "") == both
    assert bench.trim_targets(both, upper, None) == both
    assert bench.trim_targets(both, None, "3") == both


def test_sample_targets_from_the_environment_override_the_command_line():
    upper = [bench.target("300k")]
    assert bench.sample_targets_of(upper, {}) == upper
    assert bench.sample_targets_of(upper, {"WESBIQ_SAMPLE_TARGETS": "100k 300k"}) == [bench.target("100k"), bench.target("300k")]
    for bad in ["", "99k", "300k x"]:
        with pytest.raises(Exception):
            bench.sample_targets_of(upper, {"WESBIQ_SAMPLE_TARGETS": bad})


def test_bad_sample_targets_are_refused():
    with pytest.raises(SystemExit):
        bench.main(["trim", "--sample-targets", "301k"])


def test_targets_between_the_specified_ones_print_under_their_label(capsys):
    bench.run_trim(search_with_spans(range(0), range(0)), dict([bench.target("150k"), bench.target("167.74k")]))
    figures = printed(capsys)
    for label, frequency in [("150k", 150e3), ("167p74k", 167.74e3)]:
        assert figures[f"f0_{label}_khz"] == pytest.approx(frequency / 1e3, rel=0.015)
        assert {f"coarse_{label}", f"fine_{label}", f"f0_{label}_err_pct", f"q_{label}", f"gain_{label}_db"} <= set(figures)
    assert "f0_top_khz" not in figures and "fine_over_step" in figures


class ToneMacro:
    """Transients of a clean tone whose swing at vin is vin_gain times the drive."""

    def __init__(self, vin_gain):
        self.vin_gain = vin_gain
        self.drives = []
        self.cycles = []

    def transient(self, coarse, fine, amplitude, frequency, cycles, start=None):
        self.drives.append(amplitude)
        self.cycles.append(cycles)
        time = np.linspace(0, cycles / frequency, 200 * cycles + 1)
        tone = amplitude * np.sin(2 * np.pi * frequency * time)
        return {"vout": (time, 0.6 + tone), "vin": (time, 0.6 + self.vin_gain * tone), "signal": (time, 0.6 + tone)}


def test_thd_bench_prints_the_swing_at_vin(capsys):
    macro = ToneMacro(1.0)
    bench.run_thd(macro, search_with_spans(range(0), range(0)))
    figures = printed(capsys)
    assert figures["vin_mvpp"] == pytest.approx(100.0, rel=1e-3)
    assert macro.drives == [pytest.approx(0.05)]
    assert macro.cycles == [20]


@pytest.mark.parametrize("vin_gain", [0.9, 2.0])
def test_thd_bench_refuses_a_wrong_swing_at_vin(vin_gain):
    with pytest.raises(measure.MeasurementError, match="mVpp"):
        bench.run_thd(ToneMacro(vin_gain), search_with_spans(range(0), range(0)))


# the benches on the RLC stand-in for the macro (tests/rlc_stand_in.py)

@pytest.fixture
def stand_in_bench(stand_in):
    return stand_in, Search(stand_in.response, narrow=True)


def test_trim_bench_on_the_stand_in(capsys, stand_in_bench):
    macro, search = stand_in_bench
    bench.run_trim(search, SPECIFIED)
    figures = printed(capsys)

    # the stand-in's states step by less than the estimate's 1.13, so some narrow records miss their peak
    assert macro.narrow_runs > 0 and search.refused
    assert set(search.refused) <= search.whole
    for label, target in SPECIFIED.items():
        best = min(itertools.product(range(STATES), range(CODES)), key=lambda code: abs(math.log(values(*code)[0] / target)))
        assert (figures[f"coarse_{label}"], figures[f"fine_{label}"]) == best
        assert best in search.whole
        assert figures[f"f0_{label}_khz"] == pytest.approx(values(*best)[0] / 1e3, rel=1e-4)
        assert figures[f"q_{label}"] > 0 and abs(figures[f"gain_{label}_db"]) < 0.01
    assert figures["f0_top_khz"] == pytest.approx(values(0, CODES - 1)[0] / 1e3, rel=1e-4)
    assert figures["f0_bottom_khz"] == pytest.approx(values(STATES - 1, 0)[0] / 1e3, rel=1e-4)
    assert figures["f0_span"] == pytest.approx(values(0, 0)[0] / values(STATES - 1, 0)[0], rel=1e-4)


def test_thd_bench_on_the_stand_in(capsys, stand_in_bench):
    bench.run_thd(*stand_in_bench)
    figures = printed(capsys)
    assert figures["vin_mvpp"] == pytest.approx(100.0, rel=2e-3)
    assert figures["thd_db"] < -60


def test_function_bench_on_the_stand_in(capsys, stand_in_bench):
    bench.run_function(*stand_in_bench)
    assert printed(capsys)["gain_f0_db"] == pytest.approx(0.0, abs=0.05)


def test_noise_bench_on_the_stand_in(capsys, stand_in_bench):
    bench.run_noise(*stand_in_bench)
    figures = printed(capsys)

    # the 3.6 kOhm drive resistor and the fixture's 10 kOhm source through the
    # bandpass, and the 50 Ohm of vref, which the tank follows, through its complement
    _, _, capacitance, inductance = values(int(figures["coarse_300k"]), int(figures["fine_300k"]))
    frequency = np.geomspace(10e3, 3e6, 20001)
    s = 2j * np.pi * frequency
    tank = 1 / (s * capacitance + 1 / (s * inductance))
    bandpass = tank / (DRIVE_OHMS + tank)
    density = 4 * BOLTZMANN * 300.15 * ((DRIVE_OHMS + 10e3) * np.abs(bandpass) ** 2 + 50 * np.abs(1 - bandpass) ** 2)
    expected = math.sqrt(np.trapezoid(density, frequency))
    assert figures["vn_uvrms"] == pytest.approx(expected * 1e6, rel=0.01)


# The function and power-down benches against a stand-in that records what
# they ask for and answers with a tone whose gain steps onto its final value
# at a known time after the write

TONE = 300e3
STEP_DB = -3.0


def state_f0(coarse):
    """f0 of a coarse state of the recorder, 500 kHz over 1.13 a state."""
    return 500e3 / 1.13 ** coarse


class Recorder:
    """A macro whose transients record their arguments and return vout at
    STEP_DB until settle after the event, then at 0 dB, with every other node
    at a fixed level, and i(vmacro) at idd inside power-down."""

    def __init__(self, settle, idd=50e-9):
        self.settle = settle
        self.idd = idd
        self.calls = []

    def response(self, coarse, fine, band=None):
        return Response(state_f0(coarse), 4.0, 0.0)

    def records(self, frequency, stop, event, nodes, currents=(), power_down=None):
        time = np.linspace(0, stop, int(stop * frequency * 64) + 1)
        signal = 0.6 + 0.05 * np.sin(2 * np.pi * frequency * time)
        gain = np.where(time < event + self.settle, 10 ** (STEP_DB / 20), 1.0)
        levels = {"signal": signal, "vout": 0.6 + gain * (signal - 0.6), "xdut.lp": 0.6 + 0.1 * (signal - 0.6),
                  "vdd": np.full(time.size, 1.2), "iref": np.full(time.size, 1.2)}
        records = {node: (time, levels.get(node, np.full(time.size, 0.3))) for node in nodes}
        for source in currents:
            inside = (time > power_down[0]) & (time < power_down[1]) if power_down else False
            records[f"i({source})"] = (time, np.where(inside, self.idd, 30e-6))
        return records

    def code_write(self, coarse, fine, amplitude, frequency, stop, code_at, precharge_until, start,
                   nodes=("vout", "signal")):
        self.calls.append(("code_write", dict(coarse=coarse, fine=fine, code_at=code_at,
                                              precharge_until=precharge_until, start=start, frequency=frequency)))
        return self.records(frequency, stop, code_at, nodes)

    def sequence(self, start, writes, amplitude, frequency, stop, precharge_until, again=(), power_down=None,
                 tone_at=0.0, nodes=(), currents=(), max_step=None):
        self.calls.append(("sequence", dict(start=start, writes=writes, precharge_until=precharge_until,
                                            again=again, power_down=power_down, tone_at=tone_at, frequency=frequency)))
        event = writes[-1][0] if writes else power_down[1]
        return self.records(frequency, stop, event, nodes, currents, power_down)


class TrimmedAt:
    """A search whose trim lands on (5, 3) at the tone."""

    def trim(self, target):
        return Trim(5, 3, Response(TONE, 4.0, 0.0), target)


def cycles_after(settle, frequency):
    """The settling time that counting whole cycles from the write gives for a step at settle after it."""
    return math.ceil(settle * frequency) / frequency


# 31.9 us is 9.57 cycles of 300 kHz; the 2 us before the write are 0.6 of one,
# so cycles counted from t = 0 would give 36.7 us, not 33.3
SETTLE_AFTER_WRITE = 31.9e-6


def test_function_bench_writes_from_state_19_at_rest_and_holds_precharge_after_the_write(capsys):
    recorder = Recorder(SETTLE_AFTER_WRITE)
    bench.run_function(recorder, TrimmedAt())
    kind, first = recorder.calls[0]
    assert kind == "code_write"
    assert first["start"] == (STATES - 1, 0)
    assert (first["coarse"], first["fine"]) == (5, 3)
    assert first["code_at"] > 0
    assert first["precharge_until"] == pytest.approx(first["code_at"] + 20e-6, rel=1e-9)
    figures = printed(capsys)
    assert figures["settle_us"] == pytest.approx(1e6 * cycles_after(SETTLE_AFTER_WRITE, TONE), abs=0.05)
    assert figures["settle_us"] == pytest.approx(33.33, abs=0.05)
    assert figures["gain_f0_db"] == pytest.approx(0.0, abs=1e-6)


def test_writes_bench_writes_both_directions_from_precharged_state_0(capsys):
    recorder = Recorder(SETTLE_AFTER_WRITE)
    bench.run_writes(recorder)
    (kind, run), = recorder.calls
    assert kind == "sequence"
    assert run["start"] == (0, bench.WRITE_FINE)
    # 500 kHz over 1.13^13 is 102 kHz, the state nearest 100 kHz
    assert [code for _, *code in run["writes"]] == [[STATES - 1, 4], [0, 4], [13, 4]]
    times = [time for time, *_ in run["writes"]]
    assert times == sorted(times) and times[0] > 0
    assert run["precharge_until"] == pytest.approx(times[0] + 20e-6, rel=1e-9)
    assert list(run["again"]) == times[1:]
    assert run["frequency"] == pytest.approx(state_f0(13))
    figures = printed(capsys)
    assert figures["coarse_up"] == 13
    assert figures["settle_up_us"] == pytest.approx(1e6 * cycles_after(SETTLE_AFTER_WRITE, state_f0(13)), abs=0.05)
    # vout swings 50 mV peak about vref and the lowpass node 5 mV, on a 1.2 V supply
    assert figures["node_low_v"] == pytest.approx(0.55, abs=1e-3)
    assert figures["node_over_vdd_v"] == pytest.approx(0.65 - 1.2, abs=1e-3)
    assert figures["plate_max_v"] == pytest.approx(0.3)


def test_powerdown_bench_enters_from_operation_and_exits_with_precharge(capsys):
    recorder = Recorder(SETTLE_AFTER_WRITE, idd=73e-9)
    bench.run_powerdown(recorder)
    (kind, run), (_, held) = recorder.calls
    assert kind == "sequence" and run["writes"] == [] and held["writes"] == []
    # 500 kHz over 1.13^4 is 307 kHz, the state nearest 300 kHz
    assert run["start"] == held["start"] == (4, bench.PD_FINE)
    assert run["frequency"] == pytest.approx(state_f0(4))
    start, end = run["power_down"]
    assert 0 < run["precharge_until"] < start < end
    assert list(run["again"]) == [end] and run["tone_at"] == end
    # the current is read late in a power-down that lasts to the end of its run, with precharge low
    assert held["precharge_until"] is None and held["again"] == ()
    assert held["power_down"][1] > bench.PD_HOLD
    assert all(window[1] <= bench.PD_HOLD for window in bench.IDD_WINDOWS.values())
    figures = printed(capsys)
    assert figures["idd_na"] == pytest.approx(73.0, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(1e6 * cycles_after(SETTLE_AFTER_WRITE, state_f0(4)), abs=0.05)
    assert figures["node_low_v"] == pytest.approx(0.55, abs=1e-3)


@pytest.mark.parametrize("idd", [20e-9, 900e-9])
def test_powerdown_current_follows_the_macro(capsys, idd):
    bench.run_powerdown(Recorder(SETTLE_AFTER_WRITE, idd=idd))
    assert printed(capsys)["idd_na"] == pytest.approx(idd * 1e9, rel=1e-3)


@pytest.mark.parametrize("frequency, state", [(300e3, 4), (500e3 / 1.13 ** 12.4, 12), (600e3, 0), (10e3, STATES - 1)])
def test_state_near_a_frequency_by_the_nominal_step(frequency, state):
    chosen, response = bench.state_near(Recorder(0), frequency, 4)
    assert chosen == state and response.f0 == pytest.approx(state_f0(state))


def test_powerdown_bench_on_the_stand_in(capsys, stand_in):
    bench.run_powerdown(stand_in)
    figures = printed(capsys)
    # the RLC stand-in draws nothing from vdd, ignores pd and sinks iref into
    # 10 kOhm, with the reference's 20 MOhm to the supply beside the 5 uA
    assert abs(figures["idd_na"]) < 5 and figures["settle_us"] < 100
    assert figures["iref_v"] == pytest.approx((5e-6 + 1.2 / 20e6) / (1 / 10e3 + 1 / 20e6), rel=1e-3)


def test_writes_bench_on_the_stand_in(capsys, stand_in):
    bench.run_writes(stand_in)
    figures = printed(capsys)
    # the tank settles within a few cycles, and its plates sit at half the precharge pin
    assert 0 < figures["settle_up_us"] < 100
    assert figures["plate_max_v"] == pytest.approx(0.6, rel=1e-3)
    assert figures["node_over_vdd_v"] < 0 < figures["node_low_v"]
