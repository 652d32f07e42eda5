import numpy as np
import pytest

from built import library_of
from kozeff import benches, characterise, kits, liberty, receivers, spice

TOLERANCE = 0.02
CELL, PIN = "sg13g2_inv_1", "A"


THRESHOLDS = kits.kit("sg13g2").thresholds


def near(expected, rel=1e-9):
    # approx's default absolute tolerance of 1e-12 would pass any two values in seconds or farads
    return pytest.approx(expected, rel=rel, abs=0)


def agrees(measured, reference, tolerance=TOLERANCE):
    return abs(measured / reference - 1) <= tolerance


def test_agreement_limit():
    assert agrees(1.0199e-15, 1e-15)
    assert agrees(0.9801e-15, 1e-15)
    assert not agrees(1.0201e-15, 1e-15)
    assert not agrees(0.9799e-15, 1e-15)
    assert not agrees(2e-15, 1e-15)


# window times from the ramp

def test_window_times_follow_the_ramp():
    kit = kits.kit("sg13g2")
    corner = kit.corner()

    # 60 ps from 20% to 80% is a 100 ps ramp from 50 ps
    rise = receivers.window_times(kit.thresholds, corner, "rise", 60e-12)
    fall = receivers.window_times(kit.thresholds, corner, "fall", 60e-12)
    assert rise == near((70e-12, 100e-12, 130e-12))
    assert fall == near((70e-12, 100e-12, 130e-12))
    assert receivers.levels(kit.thresholds, "fall") == (0.8, 0.5, 0.2)
    assert receivers.levels(kit.thresholds, "rise") == (0.2, 0.5, 0.8)


def test_window_times_at_the_asap7_thresholds():
    kit = kits.kit("asap7")
    corner = kit.corner()

    # 80 ps from 10% to 90% is a 100 ps ramp from 50 ps, whose windows start at 10% and 90%, not at 20% and 80%
    assert receivers.window_times(kit.thresholds, corner, "rise", 80e-12) == near((60e-12, 100e-12, 140e-12))
    assert receivers.window_times(kit.thresholds, corner, "fall", 80e-12) == near((60e-12, 100e-12, 140e-12))
    assert receivers.levels(kit.thresholds, "fall") == (0.9, 0.5, 0.1)


def test_crossing_between_points_and_out_of_reach():
    points = (0.0, 1.0, 1e-9, 1.0, 3e-9, 0.0)
    assert receivers.crossing(points, 0.25) == near(2.5e-9)
    with pytest.raises(receivers.ReceiverError, match="never reaches"):
        receivers.crossing(points, 1.5)
    with pytest.raises(receivers.ReceiverError, match="neither rise nor fall"):
        receivers.levels(kits.kit("sg13g2").thresholds, "up")


# largest over side states

def tables(first, second):
    return {name: (first, second) for name in receivers.TABLES}


def test_largest_in_both_orders():
    one, other = tables(3e-15, 1e-15), tables(2e-15, 4e-15)
    expected = tables(3e-15, 4e-15)
    assert receivers.largest([one, other]) == expected
    assert receivers.largest([other, one]) == expected


def test_largest_refuses_no_state_and_uneven_tables():
    with pytest.raises(receivers.ReceiverError, match="no side state"):
        receivers.largest([])
    short = {name: (1e-15,) for name in receivers.TABLES}
    with pytest.raises(receivers.ReceiverError, match="not one count"):
        receivers.largest([tables(1e-15, 2e-15), short])


# charge to capacitance

def test_capacitances_by_hand():
    corner = kits.kit("sg13g2").corner()
    step = 0.3 * corner.vdd

    # the source delivers charge into the pin on a rise, so ngspice's integral of its current is negative
    rise = spice.Result("run.rise", {"q_first": -2e-15 * step, "q_second": -3e-15 * step}, 1, 0, 1e-15)
    fall = spice.Result("run.fall", {"q_first": 4e-15 * step, "q_second": 5e-15 * step}, 1, 0, 1e-15)
    assert receivers.capacitances(rise, THRESHOLDS, corner, "rise") == near((2e-15, 3e-15))
    assert receivers.capacitances(fall, THRESHOLDS, corner, "fall") == near((4e-15, 5e-15))


