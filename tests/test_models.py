# ----------------------------------------------------------------------------
# test_models.py  kit cards without gate tunnelling
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import models  # noqa: E402

NAMES = ["nmos_lvt", "nmos_rvt", "nmos_slvt", "nmos_sram",
         "pmos_lvt", "pmos_rvt", "pmos_slvt", "pmos_sram"]


def card(count=8, switched=8):
    lines = ["* nokit test card"]
    for index, name in enumerate(NAMES[:count]):
        igcmod = 1 if index < switched else 0
        lines += [".model %s bsimcmg_va type = 1" % name,
                  "+version = 107             bulkmod = 1               igcmod  = %d"
                  "               igbmod  = 0" % igcmod,
                  "+igcmod1 = 1 eot = 1e-9"]
    return "\n".join(lines) + "\n"


def header(card_path):
    return "* tt\n.include %s\n.temp 25\n.param vdd=0.7\n.param cscale=1.0\n" % card_path


# ----------------------------------------------------------------------------
# Card edit
# ----------------------------------------------------------------------------

def test_only_the_igcmod_lines_change():
    before = card().splitlines()
    after = models.without_gate_current(card()).splitlines()
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(before) == len(after)
    assert changed == [2 + 3 * k for k in range(8)]
    for index in changed:
        assert before[index].replace("igcmod  = 1", "igcmod  = 0") == after[index]
    assert "igcmod1 = 1" in after[3]


def test_wrong_counts_raise():
    with pytest.raises(models.ModelError):
        models.without_gate_current(card(count=7, switched=7))
    with pytest.raises(models.ModelError):
        models.without_gate_current(card(switched=7))
    with pytest.raises(models.ModelError):
        models.without_gate_current("")


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_header_points_at_the_copy(tmp_path):
    kit = tmp_path / "kit" / "nokit_TT.pm"
    kit.parent.mkdir()
    kit.write_text(card())
    path = tmp_path / "header.spice"
    path.write_text(header(kit))

    text = models.transient_header(path, tmp_path / "run")
    copy = tmp_path / "run" / "nokit_TT_igc0.pm"
    assert text.splitlines() == [line if not line.startswith(".include") else
                                 ".include %s" % copy for line in header(kit).splitlines()]
    written = copy.read_text()
    assert written.splitlines()[1].split()[1:5] == ["nokit_TT_igc0.pm", "generated", "by",
                                                   "benches/models.py"]
    assert written.count("igcmod  = 0") == 8 and "igcmod  = 1" not in written
    assert kit.read_text() == card()


def test_header_without_a_card_raises(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    with pytest.raises(models.ModelError):
        models.transient_header(path, tmp_path / "run")


def test_missing_card_file_raises(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(header(tmp_path / "nokit_TT.pm"))
    with pytest.raises(models.ModelError):
        models.transient_header(path, tmp_path / "run")


def test_bad_card_raises(tmp_path):
    kit = tmp_path / "nokit_SS.pm"
    kit.write_text(card(switched=6))
    path = tmp_path / "header.spice"
    path.write_text(header(kit))
    with pytest.raises(models.ModelError):
        models.transient_header(path, tmp_path / "run")
