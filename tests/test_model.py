"""The reference model's gates: LFSR, input checks, encoders, the DEM property, ISI scrambling, the unit
cell's gates and the four invariants, each invariant with planted traces that must fail it.

Independent computations here: the LFSR states from the bit-serial sequence definition; the scrambler's
protocol ("An ISI Scrambling Technique for Dynamic Element Matching Current-Steering DACs", Section II)
re-read from the LFSR words clock by clock; where each current goes from the steering bench's own
`destination` and `gate_levels`; the DEM figures from model runs and numpy's corrcoef.
"""
import copy
import functools
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import apply_planted_patch

from cells.unitcell.bench import destination, gate_levels
from inscram.model import (NAMES, Dac, Encoder, InvariantError, ModelError, ThermometerEncoder,
                           TreeEncoder, invariants)
from inscram.model import lfsr
from inscram.model.dem_property import DemPropertyError, check_dem_property, main as dem_main
from inscram.model.elements import AUX, B0, B1, UNARY
from inscram.model.encoders import EncoderError

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "model" / "tree_favours_one_side.patch"
SEED = 0xACE1
U = {NAMES[i]: i for i in range(len(NAMES))}
STATES = [(dem, scr) for dem in (False, True) for scr in (False, True)]
STATE_IDS = [f"dem{int(d)}-scr{int(s)}" for d, s in STATES]


def _codes():
    """3000 random codes in which 20 occurs only at cycle 100 and 21 only at cycle 200."""
    pool = np.setdiff1d(np.arange(64), [20, 21])
    c = np.random.default_rng(7).choice(pool, 3000)
    c[100], c[200] = 20, 21
    return c


CODES = _codes()


@functools.lru_cache(maxsize=None)
def _run(dem, scr, seed=SEED, n_delay=4, n=None):
    codes = CODES if n is None else np.random.default_rng(11).integers(0, 64, n)
    return Dac(dem=dem, isi_scrambling=scr, seed=seed, n_delay=n_delay).run(codes)


def trace(dem, scr, **kw):
    """A fresh copy of a model trace (the cache keeps the original untouched)."""
    return copy.deepcopy(_run(dem, scr, **kw))


def runs_of(x):
    """(start, stop, value) of each run of equal values of x."""
    edges = np.flatnonzero(np.diff(x)) + 1
    return [(int(a), int(b), int(x[a])) for a, b in zip(np.r_[0, edges], np.r_[edges, len(x)])]


# ------------------------------------------------------------------------------------------------------
# LFSR
# ------------------------------------------------------------------------------------------------------

def bit_serial_states(seed, n):
    """States 0..n-1 from the sequence definition b[t+16] = b[t]^b[t+2]^b[t+3]^b[t+5], seed = b[0..15]."""
    b = [(seed >> k) & 1 for k in range(16)]
    while len(b) < n + 15:
        m = len(b)
        b.append(b[m - 16] ^ b[m - 14] ^ b[m - 13] ^ b[m - 11])
    return [sum(b[t + k] << k for k in range(16)) for t in range(n)]


@pytest.mark.parametrize("seed", [0xACE1, 0xFFFF])
def test_lfsr_period_is_65535(seed):
    """From the seed the register visits 65535 distinct nonzero states and is back at the seed after 65535 steps."""
    s, seen = seed, set()
    for _ in range(lfsr.PERIOD):
        seen.add(s)
        s = lfsr.step(s)
    assert s == seed and len(seen) == 65535 and 0 not in seen
    tab = lfsr.states(seed)
    assert tab[0] == seed and len(np.unique(tab)) == 65535


@pytest.mark.parametrize("seed", [0xACE1, 0xFFFF, 1])
def test_lfsr_states_follow_the_polynomial(seed):
    """The first 200 states equal those of the bit-serial recurrence written here."""
    want = bit_serial_states(seed, 200)
    assert lfsr.states(seed)[:200].tolist() == want
    s, got = seed, []
    for _ in range(200):
        got.append(s)
        s = lfsr.step(s)
    assert got == want


