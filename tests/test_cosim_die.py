"""The co-simulation on a Monte Carlo die: `run(..., die=N)` draws the kit's mismatch on every device of
the DAC top with seed N, the same die that `make mc` draws for seed N (cells/array/mc.py).

ngspice runs here: the element bench of die 9 (inscram.cosim.elements, kept under build/cosim/elements/
and shared with the other tests that use die 9), 64 clocks of codes 0..63 with DEM off on die 9 through
d_cosim, and the array's static Monte Carlo bench (cells.array.bench.run_static, the bench of make mc:
an operating point at each code, the array alone with an ideal reference current) at seeds 9 and 10.

and an operating point of die 9's array at each of the element bench's 21 states (written here: the array
alone, `setseed 9` and `mc_source` as make mc draws it, the ideal 4.8 uA reference, the states' phase-b gate
levels held still; Idiff read from the loads' body resistors; one `op` a state).

What is shown: the co-simulation's levels on die 9 are the Monte Carlo's transfer at seed 9 within
STATIC_BAND_LSB once the two benches' gains are taken out (the DAC top's reference current comes from its
loop, the array bench's is an ideal 4.8 uA), and they are not seed 10's (the band tells dice apart); the
element currents of die 9 add up to the co-simulation's levels on every clock; the band of the idiff check
on a die is derived from that die's element currents; and the element bench's currents of die 9 (period
averages of quad-switched states, held until settled) are the operating point's within OP_BAND_MLSB an
element once one common gain is taken out (the DAC top's reference current comes from its loop), a band
that an error of 1 mLSB on any one element leaves.
"""
import numpy as np
import pytest

from cells.array import bench as AB
from cells.array.design import ARRAY_PORTS, ELEMENTS, IREF_NOMINAL, NAME as ARRAY
from cells.unitcell.bench import VSW_HIGH, VSWAP_HIGH
from flow.ngspice_run import fresh_run_dir, kit_lib, prepare_dut, run_ngspice
from flow.parse_ngspice import check_log, parse_measurements
from inscram.model.dac import GATES
from inscram.cosim import elements as E
from inscram.cosim import harness, runner
from inscram.model.dac import Dac
from inscram.model.elements import NAMES, WEIGHTS
from conftest import shared_run

LSB = harness.LSB
DIE = 9                         # the Monte Carlo's worst-INL sample of make mc (docs/array.md)
STATIC_BAND_LSB = 0.05          # co-simulation on die 9 against make mc's transfer at seed 9, gains taken out
OP_BAND_MLSB = 0.6              # element bench against the operating point, per element, gain taken out
                                # (0.377 mLSB at most on die 9 when it was set: docs/cosim.md)


@pytest.fixture(scope="module")
def ramp9(tmp_path_factory):
    """64 clocks of codes 0..63, DEM off, die 9: run once for the session (conftest.shared_run), re-read by
    every caller with `collect` (the die's element currents from the bench's store)."""
    codes = np.arange(64)

    def make(run_dir):
        res = runner.run(codes, dem=False, isi_scrambling=False, die=DIE, run_dir=run_dir, check_result=False)
        return {"path": res.path}
    run_dir, info = shared_run(tmp_path_factory, "cosim_die9_ramp", make)
    ref = Dac(dem=False, isi_scrambling=False, seed=0xACE1, n_delay=16, trim=16).run(codes)
    return harness.collect(run_dir, ref, path=info["path"], die=DIE, elements=E.measure(DIE, corner="tt", trim=16))


@pytest.fixture(scope="module")
def mc_transfers(tmp_path_factory):
    def make(run_dir):
        s = AB.run_static(AB.VIEW, "tt", [DIE, 10], run_dir, timeout=3600)
        return {str(k): v.idiff.tolist() for k, v in s.items()}
    _, got = shared_run(tmp_path_factory, "cosim_die9_mc", make)
    return {int(k): np.array(v) for k, v in got.items()}


def gain_residual(a, b) -> tuple[float, float]:
    """(gain, worst |a - (g b + c)| in LSB) of the least-squares line through the points (b, a)."""
    A = np.vstack([b, np.ones(len(b))]).T
    (g, c), *_ = np.linalg.lstsq(A, a, rcond=None)
    return float(g), float(np.abs(a - (g * b + c)).max() / LSB)


def test_ramp_on_die_9_passes_every_check(ramp9):
    assert ramp9.path == "d_cosim" and ramp9.die == DIE and ramp9.ok, ramp9.summary()
    assert ramp9.elements is not None and ramp9.elements.die == DIE
    assert f"die {DIE} (the kit's mismatch, seed {DIE})" in ramp9.summary()
    # the expected current is the die's element currents with the signs of the clock's selection
    assert np.allclose(ramp9.expected, harness.expected_current(ramp9.trace, ramp9.elements.currents))
    assert np.abs(ramp9.error_lsb).max() < harness.BAND_LSB


