# ------------------------------------------------------------------------------
# test_hidden_write.py  writes in search cycles and the read-back, synthetic
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nanta import decks, measure, post
from nanta.measure import MeasureError
from nanta.stimulus import BITS, Schedule, distance, flag

VDD = 1.2
STEP = 0.025


def pin_wave(schedule, name, time_ns):
    fields = schedule.pwl(name, str(VDD)).split()
    return np.interp(time_ns, [float(point.rstrip("n")) for point in fields[0::2]],
                     [float(level) for level in fields[1::2]])


def flag_columns(schedule, time_ns, latches, flipped=()):
    """FLAG and StrongARM outputs of each word, each search deciding 0.45 ns
    after CP; a (search start, word) in flipped latches the other flag.
    latches names each word's latch instance and flag node."""
    columns = {}
    for word, (instance, flag_node) in enumerate(latches):
        flag_points, outn, outp = [(-1.0, 0.0)], [(-1.0, VDD)], [(-1.0, VDD)]
        for search, content in schedule.stored():
            want = post.expected_flag(content[word], search)
            if (search.start, word) in flipped:
                want = 1 - want
            decide = search.compare + 0.45
            if want != (flag_points[-1][1] > VDD / 2):
                flag_points += [(decide + 0.05, flag_points[-1][1]), (decide + 0.15, VDD * want)]
            side = outn if want else outp
            side += [(decide - 0.05, VDD), (decide + 0.05, 0.0),
                     (search.compare_fall + 0.05, 0.0), (search.compare_fall + 0.15, VDD)]
        for name, points in ((f"v({flag_node})", flag_points), (f"v({instance}.xlatch.outn)", outn),
                             (f"v({instance}.xlatch.outp)", outp)):
            times, values = zip(*sorted(points + [(1e6, points[-1][1])]))
            columns[name] = np.interp(time_ns, times, values)
    columns["v(cpi)"] = pin_wave(schedule, "CP", time_ns)
    columns["v(ig)"] = pin_wave(schedule, "IG", time_ns)
    return columns


def write_file(path, time_ns, columns, names):
    data = np.column_stack([time_ns * 1e-9] + [columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(["time"] + names), comments="")


# ------------------------------------------------------------------------------
# Writes in the back half of a search cycle
# ------------------------------------------------------------------------------

def hidden_run(directory, shifts=None, replica_offset=0.0, flipped=(), window=False):
    """A run of the hidden-write schedule: every flag right unless flipped.
    Each storage node takes its written level 0.2 ns after its word line
    rises; a write in a search cycle stores it shifted by shifts[cell] volts,
    and the replica stores VDD less replica_offset."""
    case = decks.load_case("hidden_write")
    schedule = (decks.hidden_window_schedule if window else decks.hidden_write_schedule)(case)[0]
    time_ns = np.linspace(0.0, schedule.time, int(round(schedule.time / 0.025)) + 1)
    columns = flag_columns(schedule, time_ns, decks.HIDDEN_LATCHES, flipped)
    shifts = shifts or {}
    for cell in case["cells"] + [case["replica"]]:
        points = [(-1.0, 0.0)]
        for write in schedule.writes():
            if 0 not in write.words:
                continue
            if cell == case["replica"]:
                level = VDD - replica_offset
            else:
                level = VDD * measure.stores_one(write.words[0], cell)
                level += shifts.get(cell, 0.0) if write.in_search else 0.0
            when = write.start + write.rise + 0.2
            points += [(when - 0.05, points[-1][1]), (when + 0.05, level)]
        times, values = zip(*(points + [(1e6, points[-1][1])]))
        columns[f"v(xword0.{cell}.sn)"] = np.interp(time_ns, times, values)
    name = "hidden_window.dat" if window else "hidden_write.dat"
    write_file(directory / name, time_ns, columns, decks.hidden_nodes(case))
    return schedule


def printed(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_hidden_write_of_a_clean_run(tmp_path, capsys):
    hidden_run(tmp_path, shifts={"xbit0.xcomplement": 0.012}, replica_offset=0.030)
    post.hidden_write_figures(tmp_path, VDD)
    found = printed(capsys)
    assert found["flag_errors"] == 0
    assert found["level_mv"] == pytest.approx(12.0, abs=0.1)
    # the complement of bit 0 stores a one in new, 12 mV high against a replica 30 mV low
    assert found["data_replica_mv"] == pytest.approx(42.0, abs=0.1)
    assert found["data_replica_write_cycle_mv"] == pytest.approx(30.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.015, -0.025), (-0.025, 0.015)])
