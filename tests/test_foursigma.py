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
    decay = foursigma.sizing(transfers(), 27.0)["decay"]
    gm_im = 2 / 25e3
    offset = 4 * math.sqrt(2) * 5.86e-3 / math.sqrt(100) * gm_im * (192 / 68) / 2
    assert math.hypot(decay[0], decay[1]) == pytest.approx(offset, rel=1e-9)
    thermal = 8.617e-5 * 300.15
    real_sigma = gm_im * (62.14 / 68) * 3.36e-3 / math.sqrt(62.14 * 3) / (1.3 * thermal) / math.sqrt(2)
    assert decay[2] == pytest.approx(2 / (4 * real_sigma), rel=1e-9)


def test_growth_takes_a_negative_resistor_and_the_opposite_offset():
    cases = foursigma.sizing(transfers(), 27.0)
    decay, growth = cases["decay"], cases["growth"]
    assert decay[2] > 0 > growth[2]
    assert growth[2] == pytest.approx(-decay[2])
    # the clamp moves I by +10 mV/uA of I current, which shrinks the ring, so decay injects +I and growth -I
    assert decay[0] > 0 and abs(decay[1]) < 1e-12
    assert growth[0] == pytest.approx(-decay[0])


def test_a_colder_die_has_a_larger_real_part():
    cold = foursigma.sizing(transfers(), -40.0)["decay"][2]
    hot = foursigma.sizing(transfers(), 85.0)["decay"][2]
    assert hot / cold == pytest.approx((85 + 273.15) / (-40 + 273.15), rel=1e-9)


def test_a_replica_without_a_transfer_fails():
    with pytest.raises(ZeroDivisionError):
        foursigma.sizing(transfers(released_i_q=0.0), 27.0)
    with pytest.raises(KeyError):
        foursigma.sizing({"released_i": 0.0}, 27.0)
