"""The array's Monte Carlo: static transfer with DEM off at tt, ss and ff, DNL and endpoint INL, the verdict
of row.dnl and row.inl, the table and a PNG.

    python3 -m cells.array.mc run   [--samples N] [--corners tt ss ff] [--jobs J] [--out DIR] [--dut NETLIST]
    python3 -m cells.array.mc bench [--samples N] [--out DIR]     seconds a sample: loop against a process each
    python3 -m cells.array.mc headroom [--out DIR]                the cells' saturation at the outputs' floor

`run` draws seeds 1..N (N = the specification's mc_samples_ci, 40, by default): the same N dice at every
corner. The seeds of a corner are split into J // (corners) chunks (at least one), each chunk one ngspice
process looping over its seeds, one thread each, at most J processes at once; `make mc` runs one process
a corner, the three at once. Progress is
printed as samples finish. The verdict judges the first `samples` seeds of the row (the specification's
40) at the row's corners; with N > 40 the table also reports all N samples, for information. Output:
DIR/<corner>/chunk<k>/ (run folders), DIR/transfers.json (every Idiff), DIR/table.txt,
DIR/worst_sample.png. Exit 0 when every row the specification marks met passes (a row not yet met
prints UNMET and does not fail), 1 on a miss of a met row or on any failure to measure.
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cells.array import bench as B
from flow.ngspice_run import BenchError
from flow.parse_ngspice import NgspiceOutputError
from flow.rows import Entry, judge_max_abs, row_spec
from flow.spec import load_spec
from inscram.model.linearity import LinearityError, dnl, inl, worst_dnl, worst_inl

ROWS = ("row.dnl", "row.inl")
HANG_GUARD_S = 1800       # s since the last seed of a loop finished (flow.watch; a seed takes 1 to 30 s); reaching it is a failure


def chunks(seeds: list[int], n: int) -> list[list[int]]:
    n = max(1, min(n, len(seeds)))
    return [list(a) for a in np.array_split(np.array(seeds), n) if len(a)]


def run_corners(dut, corners, seeds, out: Path, jobs: int, progress=print) -> dict:
    """Runs every corner's chunks in parallel; returns {corner: {seed: Sample}}. Any failure raises."""
    per = max(1, jobs // len(corners))
    plan = [(c, k, ch) for c in corners for k, ch in enumerate(chunks(seeds, per))]
    out.mkdir(parents=True, exist_ok=True)
    results, errors = {c: {} for c in corners}, []

    def one(job):
        c, k, ch = job
        return c, B.run_static(dut, c, ch, out / c / f"chunk{k}", timeout=HANG_GUARD_S)

    with ThreadPoolExecutor(max_workers=max(1, min(len(plan), jobs))) as pool:
        futs = [pool.submit(one, j) for j in plan]
        last = None
        while not all(f.done() for f in futs):
            time.sleep(2)
            counts = {c: sum(len(B.samples_done(out / c / f"chunk{k}" / "ngspice.log"))
                             for cc, k, _ in plan if cc == c) for c in corners}
            line = "  ".join(f"{c} {counts[c]}/{len(seeds)}" for c in corners)
            if line != last:
                progress(f"mc progress: {line}")
                last = line
        for f in futs:
            try:
                c, samples = f.result()
                results[c].update(samples)
            except (BenchError, NgspiceOutputError) as e:
                errors.append(str(e))
    if errors:
        raise BenchError("; ".join(errors))
    return results


def per_corner_entries(results: dict, seeds) -> tuple[dict, dict]:
    """{corner: [Entry]} for DNL and for INL, over the given seeds."""
    d, i = {}, {}
    for c, samples in results.items():
        d[c], i[c] = [], []
        for s in seeds:
            t = samples[s].idiff
            v, code = worst_dnl(t)
            d[c].append(Entry(v, code, s, c))
            v, code = worst_inl(t)
            i[c].append(Entry(v, code, s, c))
    return d, i


def verdicts(results: dict, spec: dict) -> dict:
    out = {}
    for row in ROWS:
        _, corners, samples = row_spec(spec, row)
        seeds = sorted(next(iter(results.values())))[:samples]
        d, i = per_corner_entries(results, seeds)
        out[row] = judge_max_abs(row, d if row == "row.dnl" else i, spec)
    return out


def table(verd: dict, results: dict) -> list[str]:
    lines = ["row      corner      worst       where                     limit     verdict"]
    for row, v in verd.items():
        lines += v.lines()
        state = "PASS" if v.ok else ("FAIL" if v.met else "UNMET (not yet met: printed, not failing)")
        lines.append(f"{row:<8} verdict: {state}")
    n = len(next(iter(results.values())))
    _, _, samples = row_spec(load_spec(), "row.dnl")
    if n > samples:
        seeds = sorted(next(iter(results.values())))
        d, i = per_corner_entries(results, seeds)
        for name, ent in (("DNL", d), ("INL", i)):
            allw = max((e for es in ent.values() for e in es), key=lambda e: abs(e.value))
            lines.append(f"all {n} samples (information): worst {name} {allw.value:+.4f} LSB at code "
                         f"{allw.code}, seed {allw.seed}, {allw.corner}")
    return lines


def worst_sample(results: dict):
    """(corner, seed) of the sample with the largest max(|DNL|, |INL|)."""
    best, where = -1.0, None
    for c, samples in results.items():
        for s, smp in samples.items():
            m = max(np.abs(dnl(smp.idiff)).max(), np.abs(inl(smp.idiff)).max())
            if m > best:
                best, where = m, (c, s)
    return where


def write_png(results: dict, path: Path, limit: float) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    c, s = worst_sample(results)
    t = results[c][s].idiff
    fig, ax = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    ax[0].step(np.arange(1, 64), dnl(t), where="mid")
    ax[0].set_ylabel("DNL (LSB)")
    ax[1].plot(np.arange(64), inl(t), marker=".")
    ax[1].set_ylabel("INL, endpoint (LSB)")
    ax[1].set_xlabel("code")
    for a in ax:
        a.axhline(limit, color="r", lw=0.8)
        a.axhline(-limit, color="r", lw=0.8)
        a.grid(alpha=0.3)
    ax[0].set_title(f"inscram array, DEM off: worst sample (seed {s}, {c})")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def save_transfers(results: dict, path: Path) -> None:
    data = {c: {str(s): {"idiff": smp.idiff.tolist(), **smp.extras} for s, smp in sorted(samples.items())}
            for c, samples in results.items()}
    path.write_text(json.dumps(data))


def cmd_run(a) -> int:
    spec = load_spec()
    n = a.samples or int(spec["mc_samples_ci"])
    seeds = list(range(1, n + 1))
    out = Path(a.out)
    corners = a.corners or row_spec(spec, "row.dnl")[1]
    print(f"mc: {n} samples (seeds 1..{n}) at {' '.join(corners)}, {a.jobs} jobs, DUT {a.dut}, out {out}",
          flush=True)
    t0 = time.time()
    try:
        results = run_corners(Path(a.dut), corners, seeds, out, a.jobs,
                              progress=lambda m: print(m, flush=True))
        save_transfers(results, out / "transfers.json")
        verd = verdicts(results, spec)
        lines = table(verd, results)
    except (BenchError, NgspiceOutputError, LinearityError, KeyError) as e:
        print(f"mc: FAIL: {e}", flush=True)
        print("VERDICT: FAIL")
        return 1
    (out / "table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    try:
        write_png(results, out / "worst_sample.png", row_spec(spec, "row.dnl")[0])
        print(f"png: {out / 'worst_sample.png'}")
    except Exception as e:   # the PNG is a view; its failure is printed and fails the run
        print(f"mc: FAIL: the PNG could not be written: {e}")
        return 1
    print(f"mc: {time.time() - t0:.1f} s wall")
    rc, line = final_verdict(verd)
    print(line)
    return rc


def final_verdict(verd: dict) -> tuple[int, str]:
    """A row the specification marks met fails the run when it misses; a row not yet met that misses is
    UNMET: printed, not failing."""
    failed = [r for r, v in verd.items() if v.met and not v.ok]
    if failed:
        return 1, "VERDICT: FAIL (" + ", ".join(failed) + ")"
    if all(v.ok for v in verd.values()):
        return 0, "VERDICT: PASS"
    return 0, "VERDICT: PASS (rows not yet met are UNMET: " + ", ".join(r for r, v in verd.items() if not v.ok) + ")"


def cmd_bench(a) -> int:
    """Seconds a sample, in one run: N samples in one process's loop, and N processes of one sample."""
    out = Path(a.out)
    seeds = list(range(1, a.samples + 1))
    t0 = time.time()
    loop = B.run_static(Path(a.dut), "tt", seeds, out / "loop", timeout=HANG_GUARD_S)
    t_loop = time.time() - t0
    t0 = time.time()
    single = {}
    for s in seeds:
        single.update(B.run_static(Path(a.dut), "tt", [s], out / f"single{s}", timeout=HANG_GUARD_S))
    t_single = time.time() - t0
    same = max(float(np.abs(loop[s].idiff - single[s].idiff).max()) for s in seeds)
    print(f"bench: {a.samples} samples at tt, one ngspice thread, sequential")
    print(f"bench: loop in one process      {t_loop:8.1f} s  {t_loop / a.samples:6.2f} s a sample")
    print(f"bench: one process a sample     {t_single:8.1f} s  {t_single / a.samples:6.2f} s a sample")
    print(f"bench: largest |Idiff| difference between the two, same seeds: {same:.3e} A")
    return 0 if same < 1e-12 else 1


MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")


def headroom(dut: Path, out: Path, jobs: int = 3) -> tuple[bool, list[str], dict]:
    """The cells' saturation at the outputs' lowest level, at the five MOS corners, and the full scale at
    the high resistor corner against tt: measured, then judged by `judge_headroom`."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        comp = dict(zip(MOS_CORNERS, pool.map(
            lambda c: B.run_compliance(dut, c, out / f"compliance_{c}", timeout=HANG_GUARD_S), MOS_CORNERS)))
        nom = dict(zip(("tt", "hh"), pool.map(
            lambda c: B.run_static(dut, c, [1], out / f"nominal_{c}", timeout=HANG_GUARD_S,
                                   mismatch=False)[1], ("tt", "hh"))))
    fs = {c: float(n.idiff[-1] - n.idiff[0]) for c, n in nom.items()}
    return judge_headroom(comp, nom["hh"].extras["vop63"], fs["hh"] / fs["tt"] - 1)


def judge_headroom(comp: dict, floor_hh: float, fs_ratio_hh: float) -> tuple[bool, list[str], dict]:
    """Passes when M1 and M2 are saturated, Vds - V* >= SAT_LIMIT_V (V* = 2 ID / gm), at every one of the
    five MOS corners at the floor LOAD_FLOOR_V, the outputs' floor at hh (tt MOS) lies above every
    corner's compliance level, and the full scale at hh is within FS_HH_TOLERANCE of tt's. The sizing's
    design margin (cells.unitcell.sizing.HEADROOM_MARGIN a device) is printed beside it."""
    from cells.array.design import LOAD_FLOOR_V
    from cells.unitcell.sizing import HEADROOM_MARGIN
    if sorted(comp) != sorted(MOS_CORNERS):
        raise BenchError(f"headroom needs the five MOS corners, got {sorted(comp)}")
    lines = [f"corner  vcm (V)  M1 Vds-V* (mV)  M2 Vds-V* (mV)  compliance (V, -{B.COMPLIANCE_DROP:.1%})"
             f"   at outp = {LOAD_FLOOR_V:g} V, nominal devices"]
    ok = True
    for c in MOS_CORNERS:
        m = comp[c]
        good = min(m["m1sat"], m["m2sat"]) >= SAT_LIMIT_V
        ok &= good
        lines.append(f"{c:<6}  {m['vcm']:.3f}    {m['m1sat'] * 1e3:8.1f}        {m['m2sat'] * 1e3:8.1f}"
                     f"        {m['vfloor']:.3f}        {'PASS' if good else 'FAIL'}")
    worst = max(comp[c]["vfloor"] for c in MOS_CORNERS)
    good = floor_hh > worst and abs(fs_ratio_hh) <= FS_HH_TOLERANCE
    ok &= good
    lines.append(f"high resistor corner (hh, tt MOS): outp at code 63 {floor_hh:.3f} V; worst compliance "
                 f"{worst:.3f} V; margin {floor_hh - worst:+.3f} V; full scale hh/tt - 1 = {fs_ratio_hh:+.4%}"
                 f" (|x| <= {FS_HH_TOLERANCE:.2%})  {'PASS' if good else 'FAIL'}")
    lines.append(f"limit: Vds - V* >= {SAT_LIMIT_V * 1e3:.0f} mV a device (saturated); the sizing's design margin, "
                 f"{HEADROOM_MARGIN * 1e3:.0f} mV a device (cells.unitcell.sizing.HEADROOM_MARGIN), is not a limit")
    data = {"compliance": comp, "floor_hh": floor_hh, "fs_ratio_hh": fs_ratio_hh, "worst_compliance": worst}
    return ok, lines, data


FS_HH_TOLERANCE = 1e-3     # the cells' current may move by 0.1 % from tt to hh if they stay saturated
SAT_LIMIT_V = 0.0          # Vds - V* of M1 and of M2 at the outputs' floor: saturated


def cmd_headroom(a) -> int:
    out = Path(a.out)
    try:
        ok, lines, data = headroom(Path(a.dut), out)
    except (BenchError, NgspiceOutputError) as e:
        print(f"headroom: FAIL: {e}")
        return 1
    print("\n".join(lines))
    (out / "headroom.json").write_text(json.dumps(data))
    print("VERDICT: " + ("PASS" if ok else "FAIL"))
    return 0 if ok else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cells.array.mc", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--samples", type=int, default=0)
    r.add_argument("--corners", nargs="+")
    r.add_argument("--jobs", type=int, default=3)
    r.add_argument("--out", default="build/mc")
    r.add_argument("--dut", default=str(B.VIEW))
    b = sub.add_parser("bench")
    b.add_argument("--samples", type=int, default=4)
    b.add_argument("--out", default="build/mc-bench")
    b.add_argument("--dut", default=str(B.VIEW))
    h = sub.add_parser("headroom")
    h.add_argument("--out", default="build/mc-headroom")
    h.add_argument("--dut", default=str(B.VIEW))
    a = ap.parse_args(argv)
    if a.cmd == "run" and (a.samples < 0 or a.jobs < 1):
        ap.error("--samples must be positive and --jobs at least 1")
    return {"run": cmd_run, "bench": cmd_bench, "headroom": cmd_headroom}[a.cmd](a)


if __name__ == "__main__":
    sys.exit(main())
