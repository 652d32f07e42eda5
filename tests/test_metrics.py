import csv
import io
import math

import pytest

from kozeff import kits, metrics
from kozeff.metrics import MetricError

LUMPED = (1.0, -2.0, 4.0)        # R C = 2 s, so m2 = m1^2
LADDER = (1.0, -10.0, 85.0)      # the far node of the lecture's four-segment unit ladder


# hand calculations at two points per metric

@pytest.mark.parametrize("function, lumped, ladder", [
    (metrics.elmore, 2.0, 10.0),
    (metrics.d2m, math.log(2) * 2.0, 7.518),            # ln 2 m1^2 / sqrt(m2) = 0.6931 * 100 / 9.2195
    (metrics.one_pole, math.log(2) * 2.0, 5.799),       # ln 2 sqrt(2 m2 - m1^2) = 0.6931 * sqrt(70)
    (metrics.s2m, math.log(9) * 2.0, 18.38),            # ln 9 sqrt(70) = 2.1972 * 8.3666
    (metrics.scaled_s2m, math.log(9) * 2.0, 19.15),     # 18.383 * sqrt(10) / 85^(1/4) = 18.383 * 1.0415
])
def test_metric_at_a_lumped_rc_and_at_the_ladder_far_node(function, lumped, ladder):
    assert function(LUMPED) == pytest.approx(lumped, rel=1e-9)
    assert function(LADDER) == pytest.approx(ladder, abs=5e-3)


def test_one_pole_ratio_converts_ten_ninety_to_twenty_eighty():
    # one pole: 10% to 90% is ln 9 RC and 20% to 80% is ln 4 RC
    assert metrics.to_2080(math.log(9) * 3.0) == pytest.approx(math.log(4) * 3.0)


# ramp inputs

def ramp_rc_crossing(level, duration, constant=1.0):
    """Crossing of a 0-to-1 ramp of the given duration, from time zero, through one RC (closed form)."""
    def value(t):
        def integral(x):
            return 0.0 if x <= 0 else x - constant * (1 - math.exp(-x / constant))
        return (integral(t) - integral(t - duration)) / duration
    low, high = 0.0, duration + 50 * constant
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if value(middle) < level else (low, middle)
    return low


def test_peri_slew_of_the_lecture_example():
    # a lumped RC driven by a ramp of 0.3 RC from 0 to 100%: sqrt((0.6 * 0.3)^2 + ln 4 ^ 2) = 1.3979 RC
    values = metrics.at_node((1.0, -1.0, 1.0), 0.3)
    exact = ramp_rc_crossing(0.8, 0.3) - ramp_rc_crossing(0.2, 0.3)

    assert values["s2m_2080"] == pytest.approx(1.3979, abs=5e-4)
    # both crossings fall after the ramp has ended (the 20% point at 0.377 RC), where the output is a pure
    # exponential, so the exact slew is ln 4 RC = 1.386 RC, which the lecture gives as 1.38 RC
    assert exact == pytest.approx(math.log(4), rel=1e-6)


def test_ramp_delay_goes_from_the_step_delay_to_elmore():
    step = metrics.d2m(LADDER)

    assert metrics.ramp_delay(step, LADDER, 0.0) == pytest.approx(step)
    assert metrics.ramp_delay(step, LADDER, 1e6) == pytest.approx(10.0, rel=1e-4)
    # eta = sqrt(70 / (70 + 12^2 / 12)) = sqrt(70 / 82)
    weight = math.sqrt(70 / 82)
    assert metrics.ramp_delay(step, LADDER, 12.0) == pytest.approx(weight * step + (1 - weight) * 10.0)


def test_ramp_slew_is_the_root_of_the_sum_of_squares():
    assert metrics.ramp_slew(3.0, 4.0) == pytest.approx(5.0)


# moments no RC node has

@pytest.mark.parametrize("moments, message", [
    (None, "need m0, m1 and m2"),
    ((1.0, -2.0), "need m0, m1 and m2"),
    ((1.0, None, 4.0), "need m0, m1 and m2"),
    ((1.0, 2.0, 4.0), "m1 < 0"),
    ((-1.0, -2.0, 4.0), "m0 > 0"),
    ((1.0, -2.0, -4.0), "m2 > 0"),
    ((1.0, -10.0, 40.0), "negative variance"),
    ((1.0, -10.0, float("nan")), "not finite"),
])
def test_moments_that_no_rc_node_has_are_refused(moments, message):
    with pytest.raises(MetricError, match=message):
        metrics.at_node(moments)


def test_negative_ramp_duration_is_refused():
    with pytest.raises(MetricError, match="negative"):
        metrics.ramp_delay(1.0, LADDER, -1.0)


# two-pole AWE at the far node of the two-segment unit ladder

