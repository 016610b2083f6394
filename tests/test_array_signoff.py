"""The array's whole sign-off (`make signoff BLOCK=array` runs the same sequence), made once for the test
session and shared by the xdist workers: layout, layout check, Magic and KLayout DRC, LVS, RC
extraction, then row.dnl and row.inl over the 40 seeds at tt, ss and ff on the schematic and on the
extracted array, one table; and the checks of what it reports.
"""
import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from cells.array import bench as B
from conftest import assert_signoff_passes, shared_run
from flow.spec import ROOT, block, load_spec

SPEC = load_spec()
BLK = block(SPEC, "array")
HANG_GUARD = 5400
LIMIT = SPEC["binding"]["row.dnl"]["limit"]["max_abs_lsb"]


@pytest.fixture(scope="module")
def full(tmp_path_factory):
    """The array's full sign-off, once for the session (conftest.shared_run); a sign-off that crashed or
    did not finish fails every test that uses it."""
    def make(run):
        r = subprocess.run([sys.executable, "-m", "flow.signoff", "--block", "array", "--run", str(run),
                            "--jobs", str(min(6, os.cpu_count() or 2)),
                            "--sch", str(ROOT / "cells/array/inscram_array.spice")],
                           cwd=ROOT, capture_output=True, text=True, timeout=HANG_GUARD)
        return {"returncode": r.returncode, "stdout": r.stdout, "stderr": r.stderr}
    run, res = shared_run(tmp_path_factory, "signoff_array_full", make)
    print(res["stdout"])
    return run, res


def _dnl(t):
    """DNL and endpoint INL written out again (the definitions of docs/array.md)."""
    t = np.asarray(t, float)
    lsb = (t[-1] - t[0]) / (len(t) - 1)
    return np.diff(t) / lsb - 1, (t - t[0]) / lsb - np.arange(len(t))


def test_full_signoff_passes(full):
    run, r = full
    assert r["returncode"] == 0, r["stdout"] + r["stderr"]
    assert_signoff_passes(r["stdout"], BLK)


def test_figures_are_recomputed_from_the_transfers(full):
    """Each view's and corner's figure file holds the worst |DNL| and |INL| of its 40 transfers, with the
    definitions written out again here; the table prints those values; the seeds are 1..40."""
    run, r = full
    n = SPEC["mc_samples_ci"]
    for view in BLK["views"]:
        for c in BLK["corners"]:
            d = run / "bench" / view / c
            figs = json.loads((d / "figures.json").read_text())
            tr = json.loads((d / "transfers.json").read_text())[c]
            assert sorted(map(int, tr)) == list(range(1, n + 1)) and figs["samples"] == n
            wd = max(np.abs(_dnl(tr[s]["idiff"])[0]).max() for s in tr)
            wi = max(np.abs(_dnl(tr[s]["idiff"])[1]).max() for s in tr)
            assert figs["figures"]["row.dnl"] == pytest.approx(wd, abs=1e-9)
            assert figs["figures"]["row.inl"] == pytest.approx(wi, abs=1e-9)
            for fid, v in figs["figures"].items():
                row = [ln for ln in r["stdout"].splitlines() if ln.startswith(fid) and f" {view} " in ln][0]
                assert f"{v:.4g}" in row


def test_independent_transient_of_the_worst_extracted_tt_die(full, tmp_path):
    """The extracted array's worst tt die by |DNL| again, from a transient through codes 0, c-1, c and 63
    (the worst code c) with the loads' currents read by 0 V sources: the DNL at c agrees within 0.01 LSB
    with the figure (a per-output LSB, a halved transfer or a swapped sign would not)."""
    run, _ = full
    fig = json.loads((run / "bench" / "extracted" / "tt" / "figures.json").read_text())
    det = fig["detail"]["row.dnl"]
    seed, code = det["seed"], det["code"]
    got = B.run_tran(run / "pex" / "inscram_array.pex.spice", "tt", seed, tmp_path / "tran",
                     timeout=HANG_GUARD, codes=[0, code - 1, code, 63])
    lsb = (got[63] - got[0]) / 63
    dnl = (got[code] - got[code - 1]) / lsb - 1
    assert abs(dnl - det["value"]) < 0.01, (dnl, det)
    assert abs(det["value"]) > 0.02 and abs(2 * dnl + 1 - det["value"]) > 0.01


def test_step_figure_is_the_waveform_and_the_static_levels(full, tmp_path):
    """The printed 31 -> 32 settling time is the waveform's, recomputed here; the step's levels before and
    after equal the extracted array's nominal static levels at codes 31 and 32 within 0.02 LSB, from an
    operating point of the same netlist (a swapped edge, a wrong code or a factor of 2 would not)."""
    run, r = full
    st = json.loads((run / "bench" / "extracted" / "tt" / "step.json").read_text())
    t, i = np.array(st["t_s"]), np.array(st["idiff_a"])
    t0 = B.STEP_T0_NS * 1e-9
    outside = np.nonzero((np.abs(i - st["final_a"]) > st["band_a"]) & (t >= t0))[0]
    settle = (t[outside[-1] + 1] - t0) * 1e9 if outside.size else 0.0
    assert settle == pytest.approx(st["settle_ns"], abs=1e-9)
    assert f"in {st['settle_ns']:.3f} ns" in r["stdout"]
    nom = B.run_static(run / "pex" / "inscram_array.pex.spice", "tt", [1], tmp_path / "op", HANG_GUARD,
                       mismatch=False)[1].idiff
    lsb = 2.4e-6
    assert abs(st["initial_a"] - nom[31]) < 0.02 * lsb and abs(st["final_a"] - nom[32]) < 0.02 * lsb
    assert st["final_a"] - st["initial_a"] > 0.5 * lsb


def test_area_is_the_guard_rings_outline(full):
    """The layout step prints the guard ring's outline; recomputed here from the GDS's tap ring (the
    band's p-tap sits 0.085 um inside its metal1 outline on each side) it is the same."""
    import klayout.db as db
    run, r = full
    ly = db.Layout()
    ly.read(str(run / "layout" / "inscram_array.gds"))
    top = ly.cell("inscram_array")
    tap = db.Region(top.begin_shapes_rec(ly.find_layer(65, 44))).merged()
    ring = max((p for p in tap.each() if p.holes()), key=lambda p: p.bbox().area()).bbox()
    w, h = ring.width() * ly.dbu + 0.17, ring.height() * ly.dbu + 0.17
    line = [ln for ln in r["stdout"].splitlines() if ln.startswith("step layout ")][0]
    m = re.search(r"guard ring outline ([\d.]+) x ([\d.]+) um, area ([\d.]+) mm2", line)
    assert m, line
    assert (float(m.group(1)), float(m.group(2))) == pytest.approx((w, h), abs=1e-3)
    assert float(m.group(3)) == pytest.approx(w * h / 1e6, rel=1e-4)
