# KOHO-TICK comparator layout

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.label": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.label": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("kt_cmp")


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(layer, points, width=0.2):
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(layer, min(xa, xb) - width / 2, min(ya, yb) - width / 2, max(xa, xb) + width / 2, max(ya, yb) + width / 2)


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    box("Metal2", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box("Metal3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def poly_contact(x, y):
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def pin(metal, name, x, y):
    box(metal + ".pin", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    layer = layout.layer(*LAYERS[metal + ".label"])
    top.shapes(layer).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


class Device:
    """A kit PCell placed at (x, y), with its contact columns and gate fingers in top-cell um."""

    def __init__(self, kind, x, y, **params):
        cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        shapes = lambda name: [s.dbox.moved(x, y) for s in cell.shapes(layout.layer(*LAYERS[name])).each()]
        self.columns = sorted({round(b.center().x, 3) for b in shapes("Cont")})
        self.fingers = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes("GatPoly")})
        self.poly = (min(b.bottom for b in shapes("GatPoly")), max(b.top for b in shapes("GatPoly"))) if self.fingers else None
        self.metal = (min(b.bottom for b in shapes("Metal1")), max(b.top for b in shapes("Metal1")))

    def column(self, index, y):
        """Extend a contact column's Metal1 to height y."""
        x = self.columns[index]
        box("Metal1", x - 0.08, min(y, self.metal[0]), x + 0.08, max(y, self.metal[1]))
        return x

    def gate(self, index, y, x=None):
        """Extend a finger's poly to a contact centred at height y, jogging to x if given."""
        left, right = self.fingers[index]
        centre = (left + right) / 2 if x is None else x
        edge = self.poly[1] if y > self.poly[1] else self.poly[0]
        box("GatPoly", left, edge, right, y)
        box("GatPoly", min(left, centre - 0.15), y - 0.15, max(right, centre + 0.15), y + 0.15)
        poly_contact(centre, y)
        return centre


# place the VBP array
# Seven rows of two 1u/10u fingers share their two poly columns, so every gate is VBP. The
# middle contact column of the two load rows is OUT, which drops straight to the core.
X0 = 4.0
ROW = 1.6
rows = [Device("pmos", X0, ROW * index, w="2u", l="10u", ng=2) for index in range(7)]
load_a, load_b, bias_a, bias_b, tail_a, tail_b, tail_c = rows
for lower, upper in zip(rows, rows[1:]):
    for (left, right) in lower.fingers:
        box("GatPoly", left, lower.poly[1], right, upper.poly[0])
LEFT, MIDDLE, RIGHT = load_a.columns
vbp = [tail_c.gate(index, tail_c.poly[1] + 0.37) for index in (0, 1)]
wire("Metal1", [(vbp[0], tail_c.poly[1] + 0.37), (vbp[1], tail_c.poly[1] + 0.37)])


def join(lower, upper, x):
    """Join one contact column through the rows from lower to upper."""
    box("Metal1", x - 0.08, rows[lower].metal[0], x + 0.08, rows[upper].metal[1])


def track(y, columns, start, end):
    """A Metal2 track over a row, with vias on the given columns."""
    wire("Metal2", [(start, y), (end, y)])
    for x in columns:
        via1(x, y)


# wire the load rows
join(0, 1, LEFT)
join(0, 1, RIGHT)
join(0, 1, MIDDLE)
track(0.75, (LEFT, RIGHT), 2.16, RIGHT)

# wire the clamp bias stack
# The lower row runs BIASEN, BIAS1, BIAS2 and the upper one BIAS2, BIAS3, CLAMP.
join(2, 3, LEFT)
track(bias_a.metal[0] + 0.75, (RIGHT,), 2.16, RIGHT)
CLAMP_X, TAIL_X = MIDDLE + 11.55, X0 + 21.6
track(bias_b.metal[0] + 0.25, (RIGHT,), RIGHT, CLAMP_X)
via1(CLAMP_X, bias_b.metal[0] + 0.25)

# wire the tail rows
for x in (LEFT, MIDDLE, RIGHT):
    join(4, 6, x)
track(tail_a.metal[0] + 0.75, (LEFT, RIGHT), 2.16, RIGHT)
track(tail_b.metal[0] + 0.25, (MIDDLE,), MIDDLE, TAIL_X)
via1(TAIL_X, tail_b.metal[0] + 0.25)

# place the enable switches and inverter
# ENB runs on Metal3, since it crosses both the row tracks and the core's tracks.
SX = 1.5
ENB_X = 0.9
VDD_BUS = 0.4
switches = [
    (Device("pmos", SX, tail_a.metal[0] + 0.25, w="0.5u", l="0.13u", ng=1), tail_a.metal[0] + 0.75),
    (Device("pmos", SX, bias_a.metal[0] + 0.45, w="0.3u", l="0.13u", ng=1), bias_a.metal[0] + 0.75),
    (Device("pmos", SX, 0.25, w="0.5u", l="0.13u", ng=1), 0.75),
]
for switch, height in switches:
    switch.column(1, height)
    via1(switch.columns[1], height)
    middle = (switch.metal[0] + switch.metal[1]) / 2
    wire("Metal1", [(VDD_BUS, middle), (switch.columns[0], middle)])
    pad = switch.gate(0, switch.metal[0] - 0.45)
    wire("Metal1", [(ENB_X, switch.metal[0] - 0.45), (pad, switch.metal[0] - 0.45)])
    via1(ENB_X, switch.metal[0] - 0.45)
    via2(ENB_X, switch.metal[0] - 0.45)
inverter_p = Device("pmos", SX, -1.3, w="0.3u", l="0.13u", ng=1)
inverter_n = Device("nmos", SX, -2.6, w="0.3u", l="0.13u", ng=1)
wire("Metal1", [(VDD_BUS, -1.15), (inverter_p.columns[0], -1.15)])
via1(inverter_p.columns[1], -1.15)
via2(inverter_p.columns[1], -1.15)
inverter_n.column(1, -2.75)
via1(inverter_n.columns[1], -2.75)
via2(inverter_n.columns[1], -2.75)
wire("Metal1", [(VDD_BUS, -2.45), (inverter_n.columns[0], -2.45)])
box("GatPoly", inverter_p.fingers[0][0], inverter_n.poly[1], inverter_p.fingers[0][1], inverter_p.poly[0])
EN_X = sum(inverter_p.fingers[0]) / 2
poly_contact(EN_X, -1.85)
wire("Metal3", [(inverter_p.columns[1], -1.15), (ENB_X, -1.15)])
wire("Metal3", [(inverter_n.columns[1], -2.75), (ENB_X, -2.75)])

# set out the core
# FIRST is one vertical Metal1 line on the shared middle diffusion of the pair and of the
# load, down through the second stage's gate and the lower clamp to the upper clamp.
# MIRROR takes the outer diffusions. OUT comes down through the TAIL well between its tap
# and the left dummy.
OUT_X = MIDDLE
PX, PY = OUT_X + 2.55, -3.4
NY = PY - 1.3
SY = NY - 1.2
MY = SY - 1.25
DY = MY - 1.9
FIRST_X = PX + 3.03
INP_Y, INN_Y, TAIL_Y = PY + 0.75, PY + 1.25, PY + 1.75
MIRROR_Y, VSS_TRACK, OUT_Y = PY - 0.6, NY - 0.5, SY - 0.45
VSS_Y = MY - 1.0

# place the input pair
# The units run BAAB with a dummy at each end. The dummies are tied to TAIL, the well's own
# net, because p+ at VDD in this well would be forward biased.
pair = Device("pmos", PX, PY, w="1u", l="1u", ng=4)
inn = [pair.gate(0, INP_Y), pair.gate(3, INP_Y)]
inp = [pair.gate(1, INP_Y), pair.gate(2, INP_Y)]
wire("Metal2", [(PX - 4.3, INP_Y), (inp[1], INP_Y)])
for x in inp:
    via1(x, INP_Y)
wire("Metal2", [(PX - 4.3, INN_Y), (inn[1], INN_Y)])
for x in inn:
    wire("Metal1", [(x, INP_Y), (x, INN_Y)], 0.16)
    via1(x, INN_Y)
for index in (1, 3):
    via1(pair.column(index, TAIL_Y), TAIL_Y)
for index in (0, 4):
    via1(pair.column(index, MIRROR_Y), MIRROR_Y)
for dummy in (Device("pmos", PX - 2.04, PY, w="0.25u", l="1u", ng=1),
              Device("pmos", PX + 6.36, PY, w="0.25u", l="1u", ng=1)):
    x = dummy.gate(0, INP_Y)
    wire("Metal1", [(x, INP_Y), (x, TAIL_Y)], 0.16)
    dummy.column(0, TAIL_Y)
    dummy.column(1, TAIL_Y)
    wire("Metal1", [(dummy.columns[0], TAIL_Y), (dummy.columns[1], TAIL_Y)])
    via1(dummy.columns[1], TAIL_Y)
Device("ntap1", PX - 3.9, PY, w="1u", l="0.6u")
wire("Metal1", [(PX - 3.4, PY + 0.3), (PX - 3.4, TAIL_Y)], 0.26)
via1(PX - 3.4, TAIL_Y)
wire("Metal2", [(PX - 3.4, TAIL_Y), (PX + 7.95, TAIL_Y)])
wire("Metal1", [(TAIL_X, tail_b.metal[0] + 0.25), (TAIL_X, TAIL_Y), (PX + 6.51, TAIL_Y)])
box("NWell", PX - 4.4, PY - 0.45, PX + 8.45, PY + 0.9)

# place the mirror load, BAAB with dummies
mirror = Device("nmos", PX + 1.40, NY, w="0.6u", l="0.3u", ng=4)
for (left, right) in mirror.fingers:
    box("GatPoly", left, mirror.poly[1], right, NY + 0.85)
box("GatPoly", mirror.columns[0] - 0.15, NY + 0.55, mirror.fingers[-1][1], NY + 0.85)
poly_contact(mirror.columns[0], NY + 0.7)
for index in (0, 4):
    via1(mirror.column(index, MIRROR_Y), MIRROR_Y)
wire("Metal2", [(pair.columns[0], MIRROR_Y), (pair.columns[4], MIRROR_Y)])
for index in (1, 3):
    via1(mirror.column(index, VSS_TRACK), VSS_TRACK)
for dummy in (Device("nmos", PX + 0.06, NY, w="0.15u", l="0.3u", ng=1),
              Device("nmos", PX + 4.96, NY, w="0.15u", l="0.3u", ng=1)):
    dummy.column(0, VSS_TRACK)
    dummy.column(1, VSS_TRACK)
    dummy.gate(0, VSS_TRACK)
    box("Metal1", dummy.columns[0] - 0.08, VSS_TRACK - 0.15, dummy.columns[1] + 0.08, VSS_TRACK + 0.15)
    via1(dummy.columns[1], VSS_TRACK)
wire("Metal2", [(0.4, VSS_TRACK), (PX + 5.85, VSS_TRACK)])
via1(0.4, VSS_TRACK)

# place the second stage
second = Device("nmos", PX + 0.6, SY, w="0.4u", l="0.3u", ng=2)
for (left, right) in second.fingers:
    box("GatPoly", left, second.poly[1], right, SY + 0.9)
box("GatPoly", second.fingers[0][0], SY + 0.6, FIRST_X + 0.15, SY + 0.9)
poly_contact(FIRST_X, SY + 0.75)
second.column(0, VSS_TRACK)
second.column(2, VSS_TRACK)
second.column(1, OUT_Y)

# place the OUT pull-down
pull_down = Device("nmos", PX - 1.0, MY, w="0.3u", l="0.13u", ng=1)
pull_down.column(0, VSS_Y)
pull_down.column(1, OUT_Y)
enb = pull_down.gate(0, MY - 0.45, pull_down.columns[1] + 0.3)
via1(enb, MY - 0.45)
via2(enb, MY - 0.45)
wire("Metal3", [(ENB_X, switches[0][0].metal[0] - 0.45), (ENB_X, MY - 0.45), (enb, MY - 0.45)])

# place the lower clamp
clamp_low = Device("nmos", FIRST_X - 0.15, SY, w="0.15u", l="1u", ng=1)
clamp_gate = clamp_low.gate(0, OUT_Y)
via1(clamp_gate, OUT_Y)
wire("Metal2", [(clamp_gate, OUT_Y), (CLAMP_X, OUT_Y)])
via1(CLAMP_X, OUT_Y)
MIRROR_X = (clamp_low.columns[1] + mirror.columns[4]) / 2

# fill the MIRROR well
coupling = Device("pmos", PX + 1.2, MY, w="0.5u", l="0.5u", ng=1)
clamp_high = Device("pmos", FIRST_X - 0.15, MY, w="0.15u", l="2u", ng=1)
box("Metal1", FIRST_X - 0.08, clamp_high.metal[0], FIRST_X + 0.08, pair.metal[1])
box("Metal1", MIRROR_X - 0.1, MY - 0.35, MIRROR_X + 0.1, mirror.metal[1])
out_gate = coupling.gate(0, MY + 0.75)
wire("Metal1", [(out_gate, MY + 0.75), (out_gate, OUT_Y)], 0.16)
wire("Metal1", [(OUT_X, load_a.metal[0]), (OUT_X, OUT_Y), (out_gate, OUT_Y)])
clamp_high.gate(0, VSS_Y, FIRST_X + 1.0)
MIRROR_TAP = PX + 7.0
Device("ntap1", MIRROR_TAP - 0.5, MY, w="1u", l="0.6u")
for device in (coupling, clamp_high):
    device.column(len(device.columns) - 1, MY - 0.35)
coupling.column(0, MY - 0.35)
wire("Metal1", [(coupling.columns[0], MY - 0.35), (MIRROR_TAP, MY - 0.35), (MIRROR_TAP, MY + 0.3)])
box("NWell", coupling.columns[0] - 0.46, MY - 0.45, MIRROR_TAP + 0.85, MY + 0.85)
box("pSD", coupling.columns[1], MY - 0.27, clamp_high.columns[0], MY + 0.57)

# place the clamp bias diodes
diodes = Device("nmos", CLAMP_X - 21.03, DY, w="0.3u", l="10u", ng=2)
diodes.column(0, VSS_Y)
diodes.column(1, DY - 0.45)
diodes.column(2, DY - 0.45)
wire("Metal1", [(diodes.gate(0, DY - 0.45, diodes.columns[1] - 0.75), DY - 0.45), (diodes.columns[1], DY - 0.45)])
wire("Metal1", [(diodes.gate(1, DY - 0.45, diodes.columns[2] - 0.7), DY - 0.45), (diodes.columns[2], DY - 0.45)])
wire("Metal1", [(CLAMP_X, bias_b.metal[0] + 0.25), (CLAMP_X, diodes.metal[1])], 0.16)

# draw supplies, wells and ties
VDD_Y = tail_c.poly[1] + 1.22
box("NWell", 1.0, -0.35, TAIL_X - 0.1, VDD_Y + 0.6)
box("NWell", 1.0, -1.65, 3.0, -0.35)
wire("Metal1", [(0.2, VDD_Y), (CLAMP_X + 0.5, VDD_Y)], 0.3)
wire("Metal1", [(VDD_BUS, VDD_Y), (VDD_BUS, -1.15)], 0.2)
for x in (2.0, 9.0, 16.0, 23.0):
    Device("ntap1", x, VDD_Y - 0.3, w="1u", l="0.6u")
wire("Metal1", [(0.2, VSS_Y), (CLAMP_X - 0.6, VSS_Y)], 0.3)
wire("Metal1", [(VDD_BUS, -2.45), (VDD_BUS, VSS_Y)], 0.2)
for x in (1.0, 6.0, 11.0, 14.5, 18.5, 22.5):
    Device("ptap1", x, VSS_Y - 0.25, w="0.5u", l="0.5u")

# label the ports
pin("Metal1", "VDD", 0.5, VDD_Y)
pin("Metal1", "VSS", 0.5, VSS_Y)
pin("Metal2", "INP", PX - 4.1, INP_Y)
pin("Metal2", "INN", PX - 4.1, INN_Y)
pin("Metal1", "VBP", vbp[0], tail_c.poly[1] + 0.37)
pin("Metal1", "EN", EN_X, -1.85)
pin("Metal1", "OUT", OUT_X, -1.5)

layout.write(output)
print(f"kt_cmp: wrote {output}")
