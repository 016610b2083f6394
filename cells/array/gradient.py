"""The array's gradient study: the nominal static transfer of the array's schematic with a linear threshold
gradient across the die applied at each unit's placed position, for the drawn common-centroid placement
and for a plain row-by-row placement.

    python3 -m cells.array.gradient run --out DIR [--jobs N] [--layout LAYDIR] [--gradient MV]

Positions. Every live unit source (x<group>_<k>: the 18 elements' 67 units and the 4 units of the bias
replica) takes the centre of its placed cell in the built layout (LAYDIR/inscram_array.mag; without
--layout, signoff/build_layout.sh builds it into DIR/layout): the `use` record of the same instance name
(without the leading x), its `transform` applied to the centre of its `box`. The 121 records of the
11 x 11 grid (units and dummies) must sit on the grid of cells/array/floorplan.py at the pitch UX x UY of
cells/array/layout.py, each where the common-centroid floor plan puts it, to half a database unit; the
array's centre is the middle of their extent. The row-by-row placement (floorplan.row_by_row) takes the
same grid: a unit's grid position gives the drawn centre the common-centroid layout has there (every
position has the same pitch and the same cell). A unit of the schematic without a position, a position
without a unit, a missing or unreadable record or a grid that is not the floor plan's fails the study.

Gradient. A linear threshold gradient of G mV per 100 um (default GRADIENT_MV_PER_100UM) along x, along y
or along the diagonal (45 deg), zero at the array's centre: a unit at (x, y) um from the centre has its
threshold raised by dV = G (x cos a + y sin a) / 100 um. A threshold raised by dV acts as the gate lowered
by dV, so the bench copy of the schematic gives each live unit its own two gate nodes, driven by ideal
sources (bench only) from the shared lines: M1's gate at v(vbn) - dV, M2's at v(vcas) - dV (the bias
replica's four units too: their gates on vbn and iref). With G = 0 the copy is the schematic with a 0 V
source in each gate lead.

Runs, all nominal (tt, mismatch off), all through cells/array/bench.py: the zero-gradient reference once,
then each placement in each direction (6 cases); each case is the project's static deck on the bench
copy (`run_static`: Idiff at codes 0..63, DNL and endpoint INL by inscram/model/linearity.py) and the
unit deck below on the same copy at code 0 (every unit's current, so each element's current, the
auxiliary element's too). An element's current error is its current under the gradient against its
current in the zero-gradient reference, in ppm. One more unit deck on the schematic itself gives each
unit's small-signal figures (gm, gds) for the first-principles prediction of the current changes
(`predict_unit_delta`), printed beside each case.

Output: DIR/gradient.json (positions, every transfer, every unit's current, the table's figures),
DIR/gradient.txt (the printed tables), and a run folder a case, DIR/runs/<case>/ (its bench copy
bench.spice, the static deck's folder static/ and the unit deck's units/; the schematic's own unit deck in
DIR/runs/schematic_op/). Progress is printed as runs finish. Exit 0 when every run was measured, 1 on
any failure.
"""
import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from cells.array import bench as B
from cells.array import floorplan as FP
from cells.array.design import ARRAY_PORTS, ELEMENTS, NAME, USRC_NAME
from cells.array.layout import UX, UY
from flow.ngspice_run import BenchError, fresh_run_dir, logical_lines, prepare_dut, run_ngspice, subckt_span
from flow.parse_ngspice import NgspiceOutputError, parse_run
from inscram.model.linearity import LinearityError, worst_dnl, worst_inl

ROOT = Path(__file__).resolve().parents[2]
BUILD_LAYOUT = ROOT / "signoff" / "build_layout.sh"
MAG_NAME = f"{NAME}.mag"
DUMMY_CELL = "inscram_udummy"

