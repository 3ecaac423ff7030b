"""The ideal complex bandpass: a second-order Butterworth lowpass shifted to the centre frequency."""

import numpy as np
from scipy import signal

CENTRE = 2e6
BANDWIDTH = 1e6


def complex_response(frequency, centre=CENTRE, bandwidth=BANDWIDTH):
    """H_c at each frequency, which may be negative."""
    zeros, poles, gain = signal.butter(2, 2 * np.pi * bandwidth / 2, analog=True, output="zpk")
    _, response = signal.freqs_zpk(zeros, poles, gain, 2 * np.pi * (np.asarray(frequency, dtype=float) - centre))
    return response


def i_path(frequency, centre=CENTRE, bandwidth=BANDWIDTH):
    """(H_II, H_QI) of a real I/Q circuit that realises the complex response."""
    frequency = np.asarray(frequency, dtype=float)
    plus = complex_response(frequency, centre, bandwidth)
    minus = np.conj(complex_response(-frequency, centre, bandwidth))
    return (plus + minus) / 2, -(plus - minus) / 2j
