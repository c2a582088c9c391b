# ----------------------------------------------------------------------------
# trial.py  trial decision against the injected decision
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import models                    # noqa: E402
import run_cost                  # noqa: E402
import spice                     # noqa: E402
import supply                    # noqa: E402
import trip_measure as measure   # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "trial.sp"

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

N_DIVIDE   = supply.N_DIVIDE
T_REF      = supply.T_REF
T_ENABLE   = 100e-9        # EN_OSC rises, X is still held
T_REF_FALL = 200e-9        # first falling REF edge samples TRIAL, INJ_EN and ARM
T_START    = 500e-9        # REF edge that starts the oscillator
T_REF_EDGE = 1e-9
R_REF      = 1e3           # source impedance of the reference clock
T_LOGIC    = 20e-9         # logic outputs move this long after a REF edge
FIT_SPAN   = 100e-9        # ramp of X fitted when REF comes before the trip
STOP_AFTER = 20e-9         # run ends this long after the judging edge

# Injected groups before the trial. After the start from the transient
# operating point the injected margin still moves from group to group, and
# the last two give the settling figure. The last group is the reference.
GROUPS     = 3
TRIAL_EDGE = 2             # restart edge of the trial after edge GROUPS

# The finer unit comes from two free runs from one start with CT stepped by
# CT_STEP, compared period by period so that their common settling cancels.
# Runs at different codes still differ by some tens of ppm, so a step below
# RESOLUTION_PPM (a few ppm at ss) is replaced by the unit's share of the
# charging current. That estimate leaves out the delays and read 337 ps
# against 314 ps from the free runs at tt.
CT_STEP        = 16
RESOLUTION_PPM = 200

COLUMNS    = ["ref", "refl", "x", "cmp", "pgb", "vreg", "park", "early"]

# Transient operating point, and the form a run repeats when it fails. At ff
# Newton stops about 1 us into the 10 ns form at some codes. The 1 ns form
# reaches the point that gmin and source stepping give, in about 3 CPU
# minutes.
OP_PLAIN    = "optran 0 0 0 10n 10u 0"
OP_FALLBACK = "optran 0 0 0 1n 10u 0"


def stepped_code(ct):
    """CT of the second free run: CT_STEP above, or below near the top."""
    return ct + CT_STEP if ct + CT_STEP <= supply.FINER_UNITS else ct - CT_STEP


def edge_count(groups):
    return groups + TRIAL_EDGE + 2


def params(groups=GROUPS):
    return {"t_enable": T_ENABLE, "t_ref_fall": T_REF_FALL,
            "t_start": T_START, "t_ref": T_REF, "groups": groups,
            "t_ref_edge": T_REF_EDGE, "t_logic": T_LOGIC,
            "t_logic_edge": supply.T_LOGIC_EDGE, "r_ref": R_REF,
            "r_logic": supply.R_LOGIC, "c_drive": supply.C_DRIVE,
            "t_stop": T_START + (edge_count(groups) - 1) * T_REF + STOP_AFTER}


def group_edges(groups):
    """(start, judge) REF edge of every measured group, by label."""
    if groups < 2:
        raise measure.MeasureError("at least two injected groups are needed, got %r" % groups)
    labels = {"inject%d" % k: (k, k + 1) for k in range(groups)}
    labels["trial"] = (groups + TRIAL_EDGE, groups + TRIAL_EDGE + 1)
    return labels


def ref_edges(table, vreg, count):
    """Rising edges of REFL, which clocks the phase detector and fires the
    reset. At ff the reset falls before REF itself reaches half the rail."""
    edges = measure.crossings(table["time"], table["refl"], vreg / 2, rising=True, name="refl")
    edges = edges[edges > T_START - T_REF / 4]
    if edges.size != count:
        raise measure.MeasureError("%d REF edges in the run, expected %d" % (edges.size, count))
    return edges


