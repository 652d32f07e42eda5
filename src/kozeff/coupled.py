import bisect
import math
import re
import shlex
import subprocess
import shutil
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import nets, spef, sta
from .nets import SEGMENT_LENGTH, Builder, NetError

# one slot per group of a split: routing layer (index into the kit's), spacing in minimum spacings, aggressors
SLOTS = ((0, 1, 1), (1, 2, 1), (1, 1, 2), (0, 4, 1), (1, 1, 1), (0, 2, 2), (0, 1, 2), (1, 4, 2))
SEEDS = {"tuning": 3000, "heldout": 4000}
SPLITS = {"tuning": "coupled_tuning", "heldout": "coupled_heldout"}
FAMILY = "coupled"
COUPLED_LENGTHS = (100.0, 1000.0)
# the share of coupling in the victim's wire capacitance that the generator aims at; pins lower it
WIRE_SHARES = (0.2, 0.65)
UNCOUPLED_SPAN = (0.05, 2.0)
AGGRESSOR_SPAN = (0.0, 0.3)
NET_NAMES = ("victim", "aggressor1", "aggressor2")
INSTANCES = ("V", "A", "B")

# design-review cases with fixed geometry: coupled length, victim lead and tail, victim sinks
REVIEW = {
    "sky130": (("R24", 3900, 0, 1, 1, 300.0, 0.0, 100.0, (("sky130_fd_sc_hd__a21oi_2", "A2"),)),),
}


# extraction rules

@dataclass(frozen=True)
class RuleTable:
    """The OVER 0 table of one metal of an OpenRCX rules file: per micrometre of a line of the table's width over
    the substrate, the coupling to a neighbour at each spacing and the ground capacitance of the side that faces
    it, in farads."""
    path: Path
    metal: int
    width: float
    spacings: tuple
    couplings: tuple
    fringes: tuple
    line: int

    def at(self, spacing):
        """Coupling and facing side's ground capacitance per micrometre, linear between the table's rows."""
        low, high = self.spacings[0], self.spacings[-1]
        if not low * (1 - 1e-9) <= spacing <= high * (1 + 1e-9):
            raise NetError(f"{self.path}:{self.line}: spacing {spacing:g} um is outside the table of Metal "
                           f"{self.metal} ({low:g} to {high:g} um)")
        index = min(max(bisect.bisect_left(self.spacings, spacing), 1), len(self.spacings) - 1)
        first, second = self.spacings[index - 1], self.spacings[index]
        share = (spacing - first) / (second - first)
        coupling = self.couplings[index - 1] + share * (self.couplings[index] - self.couplings[index - 1])
        fringe = self.fringes[index - 1] + share * (self.fringes[index] - self.fringes[index - 1])
        return max(coupling, 0.0), fringe

    @property
    def open_side(self):
        """Ground capacitance per micrometre of a side with no neighbour: the widest spacing, where the table's
        coupling is zero."""
        return self.fringes[-1]


def read_rules(path, metal):
    """The OVER 0 table of a metal from an OpenRCX rules file. Capacitances are read as picofarads per
    micrometre."""
    path = Path(path)
    if not path.is_file():
        raise NetError(f"missing extraction rules {path}")
    lines = path.read_text().splitlines()
    title = next((index for index, line in enumerate(lines) if re.fullmatch(rf"\s*Metal\s+{metal}\s+OVER\s+0\s*", line)),
                 None)
    if title is None:
        raise NetError(f"{path}: no table Metal {metal} OVER 0")
    head = title + 1
    while head < len(lines) and not lines[head].strip():
        head += 1
    match = re.fullmatch(r"\s*DIST\s+count\s+(\d+)\s+width\s+([\d.eE+-]+)\s*", lines[head]) if head < len(lines) else None
    if not match:
        raise NetError(f"{path}:{head + 1}: Metal {metal} OVER 0 has no DIST count and width line")
    count, width = int(match[1]), float(match[2])
    rows = []
    for number in range(head + 1, head + 1 + count):
        words = lines[number].split() if number < len(lines) else []
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 4 or not all(math.isfinite(value) and value >= 0 for value in values):
            raise NetError(f"{path}:{number + 1}: cannot read a DIST row of Metal {metal} OVER 0 "
                           f"(spacing, coupling, fringe, resistance): {' '.join(words) or 'end of file'}")
        rows.append(values)
    end = head + 1 + count
    if end >= len(lines) or lines[end].strip() != "END DIST":
        raise NetError(f"{path}:{end + 1}: Metal {metal} OVER 0 holds more rows than its count of {count}")
    spacings = tuple(row[0] for row in rows)
    if count < 2 or any(second <= first for first, second in zip(spacings, spacings[1:])):
        raise NetError(f"{path}:{head + 1}: the spacings of Metal {metal} OVER 0 do not rise: {spacings}")
    if rows[-1][1] != 0:
        raise NetError(f"{path}:{end}: the widest spacing of Metal {metal} OVER 0 still couples, so the table "
                       "gives no side without a neighbour")
    return RuleTable(path, metal, width, spacings, tuple(row[1] * 1e-12 for row in rows),
                     tuple(row[2] * 1e-12 for row in rows), title + 1)


