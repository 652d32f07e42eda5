import dataclasses
from pathlib import Path

import pytest

from kozeff import benches, characterise, kits, liberty, reference, spef, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def built(kit):
    corner = kit.corner()
    path = ROOT / "build" / "lib" / kit.name / corner.name / f"{characterise.library_name(kit, corner)}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make libraries first")
    return liberty.Library(path)


def single_batch(kit, library, driver_name, net, name, **fields):
    driver = kit.driver(driver_name)
    arcs = characterise.arcs(driver.function, kit.input_pins(driver.name), driver.output, driver.name)
    from kozeff import nets
    pair = reference.Pair(net, driver, nets.with_driver(net.tree, driver))
    return reference.Batch(name, kit, kit.corner(), driver, reference.GATE, [pair], library, arcs=arcs, **fields)


def simulate(tmp_path, kit, batch, conditions):
    with spice.Simulator(kit, tmp_path / batch.name, workers=1) as simulator:
        results = simulator.run(batch.deck(), [batch.run(condition) for condition in conditions])
    return [batch.rows(condition, result) for condition, result in zip(conditions, results)]


# a single capacitor at the driver output is the library's own load

CAPACITOR_CASES = [("sky130", "sky130_fd_sc_hd__a21oi_2", "B1", (("A1", 1), ("A2", 0)), 37e-15, 70e-12),
                   ("sg13g2", "sg13g2_nor2_1", "B", (("A", 0),), 23e-15, 130e-12)]


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name, driver_name, pin, state, load, slew", CAPACITOR_CASES)
def test_single_capacitor_gives_the_library_values(tmp_path, kit_name, driver_name, pin, state, load, slew):
    kit = kits.kit(kit_name)
    library = built(kit)
    driver = kit.driver(driver_name)
    node = spef.Pin("U0", driver.output, driver.name)
    tree = spef.RCTree("lumped", node, [], [], {node.node: load})
    net = reference.Net(tree, "tuning", "ladder", "near", Path("lumped.spef"))
    batch = single_batch(kit, library, driver_name, net, f"lumped_{kit_name}")
    arc = next(arc for arc in batch.arcs if arc.pin == pin)
    conditions = [reference.Condition(arc, state, edge, slew) for edge in ("rise", "fall")]

    for condition, rows in zip(conditions, simulate(tmp_path, kit, batch, conditions)):
        when = characterise.when(state)[0] if len(arc.states) > 1 else None
        edge = condition.output_edge
        delay = library.table(driver.name, driver.output, pin, f"cell_{edge}", when=when).lookup(slew, load)[0]
        transition = library.table(driver.name, driver.output, pin, f"{edge}_transition", when=when).lookup(slew, load)[0]
        assert rows[0]["delay"] == pytest.approx(delay, rel=0.015, abs=0), condition.label()
        assert rows[0]["slew"] == pytest.approx(transition, rel=0.015, abs=0), condition.label()


# the class window and step against each pair's own, from its load and Elmore delay as before the classes

def own_settings(batch, tables, pair, condition, wires):
    loads = batch.pin_loads(pair.tree, condition.output_edge)
    total = pair.tree.total_capacitance + sum(loads.values())
    key = (pair.net.tree.name, condition.output_edge)
    if key not in wires:
        wires[key] = reference.wire_delay(pair.tree, loads)
    elmore = tables.resistance(condition.slew, total) * total + wires[key]
    delay = tables.delay.lookup(condition.slew, total)[0]
    stop = (benches.TIME_DELAY + condition.slew / (benches.SLEW_HIGH - benches.SLEW_LOW)
            + max(delay, 0.0) + reference.SETTLE_ELMORES * elmore + reference.SETTLE_MARGIN)
    edge = tables.slew.lookup(condition.slew, total / 2)[0]
    return stop, (characterise.MIN_EDGE + max(edge, 0.0)) / reference.STEPS_PER_EDGE


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_class_settings_cover_every_committed_pair(kit_name):
    kit = kits.kit(kit_name)
    library = built(kit)
    nets_ = reference.committed(kit, CASES / kit.name)
    wires = {}
    for batch in reference.batches(kit, kit.corner(), library, nets_, [reference.GATE]):
        for condition in reference.conditions(batch.arcs, kit.reference_slews):
            stop, step = batch.settings(condition)
            tables = reference.Tables(library, batch.driver, condition)
            for pair in batch.pairs:
                own_stop, own_step = own_settings(batch, tables, pair, condition, wires)
                assert stop >= own_stop and step <= own_step, f"{pair.name} {condition.label()}"


# one row in two batches: the pair with the others of its class, and the pair alone

ROW_CASES = [("sg13g2_mux2_1", "sg13g2_tuning_tree_far_1003"), ("sg13g2_nor2_1", "sg13g2_tuning_tree_far_1003")]


