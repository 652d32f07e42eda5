import re
import shutil
import subprocess
from pathlib import Path

TCL = Path(__file__).resolve().parents[2] / "tcl"


class StaError(Exception):
    pass


# every line OpenSTA may print on a clean read; anything else fails the check
_EXPECTED = [
    re.compile(r"^kozeff: (library|net) \S+$|^kozeff: end$"),
    re.compile(r"^Net \S+$"),
    re.compile(r"^ (Pin|Wire|Total) capacitance: [\d.e+-]+(-[\d.e+-]+)?$"),
    re.compile(r"^ Number of (drivers|loads|pins): \d+$"),
    re.compile(r"^(Driver|Load) pins$"),
    re.compile(r"^ \S+ (input|output) \(\S+\)( [\d.e+-]+-[\d.e+-]+)?$"),
    re.compile(r"^Found \d+ unannotated drivers\.$"),
    re.compile(r"^Found 0 partially unannotated drivers\.$"),
    re.compile(r"^ \S+$"),
    re.compile(r"^$"),
]


def _unmatched(text, patterns):
    return [line for line in text.splitlines() if not any(pattern.match(line.rstrip()) for pattern in patterns)]


def classify(text):
    """Lines of OpenSTA's output that are not a clean read, in order."""
    return _unmatched(text, _EXPECTED)


def _sections(text):
    """Each net's part of the log, in the order read; a top module read twice has two parts."""
    return [(match[1], match[2]) for match in
            re.finditer(r"^kozeff: net (\S+)$(.*?)(?=^kozeff: (?:net|end))", text, re.M | re.S)]


def net_problems(section, driver, capacitance):
    """What is wrong with one net's report: its driver unannotated, or a wire capacitance unlike the SPEF's."""
    problems = []
    number = r"(\d+(?:\.\d*)?(?:e[+-]?\d+)?)"
    wire = re.search(rf"^ Wire capacitance: {number}(?:-{number})?$", section, re.M)
    if not wire:
        problems.append("no wire capacitance reported")
    else:
        # a range is printed where rise and fall differ; both ends must be the SPEF's total
        for value in filter(None, (wire[1], wire[2])):
            if abs(float(value) * 1e-12 - capacitance) > 1e-3 * capacitance:
                problems.append(f"wire capacitance {float(value) * 1e3:.4g} fF against {capacitance * 1e15:.4g} fF "
                                "in the SPEF")
    unannotated = re.search(r"^Found \d+ unannotated drivers\.$((?:\n \S+)*)", section, re.M)
    if not unannotated:
        problems.append("no annotation report")
    elif driver in unannotated[1].split():
        problems.append(f"driver {driver} has no parasitics")
    if not re.search(r"^Found 0 partially unannotated drivers\.$", section, re.M):
        problems.append("partially annotated drivers")
    return problems


def _quote(path):
    return "{" + str(path) + "}"


def _read(library, nets, folder, patterns):
    """OpenSTA's report of every net, after refusing a failed run and any line outside the patterns."""
    if not shutil.which("sta"):
        raise StaError("sta is not on PATH")
    if not Path(library).is_file():
        raise StaError(f"missing {library}")
    items = []
    for verilog, spef, top, net, _, _ in nets:
        for path in (verilog, spef):
            if not Path(path).is_file():
                raise StaError(f"missing {path}")
        items += [_quote(Path(verilog).resolve()), _quote(Path(spef).resolve()), top, net]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "read_nets.tcl"
    script.write_text(f"set library {_quote(Path(library).resolve())}\nset nets [list {' '.join(items)}]\n"
                      f"source {_quote(TCL / 'read_nets.tcl')}\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name],
                             capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=folder)
    text = process.stdout + process.stderr
    (folder / "read_nets.log").write_text(text)
    unexpected = _unmatched(text, patterns)
    if process.returncode != 0 or unexpected:
        raise StaError(f"OpenSTA exited with {process.returncode}: {'; '.join(unexpected[:5])}")
    sections = _sections(text)
    if [top for top, _ in sections] != [net[2] for net in nets]:
        raise StaError(f"OpenSTA finished {len(sections)} of {len(nets)} nets")
    return sections


