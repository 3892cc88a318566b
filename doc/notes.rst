.. ----------------------------------------------------------------------------
.. notes.rst  design failures met on the way, and bench CPU times
.. ----------------------------------------------------------------------------

===================
NANTA design notes
===================

1 First circuit
===============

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

2 Sensing path of the second stage
==================================

A review of the first circuit found its figures resting on lines still moving
at the compare instant (settling 90 to 138 mV short at ss), kickback of 33 to
68 mV, and a trim bench that mixed levels of two runs. The path from the lines
to the flag was rebuilt. Each option below was run on the schematic; the
option runs of 2.1 used a short harness around the slice bench's own searches,
with 15 fF of wire and 10 fF standing in for the sense amplifier on each line,
which is not kept in the repository.

2.1 Lines
---------

The settling error is ML - RL at IG + 3.0 ns against its value after 12.5 ns
of interrogation, the largest over the fourteen searches of the slice case at
code 4, at ss. The table gives each option in the order tried.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Option
     - Settling error at ss
     - Outcome
   * - First circuit: 0.96/0.4 pMOS pull-up, trim legs switched at the
       line end on both lines, latch input on the lines
     - 90 mV (ML), 138 mV (RL) short of final
     - The pull-up saturated near four units, so V(4) fell to 0.42 V and the
       steps grew from 85 to 240 mV.
   * - rppd pull-up (1 x 28 um, 7.3 kohm) behind a 2/0.13 pMOS switch, ML
       trim stack held off by a replica written to zero
     - 4.3 mV, ML always late
     - Steps equal within 6 mV (105 to 99 mV at ss). The ML's floating
       4.2 um core channel, which the RL's conducting core does not show,
       delayed the ML by a constant 3 to 5 mV.
   * - The same with the ML's trim stack held off by its gates
     - 0.8 mV
     - Both lines carry the same floating channels at D = D_HR, and the ML
       no longer sees the code.
   * - The same with thin-oxide legs 0.15/5.0, 10.6 and 21.5 switched at the
       top
     - 1.3 mV at code 4, 12.5 mV at code 7 with the kit's non-quasi-static
       model
     - Rejected: the long legs take several ns to charge and lie beyond the
       model's 10 um. Splitting them into 2.7 um sections gave 11.4 mV.
   * - Thick-oxide legs 0.15/1.0, 2.0 and 4.0 (sg13_hv_nmos)
     - 1.9 mV at codes 0 and 7, 1.0 mV at code 4
     - Kept. The legs weigh 0.047 unit a code at ss, 0.062 at tt and 0.088
       at ff, against the thin-oxide core's fixed quarter, so the LSB runs
       from 4 mV at ss to 11 mV at ff.

With the sense amplifier in place the ``settle`` bench gives 1.96 mV at ss on
the schematic. A wider preamplifier pair (16/0.25) gave 3.05 mV, so the pair
width is set by the settling budget as much as by offset.

2.2 Sense amplifier
-------------------

A preamplifier now isolates the StrongARM from the lines: a 12/0.3 pair
(ng = 4) with a 0.15/0.87 tail, enabled while IGB is low, into two 25 kohm
rppd loads. Its gain of 3.8 to 4.3 at tt divides the StrongARM's offset, and
its output common mode sits 0.2 to 0.3 V below VDD whatever the line level.
The failures met, in scratch runs of the cell and in the slice bench:

- Behind the preamplifier the first circuit's 6/0.5 and 8/0.3 latch pairs took
  0.58 to 0.63 ns at ss. Pairs of 4/0.25 (nMOS) and 4/0.13 (pMOS) bring the
  decision to about 0.3 ns.
- A larger StrongARM input pair does not lower the offset, because its gate
  charge at compare is drawn from the 25 kohm preamplifier outputs. Larger
  latch pairs did not help either (4.85 against 4.52 mV) and were slower.
- Near the trip point the losing output dipped to 0.50 to 0.67 V, below the
  mid-supply buffers, so set and reset rose together and 2 of 180 sweep runs
  stopped with "timestep too small". The buffers now trip near 0.5 V and the
  latch decks run at reltol 1e-4. The weaker buffer pull-up raised the search
  time at ss from 3.80 to 3.94 ns.
- Under a supply step at ss (VDD down 100 mV and ground up 50 mV, 0.93 V
  across the latch) the StrongARM took 0.60 to 0.68 ns to full swing, so 24
  of 56 searches of the supply bench at ss counted as late. Runs of the cell
  alone at 0.93 V and ss gave 0.75 ns for a 10 mV input with the 2/0.13 tail
  and 2/0.25 input pair, 0.69 ns with a 4/0.13 tail and 0.57 ns with the tail
  and a 4/0.15 input pair. With the last, the supply bench at ss on the
  schematic reads no wrong flag, and the offset sigma is 5.30 mV (latch
  bench, 30 samples at tt).
- On the extracted slice the same supply bench at ss counted 24 of 56
  searches as late again (0.62 to 0.68 ns, VDD down at 2.0 to 2.5 ns), with
  margins of 29 to 43 mV. The cause was the CPI driver, not the latch: its
  last stage was one 6/12 um finger pair, and the kit's models carry the
  gate resistance of a finger, so CPI took 0.40 ns from 10 to 90 % at 0.93 V
  (0.30 ns with a quiet supply). In a harness of the driver into 16 latches
  at ss and 0.93 V, larger single-finger stages were slower still (0.79 ns
  for 24/48 um into 0.4 pF), while the same widths in fingers of 2/4 um gave
  0.15 ns. Every clock inverter is now drawn in fingers, and CPI comes from
  4/8 (two fingers) and 16/32 um (eight fingers). The harness gave 0.45 ns
  for a 30 mV input against 0.52 ns before; latch sizes changed it by at most
  0.03 ns (a 6/0.13 tail, a 6/0.15 pair, 3 or 6 um pMOS), so the latch keeps
  its sizes. The supply bench at ss on the extracted slice then read no wrong
  flag, its latest decision 0.58 ns, and the slice bench at ss a decision of
  0.34 ns and a search time of 4.60 ns (runs at ss of the committed design).
- Sensitivity estimates from shifted gate voltages read 10 to 15 % below the
  mismatch runs, so every offset figure here comes from 30-sample runs.

The common-mode sweep (``make latch-sweep``, 30 samples at tt at each level,
the same draws at every level, 2 mV staircase) was run again with the latch
as committed (4/0.15 input pair, 4/0.13 tail), by the command of ``make
latch-sweep`` with eight runs at a time instead of two: 180 runs, 1,759 s of
CPU, 2026-12-21. The table gives the offset sigma at each input
common mode and the largest offset magnitude.

.. list-table::
   :header-rows: 1

   * - Common mode (V)
     - Line level at tt
     - Sigma (mV)
     - Largest offset (mV)
   * - 0.660
     - V(4)
     - 3.86
     - 9.77
   * - 0.710
     - RL, D_HR 3
     - 3.91
     - 9.77
   * - 0.840
     - RL, D_HR 2
     - 3.93
     - 9.77
   * - 0.980
     - RL, D_HR 1
     - 3.91
     - 9.77
   * - 1.125
     - RL, D_HR 0
     - 4.06
     - 9.77
   * - 1.185
     - 15 mV below VDD
     - 4.20
     - 9.77

