# NANTA

NANTA is a 16-word by 16-bit ternary content-addressable memory macro on the
IHP SG13G2 open PDK. It flags every stored word whose Hamming distance to the
search word is at most a programmable D_HR (0 to 3), once every 10 ns, for the
lookup engine of a network switch. Each bit keeps its value and complement in
two 2T gain cells with a MIM capacitor on the storage node. Each word has a
ratioed NOR match line (ML) and its own symmetric reference line (RL), built
from the same stacks, poly pull-up and reset. A preamplifier isolates the two
lines from a clocked StrongARM latch, which decides ML against RL at the
compare instant. The macro carries its own decoupling, 100 pF behind a 3 ohm
damping resistor. The word slice is drawn in Magic and every bench that holds
a slice simulates its extracted netlist. A synchronous 100 MHz controller,
`nanta_ctrl`, registers the search, trim and write requests and returns the
flags masked by a valid bit per word with the index of the lowest hit, and a
real-number SystemVerilog model, `nanta_model`, carries the line levels of
every corner.

```
 SL/SLB, WD/WDB  RF  TRIM  TMR TMM           IG RS CP pins
      |          |     |     |   |                |
 +----v----------v-----v-----v---v---------+ +----v----------+
 | line_drivers (macro VDD)                | | clock_drivers |
 +----+----------+-----+-----+---+---------+ +--+----+----+--+
      |          |     |     |   |            IGB  RSI  CPI
      |  WL<w>   |     |     |   |              |    |    |
 +----v----v-----v-----v-----v---v--------------v----v--+ |
 | ML: 16 tcam_bit, RF and trim stacks held off,        | |
 |     test_stack_ml (TMM), test_stack_rl held off      | |
 | RL: 16 mirror_bit, RF stacks, trim stack,            | |
 |     test_stack_rl (TMR), test_stack_ml held off      | |
 |     (replica cells written by WL<w>)                 | |
 +-----------+-----------------+------------------------+ |
             ML                RL                         |
             +--> strongarm_latch <-----------------------+
                        |
                     FLAG<w>
```

## Results

Every figure below comes from the last `bash .ci/run` in a clean clone on
2026-12-21 (`make check`, 57.2 minutes on 8 cores, `signoff run` on
`signoff/nanta.toml` and `signoff/word_slice.toml`), at the corners given.
The worst corner is named where a row runs at several. "Extracted" means that the bench holds the drawn
word slice as extracted by signoff (capacitance only), with the line and
clock drivers and the array level from their schematics and estimated wire
loads. "Schematic" means the cell's xschem netlist alone. The limits are the
specification's; rows marked (project) are the project's own budgets.

| Figure | Limit | Result | Source | Bench | Corners |
|---|---|---|---|---|---|
| Wrong flags, whole 16 x 16 macro, D_HR 0 to 3 | 0 | 0 | extracted | array | tt, ss, ff, sf, fs |
| Wrong flags, one slice, 14 searches | 0 | 0 | extracted | slice | tt, ss, ff, sf, fs |
| Wrong flags, one slice, drawn-slice sign-off | 0 | 0 | extracted | slice (word_slice) | tt, ss, ff |
| Search time, IG to FLAG at mid-rail, FLAG into 40 fF | 5 ns (4.5 project) | 4.00 ns | extracted | slice | ss |
| CP to FLAG (project) | 1.0 ns | 0.54 ns | extracted | slice | ss |
| Search time under supply steps (project) | 5 ns | 4.42 ns (ss) | extracted | supply | tt, ss, ff, sf, fs |
| Wrong flags with the key edge at 1.4 to 1.5 ns, the controller's latest (project) | 0 | 0 | extracted | slice_late | ss |
| Settling of ML - RL at compare (project) | 3 mV | 2.85 mV | extracted | settle | ss |
| Kickback, ML - RL movement to the decision (project) | 10 mV | 7.47 mV (ff) | extracted | slice | tt, ss, ff, sf, fs |
| Margin at compare at the code found from flags | 30 mV | 43.2 mV (fs) | extracted | trim | tt, ss, ff, sf, fs |
| Margin at compare at code 4 (stretch) | 30 mV | 43.2 mV (fs) | extracted | trim | tt, ss, ff, sf, fs |
| Wrong, undecided or late flags over every search of the trim bench (project) | 0 | 0 | extracted | trim | tt, ss, ff, sf, fs |
| ML shift with the trim code, test pins low (project) | 2 mV | 0.49 mV (ss) | extracted | trim | tt, ss, ff, sf, fs |
| Test stack shift against half the step (project) | 3 mV | 3.20 mV (ff), open | extracted | trim | tt, ss, ff, sf, fs |
| Centring code from either end of the trim range (project) | 2 codes | 2 (ff) | extracted | trim | tt, ss, ff, sf, fs |
| Code from flags against the level procedure's (project) | 1 code | 1 (ff, fs) | extracted | trim | tt, ss, ff, sf, fs |
| Margin at the code found from flags with mismatch, 16 samples | 15 mV | 38.5 mV (smallest) | extracted | trim | tt |
| Latch offset sigma, 30 samples, worst common mode | 6 mV | 4.83 mV (tt), 5.95 mV (ff) | schematic | latch | tt, ff |
| Latch offset sigma at 0.66 V and at VDD (project) | 6 mV | 3.04 and 4.75 mV | schematic | latch | tt |
| Wrong flags 5 us and 50 us after writing | 0 | 0 and 0 | extracted | retention | ff, 85 C |
| Storage-node droop in 5 us and 50 us | | 21.3 and 48.9 mV | extracted | retention | ff, 85 C |
| Wrong flags under supply steps, 66 searches | 0 | 0 | extracted | supply | tt, ss, ff, sf, fs |
| Margin under supply steps | 15 mV | 29.8 mV (ss) | extracted | supply | tt, ss, ff, sf, fs |
| Wrong flags of a word written in the back half of a search cycle and its neighbour, that cycle and the next (project) | 0 | 0 | extracted | hidden_write | tt, ss, ff, sf, fs |
| Stored level of that write against a write cycle's (project) | 20 mV | 7.81 mV (ff) | extracted | hidden_write | tt, ss, ff, sf, fs |
| Bits read back other than written 25 us after the write, without and with the guard (project) | 0 | 0 and 0 | extracted | readback | ff, 85 C |
| Supply current, every word mismatching | 2.5 mA (2.0 project) | 1.67 mA | extracted | power | tt |
| Model against transistors, largest level error at distances 0 to 4 | 20 mV | 6.62 mV (ff) | model, extracted | model | tt, ss, ff, sf, fs |
| Model margin at code 4, the centre of the trim range (project) | 30 mV | 40.3 mV (fs) | model | model | tt, ss, ff, sf, fs |
| Wrong flags of the model bench, transistors over all 40 searches and model over the 8 reference searches (project) | 0 | 0 and 0 | extracted, model | model | tt, ss, ff, sf, fs |
| Control logic testbench failures, 81,600 checks with each of the tt and ss level tables | 0 | 0 | RTL | logic | |
| Control logic outputs X or Z after reset | 0 | 0 | RTL | logic | |
| Control logic routing DRC, antenna and unrouted nets | 0 | 0 | routed | flow | |
| Control logic worst slack, slow and fast corner, 5 % derate | 0 ns | 0.164 and 0.117 ns | routed | flow | slow, fast Liberty |
| Slice DRC errors, LVS | 0, match | 0, match | layout | word_slice | |
| Planted faults caught: bit 0 paired with SL (flags), RL replicas written from VSS in the layout script (LVS), trim core at half a unit (reference_centre), D_HR 1 coded as 110 (logic_bench) | 4 | 4 | extracted, layout, RTL | word_slice, model, logic | |

