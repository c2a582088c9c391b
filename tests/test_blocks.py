# ----------------------------------------------------------------------------
# test_blocks.py  checks of the block bench measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import blocks_check as check

VREG = 0.45
VDD = 0.7
STEP = 0.1e-9


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def wave(time, changes, initial, high):
    """Logic wave with 50 ps edges at the given (time, level) changes."""
    values = np.full(time.shape, high if initial else 0.0)
    level = initial
    for when, new in sorted(changes):
        if new == level:
            continue
        ramp = np.clip((time - when) / 50e-12, 0, 1)
        start, end = (high, 0.0) if level else (0.0, high)
        values = np.where(time >= when, start + (end - start) * ramp, values)
        level = new
    return values


def ideal_divider(time, pgb_edges, refl_falls, inputs, n, enable, clock_on="rise", sample_on="fall",
                  refl_rises=()):
    """Outputs of a perfect divider that clocks and samples on chosen edges."""
    clocks = [edge + (0 if clock_on == "rise" else -3e-9) for edge in pgb_edges]
    samples = list(refl_falls) if sample_on == "fall" else list(refl_rises)
    events = sorted([(t, "clock") for t in clocks] + [(t, "sample") for t in samples])
    model = check.DividerModel(n)
    model.preset()
    changes = {"SEL": [], "NTH": [], "PARK": []}
    for when, kind in events:
        if when < enable:
            if kind == "sample":
                model.sample(*inputs(when))
            model.preset()
        elif kind == "clock":
            model.clock()
        else:
            model.sample(*inputs(when))
        for name, value in zip(["SEL", "NTH", "PARK"], model.outputs()):
            changes[name].append((when + 0.2e-9, bool(value)))
    return changes


def divider_table(n, trial, inject, arm_changes, clock_on="rise", sample_on="fall"):
    period = 300e-9
    ref = n * period
    stop = 3.5 * ref
    time = np.arange(0, stop, STEP)
    ref_rises = [0.2e-6 + k * ref for k in range(4) if 0.2e-6 + k * ref < stop]
    ref_falls = [rise + ref / 2 for rise in ref_rises if rise + ref / 2 < stop]
    enable = 0.2e-6 + ref * 0.75
    pgb = []
    for rise in ref_rises[1:]:
        pgb += [rise + 2e-9 + j * 0.98 * period for j in range(n)]
    pgb = [edge + 3e-9 for edge in pgb if edge + 3e-9 < stop]

    def arm_at(when):
        level = False
        for change, new in sorted(arm_changes):
            if change <= when:
                level = new
        return level

    def inputs(when):
        return arm_at(when), trial, inject

    table = {"time": time}
    pgb_changes = []
    for edge in pgb:
        pgb_changes += [(edge - 3e-9, False), (edge, True)]
    table["PGB"] = wave(time, pgb_changes, True, VREG)
    refl = []
    for rise in ref_rises:
        refl += [(rise, True), (rise + ref / 2, False)]
    table["REFL"] = wave(time, refl, False, VREG)
    table["EN_OSC"] = wave(time, [(enable, True)], False, VDD)
    table["ARM"] = wave(time, arm_changes, False, VDD)
    table["TRIAL"] = np.full(time.shape, VDD if trial else 0.0)
    table["INJ_EN"] = np.full(time.shape, VDD if inject else 0.0)
    outputs = ideal_divider(time, pgb, [t + 25e-12 for t in ref_falls], inputs, n, enable,
                            clock_on, sample_on, [t + 25e-12 for t in ref_rises])
    for name in ["SEL", "NTH", "PARK"]:
        table[name] = wave(time, outputs[name], True, VREG)
    return table, ref_rises


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

def test_model_counts_to_n_and_parks():
    model = check.DividerModel(10)
    model.preset()
    model.sample(arm=False, trial=False, inject=True)
    assert model.outputs() == (True, True, True)
    model.clock()
    assert model.outputs() == (False, False, False)
    for _ in range(8):
        model.clock()
    assert model.outputs()[0] is False
    model.clock()
    assert model.outputs() == (True, False, False)
    model.sample(arm=False, trial=True, inject=False)
    model.clock()
    assert model.outputs() == (True, True, True)
    model.sample(arm=True, trial=True, inject=False)
    assert model.outputs() == (True, True, False)
    model.clock()
    assert model.outputs() == (False, False, False)


@pytest.mark.parametrize("n", [8, 10, 12])
def test_injection_sequence_passes(n):
    table, _ = divider_table(n, trial=False, inject=True, arm_changes=[])
    errors, checked, _ = check.divider_errors(table, n, VREG / 2, VDD / 2)
    assert errors == 0
    assert checked > 6 * n


