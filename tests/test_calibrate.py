import math

import numpy as np
import pytest

from ragtune import calibrate, measure


def write(path, time, *columns):
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table)


def test_gain_of_a_known_tone(tmp_path):
    time = np.linspace(0, 48e-6, 48001)
    source = 0.5e-3 * np.sin(2 * math.pi * 2e6 * time)
    output = 0.6 + 28e-3 * np.sin(2 * math.pi * 2e6 * time - 1.0)
    write(tmp_path / "tone.data", time, output, source)
    time, (output, source) = calibrate.read_wrdata(tmp_path / "tone.data")
    assert calibrate.tone_gain_db(time, output, source) == pytest.approx(20 * math.log10(56), abs=0.01)


def test_gain_sees_a_factor_of_two(tmp_path):
    time = np.linspace(0, 48e-6, 48001)
    source = 0.5e-3 * np.sin(2 * math.pi * 2e6 * time)
    assert calibrate.tone_gain_db(time, 2 * source, source) == pytest.approx(6.02, abs=0.01)


def test_short_record_raises():
    time = np.linspace(0, 40e-6, 4001)
    tone = np.sin(2 * math.pi * 2e6 * time)
    with pytest.raises(measure.MeasurementError):
        calibrate.tone_gain_db(time, tone, tone)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "garbage here\n", "0 1 0\n1 2 1\n"])
def test_garbled_record_raises(tmp_path, text):
    (tmp_path / "tone.data").write_text(text)
    with pytest.raises(measure.MeasurementError):
        calibrate.read_wrdata(tmp_path / "tone.data")


def test_missing_record_raises(tmp_path):
    with pytest.raises(measure.MeasurementError):
        calibrate.read_wrdata(tmp_path / "tone.data")


def test_rule_code_from_the_trials_of_a_replica():
    def counts(code):
        return round(128 * ((18 + 12) / (18 + code)) ** 0.9)

    found = [(code, counts(code)) for code in (16, 8, 12, 14, 13)]
    assert calibrate.rule_code(found) == 12


def test_rule_code_sees_a_wrong_path():
    # a controller that kept bit 3 of a fast replica never tried 4; the fit still puts the answer near 5
    def counts(code):
        return round(128 * ((18 + 5) / (18 + code)) ** 0.9)

    found = [(code, counts(code)) for code in (16, 8, 12, 10, 9)]
    assert calibrate.rule_code(found) in (4, 5, 6)


def test_trials_are_timed_at_the_replica_output():
    step = 2e-9
    time = np.arange(0, 14e-6, step)
    release = 1.0e-6
    clamp = np.where((time < release) | (time > 7e-6), 1.8, 0.0)
    replica = np.where(time > release, 0.008 * np.sin(2 * math.pi * 2e6 * (time - release) + 0.5), 0.008)
    bits = [np.full_like(time, 1.8 * bit) for bit in (0, 0, 1, 1, 0)]
    found = calibrate.trials(time, clamp, replica, bits)
    assert found[0][0] == 12
    assert found[0][1] == pytest.approx(128, abs=1)
