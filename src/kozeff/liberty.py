import math
import re
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group


class LibertyError(Exception):
    pass


def _interval(index, value):
    if len(index) < 2:
        raise LibertyError(f"index {list(index)} has fewer than two points")
    position = min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
    outside = value < index[0] or value > index[-1]
    return position, outside


def lookup(index_1, index_2, values, value_1, value_2):
    """Bilinear NLDM lookup; beyond the last index it extrapolates from the last interval and says so."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise LibertyError(f"table of shape {values.shape} does not fit indices of {len(index_1)} and {len(index_2)}")
    if any(b <= a for a, b in zip(index_1, index_1[1:])) or any(b <= a for a, b in zip(index_2, index_2[1:])):
        raise LibertyError("index values must rise strictly")
    row, outside_1 = _interval(index_1, value_1)
    column, outside_2 = _interval(index_2, value_2)
    x0, x1 = index_1[row], index_1[row + 1]
    y0, y1 = index_2[column], index_2[column + 1]
    u = (value_1 - x0) / (x1 - x0)
    v = (value_2 - y0) / (y1 - y0)
    corners = values[row:row + 2, column:column + 2]
    result = ((1 - u) * (1 - v) * corners[0, 0] + (1 - u) * v * corners[0, 1]
              + u * (1 - v) * corners[1, 0] + u * v * corners[1, 1])
    return float(result), outside_1 or outside_2


# reading

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}
CURRENT_UNITS = {"1a": 1.0, "1ma": 1e-3, "1ua": 1e-6}
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
TIME = "time"
RECEIVER_TABLES = ("receiver_capacitance1_rise", "receiver_capacitance1_fall", "receiver_capacitance2_rise",
                   "receiver_capacitance2_fall")


@dataclass(frozen=True)
class Table:
    name: str
    slews: tuple
    loads: tuple
    values: np.ndarray

    def lookup(self, slew, load):
        return lookup(self.slews, self.loads, self.values, slew, load)


@dataclass(frozen=True)
class Vector:
    """One output current vector: the current into the load (negative for a fall) against time, at one input
    slew and load, with the time at which the input crosses its 50% point on the same axis."""
    slew: float
    load: float
    reference_time: float
    times: tuple
    currents: tuple


def _text(value):
    return str(value).strip().strip('"')


def _floats(group, name):
    return [float(value) for value in np.ravel(group.get_array(name))]


class Library:
    """A Liberty file read through liberty-parser, with values in seconds and farads."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise LibertyError(f"missing Liberty file {self.path}")
        try:
            self.group = parse_liberty(self.path.read_text())
        except Exception as problem:
            raise LibertyError(f"{self.path}: cannot parse ({str(problem).splitlines()[0][:200]})") from None
        time_unit = _text(self.group.get("time_unit", ""))
        # an unquoted unit reads back as a number with its unit, such as 1.0ns
        match = re.fullmatch(r"(\d+(?:\.0*)?)\s*([a-z]+)", time_unit)
        if match:
            time_unit = f"{int(float(match[1]))}{match[2]}"
        if time_unit not in TIME_UNITS:
            raise LibertyError(f"{self.path}: time_unit {time_unit!r} is not one of {', '.join(TIME_UNITS)}")
        self.time_unit = TIME_UNITS[time_unit]
        load_unit = self.group.get("capacitive_load_unit")
        try:
            self.cap_unit = float(load_unit[0]) * CAP_UNITS[_text(load_unit[1]).lower()]
        except (TypeError, IndexError, KeyError, ValueError):
            raise LibertyError(f"{self.path}: cannot read capacitive_load_unit {load_unit!r}") from None
        self.templates = {_text(group.args[0]): group for group in self.group.get_groups("lu_table_template")}
        self.current_templates = {_text(group.args[0]): group
                                  for group in self.group.get_groups("output_current_template")}

    def cell(self, name):
        found = [group for group in self.group.get_groups("cell") if _text(group.args[0]) == name]
        if not found:
            raise LibertyError(f"{self.path}: no cell {name}")
        return found[0]

    def pin(self, cell, name):
        found = [group for group in self.cell(cell).get_groups("pin") if _text(group.args[0]) == name]
        if not found:
            raise LibertyError(f"{self.path}: cell {cell} has no pin {name}")
        return found[0]

    def capacitance(self, cell, pin, edge):
        """Pin capacitance for the edge being timed, falling back to capacitance where the edge has none."""
        if edge not in ("rise", "fall"):
            raise LibertyError(f"edge {edge!r} is neither rise nor fall")
        group = self.pin(cell, pin)
        value = group.get(f"{edge}_capacitance", group.get("capacitance"))
        if value is None:
            raise LibertyError(f"{self.path}: pin {cell}/{pin} has no capacitance")
        return float(value) * self.cap_unit

    def timings(self, cell, output, related):
        """The timing groups of the arc from related to output, as (when, group); when is None where the
        group names no state."""
        return [(_text(group["when"]) if group.get("when") is not None else None, group)
                for group in self.pin(cell, output).get_groups("timing")
                if _text(group.get("related_pin", "")) == related]

    def _timing(self, cell, output, related, when):
        """The one timing group of the arc in the named state, and the arc's label."""
        timings = self.timings(cell, output, related)
        if when is not None:
            timings = [(condition, group) for condition, group in timings if condition == when]
        else:
            plain = [(condition, group) for condition, group in timings if condition is None]
            timings = plain or timings
        arc = f"{cell} {related} -> {output}" + (f" when {when}" if when else "")
        if not timings:
            raise LibertyError(f"{self.path}: no timing arc {arc}")
        if len(timings) > 1:
            raise LibertyError(f"{self.path}: {len(timings)} timing groups for {arc}; name the when condition")
        return timings[0][1], arc

    def table(self, cell, output, related, name, when=None):
        """One NLDM table of the arc from related to output, as (slew, load) in seconds and farads. Where the
        arc has groups for several states, when names the state."""
        timing, arc = self._timing(cell, output, related, when)
        groups = timing.get_groups(name)
        if not groups:
            raise LibertyError(f"{self.path}: arc {arc} has no {name} table")
        return self._table(groups[0], f"{arc} {name}")

    def current_unit(self):
        text = _text(self.group.get("current_unit", "")).lower()
        if text not in CURRENT_UNITS:
            raise LibertyError(f"{self.path}: current_unit {text!r} is not one of 1A, 1mA, 1uA")
        return CURRENT_UNITS[text]

    def current_vectors(self, cell, output, related, edge, when=None):
        """The output_current_rise or output_current_fall vectors of the arc, in seconds, farads and amperes,
        in the file's order."""
        if edge not in ("rise", "fall"):
            raise LibertyError(f"edge {edge!r} is neither rise nor fall")
        timing, arc = self._timing(cell, output, related, when)
        name = f"output_current_{edge}"
        groups = timing.get_groups(name)
        if not groups:
            raise LibertyError(f"{self.path}: arc {arc} has no {name} group")
        vectors = groups[0].get_groups("vector")
        if not vectors:
            raise LibertyError(f"{self.path}: arc {arc} {name} holds no vector")
        unit = self.current_unit()
        return [self._vector(group, f"{arc} {name} vector {position}", unit)
                for position, group in enumerate(vectors, 1)]

    def _vector(self, group, label, current_unit):
        name = _text(group.args[0]) if group.args else ""
        template = self.current_templates.get(name)
        if template is None:
            raise LibertyError(f"{self.path}: {label} names output_current_template {name!r}, which the library "
                               "does not define")
        variables = [_text(template.get(f"variable_{number}", "")) for number in (1, 2, 3)]
        if variables not in ([SLEW, LOAD, TIME], [LOAD, SLEW, TIME]):
            raise LibertyError(f"{self.path}: {label} varies with {variables}, not input slew, load and time")
        try:
            first, second, times, currents = (_floats(group, key)
                                              for key in ("index_1", "index_2", "index_3", "values"))
            reference = float(_text(group["reference_time"]))
        except (ValueError, TypeError, KeyError):
            raise LibertyError(f"{self.path}: {label} has a garbled or missing index, values or "
                               "reference_time") from None
        if len(first) != 1 or len(second) != 1:
            raise LibertyError(f"{self.path}: {label} must hold one input slew and one load, not "
                               f"{len(first)} and {len(second)}")
        if len(times) < 2 or len(currents) != len(times):
            raise LibertyError(f"{self.path}: {label} has {len(currents)} currents for {len(times)} time points")
        slew, load = (first[0], second[0]) if variables[0] == SLEW else (second[0], first[0])
        if not all(math.isfinite(value) for value in [slew, load, reference, *times, *currents]):
            raise LibertyError(f"{self.path}: {label} holds a value that is not a finite number")
        return Vector(slew * self.time_unit, load * self.cap_unit, reference * self.time_unit,
                      tuple(value * self.time_unit for value in times),
                      tuple(value * current_unit for value in currents))

    def receiver_table(self, cell, pin, name):
        """One receiver_capacitance table of an input pin as (slews, values) in seconds and farads."""
        if name not in RECEIVER_TABLES:
            raise LibertyError(f"{name!r} is not one of {', '.join(RECEIVER_TABLES)}")
        holders = self.pin(cell, pin).get_groups("receiver_capacitance")
        if not holders:
            raise LibertyError(f"{self.path}: pin {cell}/{pin} has no receiver_capacitance group")
        tables = holders[0].get_groups(name)
        label = f"{cell}/{pin} {name}"
        if not tables:
            raise LibertyError(f"{self.path}: pin {cell}/{pin} has no {name} table")
        table = tables[0]
        template_name = _text(table.args[0]) if table.args else ""
        template = self.templates.get(template_name)
        if template is None:
            raise LibertyError(f"{self.path}: {label} names template {template_name!r}, which the library does "
                               "not define")
        variable = _text(template.get("variable_1", ""))
        if variable != SLEW or template.get("variable_2") is not None:
            raise LibertyError(f"{self.path}: {label} must vary with input slew alone, not {variable!r}")
        source = table if table.get("index_1") is not None else template
        try:
            slews = _floats(source, "index_1")
            values = _floats(table, "values")
        except (ValueError, TypeError, KeyError, AttributeError):
            raise LibertyError(f"{self.path}: {label} has a garbled or missing index_1 or values") from None
        if len(values) != len(slews) or not slews:
            raise LibertyError(f"{self.path}: {label} has {len(values)} values for {len(slews)} slews")
        if any(b <= a for a, b in zip(slews, slews[1:])):
            raise LibertyError(f"{self.path}: {label} index_1 does not rise strictly")
        if not all(math.isfinite(value) for value in values):
            raise LibertyError(f"{self.path}: {label} holds a value that is not a finite number")
        return (tuple(value * self.time_unit for value in slews), tuple(value * self.cap_unit for value in values))

    def _table(self, group, label):
        name = _text(group.args[0]) if group.args else ""
        if name not in self.templates and name != "scalar":
            raise LibertyError(f"{self.path}: {label} names template {name!r}, which the library does not define")
        template = self.templates.get(name)
        variables = []
        indices = []
        for number in (1, 2):
            index = group.get(f"index_{number}")
            source = group if index is not None else template
            variable = template.get(f"variable_{number}") if template is not None else None
            if source is None or source.get(f"index_{number}") is None:
                raise LibertyError(f"{self.path}: {label} has no index_{number}")
            try:
                indices.append([float(value) for value in np.ravel(source.get_array(f"index_{number}"))])
            except (ValueError, TypeError):
                raise LibertyError(f"{self.path}: {label} has a garbled index_{number}") from None
            variables.append(_text(variable) if variable is not None else (SLEW if number == 1 else LOAD))
        try:
            values = np.asarray(group.get_array("values"), dtype=float)
        except (ValueError, TypeError, KeyError):
            raise LibertyError(f"{self.path}: {label} has garbled values") from None
        if values.shape != (len(indices[0]), len(indices[1])):
            raise LibertyError(f"{self.path}: {label} values of shape {values.shape} do not fit its indices "
                               f"({len(indices[0])} x {len(indices[1])})")
        for number, index in enumerate(indices, 1):
            if any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"{self.path}: {label} index_{number} does not rise strictly")
        if variables == [LOAD, SLEW]:
            indices.reverse()
            values = values.T
        elif variables != [SLEW, LOAD]:
            raise LibertyError(f"{self.path}: {label} varies with {variables}, not input slew and load")
        return Table(label, tuple(value * self.time_unit for value in indices[0]),
                     tuple(value * self.cap_unit for value in indices[1]), values * self.time_unit)


