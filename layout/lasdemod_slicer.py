# Slicer layout

import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lasdemod_slicer")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
    "metal3_text": (30, 25), "nwell": (31, 0),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

PORTS = ["env", "ref", "trim3", "trim2", "trim1", "trim0", "decision", "vbp", "vbn", "vdd", "vss"]
PITCH = 0.6
# Keep these pairs off neighbouring tracks, so that they couple little.
APART = [{"a", "b"}, {"env", "ref"}, {"cmp", "decision"}, {"cmp", "mirror"}, {"cmp", "hold"},
         {"hold", "decision"}, {"mirror", "decision"}]
PAD = 0.3
STUB = 0.2


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("metal1", x, y, PAD)
    square("via1", x, y, 0.19)
    square("metal2", x, y, PAD)


def via2(x, y):
    square("metal2", x, y, PAD)
    square("via2", x, y, 0.19)
    square("metal3", x, y, PAD)


def stack(x, y):
    """Metal1 to Metal3, with enough Metal2 between them for its least area."""
    via1(x, y)
    via2(x, y)
    box("metal2", x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)


def contact(x, y):
    square("cont", x, y, 0.16)


# read the kit's devices, one PCell variant per size
variants = {}


def variant(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(kind, "SG13_dev", params)
        boxes = {}
        for name in ("activ", "poly", "metal1"):
            boxes[name] = [shape.dbox for shape in cell.shapes(layer[name]).each() if shape.is_box()]
        active = pya.DBox()
        for item in boxes["activ"]:
            active += item
        stripes = sorted({(item.left, item.bottom, item.right, item.top) for item in boxes["metal1"]})
        fingers = sorted({(item.left, item.bottom, item.right, item.top) for item in boxes["poly"]})
        variants[key] = (cell, active, stripes, fingers)
    return variants[key]


class Device:
    """A transistor or tap in a row, with the net of each stripe and of its gate."""

    def __init__(self, kind, nets, gate=None, sd_up=False, gate_up=True, away=(), gate_shift=0.0, **params):
        self.kind = kind
        self.nets = nets
        self.gate = gate
        self.sd_up = sd_up
        self.gate_up = gate_up
        self.away = set(away)
        self.gate_shift = gate_shift
        self.cell, self.active, self.stripes, self.fingers = variant(kind, **params)
        self.x = 0.0
        self.y = 0.0

    @property
    def width(self):
        return self.active.width()

    @property
    def height(self):
        return self.active.height()

    @property
    def p_type(self):
        return self.kind in ("pmos", "ntap1")

    def stripe_pins(self):
        """(net, x, y, up) at the channel end of every source or drain stripe, or of a tap's metal."""
        if self.kind in ("ntap1", "ptap1"):
            return [(self.nets[0], self.x + self.active.center().x,
                     self.y + (self.height - 0.1 if self.sd_up else 0.1), self.sd_up)]
        pins = []
        for index, (left, bottom, right, top_edge) in enumerate(self.stripes):
            net = self.nets[index % len(self.nets)]
            up = self.sd_up != (net in self.away)
            pins.append((net, self.x + (left + right) / 2, self.y + self.height if up else self.y, up))
        return pins

    def gate_pin(self):
        if self.gate is None:
            return None
        left = self.fingers[0][0]
        right = self.fingers[-1][2]
        y = self.y + self.height + 0.3 if self.gate_up else self.y - 0.3
        return (self.gate, self.x + (left + right) / 2 + self.gate_shift, y)

    def top_pins(self):
        pins = [pin[:3] for pin in self.stripe_pins() if pin[3]]
        if self.gate is not None and self.gate_up:
            pins.append(self.gate_pin())
        return pins

    def bottom_pins(self):
        pins = [pin[:3] for pin in self.stripe_pins() if not pin[3]]
        if self.gate is not None and not self.gate_up:
            pins.append(self.gate_pin())
        return pins

    def draw(self):
        if self.sd_up and self.kind not in ("ntap1", "ptap1"):
            place = pya.DTrans(pya.DTrans.M0, pya.DVector(self.x, self.y + self.height))
        else:
            place = pya.DTrans(self.x, self.y)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), place))
        if self.gate is None:
            return

        # join the fingers beyond the active area and contact them
        left = self.x + self.fingers[0][0]
        right = self.x + self.fingers[-1][2]
        middle = (left + right) / 2 + self.gate_shift
        side = 1 if self.gate_up else -1
        edge = self.y + self.height if self.gate_up else self.y
        for finger in self.fingers:
            box("poly", self.x + finger[0], edge - side * 0.05, self.x + finger[2], edge + side * 0.2)
        box("poly", min(left, middle - 0.15), edge + side * 0.15, max(right, middle + 0.15), edge + side * 0.45)
        contact(middle, edge + side * 0.3)
        box("metal1", middle - 0.13, edge + side * 0.22, middle + 0.13, edge + side * 0.38)


