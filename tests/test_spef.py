import re
import subprocess
from pathlib import Path

import pytest

from kozeff import kits
from kozeff.spef import Pin, RCTree, SpefError, read, write

SKY130 = kits.kit("sky130")
LIBERTY = SKY130.path(SKY130.corner().shipped_liberty)
BUFFER = "sky130_fd_sc_hd__buf_8"
INVERTER = "sky130_fd_sc_hd__clkinv_4"


def branched():
    return RCTree(
        name="n1",
        driver=Pin("U0", "X", BUFFER),
        sinks=[Pin("U1", "A", INVERTER), Pin("U2", "A", INVERTER)],
        resistors=[
            ("U0:X", "n1:1", 12.5),
            ("n1:1", "n1:2", 30.123456789),
            ("n1:2", "U1:A", 4.125),
            ("n1:1", "n1:3", 61.0),
            ("n1:3", "U2:A", 7.7777777),
        ],
        capacitors={"n1:1": 1.2345678e-15, "n1:2": 2.5e-15, "U1:A": 0.75e-15, "n1:3": 3.3333333e-15, "U2:A": 1.1e-15},
        notes=["reference net for sky130 buf_8", "branch lengths are unequal"],
    )


def close(value, expected):
    return value == pytest.approx(expected, rel=1e-6, abs=0)


def inductive():
    """A line of two sections of R and L, with a branch to a second sink from the middle node."""
    return RCTree(
        name="n1",
        driver=Pin("U0", "X", BUFFER),
        sinks=[Pin("U1", "A", INVERTER), Pin("U2", "A", INVERTER)],
        resistors=[("U0:X", "n1:1", 2.5), ("n1:2", "n1:3", 2.5), ("n1:4", "U1:A", 0.1), ("n1:2", "U2:A", 0.1)],
        capacitors={"n1:2": 10e-15, "n1:4": 5e-15, "U1:A": 0.5e-15, "U2:A": 0.5e-15},
        inductors=[("n1:1", "n1:2", 0.025e-9), ("n1:3", "n1:4", 0.0125e-9)],
        notes=["two RLC sections"],
    )


# round trip

def test_round_trip(tmp_path):
    tree = branched()
    path = tmp_path / "n1.spef"

    text = write(tree, path)
    back = read(path)

    assert path.read_text() == text
    assert back.name == tree.name
    assert back.driver == tree.driver
    assert back.sinks == tree.sinks
    assert back.notes == tree.notes
    assert len(back.resistors) == len(tree.resistors)
    for (first, second, ohms), (expected_first, expected_second, expected) in zip(back.resistors, tree.resistors):
        assert (first, second) == (expected_first, expected_second)
        assert close(ohms, expected)
    assert back.capacitors.keys() == tree.capacitors.keys()
    for node, farads in tree.capacitors.items():
        assert close(back.capacitors[node], farads)
    assert write(back) == text


def test_round_trip_with_inductors(tmp_path):
    tree = inductive()
    path = tmp_path / "n1.spef"

    text = write(tree, path)
    back = read(path)

    lines = text.splitlines()
    assert lines[lines.index("*INDUC") + 1:lines.index("*END")] == ["1 n1:1 n1:2 2.5e-05", "2 n1:3 n1:4 1.25e-05"]
    assert lines.index("*RES") < lines.index("*INDUC")
    assert [(first, second) for first, second, _ in back.inductors] == [("n1:1", "n1:2"), ("n1:3", "n1:4")]
    for (_, _, henries), (_, _, expected) in zip(back.inductors, tree.inductors):
        assert close(henries, expected)
    assert back.nodes == tree.nodes
    assert write(back) == text


def test_net_without_inductors_has_no_inductance_section():
    assert "*INDUC" not in write(branched())


