"""The DEM property of an encoder, checked statistically over LFSR clocks.

The property ("The Effects of Inter-Symbol Interference in Dynamic Element Matching DACs", Section IV,
condition (12)): each unary element's selection error lambda_i[n] = c_i[n] - q[n]/15 is zero-mean whatever
the input and uncorrelated with it. Two checks, each against a bound of `sigmas` standard deviations of
what an ideal random encoder would show over the same number of clocks:

1. Zero mean for every input: for each q in 1..14 (codes held at 4q; q = 0 and 15 have no freedom) the
   encoder runs on `cycles` clocks of the LFSR's encoder words (words 0..4 of each clock, from `seed`)
   and each element u_i must be selected c_i times with
       |c_i - cycles q/15| <= sigmas sqrt(cycles p (1 - p)),   p = q/15   (the binomial bound).
   The figure is the normalised deviation (c_i - cycles p) / sqrt(cycles p (1 - p)), in sigmas.
2. No correlation with the input: with random codes 0..63 (numpy default_rng(2026), `cycles` clocks) the
   correlation coefficient rho_i between lambda_i[n] and q[n] must satisfy |rho_i| <= sigmas / sqrt(cycles).

The first violation (q ascending, then u1..u15; then the correlation part) raises `DemPropertyError`
naming q, the element and the figure. When both hold, `check_dem_property` returns a `DemPropertyReport`
with the worst figure of each part (the largest in magnitude, sign kept) and where it occurred.

    python3 -m inscram.model.dem_property [--encoder tree|thermometer] [--seed S] [--cycles N] [--sigmas K]

prints the report; exit 0 when the property holds, 1 on a violation, 2 on an error.
"""
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from . import lfsr as _lfsr
from .elements import N_UNARY, NAMES, UNARY
from .encoders import Encoder, EncoderError, ThermometerEncoder, TreeEncoder

RNG_SEED = 2026          # the random codes of the correlation part
Q_RANGE = range(1, N_UNARY)   # q = 1..14: q = 0 and 15 leave the encoder no choice
UNARY_NAMES = tuple(NAMES[i] for i in UNARY)


class DemPropertyError(ValueError):
    """The encoder breaks the DEM property: `part` ('mean' or 'correlation'), `q` (None for the
    correlation part), `element` (u1..u15) and `figure` (normalised deviation in sigmas, or rho)."""

    def __init__(self, part: str, q, element: str, figure: float, bound: float, message: str):
        self.part, self.q, self.element, self.figure, self.bound = part, q, element, figure, bound
        super().__init__(message)


@dataclass(frozen=True)
class DemPropertyReport:
    encoder: str
    seed: int
    cycles: int
    sigmas: float
    worst_deviation: float        # (c_i - cycles q/15) / sqrt(cycles p (1-p)), the largest in magnitude
    worst_deviation_q: int
    worst_deviation_element: str
    worst_rho: float              # correlation of lambda_i with q, the largest in magnitude
    worst_rho_element: str
    rho_bound: float              # sigmas / sqrt(cycles)

    def lines(self) -> list[str]:
        return [
            f"DEM property of {self.encoder} (seed {self.seed:#06x}, {self.cycles} clocks, "
            f"bound {self.sigmas:g} sigma)",
            f"  zero mean, q = 1..14:      worst normalised deviation {self.worst_deviation:+.3f} sigma "
            f"(q={self.worst_deviation_q}, {self.worst_deviation_element}); bound {self.sigmas:g}",
            f"  uncorrelated, random codes: worst rho {self.worst_rho:+.5f} ({self.worst_rho_element}); "
            f"bound {self.rho_bound:.5f}",
        ]

    def __str__(self) -> str:
        return "\n".join(self.lines())


def _check_args(seed, cycles, sigmas):
    seed = _lfsr.check_seed(seed)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or int(cycles) < 2:
        raise ValueError(f"cycles must be an integer of at least 2, got {cycles!r}")
    if isinstance(sigmas, bool) or not isinstance(sigmas, (int, float, np.integer, np.floating)) \
            or not math.isfinite(sigmas) or sigmas <= 0:
        raise ValueError(f"sigmas must be a positive finite number, got {sigmas!r}")
    return seed, int(cycles), float(sigmas)


