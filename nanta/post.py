# ------------------------------------------------------------------------------
# post.py  figures of the deck benches from their waveform files
# ------------------------------------------------------------------------------
"""Run as `python3 -m nanta.post BENCH` after the deck, in its run folder
($SIGNOFF_DIR) or with --dir. Prints each figure as `name = value`."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import decks, measure, runner, stimulus
from .measure import MeasureError
from .stimulus import BITS, distance, flag

NS = 1e-9


def checked(value, what="the supply"):
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{what} is {value:g} V, not a supply voltage")
    return value


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {text!r}, not a number") from None
    return checked(value, "SIGNOFF_VDD")


SUPPLY_PARAM = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.I | re.M)


def run_supply(directory):
    """The supply of a signoff run, from the .param line of the deck that
    it ran (run.sp in the run folder)."""
    deck = Path(directory) / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no deck to take the run's supply from; give --vdd")
    found = SUPPLY_PARAM.findall(deck.read_text())
    if len(found) != 1:
        raise MeasureError(f"{deck}: {len(found)} lines set vdd, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{deck}: vdd is {found[0]!r}, not a number") from None
    return checked(value, f"{deck}: vdd")


def show(name, value):
    print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

DECISION_NS = 0.6


def slice_figures(directory, vdd, settled=False):
    case = decks.load_case("slice")
    searches = decks.slice_schedule(case, settled).searches()
    normal = [s for s in searches if not s.settled]
    expected = [int(flag(case["word"], s.key, s.dhr)) for s in searches]
    normal_expected = [int(flag(case["word"], s.key, s.dhr)) for s in normal]
    table = measure.read_table(Path(directory) / ("settle.dat" if settled else "slice.dat"), decks.SLICE_NODES)
    ml, rl = "v(xword0.ml)", "v(xword0.rl)"
    outputs = ["v(xword0.xlatch.outn)", "v(xword0.xlatch.outp)"]
    latch_inputs = ["v(xword0.xlatch.set)", "v(xword0.xlatch.reset)"]

    errors, _ = measure.search_errors(table, searches, expected, vdd, "v(flag0)", outputs, DECISION_NS)
    show("flag_errors", errors)
    show("searches", len(searches))
    if settled:
        repeats = [s for s in searches if s.settled]
        settle = measure.settling(table, list(zip(normal, repeats)), vdd, ml, rl)
        show("settle_mv", 1000 * measure.worst(settle, max))
        return

    times = measure.search_times(table, normal, vdd, "v(flag0)", latch_inputs)
    delays = measure.flag_delays(table, normal, vdd, "v(flag0)", latch_inputs)
    decisions = [measure.decision(table, s, vdd, outputs, s.compare_fall - s.compare - 0.1)[0] for s in normal]
    pairs = step_pairs(table, normal, case["word"], vdd, ml)
    step_values = [pairs[dhr][0] - pairs[dhr][1] for dhr in range(4)]
    diffs = measure.differences(table, normal, vdd, ml, rl)
    signed = measure.margins(diffs, normal_expected)
    kicks = [measure.kickback(table, s, vdd, ml, rl, outputs, want)
             for s, want, when in zip(normal, normal_expected, decisions) if when is not None]
    peaks = [measure.losing_drive(table, measure.compare_instant(table, s, vdd), (s.compare_fall - 0.1) * NS,
                                  vdd, outputs, latch_inputs)
             for s, when in zip(normal, decisions) if when is not None]

    show("search_time_ns", measure.worst(times, max))
    show("flag_delay_ns", measure.worst(delays, max))
    show("undecided", sum(1 for when in decisions if when is None))
    if all(when is not None for when in decisions):
        show("decision_ns", measure.worst(decisions, max))
    for index, step in enumerate(step_values):
        show(f"step_{index}_mv", 1000 * step)
    show("level_4_v", pairs[3][1])
    show("margin_mv", 1000 * measure.worst(signed, min))
    if kicks:
        show("kickback_mv", 1000 * measure.worst(kicks, max))
    if peaks:
        show("dip_margin_v", measure.dip_margin(peaks, vdd))


def step_pairs(table, searches, word, vdd, node):
    """ML at distance D_HR and D_HR + 1 for D_HR 0 to 3, each from the first
    search at that D_HR and distance, so that both levels of a step are read
    under one RF code. The two searches must mask the same bits."""
    first = {}
    for search in searches:
        first.setdefault((distance(word, search.key), search.dhr), search)
    pairs = {}
    for dhr in range(4):
        pair = [first.get((dhr + step, dhr)) for step in (0, 1)]
        if None in pair:
            raise MeasureError(f"no search at D_HR {dhr} for distance {dhr} and {dhr + 1}")
        masks = [[char == "X" for char in search.key] for search in pair]
        if masks[0] != masks[1]:
            raise MeasureError(f"the searches at D_HR {dhr} for distance {dhr} and {dhr + 1} mask other bits")
        pairs[dhr] = tuple(measure.value_at(table["time"], table[node], measure.compare_instant(table, search, vdd))
                           for search in pair)
    return pairs


def settle_figures(directory, vdd):
    slice_figures(directory, vdd, settled=True)


def array_figures(directory, vdd, flag_table=False):
    case = decks.load_case("array")
    searches = decks.array_schedule(case).searches()
    table = measure.read_table(Path(directory) / "array.dat", decks.ARRAY_NODES)
    errors = 0
    rows = []
    for word_line, word in enumerate(case["words"]):
        expected = [int(flag(word, s.key, s.dhr)) for s in searches]
        outputs = [f"v(xword{word_line}.xlatch.{side})" for side in ("outn", "outp")]
        wrong, _ = measure.search_errors(table, searches, expected, vdd, f"v(flag{word_line})",
                                         outputs, DECISION_NS)
        errors += wrong
        read = [measure.read_flag(table, s, vdd, f"v(flag{word_line})") for s in searches]
        decided = [measure.decision(table, s, vdd, outputs, DECISION_NS)[0] is not None
                   for s in searches]
        rows.append((word_line, word, distance(word, searches[0].key), read, expected, decided))
    if flag_table:
        print("word  stored            distance  " + "  ".join(f"D_HR {s.dhr}" for s in searches))
        for word_line, word, dist, read, expected, decided in rows:
            cells = "  ".join(f"{r}{' ' if r == e and d else ' !'}    " for r, e, d in zip(read, expected, decided))
            print(f"{word_line:4d}  {word}  {dist:8d}  {cells}")
        print("A ! marks a flag that differs from the expected one or whose latch did not decide in time.")
    show("flag_errors", errors)
    show("flags_read", 16 * len(searches))


def power_figures(directory, vdd):
    case = decks.load_case("power")
    searches = decks.power_schedule(case).searches()
    if len(searches) < 2:
        raise MeasureError("the power bench needs at least two searches")
    table = measure.read_table(Path(directory) / "power.dat", ["i(vdd)", "v(ig)", "v(flag0)"])
    start = searches[1].start * NS
    stop = (searches[-1].start + 10.0) * NS
    # ngspice gives a source's current flowing into its positive node
    supply = -measure.average_current(table, "i(vdd)", start, stop)
    show("idd_ma", 1000 * supply)
    expected = [int(flag(case["word"], s.key, s.dhr)) for s in searches]
    show("flag_errors", measure.flag_errors(table, searches, expected, vdd, "v(flag0)"))


def retention_figures(directory, vdd):
    case = decks.load_case("retention")
    _, written, groups = decks.retention_schedule(case)
    nodes = [f"v({node})" for node in decks.RETENTION_NODES]
    names = ["v(flag0)", "v(xword0.ml)", "v(xword0.rl)", "v(cpi)", "v(ig)"] + nodes
    table = measure.read_table(Path(directory) / "retention.dat", names)
    for wait_us, searches in groups:
        expected = [int(flag(case["word"], s.key, s.dhr)) for s in searches]
        show(f"errors_{wait_us}us", measure.flag_errors(table, searches, expected, vdd, "v(flag0)"))
        diffs = measure.differences(table, searches, vdd, "v(xword0.ml)", "v(xword0.rl)")
        show(f"margin_{wait_us}us_mv", 1000 * measure.worst(measure.margins(diffs, expected), min))
        show(f"droop_{wait_us}us_mv", 1000 * measure.droop(table, nodes, written * NS, searches[0].start * NS))
    show("stored_one_v", min(measure.value_at(table["time"], table[node], written * NS) for node in nodes))


# ------------------------------------------------------------------------------
# Writes in the back half of a search cycle
# ------------------------------------------------------------------------------

# stored level read 1.0 ns after the word line starts to fall, before the
# data lines change for the next operation in either kind of write
LEVEL_AFTER_FALL = 1.0


def expected_flag(word, search):
    """The flag of a search; with TMR high only at D_HR 0 and code 0, the
    read-back guard, where it is the ordinary flag."""
    if search.tmm or (search.tmr and (search.dhr, search.code) != (0, 0)):
        raise MeasureError(f"the search at {search.start:.1f} ns has a test pin high away from the "
                           "guard at D_HR 0 and code 0, so its flag has no expected value")
    return int(flag(word, search.key, search.dhr))


def wrong_searches(table, schedule, vdd):
    """Start time of the search for every wrong, undecided or late flag of
    the hidden-write words, judged against the content each search sees."""
    wrong = []
    for search, content in schedule.stored():
        for word, (instance, flag_node) in enumerate(decks.HIDDEN_LATCHES):
            outputs = [f"v({instance}.xlatch.{side})" for side in ("outn", "outp")]
            want = expected_flag(content[word], search)
            if measure.search_errors(table, [search], [want], vdd, f"v({flag_node})", outputs, DECISION_NS)[0]:
                wrong.append(search.start)
    return wrong


def stored_level(table, write, cell):
    return measure.value_at(table["time"], table[f"v(xword0.{cell}.sn)"],
                            (write.word_line_fall + LEVEL_AFTER_FALL) * NS)


def level_shift(table, write, references, case):
    """Largest difference, with its sign, over the cells between the level
    that a write in a search cycle stored and the level of the write cycle
    that wrote the same word."""
    data = write.words[0]
    reference = [ref for ref in references.values() if ref.words[0] == data]
    if len(reference) != 1:
        raise MeasureError(f"no single write cycle of {data} to compare with")
    return measure.largest_magnitude([stored_level(table, write, cell) - stored_level(table, reference[0], cell)
                                      for cell in case["cells"]])


def data_replica(table, write, case):
    """Largest difference, with its sign, between a stored one of the data
    cells and the RL's replica cell, written by the same word line."""
    ones = [cell for cell in case["cells"] if measure.stores_one(write.words[0], cell)]
    if not ones:
        raise MeasureError(f"{write.words[0]} stores no one in the cells read")
    replica = stored_level(table, write, case["replica"])
    return measure.largest_magnitude([stored_level(table, write, cell) - replica for cell in ones])


