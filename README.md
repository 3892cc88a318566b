# NANTA

NANTA is a 16-word by 16-bit ternary content-addressable memory macro on the
IHP SG13G2 open PDK. It flags every stored word whose Hamming distance to the
search word is at most a programmable D_HR (0 to 3), once every 10 ns, for the
lookup engine of a network switch. Each bit keeps its value and complement in
two 2T gain cells with a MIM capacitor on the storage node. Each word has a
ratioed NOR match line (ML) and its own symmetric reference line (RL), built
from the same stacks, poly pull-up and reset. A preamplifier isolates the two
lines from a clocked StrongARM latch, which decides ML against RL at the
compare instant. The word slice is drawn in Magic and every bench that holds a
slice simulates its extracted netlist.

```
 SL/SLB pins  RF pins  TRIM pins      IG RS CP pins
      |          |         |               |
 +----v----------v---------v---+    +------v--------+
 | line_drivers (macro VDD)    |    | clock_drivers |
 +----+----------+---------+---+    +--+----+----+--+
      |          |         |         IGB  RSI  CPI
 WL<w> WD WDB    |         |           |    |    |
 +----v----------v---------v-----------v----v--+ |
 | ML: 16 tcam_bit, RF and trim stacks held off | |
 | RL: 16 mirror_bit, RF stacks, trim stack     | |
 |     (replica cells written by WL<w>)         | |
 +-----------+-----------------+---------------+  |
             ML                RL                  |
             +--> strongarm_latch <----------------+
                        |
                     FLAG<w>
```

## Results

The table below gives the main figures of the first complete circuit. Every
figure comes from a schematic simulation (estimated wire loads, no extracted
layout), made by `signoff sim` on the bench named, at the corner given. The
limits are the specification's. Rows marked open stand in `signoff/pending`.

| Figure | Limit | Result | Bench | Corner |
|---|---|---|---|---|
| Wrong flags, whole 16 x 16 macro, D_HR 0 to 3 | 0 | 0 | array | tt, ss, ff, sf, fs |
| Wrong flags, one slice, 14 searches | 0 | 0 | slice | tt, ss, ff, sf, fs |
| Search time, interrogate to latched flag | 5 ns | 4.84 ns | slice | ss |
| Margin at compare after trim | 30 mV | 35.6 mV (worst, fs) | trim | tt, ss, ff, sf, fs |
| Margin at compare before trim (stretch) | 30 mV | 36.0 mV (worst, sf) | trim | tt, ss, ff, sf, fs |
| Margin after trim with mismatch, 16 samples | 15 mV | 46.0 mV (smallest) | trim | tt |
| Latch offset sigma, 30 samples | 6 mV | 5.14 mV | latch | tt |
| Wrong flags 5 us after writing | 0 | 0 | retention | ff |
| Wrong flags 50 us after writing (stretch) | 0 | 0 | retention | ff |
| Storage-node droop in 5 us | | 6.1 mV | retention | ff |
| Wrong flags under supply steps | 0 | 1 at ss and fs (open) | supply | tt, ss, ff, sf, fs |
| Margin under supply steps | 15 mV | 4.7 mV at fs (open) | supply | tt, ss, ff, sf, fs |
| Supply current, every word mismatching | 2.5 mA | 1.10 mA | power | tt |

The model's agreement, the control logic and its flow, the slice layout and
the planted faults are not built yet; see `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem cells and symbols: `gain_cell`, `tcam_bit`, `mirror_bit`, `ref_stack`, `trim_stack`, `strongarm_latch` |
| `spice/` | hand-written levels above the cells: `word_slice`, `line_drivers`, `clock_drivers`, `macro_decap`, `nanta_array` |
| `layout/` | `word_slice.tcl`, the Magic script that draws the slice, and `png.py` for its picture |
| `benches/` | ngspice decks; `latch.sp` and `latch_sweep.sp` are hand-written, the others are written by `nanta/decks.py` from `tests/cases/` |
| `nanta/` | Python package: stimulus, deck writer, measurements, trim procedure and supply benches |
| `signoff/` | sign-off configurations, the locked limits copies, the pending list, and `crossings/` for the corners run once outside CI |
| `tests/` | pytest tests, `cases/` (inputs the project writes), `faults/` (planted faults) |
| `doc/` | datasheet, design review, design notes, figures |

## Tools

The project needs ngspice 45 with its shared library, xschem, Magic, Netgen,
KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest
(and matplotlib for `make plots`), and `signoff`, the sign-off command
installed on the machine. `signoff run` judges every row of the specification,
with DRC, LVS and extraction for the drawn slice. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

## Commands

Build every netlist and the slice layout, and run the whole 16-word macro at
the typical corner, printing its flag table:

    make

Run the tests and the sign-off on every configuration in `signoff/` (the
command that CI runs):

    make check

Sweeps and records that are too long for CI run once as make targets:
`make latch-sweep` (latch offset against input common mode), `make
supply-sweep` (supply-step start against margin at every corner), `make
crossings` (the corners the ranges allow beyond the five, on each block's
shortest bench), `make trim` and `make plots`.
