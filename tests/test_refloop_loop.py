"""The reference loop's stability benches (cells/refloop/bench.py) in the closed loop of the DAC top.

What runs:
- `with_probe` / `with_lc_break` on constructed netlist text (the subckt or the op-amp instance missing or
  found twice, the instance's vinp not the sense line, the break node already present: each raises) and on
  a copy of the DAC view (one line changed, two added, all inside inscram_refloop); `with_wire` (the LC
  break's power-up copy: vinp joined to the sense line by a 0 V source, node senseamp kept);
- the power-up's node set: parse_ic / nodeset_lines on constructed wrnodev text (good text read; a garbled
  line, an .ic line of another shape, a blank line, a node written twice, a value that is not a finite
  number, an empty file and a file of comments alone each raise); wrnodev on a small deck in ngspice (one
  .ic line a node, a subckt's internal node too, none for a branch, at the transient's last point); a
  node set on a node the circuit lacks, which ngspice ignores with a warning that check_log fails; the
  decks' lines (the power-up's ramps, reltol, `tran ... uic` and wrnodev; the AC decks' node-set include
  and no solver option; the same DUT sources in both);
- Middlebrook's formula on paper: T = A Zin/(Zin + Zo) from Tv = A + Zo/Zin and Ti = (1 + A) Zin/Zo;
- the deck's injection and figure lines (gft_control, loop_figures_control) on two toy loops in ngspice
  (controlled sources, one or two poles besides the forward side's RC loading), held to the loop gain
  computed here in numpy: T0, the unity-gain frequency, the phase margin, the gain margin where the phase
  reaches -180 deg, and the unloaded tu;
- loop_gain at the block's five corners (blocks.refloop.corners in spec/inscram.yaml: tt, ss, ff, sf,
  fs), nominal resistors, trim code 16, data code 63, three runs at a time, once for the session
  (conftest.shared_run, name refloop_loop5): judge_loop passes on it against the spec's floor
  (blocks.refloop.figures.loop.phase_margin) and prints its lines; the same run fails against a copy of
  the spec with the min raised 1 deg above its worst;
- judge_loop on constructed figures, with the floor and the corners read from the spec: each corner in
  turn 0.01 deg below the min (the others above) fails naming that corner; 0.01 deg above, and at the min
  itself, passes; the least phase margin of two unequal corners (every ordered pair) is the worst in
  both dict orders, and of two equal ones the first in the block's order; a missing corner, an extra
  corner, a phase margin that is NaN, None, infinite or not a number, no unity-gain crossing, and an
  entry that is not figures each fail; a spec without the figure, a finite min, the unit deg or usable
  corners raises SpecError; the command line on constructed runs (ngspice not run) exits 0 when all pass,
  1 when one corner is 0.01 deg below the min or a corner is left out;
- one Middlebrook run (loop_gain: the tt run of the shared five) and one LC-break run (open_loop) at tt,
  nominal resistors, trim code 16, data code 63: the sense line at Vref, T0 against |T_LC| at 10 Hz (1 dB), A0 + beta0 against T0
  (1 dB), the unity-gain frequency of the probe's unloaded tu against T_LC's (15 %), the loaded T's
  unity-gain frequency below T_LC's (the op-amp's input loading the sense line, which the LC break does
  not see), and compare() empty on the two; each run's operating point at its power-up's last point
  (10 uV), no stepping or singular matrix in its log, its node-set file one line a node of the power-up,
  and the LC break's power-up on the wire copy at the probe's DC state;
- compare() on constructed figures: T doubled (6 dB) and the break's direction swapped (T read as 1/T)
  must be flagged;
- a damaged run: a truncated measurement file, the sense line off Vref, the operating point 2 mV from the
  power-up's on pg, a gmin-stepping note or an error line in the log, T not positive at DC, and the hang
  guard expiring each raise; a damaged power-up folder (the sense line missing from nodes.txt, nodes.txt
  empty or missing, a node's value not the last point's, the transient short of its end, the sense line
  off Vref) makes check_powerup raise;
- a power-up that does not regulate: open_loop with the LC break itself in its power-up copy (1 F from
  `uic` at 0 V holds vinp low) raises on the sense line after the power-up, before any node-set file, AC
  deck or op.txt is written.
"""
import concurrent.futures
import copy
import itertools
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cells.array.bench import CONTROL_HEAD
from cells.refloop import bench
from conftest import shared_run
from flow.ngspice_run import BenchError, logical_lines, run_ngspice, spice_number
from flow.parse_ngspice import NgspiceOutputError, check_log, parse_measurements
from flow.spec import SpecError, load_spec
from inscram.rtl.trim_table import decoder_table

TIMEOUT = 600
SPEC = load_spec()
LIMIT, CORNERS = bench.loop_limit(SPEC)
FIG = SPEC["blocks"][bench.SPEC_BLOCK]["figures"][bench.PM_FIGURE]

# ------------------------------------------------------------------------------ constructed netlists
OPAMP = """.SUBCKT inscram_opamp
+ vdda vss vinn vinp out
m1 out vinp vss vss nfet w=1 l=1
.ENDS
"""
LOOP = """.SUBCKT inscram_refloop
+ vdda vss vref iref t0 t1
xamp
+ vdda vss vref sense pg
+ inscram_opamp
xmpf force pg vdda vdda pfet w=1 l=1
xstring force sense vss t0 t1 inscram_trim_string
.ENDS
"""


