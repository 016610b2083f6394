"""The switch driver's sign-off (`make signoff BLOCK=driver`) on its clean layout, and the planted damage
that its steps must catch, each applied to a copy.

What runs:
- The clean sign-off once for the session (conftest.shared_run), the command as a user runs it:
  `python3 -m flow.signoff --block driver --run DIR --jobs 5`: layout (signoff/build_layout.sh DIR
  driver), layout_check (`python3 -m cells.driver.layoutcheck --gds GDS --top inscram_drv`), magic_drc
  (flow/parse_magic.py, style drc(full)), klayout_drc (flow/parse_klayout.py, the block's
  klayout_groups), lvs (signoff/extract_lvs.sh, signoff/lvs.sh, flow/parse_netgen.py), pex
  (signoff/extract_rc.sh), then cells.driver.bench on the schematic view and on the extracted netlist at
  tt ss ff sf fs, one table. Its exit status, every step's PASS, and drv.edge, drv.crossing and
  drv.cell_settle of both views at the five corners inside the specification's limits (read from
  spec/inscram.yaml through flow.spec); the extracted view's figures are printed beside the schematic's.
- Each layout patch of tests/cases/driver_faults/ is applied by `apply_planted_patch` to a copy of
  cells/, signoff/, flow/, inscram/ and spec/, the copy's cells/driver/layout.py is built by the copy's
  signoff/build_layout.sh, and only the steps named for it run, once a session each (shared_run): the
  sign-off's own step functions of flow/signoff.py (step_magic_drc, step_klayout_drc, step_lvs, with
  the committed schematic view), so a step's message here is the one the sign-off prints; the layout
  check through cells.driver.layoutcheck's main(), its command line in this process (the module imports
  the unit cell's sizing, some 18 s of CPU a process; the sign-off runs the same main() as
  `python3 -m cells.driver.layoutcheck --gds GDS --top inscram_drv`).
- The schematic patch is applied to a copy of cells/driver/inscram_drv.spice, and step_lvs compares the
  clean sign-off's layout with it.
- The clean sign-off's layout through step_lvs once more into a folder of its own, the reference of the
  W cases; the layout check's command line on a missing file, on two damaged copies of the clean GDS
  and on a cell name the GDS lacks.

The cases (patch: what it plants; the step that must catch it):
- fault.layout_net_open (layout_net_open.patch): the via2 from ga1's metal2 line (from its output
  inverter's drains) to its metal3 pin is not drawn: the pin reaches no device. lvs must fail with a
  verdict of fail (lvs.sh exit 1): netgen reports `Top level cell failed pin matching.` (the pin ga1
  against `(no matching pin)`), with netgen's lines `Cell inscram_drv (0) disconnected node: ga1` and
  `Netlists match uniquely with port errors.`, each a reason of flow/parse_netgen.py's verdict of fail.
- fault.layout_net_short (layout_net_short.patch): a metal2 piece joins d2's and doff's input lines.
  lvs fails (exit 1): one net fewer in the layout, failed pin matching, and doff missing from the
  layout's port list.
- fault.spacing_cut (spacing_cut.patch): doff's metal2 input line moved one grid step (0.005 um)
  towards dsw's: its via1 pad ends 0.135 um from dsw's line (0.14 um needed). magic_drc reports
  met2.2 and nothing else, klayout_drc m2.2 and nothing else; lvs still passes (no net changed).
- damage.lvs_wl_tolerance (lvs_w_{above,below}_{past,inside}.patch): ga1's pull-up (pfet_01v8_lvt,
  the schematic's xmp46, W 6.36 um, no parallel partner) drawn wider or narrower. The kit's netgen
  set-up gives the device a tolerance t = 0.01 on w and l, a pair a, b flagged when
  |a - b| / ((a + b) / 2) > t, which leaves W in 6.29672 .. 6.42392 um; on the 0.005 um grid the first
  values past are 6.425 um (1.0168 %) and 6.295 um (1.0273 %): lvs fails on a property error (netgen,
  resolving the three alike data paths by property value, then also pairs them wrongly: the pin table
  mismatches too); the last inside are 6.420 um (0.9390 %) and 6.300 um (0.9479 %): lvs passes.
  test_w_damage_sits_at_the_grid_edges recomputes this from the setup file and the view; each case
  reads the W that the extraction wrote, and every other device's W and L are the clean layout's.
- damage.lvs_ports_swapped (lvs_ports_swapped.patch, on a copy of the schematic view): ga1 and gb1
  swapped in the `.SUBCKT inscram_drv` line. Netgen matches the top cell's pins by name and prints a
  unique match; flow/parse_netgen.py's top-level port-order compare fails it, and nothing else.
- layout.check (pin_off_one_step.patch): gb2's output line and pin one grid step (0.005 um) off the
  switch cell's pad: the layout check exits 1 naming gb2 alone (check (b) wants each output exact on the
  grid: half a step off is past it).
- layout.check (pin_off_two_steps.patch): the same two grid steps off: the check exits 1 and its one
  failing line names gb2 and none of the seven other outputs.
- layout.check (cell_wider.patch): the cell one grid step wider than the switch row's pitch: the check
  exits 1 on the pitch, the outputs, inputs and supplies still pass.
- A missing GDS, a truncated one, one whose header is overwritten, and a cell name the GDS lacks: the
  layout check exits 2.

LISTED_MISSES: a figure of the clean sign-off that is outside its limit stays in this module, marked as
an expected miss with its reason (strict: the day it is met, the test XPASSes and fails the run, and the
listing must go), as a binding row stays on the unmet list until it is met: drv.edge on the extracted
driver at ss. Every other figure, view and corner must pass; the listed one must still be outside.

Runs at once: the sign-off's own `--jobs 5` benches; each copy's build and steps are one tool process at
a time. The one time-out here, on the whole sign-off, is a hang guard only (the sign-off's own steps and
each copy's build and steps run under flow/signoff.py's guards, a bench's on its progress count,
flow/watch.py); reaching one fails the test.
"""
import json
import math
import os
import re
import shutil
import sys
import traceback
from pathlib import Path

