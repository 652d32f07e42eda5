import csv
import math
from pathlib import Path

import numpy as np

from . import ceff, stage

SPLIT = "rlc_heldout"
FAMILIES = ("rlc",)
ROW = "rlc:"
TWIN_COLUMNS = ("twin_delay_ps", "twin_slew_ps", "inductance_delay_share", "inductance_slew_share")


def twin_name(net):
    return f"{net}_twin"


def prefix_of(kit, corner):
    """The RLC rows of a corner: kozeff:stage-model:rlc:DRIVER:PIN:EDGE at the first corner, with the corner's
    name after stage-model: at the others."""
    return stage.row_prefix(kit, corner) + ROW


# the RLC reference

def read_reference(path):
    """The gate rows of an RLC reference table grouped as stage.read_reference groups them, the same rows of
    the twins under the twin's name with the twin's delay and slew, and the ngspice inductance share of every
    row and node. A table without the twin's columns, or a row without a positive twin value, fails."""
    path = Path(path)
    lines = stage.read_reference(path, "gate")
    with path.open(newline="") as handle:
        header = next(csv.reader(handle), [])
    missing = [name for name in TWIN_COLUMNS if name not in header]
    if missing:
        raise stage.StageError(f"{path}: no column {', '.join(missing)}")
    twins, shares = {}, {}
    for key, rows in lines.items():
        copies = []
        for row in rows:
            where = f"{path}: {' '.join(key)} at {row['node']}"
            values = {}
            for name in TWIN_COLUMNS:
                if row[name] is None:
                    raise stage.StageError(f"{where}: the row has no {name}")
                try:
                    values[name] = float(row[name])
                except (TypeError, ValueError):
                    raise stage.StageError(f"{where}: {row[name]!r} in {name} is not a number") from None
                if not (math.isfinite(values[name]) and values[name] > 0):
                    raise stage.StageError(f"{where}: {name} {row[name]} is not a positive number")
            copies.append(dict(row, net=twin_name(row["net"]), delay_ps=row["twin_delay_ps"],
                               slew_ps=row["twin_slew_ps"]))
            shares[key + (row["node"],)] = (values["inductance_delay_share"], values["inductance_slew_share"])
        twins[key[:5] + (twin_name(key[5]),)] = copies
    return lines, twins, shares


def evaluate(kit, library, groups, nets_, progress=None, workers=1):
    """The stage model of every group of RLC lines or of their twins, by the net's own name (LINE_twin for a
    twin), over workers processes."""
    by_name = {net.name: net for net in nets_}
    drivers = {driver.name: driver for driver in kit.drivers}
    items = sorted(groups.items())
    for key, _ in items:
        if key[5] not in by_name:
            raise stage.StageError(f"RLC reference row of net {key[5]}, which is neither a committed RLC line nor "
                                   f"the twin of one")
        if key[0] not in drivers:
            raise stage.StageError(f"RLC reference row of driver {key[0]}, which kit {kit.name} does not have")
    return stage.fan_out(stage.evaluate_row, (kit, library, by_name, drivers, None), items, workers, progress,
                         "RLC rows modelled")


# the gate

def judge(lines):
    return stage.judge(lines, SPLIT, FAMILIES)


def gate_problems(kit, lines, listed, nets_, prefix, drivers=None):
    """What fails the RLC gate: no held-out RLC rows, a held-out group that it needs and the table lacks (of
    the named drivers only, on CI's sample), an arc and edge that misses and is not listed, and a listed one
    that passes. The sample runs every held-out line under its drivers, so their listings are judged in full;
    a listing of another driver is left to make stage."""
    problems = []
    verdicts = judge(lines)
    if not verdicts:
        problems.append("no held-out RLC rows in the RLC reference table, so the RLC gate did not run")
    gated = [net for net in nets_ if not net.twin]
    needed = stage.needed_groups(kit, gated, SPLIT, FAMILIES, drivers=drivers)
    missing = sorted(needed - {entry.key for entry in lines})
    if missing:
        problems.append(f"the RLC reference table lacks {len(missing)} held-out groups that the RLC gate needs, "
                        f"the first {' '.join(missing[0])}")
    unlisted, stale = stage.claims(verdicts, listed, prefix)
    problems += [f"{arc} misses the stage bound on held-out RLC lines and is not listed as {prefix}{arc}"
                 for arc in unlisted]
    problems += [f"{arc} is within the stage bound on held-out RLC lines; remove {prefix}{arc}" for arc in stale]
    return problems


def miss_lines(verdicts, prefix):
    lines = []
    for arc in sorted({verdict.arc for verdict in verdicts}):
        chosen = [verdict for verdict in verdicts if verdict.arc == arc]
        if all(verdict.passed for verdict in chosen):
            continue
        parts = [f"worst {stage.describe(verdict.worst, verdict.where)}" for verdict in chosen]
        lines.append(f"{prefix}{arc} misses 5% or 2 ps on held-out RLC lines: {'; '.join(parts)}")
    return lines


def extrapolated_line(lines):
    """How many held-out RLC groups read the driver tables beyond their index, which stay gated."""
    gated = [entry for entry in lines if entry.split == SPLIT]
    flagged = [entry for entry in gated if entry.extrapolated]
    drivers = sorted({entry.key[0] for entry in flagged})
    return (f"RLC gate: {len(flagged)} of {len(gated)} held-out groups read the driver tables beyond their index "
            f"({', '.join(drivers) or 'no driver'}); they stay gated")


