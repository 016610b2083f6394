#!/usr/bin/env python3
"""Writes the Magic script that draws the switch driver inscram_drv (one driver an element, the same
cell for all 18).

Usage: python3 cells/driver/layout.py --outdir DIR
Writes DIR/driver_layout.tcl. Magic run on it (signoff/build_layout.sh DIR driver) writes
DIR/inscram_drv.mag and DIR/inscram_drv.gds, and prints DRIVER-LAYOUT-BEGIN before drawing and
DRIVER-LAYOUT-DONE at the end (DRIVER-LAYOUT-ERROR: ... on a Tcl error). Schematic:
cells/driver/inscram_drv.spice (cells/driver/gen.py); port order cells.driver.design.PORTS.

All coordinates are in microns on the 0.005 um grid. Devices are painted as Magic layers (ndiff, pdiff,
poly, nfet / pfet / pfetlvt channels, contacts); Magic derives the implants, LVTN and NPC when it writes
GDS. W and L are the schematic's (cells/driver/design.py, cells/driver/sizing.py), each device one
finger or parallel fingers of one L; every series pair is drawn unfolded or with its middle node joined.

Cell: 6.6 um wide (cells.array.layout.SWX, the array's switch-row pitch), so that 18 copies abut side
by side under the switch row; 45.345 um high. Every shape lies inside the cell; the rails and nwells
run to both sides and join the neighbours'. The vdda rail stays 0.16 um below the top edge, so the cell
may also abut the array's lower edge and its guard ring (metal1, li and p-tap band).

Floor plan (y upwards, heights in um). Logic rows share each rail with the row above or below, every
second row mirrored in y. A row has its n strip above its vss rail and its p strip below its vddd rail,
gate contacts between the strips on two rows (t2: n gates, t3: p gates), metal1 tracks t1 over the n
strip and t4, t5 over the p strip; li joins a region's n and p contacts across the strips (gate pitch
0.68 where a gate's li and a region's li meet, 0.43 to 0.555 elsewhere in the logic rows).
  - vss rail (0.26) on the lower edge;
  - clock row (3.295): the six clock inverters as three mirrored pairs, clk -> ckb -> e, e -> c3 -> l,
    l -> lcb -> lc (n 0.42, p 0.84);
  - vddd rail; enable row (4.555, mirrored): NAND(e, l) -> ena, two fingers a device (its n pair's middle
    nodes joined on t1), NOR(e, l) -> enbb and the enb inverter (two fingers) in one strip;
  - vss rail; the four latch rows (3.595 each) d1 (also mirrored in x), d2 (mirrored), doff, dsw
    (mirrored): a master and a slave latch in two strips,
      x | TGin | mx | TGfb | mq | TGs | sx | TGsfb | sq | INV(sqb) | vss | INV(sx) | sqb
      mq | INV(mqb) | vss | INV(mx) | mqb,
    the n gates of TGfb and TGs (lcb) joined in poly below the n strip, their p gates (lc) above the p
    strip; lc and lcb on metal1 t2 and t3, mx on a metal1 track t0 below the n strip (the n strip sits
    0.30 higher than in the other rows for it);
  - vss rail; first NAND row (6.955): the ga1 / ga2 pair (B gates on ena, joined in poly) and the
    gb1 / gb2 pair (enb), each NAND unfolded (n 1.96 in series, p 2.96), its output's n and p contacts
    joined in li across its A gate;
  - vddd rail; second NAND row (6.955, mirrored): the two swap inverters on vddd (n 0.91, p 2.75) and the
    gbo / gao pair;
  - vss rail; output stage (8.945): three pairs of vdda inverters side by side, the pull-downs (nfet_01v8,
    W 0.69) above the vss rail and the pull-ups (pfet_01v8_lvt, W 6.36, L 0.35, one finger each) above
    them in the vdda nwell; an output's pull-down and pull-up share one poly gate (0.15 wide over the
    nfet, 0.35 over the pfet) and their drains are joined in li; the vdda rail along the top.
Wells and taps: each vddd rail has an n-tap row in the nwell it crosses (the nwells of the two rows it
serves); each vss rail a p-tap row. The vdda nwell is the output stage's own, 4.46 um above the nearest
vddd nwell; it has the vdda rail's n-tap row and an n-tap column on its left side. Every diffusion of the
logic rows lies within 3.5 um of a tap row, every pull-up within about 5.7 um of the vdda taps.

Wiring: li inside a row, metal1 along a row, metal2 for short hops, metal3 for jogs along a row and for
the pins, metal4 for the lines that cross rows: ten metal4 tracks 0.64 apart (SLOT), each carrying one
net, or two at different heights (SLOTS). Metal2 along the left side carries d2, doff and dsw from their
pins up to their latch rows; d1 rises on metal4 to its row, mirrored in x to take it on its right side;
metal2 straps along the right side join the vss rails and the vddd rails.
  - lc and lcb: from the clock row up metal4 to every latch row; e and l: metal2 up into the enable row;
  - ena and enb: from the enable row up metal4 to both NAND rows;
  - each latch's mq and sq (dsw: sq and sqb): up metal4 to the NAND rows;
  - the NAND outputs n_ga1 .. n_gbo: up metal4 into the output stage, metal2 to the gate contacts;
  - swp and nswp: up metal4 from the swap inverters to the top.
Pins: the outputs ga1 gb1 ga2 gb2 gao gbo swp nswp are metal3 lines on the top edge, each M3_W wide and
centred at x = cells.array.layout.switch_pads()[gate][0], under the array's metal3 gate pins; the inputs
are on the lower edge, d2, doff, dsw and clk on metal2, d1 on metal3; vss, vddd and vdda are labelled on
their lowest metal1 rail.
"""
import sys
from pathlib import Path

_ROOT = Path(__file__).resolve().parent.parent.parent
if str(_ROOT) not in sys.path:
    sys.path.insert(0, str(_ROOT))
from cells.array import layout as AL  # noqa: E402
from cells.driver import design as D  # noqa: E402
from cells.driver import sizing  # noqa: E402
from cells.unitcell import layout as UL  # noqa: E402

snap, fmt = UL.snap, UL.fmt
CONT = UL.CONT_SZ                   # 0.17: licon / mcon cut
CELL_W = AL.SWX                     # 6.6: the array's switch-row pitch
M3_W = AL.M3_W                      # 0.34: metal3 pin lines, as the array's
L = D.L_LOGIC                       # 0.15
SIZE = sizing.size()                # the output stages' and NANDs' widths, as cells/driver/gen.py
L_PU = sizing.L_PLVT                # 0.35: the vdda pull-ups (pfet_01v8_lvt)
GRID = UL.GRID

# ---------------------------------------------------------------- row cross-section (row-local y)
# y = 0 is the vss rail's centre line, y = h the vddd rail's; a flipped row mirrors this in y.
RAIL_M1 = 0.24          # half height of a metal1 rail
RAIL_LI = 0.13          # half height of the rail's li and of its tap row
TAP_IN = 0.20           # tap rows stop this far from the cell's sides (nwell overlap of an n-tap)
BOTTOM_IN = 0.02        # the lowest rail this far above the cell's lower edge (its tap's implant inside)
TOP_IN = 0.16           # the vdda rail this far below the top edge: clear of the metal1 and the p-tap of
                        # the array's guard ring along its lower edge, should the two abut
