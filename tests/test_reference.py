import csv
import dataclasses
import io
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kozeff import characterise, kits, liberty, nets, reference, spef, spice
from kozeff.kits import KitError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = kits.kit("sg13g2")
CORNER = KIT.corner()


# a small library and net

def write_library(path, cells=("sg13g2_buf_4", "sg13g2_inv_1"), pin=(2e-15, 3e-15)):
    slews, loads = (1e-11, 1e-10, 1e-9), (1e-15, 1e-14, 1e-13)
    values = np.array([[20.0, 30.0, 120.0], [40.0, 50.0, 140.0], [300.0, 320.0, 420.0]]) * 1e-12
    tables = {name: values for name in liberty.TABLE_ORDER}
    models = []
    for name in cells:
        driver = KIT.driver(name)
        sense = "positive_unate" if driver.function == "A" else "negative_unate"
        models.append(liberty.CellModel(name, 5.0, (("VDD", "primary_power"), ("VSS", "primary_ground")),
                                        (("A", *pin),), driver.output, driver.function, slews, loads,
                                        [liberty.TimingModel("A", sense, None, None, tables)]))
    liberty.write(liberty.LibraryModel("small", CORNER.name, 1.2, 25.0, {"VDD": "vdd", "VSS": "gnd"}, models,
                                       kits.THRESHOLDS_2080), path)
    return liberty.Library(path)


def small_net(sink_cell="sg13g2_inv_1", name="small", scale=1.0):
    driver = spef.Pin("U0", "X", "sg13g2_buf_4")
    sink = spef.Pin("U1", "A", sink_cell)
    tree = spef.RCTree(name, driver, [sink], [(driver.node, f"{name}:1", 100.0), (f"{name}:1", sink.node, 50.0)],
                       {driver.node: 2e-15 * scale, f"{name}:1": 5e-15 * scale, sink.node: 1e-15 * scale})
    return reference.Net(tree, "tuning", "ladder", "near", Path(f"{name}.spef"))


def small_batch(tmp_path, sink_cell="sg13g2_inv_1", kind=reference.GATE):
    library = write_library(tmp_path / "small.lib")
    net = small_net(sink_cell)
    driver = KIT.driver("sg13g2_buf_4")
    arcs = characterise.arcs(driver.function, ("A",), driver.output, driver.name)
    pair = reference.Pair(net, driver, net.tree)
    return reference.Batch("small_batch", KIT, CORNER, driver, kind, [pair], library, arcs=arcs)


# time-scale classes

def test_bin_holds_its_lower_bound_and_not_its_upper():
    base = reference.LOAD_BASE
    assert reference.CLASS_RATIO == 2
    assert reference.bin_of(base * 2, base) == 1
    assert reference.bin_of(base * 2 * (1 - 1e-9), base) == 0
    assert reference.bin_of(base * 4 * (1 - 1e-9), base) == 1
    assert reference.bin_of(base * 4, base) == 2
    assert reference.bin_of(base / 3, base) == -2


def small_pair(net):
    return reference.Pair(net, KIT.driver("sg13g2_buf_4"), net.tree)


