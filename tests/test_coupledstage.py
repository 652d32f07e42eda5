import dataclasses
from pathlib import Path

import pytest

from built import library_of
from kozeff import coupled, coupledstage, crosstalk, kits, liberty, spef
from kozeff.crosstalk import OPPOSITE, QUIET, SAME, Aggression

PS, FF = 1e-12, 1e-15
CASES = Path(__file__).resolve().parent / "cases"
SKY130 = kits.kit("sky130")


class FlatTables:
    """Tables whose delay and slew do not depend on load, at 20% to 80%."""

    thresholds = kits.THRESHOLDS_2080

    def __init__(self, delay, slew):
        self.values = delay, slew

    def delay(self, load):
        return self.values[0]

    def slew(self, load):
        return self.values[1]


def side(swing, delay, slew, skew=0.0):
    tree = spef.RCTree("aggressor1", spef.Pin("A0", "Y", "cell"), [], [], {"A0:Y": 1 * FF})
    return coupledstage.Side(tree, "rise", swing, 100.0, FlatTables(delay, slew), time_zero=skew, ceff=10 * FF)


# switch factors by hand: the victim's table ramp passes 50% at 100 ps

@pytest.mark.parametrize("swing, expected", [(0.0, 1.0), (1.0, 0.0), (-1.0, 2.0)])
def test_aligned_equal_ramps(swing, expected):
    # the aggressor's input and table delay match the victim's, so it is half through its swing at 100 ps
    assert coupledstage.switch_factor(100 * PS, side(swing, 100 * PS, 60 * PS)) == pytest.approx(expected)


@pytest.mark.parametrize("swing, expected", [(1.0, -0.4), (-1.0, 2.4)])
def test_skewed_ramp_by_hand(swing, expected):
    # input 30 ps after the victim's, table delay 50 ps, slew 60 ps: the ramp runs 100 ps from 30 ps, so at
    # 100 ps it is 0.7 through its swing and k = 1 - (+-0.7) / 0.5
    assert coupledstage.switch_factor(100 * PS, side(swing, 50 * PS, 60 * PS, 30 * PS)) == pytest.approx(expected)


@pytest.mark.parametrize("skew, swing, expected", [(-500 * PS, 1.0, -1.0), (-500 * PS, -1.0, 3.0),
                                                   (500 * PS, 1.0, 1.0), (500 * PS, -1.0, 1.0)])
def test_factor_stays_between_minus_one_and_three(skew, swing, expected):
    assert coupledstage.switch_factor(100 * PS, side(swing, 50 * PS, 60 * PS, skew)) == pytest.approx(expected)


# the group of design review R24 with the library's loads

@pytest.fixture(scope="module")
def library():
    return liberty.Library(library_of(SKY130))


def review_stage(library, aggression=Aggression(QUIET)):
    member, = crosstalk.committed(SKY130, CASES / "sky130" / "coupled", ["tuning"], ["sky130_tuning_coupled_r24_3900"])
    driver = SKY130.driver("sky130_fd_sc_hd__clkinv_4")
    aggressor = next(item for item in crosstalk.aggressor_drivers(SKY130) if item.role == "strong")
    group = coupled.with_drivers(member.group, driver, aggressor.driver)
    return coupledstage.setup(SKY130, library, group, driver, "A", (), "rise", 80 * PS, aggressor, aggression,
                              "r24 row")


def test_negative_factor_leaves_the_review_load_without_a_pi(library):
    stage = review_stage(library)
    ground = stage.group.victim.total_capacitance + sum(load for node, load in stage.loads.items()
                                                        if node in stage.group.victim.nodes)
    coupling = stage.group.coupling("victim")
    zero = -ground / coupling

    # the pi breaks before y1 reaches zero: its C2 turns negative first
    coupledstage.scaled_pi(stage, {"aggressor1": -0.3})
    with pytest.raises(coupledstage.SwitchFactorError, match="has no pi: .* has C2 -"):
        coupledstage.scaled_pi(stage, {"aggressor1": zero + 0.05})
    with pytest.raises(coupledstage.SwitchFactorError, match=r"r24 row: the load scaled by switch factors "
                                                             r"aggressor1 -0\.7\d\d has no pi"):
        coupledstage.scaled_pi(stage, {"aggressor1": zero - 0.05})


