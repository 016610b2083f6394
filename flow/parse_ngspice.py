"""The one parser of ngspice output for the project's test benches.

A bench deck writes its measurements to a plain text file in this format, one item a line:

    BEGIN inscram-bench <bench>
    <name> = <number>          (as written by ngspice `print` of a scalar vector)
    ...
    END inscram-bench <bench>

`parse_measurements` raises NgspiceOutputError on a missing file, a missing BEGIN or END marker, any
line it does not recognise (blank lines included), a duplicated name, a name other than the expected
ones, a missing expected name, or a value that is not a finite number. `check_log` raises when the
ngspice log is missing or holds a line that reports an error, a failure, a warning or a singular
matrix; ngspice in batch mode exits 0 after such failures, so the log is read instead.
`read_wrdata` reads a waveform table written by `wrdata` with `wr_singlescale` and `wr_vecnames` set.
"""
import math
import re
from pathlib import Path

import numpy as np

BEGIN = "BEGIN inscram-bench"
END = "END inscram-bench"
_NAME = r"[a-z][a-z0-9_]*"
_MEAS_LINE = re.compile(rf"^({_NAME}) = (\S+)$")
_MARK_LINE = re.compile(rf"^(BEGIN|END) inscram-bench ({_NAME})$")

# Lines of an ngspice log that mark a failed or doubtful run (matched without regard to case).
LOG_ERROR_PATTERNS = [
    r"error",
    r"fail",
    r"warning",
    r"singular",
    r"timestep too small",
    r"no convergence",
    r"not converge",
    r"no such",
    r"not found",
    r"unknown",
    r"undefined",
    r"abort",
    r"fatal",
    r"cannot",
    r"can't",
    r"could not",
    r"segmentation",
    r"too many",
    r"not available",
    r"invalid",
]
_LOG_ERROR = re.compile("|".join(LOG_ERROR_PATTERNS), re.IGNORECASE)


class NgspiceOutputError(Exception):
    pass


def _read(path) -> list[str]:
    path = Path(path)
    if not path.is_file():
        raise NgspiceOutputError(f"missing file: {path}")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise NgspiceOutputError(f"cannot read {path}: {e}") from e


def parse_float(text: str, where: str) -> float:
    """A finite float; NaN, infinity or unparsable text raise."""
    try:
        value = float(text)
    except ValueError as e:
        raise NgspiceOutputError(f"{where}: not a number: {text!r}") from e
    if not math.isfinite(value):
        raise NgspiceOutputError(f"{where}: not a finite number: {text!r}")
    return value


def parse_measurements(path, bench: str, names) -> dict[str, float]:
    """Measurements of one bench run. `names` is the exact set of names the bench must write."""
    lines = _read(path)
    if not lines:
        raise NgspiceOutputError(f"{path}: empty measurement file")
    m = _MARK_LINE.match(lines[0])
    if not m or m.group(1) != "BEGIN":
        raise NgspiceOutputError(f"{path}: line 1 is not the BEGIN marker: {lines[0]!r}")
    if m.group(2) != bench:
        raise NgspiceOutputError(f"{path}: BEGIN marker names bench {m.group(2)!r}, expected {bench!r}")
    values: dict[str, float] = {}
    ended = False
    for no, line in enumerate(lines[1:], start=2):
        where = f"{path}:{no}"
        if ended:
            raise NgspiceOutputError(f"{where}: line after the END marker: {line!r}")
        mark = _MARK_LINE.match(line)
        if mark:
            if mark.group(1) != "END" or mark.group(2) != bench:
                raise NgspiceOutputError(f"{where}: unexpected marker: {line!r}")
            ended = True
            continue
        meas = _MEAS_LINE.match(line)
        if not meas:
            raise NgspiceOutputError(f"{where}: unrecognised line: {line!r}")
        name = meas.group(1)
        if name in values:
            raise NgspiceOutputError(f"{where}: measurement {name} written twice")
        values[name] = parse_float(meas.group(2), f"{where} ({name})")
    if not ended:
        raise NgspiceOutputError(f"{path}: no END marker")
    expected = set(names)
    extra = sorted(set(values) - expected)
    if extra:
        raise NgspiceOutputError(f"{path}: unexpected measurements: {', '.join(extra)}")
    missing = sorted(expected - set(values))
    if missing:
        raise NgspiceOutputError(f"{path}: missing measurements: {', '.join(missing)}")
    return values


def check_log(path) -> None:
    """Raises on a missing log or on any line that reports an error, failure or warning."""
    lines = _read(path)
    bad = [f"{no}: {line.strip()}" for no, line in enumerate(lines, start=1) if _LOG_ERROR.search(line)]
    if bad:
        shown = "; ".join(bad[:5]) + (f"; ... ({len(bad)} lines)" if len(bad) > 5 else "")
        raise NgspiceOutputError(f"{path}: ngspice reported: {shown}")


