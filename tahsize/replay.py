import csv
import math
import re
import subprocess
from pathlib import Path

# LIMITS OF THE REPLAY
# The plan's bounds ("Replay" in the architecture): deterministic figures within 3 % or 0.5 mV,
# the mean of the samples within 3 sigma / sqrt(n) plus 0.5 mV, and sigma within 35 %.
RELATIVE = 0.03
ABSOLUTE_MV = 0.5
SIGMA_RELATIVE = 0.35
# Rising and falling slew must differ by more than this many tolerances at one replayed corner.
EDGE_FACTOR = 3
TYPICAL = "tt_27"

# FIGURES AND BENCHES
# Each template figure with the bench that the replay holds it to and that bench's figure. The
# steps start from rest, as the benches do, and the loop gain is held at the row's levels.
LEVELS = ("0.2", "0.65", "0.7", "1.0", "1.6")
DETERMINISTIC = (
    ("step@start=rest:slew_rise", "step", "slew_rise", "ibscale=1.0"),
    ("step@start=rest:slew_fall", "step", "slew_fall", "ibscale=1.0"),
    ("step@start=rest:boost_rise", "step", "boost_rise", "ibscale=1.0"),
    ("step@start=rest:boost_fall", "step", "boost_fall", "ibscale=1.0"),
    ("step@start=rest:final_error_mv", "step", "final_error_mv", "ibscale=1.0"),
    ("smallstep@start=rest:slew_rise", "smallstep", "slew_rise", ""),
    ("smallstep@start=rest:slew_fall", "smallstep", "slew_fall", ""),
    *((f"loopgain@vin={float(level):g}:pm_deg", "loopgain", "pm_deg", f"vin={level}") for level in LEVELS),
    ("quiescent:iq_ua", "quiescent", "iq_ua", "ibscale=1.0"),
    ("follower:error_mv", "follower", "error_mv", ""),
    ("follower:vos_0v2_mv", "offset", "vos_mv", "vin=0.2"),
    ("follower:vos_0v9_mv", "offset", "vos_mv", "vin=0.9"),
    ("follower:vos_1v6_mv", "offset", "vos_mv", "vin=1.6"),
)
# The benches that the schematic leg runs, with the settings of each. The offset and quiescent
# benches run without mismatch, since the mismatch bench draws the samples at every corner.
# The step and quiescent benches run at the nominal bias only, since --corner would otherwise run
# the rows of both ends of the bias range at every replayed corner.
SCHEMATIC_BENCHES = {
    "step": ["--at", "ibscale=1"],
    "smallstep": [],
    "loopgain": [],
    "quiescent": ["--samples", "0", "--at", "ibscale=1"],
    "follower": [],
    "offset": ["--samples", "0", "--at", "vin=0.2,0.9,1.6"],
    "mismatch": [],
}
OFFSET_LEVELS = (("0v2", "vos_0v2_mv"), ("0v9", "vos_0v9_mv"), ("1v6", "vos_1v6_mv"))
# The rows of a whole signoff run that the extracted leg reads, with the template figure of each.
# The samples of the extracted netlist are other draws than the schematic's, so the mismatch
# rows are compared as statistics.
EXTRACTED_ROWS = (
    ("step@start=rest:slew_rise", "slew_rise", ""),
    ("step@start=rest:slew_fall", "slew_fall", ""),
    ("step@start=rest:boost_rise", "boost_rise", ""),
    ("step@start=rest:boost_fall", "boost_fall", ""),
    ("step@start=rest:final_error_mv", "step_final_error", ""),
    ("smallstep@start=rest:slew_rise", "slew_small_rise", ""),
    ("smallstep@start=rest:slew_fall", "slew_small_fall", ""),
    *((f"loopgain@vin={float(level):g}:pm_deg", "phase_margin", f" vin={level}") for level in LEVELS),
    ("quiescent:iq_ua", "iq", ""),
    ("follower:error_mv", "follower_error", ""),
)


class ReplayError(RuntimeError):
    pass


