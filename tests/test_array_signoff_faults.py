"""Planted faults and damage on the array `inscram_array`, each applied to a copy and each caught by its
sign-off step; the clean array passes the same steps in this module, but for the extracted static
transfer: the clean extracted array's 40 seeds at tt, ss and ff are the array sign-off's resim step
(tests/test_array_signoff.py), which this module does not run again.

Steps: signoff/build_layout.sh OUT array; signoff/magic_drc.sh (judged by flow/parse_magic.py, style
drc(full)); signoff/klayout_drc.sh (flow/parse_klayout.py, with the specification's klayout_groups);
signoff/extract_lvs.sh and signoff/lvs.sh (flow/parse_netgen.py: exit 0 pass, 1 fail, 2 unreadable);
signoff/extract_rc.sh against the schematic's port list; and the static transfer of the extracted view,
DEM off, at tt over seeds 1..40 (cells/array/mc.py `run_corners`, three ngspice processes), judged on
row.dnl's limit (flow/rows.py) the way tests/test_array.py judges fault.unary_w_plus20: the row's worst
|DNL| at tt against the specification's limit.

The patches are in tests/cases/array_faults/; each says in its first line that it is a deliberate test bug
and what it breaks, and is applied by `apply_planted_patch` to a copy (cells/, signoff/, flow/, inscram/,
spec/ for a layout patch; cells/array/inscram_array.spice alone for a schematic patch):
- fault.unit_drain_open (unit_drain_open.patch): the via2 on the drain pad of u8's first unit (floor-plan
  position (-2, -4), instance u8_1) is not drawn. LVS fails (the top cell has one net more: u8_1's cm on
  its own), and the extracted static transfer fails row.dnl at code 32, where u8 turns on with three of
  its four units (the step from code 31 is about 0 LSB, a DNL near -1 LSB).
- fault.layout_net_short (layout_net_short.patch): a metal2 piece joins column 1's first two tracks, u14's
  and u13's cm. LVS fails (one net fewer).
- fault.layout_net_open (layout_net_open.patch): core row 0's vbn line is left off its spine (its via1 not
  drawn). LVS fails (one net more).
  These three are Magic-DRC clean: LVS alone sees them.
- fault.spacing_cut (spacing_cut.patch): b1's channel line moved 0.15 um up towards b0's, 0.25 um apart
  where metal3 needs 0.30 um. Magic DRC reports met3.2, KLayout DRC m3.2.
- damage.lvs_wl_tolerance (lvs_w_{above,below}_{past,inside}.patch): the unit source M1's drawn W in the
  live unit `inscram_usrc` (the schematic's 2.945 um). The kit's netgen set-up gives
  sky130_fd_pr__nfet_01v8_lvt a tolerance t = 0.01 on w and l, and netgen flags a pair a, b when
  |a - b| / ((a + b) / 2) > t (tests/test_lvs.py, module text); at 2.945 um that leaves W in
  2.91570 .. 2.97460 um. On the 0.005 um grid the first values past are 2.975 um (1.0135 %) and 2.915 um
  (1.0239 %): LVS fails on a property error of inscram_usrc; the last values inside are 2.970 um
  (0.8453 %) and 2.920 um (0.8525 %): LVS passes. test_w_damage_sits_at_the_grid_edges recomputes this
  from the setup file; each LVS test reads the W that the extraction wrote.
- damage.lvs_dummy_drain_moved (lvs_dummy_drain_moved.patch, on a copy of the schematic): M1's drain in
  `inscram_udummy` moved from cs to a new net. Netgen merges the dummy's two devices as parallel on both
  sides (they lie between cs and vss with their gates on vss; moved, between vss and a net of their own)
  and prints a unique match; flow/parse_netgen.py's dangling-net check fails it (cs and the new net reach
  one device each).
- damage.lvs_ports_swapped (lvs_ports_swapped_{top,usrc,sw}.patch, on a copy of the schematic): outp and
  outn swapped in the `.SUBCKT inscram_array` line: netgen matches top-level pins by name and prints a
  unique match, and only flow/parse_netgen.py's top-level port-order compare fails it; vbn and vcas
  swapped in `.SUBCKT inscram_usrc`, outp and outn in `.SUBCKT inscram_sw`: each fails pin matching.
Damaged reports: the parsers' own tests (tests/test_lvs.py, tests/test_layout_drc.py) feed missing,
truncated and garbled reports of every kind. Here, what is the array's own: its LVS reports cut inside the
top cell's summary or pin table (the clean one) and inside the net-mismatch listing (the one of
fault.unit_drain_open) are unreadable: NetgenParseError, and exit 2 from the parser's command line.

Runs: the clean array is built, checked and extracted once per session and each patched layout copy once
(`shared_run`). At most three tool processes (Magic, netgen, KLayout, ngspice) run at once across the
xdist workers: a tool run holds one of three slots (lock files beside the shared runs), the static bench
holds all three for its three processes. A time-out is a hang guard only and fails the test.
"""
import fcntl
import os
import re
import shutil
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

