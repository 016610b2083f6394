"""The 16-bit LFSR that feeds every random choice of the encoder and the scrambler.

Polynomial x^16 + x^14 + x^13 + x^11 + 1 (maximal length, period 65535), Fibonacci form: the state s
holds the next 16 output bits, bit 0 first; one step shifts right and puts in bit 15 the feedback
s[0] ^ s[2] ^ s[3] ^ s[5]. In sequence terms the output bits obey b[t+16] = b[t] ^ b[t+2] ^ b[t+3] ^ b[t+5]
and the state at step t is sum_k b[t+k] 2^k.

Seed: the state at reset (clock 0). A seed of 0 would lock the register at 0 and is refused; so is a
seed wider than 16 bits.

Use per clock (the RTL does the same, bit for bit): the register advances 128 steps every clock, always,
whatever the code, the DEM enable or the scrambling enable. Clock n owns eight 16-bit words, word j being
the state at step 128 n + 16 j (j = 0..7; word 0 is the state at the start of the clock):
  words 0..4  the encoder's (`Encoder.select` reads them through `Lfsr.word` / `Lfsr.bit`: 80 bits)
  word 5      the scrambler's choice of element: 1 + (word mod 15)
  word 6      the scrambler's wait: 1 + (word & (N_delay - 1))
  word 7      bit 0: the auxiliary's random swap inversion
Since gcd(128, 65535) = 1, over 65535 clocks every word position takes every nonzero 16-bit value
exactly once. A value mod 3, 5 or 15 is therefore exactly uniform over one period (65535 = 15 x 4369); a single bit is 1 in 32768 of the 65535 states (a bias of 7.6e-6 from one half).
"""
import numpy as np

PERIOD = 65535
STEPS_PER_CLOCK = 128
WORDS_PER_CLOCK = 8
ENCODER_WORDS = 5
ENCODER_BITS = 16 * ENCODER_WORDS
WORD_ELEMENT, WORD_WAIT, WORD_AUX = 5, 6, 7
TAPS = (0, 2, 3, 5)          # feedback taps in state-bit terms
POLYNOMIAL = "x^16 + x^14 + x^13 + x^11 + 1"

_STATES_CACHE: dict[int, np.ndarray] = {}


class SeedError(ValueError):
    pass


def check_seed(seed) -> int:
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise SeedError(f"LFSR seed must be an integer 1..0xFFFF, got {seed!r}")
    seed = int(seed)
    if seed == 0:
        raise SeedError("LFSR seed 0 is refused: a zero state never leaves 0 (the register would lock)")
    if seed < 0 or seed > 0xFFFF:
        raise SeedError(f"LFSR seed {seed:#x} is not a 16-bit value (1..0xFFFF)")
    return seed


def step(state: int) -> int:
    """One step of the register (the definition; the tables below are built from it)."""
    fb = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
    return (state >> 1) | (fb << 15)


def states(seed: int) -> np.ndarray:
    """The state at each step 0..65534 from `seed` (uint16); step t of any run is index t mod 65535."""
    seed = check_seed(seed)
    tab = _STATES_CACHE.get(seed)
    if tab is None:
        out = np.empty(PERIOD, dtype=np.uint16)
        s = seed
        for t in range(PERIOD):
            out[t] = s
            s = step(s)
        if s != seed:
            raise RuntimeError("LFSR did not return to its seed after 65535 steps")
        out.setflags(write=False)
        if len(_STATES_CACHE) > 64:
            _STATES_CACHE.clear()
        _STATES_CACHE[seed] = tab = out
    return tab


def clock_words(seed: int, n_clocks: int) -> np.ndarray:
    """Words of clocks 0..n_clocks-1: array (n_clocks, 8) of uint16, row n word j = state at 128 n + 16 j."""
    tab = states(seed)
    t = (np.arange(n_clocks, dtype=np.int64)[:, None] * STEPS_PER_CLOCK
         + 16 * np.arange(WORDS_PER_CLOCK, dtype=np.int64)[None, :]) % PERIOD
    return tab[t]


class Lfsr:
    """The Dac's LFSR, as an encoder sees it during one clock.

    `word(j)` (j = 0..4) is the encoder's j-th 16-bit word of the current clock, never 0; `bit(k)`
    (k = 0..79) is bit k % 16 of word k // 16. Reading does not advance the register: the Dac advances it
    by 128 steps at every clock, so an encoder gets the same 80 bits whatever it reads. `clock` is the
    current clock index from reset and `state` the register at the start of the clock (word 0).
    """

    def __init__(self, seed: int):
        self.seed = check_seed(seed)
        self._tab = states(self.seed)
        self.clock = 0

    @property
    def state(self) -> int:
        return int(self._tab[(self.clock * STEPS_PER_CLOCK) % PERIOD])

    def word(self, j: int) -> int:
        if not (isinstance(j, (int, np.integer)) and 0 <= j < ENCODER_WORDS):
            raise IndexError(f"an encoder has words 0..{ENCODER_WORDS - 1} a clock; asked for {j!r}")
        return int(self._tab[(self.clock * STEPS_PER_CLOCK + 16 * int(j)) % PERIOD])

    def bit(self, k: int) -> int:
        if not (isinstance(k, (int, np.integer)) and 0 <= k < ENCODER_BITS):
            raise IndexError(f"an encoder has bits 0..{ENCODER_BITS - 1} a clock; asked for {k!r}")
        return (self.word(int(k) // 16) >> (int(k) % 16)) & 1

    def reset(self) -> None:
        self.clock = 0

    def next_clock(self) -> None:
        self.clock += 1
