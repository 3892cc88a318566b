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
0.53 V at the compare instant for an exact match, and every flag that needed a
high ML was wrong. The channel of every unmasked search device hangs on its
line, and its capacitance per unit of current grows as L squared. Sixteen such
channels added about 190 fF to each line. The search device is now 0.15/1.0 um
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
code 3 and code 4 lies within one code of the centre.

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

1.6 Measurement code
--------------------

The tests of ``nanta/measure.py`` found that ``crossing`` missed a crossing in
the segment that holds the window's start or end, that the stimulus writer
could repeat a PWL time point, and that a supply voltage of ``nan`` was
accepted. All three were mended and their tests stand.

2 Bench CPU time
================

CPU_TABLE