def read_check(library, nets, folder):
    """OpenSTA reads the library and every net (verilog, spef, top module, net name, driver pin, wire capacitance
    in farads) with nothing but the expected lines, and reports the SPEF's wire capacitance on the net."""
    sections = _read(library, nets, folder, _EXPECTED)
    for (verilog, spef, top, _, driver, capacitance), (_, section) in zip(nets, sections):
        problems = net_problems(section, driver, capacitance)
        if problems:
            raise StaError(f"{top} ({Path(spef).name}): {'; '.join(problems)}")
    return len(nets)


# OpenSTA parses the *INDUC section and drops its inductors, so an RLC net falls apart at every inductor and
# its driver is reported as partially annotated
_INDUCTIVE = [re.compile(r"^Found \d+ partially unannotated drivers\.$"), re.compile(r"^  \S+$")]


def read_inductive(library, nets, folder):
    """OpenSTA reads every RLC net with no error or warning and annotates its driver. Returns, per net, the
    wire capacitance it reports and whether it calls the driver partially annotated."""
    sections = _read(library, nets, folder, _EXPECTED + _INDUCTIVE)
    found = []
    for (verilog, spef, top, _, driver, _), (_, section) in zip(nets, sections):
        wire = re.search(r"^ Wire capacitance: ([\d.e+-]+)(?:-[\d.e+-]+)?$", section, re.M)
        unannotated = re.search(r"^Found \d+ unannotated drivers\.$((?:\n \S+)*)", section, re.M)
        partial = re.search(r"^Found (\d+) partially unannotated drivers\.$", section, re.M)
        if not (wire and unannotated and partial):
            raise StaError(f"{top} ({Path(spef).name}): no wire capacitance or annotation report")
        if driver in unannotated[1].split():
            raise StaError(f"{top} ({Path(spef).name}): driver {driver} has no parasitics")
        found.append((top, float(wire[1]) * 1e-12, int(partial[1]) > 0))
    return found


# report_dcalc and the timed values of reference rows

UNITS = {"time": {"1ns": 1e-9, "1ps": 1e-12}, "capacitance": {"1pF": 1e-12, "1fF": 1e-15},
         "resistance": {"1kohm": 1e3, "1ohm": 1.0}}
_NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
_TIMED_OK = [
    re.compile(r"^kozeff: (pair|row|dcalc|timed|end|pin) .*$|^kozeff: (dcalc|ccs|timed)$"),
    re.compile(r"^ccs_dcalc: \S+ [v^]$|^delay_calc: CCS failed - load delay threshold crossing$"),
    re.compile(r"^ (time|capacitance|resistance|voltage|current|power|distance) \S+$"),
    re.compile(r"^\S+ -> \S+ combinational$"),
    re.compile(r"^  (Disabled by (constant|constraint(, constant)?)|Condition: .+|[v^] -> [v^] \S+( disabled)?)$"),
    re.compile(r"^(Library|Cell|Arc sense|Arc type): .+$"),
    re.compile(r"^\S+ [v^] -> \S+ [v^]$"),
    re.compile(r"^Pi model .*$|^P = .*$|^-+ .* = .*$|^\|.*$|^v +-+$|^[-\d.]+ \|.*$"),
    re.compile(r"^(Table value|PVT scale factor|Delay|Slew|Driver waveform slew) = .*$"),
    re.compile(r"^\.+$|^$"),
]


def unparsed(text):
    """Lines of a report_dcalc run that are none of the expected kinds, warnings and errors among them."""
    return _unmatched(text, _TIMED_OK)


