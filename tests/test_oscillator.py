"""Line fit and interpolation of the frequency-current curve."""

import numpy as np
import pytest

from model import oscillator


def test_straight_line_has_no_deviation():
    currents = np.linspace(2e-9, 100e-9, 12)
    assert oscillator.line_deviation(currents, 1e5 + 2.8e13 * currents) == pytest.approx(0, abs=1e-12)


def test_known_bow_is_measured_in_share_of_full_scale():
    currents = np.array([0.0, 50e-9, 100e-9])
    bowed = 2.8e13 * currents + np.array([0.0, 2.8e4, 0.0])
    # the least-squares line passes 2/3 of the bow below the middle point and 1/3 above the ends
    assert oscillator.line_deviation(currents, bowed) == pytest.approx(2 / 3 * 2.8e4 / 2.8e6, rel=1e-6)


def test_bow_of_either_sign_gives_the_same_figure():
    currents = np.linspace(2e-9, 100e-9, 12)
    line = 2.8e13 * currents
    bow = 3e3 * np.sin(np.pi * (currents - 2e-9) / 98e-9)
    assert oscillator.line_deviation(currents, line + bow) == pytest.approx(oscillator.line_deviation(currents, line - bow))


def test_falling_or_short_curves_fail():
    with pytest.raises(ValueError):
        oscillator.line_deviation([1e-9, 2e-9, 3e-9], [3.0, 2.0, 1.0])
    with pytest.raises(ValueError):
        oscillator.line_deviation([1e-9, 2e-9], [1.0, 2.0])
    with pytest.raises(ValueError):
        oscillator.line_deviation([1e-9, 2e-9, 3e-9], [1.0, np.nan, 3.0])


def test_interpolation_passes_the_points_and_needs_a_rising_grid():
    points = [oscillator.Point(i * 1e-9, 1e5 + 2.8e13 * i * 1e-9, 0.5) for i in (10, 40, 60, 90)]
    assert oscillator.interpolate(points, 50e-9) == pytest.approx(1e5 + 2.8e13 * 50e-9, rel=1e-9)
    with pytest.raises(ValueError):
        oscillator.interpolate(points[::-1], 50e-9)
