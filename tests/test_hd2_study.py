"""The HD2 study (inscram.cosim.study, make hd2): its short form on the transistors, its figures against
independent computations, its reader of results, and a planted element error.

ngspice runs here (each once for the session, conftest.shared_run): the study's command on dice 9 and 1,
all four states, 32 points after 8 lead clocks (the full study is 10 dice and 256 points: docs/cosim.md);
and the same command on a copy of the DAC netlist with tests/cases/cosim/unary_w_plus20_dac.patch applied
(u8's unit sources 20 % wider), die 9, DEM off and DEM on. The rest runs on constructed records.
"""
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from inscram.cosim import study as S
from inscram.model import fit
from inscram.model.dac import Dac
from inscram.model.elements import WEIGHTS
from inscram.model.errors import LSB_A, ErrorModel
from inscram.model.spectra import coherent_bin, metrics, sine_codes
from conftest import apply_planted_patch, shared_run

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "cosim" / "unary_w_plus20_dac.patch"
SHORT = dict(dice=[9, 1], points=32, lead=8)
STATES = list(S.states())


def _study(out: Path, dice, points, lead, states=None, dut=None, jobs=3):
    cmd = [sys.executable, "-m", "inscram.cosim.study", "run", "--dice", *map(str, dice), "--points", str(points),
           "--lead", str(lead), "--jobs", str(jobs), "--out", str(out)]
    if states:
        cmd += ["--states", *states]
    if dut:
        cmd += ["--dut", str(dut)]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=7200)
    (out / "stdout.txt").write_text(p.stdout + p.stderr)
    return {"rc": p.returncode, "stdout": p.stdout, "stderr": p.stderr}


@pytest.fixture(scope="module")
def short(tmp_path_factory):
    folder, r = shared_run(tmp_path_factory, "hd2_short", lambda d: _study(d, **SHORT))
    print(r["stdout"])
    assert r["rc"] == 0, r["stdout"] + r["stderr"]
    data = json.loads((folder / "results.json").read_text())
    fig = json.loads((folder / "figures.json").read_text())
    return folder, r["stdout"], data, fig


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    def make(d):
        copy = d / "copy"
        (copy / "cells" / "dac").mkdir(parents=True)
        shutil.copyfile(ROOT / "cells" / "dac" / "inscram_dac.spice", copy / "cells" / "dac" / "inscram_dac.spice")
        apply_planted_patch(copy, PATCH)
        return _study(d / "hd2", [9], SHORT["points"], SHORT["lead"], states=["dem-off", "dem-on"],
                      dut=copy / "cells" / "dac" / "inscram_dac.spice", jobs=2)
    folder, r = shared_run(tmp_path_factory, "hd2_planted", make)
    print(r["stdout"])
    assert r["rc"] == 0, r["stdout"] + r["stderr"]
    return json.loads((folder / "hd2" / "results.json").read_text()), json.loads((folder / "hd2" / "figures.json").read_text())


# ------------------------------------------------------------------------------------------ short form
def test_short_study_runs_prints_and_passes(short):
    folder, out, data, fig = short
    total = len(SHORT["dice"]) * (1 + len(STATES))
    assert f"hd2 progress: {total}/{total} runs" in out
    assert "stretch.hd2_isi and stretch.sfdr are printed figures; they gate nothing" in out
    assert out.rstrip().endswith("every HD2 and SFDR agrees with its fit")
    assert (folder / "spectra.png").stat().st_size > 10_000 and (folder / "table.txt").is_file()
    assert data["bin"] == coherent_bin(32, 0.091) == 3
    for d in SHORT["dice"]:
        for s in STATES:
            r = data["runs"][f"{d}/{s}"]
            assert r["ok"] and r["path"] == "d_cosim" and not r["failed"]
            assert len(r["avg"]) == 32 and len(r["avg_all"]) == 40


def test_printed_table_holds_the_figures(short):
    _, out, data, fig = short
    for d in SHORT["dice"]:
        for s in STATES:
            f = fig["per"][f"{d}/{s}"]
            line = next(ln for ln in out.splitlines() if ln.startswith(f"{d:<4} {s:<10} "))
            nums = [float(x) for x in line.replace("|", " ").replace("*", " ").split()[2:]]
            want = [f["hd2"], f["hd3"], f["sfdr"], f["sndr"], f["model_hd2"], f["hd2"] - f["model_hd2"],
                    f["static_hd2"], f["dyn_hd2"]]
            assert np.allclose(nums, want, atol=0.051), (line, want)


