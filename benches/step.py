# ----------------------------------------------------------------------------
# step.py  settling of one finer step on the free-running dclo
# ----------------------------------------------------------------------------

import argparse
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc                     # noqa: E402
import osc_measure as measure  # noqa: E402
import run_cost                # noqa: E402
import spice                   # noqa: E402
import models                  # noqa: E402
import finer_hold              # noqa: E402

DECK = Path(__file__).resolve().parent / "step.sp"

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

F_TARGET       = 3.2e6
T_REF          = 1.0 / 320e3
CT_START       = 16            # CTB16 falls, so CT goes from 16 to 17
ENABLE_AT      = 2e-9
SETTLE_REF     = 1             # REF cycles left out after EN_OSC
BEFORE_REF     = 1             # judged window before the step (drift)
AFTER_REF      = 2             # after the step, the last one gives the final change
END_MARGIN     = 0.2           # REF cycles past AFTER_REF, so that two whole REF cycles end
T_LOGIC_EDGE   = 100e-12
R_LOGIC        = 5e3           # 0.7 V logic output
C_DRIVE        = 0.5e-15       # drain of the driving gate
MEASURE_LEVEL  = 0.5           # of V_trip, on the rising ramp of X
ARRIVED        = 0.9
RESOLVED       = 4             # final change against the standard error of its mean
# Single periods carry some tenths of a ps of numerical noise, against a
# finer step of a few ps at ss, so arrival is judged on the mean of AVERAGE
# successive periods.
AVERAGE        = 3
# The free run still lengthens its period by some ps a cycle after the
# transient operating point. The step run is therefore paired with a held run
# of the same deck, and the response is the difference of the two runs period
# by period. Both go on from one start run, which ends SNAP_LEAD before the
# step and leaves its node voltages in snapshot.ic, so the cycles before the
# step are simulated once. On a ring of three kit inverters such a restart
# put its edges within 4 fs of the unbroken run.
# PAIR_TOL bounds the edges that the two runs share before the step.
PAIR_TOL       = 1e-12
SNAP_LEAD      = 20e-9
PARALLEL_RUNS  = 2
# A run that stops on "timestep too small" is repeated once at RETRY_STEP,
# which moves every time point. The rail check still applies.
RETRY_STEP     = 0.5e-9


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return clock.process_time() + children.ru_utime + children.ru_stime


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) \
            or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edge times must be finite and increasing")
    return edges


def paired_change(stepped, held, step_at, tolerance=PAIR_TOL):
    """End times of the periods after the step and their change against the held run.

    Both runs must share every edge before the step to within tolerance.
    """
    stepped, held = _edges(stepped), _edges(held)
    before = stepped[stepped < step_at]
    if before.size < 2 or held.size < before.size or \
            np.max(np.abs(held[:before.size] - before)) > tolerance:
        raise measure.MeasureError("the step and held runs differ before the step")
    count = min(stepped.size, held.size)
    change = np.diff(stepped[:count]) - np.diff(held[:count])
    ends = stepped[1:count]
    after = ends > step_at
    return ends[after], change[after]


def step_response(ends, change, step_at, t_ref, average=AVERAGE, arrived=ARRIVED):
    """Final period change of a step and the REF cycles until `arrived` of it arrived.

    ends and change are the end times and period changes of the periods
    after the step. The final change is the mean over the last REF cycle.
    Arrival is the end of the first period from which every mean of
    `average` successive periods holds at least `arrived` of the final
    change.
    """
    ends, change = _edges(ends), np.asarray(change, dtype=float)
    if change.shape != ends.shape or not np.all(np.isfinite(change)):
        raise measure.MeasureError("one finite change is needed for every period")
    if not (np.isfinite(step_at) and np.isfinite(t_ref) and t_ref > 0) or ends[0] <= step_at:
        raise measure.MeasureError("periods must end after a finite step time")
    if ends[-1] - step_at < 2 * t_ref:
        raise measure.MeasureError("the run ends less than two REF cycles after the step")

    last = ends > ends[-1] - t_ref
    if np.count_nonzero(last) < 4:
        raise measure.MeasureError("fewer than four periods in the last REF cycle")
    final = float(np.mean(change[last]))
    spread = float(np.std(change[last]))
    floor = max(RESOLVED * spread / np.sqrt(np.count_nonzero(last)), 1e-9 * t_ref / 10)
    if abs(final) < floor:
        raise measure.MeasureError("a step of %.3g ps is not resolved (spread %.3g ps)"
                                   % (final * 1e12, spread * 1e12))

    share = np.convolve(change, np.ones(average) / average, mode="valid") / final
    late = np.where(share < arrived)[0]
    first = 0 if late.size == 0 else int(late[-1]) + 1
    if first >= share.size:
        raise measure.MeasureError("the step had not arrived by the end of the run")
    return final, float((ends[first] - step_at) / t_ref), spread


