"""The DAC top's full scale after the trim search (row.full_scale_error), its supply current
(row.supply_current, measured), the trim over the Monte Carlo dice and the planted fault
fault.trim_bits_swapped.

The shared run is `cells.dac.fs.run` as `make fs` runs it (the row's nine corners and the supply row's
fifteen, the 40 dice at tt, the drift), once a session. Its searches are recomputed from the curves and
readings it saved, the full scale of one corner is measured again by an independent transient, and the
worst die's reading from the search deck again by a trimmed run of its own. The verdicts and the search
are also held on constructed inputs: one corner just past the limit on each side while the others pass,
for every corner; worst-of in both orders; a missing, extra or garbled corner; a search that reads a
garbled figure or whose second reading disagrees. The search deck's control-language search runs in
ngspice on a stand-in top with given curves (both ends of the range, both neighbours) against sar_search,
and its run folders are read strictly (damaged copies fail). The fault's run applies the planted patch to
a copy of the RTL, whose decoder the bench then uses for every trim code.
"""
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cells.dac import bench as B
from cells.dac import fs as FS
from flow.corners import lib_line, write_corner_lib
from flow.ngspice_run import BenchError, run_ngspice
from flow.parse_ngspice import NgspiceOutputError
from flow.spec import load_spec
from inscram.rtl.trim_table import decoder_table
from conftest import patched_rtl, shared_run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = load_spec()
TARGET = 151.2e-6
LIMIT = 1.5
ROW_CORNERS = [FS.corner_name(c) for c in FS.row_corners(SPEC, FS.ROW_FS)]
SUPPLY_CORNERS = [FS.corner_name(c) for c in FS.row_corners(SPEC, FS.ROW_SUPPLY)]
JOBS = 8                 # make fs is the longest shared run of the suite: it gets a process a core
HANG_GUARD = 3600


def _full(folder: Path) -> dict:
    res = FS.run(folder, JOBS, int(SPEC["mc_samples_ci"]), ROOT / "rtl", B.VIEW)
    (folder / "results.json").write_text(json.dumps(res))
    return res


@pytest.fixture(scope="module")
def full(tmp_path_factory):
    return shared_run(tmp_path_factory, "dac_fs_full", _full)


# --------------------------------------------------------------------------------------------- spec
def test_the_rows_corners_and_limits_are_the_specifications():
    items = {r["id"]: r for r in __import__("flow.spec", fromlist=["load_items"]).load_items()["binding"]}
    assert SPEC["binding"]["row.full_scale_error"]["limit"] == items["row.full_scale_error"]["limit"]
    assert SPEC["binding"]["row.supply_current"]["limit"] == items["row.supply_current"]["limit"]
    assert len(ROW_CORNERS) == 9 and len(SUPPLY_CORNERS) == 15
    assert set(ROW_CORNERS) == {f"{m}_{r}" for m in ("tt", "ss", "ff") for r in ("low", "nominal", "high")}


# ------------------------------------------------------------------------------------------- search
def _curve(start, ratio=1.0163):
    return [start * ratio ** k for k in range(32)]


@pytest.mark.parametrize("start", [100e-6, 110e-6, 120e-6, 125.5e-6, 140e-6])
def test_search_finds_the_nearest_code_of_a_rising_curve(start):
    c = _curve(start)
    s = FS.sar_search(lambda k: c[k], TARGET)
    best = min(range(32), key=lambda k: abs(c[k] - TARGET))
    assert s.code == best
    assert s.fs == c[best]
    assert len(s.visited) <= 7 and not s.out_of_codes


def test_search_picks_the_nearer_of_two_neighbours_in_both_orders():
    # the target sits 30 % / 70 % of a step above code 12: code 12, then the other way round: code 13
    for frac, want in ((0.3, 12), (0.7, 13)):
        c = [TARGET * (1 + 0.016 * (k - 12 - frac)) for k in range(32)]
        assert FS.sar_search(lambda k: c[k], TARGET).code == want


def test_search_reports_a_die_out_of_codes_at_both_ends():
    high = _curve(160e-6)
    s = FS.sar_search(lambda k: high[k], TARGET)
    assert s.code == 0 and s.out_of_codes
    low = _curve(80e-6)
    s = FS.sar_search(lambda k: low[k], TARGET)
    assert s.code == 31 and s.out_of_codes


