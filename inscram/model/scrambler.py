"""ISI scrambling ("An ISI Scrambling Technique for Dynamic Element Matching Current-Steering DACs",
Section II), clock by clock, from the LFSR's words 5, 6 and 7 (see `lfsr`).

- Idle: every primary unary element u1..u15 is online; the auxiliary is offline. At the first idle clock
  the wait W = 1 + (word 6 & (N_delay - 1)) is drawn (1..N_delay, N_delay a power of two); the idle
  stretch lasts W clocks.
- Episode (the 8 clocks after the idle stretch): at its first clock the element u_e, e = 1 + (word 5 mod 15),
  goes offline for 8 clocks and the auxiliary stands in for it, taking its input bit. Its swap is
  inverted at the 5th offline clock (after being offline for 4 clocks). Then the next idle stretch starts.
- The auxiliary's swap: at every idle clock whose previous clock was idle too (the auxiliary offline on
  both sides of the edge) it is inverted when bit 0 of word 7 is 1, else kept. With W = 1 it has no such
  edge in that stretch.
- Every swap bit changes only on an edge with its element offline on both sides.
- Reset (clock 0): idle, first idle clock, every swap bit 0. With scrambling off, every primary is online,
  the auxiliary offline and every swap 0; the LFSR still advances, so the encoder's bits do not depend on
  the scrambling enable.

The choice of element is exactly uniform over one LFSR period (each residue mod 15 appears 4369 times in
the 65535 states). The wait is not exactly uniform: over a period the low log2(N_delay) bits of a state
take the all-zero pattern one time fewer than each other pattern, so W = 1 is short by one count in
65536 / N_delay (with N_delay = 65536, W = 1 never occurs).
"""
import numpy as np

from .elements import AUX, N_ELEMENTS, UNARY
from .lfsr import WORD_AUX, WORD_ELEMENT, WORD_WAIT

OFFLINE_CLOCKS = 8
SWAP_AT = 5            # the offline clock at which the swap is inverted (after 4 offline clocks)
N_DELAY_MAX = 65536


def check_n_delay(n_delay) -> int:
    if isinstance(n_delay, bool) or not isinstance(n_delay, (int, np.integer)):
        raise ValueError(f"n_delay must be an integer power of two 1..{N_DELAY_MAX}, got {n_delay!r}")
    n_delay = int(n_delay)
    if n_delay < 1:
        raise ValueError(f"n_delay {n_delay} is below 1: the wait is 1..N_delay clocks")
    if n_delay > N_DELAY_MAX or n_delay & (n_delay - 1):
        raise ValueError(f"n_delay {n_delay} is not a power of two 1..{N_DELAY_MAX} "
                         "(the wait is drawn as low bits of an LFSR word)")
    return n_delay


def scramble(words: np.ndarray, n_delay: int, enabled: bool):
    """Per clock: (offline, swap, idle).

    offline: (cycles,) int, index (2..16) of the primary element taken offline, -1 if none;
    swap: (cycles, 18) bool; idle: (cycles,) bool, True while no episode runs."""
    n = len(words)
    offline = np.full(n, -1, dtype=np.int64)
    swap = np.zeros((n, N_ELEMENTS), dtype=bool)
    idle = np.ones(n, dtype=bool)
    if not enabled:
        return offline, swap, idle
    n_delay = check_n_delay(n_delay)
    w_el = words[:, WORD_ELEMENT].astype(np.int64).tolist()
    w_wait = words[:, WORD_WAIT].astype(np.int64).tolist()
    w_aux = words[:, WORD_AUX].astype(np.int64).tolist()
    cur = [False] * N_ELEMENTS
    wait, prev_idle, phase, elem = None, False, 0, -1
    rows = []
    for t in range(n):
        if phase == 0:                       # idle
            if wait is None:
                wait = 1 + (w_wait[t] & (n_delay - 1))
            elif prev_idle and (w_aux[t] & 1):
                cur[AUX] = not cur[AUX]
            wait -= 1
            offline_t = -1
            prev_idle = True
            if wait == 0:
                wait, phase = None, 1
        else:                                # offline clock `phase` of the episode
            if phase == 1:
                elem = UNARY[w_el[t] % 15]
            if phase == SWAP_AT:
                cur[elem] = not cur[elem]
            offline_t = elem
            idle[t] = False
            prev_idle = False
            phase = phase + 1 if phase < OFFLINE_CLOCKS else 0
        offline[t] = offline_t
        rows.append(list(cur))
    swap[:] = np.array(rows, dtype=bool)
    return offline, swap, idle
