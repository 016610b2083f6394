"""The current source's sizes come from code (cells/unitcell/sizing.py): the matching need from the
virtual dice, A_VT from the kit, the headroom and the gm/ID table from ngspice; the generator and the
layout draw what it gives. docs/unitcell.md, "Sizing the current source"."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cells.unitcell import sizing
from cells.unitcell.char import gmid as char
from flow.spec import ROOT, load_spec
from inscram.model import linearity

HPY = ROOT / "build" / "venv-hdl21" / "bin" / "python"
GEN = ROOT / "cells" / "unitcell" / "gen.py"
LAYOUT = ROOT / "cells" / "unitcell" / "layout.py"


@pytest.fixture(scope="module")
def size():
    return sizing.source_size()


@pytest.fixture()
def env(tmp_path):
    e = dict(os.environ)
    e["HOME"] = str(tmp_path)
    return e


# ------------------------------------------------------------------------------ inputs and spec
def test_inputs_are_the_specifications():
    spec = load_spec()
    assert sizing.I_UNIT == pytest.approx(spec["definitions"]["lsb_half_ua"] * 1e-6, rel=1e-12)
    assert sizing.VDDA == spec["supplies"]["vdda_v"]
    assert char.VDDD == spec["supplies"]["vddd_v"]
    assert sizing.N_SAMPLES == spec["mc_samples_ci"]
    # the cell stays saturated at every MOS corner (the settling and supply rows are judged at all five)
    assert list(sizing.CORNERS) == spec["corners"]["mos_all"]
    for row in ("row.settling", "row.supply_current"):
        assert spec["corners"][row]["mos"] == spec["corners"]["mos_all"]
    for row in ("row.dnl", "row.inl"):
        lim = spec["binding"][row]["limit"]
        assert lim["max_abs_lsb"] == sizing.LIMIT_LSB and lim["samples"] == sizing.N_SAMPLES
        assert set(lim["corners"]) <= set(sizing.CORNERS)
    assert sizing.N_FULL_SCALE_UNITS * sizing.I_UNIT == pytest.approx(
        spec["definitions"]["array_current_ua"] * 1e-6, rel=1e-12)


def test_load_is_the_arrays():
    """The floor comes from the array's load (cells.array.design): its nominal resistance, and at tt the
    table's high-corner factor is the kit's hh rise that the array's length was sized for, which puts
    the full-scale floor at the array's LOAD_FLOOR_V."""
    from cells.array import design
    r_nominal = design.LOAD_OHM_AT_ZERO + design.LOAD_OHM_PER_UM * design.load_length()
    assert sizing.R_LOAD == pytest.approx(r_nominal, rel=1e-12)
    assert char.RES_WIDTH == "1p41" and design.LOAD_W == 1.41
    tt = [r for r in sizing.headroom().rows if r[0] == "tt"][0]
    assert tt[1] == pytest.approx(1 + design.LOAD_HIGH_CORNER, abs=1e-3)
    assert tt[2] == pytest.approx(design.LOAD_FLOOR_V, abs=2e-3)
    assert sizing.floor_voltage(1 + design.LOAD_HIGH_CORNER) >= design.LOAD_FLOOR_V


# ---------------------------------------------------------------------------------- matching need
def test_yield_is_monotone_in_sigma():
    sig = np.linspace(0.02, 0.05, 61)
    y = np.array([sizing.yield_40(s) for s in sig])
    assert np.all(np.diff(y) <= 0)
    assert y[0] > 0.999 and y[-1] < 0.3
    assert all(0.0 <= v <= 1.0 for v in y)


def test_yield_reproduces_its_own_numbers():
    """The figures docs/unitcell.md states, and the need as an order statistic: the yield target holds
    at the need and fails at the next die's critical sigma."""
    assert sizing.yield_40(0.030) == pytest.approx(0.9919, abs=5e-5)
    assert sizing.yield_40(0.035) == pytest.approx(0.9145, abs=5e-5)
    assert sizing.sigma_unit_need(0.99) == pytest.approx(0.030320, abs=2e-6)
    need = sizing.sigma_unit_need()
    assert sizing.YIELD_TARGET == 0.999
    assert need == pytest.approx(0.027389, abs=2e-6)
    assert sizing.yield_40(need) >= sizing.YIELD_TARGET
    s = sizing.critical_sigmas()
    nxt = s[np.searchsorted(s, need, side="right")]
    assert sizing.yield_40(nxt * (1 + 1e-12)) < sizing.YIELD_TARGET
    # the measured starting points of the design: 0.994 at 3.0 %, 0.91 at 3.5 %, 0.66 at 4 %
    assert sizing.yield_40(0.030) == pytest.approx(0.994, abs=0.005)
    assert sizing.yield_40(0.035) == pytest.approx(0.91, abs=0.01)
    assert sizing.yield_40(0.040) == pytest.approx(0.66, abs=0.03)