def test_search_on_two_unequal_curves_in_both_orders():
    """Two dice with unequal curves (different start and step) searched one after the other, in both
    orders: each gets its own nearest code, and the order does not change either."""
    a, b = _curve(118e-6, 1.016), _curve(131e-6, 1.0125)
    want = {n: min(range(32), key=lambda k: abs(c[k] - TARGET)) for n, c in (("a", a), ("b", b))}
    for order in (("a", a), ("b", b)), (("b", b), ("a", a)):
        got = {n: FS.sar_search(lambda k, c=c: c[k], TARGET).code for n, c in order}
        assert got == want and want["a"] != want["b"]


def test_a_falling_curve_runs_out_of_codes():
    """A full scale that falls with the code (a reversed trim) sends the search to an end with the full
    scale on the wrong side of the target: reported out of codes."""
    c = list(reversed(_curve(120e-6)))
    s = FS.sar_search(lambda k: c[k], TARGET)
    assert s.out_of_codes and (s.code <= 1 or s.code >= 30)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1e-6, 0.0, "x"])
def test_search_fails_on_a_garbled_measurement(bad):
    c = _curve(120e-6)
    with pytest.raises(FS.SearchError):
        FS.sar_search(lambda k: bad if k == 16 else c[k], TARGET)


def test_a_second_reading_that_disagrees_leaves_the_search_undecided():
    s = FS.Search(code=5, fs=151.0e-6)
    FS.check_remeasure(s, 151.0e-6 * (1 + 0.9 * FS.REMEASURE_TOLERANCE), "x")
    for f in (1 + 1.1 * FS.REMEASURE_TOLERANCE, 1 - 1.1 * FS.REMEASURE_TOLERANCE):
        with pytest.raises(FS.SearchError, match="undecided"):
            FS.check_remeasure(s, 151.0e-6 * f, "x")
    with pytest.raises(FS.SearchError):
        FS.check_remeasure(s, float("nan"), "x")


# ------------------------------------------------------------------------------------------ verdict
def _after(errors: dict) -> dict:
    return {c: TARGET * (1 + errors.get(c, 0.2) / 100) for c in ROW_CORNERS}


def test_all_corners_inside_pass():
    v = FS.judge_fs(_after({}), SPEC)
    assert v.ok and not v.bad and set(v.errors) == set(ROW_CORNERS)


@pytest.mark.parametrize("corner", ROW_CORNERS)
@pytest.mark.parametrize("err", [LIMIT + 0.001, -(LIMIT + 0.001)])
def test_one_corner_just_past_the_limit_fails_alone(corner, err):
    v = FS.judge_fs(_after({corner: err}), SPEC)
    assert not v.ok and v.bad == [corner]
    inside = FS.judge_fs(_after({corner: math.copysign(LIMIT - 0.001, err)}), SPEC)
    assert inside.ok


def test_worst_corner_in_both_orders():
    a = {"tt_low": 0.3, "ss_high": -1.2}
    for order in (list(a.items()), list(reversed(a.items()))):
        after = {c: TARGET * 1.001 for c in ROW_CORNERS}
        for c, e in order:
            after[c] = TARGET * (1 + e / 100)
        v = FS.judge_fs(after, SPEC)
        assert v.worst[0] == "ss_high" and v.worst[1] == pytest.approx(-1.2)


def test_missing_extra_and_garbled_corners_fail():
    after = _after({})
    del after["ff_high"]
    assert not FS.judge_fs(after, SPEC).ok
    after = _after({})
    after["sf_nominal"] = TARGET
    assert not FS.judge_fs(after, SPEC).ok
    after = _after({})
    after["tt_nominal"] = float("nan")
    assert not FS.judge_fs(after, SPEC).ok


def _idd(worst: dict) -> dict:
    base = np.full(64, 100e-6)
    out = {}
    for c in SUPPLY_CORNERS:
        cur = base.copy()
        if c in worst:
            cur[17] = worst[c]
        out[c] = cur
    return out


@pytest.mark.parametrize("corner", ["tt_nominal", "fs_high", "ss_low"])
def test_supply_one_corner_just_past_fails_alone(corner):
    v = FS.judge_supply(_idd({corner: 260.01e-6}), SPEC)
    assert not v.ok and v.worst[corner] == (pytest.approx(260.01e-6), 17)
    assert FS.judge_supply(_idd({corner: 259.99e-6}), SPEC).ok


