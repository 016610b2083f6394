"""The array's bench for its sign-off: row.dnl and row.inl on one view and one corner.

    python3 -m cells.array.rows --dut NETLIST --view schematic|extracted --corner tt|ss|ff --out DIR [--jobs J]

J (default 4) ngspice processes share the seeds; the sign-off runs its six view and corner jobs at once,
so a machine of 8 cores is oversubscribed while they all run and none idles when the schematic's
finish first (the extracted array's samples take about three times as long).

Runs the static transfer (cells.array.bench, DEM off) of the given view at the corner over seeds
1..N, N the specification's mc_samples_ci (40), split over J ngspice processes (one thread each), and
writes DIR/figures.json in the sign-off's format (flow.signoff, flow.verdict): {"view", "corner",
"figures": {"row.dnl": worst |DNL|, "row.inl": worst |INL|}, "detail": {row: {"value", "code", "seed"}},
"samples": N}; DIR/transfers.json holds every Idiff. The block's figures take their limits from the
binding rows (spec/inscram.yaml, `blocks.array`). The same seed draws the same numbers at every corner
of one view; the schematic and the extracted netlist list their devices in different orders, so seed s
is not the same die in the two views: the two are compared as sets of 40 dice, not die by die.
On the extracted view at tt it also runs, beside the Monte Carlo, row.settling's step (31 -> 32, nominal devices, the cell
benches' 100 ps gate edges from ideal sources; cells.array.bench.run_step) and writes its settling time
under "info" (printed by the sign-off, judged by nothing: row.settling waits for the switch drivers and
all its corners), with the elements' drain wires (cells.array.wires: C and R of each cm net from the
extraction; wires.txt holds the table).
Exit 0 when the run measured all N samples (the verdict is the sign-off's), 1 on any failure to measure.
"""
import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cells.array import bench as B
from cells.array import mc as MC
from cells.array import wires as W
from flow.ngspice_run import BenchError
from flow.parse_ngspice import NgspiceOutputError, check_distinct
from flow.spec import load_spec
from inscram.model.linearity import LinearityError

ROWS = ("row.dnl", "row.inl")
STEP_CORNER = "tt"
STEP_TEXT = "31 -> 32"


def figures(samples: dict) -> dict:
    """{"figures": {row: worst |x|}, "detail": {row: {value, code, seed}}} over the given samples
    ({seed: Sample}); the worst is the largest |x|, its sign kept in the detail."""
    d, i = MC.per_corner_entries({"c": samples}, sorted(samples))
    out, detail = {}, {}
    for row, entries in (("row.dnl", d["c"]), ("row.inl", i["c"])):
        w = max(entries, key=lambda e: abs(e.value))
        out[row] = abs(float(w.value))
        detail[row] = {"value": float(w.value), "code": int(w.code), "seed": int(w.seed)}
    return {"figures": out, "detail": detail}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dut", required=True)
    ap.add_argument("--view", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    n = int(load_spec()["mc_samples_ci"])
    seeds = list(range(1, n + 1))
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    print(f"array rows: {a.view} at {a.corner}, seeds 1..{n}, {a.jobs} processes, DUT {a.dut}", flush=True)
    step = None
    try:
        with ThreadPoolExecutor(max_workers=1) as pool:
            if a.view == "extracted" and a.corner == STEP_CORNER:   # beside the Monte Carlo, one process more
                step = pool.submit(B.run_step, Path(a.dut), a.corner, out / "step", MC.HANG_GUARD_S)
            res = MC.run_corners(Path(a.dut), [a.corner], seeds, out / "runs", a.jobs,
                                 progress=lambda m: print(f"progress: seeds done {m.split(': ', 1)[-1]}", flush=True))
            st = step.result() if step else None
            if st is not None:
                print(f"progress: the {STEP_TEXT} step done", flush=True)
        samples = res[a.corner]
        if sorted(samples) != seeds:
            raise BenchError(f"samples {sorted(samples)} are not seeds 1..{n}")
        wrong = [s for s, smp in samples.items() if smp.seed != s]
        if wrong:
            raise BenchError(f"samples held under seeds {wrong} are the dice of seeds "
                             f"{[samples[s].seed for s in wrong]}")
        check_distinct({s: smp.idiff for s, smp in samples.items()})
        MC.save_transfers(res, out / "transfers.json")
        data = {"view": a.view, "corner": a.corner, "samples": n, **figures(samples)}
        if st is not None:
            (out / "step.json").write_text(json.dumps(st))
            data["info"] = {"step": f"the {STEP_TEXT} step settles to +-{st['band_a'] * 1e6:.2f} uA "
                                    f"(0.5 LSB) in {st['settle_ns']:.3f} ns ({a.view}, {a.corner}, nominal "
                                    "devices, ideal 100 ps gate edges; row.settling not judged here)"}
            dut = Path(a.dut)
            ext = dut.parent / f"{dut.stem}.rc.d" / "inscram_array.ext"
            w = W.wires(dut.read_text(), ext.read_text())
            (out / "wires.json").write_text(json.dumps(w, indent=1))
            (out / "wires.txt").write_text("\n".join(W.table(w)) + "\n")
            data["info"]["cm_wires"] = W.summary(w)
    except (BenchError, NgspiceOutputError, LinearityError, W.WireError, OSError) as e:
        print(f"array rows: FAIL: {e}", flush=True)
        return 1
    (out / "figures.json").write_text(json.dumps(data, indent=1))
    for row in ROWS:
        d = data["detail"][row]
        print(f"{row}: worst {d['value']:+.4f} LSB at code {d['code']}, seed {d['seed']} ({a.view}, {a.corner})")
    for k, v in data.get("info", {}).items():
        print(f"{k}: {v}")
    print(f"array rows: {time.time() - t0:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
