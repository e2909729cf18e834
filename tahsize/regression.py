import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from tahsize import devices, simulate, sizing as sizings

DECK = "study/offset/control.sp"
FOLDER = "build/offset/control_tt_27"
TABLE = "study/offset/control.csv"
NOTE = "study/offset/control.md"
SIZING = "designs/buffer_50p/sizing.toml"
CORNER = "tt_27"
SEEDS = tuple(range(1, 121))
COMMAND = ".venv/bin/python -m tahsize.regression"
# A fit needs a slope and its error, so three seeds at least.
LEAST_SEEDS = 3
# The sources whose difference flows into B, by their names in the deck's lines.
SOURCES = {"msa": "MSA", "msb": "MSB"}
FIELDS = ("offset_mv", "msa_na", "msb_na", "into_b_na")
TAG = "control_sample"
SAMPLE = re.compile(rf"^{TAG} seed=(\S+) offset_mv=(\S+) msa_na=(\S+) msb_na=(\S+) into_b_na=(\S+)$")
PLACEHOLDER = re.compile(r"@[A-Z_]+@")
# The injection deck, run without mismatch.
INJECT_DECK = "study/offset/inject.sp"
INJECT_FOLDER = "build/offset/inject_tt_27"
INJECT_TABLE = "study/offset/inject.csv"
NETLIST = "designs/buffer_50p/buffer_50p.spice"
INJECT_NODE = "B"
INJECT_TAG = "inject_shift"
INJECT_LINE = re.compile(rf"^{INJECT_TAG} rest_mv=(\S+) into_b_mv_per_na=(\S+) out_of_b_mv_per_na=(\S+)$")
# ngspice prints six digits, so the printed difference may be off from the printed currents by a
# few parts in 1e6 of them.
ROUNDING = 1e-4


class RegressionError(RuntimeError):
    pass


class Sample(NamedTuple):
    seed: int
    offset_mv: float
    msa_na: float
    msb_na: float
    into_b_na: float


class Fit(NamedTuple):
    samples: int
    slope_mv_per_na: float
    slope_error_mv_per_na: float
    intercept_mv: float
    into_b_mean_na: float
    into_b_sigma_na: float
    offset_mean_mv: float
    offset_sigma_mv: float
    term_sigma_mv: float
    share_pct: float


class Injection(NamedTuple):
    rest_mv: float
    into_b_mv_per_na: float
    out_of_b_mv_per_na: float


def seeds_of(count):
    """Seeds 1 to count."""
    if isinstance(count, bool) or not isinstance(count, int) or count < LEAST_SEEDS:
        raise RegressionError(f"seed count {count!r} is not a whole number of {LEAST_SEEDS} or more")
    return tuple(range(1, count + 1))


def outputs(count):
    """The table, note, run folder and command of a run of seeds 1 to count."""
    seeds_of(count)
    if count == len(SEEDS):
        return TABLE, NOTE, FOLDER, COMMAND
    return (f"study/offset/control_{count}.csv", f"study/offset/control_{count}.md",
            f"build/offset/control_{count}_tt_27", f"{COMMAND} --seeds {count}")


# RUNNING THE DECK
def _read_deck(root, deck):
    try:
        return (Path(root) / deck).read_text()
    except OSError as error:
        raise RegressionError(f"cannot read the deck {Path(root) / deck}: {error}") from None


def _filled(text, deck, fills):
    for placeholder, value in fills.items():
        text = text.replace(placeholder, str(value))
    left = PLACEHOLDER.search(text)
    if left:
        raise RegressionError(f"{deck}: nothing fills in {left.group(0)}")
    return text


def deck_text(root, kit, seeds=SEEDS):
    """The deck with the kit, the project root and the last seed filled in, checked against the
    sizing's fingers."""
    root = Path(root)
    if tuple(seeds) != seeds_of(len(seeds)):
        raise RegressionError(f"the deck draws seeds 1 to a last seed, not {seeds[0]} to {seeds[-1]}")
    text = _read_deck(root, DECK)
    design = sizings.load(root / SIZING)
    for key, vectors in simulate.device_vectors(design, SOURCES).items():
        absent = [vector for vector in vectors if vector not in text]
        if absent:
            raise RegressionError(f"{DECK} does not read {', '.join(absent)}, a finger of {SOURCES[key]}")
    return _filled(text, DECK, {"@KIT@": kit, "@ROOT@": root.resolve(), "@LAST_SEED@": len(seeds)})