def read_units(text):
    """Scale factors of time, capacitance and resistance from report_units; an unknown unit is refused."""
    found = {}
    for quantity, choices in UNITS.items():
        match = re.search(rf"^ {quantity} (\S+)$", text, re.M)
        if not match:
            raise StaError(f"report_units gives no {quantity} unit")
        if match[1] not in choices:
            raise StaError(f"unknown {quantity} unit {match[1]!r} in report_units")
        found[quantity] = choices[match[1]]
    return found


def _value(pattern, text, label, row):
    match = re.search(pattern, text, re.M)
    if not match:
        raise StaError(f"row {row}: report has no {label}")
    try:
        return float(match[1])
    except ValueError:
        raise StaError(f"row {row}: {label} {match[1]!r} is not a number") from None


def read_ccs(text, row):
    """The (cell, output edge) of every arc that ccs_ceff timed on the CCS path, in order, and the count of
    loads whose threshold crossing failed, from the ccs_dcalc debug lines of one row."""
    arcs, failures = [], 0
    for line in text.strip().splitlines():
        match = re.match(r"^ccs_dcalc: (\S+) ([v^])$", line)
        if match:
            arcs.append((match[1], "rise" if match[2] == "^" else "fall"))
        elif line == "delay_calc: CCS failed - load delay threshold crossing":
            failures += 1
        else:
            raise StaError(f"row {row}: cannot read the CCS line {line!r}")
    return arcs, failures


def read_rows(text, units):
    """Every row of a report_dcalc run: the arc's groups and which are enabled, the report_dcalc blocks per
    arc edge (or, under ccs_ceff, the arcs on the CCS path), and the timed arrival and slew of every pin, in
    seconds, farads and ohms."""
    found = {}
    for match in re.finditer(r"^kozeff: row (\S+)$(.*?)^kozeff: end \1$", text, re.M | re.S):
        row, body = match[1], match[2]
        marks = [mark for mark in ("kozeff: dcalc", "kozeff: ccs") if re.search(f"^{mark}$", body, re.M)]
        if len(marks) == 2:
            raise StaError(f"row {row}: the report holds both report_dcalc's text and CCS lines")
        if not marks or "kozeff: timed" not in body:
            raise StaError(f"row {row}: the report is cut short")
        edges, rest = re.split(f"^{marks[0]}$", body, maxsplit=1, flags=re.M)
        dcalc, timed = rest.split("kozeff: timed", 1)
        groups = re.split(r"^\S+ -> \S+ combinational$", edges, flags=re.M)[1:]
        if not groups:
            raise StaError(f"row {row}: report_edges gives no arc")
        enabled = [index for index, group in enumerate(groups) if not re.search(r"^  Disabled by ", group, re.M)]
        conditions = [(re.search(r"Condition: (.+)$", group, re.M) or [None, ""])[1] for group in groups]
        # report_dcalc prints a block for every edge of every group, in the order of report_edges
        sequence = [(index, f"{edge[1]} -> {edge[2]}") for index, group in enumerate(groups)
                    for edge in re.finditer(r"^  ([v^]) -> ([v^]) ", group, re.M)]
        if marks[0] == "kozeff: ccs":
            arcs, failures = read_ccs(dcalc, row)
            found[row] = {"groups": len(groups), "enabled": enabled, "conditions": conditions, "blocks": [],
                          "ccs": arcs, "ccs_failures": failures, "pins": read_timed(timed, row, units)}
            continue
        blocks = []
        for block in re.finditer(r"^(\S+ ([v^]) -> \S+ ([v^]))$(.*?)(?=^\S+ [v^] -> \S+ [v^]$|^Library:|\Z)", dcalc,
                                 re.M | re.S):
            header, content = block[1], block[4]
            entry = {"header": header,
                     "delay": _value(rf"^Delay = {_NUMBER}$", content, f"{header} delay", row) * units["time"],
                     "slew": _value(rf"^Slew = {_NUMBER}$", content, f"{header} slew", row) * units["time"]}
            pi = re.search(rf"^Pi model C2={_NUMBER} Rpi={_NUMBER} C1={_NUMBER}, Ceff={_NUMBER}$", content, re.M)
            if pi:
                entry.update(c2=float(pi[1]) * units["capacitance"], rpi=float(pi[2]) * units["resistance"],
                             c1=float(pi[3]) * units["capacitance"], ceff=float(pi[4]) * units["capacitance"])
            waveform = re.search(rf"^Driver waveform slew = {_NUMBER}$", content, re.M)
            if waveform:
                entry["waveform_slew"] = float(waveform[1]) * units["time"]
            blocks.append((f"{block[2]} -> {block[3]}", entry))
        if [edge for _, edge in sequence] != [edge for edge, _ in blocks]:
            raise StaError(f"row {row}: report_dcalc's {len(blocks)} blocks do not follow report_edges' "
                           f"{len(sequence)} edges")
        found[row] = {"groups": len(groups), "enabled": enabled, "conditions": conditions,
                      "blocks": [(group, edge, entry) for (group, edge), (_, entry) in zip(sequence, blocks)],
                      "pins": read_timed(timed, row, units)}
    return found


