import math
from dataclasses import dataclass, field

import numpy as np
from scipy import linalg
from scipy.optimize import brentq
from scipy.special import lambertw

from . import awe, moments, pimodel

CEFF_TOLERANCE = 1e-4
CEFF_ITERATIONS = 50
# the slew-slope Rd of the shipped tables is their load slope over this share of Ceff on either side of it
SLOPE_SPAN = 0.1
# OpenSTA's DmpCeff ends the charge window at the table slew over the slew span, or at most 1.4 ramps
WINDOW_RAMPS = 1.4


class CeffError(Exception):
    pass


# waveforms

def crossing(response, level, start, horizon, points=401):
    """First time at or after start where response(t) reaches level, found on a grid and refined."""
    grid = start + np.linspace(0.0, horizon, points)
    values = response(grid) - level
    above = np.nonzero(values >= 0)[0]
    if len(above) == 0:
        raise CeffError(f"the response never reaches {level:.3g} within {horizon:.3g} s of {start:.3g} s")
    index = above[0]
    if index == 0:
        return float(grid[0])
    return brentq(lambda t: float(response(np.array([t]))[0]) - level, grid[index - 1], grid[index], xtol=1e-18)


def _ramp_integral(time, constant):
    """Response of an RC low-pass (time constant) to a unit-slope ramp starting at zero."""
    time = np.maximum(np.asarray(time, dtype=float), 0.0)
    if constant == 0:
        return time
    return time - constant * -np.expm1(-time / constant)


def measure(response, start, horizon, thresholds):
    """The delay point's time and the slew of a rising response from 0 to 1, at the kit's thresholds."""
    low, middle, high = (crossing(response, level, start, horizon)
                         for level in (thresholds.low, thresholds.middle, thresholds.high))
    return middle, high - low


# Thevenin driver

@dataclass
class Thevenin:
    """A saturated ramp from start over duration behind resistance, in seconds and ohms. Time zero is the
    input's 50% point."""
    resistance: float
    start: float
    duration: float


def rc_crossing(level, duration, constant):
    """Time at which a capacitor behind a resistance (time constant), driven by a saturated ramp from 0 to 1
    over duration from time zero, reaches level, in closed form. During the ramp t/RC + exp(-t/RC) = k has the
    root k + W0(-exp(-k)); after it the response is 1 - (RC/duration) exp(-t/RC) (exp(duration/RC) - 1)."""
    if not 0 < level < 1:
        raise CeffError(f"level {level!r} lies outside the swing")
    if constant == 0:
        return level * duration
    if duration == 0:
        return -constant * math.log1p(-level)
    ratio = duration / constant
    at_end = 1 + math.expm1(-ratio) / ratio
    if level <= at_end:
        k = level * ratio + 1
        return constant * (k + float(lambertw(-math.exp(-k)).real))
    return duration + constant * math.log(-math.expm1(-ratio) / ((1 - level) * ratio))


def rc_slew(duration, constant, thresholds):
    return rc_crossing(thresholds.high, duration, constant) - rc_crossing(thresholds.low, duration, constant)


def fit_ramp(delay, slew, resistance, capacitance, thresholds):
    """Start and duration of the ramp that, behind resistance into capacitance, gives the delay and the slew
    at the kit's thresholds."""
    constant = resistance * capacitance
    if not (math.isfinite(delay) and slew > 0 and resistance > 0 and capacitance > 0):
        raise CeffError(f"no ramp fits delay {delay:.4g} s, slew {slew:.4g} s, Rd {resistance:.4g} ohm, "
                        f"C {capacitance:.4g} F")
    fastest = constant * thresholds.time_constants
    if slew <= fastest * (1 + 1e-9):
        raise CeffError(f"no ramp fits: the slew {slew * 1e12:.4g} ps is below that of a step through Rd C, "
                        f"{fastest * 1e12:.4g} ps")
    low, high = 1e-6 * slew, slew / thresholds.span + 10 * constant
    for _ in range(40):
        if rc_slew(high, constant, thresholds) > slew:
            break
        high *= 2
    else:
        raise CeffError(f"no ramp duration gives slew {slew * 1e12:.4g} ps")
    if rc_slew(low, constant, thresholds) >= slew:
        raise CeffError(f"no ramp fits: even a step gives more than {slew * 1e12:.4g} ps")
    duration = brentq(lambda value: rc_slew(value, constant, thresholds) - slew, low, high, xtol=1e-18, rtol=1e-12)
    middle = rc_crossing(thresholds.middle, duration, constant)
    return Thevenin(resistance, delay - middle, duration)