YN0 = 0.45              # n diffusion's lower edge (0.27 from the tap)
GC_N = 0.275            # n-gate contact row above the n diffusion (cut 0.19 from it)
GC_GAP = 0.54           # n-gate row to p-gate row (two poly heads and their 0.21 spacing)
GC_P = 0.32             # p diffusion above the p-gate row (cut 0.235 from it)
TOP_GAP = 0.45          # p diffusion's upper edge to the vddd rail's centre
HEAD = (0.27, 0.33)     # poly head of a gate contact (0.05 / 0.08 around the cut)
LIPAD = (0.17, 0.34)    # li on a gate contact (0.085 above and below the cut)
M1_T = 0.26             # metal1 track height (carries mcon and via1)
M1_END = 0.16           # metal1 beyond the centre of its last mcon / via1
M2_W = 0.26             # metal2 line width (carries via1)
V1 = 0.26               # Magic via1 area (cut 0.15)
V2 = 0.28               # Magic via2 area (cut 0.20)
V3 = 0.32               # Magic via3 area (cut 0.20)
PITCH = 0.68            # gate pitch of the logic rows: li at a gate's x and at a region's x 0.17 apart
PITCH_S = 0.555         # gate pitch across a supply region whose near gate keeps its li off the strips
END = 0.485             # diffusion beyond the centre of an end gate (its contact 0.34 from the gate)


class Painter:
    """Paints into a UL.Script, snapped to the grid; keeps every shape with the net it is drawn for
    (None: not a conductor), so that a drawing can be checked net by net."""

    def __init__(self, script):
        self.s = script
        self.shapes = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        self.s.paint(layer, x0, y0, x1, y1)
        self.shapes.append((layer, x0, y0, x1, y1, net))


class Frame:
    """Row-local coordinates: y from the row's vss rail (y = 0) to its vddd rail (y = h), y0 the cell's
    y of the row's lower edge; flip: the vss rail on top; mirror: x mirrored about the cell's middle."""

    def __init__(self, painter, y0, h, flip, mirror=False):
        self.p, self.y0, self.h, self.flip, self.mirror = painter, y0, h, flip, mirror

    def Y(self, y):
        return self.y0 + (self.h - y if self.flip else y)

    def X(self, x):
        return CELL_W - x if self.mirror else x

    def at(self, x, y):
        """Cell coordinates of a row-local point."""
        return (self.X(x), self.Y(y))

    def rect(self, layer, x0, y0, x1, y1, net=None):
        a, b = self.Y(y0), self.Y(y1)
        c, d = self.X(x0), self.X(x1)
        self.p.rect(layer, min(c, d), min(a, b), max(c, d), max(a, b), net)

    def box(self, layer, xc, yc, w, h, net=None):
        self.rect(layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2, net)

    def mcon(self, x, y, net):
        self.box("mcon", x, y, CONT, CONT, net)

    def via1(self, x, y, net):
        self.box("via1", x, y, V1, V1, net)

    def m1pad(self, x, y, net):
        """mcon and a metal1 pad (area 0.088) on an li line."""
        self.mcon(x, y, net)
        self.box("metal1", x, y, 2 * M1_END + 0.02, M1_T, net)

    def m1_line(self, y, xa, xb, net):
        self.rect("metal1", min(xa, xb) - M1_END, y - M1_T / 2, max(xa, xb) + M1_END, y + M1_T / 2, net)

    def li_v(self, x, ya, yb, net):
        self.rect("locali", x - CONT / 2, min(ya, yb), x + CONT / 2, max(ya, yb), net)

    def li_h(self, y, xa, xb, net):
        self.rect("locali", min(xa, xb) - CONT / 2, y - CONT / 2, max(xa, xb) + CONT / 2, y + CONT / 2, net)

    def m2_v(self, x, ya, yb, net, w=M2_W):
        self.rect("metal2", x - w / 2, min(ya, yb) - 0.16, x + w / 2, max(ya, yb) + 0.16, net)

    def poly_contact(self, x, y, net):
        """Poly head, licon and its li (upright) centred on (x, y)."""
        self.box("poly", x, y, *HEAD)
        self.box("polycont", x, y, CONT, CONT, net)
        self.box("locali", x, y, *LIPAD, net)


class Row(Frame):
    """A logic row: n strip (wn) above the vss rail, p strip (wp) below the vddd rail, gate contacts
    between them on rows t2 (n gates) and t3 (p gates); metal1 tracks t1 (over the n strip), t4 and t5
    (over the p strip)."""

    def __init__(self, painter, y0, wn, wp, flip=False, mirror=False, yn0=YN0):
        self.wn, self.wp = wn, wp
        self.yn0, self.yn1 = yn0, yn0 + wn
        self.t2 = self.yn1 + GC_N
        self.t3 = self.t2 + GC_GAP
        self.yp0 = self.t3 + GC_P
        self.yp1 = self.yp0 + wp
        super().__init__(painter, y0, snap(self.yp1 + TOP_GAP), flip, mirror)
        self.t0 = self.yn0 - 0.23                       # below the n strip (latch rows only)
        self.t1 = self.yn0 + wn / 2
        self.t4 = self.yp0 + 0.195
        self.t5 = self.yp1 - 0.205
        self.nw0 = (self.yn1 + self.yp0) / 2            # nwell's edge, between the strips

    # ---- devices
    def strip(self, kind, gates, x_left=None, x_right=None):
        """Diffusion of one strip, kind 'n' or 'p', and its gates' channels (x centres); the end
        regions reach END beyond the end gates unless x_left / x_right are given."""
        xa = gates[0] - END if x_left is None else x_left
        xb = gates[-1] + END if x_right is None else x_right
        y0, y1 = (self.yn0, self.yn1) if kind == "n" else (self.yp0, self.yp1)
        self.rect("ndiff" if kind == "n" else "pdiff", xa, y0, xb, y1)
        for g in gates:
            self.rect("nfet" if kind == "n" else "pfet", g - L / 2, y0, g + L / 2, y1)

    def sd(self, kind, x, net, short=False):
        """Contact column of a source / drain region at x, with its li (0.08 beyond the cuts).
        short: one cut at the rail's end of the strip (keeps the li clear of a gate contact 0.215
        away)."""
        y0, y1 = (self.yn0, self.yn1) if kind == "n" else (self.yp0, self.yp1)
        c0, c1 = y0 + 0.06, y1 - 0.06
        if short and kind == "n":
            c1 = c0 + CONT
        elif short:
            c0 = c1 - CONT
        self.rect("ndiffc" if kind == "n" else "pdiffc", x - CONT / 2, c0, x + CONT / 2, c1, net)
        self.li_v(x, c0 - 0.08, c1 + 0.08, net)

    def strap(self, x, net):
        """Both contacts of a region column and the li between them."""
        self.sd("n", x, net)
        self.sd("p", x, net)
        self.li_v(x, self.yn1, self.yp0, net)

    def supply(self, x, kind, short=False):
        """A region tied to its rail in li: n to vss, p to vddd."""
        if kind == "n":
            self.sd("n", x, "vss", short)
            self.li_v(x, 0, self.yn0, "vss")
        else:
            self.sd("p", x, "vddd", short)
            self.li_v(x, self.yp1, self.h, "vddd")

    def gate_poly(self, x, y0, y1, net=None):
        self.rect("poly", x - L / 2, y0, x + L / 2, y1, net)

    def inv_gate(self, x, level, net):
        """A gate over both strips with its contact on row t2 (level 2) or t3 (level 3)."""
        self.gate_poly(x, self.yn0 - 0.13, self.yp1 + 0.13, net)
        self.poly_contact(x, self.t2 if level == 2 else self.t3, net)

    def n_gate(self, x, net, contact=True, y_low=None):
        """Gate of the n strip only, with its contact on t2 or (contact=False) just its end cap."""
        top = self.t2 + HEAD[1] / 2 if contact else self.yn1 + 0.13
        self.gate_poly(x, self.yn0 - 0.13 if y_low is None else y_low, top, net)
        if contact:
            self.poly_contact(x, self.t2, net)

    def p_gate(self, x, net, contact=True, y_high=None):
        """Gate of the p strip only, with its contact on t3 or (contact=False) just its end cap."""
        bot = self.t3 - HEAD[1] / 2 if contact else self.yp0 - 0.13
        self.gate_poly(x, bot, self.yp1 + 0.13 if y_high is None else y_high, net)
        if contact:
            self.poly_contact(x, self.t3, net)

    def bridge_n(self, xa, xb, net):
        """Poly below the n strip joining the n gates at xa and xb (0.075 from the diffusion)."""
        self.rect("poly", xa - L / 2, self.yn0 - 0.225, xb + L / 2, self.yn0 - 0.075, net)

    def bridge_p(self, xa, xb, net):
        """Poly above the p strip joining the p gates at xa and xb."""
        self.rect("poly", xa - L / 2, self.yp1 + 0.075, xb + L / 2, self.yp1 + 0.225, net)

    def nwell(self):
        """The row's part of its vddd nwell: from between the strips to beyond the vddd rail's tap."""
        self.rect("nwell", 0.0, self.nw0, CELL_W, self.h + RAIL_LI + 0.18)


