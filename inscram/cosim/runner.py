"""Co-simulation: a code sequence through the DAC's schematic top in ngspice, with the gate signals from
the controller RTL (d_cosim with Verilator, or Icarus-written vectors as the fallback) or from any
`inscram.model` encoder (d_source vectors: the encoder swapped in software), on nominal devices or on one
Monte Carlo die of the kit's mismatch. The bench and its checks are `inscram.cosim.harness`.

    res = run(codes)                                   # the RTL through d_cosim, DEM on, nominal devices
    res = run(codes, die=9)                            # the same on die 9 (the seed make mc draws as 9)
    res = run(codes, encoder=MyEncoder())              # any inscram.model.Encoder, through d_source
    res.path, res.trace, res.probes, res.idiff, res.avg, res.expected, res.checks, res.run_dir

`run` raises `CosimCheckError` (with the result attached) when any check fails, unless
`check_result=False`.

Paths: "d_cosim" (the RTL built by vlnggen, one d_cosim instance); "icarus-vectors" (the RTL in Icarus,
its outputs fed to d_source: taken when the d_cosim build or load fails, and `fallback_reason` says why);
"model-vectors" (an encoder of the model). ngspice exits 0 when d_cosim fails to load, so its log is read:
a load failure takes the fallback, any other unexpected log line fails the run.
"""
import tempfile
from pathlib import Path

import numpy as np

from inscram.model.dac import GATES, Dac, check_codes
from inscram.model.elements import TRIM_TAPS
from inscram.model.encoders import Encoder
from inscram.rtl import icarus
from . import build, deck, vectors
from .elements import measure
from .harness import (DELAY, NGSPICE_TIMEOUT, PERIOD, RESET, ROOT, SAMPLE_BEFORE, TSTEP, CosimCheckError,
                      CosimError, CosimResult, _run_ngspice, collect, dcosim_block, record_chunks,
                      record_control, vector_block, write_inputs, write_model_vectors, write_por,
                      write_probe_vectors, write_tick)

# Lines of a d_cosim load that failed: the fallback is taken.
# Any message of the d_cosim instance (`Instance: actrl ...`) is one of these.
LOAD_FAILURES = ("failed to load simulation binary", "Cannot open shared library",
                 "mismatched XSPICE/co-simulator", "no entry function", "Instance: actrl",
                 "bus error", "Segmentation fault")

RUNS_DIR = ROOT / "build" / "cosim" / "runs"


def _load_failure(rc: int, log: str) -> str | None:
    for line in log.splitlines():
        if any(s in line for s in LOAD_FAILURES):
            return line.strip()
    if rc != 0:
        return f"ngspice exited {rc} with the d_cosim instance"
    return None


def new_run_dir(parent=None) -> Path:
    parent = Path(parent) if parent else RUNS_DIR
    parent.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run_", dir=parent))


