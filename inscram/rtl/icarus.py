"""The controller RTL in Icarus against the reference model, bit for bit (rtl/tb/tb_ctrl.v).

    compile_tb(run_dir, n_delay)                       -> path of the .vvp (iverilog)
    run_tb(vvp, run_dir, codes, reference, ...)        -> IcarusResult
    check_against_model(codes, run_dir, dem=..., ...)  -> IcarusResult, raises RtlMismatch on any mismatch

The stimulus and the expected outputs are written from an `inscram.model.Dac` run (its `Trace.gates()` in
both halves of every clock, its probes and `trim_taps` of each clock's trim code). The testbench compares
every output bit in the middle of each half clock and writes what the RTL gave; `parse_output` is the one
parser of its output and raises `IcarusError` on any line it does not know, a FATAL line, a missing or
doubled RESULT line or a count that disagrees with the run. A seed of 0 is given to the RTL as 0 and to
the model as 1: the RTL loads a seed of 0 as 1 (rtl/inscram_lfsr.v).
"""
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from inscram.model.dac import GATES, Dac, Trace, trim_taps
from inscram.model.elements import TRIM_TAPS
from .probes import pack, trace_from_probes, unpack

ROOT = Path(__file__).resolve().parent.parent.parent
RTL_DIR = ROOT / "rtl"
RTL_SOURCES = ("inscram_ctrl.v", "inscram_lfsr.v", "inscram_encoder.v", "inscram_scrambler.v", "inscram_trim.v")
TB = RTL_DIR / "tb" / "tb_ctrl.v"
PROBES = ("sel_probe", "swap_probe", "online_probe")
PORTS18 = GATES + PROBES
RESET_CLOCKS = 2
DEFAULT_TIMEOUT = 600       # hang guard of one vvp run (s); its expiry is a failure

_V_LINE = re.compile(r"^V (-?\d+) ([01])" + r" ([0-9a-fA-F]{5})" * len(PORTS18) + r" ([0-9a-fA-F]{8})$")
_MISMATCH = re.compile(r"^MISMATCH cycle (\d+) half ([ab]) (\w+) got ([0-9a-fA-FxXzZ]+) want ([0-9a-fA-F]+)$")
_RESULT = re.compile(r"^RESULT cycles (\d+) mismatches (\d+)$")


class IcarusError(RuntimeError):
    """The run could not be made or read (not a mismatch)."""


class RtlMismatch(AssertionError):
    def __init__(self, result, message):
        self.result = result
        super().__init__(message)


@dataclass
class IcarusResult:
    cycles: int
    mismatches: int
    messages: list = field(default_factory=list)      # the testbench's MISMATCH lines
    outputs: dict = field(default_factory=dict)       # port -> (reset + cycles, 2, width) bool
    reset: int = RESET_CLOCKS
    run_dir: Path | None = None

    def probe_trace(self, codes, reference: Trace) -> Trace:
        """The RTL's probes of clocks 0.. as a Trace (read in the middle of half a)."""
        r = self.reset
        return trace_from_probes(codes, self.outputs["sel_probe"][r:, 0], self.outputs["swap_probe"][r:, 0],
                                 self.outputs["online_probe"][r:, 0], dem=reference.dem,
                                 isi_scrambling=reference.isi_scrambling, seed=reference.seed,
                                 n_delay=reference.n_delay, trim=reference.trim)


def need(tool: str, error=None) -> str:
    """The tool's path; raises `error` (IcarusError by default) when it is not on PATH."""
    path = shutil.which(tool)
    if not path:
        raise (error or IcarusError)(f"{tool} is not on PATH")
    return path


