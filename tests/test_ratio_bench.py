"""The ratio bench's deck on stand-in OTAs of known Gm."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def run_ratio(folder, gm_int, gm_qtr):
    deck = (ROOT / "benches/ratio.sp").read_text().splitlines()
    title, body = deck[0], [line for line in deck[1:] if not line.lower().startswith(".include")]
    text = "\n".join([title, f".include {CASES / 'ratio_stand_in.sp'}",
                      f".param gm_int={gm_int} gm_qtr={gm_qtr}", *body, ""])
    path = folder / "ratio.sp"
    path.write_text(text)
    ran = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60)
    return ran.stdout + ran.stderr


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    return float(found[-1]) if found else None


@pytest.mark.parametrize("gm_int, gm_qtr, ratio", [
    ("70u", "17.5u", 1.0),
    ("140u", "17.5u", 2.0),
    ("70u", "35u", 0.5),
])
def test_ratio_of_known_transconductors(tmp_path, gm_int, gm_qtr, ratio):
    output = run_ratio(tmp_path, gm_int, gm_qtr)
    assert figure(output, "gm_ratio") == pytest.approx(ratio, rel=1e-3)


def test_integrator_gm_is_printed_in_microsiemens(tmp_path):
    output = run_ratio(tmp_path, "70u", "17.5u")
    assert figure(output, "gm_us_int") == pytest.approx(70, rel=1e-3)
    assert figure(output, "gm_us_qtr") == pytest.approx(17.5, rel=1e-3)


def test_dead_slice_gives_no_ratio(tmp_path):
    output = run_ratio(tmp_path, "70u", "0")
    assert figure(output, "gm_ratio") is None
    assert "ERROR: gm_ratio was not measured" in output