def inject_text(root, kit):
    """The injection deck with the kit and the project root filled in, checked for node B in the netlist."""
    root = Path(root)
    text = _read_deck(root, INJECT_DECK)
    # ngspice would take x1.b for a new node of its own if the subcircuit had no B.
    try:
        netlist = (root / NETLIST).read_text()
    except OSError as error:
        raise RegressionError(f"cannot read the netlist {root / NETLIST}: {error}") from None
    nets = {net for line in netlist.splitlines() if line[:1].upper() == "X" for net in line.split()[1:5]}
    if INJECT_NODE not in nets:
        raise RegressionError(f"{NETLIST} has no node {INJECT_NODE} for {INJECT_DECK} to inject into")
    return _filled(text, INJECT_DECK, {"@KIT@": kit, "@ROOT@": root.resolve()})


def _kit():
    try:
        return devices.library()
    except devices.DeviceError as error:
        raise RegressionError(str(error)) from None


def run(root=".", folder=FOLDER, seeds=SEEDS):
    """Runs the deck once in its folder with one thread, and returns its log and CPU seconds."""
    root = Path(root)
    deck = deck_text(root, _kit(), seeds)
    return _ngspice(root / folder, deck, simulate.SPICEINIT["mismatch"])


def run_inject(root=".", folder=INJECT_FOLDER):
    """Runs the injection deck once in its folder with one thread, and returns its log and CPU seconds."""
    root = Path(root)
    deck = inject_text(root, _kit())
    # Without mismatch the deck takes the templates' empty .spiceinit.
    return _ngspice(root / folder, deck, "")


def _ngspice(folder, deck, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit)
    # No .spiceinit of the user's applies, and ngspice keeps to one thread.
    env = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder.resolve())}
    log_path = folder / "deck.log"
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
            _, status, usage = os.wait4(process.pid, 0)
    except FileNotFoundError:
        raise RegressionError("ngspice is missing") from None
    text = log_path.read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise RegressionError(f"ngspice ended with {code} (see {log_path})")
    return text, usage.ru_utime + usage.ru_stime


# READING THE LOG
def parse(text, seeds=SEEDS):
    """One sample a seed from the deck's log, each value a finite number, and no ngspice error."""
    found = {}
    for number, match in tagged_lines(text, TAG, SAMPLE):
        seed_text, *value_texts = match.groups()
        if not seed_text.isdigit():
            raise RegressionError(f"line {number}: seed {seed_text!r} is not a whole number")
        seed = int(seed_text)
        if seed not in seeds:
            raise RegressionError(f"line {number}: seed {seed} is not one of the run's seeds")
        if seed in found:
            raise RegressionError(f"line {number}: seed {seed} printed twice")
        values = [finite(field, text, f"seed {seed}: ") for field, text in zip(FIELDS, value_texts)]
        found[seed] = checked(Sample(seed, *values))
    missing = [seed for seed in seeds if seed not in found]
    if missing:
        shown = ", ".join(map(str, missing[:6])) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise RegressionError(f"no sample of seed {shown}")
    samples = [found[seed] for seed in seeds]
    distinct(samples)
    return samples


def tagged_lines(text, tag, pattern):
    """Each line of a log that carries the tag, matched whole, after a check for ngspice's failure lines."""
    failed = simulate.failure_line(text)
    if failed:
        raise RegressionError(f"ngspice: {failed}")
    for number, line in enumerate(text.splitlines(), start=1):
        if tag not in line:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise RegressionError(f"line {number}: unparsed line {line.strip()!r}")
        yield number, match


