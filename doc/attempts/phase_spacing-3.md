# phase_spacing, attempt 3

The buffer's later stages kept the doubled widths of attempt 2, while the sense inverter was held to 1.5 times the
first cut (0.9/1.26 µm) so that the tap load, and with it the top code's stage delay at ss_hot (107 ps), stayed
inside the fast-end margin. The line's mirror gain was raised from 3 to 3.3 for the heavier taps, and the
inverting form's pull-down (1.55 µm) was set for a nominal alternation of +0.3 ps at ss_hot (stage rise minus
fall −1.4 ps, buffer forms +0.9 ps).

| Run (schematic) | Figure |
|---|---|
| `signoff sim signoff/ovalock.toml line --corner ss_hot --samples 0` | 5.35 ps |
| `signoff sim signoff/ovalock.toml line --corner ss_hot -j 2`, 20 samples | 21.1 to 61.7 ps, all 20 outside |
| the same after the bench took the rewired top's sense loads (nominal 20.0 ps) | 21.9 to 57.3 ps, all 20 outside |

The worst pair is ph[0] to ph[1] in 10 of the 20 samples, for the reason given in attempt 2: the loop holds the
falling-edge chain from tap 0 to tap 16, and ph[0] comes from the rising one. In the other samples the worst pair
lies inside the line, where one stage's mismatch, two buffers' mismatch and an alternation of −13.5 to +10.3 ps
add up. The alternation moves that far between samples although it is +0.3 ps in the nominal line, because the
buffer forms (−12.2 to +10.5 ps) follow the balance of nmos and pmos strength in each sample.

The same design at tt and ff_cold, with the same 20 seeds, gave 27.4 to 88.5 ps and 33.3 to 108.7 ps, because
the nominal alternation there is −10.7 and −18.4 ps at 400 MHz.

The rewired top puts a 3 fF wire estimate on sense0 and sense16 only, so the buffer on tap 16 is slower than the
others and ph[0] comes late, which raises the nominal figure from 5.35 to 20.0 ps at ph[0] to ph[1].

The best figure is 21.1 ps (seed 9, first sense load) and the worst 61.7 ps (seed 6). The row stays unmet. It needs the PFD to act
on the sense edge that follows the tap's rising edge, and a phase buffer whose two forms carry the same mix of
nmos and pmos transitions, or one whose delay is short enough that their difference no longer matters.
