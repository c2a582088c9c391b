# ----------------------------------------------------------------------------
# loop.py  closed-loop lock run on transistors with the logic
# ----------------------------------------------------------------------------

import argparse
import json
import re
import resource
import shutil
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import agree  # noqa: E402
import finer_hold  # noqa: E402
import loop_measure as lm  # noqa: E402
import models  # noqa: E402
import osc  # noqa: E402
import run_cost  # noqa: E402
import spice  # noqa: E402
from osc import Bench, reach  # noqa: E402

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

F_REF        = 320e3
T_REF        = 1.0 / F_REF
N_DIVIDE     = 10
T_OSC        = T_REF / N_DIVIDE
CT_OFFSET    = 4         # start this many finer units from the flip code
# The first compared REF edge comes early by this share of an oscillator
# period, so the Nth cycle is cut at about 0.7 of its ramp and X is never
# held far above ground waiting for a late edge.
PHASE_STEP   = 0.3
REF_CYCLES   = 26        # full run at tt: REF cycles after the start edge
SHORT_CYCLES = 10        # schematic run of the two-run form, started in lock
# injection_step and power of the two-run form come from the last REF cycles
# of its schematic run, after the phase step has passed
LATER_CYCLES = 5
TRACK_D      = 1         # update cycles per finer step
FIRST_EDGE   = 1.5e-6    # REF edge that starts the oscillator from park
# The logic leaves reset after the start edge, so its first decision reads a
# phase detector result of the running loop.
LOGIC_RESET  = FIRST_EDGE + T_REF / 2
REF_FALL     = 500e-9    # first falling REF edge samples ARM and INJ_EN
REF_RISE     = 1.0e-9    # edges of the reference clock source
WINDOW       = 8         # REF cycles at the end judged as locked
STOP_AFTER   = 50e-9     # run past the last REF edge
# Decisions that read a phase detector result of the group right after the
# phase step. The first decision (third REF edge) is the only one: its group
# starts from the short Nth cycle's smaller reset dump.
PHASE_EDGES  = 1

# Flip code search at a fixed code. The first group starts from park, and
# the Nth trips of later groups alternated by about 1.2 ns from one REF cycle
# to the next at tt, so the full run's probes judge the third group. The
# two-run form judges the second to keep CI within its time.
PROBE_CYCLES = {"full": 3, "two-run": 2}
PROBE_ROUNDS = 6         # rounds of two probes over all CF moves
FINER_UNITS  = 32
# Settling run on the model: REF cycles at most, and the start offsets,
# which are run on the model whatever the schematic run uses
MODEL_CYCLES  = 96
MODEL_OFFSETS = (4, -4)
RATIO_RANGE   = (3, 8)   # clamp of R and Q, as the logic's calibration
PROBE_TRIES  = 3         # CF moves
# Probes this many finer units apart or more give the margin's slope in code
# space; closer ones take it from the fit's finer step.
CODE_SPAN    = 4
PARALLEL     = 3
# With the kit's cards (gate tunnelling on) a flip-code run stopped on
# "timestep too small" at a comparator trip, so the runs use the copy with
# igcmod = 0 (see doc/failures/loop-kit-cards-timestep.md).
KIT_CARDS    = False
# A run that stops on "timestep too small" is repeated once at this maximum
# step, which moves every time point.
RETRY_STEP   = 0.7e-9
RETRY_RAMP   = 2e-6      # rails ramped in the transient operating point
# Instance path of the leak_array in loop.sp, whose finer stack nodes are held
# at their DC values through the transient operating point
HOLD_PREFIX  = "xdut.xosc.xarray"
OP_STEP      = 10e-9     # step of the transient operating point
# A run whose operating point fails (ff) is repeated with 1 ns steps in it
# and the rails at full value, which reached the operating point at every
# failing code tried, where the ramp failed at CT 21. Should that fail too,
# the rails are ramped as well.
RETRY_OP_STEP = 1e-9

ROOT   = Path(__file__).resolve().parents[1]
DECK   = ROOT / "benches" / "loop.sp"
COSIM  = ROOT / "benches" / "loop_cosim.inc"
LEVELS = [ROOT / "circuits" / "dclo.sp", ROOT / "circuits" / "daplo_analog.sp"]
RTL    = [ROOT / "rtl" / "tracker.sv", ROOT / "rtl" / "lock_detect.sv",
          ROOT / "benches" / "loop_fine_step.sv", ROOT / "benches" / "loop_logic.sv"]
MODEL_TB = ROOT / "benches" / "loop_model_tb.sv"

COLUMNS = ["v(ref)", "v(xdut.refl)", "v(xdut.pgb)", "v(xdut.x)", "v(xdut.sel)", "v(xdut.cmp)",
           "v(xdut.vreg)", "v(early)", "v(lock)", "v(loss)", "v(decision)",
           "v(decision_early)", "v(tick)", "i(vdd)", "ctn", "v(seld)", "cfn", "v(stuck)"]
NAMES   = ["ref", "refl", "pgb", "x", "sel", "cmp", "vreg", "early", "lock", "loss",
           "decision", "decision_early", "tick", "i_vdd", "ctn", "seld", "cfn", "stuck"]


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return clock.process_time() + children.ru_utime + children.ru_stime


# ----------------------------------------------------------------------------
# Include files of the deck
# ----------------------------------------------------------------------------

def ref_edges(cycles, phase_step=True):
    """Rising REF edges: the start edge, then cycles more, the first one early."""
    first = FIRST_EDGE + T_REF - (PHASE_STEP * T_OSC if phase_step else 0.0)
    return np.concatenate(([FIRST_EDGE], first + T_REF * np.arange(cycles)))


def ref_pwl(edges, high):
    """REF high at the start, low from REF_FALL, 50 % duty from each edge."""
    points = [(0.0, 0.0), (10e-9, high), (REF_FALL, high), (REF_FALL + REF_RISE, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + REF_RISE, high),
                   (edge + T_REF / 2, high), (edge + T_REF / 2 + REF_RISE, 0.0)]
    return "\n".join("+ %.9e %.4g" % point for point in points)


