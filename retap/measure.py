# ==============================================================================
# measure.py  waveform measurements of retap benches
# ==============================================================================
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or file that cannot give the figure asked for."""


# ------------------------------------------------------------------ wrdata files

def read_wrdata(path, names):
    """Read an ngspice wrdata file whose vectors were written in the order of names.

    Both layouts are read: a time column before every vector (the default) or one time column
    (wr_singlescale). The file must have no header line. Returns the time axis and a dict of
    the named columns.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError("no column names given for %s" % path)
    if len(set(names)) != len(names):
        raise MeasureError("column names repeat: %s" % names)
    if not path.is_file():
        raise MeasureError("wrdata file %s not found" % path)

    rows = []
    width = None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError("%s line %d is not numeric: %r" % (path, number, line.strip()[:60]))
            if width is None:
                width = len(row)
                if width not in (2 * len(names), len(names) + 1):
                    raise MeasureError("%s has %d columns, expected %d or %d for %d vectors"
                                       % (path, width, 2 * len(names), len(names) + 1, len(names)))
            elif len(row) != width:
                raise MeasureError("%s line %d has %d columns, expected %d (short column)"
                                   % (path, number, len(row), width))
            rows.append(row)
    if len(rows) < 2:
        raise MeasureError("%s holds %d rows, too few for a waveform" % (path, len(rows)))

    table = np.array(rows)
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError("%s has a non-finite value in row %d, column %d" % (path, row + 1, column + 1))

    if width == 2 * len(names):
        time = table[:, 0]
        for index in range(1, len(names)):
            if not np.allclose(table[:, 2 * index], time, rtol=0, atol=1e-18):
                raise MeasureError("%s: time column of %s differs from the first" % (path, names[index]))
        columns = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    else:
        time = table[:, 0]
        columns = {name: table[:, index + 1] for index, name in enumerate(names)}

    steps = np.diff(time)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 2
        raise MeasureError("%s: time axis is not increasing at row %d" % (path, row))
    return time, columns


# ------------------------------------------------------------------ helpers

def _check_waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values differ in shape: %s, %s" % (time.shape, values.shape))
    if time.size < 2:
        raise MeasureError("waveform has fewer than two samples")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("waveform holds a non-finite value")
    if (np.diff(time) <= 0).any():
        raise MeasureError("time axis is not increasing")
    return time, values


