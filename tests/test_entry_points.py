"""Every command the README and the Makefile name, started as a user starts it: a fresh interpreter in a
clean working folder (the repository on PYTHONPATH, nothing else), and every project module imported alone
in a fresh interpreter.

- ENTRY_POINTS is the list of `python3 -m MODULE [SUBCOMMAND]` commands. It is held against what the
  Makefile's recipes, the README and the specification's `bench` entries (run by the sign-off as
  `python3 -m MODULE`) name: a command there that is not in the list fails, and so does a listed one
  that nothing names any more or whose module has no source file. Each one's `--help` must exit 0, print
  its usage, and write nothing into the working folder.
- Every `make TARGET` the README names is a target of the Makefile, and `make -n TARGET` expands.
- The generators the Makefile runs as scripts (`cells/<block>/gen.py`, in the Hdl21 venv) print their usage.
- Every module of flow, inscram and cells (a __main__ module apart: it runs its command, and its --help is
  above) imports alone: `python3 -c "import MODULE"`; the modules that import hdl21, directly or through
  another module, in the Hdl21 venv's interpreter.
"""
import ast
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
HPY = ROOT / "build" / "venv-hdl21" / "bin" / "python"
GUARD_S = 300           # a hang guard only: each of these starts and exits in seconds

# (module, subcommand or None): every python3 -m command of the Makefile, the README and the sign-off.
ENTRY_POINTS = (
    ("flow.signoff", None),
    ("flow.unmet", None),
    ("inscram.model", None),
    ("inscram.model", "spectra"),
    ("inscram.cosim", "rtl"),
    ("inscram.cosim", "run"),
    ("inscram.cosim.study", "run"),
    ("cells.array.mc", "run"),
    ("cells.array.mc", "bench"),
    ("cells.array.mc", "headroom"),
    ("cells.array.gradient", "run"),
    ("cells.dac.fs", "run"),
    ("cells.refloop.bench", "loop"),
    ("cells.refloop.bench", None),
    ("cells.refloop.sizing", None),
    ("cells.unitcell.bench", None),
    ("cells.array.rows", None),
    ("cells.driver.sizing", None),
    ("cells.driver.sizing", "char"),
    ("cells.driver.bench", None),
)
NOT_PROJECT = {"pytest", "pip", "venv"}        # modules the Makefile runs that are not the project's
GENERATORS = ("unitcell", "array", "refloop", "dac", "driver")


def _clean_env(tmp: Path) -> dict:
    env = {k: v for k, v in os.environ.items() if not k.startswith(("PYTEST", "PYTHON"))}
    env.update(PYTHONPATH=str(ROOT), HOME=str(tmp / "home"), PYTHONDONTWRITEBYTECODE="1")
    (tmp / "home").mkdir(exist_ok=True)
    return env


def commands_in(text: str, prefix: str) -> set[tuple[str, str | None]]:
    """(module, subcommand) of each `<prefix> -m MODULE [SUBCOMMAND]` in the text; a subcommand is the word
    after the module when it is a plain lower-case word (not an option or a variable)."""
    out = set()
    for m in re.finditer(re.escape(prefix) + r"\s+-m\s+([A-Za-z_][\w.]*)(?:[ \t]+([a-z][a-z0-9_]*)\b(?![.=/]))?",
                         text):
        out.add((m.group(1), m.group(2)))
    return out


def makefile_commands(text: str) -> set[tuple[str, str | None]]:
    return {c for c in commands_in(text, "$(PYTHON)") if c[0] not in NOT_PROJECT}


def readme_commands(text: str) -> set[tuple[str, str | None]]:
    return {c for c in commands_in(text, "python3") if c[0] not in NOT_PROJECT}


def bench_commands(spec: dict) -> set[tuple[str, str | None]]:
    benches = {b["bench"] for b in spec["blocks"].values() if isinstance(b, dict) and b.get("bench")}
    if not benches:
        raise AssertionError("the specification names no block bench")
    return {(b, None) for b in benches}


