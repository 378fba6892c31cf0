"""Control logic benches: the Icarus testbenches of the decode and its routed flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from .bench import figure

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/wesbiq_ctrl.sv"
GATES = ROOT / "build/logic/wesbiq_ctrl.v"
PLAN = ROOT / "layout/cap_array_plan.tcl"
BENCHES = ROOT / "benches/logic"
FLOW = ROOT / "flow"

INCREMENTS = 19
DESIGN = "wesbiq_ctrl"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class LogicError(Exception):
    pass


def kit_path(*parts):
    if "PDK_ROOT" not in os.environ:
        raise LogicError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", *parts)
    if not path.exists():
        raise LogicError(f"{path} is missing")
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


# Unit counts of the drawn array

def unit_counts(plan_text):
    """Unit cells of C0 and of each increment, counted in the layout plan's owner grid."""
    sizes = {key: int(value) for key, value in re.findall(r"^set (rows|columns) (\d+)\s*$", plan_text, re.M)}
    grid = re.search(r"^set owner \{\n(.*?)\n\}", plan_text, re.M | re.S)
    if grid is None or set(sizes) != {"rows", "columns"}:
        raise LogicError("the layout plan has no owner grid with its rows and columns")
    rows = re.findall(r"^\s*\{([\d ]+)\}\s*$", grid.group(1), re.M)
    if len(rows) != sizes["rows"] or len(grid.group(1).strip().splitlines()) != sizes["rows"]:
        raise LogicError(f"the owner grid has {len(rows)} readable rows, not {sizes['rows']}")
    owners = Counter()
    for row in rows:
        cells = [int(cell) for cell in row.split()]
        if len(cells) != sizes["columns"]:
            raise LogicError(f"an owner row has {len(cells)} cells, not {sizes['columns']}")
        owners.update(cells)
    if set(owners) != set(range(INCREMENTS + 1)):
        raise LogicError(f"the owners are {sorted(owners)}, not C0 and increments 1 to {INCREMENTS}")
    return [owners[k] for k in range(INCREMENTS + 1)]


# Icarus runs

def summary(text, name):
    """The count that a testbench prints once as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(values) != 1:
        raise LogicError(f"the simulation printed '{name}' {len(values)} times, not once")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def simulate(name, sources, folder, plusargs=()):
    """Compile and run one testbench; the output of vvp, or LogicError."""
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.exists():
        # the kit's cell models give a 'sorry' for each ifnone path, which only drops their specify blocks
        errors = [line for line in compiled.stderr.splitlines() if "sorry: ifnone" not in line]
        raise LogicError(f"{name} does not compile: " + "; ".join(errors[-5:]))
    ran = subprocess.run([tool("vvp"), "-n", str(program), *plusargs], capture_output=True, text=True, cwd=folder)
    with log.open("a") as output:
        output.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"{name} stopped with status {ran.returncode}, see {log}")
    return ran.stdout


def check(folder, view, design):
    """Bench errors and unknown outputs after reset of one view of the decode."""
    units = folder / "units.hex"
    units.write_text("".join(f"{count:x}\n" for count in unit_counts(PLAN.read_text())))
    text = simulate(f"bench_{view}", [BENCHES / "models.sv", BENCHES / "ctrl_bench.sv", *design], folder,
                    [f"+units={units}"])
    if summary(text, "checks") == 0:
        raise LogicError(f"the {view} bench made no check")
    errors = summary(text, "bench_errors")

    text = simulate(f"reset_{view}", [BENCHES / "ctrl_reset.sv", *design], folder)
    if summary(text, "outputs_checked") == 0:
        raise LogicError(f"the {view} reset test checked no output")
    unknown = summary(text, "unknown_outputs")
    print(f"{view}: {errors} bench errors, {unknown} unknown outputs after reset", file=sys.stderr)
    return errors, unknown


def gates(netlist):
    cells = kit_path("libs.ref/sg13g2_stdcell/verilog")
    return [netlist, cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]


def bench(folder, netlist=GATES):
    """Bench errors and unknown outputs over the RTL and the gate-level netlist."""
    if not netlist.exists():
        raise LogicError(f"{netlist} is missing (make logic)")
    results = [check(folder, "rtl", [RTL]), check(folder, "gates", gates(netlist))]
    return sum(errors for errors, _ in results), sum(unknown for _, unknown in results)


# Flow reports

NUMBER = r"-?\d+(?:\.\d+)?"
ENDPOINT = re.compile(rf"^(\S+)(?: \(\w+\))?\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
GROUPS = {"max_delay/setup": "setup", "min_delay/hold": "hold"}


def endpoint_slacks(text):
    """Slack of every endpoint in report_checks -format end, by check (setup, hold)."""
    slacks = {"setup": {}, "hold": {}}
    check = None
    for line in text.splitlines():
        header = re.match(r"^(max_delay/setup|min_delay/hold) group ", line)
        if header:
            check = GROUPS[header.group(1)]
            continue
        if check is None or not line.strip() or line.startswith("-") or "Endpoint" in line or "Required" in line:
            continue
        match = ENDPOINT.match(line.strip())
        if match is None:
            if re.match(r"^\S+ \(\w+\)", line.strip()):
                raise LogicError(f"unreadable endpoint line: {line.strip()}")
            check = None
            continue
        name, slack, verdict = match.group(1), float(match.group(4)), match.group(5)
        if (slack < 0) != (verdict == "VIOLATED"):
            raise LogicError(f"slack {slack} marked {verdict}: {line.strip()}")
        if name in slacks[check]:
            raise LogicError(f"{name} is listed twice under {check}")
        slacks[check][name] = slack
    return slacks


def worst_slack(slacks, ports):
    """The smallest slack over the ports, each of which must be timed."""
    if not ports:
        raise LogicError("no output port to time")
    missing = [port for port in ports if port not in slacks]
    if missing:
        raise LogicError(f"untimed outputs: {' '.join(missing)}")
    return min(slacks[port] for port in ports)


def output_ports(text):
    lines = re.findall(r"^output_ports (.+)$", text, re.M)
    if len(lines) != 1:
        raise LogicError("the timing report does not list the output ports once")
    return lines[0].split()


def electrical_violations(text):
    counts = re.findall(r"^electrical_violations (\d+)$", text, re.M)
    if len(counts) != 1:
        raise LogicError("the timing report does not give the slew and capacitance violations once")
    return int(counts[0])


def route_violations(route_log, drc_report):
    """Violations left by detailed routing: the router's last count or the DRC report's, whichever is larger."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise LogicError("the routing log gives no final violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    return max(int(counts[-1]), listed)


