import re
from pathlib import Path

import pytest

from kozeff import benches, characterise, kits, path, spef, spice
from kozeff.path import PathError, agrees

from built import library_of

ROOT = Path(__file__).resolve().parents[1]


# the 10% comparison

@pytest.mark.parametrize("opensta, expected", [
    (109.9e-12, True),
    (110.1e-12, False),
    (90.1e-12, True),
    (89.9e-12, False),
])
def test_agreement_at_the_bound(opensta, expected):
    assert agrees(opensta, 100e-12) is expected


@pytest.mark.parametrize("opensta, ngspice", [(100e-12, 0.0), (100e-12, -5e-12), (float("nan"), 100e-12)])
def test_agreement_needs_a_measured_delay(opensta, ngspice):
    with pytest.raises(PathError):
        agrees(opensta, ngspice)


# kozeff's own deck against the written one

@pytest.mark.parametrize("own, expected", [
    (101.9e-12, True),
    (102.1e-12, False),
    (98.1e-12, True),
    (97.9e-12, False),
])
def test_own_deck_agreement_at_the_bound(own, expected):
    assert agrees(own, 100e-12, path.OWN_BOUND) is expected


def outcome(deck, arrival=600e-12, delay=610e-12, own=611e-12):
    return path.Outcome("sg13g2", "typ_1p20V_25C", "fall", "rise", arrival, delay, 630e-12, deck, "",
                        Path("deck.sp"), 1.0, own)


def test_written_deck_passes_with_both_bounds_kept():
    assert path.problems(outcome(path.WRITTEN), {}) == []


def test_own_deck_off_by_more_than_two_percent_fails():
    found = path.problems(outcome(path.WRITTEN, own=625e-12), {})

    assert found == ["kozeff's own deck misses 2% of the written deck: 625.00 ps against 610.00 ps (+2.46%)"]


def test_own_deck_stands_in_only_while_the_tool_row_is_listed():
    stand_in = outcome(path.OWN, own=None)

    assert path.problems(stand_in, {path.TOOL_ROW: "tool: no deck"}) == []
    assert path.problems(stand_in, {}) == [
        f"kozeff's own deck stood in for write_path_spice, and {path.TOOL_ROW} is not listed"]
    assert not stand_in.own_passed


def test_listed_tool_row_fails_once_the_written_deck_serves():
    assert path.problems(outcome(path.WRITTEN), {path.TOOL_ROW: "tool: no deck"}) == [
        f"write_path_spice served the path; remove {path.TOOL_ROW}"]


def test_arrival_past_ten_percent_fails_the_written_deck():
    found = path.problems(outcome(path.WRITTEN, arrival=672e-12), {})

    assert found == ["the path delay misses 10%: OpenSTA 672.00 ps against ngspice 610.00 ps (+10.16%)"]


# the chain

def test_path_senses_follow_the_cell_functions():
    sky130 = path.chain_of(kits.kit("sky130"))
    sg13g2 = path.chain_of(kits.kit("sg13g2"))

    assert [sky130.end_edge(edge) for edge in ("rise", "fall")] == ["rise", "fall"]
    assert [sg13g2.end_edge(edge) for edge in ("rise", "fall")] == ["fall", "rise"]


def test_side_pins_sit_at_the_first_sensitising_state():
    sky130 = path.chain_of(kits.kit("sky130"))
    sg13g2 = path.chain_of(kits.kit("sg13g2"))

    assert sky130.sides == [("U2_A2", 1), ("U2_B1", 0)]
    assert sg13g2.sides == [("U1_A1", 0), ("U1_S", 0), ("U2_B", 0)]


def test_each_stage_net_ends_at_the_next_input():
    chain = path.build(kits.kit("sky130"))
    text = path.parasitics(chain)

    assert [[sink.node for sink in tree.sinks] for tree in chain.trees] == [["U2:A1"], ["U3:A"], ["U4:A"]]
    assert text.count("*SPEF") == 1
    assert re.findall(r"^\*D_NET (\S+)", text, re.M) == ["U1_X", "U2_Y", "U3_Y"]
    for tree in chain.trees:
        single = spef.write(tree)
        assert single[single.index("*D_NET"):] in text


# the measurement

