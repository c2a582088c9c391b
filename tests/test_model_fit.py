# ----------------------------------------------------------------------------
# test_model_fit.py  checks of the model fit and its equations
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402


def record():
    """A corner with a 1 nA coarse LSB, 1/16 and 1/128 units, 50 fC and 5 ns."""
    return {
        "corner": "tt", "run": "test record", "vdd_v": 0.7, "vreg_v": 0.45,
        "q_band_c": [50e-15, 130e-15], "t_d_s": 5e-9, "reset_width_s": 4e-9,
        "v_trip_v": 0.16, "coarse_bit_a": [1e-9 * 2 ** k for k in range(13)],
        "fine_lsb_a": 1e-9 / 16, "finer_unit_a": 1e-9 / 128, "off_a": [0.0, -1e-10],
        "vreg_sens_per_v": -2.0, "line_sensitivity": 0.004, "settle_s": 30e-9,
        "comparator_noise_v": 200e-6,
        "trial_bias": None, "lock_codes": {"band": 0, "cc": 100, "cf": 0, "ct": 0},
    }


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def test_period_known_answer():
    codes = {"band": 0, "cc": 100, "cf": 16, "ct": 0}
    # 100 nA + 1 nA: 50 fC / 101 nA + 5 ns
    assert fit.period(record(), codes) == pytest.approx(50e-15 / 101e-9 + 5e-9, rel=1e-12)


def test_period_band_offset_and_drift():
    rec = record()
    codes = {"band": 1, "cc": 100, "cf": 0, "ct": 32}
    expected = 130e-15 / (100e-9 - 1e-10 + 32e-9 / 128) + 5e-9
    assert fit.period(rec, codes) == pytest.approx(expected, rel=1e-12)
    assert fit.period(rec, codes, drift=0.01) == pytest.approx(expected / 1.01, rel=1e-12)


def test_period_vreg_sign():
    rec = record()
    codes = rec["lock_codes"]
    # a negative sensitivity slows the oscillator when VREG rises
    assert fit.period(rec, codes, vreg=0.46) > fit.period(rec, codes)
    assert fit.period(rec, codes, vreg=0.46) == pytest.approx(
        fit.period(rec, codes) / (1 - 2.0 * 0.01), rel=1e-12)


def test_no_current_gives_no_period():
    rec = record()
    rec["off_a"] = [-1e-6, 0.0]
    assert fit.period(rec, {"band": 0, "cc": 1, "cf": 0, "ct": 0}) == math.inf


def test_flip_code_is_first_fast_code():
    rec = record()
    rec["lock_codes"] = {"band": 0, "cc": 162, "cf": 9, "ct": 0}
    flip = fit.flip_code(rec, rec["lock_codes"])
    assert flip == 6
    assert 10 * fit.period(rec, dict(rec["lock_codes"], ct=flip)) < 1 / 320e3
    assert 10 * fit.period(rec, dict(rec["lock_codes"], ct=flip - 1)) >= 1 / 320e3
    # a slow trial bias needs more units to flip
    assert fit.flip_code(rec, rec["lock_codes"], bias=1e-4) > flip


def test_search_codes_reaches_target():
    rec = record()
    codes = fit.search_codes(rec, 3.2e6)
    assert abs(1 / fit.period(rec, codes) / 3.2e6 - 1) < 1e-4


def test_jitter_estimate_parts():
    rec = record()
    codes = rec["lock_codes"]
    total, shot, comparator = fit.jitter_estimate(rec, codes)
    # 50 fC / 100 nA: a 500 ns ramp
    ramp = 500e-9
    assert shot == pytest.approx(ramp * math.sqrt(1.602176634e-19 / 50e-15), rel=1e-9)
    # 200 uV over a slope of 0.16 V / 500 ns
    assert comparator == pytest.approx(0.625e-9, rel=1e-9)
    assert total == pytest.approx(math.sqrt(shot ** 2 + comparator ** 2), rel=1e-9)
    rec["comparator_noise_v"] = 400e-6
    assert fit.jitter_estimate(rec, codes)[2] == pytest.approx(1.25e-9, rel=1e-9)


# ----------------------------------------------------------------------------
# Record checks and output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    lambda r: r.pop("t_d_s"),
    lambda r: r.update(t_d_s="5n"),
    lambda r: r.update(q_band_c=[50e-15]),
    lambda r: r.update(q_band_c=[130e-15, 50e-15]),
    lambda r: r.update(coarse_bit_a=[1e-9] * 12),
    lambda r: r.update(fine_lsb_a=2e-9),
    lambda r: r.update(reset_width_s=6e-9),
    lambda r: r.update(line_sensitivity=float("nan")),
    lambda r: r.pop("comparator_noise_v"),
    lambda r: r.update(comparator_noise_v=-1e-4),
    lambda r: r.update(lock_codes={"band": 0, "cc": 9000, "cf": 0, "ct": 0}),
    lambda r: r.update(lock_codes={"band": 0, "cc": 100, "cf": 0, "ct": 33}),
])
def test_garbled_record_fails(change):
    rec = record()
    change(rec)
    with pytest.raises(fit.FitError):
        fit.parameters(rec)


def test_write_and_load(tmp_path):
    rec = record()
    rec["trial_bias"] = 1e-4
    written = fit.write(rec, tmp_path)
    text = (tmp_path / "daplo_fit.svh").read_text()
    assert "`define DAPLO_FIT_TRIAL_BIAS" in text and "1.000000e-04" in text
    assert "`define DAPLO_FIT_I_CC12_A" in text
    assert "estimate" in text
    again = fit.load(tmp_path)
    assert again["jitter_s"] == pytest.approx(written["jitter_s"])


def test_load_garbled(tmp_path):
    with pytest.raises(fit.FitError):
        fit.load(tmp_path)
    (tmp_path / "fit.json").write_text("{not json")
    with pytest.raises(fit.FitError):
        fit.load(tmp_path)


# ----------------------------------------------------------------------------
# Lock window
# ----------------------------------------------------------------------------

def noise_record(sigma_finer):
    """The test record with the jitter set for a decision noise in finer units."""
    rec = fit.parameters(record())
    rec["jitter_s"] = sigma_finer * rec["finer_step"] / 320e3 / math.sqrt(10)
    return rec


def test_lock_window_known_answers():
    # sigma 6.5: band 2 sqrt(6.5 / 1.596) = 4.04, p(8.07) = 0.8926, W = 4 p (1 - p) / 0.1426^2
    sigma, band, window = fit.lock_window(noise_record(6.5))
    assert sigma == pytest.approx(6.5, rel=1e-9)
    assert band == pytest.approx(4.036, rel=1e-3)
    assert window == 20
    # a noise twenty times larger: no window of the register can tell
    assert fit.lock_window(noise_record(130.0))[2] == fit.WINDOW_MAX
    # small noise: the rule of four
    assert fit.lock_window(noise_record(1.3))[2] == 0


def test_lock_window_grows_with_noise():
    windows = [fit.lock_window(noise_record(sigma))[2] for sigma in (2.0, 4.0, 6.5, 9.0, 60.0)]
    assert windows == sorted(windows)
    assert windows[0] < windows[-1]


def test_run_record_needs_one_record(tmp_path):
    with pytest.raises(fit.FitError):
        fit.run_record(tmp_path)
    for corner in ("tt", "ss"):
        folder = tmp_path / "spec" / "model" / corner / "fit"
        folder.mkdir(parents=True)
        (folder / "measured.json").write_text('{"corner": "%s"}' % corner)
    with pytest.raises(fit.FitError):
        fit.run_record(tmp_path)
