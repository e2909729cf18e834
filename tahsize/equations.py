import math
import re
from pathlib import Path
from typing import NamedTuple

from tahsize import devices

# Input levels of the stability figures, from the plan's section "Stability".
STABILITY_INPUTS = (0.2, 0.65, 0.7, 1.0, 1.6)
# Each half's rest figures are taken where it conducts at every corner. At ss_m40 and sf_m40
# the PMOS pair is starved already at 0.7 V, so no one level serves both.
UPPER_REST_V = 1.2
LOWER_REST_V = 0.4
# Levels over which the largest supply current at rest is taken.
QUIESCENT_INPUTS = (0.3, 0.5, 0.6, 0.7, 0.8, 0.9, 1.1, 1.3, 1.5)
# Fixed-point passes of the rest point. Twenty settle every node to well under 1 mV.
PASSES = 20
# Gate drive of MP and MN while they slew, VDD less 0.3 V, within the tables' sweep.
DRIVE_V = 1.5
# A tail with less than 0.1 V across it is taken as starved, and its pair as off.
LEAST_TAIL_V = 0.1


class EquationError(ValueError):
    pass


# THERMAL VOLTAGE
def thermal_voltage(temp_c):
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
        raise EquationError(f"temp_c must be a finite number, got {temp_c!r}")
    kelvin = temp_c + devices.ZERO_CELSIUS
    if kelvin <= 0:
        raise EquationError(f"temp_c {temp_c:g} is at or below absolute zero")
    return devices.BOLTZMANN * kelvin / devices.CHARGE


# ONE DEVICE FROM ITS TABLE
# Voltages are magnitudes, VSG and VSD for a pfet, and VSB is the bulk's reverse bias.
def _aspect(device):
    return device.width / device.l


def current(table, device, vgs, vds, vsb=0.0):
    return table.density(device.kind, device.w, device.l, vgs, vds, vsb) * _aspect(device)


def gate(table, device, amps, vds, vsb=0.0):
    return table.point(device.kind, device.w, device.l, amps / _aspect(device), vds, vsb).vgs


def point(table, device, amps, vds, vsb=0.0):
    return table.point(device.kind, device.w, device.l, amps / _aspect(device), vds, vsb)


def diode(table, device, amps, vsb=0.0):
    # A diode's drain sits at its gate.
    vgs = 0.5
    for _ in range(PASSES):
        vgs = gate(table, device, amps, vgs, vsb)
    return vgs


# REST POINT
class Rest(NamedTuple):
    vin: float
    scale: float
    nodes: dict
    currents: dict
    upper: bool
    lower: bool


def _upper(table, sizing, vdd, vin, bn):
    # The NMOS pair with its tail, its level-shifted loads and the fold's copies.
    d = sizing.device
    ta, a, ga = max(vin - 0.5, LEAST_TAIL_V), vdd - 0.2, vdd - 0.8
    for _ in range(PASSES):
        if ta < LEAST_TAIL_V:
            raise EquationError(f"the NMOS pair is starved at IN = {vin:g} V")
        i5a = current(table, d("M5a"), bn, ta)
        ta = vin - gate(table, d("M1a"), i5a / 2, a - ta, ta)
        i10a = current(table, d("M10a"), bn, ga)
        vgs9 = gate(table, d("M9a"), i10a, vdd - ga, ga)
        vsg3 = gate(table, d("M3a"), i5a / 2, vdd - a)
        ga = vdd - vsg3
        a = ga + vgs9
    i10c = current(table, d("M10c"), bn, ga)
    nodes = {"TA": ta, "A": a, "C": a, "GA": ga, "GC": ga}
    currents = {"M5a": i5a, "M1a": i5a / 2, "M2a": i5a / 2, "M3a": i5a / 2, "M4a": i5a / 2,
                "M10a": i10a, "M10c": i10c, "M9a": i10a, "M9c": i10c}
    y = 0.5
    for _ in range(PASSES):
        currents["MFA"] = current(table, d("MFA"), vsg3, vdd - y)
        y = gate(table, d("MFY"), currents["MFA"], y)
    currents["MFY"] = currents["MFA"]
    z = 0.5
    for _ in range(PASSES):
        currents["MCZ"] = current(table, d("MCZ"), vsg3, vdd - z)
        z = gate(table, d("MNZ"), currents["MCZ"], z)
    currents["MNZ"] = currents["MCZ"]
    nodes.update(Y=y, Z=z)
    return nodes, currents


