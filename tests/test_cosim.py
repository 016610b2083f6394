"""The co-simulation: the controller RTL through d_cosim (Verilator) driving the DAC's schematic top
(cells/dac/inscram_dac.spice: the reference loop and the array) in ngspice, its checks, its parsers and
its interfaces.

ngspice runs here: `make cosim`'s command (256 clocks, DEM and scrambling on, d_cosim, nominal devices),
64 clocks with DEM off through d_cosim, and the same 64 DEM-on clocks through d_cosim and through the
model's vectors (compared clock by clock). Runs on Monte Carlo dice are in test_cosim_die.py, planted
faults and the fallback path in test_cosim_faults.py.
"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from flow.parse_ngspice import NgspiceOutputError, check_cosim_log, read_eprvcd, value_at
from flow.spec import load_items, load_spec
from inscram.cosim import build, deck, harness as cosim_run, runner, sequences, vectors
from inscram.rtl.probes import trace_from_probes
from inscram.cosim.harness import (BAND_LSB, CHECKS, LSB, PERIOD, RESET, CosimResult, check, collect,
                               input_nodes, output_nodes, write_inputs)
from inscram.model.dac import Dac
from inscram.model.spectra import coherent_bin, sine_codes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench"
UNIT_A = 1.2e-6
FULL_CURRENT = 67 * UNIT_A      # b0 + b1 + 15 x 4 + aux 4 = 67 units, always flowing (to outp, outn or vdda)
# The DAC top's supply current at its trimmed code: 99.2 to 107.1 uA over fifteen corners (make fs,
# docs/refloop.md): the array's cells and bias, the string current and its copy, the op-amp.
IDD_RANGE = (99.2e-6, 107.1e-6)


# ---------------------------------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------------------------------

def test_make_cosim_256_clocks_through_d_cosim(tmp_path):
    """The command `make cosim` runs: 256 clocks, DEM and scrambling on, through d_cosim."""
    run_dir = tmp_path / "run"
    p = subprocess.run([sys.executable, "-m", "inscram.cosim", "run", "--cycles", "256", "--dem", "on",
                        "--isi", "on", "--run", str(run_dir)], cwd=ROOT, capture_output=True, text=True,
                       timeout=3600)
    assert p.returncode == 0, p.stdout + p.stderr
    out = p.stdout
    assert "path: d_cosim\n" in out and "fallback" not in out
    assert f"run folder: {run_dir.resolve()}" in out
    for name in CHECKS:
        want = "not applicable (DEM on)" if name == "dem_off_memoryless" else "pass on every clock"
        assert re.search(rf"^  {name}\s+{re.escape(want)}$", out, re.M), (name, out)
    assert out.rstrip().endswith("PASS: every check holds on every clock")
    # Read the folder again, independently of the command's own verdict.
    codes = sine_codes(256, coherent_bin(256, 0.091), -1.0)
    ref = Dac(dem=True, isi_scrambling=True, seed=0xACE1, n_delay=16).run(codes)
    res = collect(run_dir, ref, path="d_cosim")
    assert res.ok, res.checks
    assert (ref.aux_for >= 0).sum() >= 8 * 10, "fewer than ten scrambling episodes in 256 clocks"
    assert (ref.swap[1:] != ref.swap[:-1]).any()
    err = res.error_lsb
    assert np.abs(err).max() < 0.15                       # docs/cosim.md: 0.07 LSB at tt
    # The same clocks' differential current against arithmetic: Ip - In = (code - 31.5) x 2.4 uA.
    assert np.allclose(res.idiff, (codes - 31.5) * LSB, atol=0.15 * LSB, rtol=0)
    assert np.corrcoef(res.idiff, codes)[0, 1] > 0.999
    # Every unit of current flows at every instant: the DAC top's supply current does not follow the
    # code (within 1 %) and lies in the range make fs measured.
    assert np.ptp(res.idd) < 0.01 * res.idd.mean()
    assert IDD_RANGE[0] <= res.idd.mean() <= IDD_RANGE[1], res.idd.mean()
    # The power-up before clock 0 settled, and the period averages were read for every clock.
    assert res.checks["power_up"] is None and len(res.avg) == len(codes) and np.isfinite(res.avg).all()
    assert np.corrcoef(res.avg, codes)[0, 1] > 0.99


def test_dem_off_through_d_cosim_is_memoryless(tmp_path):
    codes = sequences.all_codes(64)
    res = runner.run(codes, dem=False, isi_scrambling=False, seed=0xFFFF, run_dir=tmp_path)
    assert res.path == "d_cosim" and res.ok
    assert res.checks["dem_off_memoryless"] is None
    assert np.array_equal(res.probes.unary, np.arange(15)[None, :] < (codes >> 2)[:, None])


def test_d_cosim_and_model_vectors_agree_clock_by_clock(tmp_path):
    """Two independent paths to the same cells: the RTL in d_cosim, and the model's gates in d_source."""
    codes = sequences.random_codes(64, seed=11)
    kw = dict(dem=True, isi_scrambling=True, seed=0x1D0F, n_delay=16)
    a = runner.run(codes, run_dir=tmp_path / "rtl", **kw)
    b = runner.run(codes, source="model", run_dir=tmp_path / "model", **kw)
    assert a.path == "d_cosim" and b.path == "model-vectors" and a.ok and b.ok
    for f in ("select", "swap", "online"):
        assert np.array_equal(getattr(a.probes, f), getattr(b.probes, f)), f
    assert np.abs(a.idiff - b.idiff).max() < 0.02 * LSB
    assert np.sign(a.idiff).tolist() == np.sign(b.idiff).tolist() == np.sign(codes - 31.5).tolist()