def judged_edges(edges, step_at, before_s):
    """Rising edges of the judged window before the step."""
    edges = _edges(edges)
    window = edges[(edges >= step_at - before_s) & (edges <= step_at)]
    if window.size < 4:
        raise measure.MeasureError("fewer than four edges in the judged window")
    return window


# ----------------------------------------------------------------------------
# Include files
# ----------------------------------------------------------------------------

def code_include(codes, high, step_at=None):
    """Code sources at CT = CT_START, with CTB16 falling at step_at (held when None)."""
    if codes["ct"] != CT_START:
        raise measure.MeasureError("the step starts from CT = %d" % CT_START)
    name = "ctb%d" % CT_START
    if step_at is None:
        wave = "%s" % high
    else:
        wave = "PWL(0 %s %.6e %s %.6e 0)" % (high, step_at, high, step_at + T_LOGIC_EDGE)
    lines = []
    for line in osc.code_include(codes, high).splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[1] == name:
            lines += ["* %s, one logic output through its impedance" % name.upper(),
                      "Vctstep  ctstep   0 %s" % wave,
                      "Rctstep  ctstep   %s %g" % (name, R_LOGIC),
                      "Cctstep  %s    0 {%g*cscale}" % (name, C_DRIVE)]
        else:
            lines.append(line)
    if not any(line.startswith("Vctstep") for line in lines):
        raise measure.MeasureError("no source for %s in the code include" % name)
    return "\n".join(lines) + "\n"


def start_include(enable_at, snapshot=None, write=False, hold=None):
    """Start from the transient operating point with EN_OSC low until
    enable_at and the finer stacks held by the include text hold, or from
    the stored nodes with EN_OSC high throughout."""
    if bool(snapshot) == bool(hold):
        raise measure.MeasureError("a run starts from a snapshot or with the finer stacks held")
    lines = ["* start of the run",
             ".param enable_at = %.6e" % enable_at,
             ".param en_start  = %s" % ("{vdd}" if snapshot else "0"),
             ".csparam from_snapshot  = %d" % bool(snapshot),
             ".csparam write_snapshot = %d" % bool(write)]
    if snapshot:
        lines.append(".include %s" % snapshot)
    else:
        lines.append(hold.rstrip())
    return "\n".join(lines) + "\n"


