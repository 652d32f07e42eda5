import copy
import math
import re
from collections import Counter
from pathlib import Path

import pytest

from built import library_of
from kozeff import coupled, kits, nets, spef, sta
from kozeff.nets import NetError

CASES = Path(__file__).resolve().parent / "cases"
SKY130 = kits.kit("sky130")
SG13G2 = kits.kit("sg13g2")


def close(expected, relative=1e-9):
    return pytest.approx(expected, rel=relative, abs=0)

# the kits whose table names extraction rules for coupled groups
COUPLED_KITS = sorted(name for name, kit in kits.KITS.items() if kit.coupling)


@pytest.fixture(scope="module")
def layer_tables():
    return {name: nets.layers(kits.kit(name)) for name in COUPLED_KITS}


@pytest.fixture(scope="module")
def rule_tables():
    return {name: coupled.tables(kits.kit(name)) for name in COUPLED_KITS}


# extraction rules

RULES = """\
Extraction Rules for OpenRCX

Metal 2 OVER
WIDTH Table 1 entries:  0.14

Metal 2 OVER 0
DIST count 4 width 0.14
0.14 0.0002 1e-05 0.0006
0.28 0.0001 2e-05 0.0006
0.56 5e-05 3e-05 0.0006
1.12 0 4e-05 0.0006
END DIST

Metal 2 OVER 1
DIST count 1 width 0.14
0.14 0.0009 0.0009 0.0006
END DIST
"""


def rules_file(tmp_path, text=RULES):
    path = tmp_path / "rules"
    path.write_text(text)
    return path


def test_sky130_met1_rules():
    table = coupled.read_rules(coupled.rules_of(SKY130), SKY130.coupling.metals["met1"])

    assert table.metal == 2
    assert table.width == close(0.14)
    assert table.spacings[0] == close(0.14)
    assert table.couplings[0] == close(0.138118e-15)
    assert table.fringes[0] == close(5.73561e-18)
    assert table.couplings[-1] == 0


def test_rules_read_the_over_substrate_table(tmp_path):
    table = coupled.read_rules(rules_file(tmp_path), 2)

    assert table.spacings == (0.14, 0.28, 0.56, 1.12)
    assert table.couplings == close((0.2e-15, 0.1e-15, 0.05e-15, 0.0))
    assert table.fringes == close((0.01e-15, 0.02e-15, 0.03e-15, 0.04e-15))
    assert table.open_side == close(0.04e-15)


@pytest.mark.parametrize("spacing, coupling, fringe", [(0.14, 0.2, 0.01), (0.21, 0.15, 0.015), (0.42, 0.075, 0.025),
                                                        (0.84, 0.025, 0.035), (1.12, 0.0, 0.04)])
def test_rules_interpolate_between_rows_by_hand(tmp_path, spacing, coupling, fringe):
    table = coupled.read_rules(rules_file(tmp_path), 2)

    found = table.at(spacing)

    assert found[0] == pytest.approx(coupling * 1e-15, rel=1e-9, abs=1e-30)
    assert found[1] == close(fringe * 1e-15)


@pytest.mark.parametrize("spacing", [0.139, 1.121])
def test_spacing_outside_the_table_is_refused(tmp_path, spacing):
    table = coupled.read_rules(rules_file(tmp_path), 2)

    with pytest.raises(NetError, match=r"rules:6: spacing .* is outside the table of Metal 2 \(0.14 to 1.12 um\)"):
        table.at(spacing)


