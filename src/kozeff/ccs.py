import math
import weakref
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from . import benches, characterise, receivers, spice
from .kits import KitError
from .liberty import LibertyError, lookup

# the tail resistance is defined on the output from 50% to 90% of the swing, whatever the kit's thresholds
TAIL_FROM = 0.5
TAIL_POINT = 0.9
REACH = 0.95
TABLE_BOUND = 0.01
# index values are written to six significant digits, so a vector's slew and load match the NLDM index to
# that precision and no closer
INDEX_MATCH = 1e-5
TAIL_BOUND = 0.03
CHARGE_BOUND = 0.02
RECEIVER_BOUND = 0.03
TAIL_STEP_SCALE = 0.25
RECEIVER_NAMES = ("receiver_capacitance1_rise", "receiver_capacitance1_fall",
                  "receiver_capacitance2_rise", "receiver_capacitance2_fall")
EDGES = ("rise", "fall")

# tail resistances that a probe measured with lumped loads of 100 fF and 150 fF, for the printout only
PROBE = {
    ("sky130_fd_sc_hd__clkinv_4", "fall"): 860.0,
    ("sky130_fd_sc_hd__clkinv_4", "rise"): 966.0,
    ("sky130_fd_sc_hd__buf_8", "rise"): 725.0,
    ("sky130_fd_sc_hd__buf_8", "fall"): 259.0,
    ("sg13g2_buf_4", "fall"): 381.0,
    ("sg13g2_buf_4", "rise"): 565.0,
}


class CcsError(Exception):
    pass


def _text(value):
    return str(value).strip().strip('"')


def _sign(edge):
    if edge not in EDGES:
        raise CcsError(f"edge {edge!r} is neither rise nor fall")
    return 1.0 if edge == "rise" else -1.0


def picoseconds(value):
    return f"{value * 1e12:.4g} ps"


def femtofarads(value):
    return f"{value * 1e15:.4g} fF"


# integration

@dataclass(frozen=True)
class Waveform:
    """The output of one vector integrated into its load: before the first time point the output rests on
    the rail that the edge starts from, and the current is linear between points, so the voltage is exact
    for that current (trapezoid charge at the points, a parabola between them)."""
    times: tuple
    currents: tuple
    voltages: tuple
    load: float
    vdd: float
    edge: str
    reference_time: float

    @property
    def start(self):
        return 0.0 if self.edge == "rise" else self.vdd

    @property
    def reached(self):
        """The share of the swing at the last time point."""
        return _sign(self.edge) * (self.voltages[-1] - self.start) / self.vdd

    def crossing(self, fraction):
        """The first time at which the output passes the given share of its swing, or None."""
        sign = _sign(self.edge)
        share = [sign * (voltage - self.start) / self.vdd for voltage in self.voltages]
        for k in range(len(self.times) - 1):
            if share[k] < fraction <= share[k + 1]:
                step = self.times[k + 1] - self.times[k]
                first, second = sign * self.currents[k], sign * self.currents[k + 1]
                # share gained after tau: (first tau + (second - first) tau^2 / (2 step)) / (load vdd)
                a = (second - first) / (2 * step)
                b = first
                c = -(fraction - share[k]) * self.load * self.vdd
                return self.times[k] + _root(a, b, c, step)
        return None

    def time_at(self, fraction, what):
        found = self.crossing(fraction)
        if found is None:
            raise CcsError(f"the integrated output never reaches {fraction:.0%} of the swing "
                           f"({what}); it ends at {self.reached:.1%}")
        return found

    def delay(self, thresholds):
        return self.time_at(thresholds.middle, "delay point") - self.reference_time

    def slew(self, thresholds):
        return (self.time_at(thresholds.high, "upper slew threshold")
                - self.time_at(thresholds.low, "lower slew threshold"))


def _root(a, b, c, step):
    """The root in [0, step] of a t^2 + b t + c, where c < 0 and the value at step is not negative, so
    exactly one root lies there."""
    if abs(a) * step <= 1e-12 * abs(b):
        return min(max(-c / b, 0.0), step)
    # the stable pair of roots, then the one inside the step
    q = -0.5 * (b + math.copysign(math.sqrt(max(b * b - 4 * a * c, 0.0)), b))
    roots = [q / a] + ([c / q] if q else [])
    inside = min(roots, key=lambda root: max(-root, root - step, 0.0))
    return min(max(inside, 0.0), step)


