import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice
from .liberty import lookup
from .kits import KitError

SLEW_LOW = 0.2
SLEW_HIGH = 0.8
DELAY_POINT = 0.5
GRID_POINTS = 8
TIME_DELAY = 50e-12
SETTLE_TIME_CONSTANTS = 6
STEPS_PER_WINDOW = 2000
STEPS_PER_EDGE = 10
MIN_EDGE = 10e-12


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


# benches

@dataclass
class Cell:
    tag: str
    driver: object
    ports: tuple
    inputs: tuple
    slews: tuple
    loads: tuple
    arcs: list = field(default_factory=list)


def grid(low, high, count):
    return tuple(float(value) for value in np.geomspace(low, high, count))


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
        cell = Cell(f"c{index}", driver, ports, inputs,
                    grid(*kit.slew_range, GRID_POINTS), grid(kit.load_min, driver.load_max, GRID_POINTS))
        cell.arcs = arcs(driver.function, inputs, driver.output, driver.name)
        if not cell.arcs:
            raise CharacteriseError(f"{driver.name}: no input switches {driver.output}")
        found.append(cell)
    if names:
        missing = set(names) - {cell.driver.name for cell in found}
        if missing:
            raise KitError(f"kit {kit.name} has no driver {', '.join(sorted(missing))}")
    return found


def node(cell, pin):
    return f"{cell.tag}_{pin}"


def bench(kit, corner, cells):
    instances = []
    defaults = {"vdd": corner.vdd, "tdelay": TIME_DELAY}
    for cell in cells:
        nets = []
        for port in cell.ports:
            supply = kit.supplies.get(port)
            nets.append("vdd" if supply == "vdd" else "0" if supply == "gnd" else node(cell, port))
        sources = []
        for pin in cell.inputs:
            sources.append(spice.render("input_ramp.sp", tag=cell.tag, pin=pin).strip())
            defaults[f"{cell.tag}_{pin}_from"] = 0.0
            defaults[f"{cell.tag}_{pin}_to"] = 0.0
        defaults[f"slew_{cell.tag}"] = cell.slews[0]
        defaults[f"cload_{cell.tag}"] = cell.loads[0]
        instances.append(spice.render("cell_instance.sp", tag=cell.tag, cell=cell.driver.name, ports=" ".join(nets),
                                      sources="\n".join(sources), output=node(cell, cell.driver.output)).rstrip())
    body = spice.render("cells.sp", kit=kit.name, corner=corner.name, models="\n".join(kit.models(corner)),
                        netlist=kit.path(kit.netlist), temp=spice.number(corner.temp), instances="\n".join(instances))
    return spice.Bench(f"cells_{kit.name}_{corner.name}", kit, corner, body, defaults)


def run_name(cell, arc, state, edge, slew, load):
    side = "".join(f"{pin}{value}" for pin, value in state) or "none"
    return f"{cell.driver.name}.{arc.pin}.{side}.{edge}.s{slew * 1e12:.6g}p.c{load * 1e15:.6g}f"


def arc_run(kit, corner, cell, arc, state, edge, slew, load, resistance=None, step_scale=1.0):
    """One transient of an arc. Its window and largest step follow the output time constant, estimated
    from the calibration run (resistance) or, for that run itself, from the kit's weakest-drive guess."""
    params = {f"slew_{cell.tag}": slew, f"cload_{cell.tag}": load}
    side = dict(state)
    for pin in cell.inputs:
        if pin == arc.pin:
            start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
        else:
            start = end = corner.vdd * side[pin]
        params[f"{cell.tag}_{pin}_from"] = start
        params[f"{cell.tag}_{pin}_to"] = end
    full = slew / (SLEW_HIGH - SLEW_LOW)
    if resistance is None:
        stop = TIME_DELAY + full + 1e-9 + SETTLE_TIME_CONSTANTS * kit.settle_resistance * load
        largest_step = stop / STEPS_PER_WINDOW
    else:
        constant = resistance * load
        stop = TIME_DELAY + full + 0.5e-9 + SETTLE_TIME_CONSTANTS * 2 * constant
        # the output edge can be much faster than a slow input ramp, so only the output sets the step
        largest_step = (MIN_EDGE + math.log(4) * constant) / STEPS_PER_EDGE
    measures = spice.render("arc.meas", input=node(cell, arc.pin), output=node(cell, cell.driver.output),
                            middle=spice.number(DELAY_POINT * corner.vdd), low=spice.number(SLEW_LOW * corner.vdd),
                            high=spice.number(SLEW_HIGH * corner.vdd), start=spice.number(TIME_DELAY / 2),
                            end=spice.number(0.999 * stop), stop=spice.number(stop), source=node(cell, arc.pin))
    return spice.Run(run_name(cell, arc, state, edge, slew, load), params, stop, largest_step * step_scale,
                     measures.strip().splitlines(), ("t_in", "t_out", "t_low", "t_high", "v_start", "v_end", "q_in"))


