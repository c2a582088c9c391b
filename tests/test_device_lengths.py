# ----------------------------------------------------------------------------
# test_device_lengths.py  every transistor drawn at l=21n
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
GATE_LENGTH = 21e-9

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$")


def spice_value(text):
    """A plain SPICE number such as 21n or 2.1e-8, or None when garbled."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Deck lines with continuations joined and comments removed."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def wrong_lengths(text):
    """(line, instance, reason) for every N device not drawn at l=21n."""
    problems = []
    for number, line in logical_lines(text):
        fields = line.split()
        if not fields[0].lower().startswith("n"):
            continue
        lengths = [field.split("=", 1)[1] for field in fields[1:]
                   if field.lower().startswith("l=")]
        if len(lengths) != 1:
            problems.append((number, fields[0], "%d values of l" % len(lengths)))
            continue
        value = spice_value(lengths[0])
        if value is None:
            problems.append((number, fields[0], "l=%s is not a number" % lengths[0]))
        elif abs(value - GATE_LENGTH) > 1e-3 * GATE_LENGTH:
            problems.append((number, fields[0], "l=%s" % lengths[0]))
    return problems


def device_count(text):
    return sum(1 for _, line in logical_lines(text) if line.split()[0].lower().startswith("n"))


# ----------------------------------------------------------------------------
# Circuits of the project
# ----------------------------------------------------------------------------

DECKS = sorted(CIRCUITS.glob("*.sp"))


def test_every_leaf_block_is_read():
    names = {path.stem for path in DECKS}
    for cell in ["ldo", "leak_array", "band_cap", "comparator", "inject_mux", "pulse_gen",
                 "divider", "bbpd", "ref_in", "level_up", "out_buffer"]:
        assert cell in names
    assert sum(device_count(path.read_text()) for path in DECKS) > 100


@pytest.mark.parametrize("path", DECKS, ids=[path.name for path in DECKS])
def test_every_device_at_21n(path):
    problems = wrong_lengths(path.read_text())
    assert problems == [], "\n".join("%s:%d %s %s" % ((path.name,) + problem)
                                     for problem in problems)


# ----------------------------------------------------------------------------
# Known decks
# ----------------------------------------------------------------------------

GOOD = """
.subckt cell A Y VDD VSS
* N0 comment line with l=500n is not a device
Np Y A VDD VDD pmos_rvt l=21n nfin=1 $ l=168n in a comment
Nn Y A VSS VSS nmos_rvt
+ l=2.1e-8 nfin=1
Cw Y VSS {cwire*cscale}
XI A Y other l=1u
.ends cell
"""


def test_a_clean_deck_passes():
    assert wrong_lengths(GOOD) == []
    assert device_count(GOOD) == 2


@pytest.mark.parametrize("line, reason", [
    ("Nlong d g s b nmos_rvt l=42n nfin=1", "l=42n"),
    ("Nlong d g s b nmos_rvt L=0.5U nfin=1", "l=0.5U"),
    ("nshort d g s b nmos_rvt l=20n nfin=1", "l=20n"),
    ("Nnone d g s b nmos_rvt nfin=1", "0 values of l"),
    ("Ntwo d g s b nmos_rvt l=21n l=168n nfin=1", "2 values of l"),
    ("Nexpr d g s b nmos_rvt l={2*21n} nfin=1", "l={2*21n} is not a number"),
    ("Nempty d g s b nmos_rvt l= nfin=1", "l= is not a number"),
    ("Ntext d g s b nmos_rvt l=21nm nfin=1", "l=21nm is not a number"),
])
def test_a_wrong_or_garbled_length_fails(line, reason):
    problems = wrong_lengths(GOOD.replace(".ends cell", line + "\n.ends cell"))
    assert [problem[2] for problem in problems] == [reason]


def test_a_continued_long_device_fails():
    deck = "Nlong d g s b nmos_rvt\n+ nfin=1\n+ l=168n\n"
    assert wrong_lengths(deck) == [(1, "Nlong", "l=168n")]
