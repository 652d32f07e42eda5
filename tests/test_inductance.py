import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
import scipy.sparse
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq
from scipy.signal import lsim

from kozeff import ceff, cli, dataset, inductance, kits, moments, pending, pimodel, reference, spef, sta, stage
from kozeff.liberty import Table
from kozeff.stage import NodeError, StageError

THRESHOLDS = kits.Thresholds(0.2, 0.5, 0.8)

CASES = Path(__file__).resolve().parent / "cases"
PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


# the RLC pi behind Rd

def integrated(pi, rd, times):
    """v2 and v1 of the RLC pi behind rd under a unit-slope ramp, by numerical integration."""
    def slope(time, state):
        near, current, far = state
        return [((time - near) / rd - current) / float(pi.near),
                (near - far - float(pi.resistance) * current) / float(pi.inductance), current / float(pi.far)]
    found = solve_ivp(slope, (0.0, times[-1]), [0.0, 0.0, 0.0], t_eval=times, method="Radau", rtol=1e-10,
                      atol=1e-22)
    return np.stack([found.y[0], found.y[2]], axis=-1)


@pytest.mark.parametrize("rd, resistance, ringing", [(20.0, 10.0, True), (400.0, 2000.0, False)])
def test_rlc_pi_ramp_agrees_with_integration(rd, resistance, ringing):
    pi = pimodel.RlcPi(40e-15, resistance, 0.7e-9, 230e-15)
    poles = ceff.rlc_pi_poles(pi, rd)
    times = np.linspace(0.0, 400e-12, 81)

    assert any(abs(pole.imag) > 0 for pole in poles) is ringing
    assert ceff.rlc_pi_ramp(pi, rd)(times) == pytest.approx(integrated(pi, rd, times), rel=1e-6, abs=1e-18)


def test_rlc_pi_ramp_tends_to_the_rc_pi_as_the_inductance_vanishes():
    rlc, rc = pimodel.RlcPi(40e-15, 300.0, 1e-16, 230e-15), pimodel.Pi(40e-15, 300.0, 230e-15)
    times = np.linspace(0.0, 500e-12, 51)

    assert ceff.pi_ramp(rlc, 250.0)(times) == pytest.approx(ceff.pi_ramp(rc, 250.0)(times), rel=1e-5, abs=1e-17)


@pytest.mark.parametrize("element", ["near", "resistance", "inductance", "far"])
def test_rlc_pi_with_an_element_that_is_not_positive_is_refused(element):
    values = {"near": 40e-15, "resistance": 10.0, "inductance": 0.7e-9, "far": 230e-15, element: 0.0}

    with pytest.raises(ceff.CeffError, match="not positive"):
        ceff.rlc_pi_ramp(pimodel.RlcPi(**values), 100.0)


class LinearTables:
    """Delay and slew tables of a driver whose slew slope is 100 ohm."""
    slews, loads = (10e-12, 400e-12), (1e-15, 100e-15, 600e-15)

    def table(self, name):
        slope = math.log(2 if name == "delay" else 4) * 100.0
        offset = 30e-12 if name == "delay" else 20e-12
        return Table(name, self.slews, self.loads, np.array([[offset + slope * load for load in self.loads]] * 2))


def test_ceff_of_an_rlc_pi_balances_the_charge_between_c2_and_ctotal():
    tables = ceff.DriverTables(LinearTables().table("delay"), LinearTables().table("slew"), 50e-12, 60.0,
                               thresholds=THRESHOLDS)
    pi = pimodel.RlcPi(45e-15, 10.6, 0.73e-9, 228e-15)

    result = ceff.find_ceff(pi, tables, "line")
    loaded, single = ceff.ramp_charges(pi, 60.0, result.ceff, result.window)

    assert float(pi.near) < result.ceff < float(pi.total)
    assert loaded == pytest.approx(single, rel=1e-3)


def section(resistance, inductance, capacitance):
    driver = spef.Pin("U0", "X", "sg13g2_buf_16")
    tree = spef.RCTree("line", driver, [spef.Pin("U1", "A", "sg13g2_inv_1")])
    tree.resistors = [(driver.node, "line:1", resistance)]
    tree.inductors = [("line:1", "U1:A", inductance)]
    tree.capacitors = {"U1:A": capacitance}
    return tree


