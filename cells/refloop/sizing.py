"""Sizing of the reference loop as code: the trim string's range and step, and the op-amp's devices by gm/ID.

    python3 -m cells.refloop.sizing          prints every step of both sizings (docs/refloop.md)

The string (string_size): tap t is R_TAP(t) above vss, R_TAP(t) = R_TAP(0) / RATIO**t, so every code moves
the reference current, and the full scale with it, by the same step RATIO - 1. Its two numbers come from
what the trim has to cover:
- the full scale per string current, K = FS / (0.6 V / R): the mirror and the array, measured by the loop's
  characterisation bench (cells.refloop.char.fsgain) with one fixed res_xhigh_po_1p41 resistor in place of
  the string, at each MOS corner and at the tt_mm Monte Carlo seeds (FS_GAIN_FILE);
- the resistor corners of res_xhigh_po (RES_CORNER_FACTORS: the kit's ll and hh sections, measured on
  the 1.41 um width);
- the Monte Carlo spread of K (op-amp offset, the pass devices' and the array's mismatch) at Z_SPREAD
  sigmas (the Z_SPREAD-sigma point of a normal spread is passed by all of 40 dice with probability
  >= YIELD_40 (0.99));
- SPARE_CODES codes kept unused at each end.
The needed nominal tap resistance at a corner is R_need = 0.6 V x K / (151.2 uA x rho) (rho: the resistor
corner's factor); the largest need (with the spread) sits SPARE_CODES codes from code 0, the smallest
SPARE_CODES codes from code 31, which fixes RATIO; the step must leave room under the specification's
1.5 %: the search's worst error, half a step, is checked against HALF_STEP_SHARE of the limit.
"""
from __future__ import annotations

import csv
import math
from pathlib import Path

from cells.refloop import design as D

HERE = Path(__file__).resolve().parent
FS_GAIN_FILE = HERE / "fs_gain.csv"

FULL_SCALE = 151.2e-6          # A: the specification's full scale (definitions.full_scale_ua)
FS_LIMIT_PCT = 1.5             # the specification's row.full_scale_error limit (held to the spec by a test)
RES_CORNER_FACTORS = {"low": 0.85, "nominal": 1.0, "high": 1.15}   # res_xhigh_po_1p41, kit ll / tt / hh
YIELD_40 = 0.99
SPARE_CODES = 2
HALF_STEP_SHARE = 0.6          # the half step may take at most this share of the 1.5 % limit

# Switch sizes (nfet_01v8, gates at 0 / 1.8 V): the force switch carries the string current inside the
# loop (its resistance only moves the force line), the sense switch carries none.
W_FORCE, L_FORCE = 1.0, 0.15
W_SENSE, L_SENSE = 0.5, 0.15