def corner_include(header_text, netlist, folder):
    lines = ["* corner header, cells and the levels above them", header_text.rstrip(),
             ".include %s" % netlist]
    for level in LEVELS:
        shutil.copy(level, folder / level.name)
        lines.append(".include %s" % level.name)
    return "\n".join(lines) + "\n"


def code_include(codes):
    def level(on):
        return "{vdd}" if on else "0"
    lines = ["* N and BAND",
             "Vband    band     0 %s" % level(codes["band"])]
    lines += ["Vn%d      n%d       0 %s" % (bit, bit, level(N_DIVIDE >> bit & 1)) for bit in range(4)]
    return "\n".join(lines) + "\n"


def start_include(codes, ct_start):
    """CT, CC and CF levels (active low) that the deck holds until EN_OSC rises."""
    def level(on):
        return "0" if on else "{vdd}"
    lines = ["* start codes CT %d, CC %d, CF %d, active low" % (ct_start, codes["cc"], codes["cf"])]
    lines += ["Vctbs%-4d ctb%d_start 0 %s" % (bit, bit, level(bit < ct_start))
              for bit in range(FINER_UNITS)]
    lines += ["Vccbs%-4d ccb%d_start 0 %s" % (bit, bit, level(codes["cc"] >> bit & 1))
              for bit in range(13)]
    lines += ["Vcfbs%-4d cfb%d_start 0 %s" % (bit, bit, level(codes["cf"] >> bit & 1))
              for bit in range(6)]
    return "\n".join(lines) + "\n"


def stimulus_include(edges, release, stop, high, max_step, ramp=0.0, op_step=OP_STEP):
    if max_step > spice.MAX_STEP:
        raise spice.SimulationError("maximum step %g s is above the shared %g s"
                                    % (max_step, spice.MAX_STEP))
    return ("* REF edges, logic reset, stop time and maximum step\n"
            "Vrefclk  ref_src  0 PWL(\n%s)\n"
            "Vrst     rst_n    0 PWL(0 0 %.9e 0 %.9e {vdd})\n"
            ".csparam tstop = %.9e\n"
            ".csparam tmax  = %.3e\n"
            ".csparam ramp  = %.3e\n"
            ".csparam opstep = %.3e\n" % (ref_pwl(edges, high), release, release + 50e-12,
                                           stop, max_step, ramp, op_step))


def logic_parameters(codes, ct_start, ratios):
    return ("localparam int CT_START = %d;\nlocalparam int CC_START = %d;\n"
            "localparam int CF_START = %d;\nlocalparam int D        = %d;\n"
            "localparam int R_UNITS  = %d;\nlocalparam int Q_UNITS  = %d;\n"
            "localparam int LOCK_WINDOW = %d;\n"
            % (ct_start, codes["cc"], codes["cf"], TRACK_D, ratios["r"], ratios["q"],
               ratios["window"]))


