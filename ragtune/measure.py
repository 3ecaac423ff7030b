"""Figures of a complex filter from its I-path transfers.

The differential I output is H_II(f) uI + H_QI(f) uQ. A complex input at +f has Q lagging I by 90 degrees
(uQ = -j uI), one at -f has Q leading.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


class MeasurementError(ValueError):
    pass


def _frequencies(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3:
        raise MeasurementError("a sweep needs at least three frequency points")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive, finite and rising")
    return frequency


def _transfers(frequency, *arrays):
    found = []
    for array in arrays:
        array = np.asarray(array, dtype=complex)
        if array.shape != frequency.shape:
            raise MeasurementError(f"a transfer has {array.size} points against {frequency.size} frequencies")
        if not np.all(np.isfinite(array)):
            raise MeasurementError("a transfer holds a value that is not finite")
        found.append(array)
    return found


def positive(h_ii, h_qi):
    """Differential I output for a unit complex input at +f."""
    return np.asarray(h_ii) - 1j * np.asarray(h_qi)


def negative(h_ii, h_qi):
    """Differential I output for a unit complex input at -f."""
    return np.asarray(h_ii) + 1j * np.asarray(h_qi)


def _at(frequency, values, where):
    if not frequency[0] <= where <= frequency[-1]:
        raise MeasurementError(f"{where:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.interp(math.log(where), np.log(frequency), values)


def _magnitude_at(frequency, response, where):
    return 10 ** (_at(frequency, 20 * np.log10(np.maximum(np.abs(response), 1e-300)), where) / 20)


def image_rejection_db(frequency, h_ii, h_qi, at=2e6):
    """Wanted over image at the given frequency, in dB. Negative when the filter passes -f instead."""
    frequency = _frequencies(frequency)
    h_ii, h_qi = _transfers(frequency, h_ii, h_qi)
    wanted = _magnitude_at(frequency, positive(h_ii, h_qi), at)
    image = _magnitude_at(frequency, negative(h_ii, h_qi), at)
    if wanted == 0 or image == 0:
        raise MeasurementError("a response is exactly zero")
    return 20 * math.log10(wanted / image)


def gain_db(frequency, h_ii, h_qi, at=2e6):
    """Output for a complex +f input over the input amplitude of one path."""
    frequency = _frequencies(frequency)
    h_ii, h_qi = _transfers(frequency, h_ii, h_qi)
    return 20 * math.log10(_magnitude_at(frequency, positive(h_ii, h_qi), at))


def _edge(frequency, level_db, threshold, start, step):
    index = start
    while 0 <= index + step < len(frequency):
        here, there = level_db[index], level_db[index + step]
        if here >= threshold > there:
            share = (here - threshold) / (here - there)
            return math.exp(math.log(frequency[index]) + share * (math.log(frequency[index + step]) - math.log(frequency[index])))
        index += step
    raise MeasurementError("the response does not fall 3 dB below its peak on both sides within the sweep")


def edges(frequency, response):
    """The -3 dB edges around the peak of one response."""
    frequency = _frequencies(frequency)
    (response,) = _transfers(frequency, response)
    level = 20 * np.log10(np.maximum(np.abs(response), 1e-300))
    peak = int(np.argmax(level))
    threshold = level[peak] - 10 * math.log10(2)
    return _edge(frequency, level, threshold, peak, -1), _edge(frequency, level, threshold, peak, 1)


def centre_frequency(frequency, h_ii, h_qi):
    """Middle of the -3 dB edges. Signed: negative when the passband lies at -f."""
    frequency = _frequencies(frequency)
    h_ii, h_qi = _transfers(frequency, h_ii, h_qi)
    wanted, image = positive(h_ii, h_qi), negative(h_ii, h_qi)
    sign = 1 if np.max(np.abs(wanted)) >= np.max(np.abs(image)) else -1
    low, high = edges(frequency, wanted if sign > 0 else image)
    return sign * (low + high) / 2


def input_noise(noise_density, h_ii, h_qi):
    """Output noise density over the root-sum-square of the gains from the I and the Q input."""
    gain = math.hypot(abs(complex(h_ii)), abs(complex(h_qi)))
    if not (math.isfinite(noise_density) and noise_density >= 0):
        raise MeasurementError(f"noise density {noise_density!r} is not a finite, non-negative number")
    if gain == 0 or not math.isfinite(gain):
        raise MeasurementError("the filter has no finite gain at the noise frequency")
    return noise_density / gain


def resistor_noise(resistance, kelvin):
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance)


def loop_gain(frequency, forward, backward):
    """Largest magnitude of the product of the two stage transfers of a loop."""
    frequency = _frequencies(frequency)
    forward, backward = _transfers(frequency, forward, backward)
    return float(np.max(np.abs(forward * backward)))


def complex_pole(frequency, response, span=0.5e6):
    """Fit G/(j f - p) to a complex response around its peak. Returns p in Hz (real part negative if damped)."""
    frequency = _frequencies(frequency)
    (response,) = _transfers(frequency, response)
    if np.any(response == 0):
        raise MeasurementError("a response is exactly zero")
    peak = frequency[int(np.argmax(np.abs(response)))]
    chosen = np.abs(frequency - peak) <= span
    if np.count_nonzero(chosen) < 3:
        raise MeasurementError("fewer than three points lie near the peak")
    # 1/H = a + b (j f) is linear in the unknowns, and p = -a/b
    matrix = np.column_stack([np.ones(np.count_nonzero(chosen)), 1j * frequency[chosen]])
    (a, b), *_ = np.linalg.lstsq(matrix, 1 / response[chosen], rcond=None)
    if b == 0:
        raise MeasurementError("the fit found no pole")
    return complex(-a / b)


def ring_pole(frequency, response):
    """The upper pole in Hz of (b1 s + b0)/(s^2 + a1 s + a0), s = j f, fitted to a real ring's response.

    The real part is positive for a ring that grows. A narrow sweep around the peak keeps other poles out.
    """
    frequency = _frequencies(frequency)
    (response,) = _transfers(frequency, response)
    if np.any(response == 0):
        raise MeasurementError("a response is exactly zero")
    s = 1j * frequency
    # H s^2 = b1 s + b0 - a1 s H - a0 H is linear in the four unknowns
    matrix = np.column_stack([s, np.ones_like(s), -s * response, -response])
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([(response * s ** 2).real, (response * s ** 2).imag])
    (b1, b0, a1, a0), *_ = np.linalg.lstsq(stacked, target, rcond=None)
    poles = np.roots([1, a1, a0])
    upper = poles[np.argmax(poles.imag)]
    if not upper.imag > 0 or not np.all(np.isfinite(poles)):
        raise MeasurementError(f"the fit found no ringing pole ({poles} Hz)")
    if not frequency[0] <= upper.imag <= frequency[-1]:
        raise MeasurementError(f"the fitted ring at {upper.imag:g} Hz lies outside the sweep")
    return complex(upper)


def pull_pct(measured_hz, settled_hz):
    """How far a measured ring frequency lies from the settled ring's, in percent."""
    values = np.array([measured_hz, settled_hz], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"ring frequencies {measured_hz!r} and {settled_hz!r} are not both positive")
    return (measured_hz / settled_hz - 1) * 100


