# model_agreement, attempt 1

The row compares the cycles that the model and the transistor loop take to settle within 10% of a phase step
at 300 MHz. The first version of the agree bench fitted the model from the block benches of its own run, gave
the pump the dc currents of its up and down sweeps, and counted the transistor's cycles from the first tap-0
edge after the line reopened.

The run was `signoff sim signoff/ovalock.toml agree --corner tt` with the bench of commit 30150c0 and the fix of
its repeated stop that landed in c84ae08 (schematic blocks of that tree, model fitted in the same run).

| Figure | Model | Transistors |
|---|---|---|
| Cycles to settle within 10% | 5 | 8 |
| Decay of the error, beta | 0.40 | 0.32 |
| settling_error_pct | 37.5 | |

Two causes were found. The detector hides the first tap-0 edge after the line reopens, so the transistor's first
error was never compared and its decay starts one cycle late. The model also decayed faster, because a pulse
that is longer by a given time delivers about 0.85 of the dc up current in the transistor pump (the switch
edges cut into the extra width), while the model charged the full dc current.