def test_yield_is_deterministic_and_counts_dice():
    a = sizing.die_sigmas(3000)
    b = sizing.die_sigmas(3000)
    assert np.array_equal(a, b)
    assert not np.array_equal(a, sizing.die_sigmas(3000, seed=sizing.DICE_SEED + 1))
    # the chunking does not change the draw (to rounding: the transfer is a matrix product)
    assert np.allclose(sizing.die_sigmas(25_000)[:3000], a, rtol=1e-12, atol=0)


def test_critical_sigma_is_linearitys_pass_boundary():
    """Each die's closed-form critical sigma, checked with inscram.model.linearity's own DNL and INL:
    just below it the die passes both rows, just above it fails one."""
    n = 2000
    s = sizing.die_sigmas(n)
    picks = list(np.argsort(s)[:12]) + list(range(0, n, 250))
    for i in picks:
        for f, passes in ((1 - 1e-6, True), (1 + 1e-6, False)):
            cur = sizing.die_currents(s[i] * f, n)[i]
            t = linearity.dem_off_transfer(cur)
            worst = max(abs(linearity.worst_dnl(t)[0]), abs(linearity.worst_inl(t)[0]))
            assert (worst <= sizing.LIMIT_LSB) == passes, (i, s[i], f, worst)


def test_element_error_is_the_sum_of_its_unit_draws():
    z = sizing._draw(np.random.default_rng(5), 4)
    u = np.random.default_rng(5).standard_normal((4, 67))
    assert np.allclose(z[:, 0], u[:, 0])
    assert np.allclose(z[:, 1], u[:, 1:3].sum(axis=1))
    assert np.allclose(z[:, 2], u[:, 3:7].sum(axis=1))
    assert np.allclose(z[:, 17], u[:, 63:67].sum(axis=1))


def test_yield_target_keeps_the_aim_with_the_formulas_error():
    """The sizing's target 0.999 over the project's aim 0.99: at the need, a sigma 4.6 % higher (the top
    of the 95 % interval of the first-order formula's measured under-prediction, 4000 seeds, recorded
    in docs/unitcell.md) still yields 0.99 or more; the need at 0.99 itself would not."""
    need = sizing.sigma_unit_need()
    assert sizing.yield_40(need * 1.046) >= 0.99
    assert sizing.yield_40(sizing.sigma_unit_need(0.99) * 1.046) < 0.99


@pytest.mark.parametrize("bad", [0.0, 1.0, 1.5, -0.1])
def test_yield_target_outside_0_1_fails(bad):
    with pytest.raises(ValueError):
        sizing.sigma_unit_need(bad)


# ------------------------------------------------------------------------------------------ A_VT
def _independent_avt():
    """The kit's parameter read here by a plain search (mV um)."""
    glob = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    m = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt\s*=\s*([0-9.eE+-]+)", glob.read_text())
    return float(m.group(1)) * 1e3


def test_avt_is_read_from_the_kit():
    km = sizing.kit_avt()
    assert km.avt_mv_um == pytest.approx(_independent_avt(), rel=1e-12)
    assert 1.0 < km.avt_mv_um < 20.0
    assert km.param == "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"
    assert km.agauss_sigma == 1.0 and km.mismatch_factor == 1.0


def test_avt_with_no_kit_fails_loudly(tmp_path):
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.kit_avt("nokit")
    with pytest.raises(sizing.SizingError):
        sizing.kit_avt(str(tmp_path / "nokit"))


def test_generator_with_no_kit_fails(tmp_path, env):
    if not HPY.exists():
        pytest.fail(f"the Hdl21 venv is missing ({HPY}); `make venv` builds it")
    env["PDK_ROOT"] = "nokit"
    p = subprocess.run([str(HPY), str(GEN), "--out", str(tmp_path / "n.spice")], env=env,
                       capture_output=True, text=True, timeout=300)
    assert p.returncode != 0 and "nokit" in p.stderr
    assert not (tmp_path / "n.spice").exists()


