.. ----------------------------------------------------------------------------
.. datasheet.rst  NANTA ternary gain-cell CAM macro
.. ----------------------------------------------------------------------------

=========================================
NANTA 16 x 16 ternary gain-cell CAM macro
=========================================

1 Description
=============

NANTA stores 16 ternary words of 16 bits and flags, in every 10 ns search
cycle, each word whose Hamming distance to the search word is at most D_HR.
D_HR runs from 0 to 3. Stored don't-care bits and masked search bits never
count. It is built on the IHP SG13G2 PDK and runs from a 1.08 to 1.32 V supply
between 0 and 85 C, with word lines at 2.5 V.

Each bit holds its value and its complement in two 2T gain cells. A cell is a
thick-oxide write device (sg13_hv_nmos, 0.3/0.6 um) onto the gate of a
minimum-area storage device (sg13_lv_nmos, 0.15/0.13 um), with a 2 x 2 um MIM
capacitor on the storage node. The storage device sits in series with a search
device (0.15/1.0 um) on the word's match line (ML), so a stack conducts exactly
on a mismatching bit. The ML is a ratioed NOR line: a 7.3 kohm poly pull-up
behind a pMOS switch fights one conducting stack for every mismatching bit.
Because the pull-up is linear and the stacks are saturated, the level at the
compare instant steps down by nearly equal steps with distance (about 105 mV
at ss and 145 mV at tt).

