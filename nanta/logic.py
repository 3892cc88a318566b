# ------------------------------------------------------------------------------
# logic.py  Icarus benches of the control logic
# ------------------------------------------------------------------------------
"""Run as `python3 -m nanta.logic` from the project root, in $SIGNOFF_DIR or
with --dir. Prints each figure as `name = value`."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the main bench runs once with each table; ss holds the slowest flags
TABLES = ("tt", "ss")
SEED   = 1


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    top: str
    sources: tuple
    summary: tuple
    # lowest counts that a complete run prints, from the first good run less
    # about 5 %, so a bench cut short or left without stimulus fails
    floors: dict
    # summary figure that must equal the count of failure lines
    failure_count: str


BENCHES = (
    Bench(
        name="logic",
        top="logic_tb",
        sources=("benches/logic_tb.sv", "rtl/nanta_ctrl.sv", "rtl/nanta_model.sv"),
        summary=("seed", "cycles", "searches", "results", "flags_at_dhr", "flags_at_dhr_plus_one",
                 "writes", "pulses", "checks", "failures"),
        floors={"checks": 72000, "results": 1750, "flags_at_dhr": 950,
                "flags_at_dhr_plus_one": 1300, "pulses": 860},
        failure_count="failures",
    ),
    Bench(
        name="logic_reset",
        top="logic_reset_tb",
        sources=("benches/logic_reset_tb.sv", "rtl/nanta_ctrl.sv"),
        summary=("reset_failures", "reset_checks", "unknown_outputs"),
        floors={"reset_checks": 7400},
        failure_count="reset_failures",
    ),
)

SUMMARY_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
FAILURE_LINE = re.compile(r"^failure at ")
UNKNOWN_LINE = re.compile(r"^unknown at ")


# ------------------------------------------------------------------------------
# Output reader
# ------------------------------------------------------------------------------

def read_summary(text, bench):
    """Figures of one bench run from its printed output. Every summary name
    must appear exactly once as a whole number, the counts must reach their
    floors, and the failure lines must add up to the failure count."""
    figures = {}
    failure_lines = 0
    for line in text.splitlines():
        if FAILURE_LINE.match(line):
            failure_lines += 1
            continue
        if line.startswith(("FATAL", "ERROR", "VVP error")):
            raise LogicError(f"{bench.name}: {line.strip()}")
        match = SUMMARY_LINE.match(line)
        if not match or match.group(1) not in bench.summary:
            continue
        name, value = match.groups()
        if name in figures:
            raise LogicError(f"{bench.name}: {name} printed twice")
        if not re.fullmatch(r"-?\d+", value):
            raise LogicError(f"{bench.name}: {name} is {value!r}, not a whole number")
        figures[name] = int(value)

    missing = [name for name in bench.summary if name not in figures]
    if missing:
        raise LogicError(f"{bench.name}: no {', '.join(missing)} in the output")
    for name, value in figures.items():
        if value < 0 and name != "seed":
            raise LogicError(f"{bench.name}: {name} is {value}, below zero")
    for name, floor in bench.floors.items():
        if figures[name] < floor:
            raise LogicError(f"{bench.name}: {name} is {figures[name]}, under its floor of {floor}")
    if figures[bench.failure_count] != failure_lines:
        raise LogicError(f"{bench.name}: {bench.failure_count} is {figures[bench.failure_count]} "
                         f"but {failure_lines} failure lines were printed")
    return figures


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

def table_supply(path):
    """The supply of a level table, from its `vdd` line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicError(f"level table {path}: {error.strerror}") from None
    found = re.findall(r"^vdd\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"level table {path}: {len(found)} vdd lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise LogicError(f"level table {path}: vdd {found[0]!r} is not a number") from None
    if not 0.5 < value < 2.0:
        raise LogicError(f"level table {path}: vdd {value} V is not a core supply")
    return value


def run_bench(bench, folder, root=ROOT, seed=SEED, table="tt"):
    levels = root / "rtl" / "levels" / f"{table}.txt"
    image = folder / f"{bench.name}.vvp"
    sources = [str(root / source) for source in bench.sources]
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{bench.name}: {source} does not exist")

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", bench.top, "-o", str(image), *sources],
        cwd=folder, capture_output=True, text=True)
    (folder / f"{bench.name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise LogicError(f"{bench.name}: iverilog exited with {compiled.returncode}")

    simulated = subprocess.run(
        ["vvp", "-n", str(image), f"+levels={levels}", f"+vdd={table_supply(levels)}", f"+seed={seed}"],
        cwd=folder, capture_output=True, text=True)
    (folder / f"{bench.name}_{table}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        sys.stderr.write(simulated.stdout[-4000:] + simulated.stderr)
        raise LogicError(f"{bench.name}: vvp exited with {simulated.returncode}")
    return simulated.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nanta.logic")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("nanta.logic: SIGNOFF_DIR is not set and no --dir given", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    main_bench, reset_bench = BENCHES
    runs = {}
    try:
        for table in TABLES:
            text = run_bench(main_bench, folder, seed=args.seed, table=table)
            for line in text.splitlines():
                if FAILURE_LINE.match(line):
                    print(f"{main_bench.name} {table}: {line}")
            runs[table] = read_summary(text, main_bench)
        text = run_bench(reset_bench, folder, seed=args.seed)
        for line in text.splitlines():
            if FAILURE_LINE.match(line) or UNKNOWN_LINE.match(line):
                print(f"{reset_bench.name}: {line}")
        reset = read_summary(text, reset_bench)
    except (LogicError, OSError) as error:
        print(f"nanta.logic: {error}", file=sys.stderr)
        return 1

    # A wrong reset value is a failure of the logic bench, while an unknown
    # output has its own row.
    print(f"seed = {runs[TABLES[0]]['seed']}")
    for table, figures in runs.items():
        for name in ("cycles", "searches", "results", "writes", "pulses", "checks"):
            print(f"{name}_{table} = {figures[name]}")
        print(f"bench_failures_{table} = {figures['failures']}")
    print(f"reset_checks = {reset['reset_checks']}")
    print(f"reset_failures = {reset['reset_failures']}")
    print(f"failures = {sum(figures['failures'] for figures in runs.values()) + reset['reset_failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
