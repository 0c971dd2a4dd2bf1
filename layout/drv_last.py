#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# drv_last.py  layout of the last driver stages in four slices (circuit/drv_last.spice)
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/drv_last.py build/gds/drv_last.gds
#
# Floorplan (x to the right, y up; 230 x 176 um):
#
#        +----------------------------------------------------------------+
#        |  cmim 75x75           cmim 75x75           cmim 75x75          |  top decaps
#        |----------------------------------------------------------------|
#        |  VDD12 rail, ntap                                              |
#   IN ->  [pre 0|out 0] [pre 1|out 1] [pre 2|out 2] [pre 3|   out 3    ] -> OUT3 (TopMetal2)
#        |  VSS rail, ptap                                                |
#        |----------------------------------------------------------------|
#        |  cmim 75x75           cmim 75x75           cmim 75x75          |  bottom decaps;
#        |  OUT0, OUT1, OUT2 on TopMetal2 tracks over them to the right   |  -> OUT0..OUT2
#        +--EN0-----------EN1-----------EN2-----------EN3-----------------+  (Metal2, below)
#
# One stripe of four slices, slice 0 on the left; each slice is its NAND2 predriver
# (IN and ENk) and its output inverter. Each device is one multi-finger PCell of the kit:
# sources and drains alternate (interleaved fingers). Sources of devices on a rail run on
# Metal1 into the rail beside their row; drains are strapped by a Metal2 bar over the
# active area. The gates are tied by a poly bar per device, contacted in the 4 um gate
# region between the rows.
#
# Predriver, per slice:  P row  [P on EN][P on IN]   (drains: mid)
#                        N row  [N on EN][N on IN]   N on EN's drains and N on IN's sources
#                                                    are nst, on one Metal2 bar (N on IN's
#                                                    lower half; its drains on the upper half)
# IN's Metal1 plate covers both IN gate bars (joined over N on IN), EN's covers the N on
# EN bar and reaches the P on EN bar over P on EN; mid is a Metal3 plate over the P drains
# and N on IN's drains, continued to the output stage's gate bar (Metal2).
#
# Output stage: P and N right-aligned, one Metal1 gate plate with a Metal2 bar (mid);
# OUTk is one Metal3 plate over the whole stage (P drains, N drains and the empty N row
# beneath P), risen along the stage (Via3, Metal4, Via4, Metal5 island, TopVia1,
# TopMetal1 island, TopVia2) to TopMetal2, which carries it to the right edge: OUT3
# straight from its stage, OUT0..OUT2 down over the bottom decaps and right, each on its
# own track. IN comes in from the left edge on a Metal4 lane over the gate region. Each
# ENk leaves down (Metal2) to the bottom edge at its slice's left end, through a gap in
# the VSS rail's Metal2.
#
# VSS is a Metal5 plane over the whole block (the decaps' bottom plates), VDD12 a
# TopMetal1 band over the stripe that joins the decaps' top plates and drops to its rail
# through Metal5 islands; both have holes where an output rises.
#
# Each slice's output resistance inside the block (sheet resistance x squares at 27 C, kit
# ITF: Metal2..Metal5 88, TopMetal1 18, TopMetal2 11 mohm/sq; Via3 and Via4 9, TopVia1 2.2,
# TopVia2 1.1 ohm a via) is printed when the script runs: the mean of the stage's P and N
# drain straps (drain_straps), its risers, and its TopMetal2 to the right edge. The run
# from the port to the slice's Cc is the level above's. Extraction is capacitance only, so
# these stand beside each slice's output in circuit/pa_core.spice.
import sys

import klayout.db as db

# the kit's lv PCells, the stripe's rails and the drawing helpers shared with drv_front and test_mux
from lv_rows import RAIL_W, V_ARRAY_SPACE, Block, dev_w, device, rail, snap, strapped, to_rail

# --- sizes: keep equal to circuit/drv_last.spice ---------------------------
FINGER_W = 5.0      # um; wider fingers of this model lose drive
# fingers per slice: P on IN, P on EN, N on IN, N on EN, output P, output N
SLICES = (
    (15, 2, 7, 24, 50, 20),       # slice 0, 7 switch cells
    (7, 1, 3, 10, 22, 9),         # slice 1, 3 cells
    (13, 2, 6, 20, 43, 18),       # slice 2, 6 cells
    (34, 4, 16, 54, 115, 47),     # slice 3, 16 cells
)
CAP_SIDE = 75.0     # cmim, 8.4 pF each; 75 um is the kit's largest MIM (5625 um2)
CAP_COLUMNS = 3     # 3 above and 3 below the transistor rows: 6 decaps

