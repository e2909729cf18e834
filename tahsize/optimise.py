import dataclasses
import hashlib
import json
import math
import os
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from tqdm import tqdm

from tahsize import affinity, corners, devices, drawing, equations, netlist, placement, simulate, sizing as sizings
from tahsize import spec, start, wiring

VARIABLES = "designs/{design}/variables.toml"
BASE = "designs/{design}/sizing.toml"
START = "designs/{design}/start.toml"
EVALUATION = "designs/{design}/evaluation.toml"
FOLDER = "build/size/{design}"
CACHE = "evaluations.jsonl"
KINDS = ("fingers", "length", "side", "capacitor_units")
INTEGER_KINDS = ("fingers", "capacitor_units")
VARIABLE_KEYS = {"name", "kind", "devices", "capacitors", "low", "high", "choices", "reason"}
# The second, disjoint set of seeds that the chosen sizing's samples also run on.
SECOND_SEEDS = tuple(range(41, 81))
# Screening corner of every stage 2, beside the worst corners of the last evaluation.
TYPICAL = "tt_27"
# Crossings of stage 3: slow and cold at the low supply, and the passives low against the cold
# fet corners. The hold bench and the loop gain run at the first, the loop gain at the second.
LOW_SUPPLY_PROCESSES = ("ss", "sf", "tt")
LOW_PASSIVE_CORNERS = (("ss", -40), ("sf", -40), ("ff", 85))
LOOP_LEVELS_CROSSING = (0.2, 0.65, 0.7, 1.0)
# Scale of the room margins, whose limit is 0 mV, about 4 Ut.
ROOM_SCALE_MV = 100.0


class OptimiseError(ValueError):
    pass


# VARIABLE TABLE
@dataclass(frozen=True)
class Variable:
    name: str
    kind: str
    targets: tuple
    low: float
    high: float
    choices: tuple
    reason: str

    @property
    def integer(self):
        return self.kind in INTEGER_KINDS or self.kind == "length"

    @property
    def bounds(self):
        # A length is encoded as the index of its choice.
        if self.kind == "length":
            return 0.0, float(len(self.choices) - 1)
        return float(self.low), float(self.high)


def _count(value, where, key):
    if isinstance(value, bool) or not isinstance(value, int):
        raise OptimiseError(f"{where}: {key} must be a whole number, got {value!r}")
    return value