def read_timed(text, row, units):
    pins = {}
    for line in text.strip().splitlines():
        parts = line.split()
        if len(parts) != 5 or parts[:2] != ["kozeff:", "pin"]:
            raise StaError(f"row {row}: cannot read the timed line {line!r}")
        try:
            pins[parts[2]] = (float(parts[3]) * units["time"], float(parts[4]) * units["time"])
        except ValueError:
            raise StaError(f"row {row}: the timed line {line!r} holds no numbers") from None
    if not pins:
        raise StaError(f"row {row}: no timed pins")
    return pins


def dcalc_script(library, requests, calculator):
    """The Tcl of one calculator over pairs: (verilog, top, spef, rows), each row (id, input port, input pin,
    output pin, cases, slew in seconds, output edge, sink pins)."""
    lines = [f"source {_quote(TCL / 'dcalc.tcl')}", f"read_liberty {_quote(Path(library).resolve())}", "report_units"]
    for verilog, top, spef, rows, *coupling in requests:
        files = f"{_quote(Path(verilog).resolve())} {top} {calculator} {_quote(Path(spef).resolve())}"
        # a coupled group names how its coupling capacitors are read
        lines.append(f"kozeff_coupled {files} {coupling[0]}" if coupling else f"kozeff_pair {files}")
        for row, port, pin, output, cases, slew, edge, sinks in rows:
            case_text = " ".join(f"{name} {value}" for name, value in cases)
            lines.append(f"kozeff_row {row} {port} {pin} {output} {{{case_text}}} {slew / 1e-9:.9g} {edge} "
                         f"{{{' '.join(sinks)}}}")
    return "\n".join(lines) + "\n"


def stopped_at(text, requests):
    """Where a run that stopped early was: the first requested row that the log does not finish."""
    finished = set(re.findall(r"^kozeff: end (\S+)$", text, re.M))
    for _, top, _, rows, *_ in requests:
        for row, _, pin, _, cases, slew, edge, _ in rows:
            if str(row) not in finished:
                case_text = " ".join(f"{name}={value}" for name, value in cases)
                return (f" at row {row} ({top}, {pin} at {slew * 1e12:.4g} ps, output {edge}"
                        + (f", {case_text})" if case_text else ")"))
    return ""


