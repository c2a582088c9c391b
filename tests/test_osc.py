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

    def transients(self, code_list, stepped=None):
        self.runs += len(code_list)
        self.stepped = list(stepped) if stepped is not None else [False] * len(code_list)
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


def test_band_follows_the_probe_at_the_switch_code():
    import osc
    # Band 0 at CC = 128, CF = 32, CT = 16 carries 130.449 LSBs
    switch = 130.449 * 25e3
    assert osc.search_codes(linear_oscillator(25e3), switch * 0.999)["band"] == 1
    assert osc.search_codes(linear_oscillator(25e3), switch * 1.001)["band"] == 0
    assert osc.search_codes(linear_oscillator(25e3), switch * 0.999, bands=(0,))["band"] == 0


# ----------------------------------------------------------------------------
# Reset residual
# ----------------------------------------------------------------------------

def test_residual_in_percent_of_the_trip():
    import osc
    runs = [{"residual": 0.8e-3}, {"residual": 30.4e-3}, {"residual": 1.2e-3}]
    assert osc.residual_pct(runs, 0.16) == pytest.approx(19.0)
    assert osc.residual_pct(runs[::-1], 0.16) == pytest.approx(19.0)


def test_residual_below_ground_counts_by_size():
    import osc
    runs = [{"residual": 0.5e-3}, {"residual": -2.4e-3}]
    assert osc.residual_pct(runs, 0.16) == pytest.approx(1.5)
    assert osc.residual_pct(runs[::-1], 0.16) == pytest.approx(1.5)


def test_residual_rejects_missing_or_garbled_input():
    import osc
    with pytest.raises(measure.MeasureError):
        osc.residual_pct([], 0.16)
    with pytest.raises(measure.MeasureError):
        osc.residual_pct([{"residual": float("nan")}], 0.16)
    with pytest.raises(measure.MeasureError):
        osc.residual_pct([{"residual": "0.001"}], 0.16)
    with pytest.raises(measure.MeasureError):
        osc.residual_pct([{"residual": 0.001}], 0.0)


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
    # Band 0 at CC = 128 runs at 3.261 MHz: band 1 holds CC 161 to 206,
    # band 0 CC 128 to 151
    model = linear_oscillator(25e3)
    low, high = osc.search_codes(model, 2.56e6), osc.search_codes(model, 3.84e6)
    assert (low["band"], low["cc"], high["band"], high["cc"]) == (1, 161, 0, 151)
    assert osc.band_ranges(model, low, high) == [(1, 161, 206), (0, 128, 151)]
    assert osc.carry_overlap(model, low, high) == (pytest.approx(math.log2(63 / 14)), 16)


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


# ----------------------------------------------------------------------------
# Regulator dip at the reset
# ----------------------------------------------------------------------------

