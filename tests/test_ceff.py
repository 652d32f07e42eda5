import math

import numpy as np
import pytest
from scipy.signal import lfilter

from kozeff import ceff, kits, pimodel, spef
from kozeff.liberty import Table

# a table whose slew rises by ln 4 times 1000 ohm per farad, so Rd is 1000 ohm everywhere
RD = 1000.0
SLEWS = (10e-12, 100e-12)
LOADS = (1e-15, 10e-15, 100e-15)
THRESHOLDS = kits.Thresholds(0.2, 0.5, 0.8)


def tables(delay_offset=70e-12, slew_offset=53.0685e-12, tail=None):
    slope = math.log(4) * RD
    slew = np.array([[slew_offset + slope * load for load in LOADS]] * 2)
    delay = np.array([[delay_offset + math.log(2) * RD * load for load in LOADS]] * 2)
    return ceff.DriverTables(Table("delay", SLEWS, LOADS, delay), Table("slew", SLEWS, LOADS, slew), 50e-12, tail,
                             thresholds=THRESHOLDS)


# Thevenin driver against a hand calculation

def test_thevenin_at_one_table_point_matches_the_hand_calculation():
    # At 5 fF: Rd = slope / ln 4 = 1000 ohm, so tau = 5 ps. The table gives slew 53.0685 + 6.9315 = 60 ps and
    # delay 70 + 3.4657 = 73.4657 ps. With tau well below the ramp, the response during the ramp is
    # (t - t0 - tau) / dt, so its 20% to 80% time is 0.6 dt, giving dt = 100 ps, and its 50% point is
    # t0 + tau + 50 ps, giving t0 = 73.4657 - 5 - 50 = 18.4657 ps.
    thevenin = tables().thevenin(5e-15)

    assert thevenin.resistance == pytest.approx(1000.0, rel=5e-3)
    assert thevenin.duration == pytest.approx(100e-12, rel=5e-3, abs=0)
    assert thevenin.start == pytest.approx(18.4657e-12, rel=5e-3, abs=0)


def test_thevenin_behind_the_tail_resistance_matches_the_hand_calculation():
    # the same table point behind a tail resistance of 600 ohm, not the slope's 1000 ohm: tau = 3 ps, the slew
    # still gives dt = 100 ps, and t0 = 73.4657 - 3 - 50 = 20.4657 ps
    thevenin = tables(tail=600.0).thevenin(5e-15)

    assert thevenin.resistance == 600.0
    assert thevenin.duration == pytest.approx(100e-12, rel=5e-3, abs=0)
    assert thevenin.start == pytest.approx(20.4657e-12, rel=5e-3, abs=0)


@pytest.mark.parametrize("tail", [0.0, -600.0, math.nan])
def test_tail_resistance_that_is_not_positive_is_refused(tail):
    with pytest.raises(ceff.CeffError, match="not a positive resistance"):
        tables(tail=tail)


@pytest.mark.parametrize("level, duration, constant", [
    (0.2, 100e-12, 10e-12),   # reached during the ramp
    (0.8, 100e-12, 10e-12),   # after the ramp ends
    (0.5, 10e-12, 100e-12),
    (0.5, 100e-12, 0.0),
    (0.5, 0.0, 100e-12),
])
def test_rc_crossing_equals_a_dense_solution_of_the_response(level, duration, constant):
    times = np.linspace(0.0, duration + 12 * constant, 2_000_001)
    driven = np.clip(times / duration, 0.0, 1.0) if duration else np.ones_like(times)
    # the capacitor by the trapezoidal rule, independent of the closed form
    if constant == 0:
        response = driven
    else:
        weight = (times[1] - times[0]) / (2 * constant)
        response = lfilter([weight / (1 + weight)] * 2, [1, -(1 - weight) / (1 + weight)], driven)
    expected = np.interp(level, response, times)

    assert ceff.rc_crossing(level, duration, constant) == pytest.approx(expected, rel=1e-4)


def test_rc_crossing_of_a_step_is_rc_ln_2_at_half_swing():
    assert ceff.rc_crossing(0.5, 0.0, 10e-12) == pytest.approx(10e-12 * math.log(2), rel=1e-12)


