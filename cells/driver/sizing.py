"""Sizing of the switch driver as code: the output stages from the kit's drive currents and the loads.

    python3 -m cells.driver.sizing                  prints every step (docs/driver.md, "Sizing")
    python3 -m cells.driver.sizing char --run DIR   measures the table DRIVE_FILE again and writes it

The table (DRIVE_FILE, `char`): at each of the five MOS corners, 27 C, one ngspice process a corner,
- the saturation current per um of width of each output device at mid-swing: pfet_01v8_lvt from vdda
  (|Vgs| = 1.2 V, Vds = -0.6 V, at L_PLVT = 0.35 um, the kit's shortest for it; the other devices at
  0.15 um) and nfet_01v8 (Vgs = 1.8 V, Vds = 0.6 V) for the quad gates' stage;
  pfet_01v8 (|Vgs| = 1.8 V, Vds = -0.9 V) and nfet_01v8 (Vgs = 1.8 V, Vds = 0.9 V) for the swap stage and
  the logic;
- the gate charge of the loads, as an effective capacitance dQ / dV over a 0 -> high ramp: one switch of
  the unit cell (nfet_01v8_lvt, the cell's switch size, 0 -> 1.2 V, drain and source at V_SW_NODE) and one
  swap device (the cell's swap size, 0 -> 1.8 V, drain and source at V_SWAP_NODE); a swap line drives
  two of them;
- the drain capacitance per um of width of an output stage (an nfet_01v8 and a pfet_01v8_lvt of 1 um each,
  both off, their common drain ramped 0 -> 1.2 V), and the gate capacitance per um of an output device
  (nfet_01v8 and pfet_01v8_lvt of 1 um each in parallel, 0 -> 1.8 V: the load of the stage before).
Rows: corner, quantity, value (A/um or F or F/um).

The sizes (`size()`): an output stage's edge takes about 0.8 V C / I from 10 to 90 % of its swing V when
its device carries its saturation current I into the load C. With the slowest corner's current per um,
the load of the line (the cell's gate charge, the wire estimate design.C_WIRE_EST, the stage's own drain
capacitance) and the target design.T_EDGE_TARGET divided by (1 + EDGE_MARGIN) (the input edge, the fall
of the current below saturation), each width follows; the drain term depends on both widths, so the two
are solved together by iteration. The NAND before each quad stage is sized the same way for its load (the
output stage's gate) and the same target. Widths are rounded up to the 0.01 um grid and held at least the
kit's minimum (0.42 um). The bench (cells/driver/bench.py) measures the edges that result at the five
corners, with the cell itself as the load, and judges them.
"""
from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from cells.driver import design as D

HERE = Path(__file__).resolve().parent
DRIVE_FILE = HERE / "char" / "drive.csv"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
QUANTITIES = ("ip_lvt_1v2", "in_1v8_low", "ip_1v8", "in_1v8", "c_sw", "c_swap", "c_drain", "c_gate")
W_SW, L_SW = 0.5, 0.15            # the unit cell's switches and swap devices (cells/unitcell/gen.py)
V_SW_NODE = 0.5                   # V: nodes cm and x with the outputs near 0.6 V
V_SWAP_NODE = 0.6
EDGE_MARGIN = 1.0                 # 0.5 gave 206 ps at ss (docs/driver.md, "Sizing")
W_MIN = 0.42
L_OUT = 0.15
L_PLVT = 0.35                     # pfet_01v8_lvt: the kit's shortest length for it
W_GRID = 0.01
TIMEOUT = 600

NMOS_STD = "sky130_fd_pr__nfet_01v8"
PMOS_STD = "sky130_fd_pr__pfet_01v8"
PMOS_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NMOS_LVT = "sky130_fd_pr__nfet_01v8_lvt"


