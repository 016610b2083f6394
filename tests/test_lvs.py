"""LVS and RC extraction of the unit-cell tile, and the damage that LVS alone must catch.

Layout: signoff/build_layout.sh; LVS netlist: signoff/extract_lvs.sh (Magic); comparison:
signoff/lvs.sh (netgen with the kit's setup, judged by flow/parse_netgen.py); RC: signoff/extract_rc.sh.

Damage, each applied to a copy:
- the schematic netlist, by the patches in tests/cases/lvs: XM1's W and XM2's L just past and just
  inside the kit's netgen tolerance, on each side (inside must pass, past must fail); two ports swapped
  in the `unitcell` line; two ports swapped in the `unitcell_tile` line;
- the layout, by tests/cases/faults/drain_open.patch and net_short.patch against the layout generator,
  applied with `patch -p1` to a copy of the repository, rebuilt, extracted and compared.
The parser is also fed missing, truncated and garbled inputs, and the scripts are run without their
tools on PATH.

Tolerance of the kit's netgen set-up (the MOS section of the setup file): `property ... tolerance
{w 0.01} {l 0.01}` for sky130_fd_pr__nfet_01v8_lvt. Netgen compares a real-valued property pair a, b
as |a - b| / ((a + b) / 2) against that tolerance t and reports an error when it is larger. With the
ratio r = b / a this is 2 |r - 1| / (r + 1) > t, so the pair is flagged when
    r > (2 + t) / (2 - t) = 1.0100503   or   r < (2 - t) / (2 + t) = 0.9900498   (t = 0.01).
A rule normalised by the smaller value would instead flag r = 1.01003 and r = 0.99005;
test_netgen_divides_by_the_mean runs both (patches rule_xm1_w_above and rule_xm1_w_below) and expects a
pass, which holds only for the mean. The patches use r = 1.0101 and 0.9900 (past,
5e-5 beyond each edge) and r = 1.0100 and 0.9901 (inside, 5e-5 within): W of XM1 (2.945 um, the size
of cells/unitcell/sizing.py) becomes 2.9747445, 2.91555, 2.97445, 2.9158445; L of XM2 (0.5 um) becomes
0.50505, 0.495, 0.505, 0.49505. XM1 and XM2 have no
parallel partner, so netgen does not merge them with another device. test_tolerance_patches_sit_at_the_edges
recomputes the edges from the setup file and checks each patch against them.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cells.unitcell import sizing
from flow import parse_netgen as pn

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
SCH = ROOT / "cells" / "unitcell" / "unitcell.spice"
TOP = "unitcell_tile"
CELL = "unitcell"
LVS_CASES = ROOT / "tests" / "cases" / "lvs"
FAULTS = ROOT / "tests" / "cases" / "faults"
LAYOUT_FAULTS = ["drain_open", "net_short"]
SETUP = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"
COMBINED_LIB = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
HANG_GUARD_S = 900          # guards against a hang only; reaching it fails the test
WORKERS = 2                 # independent tool runs at once (each tool run is one thread)

TOL_CASES = sorted(p.stem for p in LVS_CASES.glob("xm*_*.patch"))
SWAP_CASES = ["unitcell_ports_swapped", "tile_ports_swapped"]
RULE_CASES = ["rule_xm1_w_above", "rule_xm1_w_below"]


# --------------------------------------------------------------------------------------- helpers

class ToolRunError(Exception):
    pass


def run(cmd, cwd=None, env=None, stdin=None):
    """Runs a command with one hang guard; a time-out raises."""
    try:
        return subprocess.run([str(c) for c in cmd], capture_output=True, text=True, cwd=cwd,
                              env=env, stdin=stdin, timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise ToolRunError(f"hang guard ({HANG_GUARD_S} s) reached: {' '.join(map(str, cmd))}") from None


def must(cmd, **kw):
    r = run(cmd, **kw)
    if r.returncode != 0:
        raise ToolRunError(f"exit {r.returncode}: {' '.join(map(str, cmd))}\n{r.stdout}\n{r.stderr}")
    return r


def lvs(layout_spice: Path, schematic: Path, report: Path):
    r = run([SIGNOFF / "lvs.sh", layout_spice, schematic, TOP, report])
    return r.returncode, r.stdout + r.stderr


def apply_patch(patch: Path, tree: Path):
    with open(patch) as f:
        r = run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-d", tree], stdin=f)
    if r.returncode != 0:
        raise ToolRunError(f"patch {patch.name} did not apply: {r.stdout}{r.stderr}")


def damaged_schematic(name: str, tmp: Path) -> Path:
    """A copy of the schematic netlist with tests/cases/lvs/NAME.patch applied."""
    tree = tmp / name
    (tree / "cells" / "unitcell").mkdir(parents=True)
    copy = tree / "cells" / "unitcell" / "unitcell.spice"
    shutil.copy(SCH, copy)
    apply_patch(LVS_CASES / f"{name}.patch", tree)
    assert copy.read_text() != SCH.read_text(), f"{name}.patch changed nothing"
    return copy


def repo_copy(dest: Path) -> Path:
    ignore = shutil.ignore_patterns(".git", "build", "runs", "run_*", "__pycache__", ".pytest_cache")
    shutil.copytree(ROOT, dest, ignore=ignore)
    return dest


def subckt_ports(text: str, cell: str) -> list[str]:
    return pn.subckt_ports(text, cell)


def subckt_body(text: str, cell: str) -> list[str]:
    body, inside = [], False
    for ln in text.splitlines():
        t = ln.strip()
        if t.lower().startswith(".subckt") and t.split()[1].lower() == cell.lower():
            inside = True
            continue
        if inside and t.lower().startswith(".ends"):
            break
        if inside:
            body.append(t)
    return body


def clean_pipeline(work: Path) -> dict:
    lay = work / "layout"
    must([SIGNOFF / "build_layout.sh", lay])
    gds = lay / f"{TOP}.gds"
    out = {"layout": lay, "gds": gds}
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        f_gds = ex.submit(must, [SIGNOFF / "extract_lvs.sh", gds, TOP, work / "lvs_gds" / f"{TOP}.spice"])
        f_mag = ex.submit(must, [SIGNOFF / "extract_lvs.sh", lay, TOP, work / "lvs_mag" / f"{TOP}.spice"])
        f_rc = ex.submit(must, [SIGNOFF / "extract_rc.sh", gds, TOP, work / "pex" / f"{TOP}.pex.spice", SCH])
        f_gds.result()
        f_mag.result()
        out["rc_stdout"] = f_rc.result().stdout
    out["lvs_gds"] = work / "lvs_gds" / f"{TOP}.spice"
    out["lvs_mag"] = work / "lvs_mag" / f"{TOP}.spice"
    out["pex"] = work / "pex" / f"{TOP}.pex.spice"
    return out


def fault_pipeline(name: str, work: Path) -> dict:
    patch = FAULTS / f"{name}.patch"
    if not patch.is_file():
        raise ToolRunError(f"layout fault patch missing: {patch}")
    repo = repo_copy(work / "repo")
    apply_patch(patch, repo)
    lay = work / "layout"
    must([repo / "signoff" / "build_layout.sh", lay])
    must([SIGNOFF / "extract_lvs.sh", lay / f"{TOP}.gds", TOP, work / "lvs" / f"{TOP}.spice"])
    return {"lvs": work / "lvs" / f"{TOP}.spice", "patch": patch}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Builds and extracts the clean layout and each layout fault, independent runs in parallel.
    A pipeline that raises is kept as its exception, so only the tests that need it fail."""
    base = tmp_path_factory.mktemp("lvs")
    jobs = {"clean": (clean_pipeline, (base / "clean",))}
    for f in LAYOUT_FAULTS:
        jobs[f] = (fault_pipeline, (f, base / f))
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        futs = {k: ex.submit(fn, *args) for k, (fn, args) in jobs.items()}
        for k, fut in futs.items():
            try:
                results[k] = fut.result()
            except Exception as e:          # kept; re-raised by the tests that use it
                results[k] = e
    results["base"] = base
    return results


def get(built, key):
    v = built[key]
    if isinstance(v, Exception):
        pytest.fail(f"{key} pipeline failed: {v}")
    return v


@pytest.fixture(scope="module")
def clean_report(built):
    """LVS of the clean layout (from the GDS) against the committed schematic."""
    c = get(built, "clean")
    rpt = built["base"] / "clean" / "lvs_gds" / "lvs.txt"
    rc, out = lvs(c["lvs_gds"], SCH, rpt)
    return rc, out, rpt, c["lvs_gds"]


# --------------------------------------------------------------------------------------- clean tile

def test_clean_tile_passes_lvs_from_gds(clean_report):
    rc, out, rpt, lay = clean_report
    assert rc == 0, out
    assert "PASS unitcell_tile" in out
    v = pn.judge(rpt, lay, SCH, TOP)
    assert v["pass"], v["reasons"]
    assert v["facts"]["final_result"] == "Circuits match uniquely."
    # the unit cell is compared as its own subcircuit, then the tile
    assert v["facts"]["compared"][-2:] == [CELL, TOP]
    assert v["facts"]["layout_ports"] == v["facts"]["schematic_ports"] == subckt_ports(SCH.read_text(), TOP)


def test_clean_tile_passes_lvs_from_mag(built, tmp_path):
    c = get(built, "clean")
    rc, out = lvs(c["lvs_mag"], SCH, tmp_path / "lvs.txt")
    assert rc == 0, out


def test_layout_netlist_is_hierarchical(built):
    c = get(built, "clean")
    text = c["lvs_gds"].read_text()
    assert subckt_ports(text, TOP) == subckt_ports(SCH.read_text(), TOP)
    cell_devs = [ln for ln in subckt_body(text, CELL) if re.match(r"^X\S*\s.*sky130_fd_pr__nfet_01v8_lvt", ln)]
    assert len(cell_devs) == 12
    tile_insts = [ln for ln in subckt_body(text, TOP) if ln.split() and ln.split()[-1] == CELL]
    assert len(tile_insts) == 9


# --------------------------------------------------------------------------------------- schematic damage

def _tol(setup_text: str, device: str) -> dict:
    """The tolerance of each property of `device` in the kit's setup: the `tolerance` line of the
    foreach block whose device list holds it."""
    blocks = re.split(r"\nset devices \{\}\n", setup_text)
    for b in blocks:
        if re.search(rf"lappend devices {re.escape(device)}\n", b):
            m = re.search(r'property "-circuit1 \$dev" tolerance (.*)', b)
            assert m, f"no tolerance line for {device}"
            return {k: float(v) for k, v in re.findall(r"\{(\w+) ([0-9.eE+-]+)\}", m.group(1))}
    raise AssertionError(f"{device} not in the setup file")


def _patch_change(name: str) -> tuple[str, str, float, float]:
    """(device, property, old, new) read from the -/+ lines of a tolerance patch."""
    text = (LVS_CASES / f"{name}.patch").read_text()
    minus = [ln for ln in text.splitlines() if ln.startswith("-+ ")]
    plus = [ln for ln in text.splitlines() if ln.startswith("++ ")]
    assert len(minus) == len(plus) == 1, name
    dev = name.split("_")[0]
    prop = name.split("_")[1]
    old = float(re.search(rf" {prop}='([^']+)'", minus[0]).group(1))
    new = float(re.search(rf" {prop}='([^']+)'", plus[0]).group(1))
    # nothing else on the line changed
    assert re.sub(rf" {prop}='[^']+'", "", minus[0][1:]) == re.sub(rf" {prop}='[^']+'", "", plus[0][1:])
    return dev, prop, old, new


def test_tolerance_patches_sit_at_the_edges():
    tol = _tol(SETUP.read_text(), "sky130_fd_pr__nfet_01v8_lvt")
    assert set(TOL_CASES) == {f"{d}_{p}_{s}_{k}" for d, p in (("xm1", "w"), ("xm2", "l"))
                              for s in ("above", "below") for k in ("past", "inside")}
    for name in TOL_CASES:
        dev, prop, old, new = _patch_change(name)
        t = tol[prop]
        hi, lo = (2 + t) / (2 - t), (2 - t) / (2 + t)
        r = new / old
        delta = abs(new - old) / ((new + old) / 2)
        if name.endswith("_past"):
            assert delta > t, name
        else:
            assert delta < t, name
        edge = hi if "_above_" in name else lo
        assert (r > 1) == ("_above_" in name), name
        assert abs(r - edge) < 1e-4, f"{name}: ratio {r} is not within 1e-4 of the edge {edge}"
        # the device is one netgen does not merge with a parallel one
        assert dev in ("xm1", "xm2")


@pytest.mark.parametrize("name", TOL_CASES)
def test_size_at_tolerance_edge(built, tmp_path, name):
    c = get(built, "clean")
    sch = damaged_schematic(name, tmp_path)
    rc, out = lvs(c["lvs_gds"], sch, tmp_path / "lvs.txt")
    if name.endswith("_inside"):
        assert rc == 0, out
    else:
        assert rc == 1, out
        assert "property" in out.lower(), out


@pytest.mark.parametrize("name", RULE_CASES)
def test_netgen_divides_by_the_mean(built, tmp_path, name):
    """Ratios inside the edges of the mean rule but past those of a smaller-value rule pass."""
    tol = _tol(SETUP.read_text(), "sky130_fd_pr__nfet_01v8_lvt")["w"]
    text = (LVS_CASES / f"{name}.patch").read_text()
    old = float(re.search(r"^-\+ w='([^']+)'", text, re.M).group(1))
    new = float(re.search(r"^\+\+ w='([^']+)'", text, re.M).group(1))
    assert abs(new - old) / ((new + old) / 2) < tol < abs(new - old) / min(new, old)
    c = get(built, "clean")
    sch = damaged_schematic(name, tmp_path)
    rc, out = lvs(c["lvs_gds"], sch, tmp_path / "lvs.txt")
    assert rc == 0, out


def test_unitcell_port_swap_fails_pin_matching(built, tmp_path):
    c = get(built, "clean")
    sch = damaged_schematic("unitcell_ports_swapped", tmp_path)
    rc, out = lvs(c["lvs_gds"], sch, tmp_path / "lvs.txt")
    assert rc == 1, out
    assert "failed pin matching" in out


def test_tile_port_swap_caught_by_pin_order_compare(built, tmp_path):
    c = get(built, "clean")
    sch = damaged_schematic("tile_ports_swapped", tmp_path)
    rc, out = lvs(c["lvs_gds"], sch, tmp_path / "lvs.txt")
    assert rc == 1, out
    v = pn.judge(tmp_path / "lvs.txt", c["lvs_gds"], sch, TOP)
    # netgen itself matches the top-level pins by name; only the port-order compare objects
    assert v["facts"]["final_result"] == "Circuits match uniquely."
    assert v["reasons"] and all(r.startswith("top-level port order differs") for r in v["reasons"]), v


def test_damage_patches_say_they_are_test_bugs():
    patches = sorted(LVS_CASES.glob("*.patch"))
    assert {p.stem for p in patches} == set(TOL_CASES) | set(SWAP_CASES) | set(RULE_CASES)
    for p in patches:
        head = p.read_text().split("\n--- ", 1)[0]
        assert head.startswith("Deliberate test bug"), p.name
        assert "+++ " not in head


# --------------------------------------------------------------------------------------- layout faults

@pytest.mark.parametrize("fault", LAYOUT_FAULTS)
def test_layout_fault_fails_lvs(built, tmp_path, fault):
    f = get(built, fault)
    head = f["patch"].read_text().split("\n--- ", 1)[0]
    assert "deliberate test bug" in head.lower(), f"{fault}.patch does not say it is a deliberate test bug"
    rc, out = lvs(f["lvs"], SCH, tmp_path / "lvs.txt")
    assert rc == 1, out
    clean = get(built, "clean")["lvs_gds"].read_text()
    assert f["lvs"].read_text() != clean


# --------------------------------------------------------------------------------------- parser

def _variant(tmp_path: Path, rpt: Path, text: str | None = None, drop: str | None = None,
             json_text: str | None = None) -> Path:
    """Copies a report with its JSON and log; replaces the report text or the JSON, or drops one."""
    js, log = pn.outputs_of(rpt)
    new = tmp_path / "v.txt"
    njs, nlog = pn.outputs_of(new)
    new.write_text(rpt.read_text() if text is None else text)
    njs.write_text(js.read_text() if json_text is None else json_text)
    shutil.copy(log, nlog)
    if drop == "report":
        new.unlink()
    elif drop == "json":
        njs.unlink()
    elif drop == "log":
        nlog.unlink()
    return new


def _judge(rpt, lay):
    return pn.judge(rpt, lay, SCH, TOP)


@pytest.mark.parametrize("drop", ["report", "json", "log"])
def test_parser_raises_on_missing_input(clean_report, tmp_path, drop):
    _, _, rpt, lay = clean_report
    v = _variant(tmp_path, rpt, drop=drop)
    with pytest.raises(pn.NetgenParseError):
        _judge(v, lay)


def test_parser_cli_exit_2_on_missing_report(clean_report, tmp_path):
    _, _, rpt, lay = clean_report
    js, log = pn.outputs_of(rpt)
    r = run([sys.executable, ROOT / "flow" / "parse_netgen.py", "--report", tmp_path / "none.txt",
             "--json", js, "--log", log, "--layout", lay, "--schematic", SCH, "--top", TOP, "--setup", SETUP])
    assert r.returncode == 2, r.stdout


def test_parser_passes_the_unchanged_copy(clean_report, tmp_path):
    _, _, rpt, lay = clean_report
    assert _judge(_variant(tmp_path, rpt), lay)["pass"]


@pytest.mark.parametrize("cut", ["before_final", "half", "inside_table"])
def test_parser_raises_on_truncated_report(clean_report, tmp_path, cut):
    _, _, rpt, lay = clean_report
    text = rpt.read_text()
    if cut == "before_final":
        t = text[:text.rindex("Final result:")]
    elif cut == "half":
        t = text[:len(text) // 2]
    else:
        i = text.rindex("Subcircuit pins:")
        t = text[:text.index("\n", text.index("|", i) + 200)] + "\n"
    with pytest.raises(pn.NetgenParseError):
        _judge(_variant(tmp_path, rpt, text=t), lay)


@pytest.mark.parametrize("how", ["unknown_line", "misspelt_result", "table_row", "final_result"])
def test_parser_raises_on_garbled_line(clean_report, tmp_path, how):
    _, _, rpt, lay = clean_report
    text = rpt.read_text()
    if how == "unknown_line":
        t = text.replace("Netlists match uniquely.", "Netlists mtach uniquely.", 1)
    elif how == "misspelt_result":
        t = text.replace("Cell pin lists are equivalent.", "Cell pin lists are equivalent", 1)
    elif how == "table_row":
        i = text.index("Subcircuit pins:")
        j = text.index("\n", text.index("\n", text.index("\n", i) + 1) + 1) + 1   # first row
        k = text.index("\n", j)
        row = text[j:k]
        t = text[:j] + row.replace("|", " ", 1) + text[k:]
    else:
        t = text.replace("Final result: Circuits match uniquely.", "Final result: Circuits match uniqeuly.")
    assert t != text
    with pytest.raises(pn.NetgenParseError):
        _judge(_variant(tmp_path, rpt, text=t), lay)


def test_parser_raises_on_garbled_json(clean_report, tmp_path):
    _, _, rpt, lay = clean_report
    js, _ = pn.outputs_of(rpt)
    with pytest.raises(pn.NetgenParseError):
        _judge(_variant(tmp_path, rpt, json_text=js.read_text()[:-40]), lay)


@pytest.mark.parametrize("message", ["Property errors were found.",
                                     "The following cells had property errors:\n unitcell"])
def test_parser_fails_unique_match_with_property_errors(clean_report, tmp_path, message):
    _, _, rpt, lay = clean_report
    text = rpt.read_text()
    assert text.rstrip().endswith(".")
    t = text.rstrip() + "\n\n" + message + "\n"
    v = _judge(_variant(tmp_path, rpt, text=t), lay)
    assert v["facts"]["final_result"] == "Circuits match uniquely."
    assert not v["pass"] and any("property errors" in r for r in v["reasons"]), v


def test_parser_fails_property_mismatch_in_json_alone(clean_report, tmp_path):
    _, _, rpt, lay = clean_report
    js, _ = pn.outputs_of(rpt)
    data = json.loads(js.read_text())
    for e in data:
        if e.get("name") == [CELL, CELL]:
            e["properties"] = [[["sky130_fd_pr__nfet_01v8_lvt:0", [["w", "2.0"]]]],
                               [["sky130_fd_pr__nfet_01v8_lvt:m1", [["w", "2.1"]]]]]
    v = _judge(_variant(tmp_path, rpt, json_text=json.dumps(data)), lay)
    assert not v["pass"] and any("property mismatches" in r for r in v["reasons"]), v


def _without_unitcell(text: str) -> str:
    i = text.index(".SUBCKT unitcell\n")
    j = text.index(".ENDS", i) + len(".ENDS")
    return text[:i] + text[j:]


def test_include_error_is_a_failure(built, tmp_path):
    c = get(built, "clean")
    sch = tmp_path / "sch.spice"
    sch.write_text("* schematic whose unit cell comes from a file that is not there\n"
                   ".include missing_unitcell.spice\n" + _without_unitcell(SCH.read_text()))
    rc, out = lvs(c["lvs_gds"], sch, tmp_path / "lvs.txt")
    assert rc == 1, out
    assert "Error in SPICE file include" in out
    assert "black box" in out


def test_black_box_of_own_cell_is_a_failure(built, tmp_path):
    """Both netlists without the unit cell's body: netgen prints a unique match of two black boxes."""
    c = get(built, "clean")
    sch = tmp_path / "sch.spice"
    sch.write_text(_without_unitcell(SCH.read_text()))
    lay = tmp_path / "lay.spice"
    lt = c["lvs_gds"].read_text()
    i = lt.index(".subckt unitcell ")
    lay.write_text(lt[:i] + lt[lt.index(".ends", i) + len(".ends"):])
    rc, out = lvs(lay, sch, tmp_path / "lvs.txt")
    v = pn.judge(tmp_path / "lvs.txt", lay, sch, TOP)
    assert v["facts"]["final_result"] == "Circuits match uniquely."
    assert rc == 1, out
    assert any("not kit devices" in r for r in v["reasons"]), v


# --------------------------------------------------------------------------------------- missing tools

def _path_without(tool: str, tmp_path: Path) -> dict:
    """An environment whose PATH has python3 and the system folders but not `tool`."""
    b = tmp_path / "bin"
    b.mkdir()
    (b / "python3").symlink_to(sys.executable)
    path = f"{b}:/usr/bin:/bin"
    if shutil.which(tool, path=path) is not None:
        pytest.fail(f"cannot build a PATH without {tool}: found {shutil.which(tool, path=path)}")
    env = dict(os.environ)
    env["PATH"] = path
    return env


def test_missing_netgen_fails_lvs(built, tmp_path):
    c = get(built, "clean")
    env = _path_without("netgen", tmp_path)
    r = run([SIGNOFF / "lvs.sh", c["lvs_gds"], SCH, TOP, tmp_path / "lvs.txt"], env=env)
    assert r.returncode != 0
    assert "netgen not found" in r.stderr


@pytest.mark.parametrize("script", ["extract_lvs.sh", "extract_rc.sh"])
def test_missing_magic_fails_extraction(built, tmp_path, script):
    c = get(built, "clean")
    env = _path_without("magic", tmp_path)
    r = run([SIGNOFF / script, c["gds"], TOP, tmp_path / "out.spice"], env=env)
    assert r.returncode != 0
    assert "magic not found" in r.stderr
    assert not (tmp_path / "out.spice").exists()


# --------------------------------------------------------------------------------------- RC extraction

def test_rc_netlist_ports_in_order_with_r_and_c(built):
    c = get(built, "clean")
    text = c["pex"].read_text()
    assert subckt_ports(text, TOP) == subckt_ports(SCH.read_text(), TOP)
    body = subckt_body(text, TOP)
    nr = sum(1 for ln in body if re.match(r"^R\S*\s+\S+\s+\S+\s+[0-9.eE+-]+", ln))
    nc = sum(1 for ln in body if re.match(r"^C\S*\s+\S+\s+\S+\s+[0-9.eE+-]+f?$", ln))
    nx = sum(1 for ln in body if re.match(r"^X\S*\s.*sky130_fd_pr__nfet_01v8_lvt", ln))
    assert nr > 0 and nc > 0, (nr, nc)
    assert nx == 9 * 12
    # no negative capacitor (the hierarchical extraction gave some; the flattened one must not).
    # With cthresh 0 Magic also writes couplings that print as 0.
    caps = [float(ln.split()[3].rstrip("f")) for ln in body if ln.startswith("C")]
    assert min(caps) >= 0
    assert sum(1 for c_ in caps if c_ > 0) > 0
    assert f"R {nr}, C {nc}" in c["rc_stdout"]


@pytest.mark.parametrize("what", ["no_gds", "no_cell"])
def test_rc_extraction_fails_on_missing_input(built, tmp_path, what):
    c = get(built, "clean")
    gds, cell = (tmp_path / "none.gds", TOP) if what == "no_gds" else (c["gds"], "no_such_cell")
    r = run([SIGNOFF / "extract_rc.sh", gds, cell, tmp_path / "out.spice"])
    assert r.returncode == 1, r.stdout + r.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("what", ["no_dir", "no_gds", "no_cell"])
def test_lvs_extraction_fails_on_missing_input(built, tmp_path, what):
    c = get(built, "clean")
    src, cell = {"no_dir": (tmp_path / "none", TOP), "no_gds": (tmp_path / "none.gds", TOP),
                 "no_cell": (c["gds"], "no_such_cell")}[what]
    r = run([SIGNOFF / "extract_lvs.sh", src, cell, tmp_path / "out.spice"])
    assert r.returncode == 1, r.stdout + r.stderr


def test_rc_port_order_checked_against_schematic(built, tmp_path):
    c = get(built, "clean")
    sch = damaged_schematic("tile_ports_swapped", tmp_path)
    r = run([SIGNOFF / "extract_rc.sh", c["gds"], TOP, tmp_path / "pex" / "out.spice", sch])
    assert r.returncode == 1 and "port order" in r.stderr, r.stderr


OP_BENCH = """* op bench: the live cell of the tile steered to outp, biased by a 1.2 uA diode replica of M1 (its size
* from cells/unitcell/sizing.py)
.lib {lib} tt
.include {dut}
Vdda vdda 0 1.2
Vss vss 0 0
Iref vdda vbn 1.2u
XMref vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w={w_src} l={l_src} nf=1 m=1 mult=1
Vcas vcas 0 1.1
Vga1 ga1 0 1.2
Vgb1 gb1 0 0
Vga2 ga2 0 0
Vgb2 gb2 0 0
Vgao gao 0 0
Vgbo gbo 0 0
Vswp swp 0 0
Vnswp nswp 0 1.8
Voutp outp 0 1.0
Voutn outn 0 1.0
Xdut outp outn vdda vss vbn vcas ga1 gb1 ga2 gb2 gao gbo swp nswp unitcell_tile
.control
op
let ioutp = -1e6*i(Voutp)
let ioutn = -1e6*i(Voutn)
echo "IOUTP_UA $&ioutp"
echo "IOUTN_UA $&ioutn"
.endc
.end
"""


def _op(dut: Path, work: Path) -> tuple[float, float]:
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "op.spice"
    src = sizing.source_size()
    deck.write_text(OP_BENCH.format(lib=COMBINED_LIB, dut=dut, w_src=src.w, l_src=src.l))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = must(["ngspice", "-b", deck], cwd=work, env=env)
    vals = dict(re.findall(r"^(IOUT[PN]_UA) (\S+)$", r.stdout, re.M))
    if set(vals) != {"IOUTP_UA", "IOUTN_UA"}:
        raise ToolRunError(f"ngspice printed no currents:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
    return float(vals["IOUTP_UA"]), float(vals["IOUTN_UA"])


def test_rc_netlist_simulates(built, tmp_path):
    """The extracted tile in ngspice with the kit's combined library: the live cell steered to outp
    sinks about 1.2 uA, within 1 % of the schematic in the same bench (W/L and AS/AD units right)."""
    c = get(built, "clean")
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        fx = ex.submit(_op, c["pex"], tmp_path / "pex")
        fs = ex.submit(_op, SCH, tmp_path / "sch")
        (xp, xn), (sp, sn) = fx.result(), fs.result()
    assert 1.1 < xp < 1.3, xp
    assert abs(xp - sp) / sp < 0.01, (xp, sp)
    assert abs(xn) < 0.01 and abs(sn) < 0.01, (xn, sn)


def test_rc_extraction_that_loses_node_capacitance_fails(built, tmp_path):
    """tests/cases/pex/rc_separate_extresist.patch puts back the separate extresist step, which on this
    Magic drops the substrate capacitance of unnamed internal nodes: the capacitance check must fail."""
    c = get(built, "clean")
    patch = ROOT / "tests" / "cases" / "pex" / "rc_separate_extresist.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    tree = repo_copy(tmp_path / "repo")
    apply_patch(patch, tree)
    r = run([tree / "signoff" / "extract_rc.sh", c["gds"], TOP, tmp_path / "pex" / "out.spice", SCH])
    assert r.returncode == 1 and "capacitance lost" in r.stderr, r.stderr


# --------------------------------------------------------------------------------------- dangling nets (check 7)

DANGLE_OK = """* two devices in series and one in parallel, a resistor, a subcircuit instance with params:
.subckt cell a b vss
xm1 a g mid vss sky130_fd_pr__nfet_01v8_lvt w='1' l='1' m='1'
xm2 mid g b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
+ mult=1
M3 a g b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
R1 g vss 10k
xsub a b vss other params: w=1
.ends
"""


def test_dangling_nets_none_in_a_connected_cell():
    assert pn.dangling_nets(DANGLE_OK) == {}


@pytest.mark.parametrize("old,new,want", [
    ("xm2 mid g b vss", "xm2 b g b vss", {"cell": ["mid"]}),           # mid left with one terminal
    ("xm1 a g mid vss", "xm1 a g mid2 vss", {"cell": ["mid", "mid2"]}),  # a terminal moved: both ends
    ("R1 g vss 10k", "R1 g2 vss 10k", {"cell": ["g2"]}),
    ("xsub a b vss other", "xsub a b vss2 other", {"cell": ["vss2"]}),
])
def test_dangling_nets_found(old, new, want):
    assert old in DANGLE_OK
    assert pn.dangling_nets(DANGLE_OK.replace(old, new)) == want


def test_a_port_with_one_connection_is_not_dangling():
    assert pn.dangling_nets(".subckt c a b\nxm1 a g g b nfet\nR1 g b 1\n.ends\n") == {}


@pytest.mark.parametrize("text", [".subckt c a\nxm1 a b a nfet\n",               # no .ends
                                  ".subckt c a\nxm1\n.ends\n",                    # a device without nodes
                                  ".subckt c a\nq1 a b c npn\n.ends\n",           # a kind it does not read
                                  ".ends\n"])
def test_dangling_nets_reader_refuses_what_it_cannot_read(text):
    with pytest.raises(pn.NetgenParseError):
        pn.dangling_nets(text)


@pytest.mark.parametrize("side", ["layout", "schematic"])
def test_a_dangling_net_on_one_side_fails_the_clean_tile(clean_report, tmp_path, side):
    """The clean tile's report, JSON and log, with one netlist given a device whose drain is a net of its
    own: netgen's report still says a unique match; the verdict fails on that side's net alone."""
    _, _, rpt, lay = clean_report
    src = Path(lay) if side == "layout" else SCH
    lines = src.read_text().splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt") and ln.split()[1] == TOP)
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    lines.insert(end, "Xdangle nowhere vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1")
    copy = tmp_path / f"{side}.spice"
    copy.write_text("\n".join(lines) + "\n")
    v = pn.judge(_variant(tmp_path, rpt), copy if side == "layout" else lay, copy if side == "schematic" else SCH,
                 TOP)
    assert not v["pass"]
    assert v["reasons"] == [f"dangling nets in the {side}'s {TOP} (one device terminal each, not ports): nowhere"]
    assert v["facts"]["dangling_nets"][side] == {TOP: ["nowhere"]}
    other = "schematic" if side == "layout" else "layout"
    assert v["facts"]["dangling_nets"][other] == {}


@pytest.mark.parametrize("how", ["disconnected_node", "port_errors"])
def test_parser_fails_netgen_s_open_pin_lines(clean_report, tmp_path, how):
    """Netgen's lines for a pin that reaches no device (a net opened in the layout, as the switch driver's
    fault.layout_net_open plants): `Cell X (n) disconnected node: NET` and `Netlists match uniquely with
    port errors.` are read, and each alone, written into the clean report, fails the verdict."""
    _, _, rpt, lay = clean_report
    text = rpt.read_text()
    if how == "disconnected_node":
        i = text.index("Netlists match uniquely.")
        t = text[:i] + f"Cell {TOP} (0) disconnected node: ga1\n" + text[i:]
        want = f"disconnected nodes (a net that reaches no device): {TOP}: ga1"
    else:
        t = text.replace("Netlists match uniquely.", "Netlists match uniquely with port errors.", 1)
        want = "Netlists match uniquely with port errors."
    assert t != text
    v = _judge(_variant(tmp_path, rpt, text=t), lay)
    assert not v["pass"] and any(want in r for r in v["reasons"]), v["reasons"]
