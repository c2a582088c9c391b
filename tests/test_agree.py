# ----------------------------------------------------------------------------
# test_agree.py  known answers for the model agreement figures
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import agree  # noqa: E402

STEP_HZ = 400.0
MODEL_CT = [24, 24, 24, 23, 23, 22, 22, 21, 21, 20]


def frequencies(codes, base=3.2e6, per_code=STEP_HZ / 4):
    return [base + (code - codes[0]) * per_code for code in codes]


def figures(transistor_ct, transistor_f, model_ct=MODEL_CT, model_f=None, step=STEP_HZ):
    model_f = frequencies(model_ct) if model_f is None else model_f
    return agree.agreement(transistor_ct, transistor_f, model_ct, model_f, step)


# Known answers

def test_identical_runs_agree_exactly():
    assert figures(MODEL_CT, frequencies(MODEL_CT)) == (0.0, 0.0)


def test_each_run_measured_from_its_own_start():
    transistor_ct = [code - 5 for code in MODEL_CT]
    transistor_f = [f - 25e3 for f in frequencies(MODEL_CT)]
    assert figures(transistor_ct, transistor_f) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_one_code_late_at_one_cycle_is_25_pct():
    transistor_ct = list(MODEL_CT)
    transistor_ct[3] = 24
    code_pct, freq_pct = figures(transistor_ct, frequencies(MODEL_CT))
    assert code_pct == pytest.approx(25.0)
    assert freq_pct == 0.0


def test_half_step_frequency_error_is_50_pct():
    transistor_f = frequencies(MODEL_CT)
    transistor_f[6] -= STEP_HZ / 2
    code_pct, freq_pct = figures(MODEL_CT, transistor_f)
    assert code_pct == 0.0
    assert freq_pct == pytest.approx(50.0)


def test_step_sign_and_offset_scale_the_figures():
    transistor_ct = list(MODEL_CT)
    transistor_ct[3] = 24
    model_f = frequencies(MODEL_CT)
    transistor_f = list(model_f)
    transistor_f[6] += STEP_HZ / 2
    assert agree.agreement(transistor_ct, transistor_f, MODEL_CT, model_f, -STEP_HZ) \
        == pytest.approx((25.0, 50.0))
    assert agree.agreement(transistor_ct, transistor_f, MODEL_CT, model_f, STEP_HZ / 2,
                           offset=2) == pytest.approx((50.0, 100.0))


def test_numpy_inputs_from_the_loop_bench():
    model_f = frequencies(MODEL_CT)
    found = agree.agreement(np.rint(np.array(MODEL_CT, dtype=float)), np.array(model_f),
                            np.array(MODEL_CT), model_f, STEP_HZ)
    assert found == (0.0, 0.0)


# Worst of the run, in either order

@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_worst_code_error_picked(first, second):
    transistor_ct = list(MODEL_CT)
    transistor_ct[3] += first
    transistor_ct[7] += second
    assert figures(transistor_ct, frequencies(MODEL_CT))[0] == pytest.approx(50.0)


@pytest.mark.parametrize("first, second", [(0.25, 0.75), (0.75, 0.25)])
def test_worst_frequency_error_picked(first, second):
    transistor_f = frequencies(MODEL_CT)
    transistor_f[2] -= first * STEP_HZ
    transistor_f[8] += second * STEP_HZ
    assert figures(MODEL_CT, transistor_f)[1] == pytest.approx(75.0)


def test_runs_exchanged_give_the_same_figures():
    transistor_ct = [24, 24, 23, 23, 22, 22, 21, 21, 20, 20]
    transistor_f = frequencies(transistor_ct, base=3.1e6, per_code=90.0)
    model_f = frequencies(MODEL_CT)
    forward = agree.agreement(transistor_ct, transistor_f, MODEL_CT, model_f, STEP_HZ)
    backward = agree.agreement(MODEL_CT, model_f, transistor_ct, transistor_f, STEP_HZ)
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx((25.0, 22.5))


# Swapped signs and wrong scale

def test_code_moving_the_wrong_way_is_caught():
    transistor_ct = [2 * MODEL_CT[0] - code for code in MODEL_CT]
    code_pct, _ = figures(transistor_ct, frequencies(MODEL_CT))
    assert code_pct == pytest.approx(200.0)


def test_frequency_moving_the_wrong_way_is_caught():
    model_f = frequencies(MODEL_CT)
    transistor_f = [2 * model_f[0] - f for f in model_f]
    _, freq_pct = figures(MODEL_CT, transistor_f, model_f=model_f)
    assert freq_pct == pytest.approx(200.0)


def test_tracker_stepping_twice_as_fast_is_caught():
    transistor_ct = [24, 24, 23, 22, 21, 20, 20, 20, 20, 20]
    code_pct, _ = figures(transistor_ct, frequencies(MODEL_CT))
    assert code_pct == pytest.approx(50.0)


# Garbled inputs

GOOD = (MODEL_CT, frequencies(MODEL_CT), MODEL_CT, frequencies(MODEL_CT), STEP_HZ)


@pytest.mark.parametrize("index, value", [
    (0, MODEL_CT[:-1]),
    (1, frequencies(MODEL_CT)[:-1]),
    (2, MODEL_CT[:2]),
    (0, MODEL_CT[:2]),
    (0, [24.5] + MODEL_CT[1:]),
    (2, [math.nan] + MODEL_CT[1:]),
    (0, [True] + MODEL_CT[1:]),
    (0, "24 24 23"),
    (0, None),
    (1, [math.inf] + frequencies(MODEL_CT)[1:]),
    (3, [math.nan] + frequencies(MODEL_CT)[1:]),
    (1, [0.0] + frequencies(MODEL_CT)[1:]),
    (3, [-3.2e6] + frequencies(MODEL_CT)[1:]),
    (3, ["3.2e6"] + frequencies(MODEL_CT)[1:]),
    (4, 0.0),
    (4, math.nan),
    (4, math.inf),
    (4, None),
])
def test_garbled_inputs_raise(index, value):
    arguments = list(GOOD)
    arguments[index] = value
    with pytest.raises(agree.AgreeError):
        agree.agreement(*arguments)


@pytest.mark.parametrize("offset", [0, -4, 2.5, True])
def test_bad_offset_raises(offset):
    with pytest.raises(agree.AgreeError):
        agree.agreement(*GOOD, offset=offset)


def test_agree_error_is_a_value_error():
    assert issubclass(agree.AgreeError, ValueError)


# Model run

def test_model_response_at_tt(tmp_path):
    fit = agree.fitting.load(agree.FITS / "tt")
    ct, frequency, step = agree.model_response("tt", tmp_path, fit["lock_codes"])
    assert len(ct) == len(frequency) == 10
    assert step > 0
    assert all(isinstance(code, int) for code in ct)
    assert ct[-1] < ct[0]
    assert frequency[-1] < frequency[0]
    assert agree.agreement(ct, frequency, ct, frequency, step) == (0.0, 0.0)


@pytest.mark.parametrize("corner, codes", [
    ("nowhere", None),
    ("../fits/tt", None),
    ("tt", {"band": 0, "cc": 345}),
    ("tt", {"band": 99, "cc": 345, "cf": 38}),
    ("tt", {"band": 0, "cc": -1, "cf": 38}),
    ("tt", "band 0"),
])
def test_model_response_bad_corner_or_codes_raise(tmp_path, corner, codes):
    with pytest.raises(agree.AgreeError):
        agree.model_response(corner, tmp_path, codes)