# writing

TIME_OUT = 1e-9
CAP_OUT = 1e-12
CURRENT_OUT = 1e-3
CURRENT_TEMPLATE = "ccs_vector"
CCS_SUPPLY = "VDD"


@dataclass
class TimingModel:
    """One timing group: the arc from related_pin in one side state (when is None for an arc that only one
    state sensitises), with its tables in seconds by input slew and load."""
    related_pin: str
    sense: str
    when: str = None
    sdf_cond: str = None
    tables: dict = None
    currents: dict = None


@dataclass
class CellModel:
    name: str
    area: float
    pg_pins: tuple
    inputs: tuple
    output: str
    function: str
    slews: tuple
    loads: tuple
    timings: list
    receivers: dict = None


@dataclass
class LibraryModel:
    name: str
    corner: str
    vdd: float
    temperature: float
    supplies: dict
    cells: list
    # the kit's Thresholds: the delay point and the slew thresholds that every table was measured at
    thresholds: object
    comment: str = ""


def _numbers(values, unit):
    return ", ".join(f"{value / unit:.6g}" for value in values)


def _quoted(text):
    return f'"{text}"'


def _rows(values, unit):
    return [EscapedString(_numbers(row, unit)) for row in np.atleast_2d(values)]


def _index(values, unit):
    # a plain quoted string keeps a one-row index on one line; liberty-parser breaks escaped strings
    return [_quoted(_numbers(values, unit))]


