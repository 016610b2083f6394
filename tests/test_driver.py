"""The switch driver (cells/driver): its generator and view, its sizing and table, its bench's reading of
waveforms and its verdict, the bench at the five MOS corners with an independent reading of its worst
figures, and the planted fault fault.key_device_missized.

ngspice runs here: the bench at the five corners on the schematic view, read from the driver's sign-off
(conftest.driver_signoff_run: its schematic benches are cells.driver.bench's run_corner at each corner, once
for the session, shared with tests/test_driver_signoff.py), one independent tt deck, the table's tt row
measured again, and the planted fault's tt run. The rest runs on constructed waveforms and tables.
"""
import copy
import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from cells.driver import bench as B
from cells.driver import design as D
from cells.driver import sizing as S
from flow.ngspice_run import kit_lib, run_measured
from flow.spec import ROOT, load_spec
from conftest import apply_planted_patch, driver_signoff_run, shared_run

SPEC = load_spec()
HPY = ROOT / "build" / "venv-hdl21" / "bin" / "python"
GEN = ROOT / "cells" / "driver" / "gen.py"
CASES = ROOT / "tests" / "cases" / "driver"


# ------------------------------------------------------------------------------------------ generator and view
def _gen(tmp_path):
    if not HPY.exists():
        pytest.fail(f"the Hdl21 venv is missing ({HPY}); `make venv` builds it")
    out = tmp_path / "drv.spice"
    subprocess.run([str(HPY), str(GEN), "--out", str(out)], check=True, timeout=300)
    return out.read_text()


def _devices(text):
    body = text.split(f".SUBCKT {D.NAME}\n", 1)[1].split(".ENDS", 1)[0]
    return {m.group(1): (m.group(2).split(), m.group(3), float(m.group(4)), float(m.group(5)))
            for m in re.finditer(r"^x(m\w+)\n\+ (.*?)\n\+ (\S+)\n\+ w='([\d.]+)' l='([\d.]+)'", body, re.M)}


def test_generator_output_is_the_committed_view(tmp_path):
    assert _gen(tmp_path) == B.VIEW.read_text()


def test_view_ports_devices_and_output_sizes():
    text = B.VIEW.read_text()
    head = text.split(f".SUBCKT {D.NAME}\n", 1)[1].split("\n", 1)[0]
    assert head.lstrip("+ ").split() == D.PORTS
    devs = _devices(text)
    assert len(devs) == 126
    body = text.split(f".SUBCKT {D.NAME}\n", 1)[1].split(".ENDS", 1)[0]
    # nothing but kit MOS devices inside: no ideal source, resistor or capacitor
    assert all(ln.startswith(("x", "+", "*")) or not ln.strip() for ln in body.splitlines()[1:])
    size = S.size()
    for g in D.QUAD:
        pull = [d for d in devs.values() if d[0][0] == g]
        assert sorted((m, w, l) for _, m, w, l in pull) == sorted(
            [("sky130_fd_pr__nfet_01v8", size.wn_quad, 0.15), ("sky130_fd_pr__pfet_01v8_lvt", size.wp_quad, 0.35)])
        p = next(d for d in pull if "pfet" in d[1])
        assert p[0][2] == "vdda" and p[0][3] == "vdda"          # source and body on vdda: the 1.2 V swing
    for g in D.SWAP:
        pull = [d for d in devs.values() if d[0][0] == g]
        assert sorted((m, w) for _, m, w, _ in pull) == sorted(
            [("sky130_fd_pr__nfet_01v8", size.wn_swap), ("sky130_fd_pr__pfet_01v8", size.wp_swap)])
        assert next(d for d in pull if "pfet" in d[1])[0][2] == "vddd"
    # every other p-device sits on vddd
    for name, (conn, model, w, l) in devs.items():
        if "pfet" in model and conn[0] not in D.QUAD:
            assert conn[3] == "vddd", name


# ------------------------------------------------------------------------------------------ sizing
def _table(**change):
    tab = S.read_table()
    out = copy.deepcopy(tab)
    for (c, q), v in change.items():
        out[c][q] = v
    return out


