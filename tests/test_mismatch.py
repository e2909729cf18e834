import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import assert_recorded

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/mismatch.py"
CASES = ROOT / "tests/cases/mismatch"
CONFIG = "signoff/buffer_50p.toml"
# Values of one level spread by +a and -a over 40 samples have a sample sigma of a sqrt(40/39).
SPREAD = math.sqrt(40 / 39)


def bench(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=environment, stdin=subprocess.DEVNULL)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


# LEAST AND GREATEST
# In low_first the offsets at 0.2, 0.9 and 1.6 V are -3, 0 and 2 mV, each plus and minus 3, 1 and 2 mV,
# so the least mean - 3 sigma is at 0.2 V and the greatest mean + 3 sigma at 1.6 V. The largest current
# is in the sweep of sample 1. In low_last the levels at 0.2 and 1.6 V swap, and the largest current
# is at 1.65 V in sample 40.
@pytest.mark.parametrize("case", ["low_first.txt", "low_last.txt"])
def test_figures_are_the_least_and_greatest(case):
    done = bench("--log", str(CASES / case))
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    assert list(figures(done.stdout)) == ["iq_ua", "vos_low_mv", "vos_high_mv"]
    found = figures(done.stdout)
    assert found["iq_ua"] == 7.5
    assert found["vos_low_mv"] == pytest.approx(-3 - 9 * SPREAD, abs=1e-4)
    assert found["vos_high_mv"] == pytest.approx(2 + 6 * SPREAD, abs=1e-4)


# FAILURES
@pytest.mark.parametrize("case, reason", [
    ("repeated.txt", "not all different"),
    ("one_repeat.txt", "vos_0v9_mv are not all different"),
    ("missing_sample.txt", "sample 23 is missing"),
    ("missing_value.txt", "sample 23 lacks vos_1v6_mv"),
    ("garbled.txt", "unparsed line"),
    ("aborted.txt", "ngspice failed"),
    ("empty.txt", "no ngspice output"),
    ("absent.txt", "no ngspice output"),
])
def test_bad_output_fails_with_one_line(case, reason):
    done = bench("--log", str(CASES / case))
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and reason in done.stderr, done.stderr



# A failure line inside a run of samples fails it, whatever the rest of the log holds.
@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-04, timestep = 1.25e-19: trouble with node \"x1.gp\"",
    "Fatal: Ndep = -1 is not positive.",
    "tran simulation interrupted",
    "Errors in the deck",
])
def test_failure_line_among_the_samples_fails(tmp_path, line):
    lines = (CASES / "low_first.txt").read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    log = tmp_path / "failed.txt"
    log.write_text("".join(lines[:middle] + [line + "\n"] + lines[middle:]))
    done = bench("--log", str(log))
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.strip() == f"mismatch: ngspice failed: {line}"


