"""pemlin_pr layout: balanced pseudo-resistor with floating bias, well driver, code sinks and settle switch.

The cell is built from rows of hand-drawn devices (Activ, GatPoly, pSD, Cont, Metal1) with routing channels
between the rows. In a channel every net has one horizontal Metal2 track; device terminals reach it with
vertical Metal1 stubs and Via1, and nets that span several channels use vertical Metal3 drops and Via2.

The nodes a, b and s are drawn by hand. The pair is one Activ strip mirrored about s on the cell's axis, and
s is one Metal1 wire straight down from the pair to the follower gates. The settle switch sits on the axis
above the pair, and a and b reach it on one Metal2 run each.

Rows, top to bottom: pair and settle switch (well W), follower with cascode, gate diode, well driver and level
shift (well X), five rows of NMOS sinks, and three rows of current sources, reference and code inverters (well
vdd). Ports a and b have their pads on the top edge, s, w and x small pads near their devices, and all other
ports pads on the bottom edge.
"""
import math

import klayout.db as db

CELL = "pemlin_pr"

# Dimensions from the kit's rules (um)
CONTACT = 0.16
CONTACT_SPACE = 0.18
CONTACT_ACTIV = 0.07
CONTACT_GATE = 0.11
END_DIFFUSION = 0.34
INNER_DIFFUSION = 0.38
GAP_DIFFUSION = 0.3
ENDCAP = 0.18
GATE_CONTACT = 0.22
GATE_PAD = 0.26
WIRE1 = 0.16
WIRE2 = 0.2
WIRE3 = 0.2
VIA = 0.19
WELL_ENCLOSURE = 0.62
WELL_SPACE = 1.8
PSD_END = 0.18
PSD_SIDE = 0.4

# Routing grid (um)
TRACK_PITCH = 0.5
TRACK_MARGIN = 0.4
TRACK_GAP = 0.3
TRACK_MIN = 0.8
DROP_PITCH = 0.6
PAD_PITCH = 1.4
PAD = 1.0
S_PAD = 0.6
STRIP_GAP = 0.5

PORTS_BOTTOM = ["vdd", "vss", "vbp", "vbn", "c2", "c1", "c0", "settle"]
LOCAL_PADS = {"w": "w@L", "x": "x"}


def snap(value):
    return round(value / 0.005) * 0.005


def contact_count(length):
    """Contacts that fit in a diffusion of this length with their Activ enclosure."""
    pitch = CONTACT + CONTACT_SPACE
    return max(1, int(math.floor((length - 2 * CONTACT_ACTIV + CONTACT_SPACE) / pitch + 1e-6)))


class Pin:
    """A terminal that a Metal1 stub takes to its track in the channel on its side of the row."""

    def __init__(self, key, x, side, end, width=WIRE1):
        self.key = key
        self.x = snap(x)
        self.side = side
        self.end = end
        self.width = width
        self.row = None

    @property
    def net(self):
        return self.key.split("@")[0]


