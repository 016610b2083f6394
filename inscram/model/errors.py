"""The behavioural error model of the 18 elements: static current mismatch and first-order transients with
inter-symbol interference, after "The Effects of Inter-Symbol Interference in Dynamic Element Matching
DACs", Section III (the model of equation (8)) and Section IV (the simulation: MSB mismatch sigma 0.3 %,
time-constant sigma 5 %), with the swap of "An ISI Scrambling Technique for Dynamic Element Matching
Current-Steering DACs", Section II.

Per element i (weight w_i, in `elements.NAMES` order) a die draws, from numpy.random.default_rng(seed) in
this fixed order:
  eps_i   static relative current error, N(0, sigma_i), sigma_i = msb_sigma x sqrt(4 / w_i)
          (the spec's sigma_scaling inverse_sqrt_weight: u1..u15 and aux 0.3 %, b1 0.424 %, b0 0.6 %)
  tau_r,i rise time constant, tau x (1 + N(0, tau_sigma))
  tau_f,i fall time constant, drawn the same way, independently

Level of element i in cycle n, in LSB (2.4 uA differential step):
  L_i[n] = online_i[n] x (select_i[n] - 1/2) x w_i x (1 + eps_i)       (offline: 0, its current goes to vdda)

In period n the element's output moves from L_i[n-1] to L_i[n] as a first-order exponential and is
settled at the end of the period (the residual exp(-Ts / tau), e^-44 at the nominal tau, is dropped; this
is the model of equation (8): a period's error depends only on the previous and the present level):
  l_i(t) = L_i[n] + (L_i[n-1] - L_i[n]) exp(-t / tau),  0 <= t < Ts
tau is the element's "up" time constant when L_i[n] > L_i[n-1] and its "down" one when lower;
(up, down) = (tau_r, tau_f) with swap_i[n] = 0 and (tau_f, tau_r) with swap_i[n] = 1: a swapped element
swaps its transient errors. L_i[-1] = L_i[0] (no transient at cycle 0).

The model's discrete output is the period average (integrate and dump) of the sum of the l_i(t):
  Y[n] = sum_i L_i[n] + (L_i[n-1] - L_i[n]) a(tau),   a(tau) = (tau / Ts)(1 - exp(-Ts / tau)),  a(0) = 0
"""
from functools import lru_cache

import numpy as np

from .elements import N_ELEMENTS, WEIGHTS

LSB_A = 2.4e-6      # the differential step (spec definitions.lsb_ua)


@lru_cache(maxsize=1)
def model_spec() -> dict:
    """The spec's error_model and model sections, flattened: msb_sigma_pct, tau_sigma_pct, tau_ns,
    clock_period_ns, experiment (a dict)."""
    from flow.spec import load_spec     # the repository root is on sys.path (run from it, or tests' conftest)
    spec = load_spec()
    em, m = spec["error_model"], spec["model"]
    if m.get("sigma_scaling") != "inverse_sqrt_weight":
        raise ValueError(f"spec model.sigma_scaling {m.get('sigma_scaling')!r}: only inverse_sqrt_weight is modelled")
    return {"msb_sigma_pct": float(em["msb_mismatch_sigma_pct"]), "tau_sigma_pct": float(em["tau_sigma_pct"]),
            "tau_ns": float(m["tau_nominal_ns"]), "clock_period_ns": float(spec["timing"]["clock_period_ns"]),
            "experiment": dict(m["experiment"])}


