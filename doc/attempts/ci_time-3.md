# ci_time, attempt 3

The CI run of commit f2ee11b took 207.5 CPU-minutes against the budget of 160: loop 64.3, coarse 39.6, agree
25.6, jitter 20.1, line 14.3, model 13.8, flow 8.3, faults about 13.

## Where the time goes

Each command bench's ngspice logs were timed command by command on a copy of commit 126af28 (four benches at tt at
once, so on busy cores), and the coarse verdict deck at ff_cold and 200 MHz was replayed with ngspice's own
statistics.

- The verdict deck takes about 8 Newton iterations a time point, against about 4 for a chain of kit inverters. The
  line's lightly loaded taps cause it: the line alone, with ideal bias, takes 11. Step caps of 35 to 100 ps, a
  relative tolerance of 1e-2, abstol, vntol and a gmin shunt changed the cost by less than the spread between
  runs, because the edges set the points (itl4 of 3 and of 100 gave the same iteration count).
- In that deck the range detector's kit flip-flops take about 60% of the device evaluation and the phase buffers
  about 20%. In the jitter deck the static DAC takes about 50% and the PFD about 37%.
- Decks with XSPICE devices (the loop and agree decks) run at trtol 1. `set xtrtol=7` saved 10% of a held run at
  tt and 200 MHz and moved the per-cycle error by up to 3.3 ps over 12 cycles, so it is not used.
- A loop point spent about 70 s in block runs and 139 s in its 17 held cycles at tt and 400 MHz; a model run 133 s
  in block runs (line 55 s, control node 67 s, detector 10 s).

## What was changed

| Bench | Change | CPU-minutes on equal load | Figures |
|---|---|---|---|
| agree | fits only the fine-lock part of the model from the blocks its phase step reads | -12 to -21% (block runs -45%) | settling error unchanged |
| model | line at 11 points instead of 14, DAC staircase with a 4 ns dwell | about -15% | bandwidth up to 2.3% (ff_cold, 300 MHz) |
| jitter | kicks on the steady locked wave of the probe transient, gmin steps of 2 | -44% at tt, -17% at ff_hot | rj within 0.022 ps |
| line | search points near the last settled one run on in the same transient | -20 to -30% | spacing within 0.18 ps |
| loop | one leakage operating point, DAC staircase with a 4 ns dwell | about -1% | unchanged to the printed digit |
| logic check | no longer repeats the logic bench that signoff runs | -1 CPU-minute | none |

## Tried and not taken

- Loop: placing the sequencer one state later (line gate open) shortened the held run by 2 cycles, but an edge
  that had passed the gate took vctrl out of the band, and with reset released later the start had not settled:
  at ss_hot and 400 MHz the static error moved by 1.5 ps, the jitter by 1.6 ps and the spacing by 1.3 ps
  (doc/failures.md).
- Coarse: planning the lower-edge refine read inside code 0's read cut 1.6% of the verdict runs' time points and
  moved the lower window edges by up to 0.0004 periods; it was not kept for the logic it adds. In the span run a
  3 ns settle window cut 7% of the iterations but moved dac_settle_ns from 1.97 to 1.87 ns, a 1 ns probe pulse
  moved delay_bottom_ns by 19 ps, and the trim-7 probe after a 1 ns dwell moved the trim ratio at code 0 from
  1.878 to 1.867.
- Model: a DAC time constant from the staircase's first step was 3.6 to 6% off, and pump ramps of 40 steps moved
  rows by up to 1.6% for no clear saving.

## Result

The CI run of commit b5a56a0 passed (SIGNOFF OPEN, SIGNOFF PASS for the line's configuration) in 148.0
CPU-minutes and 25.8 minutes on 8 cores: loop 49.1, coarse 30.9, agree 14.7, jitter 13.6, model 10.2, line 8.7,
flow 6.0, logic 0.7, faults 9.3, delay_line configuration 3.1. Every judged figure at tt, ss_hot and ff_cold is the
same as in the CI run of commit f2ee11b to the printed digit, except the bandwidth (bandwidth_typical at tt 0.0456
to 0.0461, bandwidth_limit 0.0572, 0.0400 and 0.0693 to 0.0569, 0.0403 and 0.0691 at tt, ss_hot and ff_cold), the
random jitter (within 0.022 ps) and the phase spacing (within 0.18 ps a sample).

## Analysis

The total is under the budget, but the two runs differ by more than the changes. The loop and flow benches, whose
work did not change, took 24% and 28% less CPU time than in the CI run of commit f2ee11b, so the same commit can
take a quarter more on another day, and the margin of 12 CPU-minutes lies within that spread. Four benches are
still over their lines of the budget table: coarse (30.9 against 16), agree (14.7 against 12), jitter (13.6
against 12) and model (10.2 against 8). The coarse verdict runs are at 34 periods, the least that reads every code
at 2 periods a code, and their cost is set by the range detector's flip-flops; the agree bench's cost is its
whole-IP step of about 23 cycles. Both would need cheaper evaluation of the blocks that are idle in those decks,
which ngspice offers only through device bypass, and bypass moved the figures by 3 ps.
