import math
from dataclasses import dataclass

import pytest

from built import library_of
from kozeff import ccs, characterise, kits, receivers, spice
from kozeff.liberty import Library

VDD = 1.2
THRESHOLDS = kits.Thresholds(0.2, 0.5, 0.8)
ASAP7 = kits.Thresholds(0.1, 0.5, 0.9)
SLEWS = (20e-12, 80e-12)
LOADS = (10e-15, 50e-15)
# ns, by slew (rows) and load (columns); every corner differs
TABLES = {
    "cell_rise": [[0.030, 0.061], [0.046, 0.082]],
    "rise_transition": [[0.021, 0.072], [0.033, 0.087]],
    "cell_fall": [[0.026, 0.055], [0.041, 0.076]],
    "fall_transition": [[0.018, 0.064], [0.029, 0.078]],
}
RECEIVERS = {
    "receiver_capacitance1_rise": (2.1e-15, 2.2e-15),
    "receiver_capacitance1_fall": (1.6e-15, 1.7e-15),
    "receiver_capacitance2_rise": (2.6e-15, 2.8e-15),
    "receiver_capacitance2_fall": (2.4e-15, 2.5e-15),
}


@dataclass(frozen=True)
class Vector:
    slew: float
    load: float
    reference_time: float
    times: tuple
    currents: tuple


def close(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0)


def rectangle(slew, load, delay, transition, edge, reach=1.0, reference=60e-12, span=0.6):
    """A constant current whose integral into load has exactly the given delay and slew, the slew thresholds
    span of the swing apart, stopping at the given share of the swing."""
    current = span * load * VDD / transition
    start = reference + delay - transition / (2 * span)
    end = start + reach * transition / span
    sign = 1.0 if edge == "rise" else -1.0
    return Vector(slew, load, reference, (start, end), (sign * current, sign * current))


def grid_vectors(edge, slews=SLEWS, loads=LOADS, tables=TABLES, span=0.6):
    return [rectangle(slew, load, tables[f"cell_{edge}"][row][column] * 1e-9,
                      tables[f"{edge}_transition"][row][column] * 1e-9, edge, span=span)
            for row, slew in enumerate(slews) for column, load in enumerate(loads)]


def numbers(values, unit):
    return ", ".join(f"{value / unit:.12g}" for value in values)


def vector_text(vector):
    return f"""\
          vector (ccs_0) {{
            reference_time : {vector.reference_time / 1e-9:.12g};
            index_1 ("{vector.slew / 1e-9:.12g}");
            index_2 ("{vector.load / 1e-12:.12g}");
            index_3 ("{numbers(vector.times, 1e-9)}");
            values ("{numbers(vector.currents, 1e-3)}");
          }}
"""


def timing_text(related, when, vectors, slews, loads, tables=TABLES):
    lines = ["      timing () {", f'        related_pin : "{related}";', "        timing_sense : positive_unate;",
             "        timing_type : combinational;"]
    if when:
        lines.append(f'        when : "{when}";')
    for name, values in tables.items():
        rows = ", ".join(f'"{numbers(row, 1)}"' for row in values)
        lines += [f"        {name} (delay_0) {{", f'          index_1 ("{numbers(slews, 1e-9)}");',
                  f'          index_2 ("{numbers(loads, 1e-12)}");', f"          values ({rows});", "        }"]
    text = "\n".join(lines) + "\n"
    for edge in ("rise", "fall"):
        if edge in vectors:
            text += f"        output_current_{edge} () {{\n" + "".join(map(vector_text, vectors[edge])) + "        }\n"
    return text + "      }\n"


def pin_text(name, receivers):
    text = f"    pin ({name}) {{\n      direction : input;\n      capacitance : 0.002;\n"
    if receivers:
        text += "      receiver_capacitance () {\n"
        for table, values in receivers.items():
            text += (f"        {table} (receiver_0) {{\n          index_1 (\"{numbers(SLEWS, 1e-9)}\");\n"
                     f"          values (\"{numbers(values, 1e-12)}\");\n        }}\n")
        text += "      }\n"
    return text + "    }\n"


