# ----------------------------------------------------------------------------
# trip_measure.py  periods, rail-step shifts and trip margins
# ----------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def _checked(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != values.shape:
        raise MeasureError("%s: waveform is empty or its length differs from time" % name)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("%s: waveform is not finite" % name)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("%s: time does not increase" % name)
    return time, values


def crossings(time, values, level, rising=True, name="signal"):
    """Interpolated times at which a waveform crosses level in one direction."""
    time, values = _checked(time, values, name)
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def low_pulses(time, values, level, name="signal"):
    """(start, end) of every complete low pulse, such as the reset on PGB."""
    falls = crossings(time, values, level, rising=False, name=name)
    rises = crossings(time, values, level, rising=True, name=name)
    pulses = []
    for fall in falls:
        after = rises[rises > fall]
        if after.size:
            pulses.append((fall, after[0]))
    return np.array(pulses).reshape(-1, 2)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite values to pick a worst from: %r" % (values,))
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Rail step
# ----------------------------------------------------------------------------

def step_shift(ends, step_at, until, before=6, window=4):
    """Frequency shift in % for one rail step, from the ends of the resets.

    The reference is the mean frequency of the last `before` periods that end
    by step_at. After the step, every run of `window` consecutive periods that
    starts at or after step_at and ends by `until` is averaged. The transient
    figure is the one of these furthest from the reference, and the settled
    figure is the last one.
    """
    ends = np.asarray(ends, dtype=float)
    if ends.ndim != 1 or ends.size < 2 or np.any(np.diff(ends) <= 0):
        raise MeasureError("reset times are missing or out of order")
    if not until > step_at:
        raise MeasureError("the window after the step is empty")
    starts, periods = ends[:-1], np.diff(ends)

    prior = periods[ends[1:] <= step_at]
    if prior.size < before:
        raise MeasureError("only %d periods before the step, %d needed" % (prior.size, before))
    reference = 1.0 / prior[-before:].mean()

    after = periods[(starts >= step_at) & (ends[1:] <= until)]
    if after.size < window + 1:
        raise MeasureError("only %d periods after the step, %d needed" % (after.size, window + 1))
    means = np.array([after[k:k + window].mean() for k in range(after.size - window + 1)])
    shifts = (1.0 / means / reference - 1.0) * 100.0
    return {"before_hz": reference,
            "transient_pct": worst(shifts),
            "settled_pct": float(shifts[-1]),
            "periods_after": int(after.size)}


# ----------------------------------------------------------------------------
# Trip margins
# ----------------------------------------------------------------------------

def trip_level(time, x, cmp, cmp_level, start, stop):
    """Median of X at the rising comparator crossings between start and stop.

    This is the X voltage at which a trip is seen, comparator delay included.
    """
    time, x = _checked(time, x, "x")
    trips = crossings(time, cmp, cmp_level, rising=True, name="cmp")
    trips = trips[(trips > start) & (trips < stop)]
    if trips.size < 2:
        raise MeasureError("only %d comparator trips between %.4g and %.4g s" % (trips.size, start, stop))
    return float(np.median(np.interp(trips, time, x)))


def ramp_crossing(time, x, level, start, stop, fit_span):
    """Time at which X first reaches level after start.

    When X is still below level at stop, the ramp over the last fit_span
    before stop is fitted with a parabola and extended to level. Returns the
    time and whether it was extrapolated.
    """
    time, x = _checked(time, x, "x")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("X has fewer than four points between %.4g and %.4g s" % (start, stop))
    up = crossings(time[inside], x[inside], level, rising=True, name="x")
    if up.size:
        return float(up[0]), False

    span = inside & (time >= max(start, stop - fit_span)) & (time < stop)
    if np.count_nonzero(span) < 4:
        raise MeasureError("too few points of X to extend its ramp")
    t, v = time[span] - stop, x[span]
    a, b, c = np.polyfit(t, v, 2)
    c -= level
    disc = b * b - 4 * a * c
    if b <= 0 or disc < 0:
        raise MeasureError("the ramp of X does not reach %.4g V" % level)
    # Stable form of the root nearest to stop, which stays exact as a -> 0
    root = -2 * c / (b + math.sqrt(disc))
    if root < 0:
        raise MeasureError("X passed %.4g V before %.4g s without a crossing" % (level, stop))
    if root > fit_span:
        raise MeasureError("X extended by %.3g s, more than the %.3g s it was fitted on" % (root, fit_span))
    return float(stop + root), True


def nth_trip(table, start_edge, judge_edge, n, v_trip, pgb_level, fit_span):
    """Time of the Nth trip of the group that start_edge fires.

    The group must hold exactly n resets that begin between its two REF edges:
    the one that the start edge fires and n - 1 fired by the comparator. Cycle
    N starts at the end of the last of them.
    """
    resets = low_pulses(table["time"], table["pgb"], pgb_level, name="pgb")
    inside = resets[(resets[:, 0] >= start_edge) & (resets[:, 0] < judge_edge)]
    if inside.shape[0] != n:
        raise MeasureError("%d resets between REF edges at %.5g and %.5g s, expected %d"
                           % (inside.shape[0], start_edge, judge_edge, n))
    begin = inside[-1, 1]
    trip, extended = ramp_crossing(table["time"], table["x"], v_trip, begin, judge_edge, fit_span)
    return {"trip": trip, "extended": extended, "margin": judge_edge - trip,
            "first_reset": float(inside[0, 0]), "periods": np.diff(inside[:, 1])}


def bias_units(margin_inject, margin_trial, margin_stepped, units):
    """Trial bias in code units from three trip margins.

    A margin is the judging REF edge less the Nth trip, so it grows with the
    current. margin_stepped is a trial at `units` codes above margin_trial.
    A positive bias means that the trial reads slower than the injected cycle
    and needs that many more units to flip at the same point.
    """
    values = [margin_inject, margin_trial, margin_stepped]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError("trip margins must be finite numbers: %r" % (values,))
    if units == 0:
        raise MeasureError("the stepped trial must differ in code")
    per_unit = (margin_stepped - margin_trial) / units
    if per_unit <= 0:
        raise MeasureError("a code step of %d moved the trip margin by %.4g s, not earlier"
                           % (units, margin_stepped - margin_trial))
    return (margin_inject - margin_trial) / per_unit, per_unit
