"""The array's gradient study (cells/array/gradient.py): the study's run once for the session (its layout, the
zero-gradient reference and the six gradient cases), then what it must show and the checks of its bench:
the zero-gradient bench copies give the plain nominal transfer, the common-centroid placement cancels the
linear gradient that the row-by-row placement does not, each unit's simulated current change is the one
its gm and its threshold shift predict, and missing or damaged inputs fail."""
import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from cells.array import bench as B
from cells.array import floorplan as FP
from cells.array import gradient as GR
from cells.array.design import ELEMENTS
from cells.array.layout import UX, UY
from conftest import shared_run
from flow.ngspice_run import logical_lines
from flow.parse_ngspice import NgspiceOutputError
from flow.spec import ROOT
from inscram.model import linearity as L

HANG_GUARD = 1800
ANGLE = {"x": 0.0, "y": 90.0, "diag": 45.0}     # written out again: the study's directions
# Measured on the study's run (G = 1 mV per 100 um, working tree on bf1db07): the largest element error of
# the row-by-row placement over the common-centroid one is 1459 (x), 2755 (y), 4426 (diag); the spread of
# the element errors (largest minus smallest), 1293, 1330, 2303. Held with a margin of 2.5 or more.
FACTOR_ELEMENT = 500
FACTOR_SPREAD = 500
# The row-by-row worst |INL| over the common-centroid one: 14.8 (x), 69.8 (y), 59.7 (diag) measured (both
# hold the schematic's own 0.00064 LSB); the INL the gradient adds (code by code against G = 0): 671, 4254,
# 3789 times the centroid's (whose is 1.4e-5 LSB at most).
FACTOR_INL = 10
FACTOR_INL_ADDED = 200


