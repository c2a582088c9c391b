# ----------------------------------------------------------------------------
# top_cost.py  cost a cycle and power by parts of the analog top
# ----------------------------------------------------------------------------

import argparse
import json
import os
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import finer_hold           # noqa: E402
import loop                 # noqa: E402
import loop_measure as lm   # noqa: E402
import models               # noqa: E402
import run_cost             # noqa: E402
import spice                # noqa: E402

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "benches" / "top_cost.sp"
LIMITS  = ROOT / "signoff" / "daplo.limits.toml"
CELLS   = ["ldo", "leak_array", "band_cap", "comparator", "inject_mux", "pulse_gen",
           "divider", "bbpd", "ref_in", "level_up", "out_buffer"]
LEVELS  = ["dclo", "daplo_analog"]
PDK     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

SETTLE_CYCLES = 1        # REF cycles after the start edge before the window
JUDGED_CYCLES = 2        # REF cycles of the judged window

# Codes (band, CC, CF, CT) of bench osc's 3.2 MHz search in the last CI run.
# ss is run at three CT codes, because its cost rises with the finer units.
DEFAULT_CODES = {"tt": (0, 343, 33, 17), "ss": (0, 4671, 33, None), "ff": (1, 122, 34, 20)}
DEFAULT_RUNS  = "tt,ss_ct0,ss_ct16,ss_ct31,ff"

SAVES_BEFORE = "optran 0 0 0 $&opstep 10u $&ramp"
SUMS_BEFORE  = "echo cost mark: end"
COLUMNS      = ["v(ref)", "v(xdut.refl)", "v(xdut.pgb)", "v(xdut.x)", "v(xdut.cmp)",
                "v(xdut.vreg)", "i(vdd)"]
NAMES        = ["ref", "refl", "pgb", "x", "cmp", "vreg", "i_vdd"]
MARKS        = ("cost mark: window start", "cost mark: window stop", "cost mark: end")


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def corner_settings(name, limits=LIMITS):
    """Supply, temperature and parameters of one corner of the specification."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            return corner
    raise spice.SimulationError("no corner %s in %s" % (name, limits.name))


def header_text(corner):
    card = PDK / "models" / "ngspice" / ("7nm_%s.pm" % corner["process"].upper())
    lines = ["* %s" % corner["name"], ".include %s" % card, ".option seed=1",
             ".temp %g" % corner["temp"], ".param vdd=%g" % corner["vdd"]]
    lines += [".param %s=%g" % (name, value) for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def netlist_text():
    """The leaf cells and the levels above them, from the work tree."""
    return "".join((ROOT / "circuits" / ("%s.sp" % cell)).read_text() for cell in CELLS + LEVELS)


def codes_include(codes):
    """Band, N and the held CT, CC and CF lines (the array codes active low)."""
    def high(on):
        return "{vdd}" if on else "0"
    lines = ["* band %d, N %d, CC %d, CF %d, CT %d held"
             % (codes["band"], loop.N_DIVIDE, codes["cc"], codes["cf"], codes["ct"]),
             "Vband    band     0 %s" % high(codes["band"])]
    lines += ["Vn%-6d n%-7d 0 %s" % (bit, bit, high(loop.N_DIVIDE >> bit & 1)) for bit in range(4)]
    lines += ["Vctb%-4d ctb%-5d 0 %s" % (bit, bit, high(bit >= codes["ct"]))
              for bit in range(loop.FINER_UNITS)]
    lines += ["Vccb%-4d ccb%-5d 0 %s" % (bit, bit, high(not codes["cc"] >> bit & 1))
              for bit in range(13)]
    lines += ["Vcfb%-4d cfb%-5d 0 %s" % (bit, bit, high(not codes["cf"] >> bit & 1))
              for bit in range(6)]
    return "\n".join(lines) + "\n"


def window(settle=SETTLE_CYCLES, judged=JUDGED_CYCLES):
    """REF edges of the run and the judged window between two of them."""
    if settle < 1 or judged < 1:
        raise spice.SimulationError("at least one settling and one judged REF cycle")
    edges = loop.ref_edges(settle + judged, phase_step=False)
    return edges, edges[settle], edges[-1]


def stimulus_include(edges, start, stop, high, max_step, ramp, op_step):
    return ("* REF edges, window, stop time and maximum step\n"
            "Vrefclk  ref_src  0 PWL(\n%s)\n"
            ".csparam window_start = %.9e\n"
            ".csparam window_stop  = %.9e\n"
            ".csparam tstop        = %.9e\n"
            ".csparam tmax         = %.3e\n"
            ".csparam ramp         = %.3e\n"
            ".csparam opstep       = %.3e\n"
            % (loop.ref_pwl(edges, high), start, stop, edges[-1] + loop.STOP_AFTER,
               max_step, ramp, op_step))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def window_rusage(log):
    """rusage figures at the window's start and stop and at the end of the run."""
    positions = []
    for mark in MARKS:
        at = log.find(mark, positions[-1] if positions else 0)
        if at < 0:
            raise run_cost.CostError("the log holds no line '%s'" % mark)
        positions.append(at)
    ends = positions[1:] + [len(log)]
    return [run_cost.parse_rusage(log[at:end]) for at, end in zip(positions, ends)]


