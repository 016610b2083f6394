"""The switch driver's layout check: that the cell tiles under the array's switch row, from its drawn
geometry (GDS, SKY130 layer numbers).

    python3 -m cells.driver.layoutcheck --gds GDS [--top inscram_drv]

Exit 0 when every check passes, 1 when one fails, 2 when the file cannot be read or has no such cell.
The sign-off (flow/signoff.py) runs it as the driver block's layout check.

The drivers sit side by side, one an element, under the array's switch row, and their eight outputs meet
the array's metal3 gate pins on its lower edge (cells/array/layout.py): the wires from every driver to its
switch cell are then the same straight lines. So, from the cell's shapes and labels alone:
  (a) pitch: the cell's bounding box is exactly the switch row's pitch wide (cells.array.layout.SWX) and
      starts at x = 0, y = 0;
  (b) outputs: each of ga1 gb1 ga2 gb2 gao gbo swp nswp is labelled once, on metal3, on a metal3 shape
      that reaches the cell's top edge, where it is M3_W wide and centred on the switch cell's pad of
      that gate (cells.array.layout.switch_pads), both exact on the 0.005 um grid (within half a step:
      one grid step off fails);
  (c) inputs: d1 d2 doff dsw clk each labelled once, on metal2 or metal3, on a shape that reaches the
      cell's lower edge;
  (d) supplies: vss, vddd and vdda each labelled on metal1, on a rail that runs across the whole width
      (so abutting cells join).
"""
from __future__ import annotations

import argparse
import sys

from cells.array import layout as AL
from cells.driver import design as D

try:
    import klayout.db as db
except ImportError as _e:   # the check cannot run without the klayout module: it fails
    db = None
    _IMPORT_ERROR = _e

GRID_UM = 0.005
METAL = {"metal1": 68, "metal2": 69, "metal3": 70}
DRAWING, LABEL, PIN = 20, 5, 16
INPUTS = D.DATA + ["clk"]
OUTPUTS = D.QUAD + D.SWAP
SUPPLIES = ["vss", "vddd", "vdda"]


class DriverLayoutError(Exception):
    pass


class Cell:
    def __init__(self, path, top: str = D.NAME):
        if db is None:
            raise DriverLayoutError(f"cannot import klayout.db ({_IMPORT_ERROR}); the layout check cannot run")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as e:
            raise DriverLayoutError(f"{path}: cannot read: {e}") from None
        if not self.layout.has_cell(top):
            raise DriverLayoutError(f"{path}: no cell {top!r}")
        self.top = self.layout.cell(top)
        self.dbu = self.layout.dbu
        self.box = self.top.dbbox()

    def region(self, layer: int) -> "db.Region":
        li = self.layout.find_layer(layer, DRAWING)
        if li is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(li)).merged()

    def labels(self) -> dict[str, list[tuple[int, db.Point]]]:
        """{text: [(metal layer number, point in dbu)]} of every label on a metal's label or pin purpose."""
        out: dict[str, list] = {}
        for li in self.layout.layer_indexes():
            info = self.layout.get_info(li)
            if info.layer not in METAL.values() or info.datatype not in (LABEL, PIN):
                continue
            it = self.top.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    p = it.trans() * s.text.trans.disp
                    out.setdefault(s.text_string, []).append((info.layer, db.Point(p.x, p.y)))
                it.next()
        return out

    def um(self, v: int) -> float:
        return round(v * self.dbu, 6)


def _shape_at(cell: Cell, layer: int, pt) -> "db.Polygon":
    probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
    hit = [p for p in cell.region(layer).each() if not (db.Region(p) & probe).is_empty()]
    if len(hit) != 1:
        raise DriverLayoutError(f"{len(hit)} shapes of layer {layer}/{DRAWING} under the label at "
                                f"({cell.um(pt.x)}, {cell.um(pt.y)}) um")
    return hit[0]


def _one_label(labels, name, layers) -> tuple[int, "db.Point"]:
    got = [(ly, p) for ly, p in labels.get(name, []) if ly in layers]
    if len(got) != 1:
        raise DriverLayoutError(f"pin {name}: {len(got)} labels on layers {sorted(layers)}, not one")
    return got[0]


