import hashlib
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130"
# The kit's 1.8 V devices are rated from 1.62 to 1.98 V.
KIT_SUPPLY_V = (1.62, 1.98)

# LAYOUT OF A SPEC FILE
TEXTS = {"name": "name", "kit": "kit"}
TABLES = {
    "load": {"capacitance_pf": "load_pf"},
    "supply": {"vdd_v": "vdd_v", "min_v": "vdd_min_v", "max_v": "vdd_max_v"},
    "current": {"quiescent_max_ua": "quiescent_max_ua", "ibn_ua": "ibn_ua", "ibp_ua": "ibp_ua"},
    "input": {"min_v": "input_min_v", "max_v": "input_max_v"},
    "bias_range": {"scale_min": "bias_scale_min", "scale_max": "bias_scale_max"},
}
POSITIVE = ("load.capacitance_pf", "supply.vdd_v", "current.quiescent_max_ua",
            "current.ibn_ua", "current.ibp_ua", "bias_range.scale_min")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    name: str
    kit: str
    load_pf: float
    vdd_v: float
    vdd_min_v: float
    vdd_max_v: float
    quiescent_max_ua: float
    ibn_ua: float
    ibp_ua: float
    input_min_v: float
    input_max_v: float
    bias_scale_min: float
    bias_scale_max: float
    path: Path
    sha256: str


def _read(path):
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise SpecError(f"{path}: no such spec file") from None
    except OSError as error:
        raise SpecError(f"{path}: cannot read spec file: {error}") from None
    try:
        data = tomllib.loads(raw.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{path}: not valid TOML: {error}") from None
    return raw, data


def _unknown(path, names, known, where):
    extra = sorted(set(names) - set(known))
    if extra:
        keys = ", ".join(f"{where}{name}" for name in extra)
        raise SpecError(f"{path}: unknown key or table {keys}")


def _text(path, data, key):
    if key not in data:
        raise SpecError(f"{path}: missing key {key}")
    value = data[key]
    if not isinstance(value, str) or not value:
        raise SpecError(f"{path}: {key} must be a non-empty string, got {value!r}")
    return value


def _number(path, table, key, where):
    if key not in table:
        raise SpecError(f"{path}: missing key {where}")
    value = table[key]
    # TOML booleans are Python bools, which are ints.
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{path}: {where} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise SpecError(f"{path}: {where} must be finite, got {value!r}")
    return float(value)


def load(path):
    path = Path(path)
    raw, data = _read(path)

    # SHAPE AND TYPES
    _unknown(path, data, [*TEXTS, *TABLES], "")
    fields = {field: _text(path, data, key) for key, field in TEXTS.items()}
    values = {}
    for table_name, keys in TABLES.items():
        if table_name not in data:
            raise SpecError(f"{path}: missing table [{table_name}]")
        table = data[table_name]
        if not isinstance(table, dict):
            raise SpecError(f"{path}: {table_name} must be a table, got {table!r}")
        _unknown(path, table, keys, f"{table_name}.")
        for key, field in keys.items():
            where = f"{table_name}.{key}"
            values[where] = fields[field] = _number(path, table, key, where)

    # KIT
    if fields["kit"] != KIT:
        raise SpecError(f"{path}: kit must be {KIT!r}, got {fields['kit']!r}")

    # POSITIVE QUANTITIES
    for where in POSITIVE:
        if values[where] <= 0:
            raise SpecError(f"{path}: {where} must be positive, got {values[where]:g}")

    # SUPPLY RANGE
    # The locked table is at the nominal supply, and the crossings run at both ends of this range.
    least, most = fields["vdd_min_v"], fields["vdd_max_v"]
    if least < KIT_SUPPLY_V[0]:
        raise SpecError(f"{path}: supply.min_v {least:g} is below the kit's {KIT_SUPPLY_V[0]:g} V")
    if most > KIT_SUPPLY_V[1]:
        raise SpecError(f"{path}: supply.max_v {most:g} is above the kit's {KIT_SUPPLY_V[1]:g} V")
    if not least <= fields["vdd_v"] <= most:
        raise SpecError(f"{path}: supply.vdd_v {fields['vdd_v']:g} must lie between supply.min_v {least:g}"
                        f" and supply.max_v {most:g}")

    # INPUT RANGE
    low, high, vdd = fields["input_min_v"], fields["input_max_v"], fields["vdd_v"]
    if low < 0:
        raise SpecError(f"{path}: input.min_v {low:g} is below 0 V")
    if high > vdd:
        raise SpecError(f"{path}: input.max_v {high:g} is above supply.vdd_v {vdd:g}")
    if low >= high:
        raise SpecError(f"{path}: input.min_v {low:g} must be below input.max_v {high:g}")

    # BIAS RANGE
    if not fields["bias_scale_min"] <= 1 <= fields["bias_scale_max"]:
        raise SpecError(f"{path}: bias_range.scale_min {fields['bias_scale_min']:g} and"
                        f" bias_range.scale_max {fields['bias_scale_max']:g} must hold 1 between them")

    # BIAS BUDGET
    # A bias sum equal to the budget passes.
    bias = fields["ibn_ua"] + fields["ibp_ua"]
    budget = fields["quiescent_max_ua"]
    if bias > budget:
        raise SpecError(f"{path}: current.ibn_ua + current.ibp_ua = {bias:g} exceeds"
                        f" current.quiescent_max_ua {budget:g}")

    return Spec(**fields, path=path, sha256=hashlib.sha256(raw).hexdigest())
