"""inscram.model.fit, the least-squares estimate of HD2, HD3 and SFDR, held against spectra.metrics (the
FFT) on synthetic records whose figures are known, and tight enough (0.2 dB) to catch a factor of 2 in
amplitude, 10 for 20 log10 and a wrong bin."""
import math

import numpy as np
import pytest

from inscram.model.fit import fit_harmonics, fit_spur_db, fit_tones, tone_bin
from inscram.model.spectra import harmonic_bin, metrics

N, BIN = 256, 23
A1 = 31.5 * 10 ** (-1 / 20)          # a -1 dBFS sine, in LSB
HD2, HD3 = -60.0, -70.0              # dBc, the records' truth
FIT_TOL, AGREE_TOL = 0.1, 0.2        # dB: fit vs truth, FFT vs fit


def tone(b, amp, phase=0.0, points=N):
    n = np.arange(points)
    return amp * np.sin(2 * np.pi * b * n / points + phase)


def record(noise=None, h2=HD2, h3=HD3, h2_bin=2 * BIN, bin=BIN, h3_bin=3 * BIN, h2_scale=1.0):
    """32 + a sine at `bin` + a 2nd harmonic at h2 dBc (at h2_bin, amplitude times h2_scale) + a 3rd at
    h3 dBc, with seeded Gaussian noise of `noise` LSB rms."""
    y = 32 + tone(bin, A1, 0.3) + tone(h2_bin, h2_scale * A1 * 10 ** (h2 / 20), 1.1)
    y = y + tone(h3_bin, A1 * 10 ** (h3 / 20), -0.7)
    if noise:
        y = y + np.random.default_rng(20240601).normal(0, noise, N)
    return y


def agree(a, b, tol=AGREE_TOL):
    return abs(a - b) <= tol


@pytest.mark.parametrize("noise", [None, 1e-4])
def test_fit_recovers_known_harmonics_and_agrees_with_fft(noise):
    y = record(noise)
    f, m = fit_harmonics(y, BIN), metrics(y, BIN)
    assert abs(f["a1"] - A1) < 1e-3 and f["bins"] == {1: 23, 2: 46, 3: 69, 4: 92, 5: 115}
    assert abs(f["hd2"] - HD2) < FIT_TOL and abs(f["hd3"] - HD3) < FIT_TOL
    assert agree(m["hd2"], f["hd2"]) and agree(m["hd3"], f["hd3"])
    assert m["spur_bin"] == 46
    assert agree(m["sfdr"], fit_spur_db(y, BIN, m["spur_bin"]))
    assert agree(m["sfdr"], -HD2, FIT_TOL)
    # on a coherent record the fit and the FFT are the same projection: they agree to rounding
    assert abs(m["hd2"] - f["hd2"]) < 1e-6 and abs(m["hd3"] - f["hd3"]) < 1e-6
    if noise is None:
        assert f["amps"][4] < 1e-9 and f["amps"][5] < 1e-9


def test_factor_of_two_in_amplitude_is_caught():
    good, doubled = record(), record(h2_scale=2.0)
    m = metrics(good, BIN)
    wrong = fit_harmonics(doubled, BIN)["hd2"]
    assert abs(wrong - m["hd2"] - 20 * math.log10(2)) < 0.01          # 6.02 dB
    assert agree(fit_harmonics(good, BIN)["hd2"], m["hd2"]) and not agree(wrong, m["hd2"])
    assert not agree(fit_spur_db(doubled, BIN, 46), m["sfdr"])


def test_ten_log_for_twenty_log_is_caught():
    f, m = fit_harmonics(record(), BIN), metrics(record(), BIN)
    ratio = f["amps"][2] / f["a1"]
    ten, twenty = 10 * math.log10(ratio), 20 * math.log10(ratio ** 2)   # the two mistakes
    assert abs(ten - HD2 / 2) < FIT_TOL and abs(twenty - 2 * HD2) < FIT_TOL   # -30 and -120 for -60
    assert agree(f["hd2"], m["hd2"]) and not agree(ten, m["hd2"]) and not agree(twenty, m["hd2"])


