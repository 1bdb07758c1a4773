# ----------------------------------------------------------------------------
# test_imports.py  Modules of the package import one another one way only
# ----------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "postcorner"


def imports(folder):
    """Modules of the package that each module imports, inside functions too."""
    graph = {}
    for path in sorted(Path(folder).glob("*.py")):
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                found |= {node.module.split(".")[0]} if node.module else \
                         {alias.name for alias in node.names}
        graph[path.stem] = found
    return graph


def cycle(graph):
    """One circle of imports as a list of modules, or None."""
    state, stack = {}, []

    def visit(name):
        state[name] = "open"
        stack.append(name)
        for other in sorted(graph[name] & set(graph)):
            if state.get(other) == "open":
                return stack[stack.index(other):] + [other]
            if other not in state and (found := visit(other)):
                return found
        state[name] = "done"
        stack.pop()
        return None

    for name in sorted(graph):
        if name not in state and (found := visit(name)):
            return found
    return None


def test_the_package_imports_in_no_circle():
    assert cycle(imports(PACKAGE)) is None


@pytest.mark.parametrize("graph, expected", [
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"b"}}, ["b", "c", "b"]),
    ({"a": {"a"}}, ["a", "a"]),
])
def test_a_circle_is_found(graph, expected):
    assert cycle(graph) == expected


def test_a_diamond_is_no_circle():
    assert cycle({"a": {"b", "c"}, "b": {"d"}, "c": {"d"}, "d": set(), "e": {"numpy"}}) is None


def test_an_import_inside_a_function_counts(tmp_path):
    (tmp_path / "left.py").write_text("from . import right\n")
    (tmp_path / "right.py").write_text("def known():\n    from . import left\n    return left\n")
    assert cycle(imports(tmp_path)) == ["left", "right", "left"]
