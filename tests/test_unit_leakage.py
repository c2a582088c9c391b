# ----------------------------------------------------------------------------
# test_unit_leakage.py  deck and result parsing of the unit leakage bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402
import unit_leakage as bench  # noqa: E402

FINS = 1000
UNIT = ("slvt", 2, 21)
TRIPS = (0.18,)


def lines_for(unit, forward, reverse, capacitance=3.7e-17, node=0.40, trip="0.180", ramp=None,
              selected_capacitance=None, supply=None):
    """Echoed lines for one unit at one trip point, from per-fin values."""
    name = bench.name_of(unit)
    ramp = ramp if ramp is not None else (-forward * FINS, reverse * FINS)
    charge = 2 * math.pi * bench.AC_FREQUENCY * FINS
    selected = capacitance if selected_capacitance is None else selected_capacitance
    lines = [
        "leaksweep %s fwd %s %.6e" % (name, trip, ramp[0]),
        "leaksweep %s rev %s %.6e" % (name, trip, ramp[1]),
        "leakop %s fwd %s %.6e" % (name, trip, -forward * FINS),
        "leaknode %s fwd %s %.6f" % (name, trip, node),
        "leakop %s rev %s %.6e" % (name, trip, reverse * FINS),
        "leakac %s fwd %s %.6e" % (name, trip, charge * selected),
        "leakac %s rev %s %.6e" % (name, trip, charge * capacitance),
    ]
    if supply is not None:
        lines += ["leaksupply %s fwd %s %.6e" % (name, trip, supply[0] * FINS),
                  "leaksupply %s rev %s %.6e" % (name, trip, supply[1] * FINS)]
    return lines


def results_text(*blocks):
    text = ["leakend rail rail 0.180 0.45"]
    for block in blocks:
        text += block
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_forward_stack_runs_from_vreg_to_x():
    lines = bench.unit_lines(UNIT, "fwd", fins=8)
    assert lines[0].split()[1:3] == ["x", "d_slvt_s2_l21_fwd_0"]
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 2
    assert devices[0].split()[1:5] == ["d_slvt_s2_l21_fwd_0", "vreg", "d_slvt_s2_l21_fwd_1", "vreg"]
    assert devices[1].split()[3] == "vreg"
    assert "nfin=8" in devices[0] and "asej={8*8.9e-16}" in devices[0] and "pdej={8*5.4e-8}" in devices[1]


def test_reverse_stack_has_grounded_source():
    devices = [line for line in bench.unit_lines(("rvt", 3, 42), "rev") if line.startswith("N")]
    assert len(devices) == 3
    assert devices[-1].split()[3] == "0"
    assert all("pmos_rvt l=42n" in line for line in devices)


def test_bad_unit_or_mode_raises():
    with pytest.raises(ValueError):
        bench.unit_lines(UNIT, "sideways")
    with pytest.raises(ValueError):
        bench.unit_lines(("nokit", 2, 21), "fwd")


def test_deck_needs_header_and_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    with pytest.raises(spice.SimulationError):
        bench.build_deck(str(header), str(tmp_path / "missing.spice"), [UNIT])
    deck = bench.build_deck(str(header), str(header), [UNIT])
    assert deck.splitlines()[0] == "unit leakage of array candidates"
    assert "dc vreg 0 0.45" in deck and "\nop\n" in deck and "ac lin 1" in deck


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_known_currents_and_signs():
    text = results_text(lines_for(UNIT, 4.58e-10, -3.39e-14))
    entry = bench.parse_log(text, [UNIT], TRIPS, fins=FINS)[(UNIT, "0.180")]
    assert entry["fwd_a"] == pytest.approx(4.58e-10, rel=1e-4)
    assert entry["rev_a"] == pytest.approx(-3.39e-14, rel=1e-4)
    assert entry["rev_ratio"] == pytest.approx(-7.40e-5, rel=1e-3)
    assert entry["cdrain_desel_f"] == pytest.approx(3.7e-17, rel=1e-4)


