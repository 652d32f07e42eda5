import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kozeff import kits, spef
from kozeff.sta import StaError, classify, net_problems, read_check, read_rows, read_units, unparsed

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build/lib/sky130/tt_025C_1v80/kozeff_sky130_tt_025C_1v80.lib"
CASE = sorted((ROOT / "tests/cases/sky130/tuning").glob("*.spef"))[0]

# wire capacitance of the section below, in farads
WIRE = 68.315e-15


def section(wire="0.068315-0.068315", unannotated=("U1_A2", "U1_B1", "in", "U1/Y", "U2/Y"), partial=True):
    lines = [
        "Net n1",
        " Pin capacitance: 0.013033-0.013067",
        f" Wire capacitance: {wire}",
        " Total capacitance: 0.081347-0.081382",
        " Number of drivers: 1",
        " Number of loads: 2",
        " Number of pins: 3",
        "",
        "Driver pins",
        " U0/X output (sky130_fd_sc_hd__buf_8)",
        "",
        "Load pins",
        " U1/A input (sky130_fd_sc_hd__clkinv_4) 0.008986-0.008990",
        " U2/A1 input (sky130_fd_sc_hd__a21oi_2) 0.004047-0.004077",
        "",
        f"Found {len(unannotated)} unannotated drivers.",
        *(f" {name}" for name in unannotated),
    ]
    if partial:
        lines.append("Found 0 partially unannotated drivers.")
    return "\n".join(lines) + "\n"


def output(*sections):
    text = "kozeff: library build/lib/kozeff_sky130_tt_025C_1v80.lib\n"
    for body in sections:
        text += "kozeff: net n1_top\n" + body
    return text + "kozeff: end\n"


def picofarads(farads):
    return f"{farads * 1e12:.6f}"


# output lines

def test_clean_output():
    names = ("U1_A2", "U1_B1", "U2_A2", "U2_B1", "in", "side1", "side2", "U1/Y", "U2/Y")

    assert classify(output(section(unannotated=names))) == []


@pytest.mark.parametrize("line", [
    "Warning: n1.spef line 12, pin U7:A not found.",
    "Error: n1.v line 3, module sky130_fd_sc_hd__buf_9 not found.",
    "Segmentation fault",
])
def test_unexpected_line(line):
    text = output(section()).replace("Driver pins\n", f"Driver pins\n{line}\n")

    assert classify(text) == [line]


# one net's report

def test_clean_section():
    assert net_problems(section(), "U0/X", WIRE) == []


def test_unannotated_driver():
    problems = net_problems(section(unannotated=("in", "U0/X", "U1/Y")), "U0/X", WIRE)

    assert problems == ["driver U0/X has no parasitics"]


@pytest.mark.parametrize("factor", [1.002, 0.998])
def test_wire_capacitance_off(factor):
    value = picofarads(WIRE * factor)

    problems = net_problems(section(wire=f"{value}-{value}"), "U0/X", WIRE)

    assert len(problems) == 2
    assert all(problem.startswith("wire capacitance") for problem in problems)


@pytest.mark.parametrize("factor", [1.0005, 0.9995])
def test_wire_capacitance_within(factor):
    value = picofarads(WIRE * factor)

    assert net_problems(section(wire=f"{value}-{value}"), "U0/X", WIRE) == []
    assert net_problems(section(wire=value), "U0/X", WIRE) == []


@pytest.mark.parametrize("wire", [f"0.068315-{picofarads(WIRE * 1.002)}", f"{picofarads(WIRE * 0.998)}-0.068315"],
                         ids=["fall end", "rise end"])
def test_wire_capacitance_range_end_off(wire):
    problems = net_problems(section(wire=wire), "U0/X", WIRE)

    assert len(problems) == 1
    assert problems[0].startswith("wire capacitance")


def test_partial_annotation_missing():
    assert net_problems(section(partial=False), "U0/X", WIRE) == ["partially annotated drivers"]


# opensta runs

def built_library():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is not built; run make libraries")
    return LIBRARY


def case(path=CASE):
    name = CASE.stem
    total = spef.read(CASE).total_capacitance
    return CASE.with_suffix(".v"), path, f"{name}_top", name, "U0/X", total


def test_sta_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(StaError, match="sta is not on PATH"):
        read_check(LIBRARY, [case()], tmp_path / "sta")


def test_library_missing(tmp_path):
    library = tmp_path / "absent.lib"

    with pytest.raises(StaError, match=f"missing {library}"):
        read_check(library, [case()], tmp_path / "sta")


def test_spef_missing(tmp_path):
    path = tmp_path / "absent.spef"

    with pytest.raises(StaError, match=f"missing {path}"):
        read_check(built_library(), [case(path)], tmp_path / "sta")


def edited_case(tmp_path):
    # raise the first capacitor by 1 fF, well beyond the tolerance on a net of tens of femtofarads
    lines = CASE.read_text().splitlines()
    position = lines.index("*CAP") + 1
    number, node, value = lines[position].split()
    lines[position] = f"{number} {node} {float(value) + 1.0:.10g}"
    path = tmp_path / CASE.name
    path.write_text("\n".join(lines) + "\n")
    return case(path)


def test_committed_net_reads(tmp_path):
    assert read_check(built_library(), [case()], tmp_path / "sta") == 1
    assert "kozeff: end" in (tmp_path / "sta/read_nets.log").read_text()


