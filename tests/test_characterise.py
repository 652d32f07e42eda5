import itertools
import math

import numpy as np
import pytest

from kozeff import benches, characterise, kits, spice
from kozeff.characterise import Arc, Budget, CharacteriseError, arcs, evaluate, measure
from kozeff.kits import Corner

CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "")
KIT = kits.kit("sky130")


# cell logic

TRUTH = [
    ("A", ("A",), lambda pins: pins["A"]),
    ("!A", ("A",), lambda pins: 1 - pins["A"]),
    ("!((A1&A2)|B1)", ("A1", "A2", "B1"), lambda pins: int(not ((pins["A1"] and pins["A2"]) or pins["B1"]))),
    ("(!S&A0)|(S&A1)", ("A0", "A1", "S"), lambda pins: pins["A1"] if pins["S"] else pins["A0"]),
    ("!(A|B)", ("A", "B"), lambda pins: int(not (pins["A"] or pins["B"]))),
    ("A^B", ("A", "B"), lambda pins: pins["A"] ^ pins["B"]),
    ("!!A", ("A",), lambda pins: pins["A"]),
]


@pytest.mark.parametrize("function, pins, truth", TRUTH, ids=[case[0] for case in TRUTH])
def test_evaluate_truth_table(function, pins, truth):
    for values in itertools.product((0, 1), repeat=len(pins)):
        state = dict(zip(pins, values))
        assert evaluate(function, state) == truth(state), state


def test_evaluate_unknown_pin():
    with pytest.raises(CharacteriseError, match="pin"):
        evaluate("A&C", {"A": 1, "B": 0})


@pytest.mark.parametrize("function", ["A&", "(A|B", "A|B)", "A!", "A&&B", "", "A-B", "A/B"])
def test_evaluate_garbled(function):
    with pytest.raises(CharacteriseError):
        evaluate(function, {"A": 1, "B": 0})


def test_arcs_aoi():
    found = {arc.pin: arc for arc in arcs("!((A1&A2)|B1)", ("A1", "A2", "B1"), "Y", "aoi")}

    assert sorted(found) == ["A1", "A2", "B1"]
    assert {arc.sense for arc in found.values()} == {"negative_unate"}
    assert len(found["B1"].states) == 3
    assert set(found["B1"].states) == {(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))}


