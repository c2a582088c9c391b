# ----------------------------------------------------------------------------
# finer_hold.py  settled start of the finer stacks in the transient decks
# ----------------------------------------------------------------------------
"""Start values of the finer stack nodes for a transient deck.

Each finer unit is a 1-fin lvt 5-stack whose four inner nodes are held only
by the unit current (0.82 pA at ss, about 29 GOhm a node). The decks find
their operating point by a 10 us transient with X held low, and in it these
nodes charge from ground through the unit current alone: at ss m1 to m3 were
still near 0.13 V at its end against 0.41 to 0.445 V in DC, and a selected
unit then delivered almost nothing to X. In a part that has run for longer
than a few time constants the nodes sit at their DC values, because X moves
the bottom drain by a fraction of the drop across the stack.

This module solves those DC values on one steered finer cell at the corner
(the cell of the array generator, as bench unit draws it) and writes an
include that holds every inner node of every unit at them through the
operating point, by a switch to an ideal source that opens at release_s.
A selected unit is solved with its drain at x_mean_v (the mean of X over a
cycle), a deselected one with its drain steered to ground. The switches stay
in the deck, open at 1e20 Ohm, which is 4.5 aA at 0.45 V.
"""

import math
import re
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "circuits"))

import spice             # noqa: E402
import unit_leakage      # noqa: E402
import make_leak_array   # noqa: E402

DEPTH       = make_leak_array.FINER_UNIT[1]
INNER       = DEPTH - 1
UNITS       = make_leak_array.FINER_UNITS
RESULTS     = "finer_hold.dat"
RELEASE_S   = 1e-9
# Drain of a selected unit for its DC solve: half of the 0.15 to 0.18 V trip
# that bench osc measures, the mean of X over a ramp. At ss m1 moves 0.22 mV
# for 10 mV of drain, and the deselected unit (drain at ground) sits 1.8 mV
# below the selected one.
X_MEAN_V    = 0.08
# Hold switch: 1 kOhm closed against a node capacitance of about 0.2 fF, so a
# held node follows its source within 0.2 ps; 1e20 Ohm open.
SWITCH_MODEL = ".model finer_hold sw vt=0.35 vh=0.1 ron=1e3 roff=1e20"
RAIL_MARGIN = 1e-3

LINE = re.compile(r"^holdnode\s+(sel|desel)\s+(\d+)\s+(\S+)\s*$")


class HoldError(spice.SimulationError):
    """A hold that cannot be solved or written; the benches stop on it as on
    any failed ngspice run."""


# ----------------------------------------------------------------------------
# DC of one cell
# ----------------------------------------------------------------------------

def dc_deck(header, netlist, vreg, x_mean_v):
    """A selected and a deselected finer cell at VREG = vreg, with X at x_mean_v."""
    if not (0 < vreg < 1.0 and 0 <= x_mean_v < vreg):
        raise HoldError("VREG %r and mean X %r are not a rail and a point below it" % (vreg, x_mean_v))
    lines = ["finer stack nodes in DC", unit_leakage.include_line(header),
             unit_leakage.include_line(netlist), "",
             ".option noopiter gminsteps=100 reltol=1e-4", "",
             "Vreg vreg 0 %g" % vreg, "Vx x 0 %g" % x_mean_v, ""]
    lines += unit_leakage.cell_subckt()
    for mode in ("fwd", "rev"):
        lines += unit_leakage.cell_lines(mode)
    lines += ["", ".control", "op"]
    for mode, label in (("fwd", "sel"), ("rev", "desel")):
        for index, node in enumerate(unit_leakage.cell_nodes("finer_cell_" + mode), start=1):
            name = "%s_m%d" % (label, index)
            lines.append("let %s = v(%s)" % (name, node))
            lines.append("echo holdnode %s %d $&%s >> %s" % (label, index, name, RESULTS))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_values(text, vreg):
    """{'sel': [m1 .. m4], 'desel': [...]} from the echoed lines.

    Every node must lie inside the rails and rise towards VREG, or the
    operating point is a false root.
    """
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise HoldError("garbled line: %s" % line)
        label, index, value = match.group(1), int(match.group(2)), match.group(3)
        try:
            number = float(value)
        except ValueError:
            raise HoldError("garbled value in: %s" % line) from None
        if not math.isfinite(number):
            raise HoldError("value out of range in: %s" % line)
        if (label, index) in found:
            raise HoldError("repeated node %s m%d" % (label, index))
        found[(label, index)] = number
    values = {}
    for label in ("sel", "desel"):
        nodes = []
        for index in range(1, INNER + 1):
            if (label, index) not in found:
                raise HoldError("no value for %s m%d" % (label, index))
            nodes.append(found[(label, index)])
        if not all(-RAIL_MARGIN <= value <= vreg + RAIL_MARGIN for value in nodes):
            raise HoldError("%s stack node outside 0 to %g V: %r" % (label, vreg, nodes))
        if any(upper < lower for lower, upper in zip(nodes, nodes[1:])):
            raise HoldError("%s stack nodes do not rise towards VREG: %r" % (label, nodes))
        values[label] = nodes
    return values


