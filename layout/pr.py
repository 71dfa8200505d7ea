"""pemlin_pr layout: balanced pseudo-resistor with replica-loop floating bias, reference ladder and settle switch.

Bands from the top: well W (settle switch, pair, replica), well X (follower, cascode, well driver, level
shift, gate capacitor), the NMOS band (mirror row, reference ladder, replica mirror), the vdd well (source
and reference chains, gate-loop mirror), and the code logic above the bottom pads.

The pair XMa1 XMa2 | s | XMb2 XMb1 is one hand-drawn Activ strip mirrored about s on the cell's axis. The
settle switch sits above it on the axis, and the replica XMq below it as two 10 um halves in the pair's
orientation, whose gate fingers run up into the pair's gate bars. s runs straight down the axis between the
halves to the follower gates. The ladder is 13 rows, one a bit, of rung, leg b and leg a side by side in one
orientation; the gates of each column form one poly plane with the mirror row above. Every other device is
a kit PCell.

Ports a and b have pads on the top edge, s, w and x small pads on their nets, and the other ports pads on the
bottom edge. The inner nets g, replica_drain and return are labelled for the benches.
"""
from common import Mos

CELL = "pemlin_pr"

# Columns of the 10 um gate devices (Activ left edges), their strip centres and the cell's axis
COLUMNS = [4.0, 15.4, 26.8, 38.2]
LEFT, RIGHT = 0.15, 10.53
AXIS = 26.44

# Rows (Activ bottom edges), from the bottom
TIE_Y, LOGIC_N, LOGIC_P, TAP_Y = 1.5, 3.3, 4.9, 6.0
ROW_A, ROW_B, ROW_C, REPLICA_ROW = 8.3, 11.3, 14.3, 16.6
LADDER, LADDER_PITCH = 18.3, 1.5   # row 12 of the ladder; row k lies 12 - k pitches higher
MIRROR_ROW = 37.8
GATE_CAP_ROW, LEVEL_ROW, FOLLOWER_ROW = 41.1, 51.9, 53.6
REPLICA_Y = 61.7
PAIR_Y = REPLICA_Y + 1.32
SWITCH_Y = PAIR_Y + 0.84
TOP = SWITCH_Y + 2.4

# Metal3 trunks
REPLICA_X, W_X, VSS_X = 0.6, 1.2, 1.8
G_X, X_X, SETTLE_GATE_X = 38.85, 49.9, 51.0

# Ladder rows whose leg ends on a switch rather than on vdd, with that switch's logic cell
SWITCHED = {10: 0, 9: 1, 8: 2, 2: 3}
LOGIC = [("c0", "inverse0"), ("c1", "inverse1"), ("c2", "inverse2"), ("settle", "settle_gate")]
LOGIC_X = [28.0, 32.5, 37.5, 42.5]
PADS = {"vss": 1.8, "vbn": 9.0, "vbp": 20.0, "vdd": 24.5}


