"""pemlin_caps: the input and feedback MIM capacitors of both sides in one array.

A 17 x 16 grid of cmim units, 8.11 um square. The outer ring and eight inner places
are dummies. Columns 1 to 15 hold the input units in the column pattern
p n n p p n n M p p n n p p n, whose p and n centroids (and second moments) both sit
on the array centre; the middle column M holds the feedback units, six dummies and
two units of each side. Inside a column the top plates are bridged on TopMetal1 and
the bottom plates linked on Metal5. Top plates leave through the top ring to buses
under it (inp on Metal4, inn on Metal3); bottom plates leave through the bottom ring
on Metal4 drops to two Metal3 tracks under it. xp takes the outer track left of the
middle column and the inner one right of it, xn the other way round, so that the
bottom wiring of each side is the mirror image of the other's and xp and xn see the
same capacitance to vss and substrate. outn and outp run on Metal3 under a Metal4 vss
spine along the middle column, so that no output wire sees a bottom plate.
"""
import klayout.db as db

from common import Regions, snap

CELL = "pemlin_caps"

# unit capacitor and grid
UNIT = "8.11u"
SIDE = 8.11            # MIM square
M5_OVER = 0.6          # the PCell's Metal5 beyond MIM
TM1_IN = 0.275         # the PCell's TopMetal1 inside MIM
COLUMNS = 17
ROWS = 16
PITCH_X = 10.5
PITCH_Y = 11.7
MIDDLE = 8

# side columns 1..15; the middle one is filled from MIDDLE_ROWS
SIDE_COLUMNS = "pnnppnn.ppnnppn"
MIDDLE_ROWS = {1: "d", 2: "p", 3: "n", 4: "d", 5: "d", 6: "fn", 7: "d", 8: "d",
               9: "fp", 10: "d", 11: "d", 12: "n", 13: "p", 14: "d"}

# periphery
PAD = 2.0              # Metal3 port pads, square
PAD_STRIP = 3.0        # from the ring's Metal5 to the cell edge
X0 = M5_OVER
Y0 = PAD_STRIP + M5_OVER

# buses, relative to the MIM origin of the ring row they run under
OUTER_BUS = (2.0, 3.5)  # Metal3, bottom ring: xp left of the middle column, xn right of it
INNER_BUS = (5.5, 7.0)  # Metal3, bottom ring: xn left of the middle column, xp right of it
INN_BUS = (1.0, 2.5)   # Metal3, top ring
INP_BUS = (4.0, 5.5)   # Metal4, top ring

# track swap under the middle column: half width of the xp step, offset of the xn vias
# CROSS_STEP trims the balance: 0.25 um more adds about 0.07 fF to xp against xn in
# extraction, and 1.25 um leaves the two within 0.05 fF.
CROSS_STEP = 1.25
CROSS_JUMP = 2.5

# output wires in the middle column, offset from its centre
OUTN_DX = -1.5
OUTP_DX = 1.5
# The spine runs 2.6 um under the plates of columns 7 and 9: narrower, the fringe of
# the output wires reaches those plates (outn to xn, outp to xp) past its edges.
SPINE_HALF = 8.5

# pad columns
PAD_COLUMN = {"inp": 5, "inn": 11, "xp": 4, "xn": 12}

# via rules (size, space, enclosure used here)
VIA = {"Via2": (0.19, 0.22), "Via3": (0.19, 0.22), "Via4": (0.19, 0.22), "TopVia1": (0.42, 0.42)}


def ux(column):
    return X0 + column * PITCH_X


def uy(row):
    return Y0 + row * PITCH_Y


def centre_x(column):
    return ux(column) + SIDE / 2


def centre_y(row):
    return uy(row) + SIDE / 2


def kind(column, row):
    """'p', 'n', 'fp', 'fn' or 'd' (dummy)."""
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return "d"
    if column == MIDDLE:
        return MIDDLE_ROWS[row]
    return SIDE_COLUMNS[column - 1]