def test_inductor_in_millihenries(tmp_path):
    path = tmp_path / "net.spef"
    lines = edited("2 n1:1 U1:A 20", "2 n1:4 U1:A 20")
    lines = [("*L_UNIT 1 MH" if line == "*L_UNIT 1 UH" else line) for line in lines]
    lines = lines[:lines.index("*END")] + ["*INDUC", "1 n1:1 n1:4 2", "*END"]
    path.write_text("\n".join(lines) + "\n")

    tree = read(path)

    assert tree.inductors == [("n1:1", "n1:4", pytest.approx(2e-3, rel=1e-12))]
    assert tree.path_resistance("U1:A") == 10 + 20


def test_header():
    tree = branched()

    lines = write(tree).splitlines()

    assert lines[:3] == ["// reference net for sky130 buf_8", "// branch lengths are unequal", '*SPEF "IEEE 1481-1998"']
    for line in ['*DESIGN "n1"', '*DATE ""', '*VENDOR "kozeff"', '*DESIGN_FLOW "PIN_CAP NONE"', "*T_UNIT 1 PS",
                 "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 UH", f"*I U0:X O *D {BUFFER}",
                 f"*I U2:A I *D {INVERTER}", "1 n1:1 1.2345678", "5 n1:3 U2:A 7.7777777", "*END"]:
        assert line in lines
    total = [line for line in lines if line.startswith("*D_NET")]
    assert len(total) == 1
    assert close(float(total[0].split()[2]), tree.total_capacitance * 1e15)


def test_zero_capacitance_is_left_out():
    tree = branched()
    tree.capacitors["n1:2"] = 0.0

    capacitors = write(tree).split("*CAP\n")[1].split("\n\n")[0].splitlines()

    assert [line.split()[1] for line in capacitors] == ["n1:1", "U1:A", "n1:3", "U2:A"]
    assert [line.split()[0] for line in capacitors] == ["1", "2", "3", "4"]


@pytest.mark.parametrize("tree_edit, reason", [
    (lambda tree: tree.resistors.__setitem__(2, ("n1:2", "U1:A", 0.0)), "not positive"),
    (lambda tree: tree.capacitors.__setitem__("n1:2", -1e-15), "negative"),
    (lambda tree: tree.resistors.append(("U1:A", "U2:A", 5.0)), "loop"),
    (lambda tree: tree.resistors.append(("n1:7", "n1:8", 5.0)), "floating"),
    (lambda tree: tree.resistors.append(("n1:2", "U7:A", 5.0)), "neither a pin"),
], ids=["zero resistance", "negative capacitance", "loop", "floating", "unknown pin"])
def test_write_refuses(tree_edit, reason):
    tree = branched()
    tree_edit(tree)

    with pytest.raises(SpefError, match=reason):
        write(tree)


# units

UNITS_FILE = """\
*SPEF "IEEE 1481-1998"
*DESIGN "n1"
*DIVIDER /
*DELIMITER :
*T_UNIT {time}
*C_UNIT {capacitance}
*R_UNIT {resistance}

*D_NET n1 {cap}
*CONN
*I U0:X O *D sky130_fd_sc_hd__buf_8
*I U1:A I *D sky130_fd_sc_hd__clkinv_4
*CAP
1 U1:A {cap}
*RES
1 U0:X U1:A {res} // a trailing comment
*END
"""


@pytest.mark.parametrize("time, capacitance, resistance, cap, res, farads, ohms", [
    ("1 PS", "1 FF", "1 OHM", "2.5", "40", 2.5e-15, 40.0),
    ("1 NS", "1 PF", "1 KOHM", "0.0025", "0.04", 2.5e-15, 40.0),
    ("1 NS", "10 FF", "1 OHM", "0.25", "40", 2.5e-15, 40.0),
    ("1 ps", "1 pf", "1 kohm", "0.0025", "0.04", 2.5e-15, 40.0),
])
def test_units(tmp_path, time, capacitance, resistance, cap, res, farads, ohms):
    path = tmp_path / "units.spef"
    path.write_text(UNITS_FILE.format(time=time, capacitance=capacitance, resistance=resistance, cap=cap, res=res))

    tree = read(path)

    assert close(tree.capacitors["U1:A"], farads)
    assert close(tree.resistors[0][2], ohms)