def rising_edges(time, signal, threshold):
    """Times where the signal crosses the threshold upwards, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2 or not np.all(np.isfinite(signal)):
        raise MeasurementError("a record needs matching, finite time and signal arrays")
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def ring_frequency(edges, release_s, skipped, counted):
    """Frequency over the counted periods of a ring, after the skipped ones that follow the release."""
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError("edge times must be a finite list")
    edges = edges[edges > release_s]
    if skipped < 1 or counted < 1 or edges.size < skipped + counted:
        raise MeasurementError(f"{edges.size} edges after release, and {skipped} + {counted} are needed")
    return counted / (edges[skipped + counted - 1] - edges[skipped - 1])


def tracking_pct(ring, low_pole, high_pole, units):
    """Ring against the mean of both sections' pole frequencies, each scaled by its M_IM units to the replica's.

    units is (replica, cpole_lo, cpole_hi).
    """
    values = np.array([ring, low_pole, high_pole], dtype=float)
    if values.shape != (3,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"ring and pole frequencies {ring!r}, {low_pole!r}, {high_pole!r} are not all positive")
    replica, low, high = units
    expected = (low_pole * replica / low + high_pole * replica / high) / 2
    return (ring / expected - 1) * 100


def worst_signed(values):
    """The value of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"no worst of {values!r}")
    return max(values, key=abs)


