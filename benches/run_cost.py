# ----------------------------------------------------------------------------
# run_cost.py  cost and period drift of transient runs
# ----------------------------------------------------------------------------
"""Cost of a transient run from ngspice's `rusage all`, and period drift.

A deck that is judged by these figures ends its control block with
`rusage all` after its last `tran`. The figures of the last transient
analysis are read, so an operating point found by optran is not counted.
"""

import re

import numpy as np


class CostError(ValueError):
    pass


RUSAGE_FIELDS = {
    "iterations": r"Transient iterations",
    "accepted":   r"Accepted timepoints",
    "rejected":   r"Rejected timepoints",
    "tran_s":     r"Transient analysis time(?: \(seconds\))?",
}


def parse_rusage(log):
    """Iterations, accepted and rejected time points and analysis time of the last tran."""
    figures = {}
    for name, label in RUSAGE_FIELDS.items():
        found = re.findall(r"^\s*%s\s*=\s*([-+0-9.eE]+)\s*$" % label, log, re.MULTILINE)
        if not found:
            raise CostError("rusage line '%s' is missing from the log" % name)
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise CostError("rusage line '%s' is garbled: %r" % (name, found[-1]))
    if figures["accepted"] <= 0:
        raise CostError("the transient accepted no time point")
    if min(figures.values()) < 0:
        raise CostError("negative rusage figure: %r" % figures)
    return figures


def per_cycle(figures, cycles, cpu_s):
    """Steps, iterations and CPU seconds per oscillator cycle of one run."""
    if not (np.isfinite(cycles) and cycles > 0):
        raise CostError("oscillator cycles must be positive: %r" % cycles)
    if not (np.isfinite(cpu_s) and cpu_s >= 0):
        raise CostError("CPU seconds must not be negative: %r" % cpu_s)
    return {
        "accepted_per_cycle": figures["accepted"] / cycles,
        "rejected_per_cycle": figures["rejected"] / cycles,
        "iterations_per_step": figures["iterations"] / (figures["accepted"] + figures["rejected"]),
        "cpu_per_cycle_s": cpu_s / cycles,
    }


def combine(costs):
    """Totals of several runs: figures and cycles add, then per_cycle()."""
    if not costs:
        raise CostError("no run to combine")
    total = {name: sum(cost[0][name] for cost in costs) for name in RUSAGE_FIELDS}
    cycles = sum(cost[1] for cost in costs)
    cpu = sum(cost[2] for cost in costs)
    return per_cycle(total, cycles, cpu)


def print_cost(costs, prefix=""):
    """Print the four cost figures of a bench as 'name = value' lines."""
    for name, value in combine(costs).items():
        print("%s%s = %.4g" % (prefix, name, value))


def steps(figures_list):
    """Accepted and rejected steps and iterations a step over several runs
    of a bench with no oscillator."""
    if not figures_list:
        raise CostError("no run to count")
    total = {name: sum(figures[name] for figures in figures_list) for name in RUSAGE_FIELDS}
    return {"accepted_steps": total["accepted"], "rejected_steps": total["rejected"],
            "iterations_per_step": total["iterations"] / (total["accepted"] + total["rejected"])}


def print_steps(figures_list, prefix=""):
    for name, value in steps(figures_list).items():
        print("%s%s = %.6g" % (prefix, name, value))


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

def drift_units_per_ref(edges, unit_s, t_ref, cycles_per_group=1):
    """Slope of the period over a judged window, in finer units per REF cycle.

    edges are the times of successive rising crossings of one cycle (an
    oscillator cycle, or a group of cycles_per_group of them), unit_s is the
    period change of one finer unit for such a cycle, and t_ref the REF
    period. The slope is a least-squares line through the periods against
    their mid times. A positive drift means the period lengthens.
    """
    edges = np.asarray(edges, dtype=float)
    # Two periods are the fewest that bench osc accepts from a run
    if edges.ndim != 1 or edges.size < 3:
        raise CostError("drift needs at least three edges, found %d" % edges.size)
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise CostError("edge times must be finite and increasing")
    if not (np.isfinite(unit_s) and unit_s != 0 and np.isfinite(t_ref) and t_ref > 0):
        raise CostError("finer unit and REF period must be finite and non-zero")
    if cycles_per_group < 1:
        raise CostError("a group holds at least one cycle")
    period = np.diff(edges)
    middle = 0.5 * (edges[1:] + edges[:-1])
    slope = np.polyfit(middle, period, 1)[0]
    return float(slope * t_ref / abs(unit_s))


def drift_of_periods(middles, periods, unit_s, t_ref, codes=None):
    """Slope of chosen periods in finer units per REF cycle, codes taken out.

    middles and periods need not be consecutive, so cycles cut by an
    injected edge can be left out. codes holds the finer code in force
    during each period. One finer unit more shortens a period by unit_s, so
    each period is moved back to code 0 before the line is fitted.
    """
    middles = np.asarray(middles, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if middles.ndim != 1 or middles.size < 3 or middles.shape != periods.shape:
        raise CostError("drift needs at least three periods with their times")
    if not (np.all(np.isfinite(middles)) and np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise CostError("periods must be finite and positive")
    if not (np.isfinite(unit_s) and unit_s != 0 and np.isfinite(t_ref) and t_ref > 0):
        raise CostError("finer unit and REF period must be finite and non-zero")
    if np.ptp(middles) <= 0:
        raise CostError("periods must span some time")
    if codes is not None:
        codes = np.asarray(codes, dtype=float)
        if codes.shape != periods.shape or not np.all(np.isfinite(codes)):
            raise CostError("one finite code is needed for every period")
        periods = periods + codes * abs(unit_s)
    slope = np.polyfit(middles, periods, 1)[0]
    return float(slope * t_ref / abs(unit_s))


def worst_drift(drifts):
    """The drift furthest from zero, with its sign."""
    values = [float(value) for value in drifts]
    if not values or not all(np.isfinite(values)):
        raise CostError("no finite drift to judge: %r" % (drifts,))
    return max(values, key=abs)
