"""The timing figures of one net at one corner, from its ROM or, for a net too small to reduce, its full matrices.

A `CornerModel` holds the first four transfer moments of every sink, the first three admittance moments at
the driver pin with their pi model, and the poles and residues of the corner system. The step and
saturated-ramp responses of the sinks come in closed form from the poles and residues. A model whose poles
are not all real and negative, or whose sinks do not settle to 1, is refused, naming the net and corner.
"""

import math
from dataclasses import dataclass

import numpy as np
import scipy.optimize

from ..errors import ArwireError
from ..nets import mna

MOMENTS = 4  # m0 .. m3
LOW, MIDDLE, HIGH = 0.2, 0.5, 0.8  # slew and delay thresholds of the sky130_fd_sc_hd Liberty header
DIRECT_NOISE = 1e-9  # a direct capacitance within this share of y1 is rounding noise
GRID = 4000  # time points of the crossing search, before the root is refined
SETTLED = 50  # the search runs this many slowest time constants past the end of the input ramp

# The Elmore delay from the poles and residues must agree with the recursive moment within this share of
# itself plus the floor. The eigen-solve drops modes under 1e-12 of the slowest as poles at infinity, so on a
# net whose time constants span more than that a real pole would go, and only this check notices.
ELMORE_MATCH = 1e-6
ELMORE_FLOOR = 1e-9  # ps


class CornerError(ArwireError):
    pass


@dataclass(frozen=True)
class PiModel:
    """O'Brien and Savarino's pi model of the driving-point admittance."""

    c_near: float  # fF
    r: float  # kOhm
    c_far: float  # fF


def pi_model(y1, y2, y3, name="the admittance"):
    """The pi model matching y1, y2 and y3; an RC admittance has y1 > 0, y2 < 0 and y3 > 0."""
    values = (y1, y2, y3)
    if not all(math.isfinite(value) for value in values) or not (y1 > 0 and y2 < 0 and y3 > 0):
        raise CornerError(f"{name}: admittance moments y1 {y1:.6g}, y2 {y2:.6g}, y3 {y3:.6g} are not those of an "
                          "RC net, so they give no pi model")
    c_far = y2 ** 2 / y3
    # y2^2 <= y1 y3 holds for every RC admittance, so c_near is never below zero; on a net with nothing at
    # the driver node it is zero, and comes out as rounding noise of either sign
    c_near = y1 - c_far
    if abs(c_near) <= DIRECT_NOISE * y1:
        c_near = 0.0
    elif c_near < 0:
        raise CornerError(f"{name}: the pi model's c_near is {c_near:.6g} fF, below zero by more than "
                          f"{DIRECT_NOISE:g} of y1 ({y1:.6g} fF), which no RC net gives")
    return PiModel(c_near=c_near, r=-y3 ** 2 / y2 ** 3, c_far=c_far)


@dataclass(frozen=True)
class Branch:
    """One series R and C from the driver pin to ground, for the pole -1/(r c)."""

    r: float  # kOhm
    c: float  # fF


@dataclass(frozen=True)
class Foster:
    branches: tuple
    direct: float  # fF, 0 when the computed value was rounding noise
    computed: float  # the direct capacitance as computed


def foster(poles, residues, direct, y1, name="the admittance"):
    """The Foster form of Y(s) = s direct + sum of residues / (s - poles), with every element positive.

    A direct capacitance within DIRECT_NOISE of y1 is taken as zero.
    """
    branches = []
    for pole, residue in zip(poles, residues):
        r, c = (pole / residue if residue else math.inf), -residue / pole ** 2
        if not (math.isfinite(r) and math.isfinite(c) and r > 0 and c > 0):
            raise CornerError(f"{name}: the Foster branch of the pole {pole:.6g}/ps has R {r:.6g} kOhm and "
                              f"C {c:.6g} fF, not both positive and finite")
        branches.append(Branch(r, c))
    kept = direct
    if abs(direct) <= DIRECT_NOISE * y1:
        kept = 0.0
    elif not (math.isfinite(direct) and direct > 0):
        raise CornerError(f"{name}: the direct capacitance is {direct:.6g} fF, below zero by more than "
                          f"{DIRECT_NOISE:g} of y1 ({y1:.6g} fF)")
    return Foster(tuple(branches), kept, direct)


