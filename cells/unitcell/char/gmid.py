"""ngspice characterisations behind the unit cell's source sizing (cells/unitcell/sizing.py).

    python3 -m cells.unitcell.char.gmid table    --run DIR [--out CSV]   the gm/ID table
    python3 -m cells.unitcell.char.gmid headroom --run DIR [--out CSV]   the headroom table
    python3 -m cells.unitcell.char.gmid mc       --run DIR [--seeds N]   one sized source, Monte Carlo

Every ngspice run uses the kit's combined library, 27 C, one thread (flow.ngspice_run), its own folder
under DIR; its log is checked (flow.parse_ngspice.check_log) and its numbers read from the file it
wrote, so a failed or half run raises instead of writing a table.

table: nfet_01v8_lvt at the five MOS corners (tt, ss, ff, sf, fs), Vds = VDS_CHAR (the source's Vds
  at the headroom's worst corner: its V* budget plus its margin, about 0.18 to 0.20 V), one DC sweep of
  Vgs (VGS_START..VGS_STOP, step VGS_STEP) a corner over one device for each W in WIDTHS and L in
  LENGTHS, saving id and gm: rows corner, w_um, l_um, vgs_v, id_a_per_um (ID/W), gm_over_id_per_v.
  Default output: cells/unitcell/gmid_nfet_01v8_lvt.csv.
headroom: at the five MOS corners, the lower output's full-scale level with the array's load
  (res_high_po of width cells.array.design.LOAD_W, nominal resistance sizing.R_LOAD) at its high corner
  (the kit's hh section over tt times that MOS corner's section over tt, both for that width), then one
  operating point of the swap device (gate at VDDD) and the switch (gate at VDDA) in series from that
  level, sinking the heaviest element's current, which gives V(cm); and the cascode's V* = 2 ID/gm at
  one unit current, diode-connected, source at VS_CAS. Device sizes are read from the generator's
  committed weight-4 view. Rows corner, r_load_factor, v_floor_v, v_cm_v, vstar_cas_v. Default output:
  cells/unitcell/headroom_stack.csv.
mc: the source at the size of `sizing.source_size()`: at each of the five corners a 1 mV sweep finds the
  Vgs that carries 1.2 uA at Vds = VDS_CHAR (and the gm/ID and the kit's vdsat there), then at the tt
  Vgs the tt_mm section with `setseed s; mc_source; op` for s = 1..N (one process) gives N drawn
  currents; prints sigma(I)/I with its 95 % interval next to the prediction. Nothing is written to the
  repository.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from cells.array import design as array_design
from cells.unitcell import sizing
from flow.ngspice_run import fresh_run_dir, kit_lib, run_ngspice
from flow.parse_ngspice import check_log, parse_measurements, read_wrdata

DEVICE = sizing.DEVICE
WIDTHS = (0.5, 1.0, 2.0, 4.0)    # um, the table's widths (W is interpolated in log W between them)
LENGTHS = (1.0, 2.0, 3.0, 4.0, 5.0, 6.0)
VDS_CHAR = 0.20                  # V
VGS_START, VGS_STOP, VGS_STEP = 0.30, 0.90, 0.02
VDDD = 1.8                       # supplies.vddd_v: the swap gates' high level
VS_CAS = VDS_CHAR                # V, the cascode's source level: the source's drain
RES_WIDTH = f"{array_design.LOAD_W:g}".replace(".", "p")   # the array's load, res_high_po_1p41
RES_L = 16.0                     # um, any length: the corner ratios are sheet ratios
MOS_CORNERS = sizing.CORNERS
TIMEOUT = 600
VIEW_W4 = sizing.HERE / "unitcell_w4.spice"


def _dev(name, d, g, s, w, l, m=1):
    return (f"X{name} {d} {g} {s} 0 {DEVICE} w={w:g} l={l:g} nf=1 m={m} mult={m} "
            f"nrd={0.29 / w:.6g} nrs={0.29 / w:.6g}")


def _op(name):
    return f"@m.x{name}.m{DEVICE}"


def _head(title, corner):
    return [f"* {title}", f'.lib "{kit_lib()}" {corner}', ".temp 27"]


# ----------------------------------------------------------------------------------------- table
def sweep(run_dir, corner="tt", widths=WIDTHS, lengths=LENGTHS, vds=VDS_CHAR, start=VGS_START,
          stop=VGS_STOP, step=VGS_STEP) -> list[tuple]:
    """One DC sweep of Vgs over one device for each (W, L); rows (corner, w, l, vgs, id/w, gm/id, vdsat)."""
    run = fresh_run_dir(Path(run_dir))
    lines = _head("gm/ID characterisation of nfet_01v8_lvt", corner)
    lines += ["vg g 0 0.5", f"vd d 0 {vds:g}"]
    devs = [(f"d{k}", w, l) for k, (w, l) in enumerate((w, l) for w in widths for l in lengths)]
    for name, w, l in devs:
        lines.append(_dev(name, "d", "g", "0", w, l))
    names, lets, saves = [], [], ["v(g)"]
    for k, (name, _, _) in enumerate(devs):
        for q in ("id", "gm", "vdsat"):
            saves.append(f"{_op(name)}[{q}]")
            lets.append(f"let {q}{k} = {_op(name)}[{q}]")
            names.append(f"{q}{k}")
    lines += [".control", "set num_threads=1", "set noaskquit", "save " + " ".join(saves),
              f"dc vg {start:g} {stop:g} {step:g}", *lets, "set wr_singlescale", "set wr_vecnames",
              "set numdgt=10", "wrdata sweep.txt " + " ".join(names), "quit", ".endc", ".end"]
    log = run_ngspice("\n".join(lines) + "\n", run, timeout=TIMEOUT, label=f"gm/ID sweep {corner}")
    check_log(log)
    data = read_wrdata(run / "sweep.txt", names)
    n_expect = int(round((stop - start) / step)) + 1
    if len(data["scale"]) != n_expect:
        raise RuntimeError(f"gm/ID sweep: {len(data['scale'])} points, expected {n_expect}")
    rows = []
    for k, (_, w, l) in enumerate(devs):
        for n, vgs in enumerate(data["scale"]):
            idd, gm, vdsat = data[f"id{k}"][n], data[f"gm{k}"][n], data[f"vdsat{k}"][n]
            if not (idd > 0 and gm > 0):
                raise RuntimeError(f"gm/ID sweep: {corner} W={w} L={l} Vgs={vgs:.3f}: id {idd} gm {gm}")
            rows.append((corner, w, l, round(float(vgs), 6), idd / w, gm / idd, vdsat))
    return rows


def write_table(rows, path, command):
    head = [f"# gm/ID of {DEVICE}: kit combined library, {', '.join(MOS_CORNERS)}, 27 C, Vds = {VDS_CHAR:g} V,",
            f"# W {', '.join(f'{w:g}' for w in WIDTHS)} um x L {', '.join(f'{l:g}' for l in LENGTHS)} um,"
            f" Vgs {VGS_START:g}..{VGS_STOP:g} V step {VGS_STEP:g} V; ngspice DC sweep, @m[id], @m[gm].",
            f"# Written by: {command}",
            ",".join(sizing.GMID_COLUMNS)]
    body = [f"{c},{w:g},{l:g},{vgs:.2f},{j:.6e},{g:.6g}" for c, w, l, vgs, j, g, _ in rows]
    Path(path).write_text("\n".join(head + body) + "\n")


# -------------------------------------------------------------------------------------- headroom
def _view_size(name, path=VIEW_W4):
    """(w, l) of device `name` in the generator's committed view."""
    text = Path(path).read_text()
    m = re.search(rf"^x{name}\n\+ [^\n]*\n\+ {DEVICE}\n\+ w='([\d.]+)' l='([\d.]+)'", text, re.M)
    if not m:
        raise RuntimeError(f"{path}: no device {name}")
    return float(m.group(1)), float(m.group(2))


