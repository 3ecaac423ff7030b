"""Estimated wire loads of the replica from the sections' extracted wiring, per unit of tail current.

python3 -m ragtune.wiring [--write] prints the estimate, and with --write puts it into the Cwire_* capacitors of
xschem/replica.sch.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = ("cpole_lo", "cpole_hi")
OUTPUTS = ("out_ip", "out_in", "out_qp", "out_qn")
PAIRS = {"i": ("out_ip", "out_in"), "q": ("out_qp", "out_qn")}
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
    """Capacitance in F of each output node to every net but its partner, and of each p-n pair, from an extracted netlist."""
    loads = dict.fromkeys([*OUTPUTS, *PAIRS], 0.0)
    partner = {node: path for path, pair in PAIRS.items() for node in pair}
    found = False
    for line in _lines(path):
        words = line.split()
        if not words or words[0][0] not in "cC" or len(words) < 4:
            continue
        found = True
        value = _value(words[3])
        first, second = words[1:3]
        if first in partner and partner[first] == partner.get(second):
            loads[partner[first]] += value
            continue
        for node in (first, second):
            if node in OUTPUTS:
                loads[node] += value
    if not found:
        raise WiringError(f"{path} has no wiring capacitors")
    return loads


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
    """Replica wire loads: the mean over the sections of wiring per um of tail, times the replica's tail.

    Keys are the output nodes (to avss) and the paths i and q (between p and n).
    """
    replica = tail_width(schematics["replica"])
    per_unit = dict.fromkeys([*OUTPUTS, *PAIRS], 0.0)
    for section in SECTIONS:
        loads = wiring(extracted[section])
        width = tail_width(schematics[section])
        for name in per_unit:
            per_unit[name] += loads[name] / width / len(SECTIONS)
    return {name: value * replica for name, value in per_unit.items()}


def write(loads, schematic=SCHEMATIC):
    text = schematic.read_text()
    for name, value in loads.items():
        text, count = re.subn(rf"(name=Cwire_{name} m=1 value=)[^ }}]+", rf"\g<1>{value * 1e15:.0f}f", text)
        if count != 1:
            raise WiringError(f"{schematic} has {count} capacitors Cwire_{name}")
    schematic.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--write", action="store_true", help="write the estimate into xschem/replica.sch")
    arguments = parser.parse_args()
    extracted = {section: ROOT / "build" / "pex" / f"{section}.spice" for section in SECTIONS}
    schematics = {cell: ROOT / "build" / "xschem" / f"{cell}.spice" for cell in (*SECTIONS, "replica")}
    try:
        loads = estimate(extracted, schematics)
        for name, value in loads.items():
            print(f"Cwire_{name} = {value * 1e15:.1f} fF")
        if arguments.write:
            write(loads)
    except WiringError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