def ordered(times):
    """Where the time points fail to rise strictly, as a message, else None."""
    for k in range(len(times) - 1):
        if not times[k + 1] > times[k]:
            return (f"time point {k + 2} ({times[k + 1] * 1e9:.6g} ns) does not follow point {k + 1} "
                    f"({times[k] * 1e9:.6g} ns)")
    return None


def integrate(vector, load, vdd, edge):
    """The output waveform of one current vector charging (rise) or discharging (fall) a load capacitance
    from the rail that the edge starts at."""
    _sign(edge)
    times = tuple(float(value) for value in vector.times)
    currents = tuple(float(value) for value in vector.currents)
    if len(times) != len(currents):
        raise CcsError(f"{len(times)} time points but {len(currents)} currents")
    if len(times) < 2:
        raise CcsError(f"{len(times)} time points, fewer than two")
    if not all(math.isfinite(value) for value in times + currents):
        raise CcsError("a time point or current is not a finite number")
    problem = ordered(times)
    if problem:
        raise CcsError(problem)
    if not load > 0 or not vdd > 0:
        raise CcsError(f"load {load} F and supply {vdd} V must be positive")
    start = 0.0 if edge == "rise" else vdd
    steps = np.diff(times)
    charges = steps * (np.asarray(currents[:-1]) + np.asarray(currents[1:])) / 2
    voltages = start + np.concatenate(([0.0], np.cumsum(charges))) / load
    return Waveform(times, currents, tuple(float(value) for value in voltages), load, vdd, edge,
                    float(vector.reference_time))


def sign_problem(waveform, thresholds):
    """The current must carry the edge's sign in its net charge and at every point from the output's 50%
    crossing on. Earlier points may have the other sign, because the input's Miller coupling drives a current
    into the output at the start of the edge. At the fastest input slews that current is larger than the
    edge's own (sky130_fd_sc_hd__clkinv_4 at 5 ps into 300 fF: +0.83 mA against -0.74 mA), so the peak
    cannot be held to the edge's sign."""
    sign = _sign(waveform.edge)
    times = np.asarray(waveform.times)
    currents = np.asarray(waveform.currents)
    charge = float(np.sum(np.diff(times) * (currents[:-1] + currents[1:]) / 2))
    wrong = []
    if not sign * charge > 0:
        wrong.append(f"net charge {charge * 1e15:.4g} fC")
    middle = waveform.crossing(thresholds.middle)
    if middle is not None:
        late = [(time, current) for time, current in zip(times, currents) if time >= middle and sign * current < 0]
        if late:
            wrong.append(f"current {late[0][1] * 1e3:.4g} mA at {late[0][0] * 1e9:.6g} ns, after the 50% point")
    if wrong:
        return f"{' and '.join(wrong)}: wrong sign for an output {waveform.edge}"
    return None


# the vector check

def _index_of(index, value):
    for position, point in enumerate(index):
        if abs(value - point) <= INDEX_MATCH * abs(point):
            return position
    return None


def cell_names(library):
    return [_text(group.args[0]) for group in library.group.get_groups("cell")]


def pins(library, cell, direction):
    return [_text(group.args[0]) for group in library.cell(cell).get_groups("pin")
            if _text(group.get("direction", "")) == direction]


def timing_groups(library, cell):
    """Every timing group of the cell as (output, related pin, when); when is None for a group without one."""
    found = []
    for output in pins(library, cell, "output"):
        for group in library.pin(cell, output).get_groups("timing"):
            related = group.get("related_pin")
            if related is None:
                raise CcsError(f"{library.path}: a timing group of {cell}/{output} has no related_pin")
            condition = group.get("when")
            found.append((output, _text(related), _text(condition) if condition is not None else None))
    return found


def arc_label(cell, output, related, when):
    return f"{cell} {related} -> {output}" + (f" when {when}" if when else "")


