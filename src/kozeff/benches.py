import numpy as np

from . import spice

GRID_POINTS = 8
TIME_DELAY = 50e-12


# grids

def grid(low, high, count):
    return tuple(float(value) for value in np.geomspace(low, high, count))


def starting_slews(kit):
    """The input slews of the starting grid, which refinement only adds to."""
    return grid(*kit.slew_range, GRID_POINTS)


def starting_loads(kit, driver):
    """The loads of the driver's starting grid, which refinement only adds to."""
    return grid(kit.load_min, driver.load_max, GRID_POINTS)


# names on the bench

def state_label(state):
    return "".join(f"{pin}{value}" for pin, value in state) or "none"


def node(cell, pin):
    return f"{cell.tag}_{pin}"


def load_device(cell):
    return f"c{cell.tag}_load"


def sense_device(cell):
    return f"v{cell.tag}_sense"


def source_device(cell, pin):
    return f"@v{cell.tag}_{pin}[pwl]"


# deck

def ramp(start, end, slew, thresholds):
    """PWL points of a straight ramp whose time between the slew thresholds is slew, starting at TIME_DELAY."""
    return (0.0, start, TIME_DELAY, start, TIME_DELAY + slew / thresholds.span, end)


def bench(kit, corner, cell):
    """A deck with one instance of the cell. Its runs set the load and every input source with alter, so
    the circuit is built once per session."""
    nets = []
    for port in cell.ports:
        supply = kit.supplies.get(port)
        nets.append("vdd" if supply == "vdd" else "0" if supply == "gnd" else node(cell, port))
    devices = {load_device(cell): cell.loads[0]}
    sources = []
    for pin in cell.inputs:
        points = ramp(0.0, 0.0, cell.slews[0], kit.thresholds)
        devices[source_device(cell, pin)] = points
        sources.append(spice.render("input_ramp.sp", tag=cell.tag, pin=pin,
                                    points=" ".join(spice.number(value) for value in points)).strip())
    instance = spice.render("cell_instance.sp", tag=cell.tag, cell=cell.driver.name, ports=" ".join(nets),
                            sources="\n".join(sources), output=node(cell, cell.driver.output),
                            load=spice.number(cell.loads[0])).rstrip()
    body = spice.render("cells.sp", kit=kit.name, corner=corner.name, models="\n".join(kit.models(corner)),
                        netlist=kit.netlist_text([cell.driver.name]), temp=spice.number(corner.temp),
                        vdd=spice.number(corner.vdd), instances=instance)
    return spice.Bench(f"cell_{kit.name}_{corner.name}_{cell.driver.name}", kit, corner, body, {}, devices)