@dataclass
class Point:
    delay: float
    slew: float
    charge: float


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


@dataclass
class Budget:
    """How far an interpolated table value may lie from ngspice at a grid-cell centre."""
    fraction: float = 0.015
    floor: float = 0.6e-12
    max_points: int = 20

    def allowed(self, reference):
        return max(self.fraction * abs(reference), self.floor)


class Measurements:
    """ngspice points of one bench, simulated on demand and kept for the whole characterisation."""

    def __init__(self, kit, corner, simulator, deck):
        self.kit = kit
        self.corner = corner
        self.simulator = simulator
        self.deck = deck
        self.points = {}
        self.resistance = {}

    def calibrate(self, cell):
        """Output resistance of every arc, state and edge from one run at the fastest slew and largest load."""
        plan = [(cell, arc, state, edge, cell.slews[0], cell.loads[-1])
                for arc in cell.arcs for state in arc.states for edge in ("rise", "fall")]
        runs = [arc_run(self.kit, self.corner, *entry) for entry in plan]
        for (cell, arc, state, edge, slew, load), result in zip(plan, self.simulator.run(self.deck, runs)):
            point = measure(result, self.corner, arc.output_edge(edge, state))
            self.resistance[(cell.tag, arc.pin, state, edge)] = point.slew / (math.log(4) * load)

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
        runs = [arc_run(self.kit, self.corner, *request, resistance=self.resistance[key[:4]]) for key, request in wanted]
        for (key, (cell, arc, state, edge, slew, load)), result in zip(wanted, self.simulator.run(self.deck, runs)):
            self.points[key] = measure(result, self.corner, arc.output_edge(edge, state))

    def cases(self, cell, arc, output_edge, slew, load):
        """The simulated side states and input edges that give this output edge at one point."""
        found = []
        for state in arc.states:
            for edge in ("rise", "fall"):
                key = (cell.tag, arc.pin, state, edge, slew, load)
                if arc.output_edge(edge, state) == output_edge and key in self.points:
                    found.append(((state, edge), self.points[key]))
        if not found:
            raise CharacteriseError(f"{cell.driver.name}: arc {arc.pin} has no {output_edge} run at "
                                    f"{slew * 1e12:.4g} ps, {load * 1e15:.4g} fF")
        return found

    def slowest(self, cell, arc, output_edge, slew, load):
        """The table's entry: the largest delay and the largest slew over the side states, each on its own,
        so neither table jumps where another state becomes the slowest."""
        points = [point for _, point in self.cases(cell, arc, output_edge, slew, load)]
        return Point(max(point.delay for point in points), max(point.slew for point in points), 0.0)

    def worst_cases(self, cell, arc, slew, load):
        """The states and edges that give the largest delay or slew for either output edge at one point."""
        found = set()
        for output_edge in ("rise", "fall"):
            cases = self.cases(cell, arc, output_edge, slew, load)
            found.add(max(cases, key=lambda case: case[1].delay)[0])
            found.add(max(cases, key=lambda case: case[1].slew)[0])
        return found


def _requests(cell, slews, loads):
    for arc in cell.arcs:
        for state in arc.states:
            for edge in ("rise", "fall"):
                for slew in slews:
                    for load in loads:
                        yield cell, arc, state, edge, slew, load


def _inner_requests(measurements, cell, points):
    """Runs at points inside grid cells (slew, load, row, column). Only the states and edges that are
    worst at one of the cell's corners are simulated there, to keep multi-input cells affordable."""
    for slew, load, row, column in points:
        for arc in cell.arcs:
            cases = set()
            for corner_slew in cell.slews[row:row + 2]:
                for corner_load in cell.loads[column:column + 2]:
                    cases |= measurements.worst_cases(cell, arc, corner_slew, corner_load)
            for state, edge in sorted(cases):
                yield cell, arc, state, edge, slew, load


def _tables(measurements, cell):
    tables = {}
    for arc in cell.arcs:
        for output_edge in ("rise", "fall"):
            delay = np.empty((len(cell.slews), len(cell.loads)))
            slew = np.empty_like(delay)
            for row, input_slew in enumerate(cell.slews):
                for column, load in enumerate(cell.loads):
                    point = measurements.slowest(cell, arc, output_edge, input_slew, load)
                    delay[row, column] = point.delay
                    slew[row, column] = point.slew
            tables[(arc.pin, output_edge)] = {"delay": delay, "slew": slew}
    return tables


