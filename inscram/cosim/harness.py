"""The co-simulation's bench around the DAC's schematic top (the reference loop, its trim string and the
array of 18 elements with their bias and loads, cells/dac/inscram_dac.spice): its constants, the vector
files and d_cosim block that drive the gates, the ngspice run, and the reading of a finished run folder
with every check (`collect`, `check`, `check_power_up`). The run itself, `run`, is in
`inscram.cosim.runner` (exported as `inscram.cosim.run`); the element bench of a die,
`inscram.cosim.elements`, uses these same pieces, so both sit above this module.

The bench's only elements are the supplies and the external reference (Vdda, Vref, ramped up from 0 in
the first of the RESET reset clocks), the gate and trim-line levels (dac_bridge) and two 0 V sources that
read the load currents (inscram.cosim.deck).

Every clock of every run is checked (`checks`, each None when it holds on every clock, else the message
naming the first failing clock): the four invariants of `inscram.model.invariants` on the probes that
ngspice recorded (select, swap and online of every element), the 144 gate nodes against the model's
`Trace.gates()` in both halves of every clock, the 32 trim taps, the power-up (the reset clocks' last
readings settled and the loop regulating), and the differential current Ip - In sampled `SAMPLE_BEFORE`
before the end of every clock within `BAND_LSB` of the expected current: on nominal devices the model's
ideal (code - 31.5) x 2.4 uA; on a die, the sum of that die's element currents measured on the same
bench (`inscram.cosim.elements`), each with the sign of its selection (docs/cosim.md, "Where the current
is sampled and its band").
"""
import os
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cells.dac.bench import SENSE_TOLERANCE   # power-up: the loop's sense line within this of Vref
from flow.parse_ngspice import NgspiceOutputError, check_cosim_log, read_eprvcd, value_at
from inscram.model import invariants
from inscram.model.dac import GATES, Trace, trim_taps
from inscram.model.elements import N_ELEMENTS, TRIM_TAPS
from inscram.rtl.probes import trace_from_probes
from . import build, deck, vectors

ROOT = Path(__file__).resolve().parent.parent.parent
PERIOD = 20e-9            # the specification's clock period (50 MS/s)
RESET = 60                # reset clocks before clock 0: the power-up (supplies ramped over 0.2 us; the
                          # loop and the array settle within 1 us, docs/cosim.md)
DELAY = 1e-9              # d_cosim's output delay; d_source vectors are shifted by the same
LSB = 2.4e-6              # the specification's LSB (A)
SAMPLE_BEFORE = 0.5e-9    # Ip - In is sampled this long before the end of each clock
BAND_LSB = 0.5            # |Ip - In - ideal| limit at the sample, in LSB
TSTEP = 0.2e-9            # transient step (gear integration); see docs/cosim.md
NGSPICE_TIMEOUT = 7200    # hang guard of one ngspice run (s); its expiry is a failure
SETTLED_LSB = 0.01        # power-up: |Ip - In| moves less than this over the last 8 reset clocks
EPRVCD_MAX = 93           # eprvcd takes at most 93 nodes a call

PROBE_PORTS = {"sel_probe": "sel", "swap_probe": "swap", "online_probe": "online"}
PROBE_NODES = [f"{p}_{i}" for p in PROBE_PORTS.values() for i in range(N_ELEMENTS)]
TAP_NODES = [f"tap_{t}" for t in range(TRIM_TAPS)]
CHECKS = ("weights_sum", "model_bits", "dem_off_memoryless", "swap_as_reference", "gates", "trim_taps",
          "power_up", "idiff")


class CosimError(RuntimeError):
    """The co-simulation could not be run or read."""


class CosimCheckError(AssertionError):
    def __init__(self, result, failed):
        self.result = result
        self.failed = failed
        super().__init__("co-simulation checks failed: " + "; ".join(f"{k}: {v}" for k, v in failed.items())
                         + f" (path {result.path}, run folder {result.run_dir})")


