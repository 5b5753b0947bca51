# KOHO-TICK Schmitt trigger layout

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.label": (8, 25),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("kt_schmitt")


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(layer, points, width=0.2):
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(layer, min(xa, xb) - width / 2, min(ya, yb) - width / 2, max(xa, xb) + width / 2, max(ya, yb) + width / 2)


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


# place the two stacks and the feedback pair
# The stacks share their input fingers across the gap, and the feedback pair its gate.
PMOS_Y = 1.3
GAP_Y = 0.8
mn12 = Device("nmos", 0, 0, w="0.3u", l="0.5u", ng=2)
mn3 = Device("nmos", 4.0, 0, w="0.15u", l="8u", ng=1)
mp12 = Device("pmos", 0, PMOS_Y, w="0.3u", l="0.5u", ng=2)
mp3 = Device("pmos", 3.0, PMOS_Y, w="0.15u", l="8u", ng=1)

# join the input gates A
for (left, right) in mn12.fingers:
    box("GatPoly", left, mn12.poly[1], right, mp12.poly[0])
box("GatPoly", mn12.fingers[0][0], GAP_Y - 0.15, mn12.fingers[-1][1], GAP_Y + 0.15)
poly_contact(mn12.columns[1], GAP_Y)

# join the feedback gates Y
box("GatPoly", mn3.fingers[0][0], mn3.poly[1], mp3.fingers[0][1], mp3.poly[0])
poly_contact(4.75, GAP_Y)

# wire the output Y
mn12.column(2, GAP_Y)
mp12.column(2, GAP_Y)
wire("Metal1", [(mn12.columns[2], GAP_Y), (4.75, GAP_Y)])

# wire PMID and NMID
mp12.column(1, PMOS_Y + 0.6)
mp3.column(0, PMOS_Y + 0.6)
wire("Metal1", [(mp12.columns[1], PMOS_Y + 0.6), (mp3.columns[0], PMOS_Y + 0.6)])
mn12.column(1, -0.35)
mn3.column(0, -0.35)
wire("Metal1", [(mn12.columns[1], -0.35), (mn3.columns[0], -0.35)])

# draw the supplies
VDD_Y, VSS_Y = PMOS_Y + 1.15, -0.85
wire("Metal1", [(-1.0, VDD_Y), (13.0, VDD_Y)], 0.3)
wire("Metal1", [(-1.0, VSS_Y), (13.0, VSS_Y)], 0.3)
mp12.column(0, VDD_Y)
mn3.column(1, VDD_Y)
mn12.column(0, VSS_Y)
mp3.column(1, VSS_Y)

# draw the well and substrate ties
box("NWell", -0.5, PMOS_Y - 0.31, 12.1, VDD_Y + 0.55)
for x in (0.5, 6.0):
    Device("ntap1", x, VDD_Y - 0.3, w="1u", l="0.6u")
for x in (0.5, 3.0, 6.0, 9.0, 12.0):
    Device("ptap1", x, VSS_Y - 0.25, w="0.5u", l="0.5u")

# label the ports
pin("Metal1", "A", mn12.columns[1], GAP_Y)
pin("Metal1", "Y", 3.4, GAP_Y)
pin("Metal1", "VDD", -0.8, VDD_Y)
pin("Metal1", "VSS", -0.8, VSS_Y)

layout.write(output)
print(f"kt_schmitt: wrote {output}")
