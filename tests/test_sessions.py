import dataclasses
import math
import os
import signal
import threading
from pathlib import Path

import pytest

from kozeff import benches, characterise, kits, spice


# the nor of each kit, a first run and one of the other input into a heavy load
NOR2 = {"sg13g2": ("sg13g2_nor2_1", 50e-12, 10e-15, 300e-12, 200e-15),
        "asap7": ("NOR2x1_ASAP7_75t_R", 20e-12, 2e-15, 80e-12, 40e-15)}


def nor2_runs(kit, corner):
    name, slew, load, other_slew, other_load = NOR2[kit.name]
    cell = characterise.cells_of(kit, corner, [name])[0]
    arc = cell.arcs[0]
    first = characterise.arc_run(kit, corner, cell, arc, arc.states[0], "rise", slew, load, 2e3)
    other = characterise.arc_run(kit, corner, cell, cell.arcs[1], cell.arcs[1].states[0], "fall", other_slew,
                                 other_load, 2e3)
    return cell, first, other


@pytest.mark.ngspice
@pytest.mark.parametrize("name", sorted(NOR2))
def test_result_does_not_depend_on_the_runs_before_it(tmp_path, name):
    kit = kits.kit(name)
    corner = kit.corner()
    cell, first, other = nor2_runs(kit, corner)
    deck = benches.bench(kit, corner, cell)
    again = dataclasses.replace(first, name=first.name + ".again")

    # the other run switches the other input into a heavy load; the repeat must not see that
    with spice.Simulator(kit, tmp_path, workers=1) as simulator:
        before, _, after = simulator.run(deck, [first, other, again])

    assert before.values == after.values
    assert (before.accepted, before.rejected) == (after.accepted, after.rejected)


@pytest.mark.ngspice
def test_altered_run_equals_the_deck_written_with_its_values(tmp_path):
    kit = kits.kit("sg13g2")
    corner = kit.corner()
    cell, first, other = nor2_runs(kit, corner)
    deck = benches.bench(kit, corner, cell)
    literal = benches.bench(kit, corner, cell)
    for device, value in first.alters.items():
        if device.startswith("@"):
            name = device[1:].split("[")[0].lower()
            text = " ".join(spice.number(item) for item in value)
            literal.body = "\n".join(line if not line.lower().startswith(name + " ") else
                                     line[:line.index("pwl(")] + f"pwl({text})" for line in literal.body.splitlines())
        else:
            literal.body = "\n".join(line if not line.lower().startswith(device.lower() + " ") else
                                     line.rsplit(" ", 1)[0] + f" {spice.number(value)}"
                                     for line in literal.body.splitlines())
    literal.name += "_literal"
    literal.devices = {}
    plain = dataclasses.replace(first, alters={})
    assert literal.body != deck.body

    with spice.Simulator(kit, tmp_path, workers=1) as simulator:
        _, altered = simulator.run(deck, [other, first])
        written, = simulator.run(literal, [plain])

    assert altered.values == pytest.approx(written.values, rel=1e-9, abs=1e-21)
    assert altered.accepted == written.accepted


# failing decks

RC = "vin a 0 pulse(0 1 0 10p 10p 1n 2n)\nr1 a b 1k\nc1 b 0 1p\n"
CROSSING = "meas tran t_b when v(b)=0.5 cross=1"


def bounded(work, seconds=60):
    """work() in a thread of its own, so a session that stops answering fails the test instead of holding CI."""
    outcome = {}

    def call():
        try:
            outcome["value"] = work()
        except Exception as problem:
            outcome["error"] = problem

    thread = threading.Thread(target=call, daemon=True)
    thread.start()
    thread.join(seconds)
    stuck = thread.is_alive()
    if stuck:
        # the test's own ngspice processes are ended, so the waiting thread and pytest can finish
        for pid in ngspice_children():
            os.kill(pid, signal.SIGKILL)
        thread.join(seconds)
    assert not stuck, f"ngspice gave no answer in {seconds} s"
    return outcome


