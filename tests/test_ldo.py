# ----------------------------------------------------------------------------
# test_ldo.py  known answers for the regulator bench figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ldo_measure as lm  # noqa: E402
import spice  # noqa: E402


# DC figures

def test_at_load_interpolates_in_log_current():
    load = np.array([1e-8, 1e-7, 1e-6])
    value = np.array([0.40, 0.44, 0.48])
    assert lm.at_load(load, value, np.sqrt(1e-8 * 1e-7)) == pytest.approx(0.42)
    assert lm.at_load(load, value, 1e-6) == pytest.approx(0.48)


def test_at_load_outside_sweep_or_garbled_raises():
    load = np.array([1e-8, 1e-7])
    with pytest.raises(lm.MeasureError):
        lm.at_load(load, [0.4, 0.5], 2e-7)
    with pytest.raises(lm.MeasureError):
        lm.at_load(load, [0.4], 5e-8)
    with pytest.raises(lm.MeasureError):
        lm.at_load(load, [0.4, np.nan], 5e-8)
    with pytest.raises(lm.MeasureError):
        lm.at_load([1e-7, 1e-8], [0.4, 0.5], 5e-8)


def test_line_sensitivity_known_slope():
    # 35 mV steps of a 0.7 V rail moving VREG by 0.7 mV: slope 0.02
    assert lm.line_sensitivity(0.4493, 0.4500, 0.4507, 0.7) == pytest.approx(0.02)


def test_line_sensitivity_takes_the_worse_step_either_side():
    rising = lm.line_sensitivity(0.4500, 0.4500, 0.4514, 0.7)
    falling = lm.line_sensitivity(0.4486, 0.4500, 0.4500, 0.7)
    assert rising == pytest.approx(0.04)
    assert falling == pytest.approx(0.04)
    assert lm.line_sensitivity(0.4493, 0.4500, 0.4514, 0.7) == pytest.approx(0.04)
    assert lm.line_sensitivity(0.4486, 0.4500, 0.4507, 0.7) == pytest.approx(0.04)


def test_line_sensitivity_garbled_raises():
    with pytest.raises(lm.MeasureError):
        lm.line_sensitivity(0.45, float("nan"), 0.45, 0.7)
    with pytest.raises(lm.MeasureError):
        lm.line_sensitivity(0.45, 0.45, 0.45, 0.0)


def test_load_error_picks_the_largest_either_sign():
    assert lm.load_error_pct([0.459, 0.450, 0.4455], 0.45) == pytest.approx(2.0)
    assert lm.load_error_pct([0.441, 0.450, 0.4545], 0.45) == pytest.approx(2.0)
    assert lm.load_error_pct([0.4455, 0.450, 0.459], 0.45) == pytest.approx(2.0)


def test_load_error_garbled_raises():
    with pytest.raises(lm.MeasureError):
        lm.load_error_pct([], 0.45)
    with pytest.raises(lm.MeasureError):
        lm.load_error_pct([0.45, np.inf], 0.45)
    with pytest.raises(lm.MeasureError):
        lm.load_error_pct([0.45], -0.45)


def test_quiescent_takes_off_the_load_current():
    # 0.7 V x (110 nA - 10 nA) = 70 nW
    assert lm.quiescent_nw(0.7, 110e-9, 10e-9) == pytest.approx(70.0)
    with pytest.raises(lm.MeasureError):
        lm.quiescent_nw(0.7, 10e-9, 110e-9)
    with pytest.raises(lm.MeasureError):
        lm.quiescent_nw(0.7, float("nan"), 10e-9)


# Transient figures

def test_droop_of_a_dip_and_of_an_overshoot():
    time = np.linspace(0.0, 10e-6, 1001)
    dip = 0.45 - 0.030 * np.exp(-((time - 3e-6) / 0.2e-6) ** 2)
    dip[time < 2e-6] = 0.45
    assert lm.droop_mv(time, dip, 2e-6) == pytest.approx(30.0, rel=1e-3)
    assert lm.droop_mv(time, 0.9 - dip, 2e-6) == pytest.approx(30.0, rel=1e-3)


def test_droop_picks_the_larger_excursion_in_either_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert lm.droop_mv(time, [0.45, 0.45, 0.43, 0.46, 0.45], 1.5) == pytest.approx(20.0)
    assert lm.droop_mv(time, [0.45, 0.45, 0.46, 0.43, 0.45], 1.5) == pytest.approx(20.0)


def test_droop_step_outside_run_raises():
    with pytest.raises(lm.MeasureError):
        lm.droop_mv([0.0, 1.0], [0.45, 0.45], 2.0)


def test_settle_of_an_exponential_rise():
    # 1 - exp(-t/tau) enters 1 % after tau*ln(100) = 4.605 us
    time = np.linspace(0.0, 50e-6, 50001)
    start = 5e-6
    vreg = np.where(time < start, 0.0, 0.45 * (1 - np.exp(-(time - start) / 1e-6)))
    assert lm.settle_us(time, vreg, start, 0.45) == pytest.approx(4.605, abs=2e-3)


def test_settle_counts_a_late_overshoot():
    time = np.linspace(0.0, 100e-6, 10001)
    vreg = np.full(time.shape, 0.45)
    vreg[(time > 30e-6) & (time < 40e-6)] = 0.46
    assert lm.settle_us(time, vreg, 10e-6, 0.45) == pytest.approx(30.0, abs=0.02)


