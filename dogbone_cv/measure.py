"""Transfer, settling, wake-up and offset figures of the converter."""

import numpy as np

FULL_SCALE_V = 1.0     # nominal differential output span, wide range
READ_MARGIN_S = 20e-9  # vd is read this long before valid falls


class MeasureError(ValueError):
    pass


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instants):
    time = np.asarray(time, float)
    instants = np.atleast_1d(instants)
    if len(time) < 2 or np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError("a read instant lies outside the record")
    return np.interp(instants, time, np.asarray(signal, float))


def read_instants(time, valid, logic_high):
    """Each conversion is read at the end of its hold, just before valid falls."""
    falls = crossings(time, valid, logic_high / 2, rising=False)
    if len(falls) == 0:
        raise MeasureError("valid never falls, so no conversion finished")
    return falls - READ_MARGIN_S


def line_fit(x, y):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 3 or np.ptp(x) == 0:
        raise MeasureError("a line fit needs at least three distinct displacements")
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def full_scale(x, y):
    """Output span between the smallest and the largest displacement, signed."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    return y[np.argmax(x)] - y[np.argmin(x)]


def nonlinearity_pct(x, y):
    """Largest distance from the best-fit line, in percent of the measured full scale."""
    slope, intercept = line_fit(x, y)
    span = full_scale(x, y)
    if span == 0:
        raise MeasureError("the output does not move, so nonlinearity is undefined")
    residual = np.asarray(y, float) - (slope * np.asarray(x, float) + intercept)
    return 100 * np.max(np.abs(residual)) / abs(span)


def sensitivity_ratio(x_narrow, y_narrow, x_wide, y_wide):
    slope_wide = line_fit(x_wide, y_wide)[0]
    if slope_wide == 0:
        raise MeasureError("the wide range has no sensitivity")
    return line_fit(x_narrow, y_narrow)[0] / slope_wide


def wakeup_time(start, read_times, reads, band=0.002 * FULL_SCALE_V):
    """Time from start to the first read within band of the settled value, which is the last read.
    The two last reads must agree within band, or the output has not settled and the figure is refused."""
    order = np.argsort(read_times)
    read_times, reads = np.asarray(read_times, float)[order], np.asarray(reads, float)[order]
    if len(reads) < 3:
        raise MeasureError("wake-up needs at least three reads")
    settled = reads[-1]
    if abs(reads[-2] - settled) > band:
        raise MeasureError("the last two reads differ by more than the band, so the output has not settled")
    within = np.flatnonzero(np.abs(reads - settled) <= band)
    outside = np.flatnonzero(np.abs(reads - settled) > band)
    first = within[within > outside[-1]][0] if len(outside) else within[0]
    return read_times[first] - start


def worst_magnitude(values):
    """The entry of largest magnitude, kept with its sign."""
    values = np.asarray(values, float)
    if len(values) == 0:
        raise MeasureError("nothing to pick from")
    return values[np.argmax(np.abs(values))]


def mean_plus_3sigma(values):
    values = np.asarray(values, float)
    if len(values) < 2:
        raise MeasureError("an offset statistic needs at least two samples")
    return abs(values.mean()) + 3 * values.std(ddof=1)


def swing(time, signal, starts, ends):
    """Lowest and highest signal over the windows that run from each start to the first end after it.
    A start with no end after it opens no window."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    starts, ends = np.sort(np.asarray(starts, float)), np.sort(np.asarray(ends, float))
    low, high = np.inf, -np.inf
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            continue
        end = later[0]
        inside = signal[(time > start) & (time < end)]
        edges = value_at(time, signal, [start, end])
        low = min(low, inside.min(initial=np.inf), edges.min())
        high = max(high, inside.max(initial=-np.inf), edges.max())
    if not np.isfinite(low):
        raise MeasureError("no window closes inside the record")
    return low, high