def module_file(module: str) -> Path | None:
    base = ROOT.joinpath(*module.split("."))
    for p in (base / "__main__.py", base.with_suffix(".py")):
        if p.is_file():
            return p
    return None


def check_list(listed, named) -> None:
    """The test's list against what the project's files name; raises AssertionError naming each difference
    and each listed module without a source."""
    listed, named = set(listed), set(named)
    new = sorted(named - listed, key=str)
    gone = sorted(listed - named, key=str)
    missing = sorted(m for m, _ in listed if module_file(m) is None)
    problems = []
    if new:
        problems.append(f"commands named but not in the test's list: {new}")
    if gone:
        problems.append(f"commands in the test's list that nothing names: {gone}")
    if missing:
        problems.append(f"listed modules with no source (no MODULE.py or MODULE/__main__.py): {missing}")
    if problems:
        raise AssertionError("; ".join(problems))


def _named() -> set:
    spec = yaml.safe_load((ROOT / "spec" / "inscram.yaml").read_text())
    return (makefile_commands((ROOT / "Makefile").read_text()) | readme_commands((ROOT / "README.md").read_text())
            | bench_commands(spec))


# ------------------------------------------------------------------------------ the list, and its own check

def test_the_list_is_what_the_makefile_readme_and_specification_name():
    check_list(ENTRY_POINTS, _named())


def test_the_list_check_fails_on_a_new_command_a_dropped_one_and_a_missing_module():
    named = _named()
    with pytest.raises(AssertionError, match=r"not in the test's list: \[\('cells\.new', 'run'\)\]"):
        check_list(ENTRY_POINTS, named | {("cells.new", "run")})
    with pytest.raises(AssertionError, match="that nothing names"):
        check_list(ENTRY_POINTS, named - {("cells.dac.fs", "run")})
    with pytest.raises(AssertionError, match=r"no source .*'cells\.gone'"):
        check_list(set(ENTRY_POINTS) | {("cells.gone", None)}, named | {("cells.gone", None)})


def test_the_makefile_reader_finds_commands_and_skips_options_and_variables():
    text = ("fs: deps\n\t$(PYTHON) -m cells.dac.fs run --jobs $(JOBS)\nu:\n\t@$(PYTHON) -m flow.unmet\n"
            "s:\n\t$(PYTHON) -m flow.signoff --block $(BLOCK)\nt:\n\t$(PYTHON) -m pytest -q tests\n"
            "d:\n\t$(PYTHON) -m pip install -q\n")
    assert makefile_commands(text) == {("cells.dac.fs", "run"), ("flow.unmet", None), ("flow.signoff", None)}
    assert readme_commands("| `python3 -m cells.array.mc headroom` | x |\n`python3 -m inscram.model --help`") == {
        ("cells.array.mc", "headroom"), ("inscram.model", None)}


def test_every_make_target_the_readme_names_is_a_makefile_target():
    make = (ROOT / "Makefile").read_text()
    targets = set(re.findall(r"^([a-z][\w-]*)\s*:", make, re.M))
    named = set(re.findall(r"`make\s+([a-z][\w-]*)", (ROOT / "README.md").read_text()))
    assert named, "the README names no make target"
    assert named <= targets, f"README targets the Makefile lacks: {sorted(named - targets)}"


@pytest.mark.parametrize("target", ["all", "signoff", "lvs", "drc", "netlist", "unmet", "spectra", "rtl",
                                    "cosim", "hd2", "mc", "mc-full", "mc-bench", "fs", "loop", "sizing",
                                    "driver", "gradient"])
def test_make_dry_run_of_each_target_expands(target, tmp_path):
    p = subprocess.run(["make", "-n", "-C", str(ROOT), target], capture_output=True, text=True, timeout=GUARD_S,
                       env=_clean_env(tmp_path))
    assert p.returncode == 0, p.stderr
    assert p.stdout.strip()


# ------------------------------------------------------------------------------ each command, as a user starts it

