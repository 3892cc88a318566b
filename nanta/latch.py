# ------------------------------------------------------------------------------
# latch.py  offset and decision time of the latch bench
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

NS = 1e-9

CYCLES     = 40
CYCLE_NS   = 10.0
COMPARE_NS = 5.0
FLAG_NS    = 9.4
RESOLVE_V  = 0.030

INP, INN, CLK, FLAG = "v(inp)", "v(inn)", "v(clk)", "v(flag)"
OUTN, OUTP = "v(xlatch.outn)", "v(xlatch.outp)"
NODES = [INP, INN, CLK, FLAG, OUTN, OUTP]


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


def inputs_at(table, instants):
    """INP - INN at each compare instant, in volts."""
    time = table["time"]
    return [measure.value_at(time, table[INP], at) - measure.value_at(time, table[INN], at)
            for at in instants]


def decisions(table, vdd, cycles=CYCLES):
    """FLAG late in each cycle, before CLK falls, as 0 or 1."""
    return [measure.logic(measure.value_at(table["time"], table[FLAG],
                                           (cycle * CYCLE_NS + FLAG_NS) * NS), vdd)
            for cycle in range(cycles)]


def decision_time(table, vdd, at, cycle):
    """Compare instant to the moment the latch outputs stand half a supply
    apart, in ns.

    Near the top of the input range the losing output dips with the winner,
    to about mid-supply at ss, so a lone mid-supply crossing can be that
    common-mode dip. When the loser stays at VDD the two instants agree."""
    apart = np.abs(table[OUTN] - table[OUTP])
    try:
        end = measure.crossing(table["time"], apart, vdd / 2, True, after=at,
                               before=(cycle * CYCLE_NS + FLAG_NS) * NS)
    except MeasureError:
        raise MeasureError(f"cycle {cycle}: the latch outputs never stand half a supply apart") from None
    return (end - at) / NS


def resolve_times(table, vdd, instants, inputs):
    """Decision time of every cycle whose input is at least RESOLVE_V either
    way. Cycles nearer the offset approach metastability and say nothing about
    speed, so they are left out."""
    times = [decision_time(table, vdd, at, cycle)
             for cycle, (at, value) in enumerate(zip(instants, inputs))
             if abs(value) >= RESOLVE_V]
    if not times:
        raise MeasureError(f"no cycle has an input of {1000 * RESOLVE_V:.0f} mV or more")
    return times


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(directory, vdd):
    table = measure.read_table(Path(directory) / "latch.dat", NODES)
    instants = compare_instants(table, vdd)
    inputs = inputs_at(table, instants)
    offset = measure.offset_from_ramp(inputs, decisions(table, vdd))
    times = resolve_times(table, vdd, instants, inputs)

    print(f"offset_mv = {1000 * offset:.6g}")
    print(f"decision_ns = {measure.worst(times, max):.6g}")
