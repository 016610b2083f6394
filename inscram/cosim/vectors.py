"""Gate levels of the 18 unit cells as an XSPICE d_source vector file, and its reader.

Node order (the column order of the file and the port order of the d_source instance): gate-major,
element-minor,

    ga1_0 .. ga1_17, gb1_0 .. gb1_17, ga2_0 .., gb2_0 .., gao_0 .., gbo_0 .., swp_0 .., nswp_0 .. nswp_17

with the gates in `inscram.model.GATES` order (ga1 gb1 ga2 gb2 gao gbo swp nswp) and element i in
`inscram.model.NAMES` order (0 b0, 1 b1, 2..16 u1..u15, 17 aux): 144 nodes.

Timing: half k (0 = phase a, 1 = phase b) of clock n starts at t = (offset + n) T + k T / 2, where
`offset` is the number of reset clocks written before clock 0. In every reset clock each primary element
(b0, b1, u1..u15) steers to node 2 (ga2 in phase a, gb2 in phase b), the auxiliary is offline (gao, gbo)
and no element is swapped (swp 0, nswp 1). The first line is at t = 0 (d_source needs that; an entry at
0 < t <= 0.1 ns stalls silently, so the half period must be longer than that). A line is written at each
half-clock start whose levels differ from the line before; the source holds the last line to the end.

File format: comment lines start with `*`; each data line is the time in seconds, then one state per
node, `0s` or `1s`. ngspice-45 reads each line into a fixed buffer: a 144-node line (about 450
characters) is read, a 400-node line (1200 characters) was refused ("d_source word length and number
of columns in file differ") and the source then drives all zeros. `write_vectors` refuses lines over
`MAX_LINE` characters; comment lines are kept short for the same reason.
"""
from pathlib import Path

import numpy as np

from inscram.model.dac import GATES
from inscram.model.elements import AUX, N_ELEMENTS, NAMES

MAX_LINE = 900          # characters per line, well inside what ngspice-45's d_source reads
MIN_FIRST_STEP = 0.1e-9  # an entry at 0 < t <= 0.1 ns stalls d_source
_STATE = {False: "0s", True: "1s"}
_PARSE = {"0s": False, "1s": True}


class VectorError(ValueError):
    pass


def node_names() -> list[str]:
    """The 144 digital gate nodes in file / port order: f"{gate}_{element index}", gate-major."""
    return [f"{g}_{i}" for g in GATES for i in range(N_ELEMENTS)]


def reset_levels() -> dict[str, np.ndarray]:
    """Gate levels of one reset clock, {gate: bool (2 halves, 18)}: primaries to node 2, aux offline,
    no swap."""
    prim = np.ones(N_ELEMENTS, dtype=bool)
    prim[AUX] = False
    aux = ~prim
    z = np.zeros(N_ELEMENTS, dtype=bool)
    both = lambda a, b: np.stack([a, b])
    return {"ga1": both(z, z), "gb1": both(z, z), "ga2": both(prim, z), "gb2": both(z, prim),
            "gao": both(aux, z), "gbo": both(z, aux), "swp": both(z, z), "nswp": both(~z, ~z)}


def _check_gates(gates) -> int:
    if set(gates) != set(GATES):
        raise VectorError(f"gates must have exactly the keys {GATES}, got {sorted(gates)}")
    shapes = {g: np.shape(gates[g]) for g in GATES}
    cycles = shapes[GATES[0]][0] if len(shapes[GATES[0]]) == 3 else -1
    for g, s in shapes.items():
        if len(s) != 3 or s[1:] != (2, N_ELEMENTS) or s[0] != cycles or cycles < 1:
            raise VectorError(f"gate {g}: shape {s}, expected (cycles, 2, {N_ELEMENTS}) with the same "
                              f"cycles >= 1 for every gate")
        if np.asarray(gates[g]).dtype != bool:
            raise VectorError(f"gate {g}: dtype {np.asarray(gates[g]).dtype}, expected bool")
    return cycles


def half_levels(gates, offset: int = 0) -> np.ndarray:
    """Bool array (2 x (offset + cycles), 144): the levels of every half-clock, reset clocks first."""
    cycles = _check_gates(gates)
    if not isinstance(offset, (int, np.integer)) or offset < 0:
        raise VectorError(f"offset must be an integer >= 0, got {offset!r}")
    rst = reset_levels()
    rows = np.zeros((offset + cycles, 2, len(GATES), N_ELEMENTS), dtype=bool)
    for j, g in enumerate(GATES):
        rows[:offset, :, j, :] = rst[g][None]
        rows[offset:, :, j, :] = np.asarray(gates[g])
    return rows.reshape(2 * (offset + cycles), len(GATES) * N_ELEMENTS)


def half_start(period: float, offset: int, n: int, k: int) -> float:
    """Start time of half k of clock n (clock 0 is the first after the reset clocks)."""
    return ((2 * (offset + n) + k) * period) / 2


def write_dsource(path, nodes, times, levels, header=()) -> int:
    """Writes a d_source vector file: one line per row of `levels` (bool, (rows, len(nodes))) at `times`
    (s, starting at 0 and increasing; a second time within (0, 0.1 ns] is refused), skipping a row equal
    to the one before. Returns the data lines written."""
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    if levels.shape != (len(times), len(nodes)):
        raise VectorError(f"levels have shape {levels.shape}, expected ({len(times)}, {len(nodes)})")
    if len(times) == 0 or times[0] != 0.0:
        raise VectorError("the first line of a d_source file must be at t = 0")
    if np.any(np.diff(times) <= 0):
        raise VectorError("times must increase")
    out = [f"* {h}"[:190] for h in header]
    prev = None
    written = 0
    for t, row in zip(times.tolist(), levels):
        if prev is not None and np.array_equal(row, prev):
            continue
        if 0 < t <= MIN_FIRST_STEP:
            raise VectorError(f"an entry at {t!r} s (within (0, 0.1 ns]) stalls d_source")
        line = f"{t!r} " + " ".join(_STATE[bool(v)] for v in row)
        if len(line) > MAX_LINE:
            raise VectorError(f"line of {len(line)} characters: d_source would not read it")
        out.append(line)
        prev = row
        written += 1
    Path(path).write_text("\n".join(out) + "\n")
    return written


