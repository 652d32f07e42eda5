import ast
import re
import shlex
import shutil
from pathlib import Path

import pytest

from kozeff import characterise, cli, kits, nets, spice

from built import library_of

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")

# commands whose purpose is to write committed files, whatever their options
COMMITTING = {cli.command_nets, cli.command_groups, cli.command_poles, cli.command_sample}


# the commands that CI runs

def make_recipe(target):
    text = (ROOT / "Makefile").read_text()
    found = re.search(rf"^{re.escape(target)}:.*\n((?:\t.*\n)*)", text, re.M)
    if not found:
        pytest.fail(f"the Makefile has no target {target}")
    return re.findall(r"^\t\$\(RUN\) -m kozeff (.+)$", found[1], re.M)


def ci_commands():
    text = (ROOT / "scripts" / "check.sh").read_text().replace("\\\n", " ")
    found = re.findall(r"\$python -m kozeff (.+)$", text, re.M)
    for target in re.findall(r"\bmake --no-print-directory (\S+)", text):
        found += make_recipe(target)
    # a shell variable takes each value the script assigns it; $sample is the kit table's CI sample of the
    # corner, as python -m kozeff.kits KIT CORNER prints it
    assigned = {}
    for variable, value in re.findall(r"^\s*(?:\[.*\]\s*\|\|\s*)?(\w+)=(\w+)\s*$", text, re.M):
        assigned.setdefault(variable, set()).add(value)
    commands = []
    for line in found:
        for name in KITS:
            kit = kits.kit(name)
            for corner in kit.corners:
                values = {"kit": [name], "corner": [corner.name],
                          "sample": [" ".join(kit.ci_sample(corner))]}
                variants = [line]
                for variable in sorted(set(re.findall(r"\$(\w+)", line))):
                    choices = values.get(variable) or sorted(assigned.get(variable, ()))
                    if not choices:
                        pytest.fail(f"scripts/check.sh assigns no value to ${variable} of: {line}")
                    variants = [variant.replace(f"${variable}", choice) for variant in variants
                                for choice in choices]
                commands += [shlex.split(variant) for variant in variants]
    return commands


def test_ci_steps_write_no_manual_table():
    """Static: the kozeff command lines of scripts/check.sh and of the make targets it calls, at every kit and
    corner. The unit tests and the signoff tool, which CI runs too, are not covered here. The last step of
    scripts/check.sh compares git's status before and after the run for every step."""
    parser = cli.command_parser()
    parsed = [(command, parser.parse_args(command)) for command in ci_commands()]

    assert {arguments.command for _, arguments in parsed} >= {"library", "reference", "stage", "opensta", "metrics",
                                                               "data", "pending"}
    for command, arguments in parsed:
        assert not getattr(arguments, "doc", False), " ".join(command)
        assert arguments.handler not in COMMITTING, " ".join(command)


def test_make_writes_the_tables_at_the_first_corner_only():
    text = (ROOT / "Makefile").read_text()

    assert "doc = $(if $(filter $*,$(FIRST_CORNERS)),--doc)" in text
    assert "--kit $(kit) --corner $(corner) $(doc)" in make_recipe("$(LIBRARIES)")[0]
    assert all(line.endswith("--doc") for line in make_recipe("nets"))


# where cli.py writes into doc

def guarded_by_doc(parents, node):
    while node in parents:
        node = parents[node]
        if (isinstance(node, ast.If) and isinstance(node.test, ast.Attribute) and node.test.attr == "doc"
                and isinstance(node.test.value, ast.Name) and node.test.value.id == "arguments"):
            return True
    return False


def test_commands_write_into_doc_only_under_doc():
    """Static, on cli.py's syntax tree: a write whose path is not spelled ROOT / "doc" there, or a write into
    another tracked folder, is not seen."""
    tree = ast.parse(Path(cli.__file__).read_text())
    functions = {node.name: node for node in tree.body if isinstance(node, ast.FunctionDef)}
    parents = {child: node for node in ast.walk(tree) for child in ast.iter_child_nodes(node)}

    def spells_doc(node):
        return (isinstance(node, ast.BinOp) and isinstance(node.op, ast.Div) and isinstance(node.left, ast.Name)
                and node.left.id == "ROOT" and isinstance(node.right, ast.Constant) and node.right.value == "doc")

    def calls(node, names):
        return isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in names

    # a function writes into doc unguarded if it spells the path or calls such a function outside "if arguments.doc"
    writers = set()
    while True:
        found = {name for name, function in functions.items()
                 if any((spells_doc(node) or calls(node, writers)) and not guarded_by_doc(parents, node)
                        for node in ast.walk(function))}
        if found == writers:
            break
        writers = found
    handlers = {name for name in writers if name.startswith("command_")}

    assert "write_generated" in writers
    assert {"write_centre_summary", "write_net_summary"} <= writers
    assert handlers == {"command_poles", "command_sample"}
    assert {getattr(cli, name) for name in handlers} <= COMMITTING


