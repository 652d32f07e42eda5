import itertools
import math
import re
import sys
import time
from dataclasses import dataclass, field

import numpy as np

from . import liberty, receivers, spice
from .benches import (DELAY_POINT, SLEW_HIGH, SLEW_LOW, TIME_DELAY, bench, load_device, node, ramp, sense_device,
                      source_device, starting_loads, starting_slews, state_label)
from .kits import KitError
from .liberty import lookup

SETTLE_TIME_CONSTANTS = 6
SETTLE_MARGIN = 0.1e-9
INTRINSIC_DELAYS = 3
STEPS_PER_WINDOW = 2000
STEPS_PER_EDGE = 10
MIN_EDGE = 10e-12
# a build from the committed plan simulates one grid-cell centre in this many along each diagonal
CENTRE_SAMPLE = 6
CENTRE_SAMPLE_NOTE = f"the centres whose row and column sum to a multiple of {CENTRE_SAMPLE}"

# output current vectors
VECTOR_LEVELS = (0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 0.93,
                 0.95, 0.97, 0.98, 0.99)
BEFORE_KICK = (0.5, 0.25)
AFTER_KICK = (0.5, 0.25, 0.1)
RAMP_SHARE = 0.04
CHARGE_TOLERANCE = 0.05


class CharacteriseError(Exception):
    pass


# cell logic

def evaluate(function, values):
    """Value of a Liberty function written with ! & * | + ^ and parentheses, for pins at 0 or 1."""
    text = function
    for name in sorted(values, key=len, reverse=True):
        text = re.sub(rf"\b{re.escape(name)}\b", str(int(values[name])), text)
    if re.search(r"[A-Za-z_']", text):
        raise CharacteriseError(f"function {function!r} names a pin that the cell does not have")
    if re.search(r"[^01!&*|+^()\s]", text):
        raise CharacteriseError(f"cannot read function {function!r}")
    # bit 0 carries the logic value, so ~ serves as not
    text = text.replace("!", "~").replace("*", "&").replace("+", "|")
    try:
        return int(eval(text, {"__builtins__": {}})) & 1
    except SyntaxError:
        raise CharacteriseError(f"cannot read function {function!r}") from None


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    sense: str
    states: tuple
    function: str

    def output_edge(self, input_edge, state):
        low = evaluate(self.function, {**dict(state), self.pin: 0})
        high = evaluate(self.function, {**dict(state), self.pin: 1})
        rising = high > low if input_edge == "rise" else low > high
        return "rise" if rising else "fall"

    def input_edge(self, output_edge, state):
        return next(edge for edge in ("rise", "fall") if self.output_edge(edge, state) == output_edge)

    def state_sense(self, state):
        return "positive_unate" if self.output_edge("rise", state) == "rise" else "negative_unate"


def arcs(function, inputs, output, cell):
    """Every input pin that can switch the output, with the side states that sensitise it."""
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        states = []
        positive = negative = False
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low = evaluate(function, {**side, pin: 0})
            high = evaluate(function, {**side, pin: 1})
            if low != high:
                states.append(tuple(sorted(side.items())))
                positive |= high > low
                negative |= low > high
        if not states:
            continue
        sense = "non_unate" if positive and negative else "positive_unate" if positive else "negative_unate"
        found.append(Arc(cell, pin, output, sense, tuple(states), function))
    return found


def when(state):
    """Liberty's when and sdf_cond of a side state."""
    condition = "&".join(pin if value else f"!{pin}" for pin, value in state)
    sdf = " && ".join(f"{pin} == 1'b{value}" for pin, value in state)
    return condition, sdf


# cells and runs

@dataclass
class Cell:
    tag: str
    driver: object
    ports: tuple
    inputs: tuple
    slews: tuple
    loads: tuple
    arcs: list = field(default_factory=list)
    region: tuple = None
    vector_slews: tuple = ()
    vector_loads: tuple = ()

    def tables(self):
        """Every table key (pin, state, output edge); one state's arc has one table per output edge."""
        return [(arc, state, output_edge) for arc in self.arcs for state in arc.states for output_edge in ("rise", "fall")]


