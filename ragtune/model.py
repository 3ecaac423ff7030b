"""The ragtune model: each section a real I/Q two-port, the replica a complex pole, and the controller's rule.

Every parameter comes from AC runs of the blocks' ports in the ngspice session of the transistor run.
"""

# small signal

# large signal

import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

NODES = ("ip", "in", "qp", "qn")
LOAD_DEGREE = 7
PAIR_DEGREE = 7
PAIR_SLOPE_DEGREE = 4

# node voltages to coordinates (I differential, I common mode, Q differential, Q common mode)
COORDINATES = np.array([[1, -1, 0, 0], [0.5, 0.5, 0, 0], [0, 0, 1, -1], [0, 0, 0.5, 0.5]])
DIFFERENTIAL = np.array([[1, -1, 0, 0], [0, 0, 1, -1]])
PATH_OF_NODE = (0, 0, 1, 1)


class ModelError(ValueError):
    pass


def exponents(variables, degree):
    found = [power for power in itertools.product(range(degree + 1), repeat=variables) if sum(power) <= degree]
    return np.array(sorted(found, key=lambda power: (sum(power), power[::-1])))


def monomials(points, powers):
    return np.prod(points[..., None, :] ** powers, axis=-1)


@dataclass
class Polynomial:
    """Polynomials in a few scaled variables, one column of coefficients an output."""

    powers: np.ndarray
    scale: np.ndarray
    coefficients: np.ndarray

    @classmethod
    def fit(cls, points, values, scale, degree):
        points, values = np.asarray(points, float), np.asarray(values, float)
        powers = exponents(points.shape[1], degree)
        if len(points) < 3 * len(powers):
            raise ModelError(f"{len(points)} points are too few for {len(powers)} terms")
        if not (np.all(np.isfinite(points)) and np.all(np.isfinite(values))):
            raise ModelError("a fitted record holds a value that is not finite")
        coefficients, *_ = np.linalg.lstsq(monomials(points / scale, powers), values, rcond=None)
        return cls(powers, np.asarray(scale, float), coefficients)

    def __call__(self, points):
        scaled = np.asarray(points) / self.scale
        table = scaled[..., None] ** np.arange(self.powers.max() + 1)
        return np.prod(table[..., np.arange(self.powers.shape[1]), self.powers], axis=-1) @ self.coefficients

    def gradient(self):
        """First-order coefficients at the origin, one row an output, in units per unit of each variable."""
        rows = [int(np.flatnonzero((self.powers == np.eye(len(self.scale), dtype=int)[k]).all(axis=1))[0]) for k in range(len(self.scale))]
        return (self.coefficients[rows] / self.scale[:, None]).T


@dataclass
class Section:
    """Large-signal complex-pole section: C dv/dt = -G v - load(v) + pair(u, du/dt), v the node deviations."""

    capacitance: np.ndarray
    conductance: np.ndarray
    load: Polynomial
    pair: list
    pair_slope: list
    load_span: np.ndarray
    pair_span: float

    def __post_init__(self):
        self.load_origin = self.load(np.zeros(4))
        self.load_linear = self.load.gradient()
        self.pair_origin = np.array([pair(np.zeros(1))[0] for pair in self.pair])
        self.paths = np.array(PATH_OF_NODE)
        self.pair_table = np.array([pair.coefficients[:, 0] / pair.scale[0] ** pair.powers[:, 0] for pair in self.pair])
        self.slope_table = np.array([slope.coefficients[:, 0] / slope.scale[0] ** slope.powers[:, 0] for slope in self.pair_slope])

    def currents(self, deviation, drive, drive_slope):
        """Resistive current into each node, without the capacitive part, for node deviations (4,)."""
        coordinates = COORDINATES @ deviation
        # the AC runs give the linear part at the signal frequencies, the DC sweep only its curvature
        load = self.load(coordinates) - self.load_origin - self.load_linear @ coordinates
        current = -self.conductance @ deviation - load - self.pair_origin
        powers = drive[self.paths, None] ** np.arange(self.pair_table.shape[1])
        current += np.sum(self.pair_table * powers, axis=1)
        current += drive_slope[self.paths] * np.sum(self.slope_table * powers[:, :self.slope_table.shape[1]], axis=1)
        return current

    def admittance(self, frequency):
        return self.conductance + 2j * math.pi * frequency * self.capacitance

    def transconductance(self, frequency):
        """Linear pair current into each node per volt of each path's differential input."""
        matrix = np.zeros((4, 2), complex)
        for node in range(4):
            gain = self.pair[node].gradient()[0, 0]
            slope = self.pair_slope[node](np.zeros((1, 1)))[0, 0]
            matrix[node, PATH_OF_NODE[node]] = gain + 2j * math.pi * frequency * slope
        return matrix


def fit_load(coordinates, injected, span):
    """Node currents injected by the forcing sources over a DC sweep, against the coordinates of the forced nodes."""
    return Polynomial.fit(coordinates, injected, span, LOAD_DEGREE)


def fit_admittance(frequency, admittance):
    """G and C from Y(f) = G + j 2 pi f C, each (4, 4), averaged over the frequencies of an AC sweep."""
    frequency = np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    if admittance.shape != (4, 4, frequency.size) or not np.all(np.isfinite(admittance)):
        raise ModelError("an admittance needs a finite 4 x 4 matrix at every frequency")
    conductance = admittance.real.mean(axis=2)
    capacitance = (admittance.imag / (2 * math.pi * frequency)).mean(axis=2)
    return conductance, capacitance