def _loop_lines(text: str) -> list[str]:
    lines = logical_lines(text)
    start = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt inscram_refloop"))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start:end + 1]



def _append_log(run, text: str) -> None:
    """Damage a copied run: lines appended to its ngspice log."""
    with open(run / "ngspice.log", "a") as fh:
        fh.write(text)

def test_with_probe_breaks_the_sense_line_at_the_opamp():
    out = bench.with_probe(OPAMP + LOOP)
    body = _loop_lines(out)
    assert "xamp vdda vss vref senseamp pg inscram_opamp" in body
    assert "vinj senseamp sense dc 0 ac 0" in body and "iinj 0 sense dc 0 ac 0" in body
    assert body[-1].lower() == ".ends"
    # the string still drives the sense line; the op-amp's own subckt is untouched
    assert "xstring force sense vss t0 t1 inscram_trim_string" in body
    assert logical_lines(out)[:3] == logical_lines(OPAMP)[:3]


def test_with_lc_break_values():
    body = _loop_lines(bench.with_lc_break(OPAMP + LOOP))
    assert "xamp vdda vss vref senseamp pg inscram_opamp" in body
    lb = next(ln.split() for ln in body if ln.startswith("lbrk"))
    cb = next(ln.split() for ln in body if ln.startswith("cbrk"))
    assert lb[1:3] == ["sense", "senseamp"] and spice_number(lb[3]) == pytest.approx(1e9)
    assert cb[1:3] == ["senseamp", "vss"] and spice_number(cb[3]) == pytest.approx(1.0)


@pytest.mark.parametrize("text, what", [
    (OPAMP, "subckt inscram_refloop found 0 times"),
    (OPAMP + LOOP + LOOP, "subckt inscram_refloop found 2 times"),
    (OPAMP + LOOP.replace("xamp\n", "xother\n"), "instance xamp found 0 times"),
    (OPAMP + LOOP.replace("xmpf force", "xamp force"), "instance xamp found 2 times"),
    (OPAMP + LOOP.replace("vdda vss vref sense pg", "vdda vss sense vref pg"), "is not sense"),
    (OPAMP + LOOP.replace("xmpf force pg", "xmpf senseamp pg"), "senseamp already exists"),
    (OPAMP + LOOP.replace(".ENDS", "vinj a b 0\n.ENDS"), "vinj already exists"),
    (OPAMP + LOOP.replace(".ENDS\n", ""), "no .ends"),
])
def test_with_probe_raises_on_a_netlist_it_cannot_break(text, what):
    with pytest.raises(BenchError, match=what):
        bench.with_probe(text)
    if "vinj" not in what:                   # the LC break adds lbrk and cbrk, not vinj
        with pytest.raises(BenchError):
            bench.with_lc_break(text)


def test_with_wire_joins_vinp_to_the_sense_line():
    body = _loop_lines(bench.with_wire(OPAMP + LOOP))
    assert "xamp vdda vss vref senseamp pg inscram_opamp" in body
    assert body[-2:] == ["vbrk senseamp sense dc 0", ".ENDS"]
    with pytest.raises(BenchError, match="vbrk already exists"):
        bench.with_wire(OPAMP + LOOP.replace(".ENDS", "vbrk a b 0\n.ENDS"))


def test_with_probe_on_the_dac_view():
    text = bench.DAC_VIEW.read_text()
    before, after = logical_lines(text), logical_lines(bench.with_probe(text))
    assert len(after) == len(before) + 2
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert changed[0] == ("xamp vdda vss vref sense pg inscram_opamp",
                          "xamp vdda vss vref senseamp pg inscram_opamp")
    body = _loop_lines(bench.with_probe(text))
    assert body[-3:] == ["vinj senseamp sense dc 0 ac 0", "iinj 0 sense dc 0 ac 0", ".ENDS"]


# ------------------------------------------------------------------------------ the power-up's node set
WRNODEV_TEXT = """* Intermediate Transient Solution
* Circuit: * toy
* Recorded at simulation time: 2.2e-05
.ic v(vdda) = 1.2
.ic v(xdut.xloop.sense) = 0.600614
.ic v(xdut.xloop.xamp.xrbias.x0.t2) = 0.000219776
.ic v(xdut.neg) = -1.5e-13
"""


def test_nodeset_lines_from_wrnodev_text():
    assert bench.nodeset_lines(WRNODEV_TEXT) == [
        ".nodeset v(vdda)=1.2", ".nodeset v(xdut.xloop.sense)=0.600614",
        ".nodeset v(xdut.xloop.xamp.xrbias.x0.t2)=0.000219776", ".nodeset v(xdut.neg)=-1.5e-13"]
    assert bench.parse_ic(WRNODEV_TEXT)["xdut.xloop.sense"] == 0.600614


