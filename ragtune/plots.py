"""Datasheet plots from the tuned bench's response files of a sign-off run.

Usage: python3 -m ragtune.plots RUN_FOLDER OUTPUT_FOLDER, where RUN_FOLDER is build/signoff/ragtune after
`signoff run signoff/ragtune.toml`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import NullFormatter

from . import ideal

CORNERS = ("tt", "ss_hot", "ss_hot_lowcap", "ss_cold", "ff_cold")


def read(path):
    if not path.is_file():
        sys.exit(f"error: {path} is missing; run signoff run signoff/ragtune.toml first")
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.size < 10:
        sys.exit(f"error: {path} holds too few points")
    return table


def finish(figure, axes, path, **settings):
    axes.set(xscale="log", xlabel="frequency (MHz)", ylabel="gain (dB)", **settings)
    axes.set_xticks([0.5, 1, 2, 3, 5], ["0.5", "1", "2", "3", "5"])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def typical(run, output):
    table = read(run / "spec" / "tuned" / "tt" / "response.csv")
    frequency = table["frequency_hz"] / 1e6
    peak = np.max(table["tuned_wanted_db"])
    reference = 20 * np.log10(np.abs(ideal.complex_response(table["frequency_hz"]))) + peak

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(frequency, table["tuned_wanted_db"], label="wanted (+f), calibrated")
    axes.plot(frequency, table["tuned_image_db"], label="image (-f), calibrated")
    axes.plot(frequency, table["nominal_wanted_db"], "--", label="wanted at code 12")
    axes.plot(frequency, reference, ":", color="black", label="ideal, same peak")
    finish(figure, axes, output / "response_tt.png", ylim=(peak - 40, peak + 3), title="ragtune at tt, sections extracted")


def corners(run, output):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        table = read(run / "spec" / "tuned" / corner / "response.csv")
        frequency = table["frequency_hz"] / 1e6
        colour = f"C{index}"
        axes.plot(frequency, table["tuned_wanted_db"], color=colour, label=corner)
        axes.plot(frequency, table["nominal_wanted_db"], "--", color=colour, linewidth=0.8)
    finish(figure, axes, output / "response_corners.png", ylim=(10, 42),
           title="calibrated (solid) and at code 12 (dashed), sections extracted")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, output = Path(sys.argv[1]), Path(sys.argv[2])
    typical(run, output)
    corners(run, output)


if __name__ == "__main__":
    main()