def decisions(table, edges, labels, supply_v):
    """EARLY read a quarter REF period after each judging edge."""
    read = {}
    for label, (_, judge) in labels.items():
        when = min(edges[judge] + T_REF / 4, table["time"][-1])
        read[label] = int(np.interp(when, table["time"], table["early"]) > supply_v / 2)
    return read


# ----------------------------------------------------------------------------
# Finer unit
# ----------------------------------------------------------------------------

def free_step(ends, stepped_ends, first, count):
    """Mean period of a free run and its change when CT steps.

    ends and stepped_ends are reset ends of two runs from one start. Periods
    first .. first + count - 1 are compared pair by pair, and the change is
    the held period less the stepped one.
    """
    ends = np.asarray(ends, dtype=float)
    stepped_ends = np.asarray(stepped_ends, dtype=float)
    for values, name in ((ends, "held code"), (stepped_ends, "stepped code")):
        if values.ndim != 1 or values.size < first + count + 1 or np.any(np.diff(values) <= 0):
            raise measure.MeasureError("reset times of the %s run are missing, short or out of order"
                                       % name)
    window = slice(first, first + count)
    periods = np.diff(ends)[window]
    return float(periods.mean()), float(np.mean(periods - np.diff(stepped_ends)[window]))


def unit_time(period, change, units, fraction, n=N_DIVIDE, resolution_ppm=None):
    """Time of one finer unit over a group of n periods, and its source.

    change is the period change for a step of `units` finer units (free_step).
    When the step moves the period by less than resolution_ppm, the time is
    estimated instead from fraction, the current of one finer unit over the
    charging current at the code. Returns the time and True when it comes
    from the free runs.
    """
    if resolution_ppm is None:
        resolution_ppm = RESOLUTION_PPM
    values = [period, change, fraction]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values) or not period > 0:
        raise measure.MeasureError("period, change and current fraction must be finite: %r" % (values,))
    if units == 0:
        raise measure.MeasureError("the stepped run must differ in code")
    if abs(change) / period * 1e6 >= resolution_ppm:
        per_unit = n * change / units
        if not per_unit > 0:
            raise measure.MeasureError("a code step of %d moved the period by %.4g s, not shorter"
                                       % (units, -change))
        return per_unit, True
    if not fraction > 0:
        raise measure.MeasureError("the finer unit's share of the current must be positive, got %r"
                                   % fraction)
    return n * period * fraction, False


def finer_unit(env, header, codes, workdir, ends=None):
    """Time of one finer unit over a group at codes.

    ends may hold the reset ends of a free run at codes that the code search
    made already. The share of one finer unit in the current comes from the
    code search, or from the unit currents when the search did not run. The
    stepped free run is left out when that share puts the step far below
    RESOLUTION_PPM.
    """
    workdir = Path(workdir)
    if "finer_ratio" in codes:
        fine, finer = codes["fine_ratio"], codes["finer_ratio"]
    else:
        lsb = supply.unit_currents(env, header, workdir / "units", spice.param("vdd"))
        fine, finer = lsb["cfb"] / lsb["ccb"], lsb["ctb"] / lsb["ccb"]
    fraction = finer / supply.weight_of(codes, fine, finer)
    later_ct = stepped_code(codes["ct"])
    units = later_ct - codes["ct"]

    if ends is None:
        ends = supply.free_run(env, header, codes, workdir / "free_held")
    period, change, step_ppm = float(supply.probe_periods(ends).mean()), 0.0, None
    if abs(units) * fraction * 1e6 >= RESOLUTION_PPM / 4:
        stepped = supply.free_run(env, header, dict(codes, ct=later_ct), workdir / "free_stepped")
        period, change = free_step(ends, stepped, supply.PROBE_SETTLE, supply.PROBE_PERIODS)
        step_ppm = change / period * 1e6
    per_unit, from_free = unit_time(period, change, units, fraction)
    return {"per_unit": per_unit, "from_free": from_free, "later_ct": later_ct,
            "step_ppm": step_ppm, "fraction": fraction}


