#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit.py  model parameters of one corner from block measurements
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
import textwrap
from pathlib import Path

ELECTRON_C      = 1.602176634e-19
COARSE_BITS     = 13
FINE_BITS       = 6
FINER_UNITS     = 32
F_REF_HZ        = 320e3
N_LOCK          = 10
WINDOW_MIN      = 8
WINDOW_MAX      = 64

REQUIRED = {
    "corner": str, "run": str, "vdd_v": float, "vreg_v": float,
    "q_band_c": list, "t_d_s": float, "reset_width_s": float, "v_trip_v": float,
    "coarse_bit_a": list, "fine_lsb_a": float, "finer_unit_a": float, "off_a": list,
    "vreg_sens_per_v": float, "line_sensitivity": float, "settle_s": float,
    "comparator_noise_v": float, "lock_codes": dict,
}


class FitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError("%s must be a finite number: %r" % (name, value))
    return float(value)


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise FitError("%s must be positive: %g" % (name, value))
    return value


def check(measured):
    """Validated copy of a measurement record, or FitError."""
    if not isinstance(measured, dict):
        raise FitError("measurement record must be a mapping")
    for key, kind in REQUIRED.items():
        if key not in measured:
            raise FitError("measurement record lacks %s" % key)
        if kind is float:
            _number(measured[key], key)
        elif not isinstance(measured[key], kind):
            raise FitError("%s must be a %s" % (key, kind.__name__))
    record = dict(measured)
    for key in ("vdd_v", "vreg_v", "t_d_s", "reset_width_s", "v_trip_v", "fine_lsb_a",
                "finer_unit_a", "settle_s", "comparator_noise_v"):
        record[key] = _positive(measured[key], key)
    if len(measured["q_band_c"]) != 2 or len(measured["off_a"]) != 2:
        raise FitError("q_band_c and off_a need one value for each band")
    record["q_band_c"] = [_positive(v, "q_band_c") for v in measured["q_band_c"]]
    record["off_a"] = [_number(v, "off_a") for v in measured["off_a"]]
    if record["q_band_c"][1] <= record["q_band_c"][0]:
        raise FitError("band 1 must carry more charge than band 0")
    if len(measured["coarse_bit_a"]) != COARSE_BITS:
        raise FitError("need %d coarse bit currents" % COARSE_BITS)
    record["coarse_bit_a"] = [_positive(v, "coarse_bit_a") for v in measured["coarse_bit_a"]]
    if not (record["coarse_bit_a"][0] > record["fine_lsb_a"] > record["finer_unit_a"]):
        raise FitError("unit currents must fall from coarse to fine to finer")
    if record["reset_width_s"] >= record["t_d_s"]:
        raise FitError("reset width %g s is not below t_d %g s"
                       % (record["reset_width_s"], record["t_d_s"]))
    if not 0 <= record["line_sensitivity"] <= 1:
        raise FitError("line sensitivity %g lies outside 0 .. 1" % record["line_sensitivity"])
    if record["vreg_v"] >= record["vdd_v"]:
        raise FitError("VREG must lie below VDD")
    bias = measured.get("trial_bias")
    record["trial_bias"] = None if bias is None else _number(bias, "trial_bias")
    units = measured.get("trial_bias_finer")
    record["trial_bias_finer"] = None if units is None else _number(units, "trial_bias_finer")
    if record["trial_bias"] is not None and record["trial_bias_finer"] is not None:
        raise FitError("give the trial bias either relative or in finer units, not both")
    estimate = measured.get("trial_bias_estimate", False)
    if not isinstance(estimate, bool):
        raise FitError("trial_bias_estimate must be true or false: %r" % (estimate,))
    record["trial_bias_estimate"] = estimate
    codes = measured["lock_codes"]
    for field, top in (("band", 1), ("cc", 2 ** COARSE_BITS - 1), ("cf", 2 ** FINE_BITS - 1),
                       ("ct", FINER_UNITS)):
        value = codes.get(field)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise FitError("lock code %s = %r is out of range" % (field, value))
    return record


# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------

