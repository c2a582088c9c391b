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
import loop_measure as lm  # noqa: E402
import models  # noqa: E402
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
SHORT_CYCLES = 10        # short run: REF cycles started next to lock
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
# to the next at tt, so the full run's probes judge the third group. The short
# run judges the second and stops after two rounds of probes, to keep CI
# within its time.
PROBE_CYCLES = {"full": 3, "short": 2}
PROBE_ROUNDS = {"full": None, "short": 2}
FINER_UNITS  = 32
PROBE_TRIES  = 3         # CF moves
PARALLEL     = 3
# With the kit's cards (gate tunnelling on) a flip-code run stopped on
# "timestep too small" at a comparator trip, so the runs use the copy with
# igcmod = 0 (see doc/failures/loop-kit-cards-timestep.md).
KIT_CARDS    = False
# A run that stops on "timestep too small" is repeated once at this maximum
# step, which moves every time point.
RETRY_STEP   = 0.7e-9
RETRY_RAMP   = 2e-6      # rails ramped in the transient operating point

ROOT   = Path(__file__).resolve().parents[1]
DECK   = ROOT / "benches" / "loop.sp"
COSIM  = ROOT / "benches" / "loop_cosim.inc"
LEVELS = [ROOT / "circuits" / "dclo.sp", ROOT / "circuits" / "daplo_analog.sp"]
RTL    = [ROOT / "rtl" / "tracker.sv", ROOT / "rtl" / "lock_detect.sv",
          ROOT / "benches" / "loop_logic.sv"]

COLUMNS = ["v(ref)", "v(xdut.refl)", "v(xdut.pgb)", "v(xdut.x)", "v(xdut.sel)", "v(xdut.cmp)",
           "v(xdut.vreg)", "v(early)", "v(lock)", "v(loss)", "v(decision)",
           "v(decision_early)", "v(tick)", "i(vdd)", "ctn", "v(seld)"]
NAMES   = ["ref", "refl", "pgb", "x", "sel", "cmp", "vreg", "early", "lock", "loss",
           "decision", "decision_early", "tick", "i_vdd", "ctn", "seld"]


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
    lines = ["* N, BAND, CC and CF (code inputs active low)",
             "Vband    band     0 %s" % level(codes["band"])]
    lines += ["Vn%d      n%d       0 %s" % (bit, bit, level(N_DIVIDE >> bit & 1)) for bit in range(4)]
    lines += ["Vccb%-4d ccb%-5d 0 %s" % (bit, bit, level(not codes["cc"] >> bit & 1)) for bit in range(13)]
    lines += ["Vcfb%-4d cfb%-5d 0 %s" % (bit, bit, level(not codes["cf"] >> bit & 1)) for bit in range(6)]
    return "\n".join(lines) + "\n"


def start_include(ct_start):
    """CT levels (active low) that the deck holds until EN_OSC rises."""
    lines = ["* CT start code %d, active low" % ct_start]
    lines += ["Vctbs%-4d ctb%d_start 0 %s" % (bit, bit, "0" if bit < ct_start else "{vdd}")
              for bit in range(FINER_UNITS)]
    return "\n".join(lines) + "\n"


def stimulus_include(edges, release, stop, high, max_step, ramp=0.0):
    if max_step > spice.MAX_STEP:
        raise spice.SimulationError("maximum step %g s is above the shared %g s"
                                    % (max_step, spice.MAX_STEP))
    return ("* REF edges, logic reset, stop time and maximum step\n"
            "Vrefclk  ref_src  0 PWL(\n%s)\n"
            "Vrst     rst_n    0 PWL(0 0 %.9e 0 %.9e {vdd})\n"
            ".csparam tstop = %.9e\n"
            ".csparam tmax  = %.3e\n"
            ".csparam ramp  = %.3e\n" % (ref_pwl(edges, high), release, release + 50e-12,
                                          stop, max_step, ramp))


def compile_logic(folder, ct_start):
    (folder / "loop_logic_params.svh").write_text(
        "localparam int CT_START = %d;\nlocalparam int D = %d;\n" % (ct_start, TRACK_D))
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
    if "optran 0 0 0 10n 10u $&ramp" not in text.splitlines():
        raise spice.SimulationError("loop.sp does not take its supply ramp from ramp")
    return text


