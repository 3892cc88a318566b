# ------------------------------------------------------------------------------
# trim.py  reference trim procedures and the trim bench
# ------------------------------------------------------------------------------
"""Run as `python3 -m nanta.trim` (the trim bench) or with --every-code (the
same, then the RL at every code), as a command bench of signoff."""

import argparse
import sys
from dataclasses import dataclass

from . import decks, flag_trim
from .level_trim import (CODES, PINS, Line, bisect_levels, check_falling, levels_at, ml_shift,
                         pair_margins, smallest_step, steps, test_shifts, worst_test_shift)
from .measure import MeasureError
from .runner import (MID_CODE, LiveBench, at_compare, describe_wrong, environment, read_decided, sample,
                     show, show_cost, wrong_flags)
from .stimulus import KEY_CHANGE, SEARCH_NS, Schedule, distance

# searches at one code: (distance, D_HR), so that every D_HR reads
# ML(D_HR) and ML(D_HR + 1) under its own RF code
LEVEL_PLAN = [(dhr + step, dhr) for dhr in range(4) for step in (0, 1)]
PROBES = 3
# levels at two codes, both test pins over every code, the level probes and
# the every-code record
RUN_SEARCHES = 2 * len(LEVEL_PLAN) + 2 * len(CODES) + 4 * PROBES + 4 * len(CODES)


# ------------------------------------------------------------------------------
# Test words
# ------------------------------------------------------------------------------

def mismatches(word, key):
    """Bit numbers at which a stored, unmasked bit differs from the key."""
    return {15 - index for index, (w, k) in enumerate(zip(word, key)) if "X" not in (w, k) and w != k}


def load_test_words():
    """The two test words, each at distances 0 to 4 from the keys through
    its own bits, and the keys."""
    case = decks.load_case("trim")
    words, keys = case["words"], case["keys"]
    if len(words) != 2:
        raise MeasureError("the trim case needs two words")
    if len(keys) != 5:
        raise MeasureError("the trim case needs keys at distances 0 to 4")
    for number, word in enumerate(words):
        for index, key in enumerate(keys):
            if distance(word, key) != index:
                raise MeasureError(f"trim key {index} lies at distance {distance(word, key)} from word {number}")
    positions = [set().union(*(mismatches(word, key) for key in keys)) for word in words]
    shared = positions[0] & positions[1]
    if shared:
        raise MeasureError(f"both trim words mismatch the keys on bits {sorted(shared)}")
    return tuple(words), keys


def plan_levels(schedule, keys, code):
    return [schedule.search(keys[d], dhr, code) for d, dhr in LEVEL_PLAN]


# ------------------------------------------------------------------------------
# Procedures on a live bench
# ------------------------------------------------------------------------------

class TrimFailure(MeasureError):
    """The trim from flags could not decide, from the flags that a part
    reads: a flag undecided at IG + 5 ns or a sequence that it cannot use."""


def procedure_step(decide, *args, where=None):
    """A decision of flag_trim, its refusal taken as a failure of the trim,
    told where when given."""
    try:
        return decide(*args)
    except MeasureError as failure:
        raise TrimFailure(str(failure) if where is None else f"{where}: {failure}") from None


def pin_key(keys, dhr, pin):
    """The key of a test pin's searches at D_HR: distance D_HR + 1 from the
    test word with TMR, D_HR with TMM."""
    return keys[dhr + 1 if pin == "tmr" else dhr]


