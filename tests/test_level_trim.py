# ------------------------------------------------------------------------------
# test_level_level_trim.py  trim decisions and figures from line levels
# ------------------------------------------------------------------------------

import math

import pytest

from nanta import level_trim
from nanta.measure import MeasureError

# ML levels with steps of 144, 140, 133 and 120 mV, as at tt
ML = {0: 1.189, 1: 1.045, 2: 0.905, 3: 0.772, 4: 0.652}


def reference(offset, per_code=0.006):
    """RL for every D_HR at each code: midway between ML(D_HR) and
    ML(D_HR + 1) at code 4 plus offset, falling per_code a code."""
    return {code: {dhr: (ML[dhr] + ML[dhr + 1]) / 2 + offset - per_code * (code - 4) for dhr in range(4)}
            for code in level_trim.CODES}


def bisect(rl_by_code, probes=3):
    """The level procedure on known levels: (code, codes probed)."""
    probed = []

    def probe(code):
        probed.append(code)
        return {0: rl_by_code[code], 1: rl_by_code[code]}

    pairs = {dhr: (ML[dhr], ML[dhr + 1]) for dhr in range(4)}
    code, rl = level_trim.bisect_levels({0: pairs, 1: pairs}, {0: rl_by_code[4], 1: rl_by_code[4]}, probe, probes)
    assert sorted(rl[1]) == sorted([4] + probed)
    return code, probed


def brute_force(rl_by_code):
    return max(sorted(rl_by_code), key=lambda c: (min(level_trim.line_margins(ML, rl_by_code[c]).values()), -c))


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def test_line_margins_take_the_nearer_level():
    ml = {0: 1.20, 1: 1.10, 2: 0.95}
    rl = {0: 1.17, 1: 1.00}
    margins = level_trim.line_margins(ml, rl)
    assert margins[0] == pytest.approx(0.03)
    assert margins[1] == pytest.approx(0.05)


def test_line_margins_go_negative_when_the_reference_is_outside():
    margins = level_trim.line_margins({0: 1.2, 1: 1.1}, {0: 1.25})
    assert margins[0] == pytest.approx(-0.05)


def test_line_margins_need_the_level_below():
    with pytest.raises(MeasureError):
        level_trim.line_margins({0: 1.2}, {0: 1.15})


def test_pair_margins_take_each_dhr_from_its_own_searches():
    # ML(1) reads 1.100 V in the search at D_HR 0 and 1.096 V at D_HR 1,
    # where one more RF stack hangs on the line
    pairs = {0: (1.20, 1.100), 1: (1.096, 0.95)}
    rl = {0: 1.15, 1: 1.03}
    margins = level_trim.pair_margins(pairs, rl)
    assert margins[0] == pytest.approx(0.050)
    assert margins[1] == pytest.approx(0.066)
    composed = level_trim.line_margins({0: 1.20, 1: 1.096, 2: 0.95}, rl)
    assert composed[0] == pytest.approx(0.050) and composed[1] == pytest.approx(0.066)
    assert level_trim.pair_margins({0: (1.20, 1.125)}, {0: 1.15})[0] == pytest.approx(0.025)


@pytest.mark.parametrize("pairs, rl", [
    ({0: (1.2, 1.1)}, {}),
    ({0: (1.2, 1.1)}, {0: 1.15, 1: 1.0}),
    ({0: (1.2,)}, {0: 1.15}),
])
def test_pair_margins_refuse_missing_levels(pairs, rl):
    with pytest.raises(MeasureError):
        level_trim.pair_margins(pairs, rl)


def test_pair_balance_picks_the_worst_in_either_order():
    pairs = {dhr: (ML[dhr], ML[dhr + 1]) for dhr in range(4)}
    rl = {0: 1.150, 1: 0.980, 2: 0.840, 3: 0.700}
    assert level_trim.pair_balance(pairs, rl) == pytest.approx((0.039, 0.048))
    backward = dict(reversed(list(pairs.items())))
    assert level_trim.pair_balance(backward, rl) == pytest.approx((0.039, 0.048))
    lowered = {**pairs, 2: (ML[2], ML[3] + 0.030)}
    assert level_trim.pair_balance(lowered, rl) == pytest.approx((0.039, 0.038))


def test_balance_splits_upper_and_lower():
    rl = {0: 1.150, 1: 0.980, 2: 0.840, 3: 0.700}
    upper, lower = level_trim.balance(ML, rl)
    assert upper == pytest.approx(0.039)
    assert lower == pytest.approx(0.048)