def net_current(fit, codes):
    """I_net of a code: selected unit currents plus the band's offset."""
    current = fit["off_a"][codes["band"]]
    current += sum(fit["coarse_bit_a"][k] for k in range(COARSE_BITS) if codes["cc"] >> k & 1)
    current += codes["cf"] * fit["fine_lsb_a"] + codes["ct"] * fit["finer_unit_a"]
    return current


def period(fit, codes, vreg=None, drift=0.0):
    """T = (Q_band / I_net + t_d) / ((1 + drift) (1 + S (VREG - VREG_nom))), or inf."""
    vreg = fit["vreg_v"] if vreg is None else vreg
    current = net_current(fit, codes)
    speed = (1 + drift) * (1 + fit["vreg_sens_per_v"] * (vreg - fit["vreg_v"]))
    if current <= 0 or speed <= 0:
        return math.inf
    return (fit["q_band_c"][codes["band"]] / current + fit["t_d_s"]) / speed


def jitter_estimate(fit, codes):
    """Period jitter of a ramp (rms): total, shot part and comparator part.

    The shot part is the Poisson spread of the charge to trip, ramp times
    sqrt(q / Q_band). The comparator part is its input noise over the slope
    of X at the trip, V_trip / ramp. The ramp is taken as linear, which holds
    for a subthreshold charging current far from its drain saturation.
    """
    ramp = period(fit, codes) - fit["t_d_s"]
    if not ramp > 0:
        raise FitError("no ramp left at codes %r" % (codes,))
    charge = fit["q_band_c"][codes["band"]]
    shot = ramp * math.sqrt(ELECTRON_C / charge)
    comparator = fit["comparator_noise_v"] * ramp / fit["v_trip_v"]
    return math.sqrt(shot ** 2 + comparator ** 2), shot, comparator


def flip_code(fit, codes, n=N_LOCK, f_ref=F_REF_HZ, bias=0.0):
    """Smallest CT at which N T (1 + bias) is below T_REF (EARLY reads fast), or None."""
    for ct in range(FINER_UNITS + 1):
        if n * period(fit, dict(codes, ct=ct)) * (1 + bias) < 1 / f_ref:
            return ct
    return None