def supply(library):
    value = library.group.get("nom_voltage")
    try:
        vdd = float(_text(value))
    except (TypeError, ValueError):
        raise CcsError(f"{library.path}: cannot read nom_voltage {value!r}") from None
    if not vdd > 0:
        raise CcsError(f"{library.path}: nom_voltage {vdd} is not positive")
    return vdd


@dataclass
class Checked:
    cells: int = 0
    groups: int = 0
    vectors: int = 0
    pins: int = 0
    tables: int = 0
    worst_delay: tuple = (0.0, "")
    worst_slew: tuple = (0.0, "")
    least_reach: tuple = (math.inf, "")

    def keep(self, kind, value, where):
        if kind == "least_reach":
            if value < self.least_reach[0]:
                self.least_reach = (value, where)
        elif abs(value) > abs(getattr(self, kind)[0]):
            setattr(self, kind, (value, where))


def check_vector(vector, edge, vdd, delay, slew, where, thresholds):
    """Every failure of one vector against the NLDM delay and slew of its grid point, measured at the
    thresholds, as messages."""
    try:
        waveform = integrate(vector, vector.load, vdd, edge)
    except CcsError as problem:
        return [f"{where}: {problem}"], None
    failures = []
    problem = sign_problem(waveform, thresholds)
    if problem:
        failures.append(f"{where}: {problem}")
    if not waveform.reached > REACH:
        failures.append(f"{where}: the integrated output ends at {waveform.reached:.2%} of the swing, "
                        f"not past {REACH:.0%}")
    errors = {}
    for kind, reference in (("delay", delay), ("slew", slew)):
        try:
            value = getattr(waveform, kind)(thresholds)
        except CcsError as problem:
            failures.append(f"{where}: no {kind}: {problem}")
            continue
        error = (value - reference) / abs(reference)
        errors[kind] = error
        if not abs(error) <= TABLE_BOUND:
            failures.append(f"{where}: {kind} {picoseconds(value)} against the table's {picoseconds(reference)} "
                            f"({error:+.2%}, bound {TABLE_BOUND:.0%})")
    return failures, (waveform, errors)


def stated_thresholds(library):
    """The delay point and slew thresholds that the library states, as shares of the swing (low, middle,
    high), where both edges and both the input and output delay points agree. Liberty's defaults stand in for
    an attribute that is not written."""
    found = []
    for names, default in ((("slew_lower_threshold_pct",), 20.0),
                           (("input_threshold_pct", "output_threshold_pct"), 50.0),
                           (("slew_upper_threshold_pct",), 80.0)):
        values = set()
        for name in names:
            for edge in EDGES:
                text = library.group.get(f"{name}_{edge}")
                try:
                    values.add(float(_text(text)) if text is not None else default)
                except ValueError:
                    raise CcsError(f"{library.path}: cannot read {name}_{edge} {text!r}") from None
        if len(values) != 1:
            raise CcsError(f"{library.path}: {' and '.join(names)} differ between edges: {sorted(values)}")
        found.append(values.pop() / 100)
    return tuple(found)