def resistor_ratios(run_dir) -> dict:
    """{corner: R(corner) / R(tt)} of the array's load, res_high_po of width RES_WIDTH, for the five MOS
    corners and hh."""
    res = {}
    for corner in MOS_CORNERS + ("hh",):
        run = fresh_run_dir(Path(run_dir) / f"res_{corner}")
        lines = _head("res_high_po at one corner", corner)
        lines += ["va a 0 1", f"Xr a 0 0 sky130_fd_pr__res_high_po_{RES_WIDTH} l={RES_L:g} mult=1",
                  ".control", "set num_threads=1", "set noaskquit", "set numdgt=10", "op",
                  'echo "BEGIN inscram-bench res" > meas.txt', "let r_load = -1/i(va)",
                  "print r_load >> meas.txt", 'echo "END inscram-bench res" >> meas.txt', "quit", ".endc",
                  ".end"]
        log = run_ngspice("\n".join(lines) + "\n", run, timeout=TIMEOUT, label=f"res {corner}")
        check_log(log)
        res[corner] = parse_measurements(run / "meas.txt", "res", ["r_load"])["r_load"]
    return {c: res[c] / res["tt"] for c in res}


def headroom_rows(run_dir) -> list[tuple]:
    ratios = resistor_ratios(run_dir)
    high = ratios["hh"]
    w_sw, l_sw = _view_size("m3a")
    w_swap, l_swap = _view_size("m6")
    w_cas, l_cas = _view_size("m2")
    rows = []
    for corner in MOS_CORNERS:
        factor = high * ratios[corner]
        v_floor = sizing.floor_voltage(factor)
        run = fresh_run_dir(Path(run_dir) / f"stack_{corner}")
        lines = _head("switch path and cascode at one corner", corner)
        lines += [f"vout out 0 {v_floor:.6f}", f"vswap gswap 0 {VDDD:g}", f"vsw gsw 0 {sizing.VDDA:g}",
                  _dev("swap", "out", "gswap", "x", w_swap, l_swap),
                  _dev("sw", "x", "gsw", "cm", w_sw, l_sw),
                  f"isink cm 0 {sizing.HEAVIEST_WEIGHT * sizing.I_UNIT:.6e}",
                  f"vscas scas 0 {VS_CAS:g}",
                  f"icas 0 dcas {sizing.I_UNIT:.6e}",
                  _dev("cas", "dcas", "dcas", "scas", w_cas, l_cas),
                  ".control", "set num_threads=1", "set noaskquit", "set numdgt=10",
                  f"save v(cm) v(x) {_op('cas')}[gm] {_op('cas')}[id]", "op",
                  'echo "BEGIN inscram-bench stack" > meas.txt',
                  "let v_cm = v(cm)",
                  f"let vstar_cas = 2*{_op('cas')}[id]/{_op('cas')}[gm]",
                  "print v_cm vstar_cas >> meas.txt",
                  'echo "END inscram-bench stack" >> meas.txt', "quit", ".endc", ".end"]
        log = run_ngspice("\n".join(lines) + "\n", run, timeout=TIMEOUT, label=f"stack {corner}")
        check_log(log)
        m = parse_measurements(run / "meas.txt", "stack", ["v_cm", "vstar_cas"])
        rows.append((corner, factor, v_floor, m["v_cm"], m["vstar_cas"]))
    return rows


