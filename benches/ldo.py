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
STEP_AT      = 50e-9
ENABLE_AT    = 50e-9

# Pulse-train load of a 3.2 MHz oscillator. Each pulse carries 45 fC, about
# what the comparator and the reset draw at a trip at ff (a 3 mV dip of
# VREG), on top of the steady load.
PULSE_PERIOD = 312.5e-9
PULSE_PEAK   = 3e-6
PULSE_WIDTH  = 14e-9
PULSE_EDGE   = 1e-9
PULSE_DELAY  = 0.5e-6
LINE_STEP    = 0.05
LINE_AT      = 6e-6
LINE_EDGE    = 1e-6
LINE_SETTLE  = 8e-6
LINE_CYCLES  = 10

DECKS = Path(__file__).resolve().parent


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Each deck is a plain file beside this script. The run folder gets the
# corner (ldo_corner.inc), the shared transient options (ldo_transient.inc)
# and the parameters of one run (ldo_run.inc), which is rewritten before
# every run.

def write_includes(env):
    work = env["dir"]
    (work / "ldo_corner.inc").write_text(
        "* corner of the ldo runs\n.include %s\n.include %s\n" % (env["header"], env["netlist"]))
    (work / "ldo_transient.inc").write_text(
        "* shared transient settings\n%s\n" % spice.TRANSIENT_OPTIONS)


def run_deck(env, deck, name, parameters=None, initial=None, transient=True):
    lines = ["* parameters of %s" % name]
    for key, value in sorted((parameters or {}).items()):
        lines.append(".param %s = %.9g" % (key, value))
    if initial:
        lines.append(".ic " + " ".join("v(%s)=%.9g" % item for item in sorted(initial.items())))
    (env["dir"] / "ldo_run.inc").write_text("\n".join(lines) + "\n")
    text = (DECKS / deck).read_text()
    if transient and ".include ldo_transient.inc" not in text:
        raise spice.SimulationError("%s does not include the shared transient options" % deck)
    if transient and measure.tran_max_step(text) > spice.MAX_STEP:
        raise spice.SimulationError("%s: maximum step above %g s" % (deck, spice.MAX_STEP))
    return spice.run(text, env["dir"], name)


# ----------------------------------------------------------------------------
# Run and measure
# ----------------------------------------------------------------------------

def check_rails(table, name, supply):
    extremes = spice.check_rails(table, ["vreg", "gate"], 0.0, supply)
    for node, (lowest, highest) in extremes.items():
        print("%s: %s from %.4f V to %.4f V" % (name, node.upper(), lowest, highest))


def pulsed_line(env, supply):
    """Worst |dVREG/dVDD| for rail steps of +-5 % under the pulse-train load.

    Every level is a mean over LINE_CYCLES whole load cycles, before the
    step and at the end of the run, which follows the step by LINE_SETTLE.
    """
    stop = LINE_AT + LINE_EDGE + LINE_SETTLE + LINE_CYCLES * PULSE_PERIOD
    sensitivities = []
    for sign, name in ((1, "ldo_pulse_up"), (-1, "ldo_pulse_down")):
        run_deck(env, "ldo_pulse.sp", name,
                 {"load": LOAD_NOMINAL, "pulse_peak": PULSE_PEAK, "pulse_width": PULSE_WIDTH,
                  "pulse_edge": PULSE_EDGE, "pulse_delay": PULSE_DELAY,
                  "pulse_period": PULSE_PERIOD, "step_at": LINE_AT, "step_edge": LINE_EDGE,
                  "step_frac": sign * LINE_STEP, "t_stop": stop})
        table = spice.read_table(env["dir"] / "ldo_pulse.txt", ["vreg", "gate", "vdd"])
        check_rails(table, name, supply * (1 + LINE_STEP))
        last = table["time"][-1]
        if last < stop * (1 - 1e-6):
            raise measure.MeasureError("%s ended at %g s, before %g s" % (name, last, stop))
        before = measure.cycle_mean(table["time"], table["vreg"], LINE_AT, PULSE_PERIOD,
                                    LINE_CYCLES, name)
        after = measure.cycle_mean(table["time"], table["vreg"], last, PULSE_PERIOD,
                                   LINE_CYCLES, name)
        settled = measure.cycle_mean(table["time"], table["vreg"],
                                     last - LINE_CYCLES * PULSE_PERIOD, PULSE_PERIOD,
                                     LINE_CYCLES, name)
        sensitivities.append(measure.step_sensitivity(before, after, settled,
                                                      LINE_STEP * supply))
    return max(sensitivities)


def main():
    env = spice.environment()
    supply = spice.param("vdd")
    target = spice.param("vref")
    work = env["dir"]

    write_includes(env)
    run_deck(env, "ldo_dc.sp", "ldo_dc", transient=False)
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
    figures["line_sensitivity_pulsed"] = pulsed_line(env, supply)

    droops = []
    for first, second, name in ((LOAD_LOW, LOAD_HIGH, "ldo_step_up"),
                                (LOAD_HIGH, LOAD_LOW, "ldo_step_down")):
        run_deck(env, "ldo_step.sp", name,
                 {"load_first": first, "load_second": second, "step_at": STEP_AT})
        step = spice.read_table(work / "ldo_step.txt", ["vreg", "gate"])
        check_rails(step, name, supply)
        droops.append(measure.droop_mv(step["time"], step["vreg"], STEP_AT))
    figures["droop_mv"] = max(droops)

    run_deck(env, "ldo_enable_start.sp", "ldo_enable_start",
             {"load": LOAD_LOW, "enable_at": ENABLE_AT})
    first = spice.read_table(work / "ldo_enable_start.txt", ["vreg", "en", "gate"])
    check_rails(first, "ldo_enable_start", supply)
    initial = measure.final_voltages((work / "ldo_enable_start.raw").read_text())
    run_deck(env, "ldo_enable_rest.sp", "ldo_enable_rest", {"load": LOAD_LOW}, initial)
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