@dataclass
class CosimResult:
    path: str
    run_dir: Path
    trace: Trace                       # the model's run of the same inputs (the reference)
    probes: Trace | None               # what ngspice recorded, as a Trace
    idiff: np.ndarray                  # Ip - In of each clock (A), SAMPLE_BEFORE before its end
    ideal: np.ndarray                  # (code - 31.5) x LSB (A)
    idd: np.ndarray                    # total vdda current of each clock at the same instant (A)
    avg: np.ndarray | None = None      # Ip - In averaged over each clock's own period (A)
    expected: np.ndarray | None = None  # what idiff is checked against (A): ideal, or the die's elements
    die: int | None = None
    elements: object = None            # inscram.cosim.elements.ElementCurrents of the die (None: nominal)
    power_up: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)
    fallback_reason: str | None = None
    corner: str = "tt"
    seconds: float = 0.0               # wall time of the ngspice run
    points: int = 0                    # time points of the transient

    @property
    def ok(self) -> bool:
        """Every check that applies was made and holds on every clock."""
        need = [k for k in CHECKS if not (k == "dem_off_memoryless" and self.trace.dem)]
        return all(k in self.checks and self.checks[k] is None for k in need)

    @property
    def error_lsb(self) -> np.ndarray:
        """Ip - In less the expected current of each clock, in LSB."""
        ref = self.ideal if self.expected is None else self.expected
        return (self.idiff - ref) / LSB

    def summary(self) -> str:
        lines = [f"path: {self.path}" + (f" (fallback: {self.fallback_reason})" if self.fallback_reason else ""),
                 f"run folder: {self.run_dir}",
                 f"clocks: {len(self.trace)}, corner {self.corner}, "
                 + ("nominal devices" if self.die is None else f"die {self.die} (the kit's mismatch, seed {self.die})")
                 + f", ngspice {self.seconds:.1f} s, {self.points} time points"]
        if self.elements is not None:
            lines.append(f"expected Ip - In: the die's element currents ({self.elements.summary()})")
        for k in CHECKS:
            if k not in self.checks:
                v = "not applicable (DEM on)" if k == "dem_off_memoryless" and self.trace.dem else "not run"
            else:
                v = self.checks[k] or "pass on every clock"
            lines.append(f"  {k:20s} {v}")
        if len(self.idiff):
            e = self.error_lsb
            j = int(np.argmax(np.abs(e)))
            what = "ideal" if self.expected is None else "expected"
            lines.append(f"  worst |Ip - In - {what}| = {abs(e[j]):.4f} LSB at clock {j} (code {int(self.trace.codes[j])})")
            lines.append(f"  total vdda current {self.idd.min() * 1e6:.2f} .. {self.idd.max() * 1e6:.2f} uA")
        return "\n".join(lines)


def input_nodes() -> list[str]:
    """The d_cosim input nodes in the .so's port order, most significant bit first."""
    return [n if w == 1 else f"{n}{b}" for n, w in build.INPUTS for b in range(w - 1, -1, -1)]


def output_nodes() -> list[str]:
    out = []
    for n, w in build.OUTPUTS:
        base = PROBE_PORTS.get(n, "tap" if n == "trim_tap" else n)
        out += [f"{base}_{b}" for b in range(w - 1, -1, -1)]
    return out


def write_inputs(path, codes, trims, *, seed: int, dem: bool, isi: bool, reset: int = RESET,
                 period: float = PERIOD) -> None:
    """The RTL's inputs as a d_source file: clk high in the first half of every clock (rising edges at
    m T), rst high at the first `reset` rising edges, each clock's code and trim code set at the falling
    edge before it; seed and enables held."""
    n = len(codes)
    total = reset + n
    nodes = input_nodes()
    rows, times = [], []
    static = {"dem_en": int(dem), "isi_en": int(isi)}
    static.update({f"seed{b}": (seed >> b) & 1 for b in range(16)})
    for h in range(2 * total):
        m = h // 2                              # clock of this half
        nxt = m + 1 if h % 2 else m             # the clock whose inputs are being held
        k = nxt - reset
        v = dict(static)
        v["clk"] = int(h % 2 == 0)
        v["rst"] = int(k < 0)
        code = int(codes[k]) if 0 <= k < n else (int(codes[-1]) if k >= n else 0)
        trim = int(trims[k]) if 0 <= k < n else (int(trims[-1]) if k >= n else int(trims[0]))
        v.update({f"code{b}": (code >> b) & 1 for b in range(6)})
        v.update({f"trim_code{b}": (trim >> b) & 1 for b in range(5)})
        rows.append([bool(v[x]) for x in nodes])
        times.append(h * period / 2)
    vectors.write_dsource(path, nodes, times, rows,
                          ["inscram controller inputs for d_cosim (inscram/cosim/harness.py)",
                           "columns: time (s), then " + " ".join(nodes[:8]) + " ..."])


