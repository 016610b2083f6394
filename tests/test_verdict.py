"""The verdict: limits just past on each side, one corner failing, worst values in both orders."""
import json
import math

import pytest

from flow.spec import block, load_spec
from flow.verdict import VerdictError, judge_block, judge_value, load_results, worst

BLK = block(load_spec(), "unitcell")
FIGS = BLK["figures"]
EPS = 1e-4


def good_values():
    """A value inside every limit, in the middle of its range."""
    return {fid: (f["min"] + f["max"]) / 2 for fid, f in FIGS.items()}


def all_results(values=None):
    v = values or good_values()
    return {(view, c): dict(v) for view in BLK["views"] for c in BLK["corners"]}


STEPS = {s: {"pass": True, "detail": ""} for s in BLK["signoff"]}


def test_good_block_passes():
    ok, lines = judge_block(BLK, all_results(), STEPS)
    assert ok and lines[-1] == "VERDICT: PASS"


@pytest.mark.parametrize("fid", list(FIGS))
@pytest.mark.parametrize("side", ["min", "max"])
def test_just_past_each_side_fails_just_inside_passes(fid, side):
    lim = FIGS[fid][side]
    past = lim - EPS if side == "min" else lim + EPS
    inside = lim + EPS if side == "min" else lim - EPS
    assert judge_value(past, FIGS[fid])[0] is False
    assert judge_value(inside, FIGS[fid])[0] is True
    assert judge_value(lim, FIGS[fid])[0] is True


@pytest.mark.parametrize("fid", list(FIGS))
@pytest.mark.parametrize("side", ["min", "max"])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_one_corner_failing_fails_the_block(fid, side, corner, view):
    res = all_results()
    lim = FIGS[fid][side]
    res[(view, corner)][fid] = lim - EPS if side == "min" else lim + EPS
    ok, lines = judge_block(BLK, res, STEPS)
    assert not ok
    bad = [ln for ln in lines if ln.startswith(fid) and "FAIL" in ln]
    assert len(bad) == 1 and view in bad[0] and f"{corner}:" in bad[0]


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "1.0", True])
def test_not_a_number_fails(value):
    res = all_results()
    res[("schematic", "ss")]["cell.settle"] = value
    assert not judge_block(BLK, res, STEPS)[0]


def test_missing_figure_or_corner_fails():
    res = all_results()
    del res[("extracted", "ff")]["cell.ion_error"]
    assert not judge_block(BLK, res, STEPS)[0]
    res = all_results()
    del res[("schematic", "tt")]
    assert not judge_block(BLK, res, STEPS)[0]


@pytest.mark.parametrize("step", ["magic_drc", "lvs", "resim"])
def test_failed_or_missing_step_fails(step):
    steps = dict(STEPS)
    steps[step] = {"pass": False, "detail": "x"}
    assert not judge_block(BLK, all_results(), steps)[0]
    del steps[step]
    assert not judge_block(BLK, all_results(), steps)[0]


@pytest.mark.parametrize("order", [[0.2, 4.0, 1.0], [4.0, 1.0, 0.2], [1.0, 0.2, 4.0]])
def test_worst_on_unequal_inputs_in_every_order(order):
    w = worst(order, FIGS["cell.settle"])
    assert w == {"max": 4.0, "min": 0.2}
    w = worst(order, {"max": 1})
    assert w == {"max": 4.0}
    w = worst(order, {"min": 1})
    assert w == {"min": 0.2}


@pytest.mark.parametrize("vals", [(-2.5, 0.1, 2.0), (2.0, 0.1, -2.5)])
def test_worst_reported_in_table_both_orders(vals):
    res = all_results()
    for c, v in zip(BLK["corners"], vals):
        res[("schematic", c)]["cell.ion_error"] = v
    ok, lines = judge_block(BLK, res, STEPS)
    row = [ln for ln in lines if ln.startswith("cell.ion_error") and "schematic" in ln][0]
    assert "max=2" in row and "min=-2.5" in row


def test_worst_of_nothing_raises():
    with pytest.raises(VerdictError):
        worst([], FIGS["cell.settle"])


def test_load_results_rejects_duplicates_and_garbage(tmp_path):
    a = tmp_path / "a.json"
    a.write_text(json.dumps({"view": "schematic", "corner": "tt", "figures": {"cell.settle": 1.0}}))
    b = tmp_path / "b.json"
    b.write_text(a.read_text())
    with pytest.raises(VerdictError):
        load_results([a, b])
    b.write_text("{not json")
    with pytest.raises(VerdictError):
        load_results([b])
    with pytest.raises(VerdictError):
        load_results([tmp_path / "missing.json"])
    assert load_results([a]) == {("schematic", "tt"): {"cell.settle": 1.0}}
    assert math.isfinite(load_results([a])[("schematic", "tt")]["cell.settle"])