The drawn slice measures 275.3 by 14.6 um. The controller has 758 cells in a
180 by 180 um block. `signoff/pending` lists the test stack's shift at ff
(3.20 mV against 3 mV) and the parts not built yet (the controller's copy of
the words with its refresh, read-back check and trim from flags, and their
rows), so that run ended in `SIGNOFF OPEN` on `signoff/nanta.toml` and
`SIGNOFF PASS` on `signoff/word_slice.toml`. Only `SIGNOFF PASS` is signed
off.

## Commands

Build every netlist and the slice layout, and run the whole 16-word macro at
the typical corner, printing its flag table:

    make

Run the tests and the sign-off on every configuration in `signoff/` (the
command that CI runs; about 57 minutes on 8 cores):

    make check

Sweeps and records that are too long for CI run once as make targets:
`make latch-sweep` (latch offset against input common mode), `make
supply-sweep` (supply-step start against margin at every corner), `make
crossings` (the corners the ranges allow beyond the five, on each block's
shortest bench), `make trim` (the trim procedure at every corner with the
RL at every code, into `doc/trim.rst`), `make model-levels` (the model's
level tables from the model and retention benches at every corner), `make
model-sweep` (the model at every D_HR, distance and code, into
`doc/model_sweep.rst`), `make hidden-window` (the word line's edges of a
write in a search cycle), `make hidden-supply` (a supply step across such a
write), `make logic`, `make flow` and `make plots` (the datasheet's
figures).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem cells and symbols: `gain_cell`, `tcam_bit`, `mirror_bit`, `ref_stack`, `test_stack_ml`, `test_stack_rl`, `trim_stack`, `strongarm_latch` |
| `spice/` | hand-written levels above the cells: `word_slice`, `line_drivers`, `clock_drivers`, `macro_decap`, `nanta_array` |
| `layout/` | `word_slice.tcl`, the Magic script that draws the slice, and `png.py` for its picture |
| `rtl/` | `nanta_ctrl.sv` (control logic), `nanta_model.sv` (real-number model) and `levels/`, the model's level table of each corner |
| `flow/` | `config.mk` and `constraint.sdc` for the stock OpenROAD flow of `nanta_ctrl`, and its Tcl scripts |
| `benches/` | ngspice decks (`latch.sp` and `latch_sweep.sp` are hand-written, the others are written by `nanta/decks.py` from `tests/cases/`) and the Icarus testbenches of the model and the control logic |
| `nanta/` | Python package: stimulus, deck writer, measurements, the libngspice runner, the trim procedures (from flags and from levels) and their bench, the supply bench, records, latch post steps, model bench and the droop of its level tables, logic bench and flow bench |
| `signoff/` | sign-off configurations, the locked limits copies, the pending list, and `crossings/` for the corners run once outside CI |
| `tests/` | pytest tests, `cases/` (inputs the project writes), `faults/` (planted faults) |
| `doc/` | datasheet, design review, design notes, figures |

## Tools

The project needs ngspice 45 with its shared library, xschem, Magic, Netgen,
KLayout, Icarus Verilog 13, Yosys, OpenROAD with OpenSTA and the
OpenROAD-flow-scripts under `$FLOW_HOME` (ihp-sg13g2 platform), the IHP SG13G2
PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest (and matplotlib for
`make plots` and `make model-sweep`), and `signoff`, the sign-off command
installed on the machine. `signoff run` judges every row of the specification,
with DRC, LVS and extraction for the drawn slice. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.
