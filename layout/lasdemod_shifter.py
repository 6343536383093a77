# lasdemod level shifter layout

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("lasdemod_shifter")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABELS = {"Metal3": (30, 25), "Metal5": (67, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def label(metal, text, x, y):
    top.shapes(layout.layer(*LABELS[metal])).insert(pya.DText(text, x, y))


# vias and stacks
def via(lower, x, y, pad=0.19):
    """One via from metal lower to the metal above it, with a pad on each."""
    index = METALS.index(lower)
    square(VIAS[index], x, y, 0.095)
    square(lower, x, y, 0.155 if lower == "Metal1" else pad)
    square(METALS[index + 1], x, y, pad)


def stack(x, y, lower, upper):
    for index in range(METALS.index(lower), METALS.index(upper)):
        via(METALS[index], x, y)


def top_via(x, y):
    square("TopVia1", x, y, 0.21)
    square("Metal5", x, y, 0.35)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def boxes(cell, name):
    found = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
             for b in (shape.dbox for shape in cell.shapes(layer(name)).each() if shape.is_box())}
    return sorted(found)


class Mos:
    """A kit MOS placed at (x, y), with its drain and source strips and gates read back from the PCell."""

    def __init__(self, kind, x, y, w, l, ng=1):
        self.cell = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
        self.x, self.y = x, y
        strips = boxes(self.cell, "Metal1")
        self.strips = [x + (left + right) / 2 for left, _, right, _ in strips]
        self.strip_top = y + max(top for *_, top in strips)
        self.strip_middle = y + (min(bottom for _, bottom, _, _ in strips) + max(top for *_, top in strips)) / 2
        gates = boxes(self.cell, "GatPoly")
        self.gates = [(x + left, x + right) for left, _, right, _ in gates]
        self.poly_top = y + max(top for *_, top in gates)
        self.poly_bottom = y + min(bottom for _, bottom, _, _ in gates)
        self.left = x + min(left for left, *_ in boxes(self.cell, "Activ"))
        self.right = x + max(right for _, _, right, _ in boxes(self.cell, "Activ"))

    def gate_strap(self, via_x):
        """Poly strap over the gate ends with one contact a finger, Metal1 on top out to via_x."""
        bottom = self.poly_top - 0.03
        centres = [(left + right) / 2 for left, right in self.gates]
        poly_left = min(self.gates[0][0], centres[0] - 0.15)
        poly_right = max(self.gates[-1][1], centres[-1] + 0.15)
        box("GatPoly", poly_left, bottom, poly_right, bottom + 0.35)
        contact_y = bottom + 0.19
        for centre in centres:
            square("Cont", centre, contact_y, 0.08)
        box("Metal1", min(centres[0] - 0.13, via_x), contact_y - 0.13, max(centres[-1] + 0.13, via_x), contact_y + 0.13)
        return contact_y

    def dummy_gate(self):
        """Contact under a dummy's gate, tied by Metal1 to its left strip."""
        left, right = self.gates[0]
        centre = (left + right) / 2
        top_edge = self.poly_bottom + 0.03
        box("GatPoly", min(left, centre - 0.15), top_edge - 0.35, max(right, centre + 0.15), top_edge)
        contact_y = top_edge - 0.19
        square("Cont", centre, contact_y, 0.08)
        box("Metal1", self.strips[0] - 0.08, contact_y - 0.13, centre + 0.13, contact_y + 0.13)
        box("Metal1", self.strips[0] - 0.08, contact_y, self.strips[0] + 0.08, self.y)


# lay out the channel between the rows, one Metal3 track a net
# Vias onto a track get no pads of their own: pads wider than the track leave notches between neighbours.
TRACK_ORDER = ["vdd", "vbp", "vcp", "i1m", "i2m", "fa", "env", "range", "rangeb", "gm", "g", "rg", "vss"]
TRACK_BOTTOM, TRACK_PITCH = 11.6, 0.6
TRACKS = {net: TRACK_BOTTOM + index * TRACK_PITCH for index, net in enumerate(TRACK_ORDER)}
ROW = TRACKS["vss"] + 1.6

# lift the nets behind the capacitors onto straps above the upper row
# Every fF on these nets reaches the port through the coupling capacitors, so they stay out of the channel.
TRACKS.update({"a": ROW + 7.8, "p1": ROW + 7.8, "v1": ROW + 7.8, "sh": ROW + 7.8, "p2": ROW + 8.4})
reach = {net: [] for net in TRACKS}


def pin_m2(net, x, y):
    """Metal2 from a pin of the upper row to its track or strap."""
    via("Metal1", x, y, pad=0.145)
    track = TRACKS[net]
    box("Metal2", x - 0.1, min(y, track - 0.15), x + 0.1, max(y, track + 0.15))
    square("Via2", x, track, 0.095)
    reach[net].append(x)


def pin_m4(net, x, y, lower="Metal1"):
    """Metal4 from a pin of the lower row or a capacitor up or down to its track."""
    if lower == "Metal5":
        via("Metal4", x, y)
    else:
        stack(x, y, lower, "Metal4")
    track = TRACKS[net]
    box("Metal4", x - 0.1, min(y, track - 0.15), x + 0.1, max(y, track + 0.15))
    square("Via3", x, track, 0.095)
    reach[net].append(x)


def strip_pins(device, nets, route):
    for x, net in zip(device.strips, nets):
        if net:
            route(net, x, device.strip_middle)


def well(x1, y1, x2, y2):
    box("NWell", x1, y1, x2, y2)


def implant(first, last):
    """One pSD region over devices placed closer than the implant spacing."""
    box("pSD", first.left - 0.18, first.y - 0.3, last.right + 0.18, max(first.strip_top, last.strip_top) + 0.3)


def ntap(net, x, y, route):
    pcell("ntap1", {"w": "1u", "l": "1u"}, x, y)
    route(net, x + 0.5, y + 0.5)


def ptap(net, x, y, route):
    pcell("ptap1", {"w": "1u", "l": "1u"}, x, y)
    route(net, x + 0.5, y + 0.5)


# place the upper row, each pin to its track or strap
# Devices on the nets behind the capacitors are raised to the top of the row, next to their straps.
RAISED = 7.0
def upper(kind, x, w, l, nets, gate, ng=1, side="right", raised=False):
    device = Mos(kind, x, ROW + (RAISED - w / ng if raised else 0), w, l, ng)
    centre = sum(device.gates[0]) / 2
    via_x = {"right": device.right + 0.45, "left": device.left - 0.45, "inside": centre + 0.6}[side]
    contact_y = device.gate_strap(via_x)
    strip_pins(device, nets, pin_m2)
    pin_m2(gate, via_x, contact_y)
    return device


# place the range rectifier diodes under Ca, well on range
print("upper row")
ntap("range", 3.0, ROW, pin_m2)
upper("pmos", 5.0, 4, 0.13, ["g", "a"], "g", raised=True)
upper("pmos", 7.1, 2, 0.13, ["a", "rg"], "a", raised=True)
well(2.5, ROW - 0.5, 8.9, ROW + 7.4)

# place the switch drive and the range inverter, substrate
ptap("vss", 10.3, ROW, pin_m2)
upper("nmos", 12.3, 1, 0.5, ["g", "gm"], "vdd")
upper("nmos", 14.8, 1, 0.5, ["gm", "vss"], "rangeb")
upper("nmos", 17.3, 0.5, 0.5, ["rangeb", "vss"], "range")

# place the range inverter, pump switch and rg diode, well on vdd
ntap("vdd", 20.8, ROW, pin_m2)
upper("pmos", 22.8, 0.5, 0.5, ["rangeb", "vdd"], "range")
upper("pmos", 25.3, 1, 1, ["g", "rg"], "vss")
upper("pmos", 28.3, 0.15, 8, ["vss", "rg"], "vss", side="inside")
well(20.3, ROW - 0.5, 37.6, ROW + 2.4)

# place the first clamp stage under the corner of X1 and C1, well on vss
ntap("vss", 39.9, ROW, pin_m2)
upper("pmos", 41.4, 0.5, 0.5, ["vss", "p1"], "vss", raised=True)
upper("pmos", 43.9, 1, 0.5, ["p1", "v1"], "rg", raised=True)
upper("pmos", 46.4, 28, 0.5, ["vss", "v1", "vss", "v1", "vss"], "vss", ng=4)
well(39.4, ROW - 0.5, 51.3, ROW + 7.4)

# place the second cascodes of both clamps, the trough follower and Fk between dummies, well on vdd
ntap("vdd", 53.6, ROW, pin_m2)
upper("pmos", 55.1, 1, 1, ["i1m", "v1"], "vss", raised=True)
follower_left = Mos("pmos", 58.1, ROW, 1, 1)
follower_left.dummy_gate()
strip_pins(follower_left, ["vdd", "vdd"], pin_m2)
cascode = Mos("pmos", follower_left.right + 0.5, ROW, 8, 1, 8)
follower_right = Mos("pmos", cascode.right + 0.5, ROW, 1, 1)
follower_right.dummy_gate()
strip_pins(follower_right, ["vdd", "vdd"], pin_m2)
strip_pins(cascode, ["fa", "env"] * 4 + ["fa"], pin_m2)
pin_m2("vcp", follower_right.right + 0.45, cascode.gate_strap(follower_right.right + 0.45))
implant(follower_left, follower_right)
upper("pmos", follower_right.right + 1.3, 0.8, 0.5, ["vss", "env"], "sh", raised=True)
upper("pmos", follower_right.right + 3.8, 1, 1, ["i2m", "sh"], "vss", raised=True)
ntap("vdd", follower_right.right + 6.7, ROW, pin_m2)
well(53.1, ROW - 0.5, follower_right.right + 8.2, ROW + 7.4)

# place the second clamp stage under the corner of C2 and X2, well on vss
SECOND = follower_right.right + 10.0
ntap("vss", SECOND, ROW, pin_m2)
upper("pmos", SECOND + 1.5, 1, 0.5, ["p2", "sh"], "rg", raised=True)
upper("pmos", SECOND + 4.0, 12, 0.5, ["vss", "sh", "vss", "sh", "vss"], "vss", ng=4, raised=True)
well(SECOND - 0.5, ROW - 0.5, SECOND + 9.3, ROW + 7.4)

# tie the lower row's well along its bottom edge
print("lower row")
well(0.4, 0.2, 61.0, 10.7)
pcell("ntap1", {"w": "54u", "l": "1u"}, 1.0, 0.5)
box("Metal1", 1.16, 0.66, 54.84, 1.34)
pin_m4("vdd", 1.5, 1.0)


def lower(kind, x, y, w, l, nets, gate=None, ng=1, side="right"):
    device = Mos(kind, x, y, w, l, ng)
    if gate:
        via_x = {"right": device.right + 0.45, "left": device.left - 0.45}[side]
        contact_y = device.gate_strap(via_x)
        pin_m4(gate, via_x, contact_y)
    strip_pins(device, nets, pin_m4)
    return device


# place the matched compensation sources I1, I2 and Pm side by side, gates on one vbp line
SOURCES = 5.0
VBP_X = 25.9
sources = []
for y in (9.0, 6.8, 4.6):
    device = Mos("pmos", SOURCES, y, 1, 40)
    device.gate_strap(VBP_X)
    via("Metal1", VBP_X, device.poly_top + 0.16)
    sources.append(device)
i1_source, i2_source, pm_source = sources
box("Metal1", i2_source.strips[0] - 0.08, i2_source.y, i1_source.strips[0] + 0.08, i1_source.y + 1)
pin_m4("vdd", i1_source.strips[0], i1_source.strip_middle)

# place the rg pull-up switch and its drop device beside Pm
pull_switch = lower("pmos", SOURCES - 2.3, 4.6, 1, 1, ["vdd", None], "rangeb", side="left")
box("Metal1", pull_switch.strips[1] - 0.08, 4.95, pm_source.strips[0] + 0.08, 5.25)
drop = lower("pmos", 46.3, 4.6, 1, 1, [None, "rg"], "vss")
box("Metal1", pm_source.strips[1] - 0.08, 4.95, drop.strips[0] + 0.08, 5.25)
implant(pull_switch, drop)

# place the second-stage cascode beside I2
i2_cascode = lower("pmos", 49.6, 6.8, 1, 1, [None, None], "vcp", side="left")
box("Metal1", i2_source.strips[1] - 0.08, 7.15, i2_cascode.strips[0] + 0.08, 7.45)
pin_m4("i2m", i2_cascode.strips[1], i2_cascode.strip_middle)

# place the first-stage cascode beside I1
i1_cascode = lower("pmos", 54.8, 9.0, 1, 1, [None, None], "vcp")
box("Metal1", i1_source.strips[1] - 0.08, 9.35, i1_cascode.strips[0] + 0.08, 9.65)
pin_m4("i1m", i1_cascode.strips[1], i1_cascode.strip_middle)

# place the follower sources Fa, eight fingers between two dummies, vdd strips down to the tap
FOLLOWER = 2.4
source_left = Mos("pmos", 4.2, FOLLOWER, 1, 4)
source_left.dummy_gate()
follower = Mos("pmos", source_left.right + 0.5, FOLLOWER, 8, 4, 8)
source_right = Mos("pmos", follower.right + 0.5, FOLLOWER, 1, 4)
source_right.dummy_gate()
implant(source_left, source_right)
for strip in source_left.strips + follower.strips[::2] + source_right.strips:
    box("Metal1", strip - 0.08, 1.0, strip + 0.08, FOLLOWER)
follower.gate_strap(VBP_X)
via("Metal1", VBP_X, follower.poly_top + 0.16)
for strip in follower.strips[1::2]:
    via("Metal1", strip, follower.strip_middle)
box("Metal2", follower.strips[1] - 0.1, follower.strip_middle - 0.1, follower.strips[-2] + 0.1, follower.strip_middle + 0.1)
pin_m4("fa", 15.0, follower.strip_middle, lower="Metal2")
box("Metal2", VBP_X - 0.1, follower.poly_top + 0.16, VBP_X + 0.1, i1_source.poly_top + 0.16)
pin_m4("vbp", VBP_X, i1_source.poly_top + 0.16, lower="Metal2")

# draw the capacitors
PLATES = ROW + 12.4


def cmim(x, y, size):
    """A MIM capacitor; returns its top plate, whose inset the PCell sets from the via grid."""
    cell = pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    left, bottom, right, top_edge = boxes(cell, "TopMetal1")[0]
    return x + left, y + bottom, x + right, y + top_edge


def exit_down(net, x, plate_top):
    """TopMetal1 from a top plate down past the plates to a Metal5 island, then Metal4 to the track."""
    box("TopMetal1", x - 1, PLATES - 3.8, x + 1, plate_top)
    box("Metal5", x - 1, PLATES - 3.8, x + 1, PLATES - 2.1)
    top_via(x, PLATES - 2.6)
    pin_m4(net, x, PLATES - 3.4, lower="Metal5")


def exit_left(net, x, y, plate_left):
    """TopMetal1 from a top plate out to the left to a Metal5 island, then Metal4 down to the track."""
    box("TopMetal1", 0, y - 1, plate_left + 1, y + 1)
    box("Metal5", 0, y - 1, 2.0, y + 1)
    top_via(1.3, y + 0.3)
    pin_m4(net, x, y - 0.6, lower="Metal5")


# place Ca with its bottom plate on a right above the range diodes
print("capacitors")
box("Metal5", 3.0, PLATES, 12.3, PLATES + 9.3)
box("Metal5", 5.0, PLATES - 1.5, 7.0, PLATES)
ca_top = cmim(3.6, PLATES + 0.6, 8.1)
pin_m4("a", 6.0, PLATES - 1.0, lower="Metal5")

# place Cs and Cg on a vss plate above Ca, top plates out to the left
box("Metal5", 3.0, PLATES + 9.9, 10.2, PLATES + 23.9)
box("Metal5", 2.3, PLATES + 12.0, 3.0, PLATES + 13.0)
pin_m4("vss", 2.65, PLATES + 12.5, lower="Metal5")
cs_top = cmim(3.6, PLATES + 10.5, 5.7)
cg_top = cmim(3.6, PLATES + 17.3, 6)
exit_left("rg", 0.6, PLATES + 13.5, cs_top[0])
exit_left("g", 1.6, PLATES + 20.3, cg_top[0])

# place X1 and C1 on the rf plate, with Ca's top plate landing on its left edge
# The bottom plates follow the capacitors closely: their substrate capacitance is on the port.
box("Metal5", 15.1, PLATES, 44.5, PLATES + 29.4)
box("Metal5", 12.9, PLATES + 2.0, 15.1, PLATES + 7.0)
box("Metal5", 44.5, PLATES, 65.6, PLATES + 21.2)
label("Metal5", "rf", 25.0, PLATES + 0.3)
box("TopMetal1", ca_top[2] - 1, PLATES + 2.5, 14.24, PLATES + 6.5)
for y in (PLATES + 3.5, PLATES + 4.5, PLATES + 5.5):
    top_via(13.61, y)
x1_top = cmim(15.7, PLATES + 0.6, 28.2)
c1_top = cmim(45.0, PLATES + 0.6, 20)
exit_down("p1", 41.0, x1_top[1] + 1)
exit_down("v1", 46.3, c1_top[1] + 1)

# place C2 and X2 on the v1 plate, with C1's top plate landing on it
box("Metal5", 66.2, PLATES, 83.6, PLATES + 14.0)
box("Metal5", 83.6, PLATES, 103.0, PLATES + 19.4)
box("TopMetal1", c1_top[2] - 1, PLATES + 3, 68.4, PLATES + 6)
for x in (66.8, 67.7):
    for y in (PLATES + 4.0, PLATES + 5.0):
        top_via(x, y)
c2_top = cmim(70.0, PLATES + 0.6, 12.8)
x2_top = cmim(84.2, PLATES + 0.6, 18.2)
exit_down("sh", 80.5, c2_top[1] + 1)
exit_down("p2", 86.5, x2_top[1] + 1)

# draw the tracks and straps, and label the ports
for net, xs in reach.items():
    y = TRACKS[net]
    box("Metal3", min(xs) - 0.3, y - 0.1, max(max(xs) + 0.3, min(xs) + 0.6), y + 0.1)
    if net in ("env", "rg", "range", "vbp", "vcp", "vdd", "vss"):
        label("Metal3", net, min(xs), y)

layout.write(output)
print(f"layout: {output}")
