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
isolates the lines from a clocked StrongARM latch. Two skewed buffers set and
reset an SR latch that holds the decision until the next compare, and FLAG is
a NOR of the latch state and the reset, so a falling flag follows the
StrongARM through two gates. The macro carries its own decoupling, 100 pF of
MOS capacitance behind a 3 ohm damping resistor.

Each line also carries two test stacks of half a unit, one switched by TMR on
the RL and one by TMM on the ML, each with a copy held off on the other line,
so that either pin puts the same floating channels on both lines. They are
the data stack's devices twice over in series. Both pins are low in normal
use. A test pin high lowers its line by half a step, which lets the trim be
found from the flags alone (section 6).

The block diagram below shows one word slice and the parts shared by all 16.
The search, reference and trim lines are re-driven inside the macro from its
own supply, so a supply step moves the pull-ups and the stack gates together.

.. code-block:: text

    SL/SLB pins  RF pins  TRIM, TMR, TMM pins   IG RS CP pins
         |          |         |                    |
    +----v----------v---------v---+         +------v--------+
    | line_drivers (macro VDD)    |         | clock_drivers |
    +----+----------+---------+---+         +--+----+----+--+
         |          |         |              IGB  RSI  CPI
    WL<w> WD WDB    |         |                |    |    |
    +----v----------v---------v----------------v----v--+ |
    | ML: 16 tcam_bit, RF and trim stacks held off,     | |
    |     TMM test stack, TMR test stack held off       | |
    | RL: 16 mirror_bit, RF stacks, trim stack,         | |
    |     TMR test stack, TMM test stack held off       | |
    |     (replica cells written by WL<w>)              | |
    +-----------+-----------------+--------------------+  |
                ML                RL                  |
                +--> strongarm_latch <----------------+
                           |
                        FLAG<w>

Each word is one drawn slice, shown below.

.. figure:: word_slice_layout.png

   The drawn word slice, 275.3 by 14.6 um: pull-ups at the left, the sixteen
   bit columns with ML above and RL below the axis, the test stacks, the
   reference and trim stacks, the trim legs, the preamplifier loads and the
   latch at the right (``make layout-png``).

The macro comes with ``nanta_ctrl``, a synchronous 100 MHz controller that
registers the search word, mask, D_HR and trim code, drives the search and
write pins, and returns the flags masked by a valid bit per word together with
an any-hit bit and the index of the lowest flagged word (section 4). A
real-number SystemVerilog model of the macro, ``nanta_model``, carries the
line levels of every corner and stands in for the transistors in the
controller's testbench and in sweeps too long for ngspice (section 7).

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
   * - TMR, TMM
     - in
     - VDD
     - test pins: high lowers the RL (TMR) or the ML (TMM) by half a step;
       low in normal use, used by the trim from flags
   * - WL0 to WL15
     - in
     - 0 to 2.5 V
     - word lines
   * - WD0 to WD15, WDB0 to WDB15
     - in
     - VDD
     - write value and complement, re-driven inside the macro from its own
       VDD and VSS like SL and SLB; both low writes don't care
   * - RS, IG, CP
     - in
     - VDD
     - reset, interrogate and compare pulses
   * - FLAG0 to FLAG15
     - out
     - VDD
     - high when the word's distance is at most D_HR

In ``spice/nanta_array.spice`` VDD and VSS are the first two ports, followed by
the word lines, data, search, RF, trim, test, clock and flag pins in the order
of the table.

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
     - 5.30
   * - IG falls, pull-ups and preamplifier off
     - 5.90
   * - CP falls, latch precharges
     - 9.5

SL, SLB, RF, the trim code and the test pins may settle as late as 1.5 ns, as
RS falls, which is the limit that the controller's constraints hold its pins
to. FLAG is valid at IG + 5 ns (7.0 ns), where the controller takes it, with
40 fF of route and input load, at every corner and under the supply steps of
section 5. The slice
bench run with their edges at 1.4 to 1.5 ns read no wrong flag at ss (row
``flags_late_key``).

A write cycle lasts 4 ns. RS stays high, WD and WDB are set at 0.0 ns, one word
line is high from 0.5 to 2.5 ns, and the data is held until 3.0 ns.

