"""pemlin_channel: the top cell, which places the leaf cells and wires them.

The cells sit in three rows: the capacitor array on top, the two
pseudo-resistors either side of the OTA in the middle, the CMFB and the bias
at the bottom. Every leaf brings its ports to Metal3 pads on its top or bottom
edge. Each pad drops a Metal3 stub into the routing channel next to that edge,
each net runs along its own Metal4 track in the channel, and a net that spans
channels climbs a Metal3 riser in a side margin. The pseudo-resistors are
mirrored about the channel's axis, with a (the OTA input) towards the OTA.
"""

import klayout.db as db

from common import labels

CELL = "pemlin_channel"

WIRE = 0.4          # Metal3 and Metal4 width
PITCH = 1.2         # track and riser pitch
CLEAR = 1.0         # least distance between stubs of two nets
MARGIN = 3.0        # from a cell edge to the first track or riser
ROW_GAP = 2.0       # between cells of one row

# channel pins and the inner nets that benches hold or probe
PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "c2", "c1", "c0", "settle", "vdd", "vss"]
PROBED = ["xp", "xn", "cmc"]

# leaf port to channel net, per instance
CONNECTIONS = {
    "bias": {"ibias": "ibias", "vbpc": "vbpc", "vbnc": "vbnc", "vbn": "vbn", "vdd": "vdd", "vss": "vss"},
    "ota": {"inp": "xp", "inn": "xn", "outp": "outp", "outn": "outn", "cmc": "cmc", "vbp": "ibias",
            "vbpc": "vbpc", "vbnc": "vbnc", "vbn": "vbn", "vdd": "vdd", "vss": "vss"},
    "cmfb": {"outp": "outp", "outn": "outn", "millerp": "outp", "millern": "outn", "vcm": "vcm", "cmc": "cmc",
             "vbp": "ibias", "vbn": "vbn", "vdd": "vdd", "vss": "vss"},
    "caps": {"inp": "inp", "inn": "inn", "xp": "xp", "xn": "xn", "outp": "outp", "outn": "outn", "vss": "vss"},
    "prp": {"a": "xp", "b": "outn", "s": "sp", "w": "wp", "x": "xpbias", "vdd": "vdd", "vss": "vss",
            "vbp": "ibias", "vbn": "vbn", "c2": "c2", "c1": "c1", "c0": "c0", "settle": "settle"},
    "prn": {"a": "xn", "b": "outp", "s": "sn", "w": "wn", "x": "xnbias", "vdd": "vdd", "vss": "vss",
            "vbp": "ibias", "vbn": "vbn", "c2": "c2", "c1": "c1", "c0": "c0", "settle": "settle"},
}

# pads that are labelled in the top cell but wired to nothing else
LOCAL = {"s", "w", "x"}

# inner nets that a leaf labels for the benches; they are no pads
INNER = {"g", "replica_drain", "return"}

# side of the riser for nets that span channels; the rest go right
LEFT_RISERS = {"outn", "vss", "vcm", "ibias", "c2", "c1", "c0", "settle"}


class Placed:
    """One leaf instance: its name, transform and pads in top-cell um."""

    def __init__(self, drawing, name, leaf, x, y, rotation=0, mirror=False):
        self.name = name
        self.leaf = leaf
        self.transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.box = leaf.dbbox().transformed(self.transform)
        self.pads = []
        for port, places in labels(drawing, leaf).items():
            if port in INNER:
                continue
            for metal, px, py in places:
                point = self.transform * db.DPoint(px, py)
                self.pads.append((port, metal, point.x, point.y))

    def insert(self, top):
        top.insert(db.DCellInstArray(self.leaf.cell_index(), self.transform))

    def facing(self, y):
        """Whether a pad at y faces up (top edge) or down (bottom edge)."""
        return "up" if abs(y - self.box.top) < abs(y - self.box.bottom) else "down"


class CrossingError(RuntimeError):
    """Stubs of a channel that no track order can keep apart."""


class Channel:
    """A horizontal routing channel between two rows."""

    def __init__(self, name, bottom, top):
        self.name = name
        self.bottom = bottom
        self.top = top

    def __repr__(self):
        return f"Channel({self.name}, {self.bottom:.2f}..{self.top:.2f})"