def test_reverse_that_discharges_x_is_positive():
    text = results_text(lines_for(UNIT, 5.41e-9, 8.7e-13))
    entry = bench.parse_log(text, [UNIT], TRIPS, fins=FINS)[(UNIT, "0.180")]
    assert entry["rev_ratio"] == pytest.approx(1.61e-4, rel=1e-2)


CELL = bench.FINER_CELL


def cell_block(forward=1.645e-11, reverse=4.74e-14, selected=1.8877e-16, deselected=1.8761e-16,
               supply=(1.825e-11, 1.706e-11)):
    return lines_for(CELL, forward, reverse, capacitance=deselected,
                     selected_capacitance=selected, supply=supply)


def known_results():
    fine, finer = bench.FINE, bench.FINER
    text = results_text(lines_for(UNIT, 4.58e-10, 0.0), lines_for(fine, 9.78e-11, 0.0),
                        lines_for(finer, 1.65e-11, -5.1e-14), cell_block())
    results = bench.parse_log(text, [UNIT, fine, finer, CELL], TRIPS, fins=FINS)
    for trip in ("0.150", "0.225"):
        results[(UNIT, trip)] = results[(UNIT, "0.180")]
    return results


def test_unit_ratios_known_answer_and_order():
    fine = bench.FINE
    results = known_results()
    figures = dict(bench.key_figures(results))
    assert figures["ratio_fine"] == pytest.approx(4.683, rel=1e-3)
    assert figures["ratio_finer"] == pytest.approx(5.945, rel=1e-3)
    assert figures["ratio_finer_stack"] == pytest.approx(5.927, rel=1e-3)
    assert figures["rev_ratio_finer"] == pytest.approx(2.88e-3, rel=1e-2)
    assert figures["fwd_slvt_s2_l21_pa"] == pytest.approx(458.0, rel=1e-3)
    assert figures["fwd_finer_pa"] == pytest.approx(16.45, rel=1e-3)

    # fine and finer swapped: both ratios move, one below 1
    swapped = dict(results)
    swapped[(fine, "0.180")] = dict(results[(fine, "0.180")], fwd_a=results[(CELL, "0.180")]["fwd_a"])
    swapped[(CELL, "0.180")] = dict(results[(CELL, "0.180")], fwd_a=results[(fine, "0.180")]["fwd_a"])
    figures = dict(bench.key_figures(swapped))
    assert figures["ratio_fine"] == pytest.approx(27.84, rel=1e-3)
    assert figures["ratio_finer"] == pytest.approx(1 / 5.945, rel=1e-3)


def test_cell_capacitance_step_and_supply():
    figures = dict(bench.key_figures(known_results()))
    assert figures["finer_cdelta_af"] == pytest.approx(1.16, rel=2e-2)
    assert figures["finer_supply_pa"] == pytest.approx(17.06, rel=1e-3)

    # a cell that loads X less when selected gives a negative step
    text = results_text(lines_for(UNIT, 4.58e-10, 0.0), lines_for(bench.FINE, 9.78e-11, 0.0),
                        lines_for(bench.FINER, 1.65e-11, -5.1e-14),
                        cell_block(selected=1.8761e-16, deselected=1.8877e-16))
    results = bench.parse_log(text, [UNIT, bench.FINE, bench.FINER, CELL], TRIPS, fins=FINS)
    for trip in ("0.150", "0.225"):
        results[(UNIT, trip)] = results[(UNIT, "0.180")]
    assert dict(bench.key_figures(results))["finer_cdelta_af"] == pytest.approx(-1.16, rel=2e-2)


