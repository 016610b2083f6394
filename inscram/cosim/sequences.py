"""Named code sequences for the RTL and co-simulation benches (6-bit codes, one a clock).

    full_scale_sine(n)  a 0 dBFS sine at the coherent bin nearest 0.091 n (inscram.model.spectra.sine_codes)
    ramp(n)             0, 1, ..., 63, 62, ..., 1, 0, 1, ... (up and down)
    random_codes(n, s)  uniform on 0..63 from numpy's generator with seed s
    step_31_32(n)       the 31 -> 32 step and back: runs of 1, 2, 4 and 8 clocks of each code, repeated
    all_codes(n)        every code 0..63 in turn, each held for max(1, n // 64) clocks, repeated
"""
import numpy as np

from inscram.model.spectra import coherent_bin, sine_codes

BIN_FRACTION = 0.091


def full_scale_sine(n: int, amplitude_dbfs: float = 0.0) -> np.ndarray:
    return sine_codes(n, coherent_bin(n, BIN_FRACTION), amplitude_dbfs)


def ramp(n: int) -> np.ndarray:
    period = np.concatenate([np.arange(64), np.arange(62, 0, -1)])
    return np.resize(period, n).astype(np.int64)


def random_codes(n: int, seed: int = 1) -> np.ndarray:
    return np.random.default_rng(seed).integers(0, 64, n).astype(np.int64)


def step_31_32(n: int) -> np.ndarray:
    block = np.concatenate([np.repeat([31, 32], r) for r in (1, 2, 4, 8)])
    return np.resize(block, n).astype(np.int64)


def all_codes(n: int) -> np.ndarray:
    hold = max(1, n // 64)
    return np.resize(np.repeat(np.arange(64), hold), n).astype(np.int64)


SEQUENCES = {
    "full_scale_sine": full_scale_sine,
    "ramp": ramp,
    "random": random_codes,
    "step_31_32": step_31_32,
    "all_codes": all_codes,
}


def make(name: str, n: int) -> np.ndarray:
    try:
        return SEQUENCES[name](n)
    except KeyError:
        raise KeyError(f"no sequence {name!r}; the sequences are {', '.join(SEQUENCES)}") from None
