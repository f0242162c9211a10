# ovalock delay line layout

import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "delay_line.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "met1.label": (68, 5), "via": (68, 44),
    "met2": (69, 20), "met2.label": (69, 5), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}

SD = 0.29          # source or drain length, one contact column
CUT = 0.17         # licon and mcon
PITCH = 0.34       # licon pitch along a stripe
STAGE = 2.1        # stage pitch
YP = 6.4           # bottom of the bias pmos diffusions
Y_IBIAS = YP - 0.37
Y_VBN = YP - 0.855
Y_VBP = YP - 1.335
Y_TRIM = YP - 1.81

layout = db.Layout()
layout.dbu = 0.001
layers = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layers[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def cut(cell, layer, xc, yc, size=CUT):
    rect(cell, layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def label(cell, layer, text, x, y):
    cell.shapes(layers[layer + ".label"]).insert(db.DText(text, snap(x), snap(y)))


def mos(cell, x, y, w, l):
    """Diffusion from (x, y), vertical gate; returns the stripe centres, gate edges and stripe ends."""
    rect(cell, "diff", x, y, x + 2 * SD + l, y + w)
    rect(cell, "poly", x + SD, y - 0.13, x + SD + l, y + w + 0.13)
    count = max(1, int((w - 0.12 - CUT) / PITCH + 1e-6) + 1)
    first = snap(y + (w - (2 * count - 1) * CUT) / 2)
    device = {"s": x + SD / 2, "d": x + 1.5 * SD + l, "g0": x + SD, "g1": x + SD + l,
              "bottom": first - 0.08, "top": first + (2 * count - 1) * CUT + 0.08, "y": y, "w": w, "x": x}
    for xc in (device["s"], device["d"]):
        for index in range(count):
            cut(cell, "licon", xc, first + CUT / 2 + index * PITCH)
        rect(cell, "li", xc - CUT / 2, device["bottom"], xc + CUT / 2, device["top"])
    device["right"] = x + 2 * SD + l
    return device


def gate_contact(cell, device, xc, yc, metal=False, pad=True):
    """Poly head with a licon at (xc, yc) on the gate's extension, with its li pad and npc."""
    edge = device["y"] if yc < device["y"] else device["y"] + device["w"]
    rect(cell, "poly", device["g0"], yc, device["g1"], edge)
    rect(cell, "poly", min(xc - 0.165, device["g0"]), yc - 0.135, max(xc + 0.165, device["g1"]), yc + 0.135)
    cut(cell, "licon", xc, yc)
    if pad:
        rect(cell, "li", xc - CUT / 2, yc - 0.17, xc + CUT / 2, yc + 0.17)
    rect(cell, "npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    if metal:
        cut(cell, "mcon", xc, yc)
        rect(cell, "met1", xc - 0.145, yc - 0.145, xc + 0.145, yc + 0.145)


def mcon_pad(cell, xc, yc):
    cut(cell, "mcon", xc, yc)
    rect(cell, "met1", xc - 0.145, yc - 0.145, xc + 0.145, yc + 0.145)


def via_pad(cell, xc, yc):
    cut(cell, "via", xc, yc, 0.15)
    rect(cell, "met1", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)
    rect(cell, "met2", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)


def tap_row(cell, kind, x1, x2, y1):
    """Tap stripe 0.41 high from y1 with licons, li and mcons every 0.42 um."""
    rect(cell, "tap", x1, y1, x2, y1 + 0.41)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + 0.535)
    rect(cell, "li", x1, y1 + 0.04, x2, y1 + 0.37)
    count = int((x2 - x1 - 0.42) / 0.42 + 1e-6) + 1
    start = x1 + (x2 - x1 - (count - 1) * 0.42) / 2
    for index in range(count):
        cut(cell, "licon", start + index * 0.42, y1 + 0.205)
        cut(cell, "mcon", start + index * 0.42, y1 + 0.205)


# Draw one stage
# The stage is placed 19 times: the pre-stage, stages 0 to 16 and the dummy stage 17.
stage = layout.create_cell("delay_stage")
tap_row(stage, "p", 0, STAGE, 0.10)
rect(stage, "met1", 0, 0.05, STAGE, 1.55)
rect(stage, "li", 0, 0.75, STAGE, 0.92)
rect(stage, "nsdm", -0.125, 1.025, STAGE, 2.775)  # 0.125 past the starving nmos at the stage's left edge
rect(stage, "lvtn", 0, 0.97, STAGE, 2.83)
rect(stage, "nwell", 0, 3.0, STAGE, 7.5)
rect(stage, "psdm", -0.125, 3.125, STAGE, 6.375)  # 0.125 past the starving pmos at the stage's left edge
rect(stage, "li", 0, 6.485, STAGE, 6.655)
tap_row(stage, "n", 0, STAGE, 6.87)
rect(stage, "met1", 0, 5.795, STAGE, 7.5)

# place the starving devices on vbn and vbp
ns = mos(stage, 0, 1.15, 1.5, 0.15)
gate_contact(stage, ns, 0.365, 0.835, pad=False)
mcon_pad(stage, ns["s"], ns["bottom"] + 0.165)
ps = mos(stage, 0, 3.25, 3.0, 0.15)
gate_contact(stage, ps, 0.365, 6.57, pad=False)
mcon_pad(stage, ps["s"], ps["top"] - 0.165)

# place the switches on the input
ni = mos(stage, 1.0, 1.15, 1.0, 0.15)
pi = mos(stage, 1.0, 3.25, 2.0, 0.15)
rect(stage, "poly", ni["g0"], 2.15, ni["g1"], 3.25)
gate_contact(stage, ni, 1.135, 2.52)
rect(stage, "li", ns["d"] - CUT / 2, 1.5, ni["s"] + CUT / 2, 1.67)
rect(stage, "li", ps["d"] - CUT / 2, ps["bottom"], pi["s"] + CUT / 2, ps["bottom"] + 0.17)
rect(stage, "li", ni["d"] - CUT / 2, ni["bottom"], ni["d"] + CUT / 2, pi["top"])

# take the input from the left edge, the output to the right edge and down to the tap
mcon_pad(stage, 1.135, 2.52)
rect(stage, "met1", 0.99, 2.375, 1.28, 3.09)
rect(stage, "met1", 0, 2.80, 1.28, 3.09)
cut(stage, "mcon", ni["d"], 2.945)
rect(stage, "met1", ni["d"] - 0.115, 2.80, STAGE, 3.09)
cut(stage, "via", 1.9, 2.945, 0.15)
rect(stage, "met2", 1.77, 0, 2.03, 3.105)

# Place the stages and label the ports
top = layout.create_cell("delay_line")
for index in range(19):
    top.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(index * STAGE, 0)))