Sigma is largest at 1.185 V, where the preamplifier's gain is lowest, so the
latch bench holds its row there and prints the two ends (0.66 V and VDD) as
well. The first sweep, with the 2/0.25 input pair and 2/0.13 tail, gave 4.09
to 4.25 mV with the same largest sigma at 1.185 V. The sweep's sigma is lower
than the latch bench's at the same level (5.30 mV), because the bench's worst
sample, a 13.4 mV threshold difference in the preamplifier pair (about 4.6
sigma), falls in the latch at that level.

2.3 Trim procedure in one run
-----------------------------

The trim bench drives ngspice as a shared library (libngspice through
ctypes), halts it between searches and sets the trim pins through EXTERNAL
sources behind 50 ohm, with the edge corners given to the solver as
breakpoints. One write, five searches at code 4 (ML(0) to ML(4) and the RL of
every D_HR) and three probes of four searches find the code by bisection. The
failures met:

- libngspice does not read ``.spiceinit`` from ``SPICE_USERINIT_DIR``, so the
  PSP models were unknown. The bench sends that file's lines as commands.
- ``ngGet_Vec_Info`` returns a static structure, so each vector is copied
  before the next call.
- On an extracted slice the inner nets are flat (``xlatch_q`` for
  ``xlatch.q``). The benches detect an extraction from the netlist and probe
  it by its own names, because an ``.ic`` on a missing node is only a warning.

2.4 Supply bench and decoupling
-------------------------------

The supply bench holds the measured slice and a second ``word_slice`` with
m = 15 storing the complement of the test word, the line and clock drivers
and the macro's decoupling, all behind 1 ohm and 1 nH per rail. The
decoupling is 100 pF of inverted lv gate (w = 10 um, l = 2 um, m = 394,
7,880 um2) behind 3.0 ohm of rppd. Four sizes were compared in the supply bench
at ss, with starts at 3.5 and 4.5 ns in each direction; the table gives them.

.. list-table::
   :header-rows: 1

   * - Decoupling
     - Margin (mV)
     - Rail noise, quiet (mV)
     - Rail excursion under the step (mV)
   * - 50 pF, 4.5 ohm
     - 32.2
     - 18.7
     - 34.3
   * - 100 pF, 3 ohm (kept)
     - 34.7
     - 15.1
     - 26.2
   * - 100 pF, 1.5 ohm
     - 35.2
     - 13.8
     - 39.5 (rings)
   * - 200 pF, 2 ohm
     - 39.8
     - 11.3
     - 20.8

The MOS capacitor was first wired by its drain instead of its gate and read
0.8 fF/um2; corrected, it gives 12.7 fF/um2. Gate leakage is 3.5 uA at tt
and 33 uA at ff and 85 C.

``make supply-sweep`` swept the step start from 2.0 to 6.25 ns into the
cycle, 0.25 ns apart, in both directions, at every corner, on the extracted
slice of the committed design, on D_HR 0 and 3 at distances D_HR and D_HR + 1.
A step later than 6.25 ns is no longer held before its release at 7.5 ns; the
flag has latched by then (6.6 ns at ss). Each cell gives the wrong flags out
of 4 (a late decision counts), then the smallest margin. The ten runs took
848 to 940 s of CPU each, run ten at a time on eight cores; three of them
passed the 15 CPU minutes that a run may take.

::

    start ns         tt down           tt up         ss down           ss up         ff down           ff up         sf down           sf up         fs down           fs up
        2.00    0    42.0 mV    0    57.6 mV    0    28.5 mV    0    48.2 mV    0    47.4 mV    0    56.4 mV    0    29.2 mV    0    49.4 mV    0    32.3 mV    0    46.8 mV
        2.25    0    42.1 mV    0    57.6 mV    0    28.5 mV    0    48.2 mV    0    47.3 mV    0    56.4 mV    0    29.1 mV    0    49.4 mV    0    32.3 mV    0    46.8 mV
        2.50    0    42.3 mV    0    57.7 mV    0    28.7 mV    0    48.2 mV    0    47.4 mV    0    56.5 mV    0    29.2 mV    0    49.4 mV    0    32.6 mV    0    46.8 mV
        2.75    0    42.9 mV    0    57.9 mV    0    29.3 mV    0    48.2 mV    0    47.8 mV    0    56.7 mV    0    29.5 mV    0    49.5 mV    0    33.1 mV    0    46.9 mV
        3.00    0    44.0 mV    0    58.2 mV    0    30.3 mV    0    48.1 mV    0    48.8 mV    0    57.1 mV    0    30.4 mV    0    49.6 mV    0    34.1 mV    0    47.1 mV
        3.25    0    45.9 mV    0    58.5 mV    0    31.9 mV    0    48.1 mV    0    50.3 mV    0    57.5 mV    0    32.0 mV    0    49.7 mV    0    35.7 mV    0    47.4 mV
        3.50    0    48.5 mV    0    58.9 mV    0    34.4 mV    0    48.0 mV    0    50.8 mV    0    58.0 mV    0    34.5 mV    0    49.7 mV    0    37.9 mV    0    47.6 mV
        3.75    0    51.6 mV    0    59.1 mV    0    37.7 mV    0    47.9 mV    0    50.7 mV    0    58.4 mV    0    37.8 mV    0    49.6 mV    0    40.6 mV    0    47.8 mV
        4.00    0    53.2 mV    0    59.2 mV    0    41.5 mV    0    47.8 mV    0    50.9 mV    0    58.5 mV    0    41.8 mV    0    49.4 mV    0    41.5 mV    0    47.9 mV
        4.25    0    53.7 mV    0    58.9 mV    0    43.7 mV    0    48.0 mV    0    51.5 mV    0    58.1 mV    0    45.1 mV    0    48.4 mV    0    41.9 mV    0    47.0 mV
        4.50    0    54.4 mV    0    58.2 mV    0    45.0 mV    0    46.9 mV    0    52.5 mV    0    57.3 mV    0    46.0 mV    0    46.7 mV    0    42.6 mV    0    45.5 mV
        4.75    0    55.2 mV    0    57.5 mV    0    46.0 mV    0    46.4 mV    0    53.5 mV    0    56.3 mV    0    46.6 mV    0    46.3 mV    0    43.5 mV    0    45.1 mV
        5.00    0    55.8 mV    0    56.9 mV    0    46.6 mV    0    46.6 mV    0    54.4 mV    0    55.5 mV    0    47.0 mV    0    46.7 mV    0    44.2 mV    0    45.4 mV
        5.25    0    56.2 mV    0    56.4 mV    0    47.0 mV    0    47.3 mV    0    54.9 mV    0    55.0 mV    0    47.4 mV    0    47.4 mV    0    44.7 mV    0    45.0 mV
        5.50    0    56.3 mV    0    56.3 mV    0    47.2 mV    0    47.2 mV    0    55.0 mV    0    54.9 mV    0    47.5 mV    0    47.5 mV    0    44.9 mV    0    44.9 mV
        5.75    0    56.3 mV    0    56.3 mV    0    47.2 mV    0    47.2 mV    0    55.0 mV    0    54.9 mV    0    47.5 mV    0    47.5 mV    0    44.8 mV    0    44.9 mV
        6.00    0    56.3 mV    0    56.3 mV    0    47.2 mV    0    47.2 mV    0    55.0 mV    0    54.9 mV    0    47.5 mV    0    47.5 mV    0    44.8 mV    0    44.9 mV
        6.25    0    56.3 mV    0    56.3 mV    0    47.2 mV    0    47.2 mV    0    55.0 mV    0    54.9 mV    0    47.5 mV    0    47.5 mV    0    44.8 mV    0    44.9 mV
    code                   4               4               5               5               3               3               5               5               4               4