def test_line_responses_keep_a_stable_complex_pair_and_take_first_crossings():
    # Rd and the section give 1 / (1 + s (Rd + R) C + s^2 L C) at the sink, exactly two poles, with a damping
    # ratio of 0.2; the ramp response is the step response's running mean over the ramp
    inductance, capacitance = 1e-9, 1e-12
    natural = 1 / math.sqrt(inductance * capacitance)
    total = 2 * 0.2 / (natural * capacitance)
    thevenin = ceff.Thevenin(total / 2, -5e-12, 10e-12)
    found = {response.node: response for response in ceff.net_responses(
        section(total / 2, inductance, capacitance), {}, thevenin, ["U0:X", "U1:A"], THRESHOLDS)}
    damped = natural * math.sqrt(1 - 0.04)

    def step(time):
        time = max(time, 0.0)
        return 1 - math.exp(-0.2 * natural * time) * (math.cos(damped * time) + 0.2 * natural / damped
                                                      * math.sin(damped * time))

    def ramp(time):
        points = np.linspace(time - thevenin.duration, time, 2001)
        values = [step(point - thevenin.start) for point in points]
        return np.trapezoid(values, points) / thevenin.duration

    peak = thevenin.start + thevenin.duration + math.pi / damped
    low, middle, high = (brentq(lambda t, level=level: ramp(t) - level, thevenin.start, peak) for level in
                         (0.2, 0.5, 0.8))
    sink = found["U1:A"]

    assert sink.order == 2 and not sink.fallback
    assert all(abs(complex(pole).imag) > 0 and complex(pole).real < 0 for pole in sink.poles)
    assert ramp(peak) > 1.4 and ramp(thevenin.start + thevenin.duration / 2 + 2 * math.pi / damped) < 0.8
    assert sink.delay == pytest.approx(middle, rel=1e-4)
    assert sink.slew == pytest.approx(high - low, rel=1e-4)


def ladder(sections, resistance, inductance, capacitance, near):
    """A line of sections, each R then L in series into a capacitance, with near at the driver pin."""
    driver = spef.Pin("U0", "X", "sg13g2_buf_16")
    tree = spef.RCTree("ladder", driver, [spef.Pin("U1", "A", "sg13g2_inv_1")])
    ends = [driver.node] + [f"ladder:{2 * index + 2}" for index in range(sections - 1)] + ["U1:A"]
    tree.resistors = [(ends[index], f"ladder:{2 * index + 1}", resistance) for index in range(sections)]
    tree.inductors = [(f"ladder:{2 * index + 1}", ends[index + 1], inductance) for index in range(sections)]
    tree.capacitors = {driver.node: near, **{end: capacitance for end in ends[1:]}}
    return tree


def integrated_ladder(resistance, inductance, capacitances, thevenin):
    """Delay and slew at the driver pin and the far end of a ladder behind the Thevenin ramp, from the state
    equations of the voltages on the capacitances (driver pin first) and the currents in the inductors, stepped
    with matrix exponentials, which is exact for a source that is linear between the samples."""
    capacitances = np.asarray(capacitances)
    sections = len(capacitances) - 1

    def slope(state, source):
        voltages, currents = state[:sections + 1], state[sections + 1:]
        charge = np.zeros(sections + 1)
        charge[0] = (source - voltages[0]) / thevenin.resistance
        charge[:-1] -= currents
        charge[1:] += currents
        return np.concatenate([charge / capacitances, (voltages[:-1] - voltages[1:] - resistance * currents) / inductance])

    size = 2 * sections + 1
    system = np.column_stack([slope(state, 0.0) for state in np.eye(size)])
    drive = slope(np.zeros(size), 1.0)[:, None]
    # the ramp's ends fall on the samples
    step = thevenin.duration / 400
    times = thevenin.start + step * np.arange(400 + int(1e-9 / step))
    source = np.clip((times - thevenin.start) / thevenin.duration, 0.0, 1.0)
    _, _, states = lsim((system, drive, np.eye(size), np.zeros((size, 1))), source, times - times[0])
    results = []
    for index in (0, sections):
        curve = CubicSpline(times, states[:, index])
        found = []
        for level in (0.2, 0.5, 0.8):
            first = np.nonzero(states[:, index] >= level)[0][0]
            found.append(brentq(lambda t: curve(t) - level, times[first - 1], times[first], xtol=1e-18))
        results.append((found[1], found[2] - found[0]))
    return results


