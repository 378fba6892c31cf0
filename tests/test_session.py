import math
import re
from pathlib import Path

import numpy as np
import pytest

from wesbiq import measure, session
from rlc_stand_in import values
from wesbiq.session import Session, SimulationError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


@pytest.fixture
def rlc(tmp_path):
    bench = Session(CASES / "rlc_bandpass.sp", tmp_path, tmp_path / "ngspice.log")
    yield bench
    bench.close()


def sweep(bench):
    bench.analysis("ac dec 400 10k 3meg")
    data = bench.table("v(vout)")
    return measure.bandpass(data[:, 0], data[:, 1] + 1j * data[:, 2])


def test_rlc_known_answer(rlc):
    result = sweep(rlc)
    assert result.f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-3 * 1e-9)), rel=2e-3)
    assert result.q == pytest.approx(4.0, rel=1e-2)
    assert result.gain_db == pytest.approx(0.0, abs=0.02)


def test_alterparam_and_reset_reach_the_circuit(rlc):
    rlc.set(rval="8k")
    assert sweep(rlc).q == pytest.approx(8.0, rel=1e-2)
    rlc.set(rval="2k")
    assert sweep(rlc).q == pytest.approx(2.0, rel=1e-2)


def test_missing_vector_fails(rlc):
    rlc.analysis("ac dec 10 10k 1meg")
    with pytest.raises((SimulationError, measure.MeasurementError)):
        rlc.table("v(nowhere)")


def test_broken_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        bench = Session(CASES / "broken_deck.sp", tmp_path, tmp_path / "ngspice.log")
        bench.command("ac dec 10 10k 1meg")


def test_undefined_parameter_fails_with_the_deck_line(tmp_path):
    # ngspice asks "Run Spice anyway? y/n" here and takes the next line as the answer
    with pytest.raises(SimulationError, match=re.escape("undefined_parameter.sp:3: rsource signal vout {rmissing}")) as error:
        Session(CASES / "undefined_parameter.sp", tmp_path, tmp_path / "ngspice.log")
    assert "waits for input" in str(error.value) and "Undefined parameter [rmissing]" in str(error.value)


def test_parameter_that_breaks_the_deck_on_reset_fails(rlc):
    with pytest.raises(SimulationError, match=re.escape("rlc_bandpass.sp:4: rsource signal vout {rval}")):
        rlc.set(rval="nothing")


@pytest.mark.parametrize("line", ["acc dec 10 10k 1meg", "alterparam nothing=3", "ac dec 10 10k"])
def test_refused_command_fails(rlc, line):
    with pytest.raises(SimulationError):
        rlc.command(line)


def test_analysis_that_makes_no_plot_fails(rlc, monkeypatch):
    sweep(rlc)
    # with ngspice's message not read, the plot check alone must catch the refusal
    monkeypatch.setattr(session, "ERROR", re.compile(r"(?!)"))
    with pytest.raises(SimulationError, match="made no new plot"):
        rlc.analysis("acc dec 10 10k 1meg")


@pytest.mark.parametrize("first, refused", [("ac dec 10 10k 1meg", "ac xyz 10 10k 1meg"),
                                             ("tran 1u 10u", "tran 1u")])
def test_refused_analysis_of_the_same_kind_fails(rlc, monkeypatch, first, refused):
    # ngspice aborts these and keeps the previous plot, whose kind matches the line
    rlc.analysis(first)
    kept = rlc.plot
    monkeypatch.setattr(session, "ERROR", re.compile(r"(?!)"))
    with pytest.raises(SimulationError, match="made no new plot"):
        rlc.analysis(refused)
    assert rlc.plot == kept


def test_every_analysis_makes_a_plot_of_its_own(rlc):
    plots = []
    for line in ["ac dec 10 10k 1meg", "ac dec 10 10k 1meg", "tran 1u 10u"]:
        rlc.analysis(line)
        plots.append(rlc.plot)
    assert len(set(plots)) == 3
    assert [plot.rstrip("0123456789") for plot in plots] == ["ac", "ac", "tran"]


def test_rlc_noise_is_kt_over_c(rlc):
    # a resistor across a capacitor gives kT/C in all, whatever the resistor
    data = rlc.noise("noise v(vout) vsignal dec 100 100 10g")
    vn = measure.integrated_noise(data[:, 0], data[:, 1], data[0, 0], data[-1, 0])
    assert vn == pytest.approx(math.sqrt(BOLTZMANN * 300.15 / 1e-9), rel=0.03)


