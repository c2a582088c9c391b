# ----------------------------------------------------------------------------
# osc.py  DCLO code search from measured array currents
# ----------------------------------------------------------------------------
"""Code space of the DCLO at one corner.

The leak_array's DC current into X is measured at fixed X voltages from 0 to
beyond V_trip for every bit alone and for every bit off (one DC deck). The
branches are independent, so a code's current I_code(V) is the sum of its
bits' currents (the driver rail drop, common to every bit, is the only
shared part). The period model is T = Q / I_eff + t_d, with I_eff the
harmonic mean of I_code(V) over the ramp from 0 to V_trip, which takes the
capacitance of X as constant over the ramp. Q and t_d are
fitted from two transient runs of the dclo at codes near the low and high
targets.

Band choice, coarse SAR, fine SAR and finer search run on this model. Every
found code is then run as a transient, and the measured frequency gives
reach_error_pct. Where that run misses the target by more than 0.05 %, the
target is corrected by the ratio of model to measured frequency and the
search repeated, at most twice. The N = 9 and N = 11 outputs (2.88 and
3.52 MHz) are searched and run the same way and give reach_n9_n11_error_pct.
The overlaps and the finer step are relative frequency steps computed
from the model at the found codes, so they rest on the measured DC currents
and not on transient periods.

carry_overlap_bits and carry_count also come from the model on the measured
currents, not from transient runs. Every coarse carry m * 2^k - 1 -> m * 2^k
(k >= 2) between the 2.56 and 3.84 MHz codes is judged by log2 of the fine
span at the code below the carry over the coarse step across it, so a value
below zero is a hole in the code space.
"""

import csv
import math
import re
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import models                  # noqa: E402
import spice                   # noqa: E402
import osc_measure as measure  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TARGETS_HZ     = {"2p56": 2.56e6, "3p2": 3.2e6, "3p84": 3.84e6}
MIDDLE_HZ      = {"2p88": 2.88e6, "3p52": 3.52e6}
COARSE_BITS    = 13
FINE_BITS      = 6
FINER_UNITS    = 32
BAND_MIN_LSB   = 20
START_CODES    = {"band": 0, "cc": 0, "cf": 32, "ct": 16}

# DC current sweep of X and comparator transfer sweep
SWEEP_STOP     = 0.26
SWEEP_STEP     = 0.01
TRIP_STEP      = 0.5e-3
# abstol reaches below a finer unit at ss. A tighter reltol changes no
# current and stalls the sweep at the pulse generator's nodes.
DC_OPTIONS     = ".option abstol=1e-16"
CHECK_CODES    = {"band": 0, "cc": 400, "cf": 32, "ct": 16}

# The DC solution gives the current into X on a grid of 2^-40 A (0.9 pA),
# which is more than a finer unit carries at ss. The fine and finer bits are
# therefore taken as their drawn fin weights times one unit current, fitted
# to every bit measured alone, and each bit is checked against its weight.
# Coarse bits are used as measured: bits 10 to 12 alone draw enough to drop
# the driver rail, and read up to 2.5 % low per fin at tt.
QUANTUM        = 2.0 ** -40
WEIGHT_TOL     = 0.05
ARRAY_WEIGHTS  = {"cf": [2 ** k for k in range(FINE_BITS)],
                  "ct": [1] * FINER_UNITS}
CHECK_TOL      = 0.01

# Transient runs. chgtol sits far below the charge of a fF node, so the
# truncation-error control sees the comparator and pulse edges and the trip
# is not left to fall anywhere inside one maximum step.
TRAN_OPTIONS   = ".option method=trap reltol=1e-4 chgtol=1e-19"
MAX_STEP       = 5e-9
# ngspice can stop on "timestep too small" at a comparator trip (2.88 MHz
# code at tt). Such a run is repeated once at a smaller maximum step, which
# moves the time points. At 3 and 4 ns the periods of that code agree
# within 5 ppm.
RETRY_STEP     = 4e-9
ENABLE_AT      = 2e-9
PERIODS        = 3
# The first two cycles after EN_OSC rises run up to 0.7 % short at ff while the
# array nodes settle, so they are left out of the period.
SETTLE_CYCLES  = 2
SETTLED_PPM    = 500
MEASURE_LEVEL  = 0.5            # of V_trip, on the rising ramp of X
PARALLEL_RUNS  = 2

