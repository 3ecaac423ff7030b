"""Trim search, then the tuned response, in one ngspice session.

Run by signoff as the command of bench tuned. It reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD,
and prints 'name = value' lines.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import command, measure, trim
from .ngspice import SimulationError, open_session

ROOT = Path(__file__).resolve().parent.parent
CENTRE_HZ = 2e6
SWEEP = "dec 200 0.5meg 5meg"
TRIAL_STOPS_S = (7.2e-6, 12.7e-6)
TRIAL_STEP_S = 2e-9
REPLICA_UNITS, LOW_UNITS, HIGH_UNITS = 17, 14, 20
# AC sweep around the counted ring for the replica's pole, and the resistor that measures its real part's slope
POLE_SPAN = 0.06
POLE_POINTS = 301
SLOPE_OHMS = 2e6
OPEN_OHMS = 1e12

OUTPUT = "v(out_ip)-v(out_in)"
OUTPUT_Q = "v(out_qp)-v(out_qn)"
MIDDLE = "v(xdut.xfilter.mid_ip)-v(xdut.xfilter.mid_in)"


def deck(folder, header, netlist, bench="tuned"):
    """The bench's deck body behind the corner's header, the cells and the analog top."""
    path = folder / f"{bench}.sp"
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    path.write_text("\n".join([
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "ragtune.spice"}"',
        body,
        ".end",
    ]) + "\n")
    return path


def tail_drains(netlist):
    """Hierarchical names of the drains of every pfet whose gate is the vtail port, in the filter sections."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = []
    for section, instance in (("cpole_lo", "xdut.xfilter.xlo"), ("cpole_hi", "xdut.xfilter.xhi")):
        body = re.search(rf"(?ims)^\.subckt\s+{section}\s(.*?)^\.ends", text)
        if not body:
            raise SimulationError(f"the netlist has no subcircuit {section}")
        for line in body[1].split("\n"):
            words = line.split()
            if len(words) > 5 and words[0][0] in "xXmM" and "pfet" in words[5].lower() and words[2].lower() == "vtail":
                # an extracted device may name its source first
                drain = words[3] if words[1].lower() == "avdd" else words[1]
                found.append(f"{instance}.{drain}")
    if not found:
        raise SimulationError("no tail pfet on vtail was found in the sections")
    return found