import pytest

from cells.driver import design as D
from conftest import apply_planted_patch, assert_signoff_passes, driver_signoff_run, shared_run
from flow import parse_netgen as pn
from flow import signoff as S
from flow.ngspice_run import logical_lines, subckt_span
from flow.spec import ROOT, block, load_spec

SPEC = load_spec()
BLK = block(SPEC, "driver")
TOP = BLK["top"]
SCH = ROOT / "cells" / "driver" / "inscram_drv.spice"
CASES = ROOT / "tests" / "cases" / "driver_faults"
SETUP = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"
FIGURES = ("drv.edge", "drv.crossing", "drv.cell_settle")
STEPS = ("layout", "layout_check", "magic_drc", "klayout_drc", "lvs", "pex", "resim")
GRID = 0.005
PU_MODEL = "sky130_fd_pr__pfet_01v8_lvt"

# layout patches and the sign-off steps run on each patched copy
LAYOUT_CASES = {
    "layout_net_open": ("lvs",),
    "layout_net_short": ("lvs",),
    "spacing_cut": ("magic_drc", "klayout_drc", "lvs"),
    "lvs_w_above_past": ("lvs",),
    "lvs_w_above_inside": ("lvs",),
    "lvs_w_below_past": ("lvs",),
    "lvs_w_below_inside": ("lvs",),
    "pin_off_one_step": ("layout_check",),
    "pin_off_two_steps": ("layout_check",),
    "cell_wider": ("layout_check",),
}
W_CASES = {"lvs_w_above_past": 6.425, "lvs_w_above_inside": 6.420,
           "lvs_w_below_past": 6.295, "lvs_w_below_inside": 6.300}          # ga1's pull-up W drawn, um
SCH_CASES = ["lvs_ports_swapped"]
PATCH_IDS = {"layout_net_open": "fault.layout_net_open", "layout_net_short": "fault.layout_net_short",
             "spacing_cut": "fault.spacing_cut", **{k: "damage.lvs_wl_tolerance" for k in W_CASES},
             "lvs_ports_swapped": "damage.lvs_ports_swapped", "pin_off_one_step": "layout.check",
             "pin_off_two_steps": "layout.check", "cell_wider": "layout.check"}

