import importlib.util
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import assert_recorded, repository
from tahsize import datasheet, devices, equations, sizing, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/loopgain"
CONFIG = "signoff/buffer_50p.toml"

specification = importlib.util.spec_from_file_location("loopgain", ROOT / "benches/loopgain.py")
loopgain = importlib.util.module_from_spec(specification)
specification.loader.exec_module(loopgain)


def data(points):
    """wrdata lines of frequency, gain in dB and phase in degrees."""
    return "\n".join(f" {f:.10e}  {g:.10e}  {f:.10e}  {p:.10e} " for f, g, p in points) + "\n"


# NETLIST EDIT
def test_gates_on_out_move_to_the_probe_port():
    opened, moved = loopgain.open_loop((CASES / "cell.spice").read_text(), "buffer_50p")
    lines = opened.splitlines()
    assert lines[0] == ".subckt buffer_50p_open VDD VSS IN OUT IBN IBP LOOP_FB"
    assert lines[-1] == ".ends buffer_50p_open"
    assert moved == {"sky130_fd_pr__nfet_01v8": 1, "sky130_fd_pr__pfet_01v8": 1}
    assert "X0 c LOOP_FB ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1" in lines
    assert "X1 d LOOP_FB tb VDD sky130_fd_pr__pfet_01v8 w=4 l=1" in lines
    # Drains on OUT, a capacitor plate on OUT and a gate on a net that merely contains "out" stay.
    assert "X2 OUT__label3xt7 b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5" in lines
    assert "X3 gp OUT__label3xt24 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2" in lines
    assert "X4 xout g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1" in lines


@pytest.mark.parametrize("change, says", [
    (lambda s: s.replace("X1 d OUT tb", "X1 d IN tb"), "both pairs"),
    (lambda s: s.replace(".ends buffer_50p\n", ""), "no .ends"),
    (lambda s: s + s, "2 subcircuits"),
    (lambda s: s.replace(".subckt buffer_50p", ".subckt other"), "0 subcircuits"),
    (lambda s: s.replace("w=4 l=1\nX1", "w=4\n+ l=1\nX1"), "continuation"),
    (lambda s: s.replace("IBN IBP", "IBN IBP LOOP_FB"), "already has a port"),
])
def test_a_cell_that_cannot_be_opened_fails(change, says):
    with pytest.raises(loopgain.BenchError, match=says):
        loopgain.open_loop(change((CASES / "cell.spice").read_text()), "buffer_50p")


# MARGIN
def test_margin_at_one_crossing():
    pm, ugf = loopgain.margin([(1e3, 20.0, -90.0), (1e4, 0.0 + 10.0, -110.0), (1e5, -10.0, -130.0)])
    assert pm == pytest.approx(60.0)
    assert ugf == pytest.approx(math.sqrt(1e4 * 1e5))


@pytest.mark.parametrize("order", [1, -1])
def test_margin_is_the_least_over_crossings(order):
    # Gain peaks above unity a second time, and the second crossing has the smaller margin.
    first = [(1e3, 10.0, -100.0), (1e4, -10.0, -100.0)]
    second = [(1e5, 10.0, -150.0), (1e6, -10.0, -150.0)]
    if order < 0:
        first = [(f, g, p + (-50.0 if p == -100.0 else 50.0)) for f, g, p in first]
        second = [(f, g, p + 50.0) for f, g, p in second]
    pm, ugf = loopgain.margin(first + second)
    assert pm == pytest.approx(30.0)
    assert ugf == pytest.approx(math.sqrt(1e3 * 1e4) if order < 0 else math.sqrt(1e5 * 1e6))


def test_margin_just_either_side_of_a_point():
    # Gain of 0.1 dB at 1 kHz and -0.1 dB at 10 kHz puts the crossing halfway in log frequency.
    pm, ugf = loopgain.margin([(1e3, 0.1, -134.0), (1e4, -0.1, -136.0)])
    assert pm == pytest.approx(45.0)
    assert ugf == pytest.approx(math.sqrt(1e7))