def cells_of(kit, corner, names=None):
    found = []
    for index, driver in enumerate(kit.drivers):
        if names and driver.name not in names:
            continue
        ports = kit.subckt_ports(driver.name)
        inputs = kit.input_pins(driver.name)
        if driver.output != kit.output_pin(driver.name):
            raise KitError(f"{driver.name}: output {driver.output} is not the signal output of its LEF and netlist")
        unknown = [port for port in ports if port not in inputs and port != driver.output and port not in kit.supplies]
        if unknown:
            raise KitError(f"{driver.name}: ports {unknown} are neither signal nor supply")
        region = None
        if not driver.extra:
            region = (min(kit.reference_slews), max(kit.reference_slews), kit.stage_loads[0],
                      max(kit.stage_loads[1], driver.stage_load_max))
        slews = starting_slews(kit)
        loads = starting_loads(kit, driver)
        cell = Cell(f"c{index}", driver, ports, inputs, slews, loads, region=region, vector_slews=slews,
                    vector_loads=loads)
        cell.arcs = arcs(driver.function, inputs, driver.output, driver.name)
        if not cell.arcs:
            raise CharacteriseError(f"{driver.name}: no input switches {driver.output}")
        found.append(cell)
    if names:
        missing = set(names) - {cell.driver.name for cell in found}
        if missing:
            raise KitError(f"kit {kit.name} has no driver {', '.join(sorted(missing))}")
    return found


def run_name(cell, arc, state, edge, slew, load):
    return f"{cell.driver.name}.{arc.pin}.{state_label(state)}.{edge}.s{slew * 1e12:.6g}p.c{load * 1e15:.6g}f"


def substituted(value):
    """A value as ngspice writes it into a command through $&, to six significant digits."""
    return float(f"{value:.5E}")


def current_measures(cell, corner, output_edge, slew):
    """Measurements for an output current vector: the last crossing of every level, the output at the start
    of the input ramp and at its end, the extreme of the Miller kick and a few times around it, and the
    charge through the sense source."""
    output = f"v({node(cell, cell.driver.output)})"
    rising = output_edge == "rise"
    lines = []
    for index, share in enumerate(VECTOR_LEVELS):
        level = share if rising else 1 - share
        lines.append(f"meas tran c_level{index:02d} when {output}={spice.number(level * corner.vdd)} "
                     f"{output_edge}=last")
    points = []
    for index, share in enumerate(BEFORE_KICK, 1):
        points += [f"let kz_before{index} = c_kick_time - {share} * (c_kick_time - {spice.number(TIME_DELAY)})",
                   f"meas tran c_before{index} find {output} at=$&kz_before{index}"]
    for index, share in enumerate(AFTER_KICK, 1):
        points += [f"let kz_after{index} = c_level00 - {share} * (c_level00 - c_kick_time)",
                   f"meas tran c_after{index} find {output} at=$&kz_after{index}"]
    text = spice.render("current.meas", output=output, start=spice.number(TIME_DELAY),
                        ramp_end=spice.number(TIME_DELAY + slew / (SLEW_HIGH - SLEW_LOW)),
                        levels="\n".join(lines), extreme="min" if rising else "max", points="\n".join(points),
                        sense=sense_device(cell), last=f"c_level{len(VECTOR_LEVELS) - 1:02d}")
    return text.strip().splitlines(), current_names()


def current_names():
    return tuple(["c_start", "c_ramp"] + [f"c_level{index:02d}" for index in range(len(VECTOR_LEVELS))]
                 + ["c_kick_time", "c_kick"] + [f"c_before{index}" for index in range(1, len(BEFORE_KICK) + 1)]
                 + [f"c_after{index}" for index in range(1, len(AFTER_KICK) + 1)] + ["c_charge"])


def arc_run(kit, corner, cell, arc, state, edge, slew, load, resistance=None, step_scale=1.0, intrinsic=0.0,
            suffix="", vectors=False):
    """One transient of an arc. Its window and largest step follow the output time constant and the
    intrinsic delay, estimated from the calibration runs (resistance, intrinsic) or, for those runs
    themselves, from the kit's weakest-drive guess. With vectors it also measures the output current."""
    alters = {load_device(cell): load}
    side = dict(state)
    for pin in cell.inputs:
        if pin == arc.pin:
            start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
        else:
            start = end = corner.vdd * side[pin]
        alters[source_device(cell, pin)] = ramp(start, end, slew)
    full = slew / (SLEW_HIGH - SLEW_LOW)
    if resistance is None:
        stop = TIME_DELAY + full + 1e-9 + SETTLE_TIME_CONSTANTS * kit.settle_resistance * load
        largest_step = stop / STEPS_PER_WINDOW
    else:
        constant = resistance * load
        stop = (TIME_DELAY + full + SETTLE_MARGIN + INTRINSIC_DELAYS * intrinsic
                + SETTLE_TIME_CONSTANTS * 2 * constant)
        # the output edge can be much faster than a slow input ramp, so only the output sets the step
        largest_step = (MIN_EDGE + math.log(4) * constant) / STEPS_PER_EDGE
    measures = spice.render("arc.meas", input=node(cell, arc.pin), output=node(cell, cell.driver.output),
                            middle=spice.number(DELAY_POINT * corner.vdd), low=spice.number(SLEW_LOW * corner.vdd),
                            high=spice.number(SLEW_HIGH * corner.vdd), start=spice.number(TIME_DELAY / 2),
                            end=spice.number(0.999 * stop), stop=spice.number(stop), source=node(cell, arc.pin))
    lines = measures.strip().splitlines()
    expect = ("t_in", "t_out", "t_low", "t_high", "v_start", "v_end", "q_in")
    if vectors:
        extra, names = current_measures(cell, corner, arc.output_edge(edge, state), slew)
        lines += extra
        expect += names
    return spice.Run(run_name(cell, arc, state, edge, slew, load) + suffix, {}, stop, largest_step * step_scale,
                     lines, expect, alters)


