from pathlib import Path

import pytest

from kozeff import dataset, kits, reference, stage
from kozeff.stage import NodeError

SKY130 = kits.kit("sky130")
FIRST, SLOW, FAST = SKY130.corners
HELD_OUT = "sky130_heldout_ladder_near_2000"
BEYOND = "sky130_beyond_1900"


def entry(delay_error_ps, output_edge="fall", split="heldout", family="ladder", net=HELD_OUT):
    key = ("sky130_fd_sc_hd__buf_8", "A", output_edge, "", "80", net)
    errors = [NodeError("U0:X", "driver", "delay", (100.0 + delay_error_ps) * 1e-12, 100e-12),
              NodeError("U0:X", "driver", "slew", 50e-12, 50e-12)]
    found = stage.Evaluated(key, split, family, "near", output_edge, None, 1e-13, None, False, None, errors, {})
    found.result = type("Result", (), {"ceff": 5e-14})()
    return found


def nets_():
    return [reference.Net(type("Tree", (), {"name": HELD_OUT})(), "heldout", "ladder", "near", Path("a.spef")),
            reference.Net(type("Tree", (), {"name": BEYOND})(), "beyond", "beyond", "far", Path("b.spef"))]


def claim_problems(corner, entries, listed):
    """The gate's problems about claims and rows; the groups that these few entries lack are left aside."""
    problems = stage.gate_problems(SKY130, entries, listed, nets_(), stage.row_prefix(SKY130, corner))
    return [problem for problem in problems if "held-out groups that the gate needs" not in problem]


def test_first_corner_rows_name_no_corner_and_later_ones_do():
    assert stage.row_prefix(SKY130, FIRST) == "kozeff:stage-model:"
    assert stage.row_prefix(SKY130, SLOW) == "kozeff:stage-model:ss_100C_1v60:"
    assert stage.row_prefix(kits.kit("sg13g2"), kits.kit("sg13g2").corners[2]) == \
        "kozeff:stage-model:fast_1p32V_m40C:"


def test_miss_at_a_later_corner_needs_that_corner_row():
    missed = [entry(6.0)]
    first_row = {"kozeff:stage-model:sky130_fd_sc_hd__buf_8:A:fall": "misses on held-out nets"}
    slow_row = {"kozeff:stage-model:ss_100C_1v60:sky130_fd_sc_hd__buf_8:A:fall": "misses on held-out nets"}

    assert claim_problems(SLOW, missed, first_row) == [
        "sky130_fd_sc_hd__buf_8:A:fall misses the stage bound on held-out nets and is not listed as "
        "kozeff:stage-model:ss_100C_1v60:sky130_fd_sc_hd__buf_8:A:fall"]
    assert claim_problems(SLOW, missed, slow_row) == []
    # the fast corner reads neither of them
    assert "kozeff:stage-model:ff_n40C_1v95:sky130_fd_sc_hd__buf_8:A:fall" in \
        claim_problems(FAST, missed, {**first_row, **slow_row})[0]


def test_pass_at_a_later_corner_with_its_row_listed_fails_as_stale():
    passed = [entry(1.0)]
    slow_row = {"kozeff:stage-model:ss_100C_1v60:sky130_fd_sc_hd__buf_8:A:fall": "misses on held-out nets"}

    assert claim_problems(SLOW, passed, slow_row) == [
        "sky130_fd_sc_hd__buf_8:A:fall is within the stage bound on held-out nets; remove "
        "kozeff:stage-model:ss_100C_1v60:sky130_fd_sc_hd__buf_8:A:fall"]
    # the first corner's gate leaves the later corner's row alone
    assert claim_problems(FIRST, passed, slow_row) == []


def test_first_corner_row_does_not_claim_for_a_later_corner_nor_the_reverse():
    first_row = {"kozeff:stage-model:sky130_fd_sc_hd__buf_8:A:fall": "misses on held-out nets"}

    assert claim_problems(SLOW, [entry(1.0)], first_row) == []
    assert claim_problems(FIRST, [entry(1.0)], first_row)[0].endswith(
        "remove kozeff:stage-model:sky130_fd_sc_hd__buf_8:A:fall")