# the small net holds 8 fF and its wire delay is 100 ohm * (6 fF + pin) + 50 ohm * (1 fF + pin)
@pytest.mark.parametrize("pin", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_class_takes_the_larger_wire_delay_of_the_two_edges(tmp_path, pin):
    library = write_library(tmp_path / "small.lib", pin=pin)
    scale = reference.time_class(library, small_pair(small_net()))

    # 0.95 ps with 2 fF pins, 1.1 ps with 3 fF: only the larger reaches wire bin 1, [1 ps, 2 ps)
    assert scale == reference.TimeClass(3, 1)
    assert scale.wire_high == pytest.approx(2e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("pin", [(7.5e-15, 8.5e-15), (8.5e-15, 7.5e-15)])
def test_class_takes_the_smaller_total_of_the_two_edges(tmp_path, pin):
    library = write_library(tmp_path / "small.lib", pin=pin)
    scale = reference.time_class(library, small_pair(small_net()))

    # totals of 15.5 fF and 16.5 fF, on either side of the bound of load bins 3 and 4 at 16 fF
    assert scale.load == 3
    assert scale.load_low == pytest.approx(8e-15, rel=1e-6, abs=0)
    assert scale.load_high == pytest.approx(16e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("scale", [0.0, float("nan")])
def test_class_of_a_net_without_a_capacitance_is_refused(tmp_path, scale):
    library = write_library(tmp_path / "small.lib", pin=(0.0, 0.0))

    with pytest.raises(reference.ReferenceError, match="pair small__sg13g2_buf_4: .* no time-scale class"):
        reference.time_class(library, small_pair(small_net(scale=scale)))


def test_batch_of_two_classes_is_refused(tmp_path):
    batch = small_batch(tmp_path)
    batch.pairs.append(small_pair(small_net(name="large", scale=10.0)))
    condition = reference.Condition(batch.arcs[0], (), "rise", 5e-11)

    with pytest.raises(reference.ReferenceError, match="small_batch holds pairs of classes c3w1, c6w3"):
        batch.run(condition)


def test_settings_come_from_the_class_by_hand(tmp_path):
    batch = small_batch(tmp_path)
    condition = reference.Condition(batch.arcs[0], (), "rise", 100e-12)
    stop, step = batch.settings(condition)

    # class c3w1: loads from 8 fF to 16 fF, wire delay up to 2 ps; at 100 ps the slew table reads 40 ps at
    # 1 fF, 50 ps at 10 fF and 140 ps at 100 fF
    edge = 40 + 10 * (4 - 1) / 9
    assert step == pytest.approx((10 + edge) / 10 * 1e-12, rel=1e-6, abs=0)
    heavy, half = 50 + 90 * 6 / 90, 40 + 10 * 7 / 9
    resistance = (heavy - half) * 1e-12 / 8e-15 / math.log(4)
    window = 50 + 100 / 0.6 + heavy + 8 * (resistance * 16e-15 * 1e12 + 2) + 100
    assert stop == pytest.approx(window * 1e-12, rel=1e-6, abs=0)


def test_settings_of_a_pair_do_not_depend_on_its_batch(tmp_path):
    batch = small_batch(tmp_path)
    other = small_pair(small_net(name="other", scale=1.2))
    together = dataclasses.replace(batch, name="together", pairs=[other, *batch.pairs])
    assert reference.time_class(batch.library, other) == batch.time_class()

    for edge in ("rise", "fall"):
        for slew in (2e-11, 8e-11):
            condition = reference.Condition(batch.arcs[0], (), edge, slew)
            assert together.settings(condition) == batch.settings(condition)
            assert batch.split()[0].settings(condition) == batch.settings(condition)


def test_sink_pin_capacitance_follows_the_edge(tmp_path):
    batch = small_batch(tmp_path)
    rise = reference.Condition(batch.arcs[0], (), "rise", 5e-11)
    fall = reference.Condition(batch.arcs[0], (), "fall", 5e-11)

    assert batch.run(rise).alters["cp0_s0"] == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert batch.run(fall).alters["cp0_s0"] == pytest.approx(3e-15, rel=1e-6, abs=0)


def test_sink_cell_missing_from_the_library_is_refused(tmp_path):
    batch = small_batch(tmp_path, sink_cell="sg13g2_nor2_1")
    condition = reference.Condition(batch.arcs[0], (), "rise", 5e-11)

    with pytest.raises(reference.ReferenceError, match="net small: sink U1:A.*no cell sg13g2_nor2_1"):
        batch.run(condition)


def test_deck_holds_the_tree_and_the_receiver(tmp_path):
    gate = small_batch(tmp_path).deck().text()
    physical = small_batch(tmp_path, kind=reference.PHYSICAL).deck().text()

    assert "rp0_1 p0_n0 p0_n1 100" in gate and "rp0_2 p0_n1 p0_n2 50" in gate
    assert "cp0_s0 p0_n2 0 0" in gate
    assert "xp0_s0 p0_s0_out p0_n2 vdd 0 sg13g2_inv_1" in physical
    assert "cp0_s0_out p0_s0_out 0 5e-15" in physical


# measurements of a batch run

def values(batch, **changes):
    found = {"in_mid": 1e-10}
    for index, pair in enumerate(batch.pairs):
        for name, _, _, _ in batch.nodes(index, pair):
            found.update({f"{name}_mid": 1.3e-10, f"{name}_low": 1.2e-10, f"{name}_high": 1.5e-10,
                          f"{name}_start": 0.0, f"{name}_end": 1.2})
    found.update(changes)
    return spice.Result("small_batch.A.none.rise.s50p", found, 100, 0, 1e-15)


def test_rows_measure_delay_and_slew(tmp_path):
    batch = small_batch(tmp_path)
    condition = reference.Condition(batch.arcs[0], (), "rise", 5e-11)
    rows = batch.rows(condition, values(batch, p0_s0_mid=1.6e-10, p0_s0_high=1.9e-10))

    assert [(row["node"], row["role"]) for row in rows] == [("U0:X", "driver"), ("U1:A", "sink")]
    assert rows[0]["delay"] == pytest.approx(30e-12, rel=1e-6, abs=0)
    assert rows[0]["slew"] == pytest.approx(30e-12, rel=1e-6, abs=0)
    assert rows[1]["delay"] == pytest.approx(60e-12, rel=1e-6, abs=0)
    assert rows[1]["slew"] == pytest.approx(70e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("change, message", [({"p0_s0_end": 1.17}, "U1:A.*did not settle"),
                                             ({"p0_d_start": 0.025}, "U0:X.*starts at")])
def test_node_off_its_rail_fails_by_pair_and_node(tmp_path, change, message):
    batch = small_batch(tmp_path)
    condition = reference.Condition(batch.arcs[0], (), "rise", 5e-11)

    with pytest.raises(reference.ReferenceError, match=f"small__sg13g2_buf_4 {message}"):
        batch.rows(condition, values(batch, **change))


def test_node_just_inside_its_rail_passes(tmp_path):
    batch = small_batch(tmp_path)
    condition = reference.Condition(batch.arcs[0], (), "rise", 5e-11)

    assert batch.rows(condition, values(batch, p0_s0_end=1.177, p0_d_start=0.023))


def test_failure_message_names_the_pair(tmp_path):
    batch = small_batch(tmp_path)

    assert batch.pair_of("meas tran p0_s0_mid when v(p0_n2)=0.6 cross=1 failed!") == ["small__sg13g2_buf_4"]
    assert batch.pair_of("timestep too small") == []


# bad input

def test_missing_net_is_refused():
    with pytest.raises(reference.ReferenceError, match="no committed net sg13g2_tuning_absent"):
        reference.committed(KIT, CASES / "sg13g2", ["tuning"], ["sg13g2_tuning_absent"])


def test_garbled_spef_is_refused_with_its_line(tmp_path):
    source = CASES / "sg13g2" / "tuning" / "sg13g2_tuning_ladder_near_1000.spef"
    (tmp_path / "tuning").mkdir()
    text = source.read_text().replace("*R_UNIT 1 OHM", "*R_UNIT 1 FURLONG")
    (tmp_path / "tuning" / source.name).write_text(text)

    with pytest.raises(spef.SpefError, match=rf"{source.name}:\d+"):
        reference.committed(KIT, tmp_path, ["tuning"])


def test_net_outside_the_plan_is_refused(tmp_path):
    source = CASES / "sg13g2" / "tuning" / "sg13g2_tuning_ladder_near_1000.spef"
    (tmp_path / "tuning").mkdir()
    (tmp_path / "tuning" / "other.spef").write_text(source.read_text().replace(
        "sg13g2_tuning_ladder_near_1000", "sg13g2_tuning_other"))

    with pytest.raises(reference.ReferenceError, match="not in the kit's net plan"):
        reference.committed(KIT, tmp_path, ["tuning"])


def test_garbled_liberty_is_refused(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) {\n  time_unit : \"1ns\";\n  cell (a {\n")

    with pytest.raises(liberty.LibertyError, match="cannot parse"):
        liberty.Library(path)


def test_missing_liberty_is_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.Library(tmp_path / "absent.lib")


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        kits.kit("nokit")


def test_rows_are_sorted_with_their_columns(tmp_path):
    batch = small_batch(tmp_path)
    conditions = [reference.Condition(batch.arcs[0], (), edge, 5e-11) for edge in ("rise", "fall")]
    outcomes = []
    for condition in reversed(conditions):
        edge_values = values(batch) if condition.edge == "rise" else values(
            batch, **{f"{name}_{kind}": level for name in ("p0_d", "p0_s0")
                      for kind, level in (("start", 1.2), ("end", 0.0))})
        outcomes.append(reference.Outcome(batch, condition, None, batch.rows(condition, edge_values)))
    lines = reference.csv_rows(KIT, CORNER, outcomes)

    assert lines[0].split(",") == list(reference.COLUMNS)
    assert [line.split(",")[5] for line in lines[1:]] == ["fall", "fall", "rise", "rise"]


# receiver share

@pytest.mark.parametrize("physical_delays", [(45e-12, 60e-12), (60e-12, 45e-12)])
def test_receiver_share_finds_the_worst_in_either_order(tmp_path, physical_delays):
    gate = small_batch(tmp_path)
    physical = dataclasses.replace(gate, kind=reference.PHYSICAL)
    conditions = [reference.Condition(gate.arcs[0], (), "rise", slew) for slew in (2e-11, 8e-11)]
    outcomes = []
    for condition, delay in zip(conditions, physical_delays):
        base = gate.rows(condition, values(gate))
        outcomes.append(reference.Outcome(gate, condition, None, base))
        changed = [dict(row, delay=delay) if row["role"] == "sink" else dict(row) for row in base]
        outcomes.append(reference.Outcome(physical, condition, None, changed))

    share = reference.receiver_share(outcomes)
    count, median, worst, where = share[("sg13g2_buf_4", "sink")]["delay"]

    assert count == 2
    assert median == pytest.approx(75.0)
    assert worst == pytest.approx(100.0)
    assert "s8e+01p" not in where and ("s80p" in where) == (physical_delays[1] > physical_delays[0])
    assert share[("sg13g2_buf_4", "driver")]["delay"][2] == 0.0


# a failed batch: split and retried pair by pair; a pair that fails alone stops the step, or with a failures
# list is set apart while the others go on

class FakeArc:
    states = [()]


class FakeBatch:
    def __init__(self, name, pairs=None):
        self.name = name
        self.arcs = [FakeArc()]
        self.pairs = [SimpleNamespace(name=pair) for pair in (pairs or [f"{name}_pair"])]

    def deck(self):
        return self.name

    def plan(self, slews):
        return reference.conditions(self.arcs, slews)

    def run(self, condition):
        return condition

    def pair_of(self, text):
        return [self.pairs[0].name] if len(self.pairs) == 1 else []

    def rows(self, condition, result):
        return [pair.name for pair in self.pairs]

    def split(self):
        return [FakeBatch(f"{self.name}_alone{index}", [pair.name]) for index, pair in enumerate(self.pairs)]


class FakeSimulator:
    workers = 2

    def __init__(self, failing=("bad",)):
        self.failing = set(failing)
        self.report = spice.Report()
        self.decks = []

    def run(self, deck, runs, workers):
        self.decks.append(deck)
        if deck in self.failing:
            raise spice.RunFailed(f"{deck}.0", "timestep too small")
        return runs

    def release(self, deck):
        pass


def test_a_failed_batch_stops_the_step():
    batches = [FakeBatch("good"), FakeBatch("bad")]
    with pytest.raises(reference.ReferenceError, match="batch bad, pairs bad_pair: bad.0: timestep too small"):
        reference.simulate(batches, FakeSimulator(), [20e-12], progress=lambda line: None)


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_keep_going_sets_the_failed_batch_apart(order):
    batches = [FakeBatch(name) for name in order]
    failures = []
    outcomes = reference.simulate(batches, FakeSimulator(), [20e-12], progress=lambda line: None, failures=failures)
    assert [batch.name for batch, _ in failures] == ["bad"]
    assert "timestep too small" in failures[0][1]
    assert {outcome.batch.name for outcome in outcomes} == {"good"}
    assert len(outcomes) == 2


TRIO = ["net1__buf", "net2__buf", "net3__buf"]


def test_failed_batch_is_retried_pair_by_pair():
    simulator = FakeSimulator(failing=["trio", "trio_alone1"])
    failures, lines = [], []
    outcomes = reference.simulate([FakeBatch("trio", TRIO)], simulator, [20e-12], progress=lines.append,
                                  failures=failures)

    assert simulator.decks == ["trio", "trio_alone0", "trio_alone1", "trio_alone2"]
    assert sorted(row for outcome in outcomes for row in outcome.rows) == ["net1__buf"] * 2 + ["net3__buf"] * 2
    assert [(batch.name, [pair.name for pair in batch.pairs]) for batch, _ in failures] == [
        ("trio_alone1", ["net2__buf"])]
    assert "batch trio_alone1, pairs net2__buf: trio_alone1.0: timestep too small" in failures[0][1]
    retry, = simulator.report.retries
    assert retry.batch == "trio" and "trio.0: timestep too small" in retry.reason
    assert [(pair, batch, reason is None) for pair, batch, reason in retry.pairs] == [
        ("net1__buf", "trio_alone0", True), ("net2__buf", "trio_alone1", False), ("net3__buf", "trio_alone2", True)]
    assert any("net2__buf (trio_alone1): FAILED" in line for line in lines)
    table = list(csv.reader(io.StringIO(reference.retry_csv(simulator.report.retries))))
    assert [row[2:4] for row in table[1:]] == [["net1__buf", "trio_alone0"], ["net2__buf", "trio_alone1"],
                                               ["net3__buf", "trio_alone2"]]
    assert [row[4].split(",")[0] for row in table[1:]] == ["passed", "failed: batch trio_alone1", "passed"]


def test_pair_that_fails_alone_stops_the_step_by_name():
    simulator = FakeSimulator(failing=["trio", "trio_alone1"])
    with pytest.raises(reference.ReferenceError, match="batch trio_alone1, pairs net2__buf:"):
        reference.simulate([FakeBatch("trio", TRIO)], simulator, [20e-12], progress=lambda line: None)
    assert len(simulator.report.retries) == 1


def test_batch_that_passes_pair_by_pair_loses_no_pair():
    simulator = FakeSimulator(failing=["trio"])
    outcomes = reference.simulate([FakeBatch("trio", TRIO)], simulator, [20e-12], progress=lambda line: None)

    assert {outcome.batch.name for outcome in outcomes} == {"trio_alone0", "trio_alone1", "trio_alone2"}
    assert all(reason is None for _, _, reason in simulator.report.retries[0].pairs)


class UnsettledBatch(FakeBatch):
    def rows(self, condition, result):
        if "net2__buf" in [pair.name for pair in self.pairs]:
            raise reference.ReferenceError("net2__buf U1:A: did not settle")
        return super().rows(condition, result)

    def split(self):
        return [UnsettledBatch(f"{self.name}_alone{index}", [pair.name]) for index, pair in enumerate(self.pairs)]


def test_batch_whose_rows_fail_is_retried_too():
    simulator, failures = FakeSimulator(failing=[]), []
    outcomes = reference.simulate([UnsettledBatch("trio", TRIO)], simulator, [20e-12], progress=lambda line: None,
                                  failures=failures)

    assert sorted({row for outcome in outcomes for row in outcome.rows}) == ["net1__buf", "net3__buf"]
    assert [batch.name for batch, _ in failures] == ["trio_alone1"]
    assert "did not settle" in simulator.report.retries[0].reason


class UnwritableBatch(FakeBatch):
    def deck(self):
        raise reference.ReferenceError(f"net {self.name}: sink U1:A: no cell sg13g2_nor2_1")


def test_deck_that_cannot_be_written_is_not_retried():
    simulator, failures = FakeSimulator(failing=[]), []
    with pytest.raises(reference.ReferenceError, match="no cell sg13g2_nor2_1"):
        reference.simulate([UnwritableBatch("trio", TRIO)], simulator, [20e-12], progress=lambda line: None,
                           failures=failures)
    assert simulator.decks == [] and simulator.report.retries == [] and failures == []


@pytest.mark.parametrize("order", [1, -1])
def test_ci_sample_keeps_the_held_out_net_of_lowest_seed_of_each_family_and_dominance(order):
    kit = kits.kit("sky130")
    nets_ = reference.committed(kit, ROOT / "tests" / "cases" / kit.name, ["heldout", "tuning"])

    chosen = reference.ci_heldout_sample(kit, nets_[::order])

    assert [net.tree.name for net in chosen] == ["sky130_heldout_ladder_far_2002", "sky130_heldout_ladder_near_2000",
                                                 "sky130_heldout_tree_far_2003", "sky130_heldout_tree_near_2001"]


def test_ci_sample_without_held_out_nets_fails():
    kit = kits.kit("sky130")
    nets_ = reference.committed(kit, ROOT / "tests" / "cases" / kit.name, ["tuning"])

    with pytest.raises(reference.ReferenceError, match="no held-out nets to sample"):
        reference.ci_heldout_sample(kit, nets_)


def test_batches_of_an_unknown_driver_fail():
    kit = kits.kit("sky130")
    with pytest.raises(reference.ReferenceError, match="no stage driver nokit_buf_1"):
        reference.batches(kit, kit.corner(), None, [], drivers=["nokit_buf_1"])


# RLC lines and their twins

def small_line(name="line", inductance=1e-9):
    """A line of one section of R and L with 8 fF at its end and a stub to its sink; its time of flight is
    sqrt(1 nH * 10 fF) = 3.16 ps, in flight bin 1, [2 ps, 4 ps)."""
    driver = spef.Pin("U0", "X", "sg13g2_buf_4")
    sink = spef.Pin("U1", "A", "sg13g2_inv_1")
    tree = spef.RCTree(name, driver, [sink], [(driver.node, f"{name}:1", 100.0), (f"{name}:2", sink.node, 1.0)],
                       {driver.node: 1e-15, f"{name}:2": 8e-15, sink.node: 1e-15},
                       inductors=[(f"{name}:1", f"{name}:2", inductance)])
    return reference.Net(tree, "rlc_tuning", "rlc", "far", Path(f"{name}.spef"), flight=nets.time_of_flight(tree))


def test_line_and_twin_share_a_class_with_a_flight_bin(tmp_path):
    library = write_library(tmp_path / "small.lib")
    line, twin = reference.with_twins([small_line()])

    assert (twin.twin, twin.name, twin.tree.inductors) == (True, "line_twin", [])
    assert line.flight == twin.flight == pytest.approx(math.sqrt(1e-9 * 10e-15), rel=1e-12)
    scale = reference.time_class(library, small_pair(line))
    assert scale == reference.time_class(library, small_pair(twin))
    assert scale.flight == 1 and scale.label().endswith("f1")
    assert reference.time_class(library, small_pair(small_net())).flight is None


def test_with_twins_adds_a_twin_after_each_rlc_line_only():
    found = reference.with_twins([small_net(), small_line("first"), small_line("second")])

    assert [net.name for net in found] == ["small", "first", "first_twin", "second", "second_twin"]


def test_flight_caps_the_step_of_an_rlc_class(tmp_path):
    batch = small_batch(tmp_path)
    line = small_line()
    rlc = dataclasses.replace(batch, name="rlc_batch", pairs=[small_pair(line)])
    condition = reference.Condition(batch.arcs[0], (), "rise", 100e-12)

    stop, step = rlc.settings(condition)

    # the edge alone allows 5.3 ps; the class's shortest flight is 2 ps
    assert step == pytest.approx(reference.FLIGHT_STEP * 2e-12, rel=1e-12, abs=0)
    assert step <= reference.FLIGHT_STEP * line.flight
    assert batch.settings(condition)[1] > step


def test_rlc_lines_have_no_physical_batches(tmp_path):
    library = write_library(tmp_path / "small.lib")
    found = reference.batches(KIT, CORNER, library, reference.with_twins([small_line()]), drivers=["sg13g2_buf_4"])

    assert [(batch.kind, len(batch.pairs)) for batch in found] == [(reference.GATE, 2)]
    assert "_rlc_" in found[0].name


def rlc_outcomes(tmp_path, delays, order):
    """Outcomes of a line and its twin under one condition, the twin's sink delay and slew as given."""
    library = write_library(tmp_path / "small.lib")
    driver = KIT.driver("sg13g2_buf_4")
    arcs = characterise.arcs(driver.function, ("A",), driver.output, driver.name)
    condition = reference.Condition(arcs[0], (), "rise", 5e-11)
    outcomes = []
    for net in reference.with_twins([small_line()]):
        batch = reference.Batch(f"batch_{net.name}", KIT, CORNER, driver, reference.GATE,
                                [reference.Pair(net, driver, net.tree)], library, arcs=arcs)
        changes = {"p0_s0_mid": 1.3e-10 + delays[0], "p0_s0_high": 1.5e-10 + delays[1]} if net.twin else {}
        outcomes.append(reference.Outcome(batch, condition, None, batch.rows(condition, values(batch, **changes))))
    return outcomes if order == "line first" else outcomes[::-1]


@pytest.mark.parametrize("order", ["line first", "twin first"])
def test_rlc_rows_carry_the_inductance_share(tmp_path, order):
    lines = reference.rlc_csv_rows(KIT, CORNER, rlc_outcomes(tmp_path, (10e-12, 30e-12), order))
    rows = [dict(zip(lines[0].split(","), line.split(","))) for line in lines[1:]]

    assert lines[0].split(",") == list(reference.RLC_COLUMNS)
    assert [(row["net"], row["node"]) for row in rows] == [("line", "U0:X"), ("line", "U1:A")]
    driver, sink = rows
    assert (driver["inductance_delay_share"], driver["inductance_slew_share"]) == ("1.000000", "1.000000")
    # 30 ps with inductors against 40 ps without, and 30 ps against 60 ps
    assert (sink["delay_ps"], sink["twin_delay_ps"], sink["inductance_delay_share"]) == ("30.0000", "40.0000",
                                                                                         "0.750000")
    assert (sink["slew_ps"], sink["twin_slew_ps"], sink["inductance_slew_share"]) == ("30.0000", "60.0000", "0.500000")
    assert sink["batch"] == "batch_line" and sink["twin_batch"] == "batch_line_twin"


@pytest.mark.parametrize("order", ["line first", "twin first"])
def test_inductance_share_finds_the_least_and_greatest(tmp_path, order):
    outcomes = rlc_outcomes(tmp_path, (10e-12, -10e-12), order)
    share = reference.inductance_share(outcomes)

    count, least, least_where, greatest, greatest_where = share[("sg13g2_buf_4", "sink")]["delay"]
    assert (count, least, greatest) == (1, pytest.approx(0.75), pytest.approx(0.75))
    count, least, _, greatest, _ = share[("sg13g2_buf_4", "sink")]["slew"]
    assert (least, greatest) == (pytest.approx(1.5), pytest.approx(1.5))
    assert share[("sg13g2_buf_4", "driver")]["delay"][1] == pytest.approx(1.0)
    assert "line U1:A A.none.rise.s50p" in least_where


def test_rlc_row_without_its_twin_fails(tmp_path):
    outcomes = [outcome for outcome in rlc_outcomes(tmp_path, (0.0, 0.0), "line first")
                if not outcome.batch.pairs[0].net.twin]

    with pytest.raises(reference.ReferenceError, match="line__sg13g2_buf_4 U0:X, A.none.rise.s50p: its twin "
                                                        "line_twin__sg13g2_buf_4 has no row"):
        reference.rlc_csv_rows(KIT, CORNER, outcomes)
    assert reference.rlc_csv_rows(KIT, CORNER, outcomes, failed={"line_twin__sg13g2_buf_4"}) == [
        ",".join(reference.RLC_COLUMNS)]


def test_twin_without_a_delay_gives_no_share(tmp_path):
    outcomes = rlc_outcomes(tmp_path, (-35e-12, 0.0), "line first")

    with pytest.raises(reference.ReferenceError, match="line_twin__sg13g2_buf_4 U1:A, .*delay -5 ps gives no "
                                                        "inductance share"):
        reference.rlc_csv_rows(KIT, CORNER, outcomes)


def test_rc_net_in_the_rlc_folder_is_refused(tmp_path):
    kit = kits.kit("sg13g2")
    source = CASES / "sg13g2" / "rlc" / "tuning" / "sg13g2_rlc_tuning_5000.spef"
    folder = tmp_path / "rlc" / "tuning"
    folder.mkdir(parents=True)
    twin = nets.twin(spef.read(source))
    spef.write(twin, folder / source.name)

    with pytest.raises(reference.ReferenceError, match="sg13g2_rlc_tuning_5000 of family rlc has 0 inductors"):
        reference.committed(kit, tmp_path, ["rlc_tuning"])


def test_rlc_line_in_the_other_split_is_refused(tmp_path):
    kit = kits.kit("sg13g2")
    source = CASES / "sg13g2" / "rlc" / "tuning" / "sg13g2_rlc_tuning_5000.spef"
    folder = tmp_path / "rlc" / "heldout"
    folder.mkdir(parents=True)
    (folder / source.name).write_text(source.read_text())

    with pytest.raises(reference.ReferenceError, match="not in the kit's net plan"):
        reference.committed(kit, tmp_path, ["rlc_heldout"])


def test_committed_rlc_lines_carry_their_flight():
    found = reference.committed(KIT, CASES / "sg13g2", ["rlc_tuning", "rlc_heldout"])

    assert len(found) == 16 and {net.family for net in found} == {"rlc"}
    assert all(net.flight == pytest.approx(nets.time_of_flight(net.tree)) and net.flight > 1e-12 for net in found)


def test_tuning_and_heldout_nets_share_a_batch_and_the_beyond_family_does_not(tmp_path):
    library = write_library(tmp_path / "small.lib")
    found_nets = [dataclasses.replace(small_net(name=name), split=split)
                  for name, split in (("first", "tuning"), ("second", "heldout"), ("third", "beyond"))]
    found = reference.batches(KIT, CORNER, library, found_nets, [reference.GATE], drivers=["sg13g2_buf_4"])

    assert sorted(sorted(pair.net.split for pair in batch.pairs) for batch in found) == [["beyond"],
                                                                                          ["heldout", "tuning"]]