def test_balance_picks_the_worst_in_either_order():
    rl = {0: 1.150, 1: 0.980, 2: 0.840, 3: 0.700}
    backward = dict(reversed(list(rl.items())))
    assert level_trim.balance(ML, rl) == pytest.approx(level_trim.balance(ML, backward))
    assert level_trim.balance(dict(reversed(list(ML.items()))), rl) == pytest.approx(level_trim.balance(ML, rl))


@pytest.mark.parametrize("rl", [{0: 1.1, 1: 0.98, 2: 0.84}, {}, {0: 1.1, 1: 0.98, 2: 0.84, 4: 0.7}])
def test_balance_needs_every_dhr(rl):
    with pytest.raises(MeasureError):
        level_trim.balance(ML, rl)


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [x / 1000 for x in range(-30, 31, 3)])
def test_bisection_finds_the_best_code(offset):
    levels = reference(offset)
    code, probes = bisect(levels)
    assert code == brute_force(levels)
    assert 2 <= len(probes) <= 3


def test_bisection_known_answers():
    # RL 11 mV high at code 4 needs two codes more; 11 mV low, two less
    assert bisect(reference(+0.011)) == (6, [6, 5])
    assert bisect(reference(-0.011)) == (2, [2, 3])
    assert bisect(reference(-0.029)) == (0, [2, 1, 0])


def test_bisection_fails_when_its_probes_run_out():
    with pytest.raises(MeasureError, match="within 1 probes"):
        bisect(reference(+0.011), probes=1)


def test_bisection_ends_at_the_range():
    assert bisect(reference(+0.100))[0] == 7
    assert bisect(reference(-0.100))[0] == 0


def test_next_code_ignores_reading_order():
    levels = reference(0.004)
    readings = {c: level_trim.balance(ML, levels[c]) for c in (4, 6)}
    backward = dict(reversed(list(readings.items())))
    assert level_trim.next_code(readings) == level_trim.next_code(backward) == 5


def test_best_code_picks_the_larger_smaller_margin_in_either_order():
    readings = {3: (0.040, 0.070), 4: (0.055, 0.052)}
    assert level_trim.best_code(readings) == 4
    assert level_trim.best_code(dict(reversed(list(readings.items())))) == 4
    assert level_trim.best_code({3: (0.030, 0.060), 4: (0.060, 0.025)}) == 3


def test_best_code_breaks_ties_on_the_lower_code():
    assert level_trim.best_code({5: (0.050, 0.040), 4: (0.040, 0.050)}) == 4


@pytest.mark.parametrize("readings", [
    {},
    {4: (0.05, math.nan)},
    {4: (0.05,)},
    {9: (0.05, 0.06)},
    {3: (0.02, 0.08), 5: (0.08, 0.02), 6: (0.01, 0.09)},
])
def test_bracket_refuses_garbled_readings(readings):
    with pytest.raises(MeasureError):
        level_trim.next_code(readings)


def test_check_falling_accepts_a_falling_reference():
    level_trim.check_falling({c: reference(0)[c] for c in (4, 6, 5)})


def test_check_falling_refuses_a_rise():
    levels = {c: reference(0)[c] for c in (4, 5)}
    levels[5][2] = levels[4][2] + 0.001
    with pytest.raises(MeasureError):
        level_trim.check_falling(levels)


def plan(code, ml=ML, rl_offset=0.0):
    """Readings of the level plan at a code: ML(D_HR) and ML(D_HR + 1) at
    each D_HR, the RL midway."""
    lines = []
    for dhr in range(4):
        rl = (ml[dhr] + ml[dhr + 1]) / 2 + rl_offset
        lines += [level_trim.Line(dhr, dhr, code, False, False, ml[dhr], rl),
                  level_trim.Line(dhr + 1, dhr, code, False, False, ml[dhr + 1], rl)]
    return lines


def with_pin(line, pin, ml=0.0, rl=0.0):
    """A line's search repeated with one test pin high, its levels moved."""
    return level_trim.Line(line.distance, line.dhr, line.code, pin == "tmr", pin == "tmm", line.ml + ml, line.rl + rl)


def test_levels_at_take_each_dhr_from_its_own_searches():
    lines = plan(4) + plan(6, rl_offset=-0.012)
    pairs, rl = level_trim.levels_at(lines, 6)
    assert pairs[1] == (ML[1], ML[2])
    assert rl[3] == pytest.approx((ML[3] + ML[4]) / 2 - 0.012)
    assert level_trim.levels_at(list(reversed(lines)), 4)[1][0] == pytest.approx((ML[0] + ML[1]) / 2)


def test_levels_at_skip_searches_with_a_test_pin_high():
    lines = plan(4)
    lines[3:4] = []
    lines.append(with_pin(plan(4)[3], "tmr", rl=-0.06))
    with pytest.raises(MeasureError, match="distance 2, D_HR 1, code 4"):
        level_trim.levels_at(lines, 4)


