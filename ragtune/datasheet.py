"""Electrical characteristics of the datasheet, from the values.csv that signoff leaves in a run folder.

Usage: python3 -m ragtune.datasheet [--config signoff/ragtune.toml] [--output doc/characteristics.rst]
RUN_FOLDER [RUN_NAME] [RUN_FOLDER RUN_NAME ...], where RUN_FOLDER is build/signoff/ragtune after `signoff run`, or
the --out folder of `signoff sim`.
"""

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"

PARAMETERS = {
    "calibrate.tone_gain_db": "Gain of a 2 MHz complex tone after calibration",
    "calibrate.done_us": "Calibration time from en to done",
    "calibrate.power_mw": "Supply power after calibration",
    "calibrate.code": "Code found by ragtune_ctrl",
    "calibrate.code_error": "ragtune_ctrl code against the calibration rule",
    "calibrate.centre_mhz": "Centre frequency of the calibrated die, from probe tones",
    "calibrate.image_rejection_db": "Image rejection of the calibrated die, from probe tones",
    "tuned.centre_mhz": "Centre frequency after calibration",
    "tuned.centre_error_pct": "Centre-frequency error after calibration",
    "tuned.centre_before_mhz": "Centre frequency at code 12, before calibration",
    "tuned.centre_error_before_pct": "Centre-frequency error at code 12, before calibration",
    "tuned.centre_code0_mhz": "Centre frequency at code 0",
    "tuned.centre_code31_mhz": "Centre frequency at code 31",
    "tuned.gain_db": "Passband gain at 2 MHz",
    "tuned.image_rejection_db": "Image rejection at 2 MHz",
    "tuned.noise_nv": "Input-referred noise at 2 MHz",
    "tuned.tracking_pct": "Replica ring against the sections' poles",
    "tuned.tail_vsd_min_v": "Least tail source-drain voltage",
    "cmloop.loop_gain": "Common-mode loop gain of the complex loads",
    "startup.replica_us": "Replica start-up, rep_en to the fourth rep_out transition",
    "startup.vgate_error_mv": "vgate at the first release against settled",
    "startup.vbcn_error_mv": "vbcn at the first release against settled",
    "ring.pull_pct": "Counted rep_out frequency with 4-sigma decay or growth against the nominal replica",
    "ring.trial_shift_pct": "Second trial's counted rep_out frequency against the first's",
    "tuned.count_pull_pct": "Counted rep_out frequency at the calibrated code against a ring without real part",
    "calibrate_ramp.code_shift": "Code through a 10 us supply ramp against the settled-supply code",
    "calibrate_ramp.done_us": "Calibration time from avdd reaching 1.62 V, en high through the ramp",
    "calibrate_ramp.centre_mhz": "Centre frequency of the die calibrated through a supply ramp",
    "calibrate_growth.centre_mhz": "Centre frequency of the calibrated die, replica at 4-sigma growth",
    "calibrate_decay.centre_mhz": "Centre frequency of the calibrated die, replica at 4-sigma decay",
    "ring.first_edge_periods": "Release to the first rep_out edge",
    "ring.largest_gap_periods": "Largest gap between rep_out edges",
    "ring.low_min_ns": "Shortest low phase of rep_out",
    "ring.duty_min_pct": "Least duty cycle of rep_out",
    "ring.duty_max_pct": "Largest duty cycle of rep_out",
    "model.image_rejection_db": "Image rejection at 2 MHz, model",
    "model.image_rejection_error_db": "Image rejection, model against transistors",
    "model.centre_mhz": "Centre frequency, model",
    "model.transistor_image_rejection_db": "Image rejection at 2 MHz, transistors at the model's code",
    "model.transistor_centre_mhz": "Centre frequency, transistors at the model's code",
    "model.code": "Code found by the model's replica and rule",
    "logic.failures": "Failed checks of the logic testbench",
    "logic.reset_unknowns": "Unknown outputs after reset",
    "flow.violations": "Routing and antenna violations",
    "flow.setup_slack_ns": "Worst setup slack",
    "flow.hold_slack_ns": "Worst hold slack",
}

# figures that no row judges, printed by the benches at each corner, with their units
REPORTED = {
    "calibrate.code": "",
    "tuned.centre_before_mhz": "MHz",
    "tuned.centre_code0_mhz": "MHz",
    "tuned.centre_code31_mhz": "MHz",
    "model.code": "",
    "model.image_rejection_db": "dB",
    "model.transistor_image_rejection_db": "dB",
    "model.transistor_centre_mhz": "MHz",
}

