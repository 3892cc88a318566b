# ------------------------------------------------------------------------------
# test_model.py  level tables, model figures and the model in Icarus
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from nanta import model
from nanta.measure import MeasureError
from nanta.stimulus import COMPARE_RISE, Schedule, distance

WORD = "1011001110001101"


def made_up_levels(corner="tt", droop=True):
    """ML 100 mV a distance apart, RL midway at code 4, 4 mV lower a code;
    each test stack half a step lower; stacks at 0.9 of their current after
    5 us and 0.8 after 50 us, the retention."""
    ml = {d: round(1.1 - 0.1 * d, 6) for d in model.DISTANCES}
    rl = {(dhr, code): round(1.05 - 0.1 * dhr - 0.004 * (code - 4), 6)
          for dhr in model.DHRS for code in model.CODES}
    ml_tmm = {d: round(level - 0.05, 6) for d, level in ml.items()}
    rl_tmr = {key: round(level - 0.05, 6) for key, level in rl.items()}
    levels = model.Levels(corner, 1.2, 0.35, ml, rl, ml_tmm, rl_tmr, 27.0)
    if droop:
        levels.retention_us, levels.droop, levels.share = 50.0, {5.0: 0.02, 50.0: 0.05}, {5.0: 0.9, 50.0: 0.8}
    return levels


def starts(line, prefix):
    return line.split()[:len(prefix.split())] == prefix.split()


def table_text(tmp_path, drop=None, replace=None, levels=None):
    path = tmp_path / "levels.txt"
    model.write_levels(path, levels or made_up_levels(), ["made-up table"])
    lines = path.read_text().splitlines()
    if drop is not None:
        lines = [line for line in lines if not starts(line, drop)]
    if replace is not None:
        lines = [replace[1] if starts(line, replace[0]) else line for line in lines]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Level table
# ------------------------------------------------------------------------------

def test_levels_round_trip(tmp_path):
    path = table_text(tmp_path)
    levels = model.read_levels(path, droop=True)
    assert levels.corner == "tt" and levels.vdd == 1.2 and levels.decision_ns == 0.35 and levels.temp_c == 27
    assert levels.ml[0] == 1.1 and levels.ml[16] == pytest.approx(-0.5)
    assert levels.rl[(2, 7)] == pytest.approx(0.838)
    assert levels.rl_at(0) == {0: 1.066, 1: 0.966, 2: 0.866, 3: 0.766}
    assert levels.ml_tmm[3] == pytest.approx(0.75) and levels.rl_tmr[(2, 7)] == pytest.approx(0.788)
    assert levels.retention_us == 50 and levels.droop == {5: 0.02, 50: 0.05} and levels.share == {5: 0.9, 50: 0.8}


def test_table_without_droop_is_the_bench_table(tmp_path):
    path = table_text(tmp_path, levels=made_up_levels(droop=False))
    assert not model.read_levels(path, droop=False).has_droop
    with pytest.raises(MeasureError):
        model.read_levels(path, droop=True)
    with pytest.raises(MeasureError):
        model.read_levels(table_text(tmp_path), droop=False)


@pytest.mark.parametrize("drop, replace", [
    ("rl 3 7", None),
    ("ml 16", None),
    ("ml_tmm 16", None),
    ("rl_tmr 0 0", None),
    ("decision_ns", None),
    ("corner", None),
    ("temp_c", None),
    ("share 50", None),
    ("retention_us", None),
    (None, ("ml 4", "ml  4    0.7x")),
    (None, ("ml 4", "ml  4    0.7 0.8")),
    (None, ("ml 4", "ml 17    0.7")),
    (None, ("rl 1 2", "rl 1 8   0.9")),
    (None, ("ml 4", "ml  3    0.8")),
    (None, ("ml 4", "ml  4    0.85")),
    (None, ("vdd", "vdd nan")),
    (None, ("ml 4", "ml_level 4 0.7")),
    (None, ("rl_tmr 1 2", "rl_tmr 1 2 0.9 0.8")),
    (None, ("retention_us", "retention_us 60")),
    (None, ("share 5", "share  5    -0.1")),
    (None, ("droop 5", "droop  5    -0.01")),
    (None, ("share 5", "share 50    0.9")),
])
def test_bad_table_raises(tmp_path, drop, replace):
    with pytest.raises(MeasureError):
        model.read_levels(table_text(tmp_path, drop, replace))