def write_headroom(rows, path, command):
    w_sw, l_sw = _view_size("m3a")
    w_swap, l_swap = _view_size("m6")
    w_cas, l_cas = _view_size("m2")
    head = [f"# Headroom of the source: full-scale floor {sizing.VDDA:g} V - {sizing.N_FULL_SCALE_UNITS} x "
            f"{sizing.I_UNIT * 1e6:g} uA x {sizing.R_LOAD:g} ohm x r_load_factor (the array's load,",
            f"# res_high_po_{RES_WIDTH}: hh over tt times the MOS corner over tt); V(cm) with swap device "
            f"W{w_swap:g}/L{l_swap:g} (gate {VDDD:g} V)",
            f"# and switch W{w_sw:g}/L{l_sw:g} (gate {sizing.VDDA:g} V) sinking "
            f"{sizing.HEAVIEST_WEIGHT} x {sizing.I_UNIT * 1e6:g} uA; cascode W{w_cas:g}/L{l_cas:g} V* = 2 ID/gm "
            f"at {sizing.I_UNIT * 1e6:g} uA, diode, source {VS_CAS:g} V. 27 C.",
            f"# Written by: {command}",
            ",".join(sizing.HEADROOM_COLUMNS)]
    body = [f"{c},{f:.6f},{vf:.6f},{vcm:.6f},{vs:.6f}" for c, f, vf, vcm, vs in rows]
    Path(path).write_text("\n".join(head + body) + "\n")


# -------------------------------------------------------------------------------------------- mc
def operating_point(run_dir, w, l, corner="tt", vds=VDS_CHAR, current=sizing.I_UNIT):
    """(Vgs, gm/ID, vdsat) at which one device w/l carries `current` at vds (a 1 mV DC sweep)."""
    rows = sweep(run_dir, corner, widths=(w,), lengths=(l,), vds=vds, start=0.30, stop=1.00, step=0.001)
    vgs = np.array([r[3] for r in rows])
    i = np.array([r[4] * w for r in rows])
    if not i[0] < current < i[-1]:
        raise RuntimeError(f"W{w}/L{l}: {current} A outside the swept currents")
    v = float(np.interp(math.log(current), np.log(i), vgs))
    g = float(np.interp(v, vgs, [r[5] for r in rows]))
    vd = float(np.interp(v, vgs, [r[6] for r in rows]))
    return v, g, vd


