# ----------------------------------------------------------------------------
# test_osc.py  oscillator bench measurements
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import osc_measure as measure  # noqa: E402


def sawtooth(period, cycles, points=400, delay=37e-9):
    time = np.linspace(0, cycles * period, cycles * points + 1) + delay
    ramp = ((time - delay) % period) / period * 0.2
    return time, ramp


# ----------------------------------------------------------------------------
# Period
# ----------------------------------------------------------------------------

def test_period_of_a_ramp_matches_to_ppm():
    time, values = sawtooth(312.5e-9, 6)
    assert measure.mean_period(time, values, 0.16) == pytest.approx(312.5e-9, rel=1e-6)


def test_rising_and_falling_crossings_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, values, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, values, 0.25, rising=False) == pytest.approx([1.75])


def test_too_few_edges_raise():
    time, values = sawtooth(312.5e-9, 2)
    with pytest.raises(measure.MeasureError):
        measure.mean_period(time, values, 0.16)


def test_garbled_waveform_raises():
    time, values = sawtooth(312.5e-9, 6)
    values[50] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.mean_period(time, values, 0.16)
    with pytest.raises(measure.MeasureError):
        measure.mean_period(time[:-1], values, 0.16)
    with pytest.raises(measure.MeasureError):
        measure.mean_period(time[::-1], values, 0.16)


# ----------------------------------------------------------------------------
# Code-space arithmetic
# ----------------------------------------------------------------------------

def test_overlap_uses_the_larger_step():
    assert measure.overlap_bits(40.0, [10.0, 5.0]) == pytest.approx(2.0)
    assert measure.overlap_bits(40.0, [5.0, 10.0]) == pytest.approx(2.0)
    assert measure.overlap_bits(45.0, [10.0]) == pytest.approx(math.log2(4.5))


def test_overlap_rejects_missing_or_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.overlap_bits(40.0, [])
    with pytest.raises(measure.MeasureError):
        measure.overlap_bits(40.0, [0.0])
    with pytest.raises(measure.MeasureError):
        measure.overlap_bits(float("nan"), [1.0])


def test_largest_step_in_percent():
    assert measure.steps_pct([100.0, 100.1, 100.3]) == pytest.approx(0.2 / 100.1 * 100)
    assert measure.steps_pct([100.3, 100.1, 100.0]) == pytest.approx(0.2 / 100.1 * 100)
    with pytest.raises(measure.MeasureError):
        measure.steps_pct([100.0])


def test_error_sign_does_not_matter():
    assert measure.error_pct(3.2032e6, 3.2e6) == pytest.approx(0.1)
    assert measure.error_pct(3.1968e6, 3.2e6) == pytest.approx(0.1)
    with pytest.raises(measure.MeasureError):
        measure.error_pct(-1.0, 3.2e6)


def test_worst_picks_in_both_orders():
    assert measure.worst({"a": 2.1, "b": 2.6}, largest=False) == ("a", 2.1)
    assert measure.worst({"b": 2.6, "a": 2.1}, largest=False) == ("a", 2.1)
    assert measure.worst({"a": 0.05, "b": 0.12}, largest=True) == ("b", 0.12)
    assert measure.worst({"b": 0.12, "a": 0.05}, largest=True) == ("b", 0.12)


def test_worst_rejects_missing_or_garbled():
    with pytest.raises(measure.MeasureError):
        measure.worst({}, largest=True)
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": float("nan")}, largest=True)
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": "0.1"}, largest=True)


# ----------------------------------------------------------------------------
# Reset pulse and trip
# ----------------------------------------------------------------------------

def test_reset_width_and_residual():
    time = np.linspace(0, 100e-9, 10001)
    reset = np.where(((time > 10e-9) & (time < 14e-9)) | ((time > 60e-9) & (time < 63e-9)), 0.45, 0.0)
    x = np.where(time > 40e-9, 0.002, 0.001)
    widths, residuals = measure.reset_pulses(time, reset, x, 0.225, skip=0)
    assert widths == pytest.approx([4e-9, 3e-9], abs=2e-11)
    assert residuals == pytest.approx([0.001, 0.002])
    widths, _ = measure.reset_pulses(time, reset, x, 0.225, skip=1)
    assert widths == pytest.approx([3e-9], abs=2e-11)
    with pytest.raises(measure.MeasureError):
        measure.reset_pulses(time, reset, x, 0.225, skip=2)
    with pytest.raises(measure.MeasureError):
        measure.reset_pulses(time, reset, x[:-1], 0.225)


