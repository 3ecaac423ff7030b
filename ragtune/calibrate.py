"""Tone gain of the calibrate bench, from the records its deck wrote.

Run by signoff after each run of the deck, in the run's folder (SIGNOFF_DIR).
"""

import math
import os
import sys
import warnings
from pathlib import Path

import numpy as np

from . import measure, trim

TONE_HZ = 2e6
PERIODS = 8
WINDOW_S = (44e-6, 44e-6 + PERIODS / TONE_HZ)
# probes at +1.5, +2.0 and +2.5 MHz, then at -2.0 MHz, each window about 3 us after the tones change
RESPONSE_HZ = (1.5e6, 2.0e6, 2.5e6)
RESPONSE_WINDOW_S = (51e-6, 53e-6)
IMAGE_WINDOW_S = (56e-6, 58e-6)
# a complex tone's Q must lie within this of a quarter period from its I, and within this share of its amplitude
QUADRATURE_DEG = 2.0
BALANCE = 0.02
SPAN_HZ = (0.5e6, 5e6)
# the supply-ramp copy drops en here for its second calibration
RAMP_SECOND_EN_S = 58.0e-6


def read_wrdata(path):
    """(time, [columns]) of an ngspice wrdata file, which repeats the time before every vector."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise measure.MeasurementError(f"{path} can't be read as wrdata: {error}") from None
    if table.shape[0] < 8 or table.shape[1] < 2 or table.shape[1] % 2:
        raise measure.MeasurementError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, not time and value pairs")
    time = table[:, 0]
    if any(not np.array_equal(table[:, column], time) for column in range(2, table.shape[1], 2)):
        raise measure.MeasurementError(f"{path} holds vectors on different time scales")
    return time, [table[:, column] for column in range(1, table.shape[1], 2)]


def phasors(time, signal, frequencies, start, stop):
    """Complex amplitude of each frequency in a real signal, over exactly start to stop.

    The record is interpolated onto a uniform grid of that window, which must hold a whole number of periods of
    every frequency, so that tones do not leak into one another whatever time points the solver took.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 8:
        raise measure.MeasurementError("a record needs matching time and signal arrays of at least eight points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise measure.MeasurementError("a record must be finite")
    # the solver's last point can fall a rounding error short of the window's end
    if time[0] > start or time[-1] < stop - 1e-12:
        raise measure.MeasurementError(f"the record runs {time[0]:g} to {time[-1]:g} s, short of the window {start:g} to {stop:g} s")

    # wrdata prints time to eleven digits, so steps of a femtosecond elsewhere in the run can print as equal
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="left")) + 1
    time, signal = time[first:last], signal[first:last]
    if np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("a record must have rising time over its window")
    periods = [(stop - start) * frequency for frequency in frequencies]
    if any(frequency <= 0 or abs(count - round(count)) > 1e-6 or round(count) < 1 for frequency, count in zip(frequencies, periods)):
        raise measure.MeasurementError(f"the window {start:g} to {stop:g} s holds no whole number of periods of {list(frequencies)}")
    points = 64 * max(round(count) for count in periods)
    uniform = start + (stop - start) * np.arange(points) / points
    values = np.interp(uniform, time, signal)
    return {frequency: complex(2 * np.mean(values * np.exp(-2j * math.pi * frequency * uniform))) for frequency in frequencies}


def tone_gain_db(time, output, source, start=WINDOW_S[0], stop=WINDOW_S[1]):
    wanted = abs(phasors(time, output, [TONE_HZ], start, stop)[TONE_HZ])
    given = abs(phasors(time, source, [TONE_HZ], start, stop)[TONE_HZ])
    if given == 0:
        raise measure.MeasurementError("the input tone is zero")
    return 20 * math.log10(wanted / given)


