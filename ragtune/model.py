"""The ragtune model: each section a real I/Q two-port, the replica a complex pole, the controller's rule, and for
large signals the I-V of each section's input pairs and loads.

The small-signal parameters come from AC runs of the blocks' ports in the ngspice session of the transistor run,
because a mismatch sample belongs to its netlist. Run by signoff as the command of bench model, it reads
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, prints 'name = value' lines and writes periods.csv and model.json
beside them. The large-signal parameters come from the sweeps of ragtune/twotone.py.
"""

import itertools
import json
import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from . import command, measure, trim, tuned
from .ngspice import SimulationError, open_session

# small signal

SWEEP = "dec 200 0.5meg 5meg"
REPLICA_SWEEP = "lin 13 1meg 4meg"
FIT_HZ = (1.0e6, 3.0e6)
SOURCE_OHMS = 1e3
CENTRE_HZ = 2e6
CODES = range(1 << trim.BITS)

# differential (I, Q) voltages of each port, and the AC sources that drive it
PORTS = {
    "in": ("in_", ("vip", "vin"), ("vqp", "vqn")),
    "mid": ("xdut.xfilter.mid_", ("imid_ip", "imid_in"), ("imid_qp", "imid_qn")),
    "out": ("out_", ("iout_ip", "iout_in"), ("iout_qp", "iout_qn")),
    "rep": ("xdut.rep_", ("irep_ip", "irep_in"), ("irep_qp", "irep_qn")),
}
SOURCES = [source for _, drive_i, drive_q in PORTS.values() for source in drive_i + drive_q]


@dataclass
class TwoPort:
    """A real I/Q two-port, C dv/dt = -G v + A u + B du/dt, on differential voltages v = (vI, vQ).

    Diagonals of G and C are each path's real part and node capacitance, their off-diagonals the cross terms
    (Q into I above, I into Q below). A is the input gain and B its feedthrough. The matched case, G = [[g, b],
    [-b, g]], C = c 1 and A = a 1, is the scalar complex pole (a / c) / (s - p) with p = (-g + j b) / c, which passes
    +f (Q lagging I).
    """

    conductance: np.ndarray
    capacitance: np.ndarray
    gain: np.ndarray = None
    feedthrough: np.ndarray = None

    def admittance(self, frequency):
        omega = 2j * np.pi * np.asarray(frequency, dtype=float)[:, None, None]
        return self.conductance + omega * self.capacitance

    def transfer(self, frequency):
        """v over u at each frequency, shape (n, 2, 2)."""
        omega = 2j * np.pi * np.asarray(frequency, dtype=float)[:, None, None]
        return np.linalg.solve(self.admittance(frequency), self.gain + omega * self.feedthrough)

    def poles_hz(self):
        """Natural frequencies, eigenvalues of -C^-1 G over 2 pi, highest imaginary part first."""
        poles = np.linalg.eigvals(-np.linalg.solve(self.capacitance, self.conductance)) / (2 * np.pi)
        return sorted(poles, key=lambda pole: -pole.imag)

    def as_dict(self):
        return {name: getattr(self, name).tolist() for name in ("conductance", "capacitance", "gain", "feedthrough")
                if getattr(self, name) is not None}


@dataclass
class Filter:
    """cpole_lo into cpole_hi, fed from the source resistance through the input admittance of cpole_lo's pins."""

    source: TwoPort
    low: TwoPort
    high: TwoPort
    source_ohms: float = SOURCE_OHMS

    def transfer(self, frequency):
        """Differential (I, Q) output over the source voltage, shape (n, 2, 2)."""
        pins = np.linalg.inv(np.eye(2) + self.source_ohms * self.source.admittance(frequency))
        return self.high.transfer(frequency) @ self.low.transfer(frequency) @ pins


