from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg
import sympy


class MomentError(Exception):
    pass


def recursion(solve, multiply, excitation, count):
    """Moments m0 .. m(count-1) of every node: G m0 = E0, G mi = -C m(i-1). One routine for floats and rationals."""
    found = [solve(excitation)]
    for _ in range(1, count):
        found.append(solve(-multiply(found[-1])))
    return found


@dataclass
class System:
    """G, C and E0 of a net driven by a unit voltage source at its root, through an optional series
    resistance (the driver's Rd), with the node order of the unknowns. The node voltages come first and the
    inductor currents after them, in the tree's order of inductors."""
    nodes: list
    conductance: object
    capacitance: object
    excitation: object
    exact: bool

    def index(self, node):
        return self.nodes.index(node)


def system(tree, source_resistance=0, loads=None, exact=False):
    """G and C of the net in modified nodal form, with extra grounded loads (receiver pins) by node. With a
    source resistance the driver pin is an unknown node behind it; without one the driver pin is the source
    itself. An inductor from a to b adds its current i as an unknown: +i leaves a and enters b in their rows,
    and its own row reads v_b - v_a + sL i = 0, so L stands in C on that row."""
    root = tree.driver.node
    nodes = [node for node in tree.nodes if node != root or source_resistance]
    position = {node: index for index, node in enumerate(nodes)}
    size = len(nodes) + len(tree.inductors)
    convert = sympy.nsimplify if exact else float
    entries = {}
    excitation = [convert(0)] * size

    def add(row, column, value):
        entries[(row, column)] = entries.get((row, column), 0) + value

    branches = [(first, second, value) for first, second, value in tree.resistors]
    if source_resistance:
        branches.append(("@source", root, source_resistance))
    for first, second, value in branches:
        if not value > 0:
            raise MomentError(f"{tree.name}: resistance {value} between {first} and {second}")
        conductance = 1 / convert(value)
        driven = {"@source"} if source_resistance else {root}
        for node, other in ((first, second), (second, first)):
            if node in driven:
                continue
            add(position[node], position[node], conductance)
            if other in driven:
                excitation[position[node]] += conductance
            else:
                add(position[node], position[other], -conductance)

    # inductor rows
    for number, (first, second, value) in enumerate(tree.inductors):
        if not value > 0:
            raise MomentError(f"{tree.name}: inductance {value} between {first} and {second}")
        row = len(nodes) + number
        for node, sign in ((first, 1), (second, -1)):
            if node == root and not source_resistance:
                excitation[row] += sign
            else:
                add(position[node], row, sign)
                add(row, position[node], -sign)

    capacitance = [convert(0)] * size
    for number, (_, _, value) in enumerate(tree.inductors):
        capacitance[len(nodes) + number] = convert(value)
    for node, value in tree.capacitors.items():
        if node in position:
            capacitance[position[node]] += convert(value)
    for node, value in (loads or {}).items():
        if node not in tree.nodes:
            raise MomentError(f"{tree.name}: load on {node}, which is not a node of the net")
        if node in position:
            capacitance[position[node]] += convert(value)

    if exact:
        matrix = sympy.zeros(size, size)
        for (row, column), value in entries.items():
            matrix[row, column] = value
        return System(nodes, matrix, sympy.diag(*capacitance), sympy.Matrix(excitation), True)
    rows, columns = zip(*entries) if entries else ((), ())
    matrix = sparse.csc_matrix((list(entries.values()), (rows, columns)), shape=(size, size))
    return System(nodes, matrix, sparse.diags(capacitance, format="csc"), np.array(excitation, dtype=float), False)


def node_moments(system_, count=4):
    """Moments of every unknown (nodes, then inductor currents), as a list over orders of vectors (sympy or numpy)."""
    if system_.exact:
        solve = system_.conductance.LUsolve
        multiply = lambda vector: system_.capacitance * vector
    else:
        factor = sparse_linalg.splu(system_.conductance)
        solve = factor.solve
        multiply = lambda vector: system_.capacitance @ vector
    return recursion(solve, multiply, system_.excitation, count)


def at(system_, found, node):
    """The moments of one node, m0 first."""
    index = system_.index(node)
    return [vector[index] for vector in found]


def admittance_moments(tree, count=3, loads=None, exact=False):
    """y1 .. y(count) of the admittance seen at the driver pin, with the pin driven by a unit voltage source:
    y(i+1) is the sum of C_k m_k,i over every node, the driver pin (m = 1, 0, 0, ...) included."""
    system_ = system(tree, loads=loads, exact=exact)
    found = node_moments(system_, count)
    root = tree.driver.node
    convert = sympy.nsimplify if exact else float
    root_capacitance = convert(tree.capacitors.get(root, 0)) + convert((loads or {}).get(root, 0))
    values = []
    for order in range(count):
        total = sum((system_.capacitance[index, index] * found[order][index] for index in range(len(system_.nodes))),
                    convert(0))
        if order == 0:
            total += root_capacitance
        values.append(total)
    return values