def z_for_yield(n: int = 40, yield_target: float = YIELD_40) -> float:
    """The two-sided z such that all of n normal dice fall within +-z sigma with probability yield_target."""
    p_one = yield_target ** (1.0 / n)
    lo, hi = 0.0, 10.0
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if math.erf(mid / math.sqrt(2)) < p_one:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def read_fs_gain(path: Path = FS_GAIN_FILE) -> dict:
    """{'corners': {mos: K}, 'mc': [K, ...], 'r_fixed': ohm} from the characterisation's table. A missing
    file, column or corner, or a value that is not a positive number, raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the loop's full-scale gain table is missing "
                                "(python3 -m cells.refloop.char.fsgain writes it)")
    rows = [r for r in csv.reader(ln for ln in path.read_text().splitlines() if not ln.startswith("#") and ln.strip())]
    if not rows or rows[0] != ["kind", "name", "k_fs_per_i"]:
        raise ValueError(f"{path}: header must be kind,name,k_fs_per_i")
    out = {"corners": {}, "mc": []}
    for no, r in enumerate(rows[1:], start=2):
        if len(r) != 3:
            raise ValueError(f"{path}: row {no}: {r} is not kind,name,k_fs_per_i")
        kind, name, val = r
        try:
            k = float(val)
        except ValueError:
            raise ValueError(f"{path}: row {no}: not a number: {val!r}") from None
        if not (math.isfinite(k) and k > 0):
            raise ValueError(f"{path}: row {no}: not a positive finite gain: {val!r}")
        if kind == "corner":
            if name in out["corners"]:
                raise ValueError(f"{path}: row {no}: corner {name} given twice")
            out["corners"][name] = k
        elif kind == "mc":
            out["mc"].append(k)
        else:
            raise ValueError(f"{path}: row {no}: unknown kind {kind!r}")
    for c in ("tt", "ss", "ff", "sf", "fs"):
        if c not in out["corners"]:
            raise ValueError(f"{path}: corner {c} missing")
    if len(out["mc"]) < 10:
        raise ValueError(f"{path}: {len(out['mc'])} Monte Carlo gains, at least 10 needed")
    return out


def r_needed(k: float, rho: float) -> float:
    """Nominal (drawn) tap resistance that gives the specification's full scale at gain k and resistor
    factor rho."""
    return D.VREF * k / (FULL_SCALE * rho)


def string_plan(gain: dict | None = None) -> dict:
    """Every step of the string's sizing (see the module docstring)."""
    gain = gain or read_fs_gain()
    ks = gain["corners"]
    mc = gain["mc"]
    mean = sum(mc) / len(mc)
    sigma = math.sqrt(sum((k - mean) ** 2 for k in mc) / (len(mc) - 1)) / mean
    z = z_for_yield()
    need = {(c, r): r_needed(k, rho) for c, k in ks.items() for r, rho in RES_CORNER_FACTORS.items()}
    r_max = max(need.values()) * (1 + z * sigma)
    r_min = min(need.values()) * (1 - z * sigma)
    steps = D.N_TAPS - 1 - 2 * SPARE_CODES
    ratio = (r_max / r_min) ** (1.0 / steps)
    r0 = r_max * ratio ** SPARE_CODES
    taps = tuple(r0 / ratio ** t for t in range(D.N_TAPS))
    step_pct = (ratio - 1) * 100
    return {"k": ks, "sigma_k": sigma, "z": z, "need": need, "r_max": r_max, "r_min": r_min,
            "ratio": ratio, "step_pct": step_pct, "half_step_pct": step_pct / 2,
            "half_step_ok": step_pct / 2 <= HALF_STEP_SHARE * FS_LIMIT_PCT, "tap_ohms": taps}


def string_segments(tap_ohms) -> list[tuple[str, str, float]]:
    """Devices of the string: (from, to, drawn length um). Segment t joins tap t (node n<t>) to tap t+1;
    the base joins n31 to vss in equal pieces no longer than STRING_PIECE_MAX_L (nodes b1, b2, ...)."""
    segs = []
    for t in range(D.N_TAPS - 1):
        segs.append((f"n{t}", f"n{t + 1}", D.string_length(tap_ohms[t] - tap_ohms[t + 1])))
    base = tap_ohms[-1]
    pieces = 1
    while D.string_length(base / pieces) > D.STRING_PIECE_MAX_L:
        pieces += 1
    length = D.string_length(base / pieces)
    names = [f"n{D.N_TAPS - 1}"] + [f"b{k}" for k in range(1, pieces)] + ["vss"]
    for k in range(pieces):
        segs.append((names[k], names[k + 1], length))
    return segs


def drawn_tap_ohms(tap_ohms) -> list[float]:
    """The nominal tap resistances the drawn lengths give (each device: heads plus body)."""
    segs = string_segments(tap_ohms)
    base = sum(D.string_ohms(l) for a, b, l in segs[D.N_TAPS - 1:])
    out = [base]
    for a, b, l in reversed(segs[:D.N_TAPS - 1]):
        out.append(out[-1] + D.string_ohms(l))
    return list(reversed(out))


def string_size(gain: dict | None = None) -> dict:
    plan = string_plan(gain)
    return {"tap_ohms": tuple(round(r, 1) for r in plan["tap_ohms"]), "w_force": W_FORCE, "l_force": L_FORCE,
            "w_sense": W_SENSE, "l_sense": L_SENSE}


