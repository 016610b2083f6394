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


def read_wrdata(path, names) -> dict[str, np.ndarray]:
    """Columns of a `wrdata` table (single scale, vector names in the first line). `names` are the
    expected column names after the scale column, in order; every row must hold finite numbers."""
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
    if np.any(np.diff(out["scale"]) < 0):
        raise NgspiceOutputError(f"{path}: scale column is not in order")
    return out
