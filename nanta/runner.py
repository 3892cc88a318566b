# ------------------------------------------------------------------------------
# runner.py  one libngspice run of a bench schedule, halted between searches
# ------------------------------------------------------------------------------
"""The command benches run ngspice as a shared library through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, so that a procedure can
read the lines at one halt and set the trim code for the searches after it."""

import ctypes
import math
import os
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, measure
from .measure import MeasureError
from .stimulus import EDGE_NS, KEY_CHANGE, Schedule, code_bits, distance, flag

NS = 1e-9
MID_CODE = 4
DECISION_NS = 0.6
RAILS = ("v(vdd)", "v(vss)")

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")
FAILED = re.compile(r"^\s*(stdout|stderr)?\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|unable to open|no such command|cannot open", re.I | re.M)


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
# Bench run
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



def latch_outputs(word):
    return [f"v(xword{word}.xlatch.outn)", f"v(xword{word}.xlatch.outp)"]


def latch_inputs(word):
    """The SR latch's set and reset inputs, which time a repeated flag."""
    return [f"v(xword{word}.xlatch.set)", f"v(xword{word}.xlatch.reset)"]


def judge(table, search, want, vdd, word=0, rails=None):
    """'' for a right flag, or why the search counts as a wrong flag: the
    latch decided late, never or the wrong way, or FLAG at IG + 5 ns is not
    the decided flag. rails, a pair of supply and ground columns, makes
    every limit follow the macro's moving supply."""
    outputs, node = latch_outputs(word), f"v(flag{word})"
    if not measure.search_errors(table, [search], [want], vdd, node, outputs, DECISION_NS, rails=rails)[0]:
        return ""
    window = search.compare_fall - search.compare - 0.1
    when, sense = measure.decision(table, search, vdd, outputs, window, rails=rails)
    if when is None:
        return "no decision before CP falls"
    if sense != want:
        return f"decided the wrong way {when:.2f} ns after CP"
    if when > DECISION_NS:
        return f"decided {when:.2f} ns after CP, past the {DECISION_NS} ns budget"
    if measure.read_flag(table, search, vdd, node, rails) is None:
        return "FLAG between 20 and 80 % of the rails at IG + 5 ns"
    return "FLAG at IG + 5 ns is not the decided flag"


def wrong_flags(bench, table, searches, word):
    """(word, search, reason) of every wrong, undecided or late flag of the
    bench's words over the searches. word is the test word that every word
    stores, or a list of the words stored, one for each word of the bench."""
    stored = [word] * bench.words if isinstance(word, str) else list(word)
    if len(stored) != bench.words:
        raise MeasureError(f"{len(stored)} stored words for a bench of {bench.words}")
    found = []
    for w, text in enumerate(stored):
        for search in searches:
            why = judge(table, search, int(flag(text, search.key, search.dhr)), bench.vdd, w)
            if why:
                found.append((w, search, why))
    return found


def flag_errors(bench, table, searches, word):
    return len(wrong_flags(bench, table, searches, word))


def describe_wrong(found, words):
    """One line for each wrong flag that wrong_flags found."""
    stored = [words] * (max(w for w, _, _ in found) + 1) if isinstance(words, str) else list(words)
    for w, search, why in found:
        print(f"wrong flag: word {w}, search at {search.start:.1f} ns, D_HR {search.dhr}, "
              f"distance {distance(stored[w], search.key)}, code {search.code}: {why}")



@dataclass
class Bench:
    """One ngspice run: a schedule, its deck and the trim code pins. supply,
    when given, holds the lines of a supply network that feeds vdd and vss;
    the bench then holds the measured slice, the m = 15 copy and the macro's
    decoupling on it."""

    name: str
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    words: int
    schedule: Schedule
    supply: list = None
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
        if self.supply is not None:
            nodes += ["v(flag0)", "v(ig)", *latch_outputs(0), *latch_inputs(0), *RAILS]
        elif self.flags:
            for word in range(self.words):
                nodes += [f"v(flag{word})", *latch_outputs(word)]
        return nodes

    def deck(self):
        lines = [f"* {self.name}", f".include {self.header}", f".include {self.netlist}"]
        if self.supply is None:
            lines += decks.supply_lines()
            lines += decks.slice_rig(self.words, root=None, copy=False)
            lines += decks.latch_start([f"xword{w}" for w in range(self.words)], self.flat)
        else:
            lines += self.supply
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


def show(name, value):
    print(f"{name} = {value:.6g}")


def show_cost(bench):
    show("iterations", bench.spice.iterations())
    usage = resource.getrusage(resource.RUSAGE_SELF)
    show("cpu_s", usage.ru_utime + usage.ru_stime)