for index in range(18):
    label(top, "met2", f"tap{index}", (index + 1) * STAGE + 1.9, 0.1)
label(top, "met1", "in", 0.3, 2.945)
label(top, "met1", "vss", 1.0, 0.3)
label(top, "met1", "vdd", 1.0, 7.2)

# Load the pre-stage as a tap is loaded
dummy_n = mos(top, 0.6, -1.5, 0.9, 0.15)
rect(top, "nsdm", 0.475, -1.625, 1.455, -0.475)
rect(top, "li", dummy_n["s"] - CUT / 2, dummy_n["top"], dummy_n["s"] + CUT / 2, 0.19)
dummy_p = mos(top, 0.6, -3.45, 1.26, 0.15)
rect(top, "poly", dummy_n["g0"], -2.19, dummy_n["g1"], -1.5)
rect(top, "psdm", 0.475, -3.575, 1.455, -2.065)
rect(top, "nwell", 0.2, -4.35, 1.75, -1.87)
gate_contact(top, dummy_n, 0.745, -1.865, metal=True)
rect(top, "met1", 0.6, -2.01, 2.06, -1.72)
cut(top, "via", 1.9, -1.865, 0.15)
rect(top, "met2", 1.77, -2.025, 2.03, 0)
rect(top, "li", dummy_n["d"] - CUT / 2, dummy_p["bottom"], dummy_n["d"] + CUT / 2, dummy_n["top"])
tap_row(top, "n", 0.4, 1.5, -4.13)
rect(top, "li", dummy_p["s"] - CUT / 2, -3.76, dummy_p["s"] + CUT / 2, dummy_p["bottom"])
rect(top, "met1", 0.25, -4.12, 1.5, -3.73)
via_pad(top, 0.38, -3.925)
via_pad(top, 0.38, 7.0)
rect(top, "met2", 0.25, -4.085, 0.51, 7.16)

# Close the line's well at both ends
rect(top, "nwell", -0.4, 3.0, 0, 7.5)
rect(top, "nwell", 19 * STAGE, 3.0, 19 * STAGE + 0.3, 7.5)