def test_missing_table_raises(tmp_path):
    with pytest.raises(MeasureError):
        model.read_levels(tmp_path / "none.txt")


@pytest.mark.parametrize("entry, key", [("rl", (0, 3)), ("rl_tmr", (3, 7)), ("ml_tmm", 0), ("share", 5.0)])
def test_short_table_is_not_written(tmp_path, entry, key):
    levels = made_up_levels()
    del getattr(levels, entry)[key]
    with pytest.raises(MeasureError):
        model.write_levels(tmp_path / "levels.txt", levels, [])


def test_trimmed_code_of_made_up_table():
    # RL sits midway at code 4 and the balance only worsens away from it
    assert model.trimmed_code(made_up_levels()) == 4


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_agreement_is_the_largest_difference_in_either_order():
    assert model.agreement([(1.000, 0.995), (0.800, 0.812)]) == pytest.approx(0.012)
    assert model.agreement([(0.800, 0.812), (1.000, 0.995)]) == pytest.approx(0.012)
    assert model.agreement([(0.995, 1.000), (0.812, 0.800)]) == pytest.approx(0.012)
    with pytest.raises(MeasureError):
        model.agreement([])


def test_smallest_margin_picks_either_side():
    ml = {0: 1.10, 1: 1.00, 2: 0.90, 3: 0.80, 4: 0.70}
    # RL 20 mV below ML(D_HR), so 20 mV is the worst and lies on the upper side
    assert model.smallest_margin(ml, {0: 1.08, 1: 0.98, 2: 0.88, 3: 0.78}) == pytest.approx(0.020)
    # RL 30 mV above ML(D_HR + 1) at D_HR 2 alone: the lower side is worst
    assert model.smallest_margin(ml, {0: 1.05, 1: 0.95, 2: 0.83, 3: 0.75}) == pytest.approx(0.030)
    # RL outside the gap reads as a negative margin
    assert model.smallest_margin(ml, {0: 1.12, 1: 0.95, 2: 0.85, 3: 0.75}) == pytest.approx(-0.020)
    with pytest.raises(MeasureError):
        model.smallest_margin({0: 1.1, 1: 1.0}, {0: 1.05, 1: 0.95})


def test_wrong_flags_count_unknown_as_wrong():
    assert model.wrong_flags([1, 0, None, 1], [True, True, False, True]) == 2
    assert model.wrong_flags([0, 1], [False, True]) == 0
    with pytest.raises(MeasureError):
        model.wrong_flags([1], [True, False])


# ------------------------------------------------------------------------------
# Transistor waveforms
# ------------------------------------------------------------------------------

def waveforms(flags, delays, ml, rl):
    """Three searches: the latch clock 0.1 ns after CP, the flag reaching its
    half swing delays[k] ns after CP where it changes, and flat lines."""
    schedule = Schedule(word_lines=1)
    searches = [schedule.search(WORD, 0, 4) for _ in flags]
    time = np.arange(0.0, schedule.time, 0.001)
    cpi, flag, ml_line, rl_line = (np.zeros_like(time) for _ in range(4))
    level = 0
    for search, want, delay, ml_level, rl_level in zip(searches, flags, delays, ml, rl):
        inside = (time >= search.start) & (time < search.start + search.length)
        cpi[(time >= search.compare + 0.1) & (time < search.compare_fall)] = 1.2
        ml_line[inside], rl_line[inside] = ml_level, rl_level
        switch = search.compare + delay
        flag[inside] = np.where(time[inside] < switch - 0.05, level, want)
        edge = inside & (time >= switch - 0.05) & (time <= switch + 0.05)
        flag[edge] = level + (want - level) * (time[edge] - switch + 0.05) / 0.1
        level = want
    table = {"time": time * 1e-9, "v(cpi)": cpi, "v(flag0)": 1.2 * flag,
             "v(xword0.ml)": ml_line, "v(xword0.rl)": rl_line}
    return table, searches


