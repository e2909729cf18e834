import csv
import dataclasses
import fnmatch
import hashlib
import json
import math
import posixpath
import re
import subprocess
import tomllib
from pathlib import Path

from tahsize import spec

# PORTS
# Direction and role of each port of the buffer's subcircuit, filled from the specification.
PORTS = {
    "VDD": ("supply", "positive supply, {vdd_v:g} V"),
    "VSS": ("ground", "ground, and the body of every NMOS device"),
    "IN": ("input", "the voltage that OUT follows, from {input_min_v:g} to {input_max_v:g} V"),
    "OUT": ("output", "follows IN and drives the {load_pf:g} pF load"),
    "IBN": ("bias input", "{ibn_ua:g} uA flowing into the pin, into a diode-connected NMOS device"),
    "IBP": ("bias input", "{ibp_ua:g} uA flowing out of the pin, from a diode-connected PMOS device"),
}

# TABLE OF A RUN
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RULE = "|---" * len(HEADER) + "|"
STATUS = re.compile(r"(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?")
BAR = re.compile(r"at (least|most) (\S+)")
VALUES = ["row", "where", "value", "unit", "netlist"]

# table.md prints five digits, and the datasheet keeps them.
DIGITS = ".5g"


class DatasheetError(ValueError):
    pass


@dataclasses.dataclass
class Line:
    label: str
    low: float
    high: float
    worst: str
    least: str
    greatest: str
    unit: str
    where: str
    status: str
    number: int


@dataclasses.dataclass
class Row:
    name: str
    label: str
    kind: str
    line: Line = None
    values: int = 0
    scales: tuple = ()
    corners: tuple = ()


# FILES
def _text(path):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read: {error}") from None