# --- rows, relative to the stripe's bottom edge -----------------------------
N_Y = 3.6           # N active bottom (rail + 0.6 um)
P_Y = 12.6          # P active bottom (4 um gate region between the rows)
VDD_Y = 18.2        # VDD12 rail bottom (P active top + 0.6 um)
TAP_OFS = 1.0       # tap active starts 1 um into its rail
STRIPE_H = VDD_Y + RAIL_W
G_LO = (N_Y + FINGER_W + 0.28, N_Y + FINGER_W + 0.60)   # Metal1 over the N gate contacts (0.10 over their top)
G_HI = (P_Y - 0.65, P_Y - 0.28)                         # Metal1 over the P gate contacts
GATE_M1 = (G_LO[0], G_HI[1])                            # a whole gate plate
M1_WIDE_SP = 0.25   # Metal1 beside a line over 0.3 um wide, run over 1 um: at least 0.22 um (M1.e)
IN_M1_Y0 = G_LO[1] + M1_WIDE_SP                         # IN's plate above EN's strip (both over 0.3 um wide)
GATE_M2 = (N_Y + FINGER_W + 0.40, P_Y - 0.40)           # mid / IN bars on Metal2
IN_LANE = (N_Y + FINGER_W + 0.40, P_Y - 0.30)           # IN on Metal4 over the gate region
NWELL_Y = (P_Y - 0.31, VDD_Y + TAP_OFS + 1.0 + 0.5)
N_SPLIT = 2.2       # N on IN: nst bar below, mid bar above this height in the finger

# --- placement ---------------------------------------------------------------
CAP_PITCH = CAP_SIDE + 2.0          # MIM to MIM 2 um; Metal5 plates 0.8 um apart
M5_ENC = 0.6                        # Metal5 around MIM (MIM.c)
CAP_ROW_W = (CAP_COLUMNS - 1) * CAP_PITCH + CAP_SIDE + 2 * M5_ENC
STRIPE_Y = CAP_SIDE + 2 * M5_ENC + 0.8          # transistor stripe above the bottom decaps
TOP_CAP_Y = STRIPE_Y + STRIPE_H + 1.6 + M5_ENC  # MIM of the top decaps
BLOCK_H = TOP_CAP_Y + CAP_SIDE + M5_ENC
LEFT = 1.0                          # left edge to slice 0's EN line
EN_GAP = 1.3                        # a slice's EN line to its first device
DEV_GAP = 0.8                       # between two devices of a predriver row
STAGE_GAP = 3.0                     # predriver to output stage: the mid vias
SLICE_GAP = 1.2                     # an output stage to the next slice's EN line
OUT_RUN = 2.0                       # last output stage's end to the right edge

# --- output risers and TopMetal2 (relative to the stripe; um) -------------------
RISE_M4 = (3.3, N_Y + FINGER_W + 0.15)     # Metal4 pad over the N row, under the IN lane
RISE_M5 = (3.65, 8.5)                      # Metal5 island: its hole clears the VSS rail's Via4
RISE_TM1 = (3.7, 8.45)                     # TopMetal1 island
M5_HOLE = 0.65                             # M5.f beside the wide VSS plane
TM1_HOLE = 1.70                            # TM1.b 1.64
OUT_TM2 = (3.2, 9.0)                       # TopMetal2 over each output stage
TM2_SP = 5.05                              # TM2.bR: 5 um beside a line over 5 um wide, over 50 um
# tracks over the bottom decaps, OUT0 lowest, and the legs down to them: widths about in
# proportion to the slices' loads (0.66, 0.28, 0.56 pF), since a wider track adds
# capacitance to VDD12 (the decaps' TopMetal1 beneath, about 12 aF/um2) on the output as
# its resistance falls
TRACK_H = (9.0, 5.0, 7.0)

# --- metal and via resistance -------------------------------------------------
RPSQ = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
        "TopMetal1": 0.018, "TopMetal2": 0.011}                      # kit ITF, ohm/sq