def test_decision_time_is_the_slowest_change():
    table, searches = waveforms([1, 0, 0, 1], [0.4, 0.7, 0.9, 0.5], [1, 1, 1, 1], [1, 1, 1, 1])
    # the third search keeps its flag, so its 0.9 ns is no decision
    assert model.decision_time(table, searches, 1.2) == (pytest.approx(0.7, abs=2e-3), 1)
    table, searches = waveforms([1, 0, 0, 1], [0.8, 0.3, 0.9, 0.5], [1, 1, 1, 1], [1, 1, 1, 1])
    assert model.decision_time(table, searches, 1.2) == (pytest.approx(0.8, abs=2e-3), 0)


def test_decision_time_needs_a_change():
    table, searches = waveforms([0, 0], [0.4, 0.4], [1, 1], [1, 1])
    with pytest.raises(MeasureError):
        model.decision_time(table, searches, 1.2)


def test_level_table_averages_repeated_distances():
    plan = [(d, 3, 5) for d in model.DISTANCES] + [(0, 2, 1)]
    ml = [1.2 - 0.05 * d for d in model.DISTANCES] + [1.18]
    rl = [0.7] * 17 + [0.85]
    flags = [1] + [0] * 16 + [1]
    delays = [0.4] * 17 + [0.6]
    table, searches = waveforms(flags, delays, ml, rl)
    levels = model.level_table(SimpleNamespace(vdd=1.2), table, searches, plan, "tt")
    assert levels.ml[0] == pytest.approx(1.19) and levels.ml[16] == pytest.approx(0.4)
    assert levels.rl == {(3, 5): pytest.approx(0.7), (2, 1): pytest.approx(0.85)}
    assert levels.decision_ns == pytest.approx(0.6, abs=2e-3)
    with pytest.raises(MeasureError):
        model.level_table(SimpleNamespace(vdd=1.2), table, searches[:-2], plan[:-2], "tt")


# ------------------------------------------------------------------------------
# Testbench output
# ------------------------------------------------------------------------------

GOOD = """sample 0 word 0 flag 1 stacks 0 ml 1.100000 rl 1.050000 offset 0.000000
sample 1 word 0 flag x stacks -1 ml 0.000000 rl 1.050000 offset -0.001234
done 2
benches/model_tb.sv:80: $finish called at 21400000 (1ps)
"""


def test_output_parsed():
    samples = model.parse_output(GOOD, 2)
    assert samples[0].flag == 1 and samples[0].ml == 1.1 and samples[0].rl == 1.05
    assert samples[1].flag is None and samples[1].stacks == -1 and samples[1].offset == -0.001234


@pytest.mark.parametrize("text, count", [
    (GOOD.replace("done 2\n", ""), 2),
    (GOOD, 3),
    (GOOD.replace("done 2", "done 3"), 2),
    (GOOD.replace("sample 1", "sample 2"), 2),
    (GOOD.replace("ml 1.100000", "ml 1.1.0"), 2),
    ("VCD warning: no file\n" + GOOD, 2),
    (GOOD + "FATAL: nanta_model\n", 2),
])
def test_bad_output_raises(text, count):
    with pytest.raises(MeasureError):
        model.parse_output(text, count)


# ------------------------------------------------------------------------------
# The model in Icarus
# ------------------------------------------------------------------------------

def run(tmp_path, schedule, searches, word=0, levels_path=None, plusargs=()):
    if levels_path is None:
        levels_path = table_text(tmp_path)
    image = model.compile_model(tmp_path)
    return model.run_model(tmp_path, image, levels_path, model.stimulus(schedule, searches, word),
                           len(searches), 1.2, plusargs=plusargs)


def test_model_flags_and_levels(tmp_path):
    case = model.load_model_case()
    word, keys = case["reference"]
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    schedule.write({0: word})
    plan = [(0, 0, 4), (1, 0, 4), (1, 1, 7), (2, 1, 0), (3, 3, 2), (4, 3, 5)]
    searches = [schedule.search(keys[d], dhr, code) for d, dhr, code in plan]
    samples = run(tmp_path, schedule, searches, plusargs=("+no_droop",))
    levels = made_up_levels()
    for sample, (d, dhr, code) in zip(samples, plan):
        assert sample.stacks == d
        assert sample.ml == pytest.approx(levels.ml[d], abs=1e-6)
        assert sample.rl == pytest.approx(levels.rl[(dhr, code)], abs=1e-6)
        assert sample.flag == int(d <= dhr)
    ml, rl = model.levels_by_search(samples[:2], searches[:2], word)
    assert ml == {0: 1.1, 1: 1.0} and rl == {0: 1.05}