def test_refusal_is_for_the_switch_factor_model_only(library):
    stage = review_stage(library, Aggression(SAME, 20 * PS))
    gated = coupledstage.gated(stage)

    with pytest.raises(coupledstage.SwitchFactorError, match="r24 row: the load scaled by switch factors"):
        coupledstage.switch_factor_model(stage)
    assert set(gated.responses) == {"V0:Y", "V1:A2"}


def test_gated_and_switch_factor_models_of_the_review_group(library):
    quiet = review_stage(library)
    opposite = review_stage(library, Aggression(OPPOSITE, 20 * PS))

    gated = [coupledstage.gated(stage) for stage in (quiet, opposite)]
    factor = coupledstage.switch_factor_model(opposite)

    assert gated[1].ceff > gated[0].ceff
    assert gated[1].responses["V1:A2"][0] > gated[0].responses["V1:A2"][0]
    assert 1 < factor.factors["aggressor1"] <= 3


def test_aggressor_ramp_of_the_switch_factor_model_is_its_own(library):
    stage = review_stage(library, Aggression(SAME, 20 * PS))
    before = [(side.ceff, side.thevenin) for side in stage.sides]

    coupledstage.gated(stage)

    assert [(side.ceff, side.thevenin) for side in stage.sides] == before


# rows that stop by name

def test_aggressor_without_a_driver_stops_the_row(library):
    stage = review_stage(library)
    stage = dataclasses.replace(stage, sides=[])

    with pytest.raises(coupledstage.CrosstalkError, match="r24 row: net aggressor1 has no driver"):
        coupledstage.gated(stage)


def test_coupling_to_an_unknown_net_stops_the_row(library):
    stage = review_stage(library)
    group = dataclasses.replace(stage.group, couplings=stage.group.couplings + [("victim:3", "aggressor7:1", FF)])

    with pytest.raises(coupledstage.CrosstalkError, match="r24 row: a coupling capacitor names node aggressor7:1"):
        coupledstage.gated(dataclasses.replace(stage, group=group))


def test_aggressor_of_another_driver_stops_the_row(library):
    member, = crosstalk.committed(SKY130, CASES / "sky130" / "coupled", ["tuning"], ["sky130_tuning_coupled_r24_3900"])
    driver = SKY130.driver("sky130_fd_sc_hd__clkinv_4")
    strong, weak = crosstalk.aggressor_drivers(SKY130)

    with pytest.raises(coupledstage.CrosstalkError, match="aggressor aggressor1 is driven by sky130_fd_sc_hd__buf_16"):
        coupledstage.setup(SKY130, library, coupled.with_drivers(member.group, driver, strong.driver), driver, "A", (),
                           "rise", 80 * PS, weak, Aggression(QUIET), "r24 row")


@pytest.mark.parametrize("low, high, side", [(0.5 * FF, 3 * FF, "above"), (200 * FF, 250 * FF, "below")])
def test_ceff_outside_the_load_range_stops_the_row(library, monkeypatch, low, high, side):
    stage = review_stage(library, Aggression(OPPOSITE, 20 * PS))
    monkeypatch.setattr(coupledstage, "load_range", lambda tables: (low, high))

    with pytest.raises(coupledstage.CrosstalkError, match=f"r24 row: crosstalk-aware Ceff lies {side} the table's "
                                                          f"load range"):
        coupledstage.gated(stage)


# the gate, on rows made by hand

def entry(delay_error=0.0, slew_error=0.0, split="coupled_heldout", mode=SAME, skew="0", stopped="", group="g1",
          ngspice=100 * PS):
    key = ("sg13g2_buf_4", "A", "rise", "", "100", group, "sg13g2_buf_16", mode, "" if mode == QUIET else "25",
           "" if mode == QUIET else skew)
    found = coupledstage.Modelled(key, split, "rise", 0.4, [], stopped=stopped)
    if not stopped:
        found.errors = [coupledstage.NodeError("V1:A", "sink", "delay", ngspice + delay_error, ngspice),
                        coupledstage.NodeError("V1:A", "sink", "slew", ngspice + slew_error, ngspice)]
        found.factor_errors = list(found.errors)
    return found


@pytest.mark.parametrize("error, passed", [(4.99 * PS, True), (5.01 * PS, False)])
def test_gate_bound_is_five_percent(error, passed):
    verdict, = coupledstage.judge([entry(error)])

    assert verdict.passed is passed


def test_gate_floor_is_two_picoseconds():
    verdicts = [coupledstage.judge([entry(error, ngspice=20 * PS)])[0] for error in (1.99 * PS, 2.01 * PS)]

    assert [verdict.passed for verdict in verdicts] == [True, False]


