.. ----------------------------------------------------------------------------
.. notes.rst  design failures met on the way, and bench CPU times
.. ----------------------------------------------------------------------------

===================
NANTA design notes
===================

1 Design failures
=================

Each failure below was met while building the first circuit. Each gives what
was seen, in which run, its cause and the fix. All runs are schematic
simulations.

1.1 Search devices loaded the lines
-----------------------------------

The first sizing used a 0.3/4 um search device, so that one long device set
the unit current and matched well. In the slice bench at tt the ML reached only
0.53 V at the compare instant for an exact match, and three of the fourteen
flags were wrong or undecided. The channel of every unmasked search device
hangs on its line, and its capacitance per unit of current grows as L squared.
The charging rate of the line put it near 240 fF, most of it in the channels
of the sixteen 1.2 um2 search devices. The search device is now 0.15/1.0 um
and the pull-up 0.96/0.4 um, chosen from DC sweeps of the levels at all five
corners so that V(4) stays above 0.45 V while the first step stays near 75 mV.

1.2 Storage gate area set by tunnelling
---------------------------------------

A longer storage device would have set the unit current without loading the
line, but an operating point at ff and 85 C gave 1.2 nA of gate current for a
0.15/1.0 um lv gate and 10 pA for 0.15/0.13 um. The storage device therefore
stays at the minimum and the search device sets the current.

1.3 Trim core too weak at the compare instant
---------------------------------------------

With the trim core drawn for a quarter unit of DC current (L = 5.0 um), the
trim bench at tt placed the RL at code 4 a third of the first step below ML(0)
and picked code 7, the end of the range. The lines have not settled at the
compare instant, and the long trim devices contribute less there than their DC
current. The core was shortened to L = 2.8 um, so the same bench now picks
code 3 at tt and code 4 lies about one code from the centre.

1.4 Supply ports renamed in the array
-------------------------------------

The first array run read every flag low. Inside ``nanta_array`` the port VDD
had become a node named ``{vdd}``, so no block of the array had a supply.
ngspice renames a subcircuit port that shares its name with a parameter once the
subcircuit has about 100 ports (a test deck showed it at 99 ports and not at
97). ``nanta_array`` has 107. VDD and VSS are now its first ports, which a
test deck showed to be safe.

1.5 Operating point of the array
--------------------------------

The operating point of the array did not finish in four minutes. Hundreds of
storage nodes and stack nodes float at t = 0, held only by leakage. Every bench
now starts discharged with ``uic``, with each latch set by ``.ic``, and spends
its first nanosecond with RS high before the first write.

1.6 Latch hysteresis, offset and speed at low common mode
---------------------------------------------------------

The first latch drove a NAND SR latch straight from outn and outp. Its offset
on a rising input ramp was +26 mV and on a falling one -22 mV, because the NAND
loaded the two outputs differently in its two states, and its mismatch sigma
was about 14.5 mV, mostly from the 2/0.3 nMOS latch pair (latch bench at tt).
Inverters now isolate outn and outp from a NOR SR latch, and MOS capacitors on
the input pair's drains lengthen the integration.

A version sized for a 4 mV sigma (12 um2 input devices, 0.13 pF on each drain,
inverters tripping below the common-mode dip) met 3.8 mV over 30 samples but
left the D_HR = 3 flag undecided in the slice bench at ss. There the inputs sit
near 0.4 V at 0 C, the input pair is almost off, and the decision had not
finished when IG fell 1 ns after CP and the lines collapsed. Sweeps of the
latch bench (30 samples at tt) against the slice bench at ss gave 5.1 mV and
5.07 ns for 6 um2 input devices, 6.1 mV and 4.95 ns for 4 um2 and 9.5 mV and
4.55 ns with no drain capacitors. Two changes bought the rest: the inverters
after outn and outp trip at mid-supply, and the IG and CP drivers were made
three times stronger, so the pull-ups start earlier and the compare edge is
sharp. The latch now has 6 um2 input devices and 2/1.0 um drain capacitors, and
meets 5.1 mV against the 6 mV row and 4.84 ns against 5 ns at ss. The 4 mV
offset budget of the plan is not met, and neither is its 0.45 V floor for
V(4): at the compare instant V(4) is 0.42 V at ss and 0.39 V at fs (slice
bench, schematic), because the lines have not settled. Note that L = 0.5 um
input devices conduct 14 uA at 0.43 V and ss, 0 C, against 4.4 uA for a
0.13 um device of four times the W/L, because the short device has the higher
threshold.