def test_unwritten_word_flags_unknown(tmp_path):
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    schedule.write({0: WORD})
    searches = [schedule.search(WORD, 0, 4)]
    assert run(tmp_path, schedule, searches, word=1)[0].flag is None
    assert run(tmp_path, schedule, searches, word=0)[0].flag == 1


@pytest.mark.parametrize("delay, unknown", [(0.0, False), (0.2, True), (2.2, True)])
def test_data_change_inside_the_write_window_stores_unknown(tmp_path, delay, unknown):
    # bit 0 set at the write's start is placed on time, 0.3 ns before WL
    # rises (setup) and 0.3 ns before WL falls (while it is high)
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    write = schedule.write({0: WORD})
    assert schedule.events["WD0"] == [(0.0, 0), (write.start, 1)]
    schedule.events["WD0"] = [(0.0, 0), (write.start + delay, 1)]
    searches = [schedule.search(WORD, 0, 4), schedule.search(WORD[:-1] + "X", 0, 4)]
    samples = run(tmp_path, schedule, searches)
    assert (samples[0].flag is None, samples[0].stacks == -1) == (unknown, unknown)
    assert samples[1].flag == 1 and samples[1].stacks == 0


def test_data_change_in_the_hold_window_stores_unknown(tmp_path):
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    write = schedule.write({0: WORD})
    schedule.events["WD0"] = [(0.0, 0), (write.start, 1), (write.start + 2.8, 0)]
    searches = [schedule.search(WORD, 0, 4)]
    assert run(tmp_path, schedule, searches)[0].flag is None
    schedule.events["WD0"] = [(0.0, 0), (write.start, 1), (write.start + 3.0, 0)]
    assert run(tmp_path, schedule, searches)[0].flag == 1


def test_test_pins_take_their_own_levels(tmp_path):
    # one bit away at D_HR 0, code 4: ML 1.00 V against RL 1.05 V. TMR takes
    # RL to 1.00 V less 4 mV at code 5, TMM takes ML to 0.95 V, and both
    # high are X
    flipped = WORD[:-1] + ("0" if WORD[-1] == "1" else "1")
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    schedule.write({0: WORD})
    searches = [schedule.search(flipped, 0, 4), schedule.search(flipped, 0, 5, tmr=True),
                schedule.search(flipped, 0, 4, tmm=True), schedule.search(flipped, 0, 4, tmr=True, tmm=True),
                schedule.search(WORD, 0, 4)]
    samples = run(tmp_path, schedule, searches, plusargs=("+no_droop",))
    assert [(sample.ml, sample.rl) for sample in samples[:3]] == [
        (pytest.approx(1.00, abs=1e-6), pytest.approx(1.05, abs=1e-6)),
        (pytest.approx(1.00, abs=1e-6), pytest.approx(0.996, abs=1e-6)),
        (pytest.approx(0.95, abs=1e-6), pytest.approx(1.05, abs=1e-6))]
    assert [sample.flag for sample in samples] == [0, 1, 0, None, 1]


def test_pin_state_places_the_test_pins_between_trim_and_reset():
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    search = schedule.search(WORD, 0, 4, tmr=True)
    fields = model.pin_state(schedule, search.compare).split()
    assert fields[5:] == ["000", "100", "10", "0", "1", "1"]


def test_interrogate_low_at_compare_flags_unknown(tmp_path):
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    schedule.write({0: WORD})
    searches = [schedule.search(WORD, 0, 4)]
    schedule.events["IG"] = [(0.0, 0)]
    assert run(tmp_path, schedule, searches)[0].flag is None


def one_search(word=WORD, key=WORD, dhr=0):
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    schedule.write({0: word})
    return schedule, [schedule.search(key, dhr, 4)]