def test_a_loop_below_unity_from_the_start_fails():
    with pytest.raises(loopgain.BenchError, match="below unity"):
        loopgain.margin([(0.01, -0.5, -1.0), (1.0, -20.0, -90.0)])


def test_a_loop_that_never_crosses_fails():
    with pytest.raises(loopgain.BenchError, match="stays above unity"):
        loopgain.margin([(0.01, 40.0, -1.0), (1e9, 1.0, -170.0)])


@pytest.mark.parametrize("text, says", [
    ("", "fewer than two"),
    (" 1.0e+00  2.0e+01  1.0e+00  -9.0e+01 \n", "fewer than two"),
    (" 1.0e+00  2.0e+01  1.0e+00  -9.0e+01 \n 1.0e+01  nan?  1.0e+01  -9.0e+01 \n", "unparsed"),
    (" 1.0e+00  2.0e+01  1.0e+00 \n 1.0e+01  1.0e+01  1.0e+01  -9.0e+01 \n", "unparsed"),
    (" 1.0e+00  2.0e+01  2.0e+00  -9.0e+01 \n 1.0e+01  1.0e+01  1.0e+01  -9.0e+01 \n", "unparsed"),
])
def test_garbled_ac_data_fails(text, says):
    with pytest.raises(loopgain.BenchError, match=says):
        loopgain.read_loop(text)


def test_the_bench_fails_without_its_environment(tmp_path):
    done = subprocess.run(["python3", str(ROOT / "benches/loopgain.py")], cwd=tmp_path, capture_output=True,
                          text=True, env={"PATH": os.environ["PATH"]})
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr


# FINGERS AGAINST THE SIZING
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def test_the_sizing_has_the_input_pairs_on_out():
    found = loopgain.gates_on_out(ROOT / "designs/buffer_50p/sizing.toml")
    assert {model: [name for name, _ in devices] for model, devices in found.items()} == {NFET: ["M2a"], PFET: ["M2b"]}


def test_gates_on_out_of_a_sizing():
    assert loopgain.gates_on_out(CASES / "sizing.toml") == {NFET: [("M2a", 4)], PFET: [("M2b", 3)]}


@pytest.mark.parametrize("change, says", [
    (lambda s: s.replace('kind = "pfet"\nd = "D"', 'kind = "pfet_lvt"\nd = "D"'), "the kind pfet_lvt"),
    (lambda s: s.replace("fingers = 3\n", ""), "cannot read device M2b"),
    (lambda s: s.replace("units = 2\n", 'units = "two"\n', 1), "cannot read device M1a"),
    (lambda s: s.replace("[[device]]", "[[devices]]"), "cannot read the devices"),
])
def test_a_sizing_that_cannot_be_read_fails(tmp_path, change, says):
    (tmp_path / "sizing.toml").write_text(change((CASES / "sizing.toml").read_text()))
    with pytest.raises(loopgain.BenchError, match=says):
        loopgain.gates_on_out(tmp_path / "sizing.toml")


def test_a_missing_sizing_fails(tmp_path):
    with pytest.raises(loopgain.BenchError, match="cannot read the devices"):
        loopgain.gates_on_out(tmp_path / "sizing.toml")


def test_fingers_on_out_honour_m():
    # X0 carries m=2, so 3 nfet instances hold the 4 fingers of M2a.
    _, moved = loopgain.open_loop((CASES / "fingers.spice").read_text(), "buffer_50p")
    assert moved == {NFET: 4, PFET: 4}
    loopgain.check_fingers(moved, loopgain.gates_on_out(ROOT / "designs/buffer_50p/sizing.toml"))


