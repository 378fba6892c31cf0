import math
from pathlib import Path

import pytest

from wesbiq import measure
from wesbiq.session import Session, SimulationError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def rlc(tmp_path):
    session = Session(CASES / "rlc_bandpass.sp", tmp_path, tmp_path / "ngspice.log")
    yield session
    session.close()


def sweep(session):
    session.command("ac dec 400 10k 3meg")
    data = session.table("v(vout)")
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
    rlc.command("ac dec 10 10k 1meg")
    with pytest.raises((SimulationError, measure.MeasurementError)):
        rlc.table("v(nowhere)")


def test_broken_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        session = Session(CASES / "broken_deck.sp", tmp_path, tmp_path / "ngspice.log")
        session.command("ac dec 10 10k 1meg")


def test_rlc_noise_is_kt_over_c(rlc):
    # a resistor across a capacitor gives kT/C in all, whatever the resistor
    data = rlc.noise("noise v(vout) vsignal dec 100 100 10g")
    vn = measure.integrated_noise(data[:, 0], data[:, 1], data[0, 0], data[-1, 0])
    assert vn == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-9), rel=0.03)