def test_figures_against_an_independent_fit_of_each_record(short):
    """HD2 from the FFT against a least-squares sine and harmonics (inscram.model.fit), computed here
    again; and the transistors' records against the study's own model beside them (both say the same
    sine, within a few tenths of an LSB on every clock)."""
    _, _, data, fig = short
    for key, f in fig["per"].items():
        rec = np.array(data["runs"][key]["avg"])
        h = fit.fit_harmonics(rec, data["bin"], k_max=3)
        assert abs(h["hd2"] - f["hd2"]) < 0.2 and abs(h["hd3"] - f["hd3"]) < 0.2, key
        # a factor of 2 in the harmonic (6 dB), 10 against 20 log (half the dB) and the wrong bin all miss
        assert abs(h["hd2"] + 6.02 - f["hd2"]) > 1 and abs(h["hd2"] / 2 - f["hd2"]) > 1
        wrong = fit.fit_tones(rec, [data["bin"], 2 * data["bin"] + 1])
        assert abs(20 * math.log10(wrong[2 * data["bin"] + 1] / wrong[data["bin"]]) - f["hd2"]) > 1
        assert 20 < f["sfdr"] < 60 and f["sndr"] > 25


def test_spread_over_dice_is_median_least_greatest_in_either_order(short):
    _, _, data, fig = short
    for s in STATES:
        vals = [fig["per"][f"{d}/{s}"]["hd2"] for d in data["dice"]]
        got = fig["summary"][s]["hd2"]
        assert got["min"] == min(vals) and got["max"] == max(vals)
        assert got["median"] == pytest.approx(float(np.median(vals)))


def test_spread_on_unequal_inputs_in_either_order():
    for vals in ([-60.0, -50.0, -55.0], [-50.0, -55.0, -60.0]):
        assert S.spread(vals) == {"median": -55.0, "min": -60.0, "max": -50.0}
    assert S.spread([-70.0, -40.0]) == S.spread([-40.0, -70.0]) == {"median": -55.0, "min": -70.0, "max": -40.0}


# ------------------------------------------------------------------------------ the results' reader
def _good() -> dict:
    rng = np.random.default_rng(3)
    return {"dice": [1, 2], "states": ["dem-off", "dem-on"], "points": 16,
            "elements": {"1": list(rng.normal(4.8e-6, 1e-8, 18)), "2": list(rng.normal(4.8e-6, 1e-8, 18))},
            "runs": {f"{d}/{s}": {"avg": list(rng.normal(0, 1e-5, 16)), "end": list(rng.normal(0, 1e-5, 16))}
                     for d in (1, 2) for s in ("dem-off", "dem-on")}}


def _damage(kind):
    d = _good()
    if kind == "die_did_not_take":
        d["elements"]["2"] = list(d["elements"]["1"])
    elif kind == "missing_state":
        del d["runs"]["2/dem-on"]
    elif kind == "truncated_recording":
        d["runs"]["1/dem-off"]["avg"] = d["runs"]["1/dem-off"]["avg"][:15]
    elif kind == "garbled_sample":
        d["runs"]["2/dem-off"]["end"][7] = "1.2e-5x"
    elif kind == "nan_sample":
        d["runs"]["1/dem-on"]["avg"][3] = float("nan")
    elif kind == "no_element_currents":
        del d["elements"]["1"]
    elif kind == "no_runs":
        del d["runs"]
    return d


@pytest.mark.parametrize("kind,match", [
    ("die_did_not_take", r"seeds 1 and 2 gave the same figures.*a die that did not take"),
    ("missing_state", "die 2 has no run in state dem-on"),
    ("truncated_recording", "15 samples, 16 expected"),
    ("garbled_sample", "not a number"),
    ("nan_sample", "not finite"),
    ("no_element_currents", "die 1 has no element currents"),
    ("no_runs", "missing or unreadable field"),
])
def test_results_reader_refuses_damage(kind, match):
    S.check_results(_good())
    with pytest.raises(S.StudyError, match=match):
        S.check_results(_damage(kind))


