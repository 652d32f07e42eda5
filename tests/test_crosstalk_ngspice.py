import dataclasses
from pathlib import Path

import pytest

from built import library_of
from kozeff import crosstalk, kits, liberty, reference, spice
from kozeff.crosstalk import OPPOSITE, SAME, Aggression, Case

CASES = Path(__file__).resolve().parent / "cases"
KIT = kits.kit("sg13g2")
GROUP = "sg13g2_tuning_coupled_3006"


def group_batch(driver_name):
    library = liberty.Library(library_of(KIT))
    members = crosstalk.committed(KIT, CASES / KIT.name / "coupled", ["tuning"], [GROUP])
    return crosstalk.batches(KIT, KIT.corner(), library, members, [driver_name])[0]


def simulate(tmp_path, batch, cases):
    with spice.Simulator(KIT, tmp_path / batch.name, workers=1) as simulator:
        results = simulator.run(batch.deck(), [batch.run(case) for case in cases])
    return [batch.rows(case, result) for case, result in zip(cases, results)]


def fast_cases(batch):
    arc = batch.arcs[0]
    fastest = min(KIT.reference_slews)
    return [Case(reference.Condition(arc, arc.states[0], "rise", crosstalk.middle_slew(KIT)), Aggression(OPPOSITE, fastest)),
            Case(reference.Condition(arc, arc.states[0], "fall", crosstalk.middle_slew(KIT)), Aggression(SAME, fastest))]


# a ten-times smaller time step, with the strong aggressors switching at the kit's fastest slew

@pytest.mark.ngspice
def test_ten_times_smaller_step_agrees_on_a_coupled_pair(tmp_path):
    batch = group_batch("sg13g2_buf_4")
    batch = dataclasses.replace(batch, pairs=batch.pairs[:1])
    fine = dataclasses.replace(batch, name=batch.name + "_fine", step_scale=0.1)
    cases = fast_cases(batch)

    for rows, fine_rows in zip(simulate(tmp_path, batch, cases), simulate(tmp_path, fine, cases)):
        assert [row["node"] for row in rows] == [row["node"] for row in fine_rows]
        for row, fine_row in zip(rows, fine_rows):
            assert row["delay"] == pytest.approx(fine_row["delay"], rel=5e-3, abs=0), row["node"]
            assert row["slew"] == pytest.approx(fine_row["slew"], rel=5e-3, abs=0), row["node"]


# the strong pair with the weak one in its batch, and alone

@pytest.mark.ngspice
def test_row_does_not_depend_on_its_batch(tmp_path):
    batch = group_batch("sg13g2_nor2_1")
    assert [pair.aggressor.role for pair in batch.pairs] == ["strong", "weak"]
    alone = batch.split()[0]
    cases = fast_cases(batch)

    for rows, alone_rows in zip(simulate(tmp_path, batch, cases), simulate(tmp_path, alone, cases)):
        mine = [row for row in rows if row["pair"] is batch.pairs[0]]
        assert [row["node"] for row in mine] == [row["node"] for row in alone_rows]
        for row, alone_row in zip(mine, alone_rows):
            assert row["delay"] == pytest.approx(alone_row["delay"], rel=1e-3, abs=0), row["node"]
            assert row["slew"] == pytest.approx(alone_row["slew"], rel=1e-3, abs=0), row["node"]
