import fcntl
import json
import os
import resource
import sys
import time
import traceback
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
if not os.environ.get("HOME") or not Path(os.environ["HOME"]).is_dir():
    raise RuntimeError("HOME must name an existing folder (Magic and xschem crash otherwise)")


def apply_planted_patch(tree, patch) -> None:
    """Apply one planted-fault patch (-p1) to a copy of the project's files rooted at `tree`. The patch must
    say in its first line that it is a deliberate test bug, and must apply cleanly."""
    import subprocess
    patch = Path(patch)
    assert patch.read_text().startswith("DELIBERATE TEST BUG"), f"{patch.name} is not marked as a planted bug"
    with open(patch) as f:
        p = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch"],
                           cwd=tree, stdin=f, capture_output=True, text=True)
    assert p.returncode == 0, f"patch {patch.name} did not apply: {p.stdout}{p.stderr}"


def patched_rtl(tmp_path, patch) -> Path:
    """A copy of rtl/ with one planted patch applied; returns the copy's rtl folder."""
    import shutil
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    apply_planted_patch(copy, patch)
    return copy / "rtl"


def shared_run(tmp_path_factory, name, make):
    """Run one expensive job once per pytest session, however many xdist workers ask for it.

    `make(folder)` is called with an empty folder (a `pathlib.Path`) to write its run into; what it returns
    must be JSON-serialisable. `shared_run` returns `(folder, result)`: the folder the run wrote to and
    `make`'s return value, the same for every caller in the session.

    Under pytest-xdist (PYTEST_XDIST_WORKER set) the folder sits under
    `tmp_path_factory.getbasetemp().parent`, which all workers of one session share; without xdist it sits
    under the session's base temp. The first caller takes an exclusive `fcntl.flock` on `<name>.lock`, runs
    `make`, and records the outcome in `<name>.done.json` (written whole, then renamed into place); the
    other callers wait on the lock and read that record.

    It fails loudly, never skips: if `make` raised, the record says so and every caller raises
    `SharedRunError` with the first caller's traceback. A folder with no completion record (a run that
    died half-way, e.g. a killed worker) is never taken as a result: the caller raises `SharedRunError`.
    `name` must be unique in the session for one kind of run (it names the folder)."""
    base = tmp_path_factory.getbasetemp()
    root = base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base
    return shared_run_in(root, name, make)


class SharedRunError(RuntimeError):
    """A shared run crashed, or its folder holds no completion record."""


def shared_run_in(root, name, make):
    """`shared_run` with the shared folder given: the run goes to `root/name`, its lock and completion
    record beside it. Callers in other processes that pass the same `root` and `name` share the run."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    folder, lock, done = root / name, root / f"{name}.lock", root / f"{name}.done.json"
    with open(lock, "a") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        try:
            if not done.is_file():
                if folder.exists():
                    raise SharedRunError(f"shared run {name!r}: {folder} exists with no completion record "
                                         f"({done.name}); a run died half-way and is not taken as a result")
                folder.mkdir()
                t0, c0 = time.monotonic(), cpu_seconds()
                try:
                    text = json.dumps({"ok": True, "result": make(folder)})
                except BaseException as e:  # recorded for the other callers, then raised here
                    _write_record(done, json.dumps({"ok": False,
                                                    "error": "".join(traceback.format_exception(e))}))
                    raise
                finally:
                    _timing_line(root, "shared", {"name": name, "wall_s": round(time.monotonic() - t0, 1),
                                                  "cpu_s": round(cpu_seconds() - c0, 1)})
                _write_record(done, text)
            record = json.loads(done.read_text())
        finally:
            fcntl.flock(lk, fcntl.LOCK_UN)
    if record.get("ok") is not True:
        raise SharedRunError(f"shared run {name!r} crashed; its first caller raised:\n{record.get('error')}")
    return folder, record["result"]


def cpu_seconds() -> float:
    """CPU seconds (user + system) of this process and of every child it has waited for, their own
    children included: a shared run's or a test's CPU is the difference across it (an xdist worker runs
    one test at a time)."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def _timing_root(config) -> Path:
    base = config._tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


def _timing_line(root, kind: str, record: dict) -> None:
    """One line of the session's timing table (tests/conftest.py, pytest_terminal_summary)."""
    d = Path(root) / "timing"
    d.mkdir(parents=True, exist_ok=True)
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    with open(d / f"{kind}-{worker}.jsonl", "a") as f:
        f.write(json.dumps(record) + "\n")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    """Wall and CPU time of each test (setup, call and teardown, a shared run it makes included)."""
    t0, c0 = time.monotonic(), cpu_seconds()
    yield
    _timing_line(_timing_root(item.config), "tests",
                 {"module": item.nodeid.split("::")[0], "wall_s": round(time.monotonic() - t0, 2),
                  "cpu_s": round(cpu_seconds() - c0, 2)})



