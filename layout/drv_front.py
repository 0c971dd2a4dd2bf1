#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# drv_front.py  layout of the driver's input NAND2 and first inverter (circuit/drv_front.spice)
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/drv_front.py build/gds/drv_front.gds
#
# Floorplan (x to the right, y up; about 19 x 21 um):
#
#        +--------------------------------------------------+
#        |  VDD12 rail (Metal1..Metal4), ntap               |
#        |  [XM1 P on IN][XM2 P on EN]      [XM5 inverter P] |
#   IN ->  drop   IN gates   EN gates   nand   inv. gates  -> OUT (Metal4, the height
#        |  [XM3 N on IN][XM4 N on EN]  EN        [XM6 N]   |         of drv_last's IN lane)
#        |  VSS rail (Metal1..Metal4), ptap                 |
#        +------------------------------EN------------------+
#                                       (Metal2, below)
#
# One stripe with drv_last's rows and rails (VSS rail 0..3 um, N row, a 4 um gate region,
# P row, VDD12 rail 18.2..21.2 um), so that drv_front abuts drv_last's left edge with its
# rails on drv_last's and OUT on drv_last's IN lane (Metal4 over the gate region).
# Each device is one multi-finger PCell of the kit: sources and drains alternate; the gates
# are tied by a poly bar per device, contacted in the gate region.
#
# NAND2: the IN pair (XM1 over XM3) on the left, where IN drops from its Metal4 pad through
# a via stack to the IN gate plate (Metal1); the EN pair (XM2 over XM4) to its right, its
# gate plate fed by the EN line (Metal2) that leaves down through a gap in the VSS rail's
# Metal2. XM3's sources and XM4's drains (mid) are on one Metal2 bar in the lower part of
# the N row; XM3's drains (nand) are strapped in the upper part. nand is a Metal3 plate over
# the P drains and XM3's drains, continued to the inverter's gate bar (Metal2).
# Inverter: P (XM5) and N (XM6, right-aligned under it), one Metal1 gate plate under a
# Metal2 bar (nand); OUT is one Metal3 plate over the stage, with Via3 over the gate region
# onto the Metal4 lane that runs to the right edge.
import sys

# the kit's lv PCells, the stripe's rails and the drawing helpers shared with drv_last
from lv_rows import RAIL_W, Block, dev_w, device, rail, snap, strapped, to_rail

# --- sizes: keep equal to circuit/drv_front.spice (ng, finger width um) ----------
NAND_P = (4, 4.25)      # XM1, XM2: 17 um, ng 4
NAND_N = (3, 4.0)       # XM3, XM4: 12 um, ng 3
INV_P = (12, 5.17)      # XM5: 62.04 um, ng 12
INV_N = (6, 5.0)        # XM6: 30 um, ng 6

# --- rows, as drv_last's stripe (um from the bottom edge) --------------------------
N_TOP = 8.6         # top of every N active (the gate bars above it)
P_Y = 12.6          # bottom of every P active (4 um gate region between the rows)
VDD_Y = 18.2        # VDD12 rail bottom
TAP_OFS = 1.0       # tap active starts 1 um into its rail
BLOCK_H = VDD_Y + RAIL_W
G_LO = (N_TOP + 0.28, N_TOP + 0.65)     # Metal1 over the N gate contacts
G_HI = (P_Y - 0.65, P_Y - 0.28)         # Metal1 over the P gate contacts
GATE_M2 = (N_TOP + 0.40, P_Y - 0.40)    # nand bar on Metal2 over the inverter's gate plate
LANE = (N_TOP + 0.40, P_Y - 0.30)       # IN and OUT on Metal4: drv_last's IN lane
NWELL_Y = (P_Y - 0.31, VDD_Y + TAP_OFS + 1.5)
N_SPLIT = 1.8       # XM3: mid bar below, nand straps above this height in the finger

