# ------------------------------------------------------------------------------
# measure.py  waveform reading and the measurements of the benches
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that could not be made. Never read as a pass."""


# ------------------------------------------------------------------------------
# Waveform table
# ------------------------------------------------------------------------------

def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames. Returns {name: array}, with 'time' in seconds."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    with path.open() as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: header does not start with time")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    data = merge_repeated_times(path, data)
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    table = {"time": data[:, 0]}
    for name in names:
        table[name] = data[:, header.index(column(path, header, name))]
    return table


# A repeated row differing by more than this share of its column's span is a
# garbled file, not a solver step
REPEAT_TOLERANCE = 1e-6


def merge_repeated_times(path, data):
    """ngspice can take steps after a breakpoint that are shorter than the
    printed time resolution, so one time appears on several rows. Their
    values agree to within the solver's change over that step, and the last
    row is kept. Rows at one time whose values differ by more than
    REPEAT_TOLERANCE of the column's span fail."""
    repeats = np.nonzero(np.diff(data[:, 0]) == 0)[0]
    if repeats.size == 0:
        return data
    span = np.ptp(data[:, 1:], axis=0) if data.shape[1] > 1 else np.zeros(0)
    limit = REPEAT_TOLERANCE * np.where(span > 0, span, 1.0)
    for k in repeats:
        if np.any(np.abs(data[k + 1, 1:] - data[k, 1:]) > limit):
            raise MeasureError(f"{path}: time {data[k, 0]:.9g} s repeats with different values")
    return np.delete(data, repeats, axis=0)


def column(path, header, name):
    """The header entry for a node named as in the schematic. An extracted
    cell is flat, so its inner node x1.x2.n is x1.x2_n and the deck that
    probes it writes the flat name; either form is taken, never both."""
    if name in header:
        return name
    head, _, rest = name.partition("(")
    parts = rest.rstrip(")").split(".")
    found = [f"{head}({'.'.join(parts[:keep])}.{'_'.join(parts[keep:])})" for keep in range(1, len(parts) - 1)]
    found = [entry for entry in found if entry in header]
    if len(found) != 1:
        raise MeasureError(f"{path}: no column {name}" + (f" (and {len(found)} flat forms)" if found else ""))
    return found[0]


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"sample at {at:.4g} s lies outside the run")
    return float(np.interp(at, time, values))


def crossing(time, values, level, rising, after, before=None):
    """First time after `after` (and before `before`) at which values cross
    level in the given direction, linearly interpolated."""
    end = time[-1] if before is None else before
    start = max(int(np.searchsorted(time, after, side="right")) - 1, 0)
    stop = min(int(np.searchsorted(time, end, side="left")) + 1, len(time))
    if stop - start < 2:
        raise MeasureError("crossing window holds fewer than two points")
    above = values[start:stop] > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    for hit in hits:
        k = start + hit
        t0, t1, v0, v1 = time[k], time[k + 1], values[k], values[k + 1]
        when = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        if after <= when <= end:
            return when
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {level:.4g} V after {after:.4g} s")


LOW_SHARE  = 0.2
HIGH_SHARE = 0.8


def level(value, vdd, ground=0.0):
    """A flag level read as 0 or 1, or None between 20 % and 80 % of the
    span from ground to vdd."""
    span = vdd - ground
    if value > ground + HIGH_SHARE * span:
        return 1
    if value < ground + LOW_SHARE * span:
        return 0
    return None


def logic(value, vdd, ground=0.0):
    """As level, but a level that is neither high nor low raises."""
    read = level(value, vdd, ground)
    if read is None:
        raise MeasureError(f"flag at {value:.3f} V is neither high nor low")
    return read


def largest_magnitude(values):
    """The value farthest from zero, with its sign."""
    return worst(values, lambda found: max(found, key=abs))


