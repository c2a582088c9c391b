# ----------------------------------------------------------------------------
# osc_measure.py  period, current model and code-space arithmetic
# ----------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _finite_pair(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("waveform needs two equal 1-D arrays of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, values


def crossings(time, values, level, rising=True):
    """Times where values cross level, linearly interpolated between points."""
    time, values = _finite_pair(time, values)
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.where(below & above)[0] if rising else np.where(~below & ~above)[0]
    start, end = values[index], values[index + 1]
    share = (level - start) / (end - start)
    return time[index] + share * (time[index + 1] - time[index])


def periods(time, values, level, skip=1):
    """Periods between successive rising crossings, the first skip crossings left out."""
    edges = crossings(time, values, level, rising=True)[skip:]
    if edges.size < 3:
        raise MeasureError("fewer than two whole periods after settling (%d edges)" % edges.size)
    return np.diff(edges)


def mean_period(time, values, level, skip=1):
    return float(np.mean(periods(time, values, level, skip)))


# ----------------------------------------------------------------------------
# Reset pulse
# ----------------------------------------------------------------------------

def reset_pulses(time, reset, x, level, skip=1):
    """Width of each reset pulse and X at its trailing edge, first skip pulses left out."""
    time, reset = _finite_pair(time, reset)
    x = _finite_pair(time, x)[1]
    rises = crossings(time, reset, level, rising=True)
    falls = crossings(time, reset, level, rising=False)
    widths, residuals = [], []
    for rise in rises[skip:]:
        later = falls[falls > rise]
        if later.size == 0:
            break
        widths.append(later[0] - rise)
        residuals.append(float(np.interp(later[0], time, x)))
    if not widths:
        raise MeasureError("no whole reset pulse after settling")
    return np.array(widths), np.array(residuals)


def reset_dip(time, rail, reset, level, skip=1):
    """Mean dip of the rail at a reset and its rise over the ramp that follows.

    The dip is the rail just before the reset rises less its lowest value
    up to the next reset. The rise is the rail at the next reset less the
    rail where the reset ends, which is what X gains over its ramp.
    """
    time, rail = _finite_pair(time, rail)
    reset = _finite_pair(time, reset)[1]
    rises = crossings(time, reset, level, rising=True)[skip:]
    falls = crossings(time, reset, level, rising=False)
    dips, gains = [], []
    for start, following in zip(rises[:-1], rises[1:]):
        ends = falls[(falls > start) & (falls < following)]
        if ends.size == 0:
            raise MeasureError("reset at %g s has no trailing edge before the next" % start)
        inside = (time >= start) & (time <= following)
        before = float(np.interp(start, time, rail))
        dips.append(before - float(np.min(rail[inside])))
        gains.append(float(np.interp(following, time, rail) - np.interp(ends[0], time, rail)))
    if not dips:
        raise MeasureError("fewer than two resets after settling")
    return float(np.mean(dips)), float(np.mean(gains))


def trip_voltage(x, out, level):
    """Input voltage where a DC transfer curve first rises through level."""
    points = crossings(x, out, level, rising=True)
    if points.size == 0:
        raise MeasureError("the comparator output never crosses %g V" % level)
    return float(points[0])


# ----------------------------------------------------------------------------
# Current model
# ----------------------------------------------------------------------------

def code_current(off, selected, chosen):
    """Current into X of a code from each bit measured alone.

    Every branch is independent, so a code's current is the all-off current
    plus the change that each chosen bit makes on its own.
    """
    off = np.asarray(off, dtype=float)
    total = off.copy()
    for name in chosen:
        if name not in selected:
            raise MeasureError("no current measured for bit %s" % name)
        alone = np.asarray(selected[name], dtype=float)
        if alone.shape != off.shape:
            raise MeasureError("bit %s has %s points, the off current %s"
                               % (name, alone.shape, off.shape))
        total += alone - off
    if not np.all(np.isfinite(total)):
        raise MeasureError("current holds nan or inf")
    return total


def unit_current(bits, weights, quantum, tolerance=0.02):
    """One unit current per voltage from bits measured alone, by their weights.

    A least-squares fit of bit = weight * unit at every voltage. Each bit must
    match its weight within tolerance, plus six quanta of the solver.
    """
    weights = np.asarray(_positive(weights, "weights"))
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != weights.size or not np.all(np.isfinite(bits)):
        raise MeasureError("need one finite current sweep for each of %d bits" % weights.size)
    unit = weights @ bits / (weights @ weights)
    if np.any(unit <= 0):
        raise MeasureError("unit current is not positive")
    expected = np.outer(weights, unit)
    if np.any(np.abs(bits - expected) > tolerance * expected + 6 * quantum):
        worst_bit = int(np.argmax(np.max(np.abs(bits - expected) / expected, axis=1)))
        raise MeasureError("bit %d departs from its weight beyond %g" % (worst_bit, tolerance))
    return unit


