"""The array: its generator against the committed view, its design figures against the kit, the Monte Carlo
of row.dnl and row.inl at tt, ss and ff (40 seeds, run once for the CI run), and the checks of its checks:
an independent transient of one die, the verdict on constructed cases, damaged run folders, and the
planted fault fault.unary_w_plus20."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cells.array import bench as B
from cells.array import design as D
from cells.array import mc as MC
from conftest import apply_planted_patch, array_signoff_run, resistances, shared_run
from flow.ngspice_run import BenchError
from flow.parse_ngspice import NgspiceOutputError
from flow.rows import Entry, RowError, judge_max_abs, worst_entry
from flow.spec import ROOT, load_spec
from inscram.model import linearity as L

HPY = ROOT / "build" / "venv-hdl21" / "bin" / "python"
SPEC = load_spec()
HANG_GUARD = 3600
CASES = ROOT / "tests" / "cases" / "array"


def gen(tree: Path, out: Path) -> str:
    if not HPY.exists():
        pytest.fail(f"the Hdl21 venv is missing ({HPY}); `make venv` builds it")
    subprocess.run([str(HPY), str(tree / "cells" / "array" / "gen.py"), "--out", str(out)], check=True,
                   timeout=300, cwd=tree)
    return out.read_text()


def run_mc(out: Path, *args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "cells.array.mc", "run", "--out", str(out), *map(str, args)],
                          cwd=cwd, capture_output=True, text=True, timeout=HANG_GUARD)


# ----------------------------------------------------------------------------------------------------
# Generator and design figures
# ----------------------------------------------------------------------------------------------------

def test_generator_output_is_the_committed_view(tmp_path):
    assert gen(ROOT, tmp_path / "a.spice") == B.VIEW.read_text()


def test_view_holds_the_elements_bias_and_loads():
    """Each element is its weight's count of unit sources on its own cm line and one switch cell; the
    bias replica is four unit sources with their drains on vbn; the dummies are the floor plan's; RB and
    the two loads are kit resistors; the ports are the design's, in order."""
    from cells.array import floorplan as FP
    text = B.VIEW.read_text()
    body = text.split(".SUBCKT inscram_array\n", 1)[1].split(".ENDS", 1)[0]
    insts = re.findall(r"^x(\w+)\n\+ (.*?)\n\+ (\S+)\n", body, re.M)
    cell_of = {i: c for i, _, c in insts}
    nodes = {i: n.split() for i, n, _ in insts}
    want = []
    for e, w in zip(D.ELEMENTS, D.ELEMENT_WEIGHTS):
        want += [f"{e}_{k}" for k in range(1, w + 1)] + [f"sw_{e}"]
        for k in range(1, w + 1):
            assert cell_of[f"{e}_{k}"] == D.USRC_NAME
            assert nodes[f"{e}_{k}"] == [f"cm_{e}", "vbn", "iref", "vss"]
        assert cell_of[f"sw_{e}"] == D.SW_NAME and nodes[f"sw_{e}"][4] == f"cm_{e}"
    want += [f"bias_{k}" for k in range(1, D.BIAS_UNITS + 1)] + ["rb"]
    want += [f"d{k}" for k in range(1, FP.dummy_count() + 1)] + ["rlp", "rln"]
    assert [i for i, _, _ in insts] == want
    for k in range(1, D.BIAS_UNITS + 1):
        assert nodes[f"bias_{k}"] == ["vbn", "vbn", "iref", "vss"]
    assert all(cell_of[f"d{k}"] == D.DUMMY_NAME for k in range(1, FP.dummy_count() + 1))
    assert cell_of["rb"] == "sky130_fd_pr__res_xhigh_po_0p35" and nodes["rb"] == ["iref", "vbn", "vss"]
    assert cell_of["rlp"] == cell_of["rln"] == "sky130_fd_pr__res_high_po_1p41"
    ports = re.search(r"^\.SUBCKT inscram_array\n\+ (.*?) \n", text, re.M).group(1).split()
    assert ports == D.ARRAY_PORTS
    # no ideal element inside the block: every device is a kit device or an own cell
    for line in text.splitlines():
        assert not re.match(r"^[vieghfb]\w*\s", line, re.I), line