def transfers(time, out_i, source_i, out_q, source_q, frequencies, start, stop):
    """{signed frequency: (I output, Q output) over their sources} for complex tones in one window.

    A tone whose source Q lags its I by a quarter period is at +f, one whose Q leads is at -f.
    """
    found = {}
    source = [phasors(time, part, frequencies, start, stop) for part in (source_i, source_q)]
    output = [phasors(time, part, frequencies, start, stop) for part in (out_i, out_q)]
    for frequency in frequencies:
        given_i, given_q = source[0][frequency], source[1][frequency]
        if given_i == 0 or given_q == 0:
            raise measure.MeasurementError(f"no source tone at {frequency:g} Hz")
        ratio = given_q / given_i
        angle = math.degrees(math.atan2(ratio.imag, ratio.real))
        if abs(abs(ratio) - 1) > BALANCE or abs(abs(angle) - 90) > QUADRATURE_DEG:
            raise measure.MeasurementError(f"the source at {frequency:g} Hz is no complex tone (Q/I {abs(ratio):.3f} at {angle:.1f} degrees)")
        # a phasor at -f is the conjugate of the response there
        if angle < 0:
            found[frequency] = (output[0][frequency] / given_i, output[1][frequency] / given_q)
        else:
            found[-frequency] = (np.conj(output[0][frequency] / given_i), np.conj(output[1][frequency] / given_q))
    return found


def fitted_poles(points):
    """The poles in Hz of 1/(a s^2 + b s + c), s = j f, through the given {signed frequency: response} points."""
    frequency = np.array(list(points), dtype=float)
    response = np.array(list(points.values()), dtype=complex)
    if frequency.size < 3 or np.any(response == 0) or not np.all(np.isfinite(response)):
        raise measure.MeasurementError("the two-pole fit needs three finite, non-zero responses")
    s = 1j * frequency
    (a, b, c), *_ = np.linalg.lstsq(np.column_stack([s ** 2, s, np.ones_like(s)]), 1 / response, rcond=None)
    if a == 0:
        raise measure.MeasurementError("the fit found fewer than two poles")
    poles = np.roots([a, b, c])
    if np.any(poles.real >= 0):
        raise measure.MeasurementError(f"the fitted poles {poles / 1e6} MHz are not damped")
    return sorted(poles, key=lambda pole: abs(pole.imag)), (a, b, c)


def centre_frequency(points):
    """Middle of the -3 dB edges of the two-pole response fitted to points of one sign, signed as they are."""
    signs = {math.copysign(1, frequency) for frequency in points}
    if len(signs) != 1:
        raise measure.MeasurementError("the centre is fitted to tones of one sign")
    sign = signs.pop()
    _, (a, b, c) = fitted_poles(points)
    sweep = np.geomspace(*SPAN_HZ, 4001)
    s = 1j * sign * sweep
    low, high = measure.edges(sweep, 1 / (a * s ** 2 + b * s + c))
    return sign * (low + high) / 2


def image_rejection_db(wanted, image):
    """Worse of the I and Q outputs, 20 log of the +f over the -f response; negative where -f passes."""
    return min(20 * math.log10(abs(plus) / abs(minus)) for plus, minus in zip(wanted, image))


def response(time, out_i, source_i, out_q, source_q):
    """(centre in Hz, image rejection in dB at 2 MHz) from the calibrate bench's two windows of tones."""
    first = transfers(time, out_i, source_i, out_q, source_q, RESPONSE_HZ, *RESPONSE_WINDOW_S)
    second = transfers(time, out_i, source_i, out_q, source_q, [TONE_HZ], *IMAGE_WINDOW_S)
    both = first | second
    if set(both) != {*RESPONSE_HZ, -TONE_HZ} and set(both) != {-frequency for frequency in RESPONSE_HZ} | {TONE_HZ}:
        raise measure.MeasurementError(f"the tones lie at {sorted(both)} Hz, not at three of one sign and 2 MHz of the other")
    centre = centre_frequency({frequency: outputs[0] for frequency, outputs in first.items()})
    return centre, image_rejection_db(both[TONE_HZ], both[-TONE_HZ])


def trials(time, clamp, replica, bits):
    """(code, count) of every trial, timed at the replica's analog output from each clamp release."""
    supply = float(np.max(clamp))
    if supply <= 0:
        raise measure.MeasurementError("rep_clamp never rises")
    releases = measure.rising_edges(time, -clamp, -supply / 2)
    holds = measure.rising_edges(time, clamp, supply / 2)
    found = []
    for release in releases:
        later = holds[holds > release]
        end = later[0] if len(later) else time[-1]
        at = int(np.searchsorted(time, release))
        code = sum(1 << bit for bit, level in enumerate(bits) if level[at] > supply / 2)
        chosen = (time >= release) & (time <= end)
        edges = measure.rising_edges(time[chosen], replica[chosen], 0.0)
        found.append((code, trim.count(edges, release)))
    if not found:
        raise measure.MeasurementError("no trial was released")
    return found