# Place the bias devices left of the line
# Diffusion left edges, from the line outwards
x_pd1 = -2.53
x_pm = x_pd1 - 0.6 - 0.93
x_pt = [x_pm - 3 * 1.53, x_pm - 2 * 1.53, x_pm - 1.53]
x_psw = [x_pt[0] - 1.73, x_pt[0] - 1.73 - 1.33, x_pt[0] - 1.73 - 2 * 1.33]
x_pd2 = x_psw[-1] - 0.6 - 0.73
x_nd = x_pd2 - 1.0 - 0.73
x_nm = x_nd - 0.6 - 0.73
x_nicp = x_nm - 0.6 - 0.88
x_mv = x_nicp - 0.6 - 1.08
x_res = snap(x_mv - 1.83)
left = x_res - 0.2

# extend the rails, vbn and the implants of the line
tap_row(top, "p", left, 0, 0.10)
rect(top, "met1", left, 0.05, 0, 1.55)
rect(top, "li", x_nicp + 0.2, 0.75, 0, 0.92)
rect(top, "nsdm", x_mv - 0.125, 1.025, 0, 2.775)
rect(top, "nsdm", x_mv - 0.125, 1.025, x_mv + 1.205, 5.275)
rect(top, "lvtn", x_mv - 0.18, 0.97, 0, 2.83)
rect(top, "lvtn", x_mv - 0.18, 0.97, x_mv + 1.26, 5.33)

# place the nmos diode, the pmos current mirror and the pump replica on vbn
nd = mos(top, x_nd, 1.15, 1.5, 0.15)
nm = mos(top, x_nm, 1.15, 1.5, 0.15)
nicp = mos(top, x_nicp, 1.15, 0.42, 0.3)
for device in (nd, nm, nicp):
    gate_contact(top, device, (device["g0"] + device["g1"]) / 2, 0.835, pad=False)
    mcon_pad(top, device["s"], device["bottom"] + 0.165)
rect(top, "li", nd["d"] - CUT / 2, 0.75, nd["d"] + CUT / 2, Y_VBN + 0.085)
mcon_pad(top, nd["d"], Y_VBN)
rect(top, "li", nm["d"] - CUT / 2, nm["bottom"], nm["d"] + CUT / 2, Y_VBP + 0.085)
mcon_pad(top, nm["d"], Y_VBP)
rect(top, "li", nicp["d"] - CUT / 2, nicp["bottom"], nicp["d"] + CUT / 2, 2.12)
mcon_pad(top, nicp["d"], 2.035)
label(top, "met1", "icp_ref", nicp["d"], 2.035)

# convert vctrl to current through the degeneration resistor
mv = mos(top, x_mv, 1.15, 4.0, 0.5)
gate_contact(top, mv, (mv["g0"] + mv["g1"]) / 2, 5.44, metal=True)
label(top, "met1", "vctrl", (mv["g0"] + mv["g1"]) / 2, 5.44)
rect(top, "li", mv["d"] - CUT / 2, mv["bottom"], mv["d"] + CUT / 2, Y_IBIAS + 0.085)
mcon_pad(top, mv["d"], Y_IBIAS)

# draw res_high_po w=0.35 l=7 as the kit's generator draws it
# The lower head sits on the vss rail and the upper head is sv.
yr = 1.2
rect(top, "poly", x_res, yr, x_res + 0.35, yr + 11.16)
rect(top, "polyres", x_res, yr + 2.08, x_res + 0.35, yr + 9.08)
rect(top, "psdm", x_res - 0.11, yr - 0.11, x_res + 0.46, yr + 11.27)
rect(top, "rpm", x_res - 0.46, yr - 0.2, x_res + 0.81, yr + 11.36)
rect(top, "npc", x_res - 0.095, yr - 0.095, x_res + 0.445, yr + 11.255)
for base in (0.0, 9.0):
    rect(top, "licon", x_res + 0.08, yr + base + 0.08, x_res + 0.27, yr + base + 2.08)
    rect(top, "li", x_res, yr + base, x_res + 0.35, yr + base + 2.16)
    for index in range(6):
        rect(top, "mcon", x_res + 0.09, yr + base + 0.095 + index * 0.36, x_res + 0.26, yr + base + 0.265 + index * 0.36)
    rect(top, "met1", x_res + 0.05, yr + base + 0.03, x_res + 0.3, yr + base + 2.135)