def test_load_and_bias_lengths_follow_from_the_design_figures():
    r_load = D.LOAD_OHM_AT_ZERO + D.LOAD_OHM_PER_UM * D.load_length()
    floor_high = D.VDDA - D.FULL_SCALE_PER_OUTPUT * r_load * (1 + D.LOAD_HIGH_CORNER)
    assert D.LOAD_FLOOR_V <= floor_high < D.LOAD_FLOOR_V + 0.005 * D.LOAD_OHM_PER_UM * 76e-6 * 1.2
    drop = (D.BIAS_OHM_AT_ZERO + D.BIAS_OHM_PER_UM * D.bias_length()) * D.IREF_NOMINAL
    assert abs(drop - D.BIAS_DROP_V) < 0.002


RES_DEVICES = [("sky130_fd_pr__res_high_po_1p41", 10, 0.6), ("sky130_fd_pr__res_high_po_1p41", 30, 0.6),
               ("sky130_fd_pr__res_xhigh_po_0p35", 5, 0.25), ("sky130_fd_pr__res_xhigh_po_0p35", 10, 0.25)]


def test_resistor_figures_are_the_kits(tmp_path):
    """The design's resistor figures, measured again from the kit at 27 C (tt and hh)."""
    from flow.ngspice_run import kit_lib
    r = {s: dict(zip(("r1", "r2", "r3", "r4"), resistances(tmp_path / s, f".lib {kit_lib()} {s}", RES_DEVICES)))
         for s in ("tt", "hh")}
    per_um = (r["tt"]["r2"] - r["tt"]["r1"]) / 20
    assert per_um == pytest.approx(D.LOAD_OHM_PER_UM, rel=0.005)
    assert r["tt"]["r1"] - 10 * per_um == pytest.approx(D.LOAD_OHM_AT_ZERO, abs=5)
    assert r["hh"]["r2"] / r["tt"]["r2"] - 1 == pytest.approx(D.LOAD_HIGH_CORNER, abs=0.002)
    per_um_b = (r["tt"]["r4"] - r["tt"]["r3"]) / 5
    assert per_um_b == pytest.approx(D.BIAS_OHM_PER_UM, rel=0.005)
    assert r["tt"]["r3"] - 5 * per_um_b == pytest.approx(D.BIAS_OHM_AT_ZERO, abs=20)


# ----------------------------------------------------------------------------------------------------
# The 40-seed Monte Carlo at tt, ss and ff: once for the CI run
# ----------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def mc40(tmp_path_factory):
    """The 40 seeds at tt, ss and ff on the schematic: the array sign-off's schematic view (made once a
    session, conftest.array_signoff_run: each corner's transfers, the same deck and seeds as `make mc`),
    judged here by `make mc`'s own verdict and table (cells.array.mc: verdicts, table, final_verdict)
    and written in its output form (transfers.json, table.txt, worst_sample.png). `make mc`'s command
    line itself runs in test_fault_unary_w_plus20_fails_dnl."""
    run, signoff = array_signoff_run(tmp_path_factory)

    def make(out):
        results = {}
        for c in SPEC["corners"]["row.dnl"]["mos"]:
            data = json.loads((run / "bench" / "schematic" / c / "transfers.json").read_text())[c]
            results[c] = {int(k): B.Sample(int(k), np.array(v["idiff"]), {e: v[e] for e in B.EXTRAS})
                          for k, v in data.items()}
        MC.save_transfers(results, out / "transfers.json")
        verd = MC.verdicts(results, SPEC)
        lines = MC.table(verd, results)
        rc, last = MC.final_verdict(verd)
        MC.write_png(results, out / "worst_sample.png", MC.row_spec(SPEC, "row.dnl")[0])
        stdout = "\n".join(lines + [last]) + "\n"
        (out / "table.txt").write_text(stdout)
        return {"rc": rc, "stdout": stdout, "stderr": "", "runs": str(run / "bench" / "schematic")}
    out, res = shared_run(tmp_path_factory, "array_mc40_from_signoff", make)
    return out, res


def _table_line(stdout, row, corner):
    lines = [ln for ln in stdout.splitlines() if re.match(rf"^{re.escape(row)}\s+{corner}\s", ln)]
    assert len(lines) == 1, (row, corner, stdout)
    m = re.search(r"([+-]\d+\.\d+) LSB\s+code\s+(\d+) seed\s+(\d+) (\w+)\s.*\s(PASS|FAIL)$", lines[0])
    assert m, lines[0]
    return float(m.group(1)), int(m.group(2)), int(m.group(3)), m.group(4), m.group(5)


