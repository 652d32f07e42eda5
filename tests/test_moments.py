import numpy as np
import pytest
import sympy

from kozeff import awe, moments, pimodel, spef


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
