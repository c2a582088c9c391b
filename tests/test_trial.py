# ----------------------------------------------------------------------------
# test_trial.py  known answers for the trial bias and trip margins
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import trial                     # noqa: E402
import trip_measure as measure   # noqa: E402

STEP = 0.1e-9


def relaxation(start, judge, period, n, slope, v_trip, stop):
    """X, CMP and PGB of one group: REF at start fires a 2 ns reset, n - 1
    trips reset X after 1 ns, and cycle N ramps on until judge."""
    time = np.arange(0.0, stop, STEP)
    x = np.zeros_like(time)
    pgb = np.ones_like(time)
    resets = [start + 1e-9]
    for k in range(1, n):
        resets.append(resets[-1] + 2e-9 + period)
    for begin in resets:
        pgb[(time >= begin) & (time < begin + 2e-9)] = 0.0
    for index, begin in enumerate(resets):
        end = begin + 2e-9
        last = index == n - 1
        limit = judge if last else end + period
        ramp = (time >= end) & (time < limit)
        x[ramp] = slope * (time[ramp] - end)
    x = np.minimum(x, 0.45)
    cmp = np.where(x >= v_trip, 0.45, 0.0)
    return {"time": time, "x": x, "cmp": cmp, "pgb": pgb}, resets


# Trip margins

def test_nth_trip_before_ref_known_margin():
    slope, v_trip, period = 0.16 / 290e-9, 0.16, 300e-9
    table, resets = relaxation(0.0, 3.1e-6, period, 10, slope, v_trip, 3.2e-6)
    found = measure.nth_trip(table, 0.0, 3.1e-6, 10, v_trip, 0.225, 60e-9)
    expected = resets[-1] + 2e-9 + v_trip / slope
    assert not found["extended"]
    assert found["trip"] == pytest.approx(expected, abs=2 * STEP)
    assert found["margin"] == pytest.approx(3.1e-6 - expected, abs=2 * STEP)
    assert found["margin"] > 0


def test_nth_trip_after_ref_is_extended_with_negative_margin():
    slope, v_trip, period = 0.16 / 290e-9, 0.16, 300e-9
    table, resets = relaxation(0.0, 3.0e-6, period, 10, slope, v_trip, 3.0e-6 + 5e-9)
    table["x"][table["time"] >= 3.0e-6] = 0.0
    found = measure.nth_trip(table, 0.0, 3.0e-6, 10, v_trip, 0.225, 60e-9)
    expected = resets[-1] + 2e-9 + v_trip / slope
    assert found["extended"]
    assert found["trip"] == pytest.approx(expected, abs=0.05e-9)
    assert found["margin"] == pytest.approx(3.0e-6 - expected, abs=0.05e-9)
    assert found["margin"] < 0