def values(corner, input_edge, end_edge):
    """Measurements of a run whose input and end went as the edges say."""
    rails = {"rise": (0.0, corner.vdd), "fall": (corner.vdd, 0.0)}
    return {"t_in": 100e-12, "t_end": 700e-12,
            "v_in_start": rails[input_edge][0], "v_in_final": rails[input_edge][1],
            "v_end_start": rails[end_edge][0], "v_end_final": rails[end_edge][1]}


def test_inverted_end_is_measured_on_its_own_edge():
    corner = kits.kit("sg13g2").corner()
    measured = values(corner, "rise", "fall")

    assert path.delay(measured, corner, "rise", "fall") == pytest.approx(600e-12, rel=1e-6, abs=0)
    with pytest.raises(PathError, match="not a rise"):
        path.delay(measured, corner, "rise", "rise")


@pytest.mark.ngspice
def test_swapped_end_edge_fails_on_the_path_deck(tmp_path):
    kit = kits.kit("sg13g2")
    corner = kit.corner()
    chain = path.build(kit)
    slew = sorted(kit.reference_slews)[1]
    end_edge = chain.end_edge("rise")
    swapped = "rise" if end_edge == "fall" else "fall"
    bench, input_node, end_node = path.own_deck(chain, corner, slew, "rise")

    def transient(name, edge):
        return path.transient(name, kit, corner, input_node, end_node, "rise", edge, slew, 1e-9, [slew])

    with spice.Simulator(kit, tmp_path, workers=1) as simulator:
        found = path.simulate(simulator, bench, transient("right", end_edge), corner, "rise", end_edge)
        with pytest.raises(PathError, match="t_end"):
            path.simulate(simulator, bench, transient("swapped", swapped), corner, "rise", swapped)

    assert end_edge == "fall"
    assert 100e-12 < found < 2e-9


# runs that cannot start

def test_missing_library_fails(tmp_path):
    kit = kits.kit("sg13g2")
    corner = kit.corner()

    with pytest.raises(PathError, match="missing"):
        path.run(kit, corner, tmp_path / "absent.lib", kit.path(corner.shipped_liberty), tmp_path / "path")


def test_missing_tool_fails(tmp_path, monkeypatch):
    kit = kits.kit("sg13g2")
    corner = kit.corner()
    shipped = kit.path(corner.shipped_liberty)
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(PathError, match="sta is not on PATH"):
        path.run(kit, corner, shipped, shipped, tmp_path / "path")


def test_library_with_other_slew_thresholds_fails(tmp_path):
    library = tmp_path / "other.lib"
    library.write_text("library (other) {\n  slew_lower_threshold_pct_rise : 10;\n  cell (inverter) {\n  }\n}\n")

    with pytest.raises(PathError, match="slew_lower_threshold_pct_rise is 10, not 20"):
        path.thresholds(library, kits.kit("sg13g2"))


def test_library_without_the_asap7_thresholds_fails_at_liberty_defaults(tmp_path):
    library = tmp_path / "other.lib"
    text = "".join(f"  slew_{end}_threshold_pct_{edge} : {value};\n" for end, value in (("lower", 10), ("upper", 90))
                   for edge in ("rise", "fall"))
    library.write_text(f"library (other) {{\n{text}  cell (inverter) {{\n  }}\n}}\n")
    path.thresholds(library, kits.kit("asap7"))
    library.write_text("library (other) {\n  cell (inverter) {\n  }\n}\n")

    with pytest.raises(PathError, match="slew_lower_threshold_pct_rise is 20, not 10"):
        path.thresholds(library, kits.kit("asap7"))


# the subcircuit file of write_path_spice

NETLIST = """* made-up cells in the kit netlists' two layouts
.subckt inner A Y VDD VSS
XN0 Y A VSS VSS nmos_model w=1u
+ l=0.13u
.ends
.subckt outer A Y VDD VSS
+ EN
X0 Y A VDD VSS inner
Xn1 Y EN VSS VSS nmos_model w=1u l=0.13u m=1
.ends
.subckt unused A
X0 A A A A nmos_model
.ends
"""


def test_every_x_statement_is_followed_by_a_defined_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)

    text = path.subcircuits(netlist, ["outer"], tmp_path / "written.spice").read_text()
    lines = text.splitlines()

    assert lines[0] == f"* generated by kozeff (python -m kozeff path) from the kit netlist {netlist}"
    assert "\n".join(lines[1:3]) == path.SUBCIRCUIT_REASON
    assert lines[4:] == [
        ".subckt outer A Y VDD VSS EN",
        "X0 Y A VDD VSS inner",
        "* inner",
        "Xn1 Y EN VSS VSS nmos_model w=1u l=0.13u m=1",
        "* outer",
        ".ends",
        "",
        ".subckt inner A Y VDD VSS",
        "XN0 Y A VSS VSS nmos_model w=1u",
        "+ l=0.13u",
        "* inner",
        ".ends",
    ]


