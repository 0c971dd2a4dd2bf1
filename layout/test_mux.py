#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_mux.py  layout of the two-way analog test mux (circuit/test_mux.spice)
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/test_mux.py build/gds/test_mux.gds
#
# Floorplan (x to the right, y up; about 37 x 21 um):
#
#         +------------------------------------------------------------------+
#         |  VDD12 rail (Metal1..Metal4), ntap                               |
#         |  [ XM16 P, VDET gate ]    [ XM18 P, VREP gate ]  [logic P row]   |  -> VDET (Metal4)
#  TEST <-  TEST plate (Metal3) over both gates' TEST straps  lanes (Metal1) |
#         |  [XM15 N]                 [XM17 N]               [logic N row]   |  -> VREP (Metal4)
#         |  VSS rail (Metal1..Metal4), ptap                                 |
#         +-----------------------------------------TM_SEL--TM_ON------------+
#                                                   (Metal2, below)
#
# One stripe with drv_last's rows and rails (VSS 0..3 um, N row, a 4 um gate region, P row,
# VDD12 18.2..21.2 um). VDET and VREP leave on the right, the side that faces the
# detector; TEST on the left, straight from the transmission gates' straps.
#
# Transmission gates: each N (ng 8) under its P (ng 16), left-aligned, 5 um fingers. TEST is
# on the odd (inner) strips, VDET or VREP on the even ones, so TEST carries the smaller
# junctions. Each finger is strapped in two parts: N, VDET/VREP below and TEST above; P,
# TEST below and VDET/VREP above; TEST's straps face each other across the gate region
# and are joined by one Metal3 plate that runs to the left edge. The VDET (VREP) straps
# of N and P are joined by a Metal2 line at the gate's left side, which rises to its
# Metal4 lane (VDET over the P rows, VREP over the N rows) to the right edge.
# The N gate is tied above the N row (Metal1 strip G_LO), the P gate below the P row
# (G_HI).
#
# Logic: seven columns, each an N (top-aligned under the gate region) and a P with one
# gate, a poly line across the gate region, contacted on the Metal1 lane of its gate
# net. Lanes in the gate region (Metal1, bottom to top): replica_on (XM17's G_LO strip
# continued), detector_on, TM_ON, TM_SEL, select_b, detector_on_b, replica_on_b (XM18's
# G_HI strip continued). Drains reach their lane on Metal2 lines (Via1 at the lane);
# stacked N pairs are joined on Metal1 in the N row. Columns, left to right:
#   XM13/XM14 (replica_on)   XM9/XM11 (TM_ON)   XM10/XM12 (select_b)   XM1/XM2 (select_b)
#   XM4/XM6 (TM_SEL)   XM3/XM5 (TM_ON)   XM7/XM8 (detector_on)
# TM_SEL and TM_ON come up from the bottom edge on Metal2, through gaps in the VSS rail's
# Metal2, to their lanes.
import sys

# the kit's lv PCells, the stripe's rails and the drawing helpers shared with drv_last
from lv_rows import (GATE_L, POLY_X0, RAIL_W, SD_PITCH, SD_X0, STRIP_W, Block, dev_w, device,
                     rail, snap, strapped)

# --- sizes: keep equal to circuit/test_mux.spice ---------------------------------------
TG_N = (8, 5.0)         # XM15, XM17: 40 um, ng 8
TG_P = (16, 5.0)        # XM16, XM18: 80 um, ng 16
# logic columns: (N instance, N width, P instance, P width, gate net)
COLUMNS = (
    ("XM13", 1.0, "XM14", 2.0, "replica_on_b"),
    ("XM9", 2.0, "XM11", 2.0, "TM_ON"),
    ("XM10", 2.0, "XM12", 2.0, "select_b"),
    ("XM1", 1.0, "XM2", 2.0, "TM_SEL"),
    ("XM4", 2.0, "XM6", 2.0, "TM_SEL"),
    ("XM3", 2.0, "XM5", 2.0, "TM_ON"),
    ("XM7", 1.0, "XM8", 2.0, "detector_on_b"),
)

# --- rows, as drv_last's stripe (um from the bottom edge) --------------------------
N_TOP = 8.6         # top of every N active
P_Y = 12.6          # bottom of every P active (4 um gate region between the rows)
VDD_Y = 18.2        # VDD12 rail bottom
TAP_OFS = 1.0       # tap active starts 1 um into its rail
G_LO = (N_TOP + 0.28, N_TOP + 0.65)     # Metal1 over the N gate contacts
G_HI = (P_Y - 0.65, P_Y - 0.28)         # Metal1 over the P gate contacts
NWELL_Y = (P_Y - 0.31, VDD_Y + TAP_OFS + 1.5)
SPLIT = 2.2         # each finger's first strap part (from the row's outer edge), um
SPLIT_GAP = 0.45    # between a finger's two strap parts