def _kit_copy(tmp_path):
    src = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    dst = tmp_path / "kit" / "sky130A/libs.tech/combined"
    (dst / "continuous").mkdir(parents=True)
    for f in ("continuous/models_fet.spice", "continuous/models_global.spice", "sky130.lib.spice"):
        shutil.copy(src / f, dst / f)
    return tmp_path / "kit", dst


@pytest.mark.parametrize("garble", ["no_term", "no_value", "no_scale", "no_tt_mm", "missing_file"])
def test_avt_from_a_garbled_kit_fails(tmp_path, garble):
    root, d = _kit_copy(tmp_path)
    assert sizing.kit_avt(str(root)).avt_mv_um == pytest.approx(_independent_avt())   # the copy reads
    sizing.kit_avt.cache_clear()
    if garble == "no_term":
        f = d / "continuous/models_fet.spice"
        f.write_text(f.read_text().replace("AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n", "AGAUSS(0,1.0,1)}\n"))
    elif garble == "no_value":
        f = d / "continuous/models_global.spice"
        f.write_text(re.sub(r"\+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = \S+", "+ other = 1", f.read_text()))
    elif garble == "no_scale":
        f = d / "continuous/models_global.spice"
        f.write_text(f.read_text().replace(".option scale=1.0u", "* no scale"))
    elif garble == "no_tt_mm":
        f = d / "sky130.lib.spice"
        f.write_text(f.read_text().replace(".lib tt_mm", ".lib tt_xx"))
    else:
        (d / "continuous/models_global.spice").unlink()
    with pytest.raises(sizing.SizingError):
        sizing.kit_avt(str(root))
    sizing.kit_avt.cache_clear()


# ------------------------------------------------------------------------------------------- size
def test_size_is_on_the_grid(size):
    for v in (size.w, size.l):
        assert abs(v / sizing.GRID - round(v / sizing.GRID)) < 1e-9
    assert size.l >= size.l_continuous and size.w >= size.w_continuous - 1e-12


def test_size_meets_its_sigma_need_and_headroom(size):
    chk = sizing.check_size(size.w, size.l, size.sigma_need, size.vstar_max, size.avt_mv_um)
    assert chk.matching_ok and chk.headroom_ok
    assert set(chk.gmid) == set(sizing.CORNERS) and len(sizing.CORNERS) == 5
    rows = {r[0]: r for r in sizing.headroom().rows}
    for c in sizing.CORNERS:
        assert chk.sigma[c] <= size.sigma_need
        assert chk.vstar[c] <= size.vstar_max[c]
        # both devices keep their margin: V*_src + V*_cas + 2 margins fit below V(cm)
        assert chk.vstar[c] + rows[c][4] + 2 * sizing.HEADROOM_MARGIN <= rows[c][3]
        assert chk.gmid[c] >= size.gmid_min[c]
        # the formula, by hand: (gm/ID) * A_VT / sqrt(W L)
        assert chk.sigma[c] == pytest.approx(chk.gmid[c] * size.avt_mv_um * 1e-3 / math.sqrt(size.w * size.l))


def test_one_grid_step_shorter_misses_the_sigma_need(size):
    """One grid step less area (L one step shorter at the same W) misses the sigma need, at ff (where the
    same Vth draw moves the current most: the highest gm/ID)."""
    g = sizing.GRID
    chk = sizing.check_size(size.w, round(size.l - g, 3), size.sigma_need, size.vstar_max, size.avt_mv_um)
    assert not chk.matching_ok and chk.headroom_ok
    assert max(chk.sigma, key=chk.sigma.get) == "ff"
    assert max(size.check.sigma, key=size.check.sigma.get) == "ff"
    w_short = sizing.ceil_grid(max(sizing.width_for(size.gmid_min[c], size.l - g, c) for c in sizing.CORNERS))
    chk2 = sizing.check_size(w_short, round(size.l - g, 3), size.sigma_need, size.vstar_max, size.avt_mv_um)
    assert not (chk2.matching_ok and chk2.headroom_ok)


@pytest.mark.parametrize("step", ["narrower", "longer"])
def test_one_grid_step_misses_the_headroom_at_fs(size, step):
    """One grid step narrower (or longer) at the same current: stronger inversion, a lower gm/ID and a
    larger V*, past the budget at fs, the corner where the switch holds cm lowest."""
    w, l = size.w, size.l
    w, l = (round(w - sizing.GRID, 3), l) if step == "narrower" else (w, round(l + sizing.GRID, 3))
    chk = sizing.check_size(w, l, size.sigma_need, size.vstar_max, size.avt_mv_um)
    assert not chk.headroom_ok and chk.matching_ok
    assert [c for c in sizing.CORNERS if chk.vstar[c] > size.vstar_max[c]] == ["fs"]


