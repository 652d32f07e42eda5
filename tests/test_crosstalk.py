import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from kozeff import coupled, crosstalk, kits, liberty, reference, spef, spice
from kozeff.crosstalk import OPPOSITE, QUIET, SAME, Aggression, Case

KIT = kits.kit("sg13g2")
CORNER = KIT.corner()
PS, FF = 1e-12, 1e-15


# a small library: every table of the victim and the strong aggressor reads 20, 30, 120 ps at 25 ps, the weak
# aggressor's load slope is three times steeper

def write_library(path, pin=(2e-15, 3e-15)):
    slews, loads = (25 * PS, 100 * PS, 400 * PS), (1 * FF, 10 * FF, 100 * FF)
    base = np.array([[20.0, 30.0, 120.0], [40.0, 50.0, 140.0], [300.0, 320.0, 420.0]])
    steep = np.array([[20.0, 50.0, 320.0], [40.0, 70.0, 340.0], [300.0, 340.0, 620.0]])
    models = []
    for name, values, inputs in (("sg13g2_buf_4", base, ("A",)), ("sg13g2_buf_16", base, ("A",)),
                                 ("sg13g2_nor2_1", steep, ("A", "B")), ("sg13g2_inv_1", base, ("A",))):
        driver = KIT.driver(name)
        sense = "positive_unate" if driver.function == "A" else "negative_unate"
        tables = {table: values * PS for table in liberty.TABLE_ORDER}
        models.append(liberty.CellModel(name, 5.0, (("VDD", "primary_power"), ("VSS", "primary_ground")),
                                        tuple((pin_name, *pin) for pin_name in inputs), driver.output, driver.function,
                                        slews, loads, [liberty.TimingModel("A", sense, None, None, tables)]))
    liberty.write(liberty.LibraryModel("small", CORNER.name, 1.2, 25.0, {"VDD": "vdd", "VSS": "gnd"}, models,
                                       KIT.thresholds), path)
    return liberty.Library(path)


def small_group(name="small", scale=1.0):
    victim = spef.RCTree("victim", spef.Pin("V0", "X", "sg13g2_buf_4"), [spef.Pin("V1", "A", "sg13g2_inv_1")],
                         [("V0:X", "victim:1", 10.0), ("victim:1", "V1:A", 20.0)],
                         {"victim:1": 2 * FF * scale, "V1:A": 1 * FF * scale})
    aggressor = spef.RCTree("aggressor1", spef.Pin("A0", "X", "sg13g2_buf_16"), [spef.Pin("A1", "A", "sg13g2_inv_1")],
                            [("A0:X", "aggressor1:1", 10.0), ("aggressor1:1", "A1:A", 20.0)],
                            {"aggressor1:1": 3 * FF * scale, "A1:A": 1 * FF * scale})
    return coupled.Group(name, [victim, aggressor],
                         [("victim:1", "aggressor1:1", 4 * FF * scale), ("V1:A", "A1:A", 2 * FF * scale)])


def member(group, split="coupled_heldout"):
    return crosstalk.Member(group, split, None, Path(f"{group.name}.spef"))


def small_batch(tmp_path, groups=None, kit=KIT, library=None):
    library = library or write_library(tmp_path / "small.lib")
    members = [member(group) for group in (groups or [small_group()])]
    return crosstalk.batches(kit, CORNER, library, members, ["sg13g2_buf_4"])[0]


def victim_case(batch, edge="rise", aggression=Aggression(QUIET)):
    arc = batch.arcs[0]
    return Case(reference.Condition(arc, arc.states[0], edge, 100 * PS), aggression)


# aggressor settings

def test_aggressions_are_quiet_and_both_modes_at_the_fastest_and_slowest_slew():
    found = crosstalk.aggressions(KIT)

    assert found == [Aggression(QUIET), Aggression(SAME, 25 * PS), Aggression(SAME, 400 * PS),
                     Aggression(OPPOSITE, 25 * PS), Aggression(OPPOSITE, 400 * PS)]


