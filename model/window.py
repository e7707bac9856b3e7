"""window bench: edges counted by the transistors in a 128-clock frame, against the model's count.

The logic is loaded with N = 128 and a zero code of 0, so each frame's code is its edge count. For each
input current we take one frame well after enable, read the ring's last edge and level at the frame's
first sampling clock, and let the model's curve predict the count from there.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from model import edges, oscillator, sim  # noqa: E402

CURRENTS = [10e-9, 50e-9, 90e-9]
CLOCK = 62.5e-9
FRAME = 128
RELEASE = 0.1e-6
# frame whose count is compared, counted from the first strobe after reset release
FRAME_INDEX = 1
# Reset holds X and pb at their preset levels, and after release the ring's half periods come within 1 % of
# the settled ones only after 11.2 us at 10 nA, 6.2 us at 50 nA and 5.2 us at 90 nA (typ_1p20V_27C, extracted
# ring), and after 11.7 us at 10 nA at slow_1p08V_m20C, since pb settles more slowly the lower the current.
# So each current gets its own settling time after release: (current below, seconds).
SETTLE = ((20e-9, 13e-6), (60e-9, 7.5e-6), (float("inf"), 6.5e-6))
# The clock runs for the logic to leave reset and start the ring, and is then held high while the front end
# settles, since the ring does not need it and a held clock shuts the edge detector's first latch, as in the
# oscillator runs. A running clock costs about five times the time points. It restarts on its own grid, and
# the logic then counts a short first frame before the counted one.
EARLY_CLOCKS = 4
FIRST_FRAME = 16


def restart_clock(current):
    """Index of the clock period at whose start the held clock runs again."""
    settle = next(seconds for bound, seconds in SETTLE if current < bound)
    return int(np.ceil((RELEASE + settle) / CLOCK))


def clock_source(restart):
    """A clock that runs for EARLY_CLOCKS, is held high, and runs again from the period restart on.

    A pulse source that starts at the restart sits in series with one that gives the early clocks and the
    hold, and falls as the pulse rises, so the sum stays high through the restart.
    """
    points = []
    for k in range(EARLY_CLOCKS):
        start = k * CLOCK
        points += [(start, 0), (start + 1e-9, 1), (start + CLOCK / 2, 1), (start + CLOCK / 2 + 1e-9, 0)]
    held, again = EARLY_CLOCKS * CLOCK, restart * CLOCK
    points += [(held, 0), (held + 1e-9, 1), (again, 1), (again + 1e-9, 0)]
    table = " ".join(f"{time:.6g} {{vddd * {level}}}" for time, level in points)
    return (f"vclk clk clk_held pulse(0 {{vddd}} {again:.6g} 1n 1n {CLOCK / 2 - 1e-9:.6g} {CLOCK:.6g})\n"
            f"vclk_held clk_held 0 pwl({table})")


# the code strobed at boundary clock b counts the edges that the first flip-flop sampled at clocks b-N .. b-1
LAG = 1
MAX_STEP = 2e-9
# The whole-circuit runs take reltol 1e-3 in place of sign-off's 1e-4. Most of their time points fall at
# the clock's and the ring's fast edges, where reltol sets the step. At typ_1p20V_27C on the schematic the counts stayed
# within one edge of the 1e-4 runs (8, 29, 52 against 7, 29, 52, the 10 nA frame opening right at a ring
# edge) and predicted stayed 8, 29, 52, while the runs took 36 to 39 % less time. A charge tolerance of
# 1e-15 as well put a double pulse into the edge detector at 90 nA, so chgtol stays at sign-off's value.
# ngspice cuts the truncation tolerance trtol from 7 to 1 in any run that holds an XSPICE 'A' device, which
# the cosimulated logic's bridges are, and these runs keep it there. With xtrtol 7 a 12.8 us run took half the
# time, but it stepped over restored edges in single steps of about 1 ns, the trapezoidal rule overshot, and
# the edge detector's slave latch flipped while its clock was low: on the schematic at typ_1p20V_27C the logic
# read 255 at 10 and 90 nA (design failure notes, run time of the whole-circuit runs).
WHOLE_OPTIONS = ".option reltol=1e-3"


def bits(value, width, prefix, later=None, at=0.0):
    """Sources of a bus holding value, and from time at on later, if given."""
    lines = []
    for k in range(width):
        first = (value >> k) & 1
        second = first if later is None else (later >> k) & 1
        if first == second:
            lines.append(f"v{prefix}{k} {prefix}{k} 0 {{vddd * {first}}}")
        else:
            lines.append(f"v{prefix}{k} {prefix}{k} 0 pwl(0 {{vddd * {first}}} {at:.6g} {{vddd * {first}}} "
                         f"{at + 1e-9:.6g} {{vddd * {second}}})")
    return "\n".join(lines)


def top_deck(setting, current, stop, frame=FRAME, zero=0):
    saved = "v(xtop.xcore.restored) v(frame) " + " ".join(f"v(code{k})" for k in range(8))
    ports = " ".join([f"trim_n{k}" for k in range(10)] + [f"trim_zero{k}" for k in range(13)] + [f"code{k}" for k in range(8)])
    return f"""