# refusals

BASE = [
    '*SPEF "IEEE 1481-1998"',
    '*DESIGN "n1"',
    '*DATE ""',
    '*VENDOR "kozeff"',
    '*PROGRAM "kozeff"',
    '*VERSION "1"',
    '*DESIGN_FLOW "PIN_CAP NONE"',
    "*DIVIDER /",
    "*DELIMITER :",
    "*BUS_DELIMITER [ ]",
    "*T_UNIT 1 PS",
    "*C_UNIT 1 FF",
    "*R_UNIT 1 OHM",
    "*L_UNIT 1 UH",
    "",
    "*D_NET n1 4",
    "",
    "*CONN",
    f"*I U0:X O *D {BUFFER}",
    f"*I U1:A I *D {INVERTER}",
    f"*I U2:A I *D {INVERTER}",
    "",
    "*CAP",
    "1 n1:1 2",
    "2 U1:A 1",
    "3 U2:A 1",
    "",
    "*RES",
    "1 U0:X n1:1 10",
    "2 n1:1 U1:A 20",
    "3 n1:1 U2:A 30",
    "*END",
]


def edited(old, *new):
    """The base file with line old replaced by the new lines, or with them appended when old is None."""
    lines = list(BASE)
    if old is None:
        return lines + list(new)
    position = lines.index(old)
    return lines[:position] + list(new) + lines[position + 1:]


def after(old, *new):
    return edited(old, old, *new)


