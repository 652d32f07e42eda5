import csv
import math
import multiprocessing
import re
from bisect import bisect_right
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import ccs, ceff, characterise, kits, nets, spice, switched
from .benches import DELAY_POINT, SLEW_HIGH, SLEW_LOW
from .liberty import LibertyError

BOUND_FRACTION = 0.05
BOUND_FLOOR = 2e-12
QUANTITIES = ("delay", "slew")


class StageError(Exception):
    pass


def allowed(reference):
    """The stage bound at one ngspice value: 5% of it or 2 ps, whichever is larger."""
    return max(BOUND_FRACTION * abs(reference), BOUND_FLOOR)


# reference rows

KEY = ("driver", "pin", "input_edge", "state", "input_slew_ps", "net")
NEEDED = ("reference", "driver", "pin", "input_edge", "state", "when", "input_slew_ps", "net", "split", "family",
          "node", "role", "output_edge", "delay_ps", "slew_ps")


def read_reference(path, kind="gate", allow_empty=False):
    """The rows of one kind of reference, grouped by driver, pin, input edge, state, input slew and net, each
    group with its nodes in file order. Every row is checked, of whichever kind; a table without rows of
    the kind fails unless allow_empty."""
    path = Path(path)
    if not path.is_file():
        raise StageError(f"missing reference table {path}; run python -m kozeff reference first")
    groups = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in NEEDED if name not in (reader.fieldnames or [])]
        if missing:
            raise StageError(f"{path}: no column {', '.join(missing)}")
        for number, row in enumerate(reader, 2):
            if None in row or any(row[name] is None for name in NEEDED):
                raise StageError(f"{path}:{number}: the row has {len(row)} fields, not {len(reader.fieldnames)}")
            try:
                for name in ("input_slew_ps", "delay_ps", "slew_ps"):
                    value = float(row[name])
                    if not math.isfinite(value):
                        raise ValueError(name)
            except ValueError:
                raise StageError(f"{path}:{number}: {row.get(name)!r} in {name} is not a number") from None
            if row["reference"] not in ("gate", "physical"):
                raise StageError(f"{path}:{number}: reference {row['reference']!r} is neither gate nor physical")
            if row["reference"] != kind:
                continue
            groups.setdefault(tuple(row[name] for name in KEY), []).append(row)
    if not groups and not allow_empty:
        raise StageError(f"{path}: no {kind} reference rows")
    return groups


def parse_state(text):
    state = []
    for item in text.split():
        pin, _, value = item.partition("=")
        if value not in ("0", "1"):
            raise StageError(f"side state {text!r} is not of the form PIN=0 PIN=1")
        state.append((pin, int(value)))
    return tuple(state)


# the model of one row

@dataclass
class StageRow:
    key: tuple
    split: str
    family: str
    output_edge: str
    pi: object
    ctotal: float
    result: object
    extrapolated: bool
    nodes: list


def state_when(library, driver, pin, state):
    """The when of the timing group that times pin in state: the one group whose condition holds there, or
    None where the arc's groups name no state."""
    try:
        conditions = [when for when, _ in library.timings(driver.name, driver.output, pin) if when]
        holding = [when for when in conditions if characterise.evaluate(when, dict(state))]
    except (LibertyError, characterise.CharacteriseError) as problem:
        raise StageError(f"{library.path}: {driver.name} {pin}: {problem}") from None
    if len(holding) > 1:
        raise StageError(f"{library.path}: {driver.name} {pin} has {len(holding)} timing groups for state {state}")
    return holding[0] if holding else None


def tail_resistance(library, driver, pin, when, output_edge, input_slew):
    """The driver's Rd: its tail resistance from the library's CCS output current vectors."""
    return ccs.tail_resistance(library, driver.name, driver.output, pin, when, output_edge, input_slew,
                               *ccs.TAIL_LOADS)


def model(kit, library, tree, driver, pin, state, input_edge, input_slew, name="", driver_library=None,
          sink_loads=None):
    """Stage delay and slew at the driver output and every sink for one switching of the driver. The driver's
    tables come from driver_library where it is given (the kit's shipped one, with the slew-slope Rd, since
    it has no CCS tables to read a tail resistance from). The sinks carry sink_loads where they are given (the
    receiver model's), else the receivers' pin capacitances from library, as in the reference runs."""
    arcs = characterise.arcs(driver.function, kit.input_pins(driver.name), driver.output, driver.name)
    arc = next((arc for arc in arcs if arc.pin == pin), None)
    if arc is None or state not in arc.states:
        raise StageError(f"{name}: {driver.name} has no arc from {pin} in state {state}")
    output_edge = arc.output_edge(input_edge, state)
    tables_from = driver_library or library
    when = state_when(tables_from, driver, pin, state)
    try:
        tail = None if driver_library else tail_resistance(library, driver, pin, when, output_edge, input_slew)
        tables = ceff.DriverTables(tables_from.table(driver.name, driver.output, pin, f"cell_{output_edge}", when=when),
                                   tables_from.table(driver.name, driver.output, pin, f"{output_edge}_transition",
                                                     when=when), input_slew, tail)
        loads = {sink.node: library.capacitance(sink.cell, sink.pin, output_edge) for sink in tree.sinks}
    except (LibertyError, ccs.CcsError, ceff.CeffError) as problem:
        raise StageError(f"{name}: {problem}") from None
    if sink_loads is not None:
        loads = sink_loads
    pi = ceff.pi_of(tree, loads)
    try:
        result = ceff.find_ceff(pi, tables, name)
        nodes = [tree.driver.node] + [sink.node for sink in tree.sinks]
        responses = ceff.net_responses(tree, loads, result.thevenin, nodes)
    except ceff.CeffError as problem:
        raise StageError(f"{name}: {problem}") from None
    table_delay, table_slew = tables.delay(result.ceff), tables.slew(result.ceff)
    # the driver output's delay is the table's at Ceff, its slew the second step's
    responses[0] = replace(responses[0], delay=table_delay)
    return output_edge, pi, tree.total_capacitance + sum(loads.values()), result, tables.extrapolated, responses, \
        (table_delay, table_slew)