# planted cases their step does not catch (module text, "LISTED_MISSES")
LISTED_MISSES = {
    "extracted drv.edge": (
        "drv.edge on the extracted driver at ss: 208.1 ps against the 200 ps limit (the swap line swp's rising "
        "edge; the schematic's 142.2 ps). The extracted devices carry their diffusions' junction capacitance "
        "and the cell's internal wires, which the sizing's loads (the schematic's devices) do not hold: "
        "docs/driver.md, 'Layout'. The specification's status of signoff.resim lists it"),
}
# (view, corner, figure) entries of the clean sign-off outside their limits, each a listed miss above
LISTED_FIGURE_MISSES = {("extracted", "ss", "drv.edge"): "extracted drv.edge"}


def listed(key):
    """The mark of a listed miss: an expected failed assertion (any other error still fails), strict."""
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: " + LISTED_MISSES[key])


# --------------------------------------------------------------------------------------- the clean sign-off

@pytest.fixture(scope="module")
def full(tmp_path_factory):
    """The driver's sign-off as a user runs it, once for the session (conftest.driver_signoff_run, shared
    with tests/test_driver.py); (run folder, its result)."""
    run, res = driver_signoff_run(tmp_path_factory)
    print(res["stdout"])
    return run, res


def _figures(run: Path, view: str, corner: str) -> dict:
    f = run / "bench" / view / corner / "figures.json"
    assert f.is_file(), f"no figures of {view}/{corner}: {f}"
    d = json.loads(f.read_text())
    assert (d["view"], d["corner"]) == (view, corner), f
    return d["figures"]


@listed("extracted drv.edge")
def test_clean_signoff_exits_0(full):
    run, r = full
    assert r["returncode"] == 0, r["stdout"][-6000:] + r["stderr"][-3000:]
    assert_signoff_passes(r["stdout"], BLK)


def test_clean_signoff_s_steps_all_pass(full):
    """Every step passes (the benches ran on both views at every corner); the verdict's only miss is the
    listed figure (test_figures_of_both_views_at_every_corner_inside_the_limits)."""
    run, r = full
    assert r["returncode"] in (0, 1) and r["stdout"].splitlines()[-1] in ("VERDICT: PASS", "VERDICT: FAIL"), r
    assert tuple(BLK["signoff"]) == STEPS[1:]
    steps = json.loads((run / "steps.json").read_text())
    for step in STEPS:
        assert steps[step]["pass"] is True, (step, steps.get(step))
    lines = r["stdout"].splitlines()
    assert any(ln.startswith("step layout ") and " PASS " in ln for ln in lines)
    # the layout check's four checks, as the step reports them
    for what in ("pitch: ok", "outputs: ok", "inputs: ok", "supplies: ok"):
        assert what in steps["layout_check"]["detail"], steps["layout_check"]
    assert steps["magic_drc"]["detail"].startswith("0 errors (full style")
    assert steps["klayout_drc"]["detail"].startswith("0 errors, groups " + ",".join(BLK["klayout_groups"]))
    assert steps["lvs"]["detail"].startswith("match, pins and pin order, no property errors")


def test_figures_of_both_views_at_every_corner_inside_the_limits(full):
    """drv.edge, drv.crossing and drv.cell_settle of the schematic and the extracted view at the five
    corners, each finite and inside the specification's limits, and each as the sign-off's table prints
    it. The table of both views, the extracted view's row under the schematic's and their difference,
    is printed first, whatever the checks then find."""
    run, r = full
    assert tuple(BLK["figures"]) == FIGURES and BLK["views"] == ["schematic", "extracted"]
    corners = BLK["corners"]
    figs = {(view, c): _figures(run, view, c) for view in BLK["views"] for c in corners}
    out = [f"{'figure':<16} {'view':<10} " + " ".join(f"{c:>8}" for c in corners) + "  limit"]
    for fid in FIGURES:
        lim = BLK["figures"][fid]
        for view in BLK["views"]:
            out.append(f"{fid:<16} {view:<10} " + " ".join(f"{figs[view, c].get(fid, math.nan):8.4g}"
                                                          for c in corners)
                       + f"  [{lim.get('min', -math.inf):g}, {lim.get('max', math.inf):g}] {lim.get('unit', '')}")
        d = [figs["extracted", c].get(fid, math.nan) - figs["schematic", c].get(fid, math.nan) for c in corners]
        out.append(f"{fid:<16} {'ext - sch':<10} " + " ".join(f"{v:+8.3g}" for v in d))
    print("\n".join(out))
    for fid in FIGURES:
        lim = BLK["figures"][fid]
        lo, hi = lim.get("min", -math.inf), lim.get("max", math.inf)
        for view in BLK["views"]:
            vals = [figs[view, c][fid] for c in corners]
            for c, v in zip(corners, vals):
                assert isinstance(v, float) and math.isfinite(v), (fid, view, c, v)
                if (view, c, fid) in LISTED_FIGURE_MISSES:   # a listed miss: still outside, or the listing goes
                    print(f"listed miss: {fid} {view} {c} {v:.4g} outside [{lo:g}, {hi:g}]: "
                          + LISTED_MISSES[LISTED_FIGURE_MISSES[view, c, fid]])
                    assert not lo <= v <= hi, f"listed miss {(fid, view, c)} is met ({v:.4g}): remove the listing"
                    continue
                assert lo <= v <= hi, (fid, view, c, v, lo, hi)
            row = [ln for ln in r["stdout"].splitlines() if ln.startswith(fid) and f" {view} " in ln]
            assert len(row) == 1, (fid, view)
            assert all(f"{v:.4g}" in row[0] for v in vals), (row[0], vals)


