"""The ragtune_ctrl testbench fed from the replica periods of the model, and the codes that the controller's rule allows."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from ragtune import trim

CORNERS = ("tt", "ss_hot", "ss_hot_lowcap", "ss_cold", "ff_cold")
CODES = 1 << trim.BITS
HEADER = "code,period_ns"
TICK_NS = trim.TICK_S * 1e9

# periods move by this fraction before the count range is taken, to cover the testbench's 1 ps rounding
PERIOD_MARGIN = 1e-5

SWEEP_ANSWERS = (3, 7, 11, 15, 19, 23, 27)
GLITCH_ANSWERS = (9, 20)
BEYOND = 0.9

# the testbench's chatter puts a 20 ns gap in each rise, and a sample in the gap moves the rise one tick late
CHATTER_TICKS = 1


class LogicError(ValueError):
    pass


def read_periods(path):
    """The model replica's ring period in ns at each DAC code, from a periods.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LogicError(f"{path}: {error.strerror}") from None

    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines or lines[0][1].replace(" ", "") != HEADER:
        raise LogicError(f"{path}: the first line must be {HEADER}")

    periods = {}
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        try:
            if len(fields) != 2:
                raise ValueError
            code = int(fields[0])
            period = float(fields[1])
        except ValueError:
            raise LogicError(f"{path}:{number}: cannot read '{line}'") from None
        if code not in range(CODES) or code in periods:
            raise LogicError(f"{path}:{number}: code {code} is out of range or repeated")
        if not math.isfinite(period) or period <= 0:
            raise LogicError(f"{path}:{number}: period {fields[1]} is not a positive number")
        periods[code] = period

    if len(periods) != CODES:
        missing = sorted(set(range(CODES)) - set(periods))
        raise LogicError(f"{path}: no period for codes {missing}")
    return [periods[code] for code in range(CODES)]


def ideal_count(period_ns):
    return trim.COUNTED * period_ns / TICK_NS


def _edge_count(period_ns, fraction):
    """trim.count of a steady ring whose last skipped edge lands this fraction of a tick after a sample."""
    period = period_ns * 1e-9
    tick = trim.TICK_S
    skipped_edge = (math.ceil(period / tick) + 1 + fraction) * tick
    first = skipped_edge - (trim.SKIPPED - 1) * period
    edges = [first + index * period for index in range(trim.SKIPPED + trim.COUNTED)]
    return trim.count(edges, 0.0)


def count_range(period_ns, chatter_ticks=0):
    """Least and greatest count over the ring's phase to the clock, or saturated for a dead ring (None)."""
    if period_ns is None:
        return trim.count([], 0.0), trim.count([], 0.0)
    least = _edge_count(period_ns * (1 - PERIOD_MARGIN), 1e-6)
    greatest = _edge_count(period_ns * (1 + PERIOD_MARGIN), 1 - 1e-6)
    return least - chatter_ticks, min(trim.SATURATED, greatest + chatter_ticks)


def allowed_codes(periods_ns, chatter_ticks=0):
    """Every code that trim.search can end on when each trial's count falls anywhere in its range."""
    ranges = [count_range(period, chatter_ticks) for period in periods_ns]
    trials = trim.BITS + 1
    found = set()
    for pattern in range(1 << trials):
        choices = iter(range(trials))

        def measure(code):
            return ranges[code][pattern >> next(choices) & 1]

        code, _ = trim.search(measure)
        found.add(code)
    return sorted(found)


def answer_scale(counts, answer):
    """Scale on every period that puts the target in the middle of the answer's interval of counts."""
    below = counts[answer - 1] if answer > 0 else 2 * counts[0] - counts[1]
    above = counts[answer + 1] if answer < CODES - 1 else 2 * counts[-1] - counts[-2]
    return 4 * trim.TARGET / (below + 2 * counts[answer] + above)


