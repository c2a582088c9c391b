# ----------------------------------------------------------------------------
# unit_leakage.py  forward and reverse leakage of candidate array units
# ----------------------------------------------------------------------------

import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "circuits"))
import spice             # noqa: E402
import make_leak_array   # noqa: E402

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

VREG = 0.45
TRIPS = (0.15, 0.18, 0.225)
FLAVOURS = ("slvt", "lvt", "rvt", "sram")
LENGTH = 21
STACKS = {"slvt": (1, 2, 3, 4, 6, 8),
          "lvt":  (1, 2, 3, 4, 5, 6, 8),
          "rvt":  (1, 2, 3, 4),
          "sram": (1, 2, 3, 4)}
MODES = ("fwd", "rev")
AC_FREQUENCY = 1e6

# Results go to their own file, because ngspice's convergence notes on stderr
# can land in the middle of an echoed line in the log.
RESULTS = "unit_leakage.dat"

# Every operating point is found twice, by Newton with 100 gmin steps and at
# the end of a VREG ramp from zero, and the two must agree. Either one alone
# can settle on a false point with stack nodes kilovolts outside the rails.
SWEEP_STEPS = 90
AGREEMENT = 1e-2
AGREEMENT_FLOOR = 1e-6

# A stack node outside the rails by more than this marks a false operating
# point, as does a per-fin current that no off device can leak.
RAIL_MARGIN = 0.05
LARGEST_LEAKAGE = 1e-7
LARGEST_CAPACITANCE = 1e-15

# Each unit is simulated with 1e6 fins and its currents divided by 1e6. A
# single fin leaks a few pA or less at ss, which ngspice's abstol of 1 pA
# hides, and gmin below 1e-12 makes the operating point fail. At 1e4 fins the
# smallest reverse currents still differed by 1 % between two solutions.
FINS = 1000000

CHOSEN = ("slvt", 2, 21)
FINE   = ("lvt", 1, 21)
FINER  = ("lvt", 5, 21)
NOMINAL_TRIP = 0.18

# The drawn finer unit is a steered cell, built by the array generator
# itself: a selected cell (CTB low) is the forward case and a deselected one
# the reverse case. The bare lvt 5-stack stays among the candidates.
FINER_CELL  = "finer_cell"
CELL_SUBCKT = "finer_probe"
LOGIC_HIGH  = 0.7

CSV_COLUMNS = ["corner", "flavour", "stack", "length_nm", "vtrip_v", "fwd_a", "rev_a",
               "rev_ratio", "cdrain_sel_f", "cdrain_desel_f"]


def unit_name(flavour, stack, length):
    return "%s_s%d_l%d" % (flavour, stack, length)


def name_of(unit):
    return unit if unit == FINER_CELL else unit_name(*unit)


def units():
    return [(flavour, stack, LENGTH) for flavour in FLAVOURS for stack in STACKS[flavour]]


def trip_label(trip):
    return "%.3f" % trip


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def junctions(fins):
    return ("asej={%d*8.9e-16} adej={%d*8.9e-16} psej={%d*5.4e-8} pdej={%d*5.4e-8}"
            % (fins, fins, fins, fins))


def unit_lines(unit, mode, fins=FINS):
    """A stack from its source (VREG or ground) down to X through an ammeter."""
    if mode not in MODES:
        raise ValueError("unknown mode %r" % mode)
    flavour, stack, length = unit
    if flavour not in FLAVOURS or stack < 1 or length < 21:
        raise ValueError("bad unit %r" % (unit,))

    tag = "%s_%s" % (unit_name(*unit), mode)
    source = "vreg" if mode == "fwd" else "0"
    top_voltage = VREG if mode == "fwd" else 0.0
    lines = ["Vam_%s x d_%s_0 0" % (tag, tag)]
    for index in range(stack):
        drain = "d_%s_%d" % (tag, index)
        top = source if index == stack - 1 else "d_%s_%d" % (tag, index + 1)
        lines.append("N%s_%d %s vreg %s vreg pmos_%s l=%dn nfin=%d %s"
                     % (tag, index, drain, top, flavour, length, fins, junctions(fins)))

    # Stack nodes start between source and drain. Without a start value the
    # operating point of 90-odd stacks can settle on a false solution.
    for index in range(1, stack):
        guess = NOMINAL_TRIP + (top_voltage - NOMINAL_TRIP) * index / stack
        lines.append(".nodeset v(d_%s_%d)=%.4f" % (tag, index, guess))
    return lines


