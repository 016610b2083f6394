"""The brief's four invariants, as functions over traces (model runs, or probes recorded in a
co-simulation and put into a `Trace`). Each returns None when the invariant holds on every cycle and
raises `InvariantError` naming the invariant, the first failing cycle and the element otherwise.

1. weights_sum:          the selected online element weights sum to the code; the auxiliary counts with
                         the weight of the element it stands in for and must stand in for one when online.
2. model_bits:           two traces' encoder bits (select, swap, online, auxiliary assignment) are equal
                         bit for bit.
3. dem_off_memoryless:   with DEM off, the same code gives the same selection (as the encoder made it:
                         the auxiliary's bit counted for the element it stands in for), whatever came
                         before and whatever the seed, over every cycle of every trace given.
4. swap_as_reference:    each swap bit changes only on an edge with its element offline on both sides,
                         and exactly where the reference's changes.
"""
import numpy as np

from .elements import AUX, NAMES


class InvariantError(AssertionError):
    def __init__(self, invariant: str, cycle: int, element: str | None, message: str):
        self.invariant, self.cycle, self.element = invariant, cycle, element
        where = f"cycle {cycle}" + (f", element {element}" if element else "")
        super().__init__(f"{invariant}: {where}: {message}")


def _shape_check(tr, name):
    n = len(tr.codes)
    for f in ("select", "swap", "online"):
        a = getattr(tr, f)
        if a.shape != (n, len(NAMES)):
            raise InvariantError(name, 0, None, f"{f} has shape {a.shape}, expected ({n}, {len(NAMES)})")
    if tr.aux_for.shape != (n,):
        raise InvariantError(name, 0, None, f"aux_for has shape {tr.aux_for.shape}, expected ({n},)")


def _pair_check(tr, reference, name):
    _shape_check(tr, name)
    _shape_check(reference, name)
    if len(tr.codes) != len(reference.codes):
        raise InvariantError(name, min(len(tr.codes), len(reference.codes)), None,
                             f"{len(tr.codes)} cycles against the reference's {len(reference.codes)}")


def weights_sum(tr) -> None:
    name = "weights_sum"
    _shape_check(tr, name)
    w = np.asarray(tr.weights, dtype=np.int64)
    aux_on = tr.online[:, AUX]
    lonely = np.flatnonzero(aux_on & (tr.aux_for < 0))
    if lonely.size:
        raise InvariantError(name, int(lonely[0]), "aux", "the auxiliary is online but stands in for no element")
    eff = np.where(aux_on, w[np.where(tr.aux_for >= 0, tr.aux_for, AUX)], w[AUX])
    wmat = np.broadcast_to(w, tr.select.shape).copy()
    wmat[:, AUX] = eff
    total = ((tr.select & tr.online) * wmat).sum(axis=1)
    bad = np.flatnonzero(total != tr.codes)
    if bad.size:
        c = int(bad[0])
        chosen = [NAMES[i] for i in np.flatnonzero(tr.select[c] & tr.online[c])]
        diff = [NAMES[i] for i in np.flatnonzero(tr.select[c] & ~tr.online[c])]
        extra = f"; selected but offline: {', '.join(diff)}" if diff else ""
        raise InvariantError(name, c, None, f"selected online weights sum to {int(total[c])}, code is "
                             f"{int(tr.codes[c])} (selected online: {', '.join(chosen) or 'none'}{extra})")


def model_bits(tr, reference) -> None:
    name = "model_bits"
    _pair_check(tr, reference, name)
    bad = np.flatnonzero(np.asarray(tr.codes) != np.asarray(reference.codes))
    if bad.size:
        c = int(bad[0])
        raise InvariantError(name, c, None, f"code {int(tr.codes[c])} against the reference's {int(reference.codes[c])}")
    first = None
    for f in ("select", "swap", "online"):
        diff = np.argwhere(getattr(tr, f) != getattr(reference, f))
        if diff.size:
            c, e = (int(v) for v in diff[0])
            if first is None or (c, e) < first[:2]:
                first = (c, e, f, bool(getattr(tr, f)[c, e]), bool(getattr(reference, f)[c, e]))
    if first:
        c, e, f, got, want = first
        raise InvariantError(name, c, NAMES[e], f"{f} is {int(got)}, the reference's is {int(want)}")
    bad = np.flatnonzero(np.asarray(tr.aux_for) != np.asarray(reference.aux_for))
    if bad.size:
        c = int(bad[0])
        who = lambda i: NAMES[i] if i >= 0 else "none"
        raise InvariantError(name, c, "aux", f"stands in for {who(int(tr.aux_for[c]))}, "
                             f"the reference's for {who(int(reference.aux_for[c]))}")


def dem_off_memoryless(*traces) -> None:
    name = "dem_off_memoryless"
    if not traces:
        raise InvariantError(name, 0, None, "no trace given")
    seen: dict[int, tuple[int, int, np.ndarray]] = {}
    for k, tr in enumerate(traces):
        _shape_check(tr, name)
        if getattr(tr, "dem", None) is not False:
            raise InvariantError(name, 0, None, f"trace {k} is not a DEM-off trace (dem={getattr(tr, 'dem', None)!r})")
        sel = tr.logical_select()
        for c, code in enumerate(np.asarray(tr.codes).tolist()):
            if code not in seen:
                seen[code] = (k, c, sel[c])
                continue
            k0, c0, ref = seen[code]
            if not np.array_equal(sel[c], ref):
                e = int(np.flatnonzero(sel[c] != ref)[0])
                where = f" of trace {k}" if len(traces) > 1 else ""
                first = f"trace {k0} cycle {c0}" if len(traces) > 1 else f"cycle {c0}"
                raise InvariantError(name, c, NAMES[e], f"code {code}{where} selects {NAMES[e]}={int(sel[c][e])}, "
                                     f"but {first} with the same code selected {int(ref[e])}")


def swap_as_reference(tr, reference) -> None:
    name = "swap_as_reference"
    _pair_check(tr, reference, name)
    sw, rsw = np.asarray(tr.swap, dtype=bool), np.asarray(reference.swap, dtype=bool)
    start = np.flatnonzero(sw[0] != rsw[0])
    if start.size:
        e = int(start[0])
        raise InvariantError(name, 0, NAMES[e], f"swap starts at {int(sw[0, e])}, the reference's at {int(rsw[0, e])}")
    tog = sw[1:] != sw[:-1]
    rtog = rsw[1:] != rsw[:-1]
    offline_edge = ~tr.online[1:] & ~tr.online[:-1]
    bad_online = np.argwhere(tog & ~offline_edge)
    bad_ref = np.argwhere(tog != rtog)
    cands = []
    if bad_online.size:
        c, e = (int(v) for v in bad_online[0])
        cands.append((c + 1, e, "changes from the cycle before while the element is online in one of the two"))
    if bad_ref.size:
        c, e = (int(v) for v in bad_ref[0])
        what = ("changes from the cycle before where the reference's does not" if tog[c, e]
                else "keeps its value where the reference's changes")
        cands.append((c + 1, e, what))
    if cands:
        c, e, what = min(cands)
        raise InvariantError(name, c, NAMES[e], f"swap {what}")


def check_all(tr, reference) -> None:
    """All four on one trace against its reference (a model run with the same inputs)."""
    weights_sum(tr)
    model_bits(tr, reference)
    if tr.dem is False:
        dem_off_memoryless(tr, reference)
    swap_as_reference(tr, reference)