# ------------------------------------------------------------------------------------------- op-amp
# gm/ID tables of the kit's lvt devices at the five MOS corners (cells/refloop/char/gmid.py wrote them).
PFET_TABLE = HERE / "gmid_pfet_01v8_lvt.csv"
NFET_TABLE = HERE / "gmid_nfet_01v8_lvt_opamp.csv"
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
# Currents (A): the bias branch, the tail (MP5 = MPB) and the second stage (MP7 = M_2 bias devices).
I_BIAS = 2e-6
M_2 = 4
I_PASS = D.IREF_NOMINAL        # MPF and MPC each carry the string current
L_IN = 0.5                     # um: the brief's pair length
L_BIAS, L_LOAD, L_PASS = 1.0, 2.0, 4.0
GMID_BIAS = 16.0               # /V: MPB, MP5, MP7 (moderate inversion: mirror accuracy with a small V*)
GMID_LOAD = 14.0               # /V: MN3, MN4 (MN6 at the same current density)
GMID_PASS = 8.0                # /V: MPF, MPC (strong side of moderate inversion: copy accuracy)
GMID_IN_CHOICES = (16.0, 17.0, 18.0, 19.0, 20.0, 21.0, 22.0)   # /V: the pair, the smallest that fits
HEADROOM_MARGIN = 0.05         # V: every saturated device keeps Vds >= V* + this at its worst corner
V_IREF_MAX = 0.76              # V: the array's iref pin (its cascode gate line) at its highest corner
                               # (cells/array: 0.755 V at ss, measured by the DAC's bench; tests hold it)
# Compensation: the loop's unity-gain frequency GBW = gm_in x beta / (2 pi CC), beta = gm_pass x R_TAP =
# GMID_PASS x VREF (the pass device's gain onto the string at any tap). GBW is put GBW_OVER_P2 below the
# pass gates' pole p2 = gm_6 / C_pg; RZ puts the left-half-plane zero 1 / (2 pi CC (RZ - 1/gm_6)) on the
# sense line's pole 1 / (2 pi R_TAP C_sense), R_TAP at the middle tap, C_sense the pair's gate plus
# C_SENSE_EXTRA (the 64 switch drains on the sense and force lines and the string's own capacitance).
GBW_OVER_P2 = 0.25
C_SENSE_EXTRA = 60e-15
MIM_F_PER_UM2 = 2.0e-15        # cap_mim_m3_1 per um2 (the kit's area term; the side term is left out)
RZ_OHM_PER_UM, RZ_OHM_AT_ZERO = 7376.0, -215.0   # res_xhigh_po_0p35 (cells/array/design.py's RB figures)
RBIAS_OHM_PER_UM, RBIAS_OHM_AT_ZERO = RZ_OHM_PER_UM, RZ_OHM_AT_ZERO
GRID = 0.005


def _grid(x: float, step: float = 0.05) -> float:
    return round(round(x / step) * step, 3)


def _tables():
    from cells.refloop.char import tables as T
    return T, T.load(PFET_TABLE), T.load(NFET_TABLE)


def _vstar(row) -> float:
    return 2.0 / row["gm_over_id_per_v"]


def _vgs(T, table, corner, w_tab, l, current, w):
    """The table's row (every column) of a device of width w carrying `current`, read on the table's device
    of width w_tab at the same current density; None when the density is below the table's lowest point
    (the device then sits under the table's first gate voltage, which bounds its |Vgs| from above)."""
    curve = table[(corner, float(w_tab), float(l))]
    if current * w_tab / w < curve["id_a_per_um"][0] * w_tab:
        return None
    return T.at_current(table, corner, w_tab, l, current * w_tab / w)


def _first_gate(table, corner, w_tab, l) -> float:
    curve = table[(corner, float(w_tab), float(l))]
    key = "vsg_v" if "vsg_v" in curve else "vgs_v"
    return float(curve[key][0])