def test_capacitance_of_wrong_sign_or_missing_measurement_fails_by_name():
    corner = kits.kit("sg13g2").corner()
    backwards = spice.Result("inv.A.rise", {"q_first": 1e-18, "q_second": -1e-15}, 1, 0, 1e-15)
    with pytest.raises(receivers.ReceiverError, match=r"inv.A.rise: receiver_capacitance1_rise .* not positive"):
        receivers.capacitances(backwards, THRESHOLDS, corner, "rise")
    missing = spice.Result("inv.A.fall", {"q_first": 1e-15}, 1, 0, 1e-15)
    with pytest.raises(receivers.ReceiverError, match="inv.A.fall: measurement q_second is missing"):
        receivers.capacitances(missing, THRESHOLDS, corner, "fall")


# measure with a stand-in simulator

class StandIn:
    """Answers every run with the charge of a pin whose capacitance depends on side state and slew."""

    def __init__(self, corner, capacitance, failing=None, drop=None):
        self.corner = corner
        self.capacitance = capacitance
        self.failing = failing
        self.drop = drop
        self.released = []

    def run(self, deck, runs, workers=None):
        results = []
        for run in runs:
            if run.name == self.failing:
                raise spice.RunFailed(run.name, "timestep too small")
            edge = "rise" if ".rise." in run.name else "fall"
            first, middle, second = (fraction * self.corner.vdd for fraction in receivers.levels(THRESHOLDS, edge))
            value = self.capacitance(run)
            values = {"q_first": -value * (middle - first), "q_second": -1.5 * value * (second - middle)}
            if run.name == self.drop:
                del values["q_second"]
            results.append(spice.Result(run.name, values, 1, 0, 1e-15))
        return results

    def release(self, deck):
        self.released.append(deck.name)


def mux():
    kit = kits.kit("sg13g2")
    corner = kit.corner()
    return kit, corner, characterise.cells_of(kit, corner, ["sg13g2_mux2_1"])[0]


def test_measure_takes_the_largest_state_at_every_slew():
    kit, corner, cell = mux()
    index = receivers.slews(kit)

    # A0 is sensitised with A1 at 0 and at 1; each state is the larger at every other slew
    def capacitance(run):
        position = next(number for number, slew in enumerate(index) if f".s{slew * 1e12:.6g}p." in run.name)
        larger = (".A10S0." in run.name) == (position % 2 == 0)
        return 3e-15 if larger else 2e-15

    stand_in = StandIn(corner, capacitance)
    found = receivers.measure(kit, corner, stand_in, cell)

    assert set(found) == set(cell.inputs)
    slews, values = found["A0"]["receiver_capacitance1_rise"]
    assert slews == index
    assert values == near((3e-15,) * len(index))
    assert found["A0"]["receiver_capacitance2_fall"][1] == near((4.5e-15,) * len(index))
    assert stand_in.released == [benches.bench(kit, corner, cell).name]


def test_measure_fails_by_run_name():
    kit, corner, cell = mux()
    name = receivers.run_name(cell, "S", (("A0", 0), ("A1", 1)), "fall", receivers.slews(kit)[3])
    with pytest.raises(spice.RunFailed, match=name.replace(".", r"\.")):
        receivers.measure(kit, corner, StandIn(corner, lambda run: 1e-15, failing=name), cell)
    with pytest.raises(receivers.ReceiverError, match=f"{name}: measurement q_second is missing".replace(".", r"\.")):
        receivers.measure(kit, corner, StandIn(corner, lambda run: 1e-15, drop=name), cell)


def test_measure_refuses_a_pin_that_switches_nothing():
    kit, corner, cell = mux()
    cell.arcs = [arc for arc in cell.arcs if arc.pin != "S"]
    with pytest.raises(receivers.ReceiverError, match="input S switches no output"):
        receivers.measure(kit, corner, StandIn(corner, lambda run: 1e-15), cell)


