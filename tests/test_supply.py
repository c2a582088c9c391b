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


# Rail step against the held run

def drifting(count, start=100.0, rise=1.0):
    """Periods that settle toward start + rise, as after the start of a run."""
    return start + rise * (1 - 0.9 ** np.arange(count))


def step_and_held(factor, step_from=24, step_to=None, count=40):
    """Reset ends of a held run and of a step run whose periods are factor
    times the held ones from period step_from to step_to."""
    held = drifting(count)
    step = held.copy()
    step[step_from:step_to] *= factor
    return reset_times(step), reset_times(held)


def test_held_shift_removes_the_drift():
    step_ends, held_ends = step_and_held(1 / 1.004)
    step_at = held_ends[24]
    pairs = supply.paired_periods(step_ends, held_ends, step_at, before=4)
    result = supply.held_shift(pairs, step_at, step_ends[-1], window=4)
    assert result["transient_pct"] == pytest.approx(0.4, rel=1e-9)
    assert result["settled_pct"] == pytest.approx(0.4, rel=1e-9)
    assert pairs[3] == pytest.approx(0.0, abs=1e-9)
    # the drift alone, read against the periods before the step
    alone = measure.step_shift(held_ends, step_at, held_ends[-1], before=4, window=4)
    assert abs(alone["settled_pct"]) > 0.01


def test_held_shift_sign_follows_the_period():
    step_ends, held_ends = step_and_held(1.003)
    pairs = supply.paired_periods(step_ends, held_ends, held_ends[24], before=4)
    result = supply.held_shift(pairs, held_ends[24], step_ends[-1], window=4)
    assert result["settled_pct"] == pytest.approx((1 / 1.003 - 1) * 100, rel=1e-9)
    assert result["settled_pct"] < 0


def test_held_shift_picks_the_worst_window_in_either_order():
    held = np.full(40, 100.0)
    for first, second in ((0.995, 1.002), (1.002, 0.995)):
        step = held.copy()
        step[24:28] *= first
        step[28:] *= second
        step_ends, held_ends = reset_times(step), reset_times(held)
        pairs = supply.paired_periods(step_ends, held_ends, held_ends[24], before=4)
        result = supply.held_shift(pairs, held_ends[24], step_ends[-1], window=4)
        assert result["transient_pct"] == pytest.approx((1 / 0.995 - 1) * 100, rel=1e-9)
        assert result["settled_pct"] == pytest.approx((1 / second - 1) * 100, rel=1e-9)


def test_held_shift_window_ends_at_the_next_step():
    # shift of the first step only, read up to the second
    held = np.full(60, 100.0)
    step = held.copy()
    step[24:38] /= 1.004
    step[38:] /= 0.998
    step_ends, held_ends = reset_times(step), reset_times(held)
    pairs = supply.paired_periods(step_ends, held_ends, held_ends[24], before=4)
    up = supply.held_shift(pairs, held_ends[24], step_ends[38], window=4)
    down = supply.held_shift(pairs, step_ends[38], step_ends[-1], window=4)
    assert up["settled_pct"] == pytest.approx(0.4, rel=1e-9)
    assert down["settled_pct"] == pytest.approx(-0.2, rel=1e-9)


def test_held_shift_refuses_unpaired_or_garbled_runs():
    step_ends, held_ends = step_and_held(1 / 1.004)
    other = step_ends.copy()
    other[10:] += 0.01          # one period 100 ppm long before the step
    with pytest.raises(measure.MeasureError):
        supply.paired_periods(other, held_ends, held_ends[24], before=20)
    with pytest.raises(measure.MeasureError):
        supply.paired_periods(step_ends, held_ends, held_ends[2], before=4)
    with pytest.raises(measure.MeasureError):
        supply.paired_periods(step_ends[::-1], held_ends, held_ends[24], before=4)
    with pytest.raises(measure.MeasureError):
        supply.paired_periods([], held_ends, held_ends[24], before=4)
    pairs = supply.paired_periods(step_ends, held_ends, held_ends[24], before=4)
    with pytest.raises(measure.MeasureError):
        supply.held_shift(pairs, held_ends[24], held_ends[24], window=4)
    with pytest.raises(measure.MeasureError):
        supply.held_shift(pairs, held_ends[36], held_ends[-1], window=4)


def test_settling_known_answer_and_sign():
    ends = reset_times([100.0] * 10 + [100.01] * 10)
    assert supply.settling_ppm(ends, ends[-1], span=10) == pytest.approx(100.0, rel=1e-6)
    ends = reset_times([100.01] * 10 + [100.0] * 10 + [50.0])
    assert supply.settling_ppm(ends, ends[-2], span=10) == pytest.approx(-99.99, rel=1e-4)


def test_settling_refuses_short_or_garbled_input():
    ends = reset_times([100.0] * 15)
    with pytest.raises(measure.MeasureError):
        supply.settling_ppm(ends, ends[-1], span=10)
    with pytest.raises(measure.MeasureError):
        supply.settling_ppm(ends[::-1], ends[0], span=5)
    with pytest.raises(measure.MeasureError):
        supply.settling_ppm([], 1.0, span=5)


