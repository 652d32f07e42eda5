import csv
import dataclasses
import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import brentq

from . import ccs, ceff, characterise, coupled, kits, network, pimodel, spice, sta
from .crosstalk import (OPPOSITE, QUIET, SAME, Aggression, aggressor_drivers, aggressor_slews, middle_slew,
                        opposite)
from .liberty import LibertyError
from .reference import ReferenceError, pin_loads
from .stage import (QUANTITIES, NodeError, StageError, arc_name, fan_out, parse_state, state_when, tail_resistance,
                    worst)

K_TOLERANCE = 1e-4
K_ITERATIONS = 50
AGGRESSOR_PASSES = 20


class CrosstalkError(StageError):
    pass


class SwitchFactorError(CrosstalkError):
    pass


def driver_tables(kit, library, driver, pin, state, output_edge, input_slew, name=""):
    """Delay and slew tables of one arc, state and output edge at an input slew, with the tail resistance of the
    CCS vectors as Rd."""
    try:
        delay, slew, tail = _arc_tables(kit.name, library, driver, pin, state, output_edge, input_slew)
        return ceff.DriverTables(delay, slew, input_slew, tail, thresholds=kit.thresholds)
    except (LibertyError, ccs.CcsError, ceff.CeffError, StageError) as problem:
        raise CrosstalkError(f"{name}: {driver.name} {pin} {output_edge}: {problem}") from None


@functools.lru_cache(maxsize=256)
def _arc_tables(kit_name, library, driver, pin, state, output_edge, input_slew):
    # the tail resistance integrates the CCS vectors, which costs more than a row's model, and rows share arcs
    when = state_when(library, driver, pin, state)
    tail = tail_resistance(kits.kit(kit_name), library, driver, pin, when, output_edge, input_slew)
    return (library.table(driver.name, driver.output, pin, f"cell_{output_edge}", when=when),
            library.table(driver.name, driver.output, pin, f"{output_edge}_transition", when=when), tail)


def load_range(tables):
    loads = tables.delay_table.loads
    return float(min(loads)), float(max(loads))


# the stage

@dataclass
class Side:
    """One aggressor net with its driver as the model sees it: the edge at its output, its tables, Rd and
    fitted ramp (time zero at the victim's input 50% point), and its own Ceff with its coupling grounded."""
    tree: object
    edge: str
    swing: float
    resistance: float
    tables: object = None
    time_zero: float = 0.0
    ceff: float = 0.0
    thevenin: object = None

    @property
    def switching(self):
        return self.swing != 0

    def drive(self):
        if not self.switching:
            return network.Drive(self.tree.driver.node, self.resistance)
        return network.Drive(self.tree.driver.node, self.resistance, self.swing, self.thevenin.start,
                             self.thevenin.duration)

    def table_ramp(self):
        """Start and duration of the aggressor's table ramp: through its table delay at its Ceff with its table
        slew there over the span of the slew thresholds."""
        duration = self.tables.slew(self.ceff) / self.tables.thresholds.span
        return self.time_zero + self.tables.delay(self.ceff) - duration / 2, duration


@dataclass
class Stage:
    """The victim's side of one row: its tables, pin loads of every net, and the aggressors as set."""
    name: str
    group: object
    output_edge: str
    tables: object
    loads: dict
    sides: list
    nodes: list


def grounded_loads(group, tree, loads, factors=None):
    """The net's pin loads with its coupling capacitors grounded at its own nodes, each scaled by the factor of
    the net on its other side (1 where none is given)."""
    owners = group.owners()
    found = {node: farads for node, farads in loads.items() if node in set(tree.nodes)}
    for own, other, farads in group.between(tree.name):
        found[own] = found.get(own, 0.0) + farads * (factors or {}).get(owners[other], 1.0)
    return found


