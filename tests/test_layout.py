"""The package's layout: ucurve's subpackages follow the data flow (the specification and its
verdicts at the bottom, then the Liberty reader and writer, the kit's files, ngspice, the response
surfaces, sign-off, the pipeline and the command line on top), no module imports another in a
circle, and the
independent path (checks/) takes from ucurve only the specification and the netlist parser.

Every import statement counts, at module level or inside a function, found by Python's own parser
(ast) in each file; a relative import is resolved against the file's package."""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# The rank of each part of ucurve: a module imports only from parts of lower or equal rank.
RANK = {"spec": 0, "gates": 0, "liberty": 1, "kit": 2, "sim": 3, "rsm": 4, "signoff": 5, "pipeline": 6, "cli": 7,
        "__init__": 0}
# What the independent path (checks/) may take from ucurve.
CHECKS_MAY_IMPORT = {"ucurve", "ucurve.spec", "ucurve.kit", "ucurve.kit.extract"}


def _module_name(path: Path) -> str:
    parts = list(path.relative_to(ROOT).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def _imports(path: Path) -> set[str]:
    """The modules that `path` imports (for `from P import x`, P.x when that is a module of the
    project, else P)."""
    mod = _module_name(path)
    pkg = mod if path.name == "__init__.py" else mod.rpartition(".")[0]
    out = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = pkg.split(".")
                base = base[:len(base) - (node.level - 1)]
                src = ".".join(base + ([node.module] if node.module else []))
            else:
                src = node.module
            for a in node.names:
                full = f"{src}.{a.name}"
                out.add(full if _exists(full) else src)
    return {m for m in out if m.split(".")[0] in ("ucurve", "checks")}


def _exists(mod: str) -> bool:
    p = ROOT.joinpath(*mod.split("."))
    return p.with_suffix(".py").is_file() or (p / "__init__.py").is_file()


def _graph() -> dict[str, set[str]]:
    files = sorted(ROOT.glob("ucurve/**/*.py")) + sorted(ROOT.glob("checks/**/*.py"))
    return {_module_name(f): _imports(f) for f in files}


def _part(mod: str) -> str:
    parts = mod.split(".")
    return parts[1] if len(parts) > 1 else "__init__"


def _cycle(graph: dict[str, set[str]]) -> list[str] | None:
    """One import circle of the graph (its modules in order), or None."""
    state, stack = {}, []

    def visit(m):
        state[m] = 1
        stack.append(m)
        for n in sorted(graph.get(m, ())):
            if n == m or n not in graph:
                continue
            if state.get(n) == 1:
                return stack[stack.index(n):] + [n]
            if n not in state:
                c = visit(n)
                if c:
                    return c
        stack.pop()
        state[m] = 2
        return None

    for m in sorted(graph):
        if m not in state:
            c = visit(m)
            if c:
                return c
    return None


def test_the_graph_is_read():
    g = _graph()
    assert "ucurve.signoff.run" in g and "ucurve.signoff.words" in g["ucurve.signoff.unmet"]
    assert "ucurve.spec" in g["ucurve.sim.spice"]


def test_no_module_imports_another_in_a_circle():
    c = _cycle(_graph())
    assert c is None, "import circle: " + " -> ".join(c)


def test_a_planted_circle_is_found():
    g = _graph()
    g["ucurve.signoff.unmet"] = g["ucurve.signoff.unmet"] | {"ucurve.signoff.report"}
    assert g["ucurve.signoff.report"] >= {"ucurve.signoff.unmet"}
    assert _cycle(g) is not None


def _against_flow(graph: dict[str, set[str]]) -> list[str]:
    """Each import of a ucurve module from a part of higher rank."""
    return sorted(f"{m} imports {d}" for m, deps in graph.items() if m.startswith("ucurve")
                  for d in deps if d.startswith("ucurve") and RANK[_part(d)] > RANK[_part(m)])


def _taken_by_checks(graph: dict[str, set[str]]) -> set[str]:
    return {d for m, deps in graph.items() if m.startswith("checks") for d in deps if d.startswith("ucurve")}


def test_each_part_imports_only_from_below():
    bad = _against_flow(_graph())
    assert not bad, "imports against the data flow: " + "; ".join(bad)


@pytest.mark.parametrize("module, dep", [("ucurve.sim.charz", "ucurve.rsm.surfaces"),
                                         ("ucurve.liberty.write", "ucurve.kit.cells"),
                                         ("ucurve.rsm.surfaces", "ucurve.signoff.report"),
                                         ("ucurve.signoff.run", "ucurve.pipeline")])
def test_a_planted_upward_import_is_found(module, dep):
    g = _graph()
    assert module in g and dep in g
    g[module] = g[module] | {dep}
    assert _against_flow(g) == [f"{module} imports {dep}"]


def test_the_independent_path_takes_only_the_spec_and_the_netlist_parser():
    taken = _taken_by_checks(_graph())
    assert "ucurve.spec" in taken, "checks/ imports nothing of ucurve: the graph was not read"
    assert taken <= CHECKS_MAY_IMPORT, f"checks/ imports {sorted(taken - CHECKS_MAY_IMPORT)}"


def test_a_planted_import_of_the_product_by_the_independent_path_is_found():
    g = _graph()
    m = next(m for m in sorted(g) if m.startswith("checks."))
    g[m] = g[m] | {"ucurve.sim.spice"}
    assert _taken_by_checks(g) - CHECKS_MAY_IMPORT == {"ucurve.sim.spice"}
