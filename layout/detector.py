#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# detector.py  layout of the output detector, circuit/detector.spice
# -----------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/detector.py build/gds/detector.gds
#
# Places the kit's PCells (library SG13_dev) and draws every wire as a
# rectangle at an explicit coordinate. All coordinates are in um; the origin
# is the lower left corner of the VDET hold capacitor.
#
# Floor plan, from the bottom:
#   caps     hold capacitors XC5 (VDET) and XC6 (VREP) side by side; the tap
#            pair XC3 (gate to VSS) and XC2 (RFOUT to gate) side by side, with
#            XC4 (replica_gate) under them; all bottom plates but XC2's on VSS
#   middle   the mirror row (XM6 diode, XM9..XM20 units, end dummies) in one
#            n-well on VDD12; the follower group XM4/XM5, ABBA, each half in
#            its own n-well tied to its source, dummy fingers at every end
#   top      enable logic, the rppd bank (R1..R5) and XC1 (reference)
# Routing: M1 in devices, M2 straps and stubs, M3 buses and channels, M4
# verticals, M5 capacitor bottom plates and the VSS spine, TopMetal1 top plates.
import os
import sys

# the top cell and its drawing helpers, shared with the load network's capacitors
from plain_cell import PlainCell

cell = PlainCell("detector")
ly = cell.ly
rect, place, cuts, stack, label = cell.rect, cell.place, cell.cuts, cell.stack, cell.label


def strip_vias(xc, y1, y2):
    """Via1 column on a 0.16 um source/drain strip, widened to 0.21 um (0.19 via + 2 x 0.01, V1.c)."""
    rect("Metal1", xc - 0.105, y1, xc + 0.105, y2)
    cuts("Via1", xc - 0.145, y1, xc + 0.145, y2)


# -----------------------------------------------------------------------------
# MOS geometry of the kit's pmos/nmos PCell, in the device's own coordinates:
# strip i (source/drain Metal1) and finger j (gate poly) at pitch l + 0.38.
# -----------------------------------------------------------------------------
def strip_x(i, length):
    return 0.15 + i * (length + 0.38)


def finger_x(j, length):
    return 0.34 + length / 2 + j * (length + 0.38)


def gate_bar(x0, y0, length, first, last):
    """Poly bar under fingers first..last, one contact a finger, Metal1 strap.

    The bar starts at the fingers' ends, 0.18 um below the active (Gat.d 0.07);
    the contacts sit 0.32 um below it (Cnt.e 0.14) with 0.14 um of poly round
    them (Cnt.d 0.07); the strap keeps 0.27 um from the source/drain strips.
    """
    left = finger_x(first, length) - max(length / 2, 0.15)
    right = finger_x(last, length) + max(length / 2, 0.15)
    rect("GatPoly", x0 + left, y0 - 0.62, x0 + right, y0 - 0.18)
    for j in range(first, last + 1):
        xc = x0 + finger_x(j, length)
        rect("Cont", xc - 0.08, y0 - 0.48, xc + 0.08, y0 - 0.32)
    rect("Metal1", x0 + finger_x(first, length) - 0.13, y0 - 0.53,
         x0 + finger_x(last, length) + 0.13, y0 - 0.27)


def dummy_gate(x0, y0, length, finger, strip):
    """A dummy finger's gate tied by Metal1 to the outer strip beside it."""
    xc = x0 + finger_x(finger, length)
    half = max(length / 2, 0.15)
    rect("GatPoly", xc - half, y0 - 0.62, xc + half, y0 - 0.18)
    rect("Cont", xc - 0.08, y0 - 0.48, xc + 0.08, y0 - 0.32)
    xs = x0 + strip_x(strip, length)
    rect("Metal1", min(xs - 0.08, xc - 0.13), y0 - 0.53, max(xs + 0.08, xc + 0.13), y0 - 0.27)
    rect("Metal1", xs - 0.08, y0 - 0.53, xs + 0.08, y0)


