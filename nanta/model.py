# ------------------------------------------------------------------------------
# model.py  level tables and the real-number model benches
# ------------------------------------------------------------------------------
"""Run from the project root:

    python3 -m nanta.model bench           command bench: level table, then model against transistors
    python3 -m nanta.model tables FOLDER   level tables of the bench runs into rtl/levels
    python3 -m nanta.model sweep           model over every D_HR, distance and code at each corner
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import decks, droop, level_trim, measure, runner
from .measure import MeasureError
from .stimulus import BITS, COMPARE_RISE, KEY_CHANGE, SEARCH_NS, WORD_LINE_FALL, Schedule, check_word, distance, flag

ROOT = decks.ROOT
MODEL = ROOT / "rtl" / "nanta_model.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"
LEVELS = ROOT / "rtl" / "levels"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

DISTANCES = range(17)
DHRS = range(4)
CODES = level_trim.CODES
MID_CODE = runner.MID_CODE
# waits of the droop entries that nanta_model.sv holds
MODEL_WAITS = 4


# ------------------------------------------------------------------------------
# Level table
# ------------------------------------------------------------------------------

@dataclass
class Levels:
    corner: str
    vdd: float
    decision_ns: float
    ml: dict = field(default_factory=dict)
    rl: dict = field(default_factory=dict)
    ml_tmm: dict = field(default_factory=dict)
    rl_tmr: dict = field(default_factory=dict)
    temp_c: float = 27.0
    retention_us: object = None
    droop: dict = field(default_factory=dict)
    share: dict = field(default_factory=dict)

    def rl_at(self, code):
        return {dhr: self.rl[(dhr, code)] for dhr in DHRS}

    @property
    def has_droop(self):
        return self.retention_us is not None


def level_lines(levels):
    lines = [f"corner       {levels.corner}",
             f"vdd          {levels.vdd:.4f}",
             f"temp_c       {levels.temp_c:g}",
             f"decision_ns  {levels.decision_ns:.4f}"]
    lines += [f"ml     {d:2d}    {levels.ml[d]:.6f}" for d in DISTANCES]
    lines += [f"rl     {dhr} {code}   {levels.rl[(dhr, code)]:.6f}" for dhr in DHRS for code in CODES]
    lines += [f"ml_tmm {d:2d}    {levels.ml_tmm[d]:.6f}" for d in DISTANCES]
    lines += [f"rl_tmr {dhr} {code}   {levels.rl_tmr[(dhr, code)]:.6f}" for dhr in DHRS for code in CODES]
    if levels.has_droop:
        lines.append(f"retention_us {levels.retention_us:g}")
        lines += [f"droop  {wait:2g}    {levels.droop[wait]:.6f}" for wait in sorted(levels.droop)]
        lines += [f"share  {wait:2g}    {levels.share[wait]:.6f}" for wait in sorted(levels.share)]
    return lines


def write_levels(path, levels, comments):
    check_levels(levels, path)
    text = [f"# {line}".rstrip() for line in comments] + level_lines(levels)
    Path(path).write_text("\n".join(text) + "\n")


def check_levels(levels, path, droop=None):
    """droop True requires the droop entries, False forbids them, None takes
    either."""
    missing = [f"{name} {d}" for name in ("ml", "ml_tmm") for d in DISTANCES
               if d not in getattr(levels, name)]
    missing += [f"{name} {dhr} {code}" for name in ("rl", "rl_tmr") for dhr in DHRS for code in CODES
                if (dhr, code) not in getattr(levels, name)]
    if missing:
        raise MeasureError(f"{path}: no level for {', '.join(missing[:4])}")
    values = [levels.vdd, levels.decision_ns, levels.temp_c, *levels.ml.values(), *levels.rl.values(),
              *levels.ml_tmm.values(), *levels.rl_tmr.values(), *levels.droop.values(), *levels.share.values()]
    if levels.has_droop:
        values.append(levels.retention_us)
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a level that is not a finite number")
    if levels.vdd <= 0 or not 0 < levels.decision_ns < 5:
        raise MeasureError(f"{path}: vdd {levels.vdd} or decision_ns {levels.decision_ns} out of range")
    if any(levels.ml[d] >= levels.ml[d - 1] for d in DISTANCES if d > 0):
        raise MeasureError(f"{path}: ML does not fall with distance")
    if droop is not None and droop != levels.has_droop:
        raise MeasureError(f"{path}: droop entries {'missing' if droop else 'not expected'}")
    if levels.has_droop:
        check_droop(levels, path)


def check_droop(levels, path):
    waits = sorted(levels.droop)
    if not waits or sorted(levels.share) != waits or waits[0] <= 0:
        raise MeasureError(f"{path}: droop and share entries must pair up at the same positive waits")
    if len(waits) > MODEL_WAITS:
        raise MeasureError(f"{path}: {len(waits)} waits, the model holds {MODEL_WAITS}")
    if not 0 <= levels.retention_us <= waits[-1]:
        raise MeasureError(f"{path}: retention of {levels.retention_us} us outside 0 to {waits[-1]} us")
    if any(value < 0 for value in levels.droop.values()) or not all(0 < v < 2 for v in levels.share.values()):
        raise MeasureError(f"{path}: a negative droop or a share outside 0 to 2")


ENTRIES = {"ml": ("ml", 1), "rl": ("rl", 2), "ml_tmm": ("ml_tmm", 1), "rl_tmr": ("rl_tmr", 2),
           "droop": ("droop", 1), "share": ("share", 1)}
SINGLE = {"corner": str, "vdd": float, "temp_c": float, "decision_ns": float, "retention_us": float}


def entry_key(name, rest):
    if name in ("ml", "ml_tmm"):
        key = int(rest[0])
        if key not in DISTANCES:
            raise ValueError(f"distance {key}")
    elif name in ("rl", "rl_tmr"):
        key = (int(rest[0]), int(rest[1]))
        if key[0] not in DHRS or key[1] not in CODES:
            raise ValueError(f"D_HR {key[0]}, code {key[1]}")
    else:
        key = float(rest[0])
        if not key > 0:
            raise ValueError(f"wait {key} us")
    return key


def read_levels(path, droop=None):
    """The table as the model reads it; anything it would refuse raises.
    droop as in check_levels."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no level table")
    found = {name: {} for name in ENTRIES}
    single = {}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        fields = raw.split()
        if not fields or fields[0].startswith("#"):
            continue
        name, rest = fields[0], fields[1:]
        where = f"{path}:{number}"
        try:
            if name in ENTRIES and len(rest) == ENTRIES[name][1] + 1:
                key, value, slot = entry_key(name, rest), float(rest[-1]), found[name]
            elif name in SINGLE and len(rest) == 1:
                key, value, slot = name, SINGLE[name](rest[0]), single
            else:
                raise ValueError(f"'{raw.strip()}'")
        except ValueError as error:
            raise MeasureError(f"{where}: not a level entry: {error}") from None
        if key in slot:
            raise MeasureError(f"{where}: {name} {key} given twice")
        slot[key] = value
    for name in ("corner", "vdd", "temp_c", "decision_ns"):
        if name not in single:
            raise MeasureError(f"{path}: no {name}")
    levels = Levels(single["corner"], single["vdd"], single["decision_ns"], found["ml"], found["rl"],
                    found["ml_tmm"], found["rl_tmr"], single["temp_c"], single.get("retention_us"),
                    found["droop"], found["share"])
    if not levels.has_droop and (levels.droop or levels.share):
        raise MeasureError(f"{path}: droop entries without retention_us")
    check_levels(levels, path, droop)
    return levels


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def agreement(pairs):
    """Largest |model - transistor| over (model, transistor) pairs, in volts."""
    return measure.worst([abs(model - spice) for model, spice in pairs], max)


