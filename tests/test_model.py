import cmath
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wesbiq import measure, model
from wesbiq.measure import MeasurementError, Response
from wesbiq.session import Macro, Session
from wesbiq.trim import CODES, Search

CASES = Path(__file__).parent / "cases" / "model"
OMEGA = 2 * math.pi * model.PHASE_FREQUENCY


def needs_model():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing; run make model before the tests")


# parameters from block runs

def block_runs(phi=6e-3, gm=70e-6, high=14e-6, low=-13e-6):
    return dict(gm=gm, output_admittance_low=complex(2e-7, 1e-12), phase_ratio=gm * cmath.exp(-1j * phi),
                input_current=complex(0, OMEGA * 280e-15), output_admittance=complex(2e-7, OMEGA * 180e-15),
                current_high=high, current_low=low, name="test")


def test_ota_from_known_runs():
    ota = model.ota_from(**block_runs())
    assert ota.gm == 70e-6
    assert ota.rout == pytest.approx(5e6)
    assert ota.imax == pytest.approx(13.5e-6)
    assert ota.tau == pytest.approx(math.tan(6e-3) / OMEGA)
    assert ota.cin == pytest.approx(280e-15)
    assert ota.cout == pytest.approx(180e-15)


def test_a_lead_gives_a_negative_time_constant():
    assert model.ota_from(**block_runs(phi=-2e-3)).tau == pytest.approx(math.tan(-2e-3) / OMEGA)


@pytest.mark.parametrize("change", [dict(high=-14e-6, low=13e-6), dict(gm=-70e-6), dict(gm=float("nan"))])
def test_bad_block_runs_are_refused(change):
    with pytest.raises(MeasurementError):
        model.ota_from(**block_runs(**change))


def test_negative_output_conductance_is_refused():
    runs = block_runs()
    runs["output_admittance_low"] = complex(-1e-7, 0)
    with pytest.raises(MeasurementError):
        model.ota_from(**runs)


def test_array_from_a_series_rc():
    capacitance, resistance, frequency = 40e-12, 150.0, 300e3
    admittance = 1 / (resistance + 1 / (2j * math.pi * frequency * capacitance))
    array = model.array_from(admittance, frequency)
    assert array.capacitance == pytest.approx(capacitance, rel=1e-9)
    assert array.resistance == pytest.approx(resistance, rel=1e-6)


def test_an_inductive_array_is_refused():
    with pytest.raises(MeasurementError):
        model.array_from(complex(1e-6, -1e-5), 300e3)


# wire loads from the top netlist

def test_wire_loads_of_the_top_netlist_case():
    assert model.wire_loads(CASES / "top_wires.spice") == {"bp": pytest.approx(75e-15), "lp": pytest.approx(60e-15)}


@pytest.mark.parametrize("case", ["top_no_lp.spice", "top_garbled.spice"])
def test_missing_or_garbled_wire_loads_fail(case):
    with pytest.raises(MeasurementError):
        model.wire_loads(CASES / case)


@pytest.mark.parametrize("text, value", [("60f", 60e-15), ("1.5meg", 1.5e6), ("2.2p", 2.2e-12), ("1e-15", 1e-15), ("3K", 3e3)])
def test_spice_numbers(text, value):
    assert model.value_of(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["60ff", "f", "1..5", ""])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(MeasurementError):
        model.value_of(text)


# reading ngspice's print

class Printing:
    def __init__(self, output):
        self.output = output

    def command(self, line):
        return self.output


@pytest.mark.parametrize("output, value", [
    ("ngspice 1 -> print x\nx = 1.500000e-05\n", 1.5e-5),
    ("x = -6.999750e-05,4.199899e-07\n", complex(-6.99975e-5, 4.199899e-7)),
])
def test_blocks_read_printed_values(output, value):
    assert model.Blocks(Printing(output), 1.2).value("x") == pytest.approx(value)


@pytest.mark.parametrize("output", ["", "x = nan\n", "x = 1e-3\ny = 2e-3\n", "Error: no such vector x\n"])
def test_blocks_refuse_garbled_prints(output):
    with pytest.raises(MeasurementError):
        model.Blocks(Printing(output), 1.2).value("x")


# the worst error and the agreement

@pytest.mark.parametrize("errors, worst", [([(0, -2.0), (1, 1.5)], (0, -2.0)), ([(0, 1.5), (1, -2.0)], (1, -2.0)),
                                           ([(0, 2.5), (1, -1.0)], (0, 2.5)), ([(0, -1.0), (1, 2.5)], (1, 2.5))])
