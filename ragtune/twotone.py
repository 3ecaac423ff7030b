"""Two-tone test of the filter through the large-signal model, at the code of a trim search.

Run by signoff as the command of bench twotone, and with --transistors as that of twotone_transistors, which also
runs the whole circuit through the same tones at one level. It reads SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR, and prints 'name = value' lines.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import command, measure, model, trim
from .ngspice import SimulationError, open_session
from .tuned import Bench

ROOT = Path(__file__).resolve().parent.parent
LOW_HZ, HIGH_HZ = 5e6, 8e6
PRODUCT_HZ = 2 * LOW_HZ - HIGH_HZ
GRID_HZ = 1e6
RAMP_S, SETTLE_S, WINDOW_S = 2e-6, 6e-6, 4e-6
STEP_S = 1e-9

# levels in dBV of differential peak per path and per tone at the input pins
LEVELS_DBV = np.arange(-50.0, -19.0, 2.0)
FITTED_LEVELS = 3
CHECK_DBV = -36.0

# spans of the forced swings, differential and common mode, and of the pair drives
LOAD_SPAN_V = 0.12
COMMON_SHARE = 0.25
PAIR_SPAN_V = {"lo": 0.1, "hi": 0.12}
PAIR_HZ = 5e6
SWEEP_POINTS = 4000
# turns of each coordinate over the DC sweep, far apart and incommensurate, so that successive points scatter
# through the box and no product of coordinates aliases another
TURNS = {"turns_di": 997.31, "turns_ci": 1597.73, "turns_dq": 2584.17, "turns_cq": 4181.91}
AC_SWEEP = "lin 10 1meg 10meg"

SECTIONS = {"lo": ("copy_in_", "xdut.xfilter.mid_"), "hi": ("copy_mid_", "out_")}
OUTPUT = ("v(out_ip)-v(out_in)", "v(out_qp)-v(out_qn)")
PINS = ("v(in_ip)-v(in_in)", "v(in_qp)-v(in_qn)")


def deck(folder, name, header, netlist):
    path = folder / name
    title, body = (ROOT / "benches" / name).read_text().split("\n", 1)
    parameters = {"f_low": LOW_HZ, "f_high": HIGH_HZ, "f_pair": PAIR_HZ, "ramp": RAMP_S, "common_share": COMMON_SHARE, **TURNS}
    path.write_text("\n".join([
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "ragtune.spice"}"',
        ".param " + " ".join(f"{key}={value:g}" for key, value in parameters.items()),
        body,
        ".end",
    ]) + "\n")
    return path, title.lstrip("* ").strip()


class Circuits:
    """The whole circuit and the forced copies, two circuits of one session."""

    def __init__(self, session, folder, header, netlist):
        self.session = session
        self.numbers = {}
        for name in ("twotone.sp", "twotone_copies.sp"):
            path, title = deck(folder, name, header, netlist)
            session.command(f"source {path}")
            self.numbers[name] = title
        listing = session.command("setcirc")
        for key, title in self.numbers.items():
            # ngspice lists titles in lower case
            found = [line.split("\t")[-2] for line in listing if line.rstrip().lower().endswith(title.lower())]
            if len(found) != 1:
                raise SimulationError(f"circuit '{title}' is not listed once by setcirc")
            self.numbers[key] = found[0].strip()

    def select(self, name):
        self.session.command(f"setcirc {self.numbers[name]}")

    def run(self, analysis):
        before = self.session.plot()
        self.session.command(analysis)
        if self.session.plot() == before:
            raise SimulationError(f"'{analysis}' made no new plot")


def operating_point(circuits):
    session = circuits.session
    circuits.run("op")
    point = {(section, node): float(session.vector(prefix + node)[0])
             for section, (_, prefix) in SECTIONS.items() for node in model.NODES}
    bias = {line: float(session.vector(f"xdut.{line}")[0]) for line in ("vtail", "vgate")}
    session.command("destroy")
    return point, bias


def injected(session, section):
    return np.column_stack([session.vector(f"vm_{section}_{node}#branch").real for node in model.NODES])


def characterise(circuits, point, bias):
    """Fit both sections from DC sweeps, transients and AC runs of the forced copies at the in-situ bias."""
    session = circuits.session
    circuits.select("twotone_copies.sp")
    for line, value in bias.items():
        session.command(f"alter {line} dc = {value:.9g}")
    for (section, node), value in point.items():
        session.command(f"alter vop_{section}_{node} dc = {value:.9g}")

    # copies at the operating point draw nothing from the forcing sources
    circuits.run("op")
    offset = max(float(np.max(np.abs(injected(session, section)))) for section in SECTIONS)
    session.command("destroy")

    # DC sweep of the forced nodes
    for section in SECTIONS:
        session.command(f"alter vspan_{section} dc = {LOAD_SPAN_V:g}")
    circuits.run(f"dc vscan 0 1 {1 / SWEEP_POINTS:.9g}")
    loads = {}
    span = np.array([LOAD_SPAN_V, LOAD_SPAN_V * COMMON_SHARE] * 2)
    for section in SECTIONS:
        coordinates = np.column_stack([session.vector(f"{name}_{section}_{path}").real
                                       for path in ("i", "q") for name in ("d", "c")])
        loads[section] = model.fit_load(coordinates, injected(session, section), span)
    session.command("destroy")
    for section in SECTIONS:
        session.command(f"alter vspan_{section} dc = 0")

    # pair transfers, cpole_lo's from its pins and cpole_hi's from cpole_lo's forced nodes
    pairs = {}
    for section, (prefix, _) in SECTIONS.items():
        session.command(f"alter vpair_{section} dc = {PAIR_SPAN_V[section]:g}")
        circuits.run(f"tran {STEP_S:g} {RAMP_S + 1e-6:g} 0 {STEP_S:g}")
        time = session.vector("time").real
        drive = np.column_stack([session.vector(f"{prefix}{p}").real - session.vector(f"{prefix}{n}").real
                                 for p, n in (("ip", "in"), ("qp", "qn"))])
        pairs[section] = model.fit_pair(time, drive, injected(session, section), PAIR_SPAN_V[section], PAIR_HZ)
        session.command("destroy")
        session.command(f"alter vpair_{section} dc = 0")

    # admittance of each forced node, one node driven at a time
    admittance = {section: np.zeros((4, 4, 10), complex) for section in SECTIONS}
    for section in SECTIONS:
        for column, node in enumerate(model.NODES):
            session.command(f"alter vop_{section}_{node} acmag = 1")
            circuits.run(f"ac {AC_SWEEP}")
            frequency = session.vector("frequency").real
            admittance[section][:, column, :] = injected_ac(session, section)
            session.command("destroy")
            session.command(f"alter vop_{section}_{node} acmag = 0")

    built = {}
    for section in SECTIONS:
        conductance, capacitance = model.fit_admittance(frequency, admittance[section])
        pair, pair_slope = pairs[section]
        built[section] = model.Section(capacitance, conductance, loads[section], pair, pair_slope,
                                       span, PAIR_SPAN_V[section])
    return model.Cascade(built["lo"], built["hi"]), offset


def injected_ac(session, section):
    return np.array([session.vector(f"vm_{section}_{node}#branch") for node in model.NODES])


def model_tones(cascade, tones):
    """Output components at the product and at both tones for pin tones [(f, a_I, a_Q)]."""
    time, state = cascade.run(tones, RAMP_S, SETTLE_S, WINDOW_S)
    output = model.DIFFERENTIAL @ state[4:]
    return measure.complex_tones(time, output[0], output[1], (PRODUCT_HZ, LOW_HZ, HIGH_HZ), GRID_HZ)


def level_of(tones_at_pins):
    """One level for two unequal tones, weighted as the product at 2 f_low - f_high sees them."""
    low, high = (abs(tones_at_pins[frequency]) for frequency in (LOW_HZ, HIGH_HZ))
    return 20 * math.log10((low * low * high) ** (1 / 3))


def sweep(cascade, gain, folder):
    rows = []
    for level in LEVELS_DBV:
        amplitude = 10 ** (level / 20)
        try:
            found = model_tones(cascade, model.complex_tones_input(amplitude, (LOW_HZ, HIGH_HZ)))
        except model.ModelError as error:
            print(f"level {level:g} dBV: {error}", file=sys.stderr)
            break
        product = 20 * math.log10(abs(found[PRODUCT_HZ]))
        rows.append((level, 20 * math.log10(abs(found[LOW_HZ])), product, product - 20 * math.log10(gain)))
    if len(rows) < FITTED_LEVELS:
        raise model.ModelError(f"only {len(rows)} levels stay within the fitted span")
    table = np.array(rows)
    np.savetxt(folder / "twotone.csv", table, delimiter=",", fmt="%.4f",
               header="level_dbv,low_tone_output_dbv,product_output_dbv,product_input_dbv", comments="")
    return table


def transistor_check(circuits, cascade, level):
    """The whole circuit through the two tones at one level, against the model fed the same pin voltages."""
    session = circuits.session
    circuits.select("twotone.sp")

    # gain from the pins at the product frequency, for a complex input with Q lagging I
    drive = {"vaip": 0, "vain": 180, "vaqp": -90, "vaqn": 90}
    for source, phase in drive.items():
        session.command(f"alter {source} acmag = 0.5")
        session.command(f"alter {source} acphase = {phase}")
    circuits.run(f"ac lin 1 {PRODUCT_HZ:g} {PRODUCT_HZ:g}")
    pin, output = ([session.vector(f"{prefix}{p}")[0] - session.vector(f"{prefix}{n}")[0] for p, n in (("ip", "in"), ("qp", "qn"))]
                   for prefix in ("in_", "out_"))
    session.command("destroy")
    for source in drive:
        session.command(f"alter {source} acmag = 0")
    gain = abs(output[0] + 1j * output[1]) / abs(pin[0] + 1j * pin[1])

    # source amplitude that gives the level at the pins, from the pin divider in the same AC run
    session.command(f"alter vtone dc = {10 ** (level / 20) / abs(pin[0]):.6g}")
    circuits.run(f"tran {STEP_S:g} {RAMP_S + SETTLE_S + WINDOW_S:g} 0 {STEP_S:g}")
    time = session.vector("time").real
    session.command(f"let twotone_oi = {OUTPUT[0]}")
    session.command(f"let twotone_oq = {OUTPUT[1]}")
    session.command(f"let twotone_pi = {PINS[0]}")
    session.command(f"let twotone_pq = {PINS[1]}")
    output = [session.vector(name).real for name in ("twotone_oi", "twotone_oq")]
    pins = [session.vector(name).real for name in ("twotone_pi", "twotone_pq")]
    session.command("destroy")
    session.command("alter vtone dc = 0")

    frequencies = (LOW_HZ, -LOW_HZ, HIGH_HZ, -HIGH_HZ)
    at_pins = measure.complex_tones(time, *pins, frequencies, GRID_HZ, periods=round(WINDOW_S * GRID_HZ))
    found = measure.complex_tones(time, *output, (PRODUCT_HZ, LOW_HZ, HIGH_HZ), GRID_HZ, periods=round(WINDOW_S * GRID_HZ))

    # per-path phasors of the pin voltages, so that the model sees the same tones and their imbalance
    tones = []
    for frequency in (LOW_HZ, HIGH_HZ):
        positive, negative = at_pins[frequency], at_pins[-frequency].conjugate()
        tones.append((frequency, positive + negative, (positive - negative) / 1j))
    predicted = model_tones(cascade, tones)
    pin_level = level_of(at_pins)

    transistor_product = 20 * math.log10(abs(found[PRODUCT_HZ]))
    model_product = 20 * math.log10(abs(predicted[PRODUCT_HZ]))
    return {
        "check_level_dbv": pin_level,
        "gain_transistor_db": 20 * math.log10(gain),
        "product_transistor_dbv": transistor_product,
        "product_model_dbv": model_product,
        "product_error_db": model_product - transistor_product,
        "low_tone_error_db": 20 * math.log10(abs(predicted[LOW_HZ]) / abs(found[LOW_HZ])),
        "iip3_transistor_dbv": (3 * pin_level - (transistor_product - 20 * math.log10(gain))) / 2,
        "iip3_model_point_dbv": (3 * pin_level - (model_product - 20 * math.log10(abs(cascade.gain(PRODUCT_HZ))))) / 2,
    }


def figures(folder, header, netlist, transistors):
    session = open_session(folder)
    circuits = Circuits(session, folder, header, netlist)
    circuits.select("twotone.sp")
    session.command("save v(rep_out) v(avdd) xdut.vtail xdut.vgate " + " ".join(
        f"{prefix}{node}" for prefix in ("out_", "in_", "xdut.xfilter.mid_") for node in model.NODES))
    bench = Bench(session)
    found = {}

    code, counts = trim.search(bench.count)
    for trial, value in counts.items():
        print(f"count at code {trial} = {value}", file=sys.stderr)
    found["code"] = code

    # the replica is off after calibration
    bench.set_code(code)
    session.command("alter vrepen dc = 0")
    point, bias = operating_point(circuits)
    cascade, offset = characterise(circuits, point, bias)
    found["forced_offset_na"] = offset * 1e9

    gain = abs(cascade.gain(PRODUCT_HZ))
    found["gain_model_db"] = 20 * math.log10(gain)
    table = sweep(cascade, gain, folder)
    found["iip3_dbv"] = measure.iip3_dbv(table[:FITTED_LEVELS, 0], table[:FITTED_LEVELS, 3])
    found["largest_level_dbv"] = table[-1, 0]

    if transistors:
        found |= transistor_check(circuits, cascade, CHECK_DBV)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--transistors", action="store_true", help="also run the whole circuit through the tones at one level")
    arguments = parser.parse_args()
    command.run(figures, arguments.transistors, failures=(model.ModelError,))


if __name__ == "__main__":
    main()