class DriverTables:
    """Delay and slew of one arc, state and output edge as functions of load at one input slew, with the
    driver's Rd: a fixed resistance (the tail resistance of the CCS tables) where one is given, else the load
    slope of the slew table over the slew of a single pole in time constants (ln 4 at 20% to 80%). The
    thresholds are the kit's, at which the tables were measured."""

    def __init__(self, delay_table, slew_table, input_slew, tail=None, *, thresholds):
        self.delay_table = delay_table
        self.slew_table = slew_table
        self.input_slew = input_slew
        self.tail = tail
        self.thresholds = thresholds
        self.extrapolated = False
        if tail is not None and not (math.isfinite(tail) and tail > 0):
            raise CeffError(f"the tail resistance {tail!r} ohm is not a positive resistance")

    def _lookup(self, table, load):
        value, outside = table.lookup(self.input_slew, load)
        self.extrapolated |= outside
        return value

    def delay(self, load):
        return self._lookup(self.delay_table, load)

    def slew(self, load):
        return self._lookup(self.slew_table, load)

    def resistance(self, load):
        if self.tail is not None:
            return self.tail
        low, high = load * (1 - SLOPE_SPAN), load * (1 + SLOPE_SPAN)
        slope = (self._lookup(self.slew_table, high) - self._lookup(self.slew_table, low)) / (high - low)
        if not slope > 0:
            raise CeffError(f"the slew table does not rise with load at {load * 1e15:.4g} fF")
        return slope / self.thresholds.time_constants

    def thevenin(self, load):
        return fit_ramp(self.delay(load), self.slew(load), self.resistance(load), load, self.thresholds)


# pi load

def pi_ramp(pi, rd):
    """Voltages at the near and far capacitances of the pi load behind rd, driven by a ramp of unit slope
    from time zero, from the exact two-node solution."""
    if isinstance(pi, pimodel.RlcPi):
        return rlc_pi_ramp(pi, rd)
    near, resistance, far = float(pi.near), float(pi.resistance), float(pi.far)
    if resistance <= 0 or far <= 0:
        constant = rd * (near + far)
        def lumped(time):
            value = _ramp_integral(np.atleast_1d(np.asarray(time, dtype=float)), constant)
            return np.stack([value, value], axis=-1)
        return lumped
    if near <= 0:
        raise CeffError(f"the pi load has no near capacitance (C2 {near:.4g} F, C1 {far:.4g} F)")
    conductance = np.array([[1 / rd + 1 / resistance, -1 / resistance], [-1 / resistance, 1 / resistance]])
    system = -np.diag([1 / near, 1 / far]) @ conductance
    eigenvalues, vectors = np.linalg.eig(system)
    if np.any(np.abs(eigenvalues.imag) > 0) or np.any(eigenvalues.real >= 0):
        raise CeffError(f"the pi load has poles {eigenvalues}, not two real negative ones")
    eigenvalues, vectors = eigenvalues.real, vectors.real
    weights = np.linalg.solve(vectors, np.ones(2))

    def ramp(time):
        # t - V diag((exp(lambda t) - 1) / lambda) V^-1 1
        time = np.maximum(np.atleast_1d(np.asarray(time, dtype=float)), 0.0)
        terms = np.expm1(np.outer(time, eigenvalues)) / eigenvalues * weights
        return time[:, None] - terms @ vectors.T

    return ramp


def ramp_charges(pi, rd, capacitance, window):
    """Charge that the pi load and the single capacitance draw through rd from a ramp rising one swing per
    second, from its start to window, in farad-seconds (over dt it is the charge of the ramp t/dt)."""
    near, far = pi_ramp(pi, rd)(window)[0]
    single = float(_ramp_integral(window, rd * capacitance))
    return float(pi.near) * near + float(pi.far) * far, capacitance * single


