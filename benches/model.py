# ----------------------------------------------------------------------------
# model.py  block fits at one corner, then the model with the logic
# ----------------------------------------------------------------------------

import argparse
import datetime
import json
import re
import resource
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit as fitting          # noqa: E402
import finer_hold              # noqa: E402
import ldo                     # noqa: E402
import ldo_measure             # noqa: E402
import models                  # noqa: E402
import osc                     # noqa: E402
import osc_measure             # noqa: E402
import run_cost                # noqa: E402
import sim                     # noqa: E402
import spice                   # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

LOCK_HZ        = 3.2e6
T_REF          = 1 / 320e3
VREG_STEP      = 0.02          # relative VREFIN change of the sensitivity runs
VREG_DECK      = ROOT / "benches" / "model_vreg.sp"
VREG_ENABLE    = 2.1e-9        # EN_OSC edge of model_vreg.sp
VREG_CYCLES    = 6
# Each reset kicks the rail network and the first cycles after EN_OSC run
# short while the array nodes settle, so four are left out as in bench osc.
VREG_SKIP      = 4
# A run that stops on "timestep too small" (at VREFIN, as in bench osc) is
# repeated once at this maximum step, which moves the time points.
VREG_RETRY_STEP = 0.5e-9
# Comparator noise: a DC sweep about the trip found by bench osc's transfer
# run, then .noise at the refined trip. The output is the second stage,
# because the whole chain has a gain of some 10^4 and would leave its linear
# range at any bias error of a few uV.
NOISE_SPAN     = 6e-3
NOISE_STEP     = 10e-6
NOISE_F_LOW    = 1e3
NOISE_F_HIGH   = 10e9
NOISE_NODE     = "xcmp.x2"
NOISE_LINEAR   = (0.2, 0.8)    # second-stage bias as a share of VREG
PARALLEL_RUNS  = 2
HOLD_DECISIONS = 1000
HOLD_D         = 1
LOOP_TOP       = "model_loop_tb"
LOOP_FIGURES   = ("relock_finer_cycles", "relock_coarse_cycles", "tracking_bw_khz",
                  "relock_finer_noiseless_cycles", "relock_coarse_noiseless_cycles",
                  "lock_band_finer_units", "relock_finer_band_cycles", "relock_finer_band_cases",
                  "relock_coarse_band_cycles", "relock_declared_outside_cases",
                  "tracking_bw_shot_khz")


def cpu_seconds():
    own = clock.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own + children.ru_utime + children.ru_stime


# ----------------------------------------------------------------------------
# Oscillator tuning
# ----------------------------------------------------------------------------

def tuning(bench):
    """Lock codes, band charges, delay and unit currents at the corner.

    Bench osc counts a code's charging current in coarse LSBs less the
    reverse leakage of its deselected units, which is linear in the code:
      units = cc (1 + rho_c) + cf f (1 + rho_f) + ct g (1 + rho_t)
              - (8191 rho_c + 63 f rho_f + 32 g rho_t)
    with f and g the fine and finer units in LSBs. Its fitted charge is in
    LSB seconds, so Q = charge I_LSB.
    """
    units = bench.units
    for key in ("i_lsb", "r_fine", "r_finer", "rho_coarse", "rho_fine", "rho_finer"):
        value = units.get(key)
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise osc_measure.MeasureError("unit figure %s is missing or not finite: %r" % (key, value))
    if units["i_lsb"] <= 0 or units["r_fine"] <= 1 or units["r_finer"] <= 1:
        raise osc_measure.MeasureError("unit currents are not ordered coarse, fine, finer")
    codes = osc.search_codes(bench.model, LOCK_HZ)
    codes = {field: int(codes[field]) for field in ("band", "cc", "cf", "ct")}
    lsb = units["i_lsb"]
    fine = 1 / units["r_fine"]
    finer = fine / units["r_finer"]
    offset = -((2 ** osc.COARSE_BITS - 1) * units["rho_coarse"]
               + (2 ** osc.FINE_BITS - 1) * fine * units["rho_fine"]
               + osc.FINER_UNITS * finer * units["rho_finer"])

    charges = [bench.fits[band][0] * lsb if band in bench.fits else None for band in (0, 1)]
    band = codes["band"]
    # Band charge not fitted by the search: the band capacitor at V_trip
    band_charge = osc.BAND_CAP * bench.cscale * bench.v_trip
    if charges[1 - band] is None:
        charges[1 - band] = charges[band] + (band_charge if band == 0 else -band_charge)
    return {
        "codes": codes,
        "q_band_c": charges,
        "t_d_s": bench.fits[band][1],
        "coarse_bit_a": [2 ** k * lsb * (1 + units["rho_coarse"]) for k in range(osc.COARSE_BITS)],
        "fine_lsb_a": fine * lsb * (1 + units["rho_fine"]),
        "finer_unit_a": finer * lsb * (1 + units["rho_finer"]),
        "off_a": [offset * lsb, offset * lsb],
    }


