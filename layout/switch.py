# -----------------------------------------------------------------------------
# switch.py  layout of the Class-E switch (circuit/switch.spice, subckt switch D G S)
# -----------------------------------------------------------------------------
# usage: $PYTHON_EXE layout/switch.py build/gds/switch.gds
#
# 32 unit cells of the kit's nmosHV (ng 10, L 0.45 um) in 4 rows of 8, each cell its
# own device as in the schematic. Rows 1 and 3 are mirrored, so that rows 0|1 and 2|3
# share a drain channel and rows 1|2 share the middle source channel:
#
#   y  ring / S bar / row 0 / D bar / row 1 / S bar (tree root) / row 2 / D bar / row 3 / S bar / ring
#
# Each cell: source strips (6, fingers' outer and even strips) run down on Metal2 to the
# source bar beside the gate bar; drain strips (5) run up on Metal2 to the drain bar.
# The bars rise through via stacks (Metal2 to Metal5) to Metal5 buses, then to thick
# metal: drain on TopMetal2 (11 mohm/sq), source on TopMetal1 (18 mohm/sq), never
# overlapping each other but at the spines. D and S leave on the right, G on the left.
# Peak current about 100 mA (30 mA DC at 0.8 V). Straps, as sheet resistance x squares
# at 27 C (+3800 ppm/K): D, two TopMetal2 straps 10 um wide (TopMetal1 7.3 um beneath
# over the array) and an 8 um spine, 0.029 ohm; S, TopMetal1 straps 8.65, 16 and 8.65 um
# wide and an 8 um spine, 0.026 ohm; the cells' Metal1 strips add about 0.025 ohm. About
# 5% of Ron at tt in all; extraction is capacitance only, so the level above keeps it.
#
# Gate: a poly bar joins each cell's ten fingers on its source side; one tap per cell
# (Metal1 to Metal3) drops to the cell's leaf of an H-tree on Metal3 and Metal4 in
# parallel: 5 levels (x, y, x, y, x), so every cell sees the same length from the root.
# The root, at the array's centre, rises to a TopMetal2 strap that is port G.
#
# Substrate: a ptap column in every gap between cells (LU.b: no N+ farther than 20 um
# from a tie) joined on Metal1 to the neighbouring cells' outer source strips, and a
# ptap guard ring joined to the source bars: the bulk is S, as in the schematic.
# -----------------------------------------------------------------------------
import os
import sys

UNIT_W_UM = 90.0          # total width of one unit cell (the schematic's w), 80 to 100
NG = 10                   # fingers per cell (the schematic's ng)
L_UM = 0.45               # the hv device's shortest length
ROWS, COLS = 4, 8         # 32 cells; the H-tree needs 2 x 2^k rows and columns

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PDK, os.path.join(PDK, "pycell4klayout-api", "source", "python")]
import klayout.db as db   # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

