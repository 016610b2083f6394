#!/usr/bin/env python3
"""Writes the Magic script that draws the inscram unit cell and its ringed 3x3 tile.

Usage: python3 cells/unitcell/layout.py --outdir DIR
Writes DIR/unitcell_layout.tcl. Run it as
  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc DIR/unitcell_layout.tcl
and it writes DIR/unitcell.mag, DIR/unitcell_tile.mag and DIR/unitcell_tile.gds. It prints
UNITCELL-LAYOUT-BEGIN before drawing and UNITCELL-LAYOUT-DONE at the end (or
UNITCELL-LAYOUT-ERROR: ... on a Tcl error); Magic reports a bad command (an unknown layer, say)
as a message without a Tcl error, so signoff/build_layout.sh accepts no other output between the
two markers than Magic's "Generating output for cell" lines.

All coordinates are in microns, on the 0.005 um manufacturing grid. Devices are painted as
Magic layers (ndiff, poly, nfetlvt channel, contacts); Magic derives the implant, LVTN and NPC
layers when it writes GDS.

Unit cell floor plan (y upwards), schematic cells/unitcell/unitcell.spice:
  - vss rail (metal1) over a p-tap row at the bottom edge,
  - M2 (cascode, W2/L0.5) and M1 (source; W and L from cells/unitcell/sizing.py) in one diffusion
    strip sharing node cs (stepped where the widths differ; an M1 wider than M2 raises everything
    above the strip by the difference), gate contacts below the strip (pins vcas, vbn); below the
    diffusion each gate keeps only its end cap
    and a neck to its contact, so the two gates face each other over the shortest length; a vss
    stub (li, metal1, metal2) stands between the vcas and vbn contacts,
  - a vss band (metal1 and metal2) across the cell above the M1/M2 strip, tied to the M1 source:
    it separates the bias pins and gates from everything of the switches above it,
  - switch quad M3A M3B M4A M4B M5A M5B (W0.5/L0.15) in one strip:
    cm|ga1|x|gb1|cm|ga2|y|gb2|cm|gao|vdda|gbo|cm, gate contacts below the strip on two staggered
    rows, cm contacts at the strip's lower edge joined by a metal1 bar along that edge,
  - swap level M6 M7 M9 M8 (W0.5/L0.15) in one strip above quad regions r0..r4:
    outp|nswp|x|swp|outn|nswp|y|swp|outp; the x and y contacts sit at the facing edges of the two
    strips and are joined by straight li lines of about 0.9 um, with no metal above them,
  - swap gate contacts above the swap strip, each row joined in li and led left to its pad; outn
    leaves in metal1 and metal2 to the right, outp in a metal1 bar over the gate rows to the left,
  - vdda rail (metal1) at the top edge, reached from the quad's vdda region by li.
Pins are metal2 pads that carry the via2 of the tile's metal3 pin lines (vdda and vss: the metal1
rails). The pads of the switch and swap gates and of the outputs sit on a 0.64 um grid of metal3
tracks that all run upwards and keep clear of the x and y lines; vbn and vcas run downwards.

Tile: 9 instances of unitcell on a 3x3 grid (abutting); the centre one is the real cell. Its
switch, swap and output pins leave in metal3 over the top dummy; vbn and vcas leave in metal3 over
the bottom dummy between metal3 vss shields (one on each side, one between them, and a cap above
their pads), tied by via2 to the vss metal2 of the real cell and of the bottom dummy. The 8 dummies
have their signal pads shorted to the vss band by metal2 in the tile; vdda rails of the three rows
are joined by a metal2 strap; a closed p-tap guard ring (tap, contacts, li, metal1) surrounds the
grid and joins the vss rails.
"""
import argparse
import os
import sys
from pathlib import Path

_ROOT = Path(__file__).resolve().parent.parent.parent
if str(_ROOT) not in sys.path:
    sys.path.insert(0, str(_ROOT))
from cells.unitcell import sizing  # noqa: E402

_SOURCE = sizing.source_size()      # M1's unit (W, L), the generator's too

GRID = 0.005

# Port order of subckt unitcell (and unitcell_tile) in cells/unitcell/unitcell.spice.
PORTS = ["outp", "outn", "vdda", "vss", "vbn", "vcas", "ga1", "gb1", "ga2", "gb2",
         "gao", "gbo", "swp", "nswp"]

# ---------------------------------------------------------------- unit cell dimensions
CELL_W = 6.6            # cell pitch in x
RAIL_H = 0.48           # metal1 rail height (vss at bottom, vdda at top)
RAIL_IN = 0.10          # rail inset from the cell edge (rails of stacked rows stay apart)

