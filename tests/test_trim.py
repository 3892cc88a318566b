# ------------------------------------------------------------------------------
# test_trim.py  the trim case and the procedures' steps
# ------------------------------------------------------------------------------

import pytest

from nanta import trim
from nanta.measure import MeasureError
from nanta.stimulus import Schedule

WORD = "10X1011001X01101"
KEY = "1X01011001X0X101"


def test_level_plan_reads_both_levels_of_every_dhr_under_its_own_code():
    assert sorted(trim.LEVEL_PLAN) == [(d, dhr) for dhr in range(4) for d in (dhr, dhr + 1)]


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


# ------------------------------------------------------------------------------
# Procedures on a live bench
# ------------------------------------------------------------------------------

ML = {0: 1.189, 1: 1.045, 2: 0.905, 3: 0.772, 4: 0.652}


class FakeBench:
    vdd = 1.2

    def __init__(self, schedule):
        self.schedule = schedule
        self.halts = []

    def run_to(self, time_ns):
        self.halts.append(time_ns)
        return {}


def procedure(monkeypatch, changes=None, undecided=None, offset=0.0):
    """A procedure on levels and flags of a known answer: ML by distance,
    the RL midway less 6 mV a code above code 4 plus offset, each test stack
    half a step, and flags that change at the given half codes."""
    words, keys = trim.load_test_words()
    schedule = Schedule(word_lines=2)
    schedule.idle(1.0)

    def at_compare(bench, table, search, node):
        w = int(node[len("v(xword")])
        d = trim.distance(words[w], search.key)
        if node.endswith(".ml)"):
            return ML[d] - (0.06 if search.tmm else 0.0)
        rl = (ML[search.dhr] + ML[search.dhr + 1]) / 2 + offset - 0.006 * (search.code - 4)
        return rl - (0.058 if search.tmr else 0.0)

    def read_decided(table, search, vdd, w):
        if undecided == ("tmr" if search.tmr else "tmm", w, search.code):
            return None, "the latch has not decided"
        return int(search.code > changes["tmr" if search.tmr else "tmm"][w]), ""

    monkeypatch.setattr(trim, "at_compare", at_compare)
    monkeypatch.setattr(trim, "read_decided", read_decided)
    return trim.Procedure(FakeBench(schedule), words, keys)


def test_change_codes_bisect_with_one_test_pin(monkeypatch):
    run = procedure(monkeypatch, {"tmr": [4.5, 5.5], "tmm": [3.5, 3.5]})
    assert run.change_codes(3, "tmr") == [4.5, 5.5]
    searches = run.schedule.searches()
    assert [search.code for search in searches] == [4, 6, 5]
    assert all(search.tmr and not search.tmm and search.dhr == 3 for search in searches)
    assert {trim.distance(run.words[0], search.key) for search in searches} == {4}
    assert run.change_codes(3, "tmm") == [3.5, 3.5]
    tmm = run.schedule.searches()[5:]
    assert all(search.tmm and not search.tmr for search in tmm)
    assert {trim.distance(run.words[1], search.key) for search in tmm} == {3}
    assert len(run.bench.halts) == len(run.schedule.searches())


def test_flag_trim_takes_the_code_nearest_the_centre(monkeypatch):
    run = procedure(monkeypatch, {"tmr": [4.5, 4.5], "tmm": [3.5, 4.5]})
    changes, centre, code, failures = run.flag_trim(2)
    assert changes == {"tmr": [4.5, 4.5], "tmm": [3.5, 4.5]}
    assert (centre, code, failures) == (4.25, 4, [])
    run = procedure(monkeypatch, {"tmr": [5.5, 6.5], "tmm": [4.5, 4.5]})
    assert run.flag_trim(2)[1:] == (5.25, 5, [])


def test_flag_trim_fails_on_an_undecided_flag_and_runs_the_other_pin(monkeypatch):
    run = procedure(monkeypatch, {"tmr": [4.5, 4.5], "tmm": [3.5, 4.5]}, undecided=("tmr", 1, 6))
    changes, centre, code, failures = run.flag_trim(2)
    assert centre is None and code is None
    assert changes == {"tmm": [3.5, 4.5]}
    assert len(failures) == 1
    assert "TMR: word 1 has no flag at IG + 5 ns" in failures[0] and "code 6): the latch has not decided" in failures[0]


def test_flag_trim_leaves_out_a_word_that_changes_outside_the_range(monkeypatch):
    run = procedure(monkeypatch, {"tmr": [7.5, 6.5], "tmm": [-0.5, 4.5]})
    changes, centre, code, failures = run.flag_trim(0)
    assert changes == {"tmr": [None, 6.5], "tmm": [None, 4.5]} and not failures
    assert centre == pytest.approx(5.5) and code == 5