@pytest.mark.parametrize("text, what", [
    (WRNODEV_TEXT + ".ic v(xdut.x) = 0.5 junk\n", "not a comment or an .ic line"),
    (WRNODEV_TEXT + ".ic v(xdut.x)=0.5\n", "not a comment or an .ic line"),
    (WRNODEV_TEXT + ".nodeset v(xdut.x) = 0.5\n", "not a comment or an .ic line"),
    (WRNODEV_TEXT + ".ic i(vdda) = 0.5\n", "not a comment or an .ic line"),
    (WRNODEV_TEXT.replace("0.600614", "0.60O614"), "not a number"),
    (WRNODEV_TEXT + ".ic v(xdut.x) = nan\n", "not a finite number"),
    (WRNODEV_TEXT + "\n.ic v(xdut.x) = 0.5\n", "not a comment or an .ic line"),
    (WRNODEV_TEXT + ".ic v(VDDA) = 1.2\n", "vdda written twice"),
    ("", "no node voltages"),
    ("* Intermediate Transient Solution\n* Circuit: * toy\n", "no node voltages"),
])
def test_nodeset_lines_raise_on_other_text(text, what):
    with pytest.raises(NgspiceOutputError, match=what):
        bench.nodeset_lines(text)


def test_wrnodev_writes_the_last_transient_point(tmp_path):
    """wrnodev on a small deck: comments and one .ic line a node (a subckt's internal node too, none for a
    branch), at the transient's last point."""
    deck = "\n".join(["* wrnodev", ".subckt half a b", "r1 a mid 1k", "r2 mid b 1k", "c1 mid 0 1p", ".ends",
                      "v1 in 0 PWL(0 0 1u 1.2)", "x1 in out half", "r3 out 0 2k", "l1 out o2 1u", "r4 o2 0 1meg",
                      ".control", *CONTROL_HEAD, "tran 10n 3u 0 50n uic", "wrnodev nodes.txt", "quit", ".endc",
                      ".end"]) + "\n"
    check_log(run_ngspice(deck, tmp_path, timeout=60, deck_name="wrnodev.cir"))
    nodes = bench.parse_ic((tmp_path / "nodes.txt").read_text())
    assert set(nodes) == {"in", "x1.mid", "out", "o2"}
    # r3 || (l1 + r4) against 2k: out = 1.2 * (2k || 1meg) / (2k + 2k || 1meg)
    par = 1 / (1 / 2e3 + 1 / 1e6)
    assert nodes["out"] == pytest.approx(1.2 * par / (2e3 + par), abs=1e-5)
    assert nodes["x1.mid"] == pytest.approx((1.2 + nodes["out"]) / 2, abs=1e-5)


def test_a_nodeset_on_a_missing_node_fails_the_log(tmp_path):
    """ngspice ignores a node set on a node the circuit lacks with a warning: check_log makes it a failure."""
    deck = "* nodeset\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.nodeset v(b)=0.5 v(nosuch)=0.3\n.op\n.end\n"
    log = run_ngspice(deck, tmp_path, timeout=60, deck_name="nodeset.cir")
    with pytest.raises(NgspiceOutputError, match="non-existent node"):
        check_log(log)


def test_the_decks_start_from_the_power_up():
    table = list(range(32))
    pu = bench.powerup_deck(".lib x tt", table, 16).splitlines()
    ramp = f"{bench.RAMP_US * 1e-6:.6e}"
    assert f"Vdda vdda 0 PWL(0 0 {ramp} {bench.VDDA:g})" in pu
    assert f"Vref vref 0 PWL(0 0 {ramp} {bench.VREF:g})" in pu
    assert f".option reltol={bench.RELTOL:g}" in pu
    tran = next(ln for ln in pu if ln.startswith("tran "))
    assert tran.split()[-1] == "uic" and float(tran.split()[2]) == pytest.approx((bench.RAMP_US + 20) * 1e-6)
    assert pu.index(tran) + 1 == pu.index("wrnodev nodes.txt")
    assert not any(ln.startswith((".nodeset", ".include nodeset")) for ln in pu)
    for deck in (bench.loop_deck(".lib x tt", table), bench.open_loop_deck(".lib x tt", table)):
        lines = deck.splitlines()
        assert ".include nodeset.spice" in lines
        assert not any(ln.startswith(".option") or ln.startswith(".nodeset") for ln in lines)
        # the same circuit: the lines of the DUT's sources as in the power-up
        assert [ln for ln in lines if ln.startswith(("Xdut", "Vt", "Vg", "Vs", "Vn"))] == \
               [ln for ln in pu if ln.startswith(("Xdut", "Vt", "Vg", "Vs", "Vn"))]


# ------------------------------------------------------------------------------------- the formula
def test_gft_on_paper():
    f = np.logspace(0, 9, 50)
    s = 2j * np.pi * f
    a = 1e4 / (1 + s / (2 * np.pi * 100)) / (1 + s / (2 * np.pi * 1e7))
    zin = 1 / (1 / 1e6 + s * 50e-15)
    zo = 1e5 / (1 + s * 1e5 * 20e-15)
    tv, ti = a + zo / zin, (1 + a) * zin / zo
    assert np.allclose(bench.gft(tv, ti), a * zin / (zin + zo), rtol=1e-9)
    assert np.allclose((tv * ti - 1) / (ti + 1), a, rtol=1e-9)       # the deck's tu
    # read the wrong way round (Tv and Ti inverted), the formula gives nothing like T
    assert not np.allclose(bench.gft(1 / tv, 1 / ti), a * zin / (zin + zo), rtol=0.5)


