# ----------------------------------------------------------------------------
# ldo_measure.py  figures of the regulator bench
# ----------------------------------------------------------------------------

import re

import numpy as np


class MeasureError(ValueError):
    pass


# A stepped run counts as settled when its last two windows agree within
# this share of the rail step (0.01 V/V against the line limit of 0.1)
SETTLED_SHARE = 0.01


def _checked(abscissa, value, name):
    abscissa = np.asarray(abscissa, dtype=float)
    value = np.asarray(value, dtype=float)
    if abscissa.ndim != 1 or abscissa.shape != value.shape or abscissa.size < 2:
        raise MeasureError("%s: abscissa and value must be equal 1-D arrays" % name)
    if not np.all(np.isfinite(abscissa)) or not np.all(np.isfinite(value)):
        raise MeasureError("%s: not a number in the data" % name)
    if np.any(np.diff(abscissa) <= 0):
        raise MeasureError("%s: abscissa does not rise" % name)
    return abscissa, value


def _positive(number, name):
    number = float(number)
    if not np.isfinite(number) or number <= 0:
        raise MeasureError("%s must be a positive number, got %r" % (name, number))
    return number


# ----------------------------------------------------------------------------
# DC figures
# ----------------------------------------------------------------------------

def at_load(load, value, wanted, name="sweep"):
    """Value at one load current, interpolated in log(load)."""
    load, value = _checked(load, value, name)
    wanted = _positive(wanted, "load")
    if np.any(load <= 0):
        raise MeasureError("%s: load currents must be positive" % name)
    if not load[0] <= wanted <= load[-1]:
        raise MeasureError("%s: %g A is outside the sweep" % (name, wanted))
    return float(np.interp(np.log(wanted), np.log(load), value))


def line_sensitivity(low, nominal, high, supply):
    """Worst dVREG/dVDD over the two 5 % steps of the supply."""
    supply = _positive(supply, "supply")
    values = np.array([low, nominal, high], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("line sensitivity: not a number among %r" % (values,))
    step = 0.05 * supply
    return float(max(abs(nominal - low), abs(high - nominal)) / step)


def load_error_pct(vreg, target):
    """Largest |VREG - target| over a load sweep, in % of target."""
    target = _positive(target, "target")
    vreg = np.asarray(vreg, dtype=float)
    if vreg.ndim != 1 or vreg.size == 0 or not np.all(np.isfinite(vreg)):
        raise MeasureError("load error: VREG must be a finite 1-D array")
    return float(np.max(np.abs(vreg - target)) / target * 100.0)


def quiescent_nw(supply, supply_current, output_current):
    """Power the regulator keeps for itself, in nW.

    The current delivered to the load is taken off, because its power is
    booked with the load (the charging of X in the power budget).
    """
    supply = _positive(supply, "supply")
    for number in (supply_current, output_current):
        if not np.isfinite(number):
            raise MeasureError("quiescent: not a number among the currents")
    own = supply_current - output_current
    if own < 0:
        raise MeasureError("quiescent: supply delivers less than the load takes")
    return float(supply * own * 1e9)


# ----------------------------------------------------------------------------
# Transient figures
# ----------------------------------------------------------------------------

def droop_mv(time, vreg, start):
    """Largest excursion from the level held just before start, in mV."""
    time, vreg = _checked(time, vreg, "droop")
    if not time[0] < start < time[-1]:
        raise MeasureError("droop: the step at %g s is outside the run" % start)
    before = time < start
    level = vreg[before][-1]
    return float(np.max(np.abs(vreg[~before] - level)) * 1e3)


def settle_us(time, vreg, start, final, tolerance=0.01):
    """Time from start until VREG stays within tolerance of final, in us."""
    time, vreg = _checked(time, vreg, "settle")
    final = _positive(final, "final")
    if not time[0] <= start < time[-1]:
        raise MeasureError("settle: start at %g s is outside the run" % start)
    outside = np.abs(vreg - final) > tolerance * final
    outside &= time >= start
    if outside[-1]:
        raise MeasureError("settle: VREG is not within %.3g %% at the end of the run"
                           % (tolerance * 100))
    if not np.any(outside):
        return 0.0

    # interpolate the last exit from the band
    index = np.nonzero(outside)[0][-1]
    bound = final * (1 + tolerance) if vreg[index] > final else final * (1 - tolerance)
    fraction = (bound - vreg[index]) / (vreg[index + 1] - vreg[index])
    leave = time[index] + fraction * (time[index + 1] - time[index])
    return float((leave - start) * 1e6)


def crossing(time, value, threshold, name="signal"):
    """First rising crossing of threshold, interpolated."""
    time, value = _checked(time, value, name)
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise MeasureError("%s never rises through %g" % (name, threshold))
    i = index[0]
    return float(time[i] + (threshold - value[i]) / (value[i + 1] - value[i])
                 * (time[i + 1] - time[i]))


def cycle_mean(time, value, end, period, cycles, name="cycle mean"):
    """Time-weighted mean of value over whole load cycles that end at end."""
    time, value = _checked(time, value, name)
    period = _positive(period, "period")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise MeasureError("%s: cycles must be a positive integer, got %r" % (name, cycles))
    start = end - cycles * period
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("%s: window %g to %g s is outside the run" % (name, start, end))
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (end - start))