@pytest.mark.parametrize("level", [0.0, 1.0, 1.2, -0.1])
def test_rc_crossing_outside_the_swing_is_refused(level):
    with pytest.raises(ceff.CeffError, match="outside the swing"):
        ceff.rc_crossing(level, 100e-12, 10e-12)


def test_zero_slew_is_refused_by_name():
    with pytest.raises(ceff.CeffError, match=r"no ramp fits delay 5e-11 s, slew 0 s, Rd 1000 ohm, C 1e-14 F"):
        ceff.fit_ramp(50e-12, 0.0, 1000.0, 10e-15, THRESHOLDS)


def test_ramp_slower_than_the_table_allows_is_refused():
    with pytest.raises(ceff.CeffError, match="below that of a step through Rd C, 13.86 ps"):
        ceff.fit_ramp(50e-12, 10e-12, 1000.0, 10e-15, THRESHOLDS)


def test_falling_slew_table_is_refused():
    falling = ceff.DriverTables(tables().delay_table, Table("slew", SLEWS, LOADS, np.full((2, 3), 50e-12)), 50e-12,
                                thresholds=THRESHOLDS)

    with pytest.raises(ceff.CeffError, match="does not rise"):
        falling.resistance(5e-15)


# table lookup off the grid, on a table whose corners all differ and which bends in both axes

GRID_SLEWS = (10e-12, 60e-12, 250e-12)
GRID_LOADS = (2e-15, 12e-15, 50e-15, 160e-15)
GRID_DELAYS = np.array([[21.0, 38.5, 86.0, 215.0], [33.0, 52.0, 101.5, 233.0], [70.0, 92.5, 148.0, 289.0]]) * 1e-12
GRID_SLEW_VALUES = np.array([[12.0, 41.0, 150.0, 462.0], [30.0, 55.5, 163.0, 478.0],
                             [95.0, 118.0, 214.0, 530.0]]) * 1e-12


def grid_tables(input_slew):
    return ceff.DriverTables(Table("delay", GRID_SLEWS, GRID_LOADS, GRID_DELAYS),
                             Table("slew", GRID_SLEWS, GRID_LOADS, GRID_SLEW_VALUES), input_slew,
                             thresholds=THRESHOLDS)


def by_hand(values, slew, load):
    """Along load within each of the two slew rows, then along slew; past the last index the last interval
    goes on."""
    row = 0 if slew < GRID_SLEWS[1] else 1
    column = 0 if load < GRID_LOADS[1] else 1 if load < GRID_LOADS[2] else 2
    share = (load - GRID_LOADS[column]) / (GRID_LOADS[column + 1] - GRID_LOADS[column])
    low = values[row][column] + share * (values[row][column + 1] - values[row][column])
    high = values[row + 1][column] + share * (values[row + 1][column + 1] - values[row + 1][column])
    return low + (slew - GRID_SLEWS[row]) / (GRID_SLEWS[row + 1] - GRID_SLEWS[row]) * (high - low)


def test_grid_bends_in_both_axes_and_its_corners_all_differ():
    for values in (GRID_DELAYS, GRID_SLEW_VALUES):
        assert len({values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]}) == 4
        steps = np.diff(values, axis=1) / np.diff(GRID_LOADS)
        assert not np.allclose(steps[:, 0], steps[:, 1]) and not np.allclose(steps[:, 1], steps[:, 2])
        steps = np.diff(values, axis=0) / np.diff(GRID_SLEWS)[:, None]
        assert not np.allclose(steps[0], steps[1])


@pytest.mark.parametrize("slew, load, outside", [
    (35e-12, 7e-15, False),
    (35e-12, 120e-15, False),
    (180e-12, 30e-15, False),
    (180e-12, 120e-15, False),
    (300e-12, 120e-15, True),
    (180e-12, 200e-15, True),
    (300e-12, 200e-15, True),
])
def test_table_lookup_matches_a_hand_interpolation(slew, load, outside):
    driver = grid_tables(slew)

    assert driver.delay(load) == pytest.approx(by_hand(GRID_DELAYS, slew, load), rel=1e-9, abs=0)
    assert driver.slew(load) == pytest.approx(by_hand(GRID_SLEW_VALUES, slew, load), rel=1e-9, abs=0)
    assert driver.extrapolated is outside