def order_tracks(channel, pins):
    """Track y per net, so that no stub from above crosses a stub from below of another net.

    pins: [(net, x, y, side)] where side 'up' means the pad faces up into the
    channel from below (its stub rises), 'down' that it hangs from above.
    """
    nets = sorted({net for net, *_ in pins})
    above = {net: set() for net in nets}
    for net, x, _, side in pins:
        if side != "down":
            continue
        for other, other_x, _, other_side in pins:
            if other != net and other_side == "up" and abs(other_x - x) < CLEAR:
                above[net].add(other)

    # topological order, highest track first
    ordered, placed = [], set()
    while len(ordered) < len(nets):
        ready = [net for net in nets if net not in placed
                 and not any(net in above[other] and other not in placed for other in nets)]
        if not ready:
            raise CrossingError(f"{channel.name}: stubs of {sorted(set(nets) - placed)} cross in a cycle")
        for net in ready:
            ordered.append(net)
            placed.add(net)
    count = len(ordered)
    needed = (count + 1) * PITCH
    if channel.top - channel.bottom < needed:
        raise RuntimeError(f"{channel.name} holds {count} tracks and needs {needed:.1f} um, "
                           f"not {channel.top - channel.bottom:.1f}")
    return {net: channel.top - PITCH * (k + 1) for k, net in enumerate(ordered)}