def window_cost(at_start, at_stop, cycles):
    """Cost a cycle of the window, from the rusage figures at its two ends."""
    names = list(run_cost.RUSAGE_FIELDS)
    inside = {name: at_stop[name] - at_start[name] for name in names}
    if min(inside.values()) < 0 or inside["accepted"] <= 0:
        raise run_cost.CostError("the window's rusage figures do not grow: %r to %r"
                                 % (at_start, at_stop))
    return run_cost.per_cycle(inside, cycles, inside["tran_s"])


def window_figures(table, currents, blocks, supply, vreg, start, stop):
    """Resets, free-running period and power by parts over the judged window."""
    time, half = table["time"], vreg / 2
    resets = lm.low_pulses(time, table["pgb"], half, name="pgb")
    edges = lm.crossings(time, table["ref"], supply / 2, name="ref")
    edges = edges[(edges >= start - 5e-9) & (edges <= stop + 5e-9)]
    if edges.size < 2:
        raise lm.MeasureError("fewer than two REF edges in the window")
    counts = lm.resets_per_ref(resets[:, 1], edges)
    periods = lm.group_periods(resets[:, 1], edges)
    total = lm.mean_power(time, table["i_vdd"], supply, start, stop)
    parts = lm.power_parts(time, currents, blocks, supply, start, stop)
    figures = {"resets_per_ref_min": int(counts.min()), "resets_per_ref_max": int(counts.max()),
               "free_period_ns": float(periods.mean() * 1e9),
               "analog_power_nw": total * 1e9}
    figures.update({"power_%s_nw" % name: value * 1e9 for name, value in parts.items()})
    figures["power_parts_error_pct"] = lm.parts_error_pct(parts, total)
    return figures


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def prepare(folder, corner, codes, blocks):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        "osdi %s\n" % (PDK / "models" / "osdi" / "bsimcmg.osdi"))
    (folder / "header.spice").write_text(header_text(corner))
    header = models.transient_header(folder / "header.spice", folder / "models")
    (folder / "cells.spice").write_text(netlist_text())
    (folder / "top_corner.inc").write_text(
        "* corner header, cells and the levels above them\n%s.include cells.spice\n" % header)
    # The DC solve of the finer stack hold runs in a folder of its own, which
    # needs the same ngspice start file
    (folder / "finer_hold").mkdir(exist_ok=True)
    (folder / "finer_hold" / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    (folder / "top_codes.inc").write_text(
        codes_include(codes)
        + finer_hold.hold_include(header, folder / "cells.spice", folder / "finer_hold",
                                  corner["params"]["vref"], loop.HOLD_PREFIX, codes["ct"]))
    saves, sums = lm.power_probe_lines(blocks, "top_power.txt")
    return lm.with_power_probes(DECK.read_text(), saves, sums, SAVES_BEFORE, SUMS_BEFORE)


def run(folder, corner, codes, blocks, settle, judged):
    """Figures and rerun notes of one transient, rerun as bench loop does."""
    deck = prepare(folder, corner, codes, blocks)
    edges, start, stop = window(settle, judged)
    supply = corner["vdd"]
    max_step, ramp, op_step, notes, cpu = spice.MAX_STEP, 0.0, loop.OP_STEP, [], []
    while True:
        (folder / "top_stimulus.inc").write_text(
            stimulus_include(edges, start, stop, supply, max_step, ramp, op_step))
        try:
            log = spice.run(deck, folder, "top_cost", cpu=cpu)
            break
        except spice.SimulationError:
            text = (folder / "top_cost.log").read_text(errors="replace")
            settings = loop.retry_settings(text, max_step, ramp, op_step)
            if settings is None:
                raise
            max_step, ramp, op_step, note = settings
            (folder / "top_cost.log").rename(folder / ("top_cost_try%d.log" % (len(notes) + 1)))
            notes.append(note)

    table = lm.read_named_table(folder / "top_cost.txt", COLUMNS)
    table = dict(time=table["time"], **{name: table[column]
                                        for name, column in zip(NAMES, COLUMNS)})
    extremes = spice.check_rails(table, ["x"], 0.0, corner["params"]["vref"])
    extremes.update(spice.check_rails(table, ["vreg"], 0.0, supply))
    power = lm.read_named_table(folder / "top_power.txt",
                                [lm.block_column(block) for block in blocks])
    currents = {block: power[lm.block_column(block)] for block in blocks}

    at_start, at_stop, at_end = window_rusage(log)
    whole_cycles = (edges[-1] + loop.STOP_AFTER - edges[0]) / loop.T_OSC
    judged_cycles = (stop - start) / loop.T_OSC
    figures = {"instances": sum(body["devices"] for body in blocks.values()),
               "max_step_ns": max_step * 1e9, "reruns": len(notes)}
    # CPU of the run that finished, without its failed tries
    figures.update({"run_" + name: value for name, value in
                    run_cost.per_cycle(at_end, whole_cycles, cpu[-1]).items()})
    figures["run_cpu_s"] = cpu[-1]
    figures.update({"window_" + name: value for name, value in
                    window_cost(at_start, at_stop, judged_cycles).items()})
    figures["window_cycles"] = judged_cycles
    figures.update(window_figures(table, currents, blocks, supply,
                                  corner["params"]["vref"], start, stop))
    for node, (low, high) in extremes.items():
        figures["%s_min_v" % node], figures["%s_max_v" % node] = low, high
    return figures, notes


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def run_list(names, codes):
    """(name, corner, codes) of each run, from names such as tt, ss_ct16 or ff."""
    runs = []
    for name in names.split(","):
        corner, _, finer = name.partition("_ct")
        if corner not in codes:
            raise spice.SimulationError("unknown run %s" % name)
        band, cc, cf, ct = codes[corner]
        if finer:
            ct = int(finer)
        if ct is None or not 0 <= ct <= loop.FINER_UNITS:
            raise spice.SimulationError("run %s needs a CT code from 0 to %d"
                                        % (name, loop.FINER_UNITS))
        runs.append((name, corner, {"band": band, "cc": cc, "cf": cf, "ct": ct}))
    return runs


def parse_codes(text):
    values = text.split(",")
    if len(values) != 4:
        raise argparse.ArgumentTypeError("codes are band,cc,cf,ct: %r" % text)
    return tuple(None if value in ("", "x") else int(value) for value in values)


def arguments():
    parser = argparse.ArgumentParser(description="cost a cycle of the analog top")
    parser.add_argument("--runs", default=DEFAULT_RUNS,
                        help="runs in order, one at a time: tt, ff, ss_ctK (CT = K)")
    for corner, values in DEFAULT_CODES.items():
        parser.add_argument("--%s" % corner, type=parse_codes, default=values,
                            help="band,cc,cf,ct at %s (default %s)"
                                 % (corner, ",".join("x" if v is None else str(v)
                                                     for v in values)))
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES,
                        help="REF cycles after the start edge before the judged window")
    parser.add_argument("--judged", type=int, default=JUDGED_CYCLES,
                        help="REF cycles of the judged window")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "run_cost")
    return parser.parse_args()


