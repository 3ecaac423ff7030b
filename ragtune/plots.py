"""Datasheet plots from the records of a sign-off run.

Usage: python3 -m ragtune.plots RUN_FOLDER OUTPUT_FOLDER for the response plots of the tuned bench, where
RUN_FOLDER is build/signoff/ragtune after `signoff run signoff/ragtune.toml`, and
python3 -m ragtune.plots --calibration RUN_FOLDER OUTPUT_FOLDER for the calibration trace of the calibrate bench.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import NullFormatter

from . import calibrate, ideal, measure, trim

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
    finish(figure, axes, output / "response_tt.png", ylim=(peak - 40, peak + 3), title="ragtune at tt, sections and replica extracted")


def corners(run, output):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        table = read(run / "spec" / "tuned" / corner / "response.csv")
        frequency = table["frequency_hz"] / 1e6
        colour = f"C{index}"
        axes.plot(frequency, table["tuned_wanted_db"], color=colour, label=corner)
        axes.plot(frequency, table["nominal_wanted_db"], "--", color=colour, linewidth=0.8)
    finish(figure, axes, output / "response_corners.png", ylim=(10, 42),
           title="calibrated (solid) and at code 12 (dashed), sections and replica extracted")


def code_of(bits, supply):
    return sum((np.asarray(level) > supply / 2).astype(int) << bit for bit, level in enumerate(bits))


def calibration(run, output, corner="tt"):
    folder = run / "spec" / "calibrate" / corner
    time, (clamp, replica, comparator, *bits) = calibrate.read_wrdata(folder / "trials.data")
    if len(bits) != trim.BITS:
        raise measure.MeasurementError(f"{folder / 'trials.data'} holds {len(bits)} code bits, not {trim.BITS}")
    tone_time, (tone, source, *_) = calibrate.read_wrdata(folder / "tone.data")
    supply = float(np.max(clamp))
    found = calibrate.trials(time, clamp, replica, bits)
    releases = measure.rising_edges(time, -clamp, -supply / 2)
    holds = measure.rising_edges(time, clamp, supply / 2)
    final = int(code_of([level[-1:] for level in bits], supply)[0])
    finished = holds[holds > releases[-1]]
    end = finished[0] if len(finished) else time[-1]

    # the code bits change one at a time, so a step between two codes can read a third for a few ns
    code = code_of(bits, supply).astype(float)
    steady = np.ones(code.size, dtype=bool)
    steady[1:-1] = (code[1:-1] == code[:-2]) | (code[1:-1] == code[2:])
    micro = time * 1e6

    figure = plt.figure(figsize=(7, 6.2), dpi=100)
    grid = figure.add_gridspec(3, 1, height_ratios=(1, 1.3, 1.1), hspace=0.62)
    axes_code = figure.add_subplot(grid[0])
    axes_ring = figure.add_subplot(grid[1], sharex=axes_code)
    axes_tone = figure.add_subplot(grid[2])

    # code and trials
    axes_code.step(micro[steady], code[steady], where="post", color="C0")
    axes_code.axhline(trim.NOMINAL, color="grey", linewidth=0.6, linestyle=":")
    for release, (trial_code, count) in zip(releases, found):
        later = holds[holds > release]
        stop = later[0] if len(later) else time[-1]
        axes_code.axvspan(release * 1e6, stop * 1e6, color="C1", alpha=0.12, linewidth=0)
        axes_code.annotate(f"{count}", ((release + stop) / 2e-6, trial_code), textcoords="offset points",
                           xytext=(0, 4), ha="center", fontsize=7)
    axes_code.axvline(end * 1e6, color="C3", linewidth=0.8)
    axes_code.annotate(f"final code {final}", (end * 1e6, final), textcoords="offset points", xytext=(6, -10),
                       fontsize=7, color="C3")
    axes_code.set(ylabel="code", ylim=(0, 32), title=f"calibration at {corner}, sections and replica extracted: code and the count "
                  f"of each trial (target {trim.TARGET})")
    axes_code.title.set_fontsize(9)
    axes_code.set_yticks([0, 8, 16, 24, 31])

    # replica ring and rep_out
    axes_ring.plot(micro, replica * 1e3, color="C0", linewidth=0.5, label="replica I, differential")
    axes_ring.plot(micro, comparator / supply * 10 - 30, color="C2", linewidth=0.5, label="rep_out (scaled)")
    axes_ring.axvline(end * 1e6, color="C3", linewidth=0.8)
    axes_ring.set(xlabel="time from start of simulation (us)", ylabel="mV", xlim=(0, end * 1e6 + 2), ylim=(-34, 24))
    axes_ring.legend(fontsize=7, loc="upper left", ncol=2)

    # tone after done
    window = (tone_time >= calibrate.WINDOW_S[0]) & (tone_time <= calibrate.WINDOW_S[1])
    gain = calibrate.tone_gain_db(tone_time, tone, source)
    swing = tone[window] - np.mean(tone[window])
    axes_tone.plot(tone_time[window] * 1e6, swing * 1e3, color="C0", label="out_ip - out_in")
    axes_tone.plot(tone_time[window] * 1e6, source[window] * 10 ** (gain / 20) * 1e3, ":", color="black",
                   label=f"source times {10 ** (gain / 20):.0f}")
    axes_tone.set(xlabel="time (us)", ylabel="mV", title=f"2 MHz complex tone after calibration, gain {gain:.1f} dB")
    axes_tone.title.set_fontsize(9)
    axes_tone.legend(fontsize=7, loc="upper right", ncol=2)

    for axes in (axes_code, axes_ring, axes_tone):
        axes.grid(True, alpha=0.3)
        axes.tick_params(labelsize=8)
    figure.savefig(output / f"calibration_{corner}.png", bbox_inches="tight")
    return final, found


def main():
    arguments = sys.argv[1:]
    trace = arguments[:1] == ["--calibration"]
    if trace:
        arguments = arguments[1:]
    if len(arguments) != 2:
        sys.exit(__doc__)
    run, output = Path(arguments[0]), Path(arguments[1])
    if trace:
        try:
            calibration(run, output)
        except measure.MeasurementError as error:
            sys.exit(f"error: {error}")
        return
    typical(run, output)
    corners(run, output)


if __name__ == "__main__":
    main()