No start gives a wrong flag at any corner. A falling VDD is worst when it
arrives as the lines start to rise (2.0 to 2.25 ns), and a rising VDD when
its edge spans CP (4.5 to 5.0 ns at ss, sf and fs). CI runs VDD down at 2.0,
2.25, 2.5 and 4.75 ns (the last spans CP) and VDD up at 4.5, 4.75 and
5.0 ns, every D_HR at D_HR and D_HR + 1.

2.5 Subcircuit multiplier in ngspice
------------------------------------

The m = 15 copy failed with "Mismatch: 0 formal but 1 actual params".
ngspice passes an outer m into every nested subcircuit call as a parameter;
a nested call that carries no m of its own is rejected when its subcircuit
has no parameters, and silently keeps m = 1 when it has others. Every
subcircuit call inside the slice now carries ``m=1`` (the cells' symbols write
it), and a transient of one slice against an m = 15 copy gave exactly 15
times the supply current at every point.

2.6 Compare instant and search time
-----------------------------------

On the extracted slice the settling error at ss was 3.34 mV with CP at 5.0 ns
(``settle`` bench). Each line is still 6 to 15 mV short of its final level at
compare, and ML - RL is a few per cent short of its final value because the
stacks' share of the line current only forms once the lines pass about 0.4 V.
CP now rises at 5.25 ns and IG falls at 5.85 ns, which gives 2.50 mV. The same
0.25 ns adds to the search time, 4.73 ns at ss against 5 ns (slice bench,
extracted). Of the 1.44 ns from the compare instant to a falling flag at ss,
0.76 ns is the NOR latch's series pMOS pull-up and the output inverter; wider
buffers and latch devices took only 0.05 ns off in runs of the cell alone, so
the output stage stays as it is and the margin on the search time is 0.27 ns.
With the CPI driver in fingers (section 2.2) the compare instant comes
earlier after CP: the settle bench gives 2.76 mV and the slice bench a search
time of 4.60 ns at ss, both on the extracted slice.

2.7 Probes of an extracted slice
--------------------------------

An extracted slice is flat, and signoff names its inner nets from the
schematic with underscores (``xlatch_q`` for ``xlatch.q``). signoff rewrites
the probes and ``.ic`` lines of a deck that instantiates the slice itself, but
not of one whose slices sit inside an included ``nanta_array``, where ngspice
ignored every ``.ic`` with a warning and left the latches undefined. The array
and power decks therefore write the body of ``nanta_array``, read from its own
file, at their top level. The trim and supply benches, which write their own
decks, detect an extraction from the netlist and use its names.

2.8 Linear solver and CI time
-----------------------------

The first clean-clone CI run of the extracted design took 36.5 minutes of
wall time on 8 cores and 233 CPU minutes, against the 30-minute aim. The
array bench alone took 780 to 820 s a corner, with ngspice's Sparse 1.3
solver on 16 extracted slices (1,578 capacitors and 241 devices each). The
same deck cut to 20 ns took 103 s with Sparse 1.3 and 49 s with KLU, in the
same 1,142 iterations. ``klu`` is now among the ``[spice]`` options of both
configurations. Against the CI run, the slice bench at ss (131 to 88 s), the
trim bench at tt (153 to 105 s) and the supply bench at tt (714 to 450 s)
printed the same figures to the last digit shown.

2.9 Retention on the extracted slice
------------------------------------

On the schematic the retention bench read 6.1 mV of droop in 5 us and 54 mV
in 50 us at ff and 85 C. On the extracted slice it reads 21.3 and 49.0 mV
(clean-clone run of section 6). The storage nodes of the stored ones step
down by about 18 mV within 0.6 ns of the data lines going to the complement
at the end of the write, the only event in that window, and then leak about
3 mV in 5 us and 30 mV in 50 us. The step is read as coupling from the data
lines through the drawn write devices and wiring; no run separated the two.
Every flag stays right with 49.8 mV of margin at both times, so nothing was
changed. The refresh interval in the datasheet is set from these figures.

3 Word slice layout
===================

The slice is drawn by ``layout/word_slice.tcl`` in Magic from the kit's device
generators (``make layout``). Sixteen 6.6 um bit columns hold each tcam_bit
above the axis and its mirror_bit below it. ML and RL run on Metal2 halfway
between the VSS shield on the axis and an outer VSS shield, 1.04 um from each,
so both lines have the same neighbours over their whole length. Search lines
and write bit lines cross the slice on Metal3. The storage MIMs sit over the
cells under one VSS Metal5 plate, mirrored over the mirror row. The reference
columns, trim stacks, resets and switches are drawn for ML and mirrored for
RL; the thick-oxide trim legs lie in a row of their own. The rppd pull-ups lie
left of the bit array, so the lines are about 134 um long. Both input pairs
are single-finger rows on the axis in common-centroid order (ABBAABBA) with a
dummy at each end, and the load resistors form a BAAB block. The slice
measures 274.5 by 14.6 um. Extraction gives 25.44 fF of wiring on ML and
25.47 fF on RL, coupled to each other by 0.25 fF.

The failures met while drawing it are listed below with cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - ML and RL 0.3 um apart coupled 30 fF and carried 71 fF each
     - Lines next to each other
     - VSS shield on the axis; later 1.04 um to each shield, 10.4 fF per
       100 um of line against 19.8 fF at 0.39 um
   * - Decision at tt 0.81 ns extracted against 0.64 ns on the schematic
       (first latch), and later 0.80 ns at ss with the new one
     - outn and outp side by side on Metal2, then 19 fF of long risers and
       bridges
     - outn and outp on different metals, then latch nets on tracks next
       to the rows: 9 fF
   * - Settling rose to 3.56 mV after a 3 fF cut on the lines
     - Enable inverter at the far end put 26 fF on ``en``
     - Enable inverter beside the IGB pin
   * - Thin-oxide trim core lost under thick oxide (TGO rules)
     - Magic closes thick-oxide gaps under 0.86 um
     - Legs in a row of their own, 1.2 um from the core
   * - LVS open on the shields
     - Shields not tied to the rails
     - Joined at both ends of the bit array
   * - EXTBlock spacing, Metal1 area and spacing, poly spacing at the axis,
       a floating well
     - Separate strip outlines, small taps, rows meeting at the axis, the
       enable pMOS in its own well
     - One outline, larger taps, rows raised 0.1 um, wells merged
   * - ``signoff`` refused the schematic with ``Cwire`` capacitors
     - Ideal elements cannot be drawn
     - The estimated wire loads left ``word_slice``; schematic runs
       (``--schematic``) now carry no wire estimate
   * - StrongARM input pair as 2/0.15 fingers broke Metal2 spacing at the
       latch tracks
     - Gate contacts reached the inner tracks
     - Four 1/0.15 fingers a side

