# ----------------------------------------------------------------------------
# agree.py  model against transistors after a 4-code step
# ----------------------------------------------------------------------------

import math
import numbers
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit as fitting  # noqa: E402
import sim             # noqa: E402

FITS        = ROOT / "model" / "fits"
CORNER_NAME = re.compile(r"^[a-z0-9_]+$")
MIN_CYCLES  = 3


class AgreeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _codes(values, name):
    codes = []
    for value in _sequence(values, name):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise AgreeError("%s holds a value that is not a code: %r" % (name, value))
        if not math.isfinite(value) or value != round(value):
            raise AgreeError("%s holds a value that is not a whole code: %r" % (name, value))
        codes.append(int(round(value)))
    return codes


def _frequencies(values, name):
    found = []
    for value in _sequence(values, name):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise AgreeError("%s holds a value that is not a number: %r" % (name, value))
        if not math.isfinite(value) or value <= 0:
            raise AgreeError("%s holds a frequency that is not finite and positive: %r"
                             % (name, value))
        found.append(float(value))
    return found


def _sequence(values, name):
    if isinstance(values, (str, bytes, dict)):
        raise AgreeError("%s must be a sequence of numbers" % name)
    try:
        return list(values)
    except TypeError:
        raise AgreeError("%s must be a sequence of numbers" % name)


# ----------------------------------------------------------------------------
# Agreement figures
# ----------------------------------------------------------------------------

def agreement(transistor_ct, transistor_f, model_ct, model_f, model_f_step_hz, offset=4):
    """Agreement of the model with transistors after a step of `offset` codes, in %.

    Every input holds one value a REF cycle over the same cycles, the first
    being the cycle that starts the step. Each run is taken as its deviation
    from its own first cycle, so a different flip code or absolute frequency
    of the two runs does not count.

    agree_code_pct is 100 max_k |dCT_model(k) - dCT_transistor(k)| / offset,
    with dCT(k) = CT(k) - CT(0).

    agree_freq_pct is 100 max_k |df_model(k) - df_transistor(k)| / |f_step|,
    with df(k) = f(k) - f(0) in Hz and f_step the model's frequency at its
    start code less that `offset` codes lower (model_f_step_hz).

    Returns (agree_code_pct, agree_freq_pct). Unequal lengths, fewer than
    three cycles, a code that is not whole, a frequency that is not finite
    and positive, or a zero step raises AgreeError.
    """
    if isinstance(offset, bool) or not isinstance(offset, numbers.Integral) or offset <= 0:
        raise AgreeError("offset must be a positive whole number of codes: %r" % (offset,))
    if isinstance(model_f_step_hz, bool) or not isinstance(model_f_step_hz, numbers.Real):
        raise AgreeError("model_f_step_hz must be a number: %r" % (model_f_step_hz,))
    if not math.isfinite(model_f_step_hz) or model_f_step_hz == 0:
        raise AgreeError("model_f_step_hz must be finite and non-zero: %r" % model_f_step_hz)

    runs = {"transistor_ct": _codes(transistor_ct, "transistor_ct"),
            "transistor_f":  _frequencies(transistor_f, "transistor_f"),
            "model_ct":      _codes(model_ct, "model_ct"),
            "model_f":       _frequencies(model_f, "model_f")}
    lengths = {len(values) for values in runs.values()}
    if len(lengths) != 1:
        counts = ", ".join("%s %d" % (name, len(values)) for name, values in runs.items())
        raise AgreeError("the runs cover unequal numbers of cycles: %s" % counts)
    if lengths.pop() < MIN_CYCLES:
        raise AgreeError("fewer than %d REF cycles to compare" % MIN_CYCLES)

    def deviation(values):
        return [value - values[0] for value in values]

    code_error = max(abs(model - transistor) for model, transistor in
                     zip(deviation(runs["model_ct"]), deviation(runs["transistor_ct"])))
    freq_error = max(abs(model - transistor) for model, transistor in
                     zip(deviation(runs["model_f"]), deviation(runs["transistor_f"])))
    return 100.0 * code_error / offset, 100.0 * freq_error / abs(model_f_step_hz)


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def model_response(corner, workdir, codes, offset=4, ref_cycles=10):
    """The model's step of `offset` codes at the fit of a corner.

    The model starts from its own flip code plus `offset`, at the band and
    coarse code of `codes` (the fit's lock codes if None) with CF moved so
    that its flip lies nearest mid-range. Returns (CT list, frequency list in
    Hz, f_step in Hz), one entry a REF cycle, with f_step the fitted frequency
    at the start code less that at the start code minus `offset`. A missing
    fit, codes the fit cannot place or a failed run raises AgreeError.
    """
    if not isinstance(corner, str) or not CORNER_NAME.match(corner):
        raise AgreeError("corner must be a plain name: %r" % (corner,))
    fit_dir = FITS / corner
    if isinstance(offset, bool) or not isinstance(offset, numbers.Integral) or offset <= 0:
        raise AgreeError("offset must be a positive whole number of codes: %r" % (offset,))
    try:
        fit = fitting.load(fit_dir)
    except fitting.FitError as error:
        raise AgreeError("no usable fit for corner %s: %s" % (corner, error))

    # Band and coarse code of the transistor run
    if codes is not None:
        if not isinstance(codes, dict):
            raise AgreeError("codes must be a mapping with band, cc and cf")
        limits = {"band": len(fit["q_band_c"]), "cc": 2 ** fitting.COARSE_BITS,
                  "cf": 2 ** fitting.FINE_BITS}
        for name, limit in limits.items():
            value = codes.get(name)
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) \
                    or not 0 <= value < limit:
                raise AgreeError("code %s must be a whole number below %d: %r"
                                 % (name, limit, value))
        codes = {name: int(codes[name]) for name in limits}

    try:
        run = sim.step_response(fit_dir, workdir, offset=offset, ref_cycles=ref_cycles,
                                codes=codes)
    except (sim.SimError, fitting.FitError, OSError) as error:
        raise AgreeError("model step run failed at %s: %s" % (corner, error))

    ct = [cycle["ct"] for cycle in run["cycles"]]
    frequency = [cycle["f_hz"] for cycle in run["cycles"]]
    if len(ct) != ref_cycles:
        raise AgreeError("model step run gave %d of %d REF cycles" % (len(ct), ref_cycles))
    if ct[0] != run["start_ct"]:
        raise AgreeError("model step run starts at CT %d, not at %d" % (ct[0], run["start_ct"]))

    start, low = (dict(run["codes"], ct=code)
                  for code in (run["start_ct"], run["start_ct"] - offset))
    step = 1 / fitting.period(fit, start) - 1 / fitting.period(fit, low)
    usable = all(math.isfinite(value) and value > 0 for value in frequency)
    if not usable or not math.isfinite(step) or step == 0:
        raise AgreeError("model frequencies at %s are not usable (step %r Hz)" % (corner, step))
    return ct, frequency, step