def bias_finer(margin_inject, margin_trial, per_unit):
    """Trial bias in finer units from two trip margins at one code.

    A margin is the judging REF edge less the Nth trip, so it grows with the
    current. A positive bias means that the trial reads slower than the
    injected group and needs that many more units to flip at the same point.
    """
    values = [margin_inject, margin_trial, per_unit]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise measure.MeasureError("margins and unit time must be finite numbers: %r" % (values,))
    if not per_unit > 0:
        raise measure.MeasureError("the time of one finer unit must be positive, got %r" % per_unit)
    return (margin_inject - margin_trial) / per_unit


# ----------------------------------------------------------------------------
# Trial run
# ----------------------------------------------------------------------------

def fallback_deck(text):
    """Deck text with the fallback operating point, checked by count."""
    if text.count(OP_PLAIN) != 1:
        raise spice.SimulationError("trial.sp holds %d '%s' lines, expected one"
                                    % (text.count(OP_PLAIN), OP_PLAIN))
    return text.replace(OP_PLAIN, OP_FALLBACK)


def run_trial_deck(setup, workdir, cpu):
    """Run trial.sp, repeated with the fallback operating point when its own fails.

    Returns the maximum step of the run that finished and its optran line.
    """
    try:
        return supply.run_deck(DECK, setup, workdir, "trial", cpu), OP_PLAIN
    except spice.SimulationError:
        log = workdir / "trial.log"
        if not log.exists() or "transient op failed" not in log.read_text(errors="replace").lower():
            raise
        log.rename(workdir / "trial_op_failed.log")
    deck = workdir / "trial_op_fallback.sp"
    deck.write_text(fallback_deck(DECK.read_text()))
    return supply.run_deck(deck, setup, workdir, "trial", cpu), OP_FALLBACK


