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
    """Tables whose delay and slew do not depend on load."""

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