def _table_group(name, template, cell, values):
    return Group(name, [template], [
        Attribute("index_1", _index(cell.slews, TIME_OUT)),
        Attribute("index_2", _index(cell.loads, CAP_OUT)),
        Attribute("values", _rows(values, TIME_OUT)),
    ])


TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _receiver_group(model, pin, templates):
    tables = model.receivers.get(pin)
    label = f"{model.name}/{pin}"
    if tables is None:
        raise LibertyError(f"{label} has no receiver capacitance tables")
    groups = []
    for name in RECEIVER_TABLES:
        if name not in tables:
            raise LibertyError(f"{label} has no {name} table")
        slews, values = tables[name]
        if len(slews) != len(values) or not slews:
            raise LibertyError(f"{label} {name} has {len(values)} values for {len(slews)} slews")
        groups.append(Group(name, [templates[tuple(slews)]], [
            Attribute("index_1", _index(slews, TIME_OUT)),
            Attribute("values", _index(values, CAP_OUT)),
        ]))
    return Group("receiver_capacitance", [], [], groups)


def _vector_group(vector, label):
    times = [f"{value / TIME_OUT:.10g}" for value in vector.times]
    if len(times) < 2 or len(times) != len(vector.currents):
        raise LibertyError(f"{label}: {len(vector.currents)} currents for {len(times)} time points")
    if any(float(b) <= float(a) for a, b in zip(times, times[1:])):
        raise LibertyError(f"{label}: the time points do not rise strictly once written")
    currents = _numbers(vector.currents, CURRENT_OUT)
    first, second = (float(value) for value in currents.split(", ")[:2])
    # OpenSTA 3.1 inverts the integrated vector from voltage to time, and an output that does not move in the
    # first interval makes that a division of zero by zero at the rail
    if first + second == 0:
        raise LibertyError(f"{label}: the output does not move in the first interval, from "
                           f"{float(times[0]) * 1e3:.6g} ps to {float(times[1]) * 1e3:.6g} ps")
    return Group("vector", [CURRENT_TEMPLATE], [
        Attribute("reference_time", f"{vector.reference_time / TIME_OUT:.10g}"),
        Attribute("index_1", _index([vector.slew], TIME_OUT)),
        Attribute("index_2", _index([vector.load], CAP_OUT)),
        Attribute("index_3", [_quoted(", ".join(times))]),
        Attribute("values", [_quoted(currents)]),
    ])