def ntap(**options):
    return Device("ntap1", ["vdd"], w="1u", l="1u", **options)


def ptap(l="1u", **options):
    return Device("ptap1", ["vss"], w="1u", l=l, **options)


def pmos(left, gate, right, w, l, ng=1, **options):
    return Device("pmos", [left, right], gate, w=w, l=l, ng=ng, **options)


def nmos(left, gate, right, w, l, ng=1, **options):
    return Device("nmos", [left, right], gate, w=w, l=l, ng=ng, **options)


FLIP = {"sd_up": True, "gate_up": False}
LOW_GATE = {"gate_up": False}


class SinkRow:
    """The fold sinks ABBA between two dummies, each turned so that its drain is a stripe along its top."""

    UNIT = 2.8
    LENGTH = 4.68
    GAP = 0.6
    MARGIN = 0.6
    kind = "sinks"
    p_type = False
    gate = None
    gate_up = True
    sd_up = True

    def __init__(self, drains):
        self.drains = drains
        self.cell = variant("nmos", w="2.8u", l="4u", ng=1)[0]
        self.width = 2 * self.MARGIN + len(drains) * self.UNIT + (len(drains) - 1) * self.GAP
        self.height = self.LENGTH
        self.x = 0.0
        self.y = 0.0

    def unit_x(self, index):
        return self.x + self.MARGIN + index * (self.UNIT + self.GAP)

    def gate_x(self):
        return self.unit_x(len(self.drains) // 2) - self.GAP / 2

    def top_pins(self):
        """Each drain at the unit's left end, nearest the quad."""
        return [(net, self.unit_x(index) + 0.3, self.y + self.height)
                for index, net in enumerate(self.drains) if net != "vss"]

    def bottom_pins(self):
        pins = [("vss", self.unit_x(index) + self.UNIT / 2, self.y) for index in range(len(self.drains))]
        return pins + [("vbn", self.gate_x(), self.y)]

    def draw(self):
        # place the units, sources down and drains up
        for index in range(len(self.drains)):
            left = self.unit_x(index)
            top.insert(pya.DCellInstArray(self.cell.cell_index(),
                                          pya.DTrans(pya.DTrans.R90, pya.DVector(left + self.UNIT, self.y))))

        # join the gates of the four sinks in one poly sheet, contacted in the middle gap
        for index in range(1, len(self.drains) - 2):
            box("poly", self.unit_x(index) + self.UNIT, self.y + 0.34, self.unit_x(index + 1), self.y + 4.34)
        middle = self.gate_x()
        for y_contact in (0.7, 1.7, 2.7, 3.7):
            contact(middle, self.y + y_contact)
        box("metal1", middle - 0.1, self.y, middle + 0.1, self.y + 3.85)

        # tie each dummy's gate and drain to its source by a strap on its outer side
        for index, side in ((0, -1), (len(self.drains) - 1, 1)):
            edge = self.unit_x(index) if side < 0 else self.unit_x(index) + self.UNIT
            mid_y = self.y + self.height / 2
            box("poly", edge, mid_y - 0.2, edge + side * 0.56, mid_y + 0.2)
            contact(edge + side * 0.4, mid_y)
            box("metal1", edge + side * 0.27, self.y + 0.07, edge + side * 0.53, self.y + 4.61)
            for low, high in ((0.07, 0.23), (4.45, 4.61)):
                box("metal1", edge - side * 0.3, self.y + low, edge + side * 0.53, self.y + high)


# list the rows, bottom up
# a and b run in one channel between the port row and the cascode row. The port stage and cascodes
# keep their places for cmp and mirror, and the core stands right of them: the lower quad row and the
# fold sinks below the channel, the upper quad row and the trim switches above it. Every terminal on
# a or b faces the channel, and the other terminals of the core are sent to the far side.
# Short p-taps, n-taps left out of the row heights, and the cascode row's supplies sent up keep the
# core channel low, which shortens the stubs of cmp most of all. An n-tap may not be shorter than
# 1 um for its buried layer, and it only rises into empty space above its row.
port_part = [
    ptap("0.5u"),
    nmos("vss", "cmp", "decision", "0.15u", "0.13u"),
    nmos("hold", "cmp", "hold", "0.3u", "0.13u"),
    pmos("hold", "cmp", "hold", "0.3u", "0.13u"),
    pmos("vdd", "cmp", "decision", "0.15u", "0.13u"),
    ntap(),
    pmos("vdd", "decision", "hold", "0.15u", "0.13u"),
    pmos("hsrc", "decision", "a", "0.3u", "0.13u", **FLIP),
    pmos("hsrc", "hold", "b", "0.3u", "0.13u", **FLIP),
    nmos("vss", "decision", "hold", "0.15u", "0.13u"),
]

cascode_part = [
    ptap("0.5u", sd_up=True),
    nmos("b", "vcn", "mirror", "0.5u", "0.5u"),
    pmos("vdd", "mirror", "mirror", "0.5u", "1u", away={"vdd"}, **LOW_GATE),
    ntap(sd_up=True),
    pmos("vdd", "mirror", "cmp", "0.5u", "1u", away={"vdd"}, **LOW_GATE),
    nmos("a", "vcn", "cmp", "0.5u", "0.5u"),
    ntap(sd_up=True),
    pmos("vdd", "vbp", "hsrc", "0.5u", "8u", away={"vdd"}),
]


# draw the input quad with M1 (env) and M2 (ref) on the diagonals, drains in the middle
# The sources go to the far side of each quad row, and the dummies tie all their terminals there.
def pair_half(gate, drain, **options):
    return pmos("tail", gate, drain, "4u", "0.15u", 2, away={"tail"}, **options)


def pair_dummy(**options):
    return pmos("vdd", "vdd", "vdd", "4u", "0.15u", 2, away={"vdd"}, **options)


quad_lower = [pair_dummy(**FLIP), pair_half("env", "a", **FLIP), pair_half("ref", "b", **FLIP), pair_dummy(**FLIP)]
quad_upper = [pair_dummy(), pair_half("ref", "b"), pair_half("env", "a"), pair_dummy()]

# The fold sinks go ABBA between dummies. Every sink keeps its drain where the extractor names the
# drain, so that its large gate-source capacitance is read on vss and not on a or b.
sinks = SinkRow(["vss", "a", "b", "b", "a", "vss"])
core_lower = [*quad_lower, ntap(), ptap(), sinks, ptap()]

# Each trim switch has its gate contact beside the drain, which lets its source pass up to the DAC.
trim_switches = [device for bit in (3, 2, 1, 0) for device in (
    pmos(f"d{bit}", f"bar{bit}", "a", "0.3u", "0.13u", away={f"d{bit}"}, gate_shift=0.45),
    pmos(f"d{bit}", f"trim{bit}", "b", "0.3u", "0.13u", away={f"d{bit}"}, gate_shift=0.45))]
core_upper = [ntap(sd_up=True), *quad_upper, *trim_switches, ntap(sd_up=True)]

trim_row = [
    ptap(),
    *[nmos("vss", f"trim{bit}", f"bar{bit}", "0.15u", "0.13u") for bit in range(4)],
    ptap(),
    nmos("vss", "vcn", "vcn", "0.15u", "24u", away={"vss"}, **LOW_GATE),
    ptap(),
    ntap(),
    *[pmos("vdd", f"trim{bit}", f"bar{bit}", "0.3u", "0.13u") for bit in range(4)],
    ntap(),
    pmos("vdd", "vbp", "vcn", "1u", "4u"),
    ntap(),
]


def space(devices, gap=0.8):
    """Set the devices side by side from x = 0, wider where the well type changes."""
    x = 0.0
    for index, device in enumerate(devices):
        if index and device.p_type != devices[index - 1].p_type:
            x += 1.0 - gap
        device.x = x
        x += device.width + gap


def shift_row(row, shift):
    shift = round(shift / 0.01) * 0.01
    for device in row:
        device.x += shift


# space the parts, and start the cmp gates below the mirror's cmp drain
space(cascode_part)
space(port_part)
mirror_pmos = cascode_part[4]
cmp_drain = [pin[1] for pin in mirror_pmos.stripe_pins() if pin[0] == "cmp"][0]
shift_row(port_part, cmp_drain - 0.15 - port_part[1].x)
# Move the trim row 3.4 um right, which keeps its stubs off those of the rows below.
space(trim_row)
shift_row(trim_row, 3.4)

# set the core right of both parts, the two quad rows one above the other
space(core_lower)
space(core_upper)
# Shift the upper quad row by half a micron, which parts the drains of a and b that face each other
# across the core channel. Both halves of each pair move alike, so the centroids still coincide.
shift_row(core_upper, quad_lower[0].x - quad_upper[0].x + 0.5)
shift = max(max(device.x + device.width for device in port_part) + 1.0 - core_lower[0].x,
            max(device.x + device.width for device in cascode_part) + 1.3 - core_upper[0].x)
shift_row(core_lower + core_upper, shift)

core = core_lower + core_upper
port_row = core_lower + port_part
cascode_row = core_upper + cascode_part
rows = [port_row, cascode_row, trim_row]


# collect the pins of each channel
# Channel k lies under row k. Pins from the row below come first, then those from the row above.
def pins_below(row):
    return [pin for device in row for pin in device.top_pins()]


def pins_above(row):
    return [pin for device in row for pin in device.bottom_pins()]


channels = []
for index in range(len(rows) + 1):
    below = pins_below(rows[index - 1]) if index else []
    above = pins_above(rows[index]) if index < len(rows) else []
    channels.append({"below": below, "above": above})

# Keep swinging nets off neighbouring tracks. The lowest channel puts both supplies between
# decision and hold and the core's own nets below decision, and the core channel leaves a spare
# track between decision and cmp.
ORDER = {0: ["tail", "env", "ref", "vbn", "decision", "vss", "vdd", "hold"],
         1: ["decision", "cmp", "a", "b", "hsrc", "mirror"]}
THIN = {"a", "b"}


def arrange(nets):
    """Nets of one channel group in order, with a shield between a and b where the group has one."""
    nets = list(dict.fromkeys(nets))
    if "a" not in nets or "b" not in nets:
        return nets
    shields = [net for net in ("vss", "vdd") if net in nets]
    others = [net for net in nets if net not in ("a", "b") and net not in shields[:1]]
    return others + ["a"] + shields[:1] + ["b"]


def quiet_gap(previous, net):
    """Whether a or b would lie next to a signal track."""
    pair = {previous, net}
    return previous is not None and bool(pair & {"a", "b"}) and not pair & {"vss", "vdd"} and pair != {"a", "b"}


# stack the channels and rows
# Nets met only from below go low, nets met from both sides in the middle, the rest high.
tracks = []
y = 0.0
for index, channel in enumerate(channels):
    below = list(dict.fromkeys(pin[0] for pin in channel["below"]))
    above = list(dict.fromkeys(pin[0] for pin in channel["above"]))
    if index in ORDER:
        order = ORDER[index]
        assert set(order) == set(below + above), (index, below, above)
    else:
        both = [net for net in below if net in above]
        order = arrange([net for net in below if net not in both]) + arrange(both) \
            + arrange([net for net in above if net not in both])
    channel["y"] = {}
    previous = None
    for net in order:
        if {previous, net} in APART or quiet_gap(previous, net):
            y += PITCH
        channel["y"][net] = y
        previous = net
        y += PITCH
    if index < len(rows):
        parts = [device for device in rows[index] if device not in core and device.kind != "ntap1"]
        low_gates = any(device.gate is not None and not device.gate_up for device in parts)
        for device in rows[index]:
            device.y = y + (0.3 if low_gates else 0.0)
        y += max(device.height for device in parts) + 0.95
        if low_gates:
            y += 0.6
channel_top = y

# hang the core devices on the tracks of a and b, which leaves their stubs short
# Only a and b run in the core channel where the core stands, so its devices may reach into it.
for device in core_lower:
    device.y = channels[1]["y"]["a"] - 0.5 - device.height
for device in core_upper:
    device.y = channels[1]["y"]["b"] + 0.5

# list the pins of every track, now that the rows have their heights
for index, channel in enumerate(channels):
    channel["below"] = pins_below(rows[index - 1]) if index else []
    channel["above"] = pins_above(rows[index]) if index < len(rows) else []
    for net, y_track in channel["y"].items():
        tracks.append((net, y_track, [pin[1] for pin in channel["below"] + channel["above"] if pin[0] == net]))

# draw the rows
for row in rows:
    for device in row:
        device.draw()

# check that no two stubs of different nets meet
for channel in channels:
    spans = [(net, x, sorted((channel["y"][net], y_pin))) for net, x, y_pin in channel["below"] + channel["above"]]
    for index, (net, x, (low, high)) in enumerate(spans):
        for other, x_other, (low_other, high_other) in spans[index + 1:]:
            if net != other and abs(x - x_other) < 0.5 and low < high_other + 0.3 and low_other < high + 0.3:
                raise RuntimeError(f"stubs of {net} and {other} meet at x = {x:.2f} and {x_other:.2f}")

# run every pin to its track
# Where a pin from below meets one from above on the same track, they share one via, joined in Metal1.
for channel in channels:
    vias = []
    for net, x, y_pin in channel["below"] + channel["above"]:
        y_track = channel["y"][net]
        reach = 0.1 if (net, x, y_pin) in channel["above"] else -0.1
        box("metal1", x - STUB / 2, y_track, x + STUB / 2, y_pin + reach)
        near = [x_via for x_via, y_via in vias if y_via == y_track and abs(x_via - x) < 0.6]
        if near:
            box("metal1", min(x, near[0]) - PAD / 2, y_track - PAD / 2, max(x, near[0]) + PAD / 2, y_track + PAD / 2)
        else:
            via1(x, y_track)
            vias.append((x, y_track))


# stack the long DAC and tail units in columns, sources on the left, drains on the right
# Each bit's units sit symmetrically about the column's middle, with D0 and DB on the two middle places.
DAC_ORDER = ["d3", "d2", "d3", "d1", "d3", "d2", "d3", "d0", "b",
             "d3", "d2", "d3", "d1", "d3", "d2", "d3"]
trunks = {}


def add_trunk(net, x, ends=(), line=None):
    """A Metal3 trunk at x over ends, to every track of its net or only to the one at the height line."""
    trunks.setdefault(net, []).append((x, tuple(ends), line))


def column(x0, y0, drains, w, l, pitch, drain_x, lines):
    """Units of one gate net (vbp) between two dummies tied to vdd. Returns the column's extent."""
    cell, active, stripes, fingers = variant("pmos", w=w, l=l, ng=1)
    height = active.height()
    length = active.width()
    count = len(drains) + 2
    places = [y0 + index * pitch for index in range(count)]
    for place in places:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, place)))
    poly_left, poly_right = x0 + fingers[0][0], x0 + fingers[0][2]
    drain_left, drain_right = x0 + stripes[-1][0], x0 + stripes[-1][2]
    source_left, source_right = x0 + stripes[0][0], x0 + stripes[0][2]

    # cover the units with one poly sheet, contacted in every gap
    box("poly", poly_left, places[1] - 0.18, poly_right, places[-2] + height + 0.18)
    gate_x = (poly_left + poly_right) / 2
    for place in places[1:-2]:
        middle = place + height + (pitch - height) / 2
        box("metal1", poly_left + 0.6, middle - 0.1, poly_right - 0.6, middle + 0.1)
        contact_x = poly_left + 0.75
        while contact_x <= poly_right - 0.75:
            contact(contact_x, middle)
            contact_x += 1.0
        stack(gate_x, middle)
    box("metal3", gate_x - 0.15, places[1], gate_x + 0.15, places[-2] + height)
    add_trunk("vbp", gate_x, (places[1], places[-2] + height), lines["vbp"])

    # tie each dummy's gate, source and drain to vdd by a strap on its outer side
    for place, side in ((places[0], -1), (places[-1], 1)):
        edge = place if side < 0 else place + height
        strap = edge + side * 0.38
        box("poly", poly_left, edge, poly_right, edge + side * 0.55)
        contact_x = poly_left + 0.4
        while contact_x < poly_right - 0.3:
            contact(contact_x, strap)
            contact_x += 1.0
        box("metal1", source_left, strap - 0.1, drain_right, strap + 0.1)
        box("metal1", drain_left, edge, drain_right, strap)

        # tie the well just outside the strap
        tap_x = x0 + 0.2
        while tap_x + 1.0 < x0 + length:
            tap_y = edge + side * 0.9 if side > 0 else edge - 1.9
            top.insert(pya.DCellInstArray(variant("ntap1", w="1u", l="1u")[0].cell_index(),
                                          pya.DTrans(tap_x, tap_y)))
            box("metal1", tap_x + 0.3, strap, tap_x + 0.7, tap_y + 0.5)
            tap_x += 4.0

    # join the sources in a bar on vdd, with its own trunk
    bar_bottom = places[0] - 0.48
    bar_top = places[-1] + height + 0.48
    box("metal1", source_left, bar_bottom, source_right, bar_top)
    source_x = (source_left + source_right) / 2
    for place in places[1:-1]:
        middle = place + height + (pitch - height) / 2 if place != places[-2] else place - (pitch - height) / 2
        stack(source_x, middle)
    box("metal3", source_x - 0.15, places[0], source_x + 0.15, places[-1] + height)
    add_trunk("vdd", source_x, (places[0], places[-1] + height), lines["vdd"])

    # run the drains to their trunks
    ends = {}
    for place, net in zip(places[1:-1], drains):
        x = drain_x[net]
        box("metal1", drain_left, place + height / 2 - 0.15, x + 0.15, place + height / 2 + 0.15)
        stack(x, place + height / 2)
        ends.setdefault(net, []).append(place + height / 2)
    for net, x in drain_x.items():
        add_trunk(net, x, ends[net])
    return places[0] - 2.2, places[-1] + height + 2.4