# benches that simulate no netlist
SOURCES = {"logic": "RTL", "flow": "RTL, stock flow"}

# benches that simulate no analog corner
OWN_CONDITIONS = {
    "logic": "Icarus, on the model's replica periods at every corner",
    "flow": "slow and fast Liberty, 5% derate",
}


class DatasheetError(ValueError):
    pass


def read_values(path):
    """Rows of a values.csv as (row, where, value, unit, netlist), in file order."""
    path = Path(path)
    try:
        with open(path, newline="") as file:
            reader = csv.reader(file)
            header = next(reader, None)
            lines = list(reader)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path} can't be read: {error}") from None
    if header != COLUMNS:
        raise DatasheetError(f"{path} starts with {header}, not the columns {','.join(COLUMNS)}")
    found = []
    for number, line in enumerate(lines, start=2):
        if not line:
            continue
        if len(line) != len(COLUMNS) or not line[0] or not line[1]:
            raise DatasheetError(f"{path} line {number} is not a row of {len(COLUMNS)} columns: {line}")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path} line {number} holds {line[2]!r} where a number belongs") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number} holds {line[2]}")
        found.append((line[0], line[1], value, line[3], line[4]))
    return found


def read_config(path):
    """Rows, corners and benches of a signoff configuration with the files it includes.

    Included paths are relative to the project's root, as signoff reads them, so this runs from there.
    """
    path = Path(path)
    try:
        settings = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path} can't be read: {error}") from None
    rows = {row["name"]: row for row in settings.get("spec", [])}
    corners = {corner["name"]: corner for corner in settings.get("corner", [])}
    benches = [bench["name"] for bench in settings.get("bench", [])]
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = read_config(Path(name))
        rows.update(more["rows"])
        corners.update(more["corners"])
        benches += more["benches"]
    return {"rows": rows, "corners": corners, "benches": benches}


def split_where(where):
    """(corner, sample, point) of a values.csv place, for example tt, ss_hot sample 3 or tt code=0."""
    match = re.fullmatch(r"(\w+)(?:\s+sample\s+(\d+))?(?:[\s,;]+(\S.*))?", where.strip())
    if not match:
        raise DatasheetError(f"the place {where!r} names no corner")
    corner, sample, point = match.groups()
    return corner, None if sample is None else int(sample), point or None


def printed(run, figure, corners):
    """{(corner, None, None): [values]} of a figure that the bench printed in the nominal run of each corner."""
    bench, name = figure.split(".", 1)
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.MULTILINE)
    found = {}
    for corner in corners:
        for log in sorted((run / "spec" / bench / corner).glob("*.log")):
            values = [float(value) for value in pattern.findall(log.read_text(errors="replace"))]
            if values:
                found.setdefault((corner, None, None), []).extend(values)
    return found


def extracted_cells(run, bench):
    """Cells that signoff simulated from their extracted netlists in any run of the bench."""
    found = set()
    for listing in sorted((run / "spec" / bench).glob("*/cells.spice")):
        found.update(re.findall(r"^\*\s*(\S+), extracted\b", listing.read_text(), flags=re.MULTILINE))
    return found


def source(run, bench, figure, netlists):
    if bench in SOURCES:
        return SOURCES[bench]
    cells = extracted_cells(run, bench)
    if cells == {"cpole_lo", "cpole_hi"}:
        netlist = "extracted sections"
    elif cells == {"cpole_lo", "cpole_hi", "replica"}:
        netlist = "extracted core"
    elif cells:
        netlist = "extracted " + ", ".join(sorted(cells))
    else:
        netlist = " and ".join(sorted(netlists)) or "schematic"
    if bench == "model" and "transistor" not in figure:
        return f"model against {netlist}" if "error" in figure else f"model of {netlist}"
    return netlist


def span(values, unit):
    low, high = min(values), max(values)
    if low == high:
        return f"{number(low)} {unit}".strip()
    return f"{number(low)} to {number(high)} {unit}".strip()


def number(value):
    return f"{value:.4g}"