4 Crossings
===========

The crossings beyond the five corners were run once with ``make crossings``
(``signoff/crossings/nanta_crossings.toml``, schematic cells above the
extracted slice, no mismatch) on each block's shortest bench: ``slice`` and
``trim`` hold the extracted slice, ``latch`` runs the latch alone. The
corners are ss transistors at 0 C and 1.32 V (slow and cold), ff at 85 C and
1.08 V (fast and hot with the low supply), and the passives against the
transistors: ss with bcs resistors and capacitors at 1.08 V and 0 C, ff with
wcs passives at 1.32 V and 85 C. Every row that these benches feed is met at
all four. Each trim run took 146 to 162 s of CPU, as the bench prints it;
the slice and latch runs were not timed.

.. list-table::
   :header-rows: 1
   :widths: 34 10 16 16 12 12

   * - Figure (bench)
     - Limit
     - ss, 0 C, 1.32 V
     - ff, 85 C, 1.08 V
     - ss, bcs
     - ff, wcs
   * - Wrong flags (slice)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Search time, ns (slice)
     - 5
     - 4.05
     - 4.05
     - 4.60
     - 3.81
   * - Decision, ns (slice)
     - 0.6
     - 0.19
     - 0.24
     - 0.34
     - 0.20
   * - Kickback, mV (slice)
     - 10
     - 2.39
     - 4.60
     - 0.62
     - 8.32
   * - V(4), V (slice)
     -
     - 0.697
     - 0.669
     - 0.728
     - 0.669
   * - Margin before trim, mV (trim)
     - 30
     - 64.5
     - 44.3
     - 37.7
     - 50.3
   * - Margin after trim, mV (trim)
     - 30
     - 67.0
     - 44.3
     - 41.4
     - 57.6
   * - Trim code (trim)
     -
     - 3
     - 4
     - 6
     - 3
   * - ML shift with code, mV (trim)
     - 2
     - 0.93
     - 0.27
     - 0.13
     - 1.17
   * - Decision of the latch alone, ns (latch)
     -
     - 0.22
     - 0.34
     - 0.31
     - 0.27

The closest figure is the kickback at ff with wcs passives, 8.3 mV against
10 mV, as at the ff sign-off corner (8.9 mV); its cause was not run down
further. The smallest margin is at ss with bcs
passives, where the lower pull-up resistance shrinks the steps to 86 to
90 mV. No crossing needed a mend, so none is kept as a row.

5 Budgets not met
=================

The plan's budgets that are not met, with the rows that stand behind them,
are listed below. Every row of the specification that they feed is met.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Budget
     - Result
     - Reason
   * - Latch offset sigma at the worst common mode, 5 mV (row 6 mV)
     - 4.83 mV at tt, 5.95 mV at ff, 5.87 mV at fs (latch bench, 30
       samples, schematic, section 8.3)
     - Not pursued. One sample holds a 4.6 sigma preamplifier pair. A wider
       pair met 5 mV at tt but raised the settling error to 3.05 mV at ss,
       and a pair meeting it at ff projects to about 4 mV of settling.
   * - Test stack shift against half the step, within 3 mV (row
       ``test_shift``)
     - 3.20 mV at ff with TMR high, 2.6 mV or less elsewhere (trim bench,
       extracted, clean-clone run of section 8.10)
     - Open in ``signoff/pending``: four lengths of RL's test stack tried,
       none holds both ss and ff.
   * - Trim residual, half an LSB, 3 mV
     - 1.7 to 1.8 mV at ss and sf, 2.3 to 2.5 mV at fs, 2.8 to 3.0 mV at tt,
       3.6 to 4.6 mV at ff (half the RL step between probed codes at
       D_HR = 3, trim bench, extracted, clean-clone run of section 6)
     - The LSB is a sixteenth of a step, the steps grew to about 100 mV at
       ss and 145 mV at tt with the linear pull-up, and the thick-oxide legs
       weigh more at ff. The margin rows carry the residual.

6 Bench CPU time
================

Each figure is the CPU time of one run in the clean-clone CI run of
2026-12-21 with the KLU solver and the configurations one after the other
(``make check``, eight runs at a time on 8 cores): for
the deck benches ngspice's own transient analysis time, for the trim and
supply benches the CPU time that the bench prints. Iterations are ngspice's
count. The plan's estimate, made for the schematic, stands beside each. Runs
side by side read 10 to 30 % slower than alone: the supply bench at tt took
450 s alone and 569 to 643 s in CI. The rows of slice_late, model, logic and
flow come from the last clean-clone run, with the configurations side by side
and the model bench's time as it prints it.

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
     - 16 extracted slices, 16 writes and 4 searches, 105 ns
     - 5 corners
     - 347 to 375 s
     - 11 min
     - 6,500 at tt
   * - power
     - 16 extracted slices, 1 write and 5 searches
     - tt
     - 231 s
     - 5 min
     - 3,629 at tt
   * - slice
     - 1 extracted slice and an m = 15 copy, 1 write and 14 searches
     - 5 corners
     - 87 to 96 s
     - 1 min
     - 12,390 at tt
   * - settle
     - as slice, with codes 0 and 7 and a settled repeat of every search
     - ss
     - 306 s
     - \-
     - 31,769 at ss
   * - trim
     - 2 extracted slices in one libngspice run, 1 write and 17 searches
     - 5 corners and 16 samples
     - 110 to 135 s
     - 2.2 min
     - about 13,800
   * - supply
     - extracted slice and m = 15 copy behind 1 ohm and 1 nH, trim and 56 step searches
     - 5 corners
     - 569 to 643 s
     - 2 min
     - 61,000 to 66,000
   * - retention
     - 1 extracted slice, 1 write, 50 us, 16 searches
     - ff
     - 191 s
     - 1 min
     - 31,441 at ff
   * - latch
     - three latches alone, 40 cycles
     - 30 samples
     - 19 to 33 s
     - 0.2 min
     - 26,591 for sample 1
   * - slice_late
     - as slice, with the key, RF and trim edges at 1.4 to 1.5 ns
     - ss
     - 89 s
     - \-
     - \-
   * - model
     - 1 extracted slice in one libngspice run, 2 writes and 40 searches, then Icarus
     - 5 corners
     - 149 to 187 s
     - 1.3 min
     - 29,400 to 33,600
   * - logic
     - Icarus, the main testbench at the tt and ss tables and the reset testbench
     - once
     - under 10 s
     - \-
     - \-
   * - flow
     - stock OpenROAD flow of nanta_ctrl on 2 threads, then OpenSTA at two corners
     - once
     - 322 s (247 s of wall time)
     - \-
     - \-
   * - word_slice
     - DRC, LVS, extraction, slice at tt, ss and ff, and two faults
     - once
     - 285 s of wall time (checks 20 s, flags 125 s, faults 140 s)
     - \-
     - \-