def write_probe_vectors(path, select, swap, online, taps, *, reset: int, period: float = PERIOD,
                        delay: float = DELAY) -> None:
    """Probe and tap levels of every clock (reset clocks included), (reset + cycles, 18) / (.., 32) bool,
    as a d_source file; each clock's levels start `delay` after its rising edge (at 0 for clock 0)."""
    nodes = PROBE_NODES + TAP_NODES
    levels = np.concatenate([select, swap, online, taps], axis=1)
    times = np.arange(len(levels)) * period
    times[1:] += delay
    vectors.write_dsource(path, nodes, times, levels,
                          ["inscram probe vectors for an XSPICE d_source (inscram/cosim/harness.py)",
                           "columns: time (s), then sel_0..17 swap_0..17 online_0..17 tap_0..31"])


def reset_high_nodes() -> list[str]:
    """Gate nodes that are high in the reset state (vectors.reset_levels(), either half)."""
    rst = vectors.reset_levels()
    return [f"{g}_{i}" for g in GATES for i in range(N_ELEMENTS) if rst[g][:, i].any()]


def dcosim_block(so: Path) -> str:
    """The RTL's d_cosim instance and its inputs' d_source. d_cosim's outputs are 0 until its first
    evaluation, one DELAY after t = 0, so the operating point at t = 0 would see every switch off and
    every cell off, which is not a state of the circuit (in reset every primary cell steers to node 2) and
    disturbs vbn, a node of several pF held by one 1.2 uA replica, for microseconds. A bench power-on
    hold therefore ORs each gate that is high in reset with a d_source pulse `por` that is high from 0 to
    DELAY: from DELAY on, every gate is the RTL's output alone."""
    ins, outs = input_nodes(), output_nodes()
    held = set(reset_high_nodes())
    dout = [f"{n}_rtl" if n in held else n for n in outs]
    lines = [vectors.dsource_instance("ainputs", ins, "ctrl_inputs", "inputs.vec"), "actrl ["]
    for j in range(0, len(ins), 18):
        lines.append("+ " + " ".join(ins[j:j + 18]))
    lines.append("+ ] [")
    for j in range(0, len(dout), 18):
        lines.append("+ " + " ".join(dout[j:j + 18]))
    lines.append("+ ] null ctrl")
    lines.append(f'.model ctrl d_cosim simulation="{Path(so).resolve()}" delay={DELAY!r}')
    lines.append("* Power-on hold (bench): por is high from 0 to DELAY.")
    lines.append(vectors.dsource_instance("apor", ["por"], "por_pulse", "por.vec"))
    lines.append(".model por_or d_or(rise_delay=1e-12 fall_delay=1e-12)")
    for n in outs:
        if n in held:
            lines.append(f"aor_{n} [{n}_rtl por] {n} por_or")
    lines.append(tick_block())
    return "\n".join(lines)


def write_por(path) -> None:
    vectors.write_dsource(path, ["por"], [0.0, DELAY], [[True], [False]],
                          ["inscram bench power-on hold (inscram/cosim/harness.py): high from 0 to the d_cosim delay"])


def vector_block() -> str:
    return (vectors.d_source_block("gates.vec") + "\n"
            + vectors.dsource_instance("aprobes", PROBE_NODES + TAP_NODES, "probe_vectors", "probes.vec") + "\n"
            + tick_block())


def tick_block() -> str:
    """A bench node that toggles at every half clock to the end of the run: recorded with every chunk
    of nodes, its last event tells a complete recording from a truncated one."""
    return vectors.dsource_instance("atick", ["tick"], "tick_src", "tick.vec")


def write_tick(path, total_clocks: int, period: float = PERIOD) -> None:
    h = np.arange(2 * total_clocks)
    vectors.write_dsource(path, ["tick"], h * period / 2, (h % 2 == 0)[:, None],
                          ["inscram bench tick (inscram/cosim/harness.py): toggles at every half clock"])


def record_control(chunks) -> str:
    return "\n".join(f"eprvcd {' '.join(c)} > rec_{j}.vcd" for j, c in enumerate(chunks))


def record_chunks() -> list[list[str]]:
    """Nodes of each eprvcd call (at most 93 a call); `tick` is in every one."""
    gates = vectors.node_names()
    half = len(gates) // 2
    return [PROBE_NODES + TAP_NODES + ["tick"], gates[:half] + ["tick"], gates[half:] + ["tick"]]