# M1/M2 strip: x spans of each part of the diffusion
MD_Y0 = 1.25            # diffusion bottom (M1 and M2)
MD_W = 2.0              # M2 width; M1's is SRC_W (both strips start at MD_Y0)
MD_X_CM = (0.55, 0.90)  # M2 drain (cm), contacted
M2_X = (0.90, 1.40)     # M2 gate, L = 0.5
# M1 (source): W and L from cells/unitcell/sizing.py (its matching need and headroom); the drawing
# follows them. cs is the diffusion between the two gates. With equal widths it is one strip and M1
# starts at x = 1.70 (cs 0.30 wide). With unequal widths the diffusion steps from MD_W to SRC_W at
# JOG_X and M1 starts at 1.75: the wider device's diffusion runs DIFF_OVERHANG (poly.7, 0.25) past its
# gate before the step, and the narrower device's gate end cap keeps POLY_DIFF_GAP (poly.4 asks
# 0.075) from the wider diffusion's step edge; with M2's gate ending at 1.40 that gives cs 0.35 wide.
# An M1 wider than M2 grows upwards from MD_Y0: everything above the strip (the vss band, the switch
# quad, the swap strip, the vdda rail) moves up by STRIP_DY = SRC_W - MD_W, and the cell pitch in y
# grows by the same.
SRC_W, SRC_L = _SOURCE.w, _SOURCE.l
DIFF_OVERHANG = 0.25
POLY_DIFF_GAP = 0.10
if abs(SRC_W - MD_W) < GRID / 2:
    JOG_X = None
    M1_X0 = 1.70
elif SRC_W < MD_W:
    M1_X0 = 1.75
    JOG_X = M1_X0 - POLY_DIFF_GAP
else:
    M1_X0 = 1.75
    JOG_X = M1_X0 - DIFF_OVERHANG
M1_X = (M1_X0, M1_X0 + SRC_L)       # M1 gate
MD_X_VSS = (M1_X[1], M1_X[1] + 0.35)  # M1 source (vss), contacted
STRIP_DY = max(0.0, round(SRC_W - MD_W, 3))
if MD_X_VSS[1] > 6.05 + GRID / 2 or not M1_X[0] + 0.2 <= 2.60 <= M1_X[1] - 0.2:
    raise SystemExit(f"M1 W{SRC_W}/L{SRC_L} does not fit the cell's floor plan (diffusion up to x = 6.05, "
                     "the vbn contact at x = 2.60 under the gate): the drawing needs a wider pitch")
VCAS_PC_X = 1.15        # gate contact centres below the strip
VBN_PC_X = 2.60
GPC_Y = 0.935           # centre of the vbn / vcas gate contacts
ENDCAP = 0.13           # poly end cap beyond the diffusion
BIAS_STUB_X = (1.65, 2.10)   # vss stub (li, metal1, metal2) between the vcas and vbn contacts
BIAS_STUB_Y1 = 1.10          # its top; it rises from the vss rail

# vss band (metal1 and metal2) between the M1/M2 strip and the switch gate contacts
BAND_Y = (3.53 + STRIP_DY, 3.85 + STRIP_DY)
BAND_M1_X0 = 1.015      # the metal1 band starts right of the cm riser; metal2 spans the cell
BAND_VIA1_X = (1.50, 3.30, 5.10)

# Switch quad and swap strips (W = 0.5, L = 0.15)
SW_L = 0.15
SW_W = 0.5
PITCH = 0.43            # gate pitch; contacted regions are PITCH - SW_L = 0.28 wide
QX0 = 2.50              # quad diffusion left edge
ROW_B_Y = 4.20 + STRIP_DY   # quad gate contacts, row B (g2 g4 g6)
ROW_A_Y = ROW_B_Y + 0.63  # row A (g1 g3 g5)
QD_Y0 = ROW_A_Y + 0.275   # quad diffusion bottom (poly contact to diffusion 0.19)
SWAP_GAP = 0.47         # diffusion gap between quad and swap strips (end caps plus poly spacing)
# quad regions r0..r6 and gates g1..g6 (left to right)
QUAD_REGIONS = ["cm", "x", "cm", "y", "cm", "vdda", "cm"]
QUAD_GATES = ["ga1", "gb1", "ga2", "gb2", "gao", "gbo"]
# swap strip regions s0..s4 sit over quad regions r0..r4, gates over g1..g4
SWAP_REGIONS = ["outp", "x", "outn", "y", "outp"]
SWAP_GATES = ["nswp", "swp", "nswp", "swp"]

# metal3 tracks (x centres) of the pins that leave upwards; none lies over the x or y li line
GATE_TRACK_X = {"ga1": 2.17, "gb1": 2.81, "ga2": 3.45, "gb2": 4.19, "gao": 4.83, "gbo": 5.47}
NSWP_TRACK_X = 0.25
SWP_TRACK_X = 0.89
OUTP_TRACK_X = 1.53
OUTN_TRACK_X = 6.11
SWAP_PAD_X = 2.20       # mcon / via1 of the swap gate rows, left of the swap strip