In the last clean-clone run of 2026-12-21, with the model, the logic, the
flow, the late-key slice, the two new faults and every search of the trim and
model benches judged, the spec check of ``signoff/nanta.toml`` took 1,613 s of
wall time, its faults 267 s (the trim core fault reruns the model bench at
five corners), and the whole of ``.ci/run`` 32.0 minutes and 213 CPU minutes,
over the 30 minutes and 200 CPU minutes that CI aims at by about 7 %. ``make trim`` runs five every-code trim
runs of 317 to 330 s each. Before those additions, the spec check of
``signoff/nanta.toml`` took 1,376 s of wall time and the
whole of ``.ci/run`` 27.9 minutes and 172 CPU minutes; the supply bench, run
last by signoff, sets the tail. The first clean-clone run, before KLU, took
36.5 minutes and 233 CPU minutes. With the two configurations side by side
(``make check`` as committed) the whole of ``.ci/run`` took 26.6 minutes and
184 CPU minutes, the nanta spec check 1,555 s of it. The sweeps outside CI
(``make supply-sweep``, ten runs of 848 to 940 s, three over the 15 CPU
minutes that a run may take, and ``make crossings``) were timed before KLU;
``make latch-sweep`` took 1,759 s over 180 runs with it.

7 Model, control logic and flow
===============================

7.1 Trim core fault drawn by its length
---------------------------------------

The planted fault of a trim core at half a unit was first drawn by halving
the core's length in the schematic and the layout script. In the drawn slice
the shorter core put its gate contact on the drain wire of the 4/16 leg, so
ML and RL were shorted to the rails and LVS failed, which is a layout slip
and not the fault intended. The fault now doubles the core's width. LVS then
matches, and the wider core breaks two spacing rules beside the legs (TGO.d
and M2.b), which only the slice's own DRC reports. With it, the trim record
bench at tt read every RL about five codes low, and the model bench's margin
at code 4 fell from 56.1 to 26.4 mV at tt and from 48.4 to 23.1 mV at ff, so
the row ``reference_centre`` fails. The margin after trim stays above 30 mV
with the fault (51.9 mV at tt, code 0), which is why the fault is aimed at the
untrimmed margin of the model.

7.2 Icarus 13
-------------

``$countones`` of an expression miscounted in Icarus 13 (``16'h0040 &
16'hfe7f`` counted 7), so the logic testbench's expected hits were wrong until
the masked bits were first stored in a variable. ``inside`` is not supported,
so the testbench's thermometer check is written as plain comparisons.

7.3 Slips tried on the logic testbench
--------------------------------------

Three slips were made in throwaway copies of ``nanta_ctrl`` to see that the
testbench catches them, and each was caught: WD changed at the edge that ends
the select (the case of review item P1, 9,030 failures, reported as a WD hold
of 0.00 ns), WD and WDB returned low between operations (2,644 failures), and
one register left without a reset (80 unknown outputs in the reset test). The
planted fault kept in ``tests/faults`` (D_HR 1 coded as 110) gave 1,643
failures at each of the tt and ss tables with the testbench as committed.

7.4 Flow
--------

With a 160 um die and a 120 um core the cell area reached 85 % of the core
after repair, and detailed placement after the clock tree failed on 33
instances (DPL-0036). The die is 180 um. A setup margin of 0.1 ns made repair
upsize 257 cells chasing the outputs to the macro and still report them, so
no setup margin is set. A core at 20 um was moved by the floorplan (IFP-0028),
so its edges lie on the site grid. The detailed router writes an empty DRC
report when the route is clean, which the reader counts as zero, and a fresh
DRC check of the final database confirms it.

7.5 FLAG arrival in the flow's constraints
------------------------------------------

The first constraints took FLAG at 6.5 ns after the clock edge. The slice
bench's search time at ss (4.60 ns from IG at 2.0 ns) puts the flag at
6.60 ns, and the model bench's slowest flag at ss came 1.41 ns after CP
(6.66 ns). The input delay is now 7.0 ns, IG plus the 5 ns search time that
the specification allows. The slacks did not move, because the worst path
runs from a WSEL register to its pin.

7.6 Model against transistors
-----------------------------

In the reference phase of the model bench at tt the transistors' ML read
from 0.3 mV below to 4.1 mV above the table and the RL 0.8 to 4.8 mV above it
(the largest difference at ff is 8.2 mV). That phase differs from the table's
in the positions of its mismatches and in its don't-care and masked bits,
which is what the row measures. The model's
trimmed code differs from the trim bench's at some corners (3 against 4 at
tt, 4 against 6 at ss), because the test words differ. The model's margin
against the code is flat near its best (46.4 mV at code 4 and 46.3 mV at
code 5 at ss).

7.7 Findings of the logic review
--------------------------------

Three faults of the first controller and model were found by the review of
``doc/design_review.rst``, section 4. A trim load in the two clocks after
reset was dropped by the synchronised reset, so loads are now taken only
while ready. The model decided from whatever SL, SLB, RF and TRIM held at
CP, so a late pin could never fail the logic bench; it now gives X unless
the cycle ran in order. The logic testbench ran at the tt table alone; it
now runs at the tt and ss tables. The controller's pins settle up to 1.5 ns
after the clock edge at the slow corner, later than the 0.2 ns of every
transistor bench, so the slice bench was run at ss with the key, RF and trim
edges at 1.4 to 1.5 ns: no wrong flag, a search time of 4.60 ns and a margin
of 44.4 mV, against 4.60 ns and 44.3 mV with the key at 0.2 ns in the last
clean-clone run (row ``flags_late_key``, 103 s).

7.8 Decisions of the trim and model benches
-------------------------------------------