def main():
    options = arguments()
    options.out = options.out.resolve()
    codes = {corner: getattr(options, corner) for corner in DEFAULT_CODES}
    runs = run_list(options.runs, codes)
    blocks = lm.rail_blocks(netlist_text())
    options.out.mkdir(parents=True, exist_ok=True)
    record = options.out / "results.json"
    results = json.loads(record.read_text()) if record.exists() else {}
    failed = False
    for name, corner_name, run_codes in runs:
        corner = corner_settings(corner_name)
        print("run %s: band %d, CC %d, CF %d, CT %d, N %d, %d settling and %d judged REF cycles"
              % (name, run_codes["band"], run_codes["cc"], run_codes["cf"], run_codes["ct"],
                 loop.N_DIVIDE, options.settle, options.judged), flush=True)
        try:
            figures, notes = run(options.out / name, corner, run_codes, blocks,
                                 options.settle, options.judged)
        except (spice.SimulationError, lm.MeasureError, run_cost.CostError,
                models.ModelError) as error:
            print("run %s failed: %s" % (name, str(error).splitlines()[0]), flush=True)
            failed = True
            continue
        for note in notes:
            print("[%s] %s" % (name, note))
        for key, value in figures.items():
            print("%s.%s = %.6g" % (name, key, value))
        error = figures["power_parts_error_pct"]
        if abs(error) > lm.PARTS_TOLERANCE_PCT:
            print("run %s: the power parts miss the total by %.2f %%, more than %.1f %%"
                  % (name, error, lm.PARTS_TOLERANCE_PCT))
            failed = True
        results[name] = {"codes": run_codes, "notes": notes, "figures": figures}
        record.write_text(json.dumps(results, indent=1))
        sys.stdout.flush()
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