def test_sizes_follow_the_slowest_corner_in_either_position():
    base = S.size()
    for corner in ("tt", "fs"):
        slow = S.read_table()
        worst = min(slow[c]["ip_lvt_1v2"] for c in S.CORNERS)
        slow[corner]["ip_lvt_1v2"] = worst / 2
        s = S.size(slow)
        assert s.wp_quad > 1.8 * base.wp_quad
        assert s.wn_quad == base.wn_quad or s.wn_quad > base.wn_quad      # its drain load grew
    fast = S.read_table()
    for c in S.CORNERS:
        if fast[c]["ip_lvt_1v2"] == min(fast[k]["ip_lvt_1v2"] for k in S.CORNERS):
            fast[c]["ip_lvt_1v2"] *= 100                             # the slowest corner no longer slowest
    assert S.size(fast).wp_quad < base.wp_quad


def test_sizes_follow_the_largest_load_in_either_position():
    base = S.size()
    for corner in ("ss", "ff"):
        tab = S.read_table()
        tab[corner]["c_sw"] = 10e-15
        s = S.size(tab)
        assert s.wp_quad > base.wp_quad * (10 + 20) / (0.42 + 20) * 0.95


def test_sizing_prints_every_step():
    log = []
    s = S.size(log=log)
    text = "\n".join(log)
    for word in ("edge target", "slowest corner", "largest corner", "quad stage", "swap stage", "NAND"):
        assert word in text
    assert f"wp_quad {s.wp_quad:g}" in text


@pytest.mark.parametrize("damage", ["missing", "header", "garbled", "negative", "twice", "no_corner", "unknown"])
def test_table_reader_fails_on_damage(tmp_path, damage):
    good = S.DRIVE_FILE.read_text().splitlines()
    lines = list(good)
    data = [i for i, ln in enumerate(lines) if ln.startswith("tt,")]
    if damage == "header":
        lines[[i for i, ln in enumerate(lines) if ln.startswith("corner")][0]] = "corner,what,value"
    elif damage == "garbled":
        lines[data[0]] = lines[data[0]].replace("e-05", "e-0x")
    elif damage == "negative":
        lines[data[0]] = re.sub(r",([\d.e+-]+)$", r",-\1", lines[data[0]])
    elif damage == "twice":
        lines.append(lines[data[0]])
    elif damage == "no_corner":
        lines = [ln for ln in lines if not ln.startswith("sf,")]
    elif damage == "unknown":
        lines.append("tt,c_other,1e-15")
    p = tmp_path / "drive.csv"
    if damage != "missing":
        p.write_text("\n".join(lines) + "\n")
    with pytest.raises((ValueError, FileNotFoundError)):
        S.read_table(p)


def test_table_row_of_tt_measured_again(tmp_path):
    """The committed table's tt row against a fresh run of the same deck (ngspice is deterministic)."""
    got = run_measured(S.char_deck("tt", str(kit_lib())), tmp_path / "tt", bench="driver_drive",
                       names=S.QUANTITIES, timeout=S.TIMEOUT)
    tab = S.read_table()
    for q in S.QUANTITIES:
        assert got[q] == pytest.approx(tab["tt"][q], rel=1e-5), q


# ------------------------------------------------------------------------------------------ the bench's reading
DT = 5e-12
D_CURRENT = 400e-12


def _synthetic(rise=300e-12, fall=300e-12, d_rise=400e-12, d_fall=500e-12, tau=0.5e-9, amp=0.3e-6,
               slow_half=None, slow_factor=1.0, early_fall_half=None):
    """Waveforms the bench would read: each quad gate a linear ramp (full swing in `rise` or `fall`) that
    starts d_rise or d_fall after its clock edge; each output current settles exponentially (time constant
    tau, start amp away from its final value) after every clock edge."""
    n_half = 2 * len(B.CLOCKS)
    t = np.arange(0, (len(B.CLOCKS) + 0.5) * B.T + DT / 2, DT)
    gates = B.expected_gates()
    w = {"scale": t}
    edge_t = [(h + 1) * B.T / 2 for h in range(n_half)]
    for g in D.QUAD:
        v = np.zeros_like(t)
        for h in range(n_half):
            te = edge_t[h]
            r = rise * (slow_factor if h == slow_half else 1.0)
            f = fall
            df = d_fall - (200e-12 if h == early_fall_half else 0.0)
            if gates[h] == g and (h == 0 or gates[h - 1] != g):
                v = np.where(t >= te + d_rise, np.minimum(1.0, (t - te - d_rise) / r) * D.VDDA, v)
            if h >= 1 and gates[h - 1] == g and gates[h] != g:
                v = np.where(t >= te + df, np.maximum(0.0, 1.0 - (t - te - df) / f) * D.VDDA, v)
        w[f"v({g})"] = v
    lev = B.data_levels()
    for g in D.SWAP:
        v = np.zeros_like(t)
        for n in range(len(B.CLOCKS)):
            hi = lev["dsw"][n] == (1 if g == "swp" else 0)
            te = edge_t[2 * n] if n else 0.0
            seg = (t >= te)
            v = np.where(seg, (np.minimum(1.0, (t - te) / rise) if n else 1.0) * D.VDDD if hi else
                         (np.maximum(0.0, 1.0 - (t - te) / rise) if n else 0.0) * D.VDDD, v) \
                if (n == 0 or lev["dsw"][n] != lev["dsw"][n - 1]) else v
        w[f"v({g})"] = v
    w["v(clk)"] = np.zeros_like(t)
    for name, sign in (("i(vsp)", 1), ("i(vsn)", -1)):
        cur = np.full_like(t, 1e-6 * sign)
        for h in range(n_half):
            t0 = edge_t[h] + D_CURRENT                  # the output moves a driver's delay after the edge
            m = (t >= t0) & (t < t0 + B.T / 2)
            cur[m] = 1e-6 * sign + amp * np.exp(-(t[m] - t0) / tau)
        w[name] = cur
    w["i(vdrva)"] = np.full_like(t, -3e-6)
    w["i(vdrvd)"] = np.full_like(t, -12e-6)
    w["v(xcell.cm)"] = np.full_like(t, 0.5)
    return w


