# ------------------------------------------------------------------------------
# droop.py  droop entries of a level table from a retention run
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

from . import decks, measure
from .measure import MeasureError
from .stimulus import distance

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def retention_folder(runs, corner):
    return Path(runs) / f"retention-{corner}" / "spec" / "retention" / corner


def read_figures(path):
    """{name: value} of the 'name = value' lines that a post script printed;
    a figure printed twice or not a number raises."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no figures")
    figures = {}
    for line in path.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} is {text!r}, not a number") from None
        if name in figures or not math.isfinite(value):
            raise MeasureError(f"{path}: {name} printed twice or not finite")
        figures[name] = value
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise MeasureError(f"{where}: no figure {name}")
    return figures[name]


def retention(figures, waits, where):
    """Longest wait up to which every search of the retention bench flagged
    right, in us; 0 when the first wait already has a wrong flag."""
    held = 0
    for wait in sorted(waits):
        if figure(figures, f"errors_{wait}us", where) != 0:
            break
        held = wait
    return held


def distance_of(ml, level):
    """Fractional distance at which the ML table gives a level, linear
    between distances and along the end segments; the model's inverse."""
    top = max(ml)
    k = 0
    while k < top - 1 and level < ml[k + 1]:
        k += 1
    return k + (ml[k] - level) / (ml[k] - ml[k + 1])


def effective_distance(ml, reads):
    """Sum of the effective distances in the ML table of (distance, ML)
    reads, over those with a conducting stack."""
    counted = [level for d, level in reads if d > 0]
    if not counted:
        raise MeasureError("no read with a conducting stack")
    return sum(distance_of(ml, level) for level in counted)


def shares(ml, reads):
    """{wait: share} against the first wait's searches: the effective
    distance of each wait's reads over the first wait's, the same searches
    of one run. A share below 1 means weaker stacks."""
    waits = sorted(reads)
    keys = [[d for d, _ in reads[wait]] for wait in waits]
    if any(key != keys[0] for key in keys):
        raise MeasureError("the waits of the retention run searched different distances")
    first = effective_distance(ml, reads[waits[0]])
    return {wait: effective_distance(ml, reads[wait]) / first for wait in waits}


def ml_reads(folder, vdd):
    """{wait_us: [(distance, ML at compare)]} of a retention run."""
    case = decks.load_case("retention")
    _, _, groups = decks.retention_schedule(case)
    names = ["v(cpi)", "v(xword0.ml)"]
    table = measure.read_table(Path(folder) / "retention.dat", names)
    reads = {}
    for wait_us, searches in groups:
        reads[wait_us] = []
        for search in searches:
            when = measure.compare_instant(table, search, vdd)
            level = measure.value_at(table["time"], table["v(xword0.ml)"], when)
            reads[wait_us].append((distance(case["word"], search.key), level))
    return reads


def add_droop(levels, folder):
    """retention_us, droop and share of a level table, from the retention run
    of the same corner in folder. The run has no search just after its write,
    and the level table's word differs in its masks, which moves the lines by
    more than the droop does before the first wait (10 mV common to both
    lines at tt), so the share is 1 at the first wait and follows the run's
    own levels from there."""
    folder = Path(folder)
    figures = read_figures(folder / "post.log")
    waits = decks.load_case("retention")["waits_us"]
    levels.retention_us = float(retention(figures, waits, folder))
    reads = ml_reads(folder, levels.vdd)
    levels.droop = {float(wait): figure(figures, f"droop_{wait}us_mv", folder) / 1000 for wait in waits}
    levels.share = {float(wait): value for wait, value in shares(levels.ml, reads).items()}
    return levels
