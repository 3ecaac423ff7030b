"""The calibration rule of ragtune_ctrl, count for count, for a trim search outside the logic."""

CLOCK_HZ = 16e6
TICK_S = 0.5 / CLOCK_HZ
TARGET = 128
SKIPPED = 2
COUNTED = 8
CLAMP_S = 0.3e-6
SATURATED = 511
GAP_S = 40 / CLOCK_HZ
BITS = 5
NOMINAL = 12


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


def search(measure):
    """Successive approximation on the DAC code. measure(code) returns a count; returns (code, counts)."""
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