@dataclass
class Point:
    delay: float
    slew: float
    charge: float
    vector: object = None


def measure(result, corner, output_edge):
    """Delay, 20-80 slew and input charge of one run, after checking that the output went rail to rail."""
    values = result.values
    start_rail, end_rail = (0.0, corner.vdd) if output_edge == "rise" else (corner.vdd, 0.0)
    margin = 0.02 * corner.vdd
    if abs(values["v_start"] - start_rail) > margin:
        raise CharacteriseError(f"{result.name}: output starts at {values['v_start']:.4g} V, not at {start_rail} V")
    if abs(values["v_end"] - end_rail) > margin:
        raise CharacteriseError(f"{result.name}: output ends at {values['v_end']:.4g} V, not at {end_rail} V; "
                                "it did not settle in the run's window")
    delay = values["t_out"] - values["t_in"]
    slew = abs(values["t_high"] - values["t_low"])
    return Point(delay, slew, values["q_in"])


def current_vector(result, corner, output_edge, slew, load):
    """The output current of one run as a Liberty vector. Between consecutive boundaries (the input's
    start, times around the Miller kick, then the level crossings) the current is the mean that the load
    took there, its capacitance times the voltage step over the time. ngspice's trapezoidal rule makes the
    sense source's current alternate from step to step, so a sampled current would not integrate back to
    the run's own waveform. Each mean is held across its interval after a short linear step from the one
    before, so the vector integrated into the load meets every boundary's voltage."""
    values = result.values
    missing = [name for name in ("t_in",) + current_names() if name not in values]
    if missing:
        raise CharacteriseError(f"{result.name}: no current measurement {', '.join(missing)}")
    sign, rail = (1.0, 0.0) if output_edge == "rise" else (-1.0, corner.vdd)
    first = values["c_level00"]
    kick = values["c_kick_time"]
    start = TIME_DELAY
    before = [(start + slew / (SLEW_HIGH - SLEW_LOW), values["c_ramp"]), (kick, values["c_kick"])]
    before += [(substituted(kick - share * (kick - start)), values[f"c_before{index}"])
               for index, share in enumerate(BEFORE_KICK, 1)]
    before += [(substituted(first - share * (first - kick)), values[f"c_after{index}"])
               for index, share in enumerate(AFTER_KICK, 1)]
    # points closer than this to a boundary already kept carry no charge worth a mean of their own
    gap = 1e-3 * (first - start)
    bounds = [(start, values["c_start"])]
    for time, voltage in sorted(before):
        if bounds[-1][0] + gap < time < first - gap:
            bounds.append((time, voltage))
    bounds += [(values[f"c_level{index:02d}"], rail + sign * share * corner.vdd)
               for index, share in enumerate(VECTOR_LEVELS)]
    # the vector starts at the last boundary at which the output still holds its first value, because
    # OpenSTA's inversion of the integrated vector divides zero by zero where the first interval has no charge
    while bounds[1][1] == bounds[0][1]:
        del bounds[0]
    times = np.array([time for time, _ in bounds])
    voltages = np.array([voltage for _, voltage in bounds])
    steps = np.diff(times)
    if not (steps > 0).all():
        where = int(np.argmin(steps))
        raise CharacteriseError(f"{result.name}: current vector boundary {where + 2} at "
                                f"{times[where + 1] * 1e12:.6g} ps does not follow boundary {where + 1} at "
                                f"{times[where] * 1e12:.6g} ps")
    expected = load * (voltages[-1] - voltages[0])
    if abs(values["c_charge"] - expected) > CHARGE_TOLERANCE * abs(expected):
        raise CharacteriseError(f"{result.name}: the sense source passed {values['c_charge'] * 1e15:.6g} fC into the "
                                f"load, not the {expected * 1e15:.6g} fC of its voltage step")
    charges = load * np.diff(voltages)
    held = charges[0] / steps[0]
    knots, currents = [times[0]], [held]
    for index in range(1, len(charges)):
        # the step to the next mean takes a little of its interval, and the level held after it makes up the
        # step's charge, so the charge at every boundary stays the run's
        ramp = RAMP_SHARE * min(steps[index - 1], steps[index])
        previous = held
        held = (charges[index] - previous * ramp / 2) / (steps[index] - ramp / 2)
        knots += [times[index], times[index] + ramp]
        currents += [previous, held]
    knots.append(times[-1])
    currents.append(held)
    return liberty.Vector(slew, load, values["t_in"], tuple(float(value) for value in knots),
                          tuple(float(value) for value in currents))


