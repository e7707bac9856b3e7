"""model bench: block runs at this corner, then the model's calibration, codes, transfer curve, noise and drift."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from model import converter, noise, oscillator, settling, sim  # noqa: E402

CODE_CURRENTS = [10e-9, 50e-9, 90e-9]
# ring phases (half periods) at the start of the calibration, and at the start of a frame (periods)
CALIBRATION_PHASES = np.arange(8) / 8 * 0.9
FRAME_PHASES = np.arange(64) / 64
SWEEP_PHASES = np.arange(16) / 16
# the sweep's step is a fiftieth of an LSB, so no code can hide between two inputs
SWEEP = np.arange(0, 110e-9, converter.LSB / 50)
DRIFT_TEMPERATURES = [-20.0, 70.0]
RAW_N = 700


def block_runs(setting):
    """The switches of the calibration to each input, the sensor path on the model's grid, the reference and
    the open input, a direct run at 50 nA, and the open input at both ends of the temperature range."""
    # the switch runs are the longest, so they start first
    tasks = [("switch", to, None) for to in ("reference", "open")]
    tasks += [("sensor", current, None) for current in oscillator.GRID]
    tasks += [("open", 0.0, None), ("reference", 0.0, None), ("direct", 50e-9, None)]
    tasks += [("open", 0.0, temp) for temp in DRIFT_TEMPERATURES if temp != setting.temp]

    def one(task):
        kind, current, temp = task
        if kind == "switch":
            return settling.measure(setting, current)
        if kind == "direct":
            return oscillator.measure(setting, current, name="direct_50na")
        if temp is None:
            return oscillator.measure(setting, current, sel=kind)
        return oscillator.measure(setting, current, sel=kind, name=f"osc_open_{temp:g}c", extra=f".temp {temp:g}")

    def describe(task):
        kind, current, temp = task
        if kind == "switch":
            return f"{setting.corner} switch to the {current} input"
        return f"{setting.corner} oscillator, {kind}" + (f" at {current * 1e9:g} nA" if kind in ("sensor", "direct") else "") + \
            (f" at {temp:g} C" if temp is not None else "")

    results = dict(zip(tasks, sim.parallel(one, tasks, describe)))
    grid = [results[("sensor", current, None)] for current in oscillator.GRID]
    drift = {temp: results[("open", 0.0, temp)].frequency for temp in DRIFT_TEMPERATURES if temp != setting.temp}
    drift[setting.temp] = results[("open", 0.0, None)].frequency
    lags = {to: results[("switch", to, None)] for to in ("reference", "open")}
    return (grid, results[("open", 0.0, None)], results[("reference", 0.0, None)], results[("direct", 50e-9, None)],
            drift, lags)


def main():
    setting = sim.setting("model")
    grid, opened, reference, direct, drift, lags = block_runs(setting)
    for point in grid:
        print(f"f_{point.current * 1e9:g}na_mhz = {point.frequency / 1e6:.6f}")
    print(f"f_open_khz = {opened.frequency / 1e3:.4f}")
    print(f"f_reference_mhz = {reference.frequency / 1e6:.6f}")
    ring = converter.Oscillator([p.current for p in grid], [p.frequency for p in grid], reference.frequency,
                                opened.frequency, float(np.mean([p.duty for p in grid])))
    print(f"duty_mean = {ring.duty:.5f}")

    # model against the direct run
    modelled = float(ring.frequency(50e-9))
    print(f"f50_model_mhz = {modelled / 1e6:.6f}")
    print(f"f50_direct_mhz = {direct.frequency / 1e6:.6f}")
    print(f"f50_err_pct = {100 * abs(modelled - direct.frequency) / direct.frequency:.4f}")

    # calibration, the logic's own search, on a ring that lags after each switch as the transistors did
    words = converter.calibrate(ring, CALIBRATION_PHASES, lags)
    for index, word in enumerate(words):
        print(f"# calibration from phase {CALIBRATION_PHASES[index]:.3f}: N = {word.n}, Z = {word.zero / 8:.3f}, "
              f"fail = {word.fail}, {word.clocks} clocks")
    chosen = words[0]
    print(f"cal_n = {chosen.n}")
    print(f"cal_zero = {chosen.zero / 8:.3f}")
    print(f"cal_fail_any = {max(word.fail for word in words)}")
    print(f"cal_frames = {max(word.clocks / word.n for word in words):.2f}")

    # settling of the frames after each switch, counted against the settled rate of the same run
    settling.report(lags, chosen.n)

    # codes at 10, 50 and 90 nA, worst over calibration and frame start phases
    errors, quantisation, rounding, systematic = [], [], [], []
    for word in words:
        counts = converter.frame_counts(ring, CODE_CURRENTS, word.n, FRAME_PHASES)
        codes = converter.codes(counts, word.zero)
        mean = converter.mean_code(ring, CODE_CURRENTS, word)
        target = converter.ideal(CODE_CURRENTS)
        errors.append(np.max(np.abs(codes - target[:, None]), axis=1))
        quantisation.append(np.max(np.abs(counts - word.zero / 8 - mean[:, None])))
        rounding.append(np.max(np.abs(codes - (counts - word.zero / 8))))
        systematic.append(np.max(np.abs(mean - target)))
    errors = np.max(errors, axis=0)
    for current, error in zip(CODE_CURRENTS, errors):
        print(f"code_err_{current * 1e9:g}na_lsb = {error:.4f}")
    print(f"code_err_lsb = {np.max(errors):.4f}")
    print(f"budget_quantisation_lsb = {max(quantisation):.4f}")
    print(f"budget_rounding_lsb = {max(rounding):.4f}")
    print(f"budget_other_lsb = {max(systematic):.4f}")

    # offset and gain, raw and after calibration
    span = 2 * (ring.frequency(converter.FULL_SCALE) - ring.open) * converter.CLOCK
    print(f"raw_offset_lsb = {2 * ring.open * RAW_N * converter.CLOCK:.3f}")
    print(f"raw_gain_err_pct = {100 * (span * RAW_N / 255 - 1):.3f}")
    print(f"offset_lsb = {float(converter.mean_code(ring, 0.0, chosen)):.4f}")
    print(f"gain_err_pct = {100 * (span * chosen.n / 255 - 1):.4f}")

    # transfer curve, swept finely at each start phase
    inl = dnl = 0.0
    missing_inside = 0
    present = np.zeros(converter.CODES, bool)
    for word in words:
        codes = converter.codes(converter.frame_counts(ring, SWEEP, word.n, SWEEP_PHASES), word.zero)
        for column in codes.T:
            curve = converter.transfer(column, SWEEP)
            inl, dnl = max(inl, curve.inl), max(dnl, curve.dnl)
            missing_inside = max(missing_inside, curve.missing)
            present |= curve.present
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"missing_codes_unreached = {int(np.count_nonzero(~present))}")
    print(f"missing_codes_inside = {missing_inside}")
    print(f"missing_codes = {max(int(np.count_nonzero(~present)), missing_inside)}")

    # zero drift, with the words held from this corner's calibration
    zeros = {temp: 2 * frequency * chosen.n * converter.CLOCK - chosen.zero / 8 for temp, frequency in drift.items()}
    for temp in sorted(zeros):
        print(f"zero_code_{temp:g}c_lsb = {zeros[temp]:.4f}")
    print(f"zero_drift_lsb = {max(zeros.values()) - min(zeros.values()):.4f}")

    # noise, an estimate from .noise, since ngspice has no periodic noise analysis
    noise.report(setting, 50e-9, clocks=chosen.n)


if __name__ == "__main__":
    main()