@pytest.mark.parametrize("moved, says", [
    ({NFET: 3, PFET: 3}, r"^the opening differs from the sizing: 3 fingers of \S+nfet\S+ moved to LOOP_FB, the sizing has 4 \(M2a 4\)$"),
    ({NFET: 4, PFET: 2}, r"^the opening differs from the sizing: 2 fingers of \S+pfet\S+ moved to LOOP_FB, the sizing has 3 \(M2b 3\)$"),
    ({NFET: 5, PFET: 3}, r"^the opening differs from the sizing: 5 fingers of \S+nfet\S+ moved to LOOP_FB, the sizing has 4"),
    ({NFET: 4, PFET: 4}, r"^the opening differs from the sizing: 4 fingers of \S+pfet\S+ moved to LOOP_FB, the sizing has 3"),
    ({NFET: 3, PFET: 4}, r"^the opening differs from the sizing: 3 fingers of \S+nfet.* and 4 fingers of \S+pfet"),
])
def test_fingers_unequal_to_the_sizing_fail(moved, says):
    expected = loopgain.gates_on_out(CASES / "sizing.toml")
    loopgain.check_fingers({NFET: 4, PFET: 3}, expected)
    with pytest.raises(loopgain.BenchError, match=says):
        loopgain.check_fingers(moved, expected)


@pytest.mark.parametrize("change, counts", [
    # One finger of M2a left on a net that is not named OUT, as in the audit's partial opening.
    (lambda s: s.replace("X1 ta__a_674_n4337t11 OUT", "X1 ta__a_674_n4337t11 a_1606_n4337#"), {NFET: 3, PFET: 4}),
    (lambda s: s.replace("X6 d__a_1786_n11927t1 OUT", "X6 d__a_1786_n11927t1 a_1786_n11927#"), {NFET: 4, PFET: 3}),
    (lambda s: s.replace("w=4 l=1 m=2", "w=4 l=1"), {NFET: 3, PFET: 4}),
    # An extra gate on OUT, the input pair's M1a.
    (lambda s: s.replace("X7 a IN", "X7 a OUT"), {NFET: 8, PFET: 4}),
])
def test_a_partial_or_extra_opening_fails(change, counts):
    _, moved = loopgain.open_loop(change((CASES / "fingers.spice").read_text()), "buffer_50p")
    assert moved == counts
    with pytest.raises(loopgain.BenchError, match="the opening differs from the sizing"):
        loopgain.check_fingers(moved, loopgain.gates_on_out(ROOT / "designs/buffer_50p/sizing.toml"))


@pytest.mark.parametrize("change, says", [
    (lambda s: s.replace("w=4 l=1 m=2", "w=4 l=1 m=two"), "m=two, not a whole number"),
    (lambda s: s.replace("w=4 l=1 m=2", "w=4 l=1 m=0"), "m=0"),
    (lambda s: s.replace("VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1\nX5",
                         "VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1\nX5"),
     "X4 has its gate on OUT and the model sky130_fd_pr__pfet_01v8_lvt"),
])
def test_an_unread_finger_fails(change, says):
    with pytest.raises(loopgain.BenchError, match=says):
        loopgain.open_loop(change((CASES / "fingers.spice").read_text()), "buffer_50p")


def test_the_cell_is_the_netlist_top():
    cell = (CASES / "cell.spice").read_text()
    assert loopgain.top_cell(cell) == "buffer_50p"
    child = ".subckt pair A B\nX0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1\n.ends pair\n"
    assert loopgain.top_cell(child + cell.replace("R0 OUT", "X9 OUT IN pair\nR0 OUT")) == "buffer_50p"
    assert loopgain.top_cell(cell.replace("R0 OUT", "X9 OUT IN pair\nR0 OUT") + child) == "buffer_50p"


@pytest.mark.parametrize("text, says", [
    ("* no cell\n", "0 top subcircuits"),
    (".subckt one A\n.ends one\n.subckt two A\n.ends two\n", "2 top subcircuits"),
])
def test_a_netlist_without_one_top_fails(text, says):
    with pytest.raises(loopgain.BenchError, match=says):
        loopgain.top_cell(text)


# OPERATING POINT
LOG = "No. of Data Rows : 1\nv(out) = 6.5027073932e-01\nv(in) = 6.5000000000e-01\nNo. of Data Rows : 221\n"


def test_operating_point_from_the_log():
    assert loopgain.read_operating_point(LOG) == (0.65027073932, 0.65)