def vreg_sensitivity(env, bench, codes):
    """d ln f / d VREG at fixed codes, from two free runs on the regulator.

    The runs of benches/model_vreg.sp move VREFIN by VREG_STEP below and
    above its nominal value and go two at a time. The slope is taken against
    the mean VREG over the counted cycles of each run. Each run returns its
    frequency, that mean and the extremes of X and VREG, which must stay
    within the rails.
    """
    vref = spice.param("vref")
    supply = spice.param("vdd")
    deck = VREG_DECK.read_text()
    if spice.TRANSIENT_OPTIONS not in deck.splitlines():
        raise spice.SimulationError("model_vreg.sp does not use the shared transient options")
    if "tran 1n $&tstop 0 $&tmax" not in deck:
        raise spice.SimulationError("model_vreg.sp does not take its maximum step from tmax")
    levels = [vref * (1 - VREG_STEP), vref * (1 + VREG_STEP)]
    stop = VREG_ENABLE + (VREG_CYCLES + VREG_SKIP + 0.6) / (bench.model(codes) * 0.9)

    def run(level):
        folder = env["dir"] / ("vreg_%.4f" % level)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "model_corner.inc").write_text("\n".join([
            "* corner header, cells and the dclo level", bench.header.rstrip(),
            ".include %s" % env["netlist"], ".include %s" % (ROOT / "circuits" / "dclo.sp"), ""]))
        (folder / "model_codes.inc").write_text(code_include(codes, supply))
        # finer stack nodes held at their DC values at this run's rail
        hold = finer_hold.hold_include(bench.header, env["netlist"], folder / "finer_hold", level,
                                       osc.HOLD_PREFIX, codes["ct"])
        cpu = []
        for max_step, name in ((spice.MAX_STEP, "model_vreg"), (VREG_RETRY_STEP, "model_vreg_retry")):
            (folder / "model_run.inc").write_text(
                "* reference level, stop time and maximum step\n.param vref_level = %.6g\n"
                ".csparam tstop = %.9e\n.csparam tmax = %.3e\n" % (level, stop, max_step) + hold)
            try:
                log = spice.run(deck, folder, name, cpu=cpu)
                break
            except spice.SimulationError:
                log = (folder / (name + ".log")).read_text(errors="replace").lower()
                if name.endswith("retry") or "timestep too small" not in log:
                    raise
        table = spice.read_table(folder / "model_vreg.txt", ["x", "rst", "vreg"])
        rails = spice.check_rails(table, ["vreg"], 0.0, supply)
        rails.update(spice.check_rails(table, ["x", "rst"], 0.0, float(np.max(table["vreg"]))))
        edges = osc_measure.crossings(table["time"], table["x"], 0.5 * bench.v_trip * level / vref)
        edges = edges[VREG_SKIP:]
        if edges.size < 3:
            raise osc_measure.MeasureError("run at VREFIN %g V has %d counted edges" % (level, edges.size))
        counted = (table["time"] >= edges[0]) & (table["time"] <= edges[-1])
        rail = float(np.trapezoid(table["vreg"][counted], table["time"][counted]) / (edges[-1] - edges[0]))
        cycles = (table["time"][-1] - VREG_ENABLE) / float(np.mean(np.diff(edges)))
        runs.append({"cost": (run_cost.parse_rusage(log), cycles, sum(cpu)), "edges": edges})
        return 1 / float(np.mean(np.diff(edges))), rail, rails

    runs = []
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        (low, low_rail, low_rails), (high, high_rail, high_rails) = list(pool.map(run, levels))
    if not high_rail > low_rail:
        raise osc_measure.MeasureError("VREG did not rise with VREFIN (%g, %g V)" % (low_rail, high_rail))
    rails = {"x_vreg_low": low_rails["x"], "x_vreg_high": high_rails["x"],
             "vreg_vreg_low": low_rails["vreg"], "vreg_vreg_high": high_rails["vreg"]}
    return (np.log(high) - np.log(low)) / (high_rail - low_rail), rails, runs


