# ------------------------------------------------------------------------------
# test_supply.py  stepped supply sources and their starts
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nanta import supply, trim
from nanta.measure import MeasureError
from nanta.stimulus import Schedule, distance
from nanta.trim import TrimFailure

KEY = "1X01011001X0X101"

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
    lines = supply.step_sources([(search, 1, 3.5)], 1.08)
    vdd, vss = step_points(lines, "Vdd"), step_points(lines, "Vss")
    assert vdd[1:] == [(3.5, 1.08), (4.5, pytest.approx(0.98)), (7.5, pytest.approx(0.98)), (8.5, 1.08)]
    assert vss[1:] == [(3.5, 0.0), (4.5, 0.05), (7.5, 0.05), (8.5, 0.0)]
    assert "Ldd vdd_rail vdd 1e-09" in lines and "Rss vss_src vss_rail 1.0" in lines


def test_reverse_step_takes_vdd_up_and_ground_down():
    schedule = Schedule()
    schedule.search(KEY, 0, 4)
    search = schedule.search(KEY, 0, 4)
    vdd = step_points(supply.step_sources([(search, -1, 4.5)], 1.2), "Vdd")
    vss = step_points(supply.step_sources([(search, -1, 4.5)], 1.2), "Vss")
    assert vdd[2] == (14.5 + 1.0, pytest.approx(1.3))
    assert vss[2] == (15.5, pytest.approx(-0.05))


@pytest.mark.parametrize("start", [7.0, 6.5])
def test_step_must_be_held_before_release(start):
    search = Schedule().search(KEY, 0, 4)
    with pytest.raises(MeasureError):
        supply.step_sources([(search, 1, start)], 1.2)


@pytest.mark.parametrize("direction", sorted(supply.DIRECTIONS))
def test_ci_steps_cross_the_compare_instant(direction):
    compare = Schedule().search(KEY, 0, 4).compare
    starts = supply.SUPPLY_STARTS[direction]
    assert any(start < compare < start + supply.STEP_EDGE for start in starts)


def test_every_sweep_start_is_held():
    schedule = Schedule()
    steps = [(schedule.search(KEY, 0, 4), 1, start) for start in supply.SWEEP_STARTS]
    supply.step_sources(steps, 1.2)


@pytest.mark.parametrize("direction", sorted(supply.DIRECTIONS))
def test_every_step_is_held_through_the_flag_read(direction):
    schedule = Schedule()
    starts = supply.SUPPLY_STARTS[direction] + supply.SWEEP_STARTS
    steps = [(schedule.search(KEY, 0, 4), supply.DIRECTIONS[direction], start) for start in starts]
    lines = supply.step_sources(steps, 1.2)
    vdd, vss = step_points(lines, "Vdd"), step_points(lines, "Vss")
    sign = supply.DIRECTIONS[direction]
    for k, (search, _, start) in enumerate(steps):
        # points of this step: its start, its level, its release, its end
        begin, level, release, end = vdd[1 + 4 * k:5 + 4 * k]
        assert begin[0] == pytest.approx(search.start + start)
        assert release[0] > search.flag_read
        landed = max(search.flag_read, level[0])
        assert np.interp(landed, *zip(*vdd)) == pytest.approx(1.2 - sign * 0.1)
        assert np.interp(landed, *zip(*vss)) == pytest.approx(sign * 0.05)


def test_step_released_before_the_flag_read_is_refused(monkeypatch):
    search = Schedule().search(KEY, 0, 4)
    monkeypatch.setattr(supply, "STEP_RELEASE", search.flag_read - search.start)
    with pytest.raises(MeasureError, match="before the flag is read"):
        supply.step_sources([(search, 1, 2.0)], 1.2)



# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def test_supply_plan_trims_then_reads_the_quiet_margin_then_steps():
    words, keys = trim.load_test_words()
    plan = supply.plan_supply(words[0], keys, supply.SUPPLY_STARTS)
    searches = plan.schedule.searches()
    assert len(searches) == 8 + 2 + 56 and len(plan.steps) == 56
    assert searches[:8] == plan.trim.slots["tmr"] + plan.trim.slots["tmm"]
    assert plan.trim.dhr == supply.TRIM_DHR == 3
    assert searches[8:10] == plan.quiet and searches[10:] == [search for search, _, _ in plan.steps]
    assert [(search.dhr, distance(words[0], search.key)) for search in plan.quiet] == [(3, 3), (3, 4)]
    assert not any(search.tmr or search.tmm for search in searches[8:])
    assert plan.steps[0][0].start == plan.quiet[-1].start + plan.quiet[-1].length
    assert plan.trim.slots["tmr"][0].start == pytest.approx(3.0 + 2 * 4.0)
    supply.step_sources(plan.steps, 1.2)


