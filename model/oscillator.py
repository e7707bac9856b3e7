"""Frequency-current curve of the front end, ring and restorer, from transistor runs."""

import dataclasses

import numpy as np

from . import edges, sim

PEDESTAL_GUESS = 4e-9
# the model's grid brackets 10, 50 and 90 nA and leaves out 50 nA, where it is compared with a direct run
GRID = [10e-9, 30e-9, 40e-9, 60e-9, 70e-9, 90e-9]
F100_GUESS = 2.9e6
ENABLE = 0.5e-6
# pb and node X take about four periods at 100 nA to settle after the ring starts, 0.85 % of the period
# at the second and 0.01 % at the sixth (typ_1p20V_27C), so timing starts this long after enable
SETTLE = 1.5e-6


def sources(current):
    """Supplies, vcm, the sensor at this current and the two references, as every bench has them."""
    return f""".include "{sim.ROOT}/bench/sources.spice"
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vcm vcm 0 0.6
xsensor vcm sens qt_sensor iin={current:.6g}
xical vcm ical qt_reference iref=80n
xibias vcm ibias qt_reference iref=100n"""


def core_deck(setting, iin, stop, clock=True, save="v(xcore.restored)", table="restored.dat", extra="", step=2e-9):
    """Front end, ring, restorer and edge detector with the bench's sources, enabled at 0.5 us."""
    clk = "vclk clk 0 pulse(0 {vddd} 0 1n 1n 30.25n 62.5n)" if clock else "vclk clk 0 0"
    return f"""
.include "{sim.local_copy(setting, "qt_core.spice")}"
{sources(iin)}
{clk}
ven osc_en 0 pulse(0 {{vddd}} {ENABLE:.6g} 1n 1n 1 2)
vpreset preset 0 0
vsel_s sel_s 0 {{vddd}}
vsel_r sel_r 0 0
xcore vdda vddd 0 vcm sens ical ibias clk osc_en sel_s sel_r preset edge qt_core
{extra}
.tran {step:.3g} {stop:.6g}
.control
save {save}
run
wrdata {table} {save}
.endc
"""


@dataclasses.dataclass
class Point:
    current: float
    frequency: float
    duty: float


def measure(setting, current, periods=None, clock=False, name=None):
    """Frequency and duty at one input current, over whole periods once the ring has settled.

    Timing starts at the first rising edge after SETTLE, and never before the second edge after enable,
    because the stage nodes start from their reset levels. Below 20 nA fewer periods are taken, since
    each is long and the kit's devices force short steps.
    """
    periods = periods or (3 if current < 20e-9 else 5)
    guess = F100_GUESS * (current + PEDESTAL_GUESS) / (100e-9 + PEDESTAL_GUESS)
    stop = ENABLE + max(SETTLE, 1.3 / guess) + 1.3 * (periods + 1) / guess
    name = name or f"osc_{current * 1e9:g}na"
    setting = sim.worker(setting, name)
    # a step limit of a two-hundredth of the period, 2 to 10 ns, keeps the edges sharp and the slow ramps cheap
    step = min(max(1 / (200 * guess), 2e-9), 10e-9)
    for _ in range(3):
        sim.run(setting, name, core_deck(setting, current, stop, clock=clock, table=f"{name}.dat", step=step))
        time, (volts,) = edges.read_table(setting.folder / f"{name}.dat", 1)
        rising, falling = edges.crossings(time, volts, setting.vddd / 2)
        skip = max(1, int(np.count_nonzero(rising < ENABLE + SETTLE)))
        if rising.size >= skip + periods + 1:
            frequency, duty = edges.frequency_and_duty(rising, falling, periods, skip)
            return Point(current, frequency, duty)
        stop *= 2
    raise sim.SimulationError(f"{name}: the ring gave {rising.size} rising edges, too few to measure")


def curve(setting, currents, clock=False):
    return sim.parallel(lambda current: measure(setting, current, clock=clock), currents,
                         lambda current: f"{setting.corner} oscillator at {current * 1e9:g} nA")


def interpolate(points, current):
    """Frequency at any current from the measured grid, by a monotone cubic through the points."""
    from scipy.interpolate import PchipInterpolator

    grid = np.array([point.current for point in points])
    if np.any(np.diff(grid) <= 0):
        raise ValueError("the grid of currents must rise")
    return float(PchipInterpolator(grid, [point.frequency for point in points])(current))


def line_deviation(currents, frequencies, full_scale_current=100e-9):
    """Worst distance from the least-squares line, as a share of the line's span from 0 to full scale."""
    currents, frequencies = np.asarray(currents, float), np.asarray(frequencies, float)
    if currents.size < 3 or currents.shape != frequencies.shape or not np.all(np.isfinite(frequencies)):
        raise ValueError("a line fit needs three or more finite points")
    slope, offset = np.polyfit(currents, frequencies, 1)
    if slope <= 0:
        raise ValueError("the frequency does not rise with current")
    return float(np.max(np.abs(frequencies - (slope * currents + offset))) / (slope * full_scale_current))