@dataclass
class CeffResult:
    ceff: float
    thevenin: Thevenin
    iterations: int
    window: float = 0.0
    history: list = field(default_factory=list)


def charge_window(tables, capacitance, thevenin):
    """The end of the charge window at one capacitance: the table's 0% to 100% slew, at most 1.4 ramps."""
    return min(tables.slew(capacitance) / tables.thresholds.span, WINDOW_RAMPS * thevenin.duration)


def charge_mismatch(pi, tables, capacitance):
    """Charge of the pi load less that of the single capacitance over the window at capacitance, both
    driven through Rd by the unsaturated ramp t/dt of the driver fitted there, in units of capacitance."""
    thevenin = tables.thevenin(capacitance)
    window = charge_window(tables, capacitance, thevenin)
    loaded, single = ramp_charges(pi, thevenin.resistance, capacitance, window)
    # the root does not depend on dt, so the charges are left without it and divided by the window instead
    return (loaded - single) / window, thevenin, window


def find_ceff(pi, tables, name="", tolerance=CEFF_TOLERANCE, limit=CEFF_ITERATIONS):
    """Ceff for which the pi load and the single capacitance draw the same charge over the charge window,
    found by a bracketed search between C2 and Ctotal within a relative tolerance and at most limit passes.
    A bracket without a root, a search that does not settle and a capacitance where no ramp fits each stop
    with an error; no value stands in for a result."""
    total = float(pi.total)
    if not total > 0:
        raise CeffError(f"{name}: the load has no capacitance")
    if float(pi.resistance) <= 0 or float(pi.far) <= 0:
        tables.extrapolated = False
        thevenin = tables.thevenin(total)
        return CeffResult(total, thevenin, 0, charge_window(tables, total, thevenin))
    low = float(pi.near)
    history = []

    def mismatch(capacitance):
        try:
            value = charge_mismatch(pi, tables, capacitance)[0]
        except CeffError as problem:
            raise CeffError(f"{name}: at {capacitance * 1e15:.4g} fF: {problem}") from None
        history.append((capacitance, value))
        return value

    ends = mismatch(low), mismatch(total)
    if ends[0] == 0 or ends[1] == 0:
        found, count = (low, 0) if ends[0] == 0 else (total, 0)
    elif (ends[0] > 0) == (ends[1] > 0):
        raise CeffError(f"{name}: the charge balance has no root between C2 {low * 1e15:.4g} fF and Ctotal "
                        f"{total * 1e15:.4g} fF (mismatch {ends[0] * 1e15:.4g} fF and {ends[1] * 1e15:.4g} fF)")
    else:
        found, outcome = brentq(mismatch, low, total, xtol=1e-21, rtol=tolerance, maxiter=limit,
                                full_output=True, disp=False)
        if not outcome.converged:
            raise CeffError(f"{name}: Ceff did not settle in {limit} passes (last {found * 1e15:.4g} fF, Ctotal "
                            f"{total * 1e15:.4g} fF)")
        count = outcome.iterations
    # the flag tells of the answer alone, not of the search before it
    tables.extrapolated = False
    thevenin = tables.thevenin(found)
    return CeffResult(found, thevenin, count, charge_window(tables, found, thevenin), history)


# second step

@dataclass
class NodeResponse:
    node: str
    delay: float
    slew: float
    order: int
    fallback: str
    poles: tuple = ()


