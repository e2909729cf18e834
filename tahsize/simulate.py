import csv
import dataclasses
import hashlib
import io
import math
import os
import re
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from tahsize import affinity, corners, devices, equations, netlist, sizing as sizings

TEMPLATES = Path(__file__).with_name("templates")
SEEDS = tuple(range(1, 41))
# The phase margin row's levels. The centre of each corner's overlap comes from its quiescent sweep.
LOOP_LEVELS = (0.2, 0.65, 0.7, 1.0, 1.6)
OFFSET_LEVELS = ("0v2", "0v9", "1v6")
# The templates whose figures move with the wiring allowance. The others solve operating points.
WIRED = ("step", "smallstep", "loopgain")
FIGURES = {
    "quiescent": ("iq_ua", "overlap_low_v", "overlap_high_v", "overlap_centre_v"),
    "step": ("slew_rise", "slew_fall", "boost_rise", "boost_fall", "final_error_mv"),
    "smallstep": ("slew_rise", "slew_fall"),
    "loopgain": ("pm_deg", "ugf_hz", "start_phase_deg"),
    "follower": ("error_mv", "vos_0v2_mv", "vos_0v9_mv", "vos_1v6_mv"),
    "rest": ("rising_rest_pct", "mcn_vds_min_mv", "load_room_mv"),
    "hold": ("ripple_mv", "supply_ua"),
}
# The supply current is also read at 1.65 V, where it is largest when cold.
SAMPLE_LEVELS = ((0.2, "0v2"), (0.9, "0v9"), (1.6, "1v6"), (1.65, "1v65"))
SAMPLE_FIGURES = (*(f"iq_{label}_ua" for _, label in SAMPLE_LEVELS), *(f"vos_{level}_mv" for level in OFFSET_LEVELS))
# In ngspice's HSPICE mode a seed draws the kit's mismatch as signoff's sample of the same seed does.
SPICEINIT = {"mismatch": "set ngbehavior=hsa\n"}
# The tail devices whose currents tell where each pair conducts.
TAILS = {"nmos_tail": "M5a", "pmos_tail": "M5b"}
# MCN against the rising path's source and sink, for the rest template.
REST_DEVICES = {"control": "MCN", "source": "MRP1", "sink": "MRP2"}
PROBE_PORT = "LOOP_FB"
# Each step starts from the operating point, as the benches do, and from OUT held at 0 V and at VDD.
STARTS = ("rest", 0.0, "vdd")
# Lines of ngspice that void a run, its iteration limits among them.
FAILURE = re.compile(r"^\s*error\b|fatal|timestep too small|too many iterations|iteration limit|"
                     r"simulation\(s\) aborted|no such vector|singular matrix|can't evaluate|not converge",
                     re.IGNORECASE)
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class SimulationError(RuntimeError):
    pass


# JOBS
def _text(value):
    return value if isinstance(value, str) else f"{value:g}"


@dataclass(frozen=True)
class Job:
    template: str
    corner: str
    condition: tuple = ()

    @property
    def label(self):
        # The seeds of the samples stand in the run record, not in the label.
        shown = [(key, value) for key, value in self.condition if key != "seeds"]
        if not shown:
            return self.template
        return self.template + "@" + ",".join(f"{key}={_text(value)}" for key, value in shown)

    @property
    def folder(self):
        return self.label.replace("@", "_").replace(",", "_").replace("=", "_") + f"_{self.corner}"

    @property
    def figures(self):
        if self.template == "mismatch":
            seeds = dict(self.condition)["seeds"]
            return tuple(f"{figure}_seed_{seed}" for seed in seeds for figure in SAMPLE_FIGURES)
        return FIGURES[self.template]


def sample_job(corner, seeds):
    return Job("mismatch", corner, (("seeds", tuple(seeds)),))


def first_jobs(corner_names, seeds=SEEDS):
    """Every job that needs no figure of another, at each corner."""
    jobs = []
    for corner in corner_names:
        jobs.append(Job("quiescent", corner))
        jobs.append(Job("follower", corner))
        for template in ("step", "smallstep"):
            for start in STARTS:
                jobs.append(Job(template, corner, (("start", start),)))
        for level in LOOP_LEVELS:
            jobs.append(Job("loopgain", corner, (("vin", level),)))
        jobs.append(sample_job(corner, seeds))
    return jobs


def centre_jobs(figures):
    """The loop gain at the centre of each corner's overlap, from its quiescent sweep."""
    jobs = []
    for corner, found in figures.items():
        centre = found.get("quiescent:overlap_centre_v")
        if centre is None:
            continue
        jobs.append(Job("loopgain", corner, (("vin", round(centre, 4)),)))
    return jobs


