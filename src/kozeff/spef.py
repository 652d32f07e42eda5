import math
import shlex
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path


class SpefError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    instance: str
    pin: str
    cell: str

    @property
    def node(self):
        return f"{self.instance}:{self.pin}"


@dataclass
class RCTree:
    """A net rooted at its driver pin. Nodes are pin nodes (U1:A) or internal nodes (NET:3); resistors and
    inductors join two nodes, and every node carries its grounded wire capacitance. Values are in ohms, henries
    and farads."""
    name: str
    driver: Pin
    sinks: list
    resistors: list = field(default_factory=list)
    capacitors: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    inductors: list = field(default_factory=list)

    @property
    def nodes(self):
        found = {self.driver.node: None}
        for first, second, _ in [*self.resistors, *self.inductors]:
            found.setdefault(first)
            found.setdefault(second)
        return list(found)

    @property
    def total_capacitance(self):
        return sum(self.capacitors.values())

    @property
    def total_resistance(self):
        return sum(value for _, _, value in self.resistors)

    @property
    def total_inductance(self):
        return sum(value for _, _, value in self.inductors)

    def fault(self):
        """The first reason the net is not a tree rooted at its driver, with the resistor or inductor index, node
        or pin it concerns, or None."""
        pins = [self.driver.node, *(sink.node for sink in self.sinks)]

        # values
        for index, (first, second, ohms) in enumerate(self.resistors):
            if not (math.isfinite(ohms) and ohms > 0):
                return f"resistance {ohms:g} ohm between {first} and {second} is not positive", ("resistor", index)
        for node, farads in self.capacitors.items():
            if not (math.isfinite(farads) and farads >= 0):
                return f"capacitance {farads:g} F at {node} is negative", ("node", node)
        for index, (first, second, henries) in enumerate(self.inductors):
            if not (math.isfinite(henries) and henries > 0):
                return f"inductance {henries:g} H between {first} and {second} is not positive", ("inductor", index)

        # names
        for position, node in enumerate(pins):
            if node in pins[:position]:
                return f"pin {node} is listed twice", ("pin", node)
        internal = f"{self.name}:"
        for node in [*self.nodes, *self.capacitors]:
            if node not in pins and not (node.startswith(internal) and len(node) > len(internal)):
                return f"node {node} is neither a pin of the net nor an internal node {internal}k", ("node", node)

        # driver
        touched = {node for first, second, _ in self.resistors for node in (first, second)}
        if self.driver.node not in touched:
            return f"driver pin {self.driver.node} touches no resistor", ("pin", self.driver.node)

        # loops
        group = {}

        def root(node):
            while group.get(node, node) != node:
                node = group[node]
            return node

        branches = [("resistor", index, first, second) for index, (first, second, _) in enumerate(self.resistors)]
        branches += [("inductor", index, first, second) for index, (first, second, _) in enumerate(self.inductors)]
        for kind, index, first, second in branches:
            top_first, top_second = root(first), root(second)
            if top_first == top_second:
                return f"{kind} {first} {second} closes a loop", (kind, index)
            group[top_first] = top_second

        # reach
        driver = root(self.driver.node)
        touched |= {node for first, second, _ in self.inductors for node in (first, second)}
        reached = {node for node in touched if root(node) == driver}
        for index, (first, second, _) in enumerate(self.inductors):
            for node in (first, second):
                if node not in reached:
                    reason = f"inductor node {node} is reached by no resistor path from driver {self.driver.node}"
                    return reason, ("inductor", index)
        for sink in self.sinks:
            if sink.node not in reached:
                reason = f"sink {sink.node} is not reached from driver {self.driver.node} through resistors"
                return reason, ("pin", sink.node)
        for node in [*self.nodes, *self.capacitors]:
            if node not in reached:
                return f"node {node} is floating (no resistor path to driver {self.driver.node})", ("node", node)
        return None

    def check(self):
        found = self.fault()
        if found:
            raise SpefError(f"net {self.name}: {found[0]}")

    def adjacency(self):
        """Each node's neighbours with the resistance to them; an inductor counts as no resistance."""
        neighbours = {node: [] for node in self.nodes}
        branches = [*self.resistors, *((first, second, 0.0) for first, second, _ in self.inductors)]
        for first, second, ohms in branches:
            neighbours[first].append((second, ohms))
            neighbours[second].append((first, ohms))
        return neighbours

    def parents(self):
        """Each node's parent and the resistance to it, walking outward from the driver, so a parent always
        comes before its children. The driver's parent is None."""
        self.check()
        neighbours = self.adjacency()
        found = {self.driver.node: (None, 0.0)}
        queue = deque([self.driver.node])
        while queue:
            node = queue.popleft()
            for neighbour, ohms in neighbours[node]:
                if neighbour not in found:
                    found[neighbour] = (node, ohms)
                    queue.append(neighbour)
        return found

    def children(self):
        found = {}
        for node, (parent, _) in self.parents().items():
            found[node] = []
            if parent is not None:
                found[parent].append(node)
        return found

    def path_resistance(self, node):
        parents = self.parents()
        if node not in parents:
            raise SpefError(f"net {self.name}: no node {node}")
        total = 0.0
        while node != self.driver.node:
            node, ohms = parents[node]
            total += ohms
        return total


