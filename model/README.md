# ovalock real-number model

The model is a set of real-number SystemVerilog modules, one for each analog block, wired around the unchanged
ovalock_control in ovalock_model. It runs in Icarus with a time unit of 1 s and a precision of 1 fs, so every
delay in the parameters can be used as written.

| Module | Block equations |
|---|---|
| clock_input | Line gate retimed on the falling reference edge, divide-by-4 on falling edges, missing-edge timeout |
| bias_reference | Bias settled BIAS_STARTUP after the supply (the model's power pin) comes up |
| delay_line | Each edge walks the pre-stage, the launch stage and 17 stages, each taking LINE_DELAY/16 at the vctrl it meets |
| coarse_dac | String level, vctrl driven through DAC_TAU, buffer onto vlf with its delayed switch, slew and offset |
| charge_pump | Charge of each pulse pair from PUMP_UP and PUMP_DN at vlf, plus PUMP_OFFSET, and leakage |
| loop_filter | C_FILTER on vlf, C_VCTRL on vctrl, charge sharing through S_lf |
| phase_detector | Three-state detector with PFD_RESET overlap, start mask on the first tap-0 edge after the gate |
| range_detector | Window from the delay of the last edge through the line, near from taps 15 and 17, valid after a fresh edge, output register on clk_q |

ovalock_model computes the last tap's error against the reference (phase_error, tap 16 minus tap 0 minus the
reference period) at every edge that leaves tap 16, and counts error_count up with it. It checks three
assertions at the same edges and counts each in its own counter:

| Counter | Fires when |
|---|---|
| range_violations | vctrl or vlf lies outside VCTRL_MIN to VCTRL_MAX while the pump is on |
| far_locks | locked is high with the line more than a quarter period from one period |
| loose_locks | locked is high with an error above two stage delays |

locked is a registered verdict that takes a few logic clocks to fall after a step of the reference, so the
last two count only once the condition has lasted 12 cycles.

ovalock_harness holds the model with a reference source and the tasks that benches share: a cold start from
power-up with enable raised at reset release, the wait for a settled lock, the relock starts, and register
reads and writes. The scenario runner and the logic bench both drive the model through it. The harness counts a
lock from the last enable to the first edge after which the last tap's error stays within 80 ps, and counts every
cycle without the pump as outside.

## Fine-lock top

fine_lock_tb wires clock_input, bias_reference, delay_line, phase_detector, charge_pump and loop_filter without
the DAC, the range detector or the logic, and runs the empty-line start of fine lock as the sequencer does: the
line gated for one logic clock with the mask armed, then reopened with the pump on, and the mask dropped a logic
clock later. It starts from the control voltage of a given line delay and prints the last tap's error at every
edge that leaves tap 16 while the pump runs.

    bash model/compile.sh PARAMS.svh fine_lock.vvp model/fine_lock_tb.sv
    vvp -n fine_lock.vvp +fref=4e8 +start_delay=3.25e-9 +code=13 +trim=0 +cycles=60

