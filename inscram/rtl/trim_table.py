"""The trim decoder's truth table, read from the RTL in Icarus (rtl/tb/tb_trim.v on rtl/inscram_trim.v).

    decoder_table(rtl_dir, run_dir=..., timeout=...)  -> 32 tap vectors (int), index = trim code
    parse_table(text)                                  -> the same, from the testbench's output text
    tap_lines(vector)                                  -> the 32 tap lines as 0/1, index = tap
    selected_tap(vector)                               -> the one tap that is high (TrimTableError if not one-hot)

The table is what the RTL's own decoder gives each trim code: the testbench sets each code 0..31 in order,
clocks it into the register and prints the 32 tap lines a quarter clock after that edge. The analog
full-scale bench (to come) sets the tap switches of the reference string for each trim code from this
table, so with a patched decoder (a planted fault applied to a copy of rtl/) the table, and what the bench
applies, is the patched one. Nothing here compares with the model: a decoder that is not one-hot still
gives a table, and `selected_tap` is where that raises.

Every failure raises: a missing source, iverilog or vvp not on PATH, a compile that fails or warns, a run
that exits non-zero or does not finish within `timeout` (the hang guard; its expiry is a failure), and any
output that is not exactly 32 TAP lines for codes 0..31 in order, each with 8 hex digits and no x or z,
then one "DONE 32" (`IcarusError`).
"""
import operator
import re
from pathlib import Path

from inscram.model.elements import TRIM_TAPS
from .icarus import DEFAULT_TIMEOUT, RTL_DIR, IcarusError, iverilog, need, vvp_run

TB_NAME = "tb_trim"
SOURCES = ("tb/tb_trim.v", "inscram_trim.v")      # relative to the rtl folder
_TAP = re.compile(r"^TAP (\d+) (\S+)$")
_DONE = re.compile(r"^DONE (\d+)$")
_HEX8 = re.compile(r"^[0-9a-fA-F]{8}$")
_XZ8 = re.compile(r"^[0-9a-fA-FxXzZ]{8}$")


class TrimTableError(ValueError):
    """A tap vector that is not what a trim decoder gives (not one-hot, or not 32 bits)."""


def compile_table_tb(run_dir, rtl_dir=RTL_DIR, timeout: int = DEFAULT_TIMEOUT) -> Path:
    """iverilog (-g2005 -Wall, warnings are failures: `icarus.iverilog`) tb_trim.v with the inscram_trim.v
    of `rtl_dir`; returns the .vvp."""
    rtl_dir = Path(rtl_dir)
    return iverilog(run_dir, [rtl_dir / s for s in SOURCES], f"{TB_NAME}.vvp", ["-s", TB_NAME], timeout)


def parse_table(text: str) -> list[int]:
    """The 32 tap vectors from tb_trim's output. Every line must be "TAP <code> <8 hex digits>" for codes
    0..31 in order, then the one line "DONE 32" and nothing after it; anything else raises IcarusError."""
    table: list[int] = []
    done = None
    for i, line in enumerate(text.splitlines(), 1):
        if done is not None:
            raise IcarusError(f"line {i} after the DONE line: {line!r}")
        m = _DONE.match(line)
        if m:
            done = int(m.group(1))
            continue
        m = _TAP.match(line)
        if not m:
            raise IcarusError(f"unparsed line {i} in the trim testbench output: {line!r}")
        code, word = int(m.group(1)), m.group(2)
        if not _HEX8.match(word):
            if _XZ8.match(word):
                raise IcarusError(f"code {code}: the tap vector {word} has x or z bits (line {i})")
            raise IcarusError(f"code {code}: the tap vector {word!r} is not 8 hex digits (line {i})")
        if code >= TRIM_TAPS:
            raise IcarusError(f"line {i}: trim code {code} is outside 0..{TRIM_TAPS - 1}")
        if code < len(table):
            raise IcarusError(f"trim code {code} is repeated (line {i})")
        if code > len(table):
            raise IcarusError(f"trim code {len(table)} is missing (line {i} gives code {code})")
        table.append(int(word, 16))
    if done is None:
        raise IcarusError(f"the trim testbench printed no DONE line (after {len(table)} TAP lines; truncated?)")
    if len(table) != TRIM_TAPS:
        raise IcarusError(f"the trim testbench printed {len(table)} TAP lines, {TRIM_TAPS} are needed "
                          f"(codes {len(table)}..{TRIM_TAPS - 1} are missing)")
    if done != TRIM_TAPS:
        raise IcarusError(f"the trim testbench counted DONE {done}, {TRIM_TAPS} codes were printed")
    return table


def decoder_table(rtl_dir=RTL_DIR, *, run_dir, timeout: int = DEFAULT_TIMEOUT) -> list[int]:
    """The trim decoder's truth table, read from the RTL in Icarus: element c is the 32-bit tap vector
    (bit t = tap t) that the inscram_trim.v of `rtl_dir` gives trim code c once clocked in. The analog
    full-scale bench sets each trim code's tap switches from it; with a patched decoder the table is the
    patched one. Compiles and runs in `run_dir` (iverilog.txt, vvp.txt kept there); vvp runs under the hang
    guard `timeout` (s), whose expiry raises IcarusError, as does any other failure (see the module)."""
    run_dir = Path(run_dir).resolve()
    vvp = compile_table_tb(run_dir, rtl_dir, timeout)
    return parse_table(vvp_run([need("vvp"), "-n", str(vvp)], run_dir, timeout))


def _vector(vector) -> int:
    try:
        v = operator.index(vector)
    except TypeError:
        raise TrimTableError(f"a tap vector must be an integer, not {type(vector).__name__}") from None
    if not 0 <= v < 1 << TRIM_TAPS:
        raise TrimTableError(f"tap vector {v:#x} is not {TRIM_TAPS} bits")
    return v


def tap_lines(vector) -> list[int]:
    """The 32 tap lines of one tap vector as 0/1: element t is tap t (bit t)."""
    v = _vector(vector)
    return [(v >> t) & 1 for t in range(TRIM_TAPS)]


def selected_tap(vector) -> int:
    """The one tap that is high; raises TrimTableError unless exactly one of the 32 is."""
    v = _vector(vector)
    if v == 0 or v & (v - 1):
        high = [t for t, b in enumerate(tap_lines(v)) if b]
        raise TrimTableError(f"tap vector {v:#010x} is not one-hot: taps high {high}")
    return v.bit_length() - 1
