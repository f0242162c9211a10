# Loop numbers

The loop's numbers were first settled on the behavioural loop in `bench/behavioural/loop.sp` and then taken from
the transistor blocks. Every figure below names the run that made it. "Schematic" means transistor netlists of
the blocks with estimated wire capacitance, and "model" means the behavioural loop.

## Delay line

The line's delay falls with vctrl. The table gives the delay from the line input to tap 16 with every tap
loaded by its phase buffer and 20 fF, trim 0 (bench `line_curve`, schematic).

| vctrl (V) | tt (ns) | ss_hot (ns) | ff_cold (ns) | icp_ref at tt (uA) |
|---|---|---|---|---|
| 0.4 | 11.33 | 9.69 | 10.68 | 3.24 |
| 0.5 | 8.49 | 7.00 | 8.68 | 4.33 |
| 0.6 | 5.24 | 4.80 | 5.21 | 7.10 |
| 0.7 | 3.54 | 3.54 | 3.34 | 10.77 |
| 0.8 | 2.68 | 2.84 | 2.45 | 14.75 |
| 0.9 | 2.19 | 2.41 | 1.96 | 18.84 |
| 1.0 | 1.89 | 2.14 | 1.65 | 22.97 |
| 1.2 | 1.53 | 1.81 | 1.31 | 31.20 |
| 1.4 | 1.34 | 1.63 | 1.12 | 39.24 |

The fastest stage at vctrl 1.4 V and trim 0 is 84.1 ps at tt, 103.2 ps at ss_hot and 69.8 ps at ff_cold
(bench `line_fast`, schematic), inside the schematic budget of 115 ps at ss_hot. The trim's full scale
lengthens the line by 1.89 at vctrl 0.4 V and 1.41 at 1.4 V at tt, and by 1.33 at 1.4 V at ss_hot.

The delay gain K_DL = |dD/dvctrl| at the tt lock points is about 30 ns/V at 200 MHz (vctrl near 0.6 V),
12 ns/V at 300 MHz (near 0.72 V) and 6 ns/V at 400 MHz (near 0.82 V), read from the table above.

## Charge pump and filter

The pump current is icp_ref times 9/N, where N is 6, 5, 4 or 3 diode units for scale codes 0 to 3 (the code's
two high bits). With icp_ref at 10 uA that gives 13.1, 16.7, 20.3 and 29.1 uA at tt (bench `pump_match`,
schematic). The filter is one 22 x 22 um cap_mim_m3_1, about 1 pF.

The loop gain per cycle is beta = K_DL * I_cp / C. At tt and 300 MHz, with icp_ref near 11 uA at the lock point
and the landing code's scale (a gain of 2.25), a hand estimate from these block figures gives beta of about 0.3,
close to the target of 0.25 (a bandwidth of about 0.04 of the reference). No bench has measured beta yet. The spread over frequency and corner is for the model bench to show, and the bandwidth rows stay
pending until it does.

## Behavioural loop

The behavioural loop uses the tt line curve above, a linear DAC from 0.45 to 1.4 V, a constant pump of 20 uA and
1 pF, with the control logic in the loop through d_cosim (`make behavioural`, model). Cycles count from enable,
raised at reset release.

| Run | Line reopened | Settled within 80 ps | locked | Code / trim |
|---|---|---|---|---|
| Cold start, 400 MHz | 90 | 131 | 158 | 11 / 0 |
| Cold start, 200 MHz | 146 | 156 | 186 | 4 / 0 |
| Loop start at the landing level, 400 MHz | 6 | 47 | 74 | 11 / 0 |
| Loop start at 1.3 periods, 400 MHz | 6 | 22 | 50 | 11 / 0 |

## Transistor loop

The closed loop on transistors at tt is in the README's Results. At 400 MHz the two PFD inputs agree within
5 ps in lock, the up and down pulses at zero phase error are 274 and 278 ps wide, and vctrl settles at 0.844 V
(bench loop, tt, schematic).
