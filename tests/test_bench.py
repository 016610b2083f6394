"""Tests of the unit cell's test benches (cells.unitcell.bench, on flow.ngspice_run) and of the ngspice
output parser (flow.parse_ngspice).

Each figure of the benches is compared with an independent computation:
- cell.ion_error: a separate operating-point deck written here, which reads the on current as the
  voltage across a 1 kohm sense resistor in series with each held output;
- cell.steer_leak: a separate transient deck written here, which steps through the 12 states with
  7.9 kohm loads and reads each current from the load's voltage drop (vdda's from a 1 kohm sense
  resistor), and a DUT copy with a planted leak of known size;
- cell.settle: recomputed with numpy from the raw waveform that the bench's ngspice run writes with
  wrdata, from the load voltages rather than the sense-source currents, with linear interpolation.
Failures that must fail the step: ngspice missing on PATH, an ngspice error, a garbled measurement
file, a hang (guard expiry), a wrong destination, wrong ports, and each malformed parser case.
"""
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cells.unitcell import bench
from conftest import shared_run
from flow.parse_ngspice import (NgspiceOutputError, check_log, parse_measurements, parse_run,
                                read_wrdata)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench"
SCHEMATIC = ROOT / "cells" / "unitcell" / "unitcell.spice"
MAGIC_CASE = CASES / "magic_style_tile.spice"
IREF = 1.2e-6
TIMEOUT = 600


# ----------------------------------------------------------------------------------------------------
# Parser on hand-written cases
# ----------------------------------------------------------------------------------------------------

ION2 = ["ion_vo06", "ioth_vo06"]


def test_parser_reads_good_case():
    v = parse_measurements(CASES / "meas_good.txt", "ion", ION2)
    assert v == {"ion_vo06": 1.199865485683e-06, "ioth_vo06": 3.607369611358e-12}


@pytest.mark.parametrize("case", [
    "meas_no_end.txt", "meas_no_begin.txt", "meas_garbled.txt", "meas_bad_number.txt", "meas_nan.txt",
    "meas_inf.txt", "meas_missing.txt", "meas_duplicate.txt", "meas_extra.txt", "meas_blank_line.txt",
    "meas_other_bench.txt", "meas_after_end.txt", "meas_wrong_end.txt", "meas_empty.txt",
    "meas_does_not_exist.txt"])
def test_parser_rejects_bad_case(case):
    with pytest.raises(NgspiceOutputError):
        parse_measurements(CASES / case, "ion", ION2)


def test_parser_good_log_passes():
    check_log(CASES / "log_good.txt")
    assert parse_run(CASES / "meas_good.txt", CASES / "log_good.txt", "ion", ION2)["ion_vo06"] > 0


@pytest.mark.parametrize("case", ["log_error.txt", "log_timestep.txt", "log_singular.txt",
                                  "log_meas_failed.txt", "log_aborted.txt", "log_does_not_exist.txt"])
def test_parser_rejects_bad_log(case):
    with pytest.raises(NgspiceOutputError):
        check_log(CASES / case)
    with pytest.raises(NgspiceOutputError):
        parse_run(CASES / "meas_good.txt", CASES / case, "ion", ION2)


def test_wrdata_reader():
    w = read_wrdata(CASES / "wave_good.txt", ["v(outp)", "v(outn)"])
    assert list(w["scale"]) == [0.0, 1e-11, 2e-11]
    assert w["v(outn)"][2] == 1.1999
    for case in ("wave_garbled.txt", "wave_short_row.txt", "wave_missing.txt"):
        with pytest.raises(NgspiceOutputError):
            read_wrdata(CASES / case, ["v(outp)", "v(outn)"])
    with pytest.raises(NgspiceOutputError):
        read_wrdata(CASES / "wave_good.txt", ["v(outn)", "v(outp)"])


# ----------------------------------------------------------------------------------------------------
# Figure reductions on unequal inputs, both orders
# ----------------------------------------------------------------------------------------------------