def test_recurrence_is_the_named_polynomial():
    """A Galois register with x^16+x^14+x^13+x^11+1 (mask 0xB400) outputs a sequence obeying the same recurrence."""
    s, out = 0xACE1, []
    for _ in range(400):
        out.append(s & 1)
        s = (s >> 1) ^ (0xB400 if s & 1 else 0)
    assert all(out[t + 16] == out[t] ^ out[t + 2] ^ out[t + 3] ^ out[t + 5] for t in range(400 - 16))
    assert lfsr.POLYNOMIAL == "x^16 + x^14 + x^13 + x^11 + 1"


def test_clock_words_are_states_at_128n_plus_16j():
    """Row n word j of clock_words is the state after 128 n + 16 j single steps, also past one period."""
    clocks = (0, 1, 2, 3, 511, 512, 513)
    last = 128 * max(clocks) + 16 * 7
    s, tab = SEED, []
    for _ in range(last + 1):
        tab.append(s)
        s = lfsr.step(s)
    words = lfsr.clock_words(SEED, max(clocks) + 1)
    reg = lfsr.Lfsr(SEED)
    for n in clocks:
        assert words[n].tolist() == [tab[128 * n + 16 * j] for j in range(8)], n
        reg.clock = n
        assert [reg.word(j) for j in range(5)] == words[n, :5].tolist()
        assert [reg.bit(k) for k in range(80)] == [(int(words[n, k // 16]) >> (k % 16)) & 1 for k in range(80)]
    with pytest.raises(IndexError):
        reg.word(5)


@pytest.mark.parametrize("seed", [0, 0x10000, -1, True, 1.0], ids=["0", "0x10000", "-1", "bool", "float"])
def test_bad_seed_is_refused(seed):
    """Seeds 0, wider than 16 bits, negative, bool and float are refused by the LFSR and by the Dac."""
    for make in (lfsr.check_seed, lfsr.Lfsr, lambda s: lfsr.clock_words(s, 4)):
        with pytest.raises(lfsr.SeedError, match="seed"):
            make(seed)
    with pytest.raises(ModelError, match="seed"):
        Dac(seed=seed)


def test_word_positions_take_every_value_once():
    """Over 65535 clocks each of the 8 word positions takes every nonzero value once: mod 15 gives 4369 each."""
    w = lfsr.clock_words(SEED, lfsr.PERIOD)
    for j in range(lfsr.WORDS_PER_CLOCK):
        assert np.array_equal(np.sort(w[:, j]), np.arange(1, 65536)), j
        assert (np.bincount(w[:, j] % 15, minlength=15) == 4369).all(), j


# ------------------------------------------------------------------------------------------------------
# Input checks and encoders
# ------------------------------------------------------------------------------------------------------

class SpyTree(TreeEncoder):
    """The tree, counting its calls."""
    calls = 0

    def select_many(self, q, words, lfsr=None):
        SpyTree.calls += 1
        return super().select_many(q, words, lfsr)


@pytest.mark.parametrize("codes,match", [
    ([0, 64], "code 64 at cycle 1"), ([-1], "code -1 at cycle 0"), ([1.0, 2.0], "integers"),
    ([True, False], "integers"), ([], "non-empty")],
    ids=["code 64", "code -1", "float codes", "bool codes", "empty codes"])
def test_bad_codes_are_refused_before_any_output(codes, match):
    """A bad code sequence raises ModelError before the encoder runs."""
    SpyTree.calls = 0
    with pytest.raises(ModelError, match=match):
        Dac(encoder=SpyTree()).run(codes)
    assert SpyTree.calls == 0


@pytest.mark.parametrize("kw,match", [
    (dict(trim=32), "trim"), (dict(trim=-1), "trim"), (dict(n_delay=0), "n_delay"),
    (dict(n_delay=3), "power of two"), (dict(n_delay=131072), "power of two"),
    (dict(dem=False, encoder=TreeEncoder()), "dem=False")],
    ids=["trim 32", "trim -1", "n_delay 0", "n_delay 3", "n_delay 131072", "dem off with an encoder"])
def test_bad_settings_are_refused(kw, match):
    """Bad trim, N_delay or a DEM-off Dac given an encoder raise ModelError at construction."""
    with pytest.raises(ModelError, match=match):
        Dac(**kw)


class OneTooMany(Encoder):
    """Thermometer, but q+1 ones at cycle 7."""

    def select(self, q, lfsr):
        return np.arange(15) < q + (lfsr.clock == 7)


class FourteenBits(Encoder):
    """Returns u1..u14 only."""

    def select(self, q, lfsr):
        return np.arange(14) < q


class LfsrPermutation(Encoder):
    """A correct researcher's encoder: the first q elements of a random order drawn from the clock's words."""

    def select(self, q, lfsr):
        keys = [((lfsr.word(i % 5) >> (5 * (i // 5))) & 31) * 16 + i for i in range(15)]
        out = np.zeros(15, dtype=bool)
        out[np.argsort(keys)[:q]] = True
        return out


@pytest.mark.parametrize("enc,match", [(OneTooMany(), r"selected 6 unary elements for q=5 .*at cycle 7"),
                                       (FourteenBits(), r"shape \(14,\) for q=5 at cycle 0")],
                         ids=["q+1 ones", "14 bits"])
def test_wrong_custom_encoder_is_refused(enc, match):
    """A researcher's encoder with a wrong count or a wrong width is refused, naming the cycle."""
    with pytest.raises(ModelError, match=match):
        Dac(encoder=enc).run([20] * 12)


def test_correct_custom_encoder_runs():
    """A correct researcher's encoder runs, its weights sum to the code and its bits repeat run to run."""
    codes = np.random.default_rng(3).integers(0, 64, 400)
    tr = Dac(encoder=LfsrPermutation(), isi_scrambling=True, n_delay=2).run(codes)
    invariants.weights_sum(tr)
    invariants.model_bits(tr, Dac(encoder=LfsrPermutation(), isi_scrambling=True, n_delay=2).run(codes))
    assert len({tuple(r) for r in tr.unary[(codes >> 2) == 7]}) > 10      # it does spread


def test_tree_per_cycle_select_equals_vectorised():
    """The base per-cycle select_many (one select a clock through Lfsr) equals the tree's vectorised override."""
    q = np.random.default_rng(5).integers(0, 16, 3000)
    words = lfsr.clock_words(SEED, 3000)[:, :5]
    enc = TreeEncoder()
    slow = Encoder.select_many(enc, q, words, lfsr.Lfsr(SEED))
    fast = enc.select_many(q, words)
    assert slow.dtype == fast.dtype == bool and np.array_equal(slow, fast)
    assert (fast.sum(axis=1) == q).all()


def test_thermometer_selects_u1_to_uq():
    """DEM off selects u1..uq exactly, for every q and every low-bit pair."""
    codes = np.arange(64)
    want = np.arange(15)[None, :] < (codes >> 2)[:, None]
    tr = Dac(dem=False).run(codes)
    assert np.array_equal(tr.unary, want) and np.array_equal(tr.select[:, UNARY[0]:UNARY[-1] + 1], want)
    assert all(np.array_equal(ThermometerEncoder().select(q), want[4 * q]) for q in range(16))


# ------------------------------------------------------------------------------------------------------
# DEM property
# ------------------------------------------------------------------------------------------------------

def test_tree_has_the_dem_property():
    """Tree, one LFSR period: every count within 5 binomial sigmas of 65535 q/15, every |rho| within 5/sqrt(65535)."""
    r = check_dem_property(TreeEncoder())
    assert r.cycles == 65535 and r.sigmas == 5.0
    assert abs(r.worst_deviation) <= 5.0
    assert abs(r.worst_rho) <= r.rho_bound == pytest.approx(5 / math.sqrt(65535))


def test_thermometer_breaks_the_dem_property():
    """The thermometer fails at q=1 on u1 (always selected)."""
    with pytest.raises(DemPropertyError, match="q=1: u1") as e:
        check_dem_property(ThermometerEncoder())
    assert (e.value.part, e.value.q, e.value.element) == ("mean", 1, "u1") and e.value.figure > 5


class SkipsU2AtQ14(TreeEncoder):
    """The tree, except that q=14 always leaves out u2: a large negative error on one element, small positive ones."""

    def select_many(self, q, words, lfsr=None):
        out = super().select_many(q, words)
        out[np.asarray(q) == 14] = np.arange(15) != 1
        return out


def test_worst_figure_is_the_largest_in_magnitude():
    """The report's worst deviation and worst rho are the largest in magnitude (here negative), sign kept."""
    enc, n = SkipsU2AtQ14(), 65535
    r = check_dem_property(enc, sigmas=1e4)
    dev = np.zeros((14, 15))
    for q in range(1, 15):
        counts = Dac(encoder=enc).run(np.full(n, 4 * q)).unary.sum(axis=0)
        p = q / 15
        dev[q - 1] = (counts - n * p) / math.sqrt(n * p * (1 - p))
    q = np.random.default_rng(2026).integers(0, 64, n) >> 2
    lam = Dac(encoder=enc).run(q << 2).unary - q[:, None] / 15
    rho = np.array([np.corrcoef(lam[:, i], q)[0, 1] for i in range(15)])
    assert r.worst_deviation == pytest.approx(-np.abs(dev).max()) and dev.max() < np.abs(dev).max()
    assert (r.worst_deviation_q, r.worst_deviation_element) == (14, "u2")
    assert r.worst_rho == pytest.approx(-np.abs(rho).max()) and rho.max() < np.abs(rho).max()
    assert r.worst_rho_element == "u2"
    with pytest.raises(DemPropertyError) as e:          # at the default bound it fails, first at q=14
        check_dem_property(enc)
    assert e.value.q == 14


class ThermometerWhenCodeMoves(TreeEncoder):
    """The tree while the code is held, the thermometer on a clock whose q differs from the clock before:
    the zero-mean part (codes held) sees the tree; random codes see a strong negative correlation."""

    def select_many(self, q, words, lfsr=None):
        q = np.asarray(q)
        out = super().select_many(q, words)
        moved = np.r_[False, q[1:] != q[:-1]]
        out[moved] = np.arange(15)[None, :] < q[moved, None]
        return out


class PullsU1UpWhenCodeMoves(TreeEncoder):
    """The tree, except that on a clock whose q moved to 8 or more u1 is selected (one other selected
    element, in turn, gives way): a positive correlation on u1, small negative ones spread elsewhere."""

    def select_many(self, q, words, lfsr=None):
        q = np.asarray(q)
        out = super().select_many(q, words)
        moved = np.r_[False, q[1:] != q[:-1]]
        for n in np.flatnonzero(moved & (q >= 8) & ~out[:, 0]):
            sel = np.flatnonzero(out[n, 1:]) + 1
            out[n, sel[n % len(sel)]] = False
            out[n, 0] = True
        return out


@pytest.mark.parametrize("enc,part,sign", [
    (TreeEncoder(), "mean", +1), (SkipsU2AtQ14(), "mean", -1),
    (PullsU1UpWhenCodeMoves(), "correlation", +1), (ThermometerWhenCodeMoves(), "correlation", -1)],
    ids=["mean above", "mean below", "rho above", "rho below"])
def test_dem_property_bound_just_past_each_side(enc, part, sign):
    """With the bound 0.1 % inside the encoder's worst figure the check fails on that part and side; 0.1 %
    outside it, it passes."""
    r = check_dem_property(enc, sigmas=1e6)
    worst = r.worst_deviation if part == "mean" else r.worst_rho * math.sqrt(r.cycles)
    assert np.sign(worst) == sign
    with pytest.raises(DemPropertyError) as e:
        check_dem_property(enc, sigmas=abs(worst) * 0.999)
    assert e.value.part == part and np.sign(e.value.figure) == sign
    check_dem_property(enc, sigmas=abs(worst) * 1.001)


class GarbledShape(TreeEncoder):
    def select_many(self, q, words, lfsr=None):
        return super().select_many(q, words)[:, :14]


class GarbledValues(TreeEncoder):
    def select_many(self, q, words, lfsr=None):
        return super().select_many(q, words).astype(np.int64) * 2


@pytest.mark.parametrize("enc", [GarbledShape(), GarbledValues()], ids=["14 columns", "bits of 2"])
def test_dem_property_refuses_garbled_encoder_output(enc):
    """An encoder output of the wrong shape or with values other than 0/1 is an error, not a pass."""
    with pytest.raises(EncoderError):
        check_dem_property(enc)


@pytest.mark.parametrize("patched,rc", [(False, 0), (True, 1)], ids=["unpatched", "favours_one_side"])
def test_dem_property_cli_on_a_copy(tmp_path, patched, rc):
    """The CLI passes the tree (exit 0) and fails it with the root block favouring side A (exit 1)."""
    shutil.copytree(ROOT / "inscram", tmp_path / "inscram", ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        apply_planted_patch(tmp_path, PATCH)
    env = dict(os.environ, PYTHONPATH=f"{tmp_path}{os.pathsep}{ROOT}", PYTHONDONTWRITEBYTECODE="1")
    r = subprocess.run([sys.executable, "-m", "inscram.model.dem_property"], cwd=tmp_path, env=env,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == rc, r.stdout + r.stderr
    assert ("q=1: u1" in r.stderr) if patched else ("pass" in r.stdout)


@pytest.mark.parametrize("argv,rc", [(["--encoder", "thermometer"], 1), (["--seed", "0"], 2),
                                     (["--cycles", "1"], 2)])
def test_dem_property_cli_exit_codes(argv, rc):
    """Exit 1 on a violation, 2 on an error."""
    assert dem_main(argv) == rc


# ------------------------------------------------------------------------------------------------------
# ISI scrambling
# ------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("n_delay,n", [(1, 20000), (2, 20000), (16, 20000), (65536, 300000)])
def test_scrambler_protocol(n_delay, n):
    """Episodes, waits, swaps and the auxiliary follow the protocol, re-read clock by clock from the LFSR words."""
    on = _run(True, True, n_delay=n_delay, n=n)
    off = _run(True, False, n_delay=n_delay, n=n)
    w = lfsr.clock_words(SEED, n).astype(np.int64)
    eps = [(a, b, v) for a, b, v in runs_of(on.aux_for) if v >= 0]
    idle = [(a, b) for a, b, v in runs_of(on.aux_for) if v < 0]
    assert len(eps) >= 5
    # episodes: 8 clocks (the last may be cut by the trace's end), element 1 + (word 5 mod 15)
    for a, b, e in eps:
        assert b - a == 8 or b == n, (a, b)
        assert e == UNARY[w[a, 5] % 15]
    # idle stretches: 1..N_delay clocks; a whole one lasts 1 + (word 6 & (N_delay - 1)) of its first clock
    for a, b in idle:
        assert 1 <= b - a <= n_delay
        if b < n:
            assert b - a == 1 + (w[a, 6] & (n_delay - 1))
    # one primary offline at most, the auxiliary online exactly then, carrying the offline element's bit
    off_count = (~on.online[:, UNARY[0]:UNARY[-1] + 1]).sum(axis=1)
    assert off_count.max() == 1 and np.array_equal(off_count == 1, on.aux_for >= 0)
    assert np.array_equal(on.online[:, AUX], on.aux_for >= 0)
    r = np.flatnonzero(on.aux_for >= 0)
    assert not on.online[r, on.aux_for[r]].any() and not on.select[r, on.aux_for[r]].any()
    assert np.array_equal(on.select[r, AUX], on.unary[r, on.aux_for[r] - UNARY[0]])
    # b0, b1 always online, swap 0
    assert on.online[:, [B0, B1]].all() and not on.swap[:, [B0, B1]].any()
    # every swap bit toggles only on an edge with its element offline on both sides
    tog = on.swap[1:] != on.swap[:-1]
    assert not (tog & (on.online[1:] | on.online[:-1])).any()
    # a primary toggles exactly at the 5th clock of each of its episodes
    want = np.zeros_like(tog)
    for a, b, e in eps:
        if a + 4 < n:
            want[a + 3, e] = True
    assert np.array_equal(tog[:, UNARY[0]:UNARY[-1] + 1], want[:, UNARY[0]:UNARY[-1] + 1])
    # the auxiliary toggles on idle-to-idle edges when bit 0 of word 7 is 1, never elsewhere
    both_idle = (on.aux_for[1:] < 0) & (on.aux_for[:-1] < 0)
    assert np.array_equal(tog[:, AUX], both_idle & (w[1:, 7] & 1 == 1))
    # the encoder's bits do not depend on the scrambling enable
    assert np.array_equal(on.unary, off.unary) and np.array_equal(on.logical_select(), off.logical_select())
    # scrambling off: every primary online, the auxiliary offline, every swap 0
    assert off.online[:, :AUX].all() and not off.online[:, AUX].any()
    assert not off.swap.any() and (off.aux_for == -1).all()


def test_scrambler_choice_is_uniform():
    """Over ~16700 episodes each of u1..u15 is chosen within a binomial 5-sigma bound of 1/15."""
    tr = Dac(isi_scrambling=True, n_delay=1).run(np.zeros(150000, dtype=int))
    chosen = np.array([v for _, _, v in runs_of(tr.aux_for) if v >= 0]) - UNARY[0]
    k = len(chosen)
    counts = np.bincount(chosen, minlength=15)
    assert k > 16000 and len(counts) == 15
    assert (np.abs(counts - k / 15) <= 5 * math.sqrt(k * (1 / 15) * (14 / 15))).all(), counts


@pytest.mark.parametrize("dem,scr", STATES, ids=STATE_IDS)
def test_idiff_is_code_minus_31_5(dem, scr):
    """The ideal differential output is code - 31.5 LSB on every clock."""
    tr = _run(dem, scr)
    assert np.array_equal(tr.idiff_lsb(), tr.codes - 31.5)


# ------------------------------------------------------------------------------------------------------
# Unit cell gates
# ------------------------------------------------------------------------------------------------------

def test_cell_gates_steer_as_the_bench_says():
    """One switch gate of the live phase high; swp/nswp follow swap; the current lands where the bench says."""
    tr = _run(True, True, n_delay=2, n=3000)
    g = tr.gates()
    a = np.stack([g["ga1"], g["ga2"], g["gao"]])          # (3, cycles, 2 halves, 18)
    b = np.stack([g["gb1"], g["gb2"], g["gbo"]])
    assert (a[:, :, 0].sum(axis=0) == 1).all() and not a[:, :, 1].any()
    assert (b[:, :, 1].sum(axis=0) == 1).all() and not b[:, :, 0].any()
    assert np.array_equal(a[:, :, 0], b[:, :, 1])
    for h in (0, 1):
        assert np.array_equal(g["swp"][:, h], tr.swap) and np.array_equal(g["nswp"][:, h], ~tr.swap)
    target = np.argmax(a[:, :, 0], axis=0)                  # 0, 1, 2 = node "1", "2", "o"
    swap = tr.swap.astype(int)
    table = np.array([[destination(t, s) for s in (0, 1)] for t in "12o"])
    want = np.where(~tr.online, "vdda", np.where(tr.select, "outp", "outn"))
    assert np.array_equal(table[target, swap], want)
    # every (select, swap) state of an online element occurs, and offline with either swap
    on = tr.online
    assert all((on & (tr.select == s) & (tr.swap == w)).any() for s in (0, 1) for w in (0, 1))
    assert all((~on & (tr.swap == w)).any() for w in (0, 1))
    # the gates are those the bench drives for the same state (phase a in the first half, b in the second)
    for t, name in enumerate("12o"):
        for s in (0, 1):
            m = (target == t) & (swap == s)
            for h, phase in enumerate("ab"):
                lv = gate_levels(phase, name, s)
                for gate, v in lv.items():
                    assert (g[gate][:, h][m] == (v > 0)).all(), (name, s, phase, gate)


# ------------------------------------------------------------------------------------------------------
# The four invariants
# ------------------------------------------------------------------------------------------------------

def verdicts(tr, ref):
    """Each invariant's error (None if it holds) for tr against ref; memorylessness on tr alone, DEM off only."""
    checks = {"weights_sum": lambda: invariants.weights_sum(tr),
              "model_bits": lambda: invariants.model_bits(tr, ref),
              "swap_as_reference": lambda: invariants.swap_as_reference(tr, ref)}
    if tr.dem is False:
        checks["dem_off_memoryless"] = lambda: invariants.dem_off_memoryless(tr)
    out = {}
    for name, f in checks.items():
        try:
            f()
            out[name] = None
        except InvariantError as e:
            out[name] = e
    return out


@pytest.mark.parametrize("dem,scr", STATES, ids=STATE_IDS)
def test_invariants_hold_on_model_traces(dem, scr):
    """All four hold on a model run of each state, against a second run with the same inputs."""
    tr, ref = trace(dem, scr), Dac(dem=dem, isi_scrambling=scr, seed=SEED, n_delay=4).run(CODES)
    assert all(v is None for v in verdicts(tr, ref).values())
    invariants.check_all(tr, ref)


def test_dem_off_memoryless_across_seeds():
    """DEM-off traces with different seeds (and their different scrambling) but the same codes agree."""
    invariants.dem_off_memoryless(_run(False, True), _run(False, True, seed=0x1234), _run(False, False, seed=7))


def test_dem_off_memoryless_refuses_a_dem_on_trace():
    """A DEM-on trace is not a DEM-off trace."""
    with pytest.raises(InvariantError, match="not a DEM-off trace") as e:
        invariants.dem_off_memoryless(_run(False, False), _run(True, False))
    assert e.value.cycle == 0


def _idle(tr, pred=lambda c: True, start=50):
    """First cycle >= start with the auxiliary idle on it and both neighbours that satisfies pred."""
    return next(c for c in range(start, len(tr) - 1) if (tr.aux_for[c - 1:c + 2] < 0).all() and pred(c))


def _episode(tr, pred=lambda a, e: True):
    """(first clock, element) of the first whole episode after clock 50 that satisfies pred."""
    return next((a, e) for a, b, e in runs_of(tr.aux_for) if e >= 0 and a > 50 and b - a == 8 and pred(a, e))


def _exchange_u1_u2(tr):
    """At a q=1 cycle (not the code's first), idle, u1 selected and u2 not become u1 off, u2 on."""
    q1 = [c for c in range(len(tr)) if tr.codes[c] >> 2 == 1 and (tr.codes[:c] == tr.codes[c]).any()]
    c = next(c for c in q1 if tr.aux_for[c] < 0)
    tr.select[c, U["u1"]], tr.select[c, U["u2"]] = False, True
    tr.unary[c, 0], tr.unary[c, 1] = False, True
    return c


# Each case: a copy of a DEM-off scrambled trace (tr) and of its reference (ref) with one change; returns
# (cycle, element) the broken invariant must name. CASES[name] = (builder, broken invariant, invariants that
# must fail too because the change itself makes tr differ from its reference).
def _b0_up(tr, ref):
    c = 100                                    # code 20 (b0 = 0), the only 20 in the trace
    tr.select[c, B0] = True
    return c, None


def _b0_down(tr, ref):
    c = 200                                    # code 21 (b0 = 1), the only 21 in the trace
    tr.select[c, B0] = False
    return c, None


def _lonely_aux(tr, ref):
    c = _idle(tr, lambda c: tr.swap[c - 1, AUX] == tr.swap[c, AUX] == tr.swap[c + 1, AUX])
    tr.online[c, AUX] = True
    return c, "aux"


def _select_of_offline(tr, ref):
    a, e = _episode(tr)
    tr.select[a + 2, e] = True                 # offline: its current goes to vdda, the sum is unchanged
    return a + 2, NAMES[e]


def _swap_bit(tr, ref):
    c = _idle(tr)                              # the auxiliary is offline on both edges of c
    tr.swap[c, AUX] = ~tr.swap[c, AUX]
    return c, "aux"


def _online_flag(tr, ref):
    c = _idle(tr, lambda c: not tr.select[c, U["u9"]])
    tr.online[c, U["u9"]] = False              # unselected: the sum is unchanged
    return c, "u9"


def _aux_for(tr, ref):
    def fits(a, e):
        return not tr.select[a + 1, AUX] and e != U["u9"] and not tr.select[a + 1, U["u9"]]
    a, e = _episode(tr, fits)
    tr.aux_for[a + 1] = U["u9"]                # the auxiliary carries a 0, as unselected u9 does
    return a + 1, "aux"


def _shorter(tr, ref):
    n = len(tr) - 1
    for f in ("codes", "select", "swap", "online", "aux_for", "unary"):
        setattr(tr, f, getattr(tr, f)[:n])
    return n, None


def _memory(tr, ref):
    return _exchange_u1_u2(tr), "u1"


def _online_toggle(element):
    def build(tr, ref):
        c = _idle(tr)
        for t in (tr, ref):                    # the reference makes the same toggle: only the online rule breaks
            t.swap[c:, U[element]] = ~t.swap[c:, U[element]]
        return c, element
    return build


def _extra_toggle(tr, ref):
    a, e = _episode(tr)
    tr.swap[a + 1, e] = ~tr.swap[a + 1, e]     # toggles on the edges a->a+1 and a+1->a+2, offline on both
    return a + 1, NAMES[e]


def _missing_toggle(tr, ref):
    a, e = _episode(tr)
    tr.swap[a + 4:, e] = ~tr.swap[a + 4:, e]   # the 5th offline clock's toggle removed, later ones kept
    return a + 4, NAMES[e]


CASES = {
    "sum too high (b0 0->1)": (_b0_up, "weights_sum", {"model_bits"}),
    "sum too low (b0 1->0)": (_b0_down, "weights_sum", {"model_bits"}),
    "auxiliary online for no element": (_lonely_aux, "weights_sum", {"model_bits"}),
    "select bit flipped": (_select_of_offline, "model_bits", set()),
    "swap bit flipped": (_swap_bit, "model_bits", {"swap_as_reference"}),
    "online flag flipped": (_online_flag, "model_bits", set()),
    "aux_for changed": (_aux_for, "model_bits", set()),
    "shorter trace": (_shorter, "model_bits", {"swap_as_reference"}),
    "memory at one cycle": (_memory, "dem_off_memoryless", {"model_bits"}),
    "toggle while online (u5)": (_online_toggle("u5"), "swap_as_reference", set()),
    "toggle while online (b0)": (_online_toggle("b0"), "swap_as_reference", set()),
    "toggle the reference did not make": (_extra_toggle, "swap_as_reference", {"model_bits"}),
    "reference toggle missing": (_missing_toggle, "swap_as_reference", {"model_bits"}),
}


@pytest.mark.parametrize("case", list(CASES))
def test_planted_trace_breaks_its_invariant(case):
    """A trace with one change fails its invariant at the changed cycle and element; the others still pass."""
    build, broken, also = CASES[case]
    tr, ref = trace(False, True), trace(False, True)
    cycle, element = build(tr, ref)
    got = verdicts(tr, ref)
    err = got[broken]
    assert err is not None, f"{broken} passed on the planted trace"
    assert (err.invariant, err.cycle, err.element) == (broken, cycle, element), str(err)
    failing = {k for k, v in got.items() if v is not None}
    assert failing == {broken} | also, {k: str(v) for k, v in got.items() if v is not None}


def test_planted_memory_across_traces():
    """Memory in a second DEM-off trace (other seed, same codes) is caught at its cycle, naming trace 1."""
    other = trace(False, True, seed=0x1234)
    c = _exchange_u1_u2(other)
    invariants.weights_sum(other)
    with pytest.raises(InvariantError, match="of trace 1") as e:
        invariants.dem_off_memoryless(_run(False, True), other)
    assert (e.value.cycle, e.value.element) == (c, "u1")


def test_trim_decodes_to_one_hot_taps():
    """Trim code t selects tap t alone, for all 32 codes; a bad code raises ModelError."""
    from inscram.model import trim_taps
    taps = np.array([trim_taps(t) for t in range(32)])
    assert taps.shape == (32, 32) and (taps == np.eye(32, dtype=bool)).all()
    assert (Dac(trim=5).trim_taps() == (np.arange(32) == 5)).all()
    for bad in (32, -1, 1.0, True):
        with pytest.raises(ModelError):
            trim_taps(bad)