def _lower(table, sizing, vdd, vin, bp):
    # The PMOS pair with its tail, its diodes and the copies that feed B.
    d = sizing.device
    tb, e = min(vin + 0.6, vdd - LEAST_TAIL_V), 0.4
    for _ in range(PASSES):
        if vdd - tb < LEAST_TAIL_V:
            raise EquationError(f"the PMOS pair is starved at IN = {vin:g} V")
        i5b = current(table, d("M5b"), bp, vdd - tb)
        e = diode(table, d("M3b"), i5b / 2)
        tb = vin + gate(table, d("M1b"), i5b / 2, tb - e, vdd - tb)
    nodes = {"TB": tb, "E": e, "D": e}
    currents = {"M5b": i5b, "M1b": i5b / 2, "M2b": i5b / 2, "M3b": i5b / 2, "M4b": i5b / 2}
    for diode_name, copy_name, node in (("MPF", "MNE", "F"), ("MPG", "MNG", "G")):
        level = vdd - 0.6
        for _ in range(PASSES):
            currents[copy_name] = current(table, d(copy_name), e, level)
            level = vdd - gate(table, d(diode_name), currents[copy_name], vdd - level)
        currents[diode_name] = currents[copy_name]
        nodes[node] = level
    return nodes, currents


def rest(table, sizing, target, vin, scale=1.0, both=True):
    """Node voltages and device currents of the chosen topology at rest with OUT = IN.

    Where one pair is starved, both=False leaves it out, with no current in its half.
    """
    d = sizing.device
    vdd = target.vdd_v
    ibn = target.ibn_ua * 1e-6 * scale
    ibp = target.ibp_ua * 1e-6 * scale
    bn = diode(table, d("MBN"), ibn)
    bp = diode(table, d("MBP"), ibp)
    n = {"IBN": bn, "IBP": vdd - bp, "OUT": vin, "IN": vin}
    i = {"MBN": ibn, "MBP": ibp}
    halves = []
    for half, bias in ((_upper, bn), (_lower, bp)):
        try:
            nodes, currents = half(table, sizing, vdd, vin, bias)
        except EquationError:
            if both:
                raise
            halves.append(False)
            continue
        n.update(nodes)
        i.update(currents)
        halves.append(True)
    upper, lower = halves
    # CLASS-AB CONTROL AND OUTPUT
    vr, vbn, sn = 0.4, 0.9, 0.5
    gp, b = vdd - 0.7, 0.5
    for _ in range(PASSES):
        i["MSR"] = current(table, d("MSR"), bp, vdd - vbn)
        vr = diode(table, d("MRN"), i["MSR"])
        vbn = vr + diode(table, d("MRC"), i["MSR"], vr)
        i["MSA"] = current(table, d("MSA"), bp, vdd - gp)
        if upper:
            i["MFC"] = current(table, d("MFC"), vdd - n["GC"], vdd - gp)
            i["MFX"] = current(table, d("MFX"), n["Y"], gp)
        # MCN carries what MSA and the fold leave in GP.
        i["MCN"] = i["MSA"] + (i["MFC"] - i["MFX"] if upper else 0.0)
        b = vbn - gate(table, d("MCN"), i["MCN"], gp - b, b)
        i["MN"] = current(table, d("MN"), b, vin)
        gp = vdd - gate(table, d("MP"), i["MN"], vdd - vin)
        i["MSP"] = current(table, d("MSP"), bp, vdd - sn)
        sn = diode(table, d("MSN"), i["MSP"])
    i.update(MP=i["MN"], MSB=current(table, d("MSB"), sn, b), MRC=i["MSR"], MRN=i["MSR"], MSN=i["MSP"])
    n.update(GP=gp, B=b, VBN=vbn, VR=vr, SN=sn)
    # RISING PATH AND LOWER COPIES INTO B
    if upper:
        i["MRP1"] = current(table, d("MRP1"), vdd - n["GC"], vdd - b)
        i["MRP2"] = current(table, d("MRP2"), n["Y"], b)
    if lower:
        i["MPB"] = current(table, d("MPB"), vdd - n["F"], vdd - b)
        i["MND"] = current(table, d("MND"), n["D"], b)
    return Rest(vin, scale, n, i, upper, lower)


