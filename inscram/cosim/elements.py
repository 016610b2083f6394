"""The element currents of one die, measured on the co-simulation's own bench (the same DAC netlist, the
same deck, the same die drawn by the same seed): the static bench of the study and of `run(..., die=N)`.

    ec = measure(die=9, corner="tt", trim=16)     # ElementCurrents; kept under build/cosim/elements/
    ec.currents                                    # (18,) A in inscram.model.NAMES order

The bench drives the DAC top's gates from d_source vectors of constructed states (no encoder: a state is a
selection of elements, quad-switched as every clock is), each held HOLD clocks after the power-up, and
reads each state's Ip - In as the average over its last clock's own period (the deck's `avg`, the
quantity the co-simulation's record is):

    state 0        every primary element (b0, b1, u1..u15) online to outn, the auxiliary offline
    state 1 + i    the same with primary element i to outp (i = 0..16)
    state 18       u15 offline, the auxiliary online in its place, every online element to outn
    state 19       the same with the auxiliary to outp
    state 20       every primary element to outp (code 63)

An element's current is half the step it makes: I_i = (Id[1 + i] - Id[0]) / 2, I_aux = (Id[19] - Id[18]) / 2.
`closure_lsb` is how far code 63 lies from the sum of the primary elements' currents, (Id[20] - sum I_i) in
LSB, and `offset_lsb` how far state 0 lies from minus that sum: what a linear sum of element currents
leaves out (the outputs' voltages move with the code, and the elements' output resistance with them).

Why the period average, held HOLD clocks (docs/cosim.md, "The element currents of a die"): every element
switches twice a clock whatever its data, and in the periodic steady state of a held state no charge
accumulates inside a cell, so an element's average current over a clock is its source's current, which
is what its operating point gives (on die 9, within 0.38 mLSB of an operating point of the same die once
the reference current's gain is taken out); the value at the clock's end is not: the handover leaves a
slow tail inside each cell, and the end sample differs from the average by up to 4.3 mLSB an element,
differently for each. A state change also kicks the bias nodes, which recover by about 0.68 a clock, so
after 6 clocks a state's reading was still up to 4 mLSB from its end. So each state is held HOLD clocks
and its readings' history is kept: the reading of every state must have moved by at most SETTLE_BAND_LSB
over its last SETTLE_CLOCKS clocks, or the bench fails (ElementError) rather than give an unsettled
current.
"""
import fcntl
import hashlib
import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from flow.parse_ngspice import NgspiceOutputError, check_cosim_log
from inscram.model.dac import Trace
from inscram.model.elements import AUX, N_ELEMENTS, NAMES, WEIGHTS
from . import deck, harness

HOLD = 16                 # clocks a state
N_STATES = 21
SETTLE_CLOCKS = 4         # a state's reading may move by at most SETTLE_BAND_LSB over its last 4 clocks
SETTLE_BAND_LSB = 1e-3    # 1 mLSB (on die 9 at HOLD 16: 0.70 mLSB at most; at 6 clocks, 11.7)
CACHE_DIR = harness.ROOT / "build" / "cosim" / "elements"
VERSION = 2               # of the bench's states and readings (part of the cache key): 2, period averages
U15 = NAMES.index("u15")


class ElementError(RuntimeError):
    pass


@dataclass
class ElementCurrents:
    die: int | None
    corner: str
    trim: int
    currents: np.ndarray           # (18,) A
    states: np.ndarray             # Ip - In of each state (21,) A, its last clock's period average
    closure_lsb: float
    offset_lsb: float
    history: np.ndarray | None = None   # (21, HOLD) A: each state's period average in each of its clocks
    settle_lsb: float = float("nan")    # the largest move of a state's reading over its last SETTLE_CLOCKS
    run_dir: str = ""
    seconds: float = 0.0

    def summary(self) -> str:
        unit = self.currents / (WEIGHTS * harness.LSB / 2) - 1
        return (f"die {self.die}, {self.corner}, trim {self.trim}: each element's current a unit "
                f"{unit.min():+.3%} .. {unit.max():+.3%} from 1.2 uA; closure {self.closure_lsb:+.4f} LSB, "
                f"offset {self.offset_lsb:+.4f} LSB; settled to {self.settle_lsb * 1e3:.3f} mLSB over the "
                f"last {SETTLE_CLOCKS} of {HOLD} clocks")

    def to_json(self) -> dict:
        d = asdict(self)
        d["currents"] = self.currents.tolist()
        d["states"] = self.states.tolist()
        d["history"] = None if self.history is None else self.history.tolist()
        return d

    @classmethod
    def from_json(cls, d: dict) -> "ElementCurrents":
        d = dict(d)
        d["currents"] = np.array(d["currents"], dtype=float)
        d["states"] = np.array(d["states"], dtype=float)
        if d.get("history") is not None:
            d["history"] = np.array(d["history"], dtype=float)
        return cls(**d)


def state_levels() -> tuple[np.ndarray, np.ndarray]:
    """(select, online), each (N_STATES, 18) bool, in the order of the module's text."""
    prim = np.ones(N_ELEMENTS, dtype=bool)
    prim[AUX] = False
    sel = np.zeros((N_STATES, N_ELEMENTS), dtype=bool)
    on = np.tile(prim, (N_STATES, 1))
    for i in range(AUX):
        sel[1 + i, i] = True
    on[18:20, U15] = False
    on[18:20, AUX] = True
    sel[19, AUX] = True
    sel[20, :AUX] = True
    return sel, on