# Model and search
GUESS_CX       = 330e-15
MODEL_TOL_PCT  = 0.05
CORRECTIONS    = 2
TUNING_POINTS  = 40
CARRY_MIN_BIT  = 2


def cpu_seconds():
    own = clock.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own + children.ru_utime + children.ru_stime


def bit_names():
    return (["cc%d" % k for k in range(COARSE_BITS)] + ["cf%d" % k for k in range(FINE_BITS)]
            + ["ct%d" % k for k in range(FINER_UNITS)])


def chosen_bits(codes):
    """Names of the bits that a code selects."""
    for field, top in (("cc", 2 ** COARSE_BITS - 1), ("cf", 2 ** FINE_BITS - 1), ("ct", FINER_UNITS)):
        value = codes[field]
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise measure.MeasureError("code %s = %r is out of range" % (field, value))
    names = ["cc%d" % k for k in range(COARSE_BITS) if codes["cc"] >> k & 1]
    names += ["cf%d" % k for k in range(FINE_BITS) if codes["cf"] >> k & 1]
    names += ["ct%d" % k for k in range(codes["ct"])]
    return names


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _fixed_sources(codes, high):
    chosen = set(chosen_bits(codes))
    # Code inputs are active low: a selected bit is driven to ground
    lines = ["v%s %s 0 dc %s" % (name, name, "0" if name in chosen else high) for name in bit_names()]
    lines.append("vband band 0 dc %s" % (high if codes["band"] else "0"))
    lines += ["vpark park 0 0", "vhold hold 0 0", "vrefl refl 0 0", "vsel sel 0 0"]
    return lines


def _dut():
    return "Xdut vreg 0 %s band park hold en refl sel x cmp p pgb dclo" % " ".join(bit_names())


def _array_ports():
    return "vreg 0 %s park x" % " ".join(bit_names())


