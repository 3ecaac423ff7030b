import math

import numpy as np
import pytest

from ragtune import calibrate, ideal, measure, trim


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


def complex_tone_records(tones, centre=2e6, swap=False, step=5e-9, stop=58.5e-6):
    """Sources and outputs of the ideal complex bandpass, fed complex tones of 0.25 mV per path.

    tones lists (signed frequency, start, stop) of each tone; the time points are uneven, as a solver's are.
    """
    rng = np.random.default_rng(7)
    time = np.cumsum(step * (0.5 + rng.random(int(stop / step * 1.1))))
    time = time[time <= stop]
    source = np.zeros(time.size, dtype=complex)
    output = np.zeros(time.size, dtype=complex)
    for frequency, start, end in tones:
        on = (time >= start) & (time < end)
        tone = 0.25e-3 * np.exp(2j * math.pi * frequency * time) * on
        source += tone
        output += ideal.complex_response([frequency], centre=centre)[0] * tone
    source_i, source_q = source.real, source.imag
    if swap:
        source_i, source_q = source_q, source_i
    return time, output.real, source_i, output.imag, source_q


def bench_tones(centre=2e6, swap=False):
    return complex_tone_records([(1.5e6, 48e-6, 60e-6), (2.5e6, 48e-6, 60e-6), (2e6, 0, 53.125e-6), (-2e6, 53.125e-6, 60e-6)],
                                centre=centre, swap=swap)


def test_response_of_the_ideal_filter():
    centre, rejection = calibrate.response(*bench_tones())
    wanted, image = ideal.complex_response([2e6, -2e6])
    expected = 20 * math.log10(abs(wanted) / abs(image))
    assert centre == pytest.approx(2.0e6, abs=2e3)
    assert rejection == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(36.1, abs=0.1)


@pytest.mark.parametrize("shifted", [1.9e6, 2.1e6, 1.6e6])
def test_centre_follows_the_filter(shifted):
    centre, _ = calibrate.response(*bench_tones(centre=shifted))
    assert centre == pytest.approx(shifted, abs=2e3)


def test_fitted_poles_of_the_ideal_filter():
    frequencies = (1.5e6, 2e6, 2.5e6)
    poles, _ = calibrate.fitted_poles(dict(zip(frequencies, ideal.complex_response(frequencies))))
    assert [pole.imag for pole in poles] == pytest.approx([1.646e6, 2.354e6], abs=1e3)
    assert [pole.real for pole in poles] == pytest.approx([-0.354e6, -0.354e6], abs=1e3)


def test_swapping_i_and_q_flips_centre_and_image():
    centre, rejection = calibrate.response(*bench_tones(swap=True))
    assert centre == pytest.approx(-2.0e6, abs=2e3)
    assert rejection == pytest.approx(-36.1, abs=0.1)


def test_image_rejection_takes_the_worse_output_in_both_orders():
    assert calibrate.image_rejection_db((10, 10), (0.1, 0.2)) == pytest.approx(20 * math.log10(50))
    assert calibrate.image_rejection_db((10, 10), (0.2, 0.1)) == pytest.approx(20 * math.log10(50))


def test_a_tone_that_is_not_complex_fails():
    time, out_i, source_i, out_q, source_q = bench_tones()
    with pytest.raises(measure.MeasurementError):
        calibrate.response(time, out_i, source_i, out_q, source_i)


def test_a_record_short_of_the_image_window_fails():
    time, *records = bench_tones()
    keep = time < 57e-6
    with pytest.raises(measure.MeasurementError):
        calibrate.response(time[keep], *(record[keep] for record in records))


def test_a_record_of_two_vectors_fails(tmp_path):
    time = np.linspace(0, 58e-6, 5801)
    write(tmp_path / "tone.data", time, np.sin(time), np.cos(time))
    time, columns = calibrate.read_wrdata(tmp_path / "tone.data")
    with pytest.raises(ValueError):
        _, (_, _, _, _) = time, columns


def test_the_tone_is_fitted_over_exactly_eight_periods():
    # a tone that starts half a microsecond into the window, with no time point near either end of it:
    # eight periods read 7/8 of its amplitude, and the seven whole periods between the points would read all of it
    inside = np.linspace(44.002e-6, 47.998e-6, 4000)
    time = np.concatenate([np.linspace(40e-6, 43.99e-6, 400), inside, np.linspace(48.01e-6, 50e-6, 200)])
    tone = np.where(time >= 44.5e-6, np.sin(2 * math.pi * 2e6 * time), 0.0)
    given = np.sin(2 * math.pi * 2e6 * time)
    assert calibrate.tone_gain_db(time, tone, given) == pytest.approx(20 * math.log10(7 / 8), abs=0.02)


def test_tones_of_other_frequencies_do_not_leak():
    time = np.sort(np.random.default_rng(3).uniform(43e-6, 49e-6, 20000))
    blocker = 30 * np.sin(2 * math.pi * 1.5e6 * time) + 30 * np.sin(2 * math.pi * 2.5e6 * time)
    tone = np.sin(2 * math.pi * 2e6 * time)
    assert calibrate.tone_gain_db(time, tone + blocker, tone) == pytest.approx(0, abs=0.01)


def test_a_window_of_broken_periods_fails():
    time = np.linspace(40e-6, 50e-6, 10001)
    with pytest.raises(measure.MeasurementError):
        calibrate.phasors(time, np.sin(time), [1.7e6], 44e-6, 48e-6)


def test_equal_printed_times_outside_the_window_are_passed_over():
    # three points of a solver's crunch that wrdata printed as one time, long before the window
    time = np.linspace(30e-6, 50e-6, 20001)
    time = np.concatenate([time[:689], [time[689]] * 2, time[689:]])
    tone = np.sin(2 * math.pi * 2e6 * time)
    assert calibrate.tone_gain_db(time, 2 * tone, tone) == pytest.approx(20 * math.log10(2), abs=0.01)


def test_equal_times_inside_the_window_fail():
    time = np.linspace(30e-6, 50e-6, 20001)
    time = np.concatenate([time[:15000], [time[15000]], time[15000:]])
    tone = np.sin(2 * math.pi * 2e6 * time)
    with pytest.raises(measure.MeasurementError):
        calibrate.tone_gain_db(time, tone, tone)


def test_rule_code_reads_the_last_search_after_a_restart():
    def counts(code):
        return round(128 * ((18 + 12) / (18 + code)) ** 0.9)

    found = [(16, trim.SATURATED), (16, trim.SATURATED)] + [(code, counts(code)) for code in (16, 8, 12, 14, 13)]
    assert calibrate.last_search(found) == found[2:]
    assert calibrate.rule_code(calibrate.last_search(found)) == 12
    with pytest.raises(measure.MeasurementError):
        calibrate.last_search([(8, 130), (12, 120)])


def test_code_at_reads_the_bits_at_a_time():
    time = np.linspace(0, 10e-6, 101)
    bits = [np.where(time < 5e-6, 1.8 * bit, 1.8 * other) for bit, other in zip((1, 0, 1, 0, 0), (0, 1, 0, 0, 1))]
    assert calibrate.code_at(time, bits, 2e-6) == 5
    assert calibrate.code_at(time, bits, 9e-6) == 18
    with pytest.raises(measure.MeasurementError):
        calibrate.code_at(time, bits, 11e-6)
    with pytest.raises(measure.MeasurementError):
        calibrate.code_at(time, [np.zeros_like(time)] * 5, 2e-6)
