# ------------------------------------------------------------------------------
# test_stimulus.py  pin schedules, search rules and PWL text
# ------------------------------------------------------------------------------

import pytest

from nanta import stimulus
from nanta.stimulus import BITS, Schedule, distance, flag

ZEROS = "0" * BITS


def pwl_times(text):
    """Time points of PWL text, in ns."""
    fields = text.split()
    return [float(point.rstrip("n")) for point in fields[0::2]]


def strictly_increasing(values):
    return all(later > earlier for earlier, later in zip(values, values[1:]))


# ------------------------------------------------------------------------------
# Distance, flag rule and pin codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("word, key, expected", [
    (ZEROS,                "1" * 16,             16),
    (ZEROS,                "1111" + "0" * 12,    4),
    ("XXXX" + "0" * 12,    "1111" + "0" * 12,    0),
    (ZEROS,                "XXXX11" + "0" * 10,  2),
    ("X0" + "0" * 14,      "1X1" + "0" * 13,     1),
    ("0" * 15 + "1",       "0" * 15 + "X",       0),
], ids=["all", "four", "stored-dont-care", "masked", "both", "bit0-masked"])
def test_distance_skips_dont_care_and_masked_bits(word, key, expected):
    assert distance(word, key) == expected


@pytest.mark.parametrize("dhr", [0, 1, 2, 3])
def test_flag_high_at_dhr_low_at_dhr_plus_one(dhr):
    at_limit = "1" * dhr + "0" * (BITS - dhr)
    beyond = "1" * (dhr + 1) + "0" * (BITS - dhr - 1)
    assert flag(ZEROS, at_limit, dhr)
    assert not flag(ZEROS, beyond, dhr)


def test_flag_ignores_masked_and_dont_care_bits():
    stored_one = "1" + "0" * 15
    assert flag(stored_one, "X" + "0" * 15, 0)
    assert not flag(stored_one, ZEROS, 0)
    assert flag("X" + "0" * 15, "1" + "0" * 15, 0)


@pytest.mark.parametrize("dhr, code", [(0, [0, 0, 0]), (1, [1, 0, 0]), (2, [1, 1, 0]), (3, [1, 1, 1])])
def test_thermometer_code(dhr, code):
    assert stimulus.thermometer(dhr) == code


@pytest.mark.parametrize("dhr", [4, -1])
def test_thermometer_rejects_dhr_out_of_range(dhr):
    with pytest.raises(ValueError):
        stimulus.thermometer(dhr)


@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0]), (1, [1, 0, 0]), (4, [0, 0, 1]), (6, [0, 1, 1]), (7, [1, 1, 1])])
def test_trim_code_bits_lsb_first(code, bits):
    assert stimulus.code_bits(code) == bits


@pytest.mark.parametrize("code", [8, -1])
def test_trim_code_out_of_range(code):
    with pytest.raises(ValueError):
        stimulus.code_bits(code)


def test_bit_levels_bit0_first():
    pairs = stimulus.bit_levels("1" + "0" * 14 + "X")
    assert pairs[0] == (0, 0)
    assert pairs[1] == (0, 1)
    assert pairs[15] == (1, 0)


# ------------------------------------------------------------------------------
# Malformed words and keys
# ------------------------------------------------------------------------------

BAD_WORDS = ["0" * 15, "0" * 17, "0" * 15 + "x", "0" * 15 + "2", ""]


@pytest.mark.parametrize("word", BAD_WORDS)
def test_write_rejects_malformed_word(word):
    with pytest.raises(ValueError):
        Schedule().write({0: word})


@pytest.mark.parametrize("key", BAD_WORDS)
def test_search_rejects_malformed_key(key):
    with pytest.raises(ValueError):
        Schedule().search(key, 0)


@pytest.mark.parametrize("word", BAD_WORDS)
def test_distance_rejects_malformed_word_or_key(word):
    with pytest.raises(ValueError):
        distance(word, ZEROS)
    with pytest.raises(ValueError):
        distance(ZEROS, word)


def test_write_rejects_missing_word_line():
    with pytest.raises(ValueError):
        Schedule(word_lines=2).write({2: ZEROS})


def test_write_rejects_two_words_on_shared_data_lines():
    with pytest.raises(ValueError):
        Schedule(word_lines=2).write({0: ZEROS, 1: "1" * 16})


