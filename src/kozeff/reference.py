import csv
import dataclasses
import io
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, characterise, moments, nets, spef, spice
from .benches import TIME_DELAY
from .characterise import MIN_EDGE
from .liberty import LibertyError

GATE = "gate"
PHYSICAL = "physical"
KINDS = (GATE, PHYSICAL)
SPLITS = ("tuning", "heldout", "beyond")
RLC_SPLITS = nets.RLC_SPLITS
# the beyond family never shares a deck with gated nets, and the RLC lines keep their flight bins to themselves
BATCH_GROUPS = (("gated", ("tuning", "heldout")), ("beyond", ("beyond",)), ("rlc", RLC_SPLITS))

# every receiver output in the physical reference carries this load, whatever the cell
RECEIVER_LOAD = 5e-15
# time-scale classes: a pair's load and wire Elmore delay each fall in a fixed bin of this ratio
CLASS_RATIO = 2.0
LOAD_BASE = 1e-15
WIRE_BASE = 1e-12
STEPS_PER_EDGE = 10
# an RLC pair's step is at most this share of the shortest time of flight of its class
FLIGHT_STEP = 0.25
FLIGHT_BASE = 1e-12
SETTLE_ELMORES = 8
SETTLE_MARGIN = 0.1e-9
RAIL_MARGIN = 0.02


class ReferenceError(Exception):
    pass


@dataclass(frozen=True)
class Net:
    """A committed net, or the twin of an RLC net without its inductors. Both carry the time of flight of the
    RLC line, so that they fall in one class."""
    tree: object
    split: str
    family: str
    dominance: str
    path: Path
    twin: bool = False
    flight: float = 0.0

    @property
    def name(self):
        return f"{self.tree.name}_twin" if self.twin else self.tree.name


def committed(kit, folder, splits=None, names=None):
    """The committed nets of a kit, by split, read from their SPEF files."""
    specs = {spec.name: spec for spec in nets.plan(kit) + nets.rlc_plan(kit)}
    found = []
    for split in splits or SPLITS:
        for path in sorted((Path(folder) / nets.folder_of(split)).glob("*.spef")):
            if names and path.stem not in names:
                continue
            tree = spef.read(path)
            spec = specs.get(tree.name)
            if spec is None or spec.split != split:
                raise ReferenceError(f"{path}: net {tree.name} is not in the kit's net plan")
            if (spec.family == "rlc") != bool(tree.inductors):
                raise ReferenceError(f"{path}: net {tree.name} of family {spec.family} has "
                                     f"{len(tree.inductors)} inductors")
            found.append(Net(tree, split, spec.family, spec.dominance, path, flight=nets.time_of_flight(tree)))
    if names:
        missing = set(names) - {net.tree.name for net in found}
        if missing:
            raise ReferenceError(f"no committed net {', '.join(sorted(missing))} in {folder}")
    if not found:
        raise ReferenceError(f"no committed nets in {folder}")
    return found


def with_twins(nets_):
    """The nets, each RLC net followed by its twin."""
    found = []
    for net in nets_:
        found.append(net)
        if net.family == "rlc" and not net.twin:
            found.append(dataclasses.replace(net, tree=nets.twin(net.tree), twin=True))
    return found


@dataclass(frozen=True)
class Condition:
    """One switching of the driver: an arc in one side state, an input edge and an input slew."""
    arc: object
    state: tuple
    edge: str
    slew: float

    @property
    def output_edge(self):
        return self.arc.output_edge(self.edge, self.state)

    def label(self):
        return f"{self.arc.pin}.{benches.state_label(self.state)}.{self.edge}.s{self.slew * 1e12:.6g}p"


def conditions(arcs, slews):
    return [Condition(arc, state, edge, slew) for arc in arcs for state in arc.states for edge in ("rise", "fall")
            for slew in slews]


@dataclass
class Pair:
    net: Net
    driver: object
    tree: object

    @property
    def name(self):
        return f"{self.net.name}__{self.driver.name}"


def receiver_state(kit, cell, pin):
    """Side-pin values that let a receiver switch from its input pin: the first sensitising state."""
    driver = kit.driver(cell)
    arc = next((arc for arc in characterise.arcs(driver.function, kit.input_pins(cell), driver.output, cell)
                if arc.pin == pin), None)
    if arc is None:
        raise ReferenceError(f"receiver {cell} pin {pin} switches no output")
    return dict(arc.states[0])


