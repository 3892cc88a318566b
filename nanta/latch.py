# ------------------------------------------------------------------------------
# latch.py  offsets and decision time of the latch benches
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError
from .post import supply_voltage

NS = 1e-9

CYCLES     = 30
CYCLE_NS   = 10.0
COMPARE_NS = 5.0
FLAG_NS    = 9.4
RESOLVE_V  = 0.020
RAIL       = 0.1

CLK = "v(clk)"

# latch instance and the figure that its offset is printed as
LATCHES = {"worst": "offset_mv", "low": "offset_low_mv", "high": "offset_high_mv"}
SWEEP = {"sweep": "offset_mv"}


def nodes(latch, drives=False):
    """Saved nodes of one latch; with drives, the buffer outputs that the
    StrongARM outputs drive as well."""
    names = {"inp": f"v(inp_{latch})", "inn": f"v(inn_{latch})", "flag": f"v(flag_{latch})",
             "outn": f"v(x{latch}.outn)", "outp": f"v(x{latch}.outp)"}
    if drives:
        names.update({"set": f"v(x{latch}.set)", "reset": f"v(x{latch}.reset)"})
    return names


def columns(latches, drives=False):
    return [CLK] + [node for latch in latches for node in nodes(latch, drives).values()]


# ------------------------------------------------------------------------------
# Cycle by cycle
# ------------------------------------------------------------------------------

def compare_instants(table, vdd, cycles=CYCLES):
    """CLK crossing mid-supply on its rising edge, one per cycle."""
    instants = []
    for cycle in range(cycles):
        start = cycle * CYCLE_NS
        instants.append(measure.crossing(table["time"], table[CLK], vdd / 2, True,
                                         after=(start + COMPARE_NS - 0.5) * NS,
                                         before=(start + COMPARE_NS + 2.0) * NS))
    return instants


def inputs_at(table, latch, instants):
    """INP - INN of one latch at each compare instant, in volts."""
    time, node = table["time"], nodes(latch)
    return [measure.value_at(time, table[node["inp"]], at) - measure.value_at(time, table[node["inn"]], at)
            for at in instants]


def decisions(table, latch, vdd, cycles=CYCLES):
    """FLAG late in each cycle, before CLK falls, as 0 or 1."""
    flag = table[nodes(latch)["flag"]]
    return [measure.logic(measure.value_at(table["time"], flag, (cycle * CYCLE_NS + FLAG_NS) * NS), vdd)
            for cycle in range(cycles)]


def decision_time(table, latch, vdd, at, cycle):
    """Compare instant to the first sample at which one StrongARM output is
    within RAIL * VDD of ground and the other within RAIL * VDD of VDD, in
    ns. This is the slice bench's definition of a decision."""
    time, node = table["time"], nodes(latch)
    window = (time >= at) & (time <= (cycle * CYCLE_NS + FLAG_NS) * NS)
    outn, outp = table[node["outn"]][window], table[node["outp"]][window]
    low, high = RAIL * vdd, (1 - RAIL) * vdd
    done = np.nonzero(((outn <= low) & (outp >= high)) | ((outp <= low) & (outn >= high)))[0]
    if done.size == 0:
        raise MeasureError(f"{latch}, cycle {cycle}: the StrongARM outputs never reach opposite rails")
    return (time[window][done[0]] - at) / NS


def losing_peaks(table, latch, vdd, instants):
    """Highest level of the losing side's buffer output in every cycle, from
    the compare instant until the flag is read."""
    node = nodes(latch, drives=True)
    return [measure.losing_drive(table, at, (cycle * CYCLE_NS + FLAG_NS) * NS, vdd,
                                 [node["outn"], node["outp"]], [node["set"], node["reset"]])
            for cycle, at in enumerate(instants)]


def resolve_times(table, latch, vdd, instants, inputs):
    """Decision time of every cycle whose input is at least RESOLVE_V either
    way. Cycles nearer the offset approach metastability and say nothing about
    speed, so they are left out."""
    times = [decision_time(table, latch, vdd, at, cycle)
             for cycle, (at, value) in enumerate(zip(instants, inputs))
             if abs(value) >= RESOLVE_V]
    if not times:
        raise MeasureError(f"{latch}: no cycle has an input of {1000 * RESOLVE_V:.0f} mV or more")
    return times


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(directory, vdd, latches=LATCHES, name="latch.dat", drives=True):
    table = measure.read_table(Path(directory) / name, columns(latches, drives))
    instants = compare_instants(table, vdd)
    times, peaks = [], []
    for latch, figure in latches.items():
        inputs = inputs_at(table, latch, instants)
        try:
            offset = measure.offset_from_ramp(inputs, decisions(table, latch, vdd))
            if drives:
                peaks += losing_peaks(table, latch, vdd, instants)
        except MeasureError as error:
            raise MeasureError(f"{latch}: {error}") from None
        times += resolve_times(table, latch, vdd, instants, inputs)
        print(f"{figure} = {1000 * offset:.6g}")
    print(f"decision_ns = {measure.worst(times, max):.6g}")
    if drives:
        print(f"dip_margin_v = {measure.dip_margin(peaks, vdd):.6g}")


def sweep_figures(directory, vdd):
    figures(directory, vdd, SWEEP, "latch_sweep.dat", drives=False)



# ------------------------------------------------------------------------------
# Sweep bench post step
# ------------------------------------------------------------------------------

def main(argv=None):
    """Run as `python3 -m nanta.latch sweep` after the sweep deck, in its run
    folder ($SIGNOFF_DIR) or with --dir."""
    parser = argparse.ArgumentParser(prog="nanta.latch")
    parser.add_argument("bench", choices=["sweep"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        sweep_figures(args.dir, supply_voltage())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