A word can also be written in the back half of a search cycle, with its word
line high from 7.0 to 9.0 ns, after FLAG has been taken, and WD and WDB
changed with the other pins at 0.2 ns and held to the next cycle's pin
change. The search of that cycle reads the old word and the search of the
next cycle the new one. The system's pulse generator would make this word
line from a fourth pulse, WP, high from 7.0 to 9.0 ns, which gates the
one-hot word select at the 2.5 V level shifters outside the macro. On the
extracted slice with its m = 15 copy, such writes in a search, an idle and a
TMR cycle gave no wrong flag in that cycle or the next, and stored within
7.8 mV of a write cycle's level at every corner (rows ``hidden_write_flags``
and ``hidden_write_level_mv``, ``hidden_write`` bench, clean-clone run of
section 5). A sweep of the word
line's edges at tt and ss (``hidden_window`` bench, run once outside CI)
kept every flag right and the level within 14 mV for a rise from 6.0 to
7.25 ns and a fall from 8.75 to 9.5 ns. The controller of this release
still writes in write cycles (section 4). A word's flag is undefined until the word has
been written once, because its replica cells hold no charge before that, and
the flags are undefined until the first compare.

.. figure:: search_tt.png

   ML, RL, compare clock and flag for four searches of the slice bench at tt
   on the extracted slice, from the slice run of ``make plots``, drawn by
   ``nanta.plots``.

4 Control logic
===============

``rtl/nanta_ctrl.sv`` is synthesisable SystemVerilog. Its clock edge starts
the macro cycle, so one search can be taken on every edge. A write takes
three clocks, with WD and WDB set a whole clock before the word select rises
and held a whole clock after it falls. Between operations WD and WDB keep
their last value, because a select over data lines left both low would store
don't care. RS, IG and CP are not driven by the controller. They come from
the system's pulse generator on the same clock, which must hold RS high, with
no IG or CP pulse, in every clock in which a WSEL bit is high, because every
transistor bench writes so. The logic testbench holds RS high through all
three clocks of a write. The 2.5 V word-line level shifters lie outside the
macro and take the one-hot select WSEL.

The ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Function
   * - clk
     - in
     - 100 MHz clock; its rising edge starts the macro cycle
   * - rst_n
     - in
     - reset, asserted asynchronously and released through two flip-flops
   * - search, key[15:0], mask[15:0], dhr[1:0]
     - in
     - search request with its word, mask (1 masks the bit) and D_HR, taken
       on a rising clk while ready
   * - trim_load, trim_code[2:0]
     - in
     - trim load request with its code, taken on a rising clk while ready
   * - write, write_addr[3:0], write_data[15:0], write_care[15:0]
     - in
     - write request, taken on a rising clk while ready; a care bit of 0
       stores don't care
   * - ready
     - out
     - high when a request can be taken; low in the first two clocks of a
       write
   * - hit_valid
     - out
     - high for the clock in which hits, any_hit and hit_index belong to a
       new search
   * - hits[15:0], any_hit, hit_index[3:0]
     - out
     - flags masked by the valid bits, their OR and the lowest flagged word
   * - SL, SLB, RF1 to RF3, TRIM, WD, WDB, WSEL
     - out
     - macro pins of section 2; WSEL goes to the word-line level shifters
   * - TMR, TMM
     - out
     - test pins of section 2, driven low
   * - FLAG[15:0]
     - in
     - macro flags

The registers are given in the table below. Every request is taken only
while ready is high, and the host holds it until then, so a request made in
the clocks after reset or during a write waits instead of being lost. A write
and a search requested on the same edge take the write, because a dropped
search shows as a missing hit_valid while a dropped write would leave no
trace.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 52

   * - Register
     - Width
     - Reset
     - Loaded
   * - SL, SLB
     - 16 + 16
     - 0
     - every edge: key and its complement, both low where masked, when a
       search is taken, else all low
   * - RF1 to RF3
     - 3
     - 000
     - when a search is taken (000, 100, 110, 111 for D_HR 0 to 3)
   * - TRIM
     - 3
     - 4
     - when a trim load is taken
   * - WD, WDB
     - 16 + 16
     - 0
     - when a write is taken (data and its complement, both low where the
       care bit is 0), then held
   * - write address
     - 4
     - 0
     - when a write is taken
   * - WSEL
     - 16
     - 0
     - one-hot in the second clock of a write
   * - valid
     - 16
     - 0
     - the word's bit is set as its select pulse ends
   * - hits, any_hit, hit_index
     - 16 + 1 + 4
     - 0
     - at edge k + 1 after a search taken at edge k, from FLAG and valid
   * - hit_valid
     - 1
     - 0
     - high in the clock after edge k + 1
   * - ready
     - 1
     - 0
     - low in the first two clocks of a write

