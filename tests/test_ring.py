"""Ring and edge detector at clock level."""

import pytest

from model import logic, ring

SENSOR = logic.Outputs(0, 0, 0, 0, 1, 0, 0, 1, 0, 0)
REFERENCE = logic.Outputs(0, 0, 1, 0, 0, 1, 0, 1, 0, 0)
STOPPED = logic.Outputs(0, 0, 1, 0, 0, 0, 1, 0, 0, 0)


def one_megahertz(duty=0.5):
    # no pedestal and 2 MHz at 100 nA, so 50 nA runs at 1 MHz: an eighth of a half period per clock
    return ring.Envelope(f100=2e6, pedestal=0.0, duty=duty)


def edge_clocks(model, controls, clocks):
    return [k for k in range(1, clocks + 1) if model.clock(controls)]


def test_known_phase_gives_known_edges():
    model = ring.Ring(one_megahertz(), 50e-9, phase=0.55)
    # edges cross at clocks 4, 12, 20, ... and edge_in shows each on the clock after
    assert edge_clocks(model, SENSOR, 40) == [5, 13, 21, 29, 37]
    assert model.edges == 5


def test_unequal_half_periods_alternate():
    # duty 0.25 from low: a low half of 12 clocks, then a high half of 4
    model = ring.Ring(one_megahertz(duty=0.25), 50e-9, phase=0.05, level=0)
    assert edge_clocks(model, SENSOR, 34) == [13, 17, 29, 33]


def test_two_edges_between_clocks_are_lost():
    # 16 MHz: two ring edges between every two clocks, so the first flip-flop never sees a change
    model = ring.Ring(ring.Envelope(f100=32e6, pedestal=0.0), 50e-9, phase=0.5)
    assert edge_clocks(model, SENSOR, 20) == []
    assert model.edges == 40


def test_controls_select_the_frequency():
    envelope = ring.Envelope(f100=2.6e6, pedestal=4e-9)
    model = ring.Ring(envelope, 20e-9)
    assert model.frequency(REFERENCE) == pytest.approx(2.6e6 * 84 / 104)
    assert model.frequency(SENSOR) == pytest.approx(2.6e6 * 24 / 104)
    assert model.frequency(STOPPED) == 0.0
    phase = model.phase
    edge_clocks(model, STOPPED, 50)
    assert model.phase == phase and model.edges == 0


def test_bend_is_its_share_of_full_scale_from_the_best_fit_line():
    envelope = ring.Envelope(f100=3e6, pedestal=0.0, bend=0.006)
    # a parabola through both ends, 1.5 times the bend high at mid-scale
    assert envelope.frequency(50e-9) - 1.5e6 == pytest.approx(1.5 * 0.006 * 3e6)
    assert envelope.frequency(100e-9) == pytest.approx(3e6)
    assert envelope.frequency(1e-6) == pytest.approx(envelope.frequency(ring.LIMIT))


def test_start_phase_outside_the_half_period_fails():
    with pytest.raises(ValueError):
        ring.Ring(one_megahertz(duty=0.25), 50e-9, phase=0.6, level=1)
