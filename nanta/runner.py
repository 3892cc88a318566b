# ------------------------------------------------------------------------------
# runner.py  one libngspice run of a bench schedule, halted between searches
# ------------------------------------------------------------------------------
"""The command benches run ngspice as a shared library through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, so that a procedure can
read the lines at one halt and set the trim code for the searches after it."""

import bisect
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
from .stimulus import EDGE_NS, KEY_CHANGE, SOURCE_OHMS, Schedule, code_bits, distance, flag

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
        # stop conditions outlive a circuit in the shared library, so those of
        # an earlier run in this process are removed first
        self.command("delete all")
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
        # a stop met at the transient's own end is left pending and would
        # halt the next circuit's transient at its first step
        if time_ns < stop_ns:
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


LIBRARY_LINE = re.compile(r"^\s*\.lib\s+\S+\s+(\S+)", re.I | re.M)


def sample(header):
    """The number of the mismatch sample that this run is, or None for a
    corner. signoff leaves SIGNOFF_SEED empty at a corner and sets it to the
    sample's number otherwise, and the header must agree by loading the
    kit's mismatch sections exactly when the run is a sample."""
    seed = os.environ.get("SIGNOFF_SEED")
    if seed is None:
        raise MeasureError("SIGNOFF_SEED is not set, so the run is neither a known corner nor a sample")
    sections = LIBRARY_LINE.findall(Path(header).read_text())
    if not sections:
        raise MeasureError(f"{header} loads no model library")
    mismatch = [name for name in sections if name.lower().endswith("_mismatch")]
    if not seed.strip():
        if mismatch:
            raise MeasureError(f"SIGNOFF_SEED is empty but the header loads {mismatch[0]}")
        return None
    if not seed.strip().isdigit() or int(seed) < 1:
        raise MeasureError(f"SIGNOFF_SEED is '{seed}', not a sample number")
    if not mismatch:
        raise MeasureError(f"SIGNOFF_SEED is {seed} but the header loads no mismatch section")
    return int(seed)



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
    tested = [search for search in searches if search.tmr or search.tmm]
    if tested:
        raise MeasureError(f"the search at {tested[0].start:.1f} ns has a test pin high, so its flag has no "
                           "expected value")
    found = []
    for w, text in enumerate(stored):
        for search in searches:
            why = judge(table, search, int(flag(text, search.key, search.dhr)), bench.vdd, w)
            if why:
                found.append((w, search, why))
    return found


def flag_errors(bench, table, searches, word):
    return len(wrong_flags(bench, table, searches, word))


def read_decided(table, search, vdd, word=0):
    """(flag, why): a word's flag as the controller takes it at IG + 5 ns,
    for a search whose flag is not known beforehand. The flag is None, and
    why says so, unless the latch has decided by then and FLAG holds that
    decision; an undecided latch leaves the previous flag on FLAG, so a
    defined level alone is no reading."""
    window = search.flag_read - search.compare
    when, sense = measure.decision(table, search, vdd, latch_outputs(word), window)
    if when is None:
        return None, "the latch has not decided"
    read = measure.read_flag(table, search, vdd, f"v(flag{word})")
    if read is None:
        return None, f"the latch decided {sense} {when:.2f} ns after CP but FLAG lies between 20 and 80 % of VDD"
    if read != sense:
        return None, f"the latch decided {sense} {when:.2f} ns after CP but FLAG still reads {read}"
    return read, ""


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
        lines += self.sources()
        return lines + [".end"]

    def sources(self):
        return pin_sources(self.schedule) + code_sources()

    def connect(self):
        for bit in range(3):
            self.spice.sources[f"vt{bit}"] = lambda time, bit=bit: self.code.level(bit, time)

    def stop(self):
        return self.schedule.time

    def start(self):
        (self.folder / f"{self.name}.sp").write_text("\n".join(self.deck()) + "\n")
        self.spice = Spice(self.folder / f"{self.name}.log")
        self.spice.start_up()
        self.connect()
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
        self.spice.advance(time_ns, self.stop())
        raw = self.spice.table([self.probe(node) for node in self.nodes()])
        return {"time": raw["time"], **{node: raw[self.probe(node)] for node in self.nodes()}}

    def finish(self):
        self.code.horizon = math.inf
        return self.run_to(self.schedule.time)