# set the DAC column left of the port trunks, with DB level with the core channel's track of b
# Then b reaches the DAC by one line under the trunks instead of a trunk over the whole block.
device_left = min(device.x for row in rows for device in row)
left_trunk_room = 8
b_x = device_left - 0.8
left_edge = device_left - 1.6
dac_right = left_edge - PITCH * (left_trunk_room - 1) - 0.8
dac_drain_x = {"b": b_x, **{f"d{bit}": dac_right - PITCH * (3 - bit) for bit in range(4)}}
dac_x = dac_drain_x["d0"] - 1.2 - 17.3
b_y = channels[1]["y"]["b"]
dac_y = b_y - 0.15 - 0.9 * (DAC_ORDER.index("b") + 1)
dac_lines = {"vdd": dac_y - 2.6, "vbp": dac_y - 3.3}
dac_bottom, dac_top = column(dac_x, dac_y, DAC_ORDER, "0.3u", "16u", 0.9, dac_drain_x, dac_lines)
trunks["b"].clear()
box("metal3", b_x - 0.15, b_y - 0.25, b_x + 0.15, b_y + 0.25)
for index, (net, y_track, xs) in enumerate(tracks):
    if net == "b" and y_track == b_y:
        tracks[index] = (net, y_track, xs + [b_x])

