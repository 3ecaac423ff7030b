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
WINDOW_S = (44e-6, 48e-6)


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


def tone_gain_db(time, output, source, start=WINDOW_S[0], stop=WINDOW_S[1]):
    chosen = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop:
        raise measure.MeasurementError(f"the record runs {time[0]:g} to {time[-1]:g} s, short of the window {start:g} to {stop:g} s")
    wanted = measure.tone_amplitude(time[chosen], output[chosen], TONE_HZ)
    given = measure.tone_amplitude(time[chosen], source[chosen], TONE_HZ)
    if given == 0:
        raise measure.MeasurementError("the input tone is zero")
    return 20 * math.log10(wanted / given)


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (output, source) = read_wrdata(folder / "tone.data")
        print(f"tone_gain_db = {tone_gain_db(time, output, source):.4f}")
        time, (clamp, replica, _, *bits) = read_wrdata(folder / "trials.data")
        found = trials(time, clamp, replica, bits)
        for code, value in found:
            print(f"trial at code {code}: count {value}")
        final = sum(1 << bit for bit, level in enumerate(bits) if level[-1] > float(np.max(clamp)) / 2)
        expected = rule_code(found)
        print(f"rule_code = {expected}")
        print(f"code_error = {abs(final - expected)}")
    except (measure.MeasurementError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
