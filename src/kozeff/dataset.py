import csv
import hashlib
import re
import subprocess
from pathlib import Path

from . import awe, moments, nets, pimodel, spice
from .coupledstage import MATCHING_FACTOR


class DataError(Exception):
    pass


# the columns of every file, with their units in their names

COLUMNS = {
    "nets.csv": ("net", "split", "family", "dominance", "layers", "sinks", "wire_resistance_ohm", "wire_capacitance_ff",
                 "pin_capacitance_ff", "total_capacitance_ff", "y1_ff", "y2_ff_ps", "y3_ff_ps2", "c2_ff", "r_pi_ohm",
                 "c1_ff", "wire_inductance_nh", "l_pi_nh"),
    "moments.csv": ("net", "node", "m0", "m1_ps", "m2_ps2", "m3_ps3", "fit_order", "pole_1_per_ns", "pole_2_per_ns",
                    "residue_1_per_ns", "residue_2_per_ns", "fallback", "pole_1_imag_per_ns", "pole_2_imag_per_ns",
                    "residue_1_imag_per_ns", "residue_2_imag_per_ns"),
    "stage.csv": ("driver", "pin", "state", "input_edge", "input_slew_ps", "net", "split", "family", "node", "role",
                  "output_edge", "ctotal_ff", "c2_ff", "r_pi_ohm", "c1_ff", "ceff_ff", "rd_ohm", "t0_ps", "dt_ps",
                  "iterations", "fit_order", "extrapolated", "kozeff_delay_ps", "kozeff_slew_ps", "ngspice_delay_ps",
                  "ngspice_slew_ps", "delay_error_pct", "slew_error_pct", "physical_delay_ps", "physical_slew_ps",
                  "receiver_delay_ps", "receiver_slew_ps", "receiver_delay_error_pct", "receiver_slew_error_pct",
                  "receiver_extrapolated", "pending_row", "l_pi_nh", "pole_1_per_ns", "pole_1_imag_per_ns",
                  "pole_2_per_ns", "pole_2_imag_per_ns", "inductance_delay_share", "inductance_slew_share"),
    "metrics.csv": ("net", "split", "family", "dominance", "node", "input", "input_slew_ps", "ngspice_delay_ps",
                    "ngspice_slew_1090_ps", "ngspice_slew_2080_ps", "elmore_ps", "d2m_ps", "one_pole_ps",
                    "awe_delay_ps", "s2m_1090_ps", "scaled_s2m_1090_ps", "awe_slew_1090_ps", "s2m_2080_ps",
                    "scaled_s2m_2080_ps", "awe_slew_2080_ps"),
    "opensta.csv": ("calculator", "driver", "pin", "state", "input_edge", "input_slew_ps", "net", "node", "role",
                    "c2_ff", "r_pi_ohm", "c1_ff", "ceff_ff", "opensta_delay_ps", "opensta_wire_ps",
                    "opensta_slew_ps", "printed_delay_ps", "printed_slew_ps", "waveform_slew_ps", "ccs_path"),
    "coupling.csv": ("group", "split", "driver", "pin", "state", "input_edge", "input_slew_ps", "output_edge",
                     "aggressor", "mode", "aggressor_slew_ps", "skew_ps", "node", "role", "coupling_share",
                     "gated_ceff_ff", "gated_delay_ps", "gated_slew_ps", "switch_factors", "factor_ceff_ff",
                     "factor_delay_ps", "factor_slew_ps", "ngspice_delay_ps", "ngspice_slew_ps", "opensta_factor",
                     "opensta_delay_ps", "opensta_slew_ps", "gated_stopped", "factor_stopped"),
    "failed.csv": ("driver", "net", "batch", "reason"),
}


# the tracked files that decide the data, unlike the manual and the README
SOURCE_FOLDERS = ("src/", "decks/", "tcl/", "tests/cases/")
SOURCE_FILES = ("Makefile", "pyproject.toml", "signoff/pending")


def is_source(name):
    return (name.startswith(SOURCE_FOLDERS) or name in SOURCE_FILES
            or re.fullmatch(r"signoff/[^/]+\.toml", name) is not None)


