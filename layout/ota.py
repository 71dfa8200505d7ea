"""pemlin_ota: fully differential folded-cascode OTA with a PMOS input pair.

The cell is mirrored about its vertical axis: the P half (foldp, topp, outp)
lies left of the axis and the N half right of it.  From the bottom up:
NMOS sinks in a 2 x 4 checkerboard, common-mode sinks in a 2 x 2 checkerboard
with the NMOS cascodes, the vdd well (PMOS sources, cascodes, tail), and the
input pair in its own well on tail with two gate lanes at the top edge.  inp
and inn swap lanes on the axis: their lanes and pads are mirror images of each
other, and the gate stems of one half are those of the other with A and B
exchanged, so that both inputs see the same capacitance to tail, vss and the
fold nodes.
"""

CELL = "pemlin_ota"

WIDTH = 112.0
HEIGHT = 98.2
AXIS = WIDTH / 2

# finger pitch beyond the channel length, and strip offset, of the kit MOS PCells
GAP = 0.38
EDGE = 0.15

PAD = 1.0
RISER = 0.3
BUS = 0.4
TRACK = 0.3
BAR = 0.4


class Mos:
    """One kit MOS PCell whose source/drain strips are left unconnected, placed by its Activ corner."""

    def __init__(self, drawing, cell, kind, w, l, ng, x0, y0):
        self.l = l
        self.ng = ng
        self.x0 = x0
        self.y0 = y0
        pcell = drawing.device(kind, w="%gu" % w, l="%gu" % l, ng=ng)
        drawing.place(cell, pcell, x0, y0)
        active = drawing.bbox(pcell, "Activ")
        self.width = active.width()
        self.y1 = y0 + active.height()

    def strip(self, index):
        return self.x0 + EDGE + index * (self.l + GAP)

    def gate(self, index):
        start = self.x0 + 0.34 + index * (self.l + GAP)
        return start, start + self.l

    @property
    def x1(self):
        return self.x0 + self.width


def mirror(x, side):
    """x given for the left half, reflected to the right half when side is +1."""
    return x if side < 0 else 2 * AXIS - x


def mos_at(drawing, cell, kind, w, l, ng, left, side, y0):
    """A device whose Activ spans left..left+width on the left half, or the mirror of that span."""
    pcell = drawing.device(kind, w="%gu" % w, l="%gu" % l, ng=ng)
    width = drawing.bbox(pcell, "Activ").width()
    x0 = left if side < 0 else 2 * AXIS - left - width
    return Mos(drawing, cell, kind, w, l, ng, x0, y0)


def strips(device, indices, side):
    """Strip indices given for the left-half device, mapped onto its mirror image."""
    return [i if side < 0 else device.ng - i for i in indices]


