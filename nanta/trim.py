# ------------------------------------------------------------------------------
# trim.py  reference trim procedure and the supply-step benches
# ------------------------------------------------------------------------------
"""Command benches, each one ngspice run through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR:

    python3 -m nanta.trim trim                 trim procedure on two slices
    python3 -m nanta.trim trim --every-code    the same, then RL at every code
    python3 -m nanta.trim supply               trim, then searches under supply steps
    python3 -m nanta.trim sweep --direction D  the step start swept, D is down or up
    python3 -m nanta.trim table FOLDER         sweep runs gathered into one table
    python3 -m nanta.trim record FOLDER        every-code runs as doc/trim.rst
"""

import argparse
import ctypes
import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, measure
from .measure import MeasureError
from .stimulus import EDGE_NS, KEY_CHANGE, Schedule, code_bits, distance, flag

NS = 1e-9
CODES = range(8)
MID_CODE = 4
DECISION_NS = 0.6

# searches before the probes: (distance, D_HR), all at code 4
LEVEL_PLAN = [(0, 0), (1, 1), (2, 2), (3, 3), (4, 3)]
PROBES = 3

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
RAILS = ("v(vdd)", "v(vss)")

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")
FAILED = re.compile(r"^\s*(stdout|stderr)?\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|unable to open|no such command|cannot open", re.I | re.M)


# ------------------------------------------------------------------------------
# Trim decisions
# ------------------------------------------------------------------------------

def line_margins(ml, rl):
    """Per D_HR, the smaller of ML(D_HR) - RL and RL - ML(D_HR + 1)."""
    missing = [d for d in range(max(rl, default=-1) + 2) if d not in ml]
    if not rl or missing:
        raise MeasureError(f"no ML level at distance {missing}" if missing else "no RL level")
    return {dhr: min(ml[dhr] - rl[dhr], rl[dhr] - ml[dhr + 1]) for dhr in rl}


def balance(ml, rl):
    """(upper, lower): the smallest ML(D_HR) - RL and the smallest
    RL - ML(D_HR + 1) over every D_HR. Upper rises with the code and lower
    falls with it."""
    if sorted(rl) != [0, 1, 2, 3]:
        raise MeasureError(f"RL levels for D_HR {sorted(rl)}, not 0 to 3")
    line_margins(ml, rl)
    upper = min(ml[dhr] - rl[dhr] for dhr in rl)
    lower = min(rl[dhr] - ml[dhr + 1] for dhr in rl)
    return upper, lower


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
# ngspice in this process
# ------------------------------------------------------------------------------

class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
THREAD = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                          ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)