@pytest.mark.parametrize("rd, ringing", [(15.0, True), (400.0, False)])
def test_second_step_on_a_line_agrees_with_integration(rd, ringing):
    # four sections of 2 ohm, 0.3 nH and 60 fF and a 5 fF pin: behind 15 ohm the far end rings, behind 400 ohm
    # it does not. The nodes between R and L carry no capacitance, which leaves nine modes
    thevenin = ceff.Thevenin(rd, 3e-12, 20e-12)

    found = ceff.net_responses(ladder(4, 2.0, 0.3e-9, 60e-15, 20e-15), {"U1:A": 5e-15}, thevenin, ["U0:X", "U1:A"],
                               THRESHOLDS)
    reference = integrated_ladder(2.0, 0.3e-9, [20e-15, 60e-15, 60e-15, 60e-15, 65e-15], thevenin)

    assert [response.order for response in found] == [9, 9]
    assert any(abs(complex(pole).imag) > 0 for pole in found[1].poles) is ringing
    for response, (delay, slew) in zip(found, reference):
        assert response.delay == pytest.approx(delay, rel=1e-5)
        assert response.slew == pytest.approx(slew, rel=1e-5)


def test_exact_second_step_equals_the_two_pole_fit_where_two_poles_are_exact():
    # a driver pin and one far capacitance behind Rd have exactly two poles, so the twin's exact solution and
    # the RC fit must agree
    driver = spef.Pin("U0", "X", "sg13g2_buf_4")
    sink = spef.Pin("U1", "A", "sg13g2_inv_1")
    tree = spef.RCTree("pi", driver, [sink], [(driver.node, sink.node, 1500.0)], {driver.node: 8e-15, sink.node: 30e-15})
    thevenin = ceff.Thevenin(900.0, -12e-12, 60e-12)
    nodes = [driver.node, sink.node]

    fitted = ceff.net_responses(tree, {sink.node: 4e-15}, thevenin, nodes, THRESHOLDS)
    exact = ceff.net_responses(tree, {sink.node: 4e-15}, thevenin, nodes, THRESHOLDS, exact=True)

    assert [response.order for response in fitted] == [2, 2] and [response.order for response in exact] == [2, 2]
    for two_pole, solved in zip(fitted, exact):
        assert solved.delay == pytest.approx(two_pole.delay, rel=1e-7)
        assert solved.slew == pytest.approx(two_pole.slew, rel=1e-7)


def test_mode_that_does_not_decay_stops_by_name():
    grown = moments.System(["a"], scipy.sparse.csc_matrix([[-1.0]]), scipy.sparse.diags([1e-12], format="csc"),
                           np.array([1.0]), False)

    with pytest.raises(ceff.CeffError, match="does not decay"):
        ceff.line_modes(grown)


def test_nodes_that_no_resistance_fixes_stop_by_name():
    # node b has neither capacitance nor a resistance, only the inductor current into it
    floating = moments.System(["a", "b", "i"], scipy.sparse.csc_matrix(np.array([[1.0, 0.0, 1.0], [0.0, 0.0, -1.0],
                                                                                 [-1.0, 1.0, 0.0]])),
                              scipy.sparse.diags([1e-12, 0.0, 1e-9], format="csc"), np.array([1.0, 0.0, 0.0]), False)

    with pytest.raises(ceff.CeffError, match="no resistance fixes"):
        ceff.line_modes(floating)


@pytest.mark.parametrize("family, exact", [("rlc", True), ("ladder", False)])
def test_rlc_family_takes_the_exact_second_step(monkeypatch, family, exact):
    seen = []

    def model(*arguments, exact=False, **named):
        seen.append(exact)
        raise StageError("stopped")
    monkeypatch.setattr(stage, "model", model)
    kit = kits.kit("sg13g2")
    net = reference.Net(section(5.0, 1e-9, 1e-12), "rlc_tuning", family, "far", Path("line.spef"))

    with pytest.raises(StageError, match="stopped"):
        stage.evaluate_row(kit, None, {"line": net}, {"sg13g2_buf_16": kit.driver("sg13g2_buf_16")}, None,
                           (("sg13g2_buf_16", "A", "rise", "", "25", "line"), []))
    assert seen == [exact]


def test_pair_whose_rlc_pi_is_refused_stops_by_name(monkeypatch):
    def refused(tree, loads=None, exact=False):
        raise pimodel.PiError(f"net {tree.name}: y1 1, y2 -1, y3 1, y4 -1 give no RLC pi with every element positive")
    monkeypatch.setattr(pimodel, "reduce_rlc", refused)
    monkeypatch.setattr(stage, "tail_resistance", lambda *args: 60.0)
    kit = kits.kit("sg13g2")

    with pytest.raises(StageError, match=r"^sg13g2_buf_16 A rise: net line: .* no RLC pi"):
        stage.model(kit, TableLibrary(), section(10.0, 1e-9, 200e-15), kit.driver("sg13g2_buf_16"), "A", (), "rise",
                    25e-12, "sg13g2_buf_16 A rise")


