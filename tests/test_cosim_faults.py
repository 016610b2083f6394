"""Fault tests of the co-simulation (inscram.cosim.harness): short runs that must fail, fall back or refuse.

1. Planted RTL faults through d_cosim (patches of tests/cases/rtl/ on a copy of rtl/): the named check
   fails with a message naming a cycle; the unpatched RTL on the same inputs passes.
2. The fallback (Icarus-written vectors through d_source) is taken and said plainly when the d_cosim .so
   is missing or not an ELF file (refused before ngspice runs), is an ELF library that is not a d_cosim
   one (ngspice's log says so), is truncated (ngspice crashes) or cannot be built (tests/cases/cosim/
   verilator_refuses.patch); with fallback=False each of these raises CosimError.
3. The harness fails loudly on a damaged copy of a finished run folder (collect raises CosimError).
4. A software encoder written here runs through the model-vectors path on Monte Carlo die 9 (the
   expected current from the die's element currents); an encoder that selects q + 1 elements raises the
   weights_sum InvariantError before any ngspice run.

The clean runs are shared by every xdist worker (made once by conftest.shared_run, in the session's
shared temporary folder); every worker re-reads the finished folder with `collect`.
"""
import contextlib
import fcntl
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from flow.parse_ngspice import read_eprvcd
from inscram.cosim import CHECKS, CosimCheckError, CosimError, build, harness, run, sequences
from inscram.rtl import icarus
from inscram.model import Encoder, InvariantError
from inscram.model.dac import Dac
from inscram.model.elements import N_UNARY
from conftest import patched_rtl, shared_run

ROOT = Path(__file__).resolve().parent.parent
RTL_CASES = ROOT / "tests" / "cases" / "rtl"
COSIM_CASES = ROOT / "tests" / "cases" / "cosim"

CODES = sequences.full_scale_sine(64)          # the planted faults and their clean runs
SHORT = sequences.full_scale_sine(48)          # fallback and encoder runs
TINY = sequences.random_codes(16, seed=3)      # runs that must raise before any check is made
SEED = 0xACE1

CLEAN = {
    "dem_on": dict(dem=True, isi_scrambling=True),
    "dem_off": dict(dem=False, isi_scrambling=True),
}


# ---------------------------------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------------------------------

def _shared(tmp_path_factory) -> Path:
    """A folder every xdist worker of this session sees (the session's own temporary folder without xdist)."""
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


@contextlib.contextmanager
def _lock(tmp_path_factory, name):
    """An exclusive lock shared by the workers (a d_cosim build of one RTL text, a shared clean run)."""
    path = _shared(tmp_path_factory) / "cosim_faults_locks" / f"{name}.lock"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def _reference(codes, dem, isi_scrambling):
    return Dac(dem=dem, isi_scrambling=isi_scrambling, seed=SEED, n_delay=16, trim=16).run(codes)


def _shared_clean_run(tmp_path_factory, key):
    """The unpatched RTL through d_cosim on CODES, made once for the session (conftest.shared_run); every
    caller re-reads the finished folder with `collect`. A run that crashed fails every caller."""
    kw = CLEAN[key]

    def make(run_dir):
        with _lock(tmp_path_factory, "build_nd16"):
            build.build_so(16)
        res = run(CODES, run_dir=run_dir, seed=SEED, check_result=False, **kw)
        return {"path": res.path, "fallback_reason": res.fallback_reason}
    run_dir, info = shared_run(tmp_path_factory, f"cosim_faults_clean_{key}", make)
    return harness.collect(run_dir, _reference(CODES, **kw), path=info["path"],
                           fallback_reason=info["fallback_reason"])


@pytest.fixture(scope="module")
def clean_on(tmp_path_factory):
    return _shared_clean_run(tmp_path_factory, "dem_on")


@pytest.fixture(scope="module")
def clean_off(tmp_path_factory):
    return _shared_clean_run(tmp_path_factory, "dem_off")