def monte_carlo(run_dir, w, l, vgs, seeds, vds=VDS_CHAR) -> np.ndarray:
    """Drain currents of one device w/l at fixed Vgs, Vds, tt_mm, one sample for each seed."""
    run = fresh_run_dir(Path(run_dir))
    lines = _head("single-device mismatch Monte Carlo", "tt_mm")
    lines += [f"vg g 0 {vgs:.6f}", f"vd d 0 {vds:g}", _dev("m", "d", "g", "0", w, l), ".control",
              "set num_threads=1", "set noaskquit", "set numdgt=10",
              'echo "BEGIN inscram-bench mc" > meas.txt',
              "foreach s " + " ".join(str(s) for s in seeds),
              "  setseed $s", "  mc_source", "  op", "  let idd = -i(vd)",
              '  echo "id_$s = $&idd" >> meas.txt', "end",
              'echo "END inscram-bench mc" >> meas.txt', "quit", ".endc", ".end"]
    log = run_ngspice("\n".join(lines) + "\n", run, timeout=TIMEOUT * 3, label="source Monte Carlo")
    check_log(log)
    m = parse_measurements(run / "meas.txt", "mc", [f"id_{s}" for s in seeds])
    return np.array([m[f"id_{s}"] for s in seeds])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=("table", "headroom", "mc"))
    ap.add_argument("--run", required=True, help="run folder (emptied first)")
    ap.add_argument("--out", help="table to write (default: the committed one)")
    ap.add_argument("--seeds", type=int, default=200, help="mc: number of seeds (1..N)")
    a = ap.parse_args(argv)
    command = "python3 -m cells.unitcell.char.gmid " + " ".join(argv if argv is not None else sys.argv[1:])
    run = Path(a.run)
    if a.what == "table":
        out = Path(a.out) if a.out else sizing.GMID_TABLE
        rows = []
        for corner in MOS_CORNERS:
            rows += sweep(run / f"table_{corner}", corner)
        write_table(rows, out, command)
        print(out)
    elif a.what == "headroom":
        out = Path(a.out) if a.out else sizing.HEADROOM_TABLE
        rows = headroom_rows(run / "headroom")
        write_headroom(rows, out, command)
        for r in rows:
            print("%s: r_load x%.4f floor %.4f V V(cm) %.4f V cascode V* %.4f V" % r)
        print(out)
    else:
        s = sizing.source_size()
        ops = {c: operating_point(run / f"op_{c}", s.w, s.l, c) for c in MOS_CORNERS}
        for c, (v, g, vd) in ops.items():
            print(f"source W{s.w:g}/L{s.l:g} at {sizing.I_UNIT * 1e6:g} uA, Vds {VDS_CHAR:g} V, {c}: Vgs {v:.4f} V,"
                  f" gm/ID {g:.3f} /V (table {s.check.gmid[c]:.3f}), V* {2 / g:.4f} V"
                  f" (budget {s.vstar_max[c]:.4f}), BSIM vdsat {vd:.4f} V")
        vgs = ops["tt"][0]
        seeds = list(range(1, a.seeds + 1))
        ids = monte_carlo(run / "mc", s.w, s.l, vgs, seeds)
        sig = float(np.std(ids, ddof=1) / np.mean(ids))
        half = 1.96 / math.sqrt(2 * (len(ids) - 1))
        pred_sim = sizing.sigma_of(s.w, s.l, ops["tt"][1], s.avt_mv_um)
        print(f"tt_mm, {len(ids)} seeds (1..{len(ids)}), Vgs {vgs:.4f} V: mean {np.mean(ids) * 1e6:.4f} uA,"
              f" measured sigma(I)/I {sig * 100:.3f} % (95 %: {sig * (1 - half) * 100:.3f} .. "
              f"{sig * (1 + half) * 100:.3f} %)")
        print(f"predicted at tt {s.check.sigma['tt'] * 100:.3f} % (table gm/ID), {pred_sim * 100:.3f} %"
              f" (simulated gm/ID); worst corner {s.sigma * 100:.3f} %; need {s.sigma_need * 100:.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
