# ---------------------------------------------------------------------------
# lv_rows.py  drawing helpers of the layouts in drv_last's stripe (drv_last, drv_front, test_mux)
# ---------------------------------------------------------------------------
# Imported by layout/drv_last.py, layout/drv_front.py and layout/test_mux.py; not run alone.
# The kit's sg13_lv pmos/nmos PCells (L 0.13 um) in rows between stacked Metal1..Metal4
# rails 3 um wide: the PCell geometry that the blocks' scripts place by, the top cell with
# its shapes collected a layer and merged when written, a device with its gate bar, its
# strips run into a rail or strapped under a Metal2 bar, and a rail with its via arrays.
# Each block's own sizes, rows and routing stay in its script.
import os
import sys

PDK_PY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PDK_PY, os.path.join(PDK_PY, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# --- the kit's PCell geometry (sg13_lv pmos/nmos, L 0.13 um) -----------------------
GATE_L = 0.13       # um, sg13_lv
SD_PITCH = 0.51     # contact 0.16 + 2 x 0.11 contact-to-gate + L 0.13
SD_X0 = 0.07        # first source/drain Metal1 strip, from the active edge
STRIP_W = 0.16      # Metal1 strip width as drawn by the PCell
POLY_X0 = 0.34      # first gate, from the active edge
POLY_EXT = 0.18     # gate end cap over the active (Gat.c)

RAIL_W = 3.0        # each rail: Metal1..Metal4 stacked, 3 um wide

# --- layers (GDS layer, datatype) --------------------------------------------------
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
PIN = {"Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
       "TopMetal1": (126, 2), "TopMetal2": (134, 2)}

GRID = 0.005
V_ARRAY_SPACE = 0.29   # Via1..Via4 space in arrays over 3 x 3 (Vn.b1)


def snap(v):
    return round(v / GRID) * GRID


def dev_w(ng):
    """Active width of a PCell of ng fingers."""
    return 2 * SD_X0 + STRIP_W + ng * SD_PITCH


class Block:
    """The top cell and its drawing helpers, in um."""

    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.regions = {}

    def layer(self, name):
        spec = L.get(name) or PIN[name.split(":")[0]]
        return self.ly.layer(db.LayerInfo(*spec))

    def rect(self, name, x1, y1, x2, y2):
        """Collect a rectangle; same-layer shapes are merged when written."""
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.regions.setdefault(name, db.Region()).insert(box.to_itype(self.ly.dbu))

    def cut(self, name, region):
        self.regions[name] = self.regions[name] - region

    def vias(self, name, x1, y1, x2, y2, size=0.19, space=V_ARRAY_SPACE, enc=0.05):
        """Fill (x1, y1, x2, y2) less the enclosure with a centred via array; its count."""
        pitch = size + space
        nx = int((x2 - x1 - 2 * enc - size) / pitch + 1e-9) + 1
        ny = int((y2 - y1 - 2 * enc - size) / pitch + 1e-9) + 1
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {name} in ({x1}, {y1}, {x2}, {y2})")
        x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
        y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.rect(name, x, y, x + size, y + size)
        return nx * ny

    def pcell(self, name, params, x, y, rot=0):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, rot, False, x, y)))
        return cell

    def label(self, layer, text, x1, y1, x2, y2):
        """A port: pin shape and text on the metal's pin purpose, in the top cell."""
        self.rect(layer + ":pin", x1, y1, x2, y2)
        self.top.shapes(self.layer(layer + ":pin")).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def write(self, path):
        for name, region in self.regions.items():
            self.top.shapes(self.layer(name)).insert(region.merged())
        opts = db.SaveLayoutOptions()
        opts.format = "GDS2"
        opts.write_context_info = False
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.ly.write(path, opts)


def via_column(b, xc, y1, y2, layers=("Via1", "Via2")):
    """Via1 (and stacked vias) down a strip between y1 and y2, 0.10 um in from its ends."""
    for name in layers:
        b.vias(name, xc - 0.095, y1 + 0.10, xc + 0.095, y2 - 0.10, 0.19, 0.22, 0.05)