@dataclass
class NodeError:
    node: str
    role: str
    quantity: str
    model: float
    ngspice: float

    @property
    def error(self):
        return self.model - self.ngspice

    @property
    def share(self):
        """The error as a share of the bound: above 1 misses."""
        return abs(self.error) / allowed(self.ngspice)

    @property
    def percent(self):
        return 100 * self.error / abs(self.ngspice)


def worst(errors):
    """The error with the largest share of the bound; ties go to the first."""
    if not errors:
        raise StageError("no errors to judge")
    found = errors[0]
    for error in errors[1:]:
        if error.share > found.share:
            found = error
    return found


# every row of a reference table

@dataclass
class Evaluated:
    key: tuple
    split: str
    family: str
    dominance: str
    output_edge: str
    pi: object
    ctotal: float
    result: object
    extrapolated: bool
    table: tuple
    errors: list
    responses: dict
    slew_outside: bool = False


def evaluate_row(kit, library, by_name, drivers, driver_library, item):
    """The stage model of one group of reference rows, with its error at every node and quantity."""
    key, rows = item
    driver_name, pin, input_edge, state_text, slew_text, net_name = key
    net = by_name[net_name]
    driver = drivers[driver_name]
    tree = nets.with_driver(net.tree, driver)
    name = f"{driver_name} {pin} {input_edge} ({state_text or 'no side pins'}) {slew_text} ps {net_name}"
    output_edge, pi, ctotal, result, extrapolated, responses, table = model(
        kit, library, tree, driver, pin, parse_state(state_text), input_edge, float(slew_text) * 1e-12, name,
        driver_library)
    by_node = {response.node: response for response in responses}
    errors = []
    for row in rows:
        if row["output_edge"] != output_edge:
            raise StageError(f"{name}: the reference says {row['output_edge']} at {row['node']}, the arc "
                             f"{output_edge}")
        node = row["node"]
        if node not in by_node:
            raise StageError(f"{name}: the reference has node {row['node']}, which the net does not")
        for quantity in QUANTITIES:
            value = float(row[f"{quantity}_ps"]) * 1e-12
            if value == 0:
                raise StageError(f"{name}: the reference {quantity} at {row['node']} is zero and cannot be judged")
            errors.append(NodeError(row["node"], row["role"], quantity, getattr(by_node[node], quantity), value))
    nodes_seen = {row["node"] for row in rows}
    if nodes_seen != set(by_node):
        raise StageError(f"{name}: the reference lacks nodes {sorted(set(by_node) - nodes_seen)}")
    return Evaluated(key, net.split, net.family, net.dominance, output_edge, pi, ctotal, result, extrapolated, table,
                     errors, by_node)


def evaluate(kit, library, groups, nets_, progress=None, driver_library=None, workers=1):
    """The stage model of every group of reference rows, with its error at every node and quantity, in the
    groups' sorted order over workers processes."""
    by_name = {net.tree.name: net for net in nets_}
    drivers = {driver.name: driver for driver in kit.drivers}
    items = sorted(groups.items())
    for key, _ in items:
        if key[5] not in by_name:
            raise StageError(f"reference row of net {key[5]}, which is not committed")
        if key[0] not in drivers:
            raise StageError(f"reference row of driver {key[0]}, which kit {kit.name} does not have")
    return fan_out(evaluate_row, (kit, library, by_name, drivers, driver_library), items, workers, progress,
                   "rows modelled")


# rows over processes

CHUNKS_PER_WORKER = 4
PROGRESS_STEP = 200
# the job of the pool being forked: the row function and its arguments, which the children inherit
_job = None


def _run_chunk(chunk):
    row, arguments = _job
    return [row(*arguments, item) for item in chunk]


def fan_out(row, arguments, items, workers, progress=None, label="rows"):
    """row(*arguments, item) of every item, in the items' order. Above one worker the items go in chunks to
    processes forked from this one, which inherit the arguments unpickled, and each chunk's results come
    back in the order of the chunks, so a failure names the first failing item as it would on one worker."""
    global _job
    if workers < 1:
        raise StageError(f"worker count must be at least 1, not {workers}")
    size = max(1, math.ceil(len(items) / (workers * CHUNKS_PER_WORKER)))
    chunks = [items[start:start + size] for start in range(0, len(items), size)]
    found = []

    def collect(results):
        done = len(found)
        found.extend(results)
        if progress and len(found) // PROGRESS_STEP > done // PROGRESS_STEP:
            progress(f"  {len(found)} of {len(items)} {label}")

    if workers == 1 or len(chunks) < 2:
        for chunk in chunks:
            collect([row(*arguments, item) for item in chunk])
        return found
    _job = (row, arguments)
    try:
        with ProcessPoolExecutor(min(workers, len(chunks)), mp_context=multiprocessing.get_context("fork")) as pool:
            try:
                for results in pool.map(_run_chunk, chunks):
                    collect(results)
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
    finally:
        _job = None
    return found


# the gate

STAGE_ROW = "kozeff:stage-model:"
# rows of the project's own that name neither a driver nor a net, each checked by its own step
OWN_ROWS = ("real-receivers",)


def arc_name(driver, pin, output_edge):
    return f"{driver}:{pin}:{output_edge}"


def row_prefix(kit, corner):
    """The stage rows of the kit's first corner name no corner, and those of any other corner name it
    (kozeff:stage-model:CORNER:DRIVER:PIN:EDGE), so the gate at a corner reads only its own."""
    if corner.name == kit.corners[0].name:
        return STAGE_ROW
    return f"{STAGE_ROW}{corner.name}:"


def later_corners():
    return tuple(f"{corner.name}:" for known in kits.KITS.values() for corner in known.corners[1:])


@dataclass
class Verdict:
    driver: str
    pin: str
    output_edge: str
    quantity: str
    worst: object
    where: tuple
    groups: int

    @property
    def arc(self):
        return arc_name(self.driver, self.pin, self.output_edge)

    @property
    def passed(self):
        return self.worst.share <= 1


