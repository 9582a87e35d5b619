import numpy as np


class MeasurementError(ValueError):
    pass


# INPUT CHECKS

def _checked(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.shape != time.shape:
        raise MeasurementError(f"time {time.shape} and voltage {voltage.shape} do not match")
    if time.size < 3:
        raise MeasurementError(f"{time.size} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("waveform holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, voltage


def _window(time, voltage, start, stop):
    keep = time >= start
    if stop is not None:
        keep &= time <= stop
    if np.count_nonzero(keep) < 3:
        raise MeasurementError(f"fewer than 3 samples between {start} and {stop}")
    return time[keep], voltage[keep]


# THRESHOLD CROSSINGS

def _crossings(time, level):
    above = level >= 0

    def interpolate(index):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = level[index], level[index + 1]
        return t0 - v0 * (t1 - t0) / (v1 - v0)

    rising = np.nonzero(~above[:-1] & above[1:])[0]
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    return interpolate(rising), interpolate(falling)


def crossings(time, voltage, threshold):
    """Interpolated times at which voltage crosses threshold upwards and downwards."""
    time, voltage = _checked(time, voltage)
    return _crossings(time, voltage - threshold)


def duty_pct(time, voltage, threshold, start=0.0, stop=None, min_cycles=3):
    """High time over period, in percent, over whole cycles between start and stop."""
    time, voltage = _checked(time, voltage)
    time, voltage = _window(time, voltage, start, stop)
    if not voltage.min() < threshold < voltage.max():
        raise MeasurementError(f"threshold {threshold} outside the swing "
                               f"{voltage.min()} to {voltage.max()}")
    rising, falling = crossings(time, voltage, threshold)
    cycles = len(rising) - 1
    if cycles < min_cycles:
        raise MeasurementError(f"{max(cycles, 0)} whole cycles, need {min_cycles}")

    high = 0.0
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges in the cycle at {begin:.4g} s")
        high += inside[0] - begin
    return 100.0 * high / (rising[-1] - rising[0])


def period(time, voltage, threshold, start=0.0, stop=None, min_cycles=3):
    """Mean period between rising crossings of threshold."""
    time, voltage = _checked(time, voltage)
    time, voltage = _window(time, voltage, start, stop)
    rising, _ = crossings(time, voltage, threshold)
    if len(rising) - 1 < min_cycles:
        raise MeasurementError(f"{max(len(rising) - 1, 0)} whole cycles, need {min_cycles}")
    return (rising[-1] - rising[0]) / (len(rising) - 1)


# FULL-SWING EDGES AND GLITCHES

def edges(time, voltage, vdd, low=0.25, high=0.75):
    """Full-swing edges at vdd/2 and runt excursions.

    An edge must pass from below low*vdd to above high*vdd (or back). An excursion
    that leaves one of those bands and returns to it without reaching the other is
    a runt, whether or not it crossed vdd/2.
    """
    time, voltage = _checked(time, voltage)
    band = np.where(voltage < low * vdd, 0, np.where(voltage > high * vdd, 2, 1))
    first = np.concatenate(([0], np.nonzero(np.diff(band))[0] + 1))
    last = np.concatenate((first[1:] - 1, [len(band) - 1]))

    rising, falling, runts = [], [], []
    settled = None
    settled_end = None
    middle = None
    for begin, end in zip(first, last):
        value = band[begin]
        if value == 1:
            middle = begin
            continue
        if settled is not None and value == settled and middle is not None:
            runts.append(time[middle])
        elif settled is not None and value != settled:
            span = slice(settled_end, begin + 1)
            up, down = _crossings(time[span], voltage[span] - vdd / 2)
            if value == 2:
                rising.append(up[-1])
            else:
                falling.append(down[-1])
        settled = value
        settled_end = end
        middle = None
    return np.array(rising), np.array(falling), np.array(runts)


def phases(rising, falling):
    """High and low phase lengths between alternating full-swing edges."""
    events = sorted([(t, 1) for t in rising] + [(t, 0) for t in falling])
    high, low = [], []
    for (t0, kind0), (t1, kind1) in zip(events[:-1], events[1:]):
        if kind0 == kind1:
            raise MeasurementError(f"two {'rising' if kind0 else 'falling'} edges in a row at {t1:.4g} s")
        (high if kind0 else low).append(t1 - t0)
    return np.array(high), np.array(low)


def glitches(time, voltage, vdd, tolerance=0.1):
    """Runts plus high or low phases shorter than (1 - tolerance) of their median."""
    rising, falling, runts = edges(time, voltage, vdd)
    high, low = phases(rising, falling)
    if len(high) < 3 or len(low) < 3:
        raise MeasurementError(f"{len(high)} high and {len(low)} low phases, need 3 of each")
    short = np.count_nonzero(high < (1 - tolerance) * np.median(high))
    short += np.count_nonzero(low < (1 - tolerance) * np.median(low))
    return len(runts) + short


def gaps(time, voltage, vdd, clock_period, longest=1.5):
    """Low phases longer than longest clock periods: the stops of a gated clock."""
    rising, falling, _ = edges(time, voltage, vdd)
    _, low = phases(rising, falling)
    return int(np.count_nonzero(low > longest * clock_period))


# INTEGRALS

def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, ends interpolated."""
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start} to {stop} outside {time[0]} to {time[-1]}")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


# SEEDS

def extremes(values, count):
    """Least and greatest of exactly count finite values, one a seed."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size != count:
        raise MeasurementError(f"{values.size} seed values, expected {count}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("seed values hold non-finite entries")
    return float(values.min()), float(values.max())
