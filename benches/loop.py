# ----------------------------------------------------------------------------
# loop.py  closed-loop lock run on transistors with the logic
# ----------------------------------------------------------------------------

import argparse
import json
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_measure as lm  # noqa: E402
import models  # noqa: E402
import spice  # noqa: E402
from osc import Bench, reach  # noqa: E402

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

F_REF       = 320e3
T_REF       = 1.0 / F_REF
N_DIVIDE    = 10
CT_OFFSET   = 4         # CT starts this many units above its locked value
REF_LATE    = 0.3       # first compared REF edge late by this share of T_REF
REF_CYCLES  = 24        # compared REF cycles after the late one
TRACK_D     = 1         # update cycles per finer step
FIRST_EDGE  = 1.5e-6    # REF edge that starts the oscillator
SUPPLY_RAMP = 10e-9     # the run starts from zero with the rails ramping
# The logic leaves reset after the edge that starts the oscillator, so its
# first decision reads a phase detector result of the running loop.
LOGIC_RESET = FIRST_EDGE + T_REF / 2
OSC_ENABLE  = 400e-9    # EN_OSC rises, the oscillator stays parked
REF_FALL    = 500e-9    # first falling REF edge samples ARM and INJ_EN
WINDOW      = 8         # REF cycles at the end judged as locked
REF_RISE    = 1.0e-9    # edges of the reference clock source
REF_SOURCE  = 1.0e3     # its source impedance
LOAD_CKOUT  = 10.5e-15  # 10 fF plus one logic clock pin
# With the regulator in the loop, a 5 ns step let Newton settle on a false
# root at comparator trips, and 1 ns ran cleanly.
MAX_STEP    = 1e-9

ROOT = Path(__file__).resolve().parents[1]
RTL  = [ROOT / "rtl" / "tracker.sv", ROOT / "rtl" / "lock_detect.sv",
        ROOT / "benches" / "loop_logic.sv"]


def ref_edges(cycles=REF_CYCLES):
    """Rising edges of REF: the start edge, one late edge, then regular."""
    edges = [FIRST_EDGE, FIRST_EDGE + (1.0 + REF_LATE) * T_REF]
    while len(edges) < cycles + 2:
        edges.append(edges[-1] + T_REF)
    return np.array(edges)


def inj_pwl(free_run):
    """INJ_EN high; a free run drops it after the edge that starts the oscillator."""
    if not free_run:
        return "PWL(0 0 %g {vdd})" % SUPPLY_RAMP
    drop = FIRST_EDGE + T_REF / 4
    return "PWL(0 0 %g {vdd} %g {vdd} %g 0)" % (SUPPLY_RAMP, drop, drop + 50e-12)


def ref_pwl(edges, high):
    """PWL of REF: high at the start, low from REF_FALL, 50 % duty afterwards."""
    points = [(0.0, 0.0), (SUPPLY_RAMP, high), (REF_FALL, high), (REF_FALL + REF_RISE, 0.0)]
    for edge in edges:
        points.append((edge, 0.0))
        points.append((edge + REF_RISE, high))
        points.append((edge + T_REF / 2, high))
        points.append((edge + T_REF / 2 + REF_RISE, 0.0))
    return " ".join("%.6e %.4g" % point for point in points)


# ----------------------------------------------------------------------------
# Logic in d_cosim
# ----------------------------------------------------------------------------