class Bench:
    def __init__(self, session):
        self.session = session
        self.rings = {}

    def set_code(self, code):
        for bit in range(trim.BITS):
            self.session.command(f"alter vbit{bit} dc = {code >> bit & 1}")

    def replica_pole(self, code, centre_hz):
        """The released replica's upper pole in Hz at this code, from an AC run around centre_hz."""
        self.set_code(code)
        start, stop = centre_hz * (1 - POLE_SPAN), centre_hz * (1 + POLE_SPAN)
        before = self.session.plot()
        self.session.command(f"ac lin {POLE_POINTS} {start:g} {stop:g}")
        if self.session.plot() == before:
            raise SimulationError(f"the replica's AC run at code {code} made no new plot")
        frequency = self.session.vector("frequency").real
        self.session.command("let replica_i = v(xdut.rep_ip) - v(xdut.rep_in)")
        response = self.session.vector("replica_i")
        self.session.command("destroy")
        try:
            return measure.ring_pole(frequency, response)
        except measure.MeasurementError as error:
            raise SimulationError(f"no replica pole at code {code}: {error}") from error

    def settled_ring(self, code, centre_hz, supply):
        """Frequency of rep_out over a trial's counted periods at this code, with the replica's real part taken
        out by resistors across its nodes, so that the ring keeps the amplitude of the release kick.

        Returns (frequency, AC pole before, AC pole with the resistors)."""
        for source in ("vip", "vin", "vqp", "vqn"):
            self.session.command(f"alter {source} acmag = 0")
        self.session.command("alter isettle acmag = 1u")
        # released for the AC runs
        self.session.command("alter @vclamp[pwl] = [ 0 0 1 0 ]")
        pole = self.replica_pole(code, centre_hz)
        self.set_resistance(SLOPE_OHMS)
        loaded = self.replica_pole(code, centre_hz)
        slope = (loaded.real - pole.real) * SLOPE_OHMS
        if not slope < 0:
            raise SimulationError(f"a resistor across the replica moved its real part by {loaded.real - pole.real:g} Hz")
        resistance = slope / -pole.real if pole.real else OPEN_OHMS
        self.set_resistance(resistance)
        settled = self.replica_pole(code, centre_hz)
        self.session.command("alter isettle acmag = 0")
        self.session.command(f"alter @vclamp[pwl] = [ 0 {supply:g} {trim.CLAMP_S:g} {supply:g} {trim.CLAMP_S + 2e-9:g} 0 ]")
        edges = self.ring(code, store=False)
        self.set_resistance(OPEN_OHMS)
        try:
            frequency = measure.ring_frequency(edges, trim.CLAMP_S, trim.SKIPPED, trim.COUNTED)
        except measure.MeasurementError as error:
            raise SimulationError(f"the settled ring gave no full count at code {code}: {error}") from error
        print(f"settled ring at code {code}: real part {pole.real / 1e3:+.2f} kHz, {resistance / 1e6:+.3f} MOhm across "
              f"each node pair leaves {settled.real / 1e3:+.2f} kHz, ring {frequency / 1e6:.5f} MHz", file=sys.stderr)
        return frequency, pole, settled

    def set_resistance(self, ohms):
        for name in ("rsettle_i", "rsettle_q"):
            self.session.command(f"alter {name} = {ohms:.9g}")

    def ring(self, code, store=True):
        """Rising edges of rep_out after the clamp release at this code."""
        self.set_code(code)
        for stop in TRIAL_STOPS_S:
            before = self.session.plot()
            self.session.command(f"tran {TRIAL_STEP_S:g} {stop:g} 0 {TRIAL_STEP_S:g}")
            if self.session.plot() == before:
                raise SimulationError(f"the transient at code {code} made no new plot")
            time = self.session.vector("time")
            edges = measure.rising_edges(time, self.session.vector("rep_out"), float(np.mean(self.session.vector("avdd"))) / 2)
            self.session.command("destroy")
            # a longer run only where the trial could still end in a full count
            last = max([trim.CLAMP_S, *edges])
            if len(edges[edges > trim.CLAMP_S]) >= trim.SKIPPED + trim.COUNTED or stop - last > trim.GAP_S:
                break
        if store:
            self.rings[code] = edges
        return edges

    def count(self, code):
        value = trim.count(self.ring(code), trim.CLAMP_S)
        print(f"trial code {code}: count {value}", file=sys.stderr)
        return value

    def ac(self, code, path):
        """(frequency, I output, middle, Q output) for a unit differential input on path I or Q alone."""
        self.set_code(code)
        drive = {"I": ("vip", "vin"), "Q": ("vqp", "vqn")}
        for source in drive["I"] + drive["Q"]:
            self.session.command(f"alter {source} acmag = {0.5 if source in drive[path] else 0}")
        before = self.session.plot()
        self.session.command(f"ac {SWEEP}")
        if self.session.plot() == before:
            raise SimulationError(f"the AC run at code {code} made no new plot")
        frequency = self.session.vector("frequency").real
        self.session.command(f"let tuned_out = {OUTPUT}")
        self.session.command(f"let tuned_mid = {MIDDLE}")
        self.session.command(f"let tuned_out_q = {OUTPUT_Q}")
        result = frequency, *(self.session.vector(name) for name in ("tuned_out", "tuned_mid", "tuned_out_q"))
        self.session.command("destroy")
        return result

    def response(self, code):
        """I output and middle for the I and the Q input, then the Q output for each."""
        frequency, out_i, mid_i, q_from_i = self.ac(code, "I")
        _, out_q, mid_q, q_from_q = self.ac(code, "Q")
        return frequency, out_i, out_q, mid_i, mid_q, q_from_i, q_from_q

    def noise(self, code):
        self.set_code(code)
        for source, magnitude in (("vip", 0.5), ("vin", 0.5), ("vqp", 0), ("vqn", 0)):
            self.session.command(f"alter {source} acmag = {magnitude}")
        self.session.command("noise v(out_ip,out_in) vip lin 1 2meg 2meg")
        self.session.command("setplot noise1")
        density = self.session.vector("onoise_spectrum")
        return float(np.abs(density[0]))

    def tail_vsd(self, code, drains):
        self.set_code(code)
        self.session.command("op")
        supply = float(self.session.vector("avdd")[0])
        return min(supply - float(self.session.vector(drain)[0]) for drain in drains)


