"""Estimated wire loads of the replica from the sections' extracted wiring, per unit of tail current.

python3 -m ragtune.wiring [--write] prints the estimate, and with --write puts it into the Cwire_out_* capacitors
of xschem/replica.sch.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = ("cpole_lo", "cpole_hi")
OUTPUTS = ("out_ip", "out_in", "out_qp", "out_qn")
TAILS = ("tail_i", "tail_q")
SCHEMATIC = ROOT / "xschem" / "replica.sch"


class WiringError(RuntimeError):
    pass


def _lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"can't read {path}: {error}") from error
    return re.sub(r"\n\+", " ", text).splitlines()


PREFIX = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _value(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", word)
    rest = match[2].lower() if match else ""
    if not match or rest[:1] not in PREFIX or rest not in (rest[:1], rest[:1] + "f"):
        raise WiringError(f"'{word}' is not a capacitance")
    return float(match[1]) * PREFIX[rest[:1]]


def wiring(path):
    """Capacitance in F from each output node to every other net, from the C lines of an extracted netlist."""
    total = dict.fromkeys(OUTPUTS, 0.0)
    found = False
    for line in _lines(path):
        words = line.split()
        if not words or words[0][0] not in "cC" or len(words) < 4:
            continue
        found = True
        value = _value(words[3])
        for node in words[1:3]:
            if node in total:
                total[node] += value
    if not found:
        raise WiringError(f"{path} has no wiring capacitors")
    return total


def tail_width(path):
    """Total width in um of the pfets whose drain is a tail node, which sets the cell's current scale."""
    width = 0.0
    for line in _lines(path):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and "pfet" in words[5].lower() and words[1] in TAILS:
            sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            width += float(sizes["w"]) * float(sizes.get("m", 1))
    if width <= 0:
        raise WiringError(f"{path} has no tail pfet")
    return width


def estimate(extracted, schematics):
    """Replica wire load of each output node: the mean over the sections of wiring per um of tail, times its tail."""
    replica = tail_width(schematics["replica"])
    per_unit = {node: 0.0 for node in OUTPUTS}
    for section in SECTIONS:
        loads = wiring(extracted[section])
        width = tail_width(schematics[section])
        for node in OUTPUTS:
            per_unit[node] += loads[node] / width / len(SECTIONS)
    return {node: per_unit[node] * replica for node in OUTPUTS}


def write(loads, schematic=SCHEMATIC):
    text = schematic.read_text()
    for node, value in loads.items():
        text, count = re.subn(rf"(name=Cwire_{node} m=1 value=)[^ }}]+", rf"\g<1>{value * 1e15:.0f}f", text)
        if count != 1:
            raise WiringError(f"{schematic} has {count} capacitors Cwire_{node}")
    schematic.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--write", action="store_true", help="write the estimate into xschem/replica.sch")
    arguments = parser.parse_args()
    extracted = {section: ROOT / "build" / "extracted" / f"{section}.spice" for section in SECTIONS}
    schematics = {cell: ROOT / "build" / "xschem" / f"{cell}.spice" for cell in (*SECTIONS, "replica")}
    try:
        loads = estimate(extracted, schematics)
        for node, value in loads.items():
            print(f"Cwire_{node} = {value * 1e15:.1f} fF")
        if arguments.write:
            write(loads)
    except WiringError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