# each case: file lines, the line the message must name (None for a whole-file fault), reason
REFUSALS = {
    "loop": (after("3 n1:1 U2:A 30", "4 U1:A U2:A 5"), "4 U1:A U2:A 5", "closes a loop"),
    "parallel resistors": (after("3 n1:1 U2:A 30", "4 n1:1 U1:A 5"), "4 n1:1 U1:A 5", "closes a loop"),
    "self loop": (after("3 n1:1 U2:A 30", "4 n1:1 n1:1 5"), "4 n1:1 n1:1 5", "closes a loop"),
    "floating resistor": (after("3 n1:1 U2:A 30", "4 n1:7 n1:8 5"), "4 n1:7 n1:8 5", "n1:7 is floating"),
    "floating capacitor": (after("3 U2:A 1", "4 n1:9 1"), "4 n1:9 1", "n1:9 is floating"),
    "zero resistance": (edited("3 n1:1 U2:A 30", "3 n1:1 U2:A 0"), "3 n1:1 U2:A 0", "resistance 0 is not positive"),
    "negative resistance": (edited("3 n1:1 U2:A 30", "3 n1:1 U2:A -30"), "3 n1:1 U2:A -30",
                            "resistance -30 is not positive"),
    "zero capacitance": (edited("1 n1:1 2", "1 n1:1 0"), "1 n1:1 0", "capacitance 0 is not positive"),
    "negative capacitance": (edited("1 n1:1 2", "1 n1:1 -2"), "1 n1:1 -2", "capacitance -2 is not positive"),
    "not a number": (edited("1 n1:1 2", "1 n1:1 2fF"), "1 n1:1 2fF", "'2fF' is not a number"),
    "infinite resistance": (edited("3 n1:1 U2:A 30", "3 n1:1 U2:A inf"), "3 n1:1 U2:A inf", "not positive"),
    "unknown capacitance unit": (edited("*C_UNIT 1 FF", "*C_UNIT 1 XF"), "*C_UNIT 1 XF", "unknown capacitance unit XF"),
    "unknown resistance unit": (edited("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"), "*R_UNIT 1 MOHM",
                                "unknown resistance unit MOHM"),
    "unknown time unit": (edited("*T_UNIT 1 PS", "*T_UNIT 1 US"), "*T_UNIT 1 US", "unknown time unit US"),
    "missing capacitance unit": (edited("*C_UNIT 1 FF"), "*D_NET n1 4", r"no \*C_UNIT"),
    "no driver": (edited(f"*I U0:X O *D {BUFFER}", f"*I U0:X I *D {BUFFER}"), "*CONN", "no driver pin"),
    "two drivers": (edited(f"*I U2:A I *D {INVERTER}", f"*I U2:A O *D {INVERTER}"), f"*I U2:A O *D {INVERTER}",
                    "more than one driver pin"),
    "driver without resistor": (edited("1 U0:X n1:1 10"), f"*I U0:X O *D {BUFFER}",
                                "driver pin U0:X touches no resistor"),
    "sink without resistor": (after(f"*I U2:A I *D {INVERTER}", f"*I U3:A I *D {INVERTER}"), f"*I U3:A I *D {INVERTER}",
                              "sink U3:A is not reached"),
    "sink cut off": (edited("3 n1:1 U2:A 30"), f"*I U2:A I *D {INVERTER}", "sink U2:A is not reached"),
    "unknown pin": (edited("2 n1:1 U1:A 20", "2 n1:1 U5:A 20"), "2 n1:1 U5:A 20", "node U5:A is neither a pin"),
    "pin listed twice": (after(f"*I U2:A I *D {INVERTER}", f"*I U1:A I *D {INVERTER}"), f"*I U1:A I *D {INVERTER}",
                         "listed twice"),
    "second net": (edited(None, "*D_NET n2 1", "*END"), "*D_NET n2 1", r"more than one \*D_NET"),
    "coupling capacitor": (after("3 U2:A 1", "4 n1:1 n2:1 0.5"), "4 n1:1 n2:1 0.5", "coupling capacitor"),
    "short resistor entry": (edited("2 n1:1 U1:A 20", "2 n1:1 U1:A"), "2 n1:1 U1:A", r"cannot parse \*RES entry"),
    "unnumbered capacitor": (edited("1 n1:1 2", "n1:1 2"), "n1:1 2", r"cannot parse \*CAP entry"),
    "lettered capacitor": (edited("1 n1:1 2", "a n1:1 2"), "a n1:1 2", r"cannot parse \*CAP entry"),
    "number used twice": (edited("2 U1:A 1", "1 U1:A 1"), "1 U1:A 1", "numbered twice"),
    "connection without cell": (edited(f"*I U1:A I *D {INVERTER}", "*I U1:A I"), "*I U1:A I", "has no \\*D cell"),
    "garbled connection": (edited(f"*I U1:A I *D {INVERTER}", f"*I U1:A I *X {INVERTER}"), f"*I U1:A I *X {INVERTER}",
                           r"cannot parse \*CONN entry"),
    "port": (after(f"*I U2:A I *D {INVERTER}", "*P out O"), "*P out O", r"ports \(\*P\) are not supported"),
    "bidirectional pin": (edited(f"*I U1:A I *D {INVERTER}", f"*I U1:A B *D {INVERTER}"), f"*I U1:A B *D {INVERTER}",
                          "direction B is not supported"),
    "zero inductance": (after("3 n1:1 U2:A 30", "*INDUC", "1 n1:1 n1:4 0"), "1 n1:1 n1:4 0",
                        "inductance 0 is not positive"),
    "negative inductance": (after("3 n1:1 U2:A 30", "*INDUC", "1 n1:1 n1:4 -0.001"), "1 n1:1 n1:4 -0.001",
                            "inductance -0.001 is not positive"),
    "unknown inductance unit": (edited("*L_UNIT 1 UH", "*L_UNIT 1 NH"), "*L_UNIT 1 NH",
                                "unknown inductance unit NH"),
    "inductor without its unit": ([line for line in after("3 n1:1 U2:A 30", "*INDUC", "1 n1:1 n1:4 0.001")
                                   if line != "*L_UNIT 1 UH"], "1 n1:1 n1:4 0.001", r"without an \*L_UNIT"),
    "inductor that no resistor reaches": (after("3 n1:1 U2:A 30", "*INDUC", "1 n1:7 n1:8 0.001"), "1 n1:7 n1:8 0.001",
                                          "inductor node n1:7 is reached by no resistor path"),
    "inductor loop": (after("3 n1:1 U2:A 30", "*INDUC", "1 n1:1 U1:A 0.001"), "1 n1:1 U1:A 0.001",
                      "inductor n1:1 U1:A closes a loop"),
    "short inductor entry": (after("3 n1:1 U2:A 30", "*INDUC", "1 n1:1 n1:4"), "1 n1:1 n1:4",
                             r"cannot parse \*INDUC entry"),
    "line before sections": (edited("*CONN", "junk", "*CONN"), "junk", r"cannot parse line before \*CONN"),
    "unknown header": (after("*L_UNIT 1 UH", "*NAME_MAP"), "*NAME_MAP", "cannot parse header line"),
    "other delimiter": (edited("*DELIMITER :", "*DELIMITER ."), "*DELIMITER .", r"\*DELIMITER must be :"),
    "no spef line": (edited('*SPEF "IEEE 1481-1998"'), '*DESIGN "n1"', r"does not start with \*SPEF"),
    "text after end": (edited(None, "1 n1:1 U1:A 5"), "1 n1:1 U1:A 5", r"text after \*END"),
    "no net": (BASE[:15], None, r"no \*D_NET"),
    "no end": (edited("*END"), None, r"net n1 has no \*END"),
}


