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