# DECKS
def kit_library():
    try:
        return devices.library()
    except devices.DeviceError as error:
        raise SimulationError(str(error)) from None


def check_devices(sizing):
    for device in sizing.devices:
        if device.kind not in sizings.KINDS:
            raise SimulationError(f"device {device.name} of {sizing.name} has the unknown kind {device.kind!r}")


def open_subcircuit(sizing):
    """The block with the gates on OUT moved to a seventh port, for the loop gain."""
    moved = tuple(dataclasses.replace(device, g=PROBE_PORT) if device.g == "OUT" else device
                  for device in sizing.devices)
    if moved == sizing.devices:
        raise SimulationError(f"{sizing.name} has no gate on OUT to open the loop at")
    opened = dataclasses.replace(sizing, name=f"{sizing.name}_open", devices=moved)
    text = netlist.subcircuit(opened, f"the sizing of {sizing.name}, opened at the gates on OUT")
    header = f".subckt {opened.name} {' '.join(sizings.PORTS)}"
    if header not in text:
        raise SimulationError(f"no subcircuit line {header!r}")
    return text.replace(header, f"{header} {PROBE_PORT}")


def device_vectors(sizing, names=TAILS):
    """The drain current vector of every finger of each named device, by key."""
    found = {}
    for key, name in names.items():
        device = sizing.device(name)
        count = device.fingers * device.units
        found[key] = [f"@m.x1.x{name.lower()}_{finger}.m{device.model}[id]" for finger in range(1, count + 1)]
    return found


def wiring_nodes(allowance):
    """Each net's node in a deck whose block is X1, a port by its own name outside the block."""
    return [(net, net.lower() if net in sizings.PORTS else f"x1.{net.lower()}", farads)
            for net, farads in sorted(allowance.items())]


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(job, sizing, corner, allowance=None, wiring_source="", kit=None):
    if job.template not in FIGURES and job.template != "mismatch":
        raise SimulationError(f"no template {job.template}")
    check_devices(sizing)
    if corner.vdd is None:
        raise SimulationError(f"corner {corner.name} gives no vdd")
    if "cload" not in corner.params:
        raise SimulationError(f"corner {corner.name} gives no cload")
    condition = dict(job.condition)
    context = {
        "kit": kit or kit_library(),
        "section": f"{corner.process}_mm" if job.template == "mismatch" else corner.process,
        "temp": corner.temp,
        "vdd": corner.vdd,
        "cload": corner.params["cload"],
        "cell": sizing.name,
        "cell_file": "cell.spice",
        "open_file": "cell_open.spice",
        "wiring": wiring_nodes(allowance or {}),
        "wiring_source": wiring_source,
        **device_vectors(sizing, TAILS),
    }
    if job.template == "rest":
        context.update(device_vectors(sizing, REST_DEVICES), thermal_v=equations.thermal_voltage(corner.temp))
    if "start" in condition:
        start = condition["start"]
        context["start"] = f"{corner.vdd:g}" if start == "vdd" else _text(start)
    if "vin" in condition:
        context["vin"] = f"{condition['vin']:g}"
    if "seeds" in condition:
        if not condition["seeds"]:
            raise SimulationError("no seeds for the mismatch samples")
        context["seeds"] = list(condition["seeds"])
        context["levels"] = [(f"{level:g}", label) for level, label in SAMPLE_LEVELS]
    try:
        return environment().get_template(f"{job.template}.sp.j2").render(**context)
    except jinja2.TemplateError as error:
        raise SimulationError(f"{job.template}: {error}") from None


# READING A RUN
def failure_line(text):
    for line in text.splitlines():
        if FAILURE.search(line):
            return line.strip()
    return None


def parse(text, expected):
    """The expected figures of a run's log, each printed once as a finite number."""
    failed = failure_line(text)
    if failed:
        raise SimulationError(f"ngspice: {failed}")
    if not expected:
        raise SimulationError("no figure expected")
    found = {}
    for line in text.splitlines():
        name = line.split(" ", 1)[0]
        if name not in expected:
            continue
        match = LINE.match(line.strip())
        if not match:
            raise SimulationError(f"unparsed line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{name}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name}: {match.group(2)!r} is not finite")
        if name in found:
            raise SimulationError(f"{name} printed twice")
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise SimulationError(f"no figure {shown}")
    return found


# RUNNING
@dataclass
class Result:
    job: Job
    figures: dict
    error: str | None
    cpu_s: float


