import math

import numpy as np
import pytest

from ragtune import measure, model

SPAN = np.array([0.12, 0.03, 0.12, 0.03])
PAIR_SPAN = 0.1


def linear_load(conductance):
    """A load polynomial fitted to currents that are linear in the node voltages."""
    points = (np.random.default_rng(7).random((2000, 4)) * 2 - 1) * SPAN
    nodes = np.linalg.solve(model.COORDINATES, points.T).T
    return model.fit_load(points, nodes @ conductance.T, SPAN)


def pair(transconductance, cubic):
    """A pair whose current into ip and qp is -(gm u + a3 u^3)/2 and into in and qn the opposite."""
    time = np.linspace(0, 3e-6, 3001)
    drive = PAIR_SPAN * np.column_stack([np.cos(2 * math.pi * 5e6 * time), np.sin(2 * math.pi * 5e6 * time)])
    current = (transconductance * drive + cubic * drive ** 3) / 2
    # the forcing sources carry the opposite of what the pair drives into each node
    injected = np.column_stack([current[:, 0], -current[:, 0], current[:, 1], -current[:, 1]])
    return model.fit_pair(time, drive, injected, PAIR_SPAN, 5e6)


def section(across, real, common, imaginary, transconductance, cubic=0.0):
    capacitance = np.array([[across + 5e-12, -across, 0, 0], [-across, across + 5e-12, 0, 0],
                            [0, 0, across + 5e-12, -across], [0, 0, -across, across + 5e-12]])
    # each M_IM gate: ip's on qp, in's on qn, qp's on in, qn's on ip
    conductance = np.array([[real, common, imaginary, 0], [common, real, 0, imaginary],
                            [0, imaginary, real, common], [imaginary, 0, common, real]])
    pair_static, pair_slope = pair(transconductance, cubic)
    return model.Section(capacitance, conductance, linear_load(conductance), pair_static, pair_slope, SPAN, PAIR_SPAN)


def cascade(cubic=0.0):
    return model.Cascade(section(10e-12, 480e-6, 400e-6, 360e-6, 440e-6, cubic), section(3e-12, 120e-6, 100e-6, 120e-6, 100e-6))


def output_tones(chain, tones, frequencies):
    time, state = chain.run(tones, 2e-6, 6e-6, 4e-6)
    output = model.DIFFERENTIAL @ state[4:]
    return measure.complex_tones(time, output[0], output[1], frequencies)


def test_polynomial_fit_reads_back_its_gradient():
    points = (np.random.default_rng(3).random((1500, 4)) * 2 - 1) * SPAN
    values = np.column_stack([2 * points[:, 0] - 3 * points[:, 2] + 40 * points[:, 1] ** 3, 5 * points[:, 3]])
    fitted = model.Polynomial.fit(points, values, SPAN, 3)
    assert fitted.gradient() == pytest.approx(np.array([[2, 0, -3, 0], [0, 0, 0, 5]]), abs=1e-9)
    assert fitted(points[:5]) == pytest.approx(values[:5], abs=1e-12)


def test_admittance_fit_separates_conductance_and_capacitance():
    frequency = np.linspace(1e6, 1e7, 10)
    conductance = np.diag([1e-4, 2e-4, 3e-4, 4e-4]) + 1e-5
    capacitance = np.diag([1e-12, 2e-12, 3e-12, 4e-12]) - 1e-13
    admittance = conductance[..., None] + 2j * math.pi * frequency * capacitance[..., None]
    found = model.fit_admittance(frequency, admittance)
    assert found[0] == pytest.approx(conductance, rel=1e-12)
    assert found[1] == pytest.approx(capacitance, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.fit_admittance(frequency, admittance[:3])
    admittance[1, 1, 4] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_admittance(frequency, admittance)


def test_run_of_a_linear_cascade_matches_its_gain():
    chain = cascade()
    found = output_tones(chain, model.complex_tones_input(1e-3, (2e6,)), (2e6, -2e6))
    assert abs(found[2e6]) / 1e-3 == pytest.approx(abs(chain.gain(2e6)), rel=1e-5)
    assert abs(found[-2e6]) < 1e-6 * abs(found[2e6])
    # the passband lies at +f, and I and Q swapped put it at -f
    assert abs(chain.gain(2e6)) > 10 * abs(chain.gain(-2e6))


def test_cubic_pair_gives_the_closed_form_iip3():
    # a cubic at the input pair alone, u' = gm u + a3 u^3, has IIP3 = sqrt(4 gm / (3 |a3|)) whatever follows it
    transconductance, cubic = 440e-6, -0.1
    chain = cascade(cubic)
    gain = abs(chain.gain(2e6))
    levels = np.array([-44.0, -40.0, -36.0])
    products = []
    for level in levels:
        found = output_tones(chain, model.complex_tones_input(10 ** (level / 20), (5e6, 8e6)), (2e6,))
        products.append(20 * math.log10(abs(found[2e6]) / gain))
    expected = 20 * math.log10(math.sqrt(4 * transconductance / (3 * abs(cubic))))
    assert measure.iip3_dbv(levels, products) == pytest.approx(expected, abs=0.05)


def test_run_outside_the_fitted_span_raises():
    with pytest.raises(model.ModelError):
        cascade().run(model.complex_tones_input(0.2, (5e6, 8e6)), 2e-6, 1e-6, 1e-6)