def compile_logic(folder, codes, ct_start, ratios):
    (folder / "loop_logic_params.svh").write_text(logic_parameters(codes, ct_start, ratios))
    target = folder / "loop_logic.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-s", "loop_logic", "-o", str(target)]
    result = subprocess.run(command + [str(path) for path in RTL], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise spice.SimulationError("iverilog failed:\n" + result.stderr)


def deck_text():
    """The plain deck, checked against the shared transient settings."""
    text = DECK.read_text()
    if spice.TRANSIENT_OPTIONS not in text.splitlines():
        raise spice.SimulationError("loop.sp does not use the shared transient options")
    if "tran 1n $&tstop 0 $&tmax" not in text.splitlines():
        raise spice.SimulationError("loop.sp does not take its maximum step from tmax")
    if "optran 0 0 0 $&opstep 10u $&ramp" not in text.splitlines():
        raise spice.SimulationError("loop.sp does not take its operating point step and"
                                    " supply ramp from opstep and ramp")
    return text


def retry_settings(log, max_step, ramp, op_step=OP_STEP):
    """Settings of the rerun after a time-step stop, or None when none is left.

    Returns (max_step, ramp, op_step, note). A failed transient operating
    point is rerun with 1 ns steps and the rails at full value, and if it
    fails again, with the rails ramped as well. A stop in the transient
    itself is rerun at the shorter maximum step, and if it stops there
    again, with the rails ramped as well. Each is tried once.
    """
    lines = [line for line in log.splitlines() if "timestep too small" in line.lower()]
    if not lines:
        return None
    if "transient op failed" in log.lower():
        if op_step > RETRY_OP_STEP:
            return max_step, ramp, RETRY_OP_STEP, (
                "the transient operating point failed, rerun with %.3g ns steps in it"
                % (RETRY_OP_STEP * 1e9))
        if ramp == 0:
            return max_step, RETRY_RAMP, op_step, (
                "the transient operating point failed again, rerun with the rails ramped"
                " over %.3g us" % (RETRY_RAMP * 1e6))
        return None
    # signoff voids a bench whose output carries ngspice's own words
    at = re.search(r"time\s*=\s*([-+0-9.eE]+)", lines[0])
    where = "at %.4g us" % (float(at.group(1)) * 1e6) if at else "in the transient"
    if max_step <= RETRY_STEP:
        if ramp > 0:
            return None
        return max_step, RETRY_RAMP, op_step, ("the time step collapsed %s again, rerun with"
                                               " the rails ramped over %.3g us"
                                               % (where, RETRY_RAMP * 1e6))
    return RETRY_STEP, ramp, op_step, ("the time step collapsed %s, rerun at a %.2g ns maximum"
                                       " step" % (where, RETRY_STEP * 1e9))


class Run:
    """One transient of the loop deck in a folder of its own."""

    def __init__(self, setup, name, codes, ct_start, edges, release, processes=None):
        self.folder = setup["dir"] / name
        self.folder.mkdir(parents=True, exist_ok=True)
        self.codes, self.ct_start, self.edges = dict(codes), ct_start, edges
        self.release = release
        self.setup = setup
        self.processes = processes
        self.cpu = []

    @property
    def retried(self):
        return bool(self.notes)

    def go(self):
        folder, setup = self.folder, self.setup
        (folder / "loop_corner.inc").write_text(
            corner_include(setup["header"], setup["netlist"], folder))
        (folder / "loop_codes.inc").write_text(code_include(self.codes))
        (folder / "loop_start.inc").write_text(
            start_include(self.codes, self.ct_start)
            + finer_hold.hold_include(setup["header"], setup["netlist"], setup["dir"] / "finer_hold",
                                      spice.param("vref"), HOLD_PREFIX, self.ct_start))
        stop = self.edges[-1] + STOP_AFTER
        shutil.copy(COSIM, folder / COSIM.name)
        compile_logic(folder, self.codes, self.ct_start, setup["ratios"])
        self.notes = []
        max_step, ramp, op_step = spice.MAX_STEP, 0.0, OP_STEP
        # A rerun keeps its process slot, so that it never waits behind a probe
        with setup["slots"]:
            while True:
                (folder / "loop_stimulus.inc").write_text(
                    stimulus_include(self.edges, self.release, stop, setup["supply"], max_step,
                                     ramp, op_step))
                try:
                    text = spice.run(deck_text(), folder, "loop", processes=self.processes,
                                     cpu=self.cpu)
                    break
                except spice.SimulationError:
                    log = (folder / "loop.log").read_text(errors="replace")
                    settings = retry_settings(log, max_step, ramp, op_step)
                    if settings is None:
                        raise
                    max_step, ramp, op_step, note = settings
                    (folder / "loop.log").rename(folder / ("loop_try%d.log"
                                                           % (len(self.notes) + 1)))
                    self.notes.append(note)
        self.rusage = run_cost.parse_rusage(text)
        table = lm.read_named_table(folder / "loop.txt", COLUMNS)
        self.table = {name: table[column] for name, column in zip(NAMES, COLUMNS)}
        self.table["time"] = table["time"]
        if self.table["time"][-1] < stop - 1e-9:
            raise spice.SimulationError("%s stopped at %.4g s" % (folder.name, self.table["time"][-1]))
        self.extremes = rail_check(self.table, setup)
        return self


def rail_check(table, setup):
    """X within 0..VREG and VREG within 0..VDD, printed by the caller."""
    extremes = spice.check_rails(table, ["x"], 0.0, setup["vreg"])
    extremes.update(spice.check_rails(table, ["vreg"], 0.0, setup["supply"]))
    return extremes


# ----------------------------------------------------------------------------
# Flip code
# ----------------------------------------------------------------------------

def probe(setup, codes, ct):
    """Margin of the second group's Nth trip and the phase detector's answer.

    The logic stays in reset, so CT is held at ct. The first group starts
    from park, the later ones follow an injected reset as in lock, and the
    last is judged.
    """
    name = "probe_b%d_cc%d_cf%d_ct%d" % (codes["band"], codes["cc"], codes["cf"], ct)
    edges = ref_edges(setup["probe_cycles"], phase_step=False)
    run = Run(setup, name, codes, ct, edges, release=1.0).go()
    table, half = run.table, setup["vreg"] / 2
    # The phase detector is clocked by REFL, the reference after ref_in
    level = lm.trip_level(table["time"], table["x"], table["cmp"], half, after=edges[-2])
    clocks = lm.crossings(table["time"], table["refl"], half, name="refl")
    clocks = clocks[clocks > edges[-1]]
    if clocks.size == 0:
        raise lm.MeasureError("%s: no REFL edge after the last REF edge" % name)
    margin = lm.nth_trip_margin(table["time"], table["x"], table["cmp"], table["sel"],
                                half, level, clocks[0])
    early = lm.sample(table["time"], table["early"], edges[-1] + 30e-9) > setup["supply"] / 2
    cycles = (table["time"][-1] - edges[0]) / T_OSC
    return {"ct": ct, "margin": margin, "early": bool(early), "extremes": run.extremes,
            "retried": run.retried, "failure": "; ".join(run.notes),
            "cost": (run.rusage, cycles, float(sum(run.cpu)))}


def retry_note(p):
    return " (%s)" % p["failure"] if p["retried"] else ""


def probes(setup, codes, cts):
    """Probe results of several CT codes, each code run once per search."""
    done = setup.setdefault("probes", {})
    key = lambda ct: (codes["band"], codes["cc"], codes["cf"], ct)  # noqa: E731
    todo = [ct for ct in dict.fromkeys(cts) if key(ct) not in done]
    with ThreadPoolExecutor(max_workers=setup["parallel"]) as pool:
        for ct, result in zip(todo, pool.map(lambda ct: probe(setup, codes, ct), todo)):
            done[key(ct)] = result
    return [done[key(ct)] for ct in cts]


def next_pair(low, high, width):
    """Two neighbouring codes to probe next, or None when the bracket is closed.

    low is the highest code judged late and high the lowest judged early,
    with -1 and FINER_UNITS + 1 standing for none yet. Inside a known bracket
    the two codes split it in thirds. With one side open the pair steps
    `width` codes past the known side, so that it straddles the flip if the
    guess was near, and skips further codes as `width` grows.
    """
    if high - low <= 1:
        return None
    if low >= 0 and high <= FINER_UNITS:
        picks = sorted({int(round(low + (high - low) * k / 3.0)) for k in (1, 2)} - {low, high})
        return picks
    if low >= 0:
        first = min(low + width - 1, FINER_UNITS - 1)
    else:
        first = max(high - width, 0)
    return [code for code in (first, first + 1) if low < code < high]


def known_units(setup, codes):
    """Finer-unit codes, margins and answers of every probe in the band of `codes`."""
    space = setup["code_space"]
    known = [(key, p) for key, p in setup.get("probes", {}).items() if key[0] == codes["band"]]
    units = [lm.code_units({"cc": key[1], "cf": key[2], "ct": key[3]}, space)
             for key, _ in known]
    return units, [p["margin"] for _, p in known], [p["early"] for _, p in known]


def answer_gap(margins, answers):
    """Smallest early margin less the largest late one, inf with one side alone."""
    late = [m for m, early in zip(margins, answers) if not early]
    fast = [m for m, early in zip(margins, answers) if early]
    return min(fast) - max(late) if late and fast else np.inf


def flip_search(setup, codes, guess, log, on_move=None):
    """CT where the injected loop's decision flips, to one finer step.

    The first two probes sit at the guess and one above it. Each further
    round probes two neighbouring codes, stepping twice as far past the
    known side while the flip stays outside the bracket, and splits the
    bracket once both sides are known. A flip below CT = 0 or above 32 moves
    CF by one LSB and starts again one fine step's worth of finer units
    away. Returns the codes with ct set to the highest CT judged late, the
    fitted zero-margin code and the margin per code.

    With setup["code_space"] (R, Q and the expected margin per finer unit)
    the margins place the flip in code space, at the margin where the phase
    detector's answer changes. Where that estimate lies outside the finer
    range of the present CF, CF (and CC if need be) moves straight to it.
    Once the answers place the decision within CODE_SPAN finer units of
    margin, each later round probes the pair at the estimate, and before
    that the CT search widens as above. on_move(codes, ct) is told of each
    such pair.
    """
    space = setup.get("code_space")
    rounds, led = 0, False
    for attempt in range(PROBE_TRIES):
        low, high = -1, FINER_UNITS + 1      # highest judged late, lowest early
        first = min(max(guess, 0), FINER_UNITS - 1)
        picks, width, target = [first, first + 1], 1, None
        while picks:
            if rounds >= setup["probe_rounds"]:
                raise lm.MeasureError("no flip code bracketed within %d rounds of probes"
                                      % setup["probe_rounds"])
            rounds += 1
            for p in probes(setup, codes, picks):
                log.append("probe cc %d cf %d ct %d: margin %.3f ns, %s%s"
                           % (codes["cc"], codes["cf"], p["ct"], p["margin"] * 1e9,
                              "early" if p["early"] else "late", retry_note(p)))
                if p["early"]:
                    high = min(high, p["ct"])
                else:
                    low = max(low, p["ct"])
            if low >= high:
                raise lm.MeasureError("the phase detector's answers are not monotonic in CT")
            if low == FINER_UNITS or high == 0:
                break
            if high - low <= 1:
                break
            width *= 2
            picks = next_pair(low, high, width)
            if space is None:
                continue

            # Flip placed in code space from the margins
            units, margins, answers = known_units(setup, codes)
            decision = lm.decision_margin(margins, answers, space["slope"])
            estimate, slope, measured = lm.flip_estimate(units, margins, space["slope"],
                                                         space["span"], decision)
            at = estimate - lm.code_units(dict(codes, ct=0), space)
            if not -1.0 <= at <= FINER_UNITS + 1.0:
                target = estimate
                log.append("flip estimated at CT %.1f of CC %d, CF %d (%.1f ps a finer unit, %s,"
                           " decision at %.3f ns)"
                           % (at, codes["cc"], codes["cf"], slope * 1e12,
                              "measured" if measured else "from the fit", decision * 1e9))
                break
            if led and answer_gap(margins, answers) <= space["span"] * space["slope"]:
                pair = [code for code in (int(np.floor(at)), int(np.floor(at)) + 1)
                        if low < code < high and 0 <= code <= FINER_UNITS]
                if pair and any((codes["band"], codes["cc"], codes["cf"], code)
                                not in setup["probes"] for code in pair):
                    picks = pair
                    if on_move is not None and len(pair) == 2:
                        on_move(dict(codes), pair[0])
        setup["probe_rounds_used"] = rounds
        if 0 <= low < FINER_UNITS and high == low + 1:
            known = [p for key, p in setup["probes"].items()
                     if key[:3] == (codes["band"], codes["cc"], codes["cf"])]
            zero, slope = lm.flip_code([p["ct"] for p in known], [p["margin"] for p in known])
            return dict(codes, ct=low), zero, slope
        if target is not None:
            placed, at = lm.codes_at(target, codes, space)
            guess, led = int(np.floor(at)), True
            setup["code_moves"] = setup.get("code_moves", 0) + 1
            log.append("codes moved to CC %d, CF %d, probes from CT %d"
                       % (placed["cc"], placed["cf"], guess))
            codes = placed
            if on_move is not None:
                on_move(dict(codes), guess)
            continue
        shift = -1 if high == 0 else 1
        if not 0 <= codes["cf"] + shift < 2 ** 6:
            break
        log.append("no flip inside the finer range, CF moved by %+d" % shift)
        codes = dict(codes, cf=codes["cf"] + shift)
        guess = guess + setup["r_units"] * (1 if shift < 0 else -1)
    raise lm.MeasureError("no flip code found within %d CF moves" % PROBE_TRIES)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def lock_figures(table, edges, setup, ct_flip, log, judge_lock=True, codes=None,
                 start_offset=None):
    """Figures of one lock run; locked only from a judged window."""
    time, supply, vreg = table["time"], setup["supply"], setup["vreg"]
    half, logic_half = vreg / 2, supply / 2

    resets = lm.low_pulses(time, table["pgb"], half, name="pgb")
    if resets.shape[0] < N_DIVIDE * 2:
        raise lm.MeasureError("only %d resets in the run" % resets.shape[0])
    starts, ends = resets[:, 0], resets[:, 1]
    ref_rises = lm.crossings(time, table["ref"], logic_half, name="ref")
    ref_rises = ref_rises[ref_rises > REF_FALL]
    if ref_rises.size != edges.size:
        raise lm.MeasureError("%d REF edges in the run, %d applied" % (ref_rises.size, edges.size))
    # At ff the reset starts about 17 ps before REF reaches half swing, so a
    # reset counts as fired from REF_RISE before the crossing, which takes in
    # the start of REF's edge half an edge before it.
    injected = lm.ref_fired(starts, ref_rises, 50e-9, lead=REF_RISE)

    # Every REF cycle after the phase step must hold N resets
    counts = lm.resets_per_ref(ends, ref_rises[1:])
    result = {"resets_per_ref_min": int(counts.min()), "resets_per_ref_max": int(counts.max()),
              "reset_width_min_ns": float((ends - starts).min() * 1e9)}

    # Period of each REF cycle, which settles after the start and follows CT
    periods = lm.group_periods(ends, ref_rises[1:])
    log.append("mean free-running period by REF cycle (ns): %s"
               % ", ".join("%.3f" % (value * 1e9) for value in periods))
    result["period_first_ns"] = float(periods[0] * 1e9)
    result["period_last_ns"] = float(periods[-1] * 1e9)
    result["period_change_pct"] = float((periods[-1] / periods[0] - 1) * 100)

    # Model against transistors over the first REF cycles of the step. Cycle k
    # of either run ends on the k-th REF edge after the logic leaves reset.
    if setup.get("corner") and start_offset == CT_OFFSET:
        try:
            count = min(SHORT_CYCLES, periods.size, ref_rises.size - 2)
            transistor_ct = [int(np.rint(lm.sample(time, table["ctn"], edge - 10e-9)))
                             for edge in ref_rises[2:2 + count]]
            transistor_f = [1.0 / value for value in periods[:count]]
            try:
                model_ct, model_f, step = agree.model_response(
                    setup["corner"], setup["dir"] / "agree", codes, offset=CT_OFFSET,
                    ref_cycles=count)
            except agree.AgreeError as error:
                # The fit places the flip elsewhere in code space; the step is
                # then taken at the fit's own lock codes.
                log.append("model step at the fit's lock codes: %s" % str(error).splitlines()[0])
                model_ct, model_f, step = agree.model_response(
                    setup["corner"], setup["dir"] / "agree", None, offset=CT_OFFSET,
                    ref_cycles=count)
            code_pct, freq_pct = agree.agreement(transistor_ct, transistor_f, model_ct, model_f,
                                                 step, offset=CT_OFFSET)
            log.append("model against schematic over %d REF cycles: CT %s (model %s)"
                       % (count, transistor_ct, model_ct))
            result["agree_code_pct"] = code_pct
            result["agree_freq_pct"] = freq_pct
        except (agree.AgreeError, lm.MeasureError) as error:
            log.append("agreement with the model not measured: %s" % str(error).splitlines()[0])

    # Residual on X at the starts of cycles N-1 and N
    inj_index = np.nonzero(injected)[0]
    residual = lm.sample(time, table["x"], ends)
    for name, back in (("x_residual_n1_mv", 2), ("x_residual_n_mv", 1)):
        chosen = inj_index - back
        chosen = chosen[chosen >= 0]
        if chosen.size == 0:
            raise lm.MeasureError("no cycle before an injected reset")
        result[name] = float(residual[chosen].max() * 1e3)

    # Tracker
    after_reset = time > LOGIC_RESET + 10e-9
    steps = lm.code_steps(time[after_reset], table["ctn"][after_reset])
    spacing = lm.step_spacing([t for t, _ in steps], ref_rises)
    taken = lm.decisions(time, table["decision"], table["decision_early"], ref_rises, logic_half)
    start_code = int(np.rint(table["ctn"][after_reset][0]))
    log.append("CT trajectory: %d at start, %s" % (start_code, ", ".join(
        "%d at %.3f us" % (code, t * 1e6) for t, code in steps) or "no step"))
    for index, (edge, early) in enumerate(taken):
        note = ", phase step, not judged" if index < PHASE_EDGES else ""
        log.append("decision at REF edge %d, %.3f us: %s%s"
                   % (int(np.argmin(np.abs(ref_rises - edge))), edge * 1e6,
                      "early, CT down" if early else "late, CT up", note))
    result["decision_count"] = len(taken)
    result["phase_step_decisions"] = PHASE_EDGES
    if spacing:
        result["ct_step_spacing_min"] = int(min(spacing))
        result["ct_step_spacing_max"] = int(max(spacing))
    spacing_ok = bool(spacing) and all(gap == 2 * TRACK_D for gap in spacing)

    # Corrections with the sign that the flip code asks for. A CF step moves
    # the flip by R finer units, so CT is counted from the start CF.
    judged = taken[PHASE_EDGES:]
    at = [edge - 10e-9 for edge, _ in judged]
    finer = [lm.sample(time, table["ctn"], moment) for moment in at]
    fine = [lm.sample(time, table["cfn"], moment) for moment in at]
    count, right = lm.right_corrections([early for _, early in judged], finer, fine,
                                        codes["cf"], setup["ratios"]["r"], ct_flip)
    result["corrections_judged"] = count
    result["corrections_right_sign"] = int(right)
    result["cf_steps"] = len(lm.code_steps(time[after_reset], table["cfn"][after_reset]))
    result["fine_step_stuck"] = int(np.max(table["stuck"][after_reset]) > logic_half)

    if not judge_lock:
        # Later REF cycles of the run started in lock
        later = min(LATER_CYCLES, ref_rises.size - 2)
        later_start, later_stop = ref_rises[-later - 1], ref_rises[-1]
        step_pct, _ = lm.injection_step_pct(ends, injected, later_start, later_stop)
        result["inj_step_pct"] = step_pct
        result["analog_power_nw"] = lm.mean_power(time, table["i_vdd"], supply,
                                                  later_start, later_stop) * 1e9
        result["later_ref_cycles"] = later
        return result

    # Judged window
    window = min(WINDOW, ref_rises.size - 2)
    window_start, window_stop = ref_rises[-window - 1], ref_rises[-1]
    in_window = (time >= window_start) & (time <= window_stop)
    spread = lm.code_spread(np.rint(table["ctn"][in_window]))
    window_signs = [early for edge, early in judged if window_start < edge <= window_stop]
    changes = lm.sign_changes(window_signs)
    window_counts = lm.resets_per_ref(ends, ref_rises[-window - 1:])
    lock_time, held = lm.lock_state(time[after_reset], table["lock"][after_reset],
                                    logic_half, time[-1])
    codes_in_window = np.rint(table["ctn"][in_window])
    result.update({"window_ref_cycles": window, "window_sign_changes": changes,
                   "window_ct_spread": spread,
                   "ct_final_low": int(codes_in_window.min()),
                   "ct_final_high": int(codes_in_window.max())})
    if lock_time is not None:
        result["lock_time_us"] = (lock_time - edges[0]) * 1e6
    locked = (lock_time is not None and held and lock_time < window_start
              and bool(np.all(window_counts == N_DIVIDE)) and spread <= 1
              and changes >= 2 and spacing_ok)
    result["locked"] = int(locked)
    if locked:
        step_pct, _ = lm.injection_step_pct(ends, injected, window_start, window_stop)
        power = lm.mean_power(time, table["i_vdd"], supply, window_start, window_stop)
        result["inj_step_pct"] = step_pct
        result["analog_power_nw"] = power * 1e9
    return result


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="closed-loop lock run")
    parser.add_argument("--mode", choices=("full", "two-run"), default="two-run",
                        help="two-run: settling run on the model and ten REF cycles on"
                             " transistors started in lock; full: the lock run on transistors")
    parser.add_argument("--ref-cycles", type=int, default=REF_CYCLES,
                        help="REF cycles after the start edge of the full run")
    parser.add_argument("--offsets", default=str(CT_OFFSET),
                        help="start CT from the flip code, finer units, comma separated;"
                             " the first gives the unprefixed figures")
    parser.add_argument("--codes", help="band,cc,cf in place of the code search")
    parser.add_argument("--guess", type=int,
                        help="first flip code to probe, in place of the code search's CT")
    parser.add_argument("--parallel", type=int, default=PARALLEL,
                        help="ngspice runs at once")
    parser.add_argument("--probe-rounds", type=int, default=PROBE_ROUNDS,
                        help="rounds of flip probes before the search gives up")
    parser.add_argument("--corners", default="tt,ss,ff",
                        help="corners at which the runs are made; at any other corner the"
                             " bench stops with a failure that says so")
    options = parser.parse_args()
    options.offsets = [int(value) for value in options.offsets.split(",")]
    return options


