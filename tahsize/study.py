import csv
import io
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tahsize import affinity, corners

# The design whose corners the topology study runs at.
DESIGN = "buffer_50p"
RUN = "tests/cases/run"
CASES_DIR = "tests/cases/topology"
CANDIDATES_DIR = "study/topology"
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)(?: at= \S+)?$")

# CASES
# Each case is a deck and the start of OUT, 0 V or VDD for the step decks.
CASES = (
    ("full_step", "0"), ("full_step", "1.8"),
    ("mid_step", "0"), ("mid_step", "1.8"),
    ("small_rise", "0"), ("small_rise", "1.8"),
    ("small_fall", "0"), ("small_fall", "1.8"),
    ("powerup", "0"),
    ("sweep", "0"),
    ("rest", "0"),
    ("small_signal", "0"),
)

# 4 Ut at -40 C
COLD_HEADROOM_MV = 4 * 1.380649e-23 * 233.15 / 1.602176634e-19 * 1000


@dataclass(frozen=True)
class Rule:
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    worst: str | None = None
    temperature: int | None = None
    about: str = ""


def _rule(figure):
    """The study's bound on a figure, taken from the specification's rows where one exists."""
    if figure.startswith("err_max"):
        return Rule(figure, maximum=5, about="largest magnitude of the follower error, 5 mV")
    if figure.startswith("err_"):
        return Rule(figure, minimum=-5, maximum=5, about="follower and final error, 5 mV")
    if figure.startswith("ripple_"):
        return Rule(figure, maximum=5, about="swing at the end of a hold, a limit cycle")
    if figure.startswith("iq_"):
        return Rule(figure, maximum=10, about="supply current, a detector left on")
    if figure.startswith("slew_"):
        return Rule(figure, minimum=2, about="10 to 90 % slew rate, 2 V/us")
    if figure.endswith("_ns"):
        return Rule(figure, worst="max", about="10 to 90 % time")
    if figure == "mcn_vds_min_mv":
        return Rule(figure, minimum=COLD_HEADROOM_MV, temperature=-40, about="MCN above 4 Ut when cold")
    if figure == "rising_rest_pct":
        return Rule(figure, maximum=1, temperature=85, about="rising path at rest, 1 % of MCN when hot")
    if figure.startswith("overshoot_"):
        return Rule(figure, worst="max", about="overshoot of a 10 mV step, the phase margin")
    if figure == "load_room_min_mv":
        return Rule(figure, worst="min", about="least drop across the upper loads at rest")
    if figure == "mcn_rest_min_na":
        return Rule(figure, worst="min", about="least current in MCN at rest")
    raise corners.CornerError(f"no rule for figure {figure}")


class StudyError(RuntimeError):
    pass