def _real(value, where, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OptimiseError(f"{where}: {key} must be a finite number, got {value!r}")
    return float(value)


def _variable(entry, index, base, lengths, taken):
    if not isinstance(entry, dict):
        raise OptimiseError(f"variable {index} is not a table")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise OptimiseError(f"variable {index} has no name")
    where = f"variable {name}"
    extra = sorted(set(entry) - VARIABLE_KEYS)
    if extra:
        raise OptimiseError(f"{where}: unknown key {', '.join(extra)}")
    if name in taken:
        raise OptimiseError(f"{where}: named twice")
    kind = entry.get("kind")
    if kind not in KINDS:
        raise OptimiseError(f"{where}: kind must be one of {', '.join(KINDS)}, got {kind!r}")
    reason = entry.get("reason")
    if not isinstance(reason, str) or not reason.strip():
        raise OptimiseError(f"{where}: no reason for its bounds")
    on_capacitors = kind in ("side", "capacitor_units")
    key = "capacitors" if on_capacitors else "devices"
    targets = entry.get(key)
    if not isinstance(targets, list) or not targets or not all(isinstance(t, str) for t in targets):
        raise OptimiseError(f"{where}: needs a list of {key}")
    known = {c.name: c for c in base.capacitors} if on_capacitors else {d.name: d for d in base.devices}
    missing = [t for t in targets if t not in known]
    if missing:
        raise OptimiseError(f"{where}: no {key[:-1]} {', '.join(missing)} in {base.name}")
    for target in targets:
        if (kind, target) in taken:
            raise OptimiseError(f"{where}: {target} is also set by another variable of kind {kind}")
    choices = ()
    low = high = 0.0
    if kind == "length":
        values = entry.get("choices")
        if not isinstance(values, list) or not values:
            raise OptimiseError(f"{where}: a length needs its choices")
        if "low" in entry or "high" in entry:
            raise OptimiseError(f"{where}: a length has choices, not low and high")
        choices = tuple(_real(v, where, "choice") for v in values)
        if list(choices) != sorted(set(choices)):
            raise OptimiseError(f"{where}: choices must rise and differ")
        for target in targets:
            width = known[target].w
            kind_name = known[target].kind
            outside = [c for c in choices if (kind_name, width, c) not in lengths]
            if outside:
                raise OptimiseError(f"{where}: no device table of {kind_name} w={width:g} at l={outside[0]:g}")
    else:
        if "choices" in entry:
            raise OptimiseError(f"{where}: only a length has choices")
        if kind in INTEGER_KINDS:
            low, high = _count(entry.get("low"), where, "low"), _count(entry.get("high"), where, "high")
            if low < 1:
                raise OptimiseError(f"{where}: low {low} is below one")
        else:
            low, high = _real(entry.get("low"), where, "low"), _real(entry.get("high"), where, "high")
            if low < sizings.CAPACITOR_MIN or high > sizings.CAPACITOR_MAX:
                raise OptimiseError(f"{where}: side {low:g} to {high:g} um outside the generator's "
                                    f"{sizings.CAPACITOR_MIN:g} to {sizings.CAPACITOR_MAX:g} um")
        if not low < high:
            raise OptimiseError(f"{where}: low {low:g} is not below high {high:g}")
    variable = Variable(name, kind, tuple(targets), low, high, choices, reason.strip())
    for target in targets:
        taken[(kind, target)] = target
    taken[name] = name
    return variable


def load_variables(path, base, lengths=None):
    """The variable table of a design, checked against its base sizing and the device tables."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise OptimiseError(f"{path}: no variable table") from None
    except (OSError, UnicodeDecodeError) as error:
        raise OptimiseError(f"{path}: cannot read the variable table: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise OptimiseError(f"{path}: not valid TOML: {error}") from None
    extra = sorted(set(data) - {"variable"})
    if extra:
        raise OptimiseError(f"{path}: unknown key {', '.join(extra)}")
    entries = data.get("variable")
    if not isinstance(entries, list) or not entries:
        raise OptimiseError(f"{path}: no [[variable]] entries")
    if lengths is None:
        lengths = {(kind, w, float(l)) for kind in sizings.KINDS for w, l in
                   [(devices.WIDTH, length) for length in devices.LENGTHS]}
    taken = {}
    try:
        return tuple(_variable(entry, index, base, lengths, taken) for index, entry in enumerate(entries))
    except OptimiseError as error:
        raise OptimiseError(f"{path}: {error}") from None


# ENCODING
def _base_value(variable, base):
    if variable.kind in ("side", "capacitor_units"):
        field = "w" if variable.kind == "side" else "units"
        values = {getattr(c, field) for c in base.capacitors if c.name in variable.targets}
        if variable.kind == "side" and any(c.w != c.l for c in base.capacitors if c.name in variable.targets):
            raise OptimiseError(f"variable {variable.name}: a capacitor of {base.name} is not square")
    else:
        field = {"fingers": "fingers", "length": "l"}[variable.kind]
        values = {getattr(d, field) for d in base.devices if d.name in variable.targets}
    if len(values) != 1:
        raise OptimiseError(f"variable {variable.name}: its devices differ in {base.name}, {sorted(values)}")
    return values.pop()


def encode(variables, base, sizing):
    """The vector of a sizing against the base, refused where a value lies outside its bounds."""
    vector = []
    for variable in variables:
        value = _base_value(variable, sizing)
        if variable.kind == "length":
            if value not in variable.choices:
                raise OptimiseError(f"variable {variable.name}: length {value:g} is not one of its choices")
            vector.append(float(variable.choices.index(value)))
            continue
        if not variable.low <= value <= variable.high:
            raise OptimiseError(f"variable {variable.name}: {value:g} outside {variable.low:g} to {variable.high:g}")
        vector.append(float(value))
    return vector


def values(variables, vector):
    """Each variable's value of a vector, rounded where it counts or chooses."""
    if len(vector) != len(variables):
        raise OptimiseError(f"a vector of {len(vector)} values for {len(variables)} variables")
    found = {}
    for variable, value in zip(variables, vector):
        value = float(value)
        if not math.isfinite(value):
            raise OptimiseError(f"variable {variable.name}: {value!r} is not finite")
        low, high = variable.bounds
        if not low - 1e-9 <= value <= high + 1e-9:
            raise OptimiseError(f"variable {variable.name}: {value:g} outside {low:g} to {high:g}")
        if variable.kind == "length":
            found[variable.name] = variable.choices[int(round(value))]
        elif variable.integer:
            found[variable.name] = int(round(value))
        else:
            found[variable.name] = round(value, 1)
    return found


def decode(variables, base, vector):
    """The sizing of a vector, the base with each variable's devices or capacitors changed."""
    chosen = values(variables, vector)
    device_changes, capacitor_changes = {}, {}
    for variable in variables:
        value = chosen[variable.name]
        for target in variable.targets:
            if variable.kind == "fingers":
                device_changes.setdefault(target, {})["fingers"] = value
            elif variable.kind == "length":
                device_changes.setdefault(target, {})["l"] = value
            elif variable.kind == "side":
                capacitor_changes.setdefault(target, {}).update(w=value, l=value)
            else:
                capacitor_changes.setdefault(target, {})["units"] = value
    devices_list = tuple(dataclasses.replace(d, **device_changes[d.name]) if d.name in device_changes else d
                         for d in base.devices)
    capacitors = tuple(dataclasses.replace(c, **capacitor_changes[c.name]) if c.name in capacitor_changes else c
                       for c in base.capacitors)
    return dataclasses.replace(base, devices=devices_list, capacitors=capacitors)


def key_of(variables, vector):
    return json.dumps(values(variables, vector), sort_keys=True)


# STAGE 1, THE EQUATIONS
# Each screened figure with its bound, its limit and the largest error measured against
# simulation, from the note "Hand equations of revision 2" and the pending row
# tahsize:tool:equations. A candidate is rejected only where the equation misses the limit by
# more than that error. The holding ratio has no simulation to compare with, so a factor of 2
# stands in for its error.
@dataclass(frozen=True)
class Screen:
    figure: str
    bound: str
    limit: float
    error: float
    relative: bool
    source: str

    def excess(self, value):
        """How far past the limit and its error the value lies, normalised, or 0 where it passes."""
        if self.bound == "min":
            edge = self.limit / self.error if self.relative else self.limit - self.error
            past = edge - value
        else:
            edge = self.limit * self.error if self.relative else self.limit + self.error
            past = value - edge
        scale = abs(self.limit) if self.limit else ROOM_SCALE_MV / 1000
        return max(0.0, past / scale)

    def margin(self, value):
        """The equation's own margin to the limit, normalised, without the error."""
        scale = abs(self.limit) if self.limit else ROOM_SCALE_MV / 1000
        return ((value - self.limit) if self.bound == "min" else (self.limit - value)) / scale


SCREENS = (
    Screen("iq_ua", "max", 10.0, 1.03, True, "supply current at rest, 5.92 against 6.10 uA at tt_27"),
    Screen("slew_rise", "min", 2.0, 1.07, True, "rising slew, 2.82 against 2.64 V/us at tt_27"),
    Screen("slew_fall", "min", 2.0, 1.74, True, "falling slew, 1.74 times the simulated one at ff_85"),
    Screen("phase_margin", "min", 45.0, 19.0, False, "phase margin, up to 19 deg above the loopgain bench"),
    Screen("offset_sigma_mv", "max", 10.0 / 3, 1.24, True, "offset sigma, 2.77 against 2.24 mV at 0.9 V and tt_27"),
    Screen("follower_error_mv", "max", 5.0, 2.5, True, "single-pair follower error, 2.5 times at fs_85"),
    Screen("upper_pair_v", "min", 0.0, 0.01, False, "pair and load margins, within 6.1 mV at tt_27 and ff_85"),
    Screen("lower_pair_v", "min", 0.0, 0.01, False, "pair and load margins, within 6.1 mV at tt_27 and ff_85"),
    Screen("loads_v", "min", 0.0, 0.01, False, "pair and load margins, within 6.1 mV at tt_27 and ff_85"),
    Screen("control_v", "min", 0.0, 0.01, False, "MCN's drain-source voltage, within 2.5 mV at tt_27 and ff_85"),
    Screen("rising_share_pct", "max", 1.0, 7.1, True, "rising path's rest current, 0.14 times the simulated one"),
    Screen("holding_ratio", "min", 1.0, 2.0, True, "not measured, a factor of 2 stands in"),
    Screen("area_um2", "max", 10000.0, 1.01, True, "placement's bounding box, 7046 against Magic's 7061.8 um2"),
)
SCREENED = tuple(screen.figure for screen in SCREENS)
WORST = {screen.figure: (min if screen.bound == "min" else max) for screen in SCREENS}

_TABLES = {}


def _tables(root, corner_names):
    key = (str(root), tuple(corner_names))
    if key not in _TABLES:
        _TABLES[key] = {name: devices.load(root, name) for name in corner_names}
    return _TABLES[key]


def corner_screen(table, candidate, target, slopes):
    """The screened figures of one candidate at one corner, from the equations."""
    margins = equations.headroom(table, candidate, target)
    slew = equations.slew(table, candidate, target)
    upper, lower = equations.halves(table, candidate, target)
    ratios = [c.ratio for at in (upper, lower) for c in equations.comparators(table, candidate, target, at)]
    errors = [abs(equations.single_pair_error(table, candidate, target, vin))
              for vin in (target.input_min_v, target.input_max_v)]
    return {
        "iq_ua": equations.quiescent(table, candidate, target),
        "slew_rise": slew.rise,
        "slew_fall": slew.fall,
        "phase_margin": min(equations.loop(table, candidate, target, vin).phase_margin
                            for vin in equations.STABILITY_INPUTS),
        "offset_sigma_mv": 1e3 * max(equations.offset_sigma(table, candidate, target, vin, slopes)
                                     for vin in (0.2, 0.9, 1.6)),
        "follower_error_mv": 1e3 * max(errors),
        "upper_pair_v": margins.upper_pair,
        "lower_pair_v": margins.lower_pair,
        "loads_v": margins.loads,
        "control_v": margins.control,
        "rising_share_pct": equations.rising_share(table, candidate, target),
        "holding_ratio": min(ratios),
    }


def equations_task(root, corner_names, candidate, target, slopes):
    """The screened figures at every corner, or the error that stopped the equations."""
    started = time.process_time()
    tables = _tables(root, corner_names)
    found = {}
    try:
        for name in corner_names:
            found[name] = corner_screen(tables[name], candidate, target, slopes)
    except (equations.EquationError, devices.DeviceError, ZeroDivisionError, ValueError) as error:
        return None, f"{type(error).__name__}: {error}", time.process_time() - started
    return found, None, time.process_time() - started


class Areas:
    """The placement's bounding box of each sizing, with Magic probing each new unit once."""

    def __init__(self):
        self.shapes = {}

    def __call__(self, candidate):
        kinds = placement.unit_kinds(candidate) + placement.capacitor_kinds(candidate)
        new = [kind for kind in set(kinds) if kind not in self.shapes]
        if new:
            self.shapes.update(drawing.probe(new))
        layout = placement.place(candidate, self.shapes, self.shapes)
        x1, y1, x2, y2 = layout.bbox()
        return (x2 - x1) * (y2 - y1) * (placement.NM / 1000) ** 2


def judge_screen(per_corner, area):
    """Worst of each screened figure over the corners, the figures rejected and the equations' margins."""
    if not per_corner:
        raise OptimiseError("no corner to screen at")
    if not math.isfinite(area):
        raise OptimiseError(f"area_um2 is {area!r}")
    for name, found in per_corner.items():
        for figure in SCREENED:
            if figure != "area_um2" and not math.isfinite(found[figure]):
                raise OptimiseError(f"{figure} at {name} is {found[figure]!r}")
    worst = {}
    for figure in SCREENED:
        if figure == "area_um2":
            worst[figure] = (area, "")
            continue
        pick = WORST[figure]
        worst[figure] = pick((values[figure], name) for name, values in per_corner.items())
    rejected = {screen.figure: screen.excess(worst[screen.figure][0]) for screen in SCREENS
                if screen.excess(worst[screen.figure][0]) > 0}
    margins = {screen.figure: screen.margin(worst[screen.figure][0]) for screen in SCREENS}
    return worst, rejected, margins


# STAGE 2 AND 3, THE TEMPLATES
def screening_corners(root, design, corner_names):
    """tt_27 and the corner of each row's worst in the design's last evaluation, in the configuration's order."""
    path = Path(root) / EVALUATION.format(design=design)
    if not path.exists():
        return list(corner_names), f"no evaluation record {path}, so every corner screens"
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise OptimiseError(f"{path}: not valid TOML: {error}") from None
    rows = record.get("row", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise OptimiseError(f"{path}: its rows are not tables")
    named = [row["corner"] for row in rows if "corner" in row]
    if not all(isinstance(corner, str) for corner in named):
        raise OptimiseError(f"{path}: a row's corner is not a name")
    worst = set(named)
    unknown = sorted(worst - set(corner_names))
    if unknown:
        raise OptimiseError(f"{path}: corners {', '.join(unknown)} are not in the configuration")
    if not worst:
        raise OptimiseError(f"{path}: no row with a worst corner")
    worst.add(TYPICAL)
    return [name for name in corner_names if name in worst], f"the worst corners of {path.as_posix()}"


def crossing_corners(target, locked):
    """Corners of stage 3's crossings, each with the fet section, temperature, supply and passives."""
    load = locked[TYPICAL].params
    found = {}
    low = target.vdd_min_v
    for process in LOW_SUPPLY_PROCESSES:
        name = f"{process}_m40_{low:g}".replace(".", "v")
        found[name] = (corners.Corner(name, process, -40, load, low), None)
    for process, temp in LOW_PASSIVE_CORNERS:
        name = f"{process}_{'m' + str(-temp) if temp < 0 else temp}_rc_low"
        found[name] = (corners.Corner(name, process, temp, load, target.vdd_v), "low")
    return found


def passive_library(kit, process, rescap, folder):
    """A model library of one fet section with the resistor and capacitor sections at rescap."""
    text = Path(kit).read_text()
    begin, end = f".lib {process}\n", f".endl {process}"
    if begin not in text or end not in text:
        raise OptimiseError(f"{kit}: no section {process}")
    body = text.split(begin, 1)[1].split(end, 1)[0]
    swaps = {"parameters_res_nom.spice": f"parameters_res_{rescap}.spice",
             "parameters_cap_nom.spice": f"parameters_cap_{rescap}.spice",
             "rescap/res_typical__cap_typical": f"rescap/res_{rescap}__cap_{rescap}"}
    for old, new in swaps.items():
        if old not in body:
            raise OptimiseError(f"{kit}: section {process} has no {old}")
        body = body.replace(old, new)
    kit_folder = Path(kit).parent
    lines = []
    for line in body.splitlines():
        if line.startswith(".include "):
            included = kit_folder / line.split(None, 1)[1].strip()
            if not included.is_file():
                raise OptimiseError(f"no kit file {included}")
            line = f".include {included}"
        lines.append(line)
    path = Path(folder) / f"{process}_rc_{rescap}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f".lib {process}\n" + "\n".join(lines) + f"\n.endl {process}\n")
    return path


def stage_jobs(corner_names, seeds, holds=True):
    jobs = simulate.first_jobs(corner_names, seeds)
    for corner in corner_names:
        jobs.append(simulate.Job("rest", corner))
        if holds:
            jobs.append(simulate.Job("hold", corner))
    return jobs


def crossing_jobs(crossings):
    jobs = []
    for name, (corner, rescap) in crossings.items():
        levels = (*LOOP_LEVELS_CROSSING, round(corner.vdd - 0.2, 6))
        for level in levels:
            jobs.append(simulate.Job("loopgain", name, (("vin", level),)))
        if rescap is None:
            jobs.append(simulate.Job("hold", name))
    return jobs


@dataclass
class Batch:
    """Decks of many candidates, run together with one worker a core."""
    folder: Path
    table: dict
    kits: dict
    allowance: dict
    wiring_source: str
    workers: int

    def run(self, items, label):
        """Runs every job of each (id, sizing, jobs) item, and returns each id's results in job order."""
        kit = simulate.kit_library()
        planned = []
        for ident, candidate, jobs in items:
            simulate.check_devices(candidate)
            cells = {"cell.spice": netlist.subcircuit(candidate, f"the sizing of candidate {ident}")}
            if any(job.template == "loopgain" for job in jobs):
                cells["cell_open.spice"] = simulate.open_subcircuit(candidate)
            for job in jobs:
                corner = self.table[job.corner]
                deck = simulate.render(job, candidate, corner, self.allowance, self.wiring_source,
                                       self.kits.get(job.corner, kit))
                planned.append((ident, job, self.folder / ident / job.folder, deck, cells))
        results = {ident: [] for ident, _, _ in items}
        with ThreadPoolExecutor(self.workers) as pool, tqdm(total=len(planned), desc=label, unit="run",
                                                            leave=False) as bar:
            futures = [(ident, pool.submit(simulate.run, job, folder, deck, cells))
                       for ident, job, folder, deck, cells in planned]
            for ident, future in futures:
                results[ident].append(future.result())
                bar.update(1)
        return results


def evaluate_batch(batch, items, label):
    """Figures of each candidate at its jobs' corners, with the loop gain at each overlap's centre."""
    first = batch.run(items, label)
    found, errors, cpu = {}, {}, {}
    second_items = []
    for ident, candidate, _ in items:
        figures, failed = simulate.collect(first[ident])
        cpu[ident] = sum(r.cpu_s for r in first[ident])
        if failed:
            errors[ident] = "; ".join(failed)
            continue
        found[ident] = figures
        locked = {c: v for c, v in figures.items() if "quiescent:overlap_centre_v" in v}
        second_items.append((ident, candidate, simulate.centre_jobs(locked)))
    second_items = [item for item in second_items if item[2]]
    if second_items:
        second = batch.run(second_items, label + " centre")
        for ident, _, _ in second_items:
            more, failed = simulate.collect(second[ident])
            cpu[ident] += sum(r.cpu_s for r in second[ident])
            if failed:
                errors[ident] = "; ".join(failed)
                found.pop(ident, None)
                continue
            for corner, values in more.items():
                for key, value in values.items():
                    found[ident][corner][key.replace(key.split(":")[0], "loopgain@vin=centre")] = value
    return found, errors, cpu


# CONSTRAINTS
@dataclass(frozen=True)
class Margin:
    name: str
    value: float
    corner: str
    limit: float
    margin: float
    normalised: float


def _reduce(name, values, corner_names, minimum=None, maximum=None, scale=None):
    worsts = corners.reduce(values, corner_names, minimum, maximum)
    found = []
    for worst in worsts:
        limit = worst.limit
        size = scale if scale else abs(limit)
        label = name if len(worsts) == 1 else f"{name}_{worst.bound}"
        found.append(Margin(label, worst.value, worst.corner, limit, worst.margin, worst.margin / size))
    return found


def margins(design, figures, corner_names, area, ratios):
    """Each row and condition with its worst over the corners and its normalised margin."""
    found = []
    for name, worsts, reason in simulate.verdicts(design, figures, corner_names):
        if reason:
            continue
        for worst in worsts:
            label = name if len(worsts) == 1 else f"{name}_{worst.bound}"
            found.append(Margin(label, worst.value, worst.corner, worst.limit, worst.margin,
                                worst.margin / abs(worst.limit)))
    hold = {c: v["hold:ripple_mv"] for c, v in figures.items() if "hold:ripple_mv" in v}
    if hold:
        row = design.rows["hold_ripple"]
        found += _reduce("hold_ripple", hold, [c for c in corner_names if c in hold], maximum=row.maximum)
    rest = {c: v for c, v in figures.items() if "rest:rising_rest_pct" in v}
    named = [c for c in corner_names if c in rest]
    found += _reduce("class_ab", {c: rest[c]["rest:rising_rest_pct"] for c in named}, named, maximum=1.0)
    found += _reduce("upper_load_room", {c: rest[c]["rest:load_room_mv"] for c in named}, named, minimum=0.0,
                     scale=ROOM_SCALE_MV)
    control = {c: rest[c]["rest:mcn_vds_min_mv"] - 4000 * equations.thermal_voltage(design.corners[c].temp)
               for c in named}
    found += _reduce("control_room", control, named, minimum=0.0, scale=ROOM_SCALE_MV)
    found += _reduce("holding_ratio", ratios, list(ratios), minimum=1.0)
    found.append(Margin("area", area, "", 10000.0, 10000.0 - area, (10000.0 - area) / 10000.0))
    return found


# The screen constraint of a candidate that stage 2 did not simulate, or whose runs failed. A
# simulated candidate's violation is a sum of log(1 + miss) over about 25 constraints, well below
# this, so pymoo ranks every simulated candidate above every unsimulated one.
UNSIMULATED = 1000.0


def shortfall(normalised):
    """A constraint's value for pymoo, the negative margin, with a miss taken as log(1 + miss) so that
    one row missed a hundredfold does not outweigh every other row."""
    if normalised >= 0:
        return -normalised
    return math.log1p(-normalised)


def margin_of(value):
    """The normalised margin of a constraint's value, the inverse of shortfall."""
    value = float(value)
    return -value if value <= 0 else -math.expm1(value)


# THE RUN
@dataclass
class Settings:
    seed: int
    population: int
    generations: int
    finalists: int
    workers: int


def _digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


class Cache:
    """Every evaluation of a run, one JSON line each, so that a stopped run resumes without losing them."""

    def __init__(self, path, header):
        self.path = Path(path)
        self.entries = {}
        if self.path.exists():
            lines = self.path.read_text().splitlines()
            if not lines:
                raise OptimiseError(f"{self.path}: empty, remove it to start afresh")
            try:
                first = json.loads(lines[0])
            except json.JSONDecodeError:
                raise OptimiseError(f"{self.path}:1: not a JSON line") from None
            if first != header:
                differ = sorted(k for k in set(first) | set(header) if first.get(k) != header.get(k))
                raise OptimiseError(f"{self.path}: made by another run ({', '.join(differ)} differ), "
                                    f"remove it or choose another output folder")
            for number, line in enumerate(lines[1:], start=2):
                try:
                    entry = json.loads(line)
                except json.JSONDecodeError:
                    raise OptimiseError(f"{self.path}:{number}: not a JSON line") from None
                if not isinstance(entry, dict) or not isinstance(entry.get("stage"), str) \
                        or not isinstance(entry.get("key"), str):
                    raise OptimiseError(f"{self.path}:{number}: an evaluation without its stage and key")
                self.entries[(entry["stage"], entry["key"])] = entry
        else:
            self.path.parent.mkdir(parents=True, exist_ok=True)
            self.path.write_text(json.dumps(header, sort_keys=True) + "\n")

    def get(self, stage, key):
        return self.entries.get((stage, key))

    def put(self, entry):
        self.entries[(entry["stage"], entry["key"])] = entry
        with open(self.path, "a") as handle:
            handle.write(json.dumps(entry, sort_keys=True) + "\n")


class Run:
    def __init__(self, root, spec_path, settings, folder=None):
        self.root = Path(root)
        self.spec_path = Path(spec_path)
        self.target = spec.load(self.root / self.spec_path)
        self.name = self.target.name
        self.settings = settings
        base_path = self.root / BASE.format(design=self.name)
        start_path = self.root / START.format(design=self.name)
        if not base_path.exists() and not start_path.exists():
            raise OptimiseError(f"no sizing or start point of {self.name} under designs/{self.name}/")
        self.base_path = base_path if base_path.exists() else start_path
        self.base = sizings.load(self.base_path)
        self.variables_path = self.root / VARIABLES.format(design=self.name)
        self.variables = load_variables(self.variables_path, self.base, self.lengths())
        self.design = corners.design(self.root, self.name)
        self.corner_names = list(self.design.corners)
        self.screening, self.screening_source = screening_corners(self.root, self.name, self.corner_names)
        self.folder = self.root / (folder or FOLDER.format(design=self.name))
        self.wiring_path = self.root / wiring.TABLE.format(cell=self.name)
        self.allowance = wiring.read(self.wiring_path) if self.wiring_path.exists() else {}
        self.slopes = equations.mismatch_slopes(os.environ.get("PDK_ROOT", ""))
        self.areas = Areas()
        self.crossings = crossing_corners(self.target, self.design.corners)
        table = dict(self.design.corners)
        kits = {}
        kit = simulate.kit_library()
        for name, (corner, rescap) in self.crossings.items():
            table[name] = corner
            if rescap:
                kits[name] = passive_library(kit, corner.process, rescap, self.folder.resolve() / "kit").as_posix()
        self.batch = Batch(self.folder / "runs", table, kits, self.allowance,
                           self.wiring_path.relative_to(self.root).as_posix() if self.allowance else "",
                           affinity.workers(settings.workers))
        self.cache = Cache(self.folder / CACHE, self.header())
        self.commit, self.changed = simulate.commit(self.root)

    def lengths(self):
        found = set()
        for kind in sizings.KINDS:
            for length in devices.LENGTHS:
                found.add((kind, devices.WIDTH, float(length)))
        for shape in devices.shapes(self.root):
            found.add((shape[0], shape[1], float(shape[2])))
        return found

    def header(self):
        files = [self.spec_path, self.base_path.relative_to(self.root), self.variables_path.relative_to(self.root)]
        if self.allowance:
            files.append(self.wiring_path.relative_to(self.root))
        return {
            "design": self.name,
            "files": {p.as_posix(): simulate._sha256(self.root / p) for p in files},
            "templates": simulate.template_digests(),
            "seed": self.settings.seed,
            "population": self.settings.population,
        }

    # START POINTS
    def starts(self):
        found = []
        for path in (self.base_path, self.root / START.format(design=self.name)):
            if not path.exists():
                continue
            try:
                found.append((path, encode(self.variables, self.base, sizings.load(path))))
            except OptimiseError as error:
                raise OptimiseError(f"{path}: the start point lies outside the variable table: {error}") from None
        return found

    def first_population(self):
        rng = np.random.default_rng(self.settings.seed)
        rows = [vector for _, vector in self.starts()]
        low = np.array([v.bounds[0] for v in self.variables])
        high = np.array([v.bounds[1] for v in self.variables])
        while len(rows) < self.settings.population:
            rows.append(list(low + rng.random(len(low)) * (high - low)))
        return np.array(rows, dtype=float)

    # STAGE 1
    def stage1(self, vectors):
        """The equations' screen of each vector, from the cache where it was made before."""
        found = {}
        unscreened = {}
        for vector in vectors:
            key = key_of(self.variables, vector)
            entry = self.cache.get("stage1", key)
            if entry is not None:
                found[key] = entry
            else:
                unscreened.setdefault(key, vector)
        if unscreened:
            candidates = [(key, decode(self.variables, self.base, vector)) for key, vector in unscreened.items()]
            with ProcessPoolExecutor(self.batch.workers) as pool:
                futures = [(key, candidate, pool.submit(equations_task, self.root, self.corner_names, candidate,
                                                        self.target, self.slopes))
                           for key, candidate in candidates]
                for key, candidate, future in tqdm(futures, desc="stage 1, equations", unit="sizing", leave=False):
                    per_corner, error, cpu = future.result()
                    entry = {"stage": "stage1", "key": key, "cpu_s": cpu}
                    try:
                        entry["area_um2"] = self.areas(candidate)
                    except (drawing.LayoutError, placement.PlacementError) as failure:
                        error = error or f"layout: {failure}"
                    if not error:
                        try:
                            worst, rejected, screen_margins = judge_screen(per_corner, entry["area_um2"])
                        except OptimiseError as failure:
                            error = f"equations: {failure}"
                    if error:
                        entry.update(error=error, rejected={error.split(":")[0] if error.startswith("layout")
                                                            else "equations": 1.0})
                    else:
                        entry.update(worst={k: list(v) for k, v in worst.items()}, rejected=rejected,
                                     margins=screen_margins,
                                     ratios={c: v["holding_ratio"] for c, v in per_corner.items()})
                    self.cache.put(entry)
                    found[key] = entry
        return found

    # STAGE 2
    def simulate(self, stage, vectors, corner_names, seeds, holds=True, crossings=False):
        found = {}
        items = []
        for vector in vectors:
            key = key_of(self.variables, vector)
            entry = self.cache.get(stage, key)
            if entry is not None:
                found[key] = entry
                continue
            if any(item[0] == key for item in items):
                continue
            jobs = stage_jobs(corner_names, seeds, holds)
            if crossings:
                jobs += crossing_jobs(self.crossings)
            items.append((key, decode(self.variables, self.base, vector), jobs))
        if items:
            idents = {key: f"{stage}_{_digest(key)[:12]}" for key, _, _ in items}
            named = [(idents[key], candidate, jobs) for key, candidate, jobs in items]
            figures, errors, cpu = evaluate_batch(self.batch, named, stage.replace("stage", "stage "))
            for key, _, _ in items:
                ident = idents[key]
                entry = {"stage": stage, "key": key, "folder": ident, "cpu_s": cpu[ident],
                         "corners": corner_names, "seeds": list(seeds)}
                if ident in errors:
                    entry["error"] = errors[ident]
                else:
                    entry["figures"] = figures[ident]
                self.cache.put(entry)
                found[key] = entry
        return found

    def judged(self, screen, simulated, corner_names):
        """Margins of a simulated candidate, or the error that stopped its runs."""
        if "error" in simulated:
            return None, simulated["error"]
        figures = simulated["figures"]
        # The crossings are no corners of the configuration, so their rows are reduced apart.
        named = [c for c in corner_names if c in figures and c in self.design.corners]
        extra = {c: v for c, v in figures.items() if c not in self.design.corners}
        locked = {c: v for c, v in figures.items() if c in self.design.corners}
        try:
            found = margins(self.design, locked, named, screen["area_um2"], screen["ratios"])
            if extra:
                found += self.crossing_margins(extra)
        except corners.CornerError as error:
            return None, f"corner reduction: {error}"
        return found, None

    def crossing_margins(self, figures):
        found = []
        pm = {}
        hold = {}
        for corner, values in figures.items():
            taken = [v for k, v in values.items() if k.startswith("loopgain") and k.endswith(":pm_deg")]
            if taken:
                pm[corner] = min(taken)
            if "hold:ripple_mv" in values:
                hold[corner] = values["hold:ripple_mv"]
        row = self.design.rows
        if pm:
            found += _reduce("crossing_phase_margin", pm, list(pm), minimum=row["phase_margin"].minimum)
        if hold:
            found += _reduce("crossing_hold_ripple", hold, list(hold), maximum=row["hold_ripple"].maximum)
        return found

    # OBJECTIVES AND CONSTRAINTS
    def scores(self, vectors, screens, simulated, constraint_names):
        F, G = [], []
        for vector in vectors:
            key = key_of(self.variables, vector)
            screen = screens[key]
            entry = simulated.get(key)
            g = {name: 0.0 for name in constraint_names}
            if screen.get("rejected") or entry is None:
                area = screen.get("area_um2", 1e6)
                iq = screen["worst"]["iq_ua"][0] if "worst" in screen else 1e3
                least = min(screen["margins"].values()) if "margins" in screen else -10.0
                g["screen"] = UNSIMULATED * (1.0 + sum(screen.get("rejected", {}).values()))
                F.append([area, iq, -least])
                G.append([g[name] for name in constraint_names])
                continue
            found, error = self.judged(screen, entry, entry["corners"])
            if error:
                g["screen"] = UNSIMULATED
                F.append([screen["area_um2"], screen["worst"]["iq_ua"][0], 10.0])
                G.append([g[name] for name in constraint_names])
                continue
            for margin in found:
                if margin.name in g:
                    g[margin.name] = shortfall(margin.normalised)
            iq = max(m.value for m in found if m.name == "iq")
            F.append([screen["area_um2"], iq, shortfall(min(m.normalised for m in found))])
            G.append([g[name] for name in constraint_names])
        return np.array(F, dtype=float), np.array(G, dtype=float)

    def constraint_names(self):
        names = []
        for name, row in self.design.rows.items():
            if name in simulate.TWO_SIDED:
                names += [f"{name}_min", f"{name}_max"]
            elif name in simulate.ROWS and not row.own_corners and (row.minimum is not None or row.maximum is not None):
                names.append(name)
        return names + ["hold_ripple", "class_ab", "upper_load_room", "control_room", "holding_ratio", "area",
                        "screen"]

    def evaluate(self, vectors):
        screens = self.stage1(vectors)
        passed = [v for v in vectors if not screens[key_of(self.variables, v)].get("rejected")]
        simulated = self.simulate("stage2", passed, self.screening, simulate.SEEDS) if passed else {}
        return screens, simulated

    def optimise(self):
        from pymoo.algorithms.moo.nsga2 import NSGA2
        from pymoo.core.evaluator import Evaluator
        from pymoo.core.problem import Problem
        from pymoo.core.repair import Repair
        from pymoo.problems.static import StaticProblem

        integer = np.array([v.integer for v in self.variables])
        names = self.constraint_names()

        class Rounding(Repair):
            def _do(self, problem, X, **kwargs):
                X = np.clip(X, problem.xl, problem.xu)
                X[:, integer] = np.round(X[:, integer])
                return X

        bounds = np.array([v.bounds for v in self.variables])
        problem = Problem(n_var=len(self.variables), n_obj=3, n_ieq_constr=len(names), xl=bounds[:, 0],
                          xu=bounds[:, 1])
        first = self.first_population()
        algorithm = NSGA2(pop_size=self.settings.population, sampling=first, repair=Rounding(),
                          eliminate_duplicates=True)
        algorithm.setup(problem, termination=("n_gen", self.settings.generations), seed=self.settings.seed,
                        verbose=False)
        history = []
        with tqdm(total=self.settings.generations, desc="generations", unit="gen") as bar:
            while algorithm.has_next():
                population = algorithm.ask()
                X = population.get("X")
                screens, simulated = self.evaluate(X)
                F, G = self.scores(X, screens, simulated, names)
                Evaluator().eval(StaticProblem(problem, F=F, G=G), population)
                algorithm.tell(infills=population)
                history.append([key_of(self.variables, x) for x in X])
                bar.update(1)
        final = algorithm.pop
        return final, names, history

    # STAGE 3
    def reached(self):
        """Keys of the candidates that ran through stage 2."""
        return {key for (stage, key), entry in self.cache.entries.items() if stage == "stage2" and "error" not in entry}

    def finalists(self, final, names):
        """Members of the last population that ran through stage 2, the feasible first, then the least violating."""
        reached = self.reached()
        X = final.get("X")
        F = final.get("F")
        G = final.get("G")
        violation = np.maximum(G, 0).sum(axis=1)
        order = sorted(range(len(X)), key=lambda i: (violation[i] > 0, violation[i], F[i][2], F[i][0], F[i][1],
                                                     key_of(self.variables, X[i])))
        chosen, seen = [], set()
        for index in order:
            key = key_of(self.variables, X[index])
            if key in seen or key not in reached:
                continue
            seen.add(key)
            chosen.append((X[index], bool(violation[index] == 0)))
            if len(chosen) == self.settings.finalists:
                break
        return chosen

    def stage3(self, finalists):
        vectors = [vector for vector, _ in finalists]
        return self.simulate("stage3", vectors, self.corner_names, simulate.SEEDS, holds=True, crossings=True)

    def second_seeds(self, vector):
        """The chosen sizing's samples on the second, disjoint set of seeds at every corner."""
        key = key_of(self.variables, vector)
        entry = self.cache.get("seeds", key)
        if entry is None:
            ident = f"seeds_{_digest(key)[:12]}"
            jobs = [simulate.sample_job(corner, SECOND_SEEDS) for corner in self.corner_names]
            figures, errors, cpu = evaluate_batch(self.batch, [(ident, decode(self.variables, self.base, vector), jobs)],
                                                  "second seeds")
            entry = {"stage": "seeds", "key": key, "folder": ident, "cpu_s": cpu[ident],
                     "corners": self.corner_names, "seeds": list(SECOND_SEEDS)}
            if ident in errors:
                entry["error"] = errors[ident]
            else:
                entry["figures"] = figures[ident]
            self.cache.put(entry)
        return entry

    def sample_margins(self, entry):
        """The mismatch rows of the second seed set, each with its margin."""
        if "error" in entry:
            return None, entry["error"]
        figures = entry["figures"]
        found = []
        for name, row in self.design.rows.items():
            if name in simulate.TWO_SIDED:
                sides = simulate.TWO_SIDED[name]
            elif simulate.ROWS.get(name, ("",))[0] == "mismatch" and not row.own_corners:
                template, figure = simulate.ROWS[name]
                sides = (("min" if row.minimum is not None else "max", template, figure),)
            else:
                continue
            for bound, template, figure in sides:
                values = simulate.row_figures(figures, template, figure, bound)
                limits = {"minimum": row.minimum} if bound == "min" else {"maximum": row.maximum}
                label = f"{name}_{bound}" if len(sides) > 1 else name
                try:
                    found += _reduce(label, values, self.corner_names, **limits)
                except corners.CornerError as error:
                    return None, f"corner reduction: {error}"
        return found, None


def cpu_of(entries):
    return sum(entry.get("cpu_s", 0.0) for entry in entries)


# WRITING
def sizing_text(candidate, command, record):
    lines = [f"# Generated by `{command}`, the sizing chosen in {record}. Do not edit.", "", "[design]"]
    lines += [f"{key} = {start._value(value)}" for key, value in candidate.design.items()]
    for device in candidate.devices:
        lines += ["", "[[device]]"]
        lines += [f"{field} = {start._value(getattr(device, field))}"
                  for field in ("name", "kind", "d", "g", "s", "w", "l", "fingers", "units")]
    for capacitor in candidate.capacitors:
        lines += ["", "[[capacitor]]"]
        lines += [f"{field} = {start._value(getattr(capacitor, field))}"
                  for field in ("name", "top", "bottom", "w", "l", "units")]
    return "\n".join(lines) + "\n"


def _toml(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else json.dumps(str(value))
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml(v) for v in value) + "]"
    raise OptimiseError(f"cannot write {value!r} into the record")


def _key(key):
    # A key with a slash or a dot, such as a file's path, is quoted.
    return key if key.replace("_", "").replace("-", "").isalnum() else json.dumps(key)


def _table(name, entries):
    return [f"[{name}]"] + [f"{_key(key)} = {_toml(value)}" for key, value in entries.items()]


def front_rows(run, final, names):
    """The non-dominated members of the last population with each objective and constraint, among the
    feasible ones, or where none is feasible among those that stage 2 simulated."""
    from pymoo.util.nds.non_dominated_sorting import NonDominatedSorting

    F = final.get("F")
    G = final.get("G")
    X = final.get("X")
    violation = np.maximum(G, 0).sum(axis=1)
    feasible = [i for i in range(len(X)) if violation[i] == 0]
    simulated = [i for i in range(len(X)) if violation[i] < UNSIMULATED]
    pool = feasible or simulated or list(range(len(X)))
    fronts = NonDominatedSorting().do(F[pool], only_non_dominated_front=True)
    rows, seen = [], set()
    for index in sorted((pool[i] for i in fronts), key=lambda i: (F[i][2], F[i][0], F[i][1],
                                                                   key_of(run.variables, X[i]))):
        key = key_of(run.variables, X[index])
        if key in seen:
            continue
        seen.add(key)
        row = {"key": key, "feasible": bool(violation[index] == 0), "area_um2": float(F[index][0]),
               "iq_ua": float(F[index][1]), "least_margin": margin_of(F[index][2])}
        row.update({f"margin_{name}": margin_of(G[index][j]) for j, name in enumerate(names) if name != "screen"})
        row["screen"] = float(G[index][names.index("screen")]) if "screen" in names else 0.0
        rows.append(row)
    return rows


def csv_text(rows, command):
    if not rows:
        return f"# Generated by `{command}`. No row.\n"
    columns = list(rows[0])
    for row in rows[1:]:
        columns += [c for c in row if c not in columns]
    lines = [f"# Generated by `{command}`. Do not edit.", ",".join(columns)]
    for row in rows:
        cells = []
        for column in columns:
            value = row.get(column, "")
            if isinstance(value, float):
                value = f"{value:.6g}"
            value = str(value)
            cells.append('"' + value.replace('"', '""') + '"' if "," in value or '"' in value else value)
        lines.append(",".join(cells))
    return "\n".join(lines) + "\n"


# The simulated figure that each screened figure stands for, with the pick of its worst and a
# scale to the screen's unit. The control margin is left out, since the rest template reads
# GP - B without the 4 Ut that the equations take off.
COUNTERPARTS = {
    "iq_ua": ("quiescent", "iq_ua", max, 1.0),
    "slew_rise": ("step", "slew_rise", min, 1.0),
    "slew_fall": ("step", "slew_fall", min, 1.0),
    "phase_margin": ("loopgain", "pm_deg", min, 1.0),
    "follower_error_mv": ("follower", "error_mv", max, 1.0),
    "loads_v": ("rest", "load_room_mv", min, 1e-3),
    "rising_share_pct": ("rest", "rising_rest_pct", max, 1.0),
}


def screen_rows(run):
    """Each candidate that both stage 1 and stage 2 saw, with the equations' worst over every corner
    and the templates' worst over the screening corners of each screened figure."""
    rows = []
    for (stage, key), entry in sorted(run.cache.entries.items()):
        if stage != "stage2" or "figures" not in entry:
            continue
        screen = run.cache.get("stage1", key)
        row = {"key": key}
        for figure, (template, name, pick, scale) in COUNTERPARTS.items():
            values = [(abs(v) if name == "error_mv" else v) * scale for c, found in entry["figures"].items()
                      for k, v in found.items() if k.split("@")[0].split(":")[0] == template and k.endswith(":" + name)]
            row[f"equations_{figure}"] = screen["worst"][figure][0]
            row[f"equations_{figure}_corner"] = screen["worst"][figure][1]
            row[f"templates_{figure}"] = pick(values) if values else float("nan")
        sigmas = [v for found in entry["figures"].values() for k, v in found.items()
                  if k.startswith("mismatch:vos_") and k.endswith("_sigma_mv")]
        row["equations_offset_sigma_mv"] = screen["worst"]["offset_sigma_mv"][0]
        row["templates_offset_sigma_mv"] = max(sigmas) if sigmas else float("nan")
        rows.append(row)
    return rows


def size(root, spec_path, settings, folder=None, command="tahsize size", views=True):
    """Runs the three stages and writes the chosen sizing, its record, the front and the stage 3 rows."""
    return finish(Run(root, spec_path, settings, folder), command, views)


def finish(run, command, views=True):
    settings = run.settings
    final, names, history = run.optimise()
    stage1 = [e for (stage, _), e in run.cache.entries.items() if stage == "stage1"]
    stage2 = [e for (stage, _), e in run.cache.entries.items() if stage == "stage2"]
    rejected = {}
    for entry in stage1:
        for reason in entry.get("rejected", {}):
            rejected[reason] = rejected.get(reason, 0) + 1
    front = front_rows(run, final, names)
    finalists = run.finalists(final, names)
    if not finalists:
        raise OptimiseError(f"no candidate of {len(stage1)} passed the equations' screen and ran through stage 2, "
                            f"so stage 3 has no finalist ({run.cache.path} holds the screen's figures)")
    results = run.stage3(finalists)
    judged = []
    for vector, feasible_before in finalists:
        key = key_of(run.variables, vector)
        screen = run.cache.get("stage1", key)
        found, error = run.judged(screen, results[key], run.corner_names + list(run.crossings))
        judged.append((vector, key, feasible_before, found, error))
    ranked = sorted(judged, key=lambda item: (item[3] is None, sum(max(0.0, -m.normalised) for m in item[3] or []),
                                              -min((m.normalised for m in item[3] or []), default=-1e9)))
    vector, key, feasible_before, found, error = ranked[0]
    met = found is not None and all(m.margin >= 0 for m in found)
    seeds_entry = run.second_seeds(vector)
    second, second_error = run.sample_margins(seeds_entry)
    second_met = second is not None and all(m.margin >= 0 for m in second)
    if found is None:
        reason = f"no finalist ran through stage 3 ({error}), so the first by the population's rank stands"
    elif met:
        reason = "it meets every row and condition at every corner and crossing, with the largest least margin"
    else:
        missed = sorted({m.name for m in found if m.margin < 0})
        reason = (f"no finalist met every row at stage 3, and it misses the fewest by normalised margin "
                  f"({', '.join(missed)})")
    chosen = decode(run.variables, run.base, vector)
    out = run.folder
    record_path = out / "record.toml"
    origin = f"{command}, from {run.base_path.relative_to(run.root).as_posix()}"
    chosen = dataclasses.replace(chosen, design={**chosen.design, "origin": origin})
    sizing_path = out / "sizing.toml"
    sizing_path.write_text(sizing_text(chosen, command, f"{record_path.name} beside it"))
    # RECORD
    stage3_cpu = cpu_of(results.values())
    lines = [f"# Generated by `{command}`. Do not edit.", ""]
    lines += _table("run", {
        "design": run.name, "spec": run.spec_path.as_posix(), "spec_sha256": run.target.sha256,
        "commit": run.commit, "changed_files": run.changed,
        "base": run.base_path.relative_to(run.root).as_posix(),
        "variables": run.variables_path.relative_to(run.root).as_posix(),
        "wiring": run.wiring_path.relative_to(run.root).as_posix() if run.allowance else "",
        "seed": settings.seed, "population": settings.population, "generations": settings.generations,
        "finalists": settings.finalists, "workers": run.batch.workers,
        "screening_corners": run.screening, "screening_source": run.screening_source,
        "crossings": list(run.crossings), "seeds": list(simulate.SEEDS), "second_seeds": list(SECOND_SEEDS),
        "constraints": names,
    })
    lines += [""] + _table("run.files_sha256", run.header()["files"])
    lines += [""] + _table("run.templates_sha256", simulate.template_digests())
    lines += [""] + _table("stage1", {"candidates": len(stage1), "rejected": sum(1 for e in stage1 if e.get("rejected")),
                                      "cpu_s": round(cpu_of(stage1), 1)})
    lines += [""] + _table("stage1.rejected_by", dict(sorted(rejected.items())) or {"none": 0})
    lines += [""] + _table("stage2", {"candidates": len(stage2), "failed": sum(1 for e in stage2 if "error" in e),
                                      "cpu_s": round(cpu_of(stage2), 1)})
    lines += [""] + _table("stage3", {"candidates": len(results), "cpu_s": round(stage3_cpu, 1),
                                      "second_seeds_cpu_s": round(seeds_entry.get("cpu_s", 0.0), 1)})
    lines += [""] + _table("chosen", {"key": key, "feasible_at_stage2": feasible_before, "met_at_stage3": met,
                                      "second_seeds_met": second_met, "reason": reason,
                                      "sizing": sizing_path.name})
    for margin in (found or []) + [dataclasses.replace(m, name=f"second_seeds_{m.name}") for m in second or []]:
        lines += ["", "[[chosen.row]]"]
        lines += [f"{k} = {_toml(v)}" for k, v in dataclasses.asdict(margin).items()]
    if error:
        lines += ["", f"# stage 3 of the chosen sizing failed: {error}"]
    if second_error:
        lines += ["", f"# the second seed set failed: {second_error}"]
    record_path.write_text("\n".join(lines) + "\n")
    # FRONT AND FINALISTS
    (out / "front.csv").write_text(csv_text(front, command))
    finals = []
    for vector_f, key_f, before, found_f, error_f in judged:
        row = {"key": key_f, "feasible_at_stage2": before, "error": error_f or ""}
        row.update({f"margin_{m.name}": m.normalised for m in found_f or []})
        row.update({f"worst_{m.name}": m.value for m in found_f or []})
        row.update({f"corner_{m.name}": m.corner for m in found_f or []})
        finals.append(row)
    (out / "stage3.csv").write_text(csv_text(finals, command))
    (out / "generations.json").write_text(json.dumps(history, indent=1) + "\n")
    (out / "screen.csv").write_text(csv_text(screen_rows(run), command))
    written = [sizing_path, record_path, out / "front.csv", out / "stage3.csv", out / "screen.csv"]
    if views:
        written.append(netlist.write(chosen, sizing_path.as_posix(), out))
        tcl = drawing.write(chosen, sizing_path.as_posix(), out)
        written += [tcl, drawing.build(tcl, out / "layout")]
    return written, met, second_met, reason