def run_dcalc(library, requests, calculator, folder, label=""):
    """OpenSTA's timed values of every requested row with one delay calculator."""
    if not shutil.which("sta"):
        raise StaError("sta is not on PATH")
    if not Path(library).is_file():
        raise StaError(f"missing {library}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"dcalc_{calculator}{label}.tcl"
    script.write_text(dcalc_script(library, requests, calculator))
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, cwd=folder)
    text = process.stdout + process.stderr
    (folder / f"dcalc_{calculator}{label}.log").write_text(text)
    problems = unparsed(text)
    if process.returncode != 0 or problems:
        raise StaError(f"OpenSTA exited with {process.returncode} under {calculator}{stopped_at(text, requests)}: "
                       f"{'; '.join(problems[:4]) or 'no message'}")
    rows = read_rows(text, read_units(text))
    wanted = [row[0] for _, _, _, rows_, *_ in requests for row in rows_]
    missing = [row for row in wanted if str(row) not in rows]
    if missing:
        raise StaError(f"OpenSTA under {calculator} reported {len(wanted) - len(missing)} of {len(wanted)} rows, "
                       f"not row {missing[0]}")
    return rows


def run_dcalc_pairs(library, requests, calculator, folder):
    """run_dcalc over every pair at once and, where that fails, over each pair alone: the rows of the pairs that
    OpenSTA timed, and (top module, message) of each pair that it could not."""
    try:
        return run_dcalc(library, requests, calculator, folder), []
    except StaError:
        pass
    found, failures = {}, []
    for request in requests:
        try:
            found.update(run_dcalc(library, [request], calculator, Path(folder) / "alone"))
        except StaError as problem:
            failures.append((request[1], str(problem)))
    return found, failures


def peer_requests(kit, groups, nets_by_name, folder):
    """Pair files and rows for every group of reference rows: returns the requests for run_dcalc and, by
    row number, the group key, the output edge and the pair's tree."""
    from . import characterise, nets, spef, stage

    folder = Path(folder)
    by_pair = {}
    for number, key in enumerate(sorted(groups)):
        by_pair.setdefault((key[5], key[0]), []).append((number, key))
    requests, rows_by_number = [], {}
    for (net_name, driver_name), items in sorted(by_pair.items()):
        if net_name not in nets_by_name:
            raise StaError(f"reference rows of net {net_name}, which is not committed")
        driver = kit.driver(driver_name)
        tree = nets.with_driver(nets_by_name[net_name].tree, driver)
        path = folder / "pairs" / f"{net_name}__{driver_name}.spef"
        path.parent.mkdir(parents=True, exist_ok=True)
        spef.write(tree, path)
        path.with_suffix(".v").write_text(nets.wrapper(kit, tree))
        inputs = kit.input_pins(driver.name)
        ports = {pin: "in" if index == 0 else f"side{index}" for index, pin in enumerate(inputs)}
        arcs = {arc.pin: arc for arc in characterise.arcs(driver.function, inputs, driver.output, driver.name)}
        instance = tree.driver.instance
        rows = []
        for number, key in items:
            _, pin, input_edge, state_text, slew, _ = key
            state = stage.parse_state(state_text)
            output_edge = arcs[pin].output_edge(input_edge, state)
            sinks = [f"{sink.instance}/{sink.pin}" for sink in tree.sinks]
            rows.append((number, ports[pin], f"{instance}/{pin}", f"{instance}/{driver.output}",
                         [(ports[side], value) for side, value in state], float(slew) * 1e-12, output_edge, sinks))
            rows_by_number[number] = (key, input_edge, output_edge, tree)
        requests.append((path.with_suffix(".v"), f"{tree.name}_top", path, rows))
    return requests, rows_by_number