def test_supply_largest_and_monte_carlo_worst_in_both_orders():
    """The largest supply current over the corners and the worst trimmed error over the dice, each on two
    unequal entries given in both orders: the same one is reported."""
    for order in (("tt_low", "fs_high"), ("fs_high", "tt_low")):
        idd = _idd({})
        res = {"idd": {}}
        for c in order:
            res["idd"][c] = idd[c]
        for c in SUPPLY_CORNERS:
            res["idd"].setdefault(c, idd[c])
        res["idd"]["tt_low"] = np.full(64, 150e-6)
        res["idd"]["fs_high"] = np.full(64, 151e-6)
        v = FS.judge_supply(res["idd"], SPEC)
        res["idd"] = {c: list(x) for c, x in res["idd"].items()}
        assert FS.supply_table(res, v)[-1].startswith(f"{FS.ROW_SUPPLY}: largest 151.00 uA at fs_high")
    for seeds in (("3", "7"), ("7", "3")):
        after = {s: TARGET * (1 + e) for s, e in zip(seeds, (0.004, -0.006) if seeds[0] == "3" else (-0.006, 0.004))}
        res = {"mc_after": after, "mc_searches": {s: {"code": 16, "out_of_codes": False} for s in seeds}}
        assert "worst -0.600 % (seed 7)" in FS.mc_table(res, TARGET)[0]


def test_supply_missing_corner_and_short_list_fail():
    idd = _idd({})
    del idd["sf_low"]
    assert not FS.judge_supply(idd, SPEC).ok
    idd = _idd({})
    idd["tt_low"] = idd["tt_low"][:63]
    assert not FS.judge_supply(idd, SPEC).ok


def test_a_met_row_that_misses_fails_the_run_and_an_unmet_one_does_not():
    fv = FS.judge_fs(_after({"ss_low": 1.6}), SPEC)
    fv.met = True
    assert FS.final_verdict(fv, None)[0] == 1
    fv.met = False
    assert FS.final_verdict(fv, None)[0] == 0


# ------------------------------------------------------------------------------------ bench pieces
def test_tap_levels_follow_the_decoder_table():
    table = [1 << c for c in range(32)]
    lv = B.tap_levels(table, 7)
    assert [k for k, v in lv.items() if v] == ["t7"] and lv["t7"] == 1.8
    assert B.tap_alters(table, 7) == ["alter vt7 dc=1.8"]
    with pytest.raises(BenchError):
        B.tap_levels(table, 32)
    with pytest.raises(BenchError):
        B.tap_levels(table[:31], 3)


def test_states_deck_refuses_bad_plans():
    table = [1 << c for c in range(32)]
    with pytest.raises(BenchError):
        B.states_deck("*", [1, 1], table, [0, 63], [0, 0], True)
    with pytest.raises(BenchError):
        B.states_deck("*", [0], table, [0, 64], [0, 0], False)
    with pytest.raises(BenchError):
        B.states_deck("*", [0], table, [0, 63], [0], False)
    with pytest.raises(BenchError):
        B.states_deck("*", [1], table, [0, 63], {2: 5}, True)
    with pytest.raises(BenchError):
        B.states_deck("*", [3], table, [0, 63], {3: 5}, False)


def _states_folder(tmp_path, seeds=(1, 2), n=2, done=True, tweak=None):
    d = tmp_path / "run"
    d.mkdir()
    log = [f"INSCRAM-DAC SAMPLE {s}" for s in seeds] + ([B.DONE] if done else [])
    (d / "ngspice.log").write_text("\n".join(log) + "\n")
    for k, s in enumerate(seeds):
        lines = [f"BEGIN inscram-bench {B.STATES}"]
        for i in range(n):
            lines += [f"i{i} = {(-1) ** (i + 1) * (75e-6 + k * 1e-7):.9e}", f"s{i} = {1e-4:.3e}", f"d{i} = 9.0e-05"]
        lines.append(f"END inscram-bench {B.STATES}")
        text = "\n".join(lines) + "\n"
        if tweak:
            text = tweak(s, text)
        (d / f"states_{s}").write_text(text)
    return d


def test_collect_states_reads_a_good_folder(tmp_path):
    res = B.collect_states(_states_folder(tmp_path), [1, 2], 2)
    assert res[2]["idiff"][1] == pytest.approx(75.1e-6)


