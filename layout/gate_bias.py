#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gate_bias.py  layout of the coupling capacitors, replica bias, bias switches and
#               pull-downs in four slices (circuit/gate_bias.spice)
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/gate_bias.py build/gds/gate_bias.gds
#
# Floorplan (x to the right, y up; the slices bottom to top in the switch's order,
# G0 lowest; DRVk on the left edge, which faces drv_last, GATEk on the right edge,
# which faces the switch's G0..G3):
#
#          Cc column       spines      rows (one stripe a slice)                XC6
#        +------------+ +----------+ +-------------------------------------+ +------+
#        |  XC31      | |          | |                                     | |      |
#        |            | |          | |                                     | |      |
#  DRV3 -|  XC32      | | V V h B  | |  P row  XM1 XM6 XM7 XM15 XM17       | | XC6  |- GATE3
#        |            | | S D o E  | |  channel (Metal3 tracks)            | |      |
#        |            | | S D l 0  | |  bottom XM10 XM11 | XR2 XR1 | XM14  | |      |
#        |            | |   1 d ...| |         XM9 XM8 XM16 XM18           | |      |
#        |  ...       | |   2      | |  (slices 2, 1 alike)                | | ...  |
#  DRV0 -|  XC01      | |          | |  slice 0 with the pump's XM2..XM5   | |      |- GATE0
#        |            | |          | |  XR3, XC3 and XC4 above its rows    | |      |
#        +------------+ +----------+ +-------------------------------------+ +------+
#          VSS VDD12 BIAS_EN0..3 leave at the bottom edge on their Metal4 spines
#
# Each slice is one stripe: a VSS rail (Metal1/Metal2 over a ptap) at its bottom; the
# bottom row with the hv pull-down XM10k and the replica XM11_k under ThickGateOx, the
# rppd bars XR2_k and XR1_k (straight, b 0) and the lv nmos; the channel of Metal3
# tracks, one a net; the lv pmos row in an n-well; a VDD12 rail over an ntap. Every
# device is a kit PCell with its fingers vertical (the switch's orientation): sources
# on a rail run on Metal1 into it, every other strip and each gate (a poly bar and a
# Metal1 strap on the channel side) rises on a Metal2 stub to its net's track.
#
# Cc: the kit's cmim, bottom plate (Metal5) on DRVk, top plate (TopMetal1) on GATEk,
# as the schematic has them. GATEk leaves the top plate on a TopMetal1 strap over the
# bottom row to the right edge (TopMetal2 port), and drops to its track at the rows'
# left end; DRVk is a Metal5 tab of the bottom plate at the left edge, up to TopMetal2.
# The replica XM11_k is the switch's unit device: nmosHV, l 0.45 um, 10 um fingers.
# Routing: Metal1 in devices and rails, Metal2 stubs, Metal3 tracks, Metal4 spines and
# landings, Metal5 bottom plates, TopMetal1 top plates and GATE straps, TopMetal2 ports.
import os
import sys

