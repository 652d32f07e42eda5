import copy
import dataclasses
import math
import re
from collections import Counter

import pytest

from kozeff import kits, nets, spef
from kozeff.liberty import Library
from kozeff.nets import Builder, NetError, read_layer

KITS = sorted(kits.KITS)


def close(expected, relative=1e-9):
    return pytest.approx(expected, rel=relative, abs=0)


def tech_lef(name):
    kit = kits.kit(name)
    return kit.path(kit.tech_lef)


# layers

def test_sky130_met1():
    layer = read_layer(tech_lef("sky130"), "met1")

    assert layer.width == close(0.14)
    assert layer.sheet_resistance == close(0.125)
    assert layer.resistance(1.0) == close(0.125 / 0.14)
    assert layer.capacitance(1.0) == close((25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e-12)
    assert layer.resistance(1.0) == close(0.893, 1e-3)
    assert layer.capacitance(1.0) == close(0.0847e-15, 1e-3)


def test_sg13g2_metal2_in_default_picofarads():
    path = tech_lef("sg13g2")

    layer = read_layer(path, "Metal2")

    # the default unit only applies while the LEF leaves capacitance out of its units
    assert not re.search(r"CAPACITANCE\s+PICOFARADS", path.read_text())
    assert layer.width == close(0.20)
    assert layer.sheet_resistance == close(0.103)
    assert layer.resistance(1.0) == close(0.103 / 0.20)
    assert layer.capacitance(1.0) == close((1.81e-5 * 0.20 + 2 * 4.47e-5) * 1e-12)
    assert layer.resistance(1.0) == close(0.515, 1e-3)
    assert layer.capacitance(1.0) == close(0.0930e-15, 1e-3)


def test_missing_layer():
    with pytest.raises(NetError, match="no layer met9"):
        read_layer(tech_lef("sky130"), "met9")


def test_missing_lef(tmp_path):
    path = tmp_path / "absent.tlef"

    with pytest.raises(NetError, match=re.escape(str(path))):
        read_layer(path, "met1")


SMALL_LEF = """\
UNITS
  CAPACITANCE PICOFARADS 1 ;
  DATABASE MICRONS 1000 ;
END UNITS

LAYER m1
  TYPE ROUTING ;
  WIDTH 0.1 ;
  RESISTANCE RPERSQ 0.2 ;
  CAPACITANCE CPERSQDIST 3e-05 ;
END m1

END LIBRARY
"""


def test_layer_without_edge_capacitance(tmp_path):
    path = tmp_path / "small.tlef"
    path.write_text(SMALL_LEF)

    with pytest.raises(NetError, match="layer m1 has no EDGECAPACITANCE"):
        read_layer(path, "m1")


# wires

def test_wire_segments():
    layer = read_layer(tech_lef("sky130"), "met1")
    builder = Builder("n1", spef.Pin("U0", "X", "sky130_fd_sc_hd__buf_8"))

    end = builder.wire("U0:X", layer, 120.0)
    tree = builder.tree
    piece = layer.capacitance(40.0)

    assert math.ceil(120.0 / nets.SEGMENT_LENGTH) == 3
    assert len(tree.resistors) == 3
    assert end == "n1:3"
    assert [(first, second) for first, second, _ in tree.resistors] == [("U0:X", "n1:1"), ("n1:1", "n1:2"),
                                                                        ("n1:2", "n1:3")]
    assert tree.total_resistance == close(layer.resistance(120.0))
    assert tree.total_capacitance == close(layer.capacitance(120.0))
    assert tree.capacitors["U0:X"] == close(piece / 2)
    assert tree.capacitors["n1:3"] == close(piece / 2)
    assert tree.capacitors["n1:1"] == close(piece)
    assert tree.capacitors["n1:2"] == close(piece)


# generated nets

def specs(name):
    return [(name, spec) for spec in nets.plan(kits.kit(name))]


ALL_SPECS = [item for name in KITS for item in specs(name)]


@pytest.fixture(scope="module")
def layer_tables():
    return {name: nets.layers(kits.kit(name)) for name in KITS}


@pytest.mark.parametrize("name, spec", ALL_SPECS, ids=[spec.name for _, spec in ALL_SPECS])
def test_generated_tree(layer_tables, name, spec):
    kit = kits.kit(name)

    tree = nets.generate(kit, spec, layers_=layer_tables[name])
    again = nets.generate(kit, spec, layers_=layer_tables[name])

    tree.check()
    assert tree == again
    assert tree.name == spec.name
    assert tree.sinks
    for sink in tree.sinks:
        assert (sink.cell, sink.pin) in kit.receivers


def generated(name, layer_tables):
    kit = kits.kit(name)
    return {spec: nets.generate(kit, spec, layers_=layer_tables[name]) for spec in nets.plan(kit)}


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("split", ["tuning", "heldout"])
def test_near_ladders_below_far_ladders(layer_tables, name, split):
    trees = generated(name, layer_tables)
    ladders = {spec: tree for spec, tree in trees.items() if spec.family == "ladder" and spec.split == split}

    near = [tree.total_resistance for spec, tree in ladders.items() if spec.dominance == "near"]
    far = [tree.total_resistance for spec, tree in ladders.items() if spec.dominance == "far"]

    assert near and far
    assert max(near) < min(far)


def test_sky130_beyond_nets(layer_tables):
    trees = generated("sky130", layer_tables)
    local = layer_tables["sky130"]["li1"]
    beyond = [tree for spec, tree in trees.items() if spec.family == "beyond"]
    gated = [tree for spec, tree in trees.items() if spec.family != "beyond"]

    assert beyond
    for tree in beyond:
        # a wire of one layer at its own width keeps that layer's ratio of capacitance to resistance
        length = tree.total_resistance / local.resistance(1.0)
        assert tree.total_capacitance == close(local.capacitance(length))
        assert "li1" in tree.notes[-1]
    assert min(tree.total_resistance for tree in beyond) > 10 * max(tree.total_resistance for tree in gated)


@pytest.mark.parametrize("name", KITS)
def test_plan(name):
    plan = nets.plan(kits.kit(name))
    seeds = [spec.seed for spec in plan]

    for split, low, high in (("tuning", 1000, 1899), ("heldout", 2000, 2899)):
        members = [spec for spec in plan if spec.split == split]
        assert len(members) >= 12
        assert all(spec.family in ("ladder", "tree") for spec in members)
        assert all(low <= spec.seed <= high for spec in members)
    beyond = [spec for spec in plan if spec.split == "beyond"]
    assert beyond and all(spec.family == "beyond" for spec in beyond)
    assert len(set(seeds)) == len(seeds)
    assert len({spec.name for spec in plan}) == len(plan)


# other drivers

def test_with_driver(layer_tables):
    kit = kits.kit("sky130")
    tree = nets.generate(kit, nets.plan(kit)[2], layers_=layer_tables["sky130"])
    before = copy.deepcopy(tree)
    driver = kit.driver("sky130_fd_sc_hd__a21oi_2")

    paired = nets.with_driver(tree, driver)

    assert tree == before
    assert paired.driver == spef.Pin("U0", "Y", driver.name)
    nodes = {node for first, second, _ in paired.resistors for node in (first, second)}
    assert "U0:Y" in nodes and "U0:X" not in nodes
    assert "U0:Y" in paired.capacitors and "U0:X" not in paired.capacitors
    assert paired.capacitors["U0:Y"] == tree.capacitors["U0:X"]
    assert paired.sinks == tree.sinks
    assert paired.total_resistance == close(tree.total_resistance)
    assert paired.total_capacitance == close(tree.total_capacitance)
    paired.check()


# verilog wrapper

def parse_module(text):
    header = re.search(r"^module (\S+) \((.*?)\);$", text, re.M)
    declared = re.findall(r"^  (input|output) (\S+);$", text, re.M)
    instances = {}
    for cell, instance, body in re.findall(r"^  (\S+) (\S+) \((.*)\);$", text, re.M):
        instances[instance] = (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", body)))
    return header[1], header[2].split(", "), declared, instances


@pytest.mark.parametrize("driver", [driver.name for driver in kits.kit("sky130").drivers])
def test_wrapper(layer_tables, driver):
    kit = kits.kit("sky130")
    spec = next(item for item in nets.plan(kit) if item.family == "tree" and item.dominance == "far")
    tree = nets.generate(kit, spec, driver, layers_=layer_tables["sky130"])

    name, ports, declared, instances = parse_module(nets.wrapper(kit, tree))
    direction = {port: kind for kind, port in declared}

    assert name == f"{tree.name}_top"
    assert Counter(port for _, port in declared) == Counter(ports)
    assert max(Counter(ports).values()) == 1
    assert set(instances) == {"U0", *(sink.instance for sink in tree.sinks)}

    cell, connections = instances["U0"]
    inputs = kit.input_pins(driver)
    assert cell == driver
    assert connections[inputs[0]] == "in"
    assert connections[kit.output_pin(driver)] == tree.name
    assert all(direction[connections[pin]] == "input" for pin in inputs)

    for sink in tree.sinks:
        cell, connections = instances[sink.instance]
        assert cell == sink.cell
        assert connections[sink.pin] == tree.name
        for pin in kit.input_pins(sink.cell):
            if pin != sink.pin:
                assert direction[connections[pin]] == "input"
        assert direction[connections[kit.output_pin(sink.cell)]] == "output"


# driver resistance

LIBERTY = """\
library (small) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (slew_load) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  cell (driver) {{
    pin (A) {{
      direction : input;
      capacitance : 0.002;
    }}
    pin (B) {{
      direction : input;
      capacitance : 0.002;
    }}
    pin (X) {{
      direction : output;
      function : "A&B";
{timings}    }}
  }}
}}
"""

SLEWS = (0.01, 0.1, 0.5)
LOADS = (0.001, 0.01, 0.03, 0.06, 0.1)


def transition(name, ohms):
    # slew in ns against load in pF, with a load slope of ohms times ln 4
    rows = []
    for slew in SLEWS:
        values = [0.01 + 0.2 * slew + ohms * 1e-3 * math.log(4) * load for load in LOADS]
        rows.append('"' + ", ".join(f"{value:.12g}" for value in values) + '"')
    return f"        {name} (slew_load) {{\n          values ({', '.join(rows)});\n        }}\n"


def timing(related, rise, fall):
    return (f'      timing () {{\n        related_pin : "{related}";\n'
            f"{transition('rise_transition', rise)}{transition('fall_transition', fall)}      }}\n")


class StandInKit:

    def output_pin(self, cell):
        return "X"

    def input_pins(self, cell):
        return ("A", "B")


def small_library(tmp_path, timings):
    path = tmp_path / "small.lib"
    path.write_text(LIBERTY.format(slews=", ".join(map(str, SLEWS)), loads=", ".join(map(str, LOADS)),
                                   timings=timings))
    return Library(path)


def test_driver_resistance_smallest(tmp_path):
    library = small_library(tmp_path, timing("A", 1000.0, 500.0) + timing("B", 800.0, 700.0))

    assert nets.driver_resistance(library, StandInKit(), "driver") == close(500.0, 1e-6)


def test_driver_resistance_needs_positive_slope(tmp_path):
    library = small_library(tmp_path, timing("A", 0.0, 0.0) + timing("B", 800.0, 700.0))

    with pytest.raises(NetError, match="driver: the slew tables give no positive Rd"):
        nets.driver_resistance(library, StandInKit(), "driver")


# RLC lines

def test_loop_inductance_by_hand():
    # mu0 / (2 pi) ln(8 h / w + w / 4 h) for a narrow strip, mu0 / (w / h + 1.393 + 0.667 ln(w / h + 1.444)) for
    # a wide one; the two forms meet within 0.5% at w = h
    assert nets.loop_inductance(1.0, 2.0) == close(2e-7 * math.log(16.125), 1e-6)
    assert nets.loop_inductance(4.0, 1.0) == close(4e-7 * math.pi / (4 + 1.393 + 0.667 * math.log(5.444)), 1e-6)
    narrow, wide = nets.loop_inductance(1.0, 1.0), nets.loop_inductance(1.0 + 1e-12, 1.0)
    assert narrow == close(wide, 5e-3)
    # a wider strip or a nearer return has less inductance
    assert nets.loop_inductance(2.0, 1.0) < nets.loop_inductance(1.5, 1.0)
    assert nets.loop_inductance(2.0, 0.5) < nets.loop_inductance(2.0, 1.0)


@pytest.mark.parametrize("width, height", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0)])
def test_loop_inductance_refuses_a_strip_without_size(width, height):
    with pytest.raises(NetError, match="has no inductance"):
        nets.loop_inductance(width, height)


