import csv
from pathlib import Path

import numpy as np

# signed error in percent; values past the outer edges are counted in the outer bins, which say so
EDGES = np.arange(-40.0, 40.0 + 1e-9, 2.0)
BOUND_PERCENT = 5.0


class HistogramError(Exception):
    pass


def counts(values, edges=EDGES):
    """Counts per bin, with values beyond the outer edges in the outer bins."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise HistogramError("an error value is not a number")
    clipped = np.clip(values, edges[0], edges[-1])
    found, _ = np.histogram(clipped, bins=edges)
    return found


def read_stage(path, reference="gate"):
    """Rows of one reference in a stage table: (driver, split, role, quantity, error percent)."""
    path = Path(path)
    if not path.is_file():
        raise HistogramError(f"missing stage table {path}; run python -m kozeff stage first")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = ("reference", "driver", "split", "role", "quantity", "error_pct")
        missing = [name for name in needed if name not in (reader.fieldnames or [])]
        if missing:
            raise HistogramError(f"{path}: no column {', '.join(missing)}")
        for number, row in enumerate(reader, 2):
            if row["reference"] != reference:
                continue
            try:
                rows.append((row["driver"], row["split"], row["role"], row["quantity"], float(row["error_pct"])))
            except (TypeError, ValueError):
                raise HistogramError(f"{path}:{number}: error_pct {row.get('error_pct')!r} is not a number") from None
    if not rows:
        raise HistogramError(f"{path}: no {reference} rows")
    return rows


SERIES = [(split, role) for split in ("tuning", "heldout") for role in ("driver", "sink")]


def series(rows, quantity, driver=None):
    """Error values per series (split, role) for one quantity, of one driver or all."""
    return {key: [value for name, split, role, kind, value in rows
                  if kind == quantity and (driver is None or name == driver) and (split, role) == key]
            for key in SERIES}


def draw(rows, title, target, driver=None, against="ngspice"):
    """One figure: delay and slew side by side, a bar series per split and node role, the bound drawn."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(12, 4.5), sharey=False)
    width = (EDGES[1] - EDGES[0]) / (len(SERIES) + 1)
    drawn = {}
    for axis, quantity in zip(axes, ("delay", "slew")):
        found = series(rows, quantity, driver)
        for index, key in enumerate(SERIES):
            heights = counts(found[key])
            drawn[(quantity,) + key] = heights
            label = f"{'held-out' if key[0] == 'heldout' else key[0]}, {'driver output' if key[1] == 'driver' else 'sinks'}"
            axis.bar(EDGES[:-1] + width * (index + 0.5), heights, width=width, align="edge",
                     label=f"{label} ({len(found[key])})")
        for side in (-1, 1):
            axis.axvline(side * BOUND_PERCENT, color="black", linestyle="--", linewidth=1)
        axis.set_xlabel(f"{quantity} error, % (outer bins hold everything beyond +-40%)")
        axis.set_ylabel("rows")
        axis.set_title(f"{title}: {quantity} against {against}")
        axis.legend(fontsize=7)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    plt.close(figure)
    return drawn


def draw_all(path, kit_name, folder, reference="gate", stem="histogram", against="ngspice"):
    """A figure for the kit and one per driver, beside the stage table. Returns the files and counts."""
    rows = read_stage(path, reference)
    made = {}
    target = Path(folder) / f"{stem}_{kit_name}.png"
    made[target] = draw(rows, kit_name, target, against=against)
    for driver in sorted({row[0] for row in rows}):
        target = Path(folder) / f"{stem}_{driver}.png"
        made[target] = draw(rows, driver, target, driver, against)
    return made


def draw_receivers(path, kit_name, folder):
    """The receiver model's errors against the physical reference, a figure for the kit and one per driver."""
    return draw_all(path, kit_name, folder, "physical", "histogram_receivers", "the physical reference")


def draw_metrics(found, kit_name, folder, thresholds):
    """A figure per moment metric: its signed error against ngspice, near-end and far-end nets, step and ramp
    inputs as separate series. Returns the files."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from .metrics import gated_errors

    groups = {}
    for metric, dominance, kind, error, _ in gated_errors(found, thresholds):
        groups.setdefault(metric, {}).setdefault((dominance, kind), []).append(error)
    made = []
    keys = [(dominance, kind) for dominance in ("near", "far") for kind in ("step", "ramp")]
    width = (EDGES[1] - EDGES[0]) / (len(keys) + 1)
    for metric, series_ in sorted(groups.items()):
        figure, axis = plt.subplots(figsize=(8, 4.5))
        for index, key in enumerate(keys):
            values = series_.get(key, [])
            axis.bar(EDGES[:-1] + width * (index + 0.5), counts(values), width=width, align="edge",
                     label=f"{key[0]}-end nets, {key[1]} ({len(values)})")
        axis.set_xlabel(f"{metric} error against ngspice, % (outer bins hold everything beyond +-40%)")
        axis.set_ylabel("sinks")
        axis.set_title(f"{kit_name}: {metric}")
        axis.legend(fontsize=7)
        figure.tight_layout()
        target = Path(folder) / f"histogram_{metric}.png"
        figure.savefig(target, dpi=90)
        plt.close(figure)
        made.append(target)
    return made