def fit(frequency, matrices, band=FIT_HZ):
    """Real (P, Q) with P + j w Q nearest the complex 2x2 matrices over the band, in least squares."""
    frequency = np.asarray(frequency, dtype=float)
    matrices = np.asarray(matrices, dtype=complex)
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(chosen) < 3:
        raise measure.MeasurementError(f"fewer than three points of the sweep lie in {band[0]:g} to {band[1]:g} Hz")
    if matrices.shape != (frequency.size, 2, 2) or not np.all(np.isfinite(matrices)):
        raise measure.MeasurementError("a port matrix is missing, misshapen or not finite")
    omega = 2 * np.pi * frequency[chosen][:, None, None]
    part = matrices[chosen]
    return part.real.mean(axis=0), (omega * part.imag).sum(axis=0) / (omega ** 2).sum(axis=0)


def through(frequency, response, drive):
    """The 2x2 transfer R with response = R drive, from the two runs' columns (each (n, 2, 2), runs last)."""
    return np.asarray(response) @ np.linalg.inv(np.asarray(drive))


def image_rejection_db(frequency, transfer):
    """Worst of the I and the Q output, and each of them."""
    each = [measure.image_rejection_db(frequency, transfer[:, row, 0], transfer[:, row, 1], CENTRE_HZ) for row in (0, 1)]
    return min(each), each


def figures_of(frequency, transfer):
    worst, each = image_rejection_db(frequency, transfer)
    return {
        "centre_mhz": measure.centre_frequency(frequency, transfer[:, 0, 0], transfer[:, 0, 1]) / 1e6,
        "gain_db": measure.gain_db(frequency, transfer[:, 0, 0], transfer[:, 0, 1], CENTRE_HZ),
        "image_rejection_db": worst,
        "image_rejection_i_db": each[0],
        "image_rejection_q_db": each[1],
    }


# replica and rule

def ring_period_s(replica):
    """Period of the ring, set by the imaginary part of the replica's growing pole."""
    frequency = max(abs(pole.imag) for pole in replica.poles_hz())
    if frequency <= 0:
        raise measure.MeasurementError("the replica has no complex pole")
    return 1 / frequency


def count(period_s):
    """Half clock periods over the counted ring periods, unquantised."""
    return trim.COUNTED * period_s / trim.TICK_S


def rule(periods):
    """The code that ragtune_ctrl's search keeps for these ring periods (one per code)."""
    return trim.search(lambda code: count(periods[code]))


# ngspice runs