def peer_values(number, found, key, input_edge, output_edge, tree):
    """OpenSTA's values of one row: the enabled group's report_dcalc block and the timed pins. Under ccs_ceff
    the block says only whether the driver arc took the CCS path (ccs_ceff falls back to dmp_ceff_elmore
    where the pi model or input slew lies outside the vectors' grid) and how many loads' CCS threshold
    crossings failed."""
    row = found[str(number)]
    where = " ".join(key)
    if len(row["enabled"]) != 1:
        raise StaError(f"{where}: {len(row['enabled'])} of {row['groups']} timing groups are enabled, not one")
    pin, output = key[1], tree.driver.pin
    if "ccs" in row:
        # the receivers drive ports without parasitics, so every CCS line of the row is one of the driver's arcs
        block = {"ccs_path": (tree.driver.cell, output_edge) in row["ccs"], "ccs_failures": row["ccs_failures"]}
    else:
        edge = f"{'^' if input_edge == 'rise' else 'v'} -> {'^' if output_edge == 'rise' else 'v'}"
        chosen = [entry for group, found_edge, entry in row["blocks"]
                  if group == row["enabled"][0] and found_edge == edge]
        if len(chosen) != 1:
            raise StaError(f"{where}: report_dcalc gives {len(chosen)} blocks for {pin} {edge} {output} in the "
                           "enabled timing group, not one")
        block = chosen[0]
    driver_pin = f"{tree.driver.instance}/{output}"
    arrival, slew = row["pins"][driver_pin]
    nodes = [(tree.driver.node, "driver", arrival, slew, 0.0)]
    for sink in tree.sinks:
        sink_arrival, sink_slew = row["pins"][f"{sink.instance}/{sink.pin}"]
        nodes.append((sink.node, "sink", sink_arrival, sink_slew, sink_arrival - arrival))
    return block, nodes


def _median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def peer_summary(comparisons, split="heldout"):
    """Per driver, calculator, node role, quantity and reference: rows, and (median, worst) error in percent of
    OpenSTA and of kozeff, on the split's nets. Driver-output slews also give the error of report_dcalc's driver
    waveform slew as (rows, median, worst) where the calculator prints one, and None elsewhere."""
    groups = {}
    for calculator, key, node, role, net_split, delay, slew, own_delay, own_slew, ng_delay, ng_slew, real, block, _ \
            in comparisons:
        if net_split != split:
            continue
        for quantity, peer, own, gate_value, index in (("delay", delay, own_delay, ng_delay, 0),
                                                       ("slew", slew, own_slew, ng_slew, 1)):
            for against, value in (("gate reference", gate_value), ("physical reference", real[index] if real else None)):
                if value is None:
                    continue
                entry = groups.setdefault((key[0], calculator, role, quantity, against), ([], [], []))
                entry[0].append(100 * (peer - value) / abs(value))
                entry[1].append(100 * (own - value) / abs(value))
                if quantity == "slew" and role == "driver" and "waveform_slew" in block:
                    entry[2].append(100 * (block["waveform_slew"] - value) / abs(value))
    rows = []
    for (driver, calculator, role, quantity, against), (peer, own, waveform) in sorted(groups.items()):
        rows.append((driver, calculator, role, quantity, against, len(peer), (_median(peer), max(peer, key=abs)),
                     (_median(own), max(own, key=abs)),
                     (len(waveform), _median(waveform), max(waveform, key=abs)) if waveform else None))
    return rows


def describe_summary(row):
    driver, calculator, role, quantity, against, count, peer, own, waveform = row
    text = (f"{driver} {calculator} {role} {quantity} against the {against} ({count} rows): OpenSTA median "
            f"{peer[0]:+.2f}% worst {peer[1]:+.2f}%, kozeff median {own[0]:+.2f}% worst {own[1]:+.2f}%")
    if waveform:
        text += f", driver waveform slew ({waveform[0]} rows) median {waveform[1]:+.2f}% worst {waveform[2]:+.2f}%"
    return text