def test_ion_figure_takes_larger_magnitude_with_sign():
    def fig(a, b):
        return bench.ion_figure({"ion_vo06": IREF * (1 + a / 100), "ion_vo12": IREF * (1 + b / 100),
                                 "ioth_vo06": 0, "ioth_vo12": 0, "vbn_vo06": 0.5, "vbn_vo12": 0.5})[0]
    assert fig(-2.0, 1.0) == pytest.approx(-2.0)
    assert fig(1.0, -2.0) == pytest.approx(-2.0)
    assert fig(2.0, -1.0) == pytest.approx(2.0)
    assert fig(-1.0, 2.0) == pytest.approx(2.0)


def _steer_values(leak_map=None, dest_scale=None):
    """Ideal steering currents; leak_map {(state key, vo, port): amps} adds leaks."""
    vals = {}
    for vo in bench.STEER_LEVELS:
        for (p, t, sw) in bench.steer_states():
            for port in ("outp", "outn", "vdda"):
                vals[f"st_{p}{t}_sw{sw}_vo{vo}_{port}"] = 0.0
            dest = bench.destination(t, sw)
            vals[f"st_{p}{t}_sw{sw}_vo{vo}_{dest}"] = IREF * (dest_scale or {}).get((f"{p}{t}_sw{sw}", vo), 1.0)
    for (key, vo, port), amps in (leak_map or {}).items():
        vals[f"st_{key}_vo{vo}_{port}"] += amps
    return vals


def test_steer_figure_takes_max_in_both_orders():
    lim = (-3.0, 3.0)
    a = _steer_values({("a1_sw0", 6, "outn"): 0.002 * IREF, ("b2_sw1", 12, "outn"): 0.007 * IREF})
    b = _steer_values({("a1_sw0", 6, "outn"): 0.007 * IREF, ("b2_sw1", 12, "outn"): 0.002 * IREF})
    assert bench.steer_figure(a, lim)[0] == pytest.approx(0.7)
    assert bench.steer_figure(b, lim)[0] == pytest.approx(0.7)
    # offline: both outputs count
    c = _steer_values({("bo_sw1", 12, "outp"): 0.004 * IREF, ("bo_sw1", 12, "outn"): -0.009 * IREF})
    assert bench.steer_figure(c, lim)[0] == pytest.approx(0.9)
    # a leak on the destination itself is no leak
    d = _steer_values({("a1_sw0", 12, "outp"): 0.02 * IREF})
    assert bench.steer_figure(d, lim)[0] == pytest.approx(0.0)


def test_steer_destination_outside_ion_limit_counts_100():
    lim = (-3.0, 3.0)
    for scale in (0.96, 1.04):
        v = _steer_values(dest_scale={("b2_sw0", 6): scale})
        fig, det = bench.steer_figure(v, lim)
        assert fig == pytest.approx(100.0)
        assert det["states"]["b2_sw0"]["destination_ok"] is False
        assert sum(r["destination_ok"] for r in det["states"].values()) == 11
    v = _steer_values(dest_scale={("b2_sw0", 6): 0.975})
    assert bench.steer_figure(v, lim)[1]["all_destinations_ok"] is True


def test_settle_figure_takes_max_in_both_orders():
    def vals(sp, sn):
        v = {f"f{s}_{k}": 0.0 for k in range(len(bench.SEQUENCE)) for s in "pn"}
        for k in range(1, len(bench.SEQUENCE)):
            v[f"sp_{k}"], v[f"sn_{k}"] = 1e-9, 1e-9
        v.update(sp)
        v.update(sn)
        return v
    assert bench.settle_figure(vals({"sp_3": 4e-9}, {"sn_7": 2e-9}))[0] == pytest.approx(4.0)
    assert bench.settle_figure(vals({"sp_3": 2e-9}, {"sn_7": 4e-9}))[0] == pytest.approx(4.0)


# ----------------------------------------------------------------------------------------------------
# DUT netlist checks and units
# ----------------------------------------------------------------------------------------------------

def _mos_params(path):
    out = []
    for line in path.read_text().splitlines():
        if " sky130_fd_pr__nfet_01v8_lvt " in line:
            p = dict(re.findall(r"(\w+)=(\S+)", line))
            out.append({k: float(p[k]) for k in ("w", "l", "ad", "as", "pd", "ps")})
    return out


def _to_si(line):
    def conv(m):
        k, v = m.group(1), float(m.group(2))
        return f"{k}={v * (1e-12 if k in ('ad', 'as') else 1e-6):g}"
    return re.sub(r"\b(ad|as|pd|ps|w|l)=([0-9.]+)", conv, line)


