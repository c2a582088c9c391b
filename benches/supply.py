# ----------------------------------------------------------------------------
# supply.py  rail step of the oscillator on its regulator
# ----------------------------------------------------------------------------

import argparse
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import models                    # noqa: E402
import run_cost                  # noqa: E402
import spice                     # noqa: E402
import finer_hold                # noqa: E402
import trip_measure as measure   # noqa: E402

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "supply.sp"

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

F_TARGET       = 3.2e6
N_DIVIDE       = 10
T_REF          = 1.0 / 320e3
STEP_FRAC      = 0.05
T_EDGE         = 1e-6          # rail step edge
T_ENABLE       = 50e-9         # EN_OSC releases X
T_LOGIC_EDGE   = 100e-12
R_LOGIC        = 5e3           # 0.7 V logic output
C_DRIVE        = 0.5e-15       # drain of the driving gate

# Periods of the rail-step run. The run starts from the transient operating
# point with X held, and the inner nodes of the stacked units still settle
# for some microseconds after the start. The step run is paired with a held
# run (step_frac = 0) of the same deck, and every period after the step is
# compared with the same period of the held run, so the settling cancels.
# Both go on from one start run, which ends SNAP_LEAD before the step and
# leaves its node voltages in snapshot.ic, so the periods before the step are
# simulated once.
SETTLE_PERIODS = 18
BEFORE_PERIODS = 4             # periods before the step, where both runs must agree
WINDOW         = 4             # periods averaged after a step
HOLD_PERIODS   = 10            # from the start of a step to the next event
DRIFT_PERIODS  = 10            # one REF cycle, for the printed settling figure
PAIR_TOL_PPM   = 50            # step and held runs before the step
SNAP_LEAD      = 20e-9
RUN_STEP       = spice.MAX_STEP
# A run that stops on "timestep too small" is repeated once at RETRY_STEP,
# which moves every time point.
RETRY_STEP     = 0.8e-9

# Code search on the regulator
X_DC           = 0.09          # X held here for the unit currents
# Instance path of the leak_array in supply.sp and in the decks with the
# analog top (trial.sp), for the finer stack hold
HOLD_PREFIX     = "xosc.xarray"
HOLD_PREFIX_TOP = "xdut.xosc.xarray"
CURRENT_STOP   = 100e-9
CURRENT_SPAN   = 50e-9         # currents averaged over the end of the run
Q_GUESS        = 47.5e-15      # charge to trip at cscale = 1, first guess only
PROBE_SETTLE   = 2
PROBE_PERIODS  = 4
PROBE_TOL_PCT  = 0.5
PROBES         = 3
CT_HELD        = 16
# The band capacitor is taken below BAND_MIN_LSB coarse LSBs, as in the osc
# search and the sequencer's band trial. BAND_GUESS is a first guess of the
# weight ratio, which the probes correct.
BAND_MIN_LSB   = 128
BAND_GUESS     = 5.0
COARSE_BITS    = 13
FINE_BITS      = 6
FINER_UNITS    = 32


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return clock.process_time() + children.ru_utime + children.ru_stime


# ----------------------------------------------------------------------------
# Include files of the decks
# ----------------------------------------------------------------------------

def bit_levels(codes):
    """Level name of every code input: 'on' drives the active-low input to ground."""
    for field, top in (("cc", 2 ** COARSE_BITS - 1), ("cf", 2 ** FINE_BITS - 1), ("ct", FINER_UNITS)):
        value = codes.get(field)
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise measure.MeasureError("code %s = %r is out of range" % (field, value))
    levels = {}
    for k in range(COARSE_BITS):
        levels["ccb%d" % k] = bool(codes["cc"] >> k & 1)
    for k in range(FINE_BITS):
        levels["cfb%d" % k] = bool(codes["cf"] >> k & 1)
    for k in range(FINER_UNITS):
        levels["ctb%d" % k] = k < codes["ct"]
    return levels