class Tables:
    """The library figures that set a batch's window and step, for one driver arc and state."""

    def __init__(self, library, driver, condition, thresholds):
        self.thresholds = thresholds
        when = characterise.when(condition.state)[0] if len(condition.arc.states) > 1 else None
        edge = condition.output_edge
        self.delay = library.table(driver.name, driver.output, condition.arc.pin, f"cell_{edge}", when=when)
        self.slew = library.table(driver.name, driver.output, condition.arc.pin, f"{edge}_transition", when=when)

    def resistance(self, slew, load):
        low, high = load / 2, load
        rise = self.slew.lookup(slew, high)[0] - self.slew.lookup(slew, low)[0]
        return max(rise / (high - low), 0.0) / self.thresholds.time_constants


def pin_loads(library, tree, output_edge):
    loads = {}
    for sink in tree.sinks:
        try:
            loads[sink.node] = library.capacitance(sink.cell, sink.pin, output_edge)
        except LibertyError as problem:
            raise ReferenceError(f"net {tree.name}: sink {sink.node}: {problem}") from None
    return loads


def bin_of(value, base):
    """The integer k with value in [base * CLASS_RATIO**k, base * CLASS_RATIO**(k + 1))."""
    index = math.floor(math.log(value / base, CLASS_RATIO))
    while base * CLASS_RATIO ** index > value:
        index -= 1
    while base * CLASS_RATIO ** (index + 1) <= value:
        index += 1
    return index


@dataclass(frozen=True)
class TimeClass:
    """A bin of total capacitance and a bin of wire Elmore delay, and for an RLC pair a bin of the line's time
    of flight. Wire bin 0 holds every delay below WIRE_BASE, and bin k above it ends at
    WIRE_BASE * CLASS_RATIO**k."""
    load: int
    wire: int
    flight: int = None

    @property
    def load_low(self):
        return LOAD_BASE * CLASS_RATIO ** self.load

    @property
    def load_high(self):
        return LOAD_BASE * CLASS_RATIO ** (self.load + 1)

    @property
    def wire_high(self):
        return WIRE_BASE * CLASS_RATIO ** self.wire

    @property
    def flight_low(self):
        return FLIGHT_BASE * CLASS_RATIO ** self.flight

    def label(self):
        flight = "" if self.flight is None else f"f{self.flight}"
        return f"c{self.load}w{self.wire}{flight}".replace("-", "m")


def wire_delay(tree, loads):
    """The largest Elmore delay from the driver pin to a sink through the wires alone."""
    if not tree.resistors or not tree.sinks:
        return 0.0
    system = moments.system(tree, loads=loads)
    first = moments.node_moments(system, 2)[1]
    return max(-float(first[system.index(sink.node)]) for sink in tree.sinks)


def time_class(library, pair):
    """The class of a pair, from its own net and sink pins alone. The smaller total capacitance of the two
    output edges places the load bin, so that the class step is never coarser than the pair's own, and the
    larger wire delay places the wire bin. An RLC line and its twin take the flight bin of the line."""
    totals, wires = [], []
    for edge in ("rise", "fall"):
        loads = pin_loads(library, pair.tree, edge)
        totals.append(pair.tree.total_capacitance + sum(loads.values()))
        wires.append(wire_delay(pair.tree, loads))
    total, wire = min(totals), max(wires)
    if not (total > 0 and math.isfinite(total)) or not (wire >= 0 and math.isfinite(wire)):
        raise ReferenceError(f"pair {pair.name}: total capacitance {total:.4g} F and wire delay {wire:.4g} s "
                             "give no time-scale class")
    flight = pair.net.flight
    if not (flight >= 0 and math.isfinite(flight)):
        raise ReferenceError(f"pair {pair.name}: time of flight {flight:.4g} s gives no time-scale class")
    return TimeClass(bin_of(total, LOAD_BASE), 0 if wire < WIRE_BASE else bin_of(wire, WIRE_BASE) + 1,
                     bin_of(flight, FLIGHT_BASE) if flight > 0 else None)