def worst(values, pick):
    """The worst of a non-empty list, with pick min or max."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value that is not finite")
    return pick(values)


# ------------------------------------------------------------------------------
# Search cycles
# ------------------------------------------------------------------------------

NS = 1e-9


def compare_instant(table, search, vdd, clock="v(cpi)"):
    """Time at which the latch clock crosses mid-supply for this search."""
    return crossing(table["time"], table[clock], vdd / 2, True,
                    after=(search.compare - 0.5) * NS, before=(search.compare + 2.0) * NS)


def rails_at(table, at, vdd, rails=None):
    """(supply, ground) in volts at `at` seconds: vdd and 0, or the two
    columns named by rails."""
    if rails is None:
        return vdd, 0.0
    return tuple(value_at(table["time"], table[rail], at) for rail in rails)


def read_flag(table, search, vdd, node, rails=None):
    """Flag where the controller takes it, IG + 5 ns: 0, 1, or None for a
    level between 20 % and 80 % of VDD, which is a wrong flag. With rails,
    the limits follow the macro's own moving supply and ground there."""
    at = search.flag_read * NS
    return level(value_at(table["time"], table[node], at), *rails_at(table, at, vdd, rails))


def flag_errors(table, searches, expected, vdd, node):
    if len(searches) != len(expected):
        raise MeasureError("searches and expected flags differ in number")
    return sum(int(read_flag(table, search, vdd, node) != want)
               for search, want in zip(searches, expected))


RAIL = 0.1


def decision(table, search, vdd, outputs, budget_ns, clock="v(cpi)", rails=None):
    """The StrongARM's decision: (ns from the compare instant, 1 if the first
    output fell) once one output is within RAIL * VDD of ground while the
    other is within RAIL * VDD of VDD. (None, None) when that does not happen
    within budget_ns, which is an undecided or late latch. With rails, a
    pair of supply and ground columns, both limits follow the latch's own
    moving supply instead."""
    time = table["time"]
    at = compare_instant(table, search, vdd, clock)
    window = (time >= at) & (time <= at + budget_ns * NS)
    if rails is None:
        low, high = RAIL * vdd, (1 - RAIL) * vdd
    else:
        top, bottom = table[rails[0]][window], table[rails[1]][window]
        if np.any(top - bottom < 0.5 * vdd):
            raise MeasureError(f"the latch supply falls below half of {vdd:.3g} V")
        low, high = bottom + RAIL * (top - bottom), top - RAIL * (top - bottom)
    first, second = table[outputs[0]][window], table[outputs[1]][window]
    done = ((first <= low) & (second >= high)) | ((second <= low) & (first >= high))
    hits = np.nonzero(done)[0]
    if hits.size == 0:
        return None, None
    k = hits[0]
    return (time[window][k] - at) / NS, int(first[k] <= np.broadcast_to(low, first.shape)[k])


def search_errors(table, searches, expected, vdd, flag_node, outputs, budget_ns, clock="v(cpi)", rails=None):
    """Wrong flags, counting a search as wrong when the StrongARM does not
    decide within budget_ns, decides the wrong way, or the latched flag
    differs from the expected one. Also returns the decision times. rails
    is passed to decision."""
    if len(searches) != len(expected):
        raise MeasureError("searches and expected flags differ in number")
    errors, times = 0, []
    for search, want in zip(searches, expected):
        when, sense = decision(table, search, vdd, outputs, budget_ns, clock, rails)
        latched = read_flag(table, search, vdd, flag_node, rails)
        if when is None or sense != want or latched != want:
            errors += 1
        if when is not None:
            times.append(when)
    return errors, times


def mid_rail(table, vdd, rails=None):
    """Mid-supply at every time point: vdd / 2, or the middle of the moving
    supply and ground columns in rails."""
    if rails is None:
        return np.full_like(table["time"], vdd / 2)
    return (table[rails[0]] + table[rails[1]]) / 2


