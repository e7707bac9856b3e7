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


def fake_ring(monkeypatch, tmp_path, frequency):
    """measure() on a square wave of the given frequency in place of ngspice; returns the stop times asked for."""
    from model import edges, sim

    stops = []

    def run(setting, name, body):
        stops.append(float(body.split(".tran ")[1].split()[1]))

    def read_table(path, columns):
        time = np.linspace(0, stops[-1], 40001)
        # the ring runs from the start, its first rise a quarter period in
        phase = time * frequency - 0.25
        return time, (np.where((phase > 0) & (phase % 1 < 0.5), 1.2, 0.0),)

    monkeypatch.setattr(sim, "run", run)
    monkeypatch.setattr(sim, "worker", lambda setting, name: setting)
    monkeypatch.setattr(sim, "local_copy", lambda setting, name: tmp_path / name)
    monkeypatch.setattr(edges, "read_table", read_table)
    setting = sim.Setting("typ_1p20V_27C", 1.2, 1.2, 27, "", "", tmp_path, {})
    return setting, stops


def test_a_ring_as_fast_as_guessed_is_timed_in_one_run(monkeypatch, tmp_path):
    setting, stops = fake_ring(monkeypatch, tmp_path, 2.8e6)
    point = oscillator.measure(setting, 100e-9)
    assert point.frequency == pytest.approx(2.8e6, rel=1e-3)
    assert point.duty == pytest.approx(0.5, abs=0.02)
    assert len(stops) == 1


def test_a_ring_at_half_the_guess_is_timed_from_its_own_edges(monkeypatch, tmp_path):
    setting, stops = fake_ring(monkeypatch, tmp_path, 1.4e6)
    point = oscillator.measure(setting, 100e-9)
    assert point.frequency == pytest.approx(1.4e6, rel=1e-3)
    assert len(stops) == 2


def test_a_ring_that_never_starts_fails(monkeypatch, tmp_path):
    setting, stops = fake_ring(monkeypatch, tmp_path, 1e3)
    with pytest.raises(Exception, match="too few"):
        oscillator.measure(setting, 100e-9)
    assert len(stops) == 3
