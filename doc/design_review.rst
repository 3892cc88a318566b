.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=====================
NANTA design review
=====================

1 Review of the plan
====================

The plan was reviewed before any circuit was designed. Each finding below was
shown with a failing case and fixed in the plan before the first circuit. The
table gives the failing case, its severity, the fix and the bench, row or run
that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A half-width trim core with 1, 2 and 4/16 legs made code 4 give 0.75
       unit and a one-sided range, so a 5 % weaker ML left 19 to 22 mV of
       margin at D_HR = 3.
     - Fails margin
     - Quarter-unit always-on core and legs of 1/16, 2/16 and 4/16 unit in
       ``trim_stack``, sized by simulated level, not drawn width.
     - ``trim`` bench prints the RL level at every code (``rl_code_0_v`` to
       ``rl_code_7_v``); rows ``margin``, ``margin_mismatch``.
   * - 2
     - Only V(3) - V(4) was budgeted, but the first step V(0) - V(1) is the
       smallest (60 mV at sf in a trial sizing).
     - Fails margin
     - Every step is budgeted, trim is centred at the D_HR with the smallest
       step, and the margin is the minimum over D_HR 0 to 3.
     - ``slice`` bench prints ``step_0_mv`` to ``step_3_mv``; the ``trim``
       bench picks its D_HR from the smallest step; rows ``margin``,
       ``margin_mismatch``.
   * - 3
     - RF stacks gated from VDD while a stored one sits 0.10 to 0.18 V lower,
       so one trim code could not serve every D_HR (25.6 mV at ss), and a
       supply step moved RL gates but not storage nodes.
     - Fails flags, margin and supply rows
     - ``ref_stack`` and ``trim_stack`` take their storage gate from replica
       gain cells written by the word's own WL; the ML carries the same stacks
       on replicas written to zero.
     - Rows ``flags``, ``margin``, ``supply_margin``, ``retention``.
   * - 4
     - The lv storage gate's tunnelling current (0.86 nA for a 0.4/0.4 um gate
       at ff, 85 C) drooped the node 0.27 V in 5 us.
     - Fails retention
     - Minimum-area storage gate (0.15/0.13 um) with a 2 x 2 um MIM capacitor
       on the storage node.
     - ``retention`` bench prints ``droop_5us_mv``; rows ``retention`` and
       ``retention_long``.
   * - 5
     - Every unmasked search device hangs its channel on the ML. With no such
       channels on the RL, the ML lagged by up to 62 mV at compare and flags
       depended on the mask.
     - Fails flags and model rows
     - ``mirror_bit`` puts the same search devices, storage gates grounded, on
       the RL.
     - ``slice`` bench holds an unmasked and a mostly masked key at the same
       distance (searches 10 to 13 of ``tests/cases/slice.toml``); row
       ``model_agreement`` once the model exists.
   * - 6
     - At ff and 85 C a conducting search device charges its stack node, which
       couples onto a stored zero and makes 16 matching stacks leak 0.29 unit.
     - Fails margin
     - The MIM capacitor of finding 4 limits the coupling; the leakage of 16
       matching stacks is budgeted at 0.05 unit.
     - ``slice`` bench search 9 (exact match, every bit unmasked, D_HR = 0),
       run at every corner by row ``flags``.
   * - 7
     - The 2 um2 latch input gates kicked an unequal pair of lines by 87 mV
       differential and flipped a flag whose settled difference was 30 mV.
     - Fails flags
     - Symmetric lines, a 10 mV kickback budget, and sampling switches if the
       budget is missed.
     - ``slice`` bench reads ML - RL through the latch decision: its flags and
       ``kickback_mv``, the largest movement against the expected decision.
   * - 8
     - SL, SLB and RF drove the stack gates from the pins while the pull-ups
       sat on the macro supply, so a 100 mV VDD step took 35 mV of margin.
     - Fails supply_margin
     - ``line_drivers`` re-drive SL, SLB, RF and TRIM from the macro's VDD and
       VSS.
     - ``supply`` bench, with the drivers behind the same 1 ohm and 1 nH as
       the slice; rows ``supply_flags`` and ``supply_margin``.
   * - 9
     - The CPU budget priced the array at 661 iterations a cycle but the slice
       at 1,456, so CI needed 223 to 239 CPU minutes.
     - CI cannot land
     - Repriced benches, 17 trim searches, 16 mismatch samples, faults aimed at
       short benches.
     - CPU time and iterations of every bench in ``doc/notes.rst``.
   * - 10
     - Kind ``models`` runs no DRC, LVS or extraction, so the drawn slice's rows
       would be judged on the schematic.
     - Slice rows never judged on layout
     - ``signoff/word_slice.toml`` of kind ``analog``: the drawn slice, its DRC
       and LVS, and the locked ``flags`` row on the extracted slice at tt, ss
       and ff.
     - ``signoff/word_slice.toml``; the slice's layout key in
       ``signoff/nanta.toml`` puts the extracted slice in every bench that
       holds one.

