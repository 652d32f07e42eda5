import dataclasses
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise, coupled, spice
from .benches import TIME_DELAY
from .characterise import MIN_EDGE
from .reference import (LOAD_BASE, RAIL_MARGIN, SETTLE_ELMORES, SETTLE_MARGIN, STEPS_PER_EDGE, WIRE_BASE, Condition,
                        ReferenceError, Tables, bin_of, pin_loads, wire_delay)

QUIET, SAME, OPPOSITE = "quiet", "same", "opposite"
MODES = (QUIET, SAME, OPPOSITE)
ROLES = ("strong", "weak")
# the skew sweep in victim input slews, from -2 to +2 in quarters; the aligned point comes from the main runs
SKEWS = tuple(quarter / 4 for quarter in range(-8, 9) if quarter)


@dataclass(frozen=True)
class Member:
    """A committed group with its split and the file it was read from."""
    group: object
    split: str
    spec: object
    path: Path


def committed(kit, folder, splits=None, names=None):
    """The committed groups of a kit from tests/cases/KIT/coupled, by split."""
    specs = {spec.name: spec for spec in coupled.plan(kit)}
    found = []
    for split in splits or coupled.SEEDS:
        for path in sorted((Path(folder) / split).glob("*.spef")):
            if names and path.stem not in names:
                continue
            group = coupled.read(path)
            spec = specs.get(group.name)
            if spec is None or spec.split != split:
                raise ReferenceError(f"{path}: group {group.name} is not in the kit's {split} groups")
            found.append(Member(group, spec.table_split, spec, path))
    if names:
        missing = set(names) - {member.group.name for member in found}
        if missing:
            raise ReferenceError(f"no committed group {', '.join(sorted(missing))} in {folder}")
    if not found:
        raise ReferenceError(f"no committed groups in {folder}")
    return found


# aggressor settings

@dataclass(frozen=True)
class Aggression:
    """What every aggressor of a run does: stays quiet, or switches its output the same way as the victim's or
    the opposite way, from an input ramp of the given slew whose 50% point lies skew after the victim's."""
    mode: str
    slew: float = 0.0
    skew: float = 0.0

    def label(self):
        if self.mode == QUIET:
            return QUIET
        return f"{self.mode}.a{self.slew * 1e12:.6g}p.k{self.skew * 1e12:.6g}p"


@dataclass(frozen=True)
class Case:
    victim: Condition
    aggression: Aggression

    @property
    def output_edge(self):
        return self.victim.output_edge

    def label(self):
        return f"{self.victim.label()}.{self.aggression.label()}"


def aggressor_slews(kit):
    return (min(kit.reference_slews), max(kit.reference_slews))


def aggressions(kit, slews=None):
    """Quiet, and both switching modes at the kit's fastest and slowest input slews (or the given ones),
    aligned at 50%."""
    return [Aggression(QUIET)] + [Aggression(mode, slew) for mode in (SAME, OPPOSITE)
                                  for slew in slews or aggressor_slews(kit)]


def sweep(kit, victim_slew):
    return [Aggression(mode, slew, steps * victim_slew) for mode in (SAME, OPPOSITE) for slew in aggressor_slews(kit)
            for steps in SKEWS]


