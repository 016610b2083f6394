#!/usr/bin/env python3
"""Structural checks of a ringed unit-cell tile and of the array (GDS, SKY130 layer numbers).

  (a) guard ring: a closed p-tap ring (tap 65/44 under psdm 94/20, outside nwell) surrounds every
      device of the tile (every poly-over-diffusion gate); the ring is covered by li 67/20,
      carries licon 66/44 contacts on each of its four sides, and its metal1 carries the vss
      label of the tile.
  (b) dummy ring: the real cell (the instance that the tile's signal pins are wired to) is
      surrounded by 8 instances of the same cell with the same orientation on the 3x3 grid
      positions around it, each within MAX_GAP_UM of it.

Structural checks of the array (check_array; top cell inscram_array), from its drawn geometry only
(instance positions, shapes and labels of the GDS; neither the floor plan nor instance names):
  (a) guard ring: as (a) above, around every device of the array.
  (b) dummy ring: the instances of the unit source inscram_usrc and the dummy inscram_udummy placed in
      the top cell sit on one pitch grid (pitch and grid from their placed bounding-box centres); the
      outermost ring of grid positions around them all is complete and holds dummies only, and every
      live unit (inscram_usrc) has all 8 neighbours present (live or dummy). The two cells share
      one bounding box, so their centres compare like with like; cells of different boxes would put
      one of them off the grid, and the check fails.
  (c) centroid: each live unit's drain (the metal2 pad under the cell's cm label) is traced through the
      drawn metal (metal1 to metal5 and the vias between them, merged, until the net stops growing). A
      drain net that reaches the cm landing of one switch cell inscram_sw (its cm label, metal4) belongs
      to that switch's element, named by the top-level gate labels (<gate>_<element>, metal3) under the
      switch cell's x span; a drain net that reaches the vbn pin (metal1) of the unit sources is the
      bias replica's group "bias". A drain net that reaches neither, or more than one of them, fails,
      and so does a switch cell that no unit reaches. Every group's centroid (the mean of its units'
      placed bounding-box centres) must lie within CENTROID_TOL_UM of the centre of the bounding box of
      all unit and dummy instances.

Usage: python3 flow/layoutcheck.py GDS [--top CELL] [--kind auto|tile|array] [--ground vss]
       [--supplies vdda,vss]
Prints one line per check and exits 0 only when all pass; 1 when a check fails; 2 when the file
cannot be read or has no such top cell. The array checks run when the top cell is inscram_array
(--kind auto, the default) or with --kind array; the tile checks otherwise.
check_tile(path, ...) returns {"guard_ring": msg, "dummy_ring": msg} and raises LayoutCheckError (with
every failure) when a check fails; check_array(path, ...) returns {"guard_ring": msg, "dummy_ring": msg,
"centroid": msg} and raises LayoutCheckError (every failure, and the three results in its `results`).
"""
import argparse
import sys
from collections import Counter
from fractions import Fraction

try:
    import klayout.db as db
except ImportError as _e:  # the check cannot run without the klayout module: fail
    if __name__ == "__main__":
        print(f"error: cannot import klayout.db ({_e}); the layout check cannot run",
              file=sys.stderr)
        sys.exit(2)
    raise

TAP, PSDM, NWELL = (65, 44), (94, 20), (64, 20)
DIFF, POLY = (65, 20), (66, 20)
LICON = (66, 44)
# conducting layers bottom to top: (metal, via above it)
STACK = [((67, 20), (67, 44)), ((68, 20), (68, 44)), ((69, 20), (69, 44)), ((70, 20), (70, 44)),
         ((71, 20), (71, 44)), ((72, 20), None)]
# label layers: text / pin purposes of li and metals -> the drawing layer they mark
LABEL_LAYERS = {(67, 5): (67, 20), (67, 16): (67, 20), (68, 5): (68, 20), (68, 16): (68, 20),
                (69, 5): (69, 20), (69, 16): (69, 20), (70, 5): (70, 20), (70, 16): (70, 20),
                (71, 5): (71, 20), (71, 16): (71, 20), (72, 5): (72, 20), (72, 16): (72, 20)}


