import dataclasses
import math
from pathlib import Path

from tahsize import corners, devices, equations, sizing, spec

# The drawn topology whose sizes the start point scales, the study's choice as laid out.
TEMPLATE = "designs/buffer_50p/sizing.toml"
# Corner of the sizing rules. The bounds are then checked at every corner.
DESIGN_CORNER = "tt_27"
# Phase margin rule of the plan's section "Stability": CCA + CCB >= 2.2 CL gm1 / gm_out.
STABILITY_FACTOR = 2.2
# Boosted slew target, 1.5 times the specification's 2 V/us.
SLEW_V_PER_S = 3e6
# Level-shift choices tried in turn for the room of the upper loads: the sinks' length and a
# multiple of the followers' fingers. Each step lowers the followers' gate-source voltage.
LEVEL_SHIFTS = ((12.0, 1), (16.0, 1), (20.0, 1), (12.0, 2), (16.0, 2), (20.0, 2), (12.0, 3), (16.0, 3), (20.0, 3))
# A MIM unit's side runs from 2 to 30 um in Magic's generator.
SIDE_MAX_UM = 30.0
SIDE_MIN_UM = 2.0


class StartError(ValueError):
    pass


# SIZING RULES
def capacitor_units(total_f):
    """Units and side of each of the two capacitors that together hold total_f."""
    each = total_f / 2
    largest = SIDE_MAX_UM ** 2 * equations.CAPACITANCE_F_PER_UM2
    units = max(1, math.ceil(each / largest))
    side = math.sqrt(each / units / equations.CAPACITANCE_F_PER_UM2)
    side = max(SIDE_MIN_UM, math.ceil(side * 10) / 10)
    return units, side


def boost_fingers(table, device, gate_v, needed_a):
    """Fingers of a boost cap device that pass needed_a at gate_v."""
    one = dataclasses.replace(device, fingers=1, units=1)
    per_finger = equations.current(table, one, gate_v, 0.3)
    return max(1, math.ceil(needed_a / per_finger))


def level_shift(template, length, multiple):
    changed = {"M10a": {"l": length}, "M10c": {"l": length},
               "M9a": {"fingers": template.device("M9a").fingers * multiple},
               "M9c": {"fingers": template.device("M9c").fingers * multiple}}
    return dataclasses.replace(template, devices=tuple(
        dataclasses.replace(d, **changed[d.name]) if d.name in changed else d for d in template.devices))


def loads_room(tables, candidate, target):
    """Least room of the upper loads over the corners, less 4 Ut, with its corner."""
    found = []
    for name, table in tables.items():
        top = equations.rest(table, candidate, target, target.input_max_v, both=False)
        found.append((target.vdd_v - top.nodes["A"] - 4 * equations.thermal_voltage(table.temp), name))
    return min(found)


def start(root, spec_path):
    """The start sizing for a specification, with the figures that chose it."""
    root = Path(root)
    target = spec.load(root / spec_path)
    template = sizing.load(root / TEMPLATE)
    table = devices.load(root, DESIGN_CORNER)
    # LEVEL SHIFT
    tables = {name: devices.load(root, name) for name in corners.of_specification(root, target.name).corners}
    for length, multiple in LEVEL_SHIFTS:
        candidate = level_shift(template, length, multiple)
        room, _ = loads_room(tables, candidate, target)
        if room >= 0:
            break
    template = candidate
    load = target.load_pf * 1e-12
    # COMPENSATION
    ratios = []
    for vin in equations.STABILITY_INPUTS:
        loop = equations.loop(table, template, target, vin)
        ratios.append(loop.gm1 / loop.gm_out)
    total = STABILITY_FACTOR * load * max(ratios)
    units, side = capacitor_units(total)
    capacitors = tuple(dataclasses.replace(c, w=side, l=side, units=units) for c in template.capacitors)
    drawn = dataclasses.replace(template, capacitors=capacitors)
    compensation = equations.compensation(drawn)
    # BOOST CAPS
    # Each edge charges its own capacitor, so a boost cap passes the slew target times one of them.
    upper, lower = equations.halves(table, drawn, target)
    bn = upper.nodes["IBN"]
    bp = target.vdd_v - upper.nodes["IBP"]
    needed = SLEW_V_PER_S * compensation / 2
    fingers = {
        "MLA": boost_fingers(table, drawn.device("MLA"), bn, needed - upper.currents["M5a"]),
        "MLB": boost_fingers(table, drawn.device("MLB"), bp, needed - lower.currents["M5b"]),
    }
    devices_list = tuple(dataclasses.replace(d, fingers=fingers[d.name], units=1) if d.name in fingers else d
                         for d in drawn.devices)
    name = target.name
    design = {**template.design, "name": name, "spec": str(spec_path), "spec_sha256": target.sha256,
              "origin": f"tahsize start {spec_path}"}
    result = dataclasses.replace(drawn, name=name, spec=str(spec_path), spec_sha256=target.sha256, design=design,
                                 devices=devices_list)
    figures = {"gm1_over_gm_out": max(ratios), "compensation_pf": equations.compensation(result) * 1e12,
               "boost_ua": needed * 1e6, "level_shift_length_um": length, "follower_multiple": multiple}
    return result, figures