def test_cell_without_supply_or_drawing_nothing_raises():
    block = cell_block()
    for dropped in (-1, -2):
        text = results_text(block[:len(block) + dropped] + block[len(block) + dropped + 1:])
        with pytest.raises(spice.SimulationError):
            bench.parse_log(text, [CELL], TRIPS, fins=FINS)
    for supply in ((1.8e-11, -1.7e-11), (1.8e-11, 0.0)):
        with pytest.raises(spice.SimulationError):
            bench.parse_log(results_text(cell_block(supply=supply)), [CELL], TRIPS, fins=FINS)
    block = cell_block()
    block[-1] = "leaksupply finer_cell rev 0.180 1.7E"
    with pytest.raises(spice.SimulationError):
        bench.parse_log(results_text(block), [CELL], TRIPS, fins=FINS)


def test_cell_comes_from_the_array_generator():
    cell = bench.cell_subckt(fins=8)
    assert cell[0].split()[1:] == [bench.CELL_SUBCKT, "VREG", "VSS", "rail", "CTB0", "X"]
    devices = [line for line in cell if line.startswith("N")]
    assert len(devices) == 11
    assert all("nfin=8" in line for line in devices)
    switch = [line.split() for line in devices if line.startswith("Nst0x")][0]
    assert switch[1:4] == ["X", "CTB0", "t0d"]

    selected = bench.cell_lines("fwd")
    deselected = bench.cell_lines("rev")
    assert selected[2].split()[-1] == "0" and deselected[2].split()[-1] == "0.7"
    assert sum(line.startswith(".nodeset") for line in selected) == 4
    with pytest.raises(ValueError):
        bench.cell_lines("sideways")


def test_key_figures_need_every_chosen_unit():
    text = results_text(lines_for(UNIT, 4.58e-10, 0.0))
    results = bench.parse_log(text, [UNIT], TRIPS, fins=FINS)
    for trip in ("0.150", "0.225"):
        results[(UNIT, trip)] = results[(UNIT, "0.180")]
    with pytest.raises(spice.SimulationError):
        bench.key_figures(results)


def test_missing_result_raises():
    block = lines_for(UNIT, 4.58e-10, -3.39e-14)
    for dropped in range(len(block)):
        if block[dropped].startswith("leaknode"):
            continue
        text = results_text(block[:dropped] + block[dropped + 1:])
        with pytest.raises(spice.SimulationError):
            bench.parse_log(text, [UNIT], TRIPS, fins=FINS)
    with pytest.raises(spice.SimulationError):
        bench.parse_log("", [UNIT], TRIPS, fins=FINS)


def test_garbled_line_raises():
    block = lines_for(UNIT, 4.58e-10, -3.39e-14)
    block[2] = "leakop slvt_s2_l21 fwd 0.180 -4.58E-"
    with pytest.raises(spice.SimulationError):
        bench.parse_log(results_text(block), [UNIT], TRIPS, fins=FINS)
    block[2] = "leakop slvt_s2_l21 fwd 0.180"
    with pytest.raises(spice.SimulationError):
        bench.parse_log(results_text(block), [UNIT], TRIPS, fins=FINS)


def test_false_operating_points_raise():
    cases = [
        lines_for(UNIT, 4.58e-10, -3.39e-14, node=-2.5e4),
        lines_for(UNIT, 5.6e12, -3.39e-14),
        lines_for(UNIT, -4.58e-10, -3.39e-14),
        lines_for(UNIT, 4.58e-10, -3.39e-14, capacitance=-4.9e-34),
        lines_for(UNIT, 4.58e-10, -3.39e-14, ramp=(-4.58e-7 * 2, -3.39e-11)),
        lines_for(UNIT, 4.58e-10, -3.39e-14, ramp=(-4.58e-7, 3.39e-11)),
    ]
    for block in cases:
        with pytest.raises(spice.SimulationError):
            bench.parse_log(results_text(block), [UNIT], TRIPS, fins=FINS)


def test_unfinished_ramp_raises():
    text = results_text(lines_for(UNIT, 4.58e-10, -3.39e-14)).replace("rail 0.180 0.45", "rail 0.180 0.445")
    with pytest.raises(spice.SimulationError):
        bench.parse_log(text, [UNIT], TRIPS, fins=FINS)