# COMPARATORS AT REST
class Comparator(NamedTuple):
    name: str
    firing: float
    holding: float
    ratio: float
    node: float
    boost: float


def _comparator(table, name, firing_device, firing_vgs, holding_device, holding_vgs, boost_device, boost_vds, ut):
    # The holding device keeps the comparator's node near its rail while it outweighs the firing
    # copy. In weak inversion a device in triode at VDS carries I (1 - exp(-VDS / Ut)), so the
    # node sits Ut ln(R / (R - 1)) from the rail, with R the ratio of the saturated currents.
    firing = current(table, firing_device, firing_vgs, 0.9)
    holding = current(table, holding_device, holding_vgs, 0.9)
    ratio = holding / firing
    if ratio <= 1:
        return Comparator(name, firing, holding, ratio, math.inf, math.inf)
    node = ut * math.log(ratio / (ratio - 1))
    return Comparator(name, firing, holding, ratio, node, _leakage(table, boost_device, node, boost_vds))


def _leakage(table, device, vgs, vds):
    # Below the tables' least density the current is bounded by that density.
    least = table.point(device.kind, device.w, device.l, devices.DENSITIES[0], vds, 0.0).vgs
    if vgs <= least:
        return devices.DENSITIES[0] * _aspect(device)
    return current(table, device, vgs, vds)


def comparators(table, sizing, target, at_rest):
    """The comparators of each half that conducts at this rest point."""
    d = sizing.device
    n = at_rest.nodes
    vdd = target.vdd_v
    ut = thermal_voltage(table.temp)
    found = []
    if at_rest.upper:
        vsg3 = vdd - n["GA"]
        vds = min(max(n["TA"], LEAST_TAIL_V), 1.8)
        found += [
            _comparator(table, "M7ar", d("M8ar"), vsg3, d("MKar"), n["Z"], d("M7ar"), vds, ut),
            _comparator(table, "M7af", d("M8af"), vsg3, d("MKaf"), n["Y"], d("M7af"), vds, ut),
        ]
    if at_rest.lower:
        vds = min(max(vdd - n["TB"], LEAST_TAIL_V), 1.8)
        found += [
            _comparator(table, "M7br", d("M8br"), n["D"], d("MKbr"), vdd - n["F"], d("M7br"), vds, ut),
            _comparator(table, "M7bf", d("M8bf"), n["E"], d("MKbf"), vdd - n["G"], d("M7bf"), vds, ut),
        ]
    return tuple(found)


def halves(table, sizing, target):
    """Rest points of the upper half at UPPER_REST_V and of the lower half at LOWER_REST_V."""
    upper = rest(table, sizing, target, UPPER_REST_V, both=False)
    lower = rest(table, sizing, target, LOWER_REST_V, both=False)
    if not upper.upper or not lower.lower:
        raise EquationError("a pair is starved at the level where its rest figures are taken")
    return upper, lower


def detector_ratio(table, sizing, target):
    """k = I7 / I4 of each half at rest, an upper bound where the boost sits below the tables."""
    upper, lower = halves(table, sizing, target)
    upper_k = sum(c.boost for c in comparators(table, sizing, target, upper)) / upper.currents["M4a"]
    lower_k = sum(c.boost for c in comparators(table, sizing, target, lower)) / lower.currents["M4b"]
    return upper_k, lower_k


def thresholds(table, sizing, target):
    """Input-output difference at which each comparator trips, n Ut ln R of its pair in weak inversion."""
    upper, lower = halves(table, sizing, target)
    ut = thermal_voltage(table.temp)
    d = sizing.device
    slope_a = point(table, d("M1a"), upper.currents["M1a"], upper.nodes["A"] - upper.nodes["TA"],
                    upper.nodes["TA"]).n
    slope_b = point(table, d("M1b"), lower.currents["M1b"], lower.nodes["TB"] - lower.nodes["E"],
                    target.vdd_v - lower.nodes["TB"]).n
    found = {}
    for at, slope in ((upper, slope_a), (lower, slope_b)):
        for comparator in comparators(table, sizing, target, at):
            found[comparator.name] = slope * ut * math.log(comparator.ratio)
    return found


# TAILS
def tails(table, sizing, target):
    """Rest tails I5 / (1 - k / 2) in A, finite only for k < 2."""
    upper, lower = halves(table, sizing, target)
    return tails_from(upper, lower, *detector_ratio(table, sizing, target))


