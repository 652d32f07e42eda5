import pytest

from kozeff.liberty import LibertyError, lookup

SLEWS = (1.0, 2.0, 4.0)
LOADS = (10.0, 20.0, 40.0)
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 5.0, 8.0],
         [6.0, 9.0, 15.0]]


def test_grid_points_exact():
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert lookup(SLEWS, LOADS, TABLE, slew, load) == (TABLE[row][column], False)


def test_first_interval():
    # u = 0.25, v = 0.75 over corners 1, 2, 3, 5
    value, outside = lookup(SLEWS, LOADS, TABLE, 1.25, 17.5)

    assert value == pytest.approx(2.4375)
    assert not outside


def test_last_interval():
    # u = 0.75, v = 0.75 over corners 5, 8, 9, 15
    value, outside = lookup(SLEWS, LOADS, TABLE, 3.5, 35.0)

    assert value == pytest.approx(11.9375)
    assert not outside


def test_mixed_intervals():
    # u = 0.5 in the last slew interval, v = 0.25 in the first load interval, over corners 3, 5, 6, 9
    value, _ = lookup(SLEWS, LOADS, TABLE, 3.0, 12.5)

    assert value == pytest.approx(5.125)


def test_extrapolates_beyond_both_axes():
    # u = 2, v = 2 from the last interval: 5 - 16 - 18 + 60
    assert lookup(SLEWS, LOADS, TABLE, 6.0, 60.0) == (pytest.approx(31.0), True)


@pytest.mark.parametrize("slew, load, expected", [(4.0, 60.0, 21.0), (6.0, 40.0, 22.0), (6.0, 30.0, 17.5)])
def test_extrapolates_beyond_one_axis(slew, load, expected):
    assert lookup(SLEWS, LOADS, TABLE, slew, load) == (pytest.approx(expected), True)


def test_below_first_index_is_flagged():
    # u = -0.5 from the first interval, at load 10
    assert lookup(SLEWS, LOADS, TABLE, 0.5, 10.0) == (pytest.approx(0.0), True)


def test_shape_must_fit():
    with pytest.raises(LibertyError, match="shape"):
        lookup(SLEWS, LOADS, [row[:2] for row in TABLE], 1.5, 15.0)


@pytest.mark.parametrize("slews, loads", [((1.0, 4.0, 2.0), LOADS), (SLEWS, (10.0, 20.0, 20.0))])
def test_index_must_rise(slews, loads):
    with pytest.raises(LibertyError, match="rise"):
        lookup(slews, loads, TABLE, 1.5, 15.0)