def test_set_rejects_change_inside_edge_or_in_the_past():
    schedule = Schedule()
    schedule.set(1.0, "IG", 1)
    with pytest.raises(ValueError):
        schedule.set(1.05, "IG", 0)
    with pytest.raises(ValueError):
        schedule.set(0.5, "IG", 0)


# ------------------------------------------------------------------------------
# Write cycle
# ------------------------------------------------------------------------------

WORD = "1" + "0" * 14 + "X"


def written():
    schedule = Schedule(word_lines=2)
    schedule.idle(1.0)
    operation = schedule.write({1: WORD})
    return schedule, operation


def test_write_pulses_its_own_word_line():
    schedule, operation = written()
    assert operation.start == 1.0
    assert schedule.events["WL1"] == [(0.0, 0), (1.5, 1), (3.5, 0)]
    assert schedule.events["WL0"] == [(0.0, 0)]
    assert schedule.time == 5.0


def test_write_drives_data_and_complement():
    schedule, _ = written()
    assert schedule.events["WD15"] == [(0.0, 0), (1.0, 1)]
    assert schedule.events["WDB15"] == [(0.0, 0)]
    assert schedule.events["WD1"] == [(0.0, 0)]
    assert schedule.events["WDB1"] == [(0.0, 0), (1.0, 1)]
    assert schedule.events["WD0"] == schedule.events["WDB0"] == [(0.0, 0)]


def test_write_data_set_before_and_held_after_word_line():
    schedule, _ = written()
    schedule.write({0: "0" + "1" * 15})
    rise, fall = (time for time, _ in schedule.events["WL1"][1:])
    assert fall - rise == pytest.approx(2.0)
    assert schedule.events["WD15"][1][0] == pytest.approx(rise - 0.5)
    for bit in range(BITS):
        for pin in (f"WD{bit}", f"WDB{bit}"):
            for time, _ in schedule.events[pin][1:]:
                assert time <= rise - 0.5 or time >= fall + 0.5, (pin, time)


# ------------------------------------------------------------------------------
# Write in a search cycle
# ------------------------------------------------------------------------------

def hidden():
    schedule = Schedule(word_lines=2)
    schedule.idle(1.0)
    first = schedule.search("X" * BITS, 0, write={1: WORD})
    second = schedule.search("X" * BITS, 0)
    return schedule, first, second


def test_search_write_pulses_word_line_in_back_half():
    schedule, first, second = hidden()
    assert schedule.events["WL1"] == [(0.0, 0), (8.0, 1), (10.0, 0)]
    assert schedule.events["WL0"] == [(0.0, 0)]
    assert schedule.time == 21.0
    write = schedule.writes()[0]
    assert (write.start, write.word_line_fall, write.in_search) == (1.0, 10.0, True)


def test_search_write_sets_data_at_the_key_change_and_holds_it():
    schedule, _, _ = hidden()
    assert schedule.events["WD15"] == [(0.0, 0), (1.2, 1)]
    assert schedule.events["WDB1"] == [(0.0, 0), (1.2, 1)]


def test_search_write_follows_its_search():
    schedule, first, second = hidden()
    stored = schedule.stored()
    assert stored[0] == (first, {})
    assert stored[1] == (second, {1: WORD})


def test_search_write_window_is_swept():
    schedule = Schedule()
    schedule.search("X" * BITS, 0, write={0: WORD}, window=(6.0, 10.5))
    assert schedule.events["WL0"] == [(0.0, 0), (6.0, 1), (10.5, 0)]


@pytest.mark.parametrize("window", [(9.0, 7.0), (0.25, 2.0)], ids=["reversed", "before-data"])
def test_search_write_refuses_a_window_out_of_order(window):
    with pytest.raises(ValueError):
        Schedule().search("X" * BITS, 0, write={0: WORD}, window=window)


def test_write_cycle_is_not_in_a_search():
    _, operation = written()
    assert operation.in_search is False


# ------------------------------------------------------------------------------
# Search cycle
# ------------------------------------------------------------------------------

KEY = "01" + "X" * 14


def two_searches():
    schedule = Schedule()
    schedule.idle(1.0)
    first = schedule.search(KEY, 1)
    second = schedule.search("10" + "X" * 14, 3, code=6)
    return schedule, first, second


def test_search_objects_carry_start_and_compare():
    schedule, first, second = two_searches()
    assert (first.start, first.interrogate, first.compare) == (1.0, 3.0, 6.3)
    assert (second.start, second.interrogate, second.compare) == (11.0, 13.0, 16.3)
    assert (second.key, second.dhr, second.code) == ("10" + "X" * 14, 3, 6)
    assert schedule.searches() == [first, second]
    assert schedule.time == 21.0