def test_sweep_plan_takes_its_two_dhrs_at_every_start():
    words, keys = trim.load_test_words()
    plan = supply.plan_supply(words[0], keys, {"up": supply.SWEEP_STARTS}, supply.SWEEP_DHR)
    assert len(plan.schedule.searches()) == 8 + 2 + 4 * len(supply.SWEEP_STARTS)
    assert {search.dhr for search, _, _ in plan.steps} == {0, 3}
    assert {direction for _, direction, _ in plan.steps} == {-1}


# ------------------------------------------------------------------------------
# Figures of a run
# ------------------------------------------------------------------------------

def outcome(order=1):
    """Two quiet searches, then two under VDD down at 2.0 ns and two under
    VDD up at 4.75 ns. The slowest flag and the smallest margins sit in
    different searches, and order -1 reverses the quiet and the stepped
    ones."""
    schedule = Schedule()
    searches = [schedule.search(KEY, 0, 4) for _ in range(6)]
    steps = [None, None, (1, 2.0), (1, 2.0), (-1, 4.75), (-1, 4.75)]
    wrong = ["", "FLAG at IG + 5 ns is not the decided flag", "", "no decision before CP falls", "", ""]
    times = [4.1, 5.3, 4.9, 5.6, 4.2, 4.4]
    margins = [0.046, 0.039, 0.031, 0.044, 0.052, 0.027]
    order_of = list(range(2))[::order] + list(range(2, 6))[::order]
    return supply.Outcome(KEY, [searches[k] for k in order_of], [steps[k] for k in order_of],
                          [wrong[k] for k in order_of], [times[k] for k in order_of],
                          [margins[k] for k in order_of], (0.012, 0.020))


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


class Trimmed:
    code, dhr, centre, searches = 5, 3, 5.0, 8
    changes = {"tmr": 6.5, "tmm": 3.5}


@pytest.mark.parametrize("order", [1, -1])
def test_show_supply_takes_every_search_in_either_order(capsys, order):
    supply.show_supply(Trimmed, outcome(order))
    text = capsys.readouterr().out
    found = figures(text)
    assert found["flag_errors"] == 2
    assert found["search_time_ns"] == pytest.approx(5.6)
    assert found["margin_mv"] == pytest.approx(27.0)
    assert found["margin_quiet_mv"] == pytest.approx(39.0)
    assert found["searches"] == 14 and found["step_searches"] == 4 and found["flag_searches"] == 8
    assert (found["code"], found["change_tmr"], found["change_tmm"], found["flag_centre"]) == (5, 6.5, 3.5, 5.0)
    assert "wrong flag: quiet supply" in text and "wrong flag: VDD down at 2.00 ns" in text
    assert "margin +44.0 mV, no decision before CP falls" in text
    assert "margin +39.0 mV, FLAG at IG + 5 ns" in text
    assert "slowest flag: 5.600 ns, VDD down at 2.00 ns" in text


@pytest.mark.parametrize("order", [1, -1])
def test_start_figures_keep_to_their_start(order):
    result = outcome(order)
    errors, margin, time = supply.start_figures(result, 2.0)
    assert (errors, margin, time) == (1, pytest.approx(0.031), pytest.approx(5.6))
    errors, margin, time = supply.start_figures(result, 4.75)
    assert (errors, margin, time) == (0, pytest.approx(0.027), pytest.approx(4.4))


def test_start_figures_refuse_a_start_not_run():
    with pytest.raises(MeasureError):
        supply.start_figures(outcome(), 3.0)


@pytest.mark.parametrize("failure, message", [
    (TrimFailure("TMR high, D_HR 3, code 6: word 0 has no flag at IG + 5 ns"),
     "the trim from flags found no code, so no step can be judged: TMR high, D_HR 3, code 6"),
    (MeasureError("vector v(flag0) holds no data"), "supply bench failed: vector v(flag0) holds no data"),
])
def test_bench_fails_without_a_trim_or_a_measurement(monkeypatch, capsys, failure, message):
    def run(*args):
        raise failure

    monkeypatch.setattr(supply, "supply_run", run)
    assert supply.main([]) == 1 and supply.main(["--sweep", "down"]) == 1
    assert message in capsys.readouterr().err