def _centre_errors(measurements, cell, tables, budget):
    """Interpolation error at the centre of every grid cell, as a share of what the budget allows."""
    found = []
    for (pin, output_edge), table in tables.items():
        arc = next(arc for arc in cell.arcs if arc.pin == pin)
        for row in range(len(cell.slews) - 1):
            for column in range(len(cell.loads) - 1):
                slew = (cell.slews[row] + cell.slews[row + 1]) / 2
                load = (cell.loads[column] + cell.loads[column + 1]) / 2
                point = measurements.slowest(cell, arc, output_edge, slew, load)
                for kind in ("delay", "slew"):
                    reference = getattr(point, kind)
                    value, _ = lookup(cell.slews, cell.loads, table[kind], slew, load)
                    found.append({"pin": pin, "edge": output_edge, "kind": kind, "row": row, "column": column,
                                  "error": value - reference, "reference": reference,
                                  "ratio": abs(value - reference) / budget.allowed(reference)})
    return found


def _centres(cell):
    slews = [(a + b) / 2 for a, b in zip(cell.slews, cell.slews[1:])]
    loads = [(a + b) / 2 for a, b in zip(cell.loads, cell.loads[1:])]
    return slews, loads


def refine(measurements, cell, budget):
    """Add index points until every grid-cell centre is within the budget, or the point count is spent."""
    added = {"slew": 0, "load": 0}
    measurements.calibrate(cell)
    while True:
        measurements.need(_requests(cell, cell.slews, cell.loads))
        centre_slews, centre_loads = _centres(cell)
        measurements.need(_inner_requests(measurements, cell, [
            (slew, load, row, column) for row, slew in enumerate(centre_slews)
            for column, load in enumerate(centre_loads)]))
        tables = _tables(measurements, cell)
        errors = _centre_errors(measurements, cell, tables, budget)
        failing = [error for error in errors if error["ratio"] > 1]
        if not failing:
            return tables, errors, added, []
        measurements.need(_inner_requests(measurements, cell, [
            (slew, load, error["row"], error["column"]) for error in failing
            for points in _axis_points(cell, error) for slew, load in points]))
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
        cell.slews = tuple(sorted(set(cell.slews) | {centre_slews[row] for row in split_slews}))
        cell.loads = tuple(sorted(set(cell.loads) | {centre_loads[column] for column in split_loads}))
        added["slew"] += len(split_slews)
        added["load"] += len(split_loads)


def _axis_points(cell, error):
    """Midpoints of the failing cell's edges, along the slew axis and along the load axis."""
    row, column = error["row"], error["column"]
    slew_middle = (cell.slews[row] + cell.slews[row + 1]) / 2
    load_middle = (cell.loads[column] + cell.loads[column + 1]) / 2
    along_slew = [(slew_middle, cell.loads[column]), (slew_middle, cell.loads[column + 1])]
    along_load = [(cell.slews[row], load_middle), (cell.slews[row + 1], load_middle)]
    return along_slew, along_load


def _axis_errors(measurements, cell, tables, error, budget):
    """Interpolation error along each axis alone, as a share of the budget."""
    arc = next(arc for arc in cell.arcs if arc.pin == error["pin"])
    table = tables[(error["pin"], error["edge"])][error["kind"]]

    def worst(points):
        ratios = []
        for slew, load in points:
            reference = getattr(measurements.slowest(cell, arc, error["edge"], slew, load), error["kind"])
            value, _ = lookup(cell.slews, cell.loads, table, slew, load)
            ratios.append(abs(value - reference) / budget.allowed(reference))
        return max(ratios)

    along_slew, along_load = _axis_points(cell, error)
    return worst(along_slew), worst(along_load)