A search taken at edge k drives SL, SLB and RF from edge k. The macro decides
at CP in that cycle, and FLAG, valid by 7.0 ns after the edge at every corner
(IG at 2.0 ns plus the 5 ns search time), is registered at edge k + 1. The
results hold until the next search. A write taken at edge j sets WD and WDB
in clock j, raises WSEL in clock j + 1 and holds the data with WSEL low in
clock j + 2, and the next request is taken at edge j + 3.

The logic bench (``logic``, ``nanta/logic.py``) runs two Icarus testbenches
of ``nanta_ctrl``. The first, around ``nanta_model``, runs once with the tt
and once with the ss level table at its own supply. It drives 5,486 cycles of
random and directed writes and searches at every D_HR with don't-care and
mask bits (every D_HR at distances D_HR and D_HR + 1, all words hit, no word
hits, only the highest word hits, rewrites, trim loads, and loads made just
after reset and during a write) and compares every result with its own copy
of the stored words. It checks
the valid bits, the priority encoder, WD and WDB setup and hold of a whole
clock around every WSEL pulse, WSEL one-hot and never high in a search cycle,
SL and SLB never both high, and RF a thermometer code. The second runs 12
resets with the inputs at X or random values, one of them during a select
pulse, and counts every output bit that is X or Z after reset. The flow bench
(``flow``, ``nanta/flow.py``) runs the kit's stock OpenROAD flow on the
controller with ``flow/config.mk`` and ``flow/constraint.sdc``, then times
the routed netlist with its extracted parasitics at the slow (1.08 V, 125 C)
and the fast (1.32 V, -40 C) Liberty corner, one at a time, with a 5 % derate.
Pins to the macro must settle 1.5 ns after the clock edge, FLAG arrives by
7.0 ns, and host ports are timed at half a cycle. The results of the
clean-clone run of section 5 are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 60 14 14 12

   * - Figure (bench)
     - Limit
     - Result
     - Source
   * - Failures of the self-checking testbench, 76,114 checks at each of
       the tt and ss tables (logic)
     - 0
     - 0
     - RTL
   * - Output bits X or Z after reset, 7,848 checks (logic)
     - 0
     - 0
     - RTL
   * - Routing DRC, antenna and unrouted nets (flow)
     - 0
     - 0
     - routed
   * - Worst slack at the slow corner, setup 0.150, hold 0.294 ns (flow)
     - 0 ns
     - 0.150 ns
     - routed
   * - Worst slack at the fast corner, setup 0.881, hold 0.124 ns (flow)
     - 0 ns
     - 0.124 ns
     - routed
   * - Cells, cell area (flow)
     -
     - 757, 12,888 um2
     - routed

The controller has 135 flip-flops and is placed in a 180 by 180 um block (a
139.7 by 136.1 um core at 68 % utilisation). Its worst setup path at the slow
corner runs from the TRIM[2] register to its pin, which it reaches at
1.35 ns, 0.81 ns of it in the clock tree.