def setup(kit, library, group, driver, pin, state, input_edge, input_slew, aggressor, aggression, name=""):
    """Everything the models share for one row: the victim's tables and output edge, every net's pin loads for
    its own edge, and each aggressor's edge, Rd and, when it switches, its ramp fitted at its own Ceff with the
    coupling grounded."""
    arcs = characterise.arcs(driver.function, kit.input_pins(driver.name), driver.output, driver.name)
    arc = next((arc for arc in arcs if arc.pin == pin), None)
    if arc is None or state not in arc.states:
        raise CrosstalkError(f"{name}: {driver.name} has no arc from {pin} in state {state}")
    if aggression.mode not in (QUIET, SAME, OPPOSITE):
        raise CrosstalkError(f"{name}: aggressor mode {aggression.mode!r} is not quiet, same or opposite")
    owners = group.owners()
    for first, second, _ in group.couplings:
        for node in (first, second):
            if node not in owners:
                raise CrosstalkError(f"{name}: a coupling capacitor names node {node}, which no net of the group "
                                     f"holds")
    output_edge = arc.output_edge(input_edge, state)
    tables = driver_tables(kit, library, driver, pin, state, output_edge, input_slew, name)
    loads = {}
    try:
        for tree in group.nets:
            edge = output_edge if tree is group.victim else side_edge(aggression, output_edge)
            loads.update(pin_loads(library, tree, edge))
    except ReferenceError as problem:
        raise CrosstalkError(f"{name}: {problem}") from None
    sides = []
    for tree in group.aggressors:
        if tree.driver.cell != aggressor.driver.name:
            raise CrosstalkError(f"{name}: aggressor {tree.name} is driven by {tree.driver.cell}, not "
                                 f"{aggressor.driver.name}")
        edge = side_edge(aggression, output_edge)
        swing = {QUIET: 0.0, SAME: 1.0, OPPOSITE: -1.0}[aggression.mode]
        own_slew = aggression.slew if swing else middle_slew(kit)
        if swing and not own_slew > 0:
            raise CrosstalkError(f"{name}: a switching aggressor needs an input slew")
        own_tables = driver_tables(kit, library, aggressor.driver, aggressor.arc.pin, aggressor.state, edge, own_slew,
                                   f"{name}: aggressor {tree.name}")
        side = Side(tree, edge, swing, own_tables.tail, own_tables, time_zero=aggression.skew)
        if swing:
            pi = ceff.pi_of(tree, grounded_loads(group, tree, loads))
            try:
                result = ceff.find_ceff(pi, own_tables, f"{name}: aggressor {tree.name}")
            except ceff.CeffError as problem:
                raise CrosstalkError(str(problem)) from None
            side.ceff = result.ceff
            thevenin = result.thevenin
            side.thevenin = ceff.Thevenin(thevenin.resistance, thevenin.start + aggression.skew, thevenin.duration)
        sides.append(side)
    nodes = [group.victim.driver.node] + [sink.node for sink in group.victim.sinks]
    return Stage(name, group, output_edge, tables, loads, sides, nodes)


def side_edge(aggression, output_edge):
    """The edge at an aggressor's output: the victim's edge or its opposite, and for a quiet one the edge that
    ends at the rail it holds, which is the rail the victim leaves."""
    return output_edge if aggression.mode == SAME else opposite(output_edge)


# gated model

@dataclass
class Result:
    ceff: float
    thevenin: object
    window: float
    iterations: int
    responses: dict
    table: tuple
    factors: dict = field(default_factory=dict)
    pi: object = None
    sides: list = field(default_factory=list)


def coupled_network(stage, victim_drive, sides=None):
    drives = [victim_drive] + [side.drive() for side in (stage.sides if sides is None else sides)]
    try:
        return network.Network(stage.group, stage.loads, drives, stage.name)
    except network.NetworkError as problem:
        raise CrosstalkError(str(problem)) from None


def charge_mismatch(links, position, tables, swing, time_zero, capacitance):
    """Charge that one net's driver delivers into the coupled network less that which the single capacitance
    draws, over the charge window at the capacitance, both through Rd from the unsaturated ramp of the driver
    fitted there, with every other driver on its own ramp. In units of capacitance, per unit of swing."""
    thevenin = tables.thevenin(capacitance)
    window = ceff.charge_window(tables, capacitance, thevenin)
    node = links.drives[position].node
    links.drives[position] = network.Drive(node, thevenin.resistance, swing, time_zero + thevenin.start,
                                           thevenin.duration)
    end = time_zero + thevenin.start + window
    net = links.owner[node]
    others = [number for number in range(len(links.drives)) if number != position]
    # the net's own ramp runs on past its duration, as in the single-net charge balance, and the others' stop
    loaded = links.charge(end, net, drives=[position], saturated=False) + links.charge(end, net, drives=others)
    single = swing * capacitance * float(ceff._ramp_integral(window, thevenin.resistance * capacitance)) / \
        thevenin.duration
    return (loaded - single) * thevenin.duration / window / swing


def balance(links, position, tables, swing, time_zero, name):
    """Crosstalk-aware Ceff of one net: the root of its charge mismatch over its table's load range, with its
    driver's ramp fitted there left in the network. A root outside the range stops the row."""
    low, high = load_range(tables)
    node = links.drives[position].node

    def mismatch(capacitance):
        try:
            return charge_mismatch(links, position, tables, swing, time_zero, capacitance)
        except ceff.CeffError as problem:
            raise CrosstalkError(f"{name}: at {capacitance * 1e15:.4g} fF: {problem}") from None

    ends = mismatch(low), mismatch(high)
    if (ends[0] > 0) == (ends[1] > 0) and 0 not in ends:
        side = "above" if ends[1] > 0 else "below"
        raise CrosstalkError(f"{name}: crosstalk-aware Ceff lies {side} the table's load range {low * 1e15:.4g} to "
                             f"{high * 1e15:.4g} fF (charge mismatch {ends[0] * 1e15:.4g} and {ends[1] * 1e15:.4g} fF "
                             f"at its ends)")
    found, outcome = brentq(mismatch, low, high, xtol=1e-21, rtol=ceff.CEFF_TOLERANCE, maxiter=ceff.CEFF_ITERATIONS,
                            full_output=True, disp=False)
    if not outcome.converged:
        raise CrosstalkError(f"{name}: crosstalk-aware Ceff did not settle in {ceff.CEFF_ITERATIONS} passes")
    thevenin = tables.thevenin(found)
    links.drives[position] = network.Drive(node, thevenin.resistance, swing, time_zero + thevenin.start,
                                           thevenin.duration)
    return found, thevenin, ceff.charge_window(tables, found, thevenin), outcome.iterations


