# ----------------------------------------------------------------------------
# ldo.py  regulator bench: load, line, load step, enable
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ldo_measure as measure  # noqa: E402
import spice  # noqa: E402

LOAD_LOW     = 10e-9
LOAD_HIGH    = 100e-6
LOAD_NOMINAL = 200e-9
FINE_STEP    = 20e-12
STEP_AT      = 50e-9
STEP_STOP    = 1.5e-6
ENABLE_AT    = 50e-9
ENABLE_FINE  = 2e-6
ENABLE_STOP  = 400e-6


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
# The sink follows a current set by SET (in A) times 10^LOG, and fades out
# below about 0.15 V as a transistor sink would, so a collapsing rail is not
# driven negative. Rconst is 1 nA of static leakage of the VREG domain.
# VREFIN carries the wire load of its route from the reference.

def common(env, enable_source):
    return """
.include {header}
.include {netlist}

Vsupply VDD 0 {{vdd}}
Vreference REFSRC 0 {{vref}}
Rreference REFSRC VREFIN 50k
Cw_vrefin VREFIN 0 {{cwire*cscale}}
{enable_source}
Renable ENSRC EN 1k
Xldo VDD 0 VREFIN EN VREG ldo
Vout VREG LOAD 0
Rconst LOAD 0 450meg
Csink LOAD 0 {{50f*cscale}}
Bsink LOAD 0 I = v(SET) * pwr(10, v(LOG)) * (1 - exp(-max(v(LOAD), 0) / 0.05))
""".format(header=env["header"], netlist=env["netlist"], enable_source=enable_source)


# EN moves with the rail in the line steps, as the logic that drives it runs
# on VDD.

def dc_deck(env, supply):
    lines = ["* ldo DC load sweep at three supplies",
             common(env, "Venable ENSRC 0 {vdd}"),
             "Vset SET 0 1",
             "Vlog LOG 0 -8",
             ".control"]
    for index, scale in enumerate((0.95, 1.0, 1.05)):
        lines += ["alter vsupply dc = %.6g" % (supply * scale),
                  "alter venable dc = %.6g" % (supply * scale),
                  "dc vlog -8 -4 0.05",
                  "let ivdd = 0 - i(vsupply)",
                  "let iout = i(vout)",
                  "wrdata ldo_dc_%d.txt v(vreg) ivdd iout" % index]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def step_deck(env, first, second, name):
    pwl = "PWL(0 %.9g %.9g %.9g %.9g %.9g)" % (first, STEP_AT, first, STEP_AT + 10e-9, second)
    return "\n".join([
        "* ldo load step from %g A to %g A" % (first, second),
        common(env, "Venable ENSRC 0 {vdd}"),
        "Vset SET 0 " + pwl,
        "Vlog LOG 0 0",
        spice.TRANSIENT_OPTIONS,
        ".control",
        "tran %.9g %.9g 0 %.9g" % (FINE_STEP, STEP_STOP, FINE_STEP),
        "wrdata %s.txt v(vreg) v(xldo.gate)" % name,
        ".endc", ".end", ""])


# Start-up runs in two parts. The regenerative tail bias pulls the pass gate
# down in about 1 ns, which trap only follows with picosecond steps, so the
# first part uses them and hands its final node voltages to a coarse second
# part as .ic.

def enable_start_deck(env, supply):
    pwl = "PWL(0 0 %.9g 0 %.9g %.6g)" % (ENABLE_AT, ENABLE_AT + 1e-9, supply)
    return "\n".join([
        "* ldo enable, first microseconds",
        common(env, "Venable ENSRC 0 " + pwl),
        "Vset SET 0 %.9g" % LOAD_LOW,
        "Vlog LOG 0 0",
        spice.TRANSIENT_OPTIONS,
        ".control",
        "tran %.9g %.9g 0 %.9g" % (FINE_STEP, ENABLE_FINE, FINE_STEP),
        "wrdata ldo_enable_start.txt v(vreg) v(en) v(xldo.gate)",
        "set filetype=ascii",
        "write ldo_enable_start.raw",
        ".endc", ".end", ""])