5 Electrical characteristics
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
   * - Search time, IG to FLAG at mid-rail, ns (slice)
     - 5; 4.5 at ss (project)
     - 3.74
     - 4.00
     - 3.63
     - 3.85
     - 3.88
     - extracted
   * - CP to FLAG, ns (slice, project)
     - 1.0 at ss
     - 0.33
     - 0.54
     - 0.24
     - 0.42
     - 0.45
     - extracted
   * - Latch decision after CP, ns (slice)
     - 0.6
     - 0.21
     - 0.33
     - 0.19
     - 0.29
     - 0.29
     - extracted
   * - Wrong flags with the key edge at 1.4 to 1.5 ns (slice_late)
     - 0 at ss
     - \-
     - 0
     - \-
     - \-
     - \-
     - extracted
   * - Settling of ML - RL at compare, mV (settle, project)
     - 3 at ss
     - \-
     - 2.85
     - \-
     - \-
     - \-
     - extracted
   * - Kickback, mV (slice, project)
     - 10
     - 1.92
     - 0.87
     - 7.47
     - 1.06
     - 1.81
     - extracted
   * - Smallest step, V(3) - V(4), mV (trim)
     - 
     - 117.5
     - 97.0
     - 117.6
     - 96.8
     - 93.0
     - extracted
   * - Trim code found from flags (trim)
     - 
     - 3
     - 4
     - 3
     - 4
     - 4
     - extracted
   * - Margin at code 4, mV (trim, stretch)
     - 30
     - 54.4
     - 46.8
     - 45.8
     - 46.6
     - 43.2
     - extracted
   * - Margin at the code found from flags, mV (trim)
     - 30
     - 57.4
     - 46.8
     - 52.8
     - 46.6
     - 43.2
     - extracted
   * - Wrong, undecided or late flags, every search of both words (trim)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - ML shift with the trim code, test pins low, mV (trim, project)
     - 2
     - 0.20
     - 0.49
     - 0.32
     - 0.27
     - 0.34
     - extracted
   * - Test stack shift against half the step, mV (trim, project)
     - 3
     - 2.54
     - 2.33
     - 3.20
     - 1.90
     - 1.06
     - extracted
   * - Centring code from either end of the range, codes (trim, project)
     - 2 at least
     - 3
     - 3
     - 2
     - 3
     - 3
     - extracted
   * - Code from flags against the level procedure's, codes (trim, project)
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1
     - extracted
   * - Wrong flags under supply steps, 66 searches (supply)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Margin under supply steps, mV (supply)
     - 15
     - 42.7
     - 29.8
     - 44.6
     - 30.2
     - 32.7
     - extracted
   * - Search time under supply steps, ns (supply, project)
     - 5
     - 3.90
     - 4.42
     - 3.71
     - 4.12
     - 4.14
     - extracted
   * - Macro rail noise, quiet searches, mV (supply)
     - 
     - 28.0
     - 19.0
     - 38.8
     - 23.2
     - 19.7
     - extracted
   * - Wrong flags of a word written in the back half of a search cycle
       and its neighbour, that cycle and the next (hidden_write, project)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Stored level of that write against a write cycle's, mV
       (hidden_write, project)
     - 20
     - 6.9
     - 5.5
     - 7.8
     - 7.1
     - 5.7
     - extracted
   * - Bits read back other than written, 25 us after the write, without /
       with the guard (readback, project)
     - 0 / 0
     - \-
     - \-
     - 0 / 0
     - \-
     - \-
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
     - 21.3 / 48.9
     - \-
     - \-
     - extracted
   * - Supply current, every word mismatching, mA (power)
     - 2.5; 2.0 (project)
     - 1.67
     - \-
     - \-
     - \-
     - \-
     - extracted
   * - Model against transistors, largest level error at distances 0 to 4, mV (model)
     - 20
     - 4.92
     - 5.92
     - 6.62
     - 5.09
     - 4.52
     - model, extracted
   * - Wrong flags of the model bench, transistors over all 40 searches /
       model over the 8 reference searches (model)
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - extracted / model
   * - Model margin at code 4, the centre of the trim range, mV (model, project)
     - 30
     - 51.6
     - 46.3
     - 44.1
     - 46.9
     - 40.3
     - model

With mismatch, the smallest margin at the code found from flags over 16
samples at tt is 38.5 mV against a 15 mV limit, and every sample trimmed
(trim bench, extracted, codes 1 to 6). The latch offset sigma over 30
mismatch samples is 4.83 mV at tt at the worst input common mode, 40 mV
below VDD, 3.04 mV at 0.66 V and 4.75 mV at VDD, and 5.95 mV at ff at its
worst common mode, against 6 mV (latch bench, schematic of the latch alone).
The drawn slice has no DRC error, matches its schematic in LVS, and reads no
wrong flag extracted at tt, ss and ff (``signoff run
signoff/word_slice.toml``).

The model rows compare the model, built from the level table of the first
phase of the model bench, with the transistors of its second phase in the same
ngspice run (section 7).