def timing_tables(root) -> list[str]:
    """The session's table: each test module's tests, wall and CPU time (summed over its tests), then each
    shared run's wall and CPU time (its own timer), largest CPU first."""
    d = Path(root) / "timing"
    mods: dict = {}
    shared = []
    for f in sorted(d.glob("*.jsonl")) if d.is_dir() else []:
        for line in f.read_text().splitlines():
            r = json.loads(line)
            if f.name.startswith("shared-"):
                shared.append(r)
            else:
                m = mods.setdefault(r["module"], [0, 0.0, 0.0])
                m[0] += 1
                m[1] += r["wall_s"]
                m[2] += r["cpu_s"]
    out = ["timing: test module                                   tests    wall s     CPU s"]
    for name, (n, w, c) in sorted(mods.items(), key=lambda kv: -kv[1][2]):
        out.append(f"timing: {name:<48} {n:5d} {w:9.1f} {c:9.1f}")
    tw, tc = sum(m[1] for m in mods.values()), sum(m[2] for m in mods.values())
    out.append(f"timing: {'all modules':<48} {sum(m[0] for m in mods.values()):5d} {tw:9.1f} {tc:9.1f}")
    out.append("timing: shared run (its own timer)                          wall s     CPU s")
    for r in sorted(shared, key=lambda r: -r["cpu_s"]):
        out.append(f"timing: {r['name']:<54} {r['wall_s']:9.1f} {r['cpu_s']:9.1f}")
    return out


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if os.environ.get("PYTEST_XDIST_WORKER"):
        return
    for line in timing_tables(_timing_root(config)):
        terminalreporter.write_line(line)


def _write_record(done: Path, text: str) -> None:
    tmp = done.with_suffix(".tmp")
    tmp.write_text(text)
    os.replace(tmp, done)


def resistances(run_dir, lib_line: str, devices, timeout: float = 300) -> list[float]:
    """The resistance of each (kit model, l in um, volts) device, in one ngspice operating point at 27 C
    under the library line `lib_line`: the device from a source of `volts` to ground (its body terminal at
    ground), R = -volts / i(source), read through the project's bench parser."""
    from flow.ngspice_run import run_measured
    lines = ["* kit resistors at their lengths", lib_line, ".temp 27"]
    names = []
    for k, (model, length, volts) in enumerate(devices, start=1):
        lines += [f"V{k} a{k} 0 {volts:g}", f"X{k} a{k} 0 0 {model} l={length:g}"]
        names.append(f"r{k}")
    lines += [".control", "set numdgt=12", "op"]
    lines += [f"let r{k} = -{v:g}/i(v{k})" for k, (_, _, v) in enumerate(devices, start=1)]
    lines += ['echo "BEGIN inscram-bench res" > meas.txt', f"print {' '.join(names)} >> meas.txt",
              'echo "END inscram-bench res" >> meas.txt', "quit", ".endc", ".end"]
    v = run_measured("\n".join(lines) + "\n", run_dir, bench="res", names=names, timeout=timeout)
    return [v[n] for n in names]


def assert_signoff_passes(stdout: str, blk: dict) -> None:
    """A sign-off's printed table (flow.signoff) passes: its last line is the pass verdict, every figure of
    the block has one PASS row for each view, and every sign-off step of the block printed PASS."""
    lines = stdout.splitlines()
    assert lines[-1] == "VERDICT: PASS"
    for fid in blk["figures"]:
        for view in blk["views"]:
            row = [ln for ln in lines if ln.startswith(fid) and f" {view} " in ln]
            assert len(row) == 1 and row[0].endswith("PASS"), (fid, view)
    for step in blk["signoff"]:
        assert any(ln.startswith(f"step {step} ") and " PASS" in ln for ln in lines), step


ARRAY_SIGNOFF_HANG_GUARD = 5400


def array_signoff_run(tmp_path_factory):
    """The array's full sign-off (`python3 -m flow.signoff --block array`), made once a session however
    many test modules and xdist workers ask for it: (run folder, {"returncode", "stdout", "stderr"}). Its
    schematic view's 40 seeds at tt, ss and ff are also the Monte Carlo that tests/test_array.py judges
    with `make mc`'s verdict, so that the same simulation is not run twice."""
    import subprocess
    import sys

    def make(run):
        r = subprocess.run([sys.executable, "-m", "flow.signoff", "--block", "array", "--run", str(run),
                            "--jobs", "6", "--sch", str(ROOT / "cells/array/inscram_array.spice")],
                           cwd=ROOT, capture_output=True, text=True, timeout=ARRAY_SIGNOFF_HANG_GUARD)
        (run / "signoff.stdout").write_text(r.stdout + r.stderr)
        return {"returncode": r.returncode, "stdout": r.stdout, "stderr": r.stderr}
    return shared_run(tmp_path_factory, "signoff_array_full", make)


DRIVER_SIGNOFF_HANG_GUARD = 5400


def driver_signoff_run(tmp_path_factory):
    """The switch driver's full sign-off (`python3 -m flow.signoff --block driver`), made once a session
    however many test modules and xdist workers ask for it: (run folder, {"returncode", "stdout",
    "stderr"}). Its schematic benches at the five corners (bench/schematic/<corner>/run/figures.json, what
    cells.driver.bench's run_corner writes) are also the ones tests/test_driver.py reads, so that the same
    simulation is not run twice. The time-out is a hang guard on the whole run only; its steps have their
    own (flow/signoff.py)."""
    import subprocess
    import sys

    def make(run):
        r = subprocess.run([sys.executable, "-m", "flow.signoff", "--block", "driver", "--run", str(run),
                            "--jobs", "5"], cwd=ROOT, capture_output=True, text=True,
                           timeout=DRIVER_SIGNOFF_HANG_GUARD)
        (run / "signoff.stdout").write_text(r.stdout + r.stderr)
        return {"returncode": r.returncode, "stdout": r.stdout, "stderr": r.stderr}
    return shared_run(tmp_path_factory, "driver_signoff_full", make)