@pytest.mark.parametrize("damage", ["truncated", "missing", "no_done", "sense_off", "same_die", "garbled", "extra_seed"])
def test_collect_states_fails_on_a_damaged_folder(tmp_path, damage):
    tweak = None
    if damage == "truncated":
        tweak = lambda s, t: t.split("d1")[0] if s == 2 else t
    elif damage == "sense_off":
        tweak = lambda s, t: t.replace("s1 = 1.000e-04", "s1 = -4.0e-02") if s == 1 else t
    elif damage == "same_die":
        tweak = lambda s, t: t.replace("7.510000000e-05", "7.500000000e-05")
    elif damage == "garbled":
        tweak = lambda s, t: t.replace("d0 = 9.0e-05", "d0 = 9.0e-0x") if s == 2 else t
    d = _states_folder(tmp_path, done=damage != "no_done", tweak=tweak)
    if damage == "missing":
        (d / "states_2").unlink()
    seeds = [1, 2, 3] if damage == "extra_seed" else [1, 2]
    with pytest.raises((NgspiceOutputError, FileNotFoundError)):
        B.collect_states(d, seeds, 2)


def test_search_deck_refuses_bad_plans():
    table = [1 << c for c in range(32)]
    with pytest.raises(BenchError):
        B.search_deck("*", [1, 1], table, TARGET, True)
    with pytest.raises(BenchError):
        B.search_deck("*", [3], table, TARGET, False)
    with pytest.raises(BenchError):
        B.search_deck("*", [1], table, 151.2, True)
    with pytest.raises(BenchError):
        B.search_deck("*", [1], table[:31], TARGET, True)


def test_search_deck_levels_follow_the_decoder_table():
    """Each tap line's level vector is the decoder's level at codes 0..31 (code k selects tap 31 - k
    here): a swapped table reaches the deck."""
    table = [1 << (31 - c) for c in range(32)]
    deck = B.search_deck("*", [1, 2], table, TARGET, True)
    lv = {ln.split()[1]: [float(x) for x in ln.split()[3:]] for ln in deck.splitlines() if ln.startswith("compose")}
    assert len(lv) == 32 and all(len(v) == 32 for v in lv.values())
    for c in range(32):
        assert [p for p, v in lv.items() if v[c]] == [f"lv_t{31 - c}"] and lv[f"lv_t{31 - c}"][c] == 1.8
    assert deck.count("mc_source") == 2 and deck.count("remcirc") == 2
    assert f"let target = {TARGET:.12e}" in deck


def _search_folder(tmp_path, plan=None, done=True, tweak=None, log_extra=()):
    """A finished search run written by hand: plan {seed: (codes read in order, chosen, FS of each)}."""
    plan = plan or {1: ([16, 8, 12, 14, 15], 15, [153.7e-6, 135.6e-6, 144.5e-6, 148.9e-6, 151.3e-6]),
                    2: ([16, 8, 12, 14, 15, 13], 13, [155.0e-6, 136.1e-6, 145.0e-6, 152.0e-6, 153.5e-6, 150.9e-6])}
    d = tmp_path / "run"
    d.mkdir()
    log = []
    for s, (codes, chosen, fss) in plan.items():
        log += [f"INSCRAM-DAC SEARCH {s} READS {len(codes)} CODE {chosen}", f"INSCRAM-DAC SAMPLE {s}"]
        for k, (c, f) in enumerate(zip(codes, fss)):
            text = "\n".join([f"BEGIN inscram-bench {B.SEARCH}", f"tcode = {c:.6e}", f"i0 = {-f / 2:.9e}",
                              "s0 = 1.0e-04", "d0 = 9.0e-05", f"i1 = {f / 2:.9e}", "s1 = 1.0e-04", "d1 = 9.5e-05",
                              f"END inscram-bench {B.SEARCH}"]) + "\n"
            (d / f"search_{s}_{k}").write_text(tweak(s, k, text) if tweak else text)
    log += list(log_extra) + ([B.DONE] if done else [])
    (d / "ngspice.log").write_text("\n".join(log) + "\n")
    return d


def test_collect_search_reads_a_good_folder(tmp_path):
    res = B.collect_search(_search_folder(tmp_path), [1, 2])
    assert res[1]["code"] == 15 and res[1]["visited"][0] == (16, pytest.approx(153.7e-6))
    assert res[2]["idiff"][1] - res[2]["idiff"][0] == pytest.approx(150.9e-6)
    assert res[2]["idd"][1] == pytest.approx(9.5e-5)


