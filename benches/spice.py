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


# ----------------------------------------------------------------------------
# Transient settings
# ----------------------------------------------------------------------------
# OSDI devices carry no convergence test of their own, so Newton can accept a
# false root at a fast edge. At ngspice's truncation bound of 7 a step of some
# tenths of a ns entered the edge of the comparator's second stage, and the
# lock deck at tt stopped on "timestep too small" every 15 to 70 oscillator
# cycles. At 3 the same six-REF-cycle runs finished, at about 1.2 times the
# time points.
#   method=trap  no numerical damping of the ramp on X
#   reltol=1e-4  ten times the default accuracy, for the slow ramp on X
#   chgtol=1e-18 charge error of 1 aC, 2e-5 of the charge to trip
#   rshunt=1e15  gives stack nodes a DC slope, about 0.45 fA a node at 0.45 V
#   trtol=3      truncation bound, and xtrtol=3 the same with XSPICE devices
TRANSIENT_OPTIONS = ".option method=trap reltol=1e-4 chgtol=1e-18 rshunt=1e15 trtol=3 xtrtol=3"
MAX_STEP          = 1e-9

# A node that leaves its rails by more than this has run onto a false root
RAIL_MARGIN       = 0.05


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


def run(deck, workdir, name, processes=None, cpu=None):
    """Run one deck in batch mode, single-threaded, and return its log.

    The ngspice process is appended to processes, when given, so that a
    caller can stop a run it no longer needs, and its CPU seconds to cpu.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / (name + ".sp")
    path.write_text(deck)
    log = workdir / (name + ".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=workdir,
                                   stdout=handle, stderr=subprocess.STDOUT)
        if processes is not None:
            processes.append(process)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if cpu is not None:
        cpu.append(usage.ru_utime + usage.ru_stime)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError("%s: ngspice exited with %d" % (name, process.returncode))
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


def joined(first, second, offset, columns):
    """Waveforms of a start run and of a run that went on from its end.

    The later run's time is moved by offset, and its points at or before its
    own start are left out, so time keeps increasing.
    """
    if "time" not in first or "time" not in second:
        raise SimulationError("a run to join has no time column")
    if first["time"].size == 0 or abs(first["time"][-1] - offset) > 1e-12:
        raise SimulationError("the start run does not end at %.6g s" % offset)
    later = second["time"] > 0
    if not np.any(later):
        raise SimulationError("the later run holds no point after its start")
    table = {"time": np.concatenate((first["time"], second["time"][later] + offset))}
    for name in columns:
        if name not in first or name not in second:
            raise SimulationError("a run to join has no waveform %s" % name)
        table[name] = np.concatenate((first[name], second[name][later]))
    return table


def measured(log, name):
    """A value printed by ngspice as 'name = number' (meas or print)."""
    match = re.search(r"^\s*%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), log,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationError("no value for %s in the log" % name)
    return float(match.group(1))


def rail_extremes(table, nodes):
    """Lowest and highest value of each node over a transient."""
    extremes = {}
    for node in nodes:
        if node not in table:
            raise SimulationError("no waveform of %s for the rail check" % node)
        values = np.asarray(table[node], dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise SimulationError("waveform of %s is empty or not finite" % node)
        extremes[node] = (float(values.min()), float(values.max()))
    return extremes


def check_rails(table, nodes, low, high, margin=RAIL_MARGIN):
    """Fail when a node leaves low - margin .. high + margin.

    Returns the extremes so that the bench can print them.
    """
    extremes = rail_extremes(table, nodes)
    for node, (lowest, highest) in extremes.items():
        if lowest < low - margin or highest > high + margin:
            raise SimulationError("%s ran from %.4g V to %.4g V, outside %.3g to %.3g V"
                                  % (node, lowest, highest, low, high))
    return extremes