def test_pair_whose_rlc_pi_has_a_negative_element_stops_by_name(monkeypatch):
    monkeypatch.setattr(ceff, "pi_of", lambda tree, loads: pimodel.RlcPi(40e-15, 10.0, -1e-10, 200e-15))
    monkeypatch.setattr(stage, "tail_resistance", lambda *args: 60.0)
    kit = kits.kit("sg13g2")

    with pytest.raises(StageError, match=r"^sg13g2_buf_16 A rise: .*not positive"):
        stage.model(kit, TableLibrary(), section(10.0, 1e-9, 200e-15), kit.driver("sg13g2_buf_16"), "A", (), "rise",
                    25e-12, "sg13g2_buf_16 A rise")


class TableLibrary:
    """Tables of one arc whose slew slope gives 100 ohm, and pin capacitances of 3 fF."""
    path = "tables.lib"

    def timings(self, cell, output, related):
        return [(None, None)]

    def table(self, cell, output, related, name, when=None):
        return LinearTables().table("delay" if name.startswith("cell_") else "slew")

    def capacitance(self, cell, pin, edge):
        return 3e-15


# the RLC reference

HEADER = ",".join(stage.NEEDED + inductance.TWIN_COLUMNS)
ROWS = ("gate,buf,A,rise,,,80,line_a,rlc_heldout,rlc,U0:X,driver,rise,100.5,40.2,100.0,41.0,1.005,0.980",
        "gate,buf,A,rise,,,80,line_a,rlc_heldout,rlc,U1:A,sink,rise,104.0,38.0,103.0,40.0,1.0097,0.95")


def test_rlc_reference_gives_the_lines_the_twins_and_the_shares(tmp_path):
    path = tmp_path / "reference_rlc.csv"
    path.write_text("\n".join((HEADER,) + ROWS) + "\n")

    lines, twins, shares = inductance.read_reference(path)
    key = ("buf", "A", "rise", "", "80", "line_a")

    assert list(lines) == [key] and list(twins) == [key[:5] + ("line_a_twin",)]
    assert [(row["net"], row["delay_ps"], row["slew_ps"]) for row in twins[key[:5] + ("line_a_twin",)]] == [
        ("line_a_twin", "100.0", "41.0"), ("line_a_twin", "103.0", "40.0")]
    assert shares[key + ("U1:A",)] == (1.0097, 0.95)


@pytest.mark.parametrize("header, row, message", [
    (",".join(stage.NEEDED + inductance.TWIN_COLUMNS[:3]), ROWS[0].rsplit(",", 1)[0], "no column inductance_slew"),
    (HEADER, ROWS[0].replace("41.0", "x"), "'x' in twin_slew_ps is not a number"),
    (HEADER, ROWS[0].replace("1.005", "0"), "inductance_delay_share 0 is not a positive number"),
    (HEADER, ROWS[0].rsplit(",", 1)[0], "the row has no inductance_slew_share"),
])
def test_garbled_rlc_reference_fails(tmp_path, header, row, message):
    path = tmp_path / "reference_rlc.csv"
    path.write_text(f"{header}\n{row}\n")

    with pytest.raises(StageError, match=message):
        inductance.read_reference(path)


# the gate

def error(model_ps, ngspice_ps, node="U1:A", quantity="delay"):
    return NodeError(node, "sink", quantity, model_ps * 1e-12, ngspice_ps * 1e-12)


def entry(driver, net, delay_model_ps, split="rlc_heldout", output_edge="fall", slew_model_ps=50.0):
    key = (driver, "A", "fall", "", "25", net)
    errors = [error(delay_model_ps, 100.0, "U0:X"), error(slew_model_ps, 50.0, "U0:X", "slew")]
    return stage.Evaluated(key, split, "rlc", "far", output_edge, None, 1e-13, None, False, None, errors, {})


def gate_nets(kit):
    return reference.with_twins(reference.committed(kit, CASES / kit.name, reference.RLC_SPLITS))


def full_entries(kit, driver, miss_on=None):
    """A group of every held-out line under every arc of the driver, the one on miss_on 6% late."""
    found = []
    for key in sorted(stage.needed_groups(kit, gate_nets(kit), "rlc_heldout", ("rlc",), drivers=[driver])):
        late = 106.0 if key[5] == miss_on else 101.0
        item = stage.Evaluated(key, "rlc_heldout", "rlc", "far", "fall", None, 1e-13, None, False, None,
                               [error(late, 100.0, "U0:X"), error(50.0, 50.0, "U0:X", "slew")], {})
        found.append(item)
    return found