def test_mc_rows_pass_at_every_corner(mc40):
    """row.dnl and row.inl over the 40 seeds at tt, ss and ff: the specification's verdict."""
    out, res = mc40
    print(res["stdout"])
    assert res["rc"] == 0, res["stdout"] + res["stderr"]
    assert "VERDICT: PASS" in res["stdout"]
    for row in MC.ROWS:
        assert f"{row:<8} verdict: PASS" in res["stdout"], row
        for c in SPEC["corners"][row]["mos"]:
            v, *_ , state = _table_line(res["stdout"], row, c)
            assert state == "PASS" and abs(v) <= SPEC["binding"][row]["limit"]["max_abs_lsb"]
    assert (out / "worst_sample.png").stat().st_size > 1000


def _transfers(out):
    data = json.loads((out / "transfers.json").read_text())
    return {c: {int(s): np.array(v["idiff"]) for s, v in d.items()} for c, d in data.items()}


def test_table_is_recomputed_from_the_transfers(mc40):
    """Each printed worst value, code and seed, recomputed here from the saved transfers with the
    definitions written out again (endpoint LSB, DNL of each step, INL from code 0)."""
    out, res = mc40
    tr = _transfers(out)
    for c, samples in tr.items():
        assert sorted(samples) == list(range(1, 41))
        best = {"row.dnl": (0.0, None, None), "row.inl": (0.0, None, None)}
        for s, t in samples.items():
            step = (t[63] - t[0]) / 63
            d = (t[1:] - t[:-1]) / step - 1
            i = (t - t[0]) / step - np.arange(64)
            for row, arr, off in (("row.dnl", d, 1), ("row.inl", i, 0)):
                k = int(np.argmax(np.abs(arr)))
                if abs(arr[k]) > abs(best[row][0]):
                    best[row] = (arr[k], k + off, s)
        for row, (v, code, seed) in best.items():
            pv, pcode, pseed, pc, _ = _table_line(res["stdout"], row, c)
            assert (pcode, pseed, pc) == (code, seed, c)
            assert pv == pytest.approx(v, abs=6e-5)


def test_same_dice_at_every_corner_and_no_two_alike(mc40):
    out, _ = mc40
    tr = _transfers(out)
    assert set(tr) == {"tt", "ss", "ff"}
    for c in tr:
        flat = {tuple(np.round(t, 15)) for t in tr[c].values()}
        assert len(flat) == 40, c
    # the same die at two corners: its DNL pattern moves little, while two different dice differ
    for s in (1, 2, 3):
        same = np.abs(L.dnl(tr["tt"][s]) - L.dnl(tr["ss"][s])).max()
        other = np.abs(L.dnl(tr["tt"][s]) - L.dnl(tr["ss"][s + 1])).max()
        assert same < 0.5 * other, (s, same, other)


def test_outputs_keep_their_headroom_in_every_sample(mc40):
    """At code 63 outp is the low output and at code 0 outn: both stay above the cells' floor."""
    out, _ = mc40
    data = json.loads((out / "transfers.json").read_text())
    for c, d in data.items():
        for s, v in d.items():
            assert v["vop63"] > D.LOAD_FLOOR_V and v["von0"] > D.LOAD_FLOOR_V, (c, s)
            assert abs(v["vcas"] - v["vbn"] - D.BIAS_DROP_V) < 0.03, (c, s)
            # the load current read from the load's body resistor against the drop across the load: the
            # current reading is neither halved nor doubled nor the other output's
            r_nom = D.LOAD_OHM_AT_ZERO + D.LOAD_OHM_PER_UM * D.load_length()
            assert (D.VDDA - v["vop63"]) / v["ip63"] == pytest.approx(r_nom, rel=0.03), (c, s)
            assert v["in63"] < 1e-3 * v["ip63"], (c, s)


