import pytest

from ragtune import logic, trim


def law_periods(f0_mhz):
    return [1e3 / (f0_mhz * ((18 + code) / 30) ** 0.9) for code in range(32)]


def write_periods(path, periods, header="code,period_ns"):
    path.write_text(header + "\n" + "".join(f"{code},{period}\n" for code, period in enumerate(periods)))
    return path


def test_count_range_of_a_2mhz_ring_straddles_the_target():
    # eight periods of 501.953125 ns are 128.5 half clocks
    assert logic.count_range(501.953125) == (128, 129)


def test_count_range_halves_with_the_period():
    assert logic.count_range(250.9765625) == (64, 65)


def test_dead_ring_saturates():
    assert logic.count_range(None) == (trim.SATURATED, trim.SATURATED)


def test_ring_slower_than_the_gap_saturates():
    assert logic.count_range(3000.0) == (trim.SATURATED, trim.SATURATED)


@pytest.mark.parametrize("answer", [0, 1, 12, 30, 31])
def test_answer_scale_lands_on_its_code(answer):
    periods = law_periods(1.7)
    counts = [logic.ideal_count(period) for period in periods]
    scale = logic.answer_scale(counts, answer)
    assert logic.allowed_codes([period * scale for period in periods]) == [answer]


def test_tie_allows_both_neighbours_only():
    periods = law_periods(1.7)
    counts = [logic.ideal_count(period) for period in periods]
    scale = 2 * trim.TARGET / (counts[12] + counts[13])
    assert logic.allowed_codes([period * scale for period in periods]) == [12, 13]


def test_nearer_neighbour_wins_in_both_orders():
    periods = law_periods(1.7)
    counts = [logic.ideal_count(period) for period in periods]
    step = counts[1] - counts[2]
    # a sixth of a step from one code, far enough that no quantisation reaches a tie
    nearer_2 = trim.TARGET / (counts[2] + step / 6)
    nearer_1 = trim.TARGET / (counts[1] - step / 6)
    assert logic.allowed_codes([period * nearer_2 for period in periods]) == [2]
    assert logic.allowed_codes([period * nearer_1 for period in periods]) == [1]


def test_too_fast_and_too_slow_rings_end_at_the_ends():
    assert logic.allowed_codes([100.0] * 32) == [0]
    assert logic.allowed_codes([1000.0] * 32) == [31]


def test_cases_cover_the_ends_and_the_faulty_replicas():
    rows = {name: (kind, least, greatest) for kind, name, _, least, greatest, _ in logic.cases(law_periods(1.726))}
    for answer in (0, 1, 30, 31):
        assert rows[f"code_{answer}"][1:] == (answer, answer)
    assert rows["beyond_code_0"][1:] == (0, 0)
    assert rows["beyond_code_31"][1:] == (31, 31)
    for kind in ("dead", "stuck_low", "stuck_high"):
        assert rows[kind] == (kind, 31, 31)
    assert rows["model"][1:] == (17, 18)


def test_read_periods_known_file(tmp_path):
    periods = law_periods(2.0)
    path = write_periods(tmp_path / "periods.csv", periods)
    assert logic.read_periods(path) == pytest.approx(periods)


def test_read_periods_skips_comment_lines(tmp_path):
    path = write_periods(tmp_path / "periods.csv", law_periods(2.0))
    path.write_text("# stand-in\n" + path.read_text())
    assert len(logic.read_periods(path)) == 32


def test_read_periods_missing_file_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_periods(tmp_path / "periods.csv")


@pytest.mark.parametrize("damage", ["header", "short", "repeat", "text", "negative", "columns"])
def test_read_periods_garbled_fails(tmp_path, damage):
    periods = law_periods(2.0)
    path = write_periods(tmp_path / "periods.csv", periods, "period_ns,code" if damage == "header" else "code,period_ns")
    lines = path.read_text().splitlines()
    if damage == "short":
        lines = lines[:-1]
    elif damage == "repeat":
        lines[-1] = "30,500.0"
    elif damage == "text":
        lines[5] = "4,fast"
    elif damage == "negative":
        lines[5] = "4,-500.0"
    elif damage == "columns":
        lines[5] = "4,500.0,1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(logic.LogicError):
        logic.read_periods(path)


def test_figure_needs_exactly_one_line():
    assert logic.figure("cases = 3\nfailures = 2\n", "failures", "log") == 2
    with pytest.raises(logic.LogicError):
        logic.figure("cases = 3\n", "failures", "log")
    with pytest.raises(logic.LogicError):
        logic.figure("failures = 1\nfailures = 0\n", "failures", "log")
