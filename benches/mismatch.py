import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import ngspice_log

DECK = Path(__file__).resolve().with_name("mismatch.sp")
CELL = "buffer_50p"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SAMPLES = 40
CURRENTS = ("iq_sweep_ua", "iq_1v65_ua")
OFFSETS = ("vos_0v2_mv", "vos_0v9_mv", "vos_1v6_mv")
NAMES = CURRENTS + OFFSETS

SAMPLE_LINE = re.compile(r"sample (\d+)")
VALUE_LINE = re.compile(r"(?:\w+\.)?(\w+) = (\S+)")
# Node voltages of print all. Device nodes (m.x1...#body) and branch currents (vdd#branch) hold a #.
NODE_LINE = re.compile(r"([a-z_][\w.]*) = (\S+)")
FIXED = ("vdd", "in")
NODESETS = "nodesets.spice"
# Besides the lines of ngspice_log, any line that begins with "error" and a print of a
# vector that the run did not make.
FAILURE_LINE = re.compile(r"^error|simulation\(s\) aborted|no such vector", re.IGNORECASE)


class BenchError(Exception):
    pass


# DECK
def cell(netlist):
    """The netlist's path, once it is known to define the cell."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the cell: {error}") from None
    if not re.search(rf"^\.subckt\s+{CELL}\s", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{netlist} defines no {CELL}")
    return netlist


def circuit():
    """The title and the circuit of the bench, without its control section."""
    title, body = DECK.read_text().split("\n", 1)
    return title, body.split(".control", 1)[0].rstrip("\n")


def start_deck(header, netlist):
    """The nominal operating point, with IN at the start of the bench's input, under signoff's header."""
    title, body = circuit()
    return "\n".join([
        title,
        f".include {header}",
        f".include {cell(netlist)}",
        body,
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "print all",
        ".endc",
        ".end",
        "",
    ])


def deck(netlist, process, temp, vdd, cload, kit, nodesets=NODESETS):
    """The run's deck: the bench with the kit's mismatch section of the corner in place of signoff's header."""
    if process not in PROCESSES:
        raise BenchError(f"unknown process {process!r}")
    title, body = DECK.read_text().split("\n", 1)
    library = Path(kit) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return "\n".join([
        title,
        f".lib {library} {process}_mm",
        f".temp {temp}",
        f".param vdd={vdd} cload={cload}",
        f".include {cell(netlist)}",
        f".include {nodesets}",
        body,
    ])


# NODESETS
def nodesets(text):
    """A .nodeset line for each node of the operating point that no source fixes."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        failures(line.strip())
        found = NODE_LINE.fullmatch(line.strip())
        if not found or found.group(1) in FIXED:
            continue
        value = number_of(found.group(2))
        if value is None:
            raise BenchError(f"unparsed operating point at line {number}: {line.strip()}")
        lines.append(f".nodeset v({found.group(1)})={found.group(2)}")
    if not any(line.startswith(".nodeset v(x1.") for line in lines):
        raise BenchError(f"the operating point names no node of {CELL}")
    return "\n".join(lines) + "\n"


def simulate(folder, text, name="mismatch"):
    """Runs the deck in folder and returns what ngspice printed on stdout, where its notes do not cut in."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    # ngspice reads signoff's .spiceinit through SPICE_USERINIT_DIR. In its HSPICE mode each seed
    # draws the same sample as signoff's own sample of that seed, and plain ngspice draws others.
    try:
        with open(folder / f"{name}.log", "w") as output, open(folder / f"{name}.err", "w") as notes:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=notes,
                                  stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError("ngspice is missing") from None
    if done.returncode != 0:
        raise BenchError(f"ngspice ended with {done.returncode}, see {folder / f'{name}.err'}")
    failures(read(folder / f"{name}.err", empty=True))
    return read(folder / f"{name}.log")


def read(path, empty=False):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no ngspice output: {error}") from None
    if not text.strip() and not empty:
        raise BenchError(f"no ngspice output in {path}")
    return text


def failures(text):
    for line in text.splitlines():
        if FAILURE_LINE.search(line.strip()) or ngspice_log.failed_line(line):
            raise BenchError(f"ngspice failed: {line.strip()}")