def selections(encoder: Encoder, q: np.ndarray, seed: int) -> np.ndarray:
    """The encoder's bits for the counts q over clocks 0..len(q)-1 from reset, (cycles, 15) bool; the
    count of every row must equal q (EncoderError otherwise)."""
    q = np.asarray(q, dtype=np.int64)
    words = _lfsr.clock_words(seed, len(q))[:, :_lfsr.ENCODER_WORDS]
    encoder.reset()
    bits = np.asarray(encoder.select_many(q, words, _lfsr.Lfsr(seed)))
    if bits.shape != (len(q), N_UNARY):
        raise EncoderError(f"encoder {encoder!r} gave an array of shape {bits.shape}; "
                           f"expected ({len(q)}, {N_UNARY})")
    if bits.dtype != bool:
        if not np.issubdtype(bits.dtype, np.integer) or not np.isin(bits, (0, 1)).all():
            raise EncoderError(f"encoder {encoder!r} gave bits other than 0/1")
        bits = bits.astype(bool)
    bad = np.flatnonzero(bits.sum(axis=1) != q)
    if bad.size:
        c = int(bad[0])
        raise EncoderError(f"encoder {encoder!r} selected {int(bits[c].sum())} unary elements for "
                           f"q={int(q[c])} at cycle {c}: the count must equal q")
    return bits


def _worst(values: np.ndarray) -> int:
    """Flat index of the value largest in magnitude (the first one on a tie)."""
    return int(np.argmax(np.abs(values)))


def check_dem_property(encoder: Encoder, *, seed: int = 0xACE1, cycles: int = 65535,
                       sigmas: float = 5.0) -> DemPropertyReport:
    """Both parts of the DEM property (module docstring); DemPropertyError on the first violation."""
    if not isinstance(encoder, Encoder):
        raise TypeError(f"encoder must be an inscram.model.Encoder, got {type(encoder).__name__}")
    seed, cycles, sigmas = _check_args(seed, cycles, sigmas)

    # 1. zero mean for every q
    dev = np.zeros((len(Q_RANGE), N_UNARY))
    for row, q in enumerate(Q_RANGE):
        counts = selections(encoder, np.full(cycles, q), seed).sum(axis=0)
        p = q / N_UNARY
        dev[row] = (counts - cycles * p) / math.sqrt(cycles * p * (1 - p))
        bad = np.flatnonzero(np.abs(dev[row]) > sigmas)
        if bad.size:
            i = int(bad[0])
            raise DemPropertyError(
                "mean", q, UNARY_NAMES[i], float(dev[row, i]), sigmas,
                f"{encoder!r} breaks the DEM property at q={q}: {UNARY_NAMES[i]} selected {int(counts[i])} "
                f"times in {cycles} clocks against {cycles * p:.1f} expected, a normalised deviation of "
                f"{dev[row, i]:+.2f} sigma (bound {sigmas:g})")
    r, i = divmod(_worst(dev), N_UNARY)

    # 2. no correlation with the input
    codes = np.random.default_rng(RNG_SEED).integers(0, 64, size=cycles)
    q = codes >> 2
    lam = selections(encoder, q, seed) - q[:, None] / N_UNARY
    qc = q - q.mean()
    if not qc.any():
        raise ValueError(f"the {cycles} random codes all have the same q; use more cycles")
    lc = lam - lam.mean(axis=0)
    den = np.sqrt((lc ** 2).sum(axis=0) * (qc ** 2).sum())
    # an element whose error never varies cannot follow the input: rho 0
    rho = np.where(den > 0, (lc * qc[:, None]).sum(axis=0) / np.where(den > 0, den, 1.0), 0.0)
    rho_bound = sigmas / math.sqrt(cycles)
    bad = np.flatnonzero(np.abs(rho) > rho_bound)
    if bad.size:
        k = int(bad[0])
        raise DemPropertyError(
            "correlation", None, UNARY_NAMES[k], float(rho[k]), rho_bound,
            f"{encoder!r} breaks the DEM property: {UNARY_NAMES[k]}'s selection error correlates with the "
            f"input, rho = {rho[k]:+.4f} over {cycles} random codes (bound {rho_bound:.4f})")
    k = _worst(rho)
    return DemPropertyReport(encoder=type(encoder).__name__, seed=seed, cycles=cycles, sigmas=sigmas,
                             worst_deviation=float(dev[r, i]), worst_deviation_q=Q_RANGE[r],
                             worst_deviation_element=UNARY_NAMES[i], worst_rho=float(rho[k]),
                             worst_rho_element=UNARY_NAMES[k], rho_bound=rho_bound)


ENCODERS = {"tree": TreeEncoder, "thermometer": ThermometerEncoder}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m inscram.model.dem_property",
                                 description="Check an encoder's DEM property (zero-mean selection errors "
                                             "uncorrelated with the input).")
    ap.add_argument("--encoder", choices=sorted(ENCODERS), default="tree")
    ap.add_argument("--seed", type=lambda s: int(s, 0), default=0xACE1, help="LFSR seed (default 0xACE1)")
    ap.add_argument("--cycles", type=int, default=65535)
    ap.add_argument("--sigmas", type=float, default=5.0)
    args = ap.parse_args(argv)
    try:
        report = check_dem_property(ENCODERS[args.encoder](), seed=args.seed, cycles=args.cycles,
                                    sigmas=args.sigmas)
    except DemPropertyError as e:
        print(f"FAIL: {e}", file=sys.stderr)
        return 1
    except (ValueError, TypeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(report)
    print("pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
