#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# load_caps.py  layout of the load network's capacitors, circuit/load_caps.spice
# -----------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/load_caps.py build/gds/load_caps.gds
#
# Places the kit's cmim PCell (library SG13_dev) and draws every wire as a
# rectangle at an explicit coordinate. All coordinates are in um; the origin
# is the block's lower left corner. Each cmim draws its MIM, its Metal5 bottom
# plate 0.6 um round it (MIM.c) and its TopMetal1 top plate with the Vmim cuts;
# a bottom plate shared by several MIMs is one Metal5 rectangle under them.
#
# Floor plan, west to east (246 x 154 um):
#   west     VSS plate: C1 (DRAIN) in the south-west corner, the rail
#            decoupling XCdec1..4 (VDRAIN) above it, 2 x 2
#   middle   MATCH plate: C2a (south) and C2b (north), top plates (SERIES)
#            joined between them
#   east     Cp (MATCH over VSS) in the south-east corner, its top plate to a
#            landing on the MATCH plate; Cm (OUT over TRAP) in the north-east
#   south    a VSS strip on Metal5 under the whole width, with the substrate
#            tie; it joins the west plate to Cp's plate
# Edges and the coils they face (each coil's two terminals on one edge):
#   west     coil_feed:   VDRAIN (upper), DRAIN (lower)
#   south    coil_series: DRAIN (west end), SERIES (middle); the switch's
#            drain run comes in at the same DRAIN pin
#   north    coil_match:  MATCH (middle), OUT (east)
#   east     coil_trap:   TRAP (upper); VSS (lower), where the trap's return
#            path reaches the ground plane
# Layers: Metal5 bottom plates, VSS and the MATCH, TRAP and VSS pins;
# TopMetal1 top plates and the DRAIN, SERIES, OUT and VDRAIN pins; Cp's top
# plate drops to the MATCH plate through TopVia1. Nothing is drawn under the
# plates but the substrate tie, so that each bottom plate sees the substrate
# alone (about 7 aF/um2 in the kit's extraction deck) and no lower metal.
import os
import sys

# the top cell and its drawing helpers, shared with the detector
from plain_cell import PlainCell

cell = PlainCell("load_caps")
ly = cell.ly
rect, place, cuts, stack, label = cell.rect, cell.place, cell.cuts, cell.stack, cell.label