2 Review of the first circuit
=============================

The first circuit's netlists, benches and the waveforms of a clean-clone CI
run were read as at a design review, and the plan was read a second time for
cases that no bench applied. The table gives each failing case, its severity,
the fix of the second stage and the row or run that covers it. Case P1 belongs
to the control logic, which was built in the third stage.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim bench read ML from the code-4 run and RL from the chosen code's
       run. In one run at code 3 the long trim legs on the ML moved it by up to
       96 mV, and the true margin at D_HR = 3 at tt was 29.6 mV, not the
       printed 54.9 mV.
     - Margin not shown
     - One run with TRIM stepped between searches and the code found by
       bisection. The ML's trim stack is held off by its gates, so the ML
       never sees the code.
     - ``trim`` bench in one ngspice run; rows ``margin``,
       ``margin_mismatch`` and ``ml_code_shift`` (at most 2 mV).
   * - R2
     - Line time constant about 2 ns at ss with 190 fF a line, 80 fF of it the
       latch input, so CP came with ML 90 mV and RL 138 mV short.
     - Every margin rests on dynamics
     - Poly pull-ups against saturated stacks, a preamplifier in front of the
       StrongARM, and the ML's trim stack held off by its gates so both lines
       carry the same floating channels.
     - Row ``settle`` (at most 3 mV at ss, ``settle`` bench with a settled
       repeat of every search).
   * - R3
     - Kickback of 33 to 68 mV, the latch undecided when IG fell at ss, and
       the offset measured at one common mode.
     - Flags and offset not shown
     - Preamplifier isolates the lines from the StrongARM; the latch bench
       measures the offset at the worst common mode and at both ends.
     - Rows ``kickback``, ``latch_offset``, ``latch_offset_low`` and
       ``latch_offset_high``; every search's decision in the ``slice`` and
       ``array`` benches.
   * - R4
     - Search time was timed only where the flag changed, and an undecided
       StrongARM left the old flag, so a repeated flag passed undecided.
     - Flags and search time not shown
     - Every search's StrongARM outputs must both reach a rail within 0.6 ns
       of the compare instant, or the search counts as a wrong flag. Every
       search is timed, a repeated flag to its SR latch input.
     - Rows ``flags``, ``function`` and ``search_time``.
   * - R5, P2
     - One slice behind the supply impedance that feeds sixteen, and shared
       drivers loaded by one slice.
     - Supply rows and search time optimistic
     - The supply and slice benches hold the measured slice and a second
       ``word_slice`` with m = 15 on the same supplies and drivers; the
       macro carries its own damped decoupling.
     - Rows ``supply_flags``, ``supply_margin``, ``flags`` and
       ``search_time``.
   * - P3
     - Every supply step ended before CP, so a step crossing the decision was
       never run.
     - Supply rows optimistic
     - The step start is swept from IG to the latched flag once
       (``make supply-sweep``); CI runs the worst start, 0.25 ns either side
       and one step across CP, in both directions.
     - Rows ``supply_flags`` and ``supply_margin``.
   * - P4
     - Latch offset measured at one easy common mode, while D_HR = 0 decides
       near VDD and D_HR = 3 near 0.65 V.
     - Offset row optimistic
     - Common-mode sweep once (``make latch-sweep``); CI holds the row at the
       worst common mode and prints both ends.
     - Rows ``latch_offset``, ``latch_offset_low`` and ``latch_offset_high``.
   * - P1
     - A synchronous block that changes WD at the edge that ends the word
       select writes the next word's data into the word just written, and a
       write that returns WD and WDB low leaves the word all don't care.
     - Corrupts stored words
     - A write takes three clocks in ``nanta_ctrl`` (data set, select high,
       data held with select low), and WD and WDB keep their last value
       between operations instead of returning low.
     - Row ``logic_bench``: the logic testbench checks that WD and WDB are
       stable a whole clock before every WSEL pulse rises and after it falls,
       and compares every later search with its copy of the stored words.
       The slip of this case, tried in a copy, gave 9,030 failures
       (``doc/notes.rst``, section 7.3).