def assert_all_pass(res):
    need = [k for k in CHECKS if not (k == "dem_off_memoryless" and res.trace.dem)]
    failed = {k: res.checks.get(k, "not run") for k in need if res.checks.get(k, "not run") is not None}
    assert not failed, f"checks failed: {failed}\n{res.summary()}"
    assert res.ok
    assert len(res.idiff) == len(res.trace) and np.isfinite(res.idiff).all()


# ---------------------------------------------------------------------------------------------------
# 1. Planted RTL faults through d_cosim
# ---------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("key", list(CLEAN))
def test_unpatched_rtl_passes_through_d_cosim(request, key):
    res = request.getfixturevalue("clean_on" if key == "dem_on" else "clean_off")
    assert res.path == "d_cosim" and res.fallback_reason is None, res.summary()
    assert_all_pass(res)
    assert ("dem_off_memoryless" in res.checks) == (key == "dem_off")


FAULTS = [
    # patch, run options, the clean run with the same inputs, checks that must fail
    ("encoder_frozen.patch", CLEAN["dem_on"], "clean_on", ("weights_sum", "model_bits")),
    ("b0_never_selected.patch", CLEAN["dem_on"], "clean_on", ("weights_sum",)),
    ("swap_toggles_online.patch", CLEAN["dem_on"], "clean_on", ("swap_as_reference",)),
    ("dem_off_memory.patch", CLEAN["dem_off"], "clean_off", ("dem_off_memoryless",)),
]


@pytest.mark.parametrize("patch,kw,clean,must_fail", FAULTS, ids=[f[0].removesuffix(".patch") for f in FAULTS])
def test_planted_fault_fails_its_check_through_d_cosim(request, tmp_path, patch, kw, clean, must_fail):
    rtl = patched_rtl(tmp_path, RTL_CASES / patch)
    with pytest.raises(CosimCheckError) as exc:
        run(CODES, rtl_dir=rtl, run_dir=tmp_path / "run", seed=SEED, n_delay=16, **kw)
    res, failed = exc.value.result, exc.value.failed
    assert res.path == "d_cosim" and res.fallback_reason is None, res.summary()
    assert not (tmp_path / "run" / "fallback.txt").exists()
    for name in must_fail:
        assert name in failed, f"{name} did not fail:\n{res.summary()}"
        assert failed[name].startswith(f"{name}: cycle "), failed[name]
        assert res.checks[name] == failed[name]
    # The unpatched RTL on the same inputs passes every check (so the failure is the patch's).
    ref = request.getfixturevalue(clean)
    assert np.array_equal(ref.trace.codes, res.trace.codes)
    assert ref.trace.dem == res.trace.dem and ref.trace.isi_scrambling == res.trace.isi_scrambling
    assert_all_pass(ref)


def test_swap_fault_needs_a_scrambling_episode_in_the_run():
    """The swap fault only shows where an element goes offline: the 64 clocks must hold such an episode."""
    tr = _reference(CODES, dem=True, isi_scrambling=True)
    assert (tr.aux_for >= 0).sum() >= 8
    assert (tr.swap[1:, :17] != tr.swap[:-1, :17]).any()


# ---------------------------------------------------------------------------------------------------
# 2. The fallback: taken and said plainly
# ---------------------------------------------------------------------------------------------------

def _missing(tmp_path, tmp_path_factory):
    return dict(so=tmp_path / "no_such_dir" / "inscram_ctrl.so")


def _garbled(tmp_path, tmp_path_factory):
    so = tmp_path / "x.so"
    so.write_text("this is not a shared object\n")
    return dict(so=so)


def _foreign(tmp_path, tmp_path_factory):
    """A real ELF shared object that is not a d_cosim library: it passes the ELF check, so ngspice loads
    it and the failure is read from ngspice's log."""
    so = tmp_path / "foreign.so"
    candidates = [Path("/lib/x86_64-linux-gnu/libm.so.6"), Path("/usr/lib/x86_64-linux-gnu/libm.so.6")]
    src = next((c for c in candidates if c.is_file()), None)
    if src is None:
        pytest.fail("no libm.so.6 to copy as a foreign shared object")
    shutil.copyfile(src, so)
    return dict(so=so)


