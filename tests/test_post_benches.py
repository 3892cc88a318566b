# ------------------------------------------------------------------------------
# test_post_benches.py  power, retention and array figures from synthetic runs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nanta import decks, measure, post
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
