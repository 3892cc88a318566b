# ------------------------------------------------------------------------------
# test_latch.py  latch bench measurement on synthetic waveforms
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nanta import latch, latch_sweep
from nanta.measure import MeasureError

VDD = 1.2
STEP_NS = 0.01


# ------------------------------------------------------------------------------
# Synthetic bench output
# ------------------------------------------------------------------------------

def staircase_mv(cycle):
    return -29.0 + 2.0 * cycle


def ramp(time, start, stop, low, high):
    """low before start, high after stop, a straight line between."""
    return low + (high - low) * np.clip((time - start) / (stop - start), 0.0, 1.0)


def latch_waves(time, offset_mv, delays, dip_cycles, cycles):
    """Inputs, flag, StrongARM outputs and their buffer outputs of an ideal
    latch of the given offset. The winning output starts to fall
    delays[cycle] ns after the compare instant and reaches ground 0.2 ns
    later, and its buffer output rises as it crosses mid-supply. dip_cycles
    maps a cycle to the peak, as a share of VDD, of the losing side's buffer
    output there, where the losing output dips to 0.55 VDD with the winner and
    recovers to VDD 0.4 ns after the winner started to fall."""
    inn = np.full_like(time, 0.9)
    inp = inn.copy()
    flag = np.zeros_like(time)
    outn = np.full_like(time, VDD)
    outp = np.full_like(time, VDD)
    drive_n = np.zeros_like(time)
    drive_p = np.zeros_like(time)
    for cycle in range(cycles):
        start = cycle * latch.CYCLE_NS
        inside = (time >= start) & (time < start + latch.CYCLE_NS)
        t = time[inside]
        inp[inside] = 0.9 + 1e-3 * staircase_mv(cycle) * ramp(t, start + 0.2, start + 0.3, 0.0, 1.0)
        if cycle:
            inp[inside] += 1e-3 * staircase_mv(cycle - 1) * ramp(t, start + 0.2, start + 0.3, 1.0, 0.0)

        decided = staircase_mv(cycle) > offset_mv
        fall = start + 5.05 + delays.get(cycle, 0.2)
        winner = ramp(t, fall, fall + 0.2, VDD, 0.0) + ramp(t, start + 9.5, start + 9.6, 0.0, VDD)
        loser = np.full_like(t, VDD)
        won = ramp(t, fall + 0.1, fall + 0.2, 0.0, VDD) - ramp(t, start + 9.5, start + 9.6, 0.0, VDD)
        lost = np.zeros_like(t)
        if cycle in dip_cycles:
            loser = (ramp(t, fall, fall + 0.1, VDD, 0.55 * VDD)
                     + ramp(t, fall + 0.1, fall + 0.4, 0.0, 0.45 * VDD))
            peak = dip_cycles[cycle] * VDD
            lost = ramp(t, fall + 0.05, fall + 0.1, 0.0, peak) - ramp(t, fall + 0.1, fall + 0.15, 0.0, peak)
        outn[inside], outp[inside] = (winner, loser) if decided else (loser, winner)
        drive_n[inside], drive_p[inside] = (won, lost) if decided else (lost, won)

        previous = cycle and staircase_mv(cycle - 1) > offset_mv
        flag[inside] = VDD * ramp(t, start + 5.6, start + 5.7, float(previous), float(decided))
    return inp, inn, flag, outn, outp, drive_n, drive_p


def bench_table(offsets, delays=None, dip_cycles=None, cycles=latch.CYCLES):
    """Waveforms of the latch bench; offsets and delays map a latch to its
    offset in mV and to its {cycle: delay ns}."""
    time = np.arange(0.0, cycles * latch.CYCLE_NS + 1e-9, STEP_NS)
    clk = np.zeros_like(time)
    for cycle in range(cycles):
        start = cycle * latch.CYCLE_NS
        clk += ramp(time, start + 5.0, start + 5.1, 0.0, VDD) - ramp(time, start + 9.5, start + 9.6, 0.0, VDD)
    table = {"time": time * 1e-9, latch.CLK: clk}
    delays = delays or {}
    for name, offset_mv in offsets.items():
        waves = latch_waves(time, offset_mv, delays.get(name, {}), dip_cycles or {}, cycles)
        for node, wave in zip(latch.nodes(name, drives=True).values(), waves):
            table[node] = wave
    return table


OFFSETS = {"worst": 6.3, "low": -8.5, "high": 0.4}


def write_dat(path, table, names=None, file="latch.dat"):
    names = names or [name for name in table]
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path / file, data, fmt="%.8e", header=" ".join(names), comments="")


def figures(directory, capsys, run=latch.figures):
    run(directory, VDD)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def test_offsets_of_known_latches(tmp_path, capsys):
    write_dat(tmp_path, bench_table(OFFSETS))
    printed = figures(tmp_path, capsys)
    assert printed["offset_mv"] == pytest.approx(6.0, abs=0.05)
    assert printed["offset_low_mv"] == pytest.approx(-8.0, abs=0.05)
    assert printed["offset_high_mv"] == pytest.approx(0.0, abs=0.05)


