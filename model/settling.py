"""settle bench: the ring's lag behind its settled rate after each selector switch of the calibration.

A run starts settled on one input, with the ring running, and switches at SWITCH as the logic does: to the
reference with sel_r alone, or to the open input with preset high for the logic's preset clocks. The ring's
phase is read from the mid-level crossings of its three stage nodes, six in each period. The lag is the
number of edges that the ring has fallen behind a ring that took its new settled rate at the switch, so a
frame that starts G clocks after the switch and lasts N clocks counts lag(G + N) - lag(G) edges too many.
"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    __package__ = "model"

from . import edges, logic, oscillator, sim  # noqa: E402

CLOCK = 62.5e-9
STAGE_NODES = ["v(xcore.xring.n1)", "v(xcore.xring.n2)", "v(xcore.xring.n3)"]
# Started from its operating point on the reference, the ring's period is within 0.02 % of its settled one
# 5 us later; on the open input its first period lasts 5 to 9 us, so that run switches early.
SWITCH = {"open": 6e-6, "reference": 2e-6}
# After the switch to the open input pb relaxes through the pedestal alone, with a time constant of about
# 5 us, and the rate settles within 0.05 % after about 30 us; after the switch to the reference it does so
# within 10 us (typ_1p20V_27C and the four outer corners, extracted ring). Each run goes on for that long,
# and then for the window over which its settled rate is taken.
RUN = {"open": 44e-6, "reference": 16e-6}
WINDOW = {"open": 36e-6, "reference": 14e-6}
# a step limit of a two-hundredth of the reference's period, as in the oscillator runs
STEP = 2.2e-9


@dataclasses.dataclass
class Lag:
    """Edges behind the settled ring at times after a switch (tau from 0), and the settled frequency."""

    tau: np.ndarray
    edges: np.ndarray
    frequency: float

    def at(self, seconds):
        """The lag at any time after the switch, held at its last value once the run has ended."""
        return np.interp(seconds, self.tau, self.edges)

    def frame_error(self, guard, clocks):
        """Edges that a frame of this many clocks, starting guard clocks after the switch, counts too many."""
        return float(self.at((guard + clocks) * CLOCK) - self.at(guard * CLOCK))


def stage_events(time, nodes, level):
    """Mid-level crossings of the stage nodes in time order, each with its kind: 2 k for node k rising, 2 k + 1 falling."""
    times, kinds = [], []
    for index, volts in enumerate(nodes):
        rising, falling = edges.crossings(time, volts, level)
        times += [rising, falling]
        kinds += [np.full(rising.size, 2 * index), np.full(falling.size, 2 * index + 1)]
    times, kinds = np.concatenate(times), np.concatenate(kinds)
    order = np.argsort(times, kind="stable")
    return times[order], kinds[order]


def phases(times, kinds, start, stop):
    """The ring's phase in periods at each event, and the settled frequency of the window (start, stop).

    Each kind of event sits at its own offset within the period, taken over the window, and every event is
    placed at the first phase of its kind that does not lie a quarter period or more behind the last one.
    """
    inside = (times > start) & (times < stop)
    reference = times[inside & (kinds == 0)]
    if reference.size < 3:
        raise edges.MeasureError(f"{reference.size} rising edges of the first stage node in the settled window, too few")
    period = float(np.mean(np.diff(reference)))
    offsets = {}
    for kind in range(6):
        own = times[inside & (kinds == kind)]
        index = np.searchsorted(reference, own, side="right") - 1
        if np.count_nonzero(index >= 0) == 0:
            raise edges.MeasureError(f"no stage crossing of kind {kind} in the settled window")
        offsets[kind] = float(np.mean((own[index >= 0] - reference[index[index >= 0]]) / period))
    phase = np.empty(times.size)
    phase[0] = offsets[int(kinds[0])]
    for k in range(1, times.size):
        offset = offsets[int(kinds[k])]
        phase[k] = offset + np.ceil(phase[k - 1] - 0.25 - offset)
    return phase, 1.0 / period


def lag(time, nodes, level, switch, window):
    """The lag after a switch at time switch, with the settled rate taken over the run's last window seconds."""
    times, kinds = stage_events(time, nodes, level)
    if times.size == 0 or times[-1] - switch < window:
        raise edges.MeasureError("the run ends before its settled window")
    phase, frequency = phases(times, kinds, time[-1] - window, time[-1])
    after = np.searchsorted(times, switch, side="right")
    if after == 0 or after == times.size:
        raise edges.MeasureError("no stage crossing before or after the switch")
    # the phase at the switch itself, between the crossings around it
    at_switch = np.interp(switch, times[after - 1:after + 1], phase[after - 1:after + 1])
    tau = times[after:] - switch
    behind = 2 * (phase[after:] - at_switch - frequency * tau)
    return Lag(np.r_[0.0, tau, time[-1] - switch], np.r_[0.0, behind, behind[-1]], frequency)


