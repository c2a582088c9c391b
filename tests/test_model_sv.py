# ----------------------------------------------------------------------------
# test_model_sv.py  Icarus runs of the model at the committed tt fit
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import sim  # noqa: E402

FIT_TT = ROOT / "model" / "fits" / "tt"
CHECK  = sim.MODEL + [ROOT / "model" / "check_tb.sv"]


@pytest.fixture(scope="module")
def corner():
    parameters = fit.load(FIT_TT)
    return parameters, fit.flip_code(parameters, parameters["lock_codes"])


def run_check(tmp_path, flip, fast_offset=0, bias=0.0):
    text = sim.compile_and_run(CHECK, "check_tb", FIT_TT, tmp_path,
                               {"CT_SLOW": flip - 1, "CT_FAST": flip + fast_offset,
                                "TRIAL_BIAS": "%g" % bias})
    return sim.figures(text)


def test_decisions_and_period(tmp_path, corner):
    parameters, flip = corner
    found = run_check(tmp_path, flip)
    assert found["check_failures"] == 0
    assert found["decisions_checked"] >= 4
    expected = fit.period(parameters, dict(parameters["lock_codes"], ct=flip - 1))
    assert found["free_period_ns"] == pytest.approx(expected * 1e9, rel=1e-6)
    assert (found["inject_fast_early"], found["inject_slow_early"]) == (1, 0)
    assert (found["trial_fast_early"], found["trial_slow_early"]) == (1, 0)


@pytest.mark.parametrize("leakage", [0.5, -0.25])
def test_leakage_drift_scales_charging_current_only(tmp_path, corner, leakage):
    parameters, flip = corner
    text = sim.compile_and_run(CHECK, "check_tb", FIT_TT, tmp_path,
                               {"CT_SLOW": flip - 1, "CT_FAST": flip,
                                "LEAKAGE_DRIFT": "%g" % leakage})
    found = sim.figures(text)
    codes = dict(parameters["lock_codes"], ct=flip - 1)
    current = fit.net_current(parameters, codes) * (1 + leakage)
    expected = parameters["q_band_c"][codes["band"]] / current + parameters["t_d_s"]
    assert found["free_period_ns"] == pytest.approx(expected * 1e9, rel=1e-6)
    # the delay is not scaled, so a whole-period scaling would miss
    assert found["free_period_ns"] != pytest.approx(fit.period(parameters, codes) / (1 + leakage) * 1e9,
                                                    rel=1e-4)


def test_trial_bias_reads_slow(tmp_path, corner):
    _, flip = corner
    # 1e-3 of a group is about 30 finer units, so eight units above the flip
    # still read slow in a trial and fast with injection
    found = run_check(tmp_path, flip, fast_offset=8, bias=1e-3)
    assert found["check_failures"] == 0
    assert found["inject_fast_early"] == 1
    assert found["trial_fast_early"] == 0


def test_step_response_moves_toward_flip(tmp_path, corner):
    response = sim.step_response(FIT_TT, tmp_path, offset=4, ref_cycles=10)
    cts = [cycle["ct"] for cycle in response["cycles"]]
    assert cts[0] == response["flip_ct"] + 4
    assert all(later <= earlier for earlier, later in zip(cts, cts[1:]))
    assert cts[-1] < cts[0]
    frequencies = [cycle["f_hz"] for cycle in response["cycles"]]
    assert frequencies[-1] < frequencies[0]
    down = sim.step_response(FIT_TT, tmp_path / "down", offset=-4, ref_cycles=10)
    assert down["cycles"][-1]["ct"] > down["cycles"][0]["ct"]


def test_hold_case_counts(tmp_path):
    found = sim.hold_case(FIT_TT, tmp_path, decisions=100, d=1, jitter_s=0.0)
    # without noise the tracker dithers by one code and never loses lock
    assert found["losses"] == 0
    assert found["ct_high"] - found["ct_low"] <= 2
    assert found["longest_run"] <= 2


def test_missing_fit_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.compile_and_run(CHECK, "check_tb", tmp_path, tmp_path)


def test_assertion_message_fails(tmp_path):
    bench = tmp_path / "bad_tb.sv"
    bench.write_text("module bad_tb; initial begin $error(\"broken\"); $finish; end endmodule\n")
    with pytest.raises(sim.SimError):
        sim.compile_and_run([bench], "bad_tb", FIT_TT, tmp_path / "run")