# Flow

def run_flow(folder):
    """Route the decode with the stock flow in folder, then time it one corner at a time."""
    if "FLOW_HOME" not in os.environ:
        raise LogicError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    tool("openroad")
    tool("yosys")
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    log = folder / "flow.log"
    with log.open("w") as output:
        done = subprocess.run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                               f"WORK_HOME={work}", "NUM_CORES=2"],
                              cwd=work, stdout=output, stderr=subprocess.STDOUT, env=dict(os.environ, TMPDIR="/tmp"))
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-5:]
        raise LogicError(f"the flow stopped with status {done.returncode}: " + " | ".join(tail))

    place = f"ihp-sg13g2/{DESIGN}/base"
    results = work / "results" / place
    for name in ("6_final.odb", "6_final.spef", "6_final.gds", "6_final.v"):
        if not (results / name).is_file():
            raise LogicError(f"the flow left no {name}")
    route_log, drc_report = work / "logs" / place / "5_2_route.log", work / "reports" / place / "5_route_drc.rpt"
    for path in (route_log, drc_report):
        if not path.is_file():
            raise LogicError(f"the flow left no {path.name}")
    figures = {"route_violations": route_violations(route_log.read_text(), drc_report.read_text())}

    # the routed netlist must still decode
    if check(folder, "routed", gates(results / "6_final.v")) != (0, 0):
        raise LogicError(f"the routed netlist fails the logic bench, see {folder}/bench_routed.log")

    lib = kit_path("libs.ref/sg13g2_stdcell/lib")
    for corner, liberty in CORNERS.items():
        report = folder / f"sta_{corner}.rpt"
        with report.open("w") as output:
            done = subprocess.run([tool("openroad"), "-exit", "-no_init", "-threads", "1", str(FLOW / "sta.tcl")],
                                  cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  env=dict(os.environ, RESULTS=str(results), LIBERTY=str(lib / liberty),
                                           SDC=str(FLOW / f"{DESIGN}.sdc")))
        text = report.read_text()
        if done.returncode != 0 or "Error" in text:
            raise LogicError(f"timing at the {corner} corner failed, see {report}")
        slacks, ports = endpoint_slacks(text), output_ports(text)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(slacks["setup"], ports)
        figures[f"hold_slack_{corner}_ns"] = worst_slack(slacks["hold"], ports)
        figures[f"electrical_violations_{corner}"] = electrical_violations(text)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wesbiq control logic benches")
    parser.add_argument("bench", choices=["bench", "flow"])
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.out or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if folder is None:
        parser.error("give --out or run through signoff")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.bench == "bench":
            errors, unknown = bench(folder)
            figure("bench_errors", errors)
            figure("unknown_outputs", unknown)
        else:
            for name, value in run_flow(folder).items():
                figure(name, value)
    except (LogicError, OSError) as error:
        print(f"wesbiq logic {arguments.bench} stopped: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