def retry_settings(log, max_step, ramp):
    """Settings of the rerun after a time-step stop, or None when none is left.

    A failed transient operating point is rerun with the rails ramped, and a
    stop in the transient itself at the shorter maximum step. Each is tried
    once.
    """
    lines = [line for line in log.splitlines() if "timestep too small" in line.lower()]
    if not lines:
        return None
    if "transient op failed" in log.lower():
        if ramp > 0:
            return None
        return max_step, RETRY_RAMP, ("the transient operating point failed, rerun with the"
                                      " rails ramped over %.3g us" % (RETRY_RAMP * 1e6))
    if max_step <= RETRY_STEP:
        return None
    # signoff voids a bench whose output carries ngspice's own words
    at = re.search(r"time\s*=\s*([-+0-9.eE]+)", lines[0])
    where = "at %.4g us" % (float(at.group(1)) * 1e6) if at else "in the transient"
    return RETRY_STEP, ramp, ("the time step collapsed %s, rerun at a %.2g ns maximum step"
                              % (where, RETRY_STEP * 1e9))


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
        (folder / "loop_start.inc").write_text(start_include(self.ct_start))
        stop = self.edges[-1] + STOP_AFTER
        shutil.copy(COSIM, folder / COSIM.name)
        compile_logic(folder, self.ct_start)
        self.notes = []
        max_step, ramp = spice.MAX_STEP, 0.0
        while True:
            (folder / "loop_stimulus.inc").write_text(
                stimulus_include(self.edges, self.release, stop, setup["supply"], max_step, ramp))
            try:
                with setup["slots"]:
                    text = spice.run(deck_text(), folder, "loop", processes=self.processes,
                                     cpu=self.cpu)
                break
            except spice.SimulationError:
                log = (folder / "loop.log").read_text(errors="replace")
                settings = retry_settings(log, max_step, ramp)
                if settings is None:
                    raise
                max_step, ramp, note = settings
                (folder / "loop.log").rename(folder / ("loop_try%d.log" % (len(self.notes) + 1)))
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


def guided_picks(setup, codes, low, high):
    """The codes around the straight-line zero of the margins known so far.

    A probe of three REF cycles costs about twenty CPU minutes at tt, so once
    two margins are known the next round goes straight to the fitted crossing.
    Returns the picks, empty when no fit is possible or it points outside the
    open bracket, and the fitted flip code.
    """
    known = [p for key, p in setup.get("probes", {}).items()
             if key[:3] == (codes["band"], codes["cc"], codes["cf"])]
    if len({p["ct"] for p in known}) < 2:
        return [], None
    try:
        zero, _ = lm.flip_code([p["ct"] for p in known], [p["margin"] for p in known])
    except lm.MeasureError:
        return [], None
    # The phase detector decides a few ps after REFL, so a code whose margin
    # is just above zero still reads late (CT = 23 at +0.013 ns and 26 at
    # +0.006 ns at tt). The guess is therefore the code above the crossing.
    base = int(np.floor(zero))
    done = {p["ct"] for p in known}
    picks = [ct for ct in (base, base + 1, base + 2) if low < ct < high and ct not in done]
    return picks[:max(2, setup.get("parallel", 2))], base + 1