# the second calculation on written waveforms

def ramp_waveform(corner, edge, capacitance, slope, samples=1000):
    """A pin whose capacitance rises linearly with its voltage, driven by a straight ramp from 50 ps to
    150 ps and sampled so that no threshold falls on a sample."""
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    times = np.linspace(0.0, 200e-12, samples)
    volts = np.interp(times, [50e-12, 150e-12], [start, end])
    rate = np.where((times >= 50e-12) & (times <= 150e-12), (end - start) / 100e-12, 0.0)
    currents = (capacitance + slope * volts) * rate
    output = np.interp(times, [150e-12, 170e-12], [end, start])
    return np.column_stack((times, volts, currents, output))


def test_sense_windows_by_hand_and_in_time_order():
    corner = kits.kit("sg13g2").corner()
    vdd = corner.vdd
    base, slope = 2e-15, 1e-15 / vdd

    # the charge from va to vb is base (vb - va) + slope (vb^2 - va^2) / 2, so each window's value is the
    # capacitance at its middle voltage
    rise = receivers.sense_capacitances(ramp_waveform(corner, "rise", base, slope), THRESHOLDS, corner, "rise")
    fall = receivers.sense_capacitances(ramp_waveform(corner, "fall", base, slope), THRESHOLDS, corner, "fall")
    low, high = base + slope * 0.35 * vdd, base + slope * 0.65 * vdd
    assert rise == near((low, high), 1e-6)

    # a falling pin crosses 80% first, so its first window is the upper one
    assert fall == near((high, low), 1e-6)
    assert not agrees(fall[0], low)


def test_sense_windows_at_the_asap7_thresholds():
    kit = kits.kit("asap7")
    vdd = kit.corner().vdd
    base, slope = 2e-15, 1e-15 / vdd

    # windows from 10% to 50% and from 50% to 90%, whose middles lie at 30% and 70% of the supply
    rise = receivers.sense_capacitances(ramp_waveform(kit.corner(), "rise", base, slope), kit.thresholds,
                                        kit.corner(), "rise")
    low, high = base + slope * 0.3 * vdd, base + slope * 0.7 * vdd
    assert rise == near((low, high), 1e-6)
    assert not agrees(rise[0], base + slope * 0.35 * vdd, 0.01)


def test_window_charge_between_samples():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    currents = 2.0 * times
    assert receivers.window_charge(times, currents, 0.5, 2.5) == pytest.approx(2.5 ** 2 - 0.5 ** 2)


def test_level_crossing_after_a_time():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert receivers.level_crossing(times, volts, 0.5, 0.0, "run") == pytest.approx(0.5)
    assert receivers.level_crossing(times, volts, 0.5, 0.5, "run") == pytest.approx(2.5)
    with pytest.raises(receivers.ReceiverError, match="run: the pin never crosses"):
        receivers.level_crossing(times, volts, 0.5, 2.5, "run")


def test_output_off_its_rail_fails():
    corner = kits.kit("sg13g2").corner()
    data = ramp_waveform(corner, "rise", 2e-15, 0.0)
    receivers.check_rails(data, corner, "fall", "run")
    with pytest.raises(receivers.ReceiverError, match="run: output at .* before the input edge"):
        receivers.check_rails(data, corner, "rise", "run")


WAVEFORM = " time            v(pin)          i(vsense)       v(out)\n"


@pytest.mark.parametrize("text, message", [
    (None, "wrote no waveform file"),
    (WAVEFORM + " 0 0 0 1.2\n", "holds 1 rows"),
    (" time v(pin) i(vsense)\n 0 0 0\n 1e-12 0 0\n", "3 columns, not 4"),
    (WAVEFORM + " 0 0 0 1.2\n 1e-12 0 x 1.2\n", "cannot read line 3"),
    (WAVEFORM + " 0 0 0 1.2\n 1e-12 0 nan 1.2\n", "cannot read line 3"),
    (WAVEFORM + " 0 0 0 1.2\n 2e-12 0 0 1.2\n 1e-12 0 0 1.2\n", "time does not rise"),
])
def test_garbled_waveform_fails_by_name(tmp_path, text, message):
    path = tmp_path / "run.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(receivers.ReceiverError, match=f"inv.A.rise: .*{message}"):
        receivers.read_waveform(path, "inv.A.rise", 4)


