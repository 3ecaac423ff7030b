import math

import numpy as np
import pytest

from ragtune import ideal, measure

SWEEP = np.geomspace(0.5e6, 5e6, 2001)


@pytest.fixture
def butterworth():
    h_ii, h_qi = ideal.i_path(SWEEP)
    return SWEEP, h_ii, h_qi


def test_centre_of_ideal(butterworth):
    assert measure.centre_frequency(*butterworth) == pytest.approx(2.0e6, abs=2e3)


def test_edges_of_ideal(butterworth):
    frequency, h_ii, h_qi = butterworth
    low, high = measure.edges(frequency, measure.positive(h_ii, h_qi))
    assert low == pytest.approx(1.5e6, abs=3e3)
    assert high == pytest.approx(2.5e6, abs=3e3)


def test_edges_sit_3db_down(butterworth):
    frequency, h_ii, h_qi = butterworth
    wanted = measure.positive(h_ii, h_qi)
    middle = measure._magnitude_at(frequency, wanted, 2e6)
    for where in (1.5e6, 2.5e6):
        ratio = 20 * math.log10(measure._magnitude_at(frequency, wanted, where) / middle)
        assert ratio == pytest.approx(-3.01, abs=0.02)


def test_image_rejection_of_ideal(butterworth):
    assert measure.image_rejection_db(*butterworth) == pytest.approx(36.12, abs=0.05)


def test_gain_of_ideal_is_unity(butterworth):
    assert measure.gain_db(*butterworth) == pytest.approx(0.0, abs=0.01)


def test_swapping_i_and_q_flips_signs(butterworth):
    # exchanging the I and Q paths at input and output negates H_QI
    frequency, h_ii, h_qi = butterworth
    assert measure.image_rejection_db(frequency, h_ii, -h_qi) == pytest.approx(-36.12, abs=0.05)
    assert measure.centre_frequency(frequency, h_ii, -h_qi) == pytest.approx(-2.0e6, abs=2e3)


def test_factor_of_two_in_frequency_is_seen():
    h_ii, h_qi = ideal.i_path(SWEEP, centre=1e6, bandwidth=0.5e6)
    assert measure.centre_frequency(SWEEP, h_ii, h_qi) == pytest.approx(1.0e6, abs=2e3)


def test_factor_of_two_in_gain_is_seen(butterworth):
    frequency, h_ii, h_qi = butterworth
    assert measure.gain_db(frequency, 2 * h_ii, 2 * h_qi) == pytest.approx(6.02, abs=0.01)


def test_noise_referral_reads_back_source():
    # equal, uncorrelated resistor noise at the I and Q inputs of the noiseless ideal filter
    resistance, kelvin = 1e3, 300.0
    source = measure.resistor_noise(resistance, kelvin)
    h_ii, h_qi = ideal.i_path(np.array([2e6]))
    output = source * math.sqrt(abs(h_ii[0]) ** 2 + abs(h_qi[0]) ** 2)
    assert measure.input_noise(output, h_ii[0], h_qi[0]) == pytest.approx(source, rel=1e-9)
    assert source == pytest.approx(4.07e-9, rel=0.01)


def test_noise_referral_is_not_half_gain():
    # dividing by |H| alone would read 1/sqrt(2) of the source
    h_ii, h_qi = ideal.i_path(np.array([2e6]))
    wanted = abs(measure.positive(h_ii, h_qi)[0])
    assert math.hypot(abs(h_ii[0]), abs(h_qi[0])) == pytest.approx(wanted / math.sqrt(2), rel=0.01)


def test_loop_gain_picks_the_largest_in_both_orders():
    frequency = np.array([1e5, 1e6, 1e7])
    first = np.array([0.9, 0.2, 0.1], dtype=complex)
    flat = np.array([0.5, 0.5, 0.5], dtype=complex)
    assert measure.loop_gain(frequency, first, flat) == pytest.approx(0.45)
    assert measure.loop_gain(frequency, flat, first) == pytest.approx(0.45)
    assert measure.loop_gain(frequency, first[::-1], flat) == pytest.approx(0.45)
    assert measure.loop_gain(frequency, first, first[::-1]) == pytest.approx(0.09)