def smallest_margin(ml, rl):
    """min over D_HR of ML(D_HR) - RL and RL - ML(D_HR + 1), in volts."""
    return measure.worst(level_trim.line_margins(ml, rl).values(), min)


def wrong_flags(flags, expected):
    """Flags that differ from the expected ones; an unknown flag is wrong."""
    if len(flags) != len(expected):
        raise MeasureError(f"{len(flags)} flags against {len(expected)} expected")
    return sum(1 for got, want in zip(flags, expected) if got is None or got != int(want))


def levels_by_search(samples, searches, word):
    """{distance: ML} and {D_HR: RL} from model samples. A level read twice
    must agree, and the model's own stack count must be the distance."""
    ml, rl = {}, {}
    for sample, search in zip(samples, searches, strict=True):
        d = distance(word, search.key)
        if sample.stacks != d:
            raise MeasureError(f"the model counts {sample.stacks} stacks for a key at distance {d}")
        for table, key, value in ((ml, d, sample.ml), (rl, search.dhr, sample.rl)):
            if key in table and abs(table[key] - value) > 1e-6:
                raise MeasureError(f"the model gives two levels, {table[key]} and {value} V, for one entry")
            table[key] = value
    return ml, rl


# ------------------------------------------------------------------------------
# Case
# ------------------------------------------------------------------------------