# =============================================================================
# Capacitors (cap_cmim: Metal5 bottom plate, TopMetal1 top plate)
# =============================================================================
def cmim(x, y, w, l):
    place("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)


def top_plate_landing(x1, y1, x2, y2):
    """TopMetal1 onto a Metal5 island through TopVia1, then Via4 to Metal4."""
    rect("TopMetal1", x1, y1, x2, y2)
    rect("Metal5", x1, y1, x2, y2)
    cuts("TopVia1", x1, y1, x2, y2)
    rect("Metal4", x1, y1, x2, y2)
    cuts("Via4", x1, y1, x2, y2)


# hold capacitors, 0.75 pF each, side by side, equal, same orientation
cmim(0.0, 0.0, 20, 25)     # XC5, VDET
cmim(23.0, 0.0, 20, 25)    # XC6, VREP
rect("Metal5", -0.6, -0.6, 43.6, 25.6)          # one VSS bottom plate under both
for xc in (10.0, 33.0):                          # top plates out at the middle of the top edge
    rect("TopMetal1", xc - 1.5, 20.0, xc + 1.5, 28.6)
    top_plate_landing(xc - 1.5, 26.6, xc + 1.5, 28.6)

# tap pair: same width and orientation, side by side, bottoms aligned
cmim(51.0, 15.0, 10, 9)    # XC3, gate to VSS
cmim(64.0, 15.0, 10, 10)   # XC2, gate to RFOUT (RFOUT on the bottom plate)
rect("TopMetal1", 60.0, 16.0, 65.0, 25.04)       # the two top plates (gate) joined
rect("TopMetal1", 61.6, 16.0, 63.4, 29.0)         # 0.6 um from both MIMs (MIM.e)
top_plate_landing(61.6, 26.6, 63.4, 29.0)

# replica_gate filter capacitor under XC3; its bottom plate joins XC3's (VSS)
cmim(51.0, 0.0, 10, 10)    # XC4
rect("Metal5", 50.4, -0.6, 61.6, 24.6)
rect("Metal5", 43.6, 15.0, 50.4, 24.0)           # VSS: hold plates to the tap pair's VSS plate
rect("Metal5", 61.6, -0.6, 77.5, 10.6)           # VSS: on to the spine
rect("TopMetal1", 45.0, 2.5, 52.0, 6.5)          # XC4 top plate out to the left
top_plate_landing(44.6, 2.5, 48.4, 6.5)


# =============================================================================
# Mirror row: XM6 and XM9..XM20, 13 equal pmos (w 20u, l 0.5u, 4 fingers) and
# an end dummy finger each side, one PCell of 54 fingers on one active strip.
# =============================================================================
MX, MY = 0.0, 31.0
ML = 0.5
# R: VREP unit, F: VDET unit, D: diode XM6 in the middle slot (7 of 13); the
# F slots 2, 8, 11 and the R slots both have their centroid on slot 7, so a
# linear gradient along the row moves I0 and N*I0 alike
M_ORDER = "RFRRRRDFRRFRR"
M_FINGERS = 4 * len(M_ORDER) + 2
M_WIDTH = M_FINGERS * (ML + 0.38) + 0.30
place("pmos", {"w": f"{5 * M_FINGERS}u", "l": f"{ML}u", "ng": str(M_FINGERS)}, MX, MY)


def mx(i):
    return MX + strip_x(i, ML)


# sources (odd strips) and the dummies' outer strips: VDD12, up to the M2 strap
for i in [0, M_FINGERS] + list(range(1, M_FINGERS, 2)):
    strip_vias(mx(i), MY + 3.5, MY + 4.9)
place("ntap1", {"w": f"{M_WIDTH:.2f}u", "l": "1u"}, MX, MY + 5.7)   # 1 um wide (NBL.a), 0.4 um over pSD
cuts("Via1", MX + 0.3, MY + 5.75, MX + M_WIDTH - 0.3, MY + 6.65)
rect("Metal2", MX - 1.3, MY + 3.45, MX + M_WIDTH + 0.1, MY + 6.75)   # VDD12 strap
rect("NWell", MX - 0.31, MY - 0.31, MX + M_WIDTH + 0.31, MY + 6.94)

# drains: one M2 plate a unit, via2 onto its bus (M3: VREP low, VDET high)
BUS = {"R": (MY + 0.3, MY + 1.3), "F": (MY + 1.9, MY + 2.9)}
for k, role in enumerate(M_ORDER):
    d1, d2 = 2 + 4 * k, 4 + 4 * k
    if role == "D":
        # diode: drains onto the gate strap in Metal1
        for i in (d1, d2):
            rect("Metal1", mx(i) - 0.08, MY - 0.3, mx(i) + 0.08, MY)
        continue
    for i in (d1, d2):
        strip_vias(mx(i), MY + 0.3, MY + 3.0)
    rect("Metal2", mx(d1) - 0.2, MY + 0.25, mx(d2) + 0.2, MY + 3.05)
    cuts("Via2", mx(d1) - 0.2, BUS[role][0], mx(d2) + 0.2, BUS[role][1])
rect("Metal3", MX - 0.1, BUS["R"][0], 51.0, BUS["R"][1])     # VREP bus
rect("Metal3", MX - 0.1, BUS["F"][0], 49.8, BUS["F"][1])     # VDET bus

# gates: one bar for the 52 unit fingers (net mirror), dummies to VDD12
gate_bar(MX, MY, ML, 1, M_FINGERS - 2)
dummy_gate(MX, MY, ML, 0, 0)
dummy_gate(MX, MY, ML, M_FINGERS - 1, M_FINGERS)
# mirror: the strap widened under itself for a via1, then up to the M4 riser
rect("Metal1", 13.2, MY - 0.8, 13.8, MY - 0.27)
cuts("Via1", 13.2, MY - 0.8, 13.8, MY - 0.27)
stack(13.2, MY - 0.8, 13.8, MY - 0.15, "Metal2", "Metal4")
rect("Metal4", 13.2, MY - 0.8, 13.8, 69.7)

# hold capacitors onto their buses
rect("Metal4", 9.7, 26.6, 10.3, BUS["F"][1])
cuts("Via3", 9.7, BUS["F"][0], 10.3, BUS["F"][1])
rect("Metal4", 32.7, 26.6, 33.3, BUS["R"][1])
cuts("Via3", 32.7, BUS["R"][0], 33.3, BUS["R"][1])

# VDD12 strap to the M4 riser at the left edge
stack(-1.0, MY + 3.8, -0.4, MY + 6.4, "Metal2", "Metal4")
rect("Metal4", -1.0, MY + 3.8, -0.4, 73.3)


# =============================================================================
# Follower group: XM4 (A, VDET) and XM5 (B, VREP) split in halves, ABBA.
# Each half is one pmos PCell of 6 fingers (5 um): fingers 1..4 the device,
# fingers 0 and 5 dummies tied to the source; its own n-well and ntap on its
# source; drains (VSS) on strips 2 and 4.
# =============================================================================
FX = 52.0
FL = 0.13
F_PITCH = 5.78            # 3.98 um well + 1.8 um (NW.b1, wells on different nets); equal for every pair
HALVES = [("A", FX), ("B", FX + F_PITCH), ("B", FX + 2 * F_PITCH), ("A", FX + 3 * F_PITCH)]
F_WIDTH = 6 * (FL + 0.38) + 0.30


def fx(x0, i):
    return x0 + strip_x(i, FL)


for side, x0 in HALVES:
    place("pmos", {"w": "30u", "l": f"{FL}u", "ng": "6"}, x0, MY)
    for i in (0, 1, 3, 5, 6):                   # source and dummy strips
        strip_vias(fx(x0, i), MY + 3.5, MY + 4.9)
    place("ntap1", {"w": f"{F_WIDTH:.2f}u", "l": "1u"}, x0, MY + 5.7)
    cuts("Via1", x0 + 0.3, MY + 5.75, x0 + F_WIDTH - 0.3, MY + 6.65)
    rect("Metal2", x0 - 0.05, MY + 3.45, x0 + F_WIDTH + 0.05, MY + 6.75)   # source strap
    rect("NWell", x0 - 0.31, MY - 0.31, x0 + F_WIDTH + 0.31, MY + 6.94)
    for i in (2, 4):                            # drains
        strip_vias(fx(x0, i), MY + 0.3, MY + 3.0)
    rect("Metal2", fx(x0, 2) - 0.2, MY + 0.25, fx(x0, 4) + 0.2, MY + 3.05)
    cuts("Via2", fx(x0, 2) - 0.2, MY + 0.9, fx(x0, 4) + 0.2, MY + 2.4)
    gate_bar(x0, MY, FL, 1, 4)
    dummy_gate(x0, MY, FL, 0, 0)
    dummy_gate(x0, MY, FL, 5, 6)
    # gate down to its bus: A to gate (M3, upper), B to replica_gate (lower)
    xg = x0 + (finger_x(2, FL) + finger_x(3, FL)) / 2
    bottom = MY - 1.9 if side == "A" else MY - 3.0
    rect("Metal1", xg - 0.25, MY - 0.8, xg + 0.25, MY - 0.27)
    cuts("Via1", xg - 0.25, MY - 0.8, xg + 0.25, MY - 0.27)
    rect("Metal2", xg - 0.25, bottom, xg + 0.25, MY - 0.25)
    cuts("Via2", xg - 0.25, bottom, xg + 0.25, bottom + 0.6)
    # sources onto VDET (A) or VREP (B) in M3
    band = (MY + 4.0, MY + 4.8) if side == "A" else (MY + 5.5, MY + 6.3)
    cuts("Via2", x0 - 0.05, band[0], x0 + F_WIDTH + 0.05, band[1])

A1, B1, B2, A2 = (x0 for _, x0 in HALVES)
rect("Metal3", fx(A1, 2) - 0.2, MY + 0.9, 77.5, MY + 2.4)             # VSS bus, to the spine
rect("Metal3", 48.8, MY + 4.0, A2 + F_WIDTH + 0.05, MY + 4.8)          # VDET
rect("Metal3", 50.0, MY + 5.5, B2 + F_WIDTH + 0.05, MY + 6.3)          # VREP
xg_a = (finger_x(2, FL) + finger_x(3, FL)) / 2
rect("Metal3", 51.0, MY - 1.9, A2 + xg_a + 0.25, MY - 1.3)             # gate
rect("Metal3", 45.5, MY - 3.0, B2 + xg_a + 0.25, MY - 2.4)             # replica_gate

# VDET and VREP: mirror buses to the follower buses through M4
rect("Metal4", 49.0, BUS["F"][0], 49.6, MY + 4.8)
cuts("Via3", 49.0, BUS["F"][0], 49.6, BUS["F"][1])
cuts("Via3", 49.0, MY + 4.0, 49.6, MY + 4.8)
rect("Metal4", 50.2, BUS["R"][0], 50.8, MY + 6.3)
cuts("Via3", 50.2, BUS["R"][0], 50.8, BUS["R"][1])
cuts("Via3", 50.2, MY + 5.5, 50.8, MY + 6.3)

# gate: tap landing up to the gate bus; riser at x 51.5 up to the top channel
rect("Metal4", 62.2, 26.6, 62.8, MY - 1.3)
cuts("Via3", 62.2, MY - 1.9, 62.8, MY - 1.3)
rect("Metal4", 51.2, MY - 1.9, 51.8, 76.0)
cuts("Via3", 51.2, MY - 1.9, 51.8, MY - 1.3)

# replica_gate: XC4 landing up through the replica bus to the lower channel
rect("Metal4", 45.7, 2.5, 46.3, 40.9)
cuts("Via3", 45.7, MY - 3.0, 46.3, MY - 2.4)

# substrate tie between the capacitors and the transistor rows, on VSS
place("ptap1", {"w": "73u", "l": "0.78u"}, 0.0, 29.0)
stack(20.5, 29.0, 21.5, 29.78, "Metal1", "Metal4")
rect("Metal5", 20.5, 25.0, 21.5, 29.78)
cuts("Via4", 20.5, 29.0, 21.5, 29.78)

# VSS spine on Metal5 at the right edge
rect("Metal5", 75.5, -0.6, 77.5, 74.2)
stack(75.5, MY + 0.9, 77.5, MY + 2.4, "Metal3", "Metal5")


# =============================================================================
# Top band: channels, rppd bank, enable logic, XC1
# =============================================================================
RB = 43.0                     # resistor bodies start here
TRACK = {                     # top channel, Metal3 (y1, y2)
    "mirror": (69.2, 69.7), "reference_sink": (70.1, 70.6), "divider_top": (71.0, 71.5),
    "enable_b": (71.9, 72.4), "VDD12": (72.8, 73.3), "VSS": (73.7, 74.2),
    "reference": (74.6, 75.1), "gate": (75.5, 76.0),
}
LOW = {"replica_gate": (40.4, 40.9), "VSS": (41.3, 41.8)}   # lower channel, Metal3


def riser(xc, y_from, track, half=0.2):
    """M2 stub from a Metal1 pad at y_from to a Metal3 track, via1 and via2."""
    y1, y2 = track
    lo, hi = min(y_from, y1), max(y_from, y2)
    rect("Metal2", xc - half, lo, xc + half, hi)
    cuts("Via2", xc - half, y1, xc + half, y2)


# rppd bars: straight (b 0: the kit's LVS reads a bent bar long), PCell heads;
# 1 um apart, so SalBlock (0.6 um) and pSD (0.64 um) gaps clear Sal.b and pSD.b
BARS = []  # (name, x, w, l)
x = 15.0
for name, count, w, l in (("R5", 2, 1.0, 25), ("R1", 10, 0.5, 23), ("R2", 1, 1.0, 19),
                          ("R4", 1, 1.0, 19), ("R3", 2, 1.0, 19)):
    for k in range(count):
        BARS.append((f"{name}_{k}", x, w, l))
        place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": "0"}, x, RB)
        x += w + 1.0
BAR = {name: (x0, w, l) for name, x0, w, l in BARS}


def head(name, end):
    """Metal1 head of a bar: (x1, y1, x2, y2) at 'top' or 'bottom'."""
    x0, w, l = BAR[name]
    if end == "bottom":
        return (x0 + 0.02, RB - 0.43, x0 + w - 0.02, RB - 0.13)
    return (x0 + 0.02, RB + l + 0.13, x0 + w - 0.02, RB + l + 0.43)


def jumper(a, b, end):
    ha, hb = head(a, end), head(b, end)
    rect("Metal1", ha[0], ha[1], hb[2], hb[3])


def head_to_track(name, end, track):
    h = head(name, end)
    xc = (h[0] + h[2]) / 2
    cuts("Via1", xc - 0.145, h[1], xc + 0.145, h[3])
    y_from = h[1] if end == "top" else h[3]
    riser(xc, y_from, track)


# R5: mirror (R5_0 top) to reference_sink (R5_1 top), joined at the bottom
jumper("R5_0", "R5_1", "bottom")
head_to_track("R5_0", "top", TRACK["mirror"])
head_to_track("R5_1", "top", TRACK["reference_sink"])
# R1: divider_top (R1_0 top) to reference (R1_9 top), a serpentine of ten bars
for k in range(9):
    jumper(f"R1_{k}", f"R1_{k + 1}", "bottom" if k % 2 == 0 else "top")
head_to_track("R1_0", "top", TRACK["divider_top"])
head_to_track("R1_9", "top", TRACK["reference"])
# R2: reference (top) to VSS (bottom); R4: reference to replica_gate (bottom)
head_to_track("R2_0", "top", TRACK["reference"])
head_to_track("R2_0", "bottom", LOW["VSS"])
head_to_track("R4_0", "top", TRACK["reference"])
head_to_track("R4_0", "bottom", LOW["replica_gate"])
# R3: reference (R3_0 top) to gate (R3_1 top), joined at the bottom
jumper("R3_0", "R3_1", "bottom")
head_to_track("R3_0", "top", TRACK["reference"])
head_to_track("R3_1", "top", TRACK["gate"])

# lower channel: VSS to the spine, replica_gate to its M4 riser
x_r2 = BAR["R2_0"][0] + 0.5
x_r4 = BAR["R4_0"][0] + 0.5
rect("Metal3", x_r2 - 0.2, LOW["VSS"][0], 77.5, LOW["VSS"][1])
stack(75.5, LOW["VSS"][0] - 0.1, 77.5, LOW["VSS"][1] + 0.1, "Metal3", "Metal5")
rect("Metal3", x_r4 - 0.2, LOW["replica_gate"][0], 46.5, LOW["replica_gate"][1])
cuts("Via3", 45.7, LOW["replica_gate"][0], 46.3, LOW["replica_gate"][1])


# ---- enable logic: one row, gates contacted below, drains and sources above --
LY = 62.0
LOGIC = [  # name, kind, x, w, source net, drain net, gate net
    ("XM8", "pmos", 2.0, 1, "VDD12", "mirror", "DET_EN"),
    ("XM2", "pmos", 3.8, 2, "VDD12", "enable_b", "DET_EN"),
    ("XM3", "pmos", 5.6, 4, "VDD12", "divider_top", "enable_b"),
    ("XM1", "nmos", 8.0, 1, "VSS", "enable_b", "DET_EN"),
    ("XM7", "nmos", 9.8, 4, "VSS", "reference_sink", "DET_EN"),
]
GATE_TRACK = {"DET_EN": (60.2, 60.7), "enable_b": (59.3, 59.8)}   # under the row, Metal3
for name, kind, x0, w, s_net, d_net, g_net in LOGIC:
    place(kind, {"w": f"{w}u", "l": "0.13u", "ng": "1"}, x0, LY)
    # gate: poly pad and contact under the finger, Metal1 down to a via1
    xc = x0 + finger_x(0, 0.13)
    rect("GatPoly", xc - 0.15, LY - 0.58, xc + 0.15, LY - 0.18)
    rect("Cont", xc - 0.08, LY - 0.48, xc + 0.08, LY - 0.32)
    rect("Metal1", xc - 0.15, LY - 0.95, xc + 0.15, LY - 0.27)
    cuts("Via1", xc - 0.15, LY - 0.95, xc + 0.15, LY - 0.6)
    riser(xc, LY - 0.6, GATE_TRACK[g_net], half=0.15)
    # source (strip 0) and drain (strip 1) up to the top channel
    for strip, net in ((0, s_net), (1, d_net)):
        xs = x0 + strip_x(strip, 0.13)
        strip_vias(xs, LY + 0.1, LY + w - 0.1)
        riser(xs, LY + 0.1, TRACK[net], half=0.145)
place("ntap1", {"w": "1u", "l": "4u"}, 0.0, LY)
cuts("Via1", 0.3, LY + 0.3, 0.7, LY + 3.7)
riser(0.5, LY + 0.3, TRACK["VDD12"])
rect("NWell", -0.4, LY - 0.31, 6.72, LY + 4.31)
place("ptap1", {"w": "1u", "l": "4u"}, 11.6, LY)
cuts("Via1", 11.9, LY + 0.3, 12.3, LY + 3.7)
riser(12.1, LY + 0.3, TRACK["VSS"])
# enable_b: the gate track under the row to the top channel
rect("Metal2", 12.75, GATE_TRACK["enable_b"][0], 13.05, TRACK["enable_b"][1])
cuts("Via2", 12.75, GATE_TRACK["enable_b"][0], 13.05, GATE_TRACK["enable_b"][1])
cuts("Via2", 12.75, TRACK["enable_b"][0], 13.05, TRACK["enable_b"][1])
rect("Metal3", 5.6, GATE_TRACK["enable_b"][0], 13.05, GATE_TRACK["enable_b"][1])
rect("Metal3", -1.5, GATE_TRACK["DET_EN"][0], 10.6, GATE_TRACK["DET_EN"][1])

# top channel: each track from its first to its last connection
SPAN = {
    "mirror": (1.5, 15.8), "reference_sink": (9.9, 17.8), "divider_top": (5.5, 19.5),
    "enable_b": (4.2, 13.05), "VDD12": (-1.0, 6.0), "VSS": (8.0, 77.5),
    "reference": (BAR["R1_9"][0] - 0.2, 60.5), "gate": (BAR["R3_1"][0] + 0.2, 51.8),
}
for net, (x1, x2) in SPAN.items():
    rect("Metal3", x1, TRACK[net][0], x2, TRACK[net][1])
cuts("Via3", 13.2, TRACK["mirror"][0], 13.8, TRACK["mirror"][1])
cuts("Via3", -1.0, TRACK["VDD12"][0], -0.4, TRACK["VDD12"][1])
cuts("Via3", 51.2, TRACK["gate"][0], 51.8, TRACK["gate"][1])
stack(75.5, TRACK["VSS"][0] - 0.1, 77.5, TRACK["VSS"][1] + 0.1, "Metal3", "Metal5")

# XC1, reference: bottom plate onto the spine, top plate up to its track
cmim(54.0, 44.0, 10, 20)
rect("Metal5", 64.6, 50.0, 75.5, 58.0)
rect("TopMetal1", 57.5, 60.0, 60.5, 67.6)
top_plate_landing(57.5, 65.6, 60.5, 67.6)
rect("Metal4", 58.5, 65.6, 59.5, TRACK["reference"][1])
cuts("Via3", 58.5, TRACK["reference"][0], 59.5, TRACK["reference"][1])


# =============================================================================
# Ports, labelled on metal in the top cell
# =============================================================================
label("Metal5", 73.0, 18.0, 74.0, 22.0, "RFOUT")
label("Metal3", MX + 0.2, BUS["F"][0], MX + 1.2, BUS["F"][1], "VDET")
label("Metal3", MX + 0.2, BUS["R"][0], MX + 1.2, BUS["R"][1], "VREP")
label("Metal3", -1.5, GATE_TRACK["DET_EN"][0], -0.9, GATE_TRACK["DET_EN"][1], "DET_EN")
label("Metal2", MX - 1.3, MY + 4.0, MX - 0.5, MY + 6.0, "VDD12")
label("Metal5", 75.5, 30.0, 77.5, 32.0, "VSS")

if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: detector.py OUT.gds")
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    ly.write(sys.argv[1])