def test_edited_capacitance_fails(tmp_path):
    with pytest.raises(StaError, match="wire capacitance"):
        read_check(built_library(), [edited_case(tmp_path)], tmp_path / "sta")


def test_every_section_is_checked(tmp_path):
    # the read-nets command passes the same top module once per driver, so each entry needs its own section
    with pytest.raises(StaError, match="wire capacitance"):
        read_check(built_library(), [edited_case(tmp_path), case()], tmp_path / "sta")


# per-state timing groups in OpenSTA

STATE_DELAYS = {(("A1", 0), ("A2", 0)): 100e-12, (("A1", 0), ("A2", 1)): 300e-12, (("A1", 1), ("A2", 0)): 200e-12}


def state_library(path, order):
    from kozeff import characterise, liberty

    slews, loads = (1e-11, 1e-10), (1e-15, 1e-14)

    def tables(delay):
        values = np.full((2, 2), delay)
        return {"cell_rise": values, "rise_transition": values / 2, "cell_fall": values * 0.9,
                "fall_transition": values / 2}

    timings = [liberty.TimingModel("A1", "negative_unate", None, None, tables(50e-12)),
               liberty.TimingModel("A2", "negative_unate", None, None, tables(60e-12))]
    for state in order:
        timings.append(liberty.TimingModel("B1", "negative_unate", *characterise.when(state),
                                           tables(STATE_DELAYS[state])))
    cell = liberty.CellModel("aoi", 5.0, (("VPWR", "primary_power"), ("VGND", "primary_ground")),
                             (("A1", 1e-15, 1e-15), ("A2", 1e-15, 1e-15), ("B1", 1e-15, 1e-15)), "Y",
                             "!((A1&A2)|B1)", slews, loads, timings)
    liberty.write(liberty.LibraryModel("states", "typ", 1.8, 25.0, {"VPWR": "vdd", "VGND": "gnd"}, [cell],
                                       kits.THRESHOLDS_2080), path)


def arrival(tmp_path, order, case=None):
    state_library(tmp_path / "states.lib", order)
    (tmp_path / "top.v").write_text("module top (A1, A2, B1, Y);\n  input A1, A2, B1;\n  output Y;\n"
                                    "  aoi u1 (.A1(A1), .A2(A2), .B1(B1), .Y(Y));\nendmodule\n")
    lines = ["read_liberty states.lib", "read_verilog top.v", "link_design top",
             "set_input_transition 0.05 [all_inputs]", "set_load 0.005 [get_ports Y]"]
    lines += [f"set_case_analysis {value} [get_ports {pin}]" for pin, value in (case or ())]
    lines += ["report_checks -unconstrained -from [get_ports B1] -to [get_ports Y] -rise_to [get_ports Y] -digits 4",
              "report_edges -from u1/B1 -to u1/Y"]
    (tmp_path / "run.tcl").write_text("\n".join(lines) + "\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True,
                             text=True, stdin=subprocess.DEVNULL)
    text = process.stdout + process.stderr
    assert process.returncode == 0 and "Warning" not in text and "Error" not in text, text
    found = re.search(r"^\s*([\d.]+)\s+data arrival time$", text, re.M)
    assert found, text
    return float(found[1]) * 1e-9, text.count("Disabled by constant")


@pytest.mark.parametrize("order", [list(STATE_DELAYS), list(reversed(STATE_DELAYS))])
def test_opensta_times_the_slowest_state_without_case_analysis(tmp_path, order):
    delay, disabled = arrival(tmp_path, order)

    assert delay == pytest.approx(300e-12, rel=1e-6, abs=0)
    assert disabled == 0


@pytest.mark.parametrize("state", list(STATE_DELAYS))
def test_case_analysis_leaves_only_that_state_enabled(tmp_path, state):
    delay, disabled = arrival(tmp_path, list(STATE_DELAYS), case=state)

    assert delay == pytest.approx(STATE_DELAYS[state], rel=1e-6, abs=0)
    assert disabled == 2


# report_dcalc runs

UNITS_TEXT = " time 1ns\n capacitance 1pF\n resistance 1kohm\n voltage 1v\n"
ROW_TEXT = """kozeff: row 7
B1 -> Y combinational
  Disabled by constant
  Condition: A1*!A2
  ^ -> v 0.21:0.21
B1 -> Y combinational
  Condition: !A1*A2
  ^ -> v 0.21:0.21
kozeff: dcalc
B1 ^ -> Y v
Pi model C2=0.02120 Rpi=0.69662 C1=0.12980, Ceff=0.10741
Delay = 0.21010
Slew = 0.23495
Driver waveform slew = 0.33766
B1 ^ -> Y v
Pi model C2=0.02120 Rpi=0.69662 C1=0.12980, Ceff=0.10500
Delay = 0.20000
Slew = 0.22000
Driver waveform slew = 0.32000
kozeff: timed
kozeff: pin U0/Y 0.210100 0.337660
kozeff: pin U1/A 0.250000 0.350000
kozeff: end 7
"""