@pytest.mark.parametrize("order", [1, -1])
def test_gate_keeps_the_worst_in_either_order(order):
    rows = [entry(2 * PS, group="g1"), entry(-7 * PS, group="g2")][::order]

    verdict, = coupledstage.judge(rows)

    assert verdict.worst["delay"][1][5] == "g2"
    assert verdict.worst["delay"][0].error == pytest.approx(-7 * PS)


def test_gate_judges_quiet_and_aligned_held_out_rows_only():
    rows = [entry(1 * PS), entry(50 * PS, skew="25"), entry(50 * PS, split="coupled_tuning"),
            entry(1 * PS, mode=QUIET)]

    verdict, = coupledstage.judge(rows)

    assert verdict.passed and verdict.rows == 2


def test_stopped_row_is_a_miss_with_its_reason():
    verdict, = coupledstage.judge([entry(1 * PS), entry(stopped="g2 row: crosstalk-aware Ceff lies above")])

    assert not verdict.passed
    assert "1 of 2 rows stopped, the first: g2 row: crosstalk-aware Ceff lies above" in coupledstage.verdict_text(verdict)


def test_misses_must_be_listed_and_listings_must_miss(monkeypatch):
    monkeypatch.setattr(coupledstage, "needed_keys", lambda *arguments: set())
    kit = kits.kit("sg13g2")
    missing = coupledstage.gate_problems(kit, [entry(10 * PS)], {}, [])
    stale = coupledstage.gate_problems(kit, [entry(1 * PS)], {"kozeff:crosstalk:sg13g2_buf_4:A:rise": "a reason"}, [])
    sampled = coupledstage.gate_problems(kit, [entry(1 * PS)], {"kozeff:crosstalk:sg13g2_buf_4:A:rise": "a reason"}, [],
                                         sample=(["sg13g2_buf_4"], (25 * PS,)))

    assert missing == ["sg13g2_buf_4:A:rise misses the crosstalk bound on held-out coupled groups and is not listed "
                       "as kozeff:crosstalk:sg13g2_buf_4:A:rise"]
    assert stale == ["sg13g2_buf_4:A:rise is within the crosstalk bound on held-out coupled groups; remove "
                     "kozeff:crosstalk:sg13g2_buf_4:A:rise"]
    assert sampled == []


@pytest.mark.parametrize("name", ["sg13g2_buf_4:B:rise", "sg13g2_buf_4:A:up", "sg13g2_inv_1:A:rise", "sg13g2_buf_4"])
def test_listed_row_must_name_an_arc_of_the_gate(monkeypatch, name):
    monkeypatch.setattr(coupledstage, "needed_keys", lambda *arguments: set())

    problems = coupledstage.gate_problems(kits.kit("sg13g2"), [entry(10 * PS)],
                                          {f"kozeff:crosstalk:{name}": "a reason", "kozeff:crosstalk:sg13g2_buf_4:A:rise":
                                           "a reason"}, [])

    assert problems == [f"kozeff:crosstalk:{name} names {name}, which is not a victim driver, input pin and output edge "
                        f"(DRIVER:PIN:EDGE) of the sg13g2 crosstalk gate"]


def test_gate_without_held_out_rows_fails(monkeypatch):
    monkeypatch.setattr(coupledstage, "needed_keys", lambda *arguments: set())

    assert coupledstage.gate_problems(kits.kit("sg13g2"), [entry(split="coupled_tuning")], {}, []) == [
        "no held-out coupled rows in the reference table, so the crosstalk gate did not run"]


def test_gate_needs_every_held_out_row_of_the_sample():
    kit = kits.kit("sg13g2")
    members = crosstalk.committed(kit, CASES / "sg13g2" / "coupled", ["heldout"])
    needed = coupledstage.needed_keys(kit, members, ["sg13g2_buf_4"], (25 * PS,))

    assert len(needed) == 8 * 2 * 2 * 3
    problems = coupledstage.gate_problems(kit, [entry(1 * PS)], {}, members, sample=(["sg13g2_buf_4"], (25 * PS,)))
    assert problems[0].startswith("the coupled reference lacks 96 held-out rows that the gate needs, the first "
                                  "sg13g2_buf_4 A fall  100 sg13g2_heldout_coupled_4000 sg13g2_buf_16 opposite 25 0")


# the reference table

