# ------------------------------------------------------------------------------
# flow.py  stock OpenROAD flow of nanta_ctrl and its figures
# ------------------------------------------------------------------------------
"""Run as `python3 -m nanta.flow` from the project root with $SIGNOFF_DIR set.
Prints each figure as `name = value`."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

NUM_CORES = 2
CORNERS   = ("slow", "fast")


class FlowError(Exception):
    pass


def show(name, value):
    print(f"{name} = {value:.6g}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def single(pattern, text, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{where}: expected one line matching {pattern!r}, found {len(found)}")
    return found[0]


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------

def read_slack(text):
    """Setup and hold slack (ns) from the two lines of report_worst_slack."""
    setup = single(r"^worst slack max (\S+)$", text, "timing report")
    hold  = single(r"^worst slack min (\S+)$", text, "timing report")
    return number(setup, "setup slack"), number(hold, "hold slack")


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no slack to compare")
    return min(values)


DRC_LINES = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\tsrcs:( \S+)*$"),
    re.compile(r"^\tbbox = \([-0-9.]+, [-0-9.]+\) - \([-0-9.]+, [-0-9.]+\) on Layer \S+$"),
)


def count_drc(text):
    """Markers in a detailed-router DRC report, three lines each."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"DRC report: {len(lines)} lines, not whole markers")
    for index, line in enumerate(lines):
        if not DRC_LINES[index % 3].match(line):
            raise FlowError(f"DRC report: line {index + 1} is not understood: {line!r}")
    return len(lines) // 3


def read_route_check(text):
    """Signal nets, unrouted nets and antenna nets printed by route_check.tcl."""
    counts = {}
    for key in ("signal", "unrouted", "antenna"):
        counts[key] = int(single(rf"^{key} nets (\d+)$", text, "route check"))
    if counts["signal"] == 0:
        raise FlowError("route check: the final database holds no signal net")
    return counts


def read_design_area(text):
    """Standard-cell area (um2) from the last report_design_area line."""
    found = re.findall(r"^Design area (\S+) um\^2 \S+% utilization\.$", text, re.MULTILINE)
    if not found:
        raise FlowError("final report: no design area line")
    return number(found[-1], "design area")


def read_cell_usage(text):
    """Instances other than fill cells, from the cell type report."""
    match = re.search(r"^Cell type report:\s+Count\s+Area$", text, re.MULTILINE)
    if match is None:
        raise FlowError("final report: no cell type report")
    rows = {}
    for line in text[match.end():].splitlines()[1:]:
        row = re.fullmatch(r"  (\S.*?)\s+(\d+)\s+(\d+\.\d+)", line)
        if row is None:
            break
        rows[row.group(1)] = int(row.group(2))
    total = rows.pop("Total", None)
    if total is None:
        raise FlowError("final report: cell type report has no total")
    if sum(rows.values()) != total:
        raise FlowError(f"final report: cell counts add up to {sum(rows.values())}, not {total}")
    return total - rows.get("Fill cell", 0)


def read_variables(text, names):
    """Values of make's print-NAME lines."""
    values = {}
    for name in names:
        values[name] = single(rf"^{name}: (.*)$", text, "flow variables").split()
        if not values[name]:
            raise FlowError(f"flow variables: {name} is empty")
    return values


# ------------------------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------------------------

def run(command, log, cwd, env=None):
    with open(log, "w") as output:
        try:
            status = subprocess.run(command, cwd=cwd, env=env, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not installed") from None
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{Path(command[0]).name} exited with {status}, see {log}")
    return Path(log).read_text(errors="replace")


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    root = Path.cwd()
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set")
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    config = root / "flow" / "config.mk"
    existing(config)
    existing(root / "rtl" / "nanta_ctrl.sv")

    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Yosys's abc hangs under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(NUM_CORES))
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]

    # Flow variables
    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    names += [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    listing = run(make + ["-s"] + [f"print-{name}" for name in names], work / "variables.log", work, env)
    variables = read_variables(listing, names)
    missing = [corner for corner in CORNERS if corner not in variables["CORNERS"]]
    if missing:
        raise FlowError(f"the flow has no {' or '.join(missing)} corner")
    results = Path(variables["RESULTS_DIR"][0])
    reports = Path(variables["REPORTS_DIR"][0])
    logs    = Path(variables["LOG_DIR"][0])

    # Synthesis to final GDS
    cpu_start = cpu_seconds()
    wall_start = time.monotonic()
    run(make, work / "make.log", work, env)
    flow_wall = time.monotonic() - wall_start
    existing(results / "6_final.gds")

    # Final database
    drc_file = work / "final_drc.rpt"
    drc_file.unlink(missing_ok=True)
    check_env = dict(env, ODB_FILE=str(existing(results / "6_final.odb")), DRC_FILE=str(drc_file))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(root / "flow" / "route_check.tcl")],
               work / "route_check.log", work, check_env)
    nets = read_route_check(text)

    # The router's last report and a check of the final database, with its
    # fill cells, are both read, and the larger count stands
    final_drc = count_drc(existing(drc_file).read_text())
    route_drc = count_drc(existing(reports / "5_route_drc.rpt").read_text())
    drc = max(final_drc, route_drc)

    # One corner an OpenSTA run
    slack = {}
    for corner in CORNERS:
        sta_env = dict(env,
                       LIBERTY_FILES=" ".join(variables[f"{corner.upper()}_LIB_FILES"]),
                       NETLIST_FILE=str(existing(results / "6_final.v")),
                       SPEF_FILE=str(existing(results / "6_final.spef")),
                       SDC_FILE=str(existing(root / "flow" / "constraint.sdc")))
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(root / "flow" / "sta.tcl")],
                   work / f"sta_{corner}.log", work, sta_env)
        slack[corner] = read_slack(text)

    final_report = existing(logs / "6_report.log").read_text(errors="replace")
    cells = read_cell_usage(final_report)
    area = read_design_area(final_report)
    cpu = cpu_seconds() - cpu_start

    # Figures
    show("violations", drc + nets["antenna"] + nets["unrouted"])
    for corner in CORNERS:
        show(f"slack_{corner}_ns", worst(slack[corner]))
    for corner in CORNERS:
        show(f"setup_slack_{corner}_ns", slack[corner][0])
        show(f"hold_slack_{corner}_ns", slack[corner][1])
    show("drc_violations", drc)
    show("antenna_nets", nets["antenna"])
    show("unrouted_nets", nets["unrouted"])
    show("cells", cells)
    show("area_um2", area)
    show("flow_wall_s", flow_wall)
    show("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