def code_space(fit):
    """R and Q of the fit, unrounded, and its margin a finer unit over a group.

    The flip search moves through code space with these, so that a flip far
    outside the finer range is reached in one CF or CC move.
    """
    values = {"r": fit.get("finer_per_fine"), "q": fit.get("fine_per_coarse"),
              "step": fit.get("finer_step")}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not np.isfinite(value) or value <= 0:
            raise lm.MeasureError("the fit carries no usable %s: %r" % (name, value))
    return {"r": float(values["r"]), "q": float(values["q"]),
            "slope": values["step"] * T_REF, "span": CODE_SPAN}


def fit_ratios(fit):
    """R, Q and the lock window of the logic from the fit, clamped as the logic does."""
    low, high = RATIO_RANGE
    values = {"r": fit.get("finer_per_fine"), "q": fit.get("fine_per_coarse")}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise lm.MeasureError("the fit carries no usable %s ratio: %r" % (name.upper(), value))
    ratios = {name: int(min(max(round(value), low), high)) for name, value in values.items()}

    # Lock detector window of the corner, decisions (0 keeps the rule of four)
    window = fit.get("lock_window")
    if isinstance(window, bool) or not isinstance(window, int) or not 0 <= window <= 64:
        raise lm.MeasureError("the fit carries no usable lock window: %r" % (window,))
    ratios["window"] = window
    return ratios


