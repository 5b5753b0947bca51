# KOHO-TICK mirror bank layout

import pya

# unit rows, bottom to top, mirrored about the reference
# IR takes the second and fifth places from the centre, which brings its spread along the
# column closest to the mean spread of IC1 and IC2.
ROWS = ["dummy", "IC1", "IR", "IC2", "IC2", "IR", "IC1", "IREF",
        "IC1", "IR", "IC2", "IC2", "IR", "IC1", "dummy"]

DEVICES = 8
LENGTH = 10.0
WIDTH = 0.5
STEP = 10.38          # neighbours share one source/drain contact
ROW_LENGTH = 83.34
ROW_GAP = 0.3         # metal1 space between plain rows
GATE_GAP = 0.62       # room for a gate strip
DUMMY_GAP = 0.56      # dummy poly breaks from the gate poly
TAP_GAP = 0.5         # room for the dummy gate strip
TAP_HEIGHT = 1.0
VDD_X = 83.84
VDD_WIDTH = 1.0
TRACKS = {"IREF": -0.9, "IR": -1.5, "IC1": -2.1, "IC2": -2.7}
TRACK_WIDTH = 0.3

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "pSD": (14, 0), "Via1": (19, 0), "NWell": (31, 0),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("kt_mirrors")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pmos = layout.create_cell("pmos", "SG13_dev", {"w": f"{WIDTH}u", "l": f"{LENGTH}u", "ng": "1"})


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def device(x, y):
    top.insert(pya.DCellInstArray(pmos.cell_index(), pya.DTrans(x, y)))


def contact(x, y):
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pin(name, metal, x1, y1, x2, y2):
    box(metal + ".pin", x1, y1, x2, y2)
    top.shapes(layer[metal + ".pin"]).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def gate_strip(y):
    box("GatPoly", columns[0], y - 0.15, columns[-1] + LENGTH, y + 0.15)
    for x in columns:
        contact(x + LENGTH / 2, y)


# stack the rows
rows = []
y = TAP_HEIGHT + TAP_GAP
for index, kind in enumerate(ROWS):
    rows.append((kind, y))
    if index + 1 == len(ROWS):
        break
    pair = (kind, ROWS[index + 1])
    gap = DUMMY_GAP if "dummy" in pair else GATE_GAP if "IREF" in pair else ROW_GAP
    y += WIDTH + gap
top_tap = y + WIDTH + TAP_GAP
height = top_tap + TAP_HEIGHT
reference = dict(rows)["IREF"]
columns = [k * STEP + 0.34 for k in range(DEVICES)]

# place eight devices in series per row
for kind, y in rows:
    for k in range(DEVICES):
        device(k * STEP, y)

# widen the inner source/drain metal to the minimum area
for kind, y in rows:
    for k in range(1, DEVICES):
        x = k * STEP + 0.15
        box("Metal1", x - 0.13, y, x + 0.13, y + WIDTH)

# run the gate poly columns through every active row
active = [y for kind, y in rows if kind != "dummy"]
for x in columns:
    box("GatPoly", x, active[0] - 0.18, x + LENGTH, active[-1] + WIDTH + 0.18)

# tie the gate strips on both sides of the reference to IREF
for y in (reference - GATE_GAP / 2, reference + WIDTH + GATE_GAP / 2):
    gate_strip(y)
    box("Metal1", TRACKS["IREF"] - 0.15, y - 0.13, columns[-1] + LENGTH / 2 + 0.2, y + 0.13)
    via1(TRACKS["IREF"], y)

# run the drains out to the left tracks
# Stubs stay under 0.3 um wide, so the wide-metal space rule does not reach the gate strips.
for kind, y in rows:
    if kind != "dummy":
        box("Metal1", TRACKS[kind] - 0.15, y + 0.11, 0.23, y + 0.39)
        via1(TRACKS[kind], y + WIDTH / 2)

# run the sources out to the VDD bar
for kind, y in rows:
    box("Metal1", ROW_LENGTH - 0.23, y, VDD_X, y + WIDTH)
box("Metal1", VDD_X, 0, VDD_X + VDD_WIDTH, height)

# tie every dummy terminal to VDD with one metal1 sheet out to the tap
for kind, y in (rows[0], rows[-1]):
    if y < reference:
        gate_strip(y - 0.22)
        box("Metal1", 0.07, TAP_HEIGHT / 2, VDD_X, y + WIDTH)
    else:
        gate_strip(y + WIDTH + 0.22)
        box("Metal1", 0.07, y, VDD_X, height - TAP_HEIGHT / 2)

# tap the well along the bottom and the top
tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{ROW_LENGTH}u", "l": f"{TAP_HEIGHT}u"})
for y in (0, top_tap):
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(0, y)))
    box("Metal1", 0.08, y + 0.18, VDD_X, y + TAP_HEIGHT - 0.18)

# cover the array with one well and one p+ implant
box("NWell", -0.31, -0.24, ROW_LENGTH + 0.31, height + 0.24)
box("pSD", -0.18, rows[0][1] - 0.3, ROW_LENGTH + 0.18, rows[-1][1] + WIDTH + 0.3)

# run the metal2 tracks over the full height and pin them at the bottom
for name, x in TRACKS.items():
    box("Metal2", x - TRACK_WIDTH / 2, 0, x + TRACK_WIDTH / 2, height)
    pin(name, "Metal2", x - TRACK_WIDTH / 2, 0, x + TRACK_WIDTH / 2, 0.6)
pin("VDD", "Metal1", VDD_X, 0, VDD_X + VDD_WIDTH, 1.0)

layout.write(output)
print(f"kt_mirrors: wrote {output}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
