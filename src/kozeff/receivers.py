import math

import numpy as np

from . import benches, spice

TABLES = ("receiver_capacitance1_rise", "receiver_capacitance1_fall",
          "receiver_capacitance2_rise", "receiver_capacitance2_fall")
STEPS_PER_RAMP = 100
LARGEST_STEP = 5e-12
MARGIN = 10e-12

SENSE_START = 100e-12
SENSE_STEPS_PER_RAMP = 1000
SENSE_LARGEST_STEP = 0.5e-12
RAIL_MARGIN = 0.02


class ReceiverError(Exception):
    pass


def slews(kit):
    """The receiver tables' index: the starting slew grid of the NLDM tables, which refinement only adds to."""
    return benches.starting_slews(kit)


def load(kit, cell):
    """The output load of every receiver run: the middle of the cell's starting load grid, as for pin capacitance."""
    loads = benches.starting_loads(kit, cell.driver)
    return loads[len(loads) // 2]


def levels(thresholds, edge):
    """Fractions of the supply that a pin crosses in time order: first slew threshold, delay threshold, second."""
    if edge not in ("rise", "fall"):
        raise ReceiverError(f"edge {edge!r} is neither rise nor fall")
    return thresholds.levels(edge)


def crossing(points, level):
    """First time at which a PWL waveform, given as flat (time, value) pairs, reaches level."""
    pairs = list(zip(points[0::2], points[1::2]))
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if v0 != v1 and min(v0, v1) <= level <= max(v0, v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise ReceiverError(f"the ramp {points} never reaches {level} V")


def window_times(thresholds, corner, edge, slew):
    """Times at which the input ramp of one edge crosses its three thresholds. The source is ideal, so they
    follow from the ramp's own points and need no measurement."""
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    points = benches.ramp(start, end, slew, thresholds)
    return tuple(crossing(points, fraction * corner.vdd) for fraction in levels(thresholds, edge))


def largest(tables):
    """Pointwise largest over the side states of one pin, each state given as a dict of TABLES to values."""
    tables = list(tables)
    if not tables:
        raise ReceiverError("no side state to take the largest of")
    for name in TABLES:
        lengths = {len(table[name]) for table in tables}
        if len(lengths) != 1:
            raise ReceiverError(f"{name}: side states hold {sorted(lengths)} values, not one count")
    return {name: tuple(max(values) for values in zip(*(table[name] for table in tables), strict=True))
            for name in TABLES}


# measurement on the cell's bench

def _states(cell, pin):
    arc = next((arc for arc in cell.arcs if arc.pin == pin), None)
    if arc is None:
        raise ReceiverError(f"{cell.driver.name}: input {pin} switches no output, so it has no side state to hold")
    return arc.states


def run_name(cell, pin, state, edge, slew):
    return f"{cell.driver.name}.{pin}.{benches.state_label(state)}.{edge}.s{slew * 1e12:.6g}p.receiver"


def receiver_run(kit, corner, cell, pin, state, edge, slew):
    side = dict(state)
    alters = {benches.load_device(cell): load(kit, cell)}
    for other in cell.inputs:
        if other == pin:
            start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
        else:
            start = end = corner.vdd * side[other]
        alters[benches.source_device(cell, other)] = benches.ramp(start, end, slew, kit.thresholds)
    first, middle, second = window_times(kit.thresholds, corner, edge, slew)
    full = slew / kit.thresholds.span
    stop = kit.stop_time(benches.TIME_DELAY + full + MARGIN)
    measures = spice.render("receiver.meas", source=benches.node(cell, pin), first=spice.number(first),
                            middle=spice.number(middle), second=spice.number(second))
    return spice.Run(run_name(cell, pin, state, edge, slew), {}, stop, min(full / STEPS_PER_RAMP, LARGEST_STEP),
                     measures.strip().splitlines(), ("q_first", "q_second"), alters)


def capacitances(result, thresholds, corner, edge):
    """receiver_capacitance1 and 2 of one run. ngspice counts a source's current from its positive node
    through the source, so the charge that the source delivers into the pin is the negated integral."""
    values = result.values
    missing = [name for name in ("q_first", "q_second") if name not in values]
    if missing:
        raise ReceiverError(f"{result.name}: measurement {', '.join(missing)} is missing")
    first, middle, second = (fraction * corner.vdd for fraction in levels(thresholds, edge))
    found = (-values["q_first"] / (middle - first), -values["q_second"] / (second - middle))
    for window, value in enumerate(found, 1):
        if not math.isfinite(value) or value <= 0:
            raise ReceiverError(f"{result.name}: receiver_capacitance{window}_{edge} is {value:.4g} F, not positive")
    return found


def measure(kit, corner, simulator, cell):
    """The four receiver tables of every input pin of the cell, the largest over the pin's side states at
    every slew of the starting grid. All runs share the cell's NLDM bench, whose sessions end here."""
    index = slews(kit)
    plan = [(pin, state, edge, slew) for pin in cell.inputs for state in _states(cell, pin)
            for edge in ("rise", "fall") for slew in index]
    deck = benches.bench(kit, corner, cell)
    try:
        results = simulator.run(deck, [receiver_run(kit, corner, cell, *entry) for entry in plan])
    finally:
        simulator.release(deck)

    per_state = {}
    for (pin, state, edge, slew), result in zip(plan, results, strict=True):
        tables = per_state.setdefault(pin, {}).setdefault(state, {name: [] for name in TABLES})
        first, second = capacitances(result, kit.thresholds, corner, edge)
        tables[f"receiver_capacitance1_{edge}"].append(first)
        tables[f"receiver_capacitance2_{edge}"].append(second)
    return {pin: {name: (index, values) for name, values in largest(states.values()).items()}
            for pin, states in per_state.items()}


# second calculation from the driving source's current

def sense_bench(kit, corner, cell, pin):
    nets = []
    for port in cell.ports:
        supply = kit.supplies.get(port)
        if supply:
            nets.append("vdd" if supply == "vdd" else "0")
        elif port == pin:
            nets.append("pin")
        elif port == cell.driver.output:
            nets.append("out")
        else:
            nets.append(f"side_{port}")
    sides = [port for port in cell.inputs if port != pin]
    idle = sense_points(kit, corner, "rise", 1e-12)
    body = spice.render("receiver_sense.sp", kit=kit.name, corner=corner.name, cell=cell.driver.name, pin=pin,
                        models="\n".join(kit.models(corner)), netlist=kit.netlist_text([cell.driver.name]),
                        temp=spice.number(corner.temp), vdd=spice.number(corner.vdd),
                        points=" ".join(spice.number(value) for value in idle),
                        sides="\n".join(f"vside_{port} side_{port} 0 0" for port in sides),
                        ports=" ".join(nets), load=spice.number(load(kit, cell)))
    devices = {f"vside_{port}": 0.0 for port in sides}
    devices["@vdrive[pwl]"] = idle
    return spice.Bench(f"receiver_sense_{kit.name}_{corner.name}_{cell.driver.name}_{pin}", kit, corner, body, {},
                       devices)


def sense_points(kit, corner, edge, slew):
    """The pin holds, switches in a straight ramp and holds until the cell has settled. Each edge starts
    from the operating point, as in the NLDM runs, because an edge after an earlier one finds the
    internal nodes of a series stack charged differently (sg13g2_nor2_1 A differed by 6%)."""
    full = slew / kit.thresholds.span
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    return (0.0, start, SENSE_START, start, SENSE_START + full, end, SENSE_START + full + kit.sense_hold, end)


def read_waveform(path, name, columns):
    """Rows of a wrdata file written with one time column and a header line of vector names."""
    if not path.is_file():
        raise ReceiverError(f"{name}: ngspice wrote no waveform file {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ReceiverError(f"{name}: waveform file {path.name} holds {max(len(lines) - 1, 0)} rows")
    header = lines[0].split()
    if len(header) != columns:
        raise ReceiverError(f"{name}: waveform file {path.name} has {len(header)} columns, not {columns}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise ReceiverError(f"{name}: cannot read line {number} of {path.name}: {line.strip()[:80]!r}")
        rows.append(row)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ReceiverError(f"{name}: time does not rise in {path.name}")
    return data


def level_crossing(times, volts, level, after, name):
    """Interpolated time of the first crossing of level later than after."""
    start = int(np.searchsorted(times, after, side="right"))
    for index in range(max(start, 1), len(times)):
        low, high = sorted((volts[index - 1], volts[index]))
        if low <= level <= high and volts[index - 1] != volts[index]:
            share = (level - volts[index - 1]) / (volts[index] - volts[index - 1])
            time = times[index - 1] + share * (times[index] - times[index - 1])
            if time > after:
                return time
    raise ReceiverError(f"{name}: the pin never crosses {level:.4g} V after {after * 1e12:.4g} ps")


def window_charge(times, currents, start, end):
    """Trapezoidal integral of the current from start to end, with the current interpolated at both ends."""
    inside = (times > start) & (times < end)
    span = np.concatenate(([start], times[inside], [end]))
    values = np.concatenate(([np.interp(start, times, currents)], currents[inside], [np.interp(end, times, currents)]))
    return float(np.sum((span[1:] - span[:-1]) * (values[1:] + values[:-1]) / 2))


def sense_capacitances(data, thresholds, corner, name):
    """receiver_capacitance1 and 2 of one edge. The three thresholds are found on the simulated pin voltage
    and sorted by time, so the windows follow the waveform whichever way it moves. The current is the one
    into the pin."""
    times, volts, currents = data[:, 0], data[:, 1], data[:, 2]
    fractions = (thresholds.low, thresholds.middle, thresholds.high)
    crossings = sorted(level_crossing(times, volts, fraction * corner.vdd, times[0], name) for fraction in fractions)
    found = []
    for start, end in zip(crossings, crossings[1:]):
        step = np.interp(end, times, volts) - np.interp(start, times, volts)
        found.append(window_charge(times, currents, start, end) / step)
    return tuple(found)


def check_rails(data, corner, output_edge, name):
    """The output must sit at one rail before the input moves and at the other at the end, or the hold
    was too short."""
    times, output = data[:, 0], data[:, 3]
    start, end = (0.0, corner.vdd) if output_edge == "rise" else (corner.vdd, 0.0)
    for label, value, rail in (("before the input edge", np.interp(SENSE_START, times, output), start),
                               ("at the end", output[-1], end)):
        if abs(value - rail) > RAIL_MARGIN * corner.vdd:
            raise ReceiverError(f"{name}: output at {value:.4g} V {label}, not at {rail} V")


def sense_waveforms(kit, corner, simulator, cell, pin, slew):
    """Both edges of one pin at one slew in every side state, from the sense bench: a list of (state, edge,
    rows of time, pin voltage, pin current and output voltage). Its runs are never cached, since they
    check the cached tables."""
    arc = next((arc for arc in cell.arcs if arc.pin == pin), None)
    if arc is None:
        raise ReceiverError(f"{cell.driver.name}: input {pin} switches no output, so it has no side state to hold")
    deck = sense_bench(kit, corner, cell, pin)
    full = slew / kit.thresholds.span
    step = min(full / SENSE_STEPS_PER_RAMP, SENSE_LARGEST_STEP)
    plan = []
    for state in arc.states:
        for edge in ("rise", "fall"):
            name = f"{cell.driver.name}.{pin}.{benches.state_label(state)}.{edge}.s{slew * 1e12:.6g}p.sense"
            points = sense_points(kit, corner, edge, slew)
            alters = {f"vside_{port}": corner.vdd * value for port, value in state}
            alters["@vdrive[pwl]"] = points
            measures = ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.data v(pin) i(vdrive) v(out)"]
            plan.append((state, edge, spice.Run(name, {}, kit.stop_time(points[-2]), step, measures, (), alters)))

    folder = simulator.folder / deck.name / "sense"
    try:
        session = spice.Session(deck, folder, simulator.spiceinit, simulator.environment)
    except spice.SpiceError as problem:
        raise ReceiverError(f"{deck.name}: {problem}") from None
    simulator.report.sessions += 1
    found = []
    try:
        for state, edge, run in plan:
            path = folder / f"{run.name}.data"
            path.unlink(missing_ok=True)
            result = session.run(run)
            simulator.report.simulated += 1
            simulator.report.results.append(result)
            data = read_waveform(path, run.name, 4)
            # ngspice counts the source's current from its positive node through it, so the pin draws the negative
            data[:, 2] = -data[:, 2]
            check_rails(data, corner, arc.output_edge(edge, state), run.name)
            found.append((state, edge, data))
    finally:
        session.close()
        simulator.report.cpu_seconds += session.cpu_seconds
    return found


def second_run(kit, corner, simulator, cell, pin, slew):
    """The four receiver values of one pin at one slew, each the largest over the pin's side states, from a
    deck of its own: the pin is driven by an ideal source, the source current and pin voltage are written
    at every time point, and the charge is integrated here over windows found from the simulated pin
    voltage."""
    found = {name: [] for name in TABLES}
    for state, edge, data in sense_waveforms(kit, corner, simulator, cell, pin, slew):
        name = f"{cell.driver.name}.{pin}.{benches.state_label(state)}.{edge}"
        first, second = sense_capacitances(data, kit.thresholds, corner, name)
        found[f"receiver_capacitance1_{edge}"].append(first)
        found[f"receiver_capacitance2_{edge}"].append(second)
    return {name: max(values) for name, values in found.items()}