# largest gap between the real cell's bounding box and a dummy's for the dummy to count as a
# neighbour (the cell's drawn shapes may stop short of its abutment pitch)
MAX_GAP_UM = 1.0


class LayoutCheckError(Exception):
    """A structural check of the tile failed."""


class Tile:
    def __init__(self, path, top=None):
        self.ly = db.Layout()
        self._cache = {}
        try:
            self.ly.read(path)
        except Exception as e:  # klayout raises RuntimeError for unreadable files
            raise OSError(f"cannot read {path}: {e}") from None
        if top is None:
            tops = self.ly.top_cells()
            if len(tops) != 1:
                raise LayoutCheckError(f"{path}: {len(tops)} top cells; name one with --top")
            self.top = tops[0]
        else:
            self.top = self.ly.cell(top)
            if self.top is None:
                raise LayoutCheckError(f"{path}: no cell {top!r}")

    def layer(self, ld):
        return self.ly.find_layer(ld[0], ld[1])

    def region(self, ld, cell=None, flat=True):
        """Merged region of layer ld in cell (default top): all levels, or the cell's own shapes."""
        cell = self.top if cell is None else cell
        key = (ld, cell.cell_index(), flat)
        if key not in self._cache:
            li = self.layer(ld)
            if li is None:
                reg = db.Region()
            elif flat:
                reg = db.Region(cell.begin_shapes_rec(li)).merged()
            else:
                reg = db.Region(cell.shapes(li)).merged()
            self._cache[key] = reg
        return self._cache[key].dup()

    def texts(self, cell=None):
        """(text, drawing layer, point) of the labels placed in cell itself."""
        cell = self.top if cell is None else cell
        out = []
        for ld, draw in LABEL_LAYERS.items():
            li = self.layer(ld)
            if li is None:
                continue
            for sh in cell.shapes(li).each():
                if sh.is_text():
                    out.append((sh.text_string, draw, sh.text.trans.disp))
        return out


def _dot(v):
    """Region of a 2 x 2 dbu box at the label position v."""
    return db.Region(db.Box(v.x - 1, v.y - 1, v.x + 1, v.y + 1))


# ---------------------------------------------------------------- (a) guard ring
def check_guard_ring(t, ground="vss", what="tile"):
    gates = t.region(POLY) & t.region(DIFF)
    if gates.is_empty():
        raise LayoutCheckError(f"guard ring: the {what} has no devices (no poly over diffusion)")
    ptap = ((t.region(TAP) & t.region(PSDM)) - t.region(NWELL)).merged()
    li = t.region(STACK[0][0])
    licon = t.region(LICON)
    m1 = t.region(STACK[1][0])
    found = None
    for poly in ptap.each():
        if poly.holes() == 0:
            continue
        for h in range(poly.holes()):
            hole = db.Region(db.Polygon(list(poly.each_point_hole(h))))
            if (gates - hole).is_empty():
                found = poly
                break
        if found is not None:
            break
    if found is None:
        raise LayoutCheckError("guard ring: no closed p-tap ring (tap under psdm) surrounds all "
                               f"{gates.count()} device gates of the {what}")
    ring = db.Region(found)
    if not (ring - li).is_empty():
        raise LayoutCheckError("guard ring: the p-tap ring is not fully covered by li")
    box = found.bbox()
    band = min(box.width(), box.height()) // 4
    sides = {"bottom": db.Box(box.left, box.bottom, box.right, box.bottom + band),
             "top": db.Box(box.left, box.top - band, box.right, box.top),
             "left": db.Box(box.left, box.bottom, box.left + band, box.top),
             "right": db.Box(box.right - band, box.bottom, box.right, box.top)}
    for side, b in sides.items():
        if (licon & ring & db.Region(b)).is_empty():
            raise LayoutCheckError(f"guard ring: no contacts on the {side} side of the p-tap ring")
    ring_m1 = m1.interacting(ring)
    labelled = False
    for text, draw, pt in t.texts():
        if text == ground and draw == STACK[1][0]:
            if ring_m1.interacting(_dot(pt)).count():
                labelled = True
    if not labelled:
        raise LayoutCheckError(f"guard ring: the ring's metal1 does not carry the {ground} label")
    return (f"guard ring: ok, closed p-tap ring {box.width() * t.ly.dbu:.2f} x "
            f"{box.height() * t.ly.dbu:.2f} um around {gates.count()} gates")


