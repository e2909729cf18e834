import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import ngspice_log
from tahsize import devices, equations, sizing, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "slewgain"
FIXTURE = ROOT / "tests" / "fixtures" / "slewgain" / "tt_27.txt"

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
    ratios = slewgain.ratios(slewgain.read_figures(FIXTURE.read_text(), slewgain.SLEWS))
    assert ratios["rise_ratio"] == pytest.approx(2.6205573364 / 0.079668692053)
    assert ratios["fall_ratio"] == pytest.approx(4.5845272206 / 0.089049319011)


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


def test_a_slew_just_above_zero_is_read():
    text = FIXTURE.read_text().replace("8.9049319011e-02", "1.000000e-30")
    assert slewgain.read_figures(text, slewgain.SLEWS)["slew_fall_unboosted"] == 1e-30


@pytest.mark.parametrize("value", ["0.000000e+00", "-8.904900e-02", "nan", "-nan", "inf"])
def test_a_slew_that_is_not_positive_fails(value):
    text = FIXTURE.read_text().replace("8.9049319011e-02", value)
    with pytest.raises(slewgain.BenchError, match="slew_fall_unboosted is .*, not a positive slew"):
        slewgain.read_figures(text, slewgain.SLEWS)


# ERRORS IN THE LOG
def fake_ngspice(folder, log, code=0):
    """An ngspice that prints the given log and ends with the given code."""
    # The script's PATH may hold this ngspice alone, so cat is called by its full name.
    path = folder / "bin" / "ngspice"
    path.parent.mkdir(exist_ok=True)
    path.write_text(f"#!/bin/sh\n{shutil.which('cat')} '{log}'\nexit {code}\n")
    path.chmod(0o755)
    return path


FATAL_LINES = [
    "Error: measure  rise90_unboosted  when(WHEN) : out of interval",
    "error on line 12 : unknown subckt",
    "ERROR: fatal error in ngspice, exit(1)",
    " Fatal error in NGSPICE - Exit",
    "Fatal: Ndep = -1 is not positive.",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-19: trouble with node \"x1.gp\"",
    "tran simulation(s) aborted",
    "tran simulation interrupted",
]


@pytest.mark.parametrize("line", FATAL_LINES)
def test_an_error_line_fails_though_ngspice_ends_with_zero(tmp_path, line):
    log = tmp_path / "case.txt"
    log.write_text(FIXTURE.read_text() + line + "\n")
    with pytest.raises(slewgain.BenchError, match=f"ngspice reports '{re.escape(line.strip())}'"):
        slewgain.simulate(tmp_path, fake_ngspice(tmp_path, log))


def test_warnings_notes_and_nodes_named_error_pass(tmp_path):
    quiet = ["Warning: singular matrix:  check node x1.gp", "Note: Dynamic gmin stepping completed",
             "error_amp                              0.9", "Warning: the error of the last step is large"]
    log = tmp_path / "case.txt"
    log.write_text("\n".join(quiet) + "\n" + FIXTURE.read_text())
    text = slewgain.simulate(tmp_path, fake_ngspice(tmp_path, log))
    assert slewgain.read_figures(text, slewgain.SLEWS)["slew_rise_unboosted"] == 7.9668692053e-02


def test_ngspice_ending_with_one_fails(tmp_path):
    with pytest.raises(slewgain.BenchError, match="ngspice stopped with code 1"):
        slewgain.simulate(tmp_path, fake_ngspice(tmp_path, FIXTURE, code=1))


def test_an_empty_log_fails(tmp_path):
    log = tmp_path / "case.txt"
    log.write_text("")
    text = slewgain.simulate(tmp_path, fake_ngspice(tmp_path, log))
    with pytest.raises(slewgain.BenchError, match="slew_rise_boosted is printed 0 times"):
        slewgain.read_figures(text, slewgain.SLEWS)