class Spice:
    """libngspice, run in the foreground between `stop when time =` halts.
    EXTERNAL voltage sources take their value from `sources`, by name."""

    def __init__(self, log_path):
        try:
            self.lib = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise MeasureError(f"cannot load {LIBRARY}: {error}") from None
        self.log_path = Path(log_path)
        self.text = []
        self.exited = None
        self.sources = {}
        self.faults = []
        self.callbacks = [SEND_CHAR(self._print), SEND_STAT(lambda *args: 0), EXIT(self._exit),
                          THREAD(lambda *args: 0), SOURCE(self._source)]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.lib.ngSpice_SetBkpt.restype = ctypes.c_bool
        self.lib.ngSpice_Init(*self.callbacks[:3], None, None, self.callbacks[3], None)
        ident = ctypes.c_int(0)
        self.lib.ngSpice_Init_Sync(self.callbacks[4], None, None, ctypes.byref(ident), None)
        self.started = False

    def _print(self, text, ident, user):
        self.text.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    # A Python exception cannot cross the C callback, so it is kept and raised
    # by the caller at the next halt.
    def _source(self, value, time, name, ident, user):
        try:
            value[0] = self.sources[name.decode().lower()](time / NS)
        except Exception as error:
            self.faults.append(f"source {name.decode()}: {error}")
            value[0] = 0.0
        return 0

    def check(self, what):
        self.log_path.write_text("\n".join(self.text) + "\n")
        if self.faults:
            raise MeasureError(f"{what}: {self.faults[0]}")
        if self.exited is not None:
            raise MeasureError(f"{what}: ngspice exited with status {self.exited}; see {self.log_path.name}")
        match = FAILED.search("\n".join(self.text))
        if match:
            raise MeasureError(f"{what}: ngspice printed '{match.group(0).strip()}'; see {self.log_path.name}")

    def command(self, text):
        if self.lib.ngSpice_Command(text.encode()) != 0:
            self.check(text)
            raise MeasureError(f"ngspice refused '{text}'")

    def start_up(self):
        """The start-up file that `ngspice -b` reads from $SPICE_USERINIT_DIR
        (model plug-ins, search path). The shared library does not read it, so
        its lines are sent as commands."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not (Path(folder) / ".spiceinit").is_file():
            raise MeasureError("SPICE_USERINIT_DIR holds no .spiceinit")
        for line in (Path(folder) / ".spiceinit").read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())
        self.command("set num_threads=1")
        self.check("start-up")

    def load(self, lines):
        lines = [line for line in lines if line.strip()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        if self.lib.ngSpice_Circ(array) != 0:
            self.check("loading the circuit")
            raise MeasureError("ngspice did not load the circuit")
        self.check("loading the circuit")

    def breakpoint(self, time_ns):
        if not self.lib.ngSpice_SetBkpt(time_ns * NS):
            raise MeasureError(f"ngspice set no breakpoint at {time_ns} ns")

    def advance(self, time_ns, stop_ns):
        """Simulate to time_ns, starting the transient on the first call."""
        self.command(f"stop when time = {time_ns * NS:.9e}")
        if self.started:
            self.command("resume")
        else:
            self.started = True
            self.command(f"tran 100p {stop_ns * NS:.9e} uic")
        self.check(f"transient to {time_ns:.2f} ns")
        reached = self.vector("time")[-1] / NS
        if reached < time_ns - 1e-6:
            raise MeasureError(f"transient stopped at {reached:.3f} ns, short of {time_ns:.3f} ns")

    def vector(self, name):
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise MeasureError(f"ngspice has no vector {name}")
        info = pointer.contents
        if info.v_length < 2 or not info.v_realdata:
            raise MeasureError(f"vector {name} holds no data")
        return np.array(info.v_realdata[:info.v_length])

    def table(self, names):
        """Vectors as measure.read_table gives them, with 'time' in seconds.
        ngspice repeats the time point at a halt, so repeats are dropped."""
        time = self.vector("time")
        keep = np.concatenate(([True], np.diff(time) > 0))
        if np.any(np.diff(time) < 0):
            raise MeasureError("time runs backwards in the transient")
        table = {"time": time[keep]}
        for name in names:
            values = self.vector(name)
            if len(values) != len(time):
                raise MeasureError(f"vector {name} has {len(values)} points, time has {len(time)}")
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"vector {name} holds values that are not finite")
            table[name] = values[keep]
        return table

    def iterations(self):
        self.command("rusage traniter")
        found = re.findall(r"Transient iterations\s*=\s*(\d+)", "\n".join(self.text))
        if not found:
            raise MeasureError("ngspice did not report its iterations")
        return int(found[-1])


# ------------------------------------------------------------------------------
# Trim code pins
# ------------------------------------------------------------------------------

@dataclass
class CodeSource:
    """T0 to T2 as stepped between searches: code 4 from the start, then each
    change at a search's key change with the usual 100 ps edge. The code is
    known only up to `horizon`; a value asked for beyond it is a fault."""

    vdd: float
    changes: list = field(default_factory=lambda: [(0.0, MID_CODE)])
    horizon: float = 0.0

    def change(self, time_ns, code):
        code_bits(code)
        if time_ns < self.changes[-1][0] + EDGE_NS or time_ns < self.horizon:
            raise MeasureError(f"code change at {time_ns} ns falls in time already simulated")
        self.changes.append((time_ns, code))

    def code_at(self, time_ns):
        return [code for when, code in self.changes if when <= time_ns][-1]

    def level(self, bit, time_ns):
        if time_ns > self.horizon:
            raise MeasureError(f"T{bit} asked for at {time_ns:.3f} ns, past the decided code")
        previous, now, start = self.changes[0][1], self.changes[0][1], 0.0
        for when, code in self.changes[1:]:
            if when > time_ns:
                break
            previous, now, start = now, code, when
        old, new = code_bits(previous)[bit], code_bits(now)[bit]
        share = min(max((time_ns - start) / EDGE_NS, 0.0), 1.0)
        return self.vdd * (old + (new - old) * share)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def environment():
    def need(name):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set")
        return value
    folder = Path(need("SIGNOFF_DIR"))
    header, netlist = Path(need("SIGNOFF_HEADER")), Path(need("SIGNOFF_NETLIST"))
    for path in (folder, header, netlist):
        if not path.exists():
            raise MeasureError(f"{path}: missing")
    try:
        vdd = float(need("SIGNOFF_VDD"))
    except ValueError:
        raise MeasureError("SIGNOFF_VDD is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD is {vdd}, not a supply voltage")
    return folder, header, netlist, vdd


def load_test_word():
    case = decks.load_case("trim")
    word, keys = case["word"], case["keys"]
    if len(keys) != 5:
        raise MeasureError("the trim case needs keys at distances 0 to 4")
    for index, key in enumerate(keys):
        if distance(word, key) != index:
            raise MeasureError(f"trim key {index} lies at distance {distance(word, key)}")
    return word, keys


def code_sources():
    lines = []
    for bit in range(3):
        lines += [f"Vt{bit} t{bit}_src 0 dc 0 external", f"Rt{bit} t{bit}_src t{bit} 50"]
    return lines


def pin_sources(schedule):
    """Every pin but the trim code from its PWL source."""
    lines = []
    for pin in schedule.pins():
        if pin in ("T0", "T1", "T2"):
            continue
        high = "{vwl}" if pin.startswith("WL") else "{vdd}"
        lines += decks.pwl_source(schedule, pin, high)
    return lines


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


def latch_outputs(word):
    return [f"v(xword{word}.xlatch.outn)", f"v(xword{word}.xlatch.outp)"]


def flag_errors(bench, table, searches, word):
    """Wrong, undecided or late flags of every word of the bench over every
    search, against the test word."""
    expected = [int(flag(word, search.key, search.dhr)) for search in searches]
    errors = 0
    for w in range(bench.words):
        wrong, _ = measure.search_errors(table, searches, expected, bench.vdd, f"v(flag{w})",
                                         latch_outputs(w), DECISION_NS)
        errors += wrong
    return errors


@dataclass
class Bench:
    """One ngspice run: a schedule, its deck and the trim code pins."""

    name: str
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    words: int
    schedule: Schedule
    stepped: bool = False
    steps: list = field(default_factory=list)
    flags: bool = False

    def __post_init__(self):
        self.code = CodeSource(self.vdd)
        self.spice = None
        try:
            self.flat = decks.is_flat(self.netlist)
        except ValueError as error:
            raise MeasureError(str(error)) from None

    def probe(self, name):
        """v(xword0.x.n) as the netlist names it: x_n inside an extraction."""
        return f"v({decks.inner(name[2:-1], self.flat)})"

    def nodes(self):
        nodes = ["v(cpi)"]
        for word in range(self.words):
            nodes += [f"v(xword{word}.ml)", f"v(xword{word}.rl)"]
        if self.stepped:
            nodes += ["v(flag0)", *latch_outputs(0), *RAILS]
        elif self.flags:
            for word in range(self.words):
                nodes += [f"v(flag{word})", *latch_outputs(word)]
        return nodes

    def deck(self):
        lines = [f"* {self.name}", f".include {self.header}", f".include {self.netlist}"]
        if not self.stepped:
            lines += decks.supply_lines()
            lines += decks.slice_rig(self.words, root=None, copy=False)
            lines += decks.latch_start([f"xword{w}" for w in range(self.words)], self.flat)
        else:
            lines += step_sources(self.steps, self.vdd)
            lines += decks.slice_rig(1, root=None, copy=True)
            lines += [f".include {decks.ROOT}/spice/macro_decap.spice", "xdecap vdd vss macro_decap"]
            lines += decks.latch_start(["xword0", "xcopy"], self.flat)
            lines += [f".ic v(vdd)={self.vdd:.4f} v(xdecap.top)={self.vdd:.4f}"]
        lines += pin_sources(self.schedule)
        lines += code_sources()
        return lines + [".end"]

    def start(self):
        (self.folder / f"{self.name}.sp").write_text("\n".join(self.deck()) + "\n")
        self.spice = Spice(self.folder / f"{self.name}.log")
        self.spice.start_up()
        for bit in range(3):
            self.spice.sources[f"vt{bit}"] = lambda time, bit=bit: self.code.level(bit, time)
        self.spice.load(self.deck())
        self.spice.command("save " + " ".join(self.probe(node) for node in self.nodes()))

    def set_code(self, search, code, horizon):
        """Code from this search's key change on, decided up to horizon (ns)."""
        when = search.start + KEY_CHANGE
        if code != self.code.code_at(when):
            self.code.change(when, code)
            self.spice.breakpoint(when)
            self.spice.breakpoint(when + EDGE_NS)
        self.code.horizon = horizon

    def run_to(self, time_ns):
        """The run continued to time_ns, as a table under the schematic's
        probe names."""
        self.spice.advance(time_ns, self.schedule.time)
        raw = self.spice.table([self.probe(node) for node in self.nodes()])
        return {"time": raw["time"], **{node: raw[self.probe(node)] for node in self.nodes()}}

    def finish(self):
        self.code.horizon = math.inf
        return self.run_to(self.schedule.time)