def tails_from(upper, lower, upper_k, lower_k):
    found = []
    for name, k, at in (("M5a", upper_k, upper), ("M5b", lower_k, lower)):
        if not k < 2:
            raise EquationError(f"detector ratio k = {k:g} of {name}'s half is not below 2")
        found.append(at.currents[name] / (1 - k / 2))
    return tuple(found)


# HEADROOM
class Headroom(NamedTuple):
    upper_pair: float
    lower_pair: float
    loads: float
    control: float


def headroom(table, sizing, target):
    """Margins in V: the NMOS pair at the top of the input range, the PMOS pair at the bottom,
    the room of the upper loads from VDD, and MCN's drain-source voltage less 4 Ut."""
    ut4 = 4 * thermal_voltage(table.temp)
    top = rest(table, sizing, target, target.input_max_v, both=False)
    bottom = rest(table, sizing, target, target.input_min_v, both=False)
    if not top.upper or not bottom.lower:
        raise EquationError("a pair is starved at its own end of the input range")
    upper = top.nodes["A"] - top.nodes["TA"] - ut4
    lower = bottom.nodes["TB"] - bottom.nodes["E"] - ut4
    loads = target.vdd_v - top.nodes["A"] - ut4
    middle = rest(table, sizing, target, (target.input_min_v + target.input_max_v) / 2, both=False)
    control = min(r.nodes["GP"] - r.nodes["B"] for r in (top, middle, bottom)) - ut4
    return Headroom(upper, lower, loads, control)


# OUTPUT STAGE
def output_shift(table, sizing, target, vin, imbalance):
    """Relative change of the output rest current when the upper half adds imbalance A into GP."""
    base = rest(table, sizing, target, vin, both=False)
    d = sizing.device
    b = base.nodes["B"]
    gp = base.nodes["GP"]
    mcn = base.currents["MCN"] + imbalance
    for _ in range(PASSES):
        b = base.nodes["VBN"] - gate(table, d("MCN"), mcn, gp - b, b)
        gp = target.vdd_v - gate(table, d("MP"), current(table, d("MN"), b, vin), target.vdd_v - vin)
    return current(table, d("MN"), b, vin) / base.currents["MN"] - 1


def rising_share(table, sizing, target):
    """Net rest current of the rising path into B, in % of MCN's, where the NMOS pair conducts."""
    c = rest(table, sizing, target, UPPER_REST_V, both=False).currents
    return 100 * abs(c["MRP1"] - c["MRP2"]) / c["MCN"]


# SLEW
class Slew(NamedTuple):
    rise: float
    fall: float
    rise_unboosted: float
    fall_unboosted: float
    drive_rise: float
    drive_fall: float


def slew(table, sizing, target):
    """Slew rates in V/us, with and without the boost, and each output device's drive over CL
    times its slew rate. The drive is a lower bound where the gate drive lies above the tables."""
    d = sizing.device
    upper, lower = halves(table, sizing, target)
    bn = upper.nodes["IBN"]
    bp = target.vdd_v - upper.nodes["IBP"]
    cap_a = current(table, d("MLA"), bn, 0.3)
    cap_b = current(table, d("MLB"), bp, 0.3)
    # Each edge's pair current charges its own node's capacitor, CCA on GP and CCB on B.
    cca, ccb = (compensation(sizing, name) for name in ("CCA", "CCB"))
    rise = (upper.currents["M5a"] + cap_a) / cca * 1e-6
    fall = (lower.currents["M5b"] + cap_b) / ccb * 1e-6
    load = target.load_pf * 1e-12
    low, high = 0.2 + 0.1 * 1.4, 0.2 + 0.9 * 1.4
    drive_rise = _drive(table, d("MP"), target.vdd_v - high) / (load * rise * 1e6)
    drive_fall = _drive(table, d("MN"), low) / (load * fall * 1e6)
    return Slew(rise, fall, upper.currents["M5a"] / cca * 1e-6, lower.currents["M5b"] / ccb * 1e-6,
                drive_rise, drive_fall)


def _drive(table, device, vds):
    top = table.point(device.kind, device.w, device.l, devices.DENSITIES[-1], vds, 0.0).vgs
    return current(table, device, min(DRIVE_V, top), vds)