def test_flag_trim_fails_when_every_word_changes_outside_the_range(monkeypatch):
    run = procedure(monkeypatch, {"tmr": [7.5, 7.5], "tmm": [-0.5, 4.5]})
    changes, centre, code, failures = run.flag_trim(0)
    assert code is None and centre is None
    assert len(failures) == 1 and "2 of 2 words change outside the range" in failures[0]


def test_flag_trim_passes_on_a_failed_measurement(monkeypatch):
    run = procedure(monkeypatch, {"tmr": [4.5, 4.5], "tmm": [3.5, 4.5]})

    def broken(table, search, vdd, w):
        raise MeasureError("no crossing of the latch clock")

    monkeypatch.setattr(trim, "read_decided", broken)
    with pytest.raises(MeasureError, match="latch clock") as raised:
        run.flag_trim(2)
    assert not isinstance(raised.value, trim.TrimFailure)


def test_levels_are_searched_once_for_each_code(monkeypatch):
    run = procedure(monkeypatch)
    levels = run.levels(4)
    assert len(run.schedule.searches()) == len(trim.LEVEL_PLAN)
    assert run.levels(4) == levels
    assert len(run.schedule.searches()) == len(trim.LEVEL_PLAN)
    pairs, rl = levels[1]
    assert pairs[0] == (ML[0], ML[1]) and rl[3] == pytest.approx((ML[3] + ML[4]) / 2)
    assert run.levels(6)[0][1][0] == pytest.approx((ML[0] + ML[1]) / 2 - 0.012)
    assert {search.code for search in run.schedule.searches()} == {4, 6}


@pytest.mark.parametrize("offset, code", [(0.0, 4), (+0.011, 6), (-0.011, 2)])
def test_level_trim_probes_every_dhr_at_each_code(monkeypatch, offset, code):
    run = procedure(monkeypatch, offset=offset)
    chosen, rl_by_code = run.level_trim(run.levels(4))
    assert chosen == code
    probes = run.schedule.searches()[len(trim.LEVEL_PLAN):]
    assert len(probes) % 4 == 0 and [search.dhr for search in probes[:4]] == [0, 1, 2, 3]
    assert sorted(rl_by_code[1]) == sorted({4} | {search.code for search in probes})


def test_every_code_reads_the_rl_of_each_code_from_its_own_searches(monkeypatch):
    run = procedure(monkeypatch)
    pairs = run.levels(4)[0][0]
    rl, margins = run.every_code(pairs)
    assert sorted(rl) == list(trim.CODES)
    assert rl[7][3] == pytest.approx((ML[3] + ML[4]) / 2 - 0.018)
    assert margins[4] > margins[0] and margins[4] > margins[7]
    assert len(run.schedule.searches()) == len(trim.LEVEL_PLAN) + 32


# ------------------------------------------------------------------------------
# Level procedure on a planned schedule
# ------------------------------------------------------------------------------

class PlannedBench:
    words = 1

    def __init__(self):
        self.code = type("Code", (), {"horizon": 0.0})()
        self.codes = []

    def set_code(self, search, code, horizon):
        self.codes.append((search.start, code, horizon))

    def code_at(self, start):
        return ([code for when, code, _ in self.codes if when <= start] or [4])[-1]

    def run_to(self, time_ns):
        return {}


# ------------------------------------------------------------------------------
# Trim from flags on a planned schedule
# ------------------------------------------------------------------------------

class FlagBench(PlannedBench):
    vdd = 1.2

    def __init__(self):
        super().__init__()
        self.halts = []

    def run_to(self, time_ns):
        self.halts.append(time_ns)
        return {}


def planned(monkeypatch, changes, undecided=None, read=None, dhr=3):
    """A plan at D_HR 3 on one word and a bench whose flags change at the
    given half codes, or as read(pin, code, reads so far) gives them."""
    words, keys = trim.load_test_words()
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    plan = trim.plan_flag_trim(schedule, keys, dhr)
    bench = FlagBench()
    seen = []

    def read_decided(table, search, vdd):
        pin = "tmr" if search.tmr else "tmm"
        code = bench.code_at(search.start)
        seen.append((pin, code))
        if (pin, code) == undecided:
            return None, "the latch has not decided"
        if read is not None:
            return read(pin, code, seen.count((pin, code))), ""
        return int(code > changes[pin]), ""

    monkeypatch.setattr(trim, "read_decided", read_decided)
    return words, plan, bench