def at_compare(bench, table, search, node):
    when = measure.compare_instant(table, search, bench.vdd)
    return measure.value_at(table["time"], table[node], when)


@dataclass
class TrimResult:
    code: int
    before: dict
    after: dict
    ml: dict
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

    ml = {w: {} for w in words}
    rl = {w: {} for w in words}
    for (d, dhr), search in zip(LEVEL_PLAN, levels):
        for w in words:
            ml[w][d] = at_compare(bench, table, search, f"v(xword{w}.ml)")
            rl[w].setdefault(dhr, at_compare(bench, table, search, f"v(xword{w}.rl)"))
    before = {w: min(line_margins(ml[w], rl[w]).values()) for w in words}
    rl_by_code = {w: {MID_CODE: rl[w]} for w in words}
    readings = {MID_CODE: balance(ml[0], rl[0])}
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
            moves = {d: 1000 * (level - ml[w][d]) for d, level in probed[w][-1].items()}
            print(f"ML against code 4, word {w}, slot {index + 1} at code {code}: "
                  + ", ".join(f"distance {d} {move:+.2f} mV" for d, move in sorted(moves.items())))
        readings[code] = balance(ml[0], rl_by_code[0][code])
        check_falling(rl_by_code[0])

    if chosen is None:
        if next_code(readings) is not None:
            raise MeasureError(f"bisection did not end within {PROBES} probes")
        chosen = best_code(readings)
    shift = max(code_shift(ml[w], probed[w]) for w in words)
    after = {w: min(line_margins(ml[w], rl_by_code[w][chosen]).values()) for w in words}
    return TrimResult(chosen, before, after, ml, rl_by_code, shift,
                      len(levels) + sum(len(slot) for slot in slots))