# --------------------------------------------------------------------------------------- planted copies

def copy_tree(dest: Path) -> Path:
    for d in ("cells", "signoff", "flow", "inscram", "spec"):
        shutil.copytree(ROOT / d, dest / d, ignore=shutil.ignore_patterns("__pycache__", "build"))
    return dest


def layoutcheck(gds, top=TOP) -> dict:
    """cells.driver.layoutcheck's command line, in this process (its main(); `python3 -m` would import
    the unit cell's sizing, about 18 s of CPU, once more for each run): exit status, stdout, stderr."""
    import contextlib
    import io
    from cells.driver import layoutcheck as LC
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        rc = LC.main(["--gds", str(gds), "--top", top])
    return {"rc": rc, "stdout": out.getvalue(), "stderr": err.getvalue()}


def run_step(folder: Path, name: str, gds: Path) -> dict:
    """One sign-off step of flow/signoff.py on the copy's layout: {"pass", "detail"} as the sign-off
    records it (a step that raises fails with its message); the layout check: its command line's exit
    status and output (layoutcheck)."""
    if name == "layout_check":
        assert BLK["layout_check"] == "cells.driver.layoutcheck"
        return layoutcheck(gds)
    fns = {"magic_drc": lambda: S.step_magic_drc(folder, gds, TOP),
           "klayout_drc": lambda: S.step_klayout_drc(folder, gds, TOP, BLK["klayout_groups"]),
           "lvs": lambda: S.step_lvs(folder, gds.parent, SCH, TOP)}
    try:
        return {"pass": True, "detail": fns[name]()}
    except Exception as e:  # as flow/signoff.py records a step that raises
        msg = str(e) if isinstance(e, S.StepError) else "".join(traceback.format_exception_only(e)).strip()
        return {"pass": False, "detail": msg}


def layout_case(tmp_path_factory, name: str) -> dict:
    """The driver built from a copy with tests/cases/driver_faults/NAME.patch applied, and its steps;
    once a session. A build that fails raises."""
    def make(folder):
        tree = copy_tree(folder / "tree")
        before = (tree / "cells" / "driver" / "layout.py").read_text()
        apply_planted_patch(tree, CASES / f"{name}.patch")
        if (tree / "cells" / "driver" / "layout.py").read_text() == before:
            raise AssertionError(f"{name}.patch changed nothing in the layout generator")
        S.sh([tree / "signoff" / "build_layout.sh", folder / "layout", "driver"], folder / "logs" / "layout.log")
        gds = folder / "layout" / f"{TOP}.gds"
        return {"gds": str(gds), "steps": {s: run_step(folder, s, gds) for s in LAYOUT_CASES[name]}}
    folder, res = shared_run(tmp_path_factory, f"driver_signoff_{name}", make)
    res["folder"] = str(folder)
    return res


@pytest.fixture(scope="module")
def clean_lvs(tmp_path_factory, full):
    """The sign-off's clean layout through step_lvs into a folder of its own (the layout netlist that
    the damaged copies are compared with); needs only the sign-off's build."""
    run, _ = full

    def make(folder):
        return run_step(folder, "lvs", run / "layout" / f"{TOP}.gds")
    folder, res = shared_run(tmp_path_factory, "driver_signoff_clean_lvs", make)
    assert res["pass"], res["detail"]
    return folder / "lvs" / f"{TOP}.lvs.spice"


