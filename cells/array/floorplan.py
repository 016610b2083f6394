"""The array's floor plan as data: which unit source sits at which grid position, shared by the schematic
generator (cells/array/gen.py: the dummies' count and the element of each unit), the layout
(cells/array/layout.py) and the gradient study. Plain python3, no Hdl21.

The current sources of the array are unit sources (one M1 and one M2, `inscram_usrc`), apart from the
switches: 67 units for the 18 elements (b0 1, b1 2, u1..u15 and aux 4 each) and 4 units of the bias
replica (drains on vbn). They sit on a 9 x 9 core grid, positions (i, j) with i, j in -4..4 around the
centre (0, 0), inside a ring of dummy units (i or j = +-5), 11 x 11 positions in all.

Common centroid: each weight-4 element takes one quad of positions symmetric about the centre, either
{(+-a, +-b)} (a, b in 1..4) or the axis quad {(+-a, 0), (0, +-a)}; its centroid is the centre for any
row and column pitch. b0 takes the centre; b1 takes (-1, 0) and (1, 0); the bias replica takes a quad
too. The 20 quads of the core give 17 to the 16 weight-4 elements and the bias; the three left over
(the axis quad a = 1 without b1's two, the axis quad a = 4 and the corner quad (4, 4)) are inner dummies.

Order: the thermometer (DEM off) takes u1, u2, ... in turn, so a quadratic (bowl) gradient, which a
centroid does not cancel, adds up along the code as the quads' radii do. The 17 quads are sorted by
squared radius (in grid steps); the bias takes the median one, and u1..u15, aux take the rest
alternately from the inner and the outer end, so the running sum of (r^2 - mean) stays small.

The plain row-by-row placement (`row_by_row`) fills the core from the bottom-left corner, row by row,
in the model's order (b0, b1, u1..u15, aux, bias), dummies last; the gradient study compares the two.
"""
from __future__ import annotations

from cells.array.design import ELEMENT_WEIGHTS, ELEMENTS

HALF = 4                 # core positions -HALF..HALF in each direction
RING = HALF + 1          # the dummy ring's index
BIAS = "bias"
DUMMY = "dummy"
GROUPS = ELEMENTS + [BIAS]   # every group of live units, in the model's order then the bias


def core_positions() -> list[tuple[int, int]]:
    return [(i, j) for j in range(-HALF, HALF + 1) for i in range(-HALF, HALF + 1)]


def ring_positions() -> list[tuple[int, int]]:
    """The dummy ring, counter-clockwise from the bottom-left corner."""
    out = [(i, -RING) for i in range(-RING, RING + 1)]
    out += [(RING, j) for j in range(-RING + 1, RING + 1)]
    out += [(i, RING) for i in range(RING - 1, -RING - 1, -1)]
    out += [(-RING, j) for j in range(RING - 1, -RING, -1)]
    return out


def quad(a: int, b: int) -> list[tuple[int, int]]:
    """The four positions symmetric about the centre: (+-a, +-b) for a, b > 0, or the axis quad for b = 0."""
    if b == 0:
        return [(a, 0), (-a, 0), (0, a), (0, -a)]
    return [(a, b), (-a, b), (-a, -b), (a, -b)]


def _radius2(q: tuple[int, int]) -> int:
    return q[0] ** 2 + q[1] ** 2


def common_centroid() -> dict[tuple[int, int], str]:
    """Grid position -> group (element name, 'bias' or 'dummy') for the whole 11 x 11 grid."""
    place: dict[tuple[int, int], str] = {(0, 0): "b0", (-1, 0): "b1", (1, 0): "b1",
                                         (0, 1): DUMMY, (0, -1): DUMMY}
    spare = [(4, 0), (4, 4)]
    quads = [(a, b) for a in range(1, HALF + 1) for b in range(1, HALF + 1)] + \
            [(a, 0) for a in range(2, HALF + 1)]
    used = sorted((q for q in quads if q not in spare), key=lambda q: (_radius2(q), q))
    for q in spare:
        for p in quad(*q):
            place[p] = DUMMY
    bias_q = used.pop(len(used) // 2)
    for p in quad(*bias_q):
        place[p] = BIAS
    fours = [e for e, w in zip(ELEMENTS, ELEMENT_WEIGHTS) if w == 4]
    order = []
    lo, hi = 0, len(used) - 1
    while lo <= hi:
        order.append(used[lo])
        lo += 1
        if lo <= hi:
            order.append(used[hi])
            hi -= 1
    for e, q in zip(fours, order):
        for p in quad(*q):
            place[p] = e
    for p in ring_positions():
        place[p] = DUMMY
    _check(place)
    return place


def row_by_row() -> dict[tuple[int, int], str]:
    """The plain placement: the core filled row by row from the bottom-left, the model's order, then the
    bias, then dummies; the same dummy ring."""
    units = [e for e, w in zip(ELEMENTS, ELEMENT_WEIGHTS) for _ in range(w)] + [BIAS] * 4
    place = {}
    for k, p in enumerate(core_positions()):
        place[p] = units[k] if k < len(units) else DUMMY
    for p in ring_positions():
        place[p] = DUMMY
    _check(place)
    return place


def _check(place: dict[tuple[int, int], str]) -> None:
    want = {e: w for e, w in zip(ELEMENTS, ELEMENT_WEIGHTS)}
    want[BIAS] = 4
    for g, n in want.items():
        got = sum(1 for v in place.values() if v == g)
        if got != n:
            raise ValueError(f"floor plan: {g} has {got} units, not {n}")
    if len(place) != (2 * RING + 1) ** 2:
        raise ValueError(f"floor plan: {len(place)} positions, not {(2 * RING + 1) ** 2}")


def units_of(place: dict[tuple[int, int], str], group: str) -> list[tuple[int, int]]:
    """The positions of one group, in the floor plan's scan order (rows bottom to top, left to right)."""
    return sorted((p for p, g in place.items() if g == group), key=lambda p: (p[1], p[0]))


def dummy_count(place: dict[tuple[int, int], str] | None = None) -> int:
    place = common_centroid() if place is None else place
    return sum(1 for g in place.values() if g == DUMMY)
