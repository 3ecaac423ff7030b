"""Figures of signoff sim runs, one table a bench with a row a corner, in Markdown or (--rst) reStructuredText."""

import re
import sys
import tomllib
from pathlib import Path

FIGURES = {
    "cmloop": ["loop_gain"],
    "startup": ["replica_us"],
    "tuned": ["code", "centre_mhz", "centre_before_mhz", "centre_code0_mhz", "centre_code31_mhz", "tracking_pct",
              "tail_vsd_min_v", "gain_db", "image_rejection_db", "noise_nv"],
    "bias_idac": ["vtail_code0_v", "vtail_code31_v", "tail_unit_code0_ua", "tail_unit_code31_ua", "monotonic",
                  "settle_worst_us", "vgate_v", "sink_headroom_v"],
    "calibrate": ["done_us", "code", "code_error", "tone_gain_db", "power_mw"],
    "model": ["code", "ring_mhz", "centre_mhz", "transistor_centre_mhz", "image_rejection_db",
              "transistor_image_rejection_db", "image_rejection_error_db"],
    "channel": ["code", "ring_mhz", "centre_before_mhz", "centre_mhz", "transistor_centre_mhz", "channel_gain_min_db",
                "channel_gain_max_db", "channel_image_rejection_min_db", "transistor_channel_image_rejection_min_db"],
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(log):
    values = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", log.read_text(errors="replace")):
        values.setdefault(name, []).append(float(value))
    return values


def cell(numbers):
    if not numbers:
        return "none"
    largest = max(numbers, key=abs)
    return f"{largest:.4g}" + (f" ({len(numbers)} values, {min(numbers):.4g} to {max(numbers):.4g})" * (len(set(numbers)) > 1))


def main(*arguments):
    rst = arguments[0] == "--rst"
    config, *runs = arguments[1:] if rst else arguments
    corners = [corner["name"] for corner in tomllib.loads(Path(config).read_text()).get("corner", [])]
    for bench, names in FIGURES.items():
        rows = []
        for point in (point for run in runs if Path(run, bench).is_dir() for point in Path(run, bench).iterdir()):
            corner = max((name for name in corners if point.name == name or point.name.startswith(name + "_")), key=len, default=point.name)
            condition = point.name[len(corner):].strip("_").replace("_", " = ", 1)
            order = corners.index(corner) if corner in corners else len(corners)
            rows.append((order, point.name, f"{corner} ({condition})" if condition else corner, point))
        if not rows:
            continue

        table = []
        for _, _, label, point in sorted(rows, key=lambda row: row[:2]):
            values = {}
            for log in (point / "run.log", point / "command.log", point / "post.log"):
                if log.exists():
                    values |= printed(log)
            table.append([label] + [cell(values.get(name)) for name in names])

        if rst:
            print(f".. list-table:: {bench}\n   :header-rows: 1\n")
            for line in [["corner"] + names] + table:
                print("\n".join(f"   {'*' if column == 0 else ' '} - {text}" for column, text in enumerate(line)))
        else:
            print(f"## {bench}\n")
            print("| corner | " + " | ".join(names) + " |")
            print("|---" * (len(names) + 1) + "|")
            for line in table:
                print("| " + " | ".join(line) + " |")
        print()


if __name__ == "__main__":
    main(*sys.argv[1:])
