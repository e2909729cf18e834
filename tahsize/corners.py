import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Each design's signoff configuration, and the locked limits that it includes. A design
# without a configuration yet has only the shared lock's copy of its limits.
CONFIGURATION = "signoff/{design}.toml"
LOCKED = "signoff/{design}.limits.toml"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Worst:
    bound: str
    value: float
    corner: str
    limit: float | None
    margin: float | None

    @property
    def met(self):
        return self.margin is None or self.margin >= 0


def _value(corner, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerError(f"corner {corner}: figure {value!r} is not a number")
    if not math.isfinite(value):
        raise CornerError(f"corner {corner}: figure {value!r} is not finite")
    return float(value)


def reduce(figures, corners, minimum=None, maximum=None, worst=None):
    """Worst value of one row over the corners, with its corner and margin.

    A row with a minimum is worst at its least value, one with a maximum at its
    greatest, and a two-sided row gives both ends. A figure without a limit names
    its worst end with worst="min" or "max" and has no margin.
    """
    if not corners:
        raise CornerError("no corners to reduce over")
    missing = [corner for corner in corners if corner not in figures]
    if missing:
        raise CornerError(f"no figure at corner {', '.join(missing)}")
    extra = sorted(set(figures) - set(corners))
    if extra:
        raise CornerError(f"figure at unknown corner {', '.join(extra)}")
    values = {corner: _value(corner, figures[corner]) for corner in corners}
    bounds = []
    if minimum is not None:
        bounds.append(("min", _value("limit", minimum)))
    if maximum is not None:
        bounds.append(("max", _value("limit", maximum)))
    if not bounds:
        if worst not in ("min", "max"):
            raise CornerError("a row needs a minimum, a maximum or worst='min' or 'max'")
        bounds.append((worst, None))
    elif worst is not None:
        raise CornerError("worst is only for a row without limits")
    result = []
    for bound, limit in bounds:
        pick = min if bound == "min" else max
        corner = pick(corners, key=lambda name: values[name])
        value = values[corner]
        margin = None if limit is None else (value - limit if bound == "min" else limit - value)
        result.append(Worst(bound, value, corner, limit, margin))
    return tuple(result)


# CORNERS AND ROWS OF A DESIGN
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: int
    params: dict
    vdd: float | None = None


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    own_corners: bool
    source: str
    about: str


@dataclass(frozen=True)
class Design:
    name: str
    files: tuple
    corners: dict
    rows: dict

    def reduce(self, row, figures, worst=None):
        """Worst of one row over the design's corners, with that row's limits.

        A row without a limit has a worst end only when it is a stretch row and
        the caller names the end with worst="min" or "max".
        """
        if row not in self.rows:
            raise CornerError(f"{', '.join(self.files)}: no row {row}")
        found = self.rows[row]
        where = f"{found.source}: row {row}"
        if found.own_corners:
            raise CornerError(f"{where} names its own corners, which this reduction does not follow")
        if found.minimum is None and found.maximum is None:
            if worst is None:
                raise CornerError(f"{where} has no limit, and no worst end was asked for")
            if not found.stretch:
                raise CornerError(f"{where} has no limit and is not a stretch row")
        elif worst is not None:
            raise CornerError(f"{where} has a limit, which sets its worst end")
        try:
            return reduce(figures, list(self.corners), found.minimum, found.maximum, worst)
        except CornerError as error:
            raise CornerError(f"{where}: {error}") from None


def design(root, name):
    """Corners and rows of signoff/NAME.toml and of the limits files that it includes."""
    return _read(root, name, CONFIGURATION.format(design=name))


def of_specification(root, name):
    """The design's configuration, or the lock's limits file alone while it has none."""
    if (Path(root) / CONFIGURATION.format(design=name)).exists():
        return design(root, name)
    locked = LOCKED.format(design=name)
    if not (Path(root) / locked).exists():
        raise CornerError(f"{CONFIGURATION.format(design=name)}, {locked}: neither file exists")
    return _read(root, name, locked)


def _read(root, name, first):
    corners, rows, files = {}, {}, []
    pending = [(first, None)]
    while pending:
        source, parent = pending.pop(0)
        if source in files:
            raise CornerError(f"{source}: included twice, the second time by {parent}")
        files.append(source)
        data = _toml(Path(root) / source, source, parent)
        for included in _includes(data, source):
            pending.append((included, source))
        for corner in _corners(data, source):
            if corner.name in corners:
                raise CornerError(f"{source}: corner {corner.name} given twice")
            corners[corner.name] = corner
        for row in _rows(data, source):
            if row.name in rows:
                raise CornerError(f"{source}: row {row.name} given twice, first in {rows[row.name].source}")
            rows[row.name] = row
    if not corners:
        raise CornerError(f"{', '.join(files)}: no corners")
    return Design(name, tuple(files), corners, rows)


def _toml(path, source, parent):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        by = f", included by {parent}" if parent else ""
        raise CornerError(f"{source}{by}: cannot read: {error}") from None


def _includes(data, source):
    found = data.get("include", [])
    found = [found] if isinstance(found, str) else found
    if not isinstance(found, list) or not all(isinstance(path, str) for path in found):
        raise CornerError(f"{source}: garbled include {data['include']!r}")
    # signoff expands variables and patterns in a path, which this reader does not.
    for path in found:
        if "$" in path or "*" in path:
            raise CornerError(f"{source}: include {path} has a variable or pattern, which this reader does not follow")
    return found


def _entries(data, key, what, source):
    entries = data.get(key, [])
    if not isinstance(entries, list):
        raise CornerError(f"{source}: garbled {what} table {entries!r}")
    for entry in entries:
        if not isinstance(entry, dict):
            raise CornerError(f"{source}: garbled {what} {entry!r}")
    return entries


def _corners(data, source):
    found = []
    for entry in _entries(data, "corner", "corner", source):
        missing = [key for key in ("name", "process", "temp") if key not in entry]
        if missing:
            raise CornerError(f"{source}: garbled corner {entry!r}, no {', '.join(missing)}")
        name, process, temp = entry["name"], entry["process"], entry["temp"]
        params = entry.get("params", {})
        vdd = entry.get("vdd")
        if (not isinstance(name, str) or not isinstance(process, str) or type(temp) is not int
                or not isinstance(params, dict)):
            raise CornerError(f"{source}: garbled corner {entry!r}")
        if vdd is not None and (isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0):
            raise CornerError(f"{source}: garbled vdd of corner {entry!r}")
        found.append(Corner(name, process, temp, params, None if vdd is None else float(vdd)))
    return found


def _rows(data, source):
    found = []
    for entry in _entries(data, "spec", "row", source):
        if not isinstance(entry.get("name"), str):
            raise CornerError(f"{source}: garbled row {entry!r}")
        where = f"{source}: row {entry['name']}"
        if not isinstance(entry.get("figure"), str):
            raise CornerError(f"{where}: no figure")
        limits = []
        for key in ("min", "max"):
            value = entry.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value)):
                raise CornerError(f"{where}: garbled {key} {value!r}")
            limits.append(None if value is None else float(value))
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            raise CornerError(f"{where}: garbled stretch {stretch!r}")
        # signoff's table names a row by its about text, or by its name where it has none.
        about = entry.get("about", entry["name"])
        if not isinstance(about, str):
            raise CornerError(f"{where}: garbled about {about!r}")
        found.append(Row(entry["name"], entry["figure"], *limits, stretch, "corners" in entry, source, about))
    return found
