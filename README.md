# ovalock

ovalock is a 16-phase analog delay-locked loop for SKY130 at 1.8 V. It locks a line of 16 current-starved
inverters to one period of a 200 to 400 MHz reference, so each phase is one sixteenth of the period apart, and it
clocks the pulse-width modulators of an accelerator that sleeps between bursts. A 4-bit resistor-string DAC places
the line inside the window of 0.5 to 1.5 periods by linear search, a phase range detector reads the taps, a small
trim of the line current absorbs the residual step, and a charge pump finishes the lock. The code is kept through
standby, so a relock skips the search.

```
 ref ─► clock_input ─ref_line─► delay_line ─tap[17:1]─► phase_buffer ×17 ─► ph[15:0]
          │   │                   ▲ vctrl     ▲ trim          │ sense[17:1]
          │   │ ref_pd, ref_prd   │           │               ├─► range_detector ─► under, over, near, valid
          │   └───────────────────┼───────────┼───────────────┴─► phase_detector ─► up, dn ─┐
          │                       │      bias_reference                                      ▼
          │   coarse_dac ─[S_dac]─┤                                                    charge_pump
          │   (string, mux,       └─[S_lf]─ vlf ── loop_filter (MIM) ◄─────────────────────┘
          │    buffer onto vlf)
          └─► ÷4 ─► clk_q ─► ovalock_control ◄── under, over, near, valid, ref_ok
                                  └─► code, trim, switches, enables, locked, cal_fail
```

## Results

The figures below are from the schematic: every block as transistors with estimated wire capacitance, the kit's
models at the corner named, and the control logic in the loop through d_cosim. The loop bench (`bench/loop/run_loop.py`)
starts fine lock twice, from the code that the search leaves with the capacitor charged to its level, and from a line
delay of 1.3 periods, and reports the worse start. Settling counts reference cycles from the first edge into the
reopened line. Static error and jitter are taken over the last 8 of the 16 cycles held after settling. Every figure
in this section comes from the CI run of commit c55eb45 (`.ci/run` on a clean clone, 8 cores), unless it names
another run.

| Figure (tt, schematic, bench loop) | 200 MHz | 300 MHz | 400 MHz | Limit |
|---|---|---|---|---|
| Settling within 80 ps (cycles) | 25 | 20 | 17 | 60 |
| Static phase error, line delay minus T (ps) | 74.7 | 58.3 | 53.7 | 80 |
| Deterministic jitter, last tap against the reference at the line input (ps p-p) | 20.4 | 20.4 | 17.1 | 25 |
| Supply power of the analog blocks, 16 x 20 fF loads (mW) | 1.15 | 1.70 | 2.29 | 3.0 at 400 MHz |
| Worst adjacent spacing of the locked phases (ps) | 59.7 | 54.3 | 48.4 | 20 (line bench) |
| Landing code and its delay (periods) | 7, 0.638 | 11, 0.638 | 13, 0.687 | |
| Run time of the point in CI, nine points sharing 8 cores (s) | 786 | 600 | 523 | |

The static error is the line running about 55 to 75 ps short of a period while the two PFD inputs agree within 5 ps.
The reference reaches the PFD's sense stage from a fast gate, and tap 16 from a starved stage with slow edges, so
the same sense stage is faster on the reference path. The jitter figures are the tail of the settling from the
1.3-period start, and the landing start alone shows 0.5 to 3.2 ps. The spacing error follows from the static error
(the pair ph[0] to ph[1] carries 15/16 of it) and from the stage's rise and fall difference. Both are open and listed
in `signoff/pending`.

A cold start on transistors at tt and 400 MHz (the cold-start bench behind `make cold-start`, run outside CI with the
kit's tt models, schematic, on the revision before the range detector's clear pulse moved to its own inverters)
locks 88 reference cycles after enable was raised at reset release, with code 15 and trim 0. The search stopped at
code 15 because the range detector read in at 0.56 periods, 0.011 periods below the window's lower edge, so its
window edges need trimming. The run took 17 minutes.

![Fine lock at 400 MHz](doc/img/lock_transient.png)
![Cold start at 400 MHz](doc/img/cold_start.png)
![Tuning curves](doc/img/tuning_curve.png)

At the slow and fast corners the first-cut blocks are run and printed but not closed:

| Corner and frequency | Result | Run time in CI (s) |
|---|---|---|
| ff_cold, 400 MHz | settles in 12 cycles, static error 23.5 ps, jitter 12.5 ps p-p, 2.47 mW | 363 |
| ff_cold, 300 MHz | settles in 10 cycles, static error 16.2 ps, jitter 7.4 ps p-p, 1.87 mW | 649 |
| ff_cold, 200 MHz | settles in 11 cycles, static error 12.6 ps, jitter 7.6 ps p-p, but the pair ph[0] to ph[1] is 122 ps off | 775 |
| ss_hot, 400 MHz | the landing start is still 96.8 ps short of a period at cycle 60, so it cannot settle in time | 736 |
| ss_hot, 300 MHz | the landing start holds 146.7 ps short for 12 cycles and ends after 57 | 718 |
| ss_hot, 200 MHz | the landing start holds 331.8 ps short for 12 cycles and ends after 57 | 771 |

The slow corner's error has the same cause as the typical one, the reference path's fast edge into its sense stage,
and grows as the starved stages slow down. At ff_cold and 200 MHz the first stage is driven by the gate's sharp
edge, so it is short and the pair ph[0] to ph[1] closes up.

## Run time

The whole CI run of commit c55eb45 took 15 minutes on 8 cores and 105 CPU-minutes, and every loop point ended
within 786 s, inside the plan's 15 minutes a run. `.ci/run` prints each bench run's time and its own CPU time at
the end. In each loop point one ngspice process finds the landing code and the late start's voltage, and one
process for each start runs the whole loop. The nine points averaged about 12 CPU-minutes, and the tt 200 MHz point
took 14 CPU-minutes and 535 s when run alone (`signoff sim`, the bench of commit c55eb45). KLU is used for the loop decks,
because it gives the same figures in about two thirds of the time. A start ends 16 cycles after it settles, when
its error has stayed outside 80 ps within 1 ps for 12 cycles, or when its error is still outside 80 ps after cycle
60, since the lock rows then fail whatever follows. The architecture budgets a loop point at 8 CPU-minutes, so that
every bench of the specification fits 200 CPU-minutes, and CI time stays on the pending list until the points
meet it.

## How it locks

After reset the bias settles for 8 logic clocks. Enable then wakes the loop, precharges vctrl to the level of
code 15 (the fastest line) and starts the linear search. Each code dwells 8 reference cycles while the string
drives vctrl alone, with the filter capacitor switched off, and the range detector reads the taps. The search
steps the code down while the line is under the window and stops at the first in verdict. It keeps the next
slower code, so the landing lies one to two DAC steps above the window's lower edge (0.63 to 0.70 of a period
with the present grading of about 1.11 a step), and one step of drift in standby cannot leave it under. The buffer then charges the capacitor to that level, a check backs the code off on over, and a
3-step trim search of the line current answers an under. Fine lock starts from an empty line: the line input is
gated for one logic clock and reopened while the PFD is blind to one reference edge, so the first fed-back edge
is paired with the next reference edge for any delay up to two periods. The pump then closes the loop, and the
lock detector asserts `locked` after 8 consecutive near samples.

A relock from standby checks the voltage held on the capacitor first and goes straight to fine lock when it
still reads in. Otherwise the kept code is charged, checked and moved by at most one step.

| Window | Line delay |
|---|---|
| under | below 8T/14 (0.571 T) |
| in | 0.571 T to 1.333 T |
| over | above 8T/6 (1.333 T), or no fresh edge at tap 16 |
| near | 16T/17 to 16T/15 |

## Sign-off

The project needs the `signoff` command of this machine. It judges every row of the specification from the
project's benches at the typical, slow and fast corners. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which CI prints.

## Using the project

On a fresh machine with the EDA tools and the SKY130 PDK under `PDK_ROOT`:

| Command | What it does |
|---|---|
| `make` | Runs the closed loop at the typical corner and 400 MHz (`CORNER=` and `FREF=` choose another point) |
| `make test` | Runs the Python tests, the logic checks and `signoff run` on `signoff/ovalock.toml` |
| `make blocks` | Runs every block bench at one corner |
| `make cold-start` | Runs a cold start on transistors at tt and 400 MHz |
| `make behavioural` | Runs the behavioural loop with the control logic in the loop |
| `make plots` | Reruns the benches behind the datasheet plots and redraws them in `doc/img` |

The tools come from the machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, and the
SKY130 PDK (sky130A). `make` and `make test` first create the Python environment in `build/venv` with the packages
in `requirements.txt`.

CI runs `.ci/run`, which installs what it uses and then calls `make test`.

## Documents

| Document | Contents |
|---|---|
| `doc/loop_numbers.md` | The loop's numbers and the runs that gave them |
| `doc/design_review.rst` | Findings of the plan's reviews, their fixes and the runs that cover them |
| `doc/registers.md` | Register map of the control logic |
| `doc/failures.md` | Design failures met so far, with cause and fix |
| `doc/attempts/` | Recorded attempts at rows that are not met |