def _current_groups(model, timing):
    groups = []
    for edge in ("rise", "fall"):
        label = f"{model.name} arc {timing.related_pin} ({timing.when or 'any state'}) output_current_{edge}"
        vectors = timing.currents.get(edge)
        if not vectors:
            raise LibertyError(f"{label} has no vector")
        groups.append(Group(f"output_current_{edge}", [], [], [
            _vector_group(vector, f"{label} at {vector.slew * 1e12:.4g} ps, {vector.load * 1e15:.4g} fF")
            for vector in vectors]))
    return groups


def _cell_group(model, template, power, ground, receiver_templates):
    groups = [Group("pg_pin", [pin], [Attribute("voltage_name", pin), Attribute("pg_type", kind)])
              for pin, kind in model.pg_pins]
    for pin, rise, fall in model.inputs:
        groups.append(Group("pin", [pin], [
            Attribute("direction", "input"),
            Attribute("capacitance", f"{max(rise, fall) / CAP_OUT:.6g}"),
            Attribute("rise_capacitance", f"{rise / CAP_OUT:.6g}"),
            Attribute("fall_capacitance", f"{fall / CAP_OUT:.6g}"),
            Attribute("related_power_pin", power),
            Attribute("related_ground_pin", ground),
        ], [_receiver_group(model, pin, receiver_templates)] if model.receivers is not None else []))
    timings = []
    for timing in model.timings:
        attributes = [Attribute("related_pin", _quoted(timing.related_pin)),
                      Attribute("timing_sense", timing.sense),
                      Attribute("timing_type", "combinational")]
        if timing.when:
            attributes += [Attribute("when", _quoted(timing.when)), Attribute("sdf_cond", _quoted(timing.sdf_cond))]
        missing = [name for name in TABLE_ORDER if name not in timing.tables]
        if missing:
            raise LibertyError(f"{model.name} arc {timing.related_pin} ({timing.when or 'any state'}) has no "
                               f"{', '.join(missing)}")
        tables = [_table_group(name, template, model, timing.tables[name]) for name in TABLE_ORDER]
        if timing.currents is not None:
            tables += _current_groups(model, timing)
        timings.append(Group("timing", [], attributes, tables))
    groups.append(Group("pin", [model.output], [
        Attribute("direction", "output"),
        Attribute("function", _quoted(model.function)),
        Attribute("max_capacitance", f"{model.loads[-1] / CAP_OUT:.6g}"),
        Attribute("related_power_pin", power),
        Attribute("related_ground_pin", ground),
    ], timings))
    return Group("cell", [model.name], [Attribute("area", f"{model.area:.6g}")], groups)