def test_levels_at_need_the_code_read():
    with pytest.raises(MeasureError, match="code 5"):
        level_trim.levels_at(plan(4), 5)


def test_smallest_step_over_every_word_in_either_order():
    pairs = {dhr: (ML[dhr], ML[dhr + 1]) for dhr in range(4)}
    assert level_trim.smallest_step({0: pairs}) == 3
    narrow = {**pairs, 0: (ML[0], ML[0] - 0.110)}
    assert level_trim.smallest_step({0: pairs, 1: narrow}) == 0
    assert level_trim.smallest_step({1: narrow, 0: pairs}) == 0
    assert level_trim.smallest_step({0: dict(reversed(list(narrow.items())))}) == 0


def test_smallest_step_takes_the_lower_dhr_on_a_tie():
    assert level_trim.smallest_step({0: {2: (0.9, 0.8), 1: (1.0, 0.9)}}) == 1


@pytest.mark.parametrize("pairs_by_word", [{}, {0: {}}, {0: {0: (1.2, math.nan)}}])
def test_smallest_step_refuses_missing_levels(pairs_by_word):
    with pytest.raises(MeasureError):
        level_trim.smallest_step(pairs_by_word)


def test_test_shifts_read_each_pin_on_its_own_line():
    lines = plan(4)
    # TMR lowers the RL by 58 mV at distance 4, TMM the ML by 61 mV at
    # distance 3; each also moves the other line, which must not count
    lines += [with_pin(lines[7], "tmr", ml=-0.004, rl=-0.058), with_pin(lines[6], "tmm", ml=-0.061, rl=-0.003)]
    found = level_trim.test_shifts(lines)
    half = (ML[3] - ML[4]) / 2
    assert [entry[0] for entry in found] == ["tmr", "tmm"]
    assert found[0][1:] == pytest.approx((0.058, half, 0.004))
    assert found[1][1:] == pytest.approx((0.061, half, 0.003))


def test_test_shifts_read_a_shift_that_raises_its_line_as_negative():
    lines = plan(4)
    lines += [with_pin(lines[7], "tmr", rl=+0.058), with_pin(lines[6], "tmm", ml=-0.060)]
    assert level_trim.test_shifts(lines)[0][1] == pytest.approx(-0.058)


def test_test_shifts_need_a_twin_at_the_same_code():
    lines = plan(4) + [with_pin(plan(6)[7], "tmr", rl=-0.058), with_pin(plan(4)[6], "tmm", ml=-0.06)]
    with pytest.raises(MeasureError, match="TMR"):
        level_trim.test_shifts(lines)
    with pytest.raises(MeasureError, match="both test pins"):
        level_trim.test_shifts(plan(4) + [level_trim.Line(4, 3, 4, True, True, 0.6, 0.6)])


def test_worst_test_shift_in_either_order():
    found = [("tmr", 0.0600, 0.0586, 0.0), ("tmr", 0.0540, 0.0586, 0.0), ("tmr", 0.0590, 0.0586, 0.0)]
    assert level_trim.worst_test_shift(found) == found[1]
    assert level_trim.worst_test_shift(list(reversed(found))) == found[1]
    with pytest.raises(MeasureError):
        level_trim.worst_test_shift([])


def test_ml_shift_against_code_4_in_the_same_test_pin_state():
    lines = plan(4) + plan(2)
    lines[9] = level_trim.Line(1, 0, 2, False, False, ML[1] - 0.0012, lines[9].rl)
    # TMR moves the ML by 1.9 mV at code 4 and 2.4 mV at code 2: a code
    # shift of 0.5 mV with TMR high, and none of it counts with the pins low
    lines.append(with_pin(plan(4)[7], "tmr", ml=+0.0019, rl=-0.058))
    lines.append(with_pin(plan(2)[7], "tmr", ml=+0.0024, rl=-0.058))
    lines.append(with_pin(plan(4)[6], "tmm", ml=-0.060))
    for order in (lines, list(reversed(lines))):
        move, line = level_trim.ml_shift(order)
        assert move == pytest.approx(-0.0012) and not line.tmr
        move, line = level_trim.ml_shift(order, tmr=True)
        assert move == pytest.approx(0.0005) and line.tmr and line.code == 2


def test_ml_shift_needs_a_code_4_reading():
    with pytest.raises(MeasureError, match="code 4"):
        level_trim.ml_shift(plan(2))
    with pytest.raises(MeasureError, match="TMR high"):
        level_trim.ml_shift(plan(4) + [with_pin(plan(2)[7], "tmr", ml=0.001)], tmr=True)
    with pytest.raises(MeasureError):
        level_trim.ml_shift(plan(4), tmr=True)