def ccs_lines(comparisons):
    """How many rows ccs_ceff timed on the CCS path, per driver, with the C2 range of kozeff's pi model on the
    rows that fell back, and the rows with a load whose CCS threshold crossing failed."""
    found = {}
    for calculator, key, node, role, *_, block, pi in comparisons:
        if calculator != "ccs_ceff" or role != "driver":
            continue
        entry = found.setdefault(key[0], {"rows": 0, "fallback": [], "failures": 0})
        entry["rows"] += 1
        if not block["ccs_path"]:
            entry["fallback"].append(pi[0])
        entry["failures"] += bool(block["ccs_failures"])
    lines = []
    for driver, entry in sorted(found.items()):
        text = f"ccs_ceff {driver}: {entry['rows'] - len(entry['fallback'])} of {entry['rows']} rows on the CCS path"
        if entry["fallback"]:
            text += (f", {len(entry['fallback'])} on dmp_ceff_elmore (C2 {min(entry['fallback']):.3g} fF to "
                     f"{max(entry['fallback']):.3g} fF)")
        lines.append(text + f"; {entry['failures']} with a failed load threshold crossing")
    return lines


def pi_lines(comparisons):
    """OpenSTA's printed pi model against kozeff's for the same row, per calculator that prints one."""
    found = {}
    for calculator, key, node, role, *_, block, pi in comparisons:
        if role != "driver" or "c2" not in block:
            continue
        ours = {"c2": pi[0] * 1e-15, "rpi": pi[1], "c1": pi[2] * 1e-15}
        for name in ("c2", "rpi", "c1"):
            found.setdefault((calculator, name), []).append(
                (100 * (block[name] - ours[name]) / abs(ours[name]), " ".join(key)))
    lines = []
    for (calculator, name), values in sorted(found.items()):
        worst = max(values, key=lambda item: abs(item[0]))
        lines.append(f"pi model {name} of OpenSTA {calculator} against kozeff's: median "
                     f"{_median([value for value, _ in values]):+.3f}%, worst {worst[0]:+.3f}% ({worst[1]})")
    return lines


# reading reference SDF

