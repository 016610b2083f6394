#!/usr/bin/env python3
"""Writes the Magic script that draws the inscram array: its unit sources, dummies and switch cells, the
common-centroid placement with its dummy ring, the bias, the loads, the routing and the guard ring.

Usage: python3 cells/array/layout.py --outdir DIR
Writes DIR/array_layout.tcl. Magic run on it (signoff/build_layout.sh) writes DIR/inscram_usrc.mag,
DIR/inscram_udummy.mag, DIR/inscram_sw.mag, DIR/inscram_array.mag and DIR/inscram_array.gds, and prints
ARRAY-LAYOUT-BEGIN before drawing and ARRAY-LAYOUT-DONE at the end (ARRAY-LAYOUT-ERROR: ... on a Tcl
error). Coordinates in microns on the 0.005 um grid; devices are painted as Magic layers.

Floor plan (docs/array.md, "Floor plan"), bottom to top:
  - the gate pins of the 18 elements, metal3, on the block's lower edge (where the drivers will sit);
  - the switch row: 18 switch cells `inscram_sw` (each element's quad and swap devices, the unit cell's
    drawing), the model's order from the left; along its top the vdda rail (metal1), the outn line
    (metal2) and the outp line (metal3);
  - the channel: one metal3 line an element (and one for the bias replica's drains, vbn); each line
    takes its element's column tracks from above (via2) and drops in metal4 to its switch cell's cm;
  - the current-source array: 11 x 11 positions of one pitch, the 9 x 9 core of unit sources
    `inscram_usrc` placed by cells/array/floorplan.py (common centroid) inside a ring of dummies
    `inscram_udummy` (the core's spare positions are dummies too). Each core row has its vcas and vbn
    lines (metal1) from the two spines at the left; each live unit's drain rises to metal3 and jogs to
    its element's track in its column (metal2, one a group and column), which runs down to the channel;
  - left of the array and channel: the vcas (= iref) and vbn spines (metal2) and the bias resistor RB;
    right of the array: the two loads (res_high_po_1p41, horizontal), their output ends dropping in
    metal2 to the outp and outn lines, their vdda ends to the vdda rail by a metal1 strap;
  - a p-tap guard ring (tap, contacts, li, metal1) around it all, joined to every vss rail.
"""
import sys
from pathlib import Path

_ROOT = Path(__file__).resolve().parent.parent.parent
if str(_ROOT) not in sys.path:
    sys.path.insert(0, str(_ROOT))
from cells.array import floorplan as FP  # noqa: E402
from cells.array.design import (ARRAY_PORTS, BIAS_R_W, DUMMY_NAME, DUMMY_PORTS, ELEMENTS, LOAD_W, NAME,  # noqa: E402
                                SW_NAME, SW_PORTS, USRC_NAME, USRC_PORTS, bias_length, load_length)
from cells.unitcell import layout as UL  # noqa: E402
from inscram.model.dac import GATES  # noqa: E402

snap, fmt, CONT = UL.snap, UL.fmt, UL.CONT_SZ


class Cell(UL.Script):
    """Magic commands of one cell, with the cell's own port order."""

    def __init__(self, ports):
        super().__init__()
        self.ports = list(ports)

    def port(self, name, layer, x0, y0, x1, y1):
        self.cmd(f"box values {fmt(x0)}um {fmt(y0)}um {fmt(x1)}um {fmt(y1)}um")
        self.cmd(f"label {name} center {layer}")
        self.cmd(f"port make {self.ports.index(name) + 1}")