def check_pitch(cell: Cell) -> str:
    b = cell.box
    if abs(b.left) > 1e-9 or abs(b.bottom) > 1e-9 or abs(b.width() - AL.SWX) > GRID_UM / 2:
        raise DriverLayoutError(f"pitch: the cell's box is ({b.left:.3f}, {b.bottom:.3f}; {b.right:.3f}, "
                                f"{b.top:.3f}) um, not {AL.SWX} um wide from the origin")
    return f"pitch: ok, {b.width():.3f} x {b.height():.3f} um from the origin"


def check_outputs(cell: Cell) -> str:
    labels = cell.labels()
    top = cell.top.bbox().top
    pads = AL.switch_pads()
    errors, placed = [], []
    for g in OUTPUTS:
        try:
            _, pt = _one_label(labels, g, {METAL["metal3"]})
            poly = _shape_at(cell, METAL["metal3"], pt)
            edge = db.Region(poly) & db.Region(db.Box(cell.top.bbox().left, top - 2, cell.top.bbox().right, top))
            if edge.is_empty():
                raise DriverLayoutError("its metal3 does not reach the top edge")
            eb = edge.bbox()
            xc, w = cell.um(eb.left + eb.right) / 2, cell.um(eb.width())
            if abs(xc - pads[g][0]) > GRID_UM / 2 or abs(w - AL.M3_W) > GRID_UM / 2:
                raise DriverLayoutError(f"at the top edge its metal3 is {w:.3f} um wide at x = {xc:.3f} um, "
                                        f"the switch cell's pad is at {pads[g][0]:.3f} um ({AL.M3_W} um wide)")
            placed.append(f"{g} {xc:.3f}")
        except DriverLayoutError as e:
            errors.append(f"{g}: {e}")
    if errors:
        raise DriverLayoutError("outputs: " + "; ".join(errors))
    return "outputs: ok, on the top edge under the switch cell's pads (x um): " + ", ".join(placed)


def check_inputs(cell: Cell) -> str:
    labels = cell.labels()
    bottom = cell.top.bbox().bottom
    errors = []
    for x in INPUTS:
        try:
            ly, pt = _one_label(labels, x, {METAL["metal2"], METAL["metal3"]})
            if _shape_at(cell, ly, pt).bbox().bottom != bottom:
                raise DriverLayoutError("its shape does not reach the lower edge")
        except DriverLayoutError as e:
            errors.append(f"{x}: {e}")
    if errors:
        raise DriverLayoutError("inputs: " + "; ".join(errors))
    return f"inputs: ok, {' '.join(INPUTS)} on the lower edge"


def check_supplies(cell: Cell) -> str:
    labels = cell.labels()
    b = cell.top.bbox()
    errors = []
    for s in SUPPLIES:
        try:
            _, pt = _one_label(labels, s, {METAL["metal1"]})
            pb = _shape_at(cell, METAL["metal1"], pt).bbox()
            if pb.left != b.left or pb.right != b.right:
                raise DriverLayoutError(f"its metal1 runs from x = {cell.um(pb.left)} to {cell.um(pb.right)} um, "
                                        "not across the cell")
        except DriverLayoutError as e:
            errors.append(f"{s}: {e}")
    if errors:
        raise DriverLayoutError("supplies: " + "; ".join(errors))
    return f"supplies: ok, {' '.join(SUPPLIES)} rails across the cell"


CHECKS = (check_pitch, check_outputs, check_inputs, check_supplies)


def check(path, top: str = D.NAME) -> tuple[bool, list[str]]:
    """(all pass, one line a check). An unreadable file or a missing cell raises DriverLayoutError."""
    cell = Cell(path, top)
    ok, lines = True, []
    for fn in CHECKS:
        try:
            lines.append(fn(cell))
        except DriverLayoutError as e:
            ok = False
            lines.append(f"FAIL {e}")
    return ok, lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", default=D.NAME)
    a = ap.parse_args(argv)
    try:
        ok, lines = check(a.gds, a.top)
    except DriverLayoutError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