def test_damaged_results_of_the_short_study_fail_the_analysis(short):
    _, _, data, _ = short
    bad = json.loads(json.dumps(data))
    bad["elements"]["1"] = bad["elements"]["9"]
    with pytest.raises(S.StudyError, match="did not take"):
        S.analyse(bad)
    bad = json.loads(json.dumps(data))
    bad["runs"]["9/isi-nd256"]["avg"] = bad["runs"]["9/isi-nd256"]["avg"][:-1]
    with pytest.raises(S.StudyError, match="truncated"):
        S.analyse(bad)


# ---------------------------------------------------------------------------------- the fit's check
def _record(hd2_dbc: float, points=256, bin_=23):
    n = np.arange(points)
    a = 30 * LSB_A
    return a * np.sin(2 * np.pi * bin_ * n / points) + a * 10 ** (hd2_dbc / 20) * np.sin(4 * np.pi * bin_ * n / points + 0.3)


def test_check_fit_catches_factor_two_log_and_bin():
    rec = _record(-60.0)
    m = metrics(rec, 23)
    S.check_fit(rec, 23, m)
    for wrong in ({"hd2": m["hd2"] + 6.02}, {"hd2": m["hd2"] / 2}, {"sfdr": m["sfdr"] - 6.02},
                  {"sfdr": m["sfdr"] * 2}, {"spur_bin": 47}, {"hd2": m["hd2"] + 0.25}):
        with pytest.raises(S.StudyError):
            S.check_fit(rec, 23, {**m, **wrong})


# ------------------------------------------------------------------------------- the time constants
def test_time_constants_come_back_from_model_records():
    """Records made by the error model with known time constants (a different tau for every element and
    direction): the fit gives them back."""
    currents = WEIGHTS * LSB_A / 2 * (1 + 0.01 * np.sin(np.arange(18)))
    tau_r = 0.4 + 0.02 * np.arange(18)
    tau_f = 0.6 - 0.015 * np.arange(18)
    em = ErrorModel.measured(currents, tau_r, tau_f, ts_ns=20)
    em0 = ErrorModel.measured(currents, 0, 0, ts_ns=20)
    codes = sine_codes(256, 23, -1)
    runs = []
    for st in S.states().values():
        tr = Dac(dem=st["dem"], isi_scrambling=st["isi_scrambling"], seed=0xACE1, n_delay=st["n_delay"]).run(codes)
        runs.append((tr, em.output_a(tr) + 3e-9, em0.output_a(tr)))
    r, f, info = S.fit_time_constants(currents, runs, 20.0)
    assert info["per"] == "element" and info["rms_lsb"] < 1e-6 and info["c"] == pytest.approx(3e-9, abs=1e-12)
    assert np.allclose(r[:17], tau_r[:17], rtol=1e-4) and np.allclose(f[:17], tau_f[:17], rtol=1e-4)
    # the rising and falling constants are not swapped, and min and max stay in place
    assert r[:17].argmin() == 0 and r[:17].argmax() == 16 and f[:17].argmin() == 16 and f[:17].argmax() == 0


@pytest.mark.parametrize("a", [0.01, 0.05, 0.2, 0.6])
def test_inverse_settle_fraction(a):
    from inscram.model.errors import settle_fraction
    t = S.inverse_settle_fraction(a, 20.0)
    assert float(settle_fraction(t, 20.0)) == pytest.approx(a, rel=1e-9)
    assert S.inverse_settle_fraction(-0.01, 20.0) == 0.0
    with pytest.raises(S.StudyError):
        S.inverse_settle_fraction(0.9995, 20.0)


