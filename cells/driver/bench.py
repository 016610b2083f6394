"""The switch driver's bench: one driver driving one weight-1 unit cell, at the five MOS corners.

    python3 -m cells.driver.bench [--dut NETLIST] [--corner tt ss ff sf fs] [--jobs N] --out DIR
    python3 -m cells.driver.bench --dut NETLIST --view VIEW --corner C --out DIR     (the sign-off's form)

The bench (one ngspice run a corner, 27 C, one thread, its own folder DIR/<corner>):
- the driver (subckt inscram_drv of cells/driver/inscram_drv.spice, or --dut) on its own supplies Vdrva
  (1.2 V) and Vdrvd (1.8 V), so that their currents are the driver's alone;
- its eight outputs into the unit cell (subckt unitcell of cells/unitcell/unitcell.spice, schematic), each
  line also loaded by C_WIRE (design.C_WIRE_EST, the wire estimate, a bench capacitor to vss);
- the cell biased as in the unit cell's settling bench (the replica source and cascode fed by the ideal
  1.2 uA reference, vcas 0.85 V), its outputs into 7.9 kohm to 1.2 V through two 0 V sources Vsp, Vsn;
- clk: 0 / 1.8 V, 20 ns, edges EDGE (100 ps) long, rising at n T; the data lines (d1 d2 doff dsw) change
  at the same instants with the same edges, the worst case (no clock-to-output delay of the controller),
  following CLOCKS: per clock (swap, target), target 1 (d1), 2 (d2) or o (doff). Every transition of
  the target occurs at both swap states, and the swap toggles only from offline to offline, as the ISI
  scrambling protocol allows. LEAD clocks of the first state come first (the latches' power-up).
- `tran` with a fixed maximum step TMAX, ngspice's KLU solver (on the extracted driver at tt 227 s of CPU
  instead of 390 s, every figure and printed value the same to its last printed digit); `wrdata` writes
  the waveforms, Python reads them.

Figures (the specification's block `driver`), each the worst over the run's edges:
- drv.edge: the 10-90 % time of every edge of every gate line (quad lines of 1.2 V, swap lines of 1.8 V);
- drv.crossing: at each clock edge after the lead one quad gate falls and one rises (a handover); the
  voltage at which the two cross, in % of 1.2 V; the lowest;
- drv.cell_settle: from the start of each clock edge, the time until each output current stays within
  1 % of the cell current (12 nA) of its value at the end of that half clock (the next clock edge); the
  largest.
Printed beside them: each gate edge's delay from its clock edge (50 % to 50 %), its spread over the
data for each line and direction, the lowest dip of the cascode's drain (the cell's node cm) during a
handover against its level before the edge, and the driver's average supply currents over the clocks
after the lead.

Outputs: DIR/<corner>/figures.json, DIR/verdict.txt. Exit 1 on a miss or on any failure to measure.
With --view (the sign-off, flow/signoff.py, runs it once a view and corner: the schematic view, and the
extracted netlist of the driver's layout as --dut): one corner, DIR/figures.json in the sign-off's form
(view, corner, figures, info), a `progress` line when the corner is done; the sign-off judges it.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cells.driver import design as D
from cells.unitcell import bench as UB
from flow.ngspice_run import BenchError, fresh_run_dir, kit_lib, prepare_dut, run_ngspice
from flow.watch import size_of
from flow.parse_ngspice import NgspiceOutputError, check_log, read_wrdata
from flow.spec import load_spec

ROOT = Path(__file__).resolve().parents[2]
VIEW = ROOT / "cells" / "driver" / "inscram_drv.spice"
CELL_VIEW = ROOT / "cells" / "unitcell" / "unitcell.spice"
SPEC_BLOCK = "driver"
FIGURES = ("drv.edge", "drv.crossing", "drv.cell_settle")
T = D.PERIOD
EDGE = 100e-12
TMAX = 10e-12                   # the unit cell's settling bench's fixed step
LEAD = 2
HANG_GUARD_S = 1800              # s without the ngspice log growing (a hang); the run itself may take longer
CLOCKS = ([(0, "2")] * LEAD
          + [(0, t) for t in ("1", "2", "1", "1", "o", "2", "2", "o", "o")]
          + [(1, t) for t in ("o", "1", "2", "1", "1", "o", "2", "2", "o")]
          + [(0, "o"), (0, "1")])
WAVES = ["v(clk)"] + [f"v({g})" for g in D.QUAD + D.SWAP] + ["i(vsp)", "i(vsn)", "i(vdrva)", "i(vdrvd)",
                                                              "v(xcell.cm)"]
CELL_PORTS = ["outp", "outn", "vdda", "vss", "vbn", "vcas"] + D.QUAD + D.SWAP


class DriverBenchError(Exception):
    pass


# ------------------------------------------------------------------------------------------ stimulus
def data_levels(clocks=CLOCKS) -> dict[str, list[int]]:
    """Per data line, its level (0/1) in each clock."""
    out = {x: [] for x in D.DATA}
    for swap, t in clocks:
        if t not in ("1", "2", "o") or swap not in (0, 1):
            raise DriverBenchError(f"bad clock state {(swap, t)!r}")
        out["d1"].append(int(t == "1"))
        out["d2"].append(int(t == "2"))
        out["doff"].append(int(t == "o"))
        out["dsw"].append(swap)
    return out


def pwl(levels, high: float, start: float = 0.0) -> str:
    """A PWL source text: level k from k T (an EDGE ramp at each change)."""
    pts = [(0.0, levels[0] * high)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t0 = start + k * T
            pts += [(t0, levels[k - 1] * high), (t0 + EDGE, levels[k] * high)]
    return "PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")"


def expected_gates(clocks=CLOCKS) -> list[dict]:
    """For each analog half clock h (the half after the clock edge at (h + 1) T / 2, h = 0, 1, ...: h even
    starts at a falling edge, phase a of clock h // 2; h odd at the rising edge after it, phase b), the
    quad gate that is high: g<phase><1|2|o>."""
    out = []
    for n, (_, t) in enumerate(clocks):
        out.append(f"ga{t}")
        out.append(f"gb{t}")
    return out


def deck(corner: str, lib: str, clocks=CLOCKS) -> str:
    lev = data_levels(clocks)
    stop = (len(clocks) + 0.5) * T
    rep = UB.replica_source()
    lines = [f"* inscram switch driver bench at {corner}", f'.lib "{lib}" {corner}', ".temp 27",
             ".include drv.spice", ".include cell.spice", "",
             f"Vdrva vdrva 0 {D.VDDA:g}", f"Vdrvd vdrvd 0 {D.VDDD:g}", f"Vdda vdda 0 {D.VDDA:g}", "Vss vss 0 0",
             f"Vclk clk 0 PULSE(0 {D.VDDD:g} 0 {EDGE:.6e} {EDGE:.6e} {T / 2 - EDGE:.6e} {T:.6e})"]
    for x in D.DATA:
        lines.append(f"V{x} {x} 0 {pwl(lev[x], D.VDDD)}")
    lines += ["Xdrv " + " ".join(D.DATA + ["clk"] + D.QUAD + D.SWAP) + f" vdrva vdrvd vss {D.NAME}"]
    for g in D.QUAD + D.SWAP:
        lines.append(f"Cw_{g} {g} 0 {D.C_WIRE_EST:.6e}")
    lines += [f"Iref 0 vbn {UB.IREF:g}",
              f"XR1 rcs vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={rep['W_SRC']} l={rep['L_SRC']} nf=1 m=1 mult=1 "
              f"ad={rep['AD_SRC']} as={rep['AD_SRC']} pd={rep['PD_SRC']} ps={rep['PD_SRC']} nrd={rep['NRD_SRC']} "
              f"nrs={rep['NRD_SRC']}",
              "XR2 vbn vcas rcs 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=1 mult=1 ad=0.58 as=0.58 "
              "pd=4.58 ps=4.58 nrd=0.145 nrs=0.145",
              f"Vcas vcas 0 {UB.VCAS:g}", f"Vload vload 0 {D.VDDA:g}", f"Rlp vload lp {UB.RLOAD:g}",
              f"Rln vload ln {UB.RLOAD:g}", "Vsp lp outp 0", "Vsn ln outn 0",
              "Xcell " + " ".join(CELL_PORTS) + " unitcell", "",
              ".options klu",
              ".control", "set num_threads=1", "set noaskquit", "set numdgt=12",
              f"tran {TMAX:.6e} {stop:.6e} 0 {TMAX:.6e}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata wave.txt " + " ".join(WAVES),
              'echo "INSCRAM-DRIVER DONE"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------ figures
def _cross(t, v, level, t0, t1, rising: bool) -> float:
    """The first time in [t0, t1] at which v crosses `level` going up (rising) or down, interpolated."""
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1)
    seg = v[i0:i1 + 1]
    if len(seg) < 2:
        raise DriverBenchError(f"no samples between {t0:.4e} and {t1:.4e} s")
    above = seg >= level
    idx = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    if len(idx) == 0:
        raise DriverBenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V between "
                               f"{t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    k = i0 + idx[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def measure(w: dict, clocks=CLOCKS) -> dict:
    """The figures and the printed detail from the waveforms w (read_wrdata's columns)."""
    t = w["scale"]
    gates = expected_gates(clocks)
    n_half = len(gates)
    edge_t = [(h + 1) * T / 2 for h in range(n_half)]         # the clock edge that starts half h
    first = 2 * LEAD                                             # halves of the lead are not judged
    edges, delays, crossings, dips, settle = [], {}, [], [], []
    for h in range(first, n_half):
        te = edge_t[h]
        t_end = te + T / 2
        up, down = gates[h], gates[h - 1]
        for g, rising in ((up, True), (down, False)):
            v = w[f"v({g})"]
            lo, hi = 0.1 * D.VDDA, 0.9 * D.VDDA
            a = _cross(t, v, lo if rising else hi, te, t_end, rising)
            b = _cross(t, v, hi if rising else lo, te, t_end, rising)
            mid = _cross(t, v, 0.5 * D.VDDA, te, t_end, rising)
            edges.append((b - a, g, h))
            delays.setdefault((g, rising), []).append(mid - te)
        # the handover: where the rising and the falling gate cross
        i0, i1 = np.searchsorted(t, te), np.searchsorted(t, t_end)
        diff = w[f"v({up})"][i0:i1] - w[f"v({down})"][i0:i1]
        k = np.nonzero((diff[1:] >= 0) & (diff[:-1] < 0))[0]
        if len(k) == 0:
            raise DriverBenchError(f"half {h}: {up} and {down} never cross")
        j = i0 + k[0]
        f = -diff[k[0]] / (diff[k[0] + 1] - diff[k[0]])
        vx = float(w[f"v({up})"][j] + f * (w[f"v({up})"][j + 1] - w[f"v({up})"][j]))
        crossings.append((100.0 * vx / D.VDDA, up, down, h))
        cm = w["v(xcell.cm)"]
        before = float(cm[np.searchsorted(t, te) - 1])
        dips.append((float(cm[i0:i0 + np.searchsorted(t[i0:], te + 2e-9)].min()) - before, h))
        for name in ("i(vsp)", "i(vsn)"):
            cur = w[name][i0:i1 + 1]
            tt = t[i0:i1 + 1]
            final = float(np.interp(t_end, t, w[name]))
            bad = np.nonzero(np.abs(cur - final) > UB.BAND)[0]
            if len(bad) == 0:
                s = 0.0
            else:
                last = bad[-1]
                if last + 1 >= len(tt):
                    raise DriverBenchError(f"half {h}: {name} has not settled by the next clock edge")
                s = float(tt[last + 1] - te)
            settle.append((s, name, h))
    # supply: whole clocks after the lead, from the falling edge of clock LEAD to that of the last clock
    ta, tb = edge_t[first], edge_t[n_half - 1] - T / 2
    sel = (t >= ta) & (t <= tb)
    idd = {k: float(-np.trapezoid(w[k][sel], t[sel]) / (t[sel][-1] - t[sel][0])) for k in ("i(vdrva)", "i(vdrvd)")}
    # swap lines: edges where dsw changes
    for g in D.SWAP:
        v = w[f"v({g})"]
        for h in range(first, n_half, 2):
            n = h // 2
            if clocks[n][0] != clocks[n - 1][0]:
                te = edge_t[h]
                rising = (clocks[n][0] == 1) == (g == "swp")
                lo, hi = 0.1 * D.VDDD, 0.9 * D.VDDD
                a = _cross(t, v, lo if rising else hi, te, te + T / 2, rising)
                b = _cross(t, v, hi if rising else lo, te, te + T / 2, rising)
                edges.append((b - a, g, h))
    worst_edge = max(edges)
    low_cross = min(crossings)
    worst_settle = max(settle)
    spread = {f"{g} {'rise' if r else 'fall'}": (min(v) * 1e12, max(v) * 1e12) for (g, r), v in delays.items()}
    return {"figures": {"drv.edge": worst_edge[0] * 1e12, "drv.crossing": low_cross[0],
                        "drv.cell_settle": worst_settle[0] * 1e9},
            "detail": {"edge_where": f"{worst_edge[1]} half {worst_edge[2]}",
                       "crossing_where": f"{low_cross[1]} up / {low_cross[2]} down, half {low_cross[3]}",
                       "settle_where": f"{worst_settle[1]} half {worst_settle[2]}",
                       "edges": len(edges), "handovers": len(crossings),
                       "delay_ps_min_max": spread,
                       "cm_dip_mv": min(dips)[0] * 1e3,
                       "idd_vdda_ua": idd["i(vdrva)"] * 1e6, "idd_vddd_ua": idd["i(vdrvd)"] * 1e6}}


# ------------------------------------------------------------------------------------------ runs
def run_corner(dut: Path, corner: str, run_dir: Path, timeout: float = HANG_GUARD_S) -> dict:
    run = fresh_run_dir(run_dir)
    prepare_dut(dut, run / "drv.spice", subckt=D.NAME, ports=D.PORTS)
    (run / "cell.spice").write_text(CELL_VIEW.read_text())
    log = run_ngspice(deck(corner, str(kit_lib())), run, timeout=timeout, deck_name="driver.cir",
                      label=f"driver bench {corner}", progress=size_of(run / "ngspice.log"))
    check_log(log)
    if "INSCRAM-DRIVER DONE" not in log.read_text(errors="replace"):
        raise NgspiceOutputError(f"{log}: the control block did not reach its end")
    w = read_wrdata(run / "wave.txt", WAVES)
    if abs(w["scale"][-1] - (len(CLOCKS) + 0.5) * T) > 1e-12:
        raise NgspiceOutputError(f"{run / 'wave.txt'}: the transient ends at {w['scale'][-1]:.4e} s")
    res = measure(w)
    res["corner"] = corner
    (run / "figures.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def judge(results: dict, spec: dict) -> tuple[bool, list[str]]:
    """Every figure at every corner of the block against its limits; a missing corner or figure, or one
    that is not a finite number, fails."""
    blk = spec["blocks"][SPEC_BLOCK]
    ok, lines = True, []
    lines.append(f"{'figure':<16}" + "".join(f"{c:>10}" for c in blk["corners"]) + "   worst      limit  verdict")
    for fid in FIGURES:
        fig = blk["figures"].get(fid)
        if fig is None:
            raise DriverBenchError(f"the specification's block {SPEC_BLOCK} has no figure {fid}")
        lo, hi = fig.get("min"), fig.get("max")
        vals = {}
        for c in blk["corners"]:
            v = results.get(c, {}).get("figures", {}).get(fid)
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                ok = False
                lines.append(f"{fid}: corner {c}: no figure ({v!r}): FAIL")
                continue
            vals[c] = float(v)
        bad = [c for c, v in vals.items() if (lo is not None and v < lo) or (hi is not None and v > hi)]
        if hi is not None and lo is None:
            worst = max(vals.values()) if vals else float("nan")
        elif lo is not None and hi is None:
            worst = min(vals.values()) if vals else float("nan")
        else:
            worst = max(vals.values(), key=lambda v: max(v - hi, lo - v)) if vals else float("nan")
        verdict = "PASS" if vals and not bad and len(vals) == len(blk["corners"]) else "FAIL"
        ok &= verdict == "PASS"
        lim = f"[{lo if lo is not None else '-inf'}, {hi if hi is not None else 'inf'}] {fig.get('unit', '')}"
        lines.append(f"{fid:<16}" + "".join(f"{vals.get(c, float('nan')):>10.4g}" for c in blk["corners"])
                     + f"  {worst:>8.4g}  {lim}  {verdict}" + (f" (outside at {', '.join(bad)})" if bad else ""))
    extra = set(results) - set(blk["corners"])
    if extra:
        ok = False
        lines.append(f"corners not of the block: {sorted(extra)}: FAIL")
    return ok, lines


def signoff_corner(dut: Path, view: str, corners: list[str], out: Path) -> int:
    """One corner on one view for the sign-off: DIR/figures.json {view, corner, figures, info}."""
    if len(corners) != 1:
        print(f"driver bench: the sign-off's form takes one corner, got {corners}", flush=True)
        return 1
    (c,) = corners
    try:
        res = run_corner(dut, c, out / "run")
    except (BenchError, NgspiceOutputError, DriverBenchError, OSError) as e:
        print(f"driver bench: {view} {c} FAILED: {e}", flush=True)
        return 1
    d = res["detail"]
    info = {"supplies": f"vdda {d['idd_vdda_ua']:.3f} uA, vddd {d['idd_vddd_ua']:.3f} uA (50 MS/s)",
            "worst": f"edge at {d['edge_where']}, lowest crossing {d['crossing_where']}, "
                     f"settle {d['settle_where']}",
            "cm_dip": f"{d['cm_dip_mv']:+.1f} mV"}
    (out / "figures.json").write_text(json.dumps({"view": view, "corner": c, "figures": res["figures"],
                                                  "info": info}, indent=1) + "\n")
    print(f"progress: driver bench {view} {c} done", flush=True)
    for k, v in info.items():
        print(f"{k}: {v}")
    return 0


def main(argv=None) -> int:
    spec = load_spec()
    corners = spec["blocks"][SPEC_BLOCK]["corners"]
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dut", default=str(VIEW))
    ap.add_argument("--corner", nargs="+", default=list(corners), choices=list(corners))
    ap.add_argument("--jobs", type=int, default=5)
    ap.add_argument("--out", required=True)
    ap.add_argument("--view", help="the sign-off's form: one corner, DIR/figures.json with this view")
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    if a.view is not None:
        return signoff_corner(Path(a.dut), a.view, a.corner, out)
    results, errors = {}, {}

    def one(c):
        try:
            results[c] = run_corner(Path(a.dut), c, out / c)
            print(f"driver bench: {c} done", flush=True)
        except (BenchError, NgspiceOutputError, DriverBenchError, OSError) as e:
            errors[c] = str(e)
            print(f"driver bench: {c} FAILED: {e}", flush=True)

    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        list(ex.map(one, a.corner))
    if errors:
        print("VERDICT: FAIL (a corner could not be measured)")
        return 1
    for c in a.corner:
        d = results[c]["detail"]
        print(f"{c}: idd vdda {d['idd_vdda_ua']:.3f} uA, vddd {d['idd_vddd_ua']:.3f} uA; cm dip "
              f"{d['cm_dip_mv']:+.1f} mV; worst edge at {d['edge_where']}, lowest crossing {d['crossing_where']}, "
              f"settle {d['settle_where']}")
        for k, (lo, hi) in sorted(d["delay_ps_min_max"].items()):
            print(f"{c}:   delay {k}: {lo:.1f} .. {hi:.1f} ps")
    if set(a.corner) != set(corners):
        print("driver bench: not every corner of the block ran; no verdict")
        return 1
    ok, lines = judge(results, spec)
    (out / "verdict.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"VERDICT: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
