import math
import os
from pathlib import Path

import numpy as np
import pytest

from kozeff import ceff, kits, pending, reference, spef, stage, switched
from kozeff.liberty import Table
from kozeff.stage import NodeError, StageError


def error(model_ps, ngspice_ps, node="U1:A", quantity="delay"):
    return NodeError(node, "sink", quantity, model_ps * 1e-12, ngspice_ps * 1e-12)


# the bound

@pytest.mark.parametrize("model, ngspice, passes", [
    (104.99, 100.0, True), (105.01, 100.0, False), (94.99, 100.0, False),
    (21.99, 20.0, True), (22.01, 20.0, False), (17.99, 20.0, False),
])
def test_bound_is_five_percent_or_two_picoseconds(model, ngspice, passes):
    assert (error(model, ngspice).share <= 1) is passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_largest_share_in_either_order(order):
    errors = [error(103.0, 100.0, "U1:A"), error(21.5, 20.0, "U2:A")]
    chosen = [errors[index] for index in order]

    assert stage.worst(chosen).node == "U2:A"


def test_worst_of_nothing_is_refused():
    with pytest.raises(StageError):
        stage.worst([])


# the gate

def evaluated(driver, split, family, delay_share_ps, name, pin="A", output_edge="rise"):
    key = (driver, pin, output_edge, "", "80", name)
    errors = [error(100.0 + delay_share_ps, 100.0, "U0:X"), error(50.0, 50.0, "U0:X", "slew")]
    return stage.Evaluated(key, split, family, "far", output_edge, None, 1e-13, None, False, None, errors, {})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_judge_keeps_the_worst_held_out_group(order):
    entries = [evaluated("buf", "heldout", "ladder", 3.0, "net_a"), evaluated("buf", "heldout", "tree", 6.0, "net_b")]
    entries = [entries[index] for index in order] + [evaluated("buf", "tuning", "tree", 9.0, "net_c"),
                                                     evaluated("buf", "heldout", "beyond", 12.0, "net_d")]
    verdicts = {verdict.quantity: verdict for verdict in stage.judge(entries)}

    assert verdicts["delay"].where[5] == "net_b"
    assert not verdicts["delay"].passed
    assert verdicts["delay"].groups == 2
    assert verdicts["slew"].passed


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_judge_keeps_pins_and_output_edges_apart(order):
    entries = [evaluated("buf", "heldout", "ladder", 6.0, "net_a", "A", "fall"),
               evaluated("buf", "heldout", "ladder", 1.0, "net_a", "A", "rise"),
               evaluated("buf", "heldout", "ladder", 3.0, "net_b", "B", "fall")]
    verdicts = stage.judge([entries[index] for index in order])
    delays = {verdict.arc: verdict for verdict in verdicts if verdict.quantity == "delay"}

    assert sorted(delays) == ["buf:A:fall", "buf:A:rise", "buf:B:fall"]
    assert [delays[arc].passed for arc in sorted(delays)] == [False, True, True]
    assert delays["buf:A:fall"].worst.error == pytest.approx(6e-12, rel=1e-6, abs=0)


def test_arc_that_misses_must_be_listed_and_one_that_passes_must_not():
    entries = [evaluated("buf", "heldout", "ladder", 6.0, "net_a", "A", "fall"),
               evaluated("buf", "heldout", "ladder", 1.0, "net_a", "A", "rise"),
               evaluated("inv", "heldout", "ladder", 1.0, "net_a")]
    verdicts = stage.judge(entries)

    assert stage.claims(verdicts, {}) == (["buf:A:fall"], [])
    assert stage.claims(verdicts, {"kozeff:stage-model:buf:A:fall": "misses",
                                   "kozeff:stage-model:inv:A:rise": "misses"}) == ([], ["inv:A:rise"])
    # a row of the driver alone claims none of its arcs
    assert stage.claims(verdicts, {"kozeff:stage-model:buf": "misses"}) == (["buf:A:fall"], [])


def test_open_row_of_a_miss_gives_its_worst_delay_and_slew():
    entries = [evaluated("buf", "heldout", "ladder", 6.0, "net_a", "A", "fall"),
               evaluated("buf", "heldout", "tree", 1.0, "net_b", "A", "rise")]

    lines = stage.miss_lines(stage.judge(entries))

    assert lines == ["kozeff:stage-model:buf:A:fall misses 5% or 2 ps on held-out nets: worst delay +6.00% "
                     "(+6.00 ps of 100.0 ps, 1.20 of the bound) at U0:X, net_a, A fall, 80 ps; worst slew +0.00% "
                     "(+0.00 ps of 50.0 ps, 0.00 of the bound) at U0:X, net_a, A fall, 80 ps"]


def test_rows_over_the_bound_are_counted_on_gated_nets_of_the_split():
    entries = [evaluated("buf", "heldout", "ladder", 5.01, "net_a"), evaluated("buf", "heldout", "tree", 4.99, "net_b"),
               evaluated("buf", "tuning", "tree", 9.0, "net_c"), evaluated("buf", "heldout", "beyond", 12.0, "net_d")]

    over, gated = stage.over_bound(entries, "heldout")

    assert ([entry.key[5] for entry in over], gated) == (["net_a"], 2)


def test_gate_without_held_out_rows_fails():
    kit = type("Kit", (), {"name": "nokit", "drivers": (), "stage_loads": (1e-15, 1e-12)})()
    entries = [evaluated("buf", "tuning", "ladder", 1.0, "net_a")]
    entries[0].result = type("Result", (), {"ceff": 5e-14})()

    assert "the gate did not run" in stage.gate_problems(kit, entries, {}, [])[0]


# reading the reference table

HEADER = ",".join(stage.NEEDED)
ROW = "gate,buf,A,rise,,,80,net_a,heldout,ladder,U0:X,driver,rise,100.5,40.2"


