import pytest

from kozeff import characterise, kits, spice


@pytest.mark.ngspice
def test_result_does_not_depend_on_the_runs_before_it(tmp_path):
    kit = kits.kit("sg13g2")
    corner = kit.corner()
    cells = characterise.cells_of(kit, corner, ["sg13g2_nor2_1", "sg13g2_buf_4"])
    deck = characterise.bench(kit, corner, cells)
    nor2, buffer = cells
    first = characterise.arc_run(kit, corner, nor2, nor2.arcs[0], nor2.arcs[0].states[0], "rise", 50e-12, 10e-15, 2e3)
    other = characterise.arc_run(kit, corner, buffer, buffer.arcs[0], (), "fall", 300e-12, 200e-15, 500.0)
    again = characterise.arc_run(kit, corner, nor2, nor2.arcs[0], nor2.arcs[0].states[0], "rise", 50e-12, 10e-15, 2e3)
    again.name += ".again"

    # the other run leaves the buffer loaded and its input high; the repeat must not see that
    with spice.Simulator(kit, tmp_path, workers=1) as simulator:
        before, _, after = simulator.run(deck, [first, other, again])

    assert before.values == after.values
    assert (before.accepted, before.rejected) == (after.accepted, after.rejected)