def test_settle_not_reached_raises():
    time = np.linspace(0.0, 10e-6, 101)
    vreg = np.full(time.shape, 0.40)
    with pytest.raises(lm.MeasureError):
        lm.settle_us(time, vreg, 1e-6, 0.45)
    with pytest.raises(lm.MeasureError):
        lm.settle_us(time, vreg[:-1], 1e-6, 0.45)


# Pulsed line step

def pulsed_rail(level=0.45, dip=3e-3, period=312.5e-9, cycles=20, points=500):
    """VREG with a triangular dip at the start of every load cycle, on an uneven time grid."""
    time = np.sort(np.concatenate([np.linspace(0, cycles * period, cycles * points + 1),
                                   np.arange(cycles) * period + 1e-9]))
    phase = (time % period) / period
    return time, level - dip * np.clip(1 - phase / 0.1, 0, None)


def test_cycle_mean_of_a_pulsed_rail():
    time, vreg = pulsed_rail()
    mean = lm.cycle_mean(time, vreg, 20 * 312.5e-9, 312.5e-9, 10)
    assert mean == pytest.approx(0.45 - 3e-3 * 0.05, abs=2e-6)
    # a window that starts half a cycle late still holds whole cycles
    assert lm.cycle_mean(time, vreg, 19.5 * 312.5e-9, 312.5e-9, 10) == pytest.approx(mean, abs=2e-6)


def test_cycle_mean_outside_run_or_garbled_raises():
    time, vreg = pulsed_rail()
    with pytest.raises(lm.MeasureError):
        lm.cycle_mean(time, vreg, 21 * 312.5e-9, 312.5e-9, 10)
    with pytest.raises(lm.MeasureError):
        lm.cycle_mean(time, vreg, 5 * 312.5e-9, 312.5e-9, 10)
    with pytest.raises(lm.MeasureError):
        lm.cycle_mean(time, vreg, 20 * 312.5e-9, 312.5e-9, 0)
    with pytest.raises(lm.MeasureError):
        lm.cycle_mean(time, vreg, 20 * 312.5e-9, 0.0, 10)
    broken = vreg.copy()
    broken[40] = np.nan
    with pytest.raises(lm.MeasureError):
        lm.cycle_mean(time, broken, 20 * 312.5e-9, 312.5e-9, 10)


def test_step_sensitivity_known_slope_either_sign():
    # VREG falls 2.8 mV for a 36.75 mV step: 0.0762 V/V
    assert lm.step_sensitivity(0.4490, 0.4462, 0.4462, 0.03675) == pytest.approx(0.07619, rel=1e-3)
    assert lm.step_sensitivity(0.4462, 0.4490, 0.4490, -0.03675) == pytest.approx(0.07619, rel=1e-3)


def test_step_sensitivity_unsettled_or_garbled_raises():
    with pytest.raises(lm.MeasureError):
        lm.step_sensitivity(0.4490, 0.4462, 0.4470, 0.03675)
    with pytest.raises(lm.MeasureError):
        lm.step_sensitivity(0.4490, float("nan"), 0.4462, 0.03675)
    with pytest.raises(lm.MeasureError):
        lm.step_sensitivity(0.4490, 0.4462, 0.4462, 0.0)


def test_crossing_finds_the_rising_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.7, 0.0, 0.7, 0.7])
    assert lm.crossing(time, value, 0.35) == pytest.approx(1.5)
    with pytest.raises(lm.MeasureError):
        lm.crossing(time, np.zeros(4), 0.35)


# Hand-over between runs

RAW = """Title: test
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vreg)\tvoltage
\t2\tv(n.xldo.npass#di)\tvoltage
\t3\ti(vsupply)\tcurrent
Values:
 0\t0.0
\t0.1
\t0.2
\t-1e-9
 1\t1e-6
\t0.45
\t0.3
\t-2e-9
"""


def test_final_voltages_takes_the_last_point_of_node_voltages():
    assert lm.final_voltages(RAW) == {"vreg": pytest.approx(0.45)}


def test_final_voltages_truncated_or_empty_raises():
    with pytest.raises(lm.MeasureError):
        lm.final_voltages(RAW.rsplit("\n", 2)[0])
    with pytest.raises(lm.MeasureError):
        lm.final_voltages("")


# Deck checks

def test_tran_max_step_known_decks():
    deck = "* deck\n.control\ntran 20p 1.5u 0 20p\ntran 10n 398u 0 1n\n.endc\n"
    assert lm.tran_max_step(deck) == pytest.approx(1e-9)
    assert lm.tran_max_step(".tran 10p 1u 0 2e-9\n") == pytest.approx(2e-9)
    assert lm.tran_max_step("tran 10n 398u 0 1n\ntran 20p 1.5u 0 20p\n") == pytest.approx(1e-9)


def test_tran_max_step_missing_or_garbled_fails():
    for deck in ["* no analysis\n", "tran 10n 398u\n", "tran 10n 398u 0 fast\n"]:
        with pytest.raises(lm.MeasureError):
            lm.tran_max_step(deck)


def test_plain_decks_keep_the_shared_step():
    decks = Path(__file__).resolve().parents[1] / "benches"
    for name in ["ldo_step.sp", "ldo_enable_start.sp", "ldo_enable_rest.sp", "ldo_pulse.sp"]:
        assert lm.tran_max_step((decks / name).read_text()) <= spice.MAX_STEP