import pytest

from cells.array import mc as MC
from flow.ngspice_run import logical_lines, subckt_span
from conftest import apply_planted_patch, shared_run
from flow import parse_klayout as pk
from flow import parse_magic as pm
from flow import parse_netgen as pn
from flow.rows import Entry, judge_max_abs, row_spec
from flow.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
SCH = ROOT / "cells" / "array" / "inscram_array.spice"
TOP = "inscram_array"
CASES = ROOT / "tests" / "cases" / "array_faults"
SETUP = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"
SPEC = load_spec()
HANG_GUARD_S = 900          # one tool run; reaching it fails the test
SLOTS = 3                   # tool processes at once, over all workers
BENCH_JOBS = 3              # ngspice processes of one static run (it holds as many slots)
GRID = 0.005

# layout patches and the steps run on each patched copy
LAYOUT_CASES = {
    "unit_drain_open": ("magic", "lvs", "pex"),
    "layout_net_short": ("magic", "lvs"),
    "layout_net_open": ("magic", "lvs"),
    "spacing_cut": ("magic", "klayout"),
    "lvs_w_above_past": ("lvs",),
    "lvs_w_above_inside": ("lvs",),
    "lvs_w_below_past": ("lvs",),
    "lvs_w_below_inside": ("lvs",),
}
NET_FAULTS = {"unit_drain_open": +1, "layout_net_short": -1, "layout_net_open": +1}   # layout nets - schematic's
W_CASES = {"lvs_w_above_past": 2.975, "lvs_w_above_inside": 2.970,
           "lvs_w_below_past": 2.915, "lvs_w_below_inside": 2.920}                 # M1's W drawn, um
SWAP_CASES = ["lvs_ports_swapped_top", "lvs_ports_swapped_usrc", "lvs_ports_swapped_sw"]
SCH_CASES = SWAP_CASES + ["lvs_dummy_drain_moved"]                               # patches of the schematic
PATCH_IDS = {"unit_drain_open": "fault.unit_drain_open", "layout_net_short": "fault.layout_net_short",
             "layout_net_open": "fault.layout_net_open", "spacing_cut": "fault.spacing_cut",
             **{k: "damage.lvs_wl_tolerance" for k in W_CASES},
             **{k: "damage.lvs_ports_swapped" for k in SWAP_CASES},
             "lvs_dummy_drain_moved": "damage.lvs_dummy_drain_moved"}


class ToolRunError(Exception):
    pass


# --------------------------------------------------------------------------------------- tool slots