class Strip:
    """Series devices in one Activ strip along x.

    Items: ("c", net, side) contacted diffusion with its pin on side "top", "bottom" or None (wired by hand);
    ("u",) uncontacted diffusion between two gates; ("g", length, net, side) gate contacted at its centre on
    side, or None. A bar (side, first gate, last gate, key, contact x list) joins gates with GatPoly.
    """

    def __init__(self, kind, width, items, x=0.0, dy=0.0, bars=()):
        self.kind = kind
        self.width = width
        self.x = snap(x)
        self.dy = dy
        self.bars = bars
        self.segments = []
        position = self.x
        for index, item in enumerate(items):
            if item[0] == "c":
                first, last = index == 0, index == len(items) - 1
                length = END_DIFFUSION if first or last else INNER_DIFFUSION
                centre = position + (CONTACT_ACTIV if first else CONTACT_GATE) + CONTACT / 2
            elif item[0] == "u":
                length, centre = GAP_DIFFUSION, None
            else:
                length, centre = item[1], None
            self.segments.append([item[0], position, snap(position + length), centre and snap(centre), item])
            position = snap(position + length)
        self.length = snap(position - self.x)
        count = contact_count(width)
        span = count * CONTACT + (count - 1) * CONTACT_SPACE
        first = snap((width - span) / 2)
        self.contact_rows = [snap(first + k * (CONTACT + CONTACT_SPACE)) for k in range(count)]
        self.column = (snap(first - 0.05), snap(first + span + 0.05))

    @property
    def x1(self):
        return self.x + self.length

    @property
    def gates(self):
        return [segment for segment in self.segments if segment[0] == "g"]

    def activ(self):
        return (self.x, self.dy, self.x1, self.dy + self.width)

    def contact_x(self, index):
        """Centre of the index-th contacted diffusion."""
        return [segment[3] for segment in self.segments if segment[0] == "c"][index]

    def flip(self):
        """Take every pin to the other side of the strip."""
        other = {"top": "bottom", "bottom": "top", None: None}
        for segment in self.segments:
            item = segment[4]
            if item[0] == "c":
                segment[4] = (item[0], item[1], other[item[2]])
            elif item[0] == "g":
                segment[4] = (item[0], item[1], item[2], other[item[3]])

    def pins(self):
        found = []
        w = self.width
        for kind, x0, x1, centre, item in self.segments:
            if kind == "c" and item[2]:
                end = self.column[1] if item[2] == "top" else self.column[0]
                found.append(Pin(item[1], centre, item[2], self.dy + end))
            elif kind == "g" and item[3]:
                end = w + GATE_CONTACT + GATE_PAD / 2 if item[3] == "top" else -GATE_CONTACT - GATE_PAD / 2
                found.append(Pin(item[2], (x0 + x1) / 2, item[3], self.dy + end, GATE_PAD))
        for side, first, last, key, xs in self.bars:
            for x in xs if key else []:
                found.append(Pin(key, x, side, self.dy + (w + 0.43 if side == "top" else -0.43), GATE_PAD))
        return found

    def extent(self):
        """Lowest and highest Metal1 of the strip, relative to the row base."""
        low, high = self.column
        for kind, x0, x1, centre, item in self.segments:
            if kind == "g" and item[3] == "top":
                high = max(high, self.width + GATE_CONTACT + GATE_PAD / 2)
            if kind == "g" and item[3] == "bottom":
                low = min(low, -GATE_CONTACT - GATE_PAD / 2)
        for side, *rest in self.bars:
            if side == "top":
                high = max(high, self.width + 0.43)
            else:
                low = min(low, -0.43)
        return self.dy + low, self.dy + high

    def draw(self, builder, base):
        d, cell = builder.drawing, builder.cell
        y0 = base + self.dy
        w = self.width
        d.box(cell, "Activ", self.x, y0, self.x1, y0 + w)
        joined = {}
        for side, first, last, key, xs in self.bars:
            for index in range(first, last + 1):
                joined[index] = side
        for index, (kind, x0, x1, centre, item) in enumerate(self.gates):
            side = item[3]
            low = -GATE_CONTACT - 0.15 if side == "bottom" else -0.5 if joined.get(index) == "bottom" else -ENDCAP
            high = w + GATE_CONTACT + 0.15 if side == "top" else w + 0.5 if joined.get(index) == "top" else w + ENDCAP
            d.box(cell, "GatPoly", x0, y0 + low, x1, y0 + high)
            if side:
                builder.gate_contact((x0 + x1) / 2, y0 + (w + GATE_CONTACT if side == "top" else -GATE_CONTACT))
        for side, first, last, key, xs in self.bars:
            low, high = (w + 0.07, w + 0.5) if side == "top" else (-0.5, -0.07)
            d.box(cell, "GatPoly", self.gates[first][1], y0 + low, self.gates[last][2], y0 + high)
            for x in xs:
                builder.gate_contact(x, y0 + (w + 0.3 if side == "top" else -0.3))
        for kind, x0, x1, centre, item in self.segments:
            if kind == "c":
                for row in self.contact_rows:
                    builder.contact(centre, y0 + row + CONTACT / 2)
                d.box(cell, "Metal1", centre - WIRE1 / 2, y0 + self.column[0], centre + WIRE1 / 2, y0 + self.column[1])
        if self.kind == "p":
            builder.implant(self.x - PSD_END, y0 - PSD_SIDE, self.x1 + PSD_END, y0 + w + PSD_SIDE)


class Tap:
    """A well or substrate tie: Activ with one row of contacts under a Metal1 bar; pins at the given x."""

    def __init__(self, kind, net, x, length, dy=0.0, height=0.4, pins=()):
        self.kind = kind
        self.net = net
        self.x = snap(x)
        self.length = length
        self.dy = dy
        self.width = height
        self.pin_places = list(pins)

    @property
    def x1(self):
        return self.x + self.length

    def activ(self):
        return (self.x, self.dy, self.x1, self.dy + self.width)

    def flip(self):
        other = {"top": "bottom", "bottom": "top"}
        self.pin_places = [(key, x, other[side]) for key, x, side in self.pin_places]

    def extent(self):
        middle = self.dy + self.width / 2
        return middle - 0.13, middle + 0.13

    def pins(self):
        low, high = self.extent()
        return [Pin(key, x, side, high if side == "top" else low) for key, x, side in self.pin_places]

    def draw(self, builder, base):
        d, cell = builder.drawing, builder.cell
        y0 = base + self.dy
        d.box(cell, "Activ", self.x, y0, self.x1, y0 + self.width)
        count = contact_count(self.length)
        span = count * CONTACT + (count - 1) * CONTACT_SPACE
        first = snap(self.x + (self.length - span) / 2)
        for k in range(count):
            builder.contact(first + k * (CONTACT + CONTACT_SPACE) + CONTACT / 2, y0 + self.width / 2)
        low, high = self.extent()
        d.box(cell, "Metal1", first - 0.05, base + low, first + span + 0.05, base + high)
        if self.kind == "p":
            d.box(cell, "pSD", self.x - 0.1, y0 - 0.1, self.x1 + 0.1, y0 + self.width + 0.1)


