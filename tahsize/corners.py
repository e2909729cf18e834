import math
from dataclasses import dataclass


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