def flip_search(setup, codes, log, on_guess=None):
    """CT where the injected loop's decision flips, to one finer step.

    The phase detector's answer is monotonic in CT, so the flip is bracketed
    by rounds of probes spread evenly over the open interval (one ngspice
    each, run together). A flip below CT = 0 or above 32 moves CF by one LSB
    and starts again. The margins against REFL give the margin per finer
    unit, which is printed. Returns the codes with ct set to the highest CT
    judged late, the fitted zero-margin code and the slope.
    """
    if codes is None:
        codes = reach(Bench(setup["env"]), N_DIVIDE * F_REF)
    rounds = 0
    for attempt in range(PROBE_TRIES):
        low, high = -1, FINER_UNITS + 1      # low judged late, high early
        while high - low > 1:
            if setup.get("probe_rounds") is not None and rounds >= setup["probe_rounds"]:
                raise lm.MeasureError("no flip code bracketed within %d rounds of probes"
                                      % setup["probe_rounds"])
            rounds += 1
            picks, guess = guided_picks(setup, codes, low, high)
            if picks and on_guess is not None and 0 <= guess <= FINER_UNITS - 4:
                on_guess(codes, guess)
            if not picks:
                count = min(setup["parallel"], high - low - 1)
                picks = sorted({int(round(low + (high - low) * (k + 1) / (count + 1)))
                                for k in range(count)} - {low, high})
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
        if 0 <= low < FINER_UNITS:
            known = [p for key, p in setup["probes"].items()
                     if key[:3] == (codes["band"], codes["cc"], codes["cf"])]
            if len(known) >= 2:
                zero, slope = lm.flip_code([p["ct"] for p in known], [p["margin"] for p in known])
            else:
                zero, slope = float("nan"), float("nan")
            return dict(codes, ct=low), zero, slope
        shift = -1 if low < 0 else 1
        if not 0 <= codes["cf"] + shift < 2 ** 6:
            break
        log.append("no flip inside the finer range, CF moved by %+d" % shift)
        codes = dict(codes, cf=codes["cf"] + shift)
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
    injected = lm.ref_fired(starts, ref_rises, 50e-9)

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

    # Corrections with the sign that the flip code asks for
    judged = taken[PHASE_EDGES:]
    codes_at = [lm.sample(time, table["ctn"], edge - 10e-9) for edge, _ in judged]
    right = [early == (code > ct_flip) for (_, early), code in zip(judged, codes_at)]
    result["corrections_judged"] = len(right)
    result["corrections_right_sign"] = int(bool(right) and all(right))

    if not judge_lock:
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
    parser.add_argument("--mode", choices=("full", "short"), default="full",
                        help="full: the lock run judged at tt; short: ten REF cycles"
                             " started next to lock, lock not judged (ss and ff always)")
    parser.add_argument("--short-cycles", type=int, default=SHORT_CYCLES,
                        help="REF cycles of the short run")
    parser.add_argument("--ref-cycles", type=int, default=REF_CYCLES,
                        help="REF cycles after the start edge of the full run")
    parser.add_argument("--offsets", default=str(CT_OFFSET),
                        help="start CT from the flip code, finer units, comma separated;"
                             " the first gives the unprefixed figures")
    parser.add_argument("--codes", help="band,cc,cf in place of the code search")
    parser.add_argument("--guess", type=int,
                        help="start the lock runs at once from this flip code; they are"
                             " kept only if the flip search ends on it")
    parser.add_argument("--corners", default="tt,ss,ff",
                        help="corners at which the transistor runs are made; at any other"
                             " corner the bench stops with a failure that says so")
    parser.add_argument("--parallel", type=int, default=PARALLEL,
                        help="ngspice runs at once")
    parser.add_argument("--probe-rounds", type=int,
                        help="rounds of flip probes before the search gives up"
                             " (short mode: %d, full mode: no bound)" % PROBE_ROUNDS["short"])
    options = parser.parse_args()
    options.offsets = [int(value) for value in options.offsets.split(",")]
    return options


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