# CORNERS OF THE REPLAY
def replay_corners(figures):
    """tt_27 and the two other corners where the full step's rising and falling slew differ most."""
    spread = {}
    for corner, found in figures.items():
        try:
            rise, fall = found["step@start=rest:slew_rise"], found["step@start=rest:slew_fall"]
        except KeyError:
            raise ReplayError(f"no slew of the full step at {corner}") from None
        if rise <= 0 or fall <= 0:
            raise ReplayError(f"slew {rise:g} or {fall:g} at {corner} is not positive")
        spread[corner] = max(rise, fall) / min(rise, fall)
    if TYPICAL not in spread:
        raise ReplayError(f"no figures at {TYPICAL}")
    others = sorted((c for c in spread if c != TYPICAL), key=lambda c: (-spread[c], c))
    if len(others) < 2:
        raise ReplayError("fewer than two corners besides tt_27")
    return [TYPICAL, *others[:2]]


def edges_apart(figures, corner_names, tolerance=RELATIVE):
    """The corners whose rising and falling slew differ by more than EDGE_FACTOR tolerances."""
    found = []
    for corner in corner_names:
        rise = figures[corner]["step@start=rest:slew_rise"]
        fall = figures[corner]["step@start=rest:slew_fall"]
        if abs(rise - fall) > EDGE_FACTOR * tolerance * min(abs(rise), abs(fall)):
            found.append(corner)
    return found


# COMPARISONS
def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReplayError(f"{what}: {value!r} is not a finite number")
    return float(value)


def agrees(ours, theirs, relative=RELATIVE, absolute=None):
    """True where two figures agree within a share of the bench's, or within an absolute bound."""
    ours, theirs = _number(ours, "template figure"), _number(theirs, "bench figure")
    if absolute is not None and abs(ours - theirs) <= absolute:
        return True
    return abs(ours - theirs) <= relative * abs(theirs)


def absolute_for(name):
    return ABSOLUTE_MV if name.endswith("_mv") else None


def compare(ours, theirs, pairs, relative=RELATIVE):
    """Each pair of figures that disagrees, as a line naming both. A figure missing on either side is a miss."""
    misses = []
    for corner, mine, bench in sorted(pairs):
        if mine not in ours.get(corner, {}):
            misses.append(f"{corner}: no template figure {mine}")
        elif bench not in theirs.get(corner, {}):
            misses.append(f"{corner}: no bench figure {bench}")
        elif not agrees(ours[corner][mine], theirs[corner][bench], relative, absolute_for(mine)):
            misses.append(f"{corner}: {mine} = {ours[corner][mine]:.5g} against {bench} = {theirs[corner][bench]:.5g}")
    return misses


def statistics_agree(mean, sigma, bench_mean, bench_sigma, samples):
    """The plan's comparison of two sets of samples: means within 3 sigma / sqrt(n) + 0.5 mV, sigmas within 35 %."""
    mean, sigma = _number(mean, "mean"), _number(sigma, "sigma")
    bench_mean, bench_sigma = _number(bench_mean, "bench mean"), _number(bench_sigma, "bench sigma")
    if samples < 2:
        raise ReplayError(f"{samples} samples give no sigma")
    if sigma <= 0 or bench_sigma <= 0:
        raise ReplayError("a sigma of zero means no mismatch was drawn")
    reasons = []
    if abs(mean - bench_mean) > 3 * bench_sigma / math.sqrt(samples) + ABSOLUTE_MV:
        reasons.append(f"mean {mean:.4g} against {bench_mean:.4g}")
    if abs(sigma - bench_sigma) > SIGMA_RELATIVE * bench_sigma:
        reasons.append(f"sigma {sigma:.4g} against {bench_sigma:.4g}")
    return reasons


# SCHEMATIC BENCHES
LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[-+.\w]+)*): (\w+=\S+(?:, \w+=\S+)*)$")


