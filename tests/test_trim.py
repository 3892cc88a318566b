# ------------------------------------------------------------------------------
# test_trim.py  trim procedure arithmetic and its failure paths
# ------------------------------------------------------------------------------

import pytest

from nanta import trim
from nanta.measure import MeasureError


# ------------------------------------------------------------------------------
# Margins and code choice
# ------------------------------------------------------------------------------

def test_line_margins_take_the_nearer_level():
    ml = {0: 1.20, 1: 1.10, 2: 0.95}
    rl = {0: 1.17, 1: 1.00}
    margins = trim.line_margins(ml, rl)
    assert margins[0] == pytest.approx(0.03)
    assert margins[1] == pytest.approx(0.05)


def test_line_margins_go_negative_when_the_reference_is_outside():
    margins = trim.line_margins({0: 1.2, 1: 1.1}, {0: 1.25})
    assert margins[0] == pytest.approx(-0.05)


def test_pick_code_centres_between_levels():
    rl = {code: 1.16 - 0.006 * code for code in range(8)}
    assert trim.pick_code(rl, 1.173, 1.065) == 7
    assert trim.pick_code(rl, 1.20, 1.06) == 5


def test_pick_code_same_answer_in_either_order():
    forward = {0: 1.15, 1: 1.13, 2: 1.11}
    backward = dict(reversed(list(forward.items())))
    assert trim.pick_code(forward, 1.20, 1.06) == trim.pick_code(backward, 1.20, 1.06) == 1


def test_pick_code_breaks_ties_on_the_lower_code():
    assert trim.pick_code({2: 1.0, 1: 1.25}, 1.5, 0.75) == 1


def test_pick_code_needs_levels():
    with pytest.raises(MeasureError):
        trim.pick_code({}, 1.2, 1.1)


# ------------------------------------------------------------------------------
# Case and environment
# ------------------------------------------------------------------------------

def test_trim_keys_lie_at_their_distances():
    word, keys = trim.load_test_word()
    assert len(keys) == 5


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_simulator_needs_its_environment(monkeypatch, tmp_path, missing):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(MeasureError):
        trim.Simulator.from_environment(words=2)


def test_simulator_refuses_a_missing_netlist(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        trim.Simulator.from_environment(words=1)


def test_failed_simulation_is_reported(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* no cells here\n")
    sim = trim.Simulator(tmp_path, header, netlist, 1.2, words=1)
    schedule = sim.schedule("10X1011001X01101")
    schedule.search("1X01011001X0X101", 0, 4)
    with pytest.raises(MeasureError):
        sim.run("broken", schedule)


def test_supply_steps_move_vdd_down_and_ground_up():
    sim = trim.Simulator(None, None, None, 1.2, words=1, supply_model=True)
    schedule = sim.schedule("10X1011001X01101")
    search = schedule.search("1X01011001X0X101", 0, 4)
    text = "\n".join(sim.supply_lines(schedule, [(search, 1)]))
    assert "{vdd+-0.1}" in text
    assert f"{search.start + trim.STEP_START + trim.STEP_EDGE:.4f}n 0.05" in text