def _window(time, values, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("window %.4g to %.4g s lies outside the waveform (%.4g to %.4g s)"
                           % (start, stop, time[0], time[-1]))
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, v


def _integral(time, values, start, stop):
    t, v = _window(time, values, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def mean_level(time, values, start, stop):
    """Mean of values over the window from start to stop."""
    if stop <= start:
        raise MeasureError("the window from %.4g to %.4g s is empty" % (start, stop))
    return _integral(time, values, start, stop) / (stop - start)


def crossings(time, values, level, edge="rise"):
    """Times where values cross level, linearly interpolated; edge is rise, fall or both."""
    time, values = _check_waveform(time, values)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError("edge must be rise, fall or both, not %r" % edge)
    above = values >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0 = values[change]
    v1 = values[change + 1]
    t0 = time[change]
    t1 = time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def worst_spread(groups):
    """Largest difference between the members of any one group of values."""
    spreads = []
    for group in groups:
        values = np.asarray(group, dtype=float)
        if values.size < 2 or not np.isfinite(values).all():
            raise MeasureError("a group needs two or more finite values: %s" % (values,))
        spreads.append(values.max() - values.min())
    if not spreads:
        raise MeasureError("no groups given")
    return float(max(spreads))


# ------------------------------------------------------------------ spectrum

def spectrum_centroid(time, voltage, f_min=2e9, step=1e-12, resolution=0.1e6):
    """Power-weighted centroid and width of the -10 dB band around the largest peak above f_min.

    The waveform is resampled at step and the line joining its ends is removed, so the window
    must start and end at the idle level. Zero-padding sets the bin spacing to resolution or
    finer. Returns (centroid, bandwidth) in Hz.
    """
    time, voltage = _check_waveform(time, voltage)
    count = int(math.floor((time[-1] - time[0]) / step)) + 1
    if count < 16:
        raise MeasureError("waveform spans %d samples at %.3g s, too few" % (count, step))
    grid = time[0] + step * np.arange(count)
    samples = np.interp(grid, time, voltage)
    samples = samples - np.linspace(samples[0], samples[-1], count)

    length = 1 << int(math.ceil(math.log2(max(count, 1.0 / (step * resolution)))))
    power = np.abs(np.fft.rfft(samples, length)) ** 2
    freq = np.fft.rfftfreq(length, step)
    search = np.nonzero(freq >= f_min)[0]
    if search.size == 0:
        raise MeasureError("no spectrum above %.3g Hz at a %.3g s step" % (f_min, step))
    peak = search[np.argmax(power[search])]
    if power[peak] <= 0:
        raise MeasureError("waveform has no power above %.3g Hz" % f_min)

    floor = power[peak] / 10.0
    low = peak
    while low > 0 and power[low - 1] >= floor:
        low -= 1
    high = peak
    while high < power.size - 1 and power[high + 1] >= floor:
        high += 1
    if low == 0 or high == power.size - 1:
        raise MeasureError("the -10 dB band around %.4g Hz reaches the end of the spectrum"
                           % freq[peak])

    band = slice(low, high + 1)
    centroid = float(np.sum(freq[band] * power[band]) / np.sum(power[band]))

    def edge(inner, outer):
        share = (power[inner] - floor) / (power[inner] - power[outer])
        return freq[inner] + share * (freq[outer] - freq[inner])

    return centroid, float(edge(high, high + 1) - edge(low, low - 1))


# ------------------------------------------------------------------ ring

def _rises_after(time, voltage, start):
    """The waveform from start on, and its mid-level rising crossings."""
    time, voltage = _check_waveform(time, voltage)
    after = time >= start
    if after.sum() < 2:
        raise MeasureError("no samples after %.4g s" % start)
    t = time[after]
    v = voltage[after]
    return t, v, crossings(t, v, 0.5 * (v.max() + v.min()), "rise")


def ring_period(time, voltage, start, cycles=4):
    """Mean period of the mid-level rising crossings after start, over at least cycles cycles."""
    _, _, rises = _rises_after(time, voltage, start)
    if rises.size < cycles + 1:
        raise MeasureError("%d whole cycles after %.4g s, at least %d needed"
                           % (max(rises.size - 1, 0), start, cycles))
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def ring_drift(time, voltage, start, cycles=4):
    """Change of the ring period from one cycle to the next, in ppm of the mean period.

    The slope of a straight line through the periods of at least cycles whole cycles after
    start, so a ring whose bias is still settling shows a drift while a settled one reads near 0.
    """
    _, _, rises = _rises_after(time, voltage, start)
    periods = np.diff(rises)
    if periods.size < cycles:
        raise MeasureError("%d whole cycles after %.4g s, at least %d needed"
                           % (periods.size, start, cycles))
    slope = np.polyfit(np.arange(periods.size), periods, 1)[0]
    return float(slope / periods.mean() * 1e6)


def tap_interval(first, last, start, hops, level):
    """Mean delay per hop between two taps on the first wave after start.

    first and last are each (time, p_side, n_side) of one tap. Each tap's time is the mean of
    its two sides' first crossings of level, so rise and fall delays count alike. The first tap
    is taken after start and the last tap after the first tap's earlier side, so that an edge
    still leaving the end of the line at start is not taken for the wave.
    """
    if hops <= 0:
        raise MeasureError("hops must be positive, not %g" % hops)
    times = []
    after = start
    for time, p_side, n_side in (first, last):
        sides = []
        for values in (p_side, n_side):
            found = crossings(time, values, level, "both")
            found = found[found >= after]
            if found.size == 0:
                raise MeasureError("a tap never crosses %.3g V after %.4g s" % (level, after))
            sides.append(found[0])
        times.append(0.5 * (sides[0] + sides[1]))
        after = min(sides)
    interval = (times[1] - times[0]) / hops
    if interval <= 0:
        raise MeasureError("the last tap switches before the first (%.4g s per hop)" % interval)
    return float(interval)


def ring_startup(time, voltage, start, swing):
    """Time from start to the first cycle whose swing reaches 90% of swing.

    A cycle runs from one mid-level rising crossing to the next, and the time returned is that
    of its first crossing.
    """
    if swing <= 0:
        raise MeasureError("full swing must be positive, not %g" % swing)
    t, v, rises = _rises_after(time, voltage, start)
    for first, second in zip(rises[:-1], rises[1:]):
        inside = (t >= first) & (t <= second)
        if v[inside].max() - v[inside].min() >= 0.9 * swing:
            return float(first - start)
    raise MeasureError("no cycle after %.4g s reaches 90%% of %.3g V" % (start, swing))


# ------------------------------------------------------------------ burst

def burst_cycles(time, voltage, idle=None, least=0.01):
    """Current pulses that pull the load at least half of the largest excursion below idle.

    A pulse is counted when the load falls past half the largest excursion, and the next one
    only after it has come back within a quarter of it, so that ripple on one dip counts once.
    A largest excursion under least (in volts) is no burst, and fails rather than counting
    numerical ripple.
    """
    time, voltage = _check_waveform(time, voltage)
    if idle is None:
        idle = voltage[0]
    dip = idle - voltage
    largest = dip.max()
    if largest < least:
        raise MeasureError("the load falls at most %.3g V below its idle level of %.4g V, "
                           "no burst" % (largest, idle))
    count = 0
    armed = True
    for value in dip:
        if armed and value >= 0.5 * largest:
            count += 1
            armed = False
        elif not armed and value < 0.25 * largest:
            armed = True
    return count


def burst_shift(first, second, span, step=0.5e-12):
    """Delay of the second burst against the first, each timed from its own TRIG edge.

    first and second are (time, voltage, trig_time). Both are resampled from their TRIG edge
    over span, and the peak of their cross-correlation is refined by a parabola.
    """
    resampled = []
    for time, voltage, trig in (first, second):
        time, voltage = _check_waveform(time, voltage)
        if trig < time[0] or trig + span > time[-1]:
            raise MeasureError("burst window %.4g to %.4g s lies outside the waveform"
                               % (trig, trig + span))
        grid = trig + step * np.arange(int(span / step) + 1)
        samples = np.interp(grid, time, voltage)
        resampled.append(samples - samples[0])
    a, b = resampled
    if not (np.any(a) and np.any(b)):
        raise MeasureError("a burst is flat over its window")

    length = 1 << int(math.ceil(math.log2(2 * a.size)))
    correlation = np.fft.irfft(np.fft.rfft(b, length) * np.conj(np.fft.rfft(a, length)), length)
    peak = int(np.argmax(correlation))
    left = correlation[peak - 1]
    right = correlation[(peak + 1) % length]
    curvature = left - 2 * correlation[peak] + right
    offset = 0.0 if curvature == 0 else 0.5 * (left - right) / curvature
    lag = peak if peak < length // 2 else peak - length
    return float((lag + offset) * step)


def bpsk_error_pct(shift, centre):
    """Error of a BPSK delay against half an RF cycle at centre, in percent of that half cycle."""
    if centre <= 0:
        raise MeasureError("centre frequency must be positive, not %g" % centre)
    half = 0.5 / centre
    return float(100.0 * abs(shift - half) / half)


# ------------------------------------------------------------------ energy

def energy_per_pulse(time, supplies, start, stop, quiet, period=60e-9):
    """Energy of one pulse in pJ.

    supplies holds (current, volts) for each supply, the current on the time axis and positive
    where the supply delivers it. Charge is integrated from start to stop, and the mean current
    over the quiet window (a, b) stands for the rest of the period.
    """
    time = np.asarray(time, dtype=float)
    if stop - start > period:
        raise MeasureError("the integration window of %.4g s exceeds the period of %.4g s"
                           % (stop - start, period))
    quiet_start, quiet_stop = quiet
    total = 0.0
    supplies = list(supplies)
    if not supplies:
        raise MeasureError("no supplies given")
    for index, (current, volts) in enumerate(supplies):
        time, current = _check_waveform(time, current)
        charge = _integral(time, current, start, stop)
        idle = _integral(time, current, quiet_start, quiet_stop) / (quiet_stop - quiet_start)
        energy = volts * (charge + idle * (period - (stop - start)))
        if energy < 0:
            raise MeasureError("supply %d delivers negative energy (%.4g J): check the sign of its "
                               "current" % (index, energy))
        total += energy
    return total * 1e12