# -------------------------------------------------------------------------------- the planted error
def test_planted_unary_error_moves_the_spurs_with_dem_off_and_spreads_with_dem_on(short, planted):
    """u8 about 20 % stronger on die 9. The difference of the two records (planted less clean: the same
    die, codes and LFSR seed) is the planted error alone: u8's extra current, + or - as u8 is steered, so
    it follows u8's selection in the model's trace. With DEM off (the thermometer) u8 is on exactly for the
    codes of the sine's upper half: a square wave in phase with the sine, odd harmonics only (its 3rd is
    its largest spur). With DEM on the tree moves u8 from clock to clock: the error's 3rd harmonic falls
    and its power spreads into the other bins, the even ones included. The full study's figures of the
    same case at 256 points are in docs/cosim.md."""
    _, _, clean, cfig = short
    pdata, pfig = planted
    b, n, lead = clean["bin"], clean["points"], clean["lead"]
    _, _, codes = S.stimulus(n, lead)
    cur = np.array(pdata["elements"]["9"]) / np.array(clean["elements"]["9"]) - 1
    u8 = 2 + 7
    print("element currents planted / clean - 1:", np.round(cur, 4))
    assert 0.15 < cur[u8] < 0.35 and np.abs(np.delete(cur, u8)).max() < 0.002
    fold = lambda k: fit.tone_bin(k, b, n)
    h = {}
    for s in ("dem-off", "dem-on"):
        diff = np.array(pdata["runs"][f"9/{s}"]["avg"]) - np.array(clean["runs"][f"9/{s}"]["avg"])
        tr = S.model_trace(9, S.states()[s], codes)
        pattern = np.where(tr.select[lead:, u8], 1.0, -1.0)
        A = np.vstack([pattern, np.ones(n)]).T
        (delta, off), *_ = np.linalg.lstsq(A, diff, rcond=None)
        rms = np.sqrt(np.mean((diff - A @ [delta, off]) ** 2)) / LSB_A
        assert delta / LSB_A == pytest.approx(cur[u8] * np.array(clean["elements"]["9"])[u8] / LSB_A, rel=0.1)
        assert rms < 0.05, rms
        fund = metrics(np.array(clean["runs"][f"9/{s}"]["avg"]), b)["power"][b]
        x = np.abs(np.fft.rfft(diff - diff.mean()) / n) ** 2 * 2
        db = lambda v: 10 * math.log10(max(v, 1e-30) / fund)
        h[s] = {"h2": db(x[fold(2)]), "h3": db(x[fold(3)]), "spur": int(np.argmax(np.where(np.arange(len(x)) == b, 0, x)))}
        print(f"{s}: clean HD2 {cfig['per'][f'9/{s}']['hd2']:.1f} HD3 {cfig['per'][f'9/{s}']['hd3']:.1f} SFDR "
              f"{cfig['per'][f'9/{s}']['sfdr']:.1f}; planted HD2 {pfig['per'][f'9/{s}']['hd2']:.1f} HD3 "
              f"{pfig['per'][f'9/{s}']['hd3']:.1f} SFDR {pfig['per'][f'9/{s}']['sfdr']:.1f}; the planted error alone: "
              f"u8 {delta * 1e9:.1f} nA, its 2nd and 3rd harmonics {h[s]['h2']:.1f}, {h[s]['h3']:.1f} dBc, its "
              f"largest spur at bin {h[s]['spur']}")
    assert h["dem-off"]["h2"] < -80 and h["dem-off"]["h3"] > -50 and h["dem-off"]["spur"] == fold(3)
    assert h["dem-on"]["h3"] < h["dem-off"]["h3"] - 3 and h["dem-on"]["h2"] > -70


@pytest.mark.parametrize("key", ["hd2", "sfdr"])
@pytest.mark.parametrize("delta,fails", [(S.FIT_TOLERANCE_DB - 0.01, False), (S.FIT_TOLERANCE_DB + 0.01, True),
                                         (-S.FIT_TOLERANCE_DB + 0.01, False), (-S.FIT_TOLERANCE_DB - 0.01, True)],
                         ids=["inside+", "past+", "inside-", "past-"])
def test_check_fit_tolerance_each_side(key, delta, fails):
    rec = _record(-60.0)
    m = metrics(rec, 23)
    f = fit.fit_harmonics(rec, 23, k_max=3)
    want = f["hd2"] if key == "hd2" else fit.fit_spur_db(rec, 23, m["spur_bin"])
    changed = {**m, key: want + delta}
    if fails:
        with pytest.raises(S.StudyError):
            S.check_fit(rec, 23, changed)
    else:
        S.check_fit(rec, 23, changed)
