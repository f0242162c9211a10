# static_phase_error, attempt 2

The static error that a fixed net charge of equal pulses leaves is that charge over the pump current. The error
shrank by 0.78 to 0.81 a cycle near lock at tt and 300 MHz (schematic, bench loop, both starts), so the loop gain
was below the typical bandwidth band as well, and both call for more pump current.

The attempt scaled the up and down sources and their replica copies by 1.5 (27/1 and 13.5/1 um), with the replica
loop and the switches unchanged (schematic):

| Run | Before | After |
|---|---|---|
| loop, ff_cold, 200 MHz, worse start | 92 ps, never settled | 63.7 ps, settled in 12 cycles |
| loop, ff_cold, 200 MHz, shrink per cycle near lock | 0.7 to 0.8 | 0.57 to 0.67 |
| pump_match, ff_cold, net charge at 0.4 / 0.9 / 1.4 V | -20.5 / -17.2 / +7.3 ps | -17.4 / -10.0 / +2.9 ps |
| pump_match, ss_hot, net charge at 0.4 / 0.9 / 1.4 V | +14.5 / +11.4 / -17.7 ps | +8.2 / +14.5 / -5.8 ps |
| pump_match, DC mismatch, worst | 0.29 % (ff_cold) | 0.39 % (ss_hot) |

The change was kept. With the line and phase buffers of commit ea283cb the worse start at ff_cold and 200 MHz
settles at 58.4 ps, and the row is met at eight of the nine points. It is not met at ss_hot and 200 MHz, where
the line current and with it the pump current are lowest: both starts held -190 ps there (loop, ss_hot, 200 MHz),
with a down pulse of 532 ps against an up pulse of 357 ps. More current at the low codes would lift the loop gain
at ff_cold and 200 MHz, which lands on the same scale code and already shrinks its error by 0.38 to 0.57 a cycle,
to the bandwidth limit, so the net charge itself has to go.