# put the tail column above the quad
tail_lines = {"vdd": channel_top + 0.5, "vbp": channel_top + 1.2}
tail_x = quad_upper[1].x - 4.0
tail_bottom, tail_top = column(tail_x, channel_top + 2.2, ["tail"] * 6, "1u", "4u", 1.6,
                               {"tail": tail_x + 5.3}, tail_lines)
block_top = max(dac_top, tail_top)

# join the columns' vdd and vbp to the left trunks by lines beside the columns
for lines in (dac_lines, tail_lines):
    for net, y_line in lines.items():
        tracks.append((net, y_line, []))

# join decision's two tracks at the hold inverter's PMOS, and label it below them
decision_x = port_part[6].gate_pin()[1]
add_trunk("decision", decision_x)

# give env, ref and vbn trunks on the right, which keeps their tracks out of the port row's channel
right_edge = max(device.x + device.width for row in rows for device in row)
RIGHT = ["vbn", "env", "ref"]
for index, net in enumerate(RIGHT):
    add_trunk(net, right_edge + 1.0 + PITCH * index)

# give a trunk on the left to every other port and every static net on more than one track
# vdd and vbp go nearest, for the lines beside the columns, then vss.
track_count = {}
for net, y_track, xs in tracks:
    track_count[net] = track_count.get(net, 0) + 1