def test_search_reset_interrogate_and_compare_edges():
    schedule, _, _ = two_searches()
    assert schedule.events["RS"] == [(0.0, 1), (2.5, 0), (11.0, 1), (12.5, 0)]
    assert schedule.events["IG"] == [(0.0, 0), (3.0, 1), (6.9, 0), (13.0, 1), (16.9, 0)]
    assert schedule.events["CP"] == [(0.0, 0), (6.3, 1), (10.5, 0), (16.3, 1), (20.5, 0)]


def test_search_key_reference_and_trim_pins():
    schedule, _, _ = two_searches()
    assert schedule.events["SL15"] == [(0.0, 0), (11.2, 1)]
    assert schedule.events["SLB15"] == [(0.0, 0), (1.2, 1), (11.2, 0)]
    assert schedule.events["SL14"] == [(0.0, 0), (1.2, 1), (11.2, 0)]
    assert schedule.events["SL0"] == schedule.events["SLB0"] == [(0.0, 0)]
    assert schedule.events["RF1"] == [(0.0, 0), (1.2, 1)]
    assert schedule.events["RF3"] == [(0.0, 0), (11.2, 1)]
    assert schedule.events["T0"] == [(0.0, 0)]
    assert schedule.events["T1"] == [(0.0, 0), (11.2, 1)]
    assert schedule.events["T2"] == [(0.0, 1)]


def test_test_pins_low_unless_a_search_sets_them():
    schedule, first, second = two_searches()
    assert schedule.events["TMR"] == schedule.events["TMM"] == [(0.0, 0)]
    assert not (first.tmr or first.tmm or second.tmr or second.tmm)


def test_test_pins_follow_each_search_from_its_key_change():
    schedule = Schedule()
    schedule.idle(1.0)
    first = schedule.search(KEY, 0, tmr=True)
    schedule.search(KEY, 0, tmm=True)
    schedule.search(KEY, 0)
    assert (first.tmr, first.tmm) == (True, False)
    assert schedule.events["TMR"] == [(0.0, 0), (1.2, 1), (11.2, 0)]
    assert schedule.events["TMM"] == [(0.0, 0), (11.2, 1), (21.2, 0)]


def test_idle_masks_key_and_holds_reset():
    schedule, _, _ = two_searches()
    schedule.idle(2.0)
    assert schedule.events["SL15"][-1] == (21.0, 0)
    assert schedule.events["RS"][-1] == (21.0, 1)
    assert schedule.time == 23.0


# ------------------------------------------------------------------------------
# PWL text
# ------------------------------------------------------------------------------

def test_pwl_edges_of_one_search():
    schedule = Schedule()
    schedule.idle(1.0)
    schedule.search(KEY, 0)
    assert schedule.pwl("IG", "{vdd}") == "0 0 3.0000n 0 3.1000n {vdd} 6.9000n {vdd} 7.0000n 0"
    assert schedule.pwl("RS", "{vdd}") == "0 {vdd} 2.5000n {vdd} 2.6000n 0"


def test_pwl_strictly_increasing_on_mixed_schedule():
    schedule = Schedule(word_lines=4)
    schedule.idle(1.0)
    for line in range(4):
        schedule.write({line: format(line * 0x1234, "016b")})
    schedule.hold_data("X" * BITS)
    for dhr in range(4):
        schedule.search("1" * dhr + "0" * (BITS - dhr), dhr, code=dhr + 2)
    schedule.idle(0.5)
    schedule.search(KEY, 2)
    for pin in schedule.pins():
        assert strictly_increasing(pwl_times(schedule.pwl(pin, "{vdd}"))), pin


def test_change_one_edge_after_the_last_is_rejected():
    schedule = Schedule()
    schedule.set(1.0, "IG", 1)
    with pytest.raises(ValueError):
        schedule.set(1.0 + stimulus.EDGE_NS, "IG", 0)


def test_sources_have_series_resistor_per_pin():
    schedule = Schedule()
    lines = schedule.sources(lambda pin: "{vdd}")
    assert len(lines) == 2 * len(schedule.pins())
    assert lines[-2].startswith("Vcp cp_src 0 PWL(0 0")
    assert lines[-1] == "Rcp cp_src cp 50"