def load_model_case():
    """Words and keys of both phases; key D must lie at distance D."""
    case = decks.load_case("model")
    out = {}
    for phase, count in (("levels", len(DISTANCES)), ("reference", 5)):
        try:
            word, keys = case[phase]["word"], case[phase]["keys"]
            check_word(word)
            for key in keys:
                check_word(key, "key")
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"model case, {phase}: {error}") from None
        if len(keys) != count:
            raise MeasureError(f"model case, {phase}: {len(keys)} keys, not {count}")
        wrong = [d for d, key in enumerate(keys) if distance(word, key) != d]
        if wrong:
            raise MeasureError(f"model case, {phase}: keys {wrong} are not at their distance")
        out[phase] = (word, keys)
    if "X" in out["levels"][0] + "".join(out["levels"][1]):
        raise MeasureError("model case: the level phase must use plain bits only")
    return out


def level_plan():
    """(distance, D_HR, code) of the level searches: every D_HR at every
    code, the distance cycling over 0 to 16."""
    pairs = [(dhr, code) for dhr in DHRS for code in CODES]
    return [(index % len(DISTANCES), dhr, code) for index, (dhr, code) in enumerate(pairs)]


def reference_plan():
    return [(d, dhr) for dhr in DHRS for d in (dhr, dhr + 1)]


# (distance, D_HR, test pin) of the reference word's test-stack searches:
# each line's test level at both ends of the D_HR range, one pin at a time
TEST_CHECKS = [(1, 0, "tmr"), (4, 3, "tmr"), (0, 0, "tmm"), (3, 3, "tmm")]


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

@dataclass
class Sample:
    index: int
    word: int
    flag: object
    stacks: int
    ml: float
    rl: float
    offset: float


