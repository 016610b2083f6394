"""The array's structural layout checks (flow/layoutcheck.py, check_array): guard ring, dummy ring and
common centroid, read from the drawn geometry of the built GDS.

The clean array and each planted fault (tests/cases/array_layout/*.patch) are built once per test session
(conftest.shared_run), each in its own copy of the project's files (cells/, flow/, signoff/, inscram/,
spec/) with signoff/build_layout.sh. The unreadable, edited and constructed inputs need no build: they are
written here from the clean GDS or from numbers.
"""
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from conftest import apply_planted_patch, shared_run

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "array_layout"
sys.path.insert(0, str(REPO / "flow"))

import layoutcheck as LC  # noqa: E402
from cells.array import floorplan as FP  # noqa: E402  (the tests' cross-check only; the check reads no plan)
from cells.array import layout as AL  # noqa: E402
from cells.array.design import ELEMENTS  # noqa: E402

TOP = "inscram_array"
GROUPS = list(ELEMENTS) + ["bias"]
TREE = ("cells", "flow", "signoff", "inscram", "spec")
HANG_GUARD = 600  # seconds; a time-out is a failure
CLI = [sys.executable, str(REPO / "flow" / "layoutcheck.py")]
FAULTS = sorted(p.stem for p in CASES.glob("*.patch"))


def _build(tmp_path_factory, fault=None):
    """The array GDS built in a copy of the project's files, with the planted patch `fault` applied;
    once per session for each fault (None: the clean array)."""
    def make(folder):
        tree = folder / "tree"
        for d in TREE:
            shutil.copytree(REPO / d, tree / d, ignore=shutil.ignore_patterns("__pycache__", "build"))
        if fault:
            apply_planted_patch(tree, CASES / f"{fault}.patch")
        out = folder / "out"
        p = subprocess.run(["bash", "signoff/build_layout.sh", str(out), "array"], cwd=tree,
                           capture_output=True, text=True, timeout=HANG_GUARD, stdin=subprocess.DEVNULL)
        if p.returncode != 0:
            raise RuntimeError(f"array build ({fault or 'clean'}) exited {p.returncode}\n"
                               f"stdout:\n{p.stdout}\nstderr:\n{p.stderr}")
        gds = out / f"{TOP}.gds"
        if not gds.is_file():
            raise RuntimeError(f"array build ({fault or 'clean'}) wrote no {gds.name}")
        return str(gds)
    _, gds = shared_run(tmp_path_factory, f"array_layout_{fault or 'clean'}", make)
    return Path(gds)


@pytest.fixture(scope="session")
def clean_gds(tmp_path_factory):
    return _build(tmp_path_factory)


def cli(*args):
    return subprocess.run(CLI + [str(a) for a in args], capture_output=True, text=True,
                          timeout=HANG_GUARD, stdin=subprocess.DEVNULL)


def _names(msg):
    """The group names that appear as words in a message."""
    return {g for g in GROUPS if re.search(rf"(?<![\w.]){re.escape(g)}(?![\w.])", msg)}


# ---------------------------------------------------------------- the clean array
def test_clean_array_passes_all_three_checks(clean_gds):
    res = LC.check_array(str(clean_gds))
    for key, msg in res.items():
        print(msg)
    assert set(res) == {"guard_ring", "dummy_ring", "centroid"}
    assert res["guard_ring"].startswith("guard ring: ok")
    assert res["dummy_ring"].startswith("dummy ring: ok, 11 x 11 grid of pitch 5.900 x 5.300 um")
    assert res["centroid"].startswith(f"centroid: ok, {len(GROUPS)} groups within")
    listed = re.findall(r"(?:: |; )(\w+) \((\d+) units?\) \(([+-][\d.]+), ([+-][\d.]+)\) um", res["centroid"])
    assert [g for g, *_ in listed] == GROUPS
    assert all(float(dx) == 0 and float(dy) == 0 for _, _, dx, dy in listed)


def test_clean_array_groups_are_the_floor_plans(clean_gds):
    """The groups traced through the drawn metal are the floor plan's, unit for unit (the floor plan is
    read here only, as the expected answer)."""
    t = LC.Tile(str(clean_gds), TOP)
    groups, errors = LC.group_units(t)
    assert errors == []
    b = t.ly.cell(LC.USRC).bbox()
    plan = FP.common_centroid()
    for g in GROUPS:
        # doubled centres in dbu: twice the cell's origin plus its bounding box's two edges
        want = sorted((2 * round(AL.col_x(i) * 1000) + b.left + b.right,
                       2 * round(AL.row_y(j) * 1000) + b.bottom + b.top)
                      for i, j in FP.units_of(plan, g))
        assert sorted(groups[g]) == want, g
    assert list(groups) == GROUPS


def test_clean_array_cli_passes(clean_gds):
    p = cli(clean_gds, "--top", TOP)
    assert p.returncode == 0, p.stdout + p.stderr
    lines = p.stdout.splitlines()
    assert [ln.split(":")[0] for ln in lines] == ["guard ring", "dummy ring", "centroid"]
    assert all(": ok" in ln for ln in lines)