# Metal1 lanes in the gate region (y1, y2): G_LO and G_HI heights at the ends (0.37 um wide,
# so 0.22 um from their neighbours, M1.e), 0.26 um lanes at 0.44 um pitch (M1.b 0.18) between
LANES = {
    "replica_on": G_LO,
    "detector_on": (9.47, 9.73),
    "TM_ON": (9.91, 10.17),
    "TM_SEL": (10.35, 10.61),
    "select_b": (10.79, 11.05),
    "detector_on_b": (11.23, 11.49),
    "replica_on_b": G_HI,
}

# --- placement (um) ----------------------------------------------------------------
X_SIDE = (0.8, 1.4)     # VDET's Metal2 line, left of XM15/XM16
X_TG1 = 2.0             # XM15/XM16 left edge
JOG = 0.6               # XM15/XM16's gate strips to their lanes, past the P's right end
SIDE_2 = 1.3            # VREP's Metal2 line, past the P's right end (0.6 um wide)
TG_GAP = 2.4            # XM16's right end to XM18's left end
LOGIC_GAP = 1.2         # XM18's right end to the first column
COL_PITCH = 2.0         # logic columns
RIGHT_RUN = 1.5         # last column to the right edge
VDET_LANE = (15.5, 16.5)    # Metal4, over the P rows' VDET/VREP straps
VREP_LANE = (4.0, 5.0)      # Metal4, over the N rows' VDET/VREP straps

def column(b, x, n_w, p_w, gate_lane):
    """A logic column at x: N (ng 1) top-aligned at N_TOP, P (ng 1) from P_Y, one poly
    line across the gate region, contacted on its gate net's lane. Strip x centres."""
    for kind, w, y0 in (("nmos", n_w, N_TOP - n_w), ("pmos", p_w, P_Y)):
        b.pcell(kind, {"w": f"{w:.3f}u", "l": f"{GATE_L}u", "ng": "1"}, x, y0)
    g0 = x + POLY_X0
    b.rect("GatPoly", g0, N_TOP, g0 + GATE_L, P_Y)
    yc = sum(gate_lane) / 2
    gc = g0 + GATE_L / 2
    b.rect("GatPoly", gc - 0.15, yc - 0.15, gc + 0.15, yc + 0.15)
    b.rect("Cont", gc - 0.08, yc - 0.08, gc + 0.08, yc + 0.08)
    return x + SD_X0 + STRIP_W / 2, x + SD_X0 + SD_PITCH + STRIP_W / 2


def strip_via(b, xc, y1, y2):
    """A strip widened to 0.21 um on y1..y2 with its Via1 column."""
    b.rect("Metal1", xc - 0.105, y1, xc + 0.105, y2)
    b.vias("Via1", xc - 0.095, y1 + 0.10, xc + 0.095, y2 - 0.10, 0.19, 0.22, 0.05)


def drain_line(b, xc, rows, lane):
    """A drain strip (or the N and P strips of one column) on a Metal2 line to a Metal1 lane."""
    ys = [lane[0] - 0.05, lane[1] + 0.05]
    for y1, y2 in rows:
        strip_via(b, xc, y1 + 0.1, y2 - 0.1)
        ys += [y1 + 0.1, y2 - 0.1]
    b.rect("Metal2", xc - 0.105, min(ys), xc + 0.105, max(ys))
    b.vias("Via1", xc - 0.095, lane[0], xc + 0.095, lane[1], 0.19, 0.22, 0.0)


def tgate(b, x0, side_x):
    """One transmission gate at x0: N under P. Its gate strips' x spans, and the x span of
    its TEST straps; the VDET/VREP straps are run to the Metal2 line at side_x."""
    s_n, d_n, g_n = device(b, "nmos", TG_N[0], TG_N[1], x0, N_TOP - TG_N[1])
    s_p, d_p, g_p = device(b, "pmos", TG_P[0], TG_P[1], x0, P_Y)
    yn, p_top = N_TOP - TG_N[1], P_Y + TG_P[1]
    # N: input (even strips) below, TEST (odd) above; P: TEST below, input above
    strapped(b, s_n, yn, yn + SPLIT, ("Via1",))
    strapped(b, d_n, yn + SPLIT + SPLIT_GAP, N_TOP)
    t1, t2 = strapped(b, d_p, P_Y, P_Y + SPLIT)
    strapped(b, s_p, P_Y + SPLIT + SPLIT_GAP, p_top, ("Via1",))
    # input straps to the side line
    xa, xb = sorted((side_x[0], s_p[0]))
    b.rect("Metal2", xa, yn + 0.10, max(xb, side_x[1]), yn + SPLIT - 0.10)
    b.rect("Metal2", xa, P_Y + SPLIT + SPLIT_GAP + 0.10, max(xb, side_x[1]), p_top - 0.10)
    b.rect("Metal2", side_x[0], yn + 0.10, side_x[1], p_top - 0.10)
    # gate strips
    b.rect("Metal1", g_n[0], G_LO[0], g_n[1], G_LO[1])
    b.rect("Metal1", g_p[0], G_HI[0], g_p[1], G_HI[1])
    return g_n, g_p, (min(t1, d_n[0] - 0.15), t2)