def test_a_tighter_need_fails_the_size(size):
    chk = sizing.check_size(size.w, size.l, size.sigma * (1 - 1e-3), size.vstar_max, size.avt_mv_um)
    assert not chk.matching_ok
    vm = dict(size.vstar_max)
    vm["fs"] = size.check.vstar["fs"] * (1 - 1e-3)
    assert not sizing.check_size(size.w, size.l, size.sigma_need, vm, size.avt_mv_um).headroom_ok


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt"), ("ss", "ff", "tt")])
def test_worst_corner_is_the_largest_sigma_in_any_order(order):
    vals = dict(zip(order, (0.01, 0.02, 0.03)))
    chk = sizing.Check(w=1, l=1, gmid={}, vstar={c: 0.1 for c in order}, sigma=vals, sigma_need=0.025,
                       vstar_max={c: 0.2 for c in order})
    assert chk.sigma_worst == 0.03 and not chk.matching_ok
    chk = sizing.Check(w=1, l=1, gmid={}, vstar=dict(zip(order, (0.1, 0.3, 0.1))), sigma=vals,
                       sigma_need=0.05, vstar_max={c: 0.2 for c in order})
    assert chk.matching_ok and not chk.headroom_ok


def test_budget_is_the_headroom_table_worst_corner():
    hr = sizing.headroom()
    assert sizing.HEADROOM_MARGIN == 0.05
    assert [r[0] for r in hr.rows] == list(sizing.CORNERS)
    for corner, factor, v_floor, v_cm, vstar_cas in hr.rows:
        assert v_floor == pytest.approx(sizing.floor_voltage(factor), abs=1e-6)
        assert hr.vstar_max[corner] == pytest.approx(v_cm - vstar_cas - 2 * sizing.HEADROOM_MARGIN)
        assert v_cm < v_floor
    assert min(hr.vstar_max, key=hr.vstar_max.get) == "fs"


def test_tables_hold_the_five_corners():
    assert {k[0] for k in sizing.gmid_table()} == set(sizing.CORNERS)
    for c in sizing.CORNERS:
        assert sizing.table_grid(c) == sizing.table_grid("tt")
    assert sorted(r[0] for r in sizing.headroom().rows) == sorted(sizing.CORNERS)


# ----------------------------------------------------------------------------- garbled tables
def _garbled(tmp_path, src, how):
    text = Path(src).read_text()
    if how == "header":
        text = text.replace("gm_over_id_per_v", "gm_id").replace("vstar_cas_v", "vstar")
    elif how == "short_row":
        lines = text.splitlines()
        lines[-1] = ",".join(lines[-1].split(",")[:-1])
        text = "\n".join(lines) + "\n"
    elif how in ("corner_missing", "fs_missing"):
        drop = "ss," if how == "corner_missing" else "fs,"
        text = "\n".join(ln for ln in text.splitlines() if not ln.startswith(drop)) + "\n"
    p = tmp_path / Path(src).name
    p.write_text(text)
    return p


@pytest.mark.parametrize("how", ["header", "short_row", "corner_missing", "fs_missing", "missing"])
def test_garbled_gmid_table_fails(tmp_path, how):
    p = tmp_path / "none.csv" if how == "missing" else _garbled(tmp_path, sizing.GMID_TABLE, how)
    with pytest.raises(sizing.SizingError):
        sizing.gmid_table(p)


@pytest.mark.parametrize("how", ["header", "short_row", "corner_missing", "fs_missing", "missing"])
def test_garbled_headroom_table_fails(tmp_path, how):
    p = tmp_path / "none.csv" if how == "missing" else _garbled(tmp_path, sizing.HEADROOM_TABLE, how)
    with pytest.raises(sizing.SizingError):
        sizing.headroom(p)


def test_size_outside_the_table_fails():
    with pytest.raises(sizing.SizingError):
        sizing.gmid_at(1e-6, 12.0, 1.0)
    with pytest.raises(sizing.SizingError):
        sizing.gmid_at(1e-6, 2.0, 0.2)
    with pytest.raises(sizing.SizingError):
        sizing.size_for(0.001, sizing.headroom().vstar_max, 5.456)       # needs more than the table