def test_dcalc_report_is_read_in_seconds_farads_and_ohms():
    rows = read_rows(ROW_TEXT, read_units(UNITS_TEXT))
    row = rows["7"]

    assert row["groups"] == 2 and row["enabled"] == [1]
    group, edge, block = row["blocks"][1]
    assert (group, edge) == (1, "^ -> v")
    assert block["ceff"] == pytest.approx(105.0e-15, rel=1e-6, abs=0) and block["rpi"] == pytest.approx(696.62)
    assert block["delay"] == pytest.approx(200e-12, rel=1e-6, abs=0)
    assert block["waveform_slew"] == pytest.approx(320e-12, rel=1e-6, abs=0)
    assert row["pins"]["U1/A"] == (pytest.approx(250e-12, rel=1e-6, abs=0), pytest.approx(350e-12, rel=1e-6, abs=0))


def test_dcalc_report_with_a_missing_field_is_refused():
    with pytest.raises(StaError, match="row 7: report has no B1 \\^ -> Y v slew"):
        read_rows(ROW_TEXT.replace("Slew = 0.22000\n", ""), read_units(UNITS_TEXT))


def test_dcalc_report_with_an_unknown_unit_is_refused():
    with pytest.raises(StaError, match="unknown time unit '1us'"):
        read_units(UNITS_TEXT.replace("1ns", "1us"))


@pytest.mark.parametrize("text, message", [
    (ROW_TEXT.replace("kozeff: pin U1/A 0.250000 0.350000", "kozeff: pin U1/A 0.25"), "cannot read the timed line"),
    (ROW_TEXT.replace("kozeff: timed\n", ""), "cut short"),
])
def test_dcalc_report_with_a_truncated_line_is_refused(text, message):
    with pytest.raises(StaError, match=message):
        read_rows(text, read_units(UNITS_TEXT))


def test_dcalc_report_lines_that_are_not_expected_are_found():
    text = ROW_TEXT + "Warning: t.tcl line 3, pin U9/A not found.\n"

    assert unparsed(text) == ["Warning: t.tcl line 3, pin U9/A not found."]


@pytest.mark.ngspice
def test_opensta_pi_model_equals_kozeff_on_one_net(tmp_path):
    from kozeff import characterise, kits, liberty, nets, pimodel, stage
    from kozeff import sta

    kit = kits.kit("sg13g2")
    corner = kit.corner()
    library_path = ROOT / "build" / "lib" / kit.name / corner.name / f"{characterise.library_name(kit, corner)}.lib"
    library = liberty.Library(library_path)
    path = ROOT / "tests/cases/sg13g2/tuning/sg13g2_tuning_tree_far_1003.spef"
    tree = spef.read(path)
    net = type("Net", (), {"tree": tree, "split": "tuning"})()
    key = ("sg13g2_buf_4", "A", "rise", "", "100", tree.name)
    requests, numbers = sta.peer_requests(kit, {key: []}, {tree.name: net}, tmp_path)
    found = sta.run_dcalc(library_path, requests, "dmp_ceff_elmore", tmp_path)
    block, _ = sta.peer_values(0, found, *numbers[0])
    paired = nets.with_driver(tree, kit.driver("sg13g2_buf_4"))
    loads = {sink.node: library.capacitance(sink.cell, sink.pin, "rise") for sink in paired.sinks}
    ours = pimodel.reduce(paired, loads=loads)

    assert block["c2"] == pytest.approx(ours.near, rel=0.01, abs=0)
    assert block["c1"] == pytest.approx(ours.far, rel=0.01, abs=0)
    assert block["rpi"] == pytest.approx(ours.resistance, rel=0.01)


def test_edges_that_case_analysis_disables_are_expected_lines():
    assert unparsed("S -> X combinational\n  Disabled by constant\n  Condition: A0*!A1\n  ^ -> v 0.50:0.50 disabled\n") == []



@pytest.mark.parametrize("reason", ["constraint", "constraint, constant"])
def test_a_group_disabled_by_a_constraint_is_not_enabled(reason):
    text = ROW_TEXT.replace("combinational\n  Condition: !A1*A2", f"combinational\n  Disabled by {reason}\n  Condition: !A1*A2")

    assert unparsed(text) == []
    assert read_rows(text, read_units(UNITS_TEXT))["7"]["enabled"] == []


def test_an_unknown_reason_for_a_disabled_group_is_found():
    text = ROW_TEXT.replace("combinational\n  Condition: !A1*A2", "combinational\n  Disabled by loop\n  Condition: !A1*A2")

    assert unparsed(text) == ["  Disabled by loop"]

def test_dcalc_blocks_that_do_not_follow_the_edges_are_refused():
    text = ROW_TEXT.replace("B1 ^ -> Y v\nPi model C2=0.02120 Rpi=0.69662 C1=0.12980, Ceff=0.10500",
                            "B1 v -> Y ^\nPi model C2=0.02120 Rpi=0.69662 C1=0.12980, Ceff=0.10500")

    with pytest.raises(StaError, match="do not follow"):
        read_rows(text, read_units(UNITS_TEXT))


# rows in one session

def session_rows(tmp_path, kit_name, keys, net_name):
    from kozeff import kits, sta
    from built import library_of

    kit = kits.kit(kit_name)
    tree = spef.read(ROOT / "tests/cases" / kit_name / "tuning" / f"{net_name}.spef")
    net = type("Net", (), {"tree": tree, "split": "tuning"})()
    requests, numbers = sta.peer_requests(kit, {key: [] for key in keys}, {tree.name: net}, tmp_path)
    found = sta.run_dcalc(library_of(kit), requests, "dmp_ceff_elmore", tmp_path)
    return {numbers[int(row)][0]: values for row, values in found.items()}