# 1 mV per 100 um (10 mV per mm), a round figure for a die-level threshold gradient: the unit currents'
# first-order response is linear in it (gm dV; the first-principles prediction holds the simulated changes
# to it), so the row-by-row figures scale with any other G; the centroid's residue is of second order and
# scales with G squared.
GRADIENT_MV_PER_100UM = 1.0
DIRECTIONS = {"x": 0.0, "y": 90.0, "diag": 45.0}       # degrees from the x axis
PLACEMENTS = {"common_centroid": FP.common_centroid, "row_by_row": FP.row_by_row}
SHORT = {"common_centroid": "centroid", "row_by_row": "row-by-row"}
CORNER = "tt"
SEED = 1                                               # the static deck's seed loop; no mismatch is drawn
HANG_GUARD_S = 1800                                    # one run; reaching it is a failure
LAYOUT_GUARD_S = 900
UNITS = "array_units"                                  # the unit deck's measurement bench name
TECH_UNIT_UM = {"sky130A": 0.01}                       # Magic's base unit of the tech, before magscale
REF = "zero"


class GradientError(Exception):
    pass


# ----------------------------------------------------------------------------------------------------
# Positions from the layout
# ----------------------------------------------------------------------------------------------------

_USE = re.compile(r"^use\s+(\S+)\s+(\S+)$")
_INT = r"(-?\d+)"
_TRANSFORM = re.compile(rf"^transform\s+{_INT}\s+{_INT}\s+{_INT}\s+{_INT}\s+{_INT}\s+{_INT}$")
_BOX = re.compile(rf"^box\s+{_INT}\s+{_INT}\s+{_INT}\s+{_INT}$")
_TIMESTAMP = re.compile(r"^timestamp\s+\d+$")


