# ------------------------------------------------------------------------------
# test_supply.py  stepped supply sources and their starts
# ------------------------------------------------------------------------------

import pytest

from nanta import supply
from nanta.measure import MeasureError
from nanta.stimulus import Schedule

KEY = "1X01011001X0X101"

# ------------------------------------------------------------------------------
# Supply steps
# ------------------------------------------------------------------------------

def step_points(lines, name):
    text = " ".join(line.lstrip("+ ") for line in lines)
    body = text.split(f"{name} {name.lower()}_src 0 PWL(")[1].split(")")[0].split()
    return [(float(body[i].rstrip("n")), float(body[i + 1])) for i in range(0, len(body), 2)]


def test_steps_take_vdd_down_and_ground_up():
    schedule = Schedule()
    search = schedule.search(KEY, 0, 4)
    lines = supply.step_sources([(search, 1, 3.5)], 1.08)
    vdd, vss = step_points(lines, "Vdd"), step_points(lines, "Vss")
    assert vdd[1:] == [(3.5, 1.08), (4.5, pytest.approx(0.98)), (7.5, pytest.approx(0.98)), (8.5, 1.08)]
    assert vss[1:] == [(3.5, 0.0), (4.5, 0.05), (7.5, 0.05), (8.5, 0.0)]
    assert "Ldd vdd_rail vdd 1e-09" in lines and "Rss vss_src vss_rail 1.0" in lines


def test_reverse_step_takes_vdd_up_and_ground_down():
    schedule = Schedule()
    schedule.search(KEY, 0, 4)
    search = schedule.search(KEY, 0, 4)
    vdd = step_points(supply.step_sources([(search, -1, 4.5)], 1.2), "Vdd")
    vss = step_points(supply.step_sources([(search, -1, 4.5)], 1.2), "Vss")
    assert vdd[2] == (14.5 + 1.0, pytest.approx(1.3))
    assert vss[2] == (15.5, pytest.approx(-0.05))


@pytest.mark.parametrize("start", [7.0, 6.5])
def test_step_must_be_held_before_release(start):
    search = Schedule().search(KEY, 0, 4)
    with pytest.raises(MeasureError):
        supply.step_sources([(search, 1, start)], 1.2)


@pytest.mark.parametrize("direction", sorted(supply.DIRECTIONS))
def test_ci_steps_cross_the_compare_instant(direction):
    compare = Schedule().search(KEY, 0, 4).compare
    starts = supply.SUPPLY_STARTS[direction]
    assert any(start < compare < start + supply.STEP_EDGE for start in starts)


def test_every_sweep_start_is_held():
    schedule = Schedule()
    steps = [(schedule.search(KEY, 0, 4), 1, start) for start in supply.SWEEP_STARTS]
    supply.step_sources(steps, 1.2)