def rise(b, x1, x2, y1, y2):
    """Metal2 up to a Metal4 lane through a Metal3 island: Via2 and Via3 on (x1, y1, x2, y2)."""
    b.rect("Metal3", x1, y1, x2, y2)
    b.vias("Via2", x1, y1, x2, y2, 0.19, 0.22, 0.05)
    b.vias("Via3", x1, y1, x2, y2, 0.19, 0.22, 0.05)


def build(path):
    b = Block("test_mux")
    yn, p_top = N_TOP - TG_N[1], P_Y + TG_P[1]

    # --- transmission gates -----------------------------------------------------------------
    p_w = dev_w(TG_P[0])
    x_tg2 = X_TG1 + p_w + TG_GAP
    side2 = (X_TG1 + p_w + SIDE_2, X_TG1 + p_w + SIDE_2 + 0.6)
    gn1, gp1, test1 = tgate(b, X_TG1, X_SIDE)            # XM15, XM16: VDET
    gn2, gp2, test2 = tgate(b, x_tg2, side2)             # XM17, XM18: VREP

    # TEST: one Metal3 plate over both gates' TEST straps, from the left edge
    test_y = (yn + SPLIT + SPLIT_GAP + 0.10, P_Y + SPLIT - 0.10)
    b.rect("Metal3", 0.0, test_y[0], test2[1], test_y[1])
    b.label("Metal3", "TEST", 0.0, test_y[0] + 1.0, 1.0, test_y[1] - 1.0)

    # VDET and VREP: each side line up to its Metal4 lane, which runs to the right edge
    x_logic = x_tg2 + p_w + LOGIC_GAP
    block_w = x_logic + (len(COLUMNS) - 1) * COL_PITCH + dev_w(1) + RIGHT_RUN
    rise(b, X_SIDE[0], X_SIDE[1], VDET_LANE[0], VDET_LANE[1])
    b.rect("Metal4", X_SIDE[0], VDET_LANE[0], block_w, VDET_LANE[1])
    b.label("Metal4", "VDET", block_w - 1.0, VDET_LANE[0], block_w, VDET_LANE[1])
    rise(b, side2[0], side2[1], VREP_LANE[0], VREP_LANE[1])
    b.rect("Metal4", side2[0], VREP_LANE[0], block_w, VREP_LANE[1])
    b.label("Metal4", "VREP", block_w - 1.0, VREP_LANE[0], block_w, VREP_LANE[1])

    # XM15/XM16's gates: strips past the P's right end, jogged onto their lanes
    xj = X_TG1 + p_w + JOG
    b.rect("Metal1", gn1[0], G_LO[0], xj + 0.3, G_LO[1])
    b.rect("Metal1", xj, G_LO[0], xj + 0.3, LANES["detector_on"][1])
    b.rect("Metal1", gp1[0], G_HI[0], xj + 0.3, G_HI[1])
    b.rect("Metal1", xj, LANES["detector_on_b"][0], xj + 0.3, G_HI[1])

    # --- logic columns ------------------------------------------------------------------------
    xs = [x_logic + k * COL_PITCH for k in range(len(COLUMNS))]
    strips = []
    for (n_name, n_w, p_name, p_w_l, gate), x in zip(COLUMNS, xs):
        strips.append(column(b, x, n_w, p_w_l, LANES[gate]))
    n_row = [(N_TOP - n_w, N_TOP) for _, n_w, _, _, _ in COLUMNS]
    p_row = [(P_Y, P_Y + p_w_l) for _, _, _, p_w_l, _ in COLUMNS]

    def src(k, strip, row):
        """Column k's strip to its rail."""
        xc = strips[k][strip]
        if row == "n":
            b.rect("Metal1", xc - STRIP_W / 2, RAIL_W - 0.1, xc + STRIP_W / 2, n_row[k][0] + 0.1)
        else:
            b.rect("Metal1", xc - STRIP_W / 2, p_row[k][1] - 0.1, xc + STRIP_W / 2, VDD_Y + 0.1)

    def link(k, y):
        """Column k's N strip 1 to column k+1's N strip 0 on Metal1 (a stacked pair)."""
        b.rect("Metal1", strips[k][1] - STRIP_W / 2, y, strips[k + 1][0] + STRIP_W / 2, y + 0.3)

    # XM13/XM14: replica_on
    src(0, 0, "n"), src(0, 0, "p")
    drain_line(b, strips[0][1], [n_row[0], p_row[0]], LANES["replica_on"])
    # XM9 (replica_on_b, stack_2) / XM11 (VDD12, replica_on_b)
    drain_line(b, strips[1][0], [n_row[1]], LANES["replica_on_b"])
    src(1, 0, "p")
    drain_line(b, strips[1][1], [p_row[1]], LANES["replica_on_b"])
    link(1, N_TOP - 1.2)
    # XM10 (stack_2, VSS) / XM12 (VDD12, replica_on_b)
    src(2, 1, "n"), src(2, 0, "p")
    drain_line(b, strips[2][1], [p_row[2]], LANES["replica_on_b"])
    # XM1/XM2: select_b
    src(3, 0, "n"), src(3, 0, "p")
    drain_line(b, strips[3][1], [n_row[3], p_row[3]], LANES["select_b"])
    # XM4 (VSS, stack_1) / XM6 (VDD12, detector_on_b)
    src(4, 0, "n"), src(4, 0, "p")
    drain_line(b, strips[4][1], [p_row[4]], LANES["detector_on_b"])
    link(4, N_TOP - 1.2)
    # XM3 (stack_1, detector_on_b) / XM5 (VDD12, detector_on_b)
    src(5, 0, "p")
    drain_line(b, strips[5][1], [n_row[5], p_row[5]], LANES["detector_on_b"])
    # XM7/XM8: detector_on
    src(6, 0, "n"), src(6, 0, "p")
    drain_line(b, strips[6][1], [n_row[6], p_row[6]], LANES["detector_on"])

    # lanes, from their first to their last connection
    ends = {
        "replica_on": (gn2[0], strips[0][1]),
        "detector_on": (xj, strips[6][1]),
        "TM_ON": (strips[1][0], strips[5][1]),
        "TM_SEL": (strips[3][0], strips[4][1]),
        "select_b": (strips[2][0], strips[3][1]),
        "detector_on_b": (xj, strips[6][1]),
        "replica_on_b": (gp2[0], strips[2][1]),
    }
    for net, (x1, x2) in ends.items():
        y1, y2 = LANES[net]
        b.rect("Metal1", x1, y1, x2 + 0.3, y2)

    # TM_SEL and TM_ON: Metal2 from the bottom edge to their lanes, between columns
    gaps = []
    for net, k in (("TM_SEL", 3), ("TM_ON", 4)):
        xc = (xs[k] + dev_w(1) + xs[k + 1]) / 2
        y1, y2 = LANES[net]
        b.rect("Metal2", xc - 0.2, 0.0, xc + 0.2, y2 + 0.05)
        b.rect("Metal1", xc - 0.2, y1, xc + 0.2, y2)
        b.vias("Via1", xc - 0.2, y1, xc + 0.2, y2, 0.19, 0.22, 0.0)
        b.label("Metal2", net, xc - 0.2, 0.0, xc + 0.2, 1.0)
        gaps.append((xc - 0.7, xc + 0.7))

    # --- rails, taps and n-well ---------------------------------------------------------------
    rail(b, 0.0, 0.0, block_w, gaps)
    rail(b, VDD_Y, 0.0, block_w)
    tap_len = snap(block_w - 2.0)
    b.pcell("ptap1", {"w": "1u", "l": f"{tap_len:.3f}u"}, 1.0 + tap_len, TAP_OFS, 90)
    nw1, nw2 = X_TG1 - 1.0, xs[-1] + dev_w(1) + 1.0
    ntap_len = snap(nw2 - nw1 - 1.0)
    b.pcell("ntap1", {"w": "1u", "l": f"{ntap_len:.3f}u"}, nw2 - 0.5, VDD_Y + TAP_OFS, 90)
    b.rect("NWell", nw1, NWELL_Y[0], nw2, NWELL_Y[1])

    b.label("Metal4", "VDD12", 0.0, VDD_Y + 0.5, 1.0, VDD_Y + RAIL_W - 0.5)
    b.label("Metal4", "VSS", 0.0, 0.5, 1.0, RAIL_W - 0.5)
    b.write(path)
    return b


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: test_mux.py OUTPUT.gds")
    blk = build(sys.argv[1])
    bbox = blk.top.dbbox()
    print(f"test_mux: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2 -> {sys.argv[1]}")