def test_measure_reads_constructed_waveforms_exactly():
    w = _synthetic()
    r = B.measure(w)
    f = r["figures"]
    assert f["drv.edge"] == pytest.approx(0.8 * 300, abs=1.0)      # 10-90 % of a 300 ps ramp
    # the rising ramp 1.2 (t - 400p) / 300p meets the falling 1.2 (1 - (t - 500p) / 300p) at 600 ps, 0.8 V
    r_, f_, dr, df = 300e-12, 300e-12, 400e-12, 500e-12
    tx = (1 + dr / r_ + df / f_) / (1 / r_ + 1 / f_)
    assert tx == pytest.approx(600e-12)
    assert f["drv.crossing"] == pytest.approx(100 * (tx - dr) / r_, abs=0.2)
    assert f["drv.crossing"] == pytest.approx(66.67, abs=0.2)
    want = D_CURRENT + 0.5e-9 * math.log(0.3e-6 / (0.01 * 1.2e-6))
    assert f["drv.cell_settle"] == pytest.approx(want * 1e9, abs=0.01)
    assert r["detail"]["idd_vdda_ua"] == pytest.approx(3.0) and r["detail"]["idd_vddd_ua"] == pytest.approx(12.0)


@pytest.mark.parametrize("half", [6, 30])
def test_measure_reports_the_slowest_edge_wherever_it_is(half):
    w = _synthetic(slow_half=half, slow_factor=2.0)
    f = B.measure(w)
    assert f["figures"]["drv.edge"] == pytest.approx(0.8 * 600, abs=1.0)
    assert f"half {half}" in f["detail"]["edge_where"]


@pytest.mark.parametrize("half", [7, 29])
def test_measure_reports_the_lowest_crossing_wherever_it_is(half):
    """One handover whose fall starts 200 ps early (break before make: they cross at a third of the swing)
    among handovers that cross at two thirds: the lowest is that one, before or after the others."""
    base = B.measure(_synthetic())["figures"]["drv.crossing"]
    r = B.measure(_synthetic(early_fall_half=half))
    assert r["figures"]["drv.crossing"] == pytest.approx(100 / 3, abs=0.2)
    assert r["figures"]["drv.crossing"] < 50 < base
    assert r["detail"]["crossing_where"].endswith(f"half {half}")


def test_measure_fails_when_a_gate_does_not_switch():
    w = _synthetic()
    w["v(gb2)"] = np.zeros_like(w["scale"])
    with pytest.raises(B.DriverBenchError):
        B.measure(w)


def test_bad_clock_state_is_refused():
    with pytest.raises(B.DriverBenchError):
        B.data_levels([(0, "3")])
    with pytest.raises(B.DriverBenchError):
        B.data_levels([(2, "1")])


# ------------------------------------------------------------------------------------------ the verdict
def _results(**override):
    good = {"drv.edge": 150.0, "drv.crossing": 80.0, "drv.cell_settle": 3.0}
    out = {c: {"figures": dict(good)} for c in SPEC["blocks"]["driver"]["corners"]}
    for key, v in override.items():
        c, fid = key.split("__")
        out[c]["figures"][fid.replace("_", ".", 1)] = v
    return out