def test_cycle_means_known_answer():
    time = np.linspace(0.0, 4.0, 4001)
    ramp = time.copy()
    means = supply.cycle_means(time, ramp, [0.0, 1.0, 3.0, 4.0])
    assert means == pytest.approx([0.5, 2.0, 3.5], rel=1e-9)
    square = np.where(time < 1.0, 1.0, 0.0)
    assert supply.cycle_means(time, square, [0.0, 2.0])[0] == pytest.approx(0.5, abs=1e-3)


def test_cycle_means_refuses_garbled_input():
    time = np.linspace(0.0, 4.0, 401)
    with pytest.raises(measure.MeasureError):
        supply.cycle_means(time, time[:-1], [0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        supply.cycle_means(time, time, [1.0, 0.5])
    with pytest.raises(measure.MeasureError):
        supply.cycle_means(time, time, [0.0, 5.0])
    with pytest.raises(measure.MeasureError):
        supply.cycle_means(time, time, [])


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
    assert "Vccb0   ccb0     0 0\n" in lines
    assert "Vccb1   ccb1     0 {vdd}\n" in lines


def test_logic_wave_starts_at_its_first_level():
    assert supply.logic_wave([(0, True)], "{vdd}") == "{vdd}"
    assert supply.logic_wave([(0, False)], "{vdd}") == "0"
    wave = supply.logic_wave([(0, True), (2e-6, False)], "{vdd}")
    assert wave == "PWL(0 {vdd} 2.000000e-06 {vdd} 2.000100e-06 0)"
    wave = supply.logic_wave([(0, False), (2e-6, True)], "{vdd}")
    assert wave == "PWL(0 0 2.000000e-06 0 2.000100e-06 {vdd})"
    with pytest.raises(measure.MeasureError):
        supply.logic_wave([(1e-6, True)], "{vdd}")
    with pytest.raises(measure.MeasureError):
        supply.logic_wave([], "{vdd}")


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


def test_finer_period_step_known_answer():
    codes = {"band": 0, "cc": 300, "cf": 32, "ct": 16}
    # 300 + 32/14 + 16/98 coarse LSBs; one finer unit is 1/98 of them
    weight = 300 + 32 / 14 + 16 / 98
    step = supply.finer_period_step(codes, 1 / 14, 1 / 98, 312.5e-9)
    assert step == pytest.approx(312.5e-9 / 98 / weight)
    assert supply.finer_period_step(codes, 1 / 14, 2 / 98, 312.5e-9) == pytest.approx(
        312.5e-9 * 2 / 98 / (300 + 32 / 14 + 32 / 98))
    with pytest.raises(measure.MeasureError):
        supply.finer_period_step(codes, 1 / 14, 0.0, 312.5e-9)
    with pytest.raises(measure.MeasureError):
        supply.finer_period_step(codes, 1 / 14, 1 / 98, -1.0)


def test_setup_starts_from_the_operating_point_or_a_snapshot(monkeypatch, tmp_path):
    env = {"corner": "tt", "netlist": "/run/cells.spice"}
    (tmp_path / "header.sp").write_text("* header\n")
    asked = []
    monkeypatch.setattr(supply.finer_hold, "hold_include",
                        lambda header, netlist, folder, vreg, prefix, ct:
                        asked.append((prefix, ct)) or "* held %s %d\n" % (prefix, ct))
    monkeypatch.setenv("SIGNOFF_VREF", "0.45")
    held = supply.setup_text(env, tmp_path / "header.sp", supply.timing(312.5e-9, 0.0),
                             {"band": 0, "cc": 300, "cf": 32, "ct": 16})
    assert "* held xdut.xosc.xarray 16" in held and asked == [("xdut.xosc.xarray", 16)]
    codes = {"band": 0, "cc": 300, "cf": 32, "ct": 16}
    params = supply.timing(312.5e-9, 0.0)
    first = supply.setup_text(env, tmp_path / "header.sp", params, codes, top=False, write=True)
    assert ".param en_start       = 0" in first and "* held xosc.xarray 16" in first
    assert ".csparam from_snapshot = 0" in first and ".csparam write_snapshot = 1" in first
    later = supply.setup_text(env, tmp_path / "header.sp", params, codes, top=False,
                              snapshot="/run/start/snapshot.ic")
    assert "held" not in later and len(asked) == 2
    assert ".param en_start       = {vdd}" in later and ".include /run/start/snapshot.ic" in later
    assert ".csparam from_snapshot = 1" in later and ".csparam write_snapshot = 0" in later
    deck = supply.DECK.read_text()
    assert "if $&from_snapshot eq 0\n  optran 0 0 0 10n 10u 0\nend" in deck
    assert "wrnodev snapshot.ic" in deck and "$&max_step uic" not in deck
