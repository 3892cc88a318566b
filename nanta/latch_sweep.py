# ------------------------------------------------------------------------------
# latch_sweep.py  offset table of make latch-sweep's runs
# ------------------------------------------------------------------------------
"""Run as `python3 -m nanta.latch_sweep FOLDER` on make latch-sweep's runs,
one folder a corner under FOLDER."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError
from .record import read_figures

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SAMPLES = 30

# the sweep's common modes at each corner, lowest first
DECISIONS = ("V(4) and RL of D_HR 3", "ML(2) and RL of D_HR 2", "ML(1) and RL of D_HR 0",
             "ML(0) and RL of D_HR 0")

RUN = re.compile(r"^(?P<corner>[a-z]+)_cm_(?P<cm>[0-9.]+)_sample_(?P<sample>\d+)$")


def read_offset(log):
    if not log.is_file():
        raise MeasureError(f"{log}: no post log")
    try:
        values = read_figures(log)
    except ValueError as error:
        raise MeasureError(f"{log}: a figure that is not a number ({error})") from None
    if "offset_mv" not in values or not np.isfinite(values["offset_mv"]):
        raise MeasureError(f"{log}: no finite offset_mv")
    return values["offset_mv"]


def corner_offsets(folder, corner):
    """{common mode: [offset mV of each sample]} of one corner's runs."""
    runs = Path(folder) / corner / "spec" / "latch_sweep"
    if not runs.is_dir():
        raise MeasureError(f"{runs}: no sweep runs")
    offsets = {}
    for run in sorted(runs.iterdir()):
        match = RUN.match(run.name)
        if not match or match.group("corner") != corner:
            raise MeasureError(f"{run}: not a run of the {corner} sweep")
        offsets.setdefault(float(match.group("cm")), []).append(read_offset(run / "post.log"))
    if not offsets:
        raise MeasureError(f"{runs}: no sweep runs")
    return offsets


def table(folder, corners=CORNERS, samples=SAMPLES):
    lines = ["corner  common mode (V)  decision                  sigma (mV)  largest (mV)  mean (mV)"]
    for corner in corners:
        offsets = corner_offsets(folder, corner)
        if len(offsets) != len(DECISIONS):
            raise MeasureError(f"{corner}: {len(offsets)} common modes, not {len(DECISIONS)}")
        for (cm, values), decision in zip(sorted(offsets.items()), DECISIONS):
            if len(values) != samples:
                raise MeasureError(f"{corner} at {cm} V: {len(values)} samples, not {samples}")
            values = np.array(values)
            largest = values[np.argmax(np.abs(values))]
            lines.append(f"{corner:6s}  {cm:15.3f}  {decision:24s}  {np.std(values, ddof=1):10.2f}"
                         f"  {largest:12.1f}  {np.mean(values):9.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nanta.latch_sweep")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        print("\n".join(table(args.folder)))
    except MeasureError as error:
        print(f"latch sweep table failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