def controls(to, switch):
    """sel_r and preset as the logic drives them across a switch to the reference or to the open input."""
    def step(before, after):
        return f"pwl(0 {{vddd * {before}}} {switch:.6g} {{vddd * {before}}} {switch + 1e-9:.6g} {{vddd * {after}}})"

    if to == "reference":
        return step(0, 1), "0"
    end = switch + logic.PRESET_CLOCKS * CLOCK
    preset = (f"pwl(0 0 {switch:.6g} 0 {switch + 1e-9:.6g} {{vddd}} {end:.6g} {{vddd}} {end + 1e-9:.6g} 0)")
    return step(1, 0), preset


def measure(setting, to):
    """One switch run to the reference or to the open input, and the lag that it shows."""
    name = f"switch_to_{to}"
    setting = sim.worker(setting, name)
    switch = SWITCH[to]
    stop = switch + RUN[to] + WINDOW[to]
    sel_r, preset = controls(to, switch)
    save = " ".join(STAGE_NODES)
    deck = oscillator.core_deck(setting, 0.0, stop, clock=False, save=save, table=f"{name}.dat", step=STEP,
                                sel="open", sel_r=sel_r, preset=preset)
    sim.run(setting, name, deck)
    time, nodes = edges.read_table(setting.folder / f"{name}.dat", len(STAGE_NODES))
    return lag(time, nodes, setting.vdd / 2, switch, WINDOW[to])


def guards():
    """Clocks from each switch to the start of the frame that follows it, as the logic counts them."""
    return {"reference": logic.GUARD_REFERENCE, "open": logic.GUARD_OPEN}


def report(lags, clocks):
    """Print each frame's error after its switch, for frames of this many clocks. One edge is one LSB at the
    calibrated N, where the 80 nA reference reads 204 edges and 204 LSB."""
    errors = {to: lags[to].frame_error(guard, clocks) for to, guard in guards().items()}
    for to, lag in lags.items():
        print(f"f_settled_{to}_mhz = {lag.frequency / 1e6:.6f}")
        print(f"lag_{to}_at_guard_edges = {float(lag.at(guards()[to] * CLOCK)):.4f}")
        print(f"settle_{to}_lsb = {errors[to]:.4f}")
    print(f"settle_lsb = {max(abs(error) for error in errors.values()):.4f}")


def main():
    setting = sim.setting("settle")
    lags = dict(zip(("reference", "open"), sim.parallel(lambda to: measure(setting, to), ["reference", "open"],
                                                         lambda to: f"{setting.corner} switch to the {to} input")))
    # the frame that calibration would find at this corner, from the two settled rates
    clocks = round(204 / (2 * (lags["reference"].frequency - lags["open"].frequency) * CLOCK))
    print(f"frame_clocks = {clocks}")
    report(lags, clocks)


if __name__ == "__main__":
    main()