rect(top, "met1", x_res + 0.05, 4.705, x_res + 0.3, yr + 11.13)
rect(top, "met1", x_res + 0.05, 4.705, mv["s"] + 0.145, 4.995)
cut(top, "mcon", mv["s"], 4.85)

# place the pmos diodes, the mirror and the trim legs
pd1 = mos(top, x_pd1, YP, 3.15, 0.35)
pm = mos(top, x_pm, YP, 5.25, 0.35)
pt = [mos(top, x, YP, w, 0.35) for x, w in zip(x_pt, (0.75, 1.5, 3.0))]
psw = [mos(top, x, YP, w, 0.15) for x, w in zip(x_psw, (0.84, 1.68, 3.36))]
pd2 = mos(top, x_pd2, YP, 2.1, 0.15)
rect(top, "nwell", x_pd2 - 0.4, 6.15, 0, 12.55)
rect(top, "psdm", x_pd2 - 0.125, YP - 0.125, pd1["right"] + 0.125, YP + 5.375)
rect(top, "lvtn", x_pt[0] - 0.18, YP - 0.18, pd1["right"] + 0.18, YP + 5.43)
rect(top, "npc", x_pd2 - 0.2, Y_IBIAS - 0.185, pd1["right"] + 0.2, Y_IBIAS + 0.185)
tap_row(top, "n", x_pd2 - 0.2, pd1["right"] + 0.2, 11.95)
rect(top, "met1", x_pd2 - 0.2, 11.95, 0, 12.55)
rect(top, "met1", -1.2, 5.795, 0, 12.55)
for device in (pd1, pm, *psw, pd2):
    rect(top, "li", device["s"] - CUT / 2, device["top"], device["s"] + CUT / 2, 12.0)

# contact the gates on the ibias_line track and bring the trim gates down to their pins
yg = Y_IBIAS
for device in (pd1, pd2):
    rect(top, "poly", device["g0"], yg - 0.135, device["d"] + 0.165, yg + 0.135)
    gate_contact(top, device, device["d"], yg)
    rect(top, "li", device["d"] - CUT / 2, yg, device["d"] + CUT / 2, device["bottom"])
mcon_pad(top, pd1["d"], yg)
for device in (pm, *pt, *psw):
    gate_contact(top, device, device["s"], yg, metal=device not in psw)
for index, device in enumerate(psw):
    rect(top, "li", device["s"] - CUT / 2, Y_TRIM - 0.085, device["s"] + CUT / 2, yg)
    cut(top, "mcon", device["s"], Y_TRIM)
    rect(top, "met1", device["s"] - 0.145, Y_TRIM - 0.15, device["s"] + 0.145, Y_TRIM + 0.15)
    label(top, "met1", f"trim{index}", device["s"], Y_TRIM)

# take the drains onto the vbn and vbp tracks
for device in (pm, *pt):
    rect(top, "li", device["d"] - CUT / 2, Y_VBN - 0.085, device["d"] + CUT / 2, device["bottom"])
    mcon_pad(top, device["d"], Y_VBN)
rect(top, "li", pd2["d"] - CUT / 2, Y_VBP - 0.085, pd2["d"] + CUT / 2, yg)
mcon_pad(top, pd2["d"], Y_VBP)

# run the tracks, and vbp up to the line's vbp
rect(top, "met1", mv["d"] - 0.145, Y_IBIAS - 0.15, pd1["d"] + 0.145, Y_IBIAS + 0.15)
label(top, "met1", "ibias_line", pd1["d"], yg)
rect(top, "met1", nm["d"] - 0.145, Y_VBP - 0.145, -0.30, Y_VBP + 0.145)
rect(top, "met1", nd["d"] - 0.145, Y_VBN - 0.145, pm["d"] + 0.145, Y_VBN + 0.145)
cut(top, "mcon", -0.415, Y_VBP)
rect(top, "li", -0.5, Y_VBP - 0.085, -0.33, 6.655)
rect(top, "li", -0.5, 6.485, 0, 6.655)

# join each trim switch to its unit on met1
for index in range(3):
    y = YP + 0.2 + 0.5 * index
    cut(top, "mcon", psw[index]["d"], y)
    cut(top, "mcon", pt[index]["s"], y)
    rect(top, "met1", psw[index]["d"] - 0.115, y - 0.145, pt[index]["s"] + 0.115, y + 0.145)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"delay_line: {box.width():.2f} x {box.height():.2f} um, written to {os.path.relpath(OUTPUT, ROOT)}")