class Procedure:
    """Searches added one step at a time, each word's line levels kept for
    every search. A search with a test pin high gives flags as the
    controller reads them, and one undecided there fails the procedure."""

    def __init__(self, bench, words, keys):
        self.bench, self.words, self.keys = bench, words, keys
        self.schedule = bench.schedule
        self.lines = {w: [] for w in range(len(words))}
        self.plans = {}

    def run(self, searches):
        """(table, lines): the run up to the last search, and each word's
        readings of these searches."""
        table = self.bench.run_to(searches[-1].compare_fall)
        new = {w: [] for w in self.lines}
        for search in searches:
            for w, word in enumerate(self.words):
                new[w].append(Line(distance(word, search.key), search.dhr, search.code, search.tmr, search.tmm,
                                   at_compare(self.bench, table, search, f"v(xword{w}.ml)"),
                                   at_compare(self.bench, table, search, f"v(xword{w}.rl)")))
        for w, lines in new.items():
            self.lines[w] += lines
        return table, new

    def levels(self, code):
        """Each word's (pairs, rl) at a code, from one plan of searches there."""
        if code not in self.plans:
            self.plans[code] = self.run(plan_levels(self.schedule, self.keys, code))[1]
        return {w: levels_at(lines, code) for w, lines in self.plans[code].items()}

    def change_codes(self, dhr, pin):
        """Each word's change code at D_HR with one test pin high: words at
        D_HR + 1 with TMR, words at D_HR with TMM."""
        key = pin_key(self.keys, dhr, pin)
        flags = [{} for _ in self.words]
        while (code := procedure_step(flag_trim.next_code, flags)) is not None:
            if len(flags[0]) == len(CODES):
                raise TrimFailure(f"{pin.upper()} search asked for code {code} after every code was read")
            search = self.schedule.search(key, dhr, code, tmr=pin == "tmr", tmm=pin == "tmm")
            table, _ = self.run([search])
            for w, read in enumerate(flags):
                read[code], why = read_decided(table, search, self.bench.vdd, w)
                if read[code] is None:
                    raise TrimFailure(f"word {w} has no flag at IG + 5 ns in the search at {search.start:.1f} ns "
                                      f"({pin.upper()} high, D_HR {dhr}, code {code}): {why}")
            print(f"{pin.upper()} high, D_HR {dhr}, code {code}: flags "
                  + ", ".join(f"word {w} {read[code]}" for w, read in enumerate(flags)))
        codes, left_out = procedure_step(flag_trim.word_changes, flags)
        for w, side in left_out:
            print(f"{pin.upper()} high, D_HR {dhr}: word {w} left out, its flag changes {side} the range")
        return codes

    def flag_trim(self, dhr):
        """The trim from flags at one D_HR: (change codes by pin, centre,
        code, failures). Each test pin runs to its end whether or not the
        other one failed; a failure leaves no centre and no code."""
        changes, failures = {}, []
        for pin in PINS:
            try:
                changes[pin] = self.change_codes(dhr, pin)
            except TrimFailure as failure:
                failures.append(f"{pin.upper()}: {failure}")
        if failures:
            return changes, None, None, failures
        try:
            centre = procedure_step(flag_trim.centre, changes["tmr"], changes["tmm"])
            return changes, centre, procedure_step(flag_trim.nearest_code, centre), []
        except TrimFailure as failure:
            return changes, None, None, [str(failure)]

    def level_trim(self, before):
        """The level procedure on word 0 from each word's levels at code 4:
        (code, rl_by_code)."""
        def probe(code):
            _, new = self.run([self.schedule.search(self.keys[dhr], dhr, code) for dhr in range(4)])
            return {w: {line.dhr: line.rl for line in lines} for w, lines in new.items()}

        pairs = {w: levels[0] for w, levels in before.items()}
        rl = {w: levels[1] for w, levels in before.items()}
        return bisect_levels(pairs, rl, probe, PROBES)

    def every_code(self, pairs):
        """RL of word 0 at every code, one search of each D_HR a code, and
        word 0's smallest margin there against its ML pairs at code 4."""
        _, new = self.run([self.schedule.search(self.keys[dhr], dhr, code) for code in CODES for dhr in range(4)])
        rl = {code: {} for code in CODES}
        for line in new[0]:
            rl[line.code][line.dhr] = line.rl
        check_falling(rl)
        return rl, {code: min(pair_margins(pairs, levels).values()) for code, levels in rl.items()}


# ------------------------------------------------------------------------------
# Trim from flags on a planned schedule
# ------------------------------------------------------------------------------
# The supply bench plans every pin but the code before the run, so each test
# pin gets the slots of the longest bisection over one word: four searches
# find a change at code 0.5 or refuse one outside the range. A slot left over
# re-reads the last code searched, which must give the same flag again.

FLAG_SLOTS = 4


@dataclass
class FlagPlan:
    dhr: int
    slots: dict


@dataclass
class FlagTrim:
    """Word 0's flags read with each test pin high, as (code, flag) in slot
    order, the change codes, their centre and the code nearest it."""

    dhr: int
    reads: dict
    changes: dict
    centre: float
    code: int

    @property
    def searches(self):
        return sum(len(read) for read in self.reads.values())