def cell_subckt(fins=FINS):
    """The generator's finer unit wrapped as a subcircuit, every device at `fins` fins."""
    body = [line for line in make_leak_array.finer_unit("t0", "CTB0", fins)
            if line and not line.startswith("*")]
    return [".subckt %s VREG VSS rail CTB0 X" % CELL_SUBCKT] + body + [".ends %s" % CELL_SUBCKT]


def cell_nodes(tag):
    return ["x%s.t0m%d" % (tag, index) for index in range(1, make_leak_array.FINER_UNIT[1])]


def cell_lines(mode):
    """A steered finer cell with X through an ammeter and VREG through another."""
    if mode not in MODES:
        raise ValueError("unknown mode %r" % mode)
    tag = "%s_%s" % (FINER_CELL, mode)
    selected = mode == "fwd"
    lines = ["Vam_%s x d_%s_0 0" % (tag, tag),
             "Vsup_%s vreg s_%s 0" % (tag, tag),
             "Vctb_%s ctb_%s 0 %g" % (tag, tag, 0.0 if selected else LOGIC_HIGH),
             "X%s s_%s 0 s_%s ctb_%s d_%s_0 %s" % (tag, tag, tag, tag, tag, CELL_SUBCKT)]
    bottom = NOMINAL_TRIP if selected else 0.0
    depth = make_leak_array.FINER_UNIT[1]
    for index, node in enumerate(cell_nodes(tag), start=1):
        lines.append(".nodeset v(%s)=%.4f" % (node, bottom + (VREG - bottom) * index / depth))
    return lines


def include_line(path):
    if not Path(path).is_file():
        raise spice.SimulationError("no file to include at %s" % path)
    return '.include "%s"' % path


def build_deck(header, netlist, chosen, trips=TRIPS, fins=FINS):
    # The cell netlist is read so that it parses with the corner's models, but
    # no cell is placed. The units are drawn here on their own.
    lines = ["unit leakage of array candidates", include_line(header), include_line(netlist), "",
             ".option noopiter gminsteps=100 reltol=1e-4", "",
             "Vreg vreg 0 %g" % VREG,
             "Vx x 0 dc %g ac 1" % trips[0], ""]
    if FINER_CELL in chosen:
        lines += cell_subckt(fins)
    for unit in chosen:
        for mode in MODES:
            lines.extend(cell_lines(mode) if unit == FINER_CELL else unit_lines(unit, mode, fins))

    def report(kind, vector):
        for unit in chosen:
            for mode in MODES:
                tag = "%s_%s" % (name_of(unit), mode)
                lines.append("let %s_%s = %s" % (kind, tag, vector % tag))
                lines.append("echo leak%s %s %s $vtrip $&%s_%s >> %s"
                             % (kind, name_of(unit), mode, kind, tag, RESULTS))

    lines += ["", ".control", "foreach vtrip %s" % " ".join(trip_label(t) for t in trips),
              "alter vx dc = $vtrip", ""]

    # ramp VREG up from zero
    lines.append("dc vreg 0 %g %g" % (VREG, VREG / SWEEP_STEPS))
    lines.append("let sweep_end = v(vreg)[%d]" % SWEEP_STEPS)
    lines.append("echo leakend rail rail $vtrip $&sweep_end >> %s" % RESULTS)
    report("sweep", "i(vam_%%s)[%d]" % SWEEP_STEPS)
    lines.append("")

    # operating point
    lines.append("op")
    report("op", "i(vam_%s)")
    for unit in chosen:
        for mode in MODES:
            tag = "%s_%s" % (name_of(unit), mode)
            if unit == FINER_CELL:
                lines.append("let supply_%s = i(vsup_%s)" % (tag, tag))
                lines.append("echo leaksupply %s %s $vtrip $&supply_%s >> %s"
                             % (FINER_CELL, mode, tag, RESULTS))
                nodes = cell_nodes(tag)
            else:
                nodes = ["d_%s_%d" % (tag, index) for index in range(1, unit[1])]
            for node in nodes:
                name = node.replace(".", "_")
                lines.append("let %s_v = v(%s)" % (name, node))
                lines.append("echo leaknode %s %s $vtrip $&%s_v >> %s"
                             % (name_of(unit), mode, name, RESULTS))
    lines.append("")

    # drain capacitance
    lines.append("ac lin 1 %g %g" % (AC_FREQUENCY, AC_FREQUENCY))
    report("ac", "imag(i(vam_%s))")
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

