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
  - M2 (cascode, W2/L0.5) and M1 (source, W2/L4) in one diffusion strip sharing node cs,
    gate contacts below the strip (pins vcas, vbn),
  - switch quad M5A M5B M4A M4B M3A M3B in one strip: cm|gao|vdda|gbo|cm|ga2|y|gb2|cm|ga1|x|gb1|cm,
    gate contacts below the strip on two staggered rows,
  - swap level M8 M9 M7 M6 in one strip above: outp|swp|y|nswp|outn|swp|x|nswp|outp, drawn right
    over the quad so that x and y are straight local-interconnect lines of about 1 um,
  - vdda rail (metal1) at the top edge.
Pins are metal2 pads (vdda and vss: the metal1 rails).

Tile: 9 instances of unitcell on a 3x3 grid (abutting); the centre one is the real cell, wired
to the tile pins by metal3 lines that leave over the top and bottom dummies; the 8 dummies have
their signal pads shorted to vss by metal2 in the tile; vdda rails of the three rows are joined by
a metal2 strap; a closed p-tap guard ring (tap, contacts, li, metal1) surrounds the grid and
joins the vss rails.
"""
import argparse
import os
import sys

GRID = 0.005

# Port order of subckt unitcell (and unitcell_tile) in cells/unitcell/unitcell.spice.
PORTS = ["outp", "outn", "vdda", "vss", "vbn", "vcas", "ga1", "gb1", "ga2", "gb2",
         "gao", "gbo", "swp", "nswp"]

# ---------------------------------------------------------------- unit cell dimensions
CELL_W = 6.6            # cell pitch in x
RAIL_H = 0.48           # metal1 rail height (vss at bottom, vdda at top)
RAIL_IN = 0.10          # rail inset from the cell edge (rails of stacked rows stay apart)

# M1/M2 strip (W = 2): x spans of each part of the diffusion
MD_Y0 = 1.25            # diffusion bottom
MD_W = 2.0              # device width (M1 and M2)
MD_X_CM = (0.55, 0.90)  # M2 drain (cm), contacted
M2_X = (0.90, 1.40)     # M2 gate, L = 0.5
M1_X = (1.70, 5.70)     # M1 gate, L = 4
MD_X_VSS = (5.70, 6.05)  # M1 source (vss), contacted
VCAS_PC_X = 1.15        # gate contact centres below the strip
VBN_PC_X = 2.40
GPC_Y = 0.935           # centre of the vbn / vcas gate contacts

# Switch quad and swap strips (W = 1, L = 0.15)
SW_L = 0.15
SW_W = 1.0
PITCH = 0.45            # gate pitch; contacted regions are PITCH - SW_L = 0.30 wide
QX0 = 2.50              # quad diffusion left edge
QD_Y0 = 4.70            # quad diffusion bottom
SWAP_GAP = 0.50         # diffusion gap between quad and swap strips
# quad regions r0..r6 and gates g1..g6 (left to right)
QUAD_REGIONS = ["cm", "vdda", "cm", "y", "cm", "x", "cm"]
QUAD_GATES = ["gao", "gbo", "ga2", "gb2", "ga1", "gb1"]
# swap strip regions s0..s4 sit over quad regions r2..r6, gates over g3..g6
SWAP_REGIONS = ["outp", "y", "outn", "x", "outp"]
SWAP_GATES = ["swp", "nswp", "swp", "nswp"]

# metal2 pin pads: x centres of the pins that are not over a gate
SWP_PAD_X = 2.175
NSWP_PAD_X = 1.475
OUTN_PAD_X = 5.375
OUTP_PAD_X = 6.075

PAD_M1 = (0.32, 0.32)   # metal1 pad under a via1 (w, h)
PAD_M2 = (0.38, 0.32)   # metal2 pin pad (wide enough in x for a via2 from the tile)

# ---------------------------------------------------------------- tile dimensions
RING_W = 0.60           # guard ring band (li and metal1)
RING_TAP_W = 0.43       # p-tap diffusion inside the band
RING_GAP = 0.80         # space between the grid and the ring band
M3_W = 0.34             # metal3 pin lines of the real cell
VIA2_SZ = 0.28          # Magic via2 area (cut 0.2 plus 0.04 border)
VIA1_SZ = 0.26          # Magic via1 area (cut 0.15 plus 0.055 border)
CONT_SZ = 0.17          # licon / mcon cut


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
SX0 = QX0 + PITCH * 2
# quad gate contacts: row A (g1 g3 g5) next to the diffusion, row B (g2 g4 g6) below it
ROW_A_Y = QD_Y0 - 0.19 - CONT_SZ / 2
ROW_B_Y = ROW_A_Y - 0.63
# swap gate contacts: row A' (swp, g3 g5) and row B' (nswp, g4 g6) above the diffusion
ROW_AS_Y = SD_Y1 + 0.19 + CONT_SZ / 2
ROW_BS_Y = ROW_AS_Y + 0.52
# pins over the swap strip
OUTP_Y = SD_Y0 + 0.805
OUTN_Y = SD_Y0 + 0.195
VDDA_Y0 = ROW_BS_Y + 0.40       # vdda rail bottom
CELL_H = snap(VDDA_Y0 + RAIL_H + RAIL_IN)
VSS_RAIL = (RAIL_IN, RAIL_IN + RAIL_H)
VDDA_RAIL = (VDDA_Y0, VDDA_Y0 + RAIL_H)


def pin_pads():
    """Metal2 pin pad centres of the unit cell: name -> (x, y)."""
    pads = {"vcas": (VCAS_PC_X, GPC_Y), "vbn": (VBN_PC_X, GPC_Y),
            "swp": (SWP_PAD_X, ROW_AS_Y), "nswp": (NSWP_PAD_X, ROW_BS_Y),
            "outp": (OUTP_PAD_X, OUTP_Y), "outn": (OUTN_PAD_X, OUTN_Y)}
    for k, name in enumerate(QUAD_GATES, start=1):
        pads[name] = (gate_xc(k), ROW_A_Y if k % 2 else ROW_B_Y)
    return pads


def stack_m1_m2(s, xc, yc):
    """mcon on li, metal1 pad, via1 and metal2 pad centred on (xc, yc)."""
    s.paint_c("mcon", xc, yc, CONT_SZ, CONT_SZ)
    s.paint_c("metal1", xc, yc, *PAD_M1)
    s.paint_c("via1", xc, yc, VIA1_SZ, VIA1_SZ)
    s.paint_c("metal2", xc, yc, *PAD_M2)


def poly_contact(s, xc, yc):
    """Poly contact with its poly head (0.05 / 0.08 enclosure) and li pad (0.08 in x)."""
    s.paint_c("poly", xc, yc, CONT_SZ + 0.10, CONT_SZ + 0.16)
    s.paint_c("polycont", xc, yc, CONT_SZ, CONT_SZ)
    s.paint_c("locali", xc, yc, CONT_SZ + 0.16, CONT_SZ)


def diff_contact(s, xc, y0, y1):
    """Column of diffusion contacts from y0 to y1; li covers it and 0.08 beyond both ends."""
    s.paint("ndiffc", xc - CONT_SZ / 2, y0, xc + CONT_SZ / 2, y1)
    s.paint("locali", xc - CONT_SZ / 2, y0 - 0.08, xc + CONT_SZ / 2, y1 + 0.08)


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

    # ---- M2 / M1 strip: cm | M2 | cs | M1 | vss
    y0, y1 = MD_Y0, MD_Y0 + MD_W
    s.paint("ndiff", MD_X_CM[0], y0, MD_X_VSS[1], y1)
    for gx in (M2_X, M1_X):
        s.paint("poly", gx[0], GPC_Y - 0.165, gx[1], y1 + 0.13)
        s.paint("nfetlvt", gx[0], y0, gx[1], y1)
    cy0, cy1 = y0 + 0.06, y1 - 0.06
    xc_cm = (MD_X_CM[0] + MD_X_CM[1]) / 2
    xc_vss = (MD_X_VSS[0] + MD_X_VSS[1]) / 2
    for xc in (xc_cm, xc_vss):
        diff_contact(s, xc, cy0, cy1)
    # M1 source to the vss rail in li
    s.paint("locali", xc_vss - CONT_SZ / 2, VSS_RAIL[0], xc_vss + CONT_SZ / 2, cy1)
    # gate contacts and pins vcas, vbn
    for xc in (VCAS_PC_X, VBN_PC_X):
        poly_contact(s, xc, GPC_Y)
        stack_m1_m2(s, xc, GPC_Y)

    # ---- switch quad
    s.paint("ndiff", QX0, QD_Y0, QX1, QD_Y1)
    for k in range(1, 7):
        gx0, gx1 = gate_x(k)
        ypc = ROW_A_Y if k % 2 else ROW_B_Y
        s.paint("poly", gx0, ypc, gx1, QD_Y1 + 0.13)
        s.paint("nfetlvt", gx0, QD_Y0, gx1, QD_Y1)
        poly_contact(s, gate_xc(k), ypc)
        stack_m1_m2(s, gate_xc(k), ypc)
    for k in range(7):
        xc = region_xc(k)
        diff_contact(s, xc, QD_Y0 + 0.06, QD_Y1 - 0.06)
    # cm: mcon on r0 r2 r4 r6, metal1 bar over the quad, down to the M2 drain
    ybar = QD_Y0 + SW_W / 2
    for k in (0, 2, 4, 6):
        s.paint_c("mcon", region_xc(k), ybar, CONT_SZ, CONT_SZ)
    xl = xc_cm - 0.15
    s.paint("metal1", xl, ybar - 0.15, region_xc(6) + CONT_SZ / 2 + 0.06, ybar + 0.15)
    s.paint("metal1", xl, cy1 - 0.30, xl + 0.30, ybar + 0.15)
    s.paint_c("mcon", xc_cm, cy1 - 0.15, CONT_SZ, CONT_SZ)
    # vdda: r1 in li straight up to the vdda rail
    xv = region_xc(1)
    ymc = (VDDA_RAIL[0] + VDDA_RAIL[1]) / 2
    s.paint("locali", xv - CONT_SZ / 2, QD_Y0 + 0.06, xv + CONT_SZ / 2, ymc + CONT_SZ / 2 + 0.08)
    s.paint_c("mcon", xv, ymc, CONT_SZ, CONT_SZ)

    # ---- swap strip over quad regions r2..r6
    s.paint("ndiff", SX0, SD_Y0, QX1, SD_Y1)
    for i, k in enumerate(range(3, 7)):
        gx0, gx1 = gate_x(k)
        ypc = ROW_AS_Y if i % 2 == 0 else ROW_BS_Y
        s.paint("poly", gx0, SD_Y0 - 0.13, gx1, ypc)
        s.paint("nfetlvt", gx0, SD_Y0, gx1, SD_Y1)
        poly_contact(s, gate_xc(k), ypc)
    for i in range(5):
        xc = region_xc(i + 2)
        diff_contact(s, xc, SD_Y0 + 0.06, SD_Y1 - 0.06)
    # x and y: straight li from the quad contacts to the swap contacts
    for k in (3, 5):
        xc = region_xc(k)
        s.paint("locali", xc - CONT_SZ / 2, QD_Y0 + 0.06, xc + CONT_SZ / 2, SD_Y1 - 0.06)
    # swp gates (g3, g5) and nswp gates (g4, g6) joined in li
    for (ka, kb, ypc) in ((3, 5, ROW_AS_Y), (4, 6, ROW_BS_Y)):
        s.paint("locali", gate_xc(ka) - CONT_SZ / 2 - 0.08, ypc - CONT_SZ / 2,
                gate_xc(kb) + CONT_SZ / 2 + 0.08, ypc + CONT_SZ / 2)
    # swp: mcon on g3's contact, metal1 to the pad
    s.paint_c("mcon", gate_xc(3), ROW_AS_Y, CONT_SZ, CONT_SZ)
    s.paint("metal1", SWP_PAD_X - PAD_M1[0] / 2, ROW_AS_Y - PAD_M1[1] / 2,
            gate_xc(3) + PAD_M1[0] / 2, ROW_AS_Y + PAD_M1[1] / 2)
    s.paint_c("via1", SWP_PAD_X, ROW_AS_Y, VIA1_SZ, VIA1_SZ)
    s.paint_c("metal2", SWP_PAD_X, ROW_AS_Y, *PAD_M2)
    # nswp: mcon on g4's contact, metal1 to the pad
    s.paint_c("mcon", gate_xc(4), ROW_BS_Y, CONT_SZ, CONT_SZ)
    s.paint("metal1", NSWP_PAD_X - PAD_M1[0] / 2, ROW_BS_Y - PAD_M1[1] / 2,
            gate_xc(4) + PAD_M1[0] / 2, ROW_BS_Y + PAD_M1[1] / 2)
    s.paint_c("via1", NSWP_PAD_X, ROW_BS_Y, VIA1_SZ, VIA1_SZ)
    s.paint_c("metal2", NSWP_PAD_X, ROW_BS_Y, *PAD_M2)
    # outp: mcon on s0 and s4 (upper part), metal1 bar to the pad
    for k in (2, 6):
        s.paint_c("mcon", region_xc(k), OUTP_Y, CONT_SZ, CONT_SZ)
    s.paint("metal1", region_xc(2) - CONT_SZ / 2 - 0.06, OUTP_Y - 0.15,
            OUTP_PAD_X + PAD_M1[0] / 2, OUTP_Y + 0.15)
    s.paint_c("metal1", OUTP_PAD_X, OUTP_Y, *PAD_M1)
    s.paint_c("via1", OUTP_PAD_X, OUTP_Y, VIA1_SZ, VIA1_SZ)
    s.paint_c("metal2", OUTP_PAD_X, OUTP_Y, *PAD_M2)
    # outn: mcon on s2 (lower part), metal1 bar to the pad
    s.paint_c("mcon", region_xc(4), OUTN_Y, CONT_SZ, CONT_SZ)
    s.paint("metal1", region_xc(4) - PAD_M1[0] / 2, OUTN_Y - PAD_M1[1] / 2,
            OUTN_PAD_X + PAD_M1[0] / 2, OUTN_Y + PAD_M1[1] / 2)
    s.paint_c("via1", OUTN_PAD_X, OUTN_Y, VIA1_SZ, VIA1_SZ)
    s.paint_c("metal2", OUTN_PAD_X, OUTN_Y, *PAD_M2)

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
UP_PINS = ["gao", "ga2", "ga1", "swp", "nswp", "outp", "outn"]
DOWN_PINS = ["gbo", "gb2", "gb1", "vbn", "vcas"]


def dummy_tie(s, ox, oy):
    """Metal2 in the tile that shorts the 12 signal pads of the dummy at (ox, oy) to its vss rail."""
    p = pin_pads()
    hw, hh = PAD_M2[0] / 2, PAD_M2[1] / 2

    def r(x0, y0, x1, y1):
        s.paint("metal2", ox + x0, oy + y0, ox + x1, oy + y1)

    ya, yb = ROW_A_Y, ROW_B_Y
    xs = 3.20                                      # spine from the rail up to the gate rows
    r(p["vcas"][0] - hw, GPC_Y - hh, xs + 0.40, GPC_Y + hh)
    r(xs, VSS_RAIL[0] + 0.05, xs + 0.40, yb)
    r(gate_xc(1) - hw, yb - hh, gate_xc(6) + hw, ya + hh)
    s.paint_c("via1", ox + xs + 0.20, oy + (VSS_RAIL[0] + VSS_RAIL[1]) / 2, VIA1_SZ, VIA1_SZ)
    # left spine from the gate rows up to nswp, with branches to swp, outn, outp
    xn = p["nswp"][0]
    r(xn - hw, ya - hh, gate_xc(1) - hw + 0.01, ya + hh)
    r(xn - hw, ya - hh, xn + hw, p["nswp"][1] + hh)
    r(xn - hw, p["swp"][1] - hh, p["swp"][0] + hw, p["swp"][1] + hh)
    r(xn - hw, OUTN_Y - hh, OUTP_PAD_X + hw, OUTN_Y + hh)
    r(OUTP_PAD_X - hw, OUTN_Y - hh, OUTP_PAD_X + hw, OUTP_Y + hh)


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
    # ---- vdda rails extended right and joined by a metal2 strap
    xv = gx1 + 0.30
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
            y0, y1 = yc - 0.165, th
            ly0, ly1 = th - 0.40, th
        else:
            y0, y1 = 0.0, yc + 0.165
            ly0, ly1 = 0.0, 0.40
        s.paint("metal3", xc - M3_W / 2, y0, xc + M3_W / 2, y1)
        s.port(name, "metal3", xc - M3_W / 2, ly0, xc + M3_W / 2, ly1)
    s.port("vdda", "metal2", xv - 0.19, vy1 - 0.40, xv + 0.19, vy1)
    # vss: on the bottom row's vss rail between the guard ring and the grid (joins the ring)
    s.port("vss", "metal1", RING_W, GY0 + VSS_RAIL[0], GX0, GY0 + VSS_RAIL[1])


def build_script(outdir):
    s = Script()
    out = os.path.abspath(outdir)
    s.cmd("# Generated by cells/unitcell/layout.py")
    s.cmd("drc off")
    s.cmd("snap internal")
    s.cmd(f"cd {{{out}}}")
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
    s.cmd('puts "UNITCELL-LAYOUT-BEGIN"')
    s.cmd("if {[catch {")
    s.lines.extend("    " + line for line in body.lines)
    s.cmd("} err]} {")
    s.cmd('    puts "UNITCELL-LAYOUT-ERROR: $err"')
    s.cmd("    quit -noprompt")
    s.cmd("}")
    s.cmd('puts "UNITCELL-LAYOUT-DONE"')
    s.cmd("quit -noprompt")
    return "\n".join(s.lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--outdir", required=True, help="folder for the Magic script and its outputs")
    args = ap.parse_args(argv)
    os.makedirs(args.outdir, exist_ok=True)
    path = os.path.join(args.outdir, "unitcell_layout.tcl")
    with open(path, "w") as f:
        f.write(build_script(args.outdir))
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