class Bench:
    def __init__(self, session):
        self.session = session

    def set_code(self, code):
        for bit in range(trim.BITS):
            self.session.command(f"alter vbit{bit} dc = {code >> bit & 1}")

    def drive(self, port, path, sweep):
        """One AC run with a unit differential drive on one path of a port; the four ports' (I, Q) voltages."""
        _, drive_i, drive_q = PORTS[port]
        driven = drive_i if path == 0 else drive_q
        for source in SOURCES:
            self.session.command(f"alter {source} acmag = {0.5 if source in driven else 0}")
        before = self.session.plot()
        self.session.command(f"ac {sweep}")
        if self.session.plot() == before:
            raise SimulationError(f"the AC run on {port} {'IQ'[path]} made no new plot")
        found = {"frequency": self.session.vector("frequency").real}
        for name, (prefix, _, _) in PORTS.items():
            if port != "rep" and name == "rep" or port == "rep" and name != "rep":
                continue
            pair = []
            for path_name in "iq":
                self.session.command(f"let model_v = v({prefix}{path_name}p)-v({prefix}{path_name}n)")
                pair.append(self.session.vector("model_v"))
            found[name] = np.stack(pair, axis=-1)
        if port == "in":
            # current out of the sources into cpole_lo's pins
            pair = []
            for path_name in "iq":
                self.session.command(f"let model_i = ((v(s{path_name}p)-v(s{path_name}n))-(v(in_{path_name}p)-v(in_{path_name}n)))/{SOURCE_OHMS:g}")
                pair.append(self.session.vector("model_i"))
            found["current"] = np.stack(pair, axis=-1)
            pair = []
            for path_name in "iq":
                self.session.command(f"let model_v = v(s{path_name}p)-v(s{path_name}n)")
                pair.append(self.session.vector("model_v"))
            found["source"] = np.stack(pair, axis=-1)
        self.session.command("destroy")
        return found

    def both(self, port, sweep=SWEEP):
        """Runs on the I and the Q path of a port, each port's response as (n, 2, 2) with the runs last."""
        runs = [self.drive(port, path, sweep) for path in (0, 1)]
        return {name: np.stack([run[name] for run in runs], axis=-1) if name != "frequency" else runs[0][name]
                for name in runs[0]}

    def replica(self, code):
        self.set_code(code)
        runs = self.both("rep", REPLICA_SWEEP)
        frequency = runs["frequency"]
        admittance = np.linalg.inv(runs["rep"])
        conductance, capacitance = fit(frequency, admittance, (frequency[0], frequency[-1]))
        return TwoPort(conductance, capacitance)

    def sections(self, code):
        """The filter model and the transistors' transfer from the source, at one code."""
        self.set_code(code)
        middle = self.both("mid")
        output = self.both("out")
        inputs = self.both("in")
        frequency = inputs["frequency"]
        if not (np.array_equal(frequency, middle["frequency"]) and np.array_equal(frequency, output["frequency"])):
            raise SimulationError("the port runs swept different frequencies")

        low_admittance = np.linalg.inv(middle["mid"])
        high_admittance = np.linalg.inv(output["out"])
        source_admittance = through(frequency, inputs["current"], inputs["in"])
        low_gain = through(frequency, low_admittance @ inputs["mid"], inputs["in"])
        high_gain = through(frequency, high_admittance @ inputs["out"], inputs["mid"])

        low = TwoPort(*fit(frequency, low_admittance), *fit(frequency, low_gain))
        high = TwoPort(*fit(frequency, high_admittance), *fit(frequency, high_gain))
        source = TwoPort(*fit(frequency, source_admittance))
        transistors = through(frequency, inputs["out"], inputs["source"])
        return frequency, Filter(source, low, high), transistors


def start_session(folder, header, netlist):
    """The model deck sourced in a fresh session."""
    session = open_session(folder)
    session.command(f"source {tuned.deck(folder, header, netlist, 'model')}")
    return session


def calibrate(bench, folder):
    """The replica at every code, the code that the rule keeps, and periods.csv in the run folder."""
    replicas = {code: bench.replica(code) for code in CODES}
    periods = {code: ring_period_s(replica) for code, replica in replicas.items()}
    code, counts = rule(periods)
    with open(folder / "periods.csv", "w") as handle:
        handle.write("code,period_ns\n")
        handle.writelines(f"{each},{periods[each] * 1e9:.4f}\n" for each in CODES)
    return code, counts, periods, replicas


def figures(folder, header, netlist):
    bench = Bench(start_session(folder, header, netlist))
    code, counts, periods, replicas = calibrate(bench, folder)

    frequency, model, transistors = bench.sections(code)
    found = {"code": code, "ring_mhz": 1e-6 / periods[code]}
    ours = figures_of(frequency, model.transfer(frequency))
    theirs = figures_of(frequency, transistors)
    found |= ours
    found |= {f"transistor_{name}": value for name, value in theirs.items()}
    found["image_rejection_error_db"] = max(abs(ours[name] - theirs[name])
                                            for name in ("image_rejection_i_db", "image_rejection_q_db"))
    for name, section in (("lo", model.low), ("hi", model.high)):
        pole = section.poles_hz()[0]
        found[f"{name}_pole_mhz"] = pole.imag / 1e6
        found[f"{name}_sigma_mhz"] = -pole.real / 1e6

    with open(folder / "model.json", "w") as handle:
        json.dump({"code": code, "counts": {str(key): value for key, value in counts.items()},
                   "source": model.source.as_dict(), "low": model.low.as_dict(), "high": model.high.as_dict(),
                   "replica": {str(each): replicas[each].as_dict() for each in CODES}}, handle, indent=1)
    return found


# large signal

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


def main():
    command.run(figures)


if __name__ == "__main__":
    main()
