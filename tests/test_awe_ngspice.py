import math
from pathlib import Path

import numpy as np
import pytest

from kozeff import awe, kits, moments, spef, spice

NET = Path(__file__).resolve().parent / "cases" / "sky130" / "tuning" / "sky130_tuning_ladder_far_1002.spef"
START = 1e-12
EDGE = 1e-15


@pytest.mark.ngspice
def test_two_pole_step_response_against_ngspice(tmp_path):
    tree = spef.read(NET)
    sink = tree.sinks[0].node
    system = moments.system(tree)
    model = awe.two_pole(*moments.at(system, moments.node_moments(system, 4), sink))
    fitted = model.crossing(0.5, model.step, 20 * model.time_constant())

    elements, names = spice.net_elements(tree)
    body = spice.render("net_step.sp", net=tree.name, root=names[tree.driver.node], elements="\n".join(elements))
    bench = spice.Bench("net_step", None, None, body, {"tstart": START, "tedge": EDGE})
    stop = START + 20 * model.time_constant()
    measures = spice.render("net_step.meas", sink=names[sink], end=spice.number(0.999 * stop)).strip().splitlines()
    run = spice.Run("step", {}, stop, model.time_constant() / 200, measures, ("t_half", "v_end"))
    with spice.Simulator(kits.kit("sky130"), tmp_path, workers=1) as simulator:
        result, = simulator.run(bench, [run])

    simulated = result.values["t_half"] - START
    assert result.values["v_end"] == pytest.approx(1.0, abs=1e-3)
    print(f"{tree.name} {sink}: two-pole {fitted * 1e12:.4f} ps, ngspice {simulated * 1e12:.4f} ps")
    assert fitted == pytest.approx(simulated, rel=0.01, abs=0), (
        f"two-pole 50% point {fitted * 1e12:.3f} ps against ngspice {simulated * 1e12:.3f} ps")


# an underdamped section: damping ratio 0.1 at 5 GHz, so every level from 20% to 80% is crossed three times or more

RESISTANCE = 2 * 0.1 * math.sqrt(1e-9 / 1e-12)


@pytest.mark.ngspice
def test_first_crossing_of_an_overshooting_waveform(tmp_path):
    tree = spef.RCTree("s", spef.Pin("U0", "X", "driver"), [spef.Pin("U1", "A", "receiver")],
                       resistors=[("U0:X", "s:1", RESISTANCE)], capacitors={"U1:A": 1e-12},
                       inductors=[("s:1", "U1:A", 1e-9)])
    sink = tree.sinks[0].node
    system = moments.system(tree)
    model = awe.two_pole(*moments.at(system, moments.node_moments(system, 4), sink), complex_pair=True)
    edge = 5e-12
    # both times count from the start of the run, when the source is still at 0
    delay, slew = awe.delay_and_slew(model, lambda time: model.ramp(time, START, edge), 2e-9)

    elements, names = spice.net_elements(tree)
    body = spice.render("net_step.sp", net=tree.name, root=names[tree.driver.node], elements="\n".join(elements))
    bench = spice.Bench("net_step_rlc", None, None, body, {"tstart": START, "tedge": edge})
    stop = 2e-9
    measures = spice.render("node.meas", label="s", node=names[sink], middle="0.5", low="0.2", high="0.8",
                            start="0", end=spice.number(0.999 * stop)).strip().splitlines()
    measures.append(f"meas tran s_high_again when v({names[sink]})=0.8 cross=2")
    run = spice.Run("step", {}, stop, 0.05e-12, measures, ("s_mid", "s_low", "s_high", "s_end", "s_high_again"))
    with spice.Simulator(kits.kit("sky130"), tmp_path, workers=1) as simulator:
        result, = simulator.run(bench, [run])

    values = result.values
    print(f"two-pole 50% point {delay * 1e12:.4f} ps, slew {slew * 1e12:.4f} ps; ngspice {values['s_mid'] * 1e12:.4f} ps, "
          f"{(values['s_high'] - values['s_low']) * 1e12:.4f} ps")
    assert max(model.ramp(np.linspace(0, stop, 2001), START, edge)) > 1.5
    assert values["s_high_again"] > values["s_high"] + 20e-12
    assert values["s_end"] == pytest.approx(1.0, abs=2e-3)
    assert values["s_mid"] == pytest.approx(delay, rel=5e-3, abs=0)
    assert values["s_high"] - values["s_low"] == pytest.approx(slew, rel=5e-3, abs=0)