# ngspice

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    kit = kits.kit("sg13g2")
    corner = kit.corner()
    cell = characterise.cells_of(kit, corner, [CELL])[0]
    index = receivers.slews(kit)
    slew = index[len(index) // 2]
    with spice.Simulator(kit, tmp_path_factory.mktemp("receivers"), workers=2) as simulator:
        tables = receivers.measure(kit, corner, simulator, cell)[PIN]
        waveforms = receivers.sense_waveforms(kit, corner, simulator, cell, PIN, slew)
        second = receivers.second_run(kit, corner, simulator, cell, PIN, slew)
    measured = {name: values[index.index(slew)] for name, (_, values) in tables.items()}
    return {"corner": corner, "measured": measured, "second": second, "waveforms": waveforms}


@pytest.mark.ngspice
def test_measure_agrees_with_second_run(inverter):
    for name in receivers.TABLES:
        measured, second = inverter["measured"][name], inverter["second"][name]
        print(f"{CELL} {PIN} {name}: measure {measured * 1e15:.4f} fF, second run {second * 1e15:.4f} fF")
        assert agrees(measured, second), f"{name}: {measured * 1e15:.4g} fF against {second * 1e15:.4g} fF"


@pytest.mark.ngspice
def test_fall_windows_by_voltage_level_miss(inverter):
    # read by level, a falling pin's first window would run from 20% to 50%, which is the later window in time
    measured = inverter["measured"]
    by_level = {**measured, "receiver_capacitance1_fall": measured["receiver_capacitance2_fall"],
                "receiver_capacitance2_fall": measured["receiver_capacitance1_fall"]}
    for name in ("receiver_capacitance1_fall", "receiver_capacitance2_fall"):
        assert not agrees(by_level[name], inverter["second"][name])


@pytest.mark.ngspice
def test_values_are_positive_and_below_the_pin_capacitance(inverter):
    library = liberty.Library(library_of(kits.kit("sg13g2")))
    for name, value in inverter["measured"].items():
        pin = library.capacitance(CELL, PIN, name.rsplit("_", 1)[1])
        print(f"{CELL} {PIN} {name}: {value * 1e15:.4f} fF, pin capacitance {pin * 1e15:.4f} fF")
        assert 0.5 * pin < value < pin, f"{name} {value * 1e15:.4g} fF against pin {pin * 1e15:.4g} fF"


@pytest.mark.ngspice
def test_whole_edge_charge_is_the_pin_capacitance(inverter):
    # the library's pin capacitance is the whole run's charge over the supply at the same slew and load
    library = liberty.Library(library_of(kits.kit("sg13g2")))
    vdd = inverter["corner"].vdd
    for _, edge, data in inverter["waveforms"]:
        charge = receivers.window_charge(data[:, 0], data[:, 2], data[0, 0], data[-1, 0])
        whole = abs(charge) / vdd
        pin = library.capacitance(CELL, PIN, edge)
        assert agrees(whole, pin, 0.01), f"{edge}: whole edge {whole * 1e15:.4g} fF, pin {pin * 1e15:.4g} fF"


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss: the pin capacitance (3.75 fF) lies above both windows "
                   "(2.81 and 3.44 fF rise), because the charge from 80% to 100% and after the ramp is counted "
                   "in it and in neither window")
def test_windows_bracket_the_pin_capacitance(inverter):
    library = liberty.Library(library_of(kits.kit("sg13g2")))
    measured = inverter["measured"]
    for edge in ("rise", "fall"):
        pin = library.capacitance(CELL, PIN, edge)
        windows = sorted((measured[f"receiver_capacitance1_{edge}"], measured[f"receiver_capacitance2_{edge}"]))
        assert windows[0] <= pin <= windows[1]