@pytest.mark.parametrize("text, cell, message", [
    (NETLIST, "absent", "no subcircuit absent"),
    (NETLIST + ".subckt open A\nX0 A A A A nmos_model\n", "open", "subcircuit open has no .ends"),
    (NETLIST + ".subckt open A\nX0 A A A A nmos_model\n\n", "open", "subcircuit open has no .ends"),
])
def test_missing_cell_or_end_fails(tmp_path, text, cell, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)

    with pytest.raises(PathError, match=message):
        path.subcircuits(netlist, [cell], tmp_path / "written.spice")


def test_call_of_a_subcircuit_the_netlist_lacks_is_a_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("X0 Y A VDD VSS inner", "X0 Y A VDD VSS model_subcircuit"))

    text = path.subcircuits(netlist, ["outer"], tmp_path / "written.spice").read_text()

    assert "X0 Y A VDD VSS model_subcircuit\n* outer\n" in text
    assert ".subckt inner" not in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PathError, match="missing netlist"):
        path.subcircuits(tmp_path / "absent.spice", ["outer"], tmp_path / "written.spice")


def cell_delay(kit, corner, cell_name, netlist, folder):
    """The delay of the cell's first arc into the larger stage load, with the kit's cells read from netlist."""
    cell = characterise.cells_of(kit, corner, [cell_name])[0]
    bench = benches.bench(kit, corner, cell)
    body = bench.body.replace(str(kit.path(kit.netlist)), str(netlist))
    assert body.count(f".include {netlist}") == 1
    bench = spice.Bench(f"{bench.name}_{Path(netlist).stem}", kit, corner, body, {}, bench.devices)
    arc = cell.arcs[0]
    state = arc.states[0]
    run = characterise.arc_run(kit, corner, cell, arc, state, "rise", sorted(kit.reference_slews)[1],
                               max(kit.stage_loads))
    with spice.Simulator(kit, folder, workers=1) as simulator:
        result = simulator.run(bench, [run])[0]
    return characterise.measure(result, corner, arc.output_edge("rise", state)).delay


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name, cell", [("sky130", "sky130_fd_sc_hd__a21oi_2"), ("sg13g2", "sg13g2_mux2_1")])
def test_written_subcircuits_simulate_as_the_kit_netlist(tmp_path, kit_name, cell):
    kit = kits.kit(kit_name)
    corner = kit.corner()
    written = path.subcircuits(kit.path(kit.netlist), [cell], tmp_path / "written.spice")

    expected = cell_delay(kit, corner, cell, kit.path(kit.netlist), tmp_path / "kit")
    found = cell_delay(kit, corner, cell, written, tmp_path / "written")

    assert 10e-12 < expected < 1e-9
    assert found == pytest.approx(expected, rel=1e-3, abs=0)


def test_written_bench_sets_the_corner_temperature(tmp_path):
    kit = kits.kit("sky130")
    corner = kit.corner()
    deck = tmp_path / "path.sp_1.sp"
    deck.write_text('* Path from in v to out v\n.include "models.sp"\n.include "path.sp_1.subckt"\n.end\n')

    bench, input_node, end_node = path.written_bench(path.chain_of(kit), corner, deck, "fall")
    lines = bench.text().splitlines()

    assert lines[:4] == ["* Path from in v to out v", ".temp 25", f'.include "{tmp_path / "models.sp"}"',
                         f'.include "{tmp_path / "path.sp_1.subckt"}"']
    assert (input_node, end_node) == ("in", "U4/A")
    deck.write_text("* Path from in v to out v\n.temp 27\n.end\n")
    with pytest.raises(PathError, match="sets its own temperature"):
        path.written_bench(path.chain_of(kit), corner, deck, "fall")


# OpenSTA and write_path_spice

def bare_subcircuits(kit, chain, folder):
    """The path's cells with their ports and no devices, so write_path_spice can write a deck to inspect."""
    text = kit.path(kit.netlist).read_text()
    cells = [stage.cell for stage in chain.stages] + [chain.receiver.cell]
    lines = []
    for cell in cells:
        header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*$", text, re.M | re.I)
        lines += [header[0], ".ends", ""]
    found = folder / "bare.spice"
    found.write_text("\n".join(lines))
    return found