# ---------------------------------------------------------------- (b) dummy ring
def _top_nets(t, supplies):
    """Top-level conductors reached from each signal label of the top cell: label -> {layer: Region}."""
    own = {}
    for metal, via in STACK:
        own[metal] = t.region(metal, flat=False)
        if via:
            own[via] = t.region(via, flat=False)
    nets = {}
    for text, draw, pt in t.texts():
        if text in supplies:
            continue
        seed = _dot(pt)
        net = {ld: db.Region() for ld in own}
        net[draw] = own[draw].interacting(seed)
        while True:
            size = sum(r.count() for r in net.values())
            for i, (metal, via) in enumerate(STACK):
                if via:
                    upper = STACK[i + 1][0]
                    net[via] = own[via].interacting(net[metal]) + own[via].interacting(net[upper])
                    net[via].merge()
                    net[metal] = (net[metal] + own[metal].interacting(net[via])).merged()
                    net[upper] = (net[upper] + own[upper].interacting(net[via])).merged()
            if sum(r.count() for r in net.values()) == size:
                break
        nets[text] = net
    return nets


def _instances(t):
    """(cell, ICplxTrans) of every placement in the top cell, arrays expanded."""
    out = []
    for inst in t.top.each_inst():
        for tr in inst.cell_inst.each_cplx_trans():
            out.append((inst.cell, tr))
    return out


def _touches(t, net, cell, tr):
    """True when a top-level conductor of net connects to the instance (cell, tr)."""
    for i, (metal, via) in enumerate(STACK):
        inst_metal = t.region(metal, cell).transformed(tr)
        if net[metal].interacting(inst_metal).count():
            return True
        if via:
            inst_via = t.region(via, cell).transformed(tr)
            if net[via].interacting(inst_via).count():
                return True
            upper = t.region(STACK[i + 1][0], cell).transformed(tr)
            if net[via].interacting(inst_metal).count() or net[via].interacting(upper).count():
                return True
    return False