def test_independent_transient_of_the_worst_tt_die(mc40, tmp_path):
    """The worst tt die by |INL| again, from a transient stepping through the codes with the loads'
    currents read by 0 V sources: DNL and INL agree within 0.01 LSB at every code. The worst |DNL| of the
    die is more than twice that, so DNL from a per-output LSB (twice the values, plus one) or a halved
    transfer would not agree; a swapped sign is refused."""
    out, _ = mc40
    tt = _transfers(out)["tt"]
    seed = max(tt, key=lambda s: np.abs(L.inl(tt[s])).max())
    got = B.run_tran(B.VIEW, "tt", seed, tmp_path / "tran", timeout=HANG_GUARD)
    ref = B.Sample(seed, np.array([got[c] for c in range(64)]), {})
    tol = 0.01
    assert np.abs(L.dnl(ref.idiff) - L.dnl(tt[seed])).max() < tol
    assert np.abs(L.inl(ref.idiff) - L.inl(tt[seed])).max() < tol
    assert np.abs(L.dnl(tt[seed])).max() > 2 * tol and np.abs(L.inl(tt[seed])).max() > 2 * tol
    per_output = 2 * L.dnl(ref.idiff) + 1          # an LSB of 1.2 uA in place of the differential step
    assert np.abs(per_output - L.dnl(tt[seed])).max() > tol
    assert np.abs(2 * L.inl(ref.idiff) - L.inl(tt[seed])).max() > tol
    with pytest.raises(L.LinearityError):
        L.dnl(-ref.idiff)


# ----------------------------------------------------------------------------------------------------
# Damaged run folders (copies of a chunk of the shared run)
# ----------------------------------------------------------------------------------------------------

@pytest.fixture
def chunk(mc40, tmp_path):
    """A copy of chunk0 of the sign-off's schematic tt run (its first seeds, however many processes
    cells.array.rows split the 40 into; the tests below damage samples 2 to 9), with its seeds."""
    _, res = mc40
    dst = tmp_path / "chunk"
    shutil.copytree(Path(res["runs"]) / "tt" / "runs" / "tt" / "chunk0", dst)
    seeds = sorted(int(f.name.split("_")[1]) for f in dst.glob("sample_*"))
    assert seeds[:10] == list(range(1, 11)), seeds
    assert set(B.collect_static(dst, seeds)) == set(seeds)
    return dst, seeds


def test_missing_sample_fails(chunk):
    folder = chunk[0]
    (folder / "sample_7").unlink()
    with pytest.raises(NgspiceOutputError, match="missing file"):
        B.collect_static(*chunk)


def test_garbled_measurement_fails(chunk):
    folder = chunk[0]
    p = folder / "sample_9"
    p.write_text(p.read_text().replace("c33 = ", "c33 = x", 1))
    with pytest.raises(NgspiceOutputError):
        B.collect_static(*chunk)


def test_truncated_sample_fails(chunk):
    folder = chunk[0]
    p = folder / "sample_3"
    p.write_text("\n".join(p.read_text().splitlines()[:-4]) + "\n")
    with pytest.raises(NgspiceOutputError):
        B.collect_static(*chunk)


def test_seed_that_did_not_take_fails(chunk):
    folder = chunk[0]
    shutil.copy(folder / "sample_4", folder / "sample_5")
    with pytest.raises(NgspiceOutputError, match="did not take"):
        B.collect_static(*chunk)


def test_unfinished_run_fails(chunk):
    folder = chunk[0]
    log = folder / "ngspice.log"
    log.write_text(log.read_text().replace(B.DONE, "", 1))
    with pytest.raises(NgspiceOutputError, match="did not reach its end"):
        B.collect_static(*chunk)


def test_warning_in_log_fails(chunk):
    folder = chunk[0]
    with open(folder / "ngspice.log", "a") as fh:
        fh.write("Warning: Dynamic gmin stepping failed\n")
    with pytest.raises(NgspiceOutputError):
        B.collect_static(*chunk)


def test_implausible_full_scale_fails(chunk):
    folder = chunk[0]
    p = folder / "sample_2"
    text = p.read_text()
    ip = float(re.search(r"^ip63 = (\S+)$", text, re.M).group(1))
    p.write_text(re.sub(r"^ip63 = \S+$", f"ip63 = {ip * 0.5:.12e}", text, flags=re.M))
    with pytest.raises(NgspiceOutputError, match="full scale"):
        B.collect_static(*chunk)


def test_missing_dut_fails(tmp_path):
    with pytest.raises((BenchError, FileNotFoundError)):
        B.run_static(tmp_path / "absent.spice", "tt", [1], tmp_path / "run", timeout=60)