def _to_magic_scale_on(line):
    # Magic's `ext2spice scale on` for this kit: .option scale=5m, W and L in lambda (0.005 um),
    # AS/AD and PS/PD in SPICE units divided by scale^2 and scale.
    def conv(m):
        k, v = m.group(1), float(m.group(2))
        if k in ("w", "l"):
            return f"{k}={v / 0.005:g}"
        if k in ("ad", "as"):
            return f"{k}={v * 1e-12 / 0.005 ** 2:g}"
        return f"{k}={v * 1e-6 / 0.005:g}"
    return re.sub(r"\b(ad|as|pd|ps|w|l)=([0-9.]+)", conv, line)


def test_dut_units_read_alike(tmp_path):
    ref_info = bench.prepare_dut(MAGIC_CASE, tmp_path / "ref.spice")
    assert ref_info["rewritten"] is False
    ref = _mos_params(tmp_path / "ref.spice")
    assert len(ref) == 108
    text = MAGIC_CASE.read_text().splitlines()
    variants = {
        "si": [_to_si(x) if "sky130_fd_pr" in x else x for x in text],
        "scale_on": [".option scale=5m"] + [_to_magic_scale_on(x) if "sky130_fd_pr" in x else x for x in text],
        "scale_1u": [".option scale=1e-6"] + text,
    }
    for name, lines in variants.items():
        src = tmp_path / f"{name}.spice"
        src.write_text("\n".join(lines) + "\n")
        info = bench.prepare_dut(src, tmp_path / f"{name}.out.spice")
        assert info["rewritten"] is True, name
        got = _mos_params(tmp_path / f"{name}.out.spice")
        assert len(got) == len(ref)
        for a, b in zip(got, ref):
            for k in a:
                assert a[k] == pytest.approx(b[k], rel=1e-9), (name, k)
        assert "scale" not in (tmp_path / f"{name}.out.spice").read_text().lower().replace(
            "(dut .option scale removed by flow.ngspice_run)", "")


@pytest.mark.parametrize("bad", ["scale_implausible", "mixed", "expression_w", "ports_swapped",
                                 "no_tile", "no_mos"])
def test_dut_check_rejects(tmp_path, bad):
    text = MAGIC_CASE.read_text()
    if bad == "scale_implausible":
        text = ".option scale=1e-3\n" + text
    elif bad == "mixed":
        text = text.replace("w=2 l=4", "w=2e-06 l=4e-06", 1)
    elif bad == "expression_w":
        text = text.replace("w=2 l=4", "w={wsrc} l=4", 1)
    elif bad == "ports_swapped":
        text = text.replace(".subckt unitcell_tile outp outn", ".subckt unitcell_tile outn outp")
    elif bad == "no_tile":
        text = text.replace(".subckt unitcell_tile", ".subckt unitcell_other")
    elif bad == "no_mos":
        text = re.sub(r"(?m)^X\d+ .*\n", "", text)
    src = tmp_path / "dut.spice"
    src.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.prepare_dut(src, tmp_path / "out.spice")


def test_dut_hdl21_form_has_tile_ports(tmp_path):
    info = bench.prepare_dut(SCHEMATIC, tmp_path / "dut.spice")
    # hierarchical: the 12 devices of subckt unitcell, instantiated nine times by the tile
    assert info["mos_devices"] == 12 and info["rewritten"] is False


# ----------------------------------------------------------------------------------------------------
# Bench runs (tt, schematic) and their independent checks
# ----------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    """The three benches at tt on the schematic, run once for the test session (conftest.shared_run)."""
    def make(out):
        return bench.run_corners(SCHEMATIC, "schematic", ["tt"], out, bench.BENCHES, jobs=2,
                                 timeout=TIMEOUT)["tt"]
    out, res = shared_run(tmp_path_factory, "bench_tt_schematic", make)
    data = json.loads((out / "figures.json").read_text())
    assert data == json.loads(json.dumps(res))
    assert data["detail"]["errors"] == {}, data["detail"]["errors"]
    return out, data


