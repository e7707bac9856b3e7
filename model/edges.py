"""Edge times, frequency, duty and window counts from sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measurement needs."""


def crossings(time, volts, level):
    """Rising and falling crossing times of level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise MeasureError("time and voltage must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    above = volts > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = volts[change], volts[change + 1]
    t0, t1 = time[change], time[change + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[change + 1]
    return at[rising], at[~rising]


def frequency_and_duty(rising, falling, periods, skip=0):
    """Mean frequency over a whole number of periods, and the share of that time spent high."""
    rising, falling = np.asarray(rising, float), np.asarray(falling, float)
    if periods < 1 or rising.size < skip + periods + 1:
        raise MeasureError(f"{rising.size} rising edges, fewer than the {skip + periods + 1} needed")
    start, stop = rising[skip], rising[skip + periods]
    inside = falling[(falling > start) & (falling <= stop)]
    if inside.size != periods:
        raise MeasureError(f"{inside.size} falling edges between {periods} periods; the waveform is not a clean square wave")
    starts = rising[skip:skip + periods]
    high = np.sum(inside - starts)
    return periods / (stop - start), high / (stop - start)


def edges_in_window(edges, start, stop):
    """Edges in the half-open window (start, stop]."""
    edges = np.asarray(edges, float)
    if stop <= start:
        raise MeasureError("the window ends before it starts")
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def predicted_count(last_edge, level_high, start, stop, frequency, duty):
    """Edges that a ring of this frequency and duty makes in (start, stop], given its last edge before start.

    level_high tells whether the output is high after that edge, so the next half period is the low one then.
    With a duty of one half this is floor(phase + 2 f (stop - start)), where phase = (start - last_edge) 2 f.
    """
    if not (frequency > 0 and 0 < duty < 1):
        raise MeasureError("frequency must be positive and duty between 0 and 1")
    if last_edge > start or stop <= start:
        raise MeasureError("the last edge must come before the window, and the window must end after it starts")
    period = 1.0 / frequency
    halves = (duty * period, (1.0 - duty) * period)
    # high now, so a falling edge comes next, after the high half period
    turn = 0 if level_high else 1
    time, count = last_edge, 0
    for _ in range(10_000_000):
        time += halves[turn]
        turn ^= 1
        if time > stop:
            return count
        if time > start:
            count += 1
    raise MeasureError("the window holds too many edges")


def half_periods(rising, falling, start, stop):
    """Half periods that begin and end inside (start, stop]: their start times, lengths, and True where high."""
    rising, falling = np.asarray(rising, float), np.asarray(falling, float)
    every = np.concatenate([rising, falling])
    high = np.concatenate([np.ones(rising.size, bool), np.zeros(falling.size, bool)])
    order = np.argsort(every, kind="stable")
    every, high = every[order], high[order]
    if np.any(high[1:] == high[:-1]):
        raise MeasureError("rising and falling edges do not alternate")
    if stop <= start:
        raise MeasureError("the window ends before it starts")
    inside = (every > start) & (every <= stop)
    times, levels = every[inside], high[inside]
    if times.size < 2:
        raise MeasureError("the window holds no whole half period")
    return times[:-1], np.diff(times), levels[:-1]


def settling_errors(lengths, levels, frequency, duty):
    """Each half period against the settled ring's high or low half, as a fraction of it."""
    if not (frequency > 0 and 0 < duty < 1):
        raise MeasureError("frequency must be positive and duty between 0 and 1")
    lengths, levels = np.asarray(lengths, float), np.asarray(levels, bool)
    settled = np.where(levels, duty, 1.0 - duty) / frequency
    return lengths / settled - 1.0


def read_table(path, columns):
    """A table that ngspice's wrdata wrote: pairs of time and value for each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]