def _toml(path):
    try:
        return tomllib.loads(_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML: {error}") from None


def _shown(path, root):
    try:
        return path.resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def _run_name(folder, root, design):
    """The run's folder relative to the project that made it, this one or another clone of it."""
    folder = folder.resolve()
    for project in [root.resolve(), *folder.parents]:
        if folder.is_relative_to(project) and (project / "signoff" / f"{design}.toml").is_file():
            return folder.relative_to(project).as_posix()
    raise DatasheetError(f"{folder}: no folder above the run holds signoff/{design}.toml, so the run has no path in a project")


def _inside(name):
    """True for a path relative to the project's root that stays inside it."""
    return not posixpath.isabs(name) and ".." not in name.split("/")


# CONFIGURATION
def configuration(root, design):
    """The rows of signoff/DESIGN.toml in the order binding, stretch, project, and its cell's ports."""
    path = root / "signoff" / f"{design}.toml"
    own = _toml(path)
    included = own.get("include", [])
    included = [included] if isinstance(included, str) else included
    rows = []
    for source in included:
        for entry in _toml(root / source).get("spec", []):
            rows.append(_row(entry, "stretch" if entry.get("stretch") else "binding", root / source, root))
    rows += [_row(entry, "project", path, root) for entry in own.get("spec", [])]
    order = {"binding": 0, "stretch": 1, "project": 2}
    rows.sort(key=lambda row: order[row.kind])
    cells = [cell for cell in own.get("cell", []) if cell.get("name") == design]
    if not cells or not cells[0].get("ports"):
        raise DatasheetError(f"{_shown(path, root)}: no [[cell]] named {design} with its ports")
    labels = [row.label for row in rows]
    if twice := sorted({label for label in labels if labels.count(label) > 1}):
        raise DatasheetError(f"{_shown(path, root)}: two rows have the words {twice[0]!r}, so table.md cannot tell them apart")
    return path, own.get("name", design), rows, cells[0]["ports"].split()


def _row(entry, kind, path, root):
    """A row of a configuration, with the bias scales and corners that it names."""
    scales = entry.get("at", {}).get("ibscale")
    scales = () if scales is None else tuple(scales) if isinstance(scales, list) else (scales,)
    for scale in scales:
        if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not math.isfinite(scale) or scale <= 0:
            raise DatasheetError(f"{_shown(path, root)}: row {entry['name']} scales the bias by {scale!r}, not a positive number")
    return Row(entry["name"], entry.get("about") or entry["name"], kind, scales=scales, corners=tuple(entry.get("corners", ())))


# SPEC TABLE
def _cells(line):
    # signoff writes a | inside a cell as \|.
    parts = re.split(r"(?<!\\)\|", line)
    return [part.strip().replace(r"\|", "|") for part in parts[1:-1]]


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _limit(text):
    """The bars of signoff's limit text, such as 'at least -10, at most 10'."""
    if text == "no limit":
        return None, None
    bars = {}
    for part in text.split(", "):
        match = BAR.fullmatch(part)
        if not match or match[1] in bars or _number(match[2]) is None:
            raise ValueError(text)
        bars[match[1]] = _number(match[2])
    return bars.get("least"), bars.get("most")


def read_table(path):
    lines = _text(path).splitlines()
    if not lines or _cells(lines[0]) != HEADER or len(lines) < 2 or lines[1].strip() != RULE:
        raise DatasheetError(f"{path}: lines 1 and 2 are not the header of signoff's specification table")
    found = {}
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        line = line.strip()
        if not (line.startswith("| ") and line.endswith(" |")):
            raise DatasheetError(f"{path}: line {number} is garbled, it does not start and end with '| '")
        cells = _cells(line)
        if len(cells) != len(HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(cells)} columns, not {len(HEADER)}")
        label, limit, worst, unit, where, least, greatest, status = cells
        try:
            low, high = _limit(limit)
        except ValueError:
            raise DatasheetError(f"{path}: line {number} is garbled, its limit {limit!r} is not signoff's") from None
        if not STATUS.fullmatch(status):
            raise DatasheetError(f"{path}: line {number} is garbled, its status {status!r} is not signoff's")
        figures = [worst, least, greatest]
        if any(text and _number(text) is None for text in figures) or len({bool(text) for text in figures}) > 1:
            raise DatasheetError(f"{path}: line {number} is garbled, its worst, least and greatest are not three numbers or three blanks")
        if bool(worst) == status.startswith("not measured"):
            raise DatasheetError(f"{path}: line {number} is garbled, its status {status!r} does not fit its worst {worst!r}")
        if label in found:
            raise DatasheetError(f"{path}: line {number} repeats the row of line {found[label].number}")
        found[label] = Line(label, low, high, worst, least, greatest, unit, where, status, number)
    return found


# VALUES
def read_values(path):
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: cannot read: {error}") from None
    if not lines or lines[0] != VALUES:
        raise DatasheetError(f"{path}: line 1 is not {','.join(VALUES)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES):
            raise DatasheetError(f"{path}: line {number} has {len(line)} columns, not {len(VALUES)}")
        value = _number(line[2])
        if value is None:
            raise DatasheetError(f"{path}: line {number} is garbled, {line[2]!r} is not a number")
        values[line[0]] = values.get(line[0], 0) + 1
    return values


# REPORT
def read_report(path, expected):
    try:
        report = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: holds no verdict and checks, as signoff run writes them")
    if report["verdict"] == "PARTIAL" or report.get("not_run"):
        raise DatasheetError(f"{path}: the run left out {', '.join(report.get('not_run') or ['some checks'])}, so it is not a whole run")
    if "$" not in expected and report.get("name") != expected:
        raise DatasheetError(f"{path}: the run is of {report.get('name')!r}, not {expected!r}")
    return report


def _reasons(report):
    """Why each unmeasured row has no figure, in the run's words."""
    found = {}
    spec_check = report["checks"].get("spec", {})
    for item in spec_check.get("items", []):
        found[item.get("name")] = item.get("text", "")
    for note in spec_check.get("notes", []):
        if match := re.fullmatch(r"stretch row (\S+), not measured: (.*)", note):
            found[match[1]] = match[2]
    return found


# RECORD OF THE RUN
# signoff's report.json holds no commit, and no digest of the configuration, the specification,
# the sizing or the command benches' scripts. make signoff writes this record just before each run
# and copies it into the run's folder when the run ends.
RECORD = "tree.toml"
COMMIT = re.compile(r"[0-9a-f]{40}")
DIGEST = re.compile(r"[0-9a-f]{64}")
# The sources that place and draw the layout and write the schematic. The run reads only the views
# they write, and the built layout is not committed, so the record keeps the sources' digests.
VIEW_SOURCES = ("tahsize/placement.py", "tahsize/drawing.py", "tahsize/netlist.py")


def _git(root, *words):
    try:
        done = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"{root}: cannot read the working tree with git: {error}") from None
    return done.stdout


def recorded_inputs(root, design):
    """The files a whole run reads that report.json gives no digest of, and the sources of its views."""
    path = root / "signoff" / f"{design}.toml"
    own = _toml(path)
    included = own.get("include", [])
    paths = [path.relative_to(root).as_posix()] + ([included] if isinstance(included, str) else list(included))
    paths += [f"specs/{design}.toml", f"designs/{design}/sizing.toml", *VIEW_SOURCES]
    # A command bench's script reads the deck of its own name beside it, and may import the
    # modules beside it.
    for bench in own.get("bench", []):
        for key in ("command", "post"):
            for word in str(bench.get(key, "")).split():
                if word.endswith(".py"):
                    paths.append(word)
                    deck = Path(word).with_suffix(".sp").as_posix()
                    if (root / deck).is_file():
                        paths.append(deck)
                    paths += [module.relative_to(root).as_posix() for module in (root / word).parent.glob("*.py")]
    return sorted(set(paths))


def record(root, design):
    """The text of tree.toml: the commit, the uncommitted paths and the digests of recorded_inputs."""
    root = Path(root)
    commit = _git(root, "rev-parse", "HEAD").strip()
    changed = sorted(line[3:] for line in _git(root, "status", "--porcelain").splitlines())
    lines = [f"# Written by tahsize record {design} before the signoff run.", f'commit = "{commit}"',
             f"clean = {'false' if changed else 'true'}", "changed = ["]
    lines += [f"  {json.dumps(path)}," for path in changed]
    lines += ["]", "", "[inputs]"]
    for path in recorded_inputs(root, design):
        digest = _sha256(root / path)
        if digest is None:
            raise DatasheetError(f"{root / path}: no such file, and the run reads it")
        lines.append(f"{json.dumps(path)} = \"{digest}\"")
    return "\n".join(lines) + "\n"


def read_record(path):
    """Commit, uncommitted paths and input digests of a run, from its tree.toml."""
    data = _toml(path)
    commit, clean, changed, inputs = (data.get(key) for key in ("commit", "clean", "changed", "inputs"))
    if not isinstance(commit, str) or not COMMIT.fullmatch(commit):
        raise DatasheetError(f"{path}: commit {commit!r} is not a git commit of 40 hexadecimal digits")
    if not isinstance(clean, bool) or not isinstance(changed, list) or not all(isinstance(x, str) for x in changed):
        raise DatasheetError(f"{path}: clean is not true or false, or changed is not a list of paths")
    if clean == bool(changed):
        raise DatasheetError(f"{path}: clean is {str(clean).lower()} with {len(changed)} changed paths")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{path}: no [inputs] table of digests")
    for name, digest in inputs.items():
        if not isinstance(digest, str) or not DIGEST.fullmatch(digest):
            raise DatasheetError(f"{path}: the digest of {name} is not a sha256")
    # A path of the machine that made the run would stand in the datasheet.
    for key, names in (("changed", changed), ("inputs", list(inputs))):
        if outside := [name for name in names if not _inside(name)]:
            raise DatasheetError(f"{path}: {key} holds {outside[0]}, which is not a path relative to the project's root")
    if unknown := sorted(set(data) - {"commit", "clean", "changed", "inputs"}):
        raise DatasheetError(f"{path}: unknown key {unknown[0]}")
    return commit, changed, inputs


def _sha256(path):
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError:
        return None


# PENDING
# The project's own rows have keys that start with PROJECT. Each concerns every design, except a
# row of the form tahsize:design:NAME, which stands for another design that is not built yet.
PROJECT = "tahsize"


def pending(root, design):
    """The rows of signoff/pending that concern the design: its own, and the project's less another design's."""
    path = root / "signoff" / "pending"
    rows = []
    for line in _text(path).splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, text = line.strip().partition(" ")
        fields = key.split(":")
        if fields[0] == PROJECT:
            chosen = fields[1:2] != ["design"] or fields[2:] == [design]
        else:
            chosen = fnmatch.fnmatchcase(design, fields[0])
        if chosen:
            rows.append((key, text.strip()))
    return rows


# FIGURES
def _figure(value, unit):
    # A figure below a millivolt or milliampere reads better in uV or uA.
    if unit in ("V", "A") and 0 < abs(value) < 1e-3:
        value, unit = value * 1e6, "u" + unit
    return f"{value:{DIGITS}} {unit}".strip()


def _limit_text(line):
    unit = f" {line.unit}" if line.unit else ""
    if line.low is not None and line.high is not None:
        return f"{line.low:g} to {line.high:g}{unit}"
    if line.low is not None:
        return f"at least {line.low:g}{unit}"
    if line.high is not None:
        return f"at most {line.high:g}{unit}"
    return "no limit"


def _cell(text):
    return str(text).replace("|", r"\|")


# CHECKS OF THE RUN
def results(rows, table, values, table_path, values_path, config_path, root):
    labels = {row.label: row for row in rows}
    names = {row.name: row for row in rows}
    for label, line in table.items():
        if label not in labels:
            raise DatasheetError(f"{table_path}: line {line.number} is a row that {_shown(config_path, root)} does not have")
        labels[label].line = line
    for row in rows:
        if row.line is None:
            raise DatasheetError(f"{table_path}: lacks row {row.name} of {_shown(config_path, root)}")
    for name, count in values.items():
        if name not in names:
            raise DatasheetError(f"{values_path}: names row {name}, which {table_path.name} lacks")
        names[name].values = count

    # THE TWO FILES OF ONE RUN
    # The worst, where and status are signoff's own, and values.csv only counts the runs behind them.
    for row in rows:
        line = row.line
        if line.worst and not row.values:
            raise DatasheetError(f"{table_path}: line {line.number} gives {row.name} a worst, and {values_path.name} has no value of it")
        if row.values and not line.worst:
            raise DatasheetError(f"{values_path}: has values of {row.name}, which {table_path.name} gives as not measured")
    return rows


# DATASHEET
def render(design, run, config_path, report, target, ports, rows, reasons, open_items, commit, changed, inputs):
    lines = [
        f"# {design}",
        "",
        f"This datasheet is generated by `tahsize datasheet {design}` from the whole signoff run of commit {commit} "
        f"in {run}. Do not edit it. We regenerate it after each whole run.",
        "",
        "## The run",
        "",
        "| item | value |",
        "|---|---|",
        f"| configuration | {config_path} |",
    ]
    verdict = report["verdict"]
    lines.append(f"| verdict | SIGNOFF {verdict}" + ("" if verdict == "PASS" else ", not signed off") + " |")
    state = "no uncommitted changes" if not changed else f"uncommitted changes in {len(changed)} path" + "s" * (len(changed) > 1)
    lines.append(f"| commit of the run | {commit}, with {state} |")
    for key, words in (("name", "name"), ("top", "top"), ("version", "signoff version")):
        if report.get(key) is not None:
            lines.append(f"| {words} | {_cell(report[key])} |")
    lines.append(f"| release bars | {'applied' if report.get('release') else 'not applied'} |")
    checks = ", ".join(f"{name} {check.get('status', '')}" for name, check in report["checks"].items())
    lines.append(f"| checks | {_cell(checks)} |")
    lines += [
        "",
        f"make signoff recorded the commit and the state of the working tree just before the run, in {RECORD} of "
        "the run's folder, with the digests of the inputs that signoff's report.json leaves out. The table shows "
        "whether the tree still holds what the run read.",
        "",
        "| input file | sha256 at the run | recorded in | in the tree now |",
        "|---|---|---|---|",
    ]
    lines += [f"| {_cell(path)} | {digest[:12]} | {source} | {now} |" for path, digest, source, now in inputs]

    # DESIGN
    lines += [
        "",
        "## The design",
        "",
        f"{design} is a rail-to-rail output buffer with dynamic current biasing on {target.kit}. "
        f"It drives a {target.load_pf:g} pF load from a {target.vdd_v:g} V supply and draws at most "
        f"{target.quiescent_max_ua:g} uA at rest.",
        "",
        f"- The input range is {target.input_min_v:g} to {target.input_max_v:g} V.",
        f"- The bias currents are {target.ibn_ua:g} uA on IBN and {target.ibp_ua:g} uA on IBP, and may drift "
        f"from {target.bias_scale_min:g} to {target.bias_scale_max:g} times these values.",
        f"- The specification is {target.path.as_posix()}.",
        "",
        "## Bias of the rows",
        "",
    ]
    scaled = [(scale, row) for row in rows for scale in row.scales]
    if scaled:
        lines += [
            f"The benches feed IBN with {target.ibn_ua:g} uA and IBP with {target.ibp_ua:g} uA, the specification's "
            "bias, in every row but those below. Each of these scales both currents by ibscale at the corners that it names.",
            "",
            "| ibscale | IBN | IBP | row | corners |",
            "|---|---|---|---|---|",
        ]
        lines += [f"| {scale:g} | {target.ibn_ua * scale:.4g} uA | {target.ibp_ua * scale:.4g} uA | {row.name} "
                  f"| {', '.join(row.corners) if row.corners else 'every corner'} |" for scale, row in scaled]
    else:
        lines.append(f"The benches feed IBN with {target.ibn_ua:g} uA and IBP with {target.ibp_ua:g} uA, the "
                     "specification's bias, in every row.")
    lines += [
        "",
        "## Ports",
        "",
        "| port | direction | role |",
        "|---|---|---|",
    ]
    for port in ports:
        direction, role = PORTS[port]
        lines.append(f"| {port} | {direction} | {role.format(**vars(target))} |")

    # RESULTS
    lines += [
        "",
        "## Results",
        "",
        "Each row gives the worst figure of the run over its corners and samples, where it fell, and the status that "
        "signoff gave it, as its table.md prints them. The count of values is that of values.csv.",
    ]
    titles = {
        "binding": ("Binding rows", "These rows of the locked limits file must all be met for SIGNOFF PASS."),
        "stretch": ("Stretch rows", "These rows of the locked limits file are printed and gate nothing."),
        "project": ("Project rows", f"These rows stand in {config_path} itself. Those that are not stretch rows must be met for SIGNOFF PASS as well."),
    }
    for kind, (title, words) in titles.items():
        chosen = [row for row in rows if row.kind == kind]
        if not chosen:
            continue
        lines += ["", f"### {title}", "", words, "", "| row | limit | worst | where | values | status |", "|---|---|---|---|---|---|"]
        for row in chosen:
            line = row.line
            if not row.values:
                figure, where = "not measured", ""
            elif line.low is None and line.high is None:
                figure = f"{_figure(float(line.least), line.unit)} to {_figure(float(line.greatest), line.unit)}"
                where = "the whole spread, as no limit ranks the values"
            else:
                figure, where = _figure(float(line.worst), line.unit), line.where
            lines.append(f"| {row.name} | {_cell(_limit_text(line))} | {_cell(figure)} | {_cell(where)} | {row.values} "
                         f"| {_cell(line.status)} |")

    unmeasured = [row for row in rows if not row.values]
    if unmeasured:
        lines += ["", "The run gives these rows no figure.", ""]
        for row in unmeasured:
            reason = reasons.get(row.name)
            lines.append(f"- {row.name} is not measured. " + (f"The run says {reason}." if reason else "The run gives no reason."))

    # OPEN ITEMS
    lines += ["", "## Open items", ""]
    if open_items:
        lines += [
            f"These rows of signoff/pending concern {design}. Their key starts with {design}, or they are the "
            "project's own rows, less those that stand for another design.",
            "",
            "| item | what is open |",
            "|---|---|",
        ]
        lines += [f"| {_cell(key)} | {_cell(text)} |" for key, text in open_items]
    else:
        lines.append(f"No row of signoff/pending concerns {design}.")
    return "\n".join(lines) + "\n"


def build(root, design, run=None):
    """The text of designs/DESIGN/datasheet.md and its path, from a whole run."""
    root = Path(root)
    folder = Path(run) if run else root / "build" / "signoff" / design
    if not folder.is_absolute():
        folder = root / folder
    written = Path("designs") / design / "datasheet.md"

    # WHOLE RUN ONLY
    if ".sim." in folder.name:
        raise DatasheetError(f"{folder}: the folder of a signoff sim, not of a whole run")
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder of a signoff run")
    report_path, table_path, values_path = folder / "report.json", folder / "spec" / "table.md", folder / "spec" / "values.csv"
    if not report_path.is_file() and table_path.is_file():
        raise DatasheetError(f"{report_path}: no such file, so {folder} holds a signoff sim or an unfinished run, not a whole run")

    config_path, expected, rows, ports = configuration(root, design)
    if unknown := [port for port in ports if port not in PORTS]:
        raise DatasheetError(f"{_shown(config_path, root)}: port {unknown[0]} has no direction and role in tahsize/datasheet.py")
    report = read_report(report_path, expected)
    table = read_table(table_path)
    values = read_values(values_path)
    rows = results(rows, table, values, table_path, values_path, config_path, root)
    try:
        target = spec.load(root / "specs" / f"{design}.toml")
    except spec.SpecError as error:
        raise DatasheetError(str(error)) from None
    target = dataclasses.replace(target, path=Path(_shown(target.path, root)))
    open_items = pending(root, design)
    commit, changed, recorded = read_record(folder / RECORD)
    if outside := [path for path in report.get("inputs") or {} if not _inside(path)]:
        raise DatasheetError(f"{report_path}: inputs holds {outside[0]}, which is not a path relative to the project's root")
    digests = {path: (digest, "report.json") for path, digest in (report.get("inputs") or {}).items()}
    for path, digest in recorded.items():
        if path in digests and digests[path][0] != digest:
            raise DatasheetError(f"{folder / RECORD}: the digest of {path} differs from that of report.json")
        digests.setdefault(path, (digest, RECORD))
    inputs = []
    for path, (digest, source) in sorted(digests.items()):
        now = _sha256(root / path)
        inputs.append((path, digest, source, "missing" if now is None else "same" if now == digest else "changed"))
    text = render(design, _run_name(folder, root, design), _shown(config_path, root), report, target, ports, rows,
                  _reasons(report), open_items, commit, changed, inputs)
    return root / written, text


def write(root, design, run=None):
    path, text = build(root, design, run)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
