# ------------------------------------------------------------------------------
# test_post_benches.py  power, retention and array figures from synthetic runs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nanta import decks, measure, post
from nanta.stimulus import flag
from nanta.measure import MeasureError

VDD = 1.2


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

def power_run(directory, current_of):
    case = decks.load_case("power")
    schedule = decks.power_schedule(case)
    time = np.linspace(0.0, schedule.time * 1e-9, 5501)
    write_table(directory / "power.dat", {
        "time": time,
        "i(vdd)": current_of(time),
        "v(ig)": np.zeros_like(time),
        "v(flag0)": np.zeros_like(time),
    })
    return schedule


def test_power_reads_the_supply_current_with_its_sign(tmp_path, capsys):
    power_run(tmp_path, lambda time: np.full_like(time, -1.5e-3))
    post.power_figures(tmp_path, VDD)
    assert figures(capsys)["idd_ma"] == pytest.approx(1.5, rel=1e-6)


def test_power_leaves_out_the_first_search(tmp_path, capsys):
    schedule = power_run(tmp_path, lambda time: np.zeros_like(time))
    first_end = (schedule.searches()[1].start) * 1e-9
    power_run(tmp_path, lambda time: np.where(time < first_end, -9e-3, -1e-3))
    post.power_figures(tmp_path, VDD)
    assert figures(capsys)["idd_ma"] == pytest.approx(1.0, rel=1e-3)


def test_power_fails_without_its_file(tmp_path):
    with pytest.raises(MeasureError):
        post.power_figures(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Retention
# ------------------------------------------------------------------------------

def test_droop_takes_the_largest_fall_in_either_order():
    time = np.linspace(0.0, 10e-6, 1001)
    for order in (1, -1):
        falls = [0.004, 0.012, 0.002, -0.006][::order]
        table = {"time": time}
        for index, fall in enumerate(falls):
            table[f"n{index}"] = 1.1 - fall * time / 5e-6
        assert measure.droop(table, [f"n{i}" for i in range(4)], 0.0, 5e-6) == pytest.approx(0.012)


def test_droop_fails_outside_the_run():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.droop({"time": time, "n": np.ones_like(time)}, ["n"], 0.0, 5e-6)


def test_retention_fails_without_its_file(tmp_path):
    with pytest.raises(MeasureError):
        post.retention_figures(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def test_array_fails_on_a_missing_flag_column(tmp_path):
    case = decks.load_case("array")
    schedule = decks.array_schedule(case)
    time = np.linspace(0.0, schedule.time * 1e-9, 101)
    columns = {"time": time, "v(ig)": np.zeros_like(time)}
    for word in range(15):
        columns[f"v(flag{word})"] = np.zeros_like(time)
    write_table(tmp_path / "array.dat", columns)
    with pytest.raises(MeasureError):
        post.array_figures(tmp_path, VDD)


def array_run(directory, vdd, deck=True):
    """Every word latches its right flag, and its StrongARM decides 0.3 ns
    after CP, on a supply of vdd. With deck, the run folder holds the run's
    deck as signoff writes it."""
    case = decks.load_case("array")
    schedule = decks.array_schedule(case)
    searches = schedule.searches()
    time_ns = np.arange(0.0, schedule.time, 0.02)

    def pin(name):
        fields = schedule.pwl(name, str(vdd)).split()
        return np.interp(time_ns, [float(point.rstrip("n")) for point in fields[0::2]],
                         [float(level) for level in fields[1::2]])

    columns = {"time": time_ns * 1e-9, "v(ig)": pin("IG"), "v(cpi)": pin("CP")}
    for line, word in enumerate(case["words"]):
        flags, outn, outp = np.zeros_like(time_ns), np.full_like(time_ns, vdd), np.full_like(time_ns, vdd)
        for search in searches:
            high = flag(word, search.key, search.dhr)
            flags[time_ns >= search.start + 3.0] = vdd if high else 0.0
            deciding = (time_ns >= search.compare + 0.3) & (time_ns < search.compare_fall)
            (outn if high else outp)[deciding] = 0.0
        columns[f"v(flag{line})"] = flags
        columns[f"v(xword{line}.xlatch.outn)"], columns[f"v(xword{line}.xlatch.outp)"] = outn, outp
    write_table(directory / "array.dat", columns)
    if deck:
        (directory / "run.sp").write_text(f"* run at ss\n.temp 0\n.param vdd={vdd}\n.param vwl=2.25\n")


def table_marks(capsys, argv):
    assert post.main(argv) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line[:4].strip().isdigit()]
    assert len(rows) == 16
    return sum(row.count("!") for row in rows)


def test_array_table_takes_the_supply_of_its_run(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    array_run(tmp_path, 1.08)
    assert table_marks(capsys, ["array", "--dir", str(tmp_path), "--table"]) == 0
    # read against 1.32 V, a latch output at 1.08 V is short of its rail
    assert table_marks(capsys, ["array", "--dir", str(tmp_path), "--table", "--vdd", "1.32"]) > 0


def test_array_table_fails_without_the_supply_of_its_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    array_run(tmp_path, 1.08, deck=False)
    assert post.main(["array", "--dir", str(tmp_path), "--table"]) == 1
    assert "give --vdd" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("* run\n", "0 lines set vdd"),
    (".param vdd=1.08\n.param vdd=1.2\n", "2 lines set vdd"),
    (".param vdd={1.08}\n", "not a number"),
    (".param vdd=-1\n", "not a supply voltage"),
])
def test_run_supply_refuses_a_deck_it_cannot_read(tmp_path, text, message):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(MeasureError, match=message):
        post.run_supply(tmp_path)


def test_run_supply_reads_the_deck_parameter(tmp_path):
    (tmp_path / "run.sp").write_text("* run at ff\n.param vwl=2.75\n.PARAM vdd = 1.32\n.param vddx=9\n")
    assert post.run_supply(tmp_path) == 1.32
