import itertools
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.constants import mu_0

from . import pimodel, spef
from .kits import KitError

SEGMENT_LENGTH = 50.0
# the RLC family's ranges, in micrometres; a layer whose minimum width is larger starts there
RLC_WIDTHS = (1.6, 8.0)
RLC_LENGTHS = (500.0, 3000.0)
RLC_SEEDS = {"rlc_tuning": 5000, "rlc_heldout": 6000}
RLC_SPLITS = tuple(RLC_SEEDS)


class NetError(Exception):
    pass


# layers from the technology LEF

@dataclass(frozen=True)
class Layer:
    name: str
    width: float
    sheet_resistance: float
    area_capacitance: float
    edge_capacitance: float
    # the gap from the bottom of this layer to the top of the return layer below, for RLC lines
    return_height: float = 0.0
    return_layer: str = ""

    def resistance(self, length, width=None):
        return self.sheet_resistance * length / (width or self.width)

    def capacitance(self, length, width=None):
        return (self.area_capacitance * (width or self.width) + 2 * self.edge_capacitance) * length

    def inductance(self, length, width=None):
        if not self.return_height > 0:
            raise NetError(f"layer {self.name} has no return layer, so no inductance")
        return loop_inductance(width or self.width, self.return_height) * length * 1e-6


def loop_inductance(width, height):
    """Inductance per metre of a strip of the given width over a return plane at the given height (in one
    unit). It is the characteristic impedance of a microstrip line over its phase velocity, Z0 sqrt(eeff) / c,
    in which the effective permittivity drops out, with Z0 from Pozar, Microwave Engineering, section 3.8."""
    if not (width > 0 and height > 0):
        raise NetError(f"a strip {width} wide at {height} above its return has no inductance")
    ratio = width / height
    if ratio <= 1:
        return mu_0 / (2 * math.pi) * math.log(8 / ratio + ratio / 4)
    return mu_0 / (ratio + 1.393 + 0.667 * math.log(ratio + 1.444))


def _number(block, pattern, name, layer, path):
    match = re.search(pattern, block, re.M)
    if not match:
        raise NetError(f"{path}: layer {layer} has no {name}")
    return float(match[1])