A reading of this stage's change found that the model bench judged the
latch's decision only on its 8 reference searches, not on the 32 level
searches, and that the trim bench, with ``make trim``'s every-code runs,
judged no decision at all. Both now save each word's flag and latch outputs
and count every search whose latch does not decide within 0.6 ns of CP,
decides the wrong way or latches the wrong flag, over both words of the trim
bench and both phases of the model bench (rows ``trim_flags`` and
``model_bench_flags``, the model's own flags in row ``model_flags``). A run of
each at one corner before the clean-clone run read no such search (trim at
ss, model at ff).


8 Flag path, test stacks and trim from flags
============================================

Each failure below was met while making the flag path fast, holding the latch
offset at every corner, adding the two test stacks and trimming from flags.
Figures are from single ``signoff sim`` runs of one bench at one corner,
on the extracted slice unless they are marked as schematic.

8.1 Flags taken where the controller takes them
-----------------------------------------------

Every bench now judges each flag at IG + 5 ns (7.0 ns in the cycle), with
FLAG loaded by 40 fF for its route to the controller, and a level between
20 and 80 % of the supply there is a wrong flag. With the landed flag path
this made the slice bench at ss read 5 wrong flags (every falling flag was
still between the two levels), the trim bench at ss 8, and the supply bench
at ss 35 of its searches, 31 of the 56 under a step (every VDD-down search)
and 4 quiet ones. Timed against the moving rails, the slowest search under a
step took 5.85 ns (VDD down at 2.50 ns, D_HR 0, distance 1). Before, the
supply bench read FLAG at 9.4 ns, after the step had been released, and the
slice bench's 5 fF stood for the flag's load.

8.2 Flag output stage
---------------------

Of the 1.44 ns from the compare instant to a falling flag at ss, the NOR SR
latch's series pMOS pull-up and the output inverter took about 0.76 ns. In a
harness of the latch with the extracted wire loads, skewed buffers enlarged
from 1.5/0.3 to 4/1.6 um with the same SR latch and inverter still gave 0.86
to 0.96 ns from CPI to FLAG. FLAG is now a NOR of qb and reset: reset clears
the flag directly and set reaches it through qb alone, so the SR latch's
slow pull-ups only have to finish before CLK falls. On the slice bench the
flag delay from CPI is 0.54 ns at ss and the search time 3.95 ns, against
4.86 ns before.

The buffers were skewed so that the losing StrongARM output, which dips
partway while the pair regenerates, never sets the flag latch. Their static
trip is 0.44 to 0.46 of the supply at ss for every pull-up to pull-down ratio
from 0.2 to 0.4, above the loser's dip to about 0.50 V, so the static trip
does not show the protection. What keeps the loser out is the buffer's slow
pull-up against a dip of about 0.1 ns. The benches therefore print
``dip_margin_v``, 20 % of the supply less the highest level that the losing
side's set or reset reaches (rows ``flag_dip`` on the slice and
``latch_dip`` on the latch's 30 samples): 0.21 to 0.26 V on the slice and at
least 0.15 V in the latch bench at tt.

8.3 Preamplifier at the fast corner
-----------------------------------

At compare the StrongARM pair draws its channel charge from the preamplifier
outputs. Without capacitance on them they fell by 0.2 V and lost half their
difference within 0.1 ns, most of all at ff, where the latch regenerates
fastest, so the StrongARM's own offset was divided by less than the
preamplifier's gain. Half the load resistance with twice the tail current
did not help (the loss is charge sharing, which the resistance does not
change at that speed). A 1/2 um MOS capacitor of about 20 fF on each output
took the ratio of the StrongARM pair's sensitivity from 0.69 to 0.39 at ff.
Twice that capacitance, and other mixes of load and tail, read 4.48 to
4.60 mV against 4.64 mV in the ff sweep at 1.28 V, within the bench's 2 mV
steps, and doubling the capacitor left the preamplifier output 24 % short of
its final value at CP at ss, against 17 %. A tail biased from a mirror was
rejected on paper, because its drop at ff grows 1.34 times that at tt,
against 1.09 times for the tail with its gate at VDD. The loads went from
96 to 64 squares and the tail from 0.15/0.87 to 0.22/0.87 um, which keeps
the outputs' time constant and gives 30 uA at tt, 20 uA at ss and 36 uA at
ff. The larger tail current put more of the pair's gate charge on the lines,
and the settling at ss rose from 2.76 to 2.89 mV.

The latch bench's worst common mode follows the supply, 40 mV below VDD
(the D_HR 0 decision, 27 to 52 mV below VDD over the corners), and its low
one is 0.55 VDD. At ff its 30 samples give 5.95 mV (schematic), because one
sample of the preamplifier pair is an outlier of -16 to -18 mV. The pair's
own input offset is 3.9 mV sigma at DC over the 30 samples, and the loads
add nothing to it (the same run with ideal loads), so only more pair area
would lower it, which the settling row has no room for. A deck holding only
the worst latch, to cost a third of the latch bench at ff, drew other
mismatch (the draws follow the whole netlist), so the row at ff keeps the
latch bench and the draws of the locked row at tt.

The plan's latch offset budget of 5 mV is not pursued. A preamplifier pair
that meets it projects to about 4 mV of settling at ss on the extracted
slice, against the 3 mV row, and a later CP would cost the search-time
budget. The 6 mV row holds at every corner: 4.83 mV at tt, 5.95 mV at ff and
5.87 mV at fs over 30 samples (latch bench, schematic).

8.4 Latch offset over the common mode at every corner
-----------------------------------------------------

``make latch-sweep`` ran once with the committed latch, 30 samples at each
of four decision common modes at every corner (600 runs, 5,784 s of CPU,
schematic). The common modes come from the line levels in ``doc/trim.rst``.
The table gives the sigma in mV with the common mode in V.

.. list-table::
   :header-rows: 1

   * - Corner
     - V(4) against RL, D_HR 3
     - ML(2) against RL, D_HR 2
     - ML(1) against RL, D_HR 0
     - ML(0) against RL, D_HR 0
   * - tt
     - 4.11 (0.684)
     - 4.02 (0.874)
     - 4.02 (1.087)
     - 4.11 (1.160)
   * - ss
     - 3.92 (0.690)
     - 3.87 (0.841)
     - 3.87 (0.998)
     - 3.85 (1.051)
   * - ff
     - 4.50 (0.772)
     - 4.40 (0.964)
     - 4.43 (1.189)
     - 4.66 (1.268)
   * - sf
     - 4.05 (0.689)
     - 4.04 (0.841)
     - 4.04 (0.999)
     - 4.04 (1.053)
   * - fs
     - 4.75 (0.669)
     - 4.59 (0.819)
     - 4.59 (0.987)
     - 4.59 (1.045)

The largest single offset is 9.8 to 11.8 mV at every point. The bench steps
its input by 2 mV, so differences of about 0.2 mV are within its
resolution. The sweep ran with FLAG at 5 fF; the deck carries 40 fF now,
which cannot move the decision.

8.5 Test stacks
---------------

Each test stack is the data stack's devices twice over in series. With the
search devices at 1.0 um the doubled stack conducted 0.53 unit at tt (a DC
run at 0.85 V, schematic), 4.4 mV over half a step, from the short-channel
excess of the doubled length. One search device of twice the length
(0.15/2.3 um) tracked the unit worse over the corners, 0.488 to 0.549 unit
against 0.513 to 0.530 for the doubled stack. With both stacks at the same
length the shift missed half a step by up to 3.6 mV (schematic), because
the ML's stack moves its line through the upper half of a step and the RL's
through the lower half, where the steps are smaller. The ML's stack is drawn
at 1.08 um and the RL's at 1.04 um, later 1.03 um. A length of 1.035 um was
snapped to 1.04 um by the device generator, and LVS passed within its
tolerance while schematic and drawing disagreed, so lengths stay on a
0.01 um grid.

On the trim bench the RL's stack at 1.04 um fell 3.6 mV short of half the
step at ff at D_HR 3 and lay 2.0 mV over it at ss. At 1.03 um it reads 3.3 mV
short at ff and 2.3 mV over at ss. The doubled stack leaves saturation at a
higher line level than the unit stack, most of all at ff (3.20 mV short
with CP at 5.30 ns, section 8.10), so its shift
spreads by about 5.6 mV over the corners at D_HR 3 and no length puts it
within 3 mV at both ss and ff. The row ``test_shift`` stays in
``signoff/pending`` with these four attempts. The trim from flags sees the
mean of both stacks' errors, and its code lies within one code of the level
procedure's at every corner (row ``flag_code_error``).

With TMR high the ML moves by 1.4 to 4.2 mV at code 4, and the RL by 0.7 to
3.7 mV with TMM high. The lines are coupled at the compare instant by about
4 to 5 % of the other line's movement on the extracted slice (2.4 % on the
schematic), and code 7 alone shows the same ratio (RL down 22 mV, ML down
0.9 mV), so the coupling is the sense path's and not the test stacks'. The
held-off copies add about 0.7 mV (schematic, with and without them). The
movement is common to both test pins and cancels in the mean of the two
change codes. Row ``ml_code_shift`` holds the code's movement of the ML with
the test pins low, and the bench also prints it with TMR high.