def bench_trace(trim: int) -> Trace:
    """The constructed states as a Trace of HOLD clocks each (its codes are not read)."""
    sel, on = state_levels()
    sel, on = np.repeat(sel, HOLD, axis=0), np.repeat(on, HOLD, axis=0)
    n = len(sel)
    return Trace(codes=np.zeros(n, dtype=np.int64), select=sel, swap=np.zeros_like(sel), online=on,
                 aux_for=np.where(on[:, AUX], U15, -1), unary=np.zeros((n, 15), dtype=bool), dem=False,
                 isi_scrambling=False, seed=1, n_delay=16, trim=trim, encoder="element bench")


def currents_from_states(ids) -> tuple[np.ndarray, float, float]:
    """(currents (18,), closure_lsb, offset_lsb) from Ip - In of the 21 states."""
    ids = np.asarray(ids, dtype=float)
    if ids.shape != (N_STATES,) or not np.isfinite(ids).all():
        raise ElementError(f"the element bench needs {N_STATES} finite readings, got shape {ids.shape}")
    cur = np.empty(N_ELEMENTS)
    cur[:AUX] = (ids[1:1 + AUX] - ids[0]) / 2
    cur[AUX] = (ids[19] - ids[18]) / 2
    if (cur <= 0).any():
        i = int(np.argmin(cur))
        raise ElementError(f"element {NAMES[i]} measured {cur[i] * 1e6:.4f} uA: an element that does not steer")
    s = cur[:AUX].sum()
    return cur, float((ids[20] - s) / harness.LSB), float((ids[0] + s) / harness.LSB)


def settled(history) -> float:
    """The largest move of a state's reading over its last SETTLE_CLOCKS clocks, in LSB, from the
    (N_STATES, HOLD) history of period averages; ElementError when it exceeds SETTLE_BAND_LSB (a state
    not settled), or the history is not finite or not of that shape."""
    h = np.asarray(history, dtype=float)
    if h.shape != (N_STATES, HOLD) or not np.isfinite(h).all():
        raise ElementError(f"the element bench's history must be {N_STATES} x {HOLD} finite readings, "
                           f"got shape {h.shape}")
    move = np.abs(h[:, -1] - h[:, -1 - SETTLE_CLOCKS]) / harness.LSB
    k = int(np.argmax(move))
    if not move[k] <= SETTLE_BAND_LSB:
        raise ElementError(f"state {k} has not settled: its reading moved by {move[k] * 1e3:.3f} mLSB over its "
                           f"last {SETTLE_CLOCKS} clocks, the band is {SETTLE_BAND_LSB * 1e3:g} mLSB")
    return float(move[k])


def key(die, corner: str, trim: int, dut=None) -> str:
    text = Path(dut if dut is not None else deck.DAC_VIEW).read_bytes()
    h = hashlib.sha256(text + f"\0{die}\0{corner}\0{trim}\0{VERSION}\0{HOLD}\0{harness.RESET}\0"
                              f"{harness.TSTEP}\0{harness.SAMPLE_BEFORE}".encode())
    return h.hexdigest()[:16]


def measure(die: int | None, *, corner: str = "tt", trim: int = 16, dut=None, run_dir=None, cache: bool = True,
            timeout: int = harness.NGSPICE_TIMEOUT) -> ElementCurrents:
    """The die's element currents: read from build/cosim/elements/ when this netlist, die, corner and trim
    were measured before (cache), else measured in `run_dir` (default: a folder beside the cache)."""
    k = key(die, corner, trim, dut)
    CACHE_DIR.mkdir(parents=True, exist_ok=True)
    path = CACHE_DIR / f"{k}.json"
    with open(CACHE_DIR / f"{k}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if cache and path.is_file():
                return ElementCurrents.from_json(json.loads(path.read_text()))
            ec = _measure(die, corner, trim, dut, Path(run_dir) if run_dir else CACHE_DIR / f"run_{k}", timeout)
            tmp = path.with_suffix(".tmp")
            tmp.write_text(json.dumps(ec.to_json()))
            tmp.replace(path)
            return ec
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def _measure(die, corner, trim, dut, run_dir: Path, timeout) -> ElementCurrents:
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tr = bench_trace(trim)
    n, reset = len(tr), harness.RESET
    harness.write_tick(run_dir / "tick.vec", reset + n)
    harness.write_model_vectors(run_dir, tr, np.full(n, trim), reset)
    deck.write_deck(run_dir, gate_source=harness.vector_block(), cycles=n, corner=corner, die=die, dut=dut,
                    period=harness.PERIOD, offset=reset, tstep=harness.TSTEP, before=(harness.SAMPLE_BEFORE,),
                    window=harness.DELAY)
    rc, _, seconds = harness._run_ngspice(run_dir, timeout)
    if rc != 0:
        raise ElementError(f"the element bench's ngspice exited {rc}; see {run_dir / 'ngspice.log'}")
    try:
        check_cosim_log(run_dir / "ngspice.log", deck.DONE)
        s = deck.read_samples(run_dir / "samples.txt", n)
    except (NgspiceOutputError, deck.DeckError, OSError) as e:
        raise ElementError(f"element bench in {run_dir}: {e}") from e
    bad = harness.check_power_up({q: s[q] for q in deck.POWER_UP})
    if bad:
        raise ElementError(f"element bench in {run_dir}: {bad}")
    history = np.asarray(s["avg"], dtype=float).reshape(N_STATES, HOLD)
    move = settled(history)
    ids = history[:, -1]
    cur, closure, offset = currents_from_states(ids)
    return ElementCurrents(die=die, corner=corner, trim=trim, currents=cur, states=ids, closure_lsb=closure,
                           offset_lsb=offset, history=history, settle_lsb=move, run_dir=str(run_dir),
                           seconds=seconds)
