# -----------------------------------------------------------------------------
# switch.py  layout of the Class-E switch (circuit/switch.spice, subckt switch D G0 G1 G2 G3 S)
# -----------------------------------------------------------------------------
# usage: $PYTHON_EXE layout/switch.py build/gds/switch.gds
#
# 32 unit cells of the kit's nmosHV (ng 10, L 0.45 um) in 4 rows of 8, each cell its
# own device as in the schematic. Rows 1 and 3 are mirrored, so that rows 0|1 and 2|3
# share a drain channel and rows 1|2 share the middle source channel:
#
#   y  ring / S bar / row 0 / D bar / row 1 / S bar (slice 3's root) / row 2 / D bar / row 3 / S bar / ring
#
# Each cell: source strips (6, fingers' outer and even strips) run down on Metal2 to the
# source bar beside the gate bar; drain strips (5) run up on Metal2 to the drain bar.
# The bars rise through via stacks (Metal2 to Metal5) to Metal5 buses, then to thick
# metal: drain on TopMetal2 (11 mohm/sq), source on TopMetal1 (18 mohm/sq), never
# overlapping each other but at the spines. D and S leave on the right, G0..G3 on the left.
# Peak current about 100 mA (30 mA DC at 0.8 V). Straps, as sheet resistance x squares
# at 27 C (+3800 ppm/K): D, two TopMetal2 straps 10 um wide (TopMetal1 7.3 um beneath
# over the array) and an 8 um spine, 0.028 ohm; S, TopMetal1 straps 10.55, 16 and 8.65 um
# wide and an 8 um spine, 0.031 ohm, 0.005 more than the one-gate drawing for the gate
# risers' holes in it. Both from a grid solution of each thick strap alone (current in
# along the bars, out at the port), scaled to the one-gate drawing's hand counts of 0.026
# and 0.029, for which the same solution gives 0.027 and 0.031. The cells' Metal1 strips
# add about 0.025 ohm. About 5% of Ron at tt in all; extraction is capacitance only, so
# the level above keeps it. The gate risers and straps are printed when the script runs.
#
# Gate: four slices (power steps), each on its own gate net and tree, Metal3 and Metal4
# in parallel (0.044 ohm/sq together). A poly bar joins each cell's ten fingers on its
# source side; one tap per cell (Metal1 to Metal3) drops to its slice's tree 1.2 um into
# the cell. Cells (row, column), column 0 at the gate ports' side:
#
#   row 3  3 3 3 3 3 3 3 3     slice 3 (16 cells): rows 2 and 3, an H-tree (leaf pairs,
#   row 2  3 3 3 3 3 3 3 3       row pairs across the drain channel, the channel, and up
#   row 1  1 1 2 2 2 2 2 2       the middle source channel), equal length to every tap;
#   row 0  1 0 0 0 0 0 0 0       its root rises at the array's centre
#
#   slice 0 (7): row 0, columns 1..7, one line along the row fed at column 4's tap;
#   slice 1 (3): (0,0), (1,0), (1,1), equal length from the drain channel's centre, whose
#     track carries it out to the left;
#   slice 2 (6): row 1, columns 2..7, one line along the row fed between columns 4 and 5.
#
# Each root rises (Metal5, TopMetal1, through holes in the source straps) to a TopMetal2
# strap that runs to the left edge: G0 in the bottom source band, G1 beside the ring at
# the first drain channel, G2 and G3 in the middle source band; bottom to top G0, G1,
# G2, G3, each port on its strap at the left edge, where the coupling capacitors sit.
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
ROWS, COLS = 4, 8         # 32 cells; slice 3's H-tree needs 2 x 2^k columns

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
A_LEAF = 1.20             # leaf of a gate tree: this far into the cell from its gate side
TAP_Y = -0.40             # gate tap centre, below the active (source side)

# H-tree widths, Metal3 and Metal4 in parallel (0.044 ohm/sq together)
W5, W4, W3, W2, W1 = 0.8, 1.0, 1.0, 2.0, 2.4
W_ROW = 1.0               # the line along a row of slices 0 and 2 (up to 3 cells each side)


def slice_of(r, c):
    """The power-step slice (gate net G0..G3) of the cell in row r, column c."""
    if r >= 2:
        return 3
    if (r, c) in ((0, 0), (1, 0), (1, 1)):
        return 1
    return 0 if r == 0 else 2

