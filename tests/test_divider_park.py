# ----------------------------------------------------------------------------
# test_divider_park.py  divider model against the netlist before any reset
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import blocks_check  # noqa: E402
import models  # noqa: E402
import spice  # noqa: E402

LIMITS = ROOT / "signoff" / "daplo.limits.toml"
MODEL_TB = ROOT / "tests" / "logic" / "divider_park_tb.sv"
CELLS = ["divider", "ref_in", "level_up"]

# Inputs (TRIAL, INJ_EN, ARM) of each REF cycle, moved just after its rise,
# and EN_OSC raised with the last of them, as divider_park_tb drives them
SEQUENCE = [(0, 0, 0), (1, 0, 0), (0, 1, 0), (1, 0, 1), (1, 0, 0)]
ENABLE_STEP = 4
FIRST = 200e-9
MOVE = 20e-9
T_REF = blocks.T_REF
STOP = FIRST + len(SEQUENCE) * T_REF

SAMPLE_LINE = re.compile(r"^sample ([0-9.]+) sel ([01x]) nth ([01x]) park ([01x])$")


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """(time, SEL, NTH, PARK) of divider_park_tb, each output 0 or 1."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    target = tmp_path_factory.mktemp("divider_model") / "divider_park_tb.vvp"
    code = sum(((trial << 2) | (inject << 1) | arm) << (3 * step)
               for step, (trial, inject, arm) in enumerate(SEQUENCE))
    subprocess.run(["iverilog", "-g2012", "-s", "divider_park_tb", "-o", str(target),
                    "-P", "divider_park_tb.STEPS=%d" % len(SEQUENCE),
                    "-P", "divider_park_tb.SEQUENCE=%d" % code,
                    "-P", "divider_park_tb.ENABLE_STEP=%d" % ENABLE_STEP,
                    "-P", "divider_park_tb.FIRST_NS=%g" % (FIRST * 1e9),
                    "-P", "divider_park_tb.MOVE_NS=%g" % (MOVE * 1e9),
                    str(MODEL_TB), str(ROOT / "model" / "divider_model.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True,
                          check=True).stdout
    samples = []
    for line in text.splitlines():
        match = SAMPLE_LINE.match(line.strip())
        if match:
            if "x" in match.groups()[1:]:
                pytest.fail("model output unknown: %s" % line)
            samples.append((float(match.group(1)) * 1e-9,)
                           + tuple(int(bit) for bit in match.groups()[1:]))
    assert len(samples) == 2 * len(SEQUENCE), text[-500:]
    return samples


# ----------------------------------------------------------------------------
# Netlist in ngspice
# ----------------------------------------------------------------------------

def netlist_deck(corner, folder):
    """One divider with the block bench's sources and loads, on the corner's kit card."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be found")
    card = Path(pdk) / "asap7" / "models" / "ngspice" / ("7nm_%s.pm" % corner["process"].upper())
    osdi = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    for path in (card, osdi):
        if not path.is_file():
            pytest.fail("kit file %s not found" % path)

    vdd = corner["vdd"]
    params = dict(corner["params"], vdd=vdd)
    header = folder / "header.spice"
    header.write_text("\n".join(["* %s" % corner["name"], ".include %s" % card,
                                 ".temp %g" % corner["temp"]]
                                + [".param %s=%g" % item for item in sorted(params.items())]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(".include %s\n" % (ROOT / "circuits" / (cell + ".sp"))
                               for cell in CELLS))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       "osdi %s\n" % osdi)
    env = {"tran_header": models.transient_header(header, folder / "models"),
           "netlist": str(netlist), "vdd": vdd}

    # Stimulus
    rises = [FIRST + step * T_REF for step in range(len(SEQUENCE))]
    moves = [(rise + MOVE, SEQUENCE[step + 1]) for step, rise in enumerate(rises[:-1])]
    waves = {name: blocks.pwl(SEQUENCE[0][index], [(when, levels[index]) for when, levels in moves],
                              vdd)
             for index, name in enumerate(("tr", "inj", "arm"))}
    enable = [(rises[ENABLE_STEP - 1] + MOVE, True)]

    lines = blocks.deck_head("divider before the first reset, %s" % corner["name"], env)
    lines += ["VREGd vregd 0 %g" % blocks.VREG]
    lines += blocks.source("pgbd", "pgbd", blocks.pwl(True, [], blocks.VREG), blocks.R_VREG)
    lines += blocks.refl_driver("d", blocks.ref_edges(FIRST, len(SEQUENCE)), env)
    lines += blocks.source("end", "end", blocks.pwl(False, enable, vdd), blocks.R_LOGIC)
    for name, wave in waves.items():
        lines += blocks.source(name + "d", name + "d", wave, blocks.R_LOGIC)
    lines += ["Vn%dd n%dd 0 %g" % (bit, bit, vdd if (10 >> bit) & 1 else 0) for bit in range(4)]

    # Divider and its next stages
    lines += ["Xdivd vregd 0 pgbd refld end trd injd armd n0d n1d n2d n3d seld nthd parkd divider",
              "Xlseld VREGB 0 seld load_sel",
              "Xlholdd VREGB 0 nthd load_gate",
              "Xlparkd VREGB 0 parkd load_park",
              "Xlnthd VDDA VREGB 0 nthd nthld level_up",
              "Xlnthld VDDA 0 nthld load_gate",
              ".tran 10p %.6e 0 %g" % (STOP, blocks.DIVIDER_STEP),
              ".control", "run", "wrdata div_d.txt %s" % blocks.divider_vectors("d"),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module", params=["tt", "ss", "ff"])
def netlist(request, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    corner = corners()[request.param]
    folder = tmp_path_factory.mktemp("divider_" + request.param)
    spice.run(netlist_deck(corner, folder), folder, "divider_park")
    table = spice.read_table(folder / "div_d.txt", blocks.DIVIDER_COLUMNS)
    spice.check_rails(table, ["VREG", "SEL", "NTH", "PARK"], 0.0, blocks.VREG)
    return request.param, table


def netlist_bits(table, when):
    return tuple(int(blocks_check.level_at(table, name, when, blocks.VREG / 2))
                 for name in ("SEL", "NTH", "PARK"))


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def test_model_matches_netlist_before_the_first_reset(model, netlist):
    corner, table = netlist
    misses = ["%.3f us: netlist %s, model %s" % (when * 1e6, netlist_bits(table, when), tuple(bits))
              for when, *bits in model if netlist_bits(table, when) != tuple(bits)]
    assert not misses, "%s: (SEL, NTH, PARK) differ:\n%s" % (corner, "\n".join(misses))


def test_nth_stays_high_without_a_reset(model, netlist):
    corner, table = netlist
    assert [netlist_bits(table, when)[1] for when, *_ in model] == [1] * len(model), corner
