"""The RLC stand-in for the macro (cases/rlc_macro.sp) in the benches' own fixture."""

import math
from pathlib import Path

from wesbiq.session import Session, deck_text

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DRIVE_OHMS = 3.6e3


def values(coarse, fine):
    """f0, Q, capacitance and inductance of the tank at a code, with the fixture's 1 pF on vout."""
    capacitance = 330e-12 + 140e-12 * coarse + 1e-12
    inductance = 1 / (1 / 1e-3 + sum((fine >> bit & 1) / henry for bit, henry in enumerate([16e-3, 8e-3, 4e-3])))
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    return f0, DRIVE_OHMS * math.sqrt(capacitance / inductance), capacitance, inductance


def open_session(folder):
    deck = folder / "stand_in.sp"
    deck.write_text(deck_text("rlc stand-in for the macro", CASES / "rlc_macro.sp", ROOT / "benches/include/fixture.sp"))
    return Session(deck, folder, folder / "ngspice.log")
