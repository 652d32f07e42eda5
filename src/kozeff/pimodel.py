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
        return Pi(*(sympy.nsimplify(expression.subs(values)) for expression in expressions))
    return Pi(*(function(float(y1), float(y2), float(y3)) for function in functions))


def reduce(tree, loads=None, exact=False):
    """The pi model of a net seen from its driver pin."""
    return from_moments(*moments.admittance_moments(tree, 3, loads=loads, exact=exact), exact=exact)