def conditions(places, corners, repeats=1, points=()):
    names = sorted({corner for corner, _ in places}, key=list(corners).index)
    settings = [corners[name] for name in names]
    parts = ["every corner" if len(names) == len(corners) > 1 else ", ".join(names)]
    supplies = [corner["vdd"] for corner in settings if "vdd" in corner]
    temperatures = [corner["temp"] for corner in settings if "temp" in corner]
    if supplies:
        parts.append(span(supplies, "V"))
    if temperatures:
        parts.append(span(temperatures, "C"))
    samples = {}
    for corner, sample in places:
        if sample is not None:
            samples.setdefault(corner, set()).add(sample)
    if samples:
        counts = sorted({len(found) for found in samples.values()})
        parts.append(f"{' or '.join(str(count) for count in counts)} mismatch samples a corner")
    if points:
        parts.append("worst of " + " and ".join(point.replace("=", " ") for point in points))
    elif repeats > 1:
        parts.append(f"worst of {repeats} values a corner")
    return ", ".join(parts)


def limit(rows):
    """The limits of the rows behind a figure, stretch rows in parentheses, a bound kept once."""
    found = []
    for row in rows:
        if "min" in row and "max" in row:
            bound = f"{number(row['min'])} to {number(row['max'])}"
        elif "min" in row:
            bound = f"at least {number(row['min'])}"
        elif "max" in row:
            bound = f"at most {number(row['max'])}"
        else:
            continue
        narrow = bool(row.get("corners")) and len(row["corners"]) < 3
        found.append((bound, ", ".join(row["corners"]) if narrow else "", bool(row.get("stretch"))))
    words = []
    for bound, corners, stretch in found:
        if corners and (bound, "", stretch) in found:
            continue
        text = f"{bound} at {corners}" if corners else bound
        text = f"({text}, stretch)" if stretch else text
        if text not in words:
            words.append(text)
    return "; ".join(words)


