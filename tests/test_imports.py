"""The project's import graph: read from every module's source (ast; nothing is imported), it must hold no
cycle between modules and no import from a lower layer into a higher one.

The layers, lowest first (README, "Tree"): flow (the specification, one parser per tool, the runners) ->
inscram.model (the reference model) -> inscram.rtl (the RTL's tools: Icarus, the probes, the trim
decoder's table) -> cells (the blocks and their benches) -> inscram.cosim (the co-simulation and the
study, which drive the DAC top). A module may import its own layer or any below it.

An edge is every `import` and `from ... import` anywhere in a module (inside functions too), to each
project module it names and to the packages on the way (`import a.b.c` runs a and a.b first), except a
module's own parent packages (always imported before it). The checks are made on constructed pairs of
modules first (a cycle, an upward import), which must fail, then on the project, which must pass.
"""
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGES = ("flow", "inscram", "cells")
LAYERS = (("flow", 0), ("inscram.model", 1), ("inscram.rtl", 2), ("cells", 3), ("inscram.cosim", 4),
          ("inscram", 0))          # the bare package `inscram` (its __init__ imports nothing)


class ImportGraphError(AssertionError):
    pass


def modules(root: Path, packages=PACKAGES) -> dict[str, Path]:
    """{dotted module name: source file} of every .py file under the packages (a package is its
    __init__.py). A package folder without __init__.py, or a source that does not parse, raises."""
    out = {}
    for pkg in packages:
        base = root / pkg
        if not (base / "__init__.py").is_file():
            raise ImportGraphError(f"{base} is not a package (no __init__.py)")
        for p in sorted(base.rglob("*.py")):
            parts = list(p.relative_to(root).with_suffix("").parts)
            for k in range(1, len(parts)):
                if not (root.joinpath(*parts[:k]) / "__init__.py").is_file():
                    raise ImportGraphError(f"{p}: folder {'/'.join(parts[:k])} has no __init__.py")
            if parts[-1] == "__init__":
                parts = parts[:-1]
            out[".".join(parts)] = p
    if not out:
        raise ImportGraphError(f"no modules under {root} in {packages}")
    return out


def from_module(pkg: str, node: ast.ImportFrom, path: Path) -> str:
    """The dotted module a `from ... import` names, its relative levels taken from package `pkg` (the
    importing module's package)."""
    if not node.level:
        return node.module
    base = pkg.split(".")
    if node.level - 1 >= len(base):
        raise ImportGraphError(f"{path}:{node.lineno}: relative import above the top package")
    return ".".join(base[:len(base) - (node.level - 1)] + ([node.module] if node.module else []))


def edges(name: str, path: Path, mods: dict) -> set[str]:
    """The project modules that module `name` imports (see the module docstring)."""
    tree = ast.parse(path.read_text(), str(path))          # a SyntaxError fails the test
    pkg = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            mod = from_module(pkg, node, path)
            targets = [mod] + [f"{mod}.{a.name}" for a in node.names]
        else:
            continue
        for t in targets:
            parts = t.split(".")
            for k in range(1, len(parts) + 1):
                m = ".".join(parts[:k])
                if m in mods and m != name and not name.startswith(m + "."):
                    found.add(m)
    return found


def graph(root: Path, packages=PACKAGES) -> dict[str, set[str]]:
    mods = modules(root, packages)
    return {m: edges(m, p, mods) for m, p in mods.items()}


def cycles(g: dict) -> list[list[str]]:
    """Each strongly connected component of more than one module (or a module importing itself), as one
    cycle through it, in import order and sorted so that the report is the same every run."""
    index, low, stack, on, comps = {}, {}, [], set(), []
    counter = [0]

    def visit(v):                       # Tarjan, iterative over the edges of each node
        work = [(v, iter(sorted(g[v])))]
        index[v] = low[v] = counter[0]
        counter[0] += 1
        stack.append(v)
        on.add(v)
        while work:
            node, it = work[-1]
            for w in it:
                if w not in index:
                    index[w] = low[w] = counter[0]
                    counter[0] += 1
                    stack.append(w)
                    on.add(w)
                    work.append((w, iter(sorted(g[w]))))
                    break
                if w in on:
                    low[node] = min(low[node], index[w])
            else:
                work.pop()
                if work:
                    low[work[-1][0]] = min(low[work[-1][0]], low[node])
                if low[node] == index[node]:
                    comp = []
                    while True:
                        w = stack.pop()
                        on.discard(w)
                        comp.append(w)
                        if w == node:
                            break
                    if len(comp) > 1 or node in g[node]:
                        comps.append(sorted(comp))

    for v in sorted(g):
        if v not in index:
            visit(v)
    return [_cycle_in(g, c) for c in sorted(comps)]


