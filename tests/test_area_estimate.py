import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import area_estimate  # noqa: E402

CASES = ROOT / "tests/cases/area"

# nmos 3.2 x 3.16, rppd 1.8 x 12, cmim 11.2 x 11.2, pmos 3.2 x (1 + 1.44 + 1.2)
BLOCK_UM2 = 3.2 * 3.16 + 1.8 * 12 + 11.2 * 11.2 + 3.2 * 3.64


def texts(*names):
    return [(CASES / name).read_text() for name in names]


def test_known_footprint_of_each_device_and_subcell():
    cells = area_estimate.subcircuits("\n".join(texts("block.spice")))
    assert area_estimate.cell_um2("block", cells) == pytest.approx(BLOCK_UM2)


def test_top_counts_instances_and_leaves_drawn_blocks_out():
    rows = area_estimate.estimate("top", texts("top.spice", "block.spice"), {"drawn_array"}, {"glue": 30.0})
    by_block = {row[0]: row for row in rows}
    assert set(by_block) == {"block", "glue"}
    assert by_block["block"][1] == 2
    assert by_block["block"][3] == pytest.approx(2 * BLOCK_UM2 * area_estimate.ANALOG_FACTOR)
    assert by_block["glue"][3] == pytest.approx(30.0 / area_estimate.LOGIC_UTILISATION)


def test_multiplied_device_is_refused():
    cells = area_estimate.subcircuits("\n".join(texts("multiplied.spice")))
    with pytest.raises(area_estimate.AreaError, match="m=2"):
        area_estimate.cell_um2("block", cells)


def test_missing_block_and_unknown_device_fail():
    with pytest.raises(area_estimate.AreaError, match="no netlist for cell block"):
        area_estimate.estimate("top", texts("top.spice"), {"drawn_array"}, {"glue": 30.0})
    with pytest.raises(area_estimate.AreaError, match="no footprint rule"):
        area_estimate.device_um2("mystery", {})
    with pytest.raises(area_estimate.AreaError, match="without w"):
        area_estimate.device_um2("rppd", {"l": "1u"})


def test_command_fails_on_a_missing_file():
    assert area_estimate.main([str(CASES / "absent.spice"), str(CASES / "block.spice")]) == 1