def lvs_verdict(folder) -> dict:
    folder = Path(folder)
    return pn.judge(folder / "lvs" / "lvs.rpt", folder / "lvs" / f"{TOP}.lvs.spice", SCH, TOP)


def top_net_counts(report_text: str) -> tuple[int, int]:
    """(layout, schematic) net counts of the top cell's summary table."""
    m = re.search(rf"^Subcircuit summary:\nCircuit 1: {TOP}\s*\|Circuit 2: {TOP}\s*\n(.*?)^-{{20,}}$",
                  report_text, re.M | re.S)
    assert m, "no summary table of the top cell"
    n = re.search(r"^Number of nets: (\d+)\b.*\|Number of nets: (\d+)\b", m.group(1), re.M)
    assert n, m.group(1)
    return int(n.group(1)), int(n.group(2))


def devices(netlist: Path) -> list[tuple[str, list[str], float, float]]:
    """(model, terminals, w, l) of every kit device line of the top cell of a layout netlist."""
    lines = logical_lines(Path(netlist).read_text())
    a, b = subckt_span(lines, TOP)
    out = []
    for ln in lines[a + 1:b]:
        f = ln.split()
        if f and f[0].upper().startswith("X"):
            model = next(x for x in f if x.startswith("sky130_fd_pr__"))
            k = f.index(model)
            w = float(re.search(r"\bw=([0-9.]+)", ln).group(1))
            l_ = float(re.search(r"\bl=([0-9.]+)", ln).group(1))
            out.append((model, f[1:k], w, l_))
    return out


def ga1_pullup(devs) -> tuple:
    """ga1's pull-up: the pfet_01v8_lvt with ga1 on a source / drain terminal."""
    got = [d for d in devs if d[0] == PU_MODEL and "ga1" in (d[1][0], d[1][2])]
    assert len(got) == 1, got
    return got[0]


# ======================================================================================= layout net faults

def test_layout_net_short_fails_lvs(tmp_path_factory):
    res = layout_case(tmp_path_factory, "layout_net_short")
    st = res["steps"]["lvs"]
    print(f"layout_net_short: lvs {'PASS' if st['pass'] else 'FAIL'}: {st['detail'][:1500]}")
    assert not st["pass"] and st["detail"].startswith("exit 1: "), st["detail"]
    v = lvs_verdict(res["folder"])
    assert not v["pass"]
    assert "failed pin matching" in v["reasons"], v["reasons"]
    a, b = top_net_counts((Path(res["folder"]) / "lvs" / "lvs.rpt").read_text())
    assert a - b == -1, (a, b)                                # d2 and doff are one net
    assert "doff" not in v["facts"]["layout_ports"] and "doff" in v["facts"]["schematic_ports"]


def test_layout_net_open_fails_the_lvs_step(tmp_path_factory):
    """ga1's pin cut from its inverter: the sign-off's lvs step fails, and its message names ga1."""
    res = layout_case(tmp_path_factory, "layout_net_open")
    st = res["steps"]["lvs"]
    print(f"layout_net_open: lvs {'PASS' if st['pass'] else 'FAIL'}: {st['detail'][:1500]}")
    assert not st["pass"], st["detail"]
    assert "ga1" in st["detail"], st["detail"]


def test_layout_net_open_is_an_lvs_verdict_of_fail(tmp_path_factory):
    """The same, judged: lvs.sh exits 1 (a verdict, not an unreadable report) and the verdict says the
    top cell failed pin matching, with ga1 against no pin."""
    res = layout_case(tmp_path_factory, "layout_net_open")
    st = res["steps"]["lvs"]
    assert st["detail"].startswith("exit 1: "), st["detail"]
    v = lvs_verdict(res["folder"])
    assert not v["pass"] and v["facts"]["final_result"] == "Top level cell failed pin matching."
    assert "failed pin matching" in v["reasons"], v["reasons"]
    text = (Path(res["folder"]) / "lvs" / "lvs.rpt").read_text()
    assert re.search(r"^ga1\s+\|\(no matching pin\)", text, re.M), "the pin table does not name ga1"


# ======================================================================================= fault.spacing_cut

@pytest.fixture(scope="module")
def spacing_cut(tmp_path_factory):
    return layout_case(tmp_path_factory, "spacing_cut")


