Design review
=============

The plan was reviewed by reading before any circuit was drawn, and again later by a second reading of the plan and
the specification. Each finding below is given with its failing case, its severity, the fix taken into the design,
and the bench or run that covers it. A bench that is not built yet is marked as such, and the finding stays open in
``signoff/pending`` until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fine lock started at 1.4 periods (tt, 200 MHz) pairs the fed-back edge first and walks to a harmonic lock;
       a landing at 0.57 periods at ss_hot pairs each edge with its own copy and sticks at the fastest delay.
     - serious
     - Fine lock starts from an empty line. The line input is gated for two reference cycles and reopened on an
       edge that ``pd_mask`` hides from the PFD.
     - ``pfd_start`` (starts at 0.55 and 1.45 periods, several enable phases); ``loop`` (starts at the landing code
       and at 1.3 periods)
   * - R2
     - An inverted tap 16 as feedback puts the lock points on the window edges, and an unmatched sense stage adds
       30 to 100 ps of static error.
     - serious
     - ``ref_pd`` and ``ref_prd`` pass through replicas of the line's input gate, and ``ref_pd`` then through a
       phase buffer of its own, so the PFD's two inputs are sense stages with equal loads. The PFD uses their rising
       edges, which come from falling edges of the reference and of tap 16.
     - ``loop`` (static_phase_error); ``pfd_start``
   * - R3
     - Odd phases from taps k + 8 give spacing errors of 9e/16 and 7e/16, and the reference duty adds 25 ps.
     - serious
     - ph[k] is tap k, through a non-inverting buffer for even k and an inverting buffer of equal delay for odd k.
     - ``phase_buffer`` (delay of both forms); ``loop`` (spacing of the locked phases)
   * - R4
     - near built from even-tap samples has a band of -3.2 to +2.3 stages.
     - moderate
     - near compares tap 16 with the reference one stage either side (taps 15 and 17, a dummy stage after tap 16).
     - ``prd_window``
   * - R5
     - At ss_hot a stage with 2L starving devices reaches 1.45 to 1.9 FO4, so code 15 is 3.1 to 4.1 ns.
     - serious
     - The fastest stage is budgeted at 115 ps in the schematic. The control bias drives the starving gates to the
       rails, and the fast path uses lvt and minimum length.
     - ``line_fast`` at ss_hot; the coarse bench (dac_span_fast), not built yet
   * - R6
     - A 10% pump mismatch over a 1 ns reset overlap gives 70 to 120 ps of static error at ss_hot.
     - serious
     - A replica loop matches up and down currents within 2% over 0.4 to 1.4 V, with the shortest reset path.
     - ``pump_match``; ``loop`` (static_phase_error)
   * - R7
     - The bandwidth ratio reaches 0.097 to 0.107 at ff_cold and 200 MHz.
     - serious
     - Target 0.04 at tt, pump current scaled by the code's two high bits, capacitor sized from the measured gain.
     - the model bench (bandwidth rows), not built yet
   * - R8
     - The range verdict is read about 3 ns after a code change at 400 MHz, not 4 cycles later.
     - moderate
     - The string and mux drive ``vctrl`` from 4 kOhm or less, and the model's latency depends on the line delay.
     - ``dac_levels`` (settling of ``vctrl``); the coarse bench, not built yet
   * - R9
     - After standby the detector still holds an old in and near, and at cold start the first dwell of code 15 does
       not settle.
     - serious
     - Every change clears the detector, a verdict counts only after ``valid``, a dwell without ``valid`` counts as
       over, ``vctrl`` is precharged at wake, and the pump has a floor current.
     - the logic bench, not built yet; ``prd_window`` (valid)
   * - R10
     - At 440 MHz fine lock pins ``vctrl`` at the rail and waits forever, and a stopped reference leaves locked high.
     - serious
     - A fine-lock watchdog and relock counter end in a full search and then ``cal_fail``, and a missing-edge
       detector clears locked and ``pump_on``.
     - ``clock_input`` (ref_ok); the logic bench, not built yet
   * - R11
     - With both switches open in standby, closing S_lf shares charge and fails the hold check.
     - moderate
     - S_lf stays closed in standby.
     - the model bench, not built yet
   * - R12
     - A start-up wait of 64 logic clocks put initial lock at 508 cycles.
     - moderate
     - The bias settles within 8 logic clocks, and initial lock counts from enable at reset release.
     - ``bias_startup``; the model bench, not built yet
   * - R13
     - 34 transistor loop runs of 10 minutes would take 43 minutes of CI.
     - serious
     - Rows that share a bench and its conditions share a run, and each start stops 16 cycles after it settles,
       never past 76 cycles. A start still outside 80 ps after cycle 60 stops there, and the loop decks use KLU.
     - run time printed by ``loop`` for every point and the time table of ``.ci/run``: at most 786 s a point and
       105 CPU-minutes for the nine (CI run of commit c55eb45); the architecture's 8 CPU-minutes a point is still
       open
   * - R14
     - A fixed trim current cannot absorb a 1.3 step at every code.
     - moderate
     - The trim scales the line current by a ratio, with a full scale of at least 1.3 at every code.
     - ``line_curve`` (trim ratio at both ends of the range)
   * - R15
     - The first in verdict can land inside a flip-flop's setup window at 0.5 periods.
     - moderate
     - The in verdict spans 0.571 to 1.333 periods (8T/14 to 8T/6).
     - ``prd_window``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At 400 MHz a lock error e spreads as e/16 over 15 spacings, but the pair ph[0] to ph[1] is off by 15e/16,
       because ph[0] is tap 16 and ph[1] is tap 1 of the next period. At e = 32 ps that pair is off by 30 ps.
     - serious
     - The spacing is measured cyclically over all 16 pairs, the wrap pair included, at the loop's own lock error.
       The spacing limit of 20 ps then needs a lock error within about 21 ps at 400 MHz.
     - ``loop`` (spacing of the locked phases, wrap pair included); the line bench, not built yet
   * - S2
     - A search that keeps its first in code can land at 0.572 periods. One step of drift in standby then leaves both
       the kept code and its neighbour under, and a full search costs about 156 cycles against 120.
     - serious
     - After the first in at code c, the search keeps code c - 1 (one step slower), which lands between about 0.645
       and 0.96 periods.
     - the logic bench and the model's relock cases beside the window edge, not built yet
