import math
from pathlib import Path

import numpy as np
import pytest
import sympy
from scipy.integrate import quad
from scipy.optimize import brentq

from kozeff import awe, kits, moments, nets, pimodel, spef


def unit_ladder():
    """The four-segment ladder of the interconnect modeling lecture: 1 ohm and 1 F per segment."""
    tree = spef.RCTree("u", spef.Pin("U0", "X", "driver"), [spef.Pin("U1", "A", "receiver")])
    nodes = ["U0:X", "u:1", "u:2", "u:3", "U1:A"]
    tree.resistors = [(first, second, 1) for first, second in zip(nodes, nodes[1:])]
    tree.capacitors = {node: 1 for node in nodes[1:]}
    return tree


# unit ladder

def test_unit_ladder_far_end_moments_exact():
    system = moments.system(unit_ladder(), exact=True)
    found = moments.at(system, moments.node_moments(system, 4), "U1:A")

    assert found == [1, -10, 85, -707], f"far-end moments {found}, not 1, -10, 85, -707"
    assert all(isinstance(value, sympy.Integer) for value in found)


def test_unit_ladder_far_end_moments_float():
    system = moments.system(unit_ladder())
    found = moments.at(system, moments.node_moments(system, 4), "U1:A")

    assert np.allclose(found, [1, -10, 85, -707], rtol=1e-12, atol=0), f"far-end moments {found}, not 1, -10, 85, -707"


def test_unit_ladder_every_node():
    system = moments.system(unit_ladder(), exact=True)
    found = moments.node_moments(system, 4)

    assert list(found[1]) == [-4, -7, -9, -10]
    assert list(found[2]) == [30, 56, 75, 85]
    assert list(found[3]) == [-246, -462, -622, -707]


def test_unit_ladder_transfer_function():
    system = moments.system(unit_ladder(), exact=True)
    transfer, s = awe.exact_transfer(moments.at(system, moments.node_moments(system, 4), "U1:A"))
    expected = (1 - sympy.Rational(7, 15) * s) / (1 + sympy.Rational(143, 15) * s + sympy.Rational(31, 3) * s ** 2)

    assert sympy.simplify(transfer - expected) == 0


def test_unit_ladder_admittance_and_pi():
    y1, y2, y3 = moments.admittance_moments(unit_ladder(), exact=True)
    pi = pimodel.reduce(unit_ladder(), exact=True)

    assert (y1, y2, y3) == (4, -30, 246)
    assert pi.far == sympy.Rational(150, 41)
    assert pi.near == sympy.Rational(14, 41)
    assert pi.resistance == sympy.Rational(1681, 750)


def test_unit_ladder_pi_float_path():
    pi = pimodel.reduce(unit_ladder())

    assert pi.far == pytest.approx(150 / 41, rel=1e-12)
    assert pi.near == pytest.approx(14 / 41, rel=1e-12)
    assert pi.resistance == pytest.approx(1681 / 750, rel=1e-12)


def test_pi_expressions_solved_by_sympy():
    (y1, y2, y3), (near, resistance, far), _ = pimodel.solution()

    assert sympy.simplify(far - y2 ** 2 / y3) == 0
    assert sympy.simplify(near - (y1 - y2 ** 2 / y3)) == 0
    assert sympy.simplify(resistance + y3 ** 2 / y2 ** 3) == 0


def test_pi_refuses_moments_of_no_rc_load():
    with pytest.raises(pimodel.PiError):
        pimodel.from_moments(4, 30, 246)


# source resistance and loads

def test_source_resistance_adds_to_elmore():
    plain = moments.system(unit_ladder())
    driven = moments.system(unit_ladder(), source_resistance=2.0)
    elmore = -moments.at(plain, moments.node_moments(plain, 2), "U1:A")[1]
    driven_elmore = -moments.at(driven, moments.node_moments(driven, 2), "U1:A")[1]

    # the source resistance charges all four capacitors
    assert driven_elmore == pytest.approx(elmore + 2.0 * 4, rel=1e-12)
    assert "U0:X" in driven.nodes and "U0:X" not in plain.nodes