def test_two_pole_awe_slews_match_the_hand_calculation():
    # H(s) = 1 / (1 + 3 s + s^2), so m = 1, -3, 8, -21 and the poles are (-3 +- sqrt 5) / 2 = -0.38197 and
    # -2.61803. The step response is 1 + k1 exp(p1 t) + k2 exp(p2 t) with k1 = p2 / (p1 - p2) = -1.17082 and
    # k2 = p1 / (p2 - p1) = 0.17082. Bisection gives t10 = 0.58284, t20 = 0.95114, t50 = 2.22492,
    # t80 = 4.62643 and t90 = 6.44112, so the 10% to 90% slew is 5.85828 and the 20% to 80% slew 3.67529.
    first, second = (-3 + math.sqrt(5)) / 2, (-3 - math.sqrt(5)) / 2
    weights = second / (first - second), first / (second - first)

    def crossing(level):
        low, high = 0.0, 100.0
        for _ in range(200):
            middle = (low + high) / 2
            value = 1 + weights[0] * math.exp(first * middle) + weights[1] * math.exp(second * middle)
            low, high = (middle, high) if value < level else (low, middle)
        return low

    times = {level: crossing(level) for level in (0.1, 0.2, 0.5, 0.8, 0.9)}
    values, order = metrics.awe_at_node((1.0, -3.0, 8.0, -21.0))

    assert order == 2
    assert times[0.9] - times[0.1] == pytest.approx(5.85828, abs=1e-5)
    assert values["awe_slew_1090"] == pytest.approx(times[0.9] - times[0.1], rel=1e-6)
    assert values["awe_slew_2080"] == pytest.approx(times[0.8] - times[0.2], rel=1e-6)
    assert values["awe_delay"] == pytest.approx(times[0.5], rel=1e-6)


# the bare-net runs

def bare_net(name="small", wire=5e-15):
    from pathlib import Path
    from kozeff import reference, spef
    driver = spef.Pin("U0", "X", "sg13g2_buf_4")
    sink = spef.Pin("U1", "A", "sg13g2_inv_1")
    tree = spef.RCTree(name, driver, [sink], [(driver.node, sink.node, 1000.0)], {driver.node: 1e-15, sink.node: wire})
    return reference.Net(tree, "heldout", "ladder", "near", Path(f"{name}.spef"))


def small_library(tmp_path):
    from pathlib import Path
    import sys
    sys.path.insert(0, str(Path(__file__).parent))
    from test_reference import write_library
    return write_library(tmp_path / "small.lib")


def bare_batch(tmp_path, *nets):
    from kozeff import kits
    return metrics.BareBatch("bare_small", kits.kit("sg13g2"), list(nets) or [bare_net()], small_library(tmp_path))


def bare_result(**changes):
    from kozeff import spice
    # Elmore 1000 * (5 + 2) fF = 7 ps; a ngspice-like single pole
    tau = 7e-12
    start = metrics.START + metrics.STEP_EDGE / 2
    values = {f"p0_s0_t{level}": start - tau * math.log(1 - level / 100) for level in (10, 20, 50, 80, 90)}
    values["p0_s0_end"] = 1.0
    values.update(changes)
    return spice.Result("bare_small.step", values, 100, 0, 1e-15)


def test_bare_rows_hold_ngspice_and_every_metric(tmp_path):
    batch = bare_batch(tmp_path)
    (net, sink, simulated, values, order), = batch.rows(0.0, bare_result())

    assert sink.node == "U1:A"
    assert simulated["delay"] == pytest.approx(math.log(2) * 7e-12, rel=1e-6, abs=0)
    assert simulated["slew_2080"] == pytest.approx(math.log(4) * 7e-12, rel=1e-6, abs=0)
    assert values["elmore"] == pytest.approx(7e-12, rel=1e-9, abs=0)
    assert values["awe_delay"] == pytest.approx(math.log(2) * 7e-12, rel=1e-3, abs=0)
    assert set(values) == set(metrics.QUANTITY)


@pytest.mark.parametrize("end", [0.9899, 1.0101])
def test_bare_sink_just_past_one_percent_of_the_step_fails_by_name(tmp_path, end):
    with pytest.raises(MetricError, match=f"small U1:A: ends at {end:.4g} of the step"):
        bare_batch(tmp_path).rows(0.0, bare_result(p0_s0_end=end))


@pytest.mark.parametrize("end", [0.9901, 1.0099])
def test_bare_sink_just_inside_one_percent_of_the_step_settles(tmp_path, end):
    (_, _, simulated, _, _), = bare_batch(tmp_path).rows(0.0, bare_result(p0_s0_end=end))

    assert simulated["delay"] == pytest.approx(math.log(2) * 7e-12, rel=1e-6, abs=0)


