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

    def __init__(self, kind, nets, gate=None, sd_up=False, gate_up=True, **params):
        self.kind = kind
        self.nets = nets
        self.gate = gate
        self.sd_up = sd_up
        self.gate_up = gate_up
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
        """(net, x, y) at the channel end of every source or drain stripe, or of a tap's metal."""
        if self.kind in ("ntap1", "ptap1"):
            return [(self.nets[0], self.x + self.active.center().x, self.y + (0.9 if self.sd_up else 0.1))]
        y = self.y + self.height if self.sd_up else self.y
        return [(self.nets[index % len(self.nets)], self.x + (left + right) / 2, y)
                for index, (left, bottom, right, top_edge) in enumerate(self.stripes)]

    def gate_pin(self):
        if self.gate is None:
            return None
        left = self.fingers[0][0]
        right = self.fingers[-1][2]
        y = self.y + self.height + 0.3 if self.gate_up else self.y - 0.3
        return (self.gate, self.x + (left + right) / 2, y)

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
        middle = (left + right) / 2
        side = 1 if self.gate_up else -1
        edge = self.y + self.height if self.gate_up else self.y
        for finger in self.fingers:
            box("poly", self.x + finger[0], edge - side * 0.05, self.x + finger[2], edge + side * 0.2)
        box("poly", min(left, middle - 0.15), edge + side * 0.15, max(right, middle + 0.15), edge + side * 0.45)
        contact(middle, edge + side * 0.3)
        box("metal1", middle - 0.13, edge + side * 0.22, middle + 0.13, edge + side * 0.38)


def ntap(**options):
    return Device("ntap1", ["vdd"], w="1u", l="1u", **options)


def ptap(**options):
    return Device("ptap1", ["vss"], w="1u", l="1u", **options)


def pmos(left, gate, right, w, l, ng=1, **options):
    return Device("pmos", [left, right], gate, w=w, l=l, ng=ng, **options)


def nmos(left, gate, right, w, l, ng=1, **options):
    return Device("nmos", [left, right], gate, w=w, l=l, ng=ng, **options)


FLIP = {"sd_up": True, "gate_up": False}
LOW_GATE = {"gate_up": False}

# list the rows, bottom up
# The port stage, hold inverter, kick pair and hysteresis switches sit in the lowest row. Its gates
# meet the cascodes and mirror of the row above in one channel, so cmp and mirror stay in that
# channel. The hysteresis switches are drawn upside down, which brings their gates down to decision
# and hold.
port_row = [
    ptap(),
    nmos("vss", "cmp", "decision", "0.15u", "0.13u"),
    nmos("hold", "cmp", "hold", "0.3u", "0.13u"),
    pmos("hold", "cmp", "hold", "0.3u", "0.13u"),
    pmos("vdd", "cmp", "decision", "0.15u", "0.13u"),
    ntap(),
    pmos("vdd", "decision", "hold", "0.15u", "0.13u"),
    pmos("hsrc", "decision", "a", "0.3u", "0.13u", **FLIP),
    pmos("hsrc", "hold", "b", "0.3u", "0.13u", **FLIP),
    nmos("vss", "decision", "hold", "0.15u", "0.13u"),
    ptap(),
]

cascode_row = [
    ptap(),
    nmos("b", "vcn", "mirror", "0.5u", "0.5u"),
    pmos("vdd", "mirror", "mirror", "0.5u", "1u", **LOW_GATE),
    ntap(),
    pmos("vdd", "mirror", "cmp", "0.5u", "1u", **LOW_GATE),
    nmos("a", "vcn", "cmp", "0.5u", "0.5u"),
    pmos("vdd", "vbp", "hsrc", "0.35u", "8u"),
    ntap(),
]

# The fold sinks go ABBA between dummies, with the trim inverters' NMOS and the vcn diode at the left.
# Every sink keeps its drain on the right, where the extractor names the drain, so that its large
# gate-source capacitance is read on vss and not on a or b.
fold_row = [
    ptap(),
    *[nmos("vss", f"trim{bit}", f"bar{bit}", "0.15u", "0.13u") for bit in range(4)],
    ptap(),
    nmos("vss", "vcn", "vcn", "0.15u", "16u", **LOW_GATE),
    ptap(),
    nmos("vss", "vss", "vss", "2.8u", "4u"),
    nmos("vss", "vbn", "a", "2.8u", "4u"),
    nmos("vss", "vbn", "b", "2.8u", "4u"),
    nmos("vss", "vbn", "b", "2.8u", "4u"),
    nmos("vss", "vbn", "a", "2.8u", "4u"),
    nmos("vss", "vss", "vss", "2.8u", "4u"),
    ptap(),
]

switch_row = [
    ntap(),
    *[pmos("vdd", f"trim{bit}", f"bar{bit}", "0.3u", "0.13u") for bit in range(4)],
    ntap(),
    *[device for bit in (3, 2, 1, 0) for device in (
        pmos(f"d{bit}", f"bar{bit}", "a", "0.3u", "0.13u"),
        pmos(f"d{bit}", f"trim{bit}", "b", "0.3u", "0.13u"))],
    ntap(),
    pmos("vdd", "vbp", "vcn", "1u", "4u"),
    ntap(),
]


# draw the input quad with M1 (env) and M2 (ref) on the diagonals, drains in the middle
def pair_half(gate, drain):
    return pmos("tail", gate, drain, "4u", "0.15u", 2)


def pair_dummy():
    return pmos("vdd", "vdd", "vdd", "4u", "0.15u", 2)


