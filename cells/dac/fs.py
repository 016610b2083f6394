"""Full scale after the trim search (row.full_scale_error), the 1.2 V supply current (row.supply_current),
the trim over the Monte Carlo dice and the full scale's drift (stretch.fs_drift): `make fs`.

    python3 -m cells.dac.fs run [--out DIR] [--jobs J] [--mc-seeds N] [--rtl DIR] [--rows-only] [--dut NETLIST]

The search, as a production tester runs it on one die: a successive-approximation search over the 5-bit
trim code on the measured full scale FS = Idiff(63) - Idiff(0), each code applied through the RTL's own
decoder (the decoder table Icarus gave for `--rtl`, inscram.rtl.trim_table): bits 4..0 in turn, a bit
kept when FS at the trial code is at most the target (151.2 uA), then the better of the code found and
the next one up (the smaller |FS - target|, the lower of equals). A die runs out of codes when the last
two candidates do not straddle the target: the search ended at code 0 with FS still above the target, or
at code 31 still below it. It reads FS in one of two ways:
- at the corners of the full run, from the corner's curve (cells.dac.bench's curve deck, which measures
  every code once, one code after another, for the table and the plot); the chosen code is then measured
  again in a run of its own (the trimmed deck at all 64 data codes), and that FS is the one judged. The
  re-measurement must equal the search's reading at that code within REMEASURE_TOLERANCE, or the search
  is undecided and the run fails;
- on the Monte Carlo dice, and at the corners of `--rows-only`, inside ngspice (cells.dac.bench's search
  deck): each code the search visits is a transient of its own from the supplies' ramp with the code held
  and data codes 0 and 63, the trimmed deck's stimulus at those two codes, so the reading at the chosen
  code is the judged FS (a trimmed run at that code would repeat the same transient). The deck's search
  is replayed by sar_search on its readings (replay_search): the same codes in the same order and the
  same choice, or the run fails.

Runs (one ngspice thread each, at most J at once; each re-measurement starts as soon as its own curve is
in, ahead of the runs still waiting, since it depends on that curve alone):
- the curve at every corner of the two rows (MOS x resistor, the specification's lists; the project's
  corner library, flow/corners.py), 27 C, nominal devices;
- the trimmed top at each corner's chosen code at all 64 data codes: the re-measured FS (row), and the
  supply current at every code (row.supply_current: codes 0, 63 and the worst);
- the search deck over N Monte Carlo dice (seeds 1..N, default the specification's 40) at tt with the
  kit's mismatch (op-amp offset, pass devices, array and string), MC_CHUNK dice a run: printed with the
  worst error and the dice that ran out of codes;
- the drift (stretch): at tt, nominal devices, the 27 C code measured again at -40 and 125 C.
`--rows-only` runs the search deck at the row's corners only (the planted fault's run). Output:
DIR/results.json, DIR/table.txt, DIR/fs_vs_code.png (the corners' curves; none with `--rows-only`). Exit 1
when a row that the specification marks met misses, or on any failure to measure; a row not yet met
prints UNMET.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cells.dac import bench as B
from flow.corners import lib_line, write_corner_lib
from flow.ngspice_run import BenchError
from flow.parse_ngspice import NgspiceOutputError
from flow.spec import load_spec
from inscram.rtl.icarus import IcarusError
from inscram.rtl.trim_table import decoder_table

ROOT = Path(__file__).resolve().parents[2]
N_CODES = 32
N_BITS = 5
REMEASURE_TOLERANCE = 1e-3     # relative: the re-measured FS against the search's reading at that code
HANG_GUARD_S = 7200             # s since the last seed of a state loop finished (flow.watch); a failure
MC_CHUNK = 3
DRIFT_TEMPS = (-40.0, 125.0)
ROW_FS, ROW_SUPPLY = "row.full_scale_error", "row.supply_current"


class SearchError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------- search
@dataclass
class Search:
    code: int
    fs: float                                    # the search's reading at the chosen code (A)
    visited: list = field(default_factory=list)  # (code, FS) in the order read
    out_of_codes: bool = False


def sar_search(measure, target: float, n_bits: int = N_BITS) -> Search:
    """The tester's search (module docstring). `measure(code) -> FS` is called once a code visited."""
    seen: dict[int, float] = {}
    visited = []

    def read(c: int) -> float:
        if c not in seen:
            v = measure(c)
            if not isinstance(v, (int, float, np.floating)) or not math.isfinite(v) or v <= 0:
                raise SearchError(f"trim code {c}: the measured full scale {v!r} is not a positive number")
            seen[c] = float(v)
            visited.append((c, float(v)))
        return seen[c]

    code = 0
    for bit in reversed(range(n_bits)):
        trial = code | (1 << bit)
        if read(trial) <= target:
            code = trial
    cands = [code] + ([code + 1] if code + 1 < (1 << n_bits) else [])
    best = min(cands, key=lambda c: (abs(read(c) - target), c))
    fs = read(best)
    # Out of codes: the last candidates do not straddle the target (the die's full scale stays on one side
    # of it at the end of the range, or the curve does not rise with the code).
    vals = [read(c) for c in cands]
    out = not (min(vals) <= target <= max(vals))
    return Search(best, fs, visited, out)


