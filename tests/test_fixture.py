from pathlib import Path

import numpy as np
import pytest

from wesbiq.session import Session, deck_text

ROOT = Path(__file__).parent.parent
FIXTURE = ROOT / "benches/include/fixture.sp"
VDD = 1.2
TCODE = 20e-6
PINS = [f"coarse{bit}" for bit in range(5)] + [f"fine{bit}" for bit in range(3)]


def joined(text):
    """The lines of a netlist with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def dut_pins(text):
    """The nodes on the fixture's xdut line."""
    duts = [line.split() for line in joined(text) if line.split() and line.split()[0].lower() == "xdut"]
    assert len(duts) == 1, "the fixture needs exactly one xdut line"
    words = [word.lower() for word in duts[0]]
    assert "wesbiq" in words, "the xdut line does not instantiate wesbiq"
    return words[1:words.index("wesbiq")]


def stand_in(folder, fixture=FIXTURE):
    """A deck of the fixture around a wesbiq that only loads each of its pins with 1 GOhm."""
    pins = dut_pins(fixture.read_text())
    body = [f".param vdd={VDD}", f".subckt wesbiq {' '.join(pins)}"]
    body += [f"rpin{index} {pin} 0 1g" for index, pin in enumerate(pins)]
    body.append(".ends")
    macro = folder / "pins_only.sp"
    macro.write_text("* stand-in macro: a load on each pin\n" + "\n".join(body) + "\n")
    deck = folder / "fixture_pins.sp"
    deck.write_text(deck_text("fixture with a pins-only stand-in", macro, fixture))
    return deck


def levels(code, count):
    return [VDD * (code >> bit & 1) for bit in range(count)]


def test_stand_in_takes_every_pin_of_the_xdut_line():
    pins = dut_pins(FIXTURE.read_text())
    assert set(PINS) <= set(pins) and {"vdd", "vss", "vout", "iref"} <= set(pins)
    assert dut_pins("* xdut x y wesbiq\nxdut a b\n+ c d wesbiq\n") == ["a", "b", "c", "d"]


# In each case one pin is the only one high before the step and the only one low
# after it, and the reverse case steps back, so a swap of any two pins, or of a
# pin's start and end, moves some pin's level.
STEPS = ([(1 << bit, 31 - (1 << bit), 0, 7) for bit in range(5)]
         + [(0, 31, 1 << bit, 7 - (1 << bit)) for bit in range(3)])
CASES = STEPS + [(end, start, fine_end, fine_start) for start, end, fine_start, fine_end in STEPS]


def pin_levels(deck, folder, coarse_start, coarse, fine_start, fine):
    """Each code pin's level just before the step and at twice its time."""
    session = Session(deck, folder, folder / "ngspice.log")
    try:
        session.set(coarse_start=coarse_start, coarse=coarse, fine_start=fine_start, fine=fine, tcode=TCODE)
        session.analysis(f"tran 0.5u {2 * TCODE:g}")
        before, after = {}, {}
        for pin in PINS:
            time, value = session.table(f"v({pin})").T
            before[pin], after[pin] = np.interp([0.9 * TCODE, 2 * TCODE], time, value)
    finally:
        session.close()
    return before, after


@pytest.mark.parametrize("coarse_start, coarse, fine_start, fine", CASES)
def test_code_pins_before_and_after_the_step(tmp_path, coarse_start, coarse, fine_start, fine):
    before, after = pin_levels(stand_in(tmp_path), tmp_path, coarse_start, coarse, fine_start, fine)
    assert [before[pin] for pin in PINS] == pytest.approx(levels(coarse_start, 5) + levels(fine_start, 3), abs=1e-3)
    assert [after[pin] for pin in PINS] == pytest.approx(levels(coarse, 5) + levels(fine, 3), abs=1e-3)


def test_stand_in_follows_a_pin_added_to_the_fixture(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text(FIXTURE.read_text().replace(" wesbiq\n", " spare wesbiq\n") + "rspare spare 0 1k\n")
    assert dut_pins(fixture.read_text())[-1] == "spare"
    before, after = pin_levels(stand_in(tmp_path, fixture), tmp_path, 1, 30, 0, 7)
    assert after["coarse0"] == pytest.approx(0, abs=1e-3) and after["fine2"] == pytest.approx(VDD, abs=1e-3)


def subckt_pins(text, name="wesbiq"):
    """The ports of a .subckt line."""
    found = [line.split() for line in joined(text) if line.split()[:2] == [".subckt", name]]
    assert len(found) == 1, f"no single .subckt {name} line"
    return [word.lower() for word in found[0][2:]]


@pytest.mark.parametrize("netlist", ["cells/wesbiq.spice", "model/filter.spice", "tests/cases/rlc_macro.sp"])
def test_xdut_line_takes_the_macro_pins_in_order(netlist):
    assert dut_pins(FIXTURE.read_text()) == subckt_pins((ROOT / netlist).read_text())


def test_a_swap_on_the_xdut_line_is_seen():
    text = FIXTURE.read_text().replace("atb_out precharge pd wesbiq", "precharge atb_out pd wesbiq")
    assert text != FIXTURE.read_text()
    assert dut_pins(text) != subckt_pins((ROOT / "cells/wesbiq.spice").read_text())