# ONE RUN
def parse(text, allow_empty=False):
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            raise StudyError(f"unparsed line {line!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{name}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise StudyError(f"{name}: {value!r} is not finite")
        if name in figures:
            raise StudyError(f"{name} printed twice")
        figures[name] = number
    if not figures and not allow_empty:
        raise StudyError("no figure printed")
    return figures


# Devices whose currents rest.sp reads, by the name of their finger count in the deck.
PROBED = {"MCNFINGERS": "MCN", "SOURCEFINGERS": "MRP1", "SINKFINGERS": "MRP2"}


def finger_counts(root, netlist):
    """Settings that give rest.sp the count of instances of each device it reads."""
    path = Path(root) / netlist
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    settings = []
    for setting, device in PROBED.items():
        count = len(re.findall(rf"^X{device}_\d+ ", text, re.M))
        if count == 0:
            raise StudyError(f"{netlist} has no instance of {device}")
        settings.append(f"{setting}={count}")
    return settings


def run_case(root, deck, netlist, cell, process, temp, start):
    """Figures of one case, and the reason it failed or None.

    A case that fails keeps the figures it printed. The ones it missed stay
    missing, so that their rows fail at that corner.
    """
    path = f"{CASES_DIR}/{deck}.sp"
    counts = finger_counts(root, netlist) if "FINGERS@" in (Path(root) / path).read_text() else []
    command = [RUN, path, process, str(temp), f"NETLIST={netlist}", f"CELL={cell}", f"START={start}", *counts]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode == 0:
        return parse(done.stdout), None
    reason = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else f"exit {done.returncode}"
    return parse(done.stdout, allow_empty=True), f"{deck}@{start}: {reason}"


def key(deck, start, figure):
    return f"{deck}@{start}:{figure}"


# ALL RUNS
def run_all(root, design, candidates, corner_names=None, workers=None, netlists=None):
    """Figures of each candidate at each corner of the design.

    A candidate's subcircuit is study/topology/NAME.spice unless netlists names another file for it.
    """
    table = corners.design(root, design).corners
    names = list(table) if corner_names is None else list(corner_names)
    jobs = [(c, deck, start, name) for c in candidates for deck, start in CASES for name in names]
    paths = {c: (netlists or {}).get(c, f"{CANDIDATES_DIR}/{c}.spice") for c in candidates}

    def one(job):
        candidate, deck, start, name = job
        try:
            return (job, *run_case(root, deck, paths[candidate], candidate, table[name].process, table[name].temp, start))
        except StudyError as error:
            return job, {}, f"{deck}@{start}: {error}"

    values, failures = {}, []
    with ThreadPoolExecutor(affinity.workers(workers)) as pool:
        for (candidate, deck, start, name), figures, error in pool.map(one, jobs):
            if error:
                failures.append((candidate, name, error))
            for figure, value in figures.items():
                values.setdefault(candidate, {}).setdefault(key(deck, start, figure), {})[name] = value
    return names, values, failures


# VERDICTS
def judge(names, figures, temperatures, expected=()):
    """Worst of each figure over the corners its rule covers, as rows of a table.

    A figure named in expected but missing at some corner, because its run failed
    there, gives a row whose worst is taken over the corners it has, marked with the
    corners it lacks. Any other missing corner is an error.
    """
    rows = []
    for name in sorted(set(figures) | set(expected)):
        by_corner = figures.get(name, {})
        rule = _rule(name.split(":")[1])
        covered = [c for c in names if rule.temperature is None or temperatures[c] == rule.temperature]
        if not covered:
            continue
        lacking = tuple(c for c in covered if c not in by_corner)
        if lacking and name in expected:
            present = [c for c in covered if c in by_corner]
            if not present:
                rows.append((name, rule, None, lacking))
                continue
            for worst in corners.reduce(by_corner, present, rule.minimum, rule.maximum, rule.worst):
                rows.append((name, rule, worst, lacking))
            continue
        for worst in corners.reduce({c: by_corner[c] for c in covered if c in by_corner}, covered,
                                    rule.minimum, rule.maximum, rule.worst):
            rows.append((name, rule, worst, ()))
    return rows


def expected_figures(root):
    """Every figure that the case decks name, as DECK@START:FIGURE."""
    found = []
    for deck, start in CASES:
        text = (Path(root) / CASES_DIR / f"{deck}.sp").read_text()
        match = re.search(r"^\* expect: (.+)$", text, re.M)
        if not match:
            raise StudyError(f"{deck}.sp names no expected figure")
        found += [key(deck, start, figure) for figure in match.group(1).split()]
    return found


def table_markdown(candidate, rows, failures):
    lines = [f"## {candidate}", ""]
    mine = [(corner, error) for c, corner, error in failures if c == candidate]
    if mine:
        lines += ["Runs that failed:", ""]
        lines += [f"- {corner} {error}" for corner, error in mine]
        lines.append("")
    lines += ["| figure | bound | limit | worst | corner | verdict |", "|---|---|---|---|---|---|"]
    for name, rule, worst, lacking in rows:
        failed = f"FAILED at {', '.join(lacking)}" if lacking else ""
        if worst is None:
            lines.append(f"| {name} | | | | | {failed} |")
            continue
        limit = "" if worst.limit is None else f"{worst.limit:.4g}"
        verdict = "" if worst.margin is None else ("met" if worst.met else "MISSED")
        verdict = ", ".join(v for v in (verdict, failed) if v)
        lines.append(f"| {name} | {worst.bound} | {limit} | {worst.value:.4g} | {worst.corner} | {verdict} |")
    return "\n".join(lines) + "\n"


def write(root, design, candidates, names, values, failures, command, folder=CANDIDATES_DIR, title="Topology study results"):
    temperatures = {name: corner.temp for name, corner in corners.design(root, design).corners.items()}
    folder = Path(root) / folder
    folder.mkdir(parents=True, exist_ok=True)
    parts = [f"# {title}\n\nWritten by `{command}` from the case decks in {CASES_DIR}. "
             "Do not edit.\n\n"
             "A figure's name is DECK@START:FIGURE, where START is the initial voltage of OUT. "
             "Each row gives the worst value over the corners that its bound covers.\n\n"]
    expected = expected_figures(root)
    for candidate in candidates:
        rows = judge(names, values.get(candidate, {}), temperatures, expected)
        parts.append(table_markdown(candidate, rows, failures) + "\n")
    (folder / "results.md").write_text("".join(parts).rstrip() + "\n")
    buffer = io.StringIO()
    out = csv.writer(buffer, lineterminator="\n")
    out.writerow(["candidate", "figure", *names])
    for candidate in candidates:
        for figure, by_corner in sorted(values.get(candidate, {}).items()):
            out.writerow([candidate, figure, *(f"{by_corner[n]:.6g}" if n in by_corner else "" for n in names)])
    (folder / "results.csv").write_text(buffer.getvalue())
    return folder / "results.md"