# ------------------------------------------------------------------------------ toy loops in ngspice
A0, F1, F3 = 1000.0, 1e3, 2e6        # forward gain, its pole, the optional third pole (Hz)
RIN, CIN, RO = 1e6, 1e-12, 1e5       # forward side's input (to ground) and the return side's resistance


def _toy_deck(third_pole: bool) -> str:
    c1 = 1 / (2 * math.pi * F1 * 1e3)
    last = "n2"
    stages = [f"e1 n1 0 y 0 {-A0:g}", "r1 n1 n2 1e3", f"c1 n2 0 {c1:.9e}"]
    if third_pole:
        stages += ["e3 n3 0 n2 0 1", "r3 n3 n4 1e3", f"c3 n4 0 {1 / (2 * math.pi * F3 * 1e3):.9e}"]
        last = "n4"
    sub = [".subckt toy vss", "vinj y x dc 0 ac 0", "iinj 0 x dc 0 ac 0", f"rin y 0 {RIN:g}",
           f"cin y 0 {CIN:g}", *stages, f"eo e 0 {last} 0 1", f"ro e x {RO:g}", ".ends"]
    ctrl = [*CONTROL_HEAD, *bench.gft_control("v.xtoy.vinj", "i.xtoy.iinj", "xtoy.y", "xtoy.x"),
            *bench.loop_figures_control(), *bench._write(bench.LOOP, bench.LOOP_NAMES), "quit"]
    return "\n".join(["* toy loop", *sub, "xtoy 0 toy", ".control", *ctrl, ".endc", ".end"]) + "\n"


def _toy_expected(third_pole: bool) -> dict:
    f = np.logspace(0, 9, 900001)
    s = 2j * np.pi * f
    a = A0 / (1 + s / (2 * np.pi * F1))
    if third_pole:
        a = a / (1 + s / (2 * np.pi * F3))
    zin = 1 / (1 / RIN + s * CIN)
    t = a * zin / (zin + RO)
    db, ph = 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t)))
    k = np.argmax(db < 0)
    out = {"t0db": 20 * np.log10(abs(t[np.searchsorted(f, 10.0)])), "ugf": f[k], "pm": 180 + ph[k],
           "gmfound": float(ph.min() < -180)}
    if ph.min() < -180:
        j = np.argmax(ph < -180)
        out.update(f180=f[j], gmdb=-db[j])
    ku = np.argmax(20 * np.log10(np.abs(a)) < 0)
    out.update(ugfu=f[ku], pmu=180 + np.degrees(np.unwrap(np.angle(a)))[ku])
    return out


@pytest.mark.parametrize("third_pole", [False, True])
def test_toy_loop_figures(tmp_path, third_pole):
    log = run_ngspice(_toy_deck(third_pole), tmp_path, timeout=60, deck_name="toy.cir")
    check_log(log)
    got = parse_measurements(tmp_path / "meas.txt", bench.LOOP, bench.LOOP_NAMES)
    want = _toy_expected(third_pole)
    assert got["t0db"] == pytest.approx(want["t0db"], abs=0.01)
    assert got["t1db"] == pytest.approx(20 * math.log10(A0 * RIN / (RIN + RO)), abs=0.01)
    assert abs(got["tph1"]) < 1.0
    assert got["ugf"] == pytest.approx(want["ugf"], rel=0.01)
    assert got["pm"] == pytest.approx(want["pm"], abs=0.5)
    assert got["ugfu"] == pytest.approx(want["ugfu"], rel=0.01)
    assert got["pmu"] == pytest.approx(want["pmu"], abs=0.5)
    assert got["gmfound"] == want["gmfound"]
    if third_pole:
        assert got["f180"] == pytest.approx(want["f180"], rel=0.01)
        assert got["gmdb"] == pytest.approx(want["gmdb"], abs=0.1)
    else:
        assert got["f180"] == 0 and got["gmdb"] == 0


# ------------------------------------------------------------------------------- the DAC top at tt
@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return decoder_table(run_dir=tmp_path_factory.mktemp("loop_trim_table"))


def _run_corners(folder: Path) -> dict:
    """loop_gain at each of the block's corners (nominal resistors, trim code 16), bench.MAX_PARALLEL runs
    at a time, each in folder/loop_<corner>; {corner: figures}. A failed run raises (after all finished)."""
    table = decoder_table(run_dir=folder / "trim_table")
    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.MAX_PARALLEL) as pool:
        jobs = {c: pool.submit(bench.loop_gain, bench.DAC_VIEW, c, "nominal", 16, run_dir=folder / f"loop_{c}",
                               timeout=TIMEOUT, table=table) for c in CORNERS}
        errors = {c: f.exception() for c, f in jobs.items() if f.exception() is not None}
    if errors:
        raise RuntimeError(f"loop_gain failed at {sorted(errors)}: {errors}")
    return {c: f.result() for c, f in jobs.items()}


@pytest.fixture(scope="module")
def loop_five(tmp_path_factory):
    """The five corners' loop gain, run once for the session (conftest.shared_run, name refloop_loop5)."""
    return shared_run(tmp_path_factory, "refloop_loop5", _run_corners)


