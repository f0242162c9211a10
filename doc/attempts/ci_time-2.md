# ci_time, attempt 2

The CI run of commit 10e2d82 took 313 CPU-minutes against the budget of 160. Its largest items were the coarse
bench (79.9), the jitter bench (62.8), the loop bench (63.0) and the agree bench (32.6).

## What was changed

| Bench | Change | CPU-minutes, 10e2d82 to f2ee11b |
|---|---|---|
| coarse | vctrl stepped through the DAC's levels from the DAC's own DC solution, which leaves the DAC out of the verdict deck, and 2 periods a code | 79.9 to 39.6 |
| jitter | 46 kicks in 8 cycles, light node shunt for the operating points, 5 line probes with parabolic steps, fewer stage .noise runs, a 100th of a period as step | 62.8 to 20.1 |
| line | step cap of a 250th of the period | 23.9 to 14.3 |
| model | trims and pump scales as counted ramps in one transient each, DAC levels from a staircase | 19.3 to 13.8 |
| agree | the same characterisation, and a step that ends once its tail is flat | 32.6 to 25.6 |
| loop | DAC levels from a staircase | 63.0 to 64.3 |

The figures each change moved are in the commit messages and the README. A 100th of the period as the loop's step
moved its static error by 3 ps for 5% less time and was not taken. ngspice's own compatibility mode loads a deck in
48 s instead of 4 s but evaluates devices 15 to 35% faster than the HSPICE mode in which signoff starts it, which
leaves a whole bench about even, so it was not pursued.

## Result

The CI run of commit f2ee11b passed (SIGNOFF OPEN, exit 0) in 207.5 CPU-minutes and 37.4 minutes on 8 cores, about
125 minutes on 2 cores against 120, with every run under half its time-out.

## Analysis

What remains is mostly whole-IP transients, at 10 to 13 CPU-seconds a cycle at 400 MHz for about 1300 kit
devices, 758 of which (the DAC and the range detector) are idle in fine lock: the loop bench's 12 held runs of 18
cycles, the agree bench's 4 steps of about 23 cycles after a block fit of about 3 CPU-minutes, and the coarse
bench's 12 verdict runs of 34 periods. Reaching 160 needs about 48 CPU-minutes more, which these benches' cycle
counts cannot give without dropping what their rows judge. A cheaper evaluation of the idle blocks or fewer
whole-IP runs are the two routes left.

Three solver settings were tried on the held run at tt and 400 MHz (18 cycles of the loop bench's held deck of
commit 9cc767c, replayed in ngspice with signoff's start-up file, the first two beside the unchanged deck and Gear
alone). Device bypass saved 16% of the
CPU time and moved the per-cycle error from tap 0 to tap 16 by up to 3.0 ps; bypass at a relative tolerance of
1e-3 saved 10% and moved it by 2.8 ps; the Gear method took 10% more time and moved it by 3.0 ps. Each would move
the figures by more than the 2 ps that the architecture allows the bench's time step in the jitter budget, on a
static error budgeted at 5 ps, so none is used.
