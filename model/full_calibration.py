"""A whole calibration of the converter on transistors, from reset release to cal_busy falling, beside the
model's words at the same corner. It simulates about 1 ms of the whole circuit, hours of CPU, so it runs
outside CI (make full-calibration) and writes its result to doc/full_calibration.md.

Usage: python3 model/full_calibration.py [CORNER] [DESCRIBE]
"""

import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from model import converter, oscillator, sim, window  # noqa: E402

# the search takes about 22 frames of up to 1001 clocks, so the run stops at 1.6 ms or when cal_busy falls
LIMIT = 1.6e-3
# The calibration runs with the window bench's options and its 2 ns step limit, with which the window and
# convert benches never stalled. With a 10 ns limit it stalled with a timestep too small 0.25 ms in, and
# 4.56 us in while the whole-circuit runs tried xtrtol 7 (design failure notes, full calibration on
# transistors stalls).
MAX_STEP = window.MAX_STEP


def deck(setting):
    words = [f"cal_n{k}" for k in range(10)] + [f"cal_zero{k}" for k in range(13)]
    ports = " ".join([f"trim_n{k}" for k in range(10)] + [f"trim_zero{k}" for k in range(13)] + [f"code{k}" for k in range(8)])
    # only the last values are printed, since a table of the whole run would take hundreds of MB
    ends = "\n".join(f'let end_{name} = v({name})[length(time) - 1]\necho "end_{name} = $&end_{name}"'
                      for name in ["cal_busy", "cal_fail"] + words)
    return f"""
.include "{sim.local_copy(setting, "qt_top.spice")}"
{oscillator.sources(50e-9)}
vclk clk 0 pulse(0 {{vddd}} 0 1n 1n {window.CLOCK / 2 - 1e-9:.6g} {window.CLOCK:.6g})
vrst rst_n 0 pwl(0 0 {window.RELEASE:.6g} 0 {window.RELEASE + 1e-9:.6g} {{vddd}})
vcal cal_req 0 0
vload trim_load 0 0
{window.bits(0, 10, "trim_n")}
{window.bits(0, 13, "trim_zero")}
xtop vdda vddd 0 vcm sens ical ibias clk rst_n cal_req trim_load {ports} frame cal_busy cal_fail {" ".join(words)} qt_top
{window.WHOLE_OPTIONS}
.tran 1n {LIMIT:.6g} 0 {MAX_STEP:.3g}
.control
save v(cal_busy) v(cal_fail) {" ".join(f"v({name})" for name in words)}
stop when time > {window.RELEASE + 1e-6:.6g} when v(cal_busy) < {setting.vddd / 2:.4g}
run
let busy_fell = time[length(time) - 1]
echo "busy_fell = $&busy_fell"
let later = busy_fell + {2 * window.CLOCK:.4g}
delete all
stop when time > $&later
resume
{ends}
.endc
"""


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "typ_1p20V_27C"
    describe = sys.argv[2] if len(sys.argv) > 2 else "unknown commit"
    setting = sim.setting("full_calibration", corner)
    started = time.monotonic()

    # the model's words at this corner
    tasks = [("sensor", current) for current in oscillator.GRID] + [("open", 0.0), ("reference", 0.0)]
    points = sim.parallel(lambda task: oscillator.measure(setting, task[1], sel=task[0]), tasks,
                          lambda task: f"{corner} oscillator, {task[0]}")
    grid, opened, reference = points[:-2], points[-2], points[-1]
    ring = converter.Oscillator([p.current for p in grid], [p.frequency for p in grid], reference.frequency,
                                opened.frequency, float(np.mean([p.duty for p in grid])))
    (model,) = converter.calibrate(ring, [0.0])

    # the transistors' own calibration
    run = sim.worker(setting, "calibration")
    outcome = "finished"
    try:
        sim.run(run, "calibration", deck(run))
    except sim.SimulationError as error:
        outcome = f"failed: {error}"
    lines = [
        "# Full calibration on transistors",
        "",
        f"Written by model/full_calibration.py ({describe}, corner {corner}, every block from its schematic",
        "netlist in circuit/, not from the extracted cells). One run of the whole circuit,",
        "the logic cosimulated, from reset release until cal_busy falls, beside the model's calibration at",
        "the same corner from the model's own oscillator runs.",
        "",
    ]
    if outcome == "finished":
        log = (run.folder / "calibration.log").read_text()
        ends = {name: float(value) for name, value in re.findall(r"^(end_\w+|busy_fell) = (\S+)\s*$", log, re.M)}
        half = setting.vddd / 2
        needed = ["busy_fell", "end_cal_busy", "end_cal_fail"] + [f"end_cal_n{k}" for k in range(10)] + \
            [f"end_cal_zero{k}" for k in range(13)]
        if any(name not in ends for name in needed):
            raise sim.SimulationError("the calibration run did not print every word")
        if ends["end_cal_busy"] > half:
            lines += [f"cal_busy did not fall within {LIMIT * 1e3:g} ms: the calibration failed on transistors. "
                      f"The model's words at this corner are N = {model.n} and Z = {model.zero / 8:.3f}."]
        else:
            n = sum(int(ends[f"end_cal_n{k}"] > half) << k for k in range(10))
            zero = sum(int(ends[f"end_cal_zero{k}"] > half) << k for k in range(13))
            clocks = (ends["busy_fell"] - window.RELEASE) / window.CLOCK
            lines += ["| Figure | Transistors | Model |", "|---|---|---|",
                      f"| N | {n} | {model.n} |",
                      f"| Z (edges) | {zero / 8:.3f} | {model.zero / 8:.3f} |",
                      f"| cal_fail | {int(ends['end_cal_fail'] > half)} | {model.fail} |",
                      f"| clocks from reset release to cal_busy falling | {clocks:.0f} | {model.clocks} |",
                      f"| frames of the final N | {clocks / max(n, 1):.2f} | {model.clocks / model.n:.2f} |"]
    else:
        lines += [f"The run {outcome}. The model's words at this corner are N = {model.n} and "
                  f"Z = {model.zero / 8:.3f}."]
    lines += ["", f"The run took {(time.monotonic() - started) / 3600:.2f} hours of wall time.", ""]
    Path(sim.ROOT / "doc" / "full_calibration.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