def check_dummy_ring(t, supplies=("vdda", "vss")):
    insts = [(c, tr) for c, tr in _instances(t)
             if not (t.region(POLY, c) & t.region(DIFF, c)).is_empty()]
    if not insts:
        raise LayoutCheckError("dummy ring: the tile places no cell with devices")
    nets = _top_nets(t, supplies)
    if not nets:
        raise LayoutCheckError("dummy ring: the tile has no signal pin labels to find the real cell")
    reached = set()
    for name, net in nets.items():
        hit = [k for k, (c, tr) in enumerate(insts) if _touches(t, net, c, tr)]
        if len(hit) != 1:
            raise LayoutCheckError(f"dummy ring: signal pin {name!r} reaches {len(hit)} cell "
                                   "instances, not exactly one real cell")
        reached.add(hit[0])
    if len(reached) != 1:
        raise LayoutCheckError(f"dummy ring: the signal pins reach {len(reached)} different "
                               "instances, not one real cell")
    real = reached.pop()
    rcell, rtr = insts[real]
    same = [tr for k, (c, tr) in enumerate(insts) if k != real and c.cell_index() == rcell.cell_index()]
    orient = [tr for tr in same if tr.rot() == rtr.rot() and tr.is_mirror() == rtr.is_mirror()]
    rd = rtr.disp
    bbox = rcell.bbox()
    # pitch: nearest instance of the cell to the right / above the real one
    right = [tr.disp.x - rd.x for tr in orient if tr.disp.y == rd.y and tr.disp.x > rd.x]
    above = [tr.disp.y - rd.y for tr in orient if tr.disp.x == rd.x and tr.disp.y > rd.y]
    if not right or not above:
        raise LayoutCheckError(f"dummy ring: the real cell {rcell.name} is not surrounded by 8 "
                               "dummies of the same cell (no neighbour to its right or above)")
    dx, dy = min(right), min(above)
    gap = round(MAX_GAP_UM / t.ly.dbu)
    if dx - bbox.width() > gap or dy - bbox.height() > gap:
        raise LayoutCheckError("dummy ring: the neighbours are not next to the real cell "
                               f"(pitch {dx * t.ly.dbu:.3f} x {dy * t.ly.dbu:.3f} um, cell "
                               f"{bbox.width() * t.ly.dbu:.3f} x {bbox.height() * t.ly.dbu:.3f} um, "
                               f"more than {MAX_GAP_UM} um apart)")
    have = {(tr.disp.x - rd.x, tr.disp.y - rd.y) for tr in orient}
    missing = [(i, j) for j in (-1, 0, 1) for i in (-1, 0, 1)
               if (i, j) != (0, 0) and (i * dx, j * dy) not in have]
    if missing:
        raise LayoutCheckError(f"dummy ring: the real cell {rcell.name} is not surrounded by 8 "
                               f"dummies of the same cell; missing grid positions {missing}")
    return (f"dummy ring: ok, real cell {rcell.name} at the centre of a 3x3 grid of the same "
            f"cell, pitch {dx * t.ly.dbu:.3f} x {dy * t.ly.dbu:.3f} um")


def _run_checks(t, checks):
    """Runs every (key, function, args) on the tile; {key: message}, or LayoutCheckError with every failure
    (the messages of all checks on its `results`)."""
    results, errors = {}, []
    for key, fn, args in checks:
        try:
            results[key] = fn(t, *args)
        except LayoutCheckError as e:
            errors.append(str(e))
            results[key] = f"FAIL {e}"
    if errors:
        err = LayoutCheckError("; ".join(errors))
        err.results = results
        raise err
    return results


def check_tile(path, top=None, ground="vss", supplies=("vdda", "vss")):
    return _run_checks(Tile(path, top), (("guard_ring", check_guard_ring, (ground,)),
                                         ("dummy_ring", check_dummy_ring, (tuple(supplies),))))


# ================================================================ the array
ARRAY_TOP = "inscram_array"
USRC, UDUMMY, SWITCH = "inscram_usrc", "inscram_udummy", "inscram_sw"
DRAIN_PIN = "cm"      # the unit source's drain pad (metal2)
VBN_PIN = "vbn"       # the unit source's vbn gate pin (metal1), on the bias net
SW_CM_PIN = "cm"      # the switch cell's cm landing (metal4)
GATE_LAYER = STACK[3][0]          # metal3: the switch cell's gate pins and the array's gate labels
# The conductors the drain trace follows: metal1 to metal5 and via1 to via4. It does not go down through
# mcon into li, where the devices' contacts sit.
TRACE = STACK[1:]

# Centroid tolerance. The generator places every unit at an exact multiple of one pitch on the 0.005 um
# manufacturing grid, and each group's positions are symmetric about the centre; the offsets are computed
# here in exact fractions of the database unit, so a correct layout gives exactly zero. The tolerance, two
# steps of the manufacturing grid, only admits a centre that falls between grid points (an extent of an
# odd number of grid steps) or a cell one grid step off; the smallest real misplacement, one unit of a
# 4-unit group moved by one position of the array's pitch grid, shifts its centroid by a quarter pitch
# (5.30 / 4 = 1.3 um), more than 100 times the tolerance. A group passes when its centroid's distance
# from the centre is at most the tolerance.
CENTROID_TOL_UM = 0.01


