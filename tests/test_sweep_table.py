import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sweep_table  # noqa: E402

CASES = ROOT / "tests/cases/sweep"


def rows():
    return sweep_table.rows_of("tests/cases/sweep/sweep.toml", ROOT)


def test_rows_follow_includes():
    found = rows()
    assert found["gain"]["min"] == -1 and found["gain"]["max"] == 1
    assert found["span"]["min"] == 10


def test_table_marks_each_miss_at_its_corner():
    text = sweep_table.table(rows(), sweep_table.values_of(CASES / "values.csv"))
    lines = {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| ")}
    assert lines["gain"] == "| gain | ≥ -1 and ≤ 1 dB | 0.25 | **-1.5** miss |"
    assert lines["span"] == "| span | ≥ 10 | **9.5 to 12.25 (3)** miss |  |"
    assert "- gain at hot: -1.5 against ≥ -1 and ≤ 1 dB" in text
    assert "- span at tt sample 2: 9.5 against ≥ 10" in text
    assert "tt sample 1" not in text and "tt sample 3" not in text


@pytest.mark.parametrize("values", [[10.4, 9.5, 12.25], [12.25, 9.5, 10.4]])
def test_range_in_both_orders(values):
    records = [("span", "tt", k + 1, value) for k, value in enumerate(values)]
    text = sweep_table.table(rows(), records)
    assert "**9.5 to 12.25 (3)** miss" in text


def test_clean_sweep_says_so():
    text = sweep_table.table(rows(), [("gain", "tt", None, 0.5)])
    assert text.endswith("No row was missed.\n")


def test_garbled_value_fails():
    with pytest.raises(sweep_table.SweepError, match="not a finite value"):
        sweep_table.values_of(CASES / "garbled.csv")


def test_missing_file_and_unknown_row_fail():
    with pytest.raises(sweep_table.SweepError):
        sweep_table.values_of(CASES / "absent.csv")
    with pytest.raises(sweep_table.SweepError, match="does not have: noise"):
        sweep_table.table(rows(), [("noise", "tt", None, 1.0)])


def test_command_fails_on_a_missing_config():
    result = subprocess.run([sys.executable, ROOT / "scripts/sweep_table.py", "tests/cases/sweep/absent.toml",
                             str(CASES / "values.csv")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "absent.toml" in result.stderr


def test_commands_give_the_pairs_each_bench_should_measure():
    pairs = sweep_table.expected_of(rows(), CASES / "commands.txt")
    assert pairs == [("gain", "tt"), ("gain", "hot"), ("ripple", "tt")]


def test_pair_without_a_value_is_listed_as_not_measured():
    expected = sweep_table.expected_of(rows(), CASES / "commands.txt")
    text = sweep_table.table(rows(), [("gain", "tt", None, 0.5), ("ripple", "tt", None, 0.25)], expected)
    assert "| gain | ≥ -1 and ≤ 1 dB | 0.5 | **not measured** |" in text
    assert "- gain at hot" in text and "- ripple at tt" not in text
    assert "No row was missed." not in text


def test_every_pair_measured_is_clean():
    expected = sweep_table.expected_of(rows(), CASES / "commands.txt")
    records = [("gain", "tt", None, 0.5), ("gain", "hot", None, -0.5), ("ripple", "tt", None, 0.25)]
    assert sweep_table.table(rows(), records, expected).endswith("No row was missed.\n")


def test_garbled_or_missing_commands_fail():
    with pytest.raises(sweep_table.SweepError, match="--corner"):
        sweep_table.expected_of(rows(), CASES / "commands_garbled.txt")
    with pytest.raises(sweep_table.SweepError):
        sweep_table.expected_of(rows(), CASES / "absent.txt")


def test_pick_takes_only_the_named_rows():
    result = subprocess.run([sys.executable, ROOT / "scripts/sweep_table.py", "tests/cases/sweep/sweep.toml",
                             str(CASES / "values.csv"), "--pick", f"gain={CASES / 'margins.csv'}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    span = [line for line in result.stdout.splitlines() if line.startswith("| span ")][0]
    gain = [line for line in result.stdout.splitlines() if line.startswith("| gain ")][0]
    assert "11.5" not in span and gain.endswith("| 0.75 |")
    assert result.stdout.splitlines()[0].endswith("| tt | hot | cold |") and "margins" not in result.stdout


def test_picked_file_among_the_values_gives_only_its_picked_rows():
    result = subprocess.run([sys.executable, ROOT / "scripts/sweep_table.py", "tests/cases/sweep/sweep.toml",
                             str(CASES / "values.csv"), str(CASES / "margins.csv"), "--pick", f"gain={CASES / 'margins.csv'}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "11.5" not in result.stdout and "| 0.75 |" in result.stdout


def test_garbled_pick_fails():
    result = subprocess.run([sys.executable, ROOT / "scripts/sweep_table.py", "tests/cases/sweep/sweep.toml",
                             str(CASES / "values.csv"), "--pick", "gain"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "ROWS=VALUES" in result.stderr
