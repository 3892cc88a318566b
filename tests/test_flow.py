# ------------------------------------------------------------------------------
# test_flow.py  readers of the flow and timing reports
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from nanta import flow
from nanta.flow import FlowError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

SLACK = "worst slack max 0.1451\nworst slack min 0.2962\n"


def test_slack_known():
    assert flow.read_slack(SLACK) == (0.1451, 0.2962)


def test_slack_order_free():
    swapped = "worst slack min 0.2962\nworst slack max -0.0300\n"
    assert flow.read_slack(swapped) == (-0.03, 0.2962)


def test_slack_from_sta_log():
    setup, hold = flow.read_slack(case("flow_sta_slow.txt"))
    assert setup == pytest.approx(0.1300)
    assert hold == pytest.approx(0.3303)


def test_worst_in_both_orders():
    assert flow.worst((0.1451, 0.2962)) == 0.1451
    assert flow.worst((0.2962, 0.1451)) == 0.1451
    assert flow.worst((0.5, -0.02)) == -0.02


@pytest.mark.parametrize("text", [
    "worst slack max 0.1451\n",
    "worst slack min 0.2962\n",
    "",
    "worst slack max INF\nworst slack min 0.2962\n",
    "worst slack max 0.1451\nworst slack min 0.2962 ns\n",
    "worst slack max 0.1451\nworst slack max 0.2000\nworst slack min 0.2962\n",
    "worst slack max nan\nworst slack min 0.2962\n",
])
def test_slack_garbled(text):
    with pytest.raises(FlowError):
        flow.read_slack(text)


# ------------------------------------------------------------------------------
# Routing DRC
# ------------------------------------------------------------------------------

def test_drc_excerpt():
    assert flow.count_drc(case("flow_route_drc.txt")) == 4


def test_drc_clean():
    assert flow.count_drc("") == 0


@pytest.mark.parametrize("cut", [1, 2])
def test_drc_cut_marker(cut):
    lines = case("flow_route_drc.txt").splitlines()
    with pytest.raises(FlowError):
        flow.count_drc("\n".join(lines[:-cut]))


def test_drc_unknown_line():
    with pytest.raises(FlowError):
        flow.count_drc(case("flow_route_drc.txt") + "[INFO DRT-0199] Number of violations = 4.\n")


# ------------------------------------------------------------------------------
# Final database check
# ------------------------------------------------------------------------------

CHECK = "signal nets 874\nunrouted nets 3\nantenna nets 2\n"


def test_route_check_known():
    assert flow.read_route_check(CHECK) == {"signal": 874, "unrouted": 3, "antenna": 2}


def test_route_check_log():
    assert flow.read_route_check(case("flow_route_check.txt")) == {"signal": 838, "unrouted": 0, "antenna": 0}


@pytest.mark.parametrize("text", [
    "signal nets 874\nunrouted nets 0\n",
    "signal nets 874\nantenna nets 0\n",
    "signal nets 0\nunrouted nets 0\nantenna nets 0\n",
    "signal nets 874\nunrouted nets -1\nantenna nets 0\n",
])
def test_route_check_garbled(text):
    with pytest.raises(FlowError):
        flow.read_route_check(text)


# ------------------------------------------------------------------------------
# Cells and area
# ------------------------------------------------------------------------------

def test_final_report_excerpt():
    text = case("flow_final_report.txt")
    assert flow.read_cell_usage(text) == 769
    assert flow.read_design_area(text) == 12951


def test_area_takes_last_line():
    text = "Design area 9000 um^2 40% utilization.\nDesign area 12951 um^2 68% utilization.\n"
    assert flow.read_design_area(text) == 12951


def test_cell_counts_must_add_up():
    text = case("flow_final_report.txt").replace("Sequential cell                         135",
                                                  "Sequential cell                         136")
    with pytest.raises(FlowError):
        flow.read_cell_usage(text)


def test_cell_report_without_total():
    lines = [line for line in case("flow_final_report.txt").splitlines() if "Total" not in line]
    with pytest.raises(FlowError):
        flow.read_cell_usage("\n".join(lines))


def test_missing_area_and_cells():
    with pytest.raises(FlowError):
        flow.read_design_area("Design area unknown\n")
    with pytest.raises(FlowError):
        flow.read_cell_usage("Design area 12951 um^2 68% utilization.\n")


# ------------------------------------------------------------------------------
# Flow variables and runs
# ------------------------------------------------------------------------------

def test_variables():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: /a/slow.lib /a/io_slow.lib\n"
    values = flow.read_variables(text, ["CORNERS", "SLOW_LIB_FILES"])
    assert values == {"CORNERS": ["slow", "fast"], "SLOW_LIB_FILES": ["/a/slow.lib", "/a/io_slow.lib"]}


@pytest.mark.parametrize("text", ["CORNERS: slow fast\n", "CORNERS: slow fast\nFAST_LIB_FILES: \n"])
def test_variables_missing(text):
    with pytest.raises(FlowError):
        flow.read_variables(text, ["CORNERS", "FAST_LIB_FILES"])


def test_failed_tool(tmp_path):
    with pytest.raises(FlowError):
        flow.run([sys.executable, "-c", "raise SystemExit(2)"], tmp_path / "tool.log", tmp_path)
    with pytest.raises(FlowError):
        flow.run(["nanta-no-such-tool"], tmp_path / "tool.log", tmp_path)


def test_missing_report(tmp_path):
    with pytest.raises(FlowError):
        flow.existing(tmp_path / "6_final.spef")


def test_bench_without_signoff_dir():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "nanta.flow"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout
