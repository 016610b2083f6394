"""Layout, DRC and structural checks of the unit cell tile, their parsers, and planted faults.

Every layout is built in a temporary copy of the repository (cells/, signoff/, flow/).
The planted faults are the patches in tests/cases/faults/; the hand-made report snippets are in
tests/cases/magic_drc/ and tests/cases/klayout_drc/.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
FAULTS = CASES / "faults"
sys.path.insert(0, str(REPO / "flow"))

import layoutcheck  # noqa: E402
import parse_klayout  # noqa: E402
import parse_magic  # noqa: E402

TOP = "unitcell_tile"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
HANG_GUARD = 600  # seconds; a time-out is a failure


@pytest.fixture(scope="session")
def env(tmp_path_factory):
    """Environment of the tool runs: an existing, empty HOME folder."""
    e = dict(os.environ)
    e["HOME"] = str(tmp_path_factory.mktemp("home"))
    if not PDK_ROOT:
        pytest.fail("PDK_ROOT is not set")
    return e


def run(cmd, cwd, env, check=True):
    p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True,
                       timeout=HANG_GUARD, stdin=subprocess.DEVNULL)
    if check and p.returncode != 0:
        pytest.fail(f"{cmd} exited {p.returncode}\nstdout:\n{p.stdout}\nstderr:\n{p.stderr}")
    return p


def copy_repo(dst):
    # inscram: the layout takes M1's size from cells/unitcell/sizing.py, which uses the model's linearity
    for sub in ("cells", "signoff", "flow", "inscram"):
        shutil.copytree(REPO / sub, dst / sub,
                        ignore=shutil.ignore_patterns("__pycache__", "build"))
    return dst


class Builds:
    """Layout builds in temporary repository copies, one per fault (None = clean)."""

    def __init__(self, factory, env):
        self.factory, self.env, self.done = factory, env, {}

    def get(self, fault=None):
        if fault not in self.done:
            root = copy_repo(self.factory.mktemp(fault or "clean"))
            if fault:
                with open(FAULTS / f"{fault}.patch") as f:
                    p = subprocess.run(["patch", "-p1", "--forward", "--batch"], cwd=root,
                                       stdin=f, capture_output=True, text=True, timeout=60)
                assert p.returncode == 0, f"patch {fault} failed:\n{p.stdout}{p.stderr}"
            out = root / "out"
            run(["bash", "signoff/build_layout.sh", str(out)], root, self.env)
            self.done[fault] = (root, out)
        return self.done[fault]


@pytest.fixture(scope="session")
def builds(tmp_path_factory, env):
    return Builds(tmp_path_factory, env)


def magic_drc(root, out, env):
    rpt = out / "magic_drc.rpt"
    run(["bash", "signoff/magic_drc.sh", str(out / f"{TOP}.gds"), TOP, str(rpt)], root, env)
    return parse_magic.parse_magic(rpt, top=TOP)


def klayout_drc(root, out, env):
    rpt, log = out / "klayout.lyrdb", out / "klayout.log"
    run(["bash", "signoff/klayout_drc.sh", str(out / f"{TOP}.gds"), TOP, str(rpt), str(log)],
        root, env)
    return parse_klayout.parse_klayout(rpt, log, top=TOP)


def lvs(root, out, env):
    """Extracts the tile with Magic and compares it with the schematic in netgen.
    Returns (matched, netgen report text)."""
    ext = out / "lvs"
    ext.mkdir(exist_ok=True)
    script = ext / "extract.tcl"
    script.write_text(
        "drc off\n"
        f"addpath {out}\n"
        f"load {TOP}\n"
        f"extract path {ext}\n"
        "extract no all\n"
        "extract all\n"
        "ext2spice lvs\n"
        f"ext2spice -p {ext} -o {ext / 'layout.spice'}\n"
        "quit -noprompt\n")
    rc = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"
    run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(script)], ext, env)
    assert (ext / "layout.spice").is_file(), "extraction wrote no netlist"
    report = ext / "netgen.txt"
    run(["netgen", "-batch", "lvs", f"{ext / 'layout.spice'} {TOP}",
         f"{root / 'cells/unitcell/unitcell.spice'} {TOP}",
         f"{PDK_ROOT}/sky130A/libs.tech/netgen/sky130A_setup.tcl", str(report)], ext, env)
    text = report.read_text()
    finals = [ln for ln in text.splitlines() if ln.startswith("Final result:")]
    assert finals, "netgen wrote no final result"
    matched = (finals[-1].strip() == "Final result: Circuits match uniquely."
               and "Property errors were found" not in text
               and "failed pin matching" not in text
               and "Error in SPICE file include" not in text)
    return matched, text


# ---------------------------------------------------------------- the clean layout
def test_clean_magic_drc_is_zero(builds, env):
    root, out = builds.get()
    result = magic_drc(root, out, env)
    assert result["style"] == "drc(full)"
    assert result["total"] == 0 and result["rules"] == {}, result


def test_clean_klayout_drc_is_zero_with_all_groups(builds, env):
    root, out = builds.get()
    result = klayout_drc(root, out, env)
    assert set(result["groups"]) >= {"feol", "beol", "offgrid", "floating_met"}
    assert result["total"] == 0 and result["rules"] == {}, result


def test_clean_layoutcheck_passes(builds):
    _, out = builds.get()
    res = layoutcheck.check_tile(str(out / f"{TOP}.gds"), top=TOP)
    assert res["guard_ring"].startswith("guard ring: ok")
    assert res["dummy_ring"].startswith("dummy ring: ok")


def test_clean_lvs_matches(builds, env):
    root, out = builds.get()
    matched, text = lvs(root, out, env)
    assert matched, text[-3000:]


# ---------------------------------------------------------------- planted faults
@pytest.mark.parametrize("fault,ring,other", [
    ("guard_ring_deleted", "guard ring", "dummy ring"),
    ("dummy_ring_deleted", "dummy ring", "guard ring"),
])
def test_fault_ring_deleted_caught_by_layoutcheck(builds, fault, ring, other):
    """Each deleted ring fails its own check, and only that one."""
    _, out = builds.get(fault)
    t = layoutcheck.Tile(str(out / f"{TOP}.gds"), TOP)
    checks = {"guard ring": layoutcheck.check_guard_ring, "dummy ring": layoutcheck.check_dummy_ring}
    with pytest.raises(layoutcheck.LayoutCheckError, match=ring):
        checks[ring](t)
    assert checks[other](t).startswith(f"{other}: ok")
    p = subprocess.run([sys.executable, str(REPO / "flow/layoutcheck.py"), str(out / f"{TOP}.gds")],
                       capture_output=True, text=True, timeout=HANG_GUARD)
    assert p.returncode == 1 and f"FAIL {ring}" in p.stdout


def test_fault_spacing_cut_caught_by_magic(builds, env):
    root, out = builds.get("spacing_cut")
    result = magic_drc(root, out, env)
    assert result["total"] > 0
    assert any("poly.2" in msg for msg in result["rules"]), result


def test_fault_spacing_cut_caught_by_klayout(builds, env):
    root, out = builds.get("spacing_cut")
    result = klayout_drc(root, out, env)
    assert result["total"] > 0
    assert result["rules"].get("poly.2", 0) > 0, result


@pytest.mark.parametrize("fault", ["drain_open", "net_short"])
def test_fault_netlist_faults_are_drc_clean_and_fail_lvs(builds, env, fault):
    root, out = builds.get(fault)
    assert magic_drc(root, out, env)["total"] == 0
    matched, text = lvs(root, out, env)
    assert not matched, f"LVS matched the {fault} layout"


@pytest.mark.parametrize("fault", sorted(p.stem for p in FAULTS.glob("*.patch")))
def test_fault_patch_says_it_is_a_test_bug(fault):
    head = (FAULTS / f"{fault}.patch").read_text().split("\n--- ", 1)[0]
    assert "DELIBERATE TEST BUG" in head and fault in head


# ---------------------------------------------------------------- Magic report parser
def test_parse_magic_reads_counts():
    clean = parse_magic.parse_magic(CASES / "magic_drc/clean.rpt")
    assert clean["total"] == 0 and clean["clean"]
    bad = parse_magic.parse_magic(CASES / "magic_drc/errors.rpt")
    assert bad["total"] == 9 and not bad["clean"]
    assert bad["rules"]["poly spacing < 0.21um (poly.2)"] == 54


@pytest.mark.parametrize("case", ["truncated", "garbled", "noninteger_rule", "noninteger_total",
                                  "fast_style", "inconsistent"])
def test_parse_magic_rejects_bad_report(case):
    with pytest.raises(parse_magic.MagicReportError):
        parse_magic.parse_magic(CASES / f"magic_drc/{case}.rpt")


def test_parse_magic_rejects_missing_file(tmp_path):
    with pytest.raises(parse_magic.MagicReportError):
        parse_magic.parse_magic(tmp_path / "none.rpt")


def test_parse_magic_rejects_real_report_cut_short(builds, env, tmp_path):
    root, out = builds.get()
    magic_drc(root, out, env)
    lines = (out / "magic_drc.rpt").read_text().splitlines(True)
    cut = tmp_path / "cut.rpt"
    cut.write_text("".join(lines[:-1]))
    with pytest.raises(parse_magic.MagicReportError, match="truncated"):
        parse_magic.parse_magic(cut)


# ---------------------------------------------------------------- KLayout report parser
def kcase(name):
    """Hand-made KLayout snippets; stored as NAME.lyrdb.xml / NAME.log.txt (the repository
    ignores *.lyrdb and *.log files)."""
    return CASES / "klayout_drc" / f"{name}.xml" if name.endswith(".lyrdb") else \
        CASES / "klayout_drc" / f"{name}.txt"


def test_parse_klayout_reads_counts():
    clean = parse_klayout.parse_klayout(kcase("clean.lyrdb"), kcase("clean.log"))
    assert clean["total"] == 0 and clean["clean"]
    bad = parse_klayout.parse_klayout(kcase("errors.lyrdb"), kcase("clean.log"))
    assert bad["rules"] == {"poly.2": 3, "m1.2": 1} and bad["total"] == 4


@pytest.mark.parametrize("report,log", [
    ("truncated.lyrdb", "clean.log"),          # report cut short
    ("garbled.lyrdb", "clean.log"),            # unknown element in an item
    ("noninteger.lyrdb", "clean.log"),         # multiplicity not an integer
    ("unknown_category.lyrdb", "clean.log"),   # item of a category the report does not list
    ("clean.lyrdb", "truncated.log"),          # log cut short (no closing release line)
    ("clean.lyrdb", "error.log"),              # error in the run
    ("groups_off.lyrdb", "groups_off.log"),    # run without any group switched on
    ("feol_off.lyrdb", "feol_off.log"),        # FEOL group off
    ("clean.lyrdb", "feol_off.log"),           # FEOL evidence missing from the log only
    ("floating_off.lyrdb", "clean.log"),       # floating-metal group off
    ("clean.lyrdb", "sram_excluded.log"),      # SRAM cells exempted
    ("seal_on.lyrdb", "clean.log"),            # seal group on for a block
])
def test_parse_klayout_rejects_bad_results(report, log):
    with pytest.raises(parse_klayout.KlayoutReportError):
        parse_klayout.parse_klayout(kcase(report), kcase(log))


def test_parse_klayout_rejects_missing_files(tmp_path):
    with pytest.raises(parse_klayout.KlayoutReportError):
        parse_klayout.parse_klayout(tmp_path / "none.lyrdb", kcase("clean.log"))
    with pytest.raises(parse_klayout.KlayoutReportError):
        parse_klayout.parse_klayout(kcase("clean.lyrdb"), tmp_path / "none.log")


def test_parse_klayout_rejects_real_run_with_groups_off(builds, env):
    """The deck run on the clean tile without group switches checks nothing and exits 0."""
    root, out = builds.get()
    deck = f"{PDK_ROOT}/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    rpt, log = out / "groups_off.lyrdb", out / "groups_off.log"
    with open(log, "w") as f:
        p = subprocess.run(["klayout", "-b", "-r", deck, "-rd", f"input={out / (TOP + '.gds')}",
                            "-rd", f"top_cell={TOP}", "-rd", f"report={rpt}", "-rd", "thr=1"],
                           cwd=root, env=env, stdout=f, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, timeout=HANG_GUARD)
    assert p.returncode == 0 and rpt.is_file()
    with pytest.raises(parse_klayout.KlayoutReportError, match="did not run"):
        parse_klayout.parse_klayout(rpt, log, top=TOP)


# ---------------------------------------------------------------- missing tools and inputs
@pytest.fixture(scope="session")
def path_without_eda(tmp_path_factory):
    """A PATH folder with the shell tools the scripts use, without magic and klayout."""
    b = tmp_path_factory.mktemp("bin")
    for tool in ("bash", "env", "dirname", "basename", "mkdir", "mktemp", "rm", "cat", "grep",
                 "tail", "timeout", "printf", "python3", "patch"):
        found = shutil.which(tool)
        if found:
            (b / tool).symlink_to(found)
    assert shutil.which("magic", path=str(b)) is None
    assert shutil.which("klayout", path=str(b)) is None
    return str(b)


def test_missing_magic_fails_build_and_drc(builds, env, path_without_eda, tmp_path):
    root, out = builds.get()
    e = dict(env, PATH=path_without_eda)
    p = run(["bash", "signoff/build_layout.sh", str(tmp_path / "o")], root, e, check=False)
    assert p.returncode != 0 and "magic" in p.stderr
    p = run(["bash", "signoff/magic_drc.sh", str(out / f"{TOP}.gds"), TOP,
             str(tmp_path / "m.rpt")], root, e, check=False)
    assert p.returncode != 0 and "magic" in p.stderr
    with pytest.raises(parse_magic.MagicReportError):
        parse_magic.parse_magic(tmp_path / "m.rpt")


def test_missing_klayout_fails_drc(builds, env, path_without_eda, tmp_path):
    root, out = builds.get()
    e = dict(env, PATH=path_without_eda)
    p = run(["bash", "signoff/klayout_drc.sh", str(out / f"{TOP}.gds"), TOP,
             str(tmp_path / "k.lyrdb"), str(tmp_path / "k.log")], root, e, check=False)
    assert p.returncode != 0 and "klayout" in p.stderr
    with pytest.raises(parse_klayout.KlayoutReportError):
        parse_klayout.parse_klayout(tmp_path / "k.lyrdb", tmp_path / "k.log")


def test_missing_input_fails_every_step(builds, env, tmp_path):
    root, _ = builds.get()
    gds = str(tmp_path / "none.gds")
    p = run(["bash", "signoff/magic_drc.sh", gds, TOP, str(tmp_path / "m.rpt")], root, env,
            check=False)
    assert p.returncode != 0
    p = run(["bash", "signoff/klayout_drc.sh", gds, TOP, str(tmp_path / "k.lyrdb"),
             str(tmp_path / "k.log")], root, env, check=False)
    assert p.returncode != 0
    p = subprocess.run([sys.executable, str(REPO / "flow/layoutcheck.py"), gds],
                       capture_output=True, text=True, timeout=HANG_GUARD)
    assert p.returncode == 2


def test_build_fails_on_a_bad_magic_command(env, tmp_path):
    """Magic prints an unknown layer as a message, not a Tcl error: the build must still fail."""
    root = copy_repo(tmp_path / "repo")
    src = root / "cells/unitcell/layout.py"
    text = src.read_text()
    assert 's.paint("ndiff", QX0' in text
    src.write_text(text.replace('s.paint("ndiff", QX0', 's.paint("nodiff", QX0'))
    p = run(["bash", "signoff/build_layout.sh", str(tmp_path / "out")], root, env, check=False)
    assert p.returncode != 0 and "Unrecognized layer" in p.stderr


def test_magic_drc_fails_on_unknown_top_cell(builds, env, tmp_path):
    root, out = builds.get()
    p = run(["bash", "signoff/magic_drc.sh", str(out / f"{TOP}.gds"), "no_such_cell",
             str(tmp_path / "m.rpt")], root, env, check=False)
    assert p.returncode != 0