def twin_lines(lines, twins, split=SPLIT):
    """Per driver and quantity, the worst error on the RLC lines beside the worst on their twins, each against
    its own ngspice values, so that the share of the model's error that the inductance brings shows."""
    found = []
    line_worst = stage.worst_by(lines, lambda entry, error: entry.key[0], split, FAMILIES)
    twin_worst = stage.worst_by(twins, lambda entry, error: entry.key[0], split, FAMILIES)
    for driver, quantity in sorted(line_worst):
        error, where = line_worst[(driver, quantity)]
        text = f"{split} {driver} {quantity}: lines worst {stage.describe(error, where)}"
        if (driver, quantity) in twin_worst:
            twin, twin_where = twin_worst[(driver, quantity)]
            text += f"; twins worst {stage.describe(twin, twin_where)}"
        else:
            text += "; no twin rows"
        found.append(text)
    return found


def share_worst(shares, lines, split=SPLIT):
    """Per driver and quantity, the inductance share farthest from 1 on the split's lines, as
    (share, key, node)."""
    split_of = {entry.key: entry.split for entry in lines}
    found = {}
    for key, values in sorted(shares.items()):
        if split_of.get(key[:6]) != split:
            continue
        for quantity, value in zip(stage.QUANTITIES, values):
            slot = (key[0], quantity)
            if slot not in found or abs(value - 1) > abs(found[slot][0] - 1):
                found[slot] = (value, key[:6], key[6])
    return found


# the table

COLUMNS = stage.COLUMNS + ("pi_l_nh", "pole_1_per_ns", "pole_1_imag_per_ns", "pole_2_per_ns", "pole_2_imag_per_ns",
                           "inductance_share")


def pole_fields(response):
    """Real and imaginary parts of the node's dominant mode and of its conjugate in 1/ns; a real mode leaves the
    second empty."""
    fields = []
    for index in range(2):
        if index < len(response.poles):
            pole = complex(response.poles[index])
            fields += [f"{pole.real * 1e-9:.6g}", f"{pole.imag * 1e-9:.6g}"]
        else:
            fields += ["", ""]
    return fields


def csv_lines(kit, corner, entries, shares):
    """stage.csv's columns for RLC lines and twins, then the RLC pi's inductance (empty on a twin), the
    dominant mode of each node and the ngspice inductance share of the line's row (empty on a twin)."""
    lines = stage.csv_lines(kit, corner, entries)
    extra = []
    for entry in entries:
        inductance = getattr(entry.pi, "inductance", None)
        for error in entry.errors:
            share = shares.get(entry.key + (error.node,))
            extra.append([f"{float(inductance) * 1e9:.6g}" if inductance is not None else "",
                          *pole_fields(entry.responses[error.node]),
                          f"{share[stage.QUANTITIES.index(error.quantity)]:.6f}" if share else ""])
    if len(extra) != len(lines) - 1:
        raise stage.StageError(f"{len(lines) - 1} RLC stage rows against {len(extra)} sets of RLC columns")
    return [",".join(COLUMNS)] + [",".join([line, *fields]) for line, fields in zip(lines[1:], extra)]


# the second simulation

# a step response is sampled at a fiftieth of its ringing period, over eight of its slowest time constants
RING_SAMPLES = 50
SETTLE_CONSTANTS = 8


def overshoot(entry):
    """How far the far capacitance of the group's RLC pi, behind its Thevenin resistance, rises past its final
    value under a unit step. Real poles give none, since the far voltage has no zero."""
    system, drive = ceff.rlc_pi_system(entry.pi, entry.result.thevenin.resistance)
    eigenvalues, vectors = np.linalg.eig(system)
    ringing = [abs(pole.imag) for pole in eigenvalues if abs(pole.imag) > 0]
    if not ringing:
        return 0.0
    weights = np.linalg.solve(vectors, drive)
    slowest = 1 / min(-eigenvalues.real)
    step = min(2 * math.pi / max(ringing) / RING_SAMPLES, slowest / RING_SAMPLES)
    time = np.arange(0.0, SETTLE_CONSTANTS * slowest, step)
    # V diag((exp(lambda t) - 1) / lambda) V^-1 b
    far = ((np.expm1(np.outer(time, eigenvalues)) / eigenvalues * weights) @ vectors[2]).real
    return max(float(far.max()) - 1.0, 0.0)


def underdamped_group(lines):
    """The RLC group whose pi behind Rd overshoots the most under a step, the first in key order of a tie, or
    None where none overshoots."""
    found, most = None, 0.0
    for entry in sorted(lines, key=lambda entry: entry.key):
        value = overshoot(entry)
        if value > most:
            found, most = entry, value
    return found


def check_lines(found, bound=0.01):
    """The second step's values at every node against ngspice on the same linear circuit, and whether each lies
    within the bound in delay and slew."""
    lines = []
    for node, model, delay, slew in found:
        delay_error, slew_error = model.delay / delay - 1, model.slew / slew - 1
        status = "within" if max(abs(delay_error), abs(slew_error)) <= bound else "MISSES"
        poles = ", ".join(f"{complex(pole) * 1e-9:.4g}" for pole in model.poles)
        lines.append(f"  {node}: model delay {model.delay * 1e12:.3f} ps against {delay * 1e12:.3f} ps "
                     f"({100 * delay_error:+.3f}%), slew {model.slew * 1e12:.3f} ps against {slew * 1e12:.3f} ps "
                     f"({100 * slew_error:+.3f}%), {status} {bound:.0%}; {model.order} modes, dominant {poles} 1/ns"
                     + (f", {model.fallback}" if model.fallback else ""))
    return lines
