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
APART = [{"a", "b"}, {"env", "ref"}]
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

    def __init__(self, kind, nets, gate=None, **params):
        self.kind = kind
        self.nets = nets
        self.gate = gate
        self.cell, self.active, self.stripes, self.fingers = variant(kind, **params)
        self.x = 0.0
        self.y = 0.0

    @property
    def width(self):
        return self.active.width()

    @property
    def height(self):
        return self.active.height()

    def stripe_pins(self):
        """(net, x, y) at the bottom of every source or drain stripe, or of a tap's metal."""
        if self.kind in ("ntap1", "ptap1"):
            return [(self.nets[0], self.x + self.active.center().x, self.y + 0.1)]
        return [(self.nets[index % len(self.nets)], self.x + (left + right) / 2, self.y + bottom)
                for index, (left, bottom, right, top_edge) in enumerate(self.stripes)]

    def gate_pin(self):
        if self.gate is None:
            return None
        left = self.fingers[0][0]
        right = self.fingers[-1][2]
        return (self.gate, self.x + (left + right) / 2, self.y + self.height + 0.3)

    def draw(self):
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(self.x, self.y)))
        if self.gate is None:
            return

        # join the fingers above the active area and contact them
        left = self.x + self.fingers[0][0]
        right = self.x + self.fingers[-1][2]
        middle = (left + right) / 2
        ceiling = self.y + self.height
        for finger in self.fingers:
            box("poly", self.x + finger[0], ceiling - 0.05, self.x + finger[2], ceiling + 0.2)
        box("poly", min(left, middle - 0.15), ceiling + 0.15, max(right, middle + 0.15), ceiling + 0.45)
        contact(middle, ceiling + 0.3)
        box("metal1", middle - 0.13, ceiling + 0.22, middle + 0.13, ceiling + 0.38)


def ntap():
    return Device("ntap1", ["vdd"], w="1u", l="1u")


def ptap():
    return Device("ptap1", ["vss"], w="1u", l="1u")


def pmos(source, gate, drain, w, l, ng=1):
    return Device("pmos", [source, drain], gate, w=w, l=l, ng=ng)


def nmos(source, gate, drain, w, l, ng=1):
    return Device("nmos", [source, drain], gate, w=w, l=l, ng=ng)


# list the rows, bottom up
# Every matched pair is split into halves on a common centroid, with dummies at the row's ends.
misc_nmos = [
    ptap(),
    nmos("hn", "cmp", "hold", "0.15u", "1u"),
    nmos("vss", "vbn", "hn", "1u", "4u"),
    *[nmos("vss", f"trim{bit}", f"bar{bit}", "0.15u", "0.13u") for bit in range(4)],
    ptap(),
]

misc_pmos = [
    ntap(),
    *[pmos("vdd", f"trim{bit}", f"bar{bit}", "0.3u", "0.13u") for bit in range(4)],
    ntap(),
    pmos("vdd", "mirror", "mirror", "0.6u", "0.3u"),
    pmos("vdd", "mirror", "cmp", "0.6u", "0.3u"),
    pmos("hp", "cmp", "hold", "0.15u", "1u"),
    pmos("vdd", "vbp", "hp", "1u", "4u"),
    ntap(),
]

fold_row = [
    ptap(),
    nmos("vss", "vss", "vss", "1u", "0.5u"),
    nmos("vss", "a", "mirror", "1u", "0.5u"),
    nmos("vss", "b", "cmp", "1u", "0.5u"),
    nmos("vss", "b", "a", "0.7u", "0.5u"),
    nmos("vss", "a", "b", "0.7u", "0.5u"),
    nmos("vss", "a", "a", "1u", "0.5u"),
    nmos("vss", "b", "b", "1u", "0.5u"),
    nmos("vss", "b", "b", "1u", "0.5u"),
    nmos("vss", "a", "a", "1u", "0.5u"),
    nmos("vss", "a", "b", "0.7u", "0.5u"),
    nmos("vss", "b", "a", "0.7u", "0.5u"),
    nmos("vss", "b", "cmp", "1u", "0.5u"),
    nmos("vss", "a", "mirror", "1u", "0.5u"),
    nmos("vss", "vss", "vss", "1u", "0.5u"),
    ptap(),
]

# Put the switches and the hysteresis pair right above the fold row, so that a and b stay local.
# The long hysteresis source goes at the far end, its hsrc side facing HA and HB.
switch_row = [
    ntap(),
    *[device for bit in (3, 2) for device in (
        pmos(f"d{bit}", f"bar{bit}", "a", "0.3u", "0.13u"),
        pmos(f"d{bit}", f"trim{bit}", "b", "0.3u", "0.13u"))],
    pmos("hsrc", "hold", "a", "0.3u", "0.13u"),
    pmos("hsrc", "cmp", "b", "0.3u", "0.13u"),
    *[device for bit in (1, 0) for device in (
        pmos(f"d{bit}", f"bar{bit}", "a", "0.3u", "0.13u"),
        pmos(f"d{bit}", f"trim{bit}", "b", "0.3u", "0.13u"))],
    ntap(),
    pmos("hsrc", "vbp", "vdd", "1u", "20u"),
    ntap(),
]


