# ----------------------------------------------------------------------------
# test_loop_model.py  settling run of bench loop on the tt fit
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import loop_measure as lm  # noqa: E402

CODES = {"band": 0, "cc": 343, "cf": 33}


@pytest.fixture(autouse=True)
def tools():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


def settle(tmp_path, offset, **change):
    setup = {"corner": "tt", "dir": tmp_path}
    log = []
    if not change:
        return loop.model_settling(setup, CODES, offset, log), log
    fit = loop.agree.fitting.load(loop.agree.FITS / "tt")
    placed, flip = loop.agree.fitting.centred_codes(fit, CODES)
    parameters = {"CT_START": flip + offset, "BAND": 0, "CC": placed["cc"], "CF": placed["cf"],
                  "R_UNITS": 6, "Q_UNITS": 5, "MAX_CYCLES": 96}
    parameters.update(change)
    sources = loop.agree.sim.MODEL + [ROOT / "rtl" / "tracker.sv", ROOT / "rtl" / "lock_detect.sv",
                                      ROOT / "benches" / "loop_fine_step.sv", loop.MODEL_TB]
    text = loop.agree.sim.compile_and_run(sources, "loop_model_tb", loop.agree.FITS / "tt",
                                          tmp_path, parameters)
    records = lm.model_cycles(text)
    return lm.settled_lock(records, loop.WINDOW, loop.N_DIVIDE), records


@pytest.mark.parametrize("offset", [4, -4])
def test_model_settles_from_either_side(tmp_path, offset):
    result, log = settle(tmp_path, offset)
    assert result["locked"] == 1 and result["cf_steps"] == 0
    assert result["ct_final_low"] <= result["flip_ct"] <= result["ct_final_high"] + 1
    # Four steps of two REF cycles, then a full window of decisions, two
    # REF cycles each, before the detector can declare
    window = loop.agree.fitting.load(loop.agree.FITS / "tt")["lock_window"]
    assert result["lock_cycle"] <= 14 + 2 * window and "model from" in log[-1]


def test_fine_step_acts_at_the_end_of_the_finer_range(tmp_path):
    # Three fine LSBs above the centred code put the flip below CT = 0 at the
    # tt fit (two put it at 5), so the tracker runs into CT = 0 and CF must
    # step down once, with CT moved back up by R.
    fit = loop.agree.fitting.load(loop.agree.FITS / "tt")
    placed, _ = loop.agree.fitting.centred_codes(fit, CODES)
    assert loop.agree.fitting.flip_code(fit, dict(placed, cf=placed["cf"] + 2)) == 5
    result, records = settle(tmp_path, 0, CF=placed["cf"] + 3, CT_START=2)
    assert result["cf_steps"] == 1 and records[-1]["cf"] == placed["cf"] + 2
    assert max(record["ct"] for record in records[3:]) == 6
    assert result["locked"] == 1 and result["stuck"] == 0


def test_fine_step_is_stuck_at_the_end_of_both_ranges(tmp_path):
    # Twice the coarse code is far too fast, and CF is already at 0
    result, _ = settle(tmp_path, 0, CC=2 * CODES["cc"], CF=0, CT_START=0)
    assert result["stuck"] == 1 and result["locked"] == 0