def middle_slew(kit):
    return sorted(kit.reference_slews)[len(kit.reference_slews) // 2]


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Aggressor:
    """An aggressor driver with the arc and side state it switches through."""
    role: str
    driver: object
    arc: object
    state: tuple

    def output_edge(self, case):
        """The edge of the aggressor's output in a run; a quiet aggressor holds the rail the victim leaves."""
        if case.aggression.mode == QUIET:
            return opposite(case.output_edge)
        return case.output_edge if case.aggression.mode == SAME else opposite(case.output_edge)

    def condition(self, case, slew):
        return Condition(self.arc, self.state, self.arc.input_edge(self.output_edge(case), self.state), slew)


def aggressor_drivers(kit):
    found = []
    for role, name in zip(ROLES, (kit.coupling.strong, kit.coupling.weak)):
        driver = kit.driver(name)
        arc = characterise.arcs(driver.function, kit.input_pins(name), driver.output, name)[0]
        found.append(Aggressor(role, driver, arc, arc.states[0]))
    return found


# time-scale classes

@dataclass(frozen=True)
class GroupClass:
    """The load bins of the group's lightest net (ground and pins, so the step resolves an edge that the
    coupling speeds up) and heaviest net (ground, coupling and pins, which its driver settles once every
    edge is over), and the bin of the longest wire Elmore delay with the coupling grounded. The bins are those
    of the single nets' classes."""
    light: int
    heavy: int
    wire: int

    @property
    def light_low(self):
        return LOAD_BASE * 2.0 ** self.light

    @property
    def heavy_high(self):
        return LOAD_BASE * 2.0 ** (self.heavy + 1)

    @property
    def wire_high(self):
        return WIRE_BASE * 2.0 ** self.wire

    def label(self):
        return f"l{self.light}h{self.heavy}w{self.wire}".replace("-", "m")


def group_class(library, group):
    lights, heavies, wires = [], [], []
    for tree in group.nets:
        coupling = {}
        for own, _, farads in group.between(tree.name):
            coupling[own] = coupling.get(own, 0.0) + farads
        for edge in ("rise", "fall"):
            loads = pin_loads(library, tree, edge)
            lights.append(tree.total_capacitance + sum(loads.values()))
            heavies.append(lights[-1] + sum(coupling.values()))
            for node, farads in coupling.items():
                loads[node] = loads.get(node, 0.0) + farads
            wires.append(wire_delay(tree, loads))
    light, heavy, wire = min(lights), max(heavies), max(wires)
    if not (light > 0 and math.isfinite(heavy)) or not (wire >= 0 and math.isfinite(wire)):
        raise ReferenceError(f"group {group.name}: capacitance {light:.4g} F to {heavy:.4g} F and wire delay "
                             f"{wire:.4g} s give no time-scale class")
    return GroupClass(bin_of(light, LOAD_BASE), bin_of(heavy, LOAD_BASE),
                      0 if wire < WIRE_BASE else bin_of(wire, WIRE_BASE) + 1)


def coupling_share(library, group, edge):
    """Coupling over the victim's whole capacitance, with its sinks' pin capacitance for the edge."""
    victim = group.victim
    coupling = group.coupling(victim.name)
    pins = sum(pin_loads(library, victim, edge).values())
    return coupling / (victim.total_capacitance + coupling + pins)


# batches

@dataclass
class Pair:
    member: Member
    driver: object
    aggressor: Aggressor
    group: object

    @property
    def name(self):
        return f"{self.member.group.name}__{self.driver.name}__{self.aggressor.driver.name}"


def ramp_points(start_time, start, end, slew, thresholds):
    return (0.0, start, start_time, start, start_time + slew / thresholds.span, end)


@dataclass
class Batch:
    name: str
    kit: object
    corner: object
    driver: object
    pairs: list
    library: object
    arcs: list = field(default_factory=list)
    sweep_arc: tuple = None
    step_scale: float = 1.0
    aggressors: list = None
    slews: tuple = None
    scale: GroupClass = field(default=None, init=False, repr=False, compare=False)

    def __post_init__(self):
        if self.aggressors is None:
            self.aggressors = aggressor_drivers(self.kit)

    def time_class(self):
        if self.scale is None:
            found = {group_class(self.library, pair.group) for pair in self.pairs}
            if len(found) != 1:
                raise ReferenceError(f"batch {self.name} holds groups of classes "
                                     f"{', '.join(sorted(item.label() for item in found)) or 'none'}, not of one class")
            self.scale = found.pop()
        return self.scale

    def plan(self, slews):
        """Every arc, state and edge of the victim at the middle input slew with every aggressor setting, and the
        skew sweep of the batch's sweep arc."""
        middle = middle_slew(self.kit)
        cases = [Case(victim, aggression) for victim in victim_conditions(self.arcs, middle)
                 for aggression in aggressions(self.kit, self.slews)]
        if self.sweep_arc:
            arc, state = self.sweep_arc
            cases += [Case(Condition(arc, state, edge, middle), aggression) for edge in ("rise", "fall")
                      for aggression in sweep(self.kit, middle)]
        return cases

    def times(self, case):
        """The victim's input ramp start, the aggressors' input ramp start (None when quiet) and the end of
        the last ramp."""
        full = case.victim.slew / self.kit.thresholds.span
        aggression = case.aggression
        if aggression.mode == QUIET:
            return TIME_DELAY, None, TIME_DELAY + full
        other = aggression.slew / self.kit.thresholds.span
        middle = TIME_DELAY + max(full / 2, other / 2 - aggression.skew)
        start = middle + aggression.skew - other / 2
        return middle - full / 2, start, max(middle + full / 2, start + other)

    def settings(self, case):
        """Window and largest time step of one run, from the group's class and the run's settings alone. Both
        aggressor drivers of the kit enter, so a pair runs alike in every batch of its class: the window settles
        the heaviest net of the class behind the slowest driver, and the step follows the fastest driver edge
        into half the lightest net."""
        scale = self.time_class()
        heavy, light = scale.heavy_high, scale.light_low
        victim = Tables(self.library, self.driver, case.victim, self.kit.thresholds)
        slew = case.victim.slew
        delays = [victim.delay.lookup(slew, heavy)[0]]
        settles = [victim.resistance(slew, heavy) * heavy]
        edges = [victim.slew.lookup(slew, light / 2)[0]]
        switching = case.aggression.mode != QUIET
        for aggressor in self.aggressors:
            own = case.aggression.slew if switching else middle_slew(self.kit)
            tables = Tables(self.library, aggressor.driver, aggressor.condition(case, own), self.kit.thresholds)
            settles.append(tables.resistance(own, heavy) * heavy)
            if switching:
                delays.append(tables.delay.lookup(own, heavy)[0])
                edges.append(tables.slew.lookup(own, light / 2)[0])
        end = self.times(case)[2]
        stop = end + max(max(delays), 0.0) + SETTLE_ELMORES * (max(settles) + scale.wire_high) + SETTLE_MARGIN
        step = (MIN_EDGE + max(min(edges), 0.0)) / STEPS_PER_EDGE
        return stop, step * self.step_scale

    def split(self):
        """A batch of each pair alone, in the same class and so with the same settings."""
        return [dataclasses.replace(self, name=f"{self.name}_alone{index}", pairs=[pair])
                for index, pair in enumerate(self.pairs)]

    # deck

    def deck(self):
        kit, corner = self.kit, self.corner
        devices, sources = {}, []
        inputs = [("in", pin) for pin in kit.input_pins(self.driver.name)]
        inputs += [(aggressor.role, pin) for aggressor in self.aggressors for pin in kit.input_pins(aggressor.driver.name)]
        for prefix, pin in inputs:
            points = ramp_points(TIME_DELAY, 0.0, 0.0, 1e-12, self.kit.thresholds)
            devices[f"@v{prefix}_{pin}[pwl]"] = points
            sources.append(f"v{prefix}_{pin} {prefix}_{pin} 0 pwl({' '.join(spice.number(value) for value in points)})")
        blocks = []
        for index, pair in enumerate(self.pairs):
            tag = f"p{index}"
            names, elements, instances, sinks = {}, [], [], []
            for position, tree in enumerate(pair.group.nets):
                lines, found = spice.net_elements(tree, prefix=f"{tag}_{position}_")
                names.update(found)
                elements += lines
                cell = self.driver if position == 0 else pair.aggressor.driver
                prefix = "in" if position == 0 else pair.aggressor.role
                instances.append(f"x{tag}_{position} {self.ports(cell, names[tree.driver.node], prefix)} {cell.name}")
                for number, sink in enumerate(tree.sinks):
                    device = f"c{tag}_{position}_s{number}"
                    devices[device] = 0.0
                    sinks.append(f"{device} {names[sink.node]} 0 0")
            elements += [f"c{tag}_k{number} {names[first]} {names[second]} {spice.number(farads)}"
                         for number, (first, second, farads) in enumerate(pair.group.couplings, 1)]
            blocks.append(spice.render("coupled_pair.sp", group=pair.member.group.name, driver=self.driver.name,
                                       aggressor=pair.aggressor.driver.name, instances="\n".join(instances),
                                       elements="\n".join(elements), sinks="\n".join(sinks)).rstrip())
        body = spice.render("coupled.sp", batch=self.name, kit=kit.name, corner=corner.name, driver=self.driver.name,
                            models="\n".join(kit.models(corner)), netlist=kit.path(kit.netlist),
                            temp=spice.number(corner.temp), vdd=spice.number(corner.vdd),
                            sources="\n".join(sources), groups="\n\n".join(blocks))
        return spice.Bench(self.name, kit, corner, body, {}, devices)

    def ports(self, cell, output, prefix):
        nets_ = []
        inputs = self.kit.input_pins(cell.name)
        for port in self.kit.subckt_ports(cell.name):
            role = self.kit.supplies.get(port)
            if role:
                nets_.append("vdd" if role == "vdd" else "0")
            elif port == cell.output:
                nets_.append(output)
            elif port in inputs:
                nets_.append(f"{prefix}_{port}")
            else:
                raise ReferenceError(f"{cell.name}: port {port} is neither input, output nor supply")
        return " ".join(nets_)

    # runs

    def sources(self, case):
        """The input waveform of every source: the victim's arc and side pins, and every aggressor driver's arc
        pin, ramped or held so that its output sits at its rail, and side pins."""
        vdd = self.corner.vdd
        victim_start, aggressor_start, _ = self.times(case)
        found = {}
        side = dict(case.victim.state)
        for pin in self.kit.input_pins(self.driver.name):
            if pin == case.victim.arc.pin:
                start, end = (0.0, vdd) if case.victim.edge == "rise" else (vdd, 0.0)
                found[f"@vin_{pin}[pwl]"] = ramp_points(victim_start, start, end, case.victim.slew, self.kit.thresholds)
            else:
                found[f"@vin_{pin}[pwl]"] = ramp_points(victim_start, vdd * side[pin], vdd * side[pin], case.victim.slew, self.kit.thresholds)
        for aggressor in self.aggressors:
            condition = aggressor.condition(case, case.aggression.slew or case.victim.slew)
            side = dict(aggressor.state)
            for pin in self.kit.input_pins(aggressor.driver.name):
                device = f"@v{aggressor.role}_{pin}[pwl]"
                if pin != aggressor.arc.pin:
                    level = vdd * side[pin]
                    found[device] = ramp_points(TIME_DELAY, level, level, condition.slew, self.kit.thresholds)
                elif aggressor_start is None:
                    # a quiet input sits where the switching one would have ended, holding the output at the
                    # rail that the victim leaves
                    level = vdd if condition.edge == "rise" else 0.0
                    found[device] = ramp_points(TIME_DELAY, level, level, condition.slew, self.kit.thresholds)
                else:
                    start, end = (0.0, vdd) if condition.edge == "rise" else (vdd, 0.0)
                    found[device] = ramp_points(aggressor_start, start, end, condition.slew, self.kit.thresholds)
        return found

    def nodes(self, index, pair):
        names = self.names(index, pair)
        victim = pair.group.victim
        found = [(f"p{index}_d", names[victim.driver.node], victim.driver, "driver")]
        found += [(f"p{index}_s{number}", names[sink.node], sink, "sink") for number, sink in enumerate(victim.sinks)]
        return found

    def names(self, index, pair):
        found = {}
        for position, tree in enumerate(pair.group.nets):
            found.update({node: f"p{index}_{position}_n{number}" for number, node in enumerate(tree.nodes)})
        return found

    def run(self, case):
        corner = self.corner
        stop, step = self.settings(case)
        alters = self.sources(case)
        for index, pair in enumerate(self.pairs):
            for position, tree in enumerate(pair.group.nets):
                edge = case.output_edge if position == 0 else pair.aggressor.output_edge(case)
                loads = pin_loads(self.library, tree, edge)
                for number, sink in enumerate(tree.sinks):
                    alters[f"cp{index}_{position}_s{number}"] = loads[sink.node]
        thresholds = self.kit.thresholds
        levels = {"middle": thresholds.middle * corner.vdd, "low": thresholds.low * corner.vdd,
                  "high": thresholds.high * corner.vdd}
        start, end = spice.number(TIME_DELAY / 2), spice.number(0.999 * stop)
        measures = [f"meas tran in_mid when v(in_{case.victim.arc.pin})={spice.number(levels['middle'])} cross=1"]
        expect = ["in_mid"]
        for index, pair in enumerate(self.pairs):
            for name, node, _, _ in self.nodes(index, pair):
                measures += spice.render("node.meas", label=name, node=node,
                                         **{key: spice.number(value) for key, value in levels.items()},
                                         start=start, end=end).strip().splitlines()
                expect += [f"{name}_{kind}" for kind in ("mid", "low", "high", "start", "end")]
            names = self.names(index, pair)
            for position, tree in enumerate(pair.group.aggressors, 1):
                label = f"p{index}_a{position}"
                measures += [f"meas tran {label}_start find v({names[tree.driver.node]}) at={start}",
                             f"meas tran {label}_end find v({names[tree.driver.node]}) at={end}"]
                expect += [f"{label}_start", f"{label}_end"]
        return spice.Run(f"{self.name}.{case.label()}", {}, stop, step, measures, tuple(expect), alters)

    def rows(self, case, result):
        """Delay and slew at the victim's driver output and every victim sink of every pair, after checking
        that each victim node went from one rail to the other and each aggressor output ended where its
        setting puts it."""
        vdd = self.corner.vdd
        values = result.values
        rails = {"rise": (0.0, vdd), "fall": (vdd, 0.0)}
        found = []
        for index, pair in enumerate(self.pairs):
            for name, _, pin, role in self.nodes(index, pair):
                where = f"{pair.name} {pin.node}, {case.label()}"
                self.check_rails(values, name, rails[case.output_edge], where)
                found.append({"pair": pair, "node": pin.node, "role": role, "cell": pin.cell, "pin": pin.pin,
                              "delay": values[f"{name}_mid"] - values["in_mid"],
                              "slew": abs(values[f"{name}_high"] - values[f"{name}_low"])})
            edge = pair.aggressor.output_edge(case)
            expected = rails[edge] if case.aggression.mode != QUIET else (rails[edge][1], rails[edge][1])
            for position, tree in enumerate(pair.group.aggressors, 1):
                self.check_rails(values, f"p{index}_a{position}", expected,
                                 f"{pair.name} aggressor {tree.driver.node}, {case.label()}")
        return found

    def check_rails(self, values, name, rails, where):
        margin = RAIL_MARGIN * self.corner.vdd
        if abs(values[f"{name}_start"] - rails[0]) > margin:
            raise ReferenceError(f"{where}: starts at {values[f'{name}_start']:.4g} V, not {rails[0]} V")
        if abs(values[f"{name}_end"] - rails[1]) > margin:
            raise ReferenceError(f"{where}: ends at {values[f'{name}_end']:.4g} V, not {rails[1]} V; it did not "
                                 "settle in the run's window")

    def pair_of(self, text):
        indices = sorted({int(match) for match in re.findall(r"\bp(\d+)_", text)})
        return [self.pairs[index].name for index in indices if index < len(self.pairs)]


def ci_victims(kit):
    """The victim drivers of CI's sample, which the kit table names with a reason each."""
    chosen = list(kit.coupling.ci_victims)
    stage = {driver.name for driver in kit.drivers if not driver.extra}
    if not chosen or set(chosen) - stage:
        raise ReferenceError(f"the CI sample of coupled groups of {kit.name} names no stage driver or unknown ones: "
                             f"{chosen}")
    return chosen


def ci_aggressor_slews(kit):
    """The aggressor input slews of CI's sample, which the kit table names with a reason each."""
    chosen = tuple(sorted(kit.coupling.ci_aggressor_slews))
    if not chosen or set(chosen) - set(aggressor_slews(kit)):
        raise ReferenceError(f"the CI sample of coupled groups of {kit.name} names no aggressor slew or one that "
                             f"is not the kit's fastest or slowest: {chosen}")
    return chosen


def victim_conditions(arcs, slew):
    return [Condition(arc, state, edge, slew) for arc in arcs for state in arc.states for edge in ("rise", "fall")]


def batches(kit, corner, library, members, drivers=None, skew=False, slews=None):
    """Pairs of every stage driver (or of the named ones) as victim with every group and both aggressor
    drivers, in batches of one victim driver, one split and one time-scale class, with the aggressors at the
    kit's fastest and slowest input slews or at the given ones. With skew, the held-out batches also sweep the
    aggressors' skew on the first arc and state of their victim driver."""
    unknown = set(drivers or ()) - {driver.name for driver in kit.drivers if not driver.extra}
    if unknown:
        raise ReferenceError(f"kit {kit.name} has no stage driver {', '.join(sorted(unknown))}")
    aggressors = aggressor_drivers(kit)
    found = []
    for driver in kit.drivers:
        if driver.extra or (drivers is not None and driver.name not in drivers):
            continue
        arcs = characterise.arcs(driver.function, kit.input_pins(driver.name), driver.output, driver.name)
        for split in coupled.SPLITS.values():
            classes = {}
            for member in members:
                if member.split != split:
                    continue
                pairs = [Pair(member, driver, aggressor,
                              coupled.with_drivers(member.group, driver, aggressor.driver)) for aggressor in aggressors]
                classes.setdefault(group_class(library, pairs[0].group), []).extend(pairs)
            for scale in sorted(classes, key=lambda item: (item.light, item.heavy, item.wire)):
                name = f"xt_{kit.name}_{corner.name}_{driver.name}_{split}_{scale.label()}"
                sweep_arc = (arcs[0], arcs[0].states[0]) if skew and split == coupled.SPLITS["heldout"] else None
                found.append(Batch(name, kit, corner, driver, classes[scale], library, arcs=arcs, sweep_arc=sweep_arc,
                                   slews=tuple(slews) if slews else None))
    return found


# tables

COLUMNS = ("kit", "corner", "group", "split", "family", "driver", "pin", "input_edge", "state", "when", "input_slew_ps",
           "aggressor", "aggressor_role", "mode", "aggressor_slew_ps", "skew_ps", "node", "role", "receiver",
           "output_edge", "coupling_share", "delay_ps", "slew_ps", "quiet_delay_ps", "delay_change_pct", "batch")


def row_key(outcome, row):
    """The quiet row that a row is compared with: same group, victim condition, aggressor driver and node."""
    victim = outcome.condition.victim
    return (row["pair"].name, victim.arc.pin, victim.state, victim.edge, victim.slew, row["node"])


def entries(kit, corner, library, outcomes):
    """Every row of the outcomes as a dict of COLUMNS, with the delay change against the quiet run."""
    quiet = {row_key(outcome, row): row["delay"] for outcome in outcomes
             if outcome.condition.aggression.mode == QUIET for row in outcome.rows}
    shares = {}
    found = []
    for outcome in outcomes:
        case = outcome.condition
        victim, aggression = case.victim, case.aggression
        for row in outcome.rows:
            pair = row["pair"]
            key = row_key(outcome, row)
            if key not in quiet:
                raise ReferenceError(f"{pair.name} {row['node']}, {case.label()}: no quiet run to compare with")
            share_key = (pair.member.group.name, case.output_edge)
            if share_key not in shares:
                shares[share_key] = coupling_share(library, pair.member.group, case.output_edge)
            base = quiet[key]
            found.append({
                "kit": kit.name, "corner": corner.name, "group": pair.member.group.name, "split": pair.member.split,
                "family": coupled.FAMILY, "driver": pair.driver.name, "pin": victim.arc.pin, "input_edge": victim.edge,
                "state": " ".join(f"{pin}={value}" for pin, value in victim.state),
                "when": characterise.when(victim.state)[0] if len(victim.arc.states) > 1 else "",
                "input_slew_ps": f"{victim.slew * 1e12:.6g}", "aggressor": pair.aggressor.driver.name,
                "aggressor_role": pair.aggressor.role, "mode": aggression.mode,
                "aggressor_slew_ps": f"{aggression.slew * 1e12:.6g}" if aggression.mode != QUIET else "",
                "skew_ps": f"{aggression.skew * 1e12:.6g}" if aggression.mode != QUIET else "",
                "node": row["node"], "role": row["role"],
                "receiver": "" if row["role"] == "driver" else f"{row['cell']}/{row['pin']}",
                "output_edge": case.output_edge, "coupling_share": f"{shares[share_key]:.4f}",
                "delay_ps": f"{row['delay'] * 1e12:.4f}", "slew_ps": f"{row['slew'] * 1e12:.4f}",
                "quiet_delay_ps": f"{base * 1e12:.4f}", "delay_change_pct": f"{100 * (row['delay'] - base) / base:.4f}",
                "batch": outcome.batch.name,
            })
    return found


def csv_lines(rows):
    order = [column for column in COLUMNS if column not in ("delay_ps", "slew_ps", "quiet_delay_ps",
                                                             "delay_change_pct", "coupling_share", "batch")]
    ordered = sorted(rows, key=lambda row: tuple(row[column] for column in order))
    return [",".join(COLUMNS)] + [",".join(row[column] for column in COLUMNS) for row in ordered]


def is_aligned(row):
    return row["mode"] == QUIET or float(row["skew_ps"]) == 0


ALIGNMENT_COLUMNS = ("group", "driver", "pin", "state", "input_edge", "aggressor", "mode", "aggressor_slew_ps",
                     "node", "role", "quiet_delay_ps", "aligned_delay_ps", "worst_skew_ps", "worst_skew_slews",
                     "worst_delay_ps", "best_skew_ps", "best_skew_slews", "best_delay_ps")


def alignments(rows):
    """The worst (latest) and best (earliest) alignment of every swept setting and victim node, from the
    sweep and the aligned run. Equal delays go to the skew nearer zero, then the earlier one."""
    groups = {}
    for row in rows:
        if row["mode"] == QUIET:
            continue
        key = tuple(row[column] for column in ALIGNMENT_COLUMNS[:10])
        groups.setdefault(key, []).append(row)
    found = []
    for key, members in sorted(groups.items()):
        skews = [float(row["skew_ps"]) for row in members]
        if len(members) < 2 or 0.0 not in skews:
            continue
        slew = float(members[0]["input_slew_ps"])
        order = lambda row: (abs(float(row["skew_ps"])), float(row["skew_ps"]))
        worst = min(members, key=lambda row: (-float(row["delay_ps"]), *order(row)))
        best = min(members, key=lambda row: (float(row["delay_ps"]), *order(row)))
        at_zero = next(row for row in members if float(row["skew_ps"]) == 0)
        found.append(dict(zip(ALIGNMENT_COLUMNS, (
            *key, members[0]["quiet_delay_ps"], at_zero["delay_ps"], worst["skew_ps"],
            f"{float(worst['skew_ps']) / slew:g}", worst["delay_ps"], best["skew_ps"],
            f"{float(best['skew_ps']) / slew:g}", best["delay_ps"]))))
    return found


# summaries

SUMMARY_HEADERS = ("aggressor", "mode", "aggressor slew (ps)", "node", "rows", "least change", "greatest change",
                   "where the largest magnitude is")
ALIGNMENT_HEADERS = ("aggressor", "mode", "aggressor slew (ps)", "swept nodes", "median worst skew (slews)",
                     "largest delay past the aligned run", "where it is")


def _where(row):
    return (f"{row['group']} {row['node']}, {row['driver']} {row['pin']} {row['input_edge']}"
            + (f" {row['state']}" if row["state"] else ""))


def summary(rows):
    """Delay change against the quiet run per aggressor driver, mode, aggressor slew and node role, over the
    aligned rows: (count, least, greatest, the row of largest magnitude)."""
    found = {}
    for row in rows:
        if row["mode"] == QUIET:
            continue
        key = (row["aggressor"], row["mode"], row["aggressor_slew_ps"], row["role"])
        found.setdefault(key, []).append(row)
    result = {}
    for key, members in sorted(found.items(), key=lambda item: (item[0][0], MODES.index(item[0][1]),
                                                                 float(item[0][2]), item[0][3])):
        changes = [float(row["delay_change_pct"]) for row in members]
        largest = max(members, key=lambda row: (abs(float(row["delay_change_pct"])), _where(row)))
        result[key] = (len(members), min(changes), max(changes), largest)
    return result


def summary_lines(found):
    return [f"delay change against quiet, {aggressor} {mode} at {slew} ps, {role}: {least:+.2f}% to {greatest:+.2f}% "
            f"over {count} rows, largest {float(row['delay_change_pct']):+.2f}% at {_where(row)}"
            for (aggressor, mode, slew, role), (count, least, greatest, row) in found.items()]


def summary_cells(found):
    return [(aggressor, mode, slew, "driver output" if role == "driver" else "sinks", count, f"{least:+.2f}%",
             f"{greatest:+.2f}%", f"{float(row['delay_change_pct']):+.2f}% at {_where(row)}")
            for (aggressor, mode, slew, role), (count, least, greatest, row) in found.items()]


def worst_alignments(rows):
    """Per aggressor driver, mode and aggressor slew: the count of swept nodes, the median skew of their worst
    alignment, and the row whose worst alignment delays the victim most past the aligned run, as a share of
    the quiet delay."""
    found = {}
    for row in rows:
        found.setdefault((row["aggressor"], row["mode"], row["aggressor_slew_ps"]), []).append(row)
    result = {}
    for key, members in sorted(found.items(), key=lambda item: (item[0][0], MODES.index(item[0][1]),
                                                                 float(item[0][2]))):
        past = lambda row: (float(row["worst_delay_ps"]) - float(row["aligned_delay_ps"])) / float(row["quiet_delay_ps"])
        skews = sorted(float(row["worst_skew_slews"]) for row in members)
        middle = len(skews) // 2
        median = skews[middle] if len(skews) % 2 else (skews[middle - 1] + skews[middle]) / 2
        largest = max(members, key=lambda row: (past(row), _where(row)))
        result[key] = (len(members), median, 100 * past(largest), largest)
    return result


def alignment_lines(found):
    return [f"skew sweep, {aggressor} {mode} at {slew} ps: {count} nodes, median worst skew {median:+g} slews, largest "
            f"delay past the aligned run {past:+.2f}% of the quiet delay at skew {float(row['worst_skew_slews']):+g} "
            f"slews, {_where(row)}" for (aggressor, mode, slew), (count, median, past, row) in found.items()]


def alignment_cells(found):
    return [(aggressor, mode, slew, count, f"{median:+g}", f"{past:+.2f}% at {float(row['worst_skew_slews']):+g} slews",
             _where(row)) for (aggressor, mode, slew), (count, median, past, row) in found.items()]