In the drawn slice the ML test replica's VDD route on Metal4 first crossed
the RL pull-up's Metal4 track, and LVS merged ``pull_rl`` into VDD; it now
runs on Metal4 to 4.7 um below the axis and then on Metal3. Abutted chain
joints failed the Metal1 minimum area in 12 places until a Metal1 strip
joined each to the shield side.

8.6 Trim range
--------------

With the trim core at 4.5 um the level procedure's centring codes were 4, 6,
3, 6 and 4 at tt, ss, ff, sf and fs, so at ss and sf less than one code lay
above the centre. The thick-oxide legs weigh 0.047 unit a code at ss and
0.088 at ff, so the centring code spreads in proportion to itself over the
corners. A 3.8 um core (schematic) centred tt at 3.0 to 3.3, and the drawn
3.9 um core gives 3, 5, 2, 5 and 3 (trim record, extracted), two codes from
either end at ff, ss and sf. Codes 3 to 4 at every corner are out of reach
with these legs.

8.7 Trim from flags on the bench
--------------------------------

Two test words need up to six bisection searches for each test pin, so
slots planned before the run would have cost 12 to 14 searches. The trim
bench now adds each search between halts, so the next code follows from the
flags just read. A stop set at a transient's own end halted the next
circuit's transient in the same process, seen in the tests, so no stop is
set at the end and every load starts with ``delete all``. Failing the whole
bench on an undecided flag voided every row of the bench; only the figures
that come from the flags are now left out, with the reason printed. A
mismatch sample is told from a corner by signoff's seed and by the mismatch
sections that the header loads, and a disagreement of the two fails the run.

8.8 Margins at one RF code
--------------------------

An RF stack switched on adds its floating channel to both lines. At ss, ML(1)
read 970.5 mV in the search at D_HR 0 and 968.1 mV at D_HR 1, so a margin
composed across the two codes read 2.5 mV high. The trim bench, its record
and the slice bench's steps now take both levels of a pair from searches at
one D_HR. The model's level table holds the ML against distance alone, so
the model still composes ML across RF codes, and its agreement row includes
that effect.

8.9 Repeated time points
------------------------

One ff sample of the latch bench wrote 275.7 ns four times, with values a
few nV apart, and a fs sample had stopped the post on the same kind of
repeat. Rows at the same time are now merged, keeping the last, when they
agree within 1e-6 of each column's span; a larger difference fails.

8.10 Settling with the test stacks
----------------------------------

The clean-clone run of the test stacks and the new trim range read a
settling error of 3.003 mV at ss against the 3 mV row (``settle`` bench,
extracted slice), where section 8.3 had read 2.89 mV. The worst search is
D_HR 0 at distance 1 and code 4, where both lines carry the fewest
conducting stacks and move slowest; a single ss run of the bench gave the
same 3.0033 mV. The slice now carries both test stacks, their held-off
copies and the trim core of 3.9 um; how much of the rise each of these
brings was not measured.

CP now rises 0.05 ns later, at 5.30 ns, and IG falls at 5.90 ns, 0.6 ns
after CP as before. The settle bench gives 2.85 mV at ss and the slice bench
a search time of 3.995 ns and a flag delay of 0.542 ns at ss (single ss runs
with ``signoff sim``, extracted slice), so the step costs 0.05 ns of the
0.55 ns left in the 4.5 ns search-time budget and stays inside the plan's
window of about 3.8 ns from IG to CP. The model's window, the logic bench's
pulses and the flow's earliest FLAG change moved with it, and ``make trim``,
``make model-levels``, ``make model-sweep`` and ``make plots`` were run
again. The supply bench's step-start sweep ran with CP at 5.25 ns and was
not run again; its step starts keep one step whose edge spans CP.

The clean-clone run of 2026-12-21 with CP at 5.30 ns read 2.85 mV of
settling at ss, and every row met but ``test_shift`` (3.20 mV at ff, open
in ``signoff/pending``). The whole of ``.ci/run`` took 2,507 s (41.8
minutes), over its 30-minute aim; the nanta spec check took 2,069 s of wall
time and its faults 377 s, while other work shared the machine. The CPU
times of the benches that changed in this stage, from that run, are below.
The supply bench runs late in signoff's order, behind the locked rows'
trim samples and latch samples, and sets the tail, and
``latch_offset_corner`` adds 30 latch runs at ff.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Bench
     - Run
     - CPU time
   * - trim
     - trim from flags and level procedure, 5 corners
     - 192 to 278 s
   * - trim
     - trim from flags only, 16 samples at tt
     - 144 to 242 s
   * - supply
     - trim from flags and 66 step searches, 5 corners
     - 548 to 602 s
   * - model
     - 2 phases and Icarus, 5 corners
     - 147 to 203 s
   * - flow
     - OpenROAD flow and OpenSTA
     - 303 s

9 Writes in a search cycle, read-back and refresh
=================================================

9.1 Write window
----------------

A word is written in the back half of a search cycle with its word line high
from 7.0 to 9.0 ns and WD and WDB changed at 0.2 ns with the other pins. A
sweep of the word line's edges on the extracted slice with its m = 15 copy
(``hidden_window`` bench, once at tt and ss, outside CI) gave no wrong flag
at any of its 16 points. The stored level, against the same data written in
a write cycle, stayed within 6.7 mV at tt and 5.2 mV at ss for a rise from
6.0 to 7.25 ns, and within 13.9 and 8.0 mV for a fall from 8.75 to 9.5 ns. A
rise at 7.5 ns (a 1.5 ns pulse) lost 16.2 mV at ss, and a fall from 9.75 ns
on lost 22 to 26 mV at tt. Falls from 9.25 ns on are read after the next
cycle's data change at 10.2 ns, so those levels include about 14 mV of its
coupling, and no bench separates the two yet. The window's late edge is set
by the level and not by a flag. The sweep, and the read-back runs at ss
and sf of section 9.3, held the data-line re-drive of section 9.2. The
``hidden_write`` bench took 106 to 124 s
a corner and ``hidden_window`` 216 s at tt and 172 s at ss.

9.2 Data lines on the macro's rails
-----------------------------------

