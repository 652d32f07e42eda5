import math

import numpy as np
import pytest

from kozeff import ceff, coupled, kits, network, spef

FF, PS = 1e-15, 1e-12
THRESHOLDS = kits.Thresholds(0.2, 0.5, 0.8)


def lone(name="victim", driver="V0", farads=100 * FF):
    return spef.RCTree(name, spef.Pin(driver, "Y", "cell"), [spef.Pin(f"{driver}s", "A", "cell")],
                       [(f"{driver}:Y", f"{driver}s:A", 1e-6)], {f"{driver}:Y": farads / 2, f"{driver}s:A": farads / 2})


def pair(coupling=40 * FF):
    return coupled.Group("pair", [lone(), lone("aggressor1", "A0", 20 * FF)], [("V0s:A", "A0s:A", coupling)])


# a single capacitor behind Rd, against the closed form

def rc_ramp(time, start, duration, constant):
    """A capacitor behind a resistance (time constant) driven by a saturated ramp from 0 to 1."""
    def integral(x):
        return 0.0 if x <= 0 else x - constant * -math.expm1(-x / constant)
    return (integral(time - start) - integral(time - start - duration)) / duration


def test_single_net_is_the_rc_ramp_response():
    group = coupled.Group("one", [lone()], [])
    links = network.Network(group, {}, [network.Drive("V0:Y", 1000.0, 1.0, 10 * PS, 50 * PS)])
    times = np.array([0.0, 20 * PS, 60 * PS, 200 * PS, 900 * PS])

    found = links.voltages(times, ["V0s:A"])[:, 0]

    expected = [rc_ramp(time, 10 * PS, 50 * PS, 1000.0 * 100 * FF) for time in times]
    assert found == pytest.approx(expected, abs=1e-6)


def test_charge_of_a_single_net_is_its_capacitance_times_its_voltage():
    group = coupled.Group("one", [lone()], [])
    links = network.Network(group, {}, [network.Drive("V0:Y", 1000.0, 1.0, 0.0, 50 * PS)])

    assert links.charge(80 * PS, "victim") == pytest.approx(100 * FF * links.voltages([80 * PS], ["V0:Y"])[0, 0],
                                                            rel=1e-6)


# a quiet aggressor holds its rail through its Rd, so the victim's charge reaches its own capacitance and the
# coupling's charge leaks away through the holder

def test_quiet_aggressor_settles_at_its_rail():
    links = network.Network(pair(), {}, [network.Drive("V0:Y", 1000.0, 1.0, 0.0, 50 * PS),
                                         network.Drive("A0:Y", 500.0)])
    late = links.horizon()

    victim, aggressor = links.voltages([late], ["V0s:A", "A0s:A"])[0]

    assert victim == pytest.approx(1.0, abs=1e-5)
    assert aggressor == pytest.approx(0.0, abs=1e-5)
    assert links.charge(late, "victim") == pytest.approx((100 + 40) * FF, rel=1e-5)


def test_aggressor_bump_of_a_held_node_by_hand():
    # a step through Rd into the victim is a fast edge on the victim node; the aggressor node of 20 fF held by
    # 1 ohm then barely moves, and by 40/60 of the edge when the holder is far weaker than the edge is fast
    strong = network.Network(pair(), {}, [network.Drive("V0:Y", 1.0, 1.0, 0.0, 1e-3 * PS),
                                          network.Drive("A0:Y", 1.0)])
    weak = network.Network(pair(), {}, [network.Drive("V0:Y", 1.0, 1.0, 0.0, 1e-3 * PS),
                                        network.Drive("A0:Y", 1e9)])

    assert abs(strong.voltages([1 * PS], ["A0s:A"])[0, 0]) < 0.01
    assert weak.voltages([1 * PS], ["A0s:A"])[0, 0] == pytest.approx(40 / 60, rel=1e-3)


def test_sources_add_up():
    drives = [network.Drive("V0:Y", 1000.0, 1.0, 0.0, 50 * PS), network.Drive("A0:Y", 500.0, -1.0, 20 * PS, 30 * PS)]
    links = network.Network(pair(), {}, drives)
    times = np.linspace(0, 400 * PS, 9)

    both = links.voltages(times, ["V0s:A"])
    alone = [network.Network(pair(), {}, [drive, network.Drive(other.node, other.resistance)]).voltages(
        times, ["V0s:A"]) for drive, other in (drives, drives[::-1])]

    assert both == pytest.approx(alone[0] + alone[1], abs=1e-9)


