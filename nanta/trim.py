# ------------------------------------------------------------------------------
# trim.py  reference trim procedure and its bench
# ------------------------------------------------------------------------------
"""Run as `python3 -m nanta.trim` (the trim bench) or with --every-code (the
same, then the RL at every code), as a command bench of signoff."""

import argparse
import math
import sys
from dataclasses import dataclass

from . import decks, measure
from .measure import MeasureError
from .runner import MID_CODE, Bench, at_compare, describe_wrong, environment, show, show_cost, wrong_flags
from .stimulus import KEY_CHANGE, Schedule, distance

CODES = range(8)

# searches before the probes, all at code 4: (distance, D_HR), so that every
# D_HR reads ML(D_HR) and ML(D_HR + 1) under its own RF code
LEVEL_PLAN = [(dhr + step, dhr) for dhr in range(4) for step in (0, 1)]
PROBES = 3


# ------------------------------------------------------------------------------
# Trim decisions
# ------------------------------------------------------------------------------

def pair_margins(pairs, rl):
    """Per D_HR, the smaller of ML(D_HR) - RL and RL - ML(D_HR + 1), where
    pairs[D_HR] holds ML(D_HR) and ML(D_HR + 1) as read in searches at that
    D_HR."""
    if not rl:
        raise MeasureError("no RL level")
    missing = [dhr for dhr in rl if dhr not in pairs]
    if missing:
        raise MeasureError(f"no ML pair for D_HR {missing}")
    for dhr in rl:
        if len(pairs[dhr]) != 2:
            raise MeasureError(f"ML pair for D_HR {dhr} does not hold two levels")
    return {dhr: min(pairs[dhr][0] - rl[dhr], rl[dhr] - pairs[dhr][1]) for dhr in rl}


def by_distance(ml, rl):
    """Pairs from one ML table by distance, as the model holds it. They
    compose levels read under different RF codes."""
    missing = [d for d in range(max(rl, default=-1) + 2) if d not in ml]
    if not rl or missing:
        raise MeasureError(f"no ML level at distance {missing}" if missing else "no RL level")
    return {dhr: (ml[dhr], ml[dhr + 1]) for dhr in rl}


def line_margins(ml, rl):
    return pair_margins(by_distance(ml, rl), rl)


def pair_balance(pairs, rl):
    """(upper, lower): the smallest ML(D_HR) - RL and the smallest
    RL - ML(D_HR + 1) over every D_HR. Upper rises with the code and lower
    falls with it."""
    if sorted(rl) != [0, 1, 2, 3]:
        raise MeasureError(f"RL levels for D_HR {sorted(rl)}, not 0 to 3")
    pair_margins(pairs, rl)
    upper = min(pairs[dhr][0] - rl[dhr] for dhr in rl)
    lower = min(rl[dhr] - pairs[dhr][1] for dhr in rl)
    return upper, lower


def balance(ml, rl):
    return pair_balance(by_distance(ml, rl), rl)


def bracket(readings, low=CODES[0], high=CODES[-1]):
    """Codes either side of the crossing: the highest code read whose RL sits
    too high (upper < lower) and the lowest whose RL does not, with low - 1
    and high + 1 standing for none."""
    if not readings:
        raise MeasureError("no reading to bisect")
    for code, pair in readings.items():
        if not low <= code <= high:
            raise MeasureError(f"code {code} is outside {low} to {high}")
        if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
            raise MeasureError(f"reading at code {code} is not an (upper, lower) pair")
    above = [code for code, (upper, lower) in readings.items() if upper < lower]
    below = [code for code, (upper, lower) in readings.items() if upper >= lower]
    under, over = max(above, default=low - 1), min(below, default=high + 1)
    if under > over:
        raise MeasureError(f"the margins do not cross once: code {under} reads high, code {over} low")
    return under, over


def next_code(readings, low=CODES[0], high=CODES[-1]):
    """The next code to probe, or None once the crossing lies between
    neighbouring codes."""
    under, over = bracket(readings, low, high)
    if over - under <= 1:
        return None
    return (under + over + 1) // 2


