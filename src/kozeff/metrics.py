import math

LN2 = math.log(2)
LN4 = math.log(4)
LN9 = math.log(9)

# the share of a ramp's 0% to 100% time between its 20% and 80%, and between its 10% and 90% points
RAMP_2080 = 0.6
RAMP_1090 = 0.8


class MetricError(Exception):
    pass


def normalised(moments, name=""):
    """m1 and m2 of a node divided by m0, after refusing moments that no RC node has."""
    label = f"{name}: " if name else ""
    if moments is None or len(moments) < 3 or any(value is None for value in moments[:3]):
        raise MetricError(f"{label}the metrics need m0, m1 and m2, not {moments!r}")
    m0, m1, m2 = (float(value) for value in moments[:3])
    if not all(math.isfinite(value) for value in (m0, m1, m2)):
        raise MetricError(f"{label}moments {m0}, {m1}, {m2} are not finite")
    if not (m0 > 0 and m1 < 0 and m2 > 0):
        raise MetricError(f"{label}moments of an RC node have m0 > 0, m1 < 0 and m2 > 0, not {m0:.4g}, {m1:.4g}, "
                          f"{m2:.4g}")
    m1, m2 = m1 / m0, m2 / m0
    if 2 * m2 - m1 * m1 < 0:
        raise MetricError(f"{label}2 m2 - m1^2 = {2 * m2 - m1 * m1:.4g} is negative, so the impulse response would "
                          "have a negative variance")
    return m1, m2


def variance(moments, name=""):
    """Second central moment of the impulse response, 2 m2 - m1^2."""
    m1, m2 = normalised(moments, name)
    return 2 * m2 - m1 * m1


# step delay (50%)

def elmore(moments, name=""):
    m1, _ = normalised(moments, name)
    return -m1


def d2m(moments, name=""):
    """ln 2 m1^2 / sqrt(m2) (Alpert, Devgan and Kashyap)."""
    m1, m2 = normalised(moments, name)
    return LN2 * m1 * m1 / math.sqrt(m2)


def one_pole(moments, name=""):
    """ln 2 sqrt(2 m2 - m1^2): one pole matched to the second central moment instead of the first."""
    return LN2 * math.sqrt(variance(moments, name))


# step slew (10% to 90%)

def s2m(moments, name=""):
    """ln 9 sqrt(2 m2 - m1^2) (Agarwal, Sylvester and Blaauw)."""
    return LN9 * math.sqrt(variance(moments, name))


def scaled_s2m(moments, name=""):
    """S2M times sqrt(|m1|) / m2^(1/4), the square root of D2M over ln 2 Elmore."""
    m1, m2 = normalised(moments, name)
    return s2m(moments, name) * math.sqrt(-m1) / m2 ** 0.25


def to_2080(slew):
    """A 10% to 90% slew as 20% to 80%, by the ratio that holds exactly for one pole (ln 4 over ln 9)."""
    return slew * LN4 / LN9


DELAYS = {"elmore": elmore, "d2m": d2m, "one_pole": one_pole}
SLEWS = {"s2m": s2m, "scaled_s2m": scaled_s2m}


# saturated ramp inputs (PERI)

def ramp_delay(step_delay, moments, duration, name=""):
    """50% delay under a saturated ramp of the given 0% to 100% duration, measured from the input's 50%
    point: eta times the step delay plus (1 - eta) times Elmore, with eta the square root of the step
    response's variance over the sum of it and the ramp's (duration^2 / 12)."""
    if not duration >= 0:
        raise MetricError(f"{name}: ramp duration {duration} is negative")
    spread = variance(moments, name)
    weight = math.sqrt(spread / (spread + duration * duration / 12)) if spread + duration > 0 else 1.0
    return weight * step_delay + (1 - weight) * elmore(moments, name)