def via_array(drawing, cell, layer, x0, y0, x1, y1):
    """As many vias of layer as fit in the box, centred; the box is the via area, not the metal."""
    size, space = VIA[layer]
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    if columns > 3 and rows > 3 and layer != "TopVia1":
        # V*.b1 wants 0.29 um in one direction of a large array
        rows = max(1, int((y1 - y0 - size) / (size + 0.29) + 1e-6) + 1)
        row_pitch = size + 0.29
    else:
        row_pitch = pitch
    start_x = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    start_y = (y0 + y1) / 2 - (rows - 1) * row_pitch / 2
    for i in range(columns):
        for j in range(rows):
            x = start_x + i * pitch
            y = start_y + j * row_pitch
            drawing.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Array(Regions):
    """Shapes of the array collected as regions per layer, merged and written at the end."""

    def cut(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)).to_itype(self.drawing.layout.dbu)
        self.regions[layer] = self.regions[layer] - db.Region(box)


def top_drop(drawing, shapes, x, row_above, to_metal, up_to):
    """Top plate below row_above to Metal4 or Metal3 at x, wire running up to y = up_to.

    A TopMetal1 tab leaves the plate into the row gap, lands two TopVia1 on a Metal5
    island, and Via4 (and Via3) take it down. The tab stops 1.64 um short of the
    TopMetal1 plate above (TM1.b), which sets the vertical pitch.
    """
    y = uy(row_above) - 2.0
    shapes.box("TopMetal1", x - 1.05, uy(row_above - 1) + SIDE - 1.0, x + 1.05, y + 0.63)
    for dx in (-0.42, 0.42):
        drawing.box(shapes.cell, "TopVia1", x + dx - 0.21, y - 0.21, x + dx + 0.21, y + 0.21)
    shapes.box("Metal5", x - 0.73, y - 0.31, x + 0.73, y + 0.31)
    via_array(drawing, shapes.cell, "Via4", x - 0.6, y - 0.1, x + 0.6, y + 0.1)
    shapes.box("Metal4", x - 0.6, y - 0.35, x + 0.6, y + 0.35)
    if to_metal == "Metal4":
        shapes.box("Metal4", x - 0.6, y - 0.35, x + 0.6, up_to)
    else:
        via_array(drawing, shapes.cell, "Via3", x - 0.3, y - 0.1, x + 0.3, y + 0.1)
        shapes.box("Metal3", x - 0.4, y - 0.35, x + 0.4, up_to)
    return y