The crossings beyond the five corners (ss at 1.32 V and 0 C, ff at 1.08 V and
85 C, and each transistor corner against the opposite passives) were run once
on the slice, trim and latch benches; every row they feed is met, and the
table is in ``doc/notes.rst``, section 4.

The macro has no feedback amplifier and no self-biased block: the
preamplifier is an open-loop resistively loaded pair whose tail is biased by
the enable level, and every other block is switched by the clocks.

6 Trim
======

The reference is trimmed by a 3-bit code shared by all words. The trim stack
on every RL has an always-on thin-oxide core (0.15/3.9 um) and thick-oxide
legs of nominally 1/16, 2/16 and 4/16 of a unit stack, switched by T0 to T2.
The legs weigh about 0.05 unit a code at ss and 0.09 at ff, so the code that
centres the reference spreads over the corners in proportion to itself, and
the core places it at 2 to 4, at least two codes from either end of the range
at every corner (row ``code_headroom``). The ML carries the same stack with
its gates held off, so the code moves the ML by less than 1 mV (row
``ml_code_shift``).

6.1 Trim from flags
-------------------

A part finds its code from its own flags with the two test pins. With TMR
high the RL sits half a step lower, so a word at distance D_HR + 1 flags once
the code has taken the RL below the middle of its two ML levels. With TMM high
the ML sits half a step lower, and a word at distance D_HR flags from the same
code. The mean of the two change codes cancels the test stacks' common error,
and the median over the test words averages the words' own mismatch and
their latch offsets. The procedure is given below. Every flag is taken where
the controller takes it, at IG + 5 ns.

1. Write the test words. A search key must place each of them at distance
   D_HR + 1 and another at distance D_HR.
2. Use D_HR 3, where the step is smallest at every corner.
3. With TMR high, search the key at distance D_HR + 1 and step the code by
   bisection from code 4 until each word's flag is known on both sides of
   its change. A word's change code is the half code between its last code
   with flag 0 and its first with flag 1. Three searches resolve a change at
   codes 1.5 to 6.5 and four one at 0.5.
4. With TMR low and TMM high, do the same with the key at distance D_HR.
5. For each pin take the median change code over the words. A word whose
   flag does not change within codes 0 to 7 is left out of that median, and
   the trim fails, leaving the code at 4, when more than half of the words
   are left out.
6. Load the code nearest the mean of the two medians, the lower one on a
   tie, and return both test pins low.

The trim bench (``trim``) runs this procedure on two words that mismatch the
keys at disjoint sets of bits, in one ngspice run on the extracted slice.
``make trim`` runs it at every corner, together with the level procedure of
section 6.2 and the RL at every code, into ``doc/trim.rst``. The codes and
margins of that record are given below. Every margin is the smaller of the two
words, with both ML levels of each D_HR read in searches at that D_HR.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 14 16 16 18

   * - Corner
     - Level code
     - Flag code
     - Flag centre
     - Margin at code 4 (mV)
     - Margin at flag code (mV)
     - Flag searches
   * - tt
     - 3
     - 3
     - 3.50
     - 54.4
     - 57.4
     - 6
   * - ss
     - 4
     - 4
     - 4.50
     - 46.7
     - 46.7
     - 8
   * - ff
     - 2
     - 3
     - 2.75
     - 45.8
     - 52.8
     - 6
   * - sf
     - 4
     - 4
     - 4.50
     - 46.6
     - 46.6
     - 8
   * - fs
     - 3
     - 4
     - 3.75
     - 43.2
     - 43.2
     - 6

Each test stack's shift of its own line at compare lies within 2.6 mV of half
the step at D_HR 3 at every corner but ff, where the RL's stack falls 3.2 mV
short (row ``test_shift``, listed in ``signoff/pending``). The code found
from flags lies within one code of the level procedure's at every corner (row
``flag_code_error``).

The trim bench's 16 mismatch samples at tt trim from flags alone, each in one
ngspice run that draws its own mismatch for every device of both words
(clean-clone run of section 5). Every sample found a code, from 1 to 6, and
the smallest margin at its code is 38.5 mV against the 15 mV limit. In three
samples (7, 12 and 15) one word changed its flag above code 7 with TMR high
and was left out of that median, as step 5 allows. The two words' change
codes under one pin differ by up to five codes within a sample (the words'
own stack and latch mismatch), so the bench's two words are the least that
the procedure can run on, and a part takes its medians over more words.

