# model_agreement, attempt 3

The model now takes its droop current at the 300 MHz lock point instead of the largest one of the working
range, and both settling counts take their 10% band from the step that each loop actually removes, from its
first error to its final one. The transistor's first compared error is smaller than the 200 ps of the model's
step, because the line is gated for the preamble of the loop bench's start and the droop moves vlf meanwhile.

The runs were `signoff sim signoff/ovalock.toml agree --corner tt`, `--corner ff_cold` and `--corner ss_hot`
with the bench of commit 425f874 and the schematic blocks of that tree (model fitted in the same run).

| Corner | Model cycles | Transistor cycles | Step removed, model and transistors (ps) | Model beta | Transistor beta | settling_error_pct |
|---|---|---|---|---|---|---|
| tt | 6 | 7 | 182, 141 | 0.38 | 0.32 | 14.3 |
| ff_cold | 4 | 5 | 163, 108 | 0.49 | 0.44 | 20.0 |
| ss_hot | 7 | 6 | 262, 112 | 0.28 | 0.34 | 16.7 |

Every corner is now within the limit of 20%, ff_cold exactly at it. The counts are whole cycles of a loop that
settles in 4 to 7, so one cycle is 14 to 25% of the count, and the model's beta is 10 to 17% above the
transistors' at tt and ff_cold and 18% below at ss_hot. At ss_hot both loops settle onto a static error near
-55 ps (model -57 ps, transistors -55 ps), set by the DAC's off-state current; at ff_cold both settle near 26 ps
(model 25.9 ps, transistors 25.6 ps), set by the pump's net charge of equal pulses.
