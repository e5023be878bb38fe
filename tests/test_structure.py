import ast
import tomllib
from pathlib import Path

import pytest

from cases import structure

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = "fieldsense"
CHANNEL = "fieldsense.channel"
# Modules above the channel: the build writes its netlists, and hand and matching set its hand figures against
# simulation. Nothing else may import them.
ABOVE = ("fieldsense.build", "fieldsense.hand", "fieldsense.matching")


def layer(name):
    """0 for the library, 1 for the channel, 2 above it; no module may import one of a higher layer."""
    if name in ABOVE:
        return 2
    return 1 if name == CHANNEL or name.startswith(CHANNEL + ".") else 0


def module_files(root):
    """{module: file} of every .py file under the package folder root."""
    files = {}
    for path in sorted(Path(root).rglob("*.py")):
        if "__pycache__" in path.parts:
            continue
        parts = path.relative_to(Path(root).parent).with_suffix("").parts
        files[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    return files


def imports(name, path, tree):
    """(line, module, names) of every import in tree, at any depth, relative ones resolved against the module name;
    names is None for an import of the module itself. A literal importlib.import_module or __import__ counts."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                yield node.lineno, alias.name, None
        elif isinstance(node, ast.ImportFrom):
            module = node.module
            if node.level:
                parts = package.split(".")
                if node.level > len(parts):
                    yield node.lineno, None, None
                    continue
                module = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
            yield node.lineno, module, [alias.name for alias in node.names]
        elif (isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant)
              and isinstance(node.args[0].value, str)
              and ast.unparse(node.func) in ("importlib.import_module", "import_module", "__import__")):
            yield node.lineno, node.args[0].value, None


def defined(tree):
    """Every name that a module binds anywhere, which a from-import of its package may name."""
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            names.add(node.name)
        elif isinstance(node, ast.Name) and isinstance(node.ctx, ast.Store):
            names.add(node.id)
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            names.update((alias.asname or alias.name).split(".")[0] for alias in node.names)
    return names


def import_graph(root):
    """({module: modules of the package that it imports}, faults) of the package in folder root. A file that cannot be
    read or parsed, a package folder without __init__.py, an import above the top package, and an import of a module
    or name that the package does not hold are faults."""
    root = Path(root)
    files = module_files(root)
    faults = [f"{folder} holds no __init__.py" for folder in sorted({root, *(path.parent for path in files.values())})
              if not (folder / "__init__.py").is_file()]
    trees = {}
    for name, path in files.items():
        try:
            trees[name] = ast.parse(path.read_bytes(), filename=str(path))
        except (OSError, SyntaxError, ValueError) as error:
            faults.append(f"{name}: cannot read or parse {path}: {error}")
    packages = {name: defined(tree) for name, tree in trees.items() if files[name].name == "__init__.py"}
    graph = {name: set() for name in files}
    for name, tree in trees.items():
        for line, module, names in imports(name, files[name], tree):
            where = f"{name} line {line}"
            if module is None:
                faults.append(f"{where} imports from above the top package")
                continue
            if module.split(".")[0] != PACKAGE:
                continue
            if module not in files:
                faults.append(f"{where} imports {module}, which has no file")
                continue
            for imported in names or [None]:
                if imported not in (None, "*") and f"{module}.{imported}" in files:
                    graph[name].add(f"{module}.{imported}")
                    continue
                graph[name].add(module)
                if imported not in (None, "*") and module in packages and imported not in packages[module]:
                    faults.append(f"{where} imports {imported} from {module}, which holds no module or name of it")
    return graph, faults


def circles(graph):
    """Each set of modules that import one another, directly or through others, as one circle through them."""
    index, low, stack, found = {}, {}, [], []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        for other in sorted(graph[node]):
            if other not in index:
                visit(other)
                low[node] = min(low[node], low[other])
            elif other in stack:
                low[node] = min(low[node], index[other])
        if low[node] == index[node]:
            members = {stack.pop()}
            while node not in members:
                members.add(stack.pop())
            if len(members) > 1 or node in graph[node]:
                found.append(circle(graph, members))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return found


def circle(graph, members):
    """The shortest path from the first of members back to it, through members only."""
    start = min(members)
    paths, queue = {start: [start]}, [start]
    for node in queue:
        for other in sorted(graph[node] & members):
            if other == start:
                return paths[node] + [start]
            if other not in paths:
                paths[other] = paths[node] + [other]
                queue.append(other)
    raise AssertionError(f"no circle through {sorted(members)}")


def check(root):
    """Every fault of the package in folder root: those of its import graph, each circle, and each import of a module
    of a higher layer."""
    graph, faults = import_graph(root)
    faults += [f"circle: {' -> '.join(path)}" for path in circles(graph)]
    for name, modules in sorted(graph.items()):
        faults += [f"{name} (layer {layer(name)}) imports {module} (layer {layer(module)})"
                   for module in sorted(modules) if layer(module) > layer(name)]
    return faults


def test_the_package_has_no_circle_and_imports_only_downwards():
    assert check(ROOT / PACKAGE) == []


def test_the_graph_holds_the_package_s_imports():
    graph, _ = import_graph(ROOT / PACKAGE)
    assert {"fieldsense.cells", "fieldsense.sizing", "fieldsense.tech", CHANNEL} <= graph[f"{CHANNEL}.hand_analysis"]
    assert graph["fieldsense.sizing"] == {"fieldsense.topology"}
    assert {"fieldsense.cells", f"{CHANNEL}.cdm"} <= graph[CHANNEL]
    assert "fieldsense.tech.common" in graph["fieldsense.switches"]


def test_pyproject_lists_every_package():
    packages = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]["packages"]
    found = [name for name, path in module_files(ROOT / PACKAGE).items() if path.name == "__init__.py"]
    assert sorted(packages) == sorted(found)


def test_a_clean_tree_passes(tmp_path):
    root = structure.write(tmp_path, structure.CLEAN)
    assert check(root) == []
    graph, _ = import_graph(root)
    assert graph["fieldsense.cells"] == {"fieldsense.sizing", "fieldsense.topology", "fieldsense.tech.common"}
    assert graph[f"{CHANNEL}.design"] == {"fieldsense.cells", CHANNEL, "fieldsense.tech.kit"}


@pytest.mark.parametrize("case, expected", [
    ("TWO_CIRCLE", ["circle: fieldsense.sizing -> fieldsense.topology -> fieldsense.sizing"]),
    ("THREE_LAZY_CIRCLE", ["circle: fieldsense.sizing -> fieldsense.topology -> fieldsense.tech.common -> "
                           "fieldsense.sizing"]),
    ("LIBRARY_IMPORTS_CHANNEL", ["fieldsense.studies (layer 0) imports fieldsense.channel.design (layer 1)"]),
    ("LIBRARY_IMPORTS_CHANNEL_ABSOLUTE", ["fieldsense.studies (layer 0) imports fieldsense.channel (layer 1)"]),
    ("LIBRARY_IMPORTS_CHANNEL_BY_NAME", ["fieldsense.studies (layer 0) imports fieldsense.channel (layer 1)"]),
    ("LIBRARY_IMPORTS_ABOVE", ["fieldsense.studies (layer 0) imports fieldsense.matching (layer 2)"]),
    ("CHANNEL_IMPORTS_ABOVE", ["fieldsense.channel.block (layer 1) imports fieldsense.matching (layer 2)"]),
    ("LIBRARY_IMPORTS_ABOVE_IN_A_CIRCLE", ["circle: fieldsense.cells -> fieldsense.sizing -> fieldsense.hand -> "
                                           "fieldsense.cells",
                                           "fieldsense.sizing (layer 0) imports fieldsense.hand (layer 2)"]),
    ("MISSING_MODULE", ["fieldsense.cells line 2 imports fieldsense.switches, which has no file"]),
    ("MISSING_NAME", ["fieldsense.channel.design line 1 imports BOTTOM from fieldsense.channel, which holds no module "
                      "or name of it"]),
    ("ABOVE_TOP", ["fieldsense.tech.common line 1 imports from above the top package"]),
])
def test_a_faulty_tree_fails(tmp_path, case, expected):
    assert check(structure.write(tmp_path, getattr(structure, case))) == expected


@pytest.mark.parametrize("case, expected", [
    ("MISSING_FILE", "fieldsense.sizing: cannot read or parse"),
    ("UNPARSABLE", "fieldsense.sizing: cannot read or parse"),
    ("MISSING_INIT", "fieldsense/channel holds no __init__.py"),
])
def test_a_module_that_cannot_be_read_fails(tmp_path, case, expected):
    faults = check(structure.write(tmp_path, getattr(structure, case)))
    assert any(expected in fault for fault in faults), faults


def test_a_missing_package_fails(tmp_path):
    assert check(tmp_path / PACKAGE) == [f"{tmp_path / PACKAGE} holds no __init__.py"]