@dataclass
class Batch:
    name: str
    kit: object
    corner: object
    driver: object
    kind: str
    pairs: list
    library: object
    arcs: list = field(default_factory=list)
    step_scale: float = 1.0
    scale: TimeClass = field(default=None, init=False, repr=False, compare=False)

    def pin_loads(self, tree, output_edge):
        return pin_loads(self.library, tree, output_edge)

    def time_class(self):
        if self.scale is None:
            found = {time_class(self.library, pair) for pair in self.pairs}
            if len(found) != 1:
                raise ReferenceError(f"batch {self.name} holds pairs of classes "
                                     f"{', '.join(sorted(item.label() for item in found)) or 'none'}, not of one class")
            self.scale = found.pop()
        return self.scale

    def settings(self, condition):
        """Window and largest time step of one run, from the batch's class and the condition alone: the window
        settles the heaviest load and longest wire of the class, and the step follows the driver's edge into
        half the lightest load, so a pair runs alike in every batch of its class. An RLC class also keeps the
        step to a share of its shortest time of flight."""
        scale = self.time_class()
        tables = Tables(self.library, self.driver, condition, self.kit.thresholds)
        full = condition.slew / self.kit.thresholds.span
        high = scale.load_high
        elmore = tables.resistance(condition.slew, high) * high + scale.wire_high
        delay = tables.delay.lookup(condition.slew, high)[0]
        stop = self.kit.stop_time(TIME_DELAY + full + max(delay, 0.0) + SETTLE_ELMORES * elmore + SETTLE_MARGIN)
        edge = tables.slew.lookup(condition.slew, scale.load_low / 2)[0]
        step = (MIN_EDGE + max(edge, 0.0)) / STEPS_PER_EDGE
        if scale.flight is not None:
            step = min(step, FLIGHT_STEP * scale.flight_low)
        return stop, step * self.step_scale

    def plan(self, slews):
        """The batch's runs, one per condition."""
        return conditions(self.arcs, slews)

    def split(self):
        """A batch of each pair alone, in the same class and so with the same settings."""
        return [dataclasses.replace(self, name=f"{self.name}_alone{index}", pairs=[pair])
                for index, pair in enumerate(self.pairs)]

    # deck

    def deck(self):
        kit, corner = self.kit, self.corner
        inputs = kit.input_pins(self.driver.name)
        devices = {}
        sources = []
        for pin in inputs:
            points = benches.ramp(0.0, 0.0, 1e-12, kit.thresholds)
            devices[f"@vin_{pin}[pwl]"] = points
            sources.append(f"vin_{pin} in_{pin} 0 pwl({' '.join(spice.number(value) for value in points)})")
        blocks = []
        for index, pair in enumerate(self.pairs):
            tag = f"p{index}"
            elements, names = spice.net_elements(pair.tree, prefix=f"{tag}_")
            ports = []
            for port in kit.subckt_ports(self.driver.name):
                role = kit.supplies.get(port)
                if role:
                    ports.append("vdd" if role == "vdd" else "0")
                elif port == self.driver.output:
                    ports.append(names[pair.tree.driver.node])
                elif port in inputs:
                    ports.append(f"in_{port}")
                else:
                    raise ReferenceError(f"{self.driver.name}: port {port} is neither input, output nor supply")
            sinks = []
            for number, sink in enumerate(pair.tree.sinks):
                node = names[sink.node]
                if self.kind == GATE:
                    device = f"c{tag}_s{number}"
                    devices[device] = 0.0
                    sinks.append(f"{device} {node} 0 0")
                else:
                    sinks += self.receiver(tag, number, sink, node)
            blocks.append(spice.render("reference_pair.sp", net=pair.net.name, driver=self.driver.name, tag=tag,
                                       ports=" ".join(ports), elements="\n".join(elements),
                                       sinks="\n".join(sinks)).rstrip())
        cells = [self.driver.name] + sorted({sink.cell for pair in self.pairs for sink in pair.tree.sinks
                                             if self.kind != GATE})
        body = spice.render("reference.sp", batch=self.name, kit=kit.name, corner=corner.name, kind=self.kind,
                            models="\n".join(kit.models(corner)), netlist=kit.netlist_text(cells),
                            temp=spice.number(corner.temp), vdd=spice.number(corner.vdd),
                            sources="\n".join(sources), pairs="\n\n".join(blocks))
        return spice.Bench(self.name, kit, corner, body, {}, devices)

    def receiver(self, tag, number, sink, node):
        kit = self.kit
        try:
            ports = kit.subckt_ports(sink.cell)
            output = kit.output_pin(sink.cell)
            side = receiver_state(kit, sink.cell, sink.pin)
        except Exception as problem:
            raise ReferenceError(f"sink {sink.node} ({sink.cell}): {problem}") from None
        nets_ = []
        for port in ports:
            role = kit.supplies.get(port)
            if role:
                nets_.append("vdd" if role == "vdd" else "0")
            elif port == sink.pin:
                nets_.append(node)
            elif port == output:
                nets_.append(f"{tag}_s{number}_out")
            elif port in side:
                nets_.append("vdd" if side[port] else "0")
            else:
                raise ReferenceError(f"sink {sink.node} ({sink.cell}): port {port} has no level")
        return [f"x{tag}_s{number} {' '.join(nets_)} {sink.cell}",
                f"c{tag}_s{number}_out {tag}_s{number}_out 0 {spice.number(RECEIVER_LOAD)}"]

    # runs

    def nodes(self, index, pair):
        _, names = spice.net_elements(pair.tree, prefix=f"p{index}_")
        found = [(f"p{index}_d", names[pair.tree.driver.node], pair.tree.driver, "driver")]
        found += [(f"p{index}_s{number}", names[sink.node], sink, "sink") for number, sink in enumerate(pair.tree.sinks)]
        return found

    def run(self, condition):
        corner = self.corner
        stop, step = self.settings(condition)
        alters = {}
        side = dict(condition.state)
        for pin in self.kit.input_pins(self.driver.name):
            if pin == condition.arc.pin:
                start, end = (0.0, corner.vdd) if condition.edge == "rise" else (corner.vdd, 0.0)
            else:
                start = end = corner.vdd * side[pin]
            alters[f"@vin_{pin}[pwl]"] = benches.ramp(start, end, condition.slew, self.kit.thresholds)
        if self.kind == GATE:
            for index, pair in enumerate(self.pairs):
                loads = self.pin_loads(pair.tree, condition.output_edge)
                for number, sink in enumerate(pair.tree.sinks):
                    alters[f"cp{index}_s{number}"] = loads[sink.node]
        thresholds = self.kit.thresholds
        levels = {"middle": thresholds.middle * corner.vdd, "low": thresholds.low * corner.vdd,
                  "high": thresholds.high * corner.vdd}
        measures = [f"meas tran in_mid when v(in_{condition.arc.pin})={spice.number(levels['middle'])} cross=1"]
        expect = ["in_mid"]
        for index, pair in enumerate(self.pairs):
            for name, node, _, _ in self.nodes(index, pair):
                measures += spice.render("node.meas", label=name, node=node,
                                         **{key: spice.number(value) for key, value in levels.items()},
                                         start=spice.number(TIME_DELAY / 2), end=spice.number(0.999 * stop)
                                         ).strip().splitlines()
                expect += [f"{name}_{kind}" for kind in ("mid", "low", "high", "start", "end")]
        return spice.Run(f"{self.name}.{condition.label()}", {}, stop, step, measures, tuple(expect), alters)

    def rows(self, condition, result):
        """Delay and slew at the driver output and every sink of every pair, after checking that each node
        went from one rail to the other."""
        corner = self.corner
        output_edge = condition.output_edge
        start_rail, end_rail = (0.0, corner.vdd) if output_edge == "rise" else (corner.vdd, 0.0)
        values = result.values
        found = []
        for index, pair in enumerate(self.pairs):
            for name, _, pin, role in self.nodes(index, pair):
                where = f"{pair.name} {pin.node}, {condition.label()}"
                if abs(values[f"{name}_start"] - start_rail) > RAIL_MARGIN * corner.vdd:
                    raise ReferenceError(f"{where}: starts at {values[f'{name}_start']:.4g} V, not {start_rail} V")
                if abs(values[f"{name}_end"] - end_rail) > RAIL_MARGIN * corner.vdd:
                    raise ReferenceError(f"{where}: ends at {values[f'{name}_end']:.4g} V, not {end_rail} V; "
                                         "it did not settle in the run's window")
                found.append({
                    "pair": pair, "node": pin.node, "role": role, "cell": pin.cell, "pin": pin.pin,
                    "delay": values[f"{name}_mid"] - values["in_mid"],
                    "slew": abs(values[f"{name}_high"] - values[f"{name}_low"]),
                })
        return found

    def pair_of(self, text):
        """The pairs that a failure message names through its measurement prefixes."""
        indices = sorted({int(match) for match in re.findall(r"\bp(\d+)_", text)})
        return [self.pairs[index].name for index in indices if index < len(self.pairs)]