def replay_search(deck: dict, target: float, where: str) -> Search:
    """The search run inside ngspice (cells.dac.bench.search_deck) held against sar_search: replayed on the
    deck's readings, sar_search must ask for the same codes in the same order, read no code the deck did
    not, and choose the deck's code; else the run is undecided and fails."""
    seq = list(deck["visited"])

    def measure(c: int) -> float:
        if not seq:
            raise SearchError(f"{where}: the search asks for trim code {c}, the deck's readings have ended")
        dc, fs = seq.pop(0)
        if dc != c:
            raise SearchError(f"{where}: the search asks for trim code {c}, the deck read code {dc} there")
        return fs

    s = sar_search(measure, target)
    if seq:
        raise SearchError(f"{where}: the deck read codes {[c for c, _ in seq]} that the search did not ask for")
    if s.code != deck["code"]:
        raise SearchError(f"{where}: the deck chose trim code {deck['code']}, the search chooses {s.code}")
    return s


def check_remeasure(search: Search, fs_again: float, where: str) -> None:
    if not math.isfinite(fs_again) or abs(fs_again / search.fs - 1) > REMEASURE_TOLERANCE:
        raise SearchError(f"{where}: FS at the chosen code {search.code} measured again is {fs_again * 1e6:.4f} uA, "
                          f"the search read {search.fs * 1e6:.4f} uA: undecided (more than "
                          f"{REMEASURE_TOLERANCE:.1%} apart)")


# -------------------------------------------------------------------------------------------- verdicts
def row_corners(spec: dict, row: str) -> list[tuple[str, str]]:
    c = spec["corners"][row]
    return [(m, r) for m in c["mos"] for r in c["resistor"]]


def corner_name(corner: tuple[str, str]) -> str:
    return f"{corner[0]}_{corner[1]}"


@dataclass
class FsVerdict:
    ok: bool
    limit_pct: float
    target: float
    errors: dict                                  # corner name -> error (%)
    problems: list = field(default_factory=list)
    met: bool = False

    @property
    def bad(self) -> list[str]:
        return [c for c, e in self.errors.items() if not abs(e) <= self.limit_pct]

    @property
    def worst(self) -> tuple[str, float]:
        """(corner, error) of the largest |error|, the first of equals."""
        if not self.errors:
            raise SearchError("no corner measured")
        name = None
        for c, e in self.errors.items():
            if name is None or abs(e) > abs(self.errors[name]):
                name = c
        return name, self.errors[name]


def row_figures(after: dict, spec: dict) -> dict:
    """The re-measured full scales of the row's corners (the run also holds the supply row's other
    corners); a row corner that was not measured stays missing, for judge_fs to report."""
    want = [corner_name(c) for c in row_corners(spec, ROW_FS)]
    return {c: after[c] for c in want if c in after}