# ---------------------------------------------------------------------------------------------------
# The checks, on made-up recordings (no ngspice)
# ---------------------------------------------------------------------------------------------------

@pytest.fixture
def ref():
    return Dac(dem=True, isi_scrambling=True, seed=0xACE1).run(sequences.random_codes(40, seed=2))


def _probes(tr, **change):
    sel, swap, online = tr.select.copy(), tr.swap.copy(), tr.online.copy()
    for (field, c, e) in change.get("flip", []):
        {"select": sel, "swap": swap, "online": online}[field][c, e] ^= True
    return trace_from_probes(tr.codes, sel, swap, online, dem=tr.dem, isi_scrambling=tr.isi_scrambling,
                             seed=tr.seed, n_delay=tr.n_delay)


def test_checks_pass_on_the_model_itself(ref):
    out = check(_probes(ref), ref, ref.gates(), ref.idiff_lsb() * LSB)
    assert out == {k: None for k in CHECKS if k not in ("dem_off_memoryless", "trim_taps", "power_up")}


@pytest.mark.parametrize("delta,fails", [(BAND_LSB - 1e-6, False), (BAND_LSB + 1e-6, True),
                                         (-BAND_LSB + 1e-6, False), (-BAND_LSB - 1e-6, True)],
                         ids=["at+limit", "past+limit", "at-limit", "past-limit"])
def test_idiff_band_edges_on_one_clock(ref, delta, fails):
    idiff = ref.idiff_lsb() * LSB
    idiff[17] += delta * LSB
    msg = check(_probes(ref), ref, ref.gates(), idiff)["idiff"]
    if fails:
        assert msg is not None and msg.startswith("cycle 17:")
    else:
        assert msg is None


def test_idiff_names_the_first_failing_clock(ref):
    idiff = ref.idiff_lsb() * LSB
    idiff[30] -= 0.7 * LSB
    idiff[5] += 0.6 * LSB
    assert check(_probes(ref), ref, ref.gates(), idiff)["idiff"].startswith("cycle 5:")


def test_gate_check_names_cycle_and_half(ref):
    g = {k: v.copy() for k, v in ref.gates().items()}
    g["gb2"][12, 1, 4] ^= True
    assert check(_probes(ref), ref, g, ref.idiff_lsb() * LSB)["gates"].startswith("cycle 12, half b: gate gb2 of u3")


def test_probe_faults_reach_their_invariants(ref):
    on = np.flatnonzero(ref.online[:, 5])
    c = int(on[3])
    got = check(_probes(ref, flip=[("select", c, 0)]), ref, ref.gates(), ref.idiff_lsb() * LSB)
    assert got["weights_sum"].startswith(f"weights_sum: cycle {c}") and got["model_bits"] is not None
    got = check(_probes(ref, flip=[("swap", c, 5)]), ref, ref.gates(), ref.idiff_lsb() * LSB)
    assert got["swap_as_reference"].startswith(f"swap_as_reference: cycle {c}")


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_summary_reports_the_worst_clock_in_either_order(ref, order):
    ideal = ref.idiff_lsb() * LSB
    idiff = ideal.copy()
    a, b = (3, 20) if order == "small_first" else (20, 3)
    idiff[a] += 0.1 * LSB
    idiff[b] -= 0.3 * LSB
    res = CosimResult(path="model-vectors", run_dir=Path("."), trace=ref, probes=None, idiff=idiff, ideal=ideal,
                      idd=np.full(len(ref), FULL_CURRENT))
    assert f"worst |Ip - In - ideal| = 0.3000 LSB at clock {b} " in res.summary()