def check_library(library, vdd, thresholds):
    """Every vector of every timing group and both output edges against the NLDM tables of its grid point,
    and the four receiver tables of every input pin, at the kit's thresholds, which the library must state.
    Returns the counts and every failure by cell, arc, edge and grid point."""
    checked = Checked()
    failures = []
    try:
        stated = stated_thresholds(library)
    except CcsError as problem:
        stated = None
        failures.append(str(problem))
    wanted = (thresholds.low, thresholds.middle, thresholds.high)
    if stated is not None and any(abs(a - b) > 1e-9 for a, b in zip(stated, wanted)):
        shares = [", ".join(f"{value:.0%}" for value in values) for values in (stated, wanted)]
        failures.append(f"{library.path}: the library states thresholds of {shares[0]}, the kit {shares[1]}")
    for cell in cell_names(library):
        checked.cells += 1
        try:
            groups = timing_groups(library, cell)
            inputs = pins(library, cell, "input")
        except LibertyError as problem:
            failures.append(f"{cell}: {problem}")
            continue
        if not groups:
            failures.append(f"{cell}: no timing group")
        for output, related, when in groups:
            checked.groups += 1
            arc = arc_label(cell, output, related, when)
            for edge in EDGES:
                label = f"{arc}, output {edge}"
                try:
                    delay = library.table(cell, output, related, f"cell_{edge}", when)
                    slew = library.table(cell, output, related, f"{edge}_transition", when)
                    vectors = library.current_vectors(cell, output, related, edge, when)
                except LibertyError as problem:
                    failures.append(f"{label}: {problem}")
                    continue
                for vector in vectors:
                    checked.vectors += 1
                    where = f"{label} at {picoseconds(vector.slew)}, {femtofarads(vector.load)}"
                    row = _index_of(delay.slews, vector.slew)
                    column = _index_of(delay.loads, vector.load)
                    if row is None or column is None or delay.slews != slew.slews or delay.loads != slew.loads:
                        failures.append(f"{where}: not a grid point of the NLDM index")
                        continue
                    found, outcome = check_vector(vector, edge, vdd, delay.values[row, column],
                                                  slew.values[row, column], where, thresholds)
                    failures += found
                    if outcome:
                        waveform, errors = outcome
                        checked.keep("least_reach", waveform.reached, where)
                        for kind, error in errors.items():
                            checked.keep(f"worst_{kind}", error, where)
        for pin in inputs:
            checked.pins += 1
            for name in RECEIVER_NAMES:
                try:
                    _, values = library.receiver_table(cell, pin, name)
                except LibertyError as problem:
                    failures.append(f"{cell}/{pin} {name}: {problem}")
                    continue
                checked.tables += 1
                problem = receiver_problem(values)
                if problem:
                    failures.append(f"{cell}/{pin} {name}: {problem}")
    return checked, failures


def receiver_problem(values):
    bad = [value for value in values if not value > 0]
    if bad:
        return f"capacitance {bad[0]} is not a positive number"
    return None


# tail resistance

def tail_time(vector, vdd, edge):
    """The time from the output's 50% point to its 90% point when the vector charges its own load."""
    waveform = integrate(vector, vector.load, vdd, edge)
    return waveform.time_at(TAIL_POINT, "tail point") - waveform.time_at(TAIL_FROM, "tail start")


def tail_grid(vectors, vdd, edge, label):
    """The 50% to 90% time of every vector as a table over the vectors' own slews and loads, which must form
    a full grid."""
    slews = sorted({vector.slew for vector in vectors})
    loads = sorted({vector.load for vector in vectors})
    if len(slews) < 2 or len(loads) < 2:
        raise CcsError(f"{label}: the vectors span {len(slews)} slews and {len(loads)} loads; interpolation "
                       "needs two of each")
    table = np.full((len(slews), len(loads)), np.nan)
    for vector in vectors:
        row, column = slews.index(vector.slew), loads.index(vector.load)
        if not np.isnan(table[row, column]):
            raise CcsError(f"{label}: two vectors at {picoseconds(vector.slew)}, {femtofarads(vector.load)}")
        try:
            table[row, column] = tail_time(vector, vdd, edge)
        except CcsError as problem:
            raise CcsError(f"{label} at {picoseconds(vector.slew)}, {femtofarads(vector.load)}: {problem}") from None
    if np.isnan(table).any():
        row, column = np.argwhere(np.isnan(table))[0]
        raise CcsError(f"{label}: no vector at {picoseconds(slews[row])}, {femtofarads(loads[column])}, so the "
                       "vectors do not form a grid")
    return tuple(slews), tuple(loads), table


# every stage row of an arc reads the same grid, and integrating its vectors costs more than the rest of the row
_tail_grids = weakref.WeakKeyDictionary()


def _library_tail_grid(library, cell, output, pin, when, edge, label):
    grids = _tail_grids.setdefault(library, {})
    key = (cell, output, pin, when, edge)
    if key not in grids:
        vectors = library.current_vectors(cell, output, pin, edge, when)
        grids[key] = tail_grid(vectors, supply(library), edge, label)
    return grids[key]


