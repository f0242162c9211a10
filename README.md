# ovalock

ovalock is a 16-phase analog delay-locked loop for SKY130 at 1.8 V. It locks a line of 16 current-starved
inverters to one period of a 200 to 400 MHz reference, so each phase is one sixteenth of the period apart, and it
clocks the pulse-width modulators of an accelerator that sleeps between bursts. A 4-bit resistor-string DAC places
the line inside the window of 0.5 to 1.5 periods by linear search, a phase range detector reads the taps, a small
trim of the line current absorbs the residual step, and a charge pump finishes the lock. The code is kept through
standby, so a relock skips the search.

```
 ref ─► clock_input ─ref_line─► delay_line ─tap[17:0]─► phase_buffer ×18 ─► ph[15:0]
          │   line_gate           ▲ vctrl     ▲ trim          │ sense[17:0]
          │                       │           │               ├─► range_detector (clocked by sense0) ─► under, over, near, valid
          │                       │           │               └─► phase_detector (sense0 against sense16) ─► up, dn ─┐
          │                       │      bias_reference                                                               ▼
          │   coarse_dac ─[S_dac]─┤                                                                             charge_pump
          │   (string, mux,       └─[S_lf]─ vlf ── loop_filter (MIM) ◄──────────────────────────────────────────────┘
          │    buffer onto vlf)
          └─► ÷4 ─► clk_q ─► ovalock_control ◄── under, over, near, valid, ref_ok
                                  └─► code, trim, switches, enables, locked, cal_fail
```

The line starts with a starved pre-stage and a launch stage whose output is tap 0, so that tap 0 and tap 16 are
both starved stages driven by starved edges, and a dummy stage 17 loads tap 16 as every stage loads the tap before
it. The PFD compares the sense outputs of tap 0's and tap 16's phase buffers, and hides the first tap-0 edge after
the line reopens with a flop of its own. Every tap drives one phase buffer, and ph[k] is tap k (tap 16 for ph[0])
through a non-inverting buffer for even k and an inverting one for odd k.

## Results

Every figure in this section comes from the CI run of commit b5a56a0 (`.ci/run` on a clean clone with an empty
HOME, 8 cores) unless a table names another run. The delay line is extracted from its layout (capacitance only),
and every other block is a schematic with estimated wire capacitance, all on the kit's models at the corner named,
with the control logic in the loop through d_cosim. Model figures come from the real-number model fitted in the
same run to block simulations at that corner. The corners are tt, ss_hot (ss, 1.71 V, 125 °C, passives high),
ff_cold (ff, 1.89 V, -40 °C, passives low) and ff_hot (ff, 1.89 V, 125 °C, passives low).

### Closed loop

Each loop point runs in two parts. The settling of both starts, from the code that the search leaves with the
capacitor charged to its level and from a line delay of 1.3 periods, comes from the fine-lock model (clock input,
line, detector, pump and filter of the real-number model, without the DAC, the range detector or the logic),
fitted at that corner and frequency from short block runs of the bench itself: the DAC levels, the line at the
search's codes, the pump at the landing code's scale, the control node's capacitance and the detector's pulses at
the lock voltage. Settling counts cycles from the first edge into the reopened line until the error from tap 0 to
tap 16 stays within 80 ps, and the table gives the worse start. Then 10 or more cycles run on transistors, started
from an empty line at the vctrl where the measured line's delay is one period. The static error and beta on
transistors come from a least-squares fit of the error's geometric decay, and the jitter, power and spacing of the
locked phases from the last 6 cycles, once three quarters of the fitted decay lie behind them and they drift less
than 1 ps a cycle.