class Pool:
    """At most SLOTS tool processes at once over every worker of the session: slot k is an exclusive
    `flock` on `array_signoff_slot<k>.lock` in the session's shared folder. Slots are taken under a gate
    lock, so a run that needs several (the static bench) waits for them in turn and no two runs can
    each hold a part of what the other waits for."""

    def __init__(self, root: Path):
        self.root = Path(root)
        self.root.mkdir(parents=True, exist_ok=True)

    @contextmanager
    def slots(self, n: int):
        held = []
        try:
            with open(self.root / "array_signoff_slots.gate", "a") as gate:
                fcntl.flock(gate, fcntl.LOCK_EX)
                try:
                    while len(held) < n:
                        for k in range(SLOTS):
                            if len(held) == n:
                                break
                            f = open(self.root / f"array_signoff_slot{k}.lock", "a")
                            try:
                                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                                held.append(f)
                            except BlockingIOError:
                                f.close()
                        if len(held) < n:
                            time.sleep(0.2)
                finally:
                    fcntl.flock(gate, fcntl.LOCK_UN)
            yield
        finally:
            for f in held:
                fcntl.flock(f, fcntl.LOCK_UN)
                f.close()

    def run(self, cmd, cwd=None) -> subprocess.CompletedProcess:
        """One tool run in one slot, with one hang guard; a time-out raises."""
        cmd = [str(c) for c in cmd]
        with self.slots(1):
            try:
                return subprocess.run(cmd, capture_output=True, text=True, cwd=cwd, stdin=subprocess.DEVNULL,
                                      env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=HANG_GUARD_S)
            except subprocess.TimeoutExpired:
                raise ToolRunError(f"hang guard ({HANG_GUARD_S} s) reached: {' '.join(cmd)}") from None

    def must(self, cmd, cwd=None) -> subprocess.CompletedProcess:
        r = self.run(cmd, cwd)
        if r.returncode != 0:
            raise ToolRunError(f"exit {r.returncode}: {' '.join(map(str, cmd))}\n"
                               f"{r.stdout[-3000:]}\n{r.stderr[-3000:]}")
        return r


@pytest.fixture(scope="session")
def pool(tmp_path_factory):
    base = tmp_path_factory.getbasetemp()
    return Pool(base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base)


# --------------------------------------------------------------------------------------- runs

def copy_tree(dest: Path) -> Path:
    for d in ("cells", "signoff", "flow", "inscram", "spec"):
        shutil.copytree(ROOT / d, dest / d, ignore=shutil.ignore_patterns("__pycache__", "build"))
    return dest


def steps(pool: Pool, signoff: Path, folder: Path, todo) -> dict:
    """Builds the array with `signoff`'s scripts into folder/layout and runs the named steps on its GDS.
    A build or extraction that fails raises; the DRC counts and the LVS verdicts are recorded."""
    t0 = time.time()
    lay = folder / "layout"
    pool.must([signoff / "build_layout.sh", lay, "array"])
    gds = lay / f"{TOP}.gds"
    out = {"gds": str(gds)}
    if "magic" in todo:
        rpt = folder / "magic_drc.rpt"
        pool.must([signoff / "magic_drc.sh", gds, TOP, rpt])
        out["magic"] = str(rpt)
    if "klayout" in todo:
        rpt, log = folder / "klayout.lyrdb", folder / "klayout.log"
        pool.must([signoff / "klayout_drc.sh", gds, TOP, rpt, log])
        out["klayout"] = [str(rpt), str(log)]
    if "lvs" in todo:
        net = folder / "lvs" / f"{TOP}.spice"
        pool.must([signoff / "extract_lvs.sh", gds, TOP, net])
        rpt = folder / "lvs" / "lvs.txt"
        r = pool.run([signoff / "lvs.sh", net, SCH, TOP, rpt])
        out["lvs"] = {"rc": r.returncode, "out": r.stdout + r.stderr, "layout": str(net), "report": str(rpt)}
    if "pex" in todo:
        pex = folder / "pex" / f"{TOP}.pex.spice"
        r = pool.must([signoff / "extract_rc.sh", gds, TOP, pex, SCH])
        out["pex"] = {"netlist": str(pex), "out": r.stdout + r.stderr}
    out["wall_s"] = time.time() - t0
    return out


