# ----------------------------------------------------------------------------
# blocks.py  divider, bbpd, level shifter and output buffer bench
# ----------------------------------------------------------------------------

import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import models
import run_cost
import spice
import blocks_check as check

VREG = 0.45
T_REF = 1 / 320e3
EDGE = 50e-12          # 0 to 100 % of every stimulus edge
PULSE = 3e-9           # PGB low time
R_LOGIC = 5e3          # 0.7 V logic output
R_VREG = 10e3          # VREG-domain gate output
REF_FIRED = 2e-9       # REF edge to the start of the reset pulse it fires
# Every divider input is a PWL source whose corners ngspice takes as
# breakpoints, so a step of more than 1 ns is only taken between edges, where
# the divider holds its state.
DIVIDER_STEP = 10e-9



# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def pwl(initial, changes, high):
    """PWL text for a logic wave that starts at initial and toggles to the
    levels given as (time, level) pairs."""
    level = bool(initial)
    points = [(0.0, high if level else 0.0)]
    for when, new in sorted(changes):
        if bool(new) == level:
            continue
        points.append((when, high if level else 0.0))
        points.append((when + EDGE, high if new else 0.0))
        level = bool(new)
    return "PWL(" + " ".join("%.6e %.6g" % point for point in points) + ")"


def pulses(times, width=PULSE):
    """Low pulses of PGB starting at times."""
    changes = []
    for when in times:
        changes += [(when, False), (when + width, True)]
    return changes


def ref_edges(first, count):
    changes = []
    for k in range(count):
        rise = first + k * T_REF
        changes += [(rise, True), (rise + T_REF / 2, False)]
    return changes


def source(name, node, wave, resistance):
    """A stimulus with the resistance and drain capacitance of its driver."""
    return ["V%s %s_src 0 %s" % (name, node, wave),
            "R%s %s_src %s %g" % (name, node, node, resistance),
            "Cs%s %s 0 {0.5f*cscale}" % (name, node)]


def has_cell(netlist, cell):
    text = Path(netlist).read_text(errors="replace")
    return re.search(r"^\s*\.subckt\s+%s\b" % cell, text, re.IGNORECASE | re.MULTILINE) is not None


def refl_driver(tag, changes, env):
    """REF from a 0.7 V logic output through ref_in, on a supply of its own."""
    lines = source("ref" + tag, "ref" + tag, pwl(False, changes, env["vdd"]), R_LOGIC)
    lines.append("Xrefin%s VREGB 0 ref%s refl%s ref_in" % (tag, tag, tag))
    return lines


# ----------------------------------------------------------------------------
# Loads of the next stages
# ----------------------------------------------------------------------------

LOADS = """
* inject_mux select: one TG pair and its select inverter
.subckt load_sel VREG VSS A
Nip  ab A VREG VREG pmos_rvt l=21n nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-8 pdej=5.4e-8
Nin  ab A VSS VSS nmos_rvt l=21n nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-8 pdej=5.4e-8
Nmn  p A VSS VSS nmos_rvt l=21n nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-8 pdej=5.4e-8
Nmp  p ab VSS VREG pmos_rvt l=21n nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-8 pdej=5.4e-8
Cw_ab ab VSS {cwire*cscale}
Cw_p  p  VSS {cwire*cscale}
.ends load_sel

* one VREG or VDD gate input (pulse_gen HOLD, a logic input)
.subckt load_gate SUP VSS A
Nip  ab A SUP SUP pmos_rvt l=21n nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-8 pdej=5.4e-8
Nin  ab A VSS VSS nmos_rvt l=21n nfin=1 asej=8.9e-16 adej=8.9e-16 psej=5.4e-8 pdej=5.4e-8
Cw_ab ab VSS {cwire*cscale}
.ends load_gate

* PARK: one gate pair in each of the 51 source drivers, three drivers a group
.subckt load_park VREG VSS A
%s
* PARK runs past all 51 drivers: about eight local wire loads
Cw_a  A  VSS {8*cwire*cscale}
.ends load_park

* clock pin of the kit's DFFHQNx1 (2-fin rvt input inverter)
.subckt load_clock VDD VSS A
Nip  ab A VDD VDD pmos_rvt l=21n nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.08e-7 pdej=1.08e-7
Nin  ab A VSS VSS nmos_rvt l=21n nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.08e-7 pdej=1.08e-7
Cw_ab ab VSS {cwire*cscale}
.ends load_clock
""" % "\n".join(
    "Nip%d ab%d A VREG VREG pmos_rvt l=21n nfin=3 asej=2.67e-15 adej=2.67e-15 psej=1.62e-7 pdej=1.62e-7\n"
    "Nin%d ab%d A VSS VSS nmos_rvt l=21n nfin=3 asej=2.67e-15 adej=2.67e-15 psej=1.62e-7 pdej=1.62e-7\n"
    "Cw_ab%d ab%d VSS {cwire*cscale}" % ((k,) * 6) for k in range(17))


