# ovalock datasheet

ovalock is a 16-phase analog delay-locked loop for SKY130 at 1.8 V. It locks a line of 16 current-starved stages to
one period of a 200 to 400 MHz reference, so its 16 phases are a sixteenth of the period apart (156 ps at 400 MHz,
312 ps at 200 MHz). It is meant to clock the pulse-width modulators of an accelerator that sleeps between bursts,
so it locks from cold in a few hundred reference cycles and settles again after standby in under a hundred.

A 4-bit resistor-string DAC places the line's delay in the window of 0.57 to 1.33 periods by a linear search, read
by a phase range detector on the taps. A 3-bit trim of the line current absorbs the residual step, and a charge
pump on a MIM capacitor then closes the fine loop. The code and trim are kept through standby, so a relock checks
the held voltage or moves the kept code by at most one step instead of searching again.

The IP has two parts. The analog macro (`spice/ovalock.spice`, nine blocks, the delay line drawn) and the control
logic (`rtl/ovalock_control.sv`, synthesised for sky130_fd_sc_hd) run from the same supply. The logic is clocked
by clk_q, the reference divided by 4.

## Pins

| Pin | Direction | Description |
|---|---|---|
| ref | input | Reference clock, 200 to 400 MHz, CMOS levels |
| rst_n | input | Asynchronous reset of the logic and the divider, active low |
| enable | input | Starts calibration, or a relock from the kept code (synchronised in the logic) |
| ph[15:0] | output | Phases, ph[k] rising k/16 of a period after ph[0], each rated for 20 fF |
| locked | output | Asserted after 8 consecutive near samples in fine lock; drops on loss of lock |
| cal_fail | output | Calibration could not place the line; the cause is in STATUS |
| reg_write, reg_address[3:0], reg_wdata[7:0] | input | Register write port, taken on clk_q |
| reg_rdata[7:0] | output | Register read data, combinational from reg_address |
| vdd, vss | supply | 1.8 V supply and ground of both parts |

The macro's other ports (code, trim, detector_clear, line_gate, pd_mask, dac_on, dac_drive, dac_charge,
filter_connect, pump_on, and clk_q, ref_ok, under, over, near, valid back to the logic) connect the two parts and
are not for the user.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.71 | 1.8 | 1.89 | V |
| Junction temperature | -40 | 27 | 125 | °C |
| Reference frequency | 200 | | 400 | MHz |
| Load on each phase | | 20 | | fF |

The corners below are tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, passives high) and ff_cold (ff, 1.89 V,
-40 °C, passives low). The crossings of these ranges are in the crossings note (`doc/crossings.md`).

At 125 °C the line's slowest setting is shorter than one 200 MHz period at typical and fast process at every
supply and at slow process with 1.89 V, and most at ff_hot, where code 0 at trim 0 gives 2.398 ns against 5 ns
(coarse bench, CI run of commit 10e2d82, extracted line). Where it falls short at typical and slow process, the
fine loop holds vctrl below the DAC's lowest level at 200 MHz, with a larger static error and phase-spacing error
than the tables give. At fast process and 125 °C the IP fails to lock at 200 MHz at either end of the supply
range. Apart from ff_hot these cases come from a review measurement on the whole macro with the extracted line
(finding P12): the benches run 125 °C only at ss with 1.71 V (ss_hot) and at ff with 1.89 V (ff_hot), so the
tables give no figure for tt at 125 °C, for ss at 125 °C and 1.89 V or for ff at 125 °C and 1.71 V. At ff_hot the IP
does not lock at 200 or 300 MHz, and at 400 MHz it settles within 80 ps in 17 cycles (model) with a static error
of 25.4 ps (transistors, extracted line; loop bench, CI run of commit b5a56a0). Until the line's slow end is extended, the reference range at 125 °C is limited at the
low end of the band; the README gives the figures.

## Performance

Figures marked extracted come from the drawn line, extracted with capacitance only, with every other block a
schematic carrying estimated wire capacitance, in the CI run of commit a0afedb. Model figures come from the
real-number model fitted in the same run to block simulations at each corner. Limits are the specification's.

| Parameter | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|
| Lock at 200, 300 and 400 MHz, settling (cycles) | 8, 9, 9 | 12, 11, 20 | 9, 6, 8 | 60 | extracted, bench loop |
| Static phase error, worst of 200 to 400 MHz (ps) | 17.0 | 21.4 | 58.0 | 80 | extracted, bench loop |
| Deterministic jitter, worst of 200 to 400 MHz (ps p-p) | 5.2 | 4.8 | 4.6 | 25 | extracted, bench loop |
| Random jitter at 400 MHz, 10 kHz to 200 MHz (ps rms) | 3.87 | 3.44 | 4.29 | 6 | estimate, bench jitter (CI run of commit b5a56a0) |
| Analog power at 400 MHz, 16 x 20 fF (mW) | 2.80 | 2.62 | 2.97 | 3.0 at tt | extracted, bench loop |
| Logic power at 100 MHz, 0.1 transitions a clock (mW) | 0.69 | | | | routed logic, bench flow (CI run of commit 83d006d) |
| Total power at 400 MHz (mW) | 3.49 | | | 3.0 (goal) | analog plus logic |
| Adjacent phase spacing error, 20 mismatch samples at 400 MHz (ps) | | 22.9 to 90.5 | | 20 at ss_hot | extracted, bench line (CI run of commit b5a56a0) |
| Line delay at the fastest code (ns) | 1.349 | 1.716 | 1.064 | 2.5 at most | extracted, bench coarse |
| Line delay at the slowest code, at the corners named (ns) | 6.179 | 5.807 | 5.577 | 5.0 at least; below 5 ns at 125 °C at tt and ff, and at ss with 1.89 V (finding P12) | extracted, bench coarse |
| Misclassified codes at 200, 300, 400 MHz | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 | extracted, bench coarse |
| Initial lock from enable, worst of 200 to 400 MHz, to within 80 ps (cycles) | 141 | 138 | 154 | 300 | model |
| Relock from the kept code, worst case, to within 80 ps (cycles) | 87 | 95 | 83 | 120 (stretch 40) | model |
| Loop bandwidth over fref, worst of 200 to 400 MHz | 0.057 | 0.040 | 0.069 | 0.1 | model (CI run of commit b5a56a0) |
| Loop bandwidth over fref at 300 MHz | 0.046 | 0.040 | 0.062 | 0.035 to 0.065 at tt | model (CI run of commit b5a56a0) |
| Phase-step settling, model against transistors (%) | 14.3 | 0.0 | 0.0 | 20 | model and extracted, bench agree (CI run of commit b5a56a0) |
| ph[0] insertion delay from ref, 200 to 400 MHz (ns) | 0.74 to 1.13 | 0.85 to 1.23 | 0.67 to 1.03 | | extracted, bench loop |