def test_pole_fit_of_one_section():
    frequency = np.linspace(1e6, 3e6, 201)
    pole = complex(-0.354e6, 1.646e6)
    response = 10 / (1j * frequency - pole)
    fitted = measure.complex_pole(frequency, response)
    assert fitted.real == pytest.approx(-0.354e6, rel=1e-6)
    assert fitted.imag == pytest.approx(1.646e6, rel=1e-6)


def test_pole_fit_sees_a_growing_ring():
    frequency = np.linspace(1e6, 3e6, 201)
    response = 10 / (1j * frequency - complex(0.02e6, 2.0e6))
    fitted = measure.complex_pole(frequency, response)
    assert fitted.real == pytest.approx(0.02e6, rel=1e-6)


def test_rising_edges():
    time = np.linspace(0, 2e-6, 20001)
    signal = np.sin(2 * math.pi * 2e6 * time - 0.5 * math.pi)
    edges = measure.rising_edges(time, signal, 0.0)
    assert np.diff(edges) == pytest.approx([0.5e-6] * (len(edges) - 1), rel=1e-4)
    assert edges[0] == pytest.approx(0.125e-6, rel=1e-3)


@pytest.mark.parametrize("broken", ["short", "nan", "falling", "missing"])
def test_garbled_sweeps_raise(butterworth, broken):
    frequency, h_ii, h_qi = butterworth
    if broken == "short":
        frequency, h_ii, h_qi = frequency[:2], h_ii[:2], h_qi[:2]
    elif broken == "nan":
        h_ii = h_ii.copy()
        h_ii[100] = np.nan
    elif broken == "falling":
        frequency = frequency[::-1]
    else:
        h_qi = h_qi[:-5]
    with pytest.raises(measure.MeasurementError):
        measure.image_rejection_db(frequency, h_ii, h_qi)
    with pytest.raises(measure.MeasurementError):
        measure.centre_frequency(frequency, h_ii, h_qi)


def test_sweep_that_misses_an_edge_raises(butterworth):
    frequency, h_ii, h_qi = butterworth
    chosen = frequency < 2.2e6
    with pytest.raises(measure.MeasurementError):
        measure.centre_frequency(frequency[chosen], h_ii[chosen], h_qi[chosen])


def test_garbled_records_raise():
    with pytest.raises(measure.MeasurementError):
        measure.input_noise(float("nan"), 1, 1)
    with pytest.raises(measure.MeasurementError):
        measure.input_noise(1e-8, 0, 0)


def test_ring_frequency_counts_after_the_skipped_periods():
    # an early edge before release and a slow first period, then a 2 MHz ring
    edges = [0.1e-6, 1.8e-6, *(2.5e-6 + 0.5e-6 * np.arange(10))]
    assert measure.ring_frequency(edges, 1.0e-6, 2, 8) == pytest.approx(2e6)
    assert measure.ring_frequency(edges[::-1], 1.0e-6, 2, 8) == pytest.approx(2e6)


@pytest.mark.parametrize("edges", [[1e-6, 2e-6, 3e-6], [], [1e-6, float("nan")] + [2e-6] * 10])
def test_ring_frequency_without_a_full_count_raises(edges):
    with pytest.raises(measure.MeasurementError):
        measure.ring_frequency(edges, 0.0, 2, 8)


def test_tracking_reads_the_ring_against_the_scaled_poles():
    # poles at 14/17 and 20/17 of 2 MHz scale back to 2 MHz each
    low, high = 2e6 * 14 / 17, 2e6 * 20 / 17
    assert measure.tracking_pct(2e6, low, high, (17, 14, 20)) == pytest.approx(0, abs=1e-9)
    assert measure.tracking_pct(2.01e6, low, high, (17, 14, 20)) == pytest.approx(0.5)
    assert measure.tracking_pct(1e6, low, high, (17, 14, 20)) == pytest.approx(-50)
    # swapping the sections' units is a different answer
    assert measure.tracking_pct(2e6, low, high, (17, 20, 14)) == pytest.approx(-6.04, abs=0.01)