def step_sensitivity(before, after, settled, step):
    """|dVREG / dVDD| of a rail step from cycle means before and after it.

    settled is the mean of the window before the last one. The two must
    agree within SETTLED_SHARE of the step, or the regulator has not settled
    and the figure fails.
    """
    step = _positive(abs(step), "step")
    values = np.array([before, after, settled], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("step sensitivity: not a number among %r" % (values,))
    if abs(after - settled) > SETTLED_SHARE * step:
        raise MeasureError("step sensitivity: VREG still moves by %.3g mV between the last two "
                           "windows" % ((after - settled) * 1e3))
    return float(abs(after - before) / step)


# ----------------------------------------------------------------------------
# Hand-over between runs
# ----------------------------------------------------------------------------

def final_voltages(raw):
    """Node voltages at the last point of an ASCII raw file, by node name.

    Internal nodes of compact models (names with #) are left out, because
    .ic cannot name them and the operating point finds them again.
    """
    lines = raw.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:"))
                    .split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:"))
                     .split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError("raw file: header not understood")
    if points < 1 or count < 2:
        raise MeasureError("raw file: no data")

    names = []
    for line in lines[first:first + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError("raw file: bad variable line %r" % line)
        names.append((fields[1], fields[2]))

    values = " ".join(lines[values_at:]).split()
    if len(values) != points * (count + 1):
        raise MeasureError("raw file: expected %d values, found %d"
                           % (points * (count + 1), len(values)))
    last = [float(value) for value in values[-count:]]

    voltages = {}
    for (name, kind), value in zip(names, last):
        if kind == "voltage" and name.startswith("v(") and "#" not in name:
            voltages[name[2:-1]] = value
    if not voltages:
        raise MeasureError("raw file: no node voltages")
    return voltages


# ----------------------------------------------------------------------------
# Deck checks
# ----------------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def tran_max_step(deck):
    """Largest maximum step over the tran commands of a deck, in s.

    A tran command without a maximum step fails, because ngspice would then
    choose one itself.
    """
    steps = []
    for line in deck.splitlines():
        fields = line.split()
        if not fields or fields[0].lower() not in ("tran", ".tran"):
            continue
        if len(fields) < 5:
            raise MeasureError("tran without a maximum step: %r" % line.strip())
        match = re.match(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", fields[4].lower())
        if not match:
            raise MeasureError("maximum step not understood: %r" % line.strip())
        steps.append(float(match.group(1)) * SUFFIX.get(match.group(2), 1.0))
    if not steps:
        raise MeasureError("the deck has no tran command")
    return max(steps)
