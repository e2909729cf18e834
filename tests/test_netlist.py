import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tahsize import drawing, netlist, placement, sizing
from tahsize.sizing import Device

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "designs/buffer_50p/sizing.toml"
CASES = ROOT / "tests/cases/netlist"


def test_committed_netlist_is_fresh():
    design = sizing.load(ROOT / SOURCE)
    committed = (ROOT / "designs/buffer_50p/buffer_50p.spice").read_text()
    assert committed == netlist.subcircuit(design, SOURCE)


def test_ports_and_one_instance_a_finger():
    design = sizing.load(ROOT / SOURCE)
    text = netlist.subcircuit(design, SOURCE).splitlines()
    assert ".subckt buffer_50p VDD VSS IN OUT IBN IBP" in text
    # M1a is 2 units of 2 fingers of 4 um, MN 1 unit of 10 fingers, M5a 1 unit of 1 finger.
    # Each unit of M1a has its drain A on the middle strip, which its two fingers share.
    m1a = [line for line in text if line.startswith("XM1a_")]
    assert m1a == [f"XM1a_{k} A IN TA VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=0.58 AS=1.16 PD=4.29 PS=8.58"
                   for k in (1, 2, 3, 4)]
    mn = [line for line in text if line.startswith("XMN_")]
    assert len(mn) == 10
    assert mn[0] == "XMN_1 OUT B VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 AD=0.58 AS=1.16 PD=4.29 PS=8.58"
    assert mn[1] == "XMN_2 OUT B VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 AD=0.58 AS=0.58 PD=4.29 PS=4.29"
    assert mn[9] == "XMN_10 OUT B VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 AD=0.58 AS=1.16 PD=4.29 PS=8.58"
    assert [line for line in text if line.startswith("XM5a_")] == [
        "XM5a_1 TA IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58"]
    # MP has 15 fingers, so its last strip is a drain.
    assert "XMP_15 OUT GP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 AD=1.16 AS=0.58 PD=8.58 PS=4.29" in text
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


# JUNCTIONS OF A UNIT
def unit(w, l, fingers, kind="nfet"):
    return Device("M", kind, "D", "G", "S", w, l, fingers, 1)


def figures(device):
    return [tuple(round(value, 6) for value in (d.area, d.perimeter, s.area, s.perimeter))
            for d, s in netlist.junctions(device)]


def test_one_finger_has_two_end_strips():
    assert figures(unit(4, 1, 1)) == [(1.16, 8.58, 1.16, 8.58)]


def test_fingers_share_the_strips_between_them_half_and_half():
    assert figures(unit(4, 1, 2)) == [(0.58, 4.29, 1.16, 8.58), (0.58, 4.29, 1.16, 8.58)]


def test_drains_and_sources_stand_where_the_placement_connects_them():
    # Three fingers: the drain strips are the second and the last, the source strips the first and the third.
    assert [placement.strip_terminal(index) for index in range(4)] == ["s", "d", "s", "d"]
    assert figures(unit(2, 1, 3)) == [(0.29, 2.29, 0.58, 4.58), (0.29, 2.29, 0.29, 2.29), (0.58, 4.58, 0.29, 2.29)]


def test_short_fingers_stand_apart():
    # Extracted by Magic from generator cells of L = 0.15 and 0.18 um, two fingers each.
    assert figures(unit(0.42, 0.15, 2)) == [(0.0693, 0.75, 0.1302, 1.46)] * 2
    assert figures(unit(2, 0.18, 2)) == [(0.3, 2.3, 0.59, 4.59)] * 2
    assert figures(unit(0.42, 0.15, 1)) == [(0.1218, 1.42, 0.1218, 1.42)]


def test_candidate_units_have_end_strips_only():
    design = sizing.load(ROOT / "study/topology/fold_pair.toml")
    text = netlist.subcircuit(design, "study/topology/fold_pair.toml")
    assert "XMP_1 OUT GP VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=0.5 AD=17.4 AS=17.4 PD=120.58 PS=120.58" in text


# GENERATOR CELLS AGAINST THE RULE
# Narrow, short and wide units that buffer_50p does not draw, in Magic's own extraction.
GENERATED = (("nfet", 0.42, 0.5, 1), ("nfet", 0.42, 0.15, 3), ("pfet", 1, 0.15, 4), ("nfet", 2, 0.18, 2),
             ("pfet", 60, 0.5, 1), ("pfet", 3.75, 0.5, 3))