3 Review of the second-stage sensing path
=========================================

The new sensing path (poly pull-ups, the ML's trim stack held off by its gates,
a preamplifier in front of the StrongARM, IG falling 0.6 ns after CP, damped
decoupling) was given with the specification and the plan to one reviewer who
had no part in it, before it was built. The reviewer worked each case with
short schematic runs of a slice harness at the kit's corners, the crossing at
ff, 1.08 V and 85 C, and the kit's non-quasi-static MOS model. The five
findings below were fixed as shown. Decision time (0.46 ns at ss), kickback
(at most 4.5 mV), headroom (V(4) 0.61 V at the ff crossing), supply current
(1.45 mA at tt) and matching-stack leakage at ff and 85 C were checked there
and held.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Thin-oxide trim legs of 10.6 and 21.5 um are slow to charge and lie
       beyond the model's 10 um: at ss, D_HR = 3, code 7, ML - RL at IG +
       3.0 ns was 12.5 mV off its settled value with the non-quasi-static
       model, and it depended on the previous code.
     - Settling budget at high codes, margin rows
     - Thick-oxide legs of 1, 2 and 4 um give the same weights at tt with a
       tenth of the gate charge; every trim device is 4.5 um or shorter.
     - Row ``settle``: the ``settle`` bench includes searches at codes 0 and
       7 on the first and the lowest reference.
   * - N2
     - The trim LSB is 7 to 10 mV at tt and ff, so half an LSB exceeds the
       3 mV residual budget.
     - Residual budget
     - The LSB is a sixteenth of a step by design, and the steps grew with
       the linear pull-up (105 mV at ss, 145 mV at tt). The residual is held
       as a share of the step (at most 1/32) rather than in mV; the margin
       rows carry it.
     - ``trim`` bench prints the RL level at each probed code; rows
       ``margin`` and ``margin_mismatch``.
   * - N3
     - A preamplifier of 25 kohm and 20 uA gains only 2 to 4, and a short
       switch tail collapses its output above a 0.85 V input, so the
       StrongARM's offset is not divided enough: 5.95 mV at fs with a 3/1
       pair.
     - Offset row
     - Wide short input pair, a long tail device in saturation, and a
       StrongARM sized for its own offset at the preamplifier's output level.
     - Rows ``latch_offset``, ``latch_offset_low``, ``latch_offset_high``.
   * - N4
     - A 10 fF stand-in understated the sense amplifier's load on the lines:
       with the real pair, 2.5 mV at ss and 4.7 mV at the ff crossing.
     - Settling margin
     - Settling judged with the real sense amplifier in every bench.
     - Row ``settle``; crossings table in ``doc/notes.rst``.
   * - N5
     - With the m = 15 copy in every slice-holding bench and settled repeats
       at every corner, CI needed about 210 CPU minutes.
     - CI time
     - Settled repeats in their own bench at ss only; the trim bench keeps
       capacitor loads for the other words.
     - CPU table in ``doc/notes.rst``; CI time.

4 Review of the control logic and the model
===========================================

