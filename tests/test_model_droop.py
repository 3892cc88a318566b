# ------------------------------------------------------------------------------
# test_model_droop.py  droop entries from a retention run
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nanta import decks, droop
from nanta.measure import MeasureError
from nanta.stimulus import distance

ML = {d: round(1.1 - 0.1 * d, 6) for d in range(17)}


def test_distance_of_inverts_the_table():
    assert droop.distance_of(ML, 1.1) == pytest.approx(0.0)
    assert droop.distance_of(ML, 0.85) == pytest.approx(2.5)
    assert droop.distance_of(ML, 0.5) == pytest.approx(6.0)
    # beyond either end along the end segments
    assert droop.distance_of(ML, 1.15) == pytest.approx(-0.5)
    assert droop.distance_of(ML, -0.6) == pytest.approx(17.0)


def test_share_is_the_effective_distance_against_the_first_wait():
    # stacks at 0.95 and 0.855 of a unit: the second wait reads 0.9 of the first
    distances = (0, 1, 1, 2, 2, 3, 3, 4)
    reads = {5: [(d, 1.1 - 0.095 * d) for d in distances], 50: [(d, 1.1 - 0.0855 * d) for d in distances]}
    assert droop.shares(ML, reads) == {5: pytest.approx(1.0), 50: pytest.approx(0.9)}
    # in either order of the waits, and stronger stacks read above 1
    swapped = {50: reads[5], 5: reads[50]}
    assert droop.shares(ML, swapped) == {5: pytest.approx(1.0), 50: pytest.approx(1 / 0.9)}
    with pytest.raises(MeasureError):
        droop.shares(ML, {5: [(0, 1.1)], 50: [(0, 1.1)]})
    with pytest.raises(MeasureError):
        droop.shares(ML, {5: reads[5], 50: reads[50][:-1]})


@pytest.mark.parametrize("errors, held", [
    ((0, 0), 50),
    ((0, 2), 5),
    ((1, 0), 0),
    ((3, 1), 0),
])
def test_retention_is_the_longest_wait_with_every_flag_right(errors, held):
    figures = {"errors_5us": errors[0], "errors_50us": errors[1]}
    assert droop.retention(figures, [50, 5], "run") == held
    assert droop.retention(figures, [5, 50], "run") == held


def test_retention_without_its_figure_raises():
    with pytest.raises(MeasureError):
        droop.retention({"errors_5us": 0}, [5, 50], "run")


def test_figures_read_and_refused(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("errors_5us = 0\ndroop_5us_mv = 21.3\nsome note\n")
    assert droop.read_figures(path) == {"errors_5us": 0.0, "droop_5us_mv": 21.3}
    for text in ("droop_5us_mv = 2x\n", "droop_5us_mv = 1\ndroop_5us_mv = 2\n", "droop_5us_mv = nan\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            droop.read_figures(path)
    with pytest.raises(MeasureError):
        droop.read_figures(tmp_path / "none.log")


def retention_run(folder, shares, drop=None):
    """A made-up retention run: CP and ML of the retention bench's searches,
    its stacks at shares[wait] of their current, and its figures."""
    case = decks.load_case("retention")
    _, _, groups = decks.retention_schedule(case)
    time, cpi, ml = [0.0], [0.0], [1.1]
    for wait_us, searches in groups:
        for search in searches:
            level = 1.1 - 0.1 * shares[wait_us] * distance(case["word"], search.key)
            for at, clock in ((search.start, 0.0), (search.compare - 0.05, 0.0), (search.compare + 0.05, 1.2),
                              (search.compare_fall, 1.2), (search.compare_fall + 0.1, 0.0)):
                time.append(at * 1e-9)
                cpi.append(clock)
                ml.append(level)
    folder.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([time, cpi, ml])
    (folder / "retention.dat").write_text("time v(cpi) v(xword0.ml)\n"
                                          + "\n".join(" ".join(f"{v:.12g}" for v in row) for row in rows) + "\n")
    figures = {"errors_5us": 0, "errors_50us": 0, "droop_5us_mv": 21.3, "droop_50us_mv": 49.0}
    figures.pop(drop, None)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return folder


class Table:
    vdd = 1.2
    ml = ML


def test_droop_entries_of_a_run(tmp_path):
    folder = retention_run(tmp_path / "run", {5: 0.95, 50: 0.85})
    levels = droop.add_droop(Table(), folder)
    assert levels.retention_us == 50
    assert levels.droop == {5.0: pytest.approx(0.0213), 50.0: pytest.approx(0.049)}
    assert levels.share == {5.0: pytest.approx(1.0), 50.0: pytest.approx(0.85 / 0.95, abs=1e-6)}


@pytest.mark.parametrize("drop", ["droop_50us_mv", "errors_5us"])
def test_run_without_a_figure_raises(tmp_path, drop):
    with pytest.raises(MeasureError):
        droop.add_droop(Table(), retention_run(tmp_path / "run", {5: 0.95, 50: 0.85}, drop))


def test_run_without_waveforms_raises(tmp_path):
    folder = retention_run(tmp_path / "run", {5: 0.95, 50: 0.85})
    (folder / "retention.dat").unlink()
    with pytest.raises(MeasureError):
        droop.add_droop(Table(), folder)