The replica cells of the RF, trim and test stacks are written from the
macro's own VDD, and the data cells were written from WD, driven from the
controller's rail. With a supply step held across the word line's fall at ss
(``hidden_supply`` bench, outside CI), the data cells stored 93.1 mV above
the replicas with VDD down and 56.7 mV below with VDD up, until the next
write, although no flag went wrong. WD and WDB are now re-driven in
``line_drivers`` from the macro's rails with the SL buffer's sizing, which
gives 16.0 and -11.3 mV. The slice bench's margin at ss (47.35 mV) and the
retention bench's at ff (45.86 mV) did not move, and the array at tt read no
wrong flag.

With 146 ports and VDD last, ngspice renamed the VDD port of
``line_drivers``, as it had done for ``nanta_array``, and left the data lines
undriven at about -0.05 V: 17 wrong flags in ``hidden_supply`` at ss and one
at every window point. VDD and VSS are now the first ports of
``line_drivers``.

The re-drive adds 128 transistors to every bench that holds the drivers.
Iteration counts hardly moved (slice at ss 11,855 against 11,826), but the
retention bench at ff took 291 s against 202 s in the clean-clone run of
section 8.10, on a busier machine, so the single-slice benches may run 20 to
40 % longer (estimate). One inverter a line with active-low data pins would
halve the added devices and was not tried.

9.3 Read-back and its guard
---------------------------

The ``readback`` bench writes a ternary word on the extracted slice, waits
25 us, and reads it with two single-bit searches per position at D_HR 0, then
again with TMR high at code 0. At ff and 85 C every bit read right in both
passes (457 s). Run once at ss and sf outside CI, it read right as well (374
and 398 s). The guard sits 0.80 of a step below ML(0) at ff and 0.85 at ss
and sf, against the plan's three quarters, because code 0 alone already
places the RL about 0.3 of a step below ML(0). A healthy bit then clears the
guard by 31.9 mV at ff, 14.8 mV at ss and 16.2 mV at sf, about three latch
sigmas at the slow corners, so a healthy cell with a large latch offset can
be reported. A guard nearer three quarters of a step needs about code -3 at
ss, outside the range.

9.4 Model
---------

The model bench repeats its 32 level searches with both test pins high, and
the RL and ML of those searches give the test-stack tables. The extra
searches doubled the bench's cost, to 353 to 388 s a corner (with other runs
on the machine). With both pins high each test level carries the other
pin's held-off channel, and four searches with one pin high check it: the
model's error there is at most 7.65 mV (ss), against 5.90 mV for the plain
levels. Exact one-pin levels would need 17 more searches.

The droop's share was first taken against the level table, which gave 0.972
at 5 and 50 us alike at tt: the retention word's masks place its lines about
10 mV higher than the table's word, more than the droop moves them. The share
is now taken within the retention run against its own searches at 5 us, so
any droop before 5 us is not in the model. The model sweep's 544 searches
span 5.4 us, so drooped levels differed between repeated reads and stopped
its read-twice check; the sweep now runs without droop, with a separate run
at set ages. Two ``make`` calls at once rebuilt the phony ``layout`` target
under each other, so ``model-levels`` runs its benches from one ``make
-j2``.

9.5 Controller with a copy
--------------------------

A controller that keeps a copy of every word in 512 latches
(``sg13g2_dlhq_1``), writes host words through in the back half of the
cycle, refreshes one word every 128 clocks (20.48 us a word at 100 MHz) with
a refresh slot that yields to a host write for up to 32 clocks, runs the
read-back check in idle clocks (about 646 clocks) and the trim from flags on
request (52 clocks), was written and run in Icarus around the model. Its
logic bench, with level tables made for the purpose and not committed, gave
no failure, a longest interval of 20.53 us between writes of a word, no
search lost, a trim code within one code of the level table's centre, the
check reporting a cell stuck low in both passes, and a word whose writes
never reach the macro caught at 32.05 us.

It is not in ``rtl/``. Three flow runs missed the 40,000 um2 cell area: a die
of 320 um failed placement at 55,300 um2; a die of 360 um with area-driven
synthesis reached 52,200 um2 synthesised and 76,000 um2 after clock-tree
synthesis, with -2.7 ns on WDB0; and with WD and WDB registered, 60,800 um2
synthesised, -0.675 ns of setup slack on WSEL12 after clock-tree synthesis,
and the run stopped in detailed routing after over 45 CPU minutes, against
the 15 that a run may take. A synthesis alone put the copy at 15,800 um2, its
word port at 4,500 um2 and the read-back check at 7,800 um2, beside today's
12,900 um2, so the budget needs a smaller check and a cheaper gating of the
latch enables than this first cut has; the 15,000 um2 that clock-tree
synthesis added is thought to come from the 16 gated latch enables, which
was not confirmed. The macro's side of the refresh (the write window, the
data lines on the macro's rails and the read-back) is built and met, and the
controller's rows stand in ``signoff/pending``.

Further failures met on the way: the first cut synthesised to 64,700 um2
with a separate read port and 443 flip-flops; ``ready`` rose during reset
(37 reports of the reset testbench); write bursts with gaps never forced a
refresh, so the bench now writes on every clock; WD and WDB driven from the
latch port missed timing by 8.9 ns, because a latch open in the clock's low
half reached the pins.

9.6 CPU
-------

The clean-clone run of 2026-12-21 with the write window, the read-back, the
data-line re-drive and the model's test-stack levels ended in ``SIGNOFF
OPEN`` on ``signoff/nanta.toml`` (only ``test_shift`` open) and ``SIGNOFF
PASS`` on ``signoff/word_slice.toml``. The whole of ``.ci/run`` took 3,431 s
(57.2 minutes), against 41.8 minutes before this stage and the 30-minute aim:
the nanta spec check took 2,564 s of wall time and its faults 777 s, because
the trim-core fault reruns the model bench, whose cost doubled. Every run
stayed under the 15 CPU minutes that a run may take. The times of that run
are below, each the CPU time that the bench prints or ngspice's transient
analysis time.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Bench
     - Run
     - CPU time
   * - slice
     - 5 corners
     - 145 to 211 s (87 to 96 s in section 6)
   * - settle
     - ss
     - 369 s (306 s)
   * - array
     - 5 corners
     - 525 to 552 s
   * - power
     - tt
     - 240 s (231 s)
   * - retention
     - ff
     - 230 s (191 s)
   * - trim
     - 5 corners; 16 samples at tt
     - 211 to 311 s; 164 to 275 s
   * - supply
     - 5 corners
     - 626 to 682 s (548 to 602 s)
   * - model
     - 5 corners
     - 415 to 456 s (147 to 203 s)
   * - hidden_write
     - 5 corners
     - 95 to 112 s (new)
   * - readback
     - ff
     - 368 s (new)

The slice bench's rise is larger than the 128 re-drive transistors explain by
iteration count; how much of it comes from the re-drive and how much from
the load of the run was not separated. One inverter a data line with
active-low pins, which halves the added devices, and a model bench that
takes its test-stack levels in ``make model-levels`` only, are the next
steps for CI time.