def judge_fs(after: dict, spec: dict) -> FsVerdict:
    """after: {corner name: re-measured FS (A)}. Passes when exactly the row's corners are present and each
    |FS / target - 1| is at most the specification's limit."""
    row = spec["binding"][ROW_FS]
    limit = float(row["limit"]["max_pct"])
    target = float(row["limit"]["of_ua"]) * 1e-6
    want = [corner_name(c) for c in row_corners(spec, ROW_FS)]
    v = FsVerdict(ok=True, limit_pct=limit, target=target, errors={}, met=row.get("met") is True)
    for c in after:
        if c not in want:
            v.problems.append(f"corner {c} is not one of the row's corners")
    for c in want:
        if c not in after:
            v.problems.append(f"corner {c}: not measured")
            continue
        fs = after[c]
        if not isinstance(fs, (int, float)) or not math.isfinite(fs):
            v.problems.append(f"corner {c}: not a number: {fs!r}")
            continue
        v.errors[c] = (fs / target - 1) * 100
    v.ok = not v.problems and not v.bad
    return v


@dataclass
class SupplyVerdict:
    ok: bool
    limit_ua: float
    worst: dict                                   # corner name -> (current A, data code)
    problems: list = field(default_factory=list)
    met: bool = False


def judge_supply(idd: dict, spec: dict) -> SupplyVerdict:
    """idd: {corner name: 64 supply currents (A)}. Passes when every corner of the row is present and its
    largest current over the 64 codes is at most the limit."""
    row = spec["binding"][ROW_SUPPLY]
    limit = float(row["limit"]["max_ua"])
    want = [corner_name(c) for c in row_corners(spec, ROW_SUPPLY)]
    v = SupplyVerdict(ok=True, limit_ua=limit, worst={}, met=row.get("met") is True)
    for c in idd:
        if c not in want:
            v.problems.append(f"corner {c} is not one of the row's corners")
    for c in want:
        cur = np.asarray(idd.get(c, []), dtype=float)
        if cur.shape != (B.N_DATA,) or not np.all(np.isfinite(cur)):
            v.problems.append(f"corner {c}: not 64 finite supply currents")
            continue
        k = int(np.argmax(cur))
        v.worst[c] = (float(cur[k]), k)
    v.ok = not v.problems and all(i * 1e6 <= limit for i, _ in v.worst.values())
    return v


# ------------------------------------------------------------------------------------------------ runs
def _run_graph(first, then, jobs: int, progress) -> dict:
    """Runs the jobs `first` ({name: (label, fn)}) at most `jobs` at once, in the order listed; when one
    ends, `then(name, result)` returns the jobs its result lets start ({name: (label, fn)}), which start
    before any job still waiting (a slot is only ever given to a job when it frees, so nothing queues behind
    the waiting ones). Progress as each ends, counted over the jobs known so far. Returns {name: result}.
    The first failure is raised once every started job has ended, and no new job starts after it."""
    results, errors, total = {}, [], len(first)
    waiting = list(first.items())
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        running = {}
        while waiting or running:
            while waiting and len(running) < jobs and not errors:
                name, (label, fn) = waiting.pop(0)
                running[ex.submit(fn)] = (name, label)
            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for f in done:
                name, label = running.pop(f)
                try:
                    results[name] = f.result()
                except Exception as e:         # raised below, once every started job has ended
                    errors.append(e)
                    progress(f"fs: {label} FAILED: {e}")
                    continue
                progress(f"fs: {len(results)}/{total} {label} done")
                if not errors:
                    nxt = then(name, results[name])
                    total += len(nxt)
                    waiting[0:0] = list(nxt.items())
    if errors:
        raise errors[0]
    return results


