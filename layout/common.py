"""Drawing helpers shared by the pemlin layout: kit PCells, layers, wires and labels."""
import atexit
import os
import shutil
import sys
import tempfile

_KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [_KIT_PYTHON, os.path.join(_KIT_PYTHON, "pycell4klayout-api/source/python")]

# The kit's PCell library writes its preprocessed modules under fixed names in
# the temp folder and removes them, so two layout runs at once (the planted
# faults' builds) break each other. Each run gets a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pemlin_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.label": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.label": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.label": (30, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.label": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.label": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.label": (126, 25),
    "prBoundary": (189, 4),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


class Drawing:
    """One GDS layout in micrometres, with a cache of kit PCells by parameters."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self._devices = {}

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def cell(self, name):
        return self.layout.create_cell(name)

    # kit devices

    def device(self, kind, **parameters):
        """A kit PCell such as pmosHV, nmosHV, cmim, rhigh, ntap1, ptap1 or via_stack."""
        values = {key: str(value) if not isinstance(value, int) else value for key, value in parameters.items()}
        key = (kind, tuple(sorted(values.items())))
        if key not in self._devices:
            self._devices[key] = self.layout.create_cell(kind, "SG13_dev", values)
        return self._devices[key]

    def place(self, parent, child, x=0.0, y=0.0, rotation=0, mirror=False):
        """Place child at (x, y) um; rotation in degrees (multiple of 90), mirror about the x axis first."""
        transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        return parent.insert(db.DCellInstArray(child.cell_index(), transform))

    def bbox(self, cell, layer=None):
        """Bounding box in um, of the whole cell or of one layer."""
        if layer is None:
            return cell.dbbox()
        return cell.dbbox_per_layer(self.layer(layer))

    # shapes

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.layer(layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def wire(self, cell, layer, points, width):
        """Straight segments through points [(x, y), ...] um, square ends extended by half the width."""
        path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        cell.shapes(self.layer(layer)).insert(path.polygon())

    def via(self, cell, bottom, top, x, y, columns=1, rows=1):
        """The kit's via_stack centred at (x, y); bottom may be Activ or GatPoly."""
        stack = self.device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                            vt1_columns=columns, vt1_rows=rows, vt2_columns=columns, vt2_rows=rows)
        return self.place(cell, stack, x, y)

    def label(self, cell, metal, text, x, y):
        """A port or net name on metal; the point must lie on a shape of that metal in this cell or below."""
        cell.shapes(self.layer(metal + ".label")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


class Mos:
    """A kit MOS PCell placed by the lower left corner of its Activ, with its terminals in the parent's um.

    strips: centres of the source and drain Metal1 strips, left to right; gates: (left, right) of each GatPoly
    finger; x0, y0, x1, y1: the Activ box.
    """

    def __init__(self, drawing, cell, kind, w, l, x, y, ng=1):
        device = drawing.device(kind, w="%gu" % w, l="%gu" % l, ng=ng)
        drawing.place(cell, device, x, y)
        activ = drawing.bbox(device, "Activ")
        self.x0, self.y0, self.x1, self.y1 = x, y, x + activ.right, y + activ.top
        self.strips = sorted(x + s.dbbox().center().x for s in device.shapes(drawing.layer("Metal1")).each())
        self.gates = sorted((x + s.dbbox().left, x + s.dbbox().right)
                            for s in device.shapes(drawing.layer("GatPoly")).each())


def snap(value):
    """A coordinate on the 5 nm grid, in um."""
    return round(value * 200) / 200


class Regions:
    """Boxes collected as one region per layer on the 5 nm grid, merged and written at the end."""

    def __init__(self, drawing, cell):
        self.drawing = drawing
        self.cell = cell
        self.regions = {}

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.regions.setdefault(layer, db.Region()).insert(box.to_itype(self.drawing.layout.dbu))

    def write(self):
        for layer, region in self.regions.items():
            self.cell.shapes(self.drawing.layer(layer)).insert(region.merged())


def labels(drawing, cell):
    """{name: [(metal, x, y), ...]} for every label drawn in cell itself, in the cell's um."""
    found = {}
    for metal in METALS:
        index = drawing.layer(metal + ".label")
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                found.setdefault(text.string, []).append((metal, text.x, text.y))
    return found