def rail(p, y, net):
    """A supply rail centred on y across the cell: metal1 over li over a tap row (p-tap for vss, n-tap
    for vddd and vdda) with a tap contact and an mcon every 0.96 um."""
    tap, tapc = ("psubdiff", "psubdiffcont") if net == "vss" else ("nsubdiff", "nsubdiffcont")
    p.rect(tap, TAP_IN, y - RAIL_LI, CELL_W - TAP_IN, y + RAIL_LI)
    p.rect("locali", 0.0, y - RAIL_LI, CELL_W, y + RAIL_LI, net)
    p.rect("metal1", 0.0, y - RAIL_M1, CELL_W, y + RAIL_M1, net)
    n = int((CELL_W - 2 * TAP_IN - 0.6) // 0.96)
    for k in range(n + 1):
        xc = TAP_IN + 0.30 + 0.96 * k
        p.rect(tapc, xc - CONT / 2, y - CONT / 2, xc + CONT / 2, y + CONT / 2, net)
        p.rect("mcon", xc - CONT / 2, y - CONT / 2, xc + CONT / 2, y + CONT / 2, net)


# ---------------------------------------------------------------- latch row
# One data line x: master and slave latch (cells/driver/gen.py). Strip A (6 gates):
#   x | TGin (n lc, p lcb) | mx | TGfb (n lcb, p lc) | mq | TGs (n lcb, p lc) | sx | TGsfb (n lc, p lcb)
#     | sq | INV(sqb) | vss | INV(sx) | sqb
# strip B (2 gates): mq | INV(mqb) | vss | INV(mx) | mqb.
LATCH_X0 = 0.20
LATCH_YN0 = 0.75        # the n strip sits 0.30 higher than in the other rows: metal1 t0 runs below it


def latch_cols():
    """x centres: strip A gates g0..g5 and regions r0..r6, strip B gates h0 h1 and regions s0..s2."""
    g = [LATCH_X0 + END]
    for step in (PITCH, PITCH, PITCH, PITCH, PITCH_S):
        g.append(g[-1] + step)
    r = [g[0] - PITCH / 2] + [(g[k] + g[k + 1]) / 2 for k in range(4)] + [g[5] - PITCH / 2,
                                                                         g[5] + PITCH / 2]
    xb0 = g[5] + END + 0.27
    h = [xb0 + END, xb0 + END + PITCH]
    s = [h[0] - PITCH / 2, h[0] + PITCH / 2, h[1] + PITCH / 2]
    return g, r, h, s


def draw_latch(row, x, sqb_out=False):
    """The master and slave latch of data line x in a latch row. Returns its connection points
    (row-local): in and sq (and sqb, sqb_out): (x, t1) of a metal1 pad; mq: (x0, x1, t5) of its
    metal1 line; lc, lcb: (x, y0, y1) of the metal2 joining each clock's two metal1 pieces."""
    g, r, h, s = latch_cols()
    mx, mq, mqb, sx, sq, sqb = (f"{n}_{x}" for n in ("mx", "mq", "mqb", "sx", "sq", "sqb"))
    for kind in "np":
        row.strip(kind, g)
        row.strip(kind, h)
    for xc, net in ((r[0], x), (r[1], mx), (r[2], mq), (r[3], sx), (r[4], sq), (r[6], sqb),
                    (s[0], mq), (s[2], mqb)):
        row.strap(xc, net)
    row.supply(r[5], "n", short=True)
    row.supply(r[5], "p")
    row.supply(s[1], "n")
    row.supply(s[1], "p")
    # transmission gates: g0 (TGin) and g3 (TGsfb): n lc, p lcb, contacts on t2 / t3;
    # g1, g2 (TGfb, TGs): n lcb joined below the n strip, p lc joined above the p strip
    for k in (0, 3):
        row.n_gate(g[k], "lc")
        row.p_gate(g[k], "lcb")
    row.n_gate(g[1], "lcb", contact=False, y_low=row.yn0 - 0.225)
    row.n_gate(g[2], "lcb", y_low=row.yn0 - 0.225)
    row.bridge_n(g[1], g[2], "lcb")
    row.p_gate(g[1], "lc", y_high=row.yp1 + 0.225)
    row.p_gate(g[2], "lc", contact=False, y_high=row.yp1 + 0.225)
    row.bridge_p(g[1], g[2], "lc")
    # inverters
    row.inv_gate(g[4], 2, sqb)
    row.inv_gate(g[5], 3, sx)
    row.inv_gate(h[0], 3, mqb)
    row.inv_gate(h[1], 2, mx)
    # feedback in li: sqb (g4's contact to r6, on t2), mqb (h0's contact to s2, on t3)
    row.li_h(row.t2, g[4], r[6], sqb)
    row.li_h(row.t3, h[0], s[2], mqb)
    # lc: metal1 on t2 (g0, g3 n contacts); lc's p contact at g1 up to a pad on t4
    row.m1_line(row.t2, g[0], g[3], "lc")
    row.mcon(g[0], row.t2, "lc")
    row.mcon(g[3], row.t2, "lc")
    row.li_v(g[1], row.t3, row.t4 + CONT / 2, "lc")
    row.m1pad(g[1], row.t4, "lc")
    # lcb: metal1 on t3 (g0, g3 p contacts); lcb's n contact at g2 down to a pad on t1
    row.m1_line(row.t3, g[0], g[3], "lcb")
    row.mcon(g[0], row.t3, "lcb")
    row.mcon(g[3], row.t3, "lcb")
    row.li_v(g[2], row.t1 - CONT / 2, row.t2, "lcb")
    row.m1pad(g[2], row.t1, "lcb")
    # lc, lcb: metal2 up the gate's x joining each clock's two metal1 pieces
    row.m2_v(g[1], row.t2, row.t4, "lc", w=0.30)
    row.via1(g[1], row.t2, "lc")
    row.via1(g[1], row.t4, "lc")
    row.m2_v(g[2], row.t1, row.t3, "lcb", w=0.30)
    row.via1(g[2], row.t1, "lcb")
    row.via1(g[2], row.t3, "lcb")
    # sx: r3 to g5's gate, metal1 on t4
    row.li_v(g[5], row.t3, row.t4 + CONT / 2, sx)
    row.mcon(r[3], row.t4, sx)
    row.mcon(g[5], row.t4, sx)
    row.m1_line(row.t4, r[3], g[5], sx)
    # mq: r2 to s0, metal1 on t5
    row.mcon(r[2], row.t5, mq)
    row.mcon(s[0], row.t5, mq)
    row.m1_line(row.t5, r[2], s[0], mq)
    # mx: r1's n contact down to t0, metal1 on t0 to h1 (its gate contact on t2 down to t0)
    row.li_v(r[1], row.t0 - CONT / 2, row.yn0, mx)
    row.li_v(h[1], row.t0 - CONT / 2, row.t2, mx)
    row.mcon(r[1], row.t0, mx)
    row.mcon(h[1], row.t0, mx)
    row.m1_line(row.t0, r[1], h[1], mx)
    # pads on t1: the slave's output (and sqb); the input's mcon (its metal1 comes with its wire)
    row.m1pad(r[4], row.t1, sq)
    if sqb_out:
        row.m1pad(r[6], row.t1, sqb)
    row.mcon(r[0], row.t1, x)
    row.nwell()
    return {"in": (r[0], row.t1), "sq": (r[4], row.t1), "sqb": (r[6], row.t1),
            "mq": (r[2], s[0], row.t5), "lc": (g[1], row.t2, row.t4), "lcb": (g[2], row.t1, row.t3)}


# ---------------------------------------------------------------- clock row
# Three mirrored inverter pairs  o2 | B | supply | A | o1 : A drives o1, B (gate o1) drives o2.
# Chain, right to left: clk -> ckb -> e | e -> c3 -> l | l -> lcb -> lc.
CLK_PAIRS = [(4.60, "clk", "ckb", "e"), (2.93, "e", "c3", "l"), (1.26, "l", "lcb", "lc")]


def pair_cols(e0):
    """x centres o2, B, supply, A, o1 of a pair whose diffusion starts at e0 (1.40 wide)."""
    o2 = e0 + 0.145
    b = o2 + 0.34
    a = b + 0.43
    return o2, b, (a + b) / 2, a, a + 0.34


def draw_inv_pair(row, e0, a_net, o1_net, o2_net):
    o2, b, sup, a, o1 = pair_cols(e0)
    for kind in "np":
        row.strip(kind, [b, a], x_left=e0, x_right=o1 + 0.145)
    row.strap(o2, o2_net)
    row.strap(o1, o1_net)
    row.supply(sup, "n", short=True)
    row.supply(sup, "p", short=True)
    row.inv_gate(a, 3, a_net)
    row.inv_gate(b, 2, o1_net)
    row.li_h(row.t2, b, o1, o1_net)
    return o2, b, sup, a, o1


def draw_clock(row):
    """Returns the clk pad (x, t4) and the x of the e, l, lc and lcb columns."""
    cols = {}
    for e0, a_net, o1_net, o2_net in CLK_PAIRS:
        cols[a_net] = draw_inv_pair(row, e0, a_net, o1_net, o2_net)
    # each pair's input: its gate contact (t3) up to a metal1 pad on t4
    for e0, a_net, _, _ in CLK_PAIRS:
        a = cols[a_net][3]
        row.li_v(a, row.t3, row.t4 + CONT / 2, a_net)
        row.m1pad(a, row.t4, a_net)
    # e: the first pair's o2 to the second pair's input; l: the second's o2 to the third's (t4)
    for src, dst in (("clk", "e"), ("e", "l")):
        o2 = cols[src][0]
        a = cols[dst][3]
        row.mcon(o2, row.t4, dst)
        row.m1_line(row.t4, a, o2, dst)
    row.nwell()
    o2, _, _, _, o1 = cols["l"]
    return {"clk": (cols["clk"][3], row.t4), "lc": o2, "lcb": o1}


# ---------------------------------------------------------------- enable row
# NAND(e, l) -> ena, two fingers a device (n: their middle nodes ena_s joined on t1):
#   n: ena | e | s | l | vss | l | s | e | ena ;  p: ena | e | vdd | l | ena | l | vdd | e | ena
# NOR(e, l) -> enbb and INV(enbb) -> enb (two fingers) in one strip:
#   n: vss | l | enbb | e | vss | G | enb | G | vss ;  p: enbb | l | s | e | vdd | G | enb | G | vdd
EN_XN = 0.20
EN_XR = EN_XN + 3 * PITCH + 2 * END + 0.27


def en_cols():
    a = [EN_XN + END + PITCH * k for k in range(4)]
    c = [a[0] - PITCH / 2] + [(a[k] + a[k + 1]) / 2 for k in range(3)] + [a[3] + PITCH / 2]
    b0 = EN_XR + END
    b = [b0, b0 + 0.48, b0 + 0.91, b0 + 0.91 + PITCH_S]
    d = [b[0] - PITCH / 2, (b[0] + b[1]) / 2, (b[1] + b[2]) / 2, b[2] + PITCH / 2, b[3] + 0.215]
    return a, c, b, d


def draw_enable(row):
    """Returns the x of e's pad (on t4), ena's metal1 line (t4) and enb's column."""
    a, c, b, d = en_cols()
    for kind in "np":
        row.strip(kind, a)
        row.strip(kind, b, x_right=b[3] + 0.34)
    # NAND
    row.strap(c[0], "ena")
    row.strap(c[4], "ena")
    for k in (1, 3):
        row.sd("n", c[k], "ena_s")
        row.supply(c[k], "p")
    row.supply(c[2], "n")
    row.sd("p", c[2], "ena")
    row.inv_gate(a[0], 2, "e")
    row.inv_gate(a[3], 2, "e")
    row.inv_gate(a[1], 3, "l")
    row.gate_poly(a[2], row.yn0 - 0.13, row.yp1 + 0.13, "l")
    row.rect("poly", a[1], row.t3 - L / 2, a[2], row.t3 + L / 2, "l")
    row.m1_line(row.t1, c[1], c[3], "ena_s")
    row.mcon(c[1], row.t1, "ena_s")
    row.mcon(c[3], row.t1, "ena_s")
    row.m1_line(row.t4, c[0], c[4], "ena")
    for k in (0, 2, 4):
        row.mcon(c[k], row.t4, "ena")
    # NOR and INV; enbb in li: d0's p contact down to t2, along t2 to b2's contact, d1's n contact up
    row.supply(d[0], "n", short=True)
    row.sd("p", d[0], "enbb")
    row.li_v(d[0], row.t2 - CONT / 2, row.yp0, "enbb")
    row.sd("n", d[1], "enbb")
    row.li_v(d[1], row.yn1, row.t2, "enbb")
    row.li_h(row.t2, d[0], b[2], "enbb")
    row.supply(d[2], "n", short=True)
    row.supply(d[2], "p", short=True)
    row.strap(d[3], "enb")
    row.supply(d[4], "n")
    row.supply(d[4], "p")
    row.inv_gate(b[0], 3, "l")
    row.inv_gate(b[1], 3, "e")
    row.inv_gate(b[2], 2, "enbb")
    row.gate_poly(b[3], row.yn0 - 0.13, row.yp1 + 0.13, "enbb")
    row.rect("poly", b[2], row.t3 - L / 2, b[3], row.t3 + L / 2, "enbb")
    # e: metal1 on t2 over the NAND's two e contacts, on to b1's column; b1's contact up to t4
    row.m1_line(row.t2, a[0], b[1], "e")
    row.mcon(a[0], row.t2, "e")
    row.mcon(a[3], row.t2, "e")
    row.li_v(b[1], row.t3, row.t4 + CONT / 2, "e")
    row.m1pad(b[1], row.t4, "e")
    # l: metal1 on t3 from the NAND's l contact to b0's
    row.m1_line(row.t3, a[1], b[0], "l")
    row.mcon(a[1], row.t3, "l")
    row.mcon(b[0], row.t3, "l")
    row.nwell()
    return {"e": b[1], "enb": d[3]}


# ---------------------------------------------------------------- NAND rows
# A pair of NANDs, two gates each, n 1.96 in series and p 2.96 as the schematic's:
#   n: y1 | A1 | s1 | B1 | vss | B2 | s2 | A2 | y2 ;  p: vdd | A1 | y1 | B1 | vdd | B2 | y2 | A2 | vdd
# y1 (y2) joins its n contact to its p contact in li, on t2 across A1 (A2). When B1 and B2 are one net
# they are joined in poly on t2 and contacted once (a bridged pair, 2.51 wide); else B1's contact is on
# t2 and B2's on t3 (3.01 wide).
def nand_cols(x0, bridged):
    p1, p2 = (PITCH_S, 0.43) if bridged else (PITCH, PITCH)
    g = [x0 + END]
    g += [g[0] + p1, g[0] + p1 + p2, g[0] + 2 * p1 + p2]
    c = [g[0] - PITCH / 2, g[0] + PITCH / 2, (g[1] + g[2]) / 2, g[3] - PITCH / 2, g[3] + PITCH / 2]
    return g, c


def draw_nand_pair(row, x0, y1, y2, a1, a2, b1, b2):
    """Returns ({input: (x, y) of its contact}, {output: (x of its n contact, x of its p contact)})."""
    bridged = b1 == b2
    g, c = nand_cols(x0, bridged)
    for kind in "np":
        row.strip(kind, g)
    row.sd("n", c[0], y1)
    row.sd("n", c[4], y2)
    nvss_top = row.yn1 - 0.30 if bridged else row.yn1 - 0.06    # clear of the bridge's contact
    row.rect("ndiffc", c[2] - CONT / 2, row.yn0 + 0.06, c[2] + CONT / 2, nvss_top, "vss")
    row.li_v(c[2], 0, nvss_top + 0.08, "vss")
    row.supply(c[0], "p")
    row.supply(c[2], "p")
    row.supply(c[4], "p")
    row.sd("p", c[1], y1)
    row.sd("p", c[3], y2)
    for cn, cp, net in ((c[0], c[1], y1), (c[4], c[3], y2)):
        row.li_v(cn, row.yn1, row.t2 + CONT / 2, net)
        row.li_h(row.t2, cn, cp, net)
        row.li_v(cp, row.t2 - CONT / 2, row.yp0, net)
    row.inv_gate(g[0], 3, a1)
    row.inv_gate(g[3], 3, a2)
    if bridged:
        row.gate_poly(g[1], row.yn0 - 0.13, row.yp1 + 0.13, b1)
        row.gate_poly(g[2], row.yn0 - 0.13, row.yp1 + 0.13, b1)
        row.rect("poly", g[1] - L / 2, row.t2 - HEAD[1] / 2, g[2] + L / 2, row.t2 + HEAD[1] / 2, b1)
        row.poly_contact(c[2], row.t2, b1)
        pins = {b1: (c[2], row.t2)}
    else:
        row.inv_gate(g[1], 2, b1)
        row.inv_gate(g[2], 3, b2)
        pins = {b1: (g[1], row.t2), b2: (g[2], row.t3)}
    pins[a1] = (g[0], row.t3)
    pins[a2] = (g[3], row.t3)
    return pins, {y1: (c[0], c[1]), y2: (c[4], c[3])}


def draw_swap_pair(row, x0):
    """The swap stage's two vddd inverters (n 0.91, p 2.75), swp | sqb_dsw | supply | sq_dsw | nswp, in
    a NAND row."""
    o2, b, sup, a, o1 = pair_cols(x0)
    wn, wp = SIZE.wn_swap, SIZE.wp_swap
    row.rect("ndiff", x0, row.yn0, o1 + 0.145, row.yn0 + wn)
    row.rect("pdiff", x0, row.yp1 - wp, o1 + 0.145, row.yp1)
    for gx in (b, a):
        row.rect("nfet", gx - L / 2, row.yn0, gx + L / 2, row.yn0 + wn)
        row.rect("pfet", gx - L / 2, row.yp1 - wp, gx + L / 2, row.yp1)
    for xc, net in ((o2, "swp"), (o1, "nswp")):
        row.rect("ndiffc", xc - CONT / 2, row.yn0 + 0.06, xc + CONT / 2, row.yn0 + wn - 0.06, net)
        row.rect("pdiffc", xc - CONT / 2, row.yp1 - wp + 0.06, xc + CONT / 2, row.yp1 - 0.06, net)
        row.li_v(xc, row.yn0 - 0.02, row.yp1 + 0.02, net)
    row.rect("ndiffc", sup - CONT / 2, row.yn0 + 0.06, sup + CONT / 2, row.yn0 + wn - 0.06, "vss")
    row.li_v(sup, 0, row.yn0 + wn + 0.02, "vss")
    # the p supply's contacts on the rail's end only, clear of sq_dsw's li on the gate 0.215 away
    row.rect("pdiffc", sup - CONT / 2, row.yp1 - 1.5, sup + CONT / 2, row.yp1 - 0.06, "vddd")
    row.li_v(sup, row.yp1 - 1.58, row.h, "vddd")
    row.inv_gate(b, 2, "sqb_dsw")
    row.inv_gate(a, 3, "sq_dsw")
    return {"sqb_dsw": (b, row.t2), "sq_dsw": (a, row.t3), "swp": o2, "nswp": o1}


# ---------------------------------------------------------------- output stage
# Three pairs of vdda inverters, each  o | G1 | supply | G2 | o' : the pull-downs (nfet_01v8, W 0.69)
# in the n strip above the vss rail, the pull-ups (pfet_01v8_lvt, W 6.36, L 0.35) in the vdda nwell
# above them; one poly a gate (0.15 over the pull-down, 0.35 over the pull-up) with its contact between
# the strips; the drains of a column joined in li from strip to strip. Pair C has gbo on its left.
OUT_X = [1.05, 2.92, 4.79]          # left edges of the pairs
OUT_GATES = [("ga1", "gb1"), ("ga2", "gb2"), ("gbo", "gao")]
OUT_YN0 = 0.45
OUT_YC = OUT_YN0 + SIZE.wn_quad + GC_N                  # gate contacts
OUT_YP0 = OUT_YC + CONT / 2 + 0.235                      # pull-up diffusion
OUT_YP1 = OUT_YP0 + SIZE.wp_quad
OUT_VDDA = OUT_YP1 + TOP_GAP                             # vdda rail's centre line
OUT_H = snap(OUT_VDDA + RAIL_M1 + TOP_IN)                # the cell's top edge above the vss rail
OUT_NW0 = OUT_YN0 + SIZE.wn_quad + 0.34                  # the vdda nwell's lower edge
OUT_TAP = (0.30, 0.70)                                   # n-tap column in the vdda nwell (x)


def out_cols(e0):
    o = e0 + 0.145
    g1 = o + 0.34
    g2 = g1 + 0.63
    return o, g1, (g1 + g2) / 2, g2, g2 + 0.34


def draw_output(fr):
    """The output stage in frame fr (y = 0 on the vss rail below it). Returns {gate: (drain x, gate x)}."""
    cols = {}
    yn0, yn1 = OUT_YN0, OUT_YN0 + SIZE.wn_quad
    yp0, yp1 = OUT_YP0, OUT_YP1
    for e0, (ga, gb) in zip(OUT_X, OUT_GATES):
        o, g1, mid, g2, o2 = out_cols(e0)
        fr.rect("ndiff", e0, yn0, o2 + 0.145, yn1)
        fr.rect("pdiff", e0, yp0, o2 + 0.145, yp1)
        for gx, gate in ((g1, ga), (g2, gb)):
            net = f"n_{gate}"
            fr.rect("nfet", gx - L / 2, yn0, gx + L / 2, yn1)
            fr.rect("pfetlvt", gx - L_PU / 2, yp0, gx + L_PU / 2, yp1)
            fr.rect("poly", gx - L / 2, yn0 - 0.13, gx + L / 2, OUT_YC, net)
            fr.rect("poly", gx - L_PU / 2, OUT_YC + 0.035, gx + L_PU / 2, yp1 + 0.13, net)
            fr.poly_contact(gx, OUT_YC, net)
        for xc, gate in ((o, ga), (o2, gb)):
            fr.rect("ndiffc", xc - CONT / 2, yn0 + 0.06, xc + CONT / 2, yn1 - 0.06, gate)
            fr.rect("pdiffc", xc - CONT / 2, yp0 + 0.06, xc + CONT / 2, yp1 - 0.06, gate)
            fr.li_v(xc, yn0 - 0.02, yp1 + 0.02, gate)
        fr.rect("ndiffc", mid - CONT / 2, yn0 + 0.06, mid + CONT / 2, yn0 + 0.06 + CONT, "vss")
        fr.li_v(mid, 0, yn0 + 0.06 + CONT + 0.08, "vss")
        fr.rect("pdiffc", mid - CONT / 2, yp0 + 0.06, mid + CONT / 2, yp1 - 0.06, "vdda")
        fr.li_v(mid, yp0 - 0.02, OUT_VDDA, "vdda")
        cols[ga] = (o, g1)
        cols[gb] = (o2, g2)
    # an n-tap column beside the pull-ups, up to the vdda rail (their lower ends are 6.8 um below it)
    # (starting 0.4 above them: its n implant stays apart from the pull-downs')
    xt, yt = sum(OUT_TAP) / 2, yp0 + 0.40
    fr.rect("nsubdiff", OUT_TAP[0], yt, OUT_TAP[1], yp1)
    fr.rect("nsubdiffcont", xt - CONT / 2, yt + 0.12, xt + CONT / 2, yp1 - 0.12, "vdda")
    fr.li_v(xt, yt + 0.04, OUT_VDDA, "vdda")
    fr.rect("nwell", 0, OUT_NW0, CELL_W, OUT_VDDA + RAIL_LI + 0.18)
    return cols


# ---------------------------------------------------------------- the cell's rows
class Plan:
    """The rows of the cell, bottom to top, their rails and (after draw_devices) connection points."""

    def __init__(self, p):
        self.p = p
        y = RAIL_M1 + BOTTOM_IN
        self.r0 = Row(p, y, D.WN_LOGIC, D.WP_LOGIC)                  # clock row
        y += self.r0.h
        k = D.ENABLE_SCALE // 2                                      # two fingers a device
        self.r1 = Row(p, y, k * D.WN_LOGIC, k * D.WP_LOGIC, flip=True)   # enable row
        y += self.r1.h
        self.lat = {}
        for i, x in enumerate(D.DATA):
            row = Row(p, y, D.WN_LOGIC, D.WP_LOGIC, flip=i % 2 == 1, mirror=i == 0, yn0=LATCH_YN0)
            self.lat[x] = row
            y += row.h
        self.r6 = Row(p, y, SIZE.wn_nand, SIZE.wp_nand)
        y += self.r6.h
        self.r7 = Row(p, y, SIZE.wn_nand, SIZE.wp_nand, flip=True)
        y += self.r7.h
        self.out = Frame(p, y, OUT_H, False)
        self.height = snap(y + OUT_H)
        rows = [self.r0, self.r1] + [self.lat[x] for x in D.DATA] + [self.r6, self.r7]
        self.rails = [(self.r0.y0, "vss")]
        self.rails += [(row.y0 + row.h, "vss" if row.flip else "vddd") for row in rows]
        self.rails.append((self.out.Y(OUT_VDDA), "vdda"))

    def draw_devices(self):
        for y, net in self.rails:
            rail(self.p, y, net)
        pads = self.pads = {}
        pads["clk_row"] = draw_clock(self.r0)
        pads["en_row"] = draw_enable(self.r1)
        for x, row in self.lat.items():
            pads[x] = draw_latch(row, x, sqb_out=x == "dsw")
        pa, ya = draw_nand_pair(self.r6, 0.20, "n_ga1", "n_ga2", "mq_d1", "mq_d2", "ena", "ena")
        pb, yb = draw_nand_pair(self.r6, 2.98, "n_gb1", "n_gb2", "sq_d1", "sq_d2", "enb", "enb")
        self.r6.nwell()
        sw = draw_swap_pair(self.r7, 0.20)
        po, yo = draw_nand_pair(self.r7, 3.41, "n_gbo", "n_gao", "sq_doff", "mq_doff", "enb", "ena")
        self.r7.nwell()
        pads["r6"] = ({**pa, **pb}, {**ya, **yb})
        pads["r7"] = ({**po, **sw}, yo)
        pads["out"] = draw_output(self.out)


# ---------------------------------------------------------------- wiring helpers (cell coordinates)
M2P = (0.37, 0.28)      # metal2 under a via2 (0.045 beyond the via2 area in x)
M3P = (0.33, 0.40)      # metal3 under a via3 and over a via2 (upright)
M3V2 = 0.34             # metal3 over a via2 alone
M4W = 0.34              # metal4 track width (carries via3)
SLOT = [0.32 + 0.64 * k for k in range(10)]       # the metal4 tracks' x centres
D_TRACK = {"d2": 0.15, "doff": 0.52, "dsw": 0.89}  # metal2 input lines along the left side
D1_SLOT = 8                                        # d1 on metal4 (its latch row is mirrored in x)
STRAP = {"vss": 6.35, "vddd": 5.95}                # metal2 straps along the right side
L_WIRE_X = 3.00                                    # l's metal2 from the clock row to the enable row
# metal4 slot of each net crossing rows, in order up the cell (two nets share a slot at different
# heights): lc 1 and lcb 3 end in the dsw latch row, where sq_dsw and sqb_dsw take them over; d1 8 ends in
# the d1 row, sq_doff takes it over; the NAND inputs mq_d1 0, mq_d2 4, sq_d1 5, sq_d2 7 end in the first
# NAND row, where its outputs take them over
SLOTS = {"lc": 1, "lcb": 3, "ena": 2, "enb": 6, "mq_d1": 0, "sq_d1": 5, "mq_d2": 4, "sq_d2": 7,
         "sq_doff": 8, "mq_doff": 9, "sq_dsw": 1, "sqb_dsw": 3, "n_ga1": 0, "n_ga2": 4, "n_gb1": 5,
         "n_gb2": 7, "n_gbo": 6, "n_gao": 9, "swp": 1, "nswp": 3}


def box(p, layer, x, y, w, h, net):
    p.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2, net)