@dataclass
class Budget:
    """How far an interpolated table value may lie from ngspice at a grid-cell centre. Inside the range
    that stage pairs reach the stage bound's table share holds (1.5% or 0.6 ps); elsewhere half of the
    specification's 5% or 2 ps, so signoff's check between grid points keeps a margin there."""
    fraction: float = 0.015
    floor: float = 0.6e-12
    outside_fraction: float = 0.025
    outside_floor: float = 1.0e-12
    max_points: int = 20

    def allowed(self, reference, inside=True):
        if inside:
            return max(self.fraction * abs(reference), self.floor)
        return max(self.outside_fraction * abs(reference), self.outside_floor)


def inside(cell, row, column):
    """Whether grid cell (row, column) overlaps the range of input slew and load that stage pairs reach."""
    if cell.region is None:
        return False
    slew_low, slew_high, load_low, load_high = cell.region
    return (cell.slews[row] <= slew_high and cell.slews[row + 1] >= slew_low
            and cell.loads[column] <= load_high and cell.loads[column + 1] >= load_low)


class Measurements:
    """ngspice points of one cell's bench, simulated on demand and kept for the whole characterisation."""

    def __init__(self, kit, corner, simulator, deck, workers=None):
        self.kit = kit
        self.corner = corner
        self.simulator = simulator
        self.deck = deck
        self.workers = workers
        self.points = {}
        self.resistance = {}
        self.intrinsic = {}
        self.planned = 0

    def _run(self, runs):
        self.planned += len(runs)
        return self.simulator.run(self.deck, runs, workers=self.workers)

    def calibrate(self, cell):
        """Output resistance and intrinsic delay of every arc, state and edge, from one run at the fastest
        slew and largest load and one at the fastest slew and smallest load."""
        plan = []
        for arc in cell.arcs:
            for state in arc.states:
                for edge in ("rise", "fall"):
                    plan.append(((cell, arc, state, edge, cell.slews[0], cell.loads[-1]), ".calibration"))
                    plan.append(((cell, arc, state, edge, cell.slews[0], cell.loads[0]), ".intrinsic"))
        runs = [arc_run(self.kit, self.corner, *entry, suffix=suffix) for entry, suffix in plan]
        for ((cell, arc, state, edge, slew, load), suffix), result in zip(plan, self._run(runs)):
            point = measure(result, self.corner, arc.output_edge(edge, state))
            if suffix == ".calibration":
                self.resistance[(cell.tag, arc.pin, state, edge)] = point.slew / (math.log(4) * load)
            else:
                self.intrinsic[(cell.tag, arc.pin, state, edge)] = max(point.delay, 0.0)

    def need(self, requests):
        wanted = []
        seen = set()
        for cell, arc, state, edge, slew, load in requests:
            key = (cell.tag, arc.pin, state, edge, slew, load)
            if key in self.points or key in seen:
                continue
            seen.add(key)
            wanted.append((key, (cell, arc, state, edge, slew, load)))
        if not wanted:
            return
        runs = [arc_run(self.kit, self.corner, *request, resistance=self.resistance[key[:4]],
                        intrinsic=self.intrinsic[key[:4]], vectors=records_current(*request))
                for key, request in wanted]
        for (key, (cell, arc, state, edge, slew, load)), result in zip(wanted, self._run(runs)):
            output_edge = arc.output_edge(edge, state)
            point = measure(result, self.corner, output_edge)
            if records_current(cell, arc, state, edge, slew, load):
                point.vector = current_vector(result, self.corner, output_edge, slew, load)
            self.points[key] = point

    def point(self, cell, arc, state, output_edge, slew, load):
        """The simulated point of one state's table: the input edge that gives the output edge there."""
        edge = arc.input_edge(output_edge, state)
        key = (cell.tag, arc.pin, state, edge, slew, load)
        if key not in self.points:
            raise CharacteriseError(f"{cell.driver.name}: arc {arc.pin} ({state_label(state)}) has no {output_edge} "
                                    f"run at {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF")
        return self.points[key]