@pytest.fixture(scope="session")
def clean(tmp_path_factory, pool):
    """The clean array from the project's own files: built, both DRCs, LVS and RC extraction, once."""
    _, res = shared_run(tmp_path_factory, "array_signoff_clean",
                        lambda folder: steps(pool, SIGNOFF, folder, ("magic", "klayout", "lvs", "pex")))
    return res


def layout_case(tmp_path_factory, pool, name: str) -> dict:
    """The array built from a copy with tests/cases/array_faults/NAME.patch applied, and its steps; once."""
    def make(folder):
        patch = CASES / f"{name}.patch"
        tree = copy_tree(folder / "tree")
        before = (tree / "cells" / "array" / "layout.py").read_text()
        apply_planted_patch(tree, patch)
        if (tree / "cells" / "array" / "layout.py").read_text() == before:
            raise ToolRunError(f"{patch.name} changed nothing in the layout generator")
        return steps(pool, tree / "signoff", folder, LAYOUT_CASES[name])
    return shared_run(tmp_path_factory, f"array_signoff_{name}", make)[1]


def static_dnl(tmp_path_factory, pool, name: str, dut: str) -> dict:
    """The static transfer of an extracted array at tt over the row's seeds (1..40), three processes,
    once a session: every seed's worst DNL (value, code, seed)."""
    _, _, samples = row_spec(SPEC, "row.dnl")
    seeds = list(range(1, samples + 1))

    def make(folder):
        t0 = time.time()

        def progress(line):
            with open(folder / "progress.txt", "a") as f:
                f.write(f"{time.time() - t0:7.1f} s  {line}\n")
        with pool.slots(BENCH_JOBS):
            t1 = time.time()
            res = MC.run_corners(Path(dut), ["tt"], seeds, folder / "mc", BENCH_JOBS, progress=progress)
        MC.save_transfers(res, folder / "transfers.json")
        d, _ = MC.per_corner_entries(res, seeds)
        return {"entries": [[e.value, e.code, e.seed] for e in d["tt"]], "bench_s": time.time() - t1,
                "wall_s": time.time() - t0}
    return shared_run(tmp_path_factory, f"array_signoff_dnl_{name}", make)[1]


def judge_dnl_tt(res: dict):
    """row.dnl judged on the 40 samples at tt: the verdict, and its tt worst entry. The row's other corners
    are not run here, so the verdict must list them as missing, and nothing else."""
    _, corners, samples = row_spec(SPEC, "row.dnl")
    entries = [Entry(float(v), int(c), int(s), "tt") for v, c, s in res["entries"]]
    assert sorted(e.seed for e in entries) == list(range(1, samples + 1))
    v = judge_max_abs("row.dnl", {"tt": entries}, SPEC)
    assert v.problems == [f"corner {c}: no samples" for c in corners if c != "tt"], v.problems
    print("\n".join(ln for ln in v.lines() if ln.split()[1] == "tt"))
    w = v.worst["tt"]
    vals = [e.value for e in entries]
    print(f"worst DNL at tt over {samples} seeds: {w.value:+.4f} LSB at code {w.code}, seed {w.seed} "
          f"(limit {v.limit:g} LSB); each seed's worst from {min(vals):+.4f} to {max(vals):+.4f} LSB, at codes "
          f"{sorted({e.code for e in entries})}; bench {res['bench_s']:.0f} s wall, {BENCH_JOBS} processes")
    return v, w


# --------------------------------------------------------------------------------------- report helpers

def lvs_verdict(res: dict) -> dict:
    lv = res["lvs"]
    return pn.judge(lv["report"], lv["layout"], SCH, TOP)


