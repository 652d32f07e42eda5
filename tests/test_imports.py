import ast
from collections import deque
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "kozeff"


class GraphError(Exception):
    pass


def imported(nodes, package, modules):
    """Modules of the package that the import statements among nodes name."""
    found = set()
    for node in nodes:
        if isinstance(node, ast.ImportFrom):
            if node.level == 1:
                base = node.module
            elif node.level == 0 and node.module and node.module.split(".")[0] == package:
                base = node.module.partition(".")[2]
            else:
                continue
            if base:
                found.add(base.split(".")[0])
            else:
                found |= {alias.name if alias.name in modules else "__init__" for alias in node.names}
        elif isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == package and len(parts) > 1:
                    found.add(parts[1])
    return found & modules


def graph(folder):
    """Every module of a flat package with the package modules it imports, at the top of the file or in a
    function alike."""
    files = sorted(folder.glob("*.py"))
    if not files:
        raise GraphError(f"{folder} holds no module")
    nested = sorted(folder.glob("*/**/*.py"))
    if nested:
        raise GraphError(f"{nested[0]} lies in a subpackage, which the graph does not read")
    modules = {path.stem for path in files}
    edges = {}
    for path in files:
        tree = ast.parse(path.read_text(), filename=str(path))
        edges[path.stem] = sorted(imported(ast.walk(tree), folder.name, modules))
    return edges


def shortest_return(edges, start):
    """The shortest chain of imports that leads from start back to it, without the final start."""
    previous = {}
    queue = deque([start])
    while queue:
        name = queue.popleft()
        for target in edges[name]:
            if target == start:
                chain = [name]
                while chain[-1] != start:
                    chain.append(previous[chain[-1]])
                return chain[::-1]
            if target not in previous:
                previous[target] = name
                queue.append(target)
    return None


def cycles(edges):
    """One cycle through every module that lies on one, written from its first module by name."""
    found = set()
    for start in sorted(edges):
        chain = shortest_return(edges, start)
        if chain:
            first = chain.index(min(chain))
            loop = chain[first:] + chain[:first]
            found.add(" -> ".join(loop + loop[:1]))
    return sorted(found)


def package(folder, files):
    folder.mkdir()
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


# kozeff itself

def test_kozeff_imports_run_one_way():
    edges = graph(PACKAGE)

    found = cycles(edges)
    assert not found, f"import cycles: {'; '.join(found)}"
    assert {"benches", "receivers"} <= set(edges["characterise"])
    assert edges["receivers"] == ["benches", "spice"]


def test_characterise_imports_receivers_and_benches_at_the_top():
    modules = {path.stem for path in PACKAGE.glob("*.py")}
    tree = ast.parse((PACKAGE / "characterise.py").read_text())

    assert {"benches", "receivers"} <= imported(tree.body, "kozeff", modules)


# the check on small packages

def test_pair_importing_each_other_is_a_cycle(tmp_path):
    folder = package(tmp_path / "fake", {
        "alpha.py": "from . import beta\n",
        "beta.py": "def late():\n    from .alpha import value\n    return value\n"})

    assert cycles(graph(folder)) == ["alpha -> beta -> alpha"]


def test_one_way_pair_passes(tmp_path):
    folder = package(tmp_path / "fake", {
        "alpha.py": "from . import beta\n",
        "beta.py": "import math\n\n\ndef late():\n    from fake import gamma\n",
        "gamma.py": ""})

    edges = graph(folder)
    assert edges == {"alpha": ["beta"], "beta": ["gamma"], "gamma": []}
    assert cycles(edges) == []


def test_chain_through_absolute_imports_is_a_cycle(tmp_path):
    folder = package(tmp_path / "fake", {
        "alpha.py": "import fake.beta\n",
        "beta.py": "from fake.gamma import value\n",
        "gamma.py": "value = 1\n\n\ndef late():\n    from fake import alpha\n"})

    assert cycles(graph(folder)) == ["alpha -> beta -> gamma -> alpha"]


def test_module_that_cannot_be_parsed_fails(tmp_path):
    folder = package(tmp_path / "fake", {"alpha.py": "from . import beta\n", "beta.py": "def broken(:\n"})

    with pytest.raises(SyntaxError) as caught:
        graph(folder)
    assert caught.value.filename.endswith("beta.py")


def test_package_without_modules_fails(tmp_path):
    with pytest.raises(GraphError, match="holds no module"):
        graph(package(tmp_path / "fake", {}))


def test_subpackage_fails(tmp_path):
    folder = package(tmp_path / "fake", {"alpha.py": ""})
    package(folder / "inner", {"beta.py": ""})

    with pytest.raises(GraphError, match="subpackage"):
        graph(folder)