def gated(stage, passes=AGGRESSOR_PASSES):
    """Crosstalk-aware Ceff and the response of the whole coupled network: the victim's ramp fitted at its Ceff
    and every aggressor's source, with delay and slew at the victim's driver output and every sink. A switching
    aggressor's ramp is fitted at its own crosstalk-aware Ceff in turn, with the victim switching, until every
    Ceff settles. A root of a charge balance outside its table's load range stops the row."""
    tables = stage.tables
    # the aggressors' ramps are refitted on copies, so the switch-factor model keeps their own
    sides = [dataclasses.replace(side) for side in stage.sides]
    links = coupled_network(stage, network.Drive(stage.group.victim.driver.node, tables.tail, 1.0, 0.0, 1e-12), sides)
    switching = [(number, side) for number, side in enumerate(sides, 1) if side.switching]
    previous = None
    for count in range(1, passes + 1):
        found, thevenin, window, iterations = balance(links, 0, tables, 1.0, 0.0, stage.name)
        current = [found]
        for number, side in switching:
            own, side.thevenin, _, _ = balance(links, number, side.tables, side.swing, side.time_zero,
                                               f"{stage.name}: aggressor {side.tree.name}")
            side.ceff = own
            current.append(own)
        if previous and all(abs(value - before) <= ceff.CEFF_TOLERANCE * before
                            for value, before in zip(current, previous)):
            break
        previous = current
        if not switching:
            break
    else:
        raise CrosstalkError(f"{stage.name}: the Ceff of the victim and its aggressors did not settle in {passes} "
                             f"passes")
    found, thevenin, window, iterations = balance(links, 0, tables, 1.0, 0.0, stage.name)
    tables.extrapolated = False
    start = min(drive.start for drive in links.drives if drive.switching)
    responses = {}
    for node in stage.nodes:
        try:
            responses[node] = links.measure(node, 1.0, start, tables.thresholds, stage.name)
        except network.NetworkError as problem:
            raise CrosstalkError(str(problem)) from None
    table = (tables.delay(found), tables.slew(found))
    return Result(found, thevenin, window, count, responses, table, sides=sides)


# switch-factor model

def switch_factor(victim_middle, side):
    """k = 1 - a/v at the victim's 50% time on its table ramp, where v is the victim's swing there (half of
    it) and a the aggressor's signed swing on its own table ramp, in supplies."""
    if not side.switching:
        return 1.0
    start, duration = side.table_ramp()
    done = min(max((victim_middle - start) / duration, 0.0), 1.0)
    return 1.0 - side.swing * done / 0.5


def scaled_pi(stage, factors):
    """The victim's pin loads with every coupling capacitor grounded and scaled by its aggressor's factor, and
    the pi of that load. A load without a pi stops the switch-factor model's row."""
    victim = stage.group.victim
    loads = grounded_loads(stage.group, victim, stage.loads, factors)
    listed = ", ".join(f"{name} {value:.3f}" for name, value in factors.items())
    if not victim.resistors:
        total = victim.total_capacitance + sum(loads.values())
        if not total > 0:
            raise SwitchFactorError(f"{stage.name}: the load scaled by switch factors {listed} is "
                                    f"{total * 1e15:.4g} fF, so it has no pi")
        return loads, ceff.pi_of(victim, loads)
    try:
        return loads, pimodel.reduce(victim, loads=loads)
    except pimodel.PiError as problem:
        raise SwitchFactorError(f"{stage.name}: the load scaled by switch factors {listed} has no pi: "
                                f"{problem}") from None


def switch_factor_model(stage):
    """Each coupling capacitor grounded at the victim and scaled by its aggressor's switch factor, k iterated
    with the victim's Ceff from the single-net charge balance, and the victim net's node responses as in the
    single-net model. A scaled load without a pi stops this model's row."""
    tables = stage.tables
    victim = stage.group.victim
    factors = {side.tree.name: 1.0 for side in stage.sides}
    middle = None
    for iteration in range(1, K_ITERATIONS + 1):
        loads, pi = scaled_pi(stage, factors)
        try:
            result = ceff.find_ceff(pi, tables, stage.name)
        except ceff.CeffError as problem:
            raise SwitchFactorError(str(problem)) from None
        middle = tables.delay(result.ceff)
        updated = {side.tree.name: switch_factor(middle, side) for side in stage.sides}
        settled = all(abs(updated[key] - factors[key]) <= K_TOLERANCE for key in factors)
        factors = updated
        if settled:
            break
    else:
        raise SwitchFactorError(f"{stage.name}: the switch factors did not settle in {K_ITERATIONS} passes")
    try:
        responses = ceff.net_responses(victim, loads, result.thevenin, stage.nodes, tables.thresholds)
    except ceff.CeffError as problem:
        raise SwitchFactorError(f"{stage.name}: {problem}") from None
    found = {response.node: (response.delay, response.slew) for response in responses}
    table = (tables.delay(result.ceff), tables.slew(result.ceff))
    found[victim.driver.node] = (table[0], found[victim.driver.node][1])
    return Result(result.ceff, result.thevenin, result.window, iteration, found, table, factors, pi)


