import math
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import characterise, nets, spef, spice, sta
from .benches import TIME_DELAY, ramp
from .characterise import MIN_EDGE
from .kits import KitError

TCL = Path(__file__).resolve().parents[2] / "tcl"

# the three drivers of each kit in path order, and the receiver at the end
CHAINS = {
    "sky130": ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__clkinv_4"),
    "sg13g2": ("sg13g2_mux2_1", "sg13g2_nor2_1", "sg13g2_buf_4"),
}
RECEIVERS = {
    "sky130": ("sky130_fd_sc_hd__clkinv_4", "A"),
    "sg13g2": ("sg13g2_inv_1", "A"),
}
EDGES = ("rise", "fall")
WRITTEN = "write_path_spice"
OWN = "own"
TOOL_ROW = "kozeff:opensta:write-path-spice"

# path nets take seeds 1400 onwards, clear of the net plan's seeds
SEED = 1400
LENGTH = (200.0, 450.0)
BOUND = 0.10
# kozeff's own deck against the written one, which holds the same transistors and nets, so a wrong edge or a
# factor of 2 lies far outside
OWN_BOUND = 0.02
RAIL_MARGIN = 0.02
STEPS_PER_EDGE = 20
SETTLE_ARRIVALS = 3
SETTLE_MARGIN = 0.5e-9
MEASURES = ("t_in", "t_end", "v_in_start", "v_in_final", "v_end_start", "v_end_final")


class PathError(Exception):
    pass


def agrees(value, ngspice, bound=BOUND):
    """Whether a delay (OpenSTA's arrival, or the own deck's delay) lies within bound of the ngspice delay, as a
    fraction of the ngspice delay."""
    if not (math.isfinite(value) and math.isfinite(ngspice) and ngspice > 0):
        raise PathError(f"cannot compare delay {value!r} s with ngspice delay {ngspice!r} s")
    return abs(value - ngspice) <= bound * ngspice


def error(opensta, ngspice):
    return 100 * (opensta - ngspice) / ngspice


# the chain

@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    side: tuple
    arc: object

    @property
    def net(self):
        return f"{self.instance}_{self.output}"


@dataclass
class Chain:
    kit: object
    name: str
    stages: list
    receiver: spef.Pin
    trees: list = field(default_factory=list)

    @property
    def end(self):
        return f"{self.receiver.instance}/{self.receiver.pin}"

    @property
    def pins(self):
        """Every pin of the path after its input port, as OpenSTA names them."""
        found = []
        for stage in self.stages:
            found += [f"{stage.instance}/{stage.pin}", f"{stage.instance}/{stage.output}"]
        return found + [self.end]

    @property
    def sides(self):
        return [(f"{stage.instance}_{pin}", value) for stage in self.stages for pin, value in stage.side]

    def end_edge(self, input_edge):
        edge = input_edge
        for stage in self.stages:
            edge = stage.arc.output_edge(edge, stage.side)
        return edge


def chain_of(kit):
    if kit.name not in CHAINS:
        raise PathError(f"kit {kit.name} has no path")
    stages = []
    for index, cell in enumerate(CHAINS[kit.name], 1):
        driver = kit.driver(cell)
        found = characterise.arcs(driver.function, kit.input_pins(cell), driver.output, cell)
        if not found:
            raise PathError(f"{cell}: no input switches {driver.output}")
        arc = found[0]
        stages.append(Stage(f"U{index}", cell, arc.pin, driver.output, arc.states[0], arc))
    cell, pin = RECEIVERS[kit.name]
    if kit.input_pins(cell) != (pin,):
        raise PathError(f"receiver {cell} must have the one input {pin}")
    return Chain(kit, f"{kit.name}_path", stages, spef.Pin(f"U{len(stages) + 1}", pin, cell))


