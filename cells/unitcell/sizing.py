"""Sizes of the unit cell's current source M1 from its matching need and its headroom (gm/ID sizing).

The calculation, in four steps (written out with its figures in docs/unitcell.md, "Sizing the current
source"):

1. Matching need. Virtual dice: each of the 67 unit source devices of a die (b0 1, b1 2, u1..u15 4 each,
   aux 4) draws a relative current error sigma_u * z, z ~ N(0, 1) (fixed seed, N_DICE dice); a weight-k
   element's error is the sum of its k unit draws. The die's transfer is `dem_off_transfer` of
   inscram.model.linearity and its DNL and endpoint INL are that module's definitions. The binding rows
   ask |DNL| <= 0.5 LSB and |INL| <= 0.5 LSB on all 40 fixed-seed samples, so the yield of a sigma_u is
   p(sigma_u)^40 with p the share of dice passing both (YIELD_TARGET 0.999: the project's aim of 0.99
   with room for the formula's measured error and the mismatch the dice leave out). Since every element
   current is linear in sigma_u, each die's DNL and INL at code c are s*a_c / (d + s*b) (d the ideal
   LSB, a_c and b fixed by the die's draws), each monotone in s: a die passes every sigma_u up to its own
   critical sigma s*, found in closed form. p(sigma_u) is then the share of dice with s* >= sigma_u, and
   the largest sigma_u whose yield reaches YIELD_TARGET is an order statistic of s* (`sigma_unit_need`).
2. A_VT. The kit's nfet_01v8_lvt mismatch term: delvto gets
   sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)
   (continuous/models_fet.spice), the parameter's value from continuous/models_global.spice (where
   `.option scale=1.0u` puts w and l in um), mismatch_factor from the library's tt_mm section. All of it
   is read from $PDK_ROOT/sky130A/libs.tech/combined at run time (`kit_avt`); nothing is typed here.
3. Headroom. The lower output's level at full scale (63 units through the array's load, at the load's
   high corner) minus the swap device's and the switch's drops at the heaviest element's current leaves
   V(cm); the cascode needs Vds >= V*_cas + HEADROOM_MARGIN and the source Vds >= V*_src +
   HEADROOM_MARGIN (V* = 2/(gm/ID)), so the source's V* budget is V(cm) - V*_cas - 2 HEADROOM_MARGIN
   and gm/ID >= 2 / budget. V(cm) and the cascode's V* are ngspice operating points at the five MOS
   corners, committed as a table (HEADROOM_TABLE) by cells/unitcell/char/gmid.py; each corner has its
   own budget.
4. Size. sigma(I)/I = (gm/ID) * A_VT / sqrt(W L) for one unit device. For a length L, each corner's
   lowest allowed gm/ID and the kit's current density ID/W(gm/ID, W, L) (the committed gm/ID table,
   GMID_TABLE, the five MOS corners) give the least W that carries I_UNIT inside the headroom; the
   largest over the corners is w_min(L). The worst corner's sigma at w_min(L) falls as L grows: L is
   solved for, rounded up to the 0.005 um grid, W = w_min(L) rounded up to the grid (a longer device, or
   a wider one at the same current, has the same or a lower current sigma and a lower V*), and the
   rounded size is checked against both needs at every corner, L stepping up one grid step until both
   hold (`size_for`).

Runs with numpy only (the system python3 and the Hdl21 venv alike): the generator and the layout
script both take their M1 size from `source_size()`.
"""
from __future__ import annotations

import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cells.array import design as array_design  # noqa: E402
from inscram.model import linearity  # noqa: E402
from inscram.model.elements import WEIGHTS  # noqa: E402