def show(name, value):
    print(f"{name} = {value:.6g}")


def show_trim(result):
    show("margin_before_mv", 1000 * min(result.before.values()))
    show("margin_after_mv", 1000 * min(result.after.values()))
    show("code", result.code)
    show("ml_code_shift_mv", 1000 * result.shift)
    show("searches", result.searches)
    for d in range(4):
        show(f"step_{d}_mv", 1000 * (result.ml[0][d] - result.ml[0][d + 1]))
    for d in range(5):
        show(f"ml_{d}_v", result.ml[0][d])
    for code, levels in sorted(result.rl_by_code[0].items()):
        for dhr, level in sorted(levels.items()):
            show(f"rl_{dhr}_code_{code}_v", level)


def show_cost(bench):
    show("iterations", bench.spice.iterations())
    usage = resource.getrusage(resource.RUSAGE_SELF)
    show("cpu_s", usage.ru_utime + usage.ru_stime)


# ------------------------------------------------------------------------------
# Trim bench
# ------------------------------------------------------------------------------

def every_code(bench, sweep, keys_ml):
    """RL of word 0 at every code, one slot of D_HR 0 to 3 a code, after the
    procedure. keys_ml holds the procedure's ML levels of word 0."""
    rl = {}
    for index, (code, slot) in enumerate(zip(CODES, sweep)):
        later = sweep[index + 1][0].start + KEY_CHANGE if index + 1 < len(sweep) else math.inf
        bench.set_code(slot[0], code, later)
        table = bench.run_to(slot[-1].compare_fall)
        rl[code] = {s.dhr: at_compare(bench, table, s, "v(xword0.rl)") for s in slot}
    check_falling(rl)
    margins = {code: min(line_margins(keys_ml, levels).values()) for code, levels in rl.items()}
    return rl, margins


