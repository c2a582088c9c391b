# ----------------------------------------------------------------------------
# test_lock_window.py  relocks from outside the lock band at the tt fit
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import sim  # noqa: E402

FIT_TT = ROOT / "model" / "fits" / "tt"
SHORT  = {"FINER_RUNS": 3, "FLIPS": 2, "DECISIONS": 2000}


def run(tmp_path, window):
    """Model testbench at the tt fit with the fit's lock window replaced."""
    fit = tmp_path / "fit"
    fit.mkdir()
    text = (FIT_TT / "daplo_fit.svh").read_text()
    line = [row for row in text.splitlines() if row.startswith("`define DAPLO_FIT_LOCK_WINDOW")]
    assert len(line) == 1
    (fit / "daplo_fit.svh").write_text(text.replace(line[0], "`define DAPLO_FIT_LOCK_WINDOW %d" % window))
    sources = sim.MODEL + sorted((ROOT / "rtl").glob("*.sv")) + [sim.LOOP_TB]
    return sim.figures(sim.compile_and_run(sources, "model_loop_tb", fit, tmp_path / "run", SHORT))


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    window = sim.fitting.load(FIT_TT)["lock_window"]
    return window, run(tmp_path_factory.mktemp("fitted"), window)


def test_fit_sets_a_window_at_tt(fitted):
    window, _ = fitted
    assert window >= 8


def test_relock_from_outside_the_band_is_not_declared_early(fitted):
    _, figures = fitted
    # every finer relock starts outside the band, and none is declared
    # locked before the code enters it
    assert figures["relock_finer_band_cases"] == SHORT["FINER_RUNS"]
    assert figures["relock_declared_outside_cases"] == 0
    assert 0 < figures["relock_finer_band_cycles"] < 999