def regulated_rail(period=300e-9, cycles=6, dip=2.4e-3, width=2e-9, points=3000):
    """Rail that drops by dip during each reset and recovers linearly over the ramp."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = time % period
    reset = np.where(phase < width, 0.45, 0.0)
    rail = np.where(phase < width, 0.45 - dip * phase / width,
                    0.45 - dip + dip * (phase - width) / (period - width))
    return time, rail, reset


def test_reset_dip_known_answer():
    time, rail, reset = regulated_rail()
    dip, rise = measure.reset_dip(time, rail, reset, 0.225, skip=1)
    assert dip == pytest.approx(2.4e-3, rel=0.02)
    assert rise == pytest.approx(2.4e-3, rel=0.02)
    half = measure.reset_dip(time, 0.45 - (0.45 - rail) / 2, reset, 0.225, skip=1)
    assert half[0] == pytest.approx(1.2e-3, rel=0.02)


def test_reset_dip_sign_of_a_rail_that_rises():
    time, rail, reset = regulated_rail()
    dip, rise = measure.reset_dip(time, 0.9 - rail, reset, 0.225, skip=1)
    assert dip < 0.05 * 2.4e-3
    assert rise == pytest.approx(-2.4e-3, rel=0.02)


def test_reset_dip_rejects_missing_or_garbled_input():
    time, rail, reset = regulated_rail(cycles=2)
    with pytest.raises(measure.MeasureError):
        measure.reset_dip(time, rail, reset, 0.225, skip=1)
    time, rail, reset = regulated_rail()
    rail[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.reset_dip(time, rail, reset, 0.225, skip=1)
    with pytest.raises(measure.MeasureError):
        measure.reset_dip(time, rail[:-1], reset, 0.225, skip=1)


# ----------------------------------------------------------------------------
# Array units and the transient deck
# ----------------------------------------------------------------------------

UNITS = {"i_lsb": 4.58e-10, "r_fine": 4.7, "r_finer": 5.9,
         "rho_coarse": 0.0, "rho_fine": 0.0, "rho_finer": 0.0}


def test_code_units_known_answer():
    import osc
    codes = {"band": 0, "cc": 345, "cf": 47, "ct": 20}
    assert osc.code_units(codes, UNITS) == pytest.approx(345 + 47 / 4.7 + 20 / 4.7 / 5.9)
    swapped = dict(UNITS, r_fine=5.9, r_finer=4.7)
    assert osc.code_units(codes, swapped) != pytest.approx(osc.code_units(codes, UNITS), rel=1e-3)


def test_code_units_take_reverse_leakage_off():
    import osc
    leaky = dict(UNITS, rho_coarse=1.6e-4)
    codes = {"band": 1, "cc": 55, "cf": 0, "ct": 32}
    expected = 55 + 32 / 4.7 / 5.9 - (8191 - 55) * 1.6e-4
    assert osc.code_units(codes, leaky) == pytest.approx(expected)
    # gate current into X (negative ratio) adds to the charging current
    assert osc.code_units(codes, dict(UNITS, rho_coarse=-1.6e-4)) > osc.code_units(codes, UNITS)


def test_code_units_reject_bad_codes():
    import osc
    for codes in ({"band": 0, "cc": 8192, "cf": 0, "ct": 0}, {"band": 2, "cc": 1, "cf": 0, "ct": 0},
                  {"band": 0, "cc": 1, "cf": 64, "ct": 0}, {"band": 0, "cc": 1.5, "cf": 0, "ct": 0}):
        with pytest.raises(measure.MeasureError):
            osc.code_units(codes, UNITS)


def unit_results(coarse, fine, finer, label="0.180"):
    import osc
    entry = lambda fwd, ratio: {"fwd_a": fwd, "rev_ratio": ratio, "rev_a": fwd * ratio}  # noqa: E731
    return {(osc.COARSE_UNIT, label): entry(coarse, -7.4e-5),
            (osc.COARSE_TIED, label): {"fwd_a": 2.3 * coarse, "rev_a": 3.0e-14},
            (osc.FINE_UNIT, label): entry(fine, -9.0e-5),
            (osc.FINER_UNIT, label): entry(finer, -3.1e-3)}


def test_array_units_known_answer_and_order():
    import osc
    units = osc.array_units(unit_results(4.58e-10, 9.78e-11, 1.65e-11), 0.18)
    assert units["r_fine"] == pytest.approx(4.683, rel=1e-3)
    assert units["r_finer"] == pytest.approx(5.927, rel=1e-3)
    assert units["rho_finer"] == pytest.approx(-3.1e-3)
    # coarse reverse leakage from the tied unit, over the stack's forward current
    assert units["rho_coarse"] == pytest.approx(3.0e-14 / 4.58e-10)
    units = osc.array_units(unit_results(4.58e-10, 1.65e-11, 9.78e-11), 0.18)
    assert units["r_fine"] == pytest.approx(27.76, rel=1e-3)
    assert units["r_finer"] == pytest.approx(0.1687, rel=1e-3)


def test_array_units_need_every_unit_at_the_trip():
    import osc
    results = unit_results(4.58e-10, 9.78e-11, 1.65e-11)
    with pytest.raises(measure.MeasureError):
        osc.array_units(results, 0.15)
    del results[(osc.FINER_UNIT, "0.180")]
    with pytest.raises(measure.MeasureError):
        osc.array_units(results, 0.18)
    results = unit_results(4.58e-10, 9.78e-11, 1.65e-11)
    del results[(osc.COARSE_TIED, "0.180")]
    with pytest.raises(measure.MeasureError):
        osc.array_units(results, 0.18)


def test_code_include_drives_selected_bits_low():
    import osc
    text = osc.code_include({"band": 1, "cc": 5, "cf": 32, "ct": 2}, 0.7)
    sources = dict(line.split()[1:4:2] for line in text.splitlines() if line.startswith("V"))
    assert len(sources) == 1 + 13 + 6 + 32
    assert sources["band"] == "0.7"
    low = sorted(name for name, level in sources.items() if level == "0")
    assert low == ["ccb0", "ccb2", "cfb5", "ctb0", "ctb1"]


def test_rail_include_places_the_regulator():
    import osc
    regulated = osc.rail_include(True)
    assert "Xldo     vdd 0 vrefin en_reg vreg ldo" in regulated
    assert "Rrefin   vref_src vrefin 50000" in regulated
    assert "ldo" not in osc.rail_include(False)


def test_transient_deck_uses_the_shared_settings():
    import osc
    import spice
    text = osc.deck_text()
    assert spice.TRANSIENT_OPTIONS in text.splitlines()
    assert "tran 1n $&tstop 0 $&tmax" in text
    assert "tmax  = 1.000e-09" in osc.stop_include(1e-6, spice.MAX_STEP)
    with pytest.raises(spice.SimulationError):
        osc.stop_include(1e-6, 2e-9)


def test_reach_all_matches_reach_for_each_target():
    import osc
    targets = {"low": 2.56e6, "high": 3.84e6}
    together = osc.reach_all(FakeBench(), targets)
    bench = FakeBench()
    assert osc.reach_all(bench, targets, stepped={"high"}) == together
    assert bench.stepped == [False, True]
    for label, target in targets.items():
        alone = osc.reach(FakeBench(), target)
        assert together[label] == alone
        assert measure.error_pct(together[label]["f"], target) < 1e-3


def per_fin(coarse, fine, finer, label="0.180", tied=None):
    import osc
    tied = coarse if tied is None else tied
    return {(osc.COARSE_UNIT, label): {"fwd_a": coarse[0], "rev_a": 0.0},
            (osc.COARSE_TIED, label): {"fwd_a": 2.3 * coarse[0], "rev_a": tied[1]},
            (osc.FINE_UNIT, label): {"fwd_a": fine[0], "rev_a": fine[1]},
            (osc.FINER_UNIT, label): {"fwd_a": finer[0], "rev_a": finer[1]}}


def test_unit_charge_known_answer():
    import osc
    results = per_fin((4.58e-10, 3.4e-14), (9.78e-11, 0.0), (1.65e-11, 0.0))
    codes = {"band": 0, "cc": 345, "cf": 40, "ct": 20}
    expected = 345 * 4.58e-10 - (8191 - 345) * 3.4e-14 + 40 * 9.78e-11 + 20 * 1.65e-11
    assert osc.unit_charge(codes, results, 0.18) == pytest.approx(expected)
    # deselected coarse bits leak through the tied unit, not the 2-stack
    tied = per_fin((4.58e-10, 0.0), (9.78e-11, 0.0), (1.65e-11, 0.0), tied=(0.0, 6.8e-14))
    expected = 345 * 4.58e-10 - (8191 - 345) * 6.8e-14 + 40 * 9.78e-11 + 20 * 1.65e-11
    assert osc.unit_charge(codes, tied, 0.18) == pytest.approx(expected)


def test_card_offset_in_finer_units_with_sign():
    import osc
    own = per_fin((4.58e-10, 0.0), (9.78e-11, 0.0), (1.65e-11, 0.0))
    # 23 fA a fin of gate current into X on every deselected unit of the kit cards
    kit = per_fin((4.58e-10, -2.3e-14), (9.78e-11, -2.3e-14), (1.65e-11, -2.3e-14))
    codes = {"band": 0, "cc": 345, "cf": 40, "ct": 20}
    deselected = (8191 - 345) + (63 - 40) + (32 - 20)
    offset = osc.card_offset(codes, own, kit, 0.18)
    assert offset == pytest.approx(deselected * 2.3e-14 / 1.65e-11)
    assert osc.card_offset(codes, kit, own, 0.18) == pytest.approx(-offset, rel=1e-2)


def test_card_offset_needs_every_unit():
    import osc
    own = per_fin((4.58e-10, 0.0), (9.78e-11, 0.0), (1.65e-11, 0.0))
    kit = dict(own)
    del kit[(osc.FINE_UNIT, "0.180")]
    with pytest.raises(measure.MeasureError):
        osc.card_offset({"band": 0, "cc": 1, "cf": 1, "ct": 1}, own, kit, 0.18)
    with pytest.raises(measure.MeasureError):
        osc.card_offset({"band": 0, "cc": 1, "cf": 1, "ct": 1}, own, own, 0.15)


# ----------------------------------------------------------------------------
# Code steps of the running oscillator
# ----------------------------------------------------------------------------

def test_step_segments_known_codes():
    segments = measure.step_segments({"band": 0, "cc": 4685, "cf": 38, "ct": 18})
    assert [label for label, _ in segments] == list(measure.SEGMENT_LABELS)
    codes = dict(segments)
    assert codes["ct0"]["ct"] == 0 and codes["ct_full"]["ct"] == 32
    assert codes["cf0"]["cf"] == 0 and codes["cf_full"]["cf"] == 63
    # the coarse segment clears the lowest set bit of CC and comes last
    assert codes["cc_next"]["cc"] == 4684 and measure.coarse_lsbs(segments) == 1
    even = measure.step_segments({"band": 1, "cc": 4680, "cf": 63, "ct": 20})
    assert dict(even)["cc_next"]["cc"] == 4672 and measure.coarse_lsbs(even) == 8
    assert [label for label, _ in segments][-2:] == ["base_end", "cc_next"]
    with pytest.raises(measure.MeasureError):
        measure.step_segments({"band": 0, "cc": 0, "cf": 5, "ct": 3})
    with pytest.raises(measure.MeasureError):
        measure.coarse_lsbs([("base", {"cc": 6}), ("cc_next", {"cc": 3})])
    assert codes["base"] == codes["base_end"] == {"band": 0, "cc": 4685, "cf": 38, "ct": 18}
    # CT goes to full range before 0, which selects the fewest units at once
    assert [label for label, _ in segments][1:3] == ["ct_full", "ct0"]
    for wrong in ({"cc": 8192}, {"cf": -1}, {"ct": 33}, {"ct": 1.5}, {"cc": True}):
        with pytest.raises(measure.MeasureError):
            measure.step_segments(dict({"band": 0, "cc": 10, "cf": 5, "ct": 3}, **wrong))


def segment_edges(frequencies, starts, drift=0.0):
    """Rising edges of a run whose frequency takes each segment's value from
    one period after the segment starts, with a linear drift in Hz/s."""
    edges, time, index = [], 0.0, 0
    ends = list(starts[1:]) + [starts[-1] + starts[1] - starts[0]]
    while index < len(frequencies):
        frequency = frequencies[index] + drift * time
        time += 1 / frequency
        if time >= ends[index]:
            index += 1
            continue
        edges.append(time)
    return np.array(edges)


def test_segment_frequencies_known_answer():
    frequencies = [3.2e6, 3.1e6, 3.3e6]
    starts = [0.0, 3e-6, 6e-6]
    found = measure.segment_frequencies(segment_edges(frequencies, starts), starts, settle=1, count=2)
    assert [value for _, value, _ in found] == pytest.approx(frequencies, rel=1e-3)
    assert all(error < 1e-3 * value for _, value, error in found)
    assert found[0][0] < starts[1] < found[1][0] < starts[2] < found[2][0]
    # a segment too short for its periods fails
    with pytest.raises(measure.MeasureError):
        measure.segment_frequencies(segment_edges(frequencies, starts), starts, settle=1, count=12)
    with pytest.raises(measure.MeasureError):
        measure.segment_frequencies([1e-7, 2e-7, np.nan], starts, 1, 2)
    with pytest.raises(measure.MeasureError):
        measure.segment_frequencies(segment_edges(frequencies, starts), [0.0], 1, 2)


def step_run(changes, base=3.2e6, drift=0.0, length=4e-6, jitter=0.0):
    """A code-step run; jitter moves the edges by +-jitter in turn."""
    labels = list(measure.SEGMENT_LABELS)
    frequencies = [base + changes.get(label, 0.0) for label in labels]
    starts = [index * length for index in range(len(labels))]
    edges = segment_edges(frequencies, starts, drift=drift)
    edges = edges + jitter * (-1.0) ** np.arange(edges.size)
    return labels, measure.segment_frequencies(edges, starts, settle=2, count=3)


CHANGES = {"ct0": -300.0, "ct_full": 300.0, "cf0": -3150.0, "cf_full": 3150.0, "cc_next": -420.0}


def test_step_rows_known_answer():
    labels, segments = step_run(CHANGES)
    rows = measure.step_rows(labels, segments)
    # finer span 600 Hz over a fine step of 6300 / 63 = 100 Hz, fine span
    # 6300 Hz over a coarse step of 420 Hz
    assert rows["finer_overlap_bits"] == pytest.approx(math.log2(6.0), abs=0.01)
    assert rows["fine_overlap_bits"] == pytest.approx(math.log2(15.0), abs=0.01)
    assert rows["fine_step_hz"] == pytest.approx(100.0, rel=0.01)
    assert rows["finer_step_pct"] == pytest.approx(100 * 600 / 32 / 3.2e6, rel=0.01)
    assert rows["coarse_step_hz"] == pytest.approx(420, rel=0.01)
    # a coarse change over a bit of four LSBs is a quarter of it a LSB
    four = measure.step_rows(*step_run(dict(CHANGES, cc_next=-1680.0)), coarse_lsbs=4)
    assert four["coarse_step_hz"] == pytest.approx(420, rel=0.01)
    assert four["fine_overlap_bits"] == pytest.approx(math.log2(15.0), abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.step_rows(*step_run(CHANGES), coarse_lsbs=0)


def test_step_rows_take_out_a_linear_drift():
    still = measure.step_rows(*step_run(CHANGES))
    drifting = measure.step_rows(*step_run(CHANGES, drift=2e7))  # 640 Hz over the run
    assert drifting["drift_hz_per_s"] == pytest.approx(2e7, rel=0.05)
    assert drifting["finer_overlap_bits"] == pytest.approx(still["finer_overlap_bits"], abs=0.02)
    assert drifting["fine_overlap_bits"] == pytest.approx(still["fine_overlap_bits"], abs=0.02)


def test_step_rows_follow_the_sign_free_span_and_both_orders():
    swapped = dict(CHANGES, ct0=300.0, ct_full=-300.0, cf0=3150.0, cf_full=-3150.0, cc_next=420.0)
    assert measure.step_rows(*step_run(swapped))["finer_overlap_bits"] == pytest.approx(
        math.log2(6.0), abs=0.01)
    doubled = dict(CHANGES, cf0=-6300.0, cf_full=6300.0)
    rows = measure.step_rows(*step_run(doubled))
    assert rows["finer_overlap_bits"] == pytest.approx(math.log2(3.0), abs=0.01)
    assert rows["fine_overlap_bits"] == pytest.approx(math.log2(30.0), abs=0.01)


def test_step_rows_refuse_unresolved_and_incomplete_runs():
    # 0.3 ps of edge noise is about 3 Hz a period at 3.2 MHz: a 600 Hz span
    # stands, a 4 Hz one does not
    assert measure.step_rows(*step_run(CHANGES, jitter=0.3e-12))["finer_overlap_bits"] == \
        pytest.approx(math.log2(6.0), abs=0.05)
    with pytest.raises(measure.MeasureError):
        measure.step_rows(*step_run(dict(CHANGES, ct0=-2.0, ct_full=2.0), jitter=0.3e-12))
    with pytest.raises(measure.MeasureError):
        measure.step_rows(*step_run(dict(CHANGES, cc_next=1.0), jitter=0.3e-12))
    labels, segments = step_run(CHANGES)
    with pytest.raises(measure.MeasureError):
        measure.step_rows(labels[:-1], segments[:-1])
    with pytest.raises(measure.MeasureError):
        measure.step_rows(labels, segments[:3] + [(segments[3][0], -1.0, 0.0)] + segments[4:])


def test_segment_code_include_switches_only_changed_bits():
    import osc
    segments = [c for _, c in measure.step_segments({"band": 0, "cc": 5, "cf": 32, "ct": 2})]
    starts = [index * 1e-6 for index in range(len(segments))]
    text = osc.segment_code_include(segments, starts, 0.7)
    sources = {line.split()[1]: " ".join(line.split()[3:]) for line in text.splitlines()
               if line.startswith("V") and not line.startswith("Vlatch")}
    assert len(sources) == 1 + 13 + 6 + 32
    # ccb2 stays selected throughout; ctb31 is asked for only in the CT-full segment
    assert sources["ccb2"] == "0" and sources["ccb12"] == "0.7"
    assert "ctb31" not in sources
    assert sources["qctb31"] == ("PWL(0 0.7 1.000000e-06 0.7 1.000100e-06 0 2.000000e-06 0 "
                                 "2.000100e-06 0.7 3.000000e-06 0.7 3.000100e-06 0.7 "
                                 "4.000000e-06 0.7 4.000100e-06 0.7 5.000000e-06 0.7 "
                                 "5.000100e-06 0.7 6.000000e-06 0.7 6.000100e-06 0.7)")
    # CC 5 to 4 deselects bit 0 in the coarse segment alone
    assert sources["qccb0"].startswith("PWL(0 0 ") and \
        sources["qccb0"].endswith("5.000100e-06 0 6.000000e-06 0 6.000100e-06 0.7)")
    # every changing bit reaches its input through the latch clocked by the reset
    lines = text.splitlines()
    assert "Sctb31   qctb31   ctb31    latch_open 0 code_latch" in lines
    assert "Sccb0    qccb0    ccb0     latch_open 0 code_latch" in lines
    assert not any(line.startswith("Sccb2") for line in lines)
    assert "Blatch   latch_open 0 V = max(v(xdut.xpulse.rst), v(latch_init))" in lines
    assert osc.LATCH_MODEL in lines
    with pytest.raises(measure.MeasureError):
        osc.segment_code_include(segments, starts[:-1], 0.7)
    with pytest.raises(measure.MeasureError):
        osc.segment_code_include(segments, [-1e-9] + starts[1:], 0.7)
    with pytest.raises(measure.MeasureError):
        osc.segment_code_include(segments, starts[:2] + [starts[1] + 50e-12] + starts[3:], 0.7)
    # a first segment that starts late holds its code from the start of the run
    late = osc.segment_code_include(segments, [0.5e-6] + starts[1:], 0.7)
    assert late == text
    with pytest.raises(measure.MeasureError):
        osc.segment_code_include([dict(c, band=1) if i == 3 else c for i, c in enumerate(segments)],
                                 starts, 0.7)