Once built, the controller, the model, their testbenches and the flow's
constraints were given with the specification and the plan to one reviewer
who had no part in them. The reviewer worked the logic's sequences through
short Icarus runs of patched copies, timed a routed netlist of the controller
with OpenSTA at the slow corner, and read the model bench. Back-to-back
searches, a write that wins over a search, a write right after a search,
reset during a write, requests while ready is low, valid-bit masking, the
priority encoder and the alignment of FLAG with its search all held. The
findings below were fixed as shown.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A trim load made in the first two clocks after reset was lost: the
       internal reset still held the register, so TRIM stayed at code 4
       while the host believed it loaded.
     - Untrimmed margins
     - A trim load is taken only while ready, as a search or a write, so a
       host holds it until taken.
     - Row ``logic_bench``: a directed load in the first clock after reset
       and one during a write; the testbench expects TRIM to change only
       when the load is taken. The committed controller before the fix gave
       1,403 failures against it.
   * - L2
     - The routed controller drives SL, SLB and RF about 1.3 ns after the
       clock edge at the slow corner (clock tree and output buffers), while
       every transistor bench moved them at 0.2 ns.
     - Timing never characterised
     - The flow holds the pins to 1.5 ns after the edge, and the slice is
       simulated with the key, RF and trim edges at 1.4 to 1.5 ns.
     - Row ``flags_late_key`` (bench ``slice_late`` at ss); rows
       ``flow_slack_slow`` and ``flow_slack_fast``.
   * - L3
     - The model read SL, SLB, RF and TRIM at CP rising whatever their
       timing: a key changed 50 ps before CP, IG rising 50 ps before CP, or
       a cycle with no RS pulse still gave a definite flag.
     - Model hides late pins
     - The model gives X unless RS pulsed since the last compare, the pins
       settled before RS fell, and IG rose at least 3.30 ns before CP (3.25 ns
       before CP moved to 5.30 ns).
     - ``tests/test_model.py``: each of the three cases expects X, and an
       on-time search decides.
   * - L4
     - The logic testbench ran with the tt level table only, at 1.2 V, so
       the slowest flags (ss) never went through the controller.
     - Corner not run
     - The testbench takes its supply from the level table, and the logic
       bench runs it with the tt and the ss tables.
     - Row ``logic_bench`` (failures of both runs and the reset test).
   * - L5
     - The model's flag delay is the slowest change over the model bench's
       first phase, whose flag-changing searches have large inputs, so it
       was never timed at a small difference or a rising flag.
     - Flag timing optimistic
     - None in the model. The slice bench times every search, at
       distances D_HR and D_HR + 1 with the smallest inputs, against the
       5 ns row, and the flow takes FLAG at 7.0 ns, IG plus that row.
     - Row ``search_time``; the flow's FLAG input delay.

Writes with IG and CP pulsing were not simulated on transistors. The
datasheet therefore asks the pulse generator to hold RS high, with no IG or
CP pulse, in every clock with a WSEL bit high, as every transistor bench
writes.

5 Review of the finished macro
==============================

With every row met and the slice drawn, the landed macro was read again as at
a design review: its netlists, its benches, the waveforms of a clean-clone CI
run, six single-thread runs of its benches with changed conditions, and the
latch bench's 30 mismatch samples at ss, sf, fs and ff with each corner's own
common mode. The findings below were shown with numbers and repaired as
shown.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The flag path after the StrongARM (skewed buffers with 0.3/0.13 um
       pull-ups, a NOR SR latch pulling up through two 0.5/0.13 um pMOS in
       series) took about 1.0 ns. At ss under the VDD-down step FLAG fell up
       to 5.5 ns after IG, and 16 of 56 searches still showed the old flag at
       IG + 5 ns; the supply bench read FLAG at 9.4 ns, after releasing the
       step, so it counted them right. Quiet at ss with FLAG at 40 fF the
       search time was 4.86 ns.
     - Search time fails under the supply step; the controller's 7.0 ns
       FLAG constraint was false
     - FLAG is a NOR of the SR latch's state and its reset, so a falling
       flag follows the StrongARM through two gates; larger skewed buffers,
       whose losing side's peak is printed against the logic threshold
       (rows ``flag_dip`` and ``latch_dip``). FLAG carries 40 fF in every
       bench, every supply step is held through the flag read, and every
       search is timed against the moving rails.
     - Rows ``flag_delay`` and ``search_time_budget`` (slice, ss),
       ``supply_search_time`` and ``supply_flags`` (supply, every corner),
       with every flag of every bench judged at IG + 5 ns and FLAG at 40 fF.
   * - F2
     - The trim bench read RL - ML(D_HR + 1) with ML from the search at
       D_HR + 1, which switches one more RF stack onto both lines: at ss,
       D_HR 0 at distance 1 read 55.4 mV within one search and 59.7 mV
       composed.
     - Margin 2 to 4 mV optimistic
     - ML(D_HR + 1) is read in a search at D_HR in the trim, supply and
       slice benches.
     - Rows ``margin``, ``margin_mismatch`` and ``supply_margin``; the
       slice bench's ``step_*_mv``.
   * - F3
     - The mismatch run read one word's mismatching bits at one set of
       positions. One stack's step varies by 3.8 mV sigma over the 16
       samples, so the four weakest of sixteen stacks would cost about
       18 mV at D_HR = 3 (an estimate by hand).
     - Mismatch margin optimistic
     - The trim bench's two words mismatch at disjoint sets of positions.
     - Row ``margin_mismatch``.
   * - F4
     - Every flag was right at every trim code at every corner, so the trim
       could be run only on simulated line levels, and a part runs at
       code 4.
     - Trim cannot be used on a part
     - Two test stacks of half a unit (pins TMR and TMM) make the
       boundary visible, and the trim is found from the flags.
     - Rows ``test_shift``, ``code_headroom``, ``flag_code_error``,
       ``ml_code_shift``; ``margin`` and ``margin_mismatch`` read at the
       code found from flags.
   * - F5
     - The latch bench held a fixed 1.185 V common mode and ran at tt. At
       ff, at the D_HR 0 decision's common mode (1.27 V), 30 samples gave
       7.91 mV sigma, and 10.7 mV 15 mV below the supply.
     - Offset row missed at ff
     - MOS capacitors of about 20 fF on the preamplifier outputs hold the
       StrongARM pair's charge at compare, with 64-square loads and a
       0.22/0.87 um tail; the latch bench's common modes follow the supply,
       and ``make latch-sweep`` covers every corner.
     - Row ``latch_offset_corner`` (30 samples at ff); the latch bench
       takes its common modes from its corner's supply and levels.

