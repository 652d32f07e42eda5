import math
from dataclasses import dataclass

import numpy as np
import sympy
from scipy.optimize import brentq


class UnstableFit(Exception):
    pass


class AweError(Exception):
    pass


def coefficients(m0, m1, m2, m3):
    """b0, b1, a1, a2 of H(s) = (b0 + b1 s) / (1 + a1 s + a2 s^2) from the coefficient match
    m2 + a1 m1 + a2 m0 = 0, m3 + a1 m2 + a2 m1 = 0, b0 = m0, b1 = m1 + a1 m0."""
    determinant = m1 * m1 - m0 * m2
    if determinant == 0:
        raise UnstableFit("the moments give a singular coefficient match")
    a1 = (m0 * m3 - m1 * m2) / determinant
    a2 = (m2 * m2 - m1 * m3) / determinant
    return m0, m1 + a1 * m0, a1, a2


def exact_transfer(moments_):
    """The fitted H(s) as a sympy rational function, for exact moments."""
    s = sympy.Symbol("s")
    b0, b1, a1, a2 = coefficients(*[sympy.nsimplify(value) for value in moments_[:4]])
    return sympy.simplify((b0 + b1 * s) / (1 + a1 * s + a2 * s ** 2)), s


@dataclass
class Model:
    """A fitted transfer function as poles and residues; order 2 from four moments, or 1 from two. The poles of
    an RLC net may be a complex pair, whose terms are conjugate and sum to a real response."""
    order: int
    gain: float
    poles: tuple
    residues: tuple
    fallback: str = ""

    @property
    def kind(self):
        return complex if any(isinstance(pole, complex) for pole in self.poles) else float

    def step(self, time):
        time = np.asarray(time, dtype=float)
        value = np.full(time.shape, self.gain, dtype=self.kind)
        for pole, residue in zip(self.poles, self.residues):
            value = value + residue / pole * np.exp(pole * np.maximum(time, 0.0))
        return np.where(time > 0, value.real, 0.0)

    def _ramp_integral(self, time):
        time = np.maximum(np.asarray(time, dtype=float), 0.0)
        value = (self.gain * time).astype(self.kind)
        for pole, residue in zip(self.poles, self.residues):
            value = value + residue / pole ** 2 * np.expm1(pole * time)
        return value.real

    def ramp(self, time, start, duration):
        """Response to a saturated ramp from 0 to 1 that starts at start and lasts duration."""
        if not duration > 0:
            raise AweError(f"ramp duration {duration} must be positive")
        time = np.asarray(time, dtype=float)
        return (self._ramp_integral(time - start) - self._ramp_integral(time - start - duration)) / duration

    def crossing(self, level, response, horizon):
        """First time at which response(t) reaches level, found on a grid to the horizon and refined. A response
        that overshoots and comes back crosses the level again later; only the first crossing counts."""
        grid = np.linspace(0.0, horizon, 4001)
        values = response(grid) - level
        above = np.nonzero(values >= 0)[0]
        if len(above) == 0:
            raise AweError(f"the response never reaches {level:.3g} within {horizon:.3g} s")
        index = above[0]
        if index == 0:
            return 0.0
        return brentq(lambda t: float(response(np.array([t]))[0]) - level, grid[index - 1], grid[index], xtol=1e-18)

    def time_constant(self):
        return max(-1.0 / complex(pole).real for pole in self.poles)


def one_pole(m0, m1, reason=""):
    if not (m0 > 0 and m1 < 0):
        raise UnstableFit(f"one-pole fit needs m0 > 0 and m1 < 0, not {m0:.4g} and {m1:.4g}")
    pole = m0 / m1
    return Model(1, float(m0), (float(pole),), (float(-m0 * pole),), reason)


def two_pole(m0, m1, m2, m3, complex_pair=False):
    """The two-pole model. A pole with a non-negative real part is refused, and so is a complex pair unless
    complex_pair allows one, as on an RLC net; an RC tree cannot give one."""
    b0, b1, a1, a2 = (float(value) for value in coefficients(m0, m1, m2, m3))
    if a2 == 0:
        raise UnstableFit("a2 is zero, so the fit has one pole")
    discriminant = a1 * a1 - 4 * a2
    if discriminant < 0 and not complex_pair:
        raise UnstableFit(f"complex poles (a1 {a1:.4g}, a2 {a2:.4g})")
    if discriminant < 0:
        root = 1j * math.sqrt(-discriminant)
        poles = ((-a1 + root) / (2 * a2), (-a1 - root) / (2 * a2))
    else:
        root = math.sqrt(discriminant)
        poles = ((-a1 + root) / (2 * a2), (-a1 - root) / (2 * a2))
    if any(complex(pole).real >= 0 for pole in poles):
        raise UnstableFit(f"pole in the right half plane ({poles[0]:.4g}, {poles[1]:.4g} 1/s)")
    if poles[0] == poles[1]:
        raise UnstableFit("double pole")
    residues = tuple((b0 + b1 * pole) / (a2 * (pole - other)) for pole, other in (poles, poles[::-1]))
    return Model(2, b0, poles, residues)


def fit(moments_, complex_pair=False):
    """Two poles from four moments, or one pole from two where the two-pole fit is unstable, with the reason."""
    try:
        return two_pole(*moments_[:4], complex_pair=complex_pair)
    except UnstableFit as problem:
        return one_pole(moments_[0], moments_[1], reason=str(problem))


def delay_and_slew(model, response, horizon, low=0.2, middle=0.5, high=0.8):
    """Times of the 50% point and the 20% to 80% slew of a response rising to the model's gain, each level at
    its first crossing."""
    times = [model.crossing(level * model.gain, response, horizon) for level in (low, middle, high)]
    return times[1], times[2] - times[0]