def test_the_guard_finder_sees_an_unguarded_write():
    tree = ast.parse("def command_x(arguments):\n    if arguments.doc:\n        write_a()\n    write_b()\n")
    parents = {child: node for node in ast.walk(tree) for child in ast.iter_child_nodes(node)}
    guarded = {node.func.id: guarded_by_doc(parents, node) for node in ast.walk(tree) if isinstance(node, ast.Call)}

    assert guarded == {"write_a": True, "write_b": False}


# the library and nets commands, rooted in a temporary folder

class Report:
    def lines(self):
        return ["batch,cached"]

    def summary(self):
        return "no runs"


class Simulator:
    def __init__(self, *arguments, **options):
        self.workers = 1
        self.report = Report()

    def __enter__(self):
        return self

    def __exit__(self, *problem):
        return False


def made_up_library(kit, corner, simulator, names=None, plan=None, refined=True):
    library = []
    for cell in characterise.cells_of(kit, corner, names):
        planned = (cell.slews, cell.loads)
        errors = [{"kind": kind, "pin": arc.pin, "state": state, "edge": edge, "stage": True, "ratio": 0.5,
                   "error": 1e-13, "reference": 1e-11}
                  for arc in cell.arcs for state in arc.states
                  for edge in ("rise", "fall") for kind in ("delay", "slew")]
        library.append({"cell": cell, "added": {"slew": 0, "load": 0}, "runs": 0, "centre_errors": errors,
                        "failing": [], "tables": {}, "receivers": {}, "planned": planned})
    return library


def written_liberty(kit, corner, kept, path, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"/* {command} */\n")


@pytest.fixture
def moved_root(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "pending", tmp_path / "signoff" / "pending")
    shutil.copytree(ROOT / "plans", tmp_path / "plans")
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    return tmp_path


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


@pytest.fixture
def no_simulation(monkeypatch):
    monkeypatch.setattr(spice, "Simulator", Simulator)
    monkeypatch.setattr(spice, "Cache", lambda folder: None)
    monkeypatch.setattr(characterise, "characterise", made_up_library)
    monkeypatch.setattr(characterise, "write_liberty", written_liberty)


def test_library_writes_its_centre_table_only_under_doc(moved_root, no_simulation):
    """Mocked: the characterisation gives made-up centre errors and the Liberty writer a stub, so nothing is
    simulated and the table's figures are not the build's."""
    kit = kits.kit("sky130")
    first, last = kit.corners[0].name, kit.corners[-1].name

    assert cli.main(["library", "--kit", kit.name, "--corner", last]) == 0
    assert files_under(moved_root / "doc") == []
    assert all(name.startswith("build/") for name in files_under(moved_root)
               if name != "signoff/pending" and not name.startswith("plans/"))

    assert cli.main(["library", "--kit", kit.name, "--corner", first, "--doc"]) == 0
    table = moved_root / "doc" / f"centres_sky130_{first}.rst"
    before = table.read_text()
    assert cli.main(["library", "--kit", kit.name, "--corner", last, "--doc"]) == 0

    assert files_under(moved_root / "doc") == sorted([f"centres_sky130_{first}.rst", f"centres_sky130_{last}.rst"])
    assert table.read_text() == before
    assert before.splitlines()[0] == (f".. generated by python -m kozeff library --kit sky130 --corner {first} --doc; "
                                      "do not edit")
    assert "0.50 (stage, +0.10 ps)" in before
    assert all(f"* - {driver.name}" in before for driver in kit.drivers)
    assert (moved_root / "build" / "lib" / "sky130" / first / f"kozeff_sky130_{first}.lib").read_text() == \
        f"/* python -m kozeff library --kit sky130 --corner {first} */\n"


def test_nets_write_their_summary_only_under_doc(moved_root, monkeypatch):
    """The real command on the first corner's built library, with the nets written under a temporary root."""
    kit = kits.kit("sky130")
    library = library_of(kit)
    (moved_root / "build").mkdir()
    (moved_root / "build" / "lib").symlink_to(library.parents[2], target_is_directory=True)
    plan = nets.plan
    monkeypatch.setattr(nets, "plan", lambda kit_: plan(kit_)[:2])

    assert cli.main(["nets", "--kit", kit.name]) == 0
    assert files_under(moved_root / "doc") == []
    written = [name for name in files_under(moved_root) if not name.startswith(("build/", "signoff/", "plans/"))]
    assert written and all(name.startswith("tests/cases/sky130/") for name in written)

    monkeypatch.setattr(nets, "plan", plan)
    assert cli.main(["nets", "--kit", kit.name, "--doc"]) == 0
    assert files_under(moved_root / "doc") == ["nets_rlc_sky130.rst", "nets_sky130.rst"]
    for name in ("nets_sky130.rst", "nets_rlc_sky130.rst"):
        assert (moved_root / "doc" / name).read_text() == (ROOT / "doc" / name).read_text()


def test_a_centre_table_of_some_cells_is_refused(moved_root, no_simulation, capsys):
    assert cli.main(["library", "--kit", "sky130", "--cells", "sky130_fd_sc_hd__a21oi_2", "--doc"]) == 1
    assert "cannot go with --cells" in capsys.readouterr().err
    assert [name for name in files_under(moved_root) if not name.startswith("plans/")] == ["signoff/pending"]