@dataclass(frozen=True)
class Timing:
    """Delay from the input's 50% crossing to the sink's, and the sink's 20% to 80% slew, in ps."""

    delay: float
    slew: float


@dataclass(frozen=True, eq=False)
class CornerModel:
    net: str
    corner: tuple  # (rho, kappa)
    exact: bool  # exact 1/rho, or the truncated series
    unreduced: bool
    size: int  # unknowns of the full net
    order: int  # unknowns of the corner system
    sinks: tuple
    driver: str
    moments: np.ndarray  # m0 .. m3, MOMENTS x sinks, in ps^k
    admittance: np.ndarray  # y1, y2, y3 in fF ps^(k - 1)
    poles: np.ndarray  # 1/ps
    residues: np.ndarray  # sinks x poles, 1/ps
    d0: np.ndarray  # each sink's jump at t = 0+
    admittance_residues: np.ndarray  # fF/ps^2
    direct: float  # fF, the admittance's s term
    infinite: int  # eigenvalues dropped as poles at infinity

    @property
    def elmore(self):
        return -self.moments[1]

    @property
    def pi(self):
        return pi_model(*self.admittance, name=self.name())

    def foster(self):
        return foster(self.poles, self.admittance_residues, self.direct, self.admittance[0], self.name())

    def admittance_at(self, s):
        """Y(s) of the driver pin in fF/ps, from the poles and residues (Y(0) = 0)."""
        return s * self.direct + np.sum(self.admittance_residues * (1.0 / self.poles + 1.0 / (s - self.poles)))

    def transfer_at(self, s):
        """Every sink's voltage over the driver pin's at s (1/ps)."""
        return self.d0 + self.residues @ (1.0 / (s - self.poles))

    def name(self):
        return f"net {self.net} at rho {self.corner[0]:g}, kappa {self.corner[1]:g}"

    # responses

    def dc(self):
        return self.d0 - self.residues @ (1.0 / self.poles)

    def step(self, t):
        """Every sink's response to a unit step at t = 0, sinks x times."""
        t = np.atleast_1d(np.asarray(t, dtype=float))
        response = self.dc()[:, None] + (self.residues / self.poles) @ np.exp(np.outer(self.poles, t))
        response[:, t < 0] = 0.0
        return response

    def ramp(self, t, rise):
        """Every sink's response to an input rising linearly from 0 at t = 0 to 1 at t = rise, sinks x times."""
        if not rise > 0:
            return self.step(t)
        t = np.atleast_1d(np.asarray(t, dtype=float))
        dc, weights = self.dc(), self.residues / self.poles ** 2
        response = np.zeros((len(self.sinks), len(t)))
        rising = (t > 0) & (t < rise)
        late = t >= rise
        if np.any(rising):
            inside = t[rising]
            response[:, rising] = (np.outer(dc, inside) + weights @ np.expm1(np.outer(self.poles, inside))) / rise
        if np.any(late):
            after = t[late] - rise
            decay = np.exp(np.outer(self.poles, after)) * np.expm1(self.poles * rise)[:, None]
            response[:, late] = dc[:, None] + (weights @ decay) / rise
        return response

    def timing(self, slew=0.0):
        """Delay and slew of every sink for a step (slew 0) or a saturated ramp of the given 20% to 80% slew."""
        if not (math.isfinite(slew) and slew >= 0):
            raise CornerError(f"an input slew of {slew} ps is not zero or a positive number")
        rise = slew / (HIGH - LOW)
        if len(self.poles):
            fastest, slowest = 1.0 / np.max(np.abs(self.poles)), 1.0 / np.min(np.abs(self.poles))
        else:
            fastest = slowest = max(rise, 1.0)
        end = rise + SETTLED * slowest
        start = min(fastest, rise if rise > 0 else fastest) * 1e-3
        times = np.concatenate([[0.0], np.geomspace(start, end, GRID)])
        if rise > 0:
            times = np.union1d(times, [rise])
        waves = self.ramp(times, rise)
        result = []
        for index, sink in enumerate(self.sinks):
            def wave(t, index=index):
                return float(self.ramp(t, rise)[index, 0])

            low, middle, high = (crossing(wave, times, waves[index], level, f"{self.name()}: the response at {sink}")
                                 for level in (LOW, MIDDLE, HIGH))
            result.append(Timing(middle - rise / 2, high - low))
        return result