def up(p, x, y, net, to=2, m3len=0.0, tall=False):
    """From a metal1 pad at (x, y) up to metal `to` (2, 3 or 4): vias and pads. m3len: height of the
    metal3 pad when no metal3 line joins it (metal3's minimum area); tall: the metal2 pad upright (0.28
    wide) where a neighbour is close in x."""
    box(p, "via1", x, y, V1, V1, net)
    box(p, "metal2", x, y, *(M2P[::-1] if tall else M2P), net)
    if to >= 3:
        box(p, "via2", x, y, V2, V2, net)
    if to == 3:
        box(p, "metal3", x, y, M3V2, max(M3V2, m3len), net)
    if to == 4:
        box(p, "metal3", x, y, M3P[0], max(M3P[1], m3len), net)
        box(p, "via3", x, y, V3, V3, net)
        box(p, "metal4", x, y, M4W, M4W, net)


def drop(p, x, y, net, m3len=0.0, pad=False):
    """A metal4 track's via3 at (x, y) onto metal3: a metal3 line through it, or its own upright pad
    (pad, or m3len: its height)."""
    box(p, "via3", x, y, V3, V3, net)
    if pad or m3len:
        box(p, "metal3", x, y, M3P[0], max(M3P[1], m3len), net)
    box(p, "metal4", x, y, M4W, M4W, net)


