# ------------------------------------------------------------------------------
# test_trim.py  trim decisions, code pins, steps and their failure paths
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from nanta import trim
from nanta.measure import MeasureError
from nanta.stimulus import Schedule

WORD = "10X1011001X01101"
KEY = "1X01011001X0X101"

# ML levels with steps of 144, 140, 133 and 120 mV, as at tt
ML = {0: 1.189, 1: 1.045, 2: 0.905, 3: 0.772, 4: 0.652}


def reference(offset, per_code=0.006):
    """RL for every D_HR at each code: midway between ML(D_HR) and
    ML(D_HR + 1) at code 4 plus offset, falling per_code a code."""
    return {code: {dhr: (ML[dhr] + ML[dhr + 1]) / 2 + offset - per_code * (code - 4) for dhr in range(4)}
            for code in trim.CODES}


def bisect(rl_by_code):
    """The procedure's decision loop on known levels: (code, probes)."""
    readings = {4: trim.balance(ML, rl_by_code[4])}
    probes = []
    while (code := trim.next_code(readings)) is not None:
        probes.append(code)
        readings[code] = trim.balance(ML, rl_by_code[code])
    return trim.best_code(readings), probes


def brute_force(rl_by_code):
    return max(sorted(rl_by_code), key=lambda c: (min(trim.line_margins(ML, rl_by_code[c]).values()), -c))


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def test_line_margins_take_the_nearer_level():
    ml = {0: 1.20, 1: 1.10, 2: 0.95}
    rl = {0: 1.17, 1: 1.00}
    margins = trim.line_margins(ml, rl)
    assert margins[0] == pytest.approx(0.03)
    assert margins[1] == pytest.approx(0.05)


def test_line_margins_go_negative_when_the_reference_is_outside():
    margins = trim.line_margins({0: 1.2, 1: 1.1}, {0: 1.25})
    assert margins[0] == pytest.approx(-0.05)


def test_line_margins_need_the_level_below():
    with pytest.raises(MeasureError):
        trim.line_margins({0: 1.2}, {0: 1.15})


def test_balance_splits_upper_and_lower():
    rl = {0: 1.150, 1: 0.980, 2: 0.840, 3: 0.700}
    upper, lower = trim.balance(ML, rl)
    assert upper == pytest.approx(0.039)
    assert lower == pytest.approx(0.048)


def test_balance_picks_the_worst_in_either_order():
    rl = {0: 1.150, 1: 0.980, 2: 0.840, 3: 0.700}
    backward = dict(reversed(list(rl.items())))
    assert trim.balance(ML, rl) == pytest.approx(trim.balance(ML, backward))
    assert trim.balance(dict(reversed(list(ML.items()))), rl) == pytest.approx(trim.balance(ML, rl))


@pytest.mark.parametrize("rl", [{0: 1.1, 1: 0.98, 2: 0.84}, {}, {0: 1.1, 1: 0.98, 2: 0.84, 4: 0.7}])
def test_balance_needs_every_dhr(rl):
    with pytest.raises(MeasureError):
        trim.balance(ML, rl)


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [x / 1000 for x in range(-30, 31, 3)])
def test_bisection_finds_the_best_code(offset):
    levels = reference(offset)
    code, probes = bisect(levels)
    assert code == brute_force(levels)
    assert 2 <= len(probes) <= trim.PROBES


def test_bisection_known_answers():
    # RL 11 mV high at code 4 needs two codes more; 11 mV low, two less
    assert bisect(reference(+0.011)) == (6, [6, 5])
    assert bisect(reference(-0.011)) == (2, [2, 3])
    assert bisect(reference(-0.029)) == (0, [2, 1, 0])


def test_bisection_ends_at_the_range():
    assert bisect(reference(+0.100))[0] == 7
    assert bisect(reference(-0.100))[0] == 0


def test_next_code_ignores_reading_order():
    levels = reference(0.004)
    readings = {c: trim.balance(ML, levels[c]) for c in (4, 6)}
    backward = dict(reversed(list(readings.items())))
    assert trim.next_code(readings) == trim.next_code(backward) == 5


def test_best_code_picks_the_larger_smaller_margin_in_either_order():
    readings = {3: (0.040, 0.070), 4: (0.055, 0.052)}
    assert trim.best_code(readings) == 4
    assert trim.best_code(dict(reversed(list(readings.items())))) == 4
    assert trim.best_code({3: (0.030, 0.060), 4: (0.060, 0.025)}) == 3