def test_result_is_not_ok_with_a_check_missing(ref):
    res = CosimResult(path="d_cosim", run_dir=Path("."), trace=ref, probes=None, idiff=np.zeros(len(ref)),
                      ideal=np.zeros(len(ref)), idd=np.zeros(len(ref)))
    res.checks = {k: None for k in CHECKS if k != "dem_off_memoryless"}
    assert res.ok
    del res.checks["idiff"]
    assert not res.ok


# The band on a die: the expected current from the die's element currents (constructed here).
DIE_CURRENTS = np.array([1.25, 2.3] + [4.9 + 0.01 * k for k in range(15)] + [4.9]) * 1e-6


def test_expected_current_sums_the_elements_with_their_signs(ref):
    want = np.array([sum((1 if ref.select[n, i] else -1) * DIE_CURRENTS[i] for i in range(18) if ref.online[n, i])
                     for n in range(len(ref))])
    got = cosim_run.expected_current(ref, DIE_CURRENTS)
    assert np.allclose(got, want, rtol=0, atol=1e-15)
    assert np.allclose(cosim_run.expected_current(ref), ref.idiff_lsb() * LSB)
    assert not np.allclose(got, ref.idiff_lsb() * LSB, atol=0.1 * LSB)
    for bad in (DIE_CURRENTS[:17], np.where(np.arange(18) == 4, 0.0, DIE_CURRENTS),
                np.where(np.arange(18) == 4, np.nan, DIE_CURRENTS)):
        with pytest.raises(cosim_run.CosimError, match="element currents"):
            cosim_run.expected_current(ref, bad)


@pytest.mark.parametrize("delta,fails", [(BAND_LSB - 1e-6, False), (BAND_LSB + 1e-6, True),
                                         (-BAND_LSB + 1e-6, False), (-BAND_LSB - 1e-6, True)],
                         ids=["at+limit", "past+limit", "at-limit", "past-limit"])
def test_idiff_band_on_a_die_is_around_its_expected_current(ref, delta, fails):
    want = cosim_run.expected_current(ref, DIE_CURRENTS)
    idiff = want.copy()
    idiff[23] += delta * LSB
    msg = check(_probes(ref), ref, ref.gates(), idiff, want)["idiff"]
    assert (msg is not None and msg.startswith("cycle 23:") and "the die's expected" in msg) if fails else msg is None
    # the same currents against the ideal fail on some clock: the band is the die's, not widened
    assert check(_probes(ref), ref, ref.gates(), want)["idiff"] is not None


PU_GOOD = {"pu_early": -75.5e-6, "pu_late": -75.5e-6, "sense_end": 0.6e-3}


@pytest.mark.parametrize("change,fails", [
    ({"pu_late": -75.5e-6 + (cosim_run.SETTLED_LSB - 1e-4) * LSB}, None),
    ({"pu_late": -75.5e-6 + (cosim_run.SETTLED_LSB + 1e-4) * LSB}, "still moved"),
    ({"pu_late": -75.5e-6 - (cosim_run.SETTLED_LSB - 1e-4) * LSB}, None),
    ({"pu_late": -75.5e-6 - (cosim_run.SETTLED_LSB + 1e-4) * LSB}, "still moved"),
    ({"sense_end": cosim_run.SENSE_TOLERANCE - 1e-5}, None),
    ({"sense_end": cosim_run.SENSE_TOLERANCE + 1e-5}, "does not regulate"),
    ({"sense_end": -cosim_run.SENSE_TOLERANCE + 1e-5}, None),
    ({"sense_end": -cosim_run.SENSE_TOLERANCE - 1e-5}, "does not regulate"),
    ({"sense_end": float("nan")}, "does not regulate"),
    ({"pu_late": float("nan")}, "still moved"),
])
def test_power_up_check_each_side_and_term(change, fails):
    msg = cosim_run.check_power_up({**PU_GOOD, **change})
    assert (msg is None) if fails is None else (msg.startswith("power_up: ") and fails in msg)


# ---------------------------------------------------------------------------------------------------
# Parsers of what ngspice writes
# ---------------------------------------------------------------------------------------------------