@pytest.mark.parametrize("lines, offending, reason", REFUSALS.values(), ids=REFUSALS.keys())
def test_refusal(tmp_path, lines, offending, reason):
    path = tmp_path / "net.spef"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(SpefError) as caught:
        read(path)

    message = str(caught.value)
    assert re.search(reason, message), message
    if offending is None:
        assert message.startswith(f"{path}: "), message
    else:
        line = len(lines) - lines[::-1].index(offending)
        assert message.startswith(f"{path}:{line}: "), message


def test_smallest_resistance_accepted(tmp_path):
    path = tmp_path / "net.spef"
    path.write_text("\n".join(edited("3 n1:1 U2:A 30", "3 n1:1 U2:A 1e-9")) + "\n")

    tree = read(path)
    write(tree, tmp_path / "again.spef")

    assert close(tree.resistors[2][2], 1e-9)
    assert close(read(tmp_path / "again.spef").resistors[2][2], 1e-9)


def test_smallest_capacitance_accepted(tmp_path):
    path = tmp_path / "net.spef"
    path.write_text("\n".join(edited("1 n1:1 2", "1 n1:1 1e-9")) + "\n")

    tree = read(path)
    write(tree, tmp_path / "again.spef")

    assert close(tree.capacitors["n1:1"], 1e-24)
    assert close(read(tmp_path / "again.spef").capacitors["n1:1"], 1e-24)


# walking

LONG = [("n1:1", "n1:2", 20.0), ("n1:2", "U1:A", 5.0)]
SHORT = [("n1:1", "U2:A", 100.0)]


def unequal(order):
    branches = LONG + SHORT if order == "long first" else SHORT + LONG
    return RCTree(
        name="n1",
        driver=Pin("U0", "X", BUFFER),
        sinks=[Pin("U1", "A", INVERTER), Pin("U2", "A", INVERTER)],
        resistors=[("U0:X", "n1:1", 10.0), *branches],
        capacitors={"n1:2": 1e-15, "U1:A": 2e-15, "U2:A": 3e-15},
    )


@pytest.mark.parametrize("order", ["long first", "short first"])
def test_parents(order):
    parents = unequal(order).parents()

    assert parents == {
        "U0:X": (None, 0.0),
        "n1:1": ("U0:X", 10.0),
        "n1:2": ("n1:1", 20.0),
        "U1:A": ("n1:2", 5.0),
        "U2:A": ("n1:1", 100.0),
    }
    order_seen = list(parents)
    for node, (parent, _) in parents.items():
        if parent is not None:
            assert order_seen.index(parent) < order_seen.index(node)


