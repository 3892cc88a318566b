# ------------------------------------------------------------------------------
# trim.py  reference trim procedure and the supply-step bench
# ------------------------------------------------------------------------------
"""Command benches. `python3 -m nanta.trim trim` runs the trim procedure on
two slices; `python3 -m nanta.trim supply` runs it on one slice behind the
supply impedance and then searches under VDD and ground steps. Both simulate
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import decks, measure
from .measure import MeasureError
from .stimulus import Schedule, distance, flag

NS = 1e-9
CODES = range(8)
MID_CODE = 4

# supply model and steps
SUPPLY_OHMS = 1.0
SUPPLY_HENRIES = 1e-9
STEP_START = 3.0
STEP_EDGE = 1.0
STEP_RELEASE = 7.0
VDD_STEP = 0.100
GROUND_STEP = 0.050

FAILED = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|unable to open|no such command", re.I | re.M)


# ------------------------------------------------------------------------------
# Simulation through the signoff header and netlist
# ------------------------------------------------------------------------------

@dataclass
class Simulator:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    words: int
    supply_model: bool = False
    runs: list = field(default_factory=list)

    @classmethod
    def from_environment(cls, words, supply_model=False):
        def need(name):
            value = os.environ.get(name)
            if not value:
                raise MeasureError(f"{name} is not set")
            return value
        folder = Path(need("SIGNOFF_DIR"))
        header, netlist = Path(need("SIGNOFF_HEADER")), Path(need("SIGNOFF_NETLIST"))
        for path in (header, netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: missing")
        try:
            vdd = float(need("SIGNOFF_VDD"))
        except ValueError:
            raise MeasureError("SIGNOFF_VDD is not a number") from None
        return cls(folder, header, netlist, vdd, words, supply_model)

    def saves(self):
        nodes = ["v(cpi)", "v(ig)"]
        for word in range(self.words):
            nodes += [f"v(flag{word})", f"v(xword{word}.ml)", f"v(xword{word}.rl)"]
        return nodes

    def supply_lines(self, schedule, steps):
        if not self.supply_model:
            return decks.supply_lines()
        vdd_points, vss_points = ["0 {vdd}"], ["0 0"]
        for search, direction in steps:
            rise, top = search.start + STEP_START, search.start + STEP_START + STEP_EDGE
            back, bottom = search.start + STEP_RELEASE, search.start + STEP_RELEASE + STEP_EDGE
            dv, dg = -direction * VDD_STEP, direction * GROUND_STEP
            vdd_points += [f"{rise:.4f}n {{vdd}}", f"{top:.4f}n {{vdd+{dv}}}",
                           f"{back:.4f}n {{vdd+{dv}}}", f"{bottom:.4f}n {{vdd}}"]
            vss_points += [f"{rise:.4f}n 0", f"{top:.4f}n {dg}", f"{back:.4f}n {dg}", f"{bottom:.4f}n 0"]
        lines = decks.wrap(vdd_points, "Vdd vdd_src 0 PWL(")
        lines[-1] += ")"
        lines += decks.wrap(vss_points, "Vss vss_src 0 PWL(")
        lines[-1] += ")"
        lines += [f"Rdd vdd_src vdd_l {SUPPLY_OHMS}", f"Ldd vdd_l vdd {SUPPLY_HENRIES}",
                  f"Rss vss_src vss_l {SUPPLY_OHMS}", f"Lss vss_l vss {SUPPLY_HENRIES}", ""]
        return lines

    def run(self, name, schedule, steps=()):
        """Simulate one schedule and return its waveform table."""
        lines = [f"* {name}", f".include {self.header}", f".include {self.netlist}", ""]
        lines += self.supply_lines(schedule, steps)
        lines += decks.slice_rig(self.words, root=None, copy=False) + [""]
        lines += decks.sources(schedule) + [""]
        lines += decks.latch_start([f"xword{w}" for w in range(self.words)]) + [""]
        datafile = f"{name}.dat"
        lines += decks.control(self.saves(), schedule.time, datafile)
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or FAILED.search(log):
            raise MeasureError(f"ngspice failed on {name}; see {name}.log")
        self.runs.append(name)
        return measure.read_table(self.folder / datafile, self.saves())

    def schedule(self, word):
        schedule = Schedule(word_lines=self.words)
        # The supply inductors start with no current, so give them time to settle.
        schedule.idle(3.0 if self.supply_model else 1.0)
        schedule.write({line: word for line in range(self.words)})
        return schedule


def at_compare(sim, table, search, node):
    when = measure.compare_instant(table, search, sim.vdd)
    return measure.value_at(table["time"], table[node], when)


# ------------------------------------------------------------------------------
# Trim procedure
# ------------------------------------------------------------------------------

def load_test_word():
    case = decks.load_case("trim")
    word, keys = case["word"], case["keys"]
    for index, key in enumerate(keys):
        if distance(word, key) != index:
            raise MeasureError(f"trim key {index} lies at distance {distance(word, key)}")
    if len(keys) != 5:
        raise MeasureError("the trim case needs keys at distances 0 to 4")
    return word, keys


def line_margins(ml, rl):
    """Per D_HR, the smaller of ML(D_HR) - RL and RL - ML(D_HR + 1)."""
    return {dhr: min(ml[dhr] - rl[dhr], rl[dhr] - ml[dhr + 1]) for dhr in rl}


def pick_code(rl_by_code, upper, lower):
    """The code whose RL lies nearest the midpoint of two ML levels."""
    if not rl_by_code:
        raise MeasureError("no RL level to pick a code from")
    target = (upper + lower) / 2
    return min(rl_by_code, key=lambda code: (abs(rl_by_code[code] - target), code))


def procedure(sim):
    """Levels at code 4, code sweep at the smallest step, every D_HR at the
    chosen code. Returns the figures as a dict."""
    word, keys = load_test_word()
    words = range(sim.words)

    # levels at the middle code
    schedule = sim.schedule(word)
    plan = [(0, 0), (1, 1), (2, 2), (3, 3), (4, 3)]
    searches = [schedule.search(keys[d], dhr, MID_CODE) for d, dhr in plan]
    table = sim.run("trim_levels", schedule)
    ml = {w: {} for w in words}
    rl = {w: {} for w in words}
    for (d, dhr), search in zip(plan, searches):
        for w in words:
            ml[w][d] = at_compare(sim, table, search, f"v(xword{w}.ml)")
            rl[w].setdefault(dhr, at_compare(sim, table, search, f"v(xword{w}.rl)"))
    before = min(min(line_margins(ml[w], rl[w]).values()) for w in words)
    steps = [ml[0][d] - ml[0][d + 1] for d in range(4)]
    trim_dhr = min(range(4), key=lambda d: (steps[d], d))

    # code sweep on word 0
    schedule = sim.schedule(word)
    searches = {code: schedule.search(keys[trim_dhr], trim_dhr, code) for code in CODES}
    table = sim.run("trim_codes", schedule)
    rl_by_code = {code: at_compare(sim, table, search, "v(xword0.rl)") for code, search in searches.items()}
    code = pick_code(rl_by_code, ml[0][trim_dhr], ml[0][trim_dhr + 1])

    # every D_HR at the chosen code
    schedule = sim.schedule(word)
    searches = {dhr: schedule.search(keys[dhr], dhr, code) for dhr in range(4)}
    table = sim.run("trim_check", schedule)
    rl_after = {w: {dhr: at_compare(sim, table, search, f"v(xword{w}.rl)")
                    for dhr, search in searches.items()} for w in words}
    after = min(min(line_margins(ml[w], rl_after[w]).values()) for w in words)

    figures = {"margin_before_mv": 1000 * before, "margin_after_mv": 1000 * after,
               "code": code, "trim_dhr": trim_dhr}
    for d, step in enumerate(steps):
        figures[f"step_{d}_mv"] = 1000 * step
    for c, level in rl_by_code.items():
        figures[f"rl_code_{c}_v"] = level
    for d in range(5):
        figures[f"ml_{d}_v"] = ml[0][d]
    return figures, word, keys


# ------------------------------------------------------------------------------
# Supply steps
# ------------------------------------------------------------------------------

def supply_steps(sim, word, keys, code):
    """Every D_HR at D_HR and D_HR + 1, with VDD down and ground up, then the
    reverse, each step ending 1 ns before compare."""
    schedule = sim.schedule(word)
    steps, expected = [], []
    for direction in (1, -1):
        for dhr in range(4):
            for d in (dhr, dhr + 1):
                search = schedule.search(keys[d], dhr, code)
                steps.append((search, direction))
                expected.append(int(flag(word, keys[d], dhr)))
    table = sim.run("supply_steps", schedule, steps)
    searches = [search for search, _ in steps]
    errors = measure.flag_errors(table, searches, expected, sim.vdd, "v(flag0)")
    diffs = measure.differences(table, searches, sim.vdd, "v(xword0.ml)", "v(xword0.rl)")
    return errors, min(measure.margins(diffs, expected))


# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------

def show(name, value):
    print(f"{name} = {value:.6g}")


def trim_bench():
    sim = Simulator.from_environment(words=2)
    figures, _, _ = procedure(sim)
    for name, value in figures.items():
        show(name, value)


def supply_bench():
    sim = Simulator.from_environment(words=1, supply_model=True)
    figures, word, keys = procedure(sim)
    show("code", figures["code"])
    show("margin_trimmed_mv", figures["margin_after_mv"])
    errors, margin = supply_steps(sim, word, keys, int(figures["code"]))
    show("flag_errors", errors)
    show("margin_mv", 1000 * margin)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nanta.trim")
    parser.add_argument("bench", choices=["trim", "supply"])
    args = parser.parse_args(argv)
    try:
        {"trim": trim_bench, "supply": supply_bench}[args.bench]()
    except MeasureError as error:
        print(f"trim procedure failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