def library_text(timings, receivers=None, slews=SLEWS, loads=LOADS, stated=""):
    receivers = {"A": RECEIVERS, "B": RECEIVERS} if receivers is None else receivers
    body = "".join(pin_text(pin, receivers.get(pin)) for pin in ("A", "B"))
    body += '    pin (Y) {\n      direction : output;\n      function : "A&B";\n' + "".join(timings) + "    }\n"
    return f"""\
library (tiny) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  nom_voltage : {VDD};
{stated}  lu_table_template (delay_0) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{numbers(slews, 1e-9)}");
    index_2 ("{numbers(loads, 1e-12)}");
  }}
  lu_table_template (receiver_0) {{
    variable_1 : input_net_transition;
    index_1 ("{numbers(SLEWS, 1e-9)}");
  }}
  output_current_template (ccs_0) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }}
  cell (and2) {{
{body}  }}
}}
"""


def written(tmp_path, text):
    path = tmp_path / "tiny.lib"
    path.write_text(text)
    return Library(path)


def good_vectors():
    return {"rise": grid_vectors("rise"), "fall": grid_vectors("fall")}


def checked(tmp_path, a_vectors=None, b_vectors=None, receivers=None):
    timings = [timing_text("A", "B", good_vectors() if a_vectors is None else a_vectors, SLEWS, LOADS),
               timing_text("B", "A", good_vectors() if b_vectors is None else b_vectors, SLEWS, LOADS)]
    return ccs.check_library(written(tmp_path, library_text(timings, receivers)), VDD, THRESHOLDS)


def with_vector(edge, position, vector):
    vectors = good_vectors()
    vectors[edge][position] = vector
    return vectors


WHERE = "and2 A -> Y when B, output rise at 80 ps, 50 fF"
# the rise vector at the second slew and second load
LAST = 3


# integration

def triangle(edge, period=10e-12, load=10e-15):
    """Current ramping from zero to its peak over one period, flat for one, back to zero over a third, with
    a total charge of exactly load times supply. The shares of the swing: t^2 / (4 T^2) in the first period,
    1/4 + (t - T) / (2 T) in the second, 3/4 + x/2 - x^2/4 with x = (t - 2T) / T in the third."""
    peak = load * VDD / (2 * period)
    sign = 1.0 if edge == "rise" else -1.0
    return Vector(40e-12, load, 0.5 * period, (0.0, period, 2 * period, 3 * period),
                  (0.0, sign * peak, sign * peak, 0.0))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_integrate_against_hand_calculation(edge):
    period = 10e-12
    waveform = ccs.integrate(triangle(edge, period), 10e-15, VDD, edge)

    # 20% in the first period at 2 T sqrt(0.2), 50% at 1.5 T, 80% at (3 - sqrt(0.8)) T from x^2 - 2x + 0.2 = 0
    assert waveform.crossing(0.2) == close(2 * math.sqrt(0.2) * period)
    assert waveform.crossing(0.5) == close(1.5 * period)
    assert waveform.crossing(0.8) == close((3 - math.sqrt(0.8)) * period)
    # 90% from x^2 - 2x + 0.6 = 0
    assert waveform.crossing(0.9) == close((3 - math.sqrt(0.4)) * period)
    assert waveform.delay(THRESHOLDS) == close(1.0 * period)
    assert waveform.slew(THRESHOLDS) == close((3 - math.sqrt(0.8) - 2 * math.sqrt(0.2)) * period)
    # 10% at 2 T sqrt(0.1), and 90% as above
    assert waveform.slew(ASAP7) == close((3 - math.sqrt(0.4) - 2 * math.sqrt(0.1)) * period)
    assert waveform.reached == close(1.0)
    assert waveform.voltages[0] == (0.0 if edge == "rise" else VDD)
    assert waveform.voltages[-1] == pytest.approx(VDD if edge == "rise" else 0.0, rel=1e-9, abs=1e-12)


def test_integrate_scales_with_load():
    # twice the load halves the swing the same charge gives
    waveform = ccs.integrate(triangle("rise"), 20e-15, VDD, "rise")

    assert waveform.reached == close(0.5)
    # 45% of the swing is 90% of the charge, reached in the third period as above
    assert waveform.crossing(0.45) == close((3 - math.sqrt(0.4)) * 1e-11)
    assert waveform.crossing(0.6) is None
    with pytest.raises(ccs.CcsError, match="never reaches 80%"):
        waveform.slew(THRESHOLDS)


