# ----------------------------------------------------------------------------
# test_relock_fault.py  noiseless relock against an inverted CT search
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import sim  # noqa: E402

FIT_TT = ROOT / "model" / "fits" / "tt"
PATCH  = ROOT / "tests" / "faults" / "relock_search_inverted.patch"
SHORT  = {"FINER_RUNS": 0, "FLIPS": 4, "DECISIONS": 200}


def copy_design(folder):
    for part in ("rtl", "model", "benches"):
        shutil.copytree(ROOT / part, folder / part,
                        ignore=shutil.ignore_patterns("fits", "__pycache__", "*.py", "*.sp"))
    return folder


def relock_figures(folder, work):
    sources = [folder / "model" / path.name for path in sim.MODEL]
    sources += sorted((folder / "rtl").glob("*.sv"))
    sources += [folder / "benches" / "model_loop_tb.sv"]
    text = sim.compile_and_run(sources, "model_loop_tb", FIT_TT, work, SHORT)
    return sim.figures(text)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    base = tmp_path_factory.mktemp("relock")
    design = copy_design(base / "design")
    planted = copy_design(base / "planted")
    applied = subprocess.run(["patch", "-p1", "-d", str(planted), "-i", str(PATCH)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return relock_figures(design, base / "run_design"), relock_figures(planted, base / "run_planted")


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug:")


def test_noiseless_relock_meets_budget(figures):
    design, _ = figures
    assert 1 <= design["relock_finer_noiseless_cycles"] <= 10
    assert 1 <= design["relock_coarse_noiseless_cycles"] <= 32


def test_inverted_search_fails_noiseless_relock(figures):
    design, planted = figures
    assert planted["relock_finer_noiseless_cycles"] > 10
    assert planted["relock_finer_noiseless_cycles"] > design["relock_finer_noiseless_cycles"]
