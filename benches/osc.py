# ----------------------------------------------------------------------------
# osc.py  DCLO code search on its regulator
# ----------------------------------------------------------------------------
"""Code space of the DCLO at one corner.

The charging current of a code is counted in coarse LSBs. The fine and finer
units and the reverse leakage of deselected units are measured at the corner
on the coarse and fine unit stacks and the steered finer cell of the
leak_array (a DC deck of the unit bench with 10^6 fins, because the whole
array has no DC solution that Newton reaches),
and the coarse bits are binary by their drawn fins. The period model is
T = Q / units + t_d, with Q and t_d of each band fitted to two transient runs
of the dclo on its regulator at codes near the low and high targets.

Band choice, coarse SAR, fine SAR and finer search run on this model. Every
found code is then run as a transient, and the measured frequency gives
reach_error_pct. Where that run misses the target by more than 0.05 %, the
target is corrected by the ratio of model to measured frequency and the
search repeated, at most twice. The N = 9 and N = 11 outputs (2.88 and
3.52 MHz) are searched and run the same way and give reach_n9_n11_error_pct.
The fine and finer overlaps and the finer step come from the oscillator's
own periods: the run at each of the 2.56, 3.2 and 3.84 MHz codes goes on
after its reach window with code steps (osc_measure.step_segments). The
same three figures from the model are printed beside them with the suffix
_dc. The carry overlap is a relative frequency step of the model.
"""

import csv
import math
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import models                  # noqa: E402
import spice                   # noqa: E402
import unit_leakage            # noqa: E402
import osc_measure as measure  # noqa: E402
import run_cost                # noqa: E402
import finer_hold              # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TARGETS_HZ     = {"2p56": 2.56e6, "3p2": 3.2e6, "3p84": 3.84e6}
MIDDLE_HZ      = {"2p88": 2.88e6, "3p52": 3.52e6}
COARSE_BITS    = 13
FINE_BITS      = 6
FINER_UNITS    = 32
# Band 1 is taken when band 0 is already fast at CC = BAND_MIN_LSB (CF and
# CT at mid-range), the rule and code of the sequencer's band trial
BAND_MIN_LSB   = 128
START_CODES    = {"band": 0, "cc": 0, "cf": 32, "ct": 16}

# Units of the leak_array as drawn (flavour, stack depth, gate length in nm).
# The finer unit is the whole steered cell from the array generator.
COARSE_UNIT    = ("slvt", 2, 21)
# A deselected coarse bit ties its middle node to its grounded source, so only
# the device next to X leaks back out of X
COARSE_TIED    = ("slvt", 1, 21)
FINE_UNIT      = ("lvt", 1, 21)
FINER_UNIT     = unit_leakage.FINER_CELL
UNIT_TRIPS     = (0.15, 0.18)

# Comparator transfer sweep
TRIP_STOP      = 0.26
TRIP_STEP      = 0.5e-3

# Transient runs on the igcmod = 0 copies of the kit cards. On the kit's own
# cards the tt run at CC = 256 stopped at 1.56 us with "timestep too small"
# at VREFIN, so the bench prints the offset between the two cards instead.
DECK           = Path(__file__).resolve().parent / "osc_tran.sp"
CARDS          = "igc0"
REFIN_OHM      = 50e3
REFIN_WIRE     = 50e-15
ENABLE_AT      = 2e-9
PERIODS        = 4
# After EN_OSC rises the period still settles for some cycles. Each reset
# kicks the regulator, whose answer rings from cycle to cycle, and the inner
# nodes of the stacked units charge on toward their running voltages (each
# period step about 0.84 of the one before at tt). The first ten cycles are
# left out.
SETTLE_CYCLES  = 10
# On the ideal rail nothing slow is left to settle: in the CI run of commit
# 6ff8576 the frequency of the periods after the sixth edge was within 1.3 ppm
# of that after the tenth at tt, ss and ff.
IDEAL_SETTLE   = 6
SETTLED_PPM    = 500
MEASURE_LEVEL  = 0.5            # of V_trip, on the rising ramp of X
PARALLEL_RUNS  = 2
# OSDI devices carry no convergence test of their own, and a run can stop on
# "timestep too small" after a false root. Such a run is repeated once at
# half the maximum step, which moves every time point. The rail check still
# applies to the repeated run.
RETRY_STEP     = 0.5e-9
# Code steps of the running oscillator, for the overlap and finer-step rows:
# a segment leaves out the period in which its code changes and STEP_SETTLE
# more, then averages STEP_PERIODS; its length adds STEP_SLACK of a period
# to the model's guess. A code is asked for with a 100 ps edge and reaches
# the array at the next reset. At ss selecting 12 finer units at once draws
# the charge of their switch gates from VREG: at the 2.56 MHz code the two
# periods after the step moved by +1.5 and +1.3 ns and the next by -0.04 ns,
# and the regulator's answer alternates in sign from period to period, so
# three periods are left out and an even number averaged.
STEP_SETTLE    = 3
STEP_PERIODS   = 4
STEP_SLACK     = 0.6
STEP_EDGE      = 100e-12
# The reset pulse of the dclo clocks the bench's code latch
LATCH_CLOCK    = "xdut.xpulse.rst"
LATCH_MODEL    = ".model code_latch sw vt={vref/2} vh=0.02 ron=5k roff=1e15"
# Instance path of the leak_array in osc_tran.sp, for the finer stack hold
HOLD_PREFIX    = "xdut.xarray"