def stack_values(header_text, netlist, folder, vreg, x_mean_v=X_MEAN_V):
    """Solve the DC deck in folder on the deck's own corner header and
    return its node values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "finer_hold_header.spice"
    header.write_text(header_text)
    output = folder / RESULTS
    if output.exists():
        output.unlink()
    spice.run(dc_deck(header, netlist, vreg, x_mean_v), folder, "finer_hold")
    if not output.exists():
        raise HoldError("ngspice wrote no %s" % output)
    return parse_values(output.read_text(), vreg)


_SOLVED = {}
_SOLVING = threading.Lock()


def cached_values(header_text, netlist, folder, vreg, x_mean_v=X_MEAN_V):
    """stack_values, solved once a process for each header, netlist and rail."""
    key = (header_text, str(netlist), vreg, x_mean_v)
    with _SOLVING:
        if key not in _SOLVED:
            _SOLVED[key] = stack_values(header_text, netlist, folder, vreg, x_mean_v)
        return _SOLVED[key]


# ----------------------------------------------------------------------------
# Hold include
# ----------------------------------------------------------------------------

def include_text(prefix, values, ct, release_s=RELEASE_S):
    """Switches that hold every inner finer node at its DC value until release_s.

    prefix is the instance path of the leak_array in the deck (xdut.xarray),
    ct the finer code at the start: units 0 to ct - 1 are selected.
    """
    if not re.match(r"^[a-z][a-z0-9_.]*[a-z0-9_]$", prefix):
        raise HoldError("bad instance path %r" % prefix)
    if not (isinstance(ct, int) and 0 <= ct <= UNITS):
        raise HoldError("finer code %r is outside 0 to %d" % (ct, UNITS))
    if not 0 < release_s < 1e-6:
        raise HoldError("release time %r s is not a short start" % release_s)
    for label in ("sel", "desel"):
        if label not in values or len(values[label]) != INNER:
            raise HoldError("no %d %s values" % (INNER, label))
    lines = ["* finer stack nodes held at their DC values until %g s (benches/finer_hold.py)"
             % release_s, SWITCH_MODEL,
             "Vfh_ctl fh_ctl 0 PWL(0 1 %g 1 %g 0)" % (release_s, release_s + 100e-12)]
    for label in ("sel", "desel"):
        for index, value in enumerate(values[label], start=1):
            lines.append("Vfh_%s_m%d fh_%s_m%d 0 %.6f" % (label, index, label, index, value))
    for unit in range(UNITS):
        label = "sel" if unit < ct else "desel"
        for index in range(1, INNER + 1):
            lines.append("Sfh_t%dm%d %s.t%dm%d fh_%s_m%d fh_ctl 0 finer_hold"
                         % (unit, index, prefix, unit, index, label, index))
    return "\n".join(lines) + "\n"


def hold_include(header_text, netlist, folder, vreg, prefix, ct, release_s=RELEASE_S):
    """The include text for one deck, from a DC solve in folder (once a process)."""
    return include_text(prefix, cached_values(header_text, netlist, folder, vreg), ct, release_s)
