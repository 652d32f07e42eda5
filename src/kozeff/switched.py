import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg
from scipy.optimize import brentq

from . import moments, spice
from .benches import DELAY_POINT, SLEW_HIGH, SLEW_LOW
from .ceff import NodeResponse

# the last interval runs this many of its slowest time constants, which leaves every node within e^-60 of the swing
SETTLE = 60


class SwitchError(Exception):
    pass


@dataclass
class Interval:
    """The exact node voltages from start to end under one set of capacitances and one straight piece of
    the source u(t) = value + slope (t - start): v = u 1 - slope m + shape exp(-rates (t - start)) weights,
    with m = G^-1 C 1 the nodes' Elmore delays and shape the modes C^-1/2 U of C^-1/2 G C^-1/2."""
    start: float
    end: float
    value: float
    slope: float
    elmore: np.ndarray
    shape: np.ndarray
    rates: np.ndarray
    weights: np.ndarray

    def voltages(self, time):
        span = time - self.start
        decay = np.exp(-self.rates * span) * self.weights
        return self.value + self.slope * (span - self.elmore) + self.shape @ decay

    def voltage(self, index, time):
        span = time - self.start
        decay = np.exp(-self.rates * span) * self.weights
        return float(self.value + self.slope * (span - self.elmore[index]) + self.shape[index] @ decay)


def interval(conductance, capacitance, start, value, slope, voltages):
    """The interval that starts from the node voltages at start. Every node of an RC tree follows the
    source at dc (G 1 = E0), so the ramp's particular solution is u 1 - slope m. scipy's LAPACK is used
    because numpy's runs these small matrices on its thread pool, some fifty times slower on a busy machine."""
    root = np.sqrt(capacitance)
    rates, vectors = linalg.eigh(conductance / np.outer(root, root))
    if not rates.min() > 0:
        raise SwitchError(f"the network has a mode of rate {rates.min():.4g} 1/s, not a decaying one")
    elmore = linalg.solve(conductance, capacitance, assume_a="pos")
    weights = vectors.T @ (root * (voltages - value + slope * elmore))
    return Interval(start, math.inf, value, slope, elmore, vectors / root[:, None], rates, weights)


def first_crossing(piece, index, level):
    """Where node index first reaches level within the interval, or None. RC tree voltages under a rising
    source never fall, so the interval's ends bracket the crossing."""
    if piece.voltage(index, piece.start) >= level:
        return piece.start
    if piece.voltage(index, piece.end) < level:
        return None
    return brentq(lambda time: piece.voltage(index, time) - level, piece.start, piece.end, xtol=1e-18)


@dataclass
class Solution:
    nodes: list
    intervals: list
    switches: dict

    def crossing(self, node, level):
        index = self.nodes.index(node)
        for piece in self.intervals:
            found = first_crossing(piece, index, level)
            if found is not None:
                return found
        raise SwitchError(f"{node} never reaches {level:.3g} of the swing")

    def response(self, node):
        low, middle, high = (self.crossing(node, level) for level in (SLEW_LOW, DELAY_POINT, SLEW_HIGH))
        return NodeResponse(node, middle, high - low, len(self.nodes), "")


