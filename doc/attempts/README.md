# Attempts at unmet rows

Each attempt at a row of the specification gets one file here, named after the row and the attempt's number: what
was changed, the run that judged it, and the figure it gave. A row that three recorded attempts and an analysis show
out of reach is printed as unmet with its best figure and stays in `signoff/pending`.

| Row | Attempts | State after the CI run of commit ed4ff38 |
|---|---|---|
| phase_spacing | 3 | unmet, 24.2 to 69.2 ps over 20 samples at ss_hot (best worst-sample figure 21.1 ps, attempt 3) |
| static_phase_error | 4 | met against the 80 ps limit at every point (5.8 to 58.2 ps), over the 5 ps budget at the slow and fast corners |
| model_agreement | 3 | met, 12.5 to 20.0 % |
| relock_stretch | 1 | stretch row, 83 to 95 cycles against 40 |