The loop bench fits its parameters at its own corner and frequency from short block runs (the DAC levels, the
line at the search's codes, the pump at the landing code's scale, the control node's capacitance and the
detector's pulses at the lock voltage), and takes the settling of both starts from it. Its parameter file says
which rows repeat the measured one and which coarse-path figures it leaves at zero.

## Parameters

Each corner has one include file of the shape of params_template.svh. Every field of the template, a name
between two at signs, is replaced by a number, a quoted string or an assignment pattern. The tables share the
grid VCTRL_GRID, which must rise from 0 V to VDD. params_typical.svh is a hand-set tt file written by
hand_params.py from the first loop's block benches; the hand-set ss_hot and ff_cold files in
tests/cases/model come from the same script.

| Parameter | Unit | Meaning |
|---|---|---|
| VCTRL_POINTS, VCTRL_GRID | V | Grid of every table |
| LINE_DELAY[8][N] | s | Tap 0 to tap 16, by trim and vctrl |
| INPUT_DELAY | s | Reference pin to the pre-stage |
| DAC_LEVEL[16] | V | String level of each code |
| DAC_TAU | s | vctrl settling through string, mux and S_dac |
| CHARGE_TAU, CHARGE_CURRENT, CHARGE_DELAY, CHARGE_OFFSET | s, A, s, V | Buffer onto vlf |
| PUMP_UP[4][N], PUMP_DN[4][N] | A | Pump currents against vlf, by code[3:2] |
| PUMP_LEAK | A | Droop current of vlf |
| PUMP_OFFSET | C | Net charge of a pair of equal pulses |
| PFD_RESET | s | Reset overlap |
| C_FILTER, C_VCTRL | F | Capacitance of vlf and vctrl |
| WINDOW_UNDER, WINDOW_OVER | periods | Window edges of the range detector |
| NEAR_STAGES | stages | Half width of near |
| VCTRL_MIN, VCTRL_MAX | V | Allowed range in fine lock |
| BIAS_STARTUP, REF_TIMEOUT | s | Bias settling, missing-edge timeout |

## Scenario runner

model/compile.sh compiles the model and the runner (or another top, such as the logic bench) for one
parameter file:

    model/compile.sh PARAMS_FILE OUTPUT.vvp [TOP.sv]
    vvp -n OUTPUT.vvp +fref=3e8 +scenario=cold +seed=1

| Plusarg | Meaning |
|---|---|
| +fref=HZ | Reference frequency |
| +scenario=NAME | cold, held, kept_slow, kept_fast, edge_low, edge_high or step |
| +step_ps=PS | Phase step of the step scenario (positive means the line is slow), default 200 |
| +seed=N | Seed of the reference's start phase |
| +charge_clocks=N | CHARGE register written before a relock (the reset value of 2 otherwise) |
| +trace | Print every change of state, code, trim, locked and cal_fail |

Every scenario starts with enable raised at reset release, and cold ends once that lock has held for 64
cycles. The relock scenarios then put the loop in standby for 2 us and raise enable again. held keeps the
voltage. The others drain vlf and vctrl to 0 V in standby, as a long sleep would:

| Scenario | Relock start |
|---|---|
| kept_slow | The line delay is scaled up by the ratio of one DAC step at the kept code |
| kept_fast | The line delay is scaled down by the ratio of one DAC step at the kept code |
| edge_low | CODE is written with the code and trim whose landing lies nearest below WINDOW_UNDER while the next slower code lands inside |
| edge_high | CODE is written with the code and trim whose landing lies nearest above WINDOW_OVER while the next faster code lands inside |

Where no code lands beside an edge at that frequency (below the lower edge at 400 MHz, for example), the end
code is written instead and the line delay is scaled to put it at 0.97 of WINDOW_UNDER or 1.03 of WINDOW_OVER.
The runner prints the scale it used. step locks, holds for 64 cycles, and moves vlf and vctrl together to the
voltage where the line is one period plus the step long.

The runner prints one "name = value" line for each figure:

| Line | Meaning |
|---|---|
| lock_cycles = N | Reference cycles from the last enable to the point after which the last tap's error stays within 80 ps |
| locked_cycles = N | Reference cycles from the last enable to locked |
| relock_path = NAME | held, kept_code or full_search (relock scenarios) |
| code = N, trim = N | Final code and trim |
| static_error_ps = X | Mean error of the last 16 cycles |
| error_ps cycle=K value=X | Step scenario, error of each cycle from the step on (120 cycles) |
| step_settle_cycles = N | Step scenario, cycles until the error stays within 10% of the step of its final value |
| assertion_failures = N | Model assertions that fired |

A scenario that ends without lock, sets cal_fail or fires an assertion prints "result = fail" and exits
non-zero, and otherwise prints "result = pass".
