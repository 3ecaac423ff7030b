import math

import numpy as np
import pytest

from ragtune import measure

LOW, HIGH, PRODUCT = 5e6, 8e6, 2e6
TIME = np.linspace(0, 6e-6, 24001)


def complex_tone(frequency, amplitude, phase=0.0):
    """I and Q of a tone at signed frequency, Q lagging I for a positive one."""
    angle = 2 * math.pi * frequency * TIME + phase
    return amplitude * np.cos(angle), amplitude * np.sin(angle)


def cubic_outputs(amplitude, linear, cubic):
    """Each path through y = linear x + cubic x^3, driven by equal complex tones at LOW and HIGH."""
    i_low, q_low = complex_tone(LOW, amplitude)
    i_high, q_high = complex_tone(HIGH, amplitude)
    i_in, q_in = i_low + i_high, q_low + q_high
    return linear * i_in + cubic * i_in ** 3, linear * q_in + cubic * q_in ** 3


def test_tones_read_back_with_sign_of_frequency():
    i_wanted, q_wanted = complex_tone(2e6, 0.3, 0.7)
    i_image, q_image = complex_tone(-3e6, 0.05)
    found = measure.complex_tones(TIME, i_wanted + i_image, q_wanted + q_image, (2e6, -2e6, 3e6, -3e6))
    assert found[2e6] == pytest.approx(0.3 * complex(math.cos(0.7), math.sin(0.7)), abs=1e-6)
    assert abs(found[-3e6]) == pytest.approx(0.05, abs=1e-6)
    assert abs(found[-2e6]) < 1e-6
    assert abs(found[3e6]) < 1e-6


def test_swapping_i_and_q_moves_a_tone_to_the_other_side():
    i_signal, q_signal = complex_tone(2e6, 0.3)
    found = measure.complex_tones(TIME, q_signal, i_signal, (2e6, -2e6))
    assert abs(found[-2e6]) == pytest.approx(0.3, abs=1e-6)
    assert abs(found[2e6]) < 1e-6


def test_tones_see_a_factor_of_two():
    i_signal, q_signal = complex_tone(5e6, 0.1)
    single = measure.complex_tones(TIME, i_signal, q_signal, (5e6,))[5e6]
    double = measure.complex_tones(TIME, 2 * i_signal, 2 * q_signal, (5e6,))[5e6]
    assert abs(double) == pytest.approx(2 * abs(single), rel=1e-9)
    assert abs(single) == pytest.approx(0.1, rel=1e-6)


def test_settling_before_the_window_is_left_out():
    i_signal, q_signal = complex_tone(2e6, 0.2)
    i_signal = i_signal + np.where(TIME < 2e-6, 1.0, 0.0)
    found = measure.complex_tones(TIME, i_signal, q_signal, (2e6,), periods=3)
    assert abs(found[2e6]) == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("broken", ["nan", "short", "falling", "mismatched", "off grid", "too many periods", "no frequency"])
def test_garbled_records_raise(broken):
    i_signal, q_signal = complex_tone(2e6, 0.1)
    time, frequencies, periods = TIME, (2e6,), None
    if broken == "nan":
        i_signal = i_signal.copy()
        i_signal[500] = np.nan
    elif broken == "short":
        time, i_signal, q_signal = time[:4], i_signal[:4], q_signal[:4]
    elif broken == "falling":
        time = time[::-1]
    elif broken == "mismatched":
        q_signal = q_signal[:-3]
    elif broken == "off grid":
        frequencies = (2.5e6,)
    elif broken == "too many periods":
        periods = 7
    else:
        frequencies = ()
    with pytest.raises(measure.MeasurementError):
        measure.complex_tones(time, i_signal, q_signal, frequencies, periods=periods)


def test_iip3_of_a_cubic_matches_closed_form():
    # for y = a1 x + a3 x^3 on each path, the product at 2 f1 - f2 is 3/4 a3 A^3, so IIP3 is sqrt(4 a1 / (3 |a3|))
    linear, cubic = 10.0, -2000.0
    levels = np.array([-50.0, -46.0, -42.0])
    products = []
    for level in levels:
        found = measure.complex_tones(TIME, *cubic_outputs(10 ** (level / 20), linear, cubic), (PRODUCT, -PRODUCT))
        assert abs(found[-PRODUCT]) < 1e-9 * abs(found[PRODUCT])
        products.append(20 * math.log10(abs(found[PRODUCT]) / linear))
    expected = 20 * math.log10(math.sqrt(4 * linear / (3 * abs(cubic))))
    assert expected == pytest.approx(-21.76, abs=0.01)
    assert measure.iip3_dbv(levels, products) == pytest.approx(expected, abs=0.01)


def test_iip3_sees_a_factor_of_two_in_the_cubic_term():
    levels = np.array([-50.0, -45.0])
    products = 3 * levels + 40.0
    assert measure.iip3_dbv(levels, products) == pytest.approx(-20.0, abs=1e-9)
    assert measure.iip3_dbv(levels, products + 20 * math.log10(2)) == pytest.approx(-20.0 - 3.01, abs=0.01)


def test_iip3_refuses_points_off_slope_three():
    levels = np.array([-30.0, -25.0, -20.0])
    compressed = np.array([-50.0, -35.0, -25.0])
    with pytest.raises(measure.MeasurementError):
        measure.iip3_dbv(levels, compressed)
    with pytest.raises(measure.MeasurementError):
        measure.iip3_dbv(levels, levels - 20)


@pytest.mark.parametrize("broken", ["nan", "one point", "mismatched", "falling"])
def test_garbled_levels_raise(broken):
    levels, products = np.array([-50.0, -46.0, -42.0]), np.array([-110.0, -98.0, -86.0])
    if broken == "nan":
        products[1] = np.nan
    elif broken == "one point":
        levels, products = levels[:1], products[:1]
    elif broken == "mismatched":
        products = products[:2]
    else:
        levels, products = levels[::-1], products[::-1]
    with pytest.raises(measure.MeasurementError):
        measure.iip3_dbv(levels, products)