def ladder(kit, name, seed, driver, sink, layers_):
    """A tuning-style ladder from the driver pin to its one sink."""
    rng = np.random.default_rng(seed)
    builder = nets.Builder(name, driver)
    layer = layers_[kit.routing_layers[int(rng.integers(0, len(kit.routing_layers)))]]
    node = builder.wire(driver.node, layers_[kit.local_layer], float(rng.uniform(0.5, 2.0)))
    length = float(rng.uniform(*LENGTH))
    tapered = bool(rng.integers(0, 2))
    sections = int(rng.integers(4, 9))
    for index in range(sections):
        width = layer.width * (2 - index / max(1, sections - 1)) if tapered else layer.width
        node = builder.wire(node, layer, length / sections, width)
    builder.sink(node, sink, layer)
    builder.tree.notes.append(f"family ladder, {'tapered' if tapered else 'uniform'}, {layer.name}, "
                              f"{length:.0f} um in {sections} sections, seed {seed}, path")
    return builder.tree


def build(kit):
    found = chain_of(kit)
    layers_ = nets.layers(kit)
    sinks = [spef.Pin(stage.instance, stage.pin, stage.cell) for stage in found.stages[1:]] + [found.receiver]
    for index, (stage, sink) in enumerate(zip(found.stages, sinks)):
        driver = spef.Pin(stage.instance, stage.output, stage.cell)
        found.trees.append(ladder(kit, stage.net, SEED + index, driver, sink, layers_))
    return found


def verilog(chain):
    kit = chain.kit
    ports = ["in"] + [port for port, _ in chain.sides] + ["out"]
    lines = [f"module {chain.name} ({', '.join(ports)});", *(f"  input {port};" for port in ports[:-1]),
             "  output out;", *(f"  wire {stage.net};" for stage in chain.stages)]
    previous = "in"
    for stage in chain.stages:
        side = dict(stage.side)
        connections = []
        for pin in kit.input_pins(stage.cell):
            if pin != stage.pin and pin not in side:
                raise PathError(f"{stage.cell}: input {pin} has no side value")
            connections.append(f".{pin}({previous if pin == stage.pin else f'{stage.instance}_{pin}'})")
        connections.append(f".{stage.output}({stage.net})")
        lines.append(f"  {stage.cell} {stage.instance} ({', '.join(connections)});")
        previous = stage.net
    receiver = chain.receiver
    lines.append(f"  {receiver.cell} {receiver.instance} (.{receiver.pin}({previous}), "
                 f".{kit.output_pin(receiver.cell)}(out));")
    return "\n".join(lines + ["endmodule", ""])


def parasitics(chain):
    """One SPEF of every stage net: the first net's file, then the D_NET sections of the others."""
    texts = [spef.write(tree) for tree in chain.trees]
    first = re.sub(r'^\*DESIGN ".*"$', f'*DESIGN "{chain.name}"', texts[0], count=1, flags=re.M)
    return "\n".join([first] + [text[text.index("*D_NET"):] for text in texts[1:]])


# checks before a run

def tools():
    for tool in ("sta", "ngspice"):
        if not shutil.which(tool):
            raise PathError(f"{tool} is not on PATH")


