"""Calibration with 4-sigma replica mismatch injected, growth or decay, and the centre that calibrate fits.

Run by signoff as the command of benches calibrate_growth and calibrate_decay. The injection is sized as the ring
bench sizes it, from operating points of the replica alone at code 12, and the calibrate copy then runs as a deck
of its own, because d_cosim cannot share a session with earlier analyses.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import calibrate, command, measure
from .ngspice import SimulationError, open_session
from .tuned import deck

ROOT = Path(__file__).resolve().parent.parent
TEST_A = 1e-6
THRESHOLD_STEP_V = 1e-3
ANGLE_STEP = 10

# the ring bench's sizing: the kit's Pelgrom terms and the replica's sizes
PELGROM_NFET = 3.36e-3
PELGROM_PFET = 5.86e-3
PAIR_AREA = 200 * 0.5
LOAD_AREA = 62.14 * 3
LOAD_RATIO = 62.14 / 68
NODE_RATIO = 192 / 68


def sizing(transfers, load_gm_id, pair_gm_id, load_slope):
    """The ring bench's 4-sigma injection from the replica's levels and offset transfers.

    transfers holds the released and clamped levels of the I and Q node pairs (released_i, released_q, clamped_i,
    clamped_q) and their responses to a current into each pair (released_i_i for I into I, and so on).
    load_gm_id and pair_gm_id are the gm/Id of one load finger and one pair finger at the replica's voltages, and
    load_slope is the load finger's gm slope against the kit's threshold term over its gm.
    Returns {case: (offset_i, offset_q, resistance)}: decay along the clamp error that shrinks the ring, and
    growth along the one that grows it.
    """
    if load_gm_id <= 0 or pair_gm_id <= 0 or load_slope <= 0:
        raise ValueError(f"gm/Id and gm slope must be positive, got {load_gm_id:g}, {pair_gm_id:g} and "
                         f"{load_slope:g} /V")
    gm_im = 2 / math.hypot(transfers["released_i_q"], transfers["released_q_q"])
    gm_load = gm_im * LOAD_RATIO
    pair_sigma = math.sqrt(2) * PELGROM_PFET / math.sqrt(PAIR_AREA)
    offset = 4 * pair_sigma * gm_im * NODE_RATIO * pair_gm_id / load_gm_id / 2
    real_sigma = gm_load * PELGROM_NFET / math.sqrt(LOAD_AREA) * load_slope / math.sqrt(2)
    resistance = 2 / (4 * real_sigma)

    # the release kick moves the I path down, so the clamp's error along +I shrinks the ring and along -I grows it
    shifts = []
    for angle in range(0, 360, ANGLE_STEP):
        current_i, current_q = offset * math.cos(math.radians(angle)), offset * math.sin(math.radians(angle))
        shift = (transfers["clamped_i"] - transfers["released_i"]
                 + (transfers["clamped_i_i"] - transfers["released_i_i"]) * current_i
                 + (transfers["clamped_i_q"] - transfers["released_i_q"]) * current_q)
        shifts.append((shift, current_i, current_q))
    shrinking = max(shifts)
    growing = min(shifts)
    return {"decay": (shrinking[1], shrinking[2], resistance), "growth": (growing[1], growing[2], -resistance)}


def pair_levels(session):
    """Differential levels of the replica's I and Q node pairs in the last operating point."""
    return tuple(float(session.vector(f"rep_{path}p")[0] - session.vector(f"rep_{path}n")[0]) for path in ("i", "q"))


def load_slope(session):
    """gm slope of the load copy against the kit's threshold term, over its gm, at the last operating point."""
    device = "@m.xload_copy.msky130_fd_pr__nfet_01v8"
    session.command(f"let copy_gm = {device}[gm]")
    gm = float(session.vector("copy_gm")[0])
    session.command(f"let copy_threshold = {device}[delvto]")
    threshold = float(session.vector("copy_threshold")[0])
    shifted = []
    for step in (-THRESHOLD_STEP_V, THRESHOLD_STEP_V):
        session.command(f"alter {device}[delvto] = {threshold + step:.9g}")
        session.command("op")
        session.command(f"let copy_gm = {device}[gm]")
        shifted.append(float(session.vector("copy_gm")[0]))
    session.command(f"alter {device}[delvto] = {threshold:.9g}")
    session.command("op")
    return (shifted[0] - shifted[1]) / (2 * THRESHOLD_STEP_V) / gm


