"""Outphasing model: two switched branches into the combiner's two-port at the carrier."""

import cmath
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

F0 = 800e6


class ModelError(Exception):
    pass


@dataclass
class Branch:
    """One class-D branch: its switch resistance, drain capacitance, and the edge delay and
    switching loss per cycle against the current drawn from the drain at its rising edge.

    The switch's resistance V/I grows as ron + ron_slope * |i|. For a sine of peak I through it
    the fundamental of that drop is I * (ron + 8 / (3 pi) * ron_slope * I). Parked, the branch
    holds its drain at VSS through its NMOS alone, whose resistance is rpark.
    """

    ron: float
    cd: float
    currents: tuple
    delays: tuple
    losses: tuple
    ron_slope: float = 0.0
    amplitude: float = 1.0
    phase: float = 0.0
    rpark: float = None

    def resistance(self, peak):
        return self.ron + 8 / (3 * math.pi) * self.ron_slope * peak

    def delay(self, current):
        return _line(self.currents, self.delays, current)

    def loss(self, current):
        return _line(self.currents, self.losses, current)


def _line(xs, ys, x):
    """Piecewise-linear through the points, extended along the end segments."""
    if x <= xs[0]:
        lower = 0
    elif x >= xs[-1]:
        lower = len(xs) - 2
    else:
        lower = int(np.searchsorted(xs, x)) - 1
    x0, x1, y0, y1 = xs[lower], xs[lower + 1], ys[lower], ys[lower + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


@dataclass
class Combiner:
    """Admittance matrix seen at the two drains and the output voltage per drain volt, both with
    the load in place, and the capacitance right at each drain that its switch charges hard."""

    y: np.ndarray
    h: np.ndarray
    load: float = 50.0
    drain: tuple = (0.0, 0.0)


def ideal_chireix(zm=40.0, load=50.0, bc=None):
    """Lossless quarter-wave lines into the load, each branch seeing zm at 0 degrees, with the
    compensation +jbc on branch 1 and -jbc on branch 2 (by default sized for 60 degrees)."""
    if bc is None:
        bc = math.sin(math.pi / 3) * math.cos(math.pi / 3) / zm
    z0 = math.sqrt(2 * load * zm)
    y = load / z0 ** 2 * np.ones((2, 2), complex) + np.diag([1j * bc, -1j * bc])
    h = load / (1j * z0) * np.ones(2, complex)
    return Combiner(y, h, load)


@dataclass
class Operating:
    theta: float
    source: np.ndarray
    drain: np.ndarray
    current: np.ndarray
    edge_current: np.ndarray
    output: complex
    pout: float
    supply: float

    @property
    def drain_efficiency(self):
        return self.pout / self.supply


@dataclass
class Amplifier:
    vdd: float
    branches: tuple
    combiner: Combiner
    frequency: float = F0

    def operate(self, theta_deg, iterations=200, tolerance=1e-9):
        """Fundamental drain voltages and currents at output angle theta, S1 leading S2 by 2 theta.

        Each switch is a square wave between ground and vdd, whose fundamental has the peak
        2 vdd / pi, behind its resistance. Its edges come later as the current drawn from the
        drain at the rising edge grows, and its resistance grows with the current it carries.
        Both currents follow from the solution, so they are iterated to a fixed point.
        """
        return self._solve(theta_deg, (True, True), iterations, tolerance)

    def single(self, iterations=200, tolerance=1e-9):
        """Single-branch mode: branch 2 switches from S2 and branch 1 is parked.

        The parked branch is a source of 0 V (VSS) behind its NMOS's resistance, with nothing
        switching, so it draws nothing from the supply. Its line, shorted at the drain end, is
        close to an open at OUT, and branch 2 drives the load alone.
        """
        if self.branches[0].rpark is None:
            raise ModelError("branch 1 has no parked resistance")
        return self._solve(0.0, (False, True), iterations, tolerance)

    def _solve(self, theta_deg, switching, iterations, tolerance):
        omega = 2 * math.pi * self.frequency
        theta = math.radians(theta_deg)
        fundamental = 2 * self.vdd / math.pi
        signs = (1.0, -1.0)
        reference = 0.5 * sum(branch.delay(0.0) for branch in self.branches)
        admittance = self.combiner.y + np.diag([1j * omega * branch.cd for branch in self.branches])
        # the capacitances at the drains are charged by the edge itself, so the current at the
        # edge is the rest, carried by the combiner's spirals
        external = self.combiner.y - np.diag([1j * omega * capacitance for capacitance in self.combiner.drain])
        edge = np.zeros(2)
        peak = np.zeros(2)
        for _ in range(iterations):
            resistance = np.diag([branch.resistance(current) if running else branch.rpark
                                  for branch, running, current in zip(self.branches, switching, peak)])
            phases = [sign * theta + branch.phase - omega * (branch.delay(current) - reference)
                      for sign, branch, current in zip(signs, self.branches, edge)]
            source = np.array([branch.amplitude * fundamental * cmath.exp(1j * phase) if running else 0.0
                               for branch, running, phase in zip(self.branches, switching, phases)])
            drain = np.linalg.solve(np.eye(2) + resistance @ admittance, source)
            current = admittance @ drain
            # the current drawn at the rising edge is the part in quadrature, leading the source
            outward = external @ drain
            updated = np.array([(outward[index] * np.conj(source[index]) / abs(source[index])).imag if running else 0.0
                                for index, running in enumerate(switching)])
            settled = max(np.max(np.abs(updated - edge)), np.max(np.abs(np.abs(current) - peak))) < tolerance
            edge, peak = updated, np.abs(current)
            if settled:
                break
        else:
            where = f"at {theta_deg:g} degrees" if all(switching) else "in single-branch mode"
            raise ModelError(f"edge currents do not settle {where}")
        output = complex(self.combiner.h @ drain)
        pout = abs(output) ** 2 / (2 * self.combiner.load)
        supply = 0.0
        for branch, running, vs, i, isw in zip(self.branches, switching, source, current, edge):
            if running:
                supply += 0.5 * (vs * np.conj(i)).real + branch.loss(isw) * self.frequency
        return Operating(theta_deg, source, drain, current, edge, output, pout, supply)

    def pout(self, theta_deg):
        return self.operate(theta_deg).pout

    def backoff_db(self, theta_deg):
        """Output at 0 degrees over output at theta (dB)."""
        return 10 * math.log10(self.pout(0.0) / self.pout(theta_deg))

    def null_db(self):
        return self.backoff_db(90.0)

    def null_angle(self, low=60.0, high=120.0, steps=80):
        """Angle of least output, by golden-section search."""
        ratio = (math.sqrt(5) - 1) / 2
        a, b = low, high
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        fc, fd = self.pout(c), self.pout(d)
        for _ in range(steps):
            if fc < fd:
                b, d, fd = d, c, fc
                c = b - ratio * (b - a)
                fc = self.pout(c)
            else:
                a, c, fc = c, d, fd
                d = a + ratio * (b - a)
                fd = self.pout(d)
        return 0.5 * (a + b)


# Parameter file

def _number(record, key, where, positive=False):
    if key not in record:
        raise ModelError(f"{where}: no {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} is not a finite number ({value!r})")
    if positive and value < 0:
        raise ModelError(f"{where}: {key} is negative ({value!r})")
    return float(value)


def _numbers(record, key, where, length=None):
    if key not in record or not isinstance(record[key], list):
        raise ModelError(f"{where}: no list {key}")
    values = [_number({key: value}, key, where) for value in record[key]]
    if length is not None and len(values) != length:
        raise ModelError(f"{where}: {key} holds {len(values)} values, not {length}")
    return values


def _complex(record, key, where):
    pair = _numbers(record, key, where, 2)
    return complex(pair[0], pair[1])


def branch_from(record, where):
    if not isinstance(record, dict):
        raise ModelError(f"{where}: not a table")
    currents = _numbers(record, "current_ma", where)
    delays = _numbers(record, "delay_ps", where, len(currents))
    losses = _numbers(record, "switching_fj", where, len(currents))
    if len(currents) < 2 or any(b <= a for a, b in zip(currents, currents[1:])):
        raise ModelError(f"{where}: current_ma must hold two or more rising values")
    return Branch(ron=_number(record, "ron_ohm", where, positive=True),
                  ron_slope=1e3 * _number(record, "ron_slope_ohm_per_ma", where),
                  cd=1e-12 * _number(record, "cd_pf", where, positive=True),
                  currents=tuple(1e-3 * value for value in currents),
                  delays=tuple(1e-12 * value for value in delays),
                  losses=tuple(1e-15 * value for value in losses),
                  rpark=_number(record, "rpark_ohm", where, positive=True),
                  amplitude=_number(record, "amplitude", where) if "amplitude" in record else 1.0,
                  phase=math.radians(_number(record, "phase_deg", where)) if "phase_deg" in record else 0.0)


def amplifier_from(parameters):
    """The amplifier described by a parameter table (as written by the model bench)."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters: not a table")
    branches = parameters.get("branches")
    if not isinstance(branches, list) or len(branches) != 2:
        raise ModelError("parameters: branches must list two branches")
    combiner = parameters.get("combiner")
    if not isinstance(combiner, dict):
        raise ModelError("parameters: no combiner table")
    y = np.array([[_complex(combiner, f"y{row}{column}_ms", "combiner") * 1e-3 for column in (1, 2)] for row in (1, 2)])
    h = np.array([_complex(combiner, f"h{column}", "combiner") for column in (1, 2)])
    return Amplifier(vdd=_number(parameters, "vdd", "parameters", positive=True),
                     branches=tuple(branch_from(record, f"branch {index + 1}") for index, record in enumerate(branches)),
                     combiner=Combiner(y, h, _number(combiner, "load_ohm", "combiner", positive=True),
                                       tuple(1e-12 * value for value in _numbers(combiner, "cdrain_pf", "combiner", 2))),
                     frequency=_number(parameters, "frequency", "parameters", positive=True))


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    return amplifier_from(parameters)
