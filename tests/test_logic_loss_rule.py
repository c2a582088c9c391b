# ----------------------------------------------------------------------------
# test_logic_loss_rule.py  the false-loss case fails on a short loss rule
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
MODEL   = ["ldo_model.sv", "divider_model.sv", "dclo_model.sv", "daplo_model.sv"]
CASE    = "no_false_loss_1000_decisions"


def run_case(tmp_path, corner, *plusargs):
    target = tmp_path / ("daplo_ctrl_tb_%s.vvp" % corner)
    sources = [str(ROOT / "tests" / "logic" / "daplo_ctrl_tb.sv")]
    sources += [str(ROOT / "model" / name) for name in MODEL]
    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model" / "fits" / corner),
                            "-s", "daplo_ctrl_tb", "-o", str(target)] + sources,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(target), "+case=" + CASE] + list(plusargs),
                         capture_output=True, text=True, timeout=600)
    assert "DONE daplo_ctrl_tb" in ran.stdout, ran.stdout[-2000:] + ran.stderr[-2000:]
    return ran.stdout


def test_loss_rule_of_six_fails_at_ss(tmp_path):
    text = run_case(tmp_path, "ss", "+loss=6")
    assert "FAIL ss.%s" % CASE in text
    assert "a false loss about every" in text