# ------------------------------------------------------------------- generator and layout follow
def test_generator_defaults_are_sizings_output(tmp_path, size, env):
    if not HPY.exists():
        pytest.fail(f"the Hdl21 venv is missing ({HPY}); `make venv` builds it")
    code = ("import sys; sys.path.insert(0, %r); from cells.unitcell.gen import UnitCellParams as P; "
            "p = P(); print(repr(p.w_src), repr(p.l_src))" % str(ROOT))
    out = subprocess.run([str(HPY), "-c", code], env=env, capture_output=True, text=True, timeout=300,
                         check=True).stdout.split()
    assert (float(out[0]), float(out[1])) == (size.w, size.l)
    for view in ("unitcell.spice", "unitcell_w2.spice", "unitcell_w4.spice"):
        text = (ROOT / "cells" / "unitcell" / view).read_text()
        m = re.search(r"^xm1\n\+ cs vbn vss vss \n\+ sky130_fd_pr__nfet_01v8_lvt\n\+ w='([\d.]+)' l='([\d.]+)'",
                      text, re.M)
        assert m and (float(m.group(1)), float(m.group(2))) == (size.w, size.l), view


def test_layout_draws_sizings_source(tmp_path, size, env):
    subprocess.run(["python3", str(LAYOUT), "--outdir", str(tmp_path)], env=env, check=True, timeout=300,
                   capture_output=True)
    tcl = (tmp_path / "unitcell_layout.tcl").read_text()
    boxes = [tuple(float(v) for v in m.groups()) for m in
             re.finditer(r"box values ([\d.]+)um ([\d.]+)um ([\d.]+)um ([\d.]+)um; paint nfetlvt", tcl)]
    sizes = sorted((round(x1 - x0, 3), round(y1 - y0, 3)) for x0, y0, x1, y1 in boxes)   # (L, W)
    assert sizes.count((size.l, size.w)) == 1                 # M1 of the unit cell, drawn once
    assert sizes.count((0.5, 2.0)) == 1                       # M2
    assert sizes.count((0.15, 0.5)) == 10                     # the switches and swap devices


# --------------------------------------------------------------------- the tables against ngspice
def test_committed_gmid_table_is_ngspices(tmp_path, env):
    """A short re-run of the characterisation at a few points of every corner holds the table."""
    os.environ.setdefault("HOME", str(tmp_path))
    tab = sizing.gmid_table()
    for corner in sizing.CORNERS:
        rows = char.sweep(tmp_path / corner, corner, widths=(0.5, 4.0), lengths=(1.0, 3.0), start=0.50,
                          stop=0.70, step=0.10)
        assert len(rows) == 2 * 2 * 3
        for c, w, l, vgs, j, g, _ in rows:
            cur = tab[(c, w, l)]
            k = int(np.argmin(np.abs(cur.vgs - vgs)))
            assert abs(cur.vgs[k] - vgs) < 1e-9
            assert cur.j[k] == pytest.approx(j, rel=1e-5)
            assert cur.gmid[k] == pytest.approx(g, rel=1e-5)


def test_committed_headroom_table_is_ngspices(tmp_path):
    os.environ.setdefault("HOME", str(tmp_path))
    rows = char.headroom_rows(tmp_path)
    committed = sizing.headroom().rows
    assert [r[0] for r in rows] == [r[0] for r in committed]
    for got, want in zip(rows, committed):
        for a, b in zip(got[1:], want[1:]):
            assert a == pytest.approx(b, abs=2e-6)


def test_measured_sigma_agrees_with_the_prediction(tmp_path, size):
    """A 200-seed tt_mm Monte Carlo of one sized source at 1.2 uA: the measured sigma lies within 15 %
    of the prediction (its 95 % interval is about +-10 %), which a factor of 2 anywhere would break."""
    os.environ.setdefault("HOME", str(tmp_path))
    vgs, g, _ = char.operating_point(tmp_path / "op", size.w, size.l, "tt")
    assert g == pytest.approx(size.check.gmid["tt"], rel=0.01)
    ids = char.monte_carlo(tmp_path / "mc", size.w, size.l, vgs, list(range(1, 201)))
    assert np.mean(ids) == pytest.approx(sizing.I_UNIT, rel=0.01)
    measured = np.std(ids, ddof=1) / np.mean(ids)
    assert measured == pytest.approx(size.check.sigma["tt"], rel=0.15)