@pytest.mark.parametrize("ring", [float("nan"), 0.0, -2e6, None])
def test_tracking_of_a_missing_ring_raises(ring):
    with pytest.raises((measure.MeasurementError, TypeError)):
        measure.tracking_pct(ring, 1.6e6, 2.4e6, (17, 14, 20))


def test_worst_signed_keeps_the_sign_in_either_order():
    assert measure.worst_signed([0.2, -0.45, 0.3]) == -0.45
    assert measure.worst_signed([0.3, -0.45, 0.2][::-1]) == -0.45
    assert measure.worst_signed([-0.2, 0.6]) == 0.6
    assert measure.worst_signed([0.6, -0.2]) == 0.6


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], ["x"]])
def test_worst_signed_of_garbled_values_raises(values):
    with pytest.raises((measure.MeasurementError, ValueError)):
        measure.worst_signed(values)


def ring_response(frequency, pole, extra_hz=None):
    """Response of a real second-order ring with poles at pole and its conjugate, optionally with a far real pole."""
    s = 1j * np.asarray(frequency)
    response = 3e4 * (s + 0.2e6) / ((s - pole) * (s - np.conj(pole)))
    if extra_hz:
        response = response / (1 + s / extra_hz)
    return response


@pytest.mark.parametrize("pole", [-5e3 + 2.0e6j, 9e3 + 1.9e6j, -30e3 + 1.0e6j])
def test_ring_pole_reads_a_known_ring(pole):
    frequency = np.linspace(0.94, 1.06, 301) * pole.imag
    fitted = measure.ring_pole(frequency, ring_response(frequency, pole))
    assert fitted.imag == pytest.approx(pole.imag, rel=1e-6)
    assert fitted.real == pytest.approx(pole.real, abs=10)


def test_ring_pole_keeps_the_sign_of_growth_and_decay():
    frequency = np.linspace(1.88e6, 2.12e6, 301)
    assert measure.ring_pole(frequency, ring_response(frequency, 10e3 + 2e6j)).real > 0
    assert measure.ring_pole(frequency, ring_response(frequency, -10e3 + 2e6j)).real < 0


def test_ring_pole_beside_a_far_pole():
    frequency = np.linspace(1.88e6, 2.12e6, 301)
    fitted = measure.ring_pole(frequency, ring_response(frequency, -4e3 + 2e6j, extra_hz=60e6))
    assert fitted.imag == pytest.approx(2e6, rel=2e-4)
    assert fitted.real == pytest.approx(-4e3, abs=1e3)


@pytest.mark.parametrize("broken", ["zero", "nan", "short"])
def test_ring_pole_of_a_garbled_sweep_raises(broken):
    frequency = np.linspace(1.88e6, 2.12e6, 301)
    response = ring_response(frequency, -4e3 + 2e6j)
    if broken == "zero":
        response[10] = 0
    elif broken == "nan":
        response[10] = np.nan
    else:
        frequency, response = frequency[:2], response[:2]
    with pytest.raises(measure.MeasurementError):
        measure.ring_pole(frequency, response)


def test_ring_pole_outside_the_sweep_raises():
    frequency = np.linspace(1.88e6, 2.12e6, 301)
    with pytest.raises(measure.MeasurementError):
        measure.ring_pole(frequency, ring_response(frequency, -4e3 + 3e6j))


def test_pull_reads_a_slow_ring_as_negative_in_either_order():
    assert measure.pull_pct(1.99e6, 2.0e6) == pytest.approx(-0.5)
    assert measure.pull_pct(2.0e6, 1.99e6) == pytest.approx(0.5025, abs=1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.pull_pct(2e6, 0)
    with pytest.raises(measure.MeasurementError):
        measure.pull_pct(float("nan"), 2e6)
