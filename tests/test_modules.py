# ======================================================================
#  test_modules.py  imports between the package's modules
# ======================================================================

import ast

import pytest

from conftest import ROOT

PACKAGE = ROOT / "src" / "nave_sizer"


def imports_of(path):
    """Package modules that one source file imports at its top level or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found.update(alias.name for alias in node.names)
    return found


def cycle(graph):
    """One cycle of the graph as a list of names, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(graph.get(name, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


@pytest.mark.parametrize("graph, expected", [
    ({"ota": {"inversion"}, "inversion": {"ota"}},       ["inversion", "ota", "inversion"]),
    ({"inversion": {"ota"}, "ota": {"inversion"}},       ["inversion", "ota", "inversion"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}},               ["a", "b", "c", "a"]),
    ({"inversion": {"ota"}, "ota": {"devices"}},          None),
])
def test_cycle_finder(graph, expected):
    assert cycle(graph) == expected


def test_no_modules_import_each_other():
    graph = {path.stem: imports_of(path) for path in PACKAGE.glob("*.py")}
    assert set(graph) >= {"ota", "inversion", "devices", "sizing"}
    assert "ota" in graph["inversion"]
    assert cycle(graph) is None, " -> ".join(cycle(graph))