def records_current(cell, arc, state, edge, slew, load):
    """Whether a run records the output current: only on the starting grid, which refinement only adds to."""
    return slew in cell.vector_slews and load in cell.vector_loads


def _requests(cell, slews, loads):
    for arc in cell.arcs:
        for state in arc.states:
            for edge in ("rise", "fall"):
                for slew in slews:
                    for load in loads:
                        yield cell, arc, state, edge, slew, load


def _tables(measurements, cell):
    tables = {}
    for arc, state, output_edge in cell.tables():
        delay = np.empty((len(cell.slews), len(cell.loads)))
        slew = np.empty_like(delay)
        for row, input_slew in enumerate(cell.slews):
            for column, load in enumerate(cell.loads):
                point = measurements.point(cell, arc, state, output_edge, input_slew, load)
                delay[row, column] = point.delay
                slew[row, column] = point.slew
        found = []
        for input_slew in cell.vector_slews:
            for load in cell.vector_loads:
                point = measurements.point(cell, arc, state, output_edge, input_slew, load)
                if point.vector is None:
                    raise CharacteriseError(f"{cell.driver.name}: arc {arc.pin} ({state_label(state)}) has no "
                                            f"{output_edge} current vector at {input_slew * 1e12:.4g} ps, "
                                            f"{load * 1e15:.4g} fF")
                found.append(point.vector)
        tables[(arc.pin, state, output_edge)] = {"delay": delay, "slew": slew, "vectors": found}
    return tables


def _centres(cell):
    slews = [(a + b) / 2 for a, b in zip(cell.slews, cell.slews[1:])]
    loads = [(a + b) / 2 for a, b in zip(cell.loads, cell.loads[1:])]
    return slews, loads


def sampled_centres(cell):
    """The grid cells whose centres a build from a committed plan simulates: those whose row and column
    indices sum to a multiple of CENTRE_SAMPLE, so every row and every column of the index keeps some."""
    centre_slews, centre_loads = _centres(cell)
    return [(row, column) for row in range(len(centre_slews)) for column in range(len(centre_loads))
            if (row + column) % CENTRE_SAMPLE == 0]


def _centre_errors(measurements, cell, tables, budget, picked=None):
    """Interpolation error at the centre of every grid cell of every table (or of the picked ones), as a
    share of what the budget allows there."""
    found = []
    centre_slews, centre_loads = _centres(cell)
    picked = set(picked) if picked is not None else None
    for arc, state, output_edge in cell.tables():
        table = tables[(arc.pin, state, output_edge)]
        for row, slew in enumerate(centre_slews):
            for column, load in enumerate(centre_loads):
                if picked is not None and (row, column) not in picked:
                    continue
                point = measurements.point(cell, arc, state, output_edge, slew, load)
                stage = inside(cell, row, column)
                for kind in ("delay", "slew"):
                    reference = getattr(point, kind)
                    value, _ = lookup(cell.slews, cell.loads, table[kind], slew, load)
                    found.append({"pin": arc.pin, "state": state, "edge": output_edge, "kind": kind, "row": row,
                                  "column": column, "stage": stage, "error": value - reference,
                                  "reference": reference,
                                  "ratio": abs(value - reference) / budget.allowed(reference, stage)})
    return found


def table_name(error):
    """The table and state of a centre error, as pin, state and Liberty table name."""
    table = f"cell_{error['edge']}" if error["kind"] == "delay" else f"{error['edge']}_transition"
    return f"{error['pin']} ({state_label(error['state'])}) {table}"


def _axis_points(cell, error):
    """Midpoints of the failing cell's edges, along the slew axis and along the load axis."""
    row, column = error["row"], error["column"]
    slew_middle = (cell.slews[row] + cell.slews[row + 1]) / 2
    load_middle = (cell.loads[column] + cell.loads[column + 1]) / 2
    along_slew = [(slew_middle, cell.loads[column]), (slew_middle, cell.loads[column + 1])]
    along_load = [(cell.slews[row], load_middle), (cell.slews[row + 1], load_middle)]
    return along_slew, along_load


def _arc(cell, pin):
    return next(arc for arc in cell.arcs if arc.pin == pin)


