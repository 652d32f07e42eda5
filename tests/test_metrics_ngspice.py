import math
from pathlib import Path

import pytest

from built import library_of
from kozeff import kits, liberty, metrics, reference, spef, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
QUANTITIES = ("delay", "slew_1090", "slew_2080")
# nets of one class with a single RC of the same class beside them: near-end nets of 0.5 ps to 1 ps, whose
# trunk sinks are the fastest of the committed nets, and far-end nets of 16 ps to 32 ps
CLASS_CASES = {
    "tuning_em1": ("tuning", ("sg13g2_tuning_ladder_near_1000", "sg13g2_tuning_ladder_near_1008",
                              "sg13g2_tuning_tree_near_1001"), 100.0, 7.5e-15),
    "heldout_e4": ("heldout", ("sg13g2_heldout_ladder_far_2006", "sg13g2_heldout_ladder_far_2010",
                               "sg13g2_heldout_tree_far_2011"), 1000.0, 24e-15),
}


def rc_net(library, split, resistance, capacitance):
    driver = spef.Pin("U0", "X", "sg13g2_buf_4")
    sink = spef.Pin("U1", "A", "sg13g2_inv_1")
    wire = capacitance - library.capacitance(sink.cell, sink.pin, "rise")
    tree = spef.RCTree("single_rc", driver, [sink], [(driver.node, sink.node, resistance)],
                       {driver.node: 1e-15, sink.node: wire})
    return reference.Net(tree, split, "ladder", "far", Path("single_rc.spef"))


def simulate(folder, kit, batch, durations):
    with spice.Simulator(kit, folder / batch.name, workers=1) as simulator:
        results = simulator.run(batch.bench(), [batch.run(duration) for duration in durations])
    return {duration: batch.rows(duration, result) for duration, result in zip(durations, results)}


def ramp_rc_crossing(level, duration, constant):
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


@pytest.fixture(scope="module", params=sorted(CLASS_CASES))
def runs(request, tmp_path_factory):
    """The class batch of three committed nets and the single RC, and each committed net alone, at a step
    and at the middle reference slew."""
    split, names, resistance, capacitance = CLASS_CASES[request.param]
    kit = kits.kit("sg13g2")
    library = liberty.Library(library_of(kit))
    nets_ = reference.committed(kit, CASES / kit.name, [split], list(names))
    duration = sorted(kit.reference_slews)[1] / kit.thresholds.span
    durations = (0.0, duration)
    folder = tmp_path_factory.mktemp("bare")
    batch = metrics.BareBatch(f"bare_{request.param}", kit, nets_ + [rc_net(library, split, resistance, capacitance)],
                              library)
    together = simulate(folder, kit, batch, durations)
    alone = {net.tree.name: simulate(folder, kit, metrics.BareBatch(f"bare_alone{index}", kit, [net], library),
                                     durations)
             for index, net in enumerate(nets_)}
    return batch, together, alone, durations, resistance * capacitance


@pytest.mark.ngspice
def test_sink_is_the_same_alone_and_in_its_batch(runs):
    batch, together, alone, durations, _ = runs
    assert len({metrics.elmore_class(net, elmore) for net, elmore in zip(batch.nets, batch.elmores)}) == 1

    compared = 0
    for duration in durations:
        for net, sink, simulated, _, _ in together[duration]:
            if net.tree.name not in alone:
                continue
            single = {row[1].node: row[2] for row in alone[net.tree.name][duration]}[sink.node]
            for quantity in QUANTITIES:
                where = f"{net.tree.name} {sink.node} {quantity}, duration {duration * 1e12:.6g} ps"
                assert simulated[quantity] == pytest.approx(single[quantity], rel=1e-3, abs=0), where
                compared += 1
    assert compared == len(durations) * len(QUANTITIES) * sum(len(net.tree.sinks) for net in batch.nets[:-1])


@pytest.mark.ngspice
def test_single_rc_in_the_same_run_gives_the_closed_form(runs):
    # 100 ohm into 7.5 fF and 1 kohm into 24 fF: tau = 0.75 ps and 24 ps, so a step gives t50 = ln 2 tau =
    # 0.5199 ps and 16.636 ps, and a 10% to 90% time of ln 9 tau = 1.6479 ps and 52.733 ps
    _, together, _, durations, tau = runs
    (_, _, step, _, _), = [row for row in together[0.0] if row[0].tree.name == "single_rc"]

    assert step["delay"] == pytest.approx(math.log(2) * tau, rel=5e-3, abs=0)
    assert step["slew_1090"] == pytest.approx(math.log(9) * tau, rel=5e-3, abs=0)
    assert step["slew_2080"] == pytest.approx(math.log(4) * tau, rel=5e-3, abs=0)

    duration = durations[1]
    (_, _, ramp, _, _), = [row for row in together[duration] if row[0].tree.name == "single_rc"]
    crossings = {level: ramp_rc_crossing(level, duration, tau) for level in (0.1, 0.2, 0.5, 0.8, 0.9)}
    assert ramp["delay"] == pytest.approx(crossings[0.5] - duration / 2, rel=5e-3, abs=0)
    assert ramp["slew_1090"] == pytest.approx(crossings[0.9] - crossings[0.1], rel=5e-3, abs=0)
    assert ramp["slew_2080"] == pytest.approx(crossings[0.8] - crossings[0.2], rel=5e-3, abs=0)