PAD_M1 = (0.32, 0.32)   # metal1 pad under a via1 (w, h)
PAD_M2 = (0.38, 0.32)   # metal2 pin pad (wide enough in x for a via2 from the tile)
RISER_W = 0.23          # metal1 riser on an mcon (0.03 enclosure in x)

# ---------------------------------------------------------------- tile dimensions
RING_W = 0.60           # guard ring band (li and metal1)
RING_TAP_W = 0.43       # p-tap diffusion inside the band
RING_GAP = 0.80         # space between the grid and the ring band
M3_W = 0.34             # metal3 pin lines of the real cell
VIA2_SZ = 0.28          # Magic via2 area (cut 0.2 plus 0.04 border)
VIA1_SZ = 0.26          # Magic via1 area (cut 0.15 plus 0.055 border)
CONT_SZ = 0.17          # licon / mcon cut
# metal3 vss shields of the vbn / vcas lines (x centres in the real cell) and their cap
SHIELD_X = (0.49, 1.875, 3.24)
SHIELD_CAP_Y = (1.45, 1.75)


def snap(v):
    n = round(v / GRID)
    return n * GRID


def fmt(v):
    return f"{snap(v):.3f}"


class Script:
    """Collects Magic Tcl commands; all coordinates in microns."""

    def __init__(self):
        self.lines = []

    def cmd(self, text):
        self.lines.append(text)

    def paint(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty rectangle for {layer}: {x0} {y0} {x1} {y1}")
        self.cmd(f"box values {fmt(x0)}um {fmt(y0)}um {fmt(x1)}um {fmt(y1)}um; paint {layer}")

    def paint_c(self, layer, xc, yc, w, h):
        self.paint(layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)

    def port(self, name, layer, x0, y0, x1, y1):
        index = PORTS.index(name) + 1
        self.cmd(f"box values {fmt(x0)}um {fmt(y0)}um {fmt(x1)}um {fmt(y1)}um")
        self.cmd(f"label {name} center {layer}")
        self.cmd(f"port make {index}")


# ---------------------------------------------------------------- derived unit cell geometry
def gate_x(k):
    """Left and right edge of quad gate k (1..6)."""
    x0 = QX0 + PITCH * (k - 1) + (PITCH - SW_L)
    return x0, x0 + SW_L


def gate_xc(k):
    x0, x1 = gate_x(k)
    return (x0 + x1) / 2


def region_xc(k):
    """Centre of quad region k (0..6)."""
    return QX0 + PITCH * k + (PITCH - SW_L) / 2


QD_Y1 = QD_Y0 + SW_W
SD_Y0 = QD_Y1 + SWAP_GAP        # swap diffusion bottom
SD_Y1 = SD_Y0 + SW_W
QX1 = QX0 + PITCH * 6 + (PITCH - SW_L)
SX0 = QX0                       # swap strip spans quad regions r0..r4
SX1 = QX0 + PITCH * 4 + (PITCH - SW_L)
# contact cuts at a strip edge: 0.06 of diffusion beyond the cut on that side
QD_CUT_LO = QD_Y0 + 0.06        # quad, lower edge (cm)
QD_CUT_HI = QD_Y1 - 0.06 - CONT_SZ   # quad, upper edge (x, y, vdda)
SD_CUT_LO = SD_Y0 + 0.06        # swap, lower edge (x, y)
SD_CUT_HI = SD_Y1 - 0.06 - CONT_SZ   # swap, upper edge (outp, outn)
CM_BAR_Y = QD_CUT_LO + CONT_SZ / 2   # centre of the cm mcons and of the cm metal1 bar
# swap gate contacts: row AS (g1 g3, nswp) and row BS (g2 g4, swp) above the diffusion
ROW_AS_Y = SD_Y1 + 0.19 + CONT_SZ / 2
ROW_BS_Y = ROW_AS_Y + 0.52
OUTP_BAR_Y = ROW_BS_Y + 0.46    # outp metal1 bar over the swap gate rows
VDDA_Y0 = OUTP_BAR_Y + PAD_M1[1] / 2 + 0.14   # vdda rail bottom
CELL_H = snap(VDDA_Y0 + RAIL_H + RAIL_IN)
VSS_RAIL = (RAIL_IN, RAIL_IN + RAIL_H)
VDDA_RAIL = (VDDA_Y0, VDDA_Y0 + RAIL_H)
SWAP_ROW = {"nswp": ROW_AS_Y, "swp": ROW_BS_Y}
SWAP_TRACK_X = {"nswp": NSWP_TRACK_X, "swp": SWP_TRACK_X}


def quad_row_y(k):
    """Contact row of quad gate k: row A for g1 g3 g5, row B for g2 g4 g6."""
    return ROW_A_Y if k % 2 else ROW_B_Y


def pin_pads():
    """Metal2 landing of each pin's via2 (from the tile's metal3 line): name -> (x, y)."""
    pads = {"vcas": (VCAS_PC_X, GPC_Y), "vbn": (VBN_PC_X, GPC_Y),
            "nswp": (NSWP_TRACK_X, ROW_AS_Y), "swp": (SWP_TRACK_X, ROW_BS_Y),
            "outp": (OUTP_TRACK_X, OUTP_BAR_Y), "outn": (OUTN_TRACK_X, ROW_AS_Y)}
    for k, name in enumerate(QUAD_GATES, start=1):
        pads[name] = (GATE_TRACK_X[name], quad_row_y(k))
    return pads


def stack_m1_m2(s, xc, yc):
    """mcon on li, metal1 pad, via1 and metal2 pad centred on (xc, yc)."""
    s.paint_c("mcon", xc, yc, CONT_SZ, CONT_SZ)
    s.paint_c("metal1", xc, yc, *PAD_M1)
    s.paint_c("via1", xc, yc, VIA1_SZ, VIA1_SZ)
    s.paint_c("metal2", xc, yc, *PAD_M2)


def m2_run(s, x0, x1, yc):
    """Metal2 bar of pad height from pad centre x0 to pad centre x1 (either order)."""
    lo, hi = min(x0, x1), max(x0, x1)
    s.paint("metal2", lo - PAD_M2[0] / 2, yc - PAD_M2[1] / 2, hi + PAD_M2[0] / 2, yc + PAD_M2[1] / 2)


def poly_contact(s, xc, yc):
    """Poly contact with its poly head (0.05 / 0.08 enclosure) and li pad (0.08 in x)."""
    s.paint_c("poly", xc, yc, CONT_SZ + 0.10, CONT_SZ + 0.16)
    s.paint_c("polycont", xc, yc, CONT_SZ, CONT_SZ)
    s.paint_c("locali", xc, yc, CONT_SZ + 0.16, CONT_SZ)


def diff_contact(s, xc, y0, y1):
    """Column of diffusion contacts from y0 to y1; li covers it and 0.08 beyond both ends."""
    s.paint("ndiffc", xc - CONT_SZ / 2, y0, xc + CONT_SZ / 2, y1)
    s.paint("locali", xc - CONT_SZ / 2, y0 - 0.08, xc + CONT_SZ / 2, y1 + 0.08)


def diff_contact_x(s, xc, y0):
    """One diffusion contact from y0; its li pad reaches 0.08 beyond it left and right only."""
    s.paint("ndiffc", xc - CONT_SZ / 2, y0, xc + CONT_SZ / 2, y0 + CONT_SZ)
    s.paint("locali", xc - CONT_SZ / 2 - 0.08, y0, xc + CONT_SZ / 2 + 0.08, y0 + CONT_SZ)


def draw_switch_core(s, m2_link=True):
    """The switch quad and the swap level with their contacts, gate pads, x and y lines and output
    pads (everything of the cell above the vss band). m2_link: the cm bar's riser down to the M2 drain
    (the unit cell); without it the bar ends at its left end (the array's switch cell)."""
    # ---- switch quad
    s.paint("ndiff", QX0, QD_Y0, QX1, QD_Y1)
    for k in range(1, 7):
        gx0, gx1 = gate_x(k)
        ypc = quad_row_y(k)
        s.paint("poly", gx0, ypc, gx1, QD_Y1 + ENDCAP)
        s.paint("nfetlvt", gx0, QD_Y0, gx1, QD_Y1)
        poly_contact(s, gate_xc(k), ypc)
        stack_m1_m2(s, gate_xc(k), ypc)
        # metal2 from the gate pad to the via2 landing on the pin's track
        m2_run(s, gate_xc(k), GATE_TRACK_X[QUAD_GATES[k - 1]], ypc)
    for k, net in enumerate(QUAD_REGIONS):
        if net == "cm":
            diff_contact(s, region_xc(k), QD_CUT_LO, QD_CUT_LO + CONT_SZ)
        elif net == "vdda":
            diff_contact(s, region_xc(k), QD_CUT_HI, QD_CUT_HI + CONT_SZ)
        else:                                   # x, y: li pad sideways, line straight up
            diff_contact_x(s, region_xc(k), QD_CUT_HI)
    # cm: mcon on the lower-edge contacts, metal1 bar along the strip, down to the M2 drain
    cm_regions = [k for k, net in enumerate(QUAD_REGIONS) if net == "cm"]
    for k in cm_regions:
        s.paint_c("mcon", region_xc(k), CM_BAR_Y, CONT_SZ, CONT_SZ)
    # the bar is 0.14 wide along the strip's lower edge, 0.23 only around each mcon, which keeps
    # its upper edge 0.10 away from the x and y contacts
    xl = (MD_X_CM[0] + MD_X_CM[1]) / 2 - 0.15
    bar_y0 = CM_BAR_Y - CONT_SZ / 2 - 0.03
    s.paint("metal1", xl, bar_y0, region_xc(cm_regions[-1]) + CONT_SZ / 2 + 0.06, bar_y0 + 0.14)
    for k in cm_regions:
        s.paint_c("metal1", region_xc(k), CM_BAR_Y, CONT_SZ + 0.12, CONT_SZ + 0.06)
    if m2_link:     # the bar's left end down to the M2 drain's contact column
        cy1 = MD_Y0 + MD_W - 0.06
        s.paint("metal1", xl, cy1 - 0.30, xl + 0.30, bar_y0 + 0.14)
        s.paint_c("mcon", xl + 0.15, cy1 - 0.15, CONT_SZ, CONT_SZ)
    # vdda: li straight up from the upper-edge contact to the vdda rail
    xv = region_xc(QUAD_REGIONS.index("vdda"))
    ymc = (VDDA_RAIL[0] + VDDA_RAIL[1]) / 2
    s.paint("locali", xv - CONT_SZ / 2, QD_CUT_HI - 0.08, xv + CONT_SZ / 2, ymc + CONT_SZ / 2 + 0.08)
    s.paint_c("mcon", xv, ymc, CONT_SZ, CONT_SZ)

    # ---- swap strip over quad regions r0..r4
    s.paint("ndiff", SX0, SD_Y0, SX1, SD_Y1)
    for i, net in enumerate(SWAP_GATES):
        gx0, gx1 = gate_x(i + 1)
        ypc = SWAP_ROW[net]
        s.paint("poly", gx0, SD_Y0 - ENDCAP, gx1, ypc)
        s.paint("nfetlvt", gx0, SD_Y0, gx1, SD_Y1)
        poly_contact(s, gate_xc(i + 1), ypc)
    for i, net in enumerate(SWAP_REGIONS):
        if net in ("x", "y"):
            diff_contact_x(s, region_xc(i), SD_CUT_LO)
        else:
            diff_contact(s, region_xc(i), SD_CUT_HI, SD_CUT_HI + CONT_SZ)
    # x and y: straight li from the quad contact up to the swap contact
    for net in ("x", "y"):
        xc = region_xc(QUAD_REGIONS.index(net))
        assert SWAP_REGIONS.index(net) == QUAD_REGIONS.index(net)
        s.paint("locali", xc - CONT_SZ / 2, QD_CUT_HI, xc + CONT_SZ / 2, SD_CUT_LO + CONT_SZ)
    # swap gate rows: li from the rightmost contact of the row left to the pad, mcon, via1,
    # metal2 left to the pin's track
    for net in ("nswp", "swp"):
        ypc = SWAP_ROW[net]
        xr = max(gate_xc(i + 1) for i, g in enumerate(SWAP_GATES) if g == net)
        s.paint("locali", SWAP_PAD_X - CONT_SZ / 2, ypc - CONT_SZ / 2,
                xr + CONT_SZ / 2 + 0.08, ypc + CONT_SZ / 2)
        stack_m1_m2(s, SWAP_PAD_X, ypc)
        m2_run(s, SWAP_TRACK_X[net], SWAP_PAD_X, ypc)
    # outputs: mcon on each upper-edge contact, metal1 riser up
    ymcon = SD_CUT_HI + CONT_SZ / 2
    for i, net in enumerate(SWAP_REGIONS):
        if net not in ("outp", "outn"):
            continue
        xc = region_xc(i)
        s.paint_c("mcon", xc, ymcon, CONT_SZ, CONT_SZ)
        ytop = OUTP_BAR_Y if net == "outp" else ROW_AS_Y
        s.paint("metal1", xc - RISER_W / 2, ymcon - CONT_SZ / 2 - 0.06, xc + RISER_W / 2, ytop)
    # outn: riser ends in a metal1 pad with via1 at row AS, metal2 right to its track
    xn = region_xc(SWAP_REGIONS.index("outn"))
    s.paint_c("metal1", xn, ROW_AS_Y, *PAD_M1)
    s.paint_c("via1", xn, ROW_AS_Y, VIA1_SZ, VIA1_SZ)
    m2_run(s, xn, OUTN_TRACK_X, ROW_AS_Y)
    # outp: metal1 bar over the gate rows joining both risers, left to a via1 on its track
    xps = [region_xc(i) for i, net in enumerate(SWAP_REGIONS) if net == "outp"]
    s.paint("metal1", OUTP_TRACK_X - PAD_M1[0] / 2, OUTP_BAR_Y - PAD_M1[1] / 2 + 0.015,
            max(xps) + RISER_W / 2, OUTP_BAR_Y + PAD_M1[1] / 2 - 0.015)
    s.paint_c("metal1", OUTP_TRACK_X, OUTP_BAR_Y, *PAD_M1)
    s.paint_c("via1", OUTP_TRACK_X, OUTP_BAR_Y, VIA1_SZ, VIA1_SZ)
    s.paint_c("metal2", OUTP_TRACK_X, OUTP_BAR_Y, *PAD_M2)



def draw_unitcell(s):
    w = CELL_W
    # ---- vss rail with its p-tap row
    s.paint("psubdiff", 0, VSS_RAIL[0] + 0.07, w, VSS_RAIL[1] - 0.07)
    s.paint("locali", 0, VSS_RAIL[0], w, VSS_RAIL[1])
    s.paint("metal1", 0, VSS_RAIL[0], w, VSS_RAIL[1])
    ymid = (VSS_RAIL[0] + VSS_RAIL[1]) / 2
    s.paint("psubdiffcont", 0.20, ymid - CONT_SZ / 2, w - 0.20, ymid + CONT_SZ / 2)
    s.paint("mcon", 0.20, ymid - CONT_SZ / 2, w - 0.20, ymid + CONT_SZ / 2)
    # ---- vdda rail
    s.paint("metal1", 0, VDDA_RAIL[0], w, VDDA_RAIL[1])

    # ---- M2 / M1 strip: cm | M2 | cs | M1 | vss (M2 MD_W wide, M1 SRC_W wide, both from MD_Y0)
    y0, y1 = MD_Y0, MD_Y0 + MD_W
    y1_src = MD_Y0 + SRC_W
    if JOG_X is None:
        s.paint("ndiff", MD_X_CM[0], y0, MD_X_VSS[1], y1)
    else:
        s.paint("ndiff", MD_X_CM[0], y0, JOG_X, y1)
        s.paint("ndiff", JOG_X, y0, MD_X_VSS[1], y1_src)
    for gx, pcx, top in ((M2_X, VCAS_PC_X, y1), (M1_X, VBN_PC_X, y1_src)):
        # gate with its end caps, and a neck from the lower end cap down to the contact head
        s.paint("poly", gx[0], y0 - ENDCAP, gx[1], top + ENDCAP)
        s.paint("poly", pcx - (CONT_SZ + 0.10) / 2, GPC_Y, pcx + (CONT_SZ + 0.10) / 2, y0 - ENDCAP)
        s.paint("nfetlvt", gx[0], y0, gx[1], top)
    cy0, cy1 = y0 + 0.06, y1 - 0.06
    xc_cm = (MD_X_CM[0] + MD_X_CM[1]) / 2
    xc_vss = (MD_X_VSS[0] + MD_X_VSS[1]) / 2
    diff_contact(s, xc_cm, cy0, cy1)
    diff_contact(s, xc_vss, cy0, y1_src - 0.06)
    # M1 source in li from the vss rail up to the vss band
    s.paint("locali", xc_vss - CONT_SZ / 2, VSS_RAIL[0], xc_vss + CONT_SZ / 2, BAND_Y[1])
    # gate contacts and pins vcas, vbn
    for xc in (VCAS_PC_X, VBN_PC_X):
        poly_contact(s, xc, GPC_Y)
        stack_m1_m2(s, xc, GPC_Y)
    # vss stub between the two gate contacts: li and metal1 up from the rail, metal2 on a via1
    bx0, bx1 = BIAS_STUB_X
    s.paint("locali", bx0, VSS_RAIL[0], bx1, BIAS_STUB_Y1)
    s.paint("metal1", bx0, VSS_RAIL[0], bx1, BIAS_STUB_Y1)
    s.paint("metal2", bx0, VSS_RAIL[0], bx1, BIAS_STUB_Y1)
    s.paint_c("via1", (bx0 + bx1) / 2, BIAS_STUB_Y1 - 0.26, VIA1_SZ, VIA1_SZ)

    # ---- vss band: metal1 (mcon on the M1 source li) and metal2 over it (via1s)
    band_yc = (BAND_Y[0] + BAND_Y[1]) / 2
    s.paint("metal1", BAND_M1_X0, BAND_Y[0], w, BAND_Y[1])
    s.paint("metal2", 0, BAND_Y[0], w, BAND_Y[1])
    s.paint_c("mcon", xc_vss, band_yc, CONT_SZ, CONT_SZ)
    for xv in BAND_VIA1_X:
        s.paint_c("via1", xv, band_yc, VIA1_SZ, VIA1_SZ)

    draw_switch_core(s)

    # ---- ports, in schematic order
    for name, (xc, yc) in pin_pads().items():
        s.port(name, "metal2", xc - PAD_M2[0] / 2, yc - PAD_M2[1] / 2,
               xc + PAD_M2[0] / 2, yc + PAD_M2[1] / 2)
    s.port("vss", "metal1", 0, VSS_RAIL[0], w, VSS_RAIL[1])
    s.port("vdda", "metal1", 0, VDDA_RAIL[0], w, VDDA_RAIL[1])


# ---------------------------------------------------------------- tile
GX0 = RING_W + RING_GAP          # grid origin inside the tile
GY0 = RING_W + RING_GAP
TILE_W = snap(2 * GX0 + 3 * CELL_W)
TILE_H = snap(2 * GY0 + 3 * CELL_H)
# pins leaving the real cell upwards / downwards in metal3
UP_PINS = ["ga1", "gb1", "ga2", "gb2", "gao", "gbo", "nswp", "swp", "outp", "outn"]
DOWN_PINS = ["vbn", "vcas"]


def dummy_tie(s, ox, oy):
    """Metal2 in the tile that shorts the 12 signal pads of the dummy at (ox, oy) to its vss band."""
    p = pin_pads()
    hw, hh = PAD_M2[0] / 2, PAD_M2[1] / 2

    def r(x0, y0, x1, y1):
        s.paint("metal2", ox + x0, oy + y0, ox + x1, oy + y1)

    # vcas and vbn pads up to the band
    for name in ("vcas", "vbn"):
        r(p[name][0] - hw, p[name][1] - hh, p[name][0] + hw, BAND_Y[0])
    # quad gate pads and their runs, down to the band
    xs = [gate_xc(k) for k in range(1, 7)] + list(GATE_TRACK_X.values())
    r(min(xs) - hw, BAND_Y[0], max(xs) + hw, ROW_A_Y + hh)
    # swap gate runs and the outp pad, joined; outn run bridged to them; a spine down to the band
    xl = min(NSWP_TRACK_X, SWP_TRACK_X, OUTP_TRACK_X) - hw
    r(xl, ROW_AS_Y - hh, SWAP_PAD_X + hw, OUTP_BAR_Y + hh)
    r(SWAP_PAD_X + hw - 0.01, ROW_AS_Y - hh, region_xc(SWAP_REGIONS.index("outn")), ROW_AS_Y + hh)
    r(xl, BAND_Y[0], xl + 2 * hw, ROW_AS_Y - hh + 0.01)


def draw_tile(s):
    # ---- 3x3 grid of the same cell; (1, 1) is the real cell
    # instance names follow the schematic: 0 (real cell, X0), D1..D8 (dummies, XD1..XD8)
    ndummy = 0
    for j in range(3):
        for i in range(3):
            x, y = GX0 + i * CELL_W, GY0 + j * CELL_H
            s.cmd(f"box values {fmt(x)}um {fmt(y)}um {fmt(x)}um {fmt(y)}um")
            s.cmd(f"getcell unitcell child 0 0 parent {fmt(x)}um {fmt(y)}um")
            if (i, j) == (1, 1):
                name = "0"
            else:
                ndummy += 1
                name = f"D{ndummy}"
            s.cmd(f"identify {name}")
    # ---- dummies: signal pads to vss
    for j in range(3):
        for i in range(3):
            if (i, j) != (1, 1):
                dummy_tie(s, GX0 + i * CELL_W, GY0 + j * CELL_H)
    gx1 = GX0 + 3 * CELL_W
    # ---- vss rails run into the guard ring on both sides
    for j in range(3):
        y = GY0 + j * CELL_H
        s.paint("metal1", RING_W - 0.01, y + VSS_RAIL[0], TILE_W - RING_W + 0.01, y + VSS_RAIL[1])
    # ---- vdda rails extended right and joined by a metal2 strap (clear of the metal2 vss bands)
    xv = gx1 + 0.40
    for j in range(3):
        y = GY0 + j * CELL_H
        s.paint("metal1", gx1 - 0.01, y + VDDA_RAIL[0], xv + 0.20, y + VDDA_RAIL[1])
        s.paint_c("via1", xv, y + (VDDA_RAIL[0] + VDDA_RAIL[1]) / 2, VIA1_SZ, VIA1_SZ)
    vy0 = GY0 + VDDA_RAIL[0]
    vy1 = GY0 + 2 * CELL_H + VDDA_RAIL[1]
    s.paint("metal2", xv - 0.19, vy0, xv + 0.19, vy1)
    # ---- guard ring: p-tap, licon, li, mcon, metal1 (closed band)
    tw, th = TILE_W, TILE_H
    inset_tap = (RING_W - RING_TAP_W) / 2
    inset_cont = (RING_W - CONT_SZ) / 2
    for layer, inset in (("metal1", 0.0), ("locali", 0.0), ("psubdiff", inset_tap),
                         ("psubdiffcont", inset_cont), ("mcon", inset_cont)):
        band = RING_W - 2 * inset
        s.paint(layer, inset, inset, tw - inset, inset + band)
        s.paint(layer, inset, th - inset - band, tw - inset, th - inset)
        s.paint(layer, inset, inset, inset + band, th - inset)
        s.paint(layer, tw - inset - band, inset, tw - inset, th - inset)
    # ---- real cell pins: via2 on each pad, metal3 to the tile edge
    p = pin_pads()
    ox, oy = GX0 + CELL_W, GY0 + CELL_H
    for name in UP_PINS + DOWN_PINS:
        xc, yc = ox + p[name][0], oy + p[name][1]
        s.paint_c("via2", xc, yc, VIA2_SZ, VIA2_SZ)
        if name in UP_PINS:
            y0, y1 = yc - M3_W / 2, th
            ly0, ly1 = th - 0.40, th
        else:
            y0, y1 = 0.0, yc + M3_W / 2
            ly0, ly1 = 0.0, 0.40
        s.paint("metal3", xc - M3_W / 2, y0, xc + M3_W / 2, y1)
        s.port(name, "metal3", xc - M3_W / 2, ly0, xc + M3_W / 2, ly1)
    # ---- vss shields of the vbn / vcas lines: metal3 from the tile edge up to a cap above the
    # pads; via2 onto the vss stub of the real cell and onto the vss band of the bottom dummy
    band_yc = (BAND_Y[0] + BAND_Y[1]) / 2
    for xs in SHIELD_X:
        s.paint("metal3", ox + xs - M3_W / 2, 0.0, ox + xs + M3_W / 2, oy + SHIELD_CAP_Y[1])
        s.paint_c("via2", ox + xs, oy - CELL_H + band_yc, VIA2_SZ, VIA2_SZ)
    s.paint("metal3", ox + min(SHIELD_X) - M3_W / 2, oy + SHIELD_CAP_Y[0],
            ox + max(SHIELD_X) + M3_W / 2, oy + SHIELD_CAP_Y[1])
    stub_xc = (BIAS_STUB_X[0] + BIAS_STUB_X[1]) / 2
    s.paint_c("via2", ox + stub_xc, oy + GPC_Y, VIA2_SZ, VIA2_SZ)
    s.port("vdda", "metal2", xv - 0.19, vy1 - 0.40, xv + 0.19, vy1)
    # vss: on the bottom row's vss rail between the guard ring and the grid (joins the ring)
    s.port("vss", "metal1", RING_W, GY0 + VSS_RAIL[0], GX0, GY0 + VSS_RAIL[1])


def magic_script(source, outdir, body, mark):
    """The whole Magic script of a layout generator: a header naming `source`, then `body` (a Script) run
    in `outdir` inside a Tcl catch that prints MARK-BEGIN before, MARK-DONE after, or MARK-ERROR: ... on
    a Tcl error, and quits."""
    s = Script()
    s.cmd(f"# Generated by {source}")
    s.cmd("drc off")
    s.cmd("snap internal")
    s.cmd(f"cd {{{os.path.abspath(outdir)}}}")
    s.cmd(f'puts "{mark}-BEGIN"')
    s.cmd("if {[catch {")
    s.lines.extend("    " + line for line in body.lines)
    s.cmd("} err]} {")
    s.cmd(f'    puts "{mark}-ERROR: $err"')
    s.cmd("    quit -noprompt")
    s.cmd("}")
    s.cmd(f'puts "{mark}-DONE"')
    s.cmd("quit -noprompt")
    return "\n".join(s.lines) + "\n"


def layout_main(doc, tcl_name, build, argv=None):
    """A layout generator's command line: `--outdir DIR` gets DIR/<tcl_name>, the text build(DIR)."""
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--outdir", required=True, help="folder for the Magic script and its outputs")
    args = ap.parse_args(argv)
    os.makedirs(args.outdir, exist_ok=True)
    path = os.path.join(args.outdir, tcl_name)
    with open(path, "w") as f:
        f.write(build(args.outdir))
    print(path)
    return 0


def build_script(outdir):
    body = Script()
    body.cmd("foreach f {unitcell.mag unitcell_tile.mag unitcell_tile.gds} {file delete -force $f}")
    body.cmd("load unitcell -silent")
    body.cmd("select top cell; erase *")
    draw_unitcell(body)
    body.cmd("save unitcell")
    body.cmd("load unitcell_tile -silent")
    draw_tile(body)
    body.cmd("save unitcell_tile")
    body.cmd("gds write unitcell_tile.gds")
    body.cmd("foreach f {unitcell.mag unitcell_tile.mag unitcell_tile.gds} "
             "{if {![file exists $f]} {error \"missing output $f\"}}")
    return magic_script("cells/unitcell/layout.py", outdir, body, "UNITCELL-LAYOUT")


def main(argv=None):
    return layout_main(__doc__, "unitcell_layout.tcl", build_script, argv)


if __name__ == "__main__":
    sys.exit(main())
