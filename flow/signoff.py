"""The sign-off sequence of a block: layout, layout check, Magic and KLayout DRC, LVS, RC extraction,
the benches on the schematic and on the extracted view, and one verdict table.

The block's bench is the module named by its `bench` entry in the specification (for the unit cell,
`cells.unitcell.bench`), run as `python3 -m MODULE --dut --view --corner --out` once per view and
corner; a block adds its own module and that entry, not a branch here.

Every step runs even when an earlier one failed, where its inputs exist; a step that cannot run
(missing tool, missing input, crash, time-out, unparsed report) is a failure. Exit 0 only when every
step passed and every figure is inside its limit at every corner and view.
"""
import argparse
import json
import sys
import threading
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from flow import verdict
from flow.watch import HangError, lines_of, run_watched
from flow.spec import ROOT, SpecError, block as spec_block, load_spec

SIGNOFF = ROOT / "signoff"
HANG_GUARD_S = 1800      # a step without a progress count: s since it started; reaching it is a failure
BENCH_STALL_S = 3600     # a bench: s since it last printed progress (a sample or a deck finished; one takes
                         # 1 to 30 s on an idle machine, a deck of the unit cell up to a few minutes)
PROGRESS = "progress"    # the start of a bench's progress lines, relayed by the sign-off


class StepError(Exception):
    pass


def sh(cmd, log: Path, cwd: Path | None = None, timeout: float = HANG_GUARD_S, progress=None, on_progress=None):
    """Runs a command, its output to `log`, under the hang guard (flow.watch): `timeout` seconds since the
    run's `progress` count last changed (a bench: the progress lines it printed), or since the start for
    a step without one. A non-zero exit or the guard's expiry raises StepError."""
    try:
        rc = run_watched(cmd, log=log, stall_s=timeout, progress=progress, on_progress=on_progress,
                         cwd=cwd or ROOT, label=" ".join(map(str, cmd)))
    except HangError as e:
        raise StepError(f"time-out: {e}") from None
    except OSError as e:
        raise StepError(f"cannot run {cmd[0]}: {e}") from None
    if rc != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise StepError(f"exit {rc}: {' '.join(map(str, cmd))}\n  " + "\n  ".join(tail))


_SAY = threading.Lock()


def say(text: str) -> None:
    """A progress line of the sign-off, printed whole as it happens (the benches' threads print them too;
    the summary table comes at the end)."""
    with _SAY:
        sys.stdout.write(f"progress [{time.strftime('%H:%M:%S')}] {text}\n")
        sys.stdout.flush()


def step_layout(run: Path, block: str, top: str, gds: str | None, ring: bool = True):
    if gds:
        g = Path(gds).resolve()
        if not g.is_file():
            raise StepError(f"no GDS {g}")
        return g, f"given {g}; " + outline(g, top, ring)
    out = run / "layout"
    sh([SIGNOFF / "build_layout.sh", out, block], run / "logs" / "layout.log")
    g = out / f"{top}.gds"
    if not g.is_file():
        raise StepError(f"layout build wrote no {g}")
    return g, f"{g}; " + outline(g, top, ring)


def outline(gds: Path, top: str, ring: bool = True) -> str:
    """The block's area: the outline of its guard ring (the outer edge of the largest metal1 polygon with
    a hole, the ring's band with the rails that join it) and the top cell's bounding box (which takes in
    the implant layers' overhang), from the GDS. A block drawn without a ring of its own (`guard_ring:
    false` in the specification: the switch driver, drawn to sit inside a ring around it and the array)
    gives its cell box."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise StepError(f"{gds}: no cell {top}")
    b = cell.dbbox()
    if b.empty():
        raise StepError(f"{gds}: cell {top} is empty")
    if not ring:
        return f"cell box {b.width():.3f} x {b.height():.3f} um, area {b.width() * b.height() / 1e6:.6f} mm2"
    li = ly.find_layer(68, 20)
    rings = [] if li is None else [q for q in db.Region(cell.begin_shapes_rec(li)).merged().each() if q.holes()]
    if not rings:
        raise StepError(f"{gds}: {top} has no metal1 ring (no guard ring outline)")
    r = max(rings, key=lambda q: q.bbox().area()).bbox()
    w, h = r.width() * ly.dbu, r.height() * ly.dbu
    return (f"guard ring outline {w:.3f} x {h:.3f} um, area {w * h / 1e6:.6f} mm2; "
            f"cell box {b.width():.3f} x {b.height():.3f} um")


def step_layout_check(run: Path, gds: Path, top: str, check: str):
    """The block's `layout_check`: a function of flow.layoutcheck, or a module of the block's own (a dotted
    name, such as cells.driver.layoutcheck) run as `python3 -m MODULE --gds GDS --top TOP`, as the benches
    are: exit 0 passes, and its lines are the step's detail."""
    if "." in check:
        log = run / "logs" / "layout_check.log"
        sh([sys.executable, "-m", check, "--gds", gds, "--top", top], log)
        return "; ".join(ln for ln in log.read_text(errors="replace").splitlines() if ln.strip())
    from flow import layoutcheck
    fn = getattr(layoutcheck, check, None)
    if fn is None:
        raise StepError(f"flow.layoutcheck has no check {check!r} (the block's layout_check)")
    res = fn(gds, top)
    return "; ".join(res.values())