def require(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise PathError(f"missing {path}")


def thresholds(library, kit):
    """The library's slew thresholds must be the kit's, so that set_input_transition is the time between them."""
    low, _, high = kit.thresholds.percent()
    expected = {f"slew_{end}_threshold_pct_{edge}": value for end, value in (("lower", low), ("upper", high))
                for edge in EDGES}
    expected["slew_derate_from_library"] = 1.0
    defaults = {**{name: 20.0 if "lower" in name else 80.0 for name in expected}, "slew_derate_from_library": 1.0}
    found = {}
    with open(library, errors="replace") as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            match = re.match(r"\s*(\w+)\s*:\s*([-+0-9.eE]+)\s*;", line)
            if match and match[1] in expected:
                found[match[1]] = float(match[2])
    for name, value in expected.items():
        # an attribute that is not written takes Liberty's default
        stated = found.get(name, defaults[name])
        if abs(stated - value) > 1e-9:
            raise PathError(f"{library}: {name} is {stated:g}, not {value:g}")


# OpenSTA

_LINES = re.compile(r"^kozeff: pin \S+( \S+){4}$|^kozeff: write_path_spice (rise|fall) (done|failed: .*)$")


@dataclass
class Timing:
    library: Path
    arrivals: dict
    slews: dict
    written: dict
    edges: dict
    log: Path

    def arrival(self, chain, input_edge):
        return self.arrivals[chain.end][chain.end_edge(input_edge)]


def _quote(path):
    return "{" + str(path) + "}"


def opensta(chain, library, folder, label, slew, decks=()):
    """Runs tcl/path.tcl on the path with one library; every line of OpenSTA's output must be expected."""
    folder = Path(folder)
    script = folder / f"{label}.tcl"
    report = folder / f"{label}.rpt"
    log = folder / f"{label}.log"
    report.unlink(missing_ok=True)
    settings = {
        "library": _quote(Path(library).resolve()),
        "verilog": _quote((folder / "path.v").resolve()),
        "spef": _quote((folder / "path.spef").resolve()),
        "top": chain.name,
        "slew": spice.number(slew * 1e9),
        "sides": "[list " + " ".join(f"{port} {value}" for port, value in chain.sides) + "]",
        "nets": "[list " + " ".join(stage.net for stage in chain.stages) + "]",
        "pins": "[list " + " ".join(chain.pins) + "]",
        "end": chain.end,
        "report": _quote(report.resolve()),
        "spice": "[list " + " ".join(" ".join(_quote(item) for item in entry) for entry in decks) + "]",
    }
    lines = [f"# run as: sta -no_init -no_splash -exit {script.name}"]
    lines += [f"set {name} {value}" for name, value in settings.items()]
    lines.append(f"source {_quote(TCL / 'path.tcl')}")
    script.write_text("\n".join(lines) + "\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, cwd=folder)
    text = process.stdout + process.stderr
    log.write_text(text)

    # output lines
    unexpected = [line for line in sta.classify(text) if not _LINES.match(line)]
    if process.returncode != 0 or unexpected or not re.search(r"^kozeff: end$", text, re.M):
        raise PathError(f"OpenSTA with {Path(library).name} exited with {process.returncode}"
                        + (f": {'; '.join(unexpected[:5])}" if unexpected else "") + f" (log {log})")

    # parasitics
    sections = {match[1]: match[2] for match in
                re.finditer(r"^kozeff: net (\S+)$(.*?)(?=^kozeff: )", text, re.M | re.S)}
    for stage, tree in zip(chain.stages, chain.trees):
        if stage.net not in sections:
            raise PathError(f"OpenSTA did not report net {stage.net} (log {log})")
        problems = sta.net_problems(sections[stage.net], f"{stage.instance}/{stage.output}", tree.total_capacitance)
        if problems:
            raise PathError(f"OpenSTA, net {stage.net}: {'; '.join(problems)} (log {log})")

    # arrivals and slews in seconds
    arrivals, slews = {}, {}
    for match in re.finditer(r"^kozeff: pin (\S+) (.*)$", text, re.M):
        try:
            values = [float(value) * 1e-9 for value in match[2].split()]
        except ValueError:
            raise PathError(f"OpenSTA, pin {match[1]}: cannot read {match[2]!r} (log {log})") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise PathError(f"OpenSTA, pin {match[1]}: {match[2]!r} holds no timing (log {log})")
        arrivals[match[1]] = dict(zip(EDGES, values[:2]))
        slews[match[1]] = dict(zip(EDGES, values[2:]))
    missing = [pin for pin in chain.pins if pin not in arrivals]
    if missing:
        raise PathError(f"OpenSTA reported no timing at {', '.join(missing)} (log {log})")

    written = {match[1]: None if match[2] == "done" else match[2][len("failed: "):]
               for match in re.finditer(r"^kozeff: write_path_spice (rise|fall) (done|failed: .*)$", text, re.M)}
    return Timing(Path(library), arrivals, slews, written, report_edges(report, chain.end), log)


def report_edges(report, end):
    """The edge at the end pin in each path of the report, by the edge at the path's input."""
    if not Path(report).is_file():
        raise PathError(f"OpenSTA wrote no report {report}")
    found = {}
    for block in re.split(r"^Startpoint:", Path(report).read_text(), flags=re.M)[1:]:
        start = re.search(r"^[-\d.\s]*([\^v]) in \(in\)$", block, re.M)
        finish = re.search(rf"^[-\d.\s]*([\^v]) {re.escape(end)} \(", block, re.M)
        if not (start and finish):
            raise PathError(f"{report}: a path without the input or the end {end}")
        found["rise" if start[1] == "^" else "fall"] = "rise" if finish[1] == "^" else "fall"
    if set(found) != set(EDGES):
        raise PathError(f"{report}: paths from {', '.join(sorted(found)) or 'no edge'} only, not both edges")
    return found


# the subcircuit file of write_path_spice

SUBCIRCUIT_REASON = ("* OpenSTA 3.1.0 takes the last word of the line after each X statement as a subcircuit that this "
                     "file must define,\n* so every X statement is followed by a comment that ends in a name defined "
                     "here.")


def _statements(lines):
    """The lines of a netlist grouped into statements, each with its continuation lines and its words."""
    found = []
    for line in lines:
        if line.startswith("+") and found:
            found[-1].append(line)
        else:
            found.append([line])
    return [(statement, " ".join(line.lstrip("+") for line in statement).split()) for statement in found]


def subcircuits(netlist, cells, target):
    """Writes the subcircuits of cells from the kit netlist, with each subcircuit they call that the netlist
    defines, in the form that write_path_spice reads. The devices and their parameters are the netlist's own."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PathError(f"missing netlist {netlist}")
    blocks, current = {}, None
    for statement, words in _statements(netlist.read_text().splitlines()):
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            current = blocks.setdefault(words[1], [" ".join(words)])
        elif current is not None:
            current.append((statement, words))
            if keyword == ".ends":
                current = None

    wanted, written, lines = list(cells), set(), []
    while wanted:
        cell = wanted.pop(0)
        if cell in written:
            continue
        if cell not in blocks:
            raise PathError(f"{netlist}: no subcircuit {cell}")
        header, *body = blocks[cell]
        if not body or [word.lower() for word in body[-1][1][:1]] != [".ends"]:
            raise PathError(f"{netlist}: subcircuit {cell} has no .ends")
        written.add(cell)
        lines.append(header)
        for statement, words in body:
            lines += statement
            if words and words[0][0].lower() == "x":
                called = [word for word in words[1:] if "=" not in word][-1:]
                if called and called[0] in blocks:
                    wanted.append(called[0])
                    lines.append(f"* {called[0]}")
                else:
                    lines.append(f"* {cell}")
        lines.append("")
    target = Path(target)
    target.write_text("\n".join([f"* generated by kozeff (python -m kozeff path) from the kit netlist {netlist}",
                                  SUBCIRCUIT_REASON, ""] + lines))
    return target


# decks

def supply_nodes(kit):
    roles = {}
    for port, role in kit.supplies.items():
        roles.setdefault(role, port)
    return roles["vdd"], roles["gnd"]


def own_deck(chain, corner, slew, input_edge):
    """kozeff's deck of the path: the kit's cells, the stage nets and the receiver, with side pins on the rails
    and a straight ramp at the input."""
    kit = chain.kit
    elements, names = [], {}
    for stage, tree in zip(chain.stages, chain.trees):
        lines, found = spice.net_elements(tree, prefix=f"{stage.instance.lower()}_")
        elements.append(lines)
        names.update(found)

    def ports(cell, instance, pin, input_node, output_node, side):
        found = []
        for port in kit.subckt_ports(cell):
            role = kit.supplies.get(port)
            if role:
                found.append("vdd" if role == "vdd" else "0")
            elif port == pin:
                found.append(input_node)
            elif port == kit.output_pin(cell):
                found.append(output_node)
            elif port in side:
                found.append("vdd" if side[port] else "0")
            else:
                raise PathError(f"{instance} ({cell}): port {port} has no node")
        return " ".join(found)

    blocks = []
    previous = "in"
    for stage, tree, lines in zip(chain.stages, chain.trees, elements):
        nodes = ports(stage.cell, stage.instance, stage.pin, previous, names[tree.driver.node], dict(stage.side))
        blocks.append(spice.render("path_stage.sp", instance=stage.instance.lower(), cell=stage.cell, ports=nodes,
                                   elements="\n".join(lines)).rstrip())
        previous = names[tree.sinks[0].node]
    receiver = chain.receiver
    nodes = ports(receiver.cell, receiver.instance, receiver.pin, previous, f"{receiver.instance.lower()}_out", {})
    blocks.append(spice.render("path_stage.sp", instance=receiver.instance.lower(), cell=receiver.cell, ports=nodes,
                               elements="").rstrip())

    start, end = (0.0, corner.vdd) if input_edge == "rise" else (corner.vdd, 0.0)
    points = " ".join(spice.number(value) for value in ramp(start, end, slew, kit.thresholds))
    body = spice.render("path_deck.sp", path=chain.name, kit=kit.name, corner=corner.name, edge=input_edge,
                        models="\n".join(kit.models(corner)),
                        netlist=kit.netlist_text([stage.cell for stage in chain.stages] + [receiver.cell]),
                        temp=spice.number(corner.temp), vdd=spice.number(corner.vdd), points=points,
                        stages="\n\n".join(blocks))
    return spice.Bench(f"{chain.name}_{corner.name}_{input_edge}_{OWN}", kit, corner, body, {}), "in", previous


def written_deck(folder):
    """The deck that write_path_spice wrote in folder, or None."""
    for path in sorted(Path(folder).glob("*.sp")):
        if path.read_text(errors="replace").startswith("* Path from"):
            return path
    return None


def written_problems(chain, corner, text):
    """What keeps a write_path_spice deck from standing for the path: an instance whose ports differ from the
    kit's subcircuit, or a supply or side pin that no source holds at its rail."""
    kit = chain.kit
    problems = []
    sources = {match[1]: float(match[2]) for match in
               re.finditer(r"^v\S*[ \t]+(\S+)[ \t]+0[ \t]+([-+0-9.eE]+)[ \t]*$", text, re.M | re.I)}
    cells = [(stage.instance, stage.cell, dict(stage.side)) for stage in chain.stages]
    cells.append((chain.receiver.instance, chain.receiver.cell, {}))
    for instance, cell, side in cells:
        line = re.search(rf"^x{re.escape(instance)}[ \t]+(.*)[ \t]+{re.escape(cell)}[ \t]*$", text, re.M | re.I)
        if not line:
            problems.append(f"no instance {instance} of {cell}")
            continue
        expected = kit.subckt_ports(cell)
        nodes = line[1].split()
        if len(nodes) != len(expected):
            problems.append(f"{instance} has {len(nodes)} ports, {cell} has {len(expected)}")
            continue
        for port, node in zip(expected, nodes):
            if node != f"{instance}/{port}":
                problems.append(f"{instance} port {port} sits at node {node}")
            level = None
            if port in kit.supplies:
                level = corner.vdd if kit.supplies[port] == "vdd" else 0.0
            elif port in side:
                level = corner.vdd * side[port]
            if level is not None and (node not in sources or abs(sources[node] - level) > 1e-6):
                problems.append(f"{instance} {port} is not held at {level:g} V")
    return problems


def written_bench(chain, corner, deck, input_edge):
    """The bench of a write_path_spice deck, with its relative include made absolute for the run folder and
    the corner's temperature after the title line. The deck's supply sources carry the library's voltage,
    which written_problems holds to the corner's."""
    text = deck.read_text()
    if re.search(r"^\.temp\b", text, re.M | re.I):
        raise PathError(f"{deck} sets its own temperature")

    def absolute(match):
        path = Path(match[2])
        return f'{match[1]}"{path if path.is_absolute() else (deck.parent / path).resolve()}"'

    title, _, rest = text.partition("\n")
    rest = re.sub(r'^(\.include\s+)"([^"]+)"', absolute, rest, flags=re.M | re.I)
    body = f"{title}\n.temp {spice.number(corner.temp)}\n{rest}"
    name = f"{chain.name}_{corner.name}_{input_edge}_written"
    return spice.Bench(name, chain.kit, corner, body, {}), "in", chain.end


# ngspice

def transient(name, kit, corner, input_node, end_node, input_edge, end_edge, slew, arrival, slews):
    stop = kit.stop_time(TIME_DELAY + slew / kit.thresholds.span + SETTLE_ARRIVALS * arrival + SETTLE_MARGIN)
    step = max(MIN_EDGE, min([slew, *slews])) / STEPS_PER_EDGE
    measures = spice.render("path_delay.meas", input=input_node, end=end_node,
                            middle=spice.number(kit.thresholds.middle * corner.vdd), input_edge=input_edge,
                            end_edge=end_edge,
                            final=spice.number(0.999 * stop))
    return spice.Run(name, {}, stop, step, measures.strip().splitlines(), MEASURES)


def delay(values, corner, input_edge, end_edge):
    """The path delay from the input's 50% crossing to the end's, after checking that both went from rail to
    rail in their own direction."""
    for label, node, edge in (("in", "input", input_edge), ("end", "end", end_edge)):
        start, final = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
        for moment, rail in (("start", start), ("final", final)):
            value = values[f"v_{label}_{moment}"]
            if abs(value - rail) > RAIL_MARGIN * corner.vdd:
                raise PathError(f"the path {node} is at {value:.4g} V at the {moment}, not {rail:g} V, so its edge "
                                f"is not a {edge}")
    found = values["t_end"] - values["t_in"]
    if not found > 0:
        raise PathError(f"the path delay is {found:.4g} s")
    return found


def simulate(simulator, bench, transient_run, corner, input_edge, end_edge):
    try:
        result = simulator.run(bench, [transient_run], workers=1)[0]
    except spice.SpiceError as problem:
        raise PathError(f"ngspice, {bench.name}: {problem}") from None
    return delay(result.values, corner, input_edge, end_edge)


# the gate

@dataclass
class Outcome:
    kit: str
    corner: str
    input_edge: str
    end_edge: str
    arrival: float
    delay: float
    shipped: float
    deck: str
    reason: str
    deck_path: Path
    seconds: float
    own: float = None

    @property
    def error(self):
        return error(self.arrival, self.delay)

    @property
    def shipped_error(self):
        return error(self.shipped, self.delay)

    @property
    def own_error(self):
        return error(self.own, self.delay)

    @property
    def passed(self):
        return agrees(self.arrival, self.delay)

    @property
    def own_passed(self):
        """Whether kozeff's own deck agrees with the written deck; an outcome without a written deck has no
        second simulation and fails."""
        return self.deck == WRITTEN and agrees(self.own, self.delay, OWN_BOUND)


def problems(outcome, listed):
    """Why the path step fails, given the rows of signoff/pending. kozeff's own deck stands in for a deck that
    write_path_spice did not write only while the tool row is listed."""
    found = []
    if outcome.deck == OWN and TOOL_ROW not in listed:
        found.append(f"kozeff's own deck stood in for write_path_spice, and {TOOL_ROW} is not listed")
    if outcome.deck == WRITTEN and TOOL_ROW in listed:
        found.append(f"write_path_spice served the path; remove {TOOL_ROW}")
    if not outcome.passed:
        found.append(f"the path delay misses {BOUND:.0%}: OpenSTA {outcome.arrival * 1e12:.2f} ps against ngspice "
                     f"{outcome.delay * 1e12:.2f} ps ({outcome.error:+.2f}%)")
    if outcome.deck == WRITTEN and not outcome.own_passed:
        found.append(f"kozeff's own deck misses {OWN_BOUND:.0%} of the written deck: {outcome.own * 1e12:.2f} ps "
                     f"against {outcome.delay * 1e12:.2f} ps ({outcome.own_error:+.2f}%)")
    return found


def run(kit, corner, library_path, shipped_path, folder, cache=None):
    try:
        return _run(kit, corner, library_path, shipped_path, folder, cache)
    except (KitError, nets.NetError, spef.SpefError, spice.SpiceError) as problem:
        raise PathError(f"{kit.name} {corner.name} path: {problem}") from None


def _run(kit, corner, library_path, shipped_path, folder, cache):
    started = time.monotonic()
    require(library_path, shipped_path, kit.path(kit.netlist), kit.path(kit.lef), kit.path(kit.tech_lef))
    thresholds(library_path, kit)
    thresholds(shipped_path, kit)
    tools()

    # path files
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chain = build(kit)
    (folder / "path.v").write_text(verilog(chain))
    (folder / "path.spef").write_text(parasitics(chain))
    slew = sorted(kit.reference_slews)[1]

    # write_path_spice gets the kit's model lines and start-up file beside each deck
    decks = folder / "spice"
    if decks.exists():
        shutil.rmtree(decks)
    decks.mkdir()
    models = decks / "models.sp"
    models.write_text("\n".join(kit.models(corner)) + "\n")
    cells = subcircuits(kit.path(kit.netlist), [stage.cell for stage in chain.stages] + [chain.receiver.cell],
                        decks / "cells.spice")
    power, ground = supply_nodes(kit)
    entries = []
    for edge in EDGES:
        (decks / edge).mkdir()
        (decks / edge / ".spiceinit").write_text(kit.spiceinit())
        entries.append((edge, (decks / edge).resolve(), cells.resolve(), models.resolve(), power, ground))

    # OpenSTA
    own = opensta(chain, library_path, folder, "kozeff", slew, entries)
    shipped = opensta(chain, shipped_path, folder, "shipped", slew)
    input_edge = max(EDGES, key=lambda edge: own.arrival(chain, edge))
    end_edge = chain.end_edge(input_edge)
    for timing in (own, shipped):
        if timing.edges[input_edge] != end_edge:
            raise PathError(f"OpenSTA with {timing.library.name} ends the path from a {input_edge} input in a "
                            f"{timing.edges[input_edge]} at {chain.end}, while the cell functions give a {end_edge}")

    # the deck
    reason = ""
    message = own.written.get(input_edge, "no write_path_spice line in the log")
    deck = written_deck(decks / input_edge) if message is None else None
    if message is not None:
        reason = f"tool: write_path_spice wrote no deck ({' '.join(message.split())})"
    elif deck is None:
        reason = f"tool: write_path_spice reported a deck but none is in {decks / input_edge}"
    else:
        problems = written_problems(chain, corner, deck.read_text())
        if problems:
            reason = f"tool: the write_path_spice deck {deck.name} does not stand for the path: {'; '.join(problems)}"
    benches = [own_deck(chain, corner, slew, input_edge)]
    own_path = folder / f"{benches[0][0].name}.sp"
    own_path.write_text(benches[0][0].text())
    if not reason:
        benches.insert(0, written_bench(chain, corner, deck, input_edge))

    # ngspice, the written deck first and kozeff's own deck as the second simulation
    slews = [value for pin in chain.pins for value in own.slews[pin].values()]
    found = []
    with spice.Simulator(kit, folder / "run", workers=1, cache=cache) as simulator:
        for bench, input_node, end_node in benches:
            transient_run = transient(f"{bench.name}.delay", kit, corner, input_node, end_node, input_edge, end_edge,
                                      slew, own.arrival(chain, input_edge), slews)
            found.append(simulate(simulator, bench, transient_run, corner, input_edge, end_edge))
    return Outcome(kit.name, corner.name, input_edge, end_edge, own.arrival(chain, input_edge), found[0],
                   shipped.arrival(chain, input_edge), OWN if reason else WRITTEN, reason,
                   own_path if reason else deck, time.monotonic() - started, None if reason else found[1])