def trial_bias(env, header, codes, workdir, groups=GROUPS, ends=None, per_unit=None):
    """Trial bias in finer units at the given codes, on transistors.

    header is a transient header file (supply.write_header). The run holds
    `groups` injected groups at the codes and then a trial from park. Each
    margin is the judging REF edge less the Nth trip, from X crossing the
    trip level (or its ramp extended when REF comes first). ends may hold
    the reset ends of a free run at the codes (supply.free_run). per_unit,
    when given, is the time of one finer unit over a group from the unit's
    measured ratio, and the free runs are left out. Returns margins in ns,
    the time of one finer unit in ps, the bias, the settling of the injected
    groups and the run's cost.
    """
    supply_v = spice.param("vdd")
    vreg = spice.param("vref")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if per_unit is None:
        unit = finer_unit(env, header, codes, workdir, ends)
        per_unit = unit["per_unit"]
    elif not (math.isfinite(per_unit) and per_unit > 0):
        raise measure.MeasureError("the time of one finer unit must be positive, got %r" % per_unit)
    else:
        unit = {"per_unit": per_unit, "from_free": False, "later_ct": codes["ct"],
                "step_ppm": None, "fraction": float("nan")}

    run_params = params(groups)
    labels = group_edges(groups)
    setup = lambda step: supply.setup_text(  # noqa: E731
        env, header, run_params, codes, title="trial_setup.sp", max_step=step)
    cpu = []
    max_step, op_form = run_trial_deck(setup, workdir, cpu)
    rusage = run_cost.parse_rusage((workdir / "trial.log").read_text(errors="replace"))
    table = spice.read_table(workdir / "trial.txt", COLUMNS)
    if table["time"][-1] < run_params["t_stop"] * 0.999:
        raise spice.SimulationError("trial run stopped at %.4g s" % table["time"][-1])

    extremes = spice.check_rails(table, ["x", "cmp", "pgb", "park", "refl"], 0.0, vreg)
    extremes.update(spice.check_rails(table, ["vreg", "ref", "early"], 0.0, supply_v))

    edges = ref_edges(table, vreg, edge_count(groups))
    v_trip = measure.trip_level(table["time"], table["x"], table["cmp"], vreg / 2, edges[0], edges[1])
    trips = {}
    for label, (start, judge) in labels.items():
        trips[label] = measure.nth_trip(table, edges[start], edges[judge], N_DIVIDE, v_trip,
                                        vreg / 2, FIT_SPAN)

    # The trial must start from park, with the sources back before the
    # restart
    start = edges[labels["trial"][0]]
    parked = (table["time"] > start - 2 * T_REF + 50e-9) & (table["time"] < start - T_REF)
    restored = (table["time"] > start - T_REF / 4) & (table["time"] < start)
    if not np.any(parked) or np.min(table["park"][parked]) < vreg / 2:
        raise measure.MeasureError("the divider did not park before the trial")
    if not np.any(restored) or np.max(table["park"][restored]) > vreg / 2:
        raise measure.MeasureError("ARM did not restore the sources before the trial")

    inject = "inject%d" % (groups - 1)
    bias = bias_finer(trips[inject]["margin"], trips["trial"]["margin"], per_unit)

    # Settling of the injected groups: the change of the reference margin, and
    # of the mean period of cycles 2 to N-1, from the group before. A group is
    # one REF cycle, so the margin change in finer units is also the drift in
    # finer units per REF cycle.
    before = "inject%d" % (groups - 2)
    settling = (trips[inject]["margin"] - trips[before]["margin"]) / per_unit
    free_now, free_before = trips[inject]["periods"][1:].mean(), trips[before]["periods"][1:].mean()
    cycles = (run_params["t_stop"] - T_START) / float(np.mean(trips[inject]["periods"]))
    result = {
        "bias_finer": abs(bias),
        "bias_finer_signed": bias,
        "settling_finer": settling,
        "free_settling_ppm": (free_now / free_before - 1) * 1e6,
        "finer_step_ps": per_unit * 1e12,
        "finer_from_free_runs": int(unit["from_free"]),
        "finer_share_ppm": unit["fraction"] * 1e6,
        "v_trip_v": v_trip,
        "vreg_restart_mv": float(np.interp(start, table["time"], table["vreg"])) * 1e3,
        "ct_stepped": unit["later_ct"],
        "groups": groups,
        "max_step_ns": max_step * 1e9,
        "op_fallback": int(op_form == OP_FALLBACK),
        "cost": (rusage, cycles, sum(cpu)),
    }
    if unit["step_ppm"] is not None:
        result["ct_step_ppm"] = unit["step_ppm"]
    for label, trip in trips.items():
        result["margin_%s_ns" % label] = trip["margin"] * 1e9
        result["extended_%s" % label] = int(trip["extended"])
    result["f_inject_mhz"] = 1e-6 / trips[inject]["periods"].mean()
    for label, value in decisions(table, edges, labels, supply_v).items():
        result["early_%s" % label] = value
    for node in ("x", "vreg", "pgb"):
        result["%s_min_v" % node], result["%s_max_v" % node] = extremes[node]
    return result


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="trial decision against the injected decision")
    parser.add_argument("--codes", help="band,cc,cf,ct in place of the code search")
    parser.add_argument("--groups", type=int, default=GROUPS, help="injected groups before the trial")
    options = parser.parse_args()
    env = spice.environment()
    workdir = env["dir"] / "trial"
    header = supply.write_header(env, workdir)
    if options.codes:
        band, cc, cf, ct = (int(value) for value in options.codes.split(","))
        codes = {"band": band, "cc": cc, "cf": cf, "ct": ct, "f": float("nan"), "probes": 0}
    else:
        codes = supply.find_codes(env, header, workdir)
    result = trial_bias(env, header, codes, workdir / "run", options.groups, codes.get("ends"))
    cost = result.pop("cost")
    result.update({"band": codes["band"], "cc": codes["cc"], "cf": codes["cf"], "ct": codes["ct"],
                   "f_free_mhz": codes["f"] / 1e6, "code_probes": codes["probes"],
                   "drift_finer_per_ref": result["settling_finer"]})
    for name, value in result.items():
        print("%s = %.6g" % (name, value))
    run_cost.print_cost([cost])
    print("cpu_s = %.1f" % supply.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, models.ModelError, run_cost.CostError) as error:
        print("trial bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