@pytest.fixture(scope="module")
def loop_tt(loop_five):
    folder, figs = loop_five
    return folder / "loop_tt", figs["tt"]


@pytest.fixture(scope="module")
def lc_tt(tmp_path_factory, table):
    run_dir = tmp_path_factory.mktemp("lc_tt") / "run"
    return run_dir, bench.open_loop(bench.DAC_VIEW, run_dir, TIMEOUT, "tt", table=table)


def test_the_runs_regulate_and_t_is_positive_at_dc(loop_tt, lc_tt):
    for _, figs in (loop_tt, lc_tt):
        assert abs(figs["sense_err_v"]) <= bench.SENSE_TOLERANCE
        assert figs["mos"] == "tt" and figs["trim_code"] == 16
    figs = loop_tt[1]
    assert abs(figs["phase1_deg"]) < 90
    assert figs["t0_db"] > 20 and figs["ugf_hz"] > 0
    assert figs["pm_deg"] == pytest.approx(180 + figs["phase_ugf_deg"])


def test_the_operating_points_start_from_the_power_up(loop_tt, lc_tt):
    for run, figs in (loop_tt, lc_tt):
        pu, nodes = bench.check_powerup(run / bench.POWERUP_DIR)
        # the AC deck's op is the power-up's last point, reached by plain Newton from its node set
        assert figs["sense_err_v"] == pytest.approx(pu["serr"], abs=1e-5)
        assert figs["vpg_v"] == pytest.approx(pu["vpg"], abs=1e-5)
        log = (run / "ngspice.log").read_text()
        assert "stepping" not in log.lower() and "singular" not in log.lower()
        nodeset = (run / bench.NODESET_FILE).read_text().splitlines()
        assert len(nodeset) == len(nodes) + 1 and nodeset[0].startswith("*")
        assert f".nodeset v({bench.NODE['sense']})={nodes[bench.NODE['sense']]:.9g}" in nodeset
    # the LC break's power-up runs with a wire in its place: the same DC state as the probe's
    pu_lc = (lc_tt[0] / bench.POWERUP_DIR / "dut.spice").read_text()
    assert "vbrk senseamp sense dc 0" in pu_lc and "lbrk" not in pu_lc
    assert "lbrk sense senseamp" in (lc_tt[0] / "dut.spice").read_text()
    assert lc_tt[1]["vpg_v"] == pytest.approx(loop_tt[1]["vpg_v"], abs=1e-5)


def test_t0_against_the_lc_break(loop_tt, lc_tt):
    assert loop_tt[1]["t0_db"] == pytest.approx(lc_tt[1]["tlc0_db"], abs=bench.T0_TOL_DB)


def test_a0_plus_beta0_against_t0(loop_tt, lc_tt):
    lc = lc_tt[1]
    assert lc["a0_db"] + lc["beta0_db"] == pytest.approx(loop_tt[1]["t0_db"], abs=bench.T0_TOL_DB)


def test_unity_gain_against_the_lc_break(loop_tt, lc_tt):
    loop, lc = loop_tt[1], lc_tt[1]
    # tu (the forward side's loading left out) is what the LC break reads
    assert loop["ugf_unloaded_hz"] == pytest.approx(lc["ugf_lc_hz"], rel=bench.UGF_TOL)
    # the op-amp's input loads the sense line in the closed loop: T crosses unity lower than T_LC
    assert loop["ugf_hz"] < lc["ugf_lc_hz"]
    assert loop["ugf_hz"] < loop["ugf_unloaded_hz"]
    assert bench.compare(loop, lc) == []


def test_compare_catches_a_factor_of_two_and_a_swapped_break(loop_tt, lc_tt):
    loop, lc = loop_tt[1], lc_tt[1]
    doubled = dict(loop, t0_db=loop["t0_db"] + 20 * math.log10(2), ugf_unloaded_hz=2 * loop["ugf_unloaded_hz"])
    bad = bench.compare(doubled, lc)
    assert any(m.startswith("T0 ") for m in bad) and any(m.startswith("A0 + beta0") for m in bad)
    assert any(m.startswith("unity-gain") for m in bad)
    only_gain = dict(loop, t0_db=loop["t0_db"] + 6.02)
    assert len(bench.compare(only_gain, lc)) == 2
    swapped = dict(loop, t0_db=-loop["t0_db"])          # |1/T| in dB; 1/T crosses unity where T does
    bad = bench.compare(swapped, lc)
    assert any(m.startswith("T0 ") for m in bad) and any(m.startswith("A0 + beta0") for m in bad)


# ---------------------------------------------------------------------------------------- damage
def _copy_run(src: Path, dst: Path) -> Path:
    dst.mkdir()
    for name in ("op.txt", "meas.txt", "ngspice.log"):
        shutil.copy(src / name, dst / name)
    shutil.copytree(src / bench.POWERUP_DIR, dst / bench.POWERUP_DIR)
    return dst


def test_the_copied_run_reads_as_the_run(loop_tt, tmp_path):
    run = _copy_run(loop_tt[0], tmp_path / "copy")
    figs = bench.collect_loop(run)
    assert figs["pm_deg"] == loop_tt[1]["pm_deg"]


