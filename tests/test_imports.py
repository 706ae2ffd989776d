# Import order tests

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "amber_gate"


def imports_of(text):
    """Package modules that a module imports, at its top and inside functions."""
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found.update(alias.name for alias in node.names)
    return found


def cycle(graph):
    """One import cycle of a module graph as a list of names, or None."""
    state, path = {}, []

    def visit(name):
        state[name] = "open"
        path.append(name)
        for other in sorted(graph.get(name, ())):
            if other not in graph:
                continue
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        path.pop()
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


def package_graph(folder=PACKAGE):
    return {path.stem: imports_of(path.read_text()) for path in folder.glob("*.py")}


def test_package_has_no_import_cycle():
    graph = package_graph()
    assert {"compare", "cornermethods", "gate", "methodsreport"} <= set(graph)
    assert cycle(graph) is None


def test_compare_gate_and_corner_methods_import_downwards():
    graph = package_graph()
    assert "cornermethods" not in graph["compare"] and "gate" not in graph["compare"]
    assert "cornermethods" not in graph["gate"]
    assert {"compare", "gate"} <= graph["cornermethods"]


@pytest.mark.parametrize("graph, expected", [
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
    ({"b": {"a"}, "a": {"b"}}, ["a", "b", "a"]),
])
def test_cycle_is_found_in_any_order(graph, expected):
    assert cycle(graph) == expected


def test_import_inside_a_function_counts():
    text = "def main():\n    from . import cornermethods\n"
    assert imports_of(text) == {"cornermethods"}
    assert cycle({"compare": imports_of(text), "cornermethods": {"compare"}}) is not None


def test_garbled_module_fails():
    with pytest.raises(SyntaxError):
        imports_of("from . import (\n")