def step_magic_drc(run: Path, gds: Path, top: str):
    from flow import parse_magic
    rpt = run / "drc" / "magic_drc.rpt"
    sh([SIGNOFF / "magic_drc.sh", gds, top, rpt], run / "logs" / "magic_drc.log")
    r = parse_magic.parse_magic(rpt, top)
    if r["total"] != 0:
        raise StepError(f"Magic DRC: {r['total']} errors: {r.get('rules')}")
    return "0 errors (full style, flattened)"


def step_klayout_drc(run: Path, gds: Path, top: str, groups):
    from flow import parse_klayout
    rdb, log = run / "drc" / "klayout.lyrdb", run / "drc" / "klayout_drc.log"
    sh([SIGNOFF / "klayout_drc.sh", gds, top, rdb, log], run / "logs" / "klayout_drc.sh.log")
    r = parse_klayout.parse_klayout(rdb, log, groups, top)
    if r["total"] != 0:
        raise StepError(f"KLayout DRC: {r['total']} errors: {r.get('rules')}")
    return f"0 errors, groups {','.join(groups)} ran"


def step_lvs(run: Path, layout_src: Path, sch: Path, top: str):
    from flow import parse_netgen
    lay = run / "lvs" / f"{top}.lvs.spice"
    rpt = run / "lvs" / "lvs.rpt"
    sh([SIGNOFF / "extract_lvs.sh", layout_src, top, lay], run / "logs" / "extract_lvs.log")
    sh([SIGNOFF / "lvs.sh", lay, sch, top, rpt], run / "logs" / "lvs.log")
    r = parse_netgen.judge(rpt, lay, sch, top)
    if not r["pass"]:
        raise StepError(f"LVS: {r['reasons']}")
    return "match, pins and pin order, no property errors"


def step_pex(run: Path, gds: Path, top: str):
    out = run / "pex" / f"{top}.pex.spice"
    sh([SIGNOFF / "extract_rc.sh", gds, top, out], run / "logs" / "extract_rc.log")
    if not out.is_file():
        raise StepError(f"no extracted netlist {out}")
    return out


