"""The DAC's digital behaviour: codes in, element selects, swaps and online flags out, clock by clock."""
from dataclasses import dataclass, field

import numpy as np

from . import lfsr as _lfsr
from .elements import AUX, B0, B1, CODE_MAX, N_ELEMENTS, NAMES, TRIM_TAPS, UNARY, WEIGHTS
from .encoders import Encoder, EncoderError, ThermometerEncoder, TreeEncoder
from .invariants import InvariantError
from .scrambler import check_n_delay, scramble

GATES = ("ga1", "gb1", "ga2", "gb2", "gao", "gbo", "swp", "nswp")


class ModelError(ValueError):
    """Bad input to the model: raised before any output is made."""


class SelectionCountError(ModelError, InvariantError):
    """An encoder selected a number of unary elements other than q at some cycle, so the selected weights do
    not sum to the code: the weights_sum invariant, raised by the model before any output is made."""

    def __init__(self, cycle: int, message: str):
        InvariantError.__init__(self, "weights_sum", cycle, None, message)


def check_codes(codes) -> np.ndarray:
    arr = np.asarray(codes)
    if arr.ndim != 1 or arr.size == 0:
        raise ModelError(f"codes must be a non-empty 1-D sequence of integers 0..{CODE_MAX}, got shape {arr.shape}")
    if arr.dtype == bool or not np.issubdtype(arr.dtype, np.integer):
        raise ModelError(f"codes must be integers 0..{CODE_MAX}, got dtype {arr.dtype} "
                         "(round and convert with .astype(int) first)")
    bad = np.flatnonzero((arr < 0) | (arr > CODE_MAX))
    if bad.size:
        raise ModelError(f"code {int(arr[bad[0]])} at cycle {int(bad[0])} is outside 0..{CODE_MAX}")
    return arr.astype(np.int64)


def check_trim(trim) -> int:
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)):
        raise ModelError(f"trim code must be an integer 0..{TRIM_TAPS - 1}, got {trim!r}")
    if not 0 <= int(trim) < TRIM_TAPS:
        raise ModelError(f"trim code {int(trim)} is outside 0..{TRIM_TAPS - 1}")
    return int(trim)


def trim_taps(trim: int) -> np.ndarray:
    """The 5-bit trim code decoded to 32 one-hot tap selects: tap t is selected when trim == t."""
    trim = check_trim(trim)
    return np.arange(TRIM_TAPS) == trim


@dataclass
class Trace:
    """What one run did, clock by clock (cycles x 18 elements in `elements.NAMES` order).

    select:  the element steers its current to outp (True) or outn (False); always False while offline
    swap:    the element's swap bit
    online:  the element carries signal (an offline element's current goes to vdda); the auxiliary is
             online exactly while it stands in for an offline unary element
    aux_for: index (2..16) of the element the auxiliary stands in for, -1 when it does not
    unary:   the encoder's 15 bits u1..u15 before scrambling (cycles x 15)
    """
    codes: np.ndarray
    select: np.ndarray
    swap: np.ndarray
    online: np.ndarray
    aux_for: np.ndarray
    unary: np.ndarray
    weights: np.ndarray = field(default_factory=lambda: WEIGHTS.copy())
    dem: bool = True
    isi_scrambling: bool = False
    seed: int = 0xACE1
    n_delay: int = 16
    trim: int = 16
    encoder: str = "TreeEncoder"

    def __len__(self) -> int:
        return len(self.codes)

    def logical_select(self) -> np.ndarray:
        """The selection as the encoder made it, 17 columns b0, b1, u1..u15: an offline element's bit is
        the one the auxiliary carries for it (from `select` and `aux_for`, as the probes give them)."""
        out = self.select[:, :AUX].copy()
        rows = np.flatnonzero(self.aux_for >= 0)
        out[rows, self.aux_for[rows]] = self.select[rows, AUX]
        return out

    def idiff_lsb(self) -> np.ndarray:
        """Ideal differential output in LSB (Idiff / 2.4 uA): sum over online elements of (select - 1/2) x
        weight, = code - 31.5 when the selection is right."""
        s = np.where(self.online, np.where(self.select, 0.5, -0.5), 0.0)
        return s @ self.weights.astype(float)

    def gates(self) -> dict[str, np.ndarray]:
        """Logic level of each gate of every element's unit cell, (cycles, 2 halves, 18) bool per gate.

        Quad switching: phase a switches (ga1, ga2, gao) conduct in the first half of the clock, phase b
        (gb1, gb2, gbo) in the second. An online element's current goes to node 1 when select XOR swap,
        else to node 2; node 1 reaches outp through the straight swap devices (nswp high, swap 0) and outn
        through the crossed ones (swp high, swap 1), so a selected element always drives outp. Offline:
        gao / gbo, the current to vdda. swp = swap and nswp = not swap in both halves."""
        to1 = self.online & (self.select ^ self.swap)
        to2 = self.online & ~(self.select ^ self.swap)
        off = ~self.online
        z = np.zeros_like(to1)
        both = lambda a, b: np.stack([a, b], axis=1)
        return {
            "ga1": both(to1, z), "gb1": both(z, to1),
            "ga2": both(to2, z), "gb2": both(z, to2),
            "gao": both(off, z), "gbo": both(z, off),
            "swp": both(self.swap, self.swap), "nswp": both(~self.swap, ~self.swap),
        }