def test_sweep_runs_from_minus_two_to_two_slews_in_quarters_without_the_aligned_point():
    found = crosstalk.sweep(KIT, 100 * PS)
    skews = sorted({aggression.skew for aggression in found})

    assert len(found) == 2 * 2 * 16
    assert skews == pytest.approx([quarter * 25 * PS for quarter in range(-8, 9) if quarter], rel=1e-9, abs=0)
    assert {(aggression.mode, aggression.slew) for aggression in found} == \
        {(mode, slew) for mode in (SAME, OPPOSITE) for slew in (25 * PS, 400 * PS)}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_aggressor_output_edges(edge):
    strong, weak = crosstalk.aggressor_drivers(KIT)
    arc = reference.Condition(strong.arc, (), edge, 100 * PS)
    other = "fall" if edge == "rise" else "rise"

    assert [strong.driver.name, weak.driver.name] == ["sg13g2_buf_16", "sg13g2_nor2_1"]
    assert strong.output_edge(Case(arc, Aggression(SAME, 25 * PS))) == edge
    assert strong.output_edge(Case(arc, Aggression(OPPOSITE, 25 * PS))) == other
    # a quiet aggressor holds the rail that the victim's output leaves
    assert weak.output_edge(Case(arc, Aggression(QUIET))) == other
    # buf_16 follows its input, nor2_1 inverts it
    assert strong.condition(Case(arc, Aggression(SAME, 25 * PS)), 25 * PS).edge == edge
    assert weak.condition(Case(arc, Aggression(SAME, 25 * PS)), 25 * PS).edge == other


# inputs

def ramp_middle(points):
    return (points[2] + points[4]) / 2


@pytest.mark.parametrize("skew", [0.0, -200 * PS, 150 * PS])
@pytest.mark.parametrize("slew", [25 * PS, 400 * PS])
def test_aggressor_inputs_cross_50_percent_skew_after_the_victim(tmp_path, skew, slew):
    batch = small_batch(tmp_path)
    sources = batch.sources(victim_case(batch, aggression=Aggression(OPPOSITE, slew, skew)))

    victim, strong, weak = sources["@vin_A[pwl]"], sources["@vstrong_A[pwl]"], sources["@vweak_A[pwl]"]
    assert ramp_middle(strong) - ramp_middle(victim) == pytest.approx(skew, abs=1e-18)
    assert ramp_middle(weak) == pytest.approx(ramp_middle(strong), abs=1e-18)
    assert min(victim[2], strong[2]) == pytest.approx(50 * PS, rel=1e-9, abs=0)
    assert victim[4] - victim[2] == pytest.approx(100 * PS / 0.6, rel=1e-9, abs=0)
    assert strong[4] - strong[2] == pytest.approx(slew / 0.6, rel=1e-9, abs=0)
    # the victim rises, so the opposite buffer falls and the opposite nor2 input rises
    assert (victim[1], victim[5]) == (0.0, 1.2)
    assert (strong[1], strong[5]) == (1.2, 0.0)
    assert (weak[1], weak[5]) == (0.0, 1.2)
    assert sources["@vweak_B[pwl]"][1] == sources["@vweak_B[pwl]"][5] == 0.0


@pytest.mark.parametrize("edge, strong_level, weak_level", [("rise", 0.0, 1.2), ("fall", 1.2, 0.0)])
def test_quiet_inputs_hold_the_rail_that_the_victim_leaves(tmp_path, edge, strong_level, weak_level):
    batch = small_batch(tmp_path)
    sources = batch.sources(victim_case(batch, edge))

    assert set(sources["@vstrong_A[pwl]"][1::2]) == {strong_level}
    assert set(sources["@vweak_A[pwl]"][1::2]) == {weak_level}
    assert sources["@vin_A[pwl]"][2] == pytest.approx(50 * PS, rel=1e-9, abs=0)


def test_deck_holds_every_net_the_coupling_and_both_aggressor_drivers(tmp_path):
    text = small_batch(tmp_path).deck().text()

    assert "xp0_0 p0_0_n0 in_A vdd 0 sg13g2_buf_4" in text
    assert "xp0_1 p0_1_n0 strong_A vdd 0 sg13g2_buf_16" in text
    assert "xp1_1 p1_1_n0 weak_A weak_B vdd 0 sg13g2_nor2_1" in text
    assert "cp0_k1 p0_0_n1 p0_1_n1 4e-15" in text and "cp0_k2 p0_0_n2 p0_1_n2 2e-15" in text
    assert "cp1_0_s0 p1_0_n2 0 0" in text and "cp1_1_s0 p1_1_n2 0 0" in text


