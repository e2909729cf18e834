import csv
import io
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tahsize import affinity, corners, study

FOLDER = "study/extraction"
VIEWS = {
    "schematic": "designs/{cell}/{cell}.spice",
    "extracted": "build/extracted/{cell}.spice",
}
# The full step from either start holds every edge and hold of the step figures.
CASES = (("full_step", "0"), ("full_step", "1.8"))


def netlists(root, cell):
    found = {}
    for view, pattern in VIEWS.items():
        path = pattern.format(cell=cell)
        if not (Path(root) / path).is_file():
            hint = " (run signoff extract first)" if view == "extracted" else ""
            raise study.StudyError(f"no {view} netlist {path}{hint}")
        found[view] = path
    return found


# RUNS
def run(root, cell, corner_names, workers=None):
    """Figures of each view as {view: {DECK@START:FIGURE: {corner: value}}}.

    A comparison with a failed run compares nothing, so any failure is an error.
    """
    table = corners.design(root, cell).corners
    for name in corner_names:
        if name not in table:
            raise study.StudyError(f"no corner {name} in the configuration of {cell}")
    paths = netlists(root, cell)
    jobs = [(view, deck, start, name) for view in paths for deck, start in CASES for name in corner_names]

    def one(job):
        view, deck, start, name = job
        return job, *study.run_case(root, deck, paths[view], cell, table[name].process, table[name].temp, start)

    values = {}
    failures = []
    with ThreadPoolExecutor(affinity.workers(workers)) as pool:
        for (view, deck, start, name), figures, error in pool.map(one, jobs):
            if error:
                failures.append(f"{view} {name} {error}")
            for figure, value in figures.items():
                values.setdefault(view, {}).setdefault(study.key(deck, start, figure), {})[name] = value
    if failures:
        raise study.StudyError("runs failed: " + "; ".join(failures))
    return values


# TABLE
def rows(values, corner_names):
    """One row a figure and corner, with both views and the change from schematic to extracted."""
    schematic = values.get("schematic", {})
    extracted = values.get("extracted", {})
    if set(schematic) != set(extracted):
        raise study.StudyError(f"figures of one view only: {sorted(set(schematic) ^ set(extracted))}")
    found = []
    for figure in sorted(schematic):
        for corner in corner_names:
            pair = [view.get(figure, {}).get(corner) for view in (schematic, extracted)]
            if None in pair:
                raise study.StudyError(f"{figure} has no value at {corner} in both views")
            found.append((figure, corner, pair[0], pair[1], pair[1] - pair[0]))
    if not found:
        raise study.StudyError("no figure to compare")
    return found


def markdown(cell, table, command):
    lines = [
        f"# {cell}, schematic against extracted",
        "",
        f"Written by `{command}` from tests/cases/topology/full_step.sp. Do not edit.",
        "",
        f"The schematic is designs/{cell}/{cell}.spice. The extracted netlist is build/extracted/{cell}.spice, "
        "which `signoff extract` writes with the cell's parasitics setting. A figure's name is DECK@START:FIGURE, "
        "where START is the initial voltage of OUT.",
        "",
        "| figure | corner | schematic | extracted | change |",
        "|---|---|---|---|---|",
    ]
    for figure, corner, before, after, change in table:
        lines.append(f"| {figure} | {corner} | {before:.4g} | {after:.4g} | {change:+.3g} |")
    return "\n".join(lines) + "\n"


def write(root, cell, table, command):
    folder = Path(root) / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.md").write_text(markdown(cell, table, command))
    buffer = io.StringIO()
    out = csv.writer(buffer, lineterminator="\n")
    out.writerow(["figure", "corner", "schematic", "extracted"])
    for figure, corner, before, after, _ in table:
        out.writerow([figure, corner, f"{before:.6g}", f"{after:.6g}"])
    (folder / f"{cell}.csv").write_text(buffer.getvalue())
    return folder / f"{cell}.md"
