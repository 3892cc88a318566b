# ------------------------------------------------------------------------------
# test_latch.py  latch bench measurement on synthetic waveforms
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nanta import latch
from nanta.measure import MeasureError

VDD = 1.2
STEP_NS = 0.01


# ------------------------------------------------------------------------------
# Synthetic bench output
# ------------------------------------------------------------------------------

def staircase_mv(cycle):
    return -39.0 + 2.0 * cycle


def ramp(time, start, stop, low, high):
    """low before start, high after stop, a straight line between."""
    return low + (high - low) * np.clip((time - start) / (stop - start), 0.0, 1.0)


def bench_table(offset_mv, delays=None, dip_cycles=(), cycles=latch.CYCLES):
    """Waveforms of the latch bench with an ideal latch of the given offset.
    The winning output starts to fall delays[cycle] ns after the compare
    instant and falls through mid-supply 0.1 ns later. In dip_cycles the
    losing output dips to 0.55 VDD with the winner before it recovers."""
    delays = delays or {}
    time = np.arange(0.0, cycles * latch.CYCLE_NS + 1e-9, STEP_NS)
    inn = np.full_like(time, VDD - 0.07)
    inp = inn.copy()
    clk = np.zeros_like(time)
    flag = np.zeros_like(time)
    outn = np.full_like(time, VDD)
    outp = np.full_like(time, VDD)

    for cycle in range(cycles):
        start = cycle * latch.CYCLE_NS
        inside = (time >= start) & (time < start + latch.CYCLE_NS)
        t = time[inside]
        inp[inside] = VDD - 0.07 + 1e-3 * staircase_mv(cycle) * ramp(t, start + 0.2, start + 0.3, 0.0, 1.0)
        if cycle:
            inp[inside] += 1e-3 * staircase_mv(cycle - 1) * ramp(t, start + 0.2, start + 0.3, 1.0, 0.0)
        clk[inside] = ramp(t, start + 5.0, start + 5.1, 0.0, VDD) - ramp(t, start + 9.5, start + 9.6, 0.0, VDD)

        decided = staircase_mv(cycle) > offset_mv
        fall = start + 5.05 + delays.get(cycle, 0.2)
        winner = ramp(t, fall, fall + 0.2, VDD, 0.0) + ramp(t, start + 9.5, start + 9.6, 0.0, VDD)
        loser = np.full_like(t, VDD)
        if cycle in dip_cycles:
            loser = ramp(t, fall, fall + 0.1, VDD, 0.55 * VDD) + ramp(t, fall + 0.1, fall + 0.3, 0.0, 0.45 * VDD)
        outn[inside], outp[inside] = (winner, loser) if decided else (loser, winner)

        previous = cycle and staircase_mv(cycle - 1) > offset_mv
        flag[inside] = VDD * ramp(t, start + 5.6, start + 5.7, float(previous), float(decided))

    return {"time": time * 1e-9, latch.INP: inp, latch.INN: inn, latch.CLK: clk,
            latch.FLAG: flag, latch.OUTN: outn, latch.OUTP: outp}


def write_dat(path, table, names=None):
    names = names or ["time"] + latch.NODES
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path / "latch.dat", data, fmt="%.8e", header=" ".join(names), comments="")


def figures(directory, capsys):
    latch.figures(directory, VDD)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv, expected_mv", [(6.3, 6.0), (-8.5, -8.0), (0.4, 0.0)])
def test_offset_of_a_known_latch(tmp_path, capsys, offset_mv, expected_mv):
    write_dat(tmp_path, bench_table(offset_mv))
    printed = figures(tmp_path, capsys)
    assert printed["offset_mv"] == pytest.approx(expected_mv, abs=0.05)


def test_swapped_inputs_fail(tmp_path):
    table = bench_table(6.3)
    table[latch.INP], table[latch.INN] = table[latch.INN], table[latch.INP]
    write_dat(tmp_path, table)
    with pytest.raises(MeasureError, match="swapped"):
        latch.figures(tmp_path, VDD)


def test_inputs_sampled_at_the_compare_edge(tmp_path):
    table = bench_table(6.3)
    instants = latch.compare_instants(table, VDD)
    assert instants[3] == pytest.approx(35.05e-9, abs=2e-12)
    assert 1000 * np.array(latch.inputs_at(table, instants)) == pytest.approx(
        [staircase_mv(cycle) for cycle in range(latch.CYCLES)], abs=1e-6)


# ------------------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow_cycle", [0, 39])
def test_decision_time_takes_the_slowest_cycle(tmp_path, capsys, slow_cycle):
    # cycle 20 sits next to the offset and is slower still, but is not counted
    delays = {slow_cycle: 0.5, 39 - slow_cycle: 0.3, 20: 2.0}
    write_dat(tmp_path, bench_table(1.0, delays))
    printed = figures(tmp_path, capsys)
    assert printed["decision_ns"] == pytest.approx(0.6, abs=0.005)


def test_common_mode_dip_is_not_a_decision(tmp_path, capsys):
    # the outputs stand VDD/2 apart 0.162 ns after the winner starts to fall
    write_dat(tmp_path, bench_table(1.0, {2: 0.4}, dip_cycles=(2,)))
    printed = figures(tmp_path, capsys)
    assert printed["decision_ns"] == pytest.approx(0.562, abs=0.005)


def test_unresolved_latch_fails(tmp_path):
    table = bench_table(1.0)
    table[latch.OUTP][:] = VDD
    table[latch.OUTN][:] = VDD
    write_dat(tmp_path, table)
    with pytest.raises(MeasureError, match="half a supply"):
        latch.figures(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        latch.figures(tmp_path, VDD)


def test_garbled_value_fails(tmp_path):
    write_dat(tmp_path, bench_table(6.3))
    path = tmp_path / "latch.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        latch.figures(tmp_path, VDD)


def test_missing_column_fails(tmp_path):
    write_dat(tmp_path, bench_table(6.3), ["time"] + latch.NODES[:-1])
    with pytest.raises(MeasureError, match="no column"):
        latch.figures(tmp_path, VDD)


def test_short_run_fails(tmp_path):
    write_dat(tmp_path, bench_table(6.3, cycles=20))
    with pytest.raises(MeasureError):
        latch.figures(tmp_path, VDD)


def test_flag_between_levels_fails(tmp_path):
    table = bench_table(6.3)
    table[latch.FLAG][:] = VDD / 2
    write_dat(tmp_path, table)
    with pytest.raises(MeasureError, match="neither high nor low"):
        latch.figures(tmp_path, VDD)
