"""Frequency-current curve of the front end, ring and restorer, from transistor runs."""

import dataclasses

import numpy as np

from . import edges, sim

PEDESTAL_GUESS = 4e-9
# the model's grid brackets 10, 50 and 90 nA and leaves out 50 nA, where it is compared with a direct run
GRID = [10e-9, 30e-9, 70e-9, 100e-9]
F100_GUESS = 2.8e6
# The ring runs from the start, from stage 1's capacitor held empty in the operating point. Enabled by an
# edge instead, its first switching pulled pb down by about 8 mV, which recovered with a time constant of
# about 0.8 us, so the first period was 9 % short and the period took about 4 us to settle within 0.1 %
# (typ_1p20V_27C, extracted core, 100 nA). Started with the capacitor empty, the first period at 100 nA is
# 0.6 to 5.7 % short, and three periods from the first rise after 3.6 us are within 0.05 % of the period at
# 7 us at all five corners (the osc deck's note). A slow ring takes SETTLE_PERIODS as well, so timing starts
# after SETTLE or SETTLE_PERIODS, whichever is later, and a slow ring is timed over fewer periods.
SETTLE = 3.6e-6
SETTLE_PERIODS = 3
PERIODS = 3
SLOW_PERIODS = 2
SLOW = 20e-9
# A charge tolerance of 1e-15 in place of sign-off's 1e-16 cuts the time points of these runs by about
# 30 %. On the osc deck at typ_1p20V_27C (extracted core) f100 moved by 0.005 % and duty by 0.01 %.
# A looser reltol while the ring settles left pb off its level for over a microsecond (0.2 % in f at
# 50 nA), so reltol stays at sign-off's value throughout.
OPTIONS = ".option chgtol=1e-15"


def sources(current):
    """Supplies, vcm, the sensor at this current and the two references, as every bench has them."""
    return f""".include "{sim.ROOT}/bench/sources.spice"
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vcm vcm 0 0.6
xsensor vcm sens qt_sensor iin={current:.6g}
xical vcm ical qt_reference iref=80n
xibias vcm ibias qt_reference iref=100n"""


def core_deck(setting, iin, stop, clock=True, save="v(xcore.restored)", table="restored.dat", extra="",
              step=2e-9, sel="sensor", sel_r=None, preset="0"):
    """Front end, ring, restorer and edge detector with the bench's sources, the ring running from the start.

    sel picks what feeds node X: the sensor, the calibration reference, or neither (open). sel_r and preset,
    where given, are the sources' values in place of the held levels.
    """
    sel_s, held_r = {"sensor": ("{vddd}", "0"), "reference": ("0", "{vddd}"), "open": ("0", "0")}[sel]
    sel_r = sel_r or held_r
    # a held clock stays high, so the first flip-flop's master is shut and the restorer drives only its input switch
    clk = "vclk clk 0 pulse(0 {vddd} 0 1n 1n 30.25n 62.5n)" if clock else "vclk clk 0 {vddd}"
    return f"""
.include "{sim.local_copy(setting, "qt_core.spice")}"
{sources(iin)}
{clk}
ven osc_en 0 {{vddd}}
.ic v(xcore.xring.n1)=0
vpreset preset 0 {preset}
vsel_s sel_s 0 {sel_s}
vsel_r sel_r 0 {sel_r}
xcore vdda vddd 0 vcm sens ical ibias clk osc_en sel_s sel_r preset edge qt_core
{extra}
{OPTIONS}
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


def measure(setting, current, periods=None, clock=False, name=None, sel="sensor", extra=""):
    """Frequency and duty at one input current, over whole periods of the settled ring.

    With sel="open" the current is ignored and the ring runs on the pedestal alone; with
    sel="reference" it runs on the 80 nA reference.
    """
    feed = {"sensor": current, "reference": 80e-9, "open": 0.0}[sel]
    periods = periods or (SLOW_PERIODS if feed < SLOW else PERIODS)
    guess = F100_GUESS * (feed + PEDESTAL_GUESS) / (100e-9 + PEDESTAL_GUESS)
    settled = max(SETTLE, 1.2 * SETTLE_PERIODS / guess)
    stop = settled + 1.3 * (periods + 1) / guess
    name = name or (f"osc_{current * 1e9:g}na" if sel == "sensor" else f"osc_{sel}")
    setting = sim.worker(setting, name)
    # a step limit of a two-hundredth of the period, 2 to 20 ns, keeps the edges sharp and the slow ramps cheap
    step = min(max(1 / (200 * guess), 2e-9), 20e-9)
    for _ in range(3):
        sim.run(setting, name, core_deck(setting, current, stop, clock=clock, table=f"{name}.dat", step=step,
                                         sel=sel, extra=extra))
        time, (volts,) = edges.read_table(setting.folder / f"{name}.dat", 1)
        rising, falling = edges.crossings(time, volts, setting.vddd / 2)
        skip = max(int(np.count_nonzero(rising < settled)), SETTLE_PERIODS)
        if rising.size >= skip + periods + 1:
            frequency, duty = edges.frequency_and_duty(rising, falling, periods, skip)
            return Point(feed, frequency, duty)
        # A ring slower than the guess gives too few edges however late it is timed, so the next run
        # takes its guess from the last edges that this one gave.
        if rising.size >= 2:
            last = rising[-min(rising.size, 4):]
            guess = min(guess, (last.size - 1) / (last[-1] - last[0]))
        settled = max(settled + (SETTLE_PERIODS + 1) / guess, SETTLE, 1.2 * SETTLE_PERIODS / guess)
        stop = settled + 1.3 * (periods + 1) / guess
    raise sim.SimulationError(f"{name}: the ring gave {rising.size} rising edges, too few to measure a settled period")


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