def current_deck(header, env, supply):
    """X held by a source, with every bit alone and with all bits off.

    The deck holds every DC path into X: the arrays, the band switch and the
    reset device, with P held low. The comparator's input draws no DC current
    in these models, and its trip would stall the sweep at tight tolerances,
    so it is swept in a deck of its own.
    """
    lines = ["* current into X at fixed X voltages",
             header,
             ".include %s" % env["netlist"],
             DC_OPTIONS,
             "vreg vreg 0 {vref}",
             "ven en 0 {vdd}",
             "vp p 0 0",
             "vx x 0 dc 0"]
    lines += _fixed_sources({"band": 0, "cc": 0, "cf": 0, "ct": 0}, supply)
    lines += ["Xarray %s leak_array" % _array_ports(),
              "Xband vreg 0 band x band_cap",
              "Xpulse vreg 0 p en hold x pgb pulse_gen"]

    sweep = "dc vx 0 %g %g" % (SWEEP_STOP, SWEEP_STEP)
    control = [".control",
               sweep, "wrdata off0.txt i(vx)",
               "alter vband = %g" % supply, sweep, "wrdata off1.txt i(vx)",
               "alter vband = 0"]
    for name in bit_names():
        if name.startswith("cc"):
            control += ["alter v%s = 0" % name, sweep, "wrdata %s.txt i(vx)" % name,
                        "alter v%s = %g" % (name, supply)]
    for prefix in ARRAY_WEIGHTS:
        group = [name for name in bit_names() if name.startswith(prefix)]
        control += ["alter v%s = 0" % name for name in group]
        control += [sweep, "wrdata %s_all.txt i(vx)" % prefix]
        control += ["alter v%s = %g" % (name, supply) for name in group]
    check = chosen_bits(CHECK_CODES)
    control += ["alter v%s = 0" % name for name in check]
    control += [sweep, "wrdata check.txt i(vx)", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def trip_deck(header, env):
    lines = ["* comparator transfer on the charging node",
             header,
             ".include %s" % env["netlist"],
             "vreg vreg 0 {vref}",
             "vx x 0 dc 0",
             "Xcmp vreg 0 x cmp comparator",
             "Xmux vreg 0 cmp 0 0 p inject_mux",
             ".control",
             "dc vx 0 %g %g" % (SWEEP_STOP, TRIP_STEP),
             "wrdata trip.txt v(cmp)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_deck(header, env, codes, supply, stop, max_step=MAX_STEP):
    lines = ["* dclo free-running run",
             header,
             ".include %s" % env["netlist"],
             ".include %s" % (env["root"] / "circuits" / "dclo.sp"),
             TRAN_OPTIONS,
             "vreg vreg 0 {vref}",
             # EN_OSC holds X at ground through the operating point, then
             # releases it with a 100 ps edge through 10 kOhm
             "ven en_drive 0 PWL(0 0 %g 0 %g {vdd})" % (ENABLE_AT, ENABLE_AT + 1e-10),
             "Ren en_drive en 10k"]
    lines += _fixed_sources(codes, supply)
    lines.append(_dut())
    lines += [".control",
              "save v(x) v(xdut.xpulse.rst)",
              "tran 1n %g 0 %g" % (stop, max_step),
              "wrdata osc.txt v(x) v(xdut.xpulse.rst)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench:
    """DC currents, transient runs and the fitted period model at one corner."""

    def __init__(self, env):
        self.env = env
        self.supply = spice.param("vdd")
        self.vreg = spice.param("vref")
        self.header = models.transient_header(env["header"], env["dir"] / "models")
        self.runs = []
        self.cache = {}
        self.fits = {}
        self._measure_currents()

    # -------------------------------------------------------------------
    # DC currents
    # -------------------------------------------------------------------

    def _measure_currents(self):
        folder = self.env["dir"] / "currents"
        spice.run(trip_deck(self.header, self.env), folder, "trip")
        trip = spice.read_table(folder / "trip.txt", ["cmp"])
        self.v_trip = measure.trip_voltage(trip["time"], trip["cmp"], self.vreg / 2)
        spice.run(current_deck(self.header, self.env, self.supply), folder, "currents")

        first = spice.read_table(folder / "off0.txt", ["i"])
        self.voltages = first["time"]
        expected = int(round(SWEEP_STOP / SWEEP_STEP)) + 1
        if self.voltages.size != expected or abs(self.voltages[-1] - SWEEP_STOP) > 1e-9:
            raise measure.MeasureError("current sweep has %d points, expected %d"
                                       % (self.voltages.size, expected))

        self.false_points = 0

        def current(name):
            table = spice.read_table(folder / (name + ".txt"), ["i"])
            if not np.allclose(table["time"], self.voltages):
                raise measure.MeasureError("%s was swept at other X voltages" % name)
            values, count = measure.repair_false_points(table["i"], QUANTUM)
            self.false_points += count
            return values

        self.off = {0: current("off0"), 1: current("off1")}
        coarse = [name for name in bit_names() if name.startswith("cc")]
        self.alone = {name: current(name) for name in coarse}

        # A fine or finer bit alone carries a few solver quanta, so each
        # array is swept with every unit selected and shared out by the drawn
        # fin weights (the bits differ only in fin count).
        for prefix, weights in ARRAY_WEIGHTS.items():
            names = ["%s%d" % (prefix, k) for k in range(len(weights))]
            group = current(prefix + "_all") - self.off[0]
            unit = measure.unit_current([group], [sum(weights)], QUANTUM, WEIGHT_TOL)
            for name, weight in zip(names, weights):
                self.alone[name] = self.off[0] + weight * unit

        # A direct sweep of one code must match the sum of its bits, to
        # within the drop of the shared driver rail.
        direct = current("check")
        summed = self.code_current(CHECK_CODES)
        self.check_error = float(np.max(np.abs(summed / direct - 1)))
        if self.check_error > CHECK_TOL:
            raise measure.MeasureError("summed bit currents miss the direct sweep by %.3g"
                                       % self.check_error)

    def code_current(self, codes):
        return measure.code_current(self.off[codes["band"]], self.alone, chosen_bits(codes))

    def effective_current(self, codes):
        return measure.harmonic_current(self.voltages, self.code_current(codes), self.v_trip)

    # -------------------------------------------------------------------
    # Transient runs
    # -------------------------------------------------------------------

    def _transient(self, codes, guess_hz):
        key = (codes["band"], codes["cc"], codes["cf"], codes["ct"])
        name = "tran_b%d_cc%d_cf%d_ct%d" % key
        folder = self.env["dir"] / name
        stop = ENABLE_AT + (PERIODS + SETTLE_CYCLES + 0.6) / guess_hz
        started = resource.getrusage(resource.RUSAGE_CHILDREN)
        max_step = MAX_STEP
        try:
            spice.run(oscillator_deck(self.header, self.env, codes, self.supply, stop), folder, name)
        except spice.SimulationError:
            log = (folder / (name + ".log")).read_text(errors="replace")
            if not re.search(r"timestep too small", log, re.IGNORECASE):
                raise
            max_step = RETRY_STEP
            spice.run(oscillator_deck(self.header, self.env, codes, self.supply, stop, max_step),
                      folder, name + "_retry")
        table = spice.read_table(folder / "osc.txt", ["x", "rst"])
        level = MEASURE_LEVEL * self.v_trip
        cycle = measure.periods(table["time"], table["x"], level, skip=SETTLE_CYCLES)
        if np.ptp(cycle) / np.mean(cycle) * 1e6 > SETTLED_PPM:
            raise measure.MeasureError("%s: periods spread by more than %d ppm" % (name, SETTLED_PPM))
        widths, residuals = measure.reset_pulses(table["time"], table["rst"], table["x"],
                                                 self.vreg / 2, skip=SETTLE_CYCLES)
        return {"codes": dict(codes), "f": 1 / float(np.mean(cycle)),
                "spread_ppm": float(np.ptp(cycle) / np.mean(cycle) * 1e6),
                "cycles": float((table["time"][-1] - ENABLE_AT) * np.mean(1 / cycle)),
                "reset_width": float(np.min(widths)), "residual": float(np.max(residuals)),
                "steps": int(table["time"].size), "max_step": max_step, "started": started}

    def transients(self, code_list):
        """Measured frequency of each code, two runs at a time."""
        todo = []
        for codes in code_list:
            key = (codes["band"], codes["cc"], codes["cf"], codes["ct"])
            if key not in self.cache and key not in [item[0] for item in todo]:
                guess = self.model(codes) if codes["band"] in self.fits else self.guess(codes)
                if guess <= 0:
                    raise measure.MeasureError("code %s does not oscillate by the model" % (key,))
                todo.append((key, codes, guess))
        cpu_before = cpu_seconds()
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            results = list(pool.map(lambda item: self._transient(item[1], item[2]), todo))
        share = (cpu_seconds() - cpu_before) / max(1, sum(r["cycles"] for r in results))
        for (key, _, _), result in zip(todo, results):
            result["cpu_per_cycle"] = share
            result["model_hz"] = self.model(result["codes"]) if key[0] in self.fits else float("nan")
            self.cache[key] = result
            self.runs.append(result)
        return [self.cache[(c["band"], c["cc"], c["cf"], c["ct"])]["f"] for c in code_list]

    # -------------------------------------------------------------------
    # Period model
    # -------------------------------------------------------------------

    def guess(self, codes):
        current = self.effective_current(codes)
        return measure.model_frequency(current, GUESS_CX * self.v_trip, 0.0)

    def fit(self, band):
        """Q and t_d of one band from runs at codes near the low and high targets."""
        rough = lambda codes: self.guess(codes) if codes["band"] == band else 0.0  # noqa: E731
        ends = [search_codes(rough, target, bands=(band,))
                for target in (min(TARGETS_HZ.values()), max(TARGETS_HZ.values()))]
        frequencies = self.transients(ends)
        currents = [self.effective_current(codes) for codes in ends]
        self.fits[band] = measure.fit_period(currents, [1 / f for f in frequencies])
        for codes in ends:
            key = (codes["band"], codes["cc"], codes["cf"], codes["ct"])
            self.cache[key]["model_hz"] = self.model(codes)

    def model(self, codes):
        if codes["band"] not in self.fits:
            self.fit(codes["band"])
        charge, delay = self.fits[codes["band"]]
        return measure.model_frequency(self.effective_current(codes), charge, delay)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def search_codes(frequency, target_hz, bands=(0, 1)):
    """Band, coarse SAR, fine SAR and finer binary search against a frequency function.

    Each SAR keeps a bit while the oscillator is not fast. The band capacitor
    is taken when band 0 would need fewer than BAND_MIN_LSB coarse LSBs.
    """
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise measure.MeasureError("target must be a positive frequency: %r" % target_hz)
    codes = dict(START_CODES, band=bands[0])

    def at(**change):
        return frequency(dict(codes, **change))

    if len(bands) > 1:
        probe = at(cc=64)
        if not (math.isfinite(probe) and probe > 0):
            raise measure.MeasureError("probe code gave no frequency")
        if target_hz / probe * 64 < BAND_MIN_LSB:
            codes["band"] = bands[1]

    for field, bits in (("cc", COARSE_BITS), ("cf", FINE_BITS)):
        codes[field] = 0
        for k in reversed(range(bits)):
            trial = codes[field] | 1 << k
            if at(**{field: trial}) <= target_hz:
                codes[field] = trial

    low, high = 0, FINER_UNITS
    while high - low > 1:
        middle = (low + high) // 2
        if at(ct=middle) <= target_hz:
            low = middle
        else:
            high = middle
    codes["ct"] = min((low, high), key=lambda ct: abs(at(ct=ct) - target_hz))
    codes["f"] = frequency(dict(codes))
    return codes


def reach(bench, target_hz):
    """Model search, checked by a transient run and corrected by its ratio."""
    goal = target_hz
    tried = []
    for _ in range(1 + CORRECTIONS):
        codes = search_codes(bench.model, goal)
        measured = bench.transients([codes])[0]
        tried.append(dict(codes, f=measured, model=codes["f"]))
        if measure.error_pct(measured, target_hz) <= MODEL_TOL_PCT:
            break
        goal *= codes["f"] / measured
    best = min(tried, key=lambda item: abs(item["f"] - target_hz))
    return {field: best[field] for field in ("band", "cc", "cf", "ct", "f")}


def search(env, target_hz, bench=None):
    """Codes for target_hz; f is the transient-measured frequency at them."""
    return reach(bench or Bench(env), target_hz)


# ----------------------------------------------------------------------------
# Code-space figures
# ----------------------------------------------------------------------------

def code_space(model, codes):
    """Fine and finer overlap and the largest finer step at a found code."""
    f = lambda **change: model(dict(codes, **change))  # noqa: E731
    centre = f()

    coarse_steps = [abs(f(cc=codes["cc"] + 1) - centre)] if codes["cc"] < 2 ** COARSE_BITS - 1 else []
    if codes["cc"] > 0:
        coarse_steps.append(abs(centre - f(cc=codes["cc"] - 1)))
    fine_bits = measure.overlap_bits(abs(f(cf=2 ** FINE_BITS - 1) - f(cf=0)), coarse_steps)

    fine_steps = []
    if codes["cf"] < 2 ** FINE_BITS - 1:
        fine_steps.append(abs(f(cf=codes["cf"] + 1) - centre))
    if codes["cf"] > 0:
        fine_steps.append(abs(centre - f(cf=codes["cf"] - 1)))
    finer_bits = measure.overlap_bits(abs(f(ct=FINER_UNITS) - f(ct=0)), fine_steps)

    finer_step = measure.steps_pct([f(ct=ct) for ct in range(FINER_UNITS + 1)])
    return fine_bits, finer_bits, finer_step


def band_ranges(model, low, high):
    """(band, first CC, last CC) of each band that the search uses between two codes.

    When the two codes lie in different bands, each band runs to the switch
    frequency, where band 0 needs BAND_MIN_LSB coarse LSBs.
    """
    if low["band"] == high["band"]:
        return [(low["band"], low["cc"], high["cc"])]
    switch = model(dict(START_CODES, band=0, cc=64)) * BAND_MIN_LSB / 64
    if not (math.isfinite(switch) and switch > 0):
        raise measure.MeasureError("probe code gave no frequency")
    return [(low["band"], low["cc"], search_codes(model, switch, bands=(low["band"],))["cc"]),
            (high["band"], search_codes(model, switch, bands=(high["band"],))["cc"], high["cc"])]


def carry_overlap(model, low, high):
    """Smallest fine overlap over the major coarse carries between two codes, and their count.

    The fine span (CF from 0 to full) is taken at the code below each carry
    and the coarse step across it at CF = 0, both with CT at mid-range, so
    the figure falls below zero exactly where the fine array cannot bridge
    the carry.
    """
    overlaps = {}
    for band, first, last in band_ranges(model, low, high):
        for upper in measure.carry_codes(first, last, CARRY_MIN_BIT, COARSE_BITS):
            below = dict(START_CODES, band=band, cc=upper - 1, cf=0)
            span = model(dict(below, cf=2 ** FINE_BITS - 1)) - model(below)
            step = model(dict(below, cc=upper)) - model(below)
            overlaps[(band, upper)] = measure.overlap_bits(span, [step])
    return measure.worst(overlaps, largest=False)[1], len(overlaps)


def write_tuning(bench, path):
    rows = [["source", "band", "cc", "cf", "ct", "f_hz"]]
    for cc in np.unique(np.round(np.geomspace(1, 2 ** COARSE_BITS - 1, TUNING_POINTS)).astype(int)):
        codes = dict(START_CODES, cc=int(cc))
        rows.append(["model", 0, int(cc), 32, 16, "%.6e" % bench.model(codes)])
    for run in bench.runs:
        codes = run["codes"]
        rows.append(["transient", codes["band"], codes["cc"], codes["cf"], codes["ct"],
                     "%.6e" % run["f"]])
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(rows)


def write_runs(bench, path):
    columns = ["band", "cc", "cf", "ct", "f_hz", "model_hz", "spread_ppm", "cycles",
               "cpu_per_cycle_s", "reset_width_ns", "residual_mv", "steps", "max_step_ns"]
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(columns)
        for run in bench.runs:
            codes = run["codes"]
            out.writerow([codes["band"], codes["cc"], codes["cf"], codes["ct"],
                          "%.7e" % run["f"], "%.7e" % run["model_hz"], "%.1f" % run["spread_ppm"],
                          "%.2f" % run["cycles"], "%.2f" % run["cpu_per_cycle"],
                          "%.3f" % (run["reset_width"] * 1e9), "%.4f" % (run["residual"] * 1e3),
                          run["steps"], "%g" % (run["max_step"] * 1e9)])


def main():
    env = spice.environment()
    bench = Bench(env)
    found = {label: reach(bench, target) for label, target in TARGETS_HZ.items()}
    middle = {label: reach(bench, target) for label, target in MIDDLE_HZ.items()}

    errors, fine_bits, finer_bits, finer_steps = {}, {}, {}, {}
    for label, codes in found.items():
        errors[label] = measure.error_pct(codes["f"], TARGETS_HZ[label])
        fine_bits[label], finer_bits[label], finer_steps[label] = code_space(bench.model, codes)
    middle_errors = {label: measure.error_pct(codes["f"], MIDDLE_HZ[label])
                     for label, codes in middle.items()}
    carry_bits, carry_count = carry_overlap(bench.model, found["2p56"], found["3p84"])

    # f_top comes from the model, not from a transient run
    top = bench.model({"band": 0, "cc": 2 ** COARSE_BITS - 1, "cf": 2 ** FINE_BITS - 1,
                       "ct": FINER_UNITS})
    write_tuning(bench, env["dir"] / "tuning.csv")
    write_runs(bench, env["dir"] / "transients.csv")
    charge, delay = bench.fits[0]

    print("reach_error_pct = %.5f" % measure.worst(errors, largest=True)[1])
    print("reach_n9_n11_error_pct = %.5f" % measure.worst(middle_errors, largest=True)[1])
    print("fine_overlap_bits = %.4f" % measure.worst(fine_bits, largest=False)[1])
    print("finer_overlap_bits = %.4f" % measure.worst(finer_bits, largest=False)[1])
    print("finer_step_pct = %.5f" % measure.worst(finer_steps, largest=True)[1])
    print("carry_overlap_bits = %.4f" % carry_bits)
    print("carry_count = %d" % carry_count)
    print("f_top_mhz = %.4f" % (top / 1e6))
    for label, codes in list(found.items()) + list(middle.items()):
        for field in ("band", "cc", "cf", "ct"):
            print("%s_%s = %d" % (field, label, codes[field]))
    print("q_fc = %.4f" % (charge * 1e15))
    print("t_d_ns = %.3f" % (delay * 1e9))
    print("v_trip_v = %.4f" % bench.v_trip)
    print("false_dc_points = %d" % bench.false_points)
    print("cpu_s = %.1f" % cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, models.ModelError) as error:
        print("osc: %s" % error, file=sys.stderr)
        sys.exit(1)
