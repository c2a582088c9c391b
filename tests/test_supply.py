# ----------------------------------------------------------------------------
# test_supply.py  known answers for the rail-step figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spice                     # noqa: E402
import supply                    # noqa: E402
import trip_measure as measure   # noqa: E402


def reset_times(periods, start=0.0):
    return np.concatenate(([start], start + np.cumsum(periods)))


# Rail step

def test_step_shift_known_answer():
    # 100 before the step, 99 for four periods, then 99.8 settled
    ends = reset_times([100.0] * 8 + [99.0] * 4 + [99.8] * 8)
    result = measure.step_shift(ends, 800.0, ends[-1], before=6, window=4)
    assert result["before_hz"] == pytest.approx(0.01)
    assert result["transient_pct"] == pytest.approx((100.0 / 99.0 - 1) * 100)
    assert result["settled_pct"] == pytest.approx((100.0 / 99.8 - 1) * 100)
    assert result["transient_pct"] > 0


def test_step_shift_sign_follows_the_period():
    ends = reset_times([100.0] * 8 + [102.0] * 10)
    result = measure.step_shift(ends, 800.0, ends[-1], before=6, window=4)
    assert result["settled_pct"] == pytest.approx((100.0 / 102.0 - 1) * 100)
    assert result["settled_pct"] < 0


def test_step_shift_ignores_periods_outside_the_windows():
    # A wild period before the reference and one after `until`
    ends = reset_times([300.0] + [100.0] * 6 + [100.0] * 6 + [50.0])
    result = measure.step_shift(ends, ends[7], ends[-2], before=6, window=4)
    assert result["transient_pct"] == pytest.approx(0.0, abs=1e-9)


def test_worst_keeps_sign_in_either_order():
    assert measure.worst([0.2, -0.3]) == pytest.approx(-0.3)
    assert measure.worst([-0.3, 0.2]) == pytest.approx(-0.3)
    assert measure.worst([0.4, -0.3]) == pytest.approx(0.4)
    assert measure.worst([-0.3, 0.4]) == pytest.approx(0.4)


def test_step_shift_refuses_short_or_garbled_input():
    ends = reset_times([100.0] * 12)
    with pytest.raises(measure.MeasureError):
        measure.step_shift(ends, 300.0, ends[-1], before=6, window=4)
    with pytest.raises(measure.MeasureError):
        measure.step_shift(ends, 800.0, ends[-1], before=6, window=4)
    with pytest.raises(measure.MeasureError):
        measure.step_shift(ends[::-1], 600.0, ends[0], before=6, window=4)
    with pytest.raises(measure.MeasureError):
        measure.step_shift([], 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([0.1, float("nan")])


# Codes

def test_codes_for_known_weight():
    codes = supply.codes_for(342.5, 1 / 14, 1 / 98, ct=16)
    assert codes == {"band": 0, "cc": 342, "cf": 5, "ct": 16}
    assert supply.weight_of(codes, 1 / 14, 1 / 98) == pytest.approx(342.5, abs=0.5 / 14)


def test_codes_for_out_of_range_fails():
    with pytest.raises(measure.MeasureError):
        supply.codes_for(9000.0, 1 / 14, 1 / 98)
    with pytest.raises(measure.MeasureError):
        supply.codes_for(0.1, 1 / 14, 1 / 98)


def test_code_inputs_are_active_low():
    levels = supply.bit_levels({"band": 0, "cc": 5, "cf": 2, "ct": 3})
    assert [levels["ccb%d" % k] for k in range(4)] == [True, False, True, False]
    assert [levels["cfb%d" % k] for k in range(3)] == [False, True, False]
    assert [levels["ctb%d" % k] for k in range(5)] == [True, True, True, False, False]
    lines = "\n".join(supply.code_lines({"band": 0, "cc": 1, "cf": 0, "ct": 0}))
    assert "Vccb0   ccb0     0 PWL(0 0 1.000000e-08 0)" in lines
    assert "Vccb1   ccb1     0 PWL(0 0 1.000000e-08 {vdd})" in lines


def test_code_step_changes_only_the_moved_units():
    lines = supply.code_lines({"band": 0, "cc": 1, "cf": 0, "ct": 16},
                              later=(5e-6, {"band": 0, "cc": 1, "cf": 0, "ct": 20}))
    moved = [line for line in lines if line.startswith("V") and "5.000000e-06" in line]
    assert sorted(line.split()[0] for line in moved) == ["Vctb16", "Vctb17", "Vctb18", "Vctb19"]
    assert sum(line.startswith("R") for line in lines) == 4


def test_garbled_codes_fail():
    with pytest.raises(measure.MeasureError):
        supply.bit_levels({"band": 0, "cc": 8192, "cf": 0, "ct": 0})
    with pytest.raises(measure.MeasureError):
        supply.bit_levels({"band": 0, "cc": 1, "cf": 0})
    with pytest.raises(measure.MeasureError):
        supply.bit_levels({"band": 0, "cc": 1.5, "cf": 0, "ct": 0})


def test_run_steps_stay_under_the_shared_maximum():
    assert supply.RUN_STEP <= spice.MAX_STEP
    assert supply.RETRY_STEP < supply.RUN_STEP
