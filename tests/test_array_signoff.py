"""The array's whole sign-off (`make signoff BLOCK=array` runs the same sequence), made once for the test
session and shared by the xdist workers: layout, layout check, Magic and KLayout DRC, LVS, RC
extraction, then row.dnl and row.inl over the 40 seeds at tt, ss and ff on the schematic and on the
extracted array, one table; and the checks of what it reports.
"""
import json
import re
import numpy as np
import pytest

from cells.array import bench as B
from conftest import array_signoff_run, assert_signoff_passes
from flow.spec import ROOT, block, load_spec

SPEC = load_spec()
BLK = block(SPEC, "array")
HANG_GUARD = 3600
LIMIT = SPEC["binding"]["row.dnl"]["limit"]["max_abs_lsb"]


@pytest.fixture(scope="module")
def full(tmp_path_factory):
    """The array's full sign-off, once for the session (conftest.array_signoff_run); a sign-off that
    crashed or did not finish fails every test that uses it."""
    run, res = array_signoff_run(tmp_path_factory)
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
    """The extracted array's worst tt die by |DNL| again, from a transient through codes c-1, c, 0 and 63
    (the worst code c) with the loads' currents read by 0 V sources: the DNL at c agrees within 0.01 LSB
    with the figure (a per-output LSB, a halved transfer or a swapped sign would not). The order matters:
    the transient starts from the operating point of its first code and reaches c by a one-code step, as
    the full sweep does. With c - 1 reached from code 0 by a jump of seven codes the DNL came out 0.015 LSB
    off at 120 ns a code (the clean-clone CI run at ddd8804); a slow tail after the large step is the
    likely cause, not measured further."""
    run, _ = full
    fig = json.loads((run / "bench" / "extracted" / "tt" / "figures.json").read_text())
    det = fig["detail"]["row.dnl"]
    seed, code = det["seed"], det["code"]
    codes = [code - 1, code] + [c for c in (0, 63) if c not in (code - 1, code)]
    got = B.run_tran(run / "pex" / "inscram_array.pex.spice", "tt", seed, tmp_path / "tran",
                     timeout=HANG_GUARD, codes=codes)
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


def test_drain_wires_capacitance_by_an_ac_simulation(full, tmp_path):
    """The printed drain-wire capacitance of the elements with the least and the most, again from an
    ngspice AC analysis of the extracted netlist's own elements: every capacitor with a terminal on the
    net (its other terminal grounded) and the net's resistors, driven at its landing by 1 V at 1 MHz; C is
    |I| / (2 pi f). Within 1 % (a factor of 2, a lost coupling capacitor or another net's would not be)."""
    from cells.array import wires as W
    from flow.ngspice_run import run_ngspice
    run, r = full
    w = json.loads((run / "bench" / "extracted" / "tt" / "wires.json").read_text())
    assert f"cm wires of the 18 elements: C" in r["stdout"]
    pex = (run / "pex" / "inscram_array.pex.spice").read_text()
    _, res, caps = W.parse(pex)
    lo = min(w, key=lambda e: w[e]["c_f"])
    hi = max(w, key=lambda e: w[e]["c_f"])
    assert w[hi]["c_f"] > w[lo]["c_f"]
    for e in (lo, hi):
        net = w[e]["net"]
        on = lambda n: W.net_of(n) == net          # noqa: E731
        lines = ["* the drain wire of one element, its extracted R and C only", "Vin drive 0 dc 0 ac 1",
                 f"Rdrive drive {w[e]['landing']} 1e-3"]
        for k, (a, b, v) in enumerate(caps):
            if on(a) or on(b):
                lines.append(f"C{k} {a if on(a) else 0} {b if on(b) else 0} {v:.6e}")
        for k, (a, b, v) in enumerate(res):
            if on(a) and on(b):
                lines.append(f"R{k} {a} {b} {v:.6e}")
        lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg", "let c = abs(i(vin)) / (2 * pi * 1e6)",
                  'echo "BEGIN inscram-bench wirec" > meas.txt', "print c >> meas.txt",
                  'echo "END inscram-bench wirec" >> meas.txt', "quit", ".endc", ".end", ""]
        d = tmp_path / e
        run_ngspice("\n".join(lines), d, timeout=300, deck_name="wire.cir", label=f"wire C {e}")
        from flow.parse_ngspice import parse_measurements
        c = parse_measurements(d / "meas.txt", "wirec", ["c"])["c"]
        assert c == pytest.approx(w[e]["c_f"], rel=0.01), (e, c, w[e]["c_f"])


@pytest.mark.parametrize("order", [1, -1])
def test_wire_summary_least_and_greatest_in_both_orders(order):
    """The printed range of the drain wires is the least and the greatest of each figure, whatever the
    elements' order."""
    from cells.array import wires as W
    w = {f"e{k}": {"c_f": c * 1e-15, "r_max_ohm": r, "r_kind": "lumped", "drains": ["x"]}
         for k, (c, r) in enumerate([(30.0, 6.2), (55.5, 3.0), (41.0, 9.9)][::order])}
    assert W.summary(w) == "cm wires of the 18 elements: C 30.00 .. 55.50 fF, R 3.00 .. 9.90 ohm (lumped)"
    assert W.table(w)[-1] == "C 30.00 .. 55.50 fF (largest / smallest 1.85); R 3.00 .. 9.90 ohm"


@pytest.mark.parametrize("order", [1, -1])
def test_row_figures_take_the_largest_magnitude_in_both_orders(order):
    """cells.array.rows.figures on constructed samples: one die with a DNL error of +0.2 LSB at code 10,
    another of -0.3 LSB at code 40; the figure is 0.3 with its sign, code and seed kept, whichever
    sample comes first (a min taken for the max, or a signed max, would give 0.2)."""
    from cells.array import rows as R
    lsb = 2.4e-6

    def die(code, err):
        steps = np.full(63, lsb)
        steps[code - 1] += err * lsb
        steps[code] -= err * lsb          # the endpoints stay where they were: the LSB is unchanged
        return np.concatenate([[-75.6e-6], -75.6e-6 + np.cumsum(steps)])
    samples = dict(list({3: B.Sample(3, die(10, 0.2), {}), 7: B.Sample(7, die(40, -0.3), {})}.items())[::order])
    f = R.figures(samples)
    assert f["figures"]["row.dnl"] == pytest.approx(0.3, abs=1e-9)
    d = f["detail"]["row.dnl"]
    assert (d["code"], d["seed"]) == (40, 7) and d["value"] == pytest.approx(-0.3, abs=1e-9)
    assert f["figures"]["row.inl"] == pytest.approx(0.3, abs=1e-9) and f["detail"]["row.inl"]["seed"] == 7


def test_each_bench_prints_its_seeds_done_of_its_seeds(full):
    """make signoff BLOCK=array's progress: each view's and corner's bench relays its count of seeds done
    (the count its hang guard is on) up to all 40, and the steps print their start and end."""
    _, r = full
    lines = [ln for ln in r["stdout"].splitlines() if ln.startswith("progress [")]
    n = int(SPEC["mc_samples_ci"])
    for view in BLK["views"]:
        for c in BLK["corners"]:
            assert any(ln.endswith(f"bench {view}/{c}: seeds done {c} {n}/{n}") for ln in lines), (view, c)
    assert any(ln.endswith("bench extracted/tt: the 31 -> 32 step done") for ln in lines)
    for step in ("layout", "layout_check", "magic_drc", "klayout_drc", "lvs", "pex"):
        assert any(ln.endswith(f"step {step} started") for ln in lines), step
        assert any(f"step {step} PASS in " in ln for ln in lines), step
