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


# Every block judged on two views at tt, ss and ff: the unit cell's own figures, and the array's, whose
# limits are the binding rows' (row.dnl, row.inl: |x| <= 0.5 LSB, so min 0 and max 0.5).
JUDGED = [(name, fid) for name in ("unitcell", "array") for fid in block(load_spec(), name)["figures"]]


@pytest.mark.parametrize("name,fid", JUDGED)
@pytest.mark.parametrize("side", ["min", "max"])
def test_just_past_each_side_fails_just_inside_passes(name, fid, side):
    fig = block(load_spec(), name)["figures"][fid]
    lim = fig[side]
    past = lim - EPS if side == "min" else lim + EPS
    inside = lim + EPS if side == "min" else lim - EPS
    assert judge_value(past, fig)[0] is False
    assert judge_value(inside, fig)[0] is True
    assert judge_value(lim, fig)[0] is True


@pytest.mark.parametrize("name,fid", JUDGED)
@pytest.mark.parametrize("side", ["min", "max"])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_one_corner_failing_fails_the_block(name, fid, side, corner, view):
    blk = block(load_spec(), name)
    figs = blk["figures"]
    res = {(v, c): {f: (g["min"] + g["max"]) / 2 for f, g in figs.items()} for v in blk["views"]
           for c in blk["corners"]}
    steps = {s: {"pass": True, "detail": ""} for s in blk["signoff"]}
    assert judge_block(blk, res, steps)[0]
    lim = figs[fid][side]
    res[(view, corner)][fid] = lim - EPS if side == "min" else lim + EPS
    ok, lines = judge_block(blk, res, steps)
    assert not ok
    bad = [ln for ln in lines if ln.startswith(fid) and "FAIL" in ln]
    assert len(bad) == 1 and view in bad[0] and f"{corner}:" in bad[0]


def test_array_figures_take_the_binding_rows_limits():
    """The array's block figures are row.dnl's and row.inl's |x| <= max_abs_lsb, read from the binding rows."""
    spec = load_spec()
    figs = block(spec, "array")["figures"]
    for row in ("row.dnl", "row.inl"):
        assert figs[row]["max"] == spec["binding"][row]["limit"]["max_abs_lsb"] and figs[row]["min"] == 0.0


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


@pytest.mark.parametrize("change", ["eased", "tightened", "no_row", "row_without_abs"])
def test_a_block_figure_other_than_its_rows_limit_is_refused(tmp_path, change):
    """A block figure that names a binding row and states a limit of its own must state the row's: 0.51 or
    0.49 against row.dnl's 0.5 is refused, as is a row that does not exist or has no |x| limit."""
    import yaml
    from flow.spec import SPEC_FILE, SpecError
    data = yaml.safe_load(SPEC_FILE.read_text())
    fig = data["blocks"]["array"]["figures"]["row.dnl"]
    if change == "eased":
        fig["max"] = 0.51
    elif change == "tightened":
        fig["max"] = 0.49
    elif change == "no_row":
        fig["row"] = "row.nokit"
    else:
        fig["row"] = "row.full_scale_error"
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(SpecError):
        load_spec(path)