@pytest.mark.parametrize("kit_name, layer, below, gap", [
    # sky130 from the magic technology file: met4 at 4.0211 um over met3 at 2.7861 um, 0.845 um thick; met5 at
    # 5.3711 um over met4, 0.845 um thick
    ("sky130", "met4", "met3", 4.0211 - 2.7861 - 0.845),
    ("sky130", "met5", "met4", 5.3711 - 4.0211 - 0.845),
    # sg13g2 from the technology LEF: TopMetal1 at 6.16 um over Metal5 at 4.88 um, 0.45 um thick; TopMetal2 at
    # 11.16 um over TopMetal1, 2.0 um thick
    ("sg13g2", "TopMetal1", "Metal5", 6.16 - 4.88 - 0.45),
    ("sg13g2", "TopMetal2", "TopMetal1", 11.16 - 6.16 - 2.0),
])
def test_return_heights(layer_tables, kit_name, layer, below, gap):
    found = layer_tables[kit_name][layer]

    assert found.return_layer == below
    assert found.return_height == close(gap)
    assert found.inductance(1000.0, 4.0) == close(nets.loop_inductance(4.0, gap) * 1e-3)


def test_stack_without_the_layer(tmp_path):
    kit = kits.kit("sky130")
    stack = tmp_path / "small.tech"
    stack.write_text("extract\n height allm4 4.0211 0.845\nend\n")
    other = dataclasses.replace(kit, stack=str(stack))

    assert nets.read_stack(other, "met4") == (4.0211, 0.845)
    with pytest.raises(NetError, match="no height line of allm5"):
        nets.read_stack(other, "met5")


