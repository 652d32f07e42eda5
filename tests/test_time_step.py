import pytest

from kozeff import benches, characterise, kits, spice


# a slow input into a light load, where the output edge is far faster than the ramp, and a heavy load; on
# ASAP7 also a fast input into a light load on the arc whose output the Miller kick lifts past the supply
@pytest.mark.ngspice
@pytest.mark.parametrize("name, driver, pin, slew, load", [
    ("sg13g2", "sg13g2_buf_4", "A", 874e-12, 0.5e-15), ("sg13g2", "sg13g2_buf_4", "A", 11e-12, 400e-15),
    ("asap7", "BUFx4_ASAP7_75t_R", "A", 330e-12, 0.1e-15), ("asap7", "BUFx4_ASAP7_75t_R", "A", 2.2e-12, 150e-15),
    ("asap7", "AOI21x1_ASAP7_75t_R", "A2", 4.3e-12, 1.75e-15)])
def test_ten_times_smaller_step_agrees(tmp_path, name, driver, pin, slew, load):
    kit = kits.kit(name)
    corner = kit.corner()
    cell = characterise.cells_of(kit, corner, [driver])[0]
    arc = next(arc for arc in cell.arcs if arc.pin == pin)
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

    normal = characterise.measure(normal, corner, arc.output_edge("rise", state))
    fine = characterise.measure(fine, corner, arc.output_edge("rise", state))
    assert normal.delay == pytest.approx(fine.delay, rel=0.005, abs=0)
    assert normal.slew == pytest.approx(fine.slew, rel=0.005, abs=0)
