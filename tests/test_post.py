# ------------------------------------------------------------------------------
# test_post.py  bench figures from synthetic waveform files
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nanta import decks, measure, post
from nanta.measure import MeasureError
from nanta.stimulus import distance, flag

ROOT = Path(__file__).resolve().parents[1]
VDD  = 1.2

NAMES = decks.SLICE_NODES

# match line level by distance, steps of 80, 90, 80 and 90 mV
LEVELS = {0: 1.00, 1: 0.92, 2: 0.83, 3: 0.75, 4: 0.66}

# searches given an unusual value, by index in tests/cases/slice.toml
SLOW_FLAG   = 11
SLOW_REPEAT = 10
NARROW      = 6
HARD_KICK   = 3
UNSETTLED   = 5
LATE        = 2
DIP_SET     = 7
DIP_RESET   = 8


# ------------------------------------------------------------------------------
# Synthetic slice run
# ------------------------------------------------------------------------------

def slice_run(directory, drop=None, wrong=(), undecided=(), late=(), settled=False, per_dhr=0.0, dips=None):
    """Write slice.dat for the slice bench's own schedule. Every flag, or the
    SR input that holds a repeated flag, moves 3.9 ns after the interrogate
    edge, 0.60 ns after the compare edge (4.2 ns for SLOW_FLAG, 4.4 ns for
    SLOW_REPEAT, whose flag repeats).
    Every margin is 50 mV (35 mV for NARROW), every kick 20 mV (25 mV for
    HARD_KICK), and the settled repeat of each search sees the same margin
    but 2.5 mV more for UNSETTLED. The StrongARM decides 0.45 ns after the
    compare edge. Searches listed in `wrong` latch the wrong flag, those in
    `undecided` leave both outputs high, those in `late` decide 0.9 ns late.
    Each RF stack switched on lowers both lines by per_dhr volts. dips maps
    a search to the peak, as a share of VDD, of the buffer output of its
    losing StrongARM output, which dips to 0.55 VDD as the winner falls."""
    case = decks.load_case("slice")
    schedule = decks.slice_schedule(case, settled)
    time_ns = np.linspace(0.0, schedule.time, int(round(schedule.time / 0.025)) + 1)
    searches = schedule.searches()
    count = len(searches) // 2 if settled else len(searches)

    def pin(name):
        fields = schedule.pwl(name, str(VDD)).split()
        return np.interp(time_ns, [float(point.rstrip("n")) for point in fields[0::2]],
                         [float(level) for level in fields[1::2]])

    flag_points, match_points, reference_points = [(-1.0, 0.0)], [], []
    outn_points, outp_points = [(-1.0, VDD)], [(-1.0, VDD)]
    set_spans, reset_spans = [], []
    set_bumps, reset_bumps = [], []
    for number, search in enumerate(searches):
        index = number % count
        start = search.start
        want = int(flag(case["word"], search.key, search.dhr))
        sense = 1 if want else -1
        level = LEVELS[distance(case["word"], search.key)] - per_dhr * search.dhr
        margin = 0.035 if index == NARROW else 0.05
        if search.settled and index == UNSETTLED:
            margin += 0.0025
        kick = 0.025 if index == HARD_KICK and not search.settled else 0.02
        latched = 1 - want if index in wrong else want
        delay = {SLOW_FLAG: 4.2, SLOW_REPEAT: 4.4}.get(index, 3.9)
        edge = start + 2.05 + delay
        if latched != (flag_points[-1][1] > VDD / 2):
            flag_points += [(edge - 0.05, flag_points[-1][1]), (edge + 0.05, VDD * latched)]
        (set_spans if latched else reset_spans).append((edge, edge + 0.4))
        compare = search.compare
        match_points += [(start, match_points[-1][1] if match_points else level), (start + 0.05, level),
                         (compare + 0.2, level), (compare + 0.3, level - sense * kick), (compare + 0.4, level)]
        reference = level - sense * margin
        reference_points += [(start, reference_points[-1][1] if reference_points else reference),
                             (start + 0.05, reference)]
        if index not in undecided:
            falls = compare + (0.9 if index in late else 0.0) + 0.45
            side = outn_points if latched else outp_points
            side += [(falls - 0.05, VDD), (falls + 0.05, 0.0),
                     (search.compare_fall + 0.05, 0.0), (search.compare_fall + 0.15, VDD)]
            if dips and index in dips and not search.settled:
                loser = outp_points if latched else outn_points
                loser += [(falls - 0.05, VDD), (falls + 0.05, 0.55 * VDD), (falls + 0.2, VDD)]
                (reset_bumps if latched else set_bumps).append((falls + 0.05, dips[index] * VDD))

    def wave(points):
        times, values = zip(*points)
        return np.interp(time_ns, times, values)

    def pulses(spans, bumps):
        points = [(-1.0, 0.0)]
        for rise, fall in spans:
            points += [(rise - 0.05, 0.0), (rise + 0.05, VDD), (fall - 0.05, VDD), (fall + 0.05, 0.0)]
        for peak, height in bumps:
            points += [(peak - 0.05, 0.0), (peak, height), (peak + 0.05, 0.0)]
        return wave(sorted(points) + [(1e6, 0.0)])

    columns = {"v(flag0)": wave(flag_points + [(1e6, flag_points[-1][1])]),
               "v(xword0.ml)": wave(match_points), "v(xword0.rl)": wave(reference_points),
               "v(cpi)": pin("CP"), "v(ig)": pin("IG"),
               "v(xword0.xlatch.outn)": wave(outn_points + [(1e6, VDD)]),
               "v(xword0.xlatch.outp)": wave(outp_points + [(1e6, VDD)]),
               "v(xword0.xlatch.set)": pulses(set_spans, set_bumps),
               "v(xword0.xlatch.reset)": pulses(reset_spans, reset_bumps)}
    names = [name for name in NAMES if name != drop]
    data = np.column_stack([time_ns * 1e-9] + [columns[name] for name in names])
    name = "settle.dat" if settled else "slice.dat"
    np.savetxt(Path(directory) / name, data, header=" ".join(["time"] + names), comments="")


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def run_post(directory, vdd="1.2"):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "nanta.post", "slice", "--dir", str(directory)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def assert_failed(result):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "measurement failed" in result.stderr
    assert "measurement failed" in result.stderr


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_slice_figures_of_synthetic_run(tmp_path, monkeypatch, capsys):
    slice_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["slice", "--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    expected = {"flag_errors": 0, "searches": 14, "search_time_ns": 4.4, "flag_delay_ns": 1.10,
                "undecided": 0, "decision_ns": 0.45, "step_0_mv": 80, "step_1_mv": 90,
                "step_2_mv": 80, "step_3_mv": 90, "level_4_v": 0.66, "margin_mv": 35,
                "kickback_mv": 25, "dip_margin_v": 0.24}
    assert result == {name: pytest.approx(value, abs=0.011 if name == "decision_ns" else 1e-3)
                      for name, value in expected.items()}