@pytest.mark.parametrize("log, says", [
    (LOG.replace("v(out) = 6.5027073932e-01\n", ""), r"v\(out\) is printed 0 times"),
    (LOG.replace("v(in) = 6.5000000000e-01\n", ""), r"v\(in\) is printed 0 times"),
    (LOG + "v(out) = 6.5027073932e-01\n", r"v\(out\) is printed 2 times"),
    (LOG.replace("6.5027073932e-01", "nan"), "cannot read the line 'v.out. = nan'"),
    (LOG.replace("6.5000000000e-01", "6.5e-01 V"), "cannot read the line"),
    (LOG.replace("6.5027073932e-01", "1e999"), "not finite"),
])
def test_a_missing_or_garbled_op_line_fails(log, says):
    with pytest.raises(loopgain.BenchError, match=says):
        loopgain.read_operating_point(log)


@pytest.mark.parametrize("offset", [0.0499, -0.0499, 0.0])
def test_out_near_in_passes(offset):
    loopgain.check_operating_point(0.65 + offset, 0.65)


@pytest.mark.parametrize("out, vin", [(0.7001, 0.65), (0.5999, 0.65), (0.65, 0.7001), (0.65, 0.5999), (1.79, 0.65)])
def test_out_away_from_in_fails(out, vin):
    with pytest.raises(loopgain.BenchError, match="mV from IN at the operating point"):
        loopgain.check_operating_point(out, vin)


# VALUES THAT ARE NOT FINITE
@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
@pytest.mark.parametrize("column", [0, 1, 3])
def test_ac_data_that_is_not_finite_fails(word, column):
    fields = ["1.0e+01", "1.0e+01", "1.0e+01", "-9.0e+01"]
    fields[column] = word
    if column == 0:
        fields[2] = word
    text = " 1.0e+00  2.0e+01  1.0e+00  -9.0e+01 \n " + "  ".join(fields) + " \n"
    with pytest.raises(loopgain.BenchError, match="not finite in the AC data"):
        loopgain.read_loop(text)


def test_ac_data_at_zero_frequency_fails():
    with pytest.raises(loopgain.BenchError, match="not positive"):
        loopgain.read_loop(" 0.0e+00  2.0e+01  0.0e+00  -9.0e+01 \n 1.0e+01  1.0e+01  1.0e+01  -9.0e+01 \n")


@pytest.mark.parametrize("points", [
    [(1e3, 20.0, -90.0), (1e4, math.nan, -110.0), (1e5, -10.0, -130.0)],
    [(1e3, 20.0, -90.0), (1e4, 10.0, -math.inf), (1e5, -10.0, -130.0)],
])
def test_margin_of_points_that_are_not_finite_fails(points):
    with pytest.raises(loopgain.BenchError, match="not finite in the loop gain"):
        loopgain.margin(points)


def test_margin_that_comes_out_infinite_fails():
    # Finite phases whose difference overflows a float.
    with pytest.raises(loopgain.BenchError, match="is not finite"):
        loopgain.margin([(1e3, 10.0, -1e308), (1e4, -10.0, 1e308)])


# SENSE OF THE LOOP
LOOP = [(0.01, 90.0, -0.1), (1e3, 50.0, -88.0), (1e5, 5.0, -115.0), (1e6, -15.0, -150.0), (1e9, -60.0, -300.0)]


@pytest.mark.parametrize("phase", [0.0, 44.9, -44.9, 359.0, -359.0])
def test_a_loop_near_0_deg_at_the_bottom_passes(phase):
    loopgain.check_sense([(0.01, 90.0, phase)] + LOOP[1:])


@pytest.mark.parametrize("phase", [45.1, -45.1, 180.0, -180.0, 179.9, -179.9, 314.9])
def test_a_loop_of_the_wrong_sense_fails(phase):
    with pytest.raises(loopgain.BenchError, match="not negative feedback"):
        loopgain.check_sense([(0.01, 90.0, phase)] + LOOP[1:])


def test_the_audits_positive_loop_fails_both_checks():
    # The same loop turned by 180 deg, a loop of the wrong sense as in the audit.
    turned = [(f, g, p + 180.0) for f, g, p in LOOP]
    with pytest.raises(loopgain.BenchError, match="not negative feedback"):
        loopgain.check_sense(turned)
    with pytest.raises(loopgain.BenchError, match=r"margin 236\.2 deg at 1\.7783e\+05 Hz is outside -180 to 180 deg"):
        loopgain.margin(turned)