6 Review of the plan for the stages after the finished macro
============================================================

The plan for the stages after the finished macro (trim from flags, refresh,
read-back) was given with the specification, the landed design and its CI
results to one reviewer, who worked by reading, by hand and with short
calculations, before any of it was built. The findings below were fixed in
the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A refresh that reads a word back through the lines and writes what it
       read turns a drooped stored one into a don't care, without any sign.
     - Stored data lost
     - The controller keeps a copy of every written word and refreshes from
       it; the read-back is a check against the copy and is never written
       back.
     - Macro side met (``readback_errors``, ``readback_guard_errors``);
       controller not built (signoff/pending, ``refresh``).
   * - S2
     - A refresh that takes search cycles leaves 95.4 MS/s with stalls of
       570 ns.
     - Search rate missed
     - A refresh writes in the back half of a search cycle, shown on
       transistors.
     - Rows ``hidden_write_flags`` and ``hidden_write_level_mv``; the
       controller that uses it not built (signoff/pending, ``refresh``).
   * - S3
     - The trim from flags cancels the test stacks' error only while both
       change codes lie in 0 to 7, but at ss and sf the centring code was
       about 6.
     - Trim from flags wrong at ss and sf
     - Test stacks from the data stacks' devices, held within 3 mV of half
       a step, and the trim range placed so that the centring code lies at
       least two codes from either end at every corner.
     - Rows ``test_shift``, ``code_headroom`` and ``flag_code_error``.
   * - S4
     - Settling already read 2.76 mV against 3 mV at ss, and a preamplifier
       pair meeting the plan's 5 mV offset budget projects to about 4 mV.
     - Settling row
     - The 5 mV offset budget is not pursued; the 6 mV row holds at every
       corner; the test stacks' line load is charged to the settling row.
     - Rows ``settle``, ``latch_offset_corner``.
   * - S5
     - The trim from flags added to every trim run prices CI at about 290
       CPU minutes.
     - CI time
     - The mismatch runs trim from flags in place of the level bisection;
       every bench repriced.
     - CPU table in ``doc/notes.rst``; CI time.

7 Review of the refresh and controller design
=============================================