# ------------------------------------------------------------------------------------------- inputs
# The specification's values (spec/inscram.yaml; tests/test_sizing.py holds each against it).
I_UNIT = 1.2e-6            # definitions.lsb_half_ua: the weight-1 cell's current (A)
VDDA = 1.2                 # supplies.vdda_v (V)
N_SAMPLES = 40             # binding rows row.dnl / row.inl: samples
LIMIT_LSB = 0.5            # binding rows row.dnl / row.inl: max |DNL|, max |INL| (LSB)
# The array's load (cells.array.design): res_high_po of width LOAD_W, its drawn length load_length()
# chosen so that at full scale and the high resistor corner the lower output stays at or above
# LOAD_FLOOR_V; its nominal resistance is LOAD_OHM_AT_ZERO + LOAD_OHM_PER_UM * load_length().
R_LOAD = array_design.LOAD_OHM_AT_ZERO + array_design.LOAD_OHM_PER_UM * array_design.load_length()
N_FULL_SCALE_UNITS = int(WEIGHTS[:-1].sum())   # 63: b0 + b1 + u1..u15 on one output at code 63
HEAVIEST_WEIGHT = int(WEIGHTS.max())           # 4: the most current through one switch and swap device

# The project's choices (docs/unitcell.md, "Sizing the current source").
# Chance that all 40 samples pass DNL and INL from source mismatch alone. The project's aim is 0.99; the
# sizing asks 0.999, so that the aim still holds with the first-order sigma formula's measured
# under-prediction (4000 seeds: 1.4 % at this size, 2.3 % at the withdrawn W0.745/L3.355, the tops of
# their 95 % intervals 3.6 % and 4.6 %) and the mismatch the virtual dice leave out (cascode, switches,
# the bias replica): at the 0.999 need, a sigma 4.6 % higher still gives 0.9968 (a test holds it).
YIELD_TARGET = 0.999
N_DICE = 1_000_000         # virtual dice (a count, not a time): 25 may fail at YIELD_TARGET
# Saturation margin of each of M1 and M2 beyond its V* = 2/(gm/ID): Vds >= V* + HEADROOM_MARGIN, so the
# source's V* budget is V(cm) - V*_cas - 2 HEADROOM_MARGIN. Room for the devices' mismatch and the
# extraction's drops, and for the bias's own spread (in the array the cascode gate is set by a replica
# and a resistor drop; an error there moves cs); the array's operating point check holds Vds - vdsat
# against it.
HEADROOM_MARGIN = 0.05     # V, each of M1 and M2
DICE_SEED = 20260611       # fixed seed of the virtual dice
GRID = 0.005               # manufacturing grid (um)

GMID_TABLE = HERE / "gmid_nfet_01v8_lvt.csv"
HEADROOM_TABLE = HERE / "headroom_stack.csv"
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"


class SizingError(Exception):
    pass


# ------------------------------------------------------------------------------ 1. matching need
CHUNK = 20_000                 # dice drawn at a time (the draw does not depend on it)


def _draw(rng, n: int) -> np.ndarray:
    """(n, 18) element errors in units of sigma_u: each element's sum of its k unit N(0, 1) draws."""
    w = WEIGHTS.astype(int)
    units = rng.standard_normal((n, int(w.sum())))
    return np.add.reduceat(units, np.r_[0, np.cumsum(w)[:-1]], axis=1)


def die_sigmas(n_dice: int = N_DICE, seed: int = DICE_SEED) -> np.ndarray:
    """Each die's critical unit sigma s*, in draw order: the die passes |DNL| <= 0.5 and |INL| <= 0.5
    with a rising transfer for every sigma_u <= s* and fails above it."""
    rng = np.random.default_rng(seed)
    ideal = linearity.dem_off_transfer(WEIGHTS.astype(float))  # Idiff in unit currents at sigma_u = 0
    # dem_off_transfer is linear in the element currents: its map, taken on the 18 unit vectors, turns
    # each die's element errors into its transfer error (einsum: one thread, no BLAS pool)
    basis = linearity.dem_off_transfer(np.eye(len(WEIGHTS)))
    d = (ideal[-1] - ideal[0]) / (linearity.N_CODES - 1)       # ideal LSB (2 units)
    codes = np.arange(linearity.N_CODES)
    out = np.empty(n_dice)
    for a in range(0, n_dice, CHUNK):
        n = min(CHUNK, n_dice - a)
        e = np.einsum("nk,kc->nc", _draw(rng, n), basis, optimize=False)   # per unit of sigma_u
        e = e - e[:, :1]
        b = e[:, -1] / (linearity.N_CODES - 1)                 # lsb(s) = d + s b
        a_inl = e - codes[None, :] * b[:, None]                # INL(c) = s a_inl / (d + s b)
        a_dnl = np.diff(e, axis=1) - b[:, None]                # DNL(c) = s a_dnl / (d + s b)
        s = np.full(n, np.inf)
        falls = b < 0
        s[falls] = -d / b[falls]                               # beyond it the transfer stops rising
        for coef in (a_inl, a_dnl):
            # |s a| > 0.5 (d + s b)  <=>  s (|a| - 0.5 b) > 0.5 d
            den = np.abs(coef) - LIMIT_LSB * b[:, None]
            crit = np.full(den.shape, np.inf)
            pos = den > 0
            crit[pos] = LIMIT_LSB * d / den[pos]
            s = np.minimum(s, crit.min(axis=1))
        out[a:a + n] = s
    return out