# Model and search
GUESS_CX       = 330e-15
# A fit run's length comes from the guess, which takes C_X as GUESS_CX times
# cscale although the drain capacitance does not scale with it. At ff the
# band 0 fit runs ran 14 % slower than their guess (304.6 ns at CC 19 against
# 263 ns), so a run of ten settling and four judged periods ended after 12
# rising edges and the bench stopped with fewer than two periods. A fit run
# is therefore made for a frequency of GUESS_SLACK times its guess.
GUESS_SLACK    = 0.8
BAND_CAP       = 1.4e-12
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


def check_codes(codes):
    for field, top in (("cc", 2 ** COARSE_BITS - 1), ("cf", 2 ** FINE_BITS - 1), ("ct", FINER_UNITS)):
        value = codes[field]
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise measure.MeasureError("code %s = %r is out of range" % (field, value))
    if codes["band"] not in (0, 1):
        raise measure.MeasureError("band = %r is out of range" % codes["band"])


def chosen_bits(codes):
    """Names of the bits that a code selects."""
    check_codes(codes)
    names = ["cc%d" % k for k in range(COARSE_BITS) if codes["cc"] >> k & 1]
    names += ["cf%d" % k for k in range(FINE_BITS) if codes["cf"] >> k & 1]
    names += ["ct%d" % k for k in range(codes["ct"])]
    return names


# ----------------------------------------------------------------------------
# Include files of the transient deck
# ----------------------------------------------------------------------------

def corner_include(header_text, netlist, root):
    return "\n".join(["* corner header, cells and the dclo level", header_text.rstrip(),
                      ".include %s" % netlist,
                      ".include %s" % (Path(root) / "circuits" / "dclo.sp"), ""])


def rail_include(regulated):
    if regulated:
        return "\n".join(["* regulator from VDD, VREFIN from the chip reference through 50 kOhm",
                          "Vdd      vdd      0 {vdd}",
                          "Vrefin   vref_src 0 {vref}",
                          "Rrefin   vref_src vrefin %g" % REFIN_OHM,
                          "Crefin   vrefin   0 {%g*cscale}" % REFIN_WIRE,
                          "Ven_reg  en_reg   0 {vdd}",
                          "Xldo     vdd 0 vrefin en_reg vreg ldo", ""])
    return "\n".join(["* ideal rail at the chip reference", "Vreg     vreg     0 {vref}", ""])


def code_include(codes, high):
    chosen = set(chosen_bits(codes))
    lines = ["* BAND, CC, CF and CT (code inputs active low)",
             "Vband    band     0 %s" % (high if codes["band"] else "0")]
    for name in bit_names():
        port = name[:2] + "b" + name[2:]
        lines.append("V%-7s %-8s 0 %s" % (port, port, "0" if name in chosen else high))
    return "\n".join(lines) + "\n"