def test_spacing_cut_caught_by_magic_drc(spacing_cut):
    from flow import parse_magic as pm
    st = spacing_cut["steps"]["magic_drc"]
    print(f"spacing_cut: magic_drc {'PASS' if st['pass'] else 'FAIL'}: {st['detail']}")
    assert not st["pass"] and st["detail"].startswith("Magic DRC: "), st["detail"]
    r = pm.parse_magic(Path(spacing_cut["folder"]) / "drc" / "magic_drc.rpt", top=TOP)
    assert r["style"] == "drc(full)" and r["total"] > 0
    assert set(r["rules"]) == {"Metal2 spacing < 0.14um (met2.2)"}, r["rules"]


def test_spacing_cut_caught_by_klayout_drc(spacing_cut):
    from flow import parse_klayout as pk
    st = spacing_cut["steps"]["klayout_drc"]
    print(f"spacing_cut: klayout_drc {'PASS' if st['pass'] else 'FAIL'}: {st['detail']}")
    assert not st["pass"] and st["detail"].startswith("KLayout DRC: "), st["detail"]
    d = Path(spacing_cut["folder"]) / "drc"
    r = pk.parse_klayout(d / "klayout.lyrdb", d / "klayout_drc.log", BLK["klayout_groups"], TOP)
    assert set(r["groups"]) >= set(BLK["klayout_groups"]), r["groups"]
    assert r["total"] > 0 and set(r["rules"]) == {"m2.2"}, r["rules"]


def test_spacing_cut_changes_no_net(spacing_cut):
    st = spacing_cut["steps"]["lvs"]
    assert st["pass"], st["detail"]


# ======================================================================================= damage.lvs_wl_tolerance

def netgen_tolerance(device: str) -> dict:
    """The tolerance of each property of `device` in the kit's netgen setup: the `tolerance` line of the
    block whose device list holds it."""
    for b in re.split(r"\nset devices \{\}\n", SETUP.read_text()):
        if re.search(rf"lappend devices {re.escape(device)}\n", b):
            m = re.search(r'property "-circuit1 \$dev" tolerance (.*)', b)
            assert m, f"no tolerance line for {device}"
            return {k: float(v) for k, v in re.findall(r"\{(\w+) ([0-9.eE+-]+)\}", m.group(1))}
    raise AssertionError(f"{device} not in the setup file")


def mean_delta(a: float, b: float) -> float:
    return abs(a - b) / ((a + b) / 2)


def schematic_pullup_w() -> float:
    """W of xmp46, the schematic's pull-up of ga1 (drain ga1, gate n_ga1, source and body vdda)."""
    m = re.search(r"^xmp46\n\+ ga1 n_ga1 vdda vdda \n\+ " + PU_MODEL + r"\n\+ w='([\d.]+)' l='([\d.]+)'",
                  SCH.read_text(), re.M)
    assert m, "no xmp46 in the view"
    return float(m.group(1))


def test_w_damage_sits_at_the_grid_edges():
    """Each drawn W is the grid's first value past, or last value inside, the kit's tolerance."""
    t = netgen_tolerance(PU_MODEL)["w"]
    w0 = schematic_pullup_w()
    for name, w in W_CASES.items():
        step = GRID if w > w0 else -GRID
        assert abs(round(w / GRID) * GRID - w) < 1e-9, name
        assert ("above" in name) == (w > w0), name
        if name.endswith("_past"):
            assert mean_delta(w, w0) > t >= mean_delta(w - step, w0), name
        else:
            assert mean_delta(w, w0) <= t < mean_delta(w + step, w0), name
        text = (CASES / f"{name}.patch").read_text()
        assert f"GA1_PU_DW = {w - w0:+.3f}" in text, name
        assert f"drawn {w:.3f} um wide" in text and f"{100 * mean_delta(w, w0):.4f} %" in text, name