def write_reference(path, rows):
    columns = coupledstage.NEEDED
    path.write_text("\n".join([",".join(columns)] + [",".join(row) for row in rows]) + "\n")
    return path


def reference_row(**change):
    row = dict(zip(coupledstage.NEEDED, ("sg13g2_buf_4", "A", "rise", "", "100", "g1", "sg13g2_buf_16", "same", "25", "0",
                                         "coupled_heldout", "V1:A", "sink", "rise", "0.4", "120.5", "80.25")))
    row.update(change)
    return [row[column] for column in coupledstage.NEEDED]


def test_reference_is_grouped_by_row(tmp_path):
    path = write_reference(tmp_path / "coupled.csv", [reference_row(), reference_row(node="V0:X", role="driver"),
                                                      reference_row(mode="quiet", aggressor_slew_ps="", skew_ps="")])

    found = coupledstage.read_reference(path)

    assert sorted(len(rows) for rows in found.values()) == [1, 2]


@pytest.mark.parametrize("change, message", [({"delay_ps": "1x"}, "coupled.csv:2: a value is not a number"),
                                             ({"mode": "sideways"}, "coupled.csv:2: aggressor mode 'sideways'"),
                                             ({"skew_ps": ""}, "coupled.csv:2: a value is not a number")])
def test_garbled_reference_is_refused_by_line(tmp_path, change, message):
    path = write_reference(tmp_path / "coupled.csv", [reference_row(**change)])

    with pytest.raises(coupledstage.CrosstalkError, match=message):
        coupledstage.read_reference(path)


def test_reference_without_a_column_or_file_is_refused(tmp_path):
    path = tmp_path / "coupled.csv"
    path.write_text("driver,pin\nsg13g2_buf_4,A\n")

    with pytest.raises(coupledstage.CrosstalkError, match="coupled.csv: no column input_edge"):
        coupledstage.read_reference(path)
    with pytest.raises(coupledstage.CrosstalkError, match="missing .*absent.csv"):
        coupledstage.read_reference(tmp_path / "absent.csv")
    assert coupledstage.read_reference(tmp_path / "absent.csv", allow_missing=True) == {}


def test_short_row_is_refused(tmp_path):
    path = tmp_path / "coupled.csv"
    path.write_text(",".join(coupledstage.NEEDED) + "\n" + ",".join(reference_row()[:-3]) + "\n")

    with pytest.raises(coupledstage.CrosstalkError, match="coupled.csv:2: the row does not have"):
        coupledstage.read_reference(path)


# the skew sweep

def swept(skew, delay, model):
    found = entry(skew=f"{skew:g}")
    found.rows = [{"node": "V1:A", "delay_ps": f"{delay}"}]
    found.gated = coupledstage.Result(0, None, 0, 0, {"V1:A": (model * PS, 0)}, ())
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_skew_report_finds_the_latest_alignment_in_either_order(order):
    rows = [swept(-25, 110.0, 104.0), swept(0, 100.0, 101.0), swept(50, 120.0, 99.0)][::order]

    found, = coupledstage.skew_report(rows)

    assert found["ngspice_worst_skew_slews"] == "0.5" and found["ngspice_worst_delay_ps"] == "120.0000"
    assert found["model_worst_skew_slews"] == "-0.25" and found["model_worst_delay_ps"] == "104.0000"
    assert found["model_delay_at_ngspice_worst_ps"] == "99.0000"


def test_skew_report_ties_go_to_the_skew_nearer_zero():
    found, = coupledstage.skew_report([swept(-25, 120.0, 100.0), swept(0, 100.0, 100.0), swept(25, 120.0, 100.0)])

    assert found["ngspice_worst_skew_slews"] == "-0.25" and found["model_worst_skew_slews"] == "0"


def test_skew_report_needs_the_aligned_run():
    assert coupledstage.skew_report([swept(-25, 120.0, 100.0), swept(25, 110.0, 100.0)]) == []


# one row through both models

def review_rows(mode, aggressor_slew):
    return [{"split": "coupled_tuning", "node": node, "role": role, "output_edge": "fall", "coupling_share": "0.6",
             "delay_ps": "100", "slew_ps": "80"} for node, role in (("V0:Y", "driver"), ("V1:A2", "sink"))]


def review_key(mode=SAME, slew="20"):
    return ("sky130_fd_sc_hd__clkinv_4", "A", "rise", "", "80", "sky130_tuning_coupled_r24_3900",
            "sky130_fd_sc_hd__buf_16", mode, slew if mode != QUIET else "", "0" if mode != QUIET else "")


