# Attempts at unmet rows

A row of the specification that stays unmet gets one file here, with one section for each attempt: what was
changed, the run that judged it, and the figure it gave. A row that three recorded attempts and an analysis show
out of reach is printed as unmet with its best figure and stays in `signoff/pending`.

No row has a recorded attempt yet. Every unmet row is still open for its first design pass.