# writing

HEADER = (
    ("*SPEF", '"IEEE 1481-1998"'),
    ("*DESIGN", None),
    ("*DATE", '""'),
    ("*VENDOR", '"kozeff"'),
    ("*PROGRAM", '"kozeff"'),
    ("*VERSION", '"1"'),
    ("*DESIGN_FLOW", '"PIN_CAP NONE"'),
    ("*DIVIDER", "/"),
    ("*DELIMITER", ":"),
    ("*BUS_DELIMITER", "[ ]"),
    ("*T_UNIT", "1 PS"),
    ("*C_UNIT", "1 FF"),
    ("*R_UNIT", "1 OHM"),
    ("*L_UNIT", "1 UH"),
)


def _number(value):
    return f"{value:.10g}"


def write(tree, path=None):
    """The net as a one-net SPEF file in fF, ohms and microhenries, written to path when given."""
    tree.check()
    lines = [f"// {line}".rstrip() for note in tree.notes for line in (note.splitlines() or [""])]

    # header
    for keyword, value in HEADER:
        lines.append(f'{keyword} "{tree.name}"' if value is None else f"{keyword} {value}")

    # connections
    loaded = [(node, tree.capacitors[node] * 1e15) for node in tree.nodes if tree.capacitors.get(node, 0.0) > 0]
    lines += ["", f"*D_NET {tree.name} {_number(sum(femtofarads for _, femtofarads in loaded))}", "", "*CONN"]
    lines.append(f"*I {tree.driver.node} O *D {tree.driver.cell}")
    lines += [f"*I {sink.node} I *D {sink.cell}" for sink in tree.sinks]

    # parasitics
    lines += ["", "*CAP"]
    lines += [f"{number} {node} {_number(femtofarads)}" for number, (node, femtofarads) in enumerate(loaded, 1)]
    lines += ["", "*RES"]
    lines += [f"{number} {first} {second} {_number(ohms)}"
              for number, (first, second, ohms) in enumerate(tree.resistors, 1)]
    if tree.inductors:
        lines += ["", "*INDUC"]
        lines += [f"{number} {first} {second} {_number(henries * 1e6)}"
                  for number, (first, second, henries) in enumerate(tree.inductors, 1)]
    lines.append("*END")

    text = "\n".join(lines) + "\n"
    if path is not None:
        Path(path).write_text(text)
    return text


# reading

UNITS = {
    "*T_UNIT": ("time", {"NS": 1e-9, "PS": 1e-12}),
    "*C_UNIT": ("capacitance", {"FF": 1e-15, "PF": 1e-12}),
    "*R_UNIT": ("resistance", {"OHM": 1.0, "KOHM": 1e3}),
    "*L_UNIT": ("inductance", {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}),
}
SEPARATORS = {"*DIVIDER": "/", "*DELIMITER": ":"}
SECTIONS = ("*CONN", "*CAP", "*RES", "*INDUC")