LINE = re.compile(r"^leak(sweep|op|ac|node|end|supply)\s+(\S+)\s+(fwd|rev|rail)\s+(\S+)\s+(\S+)\s*$",
                  re.MULTILINE)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def number(text, line):
    if not NUMBER.match(text):
        raise spice.SimulationError("garbled value %r in: %s" % (text, line))
    value = float(text)
    if not math.isfinite(value):
        raise spice.SimulationError("value out of range in: %s" % line)
    return value


def parse_log(text, chosen, trips=TRIPS, fins=FINS, frequency=AC_FREQUENCY):
    """Per-fin currents and drain capacitances from the echoed lines.

    Forward current is positive when the unit charges X. Reverse current is
    positive when the unit discharges X.
    """
    raw = {}
    for line in text.splitlines():
        if not line.startswith("leak"):
            continue
        match = LINE.match(line)
        if not match:
            raise spice.SimulationError("garbled line: %s" % line)
        kind, name, mode, trip, value = match.groups()
        label = trip_label(number(trip, line))
        value = number(value, line)

        if kind == "node":
            if not -RAIL_MARGIN <= value <= VREG + RAIL_MARGIN:
                raise spice.SimulationError("false operating point: %s %s at %s V has a stack node at %g V"
                                            % (name, mode, label, value))
            continue
        if kind == "end":
            if abs(value - VREG) > 1e-6:
                raise spice.SimulationError("VREG ramp at %s V ended at %g V" % (label, value))
            raw[("end", label)] = value
            continue
        key = (kind, name, mode, label)
        if key in raw:
            raise spice.SimulationError("repeated result for %s" % (key,))
        raw[key] = value

    results = {}
    for unit in chosen:
        name = name_of(unit)
        for trip in trips:
            label = trip_label(trip)
            if ("end", label) not in raw:
                raise spice.SimulationError("no VREG ramp at %s V" % label)
            for mode in MODES:
                for kind in ("sweep", "op", "ac"):
                    if (kind, name, mode, label) not in raw:
                        raise spice.SimulationError("no %s result for %s %s at %s V"
                                                    % (kind, name, mode, label))

            entry = {
                "fwd_a": -raw[("op", name, "fwd", label)] / fins,
                "rev_a": raw[("op", name, "rev", label)] / fins,
                "cdrain_sel_f": raw[("ac", name, "fwd", label)] / (2 * math.pi * frequency * fins),
                "cdrain_desel_f": raw[("ac", name, "rev", label)] / (2 * math.pi * frequency * fins),
            }
            if not 0 < entry["fwd_a"] < LARGEST_LEAKAGE:
                raise spice.SimulationError("false operating point: %s at %s V charges %g A a fin"
                                            % (name, label, entry["fwd_a"]))
            if abs(entry["rev_a"]) > LARGEST_LEAKAGE:
                raise spice.SimulationError("false operating point: %s at %s V discharges %g A a fin"
                                            % (name, label, entry["rev_a"]))
            for column in ("cdrain_sel_f", "cdrain_desel_f"):
                if not 0 < entry[column] < LARGEST_CAPACITANCE:
                    raise spice.SimulationError("false operating point: %s at %s V has %g F a fin"
                                                % (name, label, entry[column]))

            # operating point against the end of the VREG ramp
            for mode in MODES:
                point = raw[("op", name, mode, label)]
                ramp = raw[("sweep", name, mode, label)]
                allowed = AGREEMENT * abs(point) + AGREEMENT_FLOOR * entry["fwd_a"] * fins
                if abs(point - ramp) > allowed:
                    raise spice.SimulationError("%s %s at %s V: operating point %g A, ramp %g A"
                                                % (name, mode, label, point, ramp))

            entry["rev_ratio"] = entry["rev_a"] / entry["fwd_a"]
            if unit == FINER_CELL:
                for mode in MODES:
                    if ("supply", name, mode, label) not in raw:
                        raise spice.SimulationError("no supply result for %s %s at %s V"
                                                    % (name, mode, label))
                entry["supply_sel_a"] = raw[("supply", name, "fwd", label)] / fins
                entry["supply_desel_a"] = raw[("supply", name, "rev", label)] / fins
                if not 0 < entry["supply_desel_a"] < LARGEST_LEAKAGE:
                    raise spice.SimulationError("false operating point: deselected %s at %s V draws %g A"
                                                % (name, label, entry["supply_desel_a"]))
            results[(unit, label)] = entry
    return results