@pytest.mark.parametrize("damage", ["missing_reading", "extra_reading", "code_twice", "chosen_not_read",
                                    "sense_off", "no_search_line", "search_twice", "no_done", "garbled",
                                    "code_not_integer", "same_die"])
def test_collect_search_fails_on_a_damaged_folder(tmp_path, damage):
    tweak, plan, extra = None, None, ()
    if damage == "code_twice":
        plan = {1: ([16, 8, 8], 8, [153.7e-6, 135.6e-6, 135.6e-6]), 2: ([16], 16, [150e-6])}
    elif damage == "chosen_not_read":
        plan = {1: ([16, 8], 9, [153.7e-6, 135.6e-6]), 2: ([16], 16, [150e-6])}
    elif damage == "sense_off":
        tweak = lambda s, k, t: t.replace("s1 = 1.0e-04", "s1 = 3.1e-02") if (s, k) == (2, 3) else t
    elif damage == "garbled":
        tweak = lambda s, k, t: t.replace("d1 = 9.5e-05", "d1 = 9.5e-0x") if (s, k) == (1, 0) else t
    elif damage == "code_not_integer":
        tweak = lambda s, k, t: t.replace("tcode = 8.000000e+00", "tcode = 8.500000e+00") if s == 1 else t
    elif damage == "same_die":
        plan = {1: ([16], 16, [150e-6]), 2: ([16], 16, [150e-6])}
    elif damage == "search_twice":
        extra = ("INSCRAM-DAC SEARCH 1 READS 5 CODE 15",)
    d = _search_folder(tmp_path, plan, done=damage != "no_done", tweak=tweak, log_extra=extra)
    if damage == "missing_reading":
        (d / "search_2_3").unlink()
    elif damage == "extra_reading":
        (d / "search_1_5").write_text((d / "search_1_4").read_text())
    elif damage == "no_search_line":
        (d / "ngspice.log").write_text((d / "ngspice.log").read_text().replace("INSCRAM-DAC SEARCH 2 READS 6 CODE 13\n", ""))
    with pytest.raises((NgspiceOutputError, FileNotFoundError)):
        B.collect_search(d, [1, 2])


def _stub_dut(path: Path, curve) -> Path:
    """A stand-in for inscram_dac with its ports and the hierarchy the deck reads (the loads' body
    resistors, the loop's sense line): the full scale at trim code k is curve[k] (tap k high, the
    identity decoder table), Idiff = +FS/2 at data code 63 and -FS/2 at data code 0, read on one gate line
    whose level differs between the two codes. Ideal elements: a bench's stand-in, not a design."""
    from cells.array.bench import gate_levels
    from cells.dac.design import DAC_PORTS
    lo, hi = gate_levels(0), gate_levels(63)
    g = next(p for p in lo if hi[p] > lo[p])
    mid = (lo[g] + hi[g]) / 2
    fs = " + ".join(f"{curve[k]:.9e}*v(t{k})/1.8" for k in range(32))
    path.write_text("\n".join([
        ".subckt stub_body a", "rbody a 0 1k", ".ends",
        ".subckt stub_load a", "x0 a stub_body", ".ends",
        ".subckt stub_array ap an", "xrlp ap stub_load", "xrln an stub_load", ".ends",
        ".subckt stub_loop vref", "rs vref sense 1", "rg sense 0 1g", ".ends",
        f".subckt inscram_dac {' '.join(DAC_PORTS)}",
        f"bp ap vss v = (v({g}) > {mid:g} ? 250 : -250) * ({fs})",
        f"bn an vss v = (v({g}) > {mid:g} ? -250 : 250) * ({fs})",
        "xarray ap an stub_array", "xloop vref stub_loop", "rdd vdda vss 1meg", ".ends", ""]))
    return path


@pytest.mark.parametrize("name,curve", [
    ("rising_a", _curve(120e-6)), ("rising_b", _curve(131e-6, 1.0125)),
    ("nearer_is_the_lower", [TARGET * (1 + 0.016 * (k - 12.3)) for k in range(32)]),
    ("nearer_is_the_upper", [TARGET * (1 + 0.016 * (k - 12.7)) for k in range(32)]),
    ("above_at_code_0", _curve(160e-6)), ("below_at_code_31", _curve(80e-6)),
    ("falling", list(reversed(_curve(120e-6))))])