def draw(drawing):
    cell = drawing.cell(CELL)
    unit = drawing.device("cmim", w=UNIT, l=UNIT)
    shapes = Array(drawing, cell)

    # units
    for column in range(COLUMNS):
        for row in range(ROWS):
            drawing.place(cell, unit, ux(column), uy(row))

    # dummy ring
    left, right = ux(0) - M5_OVER, ux(COLUMNS - 1) + SIDE + M5_OVER
    bottom, top = uy(0) - M5_OVER, uy(ROWS - 1) + SIDE + M5_OVER
    for row in (0, ROWS - 1):
        shapes.box("Metal5", left, uy(row) - M5_OVER, right, uy(row) + SIDE + M5_OVER)
    for column in (0, COLUMNS - 1):
        shapes.box("Metal5", ux(column) - M5_OVER, bottom, ux(column) + SIDE + M5_OVER, top)
    for row in (0, ROWS - 1):
        for column in range(COLUMNS - 1):
            dummy_bridge_x(drawing, shapes, column, row)
    for column in (0, COLUMNS - 1):
        for row in range(ROWS - 1):
            dummy_bridge_y(drawing, shapes, column, row)

    # side columns: plates joined along the column
    for column in range(1, COLUMNS - 1):
        if column == MIDDLE:
            continue
        for row in range(1, ROWS - 2):
            link_y(shapes, column, row)

    # middle column
    for row in range(1, ROWS - 1):
        what = MIDDLE_ROWS[row]
        if what in ("p", "fp"):
            link_x(shapes, MIDDLE, row, bridge=(what == "p"))
        elif what in ("n", "fn"):
            link_x(shapes, MIDDLE - 1, row, bridge=(what == "n"))
    for row in range(0, ROWS - 1):
        if kind(MIDDLE, row) == "d" and kind(MIDDLE, row + 1) == "d":
            dummy_bridge_y(drawing, shapes, MIDDLE, row)

    # vss spine under the middle column
    cx = centre_x(MIDDLE)
    spine_bottom = uy(1) - 2.9
    spine_top = uy(ROWS - 1) - 0.4
    shapes.box("Metal4", cx - SPINE_HALF, spine_bottom, cx + SPINE_HALF, spine_top)
    for row in range(0, ROWS - 1):
        if kind(MIDDLE, row) == "d" and kind(MIDDLE, row + 1) == "d":
            gap_bottom = uy(row) + SIDE + M5_OVER + 0.2
            gap_top = uy(row + 1) - M5_OVER - 0.2
            for x in (cx - 3.0, cx, cx + 3.0):
                via_array(drawing, cell, "Via4", x - 0.6, gap_bottom, x + 0.6, gap_top)

    # outputs: feedback top plates down to Metal3 in windows of the spine
    wire_top = uy(ROWS - 1) + 0.55
    for name, dx in (("outn", OUTN_DX), ("outp", OUTP_DX)):
        row = [r for r, what in MIDDLE_ROWS.items() if what == ("fp" if name == "outn" else "fn")][0]
        x = cx + dx
        y = top_drop(drawing, shapes, x, row + 1, "Metal3", wire_top)
        shapes.cut("Metal4", x - 1.0, y - 0.75, x + 1.0, y + 0.75)
        shapes.box("Metal4", x - 0.6, y - 0.35, x + 0.6, y + 0.35)
        # under the inn bus on Metal2
        jump(drawing, shapes, x, uy(ROWS - 1) + 0.3, uy(ROWS - 1) + 3.25)
        shapes.box("Metal3", x - 0.4, uy(ROWS - 1) + 2.95, x + 0.4, top + PAD_STRIP)
        pad(drawing, shapes, name, x, "top", top + PAD_STRIP)

    # input top plates to the buses under the top ring
    ring_top = uy(ROWS - 1)
    for column in range(1, COLUMNS - 1):
        what = kind(column, ROWS - 2)
        if column == MIDDLE:
            continue
        x = centre_x(column)
        if what == "p":
            top_drop(drawing, shapes, x, ROWS - 1, "Metal4", ring_top + INP_BUS[1])
        else:
            top_drop(drawing, shapes, x, ROWS - 1, "Metal3", ring_top + INN_BUS[1])
    bus_left = centre_x(1) - 1.0
    bus_right = centre_x(COLUMNS - 2) + 1.0
    shapes.box("Metal4", bus_left, ring_top + INP_BUS[0], bus_right, ring_top + INP_BUS[1])
    shapes.box("Metal3", bus_left, ring_top + INN_BUS[0], bus_right, ring_top + INN_BUS[1])
    # inp pad from the Metal4 bus
    x = centre_x(PAD_COLUMN["inp"])
    via_array(drawing, cell, "Via3", x - 0.5, ring_top + INP_BUS[0] + 0.2, x + 0.5, ring_top + INP_BUS[1] - 0.2)
    shapes.box("Metal3", x - 0.8, ring_top + INP_BUS[0], x + 0.8, top + PAD_STRIP)
    pad(drawing, shapes, "inp", x, "top", top + PAD_STRIP)
    # inn pad straight up from its drop
    x = centre_x(PAD_COLUMN["inn"])
    shapes.box("Metal3", x - 0.8, ring_top + INN_BUS[0], x + 0.8, top + PAD_STRIP)
    pad(drawing, shapes, "inn", x, "top", top + PAD_STRIP)

    # bottom plates to the buses under the bottom ring
    ring_bottom = uy(0)
    for column in range(1, COLUMNS - 1):
        if column == MIDDLE:
            continue
        x = centre_x(column)
        track = bottom_track(kind(column, 1), column)
        tab_bottom = uy(1) - M5_OVER - 1.2
        shapes.box("Metal5", x - 1.0, tab_bottom, x + 1.0, uy(1))
        via_array(drawing, cell, "Via4", x - 0.85, tab_bottom + 0.15, x + 0.85, uy(1) - M5_OVER - 0.1)
        shapes.box("Metal4", x - 1.0, ring_bottom + track[0], x + 1.0, uy(1) - 0.5)
        via_array(drawing, cell, "Via3", x - 0.85, ring_bottom + track[0] + 0.2, x + 0.85, ring_bottom + track[1] - 0.2)
    cross(drawing, shapes, bus_left, bus_right, ring_bottom)
    # xp and xn pads straight down from the outer track
    for name in ("xp", "xn"):
        x = centre_x(PAD_COLUMN[name])
        shapes.box("Metal3", x - 0.8, 0.0, x + 0.8, ring_bottom + OUTER_BUS[1])
        pad(drawing, shapes, name, x, "bottom", 0.0)

    # vss pads near the four corners, stacked down from the ring's Metal5 in a MIM gap
    for column in (0, COLUMNS - 2):
        x = (ux(column) + SIDE + ux(column + 1)) / 2
        for side, y, edge in (("bottom", centre_y(0), 0.0), ("top", centre_y(ROWS - 1), top + PAD_STRIP)):
            via_array(drawing, cell, "Via4", x - 0.6, y - 1.0, x + 0.6, y + 1.0)
            shapes.box("Metal4", x - 0.8, y - 1.2, x + 0.8, y + 1.2)
            via_array(drawing, cell, "Via3", x - 0.6, y - 1.0, x + 0.6, y + 1.0)
            shapes.box("Metal3", x - 0.8, y - 1.2, x + 0.8, y + 1.2)
            shapes.box("Metal3", x - 0.8, min(y, edge), x + 0.8, max(y, edge))
            pad(drawing, shapes, "vss", x, side, edge)

    shapes.write()
    return cell