def test_rlc_arc_that_misses_must_be_listed_under_its_own_key():
    kit = kits.kit("sg13g2")
    entries = full_entries(kit, "sg13g2_buf_16", "sg13g2_rlc_heldout_6006")
    prefix = "kozeff:stage-model:rlc:"

    problems = inductance.gate_problems(kit, entries, {}, gate_nets(kit), prefix, ["sg13g2_buf_16"])
    # the RC gate's row of the same arc does not claim it
    rc_row = {"kozeff:stage-model:sg13g2_buf_16:A:fall": "misses on held-out nets"}

    assert problems == ["sg13g2_buf_16:A:fall misses the stage bound on held-out RLC lines and is not listed as "
                        "kozeff:stage-model:rlc:sg13g2_buf_16:A:fall"]
    assert inductance.gate_problems(kit, entries, rc_row, gate_nets(kit), prefix, ["sg13g2_buf_16"]) == problems
    assert inductance.gate_problems(kit, entries, {f"{prefix}sg13g2_buf_16:A:fall": "misses on RLC lines"},
                                    gate_nets(kit), prefix, ["sg13g2_buf_16"]) == []


def test_listed_rlc_arc_that_passes_must_go():
    kit = kits.kit("sg13g2")
    listed = {"kozeff:stage-model:rlc:sg13g2_buf_16:A:fall": "misses on RLC lines"}

    problems = inductance.gate_problems(kit, full_entries(kit, "sg13g2_buf_16"), listed, gate_nets(kit),
                                        "kozeff:stage-model:rlc:", ["sg13g2_buf_16"])

    assert problems == ["sg13g2_buf_16:A:fall is within the stage bound on held-out RLC lines; remove "
                        "kozeff:stage-model:rlc:sg13g2_buf_16:A:fall"]


def test_rlc_gate_names_the_groups_it_lacks_and_a_run_without_rows():
    kit = kits.kit("sg13g2")
    entries = full_entries(kit, "sg13g2_buf_16")[1:]

    problems = inductance.gate_problems(kit, entries, {}, gate_nets(kit), "kozeff:stage-model:rlc:",
                                        ["sg13g2_buf_16"])
    every = inductance.gate_problems(kit, entries, {}, gate_nets(kit), "kozeff:stage-model:rlc:")

    assert problems == ["the RLC reference table lacks 1 held-out groups that the RLC gate needs, the first "
                        + " ".join(full_entries(kit, "sg13g2_buf_16")[0].key)]
    assert every[0].startswith("the RLC reference table lacks") and not every[0].startswith(problems[0][:32])
    assert inductance.gate_problems(kit, [], {}, gate_nets(kit), "kozeff:stage-model:rlc:", ["sg13g2_buf_16"])[0] \
        == "no held-out RLC rows in the RLC reference table, so the RLC gate did not run"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rlc_gate_judges_held_out_lines_only(order):
    entries = [entry("buf", "line_a", 103.0), entry("buf", "line_b", 106.0)]
    entries = [entries[index] for index in order] + [entry("buf", "line_c", 120.0, split="rlc_tuning"),
                                                     entry("buf", "line_d", 130.0, split="heldout")]

    verdicts = {verdict.quantity: verdict for verdict in inductance.judge(entries)}

    assert verdicts["delay"].where[5] == "line_b" and verdicts["delay"].groups == 2
    assert inductance.miss_lines(inductance.judge(entries), "kozeff:stage-model:rlc:")[0].startswith(
        "kozeff:stage-model:rlc:buf:A:fall misses 5% or 2 ps on held-out RLC lines: worst delay +6.00%")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_twins_are_reported_beside_their_lines(order):
    lines = [entry("buf", "line_a", 103.0), entry("buf", "line_b", 104.0)]
    twins = [entry("buf", "line_a_twin", 100.5), entry("buf", "line_b_twin", 99.0)]

    found = inductance.twin_lines([lines[index] for index in order], [twins[index] for index in order])

    assert found[0].startswith("rlc_heldout buf delay: lines worst delay +4.00%")
    assert "; twins worst delay -1.00%" in found[0] and "line_b_twin" in found[0]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_largest_inductance_share_is_the_farthest_from_one(order):
    lines = [entry("buf", "line_a", 100.0), entry("buf", "line_b", 100.0)]
    items = [(("buf", "A", "fall", "", "25", "line_a", "U0:X"), (1.03, 0.995)),
             (("buf", "A", "fall", "", "25", "line_b", "U1:A"), (0.96, 1.01)),
             (("buf", "A", "fall", "", "25", "line_c", "U1:A"), (0.5, 1.5))]
    shares = dict(items[index] for index in order)

    found = inductance.share_worst(shares, lines)

    assert found[("buf", "delay")] == (0.96, ("buf", "A", "fall", "", "25", "line_b"), "U1:A")
    assert found[("buf", "slew")][0] == 1.01