def _exact(v):
    """An exact fraction of a number (a float as its shortest decimal)."""
    if isinstance(v, (int, Fraction)):
        return Fraction(v)
    return Fraction(repr(float(v)))


def _instances_of(t, name):
    """[(cell, ICplxTrans)] of the placements of cell `name` in the top cell itself, arrays expanded."""
    return [(c, tr) for c, tr in _instances(t) if c.name == name]


def _centre2(cell, tr):
    """Doubled centre (x, y in dbu, integers) of the placed bounding box of the instance."""
    b = cell.bbox().transformed(tr)
    return (b.left + b.right, b.bottom + b.top)


def _pin(t, cell, name, layer):
    """The point of the label `name` on `layer` in `cell` itself; LayoutCheckError when there is none or more."""
    pts = [pt for text, draw, pt in t.texts(cell) if text == name and draw == layer]
    if len(pts) != 1:
        raise LayoutCheckError(f"cell {cell.name} has {len(pts)} labels {name!r} on layer "
                               f"{layer[0]}/{layer[1]}, not one")
    return db.Point(pts[0].x, pts[0].y)   # a point (a label's displacement is a vector: no shift)


def _mode(values):
    """The most frequent value (the smallest of the most frequent ones)."""
    c = Counter(values)
    top = max(c.values())
    return min(v for v, n in c.items() if n == top)


def _grid_pitch(vals):
    """The pitch of doubled coordinates: the most frequent step between distinct neighbouring values."""
    d = sorted(set(vals))
    steps = [b - a for a, b in zip(d, d[1:])]
    return _mode(steps) if steps else None