def draw(drawing):
    """Draw pemlin_pr and return its cell."""
    d = drawing
    cell = d.cell(CELL)

    def box(layer, x0, y0, x1, y1):
        d.box(cell, layer, x0, y0, x1, y1)

    def wire(layer, points, width=None):
        d.wire(cell, layer, points, width or (0.16 if layer == "Metal1" else 0.2))

    def mos(kind, w, l, x, y, ng=1):
        return Mos(d, cell, kind, w, l, x, y, ng)

    def tap(kind, x, y, w, l=1.0):
        d.place(cell, d.device(kind, w="%gu" % w, l="%gu" % l), x, y)

    def contact(x, y, tab=0.0):
        """A poly contact; tab widens its Metal1 to the minimum area where no wire joins it."""
        d.via(cell, "GatPoly", "Metal1", x, y)
        if tab:
            box("Metal1", x - tab, y - 0.105, x + tab, y + 0.105)

    def via(x, y, bottom="Metal1", top="Metal2", n=1):
        """A via stack; each inner metal gets a patch, as the stack's own is under the minimum area."""
        d.via(cell, bottom, top, x, y, n, n)
        metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
        for metal in metals[metals.index(bottom) + 1:metals.index(top)]:
            box(metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def pad(name, x, y, size=1.0):
        box("Metal3", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        d.label(cell, "Metal3", name, x, y)

    def mirrored(x):
        return 2 * AXIS - x

    # Well W: pair a | XMa1 | XMa2 | s | XMb2 | XMb1 | b, gates joined below each side by a bar
    edges = [AXIS - 20.83, AXIS - 20.49, AXIS - 10.49, AXIS - 10.19, AXIS - 0.19]
    edges += [mirrored(x) for x in reversed(edges)]
    box("Activ", edges[0], PAIR_Y, edges[-1], PAIR_Y + 0.3)
    box("pSD", edges[0] - 0.18, PAIR_Y - 0.4, edges[-1] + 0.18, PAIR_Y + 0.7)
    for k in (1, 3, 5, 7):
        box("GatPoly", edges[k], PAIR_Y - 0.25, edges[k + 1], PAIR_Y + 0.48)
    for k in (1, 5):
        box("GatPoly", edges[k], PAIR_Y - 0.25, edges[k + 3], PAIR_Y - 0.07)
    ends = {"a": AXIS - 20.68, "s": AXIS, "b": AXIS + 20.68}
    for x in ends.values():
        box("Cont", x - 0.08, PAIR_Y + 0.07, x + 0.08, PAIR_Y + 0.23)
        box("Metal1", x - 0.08, PAIR_Y + 0.02, x + 0.08, PAIR_Y + 0.28)

    # Settle switch on the axis; a and b reach it on one Metal2 run each and leave for their pads
    switch = mos("pmosHV", 0.3, 0.4, AXIS - 0.54, SWITCH_Y)
    run = PAIR_Y + 0.55
    for net, x_pair, x_switch in (("a", ends["a"], switch.strips[0]), ("b", ends["b"], switch.strips[1])):
        wire("Metal1", [(x_pair, PAIR_Y + 0.1), (x_pair, run)])
        wire("Metal1", [(x_switch, SWITCH_Y + 0.1), (x_switch, run)])
        via(x_switch, run)
        via(x_pair, run, top="Metal3")
        wire("Metal2", [(x_pair, run), (x_switch, run)], 0.3)
        wire("Metal3", [(x_pair, run), (x_pair, TOP - 0.5)], 0.3)
        pad(net, x_pair, TOP - 0.5)
    # The settle gate track spans both halves, so that a and b see it alike
    track = TOP - 1.4
    contact(AXIS, SWITCH_Y + 0.56)
    wire("Metal1", [(AXIS, SWITCH_Y + 0.56), (AXIS, track)])
    via(AXIS, track)
    wire("Metal2", [(mirrored(SETTLE_GATE_X), track), (SETTLE_GATE_X, track)], 0.3)
    via(SETTLE_GATE_X, track, "Metal2", "Metal3")

    # Replica halves under the pair: sources to the w bus, drains to the replica bus. Each bus leaves for
    # its trunk on a Metal3 drop at its left end, with a twin drop at the right end, and runs to the trunk
    # lower down, so that a and b see the same metal.
    halves = [mos("pmosHV", 10, 1, x, REPLICA_Y, ng=10) for x in (AXIS - 17.39, AXIS + 3.29)]
    w_bus, replica_bus, g_link = REPLICA_Y - 1.05, REPLICA_Y - 0.45, REPLICA_Y - 1.6
    for half in halves:
        for k, x in enumerate(half.strips):
            wire("Metal1", [(x, REPLICA_Y + 0.1), (x, replica_bus if k % 2 else w_bus)])
            via(x, replica_bus if k % 2 else w_bus)
    w_end, replica_end = AXIS - 18.61, halves[0].strips[1]
    for x in (w_end, mirrored(w_end)):
        tap("ntap1", x - 0.5, REPLICA_Y, 1, 0.7)
        wire("Metal1", [(x, REPLICA_Y + 0.35), (x, w_bus)], 0.3)
        via(x, w_bus)
    for x_trunk, y_bus, x_end, y_run in ((W_X, w_bus, w_end, REPLICA_Y - 2.1),
                                         (REPLICA_X, replica_bus, replica_end, REPLICA_Y - 2.65)):
        wire("Metal2", [(x_end, y_bus), (mirrored(x_end), y_bus)], 0.3)
        for x in (x_end, mirrored(x_end)):
            via(x, y_bus, "Metal2", "Metal3")
            wire("Metal3", [(x, y_bus), (x, y_run)], 0.3)
        for x in (x_trunk, x_end):
            via(x, y_run, "Metal2", "Metal3")
        wire("Metal2", [(x_trunk, y_run), (x_end, y_run)], 0.3)
    # g: one replica finger a side to a Metal2 link under the halves, symmetric about the axis
    for x in (mirrored(G_X), G_X):
        contact(x, REPLICA_Y - 0.22)
        wire("Metal1", [(x, REPLICA_Y - 0.22), (x, g_link)])
        via(x, g_link)
    wire("Metal2", [(mirrored(G_X), g_link), (G_X, g_link)], 0.3)
    via(G_X, g_link, "Metal2", "Metal3")
    # Pads of s on the axis and of w on its drop, with an unlabelled twin on the other drop
    via(AXIS, REPLICA_Y + 0.5, top="Metal3")
    pad("s", AXIS, REPLICA_Y + 0.5, 0.6)
    box("Metal3", mirrored(w_end) - 0.5, w_bus - 0.5, mirrored(w_end) + 0.5, w_bus + 0.5)
    pad("w", w_end, w_bus)
    box("NWell", edges[0] - 0.62, REPLICA_Y - 0.62, edges[-1] + 0.62, SWITCH_Y + 0.92)

    # Well X: gate capacitor XMcg; level shift XMl between two ties; well driver | follower | cascode
    gate_cap = mos("pmosHV", 20, 10, AXIS - 10.63, GATE_CAP_ROW, ng=2)
    level = mos("pmosHV", 0.3, 10, 24.7, LEVEL_ROW)
    for x in (gate_cap.x0, gate_cap.x1 - 1.0):
        tap("ntap1", x, LEVEL_ROW, 1)
    follower = mos("pmosHV", 20, 1, AXIS - 2.91, FOLLOWER_ROW, ng=4)
    driver = mos("pmosHV", 10, 1.5, follower.x0 - 4.78, FOLLOWER_ROW, ng=2)
    cascode = mos("pmosHV", 20, 1, follower.x1 + 0.72, FOLLOWER_ROW, ng=4)
    bar = FOLLOWER_ROW + 5.26
    for device in (driver, follower, cascode):
        box("GatPoly", device.gates[0][0], bar - 0.19, device.gates[-1][1], bar + 0.19)
    # s onto the follower gates, w onto the driver's gates and drain
    contact(AXIS, bar)
    wire("Metal1", [(AXIS, bar), (AXIS, PAIR_Y + 0.1)])
    contact(driver.strips[1], bar)
    wire("Metal1", [(driver.strips[1], FOLLOWER_ROW + 4.9), (driver.strips[1], bar)])
    via(driver.strips[1], FOLLOWER_ROW + 2.4)
    wire("Metal2", [(W_X, FOLLOWER_ROW + 2.4), (driver.strips[1], FOLLOWER_ROW + 2.4)], 0.3)
    # x and drain buses across the row; the cascode's vss strips drop over the shift and the capacitor
    # to the tie under the mirror row
    x_bus, drain_bus = FOLLOWER_ROW + 0.5, FOLLOWER_ROW + 4.5
    for x in follower.strips[::2] + driver.strips[::2]:
        via(x, x_bus)
    for x in follower.strips[1::2] + cascode.strips[::2]:
        via(x, drain_bus)
    wire("Metal2", [(follower.strips[1], drain_bus), (cascode.strips[-1], drain_bus)], 0.3)
    wire("Metal2", [(gate_cap.strips[0], x_bus), (X_X, x_bus)], 0.3)
    via(X_X, x_bus, "Metal2", "Metal3")
    for x in cascode.strips[1::2]:
        wire("Metal1", [(x, FOLLOWER_ROW + 0.1), (x, MIRROR_ROW + 1.75)])
    # x from the capacitor's strips, the shift's source and the ties
    middle = GATE_CAP_ROW + 5.0
    for x in gate_cap.strips:
        via(x, middle)
    wire("Metal2", [(gate_cap.strips[0], middle), (gate_cap.strips[2], middle)], 0.3)
    for x in (gate_cap.strips[0], gate_cap.strips[2]):
        wire("Metal2", [(x, middle), (x, x_bus)], 0.3)
    via(gate_cap.x0 + 0.3, LEVEL_ROW + 0.5)
    via(gate_cap.x1 - 0.15, LEVEL_ROW + 0.5)
    via(level.strips[0], LEVEL_ROW + 0.15)
    box("Metal1", level.strips[0] - 0.145, LEVEL_ROW - 0.2, level.strips[0] + 0.145, LEVEL_ROW + 0.3)
    wire("Metal2", [(level.strips[0], LEVEL_ROW + 0.15), (level.strips[0], x_bus)], 0.3)
    # g from the capacitor's gate bar
    box("GatPoly", gate_cap.gates[0][0], GATE_CAP_ROW - 0.43, gate_cap.gates[1][1], GATE_CAP_ROW - 0.07)
    x = gate_cap.gates[1][1] - 0.3
    contact(x, GATE_CAP_ROW - 0.22, 0.25)
    via(x, GATE_CAP_ROW - 0.22)
    wire("Metal2", [(x, GATE_CAP_ROW - 0.22), (G_X, GATE_CAP_ROW - 0.22)], 0.3)
    via(G_X, GATE_CAP_ROW - 0.22, "Metal2", "Metal3")
    # level: the shift's gate and drain, the cascode gates and the sink's drain on one Metal3 riser
    level_x = COLUMNS[2] + RIGHT
    x = level.gates[0][1] - 0.2
    box("GatPoly", x - 0.2, LEVEL_ROW - 0.37, x + 0.2, LEVEL_ROW)
    contact(x, LEVEL_ROW - 0.22)
    wire("Metal1", [(x, LEVEL_ROW - 0.22), (level.strips[1], LEVEL_ROW - 0.22), (level.strips[1], LEVEL_ROW + 0.2)])
    via(level.strips[1], LEVEL_ROW + 0.15, top="Metal3")
    wire("Metal3", [(level.strips[1], LEVEL_ROW + 0.15), (level_x, LEVEL_ROW + 0.15)], 0.3)
    contact(cascode.gates[-1][1] - 0.5, bar)
    wire("Metal1", [(cascode.gates[-1][1] - 0.5, bar), (level_x, bar)])
    via(level_x, bar, top="Metal3")
    via(level_x, MIRROR_ROW + 0.8, top="Metal3")
    wire("Metal3", [(level_x, MIRROR_ROW + 0.8), (level_x, bar)], 0.3)
    box("NWell", gate_cap.x0 - 0.62, GATE_CAP_ROW - 0.62, gate_cap.x1 + 0.62, FOLLOWER_ROW + 5.62)

    # Mirror row: well sinks XMv1 XMv2, level sink XMh and the reference diode XMn, gates on mirror
    mirror = [mos("nmosHV", w, 10, x, MIRROR_ROW) for w, x in zip((1, 1, 1, 4), COLUMNS)]
    tie = MIRROR_ROW + 1.5
    tap("ptap1", 2.3, tie, 35.6, 0.5)
    for device in mirror[:3]:
        wire("Metal1", [(device.strips[0], MIRROR_ROW + 0.9), (device.strips[0], tie + 0.25)])
    wire("Metal1", [(mirror[3].strips[0], tie + 0.25), (mirror[3].x0 - 0.7, tie + 0.25)])
    for device in mirror[:2]:
        via(device.strips[1], MIRROR_ROW + 0.8)
        wire("Metal2", [(device.strips[1], MIRROR_ROW + 0.8), (device.strips[1], MIRROR_ROW + 2.3)], 0.3)
    wire("Metal2", [(W_X, MIRROR_ROW + 2.3), (mirror[1].strips[1], MIRROR_ROW + 2.3)], 0.3)
    for y in (MIRROR_ROW + 2.3, FOLLOWER_ROW + 2.4):
        via(W_X, y, "Metal2", "Metal3")
    wire("Metal3", [(W_X, MIRROR_ROW + 2.3), (W_X, REPLICA_Y - 2.1)], 0.3)
    x = mirror[3].gates[0][1] - 0.15
    box("GatPoly", x - 0.15, mirror[3].y1, x + 0.15, mirror[3].y1 + 0.37)
    contact(x, mirror[3].y1 + 0.22)
    wire("Metal1", [(mirror[3].strips[1], mirror[3].y1 - 0.1), (mirror[3].strips[1], mirror[3].y1 + 0.22),
                    (x, mirror[3].y1 + 0.22)])
    box("GatPoly", COLUMNS[0] + 0.34, MIRROR_ROW - 0.68, COLUMNS[3] + 10.34, MIRROR_ROW - 0.07)

    # Ladder: row k holds rung k+1, leg k b and leg k a, each with its source on the left strip
    def row_y(k):
        return LADDER + (12 - k) * LADDER_PITCH

    ladder_end = COLUMNS[2] + RIGHT
    for k in range(13):
        y = row_y(k)
        for column in (0, 1, 2) if k <= 10 else (1, 2):
            mos("nmosHV", 0.75, 10, COLUMNS[column], y)
            if k > 0 and (column or k <= 10):
                box("GatPoly", COLUMNS[column] + 0.34, y + 0.75, COLUMNS[column] + 10.34, row_y(k - 1))
        # leg b drain to leg a source
        box("Metal1", COLUMNS[1] + 10.45, y + 0.2, COLUMNS[2] + 0.23, y + 0.55)
        # rung node: from the rung's drain down to the next rung's source and the next leg b's source
        gap = y - LADDER_PITCH / 4
        if k <= 10:
            wire("Metal1", [(COLUMNS[0] + RIGHT, y), (COLUMNS[0] + RIGHT, gap), (COLUMNS[1] + LEFT, gap),
                            (COLUMNS[1] + LEFT, y - 0.75)])
        if k < 10:
            wire("Metal1", [(COLUMNS[0] + RIGHT, gap), (COLUMNS[0] + LEFT, gap), (COLUMNS[0] + LEFT, y - 0.75)])
        if k == 11:
            wire("Metal1", [(COLUMNS[1] + LEFT, y), (COLUMNS[1] + LEFT, y - 0.75)])
        # leg a drain: a switch's trunk, g, or the vdd line
        middle = y + 0.375
        if k in SWITCHED:
            trunk = LOGIC_X[SWITCHED[k]] + 2.98
            wire("Metal1", [(ladder_end, middle), (trunk, middle)])
            via(trunk, middle, top="Metal3")
            wire("Metal3", [(trunk, middle), (trunk, LOGIC_P + 0.1)], 0.3)
        elif k == 12:
            wire("Metal1", [(ladder_end, middle), (G_X, middle)])
            via(G_X, middle, top="Metal3")
        else:
            via(ladder_end, middle)
    wire("Metal2", [(ladder_end, row_y(0) + 0.375), (ladder_end, TAP_Y + 0.5)], 0.3)
    # rung 0 is vss
    top_gap = row_y(0) + 1.125
    wire("Metal1", [(2.8, top_gap), (COLUMNS[1] + LEFT, top_gap)])
    for x in (COLUMNS[0] + LEFT, COLUMNS[1] + LEFT):
        wire("Metal1", [(x, top_gap), (x, row_y(0) + 0.65)])
    # mirror from the reference chain, onto the last column's poly under the ladder
    x = COLUMNS[2] + 0.8
    box("GatPoly", x - 0.3, LADDER - 0.55, x + 0.3, LADDER)
    contact(x, LADDER - 0.4)
    wire("Metal1", [(x, LADDER - 0.4), (COLUMNS[3] + RIGHT, LADDER - 0.4), (COLUMNS[3] + RIGHT, ROW_C + 0.9)])
    tap("ptap1", 2.3, REPLICA_ROW, 1, tie - REPLICA_ROW)
    tap("ptap1", COLUMNS[2] + 1.2, REPLICA_ROW, 8)

    # Replica mirror XMqd XMqm above the gate-loop mirror XMpm XMpd, each pair side by side
    qd, qm = (mos("nmosHV", 1, 8, x, REPLICA_ROW) for x in COLUMNS[:2])
    pm, pd = (mos("pmosHV", 1, 8, x, ROW_C) for x in COLUMNS[:2])
    box("GatPoly", qd.gates[0][0], REPLICA_ROW - 0.37, qm.gates[0][1], REPLICA_ROW - 0.07)
    box("GatPoly", pm.gates[0][0], ROW_C + 1.07, pd.strips[1] + 0.15, ROW_C + 1.37)
    contact(qd.strips[1], REPLICA_ROW - 0.22)
    via(qd.strips[1], REPLICA_ROW - 0.22)
    wire("Metal1", [(qd.strips[1], REPLICA_ROW - 0.22), (qd.strips[1], REPLICA_ROW + 0.2)])
    wire("Metal2", [(REPLICA_X, REPLICA_ROW - 0.22), (qd.strips[1], REPLICA_ROW - 0.22)], 0.3)
    via(REPLICA_X, REPLICA_ROW - 0.22, "Metal2", "Metal3")
    wire("Metal3", [(REPLICA_X, REPLICA_ROW - 0.22), (REPLICA_X, REPLICA_Y - 2.65)], 0.3)
    contact(pd.strips[1], ROW_C + 1.22)
    wire("Metal1", [(pd.strips[1], ROW_C + 0.9), (pd.strips[1], REPLICA_ROW + 0.1)])
    # sources: vss to the ties, vdd to the vdd line; XMpm's drain (g) on Metal4 to the g trunk
    wire("Metal1", [(2.8, REPLICA_ROW + 0.5), (qd.strips[0], REPLICA_ROW + 0.5)], 0.2)
    for x in (qd.strips[0], qm.strips[0], COLUMNS[2] + 1.7):
        via(x, REPLICA_ROW + 0.7)
    wire("Metal2", [(qd.strips[0], REPLICA_ROW + 0.7), (COLUMNS[2] + 1.7, REPLICA_ROW + 0.7)], 0.3)
    for x in (pm.strips[0], pd.strips[0]):
        via(x, ROW_C + 0.2)
    wire("Metal2", [(pm.strips[0], ROW_C + 0.2), (pd.strips[0], ROW_C + 0.2)])
    via(pm.strips[1], ROW_C + 0.8, top="Metal4")
    wire("Metal4", [(pm.strips[1], ROW_C + 0.8), (G_X, ROW_C + 0.8)], 0.3)
    via(G_X, ROW_C + 0.8, "Metal3", "Metal4")

    # Well vdd: source chain XMs1-5 and reference chain XMr1-5, gates on vbp
    sources = [mos("pmosHV", 2.25, 10, x, ROW_A) for x in COLUMNS] + [mos("pmosHV", 2.25, 10, COLUMNS[3], ROW_B)]
    references = [mos("pmosHV", 1, 10, x, ROW_B + 1.25) for x in COLUMNS[:3]]
    references += [mos("pmosHV", 1, 10, x, ROW_C) for x in COLUMNS[2:]]
    for chain in (sources[:4], references[:3], references[3:]):
        for left, right in zip(chain, chain[1:]):
            y = (left.y0 + left.y1) / 2
            box("Metal1", left.strips[1] - 0.08, y - 0.15, right.strips[0] + 0.08, y + 0.15)
    for lower, upper in ((sources[3], sources[4]), (references[2], references[3])):
        gap = lower.y1 + 0.375
        wire("Metal1", [(lower.strips[1], lower.y1 - 0.1), (lower.strips[1], gap), (upper.strips[0], gap),
                        (upper.strips[0], upper.y0 + 0.1)])
    for column, x in enumerate(COLUMNS):
        box("GatPoly", x + 0.34, ROW_A + 2.25, x + 10.34, ROW_C if column >= 2 else ROW_B + 1.25)
    box("GatPoly", COLUMNS[0] + 0.34, ROW_A - 0.85, COLUMNS[3] + 10.34, ROW_A - 0.15)
    contact(PADS["vbp"], ROW_A - 0.5, 0.25)
    via(PADS["vbp"], ROW_A - 0.5, top="Metal3")
    wire("Metal3", [(PADS["vbp"], 0.5), (PADS["vbp"], ROW_A - 0.5)], 0.3)
    tap("ntap1", COLUMNS[0], TAP_Y, 44.88)
    wire("Metal1", [(COLUMNS[0] + LEFT, TAP_Y + 0.5), (COLUMNS[0] + LEFT, ROW_C + 0.9)])
    via(ladder_end, TAP_Y + 0.5)
    # x from the last source to its trunk
    y = (sources[4].y0 + sources[4].y1) / 2
    wire("Metal1", [(sources[4].strips[1], y), (X_X, y)])
    via(X_X, y, top="Metal3")
    wire("Metal3", [(X_X, y), (X_X, x_bus)], 0.3)
    pad("x", X_X, x_bus - 1.0)
    box("NWell", COLUMNS[0] - 0.62, LOGIC_P - 0.62, COLUMNS[3] + 11.3, ROW_C + 1.62)

    # Code logic: per bit an inverter across the well edge and the switch pair that steers its leg
    gate_y, g_bus = (LOGIC_N + 0.3 + LOGIC_P) / 2, LOGIC_P + 0.8
    for (input_net, output_net), u in zip(LOGIC, LOGIC_X):
        mos("pmosHV", 0.3, 0.4, u, LOGIC_P)
        mos("nmosHV", 0.3, 0.45, u, LOGIC_N)
        steer = mos("nmosHV", 0.6, 0.45, u + 2.0, LOGIC_N, ng=2)
        # inverter: input on the joined gates, output on the left strips, supplies up and down
        box("GatPoly", u + 0.34, LOGIC_N + 0.3, u + 0.74, LOGIC_P)
        contact(u + 0.54, gate_y)
        wire("Metal1", [(u + 0.54, gate_y), (u + 1.5, gate_y)])
        via(u + 1.5, gate_y, top="Metal3")
        wire("Metal3", [(u + 1.5, 0.5), (u + 1.5, gate_y)], 0.3)
        pad(input_net, u + 1.5, 0.5)
        wire("Metal1", [(u + 0.15, LOGIC_N + 0.1), (u + 0.15, LOGIC_P + 0.2)])
        wire("Metal1", [(u + 0.93, LOGIC_P + 0.2), (u + 0.93, TAP_Y + 0.5)])
        wire("Metal1", [(u + 0.98, LOGIC_N + 0.1), (u + 0.98, TIE_Y + 0.5)])
        # switch pair g | leg | vdd: the input steers the leg to g, the output to vdd
        for x in (sum(steer.gates[0]) / 2, sum(steer.gates[1]) / 2):
            contact(x, LOGIC_N - 0.22)
            via(x, LOGIC_N - 0.22)
            box("Metal1", x - 0.13, LOGIC_N - 0.54, x + 0.13, LOGIC_N - 0.12)
        via(u + 0.15, LOGIC_N + 0.5)
        wire("Metal2", [(u + 1.5, gate_y), (u + 1.5, LOGIC_N - 0.22), (u + 2.565, LOGIC_N - 0.22)])
        out_end = SETTLE_GATE_X if output_net == "settle_gate" else u + 3.395
        wire("Metal2", [(u + 0.15, LOGIC_N + 0.5), (u + 0.15, LOGIC_N - 0.65), (out_end, LOGIC_N - 0.65)])
        wire("Metal2", [(u + 3.395, LOGIC_N - 0.65), (u + 3.395, LOGIC_N - 0.22)])
        wire("Metal1", [(steer.strips[0], LOGIC_N + 0.1), (steer.strips[0], g_bus)])
        via(steer.strips[0], g_bus)
        wire("Metal1", [(steer.strips[1], LOGIC_N + 0.1), (steer.strips[1], LOGIC_P + 0.1)])
        via(steer.strips[1], LOGIC_P + 0.1, top="Metal3")
        wire("Metal1", [(steer.strips[2], LOGIC_N + 0.1), (steer.strips[2], TAP_Y + 0.5)])
    wire("Metal2", [(LOGIC_X[0] + 2.15, g_bus), (LOGIC_X[3] + 2.15, g_bus)], 0.3)
    via(G_X, g_bus, "Metal2", "Metal3")
    wire("Metal3", [(G_X, g_link), (G_X, g_bus)], 0.3)
    via(SETTLE_GATE_X, LOGIC_N - 0.65, "Metal2", "Metal3")
    wire("Metal3", [(SETTLE_GATE_X, LOGIC_N - 0.65), (SETTLE_GATE_X, track)], 0.3)

    # vss tie and trunk; vdd, vss, vbn and vbp pads
    tap("ptap1", 2.3, TIE_Y, COLUMNS[3] + 10.68 - 2.3)
    for y in (TIE_Y + 0.5, 30.0):
        wire("Metal1", [(VSS_X, y), (2.8, y)], 0.3)
        via(VSS_X, y, top="Metal3")
    wire("Metal3", [(VSS_X, 0.5), (VSS_X, 30.0)], 0.3)
    via(PADS["vdd"], TAP_Y + 0.5, top="Metal3")
    wire("Metal3", [(PADS["vdd"], 0.5), (PADS["vdd"], TAP_Y + 0.5)], 0.3)
    for net, x in PADS.items():
        pad(net, x, 0.5)

    # Inner nets for the benches; thick gate oxide over everything
    d.label(cell, "Metal3", "g", G_X, 20.0)
    d.label(cell, "Metal3", "replica_drain", REPLICA_X, 30.0)
    d.label(cell, "Metal1", "return", pd.strips[1], REPLICA_ROW - 0.6)
    outline = cell.dbbox()
    box("ThickGateOx", outline.left, TIE_Y - 0.3, outline.right, TOP - 0.8)
    return cell
