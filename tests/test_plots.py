import pytest

from ragtune import measure, plots


def test_calibration_trace_without_records_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        plots.calibration(tmp_path, tmp_path)
    assert not (tmp_path / "calibration_tt.png").exists()


def test_calibration_trace_with_a_garbled_record_fails(tmp_path):
    folder = tmp_path / "spec" / "calibrate" / "tt"
    folder.mkdir(parents=True)
    (folder / "trials.data").write_text("0 0 0\n1 1 1\n")
    (folder / "tone.data").write_text("")
    with pytest.raises(measure.MeasurementError):
        plots.calibration(tmp_path, tmp_path)