RPV = {"Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}     # kit ITF, ohm a via


def predriver(b, ngs, x_right, ys, x_en):
    """NAND2 of IN and EN, right-aligned at x_right; EN's Metal1 reaches left to x_en."""
    ng_pin, ng_pen, ng_nin, ng_nen = ngs
    # devices: IN's right-aligned, EN's to their left
    x_nin = x_right - dev_w(ng_nin)
    x_nen = x_nin - DEV_GAP - dev_w(ng_nen)
    x_pin = x_right - dev_w(ng_pin)
    x_pen = x_pin - DEV_GAP - dev_w(ng_pen)
    if x_pen < x_nen or x_pin - x_nin > -1.4:
        raise RuntimeError("predriver: P on EN must lie over N on EN, P on IN beyond N on IN")
    yn, yp = ys + N_Y, ys + P_Y
    s_pen, d_pen, g_pen = device(b, "pmos", ng_pen, FINGER_W, x_pen, yp)
    s_pin, d_pin, g_pin = device(b, "pmos", ng_pin, FINGER_W, x_pin, yp)
    s_nen, d_nen, g_nen = device(b, "nmos", ng_nen, FINGER_W, x_nen, yn)
    s_nin, d_nin, g_nin = device(b, "nmos", ng_nin, FINGER_W, x_nin, yn)

    # P: sources to VDD12, drains (mid) on one Metal2 bar and the Metal3 plate
    to_rail(b, s_pen + s_pin, yp, yp + FINGER_W, ys + VDD_Y)
    dp1, _ = strapped(b, d_pen, yp, yp + FINGER_W)
    _, dp2 = strapped(b, d_pin, yp, yp + FINGER_W)
    b.rect("Metal2", dp1, yp + 0.10, dp2, yp + FINGER_W - 0.10)
    b.rect("Metal3", dp1, yp + 0.10, dp2, yp + FINGER_W - 0.10)
    # N on EN: sources to VSS, drains (nst) on Metal2 only
    to_rail(b, s_nen, yn, yn + FINGER_W, ys + RAIL_W)
    e1, _ = strapped(b, d_nen, yn, yn + FINGER_W, ("Via1",))
    # N on IN: sources (nst) on the lower bar, joined to N on EN's bar; drains (mid) on the
    # upper bar, with Via2 to the mid plate
    _, n2 = strapped(b, s_nin, yn, yn + N_SPLIT, ("Via1",))
    b.rect("Metal2", e1, yn + 0.10, n2, yn + N_SPLIT - 0.10)
    m1, m2 = strapped(b, d_nin, yn + N_SPLIT + 0.45, yn + FINGER_W)
    b.rect("Metal3", m1, yn + 0.10, m2, yp + FINGER_W - 0.10)

    # gates: IN plate over N on IN (both rows) and over P on IN above EN's strip
    b.rect("Metal1", g_nin[0], ys + GATE_M1[0], x_right, ys + GATE_M1[1])
    b.rect("Metal1", g_pin[0], ys + IN_M1_Y0, x_right, ys + GATE_M1[1])
    b.rect("Metal2", g_pin[0], ys + IN_M1_Y0 + 0.05, x_right, ys + GATE_M2[1])
    b.rect("Metal2", g_nin[0], ys + GATE_M2[0], x_right, ys + GATE_M2[1])
    b.vias("Via1", g_pin[0], ys + IN_M1_Y0 + 0.05, x_right, ys + GATE_M2[1], 0.19, V_ARRAY_SPACE, 0.05)
    # IN's drop from its lane (Metal4), where no mid Metal3 crosses: over P on IN alone
    dx1, dx2 = g_pin[0] + 0.2, m1 - 0.45
    b.rect("Metal3", dx1, ys + IN_M1_Y0 + 0.05, dx2, ys + GATE_M2[1])
    b.vias("Via2", dx1, ys + IN_M1_Y0 + 0.05, dx2, ys + GATE_M2[1], 0.19, V_ARRAY_SPACE, 0.05)
    b.vias("Via3", dx1, ys + IN_M1_Y0 + 0.05, dx2, ys + GATE_M2[1], 0.19, V_ARRAY_SPACE, 0.05)
    # EN: strip over N on EN's gate bar, up over P on EN, out to the EN line at x_en
    b.rect("Metal1", x_en - 0.25, ys + G_LO[0], g_nen[1], ys + G_LO[1])
    b.rect("Metal1", g_pen[0], ys + G_LO[0], g_pen[1], ys + GATE_M1[1])
    return {"x0": x_nen, "mid_m3": m2, "drain_n": (m1, m2)}


def output_stage(b, ng_p, ng_n, x_left, ys):
    """The inverter: P from x_left, N right-aligned under it; OUT one Metal3 plate."""
    x_right = x_left + dev_w(ng_p)
    yn, yp = ys + N_Y, ys + P_Y
    s_p, d_p, g_p = device(b, "pmos", ng_p, FINGER_W, x_left, yp)
    s_n, d_n, g_n = device(b, "nmos", ng_n, FINGER_W, x_right - dev_w(ng_n), yn)
    to_rail(b, s_p, yp, yp + FINGER_W, ys + VDD_Y)
    to_rail(b, s_n, yn, yn + FINGER_W, ys + RAIL_W)
    p1, p2 = strapped(b, d_p, yp, yp + FINGER_W)
    n1, n2 = strapped(b, d_n, yn, yn + FINGER_W)
    p1, p2 = min(p1, n1), max(p2, n2)
    # gate plate on Metal1 over both poly bars, with the mid bar (Metal2) above it
    gx1, gx2 = min(g_p[0], g_n[0]), max(g_p[1], g_n[1])
    b.rect("Metal1", gx1, ys + GATE_M1[0], gx2, ys + GATE_M1[1])
    b.vias("Via1", gx1, ys + GATE_M2[0], gx2, ys + GATE_M2[1], 0.19, V_ARRAY_SPACE, 0.05)
    # OUT: Metal3 over the whole stage, N row to P row
    b.rect("Metal3", p1, yn + 0.10, p2, yp + FINGER_W - 0.10)
    return {"x0": x_left, "x1": x_right, "gate": (gx1, gx2), "out": (p1, p2)}


def rise(b, x1, x2, ys, holes_m5, holes_tm1):
    """OUT from its Metal3 plate up to TopMetal1 over the stage's N row; its stack's ohms."""
    y4, y5, yt = RISE_M4, RISE_M5, RISE_TM1
    b.rect("Metal4", x1, ys + y4[0], x2, ys + y4[1])
    b.rect("Metal5", x1, ys + y5[0], x2, ys + y5[1])
    b.rect("TopMetal1", x1, ys + yt[0], x2, ys + yt[1])
    holes_m5.insert(db.DBox(x1 - M5_HOLE, ys + y5[0] - M5_HOLE, x2 + M5_HOLE, ys + y5[1] + M5_HOLE)
                    .to_itype(0.001))
    holes_tm1.insert(db.DBox(x1 - TM1_HOLE, ys + yt[0] - TM1_HOLE, x2 + TM1_HOLE, ys + yt[1] + TM1_HOLE)
                     .to_itype(0.001))
    n3 = b.vias("Via3", x1, ys + N_Y + 0.10, x2, ys + y4[1], 0.19, V_ARRAY_SPACE, 0.05)
    n4 = b.vias("Via4", x1, ys + max(y4[0], y5[0]), x2, ys + min(y4[1], y5[1]), 0.19, V_ARRAY_SPACE, 0.05)
    nt1 = b.vias("TopVia1", x1 + 0.32, ys + max(y5[0], yt[0]) + 0.32, x2 - 0.32,
                 ys + min(y5[1], yt[1]) - 0.32, 0.42, 0.42, 0.10)
    nt2 = b.vias("TopVia2", x1, ys + max(yt[0], OUT_TM2[0]), x2, ys + min(yt[1], OUT_TM2[1]), 0.90, 1.06, 0.50)
    return RPV["Via3"] / n3 + RPV["Via4"] / n4 + RPV["TopVia1"] / nt1 + RPV["TopVia2"] / nt2


def build(path):
    b = Block("drv_last")
    ys = STRIPE_Y

    # --- the stripe: four slices from the left -----------------------------------
    x = LEFT
    slices = []
    for ngs in SLICES:
        x_en = x + 0.2
        x_nen = x_en + 0.2 + EN_GAP
        x_pre = x_nen + dev_w(ngs[3]) + DEV_GAP + dev_w(ngs[2])
        pre = predriver(b, ngs[:4], x_pre, ys, x_en)
        out = output_stage(b, ngs[4], ngs[5], x_pre + STAGE_GAP, ys)
        # mid: predriver drains (Metal3) to the output stage's gate bar (Metal2)
        gap1, gap2 = x_pre + 0.4, out["x0"] - 0.6
        b.rect("Metal3", pre["mid_m3"], ys + N_Y + 0.10, gap2, ys + P_Y + FINGER_W - 0.10)
        b.rect("Metal2", gap1, ys + GATE_M2[0], out["gate"][1], ys + GATE_M2[1])
        b.vias("Via2", gap1, ys + GATE_M2[0], gap2, ys + GATE_M2[1], 0.19, V_ARRAY_SPACE, 0.05)
        slices.append({"x_en": x_en, "x_pre": x_pre, "pre": pre, "out": out})
        x = out["x1"] + SLICE_GAP
    block_w = max(CAP_ROW_W, slices[-1]["out"]["x1"] + OUT_RUN)

    # IN: Metal4 lane from the left edge over the gate regions to slice 3's predriver
    b.rect("Metal4", 0.0, ys + IN_LANE[0], slices[-1]["x_pre"], ys + IN_LANE[1])
    b.label("Metal4", "IN", 0.0, ys + IN_LANE[0], 1.0, ys + IN_LANE[1])

    # EN lines: Metal2 from each EN strip down through the VSS rail to the bottom edge
    gaps = []
    for k, s in enumerate(slices):
        xe = s["x_en"]
        b.rect("Metal2", xe - 0.2, 0.0, xe + 0.2, ys + G_LO[1] + 0.05)
        b.vias("Via1", xe - 0.2, ys + G_LO[0], xe + 0.2, ys + G_LO[1], 0.19, 0.22, 0.05)
        b.label("Metal2", f"EN{k}", xe - 0.2, 0.0, xe + 0.2, 1.0)
        gaps.append((xe - 0.7, xe + 0.7))

    # rails over the whole width; taps under them; n-well over the P rows
    rail(b, ys, 0.0, block_w, gaps, to_metal5=True)
    rail(b, ys + VDD_Y, 0.0, block_w)
    tap_len = snap(block_w - 2.0)
    b.pcell("ptap1", {"w": "1u", "l": f"{tap_len:.3f}u"}, 1.0 + tap_len, ys + TAP_OFS, 90)
    nw1, nw2 = slices[0]["x_en"] + 0.5, slices[-1]["out"]["x1"] + 1.5
    ntap_len = snap(nw2 - nw1 - 1.0)
    b.pcell("ntap1", {"w": "1u", "l": f"{ntap_len:.3f}u"}, nw2 - 0.5, ys + VDD_Y + TAP_OFS, 90)
    b.rect("NWell", nw1, ys + NWELL_Y[0], nw2, ys + NWELL_Y[1])

    # decaps: three below and three above the stripe
    for row_y in (M5_ENC, TOP_CAP_Y):
        for i in range(CAP_COLUMNS):
            b.pcell("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}, M5_ENC + i * CAP_PITCH, row_y)

    # outputs: risers along each stage, TopMetal2 to the right edge
    holes_m5, holes_tm1 = db.Region(), db.Region()
    report = []
    track_top = ys + OUT_TM2[0] - TM2_SP
    tracks = []
    for k in (2, 1, 0):                      # tracks from the stripe down: OUT2, OUT1, OUT0
        tracks.insert(0, (track_top - TRACK_H[k], track_top))
        track_top -= TRACK_H[k] + TM2_SP
    for k, s in enumerate(slices):
        p1, p2 = s["out"]["out"]
        r_rise = rise(b, p1 + 0.3, p2 - 0.3, ys, holes_m5, holes_tm1)
        b.rect("TopMetal2", p1 + 0.3, ys + OUT_TM2[0], p2 - 0.3, ys + OUT_TM2[1])
        if k == len(slices) - 1:             # OUT3: its stage's TopMetal2 on to the edge
            b.rect("TopMetal2", p2 - 1.0, ys + OUT_TM2[0], block_w, ys + OUT_TM2[1])
            y_pin = (ys + OUT_TM2[0], ys + OUT_TM2[1])
            sq = (block_w - p2) / (OUT_TM2[1] - OUT_TM2[0])
        else:                                # down over the bottom decaps, then right
            t0, t1 = tracks[k]
            leg = TRACK_H[k]
            xl = p2 - 0.3 - leg
            b.rect("TopMetal2", xl, t0, p2 - 0.3, ys + OUT_TM2[0] + 0.5)
            b.rect("TopMetal2", xl, t0, block_w, t1)
            y_pin = (t0, t1)
            sq = (ys + OUT_TM2[0] - t1) / leg + (block_w - xl - leg / 2) / (t1 - t0)
        b.label("TopMetal2", f"OUT{k}", block_w - 1.0, y_pin[0], block_w, y_pin[1])
        report.append((k, p2 - p1, r_rise, sq * RPSQ["TopMetal2"]))

    # VSS: Metal5 plane over the block (the decaps' bottom plates), with holes where
    # VDD12 climbs from its rail to TopMetal1 and where each output rises
    b.rect("Metal5", 0.0, 0.0, block_w, BLOCK_H)
    holes = db.Region()
    holes += holes_m5
    island_w, island_pitch = 6.0, 14.0
    n_islands = int((block_w - 4.0 - island_w) / island_pitch) + 1
    x_isl = (block_w - (n_islands - 1) * island_pitch - island_w) / 2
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
    b.rect("TopMetal1", 0.0, STRIPE_Y - 2.0, block_w, TOP_CAP_Y + 1.0)
    b.cut("TopMetal1", holes_tm1)
    for k, s in enumerate(slices):           # the islands again, inside their holes
        p1, p2 = s["out"]["out"]
        b.rect("TopMetal1", p1 + 0.3, ys + RISE_TM1[0], p2 - 0.3, ys + RISE_TM1[1])
        b.rect("Metal5", p1 + 0.3, ys + RISE_M5[0], p2 - 0.3, ys + RISE_M5[1])

    b.label("TopMetal1", "VDD12", 0.0, STRIPE_Y + 12.0, 2.0, STRIPE_Y + 17.0)
    b.label("Metal5", "VSS", 0.0, STRIPE_Y + 12.0, 2.0, STRIPE_Y + 17.0)
    b.write(path)
    return b, report


def drain_straps(width):
    """The output stage's own drain straps, ohm, (P, N), for a stage `width` um wide.

    Each drain strip's current enters the stage's Metal3 plate where it is; the risers
    lie under the N row along the whole stage. The P current first crosses the plate
    down from the P row to the risers' centre (Metal3 alone); then both are collected
    along the stage by the sheets in parallel over it (TopMetal2, the TopMetal1 and
    Metal5 islands, the Metal4 pad, the Metal3 plate), uniformly, and leave at the stage's
    right end: a third of the end-to-end resistance."""
    down = (P_Y + FINGER_W / 2) - (RISE_M4[0] + RISE_M4[1]) / 2
    r_p_down = RPSQ["Metal3"] * down / width
    sheets = {"TopMetal2": OUT_TM2[1] - OUT_TM2[0], "TopMetal1": RISE_TM1[1] - RISE_TM1[0],
              "Metal5": RISE_M5[1] - RISE_M5[0], "Metal4": RISE_M4[1] - RISE_M4[0],
              "Metal3": P_Y + FINGER_W - N_Y - 0.2}
    per_um = 1.0 / sum(h / RPSQ[name] for name, h in sheets.items())
    r_along = per_um * width / 3
    return r_p_down + r_along, r_along


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: drv_last.py OUTPUT.gds")
    blk, rep = build(sys.argv[1])
    bbox = blk.top.dbbox()
    print(f"drv_last: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2 -> {sys.argv[1]}")
    for k, width, r_rise, r_tm2 in rep:
        r_p, r_n = drain_straps(width)
        total = (r_p + r_n) / 2 + r_rise + r_tm2
        print(f"drv_last: OUT{k}: stage {width:.1f} um; drain straps P {r_p * 1000:.1f}, N {r_n * 1000:.1f} "
              f"mohm (mean {(r_p + r_n) / 2 * 1000:.1f}); risers {r_rise * 1000:.1f}; TopMetal2 to the "
              f"edge {r_tm2 * 1000:.1f}; the block's OUT{k} {total * 1000:.0f} mohm")