@pytest.mark.parametrize("times, currents, message", [
    ((0.0, 2e-12, 1e-12), (1e-3, 1e-3, 0.0), "point 3 .* does not follow point 2"),
    ((0.0, 1e-12, 1e-12), (1e-3, 1e-3, 0.0), "does not follow"),
    ((0.0, 1e-12), (1e-3,), "2 time points but 1 currents"),
    ((0.0,), (1e-3,), "fewer than two"),
    ((0.0, float("nan")), (1e-3, 1e-3), "not a finite number"),
])
def test_integrate_refuses_garbled_vectors(times, currents, message):
    with pytest.raises(ccs.CcsError, match=message):
        ccs.integrate(Vector(1e-11, 1e-14, 0.0, times, currents), 1e-14, VDD, "rise")


def test_integrate_refuses_unknown_edge():
    with pytest.raises(ccs.CcsError, match="neither rise nor fall"):
        ccs.integrate(triangle("rise"), 10e-15, VDD, "up")


def kicked(edge, kick):
    """A Miller current of the other sign for 4 ps, then the edge's own current of 1 mA into 10 fF."""
    sign = 1.0 if edge == "rise" else -1.0
    return Vector(4e-11, 1e-14, 0.0, (0.0, 4e-12, 5e-12, 40e-12), (-sign * kick, -sign * kick, sign * 1e-3, sign * 1e-3))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sign_rule_allows_a_miller_kick_larger_than_the_peak(edge):
    vector = kicked(edge, 1.2e-3)

    assert ccs.sign_problem(ccs.integrate(vector, vector.load, VDD, edge), THRESHOLDS) is None


def test_sign_rule_refuses_the_other_edge():
    vector = kicked("rise", 0.1e-3)

    assert "net charge" in ccs.sign_problem(ccs.integrate(vector, vector.load, VDD, "fall"), THRESHOLDS)


def test_sign_rule_refuses_a_wrong_current_after_the_delay_point():
    # the net charge is right, but the current turns round after the output passed 50%
    vector = Vector(4e-11, 1e-14, 0.0, (0.0, 10e-12, 11e-12, 12e-12, 20e-12), (1.5e-3, 1.5e-3, -0.1e-3, -0.1e-3, 0.0))

    problem = ccs.sign_problem(ccs.integrate(vector, vector.load, VDD, "rise"), THRESHOLDS)

    assert problem == "current -0.1 mA at 0.011 ns, after the 50% point: wrong sign for an output rise"
    assert "net charge" not in problem


# the vector check

def test_exact_vectors_pass(tmp_path):
    result, failures = checked(tmp_path)

    assert failures == []
    assert (result.cells, result.groups, result.vectors, result.pins, result.tables) == (1, 2, 16, 2, 8)
    assert abs(result.worst_delay[0]) < 1e-9
    assert result.least_reach[0] == close(1.0, rel=1e-6)


@pytest.mark.parametrize("kind", ["delay", "slew"])
@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_one_percent_past_the_bound_fails(tmp_path, kind, factor):
    delay, slew = TABLES["cell_rise"][1][1] * 1e-9, TABLES["rise_transition"][1][1] * 1e-9
    vector = rectangle(SLEWS[1], LOADS[1], delay * (factor if kind == "delay" else 1),
                       slew * (factor if kind == "slew" else 1), "rise")

    _, failures = checked(tmp_path, a_vectors=with_vector("rise", LAST, vector))

    assert len(failures) == 1
    assert failures[0].startswith(f"{WHERE}: {kind} ")
    assert "bound 1%" in failures[0]


@pytest.mark.parametrize("kind", ["delay", "slew"])
@pytest.mark.parametrize("factor", [1.0099, 0.9901])
def test_just_inside_the_bound_passes(tmp_path, kind, factor):
    delay, slew = TABLES["cell_rise"][1][1] * 1e-9, TABLES["rise_transition"][1][1] * 1e-9
    vector = rectangle(SLEWS[1], LOADS[1], delay * (factor if kind == "delay" else 1),
                       slew * (factor if kind == "slew" else 1), "rise")

    result, failures = checked(tmp_path, a_vectors=with_vector("rise", LAST, vector))

    assert failures == []
    assert getattr(result, f"worst_{kind}")[0] == close(factor - 1, rel=1e-6)
    assert getattr(result, f"worst_{kind}")[1] == WHERE


