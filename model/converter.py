"""The converter at frame level: ring phase, edges at each clock, the counter's difference and the calibration.

The ring's phase p, in periods, grows by f(I) T at every clock, and a ring of duty d has its rising edges
at whole p and its falling edges at p + d. The edge detector rounds each edge up to the next clock, so a
frame of N clocks holds E(p0 + f N T) - E(p0) edges, with E(p) = 2 floor(p) + [frac(p) >= d]. The logic
subtracts the zero word Z (eighths of an edge) and rounds: code = clamp(floor((8 C - Z + 4) / 8), 0, 255).
The calibration is the logic's own, run clock by clock on the same ring through model/logic.py.
"""

import dataclasses

import numpy as np

from . import logic, ring

CLOCK = 62.5e-9
FULL_SCALE = 100e-9
LSB = FULL_SCALE / 255
CODES = 256
# clocks after a switch over which the ring follows its measured lag, longer than any switch run
LAG_CLOCKS = 2048


@dataclasses.dataclass
class Oscillator:
    """Frequencies of the front end, ring and restorer at one corner, from block runs.

    currents and frequencies are the sensor path's grid; reference is the ring's frequency with the
    80 nA reference selected and open with neither input selected (the pedestal alone).
    """

    currents: np.ndarray
    frequencies: np.ndarray
    reference: float
    open: float
    duty: float

    def __post_init__(self):
        from scipy.interpolate import PchipInterpolator

        currents = np.asarray(self.currents, float)
        frequencies = np.asarray(self.frequencies, float)
        if currents.size < 2 or currents.shape != frequencies.shape or np.any(np.diff(currents) <= 0):
            raise ValueError("the grid needs two or more rising currents, one frequency each")
        if not (np.all(frequencies > 0) and self.reference > 0 and self.open > 0 and 0 < self.duty < 1):
            raise ValueError("frequencies must be positive and the duty between 0 and 1")
        # At zero input the sensor's cascode carries nothing, so the sensor path runs on the pedestal alone.
        if currents[0] > 0:
            currents, frequencies = np.r_[0.0, currents], np.r_[self.open, frequencies]
        self._curve = PchipInterpolator(currents, frequencies, extrapolate=False)
        self._ends = currents[[0, -1]]
        self._slope = self._curve.derivative()(self._ends[-1])

    def frequency(self, current):
        """The monotone cubic through the grid, and a straight line on from its top point."""
        current = np.asarray(current, float)
        top = self._ends[-1]
        inside = self._curve(np.clip(current, self._ends[0], top))
        return np.where(current > top, self._curve(top) + self._slope * (current - top), inside)


class MeasuredRing(ring.Ring):
    """The clock-level ring of the logic bench, running at the measured frequencies of one corner."""

    def __init__(self, oscillator, current=0.0, phase=0.0, level=0):
        super().__init__(oscillator, current=current, phase=phase, level=level)

    def frequency(self, outputs):
        if not outputs.osc_en:
            return 0.0
        if outputs.sel_r:
            return self.envelope.reference
        if outputs.sel_s:
            return float(self.envelope.frequency(self.current))
        return self.envelope.open


class SettlingRing(MeasuredRing):
    """The same ring, which after each switch of the selector lags its settled phase as a transistor run did.

    lags maps "reference" and "open" to the model.settling.Lag of a switch to that input. The ring runs from
    one clock to the next with the controls that the last clock set, so a switch counts from that clock.
    """

    def __init__(self, oscillator, lags, phase=0.0, level=0):
        super().__init__(oscillator, phase=phase, level=level)
        self.lags = {to: lag.at(np.arange(LAG_CLOCKS + 1) * CLOCK) for to, lag in lags.items()}
        self.selected = None
        self.since = 0

    def frequency(self, outputs):
        settled = super().frequency(outputs)
        selected = "reference" if outputs.sel_r else "sensor" if outputs.sel_s else "open"
        if selected != self.selected:
            self.selected, self.since = selected, 0
        lag = self.lags.get(selected)
        step = self.since
        self.since += 1
        if lag is None or not settled or step >= LAG_CLOCKS:
            return settled
        return settled + (lag[step + 1] - lag[step]) / (2 * CLOCK)


@dataclasses.dataclass
class Words:
    n: int
    zero: int
    fail: int
    clocks: int


def calibrate(oscillator, phases, lags=None):
    """The logic's calibration from reset, once for each start phase of the ring (in half periods).

    With lags, the ring follows the measured lag after each switch of the selector.
    """
    words = []
    for phase in phases:
        ring_model = SettlingRing(oscillator, lags, phase=phase) if lags else MeasuredRing(oscillator, phase=phase)
        outputs, clocks = logic.calibrate(ring_model)
        words.append(Words(outputs.cal_n, outputs.cal_zero, outputs.cal_fail, clocks))
    return words


def edges_at(phase, duty):
    """Edges that a ring starting at phase 0 has made by phase p (periods)."""
    whole = np.floor(phase)
    return 2 * whole + (phase - whole >= duty)


def frame_counts(oscillator, current, n, starts):
    """Edges in one frame of n clocks for each current (rows) and start phase in periods (columns)."""
    travel = np.asarray(oscillator.frequency(current), float)[..., None] * n * CLOCK
    starts = np.asarray(starts, float)
    return edges_at(starts + travel, oscillator.duty) - edges_at(starts, oscillator.duty)


def codes(counts, zero):
    return np.clip(np.floor((8 * counts - zero + 4) / 8), 0, CODES - 1).astype(int)


def mean_code(oscillator, current, words):
    """Code before quantisation and rounding: the frame's mean count less the zero word."""
    return 2 * np.asarray(oscillator.frequency(current), float) * words.n * CLOCK - words.zero / 8


def ideal(current):
    return (CODES - 1) * np.asarray(current, float) / FULL_SCALE


@dataclasses.dataclass
class Transfer:
    """Static figures of one transfer curve: INL and DNL in LSB of the curve's own step, and the codes
    between its lowest and highest that no input reads."""

    inl: float
    dnl: float
    missing: int
    present: np.ndarray


def transfer(codes_of_input, inputs):
    """INL against the best-fit line through the code transitions, DNL and missing codes of one curve.

    codes_of_input must not fall as inputs rise. The transition of code k is the first input that
    reads k or more; every code between the first and the last read has one.
    """
    codes_of_input = np.asarray(codes_of_input)
    inputs = np.asarray(inputs, float)
    if codes_of_input.shape != inputs.shape or inputs.size < 2 or np.any(np.diff(inputs) <= 0):
        raise ValueError("one code for each of two or more rising inputs")
    if np.any(np.diff(codes_of_input) < 0):
        raise ValueError("the codes fall somewhere along the sweep")
    present = np.zeros(CODES, bool)
    present[codes_of_input] = True
    low, high = int(codes_of_input[0]), int(codes_of_input[-1])
    if high - low < 3:
        raise ValueError("the sweep reads fewer than four codes")
    missing = int(np.count_nonzero(~present[low:high + 1]))
    levels = np.arange(low + 1, high + 1)
    transitions = inputs[np.searchsorted(codes_of_input, levels, side="left")]
    step, offset = np.polyfit(levels, transitions, 1)
    inl = (transitions - (step * levels + offset)) / step
    dnl = np.diff(transitions) / step - 1
    return Transfer(float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))), missing, present)