# ----------------------------------------------------------------------------
# Settling run on the model
# ----------------------------------------------------------------------------

def model_settling(setup, codes, offset, log):
    """The loop on the corner's fitted model with the logic, from its flip + offset.

    The band and CC are those of the schematic runs, and CF is moved so that
    the model's own flip lies nearest mid-range, as in the agreement run.
    """
    corner = setup["corner"]
    fit_dir = agree.FITS / corner
    fit = agree.fitting.load(fit_dir)
    try:
        placed, flip = agree.fitting.centred_codes(fit, codes)
    except agree.fitting.FitError as error:
        log.append("model flip placed at the fit's lock codes: %s" % str(error).splitlines()[0])
        placed, flip = agree.fitting.centred_codes(fit, fit["lock_codes"])
    start = flip + offset
    if not 0 <= start <= FINER_UNITS:
        raise lm.MeasureError("model start code %d is outside the finer range" % start)
    ratios = fit_ratios(fit)
    sources = agree.sim.MODEL + [ROOT / "rtl" / "tracker.sv", ROOT / "rtl" / "lock_detect.sv",
                                 ROOT / "benches" / "loop_fine_step.sv", MODEL_TB]
    parameters = {"CT_START": start, "BAND": placed["band"], "CC": placed["cc"],
                  "CF": placed["cf"], "N": N_DIVIDE, "D": TRACK_D, "R_UNITS": ratios["r"],
                  "Q_UNITS": ratios["q"], "PHASE_STEP": PHASE_STEP, "WINDOW": WINDOW,
                  "LOCK_WINDOW": ratios["window"],
                  "MAX_CYCLES": MODEL_CYCLES + 2 * ratios["window"]}
    folder = setup["dir"] / ("model_%s%d" % ("m" if offset < 0 else "p", abs(offset)))
    text = agree.sim.compile_and_run(sources, "loop_model_tb", fit_dir, folder, parameters)
    records = lm.model_cycles(text)
    result = lm.settled_lock(records, WINDOW, N_DIVIDE)
    result.update({"flip_ct": flip, "ct_start": start, "cc": placed["cc"], "cf": placed["cf"],
                   "band": placed["band"], "r_units": ratios["r"], "q_units": ratios["q"]})
    log.append("model from %+d (CC %d, CF %d, CT %d, flip %d): CT %s"
               % (offset, placed["cc"], placed["cf"], start, flip,
                  " ".join(str(record["ct"]) for record in records)))
    return result