def centred_codes(fit, codes, n=N_LOCK, centre=FINER_UNITS // 2):
    """The codes with CF moved so that the flip CT lies nearest the centre, and that CT."""
    best = None
    for cf in range(2 ** FINE_BITS):
        flip = flip_code(fit, dict(codes, cf=cf), n=n)
        if flip is not None and 0 < flip < FINER_UNITS:
            if best is None or abs(flip - centre) < abs(best[1] - centre):
                best = (cf, flip)
    if best is None:
        raise FitError("no fine code puts the flip inside the finer range")
    return dict(codes, cf=best[0], ct=best[1]), best[1]


def lock_window(fit):
    """Decision noise in finer units, the expected lock band and the lock window.

    One decision sees sqrt(N) times the period jitter against N T times the
    finer step. Near the flip a bang-bang loop with that noise has a gain of
    2 phi(0) / sigma per update, and its code wanders with an rms of
    sqrt(sigma / (4 phi(0))), so the band is about twice that. The window W
    is the shortest in which a code at twice the band, whose decisions read
    fast with probability p, leaves the balanced count (at most three
    quarters fast) by two standard deviations: W >= 4 p (1 - p) / (p - 3/4)^2.
    Where p stays below 0.8 no window of the register can tell, and W is the
    largest (the band then covers the finer range or nearly so). Where the
    noise is small against a finer step and four decisions would do, W is 0,
    which keeps the rule of two sign changes in four.
    """
    sigma = math.sqrt(N_LOCK) * fit["jitter_s"] * F_REF_HZ / fit["finer_step"]
    band = max(1.0, 2.0 * math.sqrt(sigma / (4 * 0.3989422804014327)))
    fast = 0.5 * (1 + math.erf(2 * band / sigma / math.sqrt(2))) if sigma > 0 else 1.0
    if fast < 0.8:
        window = WINDOW_MAX
    else:
        window = 4 * fast * (1 - fast) / (fast - 0.75) ** 2
        window = 0 if window <= 4 else min(WINDOW_MAX, max(WINDOW_MIN, 4 * math.ceil(window / 4)))
    return sigma, band, window


def parameters(measured):
    """Model parameters of one corner."""
    fit = check(measured)
    codes = fit["lock_codes"]
    jitter, shot, comparator = jitter_estimate(fit, codes)
    lock = period(fit, codes)
    finer_step = (period(fit, dict(codes, ct=max(codes["ct"] - 1, 0)))
                  / period(fit, dict(codes, ct=max(codes["ct"] - 1, 0) + 1)) - 1)
    # A bias in finer units is a group's slowing by that many finer steps
    if fit["trial_bias_finer"] is not None:
        bias = fit["trial_bias_finer"] * finer_step
    else:
        bias = fit["trial_bias"] if fit["trial_bias"] is not None else 0.0
    fit.update({
        "jitter_s": jitter,
        "shot_jitter_s": shot,
        "comparator_jitter_s": comparator,
        "lock_hz": 1 / lock,
        "finer_step": finer_step,
        "trial_bias_used": bias,
        "trial_bias_used_finer": bias / finer_step,
        "fine_per_coarse": fit["coarse_bit_a"][0] / fit["fine_lsb_a"],
        "finer_per_fine": fit["fine_lsb_a"] / fit["finer_unit_a"],
        "flip_ct": flip_code(fit, codes),
    })
    sigma, band, window = lock_window(fit)
    fit.update({"decision_sigma_finer": sigma, "band_estimate_finer": band, "lock_window": window})
    return fit


def search_codes(fit, target_hz, band=0):
    """Coarse SAR, fine SAR and finer search on the model, keeping a bit while not fast."""
    codes = {"band": band, "cc": 0, "cf": 32, "ct": 16}
    for field, bits in (("cc", COARSE_BITS), ("cf", FINE_BITS)):
        codes[field] = 0
        for k in reversed(range(bits)):
            trial = dict(codes, **{field: codes[field] | 1 << k})
            if 1 / period(fit, trial) <= target_hz:
                codes = trial
    codes["ct"] = min(range(FINER_UNITS + 1),
                      key=lambda ct: abs(1 / period(fit, dict(codes, ct=ct)) - target_hz))
    return codes


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

RULE = "// " + "-" * 76


def svh_text(fit, script="model/fit.py"):
    lines = [RULE,
             "// daplo_fit.svh  model parameters of corner %s" % fit["corner"],
             RULE,
             *textwrap.wrap("Generated by %s from %s." % (script, fit["run"]), 77,
                            initial_indent="// ", subsequent_indent="// "),
             "// JITTER_S adds the shot noise of the charging current to the",
             "// comparator's .noise at its trip bias. The devices are silent in",
             "// transient, so the figure is an estimate from small-signal noise.",
             ""]
    if fit["trial_bias"] is None and fit["trial_bias_finer"] is None:
        lines += ["// The trial bias was not measured in this run and is set to zero.", ""]
    elif fit["trial_bias_estimate"]:
        lines += ["// The trial bias is an estimate, not a measurement.", ""]
    values = [("CORNER", '"%s"' % fit["corner"])]
    values += [("I_CC%d_A" % k, "%.6e" % v) for k, v in enumerate(fit["coarse_bit_a"])]
    values += [("I_CF_A", "%.6e" % fit["fine_lsb_a"]),
               ("I_CT_A", "%.6e" % fit["finer_unit_a"]),
               ("I_OFF0_A", "%.6e" % fit["off_a"][0]),
               ("I_OFF1_A", "%.6e" % fit["off_a"][1]),
               ("Q_BAND0_C", "%.6e" % fit["q_band_c"][0]),
               ("Q_BAND1_C", "%.6e" % fit["q_band_c"][1]),
               ("T_D_S", "%.6e" % fit["t_d_s"]),
               ("T_RESET_S", "%.6e" % fit["reset_width_s"]),
               ("V_TRIP_V", "%.6f" % fit["v_trip_v"]),
               ("VREG_V", "%.6f" % fit["vreg_v"]),
               ("VREG_SENS", "%.6f" % fit["vreg_sens_per_v"]),
               ("VDD_V", "%.6f" % fit["vdd_v"]),
               ("LINE_SENS", "%.6f" % fit["line_sensitivity"]),
               ("SETTLE_S", "%.6e" % fit["settle_s"]),
               ("TRIAL_BIAS", "%.6e" % fit["trial_bias_used"]),
               ("TRIAL_BIAS_FINER", "%.3f" % fit["trial_bias_used_finer"]),
               ("Q_RATIO", "%.4f" % fit["fine_per_coarse"]),
               ("R_RATIO", "%.4f" % fit["finer_per_fine"]),
               ("JITTER_S", "%.6e" % fit["jitter_s"]),
               ("SHOT_JITTER_S", "%.6e" % fit["shot_jitter_s"]),
               ("COMPARATOR_JITTER_S", "%.6e" % fit["comparator_jitter_s"]),
               ("DECISION_SIGMA_FINER", "%.3f" % fit["decision_sigma_finer"]),
               ("LOCK_WINDOW", "%d" % fit["lock_window"]),
               ("LOCK_BAND", "%d" % fit["lock_codes"]["band"]),
               ("LOCK_CC", "%d" % fit["lock_codes"]["cc"]),
               ("LOCK_CF", "%d" % fit["lock_codes"]["cf"]),
               ("LOCK_CT", "%d" % fit["lock_codes"]["ct"])]
    width = max(len(name) for name, _ in values) + len("DAPLO_FIT_")
    lines += ["`ifndef DAPLO_FIT_SVH", "`define DAPLO_FIT_SVH", ""]
    lines += ["`define %-*s %s" % (width, "DAPLO_FIT_" + name, value) for name, value in values]
    lines += ["", "`endif", ""]
    return "\n".join(lines)


def write(measured, folder, script="model/fit.py"):
    """Fit one corner and write daplo_fit.svh and fit.json into folder."""
    fit = parameters(measured)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "daplo_fit.svh").write_text(svh_text(fit, script))
    (folder / "fit.json").write_text(json.dumps(fit, indent=1, sort_keys=True) + "\n")
    return fit


