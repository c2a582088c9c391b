# ----------------------------------------------------------------------------
# test_top_cost.py  window cost, held codes and window figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_measure as lm  # noqa: E402
import run_cost            # noqa: E402
import spice               # noqa: E402
import top_cost            # noqa: E402


def rusage(iterations, accepted, rejected, seconds):
    return ("Transient iterations = %d\nAccepted timepoints = %d\n"
            "Rejected timepoints = %d\nTransient analysis time = %g\n"
            % (iterations, accepted, rejected, seconds))


LOG = ("optran\n" + rusage(10, 5, 1, 0.5)
       + "cost mark: window start\n" + rusage(3000, 1000, 200, 40.0)
       + "cost mark: window stop\n" + rusage(9000, 3000, 800, 100.0)
       + "cost mark: end\n" + rusage(9300, 3100, 820, 103.0))


# Window cost

def test_window_cost_known_answer():
    start, stop, end = top_cost.window_rusage(LOG)
    assert start["accepted"] == 1000 and stop["accepted"] == 3000 and end["accepted"] == 3100
    cost = top_cost.window_cost(start, stop, cycles=20)
    assert cost["accepted_per_cycle"] == pytest.approx(100.0)
    assert cost["rejected_per_cycle"] == pytest.approx(30.0)
    assert cost["iterations_per_step"] == pytest.approx(6000 / 2600)
    assert cost["cpu_per_cycle_s"] == pytest.approx(3.0)


def test_window_figures_in_the_wrong_order_fail():
    start, stop, _ = top_cost.window_rusage(LOG)
    with pytest.raises(run_cost.CostError):
        top_cost.window_cost(stop, start, cycles=20)


def test_missing_or_garbled_marks_fail():
    with pytest.raises(run_cost.CostError):
        top_cost.window_rusage(LOG.replace("cost mark: window stop\n", ""))
    with pytest.raises(run_cost.CostError):
        top_cost.window_rusage(LOG.replace("Accepted timepoints = 3000", "Accepted timepoints = x"))
    # Marks out of order
    swapped = LOG.replace("cost mark: window start", "@").replace(
        "cost mark: window stop", "cost mark: window start").replace("@", "cost mark: window stop")
    with pytest.raises(run_cost.CostError):
        top_cost.window_rusage(swapped)


# Codes and runs

def levels(text):
    return {line.split()[1]: line.split()[3] for line in text.splitlines()
            if line.startswith("V")}


def test_held_codes_are_active_low_on_the_arrays():
    on = levels(top_cost.codes_include({"band": 1, "cc": 5, "cf": 2, "ct": 3}))
    assert [on["ctb%d" % bit] for bit in (0, 2, 3, 31)] == ["0", "0", "{vdd}", "{vdd}"]
    assert [on["ccb%d" % bit] for bit in (0, 1, 2, 12)] == ["0", "{vdd}", "0", "{vdd}"]
    assert [on["cfb%d" % bit] for bit in (0, 1, 5)] == ["{vdd}", "0", "{vdd}"]
    # N = 10 and the band are active high
    assert [on["n%d" % bit] for bit in range(4)] == ["0", "{vdd}", "0", "{vdd}"]
    assert on["band"] == "{vdd}"


def test_run_names_give_corner_and_finer_code():
    runs = top_cost.run_list("tt,ss_ct16,ff", top_cost.DEFAULT_CODES)
    assert [(name, corner, codes["ct"]) for name, corner, codes in runs] == [
        ("tt", "tt", 17), ("ss_ct16", "ss", 16), ("ff", "ff", 20)]
    assert runs[1][2]["cc"] == 4671
    with pytest.raises(spice.SimulationError):
        top_cost.run_list("ss", top_cost.DEFAULT_CODES)
    with pytest.raises(spice.SimulationError):
        top_cost.run_list("tt_ct40", top_cost.DEFAULT_CODES)
    with pytest.raises(spice.SimulationError):
        top_cost.run_list("sf", top_cost.DEFAULT_CODES)


def test_corner_from_the_specification():
    corner = top_cost.corner_settings("ss")
    assert corner["vdd"] == pytest.approx(0.665) and corner["temp"] == -20
    assert "cscale=1.2" in top_cost.header_text(corner)
    with pytest.raises(spice.SimulationError):
        top_cost.corner_settings("fs")


def test_window_lies_between_ref_edges():
    edges, start, stop = top_cost.window(1, 2)
    assert edges.size == 4 and start == edges[1] and stop == edges[3]
    assert stop - start == pytest.approx(2 / 320e3)
    with pytest.raises(spice.SimulationError):
        top_cost.window(1, 0)


# Window figures

def synthetic_run(resets_per_ref=10, t_ref=1e-6):
    """REF square wave, resets of PGB low for 10 ns, constant supply currents."""
    time = np.arange(0.0, 3.2 * t_ref, 0.5e-9)
    ref = np.where((time % t_ref) < t_ref / 2, 0.7, 0.0)
    ref[time < 0.5 * t_ref] = 0.0
    phase = (time % (t_ref / resets_per_ref)) / (t_ref / resets_per_ref)
    pgb = np.where((phase > 0.05) & (phase < 0.05 + 10e-9 * resets_per_ref / t_ref), 0.0, 0.45)
    table = {"time": time, "ref": ref, "pgb": pgb, "i_vdd": np.full_like(time, -400e-9)}
    blocks = {"xldo": {"cell": "ldo", "devices": 25, "terms": []},
              "xosc.xarray": {"cell": "leak_array", "devices": 437, "terms": []},
              "xdiv": {"cell": "divider", "devices": 186, "terms": []}}
    currents = {"xldo": np.full_like(time, 200e-9), "xosc.xarray": np.full_like(time, 150e-9),
                "xdiv": np.full_like(time, 50e-9)}
    return table, blocks, currents


def test_window_figures_known_answer():
    table, blocks, currents = synthetic_run()
    figures = top_cost.window_figures(table, currents, blocks, 0.7, 0.45, 1e-6, 3e-6)
    assert figures["resets_per_ref_min"] == 10 and figures["resets_per_ref_max"] == 10
    assert figures["free_period_ns"] == pytest.approx(100.0, abs=0.01)
    assert figures["analog_power_nw"] == pytest.approx(280.0)
    assert figures["power_regulator_nw"] == pytest.approx(140.0)
    assert figures["power_charging_nw"] == pytest.approx(105.0)
    assert figures["power_digital_nw"] == pytest.approx(35.0)
    assert figures["power_parts_error_pct"] == pytest.approx(0.0, abs=1e-9)
    currents["xdiv"] = 2 * currents["xdiv"]
    figures = top_cost.window_figures(table, currents, blocks, 0.7, 0.45, 1e-6, 3e-6)
    assert figures["power_parts_error_pct"] == pytest.approx(12.5)


def test_window_without_ref_edges_fails():
    table, blocks, currents = synthetic_run()
    table["ref"] = np.zeros_like(table["time"])
    with pytest.raises(lm.MeasureError):
        top_cost.window_figures(table, currents, blocks, 0.7, 0.45, 1e-6, 3e-6)