.include "{sim.local_copy(setting, "qt_top.spice")}"
{oscillator.sources(current)}
{clock_source(restart_clock(current))}
vrst rst_n 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 1e-9:.6g} {{vddd}})
vcal cal_req 0 0
vload trim_load 0 {{vddd}}
{bits(FIRST_FRAME, 10, "trim_n", frame, CLOCK * (restart_clock(current) + FIRST_FRAME / 2))}
{bits(zero, 13, "trim_zero")}
xtop vdda vddd 0 vcm sens ical ibias clk rst_n cal_req trim_load {ports} frame cal_busy cal_fail {' '.join([f'cal_n{k}' for k in range(10)] + [f'cal_zero{k}' for k in range(13)])} qt_top
{WHOLE_OPTIONS}
.tran 1n {stop:.6g} 0 {MAX_STEP:.3g}
.control
save {saved}
run
wrdata top.dat {saved}
.endc
"""


def run_top(setting, current, frame=FRAME, zero=0, name=None):
    """Codes with their strobe times, the restored edges with their levels, from one whole-circuit run.

    The trim port loads a first frame of FIRST_FRAME clocks, then frames of frame clocks and the zero word zero.
    """
    name = name or f"top_{current * 1e9:g}na"
    setting = sim.worker(setting, name)
    stop = CLOCK * (restart_clock(current) + FIRST_FRAME + frame) + 0.3e-6
    body = top_deck(setting, current, stop, frame, zero).replace("top.dat", f"{name}.dat")
    sim.run(setting, name, body)
    time, (restored, frame, *code) = edges.read_table(setting.folder / f"{name}.dat", 10)
    half = setting.vddd / 2
    strobes, _ = edges.crossings(time, frame, half)
    codes = []
    for strobe in strobes:
        at = np.searchsorted(time, strobe + CLOCK / 2)
        codes.append(sum(int(code[k][at] > half) << k for k in range(8)))
    rising, falling = edges.crossings(time, restored, half)
    return np.array(strobes), codes, rising, falling


def boundary_clock(strobe):
    """Index of the sampling clock whose rising edge, at k T + 0.5 ns, launched this strobe."""
    return int(np.floor((strobe - 0.5e-9) / CLOCK))


def main():
    setting = sim.setting("window")
    # the whole-circuit runs are the longest, so they start first, beside the model's curve
    tasks = [("whole circuit", current) for current in CURRENTS] + [("oscillator", current) for current in oscillator.GRID]

    def one(task):
        kind, current = task
        return run_top(setting, current) if kind == "whole circuit" else oscillator.measure(setting, current)

    results = sim.parallel(one, tasks, lambda task: f"{setting.corner} {task[0]} at {task[1] * 1e9:g} nA")
    runs, points = results[:len(CURRENTS)], results[len(CURRENTS):]
    errors, counts, worst, table = [], [], [], ["current_na start_us level half_ns settled_ns error_pct"]
    for current, (strobes, codes, rising, falling) in zip(CURRENTS, runs):
        if len(strobes) <= FRAME_INDEX:
            raise sim.SimulationError(f"{current * 1e9:g} nA: {len(strobes)} frame strobes, too few")
        last = boundary_clock(strobes[FRAME_INDEX]) - LAG
        start, stop = (last - FRAME) * CLOCK + 0.5e-9, last * CLOCK + 0.5e-9
        every = np.sort(np.concatenate([rising, falling]))
        before = every[every <= start]
        if before.size == 0:
            raise sim.SimulationError(f"{current * 1e9:g} nA: no ring edge before the frame")
        level_high = bool(np.isin(before[-1], rising))
        frequency = oscillator.interpolate(points, current)
        duty = float(np.interp(current, [p.current for p in points], [p.duty for p in points]))
        predicted = edges.predicted_count(before[-1], level_high, start, stop, frequency, duty)
        count = codes[FRAME_INDEX]
        direct = edges.edges_in_window(every, start, stop)
        tag = f"{current * 1e9:g}na"
        starts, lengths, levels = edges.half_periods(rising, falling, start, stop)
        settling = edges.settling_errors(lengths, levels, frequency, duty)
        for at, length, high, error in zip(starts, lengths, levels, settling):
            table.append(f"{current * 1e9:g} {at * 1e6:.4f} {'high' if high else 'low'} {length * 1e9:.2f} "
                         f"{length / (1 + error) * 1e9:.2f} {100 * error:+.3f}")
        print(f"count_{tag} = {count}")
        print(f"predicted_{tag} = {predicted}")
        print(f"direct_{tag} = {direct}")
        print(f"phase_{tag} = {(start - before[-1]) * 2 * frequency:.4f}")
        print(f"settle_pct_{tag} = {100 * np.max(np.abs(settling)):.3f}")
        errors.append(abs(count - predicted))
        counts.append(count)
        worst.append(np.max(np.abs(settling)))
    # each half period of the counted frames against the settled ring's, from the model's curve
    (setting.folder / "half_periods.txt").write_text("\n".join(table) + "\n")
    print(f"count_err = {max(errors)}")
    print(f"count_step_min = {min(np.diff(counts))}")
    print(f"settle_pct = {100 * max(worst):.3f}")


if __name__ == "__main__":
    main()