def deck_head(title, env):
    # Transients run on the igcmod = 0 card (benches/models.py) and start from
    # the operating point, which every deck sets with EN_OSC low or an idle
    # input. noopiter goes straight to gmin stepping, because direct Newton
    # puts a VREG inverter with a 0.7 V input on a false root.
    models_text = env["tran_header"]
    options = spice.TRANSIENT_OPTIONS + "\n.option noopiter"
    return ["* " + title,
            models_text.rstrip("\n"),
            ".include %s" % env["netlist"],
            options,
            LOADS,
            "VDDA VDDA 0 %g" % env["vdd"],
            "VREGA VREGA 0 %g" % VREG,
            "VREGB VREGB 0 %g" % VREG]


# ----------------------------------------------------------------------------
# Divider decks
# ----------------------------------------------------------------------------

def divider_instance(tag, n, pgb_times, ref_changes, en_changes, arm_changes, trial, inject, env):
    """One divider with its sources and next-stage loads, on its own VREG."""
    lines = ["", "* divider %s, N = %d" % (tag, n),
             "VREG%s vreg%s 0 %g" % (tag, tag, VREG)]
    lines += source("pgb" + tag, "pgb" + tag, pwl(True, pulses(pgb_times), VREG), R_VREG)
    lines += refl_driver(tag, ref_changes, env)
    lines += source("en" + tag, "en" + tag, pwl(False, en_changes, env["vdd"]), R_LOGIC)
    lines += source("arm" + tag, "arm" + tag, pwl(False, arm_changes, env["vdd"]), R_LOGIC)
    lines.append("Vtr%s tr%s 0 %g" % (tag, tag, env["vdd"] if trial else 0))
    lines.append("Vinj%s inj%s 0 %g" % (tag, tag, env["vdd"] if inject else 0))
    bits = ["%g" % (env["vdd"] if (n >> k) & 1 else 0) for k in range(4)]
    for k, bit in enumerate(bits):
        lines.append("Vn%d%s n%d%s 0 %s" % (k, tag, k, tag, bit))
    lines.append("Xdiv%s vreg%s 0 pgb%s refl%s en%s tr%s inj%s arm%s n0%s n1%s n2%s n3%s "
                 "sel%s nth%s park%s divider" % ((tag,) * 15))
    lines.append("Xlsel%s VREGB 0 sel%s load_sel" % (tag, tag))
    lines.append("Xlhold%s VREGB 0 nth%s load_gate" % (tag, tag))
    lines.append("Xlpark%s VREGB 0 park%s load_park" % (tag, tag))
    lines.append("Xlnth%s VDDA VREGB 0 nth%s nthl%s level_up" % (tag, tag, tag))
    lines.append("Xlnthl%s VDDA 0 nthl%s load_gate" % (tag, tag))
    return lines


DIVIDER_COLUMNS = ["PGB", "REFL", "EN_OSC", "ARM", "TRIAL", "INJ_EN", "SEL", "NTH", "PARK", "VREG"]


def divider_vectors(tag):
    nodes = ["pgb", "refl", "en", "arm", "tr", "inj", "sel", "nth", "park", "vreg"]
    return " ".join("v(%s%s)" % (node, tag) for node in nodes)


