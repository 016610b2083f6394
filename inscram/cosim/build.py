"""Verilator steps of the controller RTL: lint, and the d_cosim shared object for ngspice.

    lint(rtl_dir, n_delay)             verilator --lint-only -Wall; any output line, or a non-zero exit, fails
    build_so(n_delay, rtl_dir, ...)    ngspice's vlnggen script -> CosimLib (the .so and its port order)

vlnggen exits 0 whatever happens, so a build is judged by what it leaves: the .so must exist and the log
must hold no Verilator %Error or %Warning line; the port lists that vlnggen writes (inputs.h, outputs.h in
the object folder) are read and must be exactly the controller's ports in the order `INPUTS` / `OUTPUTS`
below (Verilator groups d_cosim ports by width: 1 to 8 bits, then 9 to 16, then 17 to 32; the RTL declares
them narrow first). A .so is kept under build/cosim/lib/ by a digest of the RTL text, N_DELAY and the
tool versions, so a session builds each N_DELAY once.
"""
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from inscram.model.scrambler import check_n_delay
from inscram.rtl.icarus import RTL_DIR, RTL_SOURCES, need

TOP = "inscram_ctrl"
LINT_TIMEOUT = 300        # hang guard (s); its expiry is a failure
BUILD_TIMEOUT = 900       # hang guard of one vlnggen build (s); its expiry is a failure
ROOT = Path(__file__).resolve().parent.parent.parent
LIB_DIR = ROOT / "build" / "cosim" / "lib"

# (name, width) in d_cosim order; each expands to one node a bit, most significant bit first.
INPUTS = (("clk", 1), ("rst", 1), ("dem_en", 1), ("isi_en", 1), ("trim_code", 5), ("code", 6), ("seed", 16))
OUTPUTS = tuple((n, 18) for n in ("ga1", "gb1", "ga2", "gb2", "gao", "gbo", "swp", "nswp",
                                  "sel_probe", "swap_probe", "online_probe")) + (("trim_tap", 32),)

_VL_DATA = re.compile(r"^VL_DATA\((\d*),(\w+),(\d+),(\d+)\)$")


class BuildError(RuntimeError):
    pass


def _need(tool: str) -> str:
    return need(tool, BuildError)


def sources(rtl_dir=RTL_DIR) -> list[Path]:
    rtl_dir = Path(rtl_dir)
    out = [rtl_dir / s for s in RTL_SOURCES]
    for s in out:
        if not s.is_file():
            raise BuildError(f"RTL source {s} is missing")
    return out


def lint(rtl_dir=RTL_DIR, n_delay: int = 16) -> str:
    """Lint with every warning on (-Wall). Returns the command line run; raises BuildError with
    Verilator's text on any output or a non-zero exit."""
    try:
        n_delay = check_n_delay(n_delay)
    except ValueError as e:
        raise BuildError(str(e)) from None
    cmd = [_need("verilator"), "--lint-only", "-Wall", "--quiet", f"-GN_DELAY={n_delay}",
           "--top-module", TOP, *map(str, sources(rtl_dir))]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=LINT_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BuildError(f"verilator lint did not finish within {LINT_TIMEOUT} s") from None
    text = (p.stdout + p.stderr).strip()
    if p.returncode != 0 or text:
        raise BuildError(f"verilator lint -Wall failed (exit {p.returncode}):\n{text}")
    return " ".join(cmd)


@dataclass(frozen=True)
class CosimLib:
    so: Path
    n_delay: int
    inputs: tuple      # ((name, width), ...) in d_cosim order
    outputs: tuple