class _Grid:
    """The pitch grid of the unit and dummy instances, from their placed bounding-box centres."""

    def __init__(self, t, units, dummies):
        self.dbu = _exact(t.ly.dbu)
        self.errors = []
        cells = [(USRC, c) for c in units] + [(UDUMMY, c) for c in dummies]
        xs = [c[0] for _, c in cells]
        ys = [c[1] for _, c in cells]
        self.px, self.py = _grid_pitch(xs), _grid_pitch(ys)
        if not self.px or not self.py:
            raise LayoutCheckError("dummy ring: the unit and dummy instances do not span two rows and two "
                                   "columns; no pitch grid")
        rx, ry = _mode([x % self.px for x in xs]), _mode([y % self.py for y in ys])
        on = [(n, c) for n, c in cells if c[0] % self.px == rx and c[1] % self.py == ry]
        for n, c in cells:
            if c[0] % self.px != rx or c[1] % self.py != ry:
                self.errors.append(f"{n} at {self.um(c)} um is off the pitch grid")
        self.x0 = min(c[0] for _, c in on)
        self.y0 = min(c[1] for _, c in on)
        self.nc = (max(c[0] for _, c in on) - self.x0) // self.px + 1
        self.nr = (max(c[1] for _, c in on) - self.y0) // self.py + 1
        self.at = {}
        for n, c in on:
            k = self.index(c)
            if k in self.at:
                self.errors.append(f"two instances at grid position {self.name(k)}")
            self.at[k] = n

    def index(self, c):
        return ((c[0] - self.x0) // self.px, (c[1] - self.y0) // self.py)

    def um(self, c):
        return f"({float(c[0] * self.dbu / 2):.3f}, {float(c[1] * self.dbu / 2):.3f})"

    def name(self, k):
        """Grid position k (column, row from the lower left) as (i, j) about the grid's centre, with its
        centre in um."""
        i = Fraction(2 * k[0] - (self.nc - 1), 2)
        j = Fraction(2 * k[1] - (self.nr - 1), 2)
        c = (self.x0 + k[0] * self.px, self.y0 + k[1] * self.py)
        return f"({float(i):g}, {float(j):g}) at {self.um(c)} um"


def _units_and_dummies(t):
    units = [_centre2(c, tr) for c, tr in _instances_of(t, USRC)]
    dummies = [_centre2(c, tr) for c, tr in _instances_of(t, UDUMMY)]
    return units, dummies


def check_array_dummy_ring(t):
    units, dummies = _units_and_dummies(t)
    if not units:
        raise LayoutCheckError(f"dummy ring: the top cell places no live unit {USRC}")
    if not dummies:
        raise LayoutCheckError(f"dummy ring: the top cell places no dummy {UDUMMY}")
    g = _Grid(t, units, dummies)
    errors = list(g.errors)
    if g.nc < 3 or g.nr < 3:
        errors.append(f"the grid is {g.nc} x {g.nr} positions, too small for a ring around anything")
    ring = [(c, r) for r in range(g.nr) for c in range(g.nc)
            if c in (0, g.nc - 1) or r in (0, g.nr - 1)]
    missing = [k for k in ring if k not in g.at]
    live_ring = [k for k in ring if g.at.get(k) == USRC]
    if missing:
        errors.append("the outer ring lacks a dummy at grid position(s) " +
                      ", ".join(g.name(k) for k in missing))
    if live_ring:
        errors.append(f"the outer ring holds live units ({USRC}) at grid position(s) " +
                      ", ".join(g.name(k) for k in live_ring))
    lonely = []
    for k, n in sorted(g.at.items(), key=lambda kv: (kv[0][1], kv[0][0])):
        if n != USRC:
            continue
        gaps = [(k[0] + di, k[1] + dj) for dj in (-1, 0, 1) for di in (-1, 0, 1)
                if (di, dj) != (0, 0) and (k[0] + di, k[1] + dj) not in g.at]
        if gaps:
            lonely.append(f"{g.name(k)} (missing {', '.join(g.name(m) for m in gaps)})")
    if lonely:
        errors.append("live unit(s) without all 8 neighbours: " + "; ".join(lonely))
    if errors:
        raise LayoutCheckError("dummy ring: " + "; ".join(errors))
    inner = sum(1 for k, n in g.at.items() if n == UDUMMY and k not in ring)
    return (f"dummy ring: ok, {g.nc} x {g.nr} grid of pitch {float(g.px * g.dbu / 2):.3f} x "
            f"{float(g.py * g.dbu / 2):.3f} um, outer ring of {len(ring)} dummies complete, "
            f"{len(units)} live units each with its 8 neighbours ({inner} inner dummies)")


def _conductors(t):
    return {ld: t.region(ld) for metal, via in TRACE for ld in ((metal, via) if via else (metal,))}


def trace_net(layers, seed_layer, seed):
    """The conductors connected to the region `seed` on `seed_layer`: {layer: merged Region}, grown
    through the vias of TRACE until nothing is added."""
    net = {ld: db.Region() for ld in layers}
    net[seed_layer] = layers[seed_layer].interacting(seed)
    size = -1
    while True:
        for i, (metal, via) in enumerate(TRACE):
            if not via:
                continue
            upper = TRACE[i + 1][0]
            net[via] = (layers[via].overlapping(net[metal]) +
                        layers[via].overlapping(net[upper])).merged()
            net[metal] = (net[metal] + layers[metal].overlapping(net[via])).merged()
            net[upper] = (net[upper] + layers[upper].overlapping(net[via])).merged()
        now = sum(r.count() for r in net.values())
        if now == size:
            return net
        size = now


def group_units(t):
    """Groups the live units by the net of their drains. Returns (groups, errors): groups maps a group
    name (element or "bias"), in the switch cells' order from the left and then "bias", to the doubled
    centres of its units' placed bounding boxes; errors lists every unit or switch cell that could not be
    decided."""
    usrc = t.ly.cell(USRC)
    units = _instances_of(t, USRC)
    if usrc is None or not units:
        raise LayoutCheckError(f"centroid: the top cell places no live unit {USRC}")
    metal1, metal2, metal4 = TRACE[0][0], TRACE[1][0], TRACE[3][0]
    drain = _pin(t, usrc, DRAIN_PIN, metal2)
    vbn = _pin(t, usrc, VBN_PIN, metal1)
    switches = sorted(_instances_of(t, SWITCH), key=lambda ct: _centre2(*ct))
    if not switches:
        raise LayoutCheckError(f"centroid: the top cell places no switch cell {SWITCH}")
    sw = switches[0][0]
    cm = _pin(t, sw, SW_CM_PIN, metal4)
    pins = {text for text, draw, _ in t.texts(sw) if draw == GATE_LAYER}
    errors = []
    # each switch cell's element: the suffix of the top-level gate labels under its x span
    labels = [(text, pt) for text, draw, pt in t.texts() if draw == GATE_LAYER]
    names = []
    for c, tr in switches:
        b = c.bbox().transformed(tr)
        found = {text.split("_", 1)[1] for text, pt in labels
                 if "_" in text and text.split("_", 1)[0] in pins and b.left <= pt.x <= b.right}
        if len(found) != 1:
            errors.append(f"switch cell at x {b.left * t.ly.dbu:.3f} um has gate labels of "
                          f"{len(found)} elements {sorted(found)} under it, not one")
        names.append(found.pop() if len(found) == 1 else None)
    dup = sorted({n for n in names if n is not None and names.count(n) > 1})
    if dup:
        errors.append(f"several switch cells carry the gate labels of {dup}")
    layers = _conductors(t)
    cm_dots = [_dot(tr * cm) for _, tr in switches]
    vbn_dots = db.Region()
    for _, tr in units:
        vbn_dots.insert(db.Box(tr * vbn - db.Vector(1, 1), tr * vbn + db.Vector(1, 1)))
    drains = [_dot(tr * drain) for _, tr in units]
    group_of = [None] * len(units)
    reached = set()
    for k, (c, tr) in enumerate(units):
        if group_of[k] is not None:
            continue
        net = trace_net(layers, metal2, drains[k])
        if net[metal2].is_empty():
            errors.append(f"{USRC} at {_um2(t, _centre2(c, tr))} um has no metal2 under its "
                          f"{DRAIN_PIN} label")
            group_of[k] = "?"
            continue
        hit = [s for s, d in enumerate(cm_dots) if not net[metal4].interacting(d).is_empty()]
        on_vbn = not net[metal1].interacting(vbn_dots).is_empty()
        members = [m for m in range(len(units))
                   if group_of[m] is None and not net[metal2].interacting(drains[m]).is_empty()]
        where = ", ".join(_um2(t, _centre2(*units[m])) for m in members)
        if len(hit) + on_vbn != 1:
            what = [f"the cm landing of {names[s] or 'an unnamed switch cell'}" for s in hit]
            what += ["the vbn net"] if on_vbn else []
            errors.append(f"the drain net of {len(members)} unit(s) at {where} um reaches "
                          + (" and ".join(what) if what else "no switch cell's cm landing and not "
                             "the vbn net"))
            g = "?"
        else:
            g = "bias" if on_vbn else names[hit[0]] or "?"
            if hit:
                reached.add(hit[0])
        for m in members:
            group_of[m] = g
    for s, (c, tr) in enumerate(switches):
        if s not in reached and names[s] is not None:
            errors.append(f"no live unit's drain reaches the switch cell of {names[s]}")
    order = [n for n in names if n is not None] + ["bias"]
    groups = {}
    for g in order:
        pts = [_centre2(*units[m]) for m in range(len(units)) if group_of[m] == g]
        if pts:
            groups[g] = pts
    return groups, errors


def _um2(t, c):
    return f"({c[0] * t.ly.dbu / 2:.3f}, {c[1] * t.ly.dbu / 2:.3f})"


def judge_centroids(groups, centre, tol_um=CENTROID_TOL_UM):
    """groups: {name: [(x, y), ...]} unit centres in um, centre: (x, y) in um (numbers; floats are taken
    as their shortest decimals). Returns {name: (dx, dy, units, ok)}: the centroid's offset from the
    centre (exact fractions, um) and whether it lies within tol_um of it (distance, inclusive)."""
    tol = _exact(tol_um)
    cx, cy = (_exact(v) for v in centre)
    out = {}
    for name, pts in groups.items():
        if not pts:
            raise LayoutCheckError(f"centroid: group {name} has no units")
        n = len(pts)
        dx = sum(_exact(p[0]) for p in pts) / n - cx
        dy = sum(_exact(p[1]) for p in pts) / n - cy
        out[name] = (dx, dy, n, dx * dx + dy * dy <= tol * tol)
    return out


def centroid_offsets(t):
    """(judged, centre in um, errors): judge_centroids on the traced groups of the array, about the
    centre of the bounding box of all unit and dummy instances."""
    groups, errors = group_units(t)
    dbu = _exact(t.ly.dbu)
    boxes = [c.bbox().transformed(tr) for name in (USRC, UDUMMY) for c, tr in _instances_of(t, name)]
    left, right = min(b.left for b in boxes), max(b.right for b in boxes)
    bottom, top = min(b.bottom for b in boxes), max(b.top for b in boxes)
    centre = ((left + right) * dbu / 2, (bottom + top) * dbu / 2)
    um = {g: [(x * dbu / 2, y * dbu / 2) for x, y in pts] for g, pts in groups.items()}
    return judge_centroids(um, centre), centre, errors


def _group(g, v):
    """A group, its unit count and its centroid's offset, for the messages."""
    return (f"{g} ({v[2]} unit{'s' if v[2] != 1 else ''}) "
            f"({float(v[0]):+.4f}, {float(v[1]):+.4f}) um")


def check_array_centroid(t):
    try:
        judged, centre, errors = centroid_offsets(t)
    except LayoutCheckError as e:   # e.g. a cell without its pin label: the grouping cannot be decided
        raise LayoutCheckError(str(e) if str(e).startswith("centroid:") else f"centroid: {e}") from None
    bad = [g for g, v in judged.items() if not v[3]]
    if bad:
        errors.append(f"beyond {CENTROID_TOL_UM} um of the array centre: " +
                      "; ".join(_group(g, judged[g]) for g in bad))
    if errors:
        raise LayoutCheckError("centroid: " + "; ".join(errors))
    return (f"centroid: ok, {len(judged)} groups within {CENTROID_TOL_UM} um of the array centre "
            f"({float(centre[0]):.3f}, {float(centre[1]):.3f}) um: " +
            "; ".join(_group(g, v) for g, v in judged.items()))


def check_array(path, top=ARRAY_TOP, ground="vss"):
    return _run_checks(Tile(path, top), (("guard_ring", check_guard_ring, (ground, "array")),
                                         ("dummy_ring", check_array_dummy_ring, ()),
                                         ("centroid", check_array_centroid, ())))


def main(argv=None):
    ap = argparse.ArgumentParser(description="Guard-ring, dummy-ring (and, for the array, centroid) "
                                             "checks of a tile or array GDS")
    ap.add_argument("gds")
    ap.add_argument("--top", default=None)
    ap.add_argument("--kind", choices=("auto", "tile", "array"), default="auto",
                    help=f"which checks: the array's when the top cell is {ARRAY_TOP} (auto) or forced")
    ap.add_argument("--ground", default="vss", help="label of the guard ring's net")
    ap.add_argument("--supplies", default="vdda,vss", help="labels that are not signal pins (tile)")
    args = ap.parse_args(argv)
    try:
        t = Tile(args.gds, args.top)
    except (OSError, LayoutCheckError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if args.kind == "array" or (args.kind == "auto" and t.top.name == ARRAY_TOP):
        checks = ((check_guard_ring, (args.ground, "array")), (check_array_dummy_ring, ()),
                  (check_array_centroid, ()))
    else:
        checks = ((check_guard_ring, (args.ground,)),
                  (check_dummy_ring, (tuple(s for s in args.supplies.split(",") if s),)))
    failed = False
    for fn, fargs in checks:
        try:
            print(fn(t, *fargs))
        except LayoutCheckError as e:
            print(f"FAIL {e}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