def ci_heldout_sample(kit, nets_):
    """The held-out nets that CI runs at a later corner: the one of lowest seed in each family and dominance,
    so the sample keeps a near and a far ladder and tree."""
    seeds = {spec.name: spec.seed for spec in nets.plan(kit)}
    chosen = {}
    for net in nets_:
        if net.split != "heldout":
            continue
        slot = (net.family, net.dominance)
        if slot not in chosen or seeds[net.tree.name] < seeds[chosen[slot].tree.name]:
            chosen[slot] = net
    if not chosen:
        raise ReferenceError(f"kit {kit.name} has no held-out nets to sample")
    return [chosen[slot] for slot in sorted(chosen)]


def batches(kit, corner, library, nets_, kinds=KINDS, physical=None, drivers=None):
    """Pairs of every stage driver (or of the named ones) with every net, in batches of one driver, one kind of
    sink, one time-scale class and one group of splits: the tuning and held-out nets, the beyond family, or the
    RLC lines. RLC nets have pin-capacitance sinks only."""
    found = []
    unknown = set(drivers or ()) - {driver.name for driver in kit.drivers if not driver.extra}
    if unknown:
        raise ReferenceError(f"kit {kit.name} has no stage driver {', '.join(sorted(unknown))}")
    for driver in kit.drivers:
        if driver.extra or (drivers is not None and driver.name not in drivers):
            continue
        arcs = characterise.arcs(driver.function, kit.input_pins(driver.name), driver.output, driver.name)
        for kind in kinds:
            for group, splits in BATCH_GROUPS:
                if kind == PHYSICAL and group == "rlc":
                    continue
                members = [net for net in nets_ if net.split in splits
                           and (kind == GATE or physical is None or net.name in physical)]
                if not members:
                    continue
                groups = {}
                for net in members:
                    pair = Pair(net, driver, nets.with_driver(net.tree, driver))
                    groups.setdefault(time_class(library, pair), []).append(pair)
                for scale in sorted(groups, key=lambda item: (item.load, item.wire)):
                    name = f"ref_{kit.name}_{corner.name}_{kind}_{driver.name}_{group}_{scale.label()}"
                    found.append(Batch(name, kit, corner, driver, kind, groups[scale], library, arcs=arcs))
    return found