def test_best_code_breaks_ties_on_the_lower_code():
    assert trim.best_code({5: (0.050, 0.040), 4: (0.040, 0.050)}) == 4


@pytest.mark.parametrize("readings", [
    {},
    {4: (0.05, math.nan)},
    {4: (0.05,)},
    {9: (0.05, 0.06)},
    {3: (0.02, 0.08), 5: (0.08, 0.02), 6: (0.01, 0.09)},
])
def test_bracket_refuses_garbled_readings(readings):
    with pytest.raises(MeasureError):
        trim.next_code(readings)


def test_check_falling_accepts_a_falling_reference():
    trim.check_falling({c: reference(0)[c] for c in (4, 6, 5)})


def test_check_falling_refuses_a_rise():
    levels = {c: reference(0)[c] for c in (4, 5)}
    levels[5][2] = levels[4][2] + 0.001
    with pytest.raises(MeasureError):
        trim.check_falling(levels)


def test_code_shift_takes_the_largest_movement():
    probes = [{0: ML[0] + 0.0005, 1: ML[1]}, {0: ML[0], 3: ML[3] - 0.0021}]
    assert trim.code_shift(ML, probes) == pytest.approx(0.0021)
    assert trim.code_shift(ML, list(reversed(probes))) == pytest.approx(0.0021)


def test_code_shift_needs_readings():
    with pytest.raises(MeasureError):
        trim.code_shift(ML, [])


# ------------------------------------------------------------------------------
# Trim code pins
# ------------------------------------------------------------------------------

def test_code_source_edges_and_levels():
    source = trim.CodeSource(1.2)
    source.change(20.2, 6)
    source.horizon = 100.0
    assert source.level(0, 10.0) == 0.0
    assert source.level(2, 10.0) == pytest.approx(1.2)
    assert source.level(1, 20.2) == 0.0
    assert source.level(1, 20.25) == pytest.approx(0.6)
    assert source.level(1, 20.3) == pytest.approx(1.2)
    assert source.level(2, 30.0) == pytest.approx(1.2)
    assert source.code_at(20.0) == 4 and source.code_at(25.0) == 6


def test_code_source_refuses_time_past_its_horizon():
    source = trim.CodeSource(1.2, horizon=50.0)
    with pytest.raises(MeasureError):
        source.level(0, 50.5)


def test_code_source_refuses_a_change_in_simulated_time():
    source = trim.CodeSource(1.2, horizon=50.0)
    with pytest.raises(MeasureError):
        source.change(40.2, 3)
    with pytest.raises(ValueError):
        source.change(60.2, 8)


# ------------------------------------------------------------------------------
# Supply steps
# ------------------------------------------------------------------------------

def step_points(lines, name):
    text = " ".join(line.lstrip("+ ") for line in lines)
    body = text.split(f"{name} {name.lower()}_src 0 PWL(")[1].split(")")[0].split()
    return [(float(body[i].rstrip("n")), float(body[i + 1])) for i in range(0, len(body), 2)]


def test_steps_take_vdd_down_and_ground_up():
    schedule = Schedule()
    search = schedule.search(KEY, 0, 4)
    lines = trim.step_sources([(search, 1, 3.5)], 1.08)
    vdd, vss = step_points(lines, "Vdd"), step_points(lines, "Vss")
    assert vdd[1:] == [(3.5, 1.08), (4.5, pytest.approx(0.98)), (7.5, pytest.approx(0.98)), (8.5, 1.08)]
    assert vss[1:] == [(3.5, 0.0), (4.5, 0.05), (7.5, 0.05), (8.5, 0.0)]
    assert "Ldd vdd_rail vdd 1e-09" in lines and "Rss vss_src vss_rail 1.0" in lines


def test_reverse_step_takes_vdd_up_and_ground_down():
    schedule = Schedule()
    schedule.search(KEY, 0, 4)
    search = schedule.search(KEY, 0, 4)
    vdd = step_points(trim.step_sources([(search, -1, 4.5)], 1.2), "Vdd")
    vss = step_points(trim.step_sources([(search, -1, 4.5)], 1.2), "Vss")
    assert vdd[2] == (14.5 + 1.0, pytest.approx(1.3))
    assert vss[2] == (15.5, pytest.approx(-0.05))