def _run_deck(tmp, name, text):
    """Runs a deck written by a test; returns the measurement values with the one parser."""
    d = tmp / name
    d.mkdir()
    shutil.copy(bench.kit_lib().parent / "spinit", d / ".spiceinit")
    with open(d / ".spiceinit", "a") as fh:
        fh.write("\nset num_threads=1\n")
    (d / "deck.cir").write_text(text)
    env = dict(os.environ, HOME=str(d), OMP_NUM_THREADS="1")
    with open(d / "ngspice.log", "w") as fh:
        subprocess.run([bench.ngspice_path(), "-b", "deck.cir"], cwd=d, env=env, stdout=fh,
                       stderr=subprocess.STDOUT, timeout=TIMEOUT, check=True)
    check_log(d / "ngspice.log")
    return d


# the replica source is of M1's size, as in the benches (cells.unitcell.sizing through bench.replica_source)
BIAS = """Iref 0 vbn 1.2u
XR1 rcs vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={W_SRC} l={L_SRC} nf=1 m=1 mult=1 ad={AD_SRC} as={AD_SRC} pd={PD_SRC} ps={PD_SRC} nrd={NRD_SRC} nrs={NRD_SRC}
XR2 vbn vcas rcs 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Vcas vcas 0 {vcas}
"""


def test_ion_against_sense_resistor(tt_run, tmp_path):
    _, data = tt_run
    deck = f"""* independent on-current check
.lib {bench.kit_lib()} tt
.include {SCHEMATIC}
.temp 27
.option reltol=1e-6 vntol=1e-10 abstol=1e-16
{BIAS.format(vcas=bench.VCAS, **bench.replica_source())}
Vdda vdda 0 1.2
Vsrcp srcp 0 0.6
Rsensep srcp outp 1k
Vsrcn srcn 0 0.6
Rsensen srcn outn 1k
Vg1 ga1 0 1.2
Vg2 gb1 0 0
Vg3 ga2 0 0
Vg4 gb2 0 0
Vg5 gao 0 0
Vg6 gbo 0 0
Vs1 swp 0 0
Vs2 nswp 0 1.8
XT outp outn vdda 0 vbn vcas ga1 gb1 ga2 gb2 gao gbo swp nswp unitcell_tile
.control
set numdgt=12
echo "BEGIN inscram-bench check" > m.txt
op
let dp_lo = v(srcp) - v(outp)
print dp_lo >> m.txt
alter vsrcp dc=1.2
alter vsrcn dc=1.2
op
let dp_hi = v(srcp) - v(outp)
print dp_hi >> m.txt
echo "END inscram-bench check" >> m.txt
quit
.endc
.end
"""
    d = _run_deck(tmp_path, "ion", deck)
    v = parse_measurements(d / "m.txt", "check", ["dp_lo", "dp_hi"])
    err = [(v["dp_lo"] / 1e3 / IREF - 1) * 100, (v["dp_hi"] / 1e3 / IREF - 1) * 100]
    det = data["detail"]["ion"]
    assert det["ion_error_pct_out_0v6"] == pytest.approx(err[0], abs=0.01)
    assert det["ion_error_pct_out_1v2"] == pytest.approx(err[1], abs=0.01)
    expect = max(err, key=abs)
    assert data["figures"]["cell.ion_error"] == pytest.approx(expect, abs=0.01)
    # the current flows into outp (positive) and is about the bench reference
    assert 0.9 * IREF < det["ion_a_out_0v6"] < 1.1 * IREF


# The test's own reading of the cell plan: (phase, target, swap) -> gate voltages and destination.
def _gates(phase, target, swap):
    g = {"ga1": 0.0, "gb1": 0.0, "ga2": 0.0, "gb2": 0.0, "gao": 0.0, "gbo": 0.0}
    name = {"1": "g%s1", "2": "g%s2", "o": "g%so"}[target] % phase
    g[name] = 1.2
    g["swp"], g["nswp"] = (1.8, 0.0) if swap else (0.0, 1.8)
    return g


def _dest(target, swap):
    return {("1", 0): "outp", ("1", 1): "outn", ("2", 0): "outn", ("2", 1): "outp"}.get((target, swap), "vdda")