def enable_rest_deck(env, initial):
    conditions = " ".join("v(%s)=%.9g" % item for item in sorted(initial.items()))
    return "\n".join([
        "* ldo enable, settling tail",
        common(env, "Venable ENSRC 0 {vdd}"),
        "Vset SET 0 %.9g" % LOAD_LOW,
        "Vlog LOG 0 0",
        ".ic " + conditions,
        spice.TRANSIENT_OPTIONS,
        ".control",
        "tran 10n %.9g 0 %.9g" % (ENABLE_STOP - ENABLE_FINE, spice.MAX_STEP),
        "wrdata ldo_enable_rest.txt v(vreg) v(en) v(xldo.gate)",
        ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Run and measure
# ----------------------------------------------------------------------------

def check_rails(table, name, supply):
    extremes = spice.check_rails(table, ["vreg", "gate"], 0.0, supply)
    for node, (lowest, highest) in extremes.items():
        print("%s: %s from %.4f V to %.4f V" % (name, node.upper(), lowest, highest))


def main():
    env = spice.environment()
    supply = spice.param("vdd")
    target = spice.param("vref")
    work = env["dir"]

    spice.run(dc_deck(env, supply), work, "ldo_dc")
    sweeps = [spice.read_table(work / ("ldo_dc_%d.txt" % index), ["vreg", "ivdd", "iout"])
              for index in range(3)]
    low, nominal, high = sweeps
    load = 10.0 ** nominal["time"]

    figures = {}
    figures["vreg_v"] = measure.at_load(load, nominal["vreg"], LOAD_NOMINAL)
    figures["quiescent_nw"] = measure.quiescent_nw(
        supply, measure.at_load(load, nominal["ivdd"], LOAD_LOW),
        measure.at_load(load, nominal["iout"], LOAD_LOW))
    figures["line_sensitivity"] = measure.line_sensitivity(
        *[measure.at_load(10.0 ** sweep["time"], sweep["vreg"], LOAD_NOMINAL)
          for sweep in sweeps], supply)
    figures["load_error_pct"] = measure.load_error_pct(nominal["vreg"], target)

    droops = []
    for first, second, name in ((LOAD_LOW, LOAD_HIGH, "ldo_step_up"),
                                (LOAD_HIGH, LOAD_LOW, "ldo_step_down")):
        spice.run(step_deck(env, first, second, name), work, name)
        step = spice.read_table(work / (name + ".txt"), ["vreg", "gate"])
        check_rails(step, name, supply)
        droops.append(measure.droop_mv(step["time"], step["vreg"], STEP_AT))
    figures["droop_mv"] = max(droops)

    spice.run(enable_start_deck(env, supply), work, "ldo_enable_start")
    first = spice.read_table(work / "ldo_enable_start.txt", ["vreg", "en", "gate"])
    check_rails(first, "ldo_enable_start", supply)
    initial = measure.final_voltages((work / "ldo_enable_start.raw").read_text())
    spice.run(enable_rest_deck(env, initial), work, "ldo_enable_rest")
    rest = spice.read_table(work / "ldo_enable_rest.txt", ["vreg", "en", "gate"])
    check_rails(rest, "ldo_enable_rest", supply)
    time = np.concatenate([first["time"], rest["time"][1:] + first["time"][-1]])
    vreg = np.concatenate([first["vreg"], rest["vreg"][1:]])
    start = measure.crossing(first["time"], first["en"], supply / 2, "EN")
    final = measure.at_load(load, nominal["vreg"], LOAD_LOW)
    figures["settle_us"] = measure.settle_us(time, vreg, start, final)

    times = os.times()
    figures["cpu_s"] = times.children_user + times.children_system

    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print("ldo bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