class Router:
    def __init__(self, drawing, cell):
        self.d = drawing
        self.cell = cell
        self.shapes = []

    def box(self, net, layer, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.d.layer(layer)).insert(box)
        self.shapes.append((net, layer, box))

    def vertical(self, net, x, y0, y1):
        self.box(net, "Metal3", x - WIRE / 2, y0, x + WIRE / 2, y1)

    def horizontal(self, net, y, x0, x1):
        self.box(net, "Metal4", x0 - WIRE / 2, y - WIRE / 2, x1 + WIRE / 2, y + WIRE / 2)

    def junction(self, net, x, y):
        self.d.via(self.cell, "Metal3", "Metal4", x, y)
        self.box(net, "Metal3", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        self.box(net, "Metal4", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)

    def check(self):
        """Raise on two nets' wires closer than their rule on one layer."""
        spacing = 0.25
        by_layer = {}
        for net, layer, box in self.shapes:
            by_layer.setdefault(layer, []).append((net, box))
        for layer, items in by_layer.items():
            for i, (net, box) in enumerate(items):
                grown = box.enlarged(spacing, spacing)
                for other, other_box in items[i + 1:]:
                    if other != net and grown.overlaps(other_box):
                        raise RuntimeError(f"{layer}: {net} at {box} is too close to {other} at {other_box}")


def draw(drawing, leaves):
    """Place and wire the channel; the bottom row slides until the channel stubs allow an order."""
    top = drawing.cell(CELL)
    failures = []
    for step in range(41):
        offset = (step + 1) // 2 * 0.5 * (1 if step % 2 else -1)
        try:
            placed, channels, pins, local, risers, tracks = plan(drawing, leaves, offset)
        except CrossingError as error:
            failures.append(str(error))
            continue
        wire(drawing, top, placed, channels, pins, local, risers, tracks)
        return top
    raise RuntimeError("no bottom-row offset up to 10 um routes the channel: " + "; ".join(failures[-3:]))


def plan(drawing, leaves, offset):
    """Placements, channels, pins, risers and track order, or CrossingError."""
    ota_box = leaves["pemlin_ota"].dbbox()
    pr_box = leaves["pemlin_pr"].dbbox()
    caps_box = leaves["pemlin_caps"].dbbox()
    cmfb_box = leaves["pemlin_cmfb"].dbbox()
    bias_box = leaves["pemlin_bias"].dbbox()

    # channel heights, generous; order_tracks checks them
    lower_height = 30 * PITCH
    bottom_height = 12 * PITCH
    upper_height = 8 * PITCH
    cap_top_height = 10 * PITCH

    # bottom row: CMFB, then the bias turned so its signal pads face up
    bottom_row = bottom_height
    row_c_height = max(cmfb_box.height(), bias_box.height())
    middle_bottom = bottom_row + row_c_height + lower_height
    middle_top = middle_bottom + ota_box.height()
    caps_bottom = middle_top + upper_height
    caps_top = caps_bottom + caps_box.height()

    # middle row about the axis
    axis = 0.0
    ota_x = axis - ota_box.width() / 2
    pr_gap = 4.0
    prn_x = axis + ota_box.width() / 2 + pr_gap
    prp_right = axis - ota_box.width() / 2 - pr_gap
    pr_y = middle_top - pr_box.height()

    placed = {
        "ota": Placed(drawing, "ota", leaves["pemlin_ota"], ota_x - ota_box.left, middle_bottom - ota_box.bottom),
        "prp": Placed(drawing, "prp", leaves["pemlin_pr"], prp_right + pr_box.left, pr_y - pr_box.bottom,
                      rotation=180, mirror=True),
        "prn": Placed(drawing, "prn", leaves["pemlin_pr"], prn_x - pr_box.left, pr_y - pr_box.bottom),
        "caps": Placed(drawing, "caps", leaves["pemlin_caps"], axis - caps_box.center().x,
                       caps_bottom - caps_box.bottom),
    }
    row_left = prp_right - pr_box.width() + offset
    row_c_top = bottom_row + row_c_height
    placed["cmfb"] = Placed(drawing, "cmfb", leaves["pemlin_cmfb"], row_left - cmfb_box.left,
                            row_c_top - cmfb_box.top)
    bias_x = row_left + cmfb_box.width() + ROW_GAP
    placed["bias"] = Placed(drawing, "bias", leaves["pemlin_bias"], bias_x + bias_box.right,
                            row_c_top + bias_box.bottom, rotation=180)

    channels = {
        "bottom": Channel("bottom", 0.0, bottom_row),
        "lower": Channel("lower", bottom_row + row_c_height, middle_bottom),
        "upper": Channel("upper", middle_top, caps_bottom),
        "top": Channel("top", caps_top, caps_top + cap_top_height),
    }

    def channel_of(y, side):
        """The nearest channel above a pad that faces up, or below one that faces down."""
        if side == "up":
            candidates = [channel for channel in channels.values() if channel.bottom >= y - 2.0]
            key = lambda channel: channel.bottom  # noqa: E731
        else:
            candidates = [channel for channel in channels.values() if channel.top <= y + 2.0]
            key = lambda channel: -channel.top  # noqa: E731
        if not candidates:
            raise RuntimeError(f"no channel {side} from a pad at y = {y:.2f}")
        return min(candidates, key=key)

    # pins of every net, by channel
    pins = {}
    local = []
    for name, instance in placed.items():
        mapping = CONNECTIONS[name]
        for port, metal, x, y in instance.pads:
            if port not in mapping:
                raise RuntimeError(f"{name} has a pad {port} that the channel does not connect")
            net = mapping[port]
            if port in LOCAL:
                local.append((net, metal, x, y))
                continue
            side = instance.facing(y)
            channel = channel_of(y, side)
            pins.setdefault(channel.name, []).append((net, x, y, side))

    # nets in more than one channel, or channel pins, get a riser
    spans = {}
    for channel_name, items in pins.items():
        for net, *_ in items:
            spans.setdefault(net, set()).add(channel_name)
    left_edge = min(instance.box.left for instance in placed.values()) - MARGIN
    right_edge = max(instance.box.right for instance in placed.values()) + MARGIN
    risers = {}
    left_count = right_count = 0
    for net in sorted(spans):
        if len(spans[net]) < 2:
            continue
        if net in LEFT_RISERS:
            risers[net] = left_edge - PITCH * left_count
            left_count += 1
        else:
            risers[net] = right_edge + PITCH * right_count
            right_count += 1

    tracks = {name: order_tracks(channels[name], items) for name, items in pins.items()}
    return placed, channels, pins, local, risers, tracks


def wire(drawing, top, placed, channels, pins, local, risers, all_tracks):
    router = Router(drawing, top)
    for instance in placed.values():
        instance.insert(top)

    # tracks, stubs and junctions
    track_ys = {}
    for channel_name, items in pins.items():
        tracks = all_tracks[channel_name]
        for net, y in tracks.items():
            xs = [x for other, x, _, _ in items if other == net]
            if net in risers:
                xs.append(risers[net])
            router.horizontal(net, y, min(xs), max(xs))
            track_ys.setdefault(net, []).append(y)
            if net in risers:
                router.junction(net, risers[net], y)
        for net, x, y, _ in items:
            router.vertical(net, x, y, tracks[net])
            router.junction(net, x, tracks[net])

    for net, x in risers.items():
        ys = track_ys[net]
        router.vertical(net, x, min(ys), max(ys))

    router.check()

    # labels: channel pins and probed nets on their first track, local pads where they lie
    for net in PORTS + PROBED:
        if net not in track_ys:
            raise RuntimeError(f"net {net} has no track to carry its label")
        y = track_ys[net][0]
        xs = [x for items in pins.values() for other, x, _, _ in items if other == net]
        drawing.label(top, "Metal4", net, xs[0], y)
    for net, metal, x, y in local:
        drawing.box(top, metal, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        drawing.label(top, metal, net, x, y)
    return top
