"""Encoders: the rule that spreads the unary count q = code >> 2 (0..15) over u1..u15.

b0 and b1 carry code bits 0 and 1 and have no freedom; only the 15 weight-4 elements are encoded.

An encoder is a subclass of `Encoder` that implements `select(q, lfsr)`: given q it returns the 15 bits
u1..u15 (any sequence of 0/1 or bools) with exactly q ones, and draws any random bits it needs from
`lfsr` (an `inscram.model.lfsr.Lfsr`: `lfsr.word(j)`, j = 0..4, and `lfsr.bit(k)`, k = 0..79, the 80 bits
this clock gives the encoder). `reset()` is called before every run; an encoder with memory keeps it in
its own attributes. `select_many(q, words)` may be overridden with a vectorised version that must give
the same bits as `select` (`words` is the (cycles, 5) array of the encoder's words).
"""
import numpy as np

from .elements import N_UNARY
from .lfsr import ENCODER_WORDS


class Encoder:
    name = "encoder"
    #: True if the same q always gives the same bits (the DEM-off property)
    memoryless = False

    def reset(self) -> None:
        """Called at the start of every run (reset)."""

    def select(self, q: int, lfsr) -> np.ndarray:
        raise NotImplementedError("an Encoder subclass implements select(q, lfsr)")

    def select_many(self, q: np.ndarray, words: np.ndarray, lfsr) -> np.ndarray:
        """Bits of every cycle, (cycles, 15) bool; by default one `select` call a cycle, in order."""
        out = np.zeros((len(q), N_UNARY), dtype=bool)
        lfsr.reset()
        for n in range(len(q)):
            lfsr.clock = n
            bits = self.select(int(q[n]), lfsr)
            out[n] = _as_bits(bits, self, int(q[n]), n)
        return out

    def __repr__(self) -> str:
        return f"{type(self).__name__}()"


class EncoderError(ValueError):
    pass


def _as_bits(bits, encoder, q: int, cycle: int) -> np.ndarray:
    arr = np.asarray(bits)
    if arr.shape != (N_UNARY,):
        raise EncoderError(f"encoder {encoder!r} returned shape {arr.shape} for q={q} at cycle {cycle}; "
                           f"it must return the {N_UNARY} bits u1..u15")
    if arr.dtype != bool:
        if not np.issubdtype(arr.dtype, np.integer) or not np.isin(arr, (0, 1)).all():
            raise EncoderError(f"encoder {encoder!r} returned {arr.tolist()} for q={q} at cycle {cycle}; "
                               "bits must be 0/1 or bools")
        arr = arr.astype(bool)
    return arr


class ThermometerEncoder(Encoder):
    """DEM off: u1..uq selected, the rest not. Deterministic and memoryless; draws no random bit."""
    name = "thermometer"
    memoryless = True

    def select(self, q, lfsr=None):
        return np.arange(N_UNARY) < q

    def select_many(self, q, words, lfsr=None):
        return np.arange(N_UNARY)[None, :] < np.asarray(q)[:, None]


# ------------------------------------------------------------------------------------------------------
# The tree
# ------------------------------------------------------------------------------------------------------
# Fifteen leaves as three groups of five (A1 = u1..u5, A2 = u6..u10, B = u11..u15):
#
#   R (15 -> 10 | 5)          root: A = A1 + A2 gets kA, B gets q - kA
#   A (10 -> 5 | 5)           A1 gets kA1, A2 gets kA - kA1
#   F_g (5 -> 4 | 1), g = A1, A2, B: the pair-of-pairs gets k4, the single leaf u5, u10, u15 gets k5 - k4
#   P_g (4 -> 2 | 2)          the first pair (u1, u2) / second pair (u3, u4) of the group
#   L_g,h (2 -> 1 | 1)        the two leaves of a pair
#
# Every block with n leaves split n1 | n2 and input k gives its first side
#   k1 = floor(k n1 / n) + [u < (k n1 mod n)],   u uniform on 0..n-1,
# so E[k1] = k n1 / n and no side is favoured: with independent uniform draws every leaf would be
# selected with probability q / 15 exactly (by induction down the tree). The draws here are exactly
# uniform one by one over an LFSR period, but all of a clock's draws are functions of one 16-bit state, so
# over a period a leaf's frequency deviates from q / 15 like a binomial sample of 65535 clocks (measured:
# at most 1.7 sigma, docs/model.md). For the balanced blocks (A, P, L) this is the classic switching block: an even input
# splits in halves; an odd input sends the odd one to the first side when the block's random bit is 1,
# to the second when it is 0 (u < n/2 is one bit). R needs u uniform on 0..14 (its first side takes the
# extra one with probability (10 k mod 15) / 15 = 0, 1/3 or 2/3) and the F blocks u uniform on 0..4: R takes
# word 0 mod 15, F_A1, F_A2, F_B take words 1, 2, 3 mod 5.
# The balanced blocks take bits of word 4: A bit 0; P_A1, P_A2, P_B bits 1, 2, 3; L in the order
# (A1 first pair, A1 second pair, A2 first, A2 second, B first, B second) bits 4..9.
# The mod-15 and mod-5 draws are exactly uniform over one LFSR period; a bit is 1 in 32768 of 65535 states.

TREE_GROUPS = ((0, 1, 2, 3, 4), (5, 6, 7, 8, 9), (10, 11, 12, 13, 14))   # u index - 1 of A1, A2, B


def split(k, n1: int, n: int, u):
    """First-side count of a switching block with n leaves split n1 | n - n1, input k, draw u in 0..n-1."""
    k = np.asarray(k, dtype=np.int64)
    return (k * n1) // n + (np.asarray(u, dtype=np.int64) < (k * n1) % n)


def split_bit(k, bit):
    """A balanced block: the odd one goes to the first side when bit is 1."""
    k = np.asarray(k, dtype=np.int64)
    return k // 2 + (k & 1 & np.asarray(bit, dtype=np.int64))


class TreeEncoder(Encoder):
    """DEM on: the tree of switching blocks above (14 blocks, 15 leaves)."""
    name = "tree"

    def select(self, q, lfsr):
        words = np.array([[lfsr.word(j) for j in range(ENCODER_WORDS)]], dtype=np.int64)
        return self.select_many(np.array([q]), words)[0]

    def select_many(self, q, words, lfsr=None):
        q = np.asarray(q, dtype=np.int64)
        w = np.asarray(words, dtype=np.int64)
        out = np.zeros((len(q), N_UNARY), dtype=bool)
        bits = w[:, 4]
        ka = split(q, 10, 15, w[:, 0] % 15)
        ka1 = split_bit(ka, bits & 1)
        k5 = (ka1, ka - ka1, q - ka)
        for g, leaves in enumerate(TREE_GROUPS):
            k4 = split(k5[g], 4, 5, w[:, 1 + g] % 5)
            out[:, leaves[4]] = (k5[g] - k4).astype(bool)
            kp = split_bit(k4, (bits >> (1 + g)) & 1)
            for h, pair_k in enumerate((kp, k4 - kp)):
                first = split_bit(pair_k, (bits >> (4 + 2 * g + h)) & 1)
                out[:, leaves[2 * h]] = first.astype(bool)
                out[:, leaves[2 * h + 1]] = (pair_k - first).astype(bool)
        return out