def _cycle_in(g: dict, comp: list[str]) -> list[str]:
    """One closed path through the component's first module (breadth first, so the shortest)."""
    inside, start = set(comp), comp[0]
    prev, frontier = {start: None}, [start]
    while frontier:
        nxt = []
        for v in frontier:
            for w in sorted(g[v]):
                if w == start:
                    path = [v]
                    while prev[path[-1]] is not None:
                        path.append(prev[path[-1]])
                    return [start] + path[::-1][1:] + [start] if v != start else [start, start]
                if w in inside and w not in prev:
                    prev[w] = v
                    nxt.append(w)
        frontier = nxt
    raise ImportGraphError(f"no cycle found through {comp}")


def layer(name: str) -> int:
    best = None
    for prefix, n in LAYERS:
        if (name == prefix or name.startswith(prefix + ".")) and (best is None or len(prefix) > len(best[0])):
            best = (prefix, n)
    if best is None:
        raise ImportGraphError(f"module {name} is in no layer")
    return best[1]


def upward(g: dict) -> list[str]:
    """Each import into a higher layer, as 'a (layer i) imports b (layer j)'."""
    return [f"{a} (layer {layer(a)}) imports {b} (layer {layer(b)})"
            for a in sorted(g) for b in sorted(g[a]) if layer(b) > layer(a)]


def check(root: Path, packages=PACKAGES) -> None:
    g = graph(root, packages)
    cyc = cycles(g)
    if cyc:
        raise ImportGraphError("import cycles: " + "; ".join(" -> ".join(c) for c in cyc))
    up = upward(g)
    if up:
        raise ImportGraphError("imports into a higher layer: " + "; ".join(up))