def free_periods(table, edges, vreg, first):
    """Middle times, lengths and CT of the free cycles after REF edge `first`.

    A cycle is taken between rising crossings of X at a quarter of VREG. A
    cycle that holds a REF edge ends on the injected reset and is left out.
    """
    rises = lm.crossings(table["time"], table["x"], vreg / 4, name="x")
    starts, ends = rises[:-1], rises[1:]
    cut = np.searchsorted(edges, starts) != np.searchsorted(edges, ends)
    chosen = (starts >= edges[first]) & ~cut
    middles = 0.5 * (starts + ends)[chosen]
    codes = np.interp(middles, table["time"], table["ctn"])
    return middles, (ends - starts)[chosen], np.round(codes)


def lock_run(setup, codes, ct_flip, offset, cycles, judge, processes=None):
    ct_start = ct_flip + offset
    if not 0 <= ct_start <= 32:
        raise lm.MeasureError("start code %d is outside the finer range" % ct_start)
    edges = ref_edges(cycles)
    name = "lock_%s%d_cf%d_ct%d" % ("m" if offset < 0 else "p", abs(offset), codes["cf"], ct_start)
    run = Run(setup, name, codes, ct_start, edges, LOGIC_RESET, processes).go()
    log = []
    result = lock_figures(run.table, edges, setup, ct_flip, log, judge_lock=judge,
                          codes=codes, start_offset=offset)
    if run.retried:
        log[:0] = run.notes
    result.update({"ct_start": ct_start, "start_offset": offset, "step_retried": int(run.retried),
                   "phase_step_pct": PHASE_STEP * 100.0, "ref_cycles": cycles,
                   "run_cpu_s": float(sum(run.cpu))})
    result["cost"] = (run.rusage, (edges[-1] - edges[0]) / T_OSC, float(sum(run.cpu)))
    result["periods"] = free_periods(run.table, edges, setup["vreg"], 1 + PHASE_EDGES)
    for node, (low, high) in run.extremes.items():
        result["%s_min_v" % node] = low
        result["%s_max_v" % node] = high
    return result, log, edges