6.2 Level procedure
-------------------

The level procedure reads the line levels, which a part cannot bring out, so
it serves characterisation and the comparison of row ``flag_code_error``
only. In the same run as the trim from flags, it reads ML(D_HR), ML(D_HR + 1)
and the RL of every D_HR at code 4, then finds by bisection on word 0, with
T0 to T2 stepped between searches, the code whose smallest margin over D_HR
0 to 3 is largest. Over D_HR 0 to 3 the smallest ML(D_HR) - RL rises with
the code and the smallest RL - ML(D_HR + 1) falls with it, so three probes
bracket the code where they cross.

.. figure:: trim_curve.png

   Smallest margin of word 0 at every code and corner, with the code found
   from flags circled, and the RL of each D_HR about the midpoint of its two
   ML levels at tt (``make trim`` runs, extracted slice; drawn by
   ``nanta.plots`` in ``make plots``).

7 Model
=======

``rtl/nanta_model.sv`` is a real-number model of the macro with the pins of
``nanta_array``. For each word it counts the conducting stacks n, one for
every stored value bit with SLB high and one for every stored complement bit
with SL high, so don't-care and masked bits never count. At CP rising it takes
ML = T_ML(n) and RL = T_RL(D_HR, code) from the level table of its corner and
decides FLAG = (ML - RL + offset > 0), which reaches the pin after the
table's flag delay and holds until the next decision. The tables hold lines
that were reset and then pulled up for 3.30 ns with every pin settled, so a
decision is X unless RS pulsed since the last compare, SL, SLB, RF and TRIM
settled before RS fell, and IG rose at least 3.30 ns before CP. The offset of each word
is zero, or a fixed-seed normal draw when ``+offset_sigma_mv`` is given. A
bit is stored as WL falls, and becomes X if WD or WDB changed from 0.5 ns
before WL rose to 0.5 ns after it fell. FLAG is X for a word never written,
for IG low or RS high at CP, for both test pins high, for an RF code that is
not a thermometer code, for any unknown bit that counts, and for a supply
more than 5 % away from the table's. With TMR high the RL comes from the
table's RL with the RL's test stack on, T_RL,TMR(D_HR, code), and with TMM
high the ML from T_ML,TMM(n), so the model runs the trim from flags.

The stored levels droop with the time t since the word's last write. Every
level L of the word is read at the effective distance share(t) x(L), where
x(L) is the distance at which the fresh T_ML gives L, and share(t) is the
stacks' current relative to the fresh word, linear between 1 at the write
and the table's entries at 5 us and 50 us. A word whose last write is older
than the table's retention time gives X. The entries come from the retention
bench at each corner and its own temperature, run by ``make model-levels``:
the share at 50 us is 0.9995 at tt and 0.9976 at ff, and the retention time
is 50 us at every corner, so the droop moves the model's margins by at most
0.1 mV before a word gives X (``doc/model_sweep.rst``). A task ``stick_low(word, position,
complement)`` holds one gain cell's level at zero from then on, as a
defective cell, for the control logic's testbench.

The level tables ``rtl/levels/CORNER.txt`` come from the model bench
(``model``, ``nanta/model.py``) at each corner through ``make model-levels``.
In one ngspice run on the extracted slice, the bench first writes a word of
plain bits and searches it 32 times, every D_HR at every code with the
mismatches from bit 0 upwards and the distance cycling over 0 to 16. The ML
levels at compare give T_ML, the RL levels give T_RL, and the slowest flag
after CP gives the flag delay (0.51 ns at tt, 0.78 ns at ss, 0.40 ns at ff,
0.63 ns at sf and 0.66 ns at fs, from the CP pin to the flag's half swing,
``make model-levels``).
The same 32 searches with both test pins high give T_RL,TMR from the RL and
T_ML,TMM from the ML. It then writes a second word with don't-care bits and searches it with masked
bits and mismatches from bit 15 downwards, at distances D_HR and D_HR + 1 for
every D_HR, at the code that the trim rule picks from the first phase. The
model runs in Icarus on the same writes and searches with the table of the
first phase, and the bench prints the largest difference between the model's
and the transistors' ML and RL (row ``model_agreement``), the model's margin
at that code and at code 4 (row ``reference_centre``), the wrong, undecided or
late flags of the transistors over every search of both phases (row
``model_bench_flags``) and the model's wrong flags on the reference searches
(row ``model_flags``). The results are in the table of section 5. Neither the
model nor the transistors gave a wrong flag at any corner.

