"""The trim decoder's truth table read from the RTL in Icarus (inscram.rtl.trim_table, rtl/tb/tb_trim.v).

Runs tb_trim.v on the clean rtl/inscram_trim.v and on a copy with the planted fault
tests/cases/rtl/trim_bits_swapped.patch (bits 0 and 1 of the code swapped in the decoder); the parser on
constructed output text; a missing source, iverilog not on PATH, a vvp that exits non-zero and a vvp run
past its hang guard (subprocess.run replaced), each of which must raise.
"""
import shutil
import subprocess
from pathlib import Path

import pytest

from inscram.rtl import trim_table
from inscram.rtl.icarus import IcarusError
from conftest import patched_rtl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rtl"
SWAP = CASES / "trim_bits_swapped.patch"


def _swap01(c: int) -> int:
    return (c & ~3) | ((c & 1) << 1) | ((c >> 1) & 1)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return trim_table.decoder_table(run_dir=tmp_path_factory.mktemp("trim_clean"))


# ---------------------------------------------------------------------------------------------------
# The table from the RTL
# ---------------------------------------------------------------------------------------------------


def _rtl_copy(tmp_path) -> Path:
    """A copy of rtl/ to damage."""
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    return rtl

def test_clean_rtl_gives_tap_c_for_code_c(clean):
    assert clean == [1 << c for c in range(32)]
    assert [trim_table.selected_tap(v) for v in clean] == list(range(32))
    for c, v in enumerate(clean):
        lines = trim_table.tap_lines(v)
        assert len(lines) == 32 and sum(lines) == 1 and lines[c] == 1


def test_planted_swap_gives_the_swapped_table(tmp_path, clean):
    rtl = patched_rtl(tmp_path, SWAP)
    table = trim_table.decoder_table(rtl, run_dir=tmp_path / "run")
    assert table == [1 << _swap01(c) for c in range(32)]
    sel = [trim_table.selected_tap(v) for v in table]
    assert sel[1] == 2 and sel[2] == 1 and sel[5] == 6 and sel[6] == 5 and sel[29] == 30 and sel[30] == 29
    for c in range(32):
        if (c & 1) == ((c >> 1) & 1):           # 0, 3, 4, 7, ...: unchanged
            assert sel[c] == c
    differ = [c for c in range(32) if table[c] != clean[c]]
    assert differ == [c for c in range(32) if (c & 1) != ((c >> 1) & 1)]
    assert len(differ) == 16


# ---------------------------------------------------------------------------------------------------
# The parser refuses anything but the exact output
# ---------------------------------------------------------------------------------------------------

def _text(rows, done="DONE 32"):
    lines = [f"TAP {c} {v}" for c, v in rows]
    if done is not None:
        lines.append(done)
    return "\n".join(lines) + "\n"


GOOD_ROWS = [(c, f"{1 << c:08x}") for c in range(32)]


def test_parse_table_reads_the_good_text():
    assert trim_table.parse_table(_text(GOOD_ROWS)) == [1 << c for c in range(32)]


def _with(i, row):
    rows = list(GOOD_ROWS)
    rows[i] = row
    return rows


@pytest.mark.parametrize("text,match", [
    ("", "no DONE"),
    (_text(GOOD_ROWS).replace("TAP 7 ", "TAB 7 "), "unparsed line"),
    (_text(GOOD_ROWS).replace("TAP 7 00000080", "TAP 7 00000080 extra"), "unparsed line"),
    ("hello\n" + _text(GOOD_ROWS), "unparsed line"),
    (_text(GOOD_ROWS).replace("DONE 32", "\nDONE 32"), "unparsed line"),
    (_text(_with(7, (7, "000000x0"))), "x or z"),
    (_text(_with(7, (7, "zzzzzzzz"))), "x or z"),
    (_text(_with(7, (7, "0000080"))), "not 8 hex digits"),
    (_text(_with(7, (7, "0x000080"))), "x or z"),
    (_text(GOOD_ROWS[:7] + GOOD_ROWS[8:]), "code 7 is missing"),
    (_text(GOOD_ROWS[:8] + [GOOD_ROWS[7]] + GOOD_ROWS[8:]), "code 7 is repeated"),
    (_text(GOOD_ROWS[:31]), "printed 31 TAP lines"),
    (_text(GOOD_ROWS[:31], done="DONE 31"), "printed 31 TAP lines"),
    (_text(GOOD_ROWS, done="DONE 33"), "DONE 33"),
    (_text(GOOD_ROWS + [(32, "00000000")]), "outside 0..31"),
    (_text(GOOD_ROWS, done=None), "no DONE"),
    (_text(GOOD_ROWS) + "DONE 32\n", "after the DONE"),
    (_text(GOOD_ROWS) + "TAP 0 00000001\n", "after the DONE"),
    (_text(GOOD_ROWS[1:] + GOOD_ROWS[:1]), "code 0 is missing"),
])
def test_parse_table_refuses(text, match):
    with pytest.raises(IcarusError, match=match):
        trim_table.parse_table(text)