def trim_bench(record=False):
    folder, header, netlist, vdd = environment()
    word, keys = load_test_word()
    schedule = Schedule(word_lines=2)
    schedule.idle(1.0)
    schedule.write({0: word, 1: word})
    levels, slots = plan_trim(schedule, keys)
    sweep = [[schedule.search(keys[dhr], dhr, code) for dhr in range(4)] for code in CODES] if record else []

    bench = Bench("trim", folder, header, netlist, vdd, 2, schedule, flags=True)
    bench.start()
    result = trim(bench, levels, slots, sweep[0][0].start + KEY_CHANGE if sweep else math.inf)
    if record:
        rl, margins = every_code(bench, sweep, result.ml[0])
    table = bench.finish()
    show_trim(result)
    show("flag_errors", flag_errors(bench, table, schedule.searches(), word))
    if record:
        for code in CODES:
            for dhr in range(4):
                show(f"every_rl_{dhr}_code_{code}_v", rl[code][dhr])
            show(f"every_margin_code_{code}_mv", 1000 * margins[code])
    show_cost(bench)


# ------------------------------------------------------------------------------
# Supply benches
# ------------------------------------------------------------------------------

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

    bench = Bench(name, folder, header, netlist, vdd, 1, schedule, stepped=True, steps=steps)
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


# ------------------------------------------------------------------------------
# Sweep table
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def read_figures(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def sweep_table(folder, corners=("tt", "ss", "ff", "sf", "fs")):
    """Flag errors and margin against step start, one column pair for each
    corner and direction, from the runs under folder/CORNER-DIRECTION."""
    columns = []
    for corner in corners:
        for direction in DIRECTIONS:
            log = Path(folder) / f"{corner}-{direction}" / "spec" / f"sweep_{direction}" / corner / "command.log"
            if not log.is_file():
                raise MeasureError(f"{log}: no sweep run")
            columns.append((f"{corner} {direction}", read_figures(log)))
    lines = ["start ns  " + "  ".join(f"{name:>14}" for name, _ in columns)]
    for start in SWEEP_STARTS:
        label = f"{round(start * 100):03d}"
        cells = []
        for name, values in columns:
            try:
                cells.append(f"{int(values[f'errors_{label}']):2d} {values[f'margin_{label}_mv']:7.1f} mV")
            except KeyError as missing:
                raise MeasureError(f"sweep {name} lacks {missing}") from None
        lines.append(f"{start:8.2f}  " + "  ".join(f"{cell:>14}" for cell in cells))
    lines.append("code      " + "  ".join(f"{int(values['code']):>14d}" for _, values in columns))
    return lines


# ------------------------------------------------------------------------------
# Trim record
# ------------------------------------------------------------------------------

RECORD_CORNERS = ("tt", "ss", "ff", "sf", "fs")


def record_figures(folder, corners=RECORD_CORNERS):
    """Figures of the every-code trim runs under folder, by corner."""
    runs = {}
    for corner in corners:
        log = Path(folder) / "spec" / "trim_record" / corner / "command.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no trim run at {corner}")
        values = read_figures(log)
        needed = ["code", "margin_before_mv", "margin_after_mv", "flag_errors"] + [f"ml_{d}_v" for d in range(5)]
        needed += [f"every_rl_{dhr}_code_{code}_v" for code in CODES for dhr in range(4)]
        needed += [f"every_margin_code_{code}_mv" for code in CODES]
        missing = [name for name in needed if name not in values]
        if missing:
            raise MeasureError(f"trim run at {corner} lacks {', '.join(missing[:3])}")
        runs[corner] = values
    return runs


