import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUN = "tests/cases/run"
DECK = "tests/cases/schematic/boost_step.sp"
NETLIST = "designs/buffer_50p/buffer_50p.spice"
PATCH = ROOT / "tests/faults/m8b_drain_open.patch"
# The typical corner and the worst corner of the falling edge in the step bench (doc/benches.md).
CORNERS = {"tt_27": ("tt", "27"), "sf_m40": ("sf", "-40")}
CLEAN_CORNER = "sf_m40"
LINE = re.compile(r"^(\w+) = (\S+)")
BOOST_MIN = 10
SLEW_MIN = 2


def run_case(job):
    label, netlist, corner = job
    process, temp = CORNERS[corner]
    command = [RUN, DECK, process, temp, f"NETLIST={netlist}", "CELL=buffer_50p"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        pytest.fail(f"{' '.join(command)} failed:\n{done.stderr[-2000:]}")
    return (label, corner), {m.group(1): float(m.group(2)) for m in map(LINE.match, done.stdout.splitlines()) if m}


# PATCHED COPY
@pytest.fixture(scope="module")
def patched():
    # The case deck includes its netlist from the project root, so the copy lives under build/.
    parent = ROOT / "build" / "cases"
    parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=parent, prefix="m8b_open.") as folder:
        copy = Path(folder) / NETLIST
        copy.parent.mkdir(parents=True)
        shutil.copy(ROOT / NETLIST, copy)
        with PATCH.open() as patch:
            done = subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=patch, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        yield copy.relative_to(ROOT).as_posix()


# SIMULATIONS
@pytest.fixture(scope="module")
def figures(patched):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    jobs = [("patched", patched, corner) for corner in CORNERS] + [("clean", NETLIST, CLEAN_CORNER)]
    # Under taskset the process may use fewer cores than os.cpu_count() gives.
    with ThreadPoolExecutor(min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        found = dict(pool.map(run_case, jobs))
    for (label, corner), values in found.items():
        below = "below" if values["slew_fall"] < SLEW_MIN else "not below"
        print(f"{label:<8} {corner:<7} slew_fall {values['slew_fall']:.3g} V/us ({below} {SLEW_MIN})"
              f"  boost_fall {values['boost_fall']:.3g}"
              f"  VDD pin {values['vdd_rest_ua']:.3g} uA at rest, {values['vdd_peak_ua']:.4g} uA at peak")
    return found


# THE PATCH
def test_patch_moves_every_drain_of_m8b(patched):
    devices = [x.split() for x in (ROOT / patched).read_text().splitlines() if re.match(r"XM8b[rf]_\d+ ", x)]
    clean = [x for x in (ROOT / NETLIST).read_text().splitlines() if re.match(r"XM8b[rf]_\d+ ", x)]
    assert devices and len(devices) == len(clean)
    assert {x[1] for x in devices} == {"M8B_OPEN_DRAIN"}
    assert "M8B_OPEN_DRAIN" not in (ROOT / NETLIST).read_text()


# THE FALLING EDGE
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_boost_fall_drops_below_its_row_with_the_drain_open(figures, corner):
    assert figures[("patched", corner)]["boost_fall"] < BOOST_MIN


def test_clean_netlist_meets_the_row(figures):
    # Without this the case would catch nothing that the clean design does not also fail.
    assert figures[("clean", CLEAN_CORNER)]["boost_fall"] >= BOOST_MIN
