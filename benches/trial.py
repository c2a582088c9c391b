# ----------------------------------------------------------------------------
# trial.py  trial decision against the injected decision
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import models                    # noqa: E402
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
# Code step of the second trial. At ss one finer unit moves the Nth trip by
# a few ps, so half the finer range is stepped to keep the step well above
# the run's numerical noise.
CT_STEP    = 16
FIT_SPAN   = 100e-9        # ramp of X fitted when REF comes before the trip
STOP_AFTER = 20e-9         # run ends this long after the last judging edge

# Injected groups before the trials. After the start from the transient
# operating point the injected margin still moves from group to group, and
# the last two give the settling figure. The last group is the reference.
GROUPS     = 3
TRIAL_EDGE = {"trial": 2, "stepped": 5}    # restart edges after edge GROUPS
CODE_EDGE  = 4                             # the code inputs step after this edge

COLUMNS    = ["ref", "x", "cmp", "pgb", "vreg", "park", "early"]


def stepped_code(ct):
    """CT of the second trial: CT_STEP above, or below near the top."""
    return ct + CT_STEP if ct + CT_STEP <= supply.FINER_UNITS else ct - CT_STEP


def edge_count(groups):
    return groups + TRIAL_EDGE["stepped"] + 2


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
    for label, start in TRIAL_EDGE.items():
        labels[label] = (groups + start, groups + start + 1)
    return labels


def ref_edges(table, supply_v, count):
    edges = measure.crossings(table["time"], table["ref"], supply_v / 2, rising=True, name="ref")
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


def trial_bias(env, header, codes, workdir, groups=GROUPS):
    """Trial bias in finer units at the given codes, on transistors.

    header is a transient header file (supply.write_header). The run holds
    `groups` injected groups at the codes, then a trial at the codes and a
    trial with CT moved by CT_STEP, each from park. Each margin is the
    judging REF edge less the Nth trip, from X crossing the trip level (or
    its ramp extended when REF comes first). Returns margins in ns, the time
    of one finer unit in ps, the bias and the settling of the injected
    margin in finer units.
    """
    supply_v = spice.param("vdd")
    vreg = spice.param("vref")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    run_params = params(groups)
    labels = group_edges(groups)
    later_ct = stepped_code(codes["ct"])
    change = T_START + (groups + CODE_EDGE) * T_REF + T_LOGIC
    setup = lambda step: supply.setup_text(  # noqa: E731
        env, header, run_params, codes, later=(change, dict(codes, ct=later_ct)),
        title="trial_setup.sp", max_step=step)
    max_step = supply.run_deck(DECK, setup, workdir, "trial")
    table = spice.read_table(workdir / "trial.txt", COLUMNS)
    if table["time"][-1] < run_params["t_stop"] * 0.999:
        raise spice.SimulationError("trial run stopped at %.4g s" % table["time"][-1])

    extremes = spice.check_rails(table, ["x"], 0.0, vreg)
    extremes.update(spice.check_rails(table, ["vreg"], 0.0, supply_v))

    edges = ref_edges(table, supply_v, edge_count(groups))
    first_start, first_judge = edges[0], edges[1]
    v_trip = measure.trip_level(table["time"], table["x"], table["cmp"], vreg / 2,
                                first_start, first_judge)
    trips = {}
    for label, (start, judge) in labels.items():
        trips[label] = measure.nth_trip(table, edges[start], edges[judge], N_DIVIDE, v_trip,
                                        vreg / 2, FIT_SPAN)

    # Both trials must start from park, with the sources back before the
    # restart. VREG at the two restarts shows that both start from the same
    # regulator state.
    restarts = []
    for label in TRIAL_EDGE:
        start = edges[labels[label][0]]
        parked = (table["time"] > start - 2 * T_REF + 50e-9) & (table["time"] < start - T_REF)
        restored = (table["time"] > start - T_REF / 4) & (table["time"] < start)
        if not np.any(parked) or np.min(table["park"][parked]) < vreg / 2:
            raise measure.MeasureError("the divider did not park before the %s group" % label)
        if not np.any(restored) or np.max(table["park"][restored]) > vreg / 2:
            raise measure.MeasureError("ARM did not restore the sources before the %s group" % label)
        restarts.append(float(np.interp(start, table["time"], table["vreg"])))

    units = later_ct - codes["ct"]
    inject = "inject%d" % (groups - 1)
    bias, per_unit = measure.bias_units(trips[inject]["margin"], trips["trial"]["margin"],
                                        trips["stepped"]["margin"], units)
    # Settling of the injected groups: the change of the reference margin, and
    # of the mean period of cycles 2 to N-1, from the group before
    before = "inject%d" % (groups - 2)
    settling = (trips[inject]["margin"] - trips[before]["margin"]) / per_unit
    free_now, free_before = trips[inject]["periods"][1:].mean(), trips[before]["periods"][1:].mean()
    result = {
        "bias_finer": abs(bias),
        "bias_finer_signed": bias,
        "settling_finer": settling,
        "free_settling_ppm": (free_now / free_before - 1) * 1e6,
        "finer_step_ps": per_unit * 1e12,
        "v_trip_v": v_trip,
        "vreg_restart_mv": restarts[0] * 1e3,
        "vreg_restart_offset_mv": (restarts[0] - restarts[1]) * 1e3,
        "ct_stepped": later_ct,
        "groups": groups,
        "max_step_ns": max_step * 1e9,
    }
    for label, trip in trips.items():
        result["margin_%s_ns" % label] = trip["margin"] * 1e9
        result["extended_%s" % label] = int(trip["extended"])
    result["f_inject_mhz"] = 1e-6 / trips[inject]["periods"].mean()
    for label, value in decisions(table, edges, labels, supply_v).items():
        result["early_%s" % label] = value
    result.update({"x_min_v": extremes["x"][0], "x_max_v": extremes["x"][1],
                   "vreg_min_v": extremes["vreg"][0], "vreg_max_v": extremes["vreg"][1]})
    return result


def main():
    parser = argparse.ArgumentParser(description="trial decision against the injected decision")
    parser.add_argument("--codes", help="band,cc,cf,ct in place of the code search")
    parser.add_argument("--groups", type=int, default=GROUPS, help="injected groups before the trials")
    options = parser.parse_args()
    env = spice.environment()
    workdir = env["dir"] / "trial"
    header = supply.write_header(env, workdir)
    if options.codes:
        band, cc, cf, ct = (int(value) for value in options.codes.split(","))
        codes = {"band": band, "cc": cc, "cf": cf, "ct": ct, "f": float("nan"), "probes": 0}
    else:
        codes = supply.find_codes(env, header, workdir)
    result = trial_bias(env, header, codes, workdir / "run", options.groups)
    result.update({"band": codes["band"], "cc": codes["cc"], "cf": codes["cf"], "ct": codes["ct"],
                   "f_free_mhz": codes["f"] / 1e6, "code_probes": codes["probes"],
                   "cpu_s": supply.cpu_seconds()})
    for name, value in result.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, models.ModelError) as error:
        print("trial bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