def device(b, kind, ng, fw, x0, y0):
    """One multi-finger PCell at (x0, y0) with fingers fw um wide: its strips' x centres
    (even, odd) and its gate bar's x span. The gate bar lies on the gate region's side:
    below a P row, above an N row."""
    w = f"{snap(ng * fw):.3f}u"
    cell = b.pcell(kind, {"w": w, "l": f"{GATE_L}u", "ng": str(ng)}, x0, y0)
    width = cell.dbbox().width() if kind == "nmos" else cell.dbbox().width() - 0.62
    if abs(width - dev_w(ng)) > 0.001:
        raise RuntimeError(f"{kind} ng={ng}: PCell is {width} um wide, expected {dev_w(ng)}")
    xs = [x0 + SD_X0 + k * SD_PITCH + STRIP_W / 2 for k in range(ng + 1)]
    g0 = x0 + POLY_X0
    g1 = x0 + POLY_X0 + (ng - 1) * SD_PITCH + GATE_L
    if kind == "pmos":
        py1, py2 = y0 - POLY_EXT - 0.50, y0 - POLY_EXT + 0.02
    else:
        py1, py2 = y0 + fw + POLY_EXT - 0.02, y0 + fw + POLY_EXT + 0.50
    b.rect("GatPoly", g0 - 0.10, py1, g1 + 0.10, py2)
    cy = (py1 + py2) / 2
    for k in range(ng):
        xc = x0 + POLY_X0 + k * SD_PITCH + GATE_L / 2
        b.rect("Cont", xc - 0.08, cy - 0.08, xc + 0.08, cy + 0.08)
    return xs[0::2], xs[1::2], (g0 - 0.10, g1 + 0.10)


def to_rail(b, strips, y_lo, y_hi, rail_y):
    """Strips on Metal1 straight into the rail edge at rail_y (below y_lo or above y_hi)."""
    for xc in strips:
        if rail_y > y_hi:
            b.rect("Metal1", xc - STRIP_W / 2, y_hi - 0.1, xc + STRIP_W / 2, rail_y + 0.1)
        else:
            b.rect("Metal1", xc - STRIP_W / 2, rail_y - 0.1, xc + STRIP_W / 2, y_lo + 0.1)


def strapped(b, strips, y1, y2, layers=("Via1", "Via2")):
    """Strips widened to 0.21 um (V1.c) on y1..y2 with a via column, under a Metal2 bar; its x span."""
    for xc in strips:
        b.rect("Metal1", xc - 0.105, y1, xc + 0.105, y2)
        via_column(b, xc, y1, y2, layers)
    x1, x2 = strips[0] - 0.15, strips[-1] + 0.15
    b.rect("Metal2", x1, y1 + 0.10, x2, y2 - 0.10)
    return x1, x2


def rail(b, y1, x1, x2, gaps=(), to_metal5=False):
    """Metal1..Metal4 rail with via arrays, and Via4 up to a Metal5 plane if to_metal5.
    Metal2 (and Via1, Via2) leave each gap (x1, x2) open for a line that crosses the rail."""
    for m in ("Metal1", "Metal3", "Metal4"):
        b.rect(m, x1, y1, x2, y1 + RAIL_W)
    for v in ("Via3",) + (("Via4",) if to_metal5 else ()):
        b.vias(v, x1, y1, x2, y1 + RAIL_W, 0.19, 0.63, 0.10)
    edges = [x1] + [e for gap in sorted(gaps) for e in gap] + [x2]
    for xa, xb in zip(edges[0::2], edges[1::2]):
        b.rect("Metal2", xa, y1, xb, y1 + RAIL_W)
        for v in ("Via1", "Via2"):
            b.vias(v, xa, y1, xb, y1 + RAIL_W, 0.19, 0.63, 0.10)