def solve(tree, first, second, thevenin):
    """The net driven by the Thevenin ramp through Rd with every sink at its first capacitance until its own
    50% crossing and at its second after it, the node voltages carried across each switch. Returns the
    piecewise exact solution and each sink's switching time."""
    sinks = [sink.node for sink in tree.sinks]
    for loads in (first, second):
        if sorted(loads) != sorted(sinks):
            raise SwitchError(f"{tree.name}: loads on {sorted(loads)}, sinks {sorted(sinks)}")
    system = moments.system(tree, source_resistance=thevenin.resistance, loads=first)
    conductance = system.conductance.toarray()
    capacitance = np.array(system.capacitance.diagonal(), dtype=float)
    empty = [node for node, value in zip(system.nodes, capacitance) if not value > 0]
    if empty:
        raise SwitchError(f"{tree.name}: node {empty[0]} has no capacitance, so it carries no state")
    waiting = {system.index(node): node for node in sinks}
    ramp_end = thevenin.start + thevenin.duration
    time, voltages = thevenin.start, np.zeros(len(system.nodes))
    intervals, switches = [], {}
    while True:
        if time < ramp_end:
            piece = interval(conductance, capacitance, time, (time - thevenin.start) / thevenin.duration,
                             1 / thevenin.duration, voltages)
            piece.end = ramp_end
        else:
            piece = interval(conductance, capacitance, time, 1.0, 0.0, voltages)
            piece.end = time + SETTLE / piece.rates.min()

        # the earliest sink to cross 50% cuts the interval; ties go to the first node
        found = None
        for index in sorted(waiting):
            at = first_crossing(piece, index, DELAY_POINT)
            if at is not None and (found is None or at < found[0]):
                found = (at, index)
        if found:
            piece.end, index = found
            node = waiting.pop(index)
            switches[node] = piece.end
            capacitance[index] += second[node] - first[node]
        intervals.append(piece)
        time, voltages = piece.end, piece.voltages(piece.end)
        if not found and piece.slope == 0:
            break
    return Solution(system.nodes, intervals, switches)


def responses(tree, first, second, thevenin, nodes):
    """Delay and slew at each node under the time-ordered receiver windows."""
    solution = solve(tree, first, second, thevenin)
    return [solution.response(node) for node in nodes]


# the same circuit in ngspice

def bench(name, tree, first, second, thevenin, offset):
    """A deck of the switched circuit: the ramp, Rd, the RC tree and at each sink its first capacitance
    beside a charge of (second - first) max(v - 0.5, 0). A sink's voltage never falls, so the pin takes
    the second capacitance exactly from its 50% crossing on, with its voltage continuous."""
    elements, names = spice.net_elements(tree)
    start = thevenin.start + offset
    lines = [f"* kozeff switched receiver check {name}",
             f"vramp source 0 pwl(0 0 {spice.number(start)} 0 {spice.number(start + thevenin.duration)} 1)",
             f"rdriver source {names[tree.driver.node]} {spice.number(thevenin.resistance)}", *elements]
    for index, sink in enumerate(tree.sinks, 1):
        node = names[sink.node]
        lines += [f"cfirst{index} {node} 0 {spice.number(first[sink.node])}",
                  f"bsecond{index} {node} 0 i={{{spice.number(second[sink.node] - first[sink.node])}"
                  f"*ddt(max(v({node})-{DELAY_POINT}, 0))}}"]
    return spice.Bench(name, None, None, "\n".join(lines + [".end", ""]), {}), names


def check(simulator, name, tree, first, second, thevenin, nodes, steps=2000):
    """The model's delay and slew at every node against ngspice on the switched circuit, as (node, model,
    ngspice delay, ngspice slew), with a largest step of 1/steps of the run."""
    found = {response.node: response for response in responses(tree, first, second, thevenin, nodes)}
    offset = max(0.0, -thevenin.start) + 10e-12
    deck, names = bench(name, tree, first, second, thevenin, offset)
    stop = offset + 3 * max(found[node].delay + found[node].slew for node in nodes)
    measures, expect = [], []
    for index, node in enumerate(nodes):
        for label, level in (("low", SLEW_LOW), ("mid", DELAY_POINT), ("high", SLEW_HIGH)):
            measures.append(f"meas tran n{index}_{label} when v({names[node]})={level} cross=1")
            expect.append(f"n{index}_{label}")
    result, = simulator.run(deck, [spice.Run(name, {}, stop, stop / steps, measures, tuple(expect))])
    simulator.release(deck)
    values = result.values
    return [(node, found[node], values[f"n{index}_mid"] - offset, values[f"n{index}_high"] - values[f"n{index}_low"])
            for index, node in enumerate(nodes)]