def load(folder):
    """Fitted parameters written by write()."""
    path = Path(folder) / "fit.json"
    if not path.exists():
        raise FitError("no fit in %s" % folder)
    try:
        fit = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitError("%s is not valid JSON: %s" % (path, error))
    return parameters(fit)


def run_record(run_dir):
    """Measurement record that one bench model run wrote under its --out folder."""
    found = sorted(Path(run_dir).glob("spec/model/*/fit/measured.json"))
    if len(found) != 1:
        raise FitError("%s holds %d model records, expected one" % (run_dir, len(found)))
    return json.loads(found[0].read_text())


def main():
    parser = argparse.ArgumentParser(description="model parameters of one corner")
    parser.add_argument("measured", help="measurement record (JSON), or with --from-run the "
                                         "--out folder of a bench model run")
    parser.add_argument("folder", help="folder for daplo_fit.svh and fit.json")
    parser.add_argument("--from-run", action="store_true",
                        help="take the record of a bench model run and copy it into folder")
    args = parser.parse_args()
    try:
        if args.from_run:
            measured = run_record(args.measured)
            Path(args.folder).mkdir(parents=True, exist_ok=True)
            (Path(args.folder) / "measured.json").write_text(
                json.dumps(measured, indent=1, sort_keys=True) + "\n")
        else:
            measured = json.loads(Path(args.measured).read_text())
        fit = write(measured, args.folder)
    except (OSError, json.JSONDecodeError, KeyError, TypeError, FitError) as error:
        print("fit: %s" % error, file=sys.stderr)
        return 1
    print("corner %s: lock %.4f MHz, jitter %.3f ns (shot %.3f, comparator %.3f), flip CT %s"
          % (fit["corner"], fit["lock_hz"] / 1e6, fit["jitter_s"] * 1e9, fit["shot_jitter_s"] * 1e9,
             fit["comparator_jitter_s"] * 1e9, fit["flip_ct"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