def ramp_slew(step_slew, input_slew):
    """Output slew under a ramp: the root of the sum of squares of the step slew and the input slew, both
    between the same thresholds."""
    if step_slew < 0 or input_slew < 0:
        raise MetricError(f"slews {step_slew}, {input_slew} must not be negative")
    return math.sqrt(step_slew * step_slew + input_slew * input_slew)


def at_node(moments, duration=0.0, name=""):
    """Every delay and slew metric of one node for a step (duration 0) or a saturated ramp. Slews are given
    between 10% and 90% (their own thresholds) and converted to 20% to 80%."""
    found = {}
    for metric, function in DELAYS.items():
        step = function(moments, name)
        found[metric] = ramp_delay(step, moments, duration, name) if duration > 0 else step
    for metric, function in SLEWS.items():
        step = function(moments, name)
        found[f"{metric}_1090"] = ramp_slew(step, RAMP_1090 * duration)
        found[f"{metric}_2080"] = ramp_slew(to_2080(step), RAMP_2080 * duration)
    return found


# against ngspice on the bare nets

RUN_SETTLE_ELMORES = 12
STEPS_PER_ELMORE = 100
START = 10e-12
STEP_EDGE = 1e-15
LEVELS = (("t10", 0.1), ("t20", 0.2), ("t50", 0.5), ("t80", 0.8), ("t90", 0.9))
# time-scale classes: a bare net's largest Elmore delay falls in a fixed bin from 2^k to 2^(k+1) ps
ELMORE_BASE = 1e-12


def sink_moments(net, library):
    """The receivers' pin capacitances of a bare net and the first four moments at each sink."""
    from . import moments as moments_
    tree = net.tree
    try:
        loads = {sink.node: library.capacitance(sink.cell, sink.pin, "rise") for sink in tree.sinks}
    except Exception as problem:
        raise MetricError(f"net {tree.name}: {problem}") from None
    system = moments_.system(tree, loads=loads)
    found = moments_.node_moments(system, 4)
    return loads, {sink.node: [float(vector[system.index(sink.node)]) for vector in found] for sink in tree.sinks}


def elmore_class(net, elmore):
    """The class of a bare net, from its own largest Elmore delay alone."""
    if not (elmore > 0 and math.isfinite(elmore)):
        raise MetricError(f"net {net.tree.name}: largest Elmore delay {elmore:.4g} s gives no time-scale class")
    from .reference import bin_of
    return bin_of(elmore, ELMORE_BASE)


def awe_at_node(moments, duration=0.0):
    """Delay and slews of the two-pole AWE model of one node (one pole where two are unstable) for a step
    (duration 0) or a saturated ramp, and the model's order."""
    from . import awe
    model = awe.fit(moments)
    response = (lambda t: model.step(t)) if duration == 0 else (lambda t: model.ramp(t, 0.0, duration))
    horizon = duration + 40 * max(model.time_constant(), 1e-15)
    times = {level: model.crossing(level * model.gain, response, horizon) for level in (0.1, 0.2, 0.5, 0.8, 0.9)}
    found = {"awe_delay": times[0.5] - duration / 2,
             "awe_slew_1090": times[0.9] - times[0.1],
             "awe_slew_2080": times[0.8] - times[0.2]}
    return found, model.order