def judge(evaluated, split="heldout", families=("ladder", "tree")):
    """Per driver, input pin, output edge and quantity, the worst error over every group of the split's gated
    nets, with the group where it occurs."""
    found = {}
    counts = {}
    for entry in evaluated:
        if entry.split != split or entry.family not in families:
            continue
        arc = (entry.key[0], entry.key[1], entry.output_edge)
        counts[arc] = counts.get(arc, 0) + 1
        for quantity in QUANTITIES:
            candidate = worst([error for error in entry.errors if error.quantity == quantity])
            key = arc + (quantity,)
            if key not in found or candidate.share > found[key].worst.share:
                found[key] = Verdict(*arc, quantity, candidate, entry.key, 0)
    for verdict in found.values():
        verdict.groups = counts[(verdict.driver, verdict.pin, verdict.output_edge)]
    return [found[key] for key in sorted(found)]


def describe(error, where):
    driver, pin, input_edge, state, slew, net = where
    return (f"{error.quantity} {error.percent:+.2f}% ({error.error * 1e12:+.2f} ps of {error.ngspice * 1e12:.1f} ps, "
            f"{error.share:.2f} of the bound) at {error.node}, {net}, {pin} {input_edge}"
            f"{' ' + state if state else ''}, {slew} ps")


def over_bound(evaluated, split, families=("ladder", "tree")):
    """The groups of the split's gated nets whose worst error misses the bound, and the count of all of them."""
    gated = [entry for entry in evaluated if entry.split == split and entry.family in families]
    return [entry for entry in gated if worst(entry.errors).share > 1], len(gated)


def claims(verdicts, listed, prefix=STAGE_ROW):
    """Arcs and edges (DRIVER:PIN:EDGE) that miss and are not listed, and listed ones that no longer miss:
    both fail the check."""
    unlisted, stale = [], []
    for arc in sorted({verdict.arc for verdict in verdicts}):
        missed = [verdict for verdict in verdicts if verdict.arc == arc and not verdict.passed]
        if missed and f"{prefix}{arc}" not in listed:
            unlisted.append(arc)
        if not missed and f"{prefix}{arc}" in listed:
            stale.append(arc)
    return unlisted, stale


def miss_lines(verdicts, prefix=STAGE_ROW):
    """The open row of every arc and edge that misses, with its worst delay and slew, as signoff/pending
    wants it."""
    lines = []
    for arc in sorted({verdict.arc for verdict in verdicts}):
        chosen = [verdict for verdict in verdicts if verdict.arc == arc]
        if all(verdict.passed for verdict in chosen):
            continue
        parts = [f"worst {describe(verdict.worst, verdict.where)}" for verdict in chosen]
        lines.append(f"{prefix}{arc} misses 5% or 2 ps on held-out nets: {'; '.join(parts)}")
    return lines



COLUMNS = ("kit", "corner", "library", "reference", "driver", "pin", "input_edge", "state", "input_slew_ps", "net", "split",
           "family", "dominance", "node", "role", "output_edge", "ctotal_ff", "c2_ff", "r_pi_ohm", "c1_ff", "ceff_ff",
           "rd_ohm", "t0_ps", "dt_ps", "iterations", "fit_order", "fallback", "extrapolated", "outside_range", "quantity",
           "model_ps", "ngspice_ps", "error_ps", "error_pct", "share_of_bound", "table_at_ceff_ps")


def csv_lines(kit, corner, evaluated, kind="gate", source="kozeff"):
    lines = [",".join(COLUMNS)]
    for entry in evaluated:
        driver, pin, input_edge, state, slew, net = entry.key
        thevenin = entry.result.thevenin
        for error in entry.errors:
            node = entry.responses[error.node]
            lines.append(",".join([
                kit.name, corner.name, source, kind, driver, pin, input_edge, state, slew, net, entry.split, entry.family,
                entry.dominance, error.node, error.role, entry.output_edge, f"{entry.ctotal * 1e15:.4f}",
                f"{float(entry.pi.near) * 1e15:.4f}", f"{float(entry.pi.resistance):.3f}",
                f"{float(entry.pi.far) * 1e15:.4f}", f"{entry.result.ceff * 1e15:.4f}", f"{thevenin.resistance:.2f}",
                f"{thevenin.start * 1e12:.4f}", f"{thevenin.duration * 1e12:.4f}", str(entry.result.iterations),
                str(node.order), f'"{node.fallback}"', str(int(entry.extrapolated)),
                str(int(outside_range(kit, entry))), error.quantity,
                f"{error.model * 1e12:.4f}", f"{error.ngspice * 1e12:.4f}", f"{error.error * 1e12:.4f}",
                f"{error.percent:.3f}", f"{error.share:.4f}",
                f"{entry.table[QUANTITIES.index(error.quantity)] * 1e12:.4f}" if error.role == "driver" else ""]))
    return lines


def physical_errors(name, rows, by_node, output_edge, quantities=QUANTITIES):
    """The model's values at every node of one group against the group's reference rows. A row of another
    output edge or of a node that the net lacks, a node without a row and a zero reference value each stop
    the group by name."""
    errors = []
    for row in rows:
        if row["output_edge"] != output_edge:
            raise StageError(f"{name}: the reference says {row['output_edge']} at {row['node']}, the arc {output_edge}")
        if row["node"] not in by_node:
            raise StageError(f"{name}: the reference has node {row['node']}, which the net does not")
        for quantity in quantities:
            value = float(row[f"{quantity}_ps"]) * 1e-12
            if value == 0:
                raise StageError(f"{name}: the reference {quantity} at {row['node']} is zero and cannot be judged")
            errors.append(NodeError(row["node"], row["role"], quantity, getattr(by_node[row["node"]], quantity), value))
    lacking = sorted(set(by_node) - {row["node"] for row in rows})
    if lacking:
        raise StageError(f"{name}: the reference lacks nodes {lacking}")
    return errors