def run(codes, *, encoder: Encoder | None = None, source: str | None = None, dem: bool = True,
        isi_scrambling: bool = False, seed: int = 0xACE1, n_delay: int = 16, trim: int = 16, trims=None,
        corner: str = "tt", die: int | None = None, dut=None, run_dir=None, reset: int = RESET,
        fallback: bool = True, rtl_dir=None, so=None, tstep: float = TSTEP, check_result: bool = True,
        timeout: int = NGSPICE_TIMEOUT, elements=None) -> CosimResult:
    """Run `codes` through the DAC top. `source` is "rtl" (the default without an encoder) or "model" (the
    default with one; without one the model's own tree or thermometer). `die` is a Monte Carlo seed of the
    kit's mismatch (None: nominal devices); `corner` a MOS corner. `dut` names a DAC netlist to run instead
    of cells/dac/inscram_dac.spice (a planted copy). `elements` gives the die's element currents
    (inscram.cosim.elements.ElementCurrents) when already measured; on a die without them they are
    measured first (one more ngspice run, kept under build/cosim/elements/). `so` names a d_cosim shared
    object to load instead of building one (a test hook for a missing or garbled build); `rtl_dir` a
    folder holding the RTL to build (a patched copy in the fault tests)."""
    codes = check_codes(codes)
    n = len(codes)
    source = source or ("model" if encoder is not None else "rtl")
    if source not in ("rtl", "model"):
        raise ValueError(f"source must be 'rtl' or 'model', got {source!r}")
    if source == "rtl" and encoder is not None:
        raise ValueError("the RTL has its own encoders (DEM off: thermometer, on: tree); "
                         "pass source='model' to drive the cells from another encoder")
    if not isinstance(reset, int) or reset < 10:
        raise ValueError("reset must be at least 10 clocks (the power-up is read over the last 8)")
    if die is not None and (not isinstance(die, int) or isinstance(die, bool) or die < 1):
        raise ValueError(f"die must be None (nominal devices) or a positive seed, got {die!r}")
    trims = np.full(n, trim, dtype=np.int64) if trims is None else np.asarray(trims, dtype=np.int64)
    if trims.shape != (n,) or ((trims < 0) | (trims >= TRIM_TAPS)).any():
        raise ValueError("trims must be one trim code 0..31 a clock")
    model_seed = 1 if (source == "rtl" and seed == 0) else seed
    reference = Dac(encoder, dem=dem, isi_scrambling=isi_scrambling, seed=model_seed, n_delay=n_delay,
                    trim=int(trims[0])).run(codes)          # a bad selection raises InvariantError here
    rtl_dir = Path(rtl_dir) if rtl_dir else icarus.RTL_DIR
    if die is not None and elements is None:
        elements = measure(die, corner=corner, trim=int(trims[0]), dut=dut, timeout=timeout)
    if elements is not None and (elements.die, elements.corner, elements.trim) != (die, corner, int(trims[0])):
        raise ValueError(f"element currents of die {elements.die}, {elements.corner}, trim {elements.trim} "
                         f"given for die {die}, {corner}, trim {int(trims[0])}")
    run_dir = (Path(run_dir) if run_dir else new_run_dir()).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    write_tick(run_dir / "tick.vec", reset + n)
    kw = dict(cycles=n, corner=corner, die=die, dut=dut, period=PERIOD, offset=reset, tstep=tstep,
              before=(SAMPLE_BEFORE,), window=DELAY, extra_control=record_control(record_chunks()))

    path, reason = None, None
    if source == "rtl":
        try:
            lib_so = Path(so) if so is not None else build.build_so(n_delay, rtl_dir).so
            _check_elf(lib_so)
            write_inputs(run_dir / "inputs.vec", codes, trims, seed=seed, dem=dem, isi=isi_scrambling,
                         reset=reset)
            write_por(run_dir / "por.vec")
            deck.write_deck(run_dir, gate_source=dcosim_block(lib_so), **kw)
            rc, log, seconds = _run_ngspice(run_dir, timeout)
            reason = _load_failure(rc, log)
            path = "d_cosim" if reason is None else None
        except build.BuildError as e:
            reason = f"d_cosim build failed: {e}"
        except SharedObjectError as e:
            reason = f"d_cosim load refused before the run: {e}"
        if path is None:
            if not fallback:
                raise CosimError(f"d_cosim failed and the fallback is off: {reason}")
            _set_aside(run_dir)
            (run_dir / "fallback.txt").write_text(reason + "\n")
            _icarus_vectors(run_dir, codes, trims, reference, seed, n_delay, rtl_dir, reset)
            deck.write_deck(run_dir, gate_source=vector_block(), **kw)
            rc, log, seconds = _run_ngspice(run_dir, timeout)
            path = "icarus-vectors"
    else:
        write_model_vectors(run_dir, reference, trims, reset)
        deck.write_deck(run_dir, gate_source=vector_block(), **kw)
        rc, log, seconds = _run_ngspice(run_dir, timeout)
        path = "model-vectors"

    if rc != 0:
        raise CosimError(f"ngspice exited {rc} on the {path} path; see {run_dir / 'ngspice.log'}")
    result = collect(run_dir, reference, path=path, trims=trims, reset=reset, corner=corner,
                     fallback_reason=reason, seconds=seconds, die=die, elements=elements)
    failed = {k: v for k, v in result.checks.items() if v is not None}
    if failed and check_result:
        raise CosimCheckError(result, failed)
    return result


class SharedObjectError(RuntimeError):
    pass


def _check_elf(so: Path) -> None:
    """A .so that is missing or not an ELF file would only fail inside ngspice after a whole transient:
    refuse it before. Any other load failure is read from the log."""
    try:
        with open(so, "rb") as f:
            magic = f.read(4)
    except OSError as e:
        raise SharedObjectError(f"cannot open {so}: {e.strerror}") from None
    if magic != b"\x7fELF":
        raise SharedObjectError(f"{so} is not an ELF shared object")


def _set_aside(run_dir: Path) -> None:
    """Move what a failed d_cosim attempt wrote into dcosim_attempt/, so that nothing of it is read as the
    fallback's output."""
    names = ["deck.cir", "ngspice.log", "samples.txt", "inputs.vec", "por.vec"] + [
        f"rec_{j}.vcd" for j in range(len(record_chunks()))]
    present = [n for n in names if (run_dir / n).exists()]
    if not present:
        return
    aside = run_dir / "dcosim_attempt"
    aside.mkdir(exist_ok=True)
    for n in present:
        (run_dir / n).replace(aside / n)


def _icarus_vectors(run_dir, codes, trims, reference, seed, n_delay, rtl_dir, reset) -> None:
    """The RTL in Icarus on the same inputs; its outputs of every half clock written as the gate and probe
    vector files. The Icarus comparison with the model is not judged here: the checks on what ngspice
    recorded judge the run."""
    ic_dir = run_dir / "icarus"
    vvp = icarus.compile_tb(ic_dir, n_delay, rtl_dir)
    res = icarus.run_tb(vvp, ic_dir, codes, reference, trims=trims, hw_seed=seed, reset=reset,
                        trim0=int(trims[0]))
    out = res.outputs
    gates = {g: out[g][reset:] for g in GATES}
    vectors.write_vectors(run_dir / "gates.vec", gates, PERIOD, reset, delay=DELAY)
    # The reset clocks' gate levels come from vectors.reset_levels(), which is what the RTL gives in reset
    # (checked by the RTL tests); the probes of every clock come from Icarus.
    write_probe_vectors(run_dir / "probes.vec", out["sel_probe"][:, 0], out["swap_probe"][:, 0],
                        out["online_probe"][:, 0], out["trim_tap"][:, 0], reset=reset)