@pytest.mark.parametrize("change, message", [
    (("0.28 0.0001 2e-05 0.0006", "0.28 0.0001 x 0.0006"), r"rules:9: cannot read a DIST row"),
    (("0.28 0.0001 2e-05 0.0006", "0.28 0.0001 2e-05"), r"rules:9: cannot read a DIST row"),
    (("DIST count 4 width 0.14", "DIST count 3 width 0.14"), r"rules:11: .* more rows than its count of 3"),
    (("DIST count 4 width 0.14", "DIST count 5 width 0.14"), r"rules:12: cannot read a DIST row .* END DIST"),
    (("1.12 0 4e-05", "1.12 1e-06 4e-05"), r"rules:11: the widest spacing .* still couples"),
    (("0.56 5e-05", "0.26 5e-05"), r"rules:7: the spacings .* do not rise"),
    (("DIST count 4 width 0.14", "DIST 4"), r"rules:7: .* no DIST count and width line"),
    (("Metal 2 OVER 0\n", "Metal 2 OVER 9\n"), r"rules: no table Metal 2 OVER 0"),
])
def test_garbled_rules_are_refused_by_line(tmp_path, change, message):
    path = rules_file(tmp_path, RULES.replace(*change, 1))

    with pytest.raises(NetError, match=message):
        coupled.read_rules(path, 2)


def test_missing_rules_are_refused(tmp_path):
    with pytest.raises(NetError, match="missing extraction rules"):
        coupled.read_rules(tmp_path / "absent.rules", 2)


def test_rules_of_another_width_are_refused(tmp_path, layer_tables):
    layer = layer_tables["sky130"]["met1"]
    table = coupled.read_rules(rules_file(tmp_path, RULES.replace("width 0.14", "width 0.17")), 2)

    with pytest.raises(NetError, match="Metal 2 OVER 0 is for width 0.17 um, not the minimum width 0.14 um of met1"):
        coupled.side(SKY130, layer, 1, {2: table})