def _truncated(tmp_path, tmp_path_factory):
    with _lock(tmp_path_factory, "build_nd16"):
        real = build.build_so(16).so
    data = real.read_bytes()
    assert len(data) > 200_000
    so = tmp_path / "trunc.so"
    so.write_bytes(data[:100_000])
    return dict(so=so)


def _build_failure(tmp_path, tmp_path_factory):
    return dict(rtl_dir=patched_rtl(tmp_path, COSIM_CASES / "verilator_refuses.patch"))


FALLBACKS = {
    # how the d_cosim attempt is broken, and what the fallback reason must say
    "missing_so": (_missing, r"^d_cosim load refused before the run: cannot open .*no_such_dir/inscram_ctrl\.so"),
    "garbled_so": (_garbled, r"^d_cosim load refused before the run: .*x\.so is not an ELF shared object"),
    "foreign_so": (_foreign, r"no entry function in .*foreign\.so"),
    "truncated_so": (_truncated, r"bus error|Segmentation fault|ngspice exited [1-9]"),
    "build_failure": (_build_failure, r"^d_cosim build failed: vlnggen failed .*WIDTHTRUNC"),
}


def _run_broken(kind, tmp_path, tmp_path_factory, codes, **kw):
    make, _ = FALLBACKS[kind]
    args = make(tmp_path, tmp_path_factory)
    if kind == "build_failure":
        # build_so's cache folder of one RTL text is not safe against two processes building it at once
        with _lock(tmp_path_factory, "verilator_refuses"):
            return run(codes, seed=SEED, **args, **kw)
    return run(codes, seed=SEED, **args, **kw)


@pytest.mark.parametrize("kind", list(FALLBACKS))
def test_fallback_is_taken_and_said_plainly(tmp_path, tmp_path_factory, kind):
    run_dir = tmp_path / "run"
    res = _run_broken(kind, tmp_path, tmp_path_factory, SHORT, dem=True, isi_scrambling=True, run_dir=run_dir)
    assert res.path == "icarus-vectors", res.summary()
    assert res.fallback_reason
    assert re.search(FALLBACKS[kind][1], res.fallback_reason), res.fallback_reason
    assert (run_dir / "fallback.txt").read_text() == res.fallback_reason + "\n"
    assert f"path: icarus-vectors (fallback: {res.fallback_reason})" in res.summary()
    assert (run_dir / "icarus").is_dir() and (run_dir / "gates.vec").is_file()
    assert_all_pass(res)


@pytest.mark.parametrize("kind", list(FALLBACKS))
def test_fallback_off_raises(tmp_path, tmp_path_factory, kind):
    run_dir = tmp_path / "run"
    with pytest.raises(CosimError, match=r"d_cosim failed and the fallback is off: ") as exc:
        _run_broken(kind, tmp_path, tmp_path_factory, TINY, run_dir=run_dir, fallback=False)
    assert re.search(FALLBACKS[kind][1], str(exc.value).split("fallback is off: ", 1)[1]), str(exc.value)
    assert not (run_dir / "fallback.txt").exists() and not (run_dir / "icarus").exists()
    if kind == "truncated_so":
        # a crash (ngspice exits non-zero), not a load failure that ngspice reports and survives: the
        # fallback must be taken on the exit code too
        rc, log, _ = harness._run_ngspice(run_dir, 300)
        assert rc != 0, log[-2000:]


def test_verilator_refuses_what_icarus_compiles_silently(tmp_path):
    """The planted build failure: fatal to Verilator's default warnings (as vlnggen runs it) and to the
    -Wall lint, while Icarus with -Wall compiles it without a word (so the Icarus fallback can run)."""
    rtl = patched_rtl(tmp_path, COSIM_CASES / "verilator_refuses.patch")
    srcs = [str(rtl / s) for s in icarus.RTL_SOURCES]
    p = subprocess.run(["verilator", "--lint-only", "-GN_DELAY=16", "--top-module", build.TOP, *srcs],
                       capture_output=True, text=True)
    assert p.returncode != 0 and "%Warning-WIDTHTRUNC" in p.stderr and "Exiting due to" in p.stderr, p.stderr
    with pytest.raises(build.BuildError, match="WIDTHTRUNC"):
        build.lint(rtl)
    vvp = icarus.compile_tb(tmp_path / "ic", 16, rtl)       # raises on any iverilog output
    assert vvp.is_file() and (tmp_path / "ic" / "iverilog.txt").read_text() == ""
    # and the patched RTL still behaves exactly as the model (the fallback run is expected to pass)
    icarus.check_against_model(SHORT, tmp_path / "cmp", dem=True, isi_scrambling=True, seed=SEED,
                               rtl_dir=rtl, vvp=vvp)