``make model-sweep`` runs the model alone at every D_HR against distances 0
to 16 at every code and corner, 544 searches a corner, into
``doc/model_sweep.rst``. The model gives no wrong flag at any code or corner,
and its smallest margin is 20.3 mV, at ff and code 7.

.. figure:: model_levels.png

   ML against distance and the RL of each D_HR at the trimmed code, at each
   corner, from the model's level tables (``make model-sweep``; the tables
   come from the model bench on the extracted slice).

8 Refresh and read-back
=======================

The storage nodes droop through the write devices and the storage gates. The
retention bench writes a word, holds the data lines at its complement, and
searches every D_HR 5 us and 50 us later at ff and 85 C, on the extracted
slice (clean-clone run of section 5).

The stored ones step down by about 18 mV within 0.6 ns of the data lines
going to the complement just after the write, the only event at that time,
so the step is read as coupling from the data lines. The schematic, without
the drawn wiring, showed 6.1 mV of droop in 5 us in all. Leakage then takes
about 3 mV in the next 5 us and 30 mV in 50 us. The largest droop is therefore 21.3 mV at 5 us and 48.9 mV at 50 us,
and every flag was right at both times with 45.9 mV of margin. The plan
budgets 50 mV of droop, so the refresh interval is 50 us at ff and 85 C, and
a refresh must rewrite every valid word at least every 25 us, which leaves a
factor of two.

A refresh must write each word from a copy kept by the controller, never
from what the lines read back: a stored one that has drooped far enough
reads as don't care at both values, and writing that back would lose the bit
without a sign. The macro takes such a write in the back half of a search
cycle (section 3), so a refresh need cost no search. The controller of this
release keeps no copy and does not refresh, so the system must rewrite every
valid word within 25 us (see section 9).

A stored word is read back through its flags. A search at D_HR 0 with one
unmasked bit of value v flags every word whose bit is v or don't care, so
two searches per position read each bit as 0, 1 or X, and 32 searches read
the whole array. The same reads with TMR high at code 0 place the reference
further below the match level, as a guard that reports a weakened cell
before it is lost. On the extracted slice at ff and 85 C, 25 us after the
write, every bit of a ternary word read back right, with and without the
guard (rows ``readback_errors`` and ``readback_guard_errors``, ``readback``
bench). The guard sits 0.80 of a step below ML(0) at ff and 0.85 at ss and
sf, not three quarters, so a healthy bit clears it by 31.9 mV at ff but only
by 14.8 mV at ss and 16.2 mV at sf (``readback`` bench run once at ss and sf
outside CI, extracted). A part that runs the guard at the slow corners can
therefore report a healthy cell with a large latch offset.

The replica of each test stack carries two storage gates on its node, so it
leaks about twice as fast as a data cell. The trim from flags is run right
after its test words are written, as in the trim bench, and the droop of the
test replicas was not simulated.

9 Open items
============

``signoff/pending`` lists what is not met or not built yet, and CI prints it.
The test stack on the RL falls 3.20 mV short of half the step at D_HR 3 at
ff, against 3 mV (row ``test_shift``, trim bench, extracted, clean-clone run
of section 5), after the four lengths recorded in ``doc/notes.rst``, section
8.5.

The controller does not yet keep a copy of the words, refresh them, run the
read-back check or the trim from flags. A first controller that does was run
in Icarus but needs 52,200 to 60,800 um2 of cells against 40,000 and did not
finish its flow within a run's CPU limit (``doc/notes.rst``, section 9.5).
Until it lands, the system must rewrite every valid word within 25 us, which
with this controller's write cycles costs searches. The macro's side of the
refresh, the write in the back half of a search cycle and the read-back, is
built and meets its rows.

The plan's budgets that are not met (latch offset sigma of 5 mV, trim
residual of 3 mV at ff) are recorded with their figures in
``doc/notes.rst``, section 5.