def run(out: Path, jobs: int, mc_seeds: int, rtl: Path, dut: Path, rows_only: bool = False,
        progress=print) -> dict:
    spec = load_spec()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = float(spec["binding"][ROW_FS]["limit"]["of_ua"]) * 1e-6
    table = decoder_table(rtl, run_dir=out / "rtl")
    lib = write_corner_lib(out / "corners.lib.spice")
    corners = row_corners(spec, ROW_FS)
    if not rows_only:
        corners += [c for c in row_corners(spec, ROW_SUPPLY) if c not in corners]
    data_codes = (0, B.N_DATA - 1) if rows_only else B.DATA_CODES
    seeds = list(range(1, mc_seeds + 1))
    parts = [seeds[k:k + MC_CHUNK] for k in range(0, len(seeds), MC_CHUNK)]
    nominal, mc_line = lib_line(lib, "tt", "nominal"), lib_line(lib, "tt", "nominal", mismatch=True)

    # Each corner's and each chunk of dice's curve, then its search, then its re-measurement at the chosen
    # code as soon as that curve is in (the drift after tt_nominal's), ahead of the curves still waiting:
    # every run depends on its own curve alone, so no run waits for the others' curves.
    def curve_job(name, line, ss, mm):
        return (f"curve {name}", lambda: B.run_curve(dut, line, ss, table, out / f"curve_{name}", HANG_GUARD_S, mm))

    def search_job(name, line, ss, mm):
        return (f"search {name}", lambda: B.run_search(dut, line, ss, table, target, out / f"search_{name}",
                                                       HANG_GUARD_S, mm))

    def trimmed_job(name, line, codes, mm, temp, dc):
        return (f"trimmed {name}" if not name.startswith("drift") else f"drift {temp:g} C",
                lambda: B.run_trimmed(dut, line, codes, table, out / f"trimmed_{name}", HANG_GUARD_S, mm,
                                      temp_c=temp, data_codes=dc))

    if rows_only:
        first = {f"search:{corner_name(c)}": search_job(corner_name(c), lib_line(lib, *c), [0], False)
                 for c in corners}
    else:
        first = {f"curve:{corner_name(c)}": curve_job(corner_name(c), lib_line(lib, *c), [0], False)
                 for c in corners}
    first.update({f"search:mc{part[0]}": search_job(f"mc{part[0]}", mc_line, part, True) for part in parts})
    searches, mc_searches = {}, {}

    def then(key, res):
        kind, name = key.split(":", 1)
        if kind == "search":
            for s, d in res.items():
                if name.startswith("mc"):
                    mc_searches[s] = replay_search(d, target, f"seed {s}")
                else:
                    searches[name] = replay_search(d, target, name)
            return {}
        if kind != "curve":
            return {}
        searches[name] = sar_search(lambda c: res[0][c], target)
        c = next(c for c in corners if corner_name(c) == name)
        nxt = {f"trimmed:{name}": trimmed_job(name, lib_line(lib, *c), {0: searches[name].code}, False, 27.0,
                                              data_codes)}
        if name == "tt_nominal" and not rows_only:
            for temp in DRIFT_TEMPS:
                nxt[f"trimmed:drift{temp:g}"] = trimmed_job(f"drift{temp:g}", nominal, {0: searches[name].code},
                                                            False, temp, (0, B.N_DATA - 1))
        return nxt

    done = _run_graph(first, then, jobs, progress)
    curves = {} if rows_only else {corner_name(c): done[f"curve:{corner_name(c)}"][0] for c in corners}
    after, idd, mc_after, drift = {}, {}, {}, {}
    for c in corners:
        n = corner_name(c)
        r = done[f"search:{n}" if rows_only else f"trimmed:{n}"][0]
        after[n] = float(r["idiff"][-1] - r["idiff"][0])
        if not rows_only:
            idd[n] = r["idd"].tolist()
    for part in parts:
        for s, v in done[f"search:mc{part[0]}"].items():
            mc_after[s] = float(v["idiff"][-1] - v["idiff"][0])
    if not rows_only:
        for temp in DRIFT_TEMPS:
            r = done[f"trimmed:drift{temp:g}"][0]
            drift[f"drift{temp:g}"] = float(r["idiff"][-1] - r["idiff"][0])
    searches = {corner_name(c): searches[corner_name(c)] for c in corners}       # in the corners' order
    mc_searches = {s: mc_searches[s] for s in seeds}
    for n, s in searches.items():
        check_remeasure(s, after[n], n)
    for s, srch in mc_searches.items():
        check_remeasure(srch, mc_after[s], f"seed {s}")
    return {"target": target, "rtl": str(rtl), "curves": {n: c.tolist() for n, c in curves.items()},
            "searches": {n: s.__dict__ for n, s in searches.items()}, "after": after, "idd": idd,
            "mc_searches": {str(s): v.__dict__ for s, v in mc_searches.items()},
            "mc_after": {str(s): v for s, v in mc_after.items()}, "drift": drift}