def _axis_errors(measurements, cell, tables, error, budget):
    """Interpolation error along each axis alone, as a share of the budget."""
    arc = _arc(cell, error["pin"])
    table = tables[(error["pin"], error["state"], error["edge"])][error["kind"]]

    def worst(points):
        ratios = []
        for slew, load in points:
            point = measurements.point(cell, arc, error["state"], error["edge"], slew, load)
            reference = getattr(point, error["kind"])
            value, _ = lookup(cell.slews, cell.loads, table, slew, load)
            ratios.append(abs(value - reference) / budget.allowed(reference, error["stage"]))
        return max(ratios)

    along_slew, along_load = _axis_points(cell, error)
    return worst(along_slew), worst(along_load)


def _progress(cell, step, measurements, started):
    print(f"  {cell.driver.name}: {step}, grid {len(cell.slews)} x {len(cell.loads)}, "
          f"{measurements.planned} runs planned, {len(measurements.points)} points done, "
          f"{time.monotonic() - started:.0f} s", flush=True)
    sys.stdout.flush()


def refine(measurements, cell, budget):
    """Add index points until every grid-cell centre of every table is within the budget, or the point
    count is spent."""
    started = time.monotonic()
    added = {"slew": 0, "load": 0}
    measurements.calibrate(cell)
    passes = 0
    while True:
        passes += 1
        measurements.need(_requests(cell, cell.slews, cell.loads))
        _progress(cell, f"pass {passes} grid", measurements, started)
        centre_slews, centre_loads = _centres(cell)
        measurements.need(_requests(cell, centre_slews, centre_loads))
        _progress(cell, f"pass {passes} centres", measurements, started)
        tables = _tables(measurements, cell)
        errors = _centre_errors(measurements, cell, tables, budget)
        failing = [error for error in errors if error["ratio"] > 1]
        if not failing:
            return tables, errors, added, []
        requests = []
        for error in failing:
            arc = _arc(cell, error["pin"])
            edge = arc.input_edge(error["edge"], error["state"])
            requests += [(cell, arc, error["state"], edge, slew, load)
                         for points in _axis_points(cell, error) for slew, load in points]
        measurements.need(requests)
        split_slews, split_loads = {}, {}
        for error in failing:
            row, column = error["row"], error["column"]
            slew_error, load_error = _axis_errors(measurements, cell, tables, error, budget)
            if slew_error >= load_error or slew_error > 1:
                split_slews[row] = max(split_slews.get(row, 0), error["ratio"])
            if load_error > slew_error or load_error > 1:
                split_loads[column] = max(split_loads.get(column, 0), error["ratio"])

        # the worst intervals are split first while the point count allows
        split_slews = sorted(split_slews, key=split_slews.get, reverse=True)[:budget.max_points - len(cell.slews)]
        split_loads = sorted(split_loads, key=split_loads.get, reverse=True)[:budget.max_points - len(cell.loads)]
        if not split_slews and not split_loads:
            return tables, errors, added, failing
        added["tables"] = added.get("tables", set()) | {table_name(error) for error in failing}
        cell.slews = tuple(sorted(set(cell.slews) | {centre_slews[row] for row in split_slews}))
        cell.loads = tuple(sorted(set(cell.loads) | {centre_loads[column] for column in split_loads}))
        added["slew"] += len(split_slews)
        added["load"] += len(split_loads)


def check_plan(measurements, cell, budget):
    """The tables of a committed plan's index, with the sampled centres checked against the budget and no
    point added."""
    started = time.monotonic()
    measurements.calibrate(cell)
    measurements.need(_requests(cell, cell.slews, cell.loads))
    _progress(cell, "plan grid", measurements, started)
    centre_slews, centre_loads = _centres(cell)
    picked = sampled_centres(cell)
    measurements.need((cell, arc, state, edge, centre_slews[row], centre_loads[column])
                      for arc in cell.arcs for state in arc.states for edge in ("rise", "fall")
                      for row, column in picked)
    _progress(cell, f"{len(picked)} sampled centres", measurements, started)
    tables = _tables(measurements, cell)
    errors = _centre_errors(measurements, cell, tables, budget, picked)
    return tables, errors, {"slew": 0, "load": 0}, [error for error in errors if error["ratio"] > 1]


def receiver_tables(kit, corner, simulator, cell):
    """The receiver capacitance tables of every input pin of the cell; a failed measurement stops the build."""
    try:
        return receivers.measure(kit, corner, simulator, cell)
    except (receivers.ReceiverError, spice.SpiceError) as problem:
        raise CharacteriseError(f"{cell.driver.name}: receiver capacitance failed: {problem}") from None