# --- layers (GDS layer, datatype) ---------------------------------------------
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "ThickGateOx": (44, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# --- the unit cell as the kit's PCell draws it ----------------------------------
H = UNIT_W_UM / NG        # finger width = active height of a cell
AW = 8.60                 # active width of nmosHV ng 10, L 0.45 (checked below)
FP = 0.83                 # finger pitch: strip k centre at 0.15 + 0.83 k
STRIP = [0.15 + FP * k for k in range(NG + 1)]   # even k: source, odd k: drain
GATE_X0, GATE_X1 = 0.34, AW - 0.34               # outer poly edges

# --- sizes chosen here (um) -------------------------------------------------------
GAP = 1.40                # between cells: ptap column 0.78 + 0.31 each side (pSD.d, Act.b)
P = AW + GAP              # cell pitch, 10.0
M1_W = 0.21               # Metal1 where a strip takes Via1: 0.19 + 2 x 0.01 (V1.c; endcaps along the strip)
M2_W = 0.20               # Metal2 strip from Via1 to its bar (M2.a; M2.c 0.005 at the sides)
NV_END = 3                # Via1 at each strip's end; the Metal1 strips cost 0.8 ohm a cell, 1.6% of its Ron
GZ = 0.80                 # gate zone: active edge to source bar (poly bar, gate bar, tap)
DG = 0.30                 # drain gap: active edge to drain bar
BAND = 0.61               # one band of via stacks (2 rows of Via2..Via4)
SP = 0.24                 # Metal3/Metal4 space next to wide lines (M3.e)
A_LEAF = 1.20             # leaf of the H-tree: this far into the cell from its gate side
TAP_Y = -0.40             # gate tap centre, below the active (source side)

# H-tree widths, Metal3 and Metal4 in parallel (0.044 ohm/sq together)
W5, W4, W3, W2, W1 = 0.8, 1.0, 1.0, 2.0, 2.4

# channel bars (Metal2) between the rows
S_END = 2 * BAND + 2 * SP                 # bottom and top source bars: two bands
S_MID = 2 * BAND + 2 * SP + W1            # middle source bar: bands around the level-1 track
D_BAR = 2 * BAND + 2 * SP + W3            # drain bars: bands around the level-3 track

# thick metal (y widths; the straps never overlap each other in plan)
D_TM2 = 10.0              # drain strap on TopMetal2 over each drain channel
TM_GAP = 0.50             # plan gap between a TopMetal2 drain strap and a TopMetal1 source strap
TM1_SP = 1.64             # TM1.b
SPINE = 8.0               # width of the S (TopMetal1) and D (TopMetal2) spines on the right
G_TM2 = 6.0               # G strap on TopMetal2, to the left edge


def snap(v):
    """Round to the 5 nm grid."""
    return round(v / 0.005) * 0.005


class Block:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("switch")
        self.li = {name: self.ly.layer(*ld) for name, ld in L.items()}

    def box(self, cell, layer, x1, y1, x2, y2, trans=None):
        b = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        if trans is not None:
            b = b.transformed(trans)
        cell.shapes(self.li[layer]).insert(b)
        return b

    def pcell(self, name, params):
        c = self.ly.create_cell(name, "SG13_dev", params)
        if c is None:
            raise SystemExit(f"switch.py: the kit's PCell {name} did not load")
        return c

    def place(self, cell, child, x, y, trans=None):
        t = db.DCplxTrans(db.DTrans(db.DVector(snap(x), snap(y))))
        if trans is not None:
            t = db.DCplxTrans(trans) * t
        cell.insert(db.DCellInstArray(child.cell_index(), t))

    def region(self, layer, cell=None):
        cell = cell or self.top
        return db.Region(cell.begin_shapes_rec(self.li[layer])).merged()

    def vias(self, layer, lower, upper, size, space, enc_lo, enc_hi):
        """Fill the overlap of two metal regions with vias, a grid (pitch size+space) for
        each piece of the overlap, keeping each via whose enclosures lie inside both metals."""
        allowed = lower.sized(-int(round(enc_lo * 1000))) & upper.sized(-int(round(enc_hi * 1000)))
        pitch = int(round((size + space) * 1000))
        s = int(round(size * 1000))
        kept = db.Region()
        for piece in allowed.merged().each():
            bb = piece.bbox()
            cand = db.Region()
            x0, y0 = bb.left - bb.left % 5, bb.bottom - bb.bottom % 5
            for y in range(y0, bb.top, pitch):
                for x in range(x0, bb.right, pitch):
                    cand.insert(db.Box(x, y, x + s, y + s))
            kept += cand.inside(db.Region(piece))
        self.top.shapes(self.li[layer]).insert(kept)
        return kept.count()

    def label(self, layer_num, text, x, y, w, h):
        """Port: pin shape (datatype 2) and text on the pin and text layers (2, 25)."""
        pin = self.ly.layer(layer_num, 2)
        txt = self.ly.layer(layer_num, 25)
        self.top.shapes(pin).insert(db.DBox(snap(x - w / 2), snap(y - h / 2), snap(x + w / 2), snap(y + h / 2)))
        for li in (pin, txt):
            self.top.shapes(li).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def unit_cell(b):
    """One nmosHV of ng 10 with its poly bar, gate tap, strips and strip extensions, in
    the cell's own frame: active (0,0)-(AW,H), gate and source side below y = 0."""
    u = b.ly.create_cell("switch_unit")
    dev = b.pcell("nmosHV", {"w": f"{UNIT_W_UM:g}u", "l": f"{L_UM:g}u", "ng": str(NG)})
    act = db.Region(dev.begin_shapes_rec(b.li["Activ"])).bbox()
    if abs(act.width() * 0.001 - AW) > 1e-6 or abs(act.height() * 0.001 - H) > 1e-6:
        raise SystemExit(f"switch.py: nmosHV active is {act}, expected {AW} x {H} um")
    b.place(u, dev, 0, 0)

    # gate: poly bar under the fingers' source-side ends, contacts twice per finger pitch
    b.box(u, "GatPoly", GATE_X0, -0.62, GATE_X1, -0.17)
    b.box(u, "Metal1", GATE_X0, -0.55, GATE_X1, -0.25)
    n_cnt = 2 * NG - 1
    for j in range(n_cnt):
        xc = GATE_X0 + 0.225 + j * FP / 2
        b.box(u, "Cont", xc - 0.08, -0.48, xc + 0.08, -0.32)
    # gate tap at the centre strip (a drain strip: free on the source side), Metal1 to Metal3
    tap = b.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal3", "vn_columns": 2, "vn_rows": 1})
    xt = STRIP[NG // 2]
    b.place(u, tap, xt, TAP_Y)
    b.box(u, "Metal2", xt - 0.35, TAP_Y - 0.15, xt + 0.35, TAP_Y + 0.15)   # M2.d area

    # source/drain strips: each is lifted to Metal2 at one end only, drain strips at the
    # drain end and source strips at the source end, so the cell's current runs the same
    # metal length whichever part of the finger it crosses; over the fingers the strips
    # stay the PCell's 0.16 um Metal1 (no Metal2 alongside: D-S wiring capacitance)
    for k, xs in enumerate(STRIP):
        if k % 2 == 0:   # source: Via1 at the source end, Metal2 down to the source bar
            ys = [0.10 + i * 0.41 for i in range(NV_END)]
            y1 = ys[-1] + 0.19 + 0.05
            b.box(u, "Metal1", xs - M1_W / 2, 0, xs + M1_W / 2, y1)
            b.box(u, "Metal2", xs - M2_W / 2, -GZ, xs + M2_W / 2, y1)
        else:            # drain: Via1 at the drain end, Metal2 up to the drain bar
            ys = [H - 0.29 - i * 0.41 for i in range(NV_END)]
            y0 = ys[-1] - 0.05
            b.box(u, "Metal1", xs - M1_W / 2, y0, xs + M1_W / 2, H)
            b.box(u, "Metal2", xs - M2_W / 2, y0, xs + M2_W / 2, H + DG)
        for y in ys:
            b.box(u, "Via1", xs - 0.095, y, xs + 0.095, y + 0.19)
    return u


def build(path):
    b = Block()
    top = b.top
    unit = unit_cell(b)
    xt = STRIP[NG // 2]                       # tap x in a cell

    # --- rows, y positions ------------------------------------------------------
    # normal rows (0, 2): gate side below; mirrored rows (1, 3): gate side above
    y = 0.0
    bars = []                                  # (kind, y0, y1)
    rows = []                                  # (y_bottom, mirrored)
    bars.append(("S", y, y + S_END))
    y += S_END + GZ
    for pair in range(ROWS // 2):
        rows.append((y, False))
        y += H + DG
        bars.append(("D", y, y + D_BAR))
        y += D_BAR + DG
        rows.append((y, True))
        y += H + GZ
        h = S_END if pair == ROWS // 2 - 1 else S_MID
        bars.append(("S", y, y + h))
        y += h + GZ

    def row_trans(r, x=0.0):
        yb, mir = rows[r]
        if mir:
            return db.DTrans(db.DTrans.M0, db.DVector(snap(x), snap(yb + H)))
        return db.DTrans(db.DVector(snap(x), snap(yb)))

    def leaf_y(r):
        yb, mir = rows[r]
        return yb + H - A_LEAF if mir else yb + A_LEAF

    def gap_x(c):                              # centre of the gap right of cell c
        return c * P + AW + GAP / 2

    # --- cells, gate drops, substrate columns -------------------------------------
    ptap_col = b.pcell("ptap1", {"w": "0.78u", "l": f"{H:g}u"})
    for r in range(ROWS):
        t = row_trans(r)
        for c in range(COLS):
            top.insert(db.DCellInstArray(unit.cell_index(), db.DCplxTrans(row_trans(r, c * P))))
            # gate drop: tap (Metal3) to the cell's leaf of the H-tree
            yl = leaf_y(r)
            y_tap = rows[r][0] + H - TAP_Y if rows[r][1] else rows[r][0] + TAP_Y
            b.box(top, "Metal3", c * P + xt - 0.35, min(y_tap - 0.15, yl - W5 / 2),
                  c * P + xt + 0.35, max(y_tap + 0.15, yl + W5 / 2))
        for c in range(-1, COLS):
            gx = gap_x(c)
            b.place(top, ptap_col, gx - 0.39, 0, trans=t)
            b.box(top, "Metal1", gx - 0.995, 0, gx + 0.995, H, trans=t)

    # thick gate oxide over the whole array (cells and substrate columns)
    x_lo, x_hi = gap_x(-1) - GAP / 2, gap_x(COLS - 1) + GAP / 2
    tgo = (x_lo - 0.6, rows[0][0] - 1.5, x_hi + 0.6, rows[-1][0] + H + 1.5)
    b.box(top, "ThickGateOx", *tgo)

    # --- guard ring: ptap around, outside the oxide, under the end source bars ------
    ring_w = 0.78
    rx0, rx1 = tgo[0] - 0.30 - ring_w, tgo[2] + 0.30
    ry0 = bars[0][1] - 0.30
    ry1 = bars[-1][2] + 0.30 - ring_w
    ring_len_x = rx1 + ring_w - rx0
    ring_len_y = ry1 - ry0 - ring_w
    side = b.pcell("ptap1", {"w": f"{ring_w:g}u", "l": f"{snap(ring_len_y):g}u"})
    end = b.pcell("ptap1", {"w": f"{snap(ring_len_x):g}u", "l": f"{ring_w:g}u"})
    b.place(top, end, rx0, ry0)
    b.place(top, end, rx0, ry1)
    b.place(top, side, rx0, ry0 + ring_w)
    b.place(top, side, rx1, ry0 + ring_w)
    m = 0.25
    for x1, y1, x2, y2 in ((rx0, ry0, rx1 + ring_w, ry0 + ring_w), (rx0, ry1, rx1 + ring_w, ry1 + ring_w),
                           (rx0, ry0, rx0 + ring_w, ry1 + ring_w), (rx1, ry0, rx1 + ring_w, ry1 + ring_w)):
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        if x2 - x1 > y2 - y1:
            b.box(top, "Metal1", x1 + 0.14, cy - m, x2 - 0.14, cy + m)
        else:
            b.box(top, "Metal1", cx - m, y1 + 0.14, cx + m, y2 - 0.14)

    # --- Metal2 bars and their via stacks to Metal5 ----------------------------------
    band = b.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 16, "vn_rows": 2})
    cx_band = [c * P + AW / 2 for c in range(COLS)]
    for i, (kind, y0, y1) in enumerate(bars):
        if i == 0:                    # end bars reach over the ring for Via1
            b.box(top, "Metal2", rx0 + 0.09, ry0 + 0.1, rx1 + ring_w - 0.09, y1)
        elif i == len(bars) - 1:
            b.box(top, "Metal2", rx0 + 0.09, y0, rx1 + ring_w - 0.09, ry1 + ring_w - 0.1)
        else:
            b.box(top, "Metal2", 0, y0, (COLS - 1) * P + AW, y1)
        for cx in cx_band:
            b.place(top, band, cx, y0 + BAND / 2)
            b.place(top, band, cx, y1 - BAND / 2)

    # Via1 from the end bars to the ring
    ring_m1 = db.Region()
    for yc in (ry0 + ring_w / 2, ry1 + ring_w / 2):
        ring_m1.insert(db.Box(int(round((rx0 + 0.3) * 1000)), int(round((yc - m) * 1000)),
                              int(round((rx1 + ring_w - 0.3) * 1000)), int(round((yc + m) * 1000))))
    n_ring_v1 = b.vias("Via1", ring_m1, b.region("Metal2"), 0.19, 0.22, 0.05, 0.05)

    # --- H-tree on Metal3 and Metal4 ------------------------------------------------
    tree = db.Region()

    def seg(x1, y1, x2, y2):
        tree.insert(db.Box(int(round(snap(x1) * 1000)), int(round(snap(y1) * 1000)),
                           int(round(snap(x2) * 1000)), int(round(snap(y2) * 1000))))

    d_centre = [(y0 + y1) / 2 for kind, y0, y1 in bars if kind == "D"]
    s_mid = [(y0 + y1) / 2 for kind, y0, y1 in bars[1:-1] if kind == "S"][0]
    for r in range(ROWS):                                   # level 5: cell pairs in a row
        for k in range(COLS // 2):
            seg(2 * k * P + xt - 0.35, leaf_y(r) - W5 / 2, (2 * k + 1) * P + xt + 0.35, leaf_y(r) + W5 / 2)
    for p in range(ROWS // 2):                              # level 4: row pairs
        for k in range(COLS // 2):
            gx = gap_x(2 * k)
            seg(gx - W4 / 2, leaf_y(2 * p) - W5 / 2, gx + W4 / 2, leaf_y(2 * p + 1) + W5 / 2)
        for h in range(COLS // 4):                          # level 3: along the drain channel
            seg(gap_x(4 * h) - W4 / 2, d_centre[p] - W3 / 2, gap_x(4 * h + 2) + W4 / 2, d_centre[p] + W3 / 2)
    for h in range(COLS // 4):                              # level 2: across the middle
        gx = gap_x(4 * h + 1)
        seg(gx - W2 / 2, d_centre[0] - W3 / 2, gx + W2 / 2, d_centre[1] + W3 / 2)
    seg(gap_x(1) - W2 / 2, s_mid - W1 / 2, gap_x(5) + W2 / 2, s_mid + W1 / 2)   # level 1
    tree.merge()
    # equal feed: the path from the root to each cell's tap, level by level
    paths = set()
    for r in range(ROWS):
        p, yb, mir = r // 2, rows[r][0], rows[r][1]
        y_tap = yb + H - TAP_Y if mir else yb + TAP_Y
        for c in range(COLS):
            h, k = c // 4, c // 2
            paths.add(round(abs(gap_x(3) - gap_x(4 * h + 1)) + abs(s_mid - d_centre[p])
                            + abs(gap_x(4 * h + 1) - gap_x(2 * k)) + abs(d_centre[p] - leaf_y(r))
                            + abs(gap_x(2 * k) - (c * P + xt)) + abs(leaf_y(r) - y_tap), 3))
    if len(paths) != 1:
        raise SystemExit(f"switch.py: the H-tree feeds the cells unequally: {sorted(paths)} um")
    top.shapes(b.li["Metal3"]).insert(tree)
    top.shapes(b.li["Metal4"]).insert(tree)
    n_v3 = b.vias("Via3", tree, tree, 0.19, 0.29, 0.05, 0.05)

    # root: Metal4 -> Metal5 pad -> TopMetal1 pad -> TopMetal2 strap to the left edge (G)
    root_x, root_y = gap_x(3), s_mid
    g_m5 = (root_x - 1.3, root_y - 1.3, root_x + 1.3, root_y + 1.3)
    g_tm1 = (root_x - 2.0, root_y - 2.0, root_x + 2.0, root_y + 2.0)
    b.box(top, "Metal5", *g_m5)
    b.box(top, "TopMetal1", *g_tm1)
    gm5 = db.Region(db.DBox(*g_m5).to_itype(0.001))
    gtm1 = db.Region(db.DBox(*g_tm1).to_itype(0.001))
    b.vias("Via4", tree, gm5, 0.19, 0.29, 0.05, 0.05)

    # --- Metal5 buses, TopMetal1 and TopMetal2 straps ----------------------------------
    d_lo, d_hi = [], []
    for yc in d_centre:
        d_lo.append(yc - D_TM2 / 2)
        d_hi.append(yc + D_TM2 / 2)
    x_tm_l = rx0                              # straps start over the ring's left side
    x_s_spine = rx1 + ring_w + 1.5            # S spine (TopMetal1), right of the ring
    x_d_spine = x_s_spine + SPINE + 2.0       # D spine (TopMetal2), right of the S spine
    y_bot = ry0 - 0.7
    y_topm = ry1 + ring_w + 0.7
    s_bands = [(y_bot, d_lo[0] - TM_GAP), (d_hi[0] + TM_GAP, d_lo[1] - TM_GAP), (d_hi[1] + TM_GAP, y_topm)]
    hole_tm1 = (g_tm1[0] - 2.0, g_tm1[1] - 2.0, g_tm1[2] + 2.0, g_tm1[3] + 2.0)
    hole_m5 = (g_m5[0] - 0.4, g_m5[1] - 0.4, g_m5[2] + 0.4, g_m5[3] + 0.4)
    s_m5, s_tm1 = db.Region(), db.Region()
    for y1, y2 in s_bands:
        s_m5.insert(db.DBox(x_tm_l, y1, (COLS - 1) * P + AW + 0.6, y2).to_itype(0.001))
        s_tm1.insert(db.DBox(x_tm_l, y1, x_s_spine + SPINE, y2).to_itype(0.001))
    s_m5 -= db.Region(db.DBox(*hole_m5).to_itype(0.001))
    s_tm1 -= db.Region(db.DBox(*hole_tm1).to_itype(0.001))
    s_tm1.insert(db.DBox(x_s_spine, y_bot, x_s_spine + SPINE, y_topm).to_itype(0.001))
    s_tm1.merge()
    top.shapes(b.li["Metal5"]).insert(s_m5)
    top.shapes(b.li["TopMetal1"]).insert(s_tm1)

    d_m5, d_tm1, d_tm2 = db.Region(), db.Region(), db.Region()
    for yc in d_centre:
        w1 = D_TM2 + 2 * TM_GAP - 2 * TM1_SP - 0.4     # TopMetal1 under the drain strap, 1.64+ from S
        d_m5.insert(db.DBox(x_tm_l + 1.0, yc - w1 / 2, (COLS - 1) * P + AW + 0.6, yc + w1 / 2).to_itype(0.001))
        d_tm1.insert(db.DBox(x_tm_l + 1.0, yc - w1 / 2, x_s_spine - TM1_SP - 0.4, yc + w1 / 2).to_itype(0.001))
        d_tm2.insert(db.DBox(x_tm_l + 1.0, yc - D_TM2 / 2, x_d_spine + SPINE, yc + D_TM2 / 2).to_itype(0.001))
    d_tm2.insert(db.DBox(x_d_spine, d_lo[0], x_d_spine + SPINE, d_hi[1]).to_itype(0.001))
    d_tm2.merge()
    top.shapes(b.li["Metal5"]).insert(d_m5)
    top.shapes(b.li["TopMetal1"]).insert(d_tm1)
    top.shapes(b.li["TopMetal2"]).insert(d_tm2)

    x_left = x_tm_l - 6.0
    g_tm2 = (x_left, root_y - G_TM2 / 2, g_tm1[2], root_y + G_TM2 / 2)
    b.box(top, "TopMetal2", *g_tm2)
    gtm2 = db.Region(db.DBox(*g_tm2).to_itype(0.001))

    n_tv1 = b.vias("TopVia1", s_m5, s_tm1, 0.42, 0.42, 0.10, 0.42)
    n_tv1 += b.vias("TopVia1", d_m5, d_tm1, 0.42, 0.42, 0.10, 0.42)
    b.vias("TopVia1", gm5, gtm1, 0.42, 0.42, 0.10, 0.42)
    n_tv2 = b.vias("TopVia2", d_tm1, d_tm2, 0.90, 1.06, 0.50, 0.50)
    b.vias("TopVia2", gtm1, gtm2, 0.90, 1.06, 0.50, 0.50)

    # --- ports ------------------------------------------------------------------------
    b.label(134, "G", x_left + 2.0, root_y, 3.0, 3.0)
    b.label(134, "D", x_d_spine + SPINE / 2, (d_lo[0] + d_hi[1]) / 2, 3.0, 3.0)
    b.label(126, "S", x_s_spine + SPINE / 2, (y_bot + y_topm) / 2, 3.0, 3.0)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    b.ly.write(path)
    bb = top.dbbox()
    print(f"switch.py: {ROWS * COLS} cells of nmosHV w={UNIT_W_UM:g}u ng={NG}, "
          f"{bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2; "
          f"H-tree {paths.pop():.2f} um root to every tap; "
          f"Via3 {n_v3}, TopVia1 {n_tv1}, TopVia2 {n_tv2}, ring Via1 {n_ring_v1} -> {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: switch.py OUT.gds")
    build(sys.argv[1])