def test_trip_of_a_transfer_curve():
    x = np.linspace(0, 0.3, 601)
    out = 0.45 / (1 + np.exp(-(x - 0.16) / 0.002))
    assert measure.trip_voltage(x, out, 0.225) == pytest.approx(0.16, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.trip_voltage(x, 0.45 - out, 0.225)


# ----------------------------------------------------------------------------
# Current model
# ----------------------------------------------------------------------------

def test_code_current_adds_each_bit_change():
    off = np.array([-1.0, -2.0])
    alone = {"a": np.array([9.0, 8.0]), "b": np.array([1.0, 0.0])}
    assert measure.code_current(off, alone, ["a", "b"]) == pytest.approx([11.0, 10.0])
    assert measure.code_current(off, alone, []) == pytest.approx(off)
    with pytest.raises(measure.MeasureError):
        measure.code_current(off, alone, ["c"])
    with pytest.raises(measure.MeasureError):
        measure.code_current(off, {"a": np.array([1.0])}, ["a"])


def test_unit_current_from_weighted_bits():
    unit = np.array([2e-10, 3e-10])
    bits = [w * unit for w in (1, 2, 4)]
    assert measure.unit_current(bits, [1, 2, 4], 2.0 ** -40) == pytest.approx(unit)
    bits[2] = bits[2] * 1.5
    with pytest.raises(measure.MeasureError):
        measure.unit_current(bits, [1, 2, 4], 2.0 ** -40)
    with pytest.raises(measure.MeasureError):
        measure.unit_current(bits[:2], [1, 2, 4], 2.0 ** -40)


def test_harmonic_mean_of_a_falling_current():
    volts = np.linspace(0, 0.2, 21)
    assert measure.harmonic_current(volts, np.full(21, 4e-10), 0.16) == pytest.approx(4e-10)
    # I = a / (1 + b V): the harmonic mean is a / (1 + b Vt / 2)
    current = 4e-10 / (1 + 2.0 * volts)
    assert measure.harmonic_current(volts, current, 0.16) == pytest.approx(4e-10 / 1.16, rel=1e-3)
    assert measure.harmonic_current(volts, 1e-10 - volts * 1e-9, 0.16) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.harmonic_current(volts, current, 0.25)


def test_fit_recovers_charge_and_delay():
    charge, delay = 50e-15, 8e-9
    currents = [1.5e-7, 2.0e-7, 2.4e-7]
    periods = [charge / i + delay for i in currents]
    assert measure.fit_period(currents, periods) == pytest.approx((charge, delay), rel=1e-6)
    assert measure.fit_period(currents[::-1], periods[::-1]) == pytest.approx((charge, delay), rel=1e-6)
    assert measure.model_frequency(2e-7, charge, delay) == pytest.approx(1 / (250e-9 + 8e-9))
    assert measure.model_frequency(0.0, charge, delay) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.fit_period(currents[:1], periods[:1])
    with pytest.raises(measure.MeasureError):
        measure.fit_period([2e-7, 2.01e-7], [250e-9, 249e-9])
    with pytest.raises(measure.MeasureError):
        measure.fit_period(currents, periods[:2] + [float("nan")])


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------

def linear_oscillator(hz_per_lsb, band_ratio=1.6):
    def frequency(codes):
        units = codes["cc"] + codes["cf"] / 14 + codes["ct"] / 98
        return hz_per_lsb * units / (band_ratio if codes["band"] else 1)
    return frequency


def test_search_finds_the_known_code():
    import osc
    codes = osc.search_codes(linear_oscillator(8000.0), 3.2e6)
    assert (codes["band"], codes["cc"], codes["cf"], codes["ct"]) == (0, 397, 39, 21)
    assert measure.error_pct(codes["f"], 3.2e6) < 1e-4


def test_chosen_bits_of_a_code():
    import osc
    names = osc.chosen_bits({"band": 0, "cc": 5, "cf": 32, "ct": 2})
    assert names == ["cc0", "cc2", "cf5", "ct0", "ct1"]
    with pytest.raises(measure.MeasureError):
        osc.chosen_bits({"band": 0, "cc": 8192, "cf": 0, "ct": 0})
    with pytest.raises(measure.MeasureError):
        osc.chosen_bits({"band": 0, "cc": 1, "cf": 0, "ct": 33})


def test_code_space_of_the_known_oscillator():
    import osc
    model = linear_oscillator(8000.0)
    fine, finer, step = osc.code_space(model, {"band": 0, "cc": 397, "cf": 39, "ct": 21})
    assert fine == pytest.approx(math.log2(63 / 14))
    assert finer == pytest.approx(math.log2(32 / 7))
    assert step == pytest.approx(100 / 98 / (397 + 39 / 14), rel=1e-6)


class FakeBench:
    """A model that reads 0.2 % high against its transient runs."""

    def __init__(self, bias=1.002):
        self.truth = linear_oscillator(8000.0)
        self.bias = bias
        self.runs = 0

    def model(self, codes):
        return self.truth(codes) * self.bias

    def transients(self, code_list):
        self.runs += len(code_list)
        return [self.truth(codes) for codes in code_list]


def test_reach_corrects_the_target_by_the_measured_ratio():
    import osc
    bench = FakeBench()
    codes = osc.reach(bench, 3.2e6)
    assert measure.error_pct(codes["f"], 3.2e6) < 1e-3
    assert bench.runs == 2
    assert osc.reach(FakeBench(bias=1.0), 3.2e6)["f"] == pytest.approx(codes["f"], rel=1e-4)


def test_search_rejects_a_bad_target():
    import osc
    with pytest.raises(measure.MeasureError):
        osc.search_codes(linear_oscillator(8000.0), float("nan"))


def test_search_takes_the_band_when_the_code_is_small():
    import osc
    codes = osc.search_codes(linear_oscillator(150e3), 2.56e6)
    assert codes["band"] == 1
    assert measure.error_pct(codes["f"], 2.56e6) < 0.05


# ----------------------------------------------------------------------------
# Coarse carries
# ----------------------------------------------------------------------------

def test_carry_codes_between_two_codes():
    assert measure.carry_codes(3, 12) == [4, 8, 12]
    assert measure.carry_codes(12, 3) == [4, 8, 12]
    assert measure.carry_codes(4, 11) == [8]
    assert measure.carry_codes(3, 16, smallest=3) == [8, 16]
    assert len(measure.carry_codes(274, 416)) == 36
    assert measure.carry_codes(5, 7) == []


def test_carry_codes_reject_garbled_codes():
    for first, second in ((-1, 12), (3, 8192), (3.0, 12), (3, None), (True, 12)):
        with pytest.raises(measure.MeasureError):
            measure.carry_codes(first, second)


def weak_carry(upper):
    """Linear oscillator whose step across the carry into upper is two coarse LSBs."""
    linear = linear_oscillator(8000.0)
    return lambda codes: linear(codes) + (8000.0 if codes["cc"] >= upper else 0.0)


def code(band, cc):
    return {"band": band, "cc": cc, "cf": 32, "ct": 16}


def test_carry_overlap_of_the_known_oscillator():
    import osc
    bits, count = osc.carry_overlap(linear_oscillator(8000.0), code(0, 274), code(0, 416))
    assert bits == pytest.approx(math.log2(63 / 14))
    assert count == 36


def test_carry_overlap_picks_the_weak_carry_in_both_orders():
    import osc
    for upper in (8, 16):
        bits, count = osc.carry_overlap(weak_carry(upper), code(0, 5), code(0, 17))
        assert bits == pytest.approx(math.log2(63 / 14 / 2))
        assert count == 3


def test_carry_overlap_spans_both_bands():
    import osc
    # Band switch near 2.907 MHz: band 1 holds CC 26 to 30, band 0 CC 18 to 24
    model = linear_oscillator(140e3)
    low, high = osc.search_codes(model, 2.56e6), osc.search_codes(model, 3.84e6)
    assert (low["band"], low["cc"], high["band"], high["cc"]) == (1, 26, 0, 24)
    assert osc.band_ranges(model, low, high) == [(1, 26, 30), (0, 18, 24)]
    assert osc.carry_overlap(model, low, high) == (pytest.approx(math.log2(63 / 14)), 3)


def test_carry_overlap_rejects_missing_or_garbled_input():
    import osc
    model = linear_oscillator(8000.0)
    with pytest.raises(measure.MeasureError):
        osc.carry_overlap(model, code(0, 5), code(0, 7))
    with pytest.raises(measure.MeasureError):
        osc.carry_overlap(model, code(0, 5), code(0, 9000))
    with pytest.raises(measure.MeasureError):
        osc.carry_overlap(lambda codes: float("nan"), code(0, 5), code(0, 17))
    with pytest.raises(measure.MeasureError):
        osc.carry_overlap(lambda codes: 1e6 - model(codes), code(0, 5), code(0, 17))


# False operating points in a DC sweep

def test_repair_false_point_known_answer():
    sweep = np.linspace(1e-9, 2e-9, 11)
    broken = sweep.copy()
    broken[4] = 4e-6
    repaired, count = measure.repair_false_points(broken, 2.0 ** -40)
    assert count == 1
    assert repaired == pytest.approx(sweep, rel=1e-9)


def test_repair_leaves_a_smooth_steep_sweep_alone():
    sweep = -1e-12 * np.exp(np.linspace(0.0, 8.0, 27))
    repaired, count = measure.repair_false_points(sweep, 2.0 ** -40)
    assert count == 0
    assert repaired == pytest.approx(sweep)


def test_repair_refuses_many_or_end_points():
    sweep = np.linspace(1e-9, 2e-9, 11)
    many = sweep.copy()
    many[[2, 5, 8]] = -3e-6
    with pytest.raises(measure.MeasureError):
        measure.repair_false_points(many, 2.0 ** -40)
    end = sweep.copy()
    end[-1] = 5e-6
    with pytest.raises(measure.MeasureError):
        measure.repair_false_points(end, 2.0 ** -40)
    with pytest.raises(measure.MeasureError):
        measure.repair_false_points([1.0, np.nan, 1.0, 1.0, 1.0], 2.0 ** -40)
