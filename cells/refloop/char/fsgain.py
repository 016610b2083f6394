"""The loop's full scale per string conductance, K, behind the trim string's range (cells/refloop/sizing.py).

    python3 -m cells.refloop.char.fsgain --run DIR [--jobs N] [--out CSV]

K = FS x R_TAP(REF_CODE) / 0.6 V: the DAC top's full scale (Idiff(63) - Idiff(0), cells.dac.bench's
trimmed deck at data codes 0 and 63) at trim code REF_CODE, times the nominal drawn resistance of that tap
(from the committed view's tap list, heads included) over the reference. It holds everything between the
string and the outputs (the op-amp's offset, the pass devices' copy, the array's bias and mirror) and not
the string's corner factor, which the sizing applies on its own. Runs: the five MOS corners with nominal
resistors (the project's corner library, flow/corners.py), and seeds 1..MC_SEEDS at tt with the kit's
mismatch (tt_nominal_mm), the trim lines from the RTL decoder (inscram.rtl.trim_table). Writes
cells/refloop/fs_gain.csv (kind,name,k_fs_per_i), a header naming the command.
"""
from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cells.dac import bench as B
from cells.refloop import sizing
from cells.refloop.design import VREF
from flow.corners import lib_line, write_corner_lib
from inscram.rtl.trim_table import decoder_table

ROOT = Path(__file__).resolve().parents[3]
LOOP_VIEW = ROOT / "cells" / "refloop" / "inscram_refloop.spice"
REF_CODE = 16
MC_SEEDS = 40
CHUNK = 5
TIMEOUT = 3600


def view_tap_ohms(path: Path = LOOP_VIEW) -> list[float]:
    m = re.search(r"^\* String: .*tap ohms ([\d. ]+)$", Path(path).read_text(), re.M)
    if not m:
        raise ValueError(f"{path}: no tap list in the header")
    taps = [float(x) for x in m.group(1).split()]
    if len(taps) != 32:
        raise ValueError(f"{path}: {len(taps)} taps in the header")
    return taps


def measure(run: Path, jobs: int = 3) -> dict:
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    table = decoder_table(run_dir=run / "rtl")
    lib = write_corner_lib(run / "corners.lib.spice")
    r_ref = sizing.drawn_tap_ohms(view_tap_ohms())[REF_CODE]
    jobs_list = [("corner", c, lib_line(lib, c, "nominal"), [0], False) for c in sizing.MOS_CORNERS]
    seeds = list(range(1, MC_SEEDS + 1))
    for k in range(0, len(seeds), CHUNK):
        part = seeds[k:k + CHUNK]
        jobs_list.append(("mc", f"mc{part[0]}", lib_line(lib, "tt", "nominal", mismatch=True), part, True))

    def one(job):
        kind, name, line, ss, mm = job
        res = B.run_trimmed(B.VIEW, line, {s: REF_CODE for s in ss}, table, run / name, TIMEOUT, mm,
                            data_codes=(0, 63))
        return kind, name, {s: (v["idiff"][1] - v["idiff"][0]) * r_ref / VREF for s, v in res.items()}

    out = {"corners": {}, "mc": {}}
    with ThreadPoolExecutor(jobs) as ex:
        for kind, name, vals in ex.map(one, jobs_list):
            if kind == "corner":
                out["corners"][name] = vals[0]
            else:
                out["mc"].update(vals)
            print(f"fsgain: {name} done", flush=True)
    return out


def write(res: dict, path: Path, command: str) -> None:
    rows = [f"# Full scale per string conductance K = FS x R_TAP({REF_CODE}) / {VREF:g} V of the DAC top:",
            "# MOS corners with nominal resistors, then tt with the kit's mismatch, seeds 1.."
            f"{MC_SEEDS}; 27 C.", f"# Written by: {command}", "kind,name,k_fs_per_i"]
    rows += [f"corner,{c},{k:.6f}" for c, k in res["corners"].items()]
    rows += [f"mc,{s},{k:.6f}" for s, k in sorted(res["mc"].items())]
    Path(path).write_text("\n".join(rows) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True)
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--out", default=str(sizing.FS_GAIN_FILE))
    a = ap.parse_args(argv)
    res = measure(Path(a.run), a.jobs)
    write(res, Path(a.out), "python3 -m cells.refloop.char.fsgain " + " ".join(argv or sys.argv[1:]))
    for c, k in res["corners"].items():
        print(f"  {c}: K = {k:.4f}")
    print(f"  mc: {len(res['mc'])} seeds, K {min(res['mc'].values()):.4f} .. {max(res['mc'].values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