class Dac:
    """The reference model of the DAC's digital part.

    Dac(encoder=TreeEncoder(), isi_scrambling=True, seed=0xACE1, n_delay=16) or Dac(dem=False, ...) for
    the thermometer. `run(codes)` starts from reset every time and returns a `Trace`.
    """

    def __init__(self, encoder: Encoder | None = None, *, dem: bool = True, isi_scrambling: bool = False,
                 seed: int = 0xACE1, n_delay: int = 16, trim: int = 16):
        if not isinstance(dem, bool) or not isinstance(isi_scrambling, bool):
            raise ModelError("dem and isi_scrambling are True or False")
        if encoder is None:
            encoder = TreeEncoder() if dem else ThermometerEncoder()
        elif not dem:
            raise ModelError("dem=False selects the thermometer; pass no encoder with it")
        if not isinstance(encoder, Encoder):
            raise ModelError(f"encoder must be an inscram.model.Encoder, got {type(encoder).__name__}")
        try:
            self.seed = _lfsr.check_seed(seed)
            self.n_delay = check_n_delay(n_delay)
        except ValueError as e:
            raise ModelError(str(e)) from None
        self.trim = check_trim(trim)
        self.encoder = encoder
        self.dem = dem
        self.isi_scrambling = isi_scrambling

    def trim_taps(self) -> np.ndarray:
        return trim_taps(self.trim)

    def run(self, codes) -> Trace:
        codes = check_codes(codes)
        n = len(codes)
        words = _lfsr.clock_words(self.seed, n)
        q = codes >> 2
        self.encoder.reset()
        try:
            unary = self.encoder.select_many(q, words[:, :_lfsr.ENCODER_WORDS], _lfsr.Lfsr(self.seed))
        except EncoderError as e:
            raise ModelError(str(e)) from None
        unary = np.asarray(unary)
        if unary.shape != (n, len(UNARY)) or unary.dtype != bool:
            raise ModelError(f"encoder {self.encoder!r} gave an array of shape {unary.shape} and dtype "
                             f"{unary.dtype}; expected ({n}, {len(UNARY)}) bool")
        counts = unary.sum(axis=1)
        bad = np.flatnonzero(counts != q)
        if bad.size:
            c = int(bad[0])
            raise SelectionCountError(c, f"encoder {self.encoder!r} selected {int(counts[c])} unary elements for "
                                      f"q={int(q[c])} (code {int(codes[c])}) at cycle {c}: the count must equal q")
        offline, swap, _ = scramble(words, self.n_delay, self.isi_scrambling)
        select = np.zeros((n, N_ELEMENTS), dtype=bool)
        select[:, B0] = codes & 1
        select[:, B1] = (codes >> 1) & 1
        select[:, UNARY[0]:UNARY[-1] + 1] = unary
        online = np.ones((n, N_ELEMENTS), dtype=bool)
        online[:, AUX] = False
        rows = np.flatnonzero(offline >= 0)
        select[rows, AUX] = select[rows, offline[rows]]
        select[rows, offline[rows]] = False
        online[rows, offline[rows]] = False
        online[rows, AUX] = True
        return Trace(codes=codes, select=select, swap=swap, online=online, aux_for=offline, unary=unary,
                     dem=self.dem, isi_scrambling=self.isi_scrambling, seed=self.seed,
                     n_delay=self.n_delay, trim=self.trim, encoder=type(self.encoder).__name__)

    def __repr__(self) -> str:
        return (f"Dac(encoder={self.encoder!r}, dem={self.dem}, isi_scrambling={self.isi_scrambling}, "
                f"seed={self.seed:#06x}, n_delay={self.n_delay}, trim={self.trim})")
