import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tahsize import equations, netlist, sizing, spec

ROOT = Path(__file__).resolve().parent.parent
# The equations describe the first slice, so they are checked against its hand sizing
# until the equations of revision 2 replace them.
SIZING = "tests/cases/hand_sizing.toml"
SPEC = "specs/buffer_50p.toml"
TEMP_C = 27.0
# Both pairs conduct only between about 0.62 and 0.72 V at tt_27, so the tails are
# compared inside that overlap. At 0.9 V the PMOS pair is starved and M5b sits in triode.
INPUT_V = 0.65

# At tt_27 the tails land at 0.90 (M5a), 0.96 (M5b) and 1.02 (M10a) of their W/L ratios.
# 25 % still catches a factor of 2 and leaves room for the Vds mismatch of the mirrors.
CURRENT_TOLERANCE = 0.25
# M1a sits at the edge of moderate inversion, where gm/Id falls about 23 % below
# 1 / (n Ut) with n = 1.3. A factor of 2 still fails at 35 %.
GM_TOLERANCE = 0.35

NODES = ("vdd", "in", "out", "x1.a", "x1.c", "x1.g", "x1.ta", "x1.da",
         "x1.b", "x1.d", "x1.tb", "x1.db", "ibn", "ibp")
MEASURED = ("M5a", "M5b", "M10a", "M1a", "MP", "MN", "M8a", "M8b", "M7a", "M7b")
LINE = re.compile(r"^(\S+) = (\S+)$")


# OPERATING POINT
def instance(device, finger, parameter):
    return f"@m.x1.x{device.name.lower()}_{finger}.m{device.model}[{parameter}]"