def best_code(readings):
    """The code read whose smaller margin is largest; the lower code on a tie."""
    bracket(readings)
    return max(sorted(readings), key=lambda code: (min(readings[code]), -code))


def check_falling(rl_by_code):
    """RL at each D_HR must fall as the code rises; bisection rests on it."""
    codes = sorted(rl_by_code)
    for first, second in zip(codes, codes[1:]):
        for dhr in rl_by_code[first]:
            if rl_by_code[second][dhr] >= rl_by_code[first][dhr]:
                raise MeasureError(f"RL at D_HR {dhr} does not fall from code {first} to {second}")


def code_shift(reference, readings):
    """Largest movement of any ML level against its code-4 reading."""
    moves = [abs(level - reference[d]) for reading in readings for d, level in reading.items()]
    return measure.worst(moves, max)



# ------------------------------------------------------------------------------
# Procedure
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



@dataclass
class TrimResult:
    code: int
    before: dict
    after: dict
    pairs: dict
    rl_by_code: dict
    shift: float
    searches: int


def plan_trim(schedule, keys):
    levels = [schedule.search(keys[d], dhr, MID_CODE) for d, dhr in LEVEL_PLAN]
    slots = [[schedule.search(keys[dhr], dhr, MID_CODE) for dhr in range(4)] for _ in range(PROBES)]
    return levels, slots


def trim(bench, levels, slots, next_change):
    """Levels at code 4, then bisection on word 0 with TRIM stepped between
    searches. Slots left over once the crossing is found read the chosen code
    again, so the margin after trim is read with that code applied. Every
    level comes from this one run. next_change is the time (ns) of the first
    code change after the procedure."""
    words = range(bench.words)
    bench.code.horizon = slots[0][0].start + KEY_CHANGE
    table = bench.run_to(levels[-1].compare_fall)

    reads = {w: {} for w in words}
    rl = {w: {} for w in words}
    for (d, dhr), search in zip(LEVEL_PLAN, levels):
        for w in words:
            reads[w][(d, dhr)] = at_compare(bench, table, search, f"v(xword{w}.ml)")
            rl[w].setdefault(dhr, at_compare(bench, table, search, f"v(xword{w}.rl)"))
    pairs = {w: {dhr: (reads[w][(dhr, dhr)], reads[w][(dhr + 1, dhr)]) for dhr in rl[w]} for w in words}
    reference = {w: {dhr: pair[0] for dhr, pair in pairs[w].items()} for w in words}
    before = {w: min(pair_margins(pairs[w], rl[w]).values()) for w in words}
    rl_by_code = {w: {MID_CODE: rl[w]} for w in words}
    readings = {MID_CODE: pair_balance(pairs[0], rl[0])}
    probed = {w: [] for w in words}

    chosen = None
    for index, slot in enumerate(slots):
        code = next_code(readings) if chosen is None else chosen
        if code is None:
            code = chosen = best_code(readings)
        later = slots[index + 1][0].start + KEY_CHANGE if index + 1 < len(slots) else next_change
        bench.set_code(slot[0], code, later)
        table = bench.run_to(slot[-1].compare_fall)
        for w in words:
            rl_by_code[w][code] = {s.dhr: at_compare(bench, table, s, f"v(xword{w}.rl)") for s in slot}
            probed[w].append({s.dhr: at_compare(bench, table, s, f"v(xword{w}.ml)") for s in slot})
            moves = {dhr: 1000 * (level - reference[w][dhr]) for dhr, level in probed[w][-1].items()}
            print(f"ML against code 4, word {w}, slot {index + 1} at code {code}: "
                  + ", ".join(f"distance {d} {move:+.2f} mV" for d, move in sorted(moves.items())))
        readings[code] = pair_balance(pairs[0], rl_by_code[0][code])
        check_falling(rl_by_code[0])

    if chosen is None:
        if next_code(readings) is not None:
            raise MeasureError(f"bisection did not end within {PROBES} probes")
        chosen = best_code(readings)
    shift = max(code_shift(reference[w], probed[w]) for w in words)
    after = {w: min(pair_margins(pairs[w], rl_by_code[w][chosen]).values()) for w in words}
    return TrimResult(chosen, before, after, pairs, rl_by_code, shift,
                      len(levels) + sum(len(slot) for slot in slots))



