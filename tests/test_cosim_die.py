"""The co-simulation on a Monte Carlo die: `run(..., die=N)` draws the kit's mismatch on every device of
the DAC top with seed N, the same die that `make mc` draws for seed N (cells/array/mc.py).

ngspice runs here: the element bench of die 9 (inscram.cosim.elements, kept under build/cosim/elements/
and shared with the other tests that use die 9), 64 clocks of codes 0..63 with DEM off on die 9 through
d_cosim, and the array's static Monte Carlo bench (cells.array.bench.run_static, the bench of make mc:
an operating point at each code, the array alone with an ideal reference current) at seeds 9 and 10.

What is shown: the co-simulation's levels on die 9 are the Monte Carlo's transfer at seed 9 within
STATIC_BAND_LSB once the two benches' gains are taken out (the DAC top's reference current comes from its
loop, the array bench's is an ideal 4.8 uA), and they are not seed 10's (the band tells dice apart); the
element currents of die 9 add up to the co-simulation's levels on every clock; the band of the idiff check
on a die is derived from that die's element currents.
"""
import numpy as np
import pytest

from cells.array import bench as AB
from inscram.cosim import elements as E
from inscram.cosim import harness, runner
from inscram.model.dac import Dac
from inscram.model.elements import NAMES, WEIGHTS
from conftest import shared_run

LSB = harness.LSB
DIE = 9                         # the Monte Carlo's worst-INL sample of make mc (docs/array.md)
STATIC_BAND_LSB = 0.05          # co-simulation on die 9 against make mc's transfer at seed 9, gains taken out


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
    # die None and die 9 are different dice
    nominal = E.measure(None, corner="tt", trim=16)
    assert np.abs(nominal.currents - ec.currents).max() > 0.005 * 4.8e-6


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