def compare(models, groups):
    """The gate model's values against another reference (real receivers), group by group."""
    found = []
    for key, rows in sorted(groups.items()):
        if key not in models:
            raise StageError(f"physical reference row {' '.join(key)} has no gate row to compare with")
        entry = models[key]
        errors = physical_errors(f"physical reference of {' '.join(key)}", rows, entry.responses, entry.output_edge)
        found.append(Evaluated(entry.key, entry.split, entry.family, entry.dominance, entry.output_edge, entry.pi,
                               entry.ctotal, entry.result, entry.extrapolated, entry.table, errors, entry.responses,
                               entry.slew_outside))
    return found


# the receiver model

# the first pass reads the receiver tables at the pin-capacitance model's sink slews, the second at the first's
RECEIVER_PASSES = 2


def receiver_capacitance(library, cell, pin, window, edge, slew):
    """A pin's receiver_capacitance1 or 2 for the edge at that pin, at its input slew: linear between the
    table's points and from the first or last interval beyond them, with a flag where it lies beyond."""
    name = f"receiver_capacitance{window}_{edge}"
    slews, values = library.receiver_table(cell, pin, name)
    if len(slews) < 2:
        raise LibertyError(f"{cell}/{pin} {name} has {len(slews)} points, fewer than two")
    index = min(max(bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    share = (slew - slews[index]) / (slews[index + 1] - slews[index])
    value = values[index] + share * (values[index + 1] - values[index])
    if not value > 0:
        raise LibertyError(f"{cell}/{pin} {name} comes to {value * 1e15:.4g} fF at {slew * 1e12:.4g} ps")
    return value, not slews[0] <= slew <= slews[-1]


def receiver_loads(library, tree, edge, window, sink_slews):
    """Every sink's receiver capacitance of one window for the edge that reaches it, read at its input slew,
    and whether any slew lay beyond its table."""
    loads, beyond = {}, False
    for sink in tree.sinks:
        if sink.node not in sink_slews:
            raise StageError(f"no input slew at sink {sink.node}")
        loads[sink.node], outside = receiver_capacitance(library, sink.cell, sink.pin, window, edge,
                                                         sink_slews[sink.node])
        beyond |= outside
    return loads, beyond


def receiver_model(kit, library, tree, driver, pin, state, input_edge, input_slew, output_edge, sink_slews, name=""):
    """The stage model with the receiver windows in time order, for the output edge, which is the edge at
    every sink. Ceff and the Thevenin ramp come from the model with receiver_capacitance1 at every sink, and
    the ramp then drives the net with each sink switched to receiver_capacitance2 at its own 50% crossing.
    The tables are read at sink_slews, then once more at the sink slews that this gives. Returns what model
    returns, with the switched network's responses, whether a sink slew lay beyond its receiver table, and
    the two windows' loads of the last pass."""
    for _ in range(RECEIVER_PASSES):
        try:
            first, early = receiver_loads(library, tree, output_edge, 1, sink_slews)
            second, late = receiver_loads(library, tree, output_edge, 2, sink_slews)
        except LibertyError as problem:
            raise StageError(f"{name}: {problem}") from None
        run = model(kit, library, tree, driver, pin, state, input_edge, input_slew, name, sink_loads=first)
        if run[0] != output_edge:
            raise StageError(f"{name}: the arc switches the output {run[0]}, not {output_edge}")
        nodes = [response.node for response in run[5]]
        try:
            responses = switched.responses(tree, first, second, run[3].thevenin, nodes)
        except switched.SwitchError as problem:
            raise StageError(f"{name}: {problem}") from None
        # the driver output's delay stays the table's at Ceff
        responses[0] = replace(responses[0], delay=run[6][0])
        sink_slews = {response.node: response.slew for response in responses[1:]}
    return run[:5] + (responses, run[6]), early or late, (first, second)


def receiver_row(kit, library, models, by_name, drivers, item):
    """One group of physical reference rows under the receiver model, with its delay and slew errors."""
    key, rows = item
    gate = models[key]
    driver_name, pin, input_edge, state_text, slew_text, net_name = key
    tree = nets.with_driver(by_name[net_name].tree, drivers[driver_name])
    name = (f"{driver_name} {pin} {input_edge} ({state_text or 'no side pins'}) {slew_text} ps {net_name}, "
            f"receiver model")
    sink_slews = {sink.node: gate.responses[sink.node].slew for sink in tree.sinks}
    (output_edge, pi, ctotal, result, extrapolated, responses, table), slew_outside, _ = receiver_model(
        kit, library, tree, drivers[driver_name], pin, parse_state(state_text), input_edge, float(slew_text) * 1e-12,
        gate.output_edge, sink_slews, name)
    by_node = {response.node: response for response in responses}
    errors = physical_errors(name, rows, by_node, output_edge)
    return Evaluated(key, gate.split, gate.family, gate.dominance, output_edge, pi, ctotal, result, extrapolated, table,
                     errors, by_node, slew_outside)


def evaluate_receivers(kit, library, models, groups, nets_, progress=None, workers=1):
    """The receiver model of every group of physical reference rows, against those rows, over workers
    processes. The first pass reads the receiver tables at the sink slews of the pin-capacitance model of
    the same group."""
    by_name = {net.tree.name: net for net in nets_}
    drivers = {driver.name: driver for driver in kit.drivers}
    items = sorted(groups.items())
    for key, _ in items:
        if key not in models:
            raise StageError(f"physical reference row {' '.join(key)} has no gate row to compare with")
    return fan_out(receiver_row, (kit, library, models, by_name, drivers), items, workers, progress,
                   "physical rows modelled with receiver loads")


def outside_range(kit, entry):
    """Whether the row's Ceff lies outside the kit's stage load range, or a sink's input slew outside its
    receiver table."""
    low, high = kit.stage_loads
    return entry.slew_outside or not low <= entry.result.ceff <= high


def receiver_range_line(kit, receivers):
    """How many groups of the receiver model lie outside the stage range, or read a table beyond its index."""
    groups, ranged, slews, tables = set(), set(), set(), set()
    low, high = kit.stage_loads
    for entry in receivers:
        groups.add(entry.key)
        if not low <= entry.result.ceff <= high:
            ranged.add(entry.key)
        if entry.slew_outside:
            slews.add(entry.key)
        if entry.extrapolated:
            tables.add(entry.key)
    flagged = ranged | slews | tables
    if not groups:
        return "no physical rows, so the receiver model's range was not checked"
    smallest = min(receivers, key=lambda entry: entry.result.ceff)
    return (f"receiver model: {len(flagged)} of {len(groups)} physical groups extrapolated, reported and not gated "
            f"(Ceff outside the stage load range {low * 1e15:.1f} to {high * 1e15:.1f} fF in {len(ranged)}, a sink's "
            f"input slew outside its receiver table in {len(slews)}, the driver tables read beyond their index in "
            f"{len(tables)}); smallest Ceff {smallest.result.ceff * 1e15:.2f} fF ({' '.join(smallest.key)})")


def worst_by(entries, group, split="heldout", families=("ladder", "tree")):
    """The worst error by share per group(entry, error) and quantity over the split's gated nets, as
    {(group, quantity): (error, key)}; ties go to the first."""
    found = {}
    for entry in entries:
        if entry.split != split or entry.family not in families:
            continue
        for error in entry.errors:
            slot = (group(entry, error), error.quantity)
            if slot not in found or error.share > found[slot][0].share:
                found[slot] = (error, entry.key)
    return found


def driver_worst(entries, split="heldout", families=("ladder", "tree")):
    """Per driver, the worst delay and the worst slew as ((error, key), (error, key))."""
    found = worst_by(entries, lambda entry, error: entry.key[0], split, families)
    result = {}
    for driver in sorted({driver for driver, _ in found}):
        for quantity in QUANTITIES:
            if (driver, quantity) not in found:
                raise StageError(f"{driver} has {split} physical rows without a {quantity}")
        result[driver] = tuple(found[(driver, quantity)] for quantity in QUANTITIES)
    return result


RECEIVER_REASON = "the receiver model misses 5% or 2 ps against the physical reference on held-out nets:"
RECEIVER_ITEM = re.compile(r"(\S+) delay ([+-]\d+\.\d\d)% slew ([+-]\d+\.\d\d)%")


def receiver_item(driver, worst_pair):
    (delay, _), (slew, _) = worst_pair
    return f"{driver} delay {delay.percent:+.2f}% slew {slew.percent:+.2f}%"


def receiver_misses(entries, families=("ladder", "tree")):
    """The drivers whose receiver model misses 5% or 2 ps on some held-out physical row, with their worst
    delay and slew."""
    return {driver: pair for driver, pair in driver_worst(entries, "heldout", families).items()
            if any(error.share > 1 for error, _ in pair)}


def receiver_row_drivers(reason, key=STAGE_ROW + "real-receivers"):
    """The drivers that the receiver row names, with the delay and slew errors in percent that it gives:
    the reason is RECEIVER_REASON and then DRIVER delay +X.XX% slew +Y.YY% items separated by '; '."""
    form = f"'{RECEIVER_REASON} DRIVER delay +X.XX% slew +Y.YY%; ...'"
    if not reason.startswith(RECEIVER_REASON):
        raise StageError(f"{key} must read {form}")
    text = reason[len(RECEIVER_REASON):].strip()
    if not text:
        raise StageError(f"{key} names no driver; it must go when no driver misses")
    named = {}
    for item in text.split("; "):
        match = RECEIVER_ITEM.fullmatch(item.strip())
        if not match:
            raise StageError(f"{key}: {item.strip()!r} is not of the form DRIVER delay +X.XX% slew +Y.YY%")
        if match[1] in named:
            raise StageError(f"{key} names {match[1]} twice")
        named[match[1]] = (float(match[2]), float(match[3]))
    return named


def receiver_coverage(kit, entries, nets_, families=("ladder", "tree")):
    """The held-out groups of gated nets that the physical rows hold, and how many the full table holds."""
    needed = needed_groups(kit, nets_, "heldout", families)
    held = {entry.key for entry in entries if entry.split == "heldout" and entry.family in families}
    return len(held & needed), len(needed)


def range_note(kit, evaluated):
    gated = [entry for entry in evaluated if entry.family in ("ladder", "tree")]
    if not gated:
        return "no gated rows, so the range of Ceff was not checked"
    lowest = min(gated, key=lambda entry: entry.result.ceff / entry.ctotal)
    smallest = min(gated, key=lambda entry: entry.result.ceff)
    return (f"gated range: Ceff over Ctotal from {lowest.result.ceff / lowest.ctotal:.3f} ({' '.join(lowest.key)}), "
            f"smallest Ceff {smallest.result.ceff * 1e15:.2f} fF, stage load range "
            f"{kit.stage_loads[0] * 1e15:.1f} to {kit.stage_loads[1] * 1e15:.1f} fF")


def beyond_misses(evaluated):
    """Per beyond net, the drivers that miss there with their worst error."""
    found = {}
    for entry in evaluated:
        if entry.split != "beyond":
            continue
        error = worst(entry.errors)
        net, driver = entry.key[5], entry.key[0]
        current = found.setdefault(net, {})
        if driver not in current or error.share > current[driver][0].share:
            current[driver] = (error, entry.key)
    return found


def beyond_lines(evaluated, unconfirmed=()):
    """The beyond nets of this run, driver by driver, and the listed beyond rows that it does not confirm."""
    found = beyond_misses(evaluated)
    lines = []
    for net, drivers in sorted(found.items()):
        for driver, (error, key) in sorted(drivers.items()):
            status = "within" if error.share <= 1 else "misses"
            lines.append(f"beyond {net} {driver}: {status} 5% or 2 ps, worst {describe(error, key)}")
    if unconfirmed:
        lines.append(f"{len(unconfirmed)} listed beyond rows are not confirmed by this run, which has no reference "
                     f"rows of their nets: {', '.join(unconfirmed)}; make stage runs every beyond net and confirms "
                     f"them")
    elif not found:
        lines.append("no beyond rows in this reference run and none listed; the beyond listing was not checked")
    return lines


def open_row_line(kit, listed, prefix=STAGE_ROW):
    """What the kit's stage rows at this corner name, and how many of the corner's stage rows are left to the
    other kits."""
    rows = stage_rows(kit, listed, prefix)
    others = len([key for key in listed if key.startswith(prefix)
                  and not key[len(prefix):].startswith(later_corners())]) - len(rows)
    parts = []
    for kind, label in (("arc", "arcs"), ("beyond", "beyond nets"), ("own", "own rows")):
        names = [name for _, found, name in rows if found == kind]
        parts.append(f"{label} {' '.join(names) or 'none'}")
    corner = f" {prefix[len(STAGE_ROW):-1]}" if prefix != STAGE_ROW else ""
    return f"open stage rows of {kit.name}{corner}, {len(rows)} in all: {'; '.join(parts)} ({others} of other kits)"


def physical_lines(kit, compared, receivers, nets_, key=STAGE_ROW + "real-receivers", families=("ladder", "tree")):
    """The worst delay and slew per driver, input pin, output edge and node role on the held-out physical
    rows, with receiver loads and with pin capacitances, each driver's verdict with receiver loads, the
    kit's part of the open row, and how much of the held-out table the physical rows cover."""
    gated = [entry for entry in receivers if entry.split == "heldout" and entry.family in families]
    if not gated:
        return ["no held-out physical reference rows of gated nets; the receiver model was not compared"]
    arc = lambda entry, error: (entry.key[0], entry.key[1], entry.output_edge, error.role)
    loaded, pinned = worst_by(receivers, arc, families=families), worst_by(compared, arc, families=families)
    lines = []
    for driver, pin, edge, role in sorted({slot[0] for slot in loaded}):
        parts = []
        for label, found in (("receiver loads", loaded), ("pin capacitances", pinned)):
            values = [found.get(((driver, pin, edge, role), quantity)) for quantity in QUANTITIES]
            parts.append(f"{label} " + ", ".join(
                f"{quantity} {value[0].percent:+.2f}% ({value[0].share:.2f} of the bound)" if value else
                f"{quantity} not compared" for quantity, value in zip(QUANTITIES, values)))
        lines.append(f"physical reference, held-out nets, {driver} {pin} output {edge}, "
                     f"{'driver output' if role == 'driver' else 'sinks'}: {'; '.join(parts)}")
    worst = driver_worst(receivers, "heldout", families)
    for driver, pair in worst.items():
        status = "MISSES" if any(error.share > 1 for error, _ in pair) else "within"
        lines.append(f"receiver model, held-out physical rows, {driver}: {status} 5% or 2 ps, "
                     + "; ".join(f"worst {describe(error, where)}" for error, where in pair))
    missed = receiver_misses(receivers, families)
    lines.append(f"open row {key}, {kit.name} drivers: "
                 + ("; ".join(receiver_item(driver, pair) for driver, pair in missed.items()) or "none misses"))
    held, needed = receiver_coverage(kit, receivers, nets_, families)
    if held < needed:
        lines.append(f"the physical rows cover {held} of the {needed} held-out groups (the CI sample), so a driver "
                     f"within the bound here may still miss; the full figure comes from make reference and make "
                     f"stage, and here the row must name at least the drivers that miss on these rows")
    else:
        lines.append(f"the physical rows cover all {needed} held-out groups; drivers within the bound: "
                     + (" ".join(driver for driver in worst if driver not in missed) or "none"))
    return lines


def needed_groups(kit, nets_, split="heldout", families=("ladder", "tree"), drivers=None):
    """Every group that the gate needs: each stage driver's (or each named one's) arcs, states, edges and
    reference slews on every gated net of the split."""
    found = set()
    for driver in kit.drivers:
        if driver.extra or (drivers is not None and driver.name not in drivers):
            continue
        for arc in characterise.arcs(driver.function, kit.input_pins(driver.name), driver.output, driver.name):
            for state in arc.states:
                for edge in ("rise", "fall"):
                    for slew in kit.reference_slews:
                        for net in nets_:
                            if net.split == split and net.family in families:
                                found.add((driver.name, arc.pin, edge, " ".join(f"{pin}={value}" for pin, value in state),
                                           f"{slew * 1e12:.6g}", net.tree.name))
    return found


def stage_rows(kit, listed, prefix=STAGE_ROW):
    """The kit's stage rows under the corner's prefix as (key, kind, name), kind being arc (DRIVER:PIN:EDGE),
    beyond or own. A row whose driver or net carries another kit's prefix is left to that kit's check, and a
    row under a later corner's name to that corner's."""
    others = tuple(f"{name}_" for name in kits.KITS if name != kit.name)
    found = []
    for key in listed:
        if not key.startswith(prefix):
            continue
        name = key[len(prefix):]
        if name.startswith(later_corners()):
            continue
        if name in OWN_ROWS:
            found.append((key, "own", name))
            continue
        kind = "arc"
        if name.startswith("beyond:"):
            kind, name = "beyond", name[len("beyond:"):]
        if not name.startswith(others):
            found.append((key, kind, name))
    return found


def open_row_problems(kit, listed, nets_, prefix=STAGE_ROW):
    """Listed stage rows that name something the gate does not run: an arc and edge that is not an input pin
    and output edge of one of the kit's stage drivers, or a net that is not one of its committed beyond
    nets."""
    pins = {driver.name: [arc.pin for arc in characterise.arcs(driver.function, kit.input_pins(driver.name),
                                                                driver.output, driver.name)]
            for driver in kit.drivers if not driver.extra}
    beyond = {net.tree.name for net in nets_ if net.split == "beyond"}
    problems = []
    for key, kind, name in stage_rows(kit, listed, prefix):
        parts = name.split(":")
        if kind == "arc" and parts[0] not in pins:
            problems.append(f"{key} names {parts[0]}, which is not a driver that the {kit.name} stage gate runs "
                            f"({', '.join(sorted(pins))})")
        elif kind == "arc" and len(parts) != 3:
            problems.append(f"{key} names {name}, which is not of the form DRIVER:PIN:EDGE that the stage gate "
                            f"claims by")
        elif kind == "arc" and (parts[1] not in pins[parts[0]] or parts[2] not in ("rise", "fall")):
            problems.append(f"{key} names {name}, which is not an input pin ({', '.join(pins[parts[0]])}) and "
                            f"output edge (rise or fall) of {parts[0]}")
        if kind == "beyond" and name not in beyond:
            problems.append(f"{key} names {name}, which is not a committed beyond net of {kit.name}")
    return problems


def unconfirmed_beyond(kit, evaluated, listed, prefix=STAGE_ROW):
    """Listed beyond rows of the kit whose net has no rows in this reference run, so the run cannot confirm
    them."""
    modelled = {entry.key[5] for entry in evaluated if entry.split == "beyond"}
    return sorted(key for key, kind, name in stage_rows(kit, listed, prefix)
                  if kind == "beyond" and name not in modelled)


def gate_problems(kit, evaluated, listed, nets_, prefix=STAGE_ROW, sample=None):
    """What fails the stage check: a held-out group that the gate needs and the table lacks, a listed stage
    row that names no arc or net of the gate, an arc and edge that misses and is not listed or is listed and
    passes, a gated Ceff outside the library's stage range, and a beyond listing out of date. On CI's sample
    (drivers and held-out nets) the gate needs only the sample's groups, and a listed arc that passes there
    is not called out of date, because the nets left out may still hold its miss."""
    problems = []
    verdicts = judge(evaluated, "heldout")
    if not verdicts:
        problems.append("no held-out rows in the reference table, so the gate did not run")
    drivers, nets_needed = (None, nets_) if sample is None else sample
    missing = sorted(needed_groups(kit, nets_needed, drivers=drivers) - {entry.key for entry in evaluated})
    if missing:
        problems.append(f"the reference table lacks {len(missing)} held-out groups that the gate needs, "
                        f"the first {' '.join(missing[0])}")
    problems += open_row_problems(kit, listed, nets_, prefix)
    unlisted, stale = claims(verdicts, listed, prefix)
    problems += [f"{arc} misses the stage bound on held-out nets and is not listed as {prefix}{arc}"
                 for arc in unlisted]
    if sample is None:
        problems += [f"{arc} is within the stage bound on held-out nets; remove {prefix}{arc}" for arc in stale]
    low, high = kit.stage_loads
    for entry in evaluated:
        if entry.family in ("ladder", "tree") and not low <= entry.result.ceff <= high:
            problems.append(f"Ceff {entry.result.ceff * 1e15:.2f} fF of {' '.join(entry.key)} lies outside the stage "
                            f"load range {low * 1e15:.1f} to {high * 1e15:.1f} fF")
            break
    for net, drivers in beyond_misses(evaluated).items():
        missed = any(error.share > 1 for error, _ in drivers.values())
        key = f"{prefix}beyond:{net}"
        if missed and key not in listed:
            problems.append(f"a driver misses on beyond net {net}, which is not listed as {key}")
        if not missed and key in listed:
            problems.append(f"every driver is within the bound on beyond net {net}; remove {key}")
    return problems


def receiver_problems(kit, receivers, listed, nets_, key=STAGE_ROW + "real-receivers", families=("ladder", "tree")):
    """The open row of the receiver model must name the kit's drivers that miss on held-out physical rows,
    with their errors. On a sample of the held-out nets it must name at least those that miss there; on
    the full table exactly those, each with the errors of this run. A row that names no driver, or a driver
    of this kit that the stage check does not run, is refused, as is a run without held-out physical rows."""
    gated = [entry for entry in receivers if entry.split == "heldout" and entry.family in families]
    if not gated:
        return [f"no held-out physical reference rows of gated nets, so the receiver model was not compared and "
                f"{key} was not checked"]
    missed = receiver_misses(gated, families)
    if key not in listed:
        return [f"the model misses the physical reference and {key} is not listed"] if missed else []
    try:
        named = receiver_row_drivers(listed[key], key)
    except StageError as problem:
        return [str(problem)]
    others = tuple(f"{name}_" for name in kits.KITS if name != kit.name)
    own = {driver: values for driver, values in named.items() if not driver.startswith(others)}
    runs = {driver.name for driver in kit.drivers if not driver.extra}
    problems = [f"{key} names {driver}, which is not a driver that the {kit.name} stage check runs"
                for driver in sorted(set(own) - runs)]
    problems += [f"{key} does not name {driver}, which misses on held-out physical rows: "
                 f"{receiver_item(driver, pair)}" for driver, pair in missed.items() if driver not in own]
    held, needed = receiver_coverage(kit, gated, nets_, families)
    if held < needed:
        return problems
    for driver, values in sorted(own.items()):
        if driver not in runs:
            continue
        if driver not in missed:
            problems.append(f"{driver} is within 5% or 2 ps on every held-out physical row; remove it from {key}")
        elif receiver_item(driver, missed[driver]) != f"{driver} delay {values[0]:+.2f}% slew {values[1]:+.2f}%":
            problems.append(f"{key} gives {driver} delay {values[0]:+.2f}% slew {values[1]:+.2f}%, and this run "
                            f"measures {receiver_item(driver, missed[driver])[len(driver) + 1:]}")
    return problems


# the linear part against ngspice

def linear_bench(name, tree, loads, thevenin, offset):
    """A deck of the model's linear circuit: the fitted ramp, Rd and the RC tree with its pin loads, shifted
    by offset so that every time is positive."""
    elements, names = spice.net_elements(tree, loads)
    start = thevenin.start + offset
    body = "\n".join([f"* kozeff linear check {name}",
                      f"vramp source 0 pwl(0 0 {spice.number(start)} 0 "
                      f"{spice.number(start + thevenin.duration)} 1)",
                      f"rdriver source {names[tree.driver.node]} {spice.number(thevenin.resistance)}",
                      *elements, ".end", ""])
    return spice.Bench(name, None, None, body, {}), names


def linear_run(name, tree, loads, thevenin, offset, nodes, names, horizon):
    stop = offset + thevenin.start + thevenin.duration + horizon
    measures, expect = [], []
    for index, node in enumerate(nodes):
        for label, level in (("low", SLEW_LOW), ("mid", DELAY_POINT), ("high", SLEW_HIGH)):
            measures.append(f"meas tran n{index}_{label} when v({names[node]})={level} cross=1")
            expect.append(f"n{index}_{label}")
    return spice.Run(name, {}, stop, thevenin.duration / 200, measures, tuple(expect))


def linear_check(simulator, entry, tree, loads):
    """The model's two-pole delay and slew at every node against ngspice on the same linear circuit. The
    driver output's two-pole delay is compared too, although the stage model reports the table's there."""
    thevenin = entry.result.thevenin
    nodes = list(entry.responses)
    responses = {response.node: response for response in ceff.net_responses(tree, loads, thevenin, nodes)}
    offset = max(0.0, -thevenin.start) + 10e-12
    name = "linear_" + "_".join(entry.key).replace(" ", "").replace("=", "")
    bench, names = linear_bench(name, tree, loads, thevenin, offset)
    horizon = 20 * max(response.delay for response in responses.values())
    result, = simulator.run(bench, [linear_run(name, tree, loads, thevenin, offset, nodes, names, horizon)])
    simulator.release(bench)
    found = []
    for index, node in enumerate(nodes):
        delay = result.values[f"n{index}_mid"] - offset
        slew = result.values[f"n{index}_high"] - result.values[f"n{index}_low"]
        found.append((node, responses[node], delay, slew))
    return found


def receiver_check(simulator, kit, library, gate, tree, driver):
    """The receiver model of one group against ngspice on the same switched linear circuit, at every node,
    as switched.check gives it."""
    _, pin, input_edge, state_text, slew_text, _ = gate.key
    name = "switched_" + "_".join(gate.key).replace(" ", "").replace("=", "")
    sink_slews = {sink.node: gate.responses[sink.node].slew for sink in tree.sinks}
    run, _, (first, second) = receiver_model(kit, library, tree, driver, pin, parse_state(state_text), input_edge,
                                             float(slew_text) * 1e-12, gate.output_edge, sink_slews, name)
    nodes = [response.node for response in run[5]]
    try:
        return switched.check(simulator, name, tree, first, second, run[3].thevenin, nodes)
    except switched.SwitchError as problem:
        raise StageError(f"{name}: {problem}") from None


def switched_group(receivers, split="heldout"):
    """The key of the split's receiver group with the most nodes, the first of them in key order, or None."""
    found = None
    for entry in sorted((entry for entry in receivers if entry.split == split), key=lambda entry: entry.key):
        if found is None or len(entry.responses) > len(found.responses):
            found = entry
    return found.key if found else None


def switched_worst(found):
    """The sinks of a receiver check with the largest relative delay and slew error against ngspice, as
    (node, percent) each; ties go to the first sink."""
    worst = []
    for index, quantity in ((2, "delay"), (3, "slew")):
        chosen = None
        for item in found[1:]:
            percent = 100 * (getattr(item[1], quantity) / item[index] - 1)
            if chosen is None or abs(percent) > abs(chosen[1]):
                chosen = (item[0], percent)
        if chosen is None:
            raise StageError("the receiver check has no sinks")
        worst.append(chosen)
    return tuple(worst)


def median(values):
    ordered = sorted(values)
    if not ordered:
        raise StageError("no values to take the median of")
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def summary(evaluated):
    """Per split, driver, node role and quantity: rows, median error in percent, and the worst by share."""
    found = {}
    for entry in evaluated:
        for error in entry.errors:
            key = (entry.split, entry.key[0], error.role, error.quantity)
            found.setdefault(key, []).append((error, entry.key))
    rows = []
    for key in sorted(found, key=lambda item: (("tuning", "heldout", "beyond").index(item[0]),) + item[1:]):
        values = found[key]
        error, where = max(values, key=lambda item: item[0].share)
        rows.append(key + (len(values), median(error.percent for error, _ in values), error, where))
    return rows


# the kit's shipped tables

def table_split(kit, library, entries):
    """For every row modelled with the shipped tables: the shipped table against kozeff's own at the row's
    Ceff, at the driver output, as a share of ngspice. Returns (entry, quantity, total %, table %)."""
    drivers = {driver.name: driver for driver in kit.drivers}
    found = []
    for entry in entries:
        driver = drivers[entry.key[0]]
        state = parse_state(entry.key[3])
        when = state_when(library, driver, entry.key[1], state)
        own = ceff.DriverTables(
            library.table(driver.name, driver.output, entry.key[1], f"cell_{entry.output_edge}", when=when),
            library.table(driver.name, driver.output, entry.key[1], f"{entry.output_edge}_transition", when=when),
            float(entry.key[4]) * 1e-12)
        own_values = (own.delay(entry.result.ceff), own.slew(entry.result.ceff))
        for error in entry.errors:
            if error.role != "driver":
                continue
            index = QUANTITIES.index(error.quantity)
            table = 100 * (entry.table[index] - own_values[index]) / error.ngspice
            found.append((entry, error.quantity, error.percent, table))
    return found


def shipped_lines(kit, library, entries, families=("ladder", "tree")):
    """Per driver and quantity: median and worst total error at the driver output and the sinks with the
    shipped tables, and the median and worst table share at the driver output, over gated nets."""
    gated = [entry for entry in entries if entry.family in families]
    split = table_split(kit, library, gated)
    lines = []
    for driver in sorted({entry.key[0] for entry in gated}):
        for quantity in QUANTITIES:
            for role in ("driver", "sink"):
                values = sorted(error.percent for entry in gated if entry.key[0] == driver
                                for error in entry.errors if error.quantity == quantity and error.role == role)
                tables = sorted(table for entry, kind, _, table in split if entry.key[0] == driver and kind == quantity)
                worst = max(values, key=abs)
                line = (driver, quantity, role, len(values), median(values), worst)
                if role == "driver":
                    line += (median(tables), max(tables, key=abs))
                lines.append(line)
    return lines