# the gated model's linear network against ngspice

def network_bench(name, stage, links, offset):
    """A deck of the gated model's linear network: every net with its pin loads and coupling capacitors, each
    driver's ramp (or rail) behind its Rd, shifted by offset so that every time is positive. Voltages are the
    changes of the model, the victim's swing being 1."""
    lines, names = [f"* kozeff coupled linear check {name}"], {}
    for position, tree in enumerate(stage.group.nets):
        own = {node: farads for node, farads in stage.loads.items() if node in set(tree.nodes)}
        elements, found = spice.net_elements(tree, own, prefix=f"t{position}_")
        names.update(found)
        lines += elements
    lines += [f"ck{number} {names[first]} {names[second]} {spice.number(farads)}"
              for number, (first, second, farads) in enumerate(stage.group.couplings, 1)]
    for number, drive in enumerate(links.drives):
        if not drive.switching:
            lines.append(f"rd{number} {names[drive.node]} 0 {spice.number(drive.resistance)}")
            continue
        start = drive.start + offset
        lines += [f"vd{number} s{number} 0 pwl(0 0 {spice.number(start)} 0 {spice.number(start + drive.duration)} "
                  f"{spice.number(drive.swing)})",
                  f"rd{number} s{number} {names[drive.node]} {spice.number(drive.resistance)}"]
    return spice.Bench(name, None, None, "\n".join(lines + [".end", ""]), {}), names


def network_check(simulator, stage, result, nodes):
    """Delay and slew of the gated model's network response at each node, from the model and from ngspice on
    the same network and sources, as (node, model, ngspice) pairs of (delay, slew)."""
    links = coupled_network(stage, network.Drive(stage.group.victim.driver.node, result.thevenin.resistance, 1.0,
                                                 result.thevenin.start, result.thevenin.duration),
                            result.sides or None)
    starts = [drive.start for drive in links.drives if drive.switching]
    offset = max(0.0, -min(starts)) + 10e-12
    name = "xtlinear_" + re.sub(r"[^A-Za-z0-9]+", "_", stage.name).strip("_")
    bench, names = network_bench(name, stage, links, offset)
    measures, expect = [], []
    for index, node in enumerate(nodes):
        thresholds = stage.tables.thresholds
        for label, level in (("low", thresholds.low), ("mid", thresholds.middle), ("high", thresholds.high)):
            measures.append(f"meas tran n{index}_{label} when v({names[node]})={level} cross=1")
            expect.append(f"n{index}_{label}")
    shortest = min(drive.duration for drive in links.drives if drive.switching)
    run = spice.Run(name, {}, offset + links.horizon(), shortest / 200, measures, tuple(expect))
    found, = simulator.run(bench, [run])
    simulator.release(bench)
    pairs = []
    for index, node in enumerate(nodes):
        values = found.values
        ngspice = (values[f"n{index}_mid"] - offset, values[f"n{index}_high"] - values[f"n{index}_low"])
        pairs.append((node, result.responses[node], ngspice))
    return pairs


# reference rows

KEY = ("driver", "pin", "input_edge", "state", "input_slew_ps", "group", "aggressor", "mode", "aggressor_slew_ps",
       "skew_ps")
NEEDED = KEY + ("split", "node", "role", "output_edge", "coupling_share", "delay_ps", "slew_ps")


def read_reference(path, allow_missing=False):
    """Rows of a coupled reference table grouped by driver, arc, state, edge, input slew, group, aggressor
    driver and setting. A missing column, an unreadable number and a garbled row are refused by line."""
    path = Path(path)
    if not path.is_file():
        if allow_missing:
            return {}
        raise CrosstalkError(f"missing {path}; run python -m kozeff crosstalk first")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in NEEDED if column not in (reader.fieldnames or ())]
        if missing:
            raise CrosstalkError(f"{path}: no column {', '.join(missing)}")
        for number, row in enumerate(reader, 2):
            if None in row or None in row.values():
                raise CrosstalkError(f"{path}:{number}: the row does not have the header's {len(NEEDED)} or more fields")
            try:
                for column in ("delay_ps", "slew_ps", "coupling_share", "input_slew_ps"):
                    float(row[column])
                if row["mode"] != QUIET:
                    float(row["aggressor_slew_ps"]), float(row["skew_ps"])
            except ValueError:
                raise CrosstalkError(f"{path}:{number}: a value is not a number") from None
            if row["mode"] not in (QUIET, SAME, OPPOSITE):
                raise CrosstalkError(f"{path}:{number}: aggressor mode {row['mode']!r} is not quiet, same or opposite")
            found.setdefault(tuple(row[column] for column in KEY), []).append(row)
    return found


