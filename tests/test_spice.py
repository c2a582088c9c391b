# ----------------------------------------------------------------------------
# test_spice.py  rail check and joined runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spice  # noqa: E402


def test_extremes_known_values():
    table = {"x": np.array([0.01, 0.3, -0.02]), "vreg": np.array([0.45, 0.44, 0.46])}
    extremes = spice.check_rails(table, ["x", "vreg"], 0.0, 0.45)
    assert extremes["x"] == pytest.approx((-0.02, 0.3))
    assert extremes["vreg"] == pytest.approx((0.44, 0.46))


def test_node_above_rail_fails():
    table = {"x": np.array([0.0, 0.2, 0.9])}
    with pytest.raises(spice.SimulationError):
        spice.check_rails(table, ["x"], 0.0, 0.45)


def test_node_below_rail_fails():
    table = {"x": np.array([0.0, -34.0, 0.1])}
    with pytest.raises(spice.SimulationError):
        spice.check_rails(table, ["x"], 0.0, 0.45)


def test_missing_or_garbled_waveform_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_rails({"x": np.array([0.1])}, ["vreg"], 0.0, 0.45)
    with pytest.raises(spice.SimulationError):
        spice.check_rails({"x": np.array([0.1, np.nan])}, ["x"], 0.0, 0.45)
    with pytest.raises(spice.SimulationError):
        spice.check_rails({"x": np.array([])}, ["x"], 0.0, 0.45)


def test_joined_runs_keep_time_order_and_values():
    first = {"time": np.array([0.0, 1e-9, 2e-9]), "x": np.array([0.0, 0.1, 0.2])}
    second = {"time": np.array([0.0, 0.5e-9, 1e-9]), "x": np.array([0.2, 0.3, 0.4])}
    table = spice.joined(first, second, 2e-9, ["x"])
    assert np.allclose(table["time"], [0.0, 1e-9, 2e-9, 2.5e-9, 3e-9])
    assert np.allclose(table["x"], [0.0, 0.1, 0.2, 0.3, 0.4])
    swapped = spice.joined(second, first, 1e-9, ["x"])
    assert np.allclose(swapped["x"], [0.2, 0.3, 0.4, 0.1, 0.2])
    assert np.allclose(swapped["time"], [0.0, 0.5e-9, 1e-9, 2e-9, 3e-9])


def test_joined_runs_refuse_a_gap_or_a_missing_waveform():
    first = {"time": np.array([0.0, 1e-9, 2e-9]), "x": np.array([0.0, 0.1, 0.2])}
    second = {"time": np.array([0.0, 0.5e-9]), "x": np.array([0.2, 0.3])}
    with pytest.raises(spice.SimulationError):
        spice.joined(first, second, 3e-9, ["x"])
    with pytest.raises(spice.SimulationError):
        spice.joined(first, {"time": second["time"]}, 2e-9, ["x"])
    with pytest.raises(spice.SimulationError):
        spice.joined(first, {"time": np.array([0.0]), "x": np.array([0.2])}, 2e-9, ["x"])
    with pytest.raises(spice.SimulationError):
        spice.joined({"x": first["x"]}, second, 2e-9, ["x"])
