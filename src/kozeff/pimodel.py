from dataclasses import dataclass
from functools import lru_cache

import sympy

from . import moments


class PiError(Exception):
    pass


@dataclass(frozen=True)
class Pi:
    """C2 at the driver output, R, and C1 behind R (the far capacitance), as in the lecture and OpenSTA."""
    near: object
    resistance: object
    far: object

    @property
    def total(self):
        return self.near + self.far


@lru_cache(maxsize=1)
def solution():
    """C1, C2 and R in terms of y1, y2, y3, solved from the series of the model admittance
    Y(s) = [s (C1 + C2) + s^2 R C1 C2] / (1 + s R C1) matched to y1 s + y2 s^2 + y3 s^3."""
    s, far, near, resistance = sympy.symbols("s C1 C2 R", positive=True)
    y1, y2, y3 = sympy.symbols("y1 y2 y3", real=True)
    admittance = (s * (far + near) + s ** 2 * resistance * far * near) / (1 + s * resistance * far)
    series = sympy.series(admittance, s, 0, 4).removeO()
    equations = [sympy.Eq(series.coeff(s, order), value) for order, value in ((1, y1), (2, y2), (3, y3))]
    found = sympy.solve(equations, [far, near, resistance], dict=True)
    if len(found) != 1:
        raise PiError(f"the moment match has {len(found)} solutions, not one")
    found = found[0]
    expressions = (sympy.simplify(found[near]), sympy.simplify(found[resistance]), sympy.simplify(found[far]))
    functions = tuple(sympy.lambdify((y1, y2, y3), expression, "math") for expression in expressions)
    return (y1, y2, y3), expressions, functions


def from_moments(y1, y2, y3, exact=False):
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise PiError(f"admittance moments y1 {y1}, y2 {y2}, y3 {y3} do not come from an RC load")
    symbols, expressions, functions = solution()
    if exact:
        values = dict(zip(symbols, (y1, y2, y3)))
        found = Pi(*(sympy.nsimplify(expression.subs(values)) for expression in expressions))
    else:
        found = Pi(*(function(float(y1), float(y2), float(y3)) for function in functions))
    if not (found.near > 0 and found.resistance > 0 and found.far > 0):
        raise PiError(f"the RC pi of y1 {y1}, y2 {y2}, y3 {y3} has C2 {float(found.near):.4g} F, "
                      f"R {float(found.resistance):.4g} ohm and C1 {float(found.far):.4g} F, not all positive")
    return found


def reduce(tree, loads=None, exact=False):
    """The pi model of a net seen from its driver pin."""
    try:
        return from_moments(*moments.admittance_moments(tree, 3, loads=loads, exact=exact), exact=exact)
    except PiError as problem:
        raise PiError(f"net {tree.name}: {problem}") from None


# RLC pi

@dataclass(frozen=True)
class RlcPi:
    """C2 at the driver output, then R and L in series, then C1."""
    near: object
    resistance: object
    inductance: object
    far: object

    @property
    def total(self):
        return self.near + self.far


@lru_cache(maxsize=1)
def rlc_solution():
    """C2, R, L and C1 in terms of y1 to y4, from the series of Y(s) = sC2 + sC1 / (1 + sRC1 + s^2 LC1)
    matched to y1 s + y2 s^2 + y3 s^3 + y4 s^4. C1 solves a quadratic, so there are two solutions."""
    s, far, near, resistance, inductance = sympy.symbols("s C1 C2 R L", positive=True)
    y1, y2, y3, y4 = sympy.symbols("y1 y2 y3 y4", real=True)
    admittance = s * near + s * far / (1 + s * resistance * far + s ** 2 * inductance * far)
    series = sympy.series(admittance, s, 0, 5).removeO()
    equations = [sympy.Eq(series.coeff(s, order), value) for order, value in ((1, y1), (2, y2), (3, y3), (4, y4))]
    found = sympy.solve(equations, [far, near, resistance, inductance], dict=True)
    if len(found) != 2:
        raise PiError(f"the RLC moment match has {len(found)} solutions, not two")
    symbols = (y1, y2, y3, y4)
    expressions = [tuple(sympy.simplify(item[key]) for key in (near, resistance, inductance, far)) for item in found]
    functions = [tuple(sympy.lambdify(symbols, expression, "cmath") for expression in group) for group in expressions]
    return symbols, expressions, functions


def rlc_from_moments(y1, y2, y3, y4, exact=False):
    """The RLC pi whose four elements are all positive. The two solutions' values of y2^2 / C1 average to y3,
    so at most one of them has a positive L."""
    if not (y1 > 0 and y2 < 0):
        raise PiError(f"admittance moments y1 {y1}, y2 {y2} do not come from a wire load")
    symbols, expressions, functions = rlc_solution()
    candidates = []
    if exact:
        values = dict(zip(symbols, (y1, y2, y3, y4)))
        for group in expressions:
            found = [sympy.nsimplify(sympy.simplify(expression.subs(values))) for expression in group]
            if all(value.is_real for value in found):
                candidates.append(RlcPi(*found))
    else:
        for group in functions:
            found = [function(float(y1), float(y2), float(y3), float(y4)) for function in group]
            if all(abs(value.imag) <= 1e-9 * abs(value) for value in found):
                candidates.append(RlcPi(*(value.real for value in found)))
    positive = [pi for pi in candidates
                if pi.near > 0 and pi.resistance > 0 and pi.inductance > 0 and pi.far > 0]
    if len(positive) != 1:
        described = "; ".join(f"C2 {float(pi.near):.4g} F, R {float(pi.resistance):.4g} ohm, "
                              f"L {float(pi.inductance):.4g} H, C1 {float(pi.far):.4g} F" for pi in candidates)
        raise PiError(f"y1 {y1}, y2 {y2}, y3 {y3}, y4 {y4} give no RLC pi with every element positive "
                      f"({described or 'no real solution'})")
    return positive[0]


def reduce_rlc(tree, loads=None, exact=False):
    """The RLC pi of a net seen from its driver pin."""
    try:
        return rlc_from_moments(*moments.admittance_moments(tree, 4, loads=loads, exact=exact), exact=exact)
    except PiError as problem:
        raise PiError(f"net {tree.name}: {problem}") from None
