import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def netlist(tmp_path, design):
    source = tmp_path / "design.json"
    source.write_text(json.dumps(design))
    output = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, ROOT / "scripts/logic_to_spice.py", source, CASES / "kit_cells.spice", output, "--top", "tiny"],
                          capture_output=True, text=True)
    return done, output


def test_pins_follow_the_kit_order(tmp_path):
    done, output = netlist(tmp_path, json.loads((CASES / "logic_tiny.json").read_text()))
    assert done.returncode == 0, done.stderr
    lines = output.read_text().splitlines()
    assert ".subckt tiny a1 a2 y vdd vss" in lines
    assert "x0 y a1 a2 vdd vss sg13g2_nand2_1" in lines


def test_unknown_cell_fails(tmp_path):
    design = json.loads((CASES / "logic_tiny.json").read_text())
    design["modules"]["tiny"]["cells"]["$inv"]["type"] = "nokit_nand2"
    done, _ = netlist(tmp_path, design)
    assert done.returncode != 0 and "nokit_nand2" in done.stderr


def test_constant_on_a_pin_fails(tmp_path):
    design = json.loads((CASES / "logic_tiny.json").read_text())
    design["modules"]["tiny"]["cells"]["$inv"]["connections"]["B"] = ["1"]
    done, _ = netlist(tmp_path, design)
    assert done.returncode != 0


def test_garbled_json_fails(tmp_path):
    source = tmp_path / "design.json"
    source.write_text("{ not json")
    done = subprocess.run([sys.executable, ROOT / "scripts/logic_to_spice.py", source, CASES / "kit_cells.spice", tmp_path / "o"],
                          capture_output=True, text=True)
    assert done.returncode != 0