@pytest.mark.parametrize("order", [(0.005, -0.008), (-0.008, 0.005)])
def test_worst_error_in_both_orders(tmp_path, order):
    vectors = good_vectors()
    for position, error in zip((0, LAST), order):
        row, column = divmod(position, 2)
        vectors["rise"][position] = rectangle(SLEWS[row], LOADS[column],
                                              TABLES["cell_rise"][row][column] * 1e-9 * (1 + error),
                                              TABLES["rise_transition"][row][column] * 1e-9, "rise")

    result, failures = checked(tmp_path, a_vectors=vectors)

    assert failures == []
    assert result.worst_delay[0] == close(-0.008, rel=1e-6)


@pytest.mark.parametrize("order", [(0.97, 0.99), (0.99, 0.97)])
def test_least_reach_in_both_orders(tmp_path, order):
    vectors = good_vectors()
    for position, reach in zip((0, LAST), order):
        row, column = divmod(position, 2)
        vectors["rise"][position] = rectangle(SLEWS[row], LOADS[column], TABLES["cell_rise"][row][column] * 1e-9,
                                              TABLES["rise_transition"][row][column] * 1e-9, "rise", reach=reach)

    result, failures = checked(tmp_path, a_vectors=vectors)

    assert failures == []
    assert result.least_reach[0] == close(0.97, rel=1e-6)


@pytest.mark.parametrize("reach, fails", [(0.94, True), (0.96, False)])
def test_vector_must_pass_95_percent(tmp_path, reach, fails):
    vector = rectangle(SLEWS[1], LOADS[1], TABLES["cell_rise"][1][1] * 1e-9,
                       TABLES["rise_transition"][1][1] * 1e-9, "rise", reach=reach)

    _, failures = checked(tmp_path, a_vectors=with_vector("rise", LAST, vector))

    if fails:
        assert failures == [f"{WHERE}: the integrated output ends at 94.00% of the swing, not past 95%"]
    else:
        assert failures == []


def test_time_going_backwards_fails(tmp_path):
    good = grid_vectors("rise")[LAST]
    times = (good.times[0], good.times[0] + 2e-12, good.times[0] + 1e-12, good.times[1])
    vector = Vector(good.slew, good.load, good.reference_time, times, good.currents * 2)

    _, failures = checked(tmp_path, a_vectors=with_vector("rise", LAST, vector))

    assert len(failures) == 1
    assert failures[0].startswith(f"{WHERE}: time point 3 ")
    assert "does not follow point 2" in failures[0]


def test_wrong_sign_fails(tmp_path):
    good = grid_vectors("rise")[LAST]
    vector = Vector(good.slew, good.load, good.reference_time, good.times, tuple(-value for value in good.currents))

    _, failures = checked(tmp_path, a_vectors=with_vector("rise", LAST, vector))

    assert failures[0].startswith(f"{WHERE}: net charge ")
    assert "wrong sign for an output rise" in failures[0]


def test_fall_vectors_in_place_of_rise_fail(tmp_path):
    vectors = {"rise": grid_vectors("fall"), "fall": grid_vectors("fall")}

    _, failures = checked(tmp_path, b_vectors=vectors)

    assert len([failure for failure in failures if "wrong sign for an output rise" in failure]) == 4
    assert all(failure.startswith("and2 B -> Y when A, output rise at ") for failure in failures)


def test_missing_vector_group_fails(tmp_path):
    _, failures = checked(tmp_path, b_vectors={"rise": grid_vectors("rise")})

    assert len(failures) == 1
    assert failures[0].startswith("and2 B -> Y when A, output fall: ")
    assert "output_current_fall" in failures[0]


def test_empty_vector_group_fails(tmp_path):
    _, failures = checked(tmp_path, b_vectors={"rise": grid_vectors("rise"), "fall": []})

    assert len(failures) == 1
    assert failures[0].startswith("and2 B -> Y when A, output fall: ")
    assert "holds no vector" in failures[0]


def test_garbled_vector_fails(tmp_path):
    good = grid_vectors("fall")[1]
    vector = Vector(good.slew, good.load, good.reference_time, good.times, good.currents * 2)

    _, failures = checked(tmp_path, a_vectors=with_vector("fall", 1, vector))

    assert len(failures) == 1
    assert failures[0].startswith("and2 A -> Y when B, output fall: ")
    assert "4 currents for 2 time points" in failures[0]


