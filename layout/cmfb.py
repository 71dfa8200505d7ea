"""pemlin_cmfb: the degenerated differential-difference common-mode sense.

The cell is drawn in rows. At the top the vdd rail and one NWell hold the four tails
and the tail-line diode. Below them channel A carries line and the four tail sources
on Metal2. The middle holds the two degenerated pairs, each drawn once in the cell
pemlin_cmfb_half and placed mirrored about the centre line: a bank of four rhigh
resistors at the outer edge and the sense and reference devices, each in its own
NWell tied to its source, next to the centre. Channel B under the pairs carries
balance, cmc, vcm, outn and outp. The NMOS mirror, the tail-line sinks and the vss
rail sit at the bottom of the centre column. The two compensation capacitors (cmc to
millerp and to millern) form the cell pemlin_cmfb_compensation at the right edge,
reached only through Metal3 wires, so that their connection can change without
moving the rest.
"""
import klayout.db as db

from common import Regions, snap

CELL = "pemlin_cmfb"
HALF = "pemlin_cmfb_half"
COMPENSATION = "pemlin_cmfb_compensation"

CENTRE = 57.0          # mirror line of the two halves

# rhigh: eleven stripes of 53.2 um give the model's leff = 11 l + 10 (2 weff / kappa + ps) = 592 um
RES_W = "0.5u"
RES_L = "53.2u"
RES_BENDS = 10
RES_PS = "0.18u"
RES_PITCH = 8.4
RES_X = 1.4            # first resistor origin
RES_Y = 7.0            # resistor body bottom

# rows (Activ lower edges)
LINEN_Y = 7.0
MIRROR_Y = 12.5
BALANCE_Y = 21.3
SENSE_Y = 43.0
TAIL_Y = 70.0

# channel tracks, centre y (Metal2, 0.6 um)
TRACK = 0.6
BALANCE_TRACK = 32.6
CMC_TRACK = 33.8
VCM_TRACK = 35.0
OUTN_TRACK = 36.2
OUTP_TRACK = 37.4
SOURCE_B_TRACK = 65.6  # sourceb and sourced
SOURCE_A_TRACK = 66.8  # sourcea and sourcec
LINE_TRACK = 68.0

# rails
VSS_RAIL = (3.2, 4.8)
VDD_RAIL = (79.3, 80.7)
TOP = 84.5
PAD = 2.0

# device positions (Activ lower-left x), left half
TAIL_A_X = 1.0
TAIL_B_X = 25.0
SENSE_X = 36.5
REF_X = 47.0

# Metal3 wires of the pads and the compensation group
OUTP_X = 116.0         # up to a top pad
OUTN_X = 119.5         # down to a bottom pad
CMC_X = 123.0
MILLER_X = 126.5       # millern down, millerp up
VCM_X = 53.0
VBN_X = CENTRE
LINE_X = 45.65
VSS_X = (8.0, 2 * CENTRE - 8.0)
VDD_X = (8.0, 2 * CENTRE - 8.0)
VBP_X = 20.0
CAP_X = 128.5          # Metal5 left edge of the capacitors
CAP_N_Y = 3.0
CAP_P_Y = 34.0
CAP_TAB = 12.6         # bottom-plate tab, above the capacitor's Metal5 edge
CAP_TOP = 18.6         # top-plate tab, above the capacitor's Metal5 edge

VIA_PAD = 0.4


