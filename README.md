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

RESULTS_TABLE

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

CI runs `.ci/run`, which installs what it uses and then calls `make test`.

## Documents

| Document | Contents |
|---|---|
| `doc/loop_numbers.md` | The loop's numbers and the runs that gave them |
| `doc/design_review.rst` | Findings of the plan's reviews, their fixes and the runs that cover them |
| `doc/registers.md` | Register map of the control logic |
| `doc/failures.md` | Design failures met so far, with cause and fix |
| `doc/attempts/` | Recorded attempts at rows that are not met |
