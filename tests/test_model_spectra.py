"""The behavioural error model (inscram.model.errors) and the spectral metrics and experiment
(inscram.model.spectra, python3 -m inscram.model). Each figure is held against an independent computation
tightly enough to catch a factor of 2 in power, 10 for 20 log, a wrong bin, swapped rise and fall, and
least for greatest."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from inscram.model import Dac, Trace
from inscram.model.errors import ErrorModel, model_spec
from inscram.model.spectra import (_fmt, coherent_bin, experiment, harmonic_bin, lfsr_seed, metrics, record,
                                   sine_codes, summarize)

ROOT = Path(__file__).resolve().parent.parent
TOL_DB = 0.01


def fit_harmonics(y, bin, points):
    """Least-squares fit of DC + cos/sin at f, 2f, 3f; returns HD2, HD3 in dBc (20 log10 of amplitude ratio)."""
    n = np.arange(len(y))
    cols = [np.ones(len(y))]
    for k in (1, 2, 3):
        th = 2 * np.pi * k * bin * n / points
        cols += [np.cos(th), np.sin(th)]
    c, *_ = np.linalg.lstsq(np.stack(cols, axis=1), y, rcond=None)
    amp = [math.hypot(c[2 * k - 1], c[2 * k]) for k in (1, 2, 3)]
    return 20 * math.log10(amp[1] / amp[0]), 20 * math.log10(amp[2] / amp[0])


def one_element_trace(select, swap, online=None):
    """A trace in which only u1 (index 2) is online (unless `online` is given)."""
    n = len(select)
    sel = np.zeros((n, 18), dtype=bool)
    sel[:, 2] = select
    on = np.zeros((n, 18), dtype=bool)
    on[:, 2] = True if online is None else online
    sw = np.zeros((n, 18), dtype=bool)
    sw[:, 2] = swap
    return Trace(codes=np.zeros(n, dtype=np.int64), select=sel, swap=sw, online=on,
                 aux_for=np.full(n, -1), unary=np.zeros((n, 15), dtype=bool))


def a_ref(tau, ts=20.0):
    return tau / ts * (1 - math.exp(-ts / tau))


# ---------------------------------------------------------------- stimulus
def test_coherent_bin_values():
    assert coherent_bin(256, 0.091) == 23
    assert coherent_bin(16384, 0.091) == 1491
    ex = model_spec()["experiment"]
    assert coherent_bin(ex["fft_points"], ex["bin_fraction"]) == 23


def test_sine_codes_symmetric_on_integer_peaks():
    """A = 28 exactly: the peak and the trough (sampled, n bin = points/4 mod points) lie on decision levels."""
    c = sine_codes(256, 23, 20 * math.log10(28 / 31.5))
    assert (c[128:] == 63 - c[:128]).all() and c.max() == 59 and c.min() == 4


@pytest.mark.parametrize("points", [256, 16384])
def test_sine_codes_symmetric(points):
    b = coherent_bin(points, 0.091)
    c = sine_codes(points, b, -1)
    h = points // 2
    assert (c[h:] == 63 - c[:h]).all()
    assert c[0] == 32 and c[h] == 31
    assert len(np.unique(c)) > 50 and c.min() >= 0 and c.max() <= 63
    # the literal floor formula differs only at the decision-level sample n = points/2
    lit = np.floor(32 + 31.5 * 10 ** (-1 / 20) * np.sin(2 * np.pi * b * np.arange(points) / points))
    assert set(np.flatnonzero(lit != c)) <= {h}


# ---------------------------------------------------------------- metrics
def _die_output():
    """A DEM-off die with large errors: clear HD2 and HD3."""
    b = coherent_bin(256, 0.091)
    y = record(ErrorModel(3, msb_sigma_pct=3, tau_sigma_pct=20), Dac(dem=False), sine_codes(256, b, -1))
    return y, b


def _constructed_output():
    b, n = 23, np.arange(256)
    th = 2 * np.pi * b * n / 256
    rng = np.random.default_rng(7)
    y = 28 * np.sin(th) + 0.02 * np.sin(2 * th + 0.3) + 0.005 * np.cos(3 * th) + 1e-4 * rng.normal(size=256)
    return y, b


@pytest.mark.parametrize("make", [_die_output, _constructed_output])
def test_hd2_hd3_against_least_squares_fit(make):
    y, b = make()
    m = metrics(y, b)
    hd2, hd3 = fit_harmonics(y, b, 256)
    assert abs(m["hd2"] - hd2) < TOL_DB and abs(m["hd3"] - hd3) < TOL_DB
    assert -100 < hd2 < -30 and -100 < hd3 < -30            # the case has clear harmonics
    p = m["power"]
    # each wrong computation would be caught by the same tolerance:
    assert abs(10 * math.log10(2 * p[2 * b] / p[b]) - hd2) > TOL_DB        # a factor 2 in power (3 dB)
    assert abs(20 * math.log10(p[2 * b] / p[b]) - hd2) > TOL_DB            # 20 log of a power ratio
    assert abs(10 * math.log10(p[2 * b + 1] / p[b]) - hd2) > TOL_DB        # harmonic taken at bin 2f+1
    assert abs(10 * math.log10(p[3 * b + 1] / p[b]) - hd3) > TOL_DB


def test_constructed_harmonics_known_values():
    y, b = _constructed_output()
    m = metrics(y, b)
    assert m["hd2"] == pytest.approx(20 * math.log10(0.02 / 28), abs=TOL_DB)
    assert m["hd3"] == pytest.approx(20 * math.log10(0.005 / 28), abs=TOL_DB)
    assert (m["hd2_bin"], m["hd3_bin"]) == (46, 69)


def test_harmonic_aliasing():
    assert harmonic_bin(2, 100, 256) == 56          # 200 folds to 256 - 200
    assert harmonic_bin(3, 100, 256) == 44          # 300 mod 256
    y = np.sin(2 * np.pi * 100 * np.arange(256) / 256) + 1e-3 * np.sin(2 * np.pi * 200 * np.arange(256) / 256)
    assert metrics(y, 100)["hd2"] == pytest.approx(-60, abs=TOL_DB)


def _tones(spurs, b=23, points=256):
    th = 2 * np.pi * np.arange(points) / points
    return np.sin(b * th) + sum(a * np.sin(k * th + 0.7) for k, a in spurs)


@pytest.mark.parametrize("spurs", [[(46, 3e-3), (101, 1e-3)], [(46, 1e-3), (101, 3e-3)],
                                   [(101, 1e-3), (46, 3e-3)], [(101, 3e-3), (46, 1e-3)]])
def test_sfdr_follows_larger_spur(spurs):
    m = metrics(_tones(spurs), 23)
    k, a = max(spurs, key=lambda s: s[1])
    assert m["spur_bin"] == k
    assert m["sfdr"] == pytest.approx(-20 * math.log10(a), abs=1e-6)
    assert m["sndr"] == pytest.approx(-10 * math.log10(sum(a * a for _, a in spurs)), abs=1e-6)


def test_zero_harmonic_is_minus_inf_and_printed():
    m = metrics(np.tile([3, 5, 4, 1, -3, -5, -4, -1.0], 4), 4)
    assert m["hd2"] == -math.inf and math.isfinite(m["hd3"])
    assert _fmt(m["hd2"]).strip() == "-inf"


def test_metrics_refuses_bad_bins():
    with pytest.raises(ValueError):
        metrics(np.ones(256), 0)
    with pytest.raises(ValueError):
        metrics(np.sin(np.arange(256)), 128)
    with pytest.raises(ValueError):
        metrics(np.sin(2 * np.pi * 64 * np.arange(256) / 256), 64)   # 2f aliases onto DC


@pytest.mark.parametrize("values", [[5.0, -1.0, 2.0, 7.0], [7.0, 2.0, -1.0, 5.0]])
def test_summarize_ends_both_orders(values):
    assert summarize(values) == (3.5, -1.0, 7.0)


@pytest.mark.parametrize("values", [[-math.inf, -80.0, -70.0], [-70.0, -80.0, -math.inf]])
def test_summarize_with_minus_inf(values):
    assert summarize(values) == (-80.0, -math.inf, -70.0)


# ---------------------------------------------------------------- error model
def test_die_from_spec_and_draw_order():
    sp = model_spec()
    d = ErrorModel(5)
    assert (d.msb_sigma_pct, d.tau_sigma_pct, d.tau_ns) == (0.3, 5.0, 0.45) == \
        (sp["msb_sigma_pct"], sp["tau_sigma_pct"], sp["tau_ns"])
    assert d.sigma[[0, 1, 2, 16, 17]] * 100 == pytest.approx([0.6, 0.3 * math.sqrt(2), 0.3, 0.3, 0.3])
    z = np.random.default_rng(5).normal(size=54)
    assert d.eps == pytest.approx(z[:18] * d.sigma)
    assert d.tau_r == pytest.approx(0.45 * (1 + 0.05 * z[18:36]))
    assert d.tau_f == pytest.approx(0.45 * (1 + 0.05 * z[36:]))
    assert not np.allclose(ErrorModel(6).eps, d.eps)


@pytest.mark.parametrize("dac", [Dac(dem=False), Dac(isi_scrambling=True, n_delay=16, seed=0x1234)])
def test_zero_error_model_gives_code_minus_half_scale(dac):
    codes = np.random.default_rng(1).integers(0, 64, 3000)
    y = ErrorModel(0, msb_sigma_pct=0, tau_sigma_pct=0, tau_ns=0).output_lsb(dac.run(codes))
    assert (y == codes - 31.5).all()


@pytest.mark.parametrize("average,points,tol", [(True, 16, 1e-9), (False, 2000, 1e-4)])
def test_output_is_the_waveform_period_mean(average, points, tol):
    """average=True: exact integration over each sub-interval, so the period mean is exact to rounding
    (relative 1e-9); average=False: midpoint samples, 2000 a period (midpoint-rule error below 1e-4 LSB)."""
    codes = np.random.default_rng(2).integers(0, 64, 300)
    tr = Dac(isi_scrambling=True, n_delay=16).run(codes)
    assert tr.swap.any() and (~tr.online).any()
    die = ErrorModel(4, msb_sigma_pct=1, tau_sigma_pct=20, tau_ns=0.45 if not average else 2.0)
    y = die.output_lsb(tr)
    w = die.waveform(tr, points, average=average).reshape(len(codes), points).mean(axis=1)
    assert np.abs(w - y).max() <= tol * (1 if not average else np.abs(y).max())
    assert np.abs(y - (codes - 31.5)).max() > 100 * tol      # the transients are there to be checked


def test_swapped_element_mirrors_its_transient():
    sel = [0, 1, 1, 0, 0]
    die = ErrorModel(0, msb_sigma_pct=0, tau_sigma_pct=0)
    die.tau_r[:], die.tau_f[:] = 0.5, 2.0
    plain = die.output_lsb(one_element_trace(sel, False))
    swapped = die.output_lsb(one_element_trace(sel, True))
    ar, af = a_ref(0.5), a_ref(2.0)
    assert plain == pytest.approx([-2, 2 - 4 * ar, 2, -2 + 4 * af, -2], abs=1e-12)   # rise tau_r, fall tau_f
    assert swapped == pytest.approx([-2, 2 - 4 * af, 2, -2 + 4 * ar, -2], abs=1e-12)  # swapped: rise tau_f
    # the swapped rise error is the mirror of the plain fall error, and the other way round
    assert swapped[1] - 2 == pytest.approx(-(plain[3] + 2)) and swapped[3] + 2 == pytest.approx(-(plain[1] - 2))
    for w, y in ((die.waveform(one_element_trace(sel, s), 8).reshape(5, 8).mean(axis=1), o)
                 for s, o in ((False, plain), (True, swapped))):
        assert w == pytest.approx(y, abs=1e-12)


def test_offline_level_is_zero():
    die = ErrorModel(1, msb_sigma_pct=0, tau_sigma_pct=0, tau_ns=0)
    tr = one_element_trace([1, 1, 1, 0], False, online=[True, False, False, True])
    assert die.levels(tr)[:, 2].tolist() == [2.0, 0.0, 0.0, -2.0]
    assert die.output_lsb(tr).tolist() == [2.0, 0.0, 0.0, -2.0]
    die = ErrorModel(1, msb_sigma_pct=0, tau_sigma_pct=0)     # online -> offline is a fall (tau_f) to 0
    die.tau_r[:], die.tau_f[:] = 0.5, 2.0
    assert die.output_lsb(tr)[1] == pytest.approx(2 * a_ref(2.0), abs=1e-12)
    assert die.output_lsb(tr)[3] == pytest.approx(-2 + 2 * a_ref(2.0), abs=1e-12)


# ---------------------------------------------------------------- experiment and command line
def test_experiment_returns_its_tables(tmp_path):
    lines = []
    res = experiment(seeds=[1, 2], long_points=1024, out=tmp_path, echo=lines.append)
    text = "\n".join(lines)
    assert "seeds 1..2" in text and "N_delay [16, 256]" in text and "bin 23" in text and "tau 0.45 ns" in text
    assert set(res["states"]) == {"dem-off", "dem-on", "isi-scr-nd16", "isi-scr-nd256"}
    for st in res["states"].values():
        for k, v in st["per_seed"].items():
            assert len(v) == 2 and st["summary"][k] == summarize(v)
    for m in res["ideal"].values():
        assert m["hd2"] < -200                         # the ideal quantised sine has no even harmonic
    assert res["states"]["dem-on"]["summary"]["hd2"][2] > -200
    assert len(res["png"]) == 8 and all(Path(p).stat().st_size > 1000 for p in res["png"])
    assert lfsr_seed(1) == 0xACE1 and all(1 <= lfsr_seed(s) <= 0xFFFF for s in range(0, 70000, 7))


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "inscram.model", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_cli_help_names_subcommands():
    r = _cli("--help")
    assert r.returncode == 0 and "spectra" in r.stdout and "bench" in r.stdout
    r = _cli("spectra", "--help")
    assert r.returncode == 0 and "--n-delay" in r.stdout and "--no-png" in r.stdout


@pytest.mark.parametrize("args", [["--bogus"], ["spectra", "--points", "100"], ["spectra", "--n-delay", "12"],
                                  ["spectra", "--seeds", "0"], ["bench", "--cycles", "x"], []])
def test_cli_bad_options_fail(args):
    r = _cli(*args)
    assert r.returncode != 0 and "error" in r.stderr


def test_cli_spectra_runs(tmp_path):
    r = _cli("spectra", "--seeds", "1", "--points", "64", "--long-points", "256", "--n-delay", "16",
             "--out", str(tmp_path))
    assert r.returncode == 0, r.stderr
    assert "isi-scr-nd16" in r.stdout and "HD2" in r.stdout and len(list(tmp_path.glob("*.png"))) == 6