def h_line(p, layer, y, xa, xb, net, w, end):
    p.rect(layer, min(xa, xb) - end, y - w / 2, max(xa, xb) + end, y + w / 2, net)


def v_line(p, layer, x, ya, yb, net, w, end):
    p.rect(layer, x - w / 2, min(ya, yb) - end, x + w / 2, max(ya, yb) + end, net)


def m3h(p, y, xa, xb, net, grow=0):
    """Metal3 from via to via on one level; a short one is lengthened (metal3's minimum area) at both
    ends, or only to the right (grow > 0) or the left (grow < 0)."""
    lo, hi = min(xa, xb) - 0.19, max(xa, xb) + 0.19
    extra = max(0.0, snap(0.725 - (hi - lo) + GRID))
    if grow > 0:
        hi += extra
    elif grow < 0:
        lo -= extra
    else:
        lo, hi = lo - extra / 2, hi + extra / 2
    p.rect("metal3", lo, y - 0.17, hi, y + 0.17, net)


def m3v(p, x, ya, yb, net):
    v_line(p, "metal3", x, ya, yb, net, 0.34, 0.17)


def m4v(p, x, ya, yb, net):
    v_line(p, "metal4", x, ya, yb, net, M4W, 0.17)


def m2h(p, y, xa, xb, net):
    h_line(p, "metal2", y, xa, xb, net, 0.28, 0.185)