class Shapes(Regions):
    """Boxes per layer, merged when written; vias drawn with their metal pads."""

    def hwire(self, layer, x0, x1, y, width=TRACK):
        self.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=TRACK):
        """Vertical wire; its ends stop at the cell's bottom and top edges."""
        low = max(0.0, min(y0, y1) - width / 2)
        high = min(TOP, max(y0, y1) + width / 2)
        self.box(layer, x - width / 2, low, x + width / 2, high)

    def cut(self, layer, x0, y0, x1, y1, size):
        """One via cut of the given size centred in the box, or an array if it is larger."""
        space = {"Cont": 0.18, "TopVia1": 0.42}.get(layer, 0.22)
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        for i in range(columns):
            for j in range(rows):
                x = (x0 + x1) / 2 + (i - (columns - 1) / 2) * pitch
                y = (y0 + y1) / 2 + (j - (rows - 1) / 2) * pitch
                self.drawing.box(self.cell, layer, snap(x - size / 2), snap(y - size / 2),
                                 snap(x + size / 2), snap(y + size / 2))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """Stacked vias between two metals (Metal1 to Metal5), with pads on every level."""
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        cuts = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
        low, high = metals.index(bottom), metals.index(top)
        half_x = (columns * 0.19 + (columns - 1) * 0.22) / 2
        half_y = (rows * 0.19 + (rows - 1) * 0.22) / 2
        pad_x = max(half_x + 0.1, VIA_PAD / 2)
        pad_y = max(half_y + 0.1, VIA_PAD / 2)
        for level in range(low, high + 1):
            self.box(metals[level], x - pad_x, y - pad_y, x + pad_x, y + pad_y)
        for level in range(low, high):
            self.cut(cuts[metals[level]], x - half_x, y - half_y, x + half_x, y + half_y, 0.19)

    def poly_contact(self, x, y):
        self.box("GatPoly", x - 0.18, y - 0.18, x + 0.18, y + 0.18)
        self.cut("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, 0.16)
        self.box("Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

class Mos:
    """A placed MOS PCell: Activ box, source/drain strip centres and gate fingers, in the parent's um."""

    def __init__(self, drawing, cell, kind, w, l, ng, x, y):
        device = drawing.device(kind, w=w, l=l, ng=ng)
        drawing.place(cell, device, x, y)
        activ = drawing.layer("Activ")
        boxes = [s.dbbox() for s in device.shapes(activ).each()]
        body = max(boxes, key=lambda b: b.area())
        self.x0, self.y0 = x + body.left, y + body.bottom
        self.x1, self.y1 = x + body.right, y + body.top
        strips = [s.dbbox() for s in device.shapes(drawing.layer("Metal1")).each()]
        self.strips = sorted(x + b.center().x for b in strips)
        fingers = [s.dbbox() for s in device.shapes(drawing.layer("GatPoly")).each()]
        self.fingers = sorted((x + b.left, x + b.right) for b in fingers)

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]

    def strap(self, shapes, side, contacts):
        """Gate fingers joined by a GatPoly strap 0.72 um tall beyond Activ, with poly contacts at x."""
        left, right = self.fingers[0][0], self.fingers[-1][1]
        if side == "bottom":
            y0, y1 = self.y0 - 0.9, self.y0 - 0.18
        else:
            y0, y1 = self.y1 + 0.18, self.y1 + 0.9
        shapes.box("GatPoly", left, y0, right, y1)
        y = (y0 + y1) / 2
        for x in contacts:
            shapes.poly_contact(x, y)
        return y

    def bar(self, shapes, strips, y, left=None, right=None):
        """Strips joined by Via1 and a Metal2 bar at y; the bar may run on to left or right."""
        for x in strips:
            shapes.box("Metal1", x - 0.08, y - 0.25, x + 0.08, y + 0.25)
            shapes.via("Metal1", "Metal2", x, y)
        x0 = min(strips) if left is None else min(left, min(strips))
        x1 = max(strips) if right is None else max(right, max(strips))
        shapes.hwire("Metal2", x0, x1, y, 0.5)

    def extend(self, shapes, strips, y):
        """Strips continued on Metal1 from the Activ edge to y."""
        for x in strips:
            edge = self.y1 if y > self.y1 else self.y0
            shapes.box("Metal1", x - 0.08, min(edge, y), x + 0.08, max(edge, y))


def draw_half(drawing):
    """One degenerated pair with its two tails and its resistor bank, outp side (left)."""
    cell = drawing.cell(HALF)
    shapes = Shapes(drawing, cell)
    ends = {}

    # resistor bank
    resistor = drawing.device("rhigh", w=RES_W, l=RES_L, b=RES_BENDS, ps=RES_PS)
    pins = sorted([s.dbbox() for s in resistor.shapes(drawing.layout.layer(8, 2)).each()], key=lambda b: b.bottom)
    low, high = pins[0], pins[-1]        # PLUS at the bottom left, MINUS at the top right
    outline = resistor.dbbox()
    flip = outline.bottom + outline.top  # y offset that maps a flipped resistor onto the same box
    terminals = []
    for index in range(4):
        x = RES_X + index * RES_PITCH
        if index % 2 == 0:
            # flipped: PLUS at the top left, MINUS at the bottom right
            drawing.place(cell, resistor, x, RES_Y + flip, mirror=True)
            plus = (x + low.center().x, RES_Y + flip - low.center().y)
            minus = (x + high.center().x, RES_Y + flip - high.center().y)
        else:
            drawing.place(cell, resistor, x, RES_Y)
            plus = (x + low.center().x, RES_Y + low.center().y)
            minus = (x + high.center().x, RES_Y + high.center().y)
        terminals.append((plus, minus))
    for index in range(3):
        (x0, y0), (x1, y1) = terminals[index][1], terminals[index + 1][0]
        shapes.hwire("Metal1", x0, x1, y0, 0.26)
    source_a_res = terminals[0][0]
    source_b_res = terminals[3][1]
    for x, y in (source_a_res, source_b_res):
        shapes.via("Metal1", "Metal3", x, y)
    shapes.vwire("Metal3", source_a_res[0], source_a_res[1], SOURCE_A_TRACK)
    shapes.vwire("Metal3", source_b_res[0], source_b_res[1], SOURCE_B_TRACK)
    ends["source_a"] = [source_a_res[0]]
    ends["source_b"] = [source_b_res[0]]

    # tails
    for name, x in (("source_a", TAIL_A_X), ("source_b", TAIL_B_X)):
        tail = Mos(drawing, cell, "pmosHV", "40u", "4u", 5, x, TAIL_Y)
        tail.extend(shapes, tail.sources(), VDD_RAIL[0] + 0.3)
        bar_y = tail.y0 + 0.85
        tail.bar(shapes, tail.drains(), bar_y)
        drop = tail.drains()[1] + 0.6
        shapes.via("Metal2", "Metal3", drop, bar_y)
        track = SOURCE_A_TRACK if name == "source_a" else SOURCE_B_TRACK
        shapes.vwire("Metal3", drop, bar_y, track)
        ends[name].append(drop)
        gates = [(a + b) / 2 for a, b in tail.fingers[0::2]]
        gate_y = tail.strap(shapes, "bottom", gates)
        ends.setdefault("line", [])
        for x in gates:
            shapes.vwire("Metal1", x, gate_y, LINE_TRACK, 0.32)
            ends["line"].append(x)

    # sense and reference devices, each in its own well tied to its source
    for name, x, gate_net, drain_net in (("source_a", SENSE_X, "outp", "balance"),
                                         ("source_b", REF_X, "vcm", "cmc")):
        device = Mos(drawing, cell, "pmosHV", "50u", "1u", 5, x, SENSE_Y)
        # well and its tie
        tie_y = device.y1 + 2.0
        tie = drawing.device("ntap1", w="5.6u", l="1u")
        drawing.place(cell, tie, device.x0 + 0.8, tie_y)
        shapes.box("NWell", device.x0 - 0.62, device.y0 - 0.62, device.x1 + 0.62, tie_y + 1.0 + 0.62)
        device.extend(shapes, device.sources(), tie_y + 0.5)
        shapes.hwire("Metal1", device.sources()[0], device.x0 + 6.0, tie_y + 0.5, 0.6)
        riser = device.x0 + 3.6
        shapes.via("Metal1", "Metal3", riser, tie_y + 0.5)
        track = SOURCE_A_TRACK if name == "source_a" else SOURCE_B_TRACK
        shapes.vwire("Metal3", riser, tie_y + 0.5, track)
        ends[name].append(riser)
        # drain down to channel B
        bar_y = device.y0 + 0.85
        device.bar(shapes, device.drains(), bar_y)
        drop = device.x0 + 5.0
        shapes.via("Metal2", "Metal3", drop, bar_y)
        shapes.vwire("Metal3", drop, bar_y, BALANCE_TRACK - 0.3)
        ends[drain_net] = [drop]
        # gate down to channel B
        gate_x = device.x0 + 0.9
        gate_y = device.strap(shapes, "bottom", [gate_x])
        contact_x = gate_x + 0.6
        shapes.hwire("Metal1", gate_x, contact_x, gate_y, 0.32)
        shapes.via("Metal1", "Metal3", contact_x, gate_y)
        shapes.vwire("Metal3", contact_x, gate_y, BALANCE_TRACK - 0.3)
        ends[gate_net] = [contact_x]

    shapes.write()
    return cell, ends


def draw_compensation(drawing):
    """The two compensation capacitors: top plates to the cmc wire, bottom plates to the millerp and millern wires."""
    cell = drawing.cell(COMPENSATION)
    shapes = Shapes(drawing, cell)
    cap = drawing.device("cmim", w="25.8u", l="25.8u")
    for y in (CAP_N_Y, CAP_P_Y):
        mim_x = CAP_X + 0.6
        drawing.place(cell, cap, mim_x, y + 0.6)
        # bottom plate to the miller wire
        tab_y = y + CAP_TAB
        shapes.box("Metal5", MILLER_X - 0.6, tab_y - 1.0, CAP_X + 0.5, tab_y + 1.0)
        shapes.via("Metal3", "Metal5", MILLER_X, tab_y, 2, 2)
        # top plate to the cmc wire
        top_y = y + CAP_TOP
        shapes.box("TopMetal1", CMC_X - 1.05, top_y - 1.1, mim_x + 1.5, top_y + 1.1)
        shapes.cut("TopVia1", CMC_X - 0.63, top_y - 0.63, CMC_X + 0.63, top_y + 0.63, 0.42)
        shapes.box("Metal5", CMC_X - 0.73, top_y - 0.73, CMC_X + 0.73, top_y + 0.73)
        shapes.via("Metal3", "Metal5", CMC_X, top_y, 2, 2)
    shapes.write()
    return cell


def draw(drawing):
    cell = drawing.cell(CELL)
    half, ends = draw_half(drawing)
    drawing.place(cell, half, 0.0, 0.0)
    drawing.place(cell, half, 2 * CENTRE, 0.0, rotation=180, mirror=True)
    shapes = Shapes(drawing, cell)

    def mirrored(x):
        return 2 * CENTRE - x

    # tail row: the line diode, the shared well and the vdd rail
    diode = Mos(drawing, cell, "pmosHV", "20u", "4u", 3, CENTRE - 6.72, TAIL_Y)
    diode.extend(shapes, diode.sources(), VDD_RAIL[0] + 0.3)
    bar_y = diode.y0 + 0.85
    diode.bar(shapes, diode.drains(), bar_y, left=CENTRE)
    shapes.vwire("Metal2", CENTRE, bar_y, LINE_TRACK, 0.5)
    gates = [(a + b) / 2 for a, b in diode.fingers]
    gate_y = diode.strap(shapes, "bottom", gates)
    for x in gates:
        shapes.vwire("Metal1", x, gate_y, LINE_TRACK, 0.32)
        shapes.via("Metal1", "Metal2", x, LINE_TRACK)
    well_left, well_right = 0.3, mirrored(0.3)
    shapes.box("NWell", well_left, TAIL_Y - 0.62, well_right, VDD_RAIL[1] + 0.5)
    shapes.box("ThickGateOx", well_left, TAIL_Y - 1.0, well_right, VDD_RAIL[1] + 0.5)
    tie_y = (VDD_RAIL[0] + VDD_RAIL[1]) / 2 - 0.5
    for x in (1.0, 24.0, 47.0, 70.0, 93.0):
        drawing.place(cell, drawing.device("ntap1", w="20u", l="1u"), x, tie_y)
    shapes.box("Metal1", 0.8, VDD_RAIL[0], mirrored(0.8), VDD_RAIL[1])
    shapes.box("Metal2", 0.8, VDD_RAIL[0], mirrored(0.8), VDD_RAIL[1])
    for x in range(3, 112, 6):
        shapes.via("Metal1", "Metal2", x, (VDD_RAIL[0] + VDD_RAIL[1]) / 2, 1, 2)

    # channel A
    for x in ends["line"]:
        for side_x in (x, mirrored(x)):
            shapes.via("Metal1", "Metal2", side_x, LINE_TRACK)
    line_xs = ends["line"] + [mirrored(x) for x in ends["line"]] + [LINE_X]
    shapes.hwire("Metal2", min(line_xs), max(line_xs), LINE_TRACK)
    for net, track in (("source_a", SOURCE_A_TRACK), ("source_b", SOURCE_B_TRACK)):
        for xs in (ends[net], [mirrored(x) for x in ends[net]]):
            shapes.hwire("Metal2", min(xs), max(xs), track)
            for x in xs:
                shapes.via("Metal2", "Metal3", x, track)

    # sense row well oxide
    shapes.box("ThickGateOx", SENSE_X - 1.5, SENSE_Y - 1.2, mirrored(SENSE_X - 1.5), SENSE_Y + 14.0)

    # channel B
    nets = {
        "balance": (BALANCE_TRACK, ends["balance"] + [mirrored(x) for x in ends["balance"]]),
        "cmc": (CMC_TRACK, ends["cmc"] + [mirrored(x) for x in ends["cmc"]]),
        "vcm": (VCM_TRACK, ends["vcm"] + [mirrored(x) for x in ends["vcm"]]),
        "outp": (OUTP_TRACK, ends["outp"]),
        "outn": (OUTN_TRACK, [mirrored(x) for x in ends["outp"]]),
    }
    for net, (track, xs) in nets.items():
        for x in xs:
            shapes.via("Metal2", "Metal3", x, track)

    # NMOS column: mirror at the bottom, balance diode above, sharing one gate strap
    mirror = Mos(drawing, cell, "nmosHV", "20u", "10u", 3, CENTRE - 15.72, MIRROR_Y)
    balance = Mos(drawing, cell, "nmosHV", "20u", "10u", 3, CENTRE - 15.72, BALANCE_Y)
    shapes.box("GatPoly", mirror.fingers[0][0], mirror.y1 + 0.18, mirror.fingers[-1][1], balance.y0 - 0.18)
    gate_y = (mirror.y1 + balance.y0) / 2
    contacts = [(a + b) / 2 for a, b in mirror.fingers]
    for x in contacts:
        shapes.poly_contact(x, gate_y)
        shapes.hwire("Metal1", x, x + 0.7, gate_y, 0.32)
        shapes.via("Metal1", "Metal2", x + 0.7, gate_y)
    balance_bar = balance.y0 + 0.85
    balance.bar(shapes, balance.drains(), balance_bar, left=44.0)
    for x in contacts:
        shapes.vwire("Metal2", x + 0.7, gate_y, balance_bar, 0.4)
    shapes.via("Metal2", "Metal3", 44.0, balance_bar)
    shapes.vwire("Metal3", 44.0, balance_bar, BALANCE_TRACK)
    shapes.via("Metal2", "Metal3", 44.0, BALANCE_TRACK)
    nets["balance"][1].append(44.0)
    mirror_bar = mirror.y1 - 0.85
    mirror.bar(shapes, mirror.drains(), mirror_bar)
    shapes.via("Metal2", "Metal3", 70.0, mirror_bar)
    shapes.vwire("Metal3", 70.0, mirror_bar, CMC_TRACK)
    shapes.via("Metal2", "Metal3", 70.0, CMC_TRACK)
    nets["cmc"][1].append(70.0)
    tap_low, tap_high = MIRROR_Y - 2.5, balance.y1 + 1.335
    mirror.extend(shapes, mirror.sources(), tap_low + 0.5)
    balance.extend(shapes, balance.sources(), tap_high + 0.5)

    # tail-line sinks
    sink_one = Mos(drawing, cell, "nmosHV", "1u", "10u", 1, CENTRE - 11.5, LINEN_Y)
    sink_two = Mos(drawing, cell, "nmosHV", "1u", "10u", 1, CENTRE + 0.82, LINEN_Y)
    shapes.box("GatPoly", sink_one.fingers[0][0], sink_one.y0 - 0.9, sink_two.fingers[-1][1], sink_one.y0 - 0.18)
    vbn_y = sink_one.y0 - 0.54
    shapes.poly_contact(VBN_X, vbn_y)
    shapes.via("Metal1", "Metal3", VBN_X, vbn_y)
    shapes.vwire("Metal3", VBN_X, vbn_y, 0.0)
    sink_one.extend(shapes, sink_one.strips, sink_one.y1 + 0.6)
    sink_two.extend(shapes, sink_two.strips[:1], sink_two.y1 + 0.6)
    shapes.hwire("Metal1", sink_one.strips[1], sink_two.strips[0], sink_one.y1 + 0.5, 0.3)
    sink_two.extend(shapes, sink_two.strips[1:], VSS_RAIL[1])
    shapes.via("Metal1", "Metal3", sink_one.strips[0], sink_one.y1 + 0.5)
    shapes.vwire("Metal3", LINE_X, sink_one.y1 + 0.5, LINE_TRACK)
    shapes.via("Metal2", "Metal3", LINE_X, LINE_TRACK)

    # substrate ties and vss rail
    frame_left, frame_right = 37.2, mirrored(37.2)
    for y in (tap_low, tap_high):
        drawing.place(cell, drawing.device("ptap1", w=f"{frame_right - frame_left - 2.8:.2f}u", l="1u"),
                      frame_left + 1.4, y)
        shapes.box("Metal1", frame_left, y + 0.1, frame_right, y + 0.9)
    for x in (frame_left, frame_right - 1.0):
        drawing.place(cell, drawing.device("ptap1", w="1u", l=f"{tap_high + 1.0 - 6.0:.2f}u"), x, 6.0)
        shapes.box("Metal1", x + 0.1, VSS_RAIL[0], x + 0.9, tap_high + 0.9)
    shapes.box("ThickGateOx", frame_left - 0.3, 5.7, frame_right + 0.3, tap_high + 1.3)
    for x in (1.5, 24.5, 47.5, 70.5, 93.5):
        drawing.place(cell, drawing.device("ptap1", w="19u", l="1u"), x, (VSS_RAIL[0] + VSS_RAIL[1]) / 2 - 0.5)
    shapes.box("Metal1", 1.0, VSS_RAIL[0], mirrored(1.0), VSS_RAIL[1])
    shapes.box("Metal2", 1.0, VSS_RAIL[0], mirrored(1.0), VSS_RAIL[1])
    for x in range(3, 112, 6):
        shapes.via("Metal1", "Metal2", x, (VSS_RAIL[0] + VSS_RAIL[1]) / 2, 1, 2)

    # channel B tracks, with the pad and compensation wires
    nets["vcm"][1].append(VCM_X)
    nets["outp"][1].append(OUTP_X)
    nets["outn"][1].append(OUTN_X)
    nets["cmc"][1].append(CMC_X)
    for net, (track, xs) in nets.items():
        shapes.hwire("Metal2", min(xs), max(xs), track)
    for x, track in ((VCM_X, VCM_TRACK), (OUTP_X, OUTP_TRACK), (OUTN_X, OUTN_TRACK), (CMC_X, CMC_TRACK)):
        shapes.via("Metal2", "Metal3", x, track)
    shapes.vwire("Metal3", VCM_X, 0.0, VCM_TRACK)

    # compensation capacitors
    compensation = draw_compensation(drawing)
    drawing.place(cell, compensation, 0.0, 0.0)
    shapes.vwire("Metal3", OUTP_X, OUTP_TRACK, TOP)
    shapes.vwire("Metal3", OUTN_X, 0.0, OUTN_TRACK)
    shapes.vwire("Metal3", CMC_X, 0.0, CAP_P_Y + CAP_TOP)
    shapes.vwire("Metal3", MILLER_X, 0.0, CAP_N_Y + CAP_TAB)
    shapes.vwire("Metal3", MILLER_X, CAP_P_Y + CAP_TAB, TOP)

    # pads
    for name, x in (("vcm", VCM_X), ("vbn", VBN_X), ("outn", OUTN_X), ("cmc", CMC_X), ("millern", MILLER_X)):
        pad(drawing, shapes, name, x, "bottom")
    for name, x in (("outp", OUTP_X), ("millerp", MILLER_X)):
        pad(drawing, shapes, name, x, "top")
    for x in VSS_X:
        shapes.via("Metal2", "Metal3", x, (VSS_RAIL[0] + VSS_RAIL[1]) / 2, 2, 2)
        shapes.vwire("Metal3", x, 0.0, (VSS_RAIL[0] + VSS_RAIL[1]) / 2)
        pad(drawing, shapes, "vss", x, "bottom")
    for x in VDD_X:
        shapes.via("Metal2", "Metal3", x, (VDD_RAIL[0] + VDD_RAIL[1]) / 2, 2, 2)
        shapes.vwire("Metal3", x, (VDD_RAIL[0] + VDD_RAIL[1]) / 2, TOP)
        pad(drawing, shapes, "vdd", x, "top")
    # vbp is not used inside; its pad sits on a stub of its own
    shapes.box("Metal3", VBP_X - 0.3, TOP - PAD - 1.0, VBP_X + 0.3, TOP - PAD)
    pad(drawing, shapes, "vbp", VBP_X, "top")

    shapes.write()
    return cell


def pad(drawing, shapes, name, x, side):
    """A Metal3 port pad touching the cell's top or bottom edge, labelled at its centre."""
    y0, y1 = (0.0, PAD) if side == "bottom" else (TOP - PAD, TOP)
    shapes.box("Metal3", x - PAD / 2, y0, x + PAD / 2, y1)
    drawing.label(shapes.cell, "Metal3", name, x, (y0 + y1) / 2)
