# ----------------------------------------------------------------------------
# test_step.py  finer step response measurement
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import osc_measure as measure  # noqa: E402
import step                    # noqa: E402

T_REF  = 3.125e-6
PERIOD = 312.5e-9
STEP   = 4 * T_REF + 101e-9


def edges_for(change, tau=0.0, drift=0.0, stop=7 * T_REF, noise=0.0, seed=3):
    """Rising edges of a free run whose period moves by `change` after STEP.

    tau is a first-order settling time of the change, drift a period slope
    in s per s, noise an rms period error in s.
    """
    rng = np.random.default_rng(seed)
    times = [2e-9]
    while times[-1] < stop:
        now = times[-1]
        period = PERIOD + drift * now
        if now > STEP:
            period += change * (1.0 if tau == 0 else 1 - np.exp(-(now - STEP) / tau))
        times.append(now + period + noise * rng.standard_normal())
    return np.array(times)


def response(change, **options):
    stepped = edges_for(change, **options)
    held = edges_for(0.0, **options)
    ends, delta = step.paired_change(stepped, held, STEP)
    return step.step_response(ends, delta, STEP, T_REF)


def test_instant_step_arrives_within_a_fifth_of_a_ref_cycle():
    final, arrival, spread = response(-34e-12)
    assert final == pytest.approx(-34e-12, rel=1e-3)
    assert 0.05 < arrival < 0.2
    assert spread < 1e-15


def test_slow_step_arrives_late():
    tau = 1.0 * T_REF
    final, arrival, _ = response(-34e-12, tau=tau, stop=16 * T_REF)
    # first order: 90 % after ln(10) tau, less the smoothing and the final window's tail
    assert arrival == pytest.approx(np.log(10), abs=0.35)
    assert final == pytest.approx(-34e-12, rel=0.02)


def test_sign_is_kept_and_drift_cancels():
    final, arrival, _ = response(+12e-12, drift=2e-3)
    assert final == pytest.approx(+12e-12, rel=1e-2)
    assert arrival < 0.2
    final, _, _ = response(-12e-12, drift=-2e-3)
    assert final == pytest.approx(-12e-12, rel=1e-2)


def test_noise_is_reported_and_averaged():
    stepped = edges_for(-34e-12, noise=2e-12, seed=3)
    held = edges_for(0.0, noise=2e-12, seed=3)
    ends, delta = step.paired_change(stepped, held, STEP)
    final, arrival, spread = step.step_response(ends, delta, STEP, T_REF)
    assert final == pytest.approx(-34e-12, rel=0.1)
    assert arrival < 0.5
    noisy = delta + 3e-12 * np.random.default_rng(5).standard_normal(delta.size)
    final, _, spread = step.step_response(ends, noisy, STEP, T_REF)
    assert spread == pytest.approx(3e-12, rel=0.5)


def test_runs_that_differ_before_the_step_fail():
    held = edges_for(0.0)
    with pytest.raises(measure.MeasureError):
        step.paired_change(edges_for(-34e-12), held * (1 + 1e-6), STEP)
    with pytest.raises(measure.MeasureError):
        step.paired_change(edges_for(-34e-12), held[:5], STEP)


@pytest.mark.parametrize("change, stop, step_at", [
    (0.0, 7 * T_REF, STEP),
    (-34e-12, STEP + 1.2 * T_REF, STEP),
    (-34e-12, 7 * T_REF, float("nan")),
])
def test_unresolved_or_short_step_fails(change, stop, step_at):
    stepped, held = edges_for(change, stop=stop), edges_for(0.0, stop=stop)
    with pytest.raises(measure.MeasureError):
        ends, delta = step.paired_change(stepped, held, step_at)
        step.step_response(ends, delta, step_at, T_REF)


def test_garbled_input_fails():
    stepped, held = edges_for(-34e-12), edges_for(0.0)
    with pytest.raises(measure.MeasureError):
        step.paired_change(stepped[::-1], held, STEP)
    broken = stepped.copy()
    broken[30] = np.nan
    with pytest.raises(measure.MeasureError):
        step.paired_change(broken, held, STEP)
    ends, delta = step.paired_change(stepped, held, STEP)
    with pytest.raises(measure.MeasureError):
        step.step_response(ends, delta[:-1], STEP, T_REF)
    delta[4] = np.inf
    with pytest.raises(measure.MeasureError):
        step.step_response(ends, delta, STEP, T_REF)


def test_judged_window_holds_the_edges_before_the_step():
    edges = edges_for(-34e-12)
    window = step.judged_edges(edges, STEP, 2 * T_REF)
    assert window[-1] <= STEP and window[0] >= STEP - 2 * T_REF
    assert window.size == 20
    with pytest.raises(measure.MeasureError):
        step.judged_edges(edges, 1e-7, 2 * T_REF)


def test_code_include_drives_only_the_stepped_unit():
    codes = {"band": 0, "cc": 300, "cf": 32, "ct": step.CT_START}
    text = step.code_include(codes, 0.7, 10e-6)
    assert "Vctstep  ctstep   0 PWL(0 0.7 1.000000e-05 0.7 1.000010e-05 0)" in text
    assert "Rctstep  ctstep   ctb16 5000" in text
    assert "Vctstep  ctstep   0 0.7\n" in step.code_include(codes, 0.7)
    assert not any(line.split()[1:2] == ["ctb16"] for line in text.splitlines()
                   if line.startswith("V"))
    assert "Vctb15   ctb15    0 0" in text and "Vctb17   ctb17    0 0.7" in text
    with pytest.raises(measure.MeasureError):
        step.code_include(dict(codes, ct=12), 0.7, 10e-6)


def test_start_include_from_the_operating_point_or_a_snapshot():
    first = step.start_include(2e-9, write=True, hold="Sfh_t0m1 a b c 0 finer_hold\n")
    assert ".param en_start  = 0" in first and ".param enable_at = 2.000000e-09" in first
    assert ".csparam from_snapshot  = 0" in first and ".csparam write_snapshot = 1" in first
    assert "Sfh_t0m1 a b c 0 finer_hold" in first
    later = step.start_include(2e-9, snapshot="/run/start/snapshot.ic")
    assert ".param en_start  = {vdd}" in later and ".include /run/start/snapshot.ic" in later
    assert ".csparam from_snapshot  = 1" in later and ".csparam write_snapshot = 0" in later
    assert "finer_hold" not in later
    # a start from the operating point without the hold, or with both, is refused
    for wrong in ({}, {"snapshot": "/run/start/snapshot.ic", "hold": "S1 a b c 0 m\n"}):
        with pytest.raises(measure.MeasureError):
            step.start_include(2e-9, **wrong)


def test_deck_starts_later_runs_from_the_snapshot():
    text = step.deck_text()
    assert "if $&from_snapshot eq 0\n  optran 0 0 0 10n 10u 0\nend" in text
    assert "wrnodev snapshot.ic" in text and "$&tmax uic" not in text
    assert "PWL(0 {en_start} {enable_at} {en_start}" in text