def test_worst_keeps_the_sign_in_both_orders(errors, worst):
    assert model.worst(errors) == worst


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        model.worst([])


class Scaled:
    """A macro whose f0 is 300 kHz * 1.13^-state * 1.025^code, times scale at some codes."""

    def __init__(self, scale=1.0, codes=()):
        self.scale = scale
        self.codes = set(codes)

    def response(self, coarse, fine):
        f0 = 330e3 * 1.13 ** -coarse * 1.025 ** fine * (self.scale if fine in self.codes else 1.0)
        return Response(f0, 4.0, 0.0)


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_agreement_sees_a_fault_at_codes_other_than_the_trimmed_one(capsys):
    model.run_agreement(Search(Scaled().response), Scaled(1.05, codes=[1, 3]))
    figures = printed(capsys)
    assert figures["f0_err_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures["worst_code"] == 1
    assert figures["f0_err_pct_code0"] == pytest.approx(0.0, abs=1e-9)


def test_agreement_gives_a_low_model_a_negative_error(capsys):
    model.run_agreement(Search(Scaled().response), Scaled(0.5, codes=range(CODES)))
    assert printed(capsys)["f0_err_pct"] == pytest.approx(-50.0)


# the level of 1% THD

def test_level_at_a_known_crossing():
    amplitudes = [0.1, 0.2, 0.4, 0.8]
    thd = [-60, -50, -40 - 2, -40 + 4]
    # between 0.4 and 0.8 a third of the way in log
    assert model.level_at(amplitudes, thd, -40) == pytest.approx(0.4 * 2 ** (1 / 3))


@pytest.mark.parametrize("amplitudes, thd", [([0.1, 0.2], [-50, -45]), ([0.1, 0.2], [-30, -20]), ([0.2, 0.1], [-50, -30]),
                                             ([0.1], [-30]), ([0.1, 0.2], [-50, float("nan")]), ([0.1, 0.2, 0.3], [-50, -30])])
def test_level_at_refuses_what_has_no_crossing(amplitudes, thd):
    with pytest.raises(MeasurementError):
        model.level_at(amplitudes, thd, -40)


# the compiled OTA model in ngspice

OTA_DECK = """* wesbiq_ota check
.control
pre_osdi {osdi}
.endc
.param vinp=0.6 vout=0.6
.model ota wesbiq_ota gm=70u imax=14u rout=5meg tau={tau} cin=280f cout=180f vout0=0.6
vinp inp 0 dc {{vinp}} ac 1
vinn inn 0 0.6
vout out 0 dc {{vout}} ac 0
n1 inp inn out 0 ota
.end
"""


@pytest.fixture
def ota_session(tmp_path, request):
    needs_model()
    deck = tmp_path / "ota.sp"
    deck.write_text(OTA_DECK.format(osdi=model.OSDI, tau=request.param))
    session = Session(deck, tmp_path, tmp_path / "ota.log")
    yield model.Blocks(session, 1.2)
    session.close()


@pytest.mark.parametrize("ota_session", [math.tan(6e-3) / OMEGA], indirect=True)
def test_model_gm_phase_and_capacitance(ota_session):
    ota_session.ac(model.PHASE_FREQUENCY)
    current = ota_session.value("i(vout)")
    assert abs(current) == pytest.approx(70e-6, rel=1e-3)
    assert -cmath.phase(current) == pytest.approx(6e-3, rel=1e-3)
    assert ota_session.value("i(vinp)").imag == pytest.approx(-OMEGA * 280e-15, rel=1e-6)


@pytest.mark.parametrize("ota_session", [-math.tan(2e-3) / OMEGA], indirect=True)
def test_model_lead(ota_session):
    ota_session.ac(model.PHASE_FREQUENCY)
    assert -cmath.phase(ota_session.value("i(vout)")) == pytest.approx(-2e-3, rel=1e-3)


@pytest.mark.parametrize("ota_session", [0.0], indirect=True)
def test_model_limit_and_output_resistance(ota_session):
    session = ota_session.session
    session.command("alter vinp dc = 1.6")
    session.analysis("op")
    assert ota_session.value("i(vout)").real == pytest.approx(14e-6 * math.tanh(5.0), rel=1e-6)
    session.command("alter vinp dc = 0.605")
    session.analysis("op")
    assert ota_session.value("i(vout)").real == pytest.approx(14e-6 * math.tanh(70e-6 * 5e-3 / 14e-6), rel=1e-6)
    session.command("alter vinp dc = 0.6")
    session.command("alter vout dc = 1.1")
    session.analysis("op")
    assert ota_session.value("i(vout)").real == pytest.approx(-0.5 / 5e6, rel=1e-6)


# the model filter in the macro's fixture

class Fixed:
    """Block runs with ideal OTAs: no phase, no port capacitance, a large rout."""

    def __init__(self, gm=70e-6, capacitance=40e-12):
        self.gm = gm
        self.capacitance = capacitance

    def ota(self, fine):
        ideal = dict(imax=1e-3, rout=1e12, tau=0.0, cin=0.0, cout=0.0)
        return {"int": model.Ota(gm=self.gm * 1.02 ** fine, **ideal), "qtr": model.Ota(gm=self.gm / 4 * 1.02 ** fine, **ideal)}

    def array(self, state):
        return model.Array(capacitance=self.capacitance * 1.13 ** state, resistance=1.0)


@pytest.fixture
def filter_session(tmp_path):
    needs_model()
    session = Session(model.model_deck(tmp_path, 1.2), tmp_path, tmp_path / "model.log")
    yield session
    session.close()


def test_model_filter_follows_gm_over_c(filter_session):
    blocks = Fixed()
    macro = model.ModelMacro(filter_session, blocks, {"bp": 0.0, "lp": 0.0})
    response = macro.response(0, 0)
    # the 1 pF load on vout adds to C1, so f0 = G / sqrt(C (C + 1 pF))
    expected = 70e-6 / (2 * math.pi * math.sqrt(40e-12 * 41e-12))
    assert response.f0 == pytest.approx(expected, rel=0.005)
    assert response.q == pytest.approx(4 * math.sqrt(41 / 40), rel=0.02)
    assert response.gain_db == pytest.approx(0.0, abs=0.1)
    assert macro.response(0, 4).f0 / response.f0 == pytest.approx(1.02 ** 4, rel=0.005)
    assert macro.response(5, 0).f0 == pytest.approx(response.f0 / 1.13 ** 5, rel=0.01)


def test_model_filter_wire_loads_lower_f0(filter_session):
    macro = model.ModelMacro(filter_session, Fixed(), {"bp": 39e-12, "lp": 40e-12})
    expected = 70e-6 / (2 * math.pi * math.sqrt(80e-12 * 80e-12))
    assert macro.response(0, 0).f0 == pytest.approx(expected, rel=0.005)


def test_model_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        model.main(["agreement"])


# the THD record, on stand-ins with a known distortion law

class Distorting(Scaled):
    """HD3 of strength * peak^2 at the output, so 1% THD falls at
    peak = sqrt(0.01 / strength); the output noise is 50 uVrms."""

    def __init__(self, strength):
        super().__init__()
        self.strength = strength

    def noise(self, coarse, fine, low, high):
        return 50e-6, None

    def transient(self, coarse, fine, peak, frequency, cycles):
        time = np.linspace(0, cycles / frequency, cycles * 200 + 1)
        phase = 2 * np.pi * frequency * time
        vin = 0.6 + peak * np.sin(phase)
        vout = 0.6 + peak * (np.sin(phase) + self.strength * peak ** 2 * np.sin(3 * phase))
        return {"vin": (time, vin), "vout": (time, vout)}


def test_thd_record_finds_the_level_and_the_gap(capsys, tmp_path):
    rows = model.run_thd(Distorting(strength=0.5), Distorting(strength=0.25), "tt", tmp_path / "thd.csv")
    figures = printed(capsys)
    # model: 1% at a peak of 0.2 V, 400 mVpp at vin and at vout
    assert figures["vin_1pct_mvpp"] == pytest.approx(400, rel=1e-3)
    assert figures["vout_1pct_mvpp"] == pytest.approx(400, rel=1e-3)
    assert figures["dynamic_range_db"] == pytest.approx(20 * math.log10(0.2 / math.sqrt(2) / 50e-6), abs=0.01)
    assert figures["noise_uvrms"] == pytest.approx(50)
    assert figures["thd_100mvpp_db"] == pytest.approx(20 * math.log10(0.25 * 0.05 ** 2), abs=0.05)
    # the transistor stand-in distorts twice as much at the same level
    assert figures["thd_gap_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert rows[-1][2] >= model.ONE_PERCENT_DB > rows[-2][2]
    assert (tmp_path / "thd.csv").read_text().splitlines()[0] == "corner,vin_mvpp,thd_db"
