# relock_stretch, attempt 1

The stretch row asks for a relock within 40 reference cycles on the worse relock path. With the voltage held,
the hold check reads in and the model relocks in 30 cycles at 200, 300 and 400 MHz on the hand-set tt, ss_hot
and ff_cold sets. With the voltage lost, the relock runs the hold check, the precharge, the charge, the check,
the empty-line start and the fine lock, and takes 58 to 71 cycles with the reset value of CHARGE (2 logic clocks).

The attempt shortened the precharge and the charge to one logic clock each by writing CHARGE = 1 before the relock.
The runs were the model runner, `model/compile.sh PARAMS build/x.vvp` then
`vvp -n build/x.vvp +fref=4e8 +scenario=kept_slow +charge_clocks=1` (and 2 for comparison), on the hand-set sets
(model, not fitted to the transistor benches).

| Set | 400 MHz, CHARGE 2 | 400 MHz, CHARGE 1 | 200 MHz, CHARGE 2 | 200 MHz, CHARGE 1 |
|---|---|---|---|---|
| tt | 65 | 47 | 60 | 52 |
| ss_hot | 69 | 85 | 64 | 56 |
| ff_cold | 58 | 49 | 59 | 51 |

The best figure is 47 cycles (tt, 400 MHz). At ss_hot and 400 MHz one logic clock is shorter than the DAC
buffer's switch delay and slew from an empty capacitor, so the check reads a node still charging, backs the code
off and costs more than it saves. Even with no charge at all, the wake (4 cycles), the hold check (8), the
check (8), the empty-line start (8) and a fine lock of 16 or more cycles exceed 40, so the lost-voltage path needs a different
sequence (for example a hold check that ends as soon as the detector shows a stalled line) rather than shorter
steps.