@pytest.mark.parametrize("name", sorted(W_CASES))
def test_w_damage_against_the_lvs_tolerance(tmp_path_factory, request, name):
    res = layout_case(tmp_path_factory, name)          # built while the clean sign-off runs
    lay = Path(res["folder"]) / "lvs" / f"{TOP}.lvs.spice"
    devs, ref = devices(lay), devices(request.getfixturevalue("clean_lvs"))
    pu = ga1_pullup(devs)
    assert pu[2] == pytest.approx(W_CASES[name], abs=1e-9) and pu[3] == pytest.approx(0.35, abs=1e-9)
    assert ga1_pullup(ref)[2] == pytest.approx(schematic_pullup_w(), abs=1e-9)
    rest = sorted((m, w, l_) for m, t, w, l_ in devs if (m, t, w, l_) != pu)
    assert rest == sorted((m, w, l_) for m, t, w, l_ in ref if (m, t, w, l_) != ga1_pullup(ref))
    st = res["steps"]["lvs"]
    print(f"{name}: W {pu[2]} um: lvs {'PASS' if st['pass'] else 'FAIL'}: {st['detail'][:1500]}")
    if name.endswith("_inside"):
        assert st["pass"], st["detail"]
    else:
        assert not st["pass"] and st["detail"].startswith("exit 1: "), st["detail"]
        v = lvs_verdict(res["folder"])
        assert f"property errors were found ({TOP})" in v["reasons"], v["reasons"]
        props = [r for r in v["reasons"] if r.startswith("property mismatches: ")]
        assert len(props) == 1 and re.search(rf"w circuit1: {W_CASES[name]:g}\s+circuit2: 6\.36\s", props[0]), props


# ======================================================================================= damage.lvs_ports_swapped

def test_ports_swapped_caught_by_the_port_order_compare(full, tmp_path):
    run, _ = full
    tree = tmp_path / "tree"
    (tree / "cells" / "driver").mkdir(parents=True)
    copy = tree / "cells" / "driver" / "inscram_drv.spice"
    shutil.copy(SCH, copy)
    apply_planted_patch(tree, CASES / "lvs_ports_swapped.patch")
    assert copy.read_text() != SCH.read_text()
    folder = tmp_path / "run"
    with pytest.raises(S.StepError) as err:
        S.step_lvs(folder, run / "layout", copy, TOP)
    msg = str(err.value)
    print(f"lvs_ports_swapped: lvs FAIL: {msg[:1500]}")
    assert msg.startswith("exit 1: "), msg
    v = pn.judge(folder / "lvs" / "lvs.rpt", folder / "lvs" / f"{TOP}.lvs.spice", copy, TOP)
    # netgen matches the top cell's pins by name and reports a unique match; only the order compare objects
    assert v["facts"]["final_result"] == "Circuits match uniquely."
    assert len(v["reasons"]) == 1 and v["reasons"][0].startswith("top-level port order differs"), v["reasons"]
    assert v["facts"]["schematic_ports"][5:7] == ["gb1", "ga1"] and v["facts"]["layout_ports"] == D.PORTS


# ======================================================================================= the layout check

OTHERS = [g for g in D.QUAD + D.SWAP if g != "gb2"]


def check_of(tmp_path_factory, name: str) -> dict:
    res = layout_case(tmp_path_factory, name)
    r = res["steps"]["layout_check"]
    print(f"{name}: layout check exit {r['rc']}:\n{r['stdout']}{r['stderr']}")
    return r


def test_output_one_grid_step_off_its_pad_fails_the_layout_check(tmp_path_factory):
    r = check_of(tmp_path_factory, "pin_off_one_step")
    assert r["rc"] == 1, r
    assert any(ln.startswith("FAIL outputs: gb2: ") for ln in r["stdout"].splitlines()), r["stdout"]


def test_one_output_one_grid_step_off_is_named_alone(tmp_path_factory):
    r = check_of(tmp_path_factory, "pin_off_one_step")
    bad = [ln for ln in r["stdout"].splitlines() if ln.startswith("FAIL")]
    assert len(bad) == 1 and bad[0].startswith("FAIL outputs: gb2: "), r["stdout"]
    assert not any(f"{g}:" in bad[0] for g in OTHERS), bad


def test_one_output_two_grid_steps_off_is_named_alone(tmp_path_factory):
    """gb2 0.010 um off its pad: the layout check exits 1 with one failing line, which names gb2 at
    x = 4.180 um against its pad at 4.190 um and none of the other seven outputs; pitch, inputs and
    supplies pass."""
    from cells.array import layout as AL
    r = check_of(tmp_path_factory, "pin_off_two_steps")
    assert r["rc"] == 1 and r["stderr"] == "", r
    lines = r["stdout"].splitlines()
    bad = [ln for ln in lines if ln.startswith("FAIL")]
    pad = AL.switch_pads()["gb2"][0]
    assert bad == [f"FAIL outputs: gb2: at the top edge its metal3 is {AL.M3_W:.3f} um wide at "
                   f"x = {pad - 2 * GRID:.3f} um, the switch cell's pad is at {pad:.3f} um ({AL.M3_W} um wide)"], lines
    for ok in ("pitch: ok", "inputs: ok", "supplies: ok"):
        assert any(ln.startswith(ok) for ln in lines), (ok, lines)