def deck_text():
    text = DECK.read_text()
    if spice.TRANSIENT_OPTIONS not in text.splitlines():
        raise spice.SimulationError("step.sp does not use the shared transient options")
    if "tran 1n $&tstop 0 $&tmax" not in text or "rusage all" not in text:
        raise spice.SimulationError("step.sp lost its tran or rusage line")
    return text


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def transient(folder, includes, stop):
    """One run of step.sp; returns its waveforms, log and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in includes.items():
        (folder / name).write_text(text)
    max_step = spice.MAX_STEP
    (folder / "step_stop.inc").write_text(osc.stop_include(stop, max_step))
    cpu = []
    try:
        log = spice.run(deck_text(), folder, "step", cpu=cpu)
    except spice.SimulationError:
        text = (folder / "step.log").read_text(errors="replace").lower()
        if "timestep too small" not in text:
            raise
        max_step = RETRY_STEP
        (folder / "step_stop.inc").write_text(osc.stop_include(stop, max_step))
        log = spice.run(deck_text(), folder, "step_retry", cpu=cpu)
    table = spice.read_table(folder / "step.txt", ["x", "rst", "vreg", "ctb"])
    return {"table": table, "log": log, "cpu": cpu[-1], "max_step": max_step}


def main():
    parser = argparse.ArgumentParser(description="finer step response of the dclo")
    parser.add_argument("--parallel", type=int, default=PARALLEL_RUNS, choices=(1, 2),
                        help="ngspice runs at a time")
    options = parser.parse_args()
    env = spice.environment()
    supply = spice.param("vdd")
    vreg = spice.param("vref")

    # code near 3.2 MHz from the unit currents and the guessed C_X
    bench = osc.Bench(env)
    codes = osc.search_codes(bench.guess, F_TARGET)
    codes = {field: codes[field] for field in ("band", "cc", "cf")}
    codes["ct"] = CT_START

    # start run up to SNAP_LEAD before the step, then held and stepped runs
    # side by side from its end
    step_at = ENABLE_AT + (SETTLE_REF + BEFORE_REF) * T_REF
    stop = step_at + (AFTER_REF + END_MARGIN) * T_REF
    snap_at = step_at - SNAP_LEAD
    common = {"step_corner.inc": osc.corner_include(bench.header, env["netlist"], env["root"]),
              "step_rail.inc": osc.rail_include(True)}
    start = transient(env["dir"] / "start",
                      dict(common, **{"step_codes.inc": code_include(codes, supply),
                                      "step_start.inc": start_include(
                                          ENABLE_AT, write=True,
                                          hold=finer_hold.include_text(osc.HOLD_PREFIX,
                                                                       bench.hold_values,
                                                                       codes["ct"]))}),
                      snap_at)
    snapshot = env["dir"] / "start" / "snapshot.ic"
    if not snapshot.exists():
        raise spice.SimulationError("the start run wrote no %s" % snapshot)
    later = dict(common, **{"step_start.inc": start_include(ENABLE_AT, snapshot=snapshot)})
    jobs = [("held", dict(later, **{"step_codes.inc": code_include(codes, supply)})),
            ("step", dict(later, **{"step_codes.inc": code_include(codes, supply, SNAP_LEAD)}))]
    with ThreadPoolExecutor(max_workers=options.parallel) as pool:
        runs = dict(zip([name for name, _ in jobs],
                        pool.map(lambda job: transient(env["dir"] / job[0], job[1], stop - snap_at),
                                 jobs)))
    tables = {name: spice.joined(start["table"], run["table"], snap_at, ["x", "rst", "vreg", "ctb"])
              for name, run in runs.items()}

    # rails
    rails = {}
    for name, table in tables.items():
        for node, extremes in spice.check_rails(table, ["x", "rst"], 0.0, vreg).items():
            rails[(name, node)] = extremes
        for node, extremes in spice.check_rails(table, ["vreg", "ctb"], 0.0, supply).items():
            rails[(name, node)] = extremes

    # response
    level = MEASURE_LEVEL * bench.v_trip
    edges = {name: measure.crossings(table["time"], table["x"], level)
             for name, table in tables.items()}
    ends, change = paired_change(edges["step"], edges["held"], step_at)
    final, arrival, spread = step_response(ends, change, step_at, T_REF)
    if final >= 0:
        raise measure.MeasureError("one more finer unit lengthened the period by %.3g ps"
                                   % (final * 1e12))
    window = judged_edges(edges["step"], step_at, BEFORE_REF * T_REF)
    drift = run_cost.drift_units_per_ref(window, final, T_REF)
    period = float(np.mean(np.diff(window)))

    costs = [(run_cost.parse_rusage(start["log"]), (snap_at - ENABLE_AT) / period, start["cpu"])]
    for run in runs.values():
        cycles = run["table"]["time"][-1] / period
        costs.append((run_cost.parse_rusage(run["log"]), cycles, run["cpu"]))

    print("ref_cycles_to_90pct = %.4f" % arrival)
    print("period_change_per_unit_ps = %.4f" % (final * 1e12))
    print("period_change_per_unit_ppm = %.4f" % (final / period * 1e6))
    print("model_change_per_unit_ppm = %.4f"
          % (-1e6 / bench.units["r_fine"] / bench.units["r_finer"] / bench.code_units(codes)))
    print("change_spread_ps = %.4f" % (spread * 1e12))
    print("first_period_change_ps = %.4f" % (change[0] * 1e12))
    print("drift_finer_per_ref = %.4f" % drift)
    print("f_mhz = %.4f" % (1e-6 / period))
    for field in ("band", "cc", "cf", "ct"):
        print("%s = %d" % (field, codes[field]))
    run_cost.print_cost(costs)
    print("cpu_s = %.1f" % cpu_seconds())
    print("max_step_ns = %g" % (max(run["max_step"] for run in list(runs.values()) + [start]) * 1e9))
    for node in ("x", "vreg"):
        print("%s_min_v = %.4f" % (node, min(rails[(name, node)][0] for name in runs)))
        print("%s_max_v = %.4f" % (node, max(rails[(name, node)][1] for name in runs)))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, models.ModelError,
            run_cost.CostError) as error:
        print("step: %s" % error, file=sys.stderr)
        sys.exit(1)
