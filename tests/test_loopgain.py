import importlib.util
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tahsize import devices, equations, sizing, spec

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
    opened, moved = loopgain.open_loop((CASES / "cell.spice").read_text())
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
        loopgain.open_loop(change((CASES / "cell.spice").read_text()))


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


# SECOND METHODS AT 0.2 V AND FS_M40
def hand_margin(overshoot):
    """Phase margin of a two-pole unity-gain loop with the given fractional overshoot."""
    damping = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def test_hand_margin_of_known_dampings():
    # A damping of 0.5 overshoots 16.3 % and has a margin of 51.8 degrees.
    assert hand_margin(math.exp(-math.pi * 0.5 / math.sqrt(0.75))) == pytest.approx(51.83, abs=0.01)
    assert hand_margin(0.30) < hand_margin(0.05)


def bench_at(corner, vin):
    """pm_deg, ugf_hz and the run folder of the loopgain bench at one corner and input level."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    done = subprocess.run(["signoff", "sim", CONFIG, "loopgain", "--corner", corner, "--at", f"vin={vin:g}"],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = re.search(rf"^loopgain {corner} vin={vin:g}: pm_deg=(\S+), ugf_hz=(\S+)$", done.stdout, re.M)
    assert found, done.stdout[-2000:]
    folder = ROOT / f"build/signoff/buffer_50p.sim.loopgain/spec/loopgain/{corner}_vin_{vin:g}"
    return float(found.group(1)), float(found.group(2)), folder


def equation_loop(corner, vin):
    design = sizing.load(ROOT / "designs/buffer_50p/sizing.toml")
    target = spec.load(ROOT / "specs/buffer_50p.toml")
    return equations.loop(devices.load(ROOT, corner), design, target, vin)


def test_probe_against_closed_loop_and_overshoot():
    # Review R4 names IN = 0.2 V at fs_m40, where the starved half leaves the least output current.
    if not shutil.which("ngspice"):
        pytest.fail("ngspice not found")
    probe_pm, probe_ugf, folder = bench_at("fs_m40", 0.2)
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