class ProcessList(list):
    """ngspice processes of one set of lock runs, stopped together."""

    cancelled = False

    def append(self, process):
        super().append(process)
        if self.cancelled:
            process.kill()

    def cancel(self):
        self.cancelled = True
        for process in self:
            if process.returncode is None:
                process.kill()


class LockRuns:
    """Lock runs, started as soon as the flip search has a fitted guess.

    The runs from a guess are kept only if the search ends on that same
    code, so every lock run that is judged starts from the flip code found
    on the deck. Runs from a guess that the probes overturn are stopped.
    """

    def __init__(self, setup, offsets, cycles, judge):
        self.setup, self.offsets, self.cycles, self.judge = setup, offsets, cycles, judge
        self.pool = ThreadPoolExecutor(max_workers=len(offsets))
        self.sets = {}

    def start(self, codes, ct_flip):
        key = (codes["band"], codes["cc"], codes["cf"], ct_flip)
        if key in self.sets:
            return
        for _, processes in self.sets.values():
            processes.cancel()
        processes = ProcessList()
        futures = [self.pool.submit(self._guarded, dict(codes), ct_flip, offset, processes)
                   for offset in self.offsets]
        self.sets[key] = (futures, processes)

    def _guarded(self, codes, ct_flip, offset, processes):
        try:
            return lock_run(self.setup, codes, ct_flip, offset, self.cycles, self.judge,
                            processes) + (None,)
        except (spice.SimulationError, lm.MeasureError) as error:
            return {}, [], ref_edges(self.cycles), str(error).splitlines()[0]

    def cancel(self):
        """Stop every run, when the flip search fails."""
        for _, processes in self.sets.values():
            processes.cancel()
        self.pool.shutdown(wait=False, cancel_futures=True)

    def results(self, codes, ct_flip):
        key = (codes["band"], codes["cc"], codes["cf"], ct_flip)
        for other, (_, processes) in self.sets.items():
            if other != key:
                processes.cancel()
        self.start(codes, ct_flip)
        runs = [future.result() for future in self.sets[key][0]]
        self.pool.shutdown(wait=True)
        return runs, len(self.sets) - 1


def print_figures(figures):
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