@dataclass
class Outcome:
    batch: Batch
    condition: Condition
    result: object
    rows: list


@dataclass
class Retry:
    """A batch whose run failed, and how each of its pairs ended alone: (pair, batch, reason or None)."""
    batch: str
    reason: str
    pairs: list = field(default_factory=list)

    def lines(self):
        found = [f"batch {self.batch} failed ({' '.join(self.reason.split())}); its {len(self.pairs)} pairs ran alone:"]
        for pair, batch, reason in self.pairs:
            found.append(f"  {pair} ({batch}): " + ("passed" if reason is None else f"FAILED, {' '.join(reason.split())}"))
        return found


def retry_csv(retries):
    """The retries of a step as CSV text, a line per pair that ran alone."""
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(("batch", "reason", "pair", "alone_batch", "outcome"))
    for retry in retries:
        for pair, batch, reason in retry.pairs:
            writer.writerow((retry.batch, " ".join(retry.reason.split()), pair, batch,
                             "passed" if reason is None else "failed: " + " ".join(reason.split())))
    return buffer.getvalue()


def simulate(batches_, simulator, slews, progress=print, failures=None):
    """Every run of every batch, a batch to a session, the batches shared over the simulator's workers. A
    batch whose run fails is split, and each of its pairs runs alone in a session of its own. The simulator's
    report records the retry. A pair that fails alone stops the step, unless a failures list is given: then
    its batch of one and the reason are added to it, and the other pairs go on. No row of a failed run is
    returned."""
    started = time.monotonic()
    done = []

    def prepare(batch):
        plan = batch.plan(slews)
        return batch.deck(), plan, [batch.run(condition) for condition in plan]

    def attempt(batch, deck, plan, runs):
        try:
            results = simulator.run(deck, runs, workers=1)
        except spice.RunFailed as problem:
            named = batch.pair_of(str(problem)) or [pair.name for pair in batch.pairs]
            raise ReferenceError(f"batch {batch.name}, pairs {', '.join(named)}: {problem}") from None
        finally:
            simulator.release(deck)
        return [Outcome(batch, condition, result, batch.rows(condition, result))
                for condition, result in zip(plan, results)]

    def one(batch):
        prepared = prepare(batch)
        failed = []
        try:
            outcomes = attempt(batch, *prepared)
        except ReferenceError as problem:
            if len(batch.pairs) == 1:
                outcomes, failed = [], [(batch, str(problem))]
            else:
                outcomes, retry = [], Retry(batch.name, str(problem))
                for alone in batch.split():
                    alone_prepared = prepare(alone)
                    try:
                        outcomes += attempt(alone, *alone_prepared)
                        retry.pairs.append((alone.pairs[0].name, alone.name, None))
                    except ReferenceError as reason:
                        failed.append((alone, str(reason)))
                        retry.pairs.append((alone.pairs[0].name, alone.name, str(reason)))
                simulator.report.retries.append(retry)
                for line in retry.lines():
                    progress(f"  {line}")
        if failed and failures is None:
            raise ReferenceError("; ".join(reason for _, reason in failed))
        if failures is not None:
            failures.extend(failed)
        done.append(batch.name)
        progress(f"  {len(done)} of {len(batches_)} batches done ({batch.name}, {len(batch.pairs)} pairs, "
                 f"{len(prepared[1])} runs{f', {len(failed)} pairs FAILED' if failed else ''}), "
                 f"{time.monotonic() - started:.0f} s")
        return outcomes

    with ThreadPoolExecutor(max_workers=simulator.workers) as pool:
        futures = [pool.submit(one, batch) for batch in batches_]
        outcomes = []
        try:
            for future in futures:
                outcomes += future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return outcomes


