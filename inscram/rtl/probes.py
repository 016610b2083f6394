"""Probe bits, as the RTL or ngspice gives them, turned into an `inscram.model.Trace`.

The RTL's probes are three 18-bit vectors a clock in element order (bit i = element i of
`inscram.model.elements.NAMES`): select, swap and online. The auxiliary's assignment is not a probe of its
own: while the auxiliary is online it stands in for the one unary element that is offline. Probes that
break this (the auxiliary online with no unary element or several offline) give the auxiliary no
assignment (-1), which `inscram.model.invariants.weights_sum` then refuses, naming the clock.
"""
import numpy as np

from inscram.model.dac import Trace
from inscram.model.elements import AUX, N_ELEMENTS, UNARY

ELEMENT_MASK = (1 << N_ELEMENTS) - 1


class ProbeError(ValueError):
    pass


def unpack(words, width: int = N_ELEMENTS) -> np.ndarray:
    """Integers (any shape) to bool bits, bit i in the last axis at index i."""
    w = np.asarray(words, dtype=np.int64)
    return ((w[..., None] >> np.arange(width)) & 1).astype(bool)


def pack(bits) -> np.ndarray:
    """Bool bits in the last axis (index i = bit i) to integers."""
    b = np.asarray(bits, dtype=np.int64)
    return (b << np.arange(b.shape[-1])).sum(axis=-1)


def trace_from_probes(codes, select, swap, online, *, dem: bool, isi_scrambling: bool, seed: int,
                      n_delay: int, trim: int = 16, encoder: str = "rtl") -> Trace:
    """A Trace from (cycles, 18) bool probe arrays; `unary` is the encoder's selection as the probes show
    it (the auxiliary's bit counted for the element it stands in for)."""
    codes = np.asarray(codes, dtype=np.int64)
    n = len(codes)
    arrays = []
    for name, a in (("select", select), ("swap", swap), ("online", online)):
        a = np.asarray(a)
        if a.shape != (n, N_ELEMENTS) or a.dtype != bool:
            raise ProbeError(f"{name} probes have shape {a.shape} and dtype {a.dtype}; "
                             f"expected ({n}, {N_ELEMENTS}) bool")
        arrays.append(a)
    select, swap, online = arrays
    aux_for = np.full(n, -1, dtype=np.int64)
    off_unary = ~online[:, UNARY[0]:UNARY[-1] + 1]
    one = online[:, AUX] & (off_unary.sum(axis=1) == 1)
    aux_for[one] = UNARY[0] + np.argmax(off_unary[one], axis=1)
    tr = Trace(codes=codes, select=select.copy(), swap=swap.copy(), online=online.copy(), aux_for=aux_for,
               unary=np.zeros((n, len(UNARY)), dtype=bool), dem=dem, isi_scrambling=isi_scrambling,
               seed=seed, n_delay=n_delay, trim=trim, encoder=encoder)
    tr.unary = tr.logical_select()[:, UNARY[0]:UNARY[-1] + 1]
    return tr
