"""The project's static linearity definitions, for the model's virtual dice and the array's benches alike.

A transfer is the differential output current Idiff(code) = I(outp) - I(outn) at every code 0..63, with
DEM off. The LSB is the differential step, taken between the end points:
    lsb      = (Idiff(63) - Idiff(0)) / 63
    DNL(c)   = (Idiff(c) - Idiff(c-1)) / lsb - 1          c = 1..63
    INL(c)   = (Idiff(c) - Idiff(0)) / lsb - c            c = 0..63   (endpoint: INL(0) = INL(63) = 0)
A transfer that does not rise from code 0 to code 63 (outputs swapped, or no current) is refused, not
measured: its DNL and INL would look small while the DAC is wrong.
"""
from dataclasses import dataclass

import numpy as np

from .elements import AUX, B0, B1, NAMES, UNARY
from .encoders import ThermometerEncoder

N_CODES = 64


class LinearityError(ValueError):
    pass


def _transfer(idiff) -> np.ndarray:
    t = np.asarray(idiff, dtype=float)
    if t.shape != (N_CODES,):
        raise LinearityError(f"a transfer has {N_CODES} codes, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise LinearityError("a transfer holds a value that is not finite")
    if not t[-1] > t[0]:
        raise LinearityError(f"Idiff does not rise from code 0 ({t[0]:.6g}) to code 63 ({t[-1]:.6g}):"
                             " outputs swapped or no current")
    return t


def lsb(idiff) -> float:
    """The endpoint differential step, in the transfer's unit."""
    t = _transfer(idiff)
    return float((t[-1] - t[0]) / (N_CODES - 1))


def dnl(idiff) -> np.ndarray:
    """DNL in LSB at codes 1..63 (63 values; index i is the step from code i to code i+1)."""
    t = _transfer(idiff)
    return np.diff(t) / lsb(t) - 1.0


def inl(idiff) -> np.ndarray:
    """Endpoint INL in LSB at codes 0..63 (64 values)."""
    t = _transfer(idiff)
    return (t - t[0]) / lsb(t) - np.arange(N_CODES)


@dataclass(frozen=True)
class Worst:
    """The value of largest magnitude (its sign kept) and where it is."""
    value: float
    index: int

    @property
    def abs(self) -> float:
        return abs(self.value)


def worst_abs(values) -> Worst:
    """The entry of largest |value| (the first of equals)."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise LinearityError("worst of an empty or non-finite set")
    i = int(np.argmax(np.abs(v)))
    return Worst(float(v.flat[i]), i)


def worst_dnl(idiff) -> tuple[float, int]:
    """(signed DNL of largest magnitude, the code the step ends at)."""
    w = worst_abs(dnl(idiff))
    return w.value, w.index + 1


def worst_inl(idiff) -> tuple[float, int]:
    """(signed endpoint INL of largest magnitude, its code)."""
    w = worst_abs(inl(idiff))
    return w.value, w.index


def dem_off_transfer(element_currents, ) -> np.ndarray:
    """Idiff at codes 0..63 of an array whose element currents (A, model order b0 b1 u1..u15 aux) are
    given, with DEM off: the thermometer selection of inscram.model; a selected element's current leaves
    on outp, an unselected one's on outn, and the auxiliary element is offline (on neither)."""
    cur = np.asarray(element_currents, dtype=float)
    if cur.shape[-1] != len(NAMES):
        raise LinearityError(f"need {len(NAMES)} element currents, got {cur.shape[-1]}")
    on = dem_off_selection().astype(float)
    off = 1.0 - on
    off[:, AUX] = 0.0
    return cur @ on.T - cur @ off.T


def dem_off_selection() -> np.ndarray:
    """(64, 18) bool: the elements selected at each code with DEM off (b0 = bit 0, b1 = bit 1, u1..uq by
    the thermometer encoder, aux never)."""
    codes = np.arange(N_CODES)
    sel = np.zeros((N_CODES, len(NAMES)), dtype=bool)
    sel[:, B0] = codes & 1
    sel[:, B1] = (codes >> 1) & 1
    sel[:, list(UNARY)] = ThermometerEncoder().select_many(codes >> 2, None)
    return sel