def test_driver_resistance_is_the_slew_slope_over_ln_4():
    # 27 fF and 33 fF both lie in the load interval from 12 fF to 50 fF, where the slew at 35 ps input is
    # halfway between the first two rows: (109 + 107.5) / 2 ps over 38 fF
    slope = ((150.0 - 41.0) + (163.0 - 55.5)) / 2 * 1e-12 / 38e-15

    assert grid_tables(35e-12).resistance(30e-15) == pytest.approx(slope / math.log(4), rel=1e-9)


# the linear parts against closed forms

def closed_form_crossing(level, start, duration, constant):
    """Crossing of a saturated ramp through one RC, by bisection on the closed form."""
    def value(t):
        def integral(x):
            return 0.0 if x <= 0 else x - constant * (1 - math.exp(-x / constant))
        return (integral(t - start) - integral(t - start - duration)) / duration
    low, high = start, start + duration + 50 * constant
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if value(middle) < level else (low, middle)
    return (low + high) / 2


def test_second_step_on_a_lumped_capacitor_equals_the_closed_form():
    driver = spef.Pin("U0", "X", "cell")
    tree = spef.RCTree("lumped", driver, [], [], {driver.node: 30e-15})
    thevenin = ceff.Thevenin(800.0, 12e-12, 40e-12)
    response, = ceff.net_responses(tree, {}, thevenin, [driver.node], THRESHOLDS)
    constant = 800.0 * 30e-15
    low, middle, high = (closed_form_crossing(level, 12e-12, 40e-12, constant) for level in (0.2, 0.5, 0.8))

    assert response.delay == pytest.approx(middle, rel=1e-3, abs=0)
    assert response.slew == pytest.approx(high - low, rel=1e-3, abs=0)


def test_pi_load_with_a_tiny_resistance_is_one_capacitor():
    # behind 1 kohm a unit-slope ramp charges 30 fF as t - tau (1 - exp(-t / tau)) with tau = 30 ps
    times = np.array([20e-12, 60e-12, 150e-12])
    near, far = ceff.pi_ramp(pimodel.Pi(10e-15, 1e-3, 20e-15), 1000.0)(times).T
    single = times - 30e-12 * (1 - np.exp(-times / 30e-12))

    assert near == pytest.approx(single, rel=1e-4)
    assert far == pytest.approx(single, rel=1e-4)


# the charge window and the Ceff search

def pi_charge_by_steps(pi, rd, window, steps=200000):
    """The charge that the pi load draws from the unit-slope ramp through rd up to window, by explicit
    trapezoid steps of the two node equations, as a second calculation."""
    near, far, charge = 0.0, 0.0, 0.0
    step = window / steps
    for count in range(steps):
        time = count * step
        def slopes(near, far, time):
            source = (time - near) / rd
            between = (near - far) / float(pi.resistance)
            return (source - between) / float(pi.near), between / float(pi.far), source
        first = slopes(near, far, time)
        guess = slopes(near + step * first[0], far + step * first[1], time + step)
        near += step * (first[0] + guess[0]) / 2
        far += step * (first[1] + guess[1]) / 2
        charge += step * (first[2] + guess[2]) / 2
    return charge


def test_ramp_charges_match_a_second_calculation():
    pi = pimodel.Pi(8e-15, 2000.0, 60e-15)
    loaded, single = ceff.ramp_charges(pi, 600.0, 30e-15, 90e-12)
    # a capacitance C behind R from the ramp t: C (T - RC (1 - exp(-T / RC)))
    constant = 600.0 * 30e-15

    assert loaded == pytest.approx(pi_charge_by_steps(pi, 600.0, 90e-12), rel=1e-5, abs=0)
    assert single == pytest.approx(30e-15 * (90e-12 - constant * (1 - math.exp(-90e-12 / constant))), rel=1e-12, abs=0)


@pytest.mark.parametrize("slew_offset, load, limited_by", [(53.0685e-12, 5e-15, "slew"), (0.0, 50e-15, "ramp")])
def test_charge_window_is_the_lesser_of_the_slew_span_and_1_4_ramps(slew_offset, load, limited_by):
    # at 5 fF the ramp (dt 100 ps) makes nearly all of the 60 ps slew, so the window is 100 ps against 140 ps;
    # at 50 fF without an offset the driver's RC makes most of the slew and 1.4 dt is the lesser
    driver = tables(slew_offset=slew_offset, tail=800.0)
    thevenin = driver.thevenin(load)
    by_slew, by_ramp = driver.slew(load) / 0.6, 1.4 * thevenin.duration
    window = ceff.charge_window(driver, load, thevenin)

    assert (by_slew < by_ramp) is (limited_by == "slew")
    assert window == pytest.approx(min(by_slew, by_ramp), rel=1e-12, abs=0)


