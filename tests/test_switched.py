import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from kozeff import ceff, moments, spef, switched

DRIVER = spef.Pin("U0", "X", "sg13g2_buf_4")
NEAR = spef.Pin("U1", "A", "sg13g2_inv_1")
FAR = spef.Pin("U2", "A", "sg13g2_inv_1")


def one_sink():
    return spef.RCTree("rc", DRIVER, [NEAR], [(DRIVER.node, NEAR.node, 1500.0)], {DRIVER.node: 8e-15, NEAR.node: 30e-15})


def two_sinks(first_ohms, second_ohms):
    return spef.RCTree("fork", DRIVER, [NEAR, FAR],
                       [(DRIVER.node, "fork:1", 300.0), ("fork:1", NEAR.node, first_ohms),
                        ("fork:1", FAR.node, second_ohms)],
                       {DRIVER.node: 8e-15, "fork:1": 10e-15, NEAR.node: 5e-15, FAR.node: 5e-15})


def stepped(tree, first, second, thevenin, levels=(0.2, 0.5, 0.8)):
    """Crossings of every node by a step-by-step integration of C(v) dv/dt = -G v + E0 u(t), each sink's
    capacitance taken from its own voltage, in picoseconds so the solver's tolerances mean something."""
    system = moments.system(tree, source_resistance=thevenin.resistance, loads=first)
    conductance = system.conductance.toarray() * 1e-12
    base = np.array(system.capacitance.diagonal(), dtype=float)
    excitation = np.asarray(system.excitation, dtype=float) * 1e-12
    sinks = [(system.index(node), second[node] - first[node]) for node in first]
    start, duration = thevenin.start * 1e12, thevenin.duration * 1e12

    def slope(time, voltages):
        source = min(max((time - start) / duration, 0.0), 1.0)
        capacitance = base.copy()
        for index, change in sinks:
            if voltages[index] >= 0.5:
                capacitance[index] += change
        return (excitation * source - conductance @ voltages) / capacitance

    stop = start + duration + 400.0
    found = solve_ivp(slope, (start, stop), np.zeros(len(base)), method="LSODA", rtol=1e-10, atol=1e-13,
                      max_step=0.5, dense_output=True)
    assert found.success
    times = np.linspace(start, stop, 4001)
    values = found.sol(times)
    crossings = {}
    for node in system.nodes:
        index = system.index(node)
        crossings[node] = []
        for level in levels:
            after = int(np.argmax(values[index] >= level))
            crossings[node].append(1e-12 * brentq(lambda time: found.sol(time)[index] - level, times[after - 1],
                                                  times[after], xtol=1e-9))
    return crossings


def test_equal_windows_give_the_two_pole_responses_of_one_sink():
    thevenin = ceff.Thevenin(900.0, -12e-12, 60e-12)
    nodes = [DRIVER.node, NEAR.node]

    ordered = switched.responses(one_sink(), {NEAR.node: 4e-15}, {NEAR.node: 4e-15}, thevenin, nodes)
    fitted = ceff.net_responses(one_sink(), {NEAR.node: 4e-15}, thevenin, nodes)

    for exact, model in zip(ordered, fitted):
        assert exact.node == model.node
        assert exact.delay == pytest.approx(model.delay, rel=1e-8, abs=0)
        assert exact.slew == pytest.approx(model.slew, rel=1e-8, abs=0)


@pytest.mark.parametrize("second, later", [(12e-15, True), (1.5e-15, False)])
def test_second_window_moves_the_80_percent_point_and_leaves_the_50_percent_point(second, later):
    thevenin = ceff.Thevenin(900.0, -12e-12, 60e-12)
    alone = switched.solve(one_sink(), {NEAR.node: 4e-15}, {NEAR.node: 4e-15}, thevenin)
    ordered = switched.solve(one_sink(), {NEAR.node: 4e-15}, {NEAR.node: second}, thevenin)

    for level in (0.2, 0.5):
        assert ordered.crossing(NEAR.node, level) == pytest.approx(alone.crossing(NEAR.node, level), rel=1e-12, abs=0)
    assert ordered.switches[NEAR.node] == ordered.crossing(NEAR.node, 0.5)
    moved = ordered.crossing(NEAR.node, 0.8) - alone.crossing(NEAR.node, 0.8)
    assert (moved > 1e-12) if later else (moved < -1e-12)


# ohms of the two branches, so that either sink can cross first; the long ramp has both cross before its end
@pytest.mark.parametrize("ohms", [(400.0, 2500.0), (2500.0, 400.0)])
@pytest.mark.parametrize("duration", [30e-12, 400e-12])
def test_two_sinks_switch_in_time_order_in_either_order(ohms, duration):
    tree = two_sinks(*ohms)
    first = {NEAR.node: 3e-15, FAR.node: 4e-15}
    second = {NEAR.node: 9e-15, FAR.node: 11e-15}
    thevenin = ceff.Thevenin(600.0, -duration / 2, duration)

    solution = switched.solve(tree, first, second, thevenin)
    expected = stepped(tree, first, second, thevenin)

    early, late = (NEAR.node, FAR.node) if ohms[0] < ohms[1] else (FAR.node, NEAR.node)
    assert list(solution.switches) == [early, late]
    ramp_end = thevenin.start + duration
    assert (solution.switches[late] < ramp_end) is (duration > 100e-12)
    for node in solution.nodes:
        for level, value in zip((0.2, 0.5, 0.8), expected[node]):
            assert solution.crossing(node, level) == pytest.approx(value, rel=1e-6, abs=0), (node, level)
    for node, time in solution.switches.items():
        assert solution.response(node).delay == time


def test_sinks_crossing_together_switch_at_one_time():
    tree = two_sinks(900.0, 900.0)
    loads = {NEAR.node: 3e-15, FAR.node: 3e-15}
    solution = switched.solve(tree, loads, {NEAR.node: 8e-15, FAR.node: 8e-15}, ceff.Thevenin(600.0, -15e-12, 30e-12))

    assert list(solution.switches) == [NEAR.node, FAR.node]
    assert solution.switches[FAR.node] == pytest.approx(solution.switches[NEAR.node], rel=1e-12, abs=0)
    near, far = solution.response(NEAR.node), solution.response(FAR.node)
    assert near.slew == pytest.approx(far.slew, rel=1e-9, abs=0)


def test_node_without_capacitance_is_refused_by_name():
    tree = two_sinks(900.0, 900.0)
    tree.capacitors["fork:1"] = 0.0
    loads = {NEAR.node: 3e-15, FAR.node: 3e-15}

    with pytest.raises(switched.SwitchError, match="fork: node fork:1 has no capacitance"):
        switched.solve(tree, loads, loads, ceff.Thevenin(600.0, -15e-12, 30e-12))


def test_loads_that_miss_a_sink_are_refused():
    loads = {NEAR.node: 3e-15}

    with pytest.raises(switched.SwitchError, match=r"fork: loads on \['U1:A'\], sinks \['U1:A', 'U2:A'\]"):
        switched.solve(two_sinks(900.0, 900.0), loads, loads, ceff.Thevenin(600.0, -15e-12, 30e-12))