SAMPLE = re.compile(r"^sample (\d+) word (\d+) flag ([01xz]) stacks (-?\d+) ml (\S+) rl (\S+) offset (\S+)$")
DONE = re.compile(r"^done (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def pin_state(schedule, time):
    def level(pin):
        if pin not in schedule.events:
            return 0
        return [value for when, value in schedule.events[pin] if when <= time][-1]

    def bus(prefix, count=BITS):
        return "".join(str(level(f"{prefix}{bit}")) for bit in reversed(range(count)))

    return " ".join([bus("WL"), bus("WD"), bus("WDB"), bus("SL"), bus("SLB"),
                     "".join(str(level(pin)) for pin in ("RF1", "RF2", "RF3")),
                     "".join(str(level(pin)) for pin in ("T2", "T1", "T0")),
                     "".join(str(level(pin)) for pin in ("TMR", "TMM")),
                     str(level("RS")), str(level("IG")), str(level("CP"))])


def stimulus(schedule, searches, word=0, stuck=()):
    """Stimulus lines for benches/model_tb.sv: the schedule's pin levels at
    every change, a sample of one word late in each search, and the gain
    cells in stuck, (time, word, bit, complement) each, held low from then on."""
    times = sorted({when for steps in schedule.events.values() for when, _ in steps})
    lines = [(when, 0, f"p {when:.4f} {pin_state(schedule, when)}") for when in times]
    lines += [(search.flag_read, 1, f"s {search.flag_read:.4f} {index} {word}")
              for index, search in enumerate(searches)]
    lines += [(when, 2, f"k {when:.4f} {cell_word} {bit} {int(complement)}")
              for when, cell_word, bit, complement in stuck]
    return [text for _, _, text in sorted(lines)]


def parse_output(text, count):
    """Samples from the testbench's output, which must hold exactly count
    samples in order and its closing line; any other line raises."""
    samples, done = [], None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        sample, closing = SAMPLE.match(line), DONE.match(line)
        if sample and done is None:
            index, word, bit, stacks, *values = sample.groups()
            try:
                ml, rl, offset = (float(value) for value in values)
            except ValueError:
                raise MeasureError(f"model output: levels in '{line}' are not numbers") from None
            samples.append(Sample(int(index), int(word), {"0": 0, "1": 1}.get(bit), int(stacks), ml, rl, offset))
        elif closing and done is None:
            done = int(closing.group(1))
        elif FINISH.match(line) and done is not None:
            continue
        else:
            raise MeasureError(f"model output: unexpected line '{line}'")
    if done is None:
        raise MeasureError("model output: no closing line, the testbench did not finish")
    if done != len(samples) or len(samples) != count:
        raise MeasureError(f"model output: {len(samples)} samples, closing line says {done}, {count} expected")
    if [sample.index for sample in samples] != list(range(count)):
        raise MeasureError("model output: samples out of order")
    return samples


def compile_model(folder):
    image = Path(folder) / "model_tb.vvp"
    run_tool(["iverilog", "-g2012", "-Wall", "-o", str(image), str(MODEL), str(TESTBENCH)], folder, "iverilog",
             quiet=True)
    return image


def run_model(folder, image, levels_path, lines, count, vdd, name="model", plusargs=()):
    """Replay stimulus lines on the compiled model; returns its samples."""
    stimulus_path = Path(folder) / f"{name}_stimulus.txt"
    stimulus_path.write_text("\n".join(lines) + "\n")
    args = ["vvp", "-n", str(image), f"+levels={levels_path}", f"+stimulus={stimulus_path}", f"+vdd={vdd}",
            *plusargs]
    text = run_tool(args, folder, "vvp")
    (Path(folder) / f"{name}.log").write_text(text)
    return parse_output(text, count)


def run_tool(args, folder, what, quiet=False):
    try:
        done = subprocess.run(args, cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise MeasureError(f"{what} is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{what} did not finish in 600 s") from None
    if done.returncode != 0 or (quiet and (done.stdout.strip() or done.stderr.strip())):
        message = (done.stderr.strip() or done.stdout.strip() or f"exit status {done.returncode}").splitlines()
        raise MeasureError(f"{what} failed: {message[0]}")
    if done.stderr.strip():
        raise MeasureError(f"{what} printed on stderr: {done.stderr.strip().splitlines()[0]}")
    return done.stdout


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

def decision_time(table, searches, vdd):
    """Largest time from CP rising to the flag's half swing, in ns, over the
    searches whose flag changes."""
    time, node = table["time"], table["v(flag0)"]
    times = {}
    for index, search in enumerate(searches):
        before = measure.logic(measure.value_at(time, node, search.compare * runner.NS), vdd)
        after = measure.read_flag(table, search, vdd, "v(flag0)")
        if after is None:
            raise MeasureError(f"search {index} has no settled flag at IG + 5 ns")
        if after != before:
            when = measure.crossing(time, node, vdd / 2, bool(after), after=search.compare * runner.NS,
                                    before=search.flag_read * runner.NS)
            times[index] = when / runner.NS - search.compare
    if not times:
        raise MeasureError("no level search changes the flag, so no decision time")
    slowest = max(times, key=times.get)
    return measure.worst(times.values(), max), slowest


def line_levels(bench, table, searches, plan):
    """{distance: ML}, averaged over repeats, and {(D_HR, code): RL}."""
    ml_reads = {d: [] for d in DISTANCES}
    rl = {}
    for search, (d, dhr, code) in zip(searches, plan, strict=True):
        ml_reads[d].append(runner.at_compare(bench, table, search, "v(xword0.ml)"))
        rl[(dhr, code)] = runner.at_compare(bench, table, search, "v(xword0.rl)")
    missing = [d for d, reads in ml_reads.items() if not reads]
    if missing:
        raise MeasureError(f"no level search at distance {missing}")
    return {d: sum(reads) / len(reads) for d, reads in ml_reads.items()}, rl


def level_table(bench, table, searches, plan, corner, tested=None):
    """Levels of the plain searches; tested, the same plan searched with
    both test pins high, gives the test-stack levels."""
    ml, rl = line_levels(bench, table, searches, plan)
    decision, slowest = decision_time(table, searches, bench.vdd)
    d, dhr, code = plan[slowest]
    print(f"slowest flag: {decision:.3f} ns, level search {slowest} (distance {d}, D_HR {dhr}, code {code})")
    levels = Levels(corner, bench.vdd, decision, ml, rl)
    if tested is not None:
        levels.ml_tmm, levels.rl_tmr = line_levels(bench, table, tested, plan)
    return levels


def undecided(bench, table, searches):
    """Searches with a test pin high whose latch has not decided, or whose
    FLAG does not hold the decision, at IG + 5 ns."""
    count = 0
    for search in searches:
        read, why = runner.read_decided(table, search, bench.vdd)
        if read is None:
            print(f"undecided: search at {search.start:.1f} ns, D_HR {search.dhr}, code {search.code}, "
                  f"TMR {int(search.tmr)}, TMM {int(search.tmm)}: {why}")
            count += 1
    return count


def trimmed_code(levels):
    readings = {code: level_trim.balance(levels.ml, levels.rl_at(code)) for code in CODES}
    return level_trim.best_code(readings)


def model_bench():
    folder, header, netlist, vdd = runner.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not re.fullmatch(r"\w+", corner):
        raise MeasureError("SIGNOFF_CORNER is not set")
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set to a temperature") from None
    case = load_model_case()
    word, keys = case["levels"]
    reference_word, reference_keys = case["reference"]

    # one transient: level searches plain and with both test pins high, then
    # the reference word and its searches
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    schedule.write({0: word})
    plan = level_plan()
    searches = [schedule.search(keys[d], dhr, code) for d, dhr, code in plan]
    tested = [schedule.search(keys[d], dhr, code, tmr=True, tmm=True) for d, dhr, code in plan]
    schedule.write({0: reference_word})
    checks = [schedule.search(reference_keys[d], dhr, MID_CODE) for d, dhr in reference_plan()]
    test_checks = [schedule.search(reference_keys[d], dhr, MID_CODE, **{pin: True}) for d, dhr, pin in TEST_CHECKS]
    expected = [int(flag(reference_word, search.key, search.dhr)) for search in checks]

    bench = runner.Bench("model", folder, header, netlist, vdd, 1, schedule, flags=True)
    bench.start()

    # trim code of every level search, placed once the transient runs as
    # the trim procedure places it
    level_searches = searches + tested
    bench.code.horizon = searches[0].start + KEY_CHANGE
    bench.run_to(searches[0].start)
    for index, (search, code) in enumerate(zip(level_searches, [code for _, _, code in plan] * 2)):
        later = level_searches[index + 1] if index + 1 < len(level_searches) else checks[0]
        bench.set_code(search, code, later.start + KEY_CHANGE)
    table = bench.run_to(tested[-1].compare_fall)
    levels = level_table(bench, table, searches, plan, corner, tested)
    levels.temp_c = temp_c
    levels_path = folder / "levels.txt"
    write_levels(levels_path, levels, [f"Level table at {corner}, from the model bench's level searches"])

    code = trimmed_code(levels)
    bench.set_code(checks[0], code, math.inf)
    table = bench.finish()
    ml_spice = [runner.at_compare(bench, table, search, "v(xword0.ml)") for search in checks + test_checks]
    rl_spice = [runner.at_compare(bench, table, search, "v(xword0.rl)") for search in checks + test_checks]
    # every search of the run, level searches too, must decide in time; with
    # a test pin high the flag has no expected value, so only the decision counts
    errors_spice = (runner.flag_errors(bench, table, searches, word)
                    + runner.flag_errors(bench, table, checks, reference_word)
                    + undecided(bench, table, tested + test_checks))

    # the model: the reference write and searches at the trimmed code, then
    # again at code 4, then the test searches at the trimmed code. Its table
    # holds no droop, and the bench reads every word just after its write.
    replay = Schedule(word_lines=1)
    replay.idle(1.0)
    replay.write({0: reference_word})
    trimmed = [replay.search(search.key, search.dhr, code) for search in checks]
    centred = [replay.search(search.key, search.dhr, MID_CODE) for search in checks]
    test_replay = [replay.search(search.key, search.dhr, code, tmr=search.tmr, tmm=search.tmm)
                   for search in test_checks]
    image = compile_model(folder)
    samples = run_model(folder, image, levels_path, stimulus(replay, trimmed + centred + test_replay),
                        2 * len(checks) + len(test_checks), vdd, plusargs=("+no_droop",))
    at_code, at_centre = samples[:len(checks)], samples[len(checks):2 * len(checks)]
    at_test = samples[2 * len(checks):]

    ml_model, rl_model = levels_by_search(at_code, trimmed, reference_word)
    _, rl_centre = levels_by_search(at_centre, centred, reference_word)
    for search, sample, ml, rl in zip(trimmed + test_replay, at_code + at_test, ml_spice, rl_spice):
        pins = f", TMR {int(search.tmr)}, TMM {int(search.tmm)}" if search.tmr or search.tmm else ""
        print(f"reference search, distance {distance(reference_word, search.key)}, D_HR {search.dhr}{pins}: "
              f"ML {sample.ml:.4f} V model, {ml:.4f} V transistors; "
              f"RL {sample.rl:.4f} V model, {rl:.4f} V transistors")
    count = len(checks)
    error_ml = agreement(zip([sample.ml for sample in at_code], ml_spice[:count]))
    error_rl = agreement(zip([sample.rl for sample in at_code], rl_spice[:count]))
    error_test = test_agreement(test_replay, at_test, ml_spice[count:], rl_spice[count:])

    runner.show("error_mv", 1000 * max(error_ml, error_rl))
    runner.show("error_ml_mv", 1000 * error_ml)
    runner.show("error_rl_mv", 1000 * error_rl)
    runner.show("error_test_mv", 1000 * error_test)
    runner.show("code", code)
    runner.show("margin_mv", 1000 * smallest_margin(ml_model, rl_model))
    runner.show("margin_untrimmed_mv", 1000 * smallest_margin(ml_model, rl_centre))
    runner.show("flag_errors_model", wrong_flags([sample.flag for sample in at_code], expected))
    runner.show("flag_errors", errors_spice)
    runner.show("decision_ns", levels.decision_ns)
    runner.show("iterations", bench.spice.iterations())
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    runner.show("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)


def test_agreement(searches, samples, ml_spice, rl_spice):
    """Largest |model - transistor| of the line whose test stack is on: RL
    with TMR high, ML with TMM high."""
    pairs = []
    for search, sample, ml, rl in zip(searches, samples, ml_spice, rl_spice, strict=True):
        if search.tmr == search.tmm:
            raise MeasureError("a test-stack check needs exactly one test pin high")
        pairs.append((sample.rl, rl) if search.tmr else (sample.ml, ml))
    return agreement(pairs)


# ------------------------------------------------------------------------------
# Level tables into rtl/levels
# ------------------------------------------------------------------------------

def run_levels(folder, corner):
    return Path(folder) / corner / "spec" / "model" / corner / "levels.txt"


def copy_tables(folder, corners=CORNERS, target=LEVELS):
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        levels = read_levels(run_levels(folder, corner), droop=False)
        if levels.corner != corner:
            raise MeasureError(f"the {corner} run holds a table for corner {levels.corner}")
        source = droop.retention_folder(folder, corner)
        droop.add_droop(levels, source)
        rule = "-" * 78
        write_levels(target / f"{corner}.txt", levels,
                     [rule, f"{corner}.txt  model level table at the {corner} corner", rule,
                      f"Generated by `make model-levels` from the model bench and the retention bench at",
                      f"{corner} ({levels.temp_c:g} C) on the extracted word slice; do not edit.",
                      "Volts at the compare instant; decision_ns runs from CP rising to the flag's half swing.",
                      "ml and rl: plain searches. ml_tmm and rl_tmr: the same searches with TMM and TMR",
                      "both high, each taken for its own line.",
                      "droop: largest stored-one fall at each wait of the retention bench (us, V).",
                      "share: stack share at that wait against the first, the retention run's ML read at",
                      "an effective distance in this table. retention_us: longest wait with every flag right."])
        print(f"{target / f'{corner}.txt'}: from {run_levels(folder, corner)} and {source}")


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

@dataclass
class SweepResult:
    corner: str
    levels: Levels
    ml: dict
    rl: dict
    margins: dict
    errors: dict
    code: int
    aged: dict = field(default_factory=dict)


# ages at which the sweep searches a word after its write, in us
SWEEP_AGES = (0.0, 5.0, 50.0)


def search_margins(samples, searches, word):
    """Smallest margin over searches from each search's own levels: ML - RL
    where the flag should be high, RL - ML where it should be low."""
    return measure.worst([(sample.ml - sample.rl) if flag(word, search.key, search.dhr) else (sample.rl - sample.ml)
                          for sample, search in zip(samples, searches, strict=True)], min)


def aged_margins(work, image, corner, path, levels, code):
    """{age_us: (smallest margin, wrong flags)} of the reference pairs at
    code, each group ending with CP age_us after the write."""
    word, keys = load_model_case()["levels"]
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    written = schedule.write({0: word}).start + WORD_LINE_FALL
    plan = reference_plan()
    groups = {}
    for age in SWEEP_AGES:
        last_start = written + 1000 * age - COMPARE_RISE - (len(plan) - 1) * SEARCH_NS
        schedule.idle(max(last_start - schedule.time, 0.0))
        groups[age] = [schedule.search(keys[d], dhr, code) for d, dhr in plan]
    searches = [search for group in groups.values() for search in group]
    samples = run_model(work, image, path, stimulus(schedule, searches), len(searches), levels.vdd,
                        name=f"aged_{corner}")
    out, start = {}, 0
    for age, group in groups.items():
        chosen = samples[start:start + len(group)]
        start += len(group)
        out[age] = (search_margins(chosen, group, word),
                    wrong_flags([sample.flag for sample in chosen], [flag(word, s.key, s.dhr) for s in group]))
    return out


def sweep_corner(work, image, corner, tables=LEVELS):
    path = Path(tables) / f"{corner}.txt"
    levels = read_levels(path, droop=True)
    word, keys = load_model_case()["levels"]
    schedule = Schedule(word_lines=1)
    schedule.idle(1.0)
    schedule.write({0: word})
    searches = [schedule.search(keys[d], dhr, code) for code in CODES for dhr in DHRS for d in DISTANCES]
    # the levels as the table holds them, with no droop over the sweep's 5.4 us
    samples = run_model(work, image, path, stimulus(schedule, searches), len(searches), levels.vdd,
                        name=f"sweep_{corner}", plusargs=("+no_droop",))
    ml, rl, margins, errors = {}, {}, {}, {}
    for code in CODES:
        chosen = [k for k, search in enumerate(searches) if search.code == code]
        ml, rl[code] = levels_by_search([samples[k] for k in chosen], [searches[k] for k in chosen], word)
        margins[code] = smallest_margin(ml, rl[code])
        errors[code] = wrong_flags([samples[k].flag for k in chosen],
                                   [flag(word, searches[k].key, searches[k].dhr) for k in chosen])
    code = level_trim.best_code({c: level_trim.balance(ml, rl[c]) for c in CODES})
    aged = aged_margins(work, image, corner, path, levels, code)
    return SweepResult(corner, levels, ml, rl, margins, errors, code, aged)


def test_shift_errors(levels, code):
    """Largest |shift - half step| in volts over D_HR at code, for the RL's
    test stack (RL - RL with TMR) and the ML's (ML(D_HR) - ML with TMM)."""
    rl, ml = [], []
    for dhr in DHRS:
        half = (levels.ml[dhr] - levels.ml[dhr + 1]) / 2
        rl.append(abs(levels.rl[(dhr, code)] - levels.rl_tmr[(dhr, code)] - half))
        ml.append(abs(levels.ml[dhr] - levels.ml_tmm[dhr] - half))
    return measure.worst(rl, max), measure.worst(ml, max)


def sweep_document(results, sources):
    per_corner = len(DHRS) * len(DISTANCES)
    title = "1. Model sweep"
    rule = ".. " + "-" * 76
    lines = [rule, ".. model_sweep.rst  model over every D_HR, distance and code, generated", rule, "",
             f"This file is generated by ``make model-sweep`` from {', '.join(sources)}, the level",
             "tables that ``make model-levels`` took from the model bench and the retention bench at",
             "each corner on the extracted word slice. Do not edit it.", "",
             title, "=" * len(title), "",
             "The real-number model (rtl/nanta_model.sv) was run in Icarus with the level table of each "
             f"corner, searching the plain test word at distances 0 to 16 for every D_HR from 0 to 3 at "
             f"every trim code, {per_corner} searches a code, with no latch offset. The margin is the "
             "smallest of ML(D_HR) - RL and RL - ML(D_HR + 1) over every D_HR, from the model's own levels, "
             "and a flag is wrong when it differs from distance <= D_HR.", ""]

    heading = "1.1 Trimmed code"
    lines += [heading, "-" * len(heading), "",
              "The trimmed code is the one that the trim procedure's rule picks from these levels. "
              "The following table gives it for each corner with the margins, the wrong flags and the "
              "decision time that the model takes from its table.", ""]
    rows = [("Corner", "Code", "Margin (mV)", "At code 4 (mV)", "Wrong flags", "Decision (ns)")]
    for result in results:
        rows.append((result.corner, str(result.code), f"{1000 * result.margins[result.code]:.1f}",
                     f"{1000 * result.margins[MID_CODE]:.1f}", str(result.errors[result.code]),
                     f"{result.levels.decision_ns:.3f}"))
    lines += simple_table(rows) + [""]

    heading = "1.2 Margin against code"
    lines += [heading, "-" * len(heading), "",
              f"The following table gives the margin in mV at every code, with the wrong flags out of "
              f"{per_corner} in parentheses. A negative margin means that some flag is wrong.", ""]
    rows = [("Code", *[result.corner for result in results])]
    for code in CODES:
        rows.append((str(code), *[f"{1000 * r.margins[code]:.1f} ({r.errors[code]})" for r in results]))
    lines += simple_table(rows) + [""]

    heading = "1.3 Droop and retention"
    lines += [heading, "-" * len(heading), "",
              "Every conducting stack takes its gate from a gain cell written to one by the word's own WL, so "
              "all of them droop together. The model reads every level L at the effective distance "
              "share(t) x(L), where x(L) is the distance at which the fresh ML table gives L, so "
              "L(t) = ML(share(t) x(L)). The share and the stored-one droop are piecewise linear in the "
              "time t since the last write, through 1 and 0 at the write and the table's entries at the "
              "retention bench's waits, and a word whose last write lies beyond the retention reads X. "
              "The droop is the retention bench's largest stored-one fall (data lines at the complement of "
              "the word, the worst case) and the retention is its longest wait with every flag right, each "
              "at the corner's own temperature. The share is 1 up to the retention bench's first wait and "
              "then follows that run's own ML levels, read at an effective distance in the fresh table, "
              "against its searches at the first wait. That run has no search just after its write, and "
              "the level table's word, with other masks, moves the lines by more than the droop does "
              "before the first wait, so the droop before 5 us does not move the model's levels. "
              "The following table gives these entries with the model's smallest "
              "margin at the trimmed code over D_HR 0 to 3, the last CP of each group at "
              f"{', '.join(f'{age:g}' for age in SWEEP_AGES[1:])} us after the write and, as fresh, within "
              "0.1 us of it.", ""]
    rows = [("Corner", "Temp (C)", "Retention (us)", "Droop 5/50 us (mV)", "Share 5/50 us",
             *[f"Margin {f'{age:g} us' if age else 'fresh'} (mV)" for age in SWEEP_AGES])]
    for r in results:
        waits = sorted(r.levels.droop)
        rows.append((r.corner, f"{r.levels.temp_c:g}", f"{r.levels.retention_us:g}",
                     "/".join(f"{1000 * r.levels.droop[w]:.1f}" for w in waits),
                     "/".join(f"{r.levels.share[w]:.3f}" for w in waits),
                     *[f"{1000 * r.aged[age][0]:.1f} ({r.aged[age][1]})" for age in SWEEP_AGES]))
    lines += simple_table(rows) + ["", "Wrong flags are given in parentheses.", ""]

    heading = "1.4 Test stacks"
    lines += [heading, "-" * len(heading), "",
              "The table's rl_tmr and ml_tmm entries come from the model bench's level searches repeated "
              "with TMR and TMM both high, each taken for its own line. The model takes RL from rl_tmr while "
              "TMR is high and ML from ml_tmm while TMM is high, and gives X with both high. The following "
              "table gives, at the trimmed code, the largest difference over D_HR 0 to 3 between each test "
              "stack's shift and half the step at D_HR, ML(D_HR) - ML(D_HR + 1). Each test level here "
              "carries the other pin's held-off channel on its line, and the table's ML is averaged over "
              "RF codes, so these read above the trim bench's test-stack figure, which takes one pin at a "
              "time and both levels of a pair at one RF code.", ""]
    rows = [("Corner", "Code", "RL test stack (mV)", "ML test stack (mV)")]
    for r in results:
        rl_error, ml_error = test_shift_errors(r.levels, r.code)
        rows.append((r.corner, str(r.code), f"{1000 * rl_error:.2f}", f"{1000 * ml_error:.2f}"))
    lines += simple_table(rows) + [""]

    heading = "1.5 Levels"
    lines += [heading, "-" * len(heading), "",
              "The figure below shows the ML level against distance and the RL level of each D_HR at the "
              "trimmed code, for each corner.", "",
              ".. figure:: model_levels.png", "",
              "   ML against distance (dots) and RL at the trimmed code (dashed), from the model.", ""]
    return lines


def simple_table(rows):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [rule, body[0], rule, *body[1:], rule]


def sweep_plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(results), figsize=(2.2 * len(results), 2.8), sharey=True)
    axes = list(axes) if len(results) > 1 else [axes]
    for axis, result in zip(axes, results):
        distances = list(DISTANCES)
        axis.plot(distances, [result.ml[d] for d in distances], "o-", color="black", markersize=2.5, linewidth=0.8)
        for dhr in DHRS:
            level = result.rl[result.code][dhr]
            axis.axhline(level, linestyle="--", linewidth=0.8, color=f"C{dhr}", label=f"D_HR {dhr}")
        axis.set_title(f"{result.corner}, code {result.code}", fontsize=8)
        axis.set_xlabel("distance", fontsize=7)
        axis.tick_params(labelsize=6)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("level at compare (V)", fontsize=7)
    axes[-1].legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def sweep(work, corners=CORNERS, tables=LEVELS, doc=ROOT / "doc"):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = compile_model(work)
    results = [sweep_corner(work, image, corner, tables) for corner in corners]
    sources = [str((Path(tables) / f"{corner}.txt").relative_to(ROOT)) if Path(tables).is_relative_to(ROOT)
               else str(Path(tables) / f"{corner}.txt") for corner in corners]
    Path(doc, "model_sweep.rst").write_text("\n".join(sweep_document(results, sources)) + "\n")
    sweep_plot(results, Path(doc, "model_levels.png"))
    for result in results:
        print(f"{result.corner}: code {result.code}, margin {1000 * result.margins[result.code]:.1f} mV, "
              f"wrong flags {result.errors[result.code]}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nanta.model")
    parser.add_argument("command", choices=["bench", "tables", "sweep"])
    parser.add_argument("folder", nargs="?")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--work", default=str(ROOT / "build" / "model_sweep"))
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            model_bench()
        elif args.command == "tables":
            if args.folder is None:
                raise MeasureError("tables needs the folder of the bench runs")
            copy_tables(args.folder, args.corners)
        else:
            sweep(args.work, args.corners)
    except (MeasureError, ValueError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