def pad(drawing, shapes, name, x, side, edge):
    """A Metal3 port pad touching the cell's top or bottom edge, labelled at its centre."""
    if side == "bottom":
        y0, y1 = edge, edge + PAD
    else:
        y0, y1 = edge - PAD, edge
    shapes.box("Metal3", x - PAD / 2, y0, x + PAD / 2, y1)
    drawing.label(shapes.cell, "Metal3", name, x, (y0 + y1) / 2)


def bottom_track(what, column):
    """The bottom-ring track that the bottom plates of a side column land on."""
    left = column < MIDDLE
    return OUTER_BUS if (what == "p") == left else INNER_BUS


def cross(drawing, shapes, left, right, ring_bottom):
    """The two bottom tracks, xp and xn exchanging them under the middle column.

    xp steps from the outer to the inner track on Metal3; xn passes under that step
    on Metal2. The swap makes the bottom wiring of xp the mirror image of that of xn.
    """
    cx = centre_x(MIDDLE)
    outer = (ring_bottom + OUTER_BUS[0], ring_bottom + OUTER_BUS[1])
    inner = (ring_bottom + INNER_BUS[0], ring_bottom + INNER_BUS[1])
    # xp: outer left, step at the centre, inner right
    shapes.box("Metal3", left, outer[0], cx + CROSS_STEP, outer[1])
    shapes.box("Metal3", cx - CROSS_STEP, outer[0], cx + CROSS_STEP, inner[1])
    shapes.box("Metal3", cx - CROSS_STEP, inner[0], right, inner[1])
    # xn: inner left, Metal2 under the step, outer right
    middle = (outer[1] + inner[0]) / 2
    x0, x1 = cx - CROSS_JUMP, cx + CROSS_JUMP
    shapes.box("Metal3", left, inner[0], x0 + 0.5, inner[1])
    shapes.box("Metal3", x0 - 0.5, middle - 0.5, x0 + 0.5, inner[1])
    shapes.box("Metal3", x1 - 0.5, outer[0], right, outer[1])
    shapes.box("Metal3", x1 - 0.5, outer[0], x1 + 0.5, middle + 0.5)
    for x in (x0, x1):
        via_array(drawing, shapes.cell, "Via2", x - 0.3, middle - 0.3, x + 0.3, middle + 0.3)
    shapes.box("Metal2", x0 - 0.5, middle - 0.5, x1 + 0.5, middle + 0.5)