def net_responses(tree, loads, thevenin, nodes, thresholds, exact=False):
    """Delay and slew at each node of the net driven by the Thevenin ramp through Rd, from a two-pole model
    of every node fitted to its first four moments with Rd in G, at the kit's thresholds. An RLC line, and with
    exact any net (the twin of a line), takes the exact solution instead."""
    if tree.inductors or exact:
        return line_responses(tree, loads, thevenin, nodes, thresholds)
    system = moments.system(tree, source_resistance=thevenin.resistance, loads=loads)
    found = moments.node_moments(system, 4)
    elmore = max(-float(found[1][system.index(node)]) for node in nodes)
    horizon = thevenin.duration + 40 * max(elmore, 1e-15)
    results = []
    for node in nodes:
        values = [float(vector[system.index(node)]) for vector in found]
        model = awe.fit(values)
        response = lambda t, model=model: model.ramp(t, thevenin.start, thevenin.duration) / model.gain
        delay, slew = measure(response, thevenin.start, horizon, thresholds)
        results.append(NodeResponse(node, delay, slew, model.order, model.fallback, model.poles))
    return results


def pi_of(tree, loads):
    """The pi model of the net with its pin loads, or a single capacitance where the net has no resistance. An
    RLC line has no RC pi and takes the RLC pi."""
    if tree.inductors:
        return pimodel.reduce_rlc(tree, loads=loads)
    if not tree.resistors:
        return pimodel.Pi(tree.total_capacitance + sum(loads.values()), 0.0, 0.0)
    return pimodel.reduce(tree, loads=loads)


# RLC lines

# the first crossings of a ringing response are bracketed on a grid this fine
LINE_POINTS = 4001


def rlc_pi_system(pi, rd):
    """The state matrix of the RLC pi behind rd, over v2, the inductor current and v1, and its input vector."""
    near, resistance, inductance, far = (float(value) for value in (pi.near, pi.resistance, pi.inductance, pi.far))
    if not (near > 0 and resistance > 0 and inductance > 0 and far > 0 and rd > 0):
        raise CeffError(f"the RLC pi C2 {near:.4g} F, R {resistance:.4g} ohm, L {inductance:.4g} H, C1 {far:.4g} F "
                        f"behind Rd {rd:.4g} ohm has an element that is not positive")
    system = np.array([[-1 / (rd * near), -1 / near, 0.0],
                       [1 / inductance, -resistance / inductance, -1 / inductance],
                       [0.0, 1 / far, 0.0]])
    return system, np.array([1 / (rd * near), 0.0, 0.0])


def rlc_pi_poles(pi, rd):
    return np.linalg.eigvals(rlc_pi_system(pi, rd)[0])


def rlc_pi_ramp(pi, rd):
    """Voltages at C2 and C1 of the RLC pi behind rd, driven by a ramp of unit slope from time zero. The three
    eigenvalues may hold a complex pair, which must be stable."""
    system, drive = rlc_pi_system(pi, rd)
    eigenvalues, vectors = np.linalg.eig(system)
    if np.any(eigenvalues.real >= 0):
        raise CeffError(f"the RLC pi behind Rd has poles {eigenvalues}, not all in the left half plane")
    if np.linalg.cond(vectors) > 1e10:
        raise CeffError(f"the RLC pi behind Rd has a repeated pole ({eigenvalues})")
    weights = np.linalg.solve(vectors, drive)

    def ramp(time):
        # V diag((exp(lambda t) - 1 - lambda t) / lambda^2) V^-1 b
        time = np.maximum(np.atleast_1d(np.asarray(time, dtype=float)), 0.0)
        exponent = np.outer(time, eigenvalues)
        terms = (np.expm1(exponent) - exponent) / eigenvalues ** 2 * weights
        return (terms @ vectors.T).real[:, [0, 2]]

    return ramp