@pytest.mark.parametrize("phase, pm", [(-0.1, 179.9), (-359.9, -179.9)])
def test_a_margin_just_inside_its_range_passes(phase, pm):
    assert loopgain.margin([(1e3, 10.0, phase), (1e4, -10.0, phase)])[0] == pytest.approx(pm)


@pytest.mark.parametrize("phase", [0.1, -360.1])
def test_a_margin_just_outside_its_range_fails(phase):
    with pytest.raises(loopgain.BenchError, match="is outside -180 to 180 deg"):
        loopgain.margin([(1e3, 10.0, phase), (1e4, -10.0, phase)])


# WHOLE SCRIPT WITH A STAND-IN NGSPICE
# A shell script in place of ngspice prints a given log and copies a given loop.txt, so the
# script's own wiring of the checks runs without a simulation.
def run_bench(tmp_path, log=LOG, loop=LOOP, netlist=None, code=0, old=None):
    """The bench's run with a stand-in ngspice that prints the log, writes the loop and exits with the code.

    A loop given as text is written as it stands, and None writes no loop.txt. old is a loop.txt
    left in the run's folder before the run.
    """
    stand_in = tmp_path / "bin"
    stand_in.mkdir()
    (stand_in / "log.txt").write_text(log)
    copy = ""
    if loop is not None:
        (stand_in / "loop.txt").write_text(loop if isinstance(loop, str) else data(loop))
        copy = f"cp {stand_in / 'loop.txt'} loop.txt\n"
    (stand_in / "ngspice").write_text(
        "#!/bin/sh\n"
        "grep -qx 'X1 vdd 0 in out ibn ibp loop_fb buffer_50p_open' loopgain.sp || exit 3\n"
        "grep -qx '.include opened.spice' loopgain.sp || exit 3\n"
        f"cat {stand_in / 'log.txt'}\n"
        f"{copy}exit {code}\n")
    (stand_in / "ngspice").chmod(0o755)
    (tmp_path / "cells.spice").write_text(netlist or (CASES / "fingers.spice").read_text())
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "run").mkdir()
    if old is not None:
        (tmp_path / "run/loop.txt").write_text(data(old))
    environment = {"PATH": f"{stand_in}:{os.environ['PATH']}", "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    return subprocess.run(["python3", str(ROOT / "benches/loopgain.py")], cwd=ROOT, capture_output=True, text=True,
                          env=environment, stdin=subprocess.DEVNULL)