def test_layer_below_that_is_not_below(tmp_path):
    kit = dataclasses.replace(kits.kit("sky130"), rlc_layers=(("met3", "met4"),))

    with pytest.raises(NetError, match="met3 at 2.7861 um does not lie above met4"):
        nets.layers(kit)


def family_values(layer_tables):
    for name in KITS:
        kit = kits.kit(name)
        for layer, _ in kit.rlc_layers:
            found = layer_tables[name][layer]
            for width in (max(nets.RLC_WIDTHS[0], found.width), nets.RLC_WIDTHS[1]):
                yield name, layer, width, found.inductance(1000.0, width) * 1e9


@pytest.mark.xfail(strict=True, reason="listed miss: over the return layer directly below, the lines of sky130 and "
                   "the wider lines of sg13g2 TopMetal1 have less than 0.2 nH/mm (0.052 on sky130 met4 at 8 um)")
def test_inductance_per_length_in_range(layer_tables):
    outside = [f"{name} {layer} {width:g} um: {value:.3f} nH/mm" for name, layer, width, value in
               family_values(layer_tables) if not 0.2 <= value <= 1.5]

    assert not outside, "; ".join(outside)


def test_inductance_per_length_below_the_range_where_the_return_is_near(layer_tables):
    # the listed miss above, held to its figures, so that a change of formula or stack shows
    found = {(name, layer, width): round(value, 3) for name, layer, width, value in family_values(layer_tables)}

    assert found == {("sky130", "met4", 1.6): 0.189, ("sky130", "met4", 8.0): 0.052,
                     ("sky130", "met5", 1.6): 0.225, ("sky130", "met5", 8.0): 0.066,
                     ("sg13g2", "TopMetal1", 1.64): 0.300, ("sg13g2", "TopMetal1", 8.0): 0.099,
                     ("sg13g2", "TopMetal2", 2.0): 0.500, ("sg13g2", "TopMetal2", 8.0): 0.251}