# ------------------------------------------------------------------------------------------- char
def char_deck(corner: str, lib: str) -> str:
    """One corner's deck: four operating points and four gate-charge ramps; `meas.txt` holds the rows."""
    def dev(name, d, g, s, b, model, w, l=None):
        l = l if l is not None else (L_PLVT if model == PMOS_LVT else L_OUT)
        return f"X{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} nf=1 m=1 mult=1"
    ramp = "pwl(0 0 1n {v} 3n {v})"
    lines = [f"* inscram switch driver: drive and load table at {corner}", f'.lib "{lib}" {corner}', ".temp 27",
             "vdda vdda 0 1.2", "vddd vddd 0 1.8",
             # operating points: the four output devices at mid-swing, each from its own drain source
             "vdp1 dp1 0 0.6", dev("p1", "dp1", "0", "vdda", "vdda", PMOS_LVT, 1),
             "vdn1 dn1 0 0.6", dev("n1", "dn1", "vddd", "0", "0", NMOS_STD, 1),
             "vdp2 dp2 0 0.9", dev("p2", "dp2", "0", "vddd", "vddd", PMOS_STD, 1),
             "vdn2 dn2 0 0.9", dev("n2", "dn2", "vddd", "0", "0", NMOS_STD, 1),
             # gate charge: the cell's switch, its swap device, an output stage's drain, an output stage's gate
             "vnsw nsw 0 %g" % V_SW_NODE, "vgsw gsw 0 " + ramp.format(v=1.2),
             dev("sw", "nsw", "gsw", "nsw", "0", NMOS_LVT, W_SW, L_SW),
             "vnsp nsp 0 %g" % V_SWAP_NODE, "vgsp gsp 0 " + ramp.format(v=1.8),
             dev("sp", "nsp", "gsp", "nsp", "0", NMOS_LVT, W_SW, L_SW),
             "vdr dr 0 " + ramp.format(v=1.2),
             dev("dn", "dr", "0", "0", "0", NMOS_STD, 1), dev("dp", "dr", "vdda", "vdda", "vdda", PMOS_LVT, 1),
             "vgt gt 0 " + ramp.format(v=1.8),
             dev("gn", "0", "gt", "0", "0", NMOS_STD, 1), dev("gp", "vdda", "gt", "vdda", "vdda", PMOS_LVT, 1),
             ".control", "set num_threads=1", "set noaskquit", "set numdgt=10", "op",
             "let ip_lvt_1v2 = i(vdp1)", "let in_1v8_low = -i(vdn1)", "let ip_1v8 = i(vdp2)",
             "let in_1v8 = -i(vdn2)",
             "echo \"BEGIN inscram-bench driver_drive\" > meas.txt",
             "print ip_lvt_1v2 in_1v8_low ip_1v8 in_1v8 >> meas.txt",
             "tran 2p 3n 0 2p",
             "meas tran q_sw integ i(vgsw) from=0 to=3n", "meas tran q_swap integ i(vgsp) from=0 to=3n",
             "meas tran q_drain integ i(vdr) from=0 to=3n", "meas tran q_gate integ i(vgt) from=0 to=3n",
             "let c_sw = -q_sw / 1.2", "let c_swap = -q_swap / 1.8", "let c_drain = -q_drain / 1.2",
             "let c_gate = -q_gate / 1.8",
             "print c_sw c_swap c_drain c_gate >> meas.txt",
             "echo \"END inscram-bench driver_drive\" >> meas.txt", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def char(run_dir) -> dict:
    """{corner: {quantity: value}} measured at the five corners (one process each, in turn)."""
    from flow.ngspice_run import kit_lib, run_measured
    out = {}
    for corner in CORNERS:
        vals = run_measured(char_deck(corner, str(kit_lib())), Path(run_dir) / corner, bench="driver_drive",
                            names=QUANTITIES, timeout=TIMEOUT)
        for q, v in vals.items():
            if not (math.isfinite(v) and v > 0):
                raise RuntimeError(f"driver table: {corner} {q} = {v!r} is not a positive number")
        out[corner] = vals
    return out


def write_table(table: dict, path: Path = DRIVE_FILE, command: str = "") -> None:
    head = ["# The switch driver's drive and load table: the kit's combined library, 27 C, ngspice operating",
            "# points and gate-charge ramps (cells/driver/sizing.py, char_deck).",
            f"# Written by: {command or 'python3 -m cells.driver.sizing char'}",
            "corner,quantity,value"]
    body = [f"{c},{q},{table[c][q]:.6e}" for c in CORNERS for q in QUANTITIES]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(head + body) + "\n")