def injection_deck(env, n):
    """One divider at ratio n in injection mode, from its preset.

    Each ratio runs in a deck of its own: in one deck the three pulse trains
    would set the time steps of all three dividers.
    """
    first = 0.2e-6
    enable = 2.0e-6
    periods = 4
    stop = first + periods * T_REF + 0.3e-6
    lines = deck_head("divider in injection mode, N = %d" % n, env)
    tag = "i%d" % n
    # The oscillator runs 2 % fast, so each Nth cycle waits for REF.
    period = 0.98 * T_REF / n
    times = []
    for k in range(1, periods):
        edge = first + k * T_REF + REF_FIRED
        times.append(edge)
        times += [edge + j * period for j in range(1, n)]
    lines += divider_instance(tag, n, times, ref_edges(first, periods),
                              [(enable, True)], [], False, True, env)
    start = first + 2 * T_REF
    lines += [".tran 10p %.6e 0 %g" % (stop, DIVIDER_STEP),
              ".control",
              "run",
              "wrdata div_%s.txt %s" % (tag, divider_vectors(tag)),
              "wrdata div_power_%s.txt i(VREG%s)" % (tag, tag),
              "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", tag, (start, start + 2 * T_REF)


def trial_deck(env):
    """One trial at N = 10: arm, restart, N cycles, park, one more REF edge."""
    n = 10
    first = 0.2e-6
    enable = 2.0e-6
    stop = first + 4 * T_REF + 0.5e-6
    r = [first + k * T_REF for k in range(5)]
    period = 0.97 * T_REF / n
    times = [r[1] + REF_FIRED, r[2] + REF_FIRED]
    times += [r[2] + REF_FIRED + j * period for j in range(1, n)]
    times += [r[3] + REF_FIRED, r[4] + REF_FIRED]
    arm = [(r[1] + 20e-9, True), (r[2] + 20e-9, False)]
    lines = deck_head("divider in trial mode", env)
    lines += divider_instance("t", n, sorted(times), ref_edges(first, 5),
                              [(enable, True)], arm, True, False, env)
    lines += [".tran 10p %.6e 0 %g" % (stop, DIVIDER_STEP),
              ".control",
              "run",
              "wrdata div_t.txt %s" % divider_vectors("t"),
              "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Phase detector deck
# ----------------------------------------------------------------------------

BBPD_PERIOD = 400e-9
BBPD_HOLD = 0.5e-9     # CMP falls this long after REFL when the edge fires the reset


def bbpd_deck(env):
    """Both decisions, a late CMP fall on each 1, SEL high and low at the
    edge, and data that moves between the rising and the falling edge of REF."""
    first = 0.2e-6
    # (CMP before the edge, SEL before the edge, CMP pulse in the high half)
    cases = [(True, True, False), (False, True, True), (True, False, False),
             (True, True, False), (False, True, False), (True, True, True),
             (False, False, True), (True, True, False)]
    ref, cmp_wave, sel_wave = [], [], []
    for k, (cmp_high, sel_high, pulse) in enumerate(cases):
        rise = first + k * BBPD_PERIOD
        ref += [(rise, True), (rise + BBPD_PERIOD / 2, False)]
        cmp_wave.append((rise - 60e-9, cmp_high))
        sel_wave.append((rise - 100e-9, sel_high))
        if cmp_high and sel_high:
            cmp_wave.append((rise + BBPD_HOLD, False))
            sel_wave.append((rise + 4e-9, False))
        else:
            cmp_wave.append((rise + 1e-9, False))
        if pulse:
            sel_wave.append((rise + 20e-9, True))
            cmp_wave += [(rise + 40e-9, True), (rise + 150e-9, False)]
    stop = first + len(cases) * BBPD_PERIOD + 0.1e-6
    lines = deck_head("bbpd", env)
    lines += refl_driver("b", ref, env)
    lines += source("cmp", "cmp", pwl(False, cmp_wave, VREG), R_VREG)
    lines += source("sel", "sel", pwl(False, sel_wave, VREG), R_VREG)
    lines += ["Xbbpd VREGA 0 cmp sel reflb early seld bbpd",
              "Xlearly VDDA VREGB 0 early earlyl level_up",
              "Xlearlyl VDDA 0 earlyl load_gate",
              "Xlseld VDDA VREGB 0 seld seldl level_up",
              "Xlseldl VDDA 0 seldl load_gate",
              ".tran 10p %.6e 0 %g" % (stop, spice.MAX_STEP / 2),
              ".control",
              "run",
              "wrdata bbpd.txt v(reflb) v(cmp) v(sel) v(early) v(seld)",
              "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", len(cases)


# ----------------------------------------------------------------------------
# Level shifter and output buffer decks
# ----------------------------------------------------------------------------

def interface_deck(env):
    """CKOUT path: a VREG clock through level_up and out_buffer into 10 fF and
    one clock pin."""
    period = 312.5e-9
    first = 50e-9
    changes = []
    for k in range(3):
        changes += [(first + k * period, True), (first + k * period + period / 2, False)]
    stop = first + 3 * period
    lines = deck_head("level_up and out_buffer", env)
    lines += source("clk", "clk", pwl(False, changes, VREG), R_VREG)
    lines += ["Xlu VDDA VREGA 0 clk ck level_up",
              "Xob VDDA 0 ck ckout out_buffer",
              "Cload ckout 0 {10f*cscale}",
              "Xpin VDDA 0 ckout load_clock",
              ".tran 10p %.6e 0 %g" % (stop, spice.MAX_STEP / 4),
              ".control",
              "run",
              "wrdata interface.txt v(clk) v(ck) v(ckout)",
              "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


STATIC_WINDOW = (10e-6, 20e-6)
STATIC_COLUMNS = ["LU_LOW", "LU_HIGH", "OB_LOW", "OB_HIGH", "YL", "YH", "CKL", "CKH",
                  "LOL", "HIL", "LOH", "HIH"]


def static_deck(env):
    """Quiescent current of level_up and out_buffer with A low and with A high.

    The deck solves no operating point, because the 4-stack pull-ups of
    level_up leave the kit's cards without one. It starts with uic from the
    latch state of each input and averages the supply current once the
    stack nodes have settled. It runs on the kit card, not the igcmod = 0
    copy, so gate tunnelling is part of the current.
    """
    vdd = env["vdd"]
    lines = ["* level_up and out_buffer static current",
             ".include %s" % env["header"],
             ".include %s" % env["netlist"],
             spice.TRANSIENT_OPTIONS,
             LOADS,
             "VDDA VDDA 0 %g" % vdd]

    # one level_up and out_buffer per input level, each on supplies of its own
    for tag, a in (("l", 0.0), ("h", VREG)):
        lines += ["VDDL%s vddl%s 0 %g" % (tag, tag, vdd),
                  "VREGL%s vregl%s 0 %g" % (tag, tag, VREG),
                  "VDDO%s vddo%s 0 %g" % (tag, tag, vdd),
                  "Va%s a%s 0 %g" % (tag, tag, a),
                  "Xlu%s vddl%s vregl%s 0 a%s y%s level_up" % ((tag,) * 5),
                  "Xob%s vddo%s 0 y%s ck%s out_buffer" % ((tag,) * 4),
                  "Cload%s ck%s 0 {10f*cscale}" % (tag, tag),
                  "Xpin%s VDDA 0 ck%s load_clock" % (tag, tag)]

    # latch state of each input
    low = {"xlul.ab": VREG, "xlul.hi": 0, "xlul.lo": vdd, "yl": 0,
           "xlul.ul_s1": vdd, "xlul.ul_s2": vdd, "xlul.ul_s3": vdd,
           "xobl.ab": vdd, "ckl": 0, "xpinl.ab": vdd}
    high = {"xluh.ab": 0, "xluh.hi": vdd, "xluh.lo": 0, "yh": vdd,
            "xluh.ur_s1": vdd, "xluh.ur_s2": vdd, "xluh.ur_s3": vdd,
            "xobh.ab": 0, "ckh": vdd, "xpinh.ab": 0}
    states = sorted(list(low.items()) + list(high.items()))
    lines += [".ic " + " ".join("v(%s)=%g" % state for state in states)]

    lines += [".tran 1n %.6e 0 %g uic" % (STATIC_WINDOW[1], spice.MAX_STEP),
              ".control",
              "run",
              "let lu_low = -(i(VDDLl) + i(VREGLl))",
              "let lu_high = -(i(VDDLh) + i(VREGLh))",
              "let ob_low = -i(VDDOl)",
              "let ob_high = -i(VDDOh)",
              "wrdata static.txt lu_low lu_high ob_low ob_high v(yl) v(yh) v(ckl) v(ckh) "
              "v(xlul.lo) v(xlul.hi) v(xluh.lo) v(xluh.hi)",
              "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def check_rails(table, name, nodes, high):
    extremes = spice.check_rails(table, nodes, 0.0, high)
    for node, (lowest, highest) in extremes.items():
        print("%s: %s from %.4f V to %.4f V" % (name, node, lowest, highest))


def main():
    env = spice.environment()
    for cell in ["divider", "bbpd", "ref_in", "level_up", "out_buffer"]:
        if not has_cell(env["netlist"], cell):
            raise spice.SimulationError("the netlist has no subckt %s" % cell)
    vdd = env["vdd"] = spice.param("vdd")
    work = env["dir"] / "blocks"
    env["tran_header"] = models.transient_header(env["header"], work / "models")
    vreg_half, logic_half = VREG / 2, vdd / 2

    # divider, injection
    logs = []
    errors = 0
    for n in (8, 10, 12):
        deck, tag, window = injection_deck(env, n)
        logs.append(spice.run(deck, work, "divider_injection_%s" % tag))
        table = spice.read_table(work / ("div_%s.txt" % tag), DIVIDER_COLUMNS)
        check_rails(table, "divider N=%d" % n, ["VREG", "SEL", "NTH", "PARK"], VREG)
        found, checked, mismatches = check.divider_errors(table, n, vreg_half, logic_half)
        if checked < 6 * n:
            raise spice.SimulationError("divider N = %d: only %d samples checked" % (n, checked))
        errors += found
        for miss in mismatches[:5]:
            print("divider N=%d mismatch at %.4e s: %s expected %s" % ((n,) + miss[:3]), file=sys.stderr)
        if n == 10:
            current = spice.read_table(work / ("div_power_%s.txt" % tag), ["I"])
            power_nw = -check.average(current, "I", *window) * VREG * 1e9

    # divider, trial, with the CPU time it takes per oscillator cycle
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    logs.append(spice.run(trial_deck(env), work, "divider_trial"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    trial_cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    table = spice.read_table(work / "div_t.txt", DIVIDER_COLUMNS)
    check_rails(table, "divider trial", ["VREG", "SEL", "NTH", "PARK"], VREG)
    trial_cycles = table["time"][-1] / (T_REF / 10)
    found, checked, mismatches = check.divider_errors(table, 10, vreg_half, logic_half)
    if checked < 40:
        raise spice.SimulationError("divider trial: only %d samples checked" % checked)
    errors += found
    for miss in mismatches[:5]:
        print("divider trial mismatch at %.4e s: %s expected %s" % miss[:3], file=sys.stderr)

    # bbpd
    deck, cases = bbpd_deck(env)
    logs.append(spice.run(deck, work, "bbpd"))
    table = spice.read_table(work / "bbpd.txt", ["REFL", "CMP", "SEL", "EARLY", "SELD"])
    check_rails(table, "bbpd", ["REFL", "EARLY", "SELD"], VREG)
    bbpd_found, checked, mismatches = check.bbpd_errors(table, vreg_half)
    if checked < 4 * cases - 4:
        raise spice.SimulationError("bbpd: only %d samples checked" % checked)
    for miss in mismatches[:5]:
        print("bbpd mismatch at %.4e s: %s expected %s" % miss[:3], file=sys.stderr)

    # level_up and out_buffer
    logs.append(spice.run(interface_deck(env), work, "interface"))
    table = spice.read_table(work / "interface.txt", ["A", "Y", "CKOUT"])
    check_rails(table, "interface", ["Y", "CKOUT"], vdd)
    level_delay = check.worst_delay(table, "A", "Y", vreg_half, logic_half, start=20e-9)
    buffer_delay = check.worst_delay(table, "Y", "CKOUT", logic_half, logic_half, start=20e-9)

    # static current
    logs.append(spice.run(static_deck(env), work, "static"))
    table = spice.read_table(work / "static.txt", STATIC_COLUMNS)
    check_rails(table, "static", ["YL", "YH", "CKL", "CKH", "LOL", "HIL", "LOH", "HIH"], vdd)
    last = {name: table[name][-1] for name in ["YL", "YH", "CKL", "CKH"]}
    if last["YL"] > logic_half or last["YH"] < logic_half or last["CKL"] > logic_half \
            or last["CKH"] < logic_half:
        raise spice.SimulationError("static deck left its outputs at the wrong levels: %s"
                                    % ", ".join("%s %.3f V" % item for item in sorted(last.items())))
    static = check.static_current(table, ["LU_LOW", "LU_HIGH"], *STATIC_WINDOW)
    buffer_static = check.static_current(table, ["OB_LOW", "OB_HIGH"], *STATIC_WINDOW)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("divider_errors = %d" % errors)
    print("bbpd_errors = %d" % bbpd_found)
    print("level_up_delay_ns = %.4f" % (level_delay * 1e9))
    print("level_up_static_na = %.4f" % (static * 1e9))
    print("out_buffer_delay_ns = %.4f" % (buffer_delay * 1e9))
    print("out_buffer_static_na = %.4f" % (buffer_static * 1e9))
    print("divider_power_nw = %.3f" % power_nw)
    print("divider_cpu_ms_per_cycle = %.1f" % (1e3 * trial_cpu / trial_cycles))
    run_cost.print_steps([run_cost.parse_rusage(log) for log in logs])
    print("cpu_s = %.1f" % (usage.ru_utime + usage.ru_stime))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, check.CheckError, models.ModelError, run_cost.CostError) as error:
        print("blocks: %s" % error, file=sys.stderr)
        sys.exit(1)