@pytest.mark.ngspice
@pytest.mark.parametrize("driver_name, net_name", ROW_CASES)
def test_row_does_not_depend_on_its_batch(tmp_path, driver_name, net_name):
    kit = kits.kit("sg13g2")
    library = built(kit)
    nets_ = reference.committed(kit, CASES / kit.name, ["tuning"])
    batch = next(batch for batch in reference.batches(kit, kit.corner(), library, nets_, [reference.GATE])
                 if batch.driver.name == driver_name and net_name in [pair.net.tree.name for pair in batch.pairs])
    assert len(batch.pairs) >= 2
    pair = next(pair for pair in batch.pairs if pair.net.tree.name == net_name)
    alone = dataclasses.replace(batch, name=batch.name + "_alone", pairs=[pair])
    arc = batch.arcs[-1]
    conditions = [reference.Condition(arc, arc.states[0], edge, slew) for edge in ("rise", "fall")
                  for slew in kit.reference_slews[:2]]
    together = simulate(tmp_path, kit, batch, conditions)
    single = simulate(tmp_path, kit, alone, conditions)

    for condition, rows, alone_rows in zip(conditions, together, single):
        mine = [row for row in rows if row["pair"] is pair]
        assert [row["node"] for row in mine] == [row["node"] for row in alone_rows]
        for row, alone_row in zip(mine, alone_rows):
            where = f"{condition.label()} {row['node']}"
            assert row["delay"] == pytest.approx(alone_row["delay"], rel=1e-3, abs=0), where
            assert row["slew"] == pytest.approx(alone_row["slew"], rel=1e-3, abs=0), where


# a ten-times smaller time step

@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name, net_name, driver_name", [
    ("sky130", "sky130_tuning_tree_far_1007", "sky130_fd_sc_hd__buf_8"),
    ("sg13g2", "sg13g2_tuning_ladder_far_1010", "sg13g2_mux2_1"),
])
def test_ten_times_smaller_step_agrees(tmp_path, kit_name, net_name, driver_name):
    kit = kits.kit(kit_name)
    library = built(kit)
    net = reference.committed(kit, CASES / kit.name, ["tuning"], [net_name])[0]
    batch = single_batch(kit, library, driver_name, net, f"step_{kit_name}")
    fine = dataclasses.replace(batch, name=batch.name + "_fine", step_scale=0.1)
    arc = batch.arcs[0]
    conditions = [reference.Condition(arc, arc.states[0], edge, kit.reference_slews[0]) for edge in ("rise", "fall")]
    normal = simulate(tmp_path, kit, batch, conditions)
    finer = simulate(tmp_path, kit, fine, conditions)

    for rows, fine_rows in zip(normal, finer):
        for row, fine_row in zip(rows, fine_rows):
            assert row["delay"] == pytest.approx(fine_row["delay"], rel=5e-3, abs=0), row["node"]
            assert row["slew"] == pytest.approx(fine_row["slew"], rel=5e-3, abs=0), row["node"]


# a ten-times smaller time step on an RLC line: the strongest buffer into the 3 mm line of the narrowest width,
# whose inductance per length is the largest of its kit

def rlc_step_rows(tmp_path, kit_name, net_name, driver_name):
    kit = kits.kit(kit_name)
    library = built(kit)
    net = reference.committed(kit, CASES / kit.name, ["rlc_tuning"], [net_name])[0]
    batch = single_batch(kit, library, driver_name, net, f"step_rlc_{kit_name}")
    fine = dataclasses.replace(batch, name=batch.name + "_fine", step_scale=0.1)
    arc = batch.arcs[0]
    conditions = [reference.Condition(arc, arc.states[0], edge, kit.reference_slews[0]) for edge in ("rise", "fall")]

    assert batch.time_class().flight is not None
    assert all(batch.settings(condition)[1] <= reference.FLIGHT_STEP * net.flight for condition in conditions)
    normal = simulate(tmp_path, kit, batch, conditions)
    finer = simulate(tmp_path, kit, fine, conditions)
    return [(row, fine_row) for rows, fine_rows in zip(normal, finer) for row, fine_row in zip(rows, fine_rows)]


@pytest.mark.ngspice
def test_ten_times_smaller_step_agrees_on_an_rlc_line(tmp_path):
    for row, fine_row in rlc_step_rows(tmp_path, "sky130", "sky130_rlc_tuning_5001", "sky130_fd_sc_hd__buf_16"):
        assert row["delay"] == pytest.approx(fine_row["delay"], rel=5e-3, abs=0), row["node"]
        assert row["slew"] == pytest.approx(fine_row["slew"], rel=5e-3, abs=0), row["node"]


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss: the driver output of sg13g2_buf_16 rises in steps of the line's "
                   "round trip, with a step near 20%, and its slew moves by 1.9% at a ten-times smaller step")
def test_ten_times_smaller_step_agrees_on_the_sg13g2_top_metal_line(tmp_path):
    for row, fine_row in rlc_step_rows(tmp_path, "sg13g2", "sg13g2_rlc_tuning_5001", "sg13g2_buf_16"):
        assert row["delay"] == pytest.approx(fine_row["delay"], rel=5e-3, abs=0), row["node"]
        assert row["slew"] == pytest.approx(fine_row["slew"], rel=5e-3, abs=0), row["node"]