def changed_sources(root):
    """The tracked source files of the work tree at root that differ from its commit, staged or not, in git's
    order."""
    try:
        listed = subprocess.run(["git", "diff", "--name-only", "--no-renames", "-z", "HEAD", "--"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as problem:
        raise DataError(f"cannot compare the work tree in {root} with its commit: {problem}") from None
    return [name for name in listed.split("\0") if name and is_source(name)]


def provenance(kit, corner, root):
    """Which kozeff commit, kit files and ngspice made the data, and the thresholds at which every delay and
    slew of it is measured."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as problem:
        raise DataError(f"cannot read the kozeff commit in {root}: {problem}") from None
    changed = changed_sources(root)
    digest = hashlib.sha256()
    files = [kit.path(kit.netlist)] + spice.included_files("\n".join(kit.models(corner)), None)
    for path in files:
        digest.update(f"{path}\0".encode())
        digest.update(Path(path).read_bytes())
    edited = ""
    if changed:
        others = len(changed) - 1
        edited = f" with uncommitted changes in {changed[0]}" + (
            f" and {others} other source {'file' if others == 1 else 'files'}" if others else "")
    low, middle, high = kit.thresholds.percent()
    return (f"kozeff {commit}{edited}, kit {kit.pdk} {corner.name} files {digest.hexdigest()[:12]}, "
            f"ngspice {spice.ngspice_version()}, delays at {middle:g}% and slews from {low:g}% to {high:g}% of the "
            "supply")


def write(path, name, rows, header):
    """One data file: its provenance line, its columns and rows, written beside and renamed into place."""
    columns = COLUMNS[name]
    target = Path(path) / name
    temporary = target.with_suffix(".tmp")
    with temporary.open("w", newline="") as handle:
        handle.write(f"# {header}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            if len(row) != len(columns):
                raise DataError(f"{name}: a row of {len(row)} values against {len(columns)} columns")
            writer.writerow(row)
    temporary.replace(target)
    return target


def read_table(path, needed):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"missing {path}; run the step that writes it first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(row for row in handle if not row.startswith("#"))
        missing = [name for name in needed if name not in (reader.fieldnames or [])]
        if missing:
            raise DataError(f"{path}: no column {', '.join(missing)}")
        return list(reader)


def _ff(value):
    return f"{value * 1e15:.6g}"


def _layers(tree, kit):
    names = list(kit.routing_layers) + [kit.local_layer, kit.beyond_layer] + [name for name, _ in kit.rlc_layers]
    # an RLC line names its return layer after "over", which carries no wire of the net
    text = re.sub(r"\bover \S+", "", " ".join(tree.notes))
    return " ".join(dict.fromkeys(name for name in names if re.search(rf"\b{re.escape(name)}\b", text)))


# per net

def net_rows(kit, library, nets_):
    """One row per net by its own name (LINE_twin for a twin): an RLC line has the RLC pi with its inductance,
    every other net the RC pi and no inductance."""
    rows = []
    for net in nets_:
        tree = net.tree
        loads = {sink.node: library.capacitance(sink.cell, sink.pin, "rise") for sink in tree.sinks}
        y1, y2, y3 = moments.admittance_moments(tree, 3, loads=loads)
        pi = pimodel.reduce_rlc(tree, loads=loads) if tree.inductors else pimodel.from_moments(y1, y2, y3)
        rows.append((net.name, net.split, net.family, net.dominance, _layers(tree, kit), len(tree.sinks),
                     f"{tree.total_resistance:.6g}", _ff(tree.total_capacitance), _ff(sum(loads.values())),
                     _ff(tree.total_capacitance + sum(loads.values())), _ff(y1), f"{y2 * 1e27:.6g}",
                     f"{y3 * 1e39:.6g}", _ff(pi.near), f"{pi.resistance:.6g}", _ff(pi.far),
                     f"{tree.total_inductance * 1e9:.6g}",
                     f"{pi.inductance * 1e9:.6g}" if tree.inductors else ""))
    return rows


def _parts(values, count):
    """Real and imaginary parts of poles or residues in 1/ns, empty past the fit's order."""
    real = [f"{complex(value).real * 1e-9:.6g}" for value in values] + [""] * (count - len(values))
    imaginary = [f"{complex(value).imag * 1e-9:.6g}" for value in values] + [""] * (count - len(values))
    return real, imaginary


def moment_rows(library, nets_):
    """The moments of every sink of the bare net with its pin loads and their two-pole fit, whose poles and
    residues may be a complex pair on an RLC line."""
    rows = []
    for net in nets_:
        tree = net.tree
        loads = {sink.node: library.capacitance(sink.cell, sink.pin, "rise") for sink in tree.sinks}
        system = moments.system(tree, loads=loads)
        found = moments.node_moments(system, 4)
        for sink in tree.sinks:
            values = moments.at(system, found, sink.node)
            model = awe.fit(values, complex_pair=bool(tree.inductors))
            poles, pole_parts = _parts(model.poles, 2)
            residues, residue_parts = _parts(model.residues, 2)
            rows.append((net.name, sink.node, f"{values[0]:.9g}", f"{values[1] * 1e12:.6g}",
                         f"{values[2] * 1e24:.6g}", f"{values[3] * 1e36:.6g}", str(model.order), *poles, *residues,
                         model.fallback, *pole_parts, *residue_parts))
    return rows


# from the steps' own tables

def withheld_by(listed, prefix="kozeff:stage-model:"):
    """Which open row withholds kozeff's stage values of a driver's input pin and output edge on a net: the
    miss row of that arc and edge, else the net's beyond row, else none."""
    def withheld(driver, pin, output_edge, net):
        for row in (f"{prefix}{driver}:{pin}:{output_edge}", f"{prefix}beyond:{net}"):
            if row in listed:
                return row
        return ""
    return withheld


def _node_key(row):
    return (row["driver"], row["pin"], row["input_edge"], row["state"], row["input_slew_ps"], row["net"], row["node"])


FLAGS = ("0", "1")


def receiver_values(receiver_table, physical, failed):
    """The receiver model's delay and slew with their errors against the physical reference, per node of a
    physical reference row, from stage_receivers.csv, and whether the row was extrapolated (its driver
    tables read beyond their index, its Ceff outside the stage load range or a sink's slew outside its
    receiver table). A physical row without both values, and a value without its physical row, fail: the two
    tables are then of different runs."""
    found = {}
    for row in receiver_table:
        if row["library"] != "kozeff" or row["reference"] != "physical" or (row["driver"], row["net"]) in failed:
            continue
        if _node_key(row) not in physical:
            raise DataError(f"stage_receivers.csv holds {' '.join(_node_key(row))}, which has no physical reference "
                            f"row")
        for name in ("extrapolated", "outside_range"):
            if row[name] not in FLAGS:
                raise DataError(f"stage_receivers.csv gives {name} {row[name]!r} at {' '.join(_node_key(row))}, "
                                f"not 0 or 1")
        found.setdefault(_node_key(row), {})[row["quantity"]] = (row["model_ps"], row["error_pct"],
                                                                 "1" in (row["extrapolated"], row["outside_range"]))
    for key in physical:
        if set(found.get(key, {})) != {"delay", "slew"}:
            raise DataError(f"stage_receivers.csv holds {sorted(found.get(key, {}))} of {' '.join(key)}, not the "
                            f"receiver model's delay and slew")
    return found


def stage_rows(stage_table, reference_table, failed, withheld=lambda driver, pin, output_edge, net: "",
               receiver_table=()):
    """One row per stage row and node, kozeff's model beside both ngspice references, from stage.csv, and the
    receiver model beside the physical one where that was run. Where withheld names an open row for the arc,
    edge and net, kozeff's delay, slew and their errors are left empty and the row is named in their place:
    a model that misses is not written as a value."""
    physical = {_node_key(row): row for row in reference_table
                if row["reference"] == "physical" and (row["driver"], row["net"]) not in failed}
    receivers = receiver_values(receiver_table, physical, failed)
    merged = {}
    for row in stage_table:
        if row["library"] != "kozeff" or row["reference"] != "gate" or (row["driver"], row["net"]) in failed:
            continue
        merged.setdefault(_node_key(row), {})[row["quantity"]] = row
    rows = []
    for key, quantities in sorted(merged.items()):
        if set(quantities) != {"delay", "slew"}:
            raise DataError(f"stage.csv holds {sorted(quantities)} of {' '.join(key)}, not delay and slew")
        delay, slew = quantities["delay"], quantities["slew"]
        real = physical.get(key)
        loaded = receivers[key] if real else {"delay": ("", "", None), "slew": ("", "", None)}
        flagged = "" if not real else str(int(loaded["delay"][2] or loaded["slew"][2]))
        row = withheld(delay["driver"], delay["pin"], delay["output_edge"], delay["net"])
        model = ("", "") if row else (delay["model_ps"], slew["model_ps"])
        errors = ("", "") if row else (delay["error_pct"], slew["error_pct"])
        rows.append((delay["driver"], delay["pin"], delay["state"], delay["input_edge"], delay["input_slew_ps"],
                     delay["net"], delay["split"], delay["family"], delay["node"], delay["role"], delay["output_edge"],
                     delay["ctotal_ff"], delay["c2_ff"], delay["r_pi_ohm"], delay["c1_ff"], delay["ceff_ff"],
                     delay["rd_ohm"], delay["t0_ps"], delay["dt_ps"], delay["iterations"], delay["fit_order"],
                     delay["extrapolated"], *model, delay["ngspice_ps"], slew["ngspice_ps"], *errors,
                     real["delay_ps"] if real else "", real["slew_ps"] if real else "", loaded["delay"][0],
                     loaded["slew"][0], loaded["delay"][1], loaded["slew"][1], flagged, row))
    return rows


# the columns after pending_row, empty on the RC families
RLC_STAGE = ("l_pi_nh", "pole_1_per_ns", "pole_1_imag_per_ns", "pole_2_per_ns", "pole_2_imag_per_ns",
             "inductance_delay_share", "inductance_slew_share")


def rlc_withheld_by(listed, prefix="kozeff:stage-model:"):
    """Which open row withholds kozeff's stage values on an RLC line: the RLC row of the arc and edge. A twin is
    not gated, so nothing withholds its values."""
    def withheld(driver, pin, output_edge, net):
        row = f"{prefix}rlc:{driver}:{pin}:{output_edge}"
        return row if row in listed and not net.endswith("_twin") else ""
    return withheld


def rlc_stage_rows(rlc_table, failed, withheld=lambda driver, pin, output_edge, net: ""):
    """One row per RLC stage row and node, of a line or of its twin, from stage_rlc.csv: kozeff's model beside
    ngspice's, the RLC pi's inductance, the node's dominant mode and the ngspice inductance share of a line's
    row. The physical and receiver columns stay empty, since the RLC lines have pin-capacitance sinks only."""
    merged = {}
    for row in rlc_table:
        if (row["driver"], row["net"]) in failed:
            continue
        merged.setdefault(_node_key(row), {})[row["quantity"]] = row
    rows = []
    for key, quantities in sorted(merged.items()):
        if set(quantities) != {"delay", "slew"}:
            raise DataError(f"stage_rlc.csv holds {sorted(quantities)} of {' '.join(key)}, not delay and slew")
        delay, slew = quantities["delay"], quantities["slew"]
        for name in ("pi_l_nh", "pole_1_per_ns", "pole_1_imag_per_ns", "pole_2_per_ns", "pole_2_imag_per_ns"):
            if delay[name] != slew[name]:
                raise DataError(f"stage_rlc.csv gives {name} {delay[name]!r} and {slew[name]!r} at {' '.join(key)}")
        row = withheld(delay["driver"], delay["pin"], delay["output_edge"], delay["net"])
        model = ("", "") if row else (delay["model_ps"], slew["model_ps"])
        errors = ("", "") if row else (delay["error_pct"], slew["error_pct"])
        rows.append((delay["driver"], delay["pin"], delay["state"], delay["input_edge"], delay["input_slew_ps"],
                     delay["net"], delay["split"], delay["family"], delay["node"], delay["role"], delay["output_edge"],
                     delay["ctotal_ff"], delay["c2_ff"], delay["r_pi_ohm"], delay["c1_ff"], delay["ceff_ff"],
                     delay["rd_ohm"], delay["t0_ps"], delay["dt_ps"], delay["iterations"], delay["fit_order"],
                     delay["extrapolated"], *model, delay["ngspice_ps"], slew["ngspice_ps"], *errors,
                     "", "", "", "", "", "", "", row, delay["pi_l_nh"], delay["pole_1_per_ns"],
                     delay["pole_1_imag_per_ns"], delay["pole_2_per_ns"], delay["pole_2_imag_per_ns"],
                     delay["inductance_share"], slew["inductance_share"]))
    return rows


METRICS = ("elmore", "d2m", "one_pole", "awe_delay", "s2m_1090", "scaled_s2m_1090", "awe_slew_1090", "s2m_2080",
           "scaled_s2m_2080", "awe_slew_2080")


def metric_rows(metric_table):
    merged = {}
    for row in metric_table:
        key = (row["net"], row["split"], row["family"], row["dominance"], row["node"], row["input"],
               row["input_slew_ps"])
        entry = merged.setdefault(key, {})
        entry[row["metric"]] = row["metric_ps"]
        entry[f"ngspice_{row['quantity']}"] = row["ngspice_ps"]
    rows = []
    for key, entry in sorted(merged.items()):
        missing = [name for name in METRICS if name not in entry]
        if missing:
            raise DataError(f"metrics.csv lacks {', '.join(missing)} of {' '.join(key)}")
        rows.append(key + (entry["ngspice_delay"], entry["ngspice_slew_1090"], entry["ngspice_slew_2080"])
                    + tuple(entry[name] for name in METRICS))
    return rows


# OpenSTA's table in build/sta/KIT/CORNER/opensta.csv holds every column of the data set's, under the same names
OPENSTA_SOURCE = COLUMNS["opensta.csv"]


def opensta_rows(opensta_table, failed):
    """OpenSTA's rows as the step wrote them. ccs_path must be 0 or 1 under ccs_ceff and empty under the other
    calculators, which have no CCS path to take."""
    rows = []
    for row in opensta_table:
        if (row["driver"], row["net"]) in failed:
            continue
        allowed = FLAGS if row["calculator"] == "ccs_ceff" else ("",)
        if row["ccs_path"] not in allowed:
            raise DataError(f"opensta.csv gives ccs_path {row['ccs_path']!r} under {row['calculator']} at "
                            f"{' '.join(_node_key(row))}")
        rows.append(tuple(row[name] for name in OPENSTA_SOURCE))
    return sorted(rows)


# coupled groups

def coupling_rows(stage_table, opensta_table):
    """Every row of the coupled stage table with OpenSTA's values at the factor that matches its setting, which
    do not depend on the aggressors' driver, slew or skew. A row that OpenSTA did not time is refused."""
    timed = {}
    for row in opensta_table:
        key = tuple(row[name] for name in ("group", "driver", "pin", "input_edge", "state", "input_slew_ps", "node"))
        timed[key] = row
    rows = []
    for row in stage_table:
        key = tuple(row[name] for name in ("group", "driver", "pin", "input_edge", "state", "input_slew_ps", "node"))
        if row["mode"] not in MATCHING_FACTOR:
            raise DataError(f"coupled_stage.csv gives aggressor mode {row['mode']!r} at {' '.join(key)}")
        if key not in timed:
            raise DataError(f"coupled_opensta.csv has no row of {' '.join(key)}")
        factor = MATCHING_FACTOR[row["mode"]]
        rows.append((row["group"], row["split"], row["driver"], row["pin"], row["state"], row["input_edge"],
                     row["input_slew_ps"], row["output_edge"], row["aggressor"], row["mode"], row["aggressor_slew_ps"],
                     row["skew_ps"], row["node"], row["role"], row["coupling_share"], row["gated_ceff_ff"],
                     row["gated_delay_ps"], row["gated_slew_ps"], row["switch_factors"], row["factor_ceff_ff"],
                     row["factor_delay_ps"], row["factor_slew_ps"], row["ngspice_delay_ps"], row["ngspice_slew_ps"],
                     factor, timed[key][f"opensta_delay_{factor}_ps"], timed[key][f"opensta_slew_{factor}_ps"],
                     row["gated_stopped"], row["factor_stopped"]))
    return sorted(rows)


# reference SDF

def sdf_files(kit, reference_table, nets_, folder, designs_folder):
    """An SDF file of the ngspice values for every pair, input pin, side state and input slew of the gate
    reference, and the designs and probes that OpenSTA reads them with. Returns (designs, expected arrival by
    probe); one probe per pair checks a sink's annotated arrival against the table."""
    from . import characterise, sdf, spef

    by_name = {net.tree.name: net for net in nets_}
    drivers = {driver.name: driver for driver in kit.drivers}
    groups = {}
    for row in reference_table:
        if row["reference"] != "gate":
            continue
        key = (row["driver"], row["net"], row["pin"], row["state"], row["input_slew_ps"])
        groups.setdefault(key, {}).setdefault(row["output_edge"], {})[row["node"]] = float(row["delay_ps"]) * 1e-12
    folder = Path(folder)
    designs_folder = Path(designs_folder)
    designs_folder.mkdir(parents=True, exist_ok=True)
    pairs = {}
    for key, edges in sorted(groups.items()):
        driver_name, net_name, pin, state_text, slew = key
        if set(edges) != {"rise", "fall"}:
            raise DataError(f"the reference of {' '.join(key)} has output edges {sorted(edges)}, not rise and fall")
        driver = drivers[driver_name]
        tree = nets.with_driver(by_name[net_name].tree, driver)
        arcs = {arc.pin: arc for arc in characterise.arcs(driver.function, kit.input_pins(driver.name), driver.output,
                                                          driver.name)}
        state = tuple((item.split("=")[0], int(item.split("=")[1])) for item in state_text.split())
        cond = characterise.when(state)[1] if len(arcs[pin].states) > 1 else None
        driver_node, driver_pin = tree.driver.node, f"{tree.driver.instance}/{tree.driver.pin}"
        iopath = (pin, driver.output, cond, edges["rise"][driver_node], edges["fall"][driver_node])
        interconnects = [(driver_pin, f"{sink.instance}/{sink.pin}", edges["rise"][sink.node] - edges["rise"][driver_node],
                          edges["fall"][sink.node] - edges["fall"][driver_node]) for sink in tree.sinks]
        name = f"{net_name}__{driver_name}__{pin}_{state_text.replace(' ', '_').replace('=', '') or 'none'}_{slew}ps.sdf"
        path = sdf.write(folder / name, sdf.text(f"{tree.name}_top", (tree.driver.instance, driver.name), [iopath],
                                                 interconnects))
        entry = pairs.setdefault((net_name, driver_name), {"tree": tree, "files": [], "first": None, "cond": False})
        entry["files"].append(path)
        # the probe takes a conditional arc where the driver has one, so a COND that OpenSTA ignored would show
        if tree.sinks and (entry["first"] is None or (cond and not entry["cond"])):
            entry["cond"] = bool(cond)
            inputs = kit.input_pins(driver.name)
            ports = {name_: "in" if index == 0 else f"side{index}" for index, name_ in enumerate(inputs)}
            sink = tree.sinks[-1]
            entry["first"] = (path, [(ports[side], value) for side, value in state], f"{sink.instance}/{sink.pin}",
                              edges["rise"][sink.node])
    designs, expected = [], {}
    for number, ((net_name, driver_name), entry) in enumerate(sorted(pairs.items())):
        tree = entry["tree"]
        verilog = designs_folder / f"{net_name}__{driver_name}.v"
        verilog.write_text(nets.wrapper(kit, tree))
        probes = []
        if entry["first"]:
            path, cases, sink, arrival = entry["first"]
            probes.append((number, path, cases, sink, "rise"))
            expected[number] = arrival
        designs.append((verilog, f"{tree.name}_top", entry["files"], probes))
    if not designs:
        raise DataError("the reference table holds no gate rows to write SDF from")
    return designs, expected


PROBE_BOUND = 0.1e-12


def check_arrivals(arrivals, expected, bound=PROBE_BOUND):
    """OpenSTA's annotated arrival of every probe against the table's value: a probe missing from either side,
    or one more than the bound apart, fails."""
    if set(arrivals) != set(expected):
        raise DataError(f"probes {sorted(set(arrivals) ^ set(expected))} are in only one of OpenSTA's report and the "
                        f"table")
    if not expected:
        raise DataError("no SDF probe to check")
    for number, value in sorted(expected.items()):
        if not abs(arrivals[number] - value) <= bound:
            raise DataError(f"OpenSTA's annotated arrival {arrivals[number] * 1e12:.4f} ps of SDF probe {number} "
                            f"differs from the table's {value * 1e12:.4f} ps by more than {bound * 1e12:g} ps")


def refuse_failures(failed_rows, where):
    """The data set is not whole while a pair's reference run failed: the step fails and names them."""
    if failed_rows:
        pairs = ", ".join(f"{row['driver']} on {row['net']}" for row in failed_rows[:4])
        more = f" and {len(failed_rows) - 4} more" if len(failed_rows) > 4 else ""
        raise DataError(f"{len(failed_rows)} pairs failed their reference runs ({pairs}{more}); see {where}")
