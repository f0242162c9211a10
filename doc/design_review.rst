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
     - ``line_fast`` at ss_hot; ``coarse`` (dac_span_fast) at every corner; ``line_fast_end`` of the drawn
       line in its own configuration (107.0 ps a stage extracted at ss_hot, against 140)
   * - R6
     - A 10% pump mismatch over a 1 ns reset overlap gives 70 to 120 ps of static error at ss_hot.
     - serious
     - A replica loop matches up and down currents within 2% over 0.4 to 1.4 V, with the shortest reset path.
     - ``pump_match``; ``loop`` (static_phase_error)
   * - R7
     - The bandwidth ratio reaches 0.097 to 0.107 at ff_cold and 200 MHz.
     - serious
     - Target 0.04 at tt, pump current scaled by the code's two high bits, capacitor sized from the measured gain.
     - ``model`` (bandwidth_limit, bandwidth_typical) at every corner
   * - R8
     - The range verdict is read about 3 ns after a code change at 400 MHz, not 4 cycles later.
     - moderate
     - The string and mux drive ``vctrl`` from 4 kOhm or less, and the model's latency depends on the line delay.
     - ``dac_levels``; ``coarse`` (dac_settle_ns and the verdict of every code at 400 MHz)
   * - R9
     - After standby the detector still holds an old in and near, and at cold start the first dwell of code 15 does
       not settle.
     - serious
     - Every change clears the detector, a verdict counts only after ``valid``, a dwell without ``valid`` counts as
       over, ``vctrl`` is precharged at wake, and the pump has a floor current.
     - ``logic`` (drained capacitor, stalled line, reference stop); ``prd_window`` (valid)
   * - R10
     - At 440 MHz fine lock pins ``vctrl`` at the rail and waits forever, and a stopped reference leaves locked high.
     - serious
     - A fine-lock watchdog and relock counter end in a full search and then ``cal_fail``, and a missing-edge
       detector clears locked and ``pump_on``.
     - ``clock_input`` (ref_ok); ``logic`` (watchdog, reference above and below the range, reference stop)
   * - R11
     - With both switches open in standby, closing S_lf shares charge and fails the hold check.
     - moderate
     - S_lf stays closed in standby.
     - ``model`` and ``logic`` (relock on the held voltage)
   * - R12
     - A start-up wait of 64 logic clocks put initial lock at 508 cycles.
     - moderate
     - The bias settles within 8 logic clocks, and initial lock counts from enable at reset release.
     - ``bias_startup``; ``model`` and ``logic`` (cold starts from enable at reset release)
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
     - ``loop`` (spacing of the locked phases, wrap pair included); ``line`` (phase_spacing)
   * - S2
     - A search that keeps its first in code can land at 0.572 periods. One step of drift in standby then leaves both
       the kept code and its neighbour under, and a full search costs about 156 cycles against 120.
     - serious
     - After the first in at code c, the search keeps code c - 1 (one step slower), which lands between about 0.645
       and 0.96 periods.
     - ``logic`` and ``model`` (relock from landings beside both window edges)

Review of the first loop
------------------------