def iverilog(run_dir, sources, vvp_name: str, options, timeout: int = DEFAULT_TIMEOUT) -> Path:
    """iverilog -g2005 -Wall `options` of `sources` into run_dir/vvp_name. A missing source, a time-out (the
    hang guard), a non-zero exit, no .vvp, or any line iverilog prints (a warning) is an IcarusError; its
    output is kept in run_dir/iverilog.txt."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for s in sources:
        if not Path(s).is_file():
            raise IcarusError(f"RTL source {s} is missing")
    vvp = run_dir / vvp_name
    cmd = [need("iverilog"), "-g2005", "-Wall", *options, "-o", str(vvp), *map(str, sources)]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"iverilog did not finish within {timeout} s (a hang guard; a failure)") from None
    (run_dir / "iverilog.txt").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not vvp.is_file():
        raise IcarusError(f"iverilog failed (exit {p.returncode}):\n{p.stdout}{p.stderr}")
    if (p.stdout + p.stderr).strip():
        raise IcarusError(f"iverilog printed warnings (treated as failures):\n{p.stdout}{p.stderr}")
    return vvp


def vvp_run(cmd, run_dir, timeout: int = DEFAULT_TIMEOUT) -> str:
    """Runs the vvp command `cmd` in run_dir under the hang guard; its output (kept in run_dir/vvp.txt) is
    returned. A time-out or a non-zero exit is an IcarusError."""
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, cwd=run_dir)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"vvp did not finish within {timeout} s (a hang guard; a failure)") from None
    (Path(run_dir) / "vvp.txt").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise IcarusError(f"vvp exited {p.returncode}:\n{p.stdout}{p.stderr}")
    return p.stdout + p.stderr


def compile_tb(run_dir, n_delay: int = 16, rtl_dir=RTL_DIR, timeout: int = DEFAULT_TIMEOUT) -> Path:
    """iverilog the testbench with the RTL of `rtl_dir` (a patched copy in the fault tests)."""
    rtl_dir = Path(rtl_dir)
    sources = [rtl_dir / "tb" / "tb_ctrl.v"] + [rtl_dir / s for s in RTL_SOURCES]
    return iverilog(run_dir, sources, f"tb_ctrl_nd{n_delay}.vvp", [f"-Ptb_ctrl.N_DELAY={int(n_delay)}"], timeout)


def _hex_row(bits) -> str:
    return f"{int(pack(bits)):05x}"


def write_stimulus(path, codes, trims) -> None:
    with open(path, "w") as f:
        for c, t in zip(np.asarray(codes).tolist(), np.asarray(trims).tolist()):
            f.write(f"{c:02x} {t:02x}\n")


def expected_rows(trace: Trace, trims) -> list[str]:
    g = trace.gates()
    probes = {"sel_probe": trace.select, "swap_probe": trace.swap, "online_probe": trace.online}
    rows = []
    for n in range(len(trace)):
        fields = []
        for half in (0, 1):
            fields += [_hex_row(g[name][n, half]) for name in GATES]
            fields += [_hex_row(probes[name][n]) for name in PROBES]
        fields.append(f"{int(pack(trim_taps(int(trims[n])))):08x}")
        rows.append(" ".join(fields))
    return rows


def parse_output(text: str, cycles: int) -> tuple[int, list[str]]:
    """(mismatch count, MISMATCH lines). Every line must be a MISMATCH line or the one RESULT line."""
    messages, result = [], None
    for line in text.splitlines():
        if not line.strip():
            continue
        if _MISMATCH.match(line):
            messages.append(line)
            continue
        m = _RESULT.match(line)
        if m:
            if result is not None:
                raise IcarusError("the testbench printed two RESULT lines")
            result = (int(m.group(1)), int(m.group(2)))
            continue
        if line.startswith("FATAL"):
            raise IcarusError(f"the testbench stopped: {line}")
        raise IcarusError(f"unparsed line in the testbench output: {line!r}")
    if result is None:
        raise IcarusError("the testbench printed no RESULT line")
    n, mism = result
    if n != cycles:
        raise IcarusError(f"the testbench ran {n} clocks, {cycles} were asked")
    if mism < len(messages) or (mism > 0 and not messages) or (mism == 0 and messages):
        raise IcarusError(f"the testbench counted {mism} mismatches and printed {len(messages)}")
    return mism, messages


def read_outputs(path, cycles: int, reset: int) -> dict:
    """The testbench's V lines: port -> (reset + cycles, 2, width) bool."""
    path = Path(path)
    if not path.is_file():
        raise IcarusError(f"the testbench wrote no output file {path}")
    total = reset + cycles
    words = np.full((total, 2, len(PORTS18) + 1), -1, dtype=np.int64)
    for line in path.read_text().splitlines():
        m = _V_LINE.match(line)
        if not m:
            raise IcarusError(f"unparsed line in {path.name}: {line!r}")
        cyc, half = int(m.group(1)), int(m.group(2))
        if not -reset <= cyc < cycles:
            raise IcarusError(f"{path.name}: clock {cyc} is outside {-reset}..{cycles - 1}")
        row = words[cyc + reset, half]
        if (row >= 0).any():
            raise IcarusError(f"{path.name}: clock {cyc} half {half} written twice")
        row[:] = [int(g, 16) for g in m.groups()[2:]]
    missing = np.argwhere(words[:, :, 0] < 0)
    if missing.size:
        c, h = (int(v) for v in missing[0])
        raise IcarusError(f"{path.name}: no line for clock {c - reset} half {h} (truncated?)")
    out = {name: unpack(words[:, :, i]) for i, name in enumerate(PORTS18)}
    out["trim_tap"] = unpack(words[:, :, -1], TRIM_TAPS)
    return out


