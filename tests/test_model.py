import math

import numpy as np
import pytest

from ragtune import ideal, measure, model, records, trim

SWEEP = np.geomspace(0.5e6, 5e6, 2001)


def matched(g, b, c, a=1.0):
    return model.TwoPort(np.array([[g, b], [-b, g]]), c * np.eye(2), a * np.eye(2), np.zeros((2, 2)))


def section(pole_hz, half_bandwidth_hz, gain=1.0):
    c = 1e-12
    return matched(2 * math.pi * c * half_bandwidth_hz, 2 * math.pi * c * pole_hz, c, gain * 2 * math.pi * c)


def test_matched_two_port_is_a_complex_pole():
    two_port = section(2e6, 0.5e6)
    pole = two_port.poles_hz()[0]
    assert pole.real == pytest.approx(-0.5e6, rel=1e-9)
    assert pole.imag == pytest.approx(2e6, rel=1e-9)
    transfer = two_port.transfer(SWEEP)
    expected = 1 / (1j * SWEEP - pole)
    assert np.allclose(measure.positive(transfer[:, 0, 0], transfer[:, 0, 1]), expected, rtol=1e-9)
    assert measure.centre_frequency(SWEEP, transfer[:, 0, 0], transfer[:, 0, 1]) == pytest.approx(2e6, rel=1e-4)


def test_swapped_cross_terms_pass_the_image():
    two_port = section(2e6, 0.5e6)
    two_port.conductance = two_port.conductance.T
    transfer = two_port.transfer(SWEEP)
    assert measure.centre_frequency(SWEEP, transfer[:, 0, 0], transfer[:, 0, 1]) == pytest.approx(-2e6, rel=1e-4)