def latched_at(table, search, vdd, flag_node, latch_inputs, since, rails=None):
    """Time (s) after `since` at which this search's flag is latched. Where the
    flag changes, the flag's own edge through mid-supply counts. Where it
    repeats, the SR latch input that holds it (latch_inputs: set, reset)
    rising through mid-supply counts. With rails, levels and mid-supply are
    those of the moving supply."""
    time = table["time"]
    end = (search.compare_fall - 0.1) * NS
    before = logic(value_at(time, table[flag_node], since), *rails_at(table, since, vdd, rails))
    after = logic(value_at(time, table[flag_node], end), *rails_at(table, end, vdd, rails))
    if after != before:
        node, rising = flag_node, bool(after)
    else:
        node, rising = latch_inputs[0] if after else latch_inputs[1], True
    try:
        return crossing(time, table[node] - mid_rail(table, vdd, rails), 0.0, rising, after=since, before=end)
    except MeasureError:
        raise MeasureError(f"{node} does not cross mid-supply in the search at {search.start:.2f} ns") from None


def search_times(table, searches, vdd, flag_node, latch_inputs, start_node="v(ig)", rails=None):
    """Interrogate edge to latched flag, in ns, for every search. The
    interrogate pin comes from outside the macro and keeps vdd / 2 under a
    supply step; the flag is read against rails when given."""
    times = []
    for search in searches:
        t_start = crossing(table["time"], table[start_node], vdd / 2, True,
                           after=search.start * NS, before=(search.start + 5.0) * NS)
        times.append((latched_at(table, search, vdd, flag_node, latch_inputs, t_start, rails) - t_start) / NS)
    if not times:
        raise MeasureError("no search to time")
    return times


def flag_delays(table, searches, vdd, flag_node, latch_inputs, clock="v(cpi)"):
    """Compare instant (the latch clock at mid-supply) to latched flag, in ns,
    for every search."""
    times = []
    for search in searches:
        at = compare_instant(table, search, vdd, clock)
        times.append((latched_at(table, search, vdd, flag_node, latch_inputs, at) - at) / NS)
    if not times:
        raise MeasureError("no search to time")
    return times


def losing_drive(table, start, stop, vdd, outputs, drives):
    """Highest level between start and stop (s) of the buffer output driven
    by the losing StrongARM output, the one of `outputs` that is high at
    stop. drives lists the buffer outputs in the order of outputs. The loser
    dips partway while the pair regenerates, and its buffer must leave the
    flag latch's input low."""
    time = table["time"]
    ends = [value_at(time, table[node], stop) for node in outputs]
    if min(ends) > vdd / 2 or max(ends) < vdd / 2:
        raise MeasureError(f"the StrongARM outputs do not stand at opposite rails at {stop:.4g} s")
    loser = 0 if ends[0] > ends[1] else 1
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasureError("the window for the losing output holds no point")
    return float(np.max(table[drives[loser]][window]))


def dip_margin(peaks, vdd):
    """Smallest margin, in volts, between the highest level of a losing
    side's buffer output and LOW_SHARE of VDD, below which a level reads as
    a logic 0."""
    return LOW_SHARE * vdd - worst(peaks, max)


def settling(table, pairs, vdd, plus, minus, clock="v(cpi)"):
    """|ML - RL| error at compare against the settled difference, in volts, for
    each (search, settled repeat) pair of one run."""
    out = []
    for search, settled in pairs:
        if not settled.settled or (search.key, search.dhr, search.code) != (settled.key, settled.dhr, settled.code):
            raise MeasureError("a settled repeat must be the same search with a late compare")
        now = differences(table, [search], vdd, plus, minus, clock)[0]
        final = differences(table, [settled], vdd, plus, minus, clock)[0]
        out.append(abs(now - final))
    return out


def differences(table, searches, vdd, plus, minus, clock="v(cpi)"):
    """ML - RL at each compare instant, in volts."""
    out = []
    for search in searches:
        at = compare_instant(table, search, vdd, clock)
        out.append(value_at(table["time"], table[plus], at) - value_at(table["time"], table[minus], at))
    return out


def margins(diffs, expected):
    """Signed margin: positive when ML - RL has the sign that gives the
    expected flag."""
    return [diff if want else -diff for diff, want in zip(diffs, expected)]


