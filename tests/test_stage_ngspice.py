import math

import numpy as np
import pytest

from built import ROOT, library_of
from kozeff import ceff, kits, liberty, nets, pimodel, reference, spef, spice, stage, switched
from kozeff.liberty import Table


@pytest.mark.ngspice
def test_two_pole_responses_match_ngspice_where_two_poles_are_exact(tmp_path):
    # a driver node and one far node behind Rd have exactly two poles, so the fit and ngspice must agree
    # to the simulator's accuracy; this holds the comparison that the stage check reports on real nets
    kit = kits.kit("sg13g2")
    driver = spef.Pin("U0", "X", "sg13g2_buf_4")
    sink = spef.Pin("U1", "A", "sg13g2_inv_1")
    tree = spef.RCTree("pi", driver, [sink], [(driver.node, sink.node, 1500.0)], {driver.node: 8e-15, sink.node: 30e-15})
    loads = {sink.node: 4e-15}
    thevenin = ceff.Thevenin(900.0, -12e-12, 60e-12)
    nodes = [driver.node, sink.node]
    responses = {response.node: response for response in ceff.net_responses(tree, loads, thevenin, nodes)}
    entry = stage.Evaluated(("sg13g2_buf_4", "A", "rise", "", "80", "pi"), "tuning", "ladder", "far", "rise", None,
                            0.0, ceff.CeffResult(0.0, thevenin, 1), False, None, [], responses)

    with spice.Simulator(kit, tmp_path, workers=1) as simulator:
        found = stage.linear_check(simulator, entry, tree, loads)

    assert [node for node, _, _, _ in found] == nodes
    for node, model, delay, slew in found:
        assert model.order == 2
        assert model.delay == pytest.approx(delay, rel=5e-3, abs=0), node
        assert model.slew == pytest.approx(slew, rel=5e-3, abs=0), node


@pytest.mark.ngspice
def test_ceff_draws_the_charge_of_the_pi_load_over_the_window_in_ngspice(tmp_path):
    # a far-end load behind a tail resistance of 500 ohm, with tables whose own slope would give 700 ohm
    rd, slope = 500.0, 700.0
    slews, loads = (10e-12, 100e-12), (1e-15, 50e-15, 200e-15)
    delay = np.array([[30e-12 + math.log(2) * slope * load for load in loads]] * 2)
    slew = np.array([[20e-12 + math.log(4) * slope * load for load in loads]] * 2)
    tables = ceff.DriverTables(Table("delay", slews, loads, delay), Table("slew", slews, loads, slew), 50e-12, rd)
    pi = pimodel.Pi(20e-15, 800.0, 80e-15)
    result = ceff.find_ceff(pi, tables, "far")
    window = result.window
    assert not tables.extrapolated
    expected = min(tables.slew(result.ceff) / 0.6, 1.4 * result.thevenin.duration)
    assert window == pytest.approx(expected, rel=1e-12, abs=0)

    # the unsaturated ramp t/dt behind Rd into the pi load and into single capacitances, each branch with a
    # sense source whose current is integrated up to the window
    start, duration = 10e-12, result.thevenin.duration
    stop = start + 2 * window
    singles = {"ceff": result.ceff, "half": result.ceff / 2, "double": 2 * result.ceff, "total": float(pi.total)}
    lines = ["* kozeff ceff second calculation",
             f"vramp source 0 pwl(0 0 {spice.number(start)} 0 {spice.number(stop)} "
             f"{spice.number((stop - start) / duration)})",
             "vspi source api 0", f"rdpi api npi {spice.number(rd)}", f"cnear npi 0 {spice.number(float(pi.near))}",
             f"rpi npi nfar {spice.number(float(pi.resistance))}", f"cfar nfar 0 {spice.number(float(pi.far))}"]
    for name, value in singles.items():
        lines += [f"vs{name} source a{name} 0", f"rd{name} a{name} n{name} {spice.number(rd)}",
                  f"c{name} n{name} 0 {spice.number(value)}"]
    bench = spice.Bench("ceff_second", None, None, "\n".join(lines + [".end", ""]), {})
    measures = [f"meas tran q_{name} integ i(vs{name}) from={spice.number(start)} to={spice.number(start + window)}"
                for name in ("pi", *singles)]
    run = spice.Run("ceff_second", {}, stop, window / 2000, measures, tuple(f"q_{name}" for name in ("pi", *singles)))
    with spice.Simulator(kits.kit("sg13g2"), tmp_path, workers=1) as simulator:
        values = simulator.run(bench, [run])[0].values

    charges = {name: values[f"q_{name}"] for name in ("pi", *singles)}
    # the pi charge by the model's own closed form, so the run's integral is the charge that was meant
    assert charges["pi"] == pytest.approx(ceff.ramp_charges(pi, rd, result.ceff, window)[0] / duration, rel=5e-3, abs=0)
    assert charges["ceff"] == pytest.approx(charges["pi"], rel=1e-2, abs=0)
    for name in ("half", "double", "total"):
        assert abs(charges[name] / charges["pi"] - 1) > 0.1, name


@pytest.mark.ngspice
def test_switched_receivers_match_ngspice_on_a_tuning_pair(tmp_path):
    # sg13g2_nor2_1 from A with B low into a far-end tree of five sinks, the receiver model as the stage check
    # runs it; ngspice switches each sink by a charge that turns on at its own 50% crossing
    kit = kits.kit("sg13g2")
    library = liberty.Library(library_of(kit))
    net, = reference.committed(kit, ROOT / "tests" / "cases" / "sg13g2", ["tuning"], ["sg13g2_tuning_tree_far_1003"])
    driver = kit.driver("sg13g2_nor2_1")
    tree = nets.with_driver(net.tree, driver)
    slew = sorted(kit.reference_slews)[1]
    state = (("B", 0),)
    output_edge, pi, ctotal, result, extrapolated, responses, table = stage.model(
        kit, library, tree, driver, "A", state, "rise", slew, "pin capacitances")
    key = ("sg13g2_nor2_1", "A", "rise", "B=0", f"{slew * 1e12:.6g}", net.tree.name)
    gate = stage.Evaluated(key, "tuning", "tree", "far", output_edge, pi, ctotal, result, extrapolated, table, [],
                           {response.node: response for response in responses})

    with spice.Simulator(kit, tmp_path, workers=1) as simulator:
        found = stage.receiver_check(simulator, kit, library, gate, tree, driver)
    run, _, (first, second) = stage.receiver_model(kit, library, tree, driver, "A", state, "rise", slew, output_edge,
                                                   {sink.node: gate.responses[sink.node].slew for sink in tree.sinks})
    solution = switched.solve(tree, first, second, run[3].thevenin)

    assert [node for node, _, _, _ in found] == [tree.driver.node] + [sink.node for sink in tree.sinks]
    assert len(found) == 6 and len(set(solution.switches.values())) == 5
    assert any(second[node] > 1.05 * first[node] or second[node] < 0.95 * first[node] for node in first)
    for (node, model, delay, slew_), response in zip(found, run[5]):
        if node != tree.driver.node:
            assert (model.delay, model.slew) == (response.delay, response.slew)
        assert model.delay == pytest.approx(delay, rel=1e-2, abs=0), node
        assert model.slew == pytest.approx(slew_, rel=1e-2, abs=0), node