def test_vector_off_the_index_fails(tmp_path):
    good = grid_vectors("fall")[0]
    vector = Vector(30e-12, good.load, good.reference_time, good.times, good.currents)

    _, failures = checked(tmp_path, a_vectors=with_vector("fall", 0, vector))

    assert failures == ["and2 A -> Y when B, output fall at 30 ps, 10 fF: not a grid point of the NLDM index"]


def test_missing_receiver_table_fails(tmp_path):
    partial = {name: values for name, values in RECEIVERS.items() if name != "receiver_capacitance2_rise"}

    _, failures = checked(tmp_path, receivers={"A": RECEIVERS, "B": partial})

    assert len(failures) == 1
    assert failures[0].startswith("and2/B receiver_capacitance2_rise: ")


def test_missing_receiver_group_fails(tmp_path):
    _, failures = checked(tmp_path, receivers={"A": RECEIVERS})

    assert len(failures) == 4
    assert all(failure.startswith("and2/B receiver_capacitance") for failure in failures)


def test_cell_without_timing_group_fails(tmp_path):
    text = library_text([])

    _, failures = ccs.check_library(written(tmp_path, text), VDD, THRESHOLDS)

    assert failures == ["and2: no timing group"]


def test_non_positive_receiver_value_fails(tmp_path):
    garbled = dict(RECEIVERS, receiver_capacitance1_fall=(1.6e-15, 0.0))

    _, failures = checked(tmp_path, receivers={"A": garbled, "B": RECEIVERS})

    assert failures == ["and2/A receiver_capacitance1_fall: capacitance 0.0 is not a positive number"]


# thresholds

def stated(thresholds, **changed):
    low, middle, high = thresholds.percent()
    values = {"slew_lower_threshold_pct": low, "input_threshold_pct": middle, "output_threshold_pct": middle,
              "slew_upper_threshold_pct": high}
    lines = {f"{name}_{edge}": f"{value:g}" for name, value in values.items() for edge in ("rise", "fall")}
    lines.update(changed)
    return "".join(f"  {name} : {value};\n" for name, value in lines.items())


def library_at(tmp_path, span, header):
    vectors = {"rise": grid_vectors("rise", span=span), "fall": grid_vectors("fall", span=span)}
    timings = [timing_text("A", "B", vectors, SLEWS, LOADS), timing_text("B", "A", vectors, SLEWS, LOADS)]
    return written(tmp_path, library_text(timings, stated=header))


def test_vectors_at_10_to_90_pass_at_the_kit_thresholds(tmp_path):
    found, failures = ccs.check_library(library_at(tmp_path, 0.8, stated(ASAP7)), VDD, ASAP7)

    assert failures == []
    assert found.vectors == 16 and abs(found.worst_slew[0]) < 1e-9 and abs(found.worst_delay[0]) < 1e-9


def test_vectors_at_10_to_90_read_at_20_to_80_miss_by_a_quarter(tmp_path):
    # a straight edge spends 0.6 of its time between 20% and 80% against 0.8 between 10% and 90%
    _, failures = ccs.check_library(library_at(tmp_path, 0.8, stated(ASAP7)), VDD, THRESHOLDS)

    assert failures[0].endswith("states thresholds of 10%, 50%, 90%, the kit 20%, 50%, 80%")
    assert len([failure for failure in failures[1:] if "slew" in failure and "(-25.00%, bound 1%)" in failure]) == 16
    assert len(failures) == 17


def test_library_without_stated_thresholds_is_read_at_liberty_defaults(tmp_path):
    _, failures = ccs.check_library(library_at(tmp_path, 0.8, ""), VDD, ASAP7)

    assert failures[0].endswith("states thresholds of 20%, 50%, 80%, the kit 10%, 50%, 90%")


@pytest.mark.parametrize("changed, message", [
    ({"slew_upper_threshold_pct_fall": "80"}, "slew_upper_threshold_pct differ between edges"),
    ({"output_threshold_pct_rise": "40"}, "input_threshold_pct and output_threshold_pct differ"),
    ({"slew_lower_threshold_pct_rise": "low"}, "cannot read slew_lower_threshold_pct_rise"),
])
def test_thresholds_that_disagree_or_are_garbled_fail(tmp_path, changed, message):
    _, failures = ccs.check_library(library_at(tmp_path, 0.8, stated(ASAP7, **changed)), VDD, ASAP7)

    assert message in failures[0]