# draw the input quad with M1 (env) and M2 (ref) on the diagonals, drains in the middle
def pair_half(gate, drain):
    return pmos("tail", gate, drain, "8u", "0.15u", 2)


def pair_dummy():
    return pmos("vdd", "vdd", "vdd", "8u", "0.15u", 2)


quad_lower = [ntap(), pair_dummy(), pair_half("env", "a"), pair_half("ref", "b"), pair_dummy(), ntap()]
quad_upper = [ntap(), pair_dummy(), pair_half("ref", "b"), pair_half("env", "a"), pair_dummy(), ntap()]
rows = [misc_nmos, misc_pmos, fold_row, switch_row, quad_lower, quad_upper]

# space the devices along each row, the fold and switch rows tighter
for row in rows:
    x = 0.0
    gap = 0.3 if row is fold_row else 0.7 if row is switch_row else 0.8
    for device in row:
        device.x = x
        x += device.width + gap

# centre the fold and switch rows under the quad drains
core_x = sum(pin[1] for device in quad_lower for pin in device.stripe_pins() if pin[0] in "ab") / 2
for row in (fold_row, switch_row):
    pins = [pin[1] for device in row for pin in device.stripe_pins() if pin[0] in ("a", "b")]
    shift = round((core_x - sum(pins) / len(pins)) / 0.01) * 0.01
    for device in row:
        device.x += shift


# join the upper quad's drains straight to the straps of a and b, which leaves its channel free of them
def direct(device, pin):
    return device in quad_upper and pin[0] in ("a", "b")


# Set each strap 1.1 um outside its drain, off the lower row's drain of the other net.
strap_x = {pin[0]: pin[1] + (1.1 if pin[1] > core_x else -1.1)
           for device in quad_upper for pin in device.stripe_pins() if direct(device, pin)}

# collect the nets of each channel
# Channel k lies under row k, whose gates go up to channel k + 1.
channels = [{"sd": [], "gate": []} for _ in range(len(rows) + 1)]
for index, row in enumerate(rows):
    for device in row:
        channels[index]["sd"] += [pin[0] for pin in device.stripe_pins() if not direct(device, pin)]
        if device.gate is not None:
            channels[index + 1]["gate"].append(device.gate)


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


# stack the channels and rows, gate tracks low in a channel and source and drain tracks high
tracks = []
y = 0.0
for index, channel in enumerate(channels):
    previous = None
    for key in ("gate", "sd"):
        channel[key + "_y"] = {}
        for net in arrange(channel[key]):
            if {previous, net} in APART or quiet_gap(previous, net):
                y += PITCH
            channel[key + "_y"][net] = y
            previous = net
            y += PITCH
    if index < len(rows):
        for device in rows[index]:
            device.y = y
        y += max(device.height for device in rows[index]) + 0.95
channel_top = y

# list the pins of every track
for index, channel in enumerate(channels):
    channel["sd"] = [pin for device in rows[index] for pin in device.stripe_pins() if not direct(device, pin)] \
        if index < len(rows) else []
    channel["gate"] = [device.gate_pin() for device in rows[index - 1] if device.gate is not None] if index else []
    for key in ("gate", "sd"):
        for net, y_track in channel[key + "_y"].items():
            tracks.append((net, y_track, [pin[1] for pin in channel[key] if pin[0] == net]))

# draw the rows
for row in rows:
    for device in row:
        device.draw()

# run stripes down to their tracks and gates up to theirs
for channel in channels:
    for net, x, y_pin in channel["sd"]:
        y_track = channel["sd_y"][net]
        box("metal1", x - STUB / 2, y_track, x + STUB / 2, y_pin + 0.1)
        via1(x, y_track)
    for net, x, y_pin in channel["gate"]:
        y_track = channel["gate_y"][net]
        box("metal1", x - STUB / 2, y_pin, x + STUB / 2, y_track)
        via1(x, y_track)


# stack the long DAC and tail units in columns, sources on the left, drains on the right
# Each bit's units sit symmetrically about the column's middle, with D0 and DB on the two middle places.
DAC_ORDER = ["d3", "d2", "d3", "d1", "d3", "d2", "d3", "d0", "b",
             "d3", "d2", "d3", "d1", "d3", "d2", "d3"]
trunks = {}


def add_trunk(net, x, y_top):
    trunks.setdefault(net, []).append((x, y_top))