def complex_tones(time, i_signal, q_signal, frequencies, grid=1e6, periods=None):
    """Complex amplitudes of I + jQ at signed frequencies, over the last whole periods of the common grid.

    A tone at +f with Q lagging I by 90 degrees and amplitude a on each path reads a at +f and 0 at -f. Every
    frequency must be a whole multiple of grid, so that tones on the grid do not leak into one another.
    """
    time = np.asarray(time, dtype=float)
    i_signal, q_signal = np.asarray(i_signal, dtype=float), np.asarray(q_signal, dtype=float)
    if time.ndim != 1 or time.shape != i_signal.shape or time.shape != q_signal.shape or time.size < 8:
        raise MeasurementError("a record needs matching time, I and Q arrays of at least eight points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(i_signal)) and np.all(np.isfinite(q_signal))):
        raise MeasurementError("a record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    if not (math.isfinite(grid) and grid > 0):
        raise MeasurementError("the grid frequency must be positive")
    multiples = [frequency / grid for frequency in frequencies]
    if not multiples or any(not math.isfinite(multiple) or abs(multiple - round(multiple)) > 1e-9 for multiple in multiples):
        raise MeasurementError(f"every frequency must be a whole multiple of {grid:g} Hz")
    whole = math.floor((time[-1] - time[0]) * grid * (1 + 1e-12))
    periods = whole if periods is None else periods
    if periods < 1 or periods > whole:
        raise MeasurementError(f"the record holds {whole} whole periods of {grid:g} Hz, and {periods} were asked for")
    highest = max(abs(round(multiple)) for multiple in multiples)
    count = periods * max(64, 16 * highest)
    uniform = time[-1] - periods / grid + np.arange(count) * periods / grid / count
    signal = np.interp(uniform, time, i_signal) + 1j * np.interp(uniform, time, q_signal)
    return {frequency: complex(np.mean(signal * np.exp(-2j * math.pi * frequency * uniform))) for frequency in frequencies}


def iip3_dbv(input_dbv, im3_input_dbv, tolerance=0.3):
    """Input level where the input-referred third-order product, extrapolated with slope 3, meets the input.

    Both arrays are in dB of the same unit, one point a tone level. Every step between neighbouring points must
    show a slope within tolerance of 3, so that the points lie where the product is still of third order.
    """
    level = np.asarray(input_dbv, dtype=float)
    product = np.asarray(im3_input_dbv, dtype=float)
    if level.ndim != 1 or level.shape != product.shape or level.size < 2:
        raise MeasurementError("IIP3 needs at least two levels with a product at each")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(product))):
        raise MeasurementError("a level or a product is not finite")
    if np.any(np.diff(level) <= 0):
        raise MeasurementError("input levels must rise")
    slopes = np.diff(product) / np.diff(level)
    if np.any(np.abs(slopes - 3) > tolerance):
        raise MeasurementError(f"the product rises with slopes {np.round(slopes, 2).tolist()}, not 3")
    return float(np.mean(3 * level - product) / 2)