# THE SCRIPT AS SIGNOFF RUNS IT
def cell(folder):
    """A buffer_50p of the on-side copies alone, a finger a line, from the design's own sizing."""
    lines = [".subckt buffer_50p VDD VSS IN OUT IBN IBP"]
    for device in slewgain.on_side_copies(ROOT / "designs/buffer_50p/sizing.toml"):
        for finger in range(device["fingers"]):
            lines.append(f"X{device['name']}{finger} {device['d']} {device['g']} {device['s']} {device['s']} "
                         f"{slewgain.MODELS[device['kind']]} w={device['w']:g} l={device['l']:g}")
    lines += ["R0 IN OUT 1k", ".ends buffer_50p"]
    path = folder / "buffer_50p.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(folder, log=None, unset=(), **changed):
    """The bench's script in a fresh process, with an ngspice on PATH that prints log, if any."""
    path = fake_ngspice(folder, log).parent if log else folder / "empty"
    path.mkdir(exist_ok=True)
    environment = {"PATH": str(path), "SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(cell(folder)),
                   "SIGNOFF_HEADER": str(folder / "header.spice"), **changed}
    for name in unset:
        del environment[name]
    # The run's folder is the working folder, so that a bench taking an empty SIGNOFF_DIR as "." writes
    # nothing into the tree.
    return subprocess.run([sys.executable, str(ROOT / "benches/slewgain.py")], env=environment, cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_the_script_prints_the_slews_and_ratios(tmp_path):
    done = run_script(tmp_path, FIXTURE)
    assert done.returncode == 0, done.stderr
    assert "slew_fall_unboosted = 0.089049" in done.stdout.splitlines()
    assert "rise_ratio = 32.893" in done.stdout.splitlines()
    assert "X1 vdd_boosted" in (tmp_path / "slewgain.sp").read_text()


def test_the_script_fails_on_an_error_line_in_one_line(tmp_path):
    done = run_script(tmp_path, CASES / "missing.txt")
    assert done.returncode == 1
    assert done.stderr.splitlines() == ["slewgain: ngspice reports 'Error: measure  rise90_unboosted  when(WHEN) : "
                                        f"out of interval', see {tmp_path / 'slewgain.log'}"]


@pytest.mark.parametrize("name", slewgain.VARIABLES)
def test_a_missing_variable_fails(tmp_path, name):
    done = run_script(tmp_path, FIXTURE, unset=[name])
    assert (done.returncode, done.stderr) == (1, f"slewgain: {name} is not set\n")


@pytest.mark.parametrize("name", slewgain.VARIABLES)
def test_an_empty_variable_fails(tmp_path, name):
    done = run_script(tmp_path, FIXTURE, **{name: ""})
    assert (done.returncode, done.stderr) == (1, f"slewgain: {name} is not set\n")


def test_a_missing_ngspice_fails(tmp_path):
    done = run_script(tmp_path)
    assert (done.returncode, done.stderr) == (1, "slewgain: ngspice not found\n")
    assert not (tmp_path / "slewgain.sp").exists()


def test_an_ngspice_that_cannot_run_fails(tmp_path):
    fake_ngspice(tmp_path, FIXTURE).chmod(0o644)
    done = run_script(tmp_path, PATH=str(tmp_path / "bin"))
    assert (done.returncode, done.stderr) == (1, "slewgain: ngspice not found\n")


def test_a_missing_netlist_fails(tmp_path):
    done = run_script(tmp_path, FIXTURE, SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    assert done.returncode == 1
    assert done.stderr.splitlines() == [f"slewgain: [Errno 2] No such file or directory: '{tmp_path / 'none.spice'}'"]


# THE BENCH AT TT_27
@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    """Figures and output folder of `signoff sim` of the bench at tt_27 on the extracted netlist."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    out = tmp_path_factory.mktemp("slewgain")
    command = ["signoff", "sim", "signoff/buffer_50p.toml", "slewgain", "--corner", "tt_27", "-j", "1",
               "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    line = next((x for x in done.stdout.splitlines() if x.startswith("slewgain tt_27: ")), None)
    assert line, f"signoff sim printed no figures of slewgain at tt_27:\n{done.stdout[-2000:]}"
    return dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", line.split(": ", 1)[1])), out


# ONE POINT AGAINST THE REST TAILS
def test_unboosted_slews_against_the_rest_tails(bench_run):
    # Without the detectors each edge slews on the rest tail of the pair that drives it, over the
    # capacitor of that pair's node, as equations.slew takes it. The NMOS pair's tail M5a over CCA on GP
    # gives 0.0644 V/us rising at tt_27, and the PMOS pair's tail M5b over CCB on B gives 0.0788 V/us
    # falling. CCA and CCB are equal, so only the tail tells the edges apart. The plan's
    # Itail / (CCA + CCB) gives half of each, 2.5 times below the bench.
    # The bench runs here rather than from a fixture of its log, since a fixture would keep its figures
    # if the rising and falling measures of benches/slewgain.sp were swapped.
    design = sizing.load(ROOT / "designs/buffer_50p/sizing.toml")
    target = spec.load(ROOT / "specs/buffer_50p.toml")
    upper, lower = equations.tails(devices.load(ROOT, "tt_27"), design, target)
    rise = upper / equations.compensation(design, "CCA") * 1e-6
    fall = lower / equations.compensation(design, "CCB") * 1e-6
    bench, _ = bench_run
    print(f"slew without the detectors at tt_27: hand {rise:.4f} V/us rising and {fall:.4f} V/us falling, "
          f"bench {bench['slew_rise_unboosted']} and {bench['slew_fall_unboosted']} V/us")
    assert float(bench["slew_rise_unboosted"]) == pytest.approx(rise, rel=0.30)
    assert float(bench["slew_fall_unboosted"]) == pytest.approx(fall, rel=0.30)


# STEP CONTROL OF THE BENCH
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
CASE_STOP = "6u"
FINE = "tran 5n 6u"


def seconds(text):
    found = re.fullmatch(r"(\d+\.?\d*(?:e[-+]?\d+)?)([fpnum]?)s?", text, re.I)
    if not found:
        raise ValueError(f"cannot read the time '{text}'")
    return float(found.group(1)) * UNITS[found.group(2).lower()]


def bench_control(deck, stop=CASE_STOP):
    """The deck's option lines and its tran line, ending at stop with the deck's step and step limit."""
    lines = deck.splitlines()
    options = ["option " + x.split(None, 1)[1] for x in lines if re.match(r"\s*\.?options?\s+\S", x, re.I)]
    trans = [x.split() for x in lines if re.match(r"\s*\.?tran\s", x, re.I)]
    if len(trans) != 1:
        raise ValueError(f"the deck has {len(trans)} tran lines, one expected")
    fields = trans[0][1:]
    if not 2 <= len(fields) <= 4:
        raise ValueError(f"cannot read the line '{' '.join(trans[0])}'")
    # The step and the limit keep the deck's own spelling. Written as 2e-08 and 2e-07 in place of 20n
    # and 200n, they moved the case's slew by 0.01 %. Without a limit ngspice takes the step, or a
    # fiftieth of the run where that is shorter.
    step, end = seconds(fields[0]), seconds(fields[1])
    start = seconds(fields[2]) if len(fields) > 2 else 0.0
    if len(fields) > 3 and seconds(fields[3]) > 0:
        limit = fields[3]
    elif step < (end - start) / 50:
        limit = fields[0]
    else:
        limit = f"{(end - start) / 50:g}"
    return "\n".join(options + [f"tran {fields[0]} {stop} 0 {limit}"])


def within(value, reference, share):
    return abs(value - reference) <= share * abs(reference)


def test_the_bench_control_keeps_its_options_step_and_limit():
    deck = "V1 a 0 1\n.control\noption trtol=1\ntran 20n 220u 0 200n\nmeas tran x find v(a) at=1u\n.endc\n"
    assert bench_control(deck) == "option trtol=1\ntran 20n 6u 0 200n"


def test_the_bench_control_without_a_limit_takes_ngspice_default():
    assert bench_control("tran 20n 220u\n") == "tran 20n 6u 0 20n"
    assert bench_control(".options reltol=1e-4\ntran 10u 220u\n") == "option reltol=1e-4\ntran 10u 6u 0 4.4e-06"
    assert bench_control("tran 20n 220u 0 0\n") == "tran 20n 6u 0 20n"


@pytest.mark.parametrize("deck, message", [
    ("option trtol=1\n", "the deck has 0 tran lines"),
    ("tran 20n 220u\ntran 5n 220u\n", "the deck has 2 tran lines"),
    ("tran 20n 220u 0 200n uic\n", "cannot read the line 'tran 20n 220u 0 200n uic'"),
    ("tran 20x 220u\n", "cannot read the time '20x'"),
    ("tran 20n 220u 0 200meg\n", "cannot read the time '200meg'"),
    ("tran 20n\n", "cannot read the line 'tran 20n'"),
])
def test_a_garbled_bench_control_fails(deck, message):
    with pytest.raises(ValueError, match=message):
        bench_control(deck)


@pytest.mark.parametrize("value, inside", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_within_one_percent_just_inside_and_past(value, inside):
    assert within(value, 1.0, 0.01) is inside


def run_case(folder, run, control):
    """slew_fall of tests/cases/slewgain/boosted_fall.sp on the run's header and netlist."""
    # The case reads signoff's .spiceinit as the bench does, so it runs in signoff's HSPICE mode.
    source = run / "spec/slewgain/tt_27"
    init = run / "spice/.spiceinit"
    for path in (source / "header.spice", source / "cells.spice", init):
        if not path.is_file():
            pytest.fail(f"the run of the bench left no {path}")
    folder.mkdir()
    shutil.copy(source / "header.spice", folder / "header.spice")
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    deck = (CASES / "boosted_fall.sp").read_text()
    assert deck.count("@CONTROL@") == 1
    (folder / "case.sp").write_text(deck.replace("@CONTROL@", control))
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(init.parent)}
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    fatal = ngspice_log.failed_line(log)
    assert done.returncode == 0 and not fatal, log[-2000:]
    return slewgain.read_figures(log, ["slew_fall"])["slew_fall"]


def test_the_bench_steps_read_the_boosted_fall_as_steps_of_5_ns(bench_run, tmp_path):
    # benches/slewgain.sp takes trtol=1 with steps of at most 200 ns. The case runs the boosted cell's
    # falling step under the bench's own option and tran lines and again with steps of 5 ns at the
    # default trtol of 7. The falling edge is the faster of the two, so it needs the finest steps.
    if not shutil.which("ngspice"):
        pytest.fail("ngspice not found")
    bench, run = bench_run
    control = bench_control((ROOT / "benches/slewgain.sp").read_text())
    coarse = run_case(tmp_path / "bench", run, control)
    fine = run_case(tmp_path / "fine", run, FINE)
    lines = control.replace("\n", "; ")
    print(f"boosted fall at tt_27: {coarse:.5g} V/us with the bench's '{lines}', {fine:.5g} V/us with '{FINE}', "
          f"{100 * (coarse / fine - 1):+.2f} %, the bench itself {bench['slew_fall_boosted']} V/us")
    assert within(coarse, fine, 0.01)
    # The case starts from the operating point at 1.6 V, and the bench after its hold there. The two
    # stay within 1 % while the case keeps the bench's cell, supplies and levels.
    assert within(coarse, float(bench["slew_fall_boosted"]), 0.01)