def test_row_keeps_the_reason_each_model_stopped(library):
    members = crosstalk.committed(SKY130, CASES / "sky130" / "coupled", ["tuning"], ["sky130_tuning_coupled_r24_3900"])

    entry, = coupledstage.model_all(SKY130, library, members, {review_key(): review_rows(SAME, "20")})

    assert entry.gated and not entry.stopped
    assert entry.factor is None and "has no pi" in entry.factor_stopped
    assert {error.node for error in entry.errors} == {"V0:Y", "V1:A2"} and entry.factor_errors == []


def test_row_that_the_gated_model_stops_stops_both(library, monkeypatch):
    members = crosstalk.committed(SKY130, CASES / "sky130" / "coupled", ["tuning"], ["sky130_tuning_coupled_r24_3900"])
    monkeypatch.setattr(coupledstage, "load_range", lambda tables: (0.5 * FF, 3 * FF))

    entry, = coupledstage.model_all(SKY130, library, members, {review_key(OPPOSITE): review_rows(OPPOSITE, "20")})

    assert entry.gated is None and "crosstalk-aware Ceff lies above" in entry.stopped
    assert entry.factor_stopped == entry.stopped


def test_row_of_the_wrong_edge_or_group_is_refused(library):
    members = crosstalk.committed(SKY130, CASES / "sky130" / "coupled", ["tuning"], ["sky130_tuning_coupled_r24_3900"])
    rows = review_rows(SAME, "20")
    rising = [dict(row, output_edge="rise") for row in rows]
    stray = review_key()[:5] + ("sky130_tuning_coupled_9999",) + review_key()[6:]

    with pytest.raises(coupledstage.CrosstalkError, match="the reference says rise, the arc fall"):
        coupledstage.model_all(SKY130, library, members, {review_key(): rising})
    with pytest.raises(coupledstage.CrosstalkError, match="group sky130_tuning_coupled_9999 is not committed"):
        coupledstage.model_all(SKY130, library, members, {stray: rows})


def test_setup_refuses_a_coupling_to_a_node_of_no_net(library):
    stage = review_stage(library)
    group = dataclasses.replace(stage.group, couplings=stage.group.couplings + [("victim:3", "aggressor7:1", FF)])
    aggressor = next(item for item in crosstalk.aggressor_drivers(SKY130) if item.role == "strong")

    with pytest.raises(coupledstage.CrosstalkError, match="r24 row: a coupling capacitor names node aggressor7:1, "
                                                          "which no net of the group holds"):
        coupledstage.setup(SKY130, library, group, SKY130.driver("sky130_fd_sc_hd__clkinv_4"), "A", (), "rise",
                           80 * PS, aggressor, Aggression(SAME, 20 * PS), "r24 row")


def test_skew_groups_count_the_settings_the_model_finds():
    rows = [{"group": "g1", "model_worst_skew_slews": model, "ngspice_worst_skew_slews": measured,
             "ngspice_worst_delay_ps": delay} for model, measured, delay in
            (("0.25", "0", "100"), ("0.5", "0", "130"), ("", "1", "120"))]

    found, = coupledstage.skew_groups(rows)

    assert found[:3] == ("g1", 3, 1) and found[3]["ngspice_worst_delay_ps"] == "130"


@pytest.mark.parametrize("stopped", ["", "g1 row: crosstalk-aware Ceff lies below"])
def test_table_rows_keep_their_columns(stopped):
    found = entry(1 * PS, stopped=stopped)
    found.rows = [{"node": "V1:A", "role": "sink", "delay_ps": "100", "slew_ps": "100"}]
    if not stopped:
        found.gated = coupledstage.Result(20 * FF, None, 0, 1, {"V1:A": (101 * PS, 99 * PS)}, ())
    found.factor_stopped = stopped or "g1 row: the load scaled by switch factors aggressor1 -1.000 has no pi"

    row, = coupledstage.table_rows(kits.kit("sg13g2"), kits.kit("sg13g2").corner(), [found])
    values = dict(zip(coupledstage.COLUMNS, row))

    assert len(row) == len(coupledstage.COLUMNS)
    assert values["gated_stopped"] == stopped and values["switch_factors"] == ""
    assert values["factor_stopped"] == found.factor_stopped
    assert values["gated_delay_ps"] == ("" if stopped else "101.0000")