def aggression_of(key):
    mode, slew, skew = key[7], key[8], key[9]
    if mode == QUIET:
        return Aggression(QUIET)
    return Aggression(mode, float(slew) * 1e-12, float(skew) * 1e-12)


def is_gated(key):
    """Quiet and aligned rows, which the gate judges; the skew sweep is reported."""
    return key[7] == QUIET or float(key[9]) == 0


# the models of every row

@dataclass
class Modelled:
    key: tuple
    split: str
    output_edge: str
    share: float
    rows: list
    gated: object = None
    stopped: str = ""
    factor: object = None
    factor_stopped: str = ""
    errors: list = field(default_factory=list)
    factor_errors: list = field(default_factory=list)

    @property
    def arc(self):
        return (self.key[0], self.key[1], self.output_edge)


def node_errors(name, rows, values):
    errors = []
    for row in rows:
        if row["node"] not in values:
            raise CrosstalkError(f"{name}: the reference has node {row['node']}, which the victim does not")
        for index, quantity in enumerate(QUANTITIES):
            value = float(row[f"{quantity}_ps"]) * 1e-12
            if value == 0:
                raise CrosstalkError(f"{name}: the reference {quantity} at {row['node']} is zero and cannot be "
                                     f"judged")
            errors.append(NodeError(row["node"], row["role"], quantity, values[row["node"]][index], value))
    return errors


def model_row(kit, library, members, aggressors, item):
    """Both models of one group of reference rows. A row that a model cannot give stops with its reason, which
    the row keeps; the gated model's reason also stops the switch-factor model."""
    key, rows = item
    driver_name, pin, input_edge, state_text, slew_text, group_name, aggressor_name = key[:7]
    name = (f"{group_name} {driver_name} {pin} {input_edge} ({state_text or 'no side pins'}) {slew_text} ps, "
            f"{aggressor_name} {key[7]}" + (f" at {key[8]} ps, skew {key[9]} ps" if key[7] != QUIET else ""))
    first = rows[0]
    found = Modelled(key, first["split"], first["output_edge"], float(first["coupling_share"]), rows)
    if group_name not in members:
        raise CrosstalkError(f"{name}: group {group_name} is not committed")
    if aggressor_name not in aggressors:
        raise CrosstalkError(f"{name}: {aggressor_name} is not an aggressor driver of kit {kit.name}")
    driver = kit.driver(driver_name)
    aggressor = aggressors[aggressor_name]
    group = coupled.with_drivers(members[group_name].group, driver, aggressor.driver)
    arcs = characterise.arcs(driver.function, kit.input_pins(driver.name), driver.output, driver.name)
    arc = next((arc for arc in arcs if arc.pin == pin), None)
    state = parse_state(state_text)
    if arc is None or state not in arc.states:
        raise CrosstalkError(f"{name}: {driver.name} has no arc from {pin} in state {state}")
    if arc.output_edge(input_edge, state) != found.output_edge:
        raise CrosstalkError(f"{name}: the reference says {found.output_edge}, the arc "
                             f"{arc.output_edge(input_edge, state)}")
    try:
        stage = setup(kit, library, group, driver, pin, state, input_edge, float(slew_text) * 1e-12, aggressor,
                      aggression_of(key), name)
        found.gated = gated(stage)
    except CrosstalkError as problem:
        found.stopped = found.factor_stopped = str(problem)
        return found
    found.errors = node_errors(name, rows, found.gated.responses)
    try:
        found.factor = switch_factor_model(stage)
        found.factor_errors = node_errors(name, rows, found.factor.responses)
    except SwitchFactorError as problem:
        found.factor_stopped = str(problem)
    return found


def model_all(kit, library, members, groups, progress=None, workers=1):
    aggressors = {aggressor.driver.name: aggressor for aggressor in aggressor_drivers(kit)}
    by_name = {member.group.name: member for member in members}
    return fan_out(model_row, (kit, library, by_name, aggressors), sorted(groups.items()), workers, progress,
                   "coupled rows modelled")


# the gate

CROSSTALK_ROW = "kozeff:crosstalk:"


def row_prefix(kit, corner):
    """The crosstalk rows of the kit's first corner name no corner, those of a later corner name it."""
    if corner.name == kit.corners[0].name:
        return CROSSTALK_ROW
    return f"{CROSSTALK_ROW}{corner.name}:"


@dataclass
class ArcVerdict:
    driver: str
    pin: str
    output_edge: str
    worst: dict
    factor_worst: dict
    rows: int
    stopped: list
    factor_stopped: int

    @property
    def arc(self):
        return arc_name(self.driver, self.pin, self.output_edge)

    @property
    def passed(self):
        return not self.stopped and all(error.share <= 1 for error, _ in self.worst.values())