def finite(field, text, where=""):
    try:
        value = float(text)
    except ValueError:
        raise RegressionError(f"{where}{field} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RegressionError(f"{where}{field} {text!r} is not finite")
    return value


def checked(sample):
    for field in ("msa_na", "msb_na"):
        if getattr(sample, field) <= 0:
            raise RegressionError(f"seed {sample.seed}: {field} {getattr(sample, field):g} is not positive")
    difference = sample.msa_na - sample.msb_na
    if abs(sample.into_b_na - difference) > ROUNDING * (sample.msa_na + sample.msb_na):
        raise RegressionError(f"seed {sample.seed}: into_b_na {sample.into_b_na:g} is not msa_na - msb_na, "
                              f"{difference:g}")
    return sample


def distinct(samples):
    """Every seed draws its own offset, or the mismatch was not drawn anew."""
    seen = {}
    for sample in samples:
        if sample.offset_mv in seen:
            raise RegressionError(f"seeds {seen[sample.offset_mv]} and {sample.seed} give the same offset "
                                  f"{sample.offset_mv:g} mV, so no mismatch was drawn between them")
        seen[sample.offset_mv] = sample.seed


def parse_inject(text):
    """The one line of the injection deck's log, each value a finite number, and no ngspice error."""
    found = None
    for number, match in tagged_lines(text, INJECT_TAG, INJECT_LINE):
        if found is not None:
            raise RegressionError(f"line {number}: {INJECT_TAG} printed twice")
        found = Injection(*(finite(field, text) for field, text in zip(Injection._fields, match.groups())))
    if found is None:
        raise RegressionError(f"no line {INJECT_TAG}")
    return found


# LEAST SQUARES
def fit(currents, offsets):
    """Offset in mV against the current into B in nA, and the share of the offset variance it explains."""
    if len(currents) != len(offsets):
        raise RegressionError(f"{len(currents)} currents against {len(offsets)} offsets")
    count = len(currents)
    if count < 3:
        raise RegressionError(f"{count} points are too few for a slope and its error")
    if not all(math.isfinite(value) for value in (*currents, *offsets)):
        raise RegressionError("a point is not finite")
    mean_x = sum(currents) / count
    mean_y = sum(offsets) / count
    sxx = sum((x - mean_x) ** 2 for x in currents)
    syy = sum((y - mean_y) ** 2 for y in offsets)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(currents, offsets))
    if sxx == 0:
        raise RegressionError("the current into B is the same at every point")
    if syy == 0:
        raise RegressionError("the offset is the same at every point")
    slope = sxy / sxx
    residual = max(syy - slope * sxy, 0.0)
    sigma_x = math.sqrt(sxx / (count - 1))
    sigma_y = math.sqrt(syy / (count - 1))
    term = abs(slope) * sigma_x
    return Fit(count, slope, math.sqrt(residual / (count - 2) / sxx), mean_y - slope * mean_x, mean_x, sigma_x,
               mean_y, sigma_y, term, 100 * (term / sigma_y) ** 2)


def sample_fit(samples):
    return fit([sample.into_b_na for sample in samples], [sample.offset_mv for sample in samples])


# WRITING AND READING THE RESULTS
def table_text(samples, result, command=COMMAND):
    lines = [f"# Generated by `{command}` from {DECK} at {CORNER}. Do not edit.", f"figure,{CORNER}"]
    lines += [f"{name},{value:.6g}" for name, value in result._asdict().items()]
    for sample in samples:
        lines += [f"{field}_seed_{sample.seed},{getattr(sample, field):.6g}" for field in FIELDS]
    return "\n".join(lines) + "\n"


def _column(path):
    """The figures of a written table's one corner."""
    try:
        figures = simulate.read_figures(path)
    except simulate.SimulationError as error:
        raise RegressionError(str(error)) from None
    if CORNER not in figures:
        raise RegressionError(f"{path}: no column {CORNER}")
    return figures[CORNER]


def read(path, seeds=SEEDS):
    """The samples and the fit of a written table."""
    found = _column(path)
    wanted = [*Fit._fields, *(f"{field}_seed_{seed}" for seed in seeds for field in FIELDS)]
    missing = [name for name in wanted if name not in found]
    extra = [name for name in found if name not in wanted]
    if missing or extra:
        raise RegressionError(f"{path}: missing {missing[:4]}, extra {extra[:4]}")
    samples = [checked(Sample(seed, *(found[f"{field}_seed_{seed}"] for field in FIELDS))) for seed in seeds]
    distinct(samples)
    result = Fit(*(int(found[name]) if name == "samples" else found[name] for name in Fit._fields))
    return samples, result


def inject_table_text(found, cpu_s, head, changed):
    tree = f"the working tree over {head[:7]}" + (f", which differed in {_listed(changed)}" if changed else "")
    lines = [f"# Generated by `{COMMAND} --inject` from {INJECT_DECK} at {CORNER} on {tree}, "
             f"in {cpu_s:.1f} CPU-seconds. Do not edit.", f"figure,{CORNER}"]
    lines += [f"{name},{value:.6g}" for name, value in found._asdict().items()]
    return "\n".join(lines) + "\n"


def read_inject(path):
    """The figures of a written injection table."""
    found = _column(path)
    missing = [name for name in Injection._fields if name not in found]
    extra = [name for name in found if name not in Injection._fields]
    if missing or extra:
        raise RegressionError(f"{path}: missing {missing}, extra {extra}")
    return Injection(*(found[name] for name in Injection._fields))


