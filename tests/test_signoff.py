"""The whole sign-off of the unit cell (`make signoff` runs the same sequence), and its one-step
forms (`make drc`, `make lvs`) on damaged inputs.

The full run is made once for the test session, shared by the xdist workers: layout, layout check,
Magic and KLayout DRC, LVS, RC extraction, the three benches at tt, ss and ff on the schematic and on
the extracted tile, one table.
"""
import json
import re
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import assert_signoff_passes, shared_run
from flow.spec import ROOT, block, load_spec

BLK = block(load_spec(), "unitcell")
HANG_GUARD = 3000


def signoff(run, *args):
    return subprocess.run([sys.executable, "-m", "flow.signoff", "--block", "unitcell", "--run",
                           str(run), *map(str, args)], cwd=ROOT, capture_output=True, text=True,
                          timeout=HANG_GUARD)


@pytest.fixture(scope="module")
def full(tmp_path_factory):
    """The full sign-off, run once for the whole test session however many xdist workers use it
    (conftest.shared_run); a sign-off that crashed or did not finish fails every test that uses it."""
    def make(run):
        r = signoff(run, "--jobs", str(os.cpu_count() or 2))
        return {"returncode": r.returncode, "stdout": r.stdout, "stderr": r.stderr}
    run, res = shared_run(tmp_path_factory, "signoff_unitcell_full", make)
    return run, subprocess.CompletedProcess(r"flow.signoff --block unitcell", res["returncode"],
                                            res["stdout"], res["stderr"])


def test_full_signoff_passes(full):
    run, r = full
    assert r.returncode == 0, r.stdout + r.stderr
    assert_signoff_passes(r.stdout, BLK)


def test_table_values_are_the_figure_files(full):
    """Each value printed comes from the bench's figure file of its view and corner."""
    run, r = full
    for view in BLK["views"]:
        for c in BLK["corners"]:
            figs = json.loads((run / "bench" / view / c / "figures.json").read_text())
            assert figs["view"] == view and figs["corner"] == c
            for fid, v in figs["figures"].items():
                row = [ln for ln in r.stdout.splitlines() if ln.startswith(fid) and f" {view} " in ln][0]
                assert f"{v:.4g}" in row


def test_extracted_and_schematic_agree_on_on_current(full):
    """The extracted tile and the schematic give the same on current within 1 % (a factor-of-2 or
    swapped-output error would not)."""
    run, _ = full
    for c in BLK["corners"]:
        s = json.loads((run / "bench" / "schematic" / c / "figures.json").read_text())
        e = json.loads((run / "bench" / "extracted" / c / "figures.json").read_text())
        assert abs(s["figures"]["cell.ion_error"] - e["figures"]["cell.ion_error"]) < 1.0


def test_drc_on_given_damaged_gds_fails(tmp_path):
    """`make drc GDS=...`: the spacing-cut layout fails."""
    copy = tmp_path / "repo"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/cases/faults/spacing_cut.patch")],
                   cwd=copy, check=True)
    out = tmp_path / "lay"
    subprocess.run([str(copy / "signoff/build_layout.sh"), str(out)], cwd=copy, check=True,
                   capture_output=True, timeout=600)
    r = signoff(tmp_path / "run", "--only", "drc", "--gds", out / "unitcell_tile.gds")
    assert r.returncode == 1 and "VERDICT: FAIL" in r.stdout
    assert "step magic_drc    FAIL" in r.stdout and "step klayout_drc  FAIL" in r.stdout


def test_drc_on_missing_gds_fails(tmp_path):
    r = signoff(tmp_path / "run", "--only", "drc", "--gds", tmp_path / "absent.gds")
    assert r.returncode == 1 and "step layout       FAIL" in r.stdout


