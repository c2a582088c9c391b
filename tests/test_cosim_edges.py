# ----------------------------------------------------------------------------
# test_cosim_edges.py  one tracker clock per slow REF edge in d_cosim
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import loop_measure as lm  # noqa: E402

T_REF   = 3.125e-6
RELEASE = 2.0e-6
STOP    = 32e-6
COLUMNS = ["v(ref)", "v(rst_n)", "v(tick)", "ctn", "v(early_held)", "v(decision)",
           "v(decision_early)", "v(seld_held)"]


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail("%s is not installed" % tool)
    folder = tmp_path_factory.mktemp("cosim_edges")
    for name in ("cosim_edges.sp", "loop_cosim.inc"):
        shutil.copy(ROOT / "benches" / name, folder / name)
    codes = {"band": 0, "cc": 343, "cf": 33}
    (folder / "loop_start.inc").write_text(loop.start_include(codes, 20))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
    (folder / "loop_logic_params.svh").write_text(
        loop.logic_parameters(codes, 20, {"r": 6, "q": 5, "window": 0}))
    sources = [str(ROOT / "rtl" / "tracker.sv"), str(ROOT / "rtl" / "lock_detect.sv"),
               str(ROOT / "benches" / "loop_fine_step.sv"), str(ROOT / "benches" / "loop_logic.sv")]
    subprocess.run(["iverilog", "-g2012", "-I.", "-s", "loop_logic", "-o", "loop_logic.vvp"]
                   + sources, cwd=folder, check=True)
    result = subprocess.run(["ngspice", "-b", "cosim_edges.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    return lm.read_named_table(folder / "cosim_edges.txt", COLUMNS)


def ref_edges(table):
    edges = lm.crossings(table["time"], table["v(ref)"], 0.35)
    return edges[edges > RELEASE]


def test_one_tracker_clock_per_ref_edge(run):
    edges = ref_edges(run)
    assert edges.size == 9
    after = run["time"] > RELEASE
    assert lm.toggles(run["time"][after], run["v(tick)"][after], 0.35) == edges.size


def test_code_steps_every_second_ref_edge(run):
    edges = ref_edges(run)
    after = run["time"] > RELEASE
    steps = lm.code_steps(run["time"][after], run["ctn"][after])
    # EARLY high (fast) steps down, then low steps up after the tracker reads it
    assert [code for _, code in steps] == [19, 18, 19, 20]
    assert lm.step_spacing([time for time, _ in steps], edges) == [2, 2, 2]
    for time, _ in steps:
        assert 0 < time - edges[edges < time][-1] < 10e-9


def test_early_is_sampled_on_the_falling_edge(run):
    time, held = run["time"], run["v(early_held)"]
    # EARLY falls 20 ns after the REF edge at 17.19 us, and the tracker's copy
    # follows at the falling edge 1.56 us later
    changes = lm.crossings(time, held, 0.35, rising=False)
    assert changes.size == 1
    assert changes[0] == pytest.approx(17.1875e-6 + T_REF / 2, abs=5e-9)


def test_seld_is_sampled_on_the_falling_edge(run):
    time, held = run["time"], run["v(seld_held)"]
    # SELD is low for the REF edge at 23.44 us only, so the logic's copy is
    # low from the falling edge after it to the falling edge one period later
    falls = lm.crossings(time, held, 0.35, rising=False)
    rises = lm.crossings(time, held, 0.35, rising=True)
    rises = rises[rises > RELEASE]
    assert falls.size == 1 and rises.size == 2
    assert falls[0] == pytest.approx(23.4375e-6 + T_REF / 2, abs=5e-9)
    assert rises[1] == pytest.approx(26.5625e-6 + T_REF / 2, abs=5e-9)


def test_decisions_carry_the_sign_of_early(run):
    taken = lm.decisions(run["time"], run["v(decision)"], run["v(decision_early)"],
                         ref_edges(run), 0.35)
    assert [early for _, early in taken] == [True, True, False, False]


def test_free_periods_leave_out_injected_cycles_and_read_codes():
    # X ramps every 300 ns from 0 to 0.2 V; REF edges at 1.0, 4.0 and 7.0 us
    # restart a cycle, so the cycles that hold them are left out
    time = np.arange(0.0, 9e-6, 1e-9)
    starts = np.concatenate([np.arange(0.1e-6, 1.0e-6, 0.3e-6), np.arange(1.0e-6, 4.0e-6, 0.3e-6),
                             np.arange(4.0e-6, 7.0e-6, 0.3e-6), np.arange(7.0e-6, 9.0e-6, 0.3e-6)])
    index = np.searchsorted(starts, time, side="right") - 1
    phase = np.where(index >= 0, time - starts[np.clip(index, 0, None)], 0.0)
    table = {"time": time, "x": 0.2 * phase / 0.3e-6, "ctn": np.where(time < 5e-6, 10.0, 11.0)}
    edges = np.array([1.0e-6, 4.0e-6, 7.0e-6])
    middles, periods, codes = loop.free_periods(table, edges, 0.45, first=1)
    assert np.all(middles > 4.0e-6)
    assert periods == pytest.approx(np.full(periods.size, 0.3e-6), rel=1e-2)
    assert periods.size == 15
    assert set(codes) == {10.0, 11.0}
    assert codes[0] == 10.0 and codes[-1] == 11.0