def parse_run(meas_path, log_path, bench: str, names) -> dict[str, float]:
    """The log is checked first, then the measurement file is parsed."""
    check_log(log_path)
    return parse_measurements(meas_path, bench, names)


def read_wrdata(path, names, ordered: bool = True) -> dict[str, np.ndarray]:
    """Columns of a `wrdata` table (single scale, vector names in the first line). `names` are the
    expected column names after the scale column, in order; every row must hold finite numbers. The scale
    must not fall unless `ordered` is False (a nested DC sweep restarts its inner scale)."""
    lines = _read(path)
    if len(lines) < 3:
        raise NgspiceOutputError(f"{path}: fewer than two data rows")
    head = lines[0].split()
    want = [head[0]] + [n.lower() for n in names] if head else []
    if [h.lower() for h in head[1:]] != [n.lower() for n in names]:
        raise NgspiceOutputError(f"{path}: header {head} does not name the columns {list(names)}")
    rows = []
    for no, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != len(want):
            raise NgspiceOutputError(f"{path}:{no}: {len(parts)} columns, expected {len(want)}")
        rows.append([parse_float(p, f"{path}:{no}") for p in parts])
    data = np.array(rows)
    out = {"scale": data[:, 0]}
    for i, n in enumerate(names, start=1):
        out[n] = data[:, i]
    if ordered and np.any(np.diff(out["scale"]) < 0):
        raise NgspiceOutputError(f"{path}: scale column is not in order")
    return out


_VCD_VAR = re.compile(r"^\$var wire 1 (\S+) (\S+) \$end$")
_VCD_HEAD = re.compile(r"^\$(date|version|timescale) .* \$end$")


def read_eprvcd(path, nodes) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """Events of digital nodes written by ngspice's `eprvcd n1 n2 ... > path` (a VCD of 1-bit wires,
    timescale 1 fs). `nodes` are the names the file must hold, exactly. Returns node -> (times in s, values
    0/1), the first entry being the value at time 0. A value other than 0 or 1 (x, z: an undefined or
    unknown state), an unknown identifier, a line of any other shape, a missing node or an empty file
    raises."""
    lines = _read(path)
    if not lines:
        raise NgspiceOutputError(f"{path}: empty event file (eprvcd takes at most 93 nodes a call)")
    ids: dict[str, str] = {}
    stage, scale, t = "head", None, 0
    events: dict[str, list] = {}
    for no, raw in enumerate(lines, start=1):
        line = raw.strip()
        where = f"{path}:{no}"
        if not line:
            continue
        if stage == "head":
            if line == "$timescale 1 fs $end":
                scale = 1e-15
                continue
            if _VCD_HEAD.match(line):
                if line.startswith("$timescale"):
                    raise NgspiceOutputError(f"{where}: timescale {line!r}, expected 1 fs")
                continue
            m = _VCD_VAR.match(line)
            if m:
                if m.group(1) in ids or m.group(2) in ids.values():
                    raise NgspiceOutputError(f"{where}: identifier or node declared twice: {line!r}")
                ids[m.group(1)] = m.group(2)
                continue
            if line == "$enddefinitions $end":
                if scale is None:
                    raise NgspiceOutputError(f"{path}: no timescale before the definitions end")
                events = {name: [] for name in ids.values()}
                stage = "dump"
                continue
            raise NgspiceOutputError(f"{where}: unrecognised header line: {line!r}")
        if line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            try:
                nt = int(line[1:])
            except ValueError:
                raise NgspiceOutputError(f"{where}: bad time line: {line!r}") from None
            if nt < t:
                raise NgspiceOutputError(f"{where}: time goes back: {line!r}")
            t = nt
            continue
        v, ident = line[0], line[1:]
        if ident not in ids:
            raise NgspiceOutputError(f"{where}: unrecognised line or identifier: {line!r}")
        if v not in "01":
            raise NgspiceOutputError(f"{where}: node {ids[ident]} takes the value {v!r} at {t} fs "
                                     "(only 0 and 1 are accepted)")
        events[ids[ident]].append((t, int(v)))
    if stage != "dump":
        raise NgspiceOutputError(f"{path}: no $enddefinitions (truncated header)")
    want = list(nodes)
    missing = [n for n in want if n not in events]
    extra = [n for n in events if n not in want]
    if missing or extra:
        raise NgspiceOutputError(f"{path}: nodes missing {missing[:5]} / unexpected {extra[:5]}")
    out = {}
    for name in want:
        ev = events[name]
        if not ev or ev[0][0] != 0:
            raise NgspiceOutputError(f"{path}: node {name} has no value at time 0")
        arr = np.array(ev, dtype=np.int64)
        out[name] = (arr[:, 0] * scale, arr[:, 1])
    return out