def measure_transfers(session, supply):
    levels = {}
    for state, clamp in (("released", 0.0), ("clamped", supply)):
        session.command(f"alter vclamp dc = {clamp:g}")
        session.command("alter ioffset_i dc = 0")
        session.command("alter ioffset_q dc = 0")
        session.command("op")
        base_i, base_q = pair_levels(session)
        levels[f"{state}_i"], levels[f"{state}_q"] = base_i, base_q
        if state == "released":
            for device, model in (("load", "nfet"), ("pair", "pfet")):
                session.command(f"let {device}_gm_id = @m.x{device}_copy.msky130_fd_pr__{model}_01v8[gm]"
                                f" / abs(@m.x{device}_copy.msky130_fd_pr__{model}_01v8[id])")
                levels[f"{device}_gm_id"] = float(session.vector(f"{device}_gm_id")[0])
            levels["load_slope"] = load_slope(session)
        for path in ("i", "q"):
            session.command(f"alter ioffset_{path} dc = {TEST_A:g}")
            session.command("op")
            moved_i, moved_q = pair_levels(session)
            levels[f"{state}_i_{path}"] = (moved_i - base_i) / TEST_A
            levels[f"{state}_q_{path}"] = (moved_q - base_q) / TEST_A
            session.command(f"alter ioffset_{path} dc = 0")
    return levels


def run_copy(folder, header, netlist, offset_i, offset_q, resistance):
    path = deck(folder, header, netlist, "calibrate_foursigma")
    text = path.read_text()
    text = text.replace("$ROOT", str(ROOT))
    text = re.sub(r"^\.param offset_i=0 offset_q=0 real_resistance=1e12$",
                  f".param offset_i={offset_i:.6g} offset_q={offset_q:.6g} real_resistance={resistance:.6g}", text,
                  flags=re.MULTILINE)
    if f"offset_i={offset_i:.6g}" not in text:
        raise SimulationError("the calibrate copy has no injection line to set")
    path.write_text(text)
    with open(folder / "copy.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    printed = (folder / "copy.log").read_text()
    if status != 0:
        raise SimulationError(f"the calibrate copy exited with {status}, see copy.log")
    found = re.findall(r"^done_us\s*=\s*(\S+)", printed, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError("the calibrate copy printed no single done_us, see copy.log")
    return float(found[0])


def figures(folder, header, netlist, case):
    if case not in ("growth", "decay"):
        raise SimulationError(f"unknown case {case}, expected growth or decay")
    supply = float(os.environ["SIGNOFF_VDD"])
    session = open_session(folder)
    session.command(f"source {deck(folder, header, netlist, 'foursigma_size')}")
    transfers = measure_transfers(session, supply)
    offset_i, offset_q, resistance = sizing(transfers, transfers["load_gm_id"], transfers["pair_gm_id"],
                                            transfers["load_slope"])[case]
    print(f"injection: {offset_i * 1e9:+.2f} nA into I, {offset_q * 1e9:+.2f} nA into Q, {resistance / 1e3:+.1f} kOhm "
          "across each node pair", file=sys.stderr)

    found = {"offset_na": math.hypot(offset_i, offset_q) * 1e9, "real_resistance_kohm": resistance / 1e3}
    found["done_us"] = run_copy(folder, header, netlist, offset_i, offset_q, resistance)
    time, (output, source, output_q, source_q) = calibrate.read_wrdata(folder / "tone.data")
    centre, rejection = calibrate.response(time, output, source, output_q, source_q)
    found["centre_mhz"] = centre / 1e6
    found["image_rejection_db"] = rejection
    time, (clamp, replica, _, *bits) = calibrate.read_wrdata(folder / "trials.data")
    trials = calibrate.trials(time, clamp, replica, bits)
    for code, value in trials:
        print(f"trial at code {code}: count {value}", file=sys.stderr)
    found["code"] = calibrate.code_at(time, bits, time[-1])
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m ragtune.foursigma growth|decay")
    command.run(figures, sys.argv[1])


if __name__ == "__main__":
    main()
