import pytest

from ragtune import trim


def replica_counts(target_code):
    """Counts of a replica whose frequency rises as ((18 + code)/30)^0.9 and is 2 MHz at target_code."""

    def frequency(code):
        return 2e6 * ((18 + code) / (18 + target_code)) ** 0.9

    return lambda code: round(trim.TARGET * 2e6 / frequency(code))


@pytest.mark.parametrize("answer", [0, 1, 7, 12, 30, 31])
def test_search_lands_on_the_code_at_the_target(answer):
    code, counts = trim.search(replica_counts(answer))
    assert code == answer


def test_search_saturates_at_the_top():
    code, counts = trim.search(lambda code: 200)
    assert code == 31
    assert 0 not in counts


def test_search_measures_code_zero_when_every_bit_clears():
    code, counts = trim.search(lambda code: 100)
    assert code == 0
    assert 0 in counts
    assert sorted(counts) == [0, 1, 2, 4, 8, 16]


def test_search_keeps_the_nearer_code_in_both_orders():
    # n slower by 3 counts and n + 1 faster by 4: n wins; then n slower by 5 and n + 1 faster by 2
    table = {16: 110, 8: 135, 12: 120, 10: 124, 9: 131}
    code, _ = trim.search(lambda code: table.get(code, 140 if code < 9 else 100))
    assert code == 9
    table = {16: 110, 8: 135, 12: 120, 10: 126, 9: 133}
    code, _ = trim.search(lambda code: table.get(code, 140 if code < 9 else 100))
    assert code == 10


def test_count_of_a_2mhz_ring_is_the_target():
    edges = [0.3e-6 + 0.1e-6 + period * 0.5e-6 for period in range(12)]
    assert trim.count(edges, 0.3e-6) == pytest.approx(128, abs=1)


def test_count_of_a_4mhz_ring_is_half():
    edges = [0.3e-6 + 0.05e-6 + period * 0.25e-6 for period in range(12)]
    assert trim.count(edges, 0.3e-6) == pytest.approx(64, abs=1)


def test_count_ignores_edges_before_release():
    edges = [0.1e-6, 0.2e-6] + [0.3e-6 + 0.1e-6 + period * 0.5e-6 for period in range(12)]
    assert trim.count(edges, 0.3e-6) == pytest.approx(128, abs=1)


def test_count_saturates_without_edges_or_past_timeout():
    assert trim.count([], 0.3e-6) == trim.SATURATED
    late = [0.3e-6 + 2.6e-6 + period * 0.5e-6 for period in range(12)]
    assert trim.count(late, 0.3e-6) == trim.SATURATED
    gap = [0.3e-6 + 0.1e-6 + period * 0.5e-6 for period in range(5)] + [5e-6 + period * 0.5e-6 for period in range(6)]
    assert trim.count(gap, 0.3e-6) == trim.SATURATED


def test_count_of_a_slow_ring_within_the_gap():
    edges = [0.3e-6 + 0.1e-6 + period * 1.1e-6 for period in range(12)]
    assert trim.count(edges, 0.3e-6) == pytest.approx(round(8 * 1.1e-6 * 32e6), abs=1)


def test_an_edge_is_acted_on_two_stages_after_its_first_sample_on_a_rising_clock_edge():
    release = 0.3e-6
    assert trim.seen(release + 0.5 * trim.TICK_S, release) == 4
    assert trim.seen(release + 1.5 * trim.TICK_S, release) == 6
    assert trim.seen(release + 2.0 * trim.TICK_S, release) == 6


def test_trial_ends_on_the_tenth_edge():
    release = 0.3e-6
    edges = [release + 0.1e-6 + period * 0.5e-6 for period in range(12)]
    assert trim.trial_end(edges, release, edges[9] + 1e-9) == trim.seen(edges[9], release)
    assert trim.trial_end(edges[:9], release, edges[8] + 1e-9) is None


def test_trial_ends_on_the_gap_once_no_edge_can_come_in_time():
    release = 0.3e-6
    edges = [release + 0.1e-6 + period * 0.5e-6 for period in range(5)]
    deadline = trim.seen(edges[-1], release) + round(trim.GAP_S / trim.TICK_S)
    assert trim.deadline(edges, release) == deadline
    assert trim.trial_end(edges, release, release + (deadline - 4) * trim.TICK_S) is None
    assert trim.trial_end(edges, release, release + (deadline - 1.5) * trim.TICK_S) == deadline
    late = edges + [release + (deadline + 2) * trim.TICK_S]
    assert trim.trial_end(late, release, late[-1]) == deadline


def test_trial_of_a_slow_ring_ends_on_a_full_count():
    release = 0.3e-6
    edges = [release + 0.1e-6 + period * 2.2e-6 for period in range(12)]
    assert trim.trial_end(edges, release, edges[-1]) == trim.seen(edges[1], release) + trim.SATURATED + 1
    assert trim.count(edges, release) == trim.SATURATED


def test_a_trial_without_edges_restarts_the_search_a_bounded_number_of_times():
    tried = []
    dead_trials = [True, True, False]

    def measure(code):
        tried.append(code)
        return trim.SATURATED if dead_trials[0] else replica_counts(7)(code)

    def dead():
        return dead_trials.pop(0) if len(dead_trials) > 1 else False

    code, counts = trim.search(measure, dead)
    assert code == 7
    assert tried[:3] == [16, 16, 16]
    assert counts[16] < trim.TARGET


def test_a_dead_replica_ends_on_code_31_after_its_restarts():
    tried = []

    def measure(code):
        tried.append(code)
        return trim.SATURATED

    code, _ = trim.search(measure, lambda: True)
    assert code == 31
    assert tried == [16] * (trim.RESTARTS + 1) + [24, 28, 30, 31]


def test_no_edge_tells_the_gap_from_a_full_count_and_the_last_edge():
    release = 0.3e-6
    assert trim.no_edge([], release)
    assert trim.no_edge([release + 0.1e-6], release)
    ringing = [release + 0.1e-6 + period * 0.5e-6 for period in range(12)]
    assert not trim.no_edge(ringing, release)
    slow = [release + 0.1e-6 + period * 2.2e-6 for period in range(12)]
    assert not trim.no_edge(slow, release)
    stopped = ringing[:5] + [release + 20e-6]
    assert trim.no_edge(stopped, release)