def test_later_corner_row_naming_what_the_gate_does_not_run_is_refused_at_its_corner_only():
    listed = {"kozeff:stage-model:ss_100C_1v60:sky130_fd_sc_hd__nor2_x9:A:rise": "misses on held-out nets",
              "kozeff:stage-model:ss_100C_1v60:beyond:sky130_beyond_2999": "every driver misses here"}
    prefix = stage.row_prefix(SKY130, SLOW)

    problems = stage.open_row_problems(SKY130, listed, nets_(), prefix)

    assert sorted(problem.split(" names ")[0] for problem in problems) == sorted(listed)
    assert stage.open_row_problems(SKY130, listed, nets_()) == []
    assert stage.open_row_problems(SKY130, listed, nets_(), stage.row_prefix(SKY130, FAST)) == []


def test_beyond_and_receiver_rows_follow_the_corner():
    beyond = [entry(1.0), entry(30.0, split="beyond", family="beyond", net=BEYOND)]
    prefix = stage.row_prefix(SKY130, SLOW)
    slow_beyond = {f"{prefix}beyond:{BEYOND}": "every driver misses here"}

    assert claim_problems(SLOW, beyond, {}) == [
        f"a driver misses on beyond net {BEYOND}, which is not listed as {prefix}beyond:{BEYOND}"]
    assert claim_problems(SLOW, beyond, slow_beyond) == []
    assert stage.unconfirmed_beyond(SKY130, [entry(1.0)], slow_beyond, prefix) == [f"{prefix}beyond:{BEYOND}"]
    assert stage.unconfirmed_beyond(SKY130, [entry(1.0)], slow_beyond) == []
    assert stage.receiver_problems(SKY130, [entry(6.0)], {}, nets_(), f"{prefix}real-receivers") == [
        f"the model misses the physical reference and {prefix}real-receivers is not listed"]


def test_open_row_of_a_later_corner_names_it():
    line, = stage.miss_lines(stage.judge([entry(6.0)]), stage.row_prefix(SKY130, FAST))

    assert line.startswith("kozeff:stage-model:ff_n40C_1v95:sky130_fd_sc_hd__buf_8:A:fall misses 5% or 2 ps")


def test_open_row_line_counts_the_corner_rows_only():
    listed = {"kozeff:stage-model:sky130_fd_sc_hd__buf_8:A:fall": "misses on held-out nets",
              "kozeff:stage-model:ss_100C_1v60:sky130_fd_sc_hd__buf_8:A:rise": "misses on held-out nets",
              "kozeff:stage-model:ss_100C_1v60:sg13g2_buf_4:A:rise": "misses on held-out nets",
              "kozeff:stage-model:slow_1p08V_125C:sg13g2_buf_4:A:rise": "misses on held-out nets"}

    assert stage.open_row_line(SKY130, listed) == (
        "open stage rows of sky130, 1 in all: arcs sky130_fd_sc_hd__buf_8:A:fall; RLC arcs none; beyond nets none; "
        "own rows none (0 of other kits)")
    assert stage.open_row_line(SKY130, listed, stage.row_prefix(SKY130, SLOW)) == (
        "open stage rows of sky130 ss_100C_1v60, 1 in all: arcs sky130_fd_sc_hd__buf_8:A:rise; RLC arcs none; "
        "beyond nets none; own rows none (1 of other kits)")


@pytest.mark.parametrize("corner, withheld", [
    (FIRST, "kozeff:stage-model:sky130_fd_sc_hd__buf_8:A:fall"),
    (SLOW, "kozeff:stage-model:ss_100C_1v60:sky130_fd_sc_hd__buf_8:A:fall"),
    (FAST, ""),
])
def test_data_set_withholds_by_the_corner_rows(corner, withheld):
    listed = {"kozeff:stage-model:sky130_fd_sc_hd__buf_8:A:fall": "misses on held-out nets",
              "kozeff:stage-model:ss_100C_1v60:sky130_fd_sc_hd__buf_8:A:fall": "misses on held-out nets"}

    found = dataset.withheld_by(listed, stage.row_prefix(SKY130, corner))

    assert found("sky130_fd_sc_hd__buf_8", "A", "fall", HELD_OUT) == withheld