def test_noise_spectrum_that_disagrees_with_the_total_fails(rlc, monkeypatch):
    table = Session.table

    def doubled(self, vector, least=2):
        data = table(self, vector, least)
        if vector == "onoise_spectrum":
            data[:, 1] *= math.sqrt(2)
        return data

    monkeypatch.setattr(Session, "table", doubled)
    with pytest.raises(measure.MeasurementError, match="against ngspice's"):
        rlc.noise("noise v(vout) vsignal dec 100 100 10g")


# the RLC stand-in for the macro (tests/rlc_stand_in.py)

CODES_THAT_SHOW_EACH_BIT = [(0, 0), (1, 0), (2, 0), (4, 0), (8, 0), (16, 0), (0, 1), (0, 2), (0, 4),
                            (19, 7), (6, 3), (13, 5), (3, 6)]


@pytest.mark.parametrize("coarse, fine", CODES_THAT_SHOW_EACH_BIT)
def test_code_map_and_reading_through_the_pins(stand_in, coarse, fine):
    f0, q = values(coarse, fine)[:2]
    result = stand_in.response(coarse, fine)
    assert result.f0 == pytest.approx(f0, rel=1e-4)
    assert result.q == pytest.approx(q, rel=1e-3)
    assert result.gain_db == pytest.approx(0.0, abs=0.01)


def test_stand_in_codes_are_all_different():
    f0 = sorted(values(*code)[0] for code in CODES_THAT_SHOW_EACH_BIT)
    assert min(np.diff(f0) / f0[1:]) > 0.01


def test_transient_steps_the_code_through_the_pins(stand_in):
    f0 = values(6, 3)[0]
    records = stand_in.transient(6, 3, 0.05, f0, 40, start=(0, 0))
    time, output = records["vout"]
    source = np.interp(time, *records["signal"])
    assert measure.tone_gain_db(time, output, source, f0) == pytest.approx(0.0, abs=0.05)
    assert measure.amplitude_pp(*records["vin"], f0) == pytest.approx(0.1, rel=1e-3)


def test_code_write_holds_precharge_and_steps_the_pins(stand_in):
    f0 = values(6, 3)[0]
    records = stand_in.code_write(6, 3, 0.05, f0, 40e-6, 5e-6, 25e-6, (19, 0),
                                  nodes=("precharge", "coarse0", "coarse1", "coarse2", "fine1"))

    def level(node, time):
        return float(np.interp(time, *records[node]))

    assert level("precharge", 0) == pytest.approx(1.2, rel=1e-3)
    assert level("precharge", 24e-6) == pytest.approx(1.2, rel=1e-3)
    assert level("precharge", 26e-6) == pytest.approx(0, abs=1e-3)
    # from 19 (10011) to 6 (00110), and fine 0 to 3
    for node, before, after in (("coarse0", 1, 0), ("coarse1", 1, 1), ("coarse2", 0, 1), ("fine1", 0, 1)):
        assert level(node, 0) == pytest.approx(1.2 * before, abs=1e-3)
        assert level(node, 4.9e-6) == pytest.approx(1.2 * before, abs=1e-3)
        assert level(node, 6e-6) == pytest.approx(1.2 * after, abs=1e-3)


def test_code_write_leaves_precharge_low_for_the_next_run(stand_in):
    f0 = values(6, 3)[0]
    stand_in.code_write(6, 3, 0.05, f0, 20e-6, 5e-6, 10e-6, (0, 0))
    records = stand_in.transient(6, 3, 0.05, f0, 10, nodes=("precharge",))
    assert np.max(np.abs(records["precharge"][1])) < 1e-3

def test_narrow_record_gives_the_full_figures(stand_in):
    f0 = values(6, 3)[0]
    frequency, _ = stand_in.record(6, 3, (f0 / 1.5, f0 * 1.5))
    assert frequency[0] == pytest.approx(f0 / 1.5, rel=1e-7)
    assert frequency[1:] / frequency[:-1] == pytest.approx(10 ** (1 / 400), rel=1e-7)
    full = stand_in.response(6, 3)
    narrow = stand_in.response(6, 3, band=(f0 / 1.5, f0 * 1.5))
    assert narrow.f0 == pytest.approx(full.f0, rel=1e-5)
    assert narrow.q == pytest.approx(full.q, rel=2e-5)
    assert narrow.gain_db == pytest.approx(full.gain_db, abs=1e-4)


@pytest.mark.parametrize("scale", [0.45, 1.6])
def test_narrow_record_that_misses_the_peak_is_refused(stand_in, scale):
    f0 = values(6, 3)[0] * scale
    with pytest.raises(measure.OutsideBand):
        stand_in.response(6, 3, band=(f0 / 1.5, f0 * 1.5))


