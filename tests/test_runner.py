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