# BOUNDS AT EVERY CORNER
# Each headroom margin stays above 0 V, and each detector ratio below 2, where the rest
# tail current I5 / (1 - k / 2) has no finite value. A value at the bound misses it.
MARGIN_MIN_V = 0.0
RATIO_MAX = 2.0
FIGURES = (*equations.Headroom._fields, "upper_k", "lower_k")


def corner_figures(root, result, target, corner_names=None):
    """Headroom margins and detector ratios of the result at each corner, from the device tables."""
    names = corner_names or list(corners.of_specification(root, target.name).corners)
    per_corner = {}
    for name in names:
        table = devices.load(root, name)
        margins = equations.headroom(table, result, target)
        upper_k, lower_k = equations.detector_ratio(table, result, target)
        per_corner[name] = {**margins._asdict(), "upper_k": upper_k, "lower_k": lower_k}
    return per_corner


def worst_of(per_corner):
    """A detector ratio is worst at its largest, a margin at its least."""
    found = {}
    for name, values in per_corner.items():
        for key, value in values.items():
            if not math.isfinite(value):
                raise StartError(f"{key} at {name} is {value!r}")
            worst = found.get(key)
            largest = key.endswith("_k")
            if worst is None or (value > worst[0] if largest else value < worst[0]):
                found[key] = (value, name)
    return found


def judge(per_corner):
    """Worst of each figure over the corners, and the figures whose worst misses its bound."""
    if not per_corner:
        raise StartError("no corner to judge the bounds at")
    for name, values in per_corner.items():
        missing = [key for key in FIGURES if key not in values]
        extra = [key for key in values if key not in FIGURES]
        if missing or extra:
            raise StartError(f"figures at {name}: missing {missing}, unknown {extra}")
    worst = worst_of(per_corner)
    missed = [key for key, (value, _) in worst.items()
              if (value >= RATIO_MAX if key.endswith("_k") else value <= MARGIN_MIN_V)]
    return worst, missed


# WRITING
def _value(value):
    if isinstance(value, str):
        return '"' + value.replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return f"{value:g}" if abs(value - round(value)) > 1e-12 else f"{value:.1f}"


def text(result, figures, worst, command):
    lines = [f"# Generated by {command}. Do not edit.", ""]
    lines += ["# FIGURES AT " + DESIGN_CORNER.upper()]
    lines += [f"# {key} = {value:.4g}" for key, value in figures.items()]
    lines += ["", "# WORST OVER THE CORNERS"]
    lines += [f"# {key} = {value:.4g} at {corner}" for key, (value, corner) in worst.items()]
    lines += ["", "[design]"]
    lines += [f"{key} = {_value(value)}" for key, value in result.design.items()]
    for device in result.devices:
        lines += ["", "[[device]]"]
        for field in ("name", "kind", "d", "g", "s", "w", "l", "fingers", "units"):
            lines.append(f"{field} = {_value(getattr(device, field))}")
    for capacitor in result.capacitors:
        lines += ["", "[[capacitor]]"]
        for field in ("name", "top", "bottom", "w", "l", "units"):
            lines.append(f"{field} = {_value(getattr(capacitor, field))}")
    return "\n".join(lines) + "\n"


def write(root, spec_path, folder=None):
    root = Path(root)
    result, figures = start(root, spec_path)
    target = spec.load(root / spec_path)
    worst, missed = judge(corner_figures(root, result, target))
    folder = Path(folder) if folder else Path("designs") / result.name
    (root / folder).mkdir(parents=True, exist_ok=True)
    path = root / folder / "start.toml"
    path.write_text(text(result, figures, worst, f"tahsize start {spec_path}"))
    return path, worst, missed