def cmim(x, y, w, l):
    """A cap_cmim with its MIM's lower left corner at (x, y); w along x, l along y."""
    place("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)


# block outline and the common spacings
W, H = 246.0, 154.0
ENC = 0.6            # Metal5 round a MIM (MIM.c); TopMetal1 of another net keeps 0.6 from a MIM (MIM.e)
GAP = 3.0            # MIM to MIM on one bottom plate
SOUTH = (0.0, 3.4)   # VSS strip on Metal5 along the south edge
Y0 = 6.0             # lowest MIM edge: 2 um of Metal5 gap over the VSS strip, then ENC

# =============================================================================
# West: VSS plate with C1 and the rail decoupling
# =============================================================================
C1 = 18.0
DEC = 60.0
XA = 1.0                                        # MIMs' west edge, ENC inside the plate
cmim(XA, Y0, C1, C1)                            # XC1, DRAIN
DEC_Y = (Y0 + C1 + GAP, Y0 + C1 + 2 * GAP + DEC)            # 27, 90
DEC_X = (XA, XA + DEC + GAP)                                 # 1, 64
for y in DEC_Y:
    for x in DEC_X:
        cmim(x, y, DEC, DEC)                    # XCdec1..4, VDRAIN
WEST_E = DEC_X[1] + DEC + ENC                   # 124.6
rect("Metal5", 0.0, 0.0, WEST_E, DEC_Y[1] + DEC + ENC)

# VDRAIN: the four top plates joined across the gaps, out to the west edge
for y in DEC_Y:                                 # east-west, between the columns
    rect("TopMetal1", DEC_X[0] + DEC - 1.0, y + 20.0, DEC_X[1] + 1.0, y + 40.0)
for x in DEC_X:                                 # north-south, between the rows
    rect("TopMetal1", x + 20.0, DEC_Y[0] + DEC - 1.0, x + 40.0, DEC_Y[1] + 1.0)
rect("TopMetal1", 0.0, DEC_Y[1] + 20.0, XA + 10.0, DEC_Y[1] + 40.0)

# DRAIN: C1's top plate out to the west edge and to the south edge
rect("TopMetal1", 0.0, Y0 + 4.0, XA + 8.0, Y0 + 14.0)
rect("TopMetal1", XA + 4.0, 0.0, XA + 14.0, Y0 + 8.0)

# =============================================================================
# Middle: MATCH plate with C2a and C2b, SERIES on their top plates
# =============================================================================
C2 = 71.0
XB = WEST_E + 2.0 + ENC                         # 127.2: 2 um of Metal5 gap to the VSS plate
C2_Y = (Y0, Y0 + C2 + GAP)                      # 6, 80
for y in C2_Y:
    cmim(XB, y, C2, C2)                         # XC2a, XC2b
MATCH_E = 205.0                                 # the plate reaches east under Cp's landing
rect("Metal5", XB - ENC, Y0 - ENC, MATCH_E, C2_Y[1] + C2 + ENC)
XS = (XB + 23.0, XB + 48.0)                     # SERIES and MATCH strips, 25 um wide, mid-plate
rect("TopMetal1", XS[0], C2_Y[0] + C2 - 1.0, XS[1], C2_Y[1] + 1.0)     # C2a to C2b
rect("TopMetal1", XS[0], 0.0, XS[1], Y0 + 4.0)                          # SERIES to the south edge
rect("Metal5", XS[0], C2_Y[1] + C2, XS[1], H)                           # MATCH to the north edge

# =============================================================================
# East: Cp (MATCH over VSS) and Cm (OUT over TRAP)
# =============================================================================
CP = 37.8                                       # with C2's drawn bottom plates, the tuned 2.25 pF on MATCH
XC = MATCH_E + 2.0 + ENC                        # 207.6
cmim(XC, Y0, CP, CP)                            # XCp
rect("Metal5", XC - ENC, 0.0, W, Y0 + CP + ENC)                         # VSS, to the east edge
# top plate west onto the MATCH plate: TopMetal1 1.64 um clear of C2's top plates (TM1.b)
LAND = (XB + C2 - 0.22 + 1.64 + 0.4, MATCH_E - 0.4)     # 200.0 .. 204.6
rect("TopMetal1", LAND[0], Y0 + 8.0, XC + 4.0, Y0 + 28.0)
cuts("TopVia1", LAND[0], Y0 + 8.0, LAND[1], Y0 + 28.0)

CM = 21.5                                       # the trap's capacitor, tuned with Lt near 4.9 GHz
XM, YM = 214.0, 116.0
cmim(XM, YM, CM, CM)                            # XCm
rect("Metal5", XM - ENC, YM - ENC, W, YM + CM + ENC)                    # TRAP, to the east edge
rect("TopMetal1", XM + CM / 2 - 6.0, YM + CM - 4.0, XM + CM / 2 + 6.0, H)   # OUT to the north edge

# =============================================================================
# South: VSS strip and the substrate tie
# =============================================================================
rect("Metal5", 0.0, SOUTH[0], W, SOUTH[1])
TIE_Y = 1.3
place("ptap1", {"w": "100u", "l": "0.78u"}, 20.0, TIE_Y)
for x in (20.0, 69.5, 119.0):
    stack(x, TIE_Y, x + 1.0, TIE_Y + 0.78, "Metal1", "Metal5")

# =============================================================================
# Ports, labelled on metal in the top cell
# =============================================================================
label("TopMetal1", 0.0, DEC_Y[1] + 20.0, 2.0, DEC_Y[1] + 40.0, "VDRAIN")        # west
label("TopMetal1", 0.0, Y0 + 4.0, 2.0, Y0 + 14.0, "DRAIN")                       # west
label("TopMetal1", XA + 4.0, 0.0, XA + 14.0, 2.0, "DRAIN")                       # south
label("TopMetal1", XS[0], 0.0, XS[1], 2.0, "SERIES")                             # south
label("Metal5", XS[0], H - 2.0, XS[1], H, "MATCH")                               # north
label("TopMetal1", XM + CM / 2 - 6.0, H - 2.0, XM + CM / 2 + 6.0, H, "OUT")      # north
label("Metal5", W - 2.0, YM, W, YM + CM, "TRAP")                                  # east
label("Metal5", W - 2.0, Y0 + 4.0, W, Y0 + CP - 4.0, "VSS")                      # east

if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: load_caps.py OUT.gds")
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    ly.write(sys.argv[1])
