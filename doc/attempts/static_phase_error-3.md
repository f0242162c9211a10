# static_phase_error, attempt 3

The attempt kept the pump of attempt 2, with its replica loop for the DC match, and added a pulsed replica: a
third copy of the steering branch whose switches close on the overlap of up, dn and the enable, so that its node
vq integrates the net charge of equal pulses on 0.2 pF. A copy of the replica amplifier at four times its
current turns vq - vlf into a current into the DC replica's node, which the DC loop cancels through vbn, so every
down source moves until equal pulses leave no net charge. vq was held at vlf while the pump was off.

Runs (schematic):

| Run | Attempt 2 | Attempt 3 |
|---|---|---|
| pump_match, ff_cold, net charge at 0.4 / 0.9 / 1.4 V | -17.4 / -10.0 / +2.9 ps | -61.5 / -0.8 / -2.0 ps |
| pump_match, ss_hot, net charge at 0.4 / 0.9 / 1.4 V | +8.2 / +14.5 / -5.8 ps | -33.7 / -3.8 / -10.5 ps |
| pump_match, DC mismatch with up and dn held together, worst | 0.39 % | 2.26 % (ss_hot, scale code 3) |
| loop, ss_hot, 200 MHz, error after 32 cycles, both starts | -190 ps | -143 ps, still outside 80 ps |

The pulsed replica cancels most of the charge near the middle of the range but not near 0.4 V, where only the
p pairs of the amplifiers work and its node drifts from vlf, and the lock at ss_hot and 200 MHz stays outside the
limit. The loop run was stopped after 32 cycles. The change was not kept. The row stays unmet at ss_hot and
200 MHz with its best figure of -143 ps from this attempt, and -190 ps with the pump that was kept.