def test_steer_against_transient_load_drop(tt_run, tmp_path):
    _, data = tt_run
    states = [(p, t, sw) for sw in (1, 0) for t in ("o", "2", "1") for p in ("b", "a")]
    dwell = 20e-9
    gates = ["ga1", "gb1", "ga2", "gb2", "gao", "gbo", "swp", "nswp"]
    src = []
    for g in gates:
        pts = []
        for i, s in enumerate(states):
            v = _gates(*s)[g]
            pts += [f"{i * dwell + (0.2e-9 if i else 0):.4e} {v}", f"{(i + 1) * dwell:.4e} {v}"]
        src.append(f"V{g} {g} 0 PWL({' '.join(pts)})")
    deck = f"""* independent steering check
.lib {bench.kit_lib()} tt
.include {SCHEMATIC}
.temp 27
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
{BIAS.format(vcas=bench.VCAS, **bench.replica_source())}
Vsup sup 0 1.2
Rdd sup vdda 1k
Rlp sup outp 7.9k
Rln sup outn 7.9k
{chr(10).join(src)}
XT outp outn vdda 0 vbn vcas ga1 gb1 ga2 gb2 gao gbo swp nswp unitcell_tile
.control
tran 0.1n {len(states) * dwell:.4e} 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata w.txt v(outp) v(outn) v(vdda)
quit
.endc
.end
"""
    d = _run_deck(tmp_path, "steer", deck)
    w = read_wrdata(d / "w.txt", ["v(outp)", "v(outn)", "v(vdda)"])
    t = w["scale"]
    for i, (p, t_, sw) in enumerate(states):
        at = (i + 1) * dwell - 0.1e-9
        cur = {"outp": (1.2 - np.interp(at, t, w["v(outp)"])) / 7.9e3,
               "outn": (1.2 - np.interp(at, t, w["v(outn)"])) / 7.9e3,
               "vdda": (1.2 - np.interp(at, t, w["v(vdda)"])) / 1e3}
        dest = _dest(t_, sw)
        assert max(cur, key=cur.get) == dest
        rec = data["detail"]["steer"]["states"][f"{p}{t_}_sw{sw}"]
        assert rec["destination"] == dest
        assert rec["destination_ok"] is True
        bench_cur = rec["levels"]["out_1.2v"]["currents_a"]
        assert bench_cur[dest] == pytest.approx(cur[dest], abs=2e-3 * IREF)
        for port in ("outp", "outn"):
            if port != dest:
                assert bench_cur[port] == pytest.approx(cur[port], abs=2e-3 * IREF)


def _plant_leak(tmp_path, ohms):
    """Deliberate test bug: a copy of the schematic tile with a resistor from outn to vss inside the
    tile, so outn carries V(outn)/R in every state."""
    text = SCHEMATIC.read_text()
    idx = text.lower().rfind(".ends")
    assert idx > text.lower().find(".subckt unitcell_tile") > 0
    text = text[:idx] + f"Rplanted outn vss {ohms:g}\n" + text[idx:]
    p = tmp_path / "planted_leak.spice"
    p.write_text(text)
    return p


def _plant_swapped_outputs(tmp_path):
    """Deliberate test bug: a copy of the schematic tile whose live cell has outp and outn exchanged
    inside the tile, so every node state steers to the wrong output."""
    text = SCHEMATIC.read_text()
    new, n = re.subn(r"(xlive\s*\n\+\s*)outp outn ", r"\1outn outp ", text)
    assert n == 1
    p = tmp_path / "planted_swap.spice"
    p.write_text(new)
    return p


def test_steer_planted_leak_is_measured_as_max(tt_run, tmp_path):
    _, data = tt_run
    base = data["figures"]["cell.steer_leak"]
    dut = _plant_leak(tmp_path, 100e6)
    fig, det = bench.run_bench("steer", dut, "tt", tmp_path / "run", TIMEOUT)
    # 1.2 V / 100 Mohm = 12 nA = 1.0 % at the 1.2 V level; 0.5 % at 0.6 V
    assert fig == pytest.approx(1.0 + base, abs=0.005)
    rec = det["states"]["a1_sw0"]["levels"]
    assert rec["out_0.6v"]["leak_pct"]["outn"] == pytest.approx(0.5, abs=0.005)
    assert rec["out_1.2v"]["leak_pct"]["outn"] == pytest.approx(1.0, abs=0.005)
    assert det["all_destinations_ok"] is True