def judge(modelled, split="coupled_heldout"):
    """Per victim driver, input pin and output edge, over the split's quiet and aligned rows: the worst
    delay and slew error of the gated model and of the switch-factor model beside it, each with its row, and
    the rows that a model stopped."""
    found = {}
    for entry in modelled:
        if entry.split != split or not is_gated(entry.key):
            continue
        verdict = found.setdefault(entry.arc, ArcVerdict(*entry.arc, {}, {}, 0, [], 0))
        verdict.rows += 1
        if entry.stopped:
            verdict.stopped.append(entry.stopped)
        if entry.factor_stopped:
            verdict.factor_stopped += 1
        for errors, chosen in ((entry.errors, verdict.worst), (entry.factor_errors, verdict.factor_worst)):
            for quantity in QUANTITIES:
                candidates = [error for error in errors if error.quantity == quantity]
                if not candidates:
                    continue
                candidate = worst(candidates)
                if quantity not in chosen or candidate.share > chosen[quantity][0].share:
                    chosen[quantity] = (candidate, entry.key)
    return [found[arc] for arc in sorted(found)]


def describe(error, key):
    driver, pin, input_edge, state, slew, group, aggressor, mode, aggressor_slew, _ = key
    setting = mode if mode == QUIET else f"{mode} at {aggressor_slew} ps"
    return (f"{error.quantity} {error.percent:+.2f}% ({error.error * 1e12:+.2f} ps of {error.ngspice * 1e12:.1f} ps, "
            f"{error.share:.2f} of the bound) at {error.node}, {group}, {pin} {input_edge}"
            f"{' ' + state if state else ''}, {slew} ps, {aggressor} {setting}")


def verdict_text(verdict):
    parts = [f"worst {describe(*verdict.worst[quantity])}" for quantity in QUANTITIES if quantity in verdict.worst]
    if verdict.stopped:
        parts.append(f"{len(verdict.stopped)} of {verdict.rows} rows stopped, the first: {verdict.stopped[0]}")
    return "; ".join(parts)


def factor_text(verdict):
    parts = [f"worst {describe(*verdict.factor_worst[quantity])}" for quantity in QUANTITIES
             if quantity in verdict.factor_worst]
    if verdict.factor_stopped:
        parts.append(f"{verdict.factor_stopped} of {verdict.rows} rows refused")
    return "; ".join(parts) or "every row refused"


def miss_lines(verdicts, prefix=CROSSTALK_ROW):
    """The open row of every arc and edge that misses on the held-out groups, as signoff/pending wants it."""
    return [f"{prefix}{verdict.arc} misses 5% or 2 ps on held-out coupled groups: {verdict_text(verdict)}"
            for verdict in verdicts if not verdict.passed]


def listed_rows(kit, listed, prefix=CROSSTALK_ROW):
    """The kit's crosstalk rows under the corner's prefix, as (key, DRIVER:PIN:EDGE)."""
    later = tuple(f"{corner.name}:" for known in kits.KITS.values() for corner in known.corners[1:])
    others = tuple(f"{name}_" for name in kits.KITS if name != kit.name)
    found = []
    for key in listed:
        if not key.startswith(prefix):
            continue
        name = key[len(prefix):]
        if prefix == CROSSTALK_ROW and name.startswith(later):
            continue
        if not name.startswith(others):
            found.append((key, name))
    return found


def needed_keys(kit, members, drivers=None, slews=None):
    """Every gated row of the held-out groups: each victim driver's (or each named one's) arcs, states and
    edges at the middle slew, with each aggressor driver quiet and aligned both ways at the kit's fastest and
    slowest input slews (or the named ones)."""
    middle = f"{middle_slew(kit) * 1e12:.6g}"
    settings = [(QUIET, "", "")] + [(mode, f"{slew * 1e12:.6g}", "0") for mode in (SAME, OPPOSITE)
                                    for slew in (slews or aggressor_slews(kit))]
    found = set()
    for driver in kit.drivers:
        if driver.extra or (drivers is not None and driver.name not in drivers):
            continue
        for arc in characterise.arcs(driver.function, kit.input_pins(driver.name), driver.output, driver.name):
            for state in arc.states:
                state_text = " ".join(f"{pin}={value}" for pin, value in state)
                for edge in ("rise", "fall"):
                    for member in members:
                        if member.split != coupled.SPLITS["heldout"]:
                            continue
                        for aggressor in aggressor_drivers(kit):
                            for mode, slew, skew in settings:
                                found.add((driver.name, arc.pin, edge, state_text, middle, member.group.name,
                                           aggressor.driver.name, mode, slew, skew))
    return found