def test_latch_offset_drawn_once_a_word_from_the_seed(tmp_path):
    schedule, searches = one_search()
    assert run(tmp_path, schedule, searches)[0].offset == 0.0
    draws = {}
    for seed in (3, 3, 4):
        sample = run(tmp_path, schedule, searches, plusargs=("+offset_sigma_mv=5", f"+seed={seed}"))[0]
        draws.setdefault(seed, []).append(sample.offset)
    assert draws[3][0] == draws[3][1] != 0.0 and draws[4][0] != draws[3][0]
    assert all(abs(value) < 0.030 for values in draws.values() for value in values)


@pytest.mark.parametrize("seed, offset, want", [(1, 0.055080, 1), (2, -0.153277, 0)])
def test_latch_offset_flips_a_flag_near_the_reference(tmp_path, seed, offset, want):
    # ML(0) lies 50 mV over RL, so only the draw below -50 mV reverses the flag
    schedule, searches = one_search()
    sample = run(tmp_path, schedule, searches, plusargs=("+offset_sigma_mv=100", f"+seed={seed}"))[0]
    assert sample.offset == pytest.approx(offset, abs=1e-6)
    assert sample.flag == want


def test_offset_without_seed_stops_the_model(tmp_path):
    schedule, searches = one_search()
    with pytest.raises(MeasureError):
        run(tmp_path, schedule, searches, plusargs=("+offset_sigma_mv=5",))


def test_short_table_stops_the_model(tmp_path):
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    schedule.write({0: WORD})
    searches = [schedule.search(WORD, 0, 4)]
    with pytest.raises(MeasureError):
        run(tmp_path, schedule, searches, levels_path=table_text(tmp_path, drop="rl 2 2"))


def test_case_keys_lie_at_their_distance():
    case = model.load_model_case()
    for word, keys in case.values():
        assert [distance(word, key) for key in keys] == list(range(len(keys)))


def test_supply_away_from_the_table_is_refused(tmp_path):
    # the model prints why its flags are X, which the output reader refuses
    schedule, searches = one_search()
    image = model.compile_model(tmp_path)
    lines = model.stimulus(schedule, searches)
    with pytest.raises(MeasureError, match="VDD - VSS"):
        model.run_model(tmp_path, image, table_text(tmp_path), lines, 1, 1.0)
    assert model.run_model(tmp_path, image, table_text(tmp_path), lines, 1, 1.19)[0].flag == 1


# ------------------------------------------------------------------------------
# Cycle timing in the model
# ------------------------------------------------------------------------------

def two_searches():
    """An exact match, then a key one bit away, both at D_HR 0."""
    flipped = WORD[:-1] + ("0" if WORD[-1] == "1" else "1")
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    schedule.write({0: WORD})
    return schedule, [schedule.search(WORD, 0, 4), schedule.search(flipped, 0, 4)]


def moved(events, start, stop, shift):
    return sorted((time + shift if start <= time < stop else time, level) for time, level in events)


def test_cycle_in_order_decides(tmp_path):
    schedule, searches = two_searches()
    assert [sample.flag for sample in run(tmp_path, schedule, searches)] == [1, 0]


@pytest.mark.parametrize("pin", ["SL0", "SLB0"])
def test_key_change_after_reset_falls_flags_unknown(tmp_path, pin):
    # bit 0 of the second key changes 50 ps before CP instead of at 0.2 ns
    schedule, searches = two_searches()
    late = searches[1].compare - 0.05 - (searches[1].start + 0.2)
    schedule.events[pin] = moved(schedule.events[pin], searches[1].start, searches[1].start + 1.0, late)
    samples = run(tmp_path, schedule, searches)
    assert samples[0].flag == 1 and samples[1].flag is None


def test_short_interrogate_window_flags_unknown(tmp_path):
    schedule, searches = two_searches()
    late = searches[1].compare - 0.05 - searches[1].interrogate
    schedule.events["IG"] = moved(schedule.events["IG"], searches[1].interrogate - 0.01,
                                  searches[1].interrogate + 0.01, late)
    samples = run(tmp_path, schedule, searches)
    assert samples[0].flag == 1 and samples[1].flag is None