def jump(drawing, shapes, x, y0, y1):
    """Metal3 wire dropped to Metal2 between y0 and y1 (the via centres)."""
    for y in (y0, y1):
        via_array(drawing, shapes.cell, "Via2", x - 0.3, y - 0.1, x + 0.3, y + 0.1)
        shapes.box("Metal3", x - 0.4, y - 0.3, x + 0.4, y + 0.3)
    shapes.box("Metal2", x - 0.4, y0 - 0.3, x + 0.4, y1 + 0.3)


def link_y(shapes, column, row):
    """Join a column's unit at row to the one above: bottom plates at both sides, top plates in the middle."""
    x, y = ux(column), uy(row)
    for x0, x1 in ((x - M5_OVER, x + 1.6), (x + SIDE - 1.6, x + SIDE + M5_OVER)):
        shapes.box("Metal5", x0, y + SIDE, x1, uy(row + 1))
    cx = centre_x(column)
    shapes.box("TopMetal1", cx - 1.0, y + SIDE - 1.0, cx + 1.0, uy(row + 1) + 1.0)


def link_x(shapes, column, row, bridge):
    """Join the unit at (column, row) to its right neighbour; the top plates too if bridge."""
    x, y = ux(column), uy(row)
    for y0, y1 in ((y - M5_OVER, y + 1.6), (y + SIDE - 1.6, y + SIDE + M5_OVER)):
        shapes.box("Metal5", x + SIDE, y0, ux(column + 1), y1)
    if bridge:
        cy = centre_y(row)
        shapes.box("TopMetal1", x + SIDE - 1.0, cy - 1.0, ux(column + 1) + 1.0, cy + 1.0)


def dummy_bridge_x(drawing, shapes, column, row):
    """Dummies at (column, row) and its right neighbour: plates merged, top tied to bottom."""
    x, y = ux(column), uy(row)
    shapes.box("Metal5", x + SIDE, y - M5_OVER, ux(column + 1), y + SIDE + M5_OVER)
    cy = centre_y(row)
    shapes.box("TopMetal1", x + SIDE - 1.0, cy - 2.0, ux(column + 1) + 1.0, cy + 2.0)
    gx = (x + SIDE + ux(column + 1)) / 2
    via_array(drawing, shapes.cell, "TopVia1", gx - 0.21, cy - 1.0, gx + 0.21, cy + 1.0)


def dummy_bridge_y(drawing, shapes, column, row):
    """Dummies at (column, row) and the one above: plates merged, top tied to bottom."""
    x, y = ux(column), uy(row)
    shapes.box("Metal5", x - M5_OVER, y + SIDE, x + SIDE + M5_OVER, uy(row + 1))
    cx = centre_x(column)
    shapes.box("TopMetal1", cx - 2.0, y + SIDE - 1.0, cx + 2.0, uy(row + 1) + 1.0)
    gy = (y + SIDE + uy(row + 1)) / 2
    via_array(drawing, shapes.cell, "TopVia1", cx - 1.0, gy - 0.21, cx + 1.0, gy + 0.21)