# ---------------------------------------------------------------------------------------------------
# Runs that cannot be made fail loudly
# ---------------------------------------------------------------------------------------------------

def test_missing_trim_source_raises(tmp_path):
    rtl = _rtl_copy(tmp_path)
    (rtl / "inscram_trim.v").unlink()
    with pytest.raises(IcarusError, match="inscram_trim.v is missing"):
        trim_table.decoder_table(rtl, run_dir=tmp_path / "run")


def test_missing_testbench_raises(tmp_path):
    rtl = _rtl_copy(tmp_path)
    (rtl / "tb" / "tb_trim.v").unlink()
    with pytest.raises(IcarusError, match="tb_trim.v is missing"):
        trim_table.decoder_table(rtl, run_dir=tmp_path / "run")


def test_garbled_trim_source_raises(tmp_path):
    rtl = _rtl_copy(tmp_path)
    p = rtl / "inscram_trim.v"
    p.write_text(p.read_text().replace("endmodule", "endmodul", 1))
    with pytest.raises(IcarusError, match="iverilog failed"):
        trim_table.decoder_table(rtl, run_dir=tmp_path / "run")


def test_register_that_never_loads_gives_x_and_raises(tmp_path):
    """A register that never takes the code holds x: the x digits reach the parser and it raises."""
    rtl = _rtl_copy(tmp_path)
    p = rtl / "inscram_trim.v"
    text = p.read_text()
    assert "code_q <= trim_code;" in text
    p.write_text(text.replace("code_q <= trim_code;", "code_q <= code_q;"))
    with pytest.raises(IcarusError, match="code 0: the tap vector xxxxxxxx has x or z"):
        trim_table.decoder_table(rtl, run_dir=tmp_path / "run")


def test_iverilog_not_on_path_raises(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(IcarusError, match="iverilog is not on PATH"):
        trim_table.decoder_table(run_dir=tmp_path / "run")


def _fake_vvp(monkeypatch, behaviour):
    real = subprocess.run

    def run(cmd, *a, **k):
        if Path(cmd[0]).name == "vvp":
            return behaviour(cmd, *a, **k)
        return real(cmd, *a, **k)
    monkeypatch.setattr(subprocess, "run", run)


def test_vvp_past_its_hang_guard_raises(tmp_path, monkeypatch):
    def hang(cmd, *a, **k):
        raise subprocess.TimeoutExpired(cmd, k.get("timeout"))
    _fake_vvp(monkeypatch, hang)
    with pytest.raises(IcarusError, match="did not finish within 7 s"):
        trim_table.decoder_table(run_dir=tmp_path / "run", timeout=7)


def test_vvp_nonzero_exit_raises(tmp_path, monkeypatch):
    def fail(cmd, *a, **k):
        return subprocess.CompletedProcess(cmd, 1, stdout="TAP 0 00000001\n", stderr="boom\n")
    _fake_vvp(monkeypatch, fail)
    with pytest.raises(IcarusError, match="vvp exited 1"):
        trim_table.decoder_table(run_dir=tmp_path / "run")


# ---------------------------------------------------------------------------------------------------
# tap_lines, selected_tap
# ---------------------------------------------------------------------------------------------------

def test_tap_lines_bit_t_is_tap_t():
    assert trim_table.tap_lines(0) == [0] * 32
    assert trim_table.tap_lines(1 << 31) == [0] * 31 + [1]
    assert trim_table.tap_lines(0b101) == [1, 0, 1] + [0] * 29


@pytest.mark.parametrize("vector", [0, 0b11, (1 << 31) | 1, 0xFFFFFFFF])
def test_selected_tap_refuses_not_one_hot(vector):
    with pytest.raises(trim_table.TrimTableError, match="not one-hot"):
        trim_table.selected_tap(vector)


@pytest.mark.parametrize("vector", [-1, 1 << 32, 1.0, "1"])
def test_vector_outside_32_bits_raises(vector):
    with pytest.raises(trim_table.TrimTableError):
        trim_table.tap_lines(vector)
    with pytest.raises(trim_table.TrimTableError):
        trim_table.selected_tap(vector)


def test_trim_table_error_is_a_value_error():
    assert issubclass(trim_table.TrimTableError, ValueError)
    assert trim_table.selected_tap(1 << 17) == 17