Every word has its own reference line (RL) with the same pull-up, reset and
stacks. A mirror of each bit's two stacks, with grounded storage gates, carries
the same search channels as the ML for any mask. Three reference stacks enabled
by the D_HR thermometer code RF1 to RF3, and an always-on trim stack, take
their storage gate from replica gain cells that the word's own word line writes
to one at every write. The ML carries the same reference stacks on replicas
written to zero, and the same trim stack held off by its gates. Both lines
therefore rise alike and need no dummy capacitance (the symmetric NOR technique
of the paper "Proposal of a Hamming Distance Search CAROM with Symmetric
NOR-Architecture", Section 3.3). A preamplifier, enabled while IG is high,
isolates the lines from a clocked StrongARM latch, and a NOR SR latch behind two
inverters holds the word's flag until the next compare. The macro carries its
own decoupling, 100 pF of MOS capacitance behind a 3 ohm damping resistor.

2 Pins
======

The macro pins are listed below. All logic levels are at VDD except the word
lines.

.. list-table::
   :header-rows: 1
   :widths: 20 8 14 58

   * - Pin
     - Dir
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - core supply
   * - SL0 to SL15, SLB0 to SLB15
     - in
     - VDD
     - search value and complement; both low masks the bit
   * - RF1, RF2, RF3
     - in
     - VDD
     - D_HR thermometer code (000, 100, 110, 111 for D_HR 0 to 3)
   * - T0, T1, T2
     - in
     - VDD
     - reference trim code, shared by all words (T2 is the MSB)
   * - WL0 to WL15
     - in
     - 0 to 2.5 V
     - word lines
   * - WD0 to WD15, WDB0 to WDB15
     - in
     - VDD
     - write value and complement; both low writes don't care
   * - RS, IG, CP
     - in
     - VDD
     - reset, interrogate and compare pulses
   * - FLAG0 to FLAG15
     - out
     - VDD
     - high when the word's distance is at most D_HR

In ``spice/nanta_array.spice`` VDD and VSS are the first two ports, followed by
the word lines, data, search, RF, trim, clock and flag pins in the order of the
table.

3 Timing
========

A search cycle lasts 10 ns. The events below are at the pins, with 100 ps edges
from 50 ohm sources, as every bench drives them.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Event
     - Time (ns)
   * - RS rises, ML and RL discharged
     - 0.0
   * - SL, SLB, RF and trim code change
     - 0.2
   * - RS falls
     - 1.5
   * - IG rises, pull-ups on
     - 2.0
   * - CP rises, latch decides
     - 5.25
   * - IG falls, pull-ups and preamplifier off
     - 5.85
   * - CP falls, latch precharges
     - 9.5

A write cycle lasts 4 ns. RS stays high, WD and WDB are set at 0.0 ns, one word
line is high from 0.5 to 2.5 ns, and the data is held until 3.0 ns. Searches
and writes use separate cycles. A word's flag is undefined until the word has
been written once, because its replica cells hold no charge before that, and
the flags are undefined until the first compare.

4 Electrical characteristics
============================

The figures below come from the last ``bash .ci/run`` in a clean clone on
2026-12-21 (``make check``, ``signoff run signoff/nanta.toml``), each from
the bench named
at the corner of its column. "Extracted" means that the bench holds the drawn
word slice as extracted by signoff (capacitance only) with the drivers and the
array level from their schematics and estimated wire loads; "schematic" means
the cell's xschem netlist alone. A dash marks a corner at which the row is
not judged. The corners are tt at 1.20 V and 27 C, ss and sf at 1.08 V and
0 C, ff at 1.32 V and 85 C, and fs at 1.08 V and 85 C, with the word lines at
2.5, 2.25 and 2.75 V.

.. list-table::
   :header-rows: 1
   :widths: 34 9 8 8 8 8 8 12

   * - Parameter (bench)
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - Source
   * - Wrong flags, 16 x 16 macro, D_HR 0 to 3 (array)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Wrong flags, one slice, 14 searches (slice)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Search time, IG to latched flag, ns (slice)
     - 5 at ss
     - 4.06
     - 4.60
     - 3.81
     - 4.25
     - 4.30
     - extracted
   * - Latch decision after CP, ns (slice)
     - 0.6
     - 0.21
     - 0.34
     - 0.19
     - 0.31
     - 0.29
     - extracted
   * - Settling of ML - RL at compare, mV (settle)
     - 3 at ss
     - \-
     - 2.76
     - \-
     - \-
     - \-
     - extracted
   * - Kickback, mV (slice)
     - 10
     - 3.19
     - 0.70
     - 8.87
     - 0.89
     - 3.94
     - extracted
   * - Smallest step, V(3) - V(4), mV (trim)
     - 
     - 117.6
     - 97.4
     - 117.6
     - 97.2
     - 93.0
     - extracted
   * - Trim code chosen (trim)
     - 
     - 4
     - 6
     - 3
     - 6
     - 4
     - extracted
   * - Margin before trim, mV (trim, stretch)
     - 30
     - 58.0
     - 43.2
     - 50.4
     - 43.1
     - 45.8
     - extracted
   * - Margin after trim, mV (trim)
     - 30
     - 58.0
     - 47.2
     - 57.6
     - 47.2
     - 45.8
     - extracted
   * - ML shift with the trim code, mV (trim)
     - 2
     - 0.49
     - 0.16
     - 0.44
     - 0.13
     - 0.45
     - extracted
   * - Wrong flags under supply steps, 56 searches (supply)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Margin under supply steps, mV (supply)
     - 15
     - 42.2
     - 28.7
     - 47.4
     - 29.2
     - 32.4
     - extracted
   * - Macro rail noise, quiet searches, mV (supply)
     - 
     - 27.8
     - 18.7
     - 36.8
     - 23.0
     - 19.4
     - extracted
   * - Wrong flags 5 us / 50 us after writing (retention, 85 C)
     - 0
     - \-
     - \-
     - 0 / 0
     - \-
     - \-
     - extracted
   * - Storage-node droop in 5 us / 50 us, mV (retention, 85 C)
     - 
     - \-
     - \-
     - 21.3 / 49.0
     - \-
     - \-
     - extracted
   * - Supply current, every word mismatching, mA (power)
     - 2.5
     - 1.58
     - \-
     - \-
     - \-
     - \-
     - extracted

With mismatch, the smallest margin after trim over 16 samples at tt is
41.7 mV against a 15 mV limit (trim bench, extracted). The latch offset sigma
over 30 mismatch samples at tt is 5.30 mV at the worst input common mode of
1.185 V, 3.78 mV at 0.66 V and 4.73 mV at VDD, against 6 mV (latch bench,
schematic of the latch alone). The drawn slice has no DRC error, matches its
schematic in LVS, and reads no wrong flag extracted at tt, ss and ff
(``signoff run signoff/word_slice.toml``).

The crossings beyond the five corners (ss at 1.32 V and 0 C, ff at 1.08 V and
85 C, and each transistor corner against the opposite passives) were run once
on the slice, trim and latch benches; every row they feed is met, and the
table is in ``doc/notes.rst``, section 4.

The macro has no feedback amplifier and no self-biased block: the
preamplifier is an open-loop resistively loaded pair whose tail is biased by
the enable level, and every other block is switched by the clocks.

5 Trim
======

The reference is trimmed by a 3-bit code shared by all words. The trim stack
on every RL has an always-on core of a quarter unit and thick-oxide legs of
nominally 1/16, 2/16 and 4/16 of a unit stack, switched by T0 to T2, so code 4
places the RL half a step below the ML level at D_HR. The ML carries the same
stack with its gates held off, so the code moves the ML by at most 0.49 mV
(row ``ml_code_shift``).

The procedure (bench ``trim``, ``make trim`` at tt) runs in one ngspice run:

1. Write the test word once.
2. At code 4, search at distances 0 to 4 and read ML(0) to ML(4) and the RL
   of every D_HR at the compare instant.
3. Find the code by bisection, stepping T0 to T2 between searches: each probe
   searches every D_HR once at the probed code and reads its RL. Over
   D_HR 0 to 3, the smallest ML(D_HR) - RL rises with the code and the
   smallest RL - ML(D_HR + 1) falls with it; bisection brackets the code where
   they cross and keeps the code read whose smaller margin is larger.
4. Read every D_HR at the chosen code; the margin after trim is the smallest
   ML - RL distance to the flag boundary over all D_HR, read in this run.

The table gives, for the trim bench at each corner, the ML at distances 3
and 4 and the RL of D_HR = 3 at each code that the bisection probed (a dash
marks a code not probed), with the code chosen. One code moves the RL by
about 6 mV at tt, 8 mV at ff, 5 mV at fs and 3.5 mV at ss and sf. At tt and
fs the bisection probed codes 6 and 5 and kept code 4. All figures are from
the clean-clone run of section 4, on the extracted slice.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10

   * - Corner
     - ML(3) (V)
     - ML(4) (V)
     - RL, code 2 (V)
     - RL, code 3 (V)
     - RL, code 4 (V)
     - RL, code 5 (V)
     - RL, code 6 (V)
     - Code

   * - tt
     - 0.772
     - 0.655
     - \-
     - \-
     - 0.714
     - 0.708
     - 0.702
     - 4

   * - ss
     - 0.760
     - 0.662
     - \-
     - \-
     - 0.717
     - 0.713
     - 0.710
     - 6

   * - ff
     - 0.865
     - 0.747
     - 0.814
     - 0.805
     - 0.797
     - \-
     - \-
     - 3

   * - sf
     - 0.759
     - 0.662
     - \-
     - \-
     - 0.716
     - 0.713
     - 0.709
     - 6

   * - fs
     - 0.739
     - 0.646
     - \-
     - \-
     - 0.693
     - 0.688
     - 0.683
     - 4

The margins before and after trim are in the table of section 4. Over the 16
mismatch samples at tt the procedure chose codes 2 to 5; in 2 of the 16 the
margin after trim (the smallest over both words of the bench) is below the
margin before, by 1.6 and 5.2 mV, because the code is set on word 0 alone.

.. figure:: levels_tt.png

   ML levels at compare against distance, and each D_HR's RL about the
   midpoint of its two ML levels at every code that the procedure probed
   (trim bench at tt, extracted slice, clean-clone run of section 4; drawn
   by ``nanta.plots``, the last step of ``make plots``, from that run).

.. figure:: search_tt.png

   ML, RL, compare clock and flag for four searches of the slice bench at tt
   (extracted slice, clean-clone run of section 4; drawn by ``nanta.plots``,
   the last step of ``make plots``, from that run).

.. figure:: word_slice_layout.png

   The drawn word slice, 274.5 by 14.6 um: pull-ups at the left, the sixteen
   bit columns with ML above and RL below the axis, the reference and trim
   stacks, the trim legs, the preamplifier loads and the latch at the right
   (``make layout-png``).

6 Refresh
=========

The storage nodes droop through the write devices and the storage gates. The
retention bench writes a word, holds the data lines at its complement, and
searches every D_HR 5 us and 50 us later at ff and 85 C, on the extracted
slice (clean-clone run of section 4).

The stored ones step down by about 18 mV within 0.6 ns of the data lines
going to the complement just after the write, the only event at that time,
so the step is read as coupling from the data lines. The schematic, without
the drawn wiring, showed 6.1 mV of droop in 5 us in all. Leakage then takes
about 3 mV in the next 5 us and 30 mV in 50 us. The largest droop is therefore 21.3 mV at 5 us and 49.0 mV at 50 us,
and every flag was right at both times with 49.8 mV of margin. The plan
budgets 50 mV of droop, so the refresh interval is 50 us at ff and 85 C. A
refresh controller is not part of the macro.

7 Open items
============

Every row of the specification that is not met yet, and every part that is not
built yet, stands in ``signoff/pending`` with its reason.