def tail_resistance(library, cell, output, pin, when, edge, slew, low, high):
    """The driver's tail resistance from the CCS vectors: the load slope of the 50% to 90% time between loads
    low and high at the given input slew, interpolated in slew and load, divided by ln 5."""
    label = f"{arc_label(cell, output, pin, when)}, output {edge}"
    if not high > low:
        raise CcsError(f"{label}: the high load {femtofarads(high)} must exceed the low {femtofarads(low)}")
    slews, loads, table = _library_tail_grid(library, cell, output, pin, when, edge, label)
    if not slews[0] <= slew <= slews[-1]:
        raise CcsError(f"{label}: slew {picoseconds(slew)} lies outside the vectors' slews "
                       f"{picoseconds(slews[0])} to {picoseconds(slews[-1])}")
    for load in (low, high):
        if not loads[0] <= load <= loads[-1]:
            raise CcsError(f"{label}: load {femtofarads(load)} lies outside the vectors' loads "
                           f"{femtofarads(loads[0])} to {femtofarads(loads[-1])}")
    first, _ = lookup(slews, loads, table, slew, low)
    second, _ = lookup(slews, loads, table, slew, high)
    return (second - first) / (high - low) / math.log(5)


# second runs in ngspice

def when_of(arc, state):
    return characterise.when(state)[0] if len(arc.states) > 1 else None


def _window(kit, library, cell, output, pin, when, edge, slew):
    """Output resistance and intrinsic delay from the NLDM tables, which set a run's window and step."""
    transition = library.table(cell, output, pin, f"{edge}_transition", when)
    delay = library.table(cell, output, pin, f"cell_{edge}", when)
    loads = transition.loads
    upper, _ = transition.lookup(slew, loads[-1])
    lower, _ = transition.lookup(slew, loads[0])
    resistance = max((upper - lower) / (loads[-1] - loads[0]) / kit.thresholds.time_constants, 1.0)
    intrinsic = max(delay.lookup(slew, loads[0])[0], 0.0)
    return resistance, intrinsic


@dataclass
class Tail:
    driver: str
    pin: str
    when: str
    edge: str
    slew: float
    low: float
    high: float
    library: float
    lumped: float

    @property
    def error(self):
        return (self.library - self.lumped) / self.lumped

    @property
    def label(self):
        return (f"{self.driver} {self.pin}" + (f" when {self.when}" if self.when else "")
                + f", output {self.edge}, at {picoseconds(self.slew)} between {femtofarads(self.low)} and "
                f"{femtofarads(self.high)}")


def tail_failures(tails):
    return [f"{tail.label}: tail resistance {tail.library:.4g} ohm from the vectors against {tail.lumped:.4g} ohm "
            f"from lumped loads ({tail.error:+.2%}, bound {TAIL_BOUND:.0%})"
            for tail in tails if not abs(tail.error) <= TAIL_BOUND]


@dataclass
class Replay:
    """One vector against a second ngspice run of its arc, slew and load."""
    label: str
    worst: float
    at: float


def charges(vector):
    """The charge that the vector delivers from its first time point to each point, by trapezoids."""
    times = np.asarray(vector.times, dtype=float)
    currents = np.asarray(vector.currents, dtype=float)
    return np.concatenate(([0.0], np.cumsum(np.diff(times) * (currents[:-1] + currents[1:]) / 2)))


def replay_error(vector, voltages, vdd):
    """The largest difference between the vector's charge and the second run's (load times the change of its
    output voltage) at the vector's time points, as a share of load times supply, and its time."""
    own = charges(vector)
    other = vector.load * (np.asarray(voltages, dtype=float) - voltages[0])
    if len(own) != len(other):
        raise CcsError(f"{len(other)} voltages for {len(own)} time points")
    differences = np.abs(own - other) / (vector.load * vdd)
    worst = int(np.argmax(differences))
    return float(differences[worst]), float(vector.times[worst])


def replay_failures(replays):
    return [f"{replay.label}: the vector's charge differs from the second run's by {replay.worst:.2%} of load "
            f"times supply at {replay.at * 1e9:.4g} ns (bound {CHARGE_BOUND:.0%})"
            for replay in replays if not replay.worst <= CHARGE_BOUND]


