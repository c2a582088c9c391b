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


# ----------------------------------------------------------------------------
# Code steps of the running oscillator
# ----------------------------------------------------------------------------
# The overlap and finer-step rows are measured on the oscillator's own
# periods. The run at each found code goes on after its reach window with a
# sequence of codes, a segment each: CT at full range, CT at 0, CF at 0 and
# at full range, the found code again, and last CC with its lowest set bit
# cleared. The end of the reach window is the found code's first segment.
# Each segment leaves out the period in which its code changes and `settle`
# whole periods after it, then averages `count` periods. The two found-code
# segments give a straight line of its frequency through the run, and every
# segment is read against that line at its own mid time, which takes out a
# linear drift.
#
# A coarse bit that is selected charges its middle node from ground through
# its own current, 2.2 us at ss, so the run never selects one: the coarse
# step deselects the lowest set bit of CC, comes last, and is divided by that
# bit's weight in LSBs (the bits are drawn in exact fin ratios).
#
# The fine step is the fine span over its 63 LSBs. At ss one fine LSB is
# about 39 ppm of the period, against a drift of the regulated rail of a few
# ppm a period after the reach window, while the span is 63 times larger.
# The fine bits are drawn in exact fin ratios with pull-ups sized for equal
# drop, so in the schematic the local step equals the mean step to the
# drivers' drop match; mismatch is the business of bench osc_mm.

SEGMENT_LABELS = ("base", "ct_full", "ct0", "cf0", "cf_full", "base_end", "cc_next")


def step_segments(codes, coarse_bits=13, fine_bits=6, finer_units=32):
    """(label, codes) of each segment of the code-step run at a found code.

    CT goes to full range first, which selects the fewest units at once.
    The coarse neighbour is CC with its lowest set bit cleared, which only
    deselects that bit; coarse_lsbs gives its weight.
    """
    for field, top in (("cc", 2 ** coarse_bits - 1), ("cf", 2 ** fine_bits - 1), ("ct", finer_units)):
        value = codes.get(field)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise MeasureError("%s = %r is not a code from 0 to %d" % (field, value, top))
    cf_top = 2 ** fine_bits - 1
    base = {field: int(codes[field]) for field in ("band", "cc", "cf", "ct")}
    if base["cc"] == 0:
        raise MeasureError("a coarse step needs a set bit of CC")
    cc_next = base["cc"] & (base["cc"] - 1)
    return [("base", dict(base)),
            ("ct_full", dict(base, ct=finer_units)),
            ("ct0", dict(base, ct=0)),
            ("cf0", dict(base, cf=0)),
            ("cf_full", dict(base, cf=cf_top)),
            ("base_end", dict(base)),
            ("cc_next", dict(base, cc=cc_next))]


def coarse_lsbs(segments):
    """Weight in coarse LSBs of the bit that the coarse segment clears."""
    codes = dict(segments)
    weight = codes["base"]["cc"] - codes["cc_next"]["cc"]
    if weight <= 0 or weight & (weight - 1):
        raise MeasureError("the coarse segment does not clear one bit (%d LSBs)" % weight)
    return weight


def segment_frequencies(edges, starts, settle, count):
    """(mid time, mean frequency, standard error) of each segment.

    edges are the rising crossings of the run, starts the times at which
    each segment's code is asked for. A segment skips the period in which
    its code changed and settle whole periods, then takes count periods, all
    before the next segment starts.
    """
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and increasing")
    if starts.ndim != 1 or starts.size < 2 or np.any(np.diff(starts) <= 0):
        raise MeasureError("segment starts must be at least two increasing times")
    if settle < 0 or count < 2:
        raise MeasureError("a segment needs settle >= 0 and at least two periods")
    ends = np.append(starts[1:], np.inf)
    result = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        later = edges[edges > start]
        used = later[settle:settle + count + 1]
        if used.size < count + 1 or used[-1] >= end:
            raise MeasureError("segment %d holds fewer than %d settled periods" % (index, count))
        frequencies = 1 / np.diff(used)
        error = float(np.std(frequencies, ddof=1) / math.sqrt(count))
        result.append((float(0.5 * (used[0] + used[-1])), float(np.mean(frequencies)), error))
    return result


def step_rows(labels, segments, finer_units=32, fine_lsbs=63, coarse_lsbs=1, resolved=4.0):
    """Fine and finer overlap (bits) and the mean finer step (%) from one code-step run.

    labels and segments are in run order, as step_segments and
    segment_frequencies give them. Each segment's change is read against the
    line through the two found-code segments. The coarse change is divided
    by coarse_lsbs. A span or step that is not `resolved` times its standard
    error raises.
    """
    labels = list(labels)
    if sorted(labels) != sorted(SEGMENT_LABELS) or len(segments) != len(labels):
        raise MeasureError("the run holds segments %r, expected %r" % (labels, SEGMENT_LABELS))
    for _, frequency, error in segments:
        if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(error) and error >= 0):
            raise MeasureError("segment frequency %r (error %r) is not a positive number"
                               % (frequency, error))
    by = dict(zip(labels, segments))
    (t0, f0, e0), (t1, f1, e1) = by["base"], by["base_end"]
    slope = (f1 - f0) / (t1 - t0)

    def change(label):
        when, frequency, error = by[label]
        return frequency - (f0 + slope * (when - t0)), error

    def difference(first, second, name):
        (a, error_a), (b, error_b) = change(first), change(second)
        span, error = abs(b - a), math.hypot(error_a, error_b)
        if span <= resolved * error:
            raise MeasureError("%s of %.1f Hz is not resolved (standard error %.1f Hz)"
                               % (name, span, error))
        return span

    value, error = change("cc_next")
    error = math.hypot(error, 0.5 * math.hypot(e0, e1))
    if abs(value) <= resolved * error:
        raise MeasureError("coarse step of %.1f Hz is not resolved (standard error %.1f Hz)"
                           % (abs(value), error))
    if not (isinstance(coarse_lsbs, int) and coarse_lsbs >= 1):
        raise MeasureError("coarse_lsbs must be a whole number of LSBs, got %r" % (coarse_lsbs,))
    coarse = abs(value) / coarse_lsbs
    fine_span = difference("cf0", "cf_full", "fine span")
    finer_span = difference("ct0", "ct_full", "finer span")
    fine = fine_span / fine_lsbs
    centre = 0.5 * (f0 + f1)
    return {"fine_overlap_bits": overlap_bits(fine_span, [coarse]),
            "finer_overlap_bits": overlap_bits(finer_span, [fine]),
            "finer_step_pct": 100 * finer_span / finer_units / centre,
            "coarse_step_hz": coarse, "fine_step_hz": fine, "fine_span_hz": fine_span,
            "finer_span_hz": finer_span, "drift_hz_per_s": slope}
