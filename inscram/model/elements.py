"""The 18 elements of the array, in the one order used everywhere (model, RTL ports, probes, benches).

b0 (weight 1), b1 (weight 2), u1..u15 (weight 4, the unary elements the encoder spreads q over) and aux
(weight 4, ISI scrambling only). code = b0 + 2 b1 + 4 q with q the number of unary elements selected.
The auxiliary element is not part of full scale: it carries a signal only while it stands in for an
offline unary element, and its current (dumped to vdda while it is offline) is part of the supply.
"""
import numpy as np

NAMES = ("b0", "b1") + tuple(f"u{i}" for i in range(1, 16)) + ("aux",)
WEIGHTS = np.array([1, 2] + [4] * 15 + [4], dtype=np.int64)
N_ELEMENTS = 18
B0, B1 = 0, 1
UNARY = tuple(range(2, 17))      # indices of u1..u15
AUX = 17
N_UNARY = 15
CODE_MAX = 63                    # 6-bit input
FULL_SCALE_WEIGHT = int(WEIGHTS[:AUX].sum())   # 63: b0 + b1 + u1..u15, the auxiliary left out
TRIM_BITS = 5
TRIM_TAPS = 32

assert len(NAMES) == N_ELEMENTS == len(WEIGHTS)
assert FULL_SCALE_WEIGHT == CODE_MAX


def index(name: str) -> int:
    """Index of an element by name (b0, b1, u1..u15, aux)."""
    try:
        return NAMES.index(name)
    except ValueError:
        raise KeyError(f"no element named {name!r}; the elements are {', '.join(NAMES)}") from None