@pytest.mark.parametrize("kit_name, net_name, first, second", [
    ("sg13g2", "sg13g2_tuning_tree_far_1003", ("sg13g2_nor2_1", "A", "rise", "B=0", "400"),
     ("sg13g2_nor2_1", "B", "rise", "A=0", "25")),
    ("sky130", "sky130_tuning_tree_far_1003", ("sky130_fd_sc_hd__a21oi_2", "A1", "rise", "A2=1 B1=0", "320"),
     ("sky130_fd_sc_hd__a21oi_2", "B1", "rise", "A1=1 A2=0", "20")),
], ids=["sg13g2_nor2_1", "sky130_fd_sc_hd__a21oi_2"])
def test_a_row_does_not_depend_on_the_row_before(tmp_path, kit_name, net_name, first, second):
    # the first row's input pin is a side pin of the second, and its slow edge must not reach the second row
    together = session_rows(tmp_path / "together", kit_name, [first + (net_name,), second + (net_name,)], net_name)
    alone = session_rows(tmp_path / "alone", kit_name, [second + (net_name,)], net_name)

    assert together[second + (net_name,)]["pins"] == alone[second + (net_name,)]["pins"]


# one cell on a lumped load, through the rows' own script

def lumped_rows(folder, library, cell, inputs, output, rows, load, extra=()):
    """report_dcalc rows (id, input pin, cases, slew, output edge) of one cell whose output port carries a load."""
    from kozeff import sta

    folder.mkdir(parents=True, exist_ok=True)
    connections = ", ".join(f".{pin}({pin})" for pin in [*inputs, output])
    (folder / "top.v").write_text(f"module top ({', '.join([*inputs, output])});\n  input {', '.join(inputs)};\n"
                                  f"  output {output};\n  {cell} u1 ({connections});\nendmodule\n")
    lines = [f"source {{{sta.TCL / 'dcalc.tcl'}}}", f"read_liberty {{{library}}}", "report_units",
             "read_verilog top.v", "link_design top", f"set_load {load / 1e-12:.9g} [get_ports {output}]", *extra]
    for row, pin, cases, slew, edge in rows:
        case_text = " ".join(f"{name} {value}" for name, value in cases)
        lines.append(f"kozeff_row {row} {pin} u1/{pin} u1/{output} {{{case_text}}} {slew / 1e-9:.9g} {edge} {{}}")
    (folder / "run.tcl").write_text("\n".join(lines) + "\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder, capture_output=True,
                             text=True, stdin=subprocess.DEVNULL)
    text = process.stdout + process.stderr
    assert process.returncode == 0 and unparsed(text) == [], text
    return read_rows(text, read_units(text))


def enabled_block(row, edge):
    blocks = [block for group, found, block in row["blocks"] if group in row["enabled"] and found == edge]
    assert len(row["enabled"]) == 1 and len(blocks) == 1
    return blocks[0]


# an arc with several when groups

WHEN_SLEWS = {(("A1", 0), ("A2", 0)): 40e-12, (("A1", 0), ("A2", 1)): 400e-12, (("A1", 1), ("A2", 0)): 100e-12}
CORNERS = np.array([[1.0, 1.3], [1.6, 2.1]])


def when_library(path, order):
    from kozeff import characterise, liberty

    def tables(delay, slew):
        return {"cell_rise": CORNERS * delay, "rise_transition": CORNERS * slew, "cell_fall": CORNERS * delay * 0.9,
                "fall_transition": CORNERS * slew * 0.9}

    # the side arcs are the slowest of all, so any slew they pass on stands out
    timings = [liberty.TimingModel("A1", "negative_unate", None, None, tables(50e-12, 800e-12)),
               liberty.TimingModel("A2", "negative_unate", None, None, tables(60e-12, 900e-12))]
    for state in order:
        timings.append(liberty.TimingModel("B1", "negative_unate", *characterise.when(state),
                                           tables(2 * WHEN_SLEWS[state], WHEN_SLEWS[state])))
    cell = liberty.CellModel("aoi", 5.0, (("VPWR", "primary_power"), ("VGND", "primary_ground")),
                             (("A1", 1e-15, 1e-15), ("A2", 1e-15, 1e-15), ("B1", 1e-15, 1e-15)), "Y",
                             "!((A1&A2)|B1)", (1e-11, 1e-10), (1e-15, 1e-14), timings)
    liberty.write(liberty.LibraryModel("whens", "typ", 1.8, 25.0, {"VPWR": "vdd", "VGND": "gnd"}, [cell],
                                       kits.THRESHOLDS_2080), path)
    return path


def when_row(tmp_path, order, state, extra=()):
    library = when_library(tmp_path / "whens.lib", order)
    rows = [(1, "A2", (("A1", 1), ("B1", 0)), 400e-12, "rise"), (2, "B1", state, 50e-12, "rise")]
    return lumped_rows(tmp_path, library, "aoi", ("A1", "A2", "B1"), "Y", rows, 5e-15, extra)["2"]