nearest = ["vdd", "vbp", "vss"]
left_nets = [net for net in dict.fromkeys(nearest + [net for net, _, _ in tracks] + PORTS)
             if net not in THIN and net != "decision" and net not in RIGHT
             and (net in PORTS or net in nearest or (track_count.get(net, 0) > 1 and net not in trunks))]
for net in ("cmp", "mirror", "hold", "hsrc"):
    assert track_count[net] == 1 and net not in left_nets, net
assert len(left_nets) <= left_trunk_room, left_nets
for index, net in enumerate(left_nets):
    add_trunk(net, left_edge - PITCH * index)


def reaches(line, y_track):
    """Whether a trunk meets the track at y_track."""
    return line is None or abs(y_track - line) < 1e-6


# run the tracks from their pins to every trunk that they meet
for net, y_track, xs in tracks:
    places = [x for x, ends, line in trunks.get(net, []) if reaches(line, y_track)]
    ends = xs + places
    half = 0.1 if net in THIN else 0.15
    box("metal2", min(ends) - 0.15, y_track - half, max(ends) + 0.15, y_track + half)

    # fill between close pads on a narrow track, which would leave a notch
    ends = sorted(ends)
    for left, right in zip(ends, ends[1:]):
        if right - left < 0.7:
            box("metal2", left, y_track - 0.15, right, y_track + 0.15)
    for x in places:
        via2(x, y_track)