@pytest.mark.parametrize("order", ["long first", "short first"])
def test_children_and_adjacency(order):
    tree = unequal(order)

    children = tree.children()
    neighbours = tree.adjacency()

    assert {node: sorted(below) for node, below in children.items()} == {
        "U0:X": ["n1:1"], "n1:1": ["U2:A", "n1:2"], "n1:2": ["U1:A"], "U1:A": [], "U2:A": [],
    }
    assert sorted(neighbours["n1:1"]) == [("U0:X", 10.0), ("U2:A", 100.0), ("n1:2", 20.0)]
    assert neighbours["U1:A"] == [("n1:2", 5.0)]


@pytest.mark.parametrize("order", ["long first", "short first"])
def test_path_resistance(order):
    tree = unequal(order)

    assert tree.path_resistance("U0:X") == 0.0
    assert tree.path_resistance("n1:2") == 10.0 + 20.0
    assert tree.path_resistance("U1:A") == 10.0 + 20.0 + 5.0
    assert tree.path_resistance("U2:A") == 10.0 + 100.0
    with pytest.raises(SpefError, match="no node n1:9"):
        tree.path_resistance("n1:9")


def test_walk_crosses_inductors():
    tree = inductive()

    assert tree.path_resistance("U1:A") == 2.5 + 2.5 + 0.1
    assert tree.path_resistance("U2:A") == 2.5 + 0.1
    assert tree.parents()["n1:2"] == ("n1:1", 0.0)
    assert tree.total_inductance == pytest.approx(0.0375e-9, rel=1e-12)


def test_walk_refuses_loop():
    tree = unequal("long first")
    tree.resistors.append(("U1:A", "U2:A", 1.0))

    with pytest.raises(SpefError, match="loop"):
        tree.parents()


# opensta

VERILOG = """\
module top (in, out1, out2);
  input in;
  output out1, out2;
  wire n1;
  sky130_fd_sc_hd__buf_8 U0 (.A(in), .X(n1));
  sky130_fd_sc_hd__clkinv_4 U1 (.A(n1), .Y(out1));
  sky130_fd_sc_hd__clkinv_4 U2 (.A(n1), .Y(out2));
endmodule
"""


def test_opensta_reads_written_file(tmp_path):
    tree = branched()
    write(tree, tmp_path / "n1.spef")
    (tmp_path / "top.v").write_text(VERILOG)
    (tmp_path / "script.tcl").write_text(
        f"read_liberty {LIBERTY}\n"
        "read_verilog top.v\n"
        "link_design top\n"
        "read_spef n1.spef\n"
        "report_net -digits 6 n1\n"
        "report_parasitic_annotation -report_unannotated\n"
    )

    run = subprocess.run(["sta", "-no_init", "-exit", "script.tcl"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr

    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    assert " U0/X output (sky130_fd_sc_hd__buf_8)" in output
    assert " U1/A input (sky130_fd_sc_hd__clkinv_4)" in output
    assert " U2/A input (sky130_fd_sc_hd__clkinv_4)" in output

    # liberty capacitance is in pF
    wire = re.search(r"Wire capacitance: ([\d.]+)-([\d.]+)", output)
    assert wire, output
    assert float(wire.group(1)) == pytest.approx(tree.total_capacitance * 1e12, abs=2e-6)
    unannotated = output.split("unannotated drivers.")[1].split("Found")[0].split()
    assert "U0/X" not in unannotated


def test_opensta_reads_written_rlc_file_and_drops_its_inductors(tmp_path):
    write(inductive(), tmp_path / "n1.spef")
    (tmp_path / "top.v").write_text(VERILOG)
    (tmp_path / "script.tcl").write_text(
        f"read_liberty {LIBERTY}\n"
        "read_verilog top.v\n"
        "link_design top\n"
        "read_spef n1.spef\n"
        "report_net -digits 6 n1\n"
        "report_parasitic_annotation -report_unannotated\n"
    )

    run = subprocess.run(["sta", "-no_init", "-exit", "script.tcl"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr

    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    # OpenSTA parses *INDUC and keeps no inductor, so the net falls apart at each one
    assert "Found 1 partially unannotated drivers." in output, output