def last_search(found):
    """The trials of the last search. Every search starts at code 16, and no later trial of a search uses it."""
    starts = [index for index, (code, _) in enumerate(found) if code == 1 << (trim.BITS - 1)]
    if not starts:
        raise measure.MeasurementError("no trial at code 16 starts a search")
    return found[starts[-1]:]


def code_at(time, bits, when):
    """The DAC code that the controller drives at a time, from the levels of its code bits."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise measure.MeasurementError(f"{when:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    at = min(int(np.searchsorted(time, when)), time.size - 1)
    supply = max(float(np.max(level)) for level in bits)
    if supply <= 0:
        raise measure.MeasurementError("no code bit is ever high")
    return sum(1 << bit for bit, level in enumerate(bits) if level[at] > supply / 2)


def rule_code(found):
    """The code that the calibration rule gives for these counts.

    A code that the controller never tried is read from a power law fitted to the unsaturated counts, so a
    decision that went the other way shows up as a code error rather than as a missing count.
    """
    counts = dict(found)
    fitted = [(code, value) for code, value in counts.items() if value < trim.SATURATED]

    def estimate(code):
        if code in counts:
            return counts[code]
        if len(fitted) < 2:
            raise measure.MeasurementError(f"code {code} was not tried and too few counts were unsaturated to estimate it")
        slope, offset = np.polyfit(np.log([18 + one for one, _ in fitted]), np.log([value for _, value in fitted]), 1)
        return min(trim.SATURATED, round(float(np.exp(offset + slope * math.log(18 + code)))))

    return trim.search(estimate)[0]


def supply_ramp(folder):
    """Figures of the supply-ramp copy: probes after the calibration from the ramp, then the code of the second
    calibration from en at a stable supply."""
    time, (output, source, output_q, source_q) = read_wrdata(folder / "tone.data")
    centre, rejection = response(time, output, source, output_q, source_q)
    print(f"centre_mhz = {centre / 1e6:.5f}")
    print(f"image_rejection_db = {rejection:.4f}")
    time, (clamp, replica, _, *bits) = read_wrdata(folder / "trials.data")
    first = time < RAMP_SECOND_EN_S
    found = trials(time[first], clamp[first], replica[first], [level[first] for level in bits])
    for code, value in found:
        print(f"trial at code {code}: count {value}")
    restarts = len(found) - len(last_search(found))
    code = code_at(time, bits, RAMP_SECOND_EN_S - 0.1e-6)
    stable = code_at(time, bits, time[-1])
    expected = rule_code(last_search(found))
    print(f"restarts = {restarts}")
    print(f"code = {code}")
    print(f"stable_code = {stable}")
    print(f"code_shift = {abs(code - stable)}")
    print(f"rule_code = {expected}")
    print(f"code_error = {abs(code - expected)}")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if arguments == ["--supply-ramp"]:
        try:
            supply_ramp(folder)
        except (measure.MeasurementError, ValueError, np.linalg.LinAlgError) as error:
            print(f"error: {error}")
            sys.exit(1)
        return
    if arguments:
        print(f"error: unknown arguments {arguments}")
        sys.exit(1)
    try:
        time, (output, source, output_q, source_q) = read_wrdata(folder / "tone.data")
        print(f"tone_gain_db = {tone_gain_db(time, output, source):.4f}")
        centre, rejection = response(time, output, source, output_q, source_q)
        print(f"centre_mhz = {centre / 1e6:.5f}")
        print(f"image_rejection_db = {rejection:.4f}")
        time, (clamp, replica, _, *bits) = read_wrdata(folder / "trials.data")
        found = trials(time, clamp, replica, bits)
        for code, value in found:
            print(f"trial at code {code}: count {value}")
        final = sum(1 << bit for bit, level in enumerate(bits) if level[-1] > float(np.max(clamp)) / 2)
        expected = rule_code(last_search(found))
        print(f"rule_code = {expected}")
        print(f"code_error = {abs(final - expected)}")
    except (measure.MeasurementError, ValueError, np.linalg.LinAlgError) as error:
        print(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
