#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# drv_last.py  layout of the last two driver inverters (circuit/drv_last.spice)
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/drv_last.py build/gds/drv_last.gds
#
# Floorplan (x to the right, y up; um):
#
#   +---------------------------------------------------------------+
#   |  cmim 75x75        cmim 75x75        cmim 75x75               |  top decaps
#   |---------------------------------------------------------------|
#   |  VDD12 rail, ntap                                             |
#   |  IN ->        [predriver P]  . [output P, 230 fingers     ]   |  n-well
#   |  IN (M2) ---- [in gate bar]  . [mid gate bar              ]   |-> OUT (M3)
#   |                 [pre N]      .               [output N 94 ]   |
#   |  VSS rail, ptap                                             |
#   |---------------------------------------------------------------|
#   |  cmim 75x75        cmim 75x75        cmim 75x75               |  bottom decaps
#   +---------------------------------------------------------------+
#
# Each device is one multi-finger PCell of the kit: sources and drains alternate
# (interleaved fingers, each drain shared by two gates). Sources run on Metal1
# into the rail beside their row; drains are strapped by a Metal2 bar over the
# active area and joined P to N by a Metal3 plate, which is also OUT's run to
# the right edge. The gates are tied by a poly bar per row, contacted under a
# Metal1 plate between the rows. VSS is a Metal5 plane over the whole block
# (the decaps' bottom plates); VDD12 is a TopMetal1 band over the stripe that
# joins the decaps' top plates and drops to its rail through Metal5 islands.
# Every decap thus sits on short, wide rails beside the output stage.
import os
import sys