def test_search_deck_in_ngspice_against_the_testers_search(tmp_path, name, curve):
    """The search deck's control-language search in ngspice on a stand-in top whose full scale at each
    code is given: the codes read, their order, the chosen code and out-of-codes are sar_search's on the
    same curve, at both ends of the range and for each of the two neighbours."""
    table = [1 << c for c in range(32)]
    want = FS.sar_search(lambda k: curve[k], TARGET)
    run = tmp_path / "run"       # run_search's steps but prepare (it asks for the kit's devices)
    run.mkdir()
    _stub_dut(run / "dut.spice", curve)
    run_ngspice(B.search_deck("* the stand-in holds no kit device", [0], table, TARGET, False), run,
                timeout=HANG_GUARD, deck_name="search.cir", label="search deck on a stand-in")
    res = B.collect_search(run, [0])[0]
    assert [c for c, _ in res["visited"]] == [c for c, _ in want.visited]
    assert [f for _, f in res["visited"]] == pytest.approx([f for _, f in want.visited], rel=1e-6)
    assert res["code"] == want.code
    got = FS.replay_search(res, TARGET, name)
    assert got.out_of_codes == want.out_of_codes
    assert got.out_of_codes == (name in ("above_at_code_0", "below_at_code_31", "falling"))
    assert {"nearer_is_the_lower": 12, "nearer_is_the_upper": 13, "above_at_code_0": 0,
            "below_at_code_31": 31}.get(name, res["code"]) == res["code"]


def test_the_decks_search_is_replayed_by_the_testers_search():
    """A deck's readings that follow sar_search pass; a deck that read another code, read one more or one
    fewer, or chose another code (the other neighbour: the nearer-of-two test the wrong way round) fails."""
    c = [TARGET * (1 + 0.016 * (k - 15.3)) for k in range(32)]       # code 15 nearest
    good = FS.sar_search(lambda k: c[k], TARGET)
    deck = {"visited": [tuple(v) for v in good.visited], "code": good.code}
    assert FS.replay_search(deck, TARGET, "x").code == 15
    bad = [dict(deck, visited=[(17, c[17])] + deck["visited"][1:]),
           dict(deck, visited=deck["visited"] + [(3, c[3])]),
           dict(deck, visited=deck["visited"][:-1]),
           dict(deck, code=16)]
    for d in bad:
        with pytest.raises(FS.SearchError):
            FS.replay_search(d, TARGET, "x")


def test_load_ports_are_led_out_once():
    text = B.with_dac_load_ports(B.VIEW.read_text())
    assert " rtp rtn" in text
    with pytest.raises(BenchError):
        B.with_dac_load_ports(B.VIEW.read_text().replace(".SUBCKT inscram_dac", ".SUBCKT inscram_dax"))


# --------------------------------------------------------------------------------------- the run
def test_row_and_supply_over_their_corners(full):
    folder, res = full
    fv = FS.judge_fs(FS.row_figures(res["after"], SPEC), SPEC)
    lines = FS.fs_table(res, fv)
    print("\n".join(lines))
    assert set(res["after"]) >= set(ROW_CORNERS)
    if SPEC["binding"]["row.full_scale_error"]["met"] is True:
        assert fv.ok, "row.full_scale_error is met and now misses:\n" + "\n".join(lines)
    sv = FS.judge_supply(res["idd"], SPEC)
    print("\n".join(FS.supply_table(res, sv)))
    assert not sv.problems
    if SPEC["binding"]["row.supply_current"]["met"] is True:
        assert sv.ok


def test_searches_and_errors_recomputed_from_the_saved_curves(full):
    _, res = full
    for name, curve in res["curves"].items():
        s = FS.sar_search(lambda k: curve[k], res["target"])
        assert s.code == res["searches"][name]["code"]
        assert abs(res["after"][name] / curve[s.code] - 1) <= FS.REMEASURE_TOLERANCE
        assert all(b > a for a, b in zip(curve, curve[1:])), f"{name}: the full scale does not rise with the code"
    for seed, srch in res["mc_searches"].items():
        read = dict(map(tuple, srch["visited"]))
        again = FS.sar_search(lambda k: read[k], res["target"])
        assert again.code == srch["code"] and [list(v) for v in again.visited] == [list(v) for v in srch["visited"]]
        assert res["mc_after"][seed] == read[srch["code"]]
    assert len(res["mc_after"]) == int(SPEC["mc_samples_ci"])
    print("\n".join(FS.mc_table(res, res["target"]) + FS.drift_lines(res)))