def line_modes(system):
    """The modes of a net in modified nodal form: the unknowns without capacitance or inductance (the nodes
    between a resistor and an inductor) are eliminated, and the others follow x' = A x + b u. Returns the
    eigenvalues, eigenvectors and input weights of A, and the map that gives every unknown from the states and
    the source. A mode that does not decay, or a repeated one, stops by name."""
    conductance = system.conductance.toarray()
    storage = system.capacitance.diagonal()
    source = np.asarray(system.excitation, dtype=float)
    kept, dropped = np.nonzero(storage > 0)[0], np.nonzero(storage <= 0)[0]
    # the dropped unknowns store nothing, so their rows are algebraic: x_dropped = K_source u - K_kept x_kept
    coupling = np.zeros((0, len(kept) + 1))
    if len(dropped):
        try:
            coupling = linalg.solve(conductance[np.ix_(dropped, dropped)],
                                    np.column_stack([conductance[np.ix_(dropped, kept)], source[dropped]]))
        except linalg.LinAlgError:
            raise CeffError("the net has nodes without capacitance that no resistance fixes") from None
    reduced = conductance[np.ix_(kept, kept)] - conductance[np.ix_(kept, dropped)] @ coupling[:, :-1]
    drive = source[kept] - conductance[np.ix_(kept, dropped)] @ coupling[:, -1]
    state = -reduced / storage[kept][:, None]
    eigenvalues, vectors = linalg.eig(state)
    if np.any(eigenvalues.real >= 0):
        raise CeffError(f"the net behind Rd has a mode of {max(eigenvalues.real):.4g} 1/s that does not decay")
    if np.linalg.cond(vectors) > 1e12:
        raise CeffError("the net behind Rd has a repeated mode")
    weights = linalg.solve(vectors, drive / storage[kept])
    rows = np.zeros((len(source), len(kept)), dtype=complex)
    rows[kept] = vectors
    rows[dropped] = -coupling[:, :-1] @ vectors
    direct = np.zeros(len(source))
    direct[dropped] = coupling[:, -1]
    return eigenvalues, rows, weights, direct


def line_responses(tree, loads, thevenin, nodes, thresholds):
    """Delay and slew at each node of an RLC line (or its twin) driven by the Thevenin ramp through Rd, from the
    exact solution of the line with Rd in G and the inductances in C. Every mode is kept, complex pairs among
    them, and every level is taken at its first crossing. The order is the count of modes, and the poles are
    the mode that weighs most in the node's step response, with its conjugate."""
    system = moments.system(tree, source_resistance=thevenin.resistance, loads=loads)
    eigenvalues, rows, weights, direct = line_modes(system)
    chosen = [system.index(node) for node in nodes]
    elmore = max(-float(value) for value in moments.node_moments(system, 2)[1][chosen])
    horizon = thevenin.duration + 40 * max(elmore, 1e-15)

    def voltages(time, chosen_rows):
        # V diag((exp(lambda t) - 1 - lambda t) / lambda^2) V^-1 b for the ramp u = t, less its copy delayed by dt
        time = np.atleast_1d(np.asarray(time, dtype=float)) - thevenin.start
        ramp = 0
        for delay, sign in ((0.0, 1), (thevenin.duration, -1)):
            exponent = np.outer(np.maximum(time - delay, 0.0), eigenvalues)
            ramp = ramp + sign * ((np.expm1(exponent) - exponent) / eigenvalues ** 2 * weights) @ rows[chosen_rows].T
        source = np.clip(time / thevenin.duration, 0.0, 1.0)
        return (ramp.real / thevenin.duration + np.outer(source, direct[chosen_rows])) / final[chosen_rows]

    final = np.zeros(len(direct))
    final[chosen] = (rows[chosen] @ (-weights / eigenvalues)).real + direct[chosen]
    grid = thevenin.start + np.linspace(0.0, horizon, LINE_POINTS)
    sampled = voltages(grid, chosen)
    results = []
    for column, node in enumerate(nodes):
        index = chosen[column]
        times = []
        for level in (thresholds.low, thresholds.middle, thresholds.high):
            above = np.nonzero(sampled[:, column] >= level)[0]
            if len(above) == 0:
                raise CeffError(f"{node} never reaches {level:.3g} of the swing within {horizon:.3g} s")
            if above[0] == 0:
                times.append(float(grid[0]))
                continue
            times.append(brentq(lambda t: float(voltages(t, [index])[0, 0]) - level, grid[above[0] - 1],
                                grid[above[0]], xtol=1e-18))
        strength = np.abs(rows[index] * weights / eigenvalues)
        dominant = eigenvalues[np.argmax(strength)]
        poles = (dominant, np.conj(dominant)) if dominant.imag else (dominant.real,)
        results.append(NodeResponse(node, times[1], times[2] - times[0], len(eigenvalues), "", poles))
    return results