def test_slice_steps_read_both_levels_under_one_rf_code(tmp_path, monkeypatch, capsys):
    # composed across RF codes, step 1 would read V(1) at D_HR 0 less V(2)
    # at D_HR 1, 4 mV more than the 90 mV step
    slice_run(tmp_path, per_dhr=0.004)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["slice", "--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert [result[f"step_{d}_mv"] for d in range(4)] == pytest.approx([80, 90, 80, 90], abs=1e-3)
    assert result["level_4_v"] == pytest.approx(0.66 - 0.012, abs=1e-6)


def test_step_pairs_need_both_distances_with_one_mask(tmp_path):
    slice_run(tmp_path)
    case = decks.load_case("slice")
    searches = decks.slice_schedule(case).searches()
    table = measure.read_table(tmp_path / "slice.dat", NAMES)
    pairs = post.step_pairs(table, searches, case["word"], VDD, "v(xword0.ml)")
    assert pairs[1] == pytest.approx((LEVELS[1], LEVELS[2]), abs=1e-6)
    with pytest.raises(MeasureError, match="no search at D_HR 0"):
        post.step_pairs(table, searches[:1] + searches[2:], case["word"], VDD, "v(xword0.ml)")
    # the unmasked search at distance 1 and D_HR 1 taken first
    reordered = searches[:2] + [searches[9]] + searches[2:9] + searches[10:]
    with pytest.raises(MeasureError, match="mask other bits"):
        post.step_pairs(table, reordered, case["word"], VDD, "v(xword0.ml)")

@pytest.mark.parametrize("set_peak, reset_peak", [(0.09, 0.06), (0.06, 0.09)])
def test_slice_dip_margin_takes_the_losing_side(tmp_path, monkeypatch, capsys, set_peak, reset_peak):
    slice_run(tmp_path, dips={DIP_SET: set_peak, DIP_RESET: reset_peak})
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["slice", "--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["dip_margin_v"] == pytest.approx((0.2 - 0.09) * VDD, abs=1e-3)


def test_slice_counts_wrong_flag(tmp_path, monkeypatch, capsys):
    slice_run(tmp_path, wrong={9})
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["slice", "--dir", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["flag_errors"] == 1


def test_settle_reads_each_search_against_its_settled_repeat(tmp_path, monkeypatch, capsys):
    slice_run(tmp_path, settled=True, wrong={9})
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["settle", "--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    # search 9 and its settled repeat latch the wrong flag
    assert result == {"flag_errors": 2, "searches": 36, "settle_mv": pytest.approx(2.5, abs=1e-3)}


def test_slice_counts_undecided_and_late_latches_as_wrong(tmp_path, monkeypatch, capsys):
    slice_run(tmp_path, undecided={4}, late={LATE})
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["slice", "--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["flag_errors"] == 2
    assert result["undecided"] == 1
    assert "decision_ns" not in result


def test_cli_prints_figures(tmp_path):
    slice_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "margin_mv = 35" in result.stdout


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_cli_fails_without_waveform_file(tmp_path):
    result = run_post(tmp_path)
    assert_failed(result)


@pytest.mark.parametrize("column", ["v(xword0.rl)", "v(flag0)", "v(cpi)", "v(xword0.xlatch.set)", "v(xword0.xlatch.outp)"])
def test_cli_fails_on_missing_column(tmp_path, column):
    slice_run(tmp_path, drop=column)
    result = run_post(tmp_path)
    assert_failed(result)


def test_cli_fails_on_ragged_file(tmp_path):
    path = tmp_path / "slice.dat"
    path.write_text("time " + " ".join(NAMES) + "\n" + " ".join(["0"] * (len(NAMES) + 1)) + "\n1e-9 0 0 0\n")
    result = run_post(tmp_path)
    assert_failed(result)


@pytest.mark.parametrize("vdd", [None, "", "1.2V"], ids=["unset", "empty", "with-unit"])
def test_cli_fails_without_numeric_supply(tmp_path, vdd):
    slice_run(tmp_path)
    result = run_post(tmp_path, vdd)
    assert_failed(result)


def test_supply_voltage_reads_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert post.supply_voltage() == 1.08


def test_supply_voltage_unset(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError):
        post.supply_voltage()


@pytest.mark.parametrize("text", ["", "abc", "1.2V"])
def test_supply_voltage_not_a_number(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(MeasureError):
        post.supply_voltage()


@pytest.mark.parametrize("text", ["nan", "inf"])
def test_supply_voltage_not_finite(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(MeasureError):
        post.supply_voltage()