class Sequence:
    """ragtune_ctrl's trials in one transient from en, each code chosen by the rule as the trials end.

    The transient halts at every corner of the controller's outputs, so that each is a breakpoint, and at checks
    of rep_out between them. A corner written while the run halts lies in the future, so no waveform changes
    behind the solver.
    """

    CLOCK_S = 1 / trim.CLOCK_HZ
    # the calibrate bench's clock rises through half the supply at 1 ns, and en comes midway into its high phase
    FIRST_EDGE_S = 1e-9
    ENABLE_S = 516.625e-9
    # d_cosim's delay and the dac_bridge's rise
    OUTPUT_DELAY_S = 0.35e-9
    OUTPUT_RISE_S = 0.12e-9
    SETTLE_CLOCKS = 16
    CLAMP_CLOCKS = 16
    LAST_S = 45e-6
    CHECKS = 4000

    def __init__(self, session, supply):
        self.session = session
        self.supply = supply
        self.points = {}
        self.original = {}
        self.corners = []
        self.started = False
        self.now = 0.0
        self.trials = []
        self.dead = False

    def posedge(self, time):
        """The first rising clock edge at or after time."""
        return self.FIRST_EDGE_S + math.ceil((time - self.FIRST_EDGE_S) / self.CLOCK_S - 1e-9) * self.CLOCK_S

    def drive(self, source, time, level):
        """The controller's output changes to level on the clock edge at time."""
        points = self.points[source]
        if points[-1][1] == level:
            return
        start = time + self.OUTPUT_DELAY_S
        if start <= self.now:
            raise SimulationError(f"{source} must change at {start:g} s, behind the run at {self.now:g} s")
        points += [(start, points[-1][1]), (start + self.OUTPUT_RISE_S, level)]
        self.corners += [start, start + self.OUTPUT_RISE_S]

    def write(self):
        for source, points in self.points.items():
            values = " ".join(f"{time:.15g} {level:.15g}" for time, level in points)
            self.session.command(f"alter @{source}[pwl] = [ {values} ]")
        for corner in self.corners:
            self.session.command(f"stop when time = {corner:.15g}")
        self.corners = []

    def run_until(self, time):
        """Run the transient to this time, or at most one time step past it, and halt there."""
        self.write()
        # ngspice can step over a 'time =' stop (seen once in a run of 25), so a 'time >' stop backs it up
        self.session.command(f"stop when time = {time:.15g}")
        self.session.command(f"stop when time > {time:.15g}")
        for _ in range(self.CHECKS):
            if self.started:
                self.session.command("resume")
            else:
                self.session.command(f"tran {TRIAL_STEP_S:g} {self.LAST_S:g} 0 {TRIAL_STEP_S:g}")
                self.started = True
            reached = float(self.session.vector("time")[-1])
            if reached >= self.LAST_S * (1 - 1e-12):
                raise SimulationError(f"the trim search from en ran past {self.LAST_S:g} s")
            if reached > time + TRIAL_STEP_S * 1.001:
                raise SimulationError(f"the transient halted at {reached:g} s, past {time:g} s")
            if reached >= time - 1e-13:
                self.now = reached
                self.clear_stops()
                return
        raise SimulationError(f"the transient did not reach {time:g} s")

    def clear_stops(self):
        """Delete every stop at or before the present time, so that a 'time >' stop never halts the run again."""
        passed = []
        for line in self.session.command("status"):
            found = re.match(r"\s*(\d+)\s+stop when time [=>] (\S+)", line)
            if found and float(found.group(2)) <= self.now + 1e-13:
                passed.append(found.group(1))
        if passed:
            self.session.command("delete " + " ".join(passed))

    def start(self):
        """Reset levels, and en rising midway between clock edges; returns the clock edge of the first trial's code."""
        vdd = self.supply
        levels = {"ven": 0.0, "vrepen": 0.0, "vshort": vdd, "vclamp": vdd}
        levels |= {f"vstep{bit}": float(trim.NOMINAL >> bit & 1) for bit in range(trim.BITS)}
        for bit in range(trim.BITS):
            self.session.command(f"alter vbit{bit} dc = 0")
        for source, level in levels.items():
            self.original[source] = level
            self.points[source] = [(0.0, level)]
        self.points["ven"] += [(self.ENABLE_S - 1e-9, 0.0), (self.ENABLE_S + 1e-9, vdd)]
        self.corners += [self.ENABLE_S - 1e-9, self.ENABLE_S + 1e-9]

        # two synchroniser stages, then rep_en on the next edge and the settle
        enabled = self.posedge(self.ENABLE_S) + 2 * self.CLOCK_S
        self.drive("vrepen", enabled, vdd)
        self.action = enabled + self.SETTLE_CLOCKS * self.CLOCK_S
        self.first = True

    def edges(self, release):
        time = self.session.vector("time")
        found = measure.rising_edges(time, self.session.vector("rep_out"), self.supply / 2)
        return found[found > release]

    def count(self, code):
        """One trial at code: the code on the controller's edge, the clamp for CLAMP_CLOCKS, release and count."""
        for bit in range(trim.BITS):
            self.drive(f"vstep{bit}", self.action, float(code >> bit & 1))
        self.drive("vshort" if self.first else "vclamp", self.action, 0.0 if self.first else self.supply)
        self.first = False
        release = self.action + self.CLAMP_CLOCKS * self.CLOCK_S
        self.drive("vclamp", release, 0.0)

        check = release + self.CLOCK_S
        for _ in range(self.CHECKS):
            self.run_until(check)
            edges = self.edges(release)
            end = trim.trial_end(edges, release, self.now)
            if end is not None:
                break
            # jump towards the last counted edge, never past the deadline of the edges seen so far
            ahead = self.now + 4 * self.CLOCK_S
            if len(edges) >= 3:
                period = (edges[-1] - edges[0]) / (len(edges) - 1)
                ahead = edges[-1] + (trim.SKIPPED + trim.COUNTED - len(edges) - 0.5) * period
            latest = release + trim.deadline(edges, release) * trim.TICK_S - self.CLOCK_S
            check = max(self.now + self.CLOCK_S, min(ahead, latest))
        else:
            raise SimulationError(f"the trial at code {code} did not end")
        self.action = release + end * trim.TICK_S
        if self.action <= self.now:
            raise SimulationError(f"the trial at code {code} ended at {self.action:g} s, before the check at {self.now:g} s")
        value = trim.count(edges, release)
        self.dead = trim.no_edge(edges, release)
        self.trials.append((code, value, release, edges))
        print(f"trial {len(self.trials)} at code {code}: release {release * 1e6:.4f} us, count {value}", file=sys.stderr)
        return value

    def finish(self):
        """Stop the transient and give the sources back their settled waveforms."""
        self.session.command("delete all")
        self.session.command("destroy")
        levels = {"ven": self.supply, "vrepen": self.supply, "vshort": 0.0}
        for source, level in levels.items():
            self.session.command(f"alter @{source}[pwl] = [ 0 {level:g} 1 {level:g} ]")
        self.session.command(f"alter @vclamp[pwl] = [ 0 {self.supply:g} {trim.CLAMP_S:g} {self.supply:g} {trim.CLAMP_S + 2e-9:g} 0 ]")
        for bit in range(trim.BITS):
            self.session.command(f"alter @vstep{bit}[pwl] = [ 0 0 1 0 ]")