def compile_logic(workdir, ct_start):
    (workdir / "loop_logic_params.svh").write_text(
        "localparam int CT_START = %d;\nlocalparam int D = %d;\n" % (ct_start, TRACK_D))
    target = workdir / "loop_logic.vvp"
    command = ["iverilog", "-g2012", "-I", str(workdir), "-s", "loop_logic", "-o", str(target)] + [str(p) for p in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise spice.SimulationError("iverilog failed:\n" + result.stderr)
    return target


def logic_lines(vvp):
    # The wrapper's output vector runs lock, loss_of_lock, ct[31] .. ct[0]
    ct = " ".join("ct_d%d" % i for i in reversed(range(32)))
    ct_analog = " ".join("ct%d" % i for i in reversed(range(32)))
    return f"""
* Control logic (tracker and lock detector) in Icarus
.model to_logic   adc_bridge(in_low=0.3 in_high=0.4 rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}}
+                            input_load=1f t_rise=20p t_fall=20p)
.model logic_core d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=50p)
Ain   [rst_n early ref] [rst_d early_d clk_d] to_logic
Alog  [rst_d early_d clk_d] [lock_d loss_d {ct}] logic_core
Aout  [lock_d loss_d {ct}] [lock loss {ct_analog}] from_logic
"""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def code_sources(prefix, width, value, active_low=False):
    lines = []
    for bit in range(width):
        level = "PWL(0 0 %g {vdd})" % SUPPLY_RAMP if ((value >> bit) & 1) != active_low else "0"
        lines.append("V%s%d %s%d 0 %s" % (prefix, bit, prefix.lower(), bit, level))
    return "\n".join(lines)


def deck(env, header, codes, vvp, edges, stop, free_run=False):
    ports = " ".join(["cc%d" % i for i in range(13)] + ["cf%d" % i for i in range(6)]
                     + ["ct%d" % i for i in range(32)])
    return f"""* DAPLO closed loop, N = {N_DIVIDE}, corner {env['corner']}
{header}
.include {env['netlist']}
.include {ROOT / 'circuits' / 'dclo.sp'}
.include {ROOT / 'circuits' / 'daplo_analog.sp'}
.option method=trap reltol=1e-4 chgtol=1e-19 xtrtol=7

* Chip rail and reference
Vdd      vdd 0 PWL(0 0 {SUPPLY_RAMP:g} {{vdd}})
Vrefin   vref_src 0 PWL(0 0 {SUPPLY_RAMP:g} {{vref}})
Rrefin   vref_src vrefin 50k
* reference route from the chip's reference, about 300 um
Crefin   vrefin 0 {{50f*cscale}}

* Reference clock through its source impedance
Vrefclk  ref_src 0 PWL({ref_pwl(edges, spice.param('vdd'))})
Rrefclk  ref_src ref {REF_SOURCE:g}

* Logic outputs held during the run
Ven_reg  en_reg 0 PWL(0 0 {SUPPLY_RAMP:g} {{vdd}})
Ven_osc  en_osc 0 PWL(0 0 {OSC_ENABLE:g} 0 {OSC_ENABLE + 50e-12:g} {{vdd}})
Vtrial   trial 0 0
Vinj     inj_en 0 {inj_pwl(free_run)}
Varm     arm 0 PWL(0 0 {SUPPLY_RAMP:g} {{vdd}})
Vband    band 0 {'PWL(0 0 %g {vdd})' % SUPPLY_RAMP if codes['band'] else '0'}
{code_sources('N', 4, N_DIVIDE)}
{code_sources('CC', 13, codes['cc'], active_low=True)}
{code_sources('CF', 6, codes['cf'], active_low=True)}
Vrst     rst_n 0 PWL(0 0 {LOGIC_RESET:g} 0 {LOGIC_RESET + 50e-12:g} {{vdd}})
{logic_lines(vvp)}
* Analog top level
Xdut vdd 0 vrefin en_reg ref en_osc trial inj_en arm band n0 n1 n2 n3
+ {ports}
+ ckout early nth daplo_analog
Cload ckout 0 {{{LOAD_CKOUT:g}*cscale}}

.control
save v(ref) v(xdut.pgb) v(xdut.x) v(xdut.sel) v(xdut.refl) v(lock) v(loss) i(vdd) v(early) v(xdut.vreg) v(ckout) {' '.join('v(ct%d)' % i for i in range(32))}
tran 1n {stop:.6e} 0 {MAX_STEP:g} uic
wrdata loop.txt v(ref) v(xdut.pgb) v(xdut.x) v(xdut.sel) v(xdut.refl) v(lock) v(loss) i(vdd) v(early) v(xdut.vreg) v(ckout)
let ctn = 32 - ({' + '.join('v(ct%d)' % i for i in range(32))})/{spice.param('vdd'):g}
wrdata loop_ct.txt ctn
.endc
.end
"""


COLUMNS = ["ref", "pgb", "x", "sel", "refl", "lock", "loss", "i_vdd", "early", "vreg", "ckout"]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(table, ct_table, edges, supply, vreg_nominal):
    """Figures of one lock run.

    The injection step and the power are figures of a locked loop, so they
    are given only when lock was reached and held through the judged window
    (the last WINDOW REF cycles) with N resets in every REF cycle of it.
    """
    time = table["time"]
    stop = time[-1]
    half = vreg_nominal / 2

    resets = lm.low_pulses(time, table["pgb"], half, name="pgb")
    if resets.shape[0] < N_DIVIDE * 2:
        raise lm.MeasureError("only %d resets in the run" % resets.shape[0])
    starts, ends = resets[:, 0], resets[:, 1]
    widths = ends - starts
    ref_rises = lm.crossings(time, table["ref"], supply / 2, name="ref")
    injected = lm.ref_fired(starts, ref_rises, 50e-9)

    window = min(WINDOW, ref_rises.size - 2)
    if window < 1:
        raise lm.MeasureError("the run holds fewer than three REF edges")
    window_start = ref_rises[-window - 1]
    window_stop = ref_rises[-1]
    counts = lm.resets_per_ref(ends, ref_rises[-window - 1:])

    # The logic's outputs are undefined until its reset ends
    after_reset = time > LOGIC_RESET + 10e-9
    lock_time, held = lm.lock_state(time[after_reset], table["lock"][after_reset],
                                    supply / 2, stop)
    ct_count = np.rint(ct_table["ctn"])
    in_window = (ct_table["time"] >= window_start) & (ct_table["time"] <= window_stop)
    ct_low, ct_high = int(ct_count[in_window].min()), int(ct_count[in_window].max())

    frequency_ok = bool(np.all(counts == N_DIVIDE))
    locked = bool(held and frequency_ok and lock_time is not None and lock_time < window_start)

    # Residual on X at the start of cycles N-1 and N, and at every start
    residual = lm.sample(time, table["x"], ends)
    inj_index = np.nonzero(injected)[0]
    before = np.concatenate([inj_index - 1, inj_index - 2])
    before = before[before >= 0]

    inside = (ends[:-1] >= window_start) & (ends[1:] <= window_stop)
    result = {
        "locked": int(locked),
        "ct_final_low": ct_low,
        "ct_final_high": ct_high,
        "resets_per_ref_min": int(counts.min()),
        "resets_per_ref_max": int(counts.max()),
        "mean_period_ns": float(np.diff(ends)[inside].mean() * 1e9),
        "reset_width_min_ns": float(widths.min() * 1e9),
        "x_residual_max_mv": float(residual.max() * 1e3),
    }
    if before.size:
        result["x_residual_n1_n_mv"] = float(residual[before].max() * 1e3)
    if lock_time is not None:
        result["lock_time_us"] = (lock_time - edges[0]) * 1e6
    if locked:
        step_pct, _ = lm.injection_step_pct(ends, injected, window_start, window_stop)
        power = lm.mean_power(time, table["i_vdd"], supply, window_start, window_stop)
        result["inj_step_pct"] = step_pct
        result["analog_power_nw"] = power * 1e9
    return result


# ----------------------------------------------------------------------------
# Codes for the whole loop
# ----------------------------------------------------------------------------

FREE_SETTLE  = 2        # periods left out after the start
FREE_PERIODS = 6        # periods averaged
LOOP_TOL_PCT = 0.03     # a quarter of the finer range
CORRECTIONS  = 2


def free_frequency(env, header, codes, workdir):
    """Free-running frequency of the whole analog top at the given codes.

    The oscillator search runs on an ideal 0.45 V rail; the loop runs on the
    regulator, so its frequency at the same codes is measured here with the
    deck of the lock run, started by one REF edge and with injection off.
    """
    folder = workdir / ("free_cc%d_cf%d_ct%d" % (codes["cc"], codes["cf"], codes["ct"]))
    folder.mkdir(parents=True, exist_ok=True)
    vvp = compile_logic(folder, codes["ct"])
    edges = np.array([FIRST_EDGE])
    stop = FIRST_EDGE + (FREE_SETTLE + FREE_PERIODS + 1.5) / (N_DIVIDE * F_REF)
    spice.run(deck(env, header, codes, vvp, edges, stop, free_run=True), folder, "loop")
    table = spice.read_table(folder / "loop.txt", COLUMNS)
    resets = lm.low_pulses(table["time"], table["pgb"], spice.param("vref") / 2, name="pgb")
    ends = resets[:, 1][resets[:, 1] > FIRST_EDGE]
    if ends.size < FREE_SETTLE + FREE_PERIODS + 1:
        raise lm.MeasureError("free run gave %d resets" % ends.size)
    periods = np.diff(ends)[FREE_SETTLE:FREE_SETTLE + FREE_PERIODS]
    return 1.0 / periods.mean()


def loop_codes(env, header, workdir, target_hz):
    """Codes whose free-running frequency in the whole loop is target_hz."""
    bench = Bench(env)
    goal = target_hz
    for attempt in range(1 + CORRECTIONS):
        codes = reach(bench, goal)
        measured = free_frequency(env, header, codes, workdir)
        error = (measured - target_hz) / target_hz * 100.0
        if abs(error) <= LOOP_TOL_PCT or attempt == CORRECTIONS:
            return codes, measured, attempt
        # The loop runs a steady ratio faster or slower than the ideal rail
        goal = target_hz * codes["f"] / measured


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="closed-loop lock run")
    parser.add_argument("--ref-cycles", type=int, default=REF_CYCLES,
                        help="compared REF cycles after the late one")
    parser.add_argument("--codes", help="band,cc,cf,ct in place of the code search")
    return parser.parse_args()