def test_bare_csv_row_holds_the_computed_values(tmp_path):
    # a ramp of 50 ps (30 ps from 20% to 80%) into the 7 ps RC: Elmore stays 7 ps under PERI, and the
    # given ngspice crossing 9 ps after the input's 50% point makes the error -2 ps, -22.222%
    from kozeff import kits, spice
    batch = bare_batch(tmp_path)
    middle = metrics.START + 25e-12
    values = {"p0_s0_t10": middle - 10e-12, "p0_s0_t20": middle - 5e-12, "p0_s0_t50": middle + 9e-12,
              "p0_s0_t80": middle + 30e-12, "p0_s0_t90": middle + 40e-12, "p0_s0_end": 1.0}
    result = spice.Result("bare_small.ramp50p", values, 100, 0, 1e-15)
    found = [(50e-12, row, result) for row in batch.rows(50e-12, result)]

    lines = metrics.csv_lines(kits.kit("sg13g2"), found)
    rows = [row for row in csv.DictReader(io.StringIO("\n".join(lines) + "\n")) if row["metric"] == "elmore"]

    assert lines[0] == ",".join(metrics.COLUMNS)
    assert len(lines) == 1 + len(metrics.QUANTITY)
    assert rows == [{"kit": "sg13g2", "net": "small", "split": "heldout", "family": "ladder", "dominance": "near",
                     "node": "U1:A", "input": "ramp", "input_slew_ps": "30", "metric": "elmore", "quantity": "delay",
                     "metric_ps": "7.0000", "ngspice_ps": "9.0000", "error_ps": "-2.0000", "error_pct": "-22.222",
                     "awe_order": "1"}]


# run window and time step from the net's class

def test_bare_run_window_and_step_follow_the_class(tmp_path):
    # the 7 ps net lies in the class from 4 ps to 8 ps: a step runs to 10 ps + 1 fs + 12 * 8 ps = 106.001 ps
    # and a 50 ps ramp to 156 ps, both with a largest step of 4 ps / 100 = 40 fs
    batch = bare_batch(tmp_path)
    step, ramp = batch.run(0.0), batch.run(50e-12)

    assert batch.time_class() == 2
    assert step.stop == pytest.approx(106.001e-12, rel=1e-12, abs=0)
    assert ramp.stop == pytest.approx(156e-12, rel=1e-12, abs=0)
    assert step.max_step == ramp.max_step == pytest.approx(40e-15, rel=1e-12, abs=0)
    assert math.exp(-(0.999 * step.stop - metrics.START) / 8e-12) < 1e-4


def test_bare_net_runs_alike_alone_and_in_its_batch(tmp_path):
    # 5 ps and 7 ps share the class from 4 ps to 8 ps
    small, other = bare_net(), bare_net("other", wire=3e-15)
    together = bare_batch(tmp_path, small, other)
    alone = bare_batch(tmp_path, small)

    assert together.elmores == pytest.approx([7e-12, 5e-12], rel=1e-9, abs=0)
    for duration in (0.0, 50e-12):
        assert together.settings(duration) == alone.settings(duration)


def test_batches_hold_one_class_each(tmp_path):
    # 7 ps, 5 ps and 9 ps: the last lies in the class from 8 ps to 16 ps
    from kozeff import kits
    nets_ = [bare_net(), bare_net("other", wire=3e-15), bare_net("slow", wire=7e-15)]
    found = metrics.batches(kits.kit("sg13g2"), small_library(tmp_path), nets_)

    assert [(batch.name, [net.tree.name for net in batch.nets]) for batch in found] == [
        ("bare_sg13g2_heldout_e2", ["small", "other"]), ("bare_sg13g2_heldout_e3", ["slow"])]


def test_batch_of_two_classes_is_refused(tmp_path):
    batch = bare_batch(tmp_path, bare_net(), bare_net("slow", wire=7e-15))

    with pytest.raises(MetricError, match=r"bare_small holds nets of classes \[2, 3\], not of one class"):
        batch.run(0.0)


@pytest.mark.parametrize("elmore", [0.0, -1e-12, float("nan")])
def test_net_without_a_positive_elmore_delay_has_no_class(elmore):
    with pytest.raises(MetricError, match="small: largest Elmore delay .* gives no time-scale class"):
        metrics.elmore_class(bare_net(), elmore)


def test_bare_run_sets_the_source_for_its_input(tmp_path):
    batch = bare_batch(tmp_path)
    run = batch.run(50e-12)

    assert run.alters["@vsource[pwl]"] == (0.0, 0.0, metrics.START, 0.0, metrics.START + 50e-12, 1.0)
    assert "ep0 p0_n0 0 source 0 1" in batch.bench().text()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_keeps_the_worst_in_either_order(tmp_path, order):
    batch = bare_batch(tmp_path)
    first = batch.rows(0.0, bare_result())
    second = batch.rows(0.0, bare_result(p0_s0_t50=metrics.START + 20e-12))
    found = [(0.0, row, None) for row in (first + second)]
    found = [found[index] for index in order]

    rows = {row[0]: row for row in metrics.summary(found, kits.THRESHOLDS_2080)}
    _, dominance, kind, count, median, worst, where = rows["elmore"]

    assert (dominance, kind, count) == ("near", "step", 2)
    assert worst == pytest.approx(100 * (7e-12 - (20e-12 - metrics.STEP_EDGE / 2)) / (20e-12 - metrics.STEP_EDGE / 2))