# run the trunks, and label each port at the lower end of its own trunk
for net, places in trunks.items():
    for x, ends, line in places:
        heights = [y_track for name, y_track, _ in tracks if name == net and reaches(line, y_track)] + list(ends)
        low = min(heights)
        high = max(heights)
        if not ends and net in PORTS:
            low -= 0.6
        half = 0.1 if net in THIN else 0.15
        box("metal3", x - half, low - 0.15, x + half, max(high, low + 0.6))

        # fill between a column's pad and a track's pad that nearly meet on the trunk
        for y_end in ends:
            for y_track in heights[:len(heights) - len(ends)]:
                if 0 < abs(y_track - y_end) < 0.8:
                    box("metal2", x - 0.15, min(y_track, y_end), x + 0.15, max(y_track, y_end))
        if not ends and net in PORTS:
            box("metal3_pin", x - 0.15, low - 0.15, x + 0.15, low + 0.45)
            top.shapes(layer["metal3_text"]).insert(pya.DText(net, x, low + 0.15))

# cover each run of PMOS and n-taps in a row with one n-well
for row in rows:
    runs = []
    for index, device in enumerate(row):
        if device.p_type:
            if index and row[index - 1].p_type:
                runs[-1].append(device)
            else:
                runs.append([device])
    for run in runs:
        box("nwell", run[0].x - 0.31, min(device.y for device in run) - 0.31,
            run[-1].x + run[-1].width + 0.31, max(device.y + device.height for device in run) + 0.31)

# cover each column with an n-well
box("nwell", dac_x - 1.0, dac_bottom + 0.1, dac_x + 17.9, dac_top)
box("nwell", tail_x - 1.0, tail_bottom + 0.1, tail_x + 6.0, tail_top)

# write the cell
layout.write(output)
spans = {net: max(x for name, _, xs in tracks if name == net for x in xs)
         - min(x for name, _, xs in tracks if name == net for x in xs) for net in THIN}
print(f"layout: {output}, {len(left_nets)} port and shared trunks, tracks of a and b "
      f"{spans['a']:.1f} and {spans['b']:.1f} um long, top at {block_top:.2f} um")