def test_the_bench_prints_margin_and_crossover(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "fingers moved to LOOP_FB: 4 sky130_fd_pr__nfet_01v8, 4 sky130_fd_pr__pfet_01v8" in done.stdout
    assert re.search(r"^pm_deg = 56\.25$", done.stdout, re.M)
    assert re.search(r"^ugf_hz = 1\.7783e\+05$", done.stdout, re.M)


FINGERS = (CASES / "fingers.spice").read_text()


@pytest.mark.parametrize("given, says", [
    ({"loop": LOOP[:2] + [(1e5, math.nan, -115.0)] + LOOP[3:]}, "not finite in the AC data"),
    ({"loop": [(f, g, p + 180.0) for f, g, p in LOOP]}, "not negative feedback"),
    ({"log": LOG.replace("v(out) = 6.5027073932e-01", "v(out) = 1.7900000000e+00")}, "mV from IN"),
    ({"log": LOG.replace("v(out) = 6.5027073932e-01\n", "")}, r"v\(out\) is printed 0 times"),
    ({"netlist": FINGERS.replace("X1 ta__a_674_n4337t11 OUT", "X1 ta__a_674_n4337t11 a_1606_n4337#")},
     "3 fingers of sky130_fd_pr__nfet_01v8 moved to LOOP_FB, the sizing has 4"),
    ({"netlist": FINGERS.replace("X7 a IN", "X7 a OUT")}, "8 fingers of sky130_fd_pr__nfet_01v8 moved to LOOP_FB"),
])
def test_the_bench_exits_non_zero_on_each_fault(tmp_path, given, says):
    done = run_bench(tmp_path, **given)
    assert done.returncode == 1
    assert re.search(says, done.stderr), done.stderr
    assert "pm_deg" not in done.stdout and "ugf_hz" not in done.stdout


# NGSPICE LOG
# Each case is a log of the loopgain deck with one kind of failure line added, in the words that
# ngspice 45 printed for small decks on this machine. The operating point and the AC data stay good,
# so only the log check stops the bench.
FAILED_LOGS = [
    ("ngspice_fatal.txt", "Fatal: Number of finger = 0 is smaller than one."),
    ("ngspice_timestep.txt", "doAnalyses: AC:  Timestep too small; frequency = 0: cause unrecorded."),
    ("ngspice_ac_aborted.txt", r"ac simulation\(s\) aborted"),
    ("ngspice_run_aborted.txt", r"run simulation\(s\) aborted"),
    ("ngspice_interrupted.txt", "Simulation interrupted due to error!"),
    ("ngspice_fatal_exit.txt", r"ERROR: fatal error in ngspice, exit\(1\)"),
]


@pytest.mark.parametrize("name", ["ngspice_clean.txt", "ngspice_warnings.txt"])
def test_a_clean_log_passes(name):
    loopgain.check_log((CASES / name).read_text(), 0, "ngspice.log")


@pytest.mark.parametrize("name, line", FAILED_LOGS)
def test_a_failure_line_fails_the_log(name, line):
    with pytest.raises(loopgain.BenchError, match=f"^ngspice reports '{line}', see ngspice.log$"):
        loopgain.check_log((CASES / name).read_text(), 0, "ngspice.log")


@pytest.mark.parametrize("code", [1, 2, -9])
def test_a_clean_log_with_an_exit_code_fails(code):
    with pytest.raises(loopgain.BenchError, match=f"ngspice failed with exit {code}"):
        loopgain.check_log((CASES / "ngspice_clean.txt").read_text(), code, "ngspice.log")


@pytest.mark.parametrize("order", [1, -1])
def test_the_first_failure_line_is_named(order):
    lines = ["ac simulation(s) aborted", "Fatal: Number of finger = 0 is smaller than one."][::order]
    log = (CASES / "ngspice_clean.txt").read_text() + "\n".join(lines) + "\n"
    with pytest.raises(loopgain.BenchError, match=re.escape(f"ngspice reports '{lines[0]}'")):
        loopgain.check_log(log, 1, "ngspice.log")


@pytest.mark.parametrize("name, line", FAILED_LOGS)
def test_the_bench_fails_on_a_failure_line_with_exit_0(tmp_path, name, line):
    done = run_bench(tmp_path, log=(CASES / name).read_text())
    assert done.returncode == 1
    assert re.search(f"ngspice reports '{line}'", done.stderr), done.stderr
    assert "pm_deg" not in done.stdout and "ugf_hz" not in done.stdout


@pytest.mark.parametrize("code", [0, 1])
def test_the_bench_on_a_clean_log_fails_only_on_its_exit_code(tmp_path, code):
    done = run_bench(tmp_path, log=(CASES / "ngspice_clean.txt").read_text(), code=code)
    assert done.returncode == (1 if code else 0), done.stderr
    assert ("ngspice failed with exit 1" in done.stderr) == bool(code)


def test_the_bench_fails_on_a_deck_that_ngspice_aborts(tmp_path):
    # The header's nfet has no fingers, which BSIM4's parameter check of ngspice stops at. The run
    # takes about 0.3 s.
    if not shutil.which("ngspice"):
        pytest.fail("ngspice not found")
    (tmp_path / "run").mkdir()
    environment = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_NETLIST": str(CASES / "fingers.spice"),
                   "SIGNOFF_HEADER": str(CASES / "abort_header.spice")}
    done = subprocess.run(["python3", str(ROOT / "benches/loopgain.py")], cwd=ROOT, capture_output=True, text=True,
                          env=environment, stdin=subprocess.DEVNULL)
    assert done.returncode == 1
    assert "ngspice reports 'Fatal: Number of finger = 0 is smaller than one.'" in done.stderr, done.stderr
    assert "pm_deg" not in done.stdout and "ugf_hz" not in done.stdout