def fit_pair(time, drive, injected, span, frequency):
    """Pair current into each node against its own path's input, from a transient with the outputs held.

    drive is (n, 2), the differential I and Q inputs; injected is (n, 4), the forcing sources' currents. The
    current's dependence on the input's slope is kept as a polynomial of its own, which holds the pair's small
    delay and its gate-drain feedthrough.
    """
    time, drive, injected = np.asarray(time, float), np.asarray(drive, float), np.asarray(injected, float)
    if drive.shape != (time.size, 2) or injected.shape != (time.size, 4):
        raise ModelError("a pair record needs two inputs and four node currents at every time point")
    slope = np.gradient(drive, time, axis=0)
    pair, pair_slope = [], []
    for node in range(4):
        path = PATH_OF_NODE[node]
        u = drive[:, path] / span
        rate = slope[:, path] / (2 * math.pi * frequency * span)
        static = exponents(1, PAIR_DEGREE)[:, 0]
        dynamic = exponents(1, PAIR_SLOPE_DEGREE)[:, 0]
        matrix = np.column_stack([u[:, None] ** static, rate[:, None] * u[:, None] ** dynamic])
        current = -(injected[:, node] - injected[0, node])
        coefficients, *_ = np.linalg.lstsq(matrix, current, rcond=None)
        pair.append(Polynomial(static[:, None], np.array([span]), coefficients[:static.size, None]))
        rate_scale = 2 * math.pi * frequency * span
        pair_slope.append(Polynomial(dynamic[:, None], np.array([span]), coefficients[static.size:, None] / rate_scale))
    return pair, pair_slope


class Cascade:
    """cpole_lo into cpole_hi, driven at the pins by a sum of sines on each path."""

    def __init__(self, low, high):
        self.sections = (low, high)
        self.inverse = tuple(np.linalg.inv(section.capacitance) for section in self.sections)

    def gain(self, frequency):
        """Complex output at +f per unit complex input at +f (Q lagging I), from the linear part."""
        drive = np.array([1, -1j])
        for section in self.sections:
            nodes = np.linalg.solve(section.admittance(frequency), section.transconductance(frequency) @ drive)
            drive = DIFFERENTIAL @ nodes
        return (drive[0] + 1j * drive[1]) / 2

    def _derivative(self, time, state, tones, ramp):
        drive, drive_slope = tones_at(time, tones, ramp)
        derivative = np.empty(8)
        for index, section in enumerate(self.sections):
            deviation = state[4 * index:4 * index + 4]
            derivative[4 * index:4 * index + 4] = self.inverse[index] @ section.currents(deviation, drive, drive_slope)
            drive, drive_slope = DIFFERENTIAL @ deviation, DIFFERENTIAL @ derivative[4 * index:4 * index + 4]
        return derivative

    def reach(self, time, state, tones, ramp):
        """Largest swing over a run as a share of the fitted span, for each section's load and pair."""
        found = []
        drives = np.array([tones_at(moment, tones, ramp)[0] for moment in time])
        for index, section in enumerate(self.sections):
            deviation = state[4 * index:4 * index + 4]
            found.append(np.max(np.abs(COORDINATES @ deviation) / section.load_span[:, None]))
            found.append(np.max(np.abs(drives)) / section.pair_span)
            drives = (DIFFERENTIAL @ deviation).T
        return np.array(found)

    def run(self, tones, ramp, settle, window, points_per_second=256e6):
        """Node deviations of both sections over the window that follows ramp and settle, on a uniform grid.

        tones is a list of (frequency, I amplitude, Q amplitude), each amplitude complex, I(t) = Re(a e^{j w t}).
        Raises ModelError when the run leaves the span that the sections were fitted over.
        """
        grid = np.arange(round((ramp + settle + window) * points_per_second) + 1) / points_per_second
        # a rejected trial step may overflow the polynomials, and the solver then shortens it
        with np.errstate(over="ignore", invalid="ignore"):
            solution = solve_ivp(self._derivative, (0, grid[-1]), np.zeros(8), method="DOP853", t_eval=grid,
                                 rtol=1e-9, atol=1e-12, first_step=1e-10, args=(tones, ramp))
        if not solution.success or not np.all(np.isfinite(solution.y)):
            raise ModelError(f"the two-tone integration failed: {solution.message}")
        reach = self.reach(solution.t, solution.y, tones, ramp)
        if np.any(reach > 1):
            raise ModelError(f"the run reached {reach.max():.2f} of the fitted span")
        chosen = solution.t >= grid[-1] - window - 0.5 / points_per_second
        return solution.t[chosen], solution.y[:, chosen]


def tones_at(time, tones, ramp):
    """Differential I and Q inputs and their slopes at one time, under the raised-cosine envelope of the decks."""
    if time < ramp:
        envelope = 0.5 - 0.5 * math.cos(math.pi * time / ramp)
        envelope_slope = 0.5 * math.pi / ramp * math.sin(math.pi * time / ramp)
    else:
        envelope, envelope_slope = 1.0, 0.0
    value, slope = np.zeros(2), np.zeros(2)
    for frequency, amplitude_i, amplitude_q in tones:
        omega = 2 * math.pi * frequency
        rotation = complex(math.cos(omega * time), math.sin(omega * time))
        for path, amplitude in enumerate((amplitude_i, amplitude_q)):
            phasor = amplitude * rotation
            value[path] += envelope * phasor.real
            slope[path] += envelope_slope * phasor.real - envelope * omega * phasor.imag
    return value, slope


def complex_tones_input(amplitude, frequencies):
    """Equal complex tones at the given frequencies, Q lagging I, amplitude per path."""
    return [(frequency, amplitude, -1j * amplitude) for frequency in frequencies]
