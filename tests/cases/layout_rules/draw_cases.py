# Test layouts for the implant enclosure rules (layout/implants.drc), drawn with KLayout into $LAYOUT_CASES_DIR.
# Each case is one top cell "case"; the expected markers are in tests/test_layout_rules.py.
# Run: LAYOUT_CASES_DIR=DIR klayout -b -r tests/cases/layout_rules/draw_cases.py

import os

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}


def write(name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(os.environ["LAYOUT_CASES_DIR"], f"{name}.gds"))


def around(box, left, bottom, right, top):
    x1, y1, x2, y2 = box
    return (x1 - left, y1 - bottom, x2 + right, y2 + top)


E = 0.125
PDIFF = (1.0, 0.0, 2.0, 1.0)      # in the nwell
NTAP = (4.0, 0.0, 4.5, 1.0)       # in the nwell
NDIFF = (1.0, 5.0, 2.0, 6.0)      # in the substrate
PTAP = (4.0, 5.0, 4.5, 6.0)       # in the substrate
WELL = ("nwell", (0.0, -1.0, 5.5, 2.0))

# every diffusion and tap enclosed by exactly 0.125 um
write("clean", [WELL, ("diff", PDIFF), ("psdm", around(PDIFF, E, E, E, E)),
                ("tap", NTAP), ("nsdm", around(NTAP, E, E, E, E)),
                ("diff", NDIFF), ("nsdm", around(NDIFF, E, E, E, E)),
                ("tap", PTAP), ("psdm", around(PTAP, E, E, E, E))])
# psdm ends on the pfet diffusion's left edge: psd.5a, strip x 0.875 to 1.0
write("p_edge", [WELL, ("diff", PDIFF), ("psdm", around(PDIFF, 0, E, E, E))])
# psdm 0.12 um past the pfet diffusion's right edge: psd.5a, strip x 2.12 to 2.125
write("p_short", [WELL, ("diff", PDIFF), ("psdm", around(PDIFF, E, E, 0.12, E))])
# nsdm 0.1 um over the n-tap's top: nsd.5b, strip y 1.1 to 1.125
write("ntap_short", [WELL, ("tap", NTAP), ("nsdm", around(NTAP, E, E, E, 0.1))])
# nsdm ends on the nfet diffusion's bottom edge, psdm on the p-tap's top edge: nsd.5a and psd.5b
write("two_rules", [("diff", NDIFF), ("nsdm", around(NDIFF, E, 0, E, E)),
                    ("tap", PTAP), ("psdm", around(PTAP, E, E, E, 0))])
# two pfet diffusions, the left one short by 0.125 um at its left, the right one by 0.025 um at its right
write("p_two", [WELL, ("diff", PDIFF), ("psdm", around(PDIFF, 0, E, E, E)),
                ("diff", (3.0, 0.0, 3.5, 1.0)), ("psdm", (2.875, -E, 3.6, 1.0 + E))])
# a pfet diffusion butted onto an n-tap: each implant stops at the shared edge
write("butted", [WELL, ("diff", PDIFF), ("psdm", (1.0 - E, -E, 2.0, 1.0 + E)),
                 ("tap", (2.0, 0.0, 2.5, 1.0)), ("nsdm", (2.0, -E, 2.5 + E, 1.0 + E))])