COLUMNS = ("kit", "corner", "reference", "driver", "pin", "input_edge", "state", "when", "input_slew_ps", "net",
           "split", "family", "dominance", "node", "role", "receiver", "output_edge", "delay_ps", "slew_ps", "batch")


def csv_rows(kit, corner, outcomes):
    lines = [",".join(COLUMNS)]
    entries = []
    for outcome in outcomes:
        condition = outcome.condition
        state = " ".join(f"{pin}={value}" for pin, value in condition.state)
        when = characterise.when(condition.state)[0] if len(condition.arc.states) > 1 else ""
        for row in outcome.rows:
            pair = row["pair"]
            receiver = "" if row["role"] == "driver" else f"{row['cell']}/{row['pin']}"
            entries.append((kit.name, corner.name, outcome.batch.kind, pair.driver.name, condition.arc.pin,
                            condition.edge, state, when, f"{condition.slew * 1e12:.6g}", pair.net.name,
                            pair.net.split, pair.net.family, pair.net.dominance, row["node"], row["role"], receiver,
                            condition.output_edge, f"{row['delay'] * 1e12:.4f}", f"{row['slew'] * 1e12:.4f}",
                            outcome.batch.name))
    entries.sort(key=lambda entry: entry[:15])
    lines += [",".join(entry) for entry in entries]
    return lines


def receiver_share(outcomes):
    """Physical against gate reference, per driver and node role: (count, median %, worst %, where) of the
    delay and of the slew, over every row that both references hold."""
    gate, physical = {}, {}
    for outcome in outcomes:
        target = gate if outcome.batch.kind == GATE else physical
        for row in outcome.rows:
            key = (row["pair"].name, outcome.condition.label(), row["node"])
            target[key] = (row, outcome.condition)
    found = {}
    for key, (row, condition) in physical.items():
        if key not in gate:
            continue
        base = gate[key][0]
        entry = found.setdefault((row["pair"].driver.name, row["role"]), {"delay": [], "slew": []})
        where = f"{row['pair'].net.tree.name} {row['node']} {condition.label()}"
        for quantity in ("delay", "slew"):
            entry[quantity].append((100 * (row[quantity] - base[quantity]) / base[quantity], where))
    summary = {}
    for key, entry in sorted(found.items()):
        summary[key] = {}
        for quantity, values in entry.items():
            ordered = sorted(value for value, _ in values)
            middle = len(ordered) // 2
            median = ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2
            worst = max(values, key=lambda item: (abs(item[0]), item[1]))
            summary[key][quantity] = (len(values), median, worst[0], worst[1])
    return summary