def read_ports(header) -> tuple:
    """((name, width), ...) from vlnggen's inputs.h or outputs.h; any other line raises."""
    header = Path(header)
    if not header.is_file():
        raise BuildError(f"vlnggen wrote no {header.name}")
    out = []
    for no, line in enumerate(header.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line == "/* Generated code: do not edit. */":
            continue
        m = _VL_DATA.match(line)
        if not m:
            raise BuildError(f"{header.name}:{no}: unparsed line {line!r}")
        msb, lsb = int(m.group(3)), int(m.group(4))
        if lsb != 0 or msb < 0:
            raise BuildError(f"{header.name}:{no}: port {m.group(2)} is [{msb}:{lsb}], expected [n:0]")
        out.append((m.group(2), msb + 1))
    return tuple(out)


def _versions() -> str:
    v = []
    for cmd in (["verilator", "--version"], ["ngspice", "-v"]):
        try:
            p = subprocess.run(cmd, capture_output=True, text=True, timeout=60)
            v.append((p.stdout + p.stderr).strip().splitlines()[0:2])
        except (OSError, subprocess.TimeoutExpired, IndexError):
            v.append(["?"])
    return repr(v)


def digest(rtl_dir=RTL_DIR, n_delay: int = 16) -> str:
    h = hashlib.sha256()
    for s in sources(rtl_dir):
        h.update(s.name.encode() + b"\0" + s.read_bytes() + b"\0")
    h.update(f"N_DELAY={n_delay}\0{_versions()}".encode())
    return h.hexdigest()[:16]


def build_so(n_delay: int = 16, rtl_dir=RTL_DIR, out_dir=None, timeout: int = BUILD_TIMEOUT) -> CosimLib:
    """Build (or reuse from build/cosim/lib/) the controller's d_cosim .so. With `out_dir` the build is
    made there, always afresh (no reuse)."""
    try:
        n_delay = check_n_delay(n_delay)
    except ValueError as e:
        raise BuildError(str(e)) from None
    srcs = sources(rtl_dir)
    if out_dir is None:
        # One build a digest: concurrent callers (test workers) wait on a lock and reuse it.
        out_dir = LIB_DIR / f"{TOP}_nd{n_delay}_{digest(rtl_dir, n_delay)}"
        LIB_DIR.mkdir(parents=True, exist_ok=True)
        with open(LIB_DIR / f"{out_dir.name}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            try:
                if (out_dir / "built.ok").is_file():
                    return _check(out_dir, n_delay)
                return _build(srcs, n_delay, out_dir, timeout)
            finally:
                fcntl.flock(lock, fcntl.LOCK_UN)
    return _build(srcs, n_delay, Path(out_dir), timeout)


def _build(srcs, n_delay: int, out_dir: Path, timeout: int) -> CosimLib:
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    home = out_dir / "home"
    home.mkdir()
    cmd = [_need("ngspice"), "vlnggen", "--", f"-GN_DELAY={n_delay}", "--top-module", TOP, *map(str, srcs)]
    env = dict(os.environ, HOME=str(home))
    try:
        p = subprocess.run(cmd, cwd=out_dir, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BuildError(f"vlnggen did not finish within {timeout} s (a hang guard; a failure)") from None
    log = p.stdout + p.stderr
    (out_dir / "vlnggen.txt").write_text(log)
    bad = [ln for ln in log.splitlines() if ln.startswith(("%Error", "%Warning"))]
    if p.returncode != 0 or bad:
        raise BuildError(f"vlnggen failed (exit {p.returncode}): " + "; ".join(bad[:5] or log.splitlines()[-5:]))
    lib = _check(out_dir, n_delay)
    (out_dir / "built.ok").write_text(" ".join(cmd) + "\n")
    return lib


def _check(out_dir: Path, n_delay: int) -> CosimLib:
    so = out_dir / f"{TOP}.so"
    if not so.is_file() or so.stat().st_size == 0:
        raise BuildError(f"vlnggen left no {so.name} in {out_dir}")
    obj = out_dir / f"{TOP}_obj_dir"
    ins, outs = read_ports(obj / "inputs.h"), read_ports(obj / "outputs.h")
    if ins != INPUTS:
        raise BuildError(f"the .so's inputs are {ins}, expected {INPUTS}")
    if outs != OUTPUTS:
        raise BuildError(f"the .so's outputs are {outs}, expected {OUTPUTS}")
    return CosimLib(so=so, n_delay=n_delay, inputs=ins, outputs=outs)