@pytest.mark.ngspice
def test_written_deck_holds_supplies_and_side_pins(tmp_path):
    kit = kits.kit("sg13g2")
    corner = kit.corner()
    chain = path.build(kit)
    (tmp_path / "path.v").write_text(path.verilog(chain))
    (tmp_path / "path.spef").write_text(path.parasitics(chain))
    models = tmp_path / "models.sp"
    models.write_text("\n".join(kit.models(corner)) + "\n")
    (tmp_path / "rise").mkdir()
    power, ground = path.supply_nodes(kit)
    entry = ("rise", tmp_path / "rise", bare_subcircuits(kit, chain, tmp_path), models, power, ground)

    timing = path.opensta(chain, library_of(kit), tmp_path, "bare", sorted(kit.reference_slews)[1], [entry])
    deck = path.written_deck(tmp_path / "rise")
    text = deck.read_text()
    loose = re.sub(r"^(v\S*\s+U1/S\s+0\s+)\S+$", r"\g<1>1.2", text, flags=re.M)
    unsupplied = re.sub(r"^v\S*\s+U3/VDD\s+0\s+\S+\n", "", text, flags=re.M)

    assert timing.written == {"rise": None}
    assert timing.edges == {"rise": "fall", "fall": "rise"}
    assert path.written_problems(chain, corner, text) == []
    assert path.written_problems(chain, corner, loose) == ["U1 S is not held at 0 V"]
    assert path.written_problems(chain, corner, unsupplied) == ["U3 VDD is not held at 1.2 V"]


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_kit_netlist_stops_write_path_spice_and_the_written_file_does_not(tmp_path, kit_name):
    kit = kits.kit(kit_name)
    corner = kit.corner()
    chain = path.build(kit)
    (tmp_path / "path.v").write_text(path.verilog(chain))
    (tmp_path / "path.spef").write_text(path.parasitics(chain))
    models = tmp_path / "models.sp"
    models.write_text("\n".join(kit.models(corner)) + "\n")
    cells = path.subcircuits(kit.path(kit.netlist), [stage.cell for stage in chain.stages] + [chain.receiver.cell],
                             tmp_path / "cells.spice")
    power, ground = path.supply_nodes(kit)
    entries = []
    for edge, netlist in (("rise", kit.path(kit.netlist)), ("fall", cells)):
        (tmp_path / edge).mkdir()
        entries.append((edge, tmp_path / edge, netlist, models, power, ground))

    timing = path.opensta(chain, library_of(kit), tmp_path, "probe", sorted(kit.reference_slews)[1], entries)

    assert timing.written["rise"].startswith("Error: 1605")
    assert timing.written["fall"] is None
    deck = path.written_deck(tmp_path / "fall")
    assert path.written_problems(chain, corner, deck.read_text()) == []


@pytest.mark.ngspice
def test_sg13g2_path_agrees_with_ngspice(tmp_path):
    kit = kits.kit("sg13g2")
    corner = kit.corner()

    found = path.run(kit, corner, library_of(kit), kit.path(corner.shipped_liberty), tmp_path)

    assert found.deck == path.WRITTEN or found.reason.startswith("tool:")
    assert (found.input_edge, found.end_edge) in (("rise", "fall"), ("fall", "rise"))
    assert found.deck_path.is_file()
    assert found.passed, f"OpenSTA {found.arrival * 1e12:.1f} ps, ngspice {found.delay * 1e12:.1f} ps"
    assert found.deck == path.WRITTEN, found.reason
    assert found.deck_path.name == "path.sp_1.sp"
    assert found.own_passed, f"own deck {found.own * 1e12:.1f} ps, written deck {found.delay * 1e12:.1f} ps"


@pytest.mark.ngspice
def test_opensta_warning_fails(tmp_path):
    kit = kits.kit("sg13g2")
    chain = path.build(kit)
    (tmp_path / "path.v").write_text(path.verilog(chain))
    (tmp_path / "path.spef").write_text(path.parasitics(chain).replace("U2:A ", "U9:A "))

    with pytest.raises(PathError, match="Warning"):
        path.opensta(chain, library_of(kit), tmp_path, "broken", sorted(kit.reference_slews)[1])
