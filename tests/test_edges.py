"""Measurement code: edge crossings, frequency and duty, window counts and their prediction."""

import numpy as np
import pytest

from model import edges


def square(frequency, duty, stop, start=0.0, step=1e-9, high=1.2):
    """A square wave with 1 ns ramps, high first for duty of each period from start."""
    time = np.arange(0.0, stop, step)
    phase = ((time - start) * frequency) % 1.0
    volts = np.where(phase < duty, high, 0.0)
    volts[time < start] = 0.0
    return time, volts


def test_crossings_of_a_known_square_wave():
    time, volts = square(2e6, 0.5, 5e-6, start=0.1e-6)
    rising, falling = edges.crossings(time, volts, 0.6)
    assert rising.size == 10 and falling.size == 10
    assert rising[0] == pytest.approx(0.1e-6, abs=1.1e-9)
    assert falling[0] == pytest.approx(0.35e-6, abs=1.1e-9)


def test_rising_and_falling_are_not_swapped():
    time, volts = square(1e6, 0.25, 3e-6, start=0.2e-6)
    rising, falling = edges.crossings(time, volts, 0.6)
    assert np.all(falling - rising[: falling.size] == pytest.approx(0.25e-6, abs=2e-9))


def test_frequency_and_duty_catch_a_factor_of_two_and_the_sense_of_duty():
    time, volts = square(2.9e6, 0.3, 12e-6, start=0.05e-6)
    rising, falling = edges.crossings(time, volts, 0.6)
    frequency, duty = edges.frequency_and_duty(rising, falling, periods=20, skip=2)
    assert frequency == pytest.approx(2.9e6, rel=2e-3)
    assert duty == pytest.approx(0.3, abs=0.01)
    inverted = edges.frequency_and_duty(*edges.crossings(time, 1.2 - volts, 0.6), periods=20, skip=2)[1]
    assert inverted == pytest.approx(0.7, abs=0.01)


def test_too_few_edges_fail():
    time, volts = square(1e6, 0.5, 3e-6)
    rising, falling = edges.crossings(time, volts, 0.6)
    with pytest.raises(edges.MeasureError):
        edges.frequency_and_duty(rising, falling, periods=20)


def test_garbled_waveforms_fail():
    with pytest.raises(edges.MeasureError):
        edges.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(edges.MeasureError):
        edges.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(edges.MeasureError):
        edges.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_window_count_is_half_open():
    assert edges.edges_in_window([1.0, 2.0, 3.0], 1.0, 3.0) == 2
    assert edges.edges_in_window([1.0, 2.0, 3.0], 0.5, 2.5) == 2
    with pytest.raises(edges.MeasureError):
        edges.edges_in_window([1.0], 2.0, 1.0)


def test_prediction_matches_floor_of_phase_at_half_duty():
    frequency, window = 2.9e6, 128 / 16e6
    for start_phase in (0.05, 0.4, 0.93):
        last = 1e-6
        start = last + start_phase / (2 * frequency)
        expected = int(np.floor(start_phase + 2 * frequency * window))
        assert edges.predicted_count(last, True, start, start + window, frequency, 0.5) == expected


def test_prediction_follows_the_level_after_the_last_edge():
    # 30 % duty: after a rising edge the next one comes 0.3 T later, after a falling edge 0.7 T later
    period = 1e-6
    after_rise = edges.predicted_count(0.0, True, 0.25e-6, 0.35e-6, 1 / period, 0.3)
    after_fall = edges.predicted_count(0.0, False, 0.25e-6, 0.35e-6, 1 / period, 0.3)
    assert (after_rise, after_fall) == (1, 0)


def test_prediction_rejects_nonsense():
    with pytest.raises(edges.MeasureError):
        edges.predicted_count(0.0, True, 1.0, 2.0, -1.0, 0.5)
    with pytest.raises(edges.MeasureError):
        edges.predicted_count(1.5, True, 1.0, 2.0, 1.0, 0.5)


def test_read_table_rejects_a_missing_or_short_file(tmp_path):
    with pytest.raises(edges.MeasureError):
        edges.read_table(tmp_path / "absent.dat", 1)
    path = tmp_path / "short.dat"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(edges.MeasureError):
        edges.read_table(path, 1)
    path.write_text("0 1\n1 garbled\n")
    with pytest.raises(edges.MeasureError):
        edges.read_table(path, 1)


def test_half_periods_inside_a_window_of_a_known_square_wave():
    time, volts = square(1e6, 0.4, 6e-6, start=0.1e-6)
    rising, falling = edges.crossings(time, volts, 0.6)
    starts, lengths, levels = edges.half_periods(rising, falling, 1.0e-6, 4.0e-6)
    # edges inside are 1.1, 1.5, 2.1, 2.5, 3.1, 3.5 us
    assert starts == pytest.approx([1.1e-6, 1.5e-6, 2.1e-6, 2.5e-6, 3.1e-6], abs=2e-9)
    assert list(levels) == [True, False, True, False, True]
    errors = edges.settling_errors(lengths, levels, 1e6, 0.4)
    assert np.max(np.abs(errors)) < 0.01
    assert edges.settling_errors([440e-9, 600e-9], [True, False], 1e6, 0.4) == pytest.approx([0.1, 0.0])


def test_half_periods_of_edges_that_do_not_alternate_fail():
    with pytest.raises(edges.MeasureError):
        edges.half_periods([1e-6, 2e-6], [2.5e-6], 0.0, 3e-6)
    with pytest.raises(edges.MeasureError):
        edges.half_periods([1e-6], [1.5e-6], 2e-6, 3e-6)
    with pytest.raises(edges.MeasureError):
        edges.settling_errors([1e-6], [True], 0.0, 0.5)