def plan_flag_trim(schedule, keys, dhr):
    """FLAG_SLOTS searches at D_HR with TMR high, then as many with TMM high."""
    slots = {pin: [schedule.search(pin_key(keys, dhr, pin), dhr, MID_CODE, tmr=pin == "tmr", tmm=pin == "tmm")
                   for _ in range(FLAG_SLOTS)] for pin in PINS}
    return FlagPlan(dhr, slots)


def refuse_outside(read, where):
    """A trim on one word fails once that word's flag is seen to change
    outside the range."""
    side = read and procedure_step(flag_trim.outside, dict(read), where=where)
    if side:
        edge, level = (CODES[0], 1) if side == "below" else (CODES[-1], 0)
        raise TrimFailure(f"{where}: word 0 reads flag {level} at code {edge}, so its change lies {side} the range")


def planned_flag_trim(bench, plan, next_change):
    """The trim from flags on word 0 of a planned bench, each slot's code
    set from the flags read before it at IG + 5 ns. next_change is the time
    (ns) of the first code change after the last slot. An undecided flag, a
    re-read that disagrees or a sequence that flag_trim refuses fails the
    trim at once."""
    starts = [search.start for pin in PINS for search in plan.slots[pin]]
    horizons = dict(zip(starts, [start + KEY_CHANGE for start in starts[1:]] + [next_change]))
    reads, changes = {}, {}
    for pin in PINS:
        where = f"{pin.upper()} high, D_HR {plan.dhr}"
        read = []
        for search in plan.slots[pin]:
            code = procedure_step(flag_trim.next_code, [dict(read)], where=where)
            refuse_outside(read, where)
            again = code is None
            if again:
                code = read[-1][0]
            bench.set_code(search, code, horizons[search.start])
            table = bench.run_to(search.compare_fall)
            value, why = read_decided(table, search, bench.vdd)
            if value is None:
                raise TrimFailure(f"{where}, code {code}: word 0 has no flag at IG + 5 ns in the search at "
                                  f"{search.start:.1f} ns: {why}")
            if again and value != read[-1][1]:
                raise TrimFailure(f"{where}, code {code}: word 0 reads flag {value} in the search at "
                                  f"{search.start:.1f} ns and {read[-1][1]} in the one before")
            read.append((code, value))
            print(f"{where}, code {code}: flag {value}" + (", re-read" if again else ""))
        refuse_outside(read, where)
        if procedure_step(flag_trim.next_code, [dict(read)], where=where) is not None:
            raise TrimFailure(f"{where}: no change found in {len(read)} searches")
        reads[pin] = read
        changes[pin] = procedure_step(flag_trim.change_code, dict(read), where=where)
    centre = procedure_step(flag_trim.centre, [changes["tmr"]], [changes["tmm"]])
    return FlagTrim(plan.dhr, reads, changes, centre, procedure_step(flag_trim.nearest_code, centre))


# ------------------------------------------------------------------------------
# Trim bench
# ------------------------------------------------------------------------------

def smallest_margin(levels):
    """The smallest margin over every word and D_HR of {word: (pairs, rl)}."""
    return min(min(pair_margins(pairs, rl).values()) for pairs, rl in levels.values())