def test_hidden_write_takes_the_largest_level_shift_either_order(tmp_path, capsys, first, second):
    hidden_run(tmp_path, shifts={"xbit0.xvalue": first, "xbit5.xcomplement": second})
    post.hidden_write_figures(tmp_path, VDD)
    assert printed(capsys)["level_mv"] == pytest.approx(25.0, abs=0.1)


def test_hidden_write_judges_the_writing_cycle_against_the_old_word(tmp_path, capsys):
    schedule = hidden_run(tmp_path)
    # a flag that already shows the word written later in its own cycle
    writing = schedule.searches()[2]
    hidden_run(tmp_path, flipped={(writing.start, 0)})
    post.hidden_write_figures(tmp_path, VDD)
    assert printed(capsys)["flag_errors"] == 1


def test_hidden_write_judges_the_neighbour(tmp_path, capsys):
    schedule = hidden_run(tmp_path)
    last = schedule.searches()[-1]
    hidden_run(tmp_path, flipped={(last.start, 1)})
    post.hidden_write_figures(tmp_path, VDD)
    assert printed(capsys)["flag_errors"] == 1


def test_hidden_window_reads_each_point(tmp_path, capsys):
    schedule = hidden_run(tmp_path, window=True)
    seen = schedule.searches()[3]
    hidden_run(tmp_path, window=True, flipped={(seen.start, 0)})
    post.hidden_window_figures(tmp_path, VDD)
    found = printed(capsys)
    # the fourth search ends the third point's write and holds the fourth's
    assert found["errors_rise_0650"] == 1
    assert found["errors_rise_0675"] == 1
    assert found["errors_rise_0600"] == 0
    assert found["flag_errors"] == 1
    assert found["level_fall_1050_mv"] == 0


def test_hidden_write_fails_without_its_file(tmp_path):
    with pytest.raises(MeasureError):
        post.hidden_write_figures(tmp_path, VDD)


def test_hidden_write_fails_on_a_missing_storage_node(tmp_path):
    hidden_run(tmp_path)
    path = tmp_path / "hidden_write.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    drop = header.index("v(xword0.xref_rl1.xreplica.sn)")
    path.write_text("\n".join(" ".join(f for k, f in enumerate(line.split()) if k != drop) for line in lines))
    with pytest.raises(MeasureError):
        post.hidden_write_figures(tmp_path, VDD)


def test_expected_flag_refuses_a_test_pin_away_from_the_guard():
    schedule = Schedule()
    guard = schedule.search("X" * BITS, 0, code=0, tmr=True)
    other = schedule.search("X" * BITS, 0, code=4, tmr=True)
    both = schedule.search("X" * BITS, 0, code=0, tmm=True)
    assert post.expected_flag("1" * BITS, guard) == 1
    for search in (other, both):
        with pytest.raises(MeasureError):
            post.expected_flag("1" * BITS, search)


def test_hidden_write_case_keys_step_one_distance():
    case = decks.load_case("hidden_write")
    for dhr, key in enumerate(case["keys"]):
        assert distance(case["old"], key) == dhr
        assert distance(case["new"], key) == dhr + 1


def test_hidden_write_searches_see_alternate_words():
    case = decks.load_case("hidden_write")
    schedule, references = decks.hidden_write_schedule(case)
    stored = schedule.stored()
    assert [content[0] for _, content in stored[:4]] == [case["old"], case["new"], case["old"], case["new"]]
    assert all(content[1] == case["old"] for _, content in stored)
    assert [flag(content[0], search.key, search.dhr) for search, content in stored[2:]] == [True, False] * 4
    assert stored[1][0].tmr and not flag(stored[1][1][0], stored[1][0].key, 0)
    assert len(schedule.writes()) == 3 + len(stored) - 1
    assert [write.in_search for write in references.values()] == [False, False]