# ----------------------------------------------------------------------------
# Table and key figures
# ----------------------------------------------------------------------------

def table_rows(results, corner):
    rows = []
    for (unit, label), entry in results.items():
        if unit == FINER_CELL:
            continue
        flavour, stack, length = unit
        row = {"corner": corner, "flavour": flavour, "stack": stack, "length_nm": length,
               "vtrip_v": label}
        for column in CSV_COLUMNS[5:]:
            row[column] = "%.5e" % entry[column]
        rows.append(row)
    rows.sort(key=lambda row: (FLAVOURS.index(row["flavour"]), row["length_nm"],
                               row["stack"], row["vtrip_v"]))
    return rows


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def key_figures(results):
    """A handful of figures for the log, in pA, aF and plain ratios.

    ratio_fine is the coarse LSB over the fine LSB and ratio_finer the fine
    LSB over the steered finer cell, as forward currents at the nominal trip
    point. finer_cdelta_af is the capacitance that selecting one cell adds
    to X, and finer_supply_pa what a deselected cell draws from VREG.
    """
    nominal = trip_label(NOMINAL_TRIP)
    entries = {}
    for name, unit in (("coarse", CHOSEN), ("fine", FINE), ("stack", FINER), ("finer", FINER_CELL)):
        if (unit, nominal) not in results:
            raise spice.SimulationError("no result for the %s unit %s" % (name, name_of(unit)))
        entries[name] = results[(unit, nominal)]
    coarse = entries["coarse"]
    finer = entries["finer"]
    return [
        ("fwd_slvt_s2_l21_pa", coarse["fwd_a"] * 1e12),
        ("rev_ratio_slvt_s2_l21", coarse["rev_ratio"]),
        ("rev_ratio_slvt_s2_l21_v150", results[(CHOSEN, trip_label(0.15))]["rev_ratio"]),
        ("rev_ratio_slvt_s2_l21_v225", results[(CHOSEN, trip_label(0.225))]["rev_ratio"]),
        ("cdrain_slvt_s2_l21_af", coarse["cdrain_desel_f"] * 1e18),
        ("ratio_fine", coarse["fwd_a"] / entries["fine"]["fwd_a"]),
        ("ratio_finer", entries["fine"]["fwd_a"] / finer["fwd_a"]),
        ("ratio_finer_stack", entries["fine"]["fwd_a"] / entries["stack"]["fwd_a"]),
        ("rev_ratio_fine", entries["fine"]["rev_ratio"]),
        ("rev_ratio_finer", finer["rev_ratio"]),
        ("fwd_finer_pa", finer["fwd_a"] * 1e12),
        ("finer_cdelta_af", (finer["cdrain_sel_f"] - finer["cdrain_desel_f"]) * 1e18),
        ("finer_supply_pa", finer["supply_desel_a"] * 1e12),
    ]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    env = spice.environment()
    chosen = units() + [FINER_CELL]
    deck = build_deck(env["header"], env["netlist"], chosen)
    output = env["dir"] / RESULTS
    if output.exists():
        output.unlink()
    spice.run(deck, env["dir"], "unit_leakage")
    if not output.exists():
        raise spice.SimulationError("ngspice wrote no %s" % output)
    results = parse_log(output.read_text(), chosen)

    write_csv(table_rows(results, env["corner"]), env["dir"] / "unit_leakage.csv")
    for name, value in key_figures(results):
        print("%s = %.4g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print("unit leakage bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