def test_die_9_is_make_mc_s_seed_9(ramp9, mc_transfers):
    g9, r9 = gain_residual(ramp9.idiff, mc_transfers[DIE])
    g10, r10 = gain_residual(ramp9.idiff, mc_transfers[10])
    print(f"die 9 co-simulation against make mc's seed 9: gain {g9:.5f}, worst residual {r9:.4f} LSB; "
          f"against seed 10: {r10:.4f} LSB")
    assert r9 <= STATIC_BAND_LSB, r9
    assert r10 > 2 * STATIC_BAND_LSB, r10        # another die lies outside the band: it tells dice apart
    assert 0.97 < g9 < 1.03                       # the loop's reference current against 4.8 uA


def test_element_currents_of_die_9(ramp9):
    ec = ramp9.elements
    units = ec.currents / (WEIGHTS * LSB / 2)
    assert np.all(np.abs(units - 1) < 0.1), dict(zip(NAMES, units.round(4)))
    assert abs(ec.closure_lsb) < 0.02 and abs(ec.offset_lsb) < 0.02
    # the levels of the ramp from the element currents, computed here from the selection of each code
    want = [sum(ec.currents[:17][i] * (1 if s else -1) for i, s in enumerate(sel))
            for sel in ramp9.trace.select[:, :17]]
    assert np.abs(ramp9.idiff - np.array(want)).max() / LSB < 0.1


def test_run_refuses_a_bad_die():
    for bad in (0, -3, 2.5, True, "9"):
        with pytest.raises(ValueError, match="die must be"):
            runner.run(np.arange(16), die=bad)


def test_element_bench_readings_are_checked():
    sel, on = E.state_levels()
    assert sel.shape == on.shape == (E.N_STATES, 18)
    assert sel[1:18].sum() == 17 and (sel[1:18].sum(axis=1) == 1).all() and not sel[0].any()
    assert not on[18:20, NAMES.index("u15")].any() and on[18:20, NAMES.index("aux")].all()
    ids = np.concatenate([[-75.6e-6], -75.6e-6 + 2 * np.full(17, 4.8e-6), [-75.6e-6, -70.8e-6, 75.6e-6]])
    cur, closure, offset = E.currents_from_states(ids)
    assert np.allclose(cur[:17], 4.8e-6) and cur[17] == pytest.approx(2.4e-6)
    with pytest.raises(E.ElementError, match="does not steer"):
        E.currents_from_states(np.where(np.arange(21) == 5, -75.6e-6, ids))
    with pytest.raises(E.ElementError, match="21 finite readings"):
        E.currents_from_states(ids[:20])
    with pytest.raises(E.ElementError, match="21 finite readings"):
        E.currents_from_states(np.where(np.arange(21) == 3, np.nan, ids))


# ------------------------------------------------------------------ the element currents against an operating point

def _op_levels(sel, on) -> dict[str, float]:
    """Phase-b gate levels of one state: a selected online element on gb1, an unselected one on gb2, an
    offline one on gbo; no swap (nswp high)."""
    lv = {}
    for i, e in enumerate(ELEMENTS):
        target = ("gb1" if sel[i] else "gb2") if on[i] else "gbo"
        for g in GATES:
            lv[f"{g}_{e}"] = VSW_HIGH if g == target else VSWAP_HIGH if g == "nswp" else 0.0
    return lv


def op_states(die: int | None, run_dir) -> np.ndarray:
    """Idiff (A) of the array alone on die `die` (None: nominal devices) at each of the element bench's 21
    states, one `op` each."""
    run = fresh_run_dir(run_dir)
    prepare_dut(AB.VIEW, run / "dut.spice", subckt=ARRAY, ports=ARRAY_PORTS)
    parts = AB.view_parts(AB.VIEW.read_text())
    rp, rn = (AB.load_current(parts, o) for o in ("outp", "outn"))
    sel, on = E.state_levels()
    levels = [_op_levels(sel[k], on[k]) for k in range(E.N_STATES)]
    gates = ARRAY_PORTS[5:]
    deck = [f"* die {die}: the element bench's states at an operating point",
            f".lib {kit_lib()} {'tt' if die is None else 'tt_mm'}",
            ".include dut.spice", ".temp 27", "Vdda vdda 0 1.2", f"Iref vdda iref {IREF_NOMINAL:.6g}",
            f"Xdut outp outn vdda 0 iref {' '.join(gates)} {ARRAY}"]
    deck += [f"V{p} {p} 0 {levels[0][p]:g}" for p in gates]
    saved = " ".join(f"@r.xdut.{parts['loads'][o][1]}.x0.rbody[i]" for o in ("outp", "outn"))
    draw = [] if die is None else [f"setseed {die}", "mc_source"]
    ctl = [*AB.CONTROL_HEAD, *draw, f"save {saved}",
           'echo "BEGIN inscram-bench element_op" > op.txt']
    for k in range(E.N_STATES):
        ctl += [f"alter v{p} dc={levels[k][p]:g}" for p in gates if k and levels[k][p] != levels[k - 1][p]]
        ctl += ["op", f"let s{k} = {rp} - {rn}", f"print s{k} >> op.txt"]
    ctl += ['echo "END inscram-bench element_op" >> op.txt', 'echo "ELEMENT-OP DONE"', "quit"]
    text = "\n".join(deck) + f"\n.options {AB.STATIC_OPTIONS}\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    log = run_ngspice(text, run, timeout=3600, deck_name="op.cir", label=f"element states op, die {die}")
    check_log(log)
    if "ELEMENT-OP DONE" not in log.read_text(errors="replace"):
        raise AssertionError(f"{log}: the op deck did not reach its end")
    m = parse_measurements(run / "op.txt", "element_op", [f"s{k}" for k in range(E.N_STATES)])
    return np.array([m[f"s{k}"] for k in range(E.N_STATES)])