@pytest.mark.parametrize("order", [list(WHEN_SLEWS), list(reversed(WHEN_SLEWS))], ids=["forward", "reversed"])
@pytest.mark.parametrize("state", list(WHEN_SLEWS), ids=["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"])
def test_opensta_times_the_slowest_groups_slew_under_case_analysis(tmp_path, order, state):
    row = when_row(tmp_path, order, state)
    own = enabled_block(row, "v -> ^")
    every = [block["slew"] for _, edge, block in row["blocks"] if edge == "v -> ^"]
    arrival, slew = row["pins"]["u1/Y"]

    assert own["waveform_slew"] == pytest.approx(own["slew"], abs=1e-15)
    assert arrival == pytest.approx(own["delay"], abs=1e-15)
    assert slew == pytest.approx(max(every), abs=1e-15)
    assert (slew > own["slew"] * 1.5) == (WHEN_SLEWS[state] != max(WHEN_SLEWS.values()))


MUX_SLEWS = {(("A0", 1), ("A1", 0)): ("negative_unate", 100e-12), (("A0", 0), ("A1", 1)): ("positive_unate", 300e-12)}


@pytest.mark.parametrize("state", list(MUX_SLEWS), ids=["A0=1 A1=0", "A0=0 A1=1"])
def test_the_other_groups_opposite_edge_counts_too(tmp_path, state):
    # a rising select gives a falling output in one state and a rising one in the other, so the slew of the
    # disabled group's falling select reaches the same output edge
    from kozeff import characterise, liberty

    timings = []
    for group, (sense, value) in MUX_SLEWS.items():
        timings.append(liberty.TimingModel("S", sense, *characterise.when(group), {
            "cell_rise": CORNERS * 2 * value, "rise_transition": CORNERS * value,
            "cell_fall": CORNERS * 1.8 * value, "fall_transition": CORNERS * 0.9 * value}))
    cell = liberty.CellModel("mux", 5.0, (("VPWR", "primary_power"), ("VGND", "primary_ground")),
                             (("A0", 1e-15, 1e-15), ("A1", 1e-15, 1e-15), ("S", 1e-15, 1e-15)), "X",
                             "(!S&A0)|(S&A1)", (1e-11, 1e-10), (1e-15, 1e-14), timings)
    library = liberty.write(liberty.LibraryModel("mux", "typ", 1.8, 25.0, {"VPWR": "vdd", "VGND": "gnd"}, [cell],
                                                 kits.THRESHOLDS_2080), tmp_path / "mux.lib")
    sense = MUX_SLEWS[state][0]
    edge = "^ -> v" if sense == "negative_unate" else "^ -> ^"
    row = lumped_rows(tmp_path, library, "mux", ("A0", "A1", "S"), "X",
                      [(1, "S", state, 50e-12, "fall" if sense == "negative_unate" else "rise")], 5e-15)["1"]
    own = enabled_block(row, edge)
    other = [block["slew"] for group, found, block in row["blocks"]
             if group not in row["enabled"] and found[-1] == edge[-1]]

    assert len(other) == 1
    assert row["pins"]["u1/X"][0] == pytest.approx(own["delay"], abs=1e-15)
    assert row["pins"]["u1/X"][1] == pytest.approx(max(own["slew"], other[0]), abs=1e-15)
    assert (other[0] > own["slew"]) == (sense == "negative_unate")

@pytest.mark.parametrize("state", list(WHEN_SLEWS), ids=["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"])
def test_disabling_the_other_groups_edges_leaves_the_groups_own_slew(tmp_path, state):
    condition = "*".join(pin if value else f"!{pin}" for pin, value in state)
    extra = [f"set_case_analysis {value} [get_ports {pin}]" for pin, value in state]
    extra += ["foreach edge [get_timing_edges -from u1/B1 -to u1/Y] {",
              f"  if {{![string match {{* {condition}}} [get_property $edge full_name]]}} {{",
              "    set_disable_timing $edge", "  }",
              "}"]
    row = when_row(tmp_path, list(WHEN_SLEWS), state, extra)
    own = enabled_block(row, "v -> ^")

    assert row["pins"]["u1/Y"][1] == pytest.approx(own["slew"], abs=1e-15)


# table values off the grid

def hand_interpolation(table, slew, load):
    # bilinear, written out on the last interval of both indices
    s0, s1 = table.slews[-2:]
    c0, c1 = table.loads[-2:]
    u, v = (slew - s0) / (s1 - s0), (load - c0) / (c1 - c0)
    (v00, v01), (v10, v11) = table.values[-2:, -2:]
    return (1 - u) * (1 - v) * v00 + (1 - u) * v * v01 + u * (1 - v) * v10 + u * v * v11


def test_opensta_table_values_off_the_grid_equal_a_hand_interpolation(tmp_path):
    from kozeff import kits, liberty
    from built import library_of

    path = library_of(kits.kit("sg13g2"))
    library = liberty.Library(path)
    tables = {name: library.table("sg13g2_buf_4", "X", "A", name)
              for name in ("cell_rise", "rise_transition", "cell_fall")}
    delay = tables["cell_rise"]
    slew = delay.slews[-2] + 0.3 * (delay.slews[-1] - delay.slews[-2])
    load = delay.loads[-2] + 0.6 * (delay.loads[-1] - delay.loads[-2])
    hand = {name: hand_interpolation(table, slew, load) for name, table in tables.items()}

    row = lumped_rows(tmp_path, path, "sg13g2_buf_4", ("A",), "X", [(1, "A", (), slew, "rise")], load)["1"]
    block = enabled_block(row, "^ -> ^")

    assert len(set(delay.values[-2:, -2:].flat)) == 4
    assert abs(hand["cell_fall"] / hand["cell_rise"] - 1) > 0.01
    assert block["delay"] == pytest.approx(hand["cell_rise"], rel=1e-3, abs=0)
    assert block["slew"] == pytest.approx(hand["rise_transition"], rel=1e-3, abs=0)