def test_wrong_ratio_is_caught():
    table, _ = divider_table(10, trial=False, inject=True, arm_changes=[])
    errors, _, _ = check.divider_errors(table, 9, VREG / 2, VDD / 2)
    assert errors > 0


def test_falling_pgb_edge_is_caught():
    table, _ = divider_table(10, trial=False, inject=True, arm_changes=[], clock_on="fall")
    errors, _, _ = check.divider_errors(table, 10, VREG / 2, VDD / 2)
    assert errors > 0


def test_trial_passes_and_rising_refl_sample_is_caught():
    ref = 10 * 300e-9
    arm = [(0.2e-6 + ref + 20e-9, True), (0.2e-6 + 2 * ref + 20e-9, False)]
    table, _ = divider_table(10, trial=True, inject=False, arm_changes=arm)
    errors, checked, _ = check.divider_errors(table, 10, VREG / 2, VDD / 2)
    assert errors == 0 and checked > 20
    assert table["NTH"][-1] > VREG / 2

    table, _ = divider_table(10, trial=True, inject=False, arm_changes=arm, sample_on="rise")
    errors, _, _ = check.divider_errors(table, 10, VREG / 2, VDD / 2)
    assert errors > 0


def test_missing_or_garbled_divider_input_raises():
    table, _ = divider_table(8, trial=False, inject=True, arm_changes=[])
    partial = dict(table)
    del partial["PARK"]
    with pytest.raises(check.CheckError):
        check.divider_errors(partial, 8, VREG / 2, VDD / 2)
    short = dict(table)
    short["SEL"] = short["SEL"][:-5]
    with pytest.raises(check.CheckError):
        check.divider_errors(short, 8, VREG / 2, VDD / 2)
    broken = dict(table)
    broken["NTH"] = broken["NTH"].copy()
    broken["NTH"][10] = np.nan
    with pytest.raises(check.CheckError):
        check.divider_errors(broken, 8, VREG / 2, VDD / 2)
    idle = dict(table)
    idle["PGB"] = np.full(table["time"].shape, VREG)
    with pytest.raises(check.CheckError):
        check.divider_errors(idle, 8, VREG / 2, VDD / 2)
    with pytest.raises(check.CheckError):
        check.DividerModel(20)


# ----------------------------------------------------------------------------
# Phase detector
# ----------------------------------------------------------------------------

def bbpd_table(edge="rise"):
    """Phase detector waves with (CMP, SEL) at each REF edge as given, SEL low
    at two edges, and both inputs moving in the high half of REF."""
    period = 400e-9
    time = np.arange(0, 8 * period, STEP)
    refl, cmp_changes, sel_changes, early, seld = [], [], [], [], []
    decisions = [(True, True), (False, True), (True, False), (False, True), (False, False),
                 (True, True)]
    for k, (cmp_high, sel_high) in enumerate(decisions):
        rise = 50e-9 + k * period
        refl += [(rise, True), (rise + period / 2, False)]
        cmp_changes += [(rise - 60e-9, cmp_high), (rise + 0.5e-9, False), (rise + 40e-9, True),
                        (rise + 150e-9, False)]
        sel_changes += [(rise - 100e-9, sel_high), (rise + 20e-9, True)]
        when = rise + 0.1e-9 if edge == "rise" else rise + period / 2 + 0.1e-9
        # a flop on the falling edge sees CMP low and SEL high
        early.append((when, cmp_high and sel_high if edge == "rise" else False))
        seld.append((when, sel_high if edge == "rise" else True))
    table = {"time": time,
             "REFL": wave(time, refl, False, VREG),
             "CMP": wave(time, cmp_changes, False, VREG),
             "SEL": wave(time, sel_changes, False, VREG),
             "EARLY": wave(time, early, False, VREG),
             "SELD": wave(time, seld, False, VREG)}
    return table, decisions


def test_bbpd_known_answer_and_falling_edge_caught():
    table, decisions = bbpd_table()
    errors, checked, mismatches = check.bbpd_errors(table, VREG / 2)
    assert errors == 0 and checked == 4 * len(decisions), mismatches

    table, _ = bbpd_table(edge="fall")
    errors, _, mismatches = check.bbpd_errors(table, VREG / 2)
    assert {name for _, name, _, _ in mismatches} == {"EARLY", "SELD"}