def trim_bench(record=False):
    folder, header, netlist, vdd = environment()
    number = sample(header)
    words, keys = load_test_words()
    schedule = Schedule(word_lines=2)
    schedule.idle(1.0)
    # the data lines are shared, so each word takes a write cycle of its own
    for line, word in enumerate(words):
        schedule.write({line: word})
    bench = LiveBench("trim", folder, header, netlist, vdd, 2, schedule, flags=True,
                      limit=schedule.time + SEARCH_NS * RUN_SEARCHES)
    bench.start()
    run = Procedure(bench, words, keys)

    before = run.levels(MID_CODE)
    dhr = smallest_step({w: pairs for w, (pairs, _) in before.items()})
    changes, centre, code, failures = run.flag_trim(dhr)
    for failure in failures:
        print(f"trim from flags failed, {failure}", file=sys.stderr)
    if code is not None:
        after = run.levels(code)
    if number is None:
        level_code, rl_by_code = run.level_trim(before)
    else:
        print(f"mismatch sample {number}: trim from flags alone")
    if record:
        every_rl, every_margin = run.every_code(before[0][0])
    table = bench.finish()

    plain = [search for search in schedule.searches() if not (search.tmr or search.tmm)]
    wrong = wrong_flags(bench, table, plain, words)
    describe_wrong(wrong, words)

    show("margin_before_mv", 1000 * smallest_margin(before))
    show("flag_dhr", dhr)
    for pin, codes in changes.items():
        for w, change in enumerate(codes):
            if change is not None:
                show(f"change_{pin}_word{w}", change)
    show("flag_searches", sum(1 for search in schedule.searches() if search.tmr or search.tmm))
    if code is not None:
        show("margin_after_mv", 1000 * smallest_margin(after))
        for w, (pairs, rl) in after.items():
            show(f"margin_after_word{w}_mv", 1000 * min(pair_margins(pairs, rl).values()))
        show("code", code)
        show("flag_centre", centre)
    if number is None:
        show("level_code", level_code)
        show("margin_level_mv", 1000 * smallest_margin({w: (before[w][0], rl_by_code[w][level_code]) for w in before}))
        show("code_headroom", min(level_code - CODES[0], CODES[-1] - level_code))
        if code is not None:
            show("flag_code_error", abs(code - level_code))
    show_shifts(run.lines)
    show_levels(before[0][0], run.lines[0])
    show("searches", len(schedule.searches()))
    show("flag_errors", len(wrong))
    if record:
        for code in CODES:
            for dhr in range(4):
                show(f"every_rl_{dhr}_code_{code}_v", every_rl[code][dhr])
            show(f"every_margin_code_{code}_mv", 1000 * every_margin[code])
    show_cost(bench)


def show_shifts(lines):
    worst, other = 0.0, {pin: 0.0 for pin in PINS}
    for w, readings in lines.items():
        found = test_shifts(readings)
        for pin in PINS:
            _, shift, half, _ = worst_test_shift([entry for entry in found if entry[0] == pin])
            show(f"shift_{pin}_word{w}_mv", 1000 * shift)
            show(f"half_step_{pin}_word{w}_mv", 1000 * half)
            worst = max(worst, abs(shift - half))
            other[pin] = max([other[pin]] + [abs(entry[3]) for entry in found if entry[0] == pin])
    show("test_shift_mv", 1000 * worst)
    # each pin's movement of the other line, through its held-off copy there
    show("ml_tmr_shift_mv", 1000 * other["tmr"])
    show("rl_tmm_shift_mv", 1000 * other["tmm"])
    # the code's movement of the ML, with the test pins low and with TMR high
    for tmr, name in ((False, "ml_code_shift_mv"), (True, "ml_code_shift_tmr_mv")):
        moves = {w: ml_shift(readings, tmr) for w, readings in lines.items()}
        w = max(moves, key=lambda w: abs(moves[w][0]))
        move, line = moves[w]
        print(f"largest ML movement with the code, TMR {int(tmr)}: word {w}, distance {line.distance}, "
              f"D_HR {line.dhr}, code {line.code}: {1000 * move:+.2f} mV")
        show(name, 1000 * abs(move))


def show_levels(pairs, lines):
    """Word 0's ML at code 4, as ml_D_v for ML(D) in the search at D_HR D
    (ML(4) from D_HR 3) and ml_D_dhr_H_v for ML(H + 1) in the search at
    D_HR H, and its RL at every code read with the test pins low."""
    for dhr, step in steps(pairs).items():
        show(f"step_{dhr}_mv", 1000 * step)
    for dhr in range(4):
        show(f"ml_{dhr}_v", pairs[dhr][0])
    show("ml_4_v", pairs[3][1])
    for dhr in range(3):
        show(f"ml_{dhr + 1}_dhr_{dhr}_v", pairs[dhr][1])
    rl = {}
    for line in lines:
        if line.distance == line.dhr and not (line.tmr or line.tmm):
            rl.setdefault((line.code, line.dhr), line.rl)
    for (code, dhr), level in sorted(rl.items()):
        show(f"rl_{dhr}_code_{code}_v", level)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nanta.trim")
    parser.add_argument("--every-code", action="store_true",
                        help="read the RL of word 0 at every code after the procedures")
    args = parser.parse_args(argv)
    try:
        trim_bench(args.every_code)
    except MeasureError as failure:
        print(f"trim procedure failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