The first loop's netlists, lock transients and figures were read again once it had been closed at tt, and the
changed plan was worked through by reading. Figures in the failing cases come from the first loop's CI run
(commit c55eb45, schematic) unless they name another run. Figures in the last column come from the runs named
there, all on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The PFD compared a fast gate edge with tap 16's starved edge through the same sense stage, so the line
       locked 55 to 75 ps short at tt and 96 to 332 ps short at ss_hot, and ph[0] to ph[1] closed up to 203 ps
       at ff_cold and 200 MHz.
     - serious
     - A starved pre-stage and a launch stage 0 come before the 16 stages, with a dummy stage 17 after them. The
       PFD compares sense0 with sense16, the range detector's samplers are clocked from sense0, and the replica
       gates of ``clock_input`` are gone.
     - ``loop`` at every corner and frequency: ss_hot at 400 MHz settles in 20 cycles where it never settled
       before (CI run listed in the README)
   * - N2
     - A stage's rising and falling delays differ by 46 to 55 ps, so the locked spacings alternate (131 and
       177 ps at tt and 400 MHz).
     - serious
     - The pmos starving current is set to 1.4 times the nmos current, which balances the alternation at
       ss_hot and 400 MHz (stage rise minus fall -1.4 ps). The slow tap edge meets each switch at its threshold,
       and the nmos and pmos thresholds move apart with temperature, so the difference is 24 to 26 ps at tt and
       43 to 66 ps at ff_cold. Open.
     - ``line`` (rise_fall_ps, nominal run at every corner); ``signoff/pending``
   * - N3
     - The pair ph[0] to ph[1] collects the lock error (15e/16), the buffer forms' difference (11 ps at ss_hot)
       and half the rise and fall difference with one sign.
     - serious
     - The static budget is 5 ps and the line bench holds the line at T + 5 ps and T - 5 ps. Wider phase
       buffers cut their spread to 4 to 7 ps a buffer. The forms differ by +0.9 ps at ss_hot and 400 MHz but
       by 24 to 63 ps at tt and ff_cold. Open.
     - ``line`` (phase_spacing, 20 samples at ss_hot, best 21.1 ps); ``phase_buffer``; three attempts in
       ``doc/attempts``
   * - N4
     - Equal detector pulses left -33 ps of net charge at ff_cold, and the reset overlap at ss_hot is about
       0.4 ns.
     - moderate
     - The pump's sources are 1.5 times wider, which shrinks the net charge as a time (-17 to +15 ps over 0.4
       to 1.4 V in ``pump_match``). A leak of the coarse DAC onto vctrl (L3 below) was the larger term at ss_hot.
       The 5 ps budget is still missed at ff_cold and 200 MHz (58 to 65 ps static error). Open.
     - ``pump_match``, ``pfd_start`` (reset overlap 219 to 359 ps), ``idle_leak``, ``loop``; seven attempts in
       ``doc/attempts``
   * - N5
     - With the replica gates gone, a mask from the logic changes only on clk_q and hides tap-0 edges 1 to 3 of
       the 1.3-period start, which walks to a harmonic lock.
     - serious
     - ``pd_mask`` only arms the mask. A flop inside the PFD, held reset while the line is gated, releases it
       after sense0's first edge at a point where the gate's output is already idle, and a twin flop and gate
       held open sit on the feedback input.
     - ``pfd_start`` (0.55 and 1.45 periods, four gate phases, 200 and 400 MHz: 16 cases, none wrong); ``loop``
       (start at 1.3 periods)
   * - N6
     - One inverting launch stage behind a non-inverting gate would make even taps rise from the reference's
       falling edge.
     - moderate
     - The starved pre-stage adds the second inversion.
     - ``loop`` (insertion_delay_ns of ph[0] from the reference's rising edge, 0.66 to 1.2 ns)
   * - N7
     - The jitter figure of 16 to 21 ps at tt was the tail of the settling from 1.3 periods.
     - serious
     - Static error and jitter come from the first 6 held cycles whose least-squares drift is under 1 ps a
       cycle, in the same process as the settling, and the bench prints that drift. A point reports the worse
       start only when both have settled that way.
     - ``loop`` (drift_ps_per_cycle at every point)
   * - N8
     - A loop point took 10 to 16 minutes alone, and the first loop's CI 254 CPU-minutes with only the loop.
     - serious
     - A shorter preamble, the landing code by bisection, a 6-cycle quiet hold, fewer devices in the clock
       input, and KLU at a relative tolerance of 2e-3 in every transistor bench. A point still costs 6.7 to
       10.1 CPU-minutes against 8 (CI run of commit a0afedb), so CI's total stays on the pending list.
     - ``loop`` (cpu_minutes, run_seconds) and the time table at the end of ``.ci/run``
   * - N9
     - Closing S_lf onto the empty capacitor pulled vctrl to 0.17 V for 8 cycles, and in the model the ss_hot
       400 MHz cold start read over at code 15 and ended in ``cal_fail``.
     - moderate
     - The DAC buffer drives vlf through the search, and a precharge of CHARGE logic clocks (string on vctrl,
       buffer on vlf, S_lf open) comes before every charge that follows a hold check or a check.
     - ``logic`` (cold starts at ss_hot), ``model`` (initial_lock_cycles at every corner)
   * - N10
     - The cold start read in at 0.56 periods, below the design edge of 0.571, because the samplers were clocked
       from a replica path.
     - moderate
     - The samplers are clocked from sense0. The measured lower edge is 0.54 to 0.59 periods, so the guard
       band there is under one stage at tt and ff_cold. Open as L5.
     - ``coarse`` (window_low_periods, window_high_periods at every corner and frequency)
   * - N11
     - The first loop's error shrank by 0.77 to 0.85 a cycle at tt, a bandwidth of 0.025 to 0.037 of the
       reference.
     - moderate
     - The pump's sources are 1.5 times wider. The model bench fits beta at every lock point and prints the
       pump scale or capacitor that would move the typical point.
     - ``model`` (bandwidth_ratio_mid, bandwidth_ratio_max); ``agree``

Findings while closing the corners
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The PFD acts on the sense edge that follows a tap's falling edge, so the loop holds the falling-edge
       chain from tap 0 to tap 16, while ph[0] rises with tap 16's rising edge. With mismatch the two chains
       differ by up to 61 ps in one sample, and ph[0] to ph[1] takes 15/16 of that. It is the worst pair in 10
       of the 20 samples at ss_hot.
     - serious
     - The PFD should act on the sense edge that follows the taps' rising edges. A copy of the line bench that
       holds the rising chain gives 20.3 to 42.8 ps over the same 20 samples, so this alone does not meet the
       row. Open.
     - ``line`` (spacing_pair); ``signoff/pending``
   * - L2
     - Only sense0 and sense16 carried the top's 3 fF wire estimate, which made ph[0] late and raised the
       nominal spacing figure at ss_hot from 5.35 to 20.0 ps.
     - moderate
     - Every sense node carries the same wire estimate in the top netlist and in the line and coarse benches.
     - ``line``
   * - L3
     - The loop held -190 ps at ss_hot and 200 MHz. In fine lock the DAC's string floats at vdd, and its four
       lvt second-rank pfets onto vctrl leaked 0.43 uA at 0.9 V (0.57 uA at the lock point), which needs 175 ps
       more down pulse than up pulse at that pump current.
     - serious
     - Standard-vt pfets of the same size in the second rank (4.2 nA left at ss_hot). The loop then settles in
       12 cycles at 15.4 ps.
     - ``idle_leak``; ``loop`` at ss_hot and 200 MHz
   * - L4
     - The pfet-input charge buffer is out by 203 mV at tt and 84 mV at ss_hot at code 7 with the real bias
       reference (7 mV with ideal bias sources), because its output sits near vdd when the delayed switch
       closes.
     - moderate
     - Not fixed. Moving the enable switches to the drain side of the bias current sources is the candidate.
     - ``dac_levels`` (dac_offset_mv); ``signoff/pending``
   * - L5
     - The range detector's measured lower window edge is 0.540 to 0.576 periods (CI run of commit 0fc4dbd),
       under the design edge of 0.571 at tt, ss_hot and ff_cold.
     - moderate
     - No misclassified code at any corner or frequency, but the guard band against 0.5 periods is under one
       stage there. Open.
     - ``coarse``; ``signoff/pending``

Findings of the drawn line
--------------------------

The line is drawn by ``layout/delay_line.py`` as one stage cell placed 19 times (the pre-stage, stages 0 to 16
and the dummy stage 17) with the bias, trim and replica beside the row, 63.08 by 16.91 um (1066.7 um2). The
figures come from ``signoff run signoff/delay_line.toml`` on the tree of commit a9231e3 (extracted, capacitance
only), except where a row names a loop run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Finding
     - Severity
     - Action
     - Covered by
   * - D1
     - The drawn line is 1.7126 ns from tap 0 to tap 16 at code 15 and ss_hot, against 1.7149 ns for the
       schematic with its wire estimates and 1.3965 ns for the bare schematic, so it runs at 0.82 of the bare
       schematic's speed and the estimates held within 0.2%.
     - information
     - None. The loop at ss_hot and 400 MHz on the extracted line settles in 20 cycles at 21.0 ps, against 20
       cycles at 20.3 ps on the schematic (``signoff sim`` of the loop on commit f07a690).
     - ``line_fast_end`` at every corner; ``loop``; ``coarse`` (dac_span_fast)
   * - D2
     - Every tap from 0 to 16 carries 1.77 fF of wiring, tap 17 carries 1.04 fF because no stage follows it,
       and the pre-stage output 2.49 fF with the dummy load's longer strap.
     - information
     - The taps leave the row through equal met2 straps. The top netlist adds no tap wire, because the phase
       buffers are meant to sit against the tap pins. The top level is not drawn, so this is a placement rule,
       not a measured figure.
     - extraction of ``signoff run signoff/delay_line.toml``
   * - D3
     - vctrl couples to no tap. Each tap couples 0.046 fF to vbn and 0.018 fF to vbp through the next stage's
       gate poly beside the bias lines, and 0.22 fF to each neighbouring tap.
     - minor
     - vbn and vbp run on li under the vss and vdd met1 rails, so a crossing tap strap meets grounded metal first.
     - extraction of ``signoff run signoff/delay_line.toml``
   * - D4
     - The KLayout deck does not check a poly contact's 0.235 um spacing to P+ diffusion, which Magic's full rules
       do (licon.9 with psdm.5a).
     - moderate
     - Both decks are run, and the line passes both.
     - ``drc`` of ``signoff/delay_line.toml``

Findings of the routed logic
----------------------------

The figures come from ``make flow`` (the flow bench on the routed layout of ``rtl/ovalock_control.sv``, with
extracted parasitics and a 5% derate) on commit 84f1167.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Finding
     - Severity
     - Action
     - Covered by
   * - L6
     - The routed logic draws 0.690 mW at 100 MHz at the typical view, against the architecture's 0.3 mW, so the
       total with the analog blocks is 3.49 mW against 3.0. The clock tree takes 0.214 mW and the registers
       0.298 mW, most of it on their clock pins, which switch every clock whatever the data do.
     - serious
     - Not fixed. Clock gating of the settings and kept-code registers, or a slower logic clock in fine lock, are
       the candidates (one attempt recorded).
     - ``flow`` (power_mw); the total-power goal; ``signoff/pending``
   * - L7
     - The logic has no reset synchroniser, and the flow times rst_n's release as an input on clk_q.
     - minor
     - clk_q comes from a divider that rst_n itself holds in reset, so no clk_q edge comes until at least one
       reference period after the release, more than the flops' recovery time. The constraint states that
       assumption. A reset that reaches the logic without also stopping the divider would need a synchroniser.
     - ``flow`` (check_setup finds no unconstrained endpoint)

Findings of the jitter estimate
-------------------------------

The figures come from the jitter bench (an estimate from .noise at the cycle's bias points and stage sensitivities
from 50 charge kicks, extracted line) run with ``signoff sim`` at each corner on commit 9ccad43.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Finding
     - Severity
     - Action
     - Covered by
   * - J1
     - The line bias sets most of the random jitter, 2.9 to 3.8 ps of the 3.4 to 4.2 ps total, against the
       architecture's 2.0 ps for pump, filter and bias together. It is white, about 35 nV/sqrt(Hz) referred to
       vctrl, and most likely comes from the degeneration resistor of the line's V-to-I converter. The device
       breakdown was not run.
     - moderate
     - The row is met at every corner. A wider bias device or a filter on vbn and vbp would cut it.
     - ``jitter`` (rj_bias_ps)
   * - J2
     - The PFD compares the taps' falling edges, so the loop never sees the stage noise on tap 16's rising chain
       (1.4 to 1.5 ps), which reaches ph[0] unfiltered.
     - minor
     - Same cause as L1; the estimate passes that noise through unfiltered.
     - ``jitter`` (rj_stages_ps)

Findings of the built specification
-----------------------------------

The whole of CI was run on a clean clone of commit 89f2890 with an empty HOME, and its netlists and loop
waveforms were read. The findings below concern CI's cost, the fourth corner and the documents; the others of that
review (P2 to P11, P13 to P15 and P17) are open in ``signoff/pending`` and are taken up with the circuits. P19 comes
from a KLayout DRC of the drawn line on a clean checkout of commit 8939742.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The jitter bench ran 1039 s at tt and passed its 20-minute time-out at ss_hot and ff_cold, so CI ended in
       SIGNOFF FAIL after 61.5 minutes and 311 CPU-minutes, although the same commit had passed on the machine that
       submitted it.
     - serious
     - Every bench was cut to fewer ngspice processes and fewer simulated cycles, and every bench's time-out is at
       least twice its slowest run in CI. No bench stops on elapsed time: the logic and flow benches lost their own
       time-outs, and every limit inside a bench counts cycles, steps or samples.
     - The time table that ``.ci/run`` prints (CPU minutes and the half-time-out check of every bench). The CI run
       of commit 10e2d82 passed with every run under half its time-out in 313 CPU-minutes, that of commit
       f2ee11b in 207.5 and that of commit b5a56a0 in 148.0 and 25.8 minutes, against the budget of 160, with
       four benches still over their lines (``ci_time`` in ``signoff/pending``)
   * - P12
     - At ff, 1.89 V and 125 C the line's slowest setting is too fast: code 0 at trim 0 gives 2.398 ns (coarse
       bench, CI run of commit 10e2d82), so 200 MHz finds no landing and 300 MHz reaches only 0.93 periods at a
       vctrl of 0.49 V.
     - serious
     - The fourth corner ff_hot is in the locked limits and runs in every bench. The rows it misses are listed in
       ``signoff/pending`` with their figures, and every bench that cannot reach a figure there prints what it
       measured and exits non-zero. The circuit fix is not made yet.
     - ``coarse`` (dac_span_slow), ``loop`` and ``make loop-corners`` at ff_hot
   * - P16
     - A loop point that settles from two starts needs 65 to 85 transistor cycles, 10 to 13 CPU-minutes, and the
       coarse bench's 48 verdict reads at 8-cycle dwells cannot fit a minute.
     - serious
     - The loop bench takes the settling of both starts from a fine-lock model (clock input, line, detector, pump
       and filter of the real-number model) fitted at its own corner and frequency from short block runs, and runs
       10 transistor cycles started at the vctrl where the measured line's delay is one period. The static error
       and the loop gain on transistors come from a fit of the geometric decay, and the jitter, power and
       spacing from the held cycles. The full transistor settling from both starts is ``make loop-corners``. The
       coarse bench reads every code's verdict of one frequency in one transient that steps vctrl through the
       DAC's levels from the DAC's DC solution, 2 periods a code, and the corner run keeps the DAC's own settling.
     - ``loop`` (3.5 to 6.0 CPU-minutes a point in the CI run of commit b5a56a0, 0.4 at ff_hot and 200 MHz, which
       stops in the search); ``make loop-corners`` (README);
       ``coarse`` (1.3 to 3.7 CPU-minutes a run in the same CI run)
   * - P18
     - The documents put the slow-end shortfall at ff_hot alone, took the missing-edge timeout from tt and the
       crossings only, and did not say that lock counts end 30 cycles before ``locked``.
     - minor
     - Narrowed in the datasheet, README and pending list.
     - ``clock_input``, ``logic``
   * - P19
     - The pre-stage's starving pfet diffusion starts on the stage's left edge, and so did the stage's psdm, so it
       had no psdm beyond that edge (psd.5a, 0.125 um, at (0, 4.75)). The kit's KLayout deck that signoff runs has
       no implant enclosure rule, and Magic did not report it.
     - serious
     - The stage's psdm and nsdm start 0.125 um left of the stage. ``layout/implants.drc`` checks nsd.5a, nsd.5b,
       psd.5a and psd.5b, counting an implant edge on the diffusion's edge.
     - ``make layout-rules`` (0 markers on the line in the CI run of commit 45b9db6, 1 on the layout of commit
       8939742); the planted fault ``layout_psdm_edge.patch``