def _uncomment(line):
    position = line.find("//")
    while position >= 0 and line.count('"', 0, position) % 2:
        position = line.find("//", position + 2)
    return line if position < 0 else line[:position]


class _Reader:

    def __init__(self, path):
        self.path = path
        self.notes = []
        self.started = False
        self.scales = {}
        self.net = None
        self.net_line = None
        self.section = None
        self.section_lines = {}
        self.ended = False
        self.pins = []
        self.pin_lines = {}
        self.numbers = {"*CAP": set(), "*RES": set(), "*INDUC": set()}
        self.capacitors = {}
        self.resistors = []
        self.resistor_lines = []
        self.inductors = []
        self.inductor_lines = []
        self.node_lines = {}

    def fail(self, reason, line=None):
        where = f"{self.path}:{line}" if line else f"{self.path}"
        return SpefError(f"{where}: {reason}")

    def number(self, text, what, line, zero=False):
        try:
            value = float(text)
        except ValueError:
            raise self.fail(f"{what} {text!r} is not a number", line) from None
        if not (math.isfinite(value) and (value > 0 or zero and value == 0)):
            raise self.fail(f"{what} {text} is not positive", line)
        return value

    def see(self, node, line):
        self.node_lines.setdefault(node, line)

    # lines

    def feed(self, line, number):
        text = line.strip()
        if text.startswith("//"):
            if not self.started:
                self.notes.append(text[2:].strip())
            return
        text = _uncomment(text).strip()
        if not text:
            return
        tokens = text.split()
        keyword = tokens[0]

        if not self.started:
            if keyword != "*SPEF":
                raise self.fail(f"file does not start with *SPEF: {text}", number)
            self.started = True
            return
        if self.net is None:
            self.header(keyword, text, number)
            return

        if keyword == "*D_NET":
            raise self.fail("more than one *D_NET (a kozeff file holds one net)", number)
        if self.ended:
            raise self.fail(f"text after *END: {text}", number)
        if keyword in SECTIONS:
            if keyword in self.section_lines:
                raise self.fail(f"second {keyword} section", number)
            self.section = keyword
            self.section_lines[keyword] = number
        elif keyword == "*END":
            self.ended = True
        elif self.section is None:
            raise self.fail(f"cannot parse line before *CONN: {text}", number)
        elif self.section == "*CONN":
            self.connection(tokens, text, number)
        else:
            self.parasitic(tokens, text, number)

    def header(self, keyword, text, number):
        if keyword == "*D_NET":
            tokens = text.split()
            if len(tokens) != 3:
                raise self.fail(f"cannot parse *D_NET line: {text}", number)
            for unit in ("*C_UNIT", "*R_UNIT"):
                if unit not in self.scales:
                    raise self.fail(f"no {unit} before *D_NET", number)
            self.number(tokens[2], "total capacitance", number, zero=True)
            self.net, self.net_line = tokens[1], number
            return

        try:
            tokens = shlex.split(text)
        except ValueError:
            raise self.fail(f"cannot parse header line: {text}", number) from None
        if keyword in UNITS:
            what, known = UNITS[keyword]
            if len(tokens) != 3:
                raise self.fail(f"cannot parse {keyword} line: {text}", number)
            if tokens[2].upper() not in known:
                raise self.fail(f"unknown {what} unit {tokens[2]} (known: {', '.join(known)})", number)
            self.scales[keyword] = self.number(tokens[1], f"{what} unit", number) * known[tokens[2].upper()]
        elif keyword in SEPARATORS:
            if tokens[1:] != [SEPARATORS[keyword]]:
                raise self.fail(f"{keyword} must be {SEPARATORS[keyword]}: {text}", number)
        elif keyword in ("*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*BUS_DELIMITER"):
            if len(tokens) < 2:
                raise self.fail(f"cannot parse {keyword} line: {text}", number)
        else:
            raise self.fail(f"cannot parse header line: {text}", number)

    def connection(self, tokens, text, number):
        if tokens[0] == "*P":
            raise self.fail(f"ports (*P) are not supported, only instance pins (*I): {text}", number)
        if tokens[0] != "*I" or len(tokens) < 3:
            raise self.fail(f"cannot parse *CONN entry: {text}", number)
        node, direction = tokens[1], tokens[2]
        instance, _, pin = node.rpartition(":")
        if not instance or not pin:
            raise self.fail(f"pin {node} does not read instance:pin", number)
        if direction not in ("I", "O"):
            raise self.fail(f"pin direction {direction} is not supported (I or O): {text}", number)

        cell = None
        rest = tokens[3:]
        while rest:
            if rest[0] == "*D" and len(rest) >= 2:
                cell, rest = rest[1], rest[2:]
            elif rest[0] == "*C" and len(rest) >= 3:
                rest = rest[3:]
            else:
                raise self.fail(f"cannot parse *CONN entry: {text}", number)
        if cell is None:
            raise self.fail(f"pin {node} has no *D cell", number)
        if node in self.pin_lines:
            raise self.fail(f"pin {node} is listed twice", number)
        self.pins.append((Pin(instance, pin, cell), direction, number))
        self.pin_lines[node] = number

    def parasitic(self, tokens, text, number):
        if self.section == "*CAP" and len(tokens) == 4:
            raise self.fail(f"coupling capacitor between {tokens[1]} and {tokens[2]} is not supported", number)
        size = 3 if self.section == "*CAP" else 4
        if len(tokens) != size or not tokens[0].isdigit():
            raise self.fail(f"cannot parse {self.section} entry: {text}", number)
        if tokens[0] in self.numbers[self.section]:
            raise self.fail(f"{self.section} entry {tokens[0]} is numbered twice", number)
        self.numbers[self.section].add(tokens[0])

        if self.section == "*CAP":
            node = tokens[1]
            self.see(node, number)
            farads = self.number(tokens[2], "capacitance", number) * self.scales["*C_UNIT"]
            self.capacitors[node] = self.capacitors.get(node, 0.0) + farads
        elif self.section == "*INDUC":
            if "*L_UNIT" not in self.scales:
                raise self.fail("inductor without an *L_UNIT in the header", number)
            first, second = tokens[1], tokens[2]
            self.see(first, number)
            self.see(second, number)
            henries = self.number(tokens[3], "inductance", number) * self.scales["*L_UNIT"]
            self.inductors.append((first, second, henries))
            self.inductor_lines.append(number)
        else:
            first, second = tokens[1], tokens[2]
            self.see(first, number)
            self.see(second, number)
            ohms = self.number(tokens[3], "resistance", number) * self.scales["*R_UNIT"]
            self.resistors.append((first, second, ohms))
            self.resistor_lines.append(number)

    # net

    def tree(self):
        if self.net is None:
            raise self.fail("no *D_NET")
        if not self.ended:
            raise self.fail(f"net {self.net} has no *END")

        drivers = [(pin, number) for pin, direction, number in self.pins if direction == "O"]
        if not drivers:
            line = self.section_lines.get("*CONN", self.net_line)
            raise self.fail("no driver pin (no *CONN entry with direction O)", line)
        if len(drivers) > 1:
            (first, _), (second, line) = drivers[:2]
            raise self.fail(f"more than one driver pin ({first.node} and {second.node})", line)

        tree = RCTree(
            name=self.net,
            driver=drivers[0][0],
            sinks=[pin for pin, direction, _ in self.pins if direction == "I"],
            resistors=self.resistors,
            capacitors=self.capacitors,
            notes=self.notes,
            inductors=self.inductors,
        )
        found = tree.fault()
        if found:
            reason, (kind, key) = found
            line = {"resistor": self.resistor_lines, "inductor": self.inductor_lines, "node": self.node_lines,
                    "pin": self.pin_lines}[kind][key]
            raise self.fail(reason, line)
        return tree


def read(path):
    """One net from a SPEF file, in ohms, henries and farads."""
    path = Path(path)
    reader = _Reader(path)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        reader.feed(line, number)
    return reader.tree()