def main():
    started = cpu_seconds()
    options = arguments()
    env = spice.environment()
    if env["corner"] not in options.corners.split(","):
        print("loop bench failed: the runs at %s are left out of this run (corners %s);"
              " `make loop_corners` runs them" % (env["corner"], options.corners),
              file=sys.stderr)
        sys.exit(1)
    folder = env["dir"] / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    if KIT_CARDS:
        header = Path(env["header"]).read_text()
    else:
        header = models.transient_header(env["header"], folder / "models")
    full = options.mode == "full"
    setup = {"env": env, "dir": folder, "header": header, "netlist": env["netlist"],
             "supply": spice.param("vdd"), "vreg": spice.param("vref"), "corner": env["corner"],
             "parallel": max(1, options.parallel), "probe_cycles": PROBE_CYCLES[options.mode],
             "probe_rounds": options.probe_rounds}
    fit = agree.fitting.load(agree.FITS / env["corner"])
    setup["ratios"] = fit_ratios(fit)
    setup["r_units"] = setup["ratios"]["r"]
    setup["code_space"] = code_space(fit)
    # Probes and lock runs share one count of ngspice processes, so that the
    # bench never runs more than --parallel at once.
    setup["slots"] = threading.BoundedSemaphore(setup["parallel"])
    log, figures = [], {}

    # Codes on the deck: bench osc's 3.2 MHz search, whose CT is the guess.
    # Its transients share the bench's count of processes.
    osc.PARALLEL_RUNS = min(osc.PARALLEL_RUNS, setup["parallel"])
    if options.codes:
        band, cc, cf = (int(value) for value in options.codes.split(","))
        codes = {"band": band, "cc": cc, "cf": cf, "ct": FINER_UNITS // 2}
    else:
        codes = reach(Bench(env), N_DIVIDE * F_REF)
    guess = options.guess if options.guess is not None else int(codes["ct"])
    codes_cpu = cpu_seconds() - started

    # Settling run on the model (two-run form)
    model_runs = []
    if not full:
        for offset in MODEL_OFFSETS:
            model_runs.append((offset, model_settling(setup, codes, offset, log)))
    model_cpu = cpu_seconds() - started - codes_cpu

    # Flip search, with the schematic run started at once from the guess
    # when a second process is free; it is kept only if the search ends on
    # the guess.
    cycles = options.ref_cycles if full else SHORT_CYCLES
    lock_runs = LockRuns(setup, options.offsets, cycles, full)

    def start_from(start_codes, ct):
        if setup["parallel"] >= 2 and 0 <= ct + min(options.offsets) \
                and ct + max(options.offsets) <= FINER_UNITS:
            lock_runs.start(start_codes, ct)

    start_from(codes, guess)
    try:
        codes, crossing, slope = flip_search(setup, codes, guess, log, on_move=start_from)
    except lm.MeasureError:
        lock_runs.cancel()
        for line in log:
            print(line)
        raise
    ct_flip = codes["ct"]
    (folder / "codes.json").write_text(json.dumps(codes, indent=1))
    probe_cpu = sum(p["cost"][2] for p in setup["probes"].values())

    runs, stopped = lock_runs.results(codes, ct_flip)
    if stopped:
        log.append("%d set(s) of schematic runs from the guess %d stopped, the flip is %d"
                   % (stopped, guess, ct_flip))
    lock_cpu = sum(result.get("run_cpu_s", 0.0) for result, _, _, _ in runs)
    oscillator_cycles = sum((edges[-1] - edges[0]) / T_OSC for _, _, edges, _ in runs)

    for line in log:
        print(line)
    print("flip code %d: CT %d judged late and CT %d early (zero margin at %.2f, %.1f ps a unit),"
          " %d probes from the guess %d" % (ct_flip, ct_flip, ct_flip + 1, crossing, slope * 1e12,
                                            len(setup["probes"]), guess))
    for offset, (result, lines, _, failure) in zip(options.offsets, runs):
        print("start %+d from the flip code: first compared REF edge %.0f %% of an oscillator"
              " period early, so the first decision reads the group after the phase step"
              " and is left out of the judgement" % (offset, PHASE_STEP * 100.0))
        for line in lines:
            print("[%+d] %s" % (offset, line))
        if failure:
            print("[%+d] run failed, see the bench's error output" % offset)
            print("schematic run from %+d failed: %s" % (offset, failure), file=sys.stderr)

    figures.update({"cc": codes["cc"], "cf": codes["cf"], "band": codes["band"],
                    "full_run": int(full), "ct_guess": guess, "ct_flip": ct_flip,
                    "ct_flip_fit": crossing, "margin_per_ct_ps": slope * 1e12,
                    "probe_count": len(setup["probes"]),
                    "probe_rounds": setup.get("probe_rounds_used", 0),
                    "probe_code_moves": setup.get("code_moves", 0),
                    "r_units": setup["ratios"]["r"], "q_units": setup["ratios"]["q"],
                    "kit_cards": int(KIT_CARDS)})

    # Cost of the schematic runs, and their drift with the tracker's codes
    # taken out. A finer unit shortens one cycle by the margin per unit over
    # the N cycles of a group, from the flip search's fit.
    costs = [result.pop("cost") for result, _, _, _ in runs if "cost" in result]
    periods = [result.pop("periods") for result, _, _, _ in runs if "periods" in result]
    if costs:
        figures.update(run_cost.combine(costs))
        unit = abs(slope) / N_DIVIDE
        figures["drift_finer_per_ref"] = run_cost.worst_drift(
            [run_cost.drift_of_periods(*chosen[:2], unit, T_REF, chosen[2]) for chosen in periods])
    figures.update({"probe_" + name: value for name, value in
                    run_cost.combine([p["cost"] for p in setup["probes"].values()]).items()})
    prefix_of = {True: "", False: "schematic_"}
    for index, (offset, (result, _, _, _)) in enumerate(zip(options.offsets, runs)):
        prefix = prefix_of[full] if index == 0 else \
            "start_%s%d_" % ("m" if offset < 0 else "p", abs(offset))
        for name, value in result.items():
            # Rows read these names unprefixed
            row = name in ("agree_code_pct", "agree_freq_pct", "inj_step_pct",
                           "analog_power_nw", "locked")
            figures[(name if index == 0 and row else prefix + name)] = value

    # Verdict of the two-run form
    if not full:
        for offset, result in model_runs:
            prefix = "model_%s%d_" % ("m" if offset < 0 else "p", abs(offset))
            figures.update({prefix + name: value for name, value in result.items()})
        first = runs[0][0]
        model_locked = all(result["locked"] for _, result in model_runs)
        schematic_ok = int(bool(first) and not runs[0][3]
                           and first.get("resets_per_ref_min") == N_DIVIDE
                           and first.get("resets_per_ref_max") == N_DIVIDE
                           and first.get("corrections_judged", 0) >= 1
                           and first.get("corrections_right_sign") == 1)
        figures["model_locked"] = int(model_locked)
        figures["schematic_in_lock"] = schematic_ok
        figures["locked"] = int(model_locked and schematic_ok)
        print("two-run form: the settling run is on the model fitted at %s (noiseless, logic of"
              " the deck), the %d REF cycles on transistors alone, started %+d from the flip"
              " code; inj_step_pct and analog_power_nw come from the last %d REF cycles of that"
              " schematic run started in lock, not from a full lock run"
              % (env["corner"], SHORT_CYCLES, options.offsets[0], LATER_CYCLES))

    figures["codes_cpu_s"] = codes_cpu
    figures["model_cpu_s"] = model_cpu
    figures["search_cpu_s"] = probe_cpu
    figures["lock_cpu_s"] = lock_cpu
    if oscillator_cycles > 0:
        figures["lock_cpu_per_cycle_s"] = lock_cpu / oscillator_cycles
    figures["lock_sets_stopped"] = stopped
    figures["cpu_s"] = cpu_seconds() - started
    print_figures(figures)
    if any(failure for _, _, _, failure in runs):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, lm.MeasureError, models.ModelError, run_cost.CostError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
