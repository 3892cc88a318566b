.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=====================
NANTA design review
=====================

1 Findings
==========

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
     - ``signoff/word_slice.toml`` of kind ``analog`` once the slice is drawn.
     - Open: the slice is not drawn yet, and the ``layout`` item stands in
       ``signoff/pending``.
