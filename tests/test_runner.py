# ------------------------------------------------------------------------------
# test_runner.py  code pins, bench environment and libngspice runs
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from nanta import runner
from nanta.measure import MeasureError
from nanta.stimulus import Schedule

WORD = "10X1011001X01101"
KEY = "1X01011001X0X101"

# ------------------------------------------------------------------------------
# Trim code pins
# ------------------------------------------------------------------------------

def test_code_source_edges_and_levels():
    source = runner.CodeSource(1.2)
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
    source = runner.CodeSource(1.2, horizon=50.0)
    with pytest.raises(MeasureError):
        source.level(0, 50.5)


def test_code_source_refuses_a_change_in_simulated_time():
    source = runner.CodeSource(1.2, horizon=50.0)
    with pytest.raises(MeasureError):
        source.change(40.2, 3)
    with pytest.raises(ValueError):
        source.change(60.2, 8)


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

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
        runner.environment()


@pytest.mark.parametrize("vdd", ["nan", "-1", "1.2V"])
def test_benches_refuse_a_garbled_supply(monkeypatch, tmp_path, vdd):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("*\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(MeasureError):
        runner.environment()


# ------------------------------------------------------------------------------
# ngspice in this process
# ------------------------------------------------------------------------------

needs_library = pytest.mark.skipif(not Path(runner.LIBRARY).is_file(), reason="no libngspice on this machine")


@needs_library
def test_code_stepped_between_halts(tmp_path):
    spice = runner.Spice(tmp_path / "steps.log")
    source = runner.CodeSource(1.0, horizon=10.2)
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
    time, level = table["time"] / runner.NS, table["v(t0)"]
    assert np.all(level[time <= 10.2] < 1e-9)
    assert np.interp(12.0, time, level) == pytest.approx(1.0, abs=1e-3)
    assert 10.2 in np.round(time, 9)


@needs_library
def test_failed_circuit_is_reported(tmp_path):
    spice = runner.Spice(tmp_path / "broken.log")
    with pytest.raises(MeasureError):
        spice.load(["* broken", "X1 a 0 no_such_cell", "R1 a 0 1k", ".end"])
        spice.advance(1.0, 2.0)


# ------------------------------------------------------------------------------
# Flags of every search
# ------------------------------------------------------------------------------

def fake_bench(words):
    bench = runner.Bench.__new__(runner.Bench)
    bench.words, bench.vdd = words, 1.2
    return bench


def test_flag_errors_add_every_word_against_its_own_word(monkeypatch):
    schedule = Schedule(word_lines=2)
    other = "X" + WORD[1:-1] + "0"
    schedule.write({0: WORD})
    schedule.write({1: other})
    near = WORD[:-1] + "0"
    searches = [schedule.search(KEY, 0), schedule.search(near, 1), schedule.search(near, 0)]
    seen = []

    def judge(table, search, want, vdd, word=0, rails=None):
        seen.append((word, searches.index(search), want))
        return "late" if (word, want) in ((0, 1), (1, 0)) else ""

    monkeypatch.setattr(runner, "judge", judge)
    # KEY matches WORD with its masks; near lies at distance 1 from WORD and
    # 0 from the other word, which stores bit 0 as 0 and bit 15 as don't care
    assert runner.flag_errors(fake_bench(2), {}, searches, [WORD, other]) == 3
    assert seen == [(0, 0, 1), (0, 1, 1), (0, 2, 0), (1, 0, 0), (1, 1, 1), (1, 2, 1)]
    found = runner.wrong_flags(fake_bench(2), {}, searches, [WORD, other])
    assert [(w, searches.index(search)) for w, search, _ in found] == [(0, 0), (0, 1), (1, 0)]
    seen.clear()
    assert runner.flag_errors(fake_bench(2), {}, searches, WORD) == 3
    assert [want for _, _, want in seen] == [1, 1, 0, 1, 1, 0]


def test_flag_errors_need_one_word_for_each_word_of_the_bench():
    with pytest.raises(MeasureError):
        runner.flag_errors(fake_bench(2), {}, [], [WORD])


def test_judge_names_the_reason_of_a_wrong_flag(monkeypatch):
    search = Schedule().search(KEY, 0)
    calls = []
    monkeypatch.setattr(runner.measure, "search_errors", lambda *args, **kwargs: (1, []))
    monkeypatch.setattr(runner.measure, "read_flag", lambda *args: calls.append(args[-1]) or None)
    for decided, reason in (((None, None), "no decision"), ((0.3, 0), "wrong way"), ((0.8, 1), "past the 0.6 ns"),
                            ((0.3, 1), "between 20 and 80 %")):
        monkeypatch.setattr(runner.measure, "decision", lambda *args, decided=decided, **kwargs: decided)
        assert reason in runner.judge({}, search, 1, 1.2, rails=runner.RAILS)
    assert calls == [runner.RAILS]
    monkeypatch.setattr(runner.measure, "search_errors", lambda *args, **kwargs: (0, []))
    assert runner.judge({}, search, 1, 1.2) == ""


def test_flag_errors_refuse_a_search_with_a_test_pin_high():
    schedule = Schedule(word_lines=2)
    searches = [schedule.search(KEY, 0), schedule.search(KEY, 0, tmr=True)]
    with pytest.raises(MeasureError, match="test pin high"):
        runner.wrong_flags(fake_bench(2), {}, searches, WORD)


@pytest.mark.parametrize("decided, latched, read, why", [
    ((0.4, 1), 1, 1, ""),
    ((1.2, 0), 0, 0, ""),
    ((None, None), 1, None, "has not decided"),
    ((0.4, 1), 0, None, "decided 1 0.40 ns after CP but FLAG still reads 0"),
    ((0.4, 0), None, None, "between 20 and 80 %"),
])
def test_read_decided_needs_the_latch_and_flag_to_agree(monkeypatch, decided, latched, read, why):
    search = Schedule().search(KEY, 0, tmm=True)
    windows = []
    monkeypatch.setattr(runner.measure, "decision",
                        lambda table, search, vdd, outputs, window: windows.append(window) or decided)
    monkeypatch.setattr(runner.measure, "read_flag", lambda *args: latched)
    value, reason = runner.read_decided({}, search, 1.2, 1)
    assert value == read and why in reason and bool(reason) == (read is None)
    # the latch may take until the controller reads FLAG, IG + 5 ns
    assert windows == [pytest.approx(1.70)]


# ------------------------------------------------------------------------------
# Corner or mismatch sample
# ------------------------------------------------------------------------------

CORNER_HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.option seed=1 reltol=1e-3
"""
SAMPLE_HEADER = CORNER_HEADER.replace("mos_tt", "mos_tt_mismatch").replace("res_typ", "res_typ_mismatch")


def header_file(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


def test_sample_reads_a_corner_and_a_sample(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert runner.sample(header_file(tmp_path, CORNER_HEADER)) is None
    monkeypatch.setenv("SIGNOFF_SEED", "12")
    assert runner.sample(header_file(tmp_path, SAMPLE_HEADER)) == 12


@pytest.mark.parametrize("seed, header, message", [
    (None, CORNER_HEADER, "not set"),
    ("", SAMPLE_HEADER, "empty but the header loads mos_tt_mismatch"),
    ("3", CORNER_HEADER, "no mismatch section"),
    ("0", SAMPLE_HEADER, "not a sample number"),
    ("two", SAMPLE_HEADER, "not a sample number"),
    ("", "* tt\n.include models.lib\n", "no model library"),
])
def test_sample_fails_when_it_cannot_tell(monkeypatch, tmp_path, seed, header, message):
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    with pytest.raises(MeasureError, match=message):
        runner.sample(header_file(tmp_path, header))


# ------------------------------------------------------------------------------
# Bench with searches added between halts
# ------------------------------------------------------------------------------

def pwl_level(schedule, pin, time_ns):
    """The pin's share at time_ns from the PWL points that a deck gets."""
    points = schedule.pwl(pin, "1").split()
    times = [float(text.rstrip("n")) for text in points[0::2]]
    return float(np.interp(time_ns, times, [float(text) for text in points[1::2]]))


def test_pin_share_follows_the_pwl_source():
    schedule = Schedule(word_lines=2)
    schedule.idle(1.0)
    schedule.search(KEY, 2, 6, tmr=True)
    schedule.search(WORD, 0, 3)
    for pin in ("RS", "IG", "CP", "RF2", "T0", "T1", "TMR", "SL0", "SLB15"):
        events = schedule.events[pin]
        times, levels = [when for when, _ in events], [level for _, level in events]
        for time_ns in np.arange(0.0, schedule.time, 0.025):
            assert runner.pin_share(times, levels, time_ns) == pytest.approx(pwl_level(schedule, pin, time_ns))


def test_pin_share_known_answers():
    times, levels = [0.0, 1.2, 5.0], [0, 1, 0]
    assert runner.pin_share(times, levels, 1.2) == 0.0
    assert runner.pin_share(times, levels, 1.225) == pytest.approx(0.25)
    assert runner.pin_share(times, levels, 3.0) == 1.0
    assert runner.pin_share(times, levels, 5.075) == pytest.approx(0.25)
    assert runner.pin_share([0.0], [1], 9.0) == 1.0


class FakeSpice:
    def __init__(self, reached=None):
        self.started = reached is not None
        self.reached = reached or 0.0
        self.marks = []

    def vector(self, name):
        return np.array([0.0, self.reached * runner.NS])

    def breakpoint(self, time_ns):
        self.marks.append(time_ns)


def live_bench(schedule, spice):
    bench = runner.LiveBench.__new__(runner.LiveBench)
    bench.schedule, bench.vdd, bench.spice, bench.limit = schedule, 1.2, spice, 200.0
    bench.steps, bench.marks, bench.horizon = {}, set(), 0.0
    bench.fixed = {pin: list(schedule.events[pin]) for pin in schedule.pins() if not bench.live(pin)}
    return bench


def test_live_bench_serves_search_pins_up_to_the_schedule_end():
    schedule = Schedule(word_lines=2)
    schedule.idle(1.0)
    schedule.write({0: WORD})
    bench = live_bench(schedule, FakeSpice())
    first = schedule.search(KEY, 1, 6)
    bench.refresh()
    assert bench.level("RF1", first.start + 1.0) == pytest.approx(1.2)
    assert bench.level("T1", first.start + 0.25) == pytest.approx(0.6)
    assert first.start + 0.2 in bench.spice.marks and first.compare_fall + 0.1 in bench.spice.marks
    with pytest.raises(MeasureError, match="past the schedule's end"):
        bench.level("RF1", schedule.time + 0.05)
    assert bench.live("SLB3") and bench.live("TMM") and not bench.live("WDB3") and not bench.live("WL1")


def test_live_bench_refuses_a_search_in_simulated_time():
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    bench = live_bench(schedule, FakeSpice(reached=15.0))
    schedule.search(KEY, 0)
    with pytest.raises(MeasureError, match="already simulated"):
        bench.refresh()


def test_live_bench_refuses_a_write_after_the_start():
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    bench = live_bench(schedule, FakeSpice(reached=0.5))
    schedule.write({0: WORD})
    with pytest.raises(MeasureError, match="changed after the start"):
        bench.refresh()


def test_live_bench_refuses_a_schedule_past_its_limit():
    schedule = Schedule(word_lines=1)
    schedule.idle(195.0)
    bench = live_bench(schedule, FakeSpice())
    schedule.search(KEY, 0)
    with pytest.raises(MeasureError, match="past the limit"):
        bench.refresh()


def test_live_bench_takes_no_code_change():
    bench = live_bench(Schedule(), FakeSpice())
    with pytest.raises(MeasureError):
        bench.set_code(None, 3, 10.0)


@needs_library
def test_live_bench_adds_a_search_between_halts(tmp_path, monkeypatch):
    class Pins(runner.LiveBench):
        def deck(self):
            return ["* pins", *self.sources(), "Cload tmm 0 20f", ".end"]

        def nodes(self):
            return ["v(tmm)", "v(t2)"]

        def probe(self, name):
            return name

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt word_slice a\nx1 a strongarm_latch\n.ends\n")
    monkeypatch.setattr(runner.Spice, "start_up", lambda spice: None)
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    first = schedule.search(KEY, 0, 4)
    bench = Pins("pins", tmp_path, tmp_path / "header", netlist, 1.0, 1, schedule, limit=40.0)
    bench.start()
    table = bench.run_to(first.compare_fall)
    assert np.interp(5e-9, table["time"], table["v(tmm)"]) == pytest.approx(0.0, abs=1e-6)
    second = schedule.search(KEY, 0, 3, tmm=True)
    table = bench.finish()
    time = table["time"] / runner.NS
    assert np.interp(second.start + 1.0, time, table["v(tmm)"]) == pytest.approx(1.0, abs=1e-3)
    assert np.interp(second.start + 1.0, time, table["v(t2)"]) == pytest.approx(0.0, abs=1e-3)
    assert np.interp(first.start + 1.0, time, table["v(t2)"]) == pytest.approx(1.0, abs=1e-3)
    assert round(second.start + 0.2, 6) in set(np.round(time, 6))