# tail resistance

TAIL_SLEWS = (20e-12, 50e-12, 200e-12)
TAIL_LOADS = (20e-15, 80e-15, 200e-15)
# 50% to 90% times in ps; every point differs
TAIL_TIMES = [[10.0, 31.0, 77.0], [12.0, 35.0, 84.0], [15.0, 41.0, 95.0]]


def tail_vector(slew, load, tail, edge="fall"):
    """A constant current whose 50% to 90% time into its load is tail: 0.4 of the swing at current I takes
    0.4 load supply / I."""
    current = 0.4 * load * VDD / tail
    sign = 1.0 if edge == "rise" else -1.0
    return Vector(slew, load, 40e-12, (50e-12, 50e-12 + load * VDD / current), (sign * current, sign * current))


def tail_library(tmp_path, drop=None):
    vectors = [tail_vector(slew, load, TAIL_TIMES[row][column] * 1e-12)
               for row, slew in enumerate(TAIL_SLEWS) for column, load in enumerate(TAIL_LOADS)]
    if drop is not None:
        del vectors[drop]
    tables = {name: [[0.05 + 0.01 * row + 0.02 * column for column in range(3)] for row in range(3)]
              for name in TABLES}
    timing = timing_text("A", None, {"fall": vectors}, TAIL_SLEWS, TAIL_LOADS, tables)
    return written(tmp_path, library_text([timing], slews=TAIL_SLEWS, loads=TAIL_LOADS))


def test_tail_time_of_one_vector():
    vector = tail_vector(20e-12, 80e-15, 31e-12, "rise")

    assert ccs.tail_time(vector, VDD, "rise") == close(31e-12)


def test_tail_resistance_off_the_grid_in_the_last_intervals(tmp_path):
    library = tail_library(tmp_path)

    # slew 100 ps is a third of the way from 50 to 200 ps: 35 + 6/3 = 37 ps at 80 fF and 84 + 11/3 at 200 fF;
    # 100 and 150 fF are 1/6 and 7/12 of the way from 80 to 200 fF, so the times differ by (152/3) (5/12) ps
    expected = (152 / 3 * 5 / 12) * 1e-12 / 50e-15 / math.log(5)
    found = ccs.tail_resistance(library, "and2", "Y", "A", None, "fall", 100e-12, 100e-15, 150e-15)

    assert found == close(expected, rel=1e-6)
    assert found == close(262.34, rel=1e-4)


def test_tail_resistance_off_the_grid_in_the_first_intervals(tmp_path):
    library = tail_library(tmp_path)

    # slew 30 ps is a third of the way from 20 to 50 ps: 10 + 2/3 at 20 fF and 31 + 4/3 at 80 fF; 30 and 60 fF
    # are 1/6 and 2/3 of the way, so the times differ by (97/3 - 32/3) (1/2) ps over 30 fF
    expected = (65 / 3 / 2) * 1e-12 / 30e-15 / math.log(5)
    found = ccs.tail_resistance(library, "and2", "Y", "A", None, "fall", 30e-12, 30e-15, 60e-15)

    assert found == close(expected, rel=1e-6)


def test_tail_resistance_on_the_grid(tmp_path):
    library = tail_library(tmp_path)

    found = ccs.tail_resistance(library, "and2", "Y", "A", None, "fall", 50e-12, 80e-15, 200e-15)

    assert found == close((84 - 35) * 1e-12 / 120e-15 / math.log(5), rel=1e-6)


@pytest.mark.parametrize("slew, low, high, message", [
    (10e-12, 100e-15, 150e-15, "slew 10 ps lies outside"),
    (100e-12, 100e-15, 250e-15, "load 250 fF lies outside"),
    (100e-12, 150e-15, 100e-15, "must exceed"),
])
def test_tail_resistance_refuses_points_outside_the_vectors(tmp_path, slew, low, high, message):
    with pytest.raises(ccs.CcsError, match=message):
        ccs.tail_resistance(tail_library(tmp_path), "and2", "Y", "A", None, "fall", slew, low, high)


