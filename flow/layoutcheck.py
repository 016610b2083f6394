#!/usr/bin/env python3
"""Structural checks of a ringed unit-cell tile (GDS, SKY130 layer numbers).

  (a) guard ring: a closed p-tap ring (tap 65/44 under psdm 94/20, outside nwell) surrounds every
      device of the tile (every poly-over-diffusion gate); the ring is covered by li 67/20,
      carries licon 66/44 contacts on each of its four sides, and its metal1 carries the vss
      label of the tile.
  (b) dummy ring: the real cell (the instance that the tile's signal pins are wired to) is
      surrounded by 8 instances of the same cell with the same orientation on the 3x3 grid
      positions around it, each within MAX_GAP_UM of it.

Usage: python3 flow/layoutcheck.py GDS [--top CELL] [--ground vss] [--supplies vdda,vss]
Prints one line per check and exits 0 only when both pass; 1 when a check fails; 2 when the file
cannot be read. check_tile(path, ...) returns {"guard_ring": msg, "dummy_ring": msg} and raises
LayoutCheckError (with every failure) when a check fails.
"""
import argparse
import sys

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
def check_guard_ring(t, ground="vss"):
    gates = t.region(POLY) & t.region(DIFF)
    if gates.is_empty():
        raise LayoutCheckError("guard ring: the tile has no devices (no poly over diffusion)")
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
                               f"{gates.count()} device gates of the tile")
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


def check_tile(path, top=None, ground="vss", supplies=("vdda", "vss")):
    t = Tile(path, top)
    results, errors = {}, []
    for key, fn, args in (("guard_ring", check_guard_ring, (ground,)),
                          ("dummy_ring", check_dummy_ring, (tuple(supplies),))):
        try:
            results[key] = fn(t, *args)
        except LayoutCheckError as e:
            errors.append(str(e))
            results[key] = f"FAIL {e}"
    if errors:
        raise LayoutCheckError("; ".join(errors))
    return results


def main(argv=None):
    ap = argparse.ArgumentParser(description="Guard-ring and dummy-ring checks of a tile GDS")
    ap.add_argument("gds")
    ap.add_argument("--top", default=None)
    ap.add_argument("--ground", default="vss", help="label of the guard ring's net")
    ap.add_argument("--supplies", default="vdda,vss", help="labels that are not signal pins")
    args = ap.parse_args(argv)
    try:
        t = Tile(args.gds, args.top)
    except (OSError, LayoutCheckError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    failed = False
    for fn, arg in ((check_guard_ring, args.ground),
                    (check_dummy_ring, tuple(s for s in args.supplies.split(",") if s))):
        try:
            print(fn(t, arg))
        except LayoutCheckError as e:
            print(f"FAIL {e}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
