# ----------------------------------------------------------------------------
# test_run_cost.py  rusage figures and period drift
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import run_cost  # noqa: E402

LOG = """
Total iterations = 9100
Transient iterations = 6000
Transient timepoints = 1300
Accepted timepoints = 1000
Rejected timepoints = 200
Total analysis time (seconds) = 40.5
Transient analysis time (seconds) = 30.25
"""


def test_rusage_known_answer():
    figures = run_cost.parse_rusage(LOG)
    assert figures == {"iterations": 6000, "accepted": 1000, "rejected": 200, "tran_s": 30.25}
    cost = run_cost.per_cycle(figures, cycles=4, cpu_s=60.0)
    assert cost["accepted_per_cycle"] == pytest.approx(250)
    assert cost["rejected_per_cycle"] == pytest.approx(50)
    assert cost["iterations_per_step"] == pytest.approx(5.0)
    assert cost["cpu_per_cycle_s"] == pytest.approx(15.0)


def test_last_analysis_is_read():
    figures = run_cost.parse_rusage(LOG.replace("Accepted timepoints = 1000",
                                                "Accepted timepoints = 10\nAccepted timepoints = 1000"))
    assert figures["accepted"] == 1000


def test_combine_adds_runs():
    one = ({"iterations": 600, "accepted": 100, "rejected": 20, "tran_s": 1}, 2, 10.0)
    two = ({"iterations": 400, "accepted": 300, "rejected": 80, "tran_s": 1}, 6, 30.0)
    cost = run_cost.combine([one, two])
    assert cost["accepted_per_cycle"] == pytest.approx(50)
    assert cost["cpu_per_cycle_s"] == pytest.approx(5.0)
    assert cost["iterations_per_step"] == pytest.approx(1000 / 500)


def test_missing_or_garbled_rusage_fails():
    with pytest.raises(run_cost.CostError):
        run_cost.parse_rusage(LOG.replace("Rejected timepoints = 200\n", ""))
    with pytest.raises(run_cost.CostError):
        run_cost.parse_rusage(LOG.replace("= 1000", "= 1.0.0"))
    with pytest.raises(run_cost.CostError):
        run_cost.parse_rusage(LOG.replace("= 1000", "= 0"))
    with pytest.raises(run_cost.CostError):
        run_cost.per_cycle(run_cost.parse_rusage(LOG), cycles=0, cpu_s=1.0)
    with pytest.raises(run_cost.CostError):
        run_cost.combine([])


def test_drift_known_answer_and_sign():
    # Period 300 ns rising by 3 ps a cycle; REF period of 10 cycles; unit 30 ps
    periods = 300e-9 + 3e-12 * np.arange(40)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    drift = run_cost.drift_units_per_ref(edges, 30e-12, 3e-6)
    assert drift == pytest.approx(3e-12 * 10 / 30e-12, rel=1e-3)
    falling = np.concatenate([[0.0], np.cumsum(periods[::-1])])
    assert run_cost.drift_units_per_ref(falling, 30e-12, 3e-6) == pytest.approx(-drift, rel=1e-3)


def test_drift_from_two_periods():
    # 300 ns then 300.003 ns: 3 ps a cycle, ten cycles a REF period, unit 30 ps
    edges = [0.0, 300e-9, 600.003e-9]
    assert run_cost.drift_units_per_ref(edges, 30e-12, 3e-6) == pytest.approx(1.0, rel=2e-2)
    assert run_cost.drift_units_per_ref([0.0, 300.003e-9, 600.003e-9], 30e-12, 3e-6) == pytest.approx(-1.0, rel=2e-2)


def test_drift_of_a_steady_run_is_zero():
    edges = np.arange(30) * 312.5e-9
    assert abs(run_cost.drift_units_per_ref(edges, 40e-12, 3.125e-6)) < 1e-6


def test_drift_bad_input_fails():
    with pytest.raises(run_cost.CostError):
        run_cost.drift_units_per_ref([0.0, 1.0], 1e-12, 1e-6)
    with pytest.raises(run_cost.CostError):
        run_cost.drift_units_per_ref([0.0, 2.0, 1.0, 3.0], 1e-12, 1e-6)
    with pytest.raises(run_cost.CostError):
        run_cost.drift_units_per_ref([0.0, 1.0, 2.0, np.nan], 1e-12, 1e-6)
    with pytest.raises(run_cost.CostError):
        run_cost.drift_units_per_ref(np.arange(6.0), 0.0, 1e-6)


NGSPICE_45 = """
Transient iterations = 10134
Transient timepoints = 5068
Accepted timepoints = 5068
Rejected timepoints = 12
Total analysis time (seconds) = 0.0391901
Transient analysis time = 0.0390159
Transient iterations for the last time point = 0
"""


def test_rusage_as_ngspice_45_prints_it():
    figures = run_cost.parse_rusage(NGSPICE_45)
    assert figures == {"iterations": 10134, "accepted": 5068, "rejected": 12, "tran_s": 0.0390159}


def test_steps_of_runs_without_oscillator():
    one = {"iterations": 600, "accepted": 100, "rejected": 20, "tran_s": 1}
    two = {"iterations": 400, "accepted": 300, "rejected": 80, "tran_s": 1}
    counted = run_cost.steps([one, two])
    assert counted == {"accepted_steps": 400, "rejected_steps": 100, "iterations_per_step": 2.0}
    with pytest.raises(run_cost.CostError):
        run_cost.steps([])


def test_worst_drift_keeps_sign_in_both_orders():
    assert run_cost.worst_drift([0.01, -0.04]) == pytest.approx(-0.04)
    assert run_cost.worst_drift([-0.04, 0.01]) == pytest.approx(-0.04)
    assert run_cost.worst_drift([0.03, -0.02]) == pytest.approx(0.03)
    with pytest.raises(run_cost.CostError):
        run_cost.worst_drift([])
    with pytest.raises(run_cost.CostError):
        run_cost.worst_drift([0.01, float("nan")])


def test_drift_of_chosen_periods_takes_codes_out():
    # Period 300 ns rising 3 ps a cycle, unit 30 ps, REF of 10 cycles
    middles = 300e-9 * np.arange(40)
    periods = 300e-9 + 3e-12 * np.arange(40)
    drift = run_cost.drift_of_periods(middles, periods, 30e-12, 3e-6)
    assert drift == pytest.approx(1.0, rel=1e-3)
    assert run_cost.drift_of_periods(middles, periods[::-1], 30e-12, 3e-6) == pytest.approx(-1.0, rel=1e-3)

    # A code rising one unit every 20 cycles that exactly explains a falling period
    codes = np.floor(np.arange(40) / 20.0)
    stepped = 300e-9 - 30e-12 * codes
    assert abs(run_cost.drift_of_periods(middles, stepped, 30e-12, 3e-6, codes)) < 1e-6
    assert run_cost.drift_of_periods(middles, stepped, 30e-12, 3e-6) < -0.1


def test_drift_of_periods_bad_input_fails():
    with pytest.raises(run_cost.CostError):
        run_cost.drift_of_periods([0.0, 1.0], [1.0, 1.0], 1e-12, 1e-6)
    with pytest.raises(run_cost.CostError):
        run_cost.drift_of_periods([0.0, 1.0, 2.0], [1.0, -1.0, 1.0], 1e-12, 1e-6)
    with pytest.raises(run_cost.CostError):
        run_cost.drift_of_periods([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1e-12, 1e-6, codes=[0, 1])
    with pytest.raises(run_cost.CostError):
        run_cost.drift_of_periods([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], float("nan"), 1e-6)
