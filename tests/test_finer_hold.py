# ----------------------------------------------------------------------------
# test_finer_hold.py  DC values and hold include of the finer stack nodes
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import finer_hold  # noqa: E402

# Node values of the shape that the ss solve gives (selected, then deselected)
ECHO = """holdnode sel 1 0.409195
holdnode sel 2 0.428012
holdnode sel 3 0.437964
holdnode sel 4 0.444793
holdnode desel 1 0.407419
holdnode desel 2 0.427472
holdnode desel 3 0.437737
holdnode desel 4 0.44471
"""


def test_parse_known_answer():
    values = finer_hold.parse_values(ECHO, 0.45)
    assert values["sel"] == [0.409195, 0.428012, 0.437964, 0.444793]
    assert values["desel"][0] == 0.407419 and values["desel"][3] == 0.44471


def test_parse_refuses_missing_garbled_false_and_repeated_values():
    with pytest.raises(finer_hold.HoldError):
        finer_hold.parse_values(ECHO.replace("holdnode desel 3 0.437737\n", ""), 0.45)
    with pytest.raises(finer_hold.HoldError):
        finer_hold.parse_values(ECHO.replace("0.428012", "0.42x8"), 0.45)
    with pytest.raises(finer_hold.HoldError):
        finer_hold.parse_values(ECHO.replace("0.428012", "nan"), 0.45)
    with pytest.raises(finer_hold.HoldError):
        finer_hold.parse_values(ECHO + "stray line\n", 0.45)
    with pytest.raises(finer_hold.HoldError):
        finer_hold.parse_values(ECHO + "holdnode sel 1 0.41\n", 0.45)
    # a node above VREG, or nodes that fall towards VREG, are a false root
    with pytest.raises(finer_hold.HoldError):
        finer_hold.parse_values(ECHO.replace("0.444793", "0.9"), 0.45)
    with pytest.raises(finer_hold.HoldError):
        finer_hold.parse_values(ECHO.replace("sel 2 0.428012", "sel 2 0.401"), 0.45)
    with pytest.raises(finer_hold.HoldError):
        finer_hold.parse_values("", 0.45)


def test_include_holds_selected_and_deselected_units_until_release():
    values = finer_hold.parse_values(ECHO, 0.45)
    text = finer_hold.include_text("xdut.xarray", values, 3)
    lines = text.splitlines()
    switches = [line for line in lines if line.startswith("Sfh_")]
    assert len(switches) == finer_hold.UNITS * finer_hold.INNER
    assert "Sfh_t0m1 xdut.xarray.t0m1 fh_sel_m1 fh_ctl 0 finer_hold" in lines
    assert "Sfh_t2m4 xdut.xarray.t2m4 fh_sel_m4 fh_ctl 0 finer_hold" in lines
    assert "Sfh_t3m1 xdut.xarray.t3m1 fh_desel_m1 fh_ctl 0 finer_hold" in lines
    assert "Vfh_sel_m1 fh_sel_m1 0 0.409195" in lines
    assert "Vfh_desel_m4 fh_desel_m4 0 0.444710" in lines
    assert "Vfh_ctl fh_ctl 0 PWL(0 1 1e-09 1 1.1e-09 0)" in lines
    assert finer_hold.SWITCH_MODEL in lines
    every = finer_hold.include_text("xdut.xosc.xarray", values, finer_hold.UNITS)
    assert "fh_desel" not in "\n".join(l for l in every.splitlines() if l.startswith("S"))


def test_include_refuses_bad_arguments():
    values = finer_hold.parse_values(ECHO, 0.45)
    for prefix, ct, release in (("xdut xarray", 3, 1e-9), ("xdut.xarray", 33, 1e-9),
                                ("xdut.xarray", -1, 1e-9), ("xdut.xarray", 3, 0.0),
                                ("xdut.xarray", 3.0, 1e-9)):
        with pytest.raises(finer_hold.HoldError):
            finer_hold.include_text(prefix, values, ct, release)
    with pytest.raises(finer_hold.HoldError):
        finer_hold.include_text("xdut.xarray", {"sel": values["sel"]}, 3)
    with pytest.raises(finer_hold.HoldError):
        finer_hold.include_text("xdut.xarray", dict(values, desel=values["desel"][:3]), 3)


def test_dc_deck_draws_both_cells_and_echoes_every_node(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    deck = finer_hold.dc_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 0.45, 0.08)
    assert "Vx x 0 0.08" in deck and "Vreg vreg 0 0.45" in deck
    for label in ("sel", "desel"):
        for index in range(1, finer_hold.INNER + 1):
            assert "echo holdnode %s %d $&%s_m%d" % (label, index, label, index) in deck
    with pytest.raises(finer_hold.HoldError):
        finer_hold.dc_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 0.45, 0.5)