PDK_PY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PDK_PY, os.path.join(PDK_PY, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# --- sizes: keep equal to circuit/drv_last.spice ---------------------------
FINGER_W = 5.0      # um; wider fingers of this model lose drive
GATE_L = 0.13       # um, sg13_lv
PRE_P_NG = 69       # predriver P  345 um
PRE_N_NG = 25       # predriver N  125 um
OUT_P_NG = 230      # output P    1150 um
OUT_N_NG = 94       # output N     470 um
CAP_SIDE = 75.0     # cmim, 8.4 pF each; 75 um is the kit's largest MIM (5625 um2)
CAP_COLUMNS = 3     # 3 above and 3 below the transistor rows: 6 decaps

# --- the kit's PCell geometry (pmos/nmos with 5 um fingers) ----------------
SD_PITCH = 0.51     # contact 0.16 + 2 x 0.11 contact-to-gate + L 0.13
SD_X0 = 0.07        # first source/drain Metal1 strip, from the active edge
STRIP_W = 0.16      # Metal1 strip width as drawn by the PCell
POLY_X0 = 0.34      # first gate, from the active edge
POLY_EXT = 0.18     # gate end cap over the active (Gat.c)

# --- rows, relative to the stripe's bottom edge -----------------------------
RAIL_W = 3.0        # each rail: Metal1..Metal4 stacked, 3 um wide
N_Y = 3.6           # N active bottom (rail + 0.6 um)
P_Y = 11.6          # P active bottom (3 um gate region between the rows)
VDD_Y = 17.2        # VDD12 rail bottom (P active top + 0.6 um)
TAP_OFS = 1.0       # tap active starts 1 um into its rail
STRIPE_H = VDD_Y + RAIL_W
GATE_M1 = (N_Y + FINGER_W + 0.28, P_Y - 0.28)   # gate plate: 0.28 um from the strip ends
GATE_M2 = (N_Y + FINGER_W + 0.40, P_Y - 0.40)   # IN / mid bar on Metal2
NWELL_Y = (P_Y - 0.31, VDD_Y + TAP_OFS + 1.0 + 0.5)

# --- placement ---------------------------------------------------------------
CAP_PITCH = CAP_SIDE + 2.0          # MIM to MIM 2 um; Metal5 plates 0.8 um apart
M5_ENC = 0.6                        # Metal5 around MIM (MIM.c)
BLOCK_W = (CAP_COLUMNS - 1) * CAP_PITCH + CAP_SIDE + 2 * M5_ENC
STRIPE_Y = CAP_SIDE + 2 * M5_ENC + 0.8          # transistor stripe above the bottom decaps
TOP_CAP_Y = STRIPE_Y + STRIPE_H + 1.6 + M5_ENC  # MIM of the top decaps
BLOCK_H = TOP_CAP_Y + CAP_SIDE + M5_ENC
OUT_RUN = 4.0                       # output stage's active end to the right edge
STAGE_GAP = 5.0                     # predriver to output stage: the mid vias

# --- layers (GDS layer, datatype) ----------------------------------------------
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal2": (10, 2), "Metal3": (30, 2), "Metal5": (67, 2), "TopMetal1": (126, 2)}

GRID = 0.005
V_ARRAY_SPACE = 0.29   # Via1..Via4 space in arrays over 3 x 3 (Vn.b1)


def snap(v):
    return round(v / GRID) * GRID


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

    def vias(self, name, x1, y1, x2, y2, size, space, enc):
        """Fill (x1, y1, x2, y2) less the enclosure with a centred via array."""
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

    def pcell(self, name, params, x, y, rot=0):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        trans = db.DCplxTrans(1.0, rot, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def label(self, layer, text, x1, y1, x2, y2):
        """A port: pin shape and text on the metal's pin purpose, in the top cell."""
        self.rect(layer + ":pin", x1, y1, x2, y2)
        li = self.layer(layer + ":pin")
        self.top.shapes(li).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def write(self, path):
        for name, region in self.regions.items():
            self.top.shapes(self.layer(name)).insert(region.merged())
        opts = db.SaveLayoutOptions()
        opts.format = "GDS2"
        opts.write_context_info = False
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.ly.write(path, opts)


def via1_column(b, xc, y1, y2):
    """Via1 and a stacked Via2 down a drain strip, 0.15 um in from its ends."""
    for name in ("Via1", "Via2"):
        b.vias(name, xc - 0.095, y1 + 0.10, xc + 0.095, y2 - 0.10, 0.19, 0.22, 0.05)


def mos_row(b, kind, ng, x0, y0, rail_y):
    """One multi-finger device at (x0, y0); sources into the rail edge at rail_y.

    Returns the x span of its drain strips and of its gates."""
    w = f"{snap(ng * FINGER_W):.3f}u"
    cell = b.pcell(kind, {"w": w, "l": f"{GATE_L}u", "ng": str(ng)}, x0, y0)
    width = cell.dbbox().width() if kind == "nmos" else cell.dbbox().width() - 0.62
    expect = 2 * SD_X0 + STRIP_W + ng * SD_PITCH
    if abs(width - expect) > 0.001:
        raise RuntimeError(f"{kind} ng={ng}: PCell is {width} um wide, expected {expect}")
    drains = []
    for k in range(ng + 1):
        xs = x0 + SD_X0 + k * SD_PITCH
        xc = xs + STRIP_W / 2
        if k % 2 == 0:      # source: Metal1 straight into the rail
            if rail_y > y0:
                b.rect("Metal1", xs, y0 + FINGER_W - 0.1, xs + STRIP_W, rail_y + 0.1)
            else:
                b.rect("Metal1", xs, rail_y - 0.1, xs + STRIP_W, y0 + 0.1)
        else:               # drain: strip widened to 0.21 um, just enough for Via1 (V1.c)
            b.rect("Metal1", xc - 0.105, y0, xc + 0.105, y0 + FINGER_W)
            via1_column(b, xc, y0, y0 + FINGER_W)
            drains.append(xc)
    # drain strap on Metal2 over the active area
    b.rect("Metal2", drains[0] - 0.15, y0 + 0.10, drains[-1] + 0.15, y0 + FINGER_W - 0.10)
    # gate bar: poly across the finger ends on the gate-region side, a contact per finger
    g0 = x0 + POLY_X0
    g1 = x0 + POLY_X0 + (ng - 1) * SD_PITCH + GATE_L
    if rail_y > y0:      # P: gates tied below the row
        py1, py2 = y0 - POLY_EXT - 0.50, y0 - POLY_EXT + 0.02
    else:                # N: gates tied above the row
        py1, py2 = y0 + FINGER_W + POLY_EXT - 0.02, y0 + FINGER_W + POLY_EXT + 0.50
    b.rect("GatPoly", g0 - 0.10, py1, g1 + 0.10, py2)
    cy = (py1 + py2) / 2
    for k in range(ng):
        xc = x0 + POLY_X0 + k * SD_PITCH + GATE_L / 2
        b.rect("Cont", xc - 0.08, cy - 0.08, xc + 0.08, cy + 0.08)
    return (drains[0] - 0.15, drains[-1] + 0.15), (g0 - 0.10, g1 + 0.10)


def stage(b, ng_p, ng_n, x_right, ys):
    """An inverter: P and N right-aligned at x_right. Returns spans."""
    wp = 2 * SD_X0 + STRIP_W + ng_p * SD_PITCH
    wn = 2 * SD_X0 + STRIP_W + ng_n * SD_PITCH
    dp, gp = mos_row(b, "pmos", ng_p, x_right - wp, ys + P_Y, ys + VDD_Y)
    dn, gn = mos_row(b, "nmos", ng_n, x_right - wn, ys + N_Y, ys + RAIL_W)
    # gate plate on Metal1 over both poly bars, with the Metal2 bar above it
    gx1, gx2 = min(gp[0], gn[0]), max(gp[1], gn[1])
    b.rect("Metal1", gx1, ys + GATE_M1[0], gx2, ys + GATE_M1[1])
    b.vias("Via1", gx1, ys + GATE_M2[0], gx2, ys + GATE_M2[1], 0.19, V_ARRAY_SPACE, 0.05)
    # drains, P to N: Metal3 over both drain straps and across the gate region
    b.rect("Metal3", dp[0], ys + P_Y + 0.10, dp[1], ys + P_Y + FINGER_W - 0.10)
    b.rect("Metal3", dn[0], ys + N_Y + 0.10, dn[1], ys + P_Y + FINGER_W - 0.10)
    return {"x0": x_right - wp, "gate": (gx1, gx2), "drain_p": dp, "drain_n": dn}


def rail(b, y1, x1, x2, net):
    """Metal1..Metal4 rail with via arrays; VSS also meets the Metal5 plane."""
    for m in ("Metal1", "Metal2", "Metal3", "Metal4"):
        b.rect(m, x1, y1, x2, y1 + RAIL_W)
    for v in ("Via1", "Via2", "Via3") + (("Via4",) if net == "VSS" else ()):
        b.vias(v, x1, y1, x2, y1 + RAIL_W, 0.19, 0.63, 0.10)


def build(path):
    b = Block("drv_last")
    ys = STRIPE_Y

    # transistor stripe: output stage at the right edge, predriver to its left
    x_out = BLOCK_W - OUT_RUN
    out = stage(b, OUT_P_NG, OUT_N_NG, x_out, ys)
    x_pre = out["x0"] - STAGE_GAP
    pre = stage(b, PRE_P_NG, PRE_N_NG, x_pre, ys)

    # IN: Metal2 bar from the left edge over the predriver's gate plate
    b.rect("Metal2", 0.0, ys + GATE_M2[0], pre["gate"][1], ys + GATE_M2[1])
    b.label("Metal2", "IN", 0.0, ys + GATE_M2[0], 1.0, ys + GATE_M2[1])

    # mid: predriver drains (Metal3) down to the output stage's gate bar (Metal2)
    gap1, gap2 = x_pre + 0.4, out["x0"] - 0.6
    b.rect("Metal3", pre["drain_n"][1], ys + N_Y + 0.10, gap2, ys + P_Y + FINGER_W - 0.10)
    b.rect("Metal2", gap1, ys + GATE_M2[0], out["gate"][1], ys + GATE_M2[1])
    b.vias("Via2", gap1, ys + GATE_M2[0], gap2, ys + GATE_M2[1], 0.19, V_ARRAY_SPACE, 0.05)

    # OUT: the output stage's Metal3 plate continues to the right edge
    ox = out["drain_p"][1]
    b.rect("Metal3", ox - 1.0, ys + N_Y + 0.10, BLOCK_W, ys + P_Y + FINGER_W - 0.10)
    b.label("Metal3", "OUT", BLOCK_W - 1.0, ys + N_Y + 0.10, BLOCK_W, ys + P_Y + FINGER_W - 0.10)

    # rails over the whole width; taps under them; n-well over the P row
    rail(b, ys, 0.0, BLOCK_W, "VSS")
    rail(b, ys + VDD_Y, 0.0, BLOCK_W, "VDD12")
    tap_len = snap(BLOCK_W - 2.0)
    b.pcell("ptap1", {"w": "1u", "l": f"{tap_len:.3f}u"}, 1.0 + tap_len, ys + TAP_OFS, 90)
    nw1, nw2 = pre["x0"] - 1.5, x_out + 1.5
    ntap_len = snap(nw2 - nw1 - 1.0)
    b.pcell("ntap1", {"w": "1u", "l": f"{ntap_len:.3f}u"}, nw2 - 0.5, ys + VDD_Y + TAP_OFS, 90)
    b.rect("NWell", nw1, ys + NWELL_Y[0], nw2, ys + NWELL_Y[1])

    # decaps: three below and three above the stripe
    for row_y in (M5_ENC, TOP_CAP_Y):
        for i in range(CAP_COLUMNS):
            b.pcell("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}, M5_ENC + i * CAP_PITCH, row_y)

    # VSS: Metal5 plane over the block (the decaps' bottom plates), with
    # holes where VDD12 climbs from its rail to TopMetal1
    b.rect("Metal5", 0.0, 0.0, BLOCK_W, BLOCK_H)
    holes = db.Region()
    island_w, island_pitch = 6.0, 14.0
    n_islands = int((BLOCK_W - 4.0 - island_w) / island_pitch) + 1
    x_isl = (BLOCK_W - (n_islands - 1) * island_pitch - island_w) / 2
    y1, y2 = ys + VDD_Y, ys + VDD_Y + RAIL_W
    for i in range(n_islands):
        x1 = x_isl + i * island_pitch
        holes.insert(db.DBox(snap(x1 - 0.6), snap(y1 - 0.6), snap(x1 + island_w + 0.6),
                             snap(y2 + 0.6)).to_itype(b.ly.dbu))
    b.cut("Metal5", holes)
    for i in range(n_islands):
        x1 = x_isl + i * island_pitch
        b.rect("Metal5", x1, y1, x1 + island_w, y2)
        b.vias("Via4", x1, y1, x1 + island_w, y2, 0.19, V_ARRAY_SPACE, 0.10)
        b.vias("TopVia1", x1, y1, x1 + island_w, y2, 0.42, 0.42, 0.10)

    # VDD12: TopMetal1 band over the stripe, joining the decaps' top plates
    b.rect("TopMetal1", 0.0, STRIPE_Y - 2.0, BLOCK_W, TOP_CAP_Y + 1.0)

    b.label("TopMetal1", "VDD12", 0.0, STRIPE_Y + 6.0, 2.0, STRIPE_Y + 14.0)
    b.label("Metal5", "VSS", 0.0, STRIPE_Y + 6.0, 2.0, STRIPE_Y + 14.0)
    b.write(path)
    return b


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: drv_last.py OUTPUT.gds")
    blk = build(sys.argv[1])
    bbox = blk.top.dbbox()
    print(f"drv_last: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2 -> {sys.argv[1]}")