def characterise(kit, corner, simulator, names=None, budget=None, receivers=True, plan=None, refined=True):
    """Delay and slew tables and output current vectors of every arc and side state, pin capacitance and
    receiver capacitance, for the named drivers. With a plan every cell starts from its committed index; a
    refined build then adds points where a centre misses the budget, and a build from the plan alone
    checks the sampled centres and adds none. Each cell has a bench of its own and runs in every session in
    turn, so no core waits on the largest cell."""
    budget = budget or Budget()
    library = []
    for cell in cells_of(kit, corner, names):
        # pin capacitance is read at the middle of the starting grid, whatever index the cell ends with
        charge_slew = cell.slews[len(cell.slews) // 2]
        charge_load = cell.loads[len(cell.loads) // 2]
        if plan is not None:
            apply_plan(cell, plan)
        deck = bench(kit, corner, cell)
        measurements = Measurements(kit, corner, simulator, deck)
        planned = (tuple(cell.slews), tuple(cell.loads))
        pins = None
        try:
            if refined:
                tables, errors, added, failing = refine(measurements, cell, budget)
            else:
                tables, errors, added, failing = check_plan(measurements, cell, budget)
            # the receiver runs share the cell's bench, so its sessions are kept for them
            if receivers:
                pins = receiver_tables(kit, corner, simulator, cell)
        finally:
            simulator.release(deck)
        capacitance = {}
        for pin in cell.inputs:
            arc = _arc(cell, pin)
            for edge in ("rise", "fall"):
                charges = [abs(measurements.points[(cell.tag, pin, state, edge, charge_slew, charge_load)].charge)
                           for state in arc.states]
                capacitance[(pin, edge)] = max(charges) / corner.vdd
        library.append({"cell": cell, "capacitance": capacitance, "tables": tables, "centre_errors": errors,
                        "added": added, "failing": failing, "runs": measurements.planned, "receivers": pins,
                        "planned": planned})
    return library


# characterisation plans

PLAN_AXES = ("input_net_transition", "total_output_net_capacitance")


def plan_lines(kit, corner, library, command):
    """The committed plan of a build: every cell's index points, in seconds and farads, exactly as written."""
    lines = [f"# generated by {command}; the index points of every cell's tables at corner {corner.name}, "
             "in seconds and farads", "cell,axis,points"]
    for entry in library:
        cell = entry["cell"]
        for axis, points in zip(PLAN_AXES, (cell.slews, cell.loads)):
            lines.append(f"{cell.driver.name},{axis},{' '.join(repr(float(value)) for value in points)}")
    return lines


def read_plan(path, kit):
    """A committed plan as {cell: (slews, loads)}. A missing file, an unknown cell, a missing axis or a
    point that is not a positive, rising number fails by file and line."""
    if not path.is_file():
        raise CharacteriseError(f"missing characterisation plan {path}; run make plan")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by ") or lines[1:2] != ["cell,axis,points"]:
        raise CharacteriseError(f"{path}: not a characterisation plan (no generator line and header)")
    known = {driver.name for driver in kit.drivers}
    found = {}
    for number, line in enumerate(lines[2:], 3):
        parts = line.split(",")
        if len(parts) != 3 or parts[1] not in PLAN_AXES:
            raise CharacteriseError(f"{path}:{number}: cannot read {line!r}")
        name, axis, text = parts
        if name not in known:
            raise CharacteriseError(f"{path}:{number}: kit {kit.name} has no driver {name}")
        try:
            points = tuple(float(item) for item in text.split())
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: {text!r} holds a point that is not a number") from None
        if len(points) < 2 or not all(math.isfinite(value) and value > 0 for value in points) \
                or any(b <= a for a, b in zip(points, points[1:])):
            raise CharacteriseError(f"{path}:{number}: the {axis} points of {name} are not two or more positive "
                                    "rising numbers")
        axes = found.setdefault(name, {})
        if axis in axes:
            raise CharacteriseError(f"{path}:{number}: {name} {axis} is listed twice")
        axes[axis] = points
    plan = {}
    for name, axes in found.items():
        missing = [axis for axis in PLAN_AXES if axis not in axes]
        if missing:
            raise CharacteriseError(f"{path}: {name} has no {' or '.join(missing)} points")
        plan[name] = tuple(axes[axis] for axis in PLAN_AXES)
    return plan


def apply_plan(cell, plan):
    """Give the cell its committed index. The starting grid carries the current vectors, so the plan must
    hold every one of its points."""
    name = cell.driver.name
    if name not in plan:
        raise CharacteriseError(f"the characterisation plan has no cell {name}; run make plan")
    slews, loads = plan[name]
    missing = [value for value in cell.vector_slews if value not in slews]
    missing += [value for value in cell.vector_loads if value not in loads]
    if missing:
        raise CharacteriseError(f"the plan of {name} lacks {len(missing)} points of the starting grid "
                                f"(first {missing[0]:.6g}); run make plan")
    cell.slews, cell.loads = slews, loads


def stale_tables(library):
    """The cells and tables whose committed plan a refined build had to add points to."""
    found = []
    for entry in library:
        cell = entry["cell"]
        if (tuple(cell.slews), tuple(cell.loads)) == entry["planned"]:
            continue
        tables = sorted(entry["added"].get("tables", ())) or ["its tables"]
        found.append(f"{cell.driver.name} (grid {len(entry['planned'][0])} x {len(entry['planned'][1])} planned, "
                     f"{len(cell.slews)} x {len(cell.loads)} refined; {', '.join(tables)})")
    return found


# Liberty

_PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell",
             "VDD": "primary_power", "VSS": "primary_ground"}


def library_name(kit, corner):
    return f"kozeff_{kit.name}_{corner.name}"


def cell_model(kit, entry):
    """The Liberty view of one characterised cell. An arc that more than one side state sensitises gets a
    timing group per state with its when and sdf_cond, and none without, so case analysis leaves exactly
    that state's arc enabled."""
    cell = entry["cell"]
    timings = []
    for arc in cell.arcs:
        for state in arc.states:
            tables = {}
            currents = {}
            for output_edge in ("rise", "fall"):
                table = entry["tables"][(arc.pin, state, output_edge)]
                tables[f"cell_{output_edge}"] = table["delay"]
                tables[f"{output_edge}_transition"] = table["slew"]
                currents[output_edge] = table["vectors"]
            condition, sdf = when(state) if len(arc.states) > 1 else (None, None)
            timings.append(liberty.TimingModel(arc.pin, arc.state_sense(state), condition, sdf, tables, currents))
    inputs = tuple((pin, entry["capacitance"][(pin, "rise")], entry["capacitance"][(pin, "fall")])
                   for pin in cell.inputs)
    pg_pins = tuple((port, _PG_TYPES[port]) for port in cell.ports if port in kit.supplies)
    return liberty.CellModel(cell.driver.name, kit.macro(cell.driver.name).area, pg_pins, inputs, cell.driver.output,
                             cell.driver.function, cell.slews, cell.loads, timings, entry.get("receivers"))


def write_liberty(kit, corner, library, path, command):
    model = liberty.LibraryModel(
        library_name(kit, corner), corner.name, corner.vdd, corner.temp, dict(kit.supplies),
        [cell_model(kit, entry) for entry in library],
        f"generated by kozeff ({command}) from ngspice runs of the kit's cell netlist {kit.library};\n"
        "   no value in it is taken from a shipped Liberty file")
    return liberty.write(model, path)


def sample(text, cell):
    """The library's header and templates with one of its cells."""
    start = re.search(rf"^  cell \({re.escape(cell)}\) {{$", text, re.M)
    if not start:
        raise CharacteriseError(f"the library has no cell {cell}")
    first = re.search(r"^  cell \(", text, re.M)
    end = re.search(r"^  }$", text[start.start():], re.M)
    return text[:first.start()] + text[start.start():start.start() + end.end()] + "\n}\n"


def one_slew_of_vectors(text):
    """The text with the output current vectors of one input slew only, the middle one of those written,
    and that slew as written (in the library's time unit)."""
    pattern = re.compile(r"^( *)vector \(.*?\) \{\n.*?^\1\}\n", re.M | re.S)

    def slew(block):
        found = re.search(r'index_1 \("([^"]*)"\)', block)
        if not found:
            raise CharacteriseError("a current vector of the sample has no index_1")
        return found[1]

    slews = sorted({slew(match[0]) for match in pattern.finditer(text)}, key=float)
    if not slews:
        raise CharacteriseError("the sample holds no current vector")
    kept = slews[len(slews) // 2]
    return pattern.sub(lambda match: match[0] if slew(match[0]) == kept else "", text), kept


def left_out(library, listed):
    """Split the library into the cells that keep the interpolation budget and those that miss it. A cell
    that misses is left out of the written library and must stand in the open items as
    kozeff:interpolation:CELL with its error; one that is not listed fails the build."""
    kept, missed, unlisted = [], [], []
    for entry in library:
        if not entry["failing"]:
            kept.append(entry)
            continue
        worst = max(entry["failing"], key=lambda error: error["ratio"])
        name = entry["cell"].driver.name
        missed.append(f"{name}: {len(entry['failing'])} centres over the budget, worst {worst['kind']} {worst['pin']} "
                      f"{worst['edge']} {worst['error'] * 1e12:+.3f} ps ({worst['ratio']:.2f} of the budget)")
        if f"kozeff:interpolation:{name}" not in listed:
            unlisted.append(name)
    return kept, missed, unlisted
