import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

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


def corner(tmp_path, path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt buffer_50p VDD VSS IN OUT IBN IBP\n.ends\n")
    return {"PATH": str(path), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8", "SIGNOFF_CLOAD": "50p",
            "PDK_ROOT": os.environ.get("PDK_ROOT", "/nonexistent")}


def test_missing_ngspice_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    done = bench(environment=corner(tmp_path, empty))
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.strip() == "mismatch: ngspice is missing"


def test_ngspice_that_prints_nothing_fails(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nexit 0\n")
    (fake / "ngspice").chmod(0o755)
    done = bench(environment=corner(tmp_path, fake))
    assert done.returncode != 0 and done.stdout == ""
    assert "no ngspice output" in done.stderr
    # The deck reads the corner's mismatch section of the kit and the cell, in place of signoff's header.
    deck = (tmp_path / "mismatch.sp").read_text()
    assert re.search(r"^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice tt_mm$", deck, re.MULTILINE)
    assert f".include {tmp_path / 'cells.spice'}" in deck


# THE BENCH AT THE TYPICAL CORNER
def test_bench_draws_forty_different_samples_at_tt_27():
    # About two minutes, on the extracted netlist, so the layout must be built first.
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    done = subprocess.run(["signoff", "sim", CONFIG, "mismatch", "--corner", "tt_27"], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    # signoff sim ends with 1 when a row is missed, and the low offset row is, at 0.2 V.
    assert done.returncode in (0, 1), done.stdout[-2000:] + done.stderr[-2000:]
    line = re.search(r"^mismatch tt_27: (.*)$", done.stdout, re.MULTILINE)
    assert line, done.stdout[-2000:]
    found = {name: float(value) for name, value in re.findall(r"(\w+)=([^,\s]+)", line.group(1))}
    assert sorted(found) == ["iq_ua", "vos_high_mv", "vos_low_mv"]
    assert found["vos_low_mv"] < 0 < found["vos_high_mv"]
    folder = ROOT / "build/signoff/buffer_50p.sim.mismatch/spec/mismatch/tt_27"
    rows = list(csv.DictReader((folder / "samples.csv").open()))
    assert [int(row["seed"]) for row in rows] == list(range(1, 41))
    for name in ["iq_sweep_ua", "iq_1v65_ua", "vos_0v2_mv", "vos_0v9_mv", "vos_1v6_mv"]:
        assert len({float(row[name]) for row in rows}) == 40, name
    largest = max(float(row[name]) for row in rows for name in ["iq_sweep_ua", "iq_1v65_ua"])
    assert largest == pytest.approx(found["iq_ua"], rel=1e-4)