@pytest.mark.parametrize("name", KITS)
def test_rlc_plan(name):
    kit = kits.kit(name)
    plan = nets.rlc_plan(kit)
    others = {spec.seed for spec in nets.plan(kit)}

    for split, low, high in (("rlc_tuning", 5000, 5099), ("rlc_heldout", 6000, 6099)):
        members = [spec for spec in plan if spec.split == split]
        assert len(members) >= 8
        assert all(spec.family == "rlc" and low <= spec.seed <= high for spec in members)
    assert not others & {spec.seed for spec in plan}
    assert len({spec.name for spec in plan}) == len(plan)


def rlc_lines(name, layer_tables):
    kit = kits.kit(name)
    return [(spec, nets.generate(kit, spec, layers_=layer_tables[name]), nets.rlc_geometry(kit, spec, layer_tables[name]))
            for spec in nets.rlc_plan(kit)]


@pytest.mark.parametrize("name", KITS)
def test_rlc_lines_span_the_family(layer_tables, name):
    kit = kits.kit(name)
    lines = rlc_lines(name, layer_tables)

    for split in nets.RLC_SPLITS:
        for layer, _ in kit.rlc_layers:
            members = [(width, length) for spec, _, (found, width, length) in lines
                       if spec.split == split and found.name == layer]
            low = max(nets.RLC_WIDTHS[0], layer_tables[name][layer].width)
            assert len(members) >= 4
            widths, lengths = [width for width, _ in members], [length for _, length in members]
            if split == "rlc_tuning":
                assert (min(widths), max(widths)) == (close(low), close(nets.RLC_WIDTHS[1]))
                assert (min(lengths), max(lengths)) == (close(500.0), close(3000.0))
            assert low <= min(widths) and max(widths) <= nets.RLC_WIDTHS[1]
            assert 500.0 <= min(lengths) and max(lengths) <= 3000.0
            # the lines of one layer and split span more than a factor of two in length
            assert max(lengths) / min(lengths) > 2


