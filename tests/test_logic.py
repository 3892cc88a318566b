# ------------------------------------------------------------------------------
# test_logic.py  output reader and a short run of the logic benches
# ------------------------------------------------------------------------------

import pytest

from nanta import logic
from nanta.logic import LogicError

MAIN, RESET = logic.BENCHES


def main_output(checks=80000, failures=0, failure_lines=None, extra=""):
    lines = [f"failure at {10 * k + 5.5:.2f} ns: hits 0001, expected 0000"
             for k in range(failures if failure_lines is None else failure_lines)]
    lines += [
        "seed = 1",
        "cycles = 5466",
        "searches = 1852",
        "results = 1851",
        "flags_at_dhr = 1011",
        "flags_at_dhr_plus_one = 1389",
        "writes = 910",
        "pulses = 910",
        f"checks = {checks}",
        f"failures = {failures}",
        "logic_tb.sv:568: $finish called at 54656000 (1ps)",
    ]
    return "\n".join(lines) + "\n" + extra


def reset_output(failures=0, unknown=0, checks=7848):
    lines = [f"failure at {100 * k:.2f} ns: TRIM 000, not code 4" for k in range(failures)]
    if unknown:
        lines.append(f"unknown at 95.00 ns: {unknown} output bits at the end of reset 0: x")
    lines += [f"reset_failures = {failures}", f"reset_checks = {checks}", f"unknown_outputs = {unknown}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_known_figures():
    figures = logic.read_summary(main_output(checks=75855, failures=3), MAIN)
    assert figures["checks"] == 75855
    assert figures["failures"] == 3
    assert figures["results"] == 1851
    assert figures["flags_at_dhr_plus_one"] == 1389

    figures = logic.read_summary(reset_output(failures=2, unknown=17), RESET)
    assert figures == {"reset_failures": 2, "reset_checks": 7848, "unknown_outputs": 17}


def test_missing_summary_raises():
    text = main_output().replace("failures = 0\n", "")
    with pytest.raises(LogicError, match="no failures"):
        logic.read_summary(text, MAIN)
    with pytest.raises(LogicError, match="no unknown_outputs"):
        logic.read_summary(reset_output().replace("unknown_outputs = 0\n", ""), RESET)
    with pytest.raises(LogicError):
        logic.read_summary("", MAIN)


def test_repeated_summary_raises():
    with pytest.raises(LogicError, match="twice"):
        logic.read_summary(main_output(extra="checks = 80000\n"), MAIN)


@pytest.mark.parametrize("value", ["12x", "nan", "1.5", "", "x"])
def test_garbled_summary_raises(value):
    text = main_output().replace("checks = 80000", f"checks = {value}")
    with pytest.raises(LogicError):
        logic.read_summary(text, MAIN)


def test_negative_count_raises():
    with pytest.raises(LogicError, match="below zero"):
        logic.read_summary(reset_output().replace("unknown_outputs = 0", "unknown_outputs = -1"), RESET)


def test_too_few_checks_raises():
    floor = MAIN.floors["checks"]
    logic.read_summary(main_output(checks=floor), MAIN)
    with pytest.raises(LogicError, match="floor"):
        logic.read_summary(main_output(checks=floor - 1), MAIN)
    with pytest.raises(LogicError, match="floor"):
        logic.read_summary(reset_output(checks=RESET.floors["reset_checks"] - 1), RESET)


def test_failure_lines_must_match_count():
    with pytest.raises(LogicError, match="failure lines"):
        logic.read_summary(main_output(failures=2, failure_lines=1), MAIN)
    with pytest.raises(LogicError, match="failure lines"):
        logic.read_summary(main_output(failures=0, failure_lines=1), MAIN)


def test_fatal_line_raises():
    with pytest.raises(LogicError, match="FATAL"):
        logic.read_summary(main_output(extra="FATAL: logic_tb.sv:300: no end\n"), MAIN)


# ------------------------------------------------------------------------------
# Figures printed by the command
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tt_failures, ss_failures, reset_failures", [(2, 0, 0), (0, 3, 0), (0, 0, 4), (4, 1, 2)])
def test_failures_add_every_run(monkeypatch, tmp_path, capsys, tt_failures, ss_failures, reset_failures):
    texts = {("logic", "tt"): main_output(failures=tt_failures),
             ("logic", "ss"): main_output(failures=ss_failures),
             ("logic_reset", "tt"): reset_output(failures=reset_failures, unknown=5)}
    monkeypatch.setattr(logic, "run_bench",
                        lambda bench, folder, seed, table="tt": texts[(bench.name, table)])
    assert logic.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["failures"] == str(tt_failures + ss_failures + reset_failures)
    assert printed["bench_failures_tt"] == str(tt_failures)
    assert printed["bench_failures_ss"] == str(ss_failures)
    assert printed["reset_failures"] == str(reset_failures)
    assert printed["unknown_outputs"] == "5"
    assert printed["checks_tt"] == "80000"


def test_garbled_run_exits_nonzero(monkeypatch, tmp_path):
    texts = {"logic": main_output().replace("checks = 80000", "checks = "),
             "logic_reset": reset_output()}
    monkeypatch.setattr(logic, "run_bench", lambda bench, folder, seed, table="tt": texts[bench.name])
    assert logic.main(["--dir", str(tmp_path)]) == 1


def test_table_supply(tmp_path):
    table = tmp_path / "ss.txt"
    table.write_text("# levels\ncorner ss\nvdd 1.0800\ndecision_ns 1.4\n")
    assert logic.table_supply(table) == pytest.approx(1.08)
    table.write_text("corner ss\nvdd 1.08\nvdd 1.2\n")
    with pytest.raises(LogicError, match="2 vdd lines"):
        logic.table_supply(table)
    table.write_text("corner ss\nvdd 1080\n")
    with pytest.raises(LogicError, match="not a core supply"):
        logic.table_supply(table)
    with pytest.raises(LogicError, match="level table"):
        logic.table_supply(tmp_path / "missing.txt")


def test_no_run_folder_exits_nonzero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 2


# ------------------------------------------------------------------------------
# Both benches end to end
# ------------------------------------------------------------------------------

def test_benches_pass(tmp_path, capsys):
    assert logic.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["failures"] == "0"
    assert printed["unknown_outputs"] == "0"
    assert int(printed["checks_tt"]) >= MAIN.floors["checks"]
    assert int(printed["checks_ss"]) >= MAIN.floors["checks"]