def run_tb(vvp, run_dir, codes, reference: Trace, *, trims=None, hw_seed=None, reset: int = RESET_CLOCKS,
           trim0: int = 0, timeout: int = DEFAULT_TIMEOUT) -> IcarusResult:
    """Run the compiled testbench on `codes` with the stimulus and expected outputs of `reference`."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    codes = np.asarray(codes, dtype=np.int64)
    n = len(codes)
    if len(reference) != n:
        raise IcarusError(f"the reference has {len(reference)} clocks, the codes {n}")
    trims = np.full(n, reference.trim, dtype=np.int64) if trims is None else np.asarray(trims, dtype=np.int64)
    if trims.shape != (n,) or ((trims < 0) | (trims >= TRIM_TAPS)).any():
        raise IcarusError("trims must be one code 0..31 a clock")
    stim, exp, out = run_dir / "stim.txt", run_dir / "expect.txt", run_dir / "rtl_out.txt"
    write_stimulus(stim, codes, trims)
    exp.write_text("\n".join(expected_rows(reference, trims)) + "\n")
    seed = reference.seed if hw_seed is None else hw_seed
    cmd = [need("vvp"), "-n", str(Path(vvp).resolve()), f"+stim={stim}", f"+expect={exp}", f"+out={out}", f"+cycles={n}",
           f"+reset={reset}", f"+seed={seed:x}", f"+dem={int(reference.dem)}",
           f"+isi={int(reference.isi_scrambling)}", f"+trim0={trim0:x}"]
    text = "\n".join(ln for ln in vvp_run(cmd, run_dir, timeout).splitlines()
                     if not ln.startswith("VCD info"))
    mism, messages = parse_output(text, n)
    outputs = read_outputs(out, n, reset)
    return IcarusResult(cycles=n, mismatches=mism, messages=messages, outputs=outputs, reset=reset,
                        run_dir=run_dir)


def check_against_model(codes, run_dir, *, dem: bool = True, isi_scrambling: bool = False, seed: int = 0xACE1,
                        n_delay: int = 16, trims=None, rtl_dir=RTL_DIR, vvp=None) -> IcarusResult:
    """Compile (unless `vvp` is given), run and raise RtlMismatch on any mismatch."""
    model_seed = 1 if seed == 0 else seed
    trim = 16 if trims is None else int(np.asarray(trims)[0])
    ref = Dac(dem=dem, isi_scrambling=isi_scrambling, seed=model_seed, n_delay=n_delay, trim=trim).run(codes)
    if vvp is None:
        vvp = compile_tb(run_dir, n_delay, rtl_dir)
    res = run_tb(vvp, run_dir, codes, ref, trims=trims, hw_seed=seed)
    if res.mismatches:
        raise RtlMismatch(res, f"RTL differs from the model in {res.mismatches} places "
                          f"(dem={dem}, isi={isi_scrambling}, seed={seed:#06x}, n_delay={n_delay}); first: "
                          + "; ".join(res.messages[:3]))
    return res
