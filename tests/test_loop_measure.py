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


def test_ref_fired_counts_a_reset_on_the_edge_before_half_swing():
    # A lead of 1.0 before each half-swing crossing
    starts = np.array([98.5, 99.2, 99.98, 100.5, 103.0, 199.9])
    mask = lm.ref_fired(starts, [100.0, 200.0], 2.0, lead=1.0)
    assert mask.tolist() == [False, True, True, True, False, True]
    assert lm.ref_fired(starts, [100.0, 200.0], 2.0).tolist() == \
        [False, False, False, True, False, False]


def test_ref_fired_refuses_a_negative_lead():
    with pytest.raises(lm.MeasureError):
        lm.ref_fired([1.0], [1.0], 2.0, lead=-1.0)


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


# Result file

def test_named_table_reads_columns_by_name(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    table = lm.read_named_table(path, ["v(a)", "v(b)"])
    assert table["v(b)"].tolist() == [2.0, 4.0]
    assert table["time"].tolist() == [0.0, 1e-9]


def test_named_table_rejects_wrong_or_garbled_files(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(b) v(a)\n0 1 2\n1e-9 3 4\n")
    with pytest.raises(lm.MeasureError):
        lm.read_named_table(path, ["v(a)", "v(b)"])
    path.write_text(" time v(a) v(b)\n0 1 2\n1e-9 3 oops\n")
    with pytest.raises(lm.MeasureError):
        lm.read_named_table(path, ["v(a)", "v(b)"])
    with pytest.raises(lm.MeasureError):
        lm.read_named_table(tmp_path / "missing.txt", ["v(a)"])


# Tracker

def test_toggles_counts_both_edges():
    time, value = square(10.0, 0.5, 50.0)
    assert lm.toggles(time, value, 0.5) == 9


def test_code_steps_known_times_and_codes():
    time = np.arange(0.0, 10.0, 0.5)
    count = np.where(time < 3.0, 20.0, np.where(time < 7.0, 19.0, 20.0))
    count[6] = 19.5  # bus in transition
    assert lm.code_steps(time, count) == [(3.5, 19), (7.0, 20)]


def test_step_spacing_in_ref_periods():
    edges = np.arange(0.0, 100.0, 10.0)
    assert lm.step_spacing([30.5, 50.2, 70.1], edges) == [2, 2]
    assert lm.step_spacing([30.5, 40.2], edges) == [1]
    with pytest.raises(lm.MeasureError):
        lm.step_spacing([-1.0], edges)


def test_decisions_read_before_each_edge():
    time = np.linspace(0.0, 40.0, 4001)
    decision = np.where(((time > 15.0) & (time < 20.0)) | ((time > 35.0) & (time < 40.0)), 1.0, 0.0)
    early = np.where(time > 30.0, 1.0, 0.0)
    taken = lm.decisions(time, decision, early, [10.0, 20.0, 30.0, 40.0], 0.5, lead=0.5)
    assert taken == [(20.0, False), (40.0, True)]
    # An edge whose reading time lies outside the run is left out
    taken = lm.decisions(time, decision, early, [0.2, 20.0], 0.5, lead=0.5)
    assert taken == [(20.0, False)]


def test_sign_changes_and_code_spread():
    assert lm.sign_changes([True, True, False, True]) == 2
    assert lm.sign_changes([False, False]) == 0
    assert lm.code_spread([18, 19, 19, 20]) == 1.0
    assert lm.code_spread([19, 19, 22]) == 3.0
    assert lm.code_spread([22, 19, 19]) == 3.0
    with pytest.raises(lm.MeasureError):
        lm.code_spread([])


# Nth trip

def ramp_group(trip_at, edge, level=0.16, slope=0.01):
    """X ramping from 0 with CMP set at the trip, SEL high from 5."""
    time = np.linspace(0.0, 20.0, 20001)
    x = slope * time
    cmp_ = np.where(time > trip_at, 1.0, 0.0)
    sel = np.where(time > 5.0, 1.0, 0.0)
    return time, x, cmp_, sel


def test_margin_when_the_trip_comes_first():
    time, x, cmp_, sel = ramp_group(trip_at=16.0, edge=18.0)
    assert lm.nth_trip_margin(time, x, cmp_, sel, 0.5, 0.16, 18.0) == pytest.approx(2.0, abs=2e-3)


def test_margin_extrapolated_when_ref_comes_first():
    time, x, cmp_, sel = ramp_group(trip_at=30.0, edge=14.0)
    margin = lm.nth_trip_margin(time, x, cmp_, sel, 0.5, 0.16, 14.0, ramp=2.0)
    assert margin == pytest.approx(-2.0, abs=1e-6)


def test_margin_needs_sel_and_a_ramp():
    time, x, cmp_, sel = ramp_group(trip_at=30.0, edge=14.0)
    with pytest.raises(lm.MeasureError):
        lm.nth_trip_margin(time, x, cmp_, np.zeros_like(sel), 0.5, 0.16, 14.0)
    with pytest.raises(lm.MeasureError):
        lm.nth_trip_margin(time, np.zeros_like(x), cmp_, sel, 0.5, 0.16, 14.0)


def test_trip_level_is_x_at_the_comparator_rise():
    time = np.linspace(0.0, 30.0, 30001)
    x = 0.02 * (time % 10.0)
    cmp_ = np.where((time % 10.0) > 8.0, 1.0, 0.0)
    assert lm.trip_level(time, x, cmp_, 0.5, after=0.0) == pytest.approx(0.16, abs=1e-4)
    with pytest.raises(lm.MeasureError):
        lm.trip_level(time, x, cmp_, 0.5, after=25.0)


def test_flip_code_from_two_or_more_margins():
    crossing, slope = lm.flip_code([8, 24], [-1.0e-9, 0.6e-9])
    assert slope == pytest.approx(0.1e-9)
    assert crossing == pytest.approx(18.0)
    crossing, _ = lm.flip_code([24, 8], [0.6e-9, -1.0e-9])
    assert crossing == pytest.approx(18.0)
    with pytest.raises(lm.MeasureError):
        lm.flip_code([8, 24], [0.6e-9, -1.0e-9])
    with pytest.raises(lm.MeasureError):
        lm.flip_code([8], [0.0])
    with pytest.raises(lm.MeasureError):
        lm.flip_code([8, 24], [np.nan, 0.0])



# Flip search of the lock run, on a phase detector stand-in

def fake_probes(monkeypatch, flip, lsb_units=36):
    import loop
    calls = []

    def probe(setup, codes, ct):
        calls.append(ct)
        shifted = flip - (codes["cf"] - 34) * lsb_units
        return {"ct": ct, "margin": (ct - shifted - 0.5) * 50e-12, "early": ct > shifted,
                "retried": False, "failure": ""}

    monkeypatch.setattr(loop, "probe", probe)
    return loop, calls


def search_setup():
    return {"parallel": 2, "probe_rounds": 6, "r_units": 6}


@pytest.mark.parametrize("flip", [0, 5, 17, 31])
def test_flip_search_finds_the_highest_late_code(monkeypatch, flip):
    loop, calls = fake_probes(monkeypatch, flip)
    codes, zero, slope = loop.flip_search(search_setup(), {"band": 0, "cc": 1, "cf": 34, "ct": 16},
                                          17, [])
    assert codes["ct"] == flip and codes["cf"] == 34
    assert zero == pytest.approx(flip + 0.5) and slope == pytest.approx(50e-12)
    assert len(calls) <= 12


def test_flip_search_takes_two_probes_when_the_guess_is_right(monkeypatch):
    loop, calls = fake_probes(monkeypatch, 17)
    codes, _, _ = loop.flip_search(search_setup(), {"band": 0, "cc": 1, "cf": 34, "ct": 17}, 17, [])
    assert codes["ct"] == 17 and sorted(calls) == [17, 18]


@pytest.mark.parametrize("flip", [15, 19])
def test_flip_search_widens_on_either_side(monkeypatch, flip):
    loop, calls = fake_probes(monkeypatch, flip)
    codes, _, _ = loop.flip_search(search_setup(), {"band": 0, "cc": 1, "cf": 34, "ct": 17}, 17, [])
    assert codes["ct"] == flip and len(calls) <= 4


def test_flip_search_moves_cf_when_the_flip_is_outside(monkeypatch):
    loop, _ = fake_probes(monkeypatch, 40)
    setup = dict(search_setup(), probe_rounds=12)
    codes, _, _ = loop.flip_search(setup, {"band": 0, "cc": 1, "cf": 34, "ct": 16}, 16, [])
    assert codes["cf"] == 35 and codes["ct"] == 4


def test_flip_search_fails_on_a_hole_between_fine_steps(monkeypatch):
    loop, _ = fake_probes(monkeypatch, -3)
    with pytest.raises(lm.MeasureError):
        loop.flip_search(dict(search_setup(), probe_rounds=40),
                         {"band": 0, "cc": 1, "cf": 34, "ct": 16}, 16, [])


def test_flip_search_stops_after_its_rounds(monkeypatch):
    loop, calls = fake_probes(monkeypatch, 2)
    with pytest.raises(lm.MeasureError):
        loop.flip_search(dict(search_setup(), probe_rounds=1),
                         {"band": 0, "cc": 1, "cf": 34, "ct": 30}, 30, [])
    assert len(calls) == 2


def test_flip_search_fails_on_answers_out_of_order(monkeypatch):
    import loop

    def probe(setup, codes, ct):
        return {"ct": ct, "margin": 0.0, "early": ct == 17, "retried": False, "failure": ""}

    monkeypatch.setattr(loop, "probe", probe)
    with pytest.raises(lm.MeasureError):
        loop.flip_search(search_setup(), {"band": 0, "cc": 1, "cf": 34, "ct": 17}, 17, [])


def test_next_pair_known_answers():
    import loop
    assert loop.next_pair(18, 33, 2) == [19, 20]
    assert loop.next_pair(18, 33, 8) == [25, 26]
    assert loop.next_pair(-1, 17, 2) == [15, 16]
    assert loop.next_pair(-1, 17, 8) == [9, 10]
    assert loop.next_pair(10, 20, 2) == [13, 17]
    assert loop.next_pair(30, 33, 4) == [31, 32]
    assert loop.next_pair(-1, 1, 4) == [0]
    assert loop.next_pair(16, 17, 2) is None


# Flip search across code space

SPACE = {"r": 6.19, "q": 6.94, "slope": 15e-12, "span": 4}


def test_code_units_known_answer():
    assert lm.code_units({"cc": 2, "cf": 3, "ct": 5}, {"r": 6, "q": 7}) == pytest.approx(107.0)
    assert lm.code_units({"cc": 2, "cf": 3, "ct": 5}, {"r": 7, "q": 6}) == pytest.approx(110.0)


@pytest.mark.parametrize("codes, ratios", [
    ({"cc": 2, "cf": 3}, {"r": 6, "q": 7}),
    ({"cc": 2, "cf": -3, "ct": 5}, {"r": 6, "q": 7}),
    ({"cc": 2, "cf": 3, "ct": True}, {"r": 6, "q": 7}),
    ({"cc": 2, "cf": 3, "ct": 5}, {"r": 0, "q": 7}),
    ({"cc": 2, "cf": 3, "ct": 5}, {"r": 6, "q": float("nan")}),
    ({"cc": 2, "cf": 3, "ct": 5}, {"r": 6}),
])
def test_code_units_fail_on_garbled_input(codes, ratios):
    with pytest.raises(lm.MeasureError):
        lm.code_units(codes, ratios)


def test_codes_at_keeps_cc_where_cf_reaches():
    ratios = {"r": 6, "q": 7}
    units = lm.code_units({"cc": 2, "cf": 40, "ct": 19}, ratios)
    placed, ct = lm.codes_at(units, {"band": 1, "cc": 2, "cf": 33}, ratios)
    assert placed == {"band": 1, "cc": 2, "cf": 40} and ct == pytest.approx(19.0)


def test_codes_at_moves_cc_up_and_down():
    ratios = {"r": 6, "q": 7}
    up = lm.code_units({"cc": 2, "cf": 70, "ct": 16}, ratios)
    placed, ct = lm.codes_at(up, {"band": 0, "cc": 2, "cf": 33}, ratios)
    assert placed["cc"] == 7 and placed["cf"] == 35 and ct == pytest.approx(16.0)
    down = lm.code_units({"cc": 9, "cf": 0, "ct": 4}, ratios) - 60
    placed, ct = lm.codes_at(down, {"band": 0, "cc": 9, "cf": 33}, ratios)
    assert placed["cc"] == 3 and placed["cf"] == 30 and ct == pytest.approx(16.0)
    assert lm.code_units(dict(placed, ct=0), ratios) + ct == pytest.approx(down)


def test_codes_at_fails_outside_the_coarse_range():
    with pytest.raises(lm.MeasureError):
        lm.codes_at(-500.0, {"band": 0, "cc": 2, "cf": 33}, {"r": 6, "q": 7})
    with pytest.raises(lm.MeasureError):
        lm.codes_at(float("nan"), {"band": 0, "cc": 2, "cf": 33}, {"r": 6, "q": 7})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_flip_estimate_from_two_probes_apart(order):
    units, margins = np.array([0.0, 20.0]), np.array([-1.0e-9, 3.0e-9])
    estimate, slope, measured = lm.flip_estimate(units[list(order)], margins[list(order)],
                                                 15e-12, 4)
    assert estimate == pytest.approx(5.0) and slope == pytest.approx(0.2e-9) and measured


def test_flip_estimate_from_the_fit_when_probes_are_close():
    estimate, slope, measured = lm.flip_estimate([18, 19], [-0.970e-9, -0.968e-9], 15e-12, 4)
    assert estimate == pytest.approx(19 + 0.968e-9 / 15e-12) and not measured
    estimate, _, _ = lm.flip_estimate([18, 19], [0.5e-9, 0.6e-9], 15e-12, 4)
    assert estimate == pytest.approx(18 - 0.5e-9 / 15e-12)


def test_flip_estimate_uses_the_probes_nearest_the_flip():
    estimate, _, measured = lm.flip_estimate([0, 60, 62, 500], [-0.9e-9, -0.05e-9, -0.02e-9,
                                                                5e-9], 15e-12, 4)
    assert measured and estimate == pytest.approx(62 + 0.02e-9 / (0.88e-9 / 62))


@pytest.mark.parametrize("units, margins, slope", [
    ([], [], 15e-12),
    ([1, 2], [0.0], 15e-12),
    ([1, 2], [np.nan, 0.0], 15e-12),
    ([1, 2], [0.0, 1e-9], -15e-12),
    ([0, 20], [1e-9, -1e-9], 15e-12),
])
def test_flip_estimate_fails_on_garbled_input(units, margins, slope):
    with pytest.raises(lm.MeasureError):
        lm.flip_estimate(units, margins, slope, 4)


def test_flip_estimate_at_a_target_margin():
    estimate, _, measured = lm.flip_estimate([16, 36], [0.005e-9, 0.325e-9], 15e-12, 4, 0.145e-9)
    assert measured and estimate == pytest.approx(16 + 0.14e-9 / 16e-12)
    estimate, _, _ = lm.flip_estimate([16], [0.005e-9], 15e-12, 4, 0.145e-9)
    assert estimate == pytest.approx(16 + 0.14e-9 / 15e-12)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_decision_margin_between_the_answers(order):
    margins = np.array([0.005e-9, 0.100e-9, 0.180e-9])[list(order)]
    early = np.array([False, False, True])[list(order)]
    assert lm.decision_margin(margins, early, 15e-12) == pytest.approx(0.115e-9)
    margins = np.array([0.005e-9, 0.100e-9, 0.110e-9])[list(order)]
    assert lm.decision_margin(margins, early, 15e-12) == pytest.approx(0.105e-9)
    margins = np.array([-1.7e-9, -1.6e-9, 0.439e-9])[list(order)]
    assert lm.decision_margin(margins, early, 15e-12) == 0.0


def test_decision_margin_with_one_side_known():
    assert lm.decision_margin([-0.97e-9, -0.968e-9], [False, False], 15e-12) == 0.0
    assert lm.decision_margin([0.088e-9, 0.104e-9], [False, False], 15e-12) \
        == pytest.approx(0.119e-9)
    assert lm.decision_margin([1.9e-9, 6.2e-9], [True, True], 15e-12) == 0.0
    assert lm.decision_margin([-0.3e-9], [True], 15e-12) == pytest.approx(-0.315e-9)


@pytest.mark.parametrize("margins, early, slope", [
    ([0.2e-9, 0.1e-9], [False, True], 15e-12),
    ([], [], 15e-12),
    ([0.1e-9], [True, False], 15e-12),
    ([np.nan], [True], 15e-12),
    ([0.1e-9], [True], 0.0),
])
def test_decision_margin_fails_on_garbled_input(margins, early, slope):
    with pytest.raises(lm.MeasureError):
        lm.decision_margin(margins, early, slope)


def code_space_probes(monkeypatch, flip_units, slope=15e-12, offset=0.0):
    import loop
    calls = []

    def probe(setup, codes, ct):
        calls.append((codes["cc"], codes["cf"], ct))
        margin = (lm.code_units(dict(codes, ct=ct), SPACE) - flip_units - 0.5) * slope + offset
        return {"ct": ct, "margin": margin, "early": margin > offset, "retried": False,
                "failure": ""}

    monkeypatch.setattr(loop, "probe", probe)
    return loop, calls


@pytest.mark.parametrize("away, slope", [(65, 15e-12), (-70, 15e-12), (480, 2e-12),
                                         (90, 19e-12)])
def test_flip_search_reaches_a_far_flip_through_code_space(monkeypatch, away, slope):
    start = {"band": 0, "cc": 4671, "cf": 33, "ct": 18}
    flip = lm.code_units(start, SPACE) + away
    loop, calls = code_space_probes(monkeypatch, flip, slope)
    moves = []
    setup = dict(search_setup(), code_space=SPACE)
    codes, _, _ = loop.flip_search(setup, start, 18, [], on_move=lambda c, ct: moves.append(ct))
    found = lm.code_units(codes, SPACE)
    assert found <= flip + 0.5 < found + 1
    assert len(calls) <= 12 and moves


@pytest.mark.parametrize("offset, rounds", [(0.14e-9, 6), (-0.1e-9, 8)])
def test_flip_search_in_code_space_past_the_detector_offset(monkeypatch, offset, rounds):
    start = {"band": 0, "cc": 4671, "cf": 33, "ct": 18}
    flip = lm.code_units(start, SPACE) + 65
    loop, calls = code_space_probes(monkeypatch, flip, 16e-12, offset)
    setup = dict(search_setup(), code_space=SPACE, probe_rounds=rounds)
    codes, _, _ = loop.flip_search(setup, start, 18, [])
    found = lm.code_units(codes, SPACE)
    assert found <= flip + 0.5 < found + 1
    assert len(calls) <= 2 * rounds


def test_answer_gap_known_answers():
    import loop
    assert loop.answer_gap([0.1, 0.3, 0.2], [False, True, False]) == pytest.approx(0.1)
    assert loop.answer_gap([0.3, 0.1], [True, False]) == pytest.approx(0.2)
    assert loop.answer_gap([0.1, 0.2], [False, False]) == np.inf


def test_flip_search_in_code_space_keeps_a_right_guess(monkeypatch):
    start = {"band": 0, "cc": 343, "cf": 33, "ct": 17}
    loop, calls = code_space_probes(monkeypatch, lm.code_units(start, SPACE), 300e-12)
    codes, _, _ = loop.flip_search(dict(search_setup(), code_space=SPACE), start, 17, [])
    assert codes["ct"] == 17 and codes["cf"] == 33
    assert sorted(calls) == [(343, 33, 17), (343, 33, 18)]


# ----------------------------------------------------------------------------
# Settling run on the model
# ----------------------------------------------------------------------------

def model_text(codes, lock_from, resets=10, early=None, stuck=0):
    lines = []
    for index, code in enumerate(codes):
        sign = (index // 2 % 2) if early is None else early[index]
        lines.append("cycle %d resets %d ct %d cf 33 cc 343 decision %d early %d lock %d stuck %d"
                     % (index + 1, resets if index else 7, code, index % 2, sign,
                        int(index + 1 >= lock_from), stuck))
    lines.append("cycles = %d" % len(codes))
    return "\n".join(lines)


SETTLED = [23, 23, 22, 22, 21, 21, 20, 20, 19, 19, 18, 18, 19, 19, 18, 18, 19, 19, 18, 18]


def test_settled_lock_known_answer():
    records = lm.model_cycles(model_text(SETTLED, lock_from=11))
    result = lm.settled_lock(records, 8, 10)
    assert result["locked"] == 1 and result["lock_cycle"] == 11
    assert result["window_ct_spread"] == 0.5 and result["window_sign_changes"] == 3
    assert (result["ct_final_low"], result["ct_final_high"]) == (18, 19)
    assert result["resets_per_ref_min"] == 10 and result["cycles"] == 20


def test_settled_lock_needs_lock_before_the_window():
    records = lm.model_cycles(model_text(SETTLED, lock_from=14))
    result = lm.settled_lock(records, 8, 10)
    assert result["lock_cycle"] == 14 and result["locked"] == 0


def test_settled_lock_fails_a_wide_window():
    codes = SETTLED[:12] + [17, 19, 18, 20, 18, 19, 18, 19]
    assert lm.settled_lock(lm.model_cycles(model_text(codes, lock_from=5)), 8, 10)["locked"] == 0


def test_settled_lock_fails_a_missing_reset_and_a_stuck_step():
    text = model_text(SETTLED, lock_from=5, resets=9)
    assert lm.settled_lock(lm.model_cycles(text), 8, 10)["locked"] == 0
    text = model_text(SETTLED, lock_from=5, stuck=1)
    assert lm.settled_lock(lm.model_cycles(text), 8, 10)["locked"] == 0


def test_settled_lock_needs_two_sign_changes():
    early = [1] * 16 + [0] * 4
    text = model_text(SETTLED, lock_from=5, early=early)
    assert lm.settled_lock(lm.model_cycles(text), 8, 10)["window_sign_changes"] == 1
    assert lm.settled_lock(lm.model_cycles(text), 8, 10)["locked"] == 0


def test_settled_lock_fails_a_dropped_lock():
    lines = model_text(SETTLED, lock_from=5).splitlines()
    lines[17] = lines[17].replace("lock 1", "lock 0")
    result = lm.settled_lock(lm.model_cycles("\n".join(lines)), 8, 10)
    assert result["lock_cycle"] == 19 and result["locked"] == 0


def test_model_cycles_fail_on_garbled_or_missing_lines():
    text = model_text(SETTLED, lock_from=5)
    with pytest.raises(lm.MeasureError):
        lm.model_cycles(text.replace("cycle 3 resets", "cycle 3 reset"))
    with pytest.raises(lm.MeasureError):
        lm.model_cycles("\n".join(text.splitlines()[:-1]))
    with pytest.raises(lm.MeasureError):
        lm.model_cycles("\n".join(text.splitlines()[:4] + text.splitlines()[5:]))
    with pytest.raises(lm.MeasureError):
        lm.model_cycles(text.replace("cycles = 20", "cycles = 21"))
    with pytest.raises(lm.MeasureError):
        lm.settled_lock(lm.model_cycles(model_text(SETTLED[:8], lock_from=2)), 8, 10)


# ----------------------------------------------------------------------------
# Corrections of the schematic run
# ----------------------------------------------------------------------------

def test_right_corrections_known_answer():
    count, right = lm.right_corrections([1, 1, 0, 1], [21, 20, 17, 18], [33] * 4, 33, 6, 17)
    assert (count, right) == (4, True)
    count, right = lm.right_corrections([0, 1], [21, 20], [33, 33], 33, 6, 17)
    assert (count, right) == (2, False)
    # swapped sign: early at or below the flip is wrong
    assert lm.right_corrections([1], [17], [33], 33, 6, 17) == (1, False)


def test_right_corrections_count_a_fine_step_as_r_units():
    # CT at 0 after CF fell by one is code 0 - 6 = -6, below the flip: late
    assert lm.right_corrections([0], [0], [32], 33, 6, 2) == (1, True)
    assert lm.right_corrections([1], [0], [32], 33, 6, 2) == (1, False)
    # a ratio of half as much puts the code above the flip
    assert lm.right_corrections([1], [8], [32], 33, 3, 2) == (1, True)


def test_right_corrections_fail_on_garbled_input():
    assert lm.right_corrections([], [], [], 33, 6, 17) == (0, False)
    with pytest.raises(lm.MeasureError):
        lm.right_corrections([1], [17, 18], [33], 33, 6, 17)
    with pytest.raises(lm.MeasureError):
        lm.right_corrections([1], [np.nan], [33], 33, 6, 17)
    with pytest.raises(lm.MeasureError):
        lm.right_corrections([1], [17], [33], 33, 0, 17)


def test_fit_ratios_round_and_clamp():
    import loop
    fit = {"finer_per_fine": 5.93, "fine_per_coarse": 4.69, "lock_window": 20}
    assert loop.fit_ratios(fit) == {"r": 6, "q": 5, "window": 20}
    assert loop.fit_ratios(dict(fit, finer_per_fine=5.84, fine_per_coarse=2.1,
                                lock_window=0)) == {"r": 6, "q": 3, "window": 0}
    assert loop.fit_ratios(dict(fit, finer_per_fine=11.0, fine_per_coarse=7.08,
                                lock_window=64)) == {"r": 8, "q": 7, "window": 64}
    with pytest.raises(lm.MeasureError):
        loop.fit_ratios({"finer_per_fine": 5.9, "lock_window": 20})
    with pytest.raises(lm.MeasureError):
        loop.fit_ratios(dict(fit, finer_per_fine=float("nan")))


def test_fit_window_missing_or_out_of_range():
    import loop
    fit = {"finer_per_fine": 5.93, "fine_per_coarse": 4.69}
    for window in (None, 65, -1, 20.0, True, "20"):
        with pytest.raises(lm.MeasureError):
            loop.fit_ratios(fit if window is None else dict(fit, lock_window=window))


# ----------------------------------------------------------------------------
# Group periods
# ----------------------------------------------------------------------------

def test_group_periods_known_answer():
    edges = np.array([0.0, 10.0, 20.0])
    ends = np.concatenate((0.5 + 2.0 * np.arange(4), 10.5 + 3.0 * np.arange(3)))
    assert np.allclose(lm.group_periods(ends, edges), [2.0, 3.0])


def test_group_periods_order_kept():
    edges = np.array([0.0, 10.0, 20.0])
    ends = np.concatenate((0.5 + 3.0 * np.arange(3), 10.5 + 2.0 * np.arange(4)))
    assert np.allclose(lm.group_periods(ends, edges), [3.0, 2.0])


def test_group_periods_fail_on_empty_cycle():
    with pytest.raises(lm.MeasureError):
        lm.group_periods(np.array([0.5, 2.5]), np.array([0.0, 10.0, 20.0]))


def test_group_periods_fail_on_garbled_input():
    with pytest.raises(lm.MeasureError):
        lm.group_periods(np.array([0.5, np.nan, 4.5]), np.array([0.0, 10.0]))
    with pytest.raises(lm.MeasureError):
        lm.group_periods(np.array([0.5, 2.5]), np.array([0.0]))


# ----------------------------------------------------------------------------
# Reruns after a time-step stop
# ----------------------------------------------------------------------------

OPTRAN_STOP = ("Note: Transient op started\nError: Transient op failed, timestep too small\n"
               'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "vrefin"\n')
TRAN_STOP = 'doAnalyses: TRAN:  Timestep too small; time = 2.378e-09, timestep = 1.25e-21: trouble with node "vrefin"\n'


def test_failed_operating_point_is_rerun_at_a_finer_step():
    import loop
    max_step, ramp, op_step, note = loop.retry_settings(OPTRAN_STOP, 1e-9, 0.0)
    assert max_step == 1e-9 and ramp == 0.0 and op_step == pytest.approx(1e-9)
    assert "operating point" in note and "1 ns" in note and "Timestep" not in note


def test_operating_point_failed_twice_is_rerun_with_ramped_rails():
    import loop
    max_step, ramp, op_step, note = loop.retry_settings(OPTRAN_STOP, 1e-9, 0.0, 1e-9)
    assert max_step == 1e-9 and ramp == pytest.approx(2e-6) and op_step == pytest.approx(1e-9)
    assert "again" in note and "ramped" in note
    assert loop.retry_settings(OPTRAN_STOP, 1e-9, 2e-6, 1e-9) is None


def test_ramped_run_whose_operating_point_fails_keeps_its_ramp():
    import loop
    max_step, ramp, op_step, _ = loop.retry_settings(OPTRAN_STOP, 0.7e-9, 2e-6, 10e-9)
    assert max_step == pytest.approx(0.7e-9) and ramp == pytest.approx(2e-6)
    assert op_step == pytest.approx(1e-9)


def test_stop_in_the_transient_is_rerun_at_the_short_step():
    import loop
    max_step, ramp, op_step, note = loop.retry_settings(TRAN_STOP, 1e-9, 0.0)
    assert max_step == pytest.approx(0.7e-9) and ramp == 0.0 and op_step == pytest.approx(10e-9)
    assert "0.002378 us" in note


def test_each_rerun_is_tried_once():
    import loop
    assert loop.retry_settings(TRAN_STOP, 0.7e-9, 2e-6) is None
    max_step, ramp, op_step, note = loop.retry_settings(TRAN_STOP, 0.7e-9, 0.0, 1e-9)
    assert max_step == pytest.approx(0.7e-9) and ramp == pytest.approx(2e-6)
    assert op_step == pytest.approx(1e-9)
    assert "again" in note and "0.002378 us" in note
    _, ramp, _, _ = loop.retry_settings(TRAN_STOP, 1e-9, 2e-6)
    assert ramp == pytest.approx(2e-6)


def test_stimulus_carries_the_operating_point_step():
    import loop
    text = loop.stimulus_include(loop.ref_edges(2), 1.0, 8e-6, 0.7, 1e-9, 2e-6, 1e-9)
    assert ".csparam opstep = 1.000e-09" in text and ".csparam ramp  = 2.000e-06" in text


def test_other_failures_are_not_rerun():
    import loop
    assert loop.retry_settings("", 1e-9, 0.0) is None
    assert loop.retry_settings("Error: no such vector v(ref)\n", 1e-9, 0.0) is None


# Power by parts

NETLIST = """
* two cells and a level above them
.subckt inv VREG VSS A Y
Np   Y A VREG VREG pmos_lvt l=21n nfin=1 $ pull-up
Nn   Y A VSS  VSS  nmos_lvt l=21n nfin=1
.ends inv
.subckt ldo VDD VSS EN VREG
Npass VREG EN VDD VDD
+ pmos_lvt l=21n nfin=4
Nbleed VSS VREG VREG VREG pmos_slvt l=21n nfin=1
.ends
.subckt top VDD VSS EN A Y
Xldo VDD VSS EN VREG ldo
Xinv VREG VSS A Y inv
.ends top
"""


def test_rail_terms_of_each_device():
    blocks = lm.rail_blocks(NETLIST, top="top")
    assert set(blocks) == {"xldo", "xinv"}
    assert blocks["xldo"]["cell"] == "ldo" and blocks["xldo"]["devices"] == 2
    # Bulk on a rail: minus the currents of the terminals off the rails
    assert blocks["xinv"]["terms"] == [(-1, "@n.xdut.xinv.np[ideff]")]
    assert blocks["xldo"]["terms"] == [(-1, "@n.xdut.xldo.nbleed[ideff]")]


def test_rail_terms_without_bulk_on_a_rail():
    vector = "@n.xdut.x.n1[%s]"
    assert lm.device_terms(vector, [True, False, False, False]) == [(1, "@n.xdut.x.n1[ideff]")]
    assert lm.device_terms(vector, [False, False, True, False]) == [(1, "@n.xdut.x.n1[iseff]")]
    assert lm.device_terms(vector, [False, True, False, True]) == [
        (-1, "@n.xdut.x.n1[ideff]"), (-1, "@n.xdut.x.n1[iseff]")]
    assert lm.device_terms(vector, [False, False, False, False]) == []


def test_broken_netlists_fail():
    with pytest.raises(lm.MeasureError):
        lm.rail_blocks(NETLIST, top="daplo_analog")
    with pytest.raises(lm.MeasureError):
        lm.rail_blocks(NETLIST.replace("Xinv VREG VSS A Y inv", "Xinv VREG VSS A Y nand"),
                       top="top")
    with pytest.raises(lm.MeasureError):
        lm.rail_blocks(NETLIST.replace("Xinv VREG VSS A Y inv", "Xinv VREG VSS Y inv"), top="top")
    with pytest.raises(lm.MeasureError):
        lm.netlist_cards("+ N1 a b c d nmos_lvt\n")


def two_blocks():
    blocks = {"xldo": {"cell": "ldo", "devices": 2, "terms": []},
              "xosc.xcmp": {"cell": "comparator", "devices": 8, "terms": []}}
    time = np.linspace(0.0, 1e-6, 101)
    currents = {"xldo": np.full_like(time, 200e-9), "xosc.xcmp": np.full_like(time, 50e-9)}
    return blocks, time, currents


def test_power_parts_known_answer():
    blocks, time, currents = two_blocks()
    parts = lm.power_parts(time, currents, blocks, 0.7, 0.0, 1e-6)
    assert parts["regulator"] == pytest.approx(140e-9)
    assert parts["comparator"] == pytest.approx(35e-9)
    assert parts["charging"] == 0.0 and parts["digital"] == 0.0
    # A block that returns current to the rails counts negative
    currents["xosc.xcmp"] = -currents["xosc.xcmp"]
    assert lm.power_parts(time, currents, blocks, 0.7, 0.0, 1e-6)["comparator"] \
        == pytest.approx(-35e-9)


def test_power_parts_error_in_both_directions():
    parts = {"regulator": 100e-9, "charging": 50e-9, "comparator": 10e-9, "digital": 40e-9}
    assert lm.parts_error_pct(parts, 200e-9) == pytest.approx(0.0)
    assert lm.parts_error_pct(parts, 250e-9) == pytest.approx(-20.0)
    assert lm.parts_error_pct(parts, 160e-9) == pytest.approx(25.0)


def test_power_parts_with_missing_or_unknown_blocks_fail():
    blocks, time, currents = two_blocks()
    with pytest.raises(lm.MeasureError):
        lm.power_parts(time, {"xldo": currents["xldo"]}, blocks, 0.7, 0.0, 1e-6)
    blocks["xosc.xcmp"]["cell"] = "sense_amp"
    with pytest.raises(lm.MeasureError):
        lm.power_parts(time, currents, blocks, 0.7, 0.0, 1e-6)
    currents["xldo"][5] = np.nan
    with pytest.raises(lm.MeasureError):
        lm.power_parts(time, currents, two_blocks()[0], 0.7, 0.0, 1e-6)
    with pytest.raises(lm.MeasureError):
        lm.parts_error_pct({"regulator": 1.0, "charging": 0.0, "comparator": 0.0,
                            "digital": 0.0}, 0.0)


def test_mean_value_of_a_ramp():
    time = np.linspace(0.0, 2.0, 201)
    assert lm.mean_value(time, time, 0.5, 1.5) == pytest.approx(1.0)
    assert lm.mean_value(time, -time, 0.0, 1.0) == pytest.approx(-0.5)
    with pytest.raises(lm.MeasureError):
        lm.mean_value(time, time, 1.5, 0.5)


def test_power_probe_lines_in_the_deck():
    blocks = lm.rail_blocks(NETLIST, top="top")
    saves, sums = lm.power_probe_lines(blocks, "power.txt")
    assert saves == ["save @n.xdut.xldo.nbleed[ideff]", "save @n.xdut.xinv.np[ideff]"]
    assert sums == ["let i_xldo = 0", "let i_xldo = i_xldo - @n.xdut.xldo.nbleed[ideff]",
                    "let i_xinv = 0", "let i_xinv = i_xinv - @n.xdut.xinv.np[ideff]",
                    "wrdata power.txt i_xldo i_xinv"]
    deck = "t\n.control\nsave v(a)\ntran 1n 1u\nrusage all\n.endc\n"
    lines = lm.with_power_probes(deck, saves, sums, "tran 1n 1u", "rusage all").splitlines()
    assert lines.index("save @n.xdut.xinv.np[ideff]") < lines.index("tran 1n 1u")
    assert lines.index("tran 1n 1u") < lines.index("let i_xldo = 0")
    assert lines.index("wrdata power.txt i_xldo i_xinv") < lines.index("rusage all")
    with pytest.raises(lm.MeasureError):
        lm.with_power_probes(deck, saves, sums, "optran 0 0 0 10n 10u 0", "rusage all")
    with pytest.raises(lm.MeasureError):
        lm.with_power_probes(deck + "rusage all\n", saves, sums, "tran 1n 1u", "rusage all")