class BareBatch:
    """Bare nets of one split with their receivers' pin capacitances, each driven at its root by an ideal copy
    of one source, so that every run drives them all with the same step or ramp."""

    def __init__(self, name, kit, nets_, library):
        self.name = name
        self.kit = kit
        self.nets = nets_
        self.loads = []
        self.moments = []
        for net in nets_:
            loads, found = sink_moments(net, library)
            self.loads.append(loads)
            self.moments.append(found)
        self.elmores = [max(-values[1] for values in node_moments.values()) for node_moments in self.moments]
        self._scale = None

    def time_class(self):
        if self._scale is None:
            found = {elmore_class(net, elmore) for net, elmore in zip(self.nets, self.elmores)}
            if len(found) != 1:
                raise MetricError(f"batch {self.name} holds nets of classes {sorted(found)}, not of one class")
            self._scale = found.pop()
        return self._scale

    def settings(self, duration):
        """Window and largest time step of a run, from the batch's class and the input alone: the window
        settles the top of the class, and the step is a hundredth of its bottom, so a net runs alike in every
        batch of its class."""
        from .reference import CLASS_RATIO
        low = ELMORE_BASE * CLASS_RATIO ** self.time_class()
        edge = duration if duration > 0 else STEP_EDGE
        stop = START + edge + RUN_SETTLE_ELMORES * CLASS_RATIO * low
        return stop, low / STEPS_PER_ELMORE

    def bench(self):
        from . import spice
        blocks = []
        for index, (net, loads) in enumerate(zip(self.nets, self.loads)):
            elements, names = spice.net_elements(net.tree, loads, prefix=f"p{index}_")
            blocks.append("\n".join([f"* {net.tree.name}", f"ep{index} {names[net.tree.driver.node]} 0 source 0 1",
                                     *elements]))
        body = spice.render("bare_nets.sp", batch=self.name, kit=self.kit.name, nets="\n\n".join(blocks))
        return spice.Bench(self.name, self.kit, None, body, {}, {"@vsource[pwl]": (0.0, 0.0, START, 0.0,
                                                                                 START + STEP_EDGE, 1.0)})

    def run(self, duration):
        """A run with a step (duration 0) or a saturated ramp of the given 0% to 100% duration."""
        from . import spice
        edge = duration if duration > 0 else STEP_EDGE
        stop, step = self.settings(duration)
        measures, expect = [], []
        for index, net in enumerate(self.nets):
            _, names = spice.net_elements(net.tree, self.loads[index], prefix=f"p{index}_")
            for number, sink in enumerate(net.tree.sinks):
                label = f"p{index}_s{number}"
                for name, level in LEVELS:
                    measures.append(f"meas tran {label}_{name} when v({names[sink.node]})={level} cross=1")
                    expect.append(f"{label}_{name}")
                measures.append(f"meas tran {label}_end find v({names[sink.node]}) at={spice.number(0.999 * stop)}")
                expect.append(f"{label}_end")
        name = f"{self.name}.{'step' if duration == 0 else f'ramp{duration * 1e12:.6g}p'}"
        return spice.Run(name, {}, stop, step, measures, tuple(expect),
                         {"@vsource[pwl]": (0.0, 0.0, START, 0.0, START + edge, 1.0)})

    def rows(self, duration, result):
        """For every sink: ngspice's delay, 10% to 90% and 20% to 80% slew, and every metric's."""
        edge = duration if duration > 0 else STEP_EDGE
        middle = START + edge / 2
        found = []
        for index, net in enumerate(self.nets):
            for number, sink in enumerate(net.tree.sinks):
                label = f"p{index}_s{number}"
                values = result.values
                if abs(values[f"{label}_end"] - 1.0) > 0.01:
                    raise MetricError(f"{net.tree.name} {sink.node}: ends at {values[f'{label}_end']:.4g} of the step; "
                                      "it did not settle in the run's window")
                simulated = {"delay": values[f"{label}_t50"] - middle,
                             "slew_1090": values[f"{label}_t90"] - values[f"{label}_t10"],
                             "slew_2080": values[f"{label}_t80"] - values[f"{label}_t20"]}
                node_moments = self.moments[index][sink.node]
                name = f"{net.tree.name} {sink.node}"
                metric_values = at_node(node_moments, duration, name)
                awe_values, order = awe_at_node(node_moments, duration)
                metric_values.update(awe_values)
                found.append((net, sink, simulated, metric_values, order))
        return found