def test_tail_resistance_refuses_a_gap_in_the_grid(tmp_path):
    with pytest.raises(ccs.CcsError, match="no vector at 50 ps, 80 fF"):
        ccs.tail_resistance(tail_library(tmp_path, drop=4), "and2", "Y", "A", None, "fall", 100e-12, 100e-15,
                            150e-15)


def test_tail_resistance_refuses_a_missing_group(tmp_path):
    with pytest.raises(Exception, match="output_current_rise|rise"):
        ccs.tail_resistance(tail_library(tmp_path), "and2", "Y", "A", None, "rise", 100e-12, 100e-15, 150e-15)


@pytest.mark.parametrize("loads, fails", [((100e-15, 150e-15), False), ((0.4e-15, 150e-15), True),
                                          ((100e-15, 250.1e-15), True), ((150e-15, 100e-15), True)])
def test_tail_loads_inside_the_load_index(loads, fails):
    index = (0.5e-15, 20e-15, 250e-15)

    if fails:
        with pytest.raises(ccs.CcsError, match="must rise and lie inside the library's load index 0.5 fF to 250 fF"):
            ccs.within(index, loads, "buf")
    else:
        ccs.within(index, loads, "buf")


@pytest.mark.parametrize("library, lumped, fails", [(1030.0, 1000.0, False), (1031.0, 1000.0, True),
                                                    (970.0, 1000.0, False), (969.0, 1000.0, True)])
def test_tail_bound(library, lumped, fails):
    tail = ccs.Tail("buf", "A", None, "fall", 8e-11, 1e-13, 1.5e-13, library, lumped)

    assert bool(ccs.tail_failures([tail])) == fails


# second runs

def test_replay_error_catches_double_current_and_swapped_edge():
    vector = triangle("rise")
    voltages = ccs.integrate(vector, vector.load, VDD, "rise").voltages
    doubled = Vector(vector.slew, vector.load, vector.reference_time, vector.times,
                     tuple(2 * value for value in vector.currents))
    swapped = triangle("fall")

    assert ccs.replay_error(vector, voltages, VDD)[0] == pytest.approx(0.0, abs=1e-12)
    falling = triangle("fall")
    assert ccs.replay_error(falling, ccs.integrate(falling, falling.load, VDD, "fall").voltages, VDD)[0] == \
        pytest.approx(0.0, abs=1e-12)
    assert ccs.replay_error(doubled, voltages, VDD)[0] == close(1.0)
    assert ccs.replay_error(swapped, voltages, VDD)[0] == close(2.0)
    assert ccs.replay_failures([ccs.Replay("here", 0.0201, 1e-10)])
    assert not ccs.replay_failures([ccs.Replay("here", 0.0199, 1e-10)])


def test_replay_error_refuses_unequal_lengths():
    with pytest.raises(ccs.CcsError, match="3 voltages for 4 time points"):
        ccs.replay_error(triangle("rise"), (0.0, 0.1, 0.2), VDD)


def test_middle_vector():
    vectors = grid_vectors("rise", slews=TAIL_SLEWS, loads=TAIL_LOADS,
                           tables={name: [[0.05 + 0.01 * row + 0.02 * column for column in range(3)]
                                          for row in range(3)] for name in TABLES})

    found = ccs.middle_vector(vectors)

    assert (found.slew, found.load) == (50e-12, 80e-15)


def second_run_values(exchange=False):
    """Values a second run would give at 80 ps, the library's second index point."""
    values = {name: pair[1] for name, pair in RECEIVERS.items()}
    if exchange:
        values["receiver_capacitance1_fall"], values["receiver_capacitance2_fall"] = \
            values["receiver_capacitance2_fall"], values["receiver_capacitance1_fall"]
    return values


def test_receivers_agree_with_second_run(tmp_path):
    library = written(tmp_path, library_text([timing_text("A", None, good_vectors(), SLEWS, LOADS)]))

    found = ccs.compare_receivers(library, "and2", "A", 80e-12, second_run_values())

    assert [receiver.name for receiver in found] == list(ccs.RECEIVER_NAMES)
    assert ccs.receiver_failures(found) == []