def test_unknown_corner_fails():
    with pytest.raises(BenchError):
        B.static_deck("nokit", [1])


# ----------------------------------------------------------------------------------------------------
# Headroom: measured, and judged on constructed cases
# ----------------------------------------------------------------------------------------------------

def test_headroom_of_the_array(tmp_path):
    """Both devices of the stack keep their margin at the outputs' floor at the five MOS corners, and the
    full scale at the high resistor corner is tt's: the cells stay saturated."""
    r = subprocess.run([sys.executable, "-m", "cells.array.mc", "headroom", "--out", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=HANG_GUARD)
    print(r.stdout)
    assert r.returncode == 0 and r.stdout.rstrip().endswith("VERDICT: PASS"), r.stdout + r.stderr
    data = json.loads((tmp_path / "headroom.json").read_text())
    assert sorted(data["compliance"]) == sorted(MC.MOS_CORNERS)
    # the floor at hh is the design's: the load was sized for it from the kit's resistor figures
    assert data["floor_hh"] == pytest.approx(D.LOAD_FLOOR_V, abs=0.02)
    # node cm against the sizing's own characterisation (another deck: the switch path alone sinking the
    # weight-4 current), corner by corner
    from cells.unitcell.sizing import headroom as sizing_headroom
    v_cm = {row[0]: row[3] for row in sizing_headroom().rows}
    for c in MC.MOS_CORNERS:
        assert data["compliance"][c]["vcm"] == pytest.approx(v_cm[c], abs=0.005), c


def _comp(**over):
    base = {c: {"m1sat": 0.02, "m2sat": 0.03, "vcm": 0.4, "vcs": 0.25,
                "vbn": 0.58, "vcas": 0.76, "vfloor": 0.40, "icell": 4.8e-6} for c in MC.MOS_CORNERS}
    for key, val in over.items():
        c, q = key.split("__")
        base[c][q] = val
    return base


def test_headroom_judgement_passes_inside():
    ok, lines, _ = MC.judge_headroom(_comp(), 0.5, 0.0)
    assert ok, lines


@pytest.mark.parametrize("corner", ["tt", "fs"])
@pytest.mark.parametrize("dev", ["m1sat", "m2sat"])
def test_one_corner_one_device_just_out_of_saturation_fails(corner, dev):
    ok, lines, _ = MC.judge_headroom(_comp(**{f"{corner}__{dev}": MC.SAT_LIMIT_V - 1e-4}), 0.5, 0.0)
    assert not ok
    assert [ln.split()[0] for ln in lines if ln.endswith("FAIL")] == [corner]


@pytest.mark.parametrize("ratio", [1.01e-3, -1.01e-3])
def test_full_scale_at_hh_just_past_either_side_fails(ratio):
    assert not MC.judge_headroom(_comp(), 0.5, ratio)[0]
    assert MC.judge_headroom(_comp(), 0.5, ratio * 0.98)[0]


def test_floor_at_hh_under_one_corners_compliance_fails():
    assert not MC.judge_headroom(_comp(ss__vfloor=0.501), 0.5, 0.0)[0]
    assert MC.judge_headroom(_comp(ss__vfloor=0.499), 0.5, 0.0)[0]


def test_headroom_needs_all_five_corners():
    comp = _comp()
    del comp["sf"]
    with pytest.raises(BenchError):
        MC.judge_headroom(comp, 0.5, 0.0)


# ----------------------------------------------------------------------------------------------------
# The verdict and the linearity definitions on constructed cases
# ----------------------------------------------------------------------------------------------------

def _entries(values_by_corner):
    return {c: [Entry(v, 5, s + 1, c) for s, v in enumerate(vals)] for c, vals in values_by_corner.items()}


def _ok_values(n=40, v=0.3):
    return [v * ((-1) ** k) * (k + 1) / n for k in range(n)]


@pytest.mark.parametrize("row", MC.ROWS)
def test_row_passes_inside_the_limit(row):
    v = judge_max_abs(row, _entries({c: _ok_values() for c in ("tt", "ss", "ff")}), SPEC)
    assert v.ok and not v.problems


@pytest.mark.parametrize("row", MC.ROWS)
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("value", [0.5001, -0.5001])
def test_one_corner_just_past_the_limit_fails(row, corner, value):
    vals = {c: _ok_values() for c in ("tt", "ss", "ff")}
    vals[corner][17] = value
    v = judge_max_abs(row, _entries(vals), SPEC)
    assert not v.ok and v.bad == {corner}
    assert v.worst[corner].value == value and v.worst["all"].corner == corner


@pytest.mark.parametrize("value", [0.5, -0.5, 0.4999, -0.4999])
def test_at_the_limit_passes(value):
    vals = {c: _ok_values() for c in ("tt", "ss", "ff")}
    vals["ss"][3] = value
    assert judge_max_abs("row.inl", _entries(vals), SPEC).ok


@pytest.mark.parametrize("damage", ["corner_missing", "sample_missing", "extra_corner", "other_dice",
                                    "seed_twice"])
def test_incomplete_runs_fail(damage):
    vals = {c: _ok_values() for c in ("tt", "ss", "ff")}
    ent = _entries(vals)
    if damage == "corner_missing":
        del ent["ff"]
    elif damage == "sample_missing":
        ent["tt"] = ent["tt"][:-1]
    elif damage == "extra_corner":
        ent["sf"] = ent["tt"]
    elif damage == "other_dice":
        ent["ss"] = [Entry(e.value, e.code, e.seed + 100, "ss") for e in ent["ss"]]
    elif damage == "seed_twice":
        ent["tt"][1] = Entry(0.1, 3, 1, "tt")
    v = judge_max_abs("row.dnl", ent, SPEC)
    assert not v.ok and v.problems


def test_chunks_cover_every_seed_once():
    seeds = list(range(1, 201))
    for n in (1, 2, 3, 7, 500):
        parts = MC.chunks(seeds, n)
        assert sorted(s for p in parts for s in p) == seeds and len(parts) == min(max(n, 1), 200)


def _fake_results(n, bad_seed=None, bad_corner="ss"):
    rng = np.random.default_rng(5)
    out = {}
    for c in ("tt", "ss", "ff"):
        out[c] = {}
        for s in range(1, n + 1):
            steps = np.full(63, 2.4e-6) * (1 + 0.02 * rng.standard_normal(63))
            if s == bad_seed and c == bad_corner:
                steps[20] *= 1.6
            out[c][s] = B.Sample(s, _transfer(steps), {})
    return out


def test_more_samples_than_the_row_judges_the_rows_40():
    """make mc-full: with 45 seeds the verdict judges seeds 1..40 (the specification's dice); a bad 41st
    die shows in the information line, not in the verdict."""
    res = _fake_results(45, bad_seed=41)
    verd = MC.verdicts(res, SPEC)
    assert all(v.ok for v in verd.values())
    assert all(e.seed <= 40 for v in verd.values() for c, e in v.worst.items())
    lines = MC.table(verd, res)
    info = [ln for ln in lines if ln.startswith("all 45 samples")]
    assert len(info) == 2 and "seed 41" in info[0]
    res = _fake_results(45, bad_seed=40)
    verd = MC.verdicts(res, SPEC)
    assert not verd["row.dnl"].ok and verd["row.dnl"].bad == {"ss"} and verd["row.dnl"].worst["ss"].seed == 40


@pytest.mark.parametrize("met", [True, False])
def test_a_met_row_that_misses_fails_the_run(met):
    from flow.rows import RowVerdict
    good = RowVerdict("row.dnl", 0.5, ok=True, met=met)
    bad = RowVerdict("row.inl", 0.5, ok=False, met=met)
    rc, line = MC.final_verdict({"row.dnl": good, "row.inl": bad})
    assert (rc, "FAIL" in line) == ((1, True) if met else (0, False))
    assert "row.inl" in line
    assert MC.final_verdict({"row.dnl": good}) == (0, "VERDICT: PASS")


def test_worst_entry_in_both_orders():
    a, b = Entry(0.3, 1, 1), Entry(-0.4, 2, 2)
    assert worst_entry([a, b]) is b and worst_entry([b, a]) is b
    c = Entry(0.45, 3, 3)
    assert worst_entry([a, b, c]) is c and worst_entry([c, b, a]) is c
    with pytest.raises(RowError):
        worst_entry([])
    with pytest.raises(RowError):
        worst_entry([Entry(float("nan"), 0, 1)])


def test_row_limits_are_the_specifications():
    from flow.rows import row_spec
    from flow.spec import load_items
    items = {r["id"]: r for r in load_items()["binding"]}
    for row in MC.ROWS:
        limit, corners, samples = row_spec(SPEC, row)
        assert limit == items[row]["limit"]["max_abs_lsb"]
        assert corners == items[row]["limit"]["corners"] and samples == items[row]["limit"]["samples"]
        assert SPEC["binding"][row]["limit"] == items[row]["limit"]
    # YAML reads the item list's `dem: off` as False: the transfer is measured with DEM off
    assert items["row.inl"]["limit"]["method"] == "endpoint" and items["row.inl"]["limit"]["dem"] is False


def _transfer(steps):
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_dnl_inl_on_constructed_transfers():
    steps = np.full(63, 2.4e-6)
    steps[31] *= 1.3                                  # the step to code 32 is 0.3 LSB too large
    t = _transfer(steps) - 75.6e-6
    lsb = (t[63] - t[0]) / 63
    assert L.lsb(t) == pytest.approx(lsb)
    d = L.dnl(t)
    assert d[31] == pytest.approx(2.4e-6 * 1.3 / lsb - 1) and d[0] == pytest.approx(2.4e-6 / lsb - 1)
    i = L.inl(t)
    assert i[0] == 0 and i[63] == pytest.approx(0, abs=1e-12)
    assert L.worst_dnl(t)[1] == 32 and L.worst_dnl(t)[0] > 0
    # the same error of the other sign, and the steps in the other order
    steps2 = np.full(63, 2.4e-6)
    steps2[31] *= 0.7
    v2, code2 = L.worst_dnl(_transfer(steps2))
    assert code2 == 32 and v2 < 0
    v3, code3 = L.worst_dnl(_transfer(steps[::-1]))
    assert code3 == 32 and v3 == pytest.approx(L.worst_dnl(t)[0])
    # INL: a bow up, then the same bow down
    bow = _transfer(np.full(63, 2.4e-6)) + 1e-7 * np.sin(np.pi * np.arange(64) / 63)
    assert L.worst_inl(bow)[0] > 0 and L.worst_inl(bow)[1] in (31, 32)
    assert L.worst_inl(-bow[::-1] + bow.max())[0] < 0


@pytest.mark.parametrize("bad", ["falling", "flat", "short", "nan"])
def test_transfer_that_cannot_be_measured_is_refused(bad):
    t = _transfer(np.full(63, 2.4e-6))
    t = {"falling": t[::-1], "flat": np.zeros(64), "short": t[:63],
         "nan": np.where(np.arange(64) == 5, np.nan, t)}[bad]
    with pytest.raises(L.LinearityError):
        L.dnl(t)


def test_dem_off_transfer_of_ideal_elements_is_ideal():
    t = L.dem_off_transfer(np.array([1, 2] + [4] * 16) * 1.2e-6)
    assert np.allclose(np.diff(t), 2.4e-6) and t[0] == pytest.approx(-75.6e-6)


# ----------------------------------------------------------------------------------------------------
# The planted fault
# ----------------------------------------------------------------------------------------------------

def test_fault_unary_w_plus20_fails_dnl(tmp_path):
    """fault.unary_w_plus20: u8's source 20 % wider in a copy of the generator; the 40 seeds at tt give
    |DNL| above the limit at code 32, where u8 turns on."""
    copy = tmp_path / "copy"
    for d in ("cells", "inscram", "flow", "spec"):
        shutil.copytree(ROOT / d, copy / d, ignore=shutil.ignore_patterns("__pycache__"))
    apply_planted_patch(copy, CASES / "unary_w_plus20.patch")
    net = copy / "faulty.spice"
    text = gen(copy, net)
    assert "inscram_usrc_u8" in text and text != B.VIEW.read_text()
    r = run_mc(tmp_path / "mc", "--corners", "tt", "--jobs", "1", "--dut", net, cwd=copy)
    print(r.stdout)
    v, code, seed, corner, state = _table_line(r.stdout, "row.dnl", "tt")
    assert state == "FAIL" and abs(v) > SPEC["binding"]["row.dnl"]["limit"]["max_abs_lsb"]
    assert code == 32 and v > 0
    assert r.returncode == 1 and "VERDICT: FAIL" in r.stdout