def bench(run: Path, module: str, dut: Path, view: str, corner: str) -> Path:
    """Runs the block's bench module (its `bench` entry in the specification) on one view and corner:
    `python3 -m MODULE --dut DUT --view VIEW --corner CORNER --out DIR`, which writes DIR/figures.json. Its
    hang guard is on its progress lines (lines starting with `progress`: a sample or a deck finished),
    each relayed as it comes."""
    if not isinstance(module, str) or not module:
        raise StepError("the block names no bench module (its 'bench' entry in the specification)")
    out = run / "bench" / view / corner
    log = run / "logs" / f"bench_{view}_{corner}.log"
    count = lines_of(log, PROGRESS)

    relayed = [0]

    def relay(_=None):
        try:
            lines = [ln for ln in log.read_text(errors="replace").splitlines() if ln.startswith(PROGRESS)]
        except FileNotFoundError:
            return
        for ln in lines[relayed[0]:]:
            say(f"bench {view}/{corner}: {ln[len(PROGRESS):].lstrip(': ')}")
        relayed[0] = len(lines)
    try:
        sh([sys.executable, "-m", module, "--dut", dut, "--view", view, "--corner", corner, "--out", out], log,
           timeout=BENCH_STALL_S, progress=count, on_progress=relay)
    finally:
        relay()
    f = out / "figures.json"
    if not f.is_file():
        raise StepError(f"bench wrote no {f}")
    return f


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="sign-off of one block")
    ap.add_argument("--block", default="unitcell")
    ap.add_argument("--run", required=True, help="run folder (one per worker)")
    ap.add_argument("--sch", help="schematic netlist (default: the committed plain-SPICE view)")
    ap.add_argument("--gds", help="judge this GDS instead of building the layout")
    ap.add_argument("--only", choices=["drc", "lvs"], help="one step only")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)

    try:
        spec = load_spec()
        blk = spec_block(spec, a.block)
    except SpecError as e:
        print(f"sign-off: ERROR: {e}", file=sys.stderr)
        print("VERDICT: FAIL")
        return 2
    top = blk["top"]
    run = Path(a.run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    views = [ROOT / "cells" / a.block / f"{n}.spice" for n in (a.block, top)]
    sch = Path(a.sch).resolve() if a.sch else next((v for v in views if v.is_file()), views[0])
    steps: dict[str, dict] = {}

    def do(name, fn, *args):
        t0 = time.time()
        say(f"step {name} started")
        try:
            detail = fn(*args)
            steps[name] = {"pass": True, "detail": detail if isinstance(detail, str) else ""}
            return detail
        except Exception as e:  # a step that cannot run is a failure, with its reason
            msg = str(e) if isinstance(e, StepError) else "".join(traceback.format_exception_only(e)).strip()
            steps[name] = {"pass": False, "detail": msg}
            return None
        finally:
            steps[name]["seconds"] = round(time.time() - t0, 1)
            say(f"step {name} {'PASS' if steps[name]['pass'] else 'FAIL'} in {steps[name]['seconds']:.1f} s")

    laid = do("layout", step_layout, run, a.block, top, a.gds, blk.get("guard_ring", True))
    gds = laid[0] if laid else None
    if laid:
        steps["layout"]["detail"] = laid[1]
    only = a.only
    if gds and only in (None, "drc"):
        if only is None:
            do("layout_check", step_layout_check, run, gds, top, blk.get("layout_check", "check_tile"))
        do("magic_drc", step_magic_drc, run, gds, top)
        do("klayout_drc", step_klayout_drc, run, gds, top, blk["klayout_groups"])
    if gds and only in (None, "lvs"):
        src = run / "layout" if not a.gds else gds
        do("lvs", step_lvs, run, src, sch, top)
    if only:
        names = ["layout"] + (["magic_drc", "klayout_drc"] if only == "drc" else ["lvs"])
        ok = all(steps.get(n, {}).get("pass") for n in names)
        for n in names:
            s = steps.get(n, {"pass": False, "detail": "did not run"})
            print(f"step {n:<12} {'PASS' if s['pass'] else 'FAIL'} {s['detail']}")
        print("VERDICT: " + ("PASS" if ok else "FAIL"))
        return 0 if ok else 1

    pex = do("pex", step_pex, run, gds, top) if gds else None
    if pex:
        steps["pex"]["detail"] = str(pex)
    jobs = [("schematic", sch, c) for c in blk["corners"]]
    if pex:
        jobs += [("extracted", pex, c) for c in blk["corners"]]
    files, errors, took = [], [], {}
    module = blk.get("bench")

    def timed(view, dut, c):
        t0 = time.time()
        say(f"bench {view}/{c} started")
        ok = False
        try:
            f = bench(run, module, dut, view, c)
            ok = True
            return f
        finally:
            took[(view, c)] = time.time() - t0
            say(f"bench {view}/{c} {'done' if ok else 'FAILED'} in {took[(view, c)]:.1f} s; "
                f"benches done {len(took)}/{len(jobs)}")

    t_benches = time.time()
    say(f"benches: {len(jobs)} runs ({', '.join(f'{v}/{c}' for v, _, c in jobs)}), {a.jobs} at once")
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = {ex.submit(timed, view, dut, c): (view, c) for view, dut, c in jobs}
        for fut, (view, c) in futs.items():
            try:
                files.append(fut.result())
            except Exception as e:
                errors.append(f"{view}/{c}: {e}")
    t_benches = time.time() - t_benches
    if pex:
        ext_ok = not [e for e in errors if e.startswith("extracted/")]
        steps["resim"] = {"pass": ext_ok, "detail": "extracted view at " + ",".join(blk["corners"])
                          if ext_ok else "; ".join(errors), "seconds": round(t_benches, 1)}
    steps["benches"] = {"pass": not errors, "seconds": round(t_benches, 1),
                        "detail": ", ".join(f"{v} {c} {t:.0f} s" for (v, c), t in sorted(took.items()))}
    try:
        results = verdict.load_results(files)
    except verdict.VerdictError as e:
        results = {}
        errors.append(str(e))
    for name, st in steps.items():
        if "seconds" in st and name != "benches":
            st["detail"] = f"{st['detail']} [{st['seconds']:.1f} s]".strip()
    ok, lines = verdict.judge_block(blk, results, steps)
    for f in files:      # what a bench reports beside its figures, judged by nothing
        try:
            d = json.loads(Path(f).read_text())
        except (OSError, ValueError):
            continue
        for k, v in sorted(d.get("info", {}).items()):
            lines.insert(-1, f"info {d['view']}/{d['corner']} {k}: {v}")
    if "layout" in steps:
        if not steps["layout"]["pass"]:
            ok = False
        lines.insert(-1, f"step layout       {'PASS' if steps['layout']['pass'] else 'FAIL'} "
                         f"{steps['layout']['detail']}")
    lines.insert(-1, f"benches {len(jobs)} runs, {steps['benches']['seconds']:.1f} s wall: "
                     f"{steps['benches']['detail']}")
    for e in errors:
        lines.insert(-1, f"bench error: {e}")
    if errors:
        ok = False
        lines[-1] = "VERDICT: FAIL"
    (run / "verdict.txt").write_text("\n".join(lines) + "\n")
    (run / "steps.json").write_text(json.dumps(steps, indent=1))
    print(f"=== sign-off of {a.block} ({top}) ===")
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
