"""One runner for a long child process whose hang guard is on progress, not on its whole run.

    run_watched(cmd, *, log, stall_s, progress=None, on_progress=None, cwd=None, env=None, label=None) -> int

runs `cmd` (its standard output and error to the file `log`) and returns its exit code. `progress()` is
a count that the run already makes, read while it runs: seeds finished of a seed loop, progress lines a
bench printed (`lines_of(log)`). Each time the count changes, the guard's clock starts again; when
`stall_s` seconds pass with no change, the process and every process under it (read from /proc, so that
a bench's own ngspice runs go too) are killed and `HangError` is raised. Anything else that ends the wait
early (an interrupt) kills them too. Without `progress` the count never changes and the guard is on the
time since the start: right for a run that is one step (one operating point, one transient, one DRC).

A guard is there to catch a hang, a run that makes no progress; `stall_s` is set far above the time of one
sample or step on a busy machine, and reaching it is a failure. `on_progress(count)` is called at each
change (the sign-off relays a bench's progress lines with it).
"""
import os
import signal
import subprocess
import time
from pathlib import Path

POLL_S = 1.0


class HangError(RuntimeError):
    """No progress within the guard: the run is taken as hung and killed; a failure."""


def lines_of(path, prefix: str | None = None):
    """A progress count: the number of lines of the file `path` (0 while it does not exist), or of its
    lines that start with `prefix`."""
    path = Path(path)

    def count() -> int:
        try:
            text = path.read_text(errors="replace")
        except FileNotFoundError:
            return 0
        lines = text.splitlines()
        return len(lines) if prefix is None else sum(ln.startswith(prefix) for ln in lines)
    return count


def size_of(path):
    """A progress count: the size in bytes of the file `path` (0 while it does not exist). An ngspice
    transient writes a `Reference value` line for each stretch of time it has solved, so its log grows
    while the run moves on, even where it writes no line of its own."""
    path = Path(path)

    def count() -> int:
        try:
            return path.stat().st_size
        except FileNotFoundError:
            return 0
    return count


def run_watched(cmd, *, log, stall_s: float, progress=None, on_progress=None, cwd=None, env=None,
                label: str | None = None, poll_s: float = POLL_S) -> int:
    if not stall_s > 0:
        raise ValueError(f"stall_s must be positive, got {stall_s!r}")
    label = label or " ".join(map(str, cmd))
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as fh:
        proc = subprocess.Popen([str(c) for c in cmd], stdout=fh, stderr=subprocess.STDOUT, cwd=cwd, env=env)
        try:
            last = progress() if progress else 0
            t_last = time.monotonic()
            while True:
                try:
                    return proc.wait(timeout=poll_s)
                except subprocess.TimeoutExpired:
                    pass
                now = progress() if progress else last
                if now != last:
                    last, t_last = now, time.monotonic()
                    if on_progress:
                        on_progress(now)
                elif time.monotonic() - t_last > stall_s:
                    _kill(proc)
                    what = f"its count stayed at {last}" if progress else "it is one step"
                    raise HangError(f"{label}: no progress for {stall_s:g} s ({what}); the hang guard "
                                    "killed it")
        except BaseException:
            _kill(proc)
            raise


def descendants(pid: int) -> list[int]:
    """Every process under `pid`, from the parent links in /proc."""
    children: dict[int, list[int]] = {}
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
        except OSError:
            continue
        ppid = int(stat.rsplit(")", 1)[1].split()[1])
        children.setdefault(ppid, []).append(int(d.name))
    out, todo = [], [pid]
    while todo:
        for c in children.get(todo.pop(), []):
            out.append(c)
            todo.append(c)
    return out


def _kill(proc: subprocess.Popen) -> None:
    if proc.poll() is not None:
        return
    for pid in [proc.pid] + descendants(proc.pid):
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    proc.wait()