def column(x0, y0, drains, w, l, pitch, drain_x):
    """Units of one gate net (vbp) between two dummies tied to vdd. Returns the column's top."""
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
    add_trunk("vbp", gate_x, places[-2] + height)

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
    add_trunk("vdd", source_x, places[-1] + height)

    # run the drains to their trunks
    for place, net in zip(places[1:-1], drains):
        x = drain_x[net]
        box("metal1", drain_left, place + height / 2 - 0.15, x + 0.15, place + height / 2 + 0.15)
        stack(x, place + height / 2)
    for net, x in drain_x.items():
        add_trunk(net, x, places[-2] + height)
    return places[-1] + height + 2.4


# put the DAC drains right above the core, b first and the bit nets past a gap
dac_y = channel_top + 2.2
dac_x = max(strap_x.values()) + 1.2 - 17.3
dac_drain_x = {"b": dac_x + 17.3, **{f"d{bit}": dac_x + 18.5 + PITCH * bit for bit in range(4)}}
dac_top = column(dac_x, dac_y, DAC_ORDER, "0.3u", "16u", 0.9, dac_drain_x)
tail_x = dac_drain_x["d3"] + 1.5
tail_top = column(tail_x, dac_y, ["tail"] * 5, "1u", "4u", 1.6, {"tail": tail_x + 5.3})
block_top = max(dac_top, tail_top)

# join the columns' vdd and vbp to the left trunks by lines under the columns
# These lines are the highest tracks of the two nets, so the column trunks stop there.
tracks.append(("vdd", channel_top + 0.5, []))
tracks.append(("vbp", channel_top + 1.2, []))

# join each of a and b by one strap through its own tracks, up to the upper quad's drain
for net, x in strap_x.items():
    add_trunk(net, x, None)
# The two drain vias sit at different heights, so that the line of one passes the other's drain.
for net, x, y_pin in [pin for device in quad_upper for pin in device.stripe_pins() if direct(device, pin)]:
    y_via = y_pin + (0.5 if net == "a" else 1.3)
    via1(x, y_via)
    box("metal2", x - 0.15, y_via - 0.25, x + 0.15, y_via + 0.25)
    tracks.append((net, y_via, [x]))

# give a trunk on the left to every port and every other net on more than one track
# vdd and vbp go nearest, for their lines under the columns, then env and ref with vss between them.
track_count = {}
for net, y_track, xs in tracks:
    track_count[net] = track_count.get(net, 0) + 1
nearest = ["vdd", "vbp", "env", "vss", "ref", "vbn", "mirror", "cmp", "hold"]
left_nets = [net for net in dict.fromkeys(nearest + [net for net, _, _ in tracks] + PORTS)
             if net not in strap_x and (net in PORTS or net in nearest
                                        or (track_count.get(net, 0) > 1 and net not in trunks))]
left_edge = min(min(device.x for row in rows for device in row) - 1.0, dac_x - 0.45)
for index, net in enumerate(left_nets):
    add_trunk(net, left_edge - PITCH * index, None)


def reaches(net, x, y_top, y_track):
    """Whether the trunk at x meets the track at y_track."""
    if y_top is None or (net not in left_nets and net not in strap_x):
        return True
    return y_track == max(y for name, y, _ in tracks if name == net)


# run the tracks from their pins to every trunk that they meet
for net, y_track, xs in tracks:
    places = [x for x, y_top in trunks.get(net, []) if reaches(net, x, y_top, y_track)]
    ends = xs + places
    half = 0.1 if net in strap_x else 0.15
    box("metal2", min(ends) - 0.15, y_track - half, max(ends) + 0.15, y_track + half)

    # fill between close pads on a narrow track, which would leave a notch
    ends = sorted(ends)
    for left, right in zip(ends, ends[1:]):
        if right - left < 0.7:
            box("metal2", left, y_track - 0.15, right, y_track + 0.15)
    for x in places:
        via2(x, y_track)

# run the trunks, and label the ports at the lower end of their left trunks
for net, places in trunks.items():
    for x, y_top in places:
        heights = [y_track for name, y_track, _ in tracks if name == net and reaches(net, x, y_top, y_track)]
        low = min(heights)
        high = max(heights) if y_top is None else y_top
        if y_top is None and net in PORTS:
            low -= 0.6
        half = 0.1 if net in strap_x else 0.15
        box("metal3", x - half, low - 0.15, x + half, max(high, low + 0.6))
        if y_top is None and net in PORTS:
            box("metal3_pin", x - 0.15, low - 0.15, x + 0.15, low + 0.45)
            top.shapes(layer["metal3_text"]).insert(pya.DText(net, x, low + 0.15))

# cover the PMOS rows with n-wells, one for the small devices and one for the core and columns
right_edge = max(device.x + device.width for row in rows for device in row)
box("nwell", left_edge + 0.5, misc_pmos[0].y - 1.2, right_edge + 1.0, misc_pmos[0].y + 2.2)
box("nwell", min(left_edge + 0.5, dac_x - 1.0), switch_row[0].y - 1.2, max(right_edge + 1.0, tail_x + 6.0), block_top)

# write the cell
layout.write(output)
print(f"layout: {output}, {len(left_nets)} port and shared trunks, top at {block_top:.2f} um")