def middle_vector(vectors):
    """The vector at the middle slew and middle load of the vectors' grid."""
    slews = sorted({vector.slew for vector in vectors})
    loads = sorted({vector.load for vector in vectors})
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    for vector in vectors:
        if vector.slew == slew and vector.load == load:
            return vector
    raise CcsError(f"no vector at {picoseconds(slew)}, {femtofarads(load)}")


def within(index, loads, label):
    """Refuses tail loads that do not rise or that leave the library's load index."""
    if not index[0] <= loads[0] < loads[1] <= index[-1]:
        raise CcsError(f"{label}: loads {femtofarads(loads[0])} and {femtofarads(loads[1])} must rise and lie "
                       f"inside the library's load index {femtofarads(index[0])} to {femtofarads(index[-1])}")


def _tail_runs(kit, corner, library, cell, arc, state, slew, loads):
    when = when_of(arc, state)
    output = cell.driver.output
    within(library.table(cell.driver.name, output, arc.pin, "cell_rise", when).loads, loads, cell.driver.name)
    plan = []
    for edge in EDGES:
        resistance, intrinsic = _window(kit, library, cell.driver.name, output, arc.pin, when, edge, slew)
        level = spice.number((TAIL_POINT if edge == "rise" else 1 - TAIL_POINT) * corner.vdd)
        for load in loads:
            run = characterise.arc_run(kit, corner, cell, arc, state, arc.input_edge(edge, state), slew, load,
                                       resistance=resistance, step_scale=TAIL_STEP_SCALE, intrinsic=intrinsic,
                                       suffix=".tail")
            measure = f"meas tran t_tail when v({benches.node(cell, output)})={level} cross=1"
            plan.append((("tail", edge, load), replace(run, measures=run.measures + [measure],
                                                       expect=run.expect + ("t_tail",))))
    return plan


def _replay_run(kit, corner, library, cell, arc, state, edge):
    when = when_of(arc, state)
    output = cell.driver.output
    vector = middle_vector(library.current_vectors(cell.driver.name, output, arc.pin, edge, when))
    resistance, intrinsic = _window(kit, library, cell.driver.name, output, arc.pin, when, edge, vector.slew)
    run = characterise.arc_run(kit, corner, cell, arc, state, arc.input_edge(edge, state), vector.slew, vector.load,
                               resistance=resistance, intrinsic=intrinsic, suffix=".replay")
    # the bench's input crosses its 50% point half-way along its ramp
    shift = benches.TIME_DELAY + vector.slew / kit.thresholds.span / 2 - vector.reference_time
    points = [time + shift for time in vector.times]
    if points[0] < 0:
        raise CcsError(f"{arc_label(cell.driver.name, output, arc.pin, when)}, output {edge}: the vector starts "
                       f"{picoseconds(-points[0])} before the bench's time zero")
    measures = [f"meas tran kz_v{k} find v({benches.node(cell, output)}) at={spice.number(point)}"
                for k, point in enumerate(points)]
    run = replace(run, stop=max(run.stop, kit.stop_time(points[-1] * 1.05)), measures=run.measures + measures,
                  expect=run.expect + tuple(f"kz_v{k}" for k in range(len(points))))
    return (("replay", edge, vector), run)


@dataclass
class Receiver:
    cell: str
    pin: str
    name: str
    slew: float
    library: float
    second: float

    @property
    def error(self):
        return (self.library - self.second) / self.second


def compare_receivers(library, cell, pin, slew, measured):
    """The four receiver tables of one pin at one of their index points against the second run's values."""
    found = []
    for name in RECEIVER_NAMES:
        slews, values = library.receiver_table(cell, pin, name)
        position = _index_of(slews, slew)
        if position is None:
            raise CcsError(f"{cell}/{pin} {name}: {picoseconds(slew)} is not a point of its index")
        if name not in measured:
            raise CcsError(f"{cell}/{pin}: the second run gave no {name}")
        found.append(Receiver(cell, pin, name, slew, float(values[position]), float(measured[name])))
    return found