def test_truncated_measurement_file_raises(loop_tt, tmp_path):
    run = _copy_run(loop_tt[0], tmp_path / "copy")
    lines = (run / "meas.txt").read_text().splitlines()
    (run / "meas.txt").write_text("\n".join(lines[:5]) + "\n")
    with pytest.raises(NgspiceOutputError, match="no END marker"):
        bench.collect_loop(run)
    (run / "meas.txt").write_text("\n".join(lines[:5] + lines[-1:]) + "\n")
    with pytest.raises(NgspiceOutputError, match="missing measurements"):
        bench.collect_loop(run)


def test_truncated_lc_measurement_file_raises(lc_tt, tmp_path):
    run = _copy_run(lc_tt[0], tmp_path / "copy")
    lines = (run / "meas.txt").read_text().splitlines()
    (run / "meas.txt").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(NgspiceOutputError):
        bench.collect_open_loop(run)


def test_sense_line_off_vref_raises(loop_tt, tmp_path):
    run = _copy_run(loop_tt[0], tmp_path / "copy")
    op = (run / "op.txt").read_text().splitlines()
    op[1] = "serr = -6.000000000000e-01"
    (run / "op.txt").write_text("\n".join(op) + "\n")
    with pytest.raises(NgspiceOutputError, match="off Vref"):
        bench.collect_loop(run)


def _set(path: Path, name: str, value: float) -> None:
    """Measurement `name` in file `path` set to `value` (the line must be there)."""
    lines = path.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith(f"{name} = "))
    lines[k] = f"{name} = {value:.12e}"
    path.write_text("\n".join(lines) + "\n")


def test_op_away_from_the_power_up_raises(loop_tt, tmp_path):
    run = _copy_run(loop_tt[0], tmp_path / "copy")
    pu = run / bench.POWERUP_DIR / "powerup.txt"
    _set(pu, "vpg", loop_tt[1]["vpg_v"] + 2e-3)
    with pytest.raises(NgspiceOutputError, match="left the node set"):
        bench.collect_loop(run)