def write_vectors(path, gates, period: float = 20e-9, offset: int = 0, delay: float = 0.0) -> dict:
    """Writes the gate vector file. `gates` is {gate: bool (cycles, 2, 18)} as `Trace.gates()` gives it.
    `delay` shifts every change after t = 0 (the reset levels hold from 0): 1 ns puts the edges where
    the d_cosim instance puts them. Returns {"lines", "t_end" (end of the last clock, s), "cycles"}."""
    if not period > 2 * MIN_FIRST_STEP:
        raise VectorError(f"period {period!r} s: the half period must exceed {MIN_FIRST_STEP} s")
    if not 0 <= delay < period / 2 or (0 < delay <= MIN_FIRST_STEP):
        raise VectorError(f"delay {delay!r} s must be 0 or in (0.1 ns, half a period)")
    rows = half_levels(gates, offset)
    nodes = node_names()
    times = np.array([half_start(period, 0, h // 2, h % 2) for h in range(len(rows))])
    times[1:] += delay
    header = ["inscram gate vectors for an XSPICE d_source (inscram/cosim/vectors.py)",
              f"period {period!r} s, {offset} reset clocks, {rows.shape[0] // 2 - offset} clocks, delay {delay!r} s",
              "columns: time (s), then nodes <gate>_<element index>, gate-major:",
              "gates " + " ".join(GATES),
              "elements 0..17 = " + " ".join(NAMES),
              f"first node {nodes[0]}, last node {nodes[-1]}"]
    written = write_dsource(path, nodes, times, rows, header)
    return {"lines": written, "t_end": (rows.shape[0] // 2) * period, "cycles": rows.shape[0] // 2 - offset}


def read_vectors(path, width: int | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Parses a vector file: (times (lines,), levels bool (lines, width) in column order; width defaults to
    the 144 gate nodes of `node_names()`).
    Raises VectorError on any line that is neither a `*` comment, blank, nor a well-formed data line,
    on times that do not start at 0 or do not increase, and on a first step within (0, 0.1 ns]."""
    width = len(node_names()) if width is None else int(width)
    times, levels = [], []
    for no, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        s = raw.strip()
        if not s or s.startswith("*"):
            if len(raw) >= 200 and s:
                raise VectorError(f"{path}:{no}: comment line of {len(raw)} characters")
            continue
        tok = s.split()
        if len(tok) != width + 1:
            raise VectorError(f"{path}:{no}: {len(tok) - 1} states, expected {width}")
        try:
            t = float(tok[0])
        except ValueError:
            raise VectorError(f"{path}:{no}: time {tok[0]!r} is not a plain number") from None
        if not np.isfinite(t):
            raise VectorError(f"{path}:{no}: time {tok[0]!r} is not finite")
        bad = [x for x in tok[1:] if x not in _PARSE]
        if bad:
            raise VectorError(f"{path}:{no}: unknown state {bad[0]!r} (only 0s and 1s are written)")
        if len(raw) > MAX_LINE:
            raise VectorError(f"{path}:{no}: line of {len(raw)} characters")
        times.append(t)
        levels.append([_PARSE[x] for x in tok[1:]])
    if not times:
        raise VectorError(f"{path}: no data line")
    if times[0] != 0.0:
        raise VectorError(f"{path}: first time is {times[0]!r}, must be 0")
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise VectorError(f"{path}: times do not increase")
    if len(times) > 1 and times[1] <= MIN_FIRST_STEP:
        raise VectorError(f"{path}: second time {float(times[1])!r} s is within (0, 0.1 ns]: d_source stalls")
    return times, np.array(levels, dtype=bool)


def to_gates(times, levels, period: float, offset: int, cycles: int) -> dict[str, np.ndarray]:
    """The gate levels held in each half-clock of clocks 0..cycles-1, {gate: bool (cycles, 2, 18)}, from
    a parsed file (the level of a half is the last line at or before its start, within 1 ps)."""
    times = np.asarray(times)
    starts = np.array([half_start(period, offset, n, k) for n in range(cycles) for k in (0, 1)])
    idx = np.searchsorted(times, starts + 1e-12, side="right") - 1
    if np.any(idx < 0):
        raise VectorError("a half-clock starts before the first line")
    held = np.asarray(levels)[idx].reshape(cycles, 2, len(GATES), N_ELEMENTS)
    return {g: held[:, :, j, :].copy() for j, g in enumerate(GATES)}


def dsource_instance(instance: str, nodes, model: str, vector_file: str) -> str:
    """One d_source instance driving `nodes` from `vector_file` (a name relative to the deck's folder),
    18 nodes a continuation line."""
    nodes = list(nodes)
    lines = [f"{instance} ["]
    for j in range(0, len(nodes), N_ELEMENTS):
        lines.append("+ " + " ".join(nodes[j:j + N_ELEMENTS]))
    lines.append(f"+ ] {model}")
    lines.append(f'.model {model} d_source(input_file="{vector_file}")')
    return "\n".join(lines)


def d_source_block(vector_file: str, instance: str = "agates", model: str = "gate_vectors") -> str:
    """The gate-source text for `deck.deck_text`: one d_source instance driving the 144 digital nodes."""
    return dsource_instance(instance, node_names(), model, vector_file)