def test_exchanged_fall_tables_fail(tmp_path):
    exchanged = dict(RECEIVERS, receiver_capacitance1_fall=RECEIVERS["receiver_capacitance2_fall"],
                     receiver_capacitance2_fall=RECEIVERS["receiver_capacitance1_fall"])
    library = written(tmp_path, library_text([timing_text("A", None, good_vectors(), SLEWS, LOADS)],
                                             receivers={"A": exchanged, "B": RECEIVERS}))

    failures = ccs.receiver_failures(ccs.compare_receivers(library, "and2", "A", 80e-12, second_run_values()))

    assert len(failures) == 2
    assert failures[0].startswith("and2/A receiver_capacitance1_fall at 80 ps: 2.5 fF in the library against 1.7 fF")
    assert failures[1].startswith("and2/A receiver_capacitance2_fall at 80 ps: 1.7 fF in the library against 2.5 fF")


@pytest.mark.parametrize("second, fails", [(2.2e-15 / 1.0301, True), (2.2e-15 / 1.0299, False),
                                           (2.2e-15 / 0.9699, True), (2.2e-15 / 0.9701, False)])
def test_receiver_bound(tmp_path, second, fails):
    library = written(tmp_path, library_text([timing_text("A", None, good_vectors(), SLEWS, LOADS)]))
    values = dict(second_run_values(), receiver_capacitance1_rise=second)

    failures = ccs.receiver_failures(ccs.compare_receivers(library, "and2", "A", 80e-12, values))

    assert bool(failures) == fails


def test_receiver_comparison_refuses_a_slew_off_the_index(tmp_path):
    library = written(tmp_path, library_text([timing_text("A", None, good_vectors(), SLEWS, LOADS)]))

    with pytest.raises(ccs.CcsError, match="50 ps is not a point"):
        ccs.compare_receivers(library, "and2", "A", 50e-12, second_run_values())


def test_receiver_comparison_refuses_a_missing_value(tmp_path):
    library = written(tmp_path, library_text([timing_text("A", None, good_vectors(), SLEWS, LOADS)]))
    values = second_run_values()
    del values["receiver_capacitance2_fall"]

    with pytest.raises(ccs.CcsError, match="gave no receiver_capacitance2_fall"):
        ccs.compare_receivers(library, "and2", "A", 80e-12, values)


def test_supply_from_the_library(tmp_path):
    library = written(tmp_path, library_text([timing_text("A", None, good_vectors(), SLEWS, LOADS)]))

    assert ccs.supply(library) == close(VDD)


def test_supply_missing_fails(tmp_path):
    text = library_text([timing_text("A", None, good_vectors(), SLEWS, LOADS)]).replace(f"  nom_voltage : {VDD};\n", "")

    with pytest.raises(ccs.CcsError, match="nom_voltage"):
        ccs.supply(written(tmp_path, text))


class Exchanged:
    """A library read as it is, except that one pin's two fall tables come back exchanged."""

    def __init__(self, library, cell, pin):
        self.library = library
        self.target = (cell, pin)

    def receiver_table(self, cell, pin, name):
        swap = {"receiver_capacitance1_fall": "receiver_capacitance2_fall",
                "receiver_capacitance2_fall": "receiver_capacitance1_fall"}
        if (cell, pin) == self.target:
            name = swap.get(name, name)
        return self.library.receiver_table(cell, pin, name)


def test_exchanged_fall_tables_of_the_built_library_fail_against_ngspice(tmp_path):
    kit = kits.kit("sg13g2")
    corner = kit.corner()
    library = Library(library_of(kit))
    cell = characterise.cells_of(kit, corner, ["sg13g2_inv_1"])[0]
    slews, _ = library.receiver_table("sg13g2_inv_1", "A", "receiver_capacitance1_fall")
    slew = slews[len(slews) // 2]
    with spice.Simulator(kit, tmp_path, workers=1) as simulator:
        measured = receivers.second_run(kit, corner, simulator, cell, "A", slew)

    kept = ccs.compare_receivers(library, "sg13g2_inv_1", "A", slew, measured)
    exchanged = ccs.compare_receivers(Exchanged(library, "sg13g2_inv_1", "A"), "sg13g2_inv_1", "A", slew, measured)
    failures = ccs.receiver_failures(exchanged)

    assert ccs.receiver_failures(kept) == []
    assert [failure.split(" at ")[0] for failure in failures] == ["sg13g2_inv_1/A receiver_capacitance1_fall",
                                                                  "sg13g2_inv_1/A receiver_capacitance2_fall"]