@pytest.mark.parametrize("start", [7.0, 6.5])
def test_step_must_be_held_before_release(start):
    search = Schedule().search(KEY, 0, 4)
    with pytest.raises(MeasureError):
        trim.step_sources([(search, 1, start)], 1.2)


@pytest.mark.parametrize("direction", sorted(trim.DIRECTIONS))
def test_ci_steps_cross_the_compare_instant(direction):
    compare = Schedule().search(KEY, 0, 4).compare
    starts = trim.SUPPLY_STARTS[direction]
    assert any(start < compare < start + trim.STEP_EDGE for start in starts)


def test_every_sweep_start_is_held():
    schedule = Schedule()
    steps = [(schedule.search(KEY, 0, 4), 1, start) for start in trim.SWEEP_STARTS]
    trim.step_sources(steps, 1.2)


# ------------------------------------------------------------------------------
# Case, environment and sweep table
# ------------------------------------------------------------------------------

def test_trim_keys_lie_at_their_distances():
    word, keys = trim.load_test_word()
    assert word == WORD and len(keys) == 5


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_benches_need_their_environment(monkeypatch, tmp_path, missing):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(MeasureError):
        trim.environment()


@pytest.mark.parametrize("vdd", ["nan", "-1", "1.2V"])
def test_benches_refuse_a_garbled_supply(monkeypatch, tmp_path, vdd):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("*\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(MeasureError):
        trim.environment()


def sweep_run(folder, corner, direction, skip=None):
    log = Path(folder) / f"{corner}-{direction}" / "spec" / f"sweep_{direction}" / corner / "command.log"
    log.parent.mkdir(parents=True)
    lines = ["code = 4"]
    for k, start in enumerate(trim.SWEEP_STARTS):
        label = f"{round(start * 100):03d}"
        if label != skip:
            lines += [f"errors_{label} = {int(k == 6)}", f"margin_{label}_mv = {20 + k}"]
    log.write_text("\n".join(lines) + "\n")


def test_sweep_table_reads_every_run(tmp_path):
    for corner in ("tt", "ss"):
        for direction in trim.DIRECTIONS:
            sweep_run(tmp_path, corner, direction)
    lines = trim.sweep_table(tmp_path, corners=("tt", "ss"))
    assert len(lines) == len(trim.SWEEP_STARTS) + 2
    assert lines[7].split()[:3] == ["3.50", "1", "26.0"]
    assert lines[1].count("20.0 mV") == 4


def test_sweep_table_refuses_a_missing_run_or_figure(tmp_path):
    sweep_run(tmp_path, "tt", "down")
    with pytest.raises(MeasureError):
        trim.sweep_table(tmp_path, corners=("tt",))
    sweep_run(tmp_path, "tt", "up", skip="325")
    with pytest.raises(MeasureError):
        trim.sweep_table(tmp_path, corners=("tt",))


# ------------------------------------------------------------------------------
# ngspice in this process
# ------------------------------------------------------------------------------

needs_library = pytest.mark.skipif(not Path(trim.LIBRARY).is_file(), reason="no libngspice on this machine")


@needs_library
def test_code_stepped_between_halts(tmp_path):
    spice = trim.Spice(tmp_path / "steps.log")
    source = trim.CodeSource(1.0, horizon=10.2)
    spice.sources["vt0"] = lambda time: source.level(0, time)
    spice.load(["* steps", "Vt0 t0_src 0 dc 0 external", "Rt0 t0_src t0 50", "Ct0 t0 0 10f", ".end"])
    spice.command("save v(t0)")
    spice.advance(5.0, 20.0)
    assert spice.vector("time")[-1] == pytest.approx(5e-9)
    source.change(10.2, 5)
    spice.breakpoint(10.2)
    spice.breakpoint(10.3)
    source.horizon = math.inf
    spice.advance(20.0, 20.0)
    table = spice.table(["v(t0)"])
    time, level = table["time"] / trim.NS, table["v(t0)"]
    assert np.all(level[time <= 10.2] < 1e-9)
    assert np.interp(12.0, time, level) == pytest.approx(1.0, abs=1e-3)
    assert 10.2 in np.round(time, 9)


@needs_library
def test_failed_circuit_is_reported(tmp_path):
    spice = trim.Spice(tmp_path / "broken.log")
    with pytest.raises(MeasureError):
        spice.load(["* broken", "X1 a 0 no_such_cell", "R1 a 0 1k", ".end"])
        spice.advance(1.0, 2.0)


# ------------------------------------------------------------------------------
# Trim record
# ------------------------------------------------------------------------------

def record_log(folder, corner, code=4, margin_at=lambda c: 50.0 - 5 * abs(c - 4), drop=None, wrong=0):
    lines = [f"code = {code}", "margin_before_mv = 43.1", "margin_after_mv = 47.2", f"flag_errors = {wrong}"]
    lines += [f"ml_{d}_v = {1.2 - 0.14 * d:.3f}" for d in range(5)]
    for c in trim.CODES:
        lines += [f"every_rl_{dhr}_code_{c}_v = {1.13 - 0.14 * dhr - 0.007 * c:.4f}" for dhr in range(4)]
        lines.append(f"every_margin_code_{c}_mv = {margin_at(c)}")
    lines = [line for line in lines if not (drop and line.startswith(drop))]
    log = Path(folder) / "spec" / "trim_record" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("\n".join(["stdout noise", *lines]) + "\n")


def test_record_reads_every_corner(tmp_path):
    for corner in trim.RECORD_CORNERS:
        record_log(tmp_path, corner, code=6 if corner == "ss" else 4, wrong=3 if corner == "ff" else 0)
    runs = trim.record_figures(tmp_path)
    assert list(runs) == list(trim.RECORD_CORNERS)
    assert runs["ss"]["code"] == 6
    assert runs["tt"]["every_rl_3_code_7_v"] == pytest.approx(1.13 - 0.42 - 0.049)
    text = "\n".join(trim.record_text(runs, "build/trim"))
    assert "   * - 6 (chosen)" in text and "   * - 4 (chosen)" in text
    assert "generated by ``make trim``" in text
    rows = text.splitlines()
    ff = rows.index("   * - ff")
    assert rows[ff + 5] == "     - 3"
    assert rows[rows.index("   * - tt") + 5] == "     - 0"


def test_record_best_margin_over_codes(tmp_path):
    # best of the every-code margins, whichever end of the range it sits at
    for peak in (0, 7):
        folder = tmp_path / str(peak)
        for corner in trim.RECORD_CORNERS:
            record_log(folder, corner, margin_at=lambda c, peak=peak: 60.0 - 4 * abs(c - peak))
        text = trim.record_text(trim.record_figures(folder), "x")
        row = text.index("   * - tt")
        assert text[row + 4] == "     - 60.0"


def test_record_missing_run_or_figure_fails(tmp_path):
    for corner in trim.RECORD_CORNERS[:-1]:
        record_log(tmp_path, corner)
    with pytest.raises(MeasureError, match="no trim run at fs"):
        trim.record_figures(tmp_path)
    record_log(tmp_path, "fs", drop="every_margin_code_5")
    with pytest.raises(MeasureError, match="every_margin_code_5_mv"):
        trim.record_figures(tmp_path)


# ------------------------------------------------------------------------------
# Flags of every search
# ------------------------------------------------------------------------------

def test_flag_errors_add_every_word_against_the_test_word(monkeypatch):
    schedule = Schedule(word_lines=2)
    schedule.write({0: WORD, 1: WORD})
    near = WORD[:-1] + "0"
    searches = [schedule.search(KEY, 0), schedule.search(near, 1), schedule.search(near, 0)]
    seen = {}

    def search_errors(table, checked, expected, vdd, flag_node, outputs, budget_ns):
        seen[flag_node] = (expected, outputs, budget_ns)
        return {"v(flag0)": 2, "v(flag1)": 5}[flag_node], []

    monkeypatch.setattr(trim.measure, "search_errors", search_errors)
    bench = trim.Bench.__new__(trim.Bench)
    bench.words, bench.vdd = 2, 1.2
    assert trim.flag_errors(bench, {}, searches, WORD) == 7
    # KEY matches WORD with its masks; near lies at distance 1: flagged at D_HR 1, not 0
    assert seen["v(flag0)"][0] == [1, 1, 0]
    assert seen["v(flag1)"][1] == ["v(xword1.xlatch.outn)", "v(xword1.xlatch.outp)"]
    assert seen["v(flag0)"][2] == trim.DECISION_NS