def characterise(kit, corner, simulator, names=None, budget=None):
    """Delay and slew tables of the slowest side state, and pin capacitance, for every arc of the named drivers."""
    budget = budget or Budget()
    cells = cells_of(kit, corner, names)
    measurements = Measurements(kit, corner, simulator, bench(kit, corner, cells))
    library = []
    for cell in cells:
        charge_slew = cell.slews[len(cell.slews) // 2]
        charge_load = cell.loads[len(cell.loads) // 2]
        tables, errors, added, failing = refine(measurements, cell, budget)
        capacitance = {}
        for pin in cell.inputs:
            arc = next(arc for arc in cell.arcs if arc.pin == pin)
            for edge in ("rise", "fall"):
                charges = [abs(measurements.points[(cell.tag, pin, state, edge, charge_slew, charge_load)].charge)
                           for state in arc.states]
                capacitance[(pin, edge)] = max(charges) / corner.vdd
        library.append({"cell": cell, "capacitance": capacitance, "tables": tables, "centre_errors": errors,
                        "added": added, "failing": failing})
    return library


# Liberty

TIME_UNIT = 1e-9
CAP_UNIT = 1e-12


def _row(values, unit):
    return ", ".join(f"{value / unit:.6g}" for value in values)


def _table(name, template, slews, loads, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{_row(row, TIME_UNIT)}"' for row in values)
    return (f"{pad}{name} ({template}) {{\n"
            f'{pad}  index_1 ("{_row(slews, TIME_UNIT)}");\n'
            f'{pad}  index_2 ("{_row(loads, CAP_UNIT)}");\n'
            f"{pad}  values ( \\\n{rows});\n"
            f"{pad}}}\n")


def library_name(kit, corner):
    return f"kozeff_{kit.name}_{corner.name}"


def write_liberty(kit, corner, library, path, command):
    name = library_name(kit, corner)
    lines = [
        f"/* generated by kozeff ({command}) from ngspice runs of the kit's cell netlist {kit.library};",
        "   no value in it is taken from a shipped Liberty file */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1.0;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  nom_process : 1;",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    for supply, role in kit.supplies.items():
        lines.append(f"  voltage_map ({supply}, {corner.vdd:g});" if role == "vdd" else f"  voltage_map ({supply}, 0);")
    templates = {}
    for entry in library:
        cell = entry["cell"]
        key = (cell.slews, cell.loads)
        if key not in templates:
            template = f"delay_{len(templates)}_{len(cell.slews)}x{len(cell.loads)}"
            templates[key] = template
            lines += [f"  lu_table_template ({template}) {{",
                      "    variable_1 : input_net_transition;",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{_row(cell.slews, TIME_UNIT)}");',
                      f'    index_2 ("{_row(cell.loads, CAP_UNIT)}");',
                      "  }"]
    text = "\n".join(lines) + "\n"
    for entry in library:
        text += _cell(kit, entry, templates[(entry["cell"].slews, entry["cell"].loads)])
    text += "}\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return path


_PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell",
             "VDD": "primary_power", "VSS": "primary_ground"}


def _cell(kit, entry, template):
    cell = entry["cell"]
    macro = kit.macro(cell.driver.name)
    lines = [f"  cell ({cell.driver.name}) {{", f"    area : {macro.area:.6g};"]
    for port in cell.ports:
        if port in kit.supplies:
            lines += [f"    pg_pin ({port}) {{", f"      voltage_name : {port};",
                      f"      pg_type : {_PG_TYPES[port]};", "    }"]
    for pin in cell.inputs:
        rise = entry["capacitance"][(pin, "rise")]
        fall = entry["capacitance"][(pin, "fall")]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {max(rise, fall) / CAP_UNIT:.6g};",
                  f"      rise_capacitance : {rise / CAP_UNIT:.6g};",
                  f"      fall_capacitance : {fall / CAP_UNIT:.6g};",
                  f"      related_power_pin : {_power(kit)};",
                  f"      related_ground_pin : {_ground(kit)};",
                  "    }"]
    lines += [f"    pin ({cell.driver.output}) {{", "      direction : output;",
              f'      function : "{cell.driver.function}";',
              f"      max_capacitance : {cell.loads[-1] / CAP_UNIT:.6g};",
              f"      related_power_pin : {_power(kit)};",
              f"      related_ground_pin : {_ground(kit)};"]
    text = "\n".join(lines) + "\n"
    for arc in cell.arcs:
        rise = entry["tables"][(arc.pin, "rise")]
        fall = entry["tables"][(arc.pin, "fall")]
        text += "      timing () {\n"
        text += f'        related_pin : "{arc.pin}";\n'
        text += f"        timing_sense : {arc.sense};\n"
        text += "        timing_type : combinational;\n"
        text += _table("cell_rise", template, cell.slews, cell.loads, rise["delay"], 8)
        text += _table("rise_transition", template, cell.slews, cell.loads, rise["slew"], 8)
        text += _table("cell_fall", template, cell.slews, cell.loads, fall["delay"], 8)
        text += _table("fall_transition", template, cell.slews, cell.loads, fall["slew"], 8)
        text += "      }\n"
    text += "    }\n  }\n"
    return text


def _power(kit):
    return next(port for port, role in kit.supplies.items() if _PG_TYPES[port] == "primary_power")


def _ground(kit):
    return next(port for port, role in kit.supplies.items() if _PG_TYPES[port] == "primary_ground")


def sample(text, cell):
    """The library's header and templates with one of its cells."""
    start = re.search(rf"^  cell \({re.escape(cell)}\) {{$", text, re.M)
    if not start:
        raise CharacteriseError(f"the library has no cell {cell}")
    first = re.search(r"^  cell \(", text, re.M)
    end = re.search(r"^  }$", text[start.start():], re.M)
    return text[:first.start()] + text[start.start():start.start() + end.end()] + "\n}\n"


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