def m2v(p, x, ya, yb, net, w=0.26):
    v_line(p, "metal2", x, ya, yb, net, w, 0.16)


def m1h(p, y, xa, xb, net):
    h_line(p, "metal1", y, xa, xb, net, M1_T, M1_END)


def to_slot(p, x, y, net, slot=None, tall=False):
    """A metal1 pad's net at (x, y) up to metal3, along metal3 to its slot (SLOTS) and into metal4
    there. Returns the height of the via3."""
    xs = SLOT[SLOTS[net] if slot is None else slot]
    up(p, x, y, net, to=3, tall=tall)
    m3h(p, y, x, xs, net)
    drop(p, xs, y, net)
    return y


# ---------------------------------------------------------------- wiring
def route(pl):
    """The cell's wiring between devices of different rows (module docstring, "Wiring"). Returns the
    pins {name: (layer, x0, y0, x1, y1)} of the inputs and outputs."""
    p = pl.p
    lat, r0, r1, r6, r7, out = pl.lat, pl.r0, pl.r1, pl.r6, pl.r7, pl.out
    pins = {}
    start, end = {}, {}         # metal4 tracks: first and last via3 height of each net

    # ---- supply straps (metal2) joining the rails of each supply
    for net, x in STRAP.items():
        ys = [y for y, kind in pl.rails if kind == net]
        p.rect("metal2", x - 0.10, min(ys), x + 0.10, max(ys), net)
        for y in ys:
            box(p, "via1", x, y, V1, V1, net)
            box(p, "metal2", x, y, 0.26, 0.32, net)

    # ---- data inputs: d2, doff, dsw on metal2 along the left side into their rows' input on t1
    for x, xm in D_TRACK.items():
        gx, gy = lat[x].at(*pl.pads[x]["in"])
        p.rect("metal2", xm - 0.10, 0, xm + 0.10, gy, x)
        box(p, "metal2", xm, gy, 0.26, 0.32, x)
        box(p, "via1", xm, gy, V1, V1, x)
        p.rect("metal1", min(xm, gx) - 0.13, gy - 0.16, max(xm, gx) + 0.16, gy + 0.16, x)
        pins[x] = ("metal2", xm - 0.10, 0, xm + 0.10, 0.40)
    # d1: a metal3 pin, metal4 up to its (mirrored) row, metal1 into its input
    gx, gy = lat["d1"].at(*pl.pads["d1"]["in"])
    xs = SLOT[D1_SLOT]
    p.rect("metal3", xs - 0.17, 0, xs + 0.17, 0.74, "d1")
    box(p, "via3", xs, 0.55, V3, V3, "d1")
    m4v(p, xs, 0.55, gy, "d1")
    drop(p, xs, gy, "d1", m3len=0.73)
    box(p, "via2", xs, gy, V2, V2, "d1")
    box(p, "metal2", xs, gy, *M2P, "d1")
    box(p, "via1", xs, gy, V1, V1, "d1")
    m1h(p, gy, xs, gx, "d1")
    pins["d1"] = ("metal3", xs - 0.17, 0, xs + 0.17, 0.40)
    # clk: metal2 up to the clock row's first input
    cx, cy = r0.at(*pl.pads["clk_row"]["clk"])
    p.rect("metal2", cx - 0.13, 0, cx + 0.13, cy + 0.16, "clk")
    box(p, "via1", cx, cy, V1, V1, "clk")
    pins["clk"] = ("metal2", cx - 0.13, 0, cx + 0.13, 0.40)

    # ---- e, l: clock row (t4) to the enable row (metal2)
    cr, er = pl.pads["clk_row"], pl.pads["en_row"]
    xe = er["e"]
    ya, yb = r0.Y(r0.t4), r1.Y(r1.t2)
    m2v(p, xe, ya, yb, "e")
    for y in (ya, r1.Y(r1.t4), yb):
        box(p, "via1", xe, y, V1, V1, "e")
    ya, yb = r0.Y(r0.t4), r1.Y(r1.t3)
    m2v(p, L_WIRE_X, ya, yb, "l")
    for y in (ya, yb):
        box(p, "via1", L_WIRE_X, y, V1, V1, "l")

    # ---- lc, lcb: from the clock row's last pair (t5) up metal4 to every latch row (metal3 on t3;
    # lcb on t5 in the mirrored d1 row, where lc's metal3 crosses t3)
    for net in ("lc", "lcb"):
        xs = SLOT[SLOTS[net]]
        col = cr[net]
        r0.m1pad(col, r0.t5, net)
        start[net] = to_slot(p, *r0.at(col, r0.t5), net)
        for x, row in lat.items():
            xc, ya, yb = pl.pads[x][net]
            yv = row.t5 if (row.mirror and net == "lcb") else row.t3
            if yv > yb:
                row.m2_v(xc, yb, yv, net, w=0.30)
            gx, gy = row.at(xc, yv)
            box(p, "via2", gx, gy, V2, V2, net)
            box(p, "metal2", gx, gy, *M2P, net)
            m3h(p, gy, gx, xs, net, grow=1 if net == "lcb" else -1)
            drop(p, xs, gy, net)
            end[net] = max(end.get(net, gy), gy)

    # ---- latch outputs (sq and mq of d1 d2 doff, sq and sqb of dsw)
    g, r, h, s = latch_cols()
    row = lat["d1"]                      # mirrored: mq picked up on t1 at strip B's mq column
    row.m1pad(s[0], row.t1, "mq_d1")
    start["mq_d1"] = to_slot(p, *row.at(s[0], row.t1), "mq_d1")
    for x in ("d1", "d2", "doff", "dsw"):
        start[f"sq_{x}"] = to_slot(p, *lat[x].at(*pl.pads[x]["sq"]), f"sq_{x}")
    row = lat["d2"]                      # mq picked up on its t5 line right under its slot
    gx, gy = row.at(SLOT[SLOTS["mq_d2"]], row.t5)
    up(p, gx, gy, "mq_d2", to=4, m3len=0.75)
    start["mq_d2"] = gy
    row = lat["doff"]                    # mq from the end of its t5 line along t5 to its slot
    start["mq_doff"] = to_slot(p, *row.at(s[0], row.t5), "mq_doff")
    row = lat["dsw"]                     # sqb up from t1 to a level beside the vss rail, to its slot
    gx, gy = row.at(*pl.pads["dsw"]["sqb"])
    yj = row.Y(0.25)
    up(p, gx, gy, "sqb_dsw", to=3)
    m3v(p, gx, gy, yj, "sqb_dsw")
    m3h(p, yj, gx, SLOT[SLOTS["sqb_dsw"]], "sqb_dsw")
    drop(p, SLOT[SLOTS["sqb_dsw"]], yj, "sqb_dsw")
    start["sqb_dsw"] = yj

    # ---- enables: ena from its t4 line straight up its slot; enb from its column (t5) to its slot
    gx, gy = r1.at(SLOT[SLOTS["ena"]], r1.t4)
    up(p, gx, gy, "ena", to=4, m3len=0.75)
    start["ena"] = gy
    r1.m1pad(er["enb"], r1.t5, "enb")
    start["enb"] = to_slot(p, *r1.at(er["enb"], r1.t5), "enb")

    # ---- NAND rows: A inputs on t3, their li up (r6) or down (r7, mirrored) the gate into the p strip
    # to a metal1 pad on their level; B inputs on t2; outputs picked up above the inputs
    def a_input(row, pins_, net, level, tall=False):
        xg = pins_[net][0]
        row.li_v(xg, row.t3, level + (CONT / 2 if level > row.t3 else -CONT / 2), net)
        row.m1pad(xg, level, net)
        end[net] = to_slot(p, *row.at(xg, level), net, tall=tall)

    def b_input(row, pins_, net):
        xc, yc = pins_[net]
        row.mcon(xc, yc, net)
        row.m1pad(xc, yc, net)
        end[net] = to_slot(p, *row.at(xc, yc), net)

    def output(row, xcol, level, net, tall=False):
        row.m1pad(xcol, level, net)
        start[net] = to_slot(p, *row.at(xcol, level), net, tall=tall)

    pins6, outs6 = pl.pads["r6"]
    lv = [r6.t4 + 0.64 * k for k in range(4)]
    for net, k in (("mq_d1", 0), ("mq_d2", 0), ("sq_d1", 1), ("sq_d2", 0)):
        a_input(r6, pins6, net, lv[k])
    for net in ("ena", "enb"):
        b_input(r6, pins6, net)
    for net, k in (("n_ga1", 2), ("n_ga2", 2), ("n_gb2", 2), ("n_gb1", 3)):
        output(r6, outs6[net][1], lv[k], net)
    pins7, outs7 = pl.pads["r7"]
    lv = [r7.t4 + 0.64 * k for k in range(3)]
    a_input(r7, pins7, "sq_dsw", lv[0])
    a_input(r7, pins7, "mq_doff", lv[0], tall=True)
    a_input(r7, pins7, "ena", lv[1])
    a_input(r7, pins7, "sq_doff", lv[2])
    for net in ("sqb_dsw", "enb"):
        b_input(r7, pins7, net)
    output(r7, pins7["swp"], 0.80, "swp")
    output(r7, pins7["nswp"], 1.44, "nswp")
    output(r7, outs7["n_gbo"][0], 0.80, "n_gbo")
    output(r7, outs7["n_gao"][1], r7.t2, "n_gao", tall=True)

    # ---- output stage: each gate's metal4 down to metal2 on one of two levels, across and up to its
    # gate contact
    oc = pl.pads["out"]
    yc = out.Y(OUT_YC)
    for gate, lev in (("ga1", 0.07), ("gb1", 0.07), ("gbo", 0.07), ("ga2", 0.72), ("gb2", 0.72),
                      ("gao", 0.72)):
        net = f"n_{gate}"
        xs, xg, yl = SLOT[SLOTS[net]], oc[gate][1], out.Y(lev)
        end[net] = yl
        drop(p, xs, yl, net, m3len=0.73)
        box(p, "via2", xs, yl, V2, V2, net)
        m2h(p, yl, xs, xg, net)
        m2v(p, xg, yl, yc, net)
        out.m1pad(xg, OUT_YC, net)
        box(p, "via1", xg, yc, V1, V1, net)
    # ---- outputs: metal1 on the pull-up's drain near its top, metal2 across to the pin's x, metal3 up
    # to the top edge
    top, pads = pl.height, AL.switch_pads()
    for gate, lev in (("ga1", 0.30), ("ga2", 0.30), ("gao", 0.30), ("gb1", 0.90), ("gb2", 0.90),
                      ("gbo", 0.90)):
        xd, yl = oc[gate][0], OUT_YP1 - lev
        out.m1pad(xd, yl, gate)
        gx, gy = out.at(xd, yl)
        box(p, "via1", gx, gy, V1, V1, gate)
        xp = pads[gate][0]
        m2h(p, gy, gx, xp, gate)
        box(p, "via2", xp, gy, V2, V2, gate)
        box(p, "metal2", xp, gy, *M2P, gate)
        p.rect("metal3", xp - M3_W / 2, gy - 0.17, xp + M3_W / 2, top, gate)
    # swp: metal4 down to metal3 at its pin; nswp: metal4 along to the left edge, down to metal3
    ys, yn = out.Y(2.6), out.Y(3.4)
    end["swp"], end["nswp"] = ys, yn
    drop(p, SLOT[SLOTS["swp"]], ys, "swp", pad=True)
    p.rect("metal3", pads["swp"][0] - M3_W / 2, ys - 0.17, pads["swp"][0] + M3_W / 2, top, "swp")
    xv = 0.23
    h_line(p, "metal4", yn, xv, SLOT[SLOTS["nswp"]], "nswp", M4W, 0.17)
    drop(p, xv, yn, "nswp", pad=True)
    p.rect("metal3", pads["nswp"][0] - M3_W / 2, yn - 0.17, pads["nswp"][0] + M3_W / 2, top, "nswp")
    for gate in D.QUAD + D.SWAP:
        xp = pads[gate][0]
        pins[gate] = ("metal3", xp - M3_W / 2, top - 0.40, xp + M3_W / 2, top)

    # ---- the metal4 tracks
    for net, y0 in start.items():
        m4v(p, SLOT[SLOTS[net]], y0, end[net], net)
    return pins