def test_bbpd_inverted_or_swapped_outputs_caught():
    good, decisions = bbpd_table()
    inverted = dict(good)
    inverted["EARLY"] = VREG - good["EARLY"]
    errors, _, _ = check.bbpd_errors(inverted, VREG / 2)
    assert errors >= len(decisions)

    inverted = dict(good)
    inverted["SELD"] = VREG - good["SELD"]
    errors, _, mismatches = check.bbpd_errors(inverted, VREG / 2)
    assert errors == 2 * len(decisions)
    assert {name for _, name, _, _ in mismatches} == {"SELD"}

    # EARLY and SELD differ at two of the six edges (CMP low, SEL high)
    swapped = dict(good)
    swapped["EARLY"], swapped["SELD"] = good["SELD"], good["EARLY"]
    errors, _, mismatches = check.bbpd_errors(swapped, VREG / 2)
    assert errors == 2 * 2 * 2
    assert {name for _, name, _, _ in mismatches} == {"EARLY", "SELD"}


def test_bbpd_missing_input_raises():
    for name in ["CMP", "SELD"]:
        table, _ = bbpd_table()
        del table[name]
        with pytest.raises(check.CheckError):
            check.bbpd_errors(table, VREG / 2)
    table, _ = bbpd_table()
    table["REFL"] = np.zeros_like(table["REFL"])
    with pytest.raises(check.CheckError):
        check.bbpd_errors(table, VREG / 2)
    table, _ = bbpd_table()
    table["SELD"] = table["SELD"][:-1]
    with pytest.raises(check.CheckError):
        check.bbpd_errors(table, VREG / 2)


# ----------------------------------------------------------------------------
# Delay and average
# ----------------------------------------------------------------------------

def test_worst_delay_takes_the_slower_edge_in_both_orders():
    time = np.arange(0, 400e-9, 1e-12)
    changes = [(50e-9, True), (150e-9, False), (250e-9, True)]
    a = wave(time, changes, False, VREG)
    for rise, fall in [(40e-12, 90e-12), (90e-12, 40e-12)]:
        shifted = [(t + (rise if new else fall), new) for t, new in changes]
        y = wave(time, shifted, False, VDD)
        delay = check.worst_delay({"time": time, "A": a, "Y": y}, "A", "Y", VREG / 2, VDD / 2)
        assert delay == pytest.approx(90e-12, abs=2e-12)


def test_worst_delay_needs_every_output_edge():
    time = np.arange(0, 400e-9, 1e-12)
    a = wave(time, [(50e-9, True), (150e-9, False)], False, VREG)
    y = wave(time, [(50.1e-9, True)], False, VDD)
    with pytest.raises(check.CheckError):
        check.worst_delay({"time": time, "A": a, "Y": y}, "A", "Y", VREG / 2, VDD / 2)
    with pytest.raises(check.CheckError):
        check.worst_delay({"time": time, "A": a}, "A", "Y", VREG / 2, VDD / 2)


def test_average_of_known_waves():
    time = np.linspace(0, 1e-6, 1001)
    table = {"time": time, "I": np.where(time < 0.25e-6, -4e-9, 0.0)}
    assert check.average(table, "I", 0, 1e-6) == pytest.approx(-1e-9, rel=1e-2)
    assert check.average(table, "I", 0.5e-6, 1e-6) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(check.CheckError):
        check.average(table, "I", 0.5e-6, 2e-6)


def test_crossings_interpolate_and_reject_bad_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert check.crossings(time, values, 0.25, "rise") == pytest.approx([0.25])
    assert check.crossings(time, values, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(check.CheckError):
        check.crossings(time, values, 0.25, "both")


def test_static_current_takes_the_larger_state_in_both_orders():
    time = np.linspace(0, 20e-6, 2001)
    settling = 75e-12 + 5e-9 * np.exp(-time / 0.2e-6)
    for low, high in [(75e-12, 60e-12), (60e-12, 75e-12)]:
        table = {"time": time, "L": settling - 75e-12 + low, "H": np.full(time.shape, high)}
        current = check.static_current(table, ["L", "H"], 10e-6, 20e-6)
        assert current == pytest.approx(75e-12, rel=1e-3)


def test_static_current_must_settle_and_drain():
    time = np.linspace(0, 20e-6, 2001)
    drifting = {"time": time, "I": 1e-11 * time / 1e-6}
    with pytest.raises(check.CheckError):
        check.static_current(drifting, ["I"], 10e-6, 20e-6)
    source = {"time": time, "I": np.full(time.shape, -1e-11)}
    with pytest.raises(check.CheckError):
        check.static_current(source, ["I"], 10e-6, 20e-6)
    garbled = {"time": time, "I": np.where(time > 15e-6, np.nan, 1e-11)}
    with pytest.raises(check.CheckError):
        check.static_current(garbled, ["I"], 10e-6, 20e-6)
    with pytest.raises(check.CheckError):
        check.static_current(drifting, [], 10e-6, 20e-6)
