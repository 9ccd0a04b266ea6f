import ast
import pathlib

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "baize"


def imports(path):
    """The package's modules that a file imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found |= {node.module} if node.module else {alias.name for alias in node.names}
    return found


def circle(graph):
    """One circle of the graph as a list of modules, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for other in sorted(graph.get(name, ())):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state and (found := visit(other, path + [other])):
                return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state and (found := visit(name, [name])):
            return found
    return None


def test_circle_is_found_and_a_chain_is_not():
    assert circle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert circle({"b": {"a"}, "a": {"b"}}) == ["a", "b", "a"]
    assert circle({"a": {"b"}, "b": {"c"}, "c": set()}) is None


def test_function_level_import_counts(tmp_path):
    file = tmp_path / "one.py"
    file.write_text("def run():\n    from . import two\n")
    assert imports(file) == {"two"}


def test_package_has_no_import_circle():
    graph = {path.stem: imports(path) for path in PACKAGE.glob("*.py")}
    assert len(graph) > 20
    assert circle(graph) is None


def test_corner_module_imports_nothing_of_the_package():
    assert imports(PACKAGE / "corners.py") == set()


def test_study_module_imports_neither_study():
    assert not imports(PACKAGE / "study.py") & {"wireloads", "crossings", "drift"}
    assert "study" in imports(PACKAGE / "wireloads.py") and "study" in imports(PACKAGE / "crossings.py")