def hidden_write_figures(directory, vdd):
    case = decks.load_case("hidden_write")
    schedule, references = decks.hidden_write_schedule(case)
    table = measure.read_table(Path(directory) / "hidden_write.dat", decks.hidden_nodes(case))
    hidden = [write for write in schedule.writes() if write.in_search]
    show("flag_errors", len(wrong_searches(table, schedule, vdd)))
    show("flags_judged", len(decks.HIDDEN_LATCHES) * len(schedule.searches()))
    show("level_mv", 1000 * abs(measure.largest_magnitude([level_shift(table, w, references, case) for w in hidden])))
    show("data_replica_mv", 1000 * measure.largest_magnitude([data_replica(table, w, case) for w in hidden]))
    show("data_replica_write_cycle_mv",
         1000 * measure.largest_magnitude([data_replica(table, w, case) for w in references.values()]))


def hidden_window_figures(directory, vdd):
    """For each swept window: the wrong flags of the search in its cycle and
    of the next, which sees its write, and the stored level against the
    write cycle's."""
    case = decks.load_case("hidden_write")
    schedule, references, swept = decks.hidden_window_schedule(case)
    table = measure.read_table(Path(directory) / "hidden_window.dat", decks.hidden_nodes(case))
    wrong = wrong_searches(table, schedule, vdd)
    for name, write in swept:
        seen = (write.start, write.start + stimulus.SEARCH_NS)
        show(f"errors_{name}", sum(1 for start in wrong if start in seen))
        show(f"level_{name}_mv", 1000 * level_shift(table, write, references, case))
    show("flag_errors", len(wrong))