def run(job, folder, deck, cells):
    """Runs one deck in its own folder with one thread, and reads its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in cells.items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT.get(job.template, ""))
    # No .spiceinit of the user's applies, and ngspice keeps to one thread.
    env = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder.resolve())}
    try:
        with open(folder / "deck.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        return Result(job, {}, "ngspice is missing", 0.0)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "deck.log").read_text(errors="replace")
    try:
        figures = parse(text, job.figures)
    except SimulationError as error:
        return Result(job, {}, f"{error} (see {folder / 'deck.log'})", cpu)
    if process.returncode != 0:
        return Result(job, {}, f"ngspice ended with {process.returncode} (see {folder / 'deck.log'})", cpu)
    return Result(job, figures, None, cpu)


def run_jobs(jobs, sizing, table, folder, allowance=None, wiring_source="", workers=None):
    """Runs every job, one folder and one ngspice thread each, and returns their results in order."""
    if not jobs:
        raise SimulationError("no job to run")
    kit = kit_library()
    check_devices(sizing)
    cells = {"cell.spice": netlist.subcircuit(sizing, f"the sizing of {sizing.name}")}
    if any(job.template == "loopgain" for job in jobs):
        cells["cell_open.spice"] = open_subcircuit(sizing)
    decks = []
    for job in jobs:
        if job.corner not in table:
            raise SimulationError(f"no corner {job.corner}")
        decks.append(render(job, sizing, table[job.corner], allowance, wiring_source, kit))
    folders = [Path(folder) / job.folder for job in jobs]
    if len(set(folders)) != len(folders):
        raise SimulationError("two jobs share a run folder")
    with ThreadPoolExecutor(affinity.workers(workers)) as pool:
        return list(pool.map(lambda item: run(*item, cells), zip(jobs, folders, decks)))


# FIGURES OF A CORNER
def sample_statistics(figures, seeds):
    """Mean, sigma and the 3-sigma ends of the offset at each level, and the largest current, over the samples."""
    found = {}
    for level in OFFSET_LEVELS:
        values = [figures[f"vos_{level}_mv_seed_{seed}"] for seed in seeds]
        if len(set(values)) < 2:
            raise SimulationError(f"the offset at {level} is the same in every sample, so no mismatch was drawn")
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        found[f"vos_{level}_mean_mv"] = mean
        found[f"vos_{level}_sigma_mv"] = sigma
    currents = [max(figures[f"iq_{label}_ua_seed_{seed}"] for _, label in SAMPLE_LEVELS) for seed in seeds]
    found["iq_mean_ua"] = statistics.fmean(currents)
    found["iq_sigma_ua"] = statistics.stdev(currents)
    found["iq_ua"] = max(currents)
    found["vos_low_mv"] = min(found[f"vos_{level}_mean_mv"] - 3 * found[f"vos_{level}_sigma_mv"] for level in OFFSET_LEVELS)
    found["vos_high_mv"] = max(found[f"vos_{level}_mean_mv"] + 3 * found[f"vos_{level}_sigma_mv"] for level in OFFSET_LEVELS)
    return found


def collect(results):
    """Figures as {corner: {TEMPLATE@CONDITION:FIGURE: value}}, and the errors of the jobs that failed."""
    figures, errors = {}, []
    for result in results:
        if result.error:
            errors.append(f"{result.job.label} at {result.job.corner}: {result.error}")
            continue
        found = figures.setdefault(result.job.corner, {})
        if result.job.template == "mismatch":
            seeds = dict(result.job.condition)["seeds"]
            for name, value in sample_statistics(result.figures, seeds).items():
                found[f"mismatch:{name}"] = value
            continue
        for name, value in result.figures.items():
            found[f"{result.job.label}:{name}"] = value
    return figures, errors


def cpu_by_template(results):
    found = {}
    for result in results:
        found[result.job.template] = found.get(result.job.template, 0.0) + result.cpu_s
    return found


# ROWS
# Each row that the templates evaluate, with the template and figure whose worst over the
# conditions of a corner gives its value there.
ROWS = {
    "iq": ("quiescent", "iq_ua"),
    "iq_mismatch": ("mismatch", "iq_ua"),
    "iq_mismatch_every_corner": ("mismatch", "iq_ua"),
    "slew_rise": ("step", "slew_rise"),
    "slew_fall": ("step", "slew_fall"),
    "boost_rise": ("step", "boost_rise"),
    "boost_fall": ("step", "boost_fall"),
    "step_final_error": ("step", "final_error_mv"),
    "slew_small_rise": ("smallstep", "slew_rise"),
    "slew_small_fall": ("smallstep", "slew_fall"),
    "phase_margin": ("loopgain", "pm_deg"),
    "follower_error": ("follower", "error_mv"),
    "offset_low_every_corner": ("mismatch", "vos_low_mv"),
    "offset_high_every_corner": ("mismatch", "vos_high_mv"),
}
# The offset row has both ends, each from its own figure.
TWO_SIDED = {"offset": (("min", "mismatch", "vos_low_mv"), ("max", "mismatch", "vos_high_mv"))}


def _of_template(found, template, figure):
    return [value for key, value in found.items()
            if key.split(":")[0].split("@")[0] == template and key.split(":", 1)[1] == figure]


def row_figures(figures, template, figure, bound):
    """A row's value at each corner, the worst over the template's conditions there."""
    pick = min if bound == "min" else max
    found = {}
    for corner, values in figures.items():
        taken = _of_template(values, template, figure)
        if taken:
            found[corner] = pick(taken)
    return found


def verdicts(design, figures, corner_names):
    """One verdict a row of the design: its worst, corner and margin, or the reason it has none."""
    found = []
    for name, row in design.rows.items():
        if name in TWO_SIDED:
            worsts = []
            for bound, template, figure in TWO_SIDED[name]:
                limit = row.minimum if bound == "min" else row.maximum
                values = row_figures(figures, template, figure, bound)
                worsts += corners.reduce(values, corner_names, **{"minimum" if bound == "min" else "maximum": limit})
            found.append((name, tuple(worsts), None))
            continue
        if name not in ROWS:
            found.append((name, (), "no template gives this row"))
            continue
        if row.minimum is None and row.maximum is None:
            found.append((name, (), "the row has no limit"))
            continue
        if row.own_corners:
            found.append((name, (), "the row names its own corners, which the evaluation does not follow"))
            continue
        template, figure = ROWS[name]
        bound = "min" if row.minimum is not None else "max"
        values = row_figures(figures, template, figure, bound)
        found.append((name, corners.reduce(values, corner_names, row.minimum, row.maximum), None))
    return found


def evaluate(root, sizing, corner_names, folder, allowance=None, wiring_source="", workers=None, seeds=SEEDS):
    """Figures of a sizing at the corners, with the CPU time of each template."""
    if not corner_names:
        raise SimulationError("no corner to evaluate at")
    design = corners.design(root, sizing.name)
    unknown = [name for name in corner_names if name not in design.corners]
    if unknown:
        raise SimulationError(f"no corner {', '.join(unknown)} in the configuration of {sizing.name}")
    table = design.corners
    first = run_jobs(first_jobs(corner_names, seeds), sizing, table, folder, allowance, wiring_source, workers)
    figures, errors = collect(first)
    if errors:
        raise SimulationError("runs failed: " + "; ".join(errors))
    missing = [c for c in corner_names if "quiescent:overlap_centre_v" not in figures.get(c, {})]
    if missing:
        raise SimulationError(f"no overlap of the pairs at {', '.join(missing)}")
    second = run_jobs(centre_jobs(figures), sizing, table, folder, allowance, wiring_source, workers)
    more, errors = collect(second)
    if errors:
        raise SimulationError("runs failed: " + "; ".join(errors))
    for corner, values in more.items():
        for key, value in values.items():
            # The centre's loop gain is named by its place, not its level.
            figures[corner][key.replace(key.split(":")[0], "loopgain@vin=centre")] = value
    return design, figures, cpu_by_template(first + second)


# RUN RECORD
RECORD = "designs/{design}/evaluation.toml"
FIGURES_TABLE = "designs/{design}/evaluation.csv"


def _sha256(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None


# The templates whose figures an evaluation records. The rest and hold templates serve the optimiser only.
EVALUATED = ("follower", "loopgain", "mismatch", "quiescent", "smallstep", "step")


def template_digests(names=None):
    """The digest of each template by its name, every one or those named, and of the shared circuit as circuit."""
    found = {path.name.split(".")[0]: _sha256(path) for path in sorted(TEMPLATES.glob("*.j2"))
             if not path.name.startswith("_")}
    if names is not None:
        unknown = sorted(set(names) - set(found))
        if unknown:
            raise SimulationError(f"no template {', '.join(unknown)}")
        found = {name: digest for name, digest in found.items() if name in names}
    found["circuit"] = _sha256(TEMPLATES / "_circuit.sp.j2")
    return found


def commit(root, own=()):
    """The commit of the tree and the files that differ from it, the record's own files left out."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True, text=True, check=True)
        state = subprocess.run(["git", "-C", str(root), "status", "--porcelain"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SimulationError(f"{root}: cannot read the commit with git: {error}") from None
    changed = sorted(line[3:] for line in state.stdout.splitlines() if line[3:] not in own)
    return head.stdout.strip(), changed


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return f"{value:.6g}" if isinstance(value, float) else str(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def record_text(root, sizing_path, sizing, corner_names, seeds, wiring_path, cpu, rows, command):
    head, changed = commit(root, (RECORD.format(design=sizing.name), FIGURES_TABLE.format(design=sizing.name)))
    lines = [
        f"# Generated by `{command}`. Do not edit.",
        "",
        "[evaluation]",
        f"design = {_toml_value(sizing.name)}",
        f"sizing = {_toml_value(str(sizing_path))}",
        f"sizing_sha256 = {_toml_value(_sha256(Path(root) / sizing_path))}",
        f"spec = {_toml_value(sizing.spec)}",
        f"spec_sha256 = {_toml_value(_sha256(Path(root) / sizing.spec))}",
        f"commit = {_toml_value(head)}",
        f"changed_files = {_toml_value(changed)}",
        f"corners = {_toml_value(list(corner_names))}",
        f"seeds = {_toml_value(list(seeds))}",
        f"wiring = {_toml_value(str(wiring_path) if wiring_path else '')}",
        f"wiring_sha256 = {_toml_value(_sha256(Path(root) / wiring_path) if wiring_path else '')}",
        f"wired = {_toml_value(list(WIRED) if wiring_path else [])}",
        f"figures = {_toml_value(FIGURES_TABLE.format(design=sizing.name))}",
        "",
        "[templates_sha256]",
        *(f"{name} = {_toml_value(digest)}" for name, digest in template_digests(EVALUATED).items()),
        "",
        "[cpu_s]",
        *(f"{template} = {seconds:.1f}" for template, seconds in sorted(cpu.items())),
        f"total = {sum(cpu.values()):.1f}",
    ]
    for name, worsts, reason in rows:
        if reason:
            lines += ["", "[[row]]", f"name = {_toml_value(name)}", f"verdict = {_toml_value('not evaluated')}",
                      f"reason = {_toml_value(reason)}"]
            continue
        for worst in worsts:
            lines += ["", "[[row]]", f"name = {_toml_value(name)}", f"bound = {_toml_value(worst.bound)}",
                      f"worst = {_toml_value(worst.value)}", f"corner = {_toml_value(worst.corner)}",
                      f"limit = {_toml_value(worst.limit)}", f"margin = {_toml_value(worst.margin)}",
                      f"verdict = {_toml_value('met' if worst.met else 'missed')}"]
    return "\n".join(lines) + "\n"


def figures_text(figures, corner_names, command):
    buffer = io.StringIO()
    buffer.write(f"# Generated by `{command}`. Do not edit.\n")
    out = csv.writer(buffer, lineterminator="\n")
    out.writerow(["figure", *corner_names])
    names = sorted({name for corner in corner_names for name in figures.get(corner, {})})
    for name in names:
        out.writerow([name, *(f"{figures[c][name]:.6g}" if name in figures.get(c, {}) else "" for c in corner_names)])
    return buffer.getvalue()


def read_figures(path):
    """A figures table as {corner: {figure: value}}."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0][:1] != ["figure"] or len(rows[0]) < 2:
        raise SimulationError(f"{path}: no header of figure and corners")
    corner_names = rows[0][1:]
    found = {corner: {} for corner in corner_names}
    for row in rows[1:]:
        if len(row) != len(rows[0]):
            raise SimulationError(f"{path}: garbled row {row[:2]!r}")
        for corner, text in zip(corner_names, row[1:]):
            if not text:
                continue
            try:
                value = float(text)
            except ValueError:
                raise SimulationError(f"{path}: {text!r} of {row[0]} at {corner} is not a number") from None
            if not math.isfinite(value):
                raise SimulationError(f"{path}: {text!r} of {row[0]} at {corner} is not finite")
            if row[0] in found[corner]:
                raise SimulationError(f"{path}: figure {row[0]} given twice at {corner}")
            found[corner][row[0]] = value
    return found


def write_record(root, sizing_path, sizing, corner_names, seeds, wiring_path, cpu, rows, figures, command):
    record = Path(root) / RECORD.format(design=sizing.name)
    record.write_text(record_text(root, sizing_path, sizing, corner_names, seeds, wiring_path, cpu, rows, command))
    table = Path(root) / FIGURES_TABLE.format(design=sizing.name)
    table.write_text(figures_text(figures, corner_names, command))
    return record, table