# Area capacitance of cap_mim_m3_1, 2 fF/um2 in the kit's typical model. The perimeter term,
# 0.19 fF/um, adds about 2 % at 22 um and is left out.
CAPACITANCE_F_PER_UM2 = 2e-15


def compensation(sizing, name=None):
    """CCA + CCB in F, or one of them by name."""
    chosen = [cap for cap in sizing.capacitors if name is None or cap.name == name]
    if not chosen:
        raise EquationError(f"no capacitor {name}")
    return sum(cap.w * cap.l * cap.units for cap in chosen) * CAPACITANCE_F_PER_UM2


# STABILITY
class Loop(NamedTuple):
    vin: float
    gm1: float
    gm_out: float
    second_pole_hz: float
    unity_hz: float
    zero_hz: float
    phase_margin: float


# The copies of each conducting pair that reach GP and B, as the sum of their ratios to one side
# of the pair. The upper pair reaches GP through the fold and B through the rising path, so its
# sum is about 2, and the lower pair reaches B alone, about 1.
class PairDrive(NamedTuple):
    pair: str
    gm: float
    copies: float


def pair_drives(table, sizing, target, at):
    """Transconductance and copy sum of each pair that conducts at a rest point."""
    i, n, d = at.currents, at.nodes, sizing.device
    found = []
    if at.upper:
        amps = i["M1a"]
        gm = point(table, d("M1a"), amps, n["A"] - n["TA"], n["TA"]).gm_id * amps
        found.append(PairDrive("upper", gm, (i["MFC"] + i["MFX"] + i["MRP1"] + i["MRP2"]) / amps / 2))
    if at.lower:
        amps = i["M1b"]
        gm = point(table, d("M1b"), amps, n["TB"] - n["E"], target.vdd_v - n["TB"]).gm_id * amps
        found.append(PairDrive("lower", gm, (i["MPB"] + i["MND"]) / amps / 2))
    return found


def loop(table, sizing, target, vin):
    # A pair starved at this input adds no transconductance.
    at = rest(table, sizing, target, vin, both=False)
    d = sizing.device
    gm1 = 0.0
    drive = 0.0
    for half in pair_drives(table, sizing, target, at):
        gm1 += half.gm
        drive += half.gm * half.copies
    amps = at.currents["MN"]
    gm_out = (point(table, d("MN"), amps, vin).gm_id + point(table, d("MP"), amps, target.vdd_v - vin).gm_id) * amps
    capacitance = compensation(sizing)
    second = gm_out / (target.load_pf * 1e-12)
    unity = drive / capacitance
    zero = gm_out / capacitance
    margin = 90 - math.degrees(math.atan(unity / second)) - math.degrees(math.atan(unity / zero))
    two_pi = 2 * math.pi
    return Loop(vin, gm1, gm_out, second / two_pi, unity / two_pi, zero / two_pi, margin)


# FOLLOWER ERROR WITH ONE PAIR
# Every copy into GP and B follows one side of the conducting pair, and MCN passes on to B what
# GP leaves, so B sums them all. The rest point with equal pair currents leaves an excess in B,
# and the loop cancels it with an imbalance of the pair, which is the error at DC. The gain
# error IN / T is left out, being about 10 uV with 100 dB of loop gain.
def single_pair_error(table, sizing, target, vin):
    """OUT - IN in V where one pair conducts alone, from the rest point's excess current into B."""
    at = rest(table, sizing, target, vin, both=False)
    if at.upper == at.lower:
        raise EquationError(f"{'both pairs conduct' if at.upper else 'neither pair conducts'} at IN = {vin:g} V")
    i = at.currents
    excess = i["MCN"] - i["MSB"]
    excess += i["MRP1"] - i["MRP2"] if at.upper else i["MPB"] - i["MND"]
    (half,) = pair_drives(table, sizing, target, at)
    # A pair imbalance of gm v moves each copy by its ratio to the pair times gm v / 2.
    return -excess / (half.gm * half.copies)


# QUIESCENT CURRENT
# Every branch from VDD at rest. IBN hangs from VDD in the benches, and MBP sources IBP.
SUPPLIED = ("MBN", "MBP", "M3a", "M4a", "M9a", "M9c", "MFA", "MFC", "MRP1", "MCZ", "M5b", "MPF", "MPB", "MPG",
            "MSA", "MSP", "MSR", "MP")


