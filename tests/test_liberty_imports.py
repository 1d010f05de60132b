"""No import circle among the modules of src/ribboncap/liberty/: every `import` and `from ... import` statement of
each module (at its top or inside a function, read with ast) that names another module of the package is an
edge, and the graph of those edges has no cycle."""
import ast
from pathlib import Path

import pytest

from ribboncap.inputs import paths

PKG = "ribboncap.liberty"
LIB = paths.ROOT / "src" / "ribboncap" / "liberty"


def liberty_modules(folder: Path = LIB) -> set[str]:
    return {p.stem for p in folder.glob("*.py") if p.stem != "__init__"}


def imported(tree: ast.AST, mods: set[str]) -> set[str]:
    """The package's modules an ast imports: `import ribboncap.liberty.x`, `from ribboncap.liberty import x`,
    `from ribboncap.liberty.x import y` and the relative forms `from . import x`, `from .x import y`."""
    out = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for a in node.names:
                parts = a.name.split(".")
                if a.name.startswith(PKG + ".") and len(parts) > 2 and parts[2] in mods:
                    out.add(parts[2])
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                base = (PKG + "." + base).rstrip(".") if node.level == 1 else None
            if base is None:
                continue
            if base == PKG:
                out |= {a.name for a in node.names if a.name in mods}
            elif base.startswith(PKG + "."):
                name = base.split(".")[2]
                if name in mods:
                    out.add(name)
    return out


def import_graph(folder: Path = LIB) -> dict[str, set[str]]:
    mods = liberty_modules(folder)
    return {m: imported(ast.parse((folder / f"{m}.py").read_text()), mods) - {m} for m in sorted(mods)}


def cycle(graph: dict[str, set[str]]) -> list[str] | None:
    """One cycle of the graph as a list of modules (first == last), or None."""
    state: dict[str, int] = {}
    stack: list[str] = []

    def visit(m):
        state[m] = 1
        stack.append(m)
        for n in sorted(graph.get(m, ())):
            if state.get(n) == 1:
                return stack[stack.index(n):] + [n]
            if n not in state:
                found = visit(n)
                if found:
                    return found
        stack.pop()
        state[m] = 2
        return None

    for m in sorted(graph):
        if m not in state:
            found = visit(m)
            if found:
                return found
    return None


def test_no_import_cycle_among_liberty_modules():
    graph = import_graph()
    assert len(graph) > 10 and "characterise" in graph
    found = cycle(graph)
    assert found is None, "import cycle: " + " -> ".join(found)


@pytest.mark.parametrize("text, edges", [
    ("from ribboncap.liberty import a\n", {"a"}),
    ("import ribboncap.liberty.b as bb\n", {"b"}),
    ("def f():\n    from ribboncap.liberty.a import x\n", {"a"}),
    ("from . import b\nfrom .a import y\n", {"a", "b"}),
    ("from ribboncap.inputs import a\nimport os\n", set()),
])
def test_imports_are_read_at_the_top_and_inside_functions(text, edges):
    assert imported(ast.parse(text), {"a", "b"}) == edges


def test_a_cycle_is_found(tmp_path):
    (tmp_path / "a.py").write_text("from ribboncap.liberty import b\n")
    (tmp_path / "b.py").write_text("def f():\n    from ribboncap.liberty import c\n")
    (tmp_path / "c.py").write_text("import ribboncap.liberty.a\n")
    (tmp_path / "d.py").write_text("from ribboncap.liberty import a\n")
    found = cycle(import_graph(tmp_path))
    assert found is not None and found[0] == found[-1] and set(found) == {"a", "b", "c"}
    (tmp_path / "c.py").write_text("import os\n")
    assert cycle(import_graph(tmp_path)) is None