def test_cell_one_grid_step_wider_fails_the_pitch(tmp_path_factory):
    from cells.array import layout as AL
    r = check_of(tmp_path_factory, "cell_wider")
    assert r["rc"] == 1 and r["stderr"] == "", r
    lines = r["stdout"].splitlines()
    bad = [ln for ln in lines if ln.startswith("FAIL")]
    assert bad == [f"FAIL pitch: the cell's box is (0.000, 0.000; {AL.SWX + GRID:.3f}, 45.345) um, not "
                   f"{AL.SWX} um wide from the origin"], lines
    for ok in ("outputs: ok", "inputs: ok", "supplies: ok"):
        assert any(ln.startswith(ok) for ln in lines), (ok, lines)


@pytest.mark.parametrize("damage", ["missing", "truncated", "header_overwritten", "no_such_cell"])
def test_unreadable_gds_exits_2(full, tmp_path, damage):
    run, _ = full
    good = (run / "layout" / f"{TOP}.gds").read_bytes()
    gds, top = tmp_path / "x.gds", TOP
    if damage == "truncated":
        gds.write_bytes(good[: len(good) // 2])
    elif damage == "header_overwritten":
        gds.write_bytes(b"\xff" * 64 + good[64:])
    elif damage == "no_such_cell":
        gds.write_bytes(good)
        top = "inscram_drv_x"
    r = layoutcheck(gds, top)
    print(f"{damage}: exit {r['rc']}: {r['stderr'].strip()}")
    assert r["rc"] == 2 and r["stdout"] == "", r
    assert r["stderr"].startswith(f"error: {gds}: "), r
    if damage == "no_such_cell":
        assert f"no cell {top!r}" in r["stderr"]
    else:
        assert "cannot read" in r["stderr"]
    if damage != "missing":
        gds.write_bytes(good)
        assert layoutcheck(gds)["rc"] == 0                    # the same file undamaged passes


# ======================================================================================= the patches

def test_patches_say_they_are_test_bugs():
    assert {p.stem for p in CASES.glob("*.patch")} == set(PATCH_IDS)
    assert set(LAYOUT_CASES) | set(SCH_CASES) == set(PATCH_IDS)
    for name, ident in PATCH_IDS.items():
        text = (CASES / f"{name}.patch").read_text()
        head = text.split("\n--- ", 1)[0]
        assert head.startswith(f"DELIBERATE TEST BUG ({ident}): "), name
        assert "+++ " not in head and "\n@@" not in head, name
        target = "cells/driver/inscram_drv.spice" if name in SCH_CASES else "cells/driver/layout.py"
        assert f"\n--- a/{target}\n+++ b/{target}\n" in text, name
        assert text.count("\n--- a/") == 1, name


def test_the_layout_step_reports_the_cell_box_of_a_block_without_a_ring(full):
    """The driver is drawn without a guard ring of its own (`guard_ring: false`): the layout step reports
    its cell box; the same GDS judged as a block that must carry a ring fails (no ring outline), so the
    ring is not silently passed over for the blocks that have one."""
    run, _ = full
    steps = json.loads((run / "steps.json").read_text())
    assert BLK["guard_ring"] is False
    assert "cell box 6.600 x 45.345 um, area 0.000299 mm2" in steps["layout"]["detail"], steps["layout"]
    gds = run / "layout" / f"{TOP}.gds"
    assert S.outline(gds, TOP, ring=False).startswith("cell box 6.600 x 45.345 um")
    with pytest.raises(S.StepError, match="no metal1 ring"):
        S.outline(gds, TOP, ring=True)


def test_the_bench_s_sign_off_form_takes_one_corner(tmp_path):
    from cells.driver import bench as B
    assert B.main(["--view", "schematic", "--corner", "tt", "ss", "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "figures.json").exists()