def test_all_inside_passes():
    ok, lines = B.judge(_results(), SPEC)
    assert ok, lines


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs"])
@pytest.mark.parametrize("fid,value", [("drv_edge", 200.001), ("drv_crossing", 49.999),
                                       ("drv_cell_settle", 5.0001), ("drv_edge", -0.001), ("drv_cell_settle", -0.001)])
def test_one_corner_just_past_a_limit_fails_alone(corner, fid, value):
    ok, lines = B.judge(_results(**{f"{corner}__{fid}": value}), SPEC)
    assert not ok
    bad = [ln for ln in lines if "FAIL" in ln]
    assert len(bad) == 1 and f"outside at {corner}" in bad[0], lines


@pytest.mark.parametrize("fid,value", [("drv_edge", 200.0), ("drv_crossing", 50.0), ("drv_cell_settle", 5.0)])
def test_just_at_the_limit_passes(fid, value):
    ok, lines = B.judge(_results(**{f"ss__{fid}": value}), SPEC)
    assert ok, lines


def test_worst_is_reported_in_both_orders():
    for a, b in (("tt", "ff"), ("ff", "tt")):
        r = _results(**{f"{a}__drv_edge": 190.0, f"{b}__drv_edge": 110.0, f"{a}__drv_crossing": 55.0,
                        f"{b}__drv_crossing": 95.0})
        ok, lines = B.judge(r, SPEC)
        edge = next(ln for ln in lines if ln.startswith("drv.edge"))
        cross = next(ln for ln in lines if ln.startswith("drv.crossing"))
        assert "  190  " in edge and ok
        assert "   55  " in cross


def test_missing_garbled_and_extra_corners_fail():
    r = _results()
    del r["sf"]
    assert not B.judge(r, SPEC)[0]
    r = _results(**{"fs__drv_edge": float("nan")})
    assert not B.judge(r, SPEC)[0]
    r = _results()
    del r["tt"]["figures"]["drv.crossing"]
    assert not B.judge(r, SPEC)[0]
    r = _results()
    r["nokit_corner"] = r["tt"]
    assert not B.judge(r, SPEC)[0]


def test_limits_are_the_specifications():
    blk = SPEC["blocks"]["driver"]
    assert blk["corners"] == SPEC["corners"]["mos_all"] and blk["temp_c"] == SPEC["corners"]["temp_c_nominal"]
    assert blk["figures"]["drv.cell_settle"]["max"] == SPEC["blocks"]["unitcell"]["figures"]["cell.settle"]["max"]
    assert blk["figures"]["drv.edge"]["max"] == D.T_EDGE_TARGET * 1e12
    assert D.PERIOD * 1e9 == SPEC["timing"]["clock_period_ns"]
    assert (D.VDDA, D.VDDD) == (SPEC["supplies"]["vdda_v"], SPEC["supplies"]["vddd_v"])


# ------------------------------------------------------------------------------------------ the bench, run
@pytest.fixture(scope="module")
def five(tmp_path_factory):
    """The schematic view's bench at the five corners: the driver sign-off's schematic runs (each corner's
    run_corner output in bench/schematic/<corner>/run); (folder of the corners' runs, {corner: result})."""
    import json
    run, _ = driver_signoff_run(tmp_path_factory)
    d = run / "bench" / "schematic"
    res = {}
    for c in SPEC["blocks"]["driver"]["corners"]:
        f = d / c / "run" / "figures.json"
        assert f.is_file(), f"the sign-off's schematic bench at {c} wrote no {f}"
        res[c] = json.loads(f.read_text())
    return d, res


def test_bench_at_five_corners_passes(five):
    d, res = five
    ok, lines = B.judge(res, SPEC)
    print("\n".join(lines))
    assert ok, lines
    for c in SPEC["blocks"]["driver"]["corners"]:
        det = res[c]["detail"]
        assert res[c]["corner"] == c
        assert det["edges"] == 84 and det["handovers"] == 40
        for k, (lo, hi) in det["delay_ps_min_max"].items():
            assert hi - lo < 10.0, (c, k, lo, hi)          # the edges do not follow the data


