"""Tone gain of the calibrate bench, from the records its deck wrote.

Run by signoff after each run of the deck, in the run's folder (SIGNOFF_DIR).
"""

import math
import os
import sys
import warnings
from pathlib import Path

import numpy as np

from . import measure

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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (output, source) = read_wrdata(folder / "tone.data")
        print(f"tone_gain_db = {tone_gain_db(time, output, source):.4f}")
    except (measure.MeasurementError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