def record_text(runs, source):
    """doc/trim.rst from the every-code runs."""
    rule = ".. " + "-" * 76
    lines = [rule, ".. trim.rst  trim procedure at every corner, generated", rule, "",
             "==============", "Trim procedure", "==============", "",
             f"This file is generated by ``make trim`` from the runs in ``{source}``, each",
             "``signoff sim signoff/nanta.toml trim_record`` at one corner on the extracted",
             "word slice. The run is the trim bench's procedure (one write, the levels at",
             "code 4, bisection on word 0) followed by one search of every D_HR at each of",
             "the eight codes, all in one ngspice run. Margins before and after trim are the",
             "smaller of the bench's two words. The margin at each code is word 0's smallest",
             "margin over D_HR 0 to 3, from the ML levels read at code 4 and the RL read at",
             "that code. Every search of both words is checked for a wrong, undecided or",
             "late flag.", "",
             "1 Chosen codes", "==============", "",
             "The table below gives the code that the procedure chose at each corner, the",
             "margins before and after trim and the wrong flags of the whole run.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Code", "     - Margin before trim (mV)", "     - Margin after trim (mV)",
             "     - Best margin over all codes, word 0 (mV)", "     - Wrong flags"]
    for corner, values in runs.items():
        best = max(values[f"every_margin_code_{code}_mv"] for code in CODES)
        lines += [f"   * - {corner}", f"     - {int(values['code'])}",
                  f"     - {values['margin_before_mv']:.1f}", f"     - {values['margin_after_mv']:.1f}",
                  f"     - {best:.1f}", f"     - {int(values['flag_errors'])}"]
    for number, (corner, values) in enumerate(runs.items(), start=2):
        title = f"{number} Levels at {corner}"
        lines += ["", title, "=" * len(title), "",
                  "At code 4 the ML at distances 0 to 4 reads "
                  + ", ".join(f"{values[f'ml_{d}_v']:.4f}" for d in range(5)) + " V.",
                  "The table below gives the RL of each D_HR at every code, in V, and the",
                  "margin at that code.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Code", "     - D_HR 0", "     - D_HR 1", "     - D_HR 2", "     - D_HR 3",
                  "     - Margin (mV)"]
        for code in CODES:
            mark = " (chosen)" if code == int(values["code"]) else ""
            lines += [f"   * - {code}{mark}"]
            lines += [f"     - {values[f'every_rl_{dhr}_code_{code}_v']:.4f}" for dhr in range(4)]
            lines += [f"     - {values[f'every_margin_code_{code}_mv']:.1f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nanta.trim")
    parser.add_argument("bench", choices=["trim", "supply", "sweep", "table", "record"])
    parser.add_argument("--direction", choices=sorted(DIRECTIONS))
    parser.add_argument("--every-code", action="store_true",
                        help="trim: read the RL of word 0 at every code after the procedure")
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    try:
        if args.bench == "trim":
            trim_bench(args.every_code)
        elif args.bench == "supply":
            supply_bench()
        elif args.bench == "sweep":
            if args.direction is None:
                raise MeasureError("the sweep needs --direction")
            sweep_bench(args.direction)
        elif args.bench == "record":
            if args.folder is None:
                raise MeasureError("the record needs the trim runs' folder")
            print("\n".join(record_text(record_figures(args.folder), args.folder)))
        else:
            if args.folder is None:
                raise MeasureError("the table needs the sweep folder")
            print("\n".join(sweep_table(args.folder)))
    except MeasureError as failure:
        print(f"trim procedure failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
