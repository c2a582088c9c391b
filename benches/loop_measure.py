# ----------------------------------------------------------------------------
# loop_measure.py  figures of the closed-loop lock run
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("%s: time and value must be equal 1-D arrays" % name)
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("%s: not a number in the waveform" % name)
    if np.any(np.diff(time) < 0):
        raise MeasureError("%s: time runs backwards" % name)
    return time, value


def crossings(time, value, threshold, rising=True, name="signal"):
    """Interpolated times where value crosses threshold in one direction."""
    time, value = _checked(time, value, name)
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def low_pulses(time, value, threshold, name="signal"):
    """(start, end) of every complete low pulse."""
    falls = crossings(time, value, threshold, rising=False, name=name)
    rises = crossings(time, value, threshold, rising=True, name=name)
    pulses = []
    for start in falls:
        later = rises[rises > start]
        if later.size:
            pulses.append((start, later[0]))
    return np.array(pulses).reshape(-1, 2)


def sample(time, value, at):
    """Linear interpolation of a waveform at the given times."""
    time, value = _checked(time, value, "sample")
    return np.interp(at, time, value)


def ref_fired(reset_starts, ref_edges, window):
    """Mask of resets that start within window after a REF rising edge."""
    reset_starts = np.asarray(reset_starts, dtype=float)
    mask = np.zeros(reset_starts.shape, dtype=bool)
    for edge in ref_edges:
        mask |= (reset_starts >= edge) & (reset_starts <= edge + window)
    return mask


def injection_step_pct(reset_ends, injected, start, stop):
    """Largest deviation of an injection cycle from the mean period, in %.

    reset_ends are the trailing edges of every reset, injected marks those
    fired by REF. A period runs between consecutive trailing edges, and the
    injection cycle is the period that ends on a REF-fired reset. Only
    periods wholly inside [start, stop] count.
    """
    reset_ends = np.asarray(reset_ends, dtype=float)
    injected = np.asarray(injected, dtype=bool)
    if reset_ends.shape != injected.shape:
        raise MeasureError("reset_ends and injected differ in length")
    periods = np.diff(reset_ends)
    ends = reset_ends[1:]
    inside = (reset_ends[:-1] >= start) & (ends <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two periods in the window")
    mean = periods[inside].mean()
    chosen = inside & injected[1:]
    if not np.any(chosen):
        raise MeasureError("no injection cycle in the window")
    return float(np.max(np.abs(periods[chosen] - mean)) / mean * 100.0), float(mean)


def resets_per_ref(reset_ends, ref_edges):
    """Number of reset trailing edges between consecutive REF edges."""
    reset_ends = np.asarray(reset_ends, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    counts = []
    for first, second in zip(ref_edges[:-1], ref_edges[1:]):
        counts.append(int(np.count_nonzero((reset_ends > first) & (reset_ends <= second))))
    return np.array(counts, dtype=int)


def lock_state(time, lock, threshold, stop):
    """Time of the last rising edge of lock and whether it then held to stop.

    Returns (lock_time, held). lock_time is None when lock never rose.
    """
    time, lock = _checked(time, lock, "lock")
    rises = crossings(time, lock, threshold, rising=True, name="lock")
    falls = crossings(time, lock, threshold, rising=False, name="lock")
    if lock[0] > threshold:
        raise MeasureError("lock is already high at the start")
    if rises.size == 0:
        return None, False
    last = rises[-1]
    held = not np.any(falls > last) and sample(time, lock, stop) > threshold
    return float(last), bool(held)


def mean_power(time, current, supply, start, stop):
    """Average power drawn from a supply over [start, stop].

    current is the ngspice branch current of the supply source, which is
    negative when the source delivers power.
    """
    time, current = _checked(time, current, "supply current")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("power window outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    drawn = -np.interp(grid, time, current) * supply
    energy = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid))
    return float(energy / (stop - start))