# ---------------------------------------------------------------- planted faults
FAILS = {"guard_ring_deleted": ("guard_ring", r"guard ring: no closed p-tap ring"),
         "ring_dummy_missing": ("dummy_ring", r"lacks a dummy at grid position\(s\) \(2, -5\) at "),
         "u8_unit_moved": ("centroid", r"beyond 0\.01 um of the array centre: u8 \(4 units\) "
                                       r"\(\+2\.9500, \+0\.0000\) um$")}
LINE = {"guard_ring": "guard ring", "dummy_ring": "dummy ring", "centroid": "centroid"}


def test_every_planted_patch_has_a_case():
    assert FAULTS == sorted(FAILS)


@pytest.mark.parametrize("fault", FAULTS)
def test_patch_says_it_is_a_test_bug(fault):
    first = (CASES / f"{fault}.patch").read_text().splitlines()[0]
    assert first.startswith(f"DELIBERATE TEST BUG (fault.{fault}): ")


@pytest.mark.parametrize("fault", sorted(FAILS))
def test_planted_fault_fails_its_check_only(tmp_path_factory, fault):
    gds = _build(tmp_path_factory, fault)
    key, pattern = FAILS[fault]
    with pytest.raises(LC.LayoutCheckError) as ei:
        LC.check_array(str(gds))
    res = ei.value.results
    print(res[key])
    assert res[key].startswith(f"FAIL {LINE[key]}: ")
    assert re.search(pattern, res[key]), res[key]
    for other in set(res) - {key}:
        assert res[other].startswith(f"{LINE[other]}: ok"), res[other]
    p = cli(gds, "--top", TOP)
    assert p.returncode == 1
    assert [ln for ln in p.stdout.splitlines() if ln.startswith("FAIL")] == [res[key]]


def test_u8_moved_fails_u8_and_only_u8(tmp_path_factory):
    t = LC.Tile(str(_build(tmp_path_factory, "u8_unit_moved")), TOP)
    judged, centre, errors = LC.centroid_offsets(t)
    assert errors == [] and list(judged) == GROUPS
    assert {g for g, v in judged.items() if not v[3]} == {"u8"}
    dx, dy, n, _ = judged["u8"]
    assert (dx, dy, n) == (Fraction("2.95"), 0, 4)
    assert all(v[:2] == (0, 0) for g, v in judged.items() if g != "u8")
    with pytest.raises(LC.LayoutCheckError) as ei:
        LC.check_array_centroid(t)
    assert _names(str(ei.value)) == {"u8"}