def crossing(wave, times, values, level, name):
    """The first time the sampled wave reaches `level`, refined between the samples around it."""
    above = np.nonzero(values >= level)[0]
    if not len(above):
        raise CornerError(f"{name} never reaches {level:.0%} (at most {np.max(values):.6g} by {times[-1]:.6g} ps)")
    first = above[0]
    if first == 0:
        return float(times[0])
    return float(scipy.optimize.brentq(lambda t: wave(t) - level, times[first - 1], times[first],
                                       xtol=1e-12 * times[first], rtol=1e-13))


def check_elmore(from_poles, from_moments, sinks, name):
    """Refuse poles and residues whose Elmore delay at some sink is off the recursive moment's; the worst sink
    is named."""
    allowed = ELMORE_MATCH * np.abs(from_moments) + ELMORE_FLOOR
    share = np.abs(from_poles - from_moments) / allowed
    if not np.all(np.isfinite(share)) or np.any(share > 1):
        worst = int(np.argmax(np.where(np.isfinite(share), share, np.inf)))
        raise CornerError(f"{name}: the poles give {sinks[worst]} an Elmore delay of {from_poles[worst]:.6g} ps "
                          f"where its moment gives {from_moments[worst]:.6g} ps, so a pole was lost")


def build(system, size=None, unreduced=False, exact=False):
    """The corner model of a `CornerSystem`.

    `CornerSystem.poles` refuses a pole that is not negative (the symmetric eigen-solve gives only real
    ones) and `settle` a sink that does not end at 1, each naming the net and corner.
    """
    sinks = mna.sink_outputs(system.outputs)
    current = len(system.outputs) - 1
    if current in sinks or not system.outputs[current].startswith("I("):
        raise CornerError(f"{system.name()}: the last output {system.outputs[current]} is not the source current")
    if not sinks:
        raise CornerError(f"{system.name()}: the net has no sink")
    poles = system.poles()
    system.settle(poles)
    moments = system.moments(MOMENTS)
    check_elmore(-poles.moments(2)[1, sinks], -moments[1, sinks], [system.outputs[index] for index in sinks],
                 system.name())
    rho, kappa = system.corner
    return CornerModel(
        net=system.net, corner=(rho, kappa), exact=exact, unreduced=unreduced,
        size=size or system.G.shape[0], order=system.G.shape[0],
        sinks=tuple(system.outputs[index] for index in sinks), driver=system.outputs[current][2:-1],
        moments=moments[:, sinks], admittance=-moments[1:MOMENTS, current],
        poles=poles.poles, residues=poles.residues[sinks], d0=poles.d0[sinks],
        admittance_residues=-poles.residues[current], direct=-float(poles.d1[current]), infinite=poles.infinite)


def of_rom(rom, rho, kappa, exact=False):
    """The corner model of a ROM at (rho, kappa); an unreduced model always uses exact 1/rho."""
    exact = exact or rom.unreduced
    return build(rom.at(rho, kappa, exact=exact), size=rom.size, unreduced=rom.unreduced, exact=exact)
