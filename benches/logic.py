# ----------------------------------------------------------------------------
# logic.py  logic bench: Icarus testbenches and their figures
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tests" / "logic" / "run.sh"

# Runs of daplo_ctrl_tb, each of which must report its reset check
RESET_RUNS = ("tt", "ss", "ff", "tt_noiseless")

RESULT = re.compile(r"^(PASS|FAIL) (\S+)(.*)$")
RESET = re.compile(r"^RESET (\S+) (\d+)$")
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed, (\d+) unknown outputs after reset$")
ASSERTION = " model assertion: "
STOPPED = ("(compile", "(stopped before the end")


class LogicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading the runner's output
# ----------------------------------------------------------------------------

def summarise(text):
    """Figures of one run of tests/logic/run.sh.

    Returns a dict with cases, failures, reset_unknown_outputs, the failed
    lines and whether every bench ran to its end. A missing or inconsistent
    summary, or a missing reset report, raises LogicError.
    """
    passes = 0
    failures = []
    cases = 0
    resets = {}
    summary = None
    for line in text.splitlines():
        line = line.rstrip()
        result = RESULT.match(line)
        if result:
            if result.group(1) == "PASS":
                passes += 1
                cases += 1
            else:
                failures.append(line)
                if ASSERTION not in line:
                    cases += 1
            continue
        reset = RESET.match(line)
        if reset:
            if reset.group(1) in resets:
                raise LogicError("two reset reports for run %s" % reset.group(1))
            resets[reset.group(1)] = int(reset.group(2))
            continue
        found = SUMMARY.match(line)
        if found:
            summary = tuple(int(value) for value in found.groups())

    if summary is None:
        raise LogicError("the runner printed no summary line")
    if summary[0] != passes or summary[1] != len(failures):
        raise LogicError("summary %d passed, %d failed against %d PASS and %d FAIL lines"
                         % (summary[0], summary[1], passes, len(failures)))
    if summary[2] != sum(resets.values()):
        raise LogicError("summary counts %d unknown outputs, the runs report %d"
                         % (summary[2], sum(resets.values())))

    complete = not any(marker in line for line in failures for marker in STOPPED)
    missing = [run for run in RESET_RUNS if run not in resets]
    if missing and complete:
        raise LogicError("no reset report from run %s" % ", ".join(missing))

    return {
        "cases": cases,
        "failures": len(failures),
        "reset_unknown_outputs": summary[2],
        "failed": failures,
        "complete": complete and not missing,
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    base = os.environ.get("SIGNOFF_DIR")
    work = Path(base) / "logic" if base else Path(tempfile.mkdtemp(prefix="logic."))
    work.mkdir(parents=True, exist_ok=True)

    ran = subprocess.run(["bash", str(RUNNER), str(work)], capture_output=True, text=True,
                         cwd=ROOT)
    (work / "run.log").write_text(ran.stdout + ran.stderr)
    for line in ran.stdout.splitlines():
        print("# " + line)

    figures = summarise(ran.stdout)
    for line in figures["failed"]:
        print("# miss: " + line)
    print("cases = %d" % figures["cases"])
    print("failures = %d" % figures["failures"])
    print("reset_unknown_outputs = %d" % figures["reset_unknown_outputs"])

    if not figures["complete"]:
        raise LogicError("a testbench did not compile or stopped before its end (see %s)"
                         % (work / "run.log"))


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