def test_arcs_mux_select():
    found = {arc.pin: arc for arc in arcs("(!S&A0)|(S&A1)", ("A0", "A1", "S"), "X", "mux")}

    assert found["S"].sense == "non_unate"
    assert set(found["S"].states) == {(("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))}
    assert found["A0"].sense == found["A1"].sense == "positive_unate"


def test_arcs_buffer():
    assert arcs("A", ("A",), "X", "buf") == [Arc("buf", "A", "X", "positive_unate", ((),), "A")]


def test_arcs_skip_pin_that_never_switches():
    found = arcs("A&B", ("A", "B", "C"), "X", "and")

    assert [arc.pin for arc in found] == ["A", "B"]


@pytest.mark.parametrize("function, input_edge, output_edge", [
    ("!A", "rise", "fall"), ("!A", "fall", "rise"), ("A", "rise", "rise"), ("A", "fall", "fall"),
])
def test_output_edge(function, input_edge, output_edge):
    arc = arcs(function, ("A",), "Y", "cell")[0]

    assert arc.output_edge(input_edge, ()) == output_edge


# measurements

def result(**values):
    base = {"t_in": 100e-12, "t_out": 130e-12, "t_low": 120e-12, "t_high": 145e-12,
            "v_start": 0.0, "v_end": 1.8, "q_in": -2e-15}
    return spice.Result("buf.A.none.rise", {**base, **values}, 100, 0, 1e-14)


@pytest.mark.parametrize("output_edge, start", [("rise", 0.037), ("fall", 1.8 - 0.037)])
def test_measure_start_off_rail(output_edge, start):
    end = 1.8 if output_edge == "rise" else 0.0

    with pytest.raises(CharacteriseError, match="starts"):
        measure(result(v_start=start, v_end=end), CORNER, output_edge)


@pytest.mark.parametrize("output_edge, start", [("rise", 0.035), ("fall", 1.8 - 0.035)])
def test_measure_start_just_inside(output_edge, start):
    end = 1.8 if output_edge == "rise" else 0.0

    point = measure(result(v_start=start, v_end=end), CORNER, output_edge)

    assert point.delay == pytest.approx(30e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("output_edge, start, end", [("rise", 0.0, 1.75), ("fall", 1.8, 0.05)])
def test_measure_end_not_settled(output_edge, start, end):
    with pytest.raises(CharacteriseError, match="settle"):
        measure(result(v_start=start, v_end=end), CORNER, output_edge)


def test_measure_rising_output():
    point = measure(result(t_in=100e-12, t_out=137e-12, t_low=121e-12, t_high=158e-12), CORNER, "rise")

    assert point.delay == pytest.approx(37e-12, rel=1e-6, abs=0)
    assert point.slew == pytest.approx(37e-12, rel=1e-6, abs=0)
    assert point.charge == -2e-15


def test_measure_falling_output():
    values = {"t_in": 100e-12, "t_out": 142e-12, "t_low": 171e-12, "t_high": 118e-12, "v_start": 1.8, "v_end": 0.0}
    point = measure(result(**values), CORNER, "fall")

    assert point.delay == pytest.approx(42e-12, rel=1e-6, abs=0)
    assert point.slew == pytest.approx(53e-12, rel=1e-6, abs=0)


# error budget

def test_budget_floor():
    budget = Budget()

    assert budget.allowed(20e-12) == pytest.approx(0.6e-12, rel=1e-6, abs=0)
    assert budget.allowed(-20e-12) == pytest.approx(0.6e-12, rel=1e-6, abs=0)
    assert budget.allowed(40e-12) == pytest.approx(0.6e-12, rel=1e-6, abs=0)


def test_budget_fraction():
    budget = Budget()

    assert budget.allowed(100e-12) == pytest.approx(1.5e-12, rel=1e-6, abs=0)
    assert budget.allowed(41e-12) == pytest.approx(0.615e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("reference, inside, outside", [
    (20e-12, 0.599e-12, 0.601e-12),
    (100e-12, 1.499e-12, 1.501e-12),
])
def test_budget_limit(reference, inside, outside):
    budget = Budget()

    assert inside / budget.allowed(reference) <= 1
    assert outside / budget.allowed(reference) > 1


# side states

DRIVER = type("Driver", (), {"name": "test_cell"})()


def fake_measurements(points):
    measurements = characterise.Measurements(None, None, None, None)
    measurements.points.update(points)
    return measurements


def test_when_and_sdf_cond_of_a_state():
    assert characterise.when((("A1", 0), ("A2", 1))) == ("!A1&A2", "A1 == 1'b0 && A2 == 1'b1")


def test_mux_select_sense_and_edge_per_state():
    select = {arc.pin: arc for arc in arcs("(!S&A0)|(S&A1)", ("A0", "A1", "S"), "X", "mux")}["S"]
    rising = (("A0", 0), ("A1", 1))
    falling = (("A0", 1), ("A1", 0))

    assert select.state_sense(rising) == "positive_unate"
    assert select.state_sense(falling) == "negative_unate"
    assert select.input_edge("rise", rising) == "rise"
    assert select.input_edge("rise", falling) == "fall"


@pytest.mark.parametrize("first, second", [((100e-12, 40e-12), (90e-12, 60e-12)),
                                           ((90e-12, 60e-12), (100e-12, 40e-12))])
def test_each_state_keeps_its_own_table(first, second):
    arc = characterise.arcs("!((A1&A2)|B1)", ("A1", "A2", "B1"), "Y", "a21oi")[2]
    cell = characterise.Cell("c0", DRIVER, (), ("A1", "A2", "B1"), (1e-11,), (1e-15,))
    cell.arcs = [arc]
    points = {}
    for index, state in enumerate(arc.states):
        rise = first if index == 0 else second
        points[("c0", "B1", state, "fall", 1e-11, 1e-15)] = characterise.Point(*rise, 0.0)
        points[("c0", "B1", state, "rise", 1e-11, 1e-15)] = characterise.Point(50e-12 + index * 1e-12, 30e-12, 0.0)

    tables = characterise._tables(fake_measurements(points), cell)

    assert tables[("B1", arc.states[0], "rise")]["delay"][0, 0] == first[0]
    assert tables[("B1", arc.states[0], "rise")]["slew"][0, 0] == first[1]
    assert tables[("B1", arc.states[1], "rise")]["delay"][0, 0] == second[0]
    assert tables[("B1", arc.states[1], "rise")]["slew"][0, 0] == second[1]
    assert tables[("B1", arc.states[2], "fall")]["delay"][0, 0] == 52e-12


def test_missing_output_edge_fails_by_name():
    arc = characterise.arcs("!A", ("A",), "Y", "inv")[0]
    cell = characterise.Cell("c0", DRIVER, (), ("A",), (1e-11,), (1e-15,))
    measurements = fake_measurements({("c0", "A", (), "rise", 1e-11, 1e-15): characterise.Point(1e-11, 1e-11, 0.0)})

    with pytest.raises(characterise.CharacteriseError, match=r"test_cell: arc A \(none\) has no rise run"):
        measurements.point(cell, arc, (), "rise", 1e-11, 1e-15)


# range of the stage budget

def region_cell(region):
    return characterise.Cell("c0", DRIVER, (), ("A",), (1e-11, 2e-11, 4e-11), (1e-15, 2e-15, 4e-15), region=region)


@pytest.mark.parametrize("region, row, column, expected", [
    ((1.5e-11, 1.6e-11, 1.5e-15, 1.6e-15), 0, 0, True),
    ((2.01e-11, 3e-11, 1.5e-15, 1.6e-15), 0, 0, False),
    ((2.01e-11, 3e-11, 1.5e-15, 1.6e-15), 1, 0, True),
    ((1.5e-11, 1.6e-11, 2.01e-15, 3e-15), 0, 0, False),
    ((1.5e-11, 1.6e-11, 1.99e-15, 3e-15), 0, 0, True),
    (None, 0, 0, False),
])
def test_grid_cell_inside_the_stage_range(region, row, column, expected):
    assert characterise.inside(region_cell(region), row, column) is expected


def test_budget_outside_the_stage_range():
    budget = Budget()

    assert budget.allowed(100e-12, inside=False) == pytest.approx(2.5e-12, rel=1e-6, abs=0)
    assert budget.allowed(20e-12, inside=False) == pytest.approx(1.0e-12, rel=1e-6, abs=0)
    assert budget.allowed(100e-12, inside=True) == pytest.approx(1.5e-12, rel=1e-6, abs=0)


# cells that miss the interpolation budget

def library_entry(name, failing):
    cell = characterise.Cell("c0", type("Driver", (), {"name": name})(), (), ("A",), (1e-11,), (1e-15,))
    return {"cell": cell, "failing": failing}


def test_cell_over_the_budget_is_left_out_and_must_be_listed():
    error = {"kind": "slew", "pin": "A", "edge": "rise", "error": 1.2e-12, "ratio": 1.3}
    library = [library_entry("good_cell", []), library_entry("bad_cell", [error])]

    kept, missed, unlisted = characterise.left_out(library, {})
    assert [entry["cell"].driver.name for entry in kept] == ["good_cell"]
    assert "bad_cell" in missed[0] and "+1.200 ps" in missed[0]
    assert unlisted == ["bad_cell"]

    kept, missed, unlisted = characterise.left_out(library, {"kozeff:interpolation:bad_cell": "misses by 1.2 ps"})
    assert unlisted == []


def test_cell_with_no_centre_over_the_budget_is_kept():
    kept, missed, _ = characterise.left_out([library_entry("edge_cell", [])], {})

    assert len(kept) == 1 and not missed


# output current vectors

LOAD = 10e-15
SLEW = 30e-12


def wave(output_edge, points):
    """A PWL output in shares of the swing, as (time, share) pairs, turned into volts for the edge."""
    times = [time for time, _ in points]
    shares = [share for _, share in points]

    def volts(time):
        share = float(np.interp(time, times, shares))
        return CORNER.vdd * (share if output_edge == "rise" else 1 - share)

    def last_crossing(share):
        found = None
        for (t0, s0), (t1, s1) in zip(points, points[1:]):
            if s0 < share <= s1:
                found = t0 + (share - s0) / (s1 - s0) * (t1 - t0)
        return found

    return volts, last_crossing


def current_values(output_edge, points, charge_scale=1.0):
    """The measurements that the vector lines of one run would print for the PWL output."""
    volts, last_crossing = wave(output_edge, points)
    start = benches.TIME_DELAY
    values = {"t_in": start + SLEW / 1.2, "c_start": volts(start), "c_ramp": volts(start + SLEW / 0.6)}
    for index, share in enumerate(characterise.VECTOR_LEVELS):
        values[f"c_level{index:02d}"] = last_crossing(share)
    first = values["c_level00"]
    window = np.linspace(start, first, 20001)
    shares = [(volts(time) / CORNER.vdd if output_edge == "rise" else 1 - volts(time) / CORNER.vdd) for time in window]
    kick = float(window[int(np.argmin(shares))])
    values["c_kick_time"], values["c_kick"] = kick, volts(kick)
    for index, share in enumerate(characterise.BEFORE_KICK, 1):
        values[f"c_before{index}"] = volts(characterise.substituted(kick - share * (kick - start)))
    for index, share in enumerate(characterise.AFTER_KICK, 1):
        values[f"c_after{index}"] = volts(characterise.substituted(first - share * (first - kick)))
    last = values[f"c_level{len(characterise.VECTOR_LEVELS) - 1:02d}"]
    values["c_charge"] = charge_scale * LOAD * (volts(last) - values["c_start"])
    return values


def integrated(vector, output_edge, vdd=CORNER.vdd):
    """Output volts at every knot of a vector charging its load from the edge's starting rail."""
    start = 0.0 if output_edge == "rise" else vdd
    steps = np.diff(vector.times) * (np.asarray(vector.currents[:-1]) + np.asarray(vector.currents[1:])) / 2
    return start + np.concatenate(([0.0], np.cumsum(steps))) / vector.load


def first_time(vector, output_edge, share, vdd=CORNER.vdd):
    volts = integrated(vector, output_edge, vdd)
    shares = volts / vdd if output_edge == "rise" else 1 - volts / vdd
    for index in range(len(shares) - 1):
        if shares[index] < share <= shares[index + 1]:
            return vector.times[index] + ((share - shares[index]) / (shares[index + 1] - shares[index])
                                          * (vector.times[index + 1] - vector.times[index]))
    raise AssertionError(f"the vector never reaches {share}")


# a straight output edge from 110 ps to 160 ps, after a Miller kick of 5% of the swing the other way
STRAIGHT = [(50e-12, 0.0), (110e-12, 0.0), (160e-12, 1.0), (400e-12, 1.0)]
KICKED = [(50e-12, 0.0), (90e-12, -0.05), (110e-12, 0.0), (160e-12, 1.0), (400e-12, 1.0)]


@pytest.mark.parametrize("output_edge, sign", [("rise", 1.0), ("fall", -1.0)])
def test_vector_of_a_straight_edge_is_load_times_slope(output_edge, sign):
    values = current_values(output_edge, STRAIGHT)
    vector = characterise.current_vector(spice.Result("run", values, 1, 0, 1e-15), KIT, CORNER, output_edge, SLEW, LOAD)

    # hand calculation: 10 fF through 1.8 V in 50 ps is 0.36 mA, into the load for a rise and out of it for a fall
    after_first = [current for time, current in zip(vector.times, vector.currents) if time > 111e-12]
    middle = [current for time, current in zip(vector.times, vector.currents) if 120e-12 < time < 150e-12]
    assert after_first == pytest.approx([sign * 0.36e-3] * len(after_first), rel=1e-3, abs=0)
    assert middle == pytest.approx([sign * 0.36e-3] * len(middle), rel=1e-9, abs=0)
    assert (vector.slew, vector.load, vector.reference_time) == (SLEW, LOAD, pytest.approx(75e-12, rel=1e-6, abs=0))
    # the output holds the rail until 110 ps, so the vector starts at the last boundary before that: a tenth
    # of the way back from the first level (110.5 ps) to the input's start
    assert vector.times[0] == pytest.approx(104.45e-12, abs=1e-18)
    assert all(b > a for a, b in zip(vector.times, vector.times[1:]))


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
@pytest.mark.parametrize("points", [STRAIGHT, KICKED], ids=["straight", "kicked"])
def test_vector_integrates_to_the_run_delay_and_slew(output_edge, points):
    values = current_values(output_edge, points)
    vector = characterise.current_vector(spice.Result("run", values, 1, 0, 1e-15), KIT, CORNER, output_edge, SLEW, LOAD)
    _, last_crossing = wave(output_edge, points)

    delay = first_time(vector, output_edge, 0.5) - vector.reference_time
    slew = first_time(vector, output_edge, 0.8) - first_time(vector, output_edge, 0.2)
    assert delay == pytest.approx(last_crossing(0.5) - values["t_in"], abs=0.01e-12)
    assert slew == pytest.approx(last_crossing(0.8) - last_crossing(0.2), abs=0.01e-12)
    volts = integrated(vector, output_edge)
    reached = volts[-1] / CORNER.vdd if output_edge == "rise" else 1 - volts[-1] / CORNER.vdd
    assert reached == pytest.approx(0.99, abs=1e-6)


def test_vector_of_a_curved_edge_meets_every_level():
    # an RC charge with a 40 ps time constant, whose current falls from one interval to the next
    points = [(50e-12, 0.0), (100e-12, 0.0)] + [(100e-12 + step * 1e-12, 1 - math.exp(-step / 40))
                                                 for step in range(1, 400)]
    values = current_values("rise", points)
    vector = characterise.current_vector(spice.Result("run", values, 1, 0, 1e-15), KIT, CORNER, "rise", SLEW, LOAD)
    _, last_crossing = wave("rise", points)

    for share in (0.2, 0.5, 0.8, 0.9):
        assert first_time(vector, "rise", share) == pytest.approx(last_crossing(share), abs=1e-16)


def test_kick_is_kept_with_its_own_sign():
    values = current_values("rise", KICKED)
    vector = characterise.current_vector(spice.Result("run", values, 1, 0, 1e-15), KIT, CORNER, "rise", SLEW, LOAD)
    volts = integrated(vector, "rise")

    # down to 5% of the swing below the rail at 90 ps, 10 fF at 0.09 V over 40 ps
    assert min(volts) == pytest.approx(-0.09, abs=1e-3)
    assert vector.currents[0] == pytest.approx(-LOAD * 0.09 / 40e-12, rel=1e-3, abs=0)


def opensta_volts(vector, output_edge):
    """The vector integrated as OpenSTA 3.1 does it before inverting it: in single precision, from 0 V, with
    a falling output's current negated, in the library's units (ns, pF, mA)."""
    times = np.float32(np.asarray(vector.times) / 1e-9)
    currents = np.float32(np.asarray(vector.currents) / 1e-3)
    load = np.float32(vector.load / 1e-12)
    volts = [np.float32(0.0)]
    for index in range(1, len(times)):
        step = (currents[index] + currents[index - 1]) / np.float32(2) * (times[index] - times[index - 1]) / load
        volts.append(volts[-1] + (step if output_edge == "rise" else -step))
    return volts


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_vector_starts_where_the_output_leaves_its_first_value(output_edge):
    # the output holds its rail past the input ramp and the three points before the first level, which gave
    # a vector that began with two currents of exactly zero
    values = current_values(output_edge, STRAIGHT)
    held = [values[name] for name in ("c_start", "c_ramp", "c_after1", "c_after2", "c_after3")]
    assert held == [held[0]] * len(held)

    vector = characterise.current_vector(spice.Result("run", values, 1, 0, 1e-15), KIT, CORNER, output_edge, SLEW, LOAD)

    assert vector.times[0] == pytest.approx(104.45e-12, abs=1e-18)
    assert vector.currents[0] == vector.currents[1] != 0
    volts = opensta_volts(vector, output_edge)
    assert volts[1] > volts[0]
    delay = first_time(vector, output_edge, 0.5) - vector.reference_time
    assert delay == pytest.approx(110e-12 + 0.5 * 50e-12 - values["t_in"], abs=0.01e-12)


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_vector_whose_output_moves_a_microvolt_keeps_the_input_start(output_edge):
    # the first boundary after the input's start is halfway from there to the first level, at 80.25 ps
    values = current_values(output_edge, STRAIGHT)
    values["c_after1"] += 1e-6 if output_edge == "rise" else -1e-6

    vector = characterise.current_vector(spice.Result("run", values, 1, 0, 1e-15), KIT, CORNER, output_edge, SLEW, LOAD)

    assert vector.times[0] == benches.TIME_DELAY
    # 10 fF through 1 uV in 30.25 ps
    assert abs(vector.currents[0]) == pytest.approx(LOAD * 1e-6 / 30.25e-12, rel=1e-6, abs=0)
    volts = opensta_volts(vector, output_edge)
    assert volts[1] > volts[0]


@pytest.mark.parametrize("scale", [0.94, 1.06, 2.0, -1.0])
def test_vector_whose_sense_charge_differs_fails_by_name(scale):
    values = current_values("rise", STRAIGHT, charge_scale=scale)

    with pytest.raises(CharacteriseError, match="cell.A.none.rise: the sense source"):
        characterise.current_vector(spice.Result("cell.A.none.rise", values, 1, 0, 1e-15), KIT, CORNER, "rise", SLEW,
                                            LOAD)


@pytest.mark.parametrize("scale", [0.96, 1.04])
def test_vector_whose_sense_charge_is_just_inside_passes(scale):
    values = current_values("rise", STRAIGHT, charge_scale=scale)

    characterise.current_vector(spice.Result("run", values, 1, 0, 1e-15), KIT, CORNER, "rise", SLEW, LOAD)


def test_vector_with_levels_out_of_order_fails_by_name():
    values = current_values("fall", STRAIGHT)
    values["c_level10"], values["c_level11"] = values["c_level11"], values["c_level10"]

    with pytest.raises(CharacteriseError, match="cell.A.none.fall: current vector boundary"):
        characterise.current_vector(spice.Result("cell.A.none.fall", values, 1, 0, 1e-15), KIT, CORNER, "fall", SLEW,
                                            LOAD)


@pytest.mark.parametrize("name", ["c_level00", "c_charge", "c_kick_time", "c_after2"])
def test_vector_with_a_missing_measurement_fails_by_name(name):
    values = current_values("rise", STRAIGHT)
    del values[name]

    with pytest.raises(CharacteriseError, match=f"cell.A.none.rise: .*{name}"):
        characterise.current_vector(spice.Result("cell.A.none.rise", values, 1, 0, 1e-15), KIT, CORNER, "rise", SLEW,
                                            LOAD)


@pytest.mark.parametrize("output_edge, direction, extreme, first_level", [
    ("rise", "rise=last", "min_at", "0.018"), ("fall", "fall=last", "max_at", "1.782")])
def test_current_measures_follow_the_output_edge(output_edge, direction, extreme, first_level):
    cell = characterise.Cell("c0", type("Driver", (), {"name": "inv", "output": "Y"})(), (), ("A",), (SLEW,), (LOAD,))
    lines, names = characterise.current_measures(KIT, cell, CORNER, output_edge, SLEW)
    text = "\n".join(lines)

    assert f"meas tran c_level00 when v(c0_Y)={first_level} {direction}" in text
    assert f"c_kick_time {extreme} v(c0_Y)" in text
    assert "integ i(vc0_sense)" in text
    assert text.count(direction) == len(characterise.VECTOR_LEVELS)
    assert {line.split()[2] for line in lines if line.startswith("meas")} == set(names)


def test_vectors_only_on_the_starting_grid():
    cell = characterise.Cell("c0", DRIVER, (), ("A",), (1e-11, 1.5e-11, 2e-11), (1e-15, 2e-15),
                             vector_slews=(1e-11, 2e-11), vector_loads=(1e-15, 2e-15))

    assert characterise.records_current(cell, None, (), "rise", 2e-11, 1e-15)
    assert not characterise.records_current(cell, None, (), "rise", 1.5e-11, 1e-15)
    assert not characterise.records_current(cell, None, (), "rise", 2e-11, 1.5e-15)


@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_vector_of_a_run_gives_its_delay_and_slew(tmp_path, edge):
    from kozeff import kits

    kit = kits.kit("sg13g2")
    corner = kit.corner()
    cell = characterise.cells_of(kit, corner, ["sg13g2_inv_1"])[0]
    arc = cell.arcs[0]
    slew, load = cell.vector_slews[3], cell.vector_loads[4]
    run = characterise.arc_run(kit, corner, cell, arc, (), edge, slew, load, resistance=5e3, vectors=True)
    with spice.Simulator(kit, tmp_path, workers=1) as simulator:
        result, = simulator.run(benches.bench(kit, corner, cell), [run])
    output_edge = arc.output_edge(edge, ())
    point = measure(result, corner, output_edge)
    vector = characterise.current_vector(result, kit, corner, output_edge, slew, load)
    volts = integrated(vector, output_edge, corner.vdd)
    reached = volts[-1] / corner.vdd if output_edge == "rise" else 1 - volts[-1] / corner.vdd

    def crossing(share):
        return first_time(vector, output_edge, share, corner.vdd)

    assert crossing(0.5) - vector.reference_time == pytest.approx(point.delay, rel=2e-3, abs=0)
    assert crossing(0.8) - crossing(0.2) == pytest.approx(point.slew, rel=2e-3, abs=0)
    assert reached > 0.95
    # the net charge carries the edge's sign: into the load for a rise, out of it for a fall
    charge = np.sum(np.diff(vector.times) * (np.asarray(vector.currents[:-1]) + np.asarray(vector.currents[1:])) / 2)
    assert charge * (1 if output_edge == "rise" else -1) > 0



@pytest.mark.ngspice
def test_vector_of_a_slow_select_starts_where_the_output_moves(tmp_path):
    from kozeff import kits

    # sg13g2_mux2_1 S rising with A0=1 A1=0 at the slowest slew holds its output at the supply to every
    # printed digit until well into the input ramp
    kit = kits.kit("sg13g2")
    corner = kit.corner()
    cell = characterise.cells_of(kit, corner, ["sg13g2_mux2_1"])[0]
    arc = next(arc for arc in cell.arcs if arc.pin == "S")
    state = next(state for state in arc.states if dict(state) == {"A0": 1, "A1": 0})
    slew, load = cell.vector_slews[-1], cell.vector_loads[0]
    run = characterise.arc_run(kit, corner, cell, arc, state, "rise", slew, load, resistance=5e3, vectors=True)
    with spice.Simulator(kit, tmp_path, workers=1) as simulator:
        result, = simulator.run(benches.bench(kit, corner, cell), [run])
    assert result.values["c_before1"] == result.values["c_start"] == corner.vdd

    vector = characterise.current_vector(result, kit, corner, "fall", slew, load)
    point = measure(result, corner, "fall")

    assert vector.times[0] > benches.TIME_DELAY
    assert vector.currents[0] == vector.currents[1] != 0
    volts = opensta_volts(vector, "fall")
    assert volts[1] != volts[0]
    delay = first_time(vector, "fall", 0.5, corner.vdd) - vector.reference_time
    assert delay == pytest.approx(point.delay, rel=2e-3, abs=0)


# the committed sample

def vector_block(slew):
    return (f"        vector (ccs_vector) {{\n          reference_time : 0.05;\n          index_1 (\"{slew}\");\n"
            f"          index_2 (\"0.001\");\n          index_3 (\"0.05, 0.06\");\n          values (\"0.1, 0.2\");\n"
            "        }\n")


@pytest.mark.parametrize("order", [("10", "9", "0.5"), ("0.5", "10", "9")])
def test_sample_keeps_the_vectors_of_the_middle_slew(order):
    text = "      output_current_rise () {\n" + "".join(vector_block(slew) for slew in order) + "      }\n"

    thinned, kept = characterise.one_slew_of_vectors(text)

    assert kept == "9"
    assert thinned == "      output_current_rise () {\n" + vector_block("9") + "      }\n"


def test_sample_without_vectors_fails():
    with pytest.raises(CharacteriseError, match="no current vector"):
        characterise.one_slew_of_vectors("  cell (inv) {\n  }\n")


# receiver capacitance in the build

def test_failed_receiver_measurement_stops_the_build_by_cell(monkeypatch):
    from kozeff import receivers

    def failing(kit, corner, simulator, cell):
        raise receivers.ReceiverError("inv.A.none.rise.s5p.receiver: measurement q_first is missing")

    monkeypatch.setattr(receivers, "measure", failing)
    cell = characterise.Cell("c0", DRIVER, (), ("A",), (1e-11,), (1e-15,))

    with pytest.raises(CharacteriseError, match="test_cell: receiver capacitance failed: inv.A.none.rise.s5p.receiver"):
        characterise.receiver_tables(None, None, None, cell)
