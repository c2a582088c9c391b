# ----------------------------------------------------------------------------
# test_loop_measure.py  known answers for the lock-run figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_measure as lm  # noqa: E402


def square(period, duty, stop, low=0.0, high=1.0, step=1e-3):
    time = np.arange(0.0, stop, step)
    phase = (time % period) / period
    return time, np.where(phase < duty, high, low)


# Edges and pulses

def test_crossings_rising_and_falling_known_times():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert lm.crossings(time, value, 0.25) == pytest.approx([0.25])
    assert lm.crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


def test_low_pulse_width_of_a_square_wave():
    time, value = square(10.0, 0.8, 50.0)
    pulses = lm.low_pulses(time, value, 0.5)
    widths = pulses[:, 1] - pulses[:, 0]
    assert widths == pytest.approx(np.full(widths.shape, 2.0), abs=2e-3)


def test_garbled_waveforms_raise():
    with pytest.raises(lm.MeasureError):
        lm.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


# Injection cycle

def test_injection_step_known_answer():
    # Nine periods of 100 and an injection period of 104, repeated
    periods = ([100.0] * 9 + [104.0]) * 4
    ends = np.concatenate(([0.0], np.cumsum(periods)))
    injected = np.zeros(ends.shape, dtype=bool)
    injected[10::10] = True
    step, mean = lm.injection_step_pct(ends, injected, 0.0, ends[-1])
    assert mean == pytest.approx(100.4)
    assert step == pytest.approx((104.0 - 100.4) / 100.4 * 100.0)


def test_injection_step_takes_the_worst_in_either_order():
    for short, long in ((96.0, 103.0), (103.0, 96.0)):
        periods = [100.0] * 9 + [short] + [100.0] * 9 + [long]
        ends = np.concatenate(([0.0], np.cumsum(periods)))
        injected = np.zeros(ends.shape, dtype=bool)
        injected[[10, 20]] = True
        step, mean = lm.injection_step_pct(ends, injected, 0.0, ends[-1])
        worst = max(abs(96.0 - mean), abs(103.0 - mean)) / mean * 100.0
        assert step == pytest.approx(worst)


def test_injection_step_needs_an_injected_cycle():
    ends = np.arange(0.0, 1000.0, 100.0)
    with pytest.raises(lm.MeasureError):
        lm.injection_step_pct(ends, np.zeros(ends.shape, dtype=bool), 0.0, 1000.0)
    with pytest.raises(lm.MeasureError):
        lm.injection_step_pct(ends, np.zeros(3, dtype=bool), 0.0, 1000.0)


def test_ref_fired_marks_only_resets_after_a_ref_edge():
    starts = np.array([5.0, 95.0, 101.0, 150.0, 201.5])
    mask = lm.ref_fired(starts, [100.0, 200.0], 2.0)
    assert mask.tolist() == [False, False, True, False, True]


def test_resets_per_ref_counts_half_rate():
    ends = np.arange(1.0, 400.0, 10.0)
    assert lm.resets_per_ref(ends, [0.0, 100.0, 200.0]).tolist() == [10, 10]
    assert lm.resets_per_ref(ends[::2], [0.0, 100.0, 200.0]).tolist() == [5, 5]


# Lock and power

def test_lock_state_held_and_lost():
    time = np.linspace(0.0, 100.0, 1001)
    held = np.where(time > 40.0, 0.7, 0.0)
    lock_time, ok = lm.lock_state(time, held, 0.35, 100.0)
    assert lock_time == pytest.approx(40.0, abs=0.11) and ok
    lost = np.where((time > 40.0) & (time < 70.0), 0.7, 0.0)
    assert lm.lock_state(time, lost, 0.35, 100.0)[1] is False
    never = np.zeros_like(time)
    assert lm.lock_state(time, never, 0.35, 100.0) == (None, False)


def test_mean_power_sign_and_scale():
    time = np.linspace(0.0, 1e-6, 1001)
    current = np.full_like(time, -200e-9)
    assert lm.mean_power(time, current, 0.7, 0.0, 1e-6) == pytest.approx(140e-9)
    assert lm.mean_power(time, -current, 0.7, 0.0, 1e-6) == pytest.approx(-140e-9)
    with pytest.raises(lm.MeasureError):
        lm.mean_power(time, current, 0.7, 0.0, 2e-6)


def test_mean_power_keeps_narrow_spikes():
    time = np.array([0.0, 0.5e-6, 0.5e-6 + 1e-9, 0.5e-6 + 2e-9, 1e-6])
    current = np.array([0.0, 0.0, -1e-3, 0.0, 0.0])
    # A 2 ns triangle of 1 mA at 1 V over 1 us is 1 uW
    assert lm.mean_power(time, current, 1.0, 0.0, 1e-6) == pytest.approx(1e-6)