# the summary's driver waveform slew

def comparison(role, slew, waveform=None, split="heldout"):
    block = {"delay": 1e-10, "slew": slew} | ({"waveform_slew": waveform} if waveform is not None else {})
    key = ("sg13g2_nor2_1", "B", "rise", "A=0", "25", "net")
    return ("dmp_ceff_elmore", key, "n1", role, split, 1e-10, slew, 1e-10, 1e-10, 1e-10, 1e-10, None, block, None)


@pytest.mark.parametrize("waveforms", [(1.1e-10, 0.7e-10), (0.7e-10, 1.1e-10)], ids=["smaller last", "larger last"])
def test_summary_gives_the_waveform_slew_beside_the_timed_slew(waveforms):
    from kozeff.sta import peer_summary

    rows = peer_summary([comparison("driver", 2e-10, waveform) for waveform in waveforms]
                        + [comparison("driver", 2e-10), comparison("sink", 2e-10, 5e-10),
                           comparison("driver", 9e-10, 9e-10, split="tuning")])
    found = {(role, quantity): (count, peer, waveform) for _, _, role, quantity, _, count, peer, _, waveform in rows}

    assert found[("driver", "slew")][:2] == (3, (pytest.approx(100.0), pytest.approx(100.0)))
    assert found[("driver", "slew")][2] == (2, pytest.approx(-10.0), pytest.approx(-30.0))
    assert found[("driver", "delay")][2] is None and found[("sink", "slew")][2] is None


# ccs_ceff rows

CCS_ROW_TEXT = """kozeff: row 3
A -> X combinational
  ^ -> ^ 0.16:0.16
  v -> v 0.14:0.14
kozeff: ccs
ccs_dcalc: sg13g2_buf_4 ^
ccs_dcalc: sg13g2_buf_4 v
delay_calc: CCS failed - load delay threshold crossing
kozeff: timed
kozeff: pin U0/X 0.161102 0.113540
kozeff: pin U1/A 0.188912 0.142846
kozeff: end 3
"""


def test_ccs_row_is_read():
    row = read_rows(CCS_ROW_TEXT, read_units(UNITS_TEXT))["3"]

    assert unparsed(CCS_ROW_TEXT) == []
    assert row["ccs"] == [("sg13g2_buf_4", "rise"), ("sg13g2_buf_4", "fall")] and row["ccs_failures"] == 1
    assert row["blocks"] == [] and row["enabled"] == [0]
    assert row["pins"]["U0/X"] == (pytest.approx(161.102e-12, rel=1e-6, abs=0),
                                   pytest.approx(113.54e-12, rel=1e-6, abs=0))


@pytest.mark.parametrize("line", ["ccs_dcalc: sg13g2_buf_4", "ccs_dcalc: sg13g2_buf_4 ^ 0.161",
                                  "delay_calc: CCS failed - no output waveforms"])
def test_a_garbled_ccs_line_is_refused(line):
    text = CCS_ROW_TEXT.replace("ccs_dcalc: sg13g2_buf_4 v", line)

    assert unparsed(text) == [line]
    with pytest.raises(StaError, match="cannot read the CCS line"):
        read_rows(text, read_units(UNITS_TEXT))


def test_a_row_with_both_report_forms_is_refused():
    text = CCS_ROW_TEXT.replace("kozeff: ccs\n", "kozeff: dcalc\nkozeff: ccs\n")

    with pytest.raises(StaError, match="row 3: the report holds both"):
        read_rows(text, read_units(UNITS_TEXT))


def ccs_row_values(text, output_edge):
    from kozeff import sta

    tree = spef.RCTree("n1", spef.Pin("U0", "X", "sg13g2_buf_4"), [spef.Pin("U1", "A", "sg13g2_inv_1")],
                       [("U0:X", "U1:A", 10.0)], {"U0:X": 1e-15, "U1:A": 1e-15})
    key = ("sg13g2_buf_4", "A", output_edge, "", "100", "n1")
    return sta.peer_values(3, read_rows(text, read_units(UNITS_TEXT)), key, output_edge, output_edge, tree)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_ccs_row_is_on_the_ccs_path_only_with_the_drivers_line_for_its_edge(edge):
    # the driver's line of the other edge and another cell's line of this edge are not enough
    mark = "^" if edge == "rise" else "v"
    text = CCS_ROW_TEXT.replace(f"ccs_dcalc: sg13g2_buf_4 {mark}\n", f"ccs_dcalc: sg13g2_inv_1 {mark}\n")
    block, nodes = ccs_row_values(CCS_ROW_TEXT, edge)

    assert block == {"ccs_path": True, "ccs_failures": 1} and nodes[1][4] == pytest.approx(27.81e-12, rel=1e-6, abs=0)
    assert ccs_row_values(text, edge)[0] == {"ccs_path": False, "ccs_failures": 1}


# ccs_ceff on a built library

PI_SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE ""
*VENDOR "kozeff"
*PROGRAM "kozeff"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
out O

*D_NET out {total:.6f}

