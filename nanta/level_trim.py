# ------------------------------------------------------------------------------
# level_trim.py  trim decisions and figures from line levels
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from . import measure
from .measure import MeasureError
from .runner import MID_CODE

CODES = range(8)
PINS = ("tmr", "tmm")


# ------------------------------------------------------------------------------
# Margins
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


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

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


def bisect_levels(pairs, rl, probe, probes):
    """The level procedure on word 0: (code, rl_by_code). pairs and rl hold
    every word's levels at code 4; probe(code) searches every D_HR at a code
    and gives each word's RL there as {word: {D_HR: level}}."""
    rl_by_code = {w: {MID_CODE: rl[w]} for w in rl}
    readings = {MID_CODE: pair_balance(pairs[0], rl[0])}
    for _ in range(probes):
        code = next_code(readings)
        if code is None:
            break
        for w, levels in probe(code).items():
            rl_by_code[w][code] = levels
        readings[code] = pair_balance(pairs[0], rl_by_code[0][code])
        check_falling(rl_by_code[0])
    if next_code(readings) is not None:
        raise MeasureError(f"bisection did not end within {probes} probes")
    return best_code(readings), rl_by_code


# ------------------------------------------------------------------------------
# Line levels of single searches
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Line:
    """ML and RL of one word at the compare instant of one search."""

    distance: int
    dhr: int
    code: int
    tmr: bool
    tmm: bool
    ml: float
    rl: float


def find(lines, distance, dhr, code, tmr=False):
    """The first reading of a search at this distance, D_HR and code, with
    TMM low and TMR as given (both test pins low unless tmr)."""
    for line in lines:
        if (line.distance, line.dhr, line.code, line.tmr, line.tmm) == (distance, dhr, code, tmr, False):
            return line
    state = "TMR high" if tmr else "the test pins low"
    raise MeasureError(f"no search at distance {distance}, D_HR {dhr}, code {code} with {state}")


def levels_at(lines, code):
    """(pairs, rl) at one code with the test pins low, each D_HR from its own
    searches: pairs[D_HR] holds ML(D_HR) and ML(D_HR + 1), rl[D_HR] the RL."""
    pairs, rl = {}, {}
    for dhr in range(4):
        upper, lower = find(lines, dhr, dhr, code), find(lines, dhr + 1, dhr, code)
        pairs[dhr] = (upper.ml, lower.ml)
        rl[dhr] = upper.rl
    return pairs, rl


def steps(pairs):
    return {dhr: upper - lower for dhr, (upper, lower) in pairs.items()}


def smallest_step(pairs_by_word):
    """The D_HR whose step ML(D_HR) - ML(D_HR + 1) is smallest over every
    word; the lower D_HR on a tie."""
    if not pairs_by_word:
        raise MeasureError("no word's levels")
    smallest = {}
    for pairs in pairs_by_word.values():
        if not pairs:
            raise MeasureError("a word without levels")
        for dhr, step in steps(pairs).items():
            if not math.isfinite(step):
                raise MeasureError(f"step at D_HR {dhr} is not a finite number")
            smallest[dhr] = min(step, smallest.get(dhr, math.inf))
    return min(sorted(smallest), key=smallest.get)


def test_shifts(lines):
    """(pin, shift, half step, other) for every search with one test pin
    high whose twin with both pins low was read, along with both levels of
    its D_HR, at the same code. With TMR the shift is the RL's fall and
    other the ML's, with TMM the shift is the ML's fall and other the RL's,
    and the step is ML(D_HR) - ML(D_HR + 1) there."""
    found = []
    for line in lines:
        if line.tmr and line.tmm:
            raise MeasureError(f"a search at code {line.code} has both test pins high")
        if not (line.tmr or line.tmm):
            continue
        try:
            low = find(lines, line.distance, line.dhr, line.code)
            upper, lower = find(lines, line.dhr, line.dhr, line.code), find(lines, line.dhr + 1, line.dhr, line.code)
        except MeasureError:
            continue
        half = (upper.ml - lower.ml) / 2
        if line.tmr:
            found.append(("tmr", low.rl - line.rl, half, low.ml - line.ml))
        else:
            found.append(("tmm", low.ml - line.ml, half, low.rl - line.rl))
    missing = [pin for pin in PINS if pin not in {entry[0] for entry in found}]
    if missing:
        raise MeasureError(f"no search with {missing[0].upper()} high was read against its twin with the pins low")
    return found


def worst_test_shift(found):
    """The entry of test_shifts whose shift lies farthest from half a step."""
    errors = [abs(entry[1] - entry[2]) for entry in found]
    return found[errors.index(measure.worst(errors, max))]


def ml_shift(lines, tmr=False):
    """(move, line): the largest ML movement with the code, signed, over the
    readings with TMM low and TMR as given, each against the same search at
    code 4 in the same test pin state, and the reading that moved. A test
    pin's own movement of the other line is not a code shift and is not
    counted here."""
    moves = [(line.ml - find(lines, line.distance, line.dhr, MID_CODE, tmr).ml, line)
             for line in lines if line.tmr == tmr and not line.tmm]
    worst = measure.worst([abs(move) for move, _ in moves], max)
    return next((move, line) for move, line in moves if abs(move) == worst)