def worst(values, row):
    """The worst of the values printed at one place, in the direction of the row's limit."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    if "min" in row and "max" in row:
        return min(values, key=lambda value: min(value - row["min"], row["max"] - value))
    if len(set(values)) > 1:
        raise DatasheetError(f"the row {row['name']} has no single bound to pick the worst of {len(values)} values "
                             "at one place")
    return values[0]


def characteristics(runs, config):
    """Table lines, one a figure, in the order of the configuration's benches and rows.

    A bench that prints a figure several times at one place (every DAC code, for example) is reduced to the
    worst of them there, and min, typical and max are taken over the places. A row judged on mismatch samples
    alone leaves no nominal entry in values.csv, so a figure's nominal value at a corner that values.csv lacks
    is read from what the bench printed in that corner's folder.
    """
    lines = []
    for run, name in runs:
        by_figure = {}
        for row_name, where, value, unit, netlist in read_values(run / "spec" / "values.csv"):
            if row_name not in config["rows"]:
                raise DatasheetError(f"{run} holds the row {row_name}, which the configuration does not have")
            row = config["rows"][row_name]
            place = split_where(where)
            if place[0] not in config["corners"]:
                raise DatasheetError(f"{run} holds the corner {place[0]}, which the configuration does not have")
            found = by_figure.setdefault(row["figure"], {"rows": {}, "units": set(), "netlists": set()})
            found["rows"].setdefault(row_name, {}).setdefault(place, []).append(value)
            found["units"].add(unit or row.get("unit", ""))
            found["netlists"].add(netlist)

        # nominal values of the benches that ran, where values.csv has none
        benches = {folder.name for folder in (run / "spec").iterdir() if folder.is_dir()}
        figures = [row["figure"] for row in config["rows"].values()] + list(REPORTED)
        for figure in dict.fromkeys(figures):
            if figure.split(".")[0] not in benches:
                continue
            extra = printed(run, figure, config["corners"])
            found = by_figure.get(figure)
            if found is None:
                if not extra:
                    continue
                rows = [row for row in config["rows"].values() if row["figure"] == figure]
                unit = rows[0].get("unit", "") if rows else REPORTED[figure]
                found = by_figure[figure] = {"rows": {row["name"]: {} for row in rows}, "units": {unit},
                                             "netlists": set()}
                if not rows:
                    found["rows"][None] = {}
            widest = max(found["rows"].values(), key=len)
            for place, values in extra.items():
                widest.setdefault(place, values)

        if not by_figure:
            raise DatasheetError(f"{run} holds no figures, neither in values.csv nor printed by a bench")
        for figure, found in by_figure.items():
            if len(found["units"]) > 1:
                raise DatasheetError(f"{run} gives {figure} in more than one unit: {sorted(found['units'])}")
            rows = [config["rows"][row_name] for row_name in found["rows"] if row_name is not None]
            reference = rows[0] if rows else {"name": figure}

            # rows on one figure repeat its values, so the row with the most places speaks for it
            widest = max(found["rows"].values(), key=len)
            bounded = next((row for row in rows if "min" in row or "max" in row), reference)
            merged = {}
            for (corner, sample, point), values in widest.items():
                merged.setdefault((corner, sample), []).extend(values)
            points = sorted({point for _, _, point in widest if point})
            places = {place: worst(values, bounded) for place, values in merged.items()}
            repeats = max(len(values) for values in merged.values())
            typical = [value for (corner, sample), value in places.items() if corner == TYPICAL and sample is None]
            bench = figure.split(".")[0]
            parameter = PARAMETERS.get(figure, reference.get("about", figure))
            lines.append({
                "bench": bench,
                "figure": figure,
                "parameter": parameter,
                "conditions": OWN_CONDITIONS.get(bench) or conditions(places, config["corners"], repeats, points),
                "corners": {corner for corner, _ in places},
                "min": min(places.values()),
                "typical": typical[0] if len(typical) == 1 else None,
                "max": max(places.values()),
                "unit": found["units"].pop(),
                "limit": limit(rows),
                "source": source(run, bench, figure, found["netlists"]),
                "run": name,
            })

    order = {bench: index for index, bench in enumerate(config["benches"])}
    figures = list(dict.fromkeys(list(PARAMETERS) + [row["figure"] for row in config["rows"].values()]))
    lines.sort(key=lambda line: (order.get(line["bench"], len(order)), figures.index(line["figure"])))
    return lines


def cell(text):
    return text.replace("\\", "\\\\").replace("*", "\\*").replace("`", "\\`") if text else ""


def corner_table(lines, corners):
    named = [name for name in corners if any(name in line["corners"] for line in lines)]
    text = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Process", "     - Supply (V)",
            "     - Temperature (C)", "     - Resistors", "     - Capacitors"]
    for name in named:
        corner = corners[name]
        fields = [name, corner.get("process", ""), str(corner.get("vdd", "")), str(corner.get("temp", "")),
                  corner.get("res", "typical"), corner.get("cap", "typical")]
        for index, field in enumerate(fields):
            text.append(("   * - " if index == 0 else "     - ") + field)
    return text


def render(lines, runs, command, corners):
    several = len({name for _, name in runs}) > 1
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Bench"]
    if several:
        header.append("Run")
    text = [f".. generated by {command} from the values.csv and the bench printouts of each run; edit the generator, "
            "not this file", ""]
    if not several:
        text += [f"Every figure below is from the run {runs[0][1]}.", ""]
    widths = ["30", "22"] + ["7"] * 4 + ["12", "12", "8"] + (["14"] if several else [])
    text += [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(widths), ""]
    for index, title in enumerate(header):
        text.append(("   * - " if index == 0 else "     - ") + title)
    for line in lines:
        fields = [line["parameter"], line["conditions"], number(line["min"]),
                  "" if line["typical"] is None else number(line["typical"]), number(line["max"]),
                  line["unit"], line["limit"], line["source"], line["bench"]]
        if several:
            fields.append(line["run"])
        for index, field in enumerate(fields):
            text.append((("   * - " if index == 0 else "     - ") + cell(field)).rstrip())
    text += ["", "The corners are:", ""] + corner_table(lines, corners)
    return "\n".join(text) + "\n"


def pairs(arguments):
    if len(arguments) == 1:
        return [(Path(arguments[0]), arguments[0])]
    if len(arguments) % 2:
        raise DatasheetError("give a run name after every run folder when there is more than one")
    return [(Path(folder), name) for folder, name in zip(arguments[::2], arguments[1::2])]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ragtune.datasheet", description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/ragtune.toml")
    parser.add_argument("--output", default="doc/characteristics.rst")
    parser.add_argument("runs", nargs="+", metavar="RUN_FOLDER [RUN_NAME]")
    options = parser.parse_args(arguments)
    command = " ".join(["python3 -m ragtune.datasheet"] + [shlex.quote(part) for part in
                                                          (arguments if arguments is not None else sys.argv[1:])])
    try:
        runs = pairs(options.runs)
        config = read_config(options.config)
        text = render(characteristics(runs, config), runs, command, config["corners"])
    except DatasheetError as error:
        sys.exit(f"error: {error}")
    Path(options.output).write_text(text)


if __name__ == "__main__":
    main()