*CONN
*P out O
*I U0:{output} O *D {cell}

*CAP
1 U0:{output} {half:.6f}
2 out {half:.6f}

*RES
1 U0:{output} out 1

*END
"""


def pi_load_rows(folder, library, calculator, cell, output, slew, load):
    """The timed rows (1 rising, 2 falling) of a one-input cell driving a port through two halves of a load
    joined by 1 ohm. ccs_ceff falls back to dmp_ceff_elmore on a load without parasitics, so the load is a
    SPEF net that is lumped in all but name."""
    from kozeff import sta

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(f"module top (in, out);\n  input in;\n  output out;\n"
                                  f"  {cell} U0 (.A(in), .{output}(out));\nendmodule\n")
    (folder / "top.spef").write_text(PI_SPEF.format(total=load * 1e15, half=load * 0.5e15, cell=cell, output=output))
    rows = [(number, "in", "U0/A", f"U0/{output}", [], slew, edge, []) for number, edge in ((1, "rise"), (2, "fall"))]
    return sta.run_dcalc(library, [(folder / "top.v", "top", folder / "top.spef", rows)], calculator, folder)


def scaled_library(source, target, group, factor):
    """A copy of the library with the values of every group of one kind (receiver tables or current vectors)
    multiplied by factor."""
    pattern = {"receiver": r"receiver_capacitance[12]_(?:rise|fall) \([^)]*\) \{[^}]*\}",
               "vector": r"vector \(ccs_vector\) \{[^}]*\}"}[group]

    def scale(match):
        return re.sub(r'values \("([^"]*)"\)', lambda values: 'values ("' + ", ".join(
            f"{float(value) * factor:.6g}" for value in values[1].split(",")) + '")', match[0])

    text, count = re.subn(pattern, scale, Path(source).read_text())
    assert count > 10
    Path(target).write_text(text)
    return Path(target)


def grid_point(library, cell, output):
    # a point of the vectors' own grid that is also an index point of the NLDM tables, inside both ranges
    vectors = library.current_vectors(cell, output, "A", "rise")
    table = library.table(cell, output, "A", "cell_rise")
    slews = sorted({vector.slew for vector in vectors} & set(table.slews))
    loads = sorted({vector.load for vector in vectors} & set(table.loads))
    return slews[len(slews) // 2], loads[len(loads) // 2]


def test_ccs_ceff_on_a_lumped_load_at_a_grid_point_gives_the_tables_values(tmp_path):
    from kozeff import kits, liberty
    from built import library_of

    path = library_of(kits.kit("sg13g2"))
    library = liberty.Library(path)
    slew, load = grid_point(library, "sg13g2_buf_4", "X")
    expected = {edge: tuple(library.table("sg13g2_buf_4", "X", "A", name).lookup(slew, load)[0]
                            for name in (f"cell_{edge}", f"{edge}_transition"))
                for edge in ("rise", "fall")}

    found = pi_load_rows(tmp_path, path, "ccs_ceff", "sg13g2_buf_4", "X", slew, load)

    # rise and fall differ enough that an exchange of the two edges' vectors shows
    assert abs(expected["rise"][0] / expected["fall"][0] - 1) > 0.04
    for row, edge in (("1", "rise"), ("2", "fall")):
        assert ("sg13g2_buf_4", edge) in found[row]["ccs"]
        delay, timed_slew = found[row]["pins"]["U0/X"]
        assert delay == pytest.approx(expected[edge][0], rel=0.02, abs=0)
        assert timed_slew == pytest.approx(expected[edge][1], rel=0.02, abs=0)


def test_ccs_ceff_reads_the_current_vectors(tmp_path):
    from kozeff import kits, liberty
    from built import library_of

    path = library_of(kits.kit("sg13g2"))
    slew, load = grid_point(liberty.Library(path), "sg13g2_buf_4", "X")
    doubled = scaled_library(path, tmp_path / "doubled.lib", "vector", 2.0)

    own = pi_load_rows(tmp_path / "own", path, "ccs_ceff", "sg13g2_buf_4", "X", slew, load)
    faster = pi_load_rows(tmp_path / "doubled", doubled, "ccs_ceff", "sg13g2_buf_4", "X", slew, load)

    # twice the current into the same load halves the slew
    for row in ("1", "2"):
        assert faster[row]["pins"]["U0/X"][1] / own[row]["pins"]["U0/X"][1] == pytest.approx(0.5, abs=0.1)
        assert faster[row]["pins"]["U0/X"][0] < 0.95 * own[row]["pins"]["U0/X"][0]


def started_at_the_rail(source, target):
    """A copy of the library in which every vector starts where its integrated output comes back through the
    rail it left, after the swing the other way; the current there is interpolated."""
    edge = None

    def cut(match):
        nonlocal edge
        if match[1]:
            edge = match[1]
            return match[0]
        body = match[2]
        times = np.array([float(value) for value in re.search(r'index_3 \("([^"]*)"', body)[1].split(",")])
        currents = np.array([float(value) for value in re.search(r'values \("([^"]*)"', body)[1].split(",")])
        moved = np.concatenate(([0.0], np.cumsum(np.diff(times) * (currents[:-1] + currents[1:]) / 2)))
        moved *= 1 if edge == "rise" else -1
        back = next(index for index in range(int(np.argmin(moved)), len(moved) - 1)
                    if moved[index] <= 0 < moved[index + 1])
        share = -moved[back] / (moved[back + 1] - moved[back])
        times = np.concatenate(([times[back] + share * (times[back + 1] - times[back])], times[back + 1:]))
        currents = np.concatenate(([currents[back] + share * (currents[back + 1] - currents[back])],
                                   currents[back + 1:]))
        body = re.sub(r'index_3 \("[^"]*"', 'index_3 ("' + ", ".join(f"{value:.10g}" for value in times) + '"', body)
        body = re.sub(r'values \("[^"]*"', 'values ("' + ", ".join(f"{value:.6g}" for value in currents) + '"', body)
        return f"vector (ccs_vector) {{{body}}}"

    pattern = r"output_current_(rise|fall) \(\)|vector \(ccs_vector\) \{([^}]*)\}"
    Path(target).write_text(re.sub(pattern, cut, Path(source).read_text()))
    return Path(target)


def test_prima_misreads_vectors_that_swing_the_other_way_first(tmp_path):
    # OpenSTA 3.1's prima looks the driver current up through the time at each output voltage from 0 V up,
    # which assumes an integrated vector that never turns back; kozeff's vectors keep the Miller swing, so the
    # day this fails, prima reads them and the results need saying so
    from kozeff import kits, liberty
    from built import library_of

    path = library_of(kits.kit("sg13g2"))
    library = liberty.Library(path)
    slew, load = grid_point(library, "sg13g2_buf_4", "X")
    expected = {edge: library.table("sg13g2_buf_4", "X", "A", f"cell_{edge}").lookup(slew, load)[0]
                for edge in ("rise", "fall")}
    cut = started_at_the_rail(path, tmp_path / "cut.lib")

    own = pi_load_rows(tmp_path / "own", path, "prima", "sg13g2_buf_4", "X", slew, load)
    started = pi_load_rows(tmp_path / "cut", cut, "prima", "sg13g2_buf_4", "X", slew, load)

    for row, edge in (("1", "rise"), ("2", "fall")):
        assert own[row]["pins"]["U0/X"][0] < 0
        assert started[row]["pins"]["U0/X"][0] == pytest.approx(expected[edge], rel=0.03, abs=0)


@pytest.mark.parametrize("calculator", ["ccs_ceff", "prima"])
def test_opensta_does_not_read_the_receiver_tables(tmp_path, calculator):
    # OpenSTA 3.1 loads the sinks with their Liberty pin capacitance under every calculator; the day this
    # fails, the receiver tables reach OpenSTA's figures and the results need saying so
    from kozeff import kits, sta
    from built import library_of

    kit = kits.kit("sg13g2")
    path = library_of(kit)
    tripled = scaled_library(path, tmp_path / "tripled.lib", "receiver", 3.0)
    tree = spef.read(ROOT / "tests/cases/sg13g2/tuning/sg13g2_tuning_tree_far_1003.spef")
    net = type("Net", (), {"tree": tree, "split": "tuning"})()
    key = ("sg13g2_nor2_1", "B", "rise", "A=0", "100", tree.name)
    found = {}
    for name, library in (("own", path), ("tripled", tripled)):
        requests, numbers = sta.peer_requests(kit, {key: []}, {tree.name: net}, tmp_path / name)
        found[name] = sta.run_dcalc(library, requests, calculator, tmp_path / name)["0"]["pins"]

    assert len(found["own"]) == 1 + len(tree.sinks)
    assert found["tripled"] == found["own"]


def test_a_run_that_stops_names_the_row_it_was_timing():
    from kozeff.sta import stopped_at

    rows = [(1, "in", "U0/A", "U0/X", [], 100e-12, "rise", []), (2, "side2", "U0/S", "U0/X", [("in", 0)], 400e-12,
                                                                  "fall", [])]
    requests = [("top.v", "n1_top", "n1.spef", rows)]

    assert stopped_at("kozeff: row 1\nkozeff: end 1\n", requests) == " at row 2 (n1_top, U0/S at 400 ps, output fall, in=0)"
    assert stopped_at("kozeff: row 1\n", requests) == " at row 1 (n1_top, U0/A at 100 ps, output rise)"
    assert stopped_at("kozeff: end 1\nkozeff: end 2\n", requests) == ""


@pytest.mark.parametrize("order", [(0.3, 2.0, 0.1), (0.1, 2.0, 0.3)], ids=["larger first", "smaller first"])
def test_ccs_summary_counts_the_rows_off_the_ccs_path(order):
    from kozeff.sta import ccs_lines

    def item(c2, on_path, role="driver", calculator="ccs_ceff"):
        key = ("sg13g2_buf_4", "A", "rise", "", "25", "net")
        return (calculator, key, "n1", role, "heldout", 1e-10, 1e-10, 1e-10, 1e-10, 1e-10, 1e-10, None,
                {"ccs_path": on_path, "ccs_failures": 0}, (c2, 100.0, 10.0, 5.0))

    comparisons = [item(c2, c2 > 1) for c2 in order] + [item(0.01, False, role="sink"),
                                                      item(0.01, False, calculator="prima")]

    assert ccs_lines(comparisons) == ["ccs_ceff sg13g2_buf_4: 1 of 3 rows on the CCS path, 2 on dmp_ceff_elmore "
                                      "(C2 0.1 fF to 0.3 fF); 0 with a failed load threshold crossing"]