def quiescent(table, sizing, target, scale=1.0):
    """Largest supply current at rest over QUIESCENT_INPUTS in uA. Each comparator draws its firing
    copy, which the holding device carries in triode, and the boosts, which sit below the tables
    at rest, are left out."""
    found = []
    for vin in QUIESCENT_INPUTS:
        at = rest(table, sizing, target, vin, scale, both=False)
        total = sum(at.currents.get(name, 0.0) for name in SUPPLIED)
        total += sum(c.firing for c in comparators(table, sizing, target, at))
        found.append(total * 1e6)
    return max(found)


# OFFSET
# Threshold mismatch of the kit, vth0_slope / sqrt(W L) for W and L in um. Only vth0 is taken,
# though voff and nfactor also vary in the kit's mismatch sections.
MISMATCH_FILE = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__{kind}_01v8__mismatch.corner.spice"
# The devices in each half's signal path, whose threshold errors reach GP or B one to one.
UPPER_PATH = ("M1a", "M2a", "M3a", "M4a", "MFA", "MFC", "MFY", "MFX")
LOWER_PATH = ("M1b", "M2b", "M3b", "M4b", "MNE", "MPF", "MPB", "MND")
# The floating control's own sources, whose difference the loop takes as input offset (R14).
CONTROL_PATH = ("MSA", "MSP", "MSN", "MSB")


def mismatch_slopes(pdk_root):
    """vth0_slope of nfet_01v8 and pfet_01v8 in V um, read from the kit's mismatch sections."""
    found = {}
    for kind in ("nfet", "pfet"):
        path = Path(pdk_root) / MISMATCH_FILE.format(kind=kind)
        try:
            text = path.read_text()
        except OSError as error:
            raise EquationError(f"cannot read the kit's mismatch section {path}: {error}") from None
        match = re.search(rf"^\.param sky130_fd_pr__{kind}_01v8__vth0_slope\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise EquationError(f"{path}: no vth0_slope")
        try:
            found[kind] = float(match.group(1))
        except ValueError:
            raise EquationError(f"{path}: vth0_slope {match.group(1)!r} is not a number") from None
        if not math.isfinite(found[kind]) or found[kind] <= 0:
            raise EquationError(f"{path}: vth0_slope {found[kind]!r} is not positive")
    return found


def threshold_sigma(device, slopes):
    return slopes[device.kind] / math.sqrt(device.w * device.fingers * device.units * device.l)


def _offset_gains(table, sizing, target, vin):
    """Each device's gm at rest, and the conducting pairs' paths and transconductance."""
    at = rest(table, sizing, target, vin, both=False)
    d = sizing.device
    known = {device.name for device in sizing.devices}
    # Each device's gm at its rest current, taken in saturation at 0.9 V.
    gm = {name: point(table, d(name), amps, 0.9).gm_id * amps
          for name, amps in at.currents.items() if name in known and amps > 0}
    paths = []
    if at.upper:
        paths.append(UPPER_PATH)
    if at.lower:
        paths.append(LOWER_PATH)
    if not paths:
        raise EquationError(f"no pair conducts at IN = {vin:g} V")
    gm1 = sum(gm[path[0]] for path in paths)
    return gm, paths, gm1


def _path_variance(sizing, gm, gm1, path, slopes):
    d = sizing.device
    return sum((gm[name] * threshold_sigma(d(name), slopes) / gm1) ** 2 for name in path)


def control_offset_sigma(table, sizing, target, vin, slopes, gains=None):
    """Input offset sigma in V at one input level from the threshold mismatch of the floating
    control's sources alone, the term that offset_sigma adds for CONTROL_PATH. gains are those
    of _offset_gains at the same level, where the caller has them already."""
    gm, _, gm1 = gains or _offset_gains(table, sizing, target, vin)
    return math.sqrt(_path_variance(sizing, gm, gm1, CONTROL_PATH, slopes))


def offset_sigma(table, sizing, target, vin, slopes):
    """Input offset sigma in V at one input level, from the threshold mismatch of every device
    in the conducting halves' signal paths and of the floating control's sources."""
    gains = _offset_gains(table, sizing, target, vin)
    gm, paths, gm1 = gains
    total = sum(_path_variance(sizing, gm, gm1, path, slopes) for path in paths)
    return math.sqrt(total + control_offset_sigma(table, sizing, target, vin, slopes, gains) ** 2)