def receiver_failures(receivers):
    return [f"{receiver.cell}/{receiver.pin} {receiver.name} at {picoseconds(receiver.slew)}: "
            f"{femtofarads(receiver.library)} in the library against {femtofarads(receiver.second)} from the "
            f"second run ({receiver.error:+.2%}, bound {RECEIVER_BOUND:.0%})"
            for receiver in receivers if not abs(receiver.error) <= RECEIVER_BOUND]


@dataclass
class SecondRuns:
    tails: list
    replays: list
    receivers: list


def second_runs(kit, corner, simulator, library, name, workers=None):
    """The ngspice comparisons of one cell. Each uses the first arc and side state of the cell: the tail
    resistance of a stage driver at the kit's middle reference slew between the two tail loads, for both
    output edges; the middle vector of both output edges replayed; and the four receiver tables of every
    input pin at the middle point of their index, against the receiver module's own second run."""
    cell = characterise.cells_of(kit, corner, [name])[0]
    arc = cell.arcs[0]
    state = arc.states[0]
    when = when_of(arc, state)
    slew = kit.reference_slews[len(kit.reference_slews) // 2]
    plan = []
    if not cell.driver.extra:
        plan += _tail_runs(kit, corner, library, cell, arc, state, slew, kit.tail_loads)
    plan += [_replay_run(kit, corner, library, cell, arc, state, edge) for edge in EDGES]
    bench = benches.bench(kit, corner, cell)
    try:
        results = simulator.run(bench, [run for _, run in plan], workers=workers)
    finally:
        simulator.release(bench)

    found = SecondRuns([], [], [])
    times = {}
    for (key, run), result in zip(plan, results):
        characterise.measure(result, corner, key[1])
        if key[0] == "tail":
            times[key[1:]] = result.values["t_tail"] - result.values["t_out"]
            continue
        _, edge, vector = key
        voltages = [result.values[f"kz_v{k}"] for k in range(len(vector.times))]
        worst, at = replay_error(vector, voltages, corner.vdd)
        found.replays.append(Replay(f"{arc_label(name, cell.driver.output, arc.pin, when)}, output {edge} at "
                                    f"{picoseconds(vector.slew)}, {femtofarads(vector.load)}", worst, at))
    if times:
        low, high = kit.tail_loads
        for edge in EDGES:
            lumped = (times[(edge, high)] - times[(edge, low)]) / (high - low) / math.log(5)
            read = tail_resistance(library, name, cell.driver.output, arc.pin, when, edge, slew, low, high)
            found.tails.append(Tail(name, arc.pin, when, edge, slew, low, high, read, lumped))

    for pin in cell.inputs:
        slews, _ = library.receiver_table(name, pin, RECEIVER_NAMES[0])
        point = slews[len(slews) // 2]
        measured = receivers.second_run(kit, corner, simulator, cell, pin, point)
        found.receivers += compare_receivers(library, name, pin, point, measured)
    return found


SECOND_RUN_ERRORS = (CcsError, LibertyError, KitError, spice.SpiceError, characterise.CharacteriseError,
                     receivers.ReceiverError)


def all_second_runs(kit, corner, library, names, folder, workers, cache=None):
    """second_runs of every named cell, up to workers cells at a time, each in one ngspice session of its own
    bench, so each cell loads the models once. Returns the outcome of every cell (its SecondRuns or the reason
    it stopped) and the runs' report."""

    def one(name):
        with spice.Simulator(kit, folder / name, workers=1, cache=cache) as simulator:
            try:
                outcome = second_runs(kit, corner, simulator, library, name, workers=1)
            except SECOND_RUN_ERRORS as problem:
                outcome = f"{name}: the second runs stopped: {problem}"
        return outcome, simulator.report

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(names)))) as pool:
        done = list(pool.map(one, names))
    report = spice.Report()
    for _, part in done:
        report.sessions += part.sessions
        report.simulated += part.simulated
        report.cached += part.cached
        report.seconds += part.seconds
        report.cpu_seconds += part.cpu_seconds
        report.results += part.results
    return [outcome for outcome, _ in done], report