def test_sink_pins_follow_each_net_edge(tmp_path):
    batch = small_batch(tmp_path)
    alters = batch.run(victim_case(batch, "rise", Aggression(OPPOSITE, 25 * PS))).alters

    assert alters["cp0_0_s0"] == pytest.approx(2 * FF, rel=1e-6, abs=0)
    assert alters["cp0_1_s0"] == pytest.approx(3 * FF, rel=1e-6, abs=0)


# time-scale classes and settings

def test_class_of_the_small_group_by_hand(tmp_path):
    library = write_library(tmp_path / "small.lib")

    # lightest: the victim's 3 fF and a 2 fF pin; heaviest: the aggressor's 4 fF, 6 fF of coupling and a 3 fF
    # pin; wire delay 10 ohm * 12 fF + 20 ohm * 6 fF = 0.24 ps
    assert crosstalk.group_class(library, small_group()) == crosstalk.GroupClass(2, 3, 0)


@pytest.mark.parametrize("pin, light", [((0.9e-15, 0.95e-15), 1), ((1.1e-15, 1.2e-15), 2)])
def test_class_takes_the_lightest_net_without_its_coupling(tmp_path, pin, light):
    library = write_library(tmp_path / "small.lib", pin=pin)

    # 3 fF of victim wire and the pin fall on either side of the 4 fF bound
    assert crosstalk.group_class(library, small_group()).light == light


def test_settings_come_from_the_class_and_every_aggressor_driver_by_hand(tmp_path):
    batch = small_batch(tmp_path)
    stop, step = batch.settings(victim_case(batch, "rise", Aggression(SAME, 25 * PS)))

    # class l2h3w0: the step follows the fastest edge into 2 fF (buf_16 at 25 ps, 20 + 10 / 9 ps); the window
    # settles 16 fF behind the weak driver's slope of 24.67 ps per 8 fF after its 68 ps delay
    assert step == pytest.approx((10 + 20 + 10 / 9) / 10 * PS, rel=1e-9, abs=0)
    inputs_end = 50 + 100 / 0.6
    settle = (68 - (20 + 30 * 7 / 9)) / 8 / math.log(4) * 16
    assert stop == pytest.approx((inputs_end + 68 + 8 * (settle + 1) + 100) * PS, rel=1e-9, abs=0)


def test_quiet_settings_keep_the_hold_of_every_aggressor(tmp_path):
    batch = small_batch(tmp_path)
    stop, step = batch.settings(victim_case(batch, "rise"))

    # no aggressor edge, so the victim's edge into 2 fF at 100 ps sets the step
    assert step == pytest.approx((10 + 40 + 10 / 9) / 10 * PS, rel=1e-9, abs=0)
    # the holds are read at the middle slew, where the weak driver's slope is 88 - 63.33 ps per 8 fF
    settle = (88 - (40 + 30 * 7 / 9)) / 8 / math.log(4) * 16
    assert stop == pytest.approx((50 + 100 / 0.6 + 56 + 8 * (settle + 1) + 100) * PS, rel=1e-9, abs=0)


def test_settings_of_a_pair_do_not_depend_on_its_batch(tmp_path):
    batch = small_batch(tmp_path, [small_group(), small_group("other", 1.1)])
    assert len(batch.pairs) == 4

    for case in batch.plan(KIT.reference_slews)[:10]:
        for alone in batch.split():
            assert alone.settings(case) == batch.settings(case)


def test_batch_of_two_classes_is_refused(tmp_path):
    batch = small_batch(tmp_path)
    batch.pairs += small_batch(tmp_path, [small_group("large", 10.0)]).pairs

    with pytest.raises(reference.ReferenceError, match="holds groups of classes l2h3w0, l5h6w1"):
        batch.run(victim_case(batch))


def test_groups_of_other_classes_go_to_other_batches(tmp_path):
    library = write_library(tmp_path / "small.lib")
    members = [member(small_group()), member(small_group("large", 10.0))]

    found = crosstalk.batches(KIT, CORNER, library, members, ["sg13g2_buf_4"])

    assert [len(batch.pairs) for batch in found] == [2, 2]
    assert [pair.aggressor.role for pair in found[0].pairs] == ["strong", "weak"]