def test_flag_plan_holds_four_searches_for_each_pin():
    words, keys = trim.load_test_words()
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    plan = trim.plan_flag_trim(schedule, keys, 3)
    assert schedule.searches() == plan.slots["tmr"] + plan.slots["tmm"]
    assert schedule.time == pytest.approx(1.0 + 8 * 10.0)
    assert all(search.tmr and not search.tmm for search in plan.slots["tmr"])
    assert all(search.tmm and not search.tmr for search in plan.slots["tmm"])
    assert {trim.distance(words[0], search.key) for search in plan.slots["tmr"]} == {4}
    assert {trim.distance(words[0], search.key) for search in plan.slots["tmm"]} == {3}
    assert {search.dhr for search in schedule.searches()} == {3}
    plan = trim.plan_flag_trim(schedule, keys, 0)
    assert [trim.distance(words[0], plan.slots[pin][0].key) for pin in trim.PINS] == [1, 0]


@pytest.mark.parametrize("change", [x - 0.5 for x in range(10)])
def test_one_word_decides_within_the_slots(change):
    flags, searched = {}, 0
    while (code := trim.flag_trim.next_code([flags])) is not None:
        flags[code] = int(code > change)
        searched += 1
        assert searched <= trim.FLAG_SLOTS
    if change < 0 or change > 7:
        assert trim.flag_trim.outside(flags) == ("below" if change < 0 else "above")
    else:
        assert trim.flag_trim.change_code(flags) == change


@pytest.mark.parametrize("changes, codes, centre, code", [
    ({"tmr": 5.5, "tmm": 2.5}, [4, 6, 5, 5, 4, 2, 3, 3], 4.0, 4),
    ({"tmr": 6.5, "tmm": 3.5}, [4, 6, 7, 7, 4, 2, 3, 3], 5.0, 5),
    # a centre on a half code takes the lower code, in either order
    ({"tmr": 5.5, "tmm": 3.5}, [4, 6, 5, 5, 4, 2, 3, 3], 4.5, 4),
    ({"tmr": 3.5, "tmm": 5.5}, [4, 2, 3, 3, 4, 6, 5, 5], 4.5, 4),
    ({"tmr": 0.5, "tmm": 0.5}, [4, 2, 1, 0, 4, 2, 1, 0], 0.5, 0),
])
def test_planned_flag_trim_takes_the_code_nearest_the_centre(monkeypatch, changes, codes, centre, code):
    _, plan, bench = planned(monkeypatch, changes)
    result = trim.planned_flag_trim(bench, plan, 500.0)
    slots = plan.slots["tmr"] + plan.slots["tmm"]
    assert (result.centre, result.code, result.changes) == (centre, code, changes)
    assert [applied for _, applied, _ in bench.codes] == codes
    assert [when for when, _, _ in bench.codes] == [slot.start for slot in slots]
    assert [horizon for _, _, horizon in bench.codes] == [slot.start + 0.2 for slot in slots[1:]] + [500.0]
    assert bench.halts == [slot.compare_fall for slot in slots]
    assert result.searches == 8 and result.dhr == 3


def test_planned_flag_trim_fails_on_an_undecided_flag(monkeypatch):
    _, plan, bench = planned(monkeypatch, {"tmr": 5.5, "tmm": 2.5}, undecided=("tmm", 2))
    with pytest.raises(trim.TrimFailure, match="TMM high, D_HR 3, code 2: word 0 has no flag at IG \\+ 5 ns") as raised:
        trim.planned_flag_trim(bench, plan, 500.0)
    assert "the latch has not decided" in str(raised.value)
    assert [code for _, code, _ in bench.codes] == [4, 6, 5, 5, 4, 2]


@pytest.mark.parametrize("changes, read, message, searched", [
    ({"tmr": 7.5, "tmm": 2.5}, None, "TMR high, D_HR 3: word 0 reads flag 0 at code 7, so its change lies above", 3),
    ({"tmr": 5.5, "tmm": -0.5}, None, "TMM high, D_HR 3: word 0 reads flag 1 at code 0, so its change lies below", 8),
    ({}, lambda pin, code, count: int(code > 4.5) if count == 1 else 0,
     "TMR high, D_HR 3, code 5: word 0 reads flag 0 in the search at 31.0 ns and 1 in the one before", 4),
    ({}, lambda pin, code, count: 2, "TMR high, D_HR 3: flag at code 4 reads 2, not 0 or 1", 1),
])
def test_planned_flag_trim_refuses_flags_it_cannot_use(monkeypatch, changes, read, message, searched):
    _, plan, bench = planned(monkeypatch, changes, read=read)
    with pytest.raises(trim.TrimFailure, match=message):
        trim.planned_flag_trim(bench, plan, 500.0)
    assert len(bench.codes) == searched


def test_planned_flag_trim_fails_when_its_slots_run_out(monkeypatch):
    _, plan, bench = planned(monkeypatch, {"tmr": 5.5, "tmm": 2.5})
    plan.slots = {pin: searches[:2] for pin, searches in plan.slots.items()}
    with pytest.raises(trim.TrimFailure, match="TMR high, D_HR 3: no change found in 2 searches"):
        trim.planned_flag_trim(bench, plan, 500.0)
