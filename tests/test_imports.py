# ----------------------------------------------------------------------
# test_imports.py  Module layering of the package
# ----------------------------------------------------------------------

import ast
import sys
from pathlib import Path

import networkx as nx

PACKAGE = Path(__file__).resolve().parent.parent / "sorrel"


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(path, modules):
    """Modules of the package that PATH imports, at its top or inside a
    function, each resolved to a module file."""
    name = module_name(path)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")
                anchor = anchor[:len(anchor) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            targets = [f"{base}.{alias.name}" for alias in node.names] + [base]
        else:
            continue
        for target in targets:
            while target and target not in modules:
                target = target.rpartition(".")[0]
            if target and target != name:
                found.add(target)
    return found


def graph():
    paths = sorted(PACKAGE.rglob("*.py"))
    modules = {module_name(path) for path in paths}
    edges = nx.DiGraph()
    edges.add_nodes_from(modules)
    for path in paths:
        for target in imported(path, modules):
            # a package's own __init__ is not a layer of its modules
            if not module_name(path).startswith(target + "."):
                edges.add_edge(module_name(path), target)
    return edges


def test_no_circle_of_imports():
    circles = list(nx.simple_cycles(graph()))
    assert not circles, "circles of imports: " + "; ".join(" -> ".join(c + c[:1]) for c in circles)


def test_benches_sit_above_the_measurement_helpers():
    edges = graph()
    assert edges.has_edge("sorrel.characterise.sequential", "sorrel.characterise.measure")
    assert not nx.has_path(edges, "sorrel.characterise.measure", "sorrel.characterise.sequential")
    assert nx.has_path(edges, "sorrel.characterise.scout", "sorrel.characterise.sequential")


def test_a_planted_circle_is_found(tmp_path, monkeypatch):
    folder = tmp_path / "sorrel"
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    (folder / "first.py").write_text("from . import second\n")
    (folder / "second.py").write_text("def late():\n    from .first import thing\n")
    monkeypatch.setattr(sys.modules[__name__], "PACKAGE", folder)
    assert list(nx.simple_cycles(graph())) != []