class Router:
    """Shapes of one cell: buses, bars, risers and gate contacts."""

    def __init__(self, drawing, cell, height):
        self.d = drawing
        self.cell = cell
        self.height = height

    def box(self, layer, x0, y0, x1, y1):
        self.d.box(self.cell, layer, x0, y0, x1, y1)

    def hline(self, layer, x0, x1, y, width):
        self.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        self.d.via(self.cell, bottom, top, x, y, columns, rows)

    def strap(self, device, indices, y, x0=None, x1=None):
        """Strips to a Metal2 bus at y; the bus spans the strips or x0..x1."""
        xs = [device.strip(i) for i in indices]
        for x in xs:
            self.via("Metal1", "Metal2", x, y)
        left = min(xs + ([x0] if x0 is not None else []) + ([x1] if x1 is not None else []))
        right = max(xs + ([x0] if x0 is not None else []) + ([x1] if x1 is not None else []))
        self.box("Metal2", left - 0.145, y - BUS / 2, right + 0.145, y + BUS / 2)

    def extend(self, device, indices, y):
        """Strip Metal1 carried from the Activ edge to y."""
        for i in indices:
            x = device.strip(i)
            edge = device.y1 if y > device.y1 else device.y0
            self.vline("Metal1", x, edge, y, 0.16)

    def gates(self, device, fingers, y, width=None, columns=None):
        """GatPoly of the fingers carried to y with contacts there; width narrows the stem."""
        for k in fingers:
            g0, g1 = device.gate(k)
            centre = (g0 + g1) / 2
            top = y > device.y1
            edge = device.y1 if top else device.y0
            if width is None:
                self.box("GatPoly", g0, edge, g1, y + (0.15 if top else -0.15))
            else:
                self.box("GatPoly", g0, edge, g1, edge + (0.18 if top else -0.18))
                self.box("GatPoly", centre - width / 2, edge, centre + width / 2, y + (0.15 if top else -0.15))
            count = columns if columns is not None else max(1, min(8, int((device.l - 0.14) / 0.34)))
            self.via("GatPoly", "Metal1", centre, y, count, 1)

    def bar(self, x0, x1, y):
        """Metal1 gate bar."""
        self.hline("Metal1", x0, x1, y, BAR)

    def riser(self, x, y0, y1, taps=(), bottom_taps=()):
        """Metal3 riser from y0 to y1, landing on Metal2 at taps and on Metal1 at bottom_taps."""
        self.vline("Metal3", x, y0, y1, RISER)
        for y in taps:
            self.via("Metal2", "Metal3", x, y)
        for y in bottom_taps:
            self.via("Metal1", "Metal3", x, y)
            # the stack's own Metal2 is below the minimum area (M2.d)
            self.box("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def pad(self, name, x, top):
        """Port pad on Metal3 at the top or bottom edge, joined to a riser ending at the edge."""
        y0 = self.height - PAD if top else 0.0
        self.box("Metal3", x - PAD / 2, y0, x + PAD / 2, y0 + PAD)
        self.d.label(self.cell, "Metal3", name, x, y0 + PAD / 2)


def draw(drawing):
    cell = drawing.cell(CELL)
    r = Router(drawing, cell, HEIGHT)

    # outline, thick gate oxide over all
    r.box("prBoundary", 0, 0, WIDTH, HEIGHT)
    r.box("ThickGateOx", 0, 0, WIDTH, HEIGHT)

    # substrate ties on vss
    tie_left, tie_right = 0.6, WIDTH - 0.6
    ties = [0.5, 22.9, 45.9, 62.7]
    for y in ties:
        tie = drawing.device("ptap1", w="%gu" % (tie_right - tie_left), l="1u")
        drawing.place(cell, tie, tie_left, y)
    tie_taps = [y + 0.5 for y in ties]
    for x in (1.0, WIDTH - 1.0):
        r.riser(x, 0.0, tie_taps[-1], bottom_taps=tie_taps)
        r.pad("vss", x, top=False)

    draw_sinks(drawing, r)
    draw_common_mode(drawing, r)
    draw_vdd_well(drawing, r)
    draw_input_pair(drawing, r)
    return cell


# NMOS sinks

SINK_ROWS = [36.5, 25.5, 13.5, 2.5]  # stage 1 (drain on fold) at the top
SINK_TRACKS = [(34.9, 35.6), (24.3, 24.95), (11.9, 12.6)]
SINK_DRAIN = 6.0
SINK_SOURCE = 2.0
SINK_INNER = 2.0
SINK_FROM = 20.0
SINK_TO = 24.0


def draw_sinks(drawing, r):
    cell = r.cell
    rows = []
    for stage, y in enumerate(SINK_ROWS):
        row = {}
        for column in (-1, 1):
            left = AXIS - SINK_INNER - 52.2
            device = mos_at(drawing, cell, "nmosHV", 40, 10, 5, left, column, y)
            # P left in stages 1 and 3, right in stages 2 and 4
            half = column if stage % 2 == 0 else -column
            row[half] = device
        rows.append(row)

        # gates to the vbn bar above the row
        any_device = row[-1]
        bar_y = any_device.y1 + 0.6
        for device in row.values():
            r.gates(device, range(5), bar_y, columns=8)
        r.bar(AXIS - SINK_INNER - 52.2 + 0.34, AXIS + SINK_INNER + 52.2 - 0.34, bar_y)

    # vbn riser down the axis
    bars = [row[-1].y1 + 0.6 for row in rows]
    r.riser(AXIS, 0.0, bars[0], bottom_taps=bars)
    r.pad("vbn", AXIS, top=False)

    # drains on even strips of the left column, odd strips of the right column
    for stage, row in enumerate(rows):
        for half, device in row.items():
            column = -1 if device.x0 < AXIS else 1
            drains = strips(device, [0, 2, 4], column)
            sources = strips(device, [1, 3, 5], column)
            r.strap(device, drains, device.y0 + SINK_DRAIN)
            if stage == len(rows) - 1:
                r.extend(device, sources, 1.0)
            else:
                r.strap(device, sources, device.y0 + SINK_SOURCE)

    # stage k source to stage k+1 drain, crossing to the other column
    for stage in range(3):
        for half in (-1, 1):
            upper = rows[stage][half]
            lower = rows[stage + 1][half]
            track = SINK_TRACKS[stage][0 if half < 0 else 1]
            x_from = AXIS - SINK_FROM if upper.x0 < AXIS else AXIS + SINK_FROM
            x_to = AXIS - SINK_TO if lower.x0 < AXIS else AXIS + SINK_TO
            r.riser(x_from, track, upper.y0 + SINK_SOURCE, taps=[track, upper.y0 + SINK_SOURCE])
            r.hline("Metal2", x_from, x_to, track, TRACK)
            r.riser(x_to, lower.y0 + SINK_DRAIN, track, taps=[track, lower.y0 + SINK_DRAIN])


# common-mode sinks and NMOS cascodes

CM_LOWER = 47.5   # CMN left, CMP right
CM_UPPER = 55.5   # CMP left, CMN right, cascodes outside
CM_BAR = 53.1
CM_INNER = 1.5
VBNC_TRACK = 53.8
FOLD_TRACKS = (54.4, 55.0)
FOLD_DROP = 11.0
FOLD_RISER = 30.0
OUT_RISER = 41.6
CASCODE_FOLD = 2.5
CASCODE_OUT = 4.5
CM_DRAIN = 3.5


def draw_common_mode(drawing, r):
    # XCMP and XCMN are each drawn as two 15 um halves in opposite corners of
    # the 2 x 2 group; LVS adds the halves back to 30 um.
    cell = r.cell
    left = AXIS - CM_INNER - 31.44
    cascode_left = left - 2.0 - 7.44
    for side in (-1, 1):
        upper = mos_at(drawing, cell, "nmosHV", 15, 10, 3, left, side, CM_UPPER)
        lower = mos_at(drawing, cell, "nmosHV", 15, 10, 3, left, side, CM_LOWER)
        cascode = mos_at(drawing, cell, "nmosHV", 20, 2, 3, cascode_left, side, CM_UPPER)

        # gates: common-mode pair to the cmc bar, cascode to its vbnc bar
        r.gates(upper, range(3), CM_BAR, columns=8)
        r.gates(lower, range(3), CM_BAR, columns=8)
        r.gates(cascode, range(3), CM_BAR, columns=3)
        r.bar(cascode.gate(0)[0], cascode.gate(2)[1], CM_BAR)
        x_vbnc = (cascode.x0 + cascode.x1) / 2
        r.via("Metal1", "Metal2", x_vbnc, CM_BAR)
        r.vline("Metal2", x_vbnc, CM_BAR, VBNC_TRACK, TRACK)

        # sources to the ties below and above
        r.extend(lower, strips(lower, [0, 2], side), CM_LOWER - 0.8)
        r.extend(upper, strips(upper, [0, 2], side), 63.0)

        # fold node: cascode sources and the upper device's drains on one bus
        fold = CM_UPPER + CASCODE_FOLD
        r.strap(upper, strips(upper, [1, 3], side), fold)
        r.strap(cascode, strips(cascode, [1, 3], side), fold, x1=upper.strip(strips(upper, [1], side)[0]))
        r.strap(cascode, strips(cascode, [0, 2], side), CM_UPPER + CASCODE_OUT,
                x1=mirror(AXIS - OUT_RISER, side))
        r.strap(lower, strips(lower, [1, 3], side), CM_LOWER + CM_DRAIN)

        # fold riser from the input pair to the first sink stage
        x_fold = mirror(AXIS - FOLD_RISER, side)
        track = FOLD_TRACKS[0 if side < 0 else 1]
        r.riser(x_fold, SINK_ROWS[0] + SINK_DRAIN, INPUT_ROW + INPUT_FOLD[side],
                taps=[SINK_ROWS[0] + SINK_DRAIN, fold, track, INPUT_ROW + INPUT_FOLD[side]])
        # across to the lower device of the same half, which sits on the other side
        x_drop = mirror(AXIS + FOLD_DROP, side)
        r.hline("Metal2", x_fold, x_drop, track, TRACK)
        r.riser(x_drop, CM_LOWER + CM_DRAIN, track, taps=[CM_LOWER + CM_DRAIN, track])

    r.bar(left + 0.34, 2 * AXIS - left - 0.34, CM_BAR)
    r.riser(AXIS + 4.0, 0.0, CM_BAR, bottom_taps=[CM_BAR])
    r.pad("cmc", AXIS + 4.0, top=False)

    x_vbnc = left - 2.0 - 7.44 / 2
    r.hline("Metal2", x_vbnc, 2 * AXIS - x_vbnc, VBNC_TRACK, TRACK)
    r.riser(AXIS + 8.0, 0.0, VBNC_TRACK, taps=[VBNC_TRACK])
    r.pad("vbnc", AXIS + 8.0, top=False)


# vdd well: PMOS sources, PMOS cascodes and tail

WELL_VDD = (64.4, 76.2)
TAP_VDD = 65.02
PMOS_TOP = 75.5
PMOS_BAR = 76.1
VBPC_TRACK = 76.9
TAIL_BUS = 71.0
TOP_BUS = 72.5
OUT_BUS = 70.0
TAIL_RISER = 4.0
VBP_RISER = -4.0
VBPC_RISER = -8.0
VDD_RISER = 14.0


def draw_vdd_well(drawing, r):
    cell = r.cell
    tail_left = AXIS - 31.44 / 2
    source_left = tail_left - 2.0 - 21.06
    cascode_left = source_left - 2.0 - 7.44
    well_left = cascode_left - 0.62
    r.box("NWell", well_left, WELL_VDD[0], 2 * AXIS - well_left, WELL_VDD[1])
    tap = drawing.device("ntap1", w="%gu" % (2 * (AXIS - cascode_left)), l="1u")
    drawing.place(cell, tap, cascode_left, TAP_VDD)
    tap_y = TAP_VDD + 0.5

    tail = Mos(drawing, cell, "pmosHV", 26, 10, 3, tail_left, PMOS_TOP - 8.665)
    r.gates(tail, range(3), PMOS_BAR, columns=8)
    r.extend(tail, [0, 2], tap_y)
    r.strap(tail, [1, 3], TAIL_BUS, x0=AXIS + TAIL_RISER)

    for side in (-1, 1):
        source = mos_at(drawing, cell, "pmosHV", 12.8, 10, 2, source_left, side, PMOS_TOP - 6.4)
        cascode = mos_at(drawing, cell, "pmosHV", 20, 2, 3, cascode_left, side, PMOS_TOP - 6.665)
        r.gates(source, range(2), PMOS_BAR, columns=8)
        r.gates(cascode, range(3), PMOS_BAR, columns=3)
        r.bar(cascode.gate(0)[0], cascode.gate(2)[1], PMOS_BAR)
        x_vbpc = (cascode.x0 + cascode.x1) / 2
        r.via("Metal1", "Metal2", x_vbpc, PMOS_BAR)
        r.vline("Metal2", x_vbpc, PMOS_BAR, VBPC_TRACK, TRACK)

        # source pair: vdd, inner node, top
        r.extend(source, strips(source, [2], side), tap_y)
        r.strap(source, strips(source, [0], side), TOP_BUS)
        r.strap(cascode, strips(cascode, [1, 3], side), TOP_BUS, x1=source.strip(strips(source, [0], side)[0]))
        r.strap(cascode, strips(cascode, [0, 2], side), OUT_BUS, x1=mirror(AXIS - OUT_RISER, side))

        # output riser through the NMOS cascode to the bottom edge
        x_out = mirror(AXIS - OUT_RISER, side)
        r.riser(x_out, 0.0, OUT_BUS, taps=[CM_UPPER + CASCODE_OUT, OUT_BUS])
        r.pad("outp" if side < 0 else "outn", x_out, top=False)

        # vdd riser from the tap to the bottom edge
        x_vdd = AXIS + side * VDD_RISER
        r.riser(x_vdd, 0.0, tap_y, bottom_taps=[tap_y])
        r.pad("vdd", x_vdd, top=False)

    r.bar(source_left + 0.34, 2 * AXIS - source_left - 0.34, PMOS_BAR)
    r.riser(AXIS + VBP_RISER, 0.0, PMOS_BAR, bottom_taps=[PMOS_BAR])
    r.pad("vbp", AXIS + VBP_RISER, top=False)

    x_vbpc = cascode_left + 7.44 / 2
    r.hline("Metal2", x_vbpc, 2 * AXIS - x_vbpc, VBPC_TRACK, TRACK)
    r.riser(AXIS + VBPC_RISER, 0.0, VBPC_TRACK, taps=[VBPC_TRACK])
    r.pad("vbpc", AXIS + VBPC_RISER, top=False)

    r.riser(AXIS + TAIL_RISER, TAIL_BUS, INPUT_ROW + INPUT_TAIL, taps=[TAIL_BUS, INPUT_ROW + INPUT_TAIL])


# input pair

INPUT_ROW = 80.8
# Each side is drawn as 20 fingers of 15 um, not 30 of 10 um, so that ten
# two-finger units a side fill A B B A A B B A ... exactly; LVS adds the
# parallel widths back to 300 um.
INPUT_FINGER = 15.0
INPUT_UNITS = 20
WELL_TAIL = (78.1, 98.2)   # over both gate lanes, so that inp and inn see the same well
TAP_TAIL = 78.72
INPUT_TAIL = 2.5
INPUT_FOLD = {1: 7.5, -1: 12.5}   # foldn (drains of XINP), foldp (drains of XINN)
# Gate lanes at the top edge.  On the left half inp takes the outer lane and inn
# the inner one, on the right half the other way round, and the two cross once
# on the axis, so that each net has one half of each lane and the same edge fringe.
INNER_LANE = 96.4
OUTER_LANE = 97.2
CROSSING = 0.7
INPUT_PAD = 3.0


def draw_input_pair(drawing, r):
    cell = r.cell
    fingers = 2 * INPUT_UNITS + 2
    pcell = drawing.device("pmosHV", w="%gu" % (INPUT_FINGER * fingers), l="2u", ng=fingers)
    width = drawing.bbox(pcell, "Activ").width()
    row = Mos(drawing, cell, "pmosHV", INPUT_FINGER * fingers, 2, fingers, AXIS - width / 2, INPUT_ROW)

    r.box("NWell", row.x0 - 0.62, WELL_TAIL[0], row.x1 + 0.62, WELL_TAIL[1])
    tap = drawing.device("ntap1", w="%gu" % width, l="1u")
    drawing.place(cell, tap, row.x0, TAP_TAIL)
    tap_top = TAP_TAIL + 0.97

    # one end dummy, then units of two fingers around a drain strip, then the other dummy;
    # A units are XINP (drain foldn), B units XINN (drain foldp)
    a_drains, b_drains, a_fingers, b_fingers = [], [], [], []
    for unit in range(INPUT_UNITS):
        drain = 2 + 2 * unit
        pair = [1 + 2 * unit, 2 + 2 * unit]
        if unit % 4 in (0, 3):
            a_drains.append(drain)
            a_fingers += pair
        else:
            b_drains.append(drain)
            b_fingers += pair
    tails = [i for i in range(fingers + 1) if i not in a_drains + b_drains]

    r.strap(row, tails, INPUT_ROW + INPUT_TAIL)
    r.strap(row, a_drains, INPUT_ROW + INPUT_FOLD[1])
    # the foldp bus spans the foldn bus, so that both cross the same A and B fingers
    r.strap(row, b_drains, INPUT_ROW + INPUT_FOLD[-1], x0=row.strip(a_drains[0]), x1=row.strip(a_drains[-1]))
    r.extend(row, tails, tap_top)

    # end dummies tied to tail through the tap
    dummy_y = INPUT_ROW - 0.45
    r.gates(row, [0, fingers - 1], dummy_y, columns=3)
    for k in (0, fingers - 1):
        r.box("Metal1", row.strip(k) - 0.08, tap_top - 0.1, row.strip(k + 1) + 0.08, dummy_y + 0.15)

    # gates: wide stems to the inner lane, narrow stems under it to the outer lane
    for side, outer in ((-1, a_fingers), (1, b_fingers)):
        half = [k for k in a_fingers + b_fingers if (sum(row.gate(k)) / 2 - AXIS) * side > 0]
        r.gates(row, [k for k in half if k not in outer], INNER_LANE, columns=3)
        r.gates(row, [k for k in half if k in outer], OUTER_LANE, width=0.4, columns=1)

    # lanes, inp outer on the left and inner on the right
    left, right = row.gate(1)[0], row.gate(fingers - 2)[1]
    r.bar(left, AXIS - CROSSING, OUTER_LANE)
    r.bar(AXIS + CROSSING, right, INNER_LANE)
    r.bar(left, AXIS, INNER_LANE)
    r.bar(AXIS, right, OUTER_LANE)

    # crossing: inn steps out on Metal1, inp steps in over it on Metal2
    r.vline("Metal1", AXIS, INNER_LANE, OUTER_LANE, BAR)
    middle = (INNER_LANE + OUTER_LANE) / 2
    r.via("Metal1", "Metal2", AXIS - CROSSING, OUTER_LANE)
    r.via("Metal1", "Metal2", AXIS + CROSSING, INNER_LANE)
    r.vline("Metal2", AXIS - CROSSING, middle, OUTER_LANE, TRACK)
    r.hline("Metal2", AXIS - CROSSING, AXIS + CROSSING, middle, TRACK)
    r.vline("Metal2", AXIS + CROSSING, INNER_LANE, middle, TRACK)

    # pads above the outer lanes
    x_inp, x_inn = AXIS - INPUT_PAD, AXIS + INPUT_PAD
    r.riser(x_inp, OUTER_LANE, HEIGHT, bottom_taps=[OUTER_LANE])
    r.pad("inp", x_inp, top=True)
    r.riser(x_inn, OUTER_LANE, HEIGHT, bottom_taps=[OUTER_LANE])
    r.pad("inn", x_inn, top=True)