def logic_wave(points, high):
    """Level of a 0.7 V logic output from (time, on) pairs, the first at time 0.

    A static output is a DC level. One that changes is a PWL that starts at
    its first level, so that the transient operating point sees it.
    """
    if not points or points[0][0] != 0:
        raise measure.MeasureError("a logic wave must start at time 0")
    level = points[0][1]
    text = ["0 %s" % (high if level else 0)]
    for when, on in points[1:]:
        if on == level:
            continue
        text.append("%.6e %s" % (when, high if level else 0))
        text.append("%.6e %s" % (when + T_LOGIC_EDGE, high if on else 0))
        level = on
    if len(text) == 1:
        return str(high if level else 0)
    return "PWL(%s)" % " ".join(text)


def code_lines(codes, later=None):
    """Sources of BAND, N and the active-low code inputs.

    later is an optional (time, codes) pair: the inputs change to those codes
    at that time. An input that changes is driven through R_LOGIC and its
    drain load, and a static one straight from its level, as in the loop run.
    """
    first = bit_levels(codes)
    second = bit_levels(later[1]) if later else first
    lines = ["* codes band %d, CC %d, CF %d, CT %d" % (codes["band"], codes["cc"], codes["cf"], codes["ct"])]
    if later:
        lines.append("* from %.6e s: CT %d" % (later[0], later[1]["ct"]))
    waves = {"band": [(0, bool(codes["band"]))]}
    for k in range(4):
        waves["n%d" % k] = [(0, bool(N_DIVIDE >> k & 1))]
    for name in first:
        points = [(0, not first[name])]
        if second[name] != first[name]:
            points.append((later[0], not second[name]))
        waves[name] = points
    for name, points in waves.items():
        if len(points) == 1:
            lines.append("V%-6s %-8s 0 %s" % (name, name, logic_wave(points, "{vdd}")))
            continue
        lines.append("V%-6s %-8s 0 %s" % (name, name + "_d", logic_wave(points, "{vdd}")))
        lines.append("R%-6s %-8s %s {r_logic}" % (name, name + "_d", name))
        lines.append("C%-6s %-8s 0 {c_drive*cscale}" % (name, name))
    return lines


def setup_text(env, header_path, params, codes, later=None, title="setup", max_step=spice.MAX_STEP,
               top=True, snapshot=None, write=False):
    """Corner, options, timing and codes included by a bench deck.

    top includes the analog top level, whose cells the netlist must hold.
    snapshot names stored node voltages to start from, with EN_OSC high
    throughout, and write asks the run to store its own at its end.
    """
    lines = ["* " + "-" * 76,
             "* %s  corner %s, written by the bench script" % (title, env["corner"]),
             "* " + "-" * 76,
             ".include %s" % header_path,
             ".include %s" % env["netlist"],
             ".include %s" % (ROOT / "circuits" / "dclo.sp")]
    if top:
        lines.append(".include %s" % (ROOT / "circuits" / "daplo_analog.sp"))
    lines += [spice.TRANSIENT_OPTIONS, ""]
    for name, value in params.items():
        lines.append(".param %-14s = %.9g" % (name, value))
    lines += [".param %-14s = %s" % ("en_start", "{vdd}" if snapshot else "0"),
              ".csparam t_stop = {t_stop}",
              ".csparam max_step = %g" % max_step,
              ".csparam from_snapshot = %d" % bool(snapshot),
              ".csparam write_snapshot = %d" % bool(write)]
    if snapshot:
        lines.append(".include %s" % snapshot)
    else:
        # The finer stack nodes are held at their DC values through the
        # transient operating point (benches/finer_hold.py)
        prefix = HOLD_PREFIX_TOP if top else HOLD_PREFIX
        lines.append(finer_hold.hold_include(Path(header_path).read_text(), env["netlist"],
                                             Path(header_path).parent / "finer_hold",
                                             spice.param("vref"), prefix, codes["ct"]).rstrip())
    lines.append("")
    lines += code_lines(codes, later)
    return "\n".join(lines) + "\n"