def bench_lines(text, bench):
    """Figures that `signoff sim` printed, as {corner: {figure: value}}, a level's figure as NAME@KEY=VALUE."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        corner, at = match.group(2), match.group(3).strip()
        for pair in match.group(4).split(", "):
            name, _, value = pair.partition("=")
            try:
                number = float(value)
            except ValueError:
                raise ReplayError(f"{bench} at {corner}: {pair!r} is not a figure") from None
            if not math.isfinite(number):
                raise ReplayError(f"{bench} at {corner}: {pair!r} is not finite")
            found.setdefault(corner, {})[f"{name}@{at}" if at else name] = number
    if not found:
        raise ReplayError(f"signoff sim printed no figure of {bench}")
    return found


def read_statistics(path):
    """Mean and sigma of each offset level that the mismatch bench wrote, as {level: (mean, sigma)}."""
    path = Path(path)
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
    except OSError as error:
        raise ReplayError(f"cannot read {path}: {error}") from None
    found = {}
    for row in rows:
        try:
            found[row["level"]] = (_number(float(row["mean"]), f"{path} mean"), _number(float(row["sigma"]), f"{path} sigma"))
        except (KeyError, TypeError, ValueError):
            raise ReplayError(f"{path}: garbled row {row!r}") from None
    missing = [name for _, name in OFFSET_LEVELS if name not in found]
    if missing:
        raise ReplayError(f"{path}: no level {', '.join(missing)}")
    return found


def run_schematic(root, configuration, bench, corner_names, options):
    """Runs one bench on the schematic at the corners with `signoff sim`, and returns what it printed."""
    command = ["signoff", "sim", configuration, bench, "--corner", ",".join(corner_names), "--schematic", *options]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ReplayError("signoff is missing") from None
    # signoff sim ends with 1 where a row misses on the schematic, which is a figure, not a failure.
    # A run that failed prints no figure of its corner, which the comparison then misses.
    if done.returncode not in (0, 1):
        raise ReplayError(f"{' '.join(command)} ended with {done.returncode}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return done.stdout


def schematic_figures(root, design, corner_names, benches=None):
    """The hand-written benches on the schematic at the corners, and the mismatch bench's statistics."""
    configuration = f"signoff/{design}.toml"
    figures, statistics = {}, {}
    for bench in benches or SCHEMATIC_BENCHES:
        text = run_schematic(root, configuration, bench, corner_names, SCHEMATIC_BENCHES[bench])
        for corner, found in bench_lines(text, bench).items():
            for name, value in found.items():
                figures.setdefault(corner, {})[f"{bench}:{name}"] = value
        if bench == "mismatch":
            for corner in corner_names:
                path = Path(root) / f"build/signoff/{design}.sim.mismatch/spec/mismatch/{corner}/statistics.csv"
                statistics[corner] = read_statistics(path)
    return figures, statistics


def schematic_pairs(corner_names, benches=None):
    pairs = []
    for corner in corner_names:
        for mine, bench, name, at in DETERMINISTIC:
            if benches is None or bench in benches:
                pairs.append((corner, mine, f"{bench}:{name}@{at}" if at else f"{bench}:{name}"))
    return pairs


# EXTRACTED FIGURES OF A WHOLE RUN
def extracted_figures(path, corner_names):
    """The rows of a whole run's values.csv at the corners, as {corner: {ROW[ AT]: value}}."""
    path = Path(path)
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
    except OSError as error:
        raise ReplayError(f"cannot read {path}: {error}") from None
    found = {corner: {} for corner in corner_names}
    for row in rows:
        try:
            name, where, value = row["row"], row["where"], float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise ReplayError(f"{path}: garbled row {row!r}") from None
        corner, _, at = where.partition(" ")
        if corner in found and "sample" not in at:
            found[corner][f"{name} {at}" if at else name] = value
    return found


def extracted_pairs(corner_names):
    return [(corner, mine, f"{row}{at}") for corner in corner_names for mine, row, at in EXTRACTED_ROWS]


def deviations(ours, theirs, pairs):
    """The relative deviation of each template figure from the extracted one, the largest over the corners."""
    found = {}
    for corner, mine, row in pairs:
        if mine not in ours.get(corner, {}) or row not in theirs.get(corner, {}):
            raise ReplayError(f"{corner}: no figure {mine} or row {row}")
        a, b = ours[corner][mine], theirs[corner][row]
        if b == 0:
            raise ReplayError(f"{corner}: row {row} is zero")
        found[mine] = max(found.get(mine, 0.0), abs(a - b) / abs(b))
    return found
