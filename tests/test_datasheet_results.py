import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_results  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture
def datasheet(tmp_path):
    path = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", path)
    return path


def test_rows_in_the_limits_order_with_bench_and_view(datasheet):
    assert datasheet_results.main([str(datasheet), "--run", "the test run", "--part", str(CASES / "limits.toml"),
                                   str(CASES / "table.md")]) == 0
    text = datasheet.read_text()
    assert "old table" not in text and text.startswith("# Datasheet case") and text.rstrip().endswith("Text after.")
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    assert rows[1] == ("| gain at f0, 300 kHz trim | at least -1, at most 1 dB | -0.511 dB | ss_cold | trim "
                       "| macro in transistors, arrays and OTA slices extracted | met on the schematic |")
    assert rows[2].startswith("| control logic bench errors | at most 0 | 0 | tt | logic | RTL and gate-level")
    assert rows[3].startswith("| model against transistors, f0 at the same code | at least -3, at most 3 % | | | model")
    assert rows[3].endswith("| not measured |")
    assert "From the test run." in text


def test_one_sided_rows_quote_the_worst(datasheet):
    # the noise row's worst is its greatest value and the phase margin's its least
    assert datasheet_results.main([str(datasheet), "--run", "x", "--part", str(CASES / "limits_one_sided.toml"),
                                   str(CASES / "table_one_sided.md")]) == 0
    rows = [line for line in datasheet.read_text().splitlines() if line.startswith("| ")]
    assert rows[1].startswith("| output noise 10 kHz to 3 MHz, 300 kHz trim | at most 100 uV | 85.571 uV | ss_hot | noise |")
    assert rows[2].startswith("| test follower phase margin into 20 pF | at least 45 deg | 57.275 deg | ff_hot | stability |")


def test_a_second_run_replaces_the_first(datasheet):
    arguments = [str(datasheet), "--part", str(CASES / "limits.toml"), str(CASES / "table.md")]
    datasheet_results.main([*arguments, "--run", "run one"])
    datasheet_results.main([*arguments, "--run", "run two"])
    text = datasheet.read_text()
    assert "run one" not in text and text.count("From run two.") == 1


def garbled(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    return path


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("| gain at f0, 300 kHz trim |", "| gain at f0, 100 kHz trim |"),
    lambda text: "\n".join(line for line in text.splitlines() if "logic" not in line),
    lambda text: text.replace("| Greatest |", "|"),
    lambda text: text.replace("| -0.511 | dB |", "| -0.511 |"),
    lambda text: "",
])
def test_garbled_or_mismatched_tables_fail(tmp_path, datasheet, edit):
    table = garbled(tmp_path, edit((CASES / "table.md").read_text()))
    before = datasheet.read_text()
    assert datasheet_results.main([str(datasheet), "--run", "x", "--part", str(CASES / "limits.toml"), str(table)]) == 1
    assert datasheet.read_text() == before


def test_missing_table_fails(tmp_path, datasheet):
    assert datasheet_results.main([str(datasheet), "--run", "x", "--part", str(CASES / "limits.toml"),
                                   str(tmp_path / "none.md")]) == 1


def test_a_bench_without_a_view_fails(tmp_path, datasheet):
    limits = tmp_path / "limits.toml"
    limits.write_text((CASES / "limits.toml").read_text().replace("trim.gain_300k_db", "newbench.gain_300k_db"))
    assert datasheet_results.main([str(datasheet), "--run", "x", "--part", str(limits), str(CASES / "table.md")]) == 1


def test_datasheet_without_markers_fails(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text("# no markers\n")
    assert datasheet_results.main([str(path), "--run", "x", "--part", str(CASES / "limits.toml"), str(CASES / "table.md")]) == 1


def test_a_configuration_gives_its_included_rows_then_its_own(tmp_path, datasheet):
    table = tmp_path / "table.md"
    table.write_text((CASES / "table.md").read_text()
                     + "| settling from a code write | at most 100 | 33.3 | us | ff_hot | 29.9 | 33.3 | met on the schematic |\n")
    assert datasheet_results.main([str(datasheet), "--run", "x", "--part", str(CASES / "configuration.toml"), str(table)]) == 0
    rows = [line for line in datasheet.read_text().splitlines() if line.startswith("| ")]
    assert [row.split(" | ")[0] for row in rows[1:]] == ["| gain at f0, 300 kHz trim", "| control logic bench errors",
                                                          "| model against transistors, f0 at the same code",
                                                          "| settling from a code write"]
    assert rows[4].startswith("| settling from a code write | at most 100 us | 33.3 us | ff_hot | function |")
    # the locked rows alone leave the configuration's own row over
    assert datasheet_results.main([str(datasheet), "--run", "x", "--part", str(CASES / "limits.toml"), str(table)]) == 1


def test_an_include_that_is_missing_or_loops_fails(tmp_path, datasheet):
    missing = tmp_path / "missing.toml"
    missing.write_text('include = "tests/cases/datasheet/no_such.toml"\n')
    looped = tmp_path / "looped.toml"
    looped.write_text(f'include = "{looped}"\n')
    for path in (missing, looped):
        assert datasheet_results.main([str(datasheet), "--run", "x", "--part", str(path), str(CASES / "table.md")]) == 1
