# ----------------------------------------------------------------------------
# blocks_check.py  expected sequences and edge timing for the block bench
# ----------------------------------------------------------------------------

import numpy as np


class CheckError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveform access
# ----------------------------------------------------------------------------

def _signal(table, name):
    if "time" not in table:
        raise CheckError("table has no time column")
    if name not in table:
        raise CheckError("table has no column %s" % name)
    time = np.asarray(table["time"], dtype=float)
    values = np.asarray(table[name], dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise CheckError("column %s does not match the time column" % name)
    if time.size < 2:
        raise CheckError("column %s has fewer than two points" % name)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise CheckError("column %s holds a value that is not finite" % name)
    if np.any(np.diff(time) < 0):
        raise CheckError("time does not increase")
    return time, values


def crossings(time, values, level, edge):
    """Times at which values cross level, rising or falling, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if edge not in ("rise", "fall"):
        raise CheckError("edge must be rise or fall, not %r" % (edge,))
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(table, name, when, threshold):
    time, values = _signal(table, name)
    if when < time[0] or when > time[-1]:
        raise CheckError("%s has no value at %g s" % (name, when))
    return bool(np.interp(when, time, values) > threshold)


# ----------------------------------------------------------------------------
# Divider reference model
# ----------------------------------------------------------------------------

class DividerModel:
    """Count, parked flag and REFL samples as the interface defines them.

    None stands for a state that the stimulus has not set yet.
    """

    def __init__(self, n):
        if int(n) != n or not 2 <= n <= 15:
            raise CheckError("ratio %r is outside 2 to 15" % (n,))
        self.n = int(n)
        self.count = None
        self.parked = None
        self.arm = None
        self.trial = None
        self.inject = None

    def preset(self):
        self.count = self.n - 1
        self.parked = True

    def sample(self, arm, trial, inject):
        self.arm, self.trial, self.inject = bool(arm), bool(trial), bool(inject)

    def clock(self):
        if self.count is None:
            return
        if self.count == self.n - 1:
            if self.trial is None or self.arm is None:
                self.count = self.parked = None
            elif self.trial and not self.arm:
                self.parked = True
            else:
                self.count = 0
                self.parked = False
        else:
            self.count += 1

    def outputs(self):
        """(SEL, NTH, PARK), each None where it is not known."""
        last = None if self.count is None else self.count == self.n - 1
        if last is None or self.inject is None or self.trial is None:
            sel = None if last is not False else False
        else:
            sel = last and (self.inject or self.trial)
        nth = self.parked
        if self.parked is None:
            park = None
        elif not self.parked:
            park = False
        else:
            park = None if self.arm is None else not self.arm
        return sel, nth, park


def divider_errors(table, n, vreg_half, logic_half, settle=1e-9):
    """Compare SEL, NTH and PARK with the reference model.

    table holds time and the columns PGB, REFL, EN_OSC, ARM, TRIAL, INJ_EN,
    SEL, NTH and PARK. Every edge of PGB, REFL and EN_OSC bounds an interval,
    and each interval longer than twice settle is checked at its middle, so an
    output that moves on the wrong edge of the 3 ns reset pulse is caught.
    Returns (errors, checked, mismatches).
    """
    names = ["PGB", "REFL", "EN_OSC", "ARM", "TRIAL", "INJ_EN", "SEL", "NTH", "PARK"]
    for name in names:
        _signal(table, name)
    time = np.asarray(table["time"], dtype=float)

    events = []
    for when in crossings(time, table["PGB"], vreg_half, "rise"):
        events.append((when, "clock"))
    for when in crossings(time, table["PGB"], vreg_half, "fall"):
        events.append((when, "mark"))
    for when in crossings(time, table["REFL"], vreg_half, "fall"):
        events.append((when, "sample"))
    for when in crossings(time, table["REFL"], vreg_half, "rise"):
        events.append((when, "mark"))
    for when in crossings(time, table["EN_OSC"], logic_half, "fall"):
        events.append((when, "disable"))
    for when in crossings(time, table["EN_OSC"], logic_half, "rise"):
        events.append((when, "enable"))
    if not any(kind == "clock" for _, kind in events):
        raise CheckError("PGB has no rising edge")
    if not any(kind == "sample" for _, kind in events):
        raise CheckError("REFL has no falling edge")
    events.sort()

    model = DividerModel(n)
    enabled = level_at(table, "EN_OSC", time[0], logic_half)
    if not enabled:
        model.preset()
    errors, checked, mismatches = 0, 0, []
    bounds = [when for when, _ in events] + [time[-1]]
    for index, (when, kind) in enumerate(events):
        if kind == "disable":
            enabled = False
        elif kind == "enable":
            enabled = True
        elif kind == "sample":
            model.sample(level_at(table, "ARM", when, logic_half),
                         level_at(table, "TRIAL", when, logic_half),
                         level_at(table, "INJ_EN", when, logic_half))
        elif kind == "clock" and enabled:
            model.clock()
        if not enabled:
            model.preset()

        start, end = when, bounds[index + 1]
        if end - start < 2 * settle:
            continue
        middle = 0.5 * (start + end)
        for name, expected in zip(["SEL", "NTH", "PARK"], model.outputs()):
            if expected is None:
                continue
            checked += 1
            seen = level_at(table, name, middle, vreg_half)
            if seen != expected:
                errors += 1
                mismatches.append((middle, name, expected, seen))
    return errors, checked, mismatches


# ----------------------------------------------------------------------------
# Phase detector flop
# ----------------------------------------------------------------------------

def bbpd_errors(table, vreg_half, settle=1e-9):
    """EARLY against CMP AND SEL, and SELD against SEL, taken at each rising
    edge of REFL.

    Both halves of every REFL period are checked at their middle, so a flop
    that samples on the falling edge is caught. Returns (errors, checked,
    mismatches), with one check for each output in each half period.
    """
    for name in ["REFL", "CMP", "SEL", "EARLY", "SELD"]:
        _signal(table, name)
    time = np.asarray(table["time"], dtype=float)
    rises = crossings(time, table["REFL"], vreg_half, "rise")
    falls = crossings(time, table["REFL"], vreg_half, "fall")
    if rises.size == 0:
        raise CheckError("REFL has no rising edge")
    events = sorted([(when, "clock") for when in rises] + [(when, "mark") for when in falls])

    expected = None
    errors, checked, mismatches = 0, 0, []
    bounds = [when for when, _ in events] + [time[-1]]
    for index, (when, kind) in enumerate(events):
        if kind == "clock":
            selected = level_at(table, "SEL", when, vreg_half)
            expected = {"EARLY": level_at(table, "CMP", when, vreg_half) and selected,
                        "SELD": selected}
        start, end = when, bounds[index + 1]
        if expected is None or end - start < 2 * settle:
            continue
        middle = 0.5 * (start + end)
        for name in ["EARLY", "SELD"]:
            checked += 1
            seen = level_at(table, name, middle, vreg_half)
            if seen != expected[name]:
                errors += 1
                mismatches.append((middle, name, expected[name], seen))
    return errors, checked, mismatches


# ----------------------------------------------------------------------------
# Delay and power
# ----------------------------------------------------------------------------

def worst_delay(table, source, target, source_half, target_half, start=0.0):
    """Largest delay from an edge of source to the same edge of target.

    Edges before start (the power-up of the run) are ignored. Every later
    edge of source must be followed by its edge on target before the next
    edge of source, or the check cannot run.
    """
    time, a = _signal(table, source)
    _, y = _signal(table, target)
    worst = None
    for edge in ("rise", "fall"):
        starts = crossings(time, a, source_half, edge)
        starts = starts[starts > start]
        ends = crossings(time, y, target_half, edge)
        if starts.size == 0:
            raise CheckError("%s has no %s edge" % (source, edge))
        others = crossings(time, a, source_half, "fall" if edge == "rise" else "rise")
        for begin in starts:
            later = ends[ends > begin]
            following = others[others > begin]
            if later.size == 0 or (following.size and later[0] > following[0]):
                raise CheckError("%s does not follow the %s edge of %s at %g s"
                                 % (target, edge, source, begin))
            delay = later[0] - begin
            worst = delay if worst is None else max(worst, delay)
    return worst


def average(table, name, start, end):
    """Time average of a column over [start, end]."""
    time, values = _signal(table, name)
    if not time[0] <= start < end <= time[-1]:
        raise CheckError("window %g to %g s is outside the run" % (start, end))
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside],
                        [np.interp(end, time, values)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - start))


def settled_average(table, name, start, end, tolerance=0.1):
    """Time average over [start, end] of a column that has settled.

    The two halves of the window must agree within tolerance of the larger
    one, or the check cannot run.
    """
    middle = 0.5 * (start + end)
    first = average(table, name, start, middle)
    second = average(table, name, middle, end)
    if abs(second - first) > tolerance * max(abs(first), abs(second)):
        raise CheckError("%s moves from %g to %g within the window" % (name, first, second))
    return average(table, name, start, end)


def static_current(table, names, start, end):
    """Largest settled supply current of the given states, which must all drain."""
    if not names:
        raise CheckError("no state to measure")
    currents = [settled_average(table, name, start, end) for name in names]
    for name, current in zip(names, currents):
        if current <= 0:
            raise CheckError("%s averages %g A, which is not a drain" % (name, current))
    return max(currents)