class Follower:
    """Follower and cascode in two mirrored halves, gates along x: x | follower | drain | cascode | vss.

    The follower (s) and cascode (level) gates run across both halves; their contacts sit in the Activ gap
    on the axis, where s arrives from above and level leaves downwards. The drain needs no pin: its two
    halves are joined by Metal1 through the gap, between the two gate contacts.
    Each diffusion has only three contacts, at the end away from s for x and vss and next to the gap for the
    drain, because Metal1 along a gate edge couples 27 aF/um to it and the devices carry nanoamperes.
    """

    HALF = 10.0
    GAP = 0.5
    CONTACTS = 3

    def __init__(self, axis, dy=0.0):
        self.axis = axis
        self.dy = dy
        self.x = snap(axis - self.GAP / 2 - self.HALF)
        self.bands = {"vss": (0.0, 0.34), "level": (0.34, 1.34), "drain": (1.34, 1.72), "s": (1.72, 2.72),
                      "x": (2.72, 3.06)}
        self.rows = {"vss": 0.15, "level": 0.84, "drain": 1.53, "s": 2.22, "x": 2.91}
        self.width = 3.06
        self.outer = 0.35

    @property
    def x1(self):
        return self.x + 2 * self.HALF + self.GAP

    def halves(self):
        return [(self.x, self.x + self.HALF), (self.x1 - self.HALF, self.x1)]

    def contacts(self, net):
        """Contact centres of net's diffusion, left half then right half."""
        pitch = CONTACT + CONTACT_SPACE
        first = CONTACT_ACTIV + CONTACT / 2
        left = [self.x + first + k * pitch for k in range(self.CONTACTS)]
        if net == "drain":
            left = [self.x + self.HALF - x + self.x for x in left]
        return [snap(x) for x in left] + [snap(2 * self.axis - x) for x in left]

    def activ(self):
        return (self.x, self.dy, self.x1, self.dy + self.width)

    def s_contact(self):
        return self.axis, self.dy + self.rows["s"]

    def pins(self):
        y_x = self.dy + self.rows["x"] - 0.1
        vss = self.contacts("vss")
        return [Pin("x", self.x - self.outer, "bottom", y_x), Pin("x", self.x1 + self.outer, "bottom", y_x),
                Pin("level", self.axis, "bottom", self.dy + self.rows["level"] - GATE_PAD / 2, GATE_PAD),
                Pin("vss", vss[1], "bottom", self.dy + self.rows["vss"] - 0.1),
                Pin("vss", vss[self.CONTACTS + 1], "bottom", self.dy + self.rows["vss"] - 0.1)]

    def extent(self):
        return self.dy + self.rows["vss"] - 0.1, self.dy + self.rows["x"] + 0.1

    def draw(self, builder, base):
        d, cell = builder.drawing, builder.cell
        y0 = base + self.dy
        for x0, x1 in self.halves():
            d.box(cell, "Activ", x0, y0, x1, y0 + self.width)
        for net in ("s", "level"):
            low, high = self.bands[net]
            d.box(cell, "GatPoly", self.x - ENDCAP, y0 + low, self.x1 + ENDCAP, y0 + high)
            builder.gate_contact(self.axis, y0 + self.rows[net])
        end = CONTACT / 2 + 0.05
        for net in ("x", "drain", "vss"):
            y = y0 + self.rows[net]
            xs = self.contacts(net)
            for x in xs:
                builder.contact(x, y)
            n = self.CONTACTS
            if net == "drain":
                d.box(cell, "Metal1", min(xs[:n]) - end, y - 0.1, max(xs[n:]) + end, y + 0.1)
                continue
            # x runs out to its stubs beyond the Activ ends
            outer = self.outer + WIRE1 / 2 if net == "x" else end - (xs[0] - self.x)
            d.box(cell, "Metal1", self.x - outer, y - 0.1, max(xs[:n]) + end, y + 0.1)
            d.box(cell, "Metal1", min(xs[n:]) - end, y - 0.1, self.x1 + outer, y + 0.1)
        builder.implant(self.x - PSD_SIDE, y0 - PSD_END, self.x1 + PSD_SIDE, y0 + self.width + PSD_END)


class Row:
    def __init__(self, name, elements, well=None):
        self.name = name
        self.elements = elements
        self.well = well
        self.base = None
        self.metal_low = min(e.extent()[0] for e in elements)
        self.metal_high = max(e.extent()[1] for e in elements)
        self.activ_low = min(e.activ()[1] for e in elements)
        self.activ_high = max(e.activ()[3] for e in elements)

    def pins(self):
        found = []
        for element in self.elements:
            for pin in element.pins():
                pin.row = self
                found.append(pin)
        return found