| Loop (extracted line, bench loop) | Landing code | Settling, model (cycles) | Static error, transistors (ps) | beta, transistors | beta, model | Jitter (ps p-p) | Analog power (mW) | Worst locked spacing (ps) | ph[0] insertion delay (ns) | CPU (minutes) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 200 MHz | 6 | 8 | 13.3 | 0.377 | 0.335 | 2.0 | 1.40 | 47.8 | 1.12 | 5.4 |
| tt 300 MHz | 10 | 10 | 2.0 | 0.304 | 0.286 | 4.3 | 2.07 | 30.3 | 0.87 | 4.4 |
| tt 400 MHz | 13 | 10 | 6.9 | 0.305 | 0.273 | 2.5 | 2.80 | 23.8 | 0.74 | 3.8 |
| ss_hot 200 MHz | 7 | 14 | 18.0 | 0.266 | 0.214 | 4.3 | 1.30 | 70.0 | 1.22 | 4.5 |
| ss_hot 300 MHz | 12 | 13 | 14.5 | not resolved | 0.249 | 0.5 | 1.97 | 29.3 | 0.98 | 4.1 |
| ss_hot 400 MHz | 15 | 21 | 16.3 | 0.163 | 0.160 | 2.4 | 2.62 | 15.6 | 0.85 | 3.8 |
| ff_cold 200 MHz | 4 | 7 | 57.1 | 0.422 | 0.375 | 0.7 | 1.53 | 47.5 | 1.02 | 6.0 |
| ff_cold 300 MHz | 8 | 6 | 26.4 | 0.400 | 0.384 | 4.9 | 2.25 | 35.5 | 0.79 | 5.1 |
| ff_cold 400 MHz | 11 | 9 | 13.5 | 0.306 | 0.269 | 2.9 | 2.96 | 28.9 | 0.66 | 4.5 |
| ff_hot 200 MHz | none | - | - | - | - | - | - | - | - | 0.4 |
| ff_hot 300 MHz | 3 | no lock | - | - | 0.117 | - | - | - | - | 3.5 |
| ff_hot 400 MHz | 8 | 17 | 25.4 | 0.203 | 0.174 | 4.8 | 3.31 | 77.4 | 0.63 | 3.9 |

Against the CI run of commit f2ee11b every figure in the table is the same to the printed digit. The DAC staircase
is now read 4 ns after each code instead of 8 ns, which moved the model's landing start by at most 0.0002 periods
and its final error by at most 0.01 ps.

The limits are 60 cycles of settling, 80 ps of static error, 25 ps of jitter and 3.0 mW of analog power at tt and
400 MHz; the locked phases are held to 20 ps by the line bench. At ss_hot and 300 MHz the transistor run started
within a few ps of its final error, so its decay is lost in the ripple and beta is not resolved. At ff_hot the
line's slowest setting is too fast (finding P12): at 200 MHz every code reads under, and at 300 MHz the line
reaches only 0.93 periods at a vctrl of 0.49 V, so the model holds at -136 ps and the transistor run leaves the
80 ps band. Both are listed in `signoff/pending` with the rows they miss.

The full transistor settling from both starts at every point is `make loop-corners`. Its last run, on commit
b5a56a0 (the same blocks as above, extracted line, on transistors), is below; it gave the same figures to the
printed digit as its runs on commits 1478680 and 89f2890. Static error and jitter there come from the first 6
cycles after settling that drift less than 1 ps a cycle, which catches the tail of the loop's ringing (finding
P11), so the two starts end up to 10 ps apart and the figures differ by a few ps from the fitted decay above.

