# ------------------------------------------------------------------------------
# test_measure.py  known-answer tests of the waveform measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nanta import measure
from nanta.measure import MeasureError
from nanta.stimulus import Search

NS  = 1e-9
VDD = 1.2


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def grid(stop_ns, step_ns=0.01):
    return np.linspace(0.0, stop_ns, int(round(stop_ns / step_ns)) + 1)


def wave(time_ns, points):
    """Piecewise-linear waveform through (ns, V) points, flat outside them."""
    times, values = zip(*points)
    return np.interp(time_ns, times, values)


def pulses(time_ns, spans, high=VDD, edge=0.1):
    """High between each (rise, fall) pair, edges centred on the given times."""
    points = [(-1.0, 0.0)]
    for rise, fall in spans:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high),
                   (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    return wave(time_ns, points + [(1e6, 0.0)])


def per_cycle(time_ns, starts, levels):
    """One level per search cycle, changing at each cycle start."""
    index = np.searchsorted(starts, time_ns, side="right") - 1
    return np.asarray(levels, dtype=float)[np.clip(index, 0, None)]


def searches_at(starts):
    return [Search("X" * 16, 0, start=start) for start in starts]


def compare_clock(time_ns, starts):
    return pulses(time_ns, [(start + 5.0, start + 9.5) for start in starts])


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(str(field) for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# read_table
# ------------------------------------------------------------------------------

def test_read_table_returns_named_columns(tmp_path):
    path = write_table(tmp_path / "run.dat", ["time", "v(a)", "v(b)"],
                       [[0.0, 0.1, 1.0], [1e-9, 0.2, 2.0], [2e-9, 0.3, 3.0]])
    table = measure.read_table(path, ["v(b)"])
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    assert list(table["v(b)"]) == [1.0, 2.0, 3.0]


def test_read_table_skips_blank_lines(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 1\n\n1e-9 2\n")
    assert list(measure.read_table(path, ["v(a)"])["v(a)"]) == [1.0, 2.0]


@pytest.mark.parametrize("header, rows", [
    (["v(a)", "time"], [[0.0, 0.0], [1.0, 1e-9]]),
    (["v(a)", "v(b)"], [[0.0, 0.0], [1e-9, 1.0]]),
    (["time", "v(b)"], [[0.0, 0.0], [1e-9, 1.0]]),
    (["time", "v(a)"], [[0.0, 0.0], [1e-9]]),
    (["time", "v(a)"], [[0.0, 0.0], [1e-9, "0.5V"]]),
    (["time", "v(a)"], [[0.0, 0.0], [1e-9, "nan"]]),
    (["time", "v(a)"], [[0.0, 0.0], [1e-9, "inf"]]),
    (["time", "v(a)"], [[0.0, 0.0], [0.0, 1.0]]),
    (["time", "v(a)"], [[1e-9, 0.0], [0.0, 1.0]]),
    (["time", "v(a)"], [[0.0, 0.0]]),
], ids=["time-not-first", "no-time", "missing-column", "ragged-row", "non-numeric",
        "nan", "inf", "time-repeats", "time-falls", "one-row"])
def test_read_table_rejects_garbled_file(tmp_path, header, rows):
    path = write_table(tmp_path / "run.dat", header, rows)
    with pytest.raises(MeasureError):
        measure.read_table(path, ["v(a)"])


def test_read_table_keeps_one_row_of_a_repeated_time(tmp_path):
    path = write_table(tmp_path / "run.dat", ["time", "v(a)", "v(b)"],
                       [[0.0, 0.1, 1.0], [1e-9, 0.2, 2.0], [1e-9, 0.2, 2.0], [1e-9, 0.2, 2.0], [2e-9, 0.3, 3.0]])
    table = measure.read_table(path, ["v(a)", "v(b)"])
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    assert list(table["v(a)"]) == [0.1, 0.2, 0.3]
    assert list(table["v(b)"]) == [1.0, 2.0, 3.0]


def test_read_table_keeps_the_last_of_nearly_equal_repeats(tmp_path):
    # as written by ngspice after a breakpoint: values a few nV apart
    path = write_table(tmp_path / "run.dat", ["time", "v(a)"],
                       [[0.0, 0.0], [1e-9, 0.60000001], [1e-9, 0.60000003], [2e-9, 1.2]])
    table = measure.read_table(path, ["v(a)"])
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    assert list(table["v(a)"]) == [0.0, 0.60000003, 1.2]


@pytest.mark.parametrize("first, second", [(0.6, 0.7), (0.7, 0.6)])
def test_read_table_rejects_a_repeated_time_with_different_values(tmp_path, first, second):
    path = write_table(tmp_path / "run.dat", ["time", "v(a)", "v(b)"],
                       [[0.0, 0.0, 0.0], [1e-9, 0.5, first], [1e-9, 0.5, second], [2e-9, 1.2, 1.2]])
    with pytest.raises(MeasureError, match="repeats with different values"):
        measure.read_table(path, ["v(a)"])


def test_read_table_takes_the_flat_name_of_an_extracted_cell(tmp_path):
    path = write_table(tmp_path / "run.dat", ["time", "v(xword0.xlatch_outn)", "v(xmacro.xword3.xlatch_q)"],
                       [[0.0, 0.1, 1.0], [1e-9, 0.2, 2.0]])
    table = measure.read_table(path, ["v(xword0.xlatch.outn)", "v(xmacro.xword3.xlatch.q)"])
    assert list(table["v(xword0.xlatch.outn)"]) == [0.1, 0.2]
    assert list(table["v(xmacro.xword3.xlatch.q)"]) == [1.0, 2.0]


@pytest.mark.parametrize("header, name", [
    (["time", "v(xword0.xlatch_outp)"], "v(xword0.xlatch.outn)"),
    (["time", "v(xword0_xlatch_outn)"], "v(xword0.xlatch.outn)"),
    (["time", "v(xmacro.xword0.xlatch_q)", "v(xmacro.xword0_xlatch_q)"], "v(xmacro.xword0.xlatch.q)"),
])
def test_read_table_rejects_missing_or_ambiguous_flat_name(tmp_path, header, name):
    rows = [[0.0] * len(header), [1e-9] + [1.0] * (len(header) - 1)]
    path = write_table(tmp_path / "run.dat", header, rows)
    with pytest.raises(MeasureError):
        measure.read_table(path, [name])


def test_read_table_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.dat", ["v(a)"])


def test_read_table_rejects_empty_file(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_table(path, [])


# ------------------------------------------------------------------------------
# Samples, crossings, logic levels and worst cases
# ------------------------------------------------------------------------------

RAMP_TIME  = np.arange(11) * NS
RAMP_VALUE = np.array([0.0, 0.25, 0.5, 0.75, 1.0, 0.75, 0.5, 0.25, 0.0, 0.5, 1.0])


def test_value_at_interpolates():
    assert measure.value_at(RAMP_TIME, RAMP_VALUE, 2.4 * NS) == pytest.approx(0.6)


@pytest.mark.parametrize("at", [-0.1 * NS, 10.1 * NS])
def test_value_at_rejects_sample_outside_run(at):
    with pytest.raises(MeasureError):
        measure.value_at(RAMP_TIME, RAMP_VALUE, at)


def test_crossing_rising():
    assert measure.crossing(RAMP_TIME, RAMP_VALUE, 0.6, True, after=0.0) == pytest.approx(2.4 * NS, abs=1e-15)


def test_crossing_falling():
    assert measure.crossing(RAMP_TIME, RAMP_VALUE, 0.6, False, after=0.0) == pytest.approx(5.6 * NS, abs=1e-15)


def test_crossing_window_skips_earlier_crossing():
    assert measure.crossing(RAMP_TIME, RAMP_VALUE, 0.6, True, after=3 * NS) == pytest.approx(9.2 * NS, abs=1e-15)


def test_crossing_window_end_excludes_later_crossing():
    with pytest.raises(MeasureError):
        measure.crossing(RAMP_TIME, RAMP_VALUE, 0.6, True, after=3 * NS, before=9 * NS)


def test_crossing_rejects_level_never_reached():
    with pytest.raises(MeasureError):
        measure.crossing(RAMP_TIME, RAMP_VALUE, 1.5, True, after=0.0)


def test_crossing_inside_segment_after_window_start():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.crossing(time, values, 0.5, True, after=1.2 * NS) == pytest.approx(1.5 * NS)


def test_crossing_inside_segment_before_window_end():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.crossing(time, values, 0.5, True, after=0.0, before=1.8 * NS) == pytest.approx(1.5 * NS)


def test_logic_reads_high_and_low():
    assert measure.logic(1.0, VDD) == 1
    assert measure.logic(0.2, VDD) == 0


@pytest.mark.parametrize("value", [0.6, 0.25, 0.95, float("nan")])
def test_logic_rejects_level_between_rails(value):
    with pytest.raises(MeasureError):
        measure.logic(value, VDD)


def test_worst_in_both_orders():
    assert measure.worst([1, 3], max) == 3
    assert measure.worst([3, 1], max) == 3
    assert measure.worst([1, 3], min) == 1
    assert measure.worst([3, 1], min) == 1


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf"), 1.0]])
def test_worst_rejects_empty_or_not_finite(values):
    with pytest.raises(MeasureError):
        measure.worst(values, max)


# ------------------------------------------------------------------------------
# Search cycles
# ------------------------------------------------------------------------------

STARTS = [0.0, 10.0, 20.0, 30.0]


def flag_table(levels):
    time_ns = grid(40.0)
    return {"time": time_ns * NS, "v(flag)": per_cycle(time_ns, STARTS, levels)}


def test_flag_errors_counts_wrong_flags():
    table = flag_table([VDD, 0.0, VDD, 0.0])
    searches = searches_at(STARTS)
    assert measure.flag_errors(table, searches, [1, 0, 1, 0], VDD, "v(flag)") == 0
    assert measure.flag_errors(table, searches, [1, 1, 1, 0], VDD, "v(flag)") == 1
    assert measure.flag_errors(table, searches, [0, 1, 0, 1], VDD, "v(flag)") == 4


def test_flag_errors_read_at_ig_plus_5_ns():
    # flag right from 6.9 ns into each cycle, 0.1 ns before the controller
    # takes it, passes; one right only from 7.1 ns is wrong every time
    time_ns = grid(40.0)
    for settles, wrong in ((6.9, 0), (7.1, 4)):
        late = [VDD if (t % 10.0) > settles else 0.0 for t in time_ns]
        table = {"time": time_ns * NS, "v(flag)": np.array(late)}
        assert measure.flag_errors(table, searches_at(STARTS), [1, 1, 1, 1], VDD, "v(flag)") == wrong


def test_flag_errors_count_a_mid_supply_flag_as_wrong():
    table = flag_table([VDD, 0.0, VDD / 2, 0.0])
    assert measure.flag_errors(table, searches_at(STARTS), [1, 0, 1, 0], VDD, "v(flag)") == 1
    assert measure.flag_errors(table, searches_at(STARTS), [1, 0, 0, 0], VDD, "v(flag)") == 1


@pytest.mark.parametrize("top, bottom, value, fixed, moving", [
    # VDD 100 mV down and ground 50 mV up: limits 0.26 and 0.89 V
    (1.10, 0.05, 0.95, None, 1),
    (1.10, 0.05, 0.25, None, 0),
    (1.10, 0.05, 0.30, None, None),
    # VDD 100 mV up and ground 50 mV down: limits 0.22 and 1.03 V
    (1.30, -0.05, 1.00, 1, None),
    (1.30, -0.05, 0.23, 0, None),
    (1.30, -0.05, 1.10, 1, 1),
])
def test_read_flag_follows_the_moving_rails(top, bottom, value, fixed, moving):
    time_ns = grid(10.0)
    search = Search("X" * 16, 0, start=0.0)
    table = {"time": time_ns * NS, "v(vdd)": np.full_like(time_ns, top), "v(vss)": np.full_like(time_ns, bottom),
             "v(flag)": np.full_like(time_ns, value)}
    assert measure.read_flag(table, search, VDD, "v(flag)") == fixed
    assert measure.read_flag(table, search, VDD, "v(flag)", rails=("v(vdd)", "v(vss)")) == moving


def test_flag_read_against_rails_at_ig_plus_5_ns():
    # the rails step from 1.2 V to 0.6 V at 7.5 ns, after the read: a flag
    # of 0.7 V is undecided at 7.0 ns, high only after the rails fall
    time_ns = grid(10.0)
    search = Search("X" * 16, 0, start=0.0)
    table = {"time": time_ns * NS, "v(flag)": np.full_like(time_ns, 0.7),
             "v(vdd)": wave(time_ns, [(7.45, VDD), (7.55, 0.6)]), "v(vss)": np.zeros_like(time_ns)}
    assert measure.read_flag(table, search, VDD, "v(flag)", rails=("v(vdd)", "v(vss)")) is None


def test_flag_errors_rejects_unequal_lists():
    with pytest.raises(MeasureError):
        measure.flag_errors(flag_table([0.0] * 4), searches_at(STARTS), [0, 0, 0], VDD, "v(flag)")


def timing_table(flags, delays, initial=0):
    """IG rising 2 ns into each cycle. Where the flag changes it moves `delay`
    ns after IG; where it repeats, the SR input that holds it (set for a one,
    reset for a zero) pulses `delay` ns after IG."""
    time_ns = grid(40.0)
    points = [(-1.0, VDD * initial)]
    set_spans, reset_spans = [], []
    previous = initial
    for start, want, delay in zip(STARTS, flags, delays):
        edge = start + 2.0 + delay
        if want != previous:
            points += [(edge - 0.05, VDD * previous), (edge + 0.05, VDD * want)]
        (set_spans if want else reset_spans).append((edge - 0.1, edge + 0.3))
        previous = want
    return {"time": time_ns * NS,
            "v(ig)": pulses(time_ns, [(start + 2.0, start + 6.0) for start in STARTS]),
            "v(flag)": wave(time_ns, points + [(1e6, VDD * flags[-1])]),
            "v(set)": pulses(time_ns, set_spans) if set_spans else np.zeros_like(time_ns),
            "v(reset)": pulses(time_ns, reset_spans) if reset_spans else np.zeros_like(time_ns)}


def times_of(table):
    return measure.search_times(table, searches_at(STARTS), VDD, "v(flag)", ["v(set)", "v(reset)"])


def test_search_times_every_search_repeated_flags_included():
    table = timing_table([1, 1, 0, 0], [1.5, 2.5, 3.0, 0.7])
    # repeated flags end at the SR input's mid-supply crossing, 0.1 ns early
    assert times_of(table) == pytest.approx([1.5, 2.4, 3.0, 0.6], abs=1e-6)


@pytest.mark.parametrize("delays", [[1.0, 3.5, 1.0, 1.5], [1.0, 1.5, 1.0, 3.5]], ids=["slow-first", "slow-last"])
def test_worst_search_time_either_order(delays):
    table = timing_table([1, 1, 0, 1], delays)
    assert measure.worst(times_of(table), max) == pytest.approx(3.5 - (0.1 if delays[1] == 3.5 else 0.0), abs=1e-6)


def test_search_times_reject_a_repeated_flag_whose_latch_input_never_fires():
    table = timing_table([1, 1, 0, 0], [1.5, 2.5, 3.0, 0.7])
    table["v(set)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        times_of(table)


def test_search_times_reject_flag_left_between_rails():
    table = timing_table([1, 0, 1, 0], [1.0] * 4)
    table["v(flag)"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(MeasureError):
        times_of(table)


def lowered(table, top, bottom, after_ns=0.0):
    """The flag and the SR inputs on a supply that moves to top and bottom
    volts from after_ns on, with the interrogate pin left on its own supply."""
    time_ns = table["time"] / NS
    share = np.clip((time_ns - after_ns) / 0.1, 0.0, 1.0)
    high, low = VDD + (top - VDD) * share, bottom * share
    moved = dict(table)
    for node in ("v(flag)", "v(set)", "v(reset)"):
        moved[node] = low + table[node] / VDD * (high - low)
    moved["v(vdd)"], moved["v(vss)"] = high, low
    return moved


def test_search_times_on_moving_rails_read_mid_rail():
    # the flag rises from ground 0.05 V to 1.10 V in 0.1 ns centred on IG +
    # 1.5 ns, so it crosses its mid-rail there; against the fixed mid-supply
    # (0.6 V) it would read 0.00476 ns later
    table = lowered(timing_table([1, 1, 0, 0], [1.5, 2.5, 3.0, 0.7]), 1.10, 0.05)
    rails = ("v(vdd)", "v(vss)")
    times = measure.search_times(table, searches_at(STARTS), VDD, "v(flag)", ["v(set)", "v(reset)"], rails=rails)
    assert times == pytest.approx([1.5, 2.4, 3.0, 0.6], abs=1e-6)
    fixed = measure.search_times(table, searches_at(STARTS), VDD, "v(flag)", ["v(set)", "v(reset)"])
    assert fixed[0] == pytest.approx(1.5 + 0.1 * (0.6 - 0.575) / 1.05, abs=1e-6)


def test_search_times_on_a_rising_supply_wait_for_its_mid_rail():
    # from 12 ns the rails sit at 1.5 V and 0 V: the repeated flag of the
    # second search is held by set, which now crosses 0.75 V rather than
    # 0.6 V, 0.015 ns later on its 0.1 ns edge to 1.5 V
    table = lowered(timing_table([1, 1, 0, 0], [1.5, 2.5, 3.0, 0.7]), 1.5, 0.0, after_ns=12.0)
    rails = ("v(vdd)", "v(vss)")
    times = measure.search_times(table, searches_at(STARTS), VDD, "v(flag)", ["v(set)", "v(reset)"], rails=rails)
    assert times[1] == pytest.approx(2.4, abs=1e-6)
    assert measure.search_times(table, searches_at(STARTS), VDD, "v(flag)", ["v(set)", "v(reset)"])[1] \
        == pytest.approx(2.4 - 0.1 * 0.15 / 1.5, abs=1e-6)


def test_search_times_on_moving_rails_refuse_a_flag_between_them():
    table = lowered(timing_table([1, 0, 1, 0], [1.0] * 4), 1.10, 0.05)
    table["v(flag)"] = np.full_like(table["time"], 0.575)
    with pytest.raises(MeasureError):
        measure.search_times(table, searches_at(STARTS), VDD, "v(flag)", ["v(set)", "v(reset)"],
                             rails=("v(vdd)", "v(vss)"))

def delays_of(table):
    return measure.flag_delays(table, searches_at(STARTS), VDD, "v(flag)", ["v(set)", "v(reset)"])


def test_flag_delays_count_from_the_compare_edge():
    table = timing_table([1, 1, 0, 0], [3.5, 4.5, 5.0, 3.7])
    table["v(cpi)"] = compare_clock(table["time"] / NS, STARTS)
    # CP crosses mid-supply 5 ns into each cycle, IG 2 ns; repeated flags end
    # at the SR input's crossing, 0.1 ns before the flag would have moved
    assert delays_of(table) == pytest.approx([0.5, 1.4, 2.0, 0.6], abs=1e-6)


@pytest.mark.parametrize("delays", [[3.4, 4.1, 3.4, 3.6], [3.4, 3.6, 3.4, 4.1]], ids=["slow-first", "slow-last"])
def test_worst_flag_delay_either_order(delays):
    table = timing_table([1, 0, 1, 0], delays)
    table["v(cpi)"] = compare_clock(table["time"] / NS, STARTS)
    assert measure.worst(delays_of(table), max) == pytest.approx(1.1, abs=1e-6)


def test_flag_delays_reject_a_missing_compare_edge():
    table = timing_table([1, 0, 1, 0], [3.5] * 4)
    table["v(cpi)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        delays_of(table)


def dip_table(winner, dip_share, drive_share):
    """One compare at 5 ns. The winning output falls to ground by 5.3 ns and
    its buffer output rises to VDD; the loser dips to dip_share of VDD and
    recovers by 5.5 ns while its buffer output bumps to drive_share of VDD."""
    time_ns = grid(10.0)
    fall = wave(time_ns, [(-1.0, VDD), (5.1, VDD), (5.3, 0.0), (1e6, 0.0)])
    dip = wave(time_ns, [(-1.0, VDD), (5.1, VDD), (5.25, dip_share * VDD), (5.5, VDD), (1e6, VDD)])
    rise = wave(time_ns, [(-1.0, 0.0), (5.25, 0.0), (5.35, VDD), (1e6, VDD)])
    bump = wave(time_ns, [(-1.0, 0.0), (5.2, 0.0), (5.3, drive_share * VDD), (5.4, 0.0), (1e6, 0.0)])
    outn, outp, set_, reset = (fall, dip, rise, bump) if winner == "outn" else (dip, fall, bump, rise)
    return {"time": time_ns * NS, "v(outn)": outn, "v(outp)": outp, "v(set)": set_, "v(reset)": reset}


def losing(table):
    return measure.losing_drive(table, 5.0 * NS, 9.0 * NS, VDD, ["v(outn)", "v(outp)"], ["v(set)", "v(reset)"])


@pytest.mark.parametrize("winner", ["outn", "outp"])
def test_losing_drive_reads_the_losers_buffer(winner):
    assert losing(dip_table(winner, 0.5, 0.07)) == pytest.approx(0.07 * VDD, abs=1e-6)


def test_dip_margin_takes_the_highest_peak_either_order():
    assert measure.dip_margin([0.01, 0.05], VDD) == pytest.approx(0.2 * VDD - 0.05)
    assert measure.dip_margin([0.05, 0.01], VDD) == pytest.approx(0.2 * VDD - 0.05)
    assert measure.dip_margin([0.3 * VDD], VDD) < 0


def test_losing_drive_rejects_an_undecided_latch():
    table = dip_table("outn", 0.5, 0.07)
    table["v(outn)"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError, match="opposite rails"):
        losing(table)


# ------------------------------------------------------------------------------
# Decision of the StrongARM
# ------------------------------------------------------------------------------

def decision_table(falls, recovers=None):
    """Compare at 5 ns in one cycle. Each output in `falls` ramps from VDD to
    ground over 0.2 ns ending at the given time; an output in `recovers` dips
    to mid-supply and comes back by the given time."""
    time_ns = grid(10.0)
    table = {"time": time_ns * NS, "v(cpi)": compare_clock(time_ns, [0.0])}
    for node in ("v(outn)", "v(outp)"):
        if node in falls:
            end = falls[node]
            table[node] = wave(time_ns, [(-1.0, VDD), (end - 0.2, VDD), (end, 0.0), (9.5, 0.0), (9.6, VDD), (1e6, VDD)])
        elif recovers and node in recovers:
            end = recovers[node]
            table[node] = wave(time_ns, [(-1.0, VDD), (5.05, VDD), (5.2, VDD / 2), (end, VDD), (1e6, VDD)])
        else:
            table[node] = np.full_like(time_ns, VDD)
    return table


def decide(table, budget=0.6):
    return measure.decision(table, Search("X" * 16, 0, start=0.0), VDD, ["v(outn)", "v(outp)"], budget)


def test_decision_time_and_side():
    when, sense = decide(decision_table({"v(outn)": 5.4}))
    assert sense == 1
    assert when == pytest.approx(0.4 - 0.2 * RAIL_SHARE, abs=0.011)
    when, sense = decide(decision_table({"v(outp)": 5.3}))
    assert sense == 0
    assert when == pytest.approx(0.3 - 0.2 * RAIL_SHARE, abs=0.011)


def test_decision_waits_for_the_loser_to_return_to_the_rail():
    when, sense = decide(decision_table({"v(outn)": 5.3}, recovers={"v(outp)": 5.5}))
    assert sense == 1
    # the loser climbs from VDD / 2 at 5.2 ns to VDD at 5.5 ns, so it is back
    # within 10 % of VDD at 5.44 ns, after the winner reached ground
    assert when == pytest.approx(0.44, abs=0.011)


def test_late_or_missing_decision_is_none():
    assert decide(decision_table({"v(outn)": 5.9})) == (None, None)
    assert decide(decision_table({})) == (None, None)


RAIL_SHARE = measure.RAIL


def moved_rails(table, top, bottom):
    """Latch outputs on a supply of top to bottom volts from 4 ns on."""
    time_ns = table["time"] / NS
    moved = dict(table)
    for node in ("v(outn)", "v(outp)"):
        share = np.clip(time_ns - 4.0, 0.0, 1.0)
        moved[node] = table[node] / VDD * ((VDD + (top - VDD) * share) - bottom * share) + bottom * share
    moved["v(vdd)"] = VDD + (top - VDD) * np.clip(time_ns - 4.0, 0.0, 1.0)
    moved["v(vss)"] = bottom * np.clip(time_ns - 4.0, 0.0, 1.0)
    return moved


def test_decision_on_a_lowered_supply_follows_its_rails():
    # VDD 150 mV down and ground 50 mV up: the loser sits at 1.05 V, which the
    # fixed limits never count as decided
    table = moved_rails(decision_table({"v(outn)": 5.4}), 1.05, 0.05)
    assert decide(table) == (None, None)
    when, sense = measure.decision(table, Search("X" * 16, 0, start=0.0), VDD, ["v(outn)", "v(outp)"],
                                   0.6, rails=("v(vdd)", "v(vss)"))
    assert sense == 1
    assert when == pytest.approx(0.4 - 0.2 * RAIL_SHARE, abs=0.011)


def test_decision_on_a_raised_supply_waits_for_its_rails():
    # VDD up 200 mV: the loser sits at the old VDD, short of the new one
    table = decision_table({"v(outp)": 5.3})
    table["v(vdd)"] = np.full_like(table["time"], VDD + 0.2)
    table["v(vss)"] = np.full_like(table["time"], -0.05)
    rails = ("v(vdd)", "v(vss)")
    assert measure.decision(table, Search("X" * 16, 0, start=0.0), VDD, ["v(outn)", "v(outp)"],
                            0.6, rails=rails) == (None, None)


def test_decision_refuses_a_collapsed_supply():
    table = decision_table({"v(outn)": 5.4})
    table["v(vdd)"] = np.full_like(table["time"], 0.4)
    table["v(vss)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        measure.decision(table, Search("X" * 16, 0, start=0.0), VDD, ["v(outn)", "v(outp)"],
                         0.6, rails=("v(vdd)", "v(vss)"))


def errors_table():
    """Four cycles: decided high, decided low, undecided, decided high late."""
    time_ns = grid(40.0)
    table = {"time": time_ns * NS, "v(cpi)": compare_clock(time_ns, STARTS)}
    outn = [(-1.0, VDD)]
    outp = [(-1.0, VDD)]
    for start, node, end in ((0.0, outn, 5.3), (10.0, outp, 15.3), (30.0, outn, 36.0)):
        node += [(end - 0.2, VDD), (end, 0.0), (start + 9.5, 0.0), (start + 9.6, VDD)]
    table["v(outn)"] = wave(time_ns, outn + [(1e6, VDD)])
    table["v(outp)"] = wave(time_ns, outp + [(1e6, VDD)])
    table["v(flag)"] = per_cycle(time_ns, STARTS, [VDD, 0.0, 0.0, VDD])
    return table


def test_search_errors_count_undecided_and_late_latches():
    table = errors_table()
    errors, times = measure.search_errors(table, searches_at(STARTS), [1, 0, 0, 1], VDD, "v(flag)",
                                          ["v(outn)", "v(outp)"], 0.6)
    assert errors == 2
    assert len(times) == 2


def test_search_errors_count_a_decision_against_the_latched_flag():
    table = errors_table()
    errors, _ = measure.search_errors(table, searches_at(STARTS), [0, 0, 0, 1], VDD, "v(flag)",
                                      ["v(outn)", "v(outp)"], 2.0)
    # search 0 decided high against an expected low; search 2 stays undecided
    assert errors == 2


# ------------------------------------------------------------------------------
# Settling against a settled repeat
# ------------------------------------------------------------------------------

def settling_table(at_compare, settled):
    """ML - RL of `at_compare` volts at the first compare (5 ns) and `settled`
    volts at the settled repeat's compare, which starts at 10 ns."""
    first, repeat = settle_pair()[0]
    time_ns = grid(10.0 + repeat.length)
    clock = pulses(time_ns, [(first.compare, first.compare_fall), (repeat.compare, repeat.compare_fall)])
    ml = wave(time_ns, [(-1.0, 0.8), (4.0, 0.8 + at_compare), (5.5, 0.8 + at_compare), (6.0, 0.8),
                        (repeat.compare - 2.0, 0.8 + settled), (1e6, 0.8 + settled)])
    return {"time": time_ns * NS, "v(cpi)": clock, "v(ml)": ml, "v(rl)": np.full_like(time_ns, 0.8)}


def settle_pair(key="X" * 16):
    return [(Search(key, 1, 4, start=0.0), Search(key, 1, 4, start=10.0, settled=True))]


@pytest.mark.parametrize("now, final, error", [(0.050, 0.053, 0.003), (-0.040, -0.046, 0.006), (0.02, -0.02, 0.04)])
def test_settling_is_the_difference_to_the_settled_value(now, final, error):
    table = settling_table(now, final)
    got = measure.settling(table, settle_pair(), VDD, "v(ml)", "v(rl)")
    assert got == pytest.approx([error], abs=2e-4)


def test_settling_rejects_a_repeat_of_another_search():
    table = settling_table(0.05, 0.05)
    pairs = [(Search("X" * 16, 1, 4, start=0.0), Search("X" * 16, 2, 4, start=10.0, settled=True))]
    with pytest.raises(MeasureError):
        measure.settling(table, pairs, VDD, "v(ml)", "v(rl)")


def test_settling_rejects_a_repeat_that_is_not_settled():
    table = settling_table(0.05, 0.05)
    pairs = [(Search("X" * 16, 1, 4, start=0.0), Search("X" * 16, 1, 4, start=10.0))]
    with pytest.raises(MeasureError):
        measure.settling(table, pairs, VDD, "v(ml)", "v(rl)")


def test_compare_instant_is_clock_midpoint():
    time_ns = grid(40.0)
    table = {"time": time_ns * NS, "v(cpi)": compare_clock(time_ns, STARTS)}
    assert measure.compare_instant(table, searches_at(STARTS)[2], VDD) == pytest.approx(25.0 * NS, abs=1e-15)


def test_compare_instant_rejects_missing_clock():
    time_ns = grid(40.0)
    table = {"time": time_ns * NS, "v(cpi)": np.zeros_like(time_ns)}
    with pytest.raises(MeasureError):
        measure.compare_instant(table, searches_at(STARTS)[0], VDD)


def line_table(match, reference=None):
    # lines droop 20 mV/ns in each cycle, so a sample away from compare is wrong
    time_ns = grid(40.0)
    droop = 0.02 * (time_ns - per_cycle(time_ns, STARTS, STARTS))
    table = {"time": time_ns * NS, "v(cpi)": compare_clock(time_ns, STARTS),
             "v(ml)": per_cycle(time_ns, STARTS, match) - droop}
    if reference is not None:
        table["v(rl)"] = per_cycle(time_ns, STARTS, reference) - droop
    return table


def test_levels_by_distance_takes_first_search_at_each_distance():
    table = line_table([1.0, 0.9, 0.6, 0.8])
    levels = measure.levels_by_distance(table, searches_at(STARTS), [0, 1, 0, 2], VDD, "v(ml)")
    assert levels == {0: pytest.approx(0.9), 1: pytest.approx(0.8), 2: pytest.approx(0.7)}


def test_differences_sign_follows_match_minus_reference():
    table = line_table([0.90, 0.70, 0.80, 0.80], [0.85, 0.80, 0.80, 0.70])
    diffs = measure.differences(table, searches_at(STARTS), VDD, "v(ml)", "v(rl)")
    assert diffs == pytest.approx([0.05, -0.10, 0.0, 0.10], abs=1e-9)


def test_margins_sign_by_expected_flag():
    assert measure.margins([0.05, -0.04], [1, 0]) == [0.05, 0.04]
    assert measure.margins([0.05, -0.04], [0, 1]) == [-0.05, -0.04]
    assert measure.worst(measure.margins([0.05, -0.02], [1, 0]), min) == 0.02
    assert measure.worst(measure.margins([-0.02, 0.05], [0, 1]), min) == 0.02


def test_steps_between_adjacent_distances():
    levels = {4: 0.60, 2: 0.75, 0: 1.00, 3: 0.65, 1: 0.90}
    assert measure.steps(levels) == pytest.approx([0.10, 0.15, 0.10, 0.05])


def test_steps_rejects_missing_distance():
    with pytest.raises(MeasureError):
        measure.steps({0: 1.0, 1: 0.9, 2: 0.8, 3: 0.7})


# ------------------------------------------------------------------------------
# Kickback
# ------------------------------------------------------------------------------

def kickback_table(output_falls):
    """ML - RL is +100 mV at compare (5 ns), dips 30 mV at 5.3 ns and rises
    40 mV at 5.6 ns. Larger moves before compare and after 5.8 ns lie outside
    the window of a latch deciding at 5.8 ns."""
    time_ns = grid(10.0)
    bumps = [(4.5, -0.2), (5.3, -0.03), (5.6, 0.04), (6.0, -0.1), (6.3, 0.1)]
    points = [(-1.0, 0.8)]
    for centre, height in bumps:
        points += [(centre - 0.1, 0.8), (centre, 0.8 + height), (centre + 0.1, 0.8)]
    table = {"time": time_ns * NS, "v(cpi)": compare_clock(time_ns, [0.0]),
             "v(ml)": wave(time_ns, points + [(1e6, 0.8)]), "v(rl)": np.full_like(time_ns, 0.7)}
    for node, fall in output_falls.items():
        table[node] = VDD - pulses(time_ns, [(fall, 9.6)])
    return table


def kick(table, expected):
    return measure.kickback(table, Search("X" * 16, 0, start=0.0), VDD, "v(ml)", "v(rl)",
                            ["v(outp)", "v(outn)"], expected)


def test_kickback_against_match():
    table = kickback_table({"v(outp)": 5.8, "v(outn)": 6.5})
    assert kick(table, 1) == pytest.approx(0.03, abs=1e-9)


def test_kickback_against_mismatch():
    table = kickback_table({"v(outp)": 5.8, "v(outn)": 6.5})
    assert kick(table, 0) == pytest.approx(0.04, abs=1e-9)


def test_kickback_ends_at_first_output_either_order():
    table = kickback_table({"v(outp)": 6.5, "v(outn)": 5.8})
    assert kick(table, 1) == pytest.approx(0.03, abs=1e-9)


def test_kickback_rejects_latch_that_never_decides():
    table = kickback_table({})
    table["v(outp)"] = table["v(outn)"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError):
        kick(table, 1)


# ------------------------------------------------------------------------------
# Supply current and latch offset
# ------------------------------------------------------------------------------

def square_current(amplitude=2e-3, periods=10):
    """4 ns period, high from 1 ns to 2 ns of each, so a 25 % duty cycle."""
    points = [(0.0, 0.0)]
    for index in range(periods):
        base = 4.0 * index
        points += [(base + 1.0, 0.0), (base + 1.01, amplitude),
                   (base + 2.0, amplitude), (base + 2.01, 0.0)]
    points.append((4.0 * periods, 0.0))
    time_ns, values = map(np.array, zip(*points))
    return {"time": time_ns * NS, "i(vdd)": values}


@pytest.mark.parametrize("start, stop, mean", [
    (0.0, 40.0, 0.5e-3),
    (0.5, 8.5, 0.5e-3),
    (1.2, 1.8, 2e-3),
    (2.5, 4.5, 0.0),
])
def test_average_current_of_square_wave(start, stop, mean):
    result = measure.average_current(square_current(), "i(vdd)", start * NS, stop * NS)
    assert result == pytest.approx(mean, abs=1e-12)


@pytest.mark.parametrize("start, stop", [(-1.0, 10.0), (10.0, 41.0), (10.0, 10.0), (20.0, 10.0)])
def test_average_current_rejects_bad_window(start, stop):
    with pytest.raises(MeasureError):
        measure.average_current(square_current(), "i(vdd)", start * NS, stop * NS)


def shuffled(inputs, decisions):
    order = np.random.default_rng(7).permutation(len(inputs))
    return [inputs[i] for i in order], [decisions[i] for i in order]


def test_offset_from_shuffled_staircase():
    inputs, decisions = shuffled([-4e-3, -2e-3, 0.0, 2e-3, 4e-3, 6e-3], [0, 0, 0, 0, 1, 1])
    assert inputs != sorted(inputs)
    assert measure.offset_from_ramp(inputs, decisions) == pytest.approx(3e-3)


def test_offset_from_staircase_below_zero():
    inputs, decisions = shuffled([-6e-3, -4e-3, -2e-3, 0.0, 2e-3], [0, 1, 1, 1, 1])
    assert measure.offset_from_ramp(inputs, decisions) == pytest.approx(-5e-3)


@pytest.mark.parametrize("decisions", [[1, 1, 0, 0], [0, 0, 0, 0], [0, 1, 0, 1]],
                         ids=["falling", "no-change", "two-changes"])
def test_offset_rejects_bad_decisions(decisions):
    inputs, decisions = shuffled([-2e-3, 0.0, 2e-3, 4e-3], decisions)
    with pytest.raises(MeasureError):
        measure.offset_from_ramp(inputs, decisions)


@pytest.mark.parametrize("inputs, decisions", [([-2e-3, 0.0, 2e-3], [0, 1]), ([0.0], [1])],
                         ids=["ragged", "single"])
def test_offset_rejects_short_staircase(inputs, decisions):
    with pytest.raises(MeasureError):
        measure.offset_from_ramp(inputs, decisions)
