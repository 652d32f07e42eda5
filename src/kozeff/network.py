import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import eigh
from scipy.optimize import brentq


# below this product of pole and time the ramp response is taken from its series, where the closed form cancels
SERIES_LIMIT = 1e-3
GRID_POINTS = 4001


class NetworkError(Exception):
    pass


@dataclass(frozen=True)
class Drive:
    """The Thevenin source of one net at its driver pin: a saturated ramp of a signed swing (in supplies)
    from start over duration behind resistance, or with no swing the driver's rail behind it."""
    node: str
    resistance: float
    swing: float = 0.0
    start: float = 0.0
    duration: float = 0.0

    @property
    def switching(self):
        return self.swing != 0


def ramp_response(poles, times):
    """Each mode's response to a unit-slope ramp from time zero, (t - (1 - exp(-p t)) / p) / p, per time and
    pole."""
    times = np.maximum(np.asarray(times, dtype=float), 0.0)[:, None]
    product = times * poles[None, :]
    closed = (product + np.expm1(-product)) / poles[None, :] ** 2
    series = times ** 2 * (0.5 - product / 6 + product ** 2 / 24)
    return np.where(product < SERIES_LIMIT, series, closed)


class Network:
    """A coupled group as one linear RC network: every net with its resistors, ground capacitors and pin
    loads, the coupling capacitors between nets, and each driver's Thevenin source at its driver pin. Node
    voltages are changes from the rails the nets start at, found exactly from the network's modes, so the
    response to all sources is the sum of the responses to each."""

    def __init__(self, group, loads, drives, name=""):
        self.name = name or group.name
        self.nodes = []
        self.owner = {}
        for tree in group.nets:
            for node in tree.nodes:
                if node in self.owner:
                    raise NetworkError(f"{self.name}: node {node} belongs to nets {self.owner[node]} and {tree.name}")
                self.owner[node] = tree.name
                self.nodes.append(node)
        self.index = {node: number for number, node in enumerate(self.nodes)}
        size = len(self.nodes)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))

        def position(node, what):
            if node not in self.index:
                raise NetworkError(f"{self.name}: {what} names node {node}, which no net of the group holds")
            return self.index[node]

        for tree in group.nets:
            for first, second, ohms in tree.resistors:
                a, b = position(first, "a resistor"), position(second, "a resistor")
                conductance[[a, b], [a, b]] += 1 / ohms
                conductance[a, b] -= 1 / ohms
                conductance[b, a] -= 1 / ohms
            for node, farads in tree.capacitors.items():
                capacitance[position(node, "a capacitor"), position(node, "a capacitor")] += farads
        for node, farads in loads.items():
            capacitance[position(node, "a pin load"), position(node, "a pin load")] += farads
        for first, second, farads in group.couplings:
            a, b = position(first, "a coupling capacitor"), position(second, "a coupling capacitor")
            capacitance[[a, b], [a, b]] += farads
            capacitance[a, b] -= farads
            capacitance[b, a] -= farads

        drives = list(drives)
        driven = {}
        for drive in drives:
            if not (math.isfinite(drive.resistance) and drive.resistance > 0):
                raise NetworkError(f"{self.name}: the driver at {drive.node} has Rd {drive.resistance!r} ohm")
            if drive.switching and not drive.duration > 0:
                raise NetworkError(f"{self.name}: the driver at {drive.node} switches over {drive.duration!r} s")
            owner = self.owner.get(drive.node)
            if owner is None:
                raise NetworkError(f"{self.name}: a driver sits at node {drive.node}, which no net of the group holds")
            if owner in driven:
                raise NetworkError(f"{self.name}: net {owner} has two drivers")
            driven[owner] = drive
            number = self.index[drive.node]
            conductance[number, number] += 1 / drive.resistance
        for tree in group.nets:
            if tree.name not in driven:
                raise NetworkError(f"{self.name}: net {tree.name} has no driver")
            if driven[tree.name].node != tree.driver.node:
                raise NetworkError(f"{self.name}: net {tree.name} is driven at {driven[tree.name].node}, not at its "
                                   f"driver pin {tree.driver.node}")
        bare = [node for node in self.nodes if not capacitance[self.index[node], self.index[node]] > 0]
        if bare:
            raise NetworkError(f"{self.name}: node {bare[0]} has no capacitance")

        self.drives = drives
        self.capacitance = capacitance
        poles, vectors = eigh(conductance, capacitance)
        if not np.all(poles > 0):
            raise NetworkError(f"{self.name}: the network has a pole of {poles.min():.4g} 1/s, not all positive")
        self.poles = poles
        self.vectors = vectors
        inputs = np.zeros((size, len(drives)))
        for column, drive in enumerate(drives):
            inputs[self.index[drive.node], column] = 1 / drive.resistance
        self.forcing = vectors.T @ inputs

    @property
    def slowest(self):
        return 1 / self.poles.min()

    def rows(self, nodes):
        return self.vectors[[self.index[node] for node in nodes], :]

    def modes(self, times, drives=None, saturated=True):
        """The modal state at each time, the sum over the switching drives (by default every one) of its ramp
        response; without saturation each ramp keeps its slope past its duration."""
        times = np.atleast_1d(np.asarray(times, dtype=float))
        state = np.zeros((len(times), len(self.poles)))
        for column, drive in enumerate(self.drives):
            if not drive.switching or (drives is not None and column not in drives):
                continue
            response = ramp_response(self.poles, times - drive.start)
            if saturated:
                response = response - ramp_response(self.poles, times - drive.start - drive.duration)
            state += response * (drive.swing / drive.duration) * self.forcing[:, column]
        return state

    def voltages(self, times, nodes, drives=None, saturated=True):
        """Voltage change at each node and time, per time and node."""
        return self.modes(times, drives, saturated) @ self.rows(nodes).T

    def charge(self, time, net, drives=None, saturated=True):
        """Charge that has entered the net's capacitors, coupling capacitors included, by the time: the
        charge its own driver has delivered, since its resistors only move charge within it."""
        members = [self.index[node] for node in self.nodes if self.owner[node] == net]
        state = self.modes([time], drives, saturated)[0]
        return float(self.capacitance[members, :].sum(axis=0) @ (self.vectors @ state))

    def horizon(self):
        """A time by which every ramp has ended and the slowest mode has settled to well below a millionth."""
        ends = [drive.start + drive.duration for drive in self.drives if drive.switching]
        return max(ends, default=0.0) + 15 * self.slowest

    def measure(self, node, swing, start, thresholds, name=""):
        """Delay from time zero to the first crossing of the delay point, and the time from the first crossing
        of the lower slew threshold to the first of the upper one, of the node's change as a share of swing."""
        end = self.horizon()
        grid = np.linspace(start, end, GRID_POINTS)
        values = self.voltages(grid, [node])[:, 0] / swing
        found = []
        for level in (thresholds.low, thresholds.middle, thresholds.high):
            above = np.nonzero(values >= level)[0]
            if len(above) == 0:
                raise NetworkError(f"{name or self.name}: node {node} never reaches {level:.0%} of its swing")
            position = above[0]
            if position == 0:
                found.append(float(grid[0]))
                continue
            function = lambda time: float(self.voltages([time], [node])[0, 0]) / swing - level
            found.append(brentq(function, grid[position - 1], grid[position], xtol=1e-18))
        low, middle, high = found
        return middle, high - low