# --- placement (um) ----------------------------------------------------------------
DROP = (0.2, 1.4)   # IN's via stack from Metal4 to the gate plate
X_IN = 2.0          # the IN pair's left edge
DEV_GAP = 0.8       # IN pair to EN pair
EN_OFS = 0.5        # EN line's left side beyond the EN pair
NAND_VIA = 1.0      # nand's Via2 between the EN line and the inverter
OUT_RUN = 2.0       # inverter to the right edge

def build(path):
    b = Block("drv_front")
    yn_nand = N_TOP - NAND_N[1]
    yn_inv = N_TOP - INV_N[1]

    # --- NAND2: IN pair on the left, EN pair to its right ------------------------------
    x_in = X_IN
    x_en = x_in + dev_w(NAND_P[0]) + DEV_GAP
    s_p1, d_p1, g_p1 = device(b, "pmos", NAND_P[0], NAND_P[1], x_in, P_Y)     # XM1
    s_n3, d_n3, g_n3 = device(b, "nmos", NAND_N[0], NAND_N[1], x_in, yn_nand)  # XM3
    s_p2, d_p2, g_p2 = device(b, "pmos", NAND_P[0], NAND_P[1], x_en, P_Y)     # XM2
    s_n4, d_n4, g_n4 = device(b, "nmos", NAND_N[0], NAND_N[1], x_en, yn_nand)  # XM4
    p_top = P_Y + NAND_P[1]

    # P: sources to VDD12, drains (nand) strapped on Metal2 and Via2 to the nand plate
    to_rail(b, s_p1 + s_p2, P_Y, p_top, VDD_Y)
    a1, _ = strapped(b, d_p1, P_Y, p_top)
    _, a2 = strapped(b, d_p2, P_Y, p_top)
    b.rect("Metal2", a1, P_Y + 0.10, a2, p_top - 0.10)
    # XM4: sources to VSS, drains (mid) strapped over the whole finger (Via1 only)
    to_rail(b, s_n4, yn_nand, N_TOP, RAIL_W)
    _, m_right = strapped(b, d_n4, yn_nand, N_TOP, ("Via1",))
    # XM3: sources (mid) on the lower bar, joined to XM4's; drains (nand) on the upper bar
    m_left, _ = strapped(b, s_n3, yn_nand, yn_nand + N_SPLIT, ("Via1",))
    b.rect("Metal2", m_left, yn_nand + 0.10, m_right, yn_nand + N_SPLIT - 0.10)
    u1, _ = strapped(b, d_n3, yn_nand + N_SPLIT + 0.45, N_TOP)

    # gate plates on Metal1 over both poly bars of a pair
    gx_in = (min(g_p1[0], g_n3[0]), max(g_p1[1], g_n3[1]))
    gx_en = (min(g_p2[0], g_n4[0]), max(g_p2[1], g_n4[1]))
    b.rect("Metal1", DROP[0], G_LO[0], gx_in[1], G_HI[1])
    b.rect("Metal1", gx_en[0], G_LO[0], gx_en[1], G_HI[1])

    # IN: Metal4 pad at the left edge, down to the gate plate through Metal3 and Metal2
    b.rect("Metal4", 0.0, LANE[0], DROP[1], LANE[1])
    for m in ("Metal2", "Metal3"):
        b.rect(m, DROP[0], LANE[0], DROP[1], LANE[1])
    for v in ("Via1", "Via2", "Via3"):
        b.vias(v, DROP[0], LANE[0], DROP[1], LANE[1])
    b.label("Metal4", "IN", 0.0, LANE[0], 1.0, LANE[1])

    # EN: Metal2 line from the bottom edge up to a Metal1 strip from the EN plate
    xe = x_en + dev_w(NAND_P[0]) + EN_OFS + 0.2
    b.rect("Metal2", xe - 0.2, 0.0, xe + 0.2, G_LO[1] + 0.05)
    b.rect("Metal1", gx_en[1] - 0.1, G_LO[0], xe + 0.2, G_LO[1])
    b.vias("Via1", xe - 0.2, G_LO[0], xe + 0.2, G_LO[1], 0.19, 0.22, 0.05)
    b.label("Metal2", "EN", xe - 0.2, 0.0, xe + 0.2, 1.0)

    # --- inverter ------------------------------------------------------------------------
    gap1 = xe + 0.6
    gap2 = gap1 + NAND_VIA
    x_inv = gap2 + 0.6
    x_inv_n = x_inv + dev_w(INV_P[0]) - dev_w(INV_N[0])
    s_p5, d_p5, g_p5 = device(b, "pmos", INV_P[0], INV_P[1], x_inv, P_Y)          # XM5
    s_n6, d_n6, g_n6 = device(b, "nmos", INV_N[0], INV_N[1], x_inv_n, yn_inv)      # XM6
    p5_top = P_Y + INV_P[1]
    to_rail(b, s_p5, P_Y, p5_top, VDD_Y)
    to_rail(b, s_n6, yn_inv, N_TOP, RAIL_W)
    o1, o2 = strapped(b, d_p5, P_Y, p5_top)
    n1, n2 = strapped(b, d_n6, yn_inv, N_TOP)
    o1, o2 = min(o1, n1), max(o2, n2)
    gx_inv = (min(g_p5[0], g_n6[0]), max(g_p5[1], g_n6[1]))
    b.rect("Metal1", gx_inv[0], G_LO[0], gx_inv[1], G_HI[1])
    b.vias("Via1", gx_inv[0], GATE_M2[0], gx_inv[1], GATE_M2[1])

    # nand: Metal3 plate over XM3's drains and the P drains, on to the inverter's gate bar
    b.rect("Metal3", u1, yn_nand + N_SPLIT + 0.55, gap2, p_top - 0.10)
    b.rect("Metal2", gap1, GATE_M2[0], gx_inv[1], GATE_M2[1])
    b.vias("Via2", gap1, GATE_M2[0], gap2, GATE_M2[1])

    # OUT: Metal3 plate over the stage, Via3 over the gate region to the Metal4 lane
    block_w = x_inv + dev_w(INV_P[0]) + OUT_RUN
    b.rect("Metal3", o1, yn_inv + 0.10, o2, p5_top - 0.10)
    b.rect("Metal4", o1, LANE[0], block_w, LANE[1])
    b.vias("Via3", o1, LANE[0], o2, LANE[1])
    b.label("Metal4", "OUT", block_w - 1.0, LANE[0], block_w, LANE[1])

    # --- rails, taps and n-well --------------------------------------------------------------
    rail(b, 0.0, 0.0, block_w, gaps=[(xe - 0.7, xe + 0.7)])
    rail(b, VDD_Y, 0.0, block_w)
    tap_len = snap(block_w - 2.0)
    b.pcell("ptap1", {"w": "1u", "l": f"{tap_len:.3f}u"}, 1.0 + tap_len, TAP_OFS, 90)
    nw1, nw2 = x_in - 1.0, x_inv + dev_w(INV_P[0]) + 1.0
    ntap_len = snap(nw2 - nw1 - 1.0)
    b.pcell("ntap1", {"w": "1u", "l": f"{ntap_len:.3f}u"}, nw2 - 0.5, VDD_Y + TAP_OFS, 90)
    b.rect("NWell", nw1, NWELL_Y[0], nw2, NWELL_Y[1])

    b.label("Metal4", "VDD12", 0.0, VDD_Y + 0.5, 1.0, VDD_Y + RAIL_W - 0.5)
    b.label("Metal4", "VSS", 0.0, 0.5, 1.0, RAIL_W - 0.5)
    b.write(path)
    return b


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: drv_front.py OUTPUT.gds")
    blk = build(sys.argv[1])
    bbox = blk.top.dbbox()
    print(f"drv_front: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2 -> {sys.argv[1]}")
