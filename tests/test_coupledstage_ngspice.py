import pytest

from built import library_of
from kozeff import coupled, coupledstage, kits, liberty, spef, spice

KIT = kits.kit("sky130")
FF = 1e-15
INVERTER = "sky130_fd_sc_hd__clkinv_4"


def review_stage(holder, swing=0.0):
    """The case of design review R25: sky130_fd_sc_hd__clkinv_4 falling from a 130 ps input at tt, the victim
    with 18 fF to ground and 41 fF of coupling to an aggressor node of 18 fF held through holder ohms. Each
    net is a 1 ohm link from its driver pin to its receiver pin, with half its capacitance at either end."""
    def net(name, driver, receiver):
        return spef.RCTree(name, spef.Pin(driver, "Y", INVERTER), [spef.Pin(receiver, "A", INVERTER)],
                           [(f"{driver}:Y", f"{receiver}:A", 1.0)], {f"{driver}:Y": 9 * FF, f"{receiver}:A": 9 * FF})

    group = coupled.Group("review_r25", [net("victim", "V0", "V1"), net("aggressor1", "A0", "A1")],
                          [("V1:A", "A1:A", 41 * FF)])
    library = liberty.Library(library_of(KIT))
    tables = coupledstage.driver_tables(KIT, library, KIT.driver(INVERTER), "A", (), "fall", 130e-12, "review R25")
    side = coupledstage.Side(group.aggressors[0], "rise", swing, holder)
    if swing:
        # an opposite aggressor of the same inverter rising from the same input, its ramp fitted in the model
        side.tables = coupledstage.driver_tables(KIT, library, KIT.driver(INVERTER), "A", (), "rise", 130e-12, "aggressor")
        side.resistance = side.tables.tail
        side.ceff = 59 * FF
        side.thevenin = side.tables.thevenin(side.ceff)
    return coupledstage.Stage("review R25", group, "fall", tables, {}, [side], ["V0:Y", "V1:A"])


# the gated model's network and sources against the same circuit in ngspice

@pytest.mark.ngspice
@pytest.mark.parametrize("holder, swing", [(863.0, 0.0), (1913.0, 0.0), (None, -1.0)])
def test_second_simulation_of_the_review_case(tmp_path, holder, swing):
    stage = review_stage(holder, swing)
    result = coupledstage.gated(stage)

    with spice.Simulator(KIT, tmp_path, workers=1) as simulator:
        pairs = coupledstage.network_check(simulator, stage, result, ["V0:Y", "V1:A"])

    for node, model, ngspice in pairs:
        assert model[0] == pytest.approx(ngspice[0], rel=0.01), node
        assert model[1] == pytest.approx(ngspice[1], rel=0.01), node