def minimum_spacing(path, name):
    """The minimum spacing of a routing layer from the technology LEF: the first entry of its spacing table,
    else its SPACING."""
    path = Path(path)
    if not path.is_file():
        raise NetError(f"missing technology LEF {path}")
    text = re.sub(r"#.*", "", path.read_text())
    block = re.search(rf"^LAYER\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not block:
        raise NetError(f"{path}: no layer {name}")
    table = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH[\s\d.]*?WIDTH\s+([\d.]+)\s+([\d.]+)", block[1])
    if table and float(table[1]) == 0:
        return float(table[2])
    single = re.search(r"^\s*SPACING\s+([\d.]+)\s*;", block[1], re.M)
    if not single:
        raise NetError(f"{path}: layer {name} has no spacing")
    return float(single[1])


@dataclass(frozen=True)
class Side:
    """A routing layer at its minimum width beside a neighbour: the spacing and, per micrometre, the coupling,
    the ground capacitance of the side that faces the neighbour and that of a side with none."""
    layer: object
    multiple: int
    spacing: float
    coupling: float
    fringe: float
    open: float
    table: RuleTable

    def ground(self, neighbours):
        return neighbours * self.fringe + (2 - neighbours) * self.open


def rules_of(kit):
    if kit.coupling is None:
        raise NetError(f"kit {kit.name} names no extraction rules")
    return kit.path(kit.coupling.rules)


def side(kit, layer, multiple, tables=None):
    """The rules' figures of a layer at a multiple of its minimum spacing."""
    if layer.name not in kit.coupling.metals:
        raise NetError(f"kit {kit.name} gives no rules metal for layer {layer.name}")
    metal = kit.coupling.metals[layer.name]
    table = (tables or {}).get(metal) or read_rules(rules_of(kit), metal)
    if abs(table.width - layer.width) > 1e-6:
        raise NetError(f"{table.path}:{table.line}: Metal {metal} OVER 0 is for width {table.width:g} um, not the "
                       f"minimum width {layer.width:g} um of {layer.name}")
    spacing = minimum_spacing(kit.path(kit.tech_lef), layer.name) * multiple
    coupling, fringe = table.at(spacing)
    return Side(layer, multiple, round(spacing, 6), coupling, fringe, table.open_side, table)


def tables(kit):
    return {metal: read_rules(rules_of(kit), metal) for metal in
            sorted({kit.coupling.metals[name] for name in kit.routing_layers})}


# groups

@dataclass
class Group:
    """A victim net and its aggressors, each an RC tree, with the coupling capacitors between nodes of two
    nets (first the node of the earlier net). The first net is the victim."""
    name: str
    nets: list
    couplings: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    shape: dict = field(default_factory=dict, compare=False)

    @property
    def victim(self):
        return self.nets[0]

    @property
    def aggressors(self):
        return self.nets[1:]

    def owners(self):
        found = {}
        for tree in self.nets:
            for node in [*tree.nodes, *tree.capacitors]:
                found.setdefault(node, tree.name)
        return found

    def coupling(self, name):
        """The coupling capacitance of one net, summed over its capacitors to every other net."""
        owners = self.owners()
        return sum(farads for first, second, farads in self.couplings if name in (owners[first], owners[second]))

    def between(self, name):
        """Each coupling capacitor of a net as (own node, other node, farads)."""
        owners = self.owners()
        found = []
        for first, second, farads in self.couplings:
            if owners[first] == name:
                found.append((first, second, farads))
            elif owners[second] == name:
                found.append((second, first, farads))
        return found

    def fault(self):
        names = [tree.name for tree in self.nets]
        if len(names) < 2:
            return f"group {self.name} holds {len(names)} net, not a victim and its aggressors"
        if len(set(names)) != len(names):
            return f"group {self.name} names a net twice: {names}"
        owners = {}
        for tree in self.nets:
            problem = tree.fault()
            if problem:
                return f"net {tree.name}: {problem[0]}"
            for node in [*tree.nodes, *tree.capacitors]:
                if owners.setdefault(node, tree.name) != tree.name:
                    return f"node {node} belongs to nets {owners[node]} and {tree.name}"
        seen = set()
        for first, second, farads in self.couplings:
            if not (math.isfinite(farads) and farads > 0):
                return f"coupling {farads:g} F between {first} and {second} is not positive"
            for node in (first, second):
                if node not in owners:
                    return f"coupling capacitor names node {node}, which is no node of the group"
            if owners[first] == owners[second]:
                return f"coupling capacitor between {first} and {second} joins net {owners[first]} to itself"
            if frozenset((first, second)) in seen:
                return f"coupling capacitor between {first} and {second} is listed twice"
            seen.add(frozenset((first, second)))
        return None

    def check(self):
        problem = self.fault()
        if problem:
            raise spef.SpefError(f"group {self.name}: {problem}")


@dataclass(frozen=True)
class GroupSpec:
    name: str
    seed: int
    split: str
    layer: int
    multiple: int
    aggressors: int
    review: str = ""

    @property
    def table_split(self):
        return SPLITS[self.split]


def plan(kit):
    """The groups of a kit: per split one group per slot, tuning seeds from 3000 and held-out seeds from 4000,
    and the design-review cases among the tuning groups with seeds from 3900."""
    specs = []
    for split, base in SEEDS.items():
        for index, (layer, multiple, count) in enumerate(SLOTS):
            seed = base + index
            specs.append(GroupSpec(f"{kit.name}_{split}_coupled_{seed}", seed, split, layer, multiple, count))
    for review, seed, layer, multiple, count, *_ in REVIEW.get(kit.name, ()):
        specs.append(GroupSpec(f"{kit.name}_tuning_coupled_{review.lower()}_{seed}", seed, "tuning", layer, multiple,
                               count, review))
    return specs


def _receivers(kit, rng, count):
    picks = rng.integers(0, len(kit.receivers), size=count)
    return [kit.receivers[index] for index in picks]


def _section(builder, start, length, layer, ground):
    """The coupled part of a net: pieces of at most SEGMENT_LENGTH with the rules' ground capacitance, half at
    either end of each. Returns the nodes from start to end."""
    pieces = max(1, math.ceil(length / SEGMENT_LENGTH - 1e-9))
    nodes = [start]
    for _ in range(pieces):
        following = builder.node()
        piece = length / pieces
        builder.tree.resistors.append((nodes[-1], following, layer.resistance(piece)))
        builder.capacitor(nodes[-1], ground * piece / 2)
        builder.capacitor(following, ground * piece / 2)
        nodes.append(following)
    return nodes


def generate(kit, spec, layers_=None, tables_=None):
    """A group as committed: the victim driven by the kit's first driver and every aggressor by its strong
    aggressor driver."""
    layers_ = layers_ or nets.layers(kit)
    layer = layers_[kit.routing_layers[spec.layer]]
    local = layers_[kit.local_layer]
    beside = side(kit, layer, spec.multiple, tables_)
    rng = np.random.default_rng(spec.seed)
    victim_cell = kit.drivers[0]
    aggressor_cell = kit.driver(kit.coupling.strong)
    coupling = spec.aggressors * beside.coupling
    ground = beside.ground(spec.aggressors)

    # victim lengths
    review = next((case for case in REVIEW.get(kit.name, ()) if case[0] == spec.review), None)
    if spec.review and review is None:
        raise NetError(f"kit {kit.name} has no design-review case {spec.review}")
    if review:
        coupled, lead, tail, victim_sinks = review[5], review[6], review[7], list(review[8])
    else:
        coupled = float(rng.uniform(*COUPLED_LENGTHS))
        target = float(rng.uniform(*WIRE_SHARES))
        unlinked = layer.capacitance(1.0)
        # the uncoupled length that brings the victim's wire share to the target, within its span and the
        # longest far-end net of the kit
        wanted = (coupling * (1 - target) / target - ground) / unlinked * coupled
        longest = min(UNCOUPLED_SPAN[1] * coupled, kit.lengths["far"][1] - coupled)
        uncoupled = min(max(wanted, UNCOUPLED_SPAN[0] * coupled), longest)
        lead = uncoupled * float(rng.uniform(0.0, 1.0))
        tail = uncoupled - lead
        victim_sinks = _receivers(kit, rng, int(rng.integers(1, 4)))

    # nets
    builders, sections, shapes = [], [], []
    for index in range(1 + spec.aggressors):
        cell = victim_cell if index == 0 else aggressor_cell
        prefix = INSTANCES[index]
        builder = Builder(NET_NAMES[index], spef.Pin(f"{prefix}0", cell.output, cell.name))
        node = builder.wire(builder.tree.driver.node, local, float(rng.uniform(0.5, 2.0)))
        if index == 0:
            before, after, sinks = lead, tail, victim_sinks
        else:
            before = coupled * float(rng.uniform(*AGGRESSOR_SPAN))
            after = coupled * float(rng.uniform(*AGGRESSOR_SPAN))
            sinks = _receivers(kit, rng, int(rng.integers(1, 3)))
        if before > 0:
            node = builder.wire(node, layer, before)
        section = _section(builder, node, coupled, layer, ground if index == 0 else beside.ground(1))
        node = section[-1]
        if after > 0:
            node = builder.wire(node, layer, after)
        for number, (receiver, pin) in enumerate(sinks, 1):
            builder.sink(node, spef.Pin(f"{prefix}{number}", pin, receiver), layer)
        builders.append(builder)
        sections.append(section)
        shapes.append((before, after))

    # coupling between the victim's section and each aggressor's, half of each piece at either end
    couplings = {}
    pieces = len(sections[0]) - 1
    for aggressor in sections[1:]:
        for index in range(pieces):
            value = beside.coupling * coupled / pieces / 2
            for position in (index, index + 1):
                key = (sections[0][position], aggressor[position])
                couplings[key] = couplings.get(key, 0.0) + value
    group = Group(spec.name, [builder.tree for builder in builders],
                  [(first, second, value) for (first, second), value in couplings.items() if value > 0],
                  shape={"layer": layer.name, "spacing": beside.spacing, "multiple": spec.multiple,
                         "coupled": coupled, "lengths": [before + coupled + after for before, after in shapes]})
    plural = "s" if spec.aggressors > 1 else ""
    group.notes.append(
        f"family {FAMILY}, {layer.name} at {beside.spacing:g} um ({spec.multiple}x the minimum spacing), "
        f"{spec.aggressors} aggressor{plural}, {coupled:.1f} um coupled, victim lead {lead:.1f} um and tail "
        f"{tail:.1f} um, seed {spec.seed}, {spec.split}" + (f", design review {spec.review}" if spec.review else ""))
    group.notes.append(
        f"per um from {beside.table.path.name} Metal {beside.table.metal} OVER 0: coupling "
        f"{beside.coupling * 1e15:.5g} fF, facing side {beside.fringe * 1e15:.5g} fF, open side {beside.open * 1e15:.5g} fF")
    group.check()
    return group


def with_drivers(group, victim, aggressor):
    """The same group with its victim and aggressors driven by other cells: their pin nodes are renamed."""
    trees = [nets.with_driver(tree, victim if index == 0 else aggressor) for index, tree in enumerate(group.nets)]
    rename = {tree.driver.node: paired.driver.node for tree, paired in zip(group.nets, trees)}
    couplings = [(rename.get(first, first), rename.get(second, second), farads) for first, second, farads in
                 group.couplings]
    return replace(group, nets=trees, couplings=couplings, notes=list(group.notes))


# verilog wrapper

def wrapper(kit, group):
    """A module that instantiates every net's driver and receivers, so OpenSTA can link the group."""
    ports, outputs, lines = [], set(), []
    for index, tree in enumerate(group.nets):
        connections = []
        for number, pin in enumerate(kit.input_pins(tree.driver.cell)):
            port = ("in" if number == 0 else f"side{number}") if index == 0 else \
                (f"{tree.name}_in" if number == 0 else f"{tree.name}_side{number}")
            ports.append(port)
            connections.append(f".{pin}({port})")
        connections.append(f".{tree.driver.pin}({tree.name})")
        lines.append(f"  {tree.driver.cell} {tree.driver.instance} ({', '.join(connections)});")
        for sink in tree.sinks:
            output = kit.output_pin(sink.cell)
            connections = []
            for pin in kit.input_pins(sink.cell):
                if pin == sink.pin:
                    connections.append(f".{pin}({tree.name})")
                else:
                    port = f"{sink.instance}_{pin}"
                    ports.append(port)
                    connections.append(f".{pin}({port})")
            port = f"{sink.instance}_{output}"
            ports.append(port)
            outputs.add(port)
            connections.append(f".{output}({port})")
            lines.append(f"  {sink.cell} {sink.instance} ({', '.join(connections)});")
    declarations = [f"  {'output' if port in outputs else 'input'} {port};" for port in ports]
    wires = [f"  wire {tree.name};" for tree in group.nets]
    return "\n".join([f"module {group.name}_top ({', '.join(ports)});", *declarations, *wires, *lines, "endmodule",
                      ""])


# SPEF

def write(group, path=None):
    """The group as one SPEF file, a *D_NET per net, every coupling capacitor in the *CAP of both its nets."""
    group.check()
    lines = [f"// {line}".rstrip() for note in group.notes for line in (note.splitlines() or [""])]
    for keyword, value in spef.HEADER:
        lines.append(f'{keyword} "{group.name}"' if value is None else f"{keyword} {value}")
    for tree in group.nets:
        loaded = [(node, tree.capacitors[node] * 1e15) for node in tree.nodes if tree.capacitors.get(node, 0.0) > 0]
        coupled = [(own, other, farads * 1e15) for own, other, farads in group.between(tree.name)]
        total = sum(value for _, value in loaded) + sum(value for _, _, value in coupled)
        lines += ["", f"*D_NET {tree.name} {spef._number(total)}", "", "*CONN"]
        lines.append(f"*I {tree.driver.node} O *D {tree.driver.cell}")
        lines += [f"*I {sink.node} I *D {sink.cell}" for sink in tree.sinks]
        lines += ["", "*CAP"]
        lines += [f"{number} {node} {spef._number(value)}" for number, (node, value) in enumerate(loaded, 1)]
        lines += [f"{number} {own} {other} {spef._number(value)}"
                  for number, (own, other, value) in enumerate(coupled, len(loaded) + 1)]
        lines += ["", "*RES"]
        lines += [f"{number} {first} {second} {spef._number(ohms)}"
                  for number, (first, second, ohms) in enumerate(tree.resistors, 1)]
        lines.append("*END")
    text = "\n".join(lines) + "\n"
    if path is not None:
        Path(path).write_text(text)
    return text


def read(path):
    """A group from a SPEF file with a *D_NET per net, the first the victim; coupling capacitors may stand in
    the *CAP of one of their nets or of both, with the same value."""
    path = Path(path)
    if not path.is_file():
        raise spef.SpefError(f"missing SPEF file {path}")
    header = spef._Reader(path)
    readers, entries, design = [], [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = spef._uncomment(line).split()
        if tokens[:1] == ["*D_NET"] and header.started:
            reader = spef._Reader(path)
            reader.started, reader.scales = True, dict(header.scales)
            readers.append(reader)
            reader.feed(line, number)
        elif not readers:
            header.feed(line, number)
            if tokens[:1] == ["*DESIGN"]:
                design = shlex.split(" ".join(tokens[1:]))[0] if len(tokens) > 1 else None
        elif readers[-1].section == "*CAP" and not readers[-1].ended and len(tokens) == 4 \
                and not tokens[0].startswith("*"):
            entries.append(_coupling_entry(readers[-1], tokens, number))
        else:
            readers[-1].feed(line, number)
    if not readers:
        raise header.fail("no *D_NET")
    trees = [reader.tree() for reader in readers]

    owners = {}
    for reader, tree in zip(readers, trees):
        if tree.name in [other.name for other in trees[:trees.index(tree)]]:
            raise reader.fail(f"net {tree.name} is listed twice", reader.net_line)
        for node in [*tree.nodes, *tree.capacitors]:
            if owners.setdefault(node, tree.name) != tree.name:
                raise reader.fail(f"node {node} belongs to nets {owners[node]} and {tree.name}",
                                  reader.node_lines.get(node, reader.net_line))
    order = {tree.name: index for index, tree in enumerate(trees)}
    couplings, seen = [], {}
    for net, own, other, farads, number in entries:
        if owners.get(own) != net:
            raise header.fail(f"coupling capacitor names node {own}, which is not a node of net {net}", number)
        if other not in owners:
            prefix = other.rpartition(":")[0]
            what = (f"net {prefix} has no node {other}" if prefix in order else
                    f"node {other} belongs to no net in the file")
            raise header.fail(f"coupling capacitor from {own}: {what}", number)
        if owners[other] == net:
            raise header.fail(f"coupling capacitor between {own} and {other} joins net {net} to itself", number)
        key = frozenset((own, other))
        if key in seen:
            earlier_net, earlier, line = seen[key]
            if earlier_net == net:
                raise header.fail(f"coupling capacitor between {own} and {other} is listed twice in net {net} "
                                  f"(line {line})", number)
            if abs(farads - earlier) > 1e-6 * max(farads, earlier):
                raise header.fail(f"coupling capacitor between {own} and {other} is {farads * 1e15:.6g} fF here and "
                                  f"{earlier * 1e15:.6g} fF in net {earlier_net} (line {line})", number)
            continue
        seen[key] = (net, farads, number)
        pair = (own, other) if order[net] < order[owners[other]] else (other, own)
        couplings.append((*pair, farads))
    group = Group(design or path.stem, trees, couplings, list(header.notes))
    problem = group.fault()
    if problem:
        raise header.fail(problem)
    return group


def _coupling_entry(reader, tokens, number):
    if not tokens[0].isdigit():
        raise reader.fail(f"cannot parse *CAP entry: {' '.join(tokens)}", number)
    if tokens[0] in reader.numbers["*CAP"]:
        raise reader.fail(f"*CAP entry {tokens[0]} is numbered twice", number)
    reader.numbers["*CAP"].add(tokens[0])
    farads = reader.number(tokens[3], "coupling capacitance", number) * reader.scales["*C_UNIT"]
    return reader.net, tokens[1], tokens[2], farads, number


# OpenSTA

READ_MODES = ("grounded", "kept")
_GROUP_LINES = [re.compile(r"^kozeff: group \S+ (grounded|kept)$")]


def read_check(library, groups, folder):
    """OpenSTA reads the library and every group (verilog, spef, top module, group) twice, with the coupling
    capacitors grounded and kept, with nothing but the expected lines. Every net's wire capacitance must be
    its ground and coupling capacitance, and its driver annotated."""
    if not shutil.which("sta"):
        raise sta.StaError("sta is not on PATH")
    if not Path(library).is_file():
        raise sta.StaError(f"missing {library}")
    items = []
    for verilog, path, top, group in groups:
        for file in (verilog, path):
            if not Path(file).is_file():
                raise sta.StaError(f"missing {file}")
        names = " ".join(tree.name for tree in group.nets)
        items += [sta._quote(Path(verilog).resolve()), sta._quote(Path(path).resolve()), top, f"{{{names}}}"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "read_groups.tcl"
    script.write_text(f"set library {sta._quote(Path(library).resolve())}\nset groups [list {' '.join(items)}]\n"
                      f"source {sta._quote(sta.TCL / 'read_groups.tcl')}\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, cwd=folder)
    text = process.stdout + process.stderr
    (folder / "read_groups.log").write_text(text)
    unexpected = sta._unmatched(text, sta._EXPECTED + _GROUP_LINES)
    if process.returncode != 0 or unexpected:
        raise sta.StaError(f"OpenSTA exited with {process.returncode}: {'; '.join(unexpected[:5])}")
    parts = re.findall(r"^kozeff: group (\S+) (\S+)$(.*?)(?=^kozeff: (?:group|end))", text, re.M | re.S)
    expected = [(top, mode) for _, _, top, _ in groups for mode in READ_MODES]
    if [(top, mode) for top, mode, _ in parts] != expected:
        raise sta.StaError(f"OpenSTA finished {len(parts)} of {len(expected)} group reads")
    for (top, mode, part), (_, path, _, group) in zip(parts, [item for item in groups for _ in READ_MODES]):
        sections = dict(re.findall(r"^kozeff: net (\S+)$(.*?)(?=^kozeff: |\Z)", part, re.M | re.S))
        annotation = part[part.find("Found "):] if "Found " in part else ""
        for tree in group.nets:
            if tree.name not in sections:
                raise sta.StaError(f"{top} ({Path(path).name}, {mode}): no report of net {tree.name}")
            capacitance = tree.total_capacitance + group.coupling(tree.name)
            driver = f"{tree.driver.instance}/{tree.driver.pin}"
            problems = sta.net_problems(sections[tree.name] + annotation, driver, capacitance)
            if problems:
                raise sta.StaError(f"{top} ({Path(path).name}, {mode}) net {tree.name}: {'; '.join(problems)}")
    return len(groups)
