"""The controller RTL: Verilator lint, and Icarus against the reference model bit for bit.

The Icarus runs: DEM off/on x ISI scrambling off/on x seeds 0xACE1, 0xFFFF, 0x0001 x five sequences of
2048 clocks (full-scale sine, ramp up and down, random codes, the 31 -> 32 step, all 64 codes), N_delay
16; the same at N_delay 1, 256 and 65536 on random codes; a trim-code sweep; the committed case in
tests/cases/rtl/. Planted faults (patches applied to a copy of rtl/): fault.encoder_frozen and
fault.trim_bits_swapped must each make the comparison fail.
"""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from inscram.cosim import build, sequences
from inscram.rtl import icarus
from inscram.rtl.probes import pack
from inscram.model import invariants
from inscram.model.dac import Dac
from conftest import patched_rtl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rtl"
CYCLES = 2048
SEEDS = (0xACE1, 0xFFFF, 0x0001)


@pytest.fixture(scope="module")
def vvp16(tmp_path_factory):
    return icarus.compile_tb(tmp_path_factory.mktemp("tb16"), 16)


# ---------------------------------------------------------------------------------------------------
# Lint
# ---------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("n_delay", [1, 16, 256, 65536])
def test_lint_clean_with_every_warning(n_delay):
    cmd = build.lint(n_delay=n_delay)
    assert "-Wall" in cmd