def test_butterworth_from_two_sections():
    # the ideal response's poles at 2 MHz -/+ 0.354 MHz, each 0.354 MHz wide
    half = 0.5e6 / math.sqrt(2)
    butterworth = model.Filter(model.TwoPort(np.zeros((2, 2)), np.zeros((2, 2))),
                               section(2e6 - half, half), section(2e6 + half, half), source_ohms=0.0)
    transfer = butterworth.transfer(SWEEP)
    h_ii, h_qi = ideal.i_path(SWEEP)
    scale = transfer[SWEEP.size // 2, 0, 0] / h_ii[SWEEP.size // 2]
    assert np.allclose(transfer[:, 0, 0], scale * h_ii, rtol=1e-6)
    assert np.allclose(transfer[:, 0, 1], scale * h_qi, rtol=1e-6)
    worst, each = model.image_rejection_db(SWEEP, transfer)
    assert worst == pytest.approx(36.12, abs=0.05)
    assert each[0] == pytest.approx(each[1], abs=1e-6)


def test_source_resistance_halves_the_gain():
    source = model.TwoPort(np.eye(2) / 1e3, np.zeros((2, 2)))
    plain = model.Filter(model.TwoPort(np.zeros((2, 2)), np.zeros((2, 2))), section(2e6, 0.5e6), section(2e6, 0.5e6), 1e3)
    loaded = model.Filter(source, plain.low, plain.high, 1e3)
    ratio = np.abs(loaded.transfer(SWEEP)[:, 0, 0] / plain.transfer(SWEEP)[:, 0, 0])
    assert np.allclose(ratio, 0.5)


def test_image_rejection_takes_the_worse_output_in_either_order():
    two_port = section(2e6, 0.5e6)
    # a gain error on the Q input leaks the image into both outputs, unequally
    two_port.gain = np.diag([1.0, 0.9]) * two_port.gain
    transfer = two_port.transfer(SWEEP)
    worst, each = model.image_rejection_db(SWEEP, transfer)
    swapped = transfer[:, ::-1, :]
    assert worst == min(each)
    assert each[0] != pytest.approx(each[1], abs=0.01)
    assert model.image_rejection_db(SWEEP, swapped)[0] == pytest.approx(worst, abs=1e-9)


def test_fit_recovers_conductance_and_capacitance():
    conductance = np.array([[1e-5, 4e-5], [-3.9e-5, 1.1e-5]])
    capacitance = np.array([[3e-12, 1e-14], [0, 3.1e-12]])
    matrices = conductance + 2j * np.pi * SWEEP[:, None, None] * capacitance
    found = model.fit(SWEEP, matrices)
    assert np.allclose(found[0], conductance, rtol=1e-9)
    assert np.allclose(found[1], capacitance, rtol=1e-9, atol=1e-20)


def test_fit_fails_on_a_short_band_or_a_garbled_matrix():
    matrices = np.ones((SWEEP.size, 2, 2), dtype=complex)
    with pytest.raises(measure.MeasurementError):
        model.fit(SWEEP, matrices, band=(7e6, 8e6))
    matrices[5, 0, 1] = np.nan
    with pytest.raises(measure.MeasurementError):
        model.fit(SWEEP, matrices)
    with pytest.raises(measure.MeasurementError):
        model.fit(SWEEP, matrices[:, :1, :])


def test_through_solves_for_the_transfer():
    rng = np.random.default_rng(3)
    transfer = rng.normal(size=(4, 2, 2)) + 1j * rng.normal(size=(4, 2, 2))
    drive = rng.normal(size=(4, 2, 2)) + 1j * rng.normal(size=(4, 2, 2))
    assert np.allclose(model.through(None, transfer @ drive, drive), transfer)


def test_ring_period_from_the_replica_pole():
    # a growing replica, real part positive, rings at its imaginary part
    replica = matched(-0.2e-6, 2 * math.pi * 1e-12 * 2.5e6, 1e-12)
    assert model.ring_period_s(replica) == pytest.approx(0.4e-6, rel=1e-9)
    replica = matched(-0.2e-6, 2 * math.pi * 1e-12 * 1.25e6, 1e-12)
    assert model.ring_period_s(replica) == pytest.approx(0.8e-6, rel=1e-9)


def test_ring_period_fails_without_a_complex_pole():
    with pytest.raises(measure.MeasurementError):
        model.ring_period_s(matched(1e-6, 0.0, 1e-12))


def test_count_of_a_2_mhz_ring_is_the_target():
    assert model.count(0.5e-6) == pytest.approx(trim.TARGET)
    assert model.count(1.0e-6) == pytest.approx(2 * trim.TARGET)


@pytest.mark.parametrize("answer", [0, 1, 17, 30, 31])
def test_rule_finds_the_code_that_rings_nearest_2_mhz(answer):
    # ring frequency rising 2% a code, 2 MHz a quarter of a code above the answer
    periods = {code: 0.5e-6 * 1.02 ** (answer + 0.25 - code) for code in model.CODES}
    assert model.rule(periods)[0] == answer


def test_rule_stops_at_the_ends_of_the_dac():
    assert model.rule({code: 0.2e-6 for code in model.CODES})[0] == 0
    assert model.rule({code: 2e-6 for code in model.CODES})[0] == 31


def test_channel_of_the_ideal_filter():
    h_ii, h_qi = ideal.i_path(SWEEP)
    transfer = np.stack([np.stack([h_ii, h_qi], -1), np.stack([-h_qi, h_ii], -1)], 1)
    gain, rejection = records.over_channel(SWEEP, transfer)
    assert gain.max() == pytest.approx(0.0, abs=0.01)
    assert gain[0] == pytest.approx(-3.01, abs=0.02)
    assert gain[-1] == pytest.approx(-3.01, abs=0.02)
    assert rejection[10] == pytest.approx(36.12, abs=0.05)


def test_channel_takes_the_worse_output():
    h_ii, h_qi = ideal.i_path(SWEEP)
    good = np.stack([np.stack([h_ii, h_qi], -1), np.stack([-h_qi, h_ii], -1)], 1)
    leaky = good.copy()
    leaky[:, 1, 0] *= 1.1
    _, clean = records.over_channel(SWEEP, good)
    for transfer in (leaky, leaky[:, ::-1, ::-1] * np.array([[1, -1], [-1, 1]])):
        _, rejection = records.over_channel(SWEEP, transfer)
        assert np.all(rejection < clean - 5)


def test_channel_fails_on_a_garbled_transfer():
    h_ii, h_qi = ideal.i_path(SWEEP)
    transfer = np.stack([np.stack([h_ii, h_qi], -1), np.stack([-h_qi, h_ii], -1)], 1)
    with pytest.raises(measure.MeasurementError):
        records.over_channel(SWEEP[:100], transfer[:100])
    transfer[3, 0, 0] = np.inf
    with pytest.raises(measure.MeasurementError):
        records.over_channel(SWEEP, transfer)