@pytest.fixture(scope="module")
def op9(tmp_path_factory):
    def make(run_dir):
        return op_states(DIE, run_dir / "op").tolist()
    _, ids = shared_run(tmp_path_factory, "cosim_die9_element_op", make)
    return E.currents_from_states(np.array(ids))[0]


@pytest.fixture(scope="module")
def op_nominal(tmp_path_factory):
    def make(run_dir):
        return op_states(None, run_dir / "op").tolist()
    _, ids = shared_run(tmp_path_factory, "cosim_nominal_element_op", make)
    return E.currents_from_states(np.array(ids))[0]


def op_residual_mlsb(bench, op) -> tuple[float, np.ndarray]:
    """(gain, per-element residual in mLSB) of the bench's currents against g times the operating point's,
    g by least squares (the one common factor: the loop's reference current against 4.8 uA)."""
    bench, op = np.asarray(bench, float), np.asarray(op, float)
    g = float(bench @ op / (op @ op))
    return g, (bench - g * op) / LSB * 1e3


def test_element_currents_are_the_operating_point_s(ramp9, op9):
    ec = ramp9.elements
    g, r = op_residual_mlsb(ec.currents, op9)
    print(f"die 9 element bench against its operating point: gain {g:.5f}, residual "
          f"{np.abs(r).max():.3f} mLSB at most ({NAMES[int(np.argmax(np.abs(r)))]}), rms {np.sqrt((r ** 2).mean()):.3f}; "
          f"the bench settled to {ec.settle_lsb * 1e3:.3f} mLSB over its last {E.SETTLE_CLOCKS} clocks")
    assert 0.97 < g < 1.03
    assert np.abs(r).max() <= OP_BAND_MLSB, dict(zip(NAMES, r.round(3)))
    assert ec.history is not None and ec.history.shape == (E.N_STATES, E.HOLD)
    assert ec.settle_lsb <= E.SETTLE_BAND_LSB
    # the reading is the last clock's period average, and the history holds it
    assert np.array_equal(ec.states, ec.history[:, -1])


def test_die_9_s_element_currents_are_not_nominal_ones(ramp9, op9, op_nominal):
    """The same comparison against the nominal devices' operating point lies far outside the band: die 9's
    element currents carry its mismatch (the band tells a die from nominal devices)."""
    _, r9 = op_residual_mlsb(ramp9.elements.currents, op9)
    _, rn = op_residual_mlsb(ramp9.elements.currents, op_nominal)
    print(f"die 9 element bench: {np.abs(r9).max():.3f} mLSB from die 9's operating point, "
          f"{np.abs(rn).max():.3f} mLSB from the nominal devices'")
    assert np.abs(rn).max() > 10 * OP_BAND_MLSB


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("element", ["b0", "u8", "aux"])
def test_an_element_error_of_1_mlsb_leaves_the_op_band(ramp9, op9, element, sign):
    cur = ramp9.elements.currents.copy()
    cur[NAMES.index(element)] += sign * 1e-3 * LSB
    _, r = op_residual_mlsb(cur, op9)
    assert np.abs(r).max() > OP_BAND_MLSB


def test_the_settling_check_of_the_element_bench():
    h = np.tile(np.linspace(-75.6e-6, 75.6e-6, E.N_STATES)[:, None], (1, E.HOLD))
    assert E.settled(h) == 0.0
    for sign in (+1, -1):
        for k in (0, 18, E.N_STATES - 1):          # one state just past the band while the others are still
            bad = h.copy()
            bad[k, -1] += sign * 1.01e-3 * LSB
            with pytest.raises(E.ElementError, match=f"state {k} has not settled"):
                E.settled(bad)
            ok = h.copy()
            ok[k, -1] += sign * 0.99e-3 * LSB
            assert E.settled(ok) == pytest.approx(0.99e-3)
    # a move before the last SETTLE_CLOCKS clocks is not judged; one at their start is
    early = h.copy()
    early[5, :-E.SETTLE_CLOCKS - 1] += 5e-3 * LSB
    assert E.settled(early) == 0.0
    start = h.copy()
    start[5, -E.SETTLE_CLOCKS - 1] += 2e-3 * LSB
    with pytest.raises(E.ElementError, match="state 5 has not settled"):
        E.settled(start)
    with pytest.raises(E.ElementError, match="finite readings"):
        E.settled(h[:, :-1])
    with pytest.raises(E.ElementError, match="finite readings"):
        E.settled(np.where(np.arange(E.HOLD) == 3, np.nan, h))