def gate_problems(kit, modelled, listed, members, prefix=CROSSTALK_ROW, sample=None):
    """What fails the crosstalk check: no held-out rows, a held-out row that the gate needs and the table
    lacks, a listed row that names no arc of the gate, an arc and edge that misses and is not listed, and on
    the full table one that is listed and passes. On CI's sample a listed arc that passes is not called out
    of date, since the cases left out may hold its miss."""
    problems = []
    verdicts = judge(modelled)
    if not verdicts:
        problems.append("no held-out coupled rows in the reference table, so the crosstalk gate did not run")
    drivers, slews = sample if sample else (None, None)
    missing = sorted(needed_keys(kit, members, drivers, slews) - {entry.key for entry in modelled})
    if missing:
        problems.append(f"the coupled reference lacks {len(missing)} held-out rows that the gate needs, the first "
                        f"{' '.join(missing[0])}")
    pins = {driver.name: [arc.pin for arc in characterise.arcs(driver.function, kit.input_pins(driver.name),
                                                                driver.output, driver.name)]
            for driver in kit.drivers if not driver.extra}
    for key, name in listed_rows(kit, listed, prefix):
        parts = name.split(":")
        if len(parts) != 3 or parts[0] not in pins or parts[1] not in pins[parts[0]] or parts[2] not in ("rise", "fall"):
            problems.append(f"{key} names {name}, which is not a victim driver, input pin and output edge "
                            f"(DRIVER:PIN:EDGE) of the {kit.name} crosstalk gate")
    for verdict in verdicts:
        key = f"{prefix}{verdict.arc}"
        if not verdict.passed and key not in listed:
            problems.append(f"{verdict.arc} misses the crosstalk bound on held-out coupled groups and is not "
                            f"listed as {key}")
        if verdict.passed and key in listed and sample is None:
            problems.append(f"{verdict.arc} is within the crosstalk bound on held-out coupled groups; remove {key}")
    return problems


# the skew sweep

SKEW_COLUMNS = ("group", "driver", "pin", "state", "input_edge", "aggressor", "mode", "aggressor_slew_ps", "node",
                "skews", "ngspice_worst_skew_slews", "ngspice_worst_delay_ps", "model_worst_skew_slews",
                "model_worst_delay_ps", "model_delay_at_ngspice_worst_ps", "stopped")


def skew_report(modelled):
    """Per swept setting, at the victim node latest in the aligned run: the worst (latest) alignment and its
    delay from ngspice and from the gated model, equal delays going to the skew nearer zero. Settings whose
    aligned run or every model row is missing are left out; stopped model rows are counted."""
    sweeps = {}
    for entry in modelled:
        if entry.key[7] == QUIET:
            continue
        sweeps.setdefault(entry.key[:9], []).append(entry)
    found = []
    for base, entries in sorted(sweeps.items()):
        aligned = [entry for entry in entries if float(entry.key[9]) == 0]
        if len(entries) < 2 or not aligned:
            continue
        node = max(aligned[0].rows, key=lambda row: (float(row["delay_ps"]), row["node"]))["node"]
        slew = float(base[4])
        order = lambda item: (-item[1], abs(item[0]), item[0])
        measured, modelled_ = [], []
        for entry in entries:
            skew = float(entry.key[9])
            row = next(row for row in entry.rows if row["node"] == node)
            measured.append((skew, float(row["delay_ps"])))
            if entry.gated:
                modelled_.append((skew, entry.gated.responses[node][0] * 1e12))
        stopped = len(entries) - len(modelled_)
        worst_measured = min(measured, key=order)
        worst_model = min(modelled_, key=order) if modelled_ else None
        at_measured = dict(modelled_).get(worst_measured[0])
        driver, pin, input_edge, state, _, group, aggressor, mode, aggressor_slew = base
        found.append(dict(zip(SKEW_COLUMNS, (
            group, driver, pin, state, input_edge, aggressor, mode, aggressor_slew, node, str(len(entries)),
            f"{worst_measured[0] / slew:g}", f"{worst_measured[1]:.4f}",
            f"{worst_model[0] / slew:g}" if worst_model else "", f"{worst_model[1]:.4f}" if worst_model else "",
            f"{at_measured:.4f}" if at_measured is not None else "", str(stopped)))))
    return found


def skew_groups(sweep):
    """Per group: the count of swept settings, how many of them the gated model puts its worst alignment within a
    quarter slew of ngspice's, and the setting whose worst alignment is latest in ngspice, ties to the first."""
    found = {}
    for row in sweep:
        found.setdefault(row["group"], []).append(row)
    result = []
    for group, rows in sorted(found.items()):
        near = sum(1 for row in rows if row["model_worst_skew_slews"]
                   and abs(float(row["model_worst_skew_slews"]) - float(row["ngspice_worst_skew_slews"])) <= 0.25)
        latest = max(rows, key=lambda row: float(row["ngspice_worst_delay_ps"]))
        result.append((group, len(rows), near, latest))
    return result


# tables

COLUMNS = ("kit", "corner", "group", "split", "family", "driver", "pin", "input_edge", "state", "input_slew_ps",
           "aggressor", "mode", "aggressor_slew_ps", "skew_ps", "node", "role", "output_edge", "coupling_share",
           "ngspice_delay_ps", "ngspice_slew_ps", "gated_delay_ps", "gated_slew_ps", "gated_ceff_ff", "gated_stopped",
           "factor_delay_ps", "factor_slew_ps", "factor_ceff_ff", "switch_factors", "factor_stopped")