def show_trim(result):
    show("margin_before_mv", 1000 * min(result.before.values()))
    show("margin_after_mv", 1000 * min(result.after.values()))
    for w, margin in sorted(result.after.items()):
        show(f"margin_after_word{w}_mv", 1000 * margin)
    show("code", result.code)
    show("ml_code_shift_mv", 1000 * result.shift)
    show("searches", result.searches)
    pairs = result.pairs[0]
    for dhr in range(4):
        show(f"step_{dhr}_mv", 1000 * (pairs[dhr][0] - pairs[dhr][1]))
    # ML(D) in the search at D_HR D, with ML(4) from D_HR 3; ml_D_dhr_H_v
    # is ML(H + 1) in the search at D_HR H
    for dhr in range(4):
        show(f"ml_{dhr}_v", pairs[dhr][0])
    show("ml_4_v", pairs[3][1])
    for dhr in range(3):
        show(f"ml_{dhr + 1}_dhr_{dhr}_v", pairs[dhr][1])
    for code, levels in sorted(result.rl_by_code[0].items()):
        for dhr, level in sorted(levels.items()):
            show(f"rl_{dhr}_code_{code}_v", level)



# ------------------------------------------------------------------------------
# Trim bench
# ------------------------------------------------------------------------------

def every_code(bench, sweep, pairs):
    """RL of word 0 at every code, one slot of D_HR 0 to 3 a code, after the
    procedure. pairs holds the procedure's ML pairs of word 0."""
    rl = {}
    for index, (code, slot) in enumerate(zip(CODES, sweep)):
        later = sweep[index + 1][0].start + KEY_CHANGE if index + 1 < len(sweep) else math.inf
        bench.set_code(slot[0], code, later)
        table = bench.run_to(slot[-1].compare_fall)
        rl[code] = {s.dhr: at_compare(bench, table, s, "v(xword0.rl)") for s in slot}
    check_falling(rl)
    margins = {code: min(pair_margins(pairs, levels).values()) for code, levels in rl.items()}
    return rl, margins


def trim_bench(record=False):
    folder, header, netlist, vdd = environment()
    words, keys = load_test_words()
    schedule = Schedule(word_lines=2)
    schedule.idle(1.0)
    # the data lines are shared, so each word takes a write cycle of its own
    for line, word in enumerate(words):
        schedule.write({line: word})
    levels, slots = plan_trim(schedule, keys)
    sweep = [[schedule.search(keys[dhr], dhr, code) for dhr in range(4)] for code in CODES] if record else []

    bench = Bench("trim", folder, header, netlist, vdd, 2, schedule, flags=True)
    bench.start()
    result = trim(bench, levels, slots, sweep[0][0].start + KEY_CHANGE if sweep else math.inf)
    if record:
        rl, margins = every_code(bench, sweep, result.pairs[0])
    table = bench.finish()
    wrong = wrong_flags(bench, table, schedule.searches(), words)
    describe_wrong(wrong, words)
    show_trim(result)
    show("flag_errors", len(wrong))
    if record:
        for code in CODES:
            for dhr in range(4):
                show(f"every_rl_{dhr}_code_{code}_v", rl[code][dhr])
            show(f"every_margin_code_{code}_mv", 1000 * margins[code])
    show_cost(bench)



def main(argv=None):
    parser = argparse.ArgumentParser(prog="nanta.trim")
    parser.add_argument("--every-code", action="store_true",
                        help="read the RL of word 0 at every code after the procedure")
    args = parser.parse_args(argv)
    try:
        trim_bench(args.every_code)
    except MeasureError as failure:
        print(f"trim procedure failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