| Loop, both starts on transistors (make loop-corners) | Landing code | Settling, landing / late (cycles) | Static error, landing / late (ps) | Jitter, worse start (ps p-p) | Analog power (mW) | Worst locked spacing (ps) | CPU (minutes) |
|---|---|---|---|---|---|---|---|
| tt 200 MHz | 6 | 6 / 8 | 11.4 / 17.0 | 4.6 | 1.41 | 48.1 | 12.4 |
| tt 300 MHz | 10 | 9 / 8 | 0.9 / 2.9 | 5.0 | 2.07 | 30.4 | 11.6 |
| tt 400 MHz | 13 | 9 / 7 | 9.6 / 4.3 | 5.2 | 2.80 | 26.4 | 9.2 |
| ss_hot 200 MHz | 7 | 12 / 12 | 21.4 / 16.4 | 4.8 | 1.31 | 70.8 | 13.6 |
| ss_hot 300 MHz | 12 | 11 / 8 | 15.3 / 9.8 | 4.8 | 1.97 | 35.2 | 10.8 |
| ss_hot 400 MHz | 15 | 20 / 11 | 21.0 / 11.8 | 4.8 | 2.62 | 24.7 | 12.8 |
| ff_cold 200 MHz | 4 | 5 / 9 | 55.2 / 58.0 | 3.9 | 1.53 | 47.6 | 14.5 |
| ff_cold 300 MHz | 8 | 5 / 6 | 23.2 / 28.0 | 4.1 | 2.26 | 35.9 | 12.2 |
| ff_cold 400 MHz | 11 | 8 / 8 | 11.0 / 14.9 | 4.6 | 2.97 | 29.0 | 12.0 |
| ff_hot 200 MHz | none | - | - | - | - | - | 1.1 |
| ff_hot 300 MHz | 3 | holds -107 ps / no start | - | - | - | - | 10.7 |
| ff_hot 400 MHz | 8 | 13 / 13 | 31.7 / 21.2 | 5.1 | 3.32 | 78.3 | 13.0 |

At ff_hot and 200 MHz the search runs off code 0 without an in verdict. At 300 MHz no vctrl above 0.4 V gives
1.3 periods, and the landing start holds 107 ps short at the pump's lower compliance. That run took 29 minutes on
8 cores with six points at a time (`make loop-corners LOOP_CORNERS_JOBS=6`), 134 CPU-minutes in all.

### Coarse path

| Coarse path (extracted line, bench coarse) | tt | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Line delay at code 15, trim 0 (ns) | 1.349 | 1.716 | 1.064 | 1.054 | 2.5 at most |
| Line delay at code 0, trim 0, at the corners named (ns) | 6.179 | 5.807 | 5.577 | 2.398 | 5.0 at least; below 5 ns at 125 °C at tt and ff, and at ss with 1.89 V (finding P12) |
| Trim full scale at code 15 and code 0 | 1.371, 1.878 | 1.317, 1.767 | 1.403, 1.863 | 1.306, 1.567 | 1.3 at least |
| vctrl settling after a one-code step (ns) | 1.97 | 2.24 | 1.58 | 1.29 | about 3 |
| Misclassified codes at 200, 300, 400 MHz | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 |
| Codes under / in / over at 200 MHz | 8 / 8 / 0 | 6 / 10 / 0 | 10 / 6 / 0 | 16 / 0 / 0 | |
| Measured lower window edge at 200, 300, 400 MHz (periods) | 0.562, 0.566, 0.560 | 0.543, 0.555, none | 0.577, 0.561, 0.544 | none, 0.575, 0.587 | 0.571 (design) |
| Measured upper window edge at 300, 400 MHz (periods) | 1.264, 1.240 | 1.318, 1.267 | 1.223, 1.275 | none, none | 1.333 (design) |

