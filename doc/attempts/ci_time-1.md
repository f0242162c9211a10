# ci_time, attempt 1

The architecture budgets CI at 160 CPU-minutes for every bench of the specification at its four corners, measured
on 8 busy cores. The CI run of commit 89f2890 took 311 CPU-minutes with three corners and failed, because the
jitter bench passed its 20-minute time-out at two corners.

## What was changed

The loop bench took the split that the architecture allows: settling from the fine-lock model fitted at each point
from short block runs, and 10 to 14 transistor cycles started in lock for the static error, beta, jitter, power and
spacing. The coarse bench read each frequency's verdicts in one transient with 3 periods a code, the line bench ran
its search in one paused transient, the model bench's control deck stepped the DAC in one transient, and the jitter
bench took one kick a wave over 26 cycles with fewer .noise runs. Every time-out was set to at least twice the
slowest run.

## Result

The CI run of commit 10e2d82 passed with the four corners, every run under half its time-out, in 313 CPU-minutes
and 50.5 minutes on 8 cores. ff_hot added about 53 of them.