def code_include(codes, high):
    """BAND and the code sources; the code inputs are active low."""
    chosen = set(osc.chosen_bits(codes))
    lines = ["* BAND, CC, CF and CT (code inputs active low)",
             "Vband    band     0 %s" % (high if codes["band"] else "0")]
    for name in osc.bit_names():
        port = name[:2] + "b" + name[2:]
        lines.append("V%-7s %-8s 0 %s" % (port, port, "0" if name in chosen else high))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Comparator noise
# ----------------------------------------------------------------------------

NOISE_VALUE = re.compile(r"^\s*(gain_low|op_node|onoise_total)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def noise_decks(header_text, netlist, v_trip, node=NOISE_NODE):
    """Fine DC transfer and .noise decks of the comparator with its mux load."""
    common = [header_text.rstrip(), ".include %s" % netlist,
              "vreg vreg 0 {vref}", "vx x 0 dc %.7f ac 1" % v_trip,
              "Xcmp vreg 0 x cmp comparator", "Xmux vreg 0 cmp 0 0 p inject_mux"]
    sweep = ["* comparator transfer about its trip"] + common + [
        ".control",
        "dc vx %.7f %.7f %.3g" % (v_trip - NOISE_SPAN, v_trip + NOISE_SPAN, NOISE_STEP),
        "wrdata trip_fine.txt v(cmp)",
        ".endc", ".end"]
    noise = ["* comparator noise at its trip bias"] + common + [
        ".control",
        "op",
        "let op_node = v(%s)" % node,
        "print op_node",
        "ac dec 20 %g %g" % (NOISE_F_LOW, NOISE_F_HIGH),
        "let gain_low = mag(v(%s))[0]" % node,
        "print gain_low",
        "noise v(%s) vx dec 20 %g %g" % (node, NOISE_F_LOW, NOISE_F_HIGH),
        "setplot noise2",
        "print onoise_total",
        ".endc", ".end"]
    return "\n".join(sweep) + "\n", "\n".join(noise) + "\n"


def read_noise(log, vreg):
    """Input-referred rms noise from a .noise log: output noise over the DC gain.

    The stage bias must sit inside NOISE_LINEAR of VREG, or the gain is not
    the small-signal gain of the trip.
    """
    values = {}
    for name, value in NOISE_VALUE.findall(log):
        if name in values:
            raise osc_measure.MeasureError("noise log prints %s twice" % name)
        values[name] = float(value)
    for name in ("op_node", "gain_low", "onoise_total"):
        if name not in values or not np.isfinite(values[name]):
            raise osc_measure.MeasureError("noise log gives no %s" % name)
    low, high = NOISE_LINEAR
    if not low * vreg <= values["op_node"] <= high * vreg:
        raise osc_measure.MeasureError("comparator stage biased at %.4g V, outside its linear range"
                                       % values["op_node"])
    if not values["gain_low"] > 1 or not values["onoise_total"] > 0:
        raise osc_measure.MeasureError("comparator gain %g and noise %g are not usable"
                                       % (values["gain_low"], values["onoise_total"]))
    return {"noise_v": values["onoise_total"] / values["gain_low"], "gain": values["gain_low"],
            "op_v": values["op_node"], "output_noise_v": values["onoise_total"]}


def comparator_noise(env, bench):
    """Input noise of the comparator at its trip, integrated from 1 kHz to 10 GHz.

    Runs on the default solver, because KLU breaks .noise.
    """
    folder = env["dir"] / "noise"
    vreg = spice.param("vref")
    sweep, _ = noise_decks(bench.header, env["netlist"], bench.v_trip)
    spice.run(sweep, folder, "trip_fine")
    table = spice.read_table(folder / "trip_fine.txt", ["cmp"])
    trip = osc_measure.trip_voltage(table["time"], table["cmp"], vreg / 2)
    _, deck = noise_decks(bench.header, env["netlist"], trip)
    if "klu" in deck.lower():
        raise spice.SimulationError("the noise deck must run on the default solver")
    result = read_noise(spice.run(deck, folder, "noise"), vreg)
    result["trip_v"] = trip
    return result


# ----------------------------------------------------------------------------
# Regulator
# ----------------------------------------------------------------------------

def regulator(env):
    """Line sensitivity and settling time after EN, with bench ldo's decks."""
    supply = spice.param("vdd")
    work = env["dir"]
    ldo.write_includes(env)
    ldo.run_deck(env, "ldo_dc.sp", "ldo_dc", transient=False)
    sweeps = [spice.read_table(work / ("ldo_dc_%d.txt" % index), ["vreg", "ivdd", "iout"])
              for index in range(3)]
    line = ldo_measure.line_sensitivity(
        *[ldo_measure.at_load(10.0 ** sweep["time"], sweep["vreg"], ldo.LOAD_NOMINAL)
          for sweep in sweeps], supply)

    # Start-up in two decks as in bench ldo: the first 2 us at a fine step,
    # then the tail from the first deck's last point. With the 400 fF sense
    # filter VREG settles after the first deck at tt and ss.
    ldo.run_deck(env, "ldo_enable_start.sp", "ldo_enable_start",
                 {"load": ldo.LOAD_LOW, "enable_at": ldo.ENABLE_AT})
    first = spice.read_table(work / "ldo_enable_start.txt", ["vreg", "en", "gate"])
    initial = ldo_measure.final_voltages((work / "ldo_enable_start.raw").read_text())
    ldo.run_deck(env, "ldo_enable_rest.sp", "ldo_enable_rest", {"load": ldo.LOAD_LOW}, initial)
    rest = spice.read_table(work / "ldo_enable_rest.txt", ["vreg", "en", "gate"])
    rails = spice.check_rails(first, ["vreg"], 0.0, supply)
    tail = spice.check_rails(rest, ["vreg"], 0.0, supply)["vreg"]
    rails["vreg"] = (min(rails["vreg"][0], tail[0]), max(rails["vreg"][1], tail[1]))
    time = np.concatenate([first["time"], rest["time"][1:] + first["time"][-1]])
    vreg = np.concatenate([first["vreg"], rest["vreg"][1:]])
    start = ldo_measure.crossing(first["time"], first["en"], supply / 2, "EN")
    load = 10.0 ** sweeps[1]["time"]
    final = ldo_measure.at_load(load, sweeps[1]["vreg"], ldo.LOAD_LOW)
    settle = ldo_measure.settle_us(time, vreg, start, final) * 1e-6
    return {"line_sensitivity": line, "settle_s": settle, "rails": rails}


# ----------------------------------------------------------------------------
# Trial bias
# ----------------------------------------------------------------------------

def trial_bias(env, bench, codes):
    """Trial bias of the corner, measured on the whole analog top.

    The finer unit is the period step of the fitted model at the lock code,
    which rests on the unit ratios that bench osc measures in DC. A free-run
    step at the start of a transient would read units whose stack nodes
    still settle (at ss about 35 times too small).

    A run that ends but gives no bias (a margin that does not move with the
    code) is returned with its reason and leaves TRIAL_BIAS at zero, because
    the model can still close around the logic without it. A failed
    simulation stops the bench.
    """
    import supply  # noqa: E402
    import trial   # noqa: E402
    import trip_measure  # noqa: E402
    folder = env["dir"] / "trial"
    header = supply.write_header(env, folder)
    per_unit = trial.N_DIVIDE * osc.finer_period_step(bench.model, codes)
    try:
        result = trial.trial_bias(env, header, codes, folder / "run", per_unit=per_unit)
    except (trip_measure.MeasureError, spice.SimulationError) as error:
        return {"trial_bias": None, "reason": str(error).splitlines()[0]}
    # A group's relative slowing: finer units times the margin of one unit
    result["trial_bias"] = result["bias_finer_signed"] * result["finer_step_ps"] * 1e-12 / T_REF
    return result


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def measure_corner(env):
    bench = osc.Bench(env)
    tune = tuning(bench)
    runs = list(bench.runs)
    if not runs:
        raise osc_measure.MeasureError("the code search ran no transient")
    reset_width = min(run["reset_width"] for run in runs)
    sensitivity, vreg_rails, vreg_runs = vreg_sensitivity(env, bench, dict(tune["codes"]))
    rail = regulator(env)
    noise = comparator_noise(env, bench)
    bias = trial_bias(env, bench, tune["codes"])

    # Cost and drift of every transient of the oscillator
    costs = [run["cost"] for run in runs] + [run["cost"] for run in vreg_runs]
    drifts = osc.run_drifts(bench, T_REF)
    step = osc.finer_period_step(bench.model, tune["codes"])
    drifts += [run_cost.drift_units_per_ref(run["edges"], step, T_REF) for run in vreg_runs]
    if bias["trial_bias"] is not None:
        costs.append(bias["cost"])
        drifts.append(bias["settling_finer"])
    bias["run_cost"] = run_cost.combine(costs)
    bias["drift_finer_per_ref"] = run_cost.worst_drift(drifts)

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    measured = {
        "corner": env["corner"],
        "run": "bench model at corner %s, commit %s, %s" % (env["corner"], commit(), stamp),
        "vdd_v": spice.param("vdd"),
        "vreg_v": spice.param("vref"),
        "q_band_c": tune["q_band_c"],
        "t_d_s": tune["t_d_s"],
        "reset_width_s": reset_width,
        "v_trip_v": bench.v_trip,
        "coarse_bit_a": tune["coarse_bit_a"],
        "fine_lsb_a": tune["fine_lsb_a"],
        "finer_unit_a": tune["finer_unit_a"],
        "off_a": tune["off_a"],
        "vreg_sens_per_v": sensitivity,
        "line_sensitivity": rail["line_sensitivity"],
        "settle_s": rail["settle_s"],
        "comparator_noise_v": noise["noise_v"],
        "trial_bias": bias["trial_bias"],
        "lock_codes": tune["codes"],
    }
    extremes = {}
    for run in runs:
        for node, (low, high) in run.get("rails", {}).items():
            old = extremes.get(node, (low, high))
            extremes[node] = (min(old[0], low), max(old[1], high))
    extremes["vreg_enable"] = rail["rails"]["vreg"]
    extremes.update(vreg_rails)
    bias["noise"] = noise
    return measured, bias, extremes, bench


def commit():
    """Short commit of the worktree, with a mark when it holds changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+changes" if dirty else "")


def print_fit(fit, bias, extremes):
    codes = fit["lock_codes"]
    values = [
        ("q_band0_fc", fit["q_band_c"][0] * 1e15),
        ("q_band1_fc", fit["q_band_c"][1] * 1e15),
        ("t_d_ns", fit["t_d_s"] * 1e9),
        ("reset_width_ns", fit["reset_width_s"] * 1e9),
        ("v_trip_v", fit["v_trip_v"]),
        ("i_coarse_lsb_na", fit["coarse_bit_a"][0] * 1e9),
        ("i_coarse_top_na", fit["coarse_bit_a"][-1] * 1e9),
        ("i_fine_pa", fit["fine_lsb_a"] * 1e12),
        ("i_finer_pa", fit["finer_unit_a"] * 1e12),
        ("i_off0_pa", fit["off_a"][0] * 1e12),
        ("i_off1_pa", fit["off_a"][1] * 1e12),
        ("vreg_sens_per_v", fit["vreg_sens_per_v"]),
        ("line_sensitivity", fit["line_sensitivity"]),
        ("settle_us", fit["settle_s"] * 1e6),
        ("comparator_noise_uv", fit["comparator_noise_v"] * 1e6),
        ("comparator_gain", bias["noise"]["gain"]),
        ("comparator_noise_trip_v", bias["noise"]["trip_v"]),
        ("jitter_ns", fit["jitter_s"] * 1e9),
        ("shot_jitter_ns", fit["shot_jitter_s"] * 1e9),
        ("comparator_jitter_ns", fit["comparator_jitter_s"] * 1e9),
        ("finer_step_ppm", fit["finer_step"] * 1e6),
        ("lock_band", codes["band"]),
        ("lock_cc", codes["cc"]),
        ("lock_cf", codes["cf"]),
        ("lock_ct", codes["ct"]),
        ("flip_ct", fit["flip_ct"] if fit["flip_ct"] is not None else float("nan")),
        ("trial_bias_ppm", fit["trial_bias_used"] * 1e6),
    ]
    if bias["trial_bias"] is not None:
        values += [("trial_bias_finer", bias["bias_finer"]),
                   ("trial_bias_finer_signed", bias["bias_finer_signed"]),
                   ("trial_settling_finer", bias["settling_finer"]),
                   ("trial_finer_step_ps", bias["finer_step_ps"]),
                   ("trial_margin_inject_ns", bias["margin_inject%d_ns" % (bias["groups"] - 1)]),
                   ("trial_margin_trial_ns", bias["margin_trial_ns"]),
                   ("trial_op_fallback", bias["op_fallback"])]
    values += sorted(bias["run_cost"].items())
    values.append(("drift_finer_per_ref", bias["drift_finer_per_ref"]))
    for node, (low, high) in sorted(extremes.items()):
        values += [("%s_min_v" % node, low), ("%s_max_v" % node, high)]
    for name, value in values:
        print("%s = %.6g" % (name, value))
    if bias["trial_bias"] is None:
        print("# trial bias not measured, TRIAL_BIAS = 0: %s" % bias["reason"])


def main():
    global PARALLEL_RUNS
    parser = argparse.ArgumentParser(description="block fits at one corner, then the model")
    parser.add_argument("--parallel", type=int, choices=(1, 2), default=PARALLEL_RUNS,
                        help="ngspice runs at once in the code search and the VREG runs")
    options = parser.parse_args()
    PARALLEL_RUNS = osc.PARALLEL_RUNS = options.parallel
    env = spice.environment()
    measured, bias, extremes, _ = measure_corner(env)
    fit_dir = env["dir"] / "fit"
    (fit_dir).mkdir(parents=True, exist_ok=True)
    (fit_dir / "measured.json").write_text(json.dumps(measured, indent=1, sort_keys=True) + "\n")
    fit = fitting.write(measured, fit_dir, script="model/fit.py")
    print_fit(fit, bias, extremes)

    hold = sim.hold_case(fit_dir, env["dir"] / "hold", decisions=HOLD_DECISIONS, d=HOLD_D)
    for name in ("losses", "longest_run", "ct_low", "ct_high", "range_ends"):
        print("hold_%s = %d" % (name, hold[name]))

    if not sim.LOOP_TB.exists():
        print("cpu_s = %.1f" % cpu_seconds())
        raise sim.SimError("%s is not there, so the relock and tracking figures cannot be made"
                           % sim.LOOP_TB.relative_to(ROOT))
    sources = sim.MODEL + sorted((ROOT / "rtl").glob("*.sv")) + [sim.LOOP_TB]
    text = sim.compile_and_run(sources, LOOP_TOP, fit_dir, env["dir"] / "loop")
    found = sim.figures(text)
    missing = [name for name in LOOP_FIGURES if name not in found]
    if missing:
        raise sim.SimError("%s printed no %s" % (LOOP_TOP, ", ".join(missing)))
    for name in LOOP_FIGURES:
        print("%s = %.6g" % (name, found[name]))
    print("cpu_s = %.1f" % cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, osc_measure.MeasureError, models.ModelError,
            ldo_measure.MeasureError, fitting.FitError, sim.SimError, run_cost.CostError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