@pytest.mark.parametrize("key, named", [
    ("kozeff:stage-model:rlc:sg13g2_inv_1:A:rise", "sg13g2_inv_1, which is not a driver"),
    ("kozeff:stage-model:rlc:sg13g2_buf_16:A", "sg13g2_buf_16:A, which is not of the form DRIVER:PIN:EDGE"),
    ("kozeff:stage-model:rlc:sg13g2_buf_16:B:fall", "sg13g2_buf_16:B:fall, which is not an input pin (A)"),
])
def test_rlc_row_naming_what_the_gate_does_not_run_is_refused_by_name(key, named):
    kit = kits.kit("sg13g2")
    listed = {**pending.check(PENDING.read_text()), key: "misses on held-out RLC lines"}

    problems = stage.open_row_problems(kit, listed, reference.committed(kit, CASES / kit.name))

    assert len(problems) == 1 and problems[0].startswith(f"{key} names {named}")


def test_rlc_rows_are_of_their_own_kind_at_their_own_corner():
    kit = kits.kit("sky130")
    listed = {"kozeff:stage-model:rlc:sky130_fd_sc_hd__buf_16:A:fall": "misses on RLC lines",
              "kozeff:stage-model:ss_100C_1v60:rlc:sky130_fd_sc_hd__buf_16:A:rise": "misses on RLC lines",
              "kozeff:stage-model:sky130_fd_sc_hd__buf_16:A:fall": "misses on held-out nets"}

    assert stage.stage_rows(kit, listed) == [
        ("kozeff:stage-model:rlc:sky130_fd_sc_hd__buf_16:A:fall", "rlc", "sky130_fd_sc_hd__buf_16:A:fall"),
        ("kozeff:stage-model:sky130_fd_sc_hd__buf_16:A:fall", "arc", "sky130_fd_sc_hd__buf_16:A:fall")]
    assert [kind for _, kind, _ in stage.stage_rows(kit, listed, "kozeff:stage-model:ss_100C_1v60:")] == ["rlc"]
    assert inductance.prefix_of(kit, kit.corner("ss_100C_1v60")) == "kozeff:stage-model:ss_100C_1v60:rlc:"


# the table

def test_rlc_table_carries_the_inductance_the_poles_and_the_share():
    kit = kits.kit("sg13g2")
    thevenin = ceff.Thevenin(60.0, 1e-12, 50e-12)
    responses = {"U0:X": ceff.NodeResponse("U0:X", 100e-12, 50e-12, 1, "pole in the right half plane", (-5e10,)),
                 "U1:A": ceff.NodeResponse("U1:A", 104e-12, 38e-12, 2, "", (-4e10 + 7e10j, -4e10 - 7e10j))}
    line = stage.Evaluated(("buf", "A", "fall", "", "25", "line_a"), "rlc_heldout", "rlc", "far", "fall",
                           pimodel.RlcPi(45e-15, 10.6, 0.73e-9, 228e-15), 2.8e-13, ceff.CeffResult(2.6e-13, thevenin, 3),
                           False, (100e-12, 50e-12), [error(104.0, 103.0), error(38.0, 39.0, quantity="slew")],
                           responses)
    twin = stage.Evaluated(("buf", "A", "fall", "", "25", "line_a_twin"), "rlc_heldout", "rlc", "far", "fall",
                           pimodel.Pi(45e-15, 10.6, 228e-15), 2.8e-13, ceff.CeffResult(2.6e-13, thevenin, 3), False,
                           (100e-12, 50e-12), [error(104.0, 103.0)], responses)
    shares = {("buf", "A", "fall", "", "25", "line_a", "U1:A"): (1.01, 0.95)}

    lines = inductance.csv_lines(kit, kit.corner(), [line, twin], shares)
    rows = [dict(zip(lines[0].split(","), text.split(","))) for text in lines[1:]]

    assert tuple(lines[0].split(",")) == inductance.COLUMNS
    assert [(row["net"], row["quantity"], row["pi_l_nh"], row["inductance_share"]) for row in rows] == [
        ("line_a", "delay", "0.73", "1.010000"), ("line_a", "slew", "0.73", "0.950000"), ("line_a_twin", "delay", "", "")]
    assert (rows[0]["pole_1_per_ns"], rows[0]["pole_1_imag_per_ns"], rows[0]["pole_2_imag_per_ns"]) == ("-40", "70",
                                                                                                         "-70")