def _run_ngspice(run_dir: Path, timeout: int) -> tuple[int, str, float]:
    home = run_dir / "home"
    home.mkdir(exist_ok=True)
    env = dict(os.environ, HOME=str(home), OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    try:
        with open(run_dir / "ngspice.log", "w") as log:
            p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=run_dir, env=env, stdout=log,
                               stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise CosimError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CosimError(f"ngspice did not finish within {timeout} s (a hang guard; a failure); "
                         f"run folder {run_dir}") from None
    seconds = time.monotonic() - t0
    return p.returncode, (run_dir / "ngspice.log").read_text(errors="replace"), seconds


def _read_recording(run_dir: Path, cycles: int, reset: int, period: float):
    """(select, swap, online (cycles, 18) at half a; gates {gate: (cycles, 2, 18)}; taps (cycles, 32))."""
    events = {}
    last_half = (2 * (reset + cycles) - 1) * period / 2
    for j, chunk in enumerate(record_chunks()):
        ev = read_eprvcd(run_dir / f"rec_{j}.vcd", chunk)
        tt, tv = ev["tick"]
        if len(tt) != 2 * (reset + cycles) or abs(tt[-1] - last_half) > 1e-12:
            raise CosimError(f"rec_{j}.vcd: the recording ends early (tick has {len(tt)} events, the last at "
                             f"{tt[-1]:.4g} s; {2 * (reset + cycles)} to {last_half:.4g} s expected)")
        events.update(ev)
    t = {h: (reset + np.arange(cycles)) * period + DELAY + (2 * h + 1) * period / 4 for h in (0, 1)}
    probe = {}
    for port in PROBE_PORTS.values():
        halves = [np.stack([value_at(events[f"{port}_{i}"], t[h]) for i in range(N_ELEMENTS)], axis=1)
                  for h in (0, 1)]
        changed = np.argwhere(halves[0] != halves[1])
        if changed.size:
            c, i = (int(v) for v in changed[0])
            raise CosimError(f"probe {port}_{i} changes within clock {c} (registered probes hold a clock)")
        probe[port] = halves[0].astype(bool)
    gates = {g: np.stack([np.stack([value_at(events[f"{g}_{i}"], t[h]) for i in range(N_ELEMENTS)], axis=1)
                          for h in (0, 1)], axis=1).astype(bool) for g in GATES}
    taps = np.stack([value_at(events[f"tap_{k}"], t[0]) for k in range(TRIM_TAPS)], axis=1).astype(bool)
    return probe, gates, taps


def _first_gate_difference(got: dict, want: dict) -> str | None:
    first = None
    for g in GATES:
        diff = np.argwhere(got[g] != want[g])
        if diff.size:
            c, h, e = (int(v) for v in diff[0])
            if first is None or (c, h) < first[:2]:
                first = (c, h, g, e, bool(got[g][c, h, e]))
    if first is None:
        return None
    c, h, g, e, v = first
    from inscram.model.elements import NAMES
    return f"cycle {c}, half {'ab'[h]}: gate {g} of {NAMES[e]} is {int(v)}, the model's is {int(not v)}"


def expected_current(reference: Trace, currents=None) -> np.ndarray:
    """The current Ip - In of each clock that `idiff` is checked against (A): with `currents` None the
    model's ideal (code - 31.5) x LSB; else the sum over the online elements of +I_i (selected) or -I_i,
    I_i the die's measured element currents (18, A) in `NAMES` order."""
    if currents is None:
        return reference.idiff_lsb() * LSB
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (N_ELEMENTS,) or not np.isfinite(currents).all() or (currents <= 0).any():
        raise CosimError(f"element currents must be 18 positive numbers, got {currents}")
    sign = np.where(reference.online, np.where(reference.select, 1.0, -1.0), 0.0)
    return sign @ currents


def check_power_up(pu: dict) -> str | None:
    """The power-up before clock 0: Ip - In settled over the last reset clocks, and the loop regulating."""
    move = abs(pu["pu_late"] - pu["pu_early"]) / LSB
    if not move <= SETTLED_LSB:
        return (f"power_up: Ip - In still moved {move:.4f} LSB over the last 8 reset clocks "
                f"(limit {SETTLED_LSB} LSB): not settled at clock 0")
    if not abs(pu["sense_end"]) <= SENSE_TOLERANCE:
        return (f"power_up: the loop's sense line is {pu['sense_end'] * 1e3:+.2f} mV off Vref at clock 0 "
                f"(limit {SENSE_TOLERANCE * 1e3:g} mV): the loop does not regulate")
    return None


def check(probes: Trace, reference: Trace, gates: dict, idiff: np.ndarray, expected=None) -> dict:
    """Every check on every clock; name -> None (holds) or the message. `expected` (A a clock) is what
    idiff is held to within BAND_LSB (default: the model's ideal)."""
    out = {}
    for name, fn in (("weights_sum", lambda: invariants.weights_sum(probes)),
                     ("model_bits", lambda: invariants.model_bits(probes, reference)),
                     ("dem_off_memoryless", lambda: invariants.dem_off_memoryless(probes, reference)),
                     ("swap_as_reference", lambda: invariants.swap_as_reference(probes, reference))):
        if name == "dem_off_memoryless" and reference.dem:
            continue                     # not applicable: the tree draws from the LFSR
        try:
            fn()
            out[name] = None
        except invariants.InvariantError as e:
            out[name] = str(e)
    out["gates"] = _first_gate_difference(gates, reference.gates())
    want = expected_current(reference) if expected is None else np.asarray(expected, dtype=float)
    what = "the ideal" if expected is None else "the die's expected"
    err = (np.asarray(idiff) - want) / LSB
    bad = np.flatnonzero(~(np.abs(err) <= BAND_LSB))
    out["idiff"] = None if not bad.size else (
        f"cycle {int(bad[0])}: Ip - In is {idiff[bad[0]] * 1e6:.3f} uA, {what} {want[bad[0]] * 1e6:.3f} uA "
        f"({err[bad[0]]:+.3f} LSB; the band is +-{BAND_LSB} LSB)")
    return out


def write_model_vectors(run_dir, trace: Trace, trims, reset: int) -> None:
    """gates.vec and probes.vec of a trace (the model's, or a bench's constructed one) for d_source: the
    reset clocks' levels first (vectors.reset_levels(); probes: primaries online, nothing selected)."""
    run_dir = Path(run_dir)
    vectors.write_vectors(run_dir / "gates.vec", trace.gates(), PERIOD, reset, delay=DELAY)
    taps = np.array([trim_taps(int(t)) for t in trims])
    rs = lambda a, fill: np.concatenate([np.broadcast_to(fill, (reset, a.shape[1])), a])
    prim = np.ones(N_ELEMENTS, dtype=bool)
    prim[-1] = False
    write_probe_vectors(run_dir / "probes.vec", rs(trace.select, False), rs(trace.swap, False),
                        rs(trace.online, prim), rs(taps, taps[0]), reset=reset)


def collect(run_dir, reference: Trace, *, path: str, trims=None, reset: int = RESET, corner: str = "tt",
            fallback_reason: str | None = None, seconds: float = 0.0, die: int | None = None,
            elements=None) -> CosimResult:
    """Read a finished run folder (log, samples, recorded events) and make every check. Raises
    CosimError when anything cannot be read; the checks' verdicts are in the result."""
    run_dir = Path(run_dir)
    n = len(reference)
    trims = np.full(n, reference.trim, dtype=np.int64) if trims is None else np.asarray(trims)
    try:
        check_cosim_log(run_dir / "ngspice.log", deck.DONE)
        samples = deck.read_samples(run_dir / "samples.txt", n)
        probe, gates, taps = _read_recording(run_dir, n, reset, PERIOD)
    except (NgspiceOutputError, deck.DeckError, OSError) as e:
        raise CosimError(f"{path} run in {run_dir}: {e}") from e
    probes = trace_from_probes(reference.codes, probe["sel"], probe["swap"], probe["online"],
                               dem=reference.dem, isi_scrambling=reference.isi_scrambling,
                               seed=reference.seed, n_delay=reference.n_delay, trim=int(trims[0]),
                               encoder=path)
    idiff = samples["id"][0]
    expected = None if elements is None else expected_current(reference, elements.currents)
    pu = {k: samples[k] for k in deck.POWER_UP}
    result = CosimResult(path=path, run_dir=run_dir, trace=reference, probes=probes, idiff=idiff,
                         ideal=reference.idiff_lsb() * LSB, idd=samples["idd"][0], avg=samples["avg"],
                         expected=expected, die=die, elements=elements, power_up=pu,
                         fallback_reason=fallback_reason, corner=corner, seconds=seconds,
                         points=samples["npts"])
    result.checks = check(probes, reference, gates, idiff, expected)
    result.checks["power_up"] = check_power_up(pu)
    want_taps = np.array([trim_taps(int(t)) for t in trims])
    bad = np.argwhere(taps != want_taps)
    result.checks["trim_taps"] = None if not bad.size else (
        f"cycle {int(bad[0][0])}: tap {int(bad[0][1])} is {int(taps[tuple(bad[0])])}, the model's is "
        f"{int(want_taps[tuple(bad[0])])}")
    return result