def run_cli(*args, timeout=HANG_GUARD):
    return subprocess.run([sys.executable, "-m", "cells.array.gradient", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=timeout)


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    def make(out):
        r = run_cli("run", "--out", out, "--jobs", 3)
        (out / "stdout.txt").write_text(r.stdout + r.stderr)
        return {"rc": r.returncode, "stdout": r.stdout, "stderr": r.stderr}
    out, res = shared_run(tmp_path_factory, "array_gradient", make)
    assert res["rc"] == 0, res["stdout"] + res["stderr"]
    return out, res["stdout"], json.loads((out / "gradient.json").read_text())


@pytest.fixture(scope="module")
def zero_runs(study, tmp_path_factory):
    """The plain nominal transfer of the schematic (the project's static deck, no bench copy) and the
    row-by-row placement's bench copy at G = 0 (the study ran the common-centroid one as its reference)."""
    out, _, data = study

    def make(folder):
        text = B.VIEW.read_text()
        units = list(GR.schematic_units(text))
        pos = {u: tuple(v) for u, v in data["positions_um"]["row_by_row"].items()}
        copy = GR.bench_copy(text, GR.threshold_shift(pos, 0.0, "x"))
        with ThreadPoolExecutor(max_workers=2) as pool:
            plain = pool.submit(B.run_static, B.VIEW, "tt", [1], folder / "plain", HANG_GUARD, False)
            rbr = pool.submit(GR.run_case, copy, units, folder / "row_by_row_zero")
            p, r = plain.result()[1], rbr.result()
        return {"plain": [float(v) for v in p.idiff], "row_by_row_zero": r["idiff"]}
    _, res = shared_run(tmp_path_factory, "array_gradient_zero", make)
    return res


def cases(data, placement):
    return {d: data["cases"][f"{placement}_{d}"] for d in ANGLE}


# ----------------------------------------------------------------------------------------------------
# The run and its table
# ----------------------------------------------------------------------------------------------------

def test_study_writes_its_table_and_data(study):
    out, stdout, data = study
    print(stdout)
    assert (out / "gradient.txt").read_text() in stdout
    assert set(data["cases"]) == {GR.REF} | {f"{p}_{d}" for p in GR.PLACEMENTS for d in ANGLE}
    assert data["gradient_mv_per_100um"] == 1.0
    assert data["run"]["command"].startswith("python3 -m cells.array.gradient run --out")
    assert data["run"]["source"]


def test_table_is_recomputed_from_the_transfers(study):
    """Worst DNL and INL of each case from its saved transfer by the project's definitions, the element
    errors from the saved unit currents; each as printed."""
    _, stdout, data = study
    ref = data["cases"][GR.REF]
    for name, c in data["cases"].items():
        d, dc = L.worst_dnl(c["idiff"])
        i, ic = L.worst_inl(c["idiff"])
        assert (d, dc, i, ic) == (c["dnl"], c["dnl_code"], c["inl"], c["inl_code"]), name
        pl = "either" if name == GR.REF else GR.SHORT[c["placement"]]
        dr = "G = 0" if name == GR.REF else c["direction"]
        rows = [ln for ln in stdout.splitlines()
                if re.match(rf"^{re.escape(pl)}\s+{re.escape(dr)}\s+[+-]\d", ln)]
        assert len(rows) == 1, (name, stdout)
        f = rows[0].split()[-7 if name == GR.REF else -8:]
        assert float(f[0]) == pytest.approx(d, abs=5e-7) and int(f[1]) == dc
        assert float(f[2]) == pytest.approx(i, abs=5e-7) and int(f[3]) == ic
        for e in ELEMENTS:
            mine = sum(v for u, v in c["unit_i"].items() if u.rpartition("_")[0] == e)
            nom = sum(v for u, v in ref["unit_i"].items() if u.rpartition("_")[0] == e)
            assert c["element_ppm"][e] == pytest.approx((mine / nom - 1) * 1e6, abs=1e-6), (name, e)
        assert float(f[4]) == pytest.approx(max(abs(v) for v in c["element_ppm"].values()), abs=0.05)


def test_positions_are_the_floor_plans(study):
    """Each placement's unit positions, read back as grid steps of UX x UY from the array's centre, are where
    its floor plan puts that unit (the k-th unit of a group in the floor plan's scan order)."""
    _, _, data = study
    for placement, make in GR.PLACEMENTS.items():
        place = make()
        pos = data["positions_um"][placement]
        assert len(pos) == 71
        for g in FP.GROUPS:
            for k, (i, j) in enumerate(FP.units_of(place, g), start=1):
                x, y = pos[f"{g}_{k}"]
                assert abs(x - i * UX) < 1e-3 and abs(y - j * UY) < 1e-3, (placement, g, k)


# ----------------------------------------------------------------------------------------------------
# What the study must show
# ----------------------------------------------------------------------------------------------------

def test_zero_gradient_is_the_plain_transfer(study, zero_runs):
    """With G = 0 both placements' bench copies give the schematic's own nominal transfer to 1e-9."""
    _, _, data = study
    plain = np.array(zero_runs["plain"])
    for name, t in (("common_centroid (the study's reference)", data["cases"][GR.REF]["idiff"]),
                    ("row_by_row", zero_runs["row_by_row_zero"])):
        rel = np.max(np.abs(np.array(t) / plain - 1))
        print(f"{name}: largest relative difference from the plain transfer {rel:.2e}")
        assert rel <= 1e-9, name
    assert all(v == 0 for v in data["cases"][GR.REF]["dv"].values())


def test_centroid_cancels_the_linear_gradient(study):
    """In every direction the common-centroid placement's element errors are FACTOR_ELEMENT times smaller
    than the row-by-row's (their spread FACTOR_SPREAD times), the row-by-row's worst |INL| is FACTOR_INL
    times the centroid's and the INL it adds to the reference's FACTOR_INL_ADDED times the centroid's."""
    _, _, data = study
    cc, rr = cases(data, "common_centroid"), cases(data, "row_by_row")
    inl0 = L.inl(data["cases"][GR.REF]["idiff"])
    for d in ANGLE:
        acc, arr = (float(np.max(np.abs(L.inl(c[d]["idiff"]) - inl0))) for c in (cc, rr))
        print(f"{d}: INL added by the gradient {arr:.5f} / {acc:.2e} LSB = {arr / acc:.0f}")
        assert arr >= FACTOR_INL_ADDED * acc, d
        ecc = max(abs(v) for v in cc[d]["element_ppm"].values())
        err = max(abs(v) for v in rr[d]["element_ppm"].values())
        print(f"{d}: max |element error| {err:.1f} / {ecc:.2f} ppm = {err / ecc:.0f}; spread "
              f"{rr[d]['element_spread_ppm']:.1f} / {cc[d]['element_spread_ppm']:.2f} ppm; |INL| "
              f"{abs(rr[d]['inl']):.5f} / {abs(cc[d]['inl']):.5f} LSB")
        assert err >= FACTOR_ELEMENT * ecc, d
        assert rr[d]["element_spread_ppm"] >= FACTOR_SPREAD * cc[d]["element_spread_ppm"], d
        assert abs(rr[d]["inl"]) >= FACTOR_INL * abs(cc[d]["inl"]), d
        assert abs(rr[d]["dnl"]) > abs(cc[d]["dnl"]), d


def test_current_changes_follow_from_gm(study):
    """The independent check of the gradient bench. From the schematic's own operating point (each unit's
    M1 gm) and the unit's position, written out again here: the threshold shift dV = G (x cos a + y sin a);
    the bias replica (its four units carry iref, fixed) moves vbn, and vcas with it, by
    dVbn = sum(gm dV) / sum(gm) over its units; each unit's current changes by gm (dVbn - dV). Every unit's
    and every element's simulated change (bench copy under the gradient against the reference) must agree
    within 10 % of the predicted change or of the change one row pitch of the gradient makes (gm G UY),
    whichever is larger; a unit given the dV of a unit one row or column away in the y or x case misses by
    ten times that. The static deck's vbn moves by dVbn within 10 % (or 10 % of G UY)."""
    _, _, data = study
    g = data["gradient_mv_per_100um"] * 1e-3 / 100.0
    gm = {u: f["gm1"] for u, f in data["schematic_op"].items()}
    ref = data["cases"][GR.REF]
    worst = 0.0
    for name, c in data["cases"].items():
        if name == GR.REF:
            continue
        a = math.radians(ANGLE[c["direction"]])
        dv = {u: g * (x * math.cos(a) + y * math.sin(a)) for u, (x, y) in data["positions_um"][c["placement"]].items()}
        assert set(dv) == set(c["dv"]) == set(gm)
        assert all(abs(dv[u] - c["dv"][u]) < 1e-12 for u in dv), name
        bias = [u for u in dv if u.startswith(FP.BIAS + "_")]
        assert len(bias) == 4
        dvbn = sum(gm[u] * dv[u] for u in bias) / sum(gm[u] for u in bias)
        pred = {u: gm[u] * (dvbn - dv[u]) for u in dv}
        sim = {u: c["unit_i"][u] - ref["unit_i"][u] for u in dv}
        floor = {u: gm[u] * g * UY for u in dv}
        for u in dv:
            assert abs(sim[u] - pred[u]) <= 0.1 * max(abs(pred[u]), floor[u]), (name, u, sim[u], pred[u])
            worst = max(worst, abs(sim[u] - pred[u]) / max(abs(pred[u]), floor[u]))
        for e in ELEMENTS + [FP.BIAS]:
            us = [u for u in dv if u.rpartition("_")[0] == e]
            pe, se, fe = (sum(m[u] for u in us) for m in (pred, sim, floor))
            assert abs(se - pe) <= 0.1 * max(abs(pe), fe), (name, e, se, pe)
        svbn = c["extras"]["vbn"] - ref["extras"]["vbn"]
        assert abs(svbn - dvbn) <= 0.1 * max(abs(dvbn), g * UY), (name, svbn, dvbn)
    print(f"largest |simulated - predicted| unit change: {worst:.2%} of its bound's base")


def test_transfer_sees_the_element_changes(study):
    """The element current changes read from the transfer ((c1 - c0) / 2, (c2 - c0) / 2, (c(4k) - c(4k-4)) / 2)
    are the ones the devices carry at code 0, within 1 % of the case's largest change (row-by-row; 4.1 ppm
    of 5768 measured) or 0.1 ppm (common centroid, whose changes are a few ppm; 0.0012 ppm measured)."""
    _, _, data = study
    for name, c in data["cases"].items():
        if name == GR.REF:
            continue
        big = max(abs(c["element_ppm"][e]) for e in c["transfer_element_ppm"])
        tol = 0.01 * big if c["placement"] == "row_by_row" else 0.1
        for e, v in c["transfer_element_ppm"].items():
            assert abs(v - c["element_ppm"][e]) <= tol, (name, e, v, c["element_ppm"][e])


# ----------------------------------------------------------------------------------------------------
# The bench copy
# ----------------------------------------------------------------------------------------------------

def test_bench_copy_moves_both_gates_of_each_unit():
    """Each unit's two gate leads go through their own sources from the unit's own lines (vbn, iref), each
    of its dV; nothing else of the schematic changes."""
    text = B.VIEW.read_text()
    units = GR.schematic_units(text)
    dv = {u: (k + 1) * 1e-6 for k, u in enumerate(sorted(units))}
    copy = logical_lines(GR.bench_copy(text, dv))
    orig = logical_lines(text)
    src = {}
    for ln in copy:
        f = ln.split()
        if f and f[0].startswith("vgm"):
            assert f[3] == "dc" and len(f) == 5, ln
            src[f[0]] = (f[1], f[2], float(f[4]))
    assert len(src) == 2 * len(units) == 142
    for u in units:
        line = next(ln for ln in copy if ln.split() and ln.split()[0] == f"x{u}")
        assert line.split() == [f"x{u}", f"cm_{u.rpartition('_')[0]}" if not u.startswith("bias") else "vbn",
                                f"vbn_{u}", f"vcas_{u}", "vss", "inscram_usrc"], line
        assert src[f"vgm1_{u}"] == ("vbn", f"vbn_{u}", pytest.approx(dv[u], rel=1e-11))
        assert src[f"vgm2_{u}"] == ("iref", f"vcas_{u}", pytest.approx(dv[u], rel=1e-11))
    rest = [ln for ln in copy if not (ln.split() and (ln.split()[0].startswith("vgm") or ln.split()[0][1:] in units))]
    assert [ln for ln in rest if not ln.startswith("* gradient study")] == \
        [ln for ln in orig if not (ln.split() and ln.split()[0][1:] in units)]


def test_a_unit_without_a_gradient_value_fails():
    text = B.VIEW.read_text()
    dv = {u: 0.0 for u in GR.schematic_units(text)}
    del dv["u8_3"]
    with pytest.raises(GR.GradientError, match="u8_3"):
        GR.bench_copy(text, dv)


# ----------------------------------------------------------------------------------------------------
# Missing or damaged inputs
# ----------------------------------------------------------------------------------------------------

@pytest.fixture
def mag(study, tmp_path):
    out, _, _ = study
    dst = tmp_path / "lay" / GR.MAG_NAME
    dst.parent.mkdir()
    shutil.copy(out / "layout" / GR.MAG_NAME, dst)
    GR.layout_grid(dst)
    return dst


def _edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= 1, old
    path.write_text(text.replace(old, new, count))


def test_missing_mag_fails(tmp_path):
    with pytest.raises(GR.GradientError, match="missing"):
        GR.layout_grid(tmp_path / GR.MAG_NAME)


def test_missing_layout_folder_fails_the_run(tmp_path):
    (tmp_path / "empty").mkdir()
    r = run_cli("run", "--out", tmp_path / "out", "--layout", tmp_path / "empty", timeout=300)
    assert r.returncode == 1 and "layout file missing" in r.stderr, r.stdout + r.stderr
    assert not (tmp_path / "out" / "gradient.json").exists()


def test_garbled_transform_fails(mag):
    text = mag.read_text()
    m = re.search(r"^use inscram_usrc\s+u8_3\ntimestamp \d+\ntransform (.*)$", text, re.M)
    _edit(mag, f"transform {m.group(1)}", f"transform {m.group(1).replace(' ', ' x', 1)}")
    with pytest.raises(GR.GradientError, match="unreadable line"):
        GR.layout_grid(mag)


def test_missing_box_fails(mag):
    text = mag.read_text()
    m = re.search(r"^use inscram_usrc\s+u8_3\n(?:.*\n){2}(box .*)\n", text, re.M)
    _edit(mag, m.group(0), m.group(0).replace(m.group(1) + "\n", ""))
    with pytest.raises(GR.GradientError, match="no box"):
        GR.layout_grid(mag)


def test_garbled_header_fails(mag):
    _edit(mag, "magscale 1 2", "magscale one 2")
    with pytest.raises(GR.GradientError, match="magscale"):
        GR.layout_grid(mag)


def test_unit_without_a_record_fails(mag):
    text = mag.read_text()
    m = re.search(r"^use inscram_usrc\s+u8_3\n(?:.*\n){3}", text, re.M)
    _edit(mag, m.group(0), "")
    with pytest.raises(GR.GradientError, match="no use record of u8_3"):
        GR.layout_grid(mag)


def test_unit_off_the_grid_fails(mag):
    text = mag.read_text()
    m = re.search(r"^(use inscram_usrc\s+u8_3\ntimestamp \d+\ntransform 1 0 )(\d+)", text, re.M)
    _edit(mag, m.group(0), m.group(1) + str(int(m.group(2)) + 2))
    with pytest.raises(GR.GradientError, match="off the"):
        GR.layout_grid(mag)


def test_unit_the_floor_plan_does_not_hold_fails(mag):
    text = mag.read_text()
    m = re.search(r"^use inscram_usrc\s+u8_3\n(?:.*\n){3}", text, re.M)
    _edit(mag, m.group(0), m.group(0) + m.group(0).replace("u8_3", "u8_5"))
    with pytest.raises(GR.GradientError, match="u8_5"):
        GR.layout_grid(mag)


def test_schematic_unit_without_a_position_fails(mag):
    """A unit of the schematic that no position holds (an extra unit), and a position no unit of the
    schematic holds (a unit removed), each fail."""
    lay = GR.layout_grid(mag)
    text = B.VIEW.read_text()
    extra = text.replace("xu8_4\n", "xu8_5\n+ cm_u8 vbn iref vss\n+ inscram_usrc\n\nxu8_4\n", 1)
    assert extra != text
    for p in GR.PLACEMENTS:
        pos = GR.positions(lay, p)
        with pytest.raises(GR.GradientError, match=r"without a position: \['u8_5'\]"):
            GR.check_cover(GR.schematic_units(extra), pos, p)
        units = GR.schematic_units(text)
        del units["u8_4"]
        with pytest.raises(GR.GradientError, match=r"without a unit in the schematic: \['u8_4'\]"):
            GR.check_cover(units, pos, p)


def test_placement_that_leaves_a_unit_out_fails(mag, monkeypatch):
    place = FP.row_by_row()
    (last,) = [p for p in FP.units_of(place, "u8")][-1:]
    place[last] = FP.DUMMY
    monkeypatch.setitem(GR.PLACEMENTS, "row_by_row", lambda: place)
    pos = GR.positions(GR.layout_grid(mag), "row_by_row")
    with pytest.raises(GR.GradientError, match=r"without a position: \['u8_4'\]"):
        GR.check_cover(GR.schematic_units(B.VIEW.read_text()), pos, "row_by_row")


@pytest.fixture
def units_run(study, tmp_path):
    out, _, _ = study
    dst = tmp_path / "units"
    shutil.copytree(out / "runs" / GR.REF / "units", dst)
    units = list(GR.schematic_units(B.VIEW.read_text()))
    GR.collect_units(dst, units)
    return dst, units


def test_missing_unit_measurements_fail(units_run):
    d, units = units_run
    (d / "meas.txt").unlink()
    with pytest.raises(NgspiceOutputError, match="missing file"):
        GR.collect_units(d, units)


def test_garbled_unit_measurement_fails(units_run):
    d, units = units_run
    _edit(d / "meas.txt", "gm1_u8_3 = ", "gm1_u8_3 = x")
    with pytest.raises(NgspiceOutputError):
        GR.collect_units(d, units)


def test_unit_measurement_left_out_fails(units_run):
    d, units = units_run
    p = d / "meas.txt"
    p.write_text("".join(ln for ln in p.read_text().splitlines(keepends=True) if not ln.startswith("i_u8_3 ")))
    with pytest.raises(NgspiceOutputError, match="missing measurements: i_u8_3"):
        GR.collect_units(d, units)


def test_warning_in_unit_log_fails(units_run):
    d, units = units_run
    with open(d / "ngspice.log", "a") as fh:
        fh.write("Warning: Dynamic gmin stepping failed\n")
    with pytest.raises(NgspiceOutputError):
        GR.collect_units(d, units)


def test_unit_not_a_source_fails(units_run):
    d, units = units_run
    text = (d / "meas.txt").read_text()
    v = re.search(r"^i_u8_3 = (\S+)$", text, re.M).group(1)
    (d / "meas.txt").write_text(text.replace(f"i_u8_3 = {v}", f"i_u8_3 = {float(v) * 1e-3:.12e}"))
    with pytest.raises(NgspiceOutputError, match="u8_3"):
        GR.collect_units(d, units)