def hidden_supply_figures(directory, vdd):
    """Wrong flags of every search, and for each step direction the data
    cells' stored ones against the replica, under the step and again at the
    next search's compare, after the step is released."""
    case = decks.load_case("hidden_write")
    schedule, stepped = decks.hidden_supply_schedule(case)
    table = measure.read_table(Path(directory) / "hidden_supply.dat", decks.hidden_nodes(case))
    show("flag_errors", len(wrong_searches(table, schedule, vdd)))
    for direction, write in stepped:
        name = {1: "down", -1: "up"}[direction]
        ones = [cell for cell in case["cells"] if measure.stores_one(write.words[0], cell)]
        later = next(search for search in schedule.searches() if search.start > write.start)
        at = measure.compare_instant(table, later, vdd) / NS
        replica = f"v(xword0.{case['replica']}.sn)"
        show(f"data_replica_{name}_mv", 1000 * data_replica(table, write, case))
        show(f"data_replica_{name}_after_mv", 1000 * measure.largest_magnitude(
            [measure.value_at(table["time"], table[f"v(xword0.{cell}.sn)"] - table[replica], at * NS)
             for cell in ones]))


# ------------------------------------------------------------------------------
# Read-back
# ------------------------------------------------------------------------------

def read_word(table, searches, vdd):
    """The word read from two single-bit searches per position, bit 15
    first, with '?' where the flags fit no stored state or were not read."""
    flags = {}
    for search in searches:
        position = next(BITS - 1 - k for k, char in enumerate(search.key) if char != "X")
        flags[(position, search.key[BITS - 1 - position])] = runner.read_decided(table, search, vdd)[0]
    if len(flags) != 2 * BITS:
        raise MeasureError(f"{len(flags)} single-bit searches, not two for each of {BITS} bits")
    bits = []
    for position in reversed(range(BITS)):
        pair = flags[(position, "0")], flags[(position, "1")]
        bits.append("?" if None in pair else measure.read_bit(*pair) or "?")
    return "".join(bits)