def search(session, supply):
    """The controller's trim search from en; returns (code, counts, rep_out frequency of the last trial at the code)."""
    sequence = Sequence(session, supply)
    sequence.start()
    code, counts = trim.search(sequence.count, lambda: sequence.dead)
    sequence.finish()
    at_code = [(release, edges) for trial, _, release, edges in sequence.trials if trial == code]
    if not at_code:
        raise SimulationError(f"the search never tried its own code {code}")
    try:
        counted = measure.ring_frequency(at_code[-1][1], at_code[-1][0], trim.SKIPPED, trim.COUNTED)
    except measure.MeasurementError as error:
        raise SimulationError(f"the last trial at code {code} gave no full count: {error}") from error
    return code, counts, counted


def ring_at(bench, code):
    """The replica's ring frequency at a fixed code, released from a settled operating point."""
    edges = bench.rings.get(code)
    if edges is None:
        edges = bench.ring(code)
    try:
        return measure.ring_frequency(edges, trim.CLAMP_S, trim.SKIPPED, trim.COUNTED)
    except measure.MeasurementError as error:
        raise SimulationError(f"the replica gave no full count at code {code}, so tracking can't be read: {error}") from error


def poles(frequency, out_i, out_q, mid_i, mid_q):
    """Fitted complex poles of cpole_lo and cpole_hi."""
    low = measure.complex_pole(frequency, measure.positive(mid_i, mid_q))
    high = measure.complex_pole(frequency, measure.positive(out_i, out_q) / measure.positive(mid_i, mid_q))
    return low, high


def tracking(ring, low, high):
    return measure.tracking_pct(ring, low.imag, high.imag, (REPLICA_UNITS, LOW_UNITS, HIGH_UNITS))


def write_response(path, frequency, curves):
    """Wanted (+f) and image (-f) gain in dB of each curve, for the datasheet's plots."""
    columns = {"frequency_hz": frequency}
    for name, (h_ii, h_qi) in curves.items():
        columns[f"{name}_wanted_db"] = 20 * np.log10(np.abs(measure.positive(h_ii, h_qi)))
        columns[f"{name}_image_db"] = 20 * np.log10(np.abs(measure.negative(h_ii, h_qi)))
    np.savetxt(path, np.column_stack(list(columns.values())), delimiter=",", header=",".join(columns), comments="")