1.7 Supply steps during interrogation
-------------------------------------

The supply bench misses 15 mV at tt (12.9 mV), ss (6.9 mV) and fs (4.7 mV) and
reads one wrong flag at ss and at fs. The lines are still rising at the compare
instant (the slice bench at tt shows 40 to 100 mV per ns at D = 3), so a step of
the pull-up supply 1 ns before compare shifts ML and RL by different amounts.
Before the IG driver was strengthened, the same bench read -1.6 mV at tt, so
the margin follows how far the lines have settled. The rows stand in
``signoff/pending``.

1.8 Kickback
------------

The slice bench reports the largest movement of ML - RL against the expected
decision between the compare instant and the decision as ``kickback_mv``. It
is 33 to 68 mV over the corners, against a plan budget of 10 mV. The movement
grows with the size of the difference: on the search with the smallest margin
it is 29 mV of 46 mV at tt and 18 mV of 34 mV at ss (slice bench, schematic).
It has flipped no flag in the slice and array benches, but it takes about half
of every margin, the budget is missed, and the sampling switches of the plan
are not fitted yet. The larger latch input pair of section 1.6 raised it from
about 5 mV on the smallest margin.

1.9 Measurement code
--------------------

The tests of ``nanta/measure.py`` found that ``crossing`` missed a crossing in
the segment that holds the window's start or end, that the stimulus writer
could repeat a PWL time point, and that a supply voltage of ``nan`` was
accepted. All three were mended and their tests stand.

2 Bench CPU time
================

Each bench's CPU time was measured with ``/usr/bin/time`` on one
``signoff sim`` run at one corner, with one ngspice thread, on the schematic.
Iterations come from ngspice's own count where the run printed it. The plan's
estimate stands beside each. The slice, retention and latch figures are from
the design as committed. The array, power, trim and supply figures are from
runs made before the latch and clock drivers of section 1.6 were changed, and
were not timed again.

.. list-table::
   :header-rows: 1
   :widths: 12 30 16 14 12 16

   * - Bench
     - Netlist and run
     - Runs in CI
     - CPU a run
     - Plan
     - Iterations
   * - array
     - 16 slices, 16 writes and 4 searches
     - 5 corners
     - 5.7 min (tt)
     - 11 min
     - not counted
   * - power
     - 16 slices, 1 write and 5 searches
     - tt
     - 3.2 min (tt)
     - 5 min
     - not counted
   * - slice
     - 1 slice with drivers, 1 write and 14 searches
     - 5 corners
     - 0.8 min (ss)
     - 1 min
     - 10,955 at tt, about 730 a search cycle
   * - trim
     - 2 slices, 3 runs, 3 writes and 17 searches
     - 5 corners and 16 samples
     - 1.6 min (ss)
     - 2.2 min
     - 3,890 for the first run at ss, about 650 a search cycle
   * - supply
     - 1 slice, 4 runs, trim and 16 step cycles
     - 5 corners
     - 3.0 min (tt)
     - 2 min
     - not counted
   * - retention
     - 1 slice, 1 write, 50 us, 16 searches
     - ff
     - 2.5 min (ff)
     - 1 min
     - 31,130 at ff
   * - latch
     - latch alone, 40 cycles
     - 30 samples
     - 0.1 min (tt)
     - 0.2 min
     - not counted

Summed from the table, ``signoff run`` needs about 90 CPU minutes, because
power and retention run only at the corners of their rows, against the plan's
160. The search cycle costs about half the 1,500 iterations that the plan
assumed. The whole of ``.ci/run`` in a clean clone with an empty HOME took 107
CPU minutes and 15 minutes of wall time on 8 cores, 890 s of it in the spec
check, so a 2-core machine needs about an hour.
