from pathlib import Path

import pytest

from wesbiq import logic
from wesbiq.logic import LogicError

CASES = Path(__file__).parent / "cases/logic"


def plan(rows):
    body = "\n".join("    {" + " ".join(map(str, row)) + "}" for row in rows)
    return f"set rows {len(rows)}\nset columns {len(rows[0])}\n\nset owner {{\n{body}\n}}\n"


# Unit counts

def test_unit_counts_of_a_small_plan():
    rows = [[0, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 19],
            [0, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 19]]
    counts = logic.unit_counts(plan(rows))
    assert counts[0] == 3 and counts[19] == 3 and counts[1:19] == [1] * 18


def test_unit_counts_of_the_drawn_array():
    counts = logic.unit_counts(logic.PLAN.read_text())
    assert counts[0] == 38 and sum(counts) == 468
    assert counts[1:] == sorted(counts[1:])


def test_plan_without_an_increment_fails():
    rows = [[0, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 9],
            [0, 10, 11, 12, 13, 14, 15, 16, 17, 18, 18, 18]]
    with pytest.raises(LogicError, match="owners"):
        logic.unit_counts(plan(rows))


def test_plan_with_a_short_row_fails():
    text = plan([[0, 1, 2, 3, 4, 5, 6, 7, 8, 9], [10, 11, 12, 13, 14, 15, 16, 17, 18, 19]])
    with pytest.raises(LogicError, match="cells"):
        logic.unit_counts(text.replace("{10 11", "{11"))


def test_plan_with_a_garbled_row_fails():
    text = plan([[0, 1, 2, 3, 4, 5, 6, 7, 8, 9], [10, 11, 12, 13, 14, 15, 16, 17, 18, 19]])
    with pytest.raises(LogicError, match="rows"):
        logic.unit_counts(text.replace("{10 11", "{10 x11"))


def test_missing_grid_fails():
    with pytest.raises(LogicError):
        logic.unit_counts("set rows 2\nset columns 3\n")


# Summary lines

def test_summary_reads_the_count():
    assert logic.summary("checks = 1300\nbench_errors = 3\n", "bench_errors") == 3


@pytest.mark.parametrize("text", ["checks = 1300\n", "bench_errors = 0\nbench_errors = 0\n",
                                  "bench_errors = x\n", "bench_errors = -1\n", "bench_errors = 2.5\n"])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(LogicError):
        logic.summary(text, "bench_errors")


# Icarus runs

def test_clean_decode_passes(tmp_path):
    assert logic.bench(tmp_path) == (0, 0)


def test_undriven_output_is_unknown(tmp_path):
    errors, unknown = logic.bench(tmp_path, CASES / "ctrl_gates_undriven.v")
    assert unknown == 1
    assert errors > 0


def test_decode_that_ignores_power_down_fails(tmp_path):
    # in power-down: 19 states short of all increments in both arrays (152), the
    # closed test switches (64 each) and the DAC left on (128)
    errors, unknown = logic.bench(tmp_path, CASES / "ctrl_pd_ignored.sv")
    assert errors == 408
    assert unknown == 0


def test_netlist_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text("module wesbiq_ctrl(coarse; endmodule\n")
    with pytest.raises(LogicError, match="compile"):
        logic.bench(tmp_path, broken)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LogicError, match="missing"):
        logic.bench(tmp_path, tmp_path / "none.v")


def printed(bench, reset):
    """A stand-in for simulate() that prints the given summaries of the bench and the reset test."""
    return lambda name, sources, folder, plusargs=(): bench if name.startswith("bench_") else reset


def test_stand_in_summaries_pass(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "simulate", printed("checks = 1300\nbench_errors = 2\n",
                                                   "outputs_checked = 25\nunknown_outputs = 1\n"))
    assert logic.check(tmp_path, "rtl", [logic.RTL]) == (2, 1)


def test_bench_that_made_no_check_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "simulate", printed("checks = 0\nbench_errors = 0\n",
                                                   "outputs_checked = 25\nunknown_outputs = 0\n"))
    with pytest.raises(LogicError, match="made no check"):
        logic.check(tmp_path, "rtl", [logic.RTL])