def top_net_counts(report_text: str) -> tuple[int, int]:
    """(layout, schematic) net counts of the top cell's summary table."""
    m = re.search(rf"^Subcircuit summary:\nCircuit 1: {TOP}\s*\|Circuit 2: {TOP}\s*\n(.*?)^-{{20,}}$",
                  report_text, re.M | re.S)
    assert m, "no summary table of the top cell"
    n = re.search(r"^Number of nets: (\d+)\b.*\|Number of nets: (\d+)\b", m.group(1), re.M)
    assert n, m.group(1)
    return int(n.group(1)), int(n.group(2))


def subckt_body(text: str, cell: str) -> list[str]:
    """The lines (continuations joined) between `.subckt CELL` and its `.ends`."""
    lines = logical_lines(text)
    a, b = subckt_span(lines, cell)
    return [ln.strip() for ln in lines[a + 1:b]]


def extracted_m1_w(layout_spice: str) -> float:
    """W of the unit source's M1 (the device whose gate is vbn) in the layout netlist's inscram_usrc."""
    body = subckt_body(Path(layout_spice).read_text(), "inscram_usrc")
    ws = [float(re.search(r"\bw=([0-9.]+)", ln).group(1)) for ln in body
          if ln.startswith("X") and ln.split()[2] == "vbn"]
    assert len(ws) == 1, ws
    return ws[0]


def schematic_m1_w() -> float:
    body = " ".join(subckt_body(SCH.read_text(), "inscram_usrc"))
    m = re.search(r"xm1 cs vbn vss vss sky130_fd_pr__nfet_01v8_lvt w='([0-9.]+)'", body)
    assert m, body[:400]
    return float(m.group(1))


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


# ======================================================================================= the clean array

def test_clean_array_magic_drc_is_zero(clean):
    r = pm.parse_magic(clean["magic"], top=TOP)
    assert r["style"] == "drc(full)"
    assert r["total"] == 0 and r["rules"] == {}, r


def test_clean_array_klayout_drc_is_zero_with_all_groups(clean):
    r = pk.parse_klayout(*clean["klayout"], top=TOP)
    assert set(r["groups"]) >= set(SPEC["blocks"]["array"]["klayout_groups"]), r["groups"]
    assert r["total"] == 0 and r["rules"] == {}, r


def test_clean_array_passes_lvs(clean):
    lv = clean["lvs"]
    assert lv["rc"] == 0, lv["out"]
    v = lvs_verdict(clean)
    assert v["pass"], v["reasons"]
    assert v["facts"]["final_result"] == "Circuits match uniquely."
    assert v["facts"]["compared"] == ["inscram_usrc", "inscram_sw", "inscram_udummy", TOP]
    a, b = top_net_counts(Path(lv["report"]).read_text())
    assert a == b
    assert extracted_m1_w(lv["layout"]) == schematic_m1_w()


def test_clean_array_rc_extraction_passes(clean):
    assert f"extract_rc: {clean['pex']['netlist']}: top {TOP} ports" in clean["pex"]["out"]


# ======================================================================================= fault.unit_drain_open

@pytest.fixture(scope="session")
def drain_open(tmp_path_factory, pool):
    return layout_case(tmp_path_factory, pool, "unit_drain_open")


def test_unit_drain_open_fails_dnl(tmp_path_factory, pool, drain_open):
    """u8 turns on at code 32 with three of its four units: the worst DNL at tt is there, below -limit."""
    res = static_dnl(tmp_path_factory, pool, "unit_drain_open", drain_open["pex"]["netlist"])
    v, w = judge_dnl_tt(res)
    assert "tt" in v.bad and not v.ok
    assert w.code == 32 and w.value < -v.limit, w
    # every seed, not only the worst, fails at code 32
    assert all(c == 32 and val < -v.limit for val, c, _ in res["entries"]), res["entries"]


# ======================================================================================= layout netlist faults

