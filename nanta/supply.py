# ------------------------------------------------------------------------------
# supply.py  searches under supply and ground steps
# ------------------------------------------------------------------------------
"""Run as `python3 -m nanta.supply` (the supply bench) or with --sweep
DIRECTION (the step start swept), as a command bench of signoff."""

import argparse
import math
import sys

import numpy as np

from . import decks, measure
from .measure import MeasureError
from .runner import DECISION_NS, MID_CODE, NS, RAILS, Bench, environment, show, show_cost
from .stimulus import KEY_CHANGE, Schedule, distance, flag
from .trim import load_test_word, plan_trim, trim

# supply network, per rail
SUPPLY_OHMS = 1.0
SUPPLY_HENRIES = 1e-9
VDD_STEP = 0.100
GROUND_STEP = 0.050
STEP_EDGE = 1.0
STEP_RELEASE = 7.5

# Step starts in ns into the cycle: the worst start of each direction in the
# sweep (make supply-sweep; 2.25 ns falling, 4.75 ns rising, over the five
# corners) with 0.25 ns either side, and a step whose edge spans CP at
# 5.25 ns. The worst rising step already spans CP.
SUPPLY_STARTS = {"down": [2.0, 2.25, 2.5, 4.75], "up": [4.5, 4.75, 5.0]}
SWEEP_STARTS = [2.0 + 0.25 * k for k in range(18)]

# The sweep takes the D_HR with the highest and the lowest line levels, which
# halves its cost; CI runs every D_HR at the starts that it picks.
SWEEP_DHR = (0, 3)
DIRECTIONS = {"down": 1, "up": -1}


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



def supply_run(name, starts, dhrs=range(4)):
    """Trim at a quiet supply, then each D_HR of dhrs at distance D_HR and
    D_HR + 1 under each step of starts ({direction: [ns into the cycle]})."""
    folder, header, netlist, vdd = environment()
    word, keys = load_test_word()
    schedule = Schedule(word_lines=2)
    # the rail inductors start with no current
    schedule.idle(3.0)
    schedule.write({0: word})
    schedule.write({1: decks.copy_word(word)})
    levels, slots = plan_trim(schedule, keys)

    steps, expected = [], []
    for direction, times in starts.items():
        for start in times:
            for dhr in dhrs:
                for d in (dhr, dhr + 1):
                    search = schedule.search(keys[d], dhr, MID_CODE)
                    steps.append((search, DIRECTIONS[direction], start))
                    expected.append(int(flag(word, keys[d], dhr)))

    bench = Bench(name, folder, header, netlist, vdd, 1, schedule, supply=step_sources(steps, vdd))
    bench.start()
    result = trim(bench, levels, slots, steps[0][0].start + KEY_CHANGE)
    bench.set_code(steps[0][0], result.code, math.inf)
    table = bench.finish()

    np.savez_compressed(folder / f"{name}.npz", **table)

    searches = [search for search, _, _ in steps]
    outputs = ["v(xword0.xlatch.outn)", "v(xword0.xlatch.outp)"]
    diffs = measure.differences(table, searches, vdd, "v(xword0.ml)", "v(xword0.rl)")
    signed = measure.margins(diffs, expected)
    wrong = []
    for search, want in zip(searches, expected):
        if measure.search_errors(table, [search], [want], vdd, "v(flag0)", outputs, DECISION_NS, rails=RAILS)[0]:
            wrong.append(failure(table, search, want, vdd, outputs))
        else:
            wrong.append("")
    rails = rail_figures(table, vdd, levels[0].start, slots[-1][-1].start + 10.0, steps)
    return bench, result, steps, signed, wrong, rails


def failure(table, search, want, vdd, outputs):
    """Why a search counts as a wrong flag: the latch decided late, never,
    the wrong way, or latched a flag against its decision."""
    latched = measure.read_flag(table, search, vdd, "v(flag0)")
    window = search.compare_fall - search.compare - 0.1
    when, sense = measure.decision(table, search, vdd, outputs, window, rails=RAILS)
    if when is None:
        return "no decision before CP falls"
    if sense != want:
        return f"decided the wrong way at {when:.2f} ns"
    if latched != want:
        return "latched the wrong flag"
    return f"decided at {when:.2f} ns, after the {DECISION_NS} ns budget"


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


def describe(steps, signed, wrong):
    word, _ = load_test_word()
    names = {1: "down", -1: "up"}
    for (search, direction, start), margin, why in zip(steps, signed, wrong):
        if why:
            print(f"wrong flag: VDD {names[direction]} at {start:.2f} ns, D_HR {search.dhr}, "
                  f"distance {distance(word, search.key)}, margin {1000 * margin:+.1f} mV, {why}")


def show_supply(result, steps, signed, wrong, rails):
    describe(steps, signed, wrong)
    show("flag_errors", sum(1 for why in wrong if why))
    show("margin_mv", 1000 * measure.worst(signed, min))
    show("code", result.code)
    show("margin_quiet_mv", 1000 * result.after[0])
    show("ml_code_shift_mv", 1000 * result.shift)
    show("step_searches", len(steps))
    show("rail_quiet_mv", 1000 * rails[0])
    show("rail_excursion_mv", 1000 * rails[1])


def supply_bench():
    bench, *figures = supply_run("supply", SUPPLY_STARTS)
    show_supply(*figures)
    show_cost(bench)


def sweep_bench(direction):
    bench, result, steps, signed, wrong, rails = supply_run(f"sweep_{direction}", {direction: SWEEP_STARTS},
                                                             SWEEP_DHR)
    for start in SWEEP_STARTS:
        chosen = [k for k, step in enumerate(steps) if step[2] == start]
        label = f"{round(start * 100):03d}"
        show(f"errors_{label}", sum(1 for k in chosen if wrong[k]))
        show(f"margin_{label}_mv", 1000 * min(signed[k] for k in chosen))
    show_supply(result, steps, signed, wrong, rails)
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
    except MeasureError as failure:
        print(f"supply bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