def kickback(table, search, vdd, plus, minus, outputs, expected, clock="v(cpi)"):
    """Largest movement of ML - RL against the expected decision, between the
    compare instant and the moment the first latch output crosses mid-supply.
    Movement that widens the difference counts as zero."""
    time = table["time"]
    at = compare_instant(table, search, vdd, clock)
    ends = []
    for node in outputs:
        try:
            ends.append(crossing(time, table[node], vdd / 2, False, after=at,
                                 before=(search.compare + 4.0) * NS))
        except MeasureError:
            continue
    if not ends:
        raise MeasureError("neither latch output falls after the compare instant")
    decided = min(ends)
    window = (time >= at) & (time <= decided)
    sign = 1.0 if expected else -1.0
    signed = sign * (table[plus] - table[minus])
    start = value_at(time, signed, at)
    inside = signed[window]
    if inside.size == 0:
        return 0.0
    return float(max(0.0, np.max(start - inside)))


def levels_by_distance(table, searches, distances, vdd, node, clock="v(cpi)"):
    """Line level at compare for the first search at each distance."""
    levels = {}
    for search, dist in zip(searches, distances):
        if dist not in levels:
            at = compare_instant(table, search, vdd, clock)
            levels[dist] = value_at(table["time"], table[node], at)
    return levels


def steps(levels, count=4):
    """V(D) - V(D+1) for D = 0 to count - 1, in volts."""
    missing = [d for d in range(count + 1) if d not in levels]
    if missing:
        raise MeasureError(f"no level at distance {missing}")
    return [levels[d] - levels[d + 1] for d in range(count)]


def droop(table, nodes, start, stop):
    """Largest fall of any of the nodes from start to stop, in volts."""
    time = table["time"]
    return worst([value_at(time, table[node], start) - value_at(time, table[node], stop)
                  for node in nodes], max)


def average_current(table, node, start, stop):
    """Mean of a current column over [start, stop] seconds, by the trapezoid
    rule on the solver's own time points."""
    time = table["time"]
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("averaging window lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, table[node])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def offset_from_ramp(inputs, decisions):
    """Input-referred offset from a staircase of differential inputs and the
    latch's decision at each: the midpoint between the last 0 and the first 1,
    which must be the only change."""
    if len(inputs) != len(decisions) or len(inputs) < 2:
        raise MeasureError("offset staircase is empty or ragged")
    order = np.argsort(inputs)
    x = np.asarray(inputs, dtype=float)[order]
    d = np.asarray(decisions)[order]
    changes = np.nonzero(np.diff(d) != 0)[0]
    if changes.size == 0:
        raise MeasureError("the decision never changes over the staircase")
    if changes.size > 1:
        raise MeasureError("the decision changes more than once over the staircase")
    k = changes[0]
    if d[k] != 0 or d[k + 1] != 1:
        raise MeasureError("the decision falls as the input rises: inputs swapped")
    return float((x[k] + x[k + 1]) / 2)


# ------------------------------------------------------------------------------
# Read-back
# ------------------------------------------------------------------------------

def read_bit(at_zero, at_one):
    """A stored bit from the flags of two single-bit searches at D_HR 0, for
    key values 0 and 1: '0', '1', 'X' for a flag at both, or None for a flag
    at neither, which no stored state gives."""
    if at_zero not in (0, 1) or at_one not in (0, 1):
        raise MeasureError(f"flags {at_zero!r} and {at_one!r} are not both 0 or 1")
    return {(1, 0): "0", (0, 1): "1", (1, 1): "X", (0, 0): None}[(at_zero, at_one)]


def stores_one(word, cell):
    """True when a word stores a one in the cell xbitN.xvalue or
    xbitN.xcomplement of its slice."""
    bit, _, side = cell.partition(".")
    if not bit.startswith("xbit") or not bit[4:].isdigit() or side not in ("xvalue", "xcomplement"):
        raise MeasureError(f"{cell} is not a value or complement cell of a bit")
    char = word[len(word) - 1 - int(bit[4:])]
    return char == ("1" if side == "xvalue" else "0")
