import pytest

from kozeff import benches, characterise, kits, spice


# a slow input into a light load, where the output edge is far faster than the ramp, and a heavy load
@pytest.mark.ngspice
@pytest.mark.parametrize("slew, load", [(874e-12, 0.5e-15), (11e-12, 400e-15)])
def test_ten_times_smaller_step_agrees(tmp_path, slew, load):
    kit = kits.kit("sg13g2")
    corner = kit.corner()
    cell = characterise.cells_of(kit, corner, ["sg13g2_buf_4"])[0]
    arc = cell.arcs[0]
    state = arc.states[0]
    deck = benches.bench(kit, corner, cell)
    with spice.Simulator(kit, tmp_path, workers=1) as simulator:
        measurements = characterise.Measurements(kit, corner, simulator, deck)
        measurements.calibrate(cell)
        key = (cell.tag, arc.pin, state, "rise")
        runs = [characterise.arc_run(kit, corner, cell, arc, state, "rise", slew, load, measurements.resistance[key],
                                     scale, measurements.intrinsic[key]) for scale in (1.0, 0.1)]
        runs[1].name += ".fine"
        normal, fine = simulator.run(deck, runs)

    normal = characterise.measure(normal, corner, "rise")
    fine = characterise.measure(fine, corner, "rise")
    assert normal.delay == pytest.approx(fine.delay, rel=0.005, abs=0)
    assert normal.slew == pytest.approx(fine.slew, rel=0.005, abs=0)
