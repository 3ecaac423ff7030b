"""The calibration rule of ragtune_ctrl, count for count, for a trim search outside the logic."""

import math

CLOCK_HZ = 16e6
TICK_S = 0.5 / CLOCK_HZ
TARGET = 128
SKIPPED = 2
COUNTED = 8
CLAMP_S = 1.0e-6
SATURATED = 511
GAP_S = 40 / CLOCK_HZ
BITS = 5
NOMINAL = 12
RESTARTS = 3


def count(edges, release_s):
    """Half clock periods between the 2nd and 10th rising edge after release, as the both-edge synchroniser sees them.

    A trial ends as saturated, the slow end, when no edge comes within GAP_S of the release or of the edge before.
    """
    edges = sorted(edge for edge in edges if edge > release_s)[:SKIPPED + COUNTED]
    gaps = [later - earlier for earlier, later in zip([release_s] + edges, edges)]
    if len(edges) < SKIPPED + COUNTED or max(gaps) > GAP_S:
        return SATURATED

    def tick(time):
        # the first synchroniser sample after the crossing, with a clock edge at release
        return -int(-(time - release_s) // TICK_S)

    return min(SATURATED, tick(edges[SKIPPED + COUNTED - 1]) - tick(edges[SKIPPED - 1]))


class Restart(Exception):
    pass


def search(measure, dead=lambda: False):
    """Successive approximation on the DAC code. measure(code) returns a count; returns (code, counts).

    dead() tells whether the trial just measured ended without an edge within GAP_S. Such a trial starts the
    search again from its first trial, at most RESTARTS times, and counts are those of the last search.
    """
    restarts = RESTARTS

    def trial(code):
        value = measure(code)
        if restarts and dead():
            raise Restart
        return value

    while True:
        try:
            return _search(trial)
        except Restart:
            restarts -= 1


def _search(measure):
    counts = {}
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        counts[trial] = measure(trial)
        if counts[trial] > TARGET:
            code = trial
    top = (1 << BITS) - 1
    if code == top:
        return code, counts
    if code not in counts:
        counts[code] = measure(code)
    nearer_above = TARGET - counts[code + 1] <= counts[code] - TARGET
    return (code + 1 if nearer_above else code), counts


def seen(edge, release_s):
    """Half clocks from release to the rising clock edge at which the controller acts on a rising edge of rep_out.

    The edge passes two synchroniser stages after its first sample, and the state machine runs on rising edges.
    """
    tick = -int(-(edge - release_s) // TICK_S) + 3
    return tick + tick % 2


def _walk(edges, release_s):
    """(end, deadline) in half clocks from release over the edges so far: end is set once an edge ends the trial,
    and deadline is where it ends without another edge."""
    edges = sorted(edge for edge in edges if edge > release_s)
    reset, second = 0, None
    for number, edge in enumerate(edges[:SKIPPED + COUNTED], 1):
        deadline = min(reset + round(GAP_S / TICK_S), math.inf if second is None else second + SATURATED + 1)
        tick = seen(edge, release_s)
        if tick > deadline:
            return deadline, deadline
        if number == SKIPPED + COUNTED:
            return tick, tick
        if number == SKIPPED:
            second = tick
        reset = tick
    return None, min(reset + round(GAP_S / TICK_S), math.inf if second is None else second + SATURATED + 1)


def no_edge(edges, release_s):
    """Whether the trial ends on GAP_S without an edge, rather than on its last edge or on a full count."""
    edges = sorted(edge for edge in edges if edge > release_s)
    reset, second = 0, None
    for number, edge in enumerate(edges[:SKIPPED + COUNTED], 1):
        gap = reset + round(GAP_S / TICK_S)
        full = math.inf if second is None else second + SATURATED + 1
        tick = seen(edge, release_s)
        if tick > min(gap, full):
            return gap <= full
        if number == SKIPPED + COUNTED:
            return False
        if number == SKIPPED:
            second = tick
        reset = tick
    return reset + round(GAP_S / TICK_S) <= (math.inf if second is None else second + SATURATED + 1)


def deadline(edges, release_s):
    """Half clocks from release to the rising clock edge that ends the trial unless another edge comes first."""
    return _walk(edges, release_s)[1]


def trial_end(edges, release_s, now_s):
    """Half clocks from release to the rising clock edge that ends the trial, or None while an edge after now_s
    could still change it. The trial ends on the last counted edge, on GAP_S without an edge, or on a full count."""
    end, latest = _walk(edges, release_s)
    if end is not None:
        return end
    # an edge after now_s is first sampled no earlier than the next half clock
    soonest = math.floor(max(now_s - release_s, 0) / TICK_S) + 4
    soonest += soonest % 2
    return latest if latest < soonest else None