def test_measure_takes_the_first_crossing():
    # an opposite aggressor pulls the victim back after it has passed 50%
    drives = [network.Drive("V0:Y", 100.0, 1.0, 0.0, 20 * PS), network.Drive("A0:Y", 2000.0, -1.0, 30 * PS, 5 * PS)]
    links = network.Network(pair(200 * FF), {}, drives)
    middle, _ = links.measure("V0s:A", 1.0, 0.0, THRESHOLDS)
    grid = np.linspace(0, middle, 200)

    assert links.voltages([middle], ["V0s:A"])[0, 0] == pytest.approx(0.5, abs=1e-9)
    assert np.all(links.voltages(grid[:-1], ["V0s:A"])[:, 0] < 0.5)


def test_ramp_response_series_meets_the_closed_form():
    poles = np.array([1e9, 1e12])
    times = np.array([0.999e-3, 1.001e-3]) / poles[0]

    values = network.ramp_response(poles, times)[:, 0]

    assert values[0] == pytest.approx(values[1] * (0.999 / 1.001) ** 2, rel=1e-5)


# refusals

@pytest.mark.parametrize("drives, message", [
    ([network.Drive("V0:Y", 1000.0, 1.0, 0.0, 50 * PS)], "net aggressor1 has no driver"),
    ([network.Drive("V0:Y", 1000.0, 1.0, 0.0, 50 * PS), network.Drive("A0s:A", 100.0)],
     "net aggressor1 is driven at A0s:A, not at its driver pin A0:Y"),
    ([network.Drive("V0:Y", 1000.0, 1.0, 0.0, 50 * PS), network.Drive("X9:Y", 100.0)],
     "a driver sits at node X9:Y, which no net of the group holds"),
    ([network.Drive("V0:Y", 0.0, 1.0, 0.0, 50 * PS), network.Drive("A0:Y", 100.0)], "has Rd 0.0 ohm"),
    ([network.Drive("V0:Y", 1000.0, 1.0, 0.0, 0.0), network.Drive("A0:Y", 100.0)], "switches over 0.0 s"),
    ([network.Drive("V0:Y", 1000.0, 1.0, 0.0, 50 * PS), network.Drive("V0:Y", 100.0), network.Drive("A0:Y", 1.0)],
     "net victim has two drivers"),
])
def test_bad_drives_are_refused(drives, message):
    with pytest.raises(network.NetworkError, match=message):
        network.Network(pair(), {}, drives)


def test_coupling_to_an_unknown_node_is_refused():
    group = pair()
    group.couplings.append(("V0s:A", "Z7:A", 1 * FF))

    with pytest.raises(network.NetworkError, match="a coupling capacitor names node Z7:A"):
        network.Network(group, {}, [network.Drive("V0:Y", 1000.0, 1.0, 0.0, 50 * PS), network.Drive("A0:Y", 1.0)])


def test_node_without_capacitance_is_refused():
    group = pair()
    group.nets[1].capacitors.pop("A0:Y")

    with pytest.raises(network.NetworkError, match="node A0:Y has no capacitance"):
        network.Network(group, {}, [network.Drive("V0:Y", 1000.0, 1.0, 0.0, 50 * PS), network.Drive("A0:Y", 1.0)])


def test_node_that_never_reaches_the_level_is_refused():
    links = network.Network(pair(), {}, [network.Drive("V0:Y", 1000.0, 1.0, 0.0, 50 * PS),
                                         network.Drive("A0:Y", 100.0)])

    with pytest.raises(network.NetworkError, match="node A0s:A never reaches 20% of its swing"):
        links.measure("A0s:A", 1.0, 0.0, THRESHOLDS)


def test_horizon_settles_the_slowest_mode():
    links = network.Network(pair(), {}, [network.Drive("V0:Y", 1000.0, 1.0, 0.0, 50 * PS),
                                         network.Drive("A0:Y", 100.0)])

    assert math.exp(-(links.horizon() - 50 * PS) / links.slowest) < 1e-6
