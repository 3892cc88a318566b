# ------------------------------------------------------------------------------
# test_trim.py  trim decisions and the trim case
# ------------------------------------------------------------------------------

import math

import pytest

from nanta import trim
from nanta.measure import MeasureError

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


def test_pair_margins_take_each_dhr_from_its_own_searches():
    # ML(1) reads 1.100 V in the search at D_HR 0 and 1.096 V at D_HR 1,
    # where one more RF stack hangs on the line
    pairs = {0: (1.20, 1.100), 1: (1.096, 0.95)}
    rl = {0: 1.15, 1: 1.03}
    margins = trim.pair_margins(pairs, rl)
    assert margins[0] == pytest.approx(0.050)
    assert margins[1] == pytest.approx(0.066)
    composed = trim.line_margins({0: 1.20, 1: 1.096, 2: 0.95}, rl)
    assert composed[0] == pytest.approx(0.050) and composed[1] == pytest.approx(0.066)
    assert trim.pair_margins({0: (1.20, 1.125)}, {0: 1.15})[0] == pytest.approx(0.025)


@pytest.mark.parametrize("pairs, rl", [
    ({0: (1.2, 1.1)}, {}),
    ({0: (1.2, 1.1)}, {0: 1.15, 1: 1.0}),
    ({0: (1.2,)}, {0: 1.15}),
])
def test_pair_margins_refuse_missing_levels(pairs, rl):
    with pytest.raises(MeasureError):
        trim.pair_margins(pairs, rl)


def test_pair_balance_picks_the_worst_in_either_order():
    pairs = {dhr: (ML[dhr], ML[dhr + 1]) for dhr in range(4)}
    rl = {0: 1.150, 1: 0.980, 2: 0.840, 3: 0.700}
    assert trim.pair_balance(pairs, rl) == pytest.approx((0.039, 0.048))
    backward = dict(reversed(list(pairs.items())))
    assert trim.pair_balance(backward, rl) == pytest.approx((0.039, 0.048))
    lowered = {**pairs, 2: (ML[2], ML[3] + 0.030)}
    assert trim.pair_balance(lowered, rl) == pytest.approx((0.039, 0.038))


def test_level_plan_reads_both_levels_of_every_dhr_under_its_own_code():
    assert sorted(trim.LEVEL_PLAN) == [(d, dhr) for dhr in range(4) for d in (dhr, dhr + 1)]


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
# Case
# ------------------------------------------------------------------------------

def test_trim_keys_lie_at_their_distances_through_disjoint_bits():
    words, keys = trim.load_test_words()
    assert len(words) == 2 and len(keys) == 5
    assert trim.mismatches(words[0], keys[4]) == {0, 1, 2, 6}
    assert trim.mismatches(words[1], keys[4]) == {4, 8, 11, 15}


def test_mismatches_skip_dont_care_and_masked_bits():
    assert trim.mismatches("X" * 15 + "1", "X" * 16) == set()
    assert trim.mismatches("10" + "X" * 14, "01" + "X" * 14) == {15, 14}
    assert trim.mismatches("1X" + "0" * 14, "X0" + "0" * 14) == set()


@pytest.mark.parametrize("case, message", [
    ({"words": ["X0X1X11X01XX1101"], "keys": []}, "two words"),
    ({"words": ["X0X1X11X01XX1101", "10X101100XX01XXX"], "keys": ["1X01011001X0X101"] * 4}, "distances 0 to 4"),
    # the second word stores the keys' bits where the first one mismatches
    ({"words": ["X0X1X11X01XX1101", WORD],
      "keys": ["1X01011001X0X101", "0X01011001X0X100", "0X01111001X0X110", "0X01111101X0X010",
               "0X01111100X1X010"]}, "trim key 1 lies at distance 2 from word 1"),
    ({"words": [WORD, WORD],
      "keys": ["1X01011001X0X101", "1X01011001X0X100", "1X01011001X0X110", "1X01011001X0X010",
               "1X01011011X0X010"]}, "both trim words mismatch the keys on bits \\[0, 1, 2, 7\\]"),
])
def test_trim_case_refused_unless_disjoint_and_at_its_distances(monkeypatch, case, message):
    monkeypatch.setattr(trim.decks, "load_case", lambda name: case)
    with pytest.raises(MeasureError, match=message):
        trim.load_test_words()