def fs_table(res: dict, verd: FsVerdict) -> list[str]:
    t = res["target"]
    lines = [f"{ROW_FS}: full scale after the trim search, target {t * 1e6:.1f} uA, |error| <= {verd.limit_pct:g} %",
             "corner        code  FS at code 16 (uA)  FS after (uA)  error (%)  searched codes        verdict"]
    for n, e in verd.errors.items():
        s = res["searches"][n]
        before = res["curves"][n][16] if n in res["curves"] else dict(map(tuple, s["visited"])).get(16)
        codes = " ".join(str(c) for c, _ in s["visited"])
        flag = " OUT OF CODES" if s["out_of_codes"] else ""
        lines.append(f"{n:<13} {s['code']:>4}  {before * 1e6:18.3f}  {res['after'][n] * 1e6:13.3f}  {e:+9.3f}  "
                     f"{codes:<20}  {'PASS' if abs(e) <= verd.limit_pct else 'FAIL'}{flag}")
    lines += [f"{ROW_FS} problem: {p}" for p in verd.problems]
    if verd.errors:
        w, e = verd.worst
        lines.append(f"{ROW_FS}: worst {e:+.3f} % at {w}: {'PASS' if verd.ok else 'FAIL'}")
    return lines


def supply_table(res: dict, verd: SupplyVerdict) -> list[str]:
    lines = [f"{ROW_SUPPLY}: the top's 1.2 V supply at its trimmed code, <= {verd.limit_ua:g} uA "
             "(switch drivers not built: their current is not in it)",
             "corner        code 0 (uA)  code 63 (uA)  worst (uA)  at code"]
    for n, (i, k) in verd.worst.items():
        cur = res["idd"][n]
        lines.append(f"{n:<13} {cur[0] * 1e6:11.2f}  {cur[-1] * 1e6:12.2f}  {i * 1e6:10.2f}  {k:>7}")
    lines += [f"{ROW_SUPPLY} problem: {p}" for p in verd.problems]
    if verd.worst:
        n, (i, k) = max(verd.worst.items(), key=lambda kv: kv[1][0])
        lines.append(f"{ROW_SUPPLY}: largest {i * 1e6:.2f} uA at {n}, code {k}")
    return lines


def mc_table(res: dict, target: float) -> list[str]:
    if not res["mc_after"]:
        return []
    errs = {s: (v / target - 1) * 100 for s, v in res["mc_after"].items()}
    worst = max(errs, key=lambda s: abs(errs[s]))
    codes = [res["mc_searches"][s]["code"] for s in errs]
    out = [s for s in errs if res["mc_searches"][s]["out_of_codes"]]
    return [f"Monte Carlo at tt ({len(errs)} dice, the kit's mismatch): trimmed full-scale error worst "
            f"{errs[worst]:+.3f} % (seed {worst}); codes chosen {min(codes)}..{max(codes)}; "
            f"dice out of codes: {', '.join(out) if out else 'none'}"]


def drift_lines(res: dict) -> list[str]:
    if not res["drift"]:
        return []
    fs27 = res["after"]["tt_nominal"]
    parts = [f"{k[5:]} C {(v / fs27 - 1) * 100:+.2f} %" for k, v in res["drift"].items()]
    return [f"stretch.fs_drift: tt, code {res['searches']['tt_nominal']['code']} trimmed at 27 C: FS against 27 C: "
            + ", ".join(parts)]