def segment_code_include(segments, starts, high, edge=STEP_EDGE):
    """Code sources that take each segment's code at the first reset after its start.

    The first segment's code holds from the start of the run. A bit that
    keeps its level through the run is a plain source. One that changes is
    asked for by a PWL with an edge of `edge` at each later start and passed
    to its code input by a latch that is open while the reset pulse is high
    (and through the operating point), as a register clocked by the reset
    would. A unit that is switched while X ramps moves its drain's charge
    onto X: at ss the period with the change moved by about 2.7 % and the
    regulator rang for several periods after it, more than the fine step.
    """
    if len(segments) != len(starts) or not segments or not starts[0] >= 0:
        raise measure.MeasureError("one start time a segment is needed, none before 0")
    if any(later - earlier <= edge for earlier, later in zip(starts, starts[1:])):
        raise measure.MeasureError("segment starts must be further apart than the edge")
    levels = [set(chosen_bits(codes)) for codes in segments]
    bands = [codes["band"] for codes in segments]
    if len(set(bands)) != 1:
        raise measure.MeasureError("a code-step run keeps its band")
    lines = ["* BAND, CC, CF and CT (code inputs active low), a code a segment",
             "Vband    band     0 %s" % (high if bands[0] else "0")]
    latched = []
    for name in bit_names():
        port = name[:2] + "b" + name[2:]
        values = ["0" if name in chosen else "%g" % high for chosen in levels]
        if len(set(values)) == 1:
            lines.append("V%-7s %-8s 0 %s" % (port, port, values[0]))
            continue
        points = ["0 %s" % values[0]]
        for start, before, after in zip(starts[1:], values, values[1:]):
            points.append("%.6e %s %.6e %s" % (start, before, start + edge, after))
        lines.append("V%-7s %-8s 0 PWL(%s)" % ("q" + port, "q" + port, " ".join(points)))
        latched.append(port)
    if latched:
        lines += ["* latch of the changing bits: open while the reset pulse is high, and",
                  "* until 1 ns so that the operating point takes the first code; 5 kOhm",
                  "* (a logic output) into 1 fF",
                  LATCH_MODEL,
                  "Vlatch_init latch_init 0 PWL(0 %g 1n %g 1.1n 0)" % (high, high),
                  "Blatch   latch_open 0 V = max(v(%s), v(latch_init))" % LATCH_CLOCK]
        for port in latched:
            lines += ["S%-7s q%-7s %-8s latch_open 0 code_latch" % (port, port, port),
                      "C%-7s %-8s 0 1f" % (port, port)]
    return "\n".join(lines) + "\n"


def stop_include(stop, max_step):
    if not 0 < max_step <= spice.MAX_STEP:
        raise spice.SimulationError("maximum step %g s is outside 0 to %g s" % (max_step, spice.MAX_STEP))
    return "* stop time and maximum step\n.csparam tstop = %.9e\n.csparam tmax  = %.3e\n" % (
        stop, max_step)


def deck_text():
    """The plain deck, checked against the shared transient settings."""
    text = DECK.read_text()
    if spice.TRANSIENT_OPTIONS not in text.splitlines():
        raise spice.SimulationError("osc_tran.sp does not use the shared transient options")
    if "tran 1n $&tstop 0 $&tmax" not in text:
        raise spice.SimulationError("osc_tran.sp does not take its maximum step from tmax")
    return text


