import numpy as np
import pytest

from model import converter

LSB = converter.LSB


def line_ring(f100=2.8e6, pedestal=4e-9, duty=0.5):
    grid = np.array([10e-9, 30e-9, 70e-9, 100e-9])
    slope = f100 / (100e-9 + pedestal)
    return converter.Oscillator(grid, slope * (grid + pedestal), slope * (80e-9 + pedestal), slope * pedestal, duty)


def test_edges_at_counts_both_edges_of_each_period():
    phases = np.array([0.0, 0.49, 0.5, 0.99, 1.0, 2.7])
    assert list(converter.edges_at(phases, 0.5)) == [0, 0, 1, 1, 2, 5]
    # with a duty of 0.3 the falling edge comes at 0.3 of the period
    assert list(converter.edges_at(np.array([0.29, 0.3, 1.29, 1.31]), 0.3)) == [0, 1, 2, 3]


def test_frame_counts_whole_periods():
    ring = converter.Oscillator([10e-9, 100e-9], [1e6, 2e6], 1.8e6, 0.9e6, 0.5)
    # 160 clocks of 62.5 ns are 10 us, so 10 periods at 1 MHz and 20 at 2 MHz
    counts = converter.frame_counts(ring, [10e-9, 100e-9], 160, [0.0, 0.3, 0.75])
    assert counts.tolist() == [[20, 20, 20], [40, 40, 40]]


def test_frame_counts_depend_on_start_phase():
    ring = converter.Oscillator([10e-9, 100e-9], [1e6, 2e6], 1.8e6, 0.9e6, 0.5)
    # 12 clocks are 0.75 us, 0.75 periods at 1 MHz: edges at phases 0.5 and 1.0, so the frame from
    # 0.3 to 1.05 holds both and the others one
    counts = converter.frame_counts(ring, [10e-9], 12, [0.0, 0.1, 0.3, 0.6])
    assert counts.tolist() == [[1, 1, 2, 1]]


def test_codes_round_half_up_and_clamp():
    counts = np.array([20, 20, 20, 0, 400])
    zero = np.array([40, 44, 45, 40, 0])
    # 20 - 5 = 15, 20 - 5.5 = 14.5 rounds to 15, 20 - 5.625 = 14.375 rounds to 14, then the clamps
    assert converter.codes(counts, zero).tolist() == [15, 15, 14, 0, 255]


def test_ideal_is_full_scale_at_100_na():
    assert converter.ideal(100e-9) == pytest.approx(255, abs=1e-9)
    assert converter.ideal(50e-9) == pytest.approx(127.5, abs=1e-9)


def test_frequency_is_straight_above_the_grid():
    ring = line_ring()
    top = float(ring.frequency(100e-9))
    step = float(ring.frequency(100e-9)) - float(ring.frequency(99e-9))
    assert float(ring.frequency(110e-9)) == pytest.approx(top + 10 * step, rel=1e-6)
    # below the grid the curve runs to the open frequency at zero input
    assert float(ring.frequency(0.0)) == pytest.approx(ring.open, rel=1e-12)


def test_transfer_of_an_ideal_staircase():
    inputs = np.arange(0, 105e-9, LSB / 50)
    codes = np.clip(np.floor(inputs / LSB + 0.5), 0, 255).astype(int)
    curve = converter.transfer(codes, inputs)
    assert curve.inl < 0.03 and curve.dnl < 0.05 and curve.missing == 0
    assert curve.present.all()


def test_transfer_inl_of_a_bow_and_twice_the_bow():
    inputs = np.arange(0, 110e-9, LSB / 50)
    found = []
    for bow in (6.0, 12.0):
        # transitions at k + bow (k / 255)^2 LSB: the best-fit line leaves a sixth of the bow at the ends
        levels = np.arange(1, 256)
        transitions = LSB * (levels - 0.5 + bow * (levels / 255) ** 2)
        codes = np.searchsorted(transitions, inputs, side="right")
        found.append(converter.transfer(codes, inputs).inl)
    assert found[0] == pytest.approx(1.0 / (1 + 6 / 255), rel=0.03)
    assert found[1] == pytest.approx(2.0 / (1 + 12 / 255), rel=0.03)


def test_transfer_finds_a_missing_code():
    inputs = np.arange(0, 105e-9, LSB / 50)
    codes = np.clip(np.floor(inputs / LSB + 0.5), 0, 255).astype(int)
    codes[codes == 100] = 101
    curve = converter.transfer(codes, inputs)
    assert curve.missing == 1
    assert curve.dnl == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("codes, inputs", [
    ([0, 1, 2, 1, 3, 4], [0, 1, 2, 3, 4, 5]),
    ([0, 1, 2, 3], [0, 1, 2]),
    ([0, 1, 2, 3, 4], [0, 1, 1, 3, 4]),
    ([0, 0, 1, 1, 2], [0, 1, 2, 3, 4]),
])
def test_transfer_rejects_garbled_sweeps(codes, inputs):
    with pytest.raises(ValueError):
        converter.transfer(np.array(codes), np.array(inputs, float))


def test_oscillator_rejects_a_garbled_grid():
    with pytest.raises(ValueError):
        converter.Oscillator([30e-9, 10e-9], [1e6, 2e6], 2e6, 1e5, 0.5)
    with pytest.raises(ValueError):
        converter.Oscillator([10e-9, 30e-9], [1e6, -2e6], 2e6, 1e5, 0.5)
    with pytest.raises(ValueError):
        converter.Oscillator([10e-9, 30e-9], [1e6, 2e6], 2e6, 1e5, 1.5)


def test_calibration_puts_80_na_at_code_204():
    ring = line_ring()
    (words,) = converter.calibrate(ring, [0.0])
    assert words.fail == 0
    difference = 2 * (ring.reference - ring.open) * words.n * converter.CLOCK
    assert abs(difference - 204) <= 1
    # the zero word is the open count of one frame at the final N, to a quarter of an edge
    assert abs(words.zero / 8 - 2 * ring.open * words.n * converter.CLOCK) <= 0.25
    assert float(converter.mean_code(ring, 80e-9, words)) == pytest.approx(204, abs=1)