@pytest.mark.parametrize("name", sorted(NET_FAULTS))
def test_layout_net_fault_fails_lvs(tmp_path_factory, pool, name):
    res = layout_case(tmp_path_factory, pool, name)
    drc = pm.parse_magic(res["magic"], top=TOP)
    assert drc["total"] == 0, f"{name} is not DRC-clean: {drc['rules']}"
    lv = res["lvs"]
    assert lv["rc"] == 1, lv["out"]
    v = lvs_verdict(res)
    print(f"{name}: " + "; ".join(r[:200] for r in v["reasons"]))
    assert not v["pass"]
    assert v["facts"]["final_result"] != "Circuits match uniquely."
    # the subcells still match; the top cell does not, by one net
    assert all(o == "Netlists match uniquely." for c, o in v["facts"]["outcomes"] if c != TOP)
    text = Path(lv["report"]).read_text()
    a, b = top_net_counts(text)
    assert a - b == NET_FAULTS[name], (a, b)
    if name == "unit_drain_open":
        assert re.search(r"^Net: u8_1/cm\s", text, re.M), "the net listing does not name u8_1's drain"


# ======================================================================================= fault.spacing_cut

@pytest.fixture(scope="session")
def spacing_cut(tmp_path_factory, pool):
    return layout_case(tmp_path_factory, pool, "spacing_cut")


def test_spacing_cut_caught_by_magic(spacing_cut):
    r = pm.parse_magic(spacing_cut["magic"], top=TOP)
    print(f"Magic: total {r['total']}, rules {r['rules']}")
    assert r["style"] == "drc(full)" and r["total"] > 0
    assert set(r["rules"]) == {"Metal3 spacing < 0.3um (met3.2)"}, r["rules"]


def test_spacing_cut_caught_by_klayout(spacing_cut):
    r = pk.parse_klayout(*spacing_cut["klayout"], top=TOP)
    print(f"KLayout: total {r['total']}, rules {r['rules']}")
    assert r["total"] > 0
    assert set(r["rules"]) == {"m3.2"}, r["rules"]


# ======================================================================================= damage.lvs_wl_tolerance

def test_w_damage_sits_at_the_grid_edges():
    """Each drawn W is the grid's first value past, or last value inside, the kit's tolerance."""
    t = netgen_tolerance("sky130_fd_pr__nfet_01v8_lvt")["w"]
    w0 = schematic_m1_w()
    for name, w in W_CASES.items():
        step = GRID if w > w0 else -GRID
        assert abs(round(w / GRID) * GRID - w) < 1e-9, name
        assert ("above" in name) == (w > w0), name
        if name.endswith("_past"):
            assert mean_delta(w, w0) > t >= mean_delta(w - step, w0), name
        else:
            assert mean_delta(w, w0) <= t < mean_delta(w + step, w0), name
        text = (CASES / f"{name}.patch").read_text()
        d = round(abs(w - w0), 3)
        assert f"y1s = SY0 + M1W {'+' if w > w0 else '-'} {d:.3f}" in text, name
        assert f"drawn {w:.3f} um wide" in text and f"{100 * mean_delta(w, w0):.4f} %" in text, name


@pytest.mark.parametrize("name", sorted(W_CASES))
def test_w_damage_against_the_lvs_tolerance(tmp_path_factory, pool, name):
    res = layout_case(tmp_path_factory, pool, name)
    lv = res["lvs"]
    assert extracted_m1_w(lv["layout"]) == pytest.approx(W_CASES[name], abs=1e-9)
    v = lvs_verdict(res)
    print(f"{name}: W {W_CASES[name]} um: rc {lv['rc']}; " + "; ".join(r[:200] for r in v["reasons"]))
    if name.endswith("_inside"):
        assert lv["rc"] == 0 and v["pass"], lv["out"]
    else:
        assert lv["rc"] == 1, lv["out"]
        # a property error of the unit source, and nothing else: the connectivity matches
        assert v["facts"]["final_result"] == "Circuits match uniquely."
        assert "property errors were found (inscram_usrc)" in v["reasons"], v["reasons"]
        assert all("propert" in r for r in v["reasons"]), v["reasons"]