@lru_cache(maxsize=4)
def critical_sigmas(n_dice: int = N_DICE, seed: int = DICE_SEED) -> np.ndarray:
    """die_sigmas, sorted ascending."""
    return np.sort(die_sigmas(n_dice, seed))


def die_currents(sigma_u: float, n_dice: int, seed: int = DICE_SEED) -> np.ndarray:
    """(n_dice, 18) element currents (A) of the first n_dice dice of the draw at unit sigma sigma_u
    (the same random numbers as die_sigmas), for checks with inscram.model.linearity's own functions."""
    if n_dice > CHUNK:
        raise ValueError(f"die_currents reproduces the first {CHUNK} dice only")
    z = _draw(np.random.default_rng(seed), n_dice)
    return I_UNIT * (WEIGHTS[None, :] + sigma_u * z)


def pass_share(sigma_u: float, n_dice: int = N_DICE, seed: int = DICE_SEED) -> float:
    """p: the share of dice that pass both rows at unit sigma sigma_u (relative, 0.03 = 3 %)."""
    s = critical_sigmas(n_dice, seed)
    return float(1.0 - np.searchsorted(s, sigma_u, side="left") / len(s))


def yield_40(sigma_u: float, n_dice: int = N_DICE, seed: int = DICE_SEED) -> float:
    """p(sigma_u)^40: the chance that all 40 samples pass |DNL| and |INL| <= 0.5 LSB."""
    return pass_share(sigma_u, n_dice, seed) ** N_SAMPLES


def sigma_unit_need(target: float = YIELD_TARGET, n_dice: int = N_DICE, seed: int = DICE_SEED) -> float:
    """The largest unit sigma whose 40-sample yield reaches `target`."""
    if not 0.0 < target < 1.0:
        raise ValueError(f"a yield target lies strictly between 0 and 1, got {target}")
    s = critical_sigmas(n_dice, seed)
    k = int(math.floor(len(s) * (1.0 - target ** (1.0 / N_SAMPLES))))   # dice allowed to fail
    if k >= len(s):
        raise SizingError("the target allows every die to fail")
    return float(s[k])


# ------------------------------------------------------------------------------------- 2. A_VT
@dataclass(frozen=True)
class KitMismatch:
    avt_mv_um: float        # sigma(Vth) * sqrt(W L) of one device, mV um
    param: str              # the kit parameter's name
    value_v: float          # its value (V um)
    agauss_sigma: float     # sigma of the AGAUSS draw it multiplies
    mismatch_factor: float  # the tt_mm section's mismatch_factor
    scale: str              # the kit's .option scale (w and l unit)
    files: tuple


def kit_dir(pdk_root=None) -> Path:
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set: A_VT is read from the kit")
    d = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not d.is_dir():
        raise SizingError(f"no kit library folder {d}: A_VT is read from the kit")
    return d


def _read_kit_file(path: Path) -> str:
    if not path.is_file():
        raise SizingError(f"kit file missing: {path}")
    return path.read_text(errors="replace")


