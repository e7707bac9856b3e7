"""convert bench: the whole circuit converts 10, 50 and 90 nA with the model's calibration words loaded
through the trim port, beside the codes that the model predicts for the same frames."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from model import converter, edges, oscillator, sim, window  # noqa: E402

CURRENTS = [10e-9, 50e-9, 90e-9]


def main():
    setting = sim.setting("convert")

    # the model's words at this corner, from its own block runs
    # Sign-off reaches this bench late, as the cores free up, and the whole-circuit runs wait for the words,
    # so the six block runs go side by side.
    tasks = [("sensor", current) for current in oscillator.GRID] + [("open", 0.0), ("reference", 0.0)]
    points = sim.parallel(lambda task: oscillator.measure(setting, task[1], sel=task[0]), tasks,
                          lambda task: f"{setting.corner} oscillator, {task[0]}" +
                          (f" at {task[1] * 1e9:g} nA" if task[0] == "sensor" else ""), workers=sim.jobs(len(tasks)))
    grid, opened, reference = points[:-2], points[-2], points[-1]
    ring = converter.Oscillator([p.current for p in grid], [p.frequency for p in grid], reference.frequency,
                                opened.frequency, float(np.mean([p.duty for p in grid])))
    (words,) = converter.calibrate(ring, [0.0])
    print(f"cal_n = {words.n}")
    print(f"cal_zero = {words.zero / 8:.3f}")

    # one frame of the model's N on the transistors at each current
    runs = sim.parallel(lambda current: window.run_top(setting, current, words.n, words.zero,
                                                       name=f"convert_{current * 1e9:g}na"),
                        CURRENTS, lambda current: f"{setting.corner} whole circuit converting {current * 1e9:g} nA")
    differences = []
    for current, (strobes, codes, rising, falling) in zip(CURRENTS, runs):
        if len(strobes) <= window.FRAME_INDEX:
            raise sim.SimulationError(f"{current * 1e9:g} nA: {len(strobes)} frame strobes, too few")
        last = window.boundary_clock(strobes[window.FRAME_INDEX]) - window.LAG
        start, stop = (last - words.n) * window.CLOCK + 0.5e-9, last * window.CLOCK + 0.5e-9
        every = np.sort(np.concatenate([rising, falling]))
        before = every[every <= start]
        if before.size == 0:
            raise sim.SimulationError(f"{current * 1e9:g} nA: no ring edge before the frame")
        predicted = edges.predicted_count(before[-1], bool(np.isin(before[-1], rising)), start, stop,
                                          float(ring.frequency(current)), ring.duty)
        tag = f"{current * 1e9:g}na"
        print(f"code_{tag} = {codes[window.FRAME_INDEX]}")
        modelled = int(converter.codes(np.array(predicted), words.zero))
        differences.append(abs(codes[window.FRAME_INDEX] - modelled))
        print(f"code_model_{tag} = {modelled}")
        print(f"code_ideal_{tag} = {float(converter.ideal(current)):.2f}")
        print(f"edges_{tag} = {edges.edges_in_window(every, start, stop)}")

    print(f"code_model_err = {max(differences)}")


if __name__ == "__main__":
    main()
