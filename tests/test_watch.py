"""The hang guard on progress (flow.watch), with stub processes in place of the simulations: a run that is
slow but moving passes however long it takes in all, one that stops making progress fails (and is killed
with every process under it), one without a progress count is guarded on its time since the start. The
same through the sign-off's runner (flow.signoff.sh, a bench's progress lines) and through run_ngspice
(a stub ngspice on PATH printing the array's seed marks)."""
import os
import stat
import sys
import time
from pathlib import Path

import pytest

from cells.array import bench as AB
from flow import signoff
from flow.ngspice_run import BenchError, run_ngspice
from flow.watch import HangError, descendants, lines_of, run_watched, size_of

STALL = 6.0          # the guard in these cases (s): far above a stub step even on a busy machine
STEP = 0.5           # one stub sample (s): twelve of them fit in the guard


def _stub(lines: int, gap: float, then_sleep: float = 0.0, prefix: str = "progress: sample",
          child: bool = False) -> list[str]:
    code = (f"import subprocess, sys, time\n"
            + ("subprocess.Popen(['sleep', '60'])\n" if child else "")
            + f"for k in range({lines}):\n"
            f"    time.sleep({gap})\n"
            f"    print('{prefix} %d/{lines}' % (k + 1), flush=True)\n"
            f"time.sleep({then_sleep})\n")
    return [sys.executable, "-c", code]


def test_slow_but_moving_passes_past_the_guard(tmp_path):
    t0 = time.monotonic()
    n = int(3 * STALL / STEP)                     # the whole run takes three guards
    rc = run_watched(_stub(n, STEP), log=tmp_path / "log", stall_s=STALL, progress=lines_of(tmp_path / "log"))
    took = time.monotonic() - t0
    assert rc == 0 and took > 2 * STALL
    assert lines_of(tmp_path / "log", "progress")() == n


def test_a_run_that_stops_making_progress_fails_and_is_killed(tmp_path):
    t0 = time.monotonic()
    seen = []
    with pytest.raises(HangError, match=rf"no progress for {STALL:g} s \(its count stayed at 2\)"):
        run_watched(_stub(2, STEP, then_sleep=60, child=True), log=tmp_path / "log", stall_s=STALL,
                    progress=lines_of(tmp_path / "log"), on_progress=seen.append)
    took = time.monotonic() - t0
    assert 2 * STEP + STALL <= took < 2 * STEP + STALL + 10
    assert seen and seen[-1] == 2 and seen == sorted(seen)       # polled: a count may be passed over
    assert not [p for p in descendants(os.getpid()) if _cmd(p).startswith("sleep")], "the stub's child lives on"


def test_without_a_count_the_guard_is_on_the_time_since_the_start(tmp_path):
    with pytest.raises(HangError, match="it is one step"):
        run_watched(_stub(int(2 * STALL / STEP), STEP), log=tmp_path / "log", stall_s=STALL)  # prints; no count read
    assert run_watched(_stub(2, STEP), log=tmp_path / "log2", stall_s=STALL) == 0


def test_a_count_that_only_moves_before_the_last_long_gap_fails(tmp_path):
    """Progress early does not buy time later: the guard restarts at each change, not at the start."""
    with pytest.raises(HangError):
        run_watched(_stub(4, STEP, then_sleep=3 * STALL), log=tmp_path / "log", stall_s=STALL,
                    progress=lines_of(tmp_path / "log"))


def _stub_cr(steps: int, gap: float, then_sleep: float = 0.0) -> list[str]:
    """An ngspice-like transient: `Reference value` pieces joined by carriage returns, no new line."""
    code = (f"import sys, time\n"
            f"for k in range({steps}):\n"
            f"    time.sleep({gap})\n"
            f"    sys.stdout.write(' Reference value :  %.5e\\r' % (k * 1e-9)); sys.stdout.flush()\n"
            f"time.sleep({then_sleep})\n")
    return [sys.executable, "-c", code]


def test_a_transient_that_writes_no_new_line_is_guarded_on_its_log_s_growth(tmp_path):
    """size_of: the log's size is the count (the driver's bench guards its ngspice run so): a run that
    keeps writing passes three guards long, one that stops writing fails."""
    n = int(3 * STALL / STEP)
    t0 = time.monotonic()
    assert run_watched(_stub_cr(n, STEP), log=tmp_path / "log", stall_s=STALL, progress=size_of(tmp_path / "log")) == 0
    assert time.monotonic() - t0 > 2 * STALL
    assert b"\n" not in (tmp_path / "log").read_bytes()    # it moved on without writing one new line
    assert size_of(tmp_path / "log")() > 0 and size_of(tmp_path / "none")() == 0
    with pytest.raises(HangError, match="no progress"):
        run_watched(_stub_cr(2, STEP, then_sleep=60), log=tmp_path / "log2", stall_s=STALL,
                    progress=size_of(tmp_path / "log2"))


