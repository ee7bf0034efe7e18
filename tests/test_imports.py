"""The package's import graph: no circle, layers as the README maps them, and the check shown on hand packages."""
import ast
import re
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "inskew"


def module_name(path, package):
    """The dotted name of a module file under a package folder (a package's __init__ is the package)."""
    parts = path.relative_to(package.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(path, package, modules):
    """The package's modules that one file imports, at its top level or inside a function; a file that does not
    parse raises SyntaxError naming it."""
    name = module_name(path, package)
    here = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    tree = ast.parse(path.read_text(), filename=str(path))
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            wanted = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = here[:len(here) - node.level + 1] if node.level else []
            module = ".".join(base + (node.module.split(".") if node.module else []))
            wanted = [f"{module}.{alias.name}" for alias in node.names]
        else:
            continue
        for dotted in wanted:
            # the longest part of the name that is a module: inskew.kit.PAIRS is inskew.kit
            parts = dotted.split(".")
            while parts and ".".join(parts) not in modules:
                parts.pop()
            if parts:
                found.add(".".join(parts))
    found.discard(name)
    return found


def graph(package):
    """{module: the package's modules it imports} for every .py file under a package folder."""
    files = sorted(Path(package).rglob("*.py"))
    modules = {module_name(path, package) for path in files}
    return {module_name(path, package): imported(path, package, modules) for path in files}


def circle(edges):
    """One import circle as a list of modules, first repeated at the end, or None."""
    state, trail = {}, []

    def visit(module):
        state[module] = "open"
        trail.append(module)
        for other in sorted(edges.get(module, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        state[module] = "done"
        trail.pop()
        return None

    for module in sorted(edges):
        if module not in state:
            found = visit(module)
            if found:
                return found
    return None


def reaches(edges, start, target):
    """True if start imports target, directly or through other modules."""
    seen, todo = set(), [start]
    while todo:
        module = todo.pop()
        for other in edges.get(module, ()):
            if other == target:
                return True
            if other not in seen:
                seen.add(other)
                todo.append(other)
    return False


def write(root, files):
    """Write a hand package {relative path: text} under root."""
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_the_package_has_no_import_circle():
    edges = graph(PACKAGE)
    found = circle(edges)
    assert found is None, "import circle: " + " -> ".join(found)


def test_the_reader_sees_every_module_and_both_kinds_of_import():
    edges = graph(PACKAGE)
    assert set(edges) == {module_name(p, PACKAGE) for p in PACKAGE.rglob("*.py")}
    assert "inskew.kit" in edges["inskew.layout.row"]            # from inskew import kit
    assert "inskew.repo" in edges["inskew.pinphase"]             # from inskew.repo import ROOT, ...
    assert "inskew.study.checkset" in edges["inskew.study.report"]  # inside a function


def test_the_base_modules_import_nothing_of_the_package_and_layout_no_report():
    edges = graph(PACKAGE)
    assert edges["inskew.repo"] == set() and edges["inskew.kit"] == set()
    for module in (m for m in edges if m.startswith("inskew.layout")):
        for report in ("inskew.pinphase", "inskew.block", "inskew.study.report", "inskew.study.run"):
            assert not reaches(edges, module, report), f"{module} imports {report}"


def test_a_hand_circle_is_found_and_named(tmp_path):
    """a imports b inside a function, b imports a at its top: the circle is a -> b -> a."""
    write(tmp_path, {"hand/__init__.py": "", "hand/a.py": "def f():\n    from hand import b\n    return b\n",
                     "hand/b.py": "import hand.a\n", "hand/c.py": "from hand.a import f\n"})
    edges = graph(tmp_path / "hand")
    assert edges == {"hand": set(), "hand.a": {"hand.b"}, "hand.b": {"hand.a"}, "hand.c": {"hand.a"}}
    assert circle(edges) == ["hand.a", "hand.b", "hand.a"]


def test_a_relative_import_circle_is_found(tmp_path):
    write(tmp_path, {"hand/__init__.py": "", "hand/sub/__init__.py": "", "hand/sub/a.py": "from . import b\n",
                     "hand/sub/b.py": "from ..sub.a import x\n", "hand/top.py": "from .sub import a\n"})
    edges = graph(tmp_path / "hand")
    assert edges["hand.sub.a"] == {"hand.sub.b"} and edges["hand.sub.b"] == {"hand.sub.a"}
    assert circle(edges) == ["hand.sub.a", "hand.sub.b", "hand.sub.a"]


def test_a_package_without_circle_passes(tmp_path):
    write(tmp_path, {"hand/__init__.py": "", "hand/a.py": "from hand import b\n", "hand/b.py": "import os\n"})
    assert circle(graph(tmp_path / "hand")) is None


def test_a_file_that_does_not_parse_fails_loudly(tmp_path):
    write(tmp_path, {"hand/__init__.py": "", "hand/a.py": "import hand.b\n", "hand/b.py": "def broken(:\n"})
    with pytest.raises(SyntaxError) as raised:
        graph(tmp_path / "hand")
    assert raised.value.filename == str(tmp_path / "hand" / "b.py")


def test_the_readme_map_lists_every_module_from_the_base_up():
    """The README's module table names each module once, and each imports only modules above it."""
    text = (PACKAGE.parent / "README.md").read_text()
    order = [m[:-3].replace("/", ".") for m in re.findall(r"^\| (inskew/\S+\.py) \|", text, re.MULTILINE)]
    edges = graph(PACKAGE)
    assert sorted(order) == sorted(m for m in edges if (PACKAGE.parent / (m.replace(".", "/") + ".py")).is_file())
    for k, module in enumerate(order):
        later = sorted(edges[module] & set(order[k + 1:]))
        assert not later, f"{module} imports {', '.join(later)}, listed below it in README.md"
