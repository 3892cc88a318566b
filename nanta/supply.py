# ------------------------------------------------------------------------------
# supply.py  searches under supply and ground steps
# ------------------------------------------------------------------------------
"""Run as `python3 -m nanta.supply` (the supply bench) or with --sweep
DIRECTION (the step start swept), as a command bench of signoff."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from . import decks, measure
from .measure import MeasureError
from .runner import MID_CODE, NS, RAILS, Bench, environment, judge, latch_inputs, show, show_cost
from .stimulus import KEY_CHANGE, Schedule, distance, flag
from .trim import FlagPlan, TrimFailure, load_test_words, plan_flag_trim, planned_flag_trim

# supply network, per rail
SUPPLY_OHMS = 1.0
SUPPLY_HENRIES = 1e-9
VDD_STEP = 0.100
GROUND_STEP = 0.050
STEP_EDGE = 1.0
# released after the controller takes FLAG at IG + 5 ns, so that every flag
# is read with its step still applied
STEP_RELEASE = 7.5

# Step starts in ns into the cycle: the worst start of each direction in the
# sweep (make supply-sweep; 2.25 ns falling, 4.75 ns rising, over the five
# corners) with 0.25 ns either side, and a step whose edge spans CP at
# 5.30 ns. The worst rising step already spans CP. The sweep ran with CP at
# 5.25 ns and has not been run again for CP at 5.30 ns.
SUPPLY_STARTS = {"down": [2.0, 2.25, 2.5, 4.75], "up": [4.5, 4.75, 5.0]}
SWEEP_STARTS = [2.0 + 0.25 * k for k in range(18)]

# The sweep takes the D_HR with the highest and the lowest line levels, which
# halves its cost; CI runs every D_HR at the starts that it picks.
SWEEP_DHR = (0, 3)
DIRECTIONS = {"down": 1, "up": -1}

# The trim from flags runs at D_HR 3 without reading levels first, because
# D_HR 3 has the smallest step at every corner in the trim bench's runs.
TRIM_DHR = 3


def step_sources(steps, vdd):
    """Stepped supply and ground sources behind their rail impedance. steps
    holds (search, direction, start ns); direction 1 takes VDD down and ground
    up, -1 the reverse."""
    vdd_points, vss_points = [f"0 {vdd:.4f}"], ["0 0"]
    for search, direction, start in steps:
        begin = search.start + start
        release = search.start + STEP_RELEASE
        if start + STEP_EDGE >= STEP_RELEASE:
            raise MeasureError(f"step at {start} ns is not held before its release at {STEP_RELEASE} ns")
        if release <= search.flag_read:
            raise MeasureError(f"step released at {STEP_RELEASE} ns, before the flag is read "
                               f"at {search.flag_read - search.start:.2f} ns")
        low, ground = vdd - direction * VDD_STEP, direction * GROUND_STEP
        for when, supply, earth in ((begin, vdd, 0.0), (begin + STEP_EDGE, low, ground),
                                    (release, low, ground), (release + STEP_EDGE, vdd, 0.0)):
            vdd_points.append(f"{when:.4f}n {supply:.4f}")
            vss_points.append(f"{when:.4f}n {earth:.4f}")
    lines = decks.wrap(vdd_points, "Vdd vdd_src 0 PWL(")
    lines[-1] += ")"
    lines += decks.wrap(vss_points, "Vss vss_src 0 PWL(")
    lines[-1] += ")"
    lines += [f"Rdd vdd_src vdd_rail {SUPPLY_OHMS}", f"Ldd vdd_rail vdd {SUPPLY_HENRIES}",
              f"Rss vss_src vss_rail {SUPPLY_OHMS}", f"Lss vss_rail vss {SUPPLY_HENRIES}"]
    return lines



@dataclass
class SupplyPlan:
    """The whole schedule of a supply run: the trim from flags on word 0,
    two quiet searches at the trim D_HR and distances D_HR and D_HR + 1, and
    the steps as (search, direction, start ns)."""

    schedule: Schedule
    trim: FlagPlan
    quiet: list
    steps: list


def plan_supply(word, keys, starts, dhrs=range(4)):
    """Trim at a quiet supply, then each D_HR of dhrs at distance D_HR and
    D_HR + 1 under each step of starts ({direction: [ns into the cycle]})."""
    schedule = Schedule(word_lines=2)
    # the rail inductors start with no current
    schedule.idle(3.0)
    schedule.write({0: word})
    schedule.write({1: decks.copy_word(word)})
    trim = plan_flag_trim(schedule, keys, TRIM_DHR)
    quiet = [schedule.search(keys[d], TRIM_DHR, MID_CODE) for d in (TRIM_DHR, TRIM_DHR + 1)]

    steps = []
    for direction, times in starts.items():
        for start in times:
            for dhr in dhrs:
                for d in (dhr, dhr + 1):
                    steps.append((schedule.search(keys[d], dhr, MID_CODE), DIRECTIONS[direction], start))
    return SupplyPlan(schedule, trim, quiet, steps)


def supply_run(name, starts, dhrs=range(4)):
    folder, header, netlist, vdd = environment()
    words, keys = load_test_words()
    word = words[0]
    plan = plan_supply(word, keys, starts, dhrs)

    bench = Bench(name, folder, header, netlist, vdd, 1, plan.schedule, supply=step_sources(plan.steps, vdd))
    bench.start()
    result = planned_flag_trim(bench, plan.trim, plan.quiet[0].start + KEY_CHANGE)
    bench.set_code(plan.quiet[0], result.code, math.inf)
    table = bench.finish()

    np.savez_compressed(folder / f"{name}.npz", **table)

    # a search with a test pin high has no expected flag, so only the trim reads it
    searches = [search for search in plan.schedule.searches() if not (search.tmr or search.tmm)]
    expected = [int(flag(word, search.key, search.dhr)) for search in searches]
    wrong = [judge(table, search, want, vdd, rails=RAILS) for search, want in zip(searches, expected)]
    times = measure.search_times(table, searches, vdd, "v(flag0)", latch_inputs(0), rails=RAILS)
    diffs = measure.differences(table, searches, vdd, "v(xword0.ml)", "v(xword0.rl)")
    margins = measure.margins(diffs, expected)

    held = {search.start: (direction, start) for search, direction, start in plan.steps}
    rails = rail_figures(table, vdd, plan.trim.slots["tmr"][0].start, plan.quiet[-1].start + plan.quiet[-1].length,
                         plan.steps)
    outcome = Outcome(word, searches, [held.get(search.start) for search in searches], wrong, times, margins, rails)
    return bench, result, outcome


@dataclass
class Outcome:
    """Figures of every search of a supply run on the test word with the
    test pins low, in order: its step (direction, start ns) or None at a
    quiet supply, why its flag is wrong ('' when right), its search time and
    its signed margin."""

    word: str
    searches: list
    steps: list
    wrong: list
    times: list
    margins: list
    rails: tuple

    def stepped(self, start=None):
        """Indices of the searches under a step, or under steps from start."""
        return [k for k, step in enumerate(self.steps) if step is not None and start in (None, step[1])]

    def quiet(self):
        return [k for k, step in enumerate(self.steps) if step is None]


def rail_figures(table, vdd, quiet_start, quiet_stop, steps):
    """The macro's own supply span (VDD less VSS) in volts: its largest
    departure from the source's VDD over the quiet searches, and its largest
    excursion past the stepped level while each step is held."""
    time = table["time"] / NS
    span = table[RAILS[0]] - table[RAILS[1]]
    quiet = (time >= quiet_start) & (time <= quiet_stop)
    noise = measure.worst(np.abs(span[quiet] - vdd), max)
    excursions = []
    for search, direction, start in steps:
        held = (time >= search.start + start + STEP_EDGE) & (time <= search.start + STEP_RELEASE)
        target = vdd - direction * (VDD_STEP + GROUND_STEP)
        excursions.append(max(0.0, float(np.max(direction * (target - span[held])))))
    return noise, measure.worst(excursions, max)


NAMES = {1: "down", -1: "up"}


def label(outcome, k):
    search, step = outcome.searches[k], outcome.steps[k]
    where = f"D_HR {search.dhr}, distance {distance(outcome.word, search.key)}"
    if step is None:
        return f"quiet supply, search at {search.start:.1f} ns, {where}"
    return f"VDD {NAMES[step[0]]} at {step[1]:.2f} ns, {where}"


def show_supply(result, outcome):
    for k, why in enumerate(outcome.wrong):
        if why:
            print(f"wrong flag: {label(outcome, k)}, margin {1000 * outcome.margins[k]:+.1f} mV, {why}")
    slowest = max(range(len(outcome.times)), key=outcome.times.__getitem__)
    print(f"slowest flag: {outcome.times[slowest]:.3f} ns, {label(outcome, slowest)}")
    show("flag_errors", sum(1 for why in outcome.wrong if why))
    show("search_time_ns", measure.worst(outcome.times, max))
    show("margin_mv", 1000 * measure.worst([outcome.margins[k] for k in outcome.stepped()], min))
    show("code", result.code)
    show("flag_dhr", result.dhr)
    for pin, change in result.changes.items():
        show(f"change_{pin}", change)
    show("flag_centre", result.centre)
    # at the trim D_HR alone, from the quiet searches at the code found
    show("margin_quiet_mv", 1000 * measure.worst([outcome.margins[k] for k in outcome.quiet()], min))
    show("flag_searches", result.searches)
    show("searches", result.searches + len(outcome.searches))
    show("step_searches", len(outcome.stepped()))
    show("rail_quiet_mv", 1000 * outcome.rails[0])
    show("rail_excursion_mv", 1000 * outcome.rails[1])


def start_figures(outcome, start):
    """Wrong flags, smallest margin (V) and longest search time (ns) of the
    searches under steps from one start."""
    chosen = outcome.stepped(start)
    return (sum(1 for k in chosen if outcome.wrong[k]), measure.worst([outcome.margins[k] for k in chosen], min),
            measure.worst([outcome.times[k] for k in chosen], max))


def supply_bench():
    bench, result, outcome = supply_run("supply", SUPPLY_STARTS)
    show_supply(result, outcome)
    show_cost(bench)


def sweep_bench(direction):
    bench, result, outcome = supply_run(f"sweep_{direction}", {direction: SWEEP_STARTS}, SWEEP_DHR)
    for start in SWEEP_STARTS:
        errors, margin, time = start_figures(outcome, start)
        name = f"{round(start * 100):03d}"
        show(f"errors_{name}", errors)
        show(f"margin_{name}_mv", 1000 * margin)
        show(f"time_{name}_ns", time)
    show_supply(result, outcome)
    show_cost(bench)



def main(argv=None):
    parser = argparse.ArgumentParser(prog="nanta.supply")
    parser.add_argument("--sweep", choices=sorted(DIRECTIONS), help="sweep the step start in one direction")
    args = parser.parse_args(argv)
    try:
        if args.sweep:
            sweep_bench(args.sweep)
        else:
            supply_bench()
    except TrimFailure as failure:
        print(f"supply bench failed: the trim from flags found no code, so no step can be judged: {failure}",
              file=sys.stderr)
        return 1
    except MeasureError as failure:
        print(f"supply bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
