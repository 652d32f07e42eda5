import argparse
import os
import sys
import time
from pathlib import Path

from . import (awe, benches, ccs, characterise, coupled, coupledstage, crosstalk, dataset, histograms, inductance, kits,
               liberty, mapping, metrics, moments, nets, path, pending, pimodel, receivers, reference, spef, spice, sta,
               stage)

ROOT = Path(__file__).resolve().parents[2]


def library_path(kit, corner):
    return ROOT / "build" / "lib" / kit.name / corner.name / f"{characterise.library_name(kit, corner)}.lib"


def built_library(kit, corner):
    path = library_path(kit, corner)
    if not path.is_file():
        raise characterise.CharacteriseError(f"{path} is not built; run make libraries first")
    return path



def command_library(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    if arguments.doc and arguments.cells:
        raise characterise.CharacteriseError("--doc writes the centre table of every driver, so it cannot go with "
                                             "--cells")
    if arguments.write_plan and (arguments.cells or arguments.from_plan):
        raise characterise.CharacteriseError("--write-plan refines every driver from the starting grid, so it goes "
                                             "with neither --cells nor --from-plan")
    plan_file = plan_path(kit, corner)
    plan = None if arguments.write_plan else characterise.read_plan(plan_file, kit)
    folder = ROOT / "build" / "run" / kit.name / corner.name / "library"
    started = time.monotonic()
    how = ("refined from the starting grid" if arguments.write_plan else
           f"from the committed plan with {characterise.CENTRE_SAMPLE_NOTE}" if arguments.from_plan else
           "refined from the committed plan")
    with spice.Simulator(kit, folder, workers=arguments.workers, cache=spice.Cache(ROOT / "build" / "cache")) as simulator:
        print(f"{kit.name} {corner.name}: characterising {how}, with {simulator.workers} ngspice sessions", flush=True)
        library = characterise.characterise(kit, corner, simulator, arguments.cells or None, plan=plan,
                                            refined=not arguments.from_plan)
    path = library_path(kit, corner)
    # the header names the library, not the way it was built, since a build from the plan and a refined
    # build from the same plan write the same bytes
    command = f"python -m kozeff library --kit {kit.name} --corner {corner.name}"
    listed = pending.rows((ROOT / "signoff" / "pending").read_text())
    kept, missed, unlisted = characterise.left_out(library, listed)
    for line in missed:
        print(f"left out of the library: {line}")
    if not kept:
        raise characterise.CharacteriseError(f"no cell of {kit.name} keeps the interpolation budget")
    characterise.write_liberty(kit, corner, kept, path, command)
    rows = ["cell,pin,state,edge,table,range,slew_points,load_points,added_slew,added_load,centres,"
            "worst_centre_error_ps,worst_centre_reference_ps,share_of_budget"]
    for entry in library:
        cell = entry["cell"]
        worst = max(entry["centre_errors"], key=lambda error: error["ratio"])
        print(f"{cell.driver.name}: grid {len(cell.slews)} x {len(cell.loads)}, added {entry['added']['slew']} slew "
              f"and {entry['added']['load']} load points, {entry['runs']} runs; worst centre {worst['kind']} "
              f"{worst['pin']} ({benches.state_label(worst['state'])}) {worst['edge']} "
              f"{worst['error'] * 1e12:+.3f} ps ({worst['ratio']:.2f} of the budget); "
              f"{len(entry['failing'])} centres over the budget")
        vectors = sum(len(table["vectors"]) for table in entry["tables"].values())
        print(f"{cell.driver.name}: {vectors} output current vectors on the starting {len(cell.vector_slews)} x "
              f"{len(cell.vector_loads)} grid; receiver tables of {', '.join(sorted(entry['receivers'] or {}))}")
        tables = {}
        counts = {}
        for error in entry["centre_errors"]:
            key = (error["pin"], error["state"], error["edge"], error["kind"], error["stage"])
            counts[key] = counts.get(key, 0) + 1
            if key not in tables or error["ratio"] > tables[key]["ratio"]:
                tables[key] = error
        for (pin, state, edge, kind, stage), error in sorted(tables.items(), key=lambda item: str(item[0])):
            table = f"cell_{edge}" if kind == "delay" else f"{edge}_transition"
            rows.append(f"{cell.driver.name},{pin},{benches.state_label(state)},{edge},{table},"
                        f"{'stage' if stage else 'outside'},{len(cell.slews)},{len(cell.loads)},"
                        f"{entry['added']['slew']},{entry['added']['load']},{counts[(pin, state, edge, kind, stage)]},"
                        f"{error['error'] * 1e12:.4f},{error['reference'] * 1e12:.4f},{error['ratio']:.3f}")
    centres = path.with_name("centres.csv")
    centres.write_text("\n".join(rows) + "\n")
    if arguments.doc:
        write_centre_summary(kit, corner, library, f"{command} --doc")
    report = path.with_name("runs.csv")
    lines = simulator.report.lines()
    report.write_text("\n".join(lines[:1] + sorted(lines[1:])) + "\n")
    print(f"{path.relative_to(ROOT)}: {len(kept)} cells, {simulator.report.summary()}, "
          f"build {time.monotonic() - started:.1f} s; run report {report.relative_to(ROOT)}, "
          f"cell centres {centres.relative_to(ROOT)}")
    if arguments.write_plan:
        plan_file.parent.mkdir(parents=True, exist_ok=True)
        plan_file.write_text("\n".join(characterise.plan_lines(kit, corner, library, f"{command} --write-plan")) + "\n")
        print(f"characterisation plan {plan_file.relative_to(ROOT)} written")
    if unlisted:
        raise characterise.CharacteriseError(f"left out but not in signoff/pending: {', '.join(unlisted)}")
    stale = characterise.stale_tables(library) if plan is not None and not arguments.from_plan else []
    if stale:
        raise characterise.CharacteriseError(f"the committed plan {plan_file.relative_to(ROOT)} no longer meets the "
                                             f"interpolation budget: {'; '.join(stale)}; run make plan")
    return 0


def plan_path(kit, corner):
    return ROOT / "plans" / kit.name / f"{corner.name}.csv"


def list_table(headers, rows):
    """An RST list-table with a header row, for the tables that the manual includes."""
    lines = ["", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [headers, *rows]:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" if cell != "" else "     -" for cell in cells[1:]]
    return lines


def write_generated(name, command, *tables):
    """A file of doc/ that the manual includes, saying which command wrote it."""
    lines = [f".. generated by {command}; do not edit"]
    for table in tables:
        lines += table
    (ROOT / "doc" / name).write_text("\n".join(lines) + "\n")


def node_label(role):
    return "driver output" if role == "driver" else "sinks"


def write_centre_summary(kit, corner, library, command):
    """The worst cell centre of every table and state as a share of its budget, as a table of the corner that
    doc/results.rst includes."""
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    rows = []
    for entry in library:
        cell = entry["cell"]
        worst = {}
        for error in entry["centre_errors"]:
            table = f"cell_{error['edge']}" if error["kind"] == "delay" else f"{error['edge']}_transition"
            key = (error["pin"], error["state"], table)
            if key not in worst or error["ratio"] > worst[key]["ratio"]:
                worst[key] = error
        for arc in cell.arcs:
            for state in arc.states:
                label = arc.pin + (f" ({characterise.when(state)[0]})" if len(arc.states) > 1 else "")
                cells = [cell.driver.name, f"{len(cell.slews)} x {len(cell.loads)}", label]
                for name in names:
                    error = worst[(arc.pin, state, name)]
                    where = "stage" if error["stage"] else "outside"
                    cells.append(f"{error['ratio']:.2f} ({where}, {error['error'] * 1e12:+.2f} ps)")
                rows.append(cells)
    write_generated(f"centres_{kit.name}_{corner.name}.rst", command,
                    list_table(("cell", "grid", "arc and state", *names), rows))


def cases_folder(kit):
    return ROOT / "tests" / "cases" / kit.name


def command_nets(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner()
    source = built_library(kit, corner)
    library = liberty.Library(source)
    resistances = {driver.name: nets.driver_resistance(library, kit, driver.name) for driver in kit.drivers
                   if not driver.extra}
    folder = cases_folder(kit)
    layers = nets.layers(kit)
    command = f"python -m kozeff nets --kit {kit.name}"
    rows = ["net,split,family,dominance,seed,sinks,wire_resistance_ohm,wire_capacitance_ff,pin_capacitance_ff,"
            "total_capacitance_ff,gated," + ",".join(f"ratio_{name}" for name in resistances)]
    summary = {}
    driver_ratios = {}
    for spec in nets.plan(kit):
        tree = nets.generate(kit, spec, layers_=layers)
        tree.notes.insert(0, f"generated by {command}")
        target = folder / spec.split
        target.mkdir(parents=True, exist_ok=True)
        spef.write(tree, target / f"{spec.name}.spef")
        (target / f"{spec.name}.v").write_text(f"// generated by {command}\n" + nets.wrapper(kit, tree))
        pins = sum(max(library.capacitance(sink.cell, sink.pin, edge) for edge in ("rise", "fall"))
                   for sink in tree.sinks)
        total = tree.total_capacitance + pins
        ratios = [tree.total_resistance / resistance for resistance in resistances.values()]
        rows.append(f"{spec.name},{spec.split},{spec.family},{spec.dominance},{spec.seed},{len(tree.sinks)},"
                    f"{tree.total_resistance:.1f},{tree.total_capacitance * 1e15:.2f},{pins * 1e15:.2f},"
                    f"{total * 1e15:.2f},{int(spec.family != 'beyond')}," + ",".join(f"{ratio:.3f}" for ratio in ratios))
        group = summary.setdefault((spec.family, spec.dominance, spec.split), [])
        group.append((total, tree.total_resistance, min(ratios), max(ratios)))
        for name, ratio in zip(resistances, ratios):
            driver_ratios.setdefault((name, spec.family == "beyond"), []).append(ratio)
    rd = ", ".join(f"{name} {value:.0f} ohm" for name, value in resistances.items())
    (folder / "nets.csv").write_text(f"# generated by {command}; Rd from {source.relative_to(ROOT)}: {rd}\n"
                                     + "\n".join(rows) + "\n")
    lines = write_rlc_nets(kit, library, layers, command)
    if arguments.doc:
        write_net_summary(kit, summary, resistances, driver_ratios, f"{command} --doc")
        write_rlc_summary(kit, layers, lines, f"{command} --doc")
    print(f"{folder.relative_to(ROOT)}: {len(rows) - 1} nets and {len(lines)} RLC lines; Rd {rd}")
    return 0


RLC_NET_COLUMNS = ("net", "split", "layer", "width_um", "length_um", "inductance_nh_per_mm", "return_layer",
                   "return_height_um", "sinks", "wire_resistance_ohm", "wire_capacitance_ff", "wire_inductance_nh",
                   "pin_capacitance_ff", "total_capacitance_ff", "time_of_flight_ps", "rc_pi", "pi_c2_ff", "pi_r_ohm",
                   "pi_l_nh", "pi_c1_ff", "over_load_index")


def rc_pi_state(tree, loads):
    """Why the RC pi of a net does not exist, in a few words, or "exists"."""
    y1, y2, y3 = moments.admittance_moments(tree, 3, loads=loads)
    if not y3 > 0:
        return f"refused (y3 {y3 * 1e39:.0f} fF ps^2)"
    try:
        pimodel.from_moments(y1, y2, y3)
    except pimodel.PiError:
        return f"refused (C2 {(y1 - y2 ** 2 / y3) * 1e15:.0f} fF)"
    return "exists"


def write_rlc_nets(kit, library, layers, command):
    """The RLC lines under tests/cases/KIT/rlc with their table, each after its RLC pi check."""
    folder = cases_folder(kit)
    found = []
    for spec in nets.rlc_plan(kit):
        tree = nets.generate(kit, spec, layers_=layers)
        tree.notes.insert(0, f"generated by {command}")
        layer, width, length = nets.rlc_geometry(kit, spec, layers)
        pis = nets.gated_rlc_pi(tree, {edge: {sink.node: library.capacitance(sink.cell, sink.pin, edge)
                                              for sink in tree.sinks} for edge in ("rise", "fall")})
        target = folder / nets.folder_of(spec.split)
        target.mkdir(parents=True, exist_ok=True)
        spef.write(tree, target / f"{spec.name}.spef")
        (target / f"{spec.name}.v").write_text(f"// generated by {command}\n" + nets.wrapper(kit, tree))
        loads = {sink.node: library.capacitance(sink.cell, sink.pin, "rise") for sink in tree.sinks}
        pins = sum(max(library.capacitance(sink.cell, sink.pin, edge) for edge in ("rise", "fall"))
                   for sink in tree.sinks)
        total = tree.total_capacitance + pins
        over = [driver.name for driver in kit.drivers if not driver.extra and driver.load_max < total]
        pi = pis["rise"]
        found.append({
            "net": spec.name, "split": spec.split, "layer": layer.name, "width_um": f"{width:.3f}",
            "length_um": f"{length:.1f}", "inductance_nh_per_mm": f"{layer.inductance(1000.0, width) * 1e9:.4f}",
            "return_layer": layer.return_layer, "return_height_um": f"{layer.return_height:.4f}",
            "sinks": str(len(tree.sinks)), "wire_resistance_ohm": f"{tree.total_resistance:.2f}",
            "wire_capacitance_ff": f"{tree.total_capacitance * 1e15:.2f}",
            "wire_inductance_nh": f"{tree.total_inductance * 1e9:.4f}", "pin_capacitance_ff": f"{pins * 1e15:.2f}",
            "total_capacitance_ff": f"{total * 1e15:.2f}",
            "time_of_flight_ps": f"{nets.time_of_flight(tree) * 1e12:.3f}", "rc_pi": rc_pi_state(tree, loads),
            "pi_c2_ff": f"{pi.near * 1e15:.2f}", "pi_r_ohm": f"{pi.resistance:.3f}",
            "pi_l_nh": f"{pi.inductance * 1e9:.4f}", "pi_c1_ff": f"{pi.far * 1e15:.2f}", "over_load_index": " ".join(over),
        })
    lines = [",".join(RLC_NET_COLUMNS)] + [",".join(row[name] for name in RLC_NET_COLUMNS) for row in found]
    (folder / "rlc" / "nets.csv").write_text(f"# generated by {command}; pi at the rise pin loads; over_load_index "
                                             "names the drivers whose load index ends below the total\n"
                                             + "\n".join(lines) + "\n")
    return found


def write_rlc_summary(kit, layers, lines, command):
    """Inductance, resistance and capacitance per layer and width, and the RLC lines, as tables that
    doc/nets.rst includes."""
    per_layer = []
    for name, below in kit.rlc_layers:
        layer = layers[name]
        low = max(nets.RLC_WIDTHS[0], layer.width)
        for width in dict.fromkeys((low, 2.0, 4.0, nets.RLC_WIDTHS[1])):
            if width < low:
                continue
            per_layer.append((name, below, f"{layer.return_height:.3f}", f"{width:g}",
                              f"{layer.inductance(1000.0, width) * 1e9:.3f}", f"{layer.resistance(1000.0, width):.2f}",
                              f"{layer.capacitance(1000.0, width) * 1e15:.1f}"))
    rows = [(row["net"], row["layer"], row["width_um"], f"{float(row['length_um']):.0f}",
             row["inductance_nh_per_mm"], row["wire_resistance_ohm"], row["total_capacitance_ff"],
             row["time_of_flight_ps"], row["rc_pi"],
             f"{row['pi_c2_ff']}, {row['pi_r_ohm']}, {row['pi_l_nh']}, {row['pi_c1_ff']}",
             row["over_load_index"] or "none") for row in lines]
    write_generated(f"nets_rlc_{kit.name}.rst", command,
                    list_table(("layer", "return layer", "gap (um)", "width (um)", "L (nH/mm)", "R (ohm/mm)",
                                "C (fF/mm)"), per_layer),
                    list_table(("line", "layer", "width (um)", "length (um)", "L (nH/mm)", "wire R (ohm)",
                                "Ctotal (fF)", "flight (ps)", "RC pi", "RLC pi: C2 (fF), R (ohm), L (nH), C1 (fF)",
                                "above the load index of"), rows))


def write_net_summary(kit, summary, resistances, driver_ratios, command):
    """The count and ranges of every family and set, and each driver's Rd and ratios, as tables that
    doc/nets.rst includes."""
    families = []
    for (family, dominance, split), group in sorted(summary.items()):
        totals, wire_resistances, lows, highs = zip(*group)
        name = family if family == "beyond" else f"{family}, {dominance}-end"
        families.append((name, split, len(group), f"{min(totals) * 1e15:.1f} to {max(totals) * 1e15:.1f}",
                         f"{min(wire_resistances):.0f} to {max(wire_resistances):.0f}",
                         f"{min(lows):.2f} to {max(highs):.2f}"))
    drivers = []
    for name, resistance in resistances.items():
        gated, beyond = driver_ratios[(name, False)], driver_ratios[(name, True)]
        drivers.append((name, f"{resistance:.0f}", f"{min(gated):.2f} to {max(gated):.2f}",
                        f"{min(beyond):.1f} to {max(beyond):.1f}"))
    write_generated(f"nets_{kit.name}.rst", command,
                    list_table(("family", "set", "nets", "Ctotal (fF)", "wire R (ohm)", "R over Rd, any driver"),
                               families),
                    list_table(("driver", "Rd (ohm)", "R over Rd, gated nets", "R over Rd, beyond nets"), drivers))


def committed_nets(kit, rlc=False):
    folder = cases_folder(kit)
    found = sorted(folder.glob("*/*.spef")) + (sorted(folder.glob("rlc/*/*.spef")) if rlc else [])
    if not found:
        raise nets.NetError(f"no nets in {folder.relative_to(ROOT)}; run python -m kozeff nets --kit {kit.name}")
    return found


def command_read_nets(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner()
    folder = ROOT / "build" / "sta" / kit.name
    items, inductive = [], []
    for path in committed_nets(kit, rlc=True):
        tree = spef.read(path)
        verilog = path.with_suffix(".v")
        for driver in kit.drivers:
            if driver.extra:
                continue
            trees = [("", tree)] + ([("_twin", nets.twin(tree))] if tree.inductors else [])
            for suffix, net in trees:
                if driver.name == net.driver.cell and not suffix:
                    paired, paired_verilog, paired_spef = net, verilog, path
                else:
                    paired = nets.with_driver(net, driver)
                    paired_spef = folder / "pairs" / f"{tree.name}{suffix}__{driver.name}.spef"
                    paired_verilog = paired_spef.with_suffix(".v")
                    paired_spef.parent.mkdir(parents=True, exist_ok=True)
                    spef.write(paired, paired_spef)
                    paired_verilog.write_text(nets.wrapper(kit, paired))
                item = (paired_verilog, paired_spef, f"{tree.name}_top", tree.name,
                        f"{paired.driver.instance}/{paired.driver.pin}", paired.total_capacitance)
                (inductive if paired.inductors else items).append(item)
    count = sta.read_check(library_path(kit, corner), items, folder)
    print(f"OpenSTA read {count} nets of {kit.name} (every net and every RLC line's twin with every driver) with the "
          "library and no warning")
    found = sta.read_inductive(library_path(kit, corner), inductive, folder / "rlc")
    partial = sum(flag for _, _, flag in found)
    reported = [capacitance for _, capacitance, _ in found]
    written = [item[5] for item in inductive]
    print(f"OpenSTA read {len(found)} RLC lines of {kit.name} (every line with every driver) with no error or "
          f"warning; it drops their inductors, so {partial} of them have a partially annotated driver and a wire "
          f"capacitance of {min(reported) * 1e15:.2f} to {max(reported) * 1e15:.2f} fF against "
          f"{min(written) * 1e15:.2f} to {max(written) * 1e15:.2f} fF in the files")
    return 0


def groups_folder(kit):
    return cases_folder(kit) / "coupled"


def command_groups(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner()
    source = built_library(kit, corner)
    library = liberty.Library(source)
    layers = nets.layers(kit)
    tables = coupled.tables(kit)
    folder = groups_folder(kit)
    command = f"python -m kozeff groups --kit {kit.name}"
    rows = ["group,split,seed,layer,spacing_um,spacing_multiple,aggressors,coupled_um,net,role,length_um,sinks,"
            "wire_resistance_ohm,ground_ff,coupling_ff,pin_capacitance_ff,coupling_share"]
    summary = []
    for spec in coupled.plan(kit):
        group = coupled.generate(kit, spec, layers, tables)
        group.notes.insert(0, f"generated by {command}")
        target = folder / spec.split
        target.mkdir(parents=True, exist_ok=True)
        coupled.write(group, target / f"{spec.name}.spef")
        (target / f"{spec.name}.v").write_text(f"// generated by {command}\n" + coupled.wrapper(kit, group))
        shares = []
        for index, tree in enumerate(group.nets):
            pins = sum(max(library.capacitance(sink.cell, sink.pin, edge) for edge in ("rise", "fall"))
                       for sink in tree.sinks)
            coupling = group.coupling(tree.name)
            share = coupling / (tree.total_capacitance + coupling + pins)
            shares.append(share)
            rows.append(f"{spec.name},{spec.table_split},{spec.seed},{group.shape['layer']},{group.shape['spacing']:g},"
                        f"{spec.multiple},{spec.aggressors},{group.shape['coupled']:.1f},{tree.name},"
                        f"{'victim' if index == 0 else 'aggressor'},{group.shape['lengths'][index]:.1f},{len(tree.sinks)},"
                        f"{tree.total_resistance:.1f},{tree.total_capacitance * 1e15:.2f},{coupling * 1e15:.2f},"
                        f"{pins * 1e15:.2f},{share:.3f}")
        summary.append((spec, group, shares))
    (folder / "groups.csv").write_text(f"# generated by {command}; pin capacitances from {source.relative_to(ROOT)}, "
                                       "the larger of rise and fall\n" + "\n".join(rows) + "\n")
    if arguments.doc:
        write_group_summary(kit, layers, tables, summary, f"{command} --doc")
    shares = [share for _, _, found in summary for share in found[:1]]
    print(f"{folder.relative_to(ROOT)}: {len(summary)} groups, victim coupling share {min(shares):.2f} to "
          f"{max(shares):.2f}")
    return 0


def write_group_summary(kit, layers, tables, summary, command):
    """The rules' figures per layer and spacing, and every group with the coupling share of each net, as tables
    that doc/nets.rst includes."""
    figures = []
    for name in kit.routing_layers:
        layer = layers[name]
        for multiple in sorted({spec.multiple for spec, _, _ in summary}):
            beside = coupled.side(kit, layer, multiple, tables)
            figures.append((name, f"Metal {beside.table.metal} OVER 0", f"{beside.spacing:g} ({multiple}x)",
                            f"{beside.coupling * 1e15:.4f}", f"{beside.fringe * 1e15:.4f}", f"{beside.open * 1e15:.4f}",
                            f"{beside.ground(1) * 1e15:.4f}", f"{beside.ground(2) * 1e15:.4f}",
                            f"{layer.capacitance(1.0) * 1e15:.4f}"))
    groups = []
    for spec, group, shares in summary:
        groups.append((spec.name + (f" ({spec.review})" if spec.review else ""), spec.table_split,
                       f"{group.shape['layer']}, {group.shape['spacing']:g} um", spec.aggressors,
                       f"{group.shape['coupled']:.0f}", f"{group.shape['lengths'][0]:.0f}",
                       f"{group.victim.total_capacitance * 1e15:.1f}", f"{group.coupling(group.victim.name) * 1e15:.1f}",
                       f"{shares[0]:.2f}", ", ".join(f"{share:.2f}" for share in shares[1:])))
    write_generated(f"coupled_{kit.name}.rst", command,
                    list_table(("layer", "rules table", "spacing (um)", "coupling (fF/um)", "facing side (fF/um)",
                                "open side (fF/um)", "victim ground, one aggressor (fF/um)",
                                "victim ground, two aggressors (fF/um)", "LEF (fF/um)"), figures),
                    list_table(("group", "split", "layer and spacing", "aggressors", "coupled (um)", "victim (um)",
                                "victim ground (fF)", "victim coupling (fF)", "victim share", "aggressor shares"),
                               groups))


def committed_groups(kit, splits=("tuning", "heldout")):
    found = sorted(path for split in splits for path in (groups_folder(kit) / split).glob("*.spef"))
    if not found:
        raise nets.NetError(f"no groups in {groups_folder(kit).relative_to(ROOT)}; run python -m kozeff groups "
                            f"--kit {kit.name}")
    return found


def command_read_groups(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner()
    folder = ROOT / "build" / "sta" / kit.name / "groups"
    items = []
    for path in committed_groups(kit):
        group = coupled.read(path)
        items.append((path.with_suffix(".v"), path, f"{group.name}_top", group))
    count = coupled.read_check(library_path(kit, corner), items, folder)
    couplings = sum(len(group.couplings) for _, _, _, group in items)
    print(f"OpenSTA read {count} groups of {kit.name} ({couplings} coupling capacitors) with the library, with the "
          "coupling grounded and kept, and no warning")
    return 0


def command_poles(arguments):
    command = "python -m kozeff poles"
    rows = [f"# generated by {command}: two-pole AWE fit of every sink of every committed net (bare net, no "
            "receiver pins, driver pin as an ideal source)",
            "kit,net,sink,order,pole_1_per_ns,pole_2_per_ns,elmore_ps,fallback"]
    summary = []
    for name in sorted(kits.KITS):
        kit = kits.kit(name)
        fits = unstable = 0
        for path in committed_nets(kit):
            tree = spef.read(path)
            system = moments.system(tree)
            found = moments.node_moments(system, 4)
            for sink in tree.sinks:
                values = moments.at(system, found, sink.node)
                model = awe.fit(values)
                fits += 1
                unstable += model.order != 2
                poles = [f"{pole * 1e-9:.6g}" for pole in model.poles] + [""] * (2 - model.order)
                rows.append(f"{kit.name},{tree.name},{sink.node},{model.order},{poles[0]},{poles[1]},"
                            f"{-values[1] * 1e12:.4f},\"{model.fallback}\"")
        summary.append(f"{kit.name}: {fits} sinks, {unstable} unstable two-pole fits")
    target = ROOT / "doc" / "awe_poles.csv"
    target.write_text("\n".join(rows) + "\n")
    print(f"wrote {target.relative_to(ROOT)}; " + "; ".join(summary))
    return 0


def command_map(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    path = built_library(kit, corner)
    used = mapping.map_design(path, ROOT / "build" / "map" / kit.name / corner.name)
    print(f"Yosys mapped the test design onto {path.relative_to(ROOT)} with {', '.join(used)}; ABC ran Yosys's "
          f"default script for a Liberty library ({mapping.ABC.format(library=path.name)}, no -script)")
    return 0


def command_reference(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    library = liberty.Library(built_library(kit, corner))
    drivers = arguments.drivers or None
    rlc_lines = []
    if arguments.ci_sample and corner.name == kit.corners[0].name:
        # the held-out nets of the gate and the tuning nets that the stage check and the faults name; the
        # held-out RLC lines and their twins follow with the kit's RLC sample of drivers
        nets_ = (reference.committed(kit, cases_folder(kit), ["heldout"])
                 + reference.committed(kit, cases_folder(kit), ["tuning"], sorted(kit.ci_tuning_nets)))
        rlc_lines = reference.with_twins(reference.committed(kit, cases_folder(kit), ["rlc_heldout"]))
    elif arguments.ci_sample:
        # a later corner: CI's sample of cells on a held-out net of each family and dominance
        nets_ = reference.ci_heldout_sample(kit, reference.committed(kit, cases_folder(kit), ["heldout"]))
        drivers = [name for name in kit.ci_sample(corner) if not kit.driver(name).extra]
    else:
        splits = arguments.splits or reference.SPLITS + reference.RLC_SPLITS
        nets_ = reference.committed(kit, cases_folder(kit), splits, arguments.nets)
    nets_ = reference.with_twins(nets_)
    kinds = [reference.GATE] + ([reference.PHYSICAL] if arguments.physical != "none" else [])
    physical = set(kit.physical_sample) if arguments.physical == "sample" else None
    batches = reference.batches(kit, corner, library, nets_, kinds, physical, drivers)
    if rlc_lines:
        batches += reference.batches(kit, corner, library, rlc_lines, [reference.GATE], drivers=kit.ci_rlc_sample())
        nets_ += rlc_lines
    rc_run = any(net.family != "rlc" for net in nets_)
    rlc_run = any(net.family == "rlc" for net in nets_)
    folder = ROOT / "build" / "reference" / kit.name / corner.name
    started = time.monotonic()
    print(f"{kit.name} {corner.name}: {len(nets_)} nets, {sum(len(batch.pairs) for batch in batches)} pairs in "
          f"{len(batches)} batches ({', '.join(kinds)} sinks)", flush=True)
    with spice.Simulator(kit, ROOT / "build" / "run" / kit.name / corner.name / "reference", workers=arguments.workers,
                         cache=spice.Cache(ROOT / "build" / "cache")) as simulator:
        failures = [] if arguments.keep_going else None
        outcomes = reference.simulate(batches, simulator, kit.reference_slews,
                                      progress=lambda line: print(line, flush=True), failures=failures)
    folder.mkdir(parents=True, exist_ok=True)
    failed_file = folder / "failed.csv"
    if failures:
        rows = [(pair.driver.name, pair.net.name, batch.name, " ".join(reason.split()))
                for batch, reason in failures for pair in batch.pairs]
        dataset.write(folder, "failed.csv", rows, f"pairs whose reference run failed alone; written by python -m "
                                                  f"kozeff reference --kit {kit.name} --corner {corner.name} "
                                                  f"--keep-going")
        # the data set lists them too, since the steps after this one may stop on the rows they lack; its files
        # of an earlier run go, so that no pair keeps a value from before
        data_folder = ROOT / "build" / "data" / kit.name / corner.name
        data_folder.mkdir(parents=True, exist_ok=True)
        for name in dataset.COLUMNS:
            (data_folder / name).unlink(missing_ok=True)
        (data_folder / "failed.csv").write_text(failed_file.read_text())
        print(f"{failed_file.relative_to(ROOT)}: {len(rows)} pairs that failed alone; their rows are left out")
    elif failed_file.exists():
        failed_file.unlink()
    retries = simulator.report.retries
    retry_file = folder / "retries.csv"
    if retries:
        retry_file.write_text(reference.retry_csv(retries))
        print(f"{retry_file.relative_to(ROOT)}: {len(retries)} failed batches retried pair by pair, "
              f"{sum(reason is not None for retry in retries for _, _, reason in retry.pairs)} pairs failed alone")
    else:
        retry_file.unlink(missing_ok=True)
        print("no batch failed, so none was retried pair by pair")
    # the RLC lines and their twins have a table of their own, so no RLC row reaches the steps that read
    # reference.csv
    rc_outcomes = [outcome for outcome in outcomes if outcome.batch.pairs[0].net.family != "rlc"]
    rlc_outcomes = [outcome for outcome in outcomes if outcome.batch.pairs[0].net.family == "rlc"]
    failed_pairs = {pair.name for batch, _ in failures or [] for pair in batch.pairs}
    written = []
    tables = ([("reference.csv", reference.csv_rows(kit, corner, rc_outcomes))] if rc_run else []) + \
        ([("reference_rlc.csv", reference.rlc_csv_rows(kit, corner, rlc_outcomes, failed_pairs))] if rlc_run else [])
    for name, lines in tables:
        target = folder / name
        temporary = target.with_suffix(".tmp")
        temporary.write_text("\n".join(lines) + "\n")
        temporary.replace(target)
        written.append(f"{target.relative_to(ROOT)}: {len(lines) - 1} rows")
    runs = ["batch,run,pairs,accepted_points,rejected_points,smallest_step_s,cached"]
    for outcome in outcomes:
        result = outcome.result
        runs.append(f"{outcome.batch.name},{result.name},{len(outcome.batch.pairs)},{result.accepted},{result.rejected},"
                    f"{result.smallest_step:.3e},{int(result.cached)}")
    (folder / "runs.csv").write_text("\n".join(runs[:1] + sorted(runs[1:])) + "\n")
    print(f"{'; '.join(written)}; {simulator.report.summary()}, "
          f"step {time.monotonic() - started:.1f} s; run report {(folder / 'runs.csv').relative_to(ROOT)}")
    share = reference.receiver_share(outcomes)
    rows = []
    for (driver, role), entry in share.items():
        for quantity, (count, median, worst, where) in entry.items():
            print(f"  receivers against pin capacitances, {driver} {role} {quantity}: median {median:+.2f}%, "
                  f"worst {worst:+.2f}% ({where}), {count} rows")
            rows.append((driver, role, quantity, count, median, worst, where))
    inductance = []
    for (driver, role), entry in reference.inductance_share(rlc_outcomes, failed_pairs).items():
        for quantity, (count, least, least_where, greatest, greatest_where) in entry.items():
            print(f"  inductance share, {driver} {role} {quantity}: {least:.4f} ({least_where}) to {greatest:.4f} "
                  f"({greatest_where}), {count} rows")
            inductance.append((driver, role, quantity, count, least, least_where, greatest, greatest_where))
    if arguments.doc:
        command = f"python -m kozeff reference --kit {kit.name} --doc"
        if rc_run:
            write_receiver_summary(kit, rows, command)
        if rlc_run:
            splits = f" --splits {' '.join(arguments.splits)}" if arguments.splits else ""
            write_inductance_summary(kit, inductance, f"python -m kozeff reference --kit {kit.name}{splits} --doc")
    return 0


def write_inductance_summary(kit, rows, command):
    """The range of the inductance share per driver and node, as a table that doc/results.rst includes."""
    write_generated(f"inductance_{kit.name}.rst", command, list_table(
        ("driver", "node", "quantity", "rows", "least", "greatest", "where the least is", "where the greatest is"),
        [(driver, node_label(role), quantity, count, f"{least:.4f}", f"{greatest:.4f}", least_where, greatest_where)
         for driver, role, quantity, count, least, least_where, greatest, greatest_where in rows]))


def write_receiver_summary(kit, rows, command):
    """The receiver share per driver and node, as a table that doc/results.rst includes."""
    write_generated(f"receivers_{kit.name}.rst", command, list_table(
        ("driver", "node", "quantity", "rows", "median", "worst", "where the worst is"),
        [(driver, node_label(role), quantity, count, f"{median:+.2f}%", f"{worst:+.2f}%", where)
         for driver, role, quantity, count, median, worst, where in rows]))


def command_crosstalk(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    library = liberty.Library(built_library(kit, corner))
    drivers = arguments.drivers or None
    if arguments.ci_sample:
        # the held-out groups without the skew sweep, with the victim drivers and aggressor slews that the kit
        # table names
        members = crosstalk.committed(kit, groups_folder(kit), ["heldout"])
        drivers = crosstalk.ci_victims(kit)
        slews = crosstalk.ci_aggressor_slews(kit)
    else:
        members = crosstalk.committed(kit, groups_folder(kit), arguments.splits, arguments.groups)
        slews = None
    sweep = not (arguments.ci_sample or arguments.no_sweep)
    batches = crosstalk.batches(kit, corner, library, members, drivers, skew=sweep, slews=slews)
    folder = ROOT / "build" / "reference" / kit.name / corner.name
    started = time.monotonic()
    runs = sum(len(batch.plan(kit.reference_slews)) for batch in batches)
    print(f"{kit.name} {corner.name}: {len(members)} coupled groups, {sum(len(batch.pairs) for batch in batches)} pairs "
          f"with the strong and weak aggressor drivers in {len(batches)} batches, {runs} runs"
          f"{', with the skew sweep of the held-out groups' if sweep else ', no skew sweep'}", flush=True)
    with spice.Simulator(kit, ROOT / "build" / "run" / kit.name / corner.name / "coupled", workers=arguments.workers,
                         cache=spice.Cache(ROOT / "build" / "cache")) as simulator:
        outcomes = reference.simulate(batches, simulator, kit.reference_slews,
                                      progress=lambda line: print(line, flush=True))
    rows = crosstalk.entries(kit, corner, library, outcomes)
    main = [row for row in rows if crosstalk.is_aligned(row)]
    swept = [row for row in rows if not crosstalk.is_aligned(row)]
    alignments = crosstalk.alignments(rows)
    folder.mkdir(parents=True, exist_ok=True)
    written = [("coupled.csv", crosstalk.csv_lines(main)), ("coupled_skew.csv", crosstalk.csv_lines(swept)),
               ("coupled_alignments.csv", [",".join(crosstalk.ALIGNMENT_COLUMNS)]
                + [",".join(row[column] for column in crosstalk.ALIGNMENT_COLUMNS) for row in alignments])]
    for name, lines in written:
        target = folder / name
        temporary = target.with_suffix(".tmp")
        temporary.write_text("\n".join(lines) + "\n")
        temporary.replace(target)
    report = ["batch,run,pairs,accepted_points,rejected_points,smallest_step_s,cached"]
    for outcome in outcomes:
        result = outcome.result
        report.append(f"{outcome.batch.name},{result.name},{len(outcome.batch.pairs)},{result.accepted},"
                      f"{result.rejected},{result.smallest_step:.3e},{int(result.cached)}")
    (folder / "coupled_runs.csv").write_text("\n".join(report[:1] + sorted(report[1:])) + "\n")
    print(f"{(folder / 'coupled.csv').relative_to(ROOT)}: {len(main)} rows, {len(swept)} skew rows and "
          f"{len(alignments)} alignments; {simulator.report.summary()}, step {time.monotonic() - started:.1f} s")
    summary = crosstalk.summary(main)
    for line in crosstalk.summary_lines(summary):
        print(f"  {line}")
    worst = crosstalk.worst_alignments(alignments)
    for line in crosstalk.alignment_lines(worst):
        print(f"  {line}")
    if simulator.report.retries:
        print(f"{len(simulator.report.retries)} failed batches were retried pair by pair")
    if arguments.doc:
        command = f"python -m kozeff crosstalk --kit {kit.name}{'' if sweep else ' --no-sweep'} --doc"
        write_generated(f"crosstalk_{kit.name}.rst", command,
                        list_table(crosstalk.SUMMARY_HEADERS, crosstalk.summary_cells(summary)),
                        list_table(crosstalk.ALIGNMENT_HEADERS, crosstalk.alignment_cells(worst)) if worst else [])
    return 0


def command_coupled_stage(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    library = liberty.Library(built_library(kit, corner))
    members = crosstalk.committed(kit, groups_folder(kit))
    source = ROOT / "build" / "reference" / kit.name / corner.name
    groups = coupledstage.read_reference(source / "coupled.csv")
    swept = {} if arguments.ci_sample else coupledstage.read_reference(source / "coupled_skew.csv", allow_missing=True)
    folder = ROOT / "build" / "stage" / kit.name / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    workers = spice.default_workers() if arguments.workers is None else arguments.workers
    report = lambda line: print(line, flush=True)
    started = time.monotonic()
    clock = ModelClock()
    with clock:
        modelled = coupledstage.model_all(kit, library, members, {**groups, **swept}, progress=report, workers=workers)
    coupledstage.write_csv(folder / "coupled_stage.csv", coupledstage.COLUMNS,
                           coupledstage.table_rows(kit, corner, modelled))
    stopped = sum(1 for entry in modelled if entry.stopped)
    refused = sum(1 for entry in modelled if entry.factor_stopped and not entry.stopped)
    report(f"{(folder / 'coupled_stage.csv').relative_to(ROOT)}: {len(modelled)} coupled rows modelled "
           f"({len(swept)} of the skew sweep), {stopped} stopped by the gated model and {refused} more by the "
           f"switch-factor model, {time.monotonic() - started:.1f} s")
    report(clock.line(len(modelled), workers, "coupled groups, both models"))

    listed = pending.rows((ROOT / "signoff" / "pending").read_text())
    prefix = coupledstage.row_prefix(kit, corner)
    for split in ("coupled_tuning", "coupled_heldout"):
        for verdict in coupledstage.judge(modelled, split):
            status = "within" if verdict.passed else "MISSES"
            report(f"{split} {verdict.driver} {verdict.pin} output {verdict.output_edge} ({verdict.rows} rows): gated "
                   f"model {status} 5% or 2 ps, {coupledstage.verdict_text(verdict)}")
            report(f"  switch-factor model beside it: {coupledstage.factor_text(verdict)}")
    for line in coupledstage.miss_lines(coupledstage.judge(modelled), prefix):
        report(f"open row: {line}")
    sweep = coupledstage.skew_report(modelled)
    if sweep:
        coupledstage.write_csv(folder / "coupled_skew_report.csv", coupledstage.SKEW_COLUMNS,
                               [[row[column] for column in coupledstage.SKEW_COLUMNS] for row in sweep])
        for row in sweep:
            report(f"skew sweep {row['group']} {row['driver']} {row['pin']} {row['input_edge']} {row['aggressor']} "
                   f"{row['mode']} at {row['aggressor_slew_ps']} ps, {row['node']}: worst alignment "
                   f"{row['ngspice_worst_skew_slews']} slews ({row['ngspice_worst_delay_ps']} ps) in ngspice, "
                   f"{row['model_worst_skew_slews'] or 'none'} slews ({row['model_worst_delay_ps'] or '-'} ps) in the "
                   f"gated model" + (f", {row['stopped']} model rows stopped" if row["stopped"] != "0" else ""))
    else:
        report("no skew sweep in the reference tables, so none was reported; make reference runs it")
    if arguments.doc:
        write_coupled_summary(kit, modelled, sweep, f"python -m kozeff coupled --kit {kit.name} --doc")
    sample = (crosstalk.ci_victims(kit), crosstalk.ci_aggressor_slews(kit)) if arguments.ci_sample else None
    problems = coupledstage.gate_problems(kit, modelled, listed, members, prefix, sample)
    if problems:
        raise coupledstage.CrosstalkError("; ".join(problems))
    return 0


def write_coupled_summary(kit, modelled, sweep, command):
    """The crosstalk gate per victim arc with both models, and the skew sweep per group, as tables that
    doc/results.rst includes."""
    gate = []
    for split in ("coupled_tuning", "coupled_heldout"):
        for verdict in coupledstage.judge(modelled, split):
            cells = []
            for chosen in (verdict.worst, verdict.factor_worst):
                cells += [f"{chosen[quantity][0].percent:+.2f}%" if quantity in chosen else "" for quantity in
                          stage.QUANTITIES]
            gate.append((split.split("_")[1], verdict.driver, f"{verdict.pin} {verdict.output_edge}", verdict.rows,
                         *cells[:2], len(verdict.stopped), *cells[2:], verdict.factor_stopped))
    skews = [(group, count, found, f"{row['driver']} {row['input_edge']}, {row['aggressor']} {row['mode']} at "
              f"{row['aggressor_slew_ps']} ps, {row['node']}", f"{row['ngspice_worst_skew_slews']} ({row['ngspice_worst_delay_ps']})",
              f"{row['model_worst_skew_slews']} ({row['model_worst_delay_ps']})" if row["model_worst_skew_slews"] else "stopped")
             for group, count, found, row in coupledstage.skew_groups(sweep)]
    write_generated(f"coupled_stage_{kit.name}.rst", command, list_table(
        ("groups", "victim driver", "pin and output edge", "rows", "gated delay", "gated slew", "gated stopped",
         "switch-factor delay", "switch-factor slew", "switch-factor refused"), gate))
    if skews:
        write_generated(f"coupled_skew_{kit.name}.rst", command, list_table(
            ("group", "swept settings", "model's worst skew within a quarter slew of ngspice's",
             "setting of the latest alignment", "ngspice worst skew in slews (delay ps)",
             "gated model worst skew in slews (delay ps)"), skews))


def command_coupled_sta(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    library_file = built_library(kit, corner)
    members = {member.group.name: member for member in crosstalk.committed(kit, groups_folder(kit))}
    rows = coupledstage.read_stage(ROOT / "build" / "stage" / kit.name / corner.name / "coupled_stage.csv")
    splits = [coupled.SPLITS[split] for split in (arguments.splits or coupled.SPLITS)]
    rows = [row for row in rows if row["split"] in splits and (row["mode"] == crosstalk.QUIET or float(row["skew_ps"]) == 0)]
    if not rows:
        raise sta.StaError(f"no aligned rows of the {', '.join(splits)} groups in coupled_stage.csv")
    strong = next(aggressor for aggressor in crosstalk.aggressor_drivers(kit) if aggressor.role == "strong")
    conditions = {}
    for row in rows:
        key = (row["driver"], row["pin"], row["input_edge"], row["state"], row["input_slew_ps"], row["group"])
        if key not in conditions:
            if key[5] not in members:
                raise coupledstage.CrosstalkError(f"coupled_stage.csv names group {key[5]}, which is not committed")
            driver = kit.driver(key[0])
            # OpenSTA times the victim alone, so the aggressors keep the strong driver whatever the row's
            conditions[key] = (key, coupled.with_drivers(members[key[5]].group, driver, strong.driver), driver, key[1],
                               key[2], stage.parse_state(key[3]), float(key[4]) * 1e-12)
    folder = ROOT / "build" / "sta" / kit.name / corner.name
    requests, numbers = coupledstage.coupled_requests(kit, list(conditions.values()), folder)
    started = time.monotonic()
    found = sta.run_dcalc(library_file, requests, "dmp_ceff_elmore", folder, "_coupled")
    print(f"{kit.name} {corner.name}: OpenSTA timed {len(conditions)} victim conditions of "
          f"{len({key[5] for key in conditions})} groups at coupling reduction factors 0, 1 and 2 and with the "
          f"coupling kept, {len(numbers)} rows in {time.monotonic() - started:.1f} s", flush=True)
    values, table = {}, {}
    for number, (key, coupling, input_edge, output_edge, victim) in sorted(numbers.items()):
        for node, role, delay, slew in sta.coupled_values(number, found, key, input_edge, output_edge, victim):
            values[(key[5], *key[:5], coupling, node)] = (delay, slew)
            table.setdefault((key, node), {"role": role})[coupling] = (delay, slew)
    lines = []
    for (key, node), entry in sorted(table.items()):
        driver, pin, input_edge, state, slew, group = key
        lines.append([kit.name, corner.name, group, members[group].split, driver, pin, input_edge, state, slew, node,
                      entry["role"], *(f"{entry[coupling][index] * 1e12:.4f}" for coupling in sta.COUPLINGS
                                       for index in range(2))])
    coupledstage.write_csv(folder / "coupled_opensta.csv", coupledstage.OPENSTA_COLUMNS, lines)
    findings = []
    for split in splits:
        for setting, quantity, count, over, error, row in coupledstage.opensta_findings(rows, values, split):
            findings.append((split, setting, quantity, count, over, error, row))
            print(f"OpenSTA at the matching factor, {split} {setting} {quantity}: {over} of {count} rows past 5% or "
                  f"2 ps, worst {error.percent:+.2f}% ({error.error * 1e12:+.2f} ps of {error.ngspice * 1e12:.1f} ps) "
                  f"at {row['node']}, {row['group']}, {row['driver']} {row['pin']} {row['input_edge']}"
                  f"{' ' + row['state'] if row['state'] else ''}, {row['aggressor']}")
    kept = [abs(entry["keep"][index] - entry["1"][index]) for entry in table.values() for index in range(2)]
    print(f"with -keep_capacitive_coupling OpenSTA differs from factor 1 by at most {max(kept) * 1e12:.4f} ps")
    if arguments.doc:
        write_generated(f"coupled_opensta_{kit.name}.rst", f"python -m kozeff coupled-sta --kit {kit.name} --doc",
                        list_table(("groups", "aggressors", "quantity", "rows", "past 5% or 2 ps", "worst", "where"),
                                   [(split.split("_")[1], setting, quantity, count, over, f"{error.percent:+.2f}%",
                                     f"{row['group']} {row['node']}, {row['driver']} {row['pin']} {row['input_edge']}"
                                     f"{' ' + row['state'] if row['state'] else ''}, {row['aggressor']}")
                                    for split, setting, quantity, count, over, error, row in findings]))
    return 0


def coupled_rows(kit, corner, library, member, driver, aggressor, case):
    """The reference rows of one pair and setting simulated alone, as the coupled table holds them."""
    arcs = characterise.arcs(driver.function, kit.input_pins(driver.name), driver.output, driver.name)
    pair = crosstalk.Pair(member, driver, aggressor, coupled.with_drivers(member.group, driver, aggressor.driver))
    name = f"xtrow_{kit.name}_{corner.name}_{driver.name}_{member.group.name}_{aggressor.driver.name}"
    batch = crosstalk.Batch(name, kit, corner, driver, [pair], library, arcs=arcs)
    with spice.Simulator(kit, ROOT / "build" / "run" / kit.name / corner.name / "row", workers=1,
                         cache=spice.Cache(ROOT / "build" / "cache")) as simulator:
        result, = simulator.run(batch.deck(), [batch.run(case)])
        summary = simulator.report.summary()
    share = crosstalk.coupling_share(library, member.group, case.output_edge)
    rows = [{"split": member.split, "node": row["node"], "role": row["role"], "output_edge": case.output_edge,
             "coupling_share": f"{share:.4f}", "delay_ps": f"{row['delay'] * 1e12:.4f}",
             "slew_ps": f"{row['slew'] * 1e12:.4f}"} for row in batch.rows(case, result)]
    return rows, summary


def command_coupled_row(arguments):
    """The crosstalk check of one victim arc and aggressor setting on one group: rows of the coupled table
    where it holds them, else the pair simulated alone."""
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    library = liberty.Library(built_library(kit, corner))
    member, = crosstalk.committed(kit, groups_folder(kit), None, [arguments.group])
    driver = kit.driver(arguments.driver)
    aggressors = {aggressor.driver.name: aggressor for aggressor in crosstalk.aggressor_drivers(kit)}
    if arguments.aggressor not in aggressors:
        raise coupledstage.CrosstalkError(f"{arguments.aggressor} is not an aggressor driver of kit {kit.name}")
    switching = arguments.mode != crosstalk.QUIET
    if switching and arguments.aggressor_slew is None:
        raise coupledstage.CrosstalkError(f"a {arguments.mode} aggressor needs --aggressor-slew")
    slew = f"{float(arguments.slew):.6g}"
    key = (driver.name, arguments.pin, arguments.edge, arguments.state, slew, member.group.name, arguments.aggressor,
           arguments.mode, f"{float(arguments.aggressor_slew):.6g}" if switching else "",
           f"{float(arguments.skew):.6g}" if switching else "")
    source = ROOT / "build" / "reference" / kit.name / corner.name / "coupled.csv"
    groups = {}
    if source.is_file():
        groups = {found: rows for found, rows in coupledstage.read_reference(source).items() if found == key}
    if groups:
        print(f"reference rows from {source.relative_to(ROOT)}")
    else:
        arcs = characterise.arcs(driver.function, kit.input_pins(driver.name), driver.output, driver.name)
        arc = next((arc for arc in arcs if arc.pin == arguments.pin), None)
        state = stage.parse_state(arguments.state)
        if arc is None or state not in arc.states:
            raise coupledstage.CrosstalkError(f"{driver.name} has no arc from {arguments.pin} in state "
                                              f"{arguments.state!r}")
        case = crosstalk.Case(reference.Condition(arc, state, arguments.edge, float(slew) * 1e-12),
                              coupledstage.aggression_of(key))
        rows, summary = coupled_rows(kit, corner, library, member, driver, aggressors[arguments.aggressor], case)
        groups = {key: rows}
        print(f"reference rows simulated for this pair alone ({summary})")
    entry, = coupledstage.model_all(kit, library, [member], groups)
    if entry.stopped:
        raise coupledstage.CrosstalkError(f"row stopped on {member.group.name}: {entry.stopped}")
    for error in entry.errors:
        print(f"  {error.node:10s} {error.quantity:5s} model {error.model * 1e12:9.3f} ps, ngspice "
              f"{error.ngspice * 1e12:9.3f} ps, {error.percent:+7.2f}% ({error.share:.2f} of the bound)")
    error = stage.worst(entry.errors)
    text = coupledstage.describe(error, entry.key)
    if error.share > 1:
        raise coupledstage.CrosstalkError(f"out of tolerance on {member.group.name}: {text}")
    print(f"within 5% or 2 ps on {member.group.name}: worst {text}")
    return 0


class ModelClock:
    """Wall and CPU seconds of the stage model's steps, the worker processes' CPU included: os.times counts a
    child once it has been waited for, and every pool is shut down before its step ends."""

    def __init__(self):
        self.wall = self.cpu = 0.0

    def __enter__(self):
        self.started = time.monotonic(), sum(os.times()[:4])
        return self

    def __exit__(self, *exception):
        self.wall += time.monotonic() - self.started[0]
        self.cpu += sum(os.times()[:4]) - self.started[1]

    def line(self, rows, workers, what):
        rate = f"{rows / self.cpu:.2f}" if self.cpu > 0 else "no CPU time measured, so no"
        plural = "" if workers == 1 else "s"
        return (f"stage model {what}: {rows} rows in {self.wall:.1f} s on {workers} worker{plural}, {self.cpu:.1f} "
                f"CPU seconds, {rate} rows per CPU second")


def command_stage(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    library = liberty.Library(built_library(kit, corner))
    source = ROOT / "build" / "reference" / kit.name / corner.name / "reference.csv"
    nets_ = reference.committed(kit, cases_folder(kit))
    folder = ROOT / "build" / "stage" / kit.name / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    workers = spice.default_workers() if arguments.workers is None else arguments.workers
    started = time.monotonic()
    report = lambda line: print(line, flush=True)
    clock = ModelClock()
    groups = stage.read_reference(source, "gate")
    with clock:
        evaluated = stage.evaluate(kit, library, groups, nets_, progress=report, workers=workers)
    lines = stage.csv_lines(kit, corner, evaluated)
    physical = stage.read_reference(source, "physical", allow_empty=True)
    if not physical:
        report(f"{source.relative_to(ROOT)} holds no physical reference rows; the real receivers were not compared")
    compared, receivers = [], []
    if physical:
        models = {entry.key: entry for entry in evaluated}
        compared = stage.compare(models, physical)
        lines += stage.csv_lines(kit, corner, compared, "physical")[1:]
        with clock:
            receivers = stage.evaluate_receivers(kit, library, models, physical, nets_, progress=report,
                                                 workers=workers)
    for name, written in (("stage.csv", lines), ("stage_receivers.csv", stage.csv_lines(kit, corner, receivers,
                                                                                       "physical"))):
        target = folder / name
        temporary = target.with_suffix(".tmp")
        temporary.write_text("\n".join(written) + "\n")
        temporary.replace(target)
    report(f"{(folder / 'stage.csv').relative_to(ROOT)}: {len(evaluated)} gate rows modelled, {len(compared)} compared "
           f"with the physical reference, and as many modelled again with receiver loads into stage_receivers.csv, "
           f"{time.monotonic() - started:.1f} s")
    report(clock.line(len(evaluated) + len(physical), workers, f"with kozeff's library, {len(evaluated)} gate groups "
                      f"and {len(physical)} physical groups with receiver loads"))
    if physical:
        report(stage.receiver_range_line(kit, receivers))

    listed = pending.rows((ROOT / "signoff" / "pending").read_text())
    prefix = stage.row_prefix(kit, corner)
    for split in ("tuning", "heldout"):
        verdicts = stage.judge(evaluated, split)
        for verdict in verdicts:
            status = "within" if verdict.passed else "MISSES"
            report(f"{split} {verdict.driver} {verdict.pin} output {verdict.output_edge} ({verdict.groups} groups): "
                   f"{status} 5% or 2 ps, worst {stage.describe(verdict.worst, verdict.where)}")
        over, gated = stage.over_bound(evaluated, split)
        report(f"{split}: {len(over)} of {gated} gated rows over 5% or 2 ps")
    for line in stage.miss_lines(stage.judge(evaluated, "heldout"), prefix):
        report(f"open row: {line}")
    report(stage.range_note(kit, evaluated))
    report(stage.open_row_line(kit, listed, prefix))
    for line in stage.beyond_lines(evaluated, stage.unconfirmed_beyond(kit, evaluated, listed, prefix)):
        report(line)
    for line in stage.physical_lines(kit, compared, receivers, nets_, f"{prefix}real-receivers"):
        report(line)

    linear = [entry for entry in evaluated if entry.key[5] == kit.linear_net and entry.key[2] == "rise"
              and entry.key[4] == f"{sorted(kit.reference_slews)[1] * 1e12:.6g}"]
    chosen = {}
    for entry in linear:
        chosen.setdefault(entry.key[0], entry)
    if not chosen:
        report(f"no rows of {kit.linear_net} in this reference run; the linear part was not compared with ngspice")
    with spice.Simulator(kit, ROOT / "build" / "run" / kit.name / corner.name / "linear", workers=1,
                         cache=spice.Cache(ROOT / "build" / "cache")) as simulator:
        for driver, entry in sorted(chosen.items()):
            net = next(net for net in nets_ if net.tree.name == kit.linear_net)
            tree = nets.with_driver(net.tree, kit.driver(driver))
            loads = {sink.node: library.capacitance(sink.cell, sink.pin, entry.output_edge) for sink in tree.sinks}
            found = stage.linear_check(simulator, entry, tree, loads, kit.thresholds)
            delay = max(found, key=lambda item: abs(item[1].delay - item[2]))
            slew = max(found, key=lambda item: abs(item[1].slew - item[3]))
            report(f"linear part of {' '.join(entry.key)}: two-pole against ngspice on the same circuit, worst "
                   f"delay {(delay[1].delay - delay[2]) * 1e12:+.3f} ps at {delay[0]}, worst slew "
                   f"{(slew[1].slew - slew[3]) * 1e12:+.3f} ps at {slew[0]} ({len(found)} nodes)")
    if chosen:
        report(f"linear part: {simulator.report.summary()}")

    group = stage.switched_group(receivers)
    if group is None:
        report("no held-out physical rows; the receiver model's switched circuit was not compared with ngspice")
    else:
        net = next(net for net in nets_ if net.tree.name == group[5])
        driver = kit.driver(group[0])
        with spice.Simulator(kit, ROOT / "build" / "run" / kit.name / corner.name / "switched", workers=1,
                             cache=spice.Cache(ROOT / "build" / "cache")) as simulator:
            found = stage.receiver_check(simulator, kit, library, models[group], nets.with_driver(net.tree, driver),
                                         driver)
        (delay_node, delay), (slew_node, slew) = stage.switched_worst(found)
        report(f"switched receivers of {' '.join(group)}: the time-ordered model against ngspice on the same "
               f"circuit, worst sink delay {delay:+.3f}% at {delay_node}, worst sink slew {slew:+.3f}% at {slew_node} "
               f"({len(found) - 1} sinks); {simulator.report.summary()}")

    if arguments.shipped:
        shipped = liberty.Library(kit.path(corner.shipped_liberty))
        report(f"stage model with the kit's shipped tables ({shipped.path.name}), reported and never gated")
        shipped_clock = ModelClock()
        with shipped_clock:
            entries = stage.evaluate(kit, library, groups, nets_, driver_library=shipped, workers=workers)
        report(shipped_clock.line(len(entries), workers, "with the shipped tables"))
        target = folder / "stage_shipped.csv"
        temporary = target.with_suffix(".tmp")
        temporary.write_text("\n".join(stage.csv_lines(kit, corner, entries, "gate", "shipped")) + "\n")
        temporary.replace(target)
        rows = stage.shipped_lines(kit, library, entries)
        for driver, quantity, role, count, median, worst, *table in rows:
            share = f", shipped table against kozeff's at Ceff median {table[0]:+.2f}%, worst {table[1]:+.2f}%" \
                if table else ""
            report(f"shipped tables, {driver} {quantity} at the {'driver output' if role == 'driver' else 'sinks'}: "
                   f"median {median:+.2f}%, worst {worst:+.2f}% over {count} gated rows{share}")
        if arguments.doc:
            write_shipped_summary(kit, rows, f"python -m kozeff stage --kit {kit.name} --shipped --doc")
    if arguments.doc:
        write_stage_summary(kit, stage.summary(evaluated), stage.summary(compared), stage.summary(receivers),
                            f"python -m kozeff stage --kit {kit.name} --doc")
    sample = None
    if arguments.ci_sample and corner.name != kit.corners[0].name:
        sample = ([name for name in kit.ci_sample(corner) if not kit.driver(name).extra],
                  reference.ci_heldout_sample(kit, nets_))
        unlisted, stale = stage.claims(stage.judge(evaluated, "heldout"), listed, prefix)
        for arc in stale:
            report(f"{prefix}{arc} is within the bound on CI's sample of held-out nets; make stage judges it on "
                   f"every held-out net")
    problems = stage.gate_problems(kit, evaluated, listed, nets_, prefix, sample)
    if sample is not None and not physical:
        report(f"CI's sample at {corner.name} runs no physical reference, so the receiver model and "
               f"{prefix}real-receivers were not checked here; make stage checks them on every held-out net")
    else:
        problems += stage.receiver_problems(kit, receivers, listed, nets_, f"{prefix}real-receivers")
    problems += rlc_stage(kit, corner, library, listed, arguments, workers, report)
    if problems:
        raise stage.StageError("; ".join(problems))
    return 0


def rlc_stage(kit, corner, library, listed, arguments, workers, report):
    """The stage model of every RLC line and twin of the corner's RLC reference into stage_rlc.csv, the RLC
    gate on the held-out lines, the twins' errors beside the lines', and the second simulation of the least
    damped group. Returns what fails. Every corner needs the RLC reference, except a later corner on CI's
    sample, which runs none."""
    source = ROOT / "build" / "reference" / kit.name / corner.name / "reference_rlc.csv"
    target = ROOT / "build" / "stage" / kit.name / corner.name / "stage_rlc.csv"
    first = corner.name == kit.corners[0].name
    if not source.is_file():
        target.unlink(missing_ok=True)
        if arguments.ci_sample and not first:
            report(f"CI's sample at {corner.name} runs no RLC reference, so the RLC gate was not run here; make stage "
                   f"runs it at every corner")
            return []
        return [f"missing {source.relative_to(ROOT)}, so the RLC gate did not run at {corner.name}; run python -m "
                f"kozeff reference first"]
    nets_ = reference.with_twins(reference.committed(kit, cases_folder(kit), reference.RLC_SPLITS))
    groups, twin_groups, shares = inductance.read_reference(source)
    clock = ModelClock()
    with clock:
        lines = inductance.evaluate(kit, library, groups, nets_, report, workers)
        twins = inductance.evaluate(kit, library, twin_groups, nets_, report, workers)
    temporary = target.with_suffix(".tmp")
    temporary.write_text("\n".join(inductance.csv_lines(kit, corner, lines + twins, shares)) + "\n")
    temporary.replace(target)
    report(f"{target.relative_to(ROOT)}: {len(lines)} RLC groups and as many of their twins modelled")
    report(clock.line(len(lines) + len(twins), workers, f"on RLC lines, {len(lines)} groups and {len(twins)} of "
                      f"their twins"))

    prefix = inductance.prefix_of(kit, corner)
    for split in reference.RLC_SPLITS:
        for verdict in stage.judge(lines, split, inductance.FAMILIES):
            status = "within" if verdict.passed else "MISSES"
            report(f"{split} {verdict.driver} {verdict.pin} output {verdict.output_edge} ({verdict.groups} groups): "
                   f"{status} 5% or 2 ps, worst {stage.describe(verdict.worst, verdict.where)}")
        over, gated = stage.over_bound(lines, split, inductance.FAMILIES)
        report(f"{split}: {len(over)} of {gated} RLC groups over 5% or 2 ps")
        for line in inductance.twin_lines(lines, twins, split):
            report(f"twins beside lines, {line}")
        for (driver, quantity), (value, key, node) in sorted(inductance.share_worst(shares, lines, split).items()):
            report(f"{split} {driver} {quantity}: largest inductance share {value:.4f} at {node}, {key[5]}, "
                   f"{key[1]} {key[2]}{' ' + key[3] if key[3] else ''}, {key[4]} ps")
    for line in inductance.miss_lines(inductance.judge(lines), prefix):
        report(f"open row: {line}")
    report(inductance.extrapolated_line(lines))
    if arguments.doc:
        write_rlc_stage_summary(kit, lines, twins, shares, f"python -m kozeff stage --kit {kit.name} --doc")

    chosen = inductance.underdamped_group(lines)
    if chosen is None:
        report("no RLC group of this run has an RLC pi that overshoots behind Rd, so none is underdamped and the second "
               "simulation was not run; tests/test_stage_ngspice.py runs it on one at the fast corner")
    else:
        net = next(net for net in nets_ if net.name == chosen.key[5])
        tree = nets.with_driver(net.tree, kit.driver(chosen.key[0]))
        loads = {sink.node: library.capacitance(sink.cell, sink.pin, chosen.output_edge) for sink in tree.sinks}
        with spice.Simulator(kit, ROOT / "build" / "run" / kit.name / corner.name / "linear_rlc", workers=1,
                             cache=spice.Cache(ROOT / "build" / "cache")) as simulator:
            found = stage.linear_check(simulator, chosen, tree, loads, kit.thresholds)
        report(f"second simulation of {' '.join(chosen.key)}, whose RLC pi behind Rd "
               f"{chosen.result.thevenin.resistance:.1f} ohm overshoots by {100 * inductance.overshoot(chosen):.2f}% "
               f"under a step: the model's second step against ngspice on the same Thevenin ramp, Rd and RLC line; "
               f"{simulator.report.summary()}")
        for line in inductance.check_lines(found):
            report(line)

    drivers = kit.ci_rlc_sample() if arguments.ci_sample and first else None
    if drivers:
        report(f"RLC gate on CI's sample: the held-out lines under {', '.join(drivers)}; make stage gates every driver")
    return inductance.gate_problems(kit, lines, listed, nets_, prefix, drivers)


def write_rlc_stage_summary(kit, lines, twins, shares, command):
    """Per split, driver and quantity, the worst error on the RLC lines and on their twins and the largest
    inductance share, as a table that doc/results.rst includes."""
    rows = []
    for split in reference.RLC_SPLITS:
        line_worst = stage.worst_by(lines, lambda entry, error: entry.key[0], split, inductance.FAMILIES)
        twin_worst = stage.worst_by(twins, lambda entry, error: entry.key[0], split, inductance.FAMILIES)
        share = inductance.share_worst(shares, lines, split)
        for driver, quantity in sorted(line_worst):
            error, where = line_worst[(driver, quantity)]
            twin = twin_worst[(driver, quantity)][0]
            value, key, node = share[(driver, quantity)]
            rows.append((split, driver, quantity, f"{error.percent:+.2f}% ({error.share:.2f})",
                         f"{where[5]} {error.node}, {where[1]} {where[2]}, {where[4]} ps",
                         f"{twin.percent:+.2f}% ({twin.share:.2f})", f"{value:.4f}",
                         f"{key[5]} {node}, {key[1]} {key[2]}, {key[4]} ps"))
    write_generated(f"stage_rlc_{kit.name}.rst", command, list_table(
        ("lines", "driver", "quantity", "worst on the lines (share of the bound)", "where", "worst on the twins",
         "largest inductance share", "where the share is"), rows))


def write_stage_summary(kit, gate, physical, receivers, command):
    """Median and worst stage errors per split, driver and node, as a table that doc/results.rst includes."""
    table = []
    for kind, rows in (("gate", gate), ("physical", physical), ("physical, receiver loads", receivers)):
        for split, driver, role, quantity, count, median, error, where in rows:
            _, pin, input_edge, state, slew, net = where
            table.append((f"{kind}, {split}", driver, node_label(role), quantity, count, f"{median:+.2f}%",
                          f"{error.percent:+.2f}%",
                          f"{net} {error.node}, {pin} {input_edge}{' ' + state if state else ''}, {slew} ps"))
    write_generated(f"stage_{kit.name}.rst", command, list_table(
        ("reference and nets", "driver", "node", "quantity", "rows", "median", "worst", "where the worst is"), table))


def command_stage_row(arguments):
    """The stage check of one row: rows of the reference table where it holds them, else one pair simulated."""
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    library = liberty.Library(built_library(kit, corner))
    net = reference.committed(kit, cases_folder(kit), reference.SPLITS + reference.RLC_SPLITS, [arguments.net])[0]
    driver = kit.driver(arguments.driver)
    state = stage.parse_state(arguments.state)
    slew = f"{float(arguments.slew):.6g}"
    key = (driver.name, arguments.pin, arguments.edge, arguments.state, slew, net.tree.name)
    table = "reference_rlc.csv" if net.family == "rlc" else "reference.csv"
    source = ROOT / "build" / "reference" / kit.name / corner.name / table
    groups = {}
    if source.is_file():
        groups = {found: rows for found, rows in stage.read_reference(source).items() if found == key}
    if groups:
        print(f"reference rows from {source.relative_to(ROOT)}")
    else:
        arcs = characterise.arcs(driver.function, kit.input_pins(driver.name), driver.output, driver.name)
        arc = next((arc for arc in arcs if arc.pin == arguments.pin), None)
        if arc is None or state not in arc.states:
            raise stage.StageError(f"{driver.name} has no arc from {arguments.pin} in state {arguments.state!r}")
        pair = reference.Pair(net, driver, nets.with_driver(net.tree, driver))
        name = f"ref_{kit.name}_{corner.name}_gate_{driver.name}_{net.tree.name}"
        batch = reference.Batch(name, kit, corner, driver, reference.GATE, [pair], library, arcs=arcs)
        condition = reference.Condition(arc, state, arguments.edge, float(slew) * 1e-12)
        with spice.Simulator(kit, ROOT / "build" / "run" / kit.name / corner.name / "row", workers=1,
                             cache=spice.Cache(ROOT / "build" / "cache")) as simulator:
            outcomes = reference.simulate([batch], simulator, [condition.slew], progress=lambda line: None)
        outcomes = [outcome for outcome in outcomes if outcome.condition == condition]
        lines = reference.csv_rows(kit, corner, outcomes)
        rows = [dict(zip(reference.COLUMNS, line.split(","))) for line in lines[1:]]
        groups = {key: rows}
        print(f"reference rows simulated for this pair alone ({simulator.report.summary()})")
    entry, = stage.evaluate(kit, library, groups, [net])
    for error in entry.errors:
        print(f"  {error.node:10s} {error.quantity:5s} model {error.model * 1e12:9.3f} ps, ngspice "
              f"{error.ngspice * 1e12:9.3f} ps, {error.percent:+7.2f}% ({error.share:.2f} of the bound)")
    error = stage.worst(entry.errors)
    text = stage.describe(error, entry.key)
    if error.share > 1:
        raise stage.StageError(f"out of tolerance on {net.tree.name}: {text}")
    print(f"within 5% or 2 ps on {net.tree.name}: worst {text}")
    return 0


def command_histograms(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    folder = ROOT / "build" / "stage" / kit.name / corner.name
    made = histograms.draw_all(folder / "stage.csv", kit.name, folder)
    made.update(histograms.draw_receivers(folder / "stage_receivers.csv", kit.name, folder))
    for path, drawn in made.items():
        total = sum(int(values.sum()) for values in drawn.values())
        print(f"{path.relative_to(ROOT)}: {total} errors drawn; "
              + ", ".join(f"{quantity} {split} {role} {int(values.sum())}"
                          for (quantity, split, role), values in drawn.items()))
    return 0


def write_shipped_summary(kit, rows, command):
    """The stage error with the kit's shipped tables and its table share, as a table for doc/results.rst."""
    write_generated(f"shipped_{kit.name}.rst", command, list_table(
        ("driver", "quantity", "node", "rows", "median", "worst", "table share, median", "table share, worst"),
        [(driver, quantity, node_label(role), count, f"{median:+.2f}%", f"{worst:+.2f}%",
          f"{table[0]:+.2f}%" if table else "", f"{table[1]:+.2f}%" if table else "")
         for driver, quantity, role, count, median, worst, *table in rows]))


def command_metrics(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    library = liberty.Library(built_library(kit, corner))
    nets_ = reference.committed(kit, cases_folder(kit), arguments.splits)
    slews = sorted(kit.reference_slews)
    chosen = slews if arguments.slews == "all" else [slews[1]]
    thresholds = kit.thresholds
    durations = [0.0] + [slew / thresholds.span for slew in chosen]
    batches = metrics.batches(kit, library, nets_)
    folder = ROOT / "build" / "metrics" / kit.name / corner.name
    started = time.monotonic()
    print(f"{kit.name}: {len(nets_)} bare nets in {len(batches)} batches, a step and ramps of "
          f"{', '.join(f'{slew * 1e12:.6g}' for slew in chosen)} ps ({thresholds.low:.0%} to {thresholds.high:.0%})",
          flush=True)
    with spice.Simulator(kit, ROOT / "build" / "run" / kit.name / corner.name / "metrics", workers=arguments.workers,
                         cache=spice.Cache(ROOT / "build" / "cache")) as simulator:
        found = metrics.simulate(batches, simulator, durations)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "metrics.csv"
    temporary = target.with_suffix(".tmp")
    temporary.write_text("\n".join(metrics.csv_lines(kit, found)) + "\n")
    temporary.replace(target)
    print(f"{target.relative_to(ROOT)}: {len(found)} sink responses; {simulator.report.summary()}, "
          f"step {time.monotonic() - started:.1f} s")
    rows = metrics.summary(found, thresholds)
    for metric, dominance, kind, count, median, worst, where in rows:
        print(f"  {metric} on {dominance}-end nets, {kind}: median {median:+.2f}%, worst {worst:+.2f}% ({where}), "
              f"{count} sinks")
    made = histograms.draw_metrics(found, kit.name, folder, thresholds)
    print(f"histograms: {', '.join(str(path.relative_to(ROOT)) for path in made)}")
    if arguments.doc:
        write_metric_summary(kit, rows, f"python -m kozeff metrics --kit {kit.name} --doc")
    return 0


def write_metric_summary(kit, rows, command):
    """Median and worst error of every metric by family and input, as a table that doc/models.rst includes."""
    write_generated(f"metrics_{kit.name}.rst", command, list_table(
        ("metric", "nets", "input", "sinks", "median", "worst", "where the worst is"),
        [(metric, f"{dominance}-end", kind, count, f"{median:+.2f}%", f"{worst:+.2f}%", where)
         for metric, dominance, kind, count, median, worst, where in rows]))


CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima", "ccs_ceff")


def command_opensta(arguments):
    import csv
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    library_file = built_library(kit, corner)
    source = ROOT / "build" / "reference" / kit.name / corner.name / "reference.csv"
    nets_ = {net.tree.name: net for net in reference.committed(kit, cases_folder(kit))}
    splits = arguments.splits or ["tuning", "heldout"]
    gate = {key: rows for key, rows in stage.read_reference(source).items() if nets_[key[5]].split in splits}
    physical = stage.read_reference(source, "physical", allow_empty=True)
    if not gate:
        raise sta.StaError(f"{source.relative_to(ROOT)} holds no gate rows of the {', '.join(splits)} nets")
    model_file = ROOT / "build" / "stage" / kit.name / corner.name / "stage.csv"
    if not model_file.is_file():
        raise stage.StageError(f"missing {model_file.relative_to(ROOT)}; run python -m kozeff stage first")
    model = {}
    with model_file.open(newline="") as handle:
        for row in csv.DictReader(handle):
            if row["library"] == "kozeff" and row["reference"] == "gate":
                key = (row["driver"], row["pin"], row["input_edge"], row["state"], row["input_slew_ps"], row["net"])
                model[key + (row["node"], row["quantity"])] = (float(row["model_ps"]) * 1e-12,
                                                               (float(row["c2_ff"]), float(row["r_pi_ohm"]),
                                                                float(row["c1_ff"]), float(row["ceff_ff"])))
    folder = ROOT / "build" / "sta" / kit.name / corner.name
    calculators = CALCULATORS if arguments.all_calculators else CALCULATORS[:1]
    requests, numbers = sta.peer_requests(kit, gate, nets_, folder)
    print(f"{kit.name} {corner.name}: {len(numbers)} rows of {len(requests)} pairs, calculators "
          f"{', '.join(calculators)}", flush=True)
    columns = ("kit", "corner", "calculator", "driver", "pin", "input_edge", "state", "input_slew_ps", "net", "split",
               "node", "role", "opensta_delay_ps", "opensta_wire_ps", "opensta_slew_ps", "printed_delay_ps",
               "printed_slew_ps", "waveform_slew_ps", "c2_ff", "r_pi_ohm", "c1_ff", "ceff_ff", "kozeff_delay_ps",
               "kozeff_slew_ps", "ngspice_delay_ps", "ngspice_slew_ps", "physical_delay_ps", "physical_slew_ps",
               "ccs_path")
    lines = [",".join(columns)]
    comparisons = []
    started = time.monotonic()
    for calculator in calculators:
        found = sta.run_dcalc(library_file, requests, calculator, folder)
        for number, (key, input_edge, output_edge, tree) in sorted(numbers.items()):
            block, nodes = sta.peer_values(number, found, key, input_edge, output_edge, tree)
            references = {row["node"]: row for row in gate[key]}
            physical_rows = {row["node"]: row for row in physical.get(key, [])}
            for node, role, delay, slew, wire in nodes:
                ngspice = references[node]
                real = physical_rows.get(node)
                own = {quantity: model.get(key + (node, quantity)) for quantity in ("delay", "slew")}
                if own["delay"] is None:
                    raise stage.StageError(f"{model_file.relative_to(ROOT)} has no row of {' '.join(key)} at {node}")
                values = [kit.name, corner.name, calculator, *key[:5], key[5], nets_[key[5]].split, node, role,
                          f"{delay * 1e12:.4f}", f"{wire * 1e12:.4f}" if role == "sink" else "", f"{slew * 1e12:.4f}",
                          *(f"{block[name] * 1e12:.4f}" if name in block else ""
                            for name in ("delay", "slew", "waveform_slew"))]
                values += [f"{block[name] * scale:.4f}" if name in block else ""
                           for name, scale in (("c2", 1e15), ("rpi", 1.0), ("c1", 1e15), ("ceff", 1e15))]
                values += [f"{own['delay'][0] * 1e12:.4f}", f"{own['slew'][0] * 1e12:.4f}", ngspice["delay_ps"],
                           ngspice["slew_ps"], real["delay_ps"] if real else "", real["slew_ps"] if real else "",
                           str(int(block["ccs_path"])) if "ccs_path" in block else ""]
                lines.append(",".join(values))
                comparisons.append((calculator, key, node, role, nets_[key[5]].split, delay, slew,
                                    own["delay"][0], own["slew"][0], float(ngspice["delay_ps"]) * 1e-12,
                                    float(ngspice["slew_ps"]) * 1e-12,
                                    (float(real["delay_ps"]) * 1e-12, float(real["slew_ps"]) * 1e-12) if real else None,
                                    block, own["delay"][1]))
        print(f"  {calculator}: {len(found)} rows, {time.monotonic() - started:.1f} s", flush=True)
        if calculator == "ccs_ceff":
            for line in sta.ccs_lines(comparisons):
                print("  " + line, flush=True)
    inductive, inductive_summary = opensta_rlc(kit, corner, library_file, calculators, splits, folder)
    lines += inductive
    target = folder / "opensta.csv"
    temporary = target.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(target)
    rows = sta.peer_summary(comparisons)
    for row in rows:
        print("  " + sta.describe_summary(row))
    for line in sta.pi_lines(comparisons):
        print("  " + line)
    if arguments.doc:
        write_peer_summary(kit, rows, f"python -m kozeff opensta --kit {kit.name} --all-calculators --doc")
    if arguments.doc:
        write_inductive_peer_summary(kit, inductive_summary, f"python -m kozeff opensta --kit {kit.name} "
                                                             f"--all-calculators --doc")
    print(f"{target.relative_to(ROOT)}: {len(lines) - 1} rows, {time.monotonic() - started:.1f} s")
    return 0


def opensta_rlc(kit, corner, library_file, calculators, splits, folder):
    """OpenSTA's values of every RLC row of the splits and of the same row of the twin, under each calculator,
    beside kozeff's and ngspice's, as rows of opensta.csv. OpenSTA drops the inductors of an RLC line, so it
    times a net that falls apart at every inductor; the summary gives its values on the line and the twin
    against ngspice's on each, and the inductance share that it misses. A corner without an RLC reference
    has no RLC rows, and the step says so."""
    import csv
    source = ROOT / "build" / "reference" / kit.name / corner.name / "reference_rlc.csv"
    if not source.is_file():
        print(f"  no {source.relative_to(ROOT)}, so OpenSTA timed no RLC line at {corner.name}", flush=True)
        return [], []
    wanted = tuple(f"rlc_{split}" for split in splits)
    nets_ = {net.name: net for net in reference.with_twins(reference.committed(kit, cases_folder(kit), wanted))}
    lines_, twins, shares = inductance.read_reference(source)
    groups = {key: rows for key, rows in {**lines_, **twins}.items() if key[5] in nets_}
    if not groups:
        raise sta.StaError(f"{source.relative_to(ROOT)} holds no RLC rows of the {', '.join(wanted)} lines")
    model_file = ROOT / "build" / "stage" / kit.name / corner.name / "stage_rlc.csv"
    if not model_file.is_file():
        raise stage.StageError(f"missing {model_file.relative_to(ROOT)}; run python -m kozeff stage first")
    model = {}
    with model_file.open(newline="") as handle:
        for row in csv.DictReader(handle):
            key = (row["driver"], row["pin"], row["input_edge"], row["state"], row["input_slew_ps"], row["net"])
            model[key + (row["node"], row["quantity"])] = (float(row["model_ps"]) * 1e-12,
                                                           (row["c2_ff"], row["r_pi_ohm"], row["c1_ff"],
                                                            row["ceff_ff"]))
    listed = pending.rows((ROOT / "signoff" / "pending").read_text())
    line_requests, line_numbers = sta.peer_requests(
        kit, {key: value for key, value in groups.items() if not nets_[key[5]].twin}, nets_, folder / "rlc" / "lines")
    twin_requests, twin_numbers = sta.peer_requests(
        kit, {key: value for key, value in groups.items() if nets_[key[5]].twin}, nets_, folder / "rlc" / "twins")
    print(f"  RLC lines and twins: {len(line_numbers)} and {len(twin_numbers)} rows of {len(line_requests)} pairs each",
          flush=True)
    rows, timed, problems = [], [], []
    for calculator in calculators:
        found = sta.run_dcalc(library_file, twin_requests, calculator, folder / "rlc" / "twins")
        lines_found, failures = sta.run_dcalc_pairs(library_file, line_requests, calculator, folder / "rlc" / "lines")
        row_key = f"{OPENSTA_RLC_ROW}{calculator}"
        if failures:
            first = failures[0]
            print(f"  {calculator}: OpenSTA failed on {len(failures)} of {len(line_requests)} RLC line pairs, the first "
                  f"{first[0]} ({first[1]})", flush=True)
            if row_key not in listed:
                problems.append(f"OpenSTA failed on {len(failures)} RLC line pairs under {calculator} (the first "
                                f"{first[0]}: {first[1]}) and {row_key} is not listed")
        elif row_key in listed:
            problems.append(f"OpenSTA timed every RLC line under {calculator}; remove {row_key}")
        for number, (key, input_edge, output_edge, tree) in sorted(twin_numbers.items()):
            block, nodes = sta.peer_values(number, found, key, input_edge, output_edge, tree)
            rows, timed = peer_rows(kit, corner, calculator, key, block, nodes, groups, nets_, model, model_file, rows,
                                    timed)
        for number, (key, input_edge, output_edge, tree) in sorted(line_numbers.items()):
            if str(number) not in lines_found:
                continue
            block, nodes = sta.peer_values(number, lines_found, key, input_edge, output_edge, tree)
            rows, timed = peer_rows(kit, corner, calculator, key, block, nodes, groups, nets_, model, model_file, rows,
                                    timed)
        print(f"  {calculator} on RLC lines and twins: {len(lines_found)} and {len(found)} rows", flush=True)
    summary = sta.inductive_summary(timed, shares, inductance.twin_name)
    for row in summary:
        print("  " + sta.describe_inductive(row), flush=True)
    if problems:
        raise sta.StaError("; ".join(problems))
    return rows, summary


# the open row of a calculator under which OpenSTA cannot time the RLC lines
OPENSTA_RLC_ROW = "kozeff:opensta:rlc:"


def peer_rows(kit, corner, calculator, key, block, nodes, groups, nets_, model, model_file, rows, timed):
    """opensta.csv's rows of one RLC group under one calculator, and the values that the summary compares."""
    references = {row["node"]: row for row in groups[key]}
    for node, role, delay, slew, wire in nodes:
        own = [model.get(key + (node, quantity)) for quantity in ("delay", "slew")]
        if own[0] is None or own[1] is None:
            raise stage.StageError(f"{model_file.relative_to(ROOT)} has no row of {' '.join(key)} at {node}")
        values = [kit.name, corner.name, calculator, *key[:5], key[5], nets_[key[5]].split, node, role,
                  f"{delay * 1e12:.4f}", f"{wire * 1e12:.4f}" if role == "sink" else "", f"{slew * 1e12:.4f}",
                  *(f"{block[name] * 1e12:.4f}" if name in block else "" for name in ("delay", "slew", "waveform_slew"))]
        values += [f"{block[name] * scale:.4f}" if name in block else ""
                   for name, scale in (("c2", 1e15), ("rpi", 1.0), ("c1", 1e15), ("ceff", 1e15))]
        values += [f"{own[0][0] * 1e12:.4f}", f"{own[1][0] * 1e12:.4f}", references[node]["delay_ps"],
                   references[node]["slew_ps"], "", "", str(int(block["ccs_path"])) if "ccs_path" in block else ""]
        rows.append(",".join(values))
        timed.append((calculator, key, node, role, delay, slew, float(references[node]["delay_ps"]) * 1e-12,
                      float(references[node]["slew_ps"]) * 1e-12, block))
    return rows, timed


def write_inductive_peer_summary(kit, summary, command):
    """OpenSTA on the RLC lines and on their twins per driver, calculator and node, as a table that
    doc/results.rst includes."""
    write_generated(f"opensta_rlc_{kit.name}.rst", command, list_table(
        ("driver", "calculator", "node", "quantity", "rows", "OpenSTA on the lines", "OpenSTA on the twins",
         "line against twin", "where the line is farthest from its twin", "equal rows"),
        [(driver, calculator, node_label(role), quantity, count, f"{line[0]:+.2f}%", f"{twin[0]:+.2f}%",
          f"{apart[0]:+.2f}%", apart[1], f"{equal} (share {missed[0]:.4f})" if missed else "0")
         for driver, calculator, role, quantity, count, line, twin, apart, equal, missed in summary]))


def write_peer_summary(kit, rows, command):
    def waveform_cells(waveform, count):
        if waveform is None:
            return "", ""
        rows_note = f" ({waveform[0]} rows)" if waveform[0] != count else ""
        return f"{waveform[1]:+.2f}%{rows_note}", f"{waveform[2]:+.2f}%"

    write_generated(f"opensta_{kit.name}.rst", command, list_table(
        ("driver", "calculator", "node", "quantity", "against", "OpenSTA median", "OpenSTA worst",
         "waveform slew median", "waveform slew worst", "kozeff median", "kozeff worst"),
        [(driver, calculator, node_label(role), quantity, f"{against} ({count} rows)", f"{peer[0]:+.2f}%",
          f"{peer[1]:+.2f}%", *waveform_cells(waveform, count), f"{own[0]:+.2f}%", f"{own[1]:+.2f}%")
         for driver, calculator, role, quantity, against, count, peer, own, waveform in rows]))


def command_path(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    outcome = path.run(kit, corner, built_library(kit, corner), kit.path(corner.shipped_liberty),
                       ROOT / "build" / "path" / kit.name / corner.name, cache=spice.Cache(ROOT / "build" / "cache"))
    print(f"{kit.name} {corner.name} three-stage path, {outcome.input_edge} input to {outcome.end_edge} end: OpenSTA "
          f"{outcome.arrival * 1e12:.2f} ps with kozeff's library, ngspice {outcome.delay * 1e12:.2f} ps on the "
          f"{outcome.deck} deck ({outcome.error:+.2f}% of ngspice, bound 10%); shipped library "
          f"{outcome.shipped * 1e12:.2f} ps ({outcome.shipped_error:+.2f}%, reported); {outcome.seconds:.1f} s")
    if outcome.own is not None:
        print(f"  kozeff's own deck of the path: ngspice {outcome.own * 1e12:.2f} ps ({outcome.own_error:+.2f}% of the "
              f"{outcome.deck} deck, bound {path.OWN_BOUND:.0%})")
    if outcome.reason:
        print(f"  {outcome.reason}")
    problems = path.problems(outcome, pending.rows((ROOT / "signoff" / "pending").read_text()))
    if problems:
        raise path.PathError("; ".join(problems))
    return 0


def command_data(arguments):
    import pandas
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    library = liberty.Library(built_library(kit, corner))
    nets_ = reference.committed(kit, cases_folder(kit))
    folder = ROOT / "build" / "data" / kit.name / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    header = (dataset.provenance(kit, corner, ROOT)
              + f"; written by python -m kozeff data --kit {kit.name} --corner {corner.name}")
    source = ROOT / "build" / "reference" / kit.name / corner.name
    failed_rows = dataset.read_table(source / "failed.csv", dataset.COLUMNS["failed.csv"]) \
        if (source / "failed.csv").exists() else []
    failed = {(row["driver"], row["net"]) for row in failed_rows}
    reference_table = dataset.read_table(source / "reference.csv", reference.COLUMNS)
    reference_table = [row for row in reference_table if (row["driver"], row["net"]) not in failed]
    listed = pending.rows((ROOT / "signoff" / "pending").read_text())
    withheld = dataset.withheld_by(listed, stage.row_prefix(kit, corner))
    lines = reference.with_twins(reference.committed(kit, cases_folder(kit), reference.RLC_SPLITS))
    written = [
        dataset.write(folder, "nets.csv", dataset.net_rows(kit, library, nets_ + lines), header),
        dataset.write(folder, "moments.csv", dataset.moment_rows(library, nets_ + lines), header),
        dataset.write(folder, "stage.csv", [row + ("",) * len(dataset.RLC_STAGE) for row in dataset.stage_rows(
            dataset.read_table(ROOT / "build" / "stage" / kit.name / corner.name / "stage.csv", stage.COLUMNS),
            reference_table, failed, withheld,
            dataset.read_table(ROOT / "build" / "stage" / kit.name / corner.name / "stage_receivers.csv",
                               stage.COLUMNS))] + rlc_data_rows(kit, corner, failed, listed), header),
        dataset.write(folder, "metrics.csv", dataset.metric_rows(
            dataset.read_table(ROOT / "build" / "metrics" / kit.name / corner.name / "metrics.csv",
                               metrics.COLUMNS)), header),
        dataset.write(folder, "opensta.csv", dataset.opensta_rows(
            dataset.read_table(ROOT / "build" / "sta" / kit.name / corner.name / "opensta.csv",
                               dataset.OPENSTA_SOURCE),
            failed), header),
        dataset.write(folder, "coupling.csv", dataset.coupling_rows(
            dataset.read_table(ROOT / "build" / "stage" / kit.name / corner.name / "coupled_stage.csv",
                               coupledstage.COLUMNS),
            dataset.read_table(ROOT / "build" / "sta" / kit.name / corner.name / "coupled_opensta.csv",
                               coupledstage.OPENSTA_COLUMNS)), header),
    ]
    if failed_rows:
        written.append(dataset.write(folder, "failed.csv", [tuple(row[name] for name in dataset.COLUMNS["failed.csv"])
                                                             for row in failed_rows], header))
    elif (folder / "failed.csv").exists():
        (folder / "failed.csv").unlink()
    for path in written:
        frame = pandas.read_csv(path, comment="#")
        if tuple(frame.columns) != dataset.COLUMNS[path.name]:
            raise dataset.DataError(f"{path.relative_to(ROOT)} reads back with columns {list(frame.columns)}")
    designs, expected = dataset.sdf_files(kit, reference_table, nets_, folder / "sdf", ROOT / "build" / "sta" / kit.name
                                          / corner.name / "sdf_designs")
    arrivals = sta.sdf_check(built_library(kit, corner), designs, folder / "sdf_run")
    dataset.check_arrivals(arrivals, expected)
    count = sum(len(files) for _, _, files, _ in designs)
    print(f"{folder.relative_to(ROOT)}: {', '.join(path.name for path in written)} and {count} SDF files, read by "
          f"OpenSTA with no warning; {len(expected)} annotated arrivals within 0.1 ps of the table; "
          f"{time.monotonic() - started:.1f} s")
    dataset.refuse_failures(failed_rows, (folder / "failed.csv").relative_to(ROOT))
    return 0


def rlc_data_rows(kit, corner, failed, listed):
    """The data set's stage rows of the RLC lines and twins, from stage_rlc.csv where the corner has an RLC
    reference. Without one the corner's data set holds no RLC stage rows, which the step says."""
    source = ROOT / "build" / "reference" / kit.name / corner.name / "reference_rlc.csv"
    if not source.is_file():
        print(f"no {source.relative_to(ROOT)}, so stage.csv holds no RLC rows at {corner.name}")
        return []
    table = dataset.read_table(ROOT / "build" / "stage" / kit.name / corner.name / "stage_rlc.csv", inductance.COLUMNS)
    return dataset.rlc_stage_rows(table, failed, dataset.rlc_withheld_by(listed, stage.row_prefix(kit, corner)))


def command_pending(arguments):
    pending.main(arguments.path)
    return 0


def command_sample(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    source = built_library(kit, corner)
    text, slew = characterise.one_slew_of_vectors(characterise.sample(source.read_text(), arguments.cell))
    target = ROOT / "doc" / "samples" / f"{characterise.library_name(kit, corner)}__{arguments.cell}.lib"
    command = f"python -m kozeff sample --kit {kit.name} --cell {arguments.cell}"
    target.write_text(f"/* sample generated by {command} from {source.relative_to(ROOT)}: its header and templates "
                      f"and the cell {arguments.cell}, whose output current vectors are cut to those of input slew "
                      f"{slew} ns */\n" + text)
    print(f"wrote {target.relative_to(ROOT)}")
    return 0


def command_ccs(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    source = built_library(kit, corner)
    started = time.monotonic()
    library = liberty.Library(source)
    vdd = ccs.supply(library)
    if abs(vdd - corner.vdd) > 1e-6 * corner.vdd:
        raise ccs.CcsError(f"{source.relative_to(ROOT)}: nom_voltage {vdd:g} V is not the corner's {corner.vdd:g} V")
    checked, failures = ccs.check_library(library, corner.vdd, kit.thresholds)
    print(f"{source.relative_to(ROOT)}: {checked.vectors} vectors in {checked.groups} timing groups (both output "
          f"edges) of {checked.cells} cells against the NLDM tables of their grid points, bound "
          f"{ccs.TABLE_BOUND:.0%}; worst delay {checked.worst_delay[0]:+.3%} ({checked.worst_delay[1]}), worst "
          f"slew {checked.worst_slew[0]:+.3%} ({checked.worst_slew[1]}), least reach {checked.least_reach[0]:.2%} "
          f"({checked.least_reach[1]}); {checked.tables} receiver tables of {checked.pins} input pins", flush=True)
    names = ccs.cell_names(library)
    absent = [driver.name for driver in kit.drivers if driver.name not in names]
    if absent:
        print(f"not in the library, so not checked: {', '.join(absent)}")

    tails, replays, pins = [], [], []
    workers = arguments.workers or spice.default_workers()
    if arguments.cells:
        unknown = sorted(set(arguments.cells) - set(names))
        if unknown:
            raise ccs.CcsError(f"{source.relative_to(ROOT)} has no cell {', '.join(unknown)}")
        left = [name for name in names if name not in arguments.cells]
        print(f"second ngspice runs of {', '.join(arguments.cells)} only; not run for {', '.join(left) or 'none'}")
        names = [name for name in names if name in arguments.cells]
    outcomes, report = ccs.all_second_runs(kit, corner, library, names, ROOT / "build" / "run" / kit.name / corner.name
                                           / "ccs", workers, cache=spice.Cache(ROOT / "build" / "cache"))
    for outcome in outcomes:
        if isinstance(outcome, str):
            failures.append(outcome)
            continue
        tails += outcome.tails
        replays += outcome.replays
        pins += outcome.receivers
    print(f"tail resistance at {ccs.picoseconds(kit.reference_slews[len(kit.reference_slews) // 2])} between "
          f"{ccs.femtofarads(kit.tail_loads[0])} and {ccs.femtofarads(kit.tail_loads[1])}, vectors against lumped "
          f"loads (bound {ccs.TAIL_BOUND:.0%})" + (", beside the probe's figures:" if corner == kit.corner() else ":"))
    for tail in tails:
        # the probe ran at the first corner only
        probe = ccs.PROBE.get((tail.driver, tail.edge)) if corner == kit.corner() else None
        print(f"  {tail.label}: {tail.library:.1f} ohm against {tail.lumped:.1f} ohm ({tail.error:+.2%})"
              + (f"; probe {probe:.0f} ohm" if probe else ""))
    print(f"vectors against a second ngspice run, charge at their time points (bound {ccs.CHARGE_BOUND:.0%} of load "
          "times supply):")
    for replay in replays:
        print(f"  {replay.label}: {replay.worst:.3%} at {replay.at * 1e9:.4g} ns")
    print(f"receiver tables against the second run (bound {ccs.RECEIVER_BOUND:.0%}):")
    for receiver in pins:
        print(f"  {receiver.cell}/{receiver.pin} {receiver.name} at {ccs.picoseconds(receiver.slew)}: "
              f"{ccs.femtofarads(receiver.library)} against {ccs.femtofarads(receiver.second)} "
              f"({receiver.error:+.2%})")
    failures += ccs.tail_failures(tails) + ccs.replay_failures(replays) + ccs.receiver_failures(pins)
    own = time.process_time()
    print(f"checked {checked.vectors} vectors, {checked.tables} receiver tables, {len(tails)} tail resistances, "
          f"{len(replays)} replayed vectors and {len(pins)} receiver values; {report.summary()}; "
          f"kozeff CPU {own:.1f} s, CPU {own + report.cpu_seconds:.1f} s in all, "
          f"{time.monotonic() - started:.1f} s", flush=True)
    if failures:
        for failure in failures:
            print(f"miss: {failure}")
        raise ccs.CcsError(f"{len(failures)} {'miss' if len(failures) == 1 else 'misses'} in the CCS check of "
                           f"{kit.name} {corner.name}")
    return 0


def help_format(prog):
    # argparse measures subcommand names two columns short of where it prints them, so a long name would
    # push its help onto a line of its own
    formatter = argparse.HelpFormatter(prog, max_help_position=24, width=120)
    formatter._action_max_length = 16
    return formatter


def command_parser():
    parser = argparse.ArgumentParser(prog="python -m kozeff", formatter_class=help_format)
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")
    library = commands.add_parser("library", help="characterise the kit's drivers and write the Liberty library")
    library.add_argument("--kit", required=True)
    library.add_argument("--corner")
    library.add_argument("--workers", type=int, help="ngspice sessions (default: WORKERS, else the cores)")
    library.add_argument("--cells", nargs="*")
    library.add_argument("--from-plan", action="store_true",
                         help="simulate the committed plan's grid and a fixed sample of its centres, and add no point")
    library.add_argument("--write-plan", action="store_true",
                         help="refine every driver from the starting grid and write its plan under plans/")
    library.add_argument("--doc", action="store_true", help="write the centre table to doc/centres_KIT_CORNER.rst")
    library.set_defaults(handler=command_library)
    generator = commands.add_parser("nets", help="generate the kit's nets as SPEF with Verilog wrappers in tests/cases")
    generator.add_argument("--kit", required=True)
    generator.add_argument("--doc", action="store_true",
                           help="write the summary to doc/nets_KIT.rst (Rd from the first corner's library)")
    generator.set_defaults(handler=command_nets)
    reader = commands.add_parser("read-nets", help="OpenSTA reads every net with every driver, its wrapper and the library")
    reader.add_argument("--kit", required=True)
    reader.set_defaults(handler=command_read_nets)
    grouper = commands.add_parser("groups", help="generate the kit's coupled groups as SPEF with Verilog wrappers in "
                                  "tests/cases/KIT/coupled")
    grouper.add_argument("--kit", required=True)
    grouper.add_argument("--doc", action="store_true",
                         help="write the rules' figures and the groups to doc/coupled_KIT.rst")
    grouper.set_defaults(handler=command_groups)
    group_reader = commands.add_parser("read-groups", help="OpenSTA reads every coupled group, coupling grounded and "
                                       "kept")
    group_reader.add_argument("--kit", required=True)
    group_reader.set_defaults(handler=command_read_groups)
    poles = commands.add_parser("poles", help="write the AWE poles of every sink of every committed net to doc")
    poles.set_defaults(handler=command_poles)
    runner = commands.add_parser("reference", help="ngspice runs of every driver with every committed net")
    runner.add_argument("--kit", required=True)
    runner.add_argument("--corner")
    runner.add_argument("--splits", nargs="*", choices=reference.SPLITS + reference.RLC_SPLITS)
    runner.add_argument("--nets", nargs="*")
    runner.add_argument("--ci-sample", action="store_true",
                        help="CI's sample: at the first corner every held-out net, the tuning nets that the kit "
                             "table names and the held-out RLC lines with their twins under the kit's RLC sample of "
                             "drivers, at a later corner the CI cells on a held-out net of each family and dominance")
    runner.add_argument("--drivers", nargs="*", help="only these stage drivers")
    runner.add_argument("--physical", choices=("all", "sample", "none"), default="all",
                        help="which nets also get the physical reference with receiver transistors")
    runner.add_argument("--workers", type=int, help="ngspice sessions (default: WORKERS, else the cores)")
    runner.add_argument("--doc", action="store_true", help="write the receiver share to doc/receivers_KIT.rst")
    runner.add_argument("--keep-going", action="store_true",
                        help="list the pairs of a failed batch in failed.csv and go on with the others")
    runner.set_defaults(handler=command_reference)
    crosser = commands.add_parser("crosstalk", help="ngspice runs of every driver with every coupled group, "
                                  "aggressors quiet and switching, and the skew sweep of the held-out groups")
    crosser.add_argument("--kit", required=True)
    crosser.add_argument("--corner")
    crosser.add_argument("--splits", nargs="*", choices=tuple(coupled.SEEDS))
    crosser.add_argument("--groups", nargs="*")
    crosser.add_argument("--drivers", nargs="*", help="only these victim drivers")
    crosser.add_argument("--ci-sample", action="store_true",
                         help="CI's sample: the held-out groups with the victim drivers and aggressor slews that the "
                              "kit table names, no skew sweep")
    crosser.add_argument("--no-sweep", action="store_true", help="leave out the skew sweep")
    crosser.add_argument("--workers", type=int, help="ngspice sessions (default: WORKERS, else the cores)")
    crosser.add_argument("--doc", action="store_true",
                         help="write the delay change and the worst alignments to doc/crosstalk_KIT.rst")
    crosser.set_defaults(handler=command_crosstalk)
    stager = commands.add_parser("stage", help="stage model of every reference row, gated on held-out nets")
    stager.add_argument("--kit", required=True)
    stager.add_argument("--corner")
    stager.add_argument("--doc", action="store_true", help="write the error summary to doc/stage_KIT.rst")
    stager.add_argument("--shipped", action="store_true", help="also model every row with the kit's shipped tables")
    stager.add_argument("--ci-sample", action="store_true",
                        help="at a later corner, gate only CI's sample of cells and held-out nets; at the first, gate "
                             "the held-out RLC lines under the kit's RLC sample of drivers only")
    stager.add_argument("--workers", type=int, help="model processes (default: WORKERS, else the cores)")
    stager.set_defaults(handler=command_stage)
    coupler = commands.add_parser("coupled", help="the gated and switch-factor models of every coupled "
                                  "reference row, the crosstalk gate on the held-out groups and the skew sweep")
    coupler.add_argument("--kit", required=True)
    coupler.add_argument("--corner")
    coupler.add_argument("--ci-sample", action="store_true",
                         help="CI's sample: the gate needs only the victim drivers and aggressor slews that the kit "
                              "table names, and the skew sweep is left out")
    coupler.add_argument("--workers", type=int, help="processes that model the rows (default: WORKERS, else the cores)")
    coupler.add_argument("--doc", action="store_true",
                         help="write the gate and the skew sweep to doc/coupled_stage_KIT.rst and coupled_skew_KIT.rst")
    coupler.set_defaults(handler=command_coupled_stage)
    coupled_sta = commands.add_parser("coupled-sta", help="OpenSTA's values of every aligned coupled row at "
                                      "coupling reduction factors 0, 1 and 2 and with the coupling kept")
    coupled_sta.add_argument("--kit", required=True)
    coupled_sta.add_argument("--corner")
    coupled_sta.add_argument("--splits", nargs="*", choices=tuple(coupled.SEEDS))
    coupled_sta.add_argument("--doc", action="store_true",
                             help="write OpenSTA at the matching factor against ngspice to doc/coupled_opensta_KIT.rst")
    coupled_sta.set_defaults(handler=command_coupled_sta)
    coupled_row = commands.add_parser("coupled-row", help="the crosstalk check of one victim arc and aggressor "
                                      "setting on one coupled group (the faults' command)")
    coupled_row.add_argument("--kit", required=True)
    coupled_row.add_argument("--corner")
    coupled_row.add_argument("--group", required=True)
    coupled_row.add_argument("--driver", required=True)
    coupled_row.add_argument("--pin", required=True)
    coupled_row.add_argument("--state", default="", help="side-pin values as PIN=0 PIN=1, empty for none")
    coupled_row.add_argument("--edge", required=True, choices=("rise", "fall"))
    coupled_row.add_argument("--slew", required=True, help="the victim's input slew in ps")
    coupled_row.add_argument("--aggressor", required=True, help="the aggressor driver")
    coupled_row.add_argument("--mode", required=True, choices=crosstalk.MODES)
    coupled_row.add_argument("--aggressor-slew", help="the aggressors' input slew in ps")
    coupled_row.add_argument("--skew", default="0", help="the aggressors' skew in ps")
    coupled_row.set_defaults(handler=command_coupled_row)
    row = commands.add_parser("stage-row", help="the stage check of one driver, arc, edge and slew on one net")
    row.add_argument("--kit", required=True)
    row.add_argument("--corner")
    row.add_argument("--net", required=True)
    row.add_argument("--driver", required=True)
    row.add_argument("--pin", required=True)
    row.add_argument("--state", default="", help="side-pin values as PIN=0 PIN=1, empty for none")
    row.add_argument("--edge", required=True, choices=("rise", "fall"))
    row.add_argument("--slew", required=True, help="input slew in ps")
    row.set_defaults(handler=command_stage_row)
    drawer = commands.add_parser("histograms", help="error histograms of the stage table, per kit and per driver")
    drawer.add_argument("--kit", required=True)
    drawer.add_argument("--corner")
    drawer.set_defaults(handler=command_histograms)
    metric = commands.add_parser("metrics", help="moment metrics of every sink against ngspice on the bare nets")
    metric.add_argument("--kit", required=True)
    metric.add_argument("--corner")
    metric.add_argument("--splits", nargs="*", choices=reference.SPLITS)
    metric.add_argument("--slews", choices=("all", "middle"), default="all",
                        help="ramps at every reference slew, or at the middle one only")
    metric.add_argument("--workers", type=int, help="ngspice sessions (default: WORKERS, else the cores)")
    metric.add_argument("--doc", action="store_true", help="write the error summary to doc/metrics_KIT.rst")
    metric.set_defaults(handler=command_metrics)
    peer = commands.add_parser("opensta", help="OpenSTA's timed values of every reference row beside kozeff's")
    peer.add_argument("--kit", required=True)
    peer.add_argument("--corner")
    peer.add_argument("--splits", nargs="*", choices=("tuning", "heldout"))
    peer.add_argument("--all-calculators", action="store_true",
                      help="every interconnect calculator, not the default dmp_ceff_elmore alone")
    peer.add_argument("--doc", action="store_true", help="write the summary to doc/opensta_KIT.rst")
    peer.set_defaults(handler=command_opensta)
    chain = commands.add_parser("path", help="a three-stage path timed by OpenSTA against ngspice (10%%)")
    chain.add_argument("--kit", required=True)
    chain.add_argument("--corner")
    chain.set_defaults(handler=command_path)
    data = commands.add_parser("data", help="the reference data set of a kit from the steps' tables, with SDF")
    data.add_argument("--kit", required=True)
    data.add_argument("--corner")
    data.set_defaults(handler=command_data)
    mapper = commands.add_parser("map", help="Yosys maps a small design onto the kit's written library")
    mapper.add_argument("--kit", required=True)
    mapper.add_argument("--corner")
    mapper.set_defaults(handler=command_map)
    listing = commands.add_parser("pending", help="print the open items and refuse an accuracy gate among them")
    listing.add_argument("path", nargs="?", default=str(ROOT / "signoff" / "pending"))
    listing.set_defaults(handler=command_pending)
    sample = commands.add_parser("sample", help="write one cell of a built library under doc/samples")
    sample.add_argument("--kit", required=True)
    sample.add_argument("--corner")
    sample.add_argument("--cell", required=True)
    sample.set_defaults(handler=command_sample)
    checker = commands.add_parser("ccs", help="the CCS vectors against the NLDM tables, the tail resistance and the "
                                  "receiver tables against ngspice")
    checker.add_argument("--kit", required=True)
    checker.add_argument("--corner")
    checker.add_argument("--workers", type=int, help="ngspice sessions (default: WORKERS, else the cores)")
    checker.add_argument("--cells", nargs="*", help="make the second ngspice runs for these cells only")
    checker.set_defaults(handler=command_ccs)
    return parser


def main(argv=None):
    arguments = command_parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kits.KitError, spice.SpiceError, characterise.CharacteriseError, pending.PendingError, liberty.LibertyError,
            nets.NetError, spef.SpefError, sta.StaError, moments.MomentError, awe.AweError, mapping.MapError,
            reference.ReferenceError, stage.StageError,
            histograms.HistogramError, metrics.MetricError, path.PathError, dataset.DataError, ccs.CcsError) as problem:
        print(f"kozeff: {problem}", file=sys.stderr)
        return 1