def opamp_plan() -> dict:
    """Every step of the op-amp's sizing (docs/refloop.md, "Sizing the op-amp")."""
    T, pt, nt = _tables()
    i_side = I_BIAS / 2
    plan = {}
    # bias devices (MPB, MP5, MP7's unit): width from the current density at GMID_BIAS, tt
    w_bias = _grid(I_BIAS / T.at_gmid(pt, "tt", 4, L_BIAS, GMID_BIAS)["id_a_per_um"])
    # the pair: the lowest gm/ID whose |Vgs| leaves the tail MP5 its V* + margin at every corner
    for gmid_in in GMID_IN_CHOICES:
        w_in = _grid(i_side / T.at_gmid(pt, "tt", 16, L_IN, gmid_in)["id_a_per_um"])
        margins = {}
        for c in MOS_CORNERS:
            pair = _vgs(T, pt, c, 16, L_IN, i_side, w_in)
            tail = _vgs(T, pt, c, 4, L_BIAS, I_BIAS, w_bias)
            vsg = pair["vsg_v"] if pair else _first_gate(pt, c, 16, L_IN)   # an upper bound of |Vgs|
            margins[c] = (D.VDDA - D.VREF - vsg) - _vstar(tail) - HEADROOM_MARGIN
        if min(margins.values()) >= 0:
            break
    else:
        raise ValueError(f"no pair gm/ID in {GMID_IN_CHOICES} leaves the tail its headroom: {margins}")
    plan.update(gmid_in=gmid_in, w_in=w_in, w_bias=w_bias, tail_margin=margins)
    # NMOS mirror and second stage: MN6 at MN3's current density (no systematic offset)
    w_load = _grid(i_side / T.at_gmid(nt, "tt", 4, L_LOAD, GMID_LOAD)["id_a_per_um"])
    w_2 = _grid(w_load * (M_2 * I_BIAS) / i_side)
    plan.update(w_load=w_load, w_2=w_2)
    # bias resistor: MPB's |Vgs| at tt, I_BIAS
    vsg_b = _vgs(T, pt, "tt", 4, L_BIAS, I_BIAS, w_bias)["vsg_v"]
    r_bias = (D.VDDA - vsg_b) / I_BIAS
    plan.update(r_bias=r_bias, rbias_l=_grid((r_bias - RBIAS_OHM_AT_ZERO) / RBIAS_OHM_PER_UM, GRID))
    # pass devices: GMID_PASS at tt; MPC's headroom under the array's iref pin
    pas = T.at_gmid(pt, "tt", 4, L_PASS, GMID_PASS)
    w_pass = _grid(I_PASS / pas["id_a_per_um"])
    pass_margin = {}
    for c in MOS_CORNERS:
        row = _vgs(T, pt, c, 4, L_PASS, I_PASS, w_pass)
        pass_margin[c] = (D.VDDA - V_IREF_MAX) - _vstar(row) - HEADROOM_MARGIN
    if min(pass_margin.values()) < 0:
        raise ValueError(f"the copy device MPC has no headroom under the iref pin: {pass_margin}")
    plan.update(w_pass=w_pass, pass_margin=pass_margin)
    # compensation, at tt
    gm_in = gmid_in * i_side
    gm_6 = T.at_gmid(nt, "tt", 4, L_LOAD, GMID_LOAD)["gm_over_id_per_v"] * M_2 * I_BIAS
    c_pg = 2 * pas["cgg_f_per_um"] * w_pass
    p2 = gm_6 / (2 * math.pi * c_pg)
    beta = GMID_PASS * D.VREF
    gbw = GBW_OVER_P2 * p2
    cc = gm_in * beta / (2 * math.pi * gbw)
    side = _grid(math.sqrt(cc / MIM_F_PER_UM2), 0.5)
    cc_drawn = side * side * MIM_F_PER_UM2
    pin = T.at_gmid(pt, "tt", 16, L_IN, gmid_in)
    c_sense = pin["cgg_f_per_um"] * w_in + C_SENSE_EXTRA
    r_mid = D.VREF / D.IREF_NOMINAL
    f_sense = 1 / (2 * math.pi * r_mid * c_sense)
    rz = 1 / gm_6 + 1 / (2 * math.pi * f_sense * cc_drawn)
    plan.update(gm_in=gm_in, gm_6=gm_6, c_pg=c_pg, p2=p2, beta=beta, gbw=gbw, cc=cc, cc_side=side,
                cc_drawn=cc_drawn, c_sense=c_sense, f_sense=f_sense, rz=rz,
                rz_l=_grid((rz - RZ_OHM_AT_ZERO) / RZ_OHM_PER_UM, GRID))
    return plan