Planted faults
--------------

Five faults are planted as patches in ``tests/faults/``, each applied by ``signoff run`` to a copy of the project.
The first four were caught in the CI run of commit 83d006d, the fifth by ``signoff run signoff/delay_line.toml``
on a clean clone of commit 927a818.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Patch
     - Slip
     - Caught by
   * - ``pump_half_ratio.patch``
     - The pump's up source and its replica are drawn at half the width, so the pump runs at half its current
       at every scale code (fitted I_cp 14.8 instead of 27.3 uA at tt and 300 MHz).
     - ``bandwidth_typical`` (0.0248 against 0.035 to 0.065, model bench at tt)
   * - ``dac_bottom_resistor.patch``
     - The string's bottom resistor is written 53.38 um long instead of 35.38 um, so every DAC level rises.
     - ``dac_span_slow`` (code 0 gives 3.2 ns at tt and 2.65 ns at ff_cold, against 5.0 at least)
   * - ``relock_step_direction.patch``
     - On a relock the one-code move goes the wrong way, so the loop falls back to a full search.
     - ``logic_bench`` (13 failures of 58 cases)
   * - ``layout_tap_strap.patch``
     - The tap labels of the drawn line are placed one stage early.
     - LVS of ``signoff/delay_line.toml``
   * - ``layout_psdm_edge.patch``
     - The stage's psdm starts on its left edge, where the pre-stage's pfet diffusion starts.
     - ``make layout-rules`` (psd.5a, 1 marker at (-0.0625, 4.75)), run by the fault in ``signoff/delay_line.toml``

Two candidates were tried and left out. Two range detector samplers with crossed sense inputs (14 and 15) made the
block bench ``prd_window`` misread 5 delays at every corner, but a row on that bench costs about 12 CPU-minutes a
corner, 35 for a clean run and as much again for the fault, so the range detector stays judged by
``range_detector`` on the coarse bench, and ``prd_window`` stays a block bench outside CI. A search that keeps its
first in code, instead of the next slower one, passed all 58 cases of the logic bench, because no case checks
where the search lands. That gap in the logic bench is open (logic_landing in ``signoff/pending``). With ideal
sense inputs ``prd_window`` reads near from 0.95 to 1.07 periods at every corner, against 0.941 to 1.067 by
design.