The verdicts of one frequency come from one transient that steps vctrl through the DAC's 16 levels, taken from the
transistor DAC's DC solution in a deck of its own, 2 periods a code, with the line full as the logic reads it and
one clk_q capture a code. The lower window edge is narrowed by one read at trim 2. The DAC's own settling after a
code step, its span and the trim come from the corner run, which sweeps the transistor DAC through every code.
Against the former verdict run, which stepped the transistor DAC 3 periods a code, every verdict count and
misclassified figure is the same except at ss_hot and 300 MHz, where code 14 reads in at 0.559 periods (under at
0.556 before). The lower edges moved by at most 0.019 periods. The upper edge is no longer narrowed by a trim read,
so it is the middle of the codes either side: at ff_cold and 300 MHz code 3 reads in at 1.143 periods and code 2
over at 1.302, which gives 1.223 (the former run's trim read put it at 1.302). The trim's full scale is probed from
each end's own operating point, because a probe inside the sweep read it 0.5 to 1.6% low (doc/failures.md). At
ff_hot code 0 reaches only 2.398 ns, so dac_span_slow is missed there (finding P12). At 125 °C code 0 is also
under 5 ns at tt and at ss with 1.89 V, corners that no bench of the project runs, so the table gives no figure
there (a review measurement on the whole macro).

### Model and agreement

| Model (fitted in the run, bench model) and agreement (bench agree) | tt | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Initial lock from enable, worst of 200 to 400 MHz, to within 80 ps (cycles) | 141 | 138 | 154 | no lock below 400 MHz | 300 |
| Relock from the kept code, worst case, to within 80 ps (cycles) | 87 | 95 | 83 | no figure | 120 (stretch 40) |
| Loop bandwidth over fref, worst of 200 to 400 MHz | 0.057 | 0.040 | 0.069 | no figure | 0.1 |
| Loop bandwidth over fref at 300 MHz | 0.046 | 0.040 | 0.062 | 0.017 | 0.035 to 0.065 at tt |
| Settling of a phase step, model against transistors (%) | 14.3 | 0.0 | 0.0 | no lock point | 20 |

At ff_hot the model's cold start locks only at 400 MHz (141 cycles). The model and agree benches print every figure
they have there and exit non-zero, and the rows are listed in `signoff/pending`.

The agree bench fits only the fine-lock part of the model, because its phase step at 300 MHz reads nothing else:
the DAC staircase for the search's landing code, the line at the grid points that bound the stretch from the
stepped start to the lock point, the replica current and leakage at the lock point, the pump at the landing
code's scale, the control node's capacitance and the detector's pulses. It runs the fine-lock model from an
empty-line start at one period plus 200 ps, as the transistor step starts, and then the transistor step, which
runs the model's settling, a margin of 3 cycles and a tail of 4 that sets the final value, and then one cycle at a
time until that tail is flat within 3 ps. The settling errors are the same as in the CI run of commit f2ee11b.
The model bench reads the line at 11 points instead of 14, which moved the bandwidth figures by up to 2.3% (ff_cold at
300 MHz, 0.0610 to 0.0624) and no lock or relock count.

### Phase spacing

| Line bench (extracted line, ss_hot, 400 MHz, 20 mismatch samples) | Figure | Limit |
|---|---|---|
| Worst adjacent spacing error over the samples, line at T + 5 ps and T - 5 ps (ps) | 22.9 to 90.5 | 20 |
| Samples whose worst pair is ph[0] to ph[1] | 9 of 20 | |
| Stage rise minus fall, per sample (ps) | -8.2 to +1.7 | 5 (budget) |
| Buffer forms' difference, per sample (ps) | -18.2 to +4.3 | 3 (budget) |

The phase-spacing row is not met. The worst pair is often ph[0] to ph[1], because the PFD holds the chain of the
taps' falling edges while ph[0] rises with tap 16's rising edge, and with mismatch the two chains differ. The buffer
forms carry different mixes of nmos and pmos transitions, so their difference moves between samples and across
corners. Both are in `signoff/pending` with the three recorded attempts.

A search point within 10 mV of the last settled one runs on in the same transient, from the first falling edge
launched 0.9 periods after the step of vctrl, and the figures' run ends 0.15 periods after the closing rise at
tap 16. Against the CI run of commit f2ee11b each sample's worst spacing moved by at most 0.18 ps and its rise
minus fall and buffer forms by under 0.01 ps.

### Logic bench

The logic bench runs 58 cases around the model on hand-set parameter sets for tt, ss_hot and ff_cold (cold starts at
200, 300 and 400 MHz, relocks on the held voltage, on the kept code after drift either way and from landings beside
both window edges, a stopped reference, enable dropped in the search, register accesses, the watchdog and a
reference beyond each end of the range) and reports no failure. The reset test finds no unknown output after reset
in Icarus.

### Plots

![Fine lock at 400 MHz at tt and ss_hot](doc/img/lock_transient.png)
![Tuning curves](doc/img/tuning_curve.png)

The lock transient is from the full transistor settling of the CI run of commit a0afedb, before the loop bench was
split, and the tuning curves come from `make plots` (bench line_curve at each corner, on the extracted line and with
`--schematic` on the schematic, which has lost its wire estimates now that the line is drawn).

### Delay line layout

`layout/delay_line.py` draws the line from the kit's layers with KLayout: one stage cell placed 19 times (the
pre-stage, stages 0 to 16 and the dummy stage 17) in a row, with the control bias, the trim legs, the replica and
the degeneration resistor to its left. Each tap leaves the row through an equal met2 strap, and vbn and vbp run
under the supply rails, away from the taps. `signoff/delay_line.toml` checks it alone.

