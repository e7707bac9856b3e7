"""Ring oscillator and edge detector at clock level, driven by the logic's controls."""

import dataclasses

CLOCK = 62.5e-9
FULL_SCALE = 100e-9
REFERENCE = 80e-9
# the limiter holds iosc near 130 nA whatever the input
LIMIT = 130e-9


@dataclasses.dataclass(frozen=True)
class Envelope:
    """One corner or mismatch sample of the oscillator, as the oscillator rows bound it.

    f100 is the frequency at 100 nA into sens, pedestal the current that keeps the ring running at zero
    input, and bend the largest departure of the curve from its best-fit line, in parts of full scale.
    """

    f100: float = 2.9e6
    pedestal: float = 4e-9
    duty: float = 0.5
    bend: float = 0.0

    def frequency(self, current):
        """Ring frequency with this current into node X, before the pedestal."""
        x = min(current, LIMIT) / FULL_SCALE
        slope = self.f100 / (FULL_SCALE + self.pedestal)
        span = self.f100 - slope * self.pedestal
        # a parabola's best-fit line leaves two thirds of its height at the ends, hence the 1.5
        bow = 1.5 * self.bend * span * 4 * x * (1 - x)
        return slope * (x * FULL_SCALE + self.pedestal) + bow


class Ring:
    """Phase accumulator of the ring and the two flip-flops and XOR of the edge detector.

    phase is the distance into the current half period, in mean half periods, so it advances by 2 f T
    per clock. A high half period is 2 d long and a low one 2 (1 - d). A ring edge that the first
    flip-flop samples first at clock j raises edge_in for the clock after j, and two ring edges between
    the same two clocks are lost.
    """

    def __init__(self, envelope, current=0.0, phase=0.0, level=0, clock=CLOCK):
        if not 0.0 <= phase < self._half(envelope.duty, level):
            raise ValueError("the start phase must lie inside the first half period")
        self.envelope = envelope
        self.current = current
        self.phase = phase
        self.level = level
        self.clock_period = clock
        self.first = level
        self.second = level
        self.edges = 0
        self.frequencies = {}

    @staticmethod
    def _half(duty, level):
        return 2 * duty if level else 2 * (1 - duty)

    def frequency(self, outputs):
        """Frequency that the logic's controls select, zero while osc_en is low."""
        if not outputs.osc_en:
            return 0.0
        current = (self.current if outputs.sel_s else 0.0) + (REFERENCE if outputs.sel_r else 0.0)
        if current not in self.frequencies:
            self.frequencies[current] = self.envelope.frequency(current)
        return self.frequencies[current]

    def clock(self, outputs):
        """One clock: run the ring up to it with the controls that the last clock set, then sample.

        Returns edge_in as the logic sees it at this clock.
        """
        self.phase += 2 * self.frequency(outputs) * self.clock_period
        half = self._half(self.envelope.duty, self.level)
        while self.phase >= half:
            self.phase -= half
            self.level ^= 1
            self.edges += 1
            half = self._half(self.envelope.duty, self.level)

        edge = self.first ^ self.second
        self.second = self.first
        self.first = self.level
        return edge