def corner(tmp_path, path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt buffer_50p VDD VSS IN OUT IBN IBP\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    return {"PATH": str(path), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8", "SIGNOFF_CLOAD": "50p",
            "PDK_ROOT": os.environ.get("PDK_ROOT", "/nonexistent")}


def test_missing_ngspice_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    done = bench(environment=corner(tmp_path, empty))
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.strip() == "mismatch: ngspice is missing"


def fake_ngspice(tmp_path, start_output):
    """An ngspice that prints the case file for the start deck and nothing for the samples."""
    fake = tmp_path / "bin"
    fake.mkdir()
    script = "#!/bin/sh\n"
    if start_output:
        script += f'[ "$2" = start.sp ] && /bin/cat {CASES / start_output}\n'
    (fake / "ngspice").write_text(script + "exit 0\n")
    (fake / "ngspice").chmod(0o755)
    return fake


def test_ngspice_that_prints_nothing_fails(tmp_path):
    done = bench(environment=corner(tmp_path, fake_ngspice(tmp_path, None)))
    assert done.returncode != 0 and done.stdout == ""
    assert "no ngspice output" in done.stderr
    # The start deck reads signoff's header and the cell, and the samples' deck is not written yet.
    deck = (tmp_path / "start.sp").read_text()
    assert f".include {tmp_path / 'header.spice'}" in deck
    assert f".include {tmp_path / 'cells.spice'}" in deck
    assert re.search(r"^op$", deck, re.MULTILINE) and re.search(r"^print all$", deck, re.MULTILINE)
    assert not (tmp_path / "mismatch.sp").exists()


# NODESETS FROM THE START
def test_operating_point_gives_nodesets_to_the_samples(tmp_path):
    done = bench(environment=corner(tmp_path, fake_ngspice(tmp_path, "operating_point.op")))
    assert done.returncode != 0 and done.stdout == ""
    assert "no ngspice output" in done.stderr
    # Sources fix vdd and in, and device nodes and branch currents are no nodes of the circuit.
    assert (tmp_path / "nodesets.spice").read_text().splitlines() == [
        ".nodeset v(ibn)=6.6857455128e-01",
        ".nodeset v(ibp)=5.7825438123e-01",
        ".nodeset v(out)=1.9266807100e-01",
        ".nodeset v(x1.gc)=1.1006400000e+00",
        ".nodeset v(x1.out__label3xt31)=1.9266800000e-01",
    ]
    # The samples' deck reads the corner's mismatch section of the kit, the cell and the nodesets.
    deck = (tmp_path / "mismatch.sp").read_text()
    assert re.search(r"^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice tt_mm$", deck, re.MULTILINE)
    assert f".include {tmp_path / 'cells.spice'}" in deck
    assert re.search(r"^\.include nodesets\.spice$", deck, re.MULTILINE)


@pytest.mark.parametrize("case, reason", [
    ("garbled_operating_point.op", "unparsed operating point at line 9: x1.gc = 1.10064e+00,"),
    ("no_cell_operating_point.op", "the operating point names no node of buffer_50p"),
])
def test_bad_operating_point_fails(tmp_path, case, reason):
    done = bench(environment=corner(tmp_path, fake_ngspice(tmp_path, case)))
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.strip() == f"mismatch: {reason}"
    assert not (tmp_path / "mismatch.sp").exists()


# CASE FILES
def test_case_files_are_the_generator_output(tmp_path):
    done = subprocess.run([sys.executable, str(CASES / "logs.py"), str(tmp_path)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("*.txt"))
    for name in written:
        assert (CASES / name).read_bytes() == (tmp_path / name).read_bytes(), name
        # empty.txt alone has no generated-by line, as the generator says.
        if name != "empty.txt":
            first = (CASES / name).read_text().splitlines()[0]
            assert first == "* generated by tests/cases/mismatch/logs.py, not by ngspice", name


# A WHOLE RUN
# The logs of a whole run of signoff, which runs this bench at every corner anyway (tests/fixtures/mismatch).
FIXTURES = ROOT / "tests/fixtures/mismatch"
LEVELS = {"0.2": "vos_0v2_mv", "0.9": "vos_0v9_mv", "1.6": "vos_1v6_mv"}


def test_whole_run_at_tt_27_gives_the_figures_that_the_run_printed():
    done = bench("--log", str(FIXTURES / "tt_27.txt"))
    assert done.returncode == 0, done.stderr
    assert done.stdout == (FIXTURES / "tt_27_output.txt").read_text()


def test_offsets_agree_with_signoffs_offset_bench_at_tt_m40():
    # signoff's offset bench solves one operating point a sample at tt_m40, and its seeds draw the same
    # samples as this bench's. The bench reads 0.9 and 1.6 V at the end of a transient hold.
    assert_recorded(["benches/mismatch.py", "benches/mismatch.sp", "benches/ngspice_log.py", "benches/offset.sp"])
    import mismatch
    samples = mismatch.parse((FIXTURES / "tt_m40.txt").read_text())
    mismatch.check(samples)
    rows = list(csv.DictReader((FIXTURES / "offset_tt_m40.csv").open()))
    assert sorted((row["vin"], int(row["sample"])) for row in rows) == sorted(
        (vin, seed) for vin in LEVELS for seed in range(1, 41))
    for row in rows:
        own = samples[int(row["sample"])][LEVELS[row["vin"]]]
        assert own == pytest.approx(float(row["vos_mv"]), abs=0.1), row
    # The samples differ from each other by far more than the tolerance, so a shift of seeds shows.
    shifted = [abs(samples[seed % 40 + 1]["vos_0v2_mv"] - samples[seed]["vos_0v2_mv"]) for seed in range(1, 41)]
    assert max(shifted) > 1