class Shifted:
    """Paints into a Cell with every coordinate moved by (dx, dy)."""

    def __init__(self, cell, dx, dy):
        self.c, self.dx, self.dy = cell, dx, dy

    def paint(self, layer, x0, y0, x1, y1):
        self.c.paint(layer, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def paint_c(self, layer, xc, yc, w, h):
        self.paint(layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)


# ================================================================ unit source and dummy
UX, UY = 5.90, 5.30                  # pitch of the current-source array
RAIL = (0.10, 0.58)                  # vss rail (metal1) with its p-tap row
VCAS_LINE = (0.76, 1.06)             # row lines (metal1), drawn by the array across each core row
VBN_LINE = (1.24, 1.54)
VCAS_C = (UL.VCAS_PC_X, 0.91)        # gate contacts (x under M2 and M1, y on their lines)
VBN_C = (UL.VBN_PC_X, 1.39)
SY0 = 1.80                           # strip bottom (M1 and M2 diffusion)
M2W, M1W = UL.MD_W, UL.SRC_W
XCM = sum(UL.MD_X_CM) / 2            # drain contact column
XVSS = sum(UL.MD_X_VSS) / 2          # source contact column
YD = SY0 + M2W / 2                   # drain pad (port cm) centre
TRACK0, TRACK_PITCH, TRACK_W = 1.45, 0.60, 0.32   # metal2 column tracks inside a column's pitch
TRACK_SLOTS = 6
M3_W = 0.34


def tap_rail(s, w):
    """The vss rail (metal1 over li) on its p-tap row, with three tap contacts (licon and mcon): a cell's
    tap row needs no more for its substrate tie, and a full row of contacts would put some 20 resistors
    a cell into the extracted vss network (the static re-simulation's cost)."""
    ym = sum(RAIL) / 2
    s.paint("psubdiff", 0, RAIL[0] + 0.07, w, RAIL[1] - 0.07)
    s.paint("locali", 0, RAIL[0], w, RAIL[1])
    s.paint("metal1", 0, RAIL[0], w, RAIL[1])
    for xc in (0.50, w / 2, w - 0.50):
        s.paint_c("psubdiffcont", xc, ym, CONT, CONT)
        s.paint_c("mcon", xc, ym, CONT, CONT)


def draw_unit(s, live):
    """The unit source (live) or the dummy: M2 (cascode) and M1 (source) in one stepped strip; gate
    contacts below it on the row lines; the p-tap rail at the bottom."""
    w = UX
    tap_rail(s, w)
    y0, y1, y1s = SY0, SY0 + M2W, SY0 + M1W
    if UL.JOG_X is None:
        s.paint("ndiff", UL.MD_X_CM[0], y0, UL.MD_X_VSS[1], y1)
    else:
        s.paint("ndiff", UL.MD_X_CM[0], y0, UL.JOG_X, y1)
        s.paint("ndiff", UL.JOG_X, y0, UL.MD_X_VSS[1], y1s)
    for gx, (pcx, pcy), top in ((UL.M2_X, VCAS_C, y1), (UL.M1_X, VBN_C, y1s)):
        s.paint("poly", gx[0], y0 - UL.ENDCAP, gx[1], top + UL.ENDCAP)
        s.paint("poly", pcx - (CONT + 0.10) / 2, pcy, pcx + (CONT + 0.10) / 2, y0 - UL.ENDCAP)
        s.paint("nfetlvt", gx[0], y0, gx[1], top)
        UL.poly_contact(s, pcx, pcy)
    UL.diff_contact(s, XCM, y0 + 0.06, y1 - 0.06)
    UL.diff_contact(s, XVSS, y0 + 0.06, y1s - 0.06)
    s.paint("locali", XVSS - CONT / 2, RAIL[0], XVSS + CONT / 2, y0 + 0.06)      # source to the rail
    if live:
        for (xc, yc) in (VCAS_C, VBN_C):               # gates onto the row lines
            s.paint_c("mcon", xc, yc, CONT, CONT)
            s.paint_c("metal1", xc, yc, 0.29, 0.29)
        UL.stack_m1_m2(s, XCM, YD)                      # drain up to its metal2 pad
        s.port("cm", "metal2", XCM - UL.PAD_M2[0] / 2, YD - UL.PAD_M2[1] / 2,
               XCM + UL.PAD_M2[0] / 2, YD + UL.PAD_M2[1] / 2)
        s.port("vbn", "metal1", VBN_C[0] - 0.145, VBN_C[1] - 0.145, VBN_C[0] + 0.145, VBN_C[1] + 0.145)
        s.port("vcas", "metal1", VCAS_C[0] - 0.145, VCAS_C[1] - 0.145, VCAS_C[0] + 0.145, VCAS_C[1] + 0.145)
    else:
        # gates and drain tied to the rail in li (no metal1 in the row lines' band)
        for (xc, yc) in (VCAS_C, VBN_C):
            s.paint("locali", xc - CONT / 2, RAIL[1] - 0.01, xc + CONT / 2, yc)
        s.paint("locali", XCM - CONT / 2, RAIL[1] - 0.01, XCM + CONT / 2, y0 + 0.06)
    s.port("vss", "metal1", 0, RAIL[0], w, RAIL[1])


# ================================================================ switch cell
SWX = UL.CELL_W                      # 6.6: the unit cell's pitch
SW_ROWB = 1.00                       # quad gate contact row B, above the vss rail
SW_DY = SW_ROWB - UL.ROW_B_Y         # the unit cell's switch drawing moved down by this
SW_VDDA = (UL.VDDA_RAIL[0] + SW_DY, UL.VDDA_RAIL[1] + SW_DY)
SW_OUTN = (sum(SW_VDDA) / 2 - 0.20, sum(SW_VDDA) / 2 + 0.20)   # metal2, over the vdda rail
SW_OUTP = (SW_VDDA[1] + 0.25, SW_VDDA[1] + 0.65)               # metal3, above it
SW_H = snap(SW_OUTP[1] + 0.35)
SW_CM = (6.00, UL.CM_BAR_Y + SW_DY)  # the cm landing (metal1 to metal4) right of the quad
SW_OUTP_X = UL.OUTP_TRACK_X
SW_OUTN_X = UL.OUTN_TRACK_X


def switch_pads():
    """Metal2 pad centre of each gate pin in the switch cell."""
    p = UL.pin_pads()
    return {g: (p[g][0], p[g][1] + SW_DY) for g in GATES}


def draw_switch(s):
    w = SWX
    tap_rail(s, w)
    s.paint("metal1", 0, SW_VDDA[0], w, SW_VDDA[1])
    UL.draw_switch_core(Shifted(s, 0, SW_DY), m2_link=False)
    # cm: the bar along the quad's lower edge runs on right to the landing: via1, via2, via3
    bar_y0 = SW_CM[1] - CONT / 2 - 0.03
    x_end = UL.region_xc(len(UL.QUAD_REGIONS) - 1) + CONT / 2 + 0.06
    s.paint("metal1", x_end - 0.02, bar_y0, SW_CM[0], bar_y0 + 0.14)
    s.paint_c("metal1", *SW_CM, 0.32, 0.32)
    s.paint_c("via1", *SW_CM, UL.VIA1_SZ, UL.VIA1_SZ)
    s.paint_c("metal2", *SW_CM, 0.40, 0.40)
    s.paint_c("via2", *SW_CM, UL.VIA2_SZ, UL.VIA2_SZ)
    s.paint_c("metal3", *SW_CM, 0.50, 0.50)
    s.paint_c("via3", *SW_CM, 0.32, 0.32)
    s.paint_c("metal4", *SW_CM, 0.50, 0.50)
    # outputs: outn up in metal2 from its pad to the outn line; outp up in metal3 to the outp line
    s.paint("metal2", 0, SW_OUTN[0], w, SW_OUTN[1])
    p = UL.pin_pads()
    yn = p["outn"][1] + SW_DY
    s.paint("metal2", SW_OUTN_X - UL.PAD_M2[0] / 2, yn, SW_OUTN_X + UL.PAD_M2[0] / 2, SW_OUTN[1])
    yp = p["outp"][1] + SW_DY
    s.paint_c("via2", SW_OUTP_X, yp, UL.VIA2_SZ, UL.VIA2_SZ)
    s.paint("metal3", SW_OUTP_X - M3_W / 2, yp - M3_W / 2, SW_OUTP_X + M3_W / 2, SW_OUTP[1])
    s.paint("metal3", 0, SW_OUTP[0], w, SW_OUTP[1])
    # gates: via2 on each pad, metal3 down to the cell's lower edge
    for g, (xc, yc) in switch_pads().items():
        s.paint_c("via2", xc, yc, UL.VIA2_SZ, UL.VIA2_SZ)
        s.paint("metal3", xc - M3_W / 2, 0, xc + M3_W / 2, yc + M3_W / 2)
    # ports, in the schematic's order
    s.port("outp", "metal3", 0, SW_OUTP[0], w, SW_OUTP[1])
    s.port("outn", "metal2", 0, SW_OUTN[0], w, SW_OUTN[1])
    s.port("vdda", "metal1", 0, SW_VDDA[0], w, SW_VDDA[1])
    s.port("vss", "metal1", 0, RAIL[0], w, RAIL[1])
    s.port("cm", "metal4", SW_CM[0] - 0.25, SW_CM[1] - 0.25, SW_CM[0] + 0.25, SW_CM[1] + 0.25)
    for g, (xc, yc) in switch_pads().items():
        s.port(g, "metal3", xc - M3_W / 2, 0, xc + M3_W / 2, 0.40)


# ================================================================ the array
RING_W, RING_TAP_W, RING_GAP = UL.RING_W, UL.RING_TAP_W, UL.RING_GAP
RING_CONTACT_PITCH = 2.0             # guard ring contacts, along each side
XC0 = RING_W + RING_GAP              # inner edge of the content
X_RB = XC0 + 0.60                    # bias resistor (vertical), centre x
X_VCAS = X_RB + 1.20                 # spines (metal2)
X_VBN = X_VCAS + 0.80
SPINE_W = 0.40
AX0 = X_VBN + 1.00                   # the array's left edge (dummy column -5)
NPOS = 2 * FP.RING + 1               # 11 positions a side
AX1 = AX0 + NPOS * UX
SX0 = AX0                            # switch row's left edge
SY0W = XC0                           # switch row's lower edge
LINE_PITCH, LINE_W = 0.80, 0.40      # channel lines (metal3)
DROP_W = 0.40                        # metal4 drops
LINES = list(FP.GROUPS)              # channel lines top to bottom: the elements, then the bias (vbn)
CH_Y0 = SY0W + SW_H + 0.80
CH_Y1 = CH_Y0 + len(LINES) * LINE_PITCH + 0.40
AY0 = CH_Y1 + 0.60
AY1 = AY0 + NPOS * UY
# bias resistor RB: res_xhigh_po_0p35 along y in the channel's band, left of the spines
RES_HEAD = 2.16                      # the kit's contact head of a poly resistor
RES_L_EXTRA = 0.16                   # Magic extracts l = drawn body length + 0.16
RB_Y0 = CH_Y0 + 1.00
# loads: res_high_po_1p41 along x, right of the array, in its lower half
LOAD_X0 = AX1 + 2.00
LOAD_Y = {"rlp": AY0 + 3.00, "rln": AY0 + 6.00}
LOAD_DX = {"rlp": 0.0, "rln": 2.00}  # rln's heads stand 2 um to the right of rlp's


def col_x(i):
    return AX0 + (i + FP.RING) * UX


def row_y(j):
    return AY0 + (j + FP.RING) * UY


def line_y(group):
    return CH_Y1 - 0.40 - LINES.index(group) * LINE_PITCH - LINE_W / 2


def drop_x(element):
    return SX0 + ELEMENTS.index(element) * SWX + SW_CM[0]


def column_tracks(place):
    """{(column i, group): track x} for every group with a live unit in column i; slots by first row."""
    out = {}
    for i in range(-FP.HALF, FP.HALF + 1):
        groups = []
        for j in range(-FP.HALF, FP.HALF + 1):
            g = place[(i, j)]
            if g != FP.DUMMY and g not in groups:
                groups.append(g)
        if len(groups) > TRACK_SLOTS:
            raise SystemExit(f"column {i} needs {len(groups)} tracks, the pitch holds {TRACK_SLOTS}")
        for k, g in enumerate(groups):
            out[(i, g)] = col_x(i) + TRACK0 + k * TRACK_PITCH
    return out


def resistor(s, layer, x0, y0, w, body, along_x):
    """A poly resistor (layer ppolyres or xpolyres) of width w and body length `body` from (x0, y0),
    with the kit's contact heads, mcon and metal1 on each; returns the two head centres."""
    mc_w, m1_w, m1_l, mc_l = w - 0.16, w - 0.10, RES_HEAD - 0.055, RES_HEAD - 0.17
    heads = []
    for k, (a0, a1) in enumerate(((0.0, RES_HEAD), (RES_HEAD + body, 2 * RES_HEAD + body))):
        ac = (a0 + a1) / 2
        if along_x:
            s.paint("xpolycontact", x0 + a0, y0, x0 + a1, y0 + w)
            s.paint_c("mcon", x0 + ac, y0 + w / 2, mc_l, mc_w)
            s.paint_c("metal1", x0 + ac, y0 + w / 2, m1_l, m1_w)
            heads.append((x0 + ac, y0 + w / 2))
        else:
            s.paint("xpolycontact", x0, y0 + a0, x0 + w, y0 + a1)
            s.paint_c("mcon", x0 + w / 2, y0 + ac, mc_w, mc_l)
            s.paint_c("metal1", x0 + w / 2, y0 + ac, m1_w, m1_l)
            heads.append((x0 + w / 2, y0 + ac))
    if along_x:
        s.paint(layer, x0 + RES_HEAD, y0, x0 + RES_HEAD + body, y0 + w)
    else:
        s.paint(layer, x0, y0 + RES_HEAD, x0 + w, y0 + RES_HEAD + body)
    return heads


def place_cell(s, cell, name, x, y):
    s.cmd(f"box values {fmt(x)}um {fmt(y)}um {fmt(x)}um {fmt(y)}um")
    s.cmd(f"getcell {cell} child 0 0 parent {fmt(x)}um {fmt(y)}um")
    s.cmd(f"identify {name}")


def via_stack(s, layers, xc, yc):
    for layer, size in layers:
        s.paint_c(layer, xc, yc, size, size)


def draw_array(s, place):
    # ---- instances: units and dummies on the grid, named as the schematic's instances
    count = {g: 0 for g in FP.GROUPS}
    ndummy = 0
    for j in range(-FP.RING, FP.RING + 1):
        for i in range(-FP.RING, FP.RING + 1):
            g = place[(i, j)]
            if g == FP.DUMMY:
                ndummy += 1
                place_cell(s, DUMMY_NAME, f"d{ndummy}", col_x(i), row_y(j))
            else:
                count[g] += 1
                place_cell(s, USRC_NAME, f"{g}_{count[g]}", col_x(i), row_y(j))
    for k, e in enumerate(ELEMENTS):
        place_cell(s, SW_NAME, f"sw_{e}", SX0 + k * SWX, SY0W)

    # ---- row lines and spines
    x_end = col_x(FP.RING)                          # the right dummy column's left edge
    top = row_y(FP.HALF)
    for j in range(-FP.HALF, FP.HALF + 1):
        y = row_y(j)
        s.paint("metal1", X_VCAS - SPINE_W / 2, y + VCAS_LINE[0], x_end, y + VCAS_LINE[1])
        s.paint("metal1", X_VBN - SPINE_W / 2, y + VBN_LINE[0], x_end, y + VBN_LINE[1])
        s.paint_c("via1", X_VCAS, y + sum(VCAS_LINE) / 2, UL.VIA1_SZ, UL.VIA1_SZ)
        s.paint_c("via1", X_VBN, y + sum(VBN_LINE) / 2, UL.VIA1_SZ, UL.VIA1_SZ)
    s.paint("metal2", X_VCAS - SPINE_W / 2, 0.0, X_VCAS + SPINE_W / 2, top + VCAS_LINE[1])
    # ---- the bias resistor: iref (top head) to vbn (bottom head)
    rb_body = snap(bias_length() - RES_L_EXTRA)
    (xb, yb_lo), (_, yb_hi) = resistor(s, "xpolyres", X_RB - BIAS_R_W / 2, RB_Y0, BIAS_R_W, rb_body, False)
    s.paint("metal2", X_VBN - SPINE_W / 2, min(yb_lo, line_y(FP.BIAS)) - 0.20, X_VBN + SPINE_W / 2,
            top + VBN_LINE[1])
    for (yc, xs) in ((yb_hi, X_VCAS), (yb_lo, X_VBN)):
        s.paint("metal1", xb - 0.13, yc - 0.20, xs + 0.20, yc + 0.20)
        s.paint_c("via1", xs, yc, UL.VIA1_SZ, UL.VIA1_SZ)

    # ---- drains: via2 on each live unit's pad, a metal3 jog to its group's track in its column
    tracks = column_tracks(place)
    reach = {}                                      # (i, g) -> highest jog y
    for (i, j), g in place.items():
        if g == FP.DUMMY:
            continue
        xp, yp = col_x(i) + XCM, row_y(j) + YD
        xt = tracks[(i, g)]
        s.paint_c("via2", xp, yp, UL.VIA2_SZ, UL.VIA2_SZ)
        s.paint("metal3", xp - M3_W / 2, yp - M3_W / 2, xt + M3_W / 2, yp + M3_W / 2)
        s.paint_c("via2", xt, yp, UL.VIA2_SZ, UL.VIA2_SZ)
        reach[(i, g)] = max(reach.get((i, g), yp), yp)
    # ---- tracks down to the channel, via2 onto the group's line. Matched lengths: every track runs up to
    # the top core row's jog height and every channel line spans the channel's whole width, so that each
    # element's drain wire differs from another's only by its count of tracks and where its vias sit
    # (its capacitance, which sets how its drain settles; docs/array.md, "Extracted wires")
    top_jog = row_y(FP.HALF) + YD
    span = []
    for (i, g), xt in tracks.items():
        yl = line_y(g)
        s.paint("metal2", xt - TRACK_W / 2, yl - 0.20, xt + TRACK_W / 2, max(reach[(i, g)], top_jog) + 0.20)
        s.paint_c("via2", xt, yl, UL.VIA2_SZ, UL.VIA2_SZ)
        span.append(xt)
    span += [drop_x(g) for g in LINES if g != FP.BIAS] + [X_VBN]
    # ---- channel lines; element lines drop in metal4 to their switch cell's cm landing
    sw_cm_y = SY0W + SW_CM[1]
    for g in LINES:
        yl = line_y(g)
        s.paint("metal3", min(span) - 0.25, yl - LINE_W / 2, max(span) + 0.25, yl + LINE_W / 2)
        if g == FP.BIAS:
            s.paint_c("via2", X_VBN, yl, UL.VIA2_SZ, UL.VIA2_SZ)
            continue
        xd = drop_x(g)
        s.paint_c("via3", xd, yl, 0.32, 0.32)
        s.paint("metal4", xd - DROP_W / 2, sw_cm_y, xd + DROP_W / 2, yl + 0.20)

    # ---- loads: output heads (left) down in metal2 to the switch row's lines, vdda heads (right) to
    # a metal1 strap down to the vdda rail
    body = snap(load_length() - RES_L_EXTRA)
    heads = {}
    for name in ("rlp", "rln"):
        heads[name] = resistor(s, "ppolyres", LOAD_X0 + LOAD_DX[name], LOAD_Y[name] - LOAD_W / 2,
                               LOAD_W, body, True)
    y_outp = SY0W + sum(SW_OUTP) / 2
    y_outn = SY0W + sum(SW_OUTN) / 2
    for name, y_end in (("rlp", y_outp), ("rln", y_outn)):
        (xh, yh) = heads[name][0]
        s.paint_c("via1", xh, yh, UL.VIA1_SZ, UL.VIA1_SZ)
        s.paint("metal2", xh - 0.20, y_end - 0.20, xh + 0.20, yh + 0.20)
        if name == "rlp":
            s.paint_c("via2", xh, y_end, UL.VIA2_SZ, UL.VIA2_SZ)
    x_strap = max(h[1][0] for h in heads.values()) + RES_HEAD / 2 + 0.80
    y_vdda = SY0W + sum(SW_VDDA) / 2
    for name in ("rlp", "rln"):
        (xh, yh) = heads[name][1]
        s.paint("metal1", xh, yh - 0.30, x_strap + 0.25, yh + 0.30)
    s.paint("metal1", x_strap - 0.25, SY0W + SW_VDDA[0], x_strap + 0.25, max(LOAD_Y.values()) + 0.30)
    x_sw1 = SX0 + len(ELEMENTS) * SWX
    if x_strap + 0.25 > x_sw1:                      # the rail runs on to the strap
        s.paint("metal1", x_sw1 - 0.01, SY0W + SW_VDDA[0], x_strap + 0.25, SY0W + SW_VDDA[1])

    # ---- guard ring and the vss rails into it
    tw = max(x_sw1, x_strap + 0.25, LOAD_X0 + LOAD_DX["rln"] + 2 * RES_HEAD + body) + RING_GAP + RING_W
    th = AY1 + RING_GAP + RING_W
    for j in range(-FP.RING, FP.RING + 1):
        s.paint("metal1", RING_W - 0.01, row_y(j) + RAIL[0], col_x(-FP.RING) + 0.01, row_y(j) + RAIL[1])
    s.paint("metal1", RING_W - 0.01, SY0W + RAIL[0], tw - RING_W + 0.01, SY0W + RAIL[1])
    inset_tap = (RING_W - RING_TAP_W) / 2
    for layer, inset in (("metal1", 0.0), ("locali", 0.0), ("psubdiff", inset_tap)):
        band = RING_W - 2 * inset
        s.paint(layer, inset, inset, tw - inset, inset + band)
        s.paint(layer, inset, th - inset - band, tw - inset, th - inset)
        s.paint(layer, inset, inset, inset + band, th - inset)
        s.paint(layer, tw - inset - band, inset, tw - inset, th - inset)
    # contacts (licon and mcon) every RING_CONTACT_PITCH along the band's centre line, corners included
    c = RING_W / 2
    for x0, y0, x1, y1 in ((c, c, tw - c, c), (c, th - c, tw - c, th - c), (c, c, c, th - c),
                           (tw - c, c, tw - c, th - c)):
        n = max(1, int((max(x1 - x0, y1 - y0)) // RING_CONTACT_PITCH))
        for k in range(n + 1):
            xc, yc = x0 + (x1 - x0) * k / n, y0 + (y1 - y0) * k / n
            s.paint_c("psubdiffcont", xc, yc, CONT, CONT)
            s.paint_c("mcon", xc, yc, CONT, CONT)

    # ---- gate pins: each switch cell's metal3 gate lines run on down to the block's lower edge
    pads = switch_pads()
    for k, e in enumerate(ELEMENTS):
        for g in GATES:
            xc = SX0 + k * SWX + pads[g][0]
            s.paint("metal3", xc - M3_W / 2, 0.0, xc + M3_W / 2, SY0W + 0.01)
            s.port(f"{g}_{e}", "metal3", xc - M3_W / 2, 0.0, xc + M3_W / 2, 0.40)
    xo = {n: heads[n][0][0] for n in heads}
    s.port("outp", "metal2", xo["rlp"] - 0.20, y_outp + 0.40, xo["rlp"] + 0.20, y_outp + 0.80)
    s.port("outn", "metal2", xo["rln"] - 0.20, y_outp + 0.40, xo["rln"] + 0.20, y_outp + 0.80)
    s.port("vdda", "metal1", x_strap - 0.25, y_vdda + 1.0, x_strap + 0.25, y_vdda + 1.4)
    s.port("vss", "metal1", RING_W, SY0W + RAIL[0], SX0, SY0W + RAIL[1])
    s.port("iref", "metal2", X_VCAS - SPINE_W / 2, 0.0, X_VCAS + SPINE_W / 2, 0.40)
    return tw, th


OUTPUTS = ["inscram_usrc.mag", "inscram_udummy.mag", "inscram_sw.mag", f"{NAME}.mag", f"{NAME}.gds"]


def build_script(outdir, place):
    body = UL.Script()
    body.cmd("foreach f {" + " ".join(OUTPUTS) + "} {file delete -force $f}")
    for cell, ports, fn in ((USRC_NAME, USRC_PORTS, lambda c: draw_unit(c, True)),
                            (DUMMY_NAME, DUMMY_PORTS, lambda c: draw_unit(c, False)),
                            (SW_NAME, SW_PORTS, draw_switch)):
        c = Cell(ports)
        body.cmd(f"load {cell} -silent")
        body.cmd("select top cell; erase *")
        fn(c)
        body.lines.extend(c.lines)
        body.cmd(f"save {cell}")
    top = Cell(ARRAY_PORTS)
    body.cmd(f"load {NAME} -silent")
    draw_array(top, place)
    body.lines.extend(top.lines)
    body.cmd(f"save {NAME}")
    body.cmd(f"gds write {NAME}.gds")
    body.cmd("foreach f {" + " ".join(OUTPUTS) + "} {if {![file exists $f]} {error \"missing output $f\"}}")
    return UL.magic_script("cells/array/layout.py", outdir, body, "ARRAY-LAYOUT")


def main(argv=None):
    return UL.layout_main(__doc__, "array_layout.tcl", lambda d: build_script(d, FP.common_centroid()), argv)


if __name__ == "__main__":
    sys.exit(main())