# SAMPLES
def parse(text):
    """Values of each sample by seed, from the lines that the deck prints."""
    samples = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        failures(line)
        words = line.split()
        if not words:
            continue
        name = words[0].split(".")[-1]
        if words[0] == "sample":
            found = SAMPLE_LINE.fullmatch(line)
            if not found:
                raise BenchError(f"unparsed line {number}: {line}")
            current = int(found.group(1))
            if current in samples or not 1 <= current <= SAMPLES:
                raise BenchError(f"unexpected sample at line {number}: {line}")
            samples[current] = {}
        elif name in NAMES:
            found = VALUE_LINE.fullmatch(line)
            value = number_of(found.group(2)) if found and found.group(1) == name else None
            if value is None:
                raise BenchError(f"unparsed line {number}: {line}")
            if current is None or name in samples[current]:
                raise BenchError(f"value outside its sample at line {number}: {line}")
            samples[current][name] = value
    return samples


def number_of(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def check(samples):
    """Every seed has every value, and no value repeats across the seeds."""
    for seed in range(1, SAMPLES + 1):
        if seed not in samples:
            raise BenchError(f"sample {seed} is missing")
        for name in NAMES:
            if name not in samples[seed]:
                raise BenchError(f"sample {seed} lacks {name}")
    for name in NAMES:
        values = [samples[seed][name] for seed in range(1, SAMPLES + 1)]
        if len(set(values)) != SAMPLES:
            raise BenchError(f"the {SAMPLES} values of {name} are not all different, so ngspice did not draw anew")


# FIGURES
def statistics_of(samples):
    """Mean, sigma, mean - 3 sigma and mean + 3 sigma of each offset level."""
    rows = {}
    for name in OFFSETS:
        values = [samples[seed][name] for seed in sorted(samples)]
        mean = statistics.mean(values)
        sigma = statistics.stdev(values)
        rows[name] = (mean, sigma, mean - 3 * sigma, mean + 3 * sigma)
    return rows


def figures(samples):
    rows = statistics_of(samples)
    return {
        "iq_ua": max(samples[seed][name] for seed in samples for name in CURRENTS),
        "vos_low_mv": min(row[2] for row in rows.values()),
        "vos_high_mv": max(row[3] for row in rows.values()),
    }


def summarize(text):
    samples = parse(text)
    check(samples)
    return figures(samples)


def record(folder, samples):
    """The samples and the statistics of each level, beside the log."""
    folder = Path(folder)
    lines = ["seed," + ",".join(NAMES)]
    for seed in sorted(samples):
        lines.append(f"{seed}," + ",".join(repr(samples[seed][name]) if name in samples[seed] else ""
                                           for name in NAMES))
    (folder / "samples.csv").write_text("\n".join(lines) + "\n")
    if len(samples) > 1 and all(len(values) == len(NAMES) for values in samples.values()):
        lines = ["level,mean,sigma,mean_minus_3_sigma,mean_plus_3_sigma"]
        for name, row in statistics_of(samples).items():
            lines.append(name + "," + ",".join(f"{value:.6g}" for value in row))
        (folder / "statistics.csv").write_text("\n".join(lines) + "\n")


# RUN
def main(arguments):
    if arguments[:1] == ["--log"] and len(arguments) == 2:
        results = summarize(read(arguments[1]))
    elif not arguments:
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_TEMP",
                 "SIGNOFF_VDD", "SIGNOFF_CLOAD", "PDK_ROOT"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("not set: " + " ".join(missing))
        environment = {name: os.environ[name] for name in names}
        folder = environment["SIGNOFF_DIR"]
        start = simulate(folder, start_deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]), "start")
        (Path(folder) / NODESETS).write_text(nodesets(start))
        text = deck(environment["SIGNOFF_NETLIST"], environment["SIGNOFF_PROCESS"], environment["SIGNOFF_TEMP"],
                    environment["SIGNOFF_VDD"], environment["SIGNOFF_CLOAD"], environment["PDK_ROOT"])
        samples = parse(simulate(folder, text))
        record(folder, samples)
        check(samples)
        results = figures(samples)
    else:
        raise BenchError("usage: python3 benches/mismatch.py [--log NGSPICE_LOG]")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