def test_missing_reset_pulse_flags_unknown(tmp_path):
    schedule, searches = two_searches()
    schedule.events["RS"] = [(time, level) for time, level in schedule.events["RS"]
                             if not searches[1].start <= time < searches[1].interrogate]
    samples = run(tmp_path, schedule, searches)
    assert samples[0].flag == 1 and samples[1].flag is None


# ------------------------------------------------------------------------------
# Droop, retention and a stuck cell in the model
# ------------------------------------------------------------------------------

def waited(wait_us, key=WORD, dhr=0, code=4, **pins):
    """A write, then one search whose CP rises wait_us after the word line
    falls; its age at compare in us."""
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    write = schedule.write({0: WORD})
    written = write.start + 2.5
    schedule.idle(written + 1000 * wait_us - COMPARE_RISE - schedule.time)
    search = schedule.search(key, dhr, code, **pins)
    return schedule, [search], (search.compare - written) / 1000


@pytest.mark.parametrize("wait_us, share", [(5.0, 0.9), (27.5, 0.85), (2.5, 0.95)])
def test_droop_reads_every_level_at_its_effective_distance(tmp_path, wait_us, share):
    # the made-up ML is 1.1 - 0.1 d, so a level at distance x reads 1.1 - 0.1 share x
    key = WORD[:-3] + "".join("0" if bit == "1" else "1" for bit in WORD[-3:])
    schedule, searches, age_us = waited(wait_us, key, dhr=2)
    sample = run(tmp_path, schedule, searches)[0]
    share_now = share if wait_us != 2.5 else 1 - 0.1 * age_us / 5
    assert sample.stacks == 3
    assert sample.ml == pytest.approx(1.1 - 0.1 * share_now * 3, abs=2e-5)
    assert sample.rl == pytest.approx(1.1 - 0.1 * share_now * 2.5, abs=2e-5)
    assert sample.flag == 0


def test_droop_moves_the_test_levels_alike(tmp_path):
    schedule, searches, _ = waited(50.0, WORD, dhr=1, tmr=True)
    sample = run(tmp_path, schedule, searches)[0]
    # RL with TMR at D_HR 1, code 4 lies at distance 2.0, ML(0) carries no stack
    assert sample.rl == pytest.approx(1.1 - 0.1 * 0.8 * 2.0, abs=2e-5)
    assert sample.ml == pytest.approx(1.1, abs=1e-9)


@pytest.mark.parametrize("wait_us, flag", [(49.9, 1), (50.1, None)])
def test_word_past_its_retention_flags_unknown(tmp_path, wait_us, flag):
    schedule, searches, age_us = waited(wait_us)
    assert (age_us > 50) == (flag is None)
    assert run(tmp_path, schedule, searches)[0].flag == flag


def test_rewrite_restores_a_word_past_its_retention(tmp_path):
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    schedule.write({0: WORD})
    schedule.idle(60000.0)
    first = schedule.search(WORD, 0, 4)
    schedule.write({0: WORD})
    second = schedule.search(WORD, 0, 4)
    assert [sample.flag for sample in run(tmp_path, schedule, [first, second])] == [None, 1]


def test_table_without_droop_stops_the_model(tmp_path):
    schedule, searches = one_search()
    path = table_text(tmp_path, levels=made_up_levels(droop=False))
    with pytest.raises(MeasureError):
        run(tmp_path, schedule, searches, levels_path=path)
    assert run(tmp_path, schedule, searches, levels_path=path, plusargs=("+no_droop",))[0].flag == 1


# bit 0 of WORD stores one (value cell high), bit 1 stores zero (complement
# cell high); each key differs from WORD in one of them
@pytest.mark.parametrize("position, complement, flags", [
    (0, 0, [0, 1, 1]),
    (0, 1, [0, 0, 0]),
    (1, 1, [0, 1, 1]),
    (1, 0, [0, 0, 0]),
])
def test_stuck_cell_reads_as_dont_care_at_its_value(tmp_path, position, complement, flags):
    assert WORD[-1] == "1" and WORD[-2] == "0"
    key = list(WORD)
    key[15 - position] = "1" if WORD[15 - position] == "0" else "0"
    key = "".join(key)
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    schedule.write({0: WORD})
    first = schedule.search(key, 0, 4)
    second = schedule.search(key, 0, 4)
    schedule.write({0: WORD})
    third = schedule.search(key, 0, 4)
    image = model.compile_model(tmp_path)
    lines = model.stimulus(schedule, [first, second, third], stuck=[(first.start + 9.6, 0, position, complement)])
    samples = model.run_model(tmp_path, image, table_text(tmp_path), lines, 3, 1.2)
    assert [sample.flag for sample in samples] == flags