# ---------------------------------------------------------------------------------------------------
# 3. The harness fails loudly on a damaged run folder
# ---------------------------------------------------------------------------------------------------

def _cut_bytes_in_half(d):
    p = d / "rec_0.vcd"
    b = p.read_bytes()
    p.write_bytes(b[:len(b) // 2])


def _remove_rec_1(d):
    (d / "rec_1.vcd").unlink()


def _value_x(d):
    p = d / "rec_1.vcd"
    lines = p.read_text().split("\n")
    i = lines.index("$dumpvars") + 1
    while lines[i][:1] not in ("0", "1"):
        i += 1
    lines[i] = "x" + lines[i][1:]
    p.write_text("\n".join(lines))


def _log_line(d):
    with open(d / "ngspice.log", "a") as f:
        f.write("Warning: an unexpected line from ngspice\n")


def _no_done(d):
    p = d / "ngspice.log"
    text = p.read_text()
    assert "INSCRAM-COSIM DONE\n" in text
    p.write_text(text.replace("INSCRAM-COSIM DONE\n", ""))


def _samples_cut(d):
    p = d / "samples.txt"
    lines = p.read_text().splitlines(keepends=True)
    p.write_text("".join(lines[:len(lines) // 2]))


def _samples_missing(d):
    (d / "samples.txt").unlink()


DAMAGE = {
    "rec_0_cut_in_half": (_cut_bytes_in_half, r"rec_0\.vcd"),
    "rec_1_missing": (_remove_rec_1, r"missing file: .*rec_1\.vcd"),
    "vcd_value_x": (_value_x, r"rec_1\.vcd:\d+: node \w+ takes the value 'x'"),
    "log_unparsed_line": (_log_line, r"ngspice\.log:\d+: unparsed log line: 'Warning: an unexpected"),
    "log_done_removed": (_no_done, r"no 'INSCRAM-COSIM DONE' line"),
    "samples_truncated": (_samples_cut, r"samples\.txt: no END marker"),
    "samples_missing": (_samples_missing, r"samples\.txt"),
}


def _copy_clean(clean_on, tmp_path):
    d = tmp_path / "copy"
    shutil.copytree(clean_on.run_dir, d, ignore=shutil.ignore_patterns("home"))
    return d


def test_undamaged_copy_reads_back_the_same(clean_on, tmp_path):
    d = _copy_clean(clean_on, tmp_path)
    res = harness.collect(d, clean_on.trace, path="d_cosim")
    assert res.checks == clean_on.checks
    assert np.array_equal(res.idiff, clean_on.idiff)
    assert_all_pass(res)


@pytest.mark.parametrize("damage", list(DAMAGE))
def test_damaged_run_folder_fails_loudly(clean_on, tmp_path, damage):
    d = _copy_clean(clean_on, tmp_path)
    fn, match = DAMAGE[damage]
    fn(d)
    with pytest.raises(CosimError, match=match):
        harness.collect(d, clean_on.trace, path="d_cosim")


@pytest.mark.parametrize("rec", ["rec_0.vcd", "rec_1.vcd", "rec_2.vcd"])
def test_recording_cut_at_a_line_boundary_fails_loudly(clean_on, tmp_path, rec):
    """A VCD cut after a whole line has no torn line to trip the parser; the stale values would be read as
    the rest of the run (a misleading check verdict) unless the recording's end is checked."""
    d = _copy_clean(clean_on, tmp_path)
    p = d / rec
    lines = p.read_text().splitlines(keepends=True)
    p.write_text("".join(lines[:len(lines) // 2]))
    # every line that is left parses: only the recording's end (its tick) can tell
    read_eprvcd(p, harness.record_chunks()[int(rec[4])])
    with pytest.raises(CosimError, match=rf"{rec}: the recording ends early"):
        harness.collect(d, clean_on.trace, path="d_cosim")


# ---------------------------------------------------------------------------------------------------
# 4. A software encoder
# ---------------------------------------------------------------------------------------------------

class RotatingEncoder(Encoder):
    """Data-weighted averaging: q elements from a pointer that moves on by q (mod 15) every clock."""
    name = "rotating"

    def __init__(self):
        self.pointer = 0

    def reset(self):
        self.pointer = 0

    def select(self, q, lfsr):
        bits = np.zeros(N_UNARY, dtype=bool)
        bits[(self.pointer + np.arange(q)) % N_UNARY] = True
        self.pointer = (self.pointer + q) % N_UNARY
        return bits


BAD_CYCLE = 9                 # SHORT[9] = 19, q = 4


class OneTooManyEncoder(Encoder):
    """A thermometer that selects q + 1 elements at clock BAD_CYCLE."""
    name = "one_too_many"

    def __init__(self):
        self.clock = 0

    def reset(self):
        self.clock = 0

    def select(self, q, lfsr):
        extra = 1 if self.clock == BAD_CYCLE else 0
        self.clock += 1
        return np.arange(N_UNARY) < q + extra


def _rotation(codes):
    out, p = np.zeros((len(codes), N_UNARY), dtype=bool), 0
    for n, q in enumerate(np.asarray(codes) >> 2):
        for k in range(q):
            out[n, (p + k) % N_UNARY] = True
        p = (p + q) % N_UNARY
    return out


def test_software_encoder_runs_through_model_vectors(tmp_path):
    enc = RotatingEncoder()
    enc.pointer = 7                                        # stale memory: reset() must clear it
    res = run(SHORT, encoder=enc, isi_scrambling=True, seed=SEED, run_dir=tmp_path / "run", die=9)
    assert res.path == "model-vectors" and res.fallback_reason is None, res.summary()
    assert_all_pass(res)
    assert res.die == 9 and res.elements.die == 9 and res.expected is not None
    assert res.trace.encoder == "RotatingEncoder"
    assert np.array_equal(res.trace.unary, _rotation(SHORT))
    assert np.array_equal(res.probes.unary, _rotation(SHORT))         # what ngspice recorded
    assert not np.array_equal(res.trace.unary, _reference(SHORT, True, True).unary)   # not the tree
    assert (res.trace.aux_for >= 0).any()                 # the auxiliary stood in during the run
    assert not (tmp_path / "run" / "inputs.vec").exists() and (tmp_path / "run" / "gates.vec").is_file()


def test_encoder_reset_clears_its_memory():
    enc = RotatingEncoder()
    a = Dac(enc, seed=SEED).run(SHORT)
    assert enc.pointer == int((SHORT >> 2).sum() % N_UNARY)
    b = Dac(enc, seed=SEED).run(SHORT)
    assert np.array_equal(a.unary, b.unary) and np.array_equal(a.select, b.select)


def test_encoder_selecting_one_too_many_raises_before_ngspice(tmp_path):
    run_dir = tmp_path / "run"
    with pytest.raises(InvariantError) as exc:
        run(SHORT, encoder=OneTooManyEncoder(), run_dir=run_dir)
    e = exc.value
    assert e.invariant == "weights_sum" and e.cycle == BAD_CYCLE
    assert str(e).startswith(f"weights_sum: cycle {BAD_CYCLE}: ")
    assert f"selected 5 unary elements for q=4 (code {SHORT[BAD_CYCLE]})" in str(e)
    assert not run_dir.exists()                            # nothing was written, ngspice never ran


def test_encoder_with_source_rtl_is_refused(tmp_path):
    with pytest.raises(ValueError, match="source='model'"):
        run(SHORT, encoder=RotatingEncoder(), source="rtl", run_dir=tmp_path / "run")
    assert not (tmp_path / "run").exists()