def write_png(res: dict, path: Path, limit_pct: float) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = res["target"]
    fig, ax = plt.subplots(figsize=(8, 5))
    for n, c in res["curves"].items():
        ax.plot(range(N_CODES), np.array(c) * 1e6, marker=".", lw=0.8, label=n)
    ax.axhspan(t * (1 - limit_pct / 100) * 1e6, t * (1 + limit_pct / 100) * 1e6, color="g", alpha=0.2)
    ax.set_xlabel("trim code")
    ax.set_ylabel("full scale Idiff(63) - Idiff(0) (uA)")
    ax.set_title("inscram DAC top: full scale against trim code, per corner (band: 151.2 uA +- 1.5 %)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def final_verdict(fs: FsVerdict, supply: SupplyVerdict | None) -> tuple[int, str]:
    failed = [r for r, v in ((ROW_FS, fs), (ROW_SUPPLY, supply)) if v is not None and v.met and not v.ok]
    if failed:
        return 1, "VERDICT: FAIL (" + ", ".join(failed) + ")"
    unmet = [r for r, v in ((ROW_FS, fs), (ROW_SUPPLY, supply)) if v is not None and not v.met]
    if not unmet:
        return 0, "VERDICT: PASS"
    return 0, "VERDICT: PASS (rows not yet met are UNMET: " + ", ".join(
        f"{r} {'passes here' if v.ok else 'misses here'}" for r, v in ((ROW_FS, fs), (ROW_SUPPLY, supply))
        if v is not None and not v.met) + ")"


def cmd_run(a) -> int:
    spec = load_spec()
    out = Path(a.out)
    n = int(spec["mc_samples_ci"]) if a.mc_seeds is None else a.mc_seeds
    print(f"fs: {len(row_corners(spec, ROW_FS))} row corners{'' if a.rows_only else ' + the supply row corners'}, "
          f"{n} Monte Carlo dice, {a.jobs} jobs, RTL {a.rtl}, DUT {a.dut}, out {out}", flush=True)
    t0 = time.time()
    try:
        res = run(out, a.jobs, n, Path(a.rtl), Path(a.dut), a.rows_only, progress=lambda m: print(m, flush=True))
    except (BenchError, NgspiceOutputError, SearchError, IcarusError, KeyError) as e:
        print(f"fs: FAIL: {e}")
        print("VERDICT: FAIL")
        return 1
    (out / "results.json").write_text(json.dumps(res))
    fv = judge_fs(row_figures(res["after"], spec), spec)
    sv = None if a.rows_only else judge_supply(res["idd"], spec)
    lines = fs_table(res, fv) + ([] if sv is None else supply_table(res, sv)) + mc_table(res, res["target"])
    lines += drift_lines(res)
    (out / "table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    try:
        if res["curves"]:               # --rows-only measures no curve
            write_png(res, out / "fs_vs_code.png", fv.limit_pct)
            print(f"png: {out / 'fs_vs_code.png'}")
    except Exception as e:   # the PNG is a view; its failure is printed and fails the run
        print(f"fs: FAIL: the PNG could not be written: {e}")
        return 1
    print(f"fs: {time.time() - t0:.1f} s wall")
    rc, line = final_verdict(fv, sv)
    print(line)
    return rc


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cells.dac.fs", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--out", default="build/fs")
    r.add_argument("--jobs", type=int, default=3)
    r.add_argument("--mc-seeds", type=int, default=None)
    r.add_argument("--rtl", default=str(ROOT / "rtl"))
    r.add_argument("--dut", default=str(B.VIEW))
    r.add_argument("--rows-only", action="store_true")
    a = ap.parse_args(argv)
    if a.jobs < 1 or (a.mc_seeds is not None and a.mc_seeds < 0):
        ap.error("--jobs must be at least 1 and --mc-seeds not negative")
    return cmd_run(a)


if __name__ == "__main__":
    sys.exit(main())