def test_stuck_cell_of_no_word_stops_the_model(tmp_path):
    schedule, searches = one_search()
    image = model.compile_model(tmp_path)
    lines = model.stimulus(schedule, searches, stuck=[(0.5, 16, 0, 0)])
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, image, table_text(tmp_path), lines, 1, 1.2)


def test_sweep_margins_shrink_with_the_share(tmp_path):
    # RL midway at code 4 gives 50 mV fresh; at a share of 0.9 and 0.8 every
    # level moves toward ML(0), so the margins read 45 and 40 mV
    tables = tmp_path / "levels"
    tables.mkdir()
    model.write_levels(tables / "tt.txt", made_up_levels(), ["made-up table"])
    result = model.sweep_corner(tmp_path, model.compile_model(tmp_path), "tt", tables)
    assert result.code == 4 and result.margins[4] == pytest.approx(0.050, abs=1e-6)
    # the first group is searched within 0.1 us of the write
    assert result.aged[0.0] == (pytest.approx(0.050, abs=1e-4), 0) and result.aged[0.0][0] < 0.050
    assert result.aged[5.0] == (pytest.approx(0.045, abs=5e-5), 0)
    assert result.aged[50.0] == (pytest.approx(0.040, abs=5e-5), 0)
    assert model.test_shift_errors(result.levels, 4) == (pytest.approx(0.0), pytest.approx(0.0))
    text = "\n".join(model.sweep_document([result], ["tt.txt"]))
    assert "1.3 Droop and retention" in text and "1.4 Test stacks" in text


def test_search_margins_pick_the_worst_side_in_either_order():
    low = model.Sample(0, 0, 0, 1, 0.98, 1.00, 0.0)
    high = model.Sample(1, 0, 1, 0, 1.05, 1.00, 0.0)
    flipped = WORD[:-1] + ("0" if WORD[-1] == "1" else "1")
    searches = [SimpleNamespace(key=flipped, dhr=0), SimpleNamespace(key=WORD, dhr=0)]
    assert model.search_margins([low, high], searches, WORD) == pytest.approx(0.020)
    assert model.search_margins([high, low], searches[::-1], WORD) == pytest.approx(0.020)
    # a level on the wrong side reads negative
    assert model.search_margins([high], searches[:1], WORD) == pytest.approx(-0.050)


def test_test_shift_errors_pick_the_worst_d_hr():
    levels = made_up_levels()
    levels.rl_tmr[(1, 4)] -= 0.003
    levels.ml_tmm[2] += 0.002
    assert model.test_shift_errors(levels, 4) == (pytest.approx(0.003), pytest.approx(0.002))
    levels.rl_tmr[(3, 4)] += 0.005
    assert model.test_shift_errors(levels, 4)[0] == pytest.approx(0.005)


def test_test_agreement_reads_the_line_of_the_high_pin():
    tmr, tmm = SimpleNamespace(tmr=True, tmm=False), SimpleNamespace(tmr=False, tmm=True)
    samples = [model.Sample(0, 0, 1, 0, 1.00, 0.90, 0.0), model.Sample(1, 0, 1, 0, 0.80, 0.70, 0.0)]
    # RL of the TMR search is 4 mV off, ML of the TMM search 6 mV off; the other lines 50 mV off
    error = model.test_agreement([tmr, tmm], samples, [1.05, 0.806], [0.904, 0.75])
    assert error == pytest.approx(0.006)
    error = model.test_agreement([tmm, tmr], samples[::-1], [0.806, 1.05], [0.75, 0.904])
    assert error == pytest.approx(0.006)
    with pytest.raises(MeasureError):
        model.test_agreement([SimpleNamespace(tmr=True, tmm=True)], samples[:1], [1.0], [0.9])