def sdf_check(library, designs, folder):
    """OpenSTA reads every SDF of every design (verilog, top module, SDF files) with no other output, and for
    each probe (design index, SDF file, side cases, sink pin, output edge) reports the annotated arrival at the
    sink. Returns the arrivals in seconds, by probe."""
    if not shutil.which("sta"):
        raise StaError("sta is not on PATH")
    if not Path(library).is_file():
        raise StaError(f"missing {library}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"read_liberty {_quote(Path(library).resolve())}"]
    count = 0
    for verilog, top, files, probes in designs:
        for path in (verilog, *files):
            if not Path(path).is_file():
                raise StaError(f"missing {path}")
        lines += [f"read_verilog {_quote(Path(verilog).resolve())}", f"link_design {top}", f"puts \"kozeff: design {top}\""]
        for path in files:
            lines += [f"read_sdf {_quote(Path(path).resolve())}", f"puts \"kozeff: sdf {Path(path).name}\""]
            count += 1
        for number, path, cases, sink, edge in probes:
            lines += [f"foreach port [all_inputs] {{ unset_case_analysis $port }}"]
            lines += [f"set_case_analysis {value} [get_ports {port}]" for port, value in cases]
            lines += [f"read_sdf {_quote(Path(path).resolve())}", "report_checks -unconstrained > /dev/null",
                      f"puts \"kozeff: probe {number} [get_property [get_pins {sink}] arrival_max_{edge}]\""]
    script = folder / "read_sdf.tcl"
    script.write_text("\n".join(lines) + "\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, cwd=folder)
    text = process.stdout + process.stderr
    (folder / "read_sdf.log").write_text(text)
    unexpected = [line for line in text.splitlines() if line.strip() and not line.startswith("kozeff: ")]
    if process.returncode != 0 or unexpected:
        raise StaError(f"OpenSTA exited with {process.returncode} reading SDF: {'; '.join(unexpected[:4]) or 'no message'}")
    read = text.count("kozeff: sdf ")
    if read != count:
        raise StaError(f"OpenSTA read {read} of {count} SDF files")
    arrivals = {}
    for match in re.finditer(r"^kozeff: probe (\d+) (\S+)$", text, re.M):
        try:
            arrivals[int(match[1])] = float(match[2]) * 1e-9
        except ValueError:
            raise StaError(f"probe {match[1]}: arrival {match[2]!r} is not a number") from None
    wanted = [probe[0] for _, _, _, probes in designs for probe in probes]
    if sorted(arrivals) != sorted(wanted):
        raise StaError(f"OpenSTA reported {len(arrivals)} of {len(wanted)} SDF probes")
    return arrivals


# RLC lines and their twins

def inductive_summary(timed, shares, twin_name):
    """Per driver, calculator, node role and quantity: OpenSTA's worst error on the RLC lines against ngspice on
    the lines, its worst error on the twins against ngspice on the twins, and the largest difference between its
    values on a line and on the twin, each as (percent, where). Where OpenSTA gives a line and its twin the same
    value, the ngspice inductance share of that row is what it misses, and the rows give how many such rows there
    are and the share farthest from 1 among them. timed holds (calculator, key, node, role, delay, slew, ngspice
    delay, ngspice slew, block) of lines and twins alike."""
    values = {(calculator, key, node): (role, (delay, slew), (ng_delay, ng_slew))
              for calculator, key, node, role, delay, slew, ng_delay, ng_slew, _ in timed}
    groups = {}
    for (calculator, key, node), (role, peer, ngspice) in sorted(values.items()):
        if key[5].endswith("_twin"):
            continue
        twin = values.get((calculator, key[:5] + (twin_name(key[5]),), node))
        if twin is None:
            raise StaError(f"{calculator}: OpenSTA timed {' '.join(key)} at {node} and not its twin")
        share = shares.get(key + (node,))
        if share is None:
            raise StaError(f"no inductance share of {' '.join(key)} at {node}")
        for index, quantity in enumerate(("delay", "slew")):
            entry = groups.setdefault((key[0], calculator, role, quantity), {"line": [], "twin": [], "apart": [],
                                                                              "equal": []})
            where = f"{key[5]} {node}, {key[1]} {key[2]}, {key[4]} ps"
            entry["line"].append((100 * (peer[index] - ngspice[index]) / abs(ngspice[index]), where))
            entry["twin"].append((100 * (twin[1][index] - twin[2][index]) / abs(twin[2][index]), where))
            entry["apart"].append((100 * (peer[index] - twin[1][index]) / abs(twin[1][index]), where))
            if peer[index] == twin[1][index]:
                entry["equal"].append((share[index], where))
    rows = []
    for slot, entry in sorted(groups.items()):
        worst = tuple(max(entry[name], key=lambda item: abs(item[0])) for name in ("line", "twin", "apart"))
        missed = max(entry["equal"], key=lambda item: abs(item[0] - 1)) if entry["equal"] else None
        rows.append(slot + (len(entry["line"]),) + worst + (len(entry["equal"]), missed))
    return rows


def describe_inductive(row):
    driver, calculator, role, quantity, count, line, twin, apart, equal, missed = row
    text = (f"{driver} {calculator} {role} {quantity} ({count} rows): OpenSTA on the lines {line[0]:+.2f}% at worst "
            f"({line[1]}), on the twins {twin[0]:+.2f}% ({twin[1]}); a line and its twin {apart[0]:+.3f}% apart at "
            f"most ({apart[1]})")
    if missed:
        return text + f"; equal on {equal} rows, whose inductance share it misses, at most {missed[0]:.4f} ({missed[1]})"
    return text + "; equal on no row"
# coupled groups

# read_spef's coupling reduction factors, and the kept coupling capacitors
COUPLINGS = ("0", "1", "2", "keep")


def coupled_values(number, found, key, input_edge, output_edge, tree):
    """OpenSTA's arrival and slew at the victim's driver output and every sink of one row, as (node, role,
    delay, slew)."""
    _, nodes = peer_values(number, found, key, input_edge, output_edge, tree)
    return [(node, role, arrival, slew) for node, role, arrival, slew, _ in nodes]