def test_ceff_of_a_net_without_resistance_is_ctotal():
    result = ceff.find_ceff(pimodel.Pi(40e-15, 0.0, 0.0), tables(tail=700.0), "lumped")

    assert result.ceff == 40e-15


def test_ceff_of_a_pi_load_without_resistance_is_ctotal_without_a_search(monkeypatch):
    def searched(pi, driver, capacitance):
        raise AssertionError(f"the charge balance was evaluated at {capacitance * 1e15:.4g} fF")

    monkeypatch.setattr(ceff, "charge_mismatch", searched)
    result = ceff.find_ceff(pimodel.Pi(10e-15, 0.0, 30e-15), tables(tail=700.0), "short")

    assert result.ceff == 40e-15
    assert (result.iterations, result.history) == (0, [])


def test_ceff_balances_the_charge_of_a_resistive_far_end_load():
    pi = pimodel.Pi(8e-15, 2000.0, 60e-15)
    driver = tables(tail=600.0)
    result = ceff.find_ceff(pi, driver, "far")
    window = ceff.charge_window(driver, result.ceff, result.thevenin)
    single = result.ceff * (window - 600.0 * result.ceff * -math.expm1(-window / (600.0 * result.ceff)))

    assert float(pi.near) < result.ceff < 0.9 * float(pi.total)
    assert result.thevenin.resistance == 600.0
    assert single == pytest.approx(pi_charge_by_steps(pi, 600.0, window), rel=2e-4, abs=0)


def test_ceff_search_that_does_not_settle_stops_by_name():
    with pytest.raises(ceff.CeffError, match="far: Ceff did not settle in 1 passes"):
        ceff.find_ceff(pimodel.Pi(8e-15, 2000.0, 60e-15), tables(tail=600.0), "far", limit=1)


def test_bracket_without_a_root_stops_by_name(monkeypatch):
    monkeypatch.setattr(ceff, "charge_mismatch", lambda pi, driver, capacitance: (1e-15, None, None))

    with pytest.raises(ceff.CeffError, match="far: the charge balance has no root between C2 8 fF and Ctotal 68 fF"):
        ceff.find_ceff(pimodel.Pi(8e-15, 2000.0, 60e-15), tables(tail=600.0), "far")


def test_capacitance_where_no_ramp_fits_stops_by_name():
    # behind 100 kohm even C2 charges more slowly than the table's slew
    with pytest.raises(ceff.CeffError, match=r"far: at 8 fF: no ramp fits"):
        ceff.find_ceff(pimodel.Pi(8e-15, 2000.0, 60e-15), tables(tail=1e5), "far")


def test_load_without_capacitance_is_refused():
    with pytest.raises(ceff.CeffError, match="no capacitance"):
        ceff.find_ceff(pimodel.Pi(0.0, 0.0, 0.0), tables(tail=600.0), "empty")


def test_extrapolation_flag_tells_of_the_answer_alone():
    # the search looks up Ctotal past the last index, the answer lies inside it
    pi = pimodel.Pi(5e-15, 3000.0, 98e-15)
    driver = tables(tail=600.0)
    result = ceff.find_ceff(pi, driver, "far")

    assert pi.total > LOADS[-1] > result.ceff
    assert not driver.extrapolated


def test_negative_table_delay_gives_a_ramp_that_starts_earlier():
    thevenin = ceff.fit_ramp(-5e-12, 60e-12, 1000.0, 5e-15, THRESHOLDS)

    assert thevenin.start == pytest.approx(-5e-12 - 5e-12 - 50e-12, rel=5e-3, abs=0)


def test_pi_load_without_a_near_capacitance_is_refused():
    with pytest.raises(ceff.CeffError, match="no near capacitance"):
        ceff.pi_ramp(pimodel.Pi(0.0, 2000.0, 40e-15), 1000.0)
