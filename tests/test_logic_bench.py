# ----------------------------------------------------------------------------
# test_logic_bench.py  known answers for the logic bench's figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402

RESETS = "\n".join("RESET %s 0" % run for run in logic.RESET_RUNS)


def test_counts_cases_failures_and_reset_bits():
    text = "\n".join([
        "PASS reset_known_outputs",
        "INFO tt.cold_start: lock after 153 REF cycles",
        "PASS tt.cold_start",
        "FAIL tt.relock (1 errors)",
        "FAIL daplo_ctrl_tb_tt model assertion: ERROR: model/dclo_model.sv:280: short reset",
        "RESET tt 2",
        "RESET ss 0",
        "RESET ff 1",
        "RESET tt_noiseless 0",
        "2 passed, 2 failed, 3 unknown outputs after reset",
    ])
    figures = logic.summarise(text)
    assert figures["cases"] == 3
    assert figures["failures"] == 2
    assert figures["reset_unknown_outputs"] == 3
    assert figures["complete"]
    assert figures["failed"][0] == "FAIL tt.relock (1 errors)"


def test_a_bench_that_stopped_is_not_complete():
    text = "\n".join([
        "PASS tt.cold_start",
        "FAIL daplo_ctrl_tb_ss (stopped before the end, see ss.log)",
        "RESET tt 0",
        "1 passed, 1 failed, 0 unknown outputs after reset",
    ])
    figures = logic.summarise(text)
    assert figures["failures"] == 1
    assert not figures["complete"]


def test_missing_summary_fails():
    with pytest.raises(logic.LogicError):
        logic.summarise("PASS tt.cold_start\n" + RESETS)


def test_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.summarise("")


def test_summary_that_disagrees_with_the_lines_fails():
    text = "PASS a\nFAIL b (1 errors)\n" + RESETS + "\n2 passed, 0 failed, 0 unknown outputs after reset"
    with pytest.raises(logic.LogicError):
        logic.summarise(text)


def test_missing_reset_report_fails():
    text = "PASS a\nRESET tt 0\n1 passed, 0 failed, 0 unknown outputs after reset"
    with pytest.raises(logic.LogicError):
        logic.summarise(text)


def test_garbled_reset_count_fails():
    text = "PASS a\n" + RESETS + "\n1 passed, 0 failed, 5 unknown outputs after reset"
    with pytest.raises(logic.LogicError):
        logic.summarise(text)