def test_reference_rows_are_grouped(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(f"{HEADER}\n{ROW}\n{ROW.replace('U0:X,driver', 'U1:A,sink')}\n")

    groups = stage.read_reference(path)

    assert list(groups) == [("buf", "A", "rise", "", "80", "net_a")]
    assert [row["node"] for row in groups[("buf", "A", "rise", "", "80", "net_a")]] == ["U0:X", "U1:A"]


def test_missing_reference_table_fails(tmp_path):
    with pytest.raises(StageError, match="missing reference table"):
        stage.read_reference(tmp_path / "absent.csv")


@pytest.mark.parametrize("text, message", [
    (f"{HEADER}\n{ROW.replace('100.5', 'abc')}\n", r"reference.csv:2: 'abc' in delay_ps"),
    (f"{HEADER}\n{ROW.rsplit(',', 1)[0]}\n", "reference.csv:2: the row has"),
    (f"{HEADER.replace(',slew_ps', '')}\n{ROW}\n", "no column slew_ps"),
    (f"{HEADER}\n", "no gate reference rows"),
])
def test_garbled_reference_table_fails(tmp_path, text, message):
    path = tmp_path / "reference.csv"
    path.write_text(text)

    with pytest.raises(StageError, match=message):
        stage.read_reference(path)


@pytest.mark.parametrize("text", ["A1=2", "A1", "A1=0 A2"])
def test_garbled_state_is_refused(text):
    with pytest.raises(StageError, match="side state"):
        stage.parse_state(text)


# the written table and the summary

STAGE_KIT = type("Kit", (), {"name": "kit", "stage_loads": (4.5e-15, 225e-15)})()
CORNER = type("Corner", (), {"name": "typ"})()


def modelled(split, delays, ceff=20e-15, slew_outside=False):
    key = ("buf", "A", "rise", "", "80", f"net_{split}")
    errors = [error(model, 100.0, node) for node, model in delays]
    responses = {node: type("Response", (), {"order": 2, "fallback": ""})() for node, _ in delays}
    thevenin = type("Thevenin", (), {"resistance": 500.0, "start": 1e-11, "duration": 4e-11})()
    result = type("Result", (), {"ceff": ceff, "thevenin": thevenin, "iterations": 4})()
    pi = type("Pi", (), {"near": 5e-15, "resistance": 300.0, "far": 2e-14})()
    for item in errors:
        item.role = "driver" if item.node == "U0:X" else "sink"
    return stage.Evaluated(key, split, "tree", "far", "rise", pi, 3e-14, result, False, (1.1e-10, 5e-11), errors,
                           responses, slew_outside)


def test_written_rows_carry_the_model_and_ngspice_values():
    lines = stage.csv_lines(STAGE_KIT, CORNER, [modelled("heldout", [("U0:X", 103.0), ("U1:A", 96.0)])])
    rows = [dict(zip(lines[0].split(","), line.split(","))) for line in lines[1:]]

    assert lines[0].split(",") == list(stage.COLUMNS)
    assert [row["node"] for row in rows] == ["U0:X", "U1:A"]
    assert [row["outside_range"] for row in rows] == ["0", "0"]
    assert float(rows[0]["model_ps"]) == pytest.approx(103.0) and float(rows[0]["error_pct"]) == pytest.approx(3.0)
    assert float(rows[0]["table_at_ceff_ps"]) == pytest.approx(110.0) and rows[1]["table_at_ceff_ps"] == ""
    assert float(rows[1]["share_of_bound"]) == pytest.approx(0.8)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_gives_median_and_worst_per_role(order):
    entries = [modelled("heldout", [("U0:X", 102.0), ("U1:A", 97.0)]),
               modelled("heldout", [("U0:X", 106.0), ("U1:A", 99.0)])]
    rows = stage.summary([entries[index] for index in order])
    found = {(row[2], row[3]): row for row in rows}

    assert found[("driver", "delay")][4:6] == (2, pytest.approx(4.0))
    assert found[("driver", "delay")][6].percent == pytest.approx(6.0)
    assert found[("sink", "delay")][6].percent == pytest.approx(-3.0)


# the timing group of a state, in kozeff's library and in a shipped one

class FakeLibrary:
    path = "fake.lib"

    def __init__(self, conditions):
        self.conditions = conditions

    def timings(self, cell, output, related):
        return [(condition, None) for condition in self.conditions]


DRIVER = type("Driver", (), {"name": "mux", "output": "X"})()


@pytest.mark.parametrize("conditions, state, expected", [
    (["!A0&A1", "A0&!A1"], (("A0", 1), ("A1", 0)), "A0&!A1"),
    (["(!A0 * A1)", None, "(A0 * !A1)"], (("A0", 0), ("A1", 1)), "(!A0 * A1)"),
    ([None], (("A0", 0), ("A1", 1)), None),
])
def test_state_finds_its_timing_group(conditions, state, expected):
    assert stage.state_when(FakeLibrary(conditions), DRIVER, "S", state) == expected


def test_state_with_two_holding_groups_is_refused():
    with pytest.raises(StageError, match="2 timing groups"):
        stage.state_when(FakeLibrary(["A0", "!A1"]), DRIVER, "S", (("A0", 1), ("A1", 0)))


# what the gate needs and what it reads

def test_gate_names_the_held_out_groups_that_the_table_lacks():
    kit = kits.kit("sg13g2")
    net = reference.Net(type("Tree", (), {"name": "sg13g2_heldout_ladder_near_2000"})(), "heldout", "ladder", "near",
                        Path("x.spef"))
    beyond = reference.Net(type("Tree", (), {"name": "sg13g2_beyond_2900"})(), "beyond", "beyond", "far",
                           Path("y.spef"))
    needed = stage.needed_groups(kit, [net, beyond])
    entries = [evaluated("buf", "heldout", "ladder", 1.0, "net_a")]
    entries[0].result = type("Result", (), {"ceff": 5e-14})()

    # four sg13g2 stage drivers: mux2_1 with six states, nor2_1 with two, buf_4 and buf_16 with one each; two
    # edges, three slews
    assert len(needed) == (6 + 2 + 1 + 1) * 2 * 3
    assert all(key[5] == "sg13g2_heldout_ladder_near_2000" for key in needed)
    problems = stage.gate_problems(kit, entries, {}, [net, beyond])
    assert any("lacks 60 held-out groups" in problem for problem in problems)


def test_garbled_row_of_the_other_kind_fails_too(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(f"{HEADER}\n{ROW}\n{ROW.replace('gate,', 'physical,').replace('40.2', 'nan')}\n")

    with pytest.raises(StageError, match="reference.csv:3: 'nan' in slew_ps"):
        stage.read_reference(path)


def test_table_without_physical_rows_may_be_allowed(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(f"{HEADER}\n{ROW}\n")

    assert stage.read_reference(path, "physical", allow_empty=True) == {}
    with pytest.raises(StageError, match="no physical reference rows"):
        stage.read_reference(path, "physical")


def test_percent_is_against_the_size_of_the_ngspice_value():
    assert NodeError("U0:X", "driver", "delay", -1e-12, -5e-12).percent == pytest.approx(80.0)


# open rows name only what the gate runs

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def committed_nets(kit):
    return reference.committed(kit, Path(__file__).resolve().parent / "cases" / kit.name)


@pytest.mark.parametrize("key, named", [
    ("kozeff:stage-model:sg13g2_inv_1:A:rise", "sg13g2_inv_1, which is not a driver"),
    ("kozeff:stage-model:sg13g2_nor2_x9:A:fall", "sg13g2_nor2_x9, which is not a driver"),
    ("kozeff:stage-model:sg13g2_nor2_1", "sg13g2_nor2_1, which is not of the form DRIVER:PIN:EDGE"),
    ("kozeff:stage-model:sg13g2_nor2_1:A", "sg13g2_nor2_1:A, which is not of the form DRIVER:PIN:EDGE"),
    ("kozeff:stage-model:sg13g2_nor2_1:S:rise", "sg13g2_nor2_1:S:rise, which is not an input pin (A, B)"),
    ("kozeff:stage-model:sg13g2_nor2_1:A:both", "sg13g2_nor2_1:A:both, which is not an input pin (A, B)"),
    ("kozeff:stage-model:beyond:sg13g2_beyond_2999", "sg13g2_beyond_2999, which is not a committed beyond net"),
    ("kozeff:stage-model:beyond:sg13g2_heldout_tree_far_2003", "sg13g2_heldout_tree_far_2003, which is not a "
                                                                "committed beyond net"),
    ("kozeff:stage-model:nor2_x9:A:rise", "nor2_x9, which is not a driver"),
])
def test_row_naming_what_the_gate_does_not_run_is_refused_by_name(key, named):
    kit = kits.kit("sg13g2")
    listed = {**pending.check(PENDING.read_text()), key: "misses on held-out nets"}

    problems = stage.open_row_problems(kit, listed, committed_nets(kit))

    assert len(problems) == 1
    assert problems[0].startswith(f"{key} names {named}")


def test_extra_cell_of_the_other_kit_is_refused_by_that_kit():
    listed = {"kozeff:stage-model:sky130_fd_sc_hd__nand2_1:A:rise": "misses on held-out nets"}
    sky130, sg13g2 = kits.kit("sky130"), kits.kit("sg13g2")

    assert stage.open_row_problems(sg13g2, listed, committed_nets(sg13g2)) == []
    assert "sky130_fd_sc_hd__nand2_1, which is not a driver" in \
        stage.open_row_problems(sky130, listed, committed_nets(sky130))[0]


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_committed_open_rows_are_accepted(name):
    kit = kits.kit(name)
    listed = pending.check(PENDING.read_text())
    rows = stage.stage_rows(kit, listed)

    assert stage.open_row_problems(kit, listed, committed_nets(kit)) == []
    assert {kind for _, kind, _ in rows} <= {"arc", "beyond", "own"}
    assert all(found.startswith(f"{name}_") for _, kind, found in rows if kind != "own")


def test_gate_refuses_a_row_of_an_extra_cell():
    kit = kits.kit("sg13g2")
    entries = [evaluated("sg13g2_buf_4", "heldout", "ladder", 1.0, "sg13g2_heldout_ladder_near_2000")]
    entries[0].result = type("Result", (), {"ceff": 5e-14})()

    problems = stage.gate_problems(kit, entries, {"kozeff:stage-model:sg13g2_inv_1:A:fall": "misses on held-out nets"},
                                   [])

    assert any(problem.startswith("kozeff:stage-model:sg13g2_inv_1:A:fall names sg13g2_inv_1") for problem in problems)


def test_listed_beyond_rows_without_beyond_runs_are_named_as_not_confirmed():
    kit = kits.kit("sky130")
    listed = pending.check(PENDING.read_text())
    entries = [evaluated("sky130_fd_sc_hd__buf_8", "heldout", "ladder", 1.0, "sky130_heldout_ladder_near_2000")]

    unconfirmed = stage.unconfirmed_beyond(kit, entries, listed)
    lines = stage.beyond_lines(entries, unconfirmed)

    assert unconfirmed == [f"kozeff:stage-model:beyond:sky130_beyond_{seed}" for seed in (1900, 1901, 2900, 2901)]
    assert len(lines) == 1
    assert lines[0].startswith("4 listed beyond rows are not confirmed by this run")
    assert "make stage runs every beyond net and confirms them" in lines[0]


def test_beyond_run_confirms_its_own_row_only():
    kit = kits.kit("sky130")
    listed = {"kozeff:stage-model:beyond:sky130_beyond_1900": "every driver misses here",
              "kozeff:stage-model:beyond:sky130_beyond_1901": "every driver misses here",
              "kozeff:stage-model:beyond:sg13g2_beyond_1900": "every driver misses here"}
    entries = [evaluated("sky130_fd_sc_hd__buf_8", "beyond", "beyond", 12.0, "sky130_beyond_1900")]

    assert stage.unconfirmed_beyond(kit, entries, listed) == ["kozeff:stage-model:beyond:sky130_beyond_1901"]
    assert stage.beyond_lines(entries, [])[0].startswith("beyond sky130_beyond_1900 sky130_fd_sc_hd__buf_8: misses")
    assert stage.beyond_lines([], []) == ["no beyond rows in this reference run and none listed; the beyond "
                                          "listing was not checked"]


def test_open_row_line_names_the_kit_rows_and_counts_the_others():
    listed = {"kozeff:stage-model:sg13g2_buf_4:A:fall": "misses on held-out nets",
              "kozeff:stage-model:beyond:sky130_beyond_1900": "every driver misses here",
              "kozeff:stage-model:real-receivers": "against the physical reference",
              "kozeff:release:asap7": "next release: drivers"}

    assert stage.open_row_line(kits.kit("sg13g2"), listed) == (
        "open stage rows of sg13g2, 2 in all: arcs sg13g2_buf_4:A:fall; beyond nets none; own rows real-receivers "
        "(1 of other kits)")


# the model of one row

class TableLibrary:
    """Tables of one arc whose slew slope gives 1000 ohm, and pin capacitances of 3 fF."""
    path = "tables.lib"
    slews, loads = (10e-12, 500e-12), (1e-15, 50e-15, 200e-15)

    def timings(self, cell, output, related):
        return [(None, None)]

    def table(self, cell, output, related, name, when=None):
        slope = math.log(2 if name.startswith("cell_") else 4) * 1000.0
        offset = 40e-12 if name.startswith("cell_") else 30e-12
        values = np.array([[offset + slope * load for load in self.loads]] * 2)
        return Table(name, self.slews, self.loads, values)

    def capacitance(self, cell, pin, edge):
        return 3e-15


def far_tree():
    driver = spef.Pin("U0", "X", "sg13g2_buf_4")
    sink = spef.Pin("U1", "A", "sg13g2_inv_1")
    return spef.RCTree("far", driver, [sink], [(driver.node, "far:1", 600.0), ("far:1", sink.node, 600.0)],
                       {driver.node: 6e-15, "far:1": 20e-15, sink.node: 30e-15})


def test_model_reads_the_tail_resistance_of_the_output_edge_and_reports_the_table_delay(monkeypatch):
    kit = kits.kit("sg13g2")
    asked = []
    monkeypatch.setattr(stage, "tail_resistance", lambda *args: asked.append(args[2:]) or 450.0)

    output_edge, pi, _, result, _, responses, table = stage.model(
        kit, TableLibrary(), far_tree(), kit.driver("sg13g2_buf_4"), "A", (), "fall", 100e-12, "far")
    two_pole = {response.node: response for response in ceff.net_responses(
        far_tree(), {"U1:A": 3e-15}, result.thevenin, ["U0:X", "U1:A"])}

    assert output_edge == "fall" and asked == [("A", None, "fall", 100e-12)]
    assert result.thevenin.resistance == 450.0
    assert float(pi.near) < result.ceff < float(pi.total)
    assert responses[0].delay == table[0] == TableLibrary().table("", "", "", "cell_fall").lookup(100e-12, result.ceff)[0]
    assert abs(two_pole["U0:X"].delay - table[0]) > 0.5e-12
    assert responses[0].slew == two_pole["U0:X"].slew and responses[1] == two_pole["U1:A"]


def test_model_with_shipped_tables_keeps_the_slew_slope(monkeypatch):
    kit = kits.kit("sg13g2")
    monkeypatch.setattr(stage, "tail_resistance", lambda *args: pytest.fail("the shipped run read a tail resistance"))

    _, _, _, result, _, _, _ = stage.model(kit, TableLibrary(), far_tree(), kit.driver("sg13g2_buf_4"), "A", (),
                                           "rise", 100e-12, "far", driver_library=TableLibrary())

    assert result.thevenin.resistance == pytest.approx(1000.0, rel=1e-9)


def test_tail_resistance_is_read_between_the_tail_loads(monkeypatch):
    asked = []
    monkeypatch.setattr(stage.ccs, "tail_resistance", lambda *args: asked.append(args) or 380.0)
    driver = kits.kit("sg13g2").driver("sg13g2_buf_4")

    assert stage.tail_resistance("library", driver, "A", None, "fall", 25e-12) == 380.0
    assert asked == [("library", "sg13g2_buf_4", "X", "A", None, "fall", 25e-12, 100e-15, 150e-15)]


def test_library_without_ccs_vectors_stops_the_row_by_name(monkeypatch):
    def missing(*args):
        raise stage.ccs.CcsError("sg13g2_buf_4 A -> X, output fall: no output_current_fall")
    monkeypatch.setattr(stage.ccs, "tail_resistance", missing)
    kit = kits.kit("sg13g2")

    with pytest.raises(StageError, match="far: sg13g2_buf_4 A -> X, output fall: no output_current_fall"):
        stage.model(kit, TableLibrary(), far_tree(), kit.driver("sg13g2_buf_4"), "A", (), "fall", 100e-12, "far")


# the receiver model

class ReceiverLibrary(TableLibrary):
    """TableLibrary with receiver tables over four slews, every point of every table a value of its own."""
    receiver_slews = (10e-12, 40e-12, 90e-12, 200e-12)
    receiver_values = {"receiver_capacitance1_rise": (2.0, 2.3, 2.9, 3.8),
                       "receiver_capacitance1_fall": (4.1, 4.6, 5.4, 6.9),
                       "receiver_capacitance2_rise": (7.2, 7.5, 8.3, 9.9),
                       "receiver_capacitance2_fall": (11.0, 12.5, 14.1, 17.3)}

    def receiver_table(self, cell, pin, name):
        if name not in self.receiver_values:
            raise stage.LibertyError(f"{cell}/{pin} has no {name} table")
        return self.receiver_slews, tuple(value * 1e-15 for value in self.receiver_values[name])


@pytest.mark.parametrize("slew, expected, outside", [
    (25e-12, 4.1 + 0.5 * 0.5, False),
    (150e-12, 5.4 + 1.5 * 60 / 110, False),
    (250e-12, 6.9 + 1.5 * 50 / 110, True),
    (4e-12, 4.1 - 0.5 * 6 / 30, True),
])
def test_receiver_capacitance_is_linear_in_slew_off_the_grid(slew, expected, outside):
    value, beyond = stage.receiver_capacitance(ReceiverLibrary(), "sg13g2_inv_1", "A", 1, "fall", slew)

    assert value == pytest.approx(expected * 1e-15, rel=1e-12, abs=0)
    assert beyond is outside


def test_receiver_capacitance_below_zero_is_refused():
    library = ReceiverLibrary()
    library.receiver_values = dict(library.receiver_values, receiver_capacitance1_fall=(4.1, 4.6, 5.4, 0.1))

    with pytest.raises(stage.LibertyError, match="receiver_capacitance1_fall comes to"):
        stage.receiver_capacitance(library, "sg13g2_inv_1", "A", 1, "fall", 400e-12)


def gate_row(sink_slew, split="heldout", family="ladder"):
    key = ("sg13g2_buf_4", "A", "fall", "", "100", "far")
    responses = {"U0:X": ceff.NodeResponse("U0:X", 40e-12, 60e-12, 2, ""),
                 "U1:A": ceff.NodeResponse("U1:A", 70e-12, sink_slew, 2, "")}
    return stage.Evaluated(key, split, family, "far", "fall", None, 1e-13, None, False, None, [], responses)


PHYSICAL_ROWS = [{"node": "U0:X", "role": "driver", "output_edge": "fall", "delay_ps": "45", "slew_ps": "55"},
                 {"node": "U1:A", "role": "sink", "output_edge": "fall", "delay_ps": "75", "slew_ps": "95"}]


def test_receiver_model_reads_both_windows_at_the_sink_slew_of_its_first_pass(monkeypatch):
    kit = kits.kit("sg13g2")
    monkeypatch.setattr(stage, "tail_resistance", lambda *args: 450.0)
    gate = gate_row(150e-12)
    nets_ = [reference.Net(far_tree(), "heldout", "ladder", "far", Path("far.spef"))]

    entry, = stage.evaluate_receivers(kit, ReceiverLibrary(), {gate.key: gate}, {gate.key: PHYSICAL_ROWS}, nets_)

    # the first pass by hand, in the last interval (90 ps to 200 ps) at the gate model's sink slew of 150 ps
    first, second = (5.4 + 1.5 * 60 / 110) * 1e-15, (14.1 + 3.2 * 60 / 110) * 1e-15
    alone = stage.model(kit, ReceiverLibrary(), far_tree(), kit.driver("sg13g2_buf_4"), "A", (), "fall", 100e-12,
                        "far", sink_loads={"U1:A": first})
    slew = switched.responses(far_tree(), {"U1:A": first}, {"U1:A": second}, alone[3].thevenin, ["U0:X", "U1:A"])[1].slew
    loads = [stage.receiver_capacitance(ReceiverLibrary(), "sg13g2_inv_1", "A", window, "fall", slew)[0]
             for window in (1, 2)]
    again = stage.model(kit, ReceiverLibrary(), far_tree(), kit.driver("sg13g2_buf_4"), "A", (), "fall", 100e-12,
                        "far", sink_loads={"U1:A": loads[0]})
    expected = switched.responses(far_tree(), {"U1:A": loads[0]}, {"U1:A": loads[1]}, again[3].thevenin,
                                  ["U0:X", "U1:A"])

    assert abs(slew - 150e-12) > 5e-12
    assert entry.ctotal == pytest.approx(far_tree().total_capacitance + loads[0], rel=1e-12, abs=0)
    assert entry.result.ceff == again[3].ceff
    assert [(error.node, error.quantity) for error in entry.errors] == [
        ("U0:X", "delay"), ("U0:X", "slew"), ("U1:A", "delay"), ("U1:A", "slew")]
    assert [error.model for error in entry.errors] == [
        again[6][0], expected[0].slew, expected[1].delay, expected[1].slew]
    assert [error.ngspice for error in entry.errors] == [45e-12, 55e-12, 75e-12, 95e-12]


def rc_tree():
    driver = spef.Pin("U0", "X", "sg13g2_buf_4")
    sink = spef.Pin("U1", "A", "sg13g2_inv_1")
    return spef.RCTree("rc", driver, [sink], [(driver.node, sink.node, 900.0)], {driver.node: 6e-15, sink.node: 25e-15})


def test_receiver_model_with_equal_windows_is_the_single_capacitance_model(monkeypatch):
    # one sink behind one resistor has two poles, so the two-pole responses are exact there too
    kit = kits.kit("sg13g2")
    monkeypatch.setattr(stage, "tail_resistance", lambda *args: 450.0)
    library = ReceiverLibrary()
    library.receiver_values = dict(library.receiver_values, receiver_capacitance1_fall=(6.0,) * 4,
                                   receiver_capacitance2_fall=(6.0,) * 4)

    run, beyond, loads = stage.receiver_model(kit, library, rc_tree(), kit.driver("sg13g2_buf_4"), "A", (), "fall",
                                              100e-12, "fall", {"U1:A": 150e-12}, "rc")
    single = stage.model(kit, library, rc_tree(), kit.driver("sg13g2_buf_4"), "A", (), "fall", 100e-12, "rc",
                         sink_loads=loads[0])

    assert loads[0] == loads[1] and loads[0]["U1:A"] == pytest.approx(6e-15, rel=1e-12, abs=0) and not beyond
    assert run[3].ceff == single[3].ceff and run[6] == single[6]
    for ordered, alone in zip(run[5], single[5]):
        assert ordered.node == alone.node
        assert ordered.delay == pytest.approx(alone.delay, rel=1e-8, abs=0)
        assert ordered.slew == pytest.approx(alone.slew, rel=1e-8, abs=0)


@pytest.mark.parametrize("top, beyond", [(1 + 1e-9, False), (1 - 1e-9, True)])
def test_receiver_rows_read_beyond_the_receiver_table_are_marked_outside_the_range(monkeypatch, top, beyond):
    # flat tables give the same loads at any slew, so the last pass reads them at this sink slew
    kit = kits.kit("sg13g2")
    monkeypatch.setattr(stage, "tail_resistance", lambda *args: 450.0)
    library = ReceiverLibrary()
    library.receiver_values = dict(library.receiver_values, receiver_capacitance1_fall=(6.0,) * 4,
                                   receiver_capacitance2_fall=(6.0,) * 4)
    alone = stage.model(kit, library, far_tree(), kit.driver("sg13g2_buf_4"), "A", (), "fall", 100e-12, "far",
                        sink_loads={"U1:A": 6e-15})
    slew = switched.responses(far_tree(), {"U1:A": 6e-15}, {"U1:A": 6e-15}, alone[3].thevenin, ["U1:A"])[0].slew
    library.receiver_slews = (10e-12, 40e-12, 90e-12, top * slew)
    gate = gate_row(150e-12)
    nets_ = [reference.Net(far_tree(), "heldout", "ladder", "far", Path("far.spef"))]

    entries = stage.evaluate_receivers(kit, library, {gate.key: gate}, {gate.key: PHYSICAL_ROWS}, nets_)
    lines = stage.csv_lines(kit, kit.corner(), entries, "physical")
    rows = [dict(zip(lines[0].split(","), line.split(","))) for line in lines[1:]]

    assert 90e-12 < slew
    assert [entry.slew_outside for entry in entries] == [beyond]
    assert {row["outside_range"] for row in rows} == {str(int(beyond))}
    assert {row["extrapolated"] for row in rows} == {"0"}
    assert len(rows) == 4


@pytest.mark.parametrize("missing", ["receiver_capacitance1_fall", "receiver_capacitance2_fall"])
def test_receiver_model_without_its_tables_stops_the_row_by_name(monkeypatch, missing):
    kit = kits.kit("sg13g2")
    monkeypatch.setattr(stage, "tail_resistance", lambda *args: 450.0)
    library = ReceiverLibrary()
    library.receiver_values = {name: values for name, values in library.receiver_values.items() if name != missing}

    with pytest.raises(StageError, match=f"far: sg13g2_inv_1/A has no {missing}"):
        stage.receiver_model(kit, library, far_tree(), kit.driver("sg13g2_buf_4"), "A", (), "fall", 100e-12, "fall",
                             {"U1:A": 150e-12}, "far")
    with pytest.raises(StageError, match="no input slew at sink U1:A"):
        stage.receiver_model(kit, ReceiverLibrary(), far_tree(), kit.driver("sg13g2_buf_4"), "A", (), "fall",
                             100e-12, "fall", {}, "far")


def nodes_entry(name, count, split="heldout"):
    key = ("buf", "A", "rise", "", "80", name)
    responses = {f"U{index}:A": None for index in range(count)}
    return stage.Evaluated(key, split, "tree", "far", "rise", None, 0.0, None, False, None, [], responses)


@pytest.mark.parametrize("order", [1, -1])
def test_switched_group_has_the_most_nodes_and_the_first_key_of_a_tie(order):
    entries = [nodes_entry("net_b", 5), nodes_entry("net_c", 6), nodes_entry("net_a", 6), nodes_entry("net_d", 9, "tuning")]

    assert stage.switched_group(entries[::order])[5] == "net_a"
    assert stage.switched_group([nodes_entry("net_a", 6, "tuning")]) is None


def checked(node, delay, slew):
    return (node, ceff.NodeResponse(node, delay, slew, 2, ""), 100.0, 200.0)


@pytest.mark.parametrize("order", [1, -1])
def test_switched_worst_is_the_largest_relative_error_in_either_order(order):
    found = [checked("U0:X", 150.0, 100.0)] + [checked("U1:A", 100.5, 197.0), checked("U2:A", 99.2, 201.0)][::order]

    (delay_node, delay), (slew_node, slew) = stage.switched_worst(found)

    assert (delay_node, slew_node) == ("U2:A", "U1:A")
    assert delay == pytest.approx(-0.8, rel=1e-9) and slew == pytest.approx(-1.5, rel=1e-9)
    with pytest.raises(StageError, match="has no sinks"):
        stage.switched_worst(found[:1])


def test_physical_rows_of_the_other_edge_or_lacking_a_node_are_refused():
    gate = gate_row(150e-12)
    other_edge = [dict(row, output_edge="rise") for row in PHYSICAL_ROWS]

    with pytest.raises(StageError, match="the reference says rise at U0:X"):
        stage.compare({gate.key: gate}, {gate.key: other_edge})
    with pytest.raises(StageError, match=r"lacks nodes \['U1:A'\]"):
        stage.compare({gate.key: gate}, {gate.key: PHYSICAL_ROWS[:1]})


# the receiver model's open row

RECEIVER_ROW = "kozeff:stage-model:real-receivers"


def received(driver, delay_ps, slew_ps=0.0, net="sg13g2_heldout_ladder_near_2000", split="heldout",
             family="ladder"):
    key = (driver, "A", "rise", "", "100", net)
    errors = [NodeError("U1:A", "sink", "delay", (100.0 + delay_ps) * 1e-12, 100e-12),
              NodeError("U1:A", "sink", "slew", (50.0 + slew_ps) * 1e-12, 50e-12)]
    return stage.Evaluated(key, split, family, "near", "rise", None, 1e-13, None, False, None, errors, {})


def sample_nets():
    return [net for net in committed_nets(kits.kit("sg13g2")) if net.tree.name == "sg13g2_heldout_ladder_near_2000"]


def receiver_reason(*items):
    return f"{stage.RECEIVER_REASON} {'; '.join(items)}"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_receiver_misses_keep_each_driver_worst_in_either_order(order):
    entries = [received("sg13g2_buf_4", 5.01, 1.0, "net_a"), received("sg13g2_buf_4", 7.0, -3.0, "net_b"),
               received("sg13g2_nor2_1", 4.99, 2.49)]
    missed = stage.receiver_misses([entries[index] for index in order])

    assert list(missed) == ["sg13g2_buf_4"]
    assert stage.receiver_item("sg13g2_buf_4", missed["sg13g2_buf_4"]) == "sg13g2_buf_4 delay +7.00% slew -6.00%"
    assert missed["sg13g2_buf_4"][0][1][5] == "net_b"


def test_receiver_row_must_be_listed_while_a_driver_misses_and_only_then():
    kit = kits.kit("sg13g2")
    missing = [received("sg13g2_buf_4", 6.0)]

    assert stage.receiver_problems(kit, missing, {}, []) == [
        f"the model misses the physical reference and {RECEIVER_ROW} is not listed"]
    assert stage.receiver_problems(kit, [received("sg13g2_buf_4", 4.9)], {}, []) == []


def test_receiver_row_on_a_sample_must_name_every_driver_that_misses_there():
    kit = kits.kit("sg13g2")
    entries = [received("sg13g2_buf_4", 6.0), received("sg13g2_nor2_1", 0.5, 8.0), received("sg13g2_mux2_1", 1.0)]
    fewer = {RECEIVER_ROW: receiver_reason("sg13g2_buf_4 delay +6.00% slew +0.00%")}
    more = {RECEIVER_ROW: receiver_reason("sg13g2_buf_4 delay +9.00% slew +0.00%",
                                          "sg13g2_mux2_1 delay +7.00% slew +1.00%",
                                          "sg13g2_nor2_1 delay +0.50% slew +20.00%")}

    assert stage.receiver_problems(kit, entries, fewer, sample_nets()) == [
        f"{RECEIVER_ROW} does not name sg13g2_nor2_1, which misses on held-out physical rows: sg13g2_nor2_1 delay "
        f"+0.50% slew +16.00%"]
    # a driver within the bound on the sample, and errors other than the sample's, may hold on the full table
    assert stage.receiver_problems(kit, entries, more, sample_nets()) == []


def test_receiver_row_on_the_full_table_names_exactly_the_drivers_that_miss_with_their_errors():
    kit = kits.kit("sg13g2")
    entries = [received("sg13g2_buf_4", 6.0), received("sg13g2_nor2_1", 0.5, 8.0), received("sg13g2_mux2_1", 1.0)]
    exact = {RECEIVER_ROW: receiver_reason("sg13g2_buf_4 delay +6.00% slew +0.00%",
                                           "sg13g2_nor2_1 delay +0.50% slew +16.00%")}
    wider = {RECEIVER_ROW: receiver_reason("sg13g2_buf_4 delay +6.00% slew +0.00%",
                                           "sg13g2_mux2_1 delay +1.00% slew +0.00%",
                                           "sg13g2_nor2_1 delay +0.50% slew +15.00%")}

    assert stage.receiver_problems(kit, entries, exact, []) == []
    assert stage.receiver_problems(kit, entries, wider, []) == [
        f"sg13g2_mux2_1 is within 5% or 2 ps on every held-out physical row; remove it from {RECEIVER_ROW}",
        f"{RECEIVER_ROW} gives sg13g2_nor2_1 delay +0.50% slew +15.00%, and this run measures delay +0.50% slew "
        f"+16.00%"]


def test_receiver_row_when_no_driver_misses_is_refused():
    kit = kits.kit("sg13g2")
    within = [received("sg13g2_buf_4", 4.0)]
    listed = {RECEIVER_ROW: receiver_reason("sg13g2_buf_4 delay +6.00% slew +0.00%")}

    assert stage.receiver_problems(kit, within, listed, []) == [
        f"sg13g2_buf_4 is within 5% or 2 ps on every held-out physical row; remove it from {RECEIVER_ROW}"]
    assert stage.receiver_problems(kit, within, {RECEIVER_ROW: stage.RECEIVER_REASON}, []) == [
        f"{RECEIVER_ROW} names no driver; it must go when no driver misses"]


def test_receiver_row_leaves_the_other_kit_drivers_to_that_kit():
    kit = kits.kit("sg13g2")
    listed = {RECEIVER_ROW: receiver_reason("sky130_fd_sc_hd__buf_8 delay +9.00% slew +1.00%",
                                            "sg13g2_inv_1 delay +9.00% slew +1.00%")}

    assert stage.receiver_problems(kit, [received("sg13g2_buf_4", 1.0)], listed, []) == [
        f"{RECEIVER_ROW} names sg13g2_inv_1, which is not a driver that the sg13g2 stage check runs"]


@pytest.mark.parametrize("reason, message", [
    ("against the physical reference on gated nets: sg13g2_buf_4 +6%", "must read"),
    (receiver_reason("sg13g2_buf_4 delay +6% slew +0.00%"), "'sg13g2_buf_4 delay +6% slew +0.00%' is not of the form"),
    (receiver_reason("sg13g2_buf_4 delay +6.00% slew +0.00%", "sg13g2_buf_4 delay +6.00% slew +0.00%"),
     "names sg13g2_buf_4 twice"),
])
def test_garbled_receiver_row_is_refused(reason, message):
    problems = stage.receiver_problems(kits.kit("sg13g2"), [received("sg13g2_buf_4", 6.0)], {RECEIVER_ROW: reason},
                                       sample_nets())

    assert len(problems) == 1 and message in problems[0]


def test_receiver_check_without_held_out_physical_rows_fails():
    entries = [received("sg13g2_buf_4", 1.0, split="tuning"), received("sg13g2_buf_4", 1.0, family="beyond")]

    assert "the receiver model was not compared" in stage.receiver_problems(kits.kit("sg13g2"), entries, {}, [])[0]


def test_physical_lines_say_where_the_full_figure_comes_from():
    kit = kits.kit("sg13g2")
    entries = [received("sg13g2_buf_4", 6.0), received("sg13g2_nor2_1", 1.0)]

    sample = stage.physical_lines(kit, entries, entries, sample_nets())
    full = stage.physical_lines(kit, entries, entries, [])

    assert f"open row {RECEIVER_ROW}, sg13g2 drivers: sg13g2_buf_4 delay +6.00% slew +0.00%" in sample
    assert "the full figure comes from make reference and make stage" in sample[-1]
    assert full[-1] == "the physical rows cover all 0 held-out groups; drivers within the bound: sg13g2_nor2_1"


# the receiver model's range

@pytest.mark.parametrize("ceff, slew_outside, outside", [
    (4.5e-15, False, False), (4.49e-15, False, True), (225e-15, False, False), (225.01e-15, False, True),
    (20e-15, True, True),
])
def test_rows_outside_the_stage_load_range_are_marked(ceff, slew_outside, outside):
    entry = modelled("heldout", [("U0:X", 103.0)], ceff, slew_outside)
    lines = stage.csv_lines(STAGE_KIT, CORNER, [entry], "physical")
    [row] = [dict(zip(lines[0].split(","), line.split(","))) for line in lines[1:]]

    assert stage.outside_range(STAGE_KIT, entry) is outside
    assert (row["outside_range"], row["extrapolated"]) == (str(int(outside)), "0")


@pytest.mark.parametrize("order", [1, -1])
def test_receiver_range_line_counts_each_group_by_cause(order):
    # the held-out group lies on the range's lower end, the tuning group just below it
    entries = [modelled("heldout", [("U0:X", 103.0)], 4.5e-15), modelled("tuning", [("U0:X", 103.0)], 4.49e-15),
               modelled("beyond", [("U0:X", 103.0)], 30e-15, True)][::order]

    assert stage.receiver_range_line(STAGE_KIT, entries) == (
        "receiver model: 2 of 3 physical groups extrapolated, reported and not gated (Ceff outside the stage load "
        "range 4.5 to 225.0 fF in 1, a sink's input slew outside its receiver table in 1, the driver tables read "
        "beyond their index in 0); smallest Ceff 4.49 fF (buf A rise  80 net_tuning)")


# rows over processes

WORKER_NETS = ("sg13g2_heldout_ladder_near_2000", "sg13g2_heldout_tree_near_2001", "sg13g2_heldout_tree_far_2003")


def worker_groups(kit, nets_):
    """Gate reference rows of sg13g2_buf_4 on each net at every reference slew and edge, every node's delay
    and slew a value of its own."""
    driver = kit.driver("sg13g2_buf_4")
    groups = {}
    for net in nets_:
        tree = stage.nets.with_driver(net.tree, driver)
        nodes = [(tree.driver.node, "driver")] + [(sink.node, "sink") for sink in tree.sinks]
        for edge in ("rise", "fall"):
            for slew in kit.reference_slews:
                key = (driver.name, "A", edge, "", f"{slew * 1e12:.6g}", net.tree.name)
                groups[key] = [{"node": node, "role": role, "output_edge": edge,
                                "delay_ps": str(60 + 7 * index + len(groups)), "slew_ps": str(90 + 3 * index)}
                               for index, (node, role) in enumerate(nodes)]
    return groups


def run_rows(workers):
    kit = kits.kit("sg13g2")
    nets_ = [net for net in committed_nets(kit) if net.tree.name in WORKER_NETS]
    groups = worker_groups(kit, nets_)
    library = ReceiverLibrary()
    evaluated = stage.evaluate(kit, library, groups, nets_, workers=workers)
    models = {entry.key: entry for entry in evaluated}
    receivers = stage.evaluate_receivers(kit, library, models, groups, nets_, workers=workers)
    return "\n".join(stage.csv_lines(kit, kit.corner(), evaluated) + stage.csv_lines(kit, kit.corner(), receivers,
                                                                                     "physical")[1:]) + "\n"


def test_rows_are_the_same_bytes_on_one_and_three_workers(monkeypatch, tmp_path):
    monkeypatch.setattr(stage, "tail_resistance", lambda *args: 450.0)
    for workers in (1, 3):
        (tmp_path / f"stage_{workers}.csv").write_text(run_rows(workers))
    one, three = ((tmp_path / f"stage_{workers}.csv").read_bytes() for workers in (1, 3))

    # 18 groups, each with its nodes under the gate and twice under the receiver loads
    assert one.count(b"\n") > 1 + 2 * 18 * 2
    assert one == three


def failing_row(item):
    if item in (5, 9):
        raise StageError(f"row {item} fails")
    return item * 10


@pytest.mark.parametrize("workers", [1, 3])
def test_fan_out_keeps_the_order_and_names_the_first_failing_row(workers):
    assert stage.fan_out(failing_row, (), list(range(5)), workers) == [0, 10, 20, 30, 40]
    with pytest.raises(StageError, match="row 5 fails"):
        stage.fan_out(failing_row, (), list(range(12)), workers)


def process_of(item):
    return os.getpid()


def test_rows_on_several_workers_run_in_other_processes():
    assert os.getpid() not in stage.fan_out(process_of, (), list(range(12)), 3)
    assert set(stage.fan_out(process_of, (), list(range(12)), 1)) == {os.getpid()}


def test_fan_out_refuses_no_workers():
    with pytest.raises(StageError, match="worker count must be at least 1, not 0"):
        stage.fan_out(failing_row, (), [1, 2], 0)


def busy_row(seconds, item):
    # burns CPU in the worker until its own process time has advanced by seconds
    start = sum(os.times()[:2])
    while sum(os.times()[:2]) - start < seconds:
        pass
    return item


def test_clock_counts_the_cpu_of_the_workers():
    from kozeff.cli import ModelClock
    clock = ModelClock()
    with clock:
        stage.fan_out(busy_row, (0.05,), list(range(8)), 2)

    # eight rows of 0.05 CPU seconds each, run in the children while this process waits
    assert clock.cpu >= 0.4
    assert "8 rows in" in clock.line(8, 2, "of the test") and "rows per CPU second" in clock.line(8, 2, "of the test")


def test_gate_on_the_ci_sample_needs_the_sample_and_calls_no_row_out_of_date():
    kit = kits.kit("sg13g2")
    net = reference.Net(type("Tree", (), {"name": "sg13g2_heldout_ladder_near_2000"})(), "heldout", "ladder", "near",
                        Path("x.spef"))
    entries = [evaluated("sg13g2_buf_4", "heldout", "ladder", 1.0, "net_a", "A", "fall")]
    entries[0].result = type("Result", (), {"ceff": 5e-14})()
    listed = {"kozeff:stage-model:sg13g2_buf_4:A:fall": "misses on held-out nets"}

    full = stage.gate_problems(kit, entries, listed, [net])
    sample = stage.gate_problems(kit, entries, listed, [net], sample=(["sg13g2_buf_4"], [net]))

    assert any("remove kozeff:stage-model:sg13g2_buf_4:A:fall" in problem for problem in full)
    assert not any("remove" in problem for problem in sample)
    # the sample needs buf_4's one state, two edges and three slews on the one net
    assert any("lacks 6 held-out groups" in problem for problem in sample)
    assert any("lacks 60 held-out groups" in problem for problem in full)
