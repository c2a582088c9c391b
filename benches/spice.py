# ----------------------------------------------------------------------------
# spice.py  ngspice batch runs and result tables for the benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


# Lines that void a run even when ngspice exits with status 0
FATAL_PATTERNS = [
    r"timestep too small",
    r"simulation\(s\) aborted",
    r"^\s*Error[: ]",
    r"doAnalyses: .*failed",
    r"could not find a valid modelname",
    r"unknown subckt",
    r"no such vector",
    r"measure .* failed",
    r"fatal",
]


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not started by signoff: %s unset" % ", ".join(missing))
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "corner": os.environ["SIGNOFF_CORNER"],
        "root": Path.cwd(),
    }


def param(name, default=None):
    """A corner parameter such as cscale or vt_sigma, as a float."""
    value = os.environ.get("SIGNOFF_" + name.upper(), "")
    if value == "":
        if default is None:
            raise SimulationError("corner parameter %s is not set" % name)
        return float(default)
    return float(value)


def check_log(text, name="run"):
    for pattern in FATAL_PATTERNS:
        match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if match:
            line = text[max(0, match.start() - 200):match.end() + 200]
            raise SimulationError("%s: ngspice reported '%s'\n%s" % (name, match.group(0), line))


def run(deck, workdir, name, timeout=None):
    """Run one deck in batch mode, single-threaded, and return its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / (name + ".sp")
    path.write_text(deck)
    log = workdir / (name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT,
                                timeout=timeout)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exited with %d" % (name, result.returncode))
    check_log(text, name)
    return text


def read_table(path, columns):
    """Read a wrdata file into named columns.

    wrdata writes a time (or sweep) column before every vector, so a file of
    n vectors has 2n columns and the odd ones hold the values.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError("missing result file %s" % path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise SimulationError("%s: expected %d columns, found %s"
                              % (path, 2 * len(columns), data.shape))
    table = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        table[column] = data[:, 2 * index + 1]
    return table


def measured(log, name):
    """A value printed by ngspice as 'name = number' (meas or print)."""
    match = re.search(r"^\s*%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), log,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationError("no value for %s in the log" % name)
    return float(match.group(1))
