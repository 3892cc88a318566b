# ------------------------------------------------------------------------------
# test_flag_trim.py  change codes, medians and codes searched
# ------------------------------------------------------------------------------

import math

import pytest

from nanta import flag_trim
from nanta.measure import MeasureError


def sweep(change):
    """Flags of one word over every code, changing at a half code."""
    return {code: int(code > change) for code in flag_trim.CODES}


def bisect(changes):
    """Codes searched by bisection for words changing at the given codes,
    and the flags read."""
    flags = [{} for _ in changes]
    searched = []
    while (code := flag_trim.next_code(flags)) is not None:
        searched.append(code)
        for word, change in zip(flags, changes):
            word[code] = int(code > change)
        assert len(searched) <= 8
    return searched, flags


# ------------------------------------------------------------------------------
# One word
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [0.5, 3.5, 5.5, 6.5])
def test_change_code_of_a_sweep(change):
    assert flag_trim.change_code(sweep(change)) == change


def test_change_code_in_any_order_of_reading():
    flags = {6: 1, 2: 0, 4: 1, 3: 0}
    assert flag_trim.change_code(flags) == 3.5
    assert flag_trim.change_code(dict(reversed(list(flags.items())))) == 3.5


@pytest.mark.parametrize("flags, message", [
    ({code: 0 for code in range(8)}, "reads 0 at every code"),
    ({code: 1 for code in range(8)}, "reads 1 at every code"),
    ({0: 0, 1: 0, 2: 1, 3: 0, 4: 1, 5: 1, 6: 1, 7: 1}, "more than once"),
    ({0: 1, 1: 1, 2: 1, 3: 0, 4: 0, 5: 0, 6: 0, 7: 0}, "falls from 1 at code 2"),
    ({2: 0, 5: 1}, "leaves a code unread"),
    ({2: 0, 3: None}, "neither high nor low"),
    ({2: 0, 3: 2}, "not 0 or 1"),
    ({2: 0, 8: 1}, "outside 0 to 7"),
    ({}, "no flag"),
])
def test_change_code_refuses_a_sequence_it_cannot_read(flags, message):
    with pytest.raises(MeasureError, match=message):
        flag_trim.change_code(flags)


# ------------------------------------------------------------------------------
# Every word
# ------------------------------------------------------------------------------

def test_median_of_odd_and_even_counts_in_either_order():
    assert flag_trim.median([3.5, 5.5, 2.5]) == 3.5
    assert flag_trim.median([5.5, 2.5, 3.5]) == 3.5
    assert flag_trim.median([2.5, 4.5]) == 3.5
    assert flag_trim.median([4.5, 2.5, 6.5, 0.5]) == 3.5


@pytest.mark.parametrize("values", [[], [3.5, math.nan], [3.5, None]])
def test_median_refuses_garbled_codes(values):
    with pytest.raises(MeasureError):
        flag_trim.median(values)


def test_centre_is_the_mean_of_the_two_medians():
    # the two medians sit 1.5 codes either side of the centre
    assert flag_trim.centre([4.5, 5.5, 5.5], [2.5, 3.5, 2.5]) == 4.0
    assert flag_trim.centre([2.5, 3.5, 2.5], [4.5, 5.5, 5.5]) == 4.0
    assert flag_trim.centre([6.5], [3.5]) == 5.0


@pytest.mark.parametrize("position, code", [(4.0, 4), (4.25, 4), (4.5, 4), (4.75, 5), (0.0, 0), (7.0, 7), (3.5, 3)])
def test_nearest_code_takes_the_lower_code_on_a_tie(position, code):
    assert flag_trim.nearest_code(position) == code


@pytest.mark.parametrize("position", [-0.25, 7.25, math.nan])
def test_nearest_code_refuses_a_centre_outside_the_range(position):
    with pytest.raises(MeasureError):
        flag_trim.nearest_code(position)


# ------------------------------------------------------------------------------
# Codes to search
# ------------------------------------------------------------------------------

def test_bisection_starts_in_the_middle():
    assert flag_trim.next_code([{}, {}]) == 4


@pytest.mark.parametrize("change", [x + 0.5 for x in range(7)])
def test_bisection_finds_every_change_inside_the_range(change):
    searched, flags = bisect([change])
    assert flag_trim.change_code(flags[0]) == change
    assert len(searched) == (4 if change == 0.5 else 3)
    assert searched[0] == 4


def test_bisection_known_answers():
    assert bisect([2.5])[0] == [4, 2, 3]
    assert bisect([5.5])[0] == [4, 6, 5]
    assert bisect([0.5])[0] == [4, 2, 1, 0]


@pytest.mark.parametrize("changes", [[2.5, 5.5], [5.5, 2.5], [3.5, 3.5, 4.5], [6.5, 1.5, 3.5]])
def test_bisection_resolves_every_word_in_either_order(changes):
    searched, flags = bisect(changes)
    assert [flag_trim.change_code(word) for word in flags] == changes
    assert len(searched) == len(set(searched))
    # as the sweep reads it
    assert [flag_trim.change_code(sweep(change)) for change in changes] == changes


def test_bisection_of_equal_words_costs_no_more_than_one():
    assert bisect([3.5, 3.5, 3.5, 3.5])[0] == bisect([3.5])[0]


@pytest.mark.parametrize("change, side", [(-0.5, "below"), (7.5, "above")])
def test_bisection_leaves_out_a_word_that_changes_outside_the_range(change, side):
    for changes, number in (([3.5, change], 1), ([change, 3.5], 0)):
        searched, flags = bisect(changes)
        codes, left_out = flag_trim.word_changes(flags)
        assert left_out == [(number, side)]
        assert codes[1 - number] == 3.5 and codes[number] is None
        assert searched[0] == 4 and len(searched) == len(set(searched)) <= 6


def test_median_in_range_leaves_out_words_outside_it():
    assert flag_trim.median_in_range([2.5, None]) == 2.5
    assert flag_trim.median_in_range([None, 2.5]) == 2.5
    assert flag_trim.median_in_range([2.5, None, 4.5, 3.5]) == 3.5
    assert flag_trim.centre([3.5, None], [4.5, 5.5]) == pytest.approx(4.25)
    # a word above the range is left out, not counted at 7.5, which would
    # give 3.0 here against the in-range 2.5
    assert flag_trim.median_in_range([1.5, 2.5, 3.5, None]) == 2.5
    assert flag_trim.median_in_range([None, 3.5, 2.5, 1.5]) == 2.5


@pytest.mark.parametrize("codes", [[None, None], [None, None, 3.5], [None], []])
def test_median_in_range_refuses_when_more_than_half_are_outside(codes):
    with pytest.raises(MeasureError):
        flag_trim.median_in_range(codes)


@pytest.mark.parametrize("flags_by_word, message", [
    ([], "no word"),
    ([{4: 1}, {4: 0, 2: 0}], "same codes"),
    ([{4: 0, 6: 1}, {4: 1, 6: 0}], "falls as the code rises"),
    ([{4: None}], "neither high nor low"),
])
def test_bisection_refuses_garbled_flags(flags_by_word, message):
    with pytest.raises(MeasureError, match=message):
        flag_trim.next_code(flags_by_word)