# ======================================================================================= damage.lvs_ports_swapped

def damaged_schematic(name: str, tmp: Path) -> Path:
    """A copy of the array's schematic with tests/cases/array_faults/NAME.patch applied."""
    tree = tmp / name
    (tree / "cells" / "array").mkdir(parents=True)
    copy = tree / "cells" / "array" / "inscram_array.spice"
    shutil.copy(SCH, copy)
    apply_planted_patch(tree, CASES / f"{name}.patch")
    assert copy.read_text() != SCH.read_text(), f"{name}.patch changed nothing"
    return copy


def lvs_of_damaged_schematic(name: str, clean, pool, tmp_path) -> dict:
    """signoff/lvs.sh of the clean layout against the schematic damaged by NAME.patch: it must exit 1 (a
    fail, not an unreadable report); the parser's verdict of the same report."""
    sch = damaged_schematic(name, tmp_path)
    rpt = tmp_path / "lvs.txt"
    r = pool.run([SIGNOFF / "lvs.sh", clean["lvs"]["layout"], sch, TOP, rpt])
    assert r.returncode == 1, r.stdout + r.stderr
    return pn.judge(rpt, clean["lvs"]["layout"], sch, TOP)


def test_top_port_swap_caught_by_port_order_compare(clean, pool, tmp_path):
    v = lvs_of_damaged_schematic("lvs_ports_swapped_top", clean, pool, tmp_path)
    # netgen matches the top cell's pins by name and reports a unique match; only the order compare objects
    assert v["facts"]["final_result"] == "Circuits match uniquely."
    assert len(v["reasons"]) == 1 and v["reasons"][0].startswith("top-level port order differs"), v["reasons"]
    assert v["facts"]["schematic_ports"][:2] == ["outn", "outp"]


@pytest.mark.parametrize("name", ["lvs_ports_swapped_usrc", "lvs_ports_swapped_sw"])
def test_subcell_port_swap_fails_pin_matching(clean, pool, tmp_path, name):
    v = lvs_of_damaged_schematic(name, clean, pool, tmp_path)
    print(f"{name}: " + "; ".join(x[:200] for x in v["reasons"]))
    assert "failed pin matching" in v["reasons"], v["reasons"]
    assert v["facts"]["final_result"] == "Top level cell failed pin matching."


# ======================================================================================= damage.lvs_dummy_drain_moved

def test_dummy_drain_moved_fails_lvs_on_its_dangling_nets(clean, pool, tmp_path):
    """M1's drain in the dummy cell moved to a new net: netgen merges the dummy's two devices as parallel on
    both sides and prints a unique match; the parser's dangling-net check fails it, and nothing else."""
    v = lvs_of_damaged_schematic("lvs_dummy_drain_moved", clean, pool, tmp_path)
    assert v["facts"]["final_result"] == "Circuits match uniquely."
    assert v["reasons"] == ["dangling nets in the schematic's inscram_udummy (one device terminal each, not "
                            "ports): cs, cs_moved"], v["reasons"]
    assert v["facts"]["dangling_nets"] == {"layout": {}, "schematic": {"inscram_udummy": ["cs", "cs_moved"]}}


def test_clean_array_netlists_have_no_dangling_net(clean):
    for path in (SCH, Path(clean["lvs"]["layout"])):
        assert pn.dangling_nets(path.read_text()) == {}, path


# ======================================================================================= the patches