def test_a_bad_guard_and_a_missing_program_fail(tmp_path):
    with pytest.raises(ValueError):
        run_watched(_stub(1, 0.0), log=tmp_path / "log", stall_s=0)
    with pytest.raises(OSError):
        run_watched([str(tmp_path / "no-such-program")], log=tmp_path / "log", stall_s=STALL)


def test_exit_code_is_returned(tmp_path):
    assert run_watched([sys.executable, "-c", "raise SystemExit(3)"], log=tmp_path / "log", stall_s=STALL) == 3


# ------------------------------------------------------------------------------ the sign-off's runner

def test_signoff_runner_passes_a_moving_bench_and_fails_a_stalled_one(tmp_path, monkeypatch, capsys):
    n = int(3 * STALL / STEP)
    log = tmp_path / "bench.log"
    signoff.sh(_stub(n, STEP, prefix="progress: seeds done tt"), log, timeout=STALL,
               progress=lines_of(log, signoff.PROGRESS))
    with pytest.raises(signoff.StepError, match=rf"(?s)time-out: .*no progress for {STALL:g} s"):
        signoff.sh(_stub(2, STEP, then_sleep=60), tmp_path / "b2.log", timeout=STALL,
                   progress=lines_of(tmp_path / "b2.log", signoff.PROGRESS))
    # lines that are not progress lines do not count
    with pytest.raises(signoff.StepError, match="time-out"):
        signoff.sh(_stub(n, STEP, prefix="info"), tmp_path / "b3.log", timeout=STALL,
                   progress=lines_of(tmp_path / "b3.log", signoff.PROGRESS))


def test_signoff_bench_relays_progress_and_is_guarded_on_it(tmp_path, monkeypatch, capsys):
    """flow.signoff.bench on a stub bench module: its progress lines come out as the sign-off's own, and a
    bench that stops printing them fails by the guard however little time it has run in all."""
    mod = tmp_path / "stubbench.py"
    mod.write_text("import argparse, json, sys, time\n"
                   "from pathlib import Path\n"
                   "ap = argparse.ArgumentParser()\n"
                   "for k in ('--dut', '--view', '--corner', '--out'): ap.add_argument(k)\n"
                   "a = ap.parse_args()\n"
                   "stall = a.dut == 'stall'\n"
                   "for k in range(2 if stall else 8):\n"
                   f"    time.sleep({STEP})\n"
                   "    print(f'progress: seeds done {a.corner} {k + 1}/8', flush=True)\n"
                   "if stall:\n"
                   "    time.sleep(60)\n"
                   "Path(a.out).mkdir(parents=True, exist_ok=True)\n"
                   "(Path(a.out) / 'figures.json').write_text(json.dumps({'view': a.view, 'corner': a.corner}))\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    monkeypatch.setenv("PYTHONPATH", f"{tmp_path}{os.pathsep}{os.environ.get('PYTHONPATH', '')}")
    monkeypatch.setattr(signoff, "BENCH_STALL_S", STALL)
    f = signoff.bench(tmp_path / "run", "stubbench", Path("moving"), "extracted", "tt")
    assert f.is_file()
    out = capsys.readouterr().out
    assert "bench extracted/tt: seeds done tt 8/8" in out and "seeds done tt 1/8" in out
    with pytest.raises(signoff.StepError, match=rf"no progress for {STALL:g} s"):
        signoff.bench(tmp_path / "run2", "stubbench", Path("stall"), "extracted", "ss")


# ------------------------------------------------------------------------------ run_ngspice on a seed loop

def _fake_ngspice(tmp_path, monkeypatch, samples: int, then_sleep: float) -> None:
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text(f"#!{sys.executable}\nimport time\n"
                   f"for s in range(1, {samples} + 1):\n"
                   f"    time.sleep({STEP})\n"
                   "    print('INSCRAM-MC SAMPLE %d' % s, flush=True)\n"
                   f"time.sleep({then_sleep})\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def test_the_stub_prints_the_array_benchs_own_seed_mark():
    assert AB.SAMPLE_MARK.match("INSCRAM-MC SAMPLE 12").group(1) == "12"


def test_run_ngspice_seed_loop_guard_is_on_seeds_finished(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, samples=int(3 * STALL / STEP), then_sleep=0)
    run = tmp_path / "run"
    progress = lambda: len(AB.samples_done(run / "ngspice.log"))
    log = run_ngspice("* stub\n", run, timeout=STALL, progress=progress, label="stub loop")
    assert len(AB.samples_done(log)) == int(3 * STALL / STEP)


def test_run_ngspice_seed_loop_that_stops_fails(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, samples=2, then_sleep=60)
    run = tmp_path / "run"
    with pytest.raises(BenchError, match=rf"no progress for {STALL:g} s"):
        run_ngspice("* stub\n", run, timeout=STALL, progress=lambda: len(AB.samples_done(run / "ngspice.log")),
                    label="stub loop")


def _cmd(pid: int) -> str:
    try:
        return Path(f"/proc/{pid}/cmdline").read_text().replace("\0", " ")
    except OSError:
        return ""