def cases(periods_ns):
    """Testbench cases of one corner as (kind, name, scale, least code, greatest code, count range at each code)."""
    counts = [ideal_count(period) for period in periods_ns]
    scaled = [("running", "model", 1.0)]
    for answer in (0, 1, 30, 31):
        scaled.append(("running", f"code_{answer}", answer_scale(counts, answer)))
    scaled.append(("running", "beyond_code_0", BEYOND * trim.TARGET / counts[0]))
    scaled.append(("running", "beyond_code_31", trim.TARGET / BEYOND / counts[-1]))
    scaled.append(("running", "halfway_12_13", 2 * trim.TARGET / (counts[12] + counts[13])))
    for answer in SWEEP_ANSWERS:
        scaled.append(("running", f"sweep_{answer}", answer_scale(counts, answer)))
    for answer in GLITCH_ANSWERS:
        scaled.append(("glitchy", f"glitchy_{answer}", answer_scale(counts, answer)))
    for kind in ("late", "en_dropped", "reset_mid_count"):
        scaled.append((kind, kind, 1.0))

    rows = [(kind, name, scale, [period * scale for period in periods_ns]) for kind, name, scale in scaled]
    rows += [(kind, kind, 1.0, [None] * CODES) for kind in ("dead", "stuck_low", "stuck_high")]

    checked = []
    for kind, name, scale, periods in rows:
        chatter = CHATTER_TICKS if kind == "glitchy" else 0
        codes = allowed_codes(periods, chatter)
        # two codes are allowed only as neighbours, where one trial's count can fall either way
        if len(codes) > 2 or codes[-1] - codes[0] > 1:
            raise LogicError(f"case {name}: the rule allows codes {codes}, more than a quantisation tie")
        ranges = [count_range(period, chatter) for period in periods]
        checked.append((kind, name, scale, codes[0], codes[-1], ranges))
    return checked


def write_cases(periods_ns, rows, path):
    lines = [f"{period:.6f}" for period in periods_ns]
    for kind, name, scale, least, greatest, counts in rows:
        lines.append(f"{kind} {name} {scale:.9f} {least} {greatest}")
        lines += [f"{low} {high}" for low, high in counts]
    Path(path).write_text("\n".join(lines) + "\n")


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{source}: {len(found)} lines of {name}, expected one")
    return int(found[0])


def simulate(program, log, *plusargs):
    with open(log, "w") as output:
        status = subprocess.run(["vvp", "-n", str(program), *plusargs], stdout=output, stderr=subprocess.STDOUT).returncode
    text = Path(log).read_text()
    if status != 0:
        raise LogicError(f"{program} exited with {status}, see {log}")
    # vvp reports some run-time errors and carries on with an exit status of 0
    if re.search(r"^(VVP )?ERROR", text, re.MULTILINE):
        raise LogicError(f"{program} reported an error, see {log}")
    return text


def run(periods_folder, work, bench, reset_bench):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    failures = 0
    for corner in CORNERS:
        periods = read_periods(Path(periods_folder) / corner / "periods.csv")
        rows = cases(periods)
        case_file = work / f"{corner}.cases"
        write_cases(periods, rows, case_file)
        log = work / f"{corner}.log"
        text = simulate(bench, log, f"+cases={case_file}", f"+corner={corner}")
        if figure(text, "cases", log) != len(rows):
            raise LogicError(f"{log}: the testbench ran {figure(text, 'cases', log)} of {len(rows)} cases")
        failures += figure(text, "failures", log)

    log = work / "reset.log"
    text = simulate(reset_bench, log)
    failures += figure(text, "reset_wrong", log)
    return failures, figure(text, "reset_unknowns", log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("periods", help="folder with CORNER/periods.csv for each locked corner")
    parser.add_argument("--work", default="build/logic")
    parser.add_argument("--bench", default="build/rtl/ragtune_ctrl_tb.vvp")
    parser.add_argument("--reset-bench", default="build/rtl/reset_tb.vvp")
    args = parser.parse_args(argv)
    try:
        failures, unknowns = run(args.periods, args.work, args.bench, args.reset_bench)
    except LogicError as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