def test_patches_say_they_are_test_bugs():
    assert {p.stem for p in CASES.glob("*.patch")} == set(PATCH_IDS)
    for name, ident in PATCH_IDS.items():
        text = (CASES / f"{name}.patch").read_text()
        head = text.split("\n--- ", 1)[0]
        assert head.startswith(f"DELIBERATE TEST BUG ({ident}): "), name
        assert "+++ " not in head and "\n@@" not in head, name
        target = "cells/array/inscram_array.spice" if name in SCH_CASES else "cells/array/layout.py"
        assert f"\n--- a/{target}\n+++ b/{target}\n" in text, name


# ======================================================================================= damaged reports

def _variant(tmp_path: Path, rpt: Path, text: str) -> Path:
    """A copy of an LVS report with new text, beside copies of its JSON and log."""
    js, log = pn.outputs_of(rpt)
    new = tmp_path / "v.txt"
    njs, nlog = pn.outputs_of(new)
    new.write_text(text)
    shutil.copy(js, njs)
    shutil.copy(log, nlog)
    return new


def _parser_cli(report: Path, layout) -> subprocess.CompletedProcess:
    """flow/parse_netgen.py's command line on a report and the JSON and log beside it."""
    js, log = pn.outputs_of(report)
    return subprocess.run([sys.executable, ROOT / "flow" / "parse_netgen.py", "--report", report, "--json", js,
                           "--log", log, "--layout", layout, "--schematic", SCH, "--top", TOP, "--setup", SETUP],
                          capture_output=True, text=True, timeout=120)


def _cut_inside(text: str, title: str, rows: int) -> str:
    """The text up to `rows` lines into the table under `title` whose header names the top cell."""
    m = re.search(rf"^{re.escape(title)}\nCircuit 1: {TOP}\s*\|Circuit 2: {TOP}\s*\n", text, re.M)
    assert m, title
    i = m.end()
    for _ in range(rows):
        i = text.index("\n", i) + 1
    return text[:i]


@pytest.mark.parametrize("cut", ["top_summary", "top_pins", "net_mismatch"])
def test_array_lvs_report_cut_inside_a_table_is_unreadable(clean, drain_open, tmp_path, cut):
    src = drain_open if cut == "net_mismatch" else clean
    rpt, lay = Path(src["lvs"]["report"]), src["lvs"]["layout"]
    text = rpt.read_text()
    title = {"top_summary": "Subcircuit summary:", "top_pins": "Subcircuit pins:",
             "net_mismatch": "NET mismatches: Class fragments follow (with fanout counts):"}[cut]
    t = _cut_inside(text, title, 6)
    assert len(t) < len(text)
    v = _variant(tmp_path, rpt, t)
    with pytest.raises(pn.NetgenParseError):
        pn.judge(v, lay, SCH, TOP)
    r = _parser_cli(v, lay)
    assert r.returncode == 2, r.stdout + r.stderr


@pytest.mark.parametrize("rows", [1, 50])
def test_array_lvs_pin_table_with_rows_cut_out_is_unreadable(clean, tmp_path, rows):
    """The clean report with `rows` rows cut out of the middle of the top cell's pin table (the rest of
    the report joined on, so every line left is of a known form): the parser finds the table lists fewer
    pins than the netlists' ports and refuses the report (NetgenParseError, exit 2)."""
    rpt, lay = Path(clean["lvs"]["report"]), clean["lvs"]["layout"]
    text = rpt.read_text()
    head = _cut_inside(text, "Subcircuit pins:", 10)
    tail_start = len(_cut_inside(text, "Subcircuit pins:", 10 + rows))
    t = head + text[tail_start:]
    assert len(t) < len(text)
    v = _variant(tmp_path, rpt, t)
    with pytest.raises(pn.NetgenParseError, match="pin table"):
        pn.judge(v, lay, SCH, TOP)
    r = _parser_cli(v, lay)
    assert r.returncode == 2, r.stdout + r.stderr
    same = tmp_path / "same"
    same.mkdir()
    assert pn.judge(_variant(same, rpt, text), lay, SCH, TOP)["pass"]      # the uncut copy passes