def test_steer_wrong_destination_fails(tmp_path):
    dut = _plant_swapped_outputs(tmp_path)
    fig, det = bench.run_bench("steer", dut, "tt", tmp_path / "run", TIMEOUT)
    assert fig >= 100.0
    for key, rec in det["states"].items():
        assert rec["destination_ok"] is (rec["target"] == "o"), key


def _settle_numpy(wave, seq):
    """Per edge k and output: time from the edge start to the crossing into the band after the last
    excursion, found by linear interpolation on the load voltage's current."""
    t = wave["scale"]
    cur = {"p": (1.2 - wave["v(outp)"]) / 7.9e3, "n": (1.2 - wave["v(outn)"]) / 7.9e3}
    out = {}
    for k in range(1, len(seq)):
        te, tend = k * 10e-9, (k + 1) * 10e-9
        sel = (t >= te) & (t <= tend)
        tw = t[sel]
        for s, i in cur.items():
            iw = i[sel]
            final = np.interp(tend, t, i)
            dev = np.abs(iw - final) - 0.01 * IREF
            bad = np.nonzero(dev > 0)[0]
            if len(bad) == 0:
                out[(k, s)] = 0.0
                continue
            j = bad[-1]
            if j + 1 >= len(tw):
                out[(k, s)] = tend - te
                continue
            frac = dev[j] / (dev[j] - dev[j + 1])
            out[(k, s)] = tw[j] + frac * (tw[j + 1] - tw[j]) - te
    return out


def test_settle_against_numpy(tt_run):
    out, data = tt_run
    wave = read_wrdata(out / "settle" / "wave.txt", ["v(outp)", "v(outn)", "i(vsp)", "i(vsn)"])
    seq = bench.SEQUENCE
    ref = _settle_numpy(wave, seq)
    edges = {e["edge"]: e for e in data["detail"]["settle"]["edges"]}
    assert sorted(edges) == list(range(1, len(seq)))
    for (k, s), val in ref.items():
        got = edges[k][f"settle_out{s}_ns"] * 1e-9
        # the bench reports the first sample after the last excursion: at most one 10 ps step later
        assert -2e-12 <= got - val <= 15e-12, (k, s, got, val)
    assert data["figures"]["cell.settle"] == pytest.approx(max(ref.values()) * 1e9, abs=0.015)
    assert data["figures"]["cell.settle"] > 0.5
    # each half's final currents sit on the destination of the test's own reading of the sequence
    for k, (sw, target) in enumerate(seq):
        phase = "a" if k % 2 == 0 else "b"
        g = _gates(phase, target, sw)
        assert g[f"g{phase}{target}"] == 1.2
        dest = _dest(target, sw)
        tend = (k + 1) * 10e-9
        ip = (1.2 - np.interp(tend, wave["scale"], wave["v(outp)"])) / 7.9e3
        inn = (1.2 - np.interp(tend, wave["scale"], wave["v(outn)"])) / 7.9e3
        want = {"outp": (IREF, 0), "outn": (0, IREF), "vdda": (0, 0)}[dest]
        assert ip == pytest.approx(want[0], abs=0.01 * IREF), k
        assert inn == pytest.approx(want[1], abs=0.01 * IREF), k
    # every kind of transition is present in both swap states
    kinds = {(seq[k - 1][0], seq[k][0], seq[k - 1][1], seq[k][1]) for k in range(1, len(seq))}
    for sw in (0, 1):
        for a, b in [("1", "2"), ("2", "1"), ("1", "1"), ("2", "2"), ("1", "o"), ("2", "o"),
                     ("o", "1"), ("o", "2")]:
            assert (sw, sw, a, b) in kinds, (sw, a, b)


def test_figures_file_shape(tt_run):
    _, data = tt_run
    assert data["view"] == "schematic" and data["corner"] == "tt"
    assert set(data["figures"]) == {"cell.ion_error", "cell.steer_leak", "cell.settle"}
    for v in data["figures"].values():
        assert isinstance(v, float) and math.isfinite(v)