def test_worst_tt_figures_against_an_independent_reading(five, tmp_path):
    """The tt figures read again by ngspice's own measurements in a deck of its own (half the maximum step):
    the worst edge's 10-90 % time (trig/targ at the edge the bench names), the lowest handover's crossing
    (`when` the two gates are equal) and the worst settling at that half (the last sample outside the band,
    the unit cell bench's reading)."""
    d, five_res = five
    res = five_res["tt"]
    det = res["detail"]
    g, h = det["edge_where"].split(" half ")
    h = int(h)
    up, down = re.match(r"(\w+) up / (\w+) down, half (\d+)", det["crossing_where"]).groups()[:2]
    hc = int(det["crossing_where"].rsplit(" ", 1)[1])
    sname, hs = det["settle_where"].split(" half ")
    hs = int(hs)
    te, tc, ts = (h + 1) * B.T / 2, (hc + 1) * B.T / 2, (hs + 1) * B.T / 2
    hi_v = D.VDDD if g in D.SWAP else D.VDDA
    if g in D.SWAP:
        rising = (B.CLOCKS[h // 2][0] == 1) == (g == "swp")
    else:
        rising = B.expected_gates()[h] == g
    run = tmp_path / "indep"
    run.mkdir()
    shutil.copyfile(B.VIEW, run / "drv.spice")
    shutil.copyfile(B.CELL_VIEW, run / "cell.spice")
    text = B.deck("tt", str(kit_lib())).replace(f"tran {B.TMAX:.6e}", f"tran {B.TMAX / 2:.6e}")
    text = text.replace(f" 0 {B.TMAX:.6e}\n", f" 0 {B.TMAX / 2:.6e}\n")
    ctl = []
    for kind in ("rise", "fall"):
        v10, v90 = 0.1 * hi_v, 0.9 * hi_v
        a, b = (v10, v90) if kind == "rise" else (v90, v10)
        ctl.append(f"meas tran e_{kind} trig v({g}) val={a:g} {kind}=1 td={te:.6e} targ v({g}) val={b:g} "
                   f"{kind}=1 td={te:.6e}")
    ctl.append(f"meas tran tx when v({up})=v({down}) td={tc:.6e}")
    ctl.append(f"meas tran vx find v({up}) when v({up})=v({down}) td={tc:.6e}")
    tend = ts + B.T / 2
    ctl += [f"meas tran fin find {sname} at={tend:.6e}", f"let te = {ts:.6e}", f"let tend = {tend:.6e}",
            "let win = (time ge te) and (time le tend)",
            f"let viol = win * (abs({sname} - fin) gt {0.01 * 1.2e-6:.6e})", "let lastv = vecmax(time * viol)",
            "let nextv = vecmin(time + (time le lastv))", "let st = nextv - te",
            'echo "BEGIN inscram-bench driver_indep" > meas.txt',
            "print e_rise e_fall vx st >> meas.txt", 'echo "END inscram-bench driver_indep" >> meas.txt']
    text = text.replace('echo "INSCRAM-DRIVER DONE"', "\n".join(ctl) + '\necho "INSCRAM-DRIVER DONE"')
    text = text.replace("wrdata wave.txt", "* wrdata wave.txt")
    got = run_measured(text, run, bench="driver_indep", names=["e_rise", "e_fall", "vx", "st"], timeout=3600,
                       deck_name="indep.cir")
    edge = got["e_rise"] if rising else got["e_fall"]
    assert edge * 1e12 == pytest.approx(res["figures"]["drv.edge"], rel=0.03)
    assert 100 * got["vx"] / D.VDDA == pytest.approx(res["figures"]["drv.crossing"], abs=1.0)
    assert got["st"] * 1e9 == pytest.approx(res["figures"]["drv.cell_settle"], abs=0.03)


# ------------------------------------------------------------------------------------------ planted fault
def test_fault_key_device_missized_fails_the_edge(tmp_path):
    """fault.key_device_missized: the quad stages' pull-up (the width the sizing gives for the rising edge)
    at the kit's minimum width in a copy of the driver's view (tests/cases/driver/quad_pullup_missized.patch):
    drv.edge, a figure of the specification's block, must fail at tt."""
    copy_root = tmp_path / "copy"
    (copy_root / "cells" / "driver").mkdir(parents=True)
    shutil.copyfile(B.VIEW, copy_root / "cells" / "driver" / "inscram_drv.spice")
    apply_planted_patch(copy_root, CASES / "quad_pullup_missized.patch")
    res = B.run_corner(copy_root / "cells" / "driver" / "inscram_drv.spice", "tt", tmp_path / "run")
    one = copy.deepcopy(SPEC)
    one["blocks"]["driver"]["corners"] = ["tt"]
    ok, lines = B.judge({"tt": res}, one)
    print("\n".join(lines))
    assert not ok
    assert "drv.edge" in [ln.split()[0] for ln in lines if "FAIL" in ln]
    assert res["figures"]["drv.edge"] > 200.0