def test_full_scale_of_one_corner_against_an_independent_transient(full, tmp_path):
    """The independent transient (plain sources, loads read through 0 V sources, gear, longer holds) at
    tt_nominal's chosen code agrees with the re-measured full scale within 0.2 %: a factor of 2, swapped
    outputs (a sign) or the other edge of the step (code 0 for 63) are far outside."""
    _, res = full
    code = res["searches"]["tt_nominal"]["code"]
    table = decoder_table(ROOT / "rtl", run_dir=tmp_path / "rtl")
    lib = write_corner_lib(tmp_path / "corners.lib.spice")
    v = B.run_tran(B.VIEW, lib_line(lib, "tt", "nominal"), code, table, tmp_path / "tran", HANG_GUARD)
    fs_tran = v["i63"] - v["i0a"]
    fs = res["after"]["tt_nominal"]
    print(f"tt_nominal code {code}: FS {fs * 1e6:.4f} uA (bench), {fs_tran * 1e6:.4f} uA (transient)")
    assert abs(fs_tran / fs - 1) < 2e-3
    assert abs(v["i0b"] / v["i0a"] - 1) < 1e-3            # back to code 0: the same level
    assert abs(2 * fs_tran / fs - 1) > 0.5                 # a factor of 2 would be caught
    assert abs(-fs_tran / fs - 1) > 0.5                    # a swapped output (a sign) would be caught
    assert v["i63"] > 0 > v["i0a"]


def test_a_dies_search_reading_against_a_trimmed_run_of_its_own(full, tmp_path):
    """The worst die's reading at its chosen code, from the search deck, against the trimmed deck at that
    code (a run of its own: one die, data codes 0 and 63): the same transient, so the same full scale to
    1e-6; code 0 for 63 (a sign), a factor of 2 or the neighbour code's reading are far outside."""
    _, res = full
    target = res["target"]
    seed = max(res["mc_after"], key=lambda s: abs(res["mc_after"][s] / target - 1))
    srch = res["mc_searches"][seed]
    table = decoder_table(ROOT / "rtl", run_dir=tmp_path / "rtl")
    lib = write_corner_lib(tmp_path / "corners.lib.spice")
    r = B.run_trimmed(B.VIEW, lib_line(lib, "tt", "nominal", mismatch=True), {int(seed): srch["code"]}, table,
                      tmp_path / "trimmed", HANG_GUARD, True, data_codes=(0, 63))[int(seed)]
    fs = float(r["idiff"][1] - r["idiff"][0])
    got = res["mc_after"][seed]
    print(f"seed {seed} code {srch['code']}: FS {got * 1e6:.5f} uA (search deck), {fs * 1e6:.5f} uA (trimmed run)")
    assert abs(fs / got - 1) < 1e-6
    assert r["idiff"][1] > 0 > r["idiff"][0]
    assert abs(2 * fs / got - 1) > 0.5 and abs(-fs / got - 1) > 0.5
    others = [f for c, f in srch["visited"] if c != srch["code"]]
    assert all(abs(f / got - 1) > 5e-3 for f in others)      # a step of the trim is about 1.6 %


# ------------------------------------------------------------------------------------- planted fault
def test_fault_trim_bits_swapped_fails_the_full_scale_row(tmp_path_factory):
    """The RTL decoder with bits 0 and 1 swapped (tests/cases/rtl/trim_bits_swapped.patch, on a copy):
    the same search over the same nine corners, each code through the patched decoder, must fail
    row.full_scale_error at one corner at least."""
    def make(folder):
        rtl = patched_rtl(folder, CASES / "rtl" / "trim_bits_swapped.patch")
        res = FS.run(folder / "run", JOBS, 0, rtl, B.VIEW, rows_only=True)
        return res
    _, res = shared_run(tmp_path_factory, "dac_fs_fault_trim_bits_swapped", make)
    v = FS.judge_fs(res["after"], SPEC)
    print("\n".join(FS.fs_table(res, v)))
    assert not v.ok and v.bad, "the swapped trim bits were not caught by row.full_scale_error"
