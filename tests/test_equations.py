import csv
import dataclasses
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tahsize import corners, devices, equations, netlist, sizing, spec

ROOT = Path(__file__).resolve().parent.parent
NETLIST = "designs/buffer_50p/buffer_50p.spice"
DECK = "tests/cases/topology/operating_point.sp"
RESULTS = ROOT / "study/design/buffer_50p/results.csv"
# The typical corner and one extreme, each simulated once.
CORNERS = {"tt_27": ("tt", 27), "ff_85": ("ff", 85)}
LEVELS = (equations.UPPER_REST_V, equations.LOWER_REST_V, 1.65, 0.15)
LINE = re.compile(r"^(\w+) = (\S+)")


@pytest.fixture(scope="module")
def design():
    return sizing.load(ROOT / "designs/buffer_50p/sizing.toml")


@pytest.fixture(scope="module")
def target():
    return spec.load(ROOT / "specs/buffer_50p.toml")


@pytest.fixture(scope="module", params=sorted(CORNERS))
def corner(request):
    return request.param


@pytest.fixture(scope="module")
def table(corner):
    return devices.load(ROOT, corner)


# SIMULATIONS
def figures_of(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        pytest.fail(f"{' '.join(command)} failed:\n{done.stderr[-2000:]}")
    return {m.group(1): float(m.group(2)) for m in map(LINE.match, done.stdout.splitlines()) if m}


def _operating_point(job):
    corner, vin = job
    process, temp = CORNERS[corner]
    return job, figures_of(["tests/cases/run", DECK, process, str(temp), f"NETLIST={NETLIST}", "CELL=buffer_50p",
                            f"VIN={vin:g}", "SCALE=1"])


@pytest.fixture(scope="module")
def simulated():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    jobs = [(corner, vin) for corner in CORNERS for vin in LEVELS]
    # Under taskset the process may use fewer cores than os.cpu_count() gives.
    with ThreadPoolExecutor(min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        return dict(pool.map(_operating_point, jobs))


@pytest.fixture(scope="module")
def cases():
    """Figures of `tahsize cases buffer_50p`, by figure and corner."""
    with RESULTS.open() as handle:
        return {row["figure"]: {k: float(v) for k, v in row.items() if k not in ("candidate", "figure")}
                for row in csv.DictReader(handle)}


def fingers(design, name):
    device = design.device(name)
    return device.units * device.fingers


def compare(name, equation, simulation, tolerance):
    ratio = equation / simulation
    print(f"{name:<28} equation {equation:.4g} simulation {simulation:.4g} ratio {ratio:.3f}")
    assert abs(ratio - 1) <= tolerance, f"{name}: equation {equation:.4g}, simulation {simulation:.4g}"


# TAILS AND DETECTORS
def test_rest_tails(design, target, table, corner, simulated):
    upper, lower = equations.tails(table, design, target)
    compare(f"{corner} I(M5a)", upper, simulated[corner, equations.UPPER_REST_V]["id_m5a"], 0.10)
    compare(f"{corner} I(M5b)", lower, simulated[corner, equations.LOWER_REST_V]["id_m5b"], 0.10)


def test_detector_ratio_bounds_the_simulated_one(design, target, table, corner, simulated):
    # At rest the boost devices sit far below the tables, so the equation gives an upper bound.
    upper_k, lower_k = equations.detector_ratio(table, design, target)
    at_upper = simulated[corner, equations.UPPER_REST_V]
    at_lower = simulated[corner, equations.LOWER_REST_V]
    simulated_upper = (at_upper["id_m7ar"] * fingers(design, "M7ar") + at_upper["id_m7af"] * fingers(design, "M7af")) \
        / (at_upper["id_m4a"] * fingers(design, "M4a"))
    simulated_lower = (at_lower["id_m7br"] * fingers(design, "M7br") + at_lower["id_m7bf"] * fingers(design, "M7bf")) \
        / (at_lower["id_m4b"] * fingers(design, "M4b"))
    print(f"{corner} k upper {upper_k:.3g} over {simulated_upper:.3g}, lower {lower_k:.3g} over {simulated_lower:.3g}")
    assert simulated_upper <= upper_k < 0.01
    assert simulated_lower <= lower_k < 0.01


def test_k_just_below_two_passes_and_two_fails():
    at_rest = equations.Rest(1.2, 1.0, {}, {"M5a": 1e-7, "M5b": 2e-7}, True, True)
    # Itail = I5 / (1 - k / 2), 2000 times I5 at k = 1.999.
    upper, lower = equations.tails_from(at_rest, at_rest, 1.999, 0.5)
    assert math.isfinite(upper) and upper == pytest.approx(2e-4)
    assert lower == pytest.approx(2e-7 / 0.75)
    upper, lower = equations.tails_from(at_rest, at_rest, 0.5, 1.999)
    assert math.isfinite(lower) and lower == pytest.approx(4e-4)
    assert upper == pytest.approx(1e-7 / 0.75)
    for k in (2.0, 2.001, 3.0):
        with pytest.raises(equations.EquationError, match="not below 2"):
            equations.tails_from(at_rest, at_rest, k, 0.5)
        with pytest.raises(equations.EquationError, match="not below 2"):
            equations.tails_from(at_rest, at_rest, 0.5, k)
    assert equations.tails_from(at_rest, at_rest, 1.0, 0.0) == pytest.approx((2e-7, 2e-7))
    assert equations.tails_from(at_rest, at_rest, 0.0, 1.0) == pytest.approx((1e-7, 4e-7))


# HEADROOM
def test_headroom(design, target, table, corner, simulated, cases):
    margins = equations.headroom(table, design, target)
    ut4 = 4 * equations.thermal_voltage(table.temp)
    top = simulated[corner, 1.65]
    bottom = simulated[corner, 0.15]
    found = {
        "upper pair at 1.65 V": (margins.upper_pair, top["v_a"] - top["v_ta"] - ut4),
        "lower pair at 0.15 V": (margins.lower_pair, bottom["v_tb"] - bottom["v_e"] - ut4),
        "upper loads at 1.65 V": (margins.loads, target.vdd_v - top["v_a"] - ut4),
        "MCN over the sweep": (margins.control, cases["rest@0:mcn_vds_min_mv"][corner] / 1000 - ut4),
    }
    for name, (equation, simulation) in found.items():
        print(f"{corner} {name}: equation {equation * 1000:.1f} mV, simulation {simulation * 1000:.1f} mV")
        assert abs(equation - simulation) <= 0.02, name


# OUTPUT STAGE
def test_output_rest_current(design, target, table, corner, simulated):
    at_rest = equations.rest(table, design, target, equations.UPPER_REST_V, both=False)
    simulation = simulated[corner, equations.UPPER_REST_V]["id_mn"] * fingers(design, "MN")
    compare(f"{corner} I(MN)", at_rest.currents["MN"], simulation, 0.10)


def test_imbalance_into_gp_lowers_the_output_current(design, target, table):
    at_rest = equations.rest(table, design, target, equations.UPPER_REST_V, both=False)
    more = equations.output_shift(table, design, target, equations.UPPER_REST_V, 0.1 * at_rest.currents["MSA"])
    less = equations.output_shift(table, design, target, equations.UPPER_REST_V, -0.1 * at_rest.currents["MSA"])
    # More current in MCN lowers B and with it MN's current.
    assert more < 0 < less
    assert equations.output_shift(table, design, target, equations.UPPER_REST_V, 0.0) == pytest.approx(0, abs=1e-6)


# SLEW AND QUIESCENT CURRENT
def test_rising_slew(design, target, table, corner, cases):
    compare(f"{corner} rising slew V/us", equations.slew(table, design, target).rise,
            cases["full_step@0:slew_rise"][corner], 0.25)


def test_quiescent_current_at_the_ends_of_the_bias_range(design, target, table, corner, cases):
    for scale, name in ((target.bias_scale_min, "s078"), (1.0, "s100"), (target.bias_scale_max, "s119")):
        compare(f"{corner} supply uA at {scale:g}", equations.quiescent(table, design, target, scale),
                cases[f"sweep@0:iq_max_{name}"][corner], 0.10)


# PHASE MARGIN AGAINST THE OVERSHOOT
def test_phase_margin_against_the_overshoot(design, target, table, corner, cases):
    # The equation has the two poles and the zero of the plan, not the fold's mirror poles, and
    # reads a few degrees high here. tests/test_loopgain.py lists where it misses by more.
    equation = equations.loop(table, design, target, 0.65).phase_margin
    simulation = phase_margin_of_overshoot(cases["small_signal@0:overshoot_065_pct"][corner])
    print(f"{corner} phase margin at 0.65 V, equation {equation:.1f}, from the overshoot {simulation:.1f}")
    assert equation == pytest.approx(simulation, abs=8)


# FOLLOWER ERROR AT THE ENDS OF THE RANGE
# The study's sweep at the bias scale 1.00 gives OUT - IN at 0.15 and 1.65 V on the schematic.
def test_single_pair_error(design, target, table, corner, cases):
    compare(f"{corner} error at 0.15 V", equations.single_pair_error(table, design, target, 0.15),
            cases["sweep@0:err_low_s100"][corner] * 1e-3, 0.35)
    compare(f"{corner} error at 1.65 V", equations.single_pair_error(table, design, target, 1.65),
            cases["sweep@0:err_high_s100"][corner] * 1e-3, 0.15)


def test_single_pair_error_needs_one_pair(design, target, table):
    with pytest.raises(equations.EquationError, match="both pairs conduct"):
        equations.single_pair_error(table, design, target, 0.65)


# LISTED MISSES
# These equations are off from simulation by more than a factor that a test could gate. Each
# case asserts the miss as it stands, so an equation that is mended fails here and moves up.
def phase_margin_of_overshoot(overshoot_pct):
    # A second-order loop's damping from its step overshoot, and the phase margin of that damping.
    logarithm = math.log(overshoot_pct / 100)
    damping = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def test_listed_miss_falling_slew(design, target, table, corner, cases):
    # The equation charges CCB with the whole boosted lower tail, and the simulated edge is slower.
    ratio = equations.slew(table, design, target).fall / cases["full_step@0:slew_fall"][corner]
    print(f"{corner} falling slew, equation over simulation {ratio:.2f}")
    assert ratio > 1.4


def test_listed_miss_rising_path_at_rest(design, target, table, corner, simulated):
    # The table's drain voltages are too coarse for the copy error of MRP1 against MRP2.
    at = simulated[corner, equations.UPPER_REST_V]
    share = 100 * abs(at["id_mrp1"] * fingers(design, "MRP1") - at["id_mrp2"] * fingers(design, "MRP2")) / (
        at["id_mcn"] * fingers(design, "MCN"))
    ratio = equations.rising_share(table, design, target) / share
    print(f"{corner} rising path at rest, equation over simulation {ratio:.2f}")
    assert ratio < 0.5


def test_listed_miss_single_pair_error_at_fs_85(design, target, cases):
    # At fs_85 the simulated error at 0.15 V is 2.5 times smaller than the equation's.
    table = devices.load(ROOT, "fs_85")
    ratio = equations.single_pair_error(table, design, target, 0.15) / (cases["sweep@0:err_low_s100"]["fs_85"] * 1e-3)
    print(f"fs_85 error at 0.15 V, equation over simulation {ratio:.2f}")
    assert ratio > 2


# SHORT CASES
def test_thermal_voltage():
    assert equations.thermal_voltage(27.0) == pytest.approx(0.025865, abs=1e-6)
    assert equations.thermal_voltage(-273.14) == pytest.approx(1.380649e-23 * 0.01 / 1.602176634e-19)
    for value in (-273.15, math.inf, math.nan, True):
        with pytest.raises(equations.EquationError):
            equations.thermal_voltage(value)


def test_overshoot_to_phase_margin():
    # 16 % overshoot is a damping of 0.50 and about 52 degrees.
    assert phase_margin_of_overshoot(16.3) == pytest.approx(51.8, abs=0.3)
    assert phase_margin_of_overshoot(5) > phase_margin_of_overshoot(20)


def test_capacitors_by_name(design):
    assert equations.compensation(design, "CCA") == pytest.approx(2 * 22.2 ** 2 * 2e-15)
    assert equations.compensation(design) == pytest.approx(2 * equations.compensation(design, "CCB"))
    with pytest.raises(equations.EquationError, match="CCX"):
        equations.compensation(design, "CCX")


def test_pair_starved_at_its_end_fails(design, target, table):
    with pytest.raises(equations.EquationError, match="PMOS pair is starved"):
        equations.rest(table, design, target, 1.65)
    with pytest.raises(equations.EquationError, match="NMOS pair is starved"):
        equations.rest(table, design, target, 0.15)
    assert not equations.rest(table, design, target, 1.65, both=False).lower


def test_missing_corner_fails():
    with pytest.raises(devices.DeviceError, match="nocorner"):
        devices.load(ROOT, "nocorner")
    tables = {p.stem for p in (ROOT / "data/devices").glob("*.csv")}
    for target in (ROOT / "specs").glob("*.toml"):
        assert set(corners.of_specification(ROOT, target.stem).corners) == tables, target


def test_comparator_thresholds(design, target, table):
    # By W/L the upper comparators hold at a ratio of 4 and the lower at 2, so each trips between
    # n Ut ln 1.5 and n Ut ln 8 with n from 1 to 2. A swapped pair of copies gives a ratio below 1.
    ut = equations.thermal_voltage(table.temp)
    found = equations.thresholds(table, design, target)
    assert set(found) == {"M7ar", "M7af", "M7br", "M7bf"}
    for name, value in found.items():
        assert 1.0 * ut * math.log(1.5) < value < 2.0 * ut * math.log(8), name


# OFFSET
# Seeds 1 to 24 at tt_27, drawn in turn in one ngspice process.
SEEDS = range(1, 25)
SAMPLES_DECK = "tests/cases/equations/offset_samples.sp"


@pytest.fixture(scope="module")
def samples():
    found = figures_of(["tests/cases/run", SAMPLES_DECK, "tt", "27", f"NETLIST={NETLIST}", "CELL=buffer_50p"])
    figures = ("err_020_mv", "err_090_mv", "err_160_mv")
    return [{figure: found[f"{figure}_{seed}"] for figure in figures} for seed in SEEDS]


def test_offset_sigma_against_monte_carlo(design, target, samples):
    table = devices.load(ROOT, "tt_27")
    slopes = equations.mismatch_slopes(os.environ["PDK_ROOT"])
    for vin, figure in ((0.2, "err_020_mv"), (0.9, "err_090_mv"), (1.6, "err_160_mv")):
        values = [sample[figure] for sample in samples]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) / 1000
        compare(f"tt_27 offset sigma at {vin:g} V", equations.offset_sigma(table, design, target, vin, slopes),
                sigma, 0.30)


def test_mismatch_slopes_of_the_kit_and_a_garbled_one(tmp_path):
    slopes = equations.mismatch_slopes(os.environ["PDK_ROOT"])
    assert slopes == {"nfet": pytest.approx(3.356e-3), "pfet": pytest.approx(5.856e-3)}
    folder = tmp_path / "sky130A/libs.ref/sky130_fd_pr/spice"
    folder.mkdir(parents=True)
    for kind, value in (("nfet", "3.356e-03"), ("pfet", "abc")):
        (folder / f"sky130_fd_pr__{kind}_01v8__mismatch.corner.spice").write_text(
            f".param sky130_fd_pr__{kind}_01v8__vth0_slope={value}\n")
    with pytest.raises(equations.EquationError, match="not a number"):
        equations.mismatch_slopes(tmp_path)
    (folder / "sky130_fd_pr__pfet_01v8__mismatch.corner.spice").unlink()
    with pytest.raises(equations.EquationError, match="cannot read"):
        equations.mismatch_slopes(tmp_path / "nokit")


def test_threshold_sigma_by_hand(design):
    # M1a is four fingers of 4 by 1 um, 16 um2, so 3.356 mV um over 4 um.
    assert equations.threshold_sigma(design.device("M1a"), {"nfet": 3.356e-3}) == pytest.approx(0.839e-3)


# SHORT DEVICES (REVIEW R1)
def test_short_copy_at_its_own_drain_voltage(design, corner, table):
    # A pfet copy of L = 0.15 um at 1.35 V from a diode at its own VSG, where W/L says 100 nA.
    process, temp = CORNERS[corner]
    done = subprocess.run(["tests/cases/run", "tests/cases/models/short_copy.sp", process, str(temp)], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr[-2000:]
    simulated = {m.group(1): float(m.group(2)) for m in map(LINE.match, done.stdout.splitlines()) if m}
    short = dataclasses.replace(design.device("M8ar"), w=4.0, l=0.15, fingers=1, units=1)
    vsg = equations.diode(table, short, 100e-9)
    assert vsg == pytest.approx(simulated["diode_vsg"], abs=0.005)
    compare(f"{corner} short copy nA", equations.current(table, short, vsg, 1.35) * 1e9, simulated["copy_na"], 0.10)
    assert simulated["copy_na"] > 3 * 100


def test_output_rest_current_at_short_lengths(design, target):
    # MN, MCN and the replicas MRC and MRN at L = 0.15 um, at ff_85.
    changed = {name: {"w": 4.0, "l": 0.15} for name in ("MN", "MCN", "MRC", "MRN")}
    variant = dataclasses.replace(design, devices=tuple(
        dataclasses.replace(d, **changed[d.name]) if d.name in changed else d for d in design.devices))
    path = ROOT / "build/cases/short_output.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.subcircuit(variant, "tests/test_equations.py"))
    command = ["tests/cases/run", DECK, "ff", "85", "NETLIST=build/cases/short_output.spice", "CELL=buffer_50p",
               f"VIN={equations.UPPER_REST_V:g}", "SCALE=1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr[-2000:]
    simulated = {m.group(1): float(m.group(2)) for m in map(LINE.match, done.stdout.splitlines()) if m}
    at_rest = equations.rest(devices.load(ROOT, "ff_85"), variant, target, equations.UPPER_REST_V, both=False)
    compare("ff_85 I(MN) at L = 0.15 um", at_rest.currents["MN"], simulated["id_mn"] * fingers(variant, "MN"), 0.15)