Before the refresh was built, the plan's Section 7.4 and the chosen design
(a copy in the controller, writes in the back half of a search cycle, the
read-back check and the trim from flags in the controller) were given to one
reviewer whose only task was to break them with concrete failing cases. The
reviewer read the controller, the model, the logic testbench, the stimulus,
the slice netlists and the trim record, synthesised a copy alone, and ran no
simulation of the macro. The findings and what covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A word is rewritten at clock 0 and searched for its new key at clock
       1, while its physical write waits behind other words: the search
       misses the new word and still hits the old one for up to 17 clocks,
       with nothing to tell the host.
     - Wrong hit
     - A host write goes through in the back half of its own cycle, a refresh
       slot yields to it, and a write held back by a forced refresh shows on
       a pending output and masks the word.
     - Write window met on transistors (``hidden_write_flags``); controller
       not built (``signoff/pending``, ``refresh``).
   * - R2
     - A host write lands on the edge at which the same word's earlier write
       is issued, and the write's clear of the word's dirty bit wins: the
       copy holds the new data and the macro the old until the next refresh.
     - Stored data lost
     - A new write sets the dirty bit over a clear in the same clock, and the
       issued data and the clear come from one copy.
     - Controller not built (``signoff/pending``, ``refresh``).
   * - R3
     - A write in a search cycle can meet the supply step, and the data cells
       were written from the controller's rail while the replicas take the
       macro's VDD: at ss they stored 93 mV apart with VDD down and 57 mV
       with VDD up.
     - Margin lost until the next write
     - WD and WDB re-driven in ``line_drivers`` from the macro's rails: 16.0
       and -11.3 mV.
     - ``hidden_supply`` bench at ss, run once (``doc/notes.rst``, section
       9.2).
   * - R4
     - The guard (TMR high at code 0) sits 0.80 to 0.85 of a step below the
       match level, not three quarters, so a healthy bit clears it by only
       14.8 mV at ss and 16.2 mV at sf.
     - Healthy cell reported
     - The guard's placement and room are given at each corner run; the rows
       hold the guard at ff.
     - ``readback`` bench: rows at ff; ss and sf run once (``doc/notes.rst``,
       section 9.3).
   * - R5
     - A host write just before a check, or during its first pass, is
       compared against the new copy while the macro still holds the old
       word.
     - False report
     - Only words valid, clean and not written in that search's cycle are
       compared, and the skipped ones are counted.
     - Controller not built (``signoff/pending``, ``readback_check``).
   * - R6
     - With a search on every clock the check, which takes idle clocks, never
       runs.
     - Check never ends
     - The check's length in idle clocks is stated and the host must leave
       them.
     - Controller not built (``signoff/pending``, ``readback_check``).
   * - R7
     - A 512-bit latch copy with three read ports synthesises to about 30,000
       um2, which with today's controller passes the 40,000 um2 budget.
     - Area budget
     - One shared word port, and a smaller check and trim.
     - Three flow runs, 52,200 to 60,800 um2, recorded in ``doc/notes.rst``,
       section 9.5; ``signoff/pending``, ``flow_area``.
   * - R8
     - A write at clock 10 and a trim request at clock 11: no word is valid
       yet, so the trim overwrites the new word.
     - Stored data lost
     - The trim is refused while a word is valid or dirty or a check runs.
     - Controller not built (``signoff/pending``, ``controller_trim``).
   * - R9
     - The hold of WD and WDB past the word line's fall and the gap to CP
       falling depend on the level shifters outside the macro, which no
       budget holds.
     - Wrong stored data
     - The window on transistors bounds the fall at 8.75 to 9.5 ns.
     - ``hidden_window`` bench at tt and ss, run once (``doc/notes.rst``,
       section 9.1).
   * - R10
     - A level row against a write cycle's level does not bound the data
       cells against the replicas, nor idle and guard cycles.
     - Margin lost unseen
     - The hidden-write bench also writes in an idle and a TMR cycle and
       reports data against replica.
     - ``hidden_write_flags``, ``hidden_write_level_mv``.
   * - R11
     - A refresh counted in clocks stretches past 25 us below 81.92 MHz.
     - Data lost at a slow clock
     - A minimum clock frequency is to be stated with the refresh.
     - Controller not built (``signoff/pending``, ``refresh``).
   * - R12
     - A read of a word never written returns undefined latches.
     - Garbage read
     - Zeros with a valid bit low.
     - Controller not built (``signoff/pending``, ``refresh``).
   * - R13
     - A refresh restores a bit forced low before the check reads it, so the
       case passes or fails by phase.
     - Test case unreliable
     - The model holds a defective cell stuck low (``stick_low``), so later
       writes do not restore it.
     - ``tests/test_model.py`` (a stuck cell reads as don't care at its
       value); the controller's case not built.
   * - R14
     - A trim that leaves out-of-range words out of the median biases it
       towards the middle.
     - Trim one code off
     - Kept: the in-range median is exact where a censored median is not
       (change codes 1.5, 2.5, 3.5 and one above range give 2.5 and 3.0).
     - ``tests/test_flag_trim.py``.
   * - R15
     - The documents said that searches and writes use separate cycles.
     - Documentation
     - Datasheet section 3 gives the write window.
     - Datasheet.