def table_rows(kit, corner, modelled):
    """One row per modelled key and victim node, both models beside ngspice."""
    found = []
    for entry in modelled:
        driver, pin, input_edge, state, slew, group, aggressor, mode, aggressor_slew, skew = entry.key
        for row in entry.rows:
            node = row["node"]
            values = []
            for position, result in enumerate((entry.gated, entry.factor)):
                values += [f"{value * 1e12:.4f}" for value in result.responses[node]] if result else ["", ""]
                values.append(f"{result.ceff * 1e15:.4f}" if result else "")
                if position == 0:
                    values.append(entry.stopped)
            factors = " ".join(f"{name}={value:.4f}" for name, value in entry.factor.factors.items()) \
                if entry.factor else ""
            found.append([kit.name, corner.name, group, entry.split, coupled.FAMILY, driver, pin, input_edge, state,
                          slew, aggressor, mode, aggressor_slew, skew, node, row["role"], entry.output_edge,
                          f"{entry.share:.4f}", row["delay_ps"], row["slew_ps"], *values, factors,
                          entry.factor_stopped])
    return found


def write_csv(path, columns, rows):
    path = Path(path)
    temporary = path.with_suffix(".tmp")
    with temporary.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)
    temporary.replace(path)


# OpenSTA beside the models

# the read_spef coupling reduction factor whose grounded coupling matches an aligned setting of equal ramps
MATCHING_FACTOR = {QUIET: "1", SAME: "0", OPPOSITE: "2"}


# OpenSTA on the groups

def coupled_requests(kit, rows, folder, couplings=sta.COUPLINGS):
    """Group files and rows for OpenSTA's reading of each coupled group at every coupling factor: rows are
    (key, group with its drivers, victim driver, pin, input edge, state, slew in seconds). Returns the
    requests for run_dcalc, one per group and factor, and by row number the key, factor, edges and victim."""
    folder = Path(folder)
    by_group = {}
    for row in rows:
        by_group.setdefault(row[1].name + "__" + row[2].name, []).append(row)
    requests, rows_by_number = [], {}
    number = 0
    for label, items in sorted(by_group.items()):
        group, driver = items[0][1], items[0][2]
        path = folder / "groups" / f"{label}.spef"
        path.parent.mkdir(parents=True, exist_ok=True)
        coupled.write(group, path)
        path.with_suffix(".v").write_text(coupled.wrapper(kit, group))
        inputs = kit.input_pins(driver.name)
        ports = {pin: "in" if index == 0 else f"side{index}" for index, pin in enumerate(inputs)}
        arcs = {arc.pin: arc for arc in characterise.arcs(driver.function, inputs, driver.output, driver.name)}
        victim = group.victim
        instance = victim.driver.instance
        sinks = [f"{sink.instance}/{sink.pin}" for sink in victim.sinks]
        for coupling in couplings:
            chosen = []
            for key, _, _, pin, input_edge, state, slew in items:
                output_edge = arcs[pin].output_edge(input_edge, state)
                chosen.append((number, ports[pin], f"{instance}/{pin}", f"{instance}/{driver.output}",
                               [(ports[side], value) for side, value in state], slew, output_edge, sinks))
                rows_by_number[number] = (key, coupling, input_edge, output_edge, victim)
                number += 1
            requests.append((path.with_suffix(".v"), f"{group.name}_top", path, chosen, coupling))
    return requests, rows_by_number


OPENSTA_COLUMNS = ("kit", "corner", "group", "split", "driver", "pin", "input_edge", "state", "input_slew_ps", "node",
                   "role") + tuple(f"opensta_{quantity}_{coupling}_ps" for coupling in ("0", "1", "2", "keep")
                                   for quantity in QUANTITIES)


def read_stage(path):
    """The rows of coupled_stage.csv, refused whole where the file or a column is missing."""
    path = Path(path)
    if not path.is_file():
        raise CrosstalkError(f"missing {path}; run python -m kozeff coupled first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or ())]
        if missing:
            raise CrosstalkError(f"{path}: no column {', '.join(missing)}")
        return list(reader)


def opensta_findings(rows, values, split="coupled_heldout"):
    """OpenSTA at the factor that matches each aligned setting against ngspice, per setting and quantity over
    the split: (setting, quantity, rows, rows past the bound, worst error, its row). values holds OpenSTA's
    (delay, slew) by (group, driver, pin, input_edge, state, slew, factor, node)."""
    found = {}
    for row in rows:
        if row["split"] != split or (row["mode"] != QUIET and float(row["skew_ps"]) != 0):
            continue
        factor = MATCHING_FACTOR[row["mode"]]
        key = (row["group"], row["driver"], row["pin"], row["input_edge"], row["state"], row["input_slew_ps"], factor,
               row["node"])
        if key not in values:
            raise CrosstalkError(f"OpenSTA has no value of {' '.join(key[:6])} at factor {factor} at {row['node']}")
        setting = row["mode"] if row["mode"] == QUIET else f"{row['mode']} at {row['aggressor_slew_ps']} ps"
        for index, quantity in enumerate(QUANTITIES):
            error = NodeError(row["node"], row["role"], quantity, values[key][index],
                              float(row[f"ngspice_{quantity}_ps"]) * 1e-12)
            entry = found.setdefault((setting, quantity), [0, 0, None, None])
            entry[0] += 1
            entry[1] += error.share > 1
            if entry[2] is None or error.share > entry[2].share:
                entry[2], entry[3] = error, row
    return [(setting, quantity, *entry) for (setting, quantity), entry in sorted(found.items())]