def test_wrong_bin_is_caught():
    y = record(h2_bin=2 * BIN + 1)        # the "2nd harmonic" put at 47 by mistake
    f, m = fit_harmonics(y, BIN), metrics(y, BIN)
    assert f["amps"][2] < 1e-9 * f["a1"]                              # nothing at 46
    assert f["hd2"] < -150 and not agree(f["hd2"], HD2)
    assert m["spur_bin"] == 47 and agree(m["sfdr"], fit_spur_db(y, BIN, 47))
    assert not agree(m["sfdr"], fit_spur_db(y, BIN, 46))
    assert abs(fit_tones(y, [BIN, 47])[47] / A1 - 1e-3) < 1e-9        # it is at 47, at -60 dBc


def test_folding_by_hand_and_against_spectra():
    # 2 x 101 = 202 > 128: 256 - 202 = 54; 3 x 101 = 303 = 256 + 47: 47
    assert tone_bin(2, 101, 256) == 54 and tone_bin(3, 101, 256) == 47
    assert tone_bin(1, 101, 256) == 101 and tone_bin(4, 101, 256) == 108 and tone_bin(5, 101, 256) == 7
    for k in range(1, 10):
        for b in range(1, 128, 2):
            assert tone_bin(k, b, 256) == harmonic_bin(k, b, 256), (k, b)
    y = record(bin=101, h2_bin=54, h3_bin=47, noise=1e-4)
    f, m = fit_harmonics(y, 101), metrics(y, 101)
    assert f["bins"][2] == m["hd2_bin"] == 54 and f["bins"][3] == m["hd3_bin"] == 47
    assert abs(f["hd2"] - HD2) < FIT_TOL and abs(f["hd3"] - HD3) < FIT_TOL
    assert agree(f["hd2"], m["hd2"]) and agree(f["hd3"], m["hd3"])


def test_harmonics_sharing_a_bin_are_fitted_once():
    # bin 32 of 256: the 3rd (96) and the 5th (160 -> 96) share a bin; the 4th is at Nyquist (128)
    y = 32 + tone(32, A1) + tone(96, 0.01) + 0.02 * np.cos(np.pi * np.arange(N))
    f = fit_harmonics(y, 32)
    assert f["bins"] == {1: 32, 2: 64, 3: 96, 4: 128, 5: 96}
    assert f["amps"][3] == f["amps"][5] and abs(f["amps"][3] - 0.01) < 1e-9
    assert abs(f["amps"][4] - 0.02) < 1e-9 and f["amps"][2] < 1e-9


def test_nyquist_spur_amplitude_vs_power_differ_by_3db():
    """The one place the two disagree by construction: a spur at N/2. metrics' SFDR is a power ratio,
    fit_spur_db an amplitude ratio of the cosine term; they differ by 10 log10(2)."""
    y = 32 + tone(BIN, A1) + A1 * 1e-3 * np.cos(np.pi * np.arange(N))
    m = metrics(y, BIN)
    assert m["spur_bin"] == N // 2
    assert abs(fit_spur_db(y, BIN, N // 2) - m["sfdr"] - 10 * math.log10(2)) < 1e-6


@pytest.mark.parametrize("call", [
    lambda: fit_tones(np.ones(7), [1]),                                  # fewer than 8 samples
    lambda: fit_tones(np.r_[np.ones(15), np.nan], [1]),                  # non-finite
    lambda: fit_tones(np.r_[np.ones(15), np.inf], [1]),
    lambda: fit_tones(np.ones(16), [0]),                                 # bin 0
    lambda: fit_tones(np.ones(16), [9]),                                 # above N/2
    lambda: fit_tones(np.ones(16), [-1]),
    lambda: fit_tones(np.ones(16), [3, 5, 3]),                           # duplicate
    lambda: fit_tones(np.ones(8), range(1, 9), points=16),               # rank-deficient: 16 columns, 8 rows
    lambda: fit_harmonics(record(), 128, k_max=3),                       # 2nd folds onto DC
    lambda: fit_harmonics(record(), 64, k_max=3),                        # 3rd (192 -> 64) onto the fundamental
    lambda: fit_spur_db(record(), BIN, BIN),                             # spur bin = fundamental
    lambda: fit_harmonics(np.full(N, 32.0), BIN),                        # no fundamental
], ids=["short", "nan", "inf", "bin0", "above-nyquist", "negative", "duplicate", "rank", "fold-dc",
        "fold-fundamental", "spur-is-fundamental", "no-fundamental"])
def test_value_errors(call):
    with pytest.raises(ValueError):
        call()
