"""pemlin_bias: bias lines of the OTA from the reference current on ibias.

Two rows: the PMOS devices in one vdd well at the top, the NMOS devices below
them.  The three PMOS devices with gates on ibias (XPNC, XREF, XPN) are alike,
side by side at one pitch and in one orientation.  Each PMOS drain sits above
the NMOS device it feeds, so that every join between the rows is one short
Metal2 drop onto a gate bar.
"""

from ota import PAD, Mos, Router

CELL = "pemlin_bias"

WIDTH = 60.6
HEIGHT = 9.3
LEFT = 2.0

NMOS_ROW = 2.5
PMOS_ROW = 5.6
NMOS_BAR = 4.1
PMOS_BAR = 5.0
WELL = (4.98, 9.05)
TAP = 7.4


def draw(drawing):
    cell = drawing.cell(CELL)
    r = Router(drawing, cell, HEIGHT)

    # outline, thick gate oxide over all
    r.box("prBoundary", 0, 0, WIDTH, HEIGHT)
    r.box("ThickGateOx", 0, 0, WIDTH, HEIGHT)

    # PMOS row: the ibias mirror at one pitch, then the vbpc diode pair
    pitch = 10.68 + 1.0
    pnc = Mos(drawing, cell, "pmosHV", 1, 10, 1, LEFT, PMOS_ROW)
    ref = Mos(drawing, cell, "pmosHV", 1, 10, 1, LEFT + pitch, PMOS_ROW)
    pn = Mos(drawing, cell, "pmosHV", 1, 10, 1, LEFT + 2 * pitch, PMOS_ROW)
    ppc = Mos(drawing, cell, "pmosHV", 2, 10, 2, pn.x1 + 1.5, PMOS_ROW)

    # NMOS row under the PMOS devices that feed it
    nnc = Mos(drawing, cell, "nmosHV", 2, 10, 2, LEFT, NMOS_ROW)
    nn = Mos(drawing, cell, "nmosHV", 1, 10, 1, pn.x0, NMOS_ROW)
    npc = Mos(drawing, cell, "nmosHV", 1, 10, 1, ppc.x0, NMOS_ROW)

    # vdd well and tap
    r.box("NWell", pnc.x0 - 0.62, WELL[0], ppc.x1 + 0.62, WELL[1])
    tap = drawing.device("ntap1", w="%gu" % (ppc.x1 - pnc.x0), l="1u")
    drawing.place(cell, tap, pnc.x0, TAP)
    tap_y = TAP + 0.5

    # substrate tie on vss
    tie = drawing.device("ptap1", w="%gu" % (WIDTH - 1.2), l="1u")
    drawing.place(cell, tie, 0.6, 0.5)
    tie_y = 1.0

    # gates
    for device in (pnc, ref, pn, ppc):
        r.gates(device, range(device.ng), PMOS_BAR, columns=8)
    for device in (nnc, nn, npc):
        r.gates(device, range(device.ng), NMOS_BAR, columns=8)
    r.bar(pnc.gate(0)[0], pn.gate(0)[1], PMOS_BAR)               # ibias
    r.bar(ppc.gate(0)[0], ppc.strip(2), PMOS_BAR)                # vbpc
    r.bar(nnc.strip(0), nnc.gate(1)[1], NMOS_BAR)                # vbnc
    r.bar(nn.strip(0), npc.gate(0)[1], NMOS_BAR)                 # vbn

    # sources to the tap and the tie
    for device in (pnc, ref, pn, ppc):
        r.extend(device, [0], tap_y)
    r.extend(nnc, [2], tie_y)
    r.extend(nn, [1], tie_y)
    r.extend(npc, [0], tie_y)

    # diodes: drains onto their own gate bars
    r.extend(ref, [1], PMOS_BAR)
    r.extend(ppc, [2], PMOS_BAR)
    r.extend(nn, [0], NMOS_BAR)
    r.extend(nnc, [0], NMOS_BAR)

    # drains across the rows
    for upper, lower_y, x in ((pnc, NMOS_BAR, pnc.strip(1)), (pn, NMOS_BAR, pn.strip(1))):
        middle = (upper.y0 + upper.y1) / 2
        r.via("Metal1", "Metal2", x, middle)
        r.via("Metal1", "Metal2", x, lower_y)
        r.vline("Metal2", x, lower_y, middle, 0.3)
    x = npc.strip(1)
    middle = (npc.y0 + npc.y1) / 2
    r.via("Metal1", "Metal2", x, middle)
    r.via("Metal1", "Metal2", x, PMOS_BAR)
    r.vline("Metal2", x, middle, PMOS_BAR, 0.3)

    # port pads
    for name, x, y in (("vbnc", 4.0, NMOS_BAR), ("ibias", 16.0, PMOS_BAR),
                       ("vbn", 27.0, NMOS_BAR), ("vbpc", 40.0, PMOS_BAR)):
        r.riser(x, 0.0, y, bottom_taps=[y])
        r.pad(name, x, top=False)
    for x in (1.2, WIDTH - 1.2):
        r.riser(x, 0.0, tie_y, bottom_taps=[tie_y])
        r.pad("vss", x, top=False)
    for x in (LEFT + 1.0, ppc.x1 - 1.0):
        r.riser(x, tap_y, HEIGHT, bottom_taps=[tap_y])
        r.pad("vdd", x, top=True)
    return cell