def trip_deck(header_text, netlist):
    lines = ["* comparator transfer on the charging node",
             header_text.rstrip(),
             ".include %s" % netlist,
             "vreg vreg 0 {vref}",
             "vx x 0 dc 0",
             "Xcmp vreg 0 x cmp comparator",
             "Xmux vreg 0 cmp 0 0 p inject_mux",
             ".control",
             "dc vx 0 %g %g" % (TRIP_STOP, TRIP_STEP),
             "wrdata trip.txt v(cmp)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Units of the array
# ----------------------------------------------------------------------------

def array_units(results, trip):
    """Fine and finer ratios and reverse/forward ratios of the drawn units.

    r_fine is the coarse LSB over the fine LSB, r_finer the fine LSB over the
    finer unit, both as forward currents at X = trip.
    """
    label = unit_leakage.trip_label(trip)
    entries = {}
    for name, unit in (("coarse", COARSE_UNIT), ("tied", COARSE_TIED), ("fine", FINE_UNIT),
                       ("finer", FINER_UNIT)):
        if (unit, label) not in results:
            raise measure.MeasureError("no unit result for %s at %s V" % (name, label))
        entries[name] = results[(unit, label)]
    return {"i_lsb": entries["coarse"]["fwd_a"],
            "r_fine": entries["coarse"]["fwd_a"] / entries["fine"]["fwd_a"],
            "r_finer": entries["fine"]["fwd_a"] / entries["finer"]["fwd_a"],
            "rho_coarse": entries["tied"]["rev_a"] / entries["coarse"]["fwd_a"],
            "rho_fine": entries["fine"]["rev_ratio"],
            "rho_finer": entries["finer"]["rev_ratio"]}


def unit_charge(codes, results, trip):
    """Current into X of every drawn unit at a code, in A, from per-fin unit results."""
    check_codes(codes)
    label = unit_leakage.trip_label(trip)
    counts = {COARSE_UNIT: (codes["cc"], 2 ** COARSE_BITS - 1),
              FINE_UNIT:   (codes["cf"], 2 ** FINE_BITS - 1),
              FINER_UNIT:  (codes["ct"], FINER_UNITS)}
    reverse = {COARSE_UNIT: COARSE_TIED}
    total = 0.0
    for unit, (selected, drawn) in counts.items():
        for needed in (unit, reverse.get(unit, unit)):
            if (needed, label) not in results:
                raise measure.MeasureError("no unit result for %s at %s V"
                                           % (unit_leakage.name_of(needed), label))
        forward = results[(unit, label)]["fwd_a"]
        back = results[(reverse.get(unit, unit), label)]["rev_a"]
        total += selected * forward - (drawn - selected) * back
    return total


def card_offset(codes, own, kit, trip):
    """Kit-card charging current less own-card current at a code, in own finer units."""
    label = unit_leakage.trip_label(trip)
    if (FINER_UNIT, label) not in own:
        raise measure.MeasureError("no finer unit result at %s V" % label)
    finer = own[(FINER_UNIT, label)]["fwd_a"]
    return (unit_charge(codes, kit, trip) - unit_charge(codes, own, trip)) / finer


def code_units(codes, units):
    """Charging current of a code in coarse LSBs, less the reverse leakage of deselected units."""
    check_codes(codes)
    fine = 1 / units["r_fine"]
    finer = fine / units["r_finer"]
    forward = codes["cc"] + codes["cf"] * fine + codes["ct"] * finer
    reverse = ((2 ** COARSE_BITS - 1 - codes["cc"]) * units["rho_coarse"]
               + (2 ** FINE_BITS - 1 - codes["cf"]) * fine * units["rho_fine"]
               + (FINER_UNITS - codes["ct"]) * finer * units["rho_finer"])
    return forward - reverse


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench:
    """Unit ratios, transient runs and the fitted period model at one corner."""

    def __init__(self, env, cards=CARDS):
        self.env = env
        self.supply = spice.param("vdd")
        self.vreg = spice.param("vref")
        self.cscale = spice.param("cscale")
        self.cards = cards
        if cards == "kit":
            self.header = Path(env["header"]).read_text()
        elif cards == "igc0":
            self.header = models.transient_header(env["header"], env["dir"] / "models")
        else:
            raise measure.MeasureError("unknown model cards %r" % cards)
        self.runs = []
        self.cache = {}
        self.fits = {}
        self._measure_units()

    # -------------------------------------------------------------------
    # Trip point and units
    # -------------------------------------------------------------------

    def _measure_units(self):
        folder = self.env["dir"] / "units"
        spice.run(trip_deck(self.header, self.env["netlist"]), folder, "trip")
        trip = spice.read_table(folder / "trip.txt", ["cmp"])
        self.v_trip = measure.trip_voltage(trip["time"], trip["cmp"], self.vreg / 2)

        # The unit deck runs once on the transient cards, for the model, and
        # once on the kit cards as signoff gives them, for the card offset.
        kit = self._unit_results(folder / "kit", self.env["header"])
        if self.cards == "kit":
            own = kit
        else:
            own_header = folder / "igc0" / "header.spice"
            own_header.parent.mkdir(parents=True, exist_ok=True)
            own_header.write_text(self.header)
            own = self._unit_results(folder / "igc0", own_header)
        # Finer stack nodes at their DC values, with a selected unit's drain at
        # the mean of X over a cycle, to hold them through the operating point
        self.hold_values = finer_hold.stack_values(self.header, self.env["netlist"],
                                                   folder / "hold", self.vreg, self.v_trip / 2)
        nearest = min(UNIT_TRIPS, key=lambda trip: abs(trip - self.v_trip))
        self.units = array_units(own, nearest)
        self.kit_units = array_units(kit, nearest)
        self.unit_currents = {"own": own, "kit": kit, "trip": nearest}

    def _unit_results(self, folder, header):
        chosen = [COARSE_UNIT, COARSE_TIED, FINE_UNIT, FINER_UNIT]
        output = folder / unit_leakage.RESULTS
        if output.exists():
            output.unlink()
        spice.run(unit_leakage.build_deck(str(header), self.env["netlist"], chosen,
                                          trips=UNIT_TRIPS), folder, "units")
        if not output.exists():
            raise spice.SimulationError("ngspice wrote no %s" % output)
        return unit_leakage.parse_log(output.read_text(), chosen, trips=UNIT_TRIPS)

    def card_offset(self, codes):
        """Charging current of the kit cards less that of the transient cards, in finer units."""
        own = self.unit_currents["own"]
        kit = self.unit_currents["kit"]
        return card_offset(codes, own, kit, self.unit_currents["trip"])

    def code_units(self, codes):
        return code_units(codes, self.units)

    # -------------------------------------------------------------------
    # Transient runs
    # -------------------------------------------------------------------

    def _transient(self, codes, guess_hz, regulated=True, stepped=False):
        key = (codes["band"], codes["cc"], codes["cf"], codes["ct"])
        name = "tran_b%d_cc%d_cf%d_ct%d" % key + ("" if regulated else "_ideal")
        folder = self.env["dir"] / name
        folder.mkdir(parents=True, exist_ok=True)
        settle = SETTLE_CYCLES if regulated else IDEAL_SETTLE
        reach_end = ENABLE_AT + (PERIODS + settle + 0.6) / guess_hz
        stop = reach_end
        (folder / "osc_corner.inc").write_text(corner_include(self.header, self.env["netlist"],
                                                              self.env["root"]))
        (folder / "osc_rail.inc").write_text(rail_include(regulated))
        if stepped:
            # The code steps follow the reach window in the same run. The
            # found code's own segment is the end of the reach window.
            segments = measure.step_segments(codes, COARSE_BITS, FINE_BITS, FINER_UNITS)
            lengths = [(1 + STEP_SETTLE + STEP_PERIODS + STEP_SLACK) / self.model(segment)
                       for _, segment in segments]
            starts = [reach_end - lengths[0], reach_end]
            for length in lengths[1:-1]:
                starts.append(starts[-1] + length)
            stop = starts[-1] + lengths[-1]
            (folder / "osc_codes.inc").write_text(
                segment_code_include([segment for _, segment in segments], starts, self.supply))
        else:
            (folder / "osc_codes.inc").write_text(code_include(codes, self.supply))
        max_step = spice.MAX_STEP
        (folder / "osc_stop.inc").write_text(stop_include(stop, max_step))
        (folder / "finer_hold.inc").write_text(finer_hold.include_text(HOLD_PREFIX, self.hold_values,
                                                                       codes["ct"]))
        cpu = []
        try:
            log = spice.run(deck_text(), folder, "osc_tran", cpu=cpu)
        except spice.SimulationError:
            log = (folder / "osc_tran.log").read_text(errors="replace").lower()
            if "timestep too small" not in log:
                raise
            max_step = RETRY_STEP
            (folder / "osc_stop.inc").write_text(stop_include(stop, max_step))
            log = spice.run(deck_text(), folder, "osc_tran_retry", cpu=cpu)
        rusage = run_cost.parse_rusage(log)

        table = spice.read_table(folder / "osc.txt", ["x", "rst", "vreg"])
        rails = spice.check_rails(table, ["x", "rst"], 0.0, self.vreg)
        rails.update(spice.check_rails(table, ["vreg"], 0.0, self.supply))
        level = MEASURE_LEVEL * self.v_trip
        steps = None
        if stepped:
            edges = measure.crossings(table["time"], table["x"], level)
            found = measure.segment_frequencies(edges, starts, STEP_SETTLE, STEP_PERIODS)
            steps = measure.step_rows([label for label, _ in segments], found, FINER_UNITS,
                                      2 ** FINE_BITS - 1, measure.coarse_lsbs(segments))
            steps["segments"] = list(zip([label for label, _ in segments], found))
            # the reach figures come from the run up to the first code step
            inside = table["time"] <= reach_end
            table = {column: values[inside] for column, values in table.items()}
        cycle = measure.periods(table["time"], table["x"], level, skip=settle)
        spread = float(np.ptp(cycle) / np.mean(cycle) * 1e6)
        if spread > SETTLED_PPM:
            raise measure.MeasureError("%s: periods spread by %.0f ppm, more than %d"
                                       % (name, spread, SETTLED_PPM))
        widths, residuals = measure.reset_pulses(table["time"], table["rst"], table["x"],
                                                 self.vreg / 2, skip=settle)
        cycles = float((stop - ENABLE_AT) * np.mean(1 / cycle))
        return {"codes": dict(codes), "f": 1 / float(np.mean(cycle)), "spread_ppm": spread,
                "cycles": cycles, "cost": (rusage, cycles, sum(cpu)), "steps": steps,
                "judged_edges": measure.crossings(table["time"], table["x"], level)[settle:],
                "reset_width": float(np.min(widths)),
                "residual": float(residuals[np.argmax(np.abs(residuals))]),
                "steps_count": int(table["time"].size), "rails": rails, "regulated": regulated,
                "max_step": max_step,
                "vreg_dip": measure.reset_dip(table["time"], table["vreg"], table["rst"],
                                              self.vreg / 2, skip=settle)}

    def transients(self, code_list, regulated=True, stepped=None):
        """Measured frequency of each code, two runs at a time.

        stepped, when given, holds a flag for each code: such a run goes on
        with the code steps of the overlap and finer-step rows.
        """
        stepped = list(stepped) if stepped is not None else [False] * len(code_list)
        if len(stepped) != len(code_list):
            raise measure.MeasureError("one step flag a code is needed")
        todo = []
        for codes, steps in zip(code_list, stepped):
            key = (codes["band"], codes["cc"], codes["cf"], codes["ct"], regulated)
            cached = self.cache.get(key)
            if cached is not None and (cached["steps"] is not None or not steps):
                continue
            if key not in [item[0] for item in todo]:
                if codes["band"] in self.fits:
                    guess = self.model(codes)
                else:
                    guess = GUESS_SLACK * self.guess(codes)
                if guess <= 0:
                    raise measure.MeasureError("code %s does not oscillate by the model" % (key,))
                todo.append((key, codes, guess, steps))
        cpu_before = cpu_seconds()
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            results = list(pool.map(lambda item: self._transient(item[1], item[2], regulated, item[3]),
                                    todo))
        share = (cpu_seconds() - cpu_before) / max(1, len(results))
        for (key, _, _, _), result in zip(todo, results):
            result["cpu"] = share
            result["model_hz"] = self.model(result["codes"]) if key[0] in self.fits else float("nan")
            if key in self.cache:
                self.runs.remove(self.cache[key])
            self.cache[key] = result
            self.runs.append(result)
        return [self.cache[(c["band"], c["cc"], c["cf"], c["ct"], regulated)]["f"]
                for c in code_list]

    def run_of(self, codes, regulated=True):
        return self.cache[(codes["band"], codes["cc"], codes["cf"], codes["ct"], regulated)]

    # -------------------------------------------------------------------
    # Period model
    # -------------------------------------------------------------------

    def guess(self, codes):
        capacitance = (GUESS_CX + codes["band"] * BAND_CAP) * self.cscale
        charge = capacitance * self.v_trip / self.units["i_lsb"]
        return measure.model_frequency(self.code_units(codes), charge, 0.0)

    def fit(self, band):
        """Q and t_d of one band from runs at codes near the low and high targets."""
        rough = lambda codes: self.guess(codes) if codes["band"] == band else 0.0  # noqa: E731
        ends = [search_codes(rough, target, bands=(band,))
                for target in (min(TARGETS_HZ.values()), max(TARGETS_HZ.values()))]
        frequencies = self.transients(ends)
        units = [self.code_units(codes) for codes in ends]
        self.fits[band] = measure.fit_period(units, [1 / f for f in frequencies])
        for codes in ends:
            self.run_of(codes)["model_hz"] = self.model(codes)

    def model(self, codes):
        if codes["band"] not in self.fits:
            self.fit(codes["band"])
        charge, delay = self.fits[codes["band"]]
        return measure.model_frequency(self.code_units(codes), charge, delay)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def search_codes(frequency, target_hz, bands=(0, 1)):
    """Band, coarse SAR, fine SAR and finer binary search against a frequency function.

    Each SAR keeps a bit while the oscillator is not fast. The band capacitor
    is taken when band 0 is already fast at CC = BAND_MIN_LSB.
    """
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise measure.MeasureError("target must be a positive frequency: %r" % target_hz)
    codes = dict(START_CODES, band=bands[0])

    def at(**change):
        return frequency(dict(codes, **change))

    if len(bands) > 1:
        probe = at(cc=BAND_MIN_LSB)
        if not (math.isfinite(probe) and probe > 0):
            raise measure.MeasureError("probe code gave no frequency")
        if probe > target_hz:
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


def reach_all(bench, targets, stepped=()):
    """reach() for several targets, with the transient runs of each round side by side.

    The runs of the labels in stepped go on with the code steps."""
    goals = dict(targets)
    tried = {label: [] for label in targets}
    open_labels = list(targets)
    for _ in range(1 + CORRECTIONS):
        if not open_labels:
            break
        found = {label: search_codes(bench.model, goals[label]) for label in open_labels}
        measured = bench.transients([found[label] for label in open_labels],
                                    stepped=[label in stepped for label in open_labels])
        for label, frequency in zip(list(open_labels), measured):
            codes = found[label]
            tried[label].append(dict(codes, f=frequency, model=codes["f"]))
            if measure.error_pct(frequency, targets[label]) <= MODEL_TOL_PCT:
                open_labels.remove(label)
            else:
                goals[label] *= codes["f"] / frequency
    result = {}
    for label, target in targets.items():
        best = min(tried[label], key=lambda item: abs(item["f"] - target))
        result[label] = {field: best[field] for field in ("band", "cc", "cf", "ct", "f")}
    return result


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
    frequency, that of band 0 at CC = BAND_MIN_LSB.
    """
    if low["band"] == high["band"]:
        return [(low["band"], low["cc"], high["cc"])]
    switch = model(dict(START_CODES, band=0, cc=BAND_MIN_LSB))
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


def residual_pct(runs, v_trip):
    """Largest reset residual on X of any run, either sign, in % of V_trip."""
    if not (isinstance(v_trip, float) and math.isfinite(v_trip) and v_trip > 0):
        raise measure.MeasureError("trip voltage must be positive: %r" % (v_trip,))
    if not runs:
        raise measure.MeasureError("no transient runs")
    residuals = [run["residual"] for run in runs]
    if not all(isinstance(value, float) and math.isfinite(value) for value in residuals):
        raise measure.MeasureError("reset residual is not a finite number: %r" % residuals)
    return 100 * max(abs(value) for value in residuals) / v_trip


def finer_period_step(model, codes):
    """Period change of one finer unit at a code, from the fitted period model."""
    other = dict(codes, ct=codes["ct"] + 1 if codes["ct"] < FINER_UNITS else codes["ct"] - 1)
    return abs(1 / model(codes) - 1 / model(other))


def run_drifts(bench, t_ref=1 / 320e3):
    """Period drift of every transient over its judged cycles, finer units per REF cycle."""
    return [run_cost.drift_units_per_ref(run["judged_edges"], finer_period_step(bench.model, run["codes"]),
                                         t_ref)
            for run in bench.runs]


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
               "rail", "cpu_s", "reset_width_ns", "residual_mv", "steps", "x_min_v",
               "x_max_v", "vreg_min_v", "vreg_max_v", "vreg_dip_mv", "vreg_rise_mv", "max_step_ns"]
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(columns)
        for run in bench.runs:
            codes = run["codes"]
            out.writerow([codes["band"], codes["cc"], codes["cf"], codes["ct"],
                          "%.7e" % run["f"], "%.7e" % run["model_hz"], "%.1f" % run["spread_ppm"],
                          "%.2f" % run["cycles"], "regulator" if run["regulated"] else "ideal",
                          "%.1f" % run["cpu"],
                          "%.3f" % (run["reset_width"] * 1e9), "%.4f" % (run["residual"] * 1e3),
                          run["steps_count"], "%.4f" % run["rails"]["x"][0], "%.4f" % run["rails"]["x"][1],
                          "%.4f" % run["rails"]["vreg"][0], "%.4f" % run["rails"]["vreg"][1],
                          "%.3f" % (run["vreg_dip"][0] * 1e3), "%.3f" % (run["vreg_dip"][1] * 1e3),
                          "%g" % (run["max_step"] * 1e9)])


def main():
    global PARALLEL_RUNS
    if len(sys.argv) == 3 and sys.argv[1] == "--parallel" and sys.argv[2] in ("1", "2"):
        PARALLEL_RUNS = int(sys.argv[2])
    elif len(sys.argv) != 1:
        raise measure.MeasureError("usage: osc.py [--parallel 1|2]")
    env = spice.environment()
    bench = Bench(env)
    everything = reach_all(bench, dict(TARGETS_HZ, **MIDDLE_HZ), stepped=set(TARGETS_HZ))
    found = {label: everything[label] for label in TARGETS_HZ}
    middle = {label: everything[label] for label in MIDDLE_HZ}

    errors, fine_bits, finer_bits, finer_steps = {}, {}, {}, {}
    model_rows = {}
    for label, codes in found.items():
        errors[label] = measure.error_pct(codes["f"], TARGETS_HZ[label])
        model_rows[label] = code_space(bench.model, codes)
    # The rows themselves come from code steps of the running oscillator,
    # which go on from the reach window of each found code. A found code
    # whose best run came from a round without steps is run once more.
    nominal_codes = [{field: found[label][field] for field in ("band", "cc", "cf", "ct")}
                     for label in found]
    bench.transients(nominal_codes, stepped=[True] * len(nominal_codes))
    stepped = [bench.run_of(codes)["steps"] for codes in nominal_codes]
    for label, rows in zip(found, stepped):
        fine_bits[label] = rows["fine_overlap_bits"]
        finer_bits[label] = rows["finer_overlap_bits"]
        finer_steps[label] = rows["finer_step_pct"]
    middle_errors = {label: measure.error_pct(codes["f"], MIDDLE_HZ[label])
                     for label, codes in middle.items()}
    carry_bits, carry_count = carry_overlap(bench.model, found["2p56"], found["3p84"])

    # The 3.2 MHz code once more on an ideal rail, for the regulator's share
    nominal = {field: found["3p2"][field] for field in ("band", "cc", "cf", "ct")}
    ideal = bench.transients([nominal], regulated=False)[0]
    regulated = bench.run_of(nominal)
    dip, rise = regulated["vreg_dip"]

    # f_top comes from the model, not from a transient run
    top = bench.model({"band": 0, "cc": 2 ** COARSE_BITS - 1, "cf": 2 ** FINE_BITS - 1,
                       "ct": FINER_UNITS})
    write_tuning(bench, env["dir"] / "tuning.csv")
    write_runs(bench, env["dir"] / "transients.csv")

    print("kit_cards = %d" % (bench.cards == "kit"))
    print("reach_error_pct = %.5f" % measure.worst(errors, largest=True)[1])
    print("reach_n9_n11_error_pct = %.5f" % measure.worst(middle_errors, largest=True)[1])
    print("fine_overlap_bits = %.4f" % measure.worst(fine_bits, largest=False)[1])
    print("finer_overlap_bits = %.4f" % measure.worst(finer_bits, largest=False)[1])
    print("finer_step_pct = %.5f" % measure.worst(finer_steps, largest=True)[1])
    # The same figures from the period model on DC unit currents, for comparison
    print("fine_overlap_bits_dc = %.4f" % min(rows[0] for rows in model_rows.values()))
    print("finer_overlap_bits_dc = %.4f" % min(rows[1] for rows in model_rows.values()))
    print("finer_step_pct_dc = %.5f" % max(rows[2] for rows in model_rows.values()))
    for label, rows in zip(found, stepped):
        print("finer_ratio_%s = %.3f" % (label, rows["fine_step_hz"] / rows["finer_span_hz"]
                                         * FINER_UNITS))
        print("step_drift_ppm_per_us_%s = %.3f" % (label, rows["drift_hz_per_s"] * 1e-6
                                                     / found[label]["f"] * 1e6))
    print("carry_overlap_bits = %.4f" % carry_bits)
    print("carry_count = %d" % carry_count)
    print("f_top_mhz = %.4f" % (top / 1e6))
    for label, codes in list(found.items()) + list(middle.items()):
        for field in ("band", "cc", "cf", "ct"):
            print("%s_%s = %d" % (field, label, codes[field]))
    print("r_fine = %.4f" % bench.units["r_fine"])
    print("r_finer = %.4f" % bench.units["r_finer"])
    print("rev_ratio_coarse = %.4g" % bench.units["rho_coarse"])
    for band, (charge, delay) in sorted(bench.fits.items()):
        print("q_fc_band%d = %.4f" % (band, charge * bench.units["i_lsb"] * 1e15))
        print("t_d_ns_band%d = %.3f" % (band, delay * 1e9))
    print("v_trip_v = %.4f" % bench.v_trip)
    print("rail_offset_pct = %.4f" % (100 * (regulated["f"] / ideal - 1)))
    offset = bench.card_offset(nominal)
    print("card_offset_finer = %.2f" % offset)
    print("card_offset_pct = %.4f" % (100 * offset / bench.units["r_fine"] / bench.units["r_finer"]
                                      / bench.code_units(nominal)))
    print("vreg_dip_mv = %.4f" % (dip * 1e3))
    print("vreg_ramp_rise_mv = %.4f" % (rise * 1e3))
    print("reset_residual_pct = %.4f" % residual_pct(bench.runs, bench.v_trip))
    print("x_min_v = %.4f" % min(run["rails"]["x"][0] for run in bench.runs))
    print("x_max_v = %.4f" % max(run["rails"]["x"][1] for run in bench.runs))
    print("vreg_min_v = %.4f" % min(run["rails"]["vreg"][0] for run in bench.runs))
    print("vreg_max_v = %.4f" % max(run["rails"]["vreg"][1] for run in bench.runs))
    print("transient_runs = %d" % len(bench.runs))
    print("stepped_runs = %d" % sum(run["steps"] is not None for run in bench.runs))
    run_cost.print_cost([run["cost"] for run in bench.runs])
    print("drift_finer_per_ref = %.4f" % run_cost.worst_drift(run_drifts(bench)))
    print("cpu_s = %.1f" % cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, models.ModelError, run_cost.CostError) as error:
        print("osc: %s" % error, file=sys.stderr)
        sys.exit(1)
