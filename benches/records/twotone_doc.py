"""Two-tone table and plot for the datasheet, from the runs of make twotone.

Usage: python3 benches/records/twotone_doc.py MODEL_RUN TRANSISTOR_RUN OUTPUT_FOLDER
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CONFIG = Path("benches/records/records.toml")
LIMITS = Path("signoff/ragtune.limits.toml")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(log):
    if not log.is_file():
        return {}
    return {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})$", log.read_text(errors="replace"))}


def error_of(log):
    if not log.is_file():
        return "no run"
    errors = re.findall(r"(?m)^error: (.*)$", log.read_text(errors="replace"))
    return errors[-1] if errors else "no figures"


def cell(values, name, digits=1):
    return f"{values[name]:.{digits}f}" if name in values else "none"


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def table(model_run, transistor_run, corners):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - code",
        "     - gain at +2 MHz (dB)",
        "     - IIP3 (dBV)",
        "     - highest level in the fitted span (dBV)",
    ]
    for corner in corners:
        values = printed(model_run / "spec" / "twotone" / corner / "command.log")
        lines += [f"   * - {corner}"]
        if "iip3_dbv" not in values:
            lines += [f"     - failed: {error_of(model_run / 'spec' / 'twotone' / corner / 'command.log')}", "     -", "     -", "     -"]
            continue
        lines += [f"     - {values['code']:.0f}", f"     - {cell(values, 'gain_model_db')}", f"     - {cell(values, 'iip3_dbv')}",
                  f"     - {cell(values, 'largest_level_dbv', 0)}"]

    check = printed(transistor_run / "spec" / "twotone_transistors" / "tt" / "command.log")
    rows = [
        ("tone level at the pins (dBV)", "check_level_dbv"),
        ("gain at +2 MHz, transistors (dB)", "gain_transistor_db"),
        ("gain at +2 MHz, model (dB)", "gain_model_db"),
        ("product at +2 MHz at the output, transistors (dBV)", "product_transistor_dbv"),
        ("product at +2 MHz at the output, model (dBV)", "product_model_dbv"),
        ("product, model against transistors (dB)", "product_error_db"),
        ("+5 MHz tone at the output, model against transistors (dB)", "low_tone_error_db"),
        ("IIP3 from this level, transistors (dBV)", "iip3_transistor_dbv"),
        ("IIP3 from this level, model (dBV)", "iip3_model_point_dbv"),
    ]
    check_lines = [".. list-table::", "   :header-rows: 1", "", "   * - figure at tt", "     - value"]
    for label, name in rows:
        check_lines += [f"   * - {label}", f"     - {cell(check, name, 2)}"]
    if not check:
        check_lines += ["   * - run", f"     - failed: {error_of(transistor_run / 'spec' / 'twotone_transistors' / 'tt' / 'command.log')}"]
    return "\n".join(lines), "\n".join(check_lines), check


def plot(model_run, check, corners, path):
    figure, axes = plt.subplots(figsize=(5.6, 4.0), dpi=110)
    for corner in corners:
        record = model_run / "spec" / "twotone" / corner / "twotone.csv"
        values = printed(model_run / "spec" / "twotone" / corner / "command.log")
        if not record.is_file() or "iip3_dbv" not in values:
            continue
        data = np.atleast_2d(np.genfromtxt(record, delimiter=",", skip_header=1))
        gain = values["gain_model_db"]
        if corner == "tt":
            level = np.linspace(data[0, 0], values["iip3_dbv"] + 3, 50)
            axes.plot(level, level + gain, "k-", lw=1, label="wanted at +2 MHz, slope 1 (tt)")
            axes.plot(level, 3 * level - 2 * values["iip3_dbv"] + gain, "k--", lw=1, label="product, slope 3 (tt)")
            axes.plot(data[:, 0], data[:, 2], "ko", ms=4, label="product at +2 MHz, model (tt)")
        else:
            axes.plot(data[:, 0], data[:, 2], ".", ms=4, label=f"product, model ({corner})")
    if "product_transistor_dbv" in check:
        axes.plot(check["check_level_dbv"], check["product_transistor_dbv"], "rs", ms=6, mfc="none", label="product, transistors (tt)")
    axes.set(xlabel="tone level at the pins (dBV, differential peak per path)", ylabel="output at +2 MHz (dBV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)


def main(model_run, transistor_run, output):
    model_run, transistor_run, output = Path(model_run), Path(transistor_run), Path(output)
    configuration = tomllib.loads(LIMITS.read_text())
    corners = [corner["name"] for corner in configuration["corner"]]
    corner_table, check_table, check = table(model_run, transistor_run, corners)
    run = commit()
    text = f"""Two-tone record
---------------

Equal complex tones at +5 and +8 MHz (Q lagging I) put their third-order product at +2 MHz, in the passband.
IIP3 is the tone level at which the product, referred to the input by the gain at +2 MHz and extrapolated with
slope 3 from the three lowest levels, equals the tone. Levels are in dBV of differential peak voltage per path and
per tone at the input pins. The code at each corner is that of a trim search that repeats ragtune_ctrl's rule in
the same ngspice session.

The figures come from the model, whose section I-V curves, admittances and pair transfers are fitted to forced
copies of the extracted sections at that corner and code, without mismatch. The highest level is the last one
whose swings stay inside the fitted span.

{corner_table}

One level at tt was also run on transistors (the whole circuit with the sections extracted, in a transient),
and the model was fed the pin voltages of that run.

{check_table}

Made by ``make twotone`` at commit {run} (``signoff sim {CONFIG} twotone --samples 0`` into ``{model_run}`` and
``twotone_transistors --corner tt`` into ``{transistor_run}``), tabled by ``benches/records/twotone_doc.py``.

.. image:: twotone.png
"""
    (output / "twotone.rst").write_text(text)
    plot(model_run, check, corners, output / "twotone.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip().split("\n")[-1])
    main(*sys.argv[1:])