def write_header(env, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.sp"
    path.write_text(models.transient_header(env["header"], folder / "models"))
    return path


# ----------------------------------------------------------------------------
# Supply run
# ----------------------------------------------------------------------------

def timing(period, step_frac, hold_periods=HOLD_PERIODS, settle_periods=SETTLE_PERIODS):
    t_up = T_ENABLE + (settle_periods + BEFORE_PERIODS + 1) * period
    t_down = t_up + hold_periods * period
    return {"t_enable": T_ENABLE, "t_logic_edge": T_LOGIC_EDGE, "r_logic": R_LOGIC,
            "c_drive": C_DRIVE, "t_edge": T_EDGE, "step_frac": step_frac,
            "t_up": t_up, "t_down": t_down, "t_stop": t_down + hold_periods * period}


COLUMNS = ["vdd", "x", "vreg", "pgb"]


def run_deck(deck, setup, folder, name, cpu=None):
    """Run a bench deck beside its include file, repeating a time-step stop once.

    setup(max_step) gives the text of the include file. Returns the maximum
    step of the run that finished. The CPU seconds of every try are appended
    to cpu, when given.
    """
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / (name + "_setup.sp")
    include.write_text(setup(RUN_STEP))
    try:
        spice.run(deck.read_text(), folder, name, cpu=cpu)
        return RUN_STEP
    except spice.SimulationError:
        log = folder / (name + ".log")
        if not log.exists() or "timestep too small" not in log.read_text(errors="replace").lower():
            raise
        log.rename(folder / (name + "_stopped.log"))
    include.write_text(setup(RETRY_STEP))
    spice.run(deck.read_text(), folder, name, cpu=cpu)
    return RETRY_STEP


def run_supply(env, header_path, codes, folder, params, snapshot=None, write=False):
    setup = lambda step: setup_text(env, header_path, params, codes,  # noqa: E731
                                    title="supply_setup.sp", max_step=step, top=False,
                                    snapshot=snapshot, write=write)
    cpu = []
    max_step = run_deck(DECK, setup, folder, "supply", cpu)
    table = spice.read_table(folder / "supply.txt", COLUMNS)
    table["max_step"] = max_step
    table["rusage"] = run_cost.parse_rusage((folder / "supply.log").read_text(errors="replace"))
    table["cpu_s"] = sum(cpu)
    if table["time"][-1] < params["t_stop"] * 0.999:
        raise spice.SimulationError("supply run stopped at %.4g s of %.4g s"
                                    % (table["time"][-1], params["t_stop"]))
    return table


def reset_ends(table, vreg):
    pulses = measure.low_pulses(table["time"], table["pgb"], vreg / 2, name="pgb")
    return pulses[:, 1]


def rails(table, supply, vreg, high_frac):
    """Extremes of X, PGB and VREG, failing when one leaves its rails."""
    extremes = spice.check_rails(table, ["x", "pgb"], 0.0, vreg)
    extremes.update(spice.check_rails(table, ["vreg"], 0.0, supply * (1 + high_frac)))
    return extremes


# ----------------------------------------------------------------------------
# Rail step against the held run
# ----------------------------------------------------------------------------

def paired_periods(step_ends, held_ends, pair_until, before=BEFORE_PERIODS, tol_ppm=PAIR_TOL_PPM):
    """Periods of the step and held runs, paired by their count from the start.

    Both runs come from one deck and one start, so the last `before` periods
    that end by pair_until must agree within tol_ppm. Returns the start times
    and periods of the step run, the periods of the held run and the largest
    difference before pair_until in ppm.
    """
    step_ends = np.asarray(step_ends, dtype=float)
    held_ends = np.asarray(held_ends, dtype=float)
    for ends, name in ((step_ends, "step"), (held_ends, "held")):
        if ends.ndim != 1 or ends.size < 2 or np.any(np.diff(ends) <= 0):
            raise measure.MeasureError("reset times of the %s run are missing or out of order" % name)
    count = min(step_ends.size, held_ends.size)
    step_ends, held_ends = step_ends[:count], held_ends[:count]
    step_periods, held_periods = np.diff(step_ends), np.diff(held_ends)

    prior = np.nonzero(step_ends[1:] <= pair_until)[0]
    if prior.size < before:
        raise measure.MeasureError("only %d periods before the step, %d needed" % (prior.size, before))
    prior = prior[-before:]
    mismatch = float(np.max(np.abs(step_periods[prior] / held_periods[prior] - 1.0)) * 1e6)
    if not mismatch <= tol_ppm:
        raise measure.MeasureError("step and held runs differ by %.1f ppm before the step, more than %g"
                                   % (mismatch, tol_ppm))
    return step_ends[:-1], step_periods, held_periods, mismatch


def held_shift(pairs, step_at, until, window=WINDOW):
    """Frequency shift in % after one rail step, against the held run.

    pairs is what paired_periods returns. Every run of `window` consecutive
    periods that starts at or after step_at and ends by until is averaged in
    both runs. The transient figure is the one furthest from zero and the
    settled figure is the last one.
    """
    starts, step_periods, held_periods, _ = pairs
    if not until > step_at:
        raise measure.MeasureError("the window after the step is empty")
    after = np.nonzero((starts >= step_at) & (starts + step_periods <= until))[0]
    if after.size < window + 1:
        raise measure.MeasureError("only %d periods after the step, %d needed" % (after.size, window + 1))
    shifts = []
    for k in range(after.size - window + 1):
        index = after[k:k + window]
        shifts.append((held_periods[index].mean() / step_periods[index].mean() - 1.0) * 100.0)
    return {"transient_pct": measure.worst(shifts), "settled_pct": float(shifts[-1]),
            "periods_after": int(after.size)}


def cycle_means(time, values, ends):
    """Mean of a waveform over each period between successive reset ends."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != values.shape or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("waveform is empty, unequal to its time or out of order")
    if ends.ndim != 1 or ends.size < 2 or np.any(np.diff(ends) <= 0):
        raise measure.MeasureError("reset times are missing or out of order")
    if ends[0] < time[0] or ends[-1] > time[-1]:
        raise measure.MeasureError("reset times lie outside the waveform")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    at_ends = np.interp(ends, time, integral)
    return np.diff(at_ends) / np.diff(ends)


def settling_ppm(ends, until, span=DRIFT_PERIODS):
    """Change of the mean period between the last two spans that end by until, in ppm."""
    ends = np.asarray(ends, dtype=float)
    if ends.ndim != 1 or ends.size < 2 or np.any(np.diff(ends) <= 0):
        raise measure.MeasureError("reset times are missing or out of order")
    periods = np.diff(ends)[ends[1:] <= until]
    if periods.size < 2 * span:
        raise measure.MeasureError("only %d periods for the settling figure, %d needed"
                                   % (periods.size, 2 * span))
    return (periods[-span:].mean() / periods[-2 * span:-span].mean() - 1.0) * 1e6


# ----------------------------------------------------------------------------
# Code search on the regulator
# ----------------------------------------------------------------------------

CURRENT_SETS = {"off": (), "ccb": ("ccb",), "cfb": ("cfb",), "ctb": ("ctb",)}


def current_deck(env, header_path, supply):
    """Unit currents into X held at X_DC, one array copy for each set of bits.

    The copies sit on one regulator. The operating point is a transient one,
    because gmin and source stepping at ss took minutes and then failed on
    the deselected stacks. The finer units carry tens of fA at ss, below
    abstol, so their ratio is rough, but it enters the guess only through the
    held CT.
    """
    names = (["ccb%d" % k for k in range(COARSE_BITS)] + ["cfb%d" % k for k in range(FINE_BITS)]
             + ["ctb%d" % k for k in range(FINER_UNITS)])
    lines = ["* unit currents for the first code guess",
             ".include %s" % header_path,
             ".include %s" % env["netlist"],
             spice.TRANSIENT_OPTIONS,
             "Vdd vdd 0 {vdd}",
             "Vrefin vref_src 0 {vref}",
             "Rrefin vref_src vrefin 50k",
             "Xldo vdd 0 vrefin vdd vreg ldo",
             "Vhigh high 0 {vdd}"]
    for copy, (label, chosen) in enumerate(CURRENT_SETS.items()):
        ports = " ".join("0" if name[:3] in chosen else "high" for name in names)
        lines += ["Vx%d x%d 0 %g" % (copy, copy, X_DC),
                  "Xarray%d vreg 0 %s 0 x%d leak_array" % (copy, ports, copy),
                  "Xband%d vreg 0 0 x%d band_cap" % (copy, copy)]
    lines += [".control",
              "save v(vreg) %s %s" % (" ".join("v(x%d)" % k for k in range(len(CURRENT_SETS))),
                                      " ".join("i(vx%d)" % k for k in range(len(CURRENT_SETS)))),
              "optran 0 0 0 10n 10u 0",
              "tran 1n %g 0 %g" % (CURRENT_STOP, spice.MAX_STEP)]
    for copy, label in enumerate(CURRENT_SETS):
        lines.append("meas tran i_%s avg i(vx%d) from=%g to=%g"
                     % (label, copy, CURRENT_STOP - CURRENT_SPAN, CURRENT_STOP))
    lines += ["wrdata units.txt v(vreg) %s" % " ".join("v(x%d)" % k for k in range(len(CURRENT_SETS))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_currents(env, header_path, folder, supply):
    log = spice.run(current_deck(env, header_path, supply), folder, "units")
    table = spice.read_table(folder / "units.txt", ["vreg"] + ["x%d" % k for k in range(len(CURRENT_SETS))])
    extremes = spice.check_rails(table, ["vreg"], 0.0, supply)
    extremes.update(spice.check_rails(table, ["x%d" % k for k in range(len(CURRENT_SETS))], 0.0, X_DC))
    off = spice.measured(log, "i_off")
    lsb = {prefix: abs(spice.measured(log, "i_" + prefix) - off) / count
           for prefix, count in (("ccb", 2 ** COARSE_BITS - 1), ("cfb", 2 ** FINE_BITS - 1),
                                 ("ctb", FINER_UNITS))}
    if not all(value > 0 for value in lsb.values()):
        raise measure.MeasureError("unit currents not positive: %r" % lsb)
    lsb["vreg_range"] = extremes["vreg"]
    return lsb


def codes_for(weight, fine, finer, ct=CT_HELD, band=0):
    """CC and CF whose current is closest to weight coarse LSBs, CT held."""
    rest = weight - ct * finer
    cc = int(np.floor(rest))
    cf = int(round((rest - cc) / fine))
    if cf > 2 ** FINE_BITS - 1:
        cc, cf = cc + 1, 0
    if not 1 <= cc <= 2 ** COARSE_BITS - 1:
        raise measure.MeasureError("%.1f coarse LSBs lie outside the coarse array" % weight)
    return {"band": band, "cc": cc, "cf": cf, "ct": ct}


def weight_of(codes, fine, finer):
    return codes["cc"] + codes["cf"] * fine + codes["ct"] * finer


def finer_period_step(codes, fine, finer, period):
    """Period change of one finer unit at a code.

    The period is taken as all ramp, inversely proportional to the charging
    current. The reset delay is left out, which overstates the step by its
    share of the period (a few percent).
    """
    weight = weight_of(codes, fine, finer)
    if not (weight > 0 and finer > 0 and period > 0):
        raise measure.MeasureError("code weight, finer unit and period must be positive")
    return period * finer / weight


def free_run(env, header_path, codes, folder):
    """Reset ends of a short free run on the regulator, rail held."""
    guess = 1.0 / F_TARGET
    params = timing(guess, 0.0)
    params["t_stop"] = T_ENABLE + (PROBE_SETTLE + PROBE_PERIODS + 1.5) * guess
    table = run_supply(env, header_path, codes, folder, params)
    rails(table, spice.param("vdd"), spice.param("vref"), 0.0)
    ends = reset_ends(table, spice.param("vref"))
    if ends.size < PROBE_SETTLE + PROBE_PERIODS + 1:
        raise measure.MeasureError("free run at %r gave %d resets" % (codes, ends.size))
    return ends


def probe_periods(ends):
    return np.diff(ends)[PROBE_SETTLE:PROBE_SETTLE + PROBE_PERIODS]


def guess_codes(env, header_path, workdir, target=F_TARGET):
    """First code guess from the unit currents, with the charge to trip
    taken as Q_GUESS times cscale. Returns the codes and the ratios of the
    fine and finer units to the coarse LSB."""
    lsb = unit_currents(env, header_path, workdir / "units", spice.param("vdd"))
    fine, finer = lsb["cfb"] / lsb["ccb"], lsb["ctb"] / lsb["ccb"]
    weight = Q_GUESS * spice.param("cscale") * target / lsb["ccb"]
    band = 0
    if weight < BAND_MIN_LSB:
        band, weight = 1, weight * BAND_GUESS
    return codes_for(weight, fine, finer, band=band), fine, finer


def find_codes(env, header_path, workdir, target=F_TARGET):
    """Codes for target on the regulator, by scaling the code weight.

    Probes after the first scale the weight by the measured frequency error,
    which leaves out the reset delay, so they repeat until within
    PROBE_TOL_PCT.
    """
    codes, fine, finer = guess_codes(env, header_path, workdir, target)
    weight = weight_of(codes, fine, finer)
    tried = []
    for probe in range(PROBES):
        codes = codes_for(weight, fine, finer, band=codes["band"])
        if tried and all(codes[k] == tried[-1][k] for k in ("cc", "cf", "ct")):
            break
        name = "probe_cc%d_cf%d_ct%d" % (codes["cc"], codes["cf"], codes["ct"])
        ends = free_run(env, header_path, codes, workdir / name)
        frequency = 1.0 / probe_periods(ends).mean()
        tried.append(dict(codes, f=frequency, ends=ends))
        if abs(frequency / target - 1) * 100 <= PROBE_TOL_PCT:
            break
        weight = weight_of(codes, fine, finer) * target / frequency
    best = min(tried, key=lambda item: abs(item["f"] / target - 1))
    return dict(best, probes=len(tried), fine_ratio=fine, finer_ratio=finer)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="rail step of the oscillator on its regulator")
    parser.add_argument("--codes", help="band,cc,cf,ct in place of the code search")
    parser.add_argument("--hold", type=int, default=HOLD_PERIODS,
                        help="periods from the start of a step to the next event")
    return parser.parse_args()


def main():
    options = arguments()
    env = spice.environment()
    supply = spice.param("vdd")
    vreg = spice.param("vref")
    workdir = env["dir"] / "supply"
    header_path = write_header(env, workdir)

    # The held run measures the frequency of the guessed code, so there is no
    # probe: the row holds any code, and the frequency is printed.
    if options.codes:
        band, cc, cf, ct = (int(value) for value in options.codes.split(","))
        codes = {"band": band, "cc": cc, "cf": cf, "ct": ct}
        lsb = unit_currents(env, header_path, workdir / "units", supply)
        fine, finer = lsb["cfb"] / lsb["ccb"], lsb["ctb"] / lsb["ccb"]
    else:
        codes, fine, finer = guess_codes(env, header_path, workdir)

    # Held and step runs
    period = 1.0 / F_TARGET
    params = timing(period, STEP_FRAC, options.hold)
    snap_at = params["t_up"] - SNAP_LEAD
    start = run_supply(env, header_path, codes, workdir / "start",
                       dict(timing(period, 0.0, options.hold), t_stop=snap_at), write=True)
    snapshot = workdir / "start" / "snapshot.ic"
    if not snapshot.exists():
        raise spice.SimulationError("the start run wrote no %s" % snapshot)
    later = {}
    for name, step_frac in (("held", 0.0), ("step", STEP_FRAC)):
        moved = timing(period, step_frac, options.hold)
        for key in ("t_up", "t_down", "t_stop"):
            moved[key] -= snap_at
        later[name] = run_supply(env, header_path, codes, workdir / name, moved, snapshot=snapshot)
    held, step = (dict(spice.joined(start, later[name], snap_at, COLUMNS),
                       max_step=max(start["max_step"], later[name]["max_step"]))
                  for name in ("held", "step"))
    extremes = rails(step, supply, vreg, STEP_FRAC)
    held_extremes = rails(held, supply, vreg, 0.0)

    # Shifts against the held run
    held_ends, step_ends = reset_ends(held, vreg), reset_ends(step, vreg)
    pairs = paired_periods(step_ends, held_ends, params["t_up"])
    up = held_shift(pairs, params["t_up"], params["t_down"])
    down = held_shift(pairs, params["t_down"], params["t_stop"])
    shift = measure.worst([up["transient_pct"], up["settled_pct"],
                           down["transient_pct"], down["settled_pct"]])

    # Cycle mean of VREG against the held run, last window before the return
    count = min(held_ends.size, step_ends.size)
    vreg_change = (cycle_means(step["time"], step["vreg"], step_ends[:count])
                   - cycle_means(held["time"], held["vreg"], held_ends[:count]))
    last = np.nonzero(step_ends[1:count] <= params["t_down"])[0][-WINDOW:]

    # Settling left in the held run
    before = measure.step_shift(held_ends, params["t_up"], params["t_stop"], BEFORE_PERIODS, WINDOW)
    judged = held_ends[held_ends >= params["t_up"] - (BEFORE_PERIODS + 0.5) * period]
    unit = finer_period_step(codes, fine, finer, float(np.mean(np.diff(judged))))
    drift = run_cost.drift_units_per_ref(judged, unit, T_REF)

    # Cost of both runs
    costs = [(start["rusage"], (snap_at - T_ENABLE) / period, start["cpu_s"])]
    costs += [(run["rusage"], run["time"][-1] / period, run["cpu_s"]) for run in later.values()]
    figures = {
        "f_shift_pct": abs(shift),
        "f_shift_signed_pct": shift,
        "up_transient_pct": up["transient_pct"],
        "up_settled_pct": up["settled_pct"],
        "down_transient_pct": down["transient_pct"],
        "down_settled_pct": down["settled_pct"],
        "f_before_mhz": before["before_hz"] / 1e6,
        "settling_ppm": settling_ppm(held_ends, params["t_up"]),
        "held_drift_pct": before["settled_pct"],
        "pair_ppm": pairs[3],
        "vreg_settled_shift_mv": vreg_change[last].mean() * 1e3,
        "x_min_v": min(extremes["x"][0], held_extremes["x"][0]),
        "x_max_v": max(extremes["x"][1], held_extremes["x"][1]),
        "vreg_min_v": min(extremes["vreg"][0], held_extremes["vreg"][0]),
        "vreg_max_v": max(extremes["vreg"][1], held_extremes["vreg"][1]),
        "pgb_min_v": min(extremes["pgb"][0], held_extremes["pgb"][0]),
        "pgb_max_v": max(extremes["pgb"][1], held_extremes["pgb"][1]),
        "band": codes["band"], "cc": codes["cc"], "cf": codes["cf"], "ct": codes["ct"],
        "max_step_ns": max(step["max_step"], held["max_step"]) * 1e9,
        "drift_finer_per_ref": drift,
    }
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    run_cost.print_cost(costs)
    print("cpu_s = %.1f" % cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, models.ModelError, run_cost.CostError) as error:
        print("supply bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
