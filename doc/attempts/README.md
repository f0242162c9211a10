# Attempts at unmet rows

Each attempt at a row of the specification gets one file here, named after the row and the attempt's number: what
was changed, the run that judged it, and the figure it gave. A row that three recorded attempts and an analysis show
out of reach is printed as unmet with its best figure and stays in `signoff/pending`.

| Row | Attempts | State after the CI run of commit a0afedb (extracted line) |
|---|---|---|
| phase_spacing | 3 | unmet, 22.8 to 90.8 ps over 20 samples at ss_hot (24.2 to 69.2 ps on the schematic in the CI run of ed4ff38; best worst-sample figure 21.1 ps, attempt 3, schematic) |
| static_phase_error | 4 | met against the 80 ps limit at every point (2.9 to 58.0 ps), over the 5 ps budget at the slow and fast corners |
| model_agreement | 3 | met, 0.0 to 14.3 % |
| relock_stretch | 1 | stretch row, 83 to 95 cycles against 40 |
| ci_time (architecture's CI budget) | 3 | 148.0 CPU-minutes against 160 (CI run of commit b5a56a0), with coarse, agree, jitter and model over their lines and a spread of about a quarter between runs of one commit |
