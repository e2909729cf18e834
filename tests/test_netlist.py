import re
from pathlib import Path

from tahsize import netlist, sizing

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "designs/buffer_50p/sizing.toml"


def test_committed_netlist_is_fresh():
    design = sizing.load(ROOT / SOURCE)
    committed = (ROOT / "designs/buffer_50p/buffer_50p.spice").read_text()
    assert committed == netlist.subcircuit(design, SOURCE)


def test_ports_and_one_instance_a_finger():
    design = sizing.load(ROOT / SOURCE)
    text = netlist.subcircuit(design, SOURCE).splitlines()
    assert ".subckt buffer_50p VDD VSS IN OUT IBN IBP" in text
    # M1a is 2 units of 2 fingers of 4 um, MN 1 unit of 10 fingers, M5a 1 unit of 1 finger.
    m1a = [line for line in text if line.startswith("XM1a_")]
    assert m1a == [f"XM1a_{k} A IN TA VSS sky130_fd_pr__nfet_01v8 W=4 L=1" for k in (1, 2, 3, 4)]
    mn = [line for line in text if line.startswith("XMN_")]
    assert len(mn) == 10 and mn[9] == "XMN_10 OUT B VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5"
    assert [line for line in text if line.startswith("XM5a_")] == [
        "XM5a_1 TA IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8"]
    assert "XMP_15 OUT GP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5" in text
    assert not any(re.search(r"\bm\s*=", line, re.IGNORECASE) for line in text)


# CANDIDATES OF THE TOPOLOGY STUDY
CANDIDATES = sorted((ROOT / "study/topology").glob("*.toml"))


def test_committed_candidate_netlists_are_fresh():
    assert CANDIDATES
    for path in CANDIDATES:
        source = path.relative_to(ROOT).as_posix()
        assert path.with_suffix(".spice").read_text() == netlist.subcircuit(sizing.load(path), source)


def test_capacitor_units_with_top_plate_first():
    design = sizing.load(ROOT / "study/topology/fold_pair.toml")
    text = netlist.subcircuit(design, "study/topology/fold_pair.toml")
    lines = [line for line in text.splitlines() if line.startswith("XCCB_")]
    assert lines == ["XCCB_1 B OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2",
                     "XCCB_2 B OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2"]