PDK_PY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PDK_PY, os.path.join(PDK_PY, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# --- sizes: keep equal to circuit/gate_bias.spice ----------------------------
# slice: Cc plates (um square), XM1 (w, ng), XR1/XR2 width, XM11 (w, ng), XC6 side,
# XM14 (w, ng), XM10 (w, ng)
SLICES = (
    {"cc": (51.0,), "xm1": (40, 8), "xr": 1.78, "xm11": (100, 10), "xc6": 17.2, "xm14": (5, 1), "xm10": (60, 6)},
    {"cc": (33.4,), "xm1": (16, 3), "xr": 0.71, "xm11": (40, 4), "xc6": 10.9, "xm14": (2, 1), "xm10": (30, 3)},
    {"cc": (47.2,), "xm1": (32, 6), "xr": 1.42, "xm11": (80, 8), "xc6": 15.4, "xm14": (4, 1), "xm10": (50, 5)},
    {"cc": (54.6, 54.6), "xm1": (92, 18), "xr": 4.09, "xm11": (230, 23), "xc6": 26.1, "xm14": (10, 2), "xm10": (120, 12)},
)
XR1_L, XR2_L = 4.3, 1.5       # bias branch bars
XR3_W, XR3_L = 0.5, 48.0      # hold node's discharge bar, one straight bar
PUMP_CAP = 5.8                # XC3 (bucket) and XC4 (hold), 50 fF each
LV_L, HV_L = 0.13, 0.45

# --- layers (GDS layer, datatype) ----------------------------------------------
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN = {"Metal4": 50, "TopMetal2": 134}
VIA = {  # size, space, inset (the enclosure both metals need)
    "Via1": (0.19, 0.22, 0.05), "Via2": (0.19, 0.22, 0.05), "Via3": (0.19, 0.22, 0.05),
    "Via4": (0.19, 0.22, 0.05), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.90, 1.06, 0.50),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# --- columns (x, um) ---------------------------------------------------------------
PORT_W = 3.0                  # DRV ports' column at the left edge
CC_X = 4.5                    # the Cc plates' MIM starts here
SPINE = {                     # Metal4 spines, (x1, x2)
    "VSS": (62.5, 64.5), "VDD12": (65.3, 67.3), "hold": (68.1, 68.7),
    "BIAS_EN0": (69.5, 70.1), "BIAS_EN1": (70.9, 71.5), "BIAS_EN2": (72.3, 72.9), "BIAS_EN3": (73.7, 74.3),
}
GL_X = (75.5, 77.9)           # GATE's landing: its TopMetal1 strap down to its track
ROW_X0 = 79.3                 # first device of each row

# --- a slice's stripe (y relative to its bottom, um) -------------------------------------
RAIL_H = 1.6                  # VSS rail at 0..1.6, its ptap inside
Y_TOP = 12.2                  # the bottom row's active tops (channel side)
STRAP = (0.27, 0.53)          # gate strap beyond the active edge (Metal1)
TRACK_Y0 = 13.1               # first track's bottom edge
TRACK_W, TRACK_P = 0.3, 0.6
ORDER = ["DRV0", "GATE", "vbias", "nmid", "off", "hold", "BIAS_EN", "drvb", "offn", "offb", "bucket", "top"]
Y_P = TRACK_Y0 + len(ORDER) * TRACK_P + 0.6 + STRAP[1]    # pmos active bottom
P_WF = 5.4                                                 # tallest pmos finger (XM1_1, XM1_2: 5.33 um)
VDD_Y = Y_P + P_WF + 0.6                                   # VDD12 rail bottom
ROWS_H = VDD_Y + RAIL_H
GS = (3.0, 9.0)               # GATE's TopMetal1 strap over the bottom row
SLICE_GAP = 2.0
DEV_GAP = 1.0
GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


class Block:
    """The top cell; shapes collect in regions a layer and are merged when written."""

    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.regions = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.regions.setdefault(layer, db.Region()).insert(box.to_itype(self.ly.dbu))

    def cuts(self, via, x1, y1, x2, y2):
        """A centred via array inside (x1, y1, x2, y2) less the enclosure; its count."""
        size, space, inset = VIA[via]
        nx = int((x2 - x1 - 2 * inset - size) / (size + space) + 1e-9) + 1
        ny = int((y2 - y1 - 2 * inset - size) / (size + space) + 1e-9) + 1
        if via.startswith("Via") and min(nx, ny) > 3:
            space = 0.29     # Vn.b1: arrays of more than 3 x 3
            nx = int((x2 - x1 - 2 * inset - size) / (size + space) + 1e-9) + 1
            ny = int((y2 - y1 - 2 * inset - size) / (size + space) + 1e-9) + 1
        if nx < 1 or ny < 1:
            raise SystemExit(f"gate_bias.py: no room for {via} in ({x1:.3f}, {y1:.3f}, {x2:.3f}, {y2:.3f})")
        x0 = snap((x1 + x2 - (nx - 1) * (size + space) - size) / 2)
        y0 = snap((y1 + y2 - (ny - 1) * (size + space) - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.rect(via, x, y, x + size, y + size)
        return nx * ny

    def stack(self, low, high, x1, y1, x2, y2):
        """Metal on every level from low to high over one box, with the vias between."""
        levels = STACK[STACK.index(low):STACK.index(high) + 1]
        for metal in levels:
            self.rect(metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            self.cuts(ABOVE[metal], x1, y1, x2, y2)

    def pcell(self, name, params, x, y, rot=0):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"gate_bias.py: the kit has no PCell {name}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, rot, False, snap(x), snap(y))))
        return cell

    def label(self, layer, text, x1, y1, x2, y2):
        """A port: pin shape and text (datatypes 2 and 25) on the metal that carries it."""
        num = PIN[layer]
        box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        at = db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.top.shapes(self.ly.layer(num, 2)).insert(box)
        for dt in (2, 25):
            self.top.shapes(self.ly.layer(num, dt)).insert(db.DText(text, at))

    def write(self, path):
        for layer, region in self.regions.items():
            self.top.shapes(self.ly.layer(*L[layer])).insert(region.merged())
        opts = db.SaveLayoutOptions()
        opts.format = "GDS2"
        opts.write_context_info = False
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.ly.write(path, opts)


def cmim(b, x, y, side):
    b.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)


def landing(b, x1, y1, x2, y2):
    """TopMetal1 onto a Metal5 island through TopVia1, then Via4 to Metal4 beneath."""
    b.rect("TopMetal1", x1, y1, x2, y2)
    b.rect("Metal5", x1, y1, x2, y2)
    b.cuts("TopVia1", x1, y1, x2, y2)
    b.rect("Metal4", x1, y1, x2, y2)
    b.cuts("Via4", x1, y1, x2, y2)


# =============================================================================
# Devices of a row: stubs to the channel
# =============================================================================
class Row:
    """One row of a stripe. side "up": the channel above (bottom row, rail below);
    "down": the channel below (pmos row, rail above). Stubs are (net, x) pairs: a
    Metal2 stub from y_from to the net's track."""

    def __init__(self, b, side, y_edge, rail_net, rail_edge):
        self.b, self.side, self.y_edge = b, side, y_edge     # y_edge: the actives' channel-side edge
        self.rail_net, self.rail_edge = rail_net, rail_edge  # the rail's edge toward the row
        self.stubs = []                                      # (net, x, y_from)

    def strip_to_channel(self, xc, ya, wf, net):
        """Via1 column on a strip near its channel end, Metal1 widened to 0.21 um there."""
        vl = min(wf, 1.2)
        y1, y2 = (ya + wf - vl, ya + wf) if self.side == "up" else (ya, ya + vl)
        self.b.rect("Metal1", xc - 0.105, y1, xc + 0.105, y2)
        self.b.cuts("Via1", xc - 0.145, y1, xc + 0.145, y2)
        self.stubs.append((net, xc, y1 if self.side == "up" else y2))

    def mos(self, kind, x0, w, ng, l, nets, gate_net, gate_stub=True):
        """A kit PCell, its active's channel-side edge on the row's; nets is (source, drain)
        for even and odd strips. Returns the active's right edge."""
        wf = w / ng
        pitch = l + 0.38
        ya = self.y_edge - wf if self.side == "up" else self.y_edge
        self.b.pcell(kind, {"w": f"{snap(w):.3f}u", "l": f"{l}u", "ng": str(ng)}, x0, ya)
        for i in range(ng + 1):
            xc = x0 + 0.15 + i * pitch
            net = nets[i % 2]
            if net == self.rail_net:        # Metal1 straight into the rail
                if self.side == "up":
                    self.b.rect("Metal1", xc - 0.08, self.rail_edge - 0.1, xc + 0.08, ya + 0.1)
                else:
                    self.b.rect("Metal1", xc - 0.08, ya + wf - 0.1, xc + 0.08, self.rail_edge + 0.1)
            else:
                self.strip_to_channel(xc, ya, wf, net)
        # gate: poly bar over the fingers' channel-side ends, a contact a finger, Metal1 strap
        xf = [x0 + 0.34 + l / 2 + j * pitch for j in range(ng)]
        half = max(l / 2, 0.15)
        s = 1 if self.side == "up" else -1
        edge = ya + wf if self.side == "up" else ya
        self.b.rect("GatPoly", xf[0] - half, edge + s * 0.17, xf[-1] + half, edge + s * 0.62)
        for xc in xf:
            self.b.rect("Cont", xc - 0.08, edge + s * 0.32, xc + 0.08, edge + s * 0.48)
        xg = x0 - 0.45                    # the gate's stub, left of the device
        self.b.rect("Metal1", xg - 0.145, edge + s * STRAP[0], xf[-1] + 0.13, edge + s * STRAP[1])
        if gate_stub:
            yv = edge + s * (STRAP[0] + STRAP[1]) / 2
            self.b.rect("Via1", xg - 0.095, yv - 0.095, xg + 0.095, yv + 0.095)
            self.stubs.append((gate_net, xg, yv - s * 0.145))
        return x0 + ng * pitch + 0.30

    def bar(self, x0, w, l, top_net, bottom_net):
        """A straight rppd bar, its top end at the row's edge (bottom row only); the top
        head rises from its middle, the bottom head from a Metal1 tab on its right."""
        yb = self.y_edge - l
        self.b.pcell("rppd", {"w": f"{w}u", "l": f"{l}u", "b": "0"}, x0, yb)
        yh = self.y_edge + 0.28
        xc = x0 + w / 2
        self.b.rect("Via1", xc - 0.095, yh - 0.095, xc + 0.095, yh + 0.095)
        self.stubs.append((top_net, xc, yh - 0.145))
        xt = x0 + w + 0.3
        self.b.rect("Metal1", x0 + w - 0.1, yb - 0.43, xt + 0.15, yb - 0.13)
        self.b.rect("Via1", xt - 0.095, yb - 0.375, xt + 0.095, yb - 0.185)
        self.stubs.append((bottom_net, xt, yb - 0.425))
        return xt + 0.15


class Channel:
    """Metal3 tracks, one a net, in ORDER from the bottom; stubs rise or drop to them
    with a Via2; Metal4 lines meet them with a Via3."""

    def __init__(self, b, y0):
        self.b, self.y0 = b, y0
        self.xs = {}

    def yc(self, net):
        return self.y0 + TRACK_Y0 + ORDER.index(net) * TRACK_P + TRACK_W / 2

    def stub(self, net, x, y_from):
        yc = self.yc(net)
        self.b.rect("Metal2", x - 0.1, min(y_from, yc - 0.145), x + 0.1, max(y_from, yc + 0.145))
        self.b.rect("Via2", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
        self.xs.setdefault(net, []).append(x)

    def via3(self, net, x):
        yc = self.yc(net)
        self.b.rect("Via3", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
        self.xs.setdefault(net, []).append(x)

    def draw(self):
        for net, xs in self.xs.items():
            yc = self.yc(net)
            self.b.rect("Metal3", min(xs) - 0.25, yc - TRACK_W / 2, max(xs) + 0.25, yc + TRACK_W / 2)


def clashes(bottom, top, x):
    """Whether a pmos stub at x toward track `top` would meet a bottom-row stub."""
    return any(abs(x - xb) < 0.41 and ORDER.index(nb) >= ORDER.index(top) for nb, xb, _ in bottom)


# =============================================================================
# One slice
# =============================================================================
def draw_slice(b, k, y0, spec, xc6_x, pump):
    """Slice k's stripe at y0; returns (rows' right end, channel)."""
    ch = Channel(b, y0)
    bot = Row(b, "up", y0 + Y_TOP, "VSS", y0 + RAIL_H)
    x = ROW_X0
    # hv row: the pull-down and the replica under one ThickGateOx
    w10, ng10 = spec["xm10"]
    w11, ng11 = spec["xm11"]
    x_hv0 = x
    x = bot.mos("nmosHV", x, w10, ng10, HV_L, ("VSS", "GATE"), "off") + 1.2
    x = bot.mos("nmosHV", x, w11, ng11, HV_L, ("VSS", "vbias"), "vbias") + 0.8
    b.rect("ThickGateOx", x_hv0 - 0.8, y0 + Y_TOP - 10.52, x, y0 + Y_TOP + 0.95)
    x += 0.8
    # the bias branch's bars: XR2 (vbias to GATE), XR1 (top to vbias)
    x = bot.bar(x, spec["xr"], XR2_L, "vbias", "GATE") + DEV_GAP
    x = bot.bar(x, spec["xr"], XR1_L, "top", "vbias") + DEV_GAP
    # lv nmos: XM14, the NAND's XM9/XM8, the buffers' XM16, XM18 (and the pump's XM3)
    w14, ng14 = spec["xm14"]
    x = bot.mos("nmos", x + 0.5, w14, ng14, LV_L, ("VSS", "vbias"), "off") + DEV_GAP
    x = bot.mos("nmos", x + 0.5, 8, 2, LV_L, ("VSS", "nmid"), "BIAS_EN") + DEV_GAP
    x = bot.mos("nmos", x + 0.5, 8, 2, LV_L, ("nmid", "offn"), "hold") + DEV_GAP
    x = bot.mos("nmos", x + 0.5, 2, 1, LV_L, ("VSS", "offb"), "offn") + DEV_GAP
    x = bot.mos("nmos", x + 0.5, 8, 2, LV_L, ("VSS", "off"), "offb") + DEV_GAP
    if pump:
        x = bot.mos("nmos", x + 0.5, 3, 1, LV_L, ("VSS", "drvb"), "DRV0") + DEV_GAP
    x_bot_end = x

    # pmos row: each device as far left as its stubs clear the bottom row's
    top = Row(b, "down", y0 + Y_P, "VDD12", y0 + VDD_Y)
    w1, ng1 = spec["xm1"]
    devices = [(w1, ng1, ("VDD12", "top"), "off"), (4, 1, ("VDD12", "offn"), "hold"),
               (4, 1, ("VDD12", "offn"), "BIAS_EN"), (4, 1, ("VDD12", "offb"), "offn"),
               (16, 4, ("VDD12", "off"), "offb")]
    if pump:
        devices += [(3, 1, ("VDD12", "drvb"), "DRV0"), (2, 1, ("VDD12", "bucket"), "drvb"),
                    (2, 1, ("bucket", "hold"), "DRV0")]
    x = ROW_X0 + 0.5
    x_p0 = x
    for w, ng, nets, gate in devices:
        while True:
            pitch = LV_L + 0.38
            wanted = [(gate, x - 0.45)] + [(nets[i % 2], x + 0.15 + i * pitch) for i in range(ng + 1)
                                          if nets[i % 2] != "VDD12"]
            if not any(clashes(bot.stubs, net, xs) for net, xs in wanted):
                break
            x += 0.05
        x = top.mos("pmos", x, w, ng, LV_L, nets, gate) + DEV_GAP + 0.5
    x_top_end = x
    # n-well over the pmos row and the ntap under the VDD12 rail
    b.rect("NWell", x_p0 - 1.3, y0 + Y_P - 0.31, x_top_end, y0 + VDD_Y + RAIL_H + 0.1)
    b.pcell("ntap1", {"w": f"{snap(x_top_end - x_p0):.3f}u", "l": "1u"}, x_p0 - 0.8, y0 + VDD_Y + 0.3)

    for row in (bot, top):
        for net, xs, y_from in row.stubs:
            ch.stub(net, xs, y_from)

    # rails: VSS from its spine to under XC6 (its bottom plate drops there); VDD12 from its spine
    rx2 = xc6_x + 2.0
    for m in ("Metal1", "Metal2"):
        b.rect(m, SPINE["VSS"][0], y0, rx2, y0 + RAIL_H)
        b.rect(m, SPINE["VDD12"][0], y0 + VDD_Y, x_top_end, y0 + VDD_Y + RAIL_H)
    b.cuts("Via1", ROW_X0, y0 + 0.1, rx2 - 2.2, y0 + RAIL_H - 0.1)
    b.cuts("Via1", x_p0, y0 + VDD_Y + 0.1, x_top_end - 0.2, y0 + VDD_Y + RAIL_H - 0.1)
    b.pcell("ptap1", {"w": f"{snap(rx2 - 1.0 - ROW_X0):.3f}u", "l": "0.78u"}, ROW_X0, y0 + 0.41)
    for net, yr in (("VSS", y0), ("VDD12", y0 + VDD_Y)):
        sx1, sx2 = SPINE[net]
        b.stack("Metal2", "Metal4", sx1, yr, sx2, yr + RAIL_H)
        b.cuts("Via1", sx1, yr, sx2, yr + RAIL_H)
    b.stack("Metal2", "Metal5", xc6_x, y0, rx2, y0 + RAIL_H)

    # spines' tracks: hold and this slice's BIAS_EN
    for net, spine in (("hold", "hold"), ("BIAS_EN", f"BIAS_EN{k}")):
        ch.via3(net, sum(SPINE[spine]) / 2)

    # GATE: TopMetal1 strap from Cc's top plate over the bottom row to the right edge;
    # the landing at the rows' left end drops it to its track
    gy1, gy2 = y0 + GS[0], y0 + GS[1]
    landing(b, GL_X[0], gy1 + 0.5, GL_X[1], gy2 - 0.5)
    xm4 = sum(GL_X) / 2
    b.rect("Metal4", xm4 - 0.3, gy2 - 0.5, xm4 + 0.3, ch.yc("GATE") + 0.3)
    ch.via3("GATE", xm4)

    # XC6: bottom plate (VSS) down to the rail's stack, top plate (vbias) out to the left
    side = spec["xc6"]
    cy = y0 + GS[1] + 2.5
    cmim(b, xc6_x, cy, side)
    b.rect("Metal5", xc6_x - 0.6, y0, xc6_x + side + 0.6, cy)
    yl = ch.yc("vbias")
    b.rect("TopMetal1", xc6_x - 3.5, yl - 1.0, xc6_x + 1.5, yl + 1.2)
    landing(b, xc6_x - 3.5, yl - 1.0, xc6_x - 1.3, yl + 1.2)
    ch.via3("vbias", xc6_x - 2.4)
    return max(x_bot_end, x_top_end), ch


def build(path):
    b = Block("gate_bias")

    # --- slices' heights: their Cc plates, or the rows ------------------------------
    ys, y = [], 0.0
    for spec in SLICES:
        ys.append(y)
        cc_h = sum(side + 0.6 * 2 for side in spec["cc"]) + 2.0 * (len(spec["cc"]) - 1) - 1.2 * (len(spec["cc"]) - 1)
        y += max(cc_h, ROWS_H + 1.0) + SLICE_GAP
    height = y - SLICE_GAP

    # XC6's column, right of the widest rows (the hv devices of slice 3 set it)
    w_rows = []
    for spec in SLICES:
        hv = sum(ng * (HV_L + 0.38) + 0.30 for _, ng in (spec["xm10"], spec["xm11"]))
        w_rows.append(hv + 1.2 + 2 * 0.8 + 2 * (spec["xr"] + 0.45 + DEV_GAP) + 5 * (DEV_GAP + 0.5) + 6.5)
    xc6_x = snap(ROW_X0 + max(w_rows) + 5.0)
    right = snap(xc6_x + max(s["xc6"] for s in SLICES) + 0.6 + 1.0)

    chans = []
    for k, (spec, y0) in enumerate(zip(SLICES, ys)):
        rows_end, ch = draw_slice(b, k, y0, spec, xc6_x, pump=(k == 0))
        if rows_end > xc6_x - 4.0:
            raise SystemExit(f"gate_bias.py: slice {k}'s rows reach {rows_end:.2f}, into XC6's landing")
        chans.append(ch)

        # Cc: MIM plates stacked, bottom plates (DRVk) and top plates (GATEk) joined
        cy = y0 + 0.6
        for i, side in enumerate(spec["cc"]):
            cmim(b, CC_X, cy, side)
            if i:
                b.rect("Metal5", CC_X - 0.6, cy - 2.0, CC_X + side + 0.6, cy)
                b.rect("TopMetal1", CC_X + 0.41, cy - 2.5, CC_X + side - 0.41, cy + 0.5)
            cy += side + 2.0
        # GATEk strap and port
        gy1, gy2 = y0 + GS[0], y0 + GS[1]
        b.rect("TopMetal1", CC_X + spec["cc"][0] - 2.0, gy1, right, gy2)
        b.rect("TopMetal2", right - 3.0, gy1, right, gy2)
        b.cuts("TopVia2", right - 3.0, gy1, right, gy2)
        b.label("TopMetal2", f"GATE{k}", right - 3.0, gy1, right, gy2)
        # DRVk: a Metal5 tab of the bottom plate at the left edge, up to TopMetal2
        dy = y0 + 0.6 + spec["cc"][0] / 2
        b.rect("Metal5", 0.0, dy - 3.0, CC_X, dy + 3.0)
        b.rect("TopMetal1", 0.3, dy - 3.0, 2.7, dy + 3.0)
        b.cuts("TopVia1", 0.3, dy - 3.0, 2.7, dy + 3.0)
        b.rect("TopMetal2", 0.0, dy - 3.0, PORT_W, dy + 3.0)
        b.cuts("TopVia2", 0.3, dy - 3.0, 2.7, dy + 3.0)
        b.label("TopMetal2", f"DRV{k}", 0.0, dy - 3.0, PORT_W, dy + 3.0)

    # --- the pump in slice 0: DRV0 from Cc's bottom plate to its track -----------------
    ch0 = chans[0]
    yd = ch0.yc("DRV0")
    b.rect("Metal5", CC_X + SLICES[0]["cc"][0], yd - 0.7, 61.8, yd + 0.7)
    b.stack("Metal3", "Metal5", 60.2, yd - 0.7, 61.6, yd + 0.7)
    ch0.via3("DRV0", 60.9)
    # XR3 over slice 0's rows, straight (b 0), turned to run along x: its left head on
    # hold (a Metal3 line to the hold spine), its right head on VSS (the pump capacitors'
    # bottom plate); turned by 270 degrees the body spans x3 .. x3 + 48, yr .. yr + 0.5
    yr = ROWS_H + 2.5
    x3 = ROW_X0 + 1.0
    b.pcell("rppd", {"w": f"{XR3_W}u", "l": f"{XR3_L}u", "b": "0"}, x3, yr + XR3_W, rot=270)
    b.rect("Metal1", x3 - 1.7, yr - 0.3, x3 - 0.15, yr + 0.8)
    b.stack("Metal1", "Metal3", x3 - 1.7, yr - 0.3, x3 - 0.7, yr + 0.8)
    b.rect("Metal3", SPINE["hold"][0], yr - 0.3, x3 - 0.7, yr + 0.8)
    b.cuts("Via3", SPINE["hold"][0], yr - 0.3, SPINE["hold"][1], yr + 0.8)
    xe = x3 + XR3_L
    b.rect("Metal1", xe + 0.15, yr - 0.3, xe + 1.7, yr + 0.8)
    b.stack("Metal1", "Metal5", xe + 0.7, yr - 0.3, xe + 1.7, yr + 0.8)

    # XC3 (bucket) and XC4 (hold) side by side above XR3, on one VSS bottom plate that
    # joins XR3's VSS head and XC6's plate of slice 0; top plates out at their top edge
    # to landings, Metal4 down to their tracks
    cy = yr + 4.0
    xcs = {"bucket": xe - 16.0, "hold": xe - 8.0}
    side0 = SLICES[0]["xc6"]
    b.rect("Metal5", min(min(xcs.values()), xc6_x) - 0.6, yr - 0.3,
           max(xe + 1.7, max(xcs.values()) + PUMP_CAP + 0.6, xc6_x + side0 + 0.6), cy + PUMP_CAP + 0.6)
    b.rect("Metal5", xc6_x - 0.6, GS[1] + 2.5, xc6_x + side0 + 0.6, yr)
    for net, xc in xcs.items():
        cmim(b, xc, cy, PUMP_CAP)
        xm = xc + PUMP_CAP / 2
        b.rect("TopMetal1", xm - 1.0, cy + 3.0, xm + 1.0, cy + PUMP_CAP + 3.45)
        landing(b, xm - 1.0, cy + PUMP_CAP + 1.25, xm + 1.0, cy + PUMP_CAP + 3.45)
        b.rect("Metal4", xm - 0.3, ch0.yc(net) - 0.3, xm + 0.3, cy + PUMP_CAP + 1.25)
        ch0.via3(net, xm)

    # --- spines (Metal4), from the bottom edge's ports up to the last track they feed ---
    top_rail = ys[-1] + VDD_Y + RAIL_H
    b.rect("Metal4", SPINE["VSS"][0], 0.0, SPINE["VSS"][1], top_rail)
    b.rect("Metal4", SPINE["VDD12"][0], 0.0, SPINE["VDD12"][1], top_rail)
    b.rect("Metal4", SPINE["hold"][0], chans[0].yc("hold") - 0.3, SPINE["hold"][1], chans[-1].yc("hold") + 0.3)
    for k in range(4):
        x1, x2 = SPINE[f"BIAS_EN{k}"]
        b.rect("Metal4", x1, 0.0, x2, chans[k].yc("BIAS_EN") + 0.3)
        b.label("Metal4", f"BIAS_EN{k}", x1, 0.0, x2, 1.0)
    b.label("Metal4", "VSS", SPINE["VSS"][0], 0.0, SPINE["VSS"][1], 1.0)
    b.label("Metal4", "VDD12", SPINE["VDD12"][0], 0.0, SPINE["VDD12"][1], 1.0)

    for ch in chans:
        ch.draw()
    b.write(path)
    return b, right, height


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gate_bias.py OUTPUT.gds")
    blk, width, height = build(sys.argv[1])
    print(f"gate_bias: {width:.2f} x {height:.2f} um, {width * height:.0f} um2 -> {sys.argv[1]}")