def test_sweep_offset(tmp_path, capsys):
    table = bench_table({"sweep": -12.2})
    write_dat(tmp_path, table, file="latch_sweep.dat")
    printed = figures(tmp_path, capsys, latch.sweep_figures)
    assert printed["offset_mv"] == pytest.approx(-12.0, abs=0.05)


def test_sweep_post_step(tmp_path, capsys, monkeypatch):
    write_dat(tmp_path, bench_table({"sweep": 3.1}), file="latch_sweep.dat")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert latch.main(["sweep", "--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "offset_mv = 4"


def test_sweep_post_step_fails_without_waveforms(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert latch.main(["sweep", "--dir", str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_swapped_inputs_fail(tmp_path):
    table = bench_table(OFFSETS)
    nodes = latch.nodes("low")
    table[nodes["inp"]], table[nodes["inn"]] = table[nodes["inn"]], table[nodes["inp"]]
    write_dat(tmp_path, table)
    with pytest.raises(MeasureError, match="low: .*swapped"):
        latch.figures(tmp_path, VDD)


def test_offset_outside_the_staircase_fails(tmp_path):
    write_dat(tmp_path, bench_table(dict(OFFSETS, high=35.0)))
    with pytest.raises(MeasureError, match="high: the decision never changes"):
        latch.figures(tmp_path, VDD)


def test_inputs_sampled_at_the_compare_edge(tmp_path):
    table = bench_table(OFFSETS)
    instants = latch.compare_instants(table, VDD)
    assert instants[3] == pytest.approx(35.05e-9, abs=2e-12)
    assert 1000 * np.array(latch.inputs_at(table, "worst", instants)) == pytest.approx(
        [staircase_mv(cycle) for cycle in range(latch.CYCLES)], abs=1e-6)


# ------------------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [("low", "high"), ("high", "low")])
@pytest.mark.parametrize("slow_cycle", [0, 29])
def test_decision_time_takes_the_slowest_cycle(tmp_path, capsys, slow, fast, slow_cycle):
    # cycle 15 sits next to the offset and is slower still, but is not counted
    delays = {slow: {slow_cycle: 0.5, 15: 2.0}, fast: {29 - slow_cycle: 0.3}}
    write_dat(tmp_path, bench_table({"worst": 1.0, "low": 1.0, "high": 1.0}, delays))
    printed = figures(tmp_path, capsys)
    # the winner reaches 10 % of VDD 0.18 ns after it starts to fall
    assert printed["decision_ns"] == pytest.approx(0.68, abs=0.011)


def test_losing_output_must_be_back_near_vdd(tmp_path, capsys):
    # the loser is back at 90 % of VDD 0.333 ns after the winner starts to fall
    write_dat(tmp_path, bench_table(OFFSETS, {"worst": {2: 0.4}}, dip_cycles={2: 0.05}))
    printed = figures(tmp_path, capsys)
    assert printed["decision_ns"] == pytest.approx(0.733, abs=0.011)


# ------------------------------------------------------------------------------
# Losing output's dip
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("early, late", [(0.12, 0.03), (0.03, 0.12)])
def test_dip_margin_takes_the_highest_losing_drive(tmp_path, capsys, early, late):
    # the decision of "worst" changes between cycles 17 and 18, so outn loses
    # in cycle 4 and outp in cycle 25
    write_dat(tmp_path, bench_table(OFFSETS, dip_cycles={4: early, 25: late}))
    printed = figures(tmp_path, capsys)
    assert printed["dip_margin_v"] == pytest.approx((0.2 - 0.12) * VDD, abs=1e-6)


def test_dip_margin_without_a_dip(tmp_path, capsys):
    write_dat(tmp_path, bench_table(OFFSETS))
    assert figures(tmp_path, capsys)["dip_margin_v"] == pytest.approx(0.2 * VDD, abs=1e-6)


def test_sweep_reads_no_buffer_outputs(tmp_path, capsys):
    table = bench_table({"sweep": 5.0})
    write_dat(tmp_path, table, [name for name in table if not name.endswith(("set)", "reset)"))],
              file="latch_sweep.dat")
    assert "dip_margin_v" not in figures(tmp_path, capsys, latch.sweep_figures)


def test_missing_buffer_output_fails(tmp_path):
    table = bench_table(OFFSETS)
    write_dat(tmp_path, table, [name for name in table if name != "v(xlow.reset)"])
    with pytest.raises(MeasureError, match="no column v\\(xlow.reset\\)"):
        latch.figures(tmp_path, VDD)


def test_unresolved_latch_fails(tmp_path):
    table = bench_table(OFFSETS)
    nodes = latch.nodes("high")
    table[nodes["outp"]][:] = VDD
    table[nodes["outn"]][:] = VDD / 2
    write_dat(tmp_path, table)
    with pytest.raises(MeasureError, match="high, cycle 0: .*opposite rails"):
        latch.figures(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        latch.figures(tmp_path, VDD)


def test_garbled_value_fails(tmp_path):
    write_dat(tmp_path, bench_table(OFFSETS))
    path = tmp_path / "latch.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        latch.figures(tmp_path, VDD)


def test_missing_latch_fails(tmp_path):
    table = bench_table(OFFSETS)
    write_dat(tmp_path, table, [name for name in table if "high" not in name])
    with pytest.raises(MeasureError, match="no column v\\(inp_high\\)"):
        latch.figures(tmp_path, VDD)


def test_short_run_fails(tmp_path):
    write_dat(tmp_path, bench_table(OFFSETS, cycles=20))
    with pytest.raises(MeasureError):
        latch.figures(tmp_path, VDD)


def test_flag_between_levels_fails(tmp_path):
    table = bench_table(OFFSETS)
    table[latch.nodes("worst")["flag"]][:] = VDD / 2
    write_dat(tmp_path, table)
    with pytest.raises(MeasureError, match="neither high nor low"):
        latch.figures(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Sweep table
# ------------------------------------------------------------------------------

SWEEP_LEVELS = (0.70, 0.85, 1.00, 1.05)


def sweep_runs(folder, corners=("tt",), samples=latch_sweep.SAMPLES, offset=None):
    """Post logs of a sweep whose offsets at each level are a known set:
    +-1, +-2, ... mV about 0, times the level's rank plus one."""
    for corner in corners:
        for rank, cm in enumerate(SWEEP_LEVELS):
            for sample in range(1, samples + 1):
                run = folder / corner / "spec" / "latch_sweep" / f"{corner}_cm_{cm}_sample_{sample}"
                run.mkdir(parents=True)
                value = (rank + 1) * ((sample + 1) // 2) * (1 if sample % 2 else -1)
                if offset and (corner, cm, sample) in offset:
                    value = offset[(corner, cm, sample)]
                (run / "post.log").write_text(f"offset_mv = {value}\ndecision_ns = 0.2\n")


def sweep_rows(folder, corners=("tt",)):
    rows = latch_sweep.table(folder, corners)[1:]
    return [row.split() for row in rows]


def test_sweep_table_sigma_at_each_level(tmp_path):
    sweep_runs(tmp_path)
    rows = sweep_rows(tmp_path)
    spread = np.std([((sample + 1) // 2) * (1 if sample % 2 else -1) for sample in range(1, 31)], ddof=1)
    assert [float(row[1]) for row in rows] == list(SWEEP_LEVELS)
    assert [float(row[-3]) for row in rows] == pytest.approx([spread * k for k in (1, 2, 3, 4)], abs=0.006)


@pytest.mark.parametrize("value", [-40.0, 40.0])
def test_sweep_table_largest_keeps_its_sign(tmp_path, value):
    sweep_runs(tmp_path, offset={("tt", 0.85, 7): value})
    assert float(sweep_rows(tmp_path)[1][-2]) == value


def test_sweep_table_fails_on_a_missing_log(tmp_path):
    sweep_runs(tmp_path)
    (tmp_path / "tt" / "spec" / "latch_sweep" / "tt_cm_1.0_sample_3" / "post.log").unlink()
    with pytest.raises(MeasureError, match="no post log"):
        latch_sweep.table(tmp_path, ("tt",))


def test_sweep_table_fails_on_a_garbled_offset(tmp_path):
    sweep_runs(tmp_path)
    (tmp_path / "tt" / "spec" / "latch_sweep" / "tt_cm_1.0_sample_3" / "post.log").write_text("offset_mv = 1.2.3\n")
    with pytest.raises(MeasureError, match="not a number"):
        latch_sweep.table(tmp_path, ("tt",))


def test_sweep_table_fails_on_a_short_or_absent_corner(tmp_path):
    sweep_runs(tmp_path, samples=29)
    with pytest.raises(MeasureError, match="29 samples"):
        latch_sweep.table(tmp_path, ("tt",))
    with pytest.raises(MeasureError, match="no sweep runs"):
        latch_sweep.table(tmp_path, ("ff",))


def test_sweep_table_command_fails_without_runs(tmp_path, capsys):
    assert latch_sweep.main([str(tmp_path)]) == 1
    assert "no sweep runs" in capsys.readouterr().err


def test_sweep_table_fails_without_an_offset_line(tmp_path):
    sweep_runs(tmp_path)
    (tmp_path / "tt" / "spec" / "latch_sweep" / "tt_cm_0.7_sample_1" / "post.log").write_text("decision_ns = 0.2\n")
    with pytest.raises(MeasureError, match="no finite offset_mv"):
        latch_sweep.table(tmp_path, ("tt",))