def test_generator_cells_extract_as_the_rule_draws_them(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    lines = ["drc off", "snap internal", "load top -silent"]
    for index, (kind, w, l, fingers) in enumerate(GENERATED):
        lines += [f"box {index * 16000} 0 {index * 16000} 0",
                  f"magic::gencell sky130::{sizing.KINDS[kind]} cell{index} "
                  f"{drawing.unit_parameters(placement.UnitKind(kind, w, l, fingers))}"]
    lines += ["select top cell", "extract all", "ext2spice lvs", "ext2spice", "quit -noprompt"]
    script = tmp_path / "cells.tcl"
    script.write_text("\n".join(lines) + "\n")
    done = drawing._magic(script, tmp_path, "magic")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    text = (tmp_path / "top.spice").read_text()
    cells = dict(re.findall(r"^Xcell(\d+) .*?(\S+)$", text, re.M))
    blocks = dict(re.findall(r"^\.subckt (\S+).*?\n(.*?)^\.ends", text, re.M | re.S))
    assert len(cells) == len(GENERATED)
    for index, (kind, w, l, fingers) in enumerate(GENERATED):
        extracted = sorted(tuple(sorted([(round(t.drain.area, 6), round(t.drain.perimeter, 6)),
                                         (round(t.source.area, 6), round(t.source.perimeter, 6))]))
                           for t in netlist.transistors(blocks[cells[str(index)]]))
        expected = sorted(tuple(sorted([(round(d.area, 6), round(d.perimeter, 6)), (round(s.area, 6), round(s.perimeter, 6))]))
                          for d, s in netlist.junctions(unit(w, l, fingers, kind)))
        assert extracted == expected, (kind, w, l, fingers)


# COMPARISON WITH AN EXTRACTED NETLIST
def case(name):
    return (CASES / name).read_text()


def test_cells_extracted_fingers_pair_with_the_schematic():
    assert netlist.compare(case("schematic.spice"), case("extracted.spice")) == []


def test_pairing_holds_in_either_order_of_the_extracted_lines():
    lines = case("extracted.spice").splitlines()
    fingers = [line for line in lines if line.startswith("X")]
    others = [line for line in lines if not line.startswith("X")]
    assert netlist.compare(case("schematic.spice"), "\n".join(others[:2] + fingers[::-1] + others[2:])) == []


def test_missing_extracted_finger_fails():
    text = "\n".join(line for line in case("extracted.spice").splitlines() if not line.startswith("X1 "))
    problems = netlist.compare(case("schematic.spice"), text)
    assert len(problems) == 1 and problems[0].startswith("no extracted finger for XM1_")


def test_swapped_drain_and_source_junctions_fail():
    schematic = case("schematic.spice").replace("AD=0.58 AS=1.16 PD=4.29 PS=8.58", "AD=1.16 AS=0.58 PD=8.58 PS=4.29")
    problems = netlist.compare(schematic, case("extracted.spice"))
    assert [p.split()[4] for p in problems if p.startswith("no extracted")] == ["XM1_1", "XM1_2"]


@pytest.mark.parametrize(("factor", "paired"), [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_junction_just_past_five_percent_fails(factor, paired):
    schematic = case("schematic.spice").replace("AD=0.29 ", f"AD={0.29 * factor:.6g} ")
    problems = netlist.compare(schematic, case("extracted.spice"))
    assert (problems == []) == paired
    if not paired:
        assert problems[0].startswith("no extracted finger for XM5_1")


def test_extracted_finger_that_is_no_dummy_fails():
    extra = "X9 a__a_1_1t0 IN__label2xt9 ta VSS__label1xt9 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=1"
    problems = netlist.compare(case("schematic.spice"), case("extracted.spice").replace(".ends", f"{extra}\n.ends"))
    assert problems == [f"extracted X9 A IN TA sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1 AS=1 PD=1 PS=1 "
                        "is no schematic finger and no dummy"]


@pytest.mark.parametrize(("old", "new", "message"), [
    ("ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8", "ad=0.29 pd=2.58 as=0.29 w=1 l=8", "no ps"),
    ("ad=0.29 pd=2.58", "ad=0.29u pd=2.58", "not a number"),
    ("ad=0.29 pd=2.58", "ad=0.29 pd 2.58", "unparsed parameter"),
    ("ad=0.29 pd=2.58", "ad=nan pd=2.58", "not a size"),
    ("ad=0.29 pd=2.58", "ad=0.29 ad=0.3 pd=2.58", "ad given twice"),
    ("X2 ta IBN__label4xt1 VSS__label1xt3 VSS__label1xt4", "X2 ta IBN__label4xt1 VSS__label1xt3", "four nets"),
    ("X3 ", "+ ", "unparsed"),
])
def test_garbled_extracted_line_fails(old, new, message):
    text = case("extracted.spice")
    assert old in text
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.compare(case("schematic.spice"), text.replace(old, new, 1))


def test_extracted_netlist_without_transistors_fails():
    with pytest.raises(netlist.NetlistError, match="no nfet or pfet"):
        netlist.compare(case("schematic.spice"), "* cell, extracted by Magic\n.subckt cell VDD VSS\n.ends cell\n")


# BUFFER_50P AGAINST ITS BUILT LAYOUT
def test_junctions_match_the_extracted_layout(tmp_path):
    # The layout is the one that make views built in build/buffer_50p.
    if not (ROOT / "build/buffer_50p/buffer_50p.gds").is_file():
        pytest.fail("no build/buffer_50p/buffer_50p.gds, run make views first")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "extract", "signoff/buffer_50p.toml", "buffer_50p", "-j", "1",
               "--out", str(tmp_path / "out"), "--to", str(tmp_path / "extracted")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    extracted = (tmp_path / "extracted/buffer_50p.spice").read_text()
    design = sizing.load(ROOT / SOURCE)
    schematic = netlist.subcircuit(design, SOURCE)
    assert len(netlist.transistors(schematic)) == sum(d.units * d.fingers for d in design.devices)
    assert netlist.compare(schematic, extracted) == []