def opamp_size() -> dict:
    """The op-amp's and the pass devices' sizes (um) from opamp_plan."""
    p = opamp_plan()
    return {"w_in": p["w_in"], "l_in": L_IN, "w_load": p["w_load"], "l_load": L_LOAD, "w_2": p["w_2"],
            "w_bias": p["w_bias"], "l_bias": L_BIAS, "m_2": M_2, "rbias_l": p["rbias_l"],
            "cc_w": p["cc_side"], "cc_l": p["cc_side"], "rz_l": p["rz_l"],
            "w_pass": p["w_pass"], "l_pass": L_PASS, "m_pass": 1}


def main(argv=None) -> int:
    import argparse
    argparse.ArgumentParser(prog="python3 -m cells.refloop.sizing",
                            description="the reference loop's sizing (make sizing): the trim string's range and "
                                        "step, the op-amp's devices by gm/ID, every step printed").parse_args(argv)
    plan = string_plan()
    print("String sizing (cells/refloop/sizing.py):")
    print(f"  full scale per string current K at the MOS corners: "
          + ", ".join(f"{c} {k:.4f}" for c, k in plan["k"].items()))
    print(f"  Monte Carlo sigma of K: {plan['sigma_k'] * 100:.3f} %, z for all 40 dice at {YIELD_40}: {plan['z']:.3f}")
    print(f"  needed tap resistance: {min(plan['need'].values()):.0f} .. {max(plan['need'].values()):.0f} ohm; "
          f"with the spread {plan['r_min']:.0f} .. {plan['r_max']:.0f} ohm")
    print(f"  ratio a code {plan['ratio']:.5f} (step {plan['step_pct']:.3f} %, half step {plan['half_step_pct']:.3f} % "
          f"against {HALF_STEP_SHARE} x {FS_LIMIT_PCT} %: {'ok' if plan['half_step_ok'] else 'TOO COARSE'})")
    print(f"  tap 0 {plan['tap_ohms'][0]:.0f} ohm .. tap 31 {plan['tap_ohms'][-1]:.0f} ohm, {SPARE_CODES} codes spare at each end")
    o = opamp_plan()
    print("Op-amp sizing (gm/ID tables of the kit's lvt devices at tt, ss, ff, sf, fs):")
    print(f"  pair gm/ID {o['gmid_in']:g} /V -> W {o['w_in']:g} um at L {L_IN:g}; tail margin (Vsd - V* - "
          f"{HEADROOM_MARGIN:g} V) " + ", ".join(f"{c} {v * 1e3:+.0f} mV" for c, v in o["tail_margin"].items()))
    print(f"  bias/tail W {o['w_bias']:g} um at L {L_BIAS:g}, {I_BIAS * 1e6:g} uA; RBIAS {o['r_bias'] / 1e3:.1f} kohm "
          f"(L {o['rbias_l']:g} um); mirror W {o['w_load']:g}, second stage W {o['w_2']:g} at L {L_LOAD:g}")
    print(f"  pass devices W {o['w_pass']:g} L {L_PASS:g}; MPC margin under iref " +
          ", ".join(f"{c} {v * 1e3:+.0f} mV" for c, v in o["pass_margin"].items()))
    print(f"  gm_in {o['gm_in'] * 1e6:.1f} uS, beta {o['beta']:.2f}, p2 {o['p2'] / 1e6:.2f} MHz, GBW {o['gbw'] / 1e6:.2f} MHz "
          f"-> CC {o['cc'] * 1e12:.2f} pF (drawn {o['cc_side']:g} x {o['cc_side']:g} um, {o['cc_drawn'] * 1e12:.2f} pF)")
    print(f"  sense line {o['c_sense'] * 1e15:.0f} fF, pole {o['f_sense'] / 1e6:.2f} MHz -> RZ {o['rz'] / 1e3:.1f} kohm "
          f"(L {o['rz_l']:g} um)")
    return 0 if plan["half_step_ok"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