def main():
    started = cpu_seconds()
    options = arguments()
    env = spice.environment()
    if env["corner"] not in options.corners.split(","):
        print("loop bench failed: the transistor runs at %s are left out of this run"
              " (corners %s); `make loop_corners` runs them" % (env["corner"], options.corners),
              file=sys.stderr)
        sys.exit(1)
    folder = env["dir"] / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    if KIT_CARDS:
        header = Path(env["header"]).read_text()
    else:
        header = models.transient_header(env["header"], folder / "models")
    setup = {"env": env, "dir": folder, "header": header, "netlist": env["netlist"],
             "supply": spice.param("vdd"), "vreg": spice.param("vref"), "corner": env["corner"],
             "parallel": max(1, options.parallel)}
    # Probes and early lock runs share one count of ngspice processes, so
    # that the bench never runs more than --parallel at once.
    setup["slots"] = threading.BoundedSemaphore(setup["parallel"])
    log = []

    # Flip code on the whole deck with injection on. The full run judges lock
    # at tt. At ss and ff, and in the short mode, ten REF cycles next to lock
    # check the resets and the corrections.
    full = options.mode == "full" and env["corner"] == "tt"
    cycles = options.ref_cycles if full else options.short_cycles
    setup["probe_cycles"] = PROBE_CYCLES["full" if full else "short"]
    setup["probe_rounds"] = PROBE_ROUNDS["full" if full else "short"]
    if options.probe_rounds is not None:
        setup["probe_rounds"] = options.probe_rounds
    lock_runs = LockRuns(setup, options.offsets, cycles, full)
    codes = None
    if options.codes:
        band, cc, cf = (int(value) for value in options.codes.split(","))
        codes = {"band": band, "cc": cc, "cf": cf, "ct": 16}
        if options.guess is not None:
            lock_runs.start(codes, options.guess)
    try:
        codes, crossing, slope = flip_search(setup, codes, log, on_guess=lock_runs.start)
    except lm.MeasureError:
        lock_runs.cancel()
        for line in log:
            print(line)
        raise
    ct_flip = codes["ct"]
    (folder / "codes.json").write_text(json.dumps(codes, indent=1))
    search_cpu = cpu_seconds() - started

    # Lock runs, one ngspice each
    runs, stopped = lock_runs.results(codes, ct_flip)
    if stopped:
        log.append("%d set(s) of lock runs from an earlier guess of the flip code stopped"
                   % stopped)
    lock_cpu = sum(result.get("run_cpu_s", 0.0) for result, _, _, _ in runs)
    oscillator_cycles = sum((edges[-1] - edges[0]) / T_OSC for _, _, edges, _ in runs)

    for line in log:
        print(line)
    print("flip code %d: CT %d judged late and CT %d early (zero margin at %.2f, %.1f ps a unit)"
          % (ct_flip, ct_flip, ct_flip + 1, crossing, slope * 1e12))
    for offset, (result, lines, _, failure) in zip(options.offsets, runs):
        print("start %+d from the flip code: first compared REF edge %.0f %% of an oscillator"
              " period early, so the first decision reads the group after the phase step"
              " and is left out of the judgement" % (offset, PHASE_STEP * 100.0))
        for line in lines:
            print("[%+d] %s" % (offset, line))
        if failure:
            print("[%+d] run failed, see the bench's error output" % offset)
            print("lock run from %+d failed: %s" % (offset, failure), file=sys.stderr)

    if not full:
        print("short run of %d REF cycles: corrections and resets are measured, lock is"
              " judged only by the full run at tt" % cycles)
    figures = {"cc": codes["cc"], "cf": codes["cf"], "band": codes["band"],
               "full_run": int(full),
               "ct_flip": ct_flip, "ct_flip_fit": crossing, "margin_per_ct_ps": slope * 1e12,
               "kit_cards": int(KIT_CARDS)}
    # Cost of the lock runs, and their drift with the tracker's codes taken
    # out. A finer unit shortens one cycle by the margin per unit over the
    # N cycles of a group, from the flip search's fit.
    costs = [result.pop("cost") for result, _, _, _ in runs if "cost" in result]
    periods = [result.pop("periods") for result, _, _, _ in runs if "periods" in result]
    if costs:
        figures.update(run_cost.combine(costs))
        unit = abs(slope) / N_DIVIDE
        figures["drift_finer_per_ref"] = run_cost.worst_drift(
            [run_cost.drift_of_periods(*chosen[:2], unit, T_REF, chosen[2]) for chosen in periods])
    probe_costs = [p["cost"] for p in setup.get("probes", {}).values()]
    if probe_costs:
        figures.update({"probe_" + name: value
                        for name, value in run_cost.combine(probe_costs).items()})
    for index, (offset, (result, _, _, _)) in enumerate(zip(options.offsets, runs)):
        prefix = "" if index == 0 else "start_%s%d_" % ("m" if offset < 0 else "p", abs(offset))
        figures.update({prefix + name: value for name, value in result.items()})
    figures["search_cpu_s"] = search_cpu
    figures["lock_cpu_s"] = lock_cpu
    figures["lock_cpu_per_cycle_s"] = lock_cpu / oscillator_cycles
    figures["lock_sets_stopped"] = stopped
    figures["cpu_s"] = cpu_seconds() - started
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    if any(failure for _, _, _, failure in runs):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, lm.MeasureError, models.ModelError, run_cost.CostError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
