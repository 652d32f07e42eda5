import re
import shutil
import subprocess
from pathlib import Path

TCL = Path(__file__).resolve().parents[2] / "tcl"


class StaError(Exception):
    pass


# every line OpenSTA may print on a clean read; anything else fails the check
_EXPECTED = [
    re.compile(r"^kozeff: (library|net) \S+$|^kozeff: end$"),
    re.compile(r"^Net \S+$"),
    re.compile(r"^ (Pin|Wire|Total) capacitance: [\d.e+-]+(-[\d.e+-]+)?$"),
    re.compile(r"^ Number of (drivers|loads|pins): \d+$"),
    re.compile(r"^(Driver|Load) pins$"),
    re.compile(r"^ \S+ (input|output) \(\S+\)( [\d.e+-]+-[\d.e+-]+)?$"),
    re.compile(r"^Found \d+ unannotated drivers\.$"),
    re.compile(r"^Found 0 partially unannotated drivers\.$"),
    re.compile(r"^ \S+$"),
    re.compile(r"^$"),
]


def classify(text):
    """Lines of OpenSTA's output that are not a clean read, in order."""
    return [line for line in text.splitlines() if not any(pattern.match(line.rstrip()) for pattern in _EXPECTED)]


def _sections(text):
    """Each net's part of the log, in the order read; a top module read twice has two parts."""
    return [(match[1], match[2]) for match in
            re.finditer(r"^kozeff: net (\S+)$(.*?)(?=^kozeff: (?:net|end))", text, re.M | re.S)]


def net_problems(section, driver, capacitance):
    """What is wrong with one net's report: its driver unannotated, or a wire capacitance unlike the SPEF's."""
    problems = []
    number = r"(\d+(?:\.\d*)?(?:e[+-]?\d+)?)"
    wire = re.search(rf"^ Wire capacitance: {number}(?:-{number})?$", section, re.M)
    if not wire:
        problems.append("no wire capacitance reported")
    else:
        # a range is printed where rise and fall differ; both ends must be the SPEF's total
        for value in filter(None, (wire[1], wire[2])):
            if abs(float(value) * 1e-12 - capacitance) > 1e-3 * capacitance:
                problems.append(f"wire capacitance {float(value) * 1e3:.4g} fF against {capacitance * 1e15:.4g} fF "
                                "in the SPEF")
    unannotated = re.search(r"^Found \d+ unannotated drivers\.$((?:\n \S+)*)", section, re.M)
    if not unannotated:
        problems.append("no annotation report")
    elif driver in unannotated[1].split():
        problems.append(f"driver {driver} has no parasitics")
    if not re.search(r"^Found 0 partially unannotated drivers\.$", section, re.M):
        problems.append("partially annotated drivers")
    return problems


def _quote(path):
    return "{" + str(path) + "}"


def read_check(library, nets, folder):
    """OpenSTA reads the library and every net (verilog, spef, top module, net name, driver pin, wire capacitance
    in farads) with nothing but the expected lines, and reports the SPEF's wire capacitance on the net."""
    if not shutil.which("sta"):
        raise StaError("sta is not on PATH")
    if not Path(library).is_file():
        raise StaError(f"missing {library}")
    items = []
    for verilog, spef, top, net, _, _ in nets:
        for path in (verilog, spef):
            if not Path(path).is_file():
                raise StaError(f"missing {path}")
        items += [_quote(Path(verilog).resolve()), _quote(Path(spef).resolve()), top, net]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "read_nets.tcl"
    script.write_text(f"set library {_quote(Path(library).resolve())}\nset nets [list {' '.join(items)}]\n"
                      f"source {_quote(TCL / 'read_nets.tcl')}\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name],
                             capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=folder)
    text = process.stdout + process.stderr
    (folder / "read_nets.log").write_text(text)
    unexpected = classify(text)
    if process.returncode != 0 or unexpected:
        raise StaError(f"OpenSTA exited with {process.returncode}: {'; '.join(unexpected[:5])}")
    sections = _sections(text)
    if [top for top, _ in sections] != [net[2] for net in nets]:
        raise StaError(f"OpenSTA finished {len(sections)} of {len(nets)} nets")
    for (verilog, spef, top, _, driver, capacitance), (_, section) in zip(nets, sections):
        problems = net_problems(section, driver, capacitance)
        if problems:
            raise StaError(f"{top} ({Path(spef).name}): {'; '.join(problems)}")
    return len(nets)