def test_reset_test_that_checked_no_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "simulate", printed("checks = 1300\nbench_errors = 0\n",
                                                   "outputs_checked = 0\nunknown_outputs = 0\n"))
    with pytest.raises(LogicError, match="checked no output"):
        logic.check(tmp_path, "rtl", [logic.RTL])


def test_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["bench", "--out", str(tmp_path / "run")]) != 0
    assert "= " not in capsys.readouterr().out


# Timing reports

def endpoints(header, rows):
    lines = [f"{header} group host_clock", "", "    Required    Actual", "Endpoint   Delay   Delay   Slack", "-" * 40]
    lines += [f"{name} (output)    {required:.4f}    {actual:.4f}    {slack:.4f} ({'VIOLATED' if slack < 0 else 'MET'})"
              for name, required, actual, slack in rows]
    return "\n".join(lines) + "\n\n"


def test_slow_report_gives_its_slacks():
    text = (CASES / "sta_slow.rpt").read_text()
    slacks, ports = logic.endpoint_slacks(text), logic.output_ports(text)
    assert len(ports) == 25
    assert logic.worst_slack(slacks["setup"], ports) == pytest.approx(12.4733)
    assert logic.worst_slack(slacks["hold"], ports) == pytest.approx(0.8466)
    assert logic.electrical_violations(text) == 0


def test_negative_slack_keeps_its_sign():
    text = (CASES / "sta_slow.rpt").read_text().replace(
        "fol_on (output)                         0.0000    0.8466    0.8466 (MET)",
        "fol_on (output)                         0.0000   -0.0512   -0.0512 (VIOLATED)")
    slacks = logic.endpoint_slacks(text)
    assert logic.worst_slack(slacks["hold"], logic.output_ports(text)) == pytest.approx(-0.0512)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_endpoints_in_either_order(order):
    rows = [("sw[1]", 18.0, 5.25, 12.75), ("sw[2]", 18.0, 17.5, 0.5)][::order]
    slacks = logic.endpoint_slacks(endpoints("max_delay/setup", rows))
    assert logic.worst_slack(slacks["setup"], ["sw[1]", "sw[2]"]) == pytest.approx(0.5)


def test_untimed_output_fails():
    slacks = logic.endpoint_slacks(endpoints("min_delay/hold", [("sw[1]", 0.0, 0.5, 0.5)]))
    with pytest.raises(LogicError, match="sw.2"):
        logic.worst_slack(slacks["hold"], ["sw[1]", "sw[2]"])


@pytest.mark.parametrize("line", ["sw[2] (output)    18.0000    5.0000    abc (MET)",
                                  "sw[2] (output)    18.0000    19.0000    -1.0000 (MET)",
                                  "sw[1] (output)    18.0000    5.0000    13.0000 (MET)"])
def test_garbled_endpoint_fails(line):
    text = endpoints("max_delay/setup", [("sw[1]", 18.0, 5.0, 13.0)]).rstrip("\n") + "\n" + line + "\n"
    with pytest.raises(LogicError):
        logic.endpoint_slacks(text)


def test_report_without_ports_or_counts_fails():
    text = endpoints("max_delay/setup", [("sw[1]", 18.0, 5.0, 13.0)])
    with pytest.raises(LogicError):
        logic.output_ports(text)
    with pytest.raises(LogicError):
        logic.electrical_violations(text)
    with pytest.raises(LogicError):
        logic.worst_slack(logic.endpoint_slacks("")["setup"], ["sw[1]"])


# Routing

ROUTE_LOG = "[INFO DRT-0199]   Number of violations = {}.\n"
DRC_ENTRY = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer Metal2\n"


def test_route_takes_the_last_count():
    assert logic.route_violations(ROUTE_LOG.format(18) + ROUTE_LOG.format(0), "") == 0


@pytest.mark.parametrize("log, entries, expected", [(3, 1, 3), (1, 3, 3)])
def test_route_takes_the_larger_of_log_and_report(log, entries, expected):
    assert logic.route_violations(ROUTE_LOG.format(log), DRC_ENTRY * entries) == expected


def test_route_log_without_a_count_fails():
    with pytest.raises(LogicError):
        logic.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
