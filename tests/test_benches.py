"""Measurement code of the window and startup benches."""

import numpy as np
import pytest

from model import edges, startup_edges, window


def test_boundary_clock_of_a_strobe():
    # the strobe rises a few hundred ps after the rising clock edge at k T + 0.5 ns
    assert window.boundary_clock(261 * window.CLOCK + 0.5e-9 + 0.4e-9) == 261
    assert window.boundary_clock(261 * window.CLOCK + 0.5e-9 + 30e-9) == 261
    assert window.boundary_clock(262 * window.CLOCK + 0.5e-9 + 0.1e-9) == 262


def test_trim_bits_are_written_least_significant_first():
    lines = window.bits(128, 10, "trim_n").split("\n")
    assert lines[7] == "vtrim_n7 trim_n7 0 {vddd * 1}"
    assert all(line.endswith("{vddd * 0}") for k, line in enumerate(lines) if k != 7)


def write_startup(path, edge_times, stop):
    time = np.arange(0.0, stop, 10e-9)
    level = np.zeros_like(time)
    for k, start in enumerate(edge_times):
        level[time >= start] = 1.2 if k % 2 == 0 else 0.0
    half = np.full_like(time, 0.6)
    np.savetxt(path, np.column_stack([time, level, time, half]))


def test_startup_counts_edges_inside_the_window_only(tmp_path):
    path = tmp_path / "startup.dat"
    # one edge before enable, five inside, one after the window
    write_startup(path, [5e-6, 20e-6, 30e-6, 40e-6, 50e-6, 60e-6, 80e-6], 82e-6)
    assert startup_edges.count(path) == 5


def test_startup_fails_when_the_run_ends_early(tmp_path):
    path = tmp_path / "startup.dat"
    write_startup(path, [20e-6, 30e-6], 50e-6)
    with pytest.raises(edges.MeasureError):
        startup_edges.count(path)


def test_clock_restarts_on_its_grid_after_the_front_end_has_settled():
    restarts = [window.restart_clock(current) for current in window.CURRENTS]
    assert restarts == sorted(restarts, reverse=True)
    assert restarts[0] * window.CLOCK >= window.RELEASE + 13e-6
    source = window.clock_source(210)
    assert f"pulse(0 {{vddd}} {210 * window.CLOCK:.6g} 1n 1n" in source
    # the hold ends exactly as the pulse starts, high on both sides
    assert source.endswith(f"{210 * window.CLOCK:.6g} {{vddd * 1}} {210 * window.CLOCK + 1e-9:.6g} {{vddd * 0}})")