def deck(design, target, subcircuit):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    prints = [f"print v({node})" for node in NODES] + ["print i(vdd)"]
    for name in MEASURED:
        device = design.device(name)
        for finger in range(1, device.units * device.fingers + 1):
            for parameter in ("id", "gm", "vds", "vdsat"):
                prints.append(f"print {instance(device, finger, parameter)}")
    return "\n".join([
        f"* {design.name} in unity gain at tt_27",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".include {subcircuit}",
        f".temp {TEMP_C:g}",
        f"VDD vdd 0 {target.vdd_v:g}",
        f"VIN in 0 {INPUT_V:g}",
        f"IBN vdd ibn {target.ibn_ua:g}u",
        f"IBP ibp 0 {target.ibp_ua:g}u",
        f"CL out 0 {target.load_pf:g}p",
        f"X1 vdd 0 in out ibn ibp {design.name}",
        ".control",
        "set num_threads=1",
        "op",
        *prints,
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def target():
    return spec.load(ROOT / SPEC)


@pytest.fixture(scope="module")
def design():
    return sizing.load(ROOT / SIZING)


@pytest.fixture(scope="module")
def point(design, target, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("operating_point")
    subcircuit = netlist.write(design, SIZING, folder)
    path = folder / "point.spice"
    path.write_text(deck(design, target, subcircuit))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                         text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    values = {}
    for line in run.stdout.splitlines():
        found = LINE.match(line.strip())
        if found:
            try:
                values[found.group(1).lower()] = float(found.group(2))
            except ValueError:
                pass
    if run.returncode != 0 or not values:
        pytest.fail(f"ngspice gave return code {run.returncode} and {len(values)} values\n"
                    f"{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return values


def read(point, key):
    if key not in point:
        pytest.fail(f"ngspice printed no value for {key}")
    value = point[key]
    if not math.isfinite(value):
        pytest.fail(f"ngspice printed {value} for {key}")
    return value


def voltage(point, node):
    return read(point, f"v({node})")


def summed(point, device, parameter):
    # Sign of the drain current follows the model's kind.
    return sum(abs(read(point, instance(device, finger, parameter)))
               for finger in range(1, device.units * device.fingers + 1)) * 1e6


def compare(name, equation, simulated, tolerance):
    ratio = simulated / equation
    print(f"{name:<22} {equation:>10.4g} {simulated:>10.4g} {ratio:>7.3f}")
    assert abs(ratio - 1) <= tolerance, (
        f"{name}: equation {equation:.4g}, simulation {simulated:.4g}, ratio {ratio:.3f}")


# TAIL AND LEVEL SHIFT CURRENTS
@pytest.mark.parametrize("name, field", [("M5a", "i5a"), ("M5b", "i5b"), ("M10a", "i10a")])
def test_tail_current(point, design, target, name, field):
    tails = equations.tail_currents(design, target.ibn_ua, target.ibp_ua)
    device = design.device(name)
    simulated = summed(point, device, "id")
    vds = abs(read(point, instance(device, 1, "vds")))
    vdsat = abs(read(point, instance(device, 1, "vdsat")))
    print(f"{name} vds {vds:.3f} V, vdsat {vdsat:.3f} V")
    compare(f"I({name}) uA", getattr(tails, field), simulated, CURRENT_TOLERANCE)


# SUPPLY CURRENT
def test_supply_current(point, design, target):
    # IBN hangs from VDD and MBP sources IBP from VDD, so both sit inside VDD's current.
    # The detector tails M7a and M7b carry four times the M8 currents, also from VDD.
    static = equations.static_supply_current(design, target.ibn_ua, target.ibp_ua)
    rest = {name: summed(point, design.device(name), "id")
            for name in ("MP", "M8a", "M8b", "M7a", "M7b")}
    for name, current in rest.items():
        print(f"I({name}) = {current:.4g} uA")
    simulated = -read(point, "i(vdd)") * 1e6
    compare("I(VDD) uA", static + sum(rest.values()), simulated, CURRENT_TOLERANCE)


# INPUT PAIR TRANSCONDUCTANCE
def test_input_pair_gm(point, design, target):
    tails = equations.tail_currents(design, target.ibn_ua, target.ibp_ua)
    equation = equations.weak_inversion_gm(tails.i5a / 2, equations.N_WEAK, TEMP_C)
    simulated = summed(point, design.device("M1a"), "gm")
    compare("gm(M1a) uS", equation, simulated, GM_TOLERANCE)


# HEADROOM
def test_headroom_at_operating_point(point, target):
    vdd = voltage(point, "vdd")
    upper = equations.headroom_margin_upper(
        vsd4a=vdd - voltage(point, "x1.c"),
        vgs1a=voltage(point, "in") - voltage(point, "x1.ta"),
        vin_max=target.input_max_v, vdd=vdd, temp_c=TEMP_C)
    lower = equations.headroom_margin_lower(
        vds4b=voltage(point, "x1.d"),
        vsg1b=voltage(point, "x1.tb") - voltage(point, "in"),
        vin_min=target.input_min_v, temp_c=TEMP_C)
    print(f"headroom margin upper {upper:.3f} V, lower {lower:.3f} V")
    # The hand sizing at IN = 0.65 V and tt_27 gave 0.178 V and 0.525 V.
    assert upper == pytest.approx(0.178, abs=0.01)
    assert lower == pytest.approx(0.525, abs=0.01)


def test_headroom_by_hand():
    # 4 Ut at 27 C is 103.46 mV.
    upper = equations.headroom_margin_upper(0.4, 0.6, 1.65, 1.8, 27.0)
    lower = equations.headroom_margin_lower(0.45, 0.9, 0.15, 27.0)
    assert upper == pytest.approx(1.8 - 0.4 - (1.65 - 0.6 + 0.10346), abs=1e-5)
    assert lower == pytest.approx(0.9 + 0.15 - 0.45 - 0.10346, abs=1e-5)
    assert upper == pytest.approx(0.24654, abs=1e-5)
    assert lower == pytest.approx(0.49654, abs=1e-5)


def test_headroom_rejects():
    with pytest.raises(ValueError):
        equations.headroom_margin_upper(math.nan, 0.6, 1.65, 1.8, 27.0)
    with pytest.raises(ValueError):
        equations.headroom_margin_upper(0.4, 0.6, 1.65, 0.0, 27.0)
    with pytest.raises(ValueError):
        equations.headroom_margin_lower(0.45, -0.9, 0.15, 27.0)


# SHORT CASES
def test_thermal_voltage():
    assert equations.thermal_voltage(27.0) == pytest.approx(0.025865, abs=1e-6)
    with pytest.raises(ValueError):
        equations.thermal_voltage(-273.15)
    with pytest.raises(ValueError):
        equations.thermal_voltage(math.inf)


def test_mirror_unequal_sizes():
    assert equations.mirror(0.5, 2.0 / 2.0, 4.0 / 2.0) == pytest.approx(1.0)
    assert equations.mirror(0.5, 4.0, 1.0) == pytest.approx(0.125)


def test_tail_currents_keep_each_half_on_its_own_bias(design):
    # IBN and IBP differ, and so do MBN (W/L 1) and MBP (W/L 2), so swapped halves fail.
    tails = equations.tail_currents(design, 0.4, 0.7)
    assert tails == pytest.approx((0.4 * 2.0 / 1.0, 0.7 * 4.0 / 2.0, 0.4 * 0.5 / 1.0))
    assert tails == pytest.approx((0.8, 1.4, 0.2))


def test_tail_currents_of_sizing(design, target):
    tails = equations.tail_currents(design, target.ibn_ua, target.ibp_ua)
    assert tails == pytest.approx((1.0, 1.0, 0.25))
    total = equations.static_supply_current(design, target.ibn_ua, target.ibp_ua)
    assert total == pytest.approx(3.25)


@pytest.mark.parametrize("current", [0.0, -1e-12])
def test_mirror_rejects_no_current(current):
    with pytest.raises(ValueError):
        equations.mirror(current, 1.0, 2.0)
    with pytest.raises(ValueError):
        equations.weak_inversion_gm(current, equations.N_WEAK, 27.0)


def test_just_past_zero_is_taken():
    assert equations.mirror(1e-12, 1.0, 2.0) == pytest.approx(2e-12)


@pytest.mark.parametrize("where", range(3))
def test_mirror_rejects_nan(where):
    values = [0.5, 1.0, 2.0]
    values[where] = math.nan
    with pytest.raises(ValueError):
        equations.mirror(*values)


def test_slope_factor_at_one_and_just_below():
    ut = equations.thermal_voltage(27.0)
    assert equations.weak_inversion_gm(0.5, 1.0, 27.0) == pytest.approx(0.5 / ut)
    with pytest.raises(ValueError, match="slope factor"):
        equations.weak_inversion_gm(0.5, 0.999, 27.0)


def test_temperature_just_above_absolute_zero():
    assert equations.thermal_voltage(-273.14) == pytest.approx(1.380649e-23 * 0.01 / 1.602176634e-19)
    with pytest.raises(ValueError, match="absolute zero"):
        equations.thermal_voltage(-273.15)


def test_input_range_ends_below_ground():
    assert math.isfinite(equations.headroom_margin_upper(0.4, 0.6, 0.0, 1.8, 27.0))
    assert math.isfinite(equations.headroom_margin_lower(0.45, 0.9, 0.0, 27.0))
    with pytest.raises(ValueError, match="vin_max"):
        equations.headroom_margin_upper(0.4, 0.6, -0.01, 1.8, 27.0)
    with pytest.raises(ValueError, match="vin_min"):
        equations.headroom_margin_lower(0.45, 0.9, -0.01, 27.0)


def test_weak_inversion_gm():
    ut = equations.thermal_voltage(27.0)
    assert equations.weak_inversion_gm(0.5, 1.3, 27.0) == pytest.approx(0.5 / (1.3 * ut))
    assert equations.weak_inversion_gm(0.5, 1.3, 27.0) == pytest.approx(14.87, abs=0.01)
    with pytest.raises(ValueError):
        equations.weak_inversion_gm(math.nan, 1.3, 27.0)
    with pytest.raises(ValueError):
        equations.weak_inversion_gm(0.5, 0.0, 27.0)


def test_tail_currents_reject(design):
    with pytest.raises(ValueError):
        equations.tail_currents(design, 0.0, 0.5)
    with pytest.raises(ValueError):
        equations.tail_currents(design, 0.5, math.nan)
