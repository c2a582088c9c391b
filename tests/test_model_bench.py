# ----------------------------------------------------------------------------
# test_model_bench.py  checks of the model bench's fit arithmetic
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit           # noqa: E402
import model         # noqa: E402
import osc           # noqa: E402
import osc_measure   # noqa: E402

UNITS = {"i_lsb": 1e-9, "r_fine": 16.0, "r_finer": 8.0,
         "rho_coarse": 1e-3, "rho_fine": 2e-3, "rho_finer": -4e-3}
CHARGE_LSB_S = 50e-15 / 1e-9      # 50 fC over a 1 nA LSB
DELAY = 5e-9


class FakeBench:
    """The parts of osc.Bench that the tuning reads, on osc's own unit count."""

    def __init__(self, units=UNITS, bands=(0,)):
        self.units = dict(units)
        self.fits = {band: (CHARGE_LSB_S * (2.0 if band else 1.0), DELAY) for band in bands}
        self.cscale = 1.0
        self.v_trip = 0.16

    def model(self, codes):
        charge, delay = self.fits[codes["band"]]
        return osc_measure.model_frequency(osc.code_units(codes, self.units), charge, delay)


def test_tuning_matches_osc_count():
    bench = FakeBench()
    tune = model.tuning(bench)
    record = {"q_band_c": tune["q_band_c"], "t_d_s": tune["t_d_s"], "vreg_v": 0.45,
              "vreg_sens_per_v": 0.0, "coarse_bit_a": tune["coarse_bit_a"],
              "fine_lsb_a": tune["fine_lsb_a"], "finer_unit_a": tune["finer_unit_a"],
              "off_a": tune["off_a"]}
    # the model's period equals bench osc's at several codes
    for codes in ({"band": 0, "cc": 345, "cf": 38, "ct": 19}, {"band": 0, "cc": 70, "cf": 0, "ct": 32},
                  dict(tune["codes"])):
        assert fit.period(record, codes) == pytest.approx(1 / bench.model(codes), rel=1e-12)
    assert tune["coarse_bit_a"][12] == pytest.approx(4096e-9 * 1.001, rel=1e-12)
    assert tune["fine_lsb_a"] == pytest.approx(1e-9 / 16 * 1.002, rel=1e-12)
    assert tune["finer_unit_a"] == pytest.approx(1e-9 / 128 * 0.996, rel=1e-12)
    assert tune["q_band_c"][0] == pytest.approx(50e-15, rel=1e-12)
    # band 1 not fitted: band capacitor at V_trip added
    assert tune["q_band_c"][1] == pytest.approx(50e-15 + osc.BAND_CAP * 0.16, rel=1e-12)
    assert abs(1 / fit.period(record, tune["codes"]) / model.LOCK_HZ - 1) < 1e-3


def test_tuning_fitted_band_kept():
    tune = model.tuning(FakeBench(bands=(0, 1)))
    assert tune["q_band_c"][1] == pytest.approx(100e-15, rel=1e-12)


@pytest.mark.parametrize("key, value", [("i_lsb", None), ("r_fine", float("nan")),
                                        ("r_finer", 0.5), ("rho_coarse", "x")])
def test_tuning_garbled_units(key, value):
    units = dict(UNITS)
    units[key] = value
    with pytest.raises(osc_measure.MeasureError):
        model.tuning(FakeBench(units=units))


def test_code_include_active_low():
    text = model.code_include({"band": 1, "cc": 5, "cf": 2, "ct": 3}, "0.7")
    levels = {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("V")}
    assert levels["band"] == "0.7"
    assert [levels["ccb%d" % k] for k in range(4)] == ["0", "0.7", "0", "0.7"]
    assert [levels["cfb%d" % k] for k in range(3)] == ["0.7", "0", "0.7"]
    assert [levels["ctb%d" % k] for k in range(4)] == ["0", "0", "0", "0.7"]
    with pytest.raises(osc_measure.MeasureError):
        model.code_include({"band": 0, "cc": 9000, "cf": 0, "ct": 0}, "0.7")


def test_finer_period_step_of_the_model():
    bench = FakeBench(units=dict(UNITS, rho_coarse=0.0, rho_fine=0.0, rho_finer=0.0))
    codes = {"band": 0, "cc": 300, "cf": 32, "ct": 16}
    units = 300 + 32 / 16 + 16 / 128
    # T = Q / units + t_d, so one finer unit (1/128 LSB) moves it by Q / units^2 / 128
    expected = CHARGE_LSB_S / units ** 2 / 128
    assert osc.finer_period_step(bench.model, codes) == pytest.approx(expected, rel=1e-3)
    top = dict(codes, ct=32)
    assert osc.finer_period_step(bench.model, top) == pytest.approx(
        CHARGE_LSB_S / (300 + 32 / 16 + 32 / 128) ** 2 / 128, rel=1e-2)


# ----------------------------------------------------------------------------
# Comparator noise
# ----------------------------------------------------------------------------

NOISE_LOG = """Circuit: * comparator noise at its trip bias
op_node = 2.231555e-01
gain_low = 1.626163e+03
No. of Data Rows : 141
onoise_total = 2.827292e-01
"""


def test_read_noise_known_answer():
    found = model.read_noise(NOISE_LOG, 0.45)
    # 0.2827 V at the second stage over a gain of 1626
    assert found["noise_v"] == pytest.approx(173.86e-6, rel=1e-4)
    assert found["gain"] == pytest.approx(1626.163)
    # twice the output noise gives twice the input noise
    doubled = NOISE_LOG.replace("2.827292e-01", "5.654584e-01")
    assert model.read_noise(doubled, 0.45)["noise_v"] == pytest.approx(2 * found["noise_v"], rel=1e-9)


@pytest.mark.parametrize("change", [
    ("onoise_total = 2.827292e-01\n", ""),
    ("gain_low = 1.626163e+03\n", ""),
    ("op_node = 2.231555e-01", "op_node = 4.49e-01"),
    ("op_node = 2.231555e-01", "op_node = 1.0e-03"),
    ("gain_low = 1.626163e+03", "gain_low = 5.0e-01"),
    ("onoise_total = 2.827292e-01", "onoise_total = 2.827292e-01\nonoise_total = 1.0e-01"),
    ("onoise_total = 2.827292e-01", "onoise_total = nan"),
])
def test_read_noise_garbled_fails(change):
    with pytest.raises(osc_measure.MeasureError):
        model.read_noise(NOISE_LOG.replace(*change), 0.45)


def test_noise_decks_bias_and_solver():
    sweep, noise = model.noise_decks("* header", "cells.spice", 0.16249)
    assert "vx x 0 dc 0.1624900 ac 1" in noise
    assert "noise v(xcmp.x2) vx dec 20 1000 1e+10" in noise
    assert "klu" not in noise.lower()
    assert "dc vx 0.1564900 0.1684900 1e-05" in sweep