def test_rules_path_follows_flow_home(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/elsewhere/flow")
    assert coupled.rules_of(SKY130) == Path("/elsewhere/flow/platforms/sky130hd/rcx_patterns.rules")
    monkeypatch.delenv("FLOW_HOME")
    assert coupled.rules_of(SG13G2) == Path("/opt/orfs/flow/platforms/ihp-sg13g2/IHP_rcx_patterns.rules")


# minimum spacing

def test_minimum_spacing_from_the_spacing_tables():
    assert coupled.minimum_spacing(SKY130.path(SKY130.tech_lef), "met1") == close(0.14)
    assert coupled.minimum_spacing(SG13G2.path(SG13G2.tech_lef), "Metal3") == close(0.21)


def test_minimum_spacing_without_a_table(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("LAYER m1\n  # SPACING 0.5 ;\n  SPACING 0.3 ;\nEND m1\nLAYER m2\n  WIDTH 0.1 ;\nEND m2\n")

    assert coupled.minimum_spacing(path, "m1") == close(0.3)
    with pytest.raises(NetError, match="layer m2 has no spacing"):
        coupled.minimum_spacing(path, "m2")


# figures per layer and spacing

def test_sg13g2_rules_fold_coupling_into_ground_past_the_minimum_spacing(layer_tables, rule_tables):
    layer = layer_tables["sg13g2"]["Metal2"]
    figures = [coupled.side(SG13G2, layer, multiple, rule_tables["sg13g2"]) for multiple in (1, 2, 4)]

    assert [side.spacing for side in figures] == [0.21, 0.42, 0.84]
    assert figures[0].coupling > 0.1e-15
    assert figures[1].coupling == 0 and figures[2].coupling == 0
    assert figures[1].fringe > 2 * figures[0].fringe


def test_victim_ground_counts_each_side(layer_tables, rule_tables):
    side = coupled.side(SKY130, layer_tables["sky130"]["met1"], 2, rule_tables["sky130"])

    assert side.ground(1) == close(side.fringe + side.open)
    assert side.ground(2) == close(2 * side.fringe)
    assert side.coupling < coupled.side(SKY130, layer_tables["sky130"]["met1"], 1, rule_tables["sky130"]).coupling


# plan

@pytest.mark.parametrize("name", COUPLED_KITS)
def test_plan(name):
    kit = kits.kit(name)
    specs = coupled.plan(kit)
    splits = Counter(spec.split for spec in specs)

    assert splits["tuning"] >= 8 and splits["heldout"] >= 8
    assert len({spec.seed for spec in specs}) == len(specs)
    assert all(3000 <= spec.seed < 4000 for spec in specs if spec.split == "tuning")
    assert all(4000 <= spec.seed < 5000 for spec in specs if spec.split == "heldout")
    for split in ("tuning", "heldout"):
        members = [spec for spec in specs if spec.split == split and not spec.review]
        assert {spec.multiple for spec in members} == {1, 2, 4}
        assert {spec.aggressors for spec in members} == {1, 2}
        assert {spec.layer for spec in members} == {0, 1}
        assert {(spec.multiple, spec.aggressors) for spec in members} == {(m, a) for m in (1, 2, 4) for a in (1, 2)}


def test_review_group_is_a_tuning_group():
    review = [spec for spec in coupled.plan(SKY130) if spec.review]

    assert [(spec.review, spec.split, spec.layer, spec.multiple, spec.aggressors) for spec in review] == \
        [("R24", "tuning", 0, 1, 1)]


# generated groups

def test_review_group_by_hand(layer_tables, rule_tables):
    spec = next(spec for spec in coupled.plan(SKY130) if spec.review == "R24")
    group = coupled.generate(SKY130, spec, layer_tables["sky130"], rule_tables["sky130"])
    met1, li1 = layer_tables["sky130"]["met1"], layer_tables["sky130"]["li1"]
    table = rule_tables["sky130"][2]
    coupling, fringe = table.at(0.14)

    assert [tree.name for tree in group.nets] == ["victim", "aggressor1"]
    assert group.coupling("victim") == close(coupling * 300)
    assert group.coupling("victim") * 1e15 == pytest.approx(41.44, abs=0.01)
    assert group.victim.sinks == [spef.Pin("V1", "A2", "sky130_fd_sc_hd__a21oi_2")]
    stub = next(ohms for first, second, ohms in group.victim.resistors if first == "V0:X")
    routed = (fringe + table.open_side) * 300 + met1.capacitance(100.0) + met1.capacitance(1.0)
    assert group.victim.total_capacitance == close(routed + li1.capacitance(stub / li1.resistance(1.0)), 1e-6)
    assert group.shape["lengths"][0] == close(400.0)


def test_coupling_is_split_between_aligned_nodes(layer_tables, rule_tables):
    spec = next(spec for spec in coupled.plan(SKY130) if spec.aggressors == 2 and spec.multiple == 1)
    group = coupled.generate(SKY130, spec, layer_tables["sky130"], rule_tables["sky130"])
    owners = group.owners()
    side = coupled.side(SKY130, layer_tables["sky130"][SKY130.routing_layers[spec.layer]], 1, rule_tables["sky130"])

    for aggressor in group.aggressors:
        found = [(first, second, farads) for first, second, farads in group.couplings if owners[second] == aggressor.name]
        pieces = math.ceil(group.shape["coupled"] / nets.SEGMENT_LENGTH)
        assert len(found) == pieces + 1
        assert sum(farads for _, _, farads in found) == close(side.coupling * group.shape["coupled"])
        assert found[0][2] == close(found[1][2] / 2) and found[-1][2] == close(found[1][2] / 2)
        assert all(owners[first] == "victim" for first, _, _ in found)
    assert group.coupling("victim") == close(sum(group.coupling(tree.name) for tree in group.aggressors))


@pytest.mark.parametrize("name", COUPLED_KITS)
def test_generated_groups(name, layer_tables, rule_tables):
    kit = kits.kit(name)
    for spec in coupled.plan(kit):
        group = coupled.generate(kit, spec, layer_tables[name], rule_tables[name])
        group.check()
        assert len(group.aggressors) == spec.aggressors
        assert 100.0 <= group.shape["coupled"] <= 1000.0
        assert group.shape["lengths"][0] <= kit.lengths["far"][1] + 1e-6
        coupling = group.coupling("victim")
        share = coupling / (coupling + group.victim.total_capacitance)
        if name == "sg13g2" and spec.multiple > 1:
            assert group.couplings == []
        else:
            assert 0.2 <= share <= 0.75, f"{spec.name}: victim wire share {share:.2f}"


# SPEF

def small_group():
    victim = spef.RCTree("victim", spef.Pin("V0", "X", "sky130_fd_sc_hd__buf_8"),
                         [spef.Pin("V1", "A", "sky130_fd_sc_hd__clkinv_4")],
                         [("V0:X", "victim:1", 10.0), ("victim:1", "V1:A", 20.0)],
                         {"victim:1": 2e-15, "V1:A": 3e-15})
    aggressor = spef.RCTree("aggressor1", spef.Pin("A0", "X", "sky130_fd_sc_hd__buf_16"),
                            [spef.Pin("A1", "A", "sky130_fd_sc_hd__clkinv_4")],
                            [("A0:X", "aggressor1:1", 10.0), ("aggressor1:1", "aggressor1:2", 20.0),
                             ("aggressor1:2", "A1:A", 5.0)],
                            {"aggressor1:1": 2e-15, "aggressor1:2": 2e-15})
    return coupled.Group("small", [victim, aggressor],
                         [("victim:1", "aggressor1:1", 4e-15), ("V1:A", "aggressor1:2", 6.25e-15)], ["a note"])


def same_group(found, expected):
    assert (found.name, found.notes) == (expected.name, expected.notes)
    for tree, other in zip(found.nets, expected.nets, strict=True):
        assert (tree.name, tree.driver, tree.sinks) == (other.name, other.driver, other.sinks)
        assert [(first, second) for first, second, _ in tree.resistors] == \
            [(first, second) for first, second, _ in other.resistors]
        assert [ohms for _, _, ohms in tree.resistors] == close([ohms for _, _, ohms in other.resistors], 1e-9)
        assert tree.capacitors.keys() == other.capacitors.keys()
        assert list(tree.capacitors.values()) == close(list(other.capacitors.values()), 1e-9)
    assert [(first, second) for first, second, _ in found.couplings] == \
        [(first, second) for first, second, _ in expected.couplings]
    assert [farads for _, _, farads in found.couplings] == close([farads for _, _, farads in expected.couplings], 1e-9)


def test_group_round_trip(tmp_path):
    group = small_group()
    path = tmp_path / "small.spef"

    text = coupled.write(group, path)
    back = coupled.read(path)

    same_group(back, group)
    assert coupled.write(back) == text


def test_coupling_stands_in_both_nets_and_in_the_totals():
    lines = coupled.write(small_group()).splitlines()

    assert lines.count("*D_NET victim 15.25") == 1 and lines.count("*D_NET aggressor1 14.25") == 1
    assert "3 victim:1 aggressor1:1 4" in lines and "4 V1:A aggressor1:2 6.25" in lines
    assert "3 aggressor1:1 victim:1 4" in lines and "4 aggressor1:2 V1:A 6.25" in lines
    assert '*DESIGN "small"' in lines


def test_coupling_listed_in_one_net_is_read(tmp_path):
    text = coupled.write(small_group())
    path = tmp_path / "once.spef"
    path.write_text(text.replace("3 aggressor1:1 victim:1 4\n4 aggressor1:2 V1:A 6.25\n", ""))

    same_group(coupled.read(path), small_group())


@pytest.mark.parametrize("change, line, message", [
    (("3 victim:1 aggressor1:1 4", "3 victim:1 aggressor9:1 4"), 26, "node aggressor9:1 belongs to no net in the file"),
    (("3 victim:1 aggressor1:1 4", "3 victim:1 aggressor1:7 4"), 26, "net aggressor1 has no node aggressor1:7"),
    (("3 victim:1 aggressor1:1 4", "3 victim:1 A7:A 4"), 26, "node A7:A belongs to no net in the file"),
    (("3 victim:1 aggressor1:1 4", "3 victim:5 aggressor1:1 4"), 26, "names node victim:5, which is not a node of net "
                                                                     "victim"),
    (("3 victim:1 aggressor1:1 4", "3 victim:1 V1:A 4"), 26, "joins net victim to itself"),
    (("3 aggressor1:1 victim:1 4", "3 aggressor1:1 victim:1 4.5"), 43, r"is 4.5 fF here and 4 fF in net victim \(line 26\)"),
    (("4 V1:A aggressor1:2 6.25", "4 victim:1 aggressor1:1 6.25"), 27, r"listed twice in net victim \(line 26\)"),
    (("3 victim:1 aggressor1:1 4", "3 victim:1 aggressor1:1 0"), 26, "coupling capacitance 0 is not positive"),
    (("3 victim:1 aggressor1:1 4", "2 victim:1 aggressor1:1 4"), 26, r"\*CAP entry 2 is numbered twice"),
])
def test_bad_coupling_is_refused_by_file_and_line(tmp_path, change, line, message):
    path = tmp_path / "bad.spef"
    path.write_text(coupled.write(small_group()).replace(*change, 1))

    with pytest.raises(spef.SpefError, match=rf"bad.spef:{line}: .*{message}"):
        coupled.read(path)


def test_group_file_is_refused_by_the_single_net_reader(tmp_path):
    path = tmp_path / "small.spef"
    coupled.write(small_group(), path)

    with pytest.raises(spef.SpefError, match="small.spef:26: coupling capacitor between victim:1 and aggressor1:1 is not "
                                             "supported"):
        spef.read(path)


def test_net_with_a_fault_is_refused_by_line(tmp_path):
    path = tmp_path / "bad.spef"
    path.write_text(coupled.write(small_group()).replace("2 aggressor1:1 aggressor1:2 20", "2 aggressor1:1 aggressor1:2 -20"))

    with pytest.raises(spef.SpefError, match="bad.spef:48: resistance -20 is not positive"):
        coupled.read(path)


def test_group_with_one_net_is_refused():
    group = small_group()
    group.nets = group.nets[:1]
    group.couplings = []

    assert "holds 1 net" in group.fault()


def test_with_drivers_renames_the_pins_of_every_net(layer_tables, rule_tables):
    spec = coupled.plan(SKY130)[0]
    group = coupled.generate(SKY130, spec, layer_tables["sky130"], rule_tables["sky130"])
    before = copy.deepcopy(group)
    victim, aggressor = SKY130.driver("sky130_fd_sc_hd__a21oi_2"), SKY130.driver("sky130_fd_sc_hd__clkinv_4")

    paired = coupled.with_drivers(group, victim, aggressor)

    assert group == before
    assert paired.victim.driver == spef.Pin("V0", "Y", victim.name)
    assert paired.aggressors[0].driver == spef.Pin("A0", "Y", aggressor.name)
    assert paired.couplings == group.couplings
    assert paired.coupling("victim") == close(group.coupling("victim"))
    paired.check()


def test_wrapper(layer_tables, rule_tables):
    spec = next(spec for spec in coupled.plan(SKY130) if spec.aggressors == 2)
    group = coupled.generate(SKY130, spec, layer_tables["sky130"], rule_tables["sky130"])

    text = coupled.wrapper(SKY130, group)
    instances = dict((instance, (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", body))))
                     for cell, instance, body in re.findall(r"^  (\S+) (\S+) \((.*)\);$", text, re.M))
    ports = re.search(r"^module (\S+) \((.*?)\);$", text, re.M)[2].split(", ")

    assert text.startswith(f"module {group.name}_top (")
    assert max(Counter(ports).values()) == 1
    for tree in group.nets:
        assert f"  wire {tree.name};" in text
        cell, connections = instances[tree.driver.instance]
        assert cell == tree.driver.cell and connections[tree.driver.pin] == tree.name
        for sink in tree.sinks:
            assert instances[sink.instance][1][sink.pin] == tree.name
    assert instances["A0"][1]["A"] == "aggressor1_in" and instances["B0"][1]["A"] == "aggressor2_in"


# committed groups

@pytest.mark.parametrize("name", COUPLED_KITS)
def test_committed_groups_are_the_generator_output(name, layer_tables, rule_tables):
    kit = kits.kit(name)
    command = f"python -m kozeff groups --kit {kit.name}"
    specs = coupled.plan(kit)
    folder = CASES / kit.name / "coupled"

    assert len(sorted(folder.glob("*/*.spef"))) == len(specs)
    for spec in specs:
        group = coupled.generate(kit, spec, layer_tables[name], rule_tables[name])
        group.notes.insert(0, f"generated by {command}")
        path = folder / spec.split / f"{spec.name}.spef"
        assert path.read_text() == coupled.write(group), f"{path} differs from the generator's output"
        assert path.with_suffix(".v").read_text() == f"// generated by {command}\n" + coupled.wrapper(kit, group)
        same_group(coupled.read(path), group)


def test_groups_stay_out_of_the_single_nets():
    # the steps that read one net per file glob tests/cases/KIT/*/*.spef
    for name in COUPLED_KITS:
        assert not [path for path in (CASES / name).glob("*/*.spef") if path.parent.name == "coupled"]


# OpenSTA

def sta_items(paths):
    return [(path.with_suffix(".v"), path, f"{coupled.read(path).name}_top", coupled.read(path)) for path in paths]


def test_opensta_reads_a_group_both_ways(tmp_path):
    path = CASES / "sky130" / "coupled" / "tuning" / "sky130_tuning_coupled_r24_3900.spef"

    assert coupled.read_check(library_of(SKY130), sta_items([path]), tmp_path) == 1
    log = (tmp_path / "read_groups.log").read_text()
    assert log.count("kozeff: net victim") == 2 and log.count("kozeff: net aggressor1") == 2


def test_opensta_check_fails_on_a_coupling_that_one_net_lacks(tmp_path):
    source = CASES / "sky130" / "coupled" / "tuning" / "sky130_tuning_coupled_r24_3900.spef"
    path = tmp_path / source.name
    text = source.read_text()
    # the aggressor's own *CAP entries of its coupling go, so OpenSTA grounds less on it than the group holds
    block = text[text.index("*D_NET aggressor1"):]
    kept = "\n".join(line for line in block.splitlines() if not re.fullmatch(r"\d+ aggressor1:\d+ victim:\d+ \S+", line))
    path.write_text(text[:text.index("*D_NET aggressor1")] + kept + "\n")
    path.with_suffix(".v").write_text(source.with_suffix(".v").read_text())
    group = coupled.read(path)

    with pytest.raises(sta.StaError, match="grounded\\) net aggressor1: wire capacitance"):
        coupled.read_check(library_of(SKY130), [(path.with_suffix(".v"), path, f"{group.name}_top", group)],
                           tmp_path / "run")


def test_opensta_check_fails_on_a_warning(tmp_path):
    source = CASES / "sky130" / "coupled" / "tuning" / "sky130_tuning_coupled_r24_3900.spef"
    path = tmp_path / source.name
    path.write_text(source.read_text().replace("victim:1 aggressor1:3", "victim:1 aggressor7:3", 1))
    path.with_suffix(".v").write_text(source.with_suffix(".v").read_text())
    group = coupled.read(source)

    with pytest.raises(sta.StaError, match="net aggressor7 not found"):
        coupled.read_check(library_of(SKY130), [(path.with_suffix(".v"), path, f"{group.name}_top", group)],
                           tmp_path / "run")