def value_at(events: tuple[np.ndarray, np.ndarray], times) -> np.ndarray:
    """Value of a node (from read_eprvcd) at each time: the last event at or before it."""
    et, ev = events
    idx = np.searchsorted(et, np.asarray(times, dtype=float), side="right") - 1
    if (idx < 0).any():
        raise NgspiceOutputError("a sample time lies before the first event")
    return ev[idx]


# Every line a co-simulation log may hold (inscram/cosim/deck.py decks, ngspice -b). Anything else is an
# unparsed line and fails the run: ngspice exits 0 after a failed d_cosim load, a d_source file it could
# not read or a measurement that failed, and says so only in its log. Node-voltage and source-current
# lines ("name value") are accepted only inside the operating-point table, which starts after its
# "----  -------" underline and ends at the next blank line.
_NUM_RE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COSIM_LOG_LINES = [
    r"Note: No compatibility mode selected!",
    r"Note: Starting dynamic gmin stepping",            # the operating point's own convergence aid,
    r"Note: Dynamic gmin stepping completed",           # accepted only when it completes
    r"Circuit: \* inscram .*",
    r"Reducing trtol to 1 for xspice 'A' devices",
    rf"Doing analysis at TEMP = {_NUM_RE} and TNOM = {_NUM_RE}",
    r"Using SPARSE 1\.3 as Direct Linear Solver",
    r"Initial Transient Solution",
    r"Operating point simulation skipped by 'uic',",   # the DAC top's benches start from zero (uic)
    r"now using transient initial conditions\.",
    r"-+",
    r"Node\s+Voltage",
    rf"No\. of Data Rows : \d+",
    rf"[a-z]\w*\s+=\s+{_NUM_RE}",                          # a measurement
    rf"[a-z]\w*\s+=\s+{_NUM_RE} from=\s+{_NUM_RE} to=\s+{_NUM_RE}",   # a measurement over an interval
    rf"(?:\s*Reference value :\s+{_NUM_RE})+",            # progress
    r"ngspice-\d+ done",
]
_COSIM_LOG = [re.compile(p) for p in COSIM_LOG_LINES]
_TABLE_UNDERLINE = re.compile(r"-+\s+-+")
_TABLE_ROW = re.compile(rf"[a-z][\w#.]*\s+{_NUM_RE}")


def check_cosim_log(path, done_marker: str) -> None:
    """Raises on a missing log, a missing `done_marker` line, or any line that is not one of
    COSIM_LOG_LINES or a row of the operating-point table (carriage returns split lines)."""
    lines = _read(path)
    seen_done = False
    in_table = False
    for no, raw in enumerate(lines, start=1):
        for part in raw.split("\r"):
            s = part.strip()
            if not s:
                in_table = False
                continue
            if s == done_marker:
                seen_done = True
                continue
            if in_table and _TABLE_ROW.fullmatch(s):
                continue
            if _TABLE_UNDERLINE.fullmatch(s):
                in_table = True
                continue
            if not any(p.fullmatch(s) for p in _COSIM_LOG):
                raise NgspiceOutputError(f"{path}:{no}: unparsed log line: {s[:200]!r}")
    if not seen_done:
        raise NgspiceOutputError(f"{path}: no {done_marker!r} line: the control block did not run to its end")


# ----------------------------------------------------------------------------------------------------
# Seed loops: one ngspice process that runs a die after another and marks each in its log
# ----------------------------------------------------------------------------------------------------
def samples_done(log, mark: "re.Pattern") -> list[int]:
    """The seeds the log reports finished, in order: lines matching `mark` (its group 1 is the seed). A
    missing log gives none (progress while ngspice runs)."""
    try:
        text = Path(log).read_text(errors="replace")
    except FileNotFoundError:
        return []
    return [int(m.group(1)) for ln in text.splitlines() if (m := mark.match(ln.strip()))]


def check_seed_loop(run_dir, done: str, mark: "re.Pattern", seeds) -> None:
    """A finished seed loop: its log is clean (check_log), holds the `done` line, and reports exactly
    `seeds` finished, in order."""
    log = Path(run_dir) / "ngspice.log"
    check_log(log)
    if done not in log.read_text(errors="replace").splitlines():
        raise NgspiceOutputError(f"{log}: the run did not reach its end ({done!r} missing)")
    got = samples_done(log, mark)
    if got != list(seeds):
        raise NgspiceOutputError(f"{log}: samples reported {got}, expected {list(seeds)}")


def check_distinct(per_seed: dict) -> None:
    """{seed: figures}: two dice with the same figures mean a seed that did not take."""
    seen = {}
    for s, v in per_seed.items():
        key = tuple(np.round(np.asarray(v, dtype=float), 15))
        if key in seen:
            raise NgspiceOutputError(f"seeds {seen[key]} and {s} gave the same figures: a seed did not take")
        seen[key] = s