def test_magic_style_netlist_runs(tt_run, tmp_path):
    _, data = tt_run
    # the case's nine source devices (written at W2/L4) take M1's size as the schematic has it
    # (cells.unitcell.sizing, through bench.replica_source), with the same diffusion figures
    f = bench.replica_source()
    old = "ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4"
    text = MAGIC_CASE.read_text()
    assert text.count(old) == 9
    dut = tmp_path / MAGIC_CASE.name
    dut.write_text(text.replace(old, f"ad={f['AD_SRC']} pd={f['PD_SRC']} as={f['AD_SRC']} ps={f['PD_SRC']} "
                                     f"w={f['W_SRC']} l={f['L_SRC']}"))
    fig, det = bench.run_bench("ion", dut, "tt", tmp_path / "run", TIMEOUT)
    # the same devices without the schematic's nrd/nrs: the on current agrees within 0.2 %
    assert fig == pytest.approx(data["figures"]["cell.ion_error"], abs=0.2)
    assert det["dut"]["mos_devices"] == 108


# ----------------------------------------------------------------------------------------------------
# Failures that must fail
# ----------------------------------------------------------------------------------------------------

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "emptybin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(bench.BenchError, match="ngspice not found"):
        bench.run_bench("ion", SCHEMATIC, "tt", tmp_path / "run", TIMEOUT)
    rc = bench.main(["--dut", str(SCHEMATIC), "--view", "schematic", "--corner", "tt",
                     "--out", str(tmp_path / "cli")])
    assert rc == 1
    data = json.loads((tmp_path / "cli" / "figures.json").read_text())
    assert all(v is None for v in data["figures"].values())
    assert set(data["detail"]["errors"]) == set(bench.BENCHES)


def test_ngspice_error_fails(tmp_path):
    text = SCHEMATIC.read_text().replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_nokit", 1)
    dut = tmp_path / "bad.spice"
    dut.write_text(text)
    with pytest.raises((NgspiceOutputError, bench.BenchError)):
        bench.run_bench("ion", dut, "tt", tmp_path / "run", TIMEOUT)


def test_ngspice_error_with_exit_0_fails(tmp_path, monkeypatch):
    # a control-script error leaves ngspice's exit status at 0 and the measurement file complete
    decks = tmp_path / "decks"
    shutil.copytree(bench.BENCH_DIR, decks)
    ion = (decks / "ion.cir").read_text()
    ion = ion.replace("let vbn_vo12 = v(vbn)", "let vbn_vo12 = v(vbn)\nlet spare = v(nosuchnode)")
    assert "nosuchnode" in ion
    (decks / "ion.cir").write_text(ion)
    monkeypatch.setattr(bench, "BENCH_DIR", decks)
    with pytest.raises(NgspiceOutputError, match="ngspice reported"):
        bench.run_bench("ion", SCHEMATIC, "tt", tmp_path / "run", TIMEOUT)
    assert (tmp_path / "run" / "meas.txt").read_text().rstrip().endswith("END inscram-bench ion")


def test_garbled_measurement_fails(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    shutil.copytree(bench.BENCH_DIR, decks)
    ion = (decks / "ion.cir").read_text()
    ion = ion.replace("print ion_vo12 ioth_vo12 vbn_vo12 >> meas.txt",
                      'print ion_vo12 ioth_vo12 vbn_vo12 >> meas.txt\necho "ion_vo12 is garbled" >> meas.txt')
    assert "garbled" in ion
    (decks / "ion.cir").write_text(ion)
    monkeypatch.setattr(bench, "BENCH_DIR", decks)
    with pytest.raises(NgspiceOutputError, match="unrecognised line"):
        bench.run_bench("ion", SCHEMATIC, "tt", tmp_path / "run", TIMEOUT)


def test_hang_guard_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="hang guard"):
        bench.run_bench("settle", SCHEMATIC, "tt", tmp_path / "run", 1.0)


def test_missing_dut_fails(tmp_path):
    rc = bench.main(["--dut", str(tmp_path / "none.spice"), "--view", "extracted", "--corner", "ss",
                     "--out", str(tmp_path / "cli"), "--benches", "ion"])
    assert rc == 1
    data = json.loads((tmp_path / "cli" / "figures.json").read_text())
    assert data["figures"] == {"cell.ion_error": None}


def test_missing_spec_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cell.ion_error"):
        bench.run_bench("steer", SCHEMATIC, "tt", tmp_path / "run", TIMEOUT, spec_file=tmp_path / "no.yaml")