class Channel:
    def __init__(self, name, above, below):
        self.name = name
        self.above = above
        self.below = below
        self.pins = []
        self.spans = {}
        self.tracks = {}
        self.count = 0
        self.top = None

    def height(self):
        return 0.0 if self.count == 0 else 2 * TRACK_MARGIN + (self.count - 1) * TRACK_PITCH

    def track_y(self, key):
        return self.top - TRACK_MARGIN - self.tracks[key] * TRACK_PITCH


class Drop:
    """A vertical Metal3 wire at x that joins the tracks of its keys in every channel it crosses."""

    def __init__(self, net, x, keys=None, port=None):
        self.net = net
        self.x = snap(x)
        self.keys = set(keys or [net])
        self.port = port
        self.pad = None
        self.first = self.last = None
        self.channels = []


class Builder:
    def __init__(self, drawing, cell):
        self.drawing = drawing
        self.cell = cell
        self.implants = db.Region()

    def contact(self, x, y):
        self.drawing.box(self.cell, "Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    def gate_contact(self, x, y):
        self.contact(x, y)
        self.drawing.box(self.cell, "Metal1", x - GATE_PAD / 2, y - GATE_PAD / 2, x + GATE_PAD / 2, y + GATE_PAD / 2)

    def implant(self, x0, y0, x1, y1):
        self.implants.insert(db.DBox(x0, y0, x1, y1).to_itype(0.001))

    def via1(self, x, y):
        self.drawing.box(self.cell, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.drawing.box(self.cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def via2(self, x, y):
        self.drawing.box(self.cell, "Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


# Channel routing

def assign_tracks(channel, drops, extra=None):
    """One track per key, by left edge; a key whose stubs come from above goes above the keys it would cross."""
    spans = {}
    for pin in channel.pins:
        spans.setdefault(pin.key, []).append(pin.x)
    for drop in drops:
        if channel in drop.channels:
            for key in drop.keys & set(spans):
                spans[key].append(drop.x)
            if drop.pad == channel.name:
                spans.setdefault(LOCAL_PADS[drop.net], []).append(drop.x)
    for key, (low, high) in (extra or {}).items():
        if key in spans:
            spans[key] += [low, high]
    for key, xs in spans.items():
        low, high = min(xs) - 0.145, max(xs) + 0.145
        if high - low < TRACK_MIN:
            low, high = (low + high - TRACK_MIN) / 2, (low + high + TRACK_MIN) / 2
        spans[key] = (snap(low), snap(high))
    above = {key: set() for key in spans}
    for upper in [pin for pin in channel.pins if pin.side == "bottom"]:
        for lower in [pin for pin in channel.pins if pin.side == "top"]:
            if upper.key != lower.key and abs(upper.x - lower.x) < (upper.width + lower.width) / 2 + 0.25:
                above[lower.key].add(upper.key)
    remaining = sorted(spans, key=lambda k: (spans[k][0], k))
    placed = {}
    track = 0
    while remaining:
        ready = [k for k in remaining if all(a in placed for a in above[k])]
        last = None
        taken = []
        for key in ready:
            if last is None or spans[key][0] >= last + TRACK_GAP:
                taken.append(key)
                last = spans[key][1]
        if not taken:
            raise RuntimeError(f"{channel.name}: crossing stubs leave no order for {remaining}")
        for key in taken:
            placed[key] = track
            remaining.remove(key)
        track += 1
    channel.spans = spans
    channel.tracks = placed
    channel.count = track


def place_drops(drops, forbidden):
    """Move each drop to the nearest free column; port drops first, as their pads need the widest pitch."""
    placed = []
    for drop in sorted(drops, key=lambda drop: (drop.port is None, drop.first - drop.last)):
        for step in range(400):
            candidate = snap(drop.x + (step + 1) // 2 * 0.3 * (1 if step % 2 else -1))
            clash = candidate < 0.5
            for other in placed:
                if other.first <= drop.last and drop.first <= other.last:
                    pitch = PAD_PITCH if drop.port == "bottom" and other.port == "bottom" else DROP_PITCH
                    if drop.pad or other.pad:
                        pitch = max(pitch, (PAD + WIRE3) / 2 + 0.3)
                    clash = clash or abs(other.x - candidate) < pitch
            for low, high, first, last in forbidden:
                clash = clash or (low < candidate < high and first <= drop.last and drop.first <= last)
            if not clash:
                break
        drop.x = candidate
        placed.append(drop)


def build_rows(axis):
    """Every device of the cell, in rows from the top; returns the rows and the hand-wired devices."""
    def mirror(x):
        return snap(2 * axis - x)

    def keyed(items, side):
        """The same items with g and w routed as the left or right half until a lower channel joins them."""
        keys = {"g": "g@" + side, "w": "w@" + side}
        out = []
        for item in items:
            if item[0] == "c":
                out.append(("c", keys.get(item[1], item[1]), item[2]))
            elif item[0] == "g":
                out.append(("g", item[1], keys.get(item[2], item[2]), item[3]))
            else:
                out.append(item)
        return out

    # Well X: XMd1-5 as ten 5 um fingers and XMw as two 5 um halves beside XMf/XMc; LVS merges them
    diode_items = [("c", "g", "top"), ("g", 1, "g", "top"), ("c", "x", "bottom"), ("g", 1, "g", "top"),
                   ("c", "g", "top"), ("g", 1, "g", "top"), ("c", "x", "bottom"), ("g", 1, "g", "top"),
                   ("c", "g", "top"), ("g", 1, "g", "top"), ("c", "x", "bottom")]
    driver_items = [("c", "w", "top"), ("g", 1.5, "w", "top"), ("c", "x", "bottom")]
    follower = Follower(axis, dy=5.0 - 3.06)
    diode_right = Strip("p", 5, keyed(diode_items, "R"), x=follower.x1 + 0.8)
    diode_left = Strip("p", 5, keyed(diode_items[::-1], "L"), x=mirror(diode_right.x1))
    driver_right = Strip("p", 5, keyed(driver_items, "R"), x=diode_right.x1 + 0.8)
    driver_left = Strip("p", 5, keyed(driver_items[::-1], "L"), x=mirror(driver_right.x1))
    # XMl on the axis under the follower: its gate contact lies under the cascode gate's stub
    level = Strip("p", 0.3, [("c", "x", "bottom"), ("g", 10, "level", "bottom"), ("c", "level", "bottom")],
                  x=axis - 5.34, dy=1.34)
    x_tie_left = Tap("n", "x", axis - 9.0, 3.0, dy=0.3, pins=[("x", axis - 7.5, "bottom")])
    x_tie_right = Tap("n", "x", axis + 6.0, 3.0, dy=0.3, pins=[("x", axis + 7.5, "bottom")])
    well_x = [diode_left, driver_left, follower, level, diode_right, driver_right, x_tie_left, x_tie_right]

    # Well W: XMa1 XMa2 | s | XMb2 XMb1 in one strip, XMsw above it; gate bars contacted over the diode halves
    pair_items = [("c", "a", None), ("g", 10, "g", None), ("u",), ("g", 10, "g", None), ("c", "s", None),
                  ("g", 10, "g", None), ("u",), ("g", 10, "g", None), ("c", "b", None)]
    start = snap(axis - Strip("p", 0.3, pair_items).contact_x(1))
    g_left = diode_left.contact_x(3)
    w_left = snap((driver_left.gates[0][1] + driver_left.gates[0][2]) / 2)
    pair = Strip("p", 0.3, pair_items, x=start,
                 bars=[("bottom", 0, 1, "g@L", [g_left]), ("bottom", 2, 3, "g@R", [mirror(g_left)])])
    switch_items = [("c", "a", None), ("g", 0.4, "settle_gate", "top"), ("c", "b", None)]
    switch = Strip("p", 0.3, switch_items, x=axis - Strip("p", 0.3, switch_items).length / 2, dy=1.5)
    w_tie_left = Tap("n", "w", w_left - 1.0, 2.0, dy=1.45, pins=[("w@L", w_left, "bottom")])
    w_tie_right = Tap("n", "w", mirror(w_left) - 1.0, 2.0, dy=1.45, pins=[("w@R", mirror(w_left), "bottom")])
    rows = [Row("pair", [pair, switch, w_tie_left, w_tie_right], well="w"),
            Row("follower", well_x, well="x")]

    # NMOS sinks, every long gate on mirror: XMv0-3; XMv6-9, XMj0; XMv4-5, XMj2, XMv12 and XMg0;
    # XMv10-11, XMj1, XMk0, XMg1 and XMh; XMn, XMg3, XMk2, XMg2, XMk1, XMin0-2, XMns and XMgs
    m = "mirror"
    ten = ("g", 10, m, "bottom")
    left = 1.0
    tie_fixed = Tap("p", "vss", left, 0.6, dy=0.3, pins=[("vss", left + 0.3, "top")])
    well_fixed = Strip("n", 1, [("c", "w", "top"), ten, ("u",), ten, ("u",), ten, ("u",), ten, ("c", "vss", "top")],
                       x=left + 1.6)
    well_code = Strip("n", 1, [("c", "w", "top"), ten, ("u",), ten, ("u",), ten, ("u",), ten, ("u",),
                               ("g", 0.45, "inverse0", "bottom"), ("c", "vss", "top")], x=left)
    tie_code = Tap("p", "vss", well_code.x1 + 1.0, 0.6, dy=0.3, pins=[("vss", well_code.x1 + 1.3, "top")])
    well_pair = Strip("n", 1, [("c", "w", "top"), ten, ("u",), ten, ("c", "vss", "top"),
                               ("g", 0.45, "inverse2", "bottom"), ("u",), ten, ("c", "w", "top")], x=left)
    gate_fixed = Strip("n", 1, [("c", "g", "top"), ten, ("c", "vss", "top")], x=well_pair.x1 + STRIP_GAP)
    well_step = Strip("n", 1, [("c", "w", "top"), ten, ("u",), ten, ("u",), ("g", 0.45, "inverse1", "bottom"),
                               ("c", "vss", "top"), ("g", 0.45, "c0", "bottom"), ("u",), ten, ("c", "g", "top")],
                      x=left)
    level_sink = Strip("n", 1, [("c", "level", "top"), ten, ("c", "vss", "top")], x=well_step.x1 + STRIP_GAP)
    sinks = []
    position = left
    for width, items in [
            (4, [("c", m, "top"), ten, ("c", "vss", "top")]),
            (4, [("c", "g", "top"), ten, ("c", "gate_sink2", "top")]),
            (1, [("c", "gate_sink2", "top"), ("g", 0.45, "c2", "bottom"), ("c", "vss", "top")]),
            (None, None),
            (2, [("c", "g", "top"), ten, ("c", "gate_sink1", "top")]),
            (1, [("c", "gate_sink1", "top"), ("g", 0.45, "c1", "bottom"), ("c", "vss", "top")]),
            (0.3, [("c", "inverse0", "top"), ("g", 0.45, "c0", "bottom"), ("c", "vss", "top"),
                   ("g", 0.45, "c1", "bottom"), ("c", "inverse1", "top")]),
            (0.3, [("c", "inverse2", "top"), ("g", 0.45, "c2", "bottom"), ("c", "vss", "top"),
                   ("g", 0.45, "settle", "bottom"), ("c", "settle_gate", "top")]),
            (1, [("c", "g", "top"), ("g", 0.45, "settle", "bottom"), ("c", "vss", "top")])]:
        if width is None:
            # Substrate tie in the middle of the row, within 20 um of every sink (LU.b)
            element = Tap("p", "vss", position + 0.3, 0.6, dy=0.3, pins=[("vss", position + 0.6, "top")])
            position = element.x1 + 0.8
        else:
            element = Strip("n", width, items, x=position)
            position = element.x1 + STRIP_GAP
        sinks.append(element)
    # Every other row turns its gates up, so that two rows of gates share one channel
    for element in (well_code, tie_code, well_step, level_sink):
        element.flip()
    rows += [Row("well_fixed", [tie_fixed, well_fixed]),
             Row("well_code", [well_code, tie_code]),
             Row("well_pair", [well_pair, gate_fixed]),
             Row("well_step", [well_step, level_sink]),
             Row("gate_sinks", sinks)]

    # Well vdd: XMs1-4; XMs5, XMr5, XMip0-1, XMip2 and XMis; XMr1-4
    vb = ("g", 10, "vbp", "bottom")
    source_stack = Strip("p", 3, [("c", "vdd", "bottom"), vb, ("u",), vb, ("u",), vb, ("u",), vb,
                                  ("c", "source4", "bottom")], x=left)
    vdd_tie_top = Tap("n", "vdd", source_stack.x1 + 1.0, 1.0, dy=1.0, pins=[("vdd", source_stack.x1 + 1.5, "bottom")])
    vdd_tie_left = Tap("n", "vdd", left, 1.0, dy=1.0, pins=[("vdd", left + 0.5, "bottom")])
    source_last = Strip("p", 3, [("c", "source4", "top"), vb, ("c", "x", "top")], x=left + 2.0)
    reference_last = Strip("p", 1, [("c", "reference4", "bottom"), vb, ("c", m, "top")], x=source_last.x1 + 0.8)
    inverter_code = Strip("p", 0.3, [("c", "inverse0", "top"), ("g", 0.4, "c0", "bottom"), ("c", "vdd", "bottom"),
                                     ("g", 0.4, "c1", "bottom"), ("c", "inverse1", "top")],
                          x=reference_last.x1 + 0.8)
    inverter_settle = Strip("p", 0.3, [("c", "inverse2", "top"), ("g", 0.4, "c2", "bottom"), ("c", "vdd", "bottom"),
                                       ("g", 0.4, "settle", "bottom"), ("c", "settle_gate", "top")],
                            x=inverter_code.x1 + 0.8)
    vdd_tie_right = Tap("n", "vdd", inverter_settle.x1 + 1.2, 3.0, dy=1.0,
                        pins=[("vdd", inverter_settle.x1 + 2.7, "bottom")])
    reference_stack = Strip("p", 1, [("c", "vdd", "bottom"), vb, ("u",), vb, ("u",), vb, ("u",), vb,
                                     ("c", "reference4", "top")], x=left)
    vdd_tie_bottom = Tap("n", "vdd", reference_stack.x1 + 1.0, 1.0, dy=0.3,
                         pins=[("vdd", reference_stack.x1 + 1.5, "bottom")])
    rows += [Row("sources", [source_stack, vdd_tie_top], well="vdd"),
             Row("last", [vdd_tie_left, source_last, reference_last, inverter_code, inverter_settle, vdd_tie_right],
                 well="vdd"),
             Row("reference", [reference_stack, vdd_tie_bottom], well="vdd")]
    return rows, pair, switch, follower


def route(builder, rows, axis):
    """Channels, drops and tracks, then row positions from the top; draws devices, tracks and stubs."""
    d, cell = builder.drawing, builder.cell
    channels = [Channel("above_" + rows[0].name, None, rows[0])]
    channels += [Channel(upper.name + "_" + lower.name, upper, lower) for upper, lower in zip(rows, rows[1:])]
    channels.append(Channel("below_" + rows[-1].name, rows[-1], None))
    for number, row in enumerate(rows):
        for pin in row.pins():
            channels[number + (pin.side == "bottom")].pins.append(pin)

    # Drops for nets in several channels, for ports and for local pads
    where = {}
    for number, channel in enumerate(channels):
        for pin in channel.pins:
            where.setdefault(pin.net, {}).setdefault(pin.key, []).append((number, pin.x))
    drops = []
    settle_x = snap(max(e.x1 for row in rows for e in row.elements) + 0.8)
    for net, keys in sorted(where.items()):
        halves = [key for key in keys if "@" in key]
        for group in [[key, net] for key in halves] if halves else [[net]]:
            places = [place for key in group for place in keys.get(key, [])]
            numbers = sorted({number for number, x in places})
            port = "bottom" if net in PORTS_BOTTOM else None
            if len(numbers) < 2 and port is None and net not in LOCAL_PADS:
                continue
            own = [x for number, x in places if number == numbers[0]]
            drop = Drop(net, sum(own) / len(own), keys=group, port=port)
            drop.first, drop.last = numbers[0], numbers[-1]
            if group[0].endswith("@R"):
                # The right half only has to reach the first channel that the whole net shares
                drop.last = min(number for number, x in keys[net])
            if port == "bottom":
                drop.last = len(channels)
            if LOCAL_PADS.get(net) in group:
                drop.pad = channels[numbers[0]].name
            if net == "settle_gate":
                drop.x = settle_x
            drops.append(drop)
    spare = Drop("vbn", axis - 2.0, port="bottom")
    spare.first = spare.last = len(channels)
    drops.append(spare)
    # No drop near the axis in the channels next to s
    place_drops(drops, [(axis - 4.0, axis + 4.0, 0, 2)])
    for drop in drops:
        drop.channels = channels[drop.first:drop.last + 1]

    # The settle gate track spans both halves, so that a and b see it alike
    extra = {0: {"settle_gate": (2 * axis - settle_x, settle_x)}}
    for number, channel in enumerate(channels):
        assign_tracks(channel, drops, extra.get(number))

    # Row positions, top down; wells of different nets keep 1.8 um apart, NMOS 0.62 um from a well
    rows[0].base = 0.0
    channels[0].top = rows[0].metal_high + channels[0].height()
    for number, (upper, lower) in enumerate(zip(rows, rows[1:]), start=1):
        channel = channels[number]
        distance = lower.metal_high - upper.metal_low + channel.height()
        if upper.well != lower.well:
            space = WELL_SPACE if upper.well and lower.well else 0.0
            distance = max(distance, lower.activ_high - upper.activ_low + 2 * WELL_ENCLOSURE + space)
        lower.base = snap(upper.base - distance)
        room = (upper.base + upper.metal_low) - (lower.base + lower.metal_high) - channel.height()
        channel.top = upper.base + upper.metal_low - snap(room / 2)
    channels[-1].top = rows[-1].base + rows[-1].metal_low

    for row in rows:
        for element in row.elements:
            element.draw(builder, row.base)
    for channel in channels:
        for key, (low, high) in channel.spans.items():
            y = channel.track_y(key)
            d.box(cell, "Metal2", low, y - WIRE2 / 2, high, y + WIRE2 / 2)
        for pin in channel.pins:
            y = channel.track_y(pin.key)
            end = pin.row.base + pin.end
            d.box(cell, "Metal1", pin.x - WIRE1 / 2, min(y, end), pin.x + WIRE1 / 2, max(y, end))
            builder.via1(pin.x, y)
    return channels, drops


def draw(drawing):
    """Draw pemlin_pr and return its cell."""
    cell = drawing.cell(CELL)
    builder = Builder(drawing, cell)
    d = drawing
    axis = 23.5
    rows, pair, switch, follower = build_rows(axis)
    channels, drops = route(builder, rows, axis)
    top = rows[0].base

    # s: one Metal1 wire from the pair to the follower gates, and a small pad over the pair
    s_low = rows[1].base + follower.s_contact()[1] + GATE_PAD / 2
    d.box(cell, "Metal1", axis - WIRE1 / 2, s_low, axis + WIRE1 / 2, top + pair.column[0])
    y_pad = top + pair.width / 2
    builder.via1(axis, y_pad)
    d.box(cell, "Metal2", axis - 0.2, y_pad - 0.2, axis + 0.2, y_pad + 0.2)
    builder.via2(axis, y_pad)
    d.box(cell, "Metal3", axis - S_PAD / 2, y_pad - S_PAD / 2, axis + S_PAD / 2, y_pad + S_PAD / 2)
    d.label(cell, "Metal3", "s", axis, y_pad)

    # a and b: one Metal2 run each from the pair's end to the settle switch, under the switch
    y_run = top + 0.95
    ends = {"a": (pair.contact_x(0), switch.contact_x(0)), "b": (pair.contact_x(2), switch.contact_x(1))}
    for net, (x_pair, x_switch) in ends.items():
        d.box(cell, "Metal1", x_pair - WIRE1 / 2, top + pair.column[1] - 0.1, x_pair + WIRE1 / 2, y_run)
        switch_low = top + switch.dy + switch.column[0] + 0.1
        d.box(cell, "Metal1", x_switch - WIRE1 / 2, y_run, x_switch + WIRE1 / 2, switch_low)
        builder.via1(x_pair, y_run)
        builder.via1(x_switch, y_run)
        d.box(cell, "Metal2", min(x_pair, x_switch) - 0.145, y_run - WIRE2 / 2, max(x_pair, x_switch) + 0.145,
              y_run + WIRE2 / 2)
        builder.via2(x_pair, y_run)

    # Wells, implant and thick oxide
    wells = {}
    for row in rows:
        for element in row.elements if row.well else []:
            x0, y0, x1, y1 = element.activ()
            box = db.DBox(x0, y0 + row.base, x1, y1 + row.base)
            wells[row.well] = wells.get(row.well, box) + box
    for net, box in wells.items():
        box = box.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
        d.box(cell, "NWell", box.left, box.bottom, box.right, box.top)
    # pSD gaps under 0.4 um are filled, so neighbouring PMOS share one implant
    cell.shapes(d.layer("pSD")).insert(builder.implants.sized(200).sized(-200))
    oxide = db.DBox()
    for layer in ("Activ", "GatPoly"):
        oxide += cell.dbbox_per_layer(d.layer(layer))
    oxide = oxide.enlarged(0.5, 0.5)
    d.box(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # Drops and pads; edge pads lie beyond every track
    tracks = [c.track_y(k) for c in channels for k in c.tracks] + [y_run]
    everything = cell.dbbox()
    bottom = min(everything.bottom, min(tracks) - 0.5 - PAD)
    ceiling = max(everything.top, max(tracks) + 0.5 + PAD)
    for net, (x_pair, x_switch) in ends.items():
        d.box(cell, "Metal3", x_pair - WIRE3 / 2, y_run - 0.145, x_pair + WIRE3 / 2, ceiling - PAD / 2)
        d.box(cell, "Metal3", x_pair - PAD / 2, ceiling - PAD, x_pair + PAD / 2, ceiling)
        d.label(cell, "Metal3", net, x_pair, ceiling - PAD / 2)
    for drop in drops:
        ys = []
        for channel in drop.channels:
            for key in drop.keys & set(channel.tracks):
                ys.append(channel.track_y(key))
                builder.via2(drop.x, ys[-1])
        if drop.port == "bottom":
            ys.append(bottom + PAD / 2)
            d.box(cell, "Metal3", drop.x - PAD / 2, bottom, drop.x + PAD / 2, bottom + PAD)
            d.label(cell, "Metal3", drop.net, drop.x, bottom + PAD / 2)
        if drop.pad:
            channel = [c for c in channels if c.name == drop.pad][0]
            y = channel.track_y(LOCAL_PADS[drop.net])
            d.box(cell, "Metal3", drop.x - PAD / 2, y - PAD / 2, drop.x + PAD / 2, y + PAD / 2)
            d.label(cell, "Metal3", drop.net, drop.x, y)
        if "w@R" in drop.keys:
            # Unlabelled twin of the w pad, so that a and b see the same Metal3 under the pair
            y = drop.channels[0].track_y("w@R")
            d.box(cell, "Metal3", drop.x - PAD / 2, y - PAD / 2, drop.x + PAD / 2, y + PAD / 2)
        if ys:
            d.box(cell, "Metal3", drop.x - WIRE3 / 2, min(ys) - 0.145, drop.x + WIRE3 / 2, max(ys) + 0.145)

    # Origin at the lower left corner
    box = cell.dbbox()
    cell.transform(db.DTrans(-box.left, -box.bottom))
    return cell
