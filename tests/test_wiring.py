from pathlib import Path

import pytest

from tahsize import sizing as sizings, wiring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/wiring"


def case(name):
    return (CASES / name).read_text()


# CAPACITANCE OF EACH NET
def test_capacitances_sum_each_net_in_farads():
    found = wiring.capacitances(case("cell.spice"), "cell")
    # The capacitor between two pieces of OUT adds nothing, and 1.5f is 1.5e-15 F.
    expected = {"OUT": 2e-15 + 4e-15, "IN": 2e-15 + 1.5e-15, "A": 1.5e-15 + 0.25e-15,
                "VSS": 4e-15, "VDD": 0.25e-15}
    assert found.keys() == expected.keys()
    for net, farads in expected.items():
        assert found[net] == pytest.approx(farads, rel=1e-12), net


@pytest.mark.parametrize("name, message", [
    ("three_words.spice", "line 3: unparsed capacitor"),
    ("not_a_number.spice", "line 3: 'fourf' is not a capacitance"),
    ("negative.spice", "line 3: '-0.01f' is not a capacitance"),
    ("before_subcircuit.spice", "line 1: capacitor outside cell"),
    ("after_subcircuit.spice", "line 4: capacitor outside cell"),
    ("no_capacitor.spice", "no wiring capacitor in cell"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.capacitances(case(name), "cell")


# ALLOWANCE OF THE BLOCK
def nets():
    return set(sizings.load(ROOT / "designs/buffer_50p/sizing.toml").nets())


def test_allowance_leaves_out_the_supplies():
    totals = {"VDD": 1e-15, "OUT": 3e-15, "VSS": 2e-15, "A": 4e-15}
    assert wiring.allowance(totals, nets()) == {"A": 4e-15, "OUT": 3e-15}


def test_extracted_net_outside_the_sizing_fails():
    with pytest.raises(wiring.WiringError, match="extracted nets NOKIT are no nets of the sizing"):
        wiring.allowance({"OUT": 3e-15, "NOKIT": 1e-15}, nets())


# TABLE
def test_table_reads_back(tmp_path):
    values = {"A": 66.32e-15, "OUT": 453.49e-15, "VBN": 0.0}
    path = tmp_path / "wiring.csv"
    path.write_text(wiring.table(values, "build/extracted/cell.spice", "tahsize wiring cell"))
    found = wiring.read(path)
    assert found.keys() == values.keys()
    for net, farads in values.items():
        assert found[net] == pytest.approx(farads, rel=1e-12, abs=1e-30), net


def test_missing_table_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cannot read .*nokit.csv"):
        wiring.read(tmp_path / "nokit.csv")


@pytest.mark.parametrize("name, message", [
    ("no_header.csv", "no header net,capacitance_ff"),
    ("net_twice.csv", "net OUT given twice"),
    ("nan.csv", "'nan' of net OUT is not a capacitance"),
])
def test_garbled_table_fails(name, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read(CASES / name)
