"""An independent check on spectra.metrics: least-squares fits of a sine and its harmonics.

spectra.metrics reads HD2, HD3 and SFDR off a coherent, unwindowed FFT. This module estimates the same
figures a second way, by fitting DC plus a cosine and a sine at each chosen bin (numpy.linalg.lstsq), and
shares no code with spectra.py: it folds harmonic bins by its own arithmetic and never calls an FFT. On a
coherent record (whole periods, points = len(y)) the two must agree to rounding; a disagreement beyond
the caller's tolerance (a factor of 2 in amplitude, 10 for 20 log10, a wrong bin) is a bug in one of them.

Amplitudes are peak amplitudes, so every ratio is 20 log10 of an amplitude ratio (dBc or dB).
"""
import math
from fractions import Fraction

import numpy as np

MIN_SAMPLES = 8


def _int(x, name: str) -> int:
    if isinstance(x, bool) or int(x) != x:
        raise ValueError(f"{name} must be an integer; got {x!r}")
    return int(x)


def tone_bin(k: int, bin: int, points: int) -> int:
    """Bin of the k-th harmonic of `bin`, folded into 0..points/2: the frequency f = k x bin / points
    (in cycles a sample) is reduced mod 1 and folded about 1/2, min(f mod 1, 1 - f mod 1), exactly."""
    k, bin, points = _int(k, "k"), _int(bin, "bin"), _int(points, "points")
    if k < 1 or points < 1:
        raise ValueError(f"tone_bin needs k >= 1 and points >= 1; got k={k}, points={points}")
    f = Fraction(k * bin, points) % 1
    folded = min(f, 1 - f) * points
    assert folded.denominator == 1
    return int(folded)


def fit_tones(y, bins, points=None) -> dict:
    """Least-squares fit y[n] = c + sum_b (a_b cos(2 pi b n / N) + s_b sin(2 pi b n / N)), N = points
    (len(y) if None), over the distinct bins b in 1..N/2. Returns {b: sqrt(a_b^2 + s_b^2)}. The Nyquist
    bin N/2 has only its cosine term (its sine is 0 at every sample), so its "amplitude" is |a_b|: the
    part of the tone the samples show. Raises ValueError on fewer than 8 samples, a non-finite sample,
    a bin outside 1..N/2 (bin 0 is the fit's own DC term), duplicate bins or a rank-deficient fit."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or len(y) < MIN_SAMPLES:
        raise ValueError(f"fit_tones needs a 1-D record of at least {MIN_SAMPLES} samples; got shape {y.shape}")
    if not np.all(np.isfinite(y)):
        raise ValueError("fit_tones: the record has a non-finite sample")
    n_pts = len(y) if points is None else _int(points, "points")
    bins = [_int(b, "bin") for b in bins]
    if not bins:
        raise ValueError("fit_tones needs at least one bin")
    if len(set(bins)) != len(bins):
        raise ValueError(f"fit_tones: duplicate bins {bins}")
    for b in bins:
        if not 1 <= 2 * b <= n_pts:          # 1 <= b <= N/2
            raise ValueError(f"bin {b} is outside 1..{n_pts}/2")
    n = np.arange(len(y))
    cols, where = [np.ones(len(y))], {}
    for b in bins:
        th = 2 * np.pi * ((b * n) % n_pts) / n_pts   # phase reduced exactly before scaling
        where[b] = len(cols)
        cols.append(np.cos(th))
        if 2 * b != n_pts:
            cols.append(np.sin(th))
    a = np.stack(cols, axis=1)
    coef, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < a.shape[1]:
        raise ValueError(f"fit_tones: rank-deficient fit ({rank} of {a.shape[1]} columns, {len(y)} samples)")
    out = {}
    for b in bins:
        i = where[b]
        out[b] = float(abs(coef[i])) if 2 * b == n_pts else float(math.hypot(coef[i], coef[i + 1]))
    return out


def _db(num: float, den: float) -> float:
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(num / den))


def fit_harmonics(y, bin: int, k_max: int = 5) -> dict:
    """Fits the fundamental at `bin` and harmonics 2..k_max at their folded bins (tone_bin, points =
    len(y)) in one fit. A harmonic that folds onto DC or onto the fundamental is refused (ValueError): the
    fit could not tell it apart. Two harmonics that fold onto the same bin are fitted once, and that one
    amplitude is reported for both (it is their sum there, not either alone). Returns {"a1": A1, "amps":
    {k: A_k, k = 1..k_max}, "bins": {k: bin}, "hd2": 20 log10(A2/A1), "hd3": 20 log10(A3/A1)} (dBc; a
    harmonic of zero amplitude gives -inf). A fundamental at the fit's rounding (A1 <= 1e-12 x max |y|)
    is refused too."""
    y = np.asarray(y, dtype=float)
    points, bin, k_max = len(y), _int(bin, "bin"), _int(k_max, "k_max")
    if k_max < 3:
        raise ValueError(f"fit_harmonics needs k_max >= 3 (for HD3); got {k_max}")
    if not 1 <= 2 * bin <= points:
        raise ValueError(f"bin {bin} is outside 1..{points}/2")
    at = {k: tone_bin(k, bin, points) for k in range(1, k_max + 1)}
    for k in range(2, k_max + 1):
        if at[k] in (0, bin):
            raise ValueError(f"harmonic {k} of bin {bin} of {points} folds onto "
                             f"{'DC' if at[k] == 0 else 'the fundamental'}")
    amp = fit_tones(y, list(dict.fromkeys(at.values())), points)
    amps = {k: amp[b] for k, b in at.items()}
    a1 = amps[1]
    if not a1 > 1e-12 * np.max(np.abs(y)):       # at the fit's rounding: no tone to take ratios to
        raise ValueError(f"fit_harmonics: no fundamental at bin {bin} (amplitude {a1:.3g})")
    return {"a1": a1, "amps": amps, "bins": at, "hd2": _db(amps[2], a1), "hd3": _db(amps[3], a1)}


def fit_spur_db(y, bin: int, spur_bin: int) -> float:
    """20 log10(A_fund / A_spur) from one joint fit of `bin` and `spur_bin` (points = len(y)): the
    independent estimate of an FFT's SFDR at the FFT's spur bin. At the Nyquist bin the spur's amplitude
    is its cosine term alone, and an amplitude ratio there sits 10 log10(2) = 3.01 dB above a power ratio
    (a Nyquist tone's mean square is A^2, a sine's A^2/2); spectra.metrics' SFDR is the power ratio."""
    amp = fit_tones(y, [bin, spur_bin])
    return _db(amp[bin], amp[spur_bin])