# RLC nets against their twins

RLC_COLUMNS = COLUMNS + ("twin_delay_ps", "twin_slew_ps", "twin_batch", "inductance_delay_share",
                         "inductance_slew_share")


def rlc_pairs(outcomes, failed=()):
    """Every row of an RLC net beside the same row of its twin, as (row, twin row, condition, outcome, twin
    outcome). A row whose twin is missing fails, unless the twin's pair is among the failed ones."""
    lines, twins = [], {}
    for outcome in outcomes:
        for row in outcome.rows:
            net = row["pair"].net
            if net.family != "rlc":
                continue
            key = (row["pair"].driver.name, outcome.condition.label(), net.tree.name, row["node"])
            if net.twin:
                twins[key] = (row, outcome)
            else:
                lines.append((key, row, outcome))
    found = []
    for key, row, outcome in lines:
        if key not in twins:
            pair = f"{key[2]}_twin__{key[0]}"
            if pair in failed:
                continue
            raise ReferenceError(f"{row['pair'].name} {row['node']}, {key[1]}: its twin {pair} has no row")
        twin, twin_outcome = twins[key]
        for quantity in ("delay", "slew"):
            if not twin[quantity] > 0:
                raise ReferenceError(f"{twin['pair'].name} {row['node']}, {key[1]}: {quantity} "
                                     f"{twin[quantity] * 1e12:.4g} ps gives no inductance share")
        found.append((row, twin, outcome.condition, outcome, twin_outcome))
    return found


def rlc_csv_rows(kit, corner, outcomes, failed=()):
    """The RLC table: the reference columns of each row with inductors, then its twin's delay and slew and the
    inductance share, the value with inductors over the value without."""
    entries = []
    for row, twin, condition, outcome, twin_outcome in rlc_pairs(outcomes, failed):
        pair = row["pair"]
        state = " ".join(f"{pin}={value}" for pin, value in condition.state)
        when = characterise.when(condition.state)[0] if len(condition.arc.states) > 1 else ""
        receiver = "" if row["role"] == "driver" else f"{row['cell']}/{row['pin']}"
        entries.append((kit.name, corner.name, outcome.batch.kind, pair.driver.name, condition.arc.pin, condition.edge,
                        state, when, f"{condition.slew * 1e12:.6g}", pair.net.name, pair.net.split, pair.net.family,
                        pair.net.dominance, row["node"], row["role"], receiver, condition.output_edge,
                        f"{row['delay'] * 1e12:.4f}", f"{row['slew'] * 1e12:.4f}", outcome.batch.name,
                        f"{twin['delay'] * 1e12:.4f}", f"{twin['slew'] * 1e12:.4f}", twin_outcome.batch.name,
                        f"{row['delay'] / twin['delay']:.6f}", f"{row['slew'] / twin['slew']:.6f}"))
    entries.sort(key=lambda entry: entry[:15])
    return [",".join(RLC_COLUMNS)] + [",".join(entry) for entry in entries]


def inductance_share(outcomes, failed=()):
    """The inductance share per driver and node role: (count, least, where, greatest, where) of the delay and
    of the slew, as ratios of the value with inductors to the value without."""
    found = {}
    for row, twin, condition, _, _ in rlc_pairs(outcomes, failed):
        entry = found.setdefault((row["pair"].driver.name, row["role"]), {"delay": [], "slew": []})
        where = f"{row['pair'].net.name} {row['node']} {condition.label()}"
        for quantity in ("delay", "slew"):
            entry[quantity].append((row[quantity] / twin[quantity], where))
    summary = {}
    for key, entry in sorted(found.items()):
        summary[key] = {}
        for quantity, values in entry.items():
            least = min(values)
            greatest = max(values)
            summary[key][quantity] = (len(values), least[0], least[1], greatest[0], greatest[1])
    return summary