# ------------------------------------------------------------------------------
# Bench with searches added between halts
# ------------------------------------------------------------------------------

def pin_share(times, levels, time_ns):
    """A pin's level at time_ns as a share of its high level, as its PWL
    source gives it: times and levels are its steps, the first at 0 ns, and
    each later step ramps over EDGE_NS."""
    k = bisect.bisect_left(times, time_ns)
    if k <= 1:
        return float(levels[0])
    when, old, new = times[k - 1], levels[k - 2], levels[k - 1]
    if time_ns < when + EDGE_NS:
        return old + (new - old) * (time_ns - when) / EDGE_NS
    return float(new)


@dataclass
class LiveBench(Bench):
    """A bench whose procedure adds searches to the schedule between halts,
    so that each search can follow from the flags of the last. Every pin that
    a search drives comes from an EXTERNAL source reading the schedule, which
    is known up to its end at the last halt. The word lines and data lines
    stay PWL and must not change after the start. limit (ns) bounds the run."""

    limit: float = 2000.0

    def __post_init__(self):
        super().__post_init__()
        self.code = None
        self.steps = {}
        self.fixed = {}
        self.marks = set()
        self.horizon = 0.0

    @staticmethod
    def live(pin):
        return not pin.startswith(("WL", "WD"))

    def sources(self):
        lines = []
        for pin in self.schedule.pins():
            node = pin.lower()
            if self.live(pin):
                lines += [f"V{node} {node}_src 0 dc 0 external", f"R{node} {node}_src {node} {SOURCE_OHMS}"]
            else:
                lines += decks.pwl_source(self.schedule, pin, "{vwl}" if pin.startswith("WL") else "{vdd}")
        return lines

    def connect(self):
        for pin in self.schedule.pins():
            if self.live(pin):
                self.spice.sources[f"v{pin.lower()}"] = lambda time, pin=pin: self.level(pin, time)

    def level(self, pin, time_ns):
        if time_ns > self.horizon:
            raise MeasureError(f"{pin} asked for at {time_ns:.3f} ns, past the schedule's end")
        return self.vdd * pin_share(*self.steps[pin], time_ns)

    def stop(self):
        return self.limit

    def start(self):
        self.fixed = {pin: list(self.schedule.events[pin]) for pin in self.schedule.pins() if not self.live(pin)}
        super().start()
        self.refresh()

    def refresh(self):
        """Take up the searches added since the last halt."""
        for pin, events in self.fixed.items():
            if self.schedule.events[pin] != events:
                raise MeasureError(f"{pin} changed after the start of the run, which only search pins may")
        if self.schedule.time > self.limit:
            raise MeasureError(f"the schedule runs to {self.schedule.time:.1f} ns, past the limit of {self.limit} ns")
        reached = self.spice.vector("time")[-1] / NS if self.spice and self.spice.started else 0.0
        for pin in self.schedule.pins():
            if not self.live(pin):
                continue
            events = self.schedule.events[pin]
            self.steps[pin] = ([when for when, _ in events], [level for _, level in events])
            for when, _ in events[1:]:
                for mark in (when, when + EDGE_NS):
                    if mark in self.marks:
                        continue
                    if mark <= reached:
                        raise MeasureError(f"{pin} changes at {when:.2f} ns, in time already simulated")
                    self.spice.breakpoint(mark)
                    self.marks.add(mark)
        self.horizon = self.schedule.time

    def set_code(self, search, code, horizon):
        raise MeasureError("a live bench takes its code from the schedule's searches")

    def run_to(self, time_ns):
        self.refresh()
        return super().run_to(time_ns)

    def finish(self):
        self.refresh()
        self.horizon = math.inf
        return super().run_to(self.schedule.time)


def at_compare(bench, table, search, node):
    when = measure.compare_instant(table, search, bench.vdd)
    return measure.value_at(table["time"], table[node], when)


def show(name, value):
    print(f"{name} = {value:.6g}")


def show_cost(bench):
    show("iterations", bench.spice.iterations())
    usage = resource.getrusage(resource.RUSAGE_SELF)
    show("cpu_s", usage.ru_utime + usage.ru_stime)