GOOD_VCD = CASES / "eprvcd_good.txt"
VCD_NODES = cosim_run.PROBE_NODES + cosim_run.TAP_NODES


def test_eprvcd_good_case():
    ev = read_eprvcd(GOOD_VCD, VCD_NODES)
    assert set(ev) == set(VCD_NODES)
    # online_0 (b0) is 1 from the first evaluation on; sel_0 follows code bit 0
    assert value_at(ev["online_0"], [25e-9]).tolist() == [1]


@pytest.mark.parametrize("damage,match", [
    (lambda t: "", "empty"),
    (lambda t: "\n".join(t.splitlines()[:20]) + "\n", "no \\$enddefinitions"),
    (lambda t: t[: len(t) // 6], "unrecognised header line"),
    (lambda t: t.replace("$timescale 1 fs $end", "$timescale 1 ns $end"), "timescale"),
    (lambda t: t.replace("\n1!\n", "\nx!\n", 1) if "\n1!\n" in t else t.replace("\n0!\n", "\nx!\n", 1), "value 'x'"),
    (lambda t: t + "1~\n", "unrecognised"),
    (lambda t: t + "#5\n", "time goes back"),
    (lambda t: t + "garbage line\n", "unrecognised"),
])
def test_eprvcd_refuses_damage(tmp_path, damage, match):
    p = tmp_path / "rec.vcd"
    p.write_text(damage(GOOD_VCD.read_text()))
    with pytest.raises(NgspiceOutputError, match=match):
        read_eprvcd(p, VCD_NODES)


def test_eprvcd_refuses_missing_and_extra_nodes():
    with pytest.raises(NgspiceOutputError, match="missing"):
        read_eprvcd(GOOD_VCD, VCD_NODES + ["tap_99"])
    with pytest.raises(NgspiceOutputError, match="unexpected"):
        read_eprvcd(GOOD_VCD, VCD_NODES[1:])
    with pytest.raises(NgspiceOutputError, match="missing file"):
        read_eprvcd(GOOD_VCD.with_name("nothing_here.txt"), VCD_NODES)


def test_value_at_takes_the_last_event_at_or_before():
    ev = (np.array([0.0, 1e-9, 3e-9]), np.array([0, 1, 0]))
    assert value_at(ev, [0.0, 0.5e-9, 1e-9, 2.9e-9, 3e-9, 9e-9]).tolist() == [0, 0, 1, 1, 0, 0]
    with pytest.raises(NgspiceOutputError):
        value_at((np.array([1e-9]), np.array([1])), [0.0])


GOOD_LOG = CASES / "cosim_log_good.txt"


def test_cosim_log_good_case():
    check_cosim_log(GOOD_LOG, deck.DONE)


@pytest.mark.parametrize("damage,match", [
    (lambda t: t.replace(deck.DONE, "something else"), "unparsed"),
    (lambda t: t.replace(deck.DONE + "\n", ""), "did not run to its end"),
    (lambda t: t + "Error: measure  id_0_3  when(WHEN) : out of interval\n", "unparsed"),
    (lambda t: "Instance: actrl   Message: d_cosim failed to load simulation binary x.so.\n" + t, "unparsed"),
    (lambda t: t + "Warning: mismatched XSPICE/co-simulator input counts: 30/56.\n", "unparsed"),
    (lambda t: t + "D_SOURCE: source.in file was not read successfully\n", "unparsed"),
    (lambda t: "", "did not run to its end"),
    (lambda t: t + "error 3\n", "unparsed"),
    (lambda t: t.replace("No. of Data Rows", "\nfailure 1\nNo. of Data Rows", 1), "unparsed"),
])
def test_cosim_log_refuses(tmp_path, damage, match):
    p = tmp_path / "ngspice.log"
    p.write_text(damage(GOOD_LOG.read_text()))
    with pytest.raises(NgspiceOutputError, match=match):
        check_cosim_log(p, deck.DONE)


def test_cosim_log_missing():
    with pytest.raises(NgspiceOutputError, match="missing file"):
        check_cosim_log(CASES / "no_such_log.txt", deck.DONE)


# ---------------------------------------------------------------------------------------------------
# Interfaces
# ---------------------------------------------------------------------------------------------------

def _rtl_ports():
    text = (ROOT / "rtl" / "inscram_ctrl.v").read_text()
    head = text[text.index("module inscram_ctrl"):text.index(");")]
    ports = []
    for m in re.finditer(r"(input|output)\s+wire\s+(?:\[(\d+):0\]\s+)?(\w+)", head):
        ports.append((m.group(1), m.group(3), int(m.group(2)) + 1 if m.group(2) else 1))
    return ports


def test_rtl_declares_ports_narrow_first_in_the_d_cosim_order():
    ports = _rtl_ports()
    ins = tuple((n, w) for d, n, w in ports if d == "input")
    outs = tuple((n, w) for d, n, w in ports if d == "output")
    assert ins == build.INPUTS and outs == build.OUTPUTS
    widths = [w for _, w in ins]
    groups = [0 if w <= 8 else 1 if w <= 16 else 2 for w in widths]
    assert groups == sorted(groups)


def test_node_names_are_msb_first_and_unique():
    ins, outs = input_nodes(), output_nodes()
    assert ins[:4] == ["clk", "rst", "dem_en", "isi_en"] and ins[4] == "trim_code4" and ins[-1] == "seed0"
    assert outs[0] == "ga1_17" and outs[17] == "ga1_0" and outs[-1] == "tap_0"
    assert len(ins) == 31 and len(outs) == 11 * 18 + 32
    assert len(set(ins + outs)) == len(ins) + len(outs)
    assert set(vectors.node_names()) <= set(outs)


def test_the_built_so_has_the_ports_the_instance_line_names():
    lib = build.build_so(16)
    assert lib.inputs == build.INPUTS and lib.outputs == build.OUTPUTS and lib.so.is_file()


def test_input_vectors_reset_edges_and_code_timing(tmp_path):
    codes = np.array([5, 63, 0, 42])
    trims = np.array([3, 3, 9, 9])
    p = tmp_path / "inputs.vec"
    write_inputs(p, codes, trims, seed=0xBEEF, dem=True, isi=False)
    times, lv = vectors.read_vectors(p, width=31)
    nodes = input_nodes()
    col = {n: i for i, n in enumerate(nodes)}

    def at(t):
        return lv[np.searchsorted(times, t + 1e-15, side="right") - 1]

    for m in range(RESET + len(codes)):
        edge = m * PERIOD
        row = at(edge)
        assert row[col["clk"]] and not at(edge + PERIOD / 2)[col["clk"]]
        assert bool(row[col["rst"]]) == (m < RESET)
        if m >= RESET:
            k = m - RESET
            code = sum(int(row[col[f"code{b}"]]) << b for b in range(6))
            trim = sum(int(row[col[f"trim_code{b}"]]) << b for b in range(5))
            assert (code, trim) == (codes[k], trims[k])
            before = at(edge - PERIOD / 2 - 1e-12)          # half a clock earlier, before the falling edge
            if k > 0 and codes[k] != codes[k - 1]:
                assert sum(int(before[col[f"code{b}"]]) << b for b in range(6)) == codes[k - 1]
        seed = sum(int(row[col[f"seed{b}"]]) << b for b in range(16))
        assert seed == 0xBEEF and row[col["dem_en"]] and not row[col["isi_en"]]


def test_bench_values_are_the_specifications():
    items = load_items()
    spec = load_spec()
    assert PERIOD == pytest.approx(items["timing"]["clock_period_ns"] * 1e-9)
    assert PERIOD == pytest.approx(spec["timing"]["clock_period_ns"] * 1e-9)
    assert LSB == pytest.approx(items["lsb_ua"] * 1e-6)
    assert deck.VREF == items["supplies"]["vref_v"] and deck.VDDD == items["supplies"]["vddd_v"]
    assert deck.VDDA == items["supplies"]["vdda_v"] and deck.VSWAP_HIGH == items["supplies"]["vddd_v"]
    assert deck.VSW_HIGH == items["supplies"]["vdda_v"]
    assert 63 * LSB == pytest.approx(items["full_scale_ua"] * 1e-6)


def test_build_refuses_garbled_headers_and_missing_sources(tmp_path):
    h = tmp_path / "inputs.h"
    h.write_text("/* Generated code: do not edit. */\nVL_DATA(8,clk,0,0)\nsomething else\n")
    with pytest.raises(build.BuildError, match="unparsed"):
        build.read_ports(h)
    with pytest.raises(build.BuildError, match="no inputs.h"):
        build.read_ports(tmp_path / "nothing" / "inputs.h")
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    with pytest.raises(build.BuildError, match="missing"):
        build.build_so(16, rtl, out_dir=tmp_path / "b")
    with pytest.raises(build.BuildError, match="power of two"):
        build.build_so(12)