def read_layer(path, name):
    """Width, sheet resistance and capacitance of a routing layer, in micrometres, ohms and farads."""
    path = Path(path)
    if not path.is_file():
        raise NetError(f"missing technology LEF {path}")
    text = path.read_text()
    block = re.search(rf"^LAYER\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not block:
        raise NetError(f"{path}: no layer {name}")
    units = re.search(r"^UNITS\s*$(.*?)^END UNITS", text, re.M | re.S)
    # the LEF default unit of capacitance is the picofarad
    unit = re.search(r"CAPACITANCE\s+PICOFARADS\s+(\d+)", units[1]) if units else None
    farad = 1e-12 / (float(unit[1]) if unit else 1.0)
    body = block[1]
    return Layer(
        name,
        _number(body, r"^\s*WIDTH\s+([\d.]+)\s*;", "WIDTH", name, path),
        _number(body, r"^\s*RESISTANCE\s+RPERSQ\s+([\d.eE+-]+)\s*;", "RESISTANCE RPERSQ", name, path),
        _number(body, r"^\s*CAPACITANCE\s+CPERSQDIST\s+([\d.eE+-]+)\s*;", "CAPACITANCE CPERSQDIST", name, path) * farad,
        _number(body, r"^\s*EDGECAPACITANCE\s+([\d.eE+-]+)\s*;", "EDGECAPACITANCE", name, path) * farad,
    )


def read_stack(kit, name):
    """Bottom and thickness of a layer in micrometres: HEIGHT and THICKNESS of the technology LEF where the kit
    has no stack file, else the layer's height line of the kit's magic technology file."""
    if not kit.stack:
        path = kit.path(kit.tech_lef)
        if not path.is_file():
            raise NetError(f"missing technology LEF {path}")
        block = re.search(rf"^LAYER\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", path.read_text(),
                          re.M | re.S)
        if not block:
            raise NetError(f"{path}: no layer {name}")
        return (_number(block[1], r"^\s*HEIGHT\s+([\d.]+)\s*;", "HEIGHT", name, path),
                _number(block[1], r"^\s*THICKNESS\s+([\d.]+)\s*;", "THICKNESS", name, path))
    path = kit.path(kit.stack)
    if not path.is_file():
        raise NetError(f"missing stack file {path}")
    alias = kit.stack_names.get(name, name)
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "height" and alias in words[1].split(","):
            try:
                return float(words[2]), float(words[3])
            except ValueError:
                raise NetError(f"{path}: cannot read the height line of {alias}: {line.strip()}") from None
    raise NetError(f"{path}: no height line of {alias} (layer {name})")


def rlc_layer(kit, name, below):
    """A layer of the RLC family with the gap down to its return layer."""
    layer = read_layer(kit.path(kit.tech_lef), name)
    bottom, _ = read_stack(kit, name)
    lower, thickness = read_stack(kit, below)
    gap = bottom - (lower + thickness)
    if not gap > 0:
        raise NetError(f"layer {name} at {bottom} um does not lie above {below} ({lower} um, {thickness} um thick)")
    return replace(layer, return_height=gap, return_layer=below)


def layers(kit):
    found = {name: read_layer(kit.path(kit.tech_lef), name) for name in kit.routing_layers + (kit.local_layer,)}
    found.update({name: rlc_layer(kit, name, below) for name, below in kit.rlc_layers})
    return found


# building a tree

class Builder:
    """Grows an RC tree from the driver pin, one wire segment at a time, with half of each segment's
    capacitance at either end."""

    def __init__(self, name, driver):
        self.tree = spef.RCTree(name, driver, [])
        self.count = 0

    def node(self):
        self.count += 1
        return f"{self.tree.name}:{self.count}"

    def capacitor(self, node, value):
        self.tree.capacitors[node] = self.tree.capacitors.get(node, 0.0) + value

    def wire(self, start, layer, length, width=None, end=None, inductive=False):
        """A wire of the given length (micrometres), cut into segments of at most SEGMENT_LENGTH. An inductive
        wire puts each segment's inductance after its resistance, at a node of its own."""
        pieces = max(1, math.ceil(length / SEGMENT_LENGTH - 1e-9))
        node = start
        for index in range(pieces):
            middle = self.node() if inductive else None
            following = end if (end and index == pieces - 1) else self.node()
            piece = length / pieces
            if inductive:
                self.tree.resistors.append((node, middle, layer.resistance(piece, width)))
                self.tree.inductors.append((middle, following, layer.inductance(piece, width)))
            else:
                self.tree.resistors.append((node, following, layer.resistance(piece, width)))
            self.capacitor(node, layer.capacitance(piece, width) / 2)
            self.capacitor(following, layer.capacitance(piece, width) / 2)
            node = following
        return node

    def sink(self, node, pin, layer):
        """A receiver pin joined to a wire node through a short stub, so every pin is a node of its own."""
        self.tree.sinks.append(pin)
        self.wire(node, layer, 1.0, end=pin.node)


# families

@dataclass(frozen=True)
class NetSpec:
    name: str
    family: str
    dominance: str
    seed: int
    split: str


def _receivers(kit, rng, count):
    choices = kit.receivers
    picks = rng.integers(0, len(choices), size=count)
    return [choices[index] for index in picks]


def _start(kit, builder, layers_, rng):
    """The driver pin reaches the routing layer through a short local stub."""
    local = layers_[kit.local_layer]
    return builder.wire(builder.tree.driver.node, local, float(rng.uniform(0.5, 2.0)))


def ladder(kit, spec, driver, layers_):
    rng = np.random.default_rng(spec.seed)
    builder = Builder(spec.name, driver)
    layer = layers_[kit.routing_layers[int(rng.integers(0, len(kit.routing_layers)))]]
    node = _start(kit, builder, layers_, rng)
    far = spec.dominance == "far"
    length = float(rng.uniform(*kit.lengths["far" if far else "near"]))
    tapered = bool(rng.integers(0, 2))
    segments = int(rng.integers(4, 9))
    for index in range(segments):
        # a tapered ladder narrows from twice the minimum width to the minimum
        width = layer.width * (2 - index / max(1, segments - 1)) if tapered else layer.width
        node = builder.wire(node, layer, length / segments, width)
    count = int(rng.integers(3, 7)) if far else 1
    instance = 1
    for cell, pin in _receivers(kit, rng, count):
        builder.sink(node, spef.Pin(f"U{instance}", pin, cell), layer)
        instance += 1
    builder.tree.notes.append(f"family ladder, {spec.dominance}-end dominant, {'tapered' if tapered else 'uniform'}, "
                              f"{layer.name}, {length:.0f} um in {segments} sections, seed {spec.seed}, {spec.split}")
    return builder.tree


def branched(kit, spec, driver, layers_):
    rng = np.random.default_rng(spec.seed)
    builder = Builder(spec.name, driver)
    trunk_layer = layers_[kit.routing_layers[0]]
    branch_layer = layers_[kit.routing_layers[-1]]
    node = _start(kit, builder, layers_, rng)
    far = spec.dominance == "far"
    trunk = float(rng.uniform(*kit.lengths["far" if far else "near"]))
    branches = int(rng.integers(2, 5))
    instance = 1
    taps = sorted(float(value) for value in rng.uniform(0.1, 1.0, size=branches))
    taps[-1] = 1.0
    done = 0.0
    trunk_nodes = []
    for tap in taps:
        first = builder.count + 1
        node = builder.wire(node, trunk_layer, max(trunk * (tap - done), 1.0))
        trunk_nodes += [f"{spec.name}:{number}" for number in range(first, builder.count + 1)]
        done = tap
        # far-end members keep their branches short, so the load sits at the end of the resistive trunk
        branch = float(rng.uniform(5.0, 60.0)) if far else float(rng.uniform(20.0, 150.0))
        end = builder.wire(node, branch_layer, branch)
        load = int(rng.integers(2, 5)) if (far and tap == 1.0) else 1
        for cell, pin in _receivers(kit, rng, load):
            builder.sink(end, spef.Pin(f"U{instance}", pin, cell), branch_layer)
            instance += 1
    for cell, pin in _receivers(kit, rng, 1):
        trunk_node = trunk_nodes[int(rng.integers(0, len(trunk_nodes) - 1))]
        builder.sink(trunk_node, spef.Pin(f"U{instance}", pin, cell), trunk_layer)
        instance += 1
    builder.tree.notes.append(f"family tree, {spec.dominance}-end dominant, trunk {trunk_layer.name} {trunk:.0f} um, "
                              f"{branches} branches on {branch_layer.name}, seed {spec.seed}, {spec.split}")
    return builder.tree


def resistive(kit, spec, driver, layers_):
    """Beyond the gated range: a long line on the resistive local layer (or beyond the gated length)."""
    rng = np.random.default_rng(spec.seed)
    builder = Builder(spec.name, driver)
    layer = layers_[kit.beyond_layer]
    length = float(rng.uniform(*kit.lengths["beyond"]))
    node = builder.wire(driver.node, layer, length)
    for cell, pin in _receivers(kit, rng, int(rng.integers(1, 4))):
        builder.sink(node, spef.Pin(f"U{len(builder.tree.sinks) + 1}", pin, cell), layer)
    builder.tree.notes.append(f"family beyond, {layer.name} {length:.0f} um, seed {spec.seed}, {spec.split}")
    return builder.tree


def rlc_geometry(kit, spec, layers_, rng=None):
    """Layer, width and length of an RLC line. The seed's place in its split sets the layer and the width and
    length bins: of each pair of seeds one runs from the narrowest and shortest line to the widest and longest,
    the other from narrow and long to wide and short, on the other layer. Tuning lines sit on the ends and
    thirds of the ranges (in ratio), held-out lines at a random place within quarters of them."""
    rng = rng or np.random.default_rng(spec.seed)
    index = spec.seed - RLC_SEEDS[spec.split]
    held_out = spec.split == "rlc_heldout"
    name, _ = kit.rlc_layers[(index + held_out) % len(kit.rlc_layers)]
    layer = layers_[name]
    rank = (index // 2) % 4
    places = (rank, rank) if index % 2 == 0 else (rank, 3 - rank)
    low_width = max(RLC_WIDTHS[0], layer.width)
    if held_out:
        width_place, length_place = ((place + float(rng.uniform())) / 4 for place in places)
    else:
        width_place, length_place = (place / 3 for place in places)
    width = low_width * (RLC_WIDTHS[1] / low_width) ** width_place
    length = RLC_LENGTHS[0] * (RLC_LENGTHS[1] / RLC_LENGTHS[0]) ** length_place
    return layer, width, length


def line(kit, spec, driver, layers_):
    """An RLC line on an upper layer from the driver pin, with its receivers at the far end."""
    rng = np.random.default_rng(spec.seed)
    builder = Builder(spec.name, driver)
    layer, width, length = rlc_geometry(kit, spec, layers_, rng)
    node = builder.wire(driver.node, layer, length, width, inductive=True)
    for cell, pin in _receivers(kit, rng, int(rng.integers(1, 4))):
        builder.sink(node, spef.Pin(f"U{len(builder.tree.sinks) + 1}", pin, cell), layer)
    per_millimetre = layer.inductance(1000.0, width) * 1e9
    sections = math.ceil(length / SEGMENT_LENGTH - 1e-9)
    builder.tree.notes.append(
        f"family rlc, {layer.name} {width:.3f} um wide, {length:.0f} um in {sections} sections, "
        f"{per_millimetre:.4f} nH/mm over {layer.return_layer} {layer.return_height:.4f} um below, seed {spec.seed}, "
        f"{spec.split}")
    return builder.tree


FAMILIES = {"ladder": ladder, "tree": branched, "beyond": resistive, "rlc": line}


def plan(kit, count=12, beyond=2):
    """The nets of a kit: per split, ladders and trees in near-end and far-end members, and a split of nets
    beyond the gated range. The seed decides the split: tuning seeds start at 1000, held-out seeds at 2000,
    and the beyond nets take seeds 1900 and 2900 onwards."""
    specs = []
    for split, base in (("tuning", 1000), ("heldout", 2000)):
        for index in range(count):
            family = ("ladder", "tree")[index % 2]
            dominance = ("near", "far")[(index // 2) % 2]
            seed = base + index
            specs.append(NetSpec(f"{kit.name}_{split}_{family}_{dominance}_{seed}", family, dominance, seed, split))
    for base in (1900, 2900):
        for index in range(beyond):
            seed = base + index
            specs.append(NetSpec(f"{kit.name}_beyond_{seed}", "beyond", "far", seed, "beyond"))
    return specs


def rlc_plan(kit, count=8):
    """The RLC lines of a kit, in splits of their own: tuning seeds from 5000, held-out seeds from 6000."""
    specs = []
    for split, base in RLC_SEEDS.items():
        for index in range(count):
            seed = base + index
            specs.append(NetSpec(f"{kit.name}_{split}_{seed}", "rlc", "far", seed, split))
    return specs


def folder_of(split):
    """The folder of a split's files under the kit's cases."""
    return Path("rlc", split.removeprefix("rlc_")) if split in RLC_SPLITS else Path(split)


def generate(kit, spec, driver_cell=None, layers_=None):
    layers_ = layers_ or layers(kit)
    driver = kit.driver(driver_cell) if driver_cell else kit.drivers[0]
    pin = spef.Pin("U0", driver.output, driver.name)
    return FAMILIES[spec.family](kit, spec, pin, layers_)


def with_driver(tree, driver):
    """The same net driven by another driver cell: its pin node is renamed."""
    pin = spef.Pin(tree.driver.instance, driver.output, driver.name)
    rename = {tree.driver.node: pin.node}
    resistors = [(rename.get(first, first), rename.get(second, second), value) for first, second, value in tree.resistors]
    inductors = [(rename.get(first, first), rename.get(second, second), value) for first, second, value in tree.inductors]
    capacitors = {rename.get(node, node): value for node, value in tree.capacitors.items()}
    return replace(tree, driver=pin, resistors=resistors, capacitors=capacitors, sinks=list(tree.sinks),
                   notes=list(tree.notes), inductors=inductors)


def twin(tree):
    """The net without its inductors: the two nodes of each inductor become one, which keeps the name of the pin
    among them, else of the node that comes first in the tree's order."""
    if not tree.inductors:
        raise NetError(f"net {tree.name} has no inductors, so it has no twin")
    tree.check()
    order = {node: index for index, node in enumerate(tree.nodes)}
    pins = {tree.driver.node, *(sink.node for sink in tree.sinks)}
    group = {}

    def root(node):
        while node in group:
            node = group[node]
        return node

    for first, second, _ in tree.inductors:
        first, second = root(first), root(second)
        if first in pins and second in pins:
            raise NetError(f"net {tree.name}: an inductor joins the pins {first} and {second}")
        if second in pins or (first not in pins and order[second] < order[first]):
            first, second = second, first
        group[second] = first
    resistors = [(root(first), root(second), value) for first, second, value in tree.resistors]
    capacitors = {}
    for node, value in tree.capacitors.items():
        capacitors[root(node)] = capacitors.get(root(node), 0.0) + value
    return replace(tree, resistors=resistors, capacitors=capacitors, inductors=[], sinks=list(tree.sinks),
                   notes=list(tree.notes))


def gated_rlc_pi(tree, loads):
    """The RLC pi of a line at the pin loads of each output edge (edge to node to farads). Every RLC line is
    gated, so a line without an RLC pi of positive elements at either edge is refused."""
    found = {}
    for edge, edge_loads in loads.items():
        try:
            found[edge] = pimodel.reduce_rlc(tree, edge_loads)
        except pimodel.PiError as problem:
            raise NetError(f"{tree.name} has no RLC pi, so it cannot be a gated RLC line: {problem}") from None
    return found


def time_of_flight(tree):
    """sqrt(L C) of the whole wire: its total inductance and grounded capacitance."""
    return math.sqrt(tree.total_inductance * tree.total_capacitance)


# verilog wrapper

def wrapper(kit, tree):
    """A module that instantiates the driver and the receivers, so OpenSTA can link the net."""
    ports = ["in"]
    outputs = set()
    lines = []
    driver_inputs = kit.input_pins(tree.driver.cell)
    connections = []
    for index, pin in enumerate(driver_inputs):
        port = "in" if index == 0 else f"side{index}"
        if port not in ports:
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
    return "\n".join([f"module {tree.name}_top ({', '.join(ports)});", *declarations, f"  wire {tree.name};", *lines,
                      "endmodule", ""])


# driver resistance and the gated range

def driver_resistance(library, kit, cell):
    """Rd of a driver from its own library: the load slope of the slew table divided by ln 4, at the middle
    input slew, taken over the middle of the load index. The smallest over arcs, side states and edges is kept, since it
    gives the largest ratio of wire resistance to Rd."""
    found = []
    output = kit.output_pin(cell)
    for related in kit.input_pins(cell):
        for name, condition in itertools.product(("rise_transition", "fall_transition"),
                                                 [when for when, _ in library.timings(cell, output, related)]):
            table = library.table(cell, output, related, name, when=condition)
            slew = table.slews[len(table.slews) // 2]
            low = table.loads[len(table.loads) // 3]
            high = table.loads[2 * len(table.loads) // 3]
            slope = (table.lookup(slew, high)[0] - table.lookup(slew, low)[0]) / (high - low)
            found.append(slope / math.log(4))
    resistance = min(found)
    if not resistance > 0:
        raise NetError(f"{cell}: the slew tables give no positive Rd")
    return resistance