# ---------------------------------------------------------------- inputs that cannot be checked
def _unreadable(tmp_path, kind, clean_gds):
    f = tmp_path / f"{kind}.gds"
    if kind == "truncated":
        data = clean_gds.read_bytes()
        f.write_bytes(data[:len(data) // 2])
    elif kind == "garbled":
        f.write_bytes(b"not a layout\n" * 40)
    elif kind == "empty":
        f.write_bytes(b"")
    return f                                   # "missing": not written


@pytest.mark.parametrize("kind", ["truncated", "garbled", "empty", "missing"])
def test_unreadable_gds_fails(tmp_path, clean_gds, kind):
    f = _unreadable(tmp_path, kind, clean_gds)
    with pytest.raises(OSError):
        LC.check_array(str(f))
    p = cli(f, "--top", TOP)
    assert p.returncode == 2 and "error:" in p.stderr and p.stdout == ""


def test_wrong_top_name_fails(clean_gds):
    with pytest.raises(LC.LayoutCheckError, match="no cell 'inscram_arry'"):
        LC.check_array(str(clean_gds), top="inscram_arry")
    p = cli(clean_gds, "--top", "inscram_arry")
    assert p.returncode == 2 and "no cell" in p.stderr


def _edited(clean_gds, path, edit):
    """The clean GDS with `edit(layout, top)` applied, written to path."""
    ly = db.Layout()
    ly.read(str(clean_gds))
    edit(ly, ly.cell(TOP))
    ly.write(str(path))
    return path


def test_no_live_units_fails(tmp_path, clean_gds):
    def drop_units(ly, top):
        for inst in [i for i in top.each_inst() if i.cell.name == LC.USRC]:
            inst.delete()
    gds = _edited(clean_gds, tmp_path / "no_units.gds", drop_units)
    with pytest.raises(LC.LayoutCheckError) as ei:
        LC.check_array(str(gds))
    res = ei.value.results
    assert res["dummy_ring"] == f"FAIL dummy ring: the top cell places no live unit {LC.USRC}"
    assert res["centroid"] == f"FAIL centroid: the top cell places no live unit {LC.USRC}"
    p = cli(gds, "--top", TOP)
    assert p.returncode == 1 and "FAIL dummy ring" in p.stdout and "FAIL centroid" in p.stdout


def _drop_cm_label(ly, top):
    cell = ly.cell(LC.USRC)
    shapes = cell.shapes(ly.find_layer(69, 5))
    texts = [sh for sh in shapes.each() if sh.is_text() and sh.text_string == "cm"]
    assert len(texts) == 1
    shapes.erase(texts[0])


def _drop_switches(ly, top):
    for inst in [i for i in top.each_inst() if i.cell.name == LC.SWITCH]:
        inst.delete()


@pytest.mark.parametrize("edit,reason", [
    (_drop_cm_label, "centroid: cell inscram_usrc has 0 labels 'cm' on layer 69/20, not one"),
    (_drop_switches, "centroid: the top cell places no switch cell inscram_sw"),
], ids=["unit_without_drain_label", "no_switch_cells"])
def test_undecided_grouping_fails(tmp_path, clean_gds, edit, reason):
    gds = _edited(clean_gds, tmp_path / "edited.gds", edit)
    with pytest.raises(LC.LayoutCheckError) as ei:
        LC.check_array(str(gds))
    assert ei.value.results["centroid"] == f"FAIL {reason}"
    p = cli(gds, "--top", TOP)
    assert p.returncode == 1 and f"FAIL {reason}" in p.stdout.splitlines()


def test_open_drain_is_not_taken_for_bias(tmp_path, clean_gds):
    """A unit whose drain reaches neither a switch cell nor the vbn net fails; it is never counted as
    bias. The via2 on one u8 unit's drain pad is removed from the clean GDS."""
    plan = FP.common_centroid()
    i, j = FP.units_of(plan, "u8")[0]
    x, y = (AL.col_x(i) + AL.XCM) * 1000, (AL.row_y(j) + AL.YD) * 1000
    probe = db.Box(round(x) - 1, round(y) - 1, round(x) + 1, round(y) + 1)

    def cut(ly, top):
        shapes = top.shapes(ly.find_layer(69, 44))
        hits = [s for s in shapes.each_overlapping(probe)]
        assert len(hits) == 1
        shapes.erase(hits[0])
    gds = _edited(clean_gds, tmp_path / "open_drain.gds", cut)
    with pytest.raises(LC.LayoutCheckError) as ei:
        LC.check_array(str(gds))
    msg = ei.value.results["centroid"]
    b = db.Layout()
    b.read(str(clean_gds))
    b = b.cell(LC.USRC).bbox()
    where = f"({AL.col_x(i) + (b.left + b.right) / 2000:.3f}, {AL.row_y(j) + (b.bottom + b.top) / 2000:.3f}) um"
    assert f"the drain net of 1 unit(s) at {where} reaches no switch cell's cm landing and not the vbn " \
           "net" in msg, msg
    assert ei.value.results["dummy_ring"].startswith("dummy ring: ok")


# ---------------------------------------------------------------- the centroid judgement
F = Fraction
CENTRE = (F("37.45"), F("53.795"))       # exact inputs: the offsets below are exact
PITCH = (F("5.9"), F("5.3"))
TOL = F(str(LC.CENTROID_TOL_UM))
EPS = F("0.0001")


def _quad(offset, axis):
    """A 4-unit quad about CENTRE, one pitch out on each side, with one unit moved by 4 * offset along
    axis: its centroid is offset from CENTRE by `offset` along that axis."""
    (cx, cy), (px, py) = CENTRE, PITCH
    pts = [[cx + px, cy + py], [cx - px, cy + py], [cx - px, cy - py], [cx + px, cy - py]]
    pts[0][axis] += 4 * offset
    return [tuple(p) for p in pts]


@pytest.mark.parametrize("axis", [0, 1], ids=["x", "y"])
@pytest.mark.parametrize("sign", [1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("margin,ok", [(-EPS, True), (EPS, False)], ids=["inside", "past"])
def test_centroid_judgement_at_the_tolerance(axis, sign, margin, ok):
    offset = sign * (TOL + margin)
    judged = LC.judge_centroids({"g": _quad(offset, axis), "ref": _quad(0, axis)}, CENTRE)
    dx, dy, n, passed = judged["g"]
    assert n == 4 and passed is ok
    assert (dx, dy)[axis] == offset and (dx, dy)[1 - axis] == 0
    assert judged["ref"] == (0, 0, 4, True)
    # the same offset of a one-unit group, given as floats (taken as their shortest decimals)
    d = [0.0, 0.0]
    d[axis] = float(offset)
    single = LC.judge_centroids({"g": [(float(CENTRE[0]) + d[0], float(CENTRE[1]) + d[1])]},
                                (float(CENTRE[0]), float(CENTRE[1])))
    assert single["g"][3] is ok


def test_centroid_judgement_exactly_at_the_tolerance_passes():
    for d in ((TOL, 0), (0, -TOL), (TOL * F(3, 5), TOL * F(4, 5))):
        assert LC.judge_centroids({"g": [d]}, (0, 0))["g"][3] is True
    # a diagonal offset judged by its distance: 0.008 um in x and y is 0.0113 um away
    assert LC.judge_centroids({"g": [(0.008, 0.008)]}, (0, 0))["g"][3] is False


def test_centroid_judgement_rejects_an_empty_group():
    with pytest.raises(LC.LayoutCheckError, match="no units"):
        LC.judge_centroids({"g": []}, CENTRE)
