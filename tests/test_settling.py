"""The lag after a selector switch, from stage-node crossings, and the model ring that follows it."""

import numpy as np
import pytest

from model import converter, edges, settling

SWITCH = 4e-6
OLD, NEW = 2.0e6, 0.5e6
TAU = 3e-6


def ring_nodes(shortfall, stop=60e-6, step=2e-9):
    """Stage nodes of a ring at OLD, which from SWITCH on runs at NEW (1 - shortfall exp(-t / TAU)).

    Its lag at t after the switch is then 2 NEW shortfall TAU (exp(-t / TAU) - 1) edges.
    """
    time = np.arange(0.0, stop, step)
    after = np.clip(time - SWITCH, 0.0, None)
    phase = OLD * np.minimum(time, SWITCH) + NEW * (after - shortfall * TAU * (1 - np.exp(-after / TAU)))
    nodes = [np.where((phase - offset) % 1.0 < 0.5, 1.2, 0.0) for offset in (0.0, 0.31, 0.64)]
    return time, nodes


def exact(shortfall, seconds):
    return 2 * NEW * shortfall * TAU * (np.exp(-seconds / TAU) - 1)


@pytest.mark.parametrize("shortfall", [0.2, -0.1])
def test_lag_follows_a_known_settling_of_either_sign(shortfall):
    time, nodes = ring_nodes(shortfall)
    lag = settling.lag(time, nodes, 0.6, SWITCH, 30e-6)
    assert lag.frequency == pytest.approx(NEW, rel=1e-4)
    for seconds in (1e-6, 3e-6, 9e-6, 40e-6):
        assert float(lag.at(seconds)) == pytest.approx(exact(shortfall, seconds), abs=0.01)
    # a frame from 32 clocks after the switch, 700 clocks long
    start, stop = 32 * settling.CLOCK, 732 * settling.CLOCK
    assert lag.frame_error(32, 700) == pytest.approx(exact(shortfall, stop) - exact(shortfall, start), abs=0.01)


def test_a_settled_switch_shows_no_lag():
    time, nodes = ring_nodes(0.0)
    lag = settling.lag(time, nodes, 0.6, SWITCH, 30e-6)
    assert abs(lag.frame_error(16, 764)) < 0.005


def test_a_run_that_ends_before_its_window_or_has_no_ring_fails():
    time, nodes = ring_nodes(0.2, stop=20e-6)
    with pytest.raises(edges.MeasureError):
        settling.lag(time, nodes, 0.6, SWITCH, 30e-6)
    flat = [np.zeros_like(time)] * 3
    with pytest.raises(edges.MeasureError):
        settling.lag(time, flat, 0.6, SWITCH, 10e-6)


def test_the_model_ring_lags_by_the_measured_edges():
    oscillator = converter.Oscillator([10e-9, 100e-9], [1e6, 2e6], 1.8e6, 0.9e6, 0.5)
    # one edge behind, reached linearly over the first 100 clocks after a switch to the reference
    tau = np.array([0.0, 100 * settling.CLOCK, 1e-3])
    behind = settling.Lag(tau, np.array([0.0, -1.0, -1.0]), 1.8e6)

    class Outputs:
        osc_en, sel_s, preset = 1, 0, 0

        def __init__(self, sel_r):
            self.sel_r = sel_r

    def edges_after(ring, clocks):
        ring.clock(Outputs(0))
        start = ring.edges
        for _ in range(clocks):
            ring.clock(Outputs(1))
        return ring.edges - start

    plain = edges_after(converter.MeasuredRing(oscillator), 400)
    lagging = edges_after(converter.SettlingRing(oscillator, {"reference": behind}), 400)
    # 400 clocks at 1.8 MHz are 90 edges; the open clock before adds its own
    assert plain - lagging == 1