def test_load_on_a_node():
    system = moments.system(unit_ladder(), loads={"U1:A": 1.0})
    elmore = -moments.at(system, moments.node_moments(system, 2), "U1:A")[1]

    assert elmore == pytest.approx(10 + 4, rel=1e-12)
    with pytest.raises(moments.MomentError, match="U9:A"):
        moments.system(unit_ladder(), loads={"U9:A": 1.0})


def test_nonpositive_resistance_refused():
    tree = unit_ladder()
    tree.resistors[1] = ("u:1", "u:2", 0)

    with pytest.raises(moments.MomentError, match="resistance 0"):
        moments.system(tree)


# fits

def test_fit_of_unit_ladder_is_two_pole():
    model = awe.fit([1.0, -10.0, 85.0, -707.0])

    assert model.order == 2 and not model.fallback
    assert sorted(model.poles) == pytest.approx(sorted(np.roots([31 / 3, 143 / 15, 1])), rel=1e-12)
    assert float(model.step(np.array([1e9]))[0]) == pytest.approx(1.0)
    assert float(model.step(np.array([1e-12]))[0]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("found, reason", [((1.0, -1.0, 0.5, -1.0), "right half plane"),
                                           ((1.0, -2.0, 3.0, -3.0), "complex")])
def test_unstable_fit_refused(found, reason):
    with pytest.raises(awe.UnstableFit, match=reason):
        awe.two_pole(*found)

    model = awe.fit(found)
    assert model.order == 1
    assert reason in model.fallback


def test_one_pole_fallback_matches_elmore():
    model = awe.one_pole(1.0, -10.0)

    assert model.poles == (-0.1,)
    assert model.crossing(0.5, model.step, 200) == pytest.approx(10 * np.log(2), rel=1e-9)


def test_ramp_response_of_one_pole_by_hand():
    model = awe.one_pole(1.0, -1.0)
    time = np.array([0.5, 2.0, 5.0])
    by_hand = np.where(time < 2.0, (time - 1 + np.exp(-time)) / 2.0,
                       (2.0 - np.exp(-(time - 2.0)) + np.exp(-time)) / 2.0)

    assert model.ramp(time, 0.0, 2.0) == pytest.approx(by_hand, rel=1e-12)


# RLC nets

def rlc_section(resistance, inductance, capacitance):
    tree = spef.RCTree("s", spef.Pin("U0", "X", "driver"), [spef.Pin("U1", "A", "receiver")])
    tree.resistors = [("U0:X", "s:1", resistance)]
    tree.inductors = [("s:1", "U1:A", inductance)]
    tree.capacitors = {"U1:A": capacitance}
    return tree


def unit_rlc_ladder():
    """Four sections of 1 ohm and 1 H in series, each with 1 F to ground at its far end."""
    tree = spef.RCTree("u", spef.Pin("U0", "X", "driver"), [spef.Pin("U1", "A", "receiver")])
    ends = ["U0:X", "u:2", "u:4", "u:6", "U1:A"]
    for index, (start, end) in enumerate(zip(ends, ends[1:])):
        middle = f"u:{2 * index + 1}"
        tree.resistors.append((start, middle, 1))
        tree.inductors.append((middle, end, 1))
        tree.capacitors[end] = 1
    return tree


def test_single_rlc_section_moments_exact():
    resistance, inductance, capacitance = sympy.Rational(3, 2), sympy.Rational(7, 3), sympy.Rational(5, 4)
    system = moments.system(rlc_section(resistance, inductance, capacitance), exact=True)
    found = moments.at(system, moments.node_moments(system, 3), "U1:A")

    assert found == [1, -resistance * capacitance, resistance ** 2 * capacitance ** 2 - inductance * capacitance]


def unit_rlc_transfer_moments():
    """The far-end moments of the unit RLC ladder from its chain matrix, in closed form."""
    s = sympy.Symbol("s")
    section = sympy.Matrix([[1, 1 + s], [0, 1]]) * sympy.Matrix([[1, 0], [s, 1]])
    chain = section ** 4
    transfer = 1 / sympy.expand(chain[0, 0])
    series = sympy.series(transfer, s, 0, 4).removeO()
    return [series.coeff(s, order) for order in range(4)]


def test_unit_rlc_ladder_far_end_moments_exact():
    system = moments.system(unit_rlc_ladder(), exact=True)
    found = moments.at(system, moments.node_moments(system, 4), "U1:A")
    expected = unit_rlc_transfer_moments()

    assert found == expected, f"far-end moments {found}, not {expected}"
    # the inductors first show in m2: the RC ladder of the same sections gives 1, -10, 85, -707
    assert found[:2] == [1, -10] and found[2] != 85


def test_unit_rlc_ladder_far_end_moments_float():
    system = moments.system(unit_rlc_ladder())
    found = moments.at(system, moments.node_moments(system, 4), "U1:A")

    assert np.allclose(found, [float(value) for value in unit_rlc_transfer_moments()], rtol=1e-12, atol=0)


def test_inductance_with_a_source_resistance():
    system = moments.system(rlc_section(2.0, 3.0, 5.0), source_resistance=1.0)
    found = moments.at(system, moments.node_moments(system, 3), "U1:A")

    # the source resistance adds in series with the section's own
    assert found == pytest.approx([1.0, -15.0, 15.0 ** 2 - 15.0], rel=1e-12)


def test_nonpositive_inductance_refused():
    with pytest.raises(moments.MomentError, match="inductance 0"):
        moments.system(rlc_section(1.0, 0.0, 1.0))


RLC_LINES = sorted((Path(__file__).resolve().parent / "cases").glob("*/rlc/*/*.spef"))


@pytest.mark.parametrize("path", RLC_LINES, ids=[path.stem for path in RLC_LINES])
def test_rlc_line_keeps_the_first_two_moments_of_its_twin(path):
    tree = spef.read(path)
    twin = nets.twin(tree)
    system = moments.system(tree)
    twin_system = moments.system(twin)
    found = moments.node_moments(system, 3)
    twin_found = moments.node_moments(twin_system, 3)

    assert twin.total_inductance == 0 and len(twin.nodes) == len(tree.nodes) - len(tree.inductors)
    # the two systems differ in size and pivoting, so their sparse solutions agree to rounding only (up to 1e-10
    # apart on these lines); the shortest line of each kit is compared exactly below
    for node in twin_system.nodes:
        ours, theirs = moments.at(system, found, node), moments.at(twin_system, twin_found, node)
        assert ours[0] == pytest.approx(theirs[0], rel=1e-9, abs=0), node
        assert ours[1] == pytest.approx(theirs[1], rel=1e-9, abs=0), node
    far = tree.sinks[0].node
    assert moments.at(system, found, far)[2] < moments.at(twin_system, twin_found, far)[2]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_shortest_rlc_line_keeps_the_first_two_moments_of_its_twin_exactly(kit_name):
    path = next(path for path in RLC_LINES if path.stem == f"{kit_name}_rlc_tuning_5000")
    tree = spef.read(path)
    twin = nets.twin(tree)
    system = moments.system(tree, exact=True)
    twin_system = moments.system(twin, exact=True)
    found = moments.node_moments(system, 2)
    twin_found = moments.node_moments(twin_system, 2)

    for sink in tree.sinks:
        assert moments.at(system, found, sink.node) == moments.at(twin_system, twin_found, sink.node)


# RLC pi

def trial_line(layer_name, width, length, per_millimetre, load):
    """The line of the inductance trial of design review R23: sections of 50 um, each its resistance and
    inductance in series and then its capacitance to ground, and the load at the far end."""
    kit = kits.kit("sky130")
    layer = nets.read_layer(kit.path(kit.tech_lef), layer_name)
    name = f"trial_{layer_name}"
    tree = spef.RCTree(name, spef.Pin("U0", "X", "driver"), [spef.Pin("U1", "A", "receiver")])
    sections = round(length / 50)
    node = "U0:X"
    for index in range(sections):
        middle = f"{name}:{2 * index + 1}"
        end = "U1:A" if index == sections - 1 else f"{name}:{2 * index + 2}"
        tree.resistors.append((node, middle, layer.resistance(50.0, width)))
        tree.inductors.append((middle, end, per_millimetre * 50e-3))
        tree.capacitors[end] = layer.capacitance(50.0, width)
        node = end
    tree.capacitors["U1:A"] += load
    return tree


def test_met5_line_has_no_rc_pi_and_an_rlc_pi():
    tree = trial_line("met5", 4.0, 2000.0, 1e-9, 10e-15)
    y1, y2, y3, y4 = moments.admittance_moments(tree, 4)
    twin_y3 = moments.admittance_moments(nets.twin(tree), 3)[2]

    assert y3 * 1e39 == pytest.approx(-33460, rel=2e-3)
    assert twin_y3 * 1e39 == pytest.approx(318, rel=1e-2)
    with pytest.raises(pimodel.PiError, match="net trial_met5: admittance moments .* do not come from an RC load"):
        pimodel.reduce(tree)
    pi = pimodel.reduce_rlc(tree)
    assert pi.near * 1e15 == pytest.approx(33.9, rel=2e-3)
    assert pi.resistance == pytest.approx(7.26, rel=2e-3)
    assert pi.inductance * 1e9 == pytest.approx(1.02, rel=2e-3)
    assert pi.far * 1e15 == pytest.approx(182, rel=2e-3)


def test_met4_line_refused_as_an_rc_pi_and_solved_as_an_rlc_pi():
    tree = trial_line("met4", 1.6, 3000.0, 0.2e-9, 10e-15)
    y1, y2, y3 = moments.admittance_moments(tree, 3)

    assert y3 > 0
    assert (y1 - y2 ** 2 / y3) * 1e15 == pytest.approx(-433, rel=2e-3)
    with pytest.raises(pimodel.PiError, match=r"net trial_met4: the RC pi .* has C2 -4\.3\d*e-13 F"):
        pimodel.reduce(tree)
    pi = pimodel.reduce_rlc(tree)
    assert min(pi.near, pi.resistance, pi.inductance, pi.far) > 0
    assert pi.total == pytest.approx(y1, rel=1e-12)


def rlc_pi_moments(near, resistance, inductance, far):
    return (near + far, -resistance * far ** 2, resistance ** 2 * far ** 3 - inductance * far ** 2,
            -resistance ** 3 * far ** 4 + 2 * resistance * inductance * far ** 3)


def test_rlc_pi_comes_back_from_its_own_moments_exactly():
    elements = (sympy.Rational(1, 3), sympy.Rational(2), sympy.Rational(1, 5), sympy.Rational(3, 2))
    pi = pimodel.rlc_from_moments(*rlc_pi_moments(*elements), exact=True)

    assert (pi.near, pi.resistance, pi.inductance, pi.far) == elements


def test_rlc_pi_float_path():
    elements = (34e-15, 7.3, 1.0e-9, 180e-15)
    pi = pimodel.rlc_from_moments(*rlc_pi_moments(*elements))

    assert (pi.near, pi.resistance, pi.inductance, pi.far) == pytest.approx(elements, rel=1e-9)


def test_rlc_pi_admittance_series_by_sympy():
    s, near, resistance, inductance, far = sympy.symbols("s C2 R L C1", positive=True)
    admittance = s * near + s * far / (1 + s * resistance * far + s ** 2 * inductance * far)
    series = sympy.series(admittance, s, 0, 5).removeO()
    symbols, expressions, _ = pimodel.rlc_solution()

    for found, expected in zip([series.coeff(s, order) for order in range(1, 5)],
                               rlc_pi_moments(near, resistance, inductance, far)):
        assert sympy.simplify(found - expected) == 0
    assert len(expressions) == 2


def test_rc_ladder_has_no_rlc_pi():
    with pytest.raises(pimodel.PiError, match="net u: .*no RLC pi with every element positive"):
        pimodel.reduce_rlc(unit_ladder())


def test_rlc_pi_with_a_negative_capacitance_refused():
    # y1 below the C1 that y2 to y4 give leaves C2 negative
    y1, y2, y3, y4 = rlc_pi_moments(34e-15, 7.3, 1.0e-9, 180e-15)

    assert pimodel.rlc_from_moments(y1, y2, y3, y4).near == pytest.approx(34e-15, rel=1e-9)
    with pytest.raises(pimodel.PiError, match="no RLC pi with every element positive"):
        pimodel.rlc_from_moments(179e-15, y2, y3, y4)


# fits on RLC nets

def underdamped(damping=0.1):
    """A single section with natural frequency 1 rad/s and the given damping ratio."""
    return rlc_section(2 * damping, 1.0, 1.0)


def closed_form_step(time, damping=0.1):
    damped = math.sqrt(1 - damping ** 2)
    return 1 - np.exp(-damping * time) * (np.cos(damped * time) + damping / damped * np.sin(damped * time))


def section_fit(damping=0.1, complex_pair=True):
    system = moments.system(underdamped(damping))
    return awe.fit(moments.at(system, moments.node_moments(system, 4), "U1:A"), complex_pair=complex_pair)


def test_underdamped_section_against_its_closed_form_step():
    model = section_fit()
    time = np.linspace(0.0, 60.0, 601)

    assert model.order == 2 and not model.fallback
    assert all(isinstance(pole, complex) and pole.real < 0 for pole in model.poles)
    assert model.step(time) == pytest.approx(closed_form_step(time), abs=1e-9)
    # the overshoot of a damping ratio of 0.1 is exp(-pi 0.1 / sqrt(0.99))
    assert model.step(time).max() == pytest.approx(1 + math.exp(-math.pi * 0.1 / math.sqrt(0.99)), rel=1e-3)


def test_underdamped_ramp_response_against_the_integral_of_its_step():
    model = section_fit()
    duration = 2.0

    for time in (1.0, 2.5, 4.0, 9.0):
        expected = (quad(closed_form_step, max(time - duration, 0.0), time)[0]) / duration
        assert float(model.ramp(np.array([time]), 0.0, duration)[0]) == pytest.approx(expected, rel=1e-8)


def test_first_crossing_of_an_overshooting_step():
    model = section_fit()
    first_peak = math.pi / math.sqrt(0.99)

    delay, slew = awe.delay_and_slew(model, model.step, 60.0)
    low, middle, high = (brentq(lambda t, level=level: closed_form_step(t) - level, 0.0, first_peak)
                         for level in (0.2, 0.5, 0.8))

    # the response falls back below 80% and 50% after its peak, so each level is crossed more than once
    assert closed_form_step(2 * first_peak) < 0.5
    assert delay == pytest.approx(middle, rel=1e-9)
    assert slew == pytest.approx(high - low, rel=1e-9)


def test_complex_pair_is_refused_on_an_rc_net():
    model = section_fit(complex_pair=False)

    assert model.order == 1 and "complex poles" in model.fallback


def test_complex_pair_in_the_right_half_plane_is_refused():
    # H(s) = 1 / (1 - s + s^2): m1 = 1, m2 = 0, m3 = -1
    with pytest.raises(awe.UnstableFit, match="right half plane"):
        awe.two_pole(1.0, 1.0, 0.0, -1.0, complex_pair=True)