def read_mag_uses(path) -> dict:
    """{instance id: {"cell", "transform" (a b c d e f), "box" (x0 y0 x1 y1, the child's), "unit_um"}} of
    every `use` record of a Magic file, in microns. Every line of a record must be a timestamp, one
    transform and one box; the header must name a known tech and a magscale."""
    path = Path(path)
    if not path.is_file():
        raise GradientError(f"layout file missing: {path}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise GradientError(f"cannot read {path}: {e}") from e
    if not lines or lines[0].strip() != "magic":
        raise GradientError(f"{path}: not a Magic file (line 1 is not 'magic')")
    tech = next((ln.split() for ln in lines[:6] if ln.startswith("tech ")), None)
    scale = next((ln.split() for ln in lines[:6] if ln.startswith("magscale ")), None)
    if not tech or len(tech) != 2 or tech[1] not in TECH_UNIT_UM:
        raise GradientError(f"{path}: no known tech line in the header (know {sorted(TECH_UNIT_UM)})")
    if not scale or len(scale) != 3 or not all(t.isdigit() and int(t) > 0 for t in scale[1:]):
        raise GradientError(f"{path}: no readable magscale line in the header")
    unit = TECH_UNIT_UM[tech[1]] * int(scale[1]) / int(scale[2])
    uses, cur = {}, None

    def close(rec):
        if rec is None:
            return
        if rec["transform"] is None or rec["box"] is None:
            raise GradientError(f"{path}: use record {rec['id']} (line {rec['line']}) has no "
                                f"{'transform' if rec['transform'] is None else 'box'} line")
        uses[rec.pop("id")] = rec

    for no, raw in enumerate(lines, start=1):
        ln = raw.strip()
        m = _USE.match(ln)
        if m or ln.startswith("<<") or ln.startswith("use"):
            close(cur)
            cur = None
            if m:
                if m.group(2) in uses:
                    raise GradientError(f"{path}:{no}: instance {m.group(2)} used twice")
                cur = {"id": m.group(2), "cell": m.group(1), "transform": None, "box": None, "line": no,
                       "unit_um": unit}
            elif ln.startswith("use"):
                raise GradientError(f"{path}:{no}: unreadable use line: {raw!r}")
            continue
        if cur is None:
            continue
        t, b = _TRANSFORM.match(ln), _BOX.match(ln)
        if t and cur["transform"] is None:
            cur["transform"] = tuple(int(v) for v in t.groups())
        elif b and cur["box"] is None:
            cur["box"] = tuple(int(v) for v in b.groups())
        elif _TIMESTAMP.match(ln):
            pass
        else:
            raise GradientError(f"{path}:{no}: unreadable line in use record {cur['id']}: {raw!r}")
    close(cur)
    return uses


def _apply(tr, x, y):
    a, b, c, d, e, f = tr
    return a * x + b * y + c, d * x + e * y + f


def placed_box(rec) -> tuple[float, float, float, float]:
    """The placed cell's extent (um): its box through its transform."""
    x0, y0, x1, y1 = rec["box"]
    pts = [_apply(rec["transform"], x, y) for x in (x0, x1) for y in (y0, y1)]
    u = rec["unit_um"]
    return (min(p[0] for p in pts) * u, min(p[1] for p in pts) * u,
            max(p[0] for p in pts) * u, max(p[1] for p in pts) * u)


def placed_centre(rec) -> tuple[float, float]:
    x0, y0, x1, y1 = placed_box(rec)
    return (x0 + x1) / 2, (y0 + y1) / 2


def layout_names(place) -> dict[tuple[int, int], tuple[str, str]]:
    """Grid position -> (cell, instance id) as cells/array/layout.py names them: live units <group>_<k> with
    k counted in the floor plan's scan order (floorplan.units_of), dummies d<n> over the whole grid, rows
    bottom to top, left to right."""
    out, count, nd = {}, {g: 0 for g in FP.GROUPS}, 0
    for j in range(-FP.RING, FP.RING + 1):
        for i in range(-FP.RING, FP.RING + 1):
            g = place[(i, j)]
            if g == FP.DUMMY:
                nd += 1
                out[(i, j)] = (DUMMY_CELL, f"d{nd}")
            else:
                count[g] += 1
                out[(i, j)] = (USRC_NAME, f"{g}_{count[g]}")
    return out


def _um(x: float, y: float) -> tuple[float, float]:
    """A position in um, rounded to 0.1 nm (the layout's grid is 5 nm)."""
    return round(x, 4) + 0.0, round(y, 4) + 0.0


def layout_grid(mag_path) -> dict:
    """Reads the built common-centroid layout: {"centre": (x, y) um, "grid": {(i, j): (x, y)}, "units":
    {instance: (x, y)}}, the centres relative to the array's centre. Fails unless the 121 records of the
    grid are there, each of the cell and at the place the common-centroid floor plan says, the unit
    sources on a grid of pitch UX x UY, and no other unit source or dummy is used."""
    uses = read_mag_uses(mag_path)
    names = layout_names(FP.common_centroid())
    for pos, (cell, inst) in names.items():
        if inst not in uses:
            raise GradientError(f"{mag_path}: no use record of {inst} (grid {pos}); every unit needs a "
                                "position")
        if uses[inst]["cell"] != cell:
            raise GradientError(f"{mag_path}: {inst} is a {uses[inst]['cell']}, the floor plan says {cell}")
    ours = {inst for _, inst in names.values()}
    extra = sorted(k for k, r in uses.items() if r["cell"] in (USRC_NAME, DUMMY_CELL) and k not in ours)
    if extra:
        raise GradientError(f"{mag_path}: unit or dummy records the floor plan does not hold: {extra[:8]}")
    boxes = {pos: placed_box(uses[inst]) for pos, (_, inst) in names.items()}
    cx = (min(b[0] for b in boxes.values()) + max(b[2] for b in boxes.values())) / 2
    cy = (min(b[1] for b in boxes.values()) + max(b[3] for b in boxes.values())) / 2

    def origin(rec):
        return tuple(v * rec["unit_um"] for v in _apply(rec["transform"], 0, 0))

    o00 = origin(uses[names[(0, 0)][1]])
    tol = 0.5 * uses[names[(0, 0)][1]]["unit_um"]            # half a database unit
    live = [(pos, inst) for pos, (cell, inst) in names.items() if cell == USRC_NAME]
    ref = uses[live[0][1]]
    for pos, (cell, inst) in names.items():
        rec = uses[inst]
        ox, oy = origin(rec)
        if abs(ox - o00[0] - pos[0] * UX) > tol or abs(oy - o00[1] - pos[1] * UY) > tol:
            raise GradientError(f"{mag_path}: {inst} placed at ({ox:.3f}, {oy:.3f}) um, off the {UX} x {UY} "
                                f"um grid of the floor plan (grid {pos})")
        if cell == USRC_NAME and (rec["box"] != ref["box"] or rec["transform"][:2] != ref["transform"][:2]
                                  or rec["transform"][3:5] != ref["transform"][3:5]):
            raise GradientError(f"{mag_path}: {inst} has another box or orientation than {live[0][1]}")
    # a unit source's centre at every grid position: the position's origin plus the unit cell's own
    # centre offset (the same for every unit, checked above)
    rc, ro = placed_centre(ref), origin(ref)
    grid = {}
    for pos, (_, inst) in names.items():
        ox, oy = origin(uses[inst])
        grid[pos] = _um(ox + rc[0] - ro[0] - cx, oy + rc[1] - ro[1] - cy)
    units = {}
    for pos, inst in live:
        x, y = placed_centre(uses[inst])
        units[inst] = _um(x - cx, y - cy)
        if max(abs(units[inst][0] - grid[pos][0]), abs(units[inst][1] - grid[pos][1])) > tol:
            raise GradientError(f"{mag_path}: {inst} is centred at {units[inst]} um, not at grid position "
                                f"{pos}'s {grid[pos]} um")
    return {"centre": _um(cx, cy), "grid": grid, "units": units}


def positions(lay: dict, placement: str) -> dict[str, tuple[float, float]]:
    """Instance (without the x) -> (x, y) um from the array's centre. The common-centroid placement: each
    unit's own record in the layout. Another placement: the layout's grid at the unit's grid position."""
    if placement == "common_centroid":
        return dict(lay["units"])
    if placement not in PLACEMENTS:
        raise GradientError(f"no placement {placement!r} (know {sorted(PLACEMENTS)})")
    place = PLACEMENTS[placement]()
    out = {}
    for g in FP.GROUPS:
        for k, pos in enumerate(FP.units_of(place, g), start=1):
            if pos not in lay["grid"]:
                raise GradientError(f"{placement}: grid position {pos} of {g}_{k} is not in the layout's grid")
            out[f"{g}_{k}"] = lay["grid"][pos]
    return out


# ----------------------------------------------------------------------------------------------------
# The schematic's units and the bench copy
# ----------------------------------------------------------------------------------------------------

def schematic_units(text: str) -> dict[str, int]:
    """Instance (without the x) -> logical line index of every `inscram_usrc` instance of the array subckt.
    Its name must be x<group>_<k> of a known group."""
    lines = logical_lines(text)
    span = subckt_span(lines, NAME)
    out = {}
    for i in range(span[0] + 1, span[1]):
        f = lines[i].split()
        if not f or f[0].startswith("*") or f[-1].lower() != USRC_NAME:
            continue
        if len(f) != 6 or f[0][0].lower() != "x":
            raise GradientError(f"unit line not 'x<group>_<k> cm vbn vcas vss {USRC_NAME}': {lines[i]!r}")
        inst = f[0][1:].lower()
        g, _, k = inst.rpartition("_")
        if g not in FP.GROUPS or not k.isdigit():
            raise GradientError(f"unit {f[0]}: not <group>_<k> of a group of the floor plan")
        if inst in out:
            raise GradientError(f"unit {f[0]} twice in the schematic")
        out[inst] = i
    return out


def check_cover(units, pos: dict, what: str) -> None:
    """Every unit of the schematic has a position and every position a unit."""
    units, have = set(units), set(pos)
    if units - have:
        raise GradientError(f"{what}: units of the schematic without a position: {sorted(units - have)}")
    if have - units:
        raise GradientError(f"{what}: positions without a unit in the schematic: {sorted(have - units)}")
    if len(units) != len(have):
        raise GradientError(f"{what}: {len(units)} units, {len(have)} positions")


def threshold_shift(pos: dict, g_mv_per_100um: float, direction: str) -> dict[str, float]:
    """Instance -> dV (V): the linear gradient, zero at the centre, along the direction's angle."""
    if direction not in DIRECTIONS:
        raise GradientError(f"no direction {direction!r} (know {sorted(DIRECTIONS)})")
    a = math.radians(DIRECTIONS[direction])
    g = g_mv_per_100um * 1e-3 / 100.0                       # V per um
    return {u: g * (x * math.cos(a) + y * math.sin(a)) for u, (x, y) in pos.items()}


def bench_copy(text: str, dv: dict[str, float]) -> str:
    """The schematic with each live unit's two gates on their own nodes vbn_<unit>, vcas_<unit>, each fed by
    an ideal source from the unit's shared line: V(vbn_<unit>) = V(line) - dV, V(vcas_<unit>) likewise."""
    lines = logical_lines(text)
    units = schematic_units(text)
    check_cover(units, dv, "bench copy")
    words = set(re.findall(r"[\w.]+", text.lower()))
    add = []
    for inst, i in sorted(units.items(), key=lambda t: t[1]):
        f = lines[i].split()
        n1, n2 = f"vbn_{inst}", f"vcas_{inst}"
        for n in (n1, n2, f"vgm1_{inst}", f"vgm2_{inst}"):
            if n in words:
                raise GradientError(f"bench copy: name {n} is taken in the schematic")
        add += [f"vgm1_{inst} {f[2]} {n1} dc {dv[inst]:.12e}", f"vgm2_{inst} {f[3]} {n2} dc {dv[inst]:.12e}"]
        f[2], f[3] = n1, n2
        lines[i] = " ".join(f)
    _, end = subckt_span(lines, NAME)
    lines[end:end] = ["* gradient study: each unit's gates one dV below the shared lines (ideal, bench only)"] + add
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------------------
# The unit deck: every unit's current and small-signal figures at code 0
# ----------------------------------------------------------------------------------------------------

UNIT_FIELDS = {"i": ("m2", "id"), "gm1": ("m1", "gm"), "gds1": ("m1", "gds"), "gm2": ("m2", "gm"),
               "gds2": ("m2", "gds"), "gmbs2": ("m2", "gmbs")}


def _dev(inst: str, dev: str, par: str) -> str:
    return f"@m.xdut.x{inst}.x{dev}.msky130_fd_pr__nfet_01v8_lvt[{par}]"


def units_deck(units, corner: str = CORNER) -> str:
    """One operating point at code 0 of the DUT copy (dut.spice): for each unit, M2's drain current (i),
    M1's gm and gds, M2's gm, gds and gmbs; and vbn, vcas. The static deck's sources, options and kit
    section (nominal)."""
    lv0 = B.gate_levels(0)
    src = [f"V{p} {p} 0 {lv0[p]:g}" for p in ARRAY_PORTS[5:]]
    ports = ["outp", "outn", "vdda", "0", "iref"] + ARRAY_PORTS[5:]
    names, lets, saves = [], [], []
    for u in units:
        for key, (dev, par) in UNIT_FIELDS.items():
            n = f"{key}_{u}"
            names.append(n)
            lets.append(f"let {n} = {_dev(u, dev, par)}")
            saves.append(_dev(u, dev, par))
    ctrl = [*B.CONTROL_HEAD,
            "save " + " ".join(saves) + " v(iref)",
            "op",
            *lets,
            "let vcas = v(iref)",
            f'echo "BEGIN inscram-bench {UNITS}" > meas.txt',
            *[f"print {' '.join(names[k:k + 6])} >> meas.txt" for k in range(0, len(names), 6)],
            "print vcas >> meas.txt",
            f'echo "END inscram-bench {UNITS}" >> meas.txt',
            "quit"]
    head = B._bench_head(corner, "every unit's current and small-signal figures at code 0", ports,
                         mismatch=False)
    return head + "\n" + "\n".join(src) + f"\n.options {B.STATIC_OPTIONS}\n.control\n" + "\n".join(ctrl) + \
        "\n.endc\n.end\n"


def run_units(dut, units, run_dir) -> dict:
    """{"units": {unit: {field: value}}, "vcas": V}: the unit deck on a DUT netlist."""
    run_dir = Path(run_dir)
    fresh_run_dir(run_dir)
    prepare_dut(dut, run_dir / "dut.spice", subckt=NAME, ports=ARRAY_PORTS)
    run_ngspice(units_deck(units), run_dir, timeout=HANG_GUARD_S, deck_name="units.cir",
                label=f"array units {run_dir.name}")
    return collect_units(run_dir, units)


def collect_units(run_dir, units) -> dict:
    """Reads a finished unit deck: a clean log, every unit's figures, each a unit source in saturation."""
    run_dir = Path(run_dir)
    names = [f"{k}_{u}" for u in units for k in UNIT_FIELDS] + ["vcas"]
    v = parse_run(run_dir / "meas.txt", run_dir / "ngspice.log", UNITS, names)
    out = {u: {k: v[f"{k}_{u}"] for k in UNIT_FIELDS} for u in units}
    for u, f in out.items():
        if not (0.5e-6 < f["i"] < 5e-6 and f["gm1"] > 0):
            raise NgspiceOutputError(f"{run_dir}: unit {u} carries {f['i']:.4g} A with gm1 {f['gm1']:.4g} S, "
                                     "not a unit source in saturation")
    return {"units": out, "vcas": v["vcas"]}


# ----------------------------------------------------------------------------------------------------
# Elements, the prediction, one case
# ----------------------------------------------------------------------------------------------------

def group_of(unit: str) -> str:
    return unit.rpartition("_")[0]


def element_currents(unit_i: dict[str, float]) -> dict[str, float]:
    """Element (and the bias replica) -> the sum of its units' currents."""
    out = {g: 0.0 for g in FP.GROUPS}
    for u, i in unit_i.items():
        out[group_of(u)] += i
    return out


def transfer_elements(idiff) -> dict[str, float]:
    """Each online element's current as the transfer sees it with DEM off: b0 (c1 - c0) / 2, b1 (c2 - c0) / 2,
    u<k> (c(4k) - c(4k - 4)) / 2 (one element switched between the two codes)."""
    c = np.asarray(idiff, dtype=float)
    out = {"b0": (c[1] - c[0]) / 2, "b1": (c[2] - c[0]) / 2}
    for k in range(1, 16):
        out[f"u{k}"] = (c[4 * k] - c[4 * k - 4]) / 2
    return {e: float(v) for e, v in out.items()}


def predict_unit_delta(small: dict, dv: dict[str, float]) -> dict[str, float]:
    """First-principles current change of each unit under its threshold shift dV (from the schematic's
    operating point): each unit sees its gates moved by dVbn - dV, with
    dVbn = sum(gm1 dV) / sum(gm1) over the bias replica (its four units together carry iref, fixed, and
    vcas follows vbn by the fixed drop across RB), so dI = gm1 (dVbn - dV). M1's own Vds change through
    the cascode is left out (of the order gds1 / gm1 of the change)."""
    bias = [u for u in dv if group_of(u) == FP.BIAS]
    dvbn = sum(small[u]["gm1"] * dv[u] for u in bias) / sum(small[u]["gm1"] for u in bias)
    return {u: small[u]["gm1"] * (dvbn - dv[u]) for u in dv}


def spread(ppm: dict[str, float]) -> float:
    """Largest minus smallest error of the online elements (ppm): a common gain change drops out of it, as it
    does from DNL and endpoint INL."""
    on = [v for e, v in ppm.items() if e != "aux"]
    return max(on) - min(on)


def linearity(idiff) -> dict:
    d, dc = worst_dnl(idiff)
    i, ic = worst_inl(idiff)
    return {"dnl": d, "dnl_code": dc, "inl": i, "inl_code": ic}


def run_case(netlist_text: str, units, run_dir: Path) -> dict:
    """The static deck and the unit deck on one bench copy: {"idiff", "extras", "units", "vcas"}."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    dut = run_dir / "bench.spice"
    dut.write_text(netlist_text)
    s = B.run_static(dut, CORNER, [SEED], run_dir / "static", timeout=HANG_GUARD_S, mismatch=False)[SEED]
    u = run_units(dut, units, run_dir / "units")
    return {"idiff": [float(v) for v in s.idiff], "extras": {k: float(v) for k, v in s.extras.items()},
            "units": {k: v["i"] for k, v in u["units"].items()}, "vcas": u["vcas"]}


# ----------------------------------------------------------------------------------------------------
# The study
# ----------------------------------------------------------------------------------------------------

def build_layout(out: Path, progress=print) -> Path:
    lay = out / "layout"
    progress(f"gradient: building the layout into {lay}")
    r = subprocess.run(["bash", str(BUILD_LAYOUT), str(lay), "array"], cwd=ROOT, capture_output=True, text=True,
                       timeout=LAYOUT_GUARD_S)
    if r.returncode != 0:
        raise GradientError(f"layout build failed ({r.returncode}): {(r.stdout + r.stderr)[-2000:]}")
    return lay


def provenance() -> str:
    """The commit the run's files come from, and whether the working tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, timeout=60, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                               capture_output=True, text=True, timeout=60, check=True).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "unknown (no git)"
    return f"working tree on {head}, modified" if dirty else f"commit {head}"


def cases(g_mv: float) -> list[tuple[str, str, str, float]]:
    """(case name, placement, direction, G) in the table's order; the reference first."""
    out = [(REF, "common_centroid", "x", 0.0)]
    for p in PLACEMENTS:
        for d in DIRECTIONS:
            out.append((f"{p}_{d}", p, d, g_mv))
    return out


def study(out: Path, jobs: int, layout_dir: Path | None, g_mv: float, view: Path = B.VIEW,
          progress=print) -> dict:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    lay_dir = Path(layout_dir) if layout_dir is not None else build_layout(out, progress)
    lay = layout_grid(lay_dir / MAG_NAME)
    text = Path(view).read_text()
    units = list(schematic_units(text))
    pos = {p: positions(lay, p) for p in PLACEMENTS}
    for p, ps in pos.items():
        check_cover(units, ps, p)
    plan = cases(g_mv)
    dvs, netlists = {}, {}
    for name, p, d, g in plan:
        dvs[name] = threshold_shift(pos[p], g, d)
        netlists[name] = bench_copy(text, dvs[name])
    progress(f"gradient: {len(units)} units placed; G = {g_mv:g} mV per 100 um; "
             f"{len(plan)} cases and the schematic's operating point, {jobs} at a time")
    runs = out / "runs"
    jobs_list = ["schematic_op"] + [name for name, *_ in plan]
    results, errors, t0 = {}, [], time.monotonic()

    def one(name):
        if name == "schematic_op":
            return name, run_units(view, units, runs / name)
        return name, run_case(netlists[name], units, runs / name)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = {pool.submit(one, j): j for j in jobs_list}
        done = 0
        for f in as_completed(futs):
            done += 1
            try:
                name, r = f.result()
                results[name] = r
                progress(f"gradient: {done}/{len(futs)} done: {futs[f]} ({time.monotonic() - t0:.0f} s)")
            except (BenchError, NgspiceOutputError, GradientError, LinearityError, OSError) as e:
                errors.append(f"{futs[f]}: {e}")
                progress(f"gradient: {done}/{len(futs)} FAILED: {futs[f]}: {e}")
    if errors:
        raise GradientError("; ".join(errors))
    small = results["schematic_op"]["units"]
    ref = results[REF]
    ref_el = element_currents(ref["units"])
    ref_tr = transfer_elements(ref["idiff"])
    data = {"gradient_mv_per_100um": g_mv, "directions_deg": DIRECTIONS, "corner": CORNER,
            "pitch_um": [UX, UY], "centre_um": list(lay["centre"]), "layout": str(lay_dir / MAG_NAME),
            "positions_um": {p: {u: list(xy) for u, xy in ps.items()} for p, ps in pos.items()},
            "schematic_op": small, "cases": {}}
    for name, p, d, g in plan:
        r = results[name]
        el = element_currents(r["units"])
        tr = transfer_elements(r["idiff"])
        pred = predict_unit_delta(small, dvs[name])
        dsim = {u: r["units"][u] - ref["units"][u] for u in units}
        scale = max(abs(v) for v in pred.values())
        data["cases"][name] = {
            "placement": p, "direction": d, "gradient_mv_per_100um": g, "dv": dvs[name],
            "idiff": r["idiff"], "extras": r["extras"], "vcas_op": r["vcas"], "unit_i": r["units"],
            "element_i": {e: el[e] for e in FP.GROUPS},
            "element_ppm": {e: (el[e] / ref_el[e] - 1) * 1e6 for e in ELEMENTS},
            "element_spread_ppm": spread({e: (el[e] / ref_el[e] - 1) * 1e6 for e in ELEMENTS}),
            "transfer_element_ppm": {e: (tr[e] / ref_tr[e] - 1) * 1e6 for e in tr},
            "vbn_shift_uv": (r["extras"]["vbn"] - ref["extras"]["vbn"]) * 1e6,
            "predicted_unit_delta": pred,
            "prediction_error": (max(abs(dsim[u] - pred[u]) for u in units) / scale) if scale else None,
            **linearity(r["idiff"])}
    return data


def table(data: dict) -> str:
    cs = data["cases"]
    w = ["Gradient study: nominal static transfer (tt, mismatch off, DEM off) of the array's schematic with a",
         f"linear Vth gradient of {data['gradient_mv_per_100um']:g} mV per 100 um, zero at the array's centre, "
         "at each unit's placed position.",
         f"run: {data.get('run', {}).get('command', '?')}   source: {data.get('run', {}).get('source', '?')}",
         "",
         f"{'placement':<12} {'direction':<9} {'worst DNL':>10} {'code':>4} {'worst INL':>10} {'code':>4} "
         f"{'max|elem err|':>13} {'spread':>8} {'vbn shift':>10} {'pred. err':>9}",
         f"{'':<12} {'':<9} {'(LSB)':>10} {'':>4} {'(LSB)':>10} {'':>4} {'(ppm)':>13} {'(ppm)':>8} {'(uV)':>10} "
         f"{'':>9}"]
    for name, c in cs.items():
        pl = "either" if name == REF else SHORT[c["placement"]]
        dr = "G = 0" if name == REF else c["direction"]
        worst = max(abs(v) for v in c["element_ppm"].values())
        pe = "" if c["prediction_error"] is None else f"{c['prediction_error']:.1%}"
        w.append(f"{pl:<12} {dr:<9} {c['dnl']:>+10.6f} {c['dnl_code']:>4d} {c['inl']:>+10.6f} {c['inl_code']:>4d} "
                 f"{worst:>13.1f} {c['element_spread_ppm']:>8.1f} {c['vbn_shift_uv']:>+10.2f} {pe:>9}")
    w += ["",
          "Element current error under the gradient (ppm of the element's current at G = 0; unit currents at",
          "code 0):",
          f"{'element':<8}" + "".join(f"{SHORT[cs[n]['placement']] + ' ' + cs[n]['direction']:>16}"
                                      for n in cs if n != REF)]
    for e in ELEMENTS:
        w.append(f"{e:<8}" + "".join(f"{cs[n]['element_ppm'][e]:>+16.1f}" for n in cs if n != REF))
    w += ["",
          "spread: largest minus smallest error of the 17 online elements (a common gain change drops out).",
          "pred. err: largest |simulated - predicted| unit current change over the largest predicted one, the",
          "prediction from each unit's gm1 at the schematic's own operating point (predict_unit_delta)."]
    return "\n".join(w) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cells.array.gradient", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="run the study")
    r.add_argument("--out", required=True, type=Path)
    r.add_argument("--jobs", type=int, default=3, help="ngspice processes at once (one thread each)")
    r.add_argument("--layout", type=Path, default=None,
                   help=f"folder holding a built {MAG_NAME} (default: build it into OUT/layout)")
    r.add_argument("--gradient", type=float, default=GRADIENT_MV_PER_100UM, help="mV per 100 um")
    args = ap.parse_args(argv)
    if args.jobs < 1:
        ap.error("--jobs must be at least 1")
    if not args.gradient > 0:
        ap.error("--gradient must be positive")
    try:
        data = study(args.out, args.jobs, args.layout, args.gradient)
    except (GradientError, BenchError, NgspiceOutputError, LinearityError, OSError,
            subprocess.SubprocessError) as e:
        print(f"gradient: FAILED: {e}", file=sys.stderr)
        return 1
    data["run"] = {"command": "python3 -m cells.array.gradient " + " ".join(argv if argv is not None
                                                                              else sys.argv[1:]),
                   "source": provenance()}
    text = table(data)
    (args.out / "gradient.json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    (args.out / "gradient.txt").write_text(text)
    print(text, end="")
    print(f"written: {args.out / 'gradient.json'}, {args.out / 'gradient.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
