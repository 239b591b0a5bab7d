import ast
from pathlib import Path

import pytest

MEASURE = Path(__file__).resolve().parent.parent / "measure"


def local_imports(tree):
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found.update(alias.name for alias in node.names)
    return found


def graph(folder):
    edges = {}
    for path in sorted(folder.glob("*.py")):
        tree = ast.parse(path.read_text())
        edges[path.stem] = local_imports(tree)
    return edges


def cycle(edges):
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for child in sorted(edges.get(name, ())):
            if state.get(child) == "open":
                return trail[trail.index(child):] + [child]
            if child not in state:
                found = visit(child, trail + [child])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def nested_imports(folder):
    late = []
    for path in sorted(folder.glob("*.py")):
        tree = ast.parse(path.read_text())
        for function in ast.walk(tree):
            if isinstance(function, (ast.FunctionDef, ast.AsyncFunctionDef)):
                late += [f"{path.stem}.{function.name}" for node in ast.walk(function)
                         if isinstance(node, (ast.Import, ast.ImportFrom))]
    return late


def test_measure_imports_form_no_circle():
    assert cycle(graph(MEASURE)) is None


def test_measure_imports_at_the_top_only():
    assert nested_imports(MEASURE) == []


def test_receiver_and_model_share_the_gate_windows():
    edges = graph(MEASURE)
    assert "gates" in edges["receiver"] and "gates" in edges["blocks"]
    assert "receiver" not in edges["blocks"]


@pytest.mark.parametrize("files, circle", [
    ({"a": "from . import b\n", "b": "from .c import x\n", "c": "from .a import y\n"}, ["a", "b", "c", "a"]),
    ({"a": "from . import b\n", "b": "import numpy\n"}, None),
])
def test_cycle_finder(tmp_path, files, circle):
    for name, text in files.items():
        (tmp_path / f"{name}.py").write_text(text)
    assert cycle(graph(tmp_path)) == circle


def test_nested_import_is_found(tmp_path):
    (tmp_path / "a.py").write_text("def late():\n    from . import b\n    return b\n")
    assert nested_imports(tmp_path) == ["a.late"]