| Drawn line (CI run of commit a0afedb, extracted) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Delay from tap 0 to tap 16 at code 15, trim 0, every tap loaded (ns) | 1.343 | 1.713 | 1.056 | 2.5 at most |
| Area | 1066.7 um2 (63.08 x 16.91 um) | | | |
| Extracted wiring | 116.4 fF | | | |
| DRC (KLayout deck and Magic), LVS (92 devices, 27 ports) | pass | | | |
| Planted fault (tap labels one stage early) | caught by LVS | | | |
| Implant enclosure nsd.5a, nsd.5b, psd.5a, psd.5b (`make layout-rules` on commit 927a818) | pass, 0 markers | | | |
| Planted fault (the stage's psdm ends on the pre-stage's diffusion edge; `signoff run` on commit 927a818) | caught by the implant rules (psd.5a, 1 marker) | | | |

At ss_hot the drawn line is within 0.2% of the schematic with its former wire estimates (1.7149 ns), and it runs at
0.82 of the bare schematic's speed. Antenna and density rules are not run on the block. The kit's KLayout deck
has no enclosure rule for nsdm and psdm, so `layout/implants.drc` checks the enclosure of each diffusion and tap by
its implant (0.125 um, butted edges excepted), counting an implant edge that lies on the diffusion's edge; `make
layout-rules` runs it in `make test`, outside signoff.

![Delay line layout](doc/img/delay_line_layout.png)

The cold start on transistors (`make cold-start`) and its plot are from the first loop and were not rerun on these
blocks. The crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives high and
low) are in `doc/crossings.md`.

### Random jitter

The jitter bench estimates random jitter, since ngspice has no periodic noise analysis and its devices are silent
in transient. It takes each stage's sensitivity from 46 charge kicks of 1 fC in 8 kicked cycles of the
transient that found the lock voltage, once the line's delay moves by less than 0.2 ps a wave (several kicks a wave, at least three nodes apart, each read at the node before the
next kick), the device noise of each stage, the pump, the bias and
the clock input from .noise at the cycle's bias points that carry the sensitivity, and the loop's transfer
L(z) = beta/(z - 1 + beta) with beta measured at the lock point, and integrates from 10 kHz to 200 MHz at 400 MHz.

| Random jitter of tap 16 at 400 MHz (estimate, extracted line) | tt | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Total (ps rms) | 3.87 | 3.44 | 4.29 | 4.88 | 6 |
| Line bias, high-passed (ps rms) | 3.40 | 2.94 | 3.91 | 4.36 | |
| Line stages (ps rms) | 1.55 | 1.56 | 1.46 | 1.93 | |

The estimate of the CI run of commit 10e2d82, with one kick a wave over 26 cycles, a step of a 200th of the period
and the delay gain from the two probes nearest lock, was 4.01, 3.41, 4.22 and 5.00 ps at tt, ss_hot, ff_cold and
ff_hot. At tt the kicks packed into 8 cycles and the delay gain, now a parabola in log(delay) through every probe
within 0.1 V of lock (5.92 to 5.77 ns/V), moved the estimate by 0.09 ps, most of it through the delay gain, and the
coarser step by 0.05 ps, while it moved the kick sensitivities at tap 8 by 5 to 7%. Kicking the steady locked
wave of the probe transient instead of a new transient moved the estimate by at most 0.022 ps (ff_cold) against
the CI run of commit f2ee11b, and the drift from the base cycle to the unkicked cycle after it fell from up to
9.3 ps to 0.36 ps. The phase-noise plot was drawn by `make phase-noise-plot` on commit 9ccad43, with
an earlier bench.

![Phase noise by source at tt](doc/img/phase_noise.png)

### Logic flow

`flow/run_flow.py` takes `rtl/ovalock_control.sv` through the kit's stock OpenROAD flow for sky130hd at 100 MHz,
repairs and times it at the slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty views with a 5%
derate, and checks the routed layout against its netlist with Magic and Netgen, because the flow's own `make lvs`
fails as installed. The kit has no 125 °C view, so both views lie outside the supply range on the pessimistic side.
Ports are budgeted 2 ns in and 2 ns out from the clock root, enable and ref_ok are bounded at 5 ns with no hold
check, outputs drive 20 fF and inputs come from buf_2.

| Routed logic (bench flow, CI run of commit 83d006d) | Slow | Fast | Limit |
|---|---|---|---|
| Setup slack (ns) | 0.871 | 2.176 | 0 at least |
| Hold slack (ns) | 0.406 | 0.144 | 0 at least |
| Routing DRC, antenna, slew, capacitance and fanout violations | 0 | | 0 |
| LVS of the routed layout | match (846 cells, 886 nets) | | |
| Power at 100 MHz, typical view, 0.1 transitions a clock (mW) | 0.690 | | 0.3 (budget) |

The logic's power puts the total at 3.49 mW against the goal of 3.0 mW (finding L6). The flow's KLayout and Magic
DRC of the GDS are not run, and the extraction uses one rule set for both corners.

## Run time

CI is budgeted in CPU time, because it runs on the developer's machine, which has 8 cores now but may have only
2. The architecture's budget is 160 CPU-minutes for every bench of the specification at its four corners, measured
on 8 busy cores, which is about 100 minutes of wall time on 2 cores, where a simulation spends about a fifth more
CPU time than on 8. Every bench's time-out is at least twice its slowest run, and no bench stops on elapsed time.

The CI run of commit b5a56a0 (four corners, clean clone, empty HOME, 8 cores, nothing else running on the machine)
took 25.8 minutes and 148.0 CPU-minutes (user 145.95 and system 2.06, as `.ci/run` prints them), ended SIGNOFF
OPEN for `signoff/ovalock.toml` and SIGNOFF PASS for `signoff/delay_line.toml`, and passed. Four benches are still
over their lines of the budget table (agree, coarse, jitter and model), and `signoff/pending` lists them as
ci_time.

| Bench (CI run of commit b5a56a0) | Runs | CPU minutes | Before (commit f2ee11b) | Budget | Slowest run (s) | Time-out (min) |
|---|---|---|---|---|---|---|
| loop | 12 | 49.1 | 64.3 | 60 | 361 | 30 |
| coarse | 16 | 30.9 | 39.6 | 16 | 224 | 30 |
| agree | 4 | 14.7 | 25.6 | 12 | 287 | 30 |
| jitter | 4 | 13.6 | 20.1 | 12 | 242 | 40 |
| model | 4 | 10.2 | 13.8 | 8 | 166 | 20 |
| line | 20 | 8.7 | 14.3 | 24 | 29 | 10 |
| flow | 1 | 6.0 | 8.3 | 8 | 360 | 20 |
| logic | 1 | 0.7 | 1.1 | 3 | 44 | 10 |
| faults (coarse span at 4 corners, model at tt, logic) | 6 | 9.3 | about 13 | 12 | 108 | |
| delay_line configuration | 3 | 3.1 | 4.3 | 5 | 67 | 30 |
| pytest, synthesis check, layout, set-up (the rest of the total) | | about 1.5 | about 3 | | | |
| Total | | 148.0 | 207.5 | 160 | | |

The two runs also differ in the machine's state. The loop and flow benches, whose work did not change between the
two commits (the loop's by under 1%), fell by 24% and 28%, and no other simulation wrote files on the machine during
either run, so the same commit can take about a quarter more CPU time on another day, and the margin of 12 CPU-minutes under
the budget lies within that spread. Measured on equal load, the changes below saved 12 to 21% of the agree bench
(45% of its block runs), 44% of the jitter bench at tt and 17% at ff_hot, about 15% of the model bench, 20 to 30%
of the line bench and 1 CPU-minute of the logic check.

- The agree bench fits only the fine-lock part of the model from the blocks that its phase step reads (Model and
  agreement), which halves its block runs.
- The jitter bench kicks the steady locked wave of the transient that found the lock point instead of starting a
  new transient, and its operating points take gmin steps of 2.
- The model bench reads the line at 11 points and the DAC staircase with a 4 ns dwell.
- The line bench runs search points near the last settled one on in the same transient.
- The logic check no longer repeats the logic bench, which signoff runs.

What is left is mostly whole-IP transients and the coarse verdict runs. A cycle of the loop deck, about 1300 kit
devices, costs 8 to 13 CPU-seconds at 400 MHz with the line open, and 758 of those devices (the DAC and the range
detector) are idle in fine lock but evaluated at every step, because device bypass moved the jitter by 4 ps. The
coarse verdict run is 34 periods, 2 a code and one refine read, which is the least that reads every code, and the
range detector's kit flip-flops take about 60% of its device evaluation. In these decks the line's own edges set
the time points, at about 8 Newton iterations a point; step caps from 35 to 100 ps, looser tolerances, gmin
shunts and Gear changed the cost by less than the run-to-run spread. doc/attempts/ci_time-3.md records what was
tried and not taken.

signoff starts every ngspice of a command bench with its own start-up file (SPICE_USERINIT_DIR), in HSPICE
compatibility. In that mode ngspice keeps only the model bin that each kit device uses, so a whole-loop deck loads
in about 4 s instead of 48 s, but each time point costs 15 to 35% more device evaluation than in ngspice's own
mode, with the same figures (an 18-cycle held run at tt and 400 MHz: 171 against 175 CPU-seconds), so neither mode
is cheaper over a whole bench.

CPU time on this machine grows with the number of simulations that share it. One 6 ns transient of the coarse
deck took 26.0 CPU-seconds alone, 32.6 to 38.9 with eight copies at once and 38.4 to 40.6 with sixteen, so every
figure above is on busy cores, and one run's CPU time varies by about 15% between identical runs. Every transistor
command bench runs KLU at a relative tolerance of 2e-3, except for the jitter bench's .noise, which needs the
default solver. `.ci/run` prints each bench run's time and CPU minutes, each bench against its budget and half its
time-out, and its own CPU time at the end.

## How it locks

After reset the bias settles for 8 logic clocks. Enable then wakes the loop, precharges vctrl and vlf to the level
of code 15 (the fastest line) and starts the linear search. Each code dwells 8 reference cycles while the string
drives vctrl and the DAC buffer drives vlf, with S_lf open, and the range detector reads the taps. The search steps
the code down while the line is under the window and stops at the first in verdict. It keeps the next slower code,
so the landing lies one to two DAC steps above the window's lower edge (0.64 to 0.69 of a period in the loop runs
above), and one step of drift in standby cannot leave it under. The buffer then charges the capacitor to that
level, a check backs the code off on over, and a 3-step trim search of the line current answers an under. Fine lock
starts from an empty line: the line input is gated for one logic clock and reopened, and a flop inside the PFD hides
the first tap-0 edge, so the first fed-back edge is paired with the next reference edge for any delay up to two
periods. The pump then closes the loop, and the lock detector asserts `locked` after 8 consecutive near samples,
about 30 reference cycles after the last tap's error has settled within 80 ps (27 to 34 in the logic bench, model),
the point at which the lock and relock counts of this README end.

A relock from standby checks the voltage held on the capacitor first and goes straight to fine lock when it still
reads in. Otherwise the kept code is precharged, charged, checked and moved by at most one step.

| Window | Line delay, tap 0 to tap 16 |
|---|---|
| under | below 8T/14 (0.571 T) |
| in | 0.571 T to 1.333 T |
| over | above 8T/6 (1.333 T), or no fresh edge at tap 16 |
| near | 16T/17 to 16T/15 |

## Sign-off

The project needs the `signoff` command of this machine. It judges every row of the specification from the
project's benches at the four corners (tt, ss_hot, ff_cold and ff_hot), in two configurations: `signoff/ovalock.toml` holds every
row of the specification with the drawn delay line extracted and the other blocks as schematics, and
`signoff/delay_line.toml` checks the drawn line alone (DRC in KLayout and Magic, LVS, extraction and its fast
end); the line's implant enclosure rules run outside signoff, in `make layout-rules`. Only a run whose last line
is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which CI prints.

Five planted faults in `tests/faults/` check that the benches catch a designer's slip: the pump built at half its
current (caught by bandwidth_typical), the DAC string's bottom resistor mistyped (dac_span_slow), the relock's code
step reversed (logic_bench), the drawn line's tap labels one stage early (LVS of the line) and the stage's psdm
ending on the pre-stage's diffusion edge (the implant rules, run by the fault as `make layout-rules`). The design
review lists them with the figures that catch them. The DAC fault is open in `signoff/pending`: dac_span_slow now
fails at ff_hot without it, so signoff finds no item that the fault turns from pass to fail, although with the
fault the line reads 3.165 ns at code 0 at tt against 6.179 ns.

## Using the project

On a fresh machine with the EDA tools and the SKY130 PDK under `PDK_ROOT`:

| Command | What it does |
|---|---|
| `make` | Runs the closed loop at the typical corner and 400 MHz (`CORNER=` and `FREF=` choose another point) |
| `make test` | Runs the Python tests, the synthesis check, the implant rules of the drawn line, and `signoff run` on `signoff/ovalock.toml` and on `signoff/delay_line.toml` |
| `make layout` | Draws the delay line into `build/layout/delay_line.gds` with KLayout |
| `make layout-rules` | Checks the drawn line's implant enclosures with `layout/implants.drc` and prints each marker; fails on a marker or when the check can't run |
| `make flow` | Runs the logic through the OpenROAD flow and prints slack, violations and power |
| `make phase-noise-plot` | Draws the phase noise by source at tt from the jitter bench |
| `make blocks` | Runs every block bench at one corner |
| `make crossings` | Runs each block's shortest bench at the crossings of the specification's ranges |
| `make loop-corners` | Settles both starts of the loop on transistors at every corner and frequency and prints their table, outside CI (`LOOP_CORNERS_JOBS=` sets the points run at once) |
| `make cold-start` | Runs a cold start on transistors at tt and 400 MHz |
| `make behavioural` | Runs the behavioural loop with the control logic in the loop |
| `make plots` | Reruns the benches behind the datasheet plots and redraws them in `doc/img` |

The tools come from the machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, KLayout,
Magic, Netgen and the SKY130 PDK (sky130A). `make` and `make test` first create the Python environment in `build/venv` with the packages
in `requirements.txt`.

CI runs `.ci/run`, which installs what it uses and then calls `make test`.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.md` | The IP's pins, operating conditions and results at every corner |
| `doc/loop_numbers.md` | The loop's numbers and the runs that gave them |
| `doc/design_review.rst` | Findings of the plan's reviews, their fixes and the runs that cover them |
| `doc/registers.md` | Register map of the control logic |
| `doc/failures.md` | Design failures met so far, with cause and fix |
| `doc/attempts/` | Recorded attempts at rows that are not met |
| `doc/crossings.md` | The blocks at the crossings of the specification's ranges |
| `model/README.md` | The real-number model, its assertions and its parameters |