def settle_fraction(tau, ts):
    """a(tau) = (tau / Ts)(1 - exp(-Ts / tau)): the period average of exp(-t / tau) over 0..Ts; 0 at tau = 0."""
    tau = np.asarray(tau, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        a = (tau / ts) * -np.expm1(-ts / tau)
    return np.where(tau > 0, a, 0.0)


class ErrorModel:
    """One die of the error model. ErrorModel(seed) takes the spec's sigmas, tau and clock period; any
    of them may be given instead (percent, ns). Attributes eps, tau_r, tau_f: (18,) arrays in `elements.NAMES` order."""

    def __init__(self, seed, *, msb_sigma_pct=None, tau_sigma_pct=None, tau_ns=None, ts_ns=None):
        sp = model_spec() if None in (msb_sigma_pct, tau_sigma_pct, tau_ns, ts_ns) else {}
        self.msb_sigma_pct = float(sp["msb_sigma_pct"] if msb_sigma_pct is None else msb_sigma_pct)
        self.tau_sigma_pct = float(sp["tau_sigma_pct"] if tau_sigma_pct is None else tau_sigma_pct)
        self.tau_ns = float(sp["tau_ns"] if tau_ns is None else tau_ns)
        self.ts_ns = float(sp["clock_period_ns"] if ts_ns is None else ts_ns)
        if min(self.msb_sigma_pct, self.tau_sigma_pct, self.tau_ns) < 0 or not self.ts_ns > 0:
            raise ValueError("sigmas and tau must be >= 0 and the clock period > 0")
        self.seed = seed
        self.weights = WEIGHTS.astype(float)
        self.sigma = self.msb_sigma_pct / 100 * np.sqrt(4.0 / self.weights)
        rng = np.random.default_rng(seed)
        self.eps = rng.normal(0.0, 1.0, N_ELEMENTS) * self.sigma
        ts = self.tau_sigma_pct / 100
        self.tau_r = self.tau_ns * (1 + ts * rng.normal(0.0, 1.0, N_ELEMENTS))
        self.tau_f = self.tau_ns * (1 + ts * rng.normal(0.0, 1.0, N_ELEMENTS))
        if (self.tau_r < 0).any() or (self.tau_f < 0).any():
            raise ValueError(f"die {seed!r} drew a negative time constant: tau sigma {self.tau_sigma_pct} % is too large")

    @classmethod
    def measured(cls, currents, tau_r, tau_f, *, ts_ns=None, label="measured") -> "ErrorModel":
        """A die of the error model from measured figures instead of draws: `currents` the 18 element
        currents (A, `elements.NAMES` order), eps_i = I_i / (w_i x 1.2 uA) - 1 (an element of weight w
        carries w x 1.2 uA nominally, LSB_A / 2 a unit); tau_r, tau_f (ns, 18 each, or one value for all;
        0 is a step with no transient)."""
        currents = np.asarray(currents, dtype=float)
        if currents.shape != (N_ELEMENTS,) or not np.isfinite(currents).all() or (currents <= 0).any():
            raise ValueError(f"currents must be {N_ELEMENTS} positive finite numbers")
        self = cls.__new__(cls)
        self.ts_ns = float(model_spec()["clock_period_ns"] if ts_ns is None else ts_ns)
        self.seed = label
        self.weights = WEIGHTS.astype(float)
        self.msb_sigma_pct = self.tau_sigma_pct = float("nan")
        self.eps = currents / (self.weights * LSB_A / 2) - 1
        self.tau_r = np.broadcast_to(np.asarray(tau_r, dtype=float), (N_ELEMENTS,)).copy()
        self.tau_f = np.broadcast_to(np.asarray(tau_f, dtype=float), (N_ELEMENTS,)).copy()
        if (self.tau_r < 0).any() or (self.tau_f < 0).any() or not (np.isfinite(self.tau_r).all()
                                                                   and np.isfinite(self.tau_f).all()):
            raise ValueError("time constants must be finite and >= 0")
        self.tau_ns = float(np.mean(np.concatenate([self.tau_r, self.tau_f])))
        return self

    def levels(self, trace) -> np.ndarray:
        """L_i[n] in LSB, (cycles, 18)."""
        half = np.where(trace.select, 0.5, -0.5)
        return np.where(trace.online, half * trace.weights * (1 + self.eps), 0.0)

    def output_lsb(self, trace) -> np.ndarray:
        """Y[n], the period average of the differential output in LSB, (cycles,)."""
        lev = self.levels(trace)
        prev = np.vstack([lev[:1], lev[:-1]])
        up = np.where(trace.swap, self.tau_f, self.tau_r)
        down = np.where(trace.swap, self.tau_r, self.tau_f)
        a = settle_fraction(np.where(lev > prev, up, down), self.ts_ns)
        return (lev + (prev - lev) * a).sum(axis=1)

    def output_a(self, trace) -> np.ndarray:
        """Y[n] in ampere (differential, Ip - In)."""
        return self.output_lsb(trace) * LSB_A

    def waveform(self, trace, points_per_period: int, *, average: bool = True) -> np.ndarray:
        """The continuous output (sum of the l_i(t)), M = points_per_period values a period, (cycles x M,).

        Written apart from `output_lsb` (one element at a time, explicit exponentials per sample) so that it
        can check it. average=True: each value is the exact mean of l(t) over its sub-interval of Ts / M
        (so the mean of a period's M values is its period average to rounding, whatever M);
        average=False: l(t) at the middle of each sub-interval (the mean then approaches the period
        average as M grows, midpoint-rule error about (Ts / M / tau)^2 / 24 of the transient)."""
        m = int(points_per_period)
        if m < 1:
            raise ValueError("points_per_period must be >= 1")
        h = self.ts_ns / m
        t0 = np.arange(m) * h
        n = len(trace.codes)
        out = np.zeros((n, m))
        for i in range(N_ELEMENTS):
            w = trace.weights[i] * (1 + self.eps[i])
            lev = np.array([(float(s) - 0.5) * w if on else 0.0
                            for s, on in zip(trace.select[:, i], trace.online[:, i])])
            start = np.concatenate([lev[:1], lev[:-1]])
            rising = lev > start
            # rise uses tau_r unless swapped; a swapped element rises with tau_f and falls with tau_r
            tau = np.where(rising != trace.swap[:, i], self.tau_r[i], self.tau_f[i])[:, None]
            if average:
                with np.errstate(divide="ignore", invalid="ignore"):
                    shape = tau / h * (np.exp(-t0 / tau) - np.exp(-(t0 + h) / tau))
                shape = np.where(tau > 0, shape, 0.0)
            else:
                with np.errstate(divide="ignore", invalid="ignore"):
                    shape = np.where(tau > 0, np.exp(-(t0 + h / 2) / tau), 0.0)
            out += lev[:, None] + (start - lev)[:, None] * shape
        return out.reshape(-1)

    def __repr__(self) -> str:
        return (f"ErrorModel({self.seed!r}, msb_sigma_pct={self.msb_sigma_pct}, tau_sigma_pct={self.tau_sigma_pct}, "
                f"tau_ns={self.tau_ns}, ts_ns={self.ts_ns})")
