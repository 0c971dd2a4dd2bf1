# -----------------------------------------------------------------------------
# plain_cell.py  drawing helpers of the detector's and load_caps' layouts
# -----------------------------------------------------------------------------
# Imported by layout/detector.py and layout/load_caps.py; not run alone.
# A top cell drawn rectangle by rectangle at explicit coordinates in um: shapes on
# the kit's drawing layers, kit PCells (library SG13_dev) placed by their origin,
# centred cut arrays, metal stacks with their cuts, and ports (pin shape and text).
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
       "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
        "TopMetal1": (126, 25)}

# cut size, cut space, and the inset that gives both metals their enclosure
CUTS = {
    "Cont": (0.16, 0.18, 0.07),
    "Via1": (0.19, 0.22, 0.05), "Via2": (0.19, 0.22, 0.05),
    "Via3": (0.19, 0.22, 0.05), "Via4": (0.19, 0.22, 0.05),
    "TopVia1": (0.42, 0.42, 0.42),  # TopMetal1 encloses TopVia1 by 0.42 (TV1.d)
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def um(value):
    return int(round(value * 1000))


class PlainCell:
    """A layout with one top cell, named as the script that draws it."""

    def __init__(self, name):
        self.name = name
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        """One rectangle on a drawing layer."""
        self.top.shapes(self.ly.layer(*LAYERS[layer])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def place(self, pcell, params, x, y):
        """A kit PCell with its origin at (x, y)."""
        cell = self.ly.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"{self.name}.py: the kit has no PCell {pcell}")
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    def cuts(self, layer, x1, y1, x2, y2):
        """Fill a box with as many cuts as fit inside its enclosure, centred."""
        size, space, inset = (um(v) for v in CUTS[layer])
        box = [um(x1) + inset, um(y1) + inset, um(x2) - inset, um(y2) - inset]
        counts = [(box[2] - box[0] + space) // (size + space), (box[3] - box[1] + space) // (size + space)]
        if layer.startswith("Via") and min(counts) > 3:
            space = um(0.29)  # Vn.b1: arrays of more than 3 x 3 cuts
            counts = [(box[2] - box[0] + space) // (size + space), (box[3] - box[1] + space) // (size + space)]
        if min(counts) < 1:
            raise SystemExit(f"{self.name}.py: no room for {layer} in ({x1}, {y1}, {x2}, {y2})")
        starts = []
        for axis in (0, 1):
            span = counts[axis] * size + (counts[axis] - 1) * space
            slack = box[axis + 2] - box[axis] - span
            starts.append(box[axis] + (slack // 2) // 5 * 5)  # 5 nm grid
        shapes = self.top.shapes(self.ly.layer(*LAYERS[layer]))
        for i in range(counts[0]):
            for j in range(counts[1]):
                x = starts[0] + i * (size + space)
                y = starts[1] + j * (size + space)
                shapes.insert(db.Box(x, y, x + size, y + size))

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal on every level from low to high over one box, with the cuts between."""
        levels = STACK[STACK.index(low):STACK.index(high) + 1]
        for metal in levels:
            self.rect(metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            self.cuts(VIA_ABOVE[metal], x1, y1, x2, y2)

    def label(self, metal, x1, y1, x2, y2, name):
        """A port: pin shape and text on the metal that carries the net."""
        self.top.shapes(self.ly.layer(*PIN[metal])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        text = db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.top.shapes(self.ly.layer(*TEXT[metal])).insert(text)