def defined_names(path: Path) -> set[str]:
    """The names a module binds at its top level (defs, classes, assignments, imports), read by ast."""
    names = set()
    for node in ast.parse(path.read_text(), str(path)).body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            names.add(node.name)
        elif isinstance(node, (ast.Assign, ast.AnnAssign, ast.AugAssign)):
            for tgt in (node.targets if isinstance(node, ast.Assign) else [node.target]):
                for n in ast.walk(tgt):
                    if isinstance(n, ast.Name):
                        names.add(n.id)
        elif isinstance(node, ast.Import):
            names |= {(a.asname or a.name).split(".")[0] for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            names |= {a.asname or a.name for a in node.names}
        elif isinstance(node, (ast.If, ast.Try)):
            for sub in ast.walk(node):
                if isinstance(sub, (ast.FunctionDef, ast.ClassDef)):
                    names.add(sub.name)
                elif isinstance(sub, ast.Assign):
                    names |= {n.id for t_ in sub.targets for n in ast.walk(t_) if isinstance(n, ast.Name)}
                elif isinstance(sub, (ast.Import, ast.ImportFrom)):
                    names |= {(a.asname or a.name).split(".")[0] for a in sub.names}
    return names


def unresolved(root: Path, packages=PACKAGES) -> list[str]:
    """Each `from M import n` (anywhere in a module, inside functions too) of a project module M that binds
    no n and has no submodule n: an import that fails only when that line runs."""
    mods = modules(root, packages)
    bound = {m: defined_names(p) for m, p in mods.items()}
    out = []
    for name, path in sorted(mods.items()):
        pkg = name if path.name == "__init__.py" else name.rpartition(".")[0]
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if not isinstance(node, ast.ImportFrom):
                continue
            mod = from_module(pkg, node, path)
            if mod not in mods:
                continue
            for a in node.names:
                if a.name != "*" and a.name not in bound[mod] and f"{mod}.{a.name}" not in mods:
                    out.append(f"{name}:{node.lineno} imports {a.name} from {mod}, which has no such name")
    return out


# ------------------------------------------------------------------------------ constructed cases

def _tree(tmp_path, files: dict) -> Path:
    for rel, text in files.items():
        p = tmp_path / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return tmp_path


def test_a_pair_of_modules_that_import_each_other_fails_naming_the_cycle(tmp_path):
    root = _tree(tmp_path, {"cells/__init__.py": "", "cells/a.py": "from cells import b\n",
                            "cells/b.py": "import cells.a\n"})
    with pytest.raises(ImportGraphError, match=r"import cycles: cells\.a -> cells\.b -> cells\.a"):
        check(root, ("cells",))


def test_a_cycle_through_a_package_init_is_found(tmp_path):
    """The shape that stopped make fs: a cell imports one module of a package whose __init__ imports a
    module that imports the cell back. The cycle runs through the package's __init__."""
    root = _tree(tmp_path, {"cells/__init__.py": "", "cells/dac/__init__.py": "",
                            "cells/dac/bench.py": "from inscram.cosim.trim import tap_lines\n",
                            "inscram/__init__.py": "",
                            "inscram/cosim/__init__.py": "from .harness import run\n",
                            "inscram/cosim/harness.py": "from cells.dac.bench import SENSE\n",
                            "inscram/cosim/trim.py": "X = 1\n"})
    with pytest.raises(ImportGraphError, match=r"cells\.dac\.bench -> inscram\.cosim -> inscram\.cosim\.harness "
                                               r"-> cells\.dac\.bench"):
        check(root, ("cells", "inscram"))


def test_a_cycle_through_an_import_inside_a_function_is_found(tmp_path):
    root = _tree(tmp_path, {"flow/__init__.py": "", "flow/a.py": "import flow.b\n",
                            "flow/b.py": "def f():\n    from flow.a import g\n"})
    with pytest.raises(ImportGraphError, match=r"flow\.a -> flow\.b -> flow\.a"):
        check(root, ("flow",))


def test_a_relative_cycle_is_found(tmp_path):
    root = _tree(tmp_path, {"flow/__init__.py": "", "flow/x/__init__.py": "", "flow/x/a.py": "from . import b\n",
                            "flow/x/b.py": "from .a import thing\n"})
    with pytest.raises(ImportGraphError, match=r"flow\.x\.a -> flow\.x\.b -> flow\.x\.a"):
        check(root, ("flow",))


def test_a_submodule_under_its_own_package_init_is_no_cycle(tmp_path):
    root = _tree(tmp_path, {"flow/__init__.py": "from .a import f\n", "flow/a.py": "from . import b\n",
                            "flow/b.py": "X = 1\n"})
    check(root, ("flow",))


def test_an_import_into_a_higher_layer_fails(tmp_path):
    root = _tree(tmp_path, {"inscram/__init__.py": "", "inscram/model/__init__.py": "",
                            "inscram/model/m.py": "def f():\n    import cells.x\n",
                            "cells/__init__.py": "", "cells/x.py": "import inscram.model.m\n"})
    with pytest.raises(ImportGraphError, match="import cycles"):
        check(root, ("cells", "inscram"))
    (root / "cells/x.py").write_text("X = 1\n")
    with pytest.raises(ImportGraphError, match=r"inscram\.model\.m \(layer 1\) imports cells\.x \(layer 3\)"):
        check(root, ("cells", "inscram"))


def test_a_cell_importing_the_cosimulation_fails_even_without_a_cycle(tmp_path):
    root = _tree(tmp_path, {"inscram/__init__.py": "", "inscram/cosim/__init__.py": "",
                            "inscram/cosim/trim.py": "X = 1\n", "cells/__init__.py": "",
                            "cells/bench.py": "from inscram.cosim.trim import X\n"})
    with pytest.raises(ImportGraphError, match=r"cells\.bench \(layer 3\) imports inscram\.cosim \(layer 4\)"):
        check(root, ("cells", "inscram"))


def test_a_source_that_does_not_parse_fails(tmp_path):
    root = _tree(tmp_path, {"flow/__init__.py": "", "flow/a.py": "import (\n"})
    with pytest.raises(SyntaxError):
        check(root, ("flow",))


def test_a_folder_without_init_fails(tmp_path):
    root = _tree(tmp_path, {"flow/__init__.py": "", "flow/sub/a.py": "X = 1\n"})
    with pytest.raises(ImportGraphError, match="has no __init__.py"):
        check(root, ("flow",))


def test_an_import_of_a_name_the_module_lacks_is_found_inside_a_function(tmp_path):
    """The shape that stopped `make cosim` once: a command's function imported `run` from the module it had
    moved out of; nothing imports that line until the command runs."""
    root = _tree(tmp_path, {"inscram/__init__.py": "", "inscram/cosim/__init__.py": "",
                            "inscram/cosim/harness.py": "X = 1\ndef collect():\n    pass\n",
                            "inscram/cosim/runner.py": "def run():\n    pass\n",
                            "inscram/cosim/__main__.py": "def cmd():\n    from .harness import X, run\n"})
    assert unresolved(root, ("inscram",)) == ["inscram.cosim.__main__:2 imports run from inscram.cosim.harness, "
                                              "which has no such name"]
    (root / "inscram/cosim/__main__.py").write_text("def cmd():\n    from .harness import X\n    from .runner import run\n")
    assert unresolved(root, ("inscram",)) == []


def test_every_from_import_of_a_project_module_names_what_it_defines():
    assert unresolved(ROOT) == []


def test_a_module_in_no_layer_fails():
    with pytest.raises(ImportGraphError, match="in no layer"):
        layer("tools.x")


# ------------------------------------------------------------------------------ the project

def test_the_project_has_no_import_cycle_and_imports_only_downward():
    g = graph(ROOT)
    assert len(g) > 60, f"only {len(g)} modules read"
    assert "inscram.rtl.trim_table" in g and "cells.dac.bench" in g and "inscram.cosim.runner" in g
    assert "inscram.rtl.trim_table" in g["cells.dac.bench"]       # the edge that once closed a cycle
    check(ROOT)
