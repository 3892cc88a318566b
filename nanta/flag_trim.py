# ------------------------------------------------------------------------------
# flag_trim.py  trim code from the words' flags
# ------------------------------------------------------------------------------
"""With the RL's test stack on, a word at distance D_HR + 1 reads flag 0
while the RL sits too high and 1 once the code has taken it below the
centre; with the ML's test stack on, a word at distance D_HR does the same.
The centring code is the mean of the two median change codes."""

import math
import statistics

from .measure import MeasureError

CODES = range(8)


# ------------------------------------------------------------------------------
# One word
# ------------------------------------------------------------------------------

def check_flags(flags, low=CODES[0], high=CODES[-1]):
    if not flags:
        raise MeasureError("no flag read")
    for code, value in flags.items():
        if not low <= code <= high:
            raise MeasureError(f"flag read at code {code}, outside {low} to {high}")
        if value is None:
            raise MeasureError(f"flag at code {code} is neither high nor low")
        if value not in (0, 1):
            raise MeasureError(f"flag at code {code} reads {value!r}, not 0 or 1")


def bracket(flags, low=CODES[0], high=CODES[-1]):
    """(last, first): the highest code read with flag 0 and the lowest read
    with flag 1, with low - 1 and high + 1 standing for none."""
    check_flags(flags, low, high)
    last = max((code for code, value in flags.items() if value == 0), default=low - 1)
    first = min((code for code, value in flags.items() if value == 1), default=high + 1)
    if last > first:
        raise MeasureError(f"flag falls as the code rises: 1 at code {first}, 0 at code {last}")
    return last, first


def change_code(flags, low=CODES[0], high=CODES[-1]):
    """The code at which one word's flag changes from 0 to 1 as the code
    rises, as the half code between the last code reading 0 and the first
    reading 1. flags maps each code searched to the flag read there."""
    check_flags(flags, low, high)
    codes = sorted(flags)
    values = [flags[code] for code in codes]
    changes = [k for k in range(len(codes) - 1) if values[k] != values[k + 1]]
    if not changes:
        raise MeasureError(f"flag reads {values[0]} at every code from {codes[0]} to {codes[-1]}")
    if len(changes) > 1:
        raise MeasureError("flag changes more than once: " + " ".join(str(value) for value in values))
    k = changes[0]
    if values[k] == 1:
        raise MeasureError(f"flag falls from 1 at code {codes[k]} to 0 at code {codes[k + 1]}")
    if codes[k + 1] - codes[k] != 1:
        raise MeasureError(f"flag changes between codes {codes[k]} and {codes[k + 1]}, which leaves a code unread")
    return codes[k] + 0.5


# ------------------------------------------------------------------------------
# Every word
# ------------------------------------------------------------------------------

def median(values):
    values = list(values)
    if not values:
        raise MeasureError("no change code to take the median of")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError("a change code that is not a finite number")
    return float(statistics.median(values))


def median_in_range(codes):
    """Median of the change codes of the words whose flag changed inside the
    range (None marks one that did not). Those are left out, and the median
    is refused when more than half of the words are."""
    codes = list(codes)
    found = [code for code in codes if code is not None]
    if len(found) * 2 < len(codes) or not found:
        raise MeasureError(f"{len(codes) - len(found)} of {len(codes)} words change outside the range")
    return median(found)


def centre(tmr_codes, tmm_codes):
    """Mean of the median change code with the RL's test stack on and the
    median with the ML's test stack on, each over the words that changed
    inside the range."""
    return (median_in_range(tmr_codes) + median_in_range(tmm_codes)) / 2


def nearest_code(position, low=CODES[0], high=CODES[-1]):
    """The code nearest a centre, the lower one on a tie."""
    if not math.isfinite(position) or not low <= position <= high:
        raise MeasureError(f"centre at code {position} lies outside {low} to {high}")
    return math.ceil(position - 0.5)


# ------------------------------------------------------------------------------
# Codes to search
# ------------------------------------------------------------------------------
# A linear sweep searches every code once for each test pin. Bisection takes
# three searches for a change inside codes 1.5 to 6.5 and four for one at 0.5,
# with every word's flag read in each search.

SWEEP = list(CODES)


def outside(flags, low=CODES[0], high=CODES[-1]):
    """'below' for a word that reads flag 1 at the lowest code, 'above' for
    one that reads 0 at the highest, else None."""
    last, first = bracket(flags, low, high)
    if first == low:
        return "below"
    if last == high:
        return "above"
    return None


def word_changes(flags_by_word, low=CODES[0], high=CODES[-1]):
    """Each word's change code, or None for a word whose flag changes
    outside the range, with (word, side) for each of those."""
    codes, left_out = [], []
    for number, flags in enumerate(flags_by_word):
        side = outside(flags, low, high)
        if side is None:
            codes.append(change_code(flags, low, high))
        else:
            codes.append(None)
            left_out.append((number, side))
    return codes, left_out


def next_code(flags_by_word, low=CODES[0], high=CODES[-1]):
    """The next code to search with one test pin on, or None once every
    word's change lies between neighbouring codes searched or outside the
    range. flags_by_word holds one {code: flag} map for each word, all read
    in the same searches. The first code is the middle of the range; after
    that, the middle of the widest bracket still open, on the lowest word
    for a tie."""
    if not flags_by_word:
        raise MeasureError("no word to trim")
    if not any(flags_by_word):
        return (low + high + 1) // 2
    searched = set(flags_by_word[0])
    if any(set(flags) != searched for flags in flags_by_word):
        raise MeasureError("the words' flags were not read at the same codes")
    widest = None
    for flags in flags_by_word:
        if outside(flags, low, high) is not None:
            continue
        last, first = bracket(flags, low, high)
        if first - last > 1 and (widest is None or first - last > widest[1] - widest[0]):
            widest = (last, first)
    if widest is None:
        return None
    return (widest[0] + widest[1] + 1) // 2