def test_data_set_withholds_a_listed_rlc_arc_on_its_lines_only():
    columns = inductance.COLUMNS
    base = dict.fromkeys(columns, "1")
    base.update(driver="buf", pin="A", input_edge="fall", state="", input_slew_ps="25", node="U1:A",
                output_edge="fall", pi_l_nh="0.73", inductance_share="0.95")
    table = [dict(base, net=net, quantity=quantity) for net in ("line_a", "line_a_twin")
             for quantity in ("delay", "slew")]
    withheld = dataset.rlc_withheld_by({"kozeff:stage-model:rlc:buf:A:fall": "misses on RLC lines"})

    rows = dataset.rlc_stage_rows(table, set(), withheld)

    assert all(len(row) == len(dataset.COLUMNS["stage.csv"]) for row in rows)
    named = [dict(zip(dataset.COLUMNS["stage.csv"], row)) for row in rows]
    assert [(row["net"], row["kozeff_delay_ps"], row["pending_row"]) for row in named] == [
        ("line_a", "", "kozeff:stage-model:rlc:buf:A:fall"), ("line_a_twin", "1", "")]
    with pytest.raises(dataset.DataError, match="pole_1_per_ns"):
        dataset.rlc_stage_rows([table[0], dict(table[1], pole_1_per_ns="2")], set())


def test_layers_of_an_rlc_line_leave_out_its_return_layer():
    tree = section(5.0, 1e-9, 1e-12)
    tree.notes = ["family rlc, TopMetal2 2.000 um wide, 3000 um in 60 sections, 0.4997 nH/mm over TopMetal1 3.0000 um "
                  "below, seed 5001, rlc_tuning"]
    net = reference.Net(tree, "rlc_tuning", "rlc", "far", Path("line.spef"))

    row = dict(zip(dataset.COLUMNS["nets.csv"], dataset.net_rows(kits.kit("sg13g2"), TableLibrary(), [net])[0]))

    assert row["layers"] == "TopMetal2"
    assert float(row["wire_inductance_nh"]) == pytest.approx(1.0) and float(row["l_pi_nh"]) > 0


def test_moments_of_an_rlc_line_keep_their_complex_pair():
    net = reference.Net(section(5.0, 1e-9, 1e-12), "rlc_tuning", "rlc", "far", Path("line.spef"))

    row = dict(zip(dataset.COLUMNS["moments.csv"], dataset.moment_rows(TableLibrary(), [net])[0]))

    assert row["fit_order"] == "2" and row["fallback"] == ""
    assert float(row["pole_1_imag_per_ns"]) == -float(row["pole_2_imag_per_ns"]) != 0
    assert float(row["pole_1_per_ns"]) < 0


# the second simulation

def with_pi(near, resistance, inductance_, far, rd):
    thevenin = ceff.Thevenin(rd, 0.0, 50e-12)
    return stage.Evaluated(("buf", "A", "fall", "", "25", "line"), "rlc_tuning", "rlc", "far", "fall",
                           pimodel.RlcPi(near, resistance, inductance_, far), 0.0, ceff.CeffResult(0.0, thevenin, 1),
                           False, None, [], {})


def test_overshoot_of_the_rlc_pi_against_integration():
    group = with_pi(45e-15, 10.6, 0.73e-9, 228e-15, 30.0)
    times = np.linspace(0.0, 2e-9, 20001)
    # the step response is the ramp response's slope
    far = np.gradient(integrated(group.pi, 30.0, times)[:, 1], times)

    assert inductance.overshoot(group) == pytest.approx(far.max() - 1, rel=1e-3)
    assert inductance.overshoot(with_pi(45e-15, 10.6, 0.73e-9, 228e-15, 400.0)) == 0.0


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_underdamped_group_overshoots_the_most(order):
    groups = [with_pi(45e-15, 10.6, 0.73e-9, 228e-15, rd) for rd in (30.0, 50.0, 400.0)]
    for group, name in zip(groups, ("line_a", "line_b", "line_c")):
        group.key = group.key[:5] + (name,)

    assert inductance.underdamped_group([groups[index] for index in order]).key[5] == "line_a"
    assert inductance.underdamped_group([groups[2]]) is None