def harmonic_current(voltages, currents, v_trip, points=400):
    """Harmonic mean of I(V) over the ramp from 0 to v_trip.

    The charging time is the integral of C dV / I(V), so with C constant over
    the ramp the period follows C v_trip over this mean. Returns 0 when the
    current is not positive everywhere on the ramp (X never reaches the trip).
    """
    voltages, currents = _finite_pair(voltages, currents)
    if not (0 < v_trip <= voltages[-1]) or voltages[0] > 0:
        raise MeasureError("trip voltage %g V lies outside the sweep" % v_trip)
    ramp = np.linspace(0, v_trip, points)
    current = np.interp(ramp, voltages, currents)
    if np.any(current <= 0):
        return 0.0
    inverse = 1 / current
    return float(v_trip / (np.sum((inverse[1:] + inverse[:-1]) / 2) * (ramp[1] - ramp[0])))


def fit_period(currents, periods_s):
    """Charge Q and delay t_d of T = Q / I + t_d by least squares."""
    currents = _positive(currents, "currents")
    periods_s = _positive(periods_s, "periods")
    if len(currents) != len(periods_s) or len(currents) < 2:
        raise MeasureError("a fit needs two or more pairs of current and period")
    if max(currents) / min(currents) < 1.05:
        raise MeasureError("fit currents are too close together")
    design = np.column_stack([1 / np.array(currents), np.ones(len(currents))])
    (charge, delay), *_ = np.linalg.lstsq(design, np.array(periods_s), rcond=None)
    if charge <= 0:
        raise MeasureError("fitted charge is not positive: %g C" % charge)
    return float(charge), float(delay)


def model_frequency(current, charge, delay):
    if not (math.isfinite(current) and current >= 0):
        raise MeasureError("current must be finite and not negative: %r" % current)
    if current == 0:
        return 0.0
    return 1 / (charge / current + delay)


# ----------------------------------------------------------------------------
# Code-space figures
# ----------------------------------------------------------------------------

def _positive(values, name):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no %s given" % name)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError("%s must be finite and positive: %s" % (name, values))
    return values


def overlap_bits(span_hz, steps_hz):
    """log2 of a lower array's span over the larger upper step next to the code."""
    span = _positive([span_hz], "span")[0]
    return math.log2(span / max(_positive(steps_hz, "steps")))


def carry_codes(first, second, smallest=2, bits=13):
    """Upper codes c of every carry c - 1 -> c with c = m * 2^k, k >= smallest.

    Only carries whose two codes both lie between first and second (in
    either order) are returned.
    """
    codes = []
    for value in (first, second):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise MeasureError("coarse code must be an integer: %r" % (value,))
        if not 0 <= value <= 2 ** bits - 1:
            raise MeasureError("coarse code %d is outside 0 to %d" % (value, 2 ** bits - 1))
        codes.append(int(value))
    low, high = sorted(codes)
    spacing = 2 ** smallest
    start = (low // spacing + 1) * spacing
    return list(range(start, high + 1, spacing))


def steps_pct(frequencies_hz):
    """Largest step between neighbouring codes, in percent of the lower frequency."""
    values = _positive(frequencies_hz, "frequencies")
    if len(values) < 2:
        raise MeasureError("a step needs two frequencies")
    return max(abs(high - low) / min(high, low) * 100 for low, high in zip(values, values[1:]))


def error_pct(frequency_hz, target_hz):
    frequency, target = _positive([frequency_hz, target_hz], "frequencies")
    return abs(frequency - target) / target * 100


def worst(figures, largest):
    """(key, value) of the largest (or smallest) figure in a dict."""
    if not figures:
        raise MeasureError("no figures to pick from")
    for key, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError("figure %s is not a finite number: %r" % (key, value))
    key = (max if largest else min)(figures, key=figures.get)
    return key, figures[key]


def repair_false_points(values, quantum, factor=2.0, largest=2):
    """Replace isolated false operating points of a smooth DC sweep.

    ngspice can settle one point of a sweep on a false root (microamps where
    its neighbours carry nanoamps). An interior point whose distance from the
    mean of its two neighbours exceeds factor times their difference, plus
    six solver quanta, is replaced by that mean. More than largest such
    points, or a jump of that size at an end, raises. Returns the repaired
    copy and the count.
    """
    values = np.array(values, dtype=float)
    if values.ndim != 1 or values.size < 5 or not np.all(np.isfinite(values)):
        raise MeasureError("need a finite sweep of at least five points")
    middle = 0.5 * (values[:-2] + values[2:])
    allowed = factor * np.abs(values[2:] - values[:-2]) + 6 * quantum
    false = np.nonzero(np.abs(values[1:-1] - middle) > allowed)[0] + 1
    if false.size > largest:
        raise MeasureError("%d false points in one sweep" % false.size)
    if np.any(np.diff(false) == 1):
        raise MeasureError("two neighbouring false points in one sweep")
    for end, inner, next_inner in ((0, 1, 2), (-1, -2, -3)):
        step = abs(values[inner] - values[next_inner])
        if abs(values[end] - values[inner]) > 4 * factor * step + 6 * quantum:
            raise MeasureError("a false point at an end of the sweep")
    for index in false:
        values[index] = 0.5 * (values[index - 1] + values[index + 1])
    return values, int(false.size)