def test_lvs_on_given_damaged_schematic_fails(tmp_path):
    """`make lvs SCH=...`: a schematic with M1 W past the tolerance fails."""
    sch = tmp_path / "unitcell.spice"
    shutil.copy(ROOT / "cells/unitcell/unitcell.spice", tmp_path / "orig.spice")
    subprocess.run(["patch", "-s", "-o", str(sch), str(tmp_path / "orig.spice"),
                    str(ROOT / "tests/cases/lvs/xm1_w_above_past.patch")], check=True)
    r = signoff(tmp_path / "run", "--only", "lvs", "--sch", sch)
    assert r.returncode == 1 and "step lvs          FAIL" in r.stdout
    r = signoff(tmp_path / "run2", "--only", "lvs", "--sch", tmp_path / "orig.spice")
    assert r.returncode == 0, r.stdout


def test_missing_tool_fails_the_signoff(tmp_path):
    """Without ngspice on PATH the benches cannot run: the sign-off fails, it does not pass."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ("magic", "netgen", "klayout", "python3", "bash", "sh", "patch", "env", "timeout",
                 "mktemp", "rm", "mkdir", "cp", "mv", "cat", "grep", "sed", "awk", "head", "tail",
                 "dirname", "basename", "ls", "tr", "wc", "sort", "cut", "date", "readlink", "touch"):
        p = sys.executable if tool == "python3" else shutil.which(tool)
        if p:
            (bindir / tool).symlink_to(p)
    env = dict(os.environ, PATH=str(bindir))
    r = subprocess.run([sys.executable, "-m", "flow.signoff", "--block", "unitcell", "--run",
                        str(tmp_path / "run"), "--jobs", "2"], cwd=ROOT, capture_output=True,
                       text=True, env=env, timeout=HANG_GUARD)
    assert r.returncode == 1 and "VERDICT: FAIL" in r.stdout


def test_unknown_block_fails(tmp_path):
    r = subprocess.run([sys.executable, "-m", "flow.signoff", "--block", "nokit", "--run",
                        str(tmp_path / "run2")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert r.returncode == 2 and "no block 'nokit'" in r.stderr


def test_block_bench_is_found_through_the_specification():
    """The sign-off runs the module named by the block's `bench` entry; the unit cell's is its own package."""
    import importlib.util
    assert BLK["bench"] == "cells.unitcell.bench"
    assert importlib.util.find_spec(BLK["bench"]) is not None
    assert importlib.util.find_spec(BLK["bench"] + ".__main__") is not None


@pytest.mark.parametrize("module", [None, "", "cells.nosuchblock.bench"])
def test_missing_or_unknown_bench_module_fails(tmp_path, module):
    """A block whose bench module is not named, or does not exist, fails its bench step."""
    from flow.signoff import StepError, bench
    with pytest.raises(StepError):
        bench(tmp_path, module, ROOT / "cells/unitcell/unitcell.spice", "schematic", "tt")


def test_each_step_and_bench_prints_its_start_and_its_end_with_its_time(full):
    """make signoff's progress: every step prints a line as it starts and one as it ends with its time, each
    bench of each view and corner its start, its progress lines (decks done of decks) and its end."""
    _, r = full
    lines = [ln for ln in r.stdout.splitlines() if ln.startswith("progress [")]
    for step in ["layout", *BLK["signoff"], "pex"]:
        if step in ("resim",):
            continue
        assert any(ln.endswith(f"step {step} started") for ln in lines), step
        assert any(re.search(rf"step {step} PASS in \d+\.\d s$", ln) for ln in lines), step
    n = len(BLK["views"]) * len(BLK["corners"])
    for view in BLK["views"]:
        for c in BLK["corners"]:
            assert any(ln.endswith(f"bench {view}/{c} started") for ln in lines), (view, c)
            assert any(f"bench {view}/{c}: {view} {c} " in ln and "decks done 3/3" in ln for ln in lines), (view, c)
            assert any(re.search(rf"bench {view}/{c} done in \d+\.\d s; benches done \d+/{n}$", ln)
                       for ln in lines), (view, c)
    assert any(ln.endswith(f"benches done {n}/{n}") for ln in lines)