# which ngspice figure each metric is compared with
QUANTITY = {"elmore": "delay", "d2m": "delay", "one_pole": "delay", "awe_delay": "delay",
            "s2m_1090": "slew_1090", "scaled_s2m_1090": "slew_1090", "awe_slew_1090": "slew_1090",
            "s2m_2080": "slew_2080", "scaled_s2m_2080": "slew_2080", "awe_slew_2080": "slew_2080"}


def batches(kit, library, nets_):
    """Bare nets in batches of one split and one time-scale class."""
    found = []
    for split in ("tuning", "heldout", "beyond"):
        groups = {}
        for net in nets_:
            if net.split == split:
                elmore = max(-values[1] for values in sink_moments(net, library)[1].values())
                groups.setdefault(elmore_class(net, elmore), []).append(net)
        for scale in sorted(groups):
            label = f"e{scale}".replace("-", "m")
            found.append(BareBatch(f"bare_{kit.name}_{split}_{label}", kit, groups[scale], library))
    return found


def simulate(batches_, simulator, durations):
    """Every batch at every input, a batch to a session."""
    from concurrent.futures import ThreadPoolExecutor

    def one(batch):
        bench = batch.bench()
        runs = [batch.run(duration) for duration in durations]
        try:
            results = simulator.run(bench, runs, workers=1)
        finally:
            simulator.release(bench)
        return [(duration, row, result) for duration, result in zip(durations, results)
                for row in batch.rows(duration, result)]

    found = []
    with ThreadPoolExecutor(max_workers=simulator.workers) as pool:
        for rows in pool.map(one, batches_):
            found += rows
    return found


COLUMNS = ("kit", "net", "split", "family", "dominance", "node", "input", "input_slew_ps", "metric", "quantity",
           "metric_ps", "ngspice_ps", "error_ps", "error_pct", "awe_order")


def csv_lines(kit, found):
    lines = [",".join(COLUMNS)]
    entries = []
    for duration, (net, sink, simulated, values, order), _ in found:
        kind = "step" if duration == 0 else "ramp"
        slew = kit.thresholds.span * duration * 1e12
        for metric, value in values.items():
            quantity = QUANTITY[metric]
            reference_value = simulated[quantity]
            entries.append((kit.name, net.tree.name, net.split, net.family, net.dominance, sink.node, kind,
                            f"{slew:.6g}", metric, quantity, f"{value * 1e12:.4f}", f"{reference_value * 1e12:.4f}",
                            f"{(value - reference_value) * 1e12:.4f}",
                            f"{100 * (value - reference_value) / abs(reference_value):.3f}", str(order)))
    entries.sort(key=lambda entry: entry[:9])
    return lines + [",".join(entry) for entry in entries]


def gated_errors(found, thresholds):
    """Every metric's error in percent against ngspice at every sink of the gated families, as (metric,
    dominance, input kind, error, where), in the order found. A ramp is named by its slew at the kit's
    thresholds."""
    for duration, (net, sink, simulated, values, _), _ in found:
        if net.family not in ("ladder", "tree"):
            continue
        kind = "step" if duration == 0 else "ramp"
        for metric, value in values.items():
            reference_value = simulated[QUANTITY[metric]]
            error = 100 * (value - reference_value) / abs(reference_value)
            where = f"{net.tree.name} {sink.node}, {kind}" + (
                f" {thresholds.span * duration * 1e12:.6g} ps" if duration else "")
            yield metric, net.dominance, kind, error, where


def summary(found, thresholds):
    """Per metric, family (near or far) and input kind: rows, median and worst error in percent, and where."""
    groups = {}
    for metric, dominance, kind, error, where in gated_errors(found, thresholds):
        groups.setdefault((metric, dominance, kind), []).append((error, where))
    rows = []
    for (metric, dominance, kind), values in sorted(groups.items()):
        ordered = sorted(error for error, _ in values)
        middle = len(ordered) // 2
        median = ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2
        error, where = max(values, key=lambda item: abs(item[0]))
        rows.append((metric, dominance, kind, len(values), median, error, where))
    return rows