def main():
    started = clock.process_time()
    options = arguments()
    env = spice.environment()
    if env["corner"] != "tt":
        raise spice.SimulationError("the lock run is built for the tt corner only so far")
    supply = spice.param("vdd")
    vreg_nominal = spice.param("vref")
    workdir = env["dir"] / "loop"
    workdir.mkdir(parents=True, exist_ok=True)

    header = models.transient_header(env["header"], workdir / "models")
    if options.codes:
        band, cc, cf, ct = (int(value) for value in options.codes.split(","))
        codes = {"band": band, "cc": cc, "cf": cf, "ct": ct, "f": float("nan")}
        free, corrections = free_frequency(env, header, codes, workdir), 0
    else:
        codes, free, corrections = loop_codes(env, header, workdir, N_DIVIDE * F_REF)
    ct_start = min(32, codes["ct"] + CT_OFFSET)
    (workdir / "codes.json").write_text(json.dumps(dict(codes, free=free), indent=1))

    vvp = compile_logic(workdir, ct_start)
    edges = ref_edges(options.ref_cycles)
    stop = edges[-1] + 20e-9
    spice.run(deck(env, header, codes, vvp, edges, stop), workdir, "loop")

    table = spice.read_table(workdir / "loop.txt", COLUMNS)
    ct_table = spice.read_table(workdir / "loop_ct.txt", ["ctn"])
    result = figures(table, ct_table, edges, supply, vreg_nominal)
    result["cc_start"] = codes["cc"]
    result["cf_start"] = codes["cf"]
    result["ct_search"] = codes["ct"]
    result["ct_start"] = ct_start
    result["free_mhz"] = free / 1e6
    result["free_error_pct"] = (free - N_DIVIDE * F_REF) / (N_DIVIDE * F_REF) * 100.0
    result["code_corrections"] = corrections

    own = clock.process_time() - started
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = own + children.ru_utime + children.ru_stime
    for name, value in result.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, lm.MeasureError, models.ModelError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