The total power is over its goal of 3.0 mW, because the routed logic draws 0.69 mW at 100 MHz, most of it in the
clock tree and on the registers' clock pins. The logic meets setup and hold at the slow and fast Liberty views with a
5% derate (slack 0.87 and 0.14 ns) with no routing or electrical violation.

The phase spacing is not met. Its worst pair is most often ph[0] to ph[1], because the phase detector holds the
chain of the taps' falling edges while ph[0] follows the rising one, and the two phase buffer forms differ by up to
18 ps between mismatch samples. Three attempts are recorded, and the row stays on the pending list.

## Lock and relock

After reset the bias settles for 8 logic clocks. When enable is raised, the DAC precharges the control node to the
level of code 15 (the fastest line) and the search steps the code down, 8 reference cycles a code, until the range
detector reads the line in the window. The search keeps the next slower code, so one DAC step of drift in standby
cannot leave the line under the window. The DAC buffer then charges the loop capacitor to that level, a check backs
the code off on over, and a trim search answers an under. Fine lock starts from an empty line, and `locked` is
asserted after 8 consecutive near samples.

Lock and relock times run from enable to the point after which the last tap's phase error stays within 80 ps.
`locked` is asserted after 8 further near samples, about 30 reference cycles later. In the logic bench (the RTL
around the real-number model, 58 cases on the hand-set parameter sets of tt, ss_hot and ff_cold, `signoff sim
signoff/ovalock.toml logic` on commit 9791d53) `locked` rises 27 to 34 cycles after that point with the reset
settings: 63 cycles after enable on the held voltage (settled at 30), 91 to 125 on the kept code (settled at 60 to
94) and 114 to 170 from a cold start at 200 to 400 MHz (settled at 82 to 141).

| Event | Cycles of the reference, to within 80 ps | Source |
|---|---|---|
| Initial lock from enable, worst corner and frequency | 154 | model |
| Relock on the held voltage | 30 | logic bench, model parameter sets of all three corners |
| Relock from the kept code after one step of drift, worst case | 95 | model |
| Fine lock from the landing code, to within 80 ps | 6 to 20 | extracted, bench loop |

A reference outside the range ends calibration with `cal_fail` asserted and the cause in STATUS[7:6]. A reference
that stops is seen by the missing-edge detector within about 16 ns (ff_cold) to 44 ns (ss_hot) of its last edge
(16.4, 27.3, 44.3 and 17.8 ns at ff_cold, tt, ss_hot and ff_hot in the clock_input block bench at 400 MHz,
schematic, `signoff sim signoff/ovalock.toml clock_input` on commit 9791d53). The logic then drops `locked` and
the pump, and relocks from the kept code once the reference returns (settled in 61 cycles and `locked` at 91, at
tt in the logic bench).

## Registers

The register block is in the clk_q domain (`doc/registers.md` gives every field).

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x0 | CONTROL | read, write | 0x01 | [0] enable, [1] forget (write only) |
| 0x1 | DWELL | read, write | 0x02 | [3:0] logic clocks per code or trim step |
| 0x2 | CHARGE | read, write | 0x02 | [3:0] logic clocks of dac_charge |
| 0x3 | LOCK_COUNT | read, write | 0x08 | [3:0] consecutive near samples before locked |
| 0x4 | CODE | read, write in standby | 0x0f | [3:0] kept code, [6:4] kept trim, [7] kept |
| 0x5 | STATUS | read | 0x00 | [3:0] state, [4] locked, [5] cal_fail, [7:6] relock path or failure cause |

## Layout

The delay line is drawn (`layout/delay_line.py`, 63.08 x 16.91 um, 1066.7 um2). In the CI run of commit 45b9db6 it
passes DRC in KLayout and Magic and LVS in its own configuration, and the project's implant enclosure rules (`make
layout-rules`), which the kit's KLayout deck does not have. Its extracted delay at the fastest code, every tap
loaded, is 1.343, 1.713 and 1.056 ns at tt, ss_hot and ff_cold (limit 2.5 ns; line_fast bench, CI run of commit
a0afedb, extracted line). The other blocks are not drawn.

![Delay line layout](img/delay_line_layout.png)

## Plots

![Tuning curves of the extracted line against the bare schematic](img/tuning_curve.png)

![Fine lock at 400 MHz at tt and ss_hot, extracted line](img/lock_transient.png)

![Phase noise of tap 16 by source at tt, 400 MHz (estimate)](img/phase_noise.png)

## Open items

Every row of the specification that is not met, and every budget of the design review that is still open, is listed
with its reason in `signoff/pending`, which CI prints. Only a `signoff run` whose last line is SIGNOFF PASS is signed
off.