# ------------------------------------------------------------------------------
# Read-back
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("at_zero, at_one, bit", [(1, 0, "0"), (0, 1, "1"), (1, 1, "X"), (0, 0, None)])
def test_read_bit(at_zero, at_one, bit):
    assert measure.read_bit(at_zero, at_one) == bit


@pytest.mark.parametrize("pair", [(None, 1), (2, 0), (1, "1")])
def test_read_bit_refuses_a_flag_that_is_not_read(pair):
    with pytest.raises(MeasureError):
        measure.read_bit(*pair)


@pytest.mark.parametrize("cell, expected", [("xbit0.xvalue", True), ("xbit0.xcomplement", False),
                                            ("xbit15.xvalue", False), ("xbit15.xcomplement", True),
                                            ("xbit2.xvalue", False), ("xbit2.xcomplement", False)])
def test_stores_one(cell, expected):
    assert measure.stores_one("0" + "0" * 12 + "X01", cell) is expected


@pytest.mark.parametrize("cell", ["xbit0.xother", "xref_rl1.xreplica", "xbitA.xvalue"])
def test_stores_one_refuses_other_cells(cell):
    with pytest.raises(MeasureError):
        measure.stores_one("0" * BITS, cell)


@pytest.mark.parametrize("values", [[0.02, -0.03, 0.01], [0.01, -0.03, 0.02], [-0.03, 0.02, 0.01]])
def test_largest_magnitude_keeps_its_sign(values):
    assert measure.largest_magnitude(values) == -0.03


def readback_run(directory, weak=None, guard_share=0.8):
    """A read-back run: ML(0) at 1.1 V and a step of 100 mV, RL half a step
    below ML(0) at code 4 and guard_share of a step below it under the
    guard. weak, a bit position, reads as a don't care under the guard."""
    case = decks.load_case("readback")
    schedule, _ = decks.readback_schedule(case)
    word = case["word"]
    time_ns = np.linspace(schedule.searches()[0].start - 5.0, schedule.time, 50001)
    time_ns = np.concatenate(([0.0], time_ns))
    flipped = set()
    ml, rl = [(-1.0, 1.1)], [(-1.0, 1.05)]
    for search in schedule.searches():
        position = next(BITS - 1 - k for k, char in enumerate(search.key) if char != "X")
        distance_now = distance(word, search.key)
        if search.tmr and position == weak and distance_now == 1:
            flipped.add((search.start, 0))
        level = 1.1 - 0.1 * distance_now
        reference = 1.1 - (guard_share if search.tmr else 0.5) * 0.1
        ml += [(search.start + 0.5, ml[-1][1]), (search.start + 0.6, level)]
        rl += [(search.start + 0.5, rl[-1][1]), (search.start + 0.6, reference)]
    columns = flag_columns(schedule, time_ns, [("xword0", "flag0")], flipped)
    columns["v(xword0.ml)"] = np.interp(time_ns, *zip(*ml))
    columns["v(xword0.rl)"] = np.interp(time_ns, *zip(*rl))
    write_file(directory / "readback.dat", time_ns, columns, decks.READBACK_NODES)


def test_readback_of_a_healthy_word(tmp_path, capsys):
    readback_run(tmp_path)
    post.readback_figures(tmp_path, VDD)
    found = printed(capsys)
    assert found["errors"] == 0 and found["guard_errors"] == 0
    assert found["guard_step_min"] == pytest.approx(0.8, abs=1e-3)
    assert found["guard_room_mv"] == pytest.approx(80.0, abs=0.1)
    assert found["guard_low_room_mv"] == pytest.approx(20.0, abs=0.1)


def test_readback_guard_reports_a_weak_bit(tmp_path, capsys):
    readback_run(tmp_path, weak=0)
    post.readback_figures(tmp_path, VDD)
    found = printed(capsys)
    assert found["errors"] == 0
    assert found["guard_errors"] == 1


def test_readback_keys_mask_all_but_one_bit():
    assert decks.readback_key(0, "1") == "X" * 15 + "1"
    assert decks.readback_key(15, "0") == "0" + "X" * 15


def test_readback_fails_without_its_file(tmp_path):
    with pytest.raises(MeasureError):
        post.readback_figures(tmp_path, VDD)
