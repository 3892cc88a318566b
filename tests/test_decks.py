# ------------------------------------------------------------------------------
# test_decks.py  generated benches and the cases behind them
# ------------------------------------------------------------------------------

import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from nanta import decks
from nanta.stimulus import distance, flag

ROOT = Path(__file__).resolve().parents[1]


def test_committed_decks_match_generator():
    result = subprocess.run([sys.executable, "-m", "nanta.decks", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Array case
# ------------------------------------------------------------------------------

def array_distances():
    case = decks.load_case("array")
    keys = {search["key"] for search in case["search"]}
    return case, keys, [[distance(word, key) for word in case["words"]] for key in keys]


def test_array_has_sixteen_words_and_every_dhr():
    case, _, _ = array_distances()
    assert len(case["words"]) == 16
    assert sorted(search["dhr"] for search in case["search"]) == [0, 1, 2, 3]


def test_array_words_within_distance_four():
    _, _, rows = array_distances()
    for row in rows:
        assert all(0 <= dist <= 4 for dist in row), row


@pytest.mark.parametrize("dhr", [0, 1, 2, 3])
def test_array_two_words_at_and_beyond_each_dhr(dhr):
    case, _, _ = array_distances()
    for search in case["search"]:
        if search["dhr"] != dhr:
            continue
        counts = Counter(distance(word, search["key"]) for word in case["words"])
        assert counts[dhr] >= 2 and counts[dhr + 1] >= 2, counts
        flags = [flag(word, search["key"], dhr) for word in case["words"]]
        assert 0 < sum(flags) < 16


def test_array_uses_dont_care_and_masked_bits():
    case, keys, _ = array_distances()
    assert any("X" in word for word in case["words"])
    assert all("X" in key for key in keys)


# ------------------------------------------------------------------------------
# Slice case
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dhr", [0, 1, 2, 3])
def test_slice_covers_dhr_at_and_beyond(dhr):
    case = decks.load_case("slice")
    found = {distance(case["word"], search["key"]) for search in case["search"] if search["dhr"] == dhr}
    assert {dhr, dhr + 1} <= found


def test_slice_has_levels_for_every_distance():
    case = decks.load_case("slice")
    found = {distance(case["word"], search["key"]) for search in case["search"]}
    assert found >= {0, 1, 2, 3, 4}


# ------------------------------------------------------------------------------
# Ports of the hand-written levels
# ------------------------------------------------------------------------------

def subckt_ports(name, path):
    lines = []
    for raw in (ROOT / "spice" / path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no {name} in {path}")


def test_slice_ports_follow_word_slice():
    # the slices take their data lines from the re-driven WDI and WDBI
    ports = [port.replace("wd", "wdi", 1) if port.startswith("wd") and not port.startswith("wdb") else
             port.replace("wdb", "wdbi", 1) if port.startswith("wdb") else port
             for port in subckt_ports("word_slice", "word_slice.spice")]
    assert decks.slice_ports("wl", "flag") == ports


def test_driver_lines_follow_line_drivers():
    call = " ".join(line.lstrip("+ ") for line in decks.driver_lines()[:-1]).split()
    assert call[0] == "xlines" and call[-1] == "line_drivers"
    assert len(call[1:-1]) == len(subckt_ports("line_drivers", "line_drivers.spice"))
    assert call[call.index("tmm") - 1] == "tmr"
    assert call[1 + call.index("tmm"):][:32] == decks.bus("wd") + decks.bus("wdb")
    assert call[call.index("tmmi") - 1] == "tmri"
    assert call[1 + call.index("tmmi"):-1] == decks.bus("wdi") + decks.bus("wdbi")
    # a port named as the vdd parameter must come early in so long a list
    assert call[1:3] == ["vdd", "vss"]


def test_test_pins_reach_every_slice_with_their_load():
    nets = dict(decks.shared_nets())
    assert nets["tmri"] == nets["tmmi"] == "tmi"
    loads = {line.split()[1]: line.split()[3] for line in decks.other_slices(1) if line.startswith("Cload")}
    assert loads["tmri"] == loads["tmmi"] == f"{15 * decks.SLICE_LOAD_FF['tmi'] + decks.WIRE_FF}f"


# ------------------------------------------------------------------------------
# Schedules of both benches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, build", [("slice", decks.slice_schedule), ("array", decks.array_schedule)])
def test_bench_pwl_strictly_increasing(bench, build):
    schedule = build(decks.load_case(bench))
    for pin in schedule.pins():
        times = [float(point.rstrip("n")) for point in schedule.pwl(pin, "1").split()[0::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), pin


def test_array_writes_every_word_line_before_searching():
    schedule = decks.array_schedule(decks.load_case("array"))
    first_search = schedule.searches()[0].start
    for line in range(16):
        steps = schedule.events[f"WL{line}"]
        assert [level for _, level in steps] == [0, 1, 0]
        assert steps[1][0] == pytest.approx(1.0 + 4.0 * line + 0.5)
        assert steps[2][0] < first_search


# ------------------------------------------------------------------------------
# Extracted slices
# ------------------------------------------------------------------------------

SCHEMATIC_SLICE = """.subckt word_slice WL FLAG VDD VSS
xbit0 WL WD0 WDB0 SLI0 SLBI0 ML VSS tcam_bit m=1
xlatch ML RL CPI IGB FLAG VDD VSS strongarm_latch m=1
.ends
"""

EXTRACTED_SLICE = """* word_slice, extracted by Magic
.subckt word_slice WL FLAG VDD VSS
X0 VDD CPI xlatch_outn VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
"""


def test_an_extracted_slice_is_flat_and_a_schematic_is_not(tmp_path):
    schematic, extracted = tmp_path / "schematic.spice", tmp_path / "extracted.spice"
    schematic.write_text(SCHEMATIC_SLICE)
    extracted.write_text(EXTRACTED_SLICE)
    assert decks.is_flat(extracted) is True
    assert decks.is_flat(schematic) is False


def test_is_flat_needs_a_word_slice(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt gain_cell WL WBL X VSS\n.ends\n")
    with pytest.raises(ValueError):
        decks.is_flat(other)


def test_inner_names_follow_the_netlist():
    assert decks.inner("xword0.xlatch.q", flat=False) == "xword0.xlatch.q"
    assert decks.inner("xword0.xlatch.q", flat=True) == "xword0.xlatch_q"
    assert decks.inner("xword1.ml", flat=True) == "xword1.ml"
    assert decks.latch_start(["xcopy"], flat=True) == [".ic v(xcopy.xlatch_q)=0 v(xcopy.xlatch_qb)=1.0"]