def test_check_lines_hold_each_node_to_one_percent():
    model = ceff.NodeResponse("U1:A", 100.99e-12, 50e-12, 2, "", (-1e10 + 1e10j, -1e10 - 1e10j))
    late = ceff.NodeResponse("U1:A", 101.01e-12, 50e-12, 2, "", (-1e10 + 1e10j, -1e10 - 1e10j))

    assert "within 1%" in inductance.check_lines([("U1:A", model, 100e-12, 50e-12)])[0]
    assert "MISSES 1%" in inductance.check_lines([("U1:A", late, 100e-12, 50e-12)])[0]


# OpenSTA on lines and twins

def timed_row(net, node, delay_ps, ngspice_ps, calculator="dmp_ceff_elmore"):
    key = ("buf", "A", "fall", "", "25", net)
    return (calculator, key, node, "sink", delay_ps * 1e-12, 30e-12, ngspice_ps * 1e-12, 30e-12, {})


def test_opensta_on_a_line_and_its_twin():
    timed = [timed_row("line_a", "U1:A", 100.0, 98.0), timed_row("line_a_twin", "U1:A", 100.0, 99.0)]
    shares = {("buf", "A", "fall", "", "25", "line_a", "U1:A"): (0.9899, 1.0)}

    delay, slew = (sta.describe_inductive(row) for row in sta.inductive_summary(timed, shares, inductance.twin_name))

    assert "OpenSTA on the lines +2.04% at worst" in delay and "on the twins +1.01%" in delay
    assert "equal on 1 rows, whose inductance share it misses, at most 0.9899" in delay
    assert "+0.000% apart at most" in slew


def test_opensta_on_a_broken_line_differs_from_its_twin():
    timed = [timed_row("line_a", "U1:A", 60.0, 98.0), timed_row("line_a_twin", "U1:A", 100.0, 99.0)]
    shares = {("buf", "A", "fall", "", "25", "line_a", "U1:A"): (0.9899, 1.0)}

    delay = sta.describe_inductive(sta.inductive_summary(timed, shares, inductance.twin_name)[0])

    assert "-40.000% apart at most" in delay and delay.endswith("equal on no row")


def test_opensta_line_without_its_twin_fails():
    with pytest.raises(sta.StaError, match="not its twin"):
        sta.inductive_summary([timed_row("line_a", "U1:A", 100.0, 98.0)],
                              {("buf", "A", "fall", "", "25", "line_a", "U1:A"): (1.0, 1.0)}, inductance.twin_name)


# the stage step without an RLC reference

@pytest.mark.parametrize("corner, sample, failing", [
    ("tt_025C_1v80", True, True),
    ("tt_025C_1v80", False, True),
    ("ss_100C_1v60", False, True),
    ("ss_100C_1v60", True, False),
])
def test_stage_without_an_rlc_reference_fails_except_on_ci_sample_at_a_later_corner(tmp_path, monkeypatch, corner,
                                                                                    sample, failing):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    kit = kits.kit("sky130")
    said = []

    problems = cli.rlc_stage(kit, kit.corner(corner), None, {}, SimpleNamespace(ci_sample=sample, doc=False), 1,
                             said.append)

    assert bool(problems) is failing
    if failing:
        assert problems == [f"missing build/reference/sky130/{corner}/reference_rlc.csv, so the RLC gate did not run "
                            f"at {corner}; run python -m kozeff reference first"]
    else:
        assert said == [f"CI's sample at {corner} runs no RLC reference, so the RLC gate was not run here; make stage "
                        f"runs it at every corner"]


def test_opensta_pairs_that_fail_alone_are_named(monkeypatch, tmp_path):
    def run(library, requests, calculator, folder):
        if any(request[1] == "broken_top" for request in requests):
            raise sta.StaError("OpenSTA exited with -11 under arnoldi at row 1: no message")
        return {str(row[0]): {} for request in requests for row in request[3]}
    monkeypatch.setattr(sta, "run_dcalc", run)
    requests = [("a.v", "good_top", "a.spef", [(0,)]), ("b.v", "broken_top", "b.spef", [(1,)]),
                ("c.v", "other_top", "c.spef", [(2,)])]

    found, failures = sta.run_dcalc_pairs("lib", requests, "arnoldi", tmp_path)

    assert sorted(found) == ["0", "2"]
    assert failures == [("broken_top", "OpenSTA exited with -11 under arnoldi at row 1: no message")]
    assert sta.run_dcalc_pairs("lib", requests[:1], "arnoldi", tmp_path) == ({"0": {}}, [])
