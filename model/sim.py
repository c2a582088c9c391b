# ----------------------------------------------------------------------------
# sim.py  Icarus runs of the model with the real logic
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit as fitting  # noqa: E402

ROOT         = Path(__file__).resolve().parents[1]
MODEL        = [ROOT / "model" / name for name in
                ("ldo_model.sv", "divider_model.sv", "dclo_model.sv", "daplo_model.sv")]
STEP_TB      = ROOT / "model" / "step_tb.sv"
HOLD_TB      = ROOT / "model" / "hold_tb.sv"
LOOP_TB      = ROOT / "benches" / "model_loop_tb.sv"
FIGURE       = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
ASSERTION    = re.compile(r"^(ERROR|FATAL)\b|\$fatal|\$error", re.MULTILINE)


class SimError(RuntimeError):
    pass


def compile_and_run(sources, top, fit_dir, workdir, parameters=None, timeout=1800):
    """Compile sources with the fit in fit_dir on the include path and run top.

    Returns the output text. A failed compile, a non-zero exit, a missing
    $finish or any assertion message of the model raises SimError.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    fit_dir = Path(fit_dir)
    if not (fit_dir / "daplo_fit.svh").exists():
        raise SimError("no daplo_fit.svh in %s" % fit_dir)
    for source in sources:
        if not Path(source).exists():
            raise SimError("missing source %s" % source)
    target = workdir / (top + ".vvp")
    command = ["iverilog", "-g2012", "-I", str(fit_dir), "-s", top, "-o", str(target)]
    for name, value in (parameters or {}).items():
        command += ["-P", "%s.%s=%s" % (top, name, value)]
    command += [str(source) for source in sources]
    built = subprocess.run(command, capture_output=True, text=True)
    (workdir / (top + ".compile.log")).write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not target.exists():
        raise SimError("iverilog failed for %s:\n%s" % (top, built.stderr[-2000:]))
    ran = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True,
                         cwd=workdir, timeout=timeout)
    text = ran.stdout + ran.stderr
    (workdir / (top + ".log")).write_text(text)
    if ran.returncode != 0:
        raise SimError("%s exited with %d:\n%s" % (top, ran.returncode, text[-2000:]))
    if "$finish called" not in text:
        raise SimError("%s ended without $finish" % top)
    if ASSERTION.search(text):
        line = ASSERTION.search(text)
        raise SimError("%s: assertion failed:\n%s" % (top, text[max(0, line.start() - 200):line.end() + 400]))
    return text


def figures(text):
    """Every 'name = number' line of a run, as floats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# ----------------------------------------------------------------------------
# Finer step response
# ----------------------------------------------------------------------------

def step_response(fit_dir, workdir, offset=4, ref_cycles=10, d=1, n=10, seed=1, jitter_s=0.0,
                  codes=None):
    """Model response of the finer tracker to a step of `offset` codes.

    The model runs at the fit in fit_dir with injection on, from CT* + offset,
    where CT* is the smallest CT that reads fast without noise. The codes
    (band, cc, cf) default to the fit's lock codes, and CF is moved so that
    CT* lies nearest mid-range. Returns a dict with the codes, flip_ct,
    start_ct and one entry a REF cycle in "cycles": the
    CT in force over that cycle, the model's frequency at that code (Hz) and
    EARLY as the logic reads it at the cycle's end. jitter_s = 0 gives the
    noiseless response that transistors are compared with.
    """
    fit = fitting.load(fit_dir)
    try:
        codes, flip = fitting.centred_codes(fit, codes or fit["lock_codes"], n=n)
    except fitting.FitError as error:
        raise SimError(str(error))
    start = flip + offset
    if not 0 <= start <= fitting.FINER_UNITS:
        raise SimError("CT* + %d = %d is outside the finer range" % (offset, start))
    text = compile_and_run(MODEL + [ROOT / "rtl" / "tracker.sv", STEP_TB], "step_tb", fit_dir,
                           workdir, {"CT_START": start, "D": d, "N": n, "CYCLES": ref_cycles,
                                     "SEED": seed, "JITTER_S": "%.6e" % jitter_s,
                                     "BAND": codes["band"], "CC": codes["cc"], "CF": codes["cf"]})
    cycles = []
    for line in text.splitlines():
        match = re.match(r"^cycle\s+(\d+)\s+ct\s+(\d+)\s+early\s+([01])\s*$", line.strip())
        if match:
            ct = int(match.group(2))
            cycles.append({"cycle": int(match.group(1)), "ct": ct, "early": int(match.group(3)),
                           "f_hz": 1 / fitting.period(fit, dict(codes, ct=ct))})
    if len(cycles) != ref_cycles:
        raise SimError("step run gave %d of %d REF cycles" % (len(cycles), ref_cycles))
    return {"codes": codes, "flip_ct": flip, "start_ct": start, "cycles": cycles}


# ----------------------------------------------------------------------------
# Hold case
# ----------------------------------------------------------------------------

def hold_case(fit_dir, workdir, decisions=1000, d=1, n=10, seed=1, jitter_s=None):
    """Tracker and lock detector on the model from lock for a number of decisions.

    The run starts from CT* at the lock codes with CF moved so that CT* lies
    nearest mid-range. Returns the figures that hold_tb prints (losses of
    lock, the longest run of one sign, the CT range, the ends of the finer
    range reached and the count of runs of one sign that reached each length).
    """
    fit = fitting.load(fit_dir)
    try:
        codes, flip = fitting.centred_codes(fit, fit["lock_codes"], n=n)
    except fitting.FitError as error:
        raise SimError(str(error))
    parameters = {"CT_START": flip, "D": d, "N": n, "DECISIONS": decisions, "SEED": seed,
                  "BAND": codes["band"], "CC": codes["cc"], "CF": codes["cf"]}
    if jitter_s is not None:
        parameters["JITTER_S"] = "%.6e" % jitter_s
    text = compile_and_run(MODEL + [ROOT / "rtl" / "tracker.sv", ROOT / "rtl" / "lock_detect.sv",
                                    HOLD_TB], "hold_tb", fit_dir, workdir, parameters)
    found = figures(text)
    for name in ("decisions", "losses", "longest_run", "ct_low", "ct_high", "range_ends"):
        if name not in found:
            raise SimError("hold run printed no %s" % name)
    if int(found["decisions"]) != decisions:
        raise SimError("hold run made %d of %d decisions" % (found["decisions"], decisions))
    found["flip_ct"] = flip
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    import argparse
    import tempfile
    parser = argparse.ArgumentParser(description="hold case of the model over D and seeds")
    parser.add_argument("fit_dir", help="folder with daplo_fit.svh and fit.json")
    parser.add_argument("--d", type=int, nargs="+", default=[1])
    parser.add_argument("--seeds", type=int, nargs="+", default=[1])
    parser.add_argument("--decisions", type=int, default=1000)
    args = parser.parse_args()
    columns = ["d", "seed", "losses", "longest_run", "ct_low", "ct_high", "range_ends"]
    columns += ["runs_%d" % length for length in range(8, 25, 2)]
    print(" ".join("%11s" % name for name in columns))
    with tempfile.TemporaryDirectory() as work:
        for d in args.d:
            for seed in args.seeds:
                try:
                    found = hold_case(args.fit_dir, Path(work) / ("d%d_s%d" % (d, seed)),
                                      decisions=args.decisions, d=d, seed=seed)
                except (SimError, fitting.FitError) as error:
                    print("hold case failed: %s" % error, file=sys.stderr)
                    return 1
                found.update(d=d, seed=seed)
                print(" ".join("%11d" % found[name] for name in columns), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