def test_stepping_in_the_log_raises(loop_tt, tmp_path):
    run = _copy_run(loop_tt[0], tmp_path / "copy")
    _append_log(run, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(NgspiceOutputError, match="needed stepping"):
        bench.collect_loop(run)


@pytest.mark.parametrize("damage, what", [
    (lambda d: (d / "nodes.txt").write_text("\n".join(
        ln for ln in (d / "nodes.txt").read_text().splitlines() if "(xdut.xloop.sense)" not in ln) + "\n"),
     "missing"),
    (lambda d: (d / "nodes.txt").write_text(""), "no node voltages"),
    (lambda d: (d / "nodes.txt").unlink(), "missing file"),
    (lambda d: (d / "nodes.txt").write_text((d / "nodes.txt").read_text().replace(
        ".ic v(xdut.xloop.pg) = ", ".ic v(xdut.xloop.pg) = 1")), "not the last point"),
    (lambda d: _set(d / "powerup.txt", "tend", 12e-6), "ended at"),
    (lambda d: _set(d / "powerup.txt", "serr", 0.28), "after the power-up the sense line"),
])
def test_a_damaged_power_up_raises(loop_tt, tmp_path, damage, what):
    run = _copy_run(loop_tt[0], tmp_path / "copy")
    pu = run / bench.POWERUP_DIR
    bench.check_powerup(pu)
    damage(pu)
    with pytest.raises(NgspiceOutputError, match=what):
        bench.check_powerup(pu)


def test_a_power_up_that_does_not_regulate_stops_before_the_ac_run(table, tmp_path, monkeypatch):
    """The LC break itself in the power-up (1 F from uic at 0 V holds vinp near 0 V for the whole
    transient): the sense line ends far off Vref, and open_loop raises before its AC deck is written."""
    monkeypatch.setattr(bench, "with_wire", bench.with_lc_break)
    run = tmp_path / "run"
    with pytest.raises(NgspiceOutputError, match="after the power-up the sense line is"):
        bench.open_loop(bench.DAC_VIEW, run, TIMEOUT, "tt", table=table)
    assert (run / bench.POWERUP_DIR / "powerup.txt").is_file()
    assert not (run / bench.NODESET_FILE).exists()
    assert not (run / "open_loop.cir").exists() and not (run / "op.txt").exists()


def test_error_in_the_log_raises(loop_tt, tmp_path):
    run = _copy_run(loop_tt[0], tmp_path / "copy")
    _append_log(run, "Error: measure  ugf  :  out of interval\n")
    with pytest.raises(NgspiceOutputError, match="ngspice reported"):
        bench.collect_loop(run)


def test_t_not_positive_at_dc_raises(loop_tt, tmp_path):
    run = _copy_run(loop_tt[0], tmp_path / "copy")
    text = (run / "meas.txt").read_text().splitlines()
    text = [("tph1 = 1.790000000000e+02" if ln.startswith("tph1 ") else ln) for ln in text]
    (run / "meas.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(NgspiceOutputError, match="not positive at DC"):
        bench.collect_loop(run)


def test_hang_guard_is_a_failure(table, tmp_path):
    with pytest.raises(BenchError, match="hang guard"):
        bench.loop_gain(bench.DAC_VIEW, "tt", run_dir=tmp_path / "run", timeout=0.5, table=table)


# ---------------------------------------------------------------------- the phase-margin verdict
def test_the_five_corners_meet_the_floor(loop_five):
    """judge_loop on the shared run of the block's five corners: every corner passes the spec's floor."""
    folder, figs = loop_five
    assert list(figs) == CORNERS
    v = bench.judge_loop(figs, SPEC)
    print("\n" + "\n".join(v.lines()))
    assert v.ok and v.problems == () and v.limit == FIG["min"]
    assert len(v.rows) == len(CORNERS) and all(r.endswith("  PASS") for r in v.rows)
    least = min(figs[c]["pm_deg"] for c in CORNERS)
    assert v.worst == (next(c for c in CORNERS if figs[c]["pm_deg"] == least), least)
    assert v.lines()[-1] == "phase margin: PASS"
    for c in CORNERS:
        assert figs[c]["mos"] == c and abs(figs[c]["sense_err_v"]) <= bench.SENSE_TOLERANCE


def test_the_limit_is_read_from_the_spec(loop_five):
    """A copy of the specification with the figure's min raised 1 deg above the measured worst: the same
    run fails, at the worst corner, with the raised limit reported."""
    figs = loop_five[1]
    worst = bench.judge_loop(figs, SPEC).worst
    raised = copy.deepcopy(SPEC)
    raised["blocks"][bench.SPEC_BLOCK]["figures"][bench.PM_FIGURE]["min"] = worst[1] + 1.0
    v = bench.judge_loop(figs, raised)
    assert not v.ok and v.limit == worst[1] + 1.0 and v.worst == worst
    assert any(p.startswith(f"{worst[0]}: phase margin") and "below the floor" in p for p in v.problems)
    assert SPEC["blocks"][bench.SPEC_BLOCK]["figures"][bench.PM_FIGURE]["min"] == FIG["min"]   # untouched


def _figs(pm: float, ugf=5e6, gm=12.0) -> dict:
    return {"t0_db": 67.0, "ugf_hz": ugf, "pm_deg": pm, "gm_db": gm, "f180_hz": None if gm is None else 2e7}


def _passing(margin: float = 10.0) -> dict:
    """Every block corner at the floor plus `margin` plus a step a corner (all distinct)."""
    return {c: _figs(LIMIT + margin + k) for k, c in enumerate(CORNERS)}


@pytest.mark.parametrize("corner", CORNERS)
def test_one_corner_just_below_the_floor_fails(corner):
    figs = _passing()
    figs[corner] = _figs(LIMIT - 0.01)
    v = bench.judge_loop(figs, SPEC)
    assert not v.ok and v.worst == (corner, LIMIT - 0.01)
    assert len(v.problems) == 1 and v.problems[0].startswith(f"{corner}: phase margin")
    assert [r.endswith("FAIL") for r in v.rows] == [c == corner for c in CORNERS]
    assert v.lines()[-1].startswith("phase margin: FAIL")


@pytest.mark.parametrize("corner", CORNERS)
def test_one_corner_just_above_the_floor_passes(corner):
    figs = _passing()
    figs[corner] = _figs(LIMIT + 0.01)
    v = bench.judge_loop(figs, SPEC)
    assert v.ok and v.problems == () and v.worst == (corner, LIMIT + 0.01)
    at = _passing()
    at[corner] = _figs(LIMIT)                                   # at the floor: "at least" passes
    assert bench.judge_loop(at, SPEC).ok


@pytest.mark.parametrize("low, high", list(itertools.permutations(CORNERS, 2)))
def test_the_least_phase_margin_in_either_dict_order(low, high):
    """Two corners below the rest, `low` 1 deg under `high`: the worst is `low` whichever the dict puts
    first."""
    base = _passing(20.0)
    pair = {low: _figs(LIMIT + 2.0), high: _figs(LIMIT + 3.0)}
    rest = {c: f for c, f in base.items() if c not in pair}
    for order in ([low, high], [high, low]):
        figs = {**{c: pair[c] for c in order}, **rest}
        v = bench.judge_loop(figs, SPEC)
        assert v.ok and v.worst == (low, LIMIT + 2.0)


def test_the_first_of_equal_phase_margins_in_the_blocks_order():
    figs = _passing(20.0)
    a, b = CORNERS[1], CORNERS[3]
    figs[a] = figs[b] = _figs(LIMIT + 1.0)
    for d in (figs, dict(reversed(list(figs.items())))):
        assert bench.judge_loop(d, SPEC).worst == (a, LIMIT + 1.0)


@pytest.mark.parametrize("corner", CORNERS)
def test_a_missing_corner_fails(corner):
    figs = _passing()
    del figs[corner]
    v = bench.judge_loop(figs, SPEC)
    assert not v.ok and v.problems == (f"{corner}: no figures (the corner is missing)",)
    assert f"{corner:>3}  missing  FAIL" in v.rows


def test_an_extra_corner_fails():
    figs = {**_passing(), "hot": _figs(LIMIT + 30.0)}
    v = bench.judge_loop(figs, SPEC)
    assert not v.ok and len(v.problems) == 1 and v.problems[0].startswith("hot: not a corner of blocks.refloop")
    assert v.rows[-1].startswith("hot") and v.rows[-1].endswith("FAIL")
    low = {**_passing(), "hot": _figs(LIMIT - 30.0)}          # an extra corner is not the block's worst
    assert bench.judge_loop(low, SPEC).worst[0] in CORNERS


@pytest.mark.parametrize("pm", [float("nan"), None, float("inf"), float("-inf"), "65", True])
def test_a_phase_margin_that_is_not_a_finite_number_fails(pm):
    figs = _passing()
    figs["ss"] = _figs(pm)
    v = bench.judge_loop(figs, SPEC)
    assert not v.ok and len(v.problems) == 1
    assert v.problems[0].startswith("ss: phase margin") and "not a finite number" in v.problems[0]
    assert v.worst is not None and v.worst[0] != "ss"


@pytest.mark.parametrize("ugf", [None, float("nan"), 0.0, -1.0])
def test_no_unity_gain_crossing_fails(ugf):
    figs = _passing()
    figs["ff"] = _figs(LIMIT + 5.0, ugf=ugf)
    v = bench.judge_loop(figs, SPEC)
    assert not v.ok and v.problems == (f"ff: no unity-gain crossing (ugf_hz {ugf!r})",)


def test_an_entry_that_is_not_figures_fails():
    figs = {**_passing(), "tt": None}
    v = bench.judge_loop(figs, SPEC)
    assert not v.ok and v.problems[0].startswith("tt: figures None")


def test_no_gain_margin_is_printed_as_none():
    figs = _passing()
    figs["tt"] = _figs(LIMIT + 5.0, gm=None)
    v = bench.judge_loop(figs, SPEC)
    assert v.ok and "GM none" in v.rows[0]


@pytest.mark.parametrize("damage, what", [
    (lambda fig: fig.pop("min"), "min None"),
    (lambda fig: fig.update(min=float("nan")), "min nan"),
    (lambda fig: fig.update(unit="rad"), "unit 'rad'"),
    (lambda fig: fig.clear(), "no figure"),
])
def test_a_spec_without_a_usable_figure_raises(damage, what):
    bad = copy.deepcopy(SPEC)
    fig = bad["blocks"][bench.SPEC_BLOCK]["figures"][bench.PM_FIGURE]
    damage(fig)
    if not fig:
        del bad["blocks"][bench.SPEC_BLOCK]["figures"][bench.PM_FIGURE]
    with pytest.raises(SpecError, match=what):
        bench.judge_loop(_passing(), bad)


@pytest.mark.parametrize("corners", [[], ["tt", "tt"], None])
def test_a_spec_without_usable_corners_raises(corners):
    bad = copy.deepcopy(SPEC)
    bad["blocks"][bench.SPEC_BLOCK]["corners"] = corners
    with pytest.raises(SpecError, match="corners"):
        bench.judge_loop(_passing(), bad)


def _fake_main(monkeypatch, tmp_path, pm_by_corner: dict) -> list:
    """main() with loop_gain, open_loop and decoder_table replaced by constructed figures (no ngspice)."""
    lc = {"a0_db": 53.0, "ugf_a_hz": 1.2e6, "beta0_db": 14.0, "tlc0_db": 67.0, "ugf_lc_hz": 6.5e6,
          "pm_lc_deg": 73.0, "seconds": 0.0}

    def fake_loop(dut, mos, res, trim, *, run_dir, timeout, table):
        return {**_figs(pm_by_corner[mos]), "mos": mos, "seconds": 0.0, "ugf_unloaded_hz": 6.5e6,
                "pm_unloaded_deg": 73.0}

    monkeypatch.setattr(bench, "decoder_table", lambda run_dir: None)
    monkeypatch.setattr(bench, "loop_gain", fake_loop)
    monkeypatch.setattr(bench, "open_loop", lambda *a, **k: lc)
    return ["loop", "--out", str(tmp_path / "out")]


def test_the_command_line_exits_1_when_the_verdict_fails(monkeypatch, tmp_path, capsys):
    """The command line on constructed runs: all corners above the floor exits 0 and prints the verdict
    and the sizing's aim; one corner 0.01 deg below exits 1 naming it; a corner left out of --corners
    (a missing corner) exits 1."""
    pms = {c: LIMIT + 10.0 for c in CORNERS}
    argv = _fake_main(monkeypatch, tmp_path, pms)
    assert bench.main(argv) == 0
    out = capsys.readouterr().out
    assert "phase margin: PASS" in out and f"design aim: {bench.SIZING_AIM_TEXT}" in out
    assert sum(ln.endswith("  PASS") for ln in out.splitlines()) == len(CORNERS)
    pms[CORNERS[2]] = LIMIT - 0.01
    assert bench.main(argv) == 1
    out = capsys.readouterr().out
    assert f"problem: {CORNERS[2]}: phase margin" in out and "phase margin: FAIL" in out
    pms[CORNERS[2]] = LIMIT + 10.0
    assert bench.main(argv + ["--corners", ",".join(CORNERS[:-1])]) == 1
    assert f"problem: {CORNERS[-1]}: no figures" in capsys.readouterr().out