# ---------------------------------------------------------------- ports and the Magic script
NAME = D.NAME
OUTPUTS = [f"{NAME}.mag", f"{NAME}.gds"]


def port(s, name, layer, x0, y0, x1, y1):
    s.cmd(f"box values {fmt(x0)}um {fmt(y0)}um {fmt(x1)}um {fmt(y1)}um")
    s.cmd(f"label {name} center {layer}")
    s.cmd(f"port make {D.PORTS.index(name) + 1}")


def draw_cell(s):
    """Draws inscram_drv into the UL.Script s, its ports in the schematic's order; returns the Plan."""
    p = Painter(s)
    pl = Plan(p)
    pl.draw_devices()
    pins = route(pl)
    lowest = {}
    for y, net in pl.rails:
        lowest.setdefault(net, y)
    for name in D.PORTS:
        if name in pins:
            port(s, name, *pins[name])
        else:
            y = lowest[name]
            port(s, name, "metal1", 0, y - RAIL_M1, CELL_W, y + RAIL_M1)
    return pl


def build_script(outdir):
    body = UL.Script()
    body.cmd("foreach f {" + " ".join(OUTPUTS) + "} {file delete -force $f}")
    body.cmd(f"load {NAME} -silent")
    body.cmd("select top cell; erase *")
    draw_cell(body)
    body.cmd(f"save {NAME}")
    body.cmd(f"gds write {NAME}.gds")
    body.cmd("foreach f {" + " ".join(OUTPUTS) + "} {if {![file exists $f]} {error \"missing output $f\"}}")
    return UL.magic_script("cells/driver/layout.py", outdir, body, "DRIVER-LAYOUT")


def main(argv=None):
    return UL.layout_main(__doc__, "driver_layout.tcl", build_script, argv)


if __name__ == "__main__":
    sys.exit(main())