def test_plan_holds_every_case_and_the_sweep_only_where_asked(tmp_path):
    library = write_library(tmp_path / "small.lib")
    members = [member(small_group()), member(small_group("tuned"), "coupled_tuning")]
    plain = crosstalk.batches(KIT, CORNER, library, members, ["sg13g2_buf_4"])
    swept = crosstalk.batches(KIT, CORNER, library, members, ["sg13g2_buf_4"], skew=True)

    assert [len(batch.plan(None)) for batch in plain] == [2 * 5, 2 * 5]
    sizes = {batch.name.split("_coupled_")[1].split("_")[0]: len(batch.plan(None)) for batch in swept}
    assert sizes == {"tuning": 10, "heldout": 10 + 2 * 64}
    labels = [case.label() for batch in swept for case in batch.plan(None)]
    assert len(labels) == len(set(labels)) + 10


# cache keys

def test_cache_keys_cover_every_aggressor_setting(tmp_path):
    batch = small_batch(tmp_path)
    bench = batch.deck()
    cache = spice.Cache(tmp_path / "cache")
    cases = [victim_case(batch, "rise", aggression) for aggression in
             [Aggression(QUIET), Aggression(SAME, 25 * PS), Aggression(SAME, 400 * PS), Aggression(OPPOSITE, 25 * PS),
              Aggression(SAME, 25 * PS, 25 * PS), Aggression(SAME, 25 * PS, -25 * PS)]]
    keys = [cache.key(bench, batch.run(case), "context") for case in cases]

    assert len(set(keys)) == len(keys)


def test_cache_keys_cover_the_aggressor_driver(tmp_path):
    library = write_library(tmp_path / "small.lib")
    other = dataclasses.replace(KIT, coupling=dataclasses.replace(KIT.coupling, strong="sg13g2_buf_4"))
    first, second = small_batch(tmp_path, library=library), small_batch(tmp_path, kit=other, library=library)
    case = victim_case(first, "rise", Aggression(SAME, 25 * PS))
    cache = spice.Cache(tmp_path / "cache")

    assert first.run(case).alters == second.run(case).alters
    assert cache.key(first.deck(), first.run(case), "context") != cache.key(second.deck(), second.run(case), "context")


# measurements

def values(batch, **changes):
    found = {"in_mid": 100 * PS}
    for index, pair in enumerate(batch.pairs):
        for name, _, _, _ in batch.nodes(index, pair):
            found.update({f"{name}_mid": 130 * PS, f"{name}_low": 120 * PS, f"{name}_high": 150 * PS,
                          f"{name}_start": 0.0, f"{name}_end": 1.2})
        found.update({f"p{index}_a1_start": 1.2, f"p{index}_a1_end": 0.0})
    found.update(changes)
    return spice.Result("small", found, 100, 0, 1e-15)