def ngspice_children():
    found = []
    for folder in Path("/proc").iterdir():
        try:
            fields = (folder / "stat").read_text().rsplit(")", 1)[1].split()
            name = (folder / "comm").read_text().strip()
        except (OSError, IndexError):
            continue
        if int(fields[1]) == os.getpid() and name == "ngspice":
            found.append(int(folder.name))
    return found


def simulate(tmp_path, body, measures, expect=("t_b",)):
    kit = kits.kit("sky130")
    bench = spice.Bench("probe", kit, kit.corner(), f"* probe\n@PARAMETERS@\n{body}.end\n", {})
    run = spice.Run("probe.case", {}, 2e-9, 1e-11, measures, expect)

    def work():
        with spice.Simulator(kit, tmp_path, workers=1) as simulator:
            return simulator.run(bench, [run])

    return bounded(work)


@pytest.mark.ngspice
@pytest.mark.parametrize("body, measures, message", [
    # ngspice asks whether to run anyway and repeats the question for every line that is not y or n
    (RC.replace("r1 a b 1k", "r1 a b {nowhere*2}"), [CROSSING], "undefined parameter [nowhere]"),
    (RC + "x1 a b nosuch\n", [CROSSING], "unknown subckt"),
    (RC + ".subckt pair p q r\nr1 p q 1k\n.ends\nx1 a b pair\n", [CROSSING], "too few parameters for subcircuit"),
    (".include /nowhere/gone.sp\n" + RC, [CROSSING], "could not find include file /nowhere/gone.sp"),
    (RC, ["meas tran t_b when v(nowhere)=0.5 cross=1"], "no such vector as 'v(nowhere)'"),
    (RC.replace("c1 b 0 1p", "c1 b c 1p\nc2 c 0 1p"), [CROSSING], "singular matrix"),
    (RC + "vtwo a 0 2\n", [CROSSING], "singular matrix"),
    ("vin a 0 pulse(0 1 0 1f 1f 1n 2n)\nb1 b 0 v=v(a)>0.5?1e6*exp(1e3*v(b)):0\nr1 a b 1k\nc1 b 0 1p\n"
     "d1 b 0 stiff\n.model stiff d is=1e-30 n=0.01\n", [CROSSING], "timestep too small"),
    (RC, ["while 1", CROSSING], "without its prompt"),
], ids=["undefined-parameter", "unknown-subcircuit", "port-count", "missing-include", "missing-node", "floating-node", "parallel-sources",
        "timestep-too-small", "control-block"])
def test_failing_deck_fails_at_once_by_name(tmp_path, body, measures, message):
    outcome = simulate(tmp_path, body, measures)

    assert isinstance(outcome.get("error"), spice.RunFailed), outcome
    assert outcome["error"].run == "probe.case"
    assert message in str(outcome["error"]).lower()


@pytest.mark.ngspice
def test_run_longer_than_the_pipes_completes(tmp_path):
    # about 200 kB of commands, with as much echoed back, is more than both pipes hold
    padding = ["echo " + "x" * 200] * 1000

    outcome = simulate(tmp_path, RC, padding + [CROSSING])

    assert "error" not in outcome, outcome.get("error")
    assert outcome["value"][0].values["t_b"] == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.02, abs=0)


@pytest.mark.ngspice
def test_failed_run_is_followed_by_a_new_session(tmp_path):
    kit = kits.kit("sky130")
    bench = spice.Bench("probe", kit, kit.corner(), f"* probe\n@PARAMETERS@\n{RC}.end\n", {})
    failing = spice.Run("probe.failing", {}, 2e-9, 1e-11, ["meas tran t_b when v(nowhere)=0.5 cross=1"], ("t_b",))
    passing = spice.Run("probe.passing", {}, 2e-9, 1e-11, [CROSSING], ("t_b",))

    def work():
        with spice.Simulator(kit, tmp_path, workers=1) as simulator:
            with pytest.raises(spice.RunFailed, match="probe.failing"):
                simulator.run(bench, [failing])
            result, = simulator.run(bench, [passing])
            return result, simulator.report.sessions

    outcome = bounded(work)

    assert "error" not in outcome, outcome.get("error")
    result, sessions = outcome["value"]
    assert result.values["t_b"] > 0
    assert sessions == 2