def figures(folder, header, netlist):
    session = open_session(folder)
    session.command(f"source {deck(folder, header, netlist)}")
    session.command("save v(rep_out) v(avdd)")
    bench = Bench(session)
    found = {}

    if "SIGNOFF_VDD" not in os.environ:
        raise SimulationError("SIGNOFF_VDD is not set, so the controller's levels are unknown")
    supply = float(os.environ["SIGNOFF_VDD"])
    code, counts, counted = search(session, supply)
    found["code"] = code
    # how many counts each decision lies from going the other way
    for trial, value in counts.items():
        away = value - trim.TARGET if value > trim.TARGET else trim.TARGET + 1 - value
        print(f"count at code {trial} = {value}, {away} from the other decision", file=sys.stderr)
    slow = max([trial for trial, value in counts.items() if value > trim.TARGET], default=0)
    if slow in counts and slow + 1 in counts:
        balance = (counts[slow] - trim.TARGET) - (trim.TARGET - counts[slow + 1])
        print(f"codes {slow} and {slow + 1}: balance {balance}, {balance + 1 if balance >= 0 else -balance} from the other code", file=sys.stderr)
    rings = {other: ring_at(bench, other) for other in (code, 0, trim.NOMINAL, 31)}

    # the count's own ring against one that keeps its start amplitude, both on rep_out's interpolated edges
    settled, pole, _ = bench.settled_ring(code, counted, supply)
    found["trial_ring_mhz"] = counted / 1e6
    found["settled_ring_mhz"] = settled / 1e6
    found["replica_real_khz"] = pole.real / 1e3
    found["count_pull_pct"] = measure.pull_pct(counted, settled)

    session.command("save all")
    frequency, out_i, out_q, mid_i, mid_q, q_from_i, q_from_q = bench.response(code)
    found["centre_mhz"] = measure.centre_frequency(frequency, out_i, out_q) / 1e6
    found["centre_error_pct"] = (found["centre_mhz"] * 1e6 / CENTRE_HZ - 1) * 100
    found["gain_db"] = measure.gain_db(frequency, out_i, out_q, CENTRE_HZ)
    # worse of the I and the Q output
    found["image_rejection_db"] = min(measure.image_rejection_db(frequency, out_i, out_q, CENTRE_HZ),
                                      measure.image_rejection_db(frequency, q_from_i, q_from_q, CENTRE_HZ))

    low, high = poles(frequency, out_i, out_q, mid_i, mid_q)
    found |= {"lo_sigma_mhz": -low.real / 1e6, "lo_pole_mhz": low.imag / 1e6,
              "hi_sigma_mhz": -high.real / 1e6, "hi_pole_mhz": high.imag / 1e6}
    found["ring_mhz"] = rings[code] / 1e6
    found["tracking_calibrated_pct"] = tracking(rings[code], low, high)

    curves = {"tuned": (out_i, out_q)}
    for name, other in (("centre_before_mhz", trim.NOMINAL), ("centre_code0_mhz", 0), ("centre_code31_mhz", 31)):
        sweep, other_i, other_q, other_mid_i, other_mid_q, *_ = bench.response(other)
        found[name] = measure.centre_frequency(sweep, other_i, other_q) / 1e6
        found[f"tracking_code{other}_pct"] = tracking(rings[other], *poles(sweep, other_i, other_q, other_mid_i, other_mid_q))
        curves.setdefault("nominal" if other == trim.NOMINAL else f"code{other}", (other_i, other_q))
    write_response(folder / "response.csv", frequency, curves)
    found["centre_error_before_pct"] = (found["centre_before_mhz"] * 1e6 / CENTRE_HZ - 1) * 100
    found["tracking_pct"] = measure.worst_signed(found[f"tracking_{name}_pct"] for name in ("calibrated", "code0", "code12", "code31"))

    found["tail_vsd_min_v"] = bench.tail_vsd(code, tail_drains(netlist))

    h_ii, h_qi = (np.interp(CENTRE_HZ, frequency, part.real) + 1j * np.interp(CENTRE_HZ, frequency, part.imag) for part in (out_i, out_q))
    found["noise_nv"] = measure.input_noise(bench.noise(code), h_ii, h_qi) * 1e9
    return found


def main():
    command.run(figures)


if __name__ == "__main__":
    main()