@pytest.mark.parametrize("module,sub", ENTRY_POINTS, ids=[f"{m} {s or ''}".strip() for m, s in ENTRY_POINTS])
def test_command_help_in_a_fresh_interpreter_and_a_clean_folder(module, sub, tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    cmd = [sys.executable, "-m", module] + ([sub] if sub else []) + ["--help"]
    p = subprocess.run(cmd, cwd=work, env=_clean_env(tmp_path), capture_output=True, text=True, timeout=GUARD_S)
    assert p.returncode == 0, f"{' '.join(cmd[1:])}: exit {p.returncode}\n{p.stderr[-3000:]}"
    assert "usage:" in p.stdout, p.stdout[:500]
    if sub:
        assert sub in p.stdout.split("\n", 1)[0] or sub in p.stdout[:300], p.stdout[:300]
    assert list(work.iterdir()) == [], f"--help wrote {sorted(x.name for x in work.iterdir())}"


@pytest.mark.parametrize("block", GENERATORS)
def test_generator_script_help_in_the_hdl21_venv(block, tmp_path):
    if not HPY.is_file():
        pytest.fail(f"the Hdl21 venv is missing ({HPY}); `make venv` builds it")
    work = tmp_path / "work"
    work.mkdir()
    p = subprocess.run([str(HPY), str(ROOT / "cells" / block / "gen.py"), "--help"], cwd=work,
                       env=_clean_env(tmp_path), capture_output=True, text=True, timeout=GUARD_S)
    assert p.returncode == 0, p.stderr[-3000:]
    assert "usage:" in p.stdout and "--out" in p.stdout
    assert list(work.iterdir()) == []


# ------------------------------------------------------------------------------ every module alone

def _modules() -> list[str]:
    out = []
    for pkg in ("flow", "inscram", "cells"):
        for p in sorted((ROOT / pkg).rglob("*.py")):
            parts = list(p.relative_to(ROOT).with_suffix("").parts)
            if parts[-1] == "__main__":
                continue
            if parts[-1] == "__init__":
                parts = parts[:-1]
            out.append(".".join(parts))
    return out


def _needs_hdl21() -> set[str]:
    """Modules that import hdl21 or sky130_hdl21, directly or through project modules."""
    direct, deps = set(), {}
    mods = set(_modules())
    for m in mods:
        f = ROOT.joinpath(*m.split("."))
        f = f / "__init__.py" if f.is_dir() else f.with_suffix(".py")
        names = set()
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, ast.Import):
                names |= {a.name for a in node.names}
            elif isinstance(node, ast.ImportFrom) and not node.level and node.module:
                names |= {node.module} | {f"{node.module}.{a.name}" for a in node.names}
        if any(n.split(".")[0] in ("hdl21", "sky130_hdl21") for n in names):
            direct.add(m)
        deps[m] = {n for n in names if n in mods}
    need, changed = set(direct), True
    while changed:
        changed = False
        for m, d in deps.items():
            if m not in need and d & need:
                need.add(m)
                changed = True
    return need


MODULES = _modules()
HDL21 = _needs_hdl21()


def test_the_module_list_is_the_whole_project():
    assert len(MODULES) > 60 and "inscram.rtl.trim_table" in MODULES and "cells.dac.bench" in MODULES
    assert {"cells.hdl", "cells.unitcell.gen", "cells.dac.gen"} <= HDL21
    assert "cells.dac.bench" not in HDL21


@pytest.mark.parametrize("module", MODULES)
def test_module_imports_alone_in_a_fresh_interpreter(module, tmp_path):
    exe = HPY if module in HDL21 else Path(sys.executable)
    if not exe.is_file():
        pytest.fail(f"the Hdl21 venv is missing ({HPY}); `make venv` builds it")
    work = tmp_path / "work"
    work.mkdir()
    p = subprocess.run([str(exe), "-c", f"import {module}"], cwd=work, env=_clean_env(tmp_path),
                       capture_output=True, text=True, timeout=GUARD_S)
    assert p.returncode == 0, f"import {module} ({exe}): exit {p.returncode}\n{p.stderr[-3000:]}"
    assert list(work.iterdir()) == []
