import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "slewgain"

# The bench is a script that signoff runs, not a module of the package.
_spec = importlib.util.spec_from_file_location("slewgain", ROOT / "benches" / "slewgain.py")
slewgain = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(slewgain)


def copies():
    return slewgain.on_side_copies(CASES / "sizing.toml")


def strip(name):
    return slewgain.strip_copies((CASES / name).read_text(), "small_cell", copies())


def figures(name):
    return slewgain.read_figures((CASES / name).read_text(), slewgain.SLEWS)


# NETLIST EDIT
def test_every_finger_of_the_copies_is_removed():
    text, counts = strip("extracted.spice")
    assert counts == {"M8ar": 1, "M8af": 2, "M8br": 1, "M8bf": 1}
    names = [x.split()[0] for x in text.splitlines() if x.startswith("X")]
    assert names == ["X5", "X6", "X7", "X8"]
    assert "+ ad=0.58" not in text


def test_the_copy_is_renamed_and_keeps_its_parasitics():
    text, _ = strip("extracted.spice")
    lines = text.splitlines()
    assert lines[0] == ".subckt small_cell_unboosted VDD VSS IN OUT IBN IBP"
    assert lines[-1] == ".ends small_cell_unboosted"
    assert [x.split()[0] for x in lines if x[0] in "RC"] == ["R0", "R1", "C0", "Cw0"]


def test_too_few_fingers_fail():
    with pytest.raises(slewgain.BenchError, match="found 0 fingers of M8br"):
        strip("too_few.spice")


def test_too_many_fingers_fail():
    with pytest.raises(slewgain.BenchError, match="found 3 fingers of M8af.*the sizing has 2"):
        strip("too_many.spice")


def test_a_missing_cell_fails():
    with pytest.raises(slewgain.BenchError, match="0 subcircuits named other_cell"):
        slewgain.strip_copies((CASES / "extracted.spice").read_text(), "other_cell", copies())


# FIGURES FROM THE LOG
def test_ratio_with_the_boost_faster():
    ratios = slewgain.ratios(figures("boosted_faster.txt"))
    assert ratios["rise_ratio"] == pytest.approx(2.6206 / 0.079669)
    assert ratios["fall_ratio"] == pytest.approx(4.5845 / 0.089049)


def test_ratio_with_the_boost_slower():
    ratios = slewgain.ratios(figures("boosted_slower.txt"))
    assert ratios["rise_ratio"] == pytest.approx(0.25)
    assert ratios["fall_ratio"] == pytest.approx(0.5)


def test_a_garbled_line_fails():
    with pytest.raises(slewgain.BenchError, match="cannot read the line 'slew_fall_unboosted = 8.9049e-'"):
        figures("garbled.txt")


def test_a_missing_measure_fails():
    with pytest.raises(slewgain.BenchError, match="slew_rise_unboosted is printed 0 times"):
        figures("missing.txt")