quad_lower = [ntap(), pair_dummy(), pair_half("env", "a"), pair_half("ref", "b"), pair_dummy(), ntap()]
quad_upper = [ntap(), pair_dummy(), pair_half("ref", "b"), pair_half("env", "a"), pair_dummy(), ntap()]
rows = [port_row, cascode_row, fold_row, switch_row, quad_lower, quad_upper]

# space the devices along each row, wider where the well type changes
for row in rows:
    x = 0.0
    gap = 0.7 if row is switch_row else 0.8
    for index, device in enumerate(row):
        if index and device.p_type != row[index - 1].p_type:
            x += 1.0 - gap
        elif index and device.width > 4 and row[index - 1].width > 4:
            x += 0.3 - gap
        device.x = x
        x += device.width + gap

# centre the fold and switch rows under the quad drains
core_x = sum(pin[1] for device in quad_lower for pin in device.stripe_pins() if pin[0] in "ab") / 2
for row in (fold_row, switch_row):
    pins = [pin[1] for device in row for pin in device.stripe_pins() if pin[0] in ("a", "b")]
    shift = round((core_x - sum(pins) / len(pins)) / 0.01) * 0.01
    for device in row:
        device.x += shift


def shift_row(row, shift):
    shift = round(shift / 0.01) * 0.01
    for device in row:
        device.x += shift


# centre the cascodes under the quad, and start the cmp gates below the mirror's cmp drain
cascodes = [device for device in cascode_row if device.gate == "vcn"]
shift_row(cascode_row, core_x - (cascodes[0].x + cascodes[1].x + cascodes[1].width) / 2)
cmp_drain = [pin[1] for pin in cascode_row[4].stripe_pins() if pin[0] == "cmp"][0]
shift_row(port_row, cmp_drain - 0.15 - port_row[1].x)


# join the upper quad's drains straight to the straps of a and b, which leaves its channel free of them
def direct(device, pin):
    return device in quad_upper and pin[0] in ("a", "b")


# Set each strap 1.1 um outside its drain, off the lower row's drain of the other net.
strap_x = {pin[0]: pin[1] + (1.1 if pin[1] > core_x else -1.1)
           for device in quad_upper for pin in device.stripe_pins() if direct(device, pin)}


# collect the pins of each channel
# Channel k lies under row k. Pins from the row below come first, then those from the row above.
def pins_below(row):
    pins = []
    for device in row:
        if device.gate is not None and device.gate_up:
            pins.append(device.gate_pin())
        if device.sd_up:
            pins += device.stripe_pins()
    return pins


def pins_above(row):
    pins = []
    for device in row:
        if not device.sd_up:
            pins += [pin for pin in device.stripe_pins() if not direct(device, pin)]
        if device.gate is not None and not device.gate_up:
            pins.append(device.gate_pin())
    return pins


channels = []
for index in range(len(rows) + 1):
    below = pins_below(rows[index - 1]) if index else []
    above = pins_above(rows[index]) if index < len(rows) else []
    channels.append({"below": below, "above": above})

# Keep swinging nets off neighbouring tracks. The lowest channel puts both supplies between
# decision and hold, and the next one leaves a spare track between decision and cmp.
ORDER = {0: ["decision", "vss", "vdd", "hold"], 1: ["decision", "cmp", "a", "b", "hsrc", "vdd", "vss", "mirror"]}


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
        for device in rows[index]:
            device.y = y + (0.3 if any(not device.gate_up for device in rows[index]) else 0.0)
        y += max(device.height for device in rows[index]) + 0.95
        if any(device.gate is not None and not device.gate_up for device in rows[index]):
            y += 0.6
channel_top = y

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

# run every pin to its track
# Where a pin from below meets one from above on the same track, they share one via, joined in Metal1.
for channel in channels:
    vias = []
    for net, x, y_pin in channel["below"] + channel["above"]:
        y_track = channel["y"][net]
        reach = 0.1 if (net, x, y_pin) in channel["above"] else -0.1
        box("metal1", x - STUB / 2, y_track, x + STUB / 2, y_pin + reach)
        near = [x_via for x_via, y_via in vias if y_via == y_track and abs(x_via - x) < 0.45]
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
tail_top = column(tail_x, dac_y, ["tail"] * 6, "1u", "4u", 1.6, {"tail": tail_x + 5.3})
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

# join decision's two tracks at the hold inverter's PMOS, and end it at the cell's lower edge there
decision_x = port_row[6].gate_pin()[1]
add_trunk("decision", decision_x, None)

# give a trunk on the left to every other port and every static net on more than one track
# vdd and vbp go nearest, for their lines under the columns, then env and ref with vss between them.
track_count = {}
for net, y_track, xs in tracks:
    track_count[net] = track_count.get(net, 0) + 1
nearest = ["vdd", "vbp", "env", "vss", "ref", "vbn", "vcn"]
left_nets = [net for net in dict.fromkeys(nearest + [net for net, _, _ in tracks] + PORTS)
             if net not in strap_x and net != "decision"
             and (net in PORTS or net in nearest or (track_count.get(net, 0) > 1 and net not in trunks))]
for net in ("cmp", "mirror", "hold", "hsrc"):
    assert track_count[net] == 1 and net not in left_nets, net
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

# cover each run of PMOS and n-taps in the two lower rows with one n-well
for row in (port_row, cascode_row):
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

# cover the switch row, the quad and the columns with one n-well
right_edge = max(device.x + device.width for row in rows for device in row)
box("nwell", min(left_edge + 0.5, dac_x - 1.0), switch_row[0].y - 1.2, max(right_edge + 1.0, tail_x + 6.0), block_top)

# write the cell
layout.write(output)
print(f"layout: {output}, {len(left_nets)} port and shared trunks, top at {block_top:.2f} um")