@pytest.mark.parametrize("name", KITS)
def test_rlc_line_sections(layer_tables, name):
    for spec, tree, (layer, width, length) in rlc_lines(name, layer_tables):
        tree.check()
        sections = math.ceil(length / nets.SEGMENT_LENGTH - 1e-9)
        assert len(tree.inductors) == sections
        assert length / sections <= nets.SEGMENT_LENGTH
        # each section: its resistance into a node of its own, then its inductance
        middles = {first for first, _, _ in tree.inductors}
        line = [resistor for resistor in tree.resistors if resistor[1] in middles]
        assert len(line) == sections
        assert sum(ohms for _, _, ohms in line) == close(layer.resistance(length, width))
        assert tree.total_inductance == close(layer.inductance(length, width))
        assert all(middle not in tree.capacitors for middle in middles)
        far = tree.inductors[-1][1]
        assert {tree.parents()[sink.node][0] for sink in tree.sinks} == {far}
        assert 1 <= len(tree.sinks) <= 3


def test_twin_merges_each_inductor_into_its_resistor(layer_tables):
    kit = kits.kit("sky130")
    spec = nets.rlc_plan(kit)[0]
    tree = nets.generate(kit, spec, layers_=layer_tables["sky130"])
    before = copy.deepcopy(tree)

    twin = nets.twin(tree)

    assert tree == before
    twin.check()
    assert not twin.inductors
    assert twin.total_resistance == close(tree.total_resistance)
    assert twin.total_capacitance == close(tree.total_capacitance)
    assert twin.sinks == tree.sinks and twin.name == tree.name
    assert len(twin.nodes) == len(tree.nodes) - len(tree.inductors)
    with pytest.raises(NetError, match="has no inductors"):
        nets.twin(twin)


def test_twin_keeps_the_pin_of_an_inductor():
    tree = spef.RCTree("n", spef.Pin("U0", "X", "driver"), [spef.Pin("U1", "A", "receiver")],
                       resistors=[("U0:X", "n:1", 1.0)], capacitors={"n:1": 1e-15, "U1:A": 2e-15},
                       inductors=[("n:1", "U1:A", 1e-12)])

    twin = nets.twin(tree)

    assert twin.resistors == [("U0:X", "U1:A", 1.0)]
    assert twin.capacitors == {"U1:A": close(3e-15)}


def test_with_driver_renames_an_inductor_at_the_driver_pin():
    tree = spef.RCTree("n", spef.Pin("U0", "X", "sky130_fd_sc_hd__buf_8"), [spef.Pin("U1", "A", "receiver")],
                       resistors=[("n:1", "U1:A", 1.0), ("U0:X", "n:2", 1.0)], capacitors={"U1:A": 2e-15},
                       inductors=[("U0:X", "n:1", 1e-12)])

    paired = nets.with_driver(tree, kits.kit("sky130").driver("sky130_fd_sc_hd__a21oi_2"))

    assert paired.inductors == [("U0:Y", "n:1", 1e-12)]
    paired.check()


def test_rlc_line_without_an_rlc_pi_is_refused():
    # an RC ladder's admittance has no RLC pi, so a line whose inductance is negligible has none either
    tree = spef.RCTree("n", spef.Pin("U0", "X", "driver"), [spef.Pin("U1", "A", "receiver")])
    ends = ["U0:X", "n:2", "n:4", "n:6", "U1:A"]
    for index, (start, end) in enumerate(zip(ends, ends[1:])):
        tree.resistors.append((start, f"n:{2 * index + 1}", 100.0))
        tree.inductors.append((f"n:{2 * index + 1}", end, 1e-15))
        tree.capacitors[end] = 10e-15

    with pytest.raises(NetError, match="n has no RLC pi, so it cannot be a gated RLC line"):
        nets.gated_rlc_pi(tree, {"rise": {"U1:A": 1e-15}, "fall": {"U1:A": 1e-15}})