@lru_cache(maxsize=4)
def kit_avt(pdk_root=None) -> KitMismatch:
    """A_VT of nfet_01v8_lvt, read from the kit's combined library."""
    d = kit_dir(pdk_root)
    fet, glob, lib = d / "continuous" / "models_fet.spice", d / "continuous" / "models_global.spice", \
        d / "sky130.lib.spice"
    fet_text = _read_kit_file(fet)
    m = re.search(rf"^\.subckt\s+{DEVICE}\s.*?^\.ends\s+{DEVICE}", fet_text, re.M | re.S | re.I)
    if not m:
        raise SizingError(f"{fet}: no subckt {DEVICE}")
    body = m.group(0)
    delvto = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}\s*$", body, re.M)
    if not delvto:
        raise SizingError(f"{fet}: {DEVICE} has no delvto line")
    term = re.search(r"\+\s*(sw_mm_vth0_\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*"
                     r"AGAUSS\(\s*([-\d.eE+]+)\s*,\s*([-\d.eE+]+)\s*,\s*([-\d.eE+]+)\s*\)\s*/\s*"
                     r"sqrt\(\s*l\s*\*\s*w\s*\*\s*mult\s*\)", delvto.group(1))
    if not term:
        raise SizingError(f"{fet}: {DEVICE}'s delvto has no mismatch term of the form "
                          "P*mismatch_factor*MC_MM_SWITCH*AGAUSS(m,a,n)/sqrt(l*w*mult)")
    param = term.group(1)
    mean, absvar, nsig = (float(term.group(i)) for i in (2, 3, 4))
    if mean != 0.0 or nsig <= 0:
        raise SizingError(f"{fet}: unexpected AGAUSS({mean},{absvar},{nsig})")
    glob_text = _read_kit_file(glob)
    pv = re.search(rf"^\+?\s*{param}\s*=\s*([-\d.eE+]+)", glob_text, re.M)
    if not pv:
        raise SizingError(f"{glob}: no value for {param}")
    scale = re.search(r"^\.option\s+scale\s*=\s*(\S+)", glob_text, re.M | re.I)
    if not scale or scale.group(1).lower() not in ("1.0u", "1u", "1e-6", "1.0e-6"):
        raise SizingError(f"{glob}: `.option scale=1.0u` not found; the unit of w and l is unknown")
    lib_text = _read_kit_file(lib)
    sec = re.search(r"^\.lib\s+tt_mm\s*$(.*?)^\.endl\s+tt_mm", lib_text, re.M | re.S)
    if not sec:
        raise SizingError(f"{lib}: no tt_mm section")
    mf = re.search(r"^\.param\s+mismatch_factor\s*=\s*([-\d.eE+]+)", sec.group(1), re.M)
    sw = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*([-\d.eE+]+)", sec.group(1), re.M)
    if not mf or not sw or float(sw.group(1)) != 1.0:
        raise SizingError(f"{lib}: tt_mm does not set MC_MM_SWITCH=1 and a mismatch_factor")
    value = float(pv.group(1))
    sig = absvar / nsig
    factor = float(mf.group(1))
    return KitMismatch(avt_mv_um=value * sig * factor * 1e3, param=param, value_v=value, agauss_sigma=sig,
                       mismatch_factor=factor, scale=scale.group(1),
                       files=(str(fet), str(glob), str(lib)))


