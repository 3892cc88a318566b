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

The figures below come from schematic simulations (estimated wire loads, no
extraction) made by ``signoff sim`` on the benches named in the table.

The table below lists each row of the specification with its limit and the
result at each corner. A dash marks a corner at which the row is not judged.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Parameter (bench)
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Wrong flags, 16 x 16 macro (array)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wrong flags, one slice (slice)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Search time, ns (slice)
     - 5
     - 3.91
     - 4.84
     - 3.60
     - 4.06
     - 4.28
   * - Margin after trim, mV (trim)
     - 30
     - 54.9
     - 40.8
     - 56.5
     - 39.9
     - 35.6
   * - Margin before trim, mV (trim, stretch)
     - 30
     - 48.7
     - 36.1
     - 53.5
     - 36.0
     - 51.9
   * - Smallest step V(0) - V(1), mV (slice)
     -
     - 108
     - 85
     - 111
     - 83
     - 122
   * - Wrong flags under supply steps (supply)
     - 0
     - 0
     - 1
     - 0
     - 0
     - 1
   * - Margin under supply steps, mV (supply)
     - 15
     - 12.9
     - 6.9
     - 29.2
     - 28.7
     - 4.7
   * - Wrong flags after 5 us / 50 us (retention)
     - 0
     - \-
     - \-
     - 0 / 0
     - \-
     - \-
   * - Supply current, mA (power)
     - 2.5
     - 1.10
     - \-
     - \-
     - \-
     - \-

With mismatch, the smallest margin after trim over 16 samples at tt is
46.0 mV against a 15 mV limit (trim bench). The latch offset sigma over 30
mismatch samples at tt is 5.14 mV against a 6 mV limit (latch bench). The
supply-step rows are not met and stand open.


5 Trim
======

The reference is trimmed by a 3-bit code shared by all words. The trim stack
on every RL has an always-on core of a quarter unit and thick-oxide legs of
nominally 1/16, 2/16 and 4/16 of a unit stack, switched by T0 to T2, so code 4
places the RL half a step below the ML level at D_HR. The ML carries the same
stack with its gates held off, so the code never moves the ML.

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

TRIM_TABLE

.. figure:: levels_tt.png

   ML levels at compare against distance, and the RL against trim code at
   D_HR = 0 (trim bench at tt, schematic).

.. figure:: search_tt.png

   ML, RL, compare clock and flag for four searches of the slice bench at tt
   (schematic).

6 Refresh
=========

The storage nodes droop through the write devices and the storage gates. The
retention bench writes a word, holds the data lines at its complement, and
searches every D_HR 5 us and 50 us later at ff, 85 C.

At ff and 85 C the largest storage-node droop is 6.1 mV in 5 us and 54 mV in
50 us (retention bench, schematic), and every flag was right at both times,
with 45 mV of margin at code 4. The plan's droop budget of 50 mV therefore
allows a refresh interval of about 45 us at the fast corner. A refresh
controller is later work.

7 Open items
============

Every row of the specification that is not met yet, and every part that is not
built yet, stands in ``signoff/pending`` with its reason.