def test_lint_fails_on_a_warning(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    p = rtl / "inscram_trim.v"
    p.write_text(p.read_text().replace("    reg [4:0] code_q;\n", "    reg [4:0] code_q;\n    wire [3:0] spare;\n"))
    with pytest.raises(build.BuildError, match="UNUSED|UNDRIVEN"):
        build.lint(rtl)


def test_lint_fails_on_garbled_and_missing_source(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    p = rtl / "inscram_encoder.v"
    p.write_text(p.read_text().replace("endmodule", "endmodul", 1))
    with pytest.raises(build.BuildError, match="lint"):
        build.lint(rtl)
    p.unlink()
    with pytest.raises(build.BuildError, match="missing"):
        build.lint(rtl)


@pytest.mark.parametrize("n_delay", [0, 12, 131072])
def test_lint_refuses_an_n_delay_that_is_not_a_power_of_two(n_delay):
    with pytest.raises(build.BuildError, match="n_delay"):
        build.lint(n_delay=n_delay)


def test_icarus_refuses_an_n_delay_that_is_not_a_power_of_two(tmp_path):
    vvp = icarus.compile_tb(tmp_path, 12)
    ref = Dac(seed=1).run(np.zeros(4, dtype=int))
    with pytest.raises(icarus.IcarusError, match="N_DELAY 12"):
        icarus.run_tb(vvp, tmp_path, np.zeros(4, dtype=int), ref)


# ---------------------------------------------------------------------------------------------------
# Bit for bit
# ---------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("seq", list(sequences.SEQUENCES))
@pytest.mark.parametrize("seed", SEEDS, ids=[f"seed{s:04x}" for s in SEEDS])
@pytest.mark.parametrize("isi", [False, True], ids=["scr_off", "scr_on"])
@pytest.mark.parametrize("dem", [False, True], ids=["dem_off", "dem_on"])
def test_rtl_equals_model(tmp_path, vvp16, dem, isi, seed, seq):
    codes = sequences.make(seq, CYCLES)
    res = icarus.check_against_model(codes, tmp_path, dem=dem, isi_scrambling=isi, seed=seed, vvp=vvp16)
    assert res.mismatches == 0 and res.cycles == CYCLES
    # The same, read back from the RTL's own output file through the invariant functions.
    ref = Dac(dem=dem, isi_scrambling=isi, seed=seed).run(codes)
    tr = res.probe_trace(codes, ref)
    invariants.check_all(tr, ref)


@pytest.mark.parametrize("n_delay", [1, 256, 65536])
def test_rtl_equals_model_at_other_n_delay(tmp_path, n_delay):
    codes = sequences.random_codes(CYCLES, seed=n_delay)
    res = icarus.check_against_model(codes, tmp_path, dem=True, isi_scrambling=True, seed=0xFFFF,
                                     n_delay=n_delay)
    assert res.mismatches == 0


def test_trim_sweep(tmp_path, vvp16):
    """Every trim code, in order and shuffled, with the code changing every clock; taps one-hot."""
    rng = np.random.default_rng(5)
    trims = np.concatenate([np.arange(32), np.arange(31, -1, -1), rng.permutation(32), np.repeat(np.arange(32), 3)])
    codes = sequences.random_codes(len(trims), seed=9)
    res = icarus.check_against_model(codes, tmp_path, dem=True, isi_scrambling=True, seed=0xACE1, trims=trims,
                                     vvp=vvp16)
    taps = res.outputs["trim_tap"][res.reset:, 1]
    assert (taps.sum(axis=1) == 1).all()
    assert (np.argmax(taps, axis=1) == trims).all()


def test_seed_zero_runs_as_seed_one(tmp_path, vvp16):
    codes = sequences.random_codes(512, seed=3)
    res = icarus.check_against_model(codes, tmp_path, dem=True, isi_scrambling=True, seed=0, vvp=vvp16)
    one = Dac(dem=True, isi_scrambling=True, seed=1).run(codes)
    invariants.model_bits(res.probe_trace(codes, one), one)
    # and it is not the run of another seed
    two = Dac(dem=True, isi_scrambling=True, seed=2).run(codes)
    with pytest.raises(invariants.InvariantError):
        invariants.model_bits(res.probe_trace(codes, one), two)


def test_reset_state_steers_every_primary_to_node_2(tmp_path, vvp16):
    codes = sequences.random_codes(16, seed=4)
    res = icarus.check_against_model(codes, tmp_path, dem=True, isi_scrambling=True, vvp=vvp16)
    for half in (0, 1):
        on = res.outputs["online_probe"][:res.reset, half]
        assert on[:, :17].all() and not on[:, 17].any()
        assert not res.outputs["sel_probe"][:res.reset, half].any()
        assert not res.outputs["swap_probe"][:res.reset, half].any()
    assert res.outputs["ga2"][:res.reset, 0, :17].all() and res.outputs["gb2"][:res.reset, 1, :17].all()
    assert not res.outputs["ga2"][:res.reset, 1].any() and not res.outputs["gb2"][:res.reset, 0].any()


# The committed case: 64 clocks of random codes, DEM and scrambling on, seed 0xFFFF, N_delay 16, trim 16.
CASE = dict(codes=CASES / "case_ffff_stim.txt", expect=CASES / "case_ffff_expect.txt")


def _case_codes():
    rows = CASE["codes"].read_text().split("\n")
    assert rows[-1] == "" and all(len(r.split()) == 2 for r in rows[:-1])
    return np.array([int(r.split()[0], 16) for r in rows[:-1]]), np.array([int(r.split()[1], 16) for r in rows[:-1]])


def test_committed_case_is_the_models_output():
    codes, trims = _case_codes()
    ref = Dac(dem=True, isi_scrambling=True, seed=0xFFFF, n_delay=16, trim=16).run(codes)
    assert CASE["expect"].read_text() == "\n".join(icarus.expected_rows(ref, trims)) + "\n"


def test_committed_case_through_icarus(tmp_path, vvp16):
    codes, trims = _case_codes()
    res = icarus.check_against_model(codes, tmp_path, dem=True, isi_scrambling=True, seed=0xFFFF, trims=trims,
                                     vvp=vvp16)
    assert res.mismatches == 0


# ---------------------------------------------------------------------------------------------------
# Planted faults
# ---------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("dem", [False, True], ids=["dem_off", "dem_on"])
def test_fault_encoder_frozen_fails_the_comparison(tmp_path, dem):
    rtl = patched_rtl(tmp_path, CASES / "encoder_frozen.patch")
    codes = sequences.full_scale_sine(256)
    with pytest.raises(icarus.RtlMismatch, match="sel_probe|ga1|ga2"):
        icarus.check_against_model(codes, tmp_path / "run", dem=dem, isi_scrambling=True, rtl_dir=rtl)


def test_fault_trim_bits_swapped_fails_the_comparison(tmp_path):
    rtl = patched_rtl(tmp_path, CASES / "trim_bits_swapped.patch")
    trims = np.arange(64) % 32
    with pytest.raises(icarus.RtlMismatch, match="trim_tap"):
        icarus.check_against_model(sequences.ramp(64), tmp_path / "run", trims=trims, rtl_dir=rtl)


def test_trim_bits_swapped_is_invisible_at_codes_equal_in_both_bits(tmp_path):
    """The swap only shows on codes whose bits 0 and 1 differ; 0, 3, 4, 7, ... pass (so the sweep matters)."""
    rtl = patched_rtl(tmp_path, CASES / "trim_bits_swapped.patch")
    trims = np.array([t for t in range(32) if (t & 1) == ((t >> 1) & 1)])
    icarus.check_against_model(sequences.ramp(len(trims)), tmp_path / "run", trims=trims, rtl_dir=rtl)


# ---------------------------------------------------------------------------------------------------
# The harness fails loudly
# ---------------------------------------------------------------------------------------------------

GOOD = "RESULT cycles 4 mismatches 0\n"


@pytest.mark.parametrize("text,match", [
    ("", "no RESULT"),
    (GOOD + GOOD, "two RESULT"),
    ("hello\n" + GOOD, "unparsed"),
    ("FATAL no +stim\n", "stopped"),
    ("RESULT cycles 3 mismatches 0\n", "ran 3 clocks"),
    ("RESULT cycles 4 mismatches 1\n", "counted 1"),
    ("MISMATCH cycle 0 half a ga1 got 00001 want 00000\n" + GOOD, "counted 0"),
])
def test_parse_output_refuses(text, match):
    with pytest.raises(icarus.IcarusError, match=match):
        icarus.parse_output(text, 4)


def test_parse_output_reads_mismatches():
    text = "MISMATCH cycle 2 half b swp got 00001 want 00000\nRESULT cycles 4 mismatches 1\n"
    assert icarus.parse_output(text, 4) == (1, ["MISMATCH cycle 2 half b swp got 00001 want 00000"])


def test_truncated_and_garbled_output_files_fail(tmp_path, vvp16):
    codes = sequences.ramp(8)
    res = icarus.check_against_model(codes, tmp_path, vvp=vvp16)
    out = res.run_dir / "rtl_out.txt"
    lines = out.read_text().splitlines()
    out.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(icarus.IcarusError, match="no line for clock 7 half 1"):
        icarus.read_outputs(out, 8, res.reset)
    out.write_text("\n".join(lines[:3] + ["V 1 0 zz"] + lines[4:]) + "\n")
    with pytest.raises(icarus.IcarusError, match="unparsed"):
        icarus.read_outputs(out, 8, res.reset)
    out.unlink()
    with pytest.raises(icarus.IcarusError, match="no output file"):
        icarus.read_outputs(out, 8, res.reset)


def test_short_stimulus_or_missing_source_fails(tmp_path, vvp16):
    codes = sequences.ramp(8)
    ref = Dac(seed=1).run(codes)
    # a stimulus file that ends early: the testbench stops with FATAL
    real = icarus.write_stimulus
    try:
        icarus.write_stimulus = lambda path, c, t: real(path, c[:5], t[:5])
        with pytest.raises(icarus.IcarusError, match="stimulus file ends early"):
            icarus.run_tb(vvp16, tmp_path / "short", codes, ref)
    finally:
        icarus.write_stimulus = real
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "inscram_scrambler.v").unlink()
    with pytest.raises(icarus.IcarusError, match="missing"):
        icarus.compile_tb(tmp_path / "c", 16, rtl)


def test_expected_rows_pack_bit_i_as_element_i():
    tr = Dac(dem=False, seed=1).run(np.array([1, 2, 4]))
    rows = [r.split() for r in icarus.expected_rows(tr, [0, 1, 31])]
    # code 1: b0 selected -> sel_probe (field 8) = 1; code 2: b1 -> 2; code 4: u1 -> bit 2 = 4
    assert [int(r[8], 16) for r in rows] == [1, 2, 4]
    assert [int(r[22], 16) for r in rows] == [1, 2, 1 << 31]
    assert int(pack(np.eye(18, dtype=bool)[17])) == 1 << 17
