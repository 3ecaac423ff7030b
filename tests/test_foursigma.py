import math

import pytest

from ragtune import foursigma


def transfers(**changes):
    """Levels and transfers of a replica with 2/gm_IM = 25 kOhm from Q into I, and a clamp error along I alone."""
    base = {"released_i": 0.0, "released_q": 0.0, "clamped_i": 0.0, "clamped_q": 0.0}
    for state in ("released", "clamped"):
        for into in ("i", "q"):
            for path in ("i", "q"):
                base[f"{state}_{path}_{into}"] = 0.0
    base["released_i_q"] = 25e3
    base["clamped_i_q"] = 25e3
    base["clamped_i_i"] = 10e3
    base.update(changes)
    return base


def test_offset_and_real_part_follow_the_pelgrom_terms():
    decay = foursigma.sizing(transfers(), 25.0, 20.0, 23.0)["decay"]
    gm_im = 2 / 25e3
    offset = 4 * math.sqrt(2) * 5.86e-3 / math.sqrt(100) * gm_im * (192 / 68) * (20.0 / 25.0) / 2
    assert math.hypot(decay[0], decay[1]) == pytest.approx(offset, rel=1e-9)
    real_sigma = gm_im * (62.14 / 68) * 3.36e-3 / math.sqrt(62.14 * 3) * 23.0 / math.sqrt(2)
    assert decay[2] == pytest.approx(2 / (4 * real_sigma), rel=1e-9)


def test_growth_takes_a_negative_resistor_and_the_opposite_offset():
    cases = foursigma.sizing(transfers(), 25.0, 20.0, 23.0)
    decay, growth = cases["decay"], cases["growth"]
    assert decay[2] > 0 > growth[2]
    assert growth[2] == pytest.approx(-decay[2])
    # the clamp moves I by +10 mV/uA of I current, which shrinks the ring, so decay injects +I and growth -I
    assert decay[0] > 0 and abs(decay[1]) < 1e-12
    assert growth[0] == pytest.approx(-decay[0])


def test_the_real_part_follows_the_gm_slope_and_not_gm_id():
    low = foursigma.sizing(transfers(), 25.0, 20.0, 20.0)["decay"][2]
    high = foursigma.sizing(transfers(), 25.0, 20.0, 30.0)["decay"][2]
    assert low / high == pytest.approx(30.0 / 20.0, rel=1e-9)
    other = foursigma.sizing(transfers(), 30.0, 20.0, 20.0)["decay"][2]
    assert other == pytest.approx(low, rel=1e-9)


def test_the_pair_offset_follows_the_pairs_gm_id_against_the_loads():
    same = foursigma.sizing(transfers(), 25.0, 25.0, 23.0)["decay"]
    weaker = foursigma.sizing(transfers(), 25.0, 12.5, 23.0)["decay"]
    assert math.hypot(weaker[0], weaker[1]) == pytest.approx(math.hypot(same[0], same[1]) / 2, rel=1e-9)


def test_a_replica_without_a_transfer_fails():
    with pytest.raises(ZeroDivisionError):
        foursigma.sizing(transfers(released_i_q=0.0), 25.0, 20.0, 23.0)
    with pytest.raises(KeyError):
        foursigma.sizing({"released_i": 0.0}, 25.0, 20.0, 23.0)
    with pytest.raises(ValueError):
        foursigma.sizing(transfers(), 0.0, 20.0, 23.0)
    with pytest.raises(ValueError):
        foursigma.sizing(transfers(), 25.0, 20.0, 0.0)
