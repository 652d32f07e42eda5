import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .liberty import Library, LibertyError

# logic that a library of a buffer, an inverter and one or two complex gates can only build with its
# inverter and the other gates
DESIGN = """\
module kozeff_map (a, b, c, s, y1, y2, y3, y4);
  input a, b, c, s;
  output y1, y2, y3, y4;
  assign y1 = ~((a & b) | c);
  assign y2 = s ? b : a;
  assign y3 = ~(a | b);
  assign y4 = ~a;
endmodule
"""

# Yosys's own ABC script for a Liberty library (strash, &fraig, scorr, dc2, dretime, &dch, &nf), with no -script
# of ours. Every written library maps with it, ASAP7's too, although the kit's shipped ASAP7 SIMPLE library stops
# it with "ABC failed with status B" and maps under -script +strash;map
ABC = "abc -liberty {library}"

SCRIPT = """\
read_liberty -lib {library}
read_verilog {design}
synth -flatten -top kozeff_map
""" + ABC + """
opt_clean
check -assert
stat -liberty {library}
write_verilog -noattr {netlist}
"""


# abc's script runs scorr, which says so on every combinational network
_BENIGN = re.compile(r'^ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.$')


class MapError(Exception):
    pass


def cells_used(netlist):
    """Cell types instantiated in a flat Verilog netlist written by Yosys."""
    text = Path(netlist).read_text()
    body = re.search(r"^module\s+\w+.*?;(.*)^endmodule", text, re.M | re.S)
    if not body:
        raise MapError(f"{netlist}: no module")
    return sorted(set(re.findall(r"^\s*([\\$\w]+)\s+[\\$\w.\[\]]+\s*\(", body[1], re.M)))


def map_design(library, folder):
    """Yosys maps a small design onto the library with abc. The mapped netlist must use only the library's
    cells, and Yosys must finish with no warning. Returns the cells used."""
    library = Path(library)
    if not shutil.which("yosys"):
        raise MapError("yosys is not on PATH")
    if not library.is_file():
        raise MapError(f"missing library {library}")
    try:
        names = {str(group.args[0]).strip('"') for group in Library(library).group.get_groups("cell")}
    except LibertyError as problem:
        raise MapError(str(problem)) from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = folder / "kozeff_map.v"
    netlist = folder / "kozeff_map_mapped.v"
    script = folder / "map.ys"
    design.write_text(DESIGN)
    if netlist.exists():
        netlist.unlink()
    script.write_text(SCRIPT.format(design=design.name, library=library.resolve(), netlist=netlist.name))
    # abc hangs where TERM is unset and TMPDIR is long, so both are set. Yosys keeps a converted copy of
    # the library under TMPDIR and reuses it for a file rewritten at the same path, so every run gets a
    # fresh, short TMPDIR.
    with tempfile.TemporaryDirectory(dir="/tmp", prefix="kz") as scratch:
        environment = {**os.environ, "TERM": os.environ.get("TERM") or "xterm", "TMPDIR": scratch}
        process = subprocess.run(["yosys", "-q", "-l", "map.log", "-s", script.name], cwd=folder, capture_output=True,
                                 text=True, stdin=subprocess.DEVNULL, env=environment)
    log = (folder / "map.log").read_text() if (folder / "map.log").exists() else ""
    problems = [line.strip() for line in (log + process.stdout + process.stderr).splitlines()
                if re.search(r"\b(warning|error)\b", line, re.I) and not _BENIGN.search(line)]
    if process.returncode != 0 or problems:
        raise MapError(f"yosys exited with {process.returncode} mapping onto {library.name}: "
                       f"{'; '.join(problems[:4]) or 'no message'}")
    if not netlist.is_file():
        raise MapError(f"yosys wrote no netlist for {library.name}")
    used = cells_used(netlist)
    foreign = [cell for cell in used if cell not in names]
    if foreign:
        raise MapError(f"the netlist mapped onto {library.name} uses cells it does not hold: {', '.join(foreign)}")
    if not used:
        raise MapError(f"the netlist mapped onto {library.name} has no cells")
    return used

