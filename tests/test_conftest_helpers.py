"""The shared-run helper of tests/conftest.py: one run per session across processes, a crash fails every
caller, a folder with no completion record is never taken as a result."""
import json
import multiprocessing
import time

import pytest

from conftest import SharedRunError, shared_run, shared_run_in


def _count_and_wait(root, name, log):
    """One caller in its own process: its `make` appends a line to `log`, waits so that the callers
    overlap, and writes a file into the run folder."""
    def make(folder):
        with open(log, "a") as f:
            f.write("ran\n")
        time.sleep(1.0)
        (folder / "out.txt").write_text("42")
        return {"value": 42}
    folder, result = shared_run_in(root, name, make)
    assert (folder / "out.txt").read_text() == "42" and result == {"value": 42}


def test_two_callers_in_two_processes_run_once(tmp_path):
    log = tmp_path / "log"
    ctx = multiprocessing.get_context("fork")
    procs = [ctx.Process(target=_count_and_wait, args=(tmp_path / "shared", "job", log)) for _ in range(3)]
    for p in procs:
        p.start()
    for p in procs:
        p.join(60)
    assert [p.exitcode for p in procs] == [0, 0, 0]
    assert log.read_text() == "ran\n"


def test_second_call_reads_the_first_result(tmp_path):
    calls = []

    def make(folder):
        calls.append(folder)
        (folder / "a").write_text("x")
        return [1, 2.5, "three"]
    first = shared_run_in(tmp_path, "job", make)
    second = shared_run_in(tmp_path, "job", make)
    assert first == second == (tmp_path / "job", [1, 2.5, "three"])
    assert len(calls) == 1


def test_crashed_run_fails_both_callers(tmp_path):
    calls = []

    def make(folder):
        calls.append(folder)
        raise ValueError("bench blew up")
    with pytest.raises(ValueError, match="bench blew up"):
        shared_run_in(tmp_path, "job", make)
    with pytest.raises(SharedRunError, match="bench blew up"):
        shared_run_in(tmp_path, "job", make)
    assert len(calls) == 1
    assert json.loads((tmp_path / "job.done.json").read_text())["ok"] is False


def test_unserialisable_result_fails_both_callers(tmp_path):
    with pytest.raises(TypeError):
        shared_run_in(tmp_path, "job", lambda folder: object())
    with pytest.raises(SharedRunError, match="TypeError"):
        shared_run_in(tmp_path, "job", lambda folder: 1)


def test_folder_without_completion_record_is_not_accepted(tmp_path):
    """A run that died half-way leaves its folder and no record: the next caller fails, it does not
    read the folder as a pass, and it does not silently run again over the debris."""
    (tmp_path / "job").mkdir()
    (tmp_path / "job" / "figures.json").write_text("{}")
    calls = []
    with pytest.raises(SharedRunError, match="no completion record"):
        shared_run_in(tmp_path, "job", lambda folder: calls.append(folder) or 0)
    assert calls == []


def test_shared_run_uses_the_session_folder(tmp_path_factory):
    folder, result = shared_run(tmp_path_factory, "conftest-helper-selftest", lambda f: str(f))
    assert result == str(folder) and folder.is_dir()
    again, result2 = shared_run(tmp_path_factory, "conftest-helper-selftest", lambda f: "other")
    assert (again, result2) == (folder, str(folder))