def read_table(path: Path = DRIVE_FILE) -> dict:
    """{corner: {quantity: value}}; a missing file, corner or quantity, or a value that is not a positive
    number, raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the driver's drive table is missing (python3 -m cells.driver.sizing "
                                "char --run DIR writes it)")
    rows = list(csv.reader(ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")))
    if not rows or rows[0] != ["corner", "quantity", "value"]:
        raise ValueError(f"{path}: header must be corner,quantity,value")
    out: dict = {}
    for no, r in enumerate(rows[1:], start=2):
        if len(r) != 3:
            raise ValueError(f"{path}: row {no}: {r} is not corner,quantity,value")
        c, q, v = r
        if c not in CORNERS or q not in QUANTITIES:
            raise ValueError(f"{path}: row {no}: unknown corner or quantity {c!r} {q!r}")
        try:
            x = float(v)
        except ValueError:
            raise ValueError(f"{path}: row {no}: not a number: {v!r}") from None
        if not (math.isfinite(x) and x > 0):
            raise ValueError(f"{path}: row {no}: not a positive finite value: {v!r}")
        if q in out.setdefault(c, {}):
            raise ValueError(f"{path}: row {no}: {c} {q} given twice")
        out[c][q] = x
    for c in CORNERS:
        missing = [q for q in QUANTITIES if q not in out.get(c, {})]
        if missing:
            raise ValueError(f"{path}: corner {c} lacks {missing}")
    return out


# ------------------------------------------------------------------------------------------- size
@dataclass(frozen=True)
class DriverSize:
    """Output and NAND widths in um (L = 0.15 um, L_PLVT for the pfet_01v8_lvt); the logic is at the fixed
    sizes of design.LOGIC."""
    wp_quad: float      # pfet_01v8_lvt, vdda: the quad gates' pull-up
    wn_quad: float      # nfet_01v8: their pull-down
    wp_swap: float      # pfet_01v8, vddd: the swap gates' pull-up
    wn_swap: float      # nfet_01v8
    wp_nand: float      # pfet_01v8, each of the NAND's two parallel pull-ups
    wn_nand: float      # nfet_01v8, each of the NAND's two series pull-downs


def _grid(w: float) -> float:
    return max(W_MIN, round(math.ceil(round(w / W_GRID, 6)) * W_GRID, 6))


def _stage(c_fixed: float, c_d: float, i_up: float, i_dn: float, v: float, t: float, series_dn: int = 1,
           log=None, name=""):
    """Widths (up, down) of a stage whose edges meet t into c_fixed plus its own drain c_d x (Wp + Wn):
    0.8 v (c_fixed + c_d (Wp + Wn)) / (I W) <= t; series_dn pull-down devices in series (each that wide)."""
    k = 0.8 * v / t
    wp = wn = W_MIN
    for it in range(50):
        c = c_fixed + c_d * (wp + wn)
        wp_new = k * c / i_up
        wn_new = k * c / (i_dn / series_dn)
        if abs(wp_new - wp) < 1e-4 and abs(wn_new - wn) < 1e-4:
            break
        wp, wn = wp_new, wn_new
    else:
        raise RuntimeError(f"{name}: the widths do not converge (the drain capacitance outgrows the drive)")
    if log is not None:
        log.append(f"{name}: load {c_fixed * 1e15:.2f} fF + own drain {c_d * (wp + wn) * 1e15:.2f} fF; "
                   f"0.8 x {v:g} V x C / t with t = {t * 1e12:.1f} ps: Wp = {wp:.3f} um at "
                   f"{i_up * 1e6:.1f} uA/um, Wn = {wn:.3f} um at {i_dn * 1e6:.1f} uA/um"
                   + (f" ({series_dn} in series)" if series_dn > 1 else "") + f" ({it + 1} iterations)")
    return _grid(wp), _grid(wn)


def size(table: dict | None = None, log: list | None = None) -> DriverSize:
    tab = table if table is not None else read_table()
    worst = {q: min(tab[c][q] for c in CORNERS) for q in ("ip_lvt_1v2", "in_1v8_low", "ip_1v8", "in_1v8")}
    load = {q: max(tab[c][q] for c in CORNERS) for q in ("c_sw", "c_swap", "c_drain", "c_gate")}
    t = D.T_EDGE_TARGET / (1 + EDGE_MARGIN)
    if log is not None:
        log.append(f"edge target {D.T_EDGE_TARGET * 1e12:.0f} ps (10-90 %), over 1 + {EDGE_MARGIN:g} for the "
                   f"input edge and the current's fall: {t * 1e12:.1f} ps for 0.8 V C / I")
        log.append("slowest corner's current per um: " + ", ".join(
            f"{q} {worst[q] * 1e6:.1f} uA/um ({min(CORNERS, key=lambda c: tab[c][q])})" for q in worst))
        log.append("largest corner's load: " + ", ".join(
            f"{q} {load[q] * 1e15:.3f} fF{'/um' if q in ('c_drain', 'c_gate') else ''} "
            f"({max(CORNERS, key=lambda c: tab[c][q])})" for q in load))
    c_quad = load["c_sw"] + D.C_WIRE_EST
    c_swap = 2 * load["c_swap"] + D.C_WIRE_EST
    if log is not None:
        log.append(f"quad line: the switch's {load['c_sw'] * 1e15:.3f} fF + the wire's {D.C_WIRE_EST * 1e15:.0f} fF; "
                   f"swap line: two swap devices' {2 * load['c_swap'] * 1e15:.3f} fF + the wire's "
                   f"{D.C_WIRE_EST * 1e15:.0f} fF")
    wp_q, wn_q = _stage(c_quad, load["c_drain"], worst["ip_lvt_1v2"], worst["in_1v8_low"], D.VDDA, t, log=log,
                        name="quad stage (vdda)")
    wp_s, wn_s = _stage(c_swap, load["c_drain"], worst["ip_1v8"], worst["in_1v8"], D.VDDD, t, log=log,
                        name="swap stage (vddd)")
    c_in = load["c_gate"] * (wp_q + wn_q)
    if log is not None:
        log.append(f"quad stage input: {c_in * 1e15:.2f} fF (its two devices' gates, {wp_q:g} + {wn_q:g} um)")
    wp_n, wn_n = _stage(c_in, load["c_drain"], worst["ip_1v8"], worst["in_1v8"], D.VDDD, t, series_dn=2,
                        log=log, name="NAND before it (vddd)")
    s = DriverSize(wp_q, wn_q, wp_s, wn_s, wp_n, wn_n)
    if log is not None:
        log.append("sizes on the 0.01 um grid, at least 0.42 um: " + ", ".join(f"{k} {v:g}" for k, v in s.__dict__.items()))
    return s


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd")
    c = sub.add_parser("char", help="measure the drive and load table again and write it")
    c.add_argument("--run", required=True, help="a folder for the ngspice runs")
    c.add_argument("--out", default=str(DRIVE_FILE))
    a = ap.parse_args(argv)
    if a.cmd == "char":
        tab = char(a.run)
        write_table(tab, Path(a.out), "python3 -m cells.driver.sizing char --run DIR")
        print(f"driver sizing: table written to {a.out}")
        return 0
    log: list[str] = []
    size(log=log)
    print("\n".join(f"driver sizing: {ln}" for ln in log))
    return 0


if __name__ == "__main__":
    sys.exit(main())