def test_rows_measure_the_victim_nodes(tmp_path):
    batch = small_batch(tmp_path)
    case = victim_case(batch, "rise", Aggression(OPPOSITE, 25 * PS))
    rows = batch.rows(case, values(batch, p1_s0_mid=160 * PS))

    assert [(row["pair"].aggressor.role, row["node"], row["role"]) for row in rows] == \
        [("strong", "V0:X", "driver"), ("strong", "V1:A", "sink"), ("weak", "V0:X", "driver"), ("weak", "V1:A", "sink")]
    assert rows[0]["delay"] == pytest.approx(30 * PS, rel=1e-9, abs=0)
    assert rows[0]["slew"] == pytest.approx(30 * PS, rel=1e-9, abs=0)
    assert rows[3]["delay"] == pytest.approx(60 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("aggression, change, message", [
    (Aggression(OPPOSITE, 25 * PS), {"p1_a1_end": 1.2}, "weak aggressor A0:Y, .* ends at 1.2 V, not 0.0 V"),
    (Aggression(OPPOSITE, 25 * PS), {"p0_a1_start": 1.17}, "strong aggressor A0:X, .* starts at 1.17 V"),
    (Aggression(SAME, 25 * PS), {}, "strong aggressor A0:X, .* starts at 1.2 V, not 0.0 V"),
    (Aggression(QUIET), {}, "strong aggressor A0:X, .* starts at 1.2 V, not 0.0 V"),
    (Aggression(QUIET), {"p0_a1_start": 0.0, "p1_a1_start": 0.0, "p1_s0_end": 1.17}, "weak V1:A, .* did not settle"),
])
def test_node_or_aggressor_off_its_rail_fails_by_pair(tmp_path, aggression, change, message):
    batch = small_batch(tmp_path)
    case = victim_case(batch, "rise", aggression)
    message = message.replace("strong", r"small__sg13g2_buf_4__sg13g2_buf_16").replace(
        "weak", r"small__sg13g2_buf_4__sg13g2_nor2_1")

    with pytest.raises(reference.ReferenceError, match=message):
        batch.rows(case, values(batch, **change))


def test_quiet_aggressor_just_inside_its_rail_passes(tmp_path):
    batch = small_batch(tmp_path)

    assert batch.rows(victim_case(batch), values(batch, p0_a1_start=0.023, p0_a1_end=0.023, p1_a1_start=0.0,
                                                 p1_a1_end=0.0))


# tables

def outcome(batch, case, delays):
    rows = []
    for index, pair in enumerate(batch.pairs):
        for name, _, pin, role in batch.nodes(index, pair):
            rows.append({"pair": pair, "node": pin.node, "role": role, "cell": pin.cell, "pin": pin.pin,
                         "delay": delays[(pair.aggressor.role, role)], "slew": 20 * PS})
    return reference.Outcome(batch, case, None, rows)


def test_delay_change_is_against_the_quiet_run_of_the_same_aggressor_driver(tmp_path):
    batch = small_batch(tmp_path)
    quiet = outcome(batch, victim_case(batch), {("strong", "driver"): 100 * PS, ("strong", "sink"): 120 * PS,
                                                ("weak", "driver"): 110 * PS, ("weak", "sink"): 130 * PS})
    same = outcome(batch, victim_case(batch, aggression=Aggression(SAME, 25 * PS)),
                   {("strong", "driver"): 90 * PS, ("strong", "sink"): 96 * PS,
                    ("weak", "driver"): 99 * PS, ("weak", "sink"): 143 * PS})

    rows = crosstalk.entries(KIT, CORNER, batch.library, [same, quiet])
    changes = {(row["aggressor_role"], row["mode"], row["role"]): float(row["delay_change_pct"]) for row in rows}

    assert changes == {("strong", QUIET, "driver"): 0.0, ("strong", QUIET, "sink"): 0.0, ("weak", QUIET, "driver"): 0.0,
                       ("weak", QUIET, "sink"): 0.0, ("strong", SAME, "driver"): -10.0, ("strong", SAME, "sink"): -20.0,
                       ("weak", SAME, "driver"): -10.0, ("weak", SAME, "sink"): 10.0}
    # 6 fF of coupling over 3 fF of wire, 6 fF of coupling and a 2 fF pin
    assert {row["coupling_share"] for row in rows} == {f"{6 / 11:.4f}"}
    assert {row["family"] for row in rows} == {"coupled"}


def test_row_without_a_quiet_run_is_refused(tmp_path):
    batch = small_batch(tmp_path)
    same = outcome(batch, victim_case(batch, aggression=Aggression(SAME, 25 * PS)),
                   {(role, node): 90 * PS for role in ("strong", "weak") for node in ("driver", "sink")})

    with pytest.raises(reference.ReferenceError, match="V0:X, .*same.a25p.k0p: no quiet run"):
        crosstalk.entries(KIT, CORNER, batch.library, [same])


def sweep_rows(delays):
    rows = []
    for skew, delay in delays:
        rows.append({"group": "g", "driver": "d", "pin": "A", "state": "", "input_edge": "rise", "aggressor": "a",
                     "mode": SAME, "aggressor_slew_ps": "25", "node": "V1:A", "role": "sink", "input_slew_ps": "100",
                     "skew_ps": f"{skew:g}", "delay_ps": f"{delay:.4f}", "quiet_delay_ps": "100.0000"})
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_alignments_find_the_worst_and_best_skew_in_either_order(order):
    rows = sweep_rows([(-50, 101.0), (0, 95.0), (25, 108.0), (75, 92.0), (100, 99.0)])[::order]

    found = crosstalk.alignments(rows)

    assert len(found) == 1
    assert (found[0]["worst_skew_ps"], found[0]["worst_delay_ps"], found[0]["worst_skew_slews"]) == \
        ("25", "108.0000", "0.25")
    assert (found[0]["best_skew_ps"], found[0]["best_delay_ps"]) == ("75", "92.0000")
    assert found[0]["aligned_delay_ps"] == "95.0000"


@pytest.mark.parametrize("order", [1, -1])
def test_equal_delays_go_to_the_skew_nearer_zero(order):
    rows = sweep_rows([(-50, 108.0), (25, 108.0), (50, 108.0), (0, 90.0), (-25, 90.0)])[::order]

    found = crosstalk.alignments(rows)[0]

    assert found["worst_skew_ps"] == "25" and found["best_skew_ps"] == "0"


def test_alignment_without_the_aligned_run_is_left_out():
    assert crosstalk.alignments(sweep_rows([(-50, 101.0), (25, 108.0)])) == []


@pytest.mark.parametrize("order", [1, -1])
def test_summary_keeps_the_largest_change_in_either_order(order):
    base = sweep_rows([(0, 95.0)])[0]
    rows = [dict(base, delay_change_pct=change, group=name) for name, change in
            (("g1", "-12.5000"), ("g2", "8.0000"), ("g3", "-3.0000"))][::order]

    found = crosstalk.summary(rows)
    count, least, greatest, largest = found[("a", SAME, "25", "sink")]

    assert (count, least, greatest, largest["group"]) == (3, -12.5, 8.0, "g1")


def test_committed_groups_are_read_by_split():
    folder = Path(__file__).resolve().parent / "cases" / "sg13g2" / "coupled"
    members = crosstalk.committed(KIT, folder, ["heldout"])

    assert len(members) == 8 and {member.split for member in members} == {"coupled_heldout"}
    with pytest.raises(reference.ReferenceError, match="no committed group sg13g2_heldout_coupled_9999"):
        crosstalk.committed(KIT, folder, ["heldout"], ["sg13g2_heldout_coupled_9999"])


def test_group_outside_the_plan_is_refused(tmp_path):
    (tmp_path / "heldout").mkdir()
    coupled.write(small_group("sg13g2_heldout_coupled_4999"), tmp_path / "heldout" / "stray.spef")

    with pytest.raises(reference.ReferenceError, match="stray.spef: group sg13g2_heldout_coupled_4999 is not in"):
        crosstalk.committed(KIT, tmp_path, ["heldout"])


@pytest.mark.parametrize("victims, message", [({}, "names no stage driver"),
                                              ({"sg13g2_inv_1": "an extra cell"}, "sg13g2_inv_1"),
                                              ({"sg13g2_buf_4": "", "sg13g2_absent": ""}, "sg13g2_absent")])
def test_ci_victims_must_be_stage_drivers(victims, message):
    kit = dataclasses.replace(KIT, coupling=dataclasses.replace(KIT.coupling, ci_victims=victims))

    with pytest.raises(reference.ReferenceError, match=message):
        crosstalk.ci_victims(kit)


def test_ci_victims_of_the_kits():
    assert crosstalk.ci_victims(KIT) == ["sg13g2_buf_4"]
    assert crosstalk.ci_victims(kits.kit("sky130")) == ["sky130_fd_sc_hd__clkinv_4"]


@pytest.mark.parametrize("slews, message", [({}, "names no aggressor slew"),
                                            ({100 * PS: "the middle slew"}, "1e-10"),
                                            ({25 * PS: "", 30 * PS: ""}, "3e-11")])
def test_ci_aggressor_slews_are_the_fastest_or_slowest(slews, message):
    kit = dataclasses.replace(KIT, coupling=dataclasses.replace(KIT.coupling, ci_aggressor_slews=slews))

    with pytest.raises(reference.ReferenceError, match=message):
        crosstalk.ci_aggressor_slews(kit)


def test_ci_aggressor_slews_of_the_kits():
    assert crosstalk.ci_aggressor_slews(KIT) == (25 * PS, 400 * PS)
    assert crosstalk.ci_aggressor_slews(kits.kit("sky130")) == (20 * PS,)


def test_plan_at_the_named_aggressor_slews(tmp_path):
    library = write_library(tmp_path / "small.lib")
    found = crosstalk.batches(KIT, CORNER, library, [member(small_group())], ["sg13g2_buf_4"], slews=(25 * PS,))
    cases = found[0].plan(None)

    assert len(cases) == 2 * 3
    assert {(case.aggression.mode, case.aggression.slew) for case in cases} == {(QUIET, 0.0), (SAME, 25 * PS),
                                                                                 (OPPOSITE, 25 * PS)}