def _listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def note_text(samples, result, cpu_s, head, changed, command=COMMAND):
    tree = f"the working tree over {head[:7]}"
    differences = f" The tree differed from {head[:7]} in {_listed(changed)}." if changed else ""
    lines = [
        "# Offset against the current of the class-AB sources",
        "",
        f"Generated by `{command}` from {DECK}. Do not edit. One ngspice run on {tree} drew the kit's "
        f"mismatch at {CORNER} for seeds {samples[0].seed} to {samples[-1].seed} in turn, with IN at 0.2 V, "
        f"and took {cpu_s:.1f} CPU-seconds.{differences} The fit takes OUT - IN against I(MSA) - I(MSB) by least "
        "squares.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| samples | {result.samples} |",
        f"| slope | {result.slope_mv_per_na:.4f} mV/nA |",
        f"| standard error of the slope | {result.slope_error_mv_per_na:.4f} mV/nA |",
        f"| intercept | {result.intercept_mv:.3f} mV |",
        f"| mean of I(MSA) - I(MSB) | {result.into_b_mean_na:.3f} nA |",
        f"| sigma of I(MSA) - I(MSB) | {result.into_b_sigma_na:.3f} nA |",
        f"| mean of OUT - IN | {result.offset_mean_mv:.3f} mV |",
        f"| sigma of OUT - IN | {result.offset_sigma_mv:.3f} mV |",
        f"| sigma of the term, the slope times the current's sigma | {result.term_sigma_mv:.3f} mV |",
        f"| share of the offset variance | {result.share_pct:.1f} % |",
        "",
        "## Samples",
        "",
        "| seed | OUT - IN (mV) | I(MSA) (nA) | I(MSB) (nA) | I(MSA) - I(MSB) (nA) |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {s.seed} | {s.offset_mv:.6g} | {s.msa_na:.6g} | {s.msb_na:.6g} | {s.into_b_na:.6g} |"
              for s in samples]
    return "\n".join(lines) + "\n"


# COMMAND LINE
def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tahsize.regression",
                                     description="Offset against the current into B at tt_27 and IN = 0.2 V.")
    parser.add_argument("--seeds", type=int, metavar="COUNT",
                        help=f"draw seeds 1 to COUNT, {len(SEEDS)} unless given")
    parser.add_argument("--inject", action="store_true",
                        help=f"run {INJECT_DECK} without mismatch in place of the seeds")
    found = parser.parse_args(argv)
    if found.inject and found.seeds is not None:
        parser.error("--inject draws no seeds")
    if found.seeds is None:
        found.seeds = len(SEEDS)
    if found.seeds < LEAST_SEEDS:
        parser.error(f"--seeds {found.seeds} is fewer than {LEAST_SEEDS}")
    return found


def _commit(root, own):
    try:
        return simulate.commit(root, own)
    except simulate.SimulationError as error:
        raise RegressionError(str(error)) from None


def main_seeds(root=".", count=len(SEEDS)):
    root = Path(root)
    seeds = seeds_of(count)
    table, note, folder, command = outputs(count)
    log, cpu_s = run(root, folder, seeds)
    samples = parse(log, seeds)
    result = sample_fit(samples)
    head, changed = _commit(root, (table, note))
    (root / table).write_text(table_text(samples, result, command))
    (root / note).write_text(note_text(samples, result, cpu_s, head, changed, command))
    print(f"slope {result.slope_mv_per_na:.4f} mV/nA, sigma of the current into B {result.into_b_sigma_na:.3f} nA, "
          f"term {result.term_sigma_mv:.3f} mV, {result.share_pct:.1f} % of the offset variance, {cpu_s:.1f} CPU-s")
    print(f"wrote {root / table} and {root / note}")


def main_inject(root="."):
    root = Path(root)
    log, cpu_s = run_inject(root)
    found = parse_inject(log)
    head, changed = _commit(root, (INJECT_TABLE,))
    (root / INJECT_TABLE).write_text(inject_table_text(found, cpu_s, head, changed))
    print(f"OUT - IN {found.rest_mv:.4f} mV at rest, {found.into_b_mv_per_na:.4f} mV/nA into B, "
          f"{found.out_of_b_mv_per_na:.4f} mV/nA out of B, {cpu_s:.1f} CPU-s")
    print(f"wrote {root / INJECT_TABLE}")


def main(argv=None, root="."):
    found = arguments(argv)
    if found.inject:
        main_inject(root)
    else:
        main_seeds(root, found.seeds)


if __name__ == "__main__":
    try:
        main()
    except RegressionError as error:
        sys.exit(f"regression: {error}")