# --------------------------------------------------------------------------------- tables
def _read_csv(path: Path, columns) -> dict:
    if not path.is_file():
        raise SizingError(f"table missing: {path} (cells/unitcell/char/gmid.py writes it)")
    lines = [ln for ln in path.read_text().splitlines() if ln and not ln.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != list(columns):
        raise SizingError(f"{path}: header {rows[0] if rows else None} is not {list(columns)}")
    data = {c: [] for c in columns}
    for no, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise SizingError(f"{path}: row {no} has {len(row)} fields")
        for c, v in zip(columns, row):
            data[c].append(v)
    return data


GMID_COLUMNS = ("corner", "w_um", "l_um", "vgs_v", "id_a_per_um", "gm_over_id_per_v")
HEADROOM_COLUMNS = ("corner", "r_load_factor", "v_floor_v", "v_cm_v", "vstar_cas_v")
# The five MOS corners (corners.mos_all): the settling and supply rows are judged at all five, so the
# cell stays saturated at all five; the matching need is held at each corner's gm/ID too.
CORNERS = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class GmIdCurve:
    corner: str
    w_um: float
    l_um: float
    vgs: np.ndarray
    j: np.ndarray          # ID/W (A/um)
    gmid: np.ndarray       # gm/ID (1/V)

    def branch(self):
        """The part from the gm/ID peak up in Vgs, where gm/ID falls as ID/W rises."""
        i0 = int(np.argmax(self.gmid))
        g, lj = self.gmid[i0:], np.log(self.j[i0:])
        if len(g) < 2 or np.any(np.diff(g) >= 0) or np.any(np.diff(lj) <= 0):
            raise SizingError(f"gm/ID table {self.corner} W={self.w_um} L={self.l_um}: not monotone above "
                              "the peak")
        return g, lj

    def log_j_at_gmid(self, g: float) -> float:
        gg, lj = self.branch()
        if not gg[-1] <= g <= gg[0]:
            raise SizingError(f"gm/ID {g:.3f}/V outside the table at {self.corner} W={self.w_um} "
                              f"L={self.l_um} ({gg[-1]:.3f}..{gg[0]:.3f})")
        return float(np.interp(g, gg[::-1], lj[::-1]))

    def gmid_at_log_j(self, lj_: float) -> float:
        gg, lj = self.branch()
        if not lj[0] <= lj_ <= lj[-1]:
            raise SizingError(f"ID/W {math.exp(lj_):.4g} A/um outside the table's branch at {self.corner} "
                              f"W={self.w_um} L={self.l_um}")
        return float(np.interp(lj_, lj, gg))


@lru_cache(maxsize=2)
def gmid_table(path: Path = GMID_TABLE) -> dict:
    """{(corner, w, l): GmIdCurve} from the committed table; every corner holds the same W x L grid."""
    data = _read_csv(Path(path), GMID_COLUMNS)
    corner = np.array(data["corner"])
    arr = {c: np.array([float(v) for v in data[c]]) for c in GMID_COLUMNS[1:]}
    curves = {}
    for key in sorted(set(zip(corner, arr["w_um"], arr["l_um"]))):
        sel = (corner == key[0]) & (arr["w_um"] == key[1]) & (arr["l_um"] == key[2])
        order = np.argsort(arr["vgs_v"][sel])
        curves[key] = GmIdCurve(str(key[0]), float(key[1]), float(key[2]), arr["vgs_v"][sel][order],
                                arr["id_a_per_um"][sel][order], arr["gm_over_id_per_v"][sel][order])
    for c in CORNERS:
        grid = sorted((w, l) for (cc, w, l) in curves if cc == c)
        ws, ls = sorted({w for w, _ in grid}), sorted({l for _, l in grid})
        if len(ws) < 2 or len(ls) < 2 or len(grid) != len(ws) * len(ls):
            raise SizingError(f"{path}: corner {c} lacks a full grid of at least two widths and lengths")
    return curves


def table_grid(corner: str = "tt") -> tuple:
    keys = [k for k in gmid_table() if k[0] == corner]
    if not keys:
        raise SizingError(f"no corner {corner} in the gm/ID table")
    return tuple(sorted({k[1] for k in keys})), tuple(sorted({k[2] for k in keys}))


def _bilinear(corner: str, w: float, l: float, fn) -> float:
    """fn(curve) interpolated linearly in (log W, log L) inside the table's grid only."""
    ws, ls = table_grid(corner)
    if not (ws[0] - 1e-9 <= w <= ws[-1] + 1e-9 and ls[0] - 1e-9 <= l <= ls[-1] + 1e-9):
        raise SizingError(f"W = {w:.4f} um, L = {l:.4f} um outside the gm/ID table "
                          f"(W {ws[0]}..{ws[-1]}, L {ls[0]}..{ls[-1]} um)")
    tab = gmid_table()

    def pair(grid, x):
        """The two neighbouring grid points around x (only those curves are read) and x's weight."""
        k = min(max(int(np.searchsorted(grid, x, side="right")) - 1, 0), len(grid) - 2)
        lo, hi = grid[k], grid[k + 1]
        t = (math.log(x) - math.log(lo)) / (math.log(hi) - math.log(lo))
        return (lo, hi), min(max(t, 0.0), 1.0)

    (w0, w1), tw = pair(ws, w)
    (l0, l1), tl = pair(ls, l)
    per_w = [(1 - tl) * fn(tab[(corner, wi, l0)]) + tl * fn(tab[(corner, wi, l1)]) for wi in (w0, w1)]
    return float((1 - tw) * per_w[0] + tw * per_w[1])


def j_at(gmid: float, l: float, w: float, corner: str = "tt") -> float:
    """ID/W (A/um) of a W/L device at gm/ID `gmid`."""
    return math.exp(_bilinear(corner, w, l, lambda c: c.log_j_at_gmid(gmid)))


def gmid_at(j: float, l: float, w: float, corner: str = "tt") -> float:
    """gm/ID (1/V) of a W/L device at current density j (A/um)."""
    lj = math.log(j)
    return _bilinear(corner, w, l, lambda c: c.gmid_at_log_j(lj))


def width_for(gmid: float, l: float, corner: str, current: float = None) -> float:
    """The W that carries `current` (default I_UNIT) at gm/ID `gmid` and length l: W = I / (ID/W), with
    ID/W taken at that W (a few fixed-point steps; ID/W moves little with W). Inside the table's widths
    W is then refined by bisection on gmid_at itself (the function check_size uses), so that any wider
    W at the same L has a gm/ID at or above `gmid` there: rounding W up keeps the headroom."""
    current = I_UNIT if current is None else current
    ws, _ = table_grid(corner)
    w = math.sqrt(ws[0] * ws[-1])
    for _ in range(30):
        w_new = current / j_at(gmid, l, min(max(w, ws[0]), ws[-1]), corner)
        if abs(w_new - w) < 1e-7:
            break
        w = w_new
    if not ws[0] <= w_new <= ws[-1]:
        return w_new
    lo, hi = max(ws[0], w_new * 0.97), min(ws[-1], w_new * 1.03)
    g = lambda x: gmid_at(current / x, l, x, corner) - gmid    # rises with W at a fixed current
    if g(lo) > 0 or g(hi) < 0:
        return w_new
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if g(mid) < 0 else (lo, mid)
    return hi


@dataclass(frozen=True)
class Headroom:
    rows: tuple                 # (corner, r_load_factor, v_floor, v_cm, vstar_cas) per corner
    vstar_max: dict             # corner -> the source's V* budget V(cm) - V*_cas (V)
    gmid_min: dict              # corner -> 2 / budget (1/V)


@lru_cache(maxsize=2)
def headroom(path: Path = HEADROOM_TABLE) -> Headroom:
    data = _read_csv(Path(path), HEADROOM_COLUMNS)
    rows = []
    for i, corner in enumerate(data["corner"]):
        rows.append((corner,) + tuple(float(data[c][i]) for c in HEADROOM_COLUMNS[1:]))
    if sorted(r[0] for r in rows) != sorted(CORNERS):
        raise SizingError(f"{path}: needs one row each for {', '.join(CORNERS)}")
    vmax = {r[0]: r[3] - r[4] - 2 * HEADROOM_MARGIN for r in rows}
    for c, v in vmax.items():
        if v <= 0:
            raise SizingError(f"{path}: no voltage left for the source at {c}")
    return Headroom(rows=tuple(rows), vstar_max=vmax, gmid_min={c: 2.0 / v for c, v in vmax.items()})


def floor_voltage(r_load_factor: float) -> float:
    """The lower output's level at full scale with the load at r_load_factor times R_LOAD."""
    return VDDA - N_FULL_SCALE_UNITS * I_UNIT * R_LOAD * r_load_factor


# ------------------------------------------------------------------------------------- 4. size
def sigma_of(w: float, l: float, gmid: float, avt_mv_um: float, m: int = 1) -> float:
    """sigma(I)/I of m parallel unit devices W/L at gm/ID `gmid`, Vth mismatch only."""
    return gmid * avt_mv_um * 1e-3 / math.sqrt(w * l * m)


def ceil_grid(x: float) -> float:
    """x rounded up to the 0.005 um grid (a value already on it stays)."""
    return round(math.ceil(round(x / GRID, 6)) * GRID, 3)


@dataclass(frozen=True)
class Check:
    """One size held against both needs at every corner."""
    w: float
    l: float
    gmid: dict               # corner -> gm/ID at I_UNIT (table)
    vstar: dict              # corner -> 2 / gmid (V)
    sigma: dict              # corner -> predicted sigma(I)/I of one unit device
    sigma_need: float
    vstar_max: dict

    @property
    def sigma_worst(self) -> float:
        return max(self.sigma.values())

    @property
    def matching_ok(self) -> bool:
        return self.sigma_worst <= self.sigma_need

    @property
    def headroom_ok(self) -> bool:
        return all(self.vstar[c] <= self.vstar_max[c] for c in CORNERS)


def check_size(w: float, l: float, sigma_need: float, vstar_max: dict, avt_mv_um: float) -> Check:
    g = {c: gmid_at(I_UNIT / w, l, w, c) for c in CORNERS}
    return Check(w=w, l=l, gmid=g, vstar={c: 2.0 / g[c] for c in CORNERS},
                 sigma={c: sigma_of(w, l, g[c], avt_mv_um) for c in CORNERS}, sigma_need=sigma_need,
                 vstar_max=dict(vstar_max))


def size_for(sigma_need: float, vstar_max: dict, avt_mv_um: float) -> dict:
    """The grid size (W, L) of one unit source device at I_UNIT that meets sigma_need at every corner
    with V* within the headroom at every corner.

    For a length L, the headroom gives each corner's lowest gm/ID, 2 / vstar_max[c], and so the least W
    that keeps V* inside the budget there (W = I / (ID/W)); the largest over the corners is w_min(L).
    At w_min(L) the worst corner's sigma = (gm/ID) A_VT / sqrt(W L) falls as L grows: L is solved for
    by bisection, rounded up to the grid, W = w_min(L) rounded up to the grid, and the size is checked
    (check_size); L steps up one grid step until both needs hold."""
    gmid_min = {c: 2.0 / v for c, v in vstar_max.items()}
    _, ls = table_grid("tt")

    def w_min(l):
        return max(width_for(gmid_min[c], l, c) for c in CORNERS)

    def sigma_at_l(l):
        w = w_min(l)
        return max(sigma_of(w, l, gmid_at(I_UNIT / w, l, w, c), avt_mv_um) for c in CORNERS)

    ws, _ = table_grid("tt")
    inside = [l for l in ls if ws[0] <= w_min(l) <= ws[-1]]   # w_min grows with L
    if not inside:
        raise SizingError("the headroom's widths fall outside the gm/ID table's widths at every length: "
                          "re-run cells/unitcell/char/gmid.py with other WIDTHS")
    lo, hi = inside[0], inside[-1]
    if sigma_at_l(hi) > sigma_need:
        raise SizingError(f"L = {hi} um (the longest inside the table's widths) misses sigma "
                          f"{sigma_need:.4f}: re-run cells/unitcell/char/gmid.py with wider WIDTHS")
    if sigma_at_l(lo) <= sigma_need:
        raise SizingError(f"L = {lo} um (the shortest inside the table's widths) already meets sigma "
                          f"{sigma_need:.4f}: re-run cells/unitcell/char/gmid.py with narrower WIDTHS")
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if sigma_at_l(mid) > sigma_need else (lo, mid)
    l_c = hi
    w_c = w_min(l_c)
    l = ceil_grid(l_c)
    while l <= inside[-1]:
        w = ceil_grid(w_min(l))
        chk = check_size(w, l, sigma_need, vstar_max, avt_mv_um)
        if chk.matching_ok and chk.headroom_ok:
            return {"check": chk, "l_continuous": l_c, "w_continuous": w_c}
        l = round(l + GRID, 3)
    raise SizingError("no grid size meets both needs inside the table")


@dataclass(frozen=True)
class SourceSize:
    w: float                 # um, one unit device
    l: float                 # um
    sigma_need: float        # unit sigma the yield target allows
    yield_at_need: float
    avt_mv_um: float
    gmid_min: dict           # corner -> the headroom's lowest gm/ID
    vstar_max: dict          # corner -> the headroom's V* budget (V)
    check: Check             # gm/ID, V* and sigma of the sized device at each corner
    l_continuous: float      # L before rounding
    w_continuous: float      # w_min(L) before rounding

    @property
    def sigma(self) -> float:
        return self.check.sigma_worst


@lru_cache(maxsize=2)
def source_size(pdk_root=None) -> SourceSize:
    """M1's unit size (W, L) in um from the matching need and the headroom."""
    need = sigma_unit_need()
    avt = kit_avt(pdk_root).avt_mv_um
    hr = headroom()
    r = size_for(need, hr.vstar_max, avt)
    chk = r["check"]
    return SourceSize(w=chk.w, l=chk.l, sigma_need=need, yield_at_need=yield_40(need), avt_mv_um=avt,
                      gmid_min=hr.gmid_min, vstar_max=hr.vstar_max, check=chk,
                      l_continuous=r["l_continuous"], w_continuous=r["w_continuous"])


def report(pdk_root=None) -> str:
    km = kit_avt(pdk_root)
    hr = headroom()
    s = source_size(pdk_root)
    lines = [
        f"yield target {YIELD_TARGET} over {N_SAMPLES} samples; {N_DICE} virtual dice, seed {DICE_SEED}",
        "  yield at sigma_u 2.5 / 3.0 / 3.5 / 4.0 %: " + " / ".join(f"{yield_40(x):.4f}" for x in
                                                                    (0.025, 0.03, 0.035, 0.04)),
        f"  sigma_u need {s.sigma_need * 100:.3f} % (yield there {s.yield_at_need:.4f})",
        f"A_VT {km.avt_mv_um:.4f} mV um = {km.param} {km.value_v:g} x AGAUSS sigma {km.agauss_sigma:g}"
        f" x mismatch_factor {km.mismatch_factor:g} (tt_mm); w, l in um (.option scale={km.scale})",
        f"headroom (load factor, full-scale floor, V(cm) at the weight-{HEAVIEST_WEIGHT} current,"
        " cascode V*, source V* budget, lowest gm/ID):",
    ]
    for r in hr.rows:
        c = r[0]
        lines.append(f"  {c}: x{r[1]:.4f}  {r[2]:.4f} V  {r[3]:.4f} V  {r[4]:.4f} V  ->  "
                     f"{hr.vstar_max[c]:.4f} V  {hr.gmid_min[c]:.3f} /V")
    lines.append(f"size: L {s.l_continuous:.4f} um, W {s.w_continuous:.4f} um before rounding;"
                 f" on the grid W = {s.w:g} um, L = {s.l:g} um")
    w_need = {c: width_for(hr.gmid_min[c], s.l, c) for c in CORNERS}
    lines.append(f"  the headroom's width at L {s.l:g} um is set by {max(w_need, key=w_need.get)} ("
                 + ", ".join(f"{c} {w_need[c]:.3f}" for c in CORNERS) + " um); the matching by "
                 f"{max(s.check.sigma, key=s.check.sigma.get)} (the highest gm/ID)")
    for c in CORNERS:
        ch = s.check
        lines.append(f"  {c}: gm/ID {ch.gmid[c]:.3f} /V, V* {ch.vstar[c]:.4f} V (<= {hr.vstar_max[c]:.4f}),"
                     f" sigma(I)/I {ch.sigma[c] * 100:.3f} % (<= {s.sigma_need * 100:.3f} %)")
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
