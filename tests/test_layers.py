# ======================================================================
# test_layers.py   Imports of the package point down
# ======================================================================

import ast
import pathlib

import pytest

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "chelvo"

# Lower layers first; a module may import only from its own layer or below
LAYERS = (
    ("chelvo.rules", "chelvo.library", "chelvo.logic"),
    ("chelvo.primitives", "chelvo.gds"),
    ("chelvo.cells",),
    ("chelvo.characterise",),
    ("chelvo.views", "chelvo.redundancy", "chelvo.spacing", "chelvo.lvs"),
    ("chelvo.__main__",),
)


def module_name(path, root=PACKAGE):
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def layer(name):
    if name == "chelvo":
        return 0
    for index, prefixes in enumerate(LAYERS):
        if any(name == prefix or name.startswith(prefix + ".") for prefix in prefixes):
            return index
    raise AssertionError(f"{name} is in no layer")


def imports(path, modules):
    """Modules of the package that a file imports; "from P import M" names M where M is a module."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            for alias in node.names:
                submodule = f"{node.module}.{alias.name}"
                found.add(submodule if submodule in modules else node.module)
    return {name for name in found if name in modules}


def graph(root=PACKAGE):
    modules = {module_name(path, root): path for path in sorted(root.rglob("*.py"))}
    return {name: imports(path, modules) - {name} for name, path in modules.items()}


def faults(edges):
    """Imports of a command line, imports up a layer, and cycles."""
    found = []
    for name, targets in sorted(edges.items()):
        for target in sorted(targets):
            if target.endswith("__main__"):
                found.append(f"{name} imports the command line {target}")
            elif layer(target) > layer(name):
                found.append(f"{name} imports {target}, a higher layer")

    state = {}

    def visit(name, trail):
        state[name] = "open"
        for target in sorted(edges[name]):
            if state.get(target) == "open":
                found.append("cycle " + " -> ".join(trail[trail.index(target):] + [target]))
            elif target not in state:
                visit(target, trail + [target])
        state[name] = "done"

    for name in sorted(edges):
        if name not in state:
            visit(name, [name])
    return found


# ----------------------------------------------------------------------
# The package
# ----------------------------------------------------------------------

def test_package_imports_point_down():
    assert faults(graph()) == []


def test_every_module_has_a_layer():
    for name in graph():
        layer(name)


# ----------------------------------------------------------------------
# The check itself
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edges, message", [
    ({"chelvo.characterise.gmin": {"chelvo.characterise.__main__"}, "chelvo.characterise.__main__": set()},
     "imports the command line"),
    ({"chelvo.characterise.arcs": {"chelvo.views.verilog"}, "chelvo.views.verilog": set()},
     "a higher layer"),
    ({"chelvo.characterise.steps": {"chelvo.characterise.tables"},
      "chelvo.characterise.tables": {"chelvo.characterise.steps"}}, "cycle"),
])
def test_faults_found(edges, message):
    found = faults(edges)
    assert len(found) >= 1 and message in found[0]


def test_downward_import_passes():
    assert faults({"chelvo.views.verilog": {"chelvo.characterise.liberty", "chelvo.logic"},
                   "chelvo.characterise.liberty": {"chelvo.library"},
                   "chelvo.logic": set(), "chelvo.library": set()}) == []


def test_module_outside_every_layer_fails():
    with pytest.raises(AssertionError, match="in no layer"):
        layer("chelvo.flow")


def test_garbled_module_fails(tmp_path):
    path = tmp_path / "chelvo" / "broken.py"
    path.parent.mkdir()
    path.write_text("from chelvo import (\n")
    with pytest.raises(SyntaxError):
        graph(tmp_path / "chelvo")
