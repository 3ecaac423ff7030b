"""Calibration and the channel through the model, for records that CI does not run.

Run by signoff as the command of bench channel in benches/records/records.toml. At its corner it calibrates the
model, then prints the centre before and after, and the gain and image rejection over the channel from the model and
from the transistors at the same code, and writes channel.csv.
"""

import numpy as np

from . import command, measure, model, trim

CHANNEL_HZ = np.linspace(1.5e6, 2.5e6, 21)


def over_channel(frequency, transfer, points=CHANNEL_HZ):
    """Wanted gain of the I output and image rejection, worst of both outputs, at each point of the channel."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.shape != (frequency.size, 2, 2) or not np.all(np.isfinite(transfer)):
        raise measure.MeasurementError("a transfer is missing, misshapen or not finite")
    if points[0] < frequency[0] or points[-1] > frequency[-1]:
        raise measure.MeasurementError("the channel lies outside the sweep")

    def at(values):
        return np.interp(points, frequency, values.real) + 1j * np.interp(points, frequency, values.imag)

    gain = 20 * np.log10(np.abs(at(measure.positive(transfer[:, 0, 0], transfer[:, 0, 1]))))
    rejection = np.min([20 * np.log10(np.abs(at(measure.positive(transfer[:, row, 0], transfer[:, row, 1])))
                                      / np.abs(at(measure.negative(transfer[:, row, 0], transfer[:, row, 1]))))
                        for row in (0, 1)], axis=0)
    return gain, rejection


def figures(folder, header, netlist):
    bench = model.Bench(model.start_session(folder, header, netlist))
    code, _, periods, _ = model.calibrate(bench, folder)
    found = {"code": code, "ring_mhz": 1e-6 / periods[code]}

    frequency, filter_model, transistors = bench.sections(code)
    ours = filter_model.transfer(frequency)
    found["centre_mhz"] = measure.centre_frequency(frequency, ours[:, 0, 0], ours[:, 0, 1]) / 1e6
    found["transistor_centre_mhz"] = measure.centre_frequency(frequency, transistors[:, 0, 0], transistors[:, 0, 1]) / 1e6

    columns = {"frequency_hz": CHANNEL_HZ}
    for name, transfer in (("model", ours), ("transistor", transistors)):
        gain, rejection = over_channel(frequency, transfer)
        prefix = "" if name == "model" else "transistor_"
        found[f"{prefix}channel_gain_min_db"] = float(gain.min())
        found[f"{prefix}channel_gain_max_db"] = float(gain.max())
        found[f"{prefix}channel_image_rejection_min_db"] = float(rejection.min())
        columns[f"{name}_gain_db"] = gain
        columns[f"{name}_image_rejection_db"] = rejection
    np.savetxt(folder / "channel.csv", np.column_stack(list(columns.values())), delimiter=",",
               header=",".join(columns), comments="")

    sweep, before_model, _ = bench.sections(trim.NOMINAL)
    before = before_model.transfer(sweep)
    found["centre_before_mhz"] = measure.centre_frequency(sweep, before[:, 0, 0], before[:, 0, 1]) / 1e6
    return found


def main():
    command.run(figures)


if __name__ == "__main__":
    main()