def test_nth_trip_counts_resets():
    slope, v_trip, period = 0.16 / 290e-9, 0.16, 300e-9
    table, _ = relaxation(0.0, 3.1e-6, period, 9, slope, v_trip, 3.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.nth_trip(table, 0.0, 3.1e-6, 10, v_trip, 0.225, 60e-9)


def test_trip_level_is_x_at_the_comparator_edge():
    slope, v_trip, period = 0.16 / 290e-9, 0.16, 300e-9
    table, _ = relaxation(0.0, 3.1e-6, period, 10, slope, v_trip, 3.2e-6)
    level = measure.trip_level(table["time"], table["x"], table["cmp"], 0.225, 0.0, 3.1e-6)
    assert level == pytest.approx(v_trip, abs=2 * STEP * slope)


def test_ramp_that_stalls_short_of_the_level_fails():
    time = np.arange(0.0, 100e-9, STEP)
    x = 0.1 * (1 - np.exp(-time / 10e-9))
    with pytest.raises(measure.MeasureError):
        measure.ramp_crossing(time, x, 0.16, 0.0, time[-1], 60e-9)


def test_garbled_trip_inputs_fail():
    with pytest.raises(measure.MeasureError):
        measure.ramp_crossing([0.0, 1.0], [0.0], 0.1, 0.0, 1.0, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.trip_level([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], [0.0, 0.0, 0.0], 0.2, 0.0, 2.0)


# Bias

def test_bias_known_answer_and_sign():
    # 40 ps a unit; the trial trips 400 ps later than the injected group
    bias, per_unit = measure.bias_units(10.0e-9, 9.6e-9, 9.76e-9, 4)
    assert per_unit == pytest.approx(40e-12)
    assert bias == pytest.approx(10.0)
    bias, _ = measure.bias_units(9.6e-9, 10.0e-9, 10.16e-9, 4)
    assert bias == pytest.approx(-10.0)


def test_bias_with_the_step_below():
    bias, per_unit = measure.bias_units(10.0e-9, 9.6e-9, 9.44e-9, -4)
    assert per_unit == pytest.approx(40e-12)
    assert bias == pytest.approx(10.0)


def test_bias_refuses_a_step_of_the_wrong_sign_or_garbled_margins():
    with pytest.raises(measure.MeasureError):
        measure.bias_units(10.0e-9, 9.6e-9, 9.4e-9, 4)
    with pytest.raises(measure.MeasureError):
        measure.bias_units(10.0e-9, 9.6e-9, 9.6e-9, 4)
    with pytest.raises(measure.MeasureError):
        measure.bias_units(float("nan"), 9.6e-9, 9.7e-9, 4)
    with pytest.raises(measure.MeasureError):
        measure.bias_units(None, 9.6e-9, 9.7e-9, 4)
    with pytest.raises(measure.MeasureError):
        measure.bias_units(10.0e-9, 9.6e-9, 9.7e-9, 0)


# Run plan

def test_group_edges_of_the_run():
    labels = trial.group_edges(3)
    assert labels["inject0"] == (0, 1)
    assert labels["inject2"] == (2, 3)
    assert labels["trial"] == (5, 6)
    assert "inject3" not in labels
    assert trial.edge_count(3) == 7


def test_run_ends_after_the_judging_edge():
    run = trial.params(3)
    judge = trial.T_START + trial.group_edges(3)["trial"][1] * trial.T_REF
    assert run["t_stop"] == pytest.approx(judge + trial.STOP_AFTER)
    assert run["groups"] == 3


def test_too_few_injected_groups_fail():
    with pytest.raises(measure.MeasureError):
        trial.group_edges(1)


# Finer unit from two free runs

def free_ends(periods):
    return np.concatenate(([0.0], np.cumsum(periods)))


def test_free_step_cancels_common_drift():
    drift = 300e-9 + 0.05e-9 * np.arange(12)
    period, change = trial.free_step(free_ends(drift), free_ends(drift - 64e-12), 2, 6)
    assert period == pytest.approx(drift[2:8].mean(), rel=1e-12)
    assert change == pytest.approx(64e-12, rel=1e-6)


def test_free_step_refuses_garbled_runs():
    held = free_ends(np.full(12, 300e-9))
    with pytest.raises(measure.MeasureError):
        trial.free_step(held[:5], held, 2, 6)
    with pytest.raises(measure.MeasureError):
        trial.free_step(held[::-1], held, 2, 6)
    with pytest.raises(measure.MeasureError):
        trial.free_step([], held, 2, 6)


def test_unit_time_from_the_free_runs():
    # 16 units shorten a 300 ns period by 64 ps, 213 ppm
    per_unit, from_free = trial.unit_time(300e-9, 64e-12, 16, 1e-3, n=10, resolution_ppm=200)
    assert from_free
    assert per_unit == pytest.approx(10 * 4e-12, rel=1e-9)
    per_unit, from_free = trial.unit_time(300e-9, -64e-12, -16, 1e-3, n=10, resolution_ppm=200)
    assert from_free and per_unit == pytest.approx(40e-12, rel=1e-9)


def test_unit_time_below_the_resolution_uses_the_current_share():
    per_unit, from_free = trial.unit_time(300e-9, 1.6e-12, 16, 3e-6, n=10, resolution_ppm=200)
    assert not from_free
    assert per_unit == pytest.approx(10 * 300e-9 * 3e-6, rel=1e-9)
    per_unit, from_free = trial.unit_time(300e-9, -1.6e-12, 16, 3e-6, n=10, resolution_ppm=200)
    assert not from_free and per_unit == pytest.approx(9e-12, rel=1e-9)


def test_unit_time_refuses_wrong_sign_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        trial.unit_time(300e-9, -64e-12, 16, 1e-3, resolution_ppm=200)
    with pytest.raises(measure.MeasureError):
        trial.unit_time(300e-9, 64e-12, 0, 1e-3, resolution_ppm=200)
    with pytest.raises(measure.MeasureError):
        trial.unit_time(300e-9, 1e-12, 16, 0.0, resolution_ppm=200)
    with pytest.raises(measure.MeasureError):
        trial.unit_time(float("nan"), 64e-12, 16, 1e-3)
    with pytest.raises(measure.MeasureError):
        trial.unit_time(0.0, 64e-12, 16, 1e-3)
    with pytest.raises(measure.MeasureError):
        trial.unit_time(300e-9, None, 16, 1e-3)


def test_bias_finer_known_answer_and_sign():
    # 40 ps a unit; the trial trips 400 ps later than the injected group
    assert trial.bias_finer(10.0e-9, 9.6e-9, 40e-12) == pytest.approx(10.0)
    assert trial.bias_finer(9.6e-9, 10.0e-9, 40e-12) == pytest.approx(-10.0)


def test_bias_finer_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        trial.bias_finer(10.0e-9, 9.6e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        trial.bias_finer(10.0e-9, 9.6e-9, -40e-12)
    with pytest.raises(measure.MeasureError):
        trial.bias_finer(float("nan"), 9.6e-9, 40e-12)
    with pytest.raises(measure.MeasureError):
        trial.bias_finer(None, 9.6e-9, 40e-12)


def test_stepped_code_stays_in_range():
    assert trial.stepped_code(16) == 32
    assert trial.stepped_code(0) == 16
    assert trial.stepped_code(20) == 4


def test_ref_edges_come_from_refl():
    time = np.arange(0.0, 20e-6, 1e-9)
    refl = np.where(((time - trial.T_START) % trial.T_REF < trial.T_REF / 2) & (time >= trial.T_START),
                    0.45, 0.0)
    table = {"time": time, "refl": refl, "ref": np.zeros_like(time)}
    edges = trial.ref_edges(table, 0.45, 7)
    assert edges[0] == pytest.approx(trial.T_START, abs=2e-9)
    assert np.diff(edges) == pytest.approx(np.full(6, trial.T_REF), abs=2e-9)
    with pytest.raises(measure.MeasureError):
        trial.ref_edges(table, 0.45, 6)


def test_fallback_deck_changes_only_the_operating_point():
    text = trial.DECK.read_text()
    changed = trial.fallback_deck(text)
    assert trial.OP_FALLBACK in changed and trial.OP_PLAIN not in changed
    assert len(changed.splitlines()) == len(text.splitlines())


@pytest.mark.parametrize("text", ["* no operating point\n",
                                  "%s\n%s\n" % (trial.OP_PLAIN, trial.OP_PLAIN)])
def test_fallback_deck_refuses_other_decks(text):
    with pytest.raises(trial.spice.SimulationError):
        trial.fallback_deck(text)