# NO CROSSING
@pytest.mark.parametrize("name, says", [
    ("loop_above.txt", "stays above unity up to 1e\\+09 Hz"),
    ("loop_below.txt", "below unity from the start"),
    ("loop_empty.txt", "fewer than two points"),
    ("loop_blank.txt", "fewer than two points"),
    ("loop_one_point.txt", "fewer than two points"),
])
def test_ac_data_without_a_crossing_fails(tmp_path, name, says):
    with pytest.raises(loopgain.BenchError, match=says):
        loopgain.margin(loopgain.read_loop((CASES / name).read_text()))
    done = run_bench(tmp_path, loop=(CASES / name).read_text())
    assert done.returncode == 1
    assert re.search(says, done.stderr), done.stderr
    assert "pm_deg" not in done.stdout and "ugf_hz" not in done.stdout


@pytest.mark.parametrize("old", [None, LOOP])
def test_a_run_that_writes_no_ac_data_fails(tmp_path, old):
    # A loop.txt left from an earlier run in the folder must not stand for this run's.
    done = run_bench(tmp_path, loop=None, old=old)
    assert done.returncode == 1
    assert "ngspice wrote no AC data" in done.stderr, done.stderr
    assert "pm_deg" not in done.stdout and "ugf_hz" not in done.stdout


# SECOND METHODS AT 0.2 V AND FS_M40
def hand_margin(overshoot):
    """Phase margin of a two-pole unity-gain loop with the given fractional overshoot."""
    damping = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def test_hand_margin_of_known_dampings():
    # A damping of 0.5 overshoots 16.3 % and has a margin of 51.8 degrees.
    assert hand_margin(math.exp(-math.pi * 0.5 / math.sqrt(0.75))) == pytest.approx(51.83, abs=0.01)
    assert hand_margin(0.30) < hand_margin(0.05)


# The probe's figures come from a whole run, since signoff runs the bench at these points anyway.
FIXTURE = ROOT / "tests/fixtures/loopgain"
# Inputs of the run that bear on the probe's figures, by the run's records in tests/fixtures/benches.
RECORDED = ("benches/loopgain.py", "benches/loopgain.sp", "benches/ngspice_log.py", "designs/buffer_50p/sizing.toml",
            CONFIG, "signoff/buffer_50p.limits.toml", "tahsize/placement.py", "tahsize/drawing.py", "tahsize/netlist.py")
# The fixture's header names the kit by a placeholder in place of the run's PDK_ROOT.
RUN_KIT = "@PDK_ROOT@/"


def bench_at(corner, vin):
    """pm_deg, ugf_hz and the run folder of the loopgain bench at one corner and input level."""
    assert_recorded(RECORDED)
    folder = FIXTURE / f"{corner}_vin_{vin:g}"
    log = (folder / "command.txt").read_text()
    found = [re.findall(rf"^{name} = (\S+)$", log, re.M) for name in ("pm_deg", "ugf_hz")]
    assert [len(values) for values in found] == [1, 1], log
    return float(found[0][0]), float(found[1][0]), folder


@pytest.mark.parametrize("name", RECORDED)
def test_a_fixture_older_than_an_input_fails(tmp_path, name):
    for each in RECORDED:
        (tmp_path / each).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / each, tmp_path / each)
    assert_recorded(RECORDED, root=tmp_path)
    with (tmp_path / name).open("a") as handle:
        handle.write("\n")
    with pytest.raises(AssertionError, match=f"{name} changed since the run"):
        assert_recorded(RECORDED, root=tmp_path)


@pytest.mark.parametrize("name", ["tahsize/placement.py", "tahsize/drawing.py", "tahsize/netlist.py",
                                  "benches/ngspice_log.py"])
