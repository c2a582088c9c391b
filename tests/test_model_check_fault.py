# ----------------------------------------------------------------------------
# test_model_check_fault.py  the model's decision check near the flip
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import sim  # noqa: E402

FIT_TT = ROOT / "model" / "fits" / "tt"
PATCH  = ROOT / "tests" / "faults" / "model_noise_not_applied.patch"


def hold_run(folder, work):
    """Tracker held at the flip of the tt fit with the fit's noise, 300 decisions."""
    parameters = fit.load(FIT_TT)
    codes, flip = fit.centred_codes(parameters, parameters["lock_codes"])
    sources = [folder / "model" / path.name for path in sim.MODEL]
    sources += [ROOT / "rtl" / "tracker.sv", ROOT / "rtl" / "lock_detect.sv",
                folder / "model" / "hold_tb.sv"]
    return sim.compile_and_run(sources, "hold_tb", FIT_TT, work,
                               {"CT_START": flip, "DECISIONS": 300, "SEED": 3,
                                "BAND": codes["band"], "CC": codes["cc"], "CF": codes["cf"]})


def copy_model(folder):
    shutil.copytree(ROOT / "model", folder / "model",
                    ignore=shutil.ignore_patterns("fits", "__pycache__", "*.py"))
    return folder


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug:")


def test_noisy_decisions_pass_the_check(tmp_path):
    text = hold_run(copy_model(tmp_path / "design"), tmp_path / "run")
    assert "decisions = 300" in text


def test_noise_left_out_of_the_ramp_is_caught(tmp_path):
    planted = copy_model(tmp_path / "planted")
    applied = subprocess.run(["patch", "-p1", "-d", str(planted), "-i", str(PATCH)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    with pytest.raises(sim.SimError, match="EARLY"):
        hold_run(planted, tmp_path / "run")