def test_band_about_an_estimate_outside_the_sweep_is_refused(stand_in):
    with pytest.raises(measure.OutsideBand):
        stand_in.response(6, 3, band=(4e6, 9e6))
    assert stand_in.runs == 0


def test_sequence_steps_three_writes_and_pulses_precharge_and_pd(stand_in):
    f0 = values(6, 3)[0]
    writes = [(5e-6, 19, 3), (30e-6, 0, 5), (55e-6, 6, 2)]
    records = stand_in.sequence((1, 4), writes, 0.05, f0, 90e-6, 25e-6, again=(30e-6, 55e-6),
                                power_down=(10e-6, 20e-6), tone_at=12e-6,
                                nodes=("precharge", "pd", "coarse0", "coarse4", "fine0", "fine2", "signal"),
                                currents=("vmacro",))

    def level(node, time):
        return float(np.interp(time, *records[node]))

    # coarse 1, 19 (10011), 0, 6 (00110); fine 4, 3, 5, 2
    for time, coarse0, coarse4, fine0, fine2 in ((4e-6, 1, 0, 0, 1), (6e-6, 1, 1, 1, 0), (31e-6, 0, 0, 1, 1),
                                                 (56e-6, 0, 0, 0, 0)):
        assert [level(pin, time) for pin in ("coarse0", "coarse4", "fine0", "fine2")] == \
            pytest.approx([1.2 * coarse0, 1.2 * coarse4, 1.2 * fine0, 1.2 * fine2], abs=1e-3)
    for time, high in ((0, 1), (24e-6, 1), (26e-6, 0), (29e-6, 0), (31e-6, 1), (49e-6, 1), (51e-6, 0),
                       (56e-6, 1), (74e-6, 1), (76e-6, 0)):
        assert level("precharge", time) == pytest.approx(1.2 * high, abs=1e-3), time
    for time, high in ((9e-6, 0), (11e-6, 1), (19e-6, 1), (21e-6, 0)):
        assert level("pd", time) == pytest.approx(1.2 * high, abs=1e-3), time
    time, signal = records["signal"]
    assert np.ptp(signal[time < 12e-6]) < 1e-6 and np.ptp(signal[time > 20e-6]) == pytest.approx(0.1, rel=0.01)
    assert "i(vmacro)" in records


def test_sequence_leaves_the_fixture_quiet_for_the_next_run(stand_in):
    f0 = values(6, 3)[0]
    stand_in.sequence((0, 0), [(5e-6, 19, 0)], 0.05, f0, 20e-6, 10e-6, again=(15e-6,), power_down=(6e-6, 8e-6),
                      tone_at=3e-6)
    records = stand_in.transient(6, 3, 0.05, f0, 10, nodes=("precharge", "pd", "coarse0"))
    assert np.max(np.abs(records["precharge"][1])) < 1e-3 and np.max(np.abs(records["pd"][1])) < 1e-3
    assert np.max(records["coarse0"][1]) < 1e-3
    # a transient saves only its own nodes, and the AC run after it still finds vout
    assert stand_in.response(6, 3).f0 == pytest.approx(f0, rel=1e-4)


@pytest.mark.parametrize("writes, again", [([(5e-6, 1, 1)] * 4, ()), ([(5e-6, 1, 1)], (6e-6, 7e-6, 8e-6)),
                                           ([(25e-6, 1, 1)], ())])
def test_sequence_refuses_what_the_fixture_cannot_hold(stand_in, writes, again):
    with pytest.raises(ValueError):
        stand_in.sequence((0, 0), writes, 0.05, 300e3, 20e-6, 10e-6, again=again)


def test_sequence_holds_pd_from_the_operating_point(stand_in):
    f0 = values(6, 3)[0]
    records = stand_in.sequence((6, 3), [], 0.05, f0, 30e-6, 5e-6, power_down=(0, 12e-6), nodes=("pd",))
    time, pd = records["pd"]
    assert pd[0] == pytest.approx(1.2, abs=1e-3)
    assert np.interp([6e-6, 11.9e-6, 12.1e-6], time, pd) == pytest.approx([1.2, 1.2, 0], abs=1e-3)


def test_sequence_without_precharge_keeps_it_low(stand_in):
    f0 = values(6, 3)[0]
    records = stand_in.sequence((6, 3), [], 0.0, f0, 30e-6, None, power_down=(2e-6, 60e-6), nodes=("precharge", "pd"))
    assert np.max(np.abs(records["precharge"][1])) < 1e-3
    assert np.interp(20e-6, *records["pd"]) == pytest.approx(1.2, abs=1e-3)
