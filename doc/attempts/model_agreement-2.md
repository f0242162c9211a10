# model_agreement, attempt 2

The agree bench now leaves out the transistor's hidden first pair, and scales the model's pump rows by the
charge that a detector pulse longer by 100 ps delivers, measured at the 300 MHz lock point against the dc
current. The up and down rows were first scaled apart (0.85 and 1.02 at tt). That left the model with a static
error of 62 ps, because the charge of equal pulses is already in PUMP_OFFSET and unequal scales counted it again
over the reset overlap, so both rows now take the mean of the two ratios.

The runs were `signoff sim signoff/ovalock.toml agree --corner tt`, `--corner ff_cold` and `--corner ss_hot`
with the bench and the schematic blocks of commit c84ae08 (model fitted in the same run).

| Corner | Model cycles | Transistor cycles | Model beta | Transistor beta | Final error, model and transistors (ps) | settling_error_pct |
|---|---|---|---|---|---|---|
| tt | 6 | 7 | 0.37 | 0.32 | 5.0, -0.5 | 14.3 |
| ff_cold | 4 | 5 | 0.49 | 0.44 | 25.9, 25.6 | 20.0 |
| ss_hot | 9 | 6 | 0.27 | 0.34 | -66, -55 | 50.0 |

At ss_hot the coarse DAC, switched off, pushes about 0.45 uA into vctrl and vlf (about 0.63 uA at 0.4 V), so
both loops settle onto a static error near -55 ps. The model took the largest droop current of the working
range, not the one at its lock point, and its count used the nominal 200 ps step as the band while the
transistor count used the 112 ps that its loop actually removed after the droop of the gated preamble.