# channel bars (Metal2) between the rows
S_END = 2 * BAND + 2 * SP                 # bottom and top source bars: two bands
S_MID = 2 * BAND + 2 * SP + W1            # middle source bar: bands around the level-1 track
D_BAR = 2 * BAND + 2 * SP + W3            # drain bars: bands around the level-3 track

# thick metal (y widths; the straps never overlap each other in plan)
D_TM2 = 10.0              # drain strap on TopMetal2 over each drain channel
TM_GAP = 0.50             # plan gap between a TopMetal2 drain strap and a TopMetal1 source strap
TM1_SP = 1.64             # TM1.b
SPINE = 8.0               # width of the S (TopMetal1) and D (TopMetal2) spines on the right
TM_SP = 1.70              # TopMetal1 space kept around a gate riser's pad (TM1.b 1.64)
TM2_SP = 2.05             # TopMetal2 space kept between nets (TM2.b 2.0)
TM2_WIDE = 4.95           # gate straps under 5 um: TM2.bR asks 5 um beside a wider line over 50 um
TM2_RUN = 49.5            # the longest run of a gate strap beside a drain strap (TM2.bR)
PORT_W = 8.0              # column left of the ring where the gate straps end in their ports
Y_BOT_RING = 2.60         # bottom source band below the ring: room for slice 0's riser hole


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
            # gate drop: tap (Metal3) to the leaf of its slice's tree (slice_of)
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

    # --- gate trees on Metal3 and Metal4, one a slice ------------------------------------
    trees = {k: db.Region() for k in range(4)}

    def seg(k, x1, y1, x2, y2):
        trees[k].insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)).to_itype(0.001))

    def tap_x(c):
        return c * P + xt

    def tap_y(r):
        yb, mir = rows[r]
        return yb + H - TAP_Y if mir else yb + TAP_Y

    d_centre = [(y0 + y1) / 2 for kind, y0, y1 in bars if kind == "D"]
    s_mid = [(y0 + y1) / 2 for kind, y0, y1 in bars[1:-1] if kind == "S"][0]
    roots, paths = {}, {k: [] for k in range(4)}

    # slice 3, rows 2 and 3: the H-tree of 16 cells
    for r in (2, 3):                                        # level 5: cell pairs in a row
        for k in range(COLS // 2):
            seg(3, tap_x(2 * k) - 0.35, leaf_y(r) - W5 / 2, tap_x(2 * k + 1) + 0.35, leaf_y(r) + W5 / 2)
    for k in range(COLS // 2):                              # level 4: across the drain channel
        gx = gap_x(2 * k)
        seg(3, gx - W4 / 2, leaf_y(2) - W5 / 2, gx + W4 / 2, leaf_y(3) + W5 / 2)
    for h in range(COLS // 4):                              # level 3: along the drain channel
        seg(3, gap_x(4 * h) - W4 / 2, d_centre[1] - W3 / 2, gap_x(4 * h + 2) + W4 / 2, d_centre[1] + W3 / 2)
        gx = gap_x(4 * h + 1)                               # level 2: down to the middle channel
        seg(3, gx - W2 / 2, s_mid - W1 / 2, gx + W2 / 2, d_centre[1] + W3 / 2)
    seg(3, gap_x(1) - W2 / 2, s_mid - W1 / 2, gap_x(5) + W2 / 2, s_mid + W1 / 2)   # level 1
    roots[3] = (gap_x(3), s_mid)
    for r in (2, 3):
        for c in range(COLS):
            h, k = c // 4, c // 2
            paths[3].append(abs(gap_x(3) - gap_x(4 * h + 1)) + abs(d_centre[1] - s_mid)
                            + abs(gap_x(4 * h + 1) - gap_x(2 * k)) + abs(d_centre[1] - leaf_y(r))
                            + abs(gap_x(2 * k) - tap_x(c)) + abs(leaf_y(r) - tap_y(r)))

    # slices 0 and 2: one line along the row, fed at its middle
    for k, r, cols, x_feed in ((0, 0, range(1, COLS), tap_x(4)), (2, 1, range(2, COLS), gap_x(4))):
        seg(k, tap_x(cols[0]) - 0.35, leaf_y(r) - W_ROW / 2, tap_x(cols[-1]) + 0.35, leaf_y(r) + W_ROW / 2)
        roots[k] = (x_feed, leaf_y(r))
        paths[k] = [abs(tap_x(c) - x_feed) + abs(leaf_y(r) - tap_y(r)) for c in cols]

    # slice 1, (0,0), (1,0), (1,1): a tree on gap 0, fed at the first drain channel's centre
    gx = gap_x(0)
    seg(1, tap_x(0) - 0.35, leaf_y(0) - W5 / 2, gx + W4 / 2, leaf_y(0) + W5 / 2)
    seg(1, tap_x(0) - 0.35, leaf_y(1) - W5 / 2, tap_x(1) + 0.35, leaf_y(1) + W5 / 2)
    seg(1, gx - W4 / 2, leaf_y(0) - W5 / 2, gx + W4 / 2, leaf_y(1) + W5 / 2)
    roots[1] = (gx, d_centre[0])
    paths[1] = [abs(d_centre[0] - leaf_y(r)) + abs(gx - tap_x(c)) + abs(leaf_y(r) - tap_y(r))
                for r, c in ((0, 0), (1, 0), (1, 1))]

    # every cell on the tree of its own slice, and the counts of the schematic
    counts = [sum(slice_of(r, c) == k for r in range(ROWS) for c in range(COLS)) for k in range(4)]
    if counts != [7, 3, 6, 16] or [len(paths[k]) for k in range(4)] != counts:
        raise SystemExit(f"switch.py: slices of {counts} cells, the schematic has 7, 3, 6 and 16")
    if max(paths[3]) - min(paths[3]) > 1e-6 or max(paths[1]) - min(paths[1]) > 1e-6:
        raise SystemExit("switch.py: the trees of slices 1 and 3 feed their cells unequally")

    # --- risers: each root up to TopMetal2 (Metal4 pad, Metal5, TopMetal1) --------------
    x_tm_l = rx0                              # straps start over the ring's left side
    x_left = x_tm_l - PORT_W                  # the gate ports' column
    x_s_spine = rx1 + ring_w + 1.5            # S spine (TopMetal1), right of the ring
    x_d_spine = x_s_spine + SPINE + 2.0       # D spine (TopMetal2), right of the S spine
    y_bot = ry0 - Y_BOT_RING
    y_topm = ry1 + ring_w + 0.7
    d_lo = [yc - D_TM2 / 2 for yc in d_centre]
    d_hi = [yc + D_TM2 / 2 for yc in d_centre]
    s_bands = [(y_bot, d_lo[0] - TM_GAP), (d_hi[0] + TM_GAP, d_lo[1] - TM_GAP), (d_hi[1] + TM_GAP, y_topm)]

    # slice 1's root goes out along the channel's track (3 um wide once out of the array)
    # to the ports' column
    x_g1 = x_left + 0.5
    seg(1, 0.5, d_centre[0] - W3 / 2, gx, d_centre[0] + W3 / 2)
    seg(1, x_g1, d_centre[0] - 1.5, 0.5, d_centre[0] + 1.5)
    # riser pads (x1, y1, x2, y2 in um): Metal4 (and Metal3, on the tree), Metal5, TopMetal1;
    # Metal5 keeps 0.3 um from the source bars' via stacks (0.65 um along a run over 10 um,
    # M5.f), TopMetal1 leaves the source
    # band 1.7 um strips around its hole; TopVia2 (1.1 ohm each) is what limits them
    xr0, xr2, xr3 = tap_x(4), gap_x(4), roots[3][0]
    g_pads = {
        0: ([(xr0 - 7.5, 2.35, xr0 + 7.5, 4.2)], [(xr0 - 7.5, 2.35, xr0 + 7.5, 4.2)],
            (xr0 - 8.0, 0.5, xr0 + 8.0, 4.25)),
        1: ([(x_g1, d_centre[0] - 3.0, x_tm_l - 1.2, d_centre[0] + 3.0)],
            [(x_g1, d_centre[0] - 3.0, x_tm_l - 1.2, d_centre[0] + 3.0)],
            (x_g1, d_centre[0] - 3.0, x_tm_l - TM_SP, d_centre[0] + 3.0)),
        2: ([(xr2 - 3.0, 22.1, xr2 + 9.0, 23.95)], [(xr2 - 3.0, 20.6, xr2 + 9.0, 23.95)],
            (xr2 - 1.9, 22.05, xr2 + 10.1, 25.55)),
        # slice 3's pads fit between the middle source bar's via stacks (columns 3 and 4)
        3: ([(xr3 - 2.5, s_mid - W1 / 2, xr3 + 2.5, s_mid + W1 / 2), (xr3 - 1.45, s_mid, xr3 + 1.45, 31.0)],
            [(xr3 - 1.45, s_mid - W1 / 2, xr3 + 1.45, 31.0), (xr3 - 3.0, 29.0, xr3 + 3.0, 31.0)],
            (xr3 - 6.0, s_mid - 0.65, xr3 + 3.0, 31.2)),
    }
    # TopMetal2: each gate's strap from its riser to the left edge, between the drain straps
    g_tm2 = {
        0: (x_left, y_bot, xr0 + 8.5, d_lo[0] - TM2_SP),
        1: (x_left, d_centre[0] - 3.5, x_tm_l + 1.0 - TM2_SP, d_centre[0] + 3.5),
        2: (x_left, d_hi[0] + TM2_SP, xr2 + 10.6, d_hi[0] + TM2_SP + TM2_WIDE),
        3: (x_left, d_hi[0] + 2 * TM2_SP + TM2_WIDE, xr3 + 3.5, d_hi[0] + 2 * TM2_SP + 2 * TM2_WIDE),
    }
    g_m5, g_tm1, g_tm2r = {}, {}, {}
    for k, (m4, m5, tm1) in g_pads.items():
        for box in m4:
            seg(k, *box)
        g_m5[k] = db.Region([db.DBox(*box).to_itype(0.001) for box in m5]).merged()
        g_tm1[k] = db.Region(db.DBox(*tm1).to_itype(0.001))
        g_tm2r[k] = db.Region(db.DBox(*g_tm2[k]).to_itype(0.001))
    for k in range(4):
        trees[k].merge()

    # the trees apart from each other (M3.b/M4.b 0.21, 0.24 beside wide lines)
    for a in range(4):
        for c in range(a + 1, 4):
            near = trees[a].sized(240) & trees[c]
            if not near.is_empty():
                raise SystemExit(f"switch.py: the trees of slices {a} and {c} come closer than 0.24 um "
                                 f"at {near.bbox().to_dtype(0.001)}")
    tree = db.Region()
    for k in range(4):
        tree += trees[k]
    tree.merge()
    top.shapes(b.li["Metal3"]).insert(tree)
    top.shapes(b.li["Metal4"]).insert(tree)
    n_v3 = b.vias("Via3", tree, tree, 0.19, 0.29, 0.05, 0.05)
    n_g = []
    for k in range(4):
        top.shapes(b.li["Metal5"]).insert(g_m5[k])
        top.shapes(b.li["TopMetal1"]).insert(g_tm1[k])
        top.shapes(b.li["TopMetal2"]).insert(g_tm2r[k])
        n_v4 = b.vias("Via4", trees[k], g_m5[k], 0.19, 0.29, 0.05, 0.05)
        n_g.append([n_v4])

    # --- Metal5 buses, TopMetal1 and TopMetal2 straps ----------------------------------
    hole_m5, hole_tm1 = db.Region(), db.Region()
    for k in range(4):
        hole_m5 += g_m5[k].sized(650)                   # M5.f beside the wide source band
        hole_tm1 += g_tm1[k].sized(int(TM_SP * 1000))
    s_m5, s_tm1 = db.Region(), db.Region()
    for y1, y2 in s_bands:
        s_m5.insert(db.DBox(x_tm_l, y1, (COLS - 1) * P + AW + 0.6, y2).to_itype(0.001))
        s_tm1.insert(db.DBox(x_tm_l, y1, x_s_spine + SPINE, y2).to_itype(0.001))
    s_m5 -= hole_m5
    s_tm1 -= hole_tm1
    s_tm1.insert(db.DBox(x_s_spine, y_bot, x_s_spine + SPINE, y_topm).to_itype(0.001))
    s_tm1.merge()
    # a hole must leave the band in pieces no narrower than TM1.a/TM1.b allow
    thin = s_tm1 - s_tm1.sized(-820).sized(820)
    if not thin.is_empty():
        raise SystemExit(f"switch.py: a gate riser leaves a TopMetal1 source strip under 1.64 um "
                         f"at {thin.bbox().to_dtype(0.001)}")
    top.shapes(b.li["Metal5"]).insert(s_m5)
    top.shapes(b.li["TopMetal1"]).insert(s_tm1)

    # the drain straps start where no gate strap runs beside them over TM2_RUN; G0 (9 um
    # wide) and G1 lie beside the first, G2 (under 5 um) beside it and G3 (under 5 um) in
    # between the two
    d_x0 = [max(x_tm_l + 1.0, g_tm2[0][2] - TM2_RUN, g_tm2[2][2] - TM2_RUN),
            max(x_tm_l + 1.0, g_tm2[3][2] - TM2_RUN)]
    if d_hi[0] + 2 * TM2_SP + 2 * TM2_WIDE > d_lo[1] - TM2_SP:
        raise SystemExit("switch.py: G2 and G3 do not fit between the drain straps")
    d_m5, d_tm1, d_tm2 = db.Region(), db.Region(), db.Region()
    for i, yc in enumerate(d_centre):
        w1 = D_TM2 + 2 * TM_GAP - 2 * TM1_SP - 0.4     # TopMetal1 under the drain strap, 1.64+ from S
        d_m5.insert(db.DBox(x_tm_l + 1.0, yc - w1 / 2, (COLS - 1) * P + AW + 0.6, yc + w1 / 2).to_itype(0.001))
        d_tm1.insert(db.DBox(x_tm_l + 1.0, yc - w1 / 2, x_s_spine - TM1_SP - 0.4, yc + w1 / 2).to_itype(0.001))
        d_tm2.insert(db.DBox(d_x0[i], yc - D_TM2 / 2, x_d_spine + SPINE, yc + D_TM2 / 2).to_itype(0.001))
    d_tm2.insert(db.DBox(x_d_spine, d_lo[0], x_d_spine + SPINE, d_hi[1]).to_itype(0.001))
    d_tm2.merge()
    top.shapes(b.li["Metal5"]).insert(d_m5)
    top.shapes(b.li["TopMetal1"]).insert(d_tm1)
    top.shapes(b.li["TopMetal2"]).insert(d_tm2)

    n_tv1 = b.vias("TopVia1", s_m5, s_tm1, 0.42, 0.42, 0.10, 0.42)
    n_tv1 += b.vias("TopVia1", d_m5, d_tm1, 0.42, 0.42, 0.10, 0.42)
    n_tv2 = b.vias("TopVia2", d_tm1, d_tm2, 0.90, 1.06, 0.50, 0.50)
    for k in range(4):
        n_g[k] += [b.vias("TopVia1", g_m5[k], g_tm1[k], 0.42, 0.42, 0.10, 0.42),
                   b.vias("TopVia2", g_tm1[k], g_tm2r[k], 0.90, 1.06, 0.50, 0.50)]
        if min(n_g[k]) < 1:
            raise SystemExit(f"switch.py: slice {k}'s riser lacks a via layer: {n_g[k]}")

    # --- ports ------------------------------------------------------------------------
    for k in range(4):
        yc = (g_tm2[k][1] + g_tm2[k][3]) / 2
        b.label(134, f"G{k}", x_left + 2.0, yc, 3.0, 3.0)
    b.label(134, "D", x_d_spine + SPINE / 2, (d_lo[0] + d_hi[1]) / 2, 3.0, 3.0)
    b.label(126, "S", x_s_spine + SPINE / 2, (y_bot + y_topm) / 2, 3.0, 3.0)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    b.ly.write(path)
    bb = top.dbbox()
    spread = ", ".join(f"G{k} {min(paths[k]):.2f}..{max(paths[k]):.2f}" for k in range(4))
    # risers (Via4 9, TopVia1 2.2, TopVia2 1.1 ohm a via, kit ITF) and TopMetal2 straps
    # (11 mohm/sq) from each riser to its port
    ohms = []
    for k in range(4):
        n4, nt1, nt2 = n_g[k]
        strap = g_tm2[k]
        sq = max(0.0, (g_pads[k][2][0] + g_pads[k][2][2]) / 2 - (x_left + 2.0)) / (strap[3] - strap[1])
        ohms.append(f"G{k} {9.0 / n4 + 2.2 / nt1 + 1.1 / nt2:.2f} + {0.011 * sq:.2f}")
    print(f"switch.py: {ROWS * COLS} cells of nmosHV w={UNIT_W_UM:g}u ng={NG}, "
          f"{bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2; "
          f"tree root to tap {spread} um; "
          f"riser + strap {', '.join(ohms)} ohm (vias {n_g}); "
          f"Via3 {n_v3}, TopVia1 {n_tv1}, TopVia2 {n_tv2}, ring Via1 {n_ring_v1} -> {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: switch.py OUT.gds")
    build(sys.argv[1])