def voltage_map(library):
    """The supply voltages by name: the kit's own supplies, and VDD where the kit has no supply of that name."""
    volts = {supply: library.vdd if role == "vdd" else 0.0 for supply, role in library.supplies.items()}
    # OpenSTA's prima and ccs_ceff read the supply voltage under the fixed name VDD, not through the output's
    # related_power_pin, and stop where the library lacks it
    if volts.setdefault(CCS_SUPPLY, library.vdd) != library.vdd:
        raise LibertyError(f"library {library.name}: the supply named {CCS_SUPPLY} is not at {library.vdd:g} V")
    return volts


def library_text(library):
    """The library as Liberty text, formatted by liberty-parser from its groups."""
    power = [pin for cell in library.cells for pin, kind in cell.pg_pins if kind == "primary_power"]
    ground = [pin for cell in library.cells for pin, kind in cell.pg_pins if kind == "primary_ground"]
    if not power or not ground:
        raise LibertyError(f"library {library.name} has no primary power or ground pin")
    attributes = [
        Attribute("delay_model", "table_lookup"),
        Attribute("technology", ["cmos"]),
        Attribute("time_unit", '"1ns"'),
        Attribute("voltage_unit", '"1V"'),
        Attribute("current_unit", '"1mA"'),
        Attribute("pulling_resistance_unit", '"1kohm"'),
        Attribute("leakage_power_unit", '"1nW"'),
        Attribute("capacitive_load_unit", ["1", "pf"]),
    ]
    low, middle, high = (f"{value:g}" for value in library.thresholds.percent())
    for kind in ("input_threshold_pct", "output_threshold_pct"):
        attributes += [Attribute(f"{kind}_{edge}", middle) for edge in ("rise", "fall")]
    for kind, value in (("slew_lower_threshold_pct", low), ("slew_upper_threshold_pct", high)):
        attributes += [Attribute(f"{kind}_{edge}", value) for edge in ("rise", "fall")]
    attributes += [
        Attribute("slew_derate_from_library", "1.0"),
        Attribute("default_cell_leakage_power", "0"),
        Attribute("default_fanout_load", "1"),
        Attribute("default_inout_pin_cap", "0"),
        Attribute("default_input_pin_cap", "0"),
        Attribute("default_output_pin_cap", "0"),
        Attribute("nom_process", "1"),
        Attribute("nom_voltage", f"{library.vdd:g}"),
        Attribute("nom_temperature", f"{library.temperature:g}"),
        Attribute("default_operating_conditions", library.corner),
    ]
    attributes += [Attribute("voltage_map", [supply, f"{volts:g}"]) for supply, volts in voltage_map(library).items()]
    groups = [Group("operating_conditions", [library.corner], [
        Attribute("process", "1"), Attribute("voltage", f"{library.vdd:g}"),
        Attribute("temperature", f"{library.temperature:g}")])]
    templates = {}
    for cell in library.cells:
        key = (cell.slews, cell.loads)
        if key not in templates:
            templates[key] = f"delay_{len(templates)}_{len(cell.slews)}x{len(cell.loads)}"
            groups.append(Group("lu_table_template", [templates[key]], [
                Attribute("variable_1", SLEW),
                Attribute("variable_2", LOAD),
                Attribute("index_1", _index(cell.slews, TIME_OUT)),
                Attribute("index_2", _index(cell.loads, CAP_OUT)),
            ]))
    receiver_templates = {}
    for cell in library.cells:
        for tables in (cell.receivers or {}).values():
            for slews, _ in tables.values():
                key = tuple(slews)
                if key not in receiver_templates:
                    receiver_templates[key] = f"receiver_{len(receiver_templates)}_{len(key)}"
                    groups.append(Group("lu_table_template", [receiver_templates[key]], [
                        Attribute("variable_1", SLEW),
                        Attribute("index_1", _index(key, TIME_OUT)),
                    ]))
    if any(timing.currents is not None for cell in library.cells for timing in cell.timings):
        groups.append(Group("output_current_template", [CURRENT_TEMPLATE], [
            Attribute("variable_1", SLEW),
            Attribute("variable_2", LOAD),
            Attribute("variable_3", TIME),
        ]))
    groups += [_cell_group(cell, templates[(cell.slews, cell.loads)], power[0], ground[0], receiver_templates)
               for cell in library.cells]
    text = str(Group("library", [library.name], attributes, groups)) + "\n"
    return (f"/* {library.comment} */\n" if library.comment else "") + text


def write(library, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # written beside its target and renamed, so a reader never meets a half-written library
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(library_text(library))
    temporary.replace(path)
    return path
