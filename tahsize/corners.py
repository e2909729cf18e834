import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Locked limits of the specification, which hold its corners.
LIMITS = "signoff/buffer_50p.limits.toml"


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


# CORNERS OF THE SPECIFICATION
def spec_corners(root):
    """Process and temperature of each corner of the locked limits, by corner name."""
    path = Path(root) / LIMITS
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: cannot read corners: {error}") from None
    entries = data.get("corner", [])
    if not isinstance(entries, list):
        raise CornerError(f"{path}: garbled corner table {entries!r}")
    found = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise CornerError(f"{path}: garbled corner {entry!r}")
        missing = [key for key in ("name", "process", "temp") if key not in entry]
        if missing:
            raise CornerError(f"{path}: garbled corner {entry!r}, no {', '.join(missing)}")
        name, process, temp = entry["name"], entry["process"], entry["temp"]
        if not isinstance(name, str) or not isinstance(process, str) or type(temp) is not int:
            raise CornerError(f"{path}: garbled corner {entry!r}")
        if name in found:
            raise CornerError(f"{path}: corner {name} given twice")
        found[name] = (process, temp)
    if not found:
        raise CornerError(f"{path}: no corners")
    return found