def guard_placement(table, normal, guard, word, vdd):
    """For each stored zero or one: (where the guard RL sits below ML(0) as a
    share of the step ML(0) - ML(1), ML(0) - RL and RL - ML(1) under the
    guard, in V). The step is read at code 4 with TMR low."""
    def at(search, node):
        return measure.value_at(table["time"], table[node], measure.compare_instant(table, search, vdd))

    def by_key(searches):
        return {search.key: search for search in searches}
    plain, tested = by_key(normal), by_key(guard)
    found = []
    for position in range(BITS):
        stored = word[BITS - 1 - position]
        if stored == "X":
            continue
        match, miss = decks.readback_key(position, stored), decks.readback_key(position, "10"[int(stored)])
        step = at(plain[match], "v(xword0.ml)") - at(plain[miss], "v(xword0.ml)")
        room = at(tested[match], "v(xword0.ml)") - at(tested[match], "v(xword0.rl)")
        low = at(tested[miss], "v(xword0.rl)") - at(tested[miss], "v(xword0.ml)")
        found.append((room / step, room, low))
    if not found:
        raise MeasureError(f"{word} stores no zero or one")
    return found


def readback_figures(directory, vdd):
    case = decks.load_case("readback")
    schedule, _ = decks.readback_schedule(case)
    table = measure.read_table(Path(directory) / "readback.dat", decks.READBACK_NODES)
    normal = [search for search in schedule.searches() if not search.tmr]
    guard = [search for search in schedule.searches() if search.tmr]
    word = case["word"]
    for name, searches in (("errors", normal), ("guard_errors", guard)):
        read = read_word(table, searches, vdd)
        print(f"read {'with the guard' if searches is guard else 'at code 4'}: {read} (stored {word})")
        show(name, sum(1 for got, want in zip(read, word) if got != want))
    placement = guard_placement(table, normal, guard, word, vdd)
    show("guard_step_min", measure.worst([share for share, _, _ in placement], min))
    show("guard_step_max", measure.worst([share for share, _, _ in placement], max))
    show("guard_room_mv", 1000 * measure.worst([room for _, room, _ in placement], min))
    show("guard_low_room_mv", 1000 * measure.worst([low for _, _, low in placement], min))


def latch_figures(directory, vdd):
    from . import latch
    latch.figures(directory, vdd)


BENCHES = {"slice": slice_figures, "settle": settle_figures, "array": array_figures, "latch": latch_figures,
           "power": power_figures, "retention": retention_figures, "hidden_write": hidden_write_figures,
           "hidden_window": hidden_window_figures, "hidden_supply": hidden_supply_figures,
           "readback": readback_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nanta.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--table", action="store_true", help="print the array's flag table")
    parser.add_argument("--vdd", type=float, help="supply of the run, in V, in place of the run's own deck")
    args = parser.parse_args(argv)
    try:
        if args.table:
            if args.bench != "array":
                raise MeasureError("only the array bench has a flag table")
            array_figures(args.dir, run_supply(args.dir) if args.vdd is None else checked(args.vdd), flag_table=True)
        else:
            BENCHES[args.bench](args.dir, supply_voltage())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