def test_a_record_of_the_tree_goes_stale_with_each_view_source_and_bench_module(tmp_path, name):
    # The record that tahsize record writes now, in place of the committed fixture's.
    root, _ = repository(tmp_path / "project")
    run = tmp_path / "run"
    run.mkdir()
    (run / "inputs.json").write_text("{}")
    (run / "tree.toml").write_text(datasheet.record(root, "buffer_50p"))
    assert_recorded(RECORDED, root=root, folder=run)
    with (root / name).open("a") as handle:
        handle.write("\n")
    with pytest.raises(AssertionError, match=f"^{name} changed since the run"):
        assert_recorded(RECORDED, root=root, folder=run)


def equation_loop(corner, vin):
    design = sizing.load(ROOT / "designs/buffer_50p/sizing.toml")
    target = spec.load(ROOT / "specs/buffer_50p.toml")
    return equations.loop(devices.load(ROOT, corner), design, target, vin)


def test_probe_against_closed_loop_and_overshoot(tmp_path):
    # Review R4 names IN = 0.2 V at fs_m40, where the starved half leaves the least output current.
    if not shutil.which("ngspice"):
        pytest.fail("ngspice not found")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    probe_pm, probe_ugf, run = bench_at("fs_m40", 0.2)
    # SECOND METHODS ON A FRESH EXTRACTION
    # The extracted netlist is not committed. The layout of the run and the built one come from the same
    # sizing, which assert_recorded checks, and differ only in the netlist's title line.
    folder = tmp_path
    header = (run / "header.spice").read_text()
    assert RUN_KIT in header
    (folder / "header.spice").write_text(header.replace(RUN_KIT, os.environ["PDK_ROOT"].rstrip("/") + "/"))
    done = subprocess.run(["signoff", "extract", CONFIG, "-j", "1", "--out", str(folder / "extract"), "--to",
                           str(folder / "extracted")], cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    shutil.copy(folder / "extracted/buffer_50p.spice", folder / "cells.spice")
    for deck in ("closed_loop.sp", "small_step.sp"):
        shutil.copy(CASES / deck, folder / deck)
    closed = subprocess.run(["ngspice", "-b", "closed_loop.sp"], cwd=folder, capture_output=True, text=True)
    assert closed.returncode == 0, closed.stdout[-2000:]
    closed_pm, closed_ugf = loopgain.margin(loopgain.read_loop((folder / "closed.txt").read_text()))
    step = subprocess.run(["ngspice", "-b", "small_step.sp"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"^overshoot = (\S+)$", step.stdout, re.M)
    assert step.returncode == 0 and found, step.stdout[-2000:]
    overshoot = float(found.group(1))
    print(f"fs_m40, IN 0.2 V: probe {probe_pm:.2f} deg at {probe_ugf:.4g} Hz, "
          f"closed loop {closed_pm:.2f} deg at {closed_ugf:.4g} Hz, "
          f"overshoot {100 * overshoot:.3f} %, hand margin {hand_margin(overshoot):.1f} deg")
    assert closed_pm == pytest.approx(probe_pm, abs=2.0)
    assert closed_ugf == pytest.approx(probe_ugf, rel=0.05)
    assert hand_margin(overshoot) == pytest.approx(probe_pm, abs=8.0)


# EQUATIONS AGAINST THE PROBE
def test_unity_gain_frequency_against_the_equations():
    equation = equation_loop("fs_m40", 0.2)
    probe_pm, probe_ugf, _ = bench_at("fs_m40", 0.2)
    print(f"fs_m40, IN 0.2 V: equation {equation.unity_hz:.4g} Hz and {equation.phase_margin:.1f} deg, "
          f"probe {probe_ugf:.4g} Hz and {probe_pm:.1f} deg")
    assert equation.unity_hz == pytest.approx(probe_ugf, rel=0.3)


def test_listed_miss_phase_margin_where_both_pairs_meet():
    # The equation leaves out the fold's mirror poles, which cost most where the upper pair
    # drives both GP and B. At 0.65 V and fs_m40 it reads more than 15 degrees high.
    equation = equation_loop("fs_m40", 0.65)
    probe_pm, probe_ugf, _ = bench_at("fs_m40", 0.65)
    print(f"fs_m40, IN 0.65 V: equation {equation.phase_margin:.1f} deg, probe {probe_pm:.1f} deg")
    assert equation.phase_margin - probe_pm > 15
