import argparse
import sys
from pathlib import Path

from tahsize import (corners, crossings, datasheet, devices, drawing, equations, extraction, netlist, optimise, placement,
                     simulate, sizing, spec, start, study, wiring)


def _design(name):
    return Path("designs") / name / "sizing.toml"


def _checked(source):
    design = sizing.load(source)
    target = spec.load(design.spec)
    if target.sha256 != design.spec_sha256:
        raise SystemExit(f"{source}: sized for another version of {design.spec} "
                         f"(recorded {design.spec_sha256[:12]}, now {target.sha256[:12]})")
    return design


def _netlist(source):
    source = Path(source)
    design = _checked(source)
    print(f"{design.name}: wrote {netlist.write(design, source.as_posix(), source.parent)}")


def _views(name):
    source = _design(name)
    design = _checked(source)
    folder = source.parent
    print(f"{name}: wrote {netlist.write(design, source, folder)}")
    tcl = drawing.write(design, source, folder)
    print(f"{name}: wrote {tcl}")
    gds = drawing.build(tcl, Path("build") / name)
    print(f"{name}: built {gds}")


def _workers(arguments):
    if arguments.workers is not None and arguments.workers < 1:
        raise study.StudyError(f"-j {arguments.workers} names no worker")
    return arguments.workers


def _worker_option(arguments):
    return [] if arguments.workers is None else ["-j", str(arguments.workers)]


def _evaluate(arguments):
    name = arguments.design
    source = _design(name)
    design = _checked(source)
    workers = _workers(arguments)
    table = corners.design(".", name)
    corner_names = arguments.corners or list(table.corners)
    wiring_path = None if arguments.no_wiring else Path(wiring.TABLE.format(cell=name))
    allowance = None if wiring_path is None else wiring.read(wiring_path)
    folder = Path("build") / "evaluate" / name
    _, figures, cpu = simulate.evaluate(".", design, corner_names, folder, allowance,
                                        "" if wiring_path is None else wiring_path.as_posix(), workers)
    rows = simulate.verdicts(table, figures, corner_names)
    command = " ".join(["tahsize evaluate", name, *(["--corners", *arguments.corners] if arguments.corners else []),
                        *(["--no-wiring"] if arguments.no_wiring else []), *_worker_option(arguments)])
    record, figures_table = simulate.write_record(".", source, design, corner_names, simulate.SEEDS, wiring_path,
                                                  cpu, rows, figures, command)
    missed = []
    for row, worsts, reason in rows:
        if reason:
            print(f"{row}: not evaluated, {reason}")
            continue
        for worst in worsts:
            verdict = "met" if worst.met else "MISSED"
            print(f"{row}: {worst.bound} {worst.value:.4g} at {worst.corner}, limit {worst.limit:g}, {verdict}")
            if not worst.met:
                missed.append(row)
    print(f"CPU {sum(cpu.values()):.0f} s: " + ", ".join(f"{t} {s:.0f} s" for t, s in sorted(cpu.items())))
    print(f"wrote {record} and {figures_table}")
    return 0


def _size(arguments):
    counts = {"--seed": arguments.seed, "--population": arguments.population,
              "--generations": arguments.generations, "--finalists": arguments.finalists}
    for option, count in counts.items():
        if count < (0 if option == "--seed" else 1):
            raise optimise.OptimiseError(f"{option} {count} is not a count")
    if arguments.population < 2:
        raise optimise.OptimiseError(f"--population {arguments.population}: NSGA-II needs two members at least")
    settings = optimise.Settings(arguments.seed, arguments.population, arguments.generations, arguments.finalists,
                                 _workers(arguments))
    command = " ".join(["tahsize size", arguments.spec, "--seed", str(arguments.seed), "--population",
                        str(arguments.population), "--generations", str(arguments.generations), "--finalists",
                        str(arguments.finalists), *(["--output", arguments.output] if arguments.output else []),
                        *_worker_option(arguments)])
    written, met, second_met, reason = optimise.size(".", arguments.spec, settings, arguments.output, command,
                                                     views=not arguments.no_views)
    for path in written:
        print(f"wrote {path}")
    print(f"chosen: {reason}")
    print("stage 3: " + ("every row met" if met else "a row missed") + ", second seed set: "
          + ("met" if second_met else "missed"))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tahsize", description="Sizes, draws and checks the tahsize buffers.")
    commands = parser.add_subparsers(dest="command", required=True)
    views = commands.add_parser("views", help="write the netlist and layout script of each design, and build its layout")
    views.add_argument("designs", nargs="+", help="design names under designs/")
    netlists = commands.add_parser("netlist", help="write the subcircuit of each sizing file beside it")
    netlists.add_argument("sizings", nargs="+", help="sizing files, such as study/topology/fold_pair.toml")
    topology = commands.add_parser("study", help="run the topology case decks of each candidate at every corner")
    topology.add_argument("candidates", nargs="+", help="candidate names under study/topology/")
    cases = commands.add_parser("cases", help="run the topology case decks on a design's subcircuit at every corner")
    cases.add_argument("design", help="design name under designs/")
    for subcommand in (topology, cases):
        subcommand.add_argument("-j", dest="workers", type=int, help="ngspice runs at the same time, one core each, "
                             "one for each core that the process may use when not given")
    compare = commands.add_parser("compare", help="run the full step on a design's schematic and extracted netlists")
    compare.add_argument("design", help="design name under designs/, with build/extracted/NAME.spice made")
    compare.add_argument("corners", nargs="+", help="corner names of the design's configuration, such as tt_27")
    tables = commands.add_parser("devices", help="sweep the kit's nfet and pfet at each corner and write data/devices/CORNER.csv")
    tables.add_argument("corners", nargs="*", help="corner names of the design, every corner when none is given")
    tables.add_argument("--design", default="buffer_50p", help="design whose corners are swept, buffer_50p when not given")
    starting = commands.add_parser("start", help="write the start sizing of a specification from the hand equations")
    starting.add_argument("spec", help="specification file, such as specs/buffer_50p.toml")
    starting.add_argument("--folder", help="folder of start.toml, designs/NAME/ when not given")
    sheet = commands.add_parser("datasheet", help="write designs/NAME/datasheet.md from a whole signoff run")
    sheet.add_argument("design", metavar="DESIGN", help="design name under designs/")
    sheet.add_argument("--run", metavar="FOLDER", help="folder of the whole run, build/signoff/NAME when not given")
    recording = commands.add_parser("record", help="write the commit, the state of the tree and the digests that a signoff run leaves out")
    recording.add_argument("design", metavar="DESIGN", help="design name under designs/")
    recording.add_argument("path", metavar="FILE", help="the record to write, tree.toml of the run's folder after the run")
    crossing = commands.add_parser("crossings", help="run the quiescent, step, hold and loopgain benches of a design at the crossings")
    crossing.add_argument("design", metavar="DESIGN", help="design name under designs/, with signoff/DESIGN.toml")
    crossing.add_argument("-j", dest="workers", type=int, default=1, help="signoff runs at the same time, one core each")
    allowance = commands.add_parser("wiring", help="write designs/NAME/wiring.csv, each net's capacitance in the last extraction")
    allowance.add_argument("design", metavar="DESIGN", help="design name under designs/, with build/extracted/DESIGN.spice made")
    sizing_run = commands.add_parser("size", help="size a design from its specification with the three-stage optimiser, "
                                     "and build the chosen sizing's views")
    sizing_run.add_argument("spec", help="specification file, such as specs/buffer_50p.toml")
    sizing_run.add_argument("--seed", type=int, default=1, help="seed of NSGA-II and of the first population")
    sizing_run.add_argument("--population", type=int, default=4, help="members of each generation")
    sizing_run.add_argument("--generations", type=int, default=1, help="generations of NSGA-II")
    sizing_run.add_argument("--finalists", type=int, default=1, help="sizings simulated at every corner in stage 3")
    sizing_run.add_argument("--output", help="folder of the run and its results, build/size/NAME when not given")
    sizing_run.add_argument("--no-views", action="store_true", help="leave out the chosen sizing's netlist and layout")
    sizing_run.add_argument("-j", dest="workers", type=int, help="ngspice runs and equation screens at the same time, "
                            "one core each, one for each core that the process may use when not given")
    evaluation = commands.add_parser("evaluate", help="run the templates on a design's sizing and print one verdict a row")
    evaluation.add_argument("design", metavar="DESIGN", help="design name under designs/, with signoff/DESIGN.toml")
    evaluation.add_argument("--corners", nargs="+", help="corner names of the configuration, every corner when not given")
    evaluation.add_argument("--no-wiring", action="store_true", help="leave out the wiring allowance of designs/DESIGN/wiring.csv")
    evaluation.add_argument("-j", dest="workers", type=int, help="ngspice runs at the same time, one core each, "
                            "one for each core that the process may use when not given")
    check = commands.add_parser("spec", help="read and check a specification file")
    check.add_argument("path")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "views":
            for name in arguments.designs:
                _views(name)
        elif arguments.command == "netlist":
            for source in arguments.sizings:
                _netlist(source)
        elif arguments.command == "study":
            names, values, failures = study.run_all(".", study.DESIGN, arguments.candidates, workers=_workers(arguments))
            command = " ".join(["tahsize study", *arguments.candidates, *_worker_option(arguments)])
            print(f"wrote {study.write('.', study.DESIGN, arguments.candidates, names, values, failures, command)}")
            for candidate, corner, error in failures:
                print(f"{candidate} {corner}: {error}", file=sys.stderr)
        elif arguments.command == "cases":
            name = arguments.design
            netlist = f"designs/{name}/{name}.spice"
            if not Path(netlist).is_file():
                raise study.StudyError(f"no subcircuit {netlist}")
            names, values, failures = study.run_all(".", name, [name], workers=_workers(arguments),
                                                    netlists={name: netlist})
            command = " ".join(["tahsize cases", name, *_worker_option(arguments)])
            path = study.write(".", name, [name], names, values, failures, command,
                               folder=f"study/design/{name}", title=f"{name} at every corner")
            print(f"wrote {path}")
            for candidate, corner, error in failures:
                print(f"{candidate} {corner}: {error}", file=sys.stderr)
        elif arguments.command == "compare":
            values = extraction.run(".", arguments.design, arguments.corners)
            table = extraction.rows(values, arguments.corners)
            command = " ".join(["tahsize compare", arguments.design, *arguments.corners])
            print(f"wrote {extraction.write('.', arguments.design, table, command)}")
        elif arguments.command == "devices":
            for corner, (process, temp, rows) in devices.run_all(".", arguments.design, arguments.corners).items():
                print(f"wrote {devices.write('.', corner, process, temp, rows)}")
        elif arguments.command == "start":
            path, worst, missed = start.write(".", arguments.spec, arguments.folder)
            print(f"wrote {path}")
            for key, (value, corner) in worst.items():
                print(f"{key} {value:.4g} at {corner}")
            if missed:
                print(f"tahsize: {path} misses {', '.join(missed)}", file=sys.stderr)
                return 1
        elif arguments.command == "datasheet":
            print(f"wrote {datasheet.write('.', arguments.design, arguments.run)}")
        elif arguments.command == "record":
            path = Path(arguments.path)
            text = datasheet.record(".", arguments.design)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"wrote {path}")
        elif arguments.command == "crossings":
            if arguments.workers < 1:
                raise crossings.CrossingError(f"-j {arguments.workers} names no worker")
            target, rows, figures, failures = crossings.run(".", arguments.design, arguments.workers)
            command = f"tahsize crossings {arguments.design} -j {arguments.workers}"
            path, misses = crossings.write(".", target, rows, figures, failures, command)
            print(f"wrote {path}")
            for row in misses:
                print(f"{row['crossing']} {row['row']}: {row['worst']} {row['unit']} at {row['where']}, {row['status']}")
            for failure in failures:
                print(f"tahsize: {failure}", file=sys.stderr)
            if failures:
                return 1
        elif arguments.command == "wiring":
            design = _checked(_design(arguments.design))
            print(f"wrote {wiring.write('.', design, f'tahsize wiring {arguments.design}')}")
        elif arguments.command == "evaluate":
            return _evaluate(arguments)
        elif arguments.command == "size":
            return _size(arguments)
        elif arguments.command == "spec":
            target = spec.load(arguments.path)
            print(f"{target.name}: {target.load_pf:g} pF at {target.vdd_v:g} V, "
                  f"{target.quiescent_max_ua:g} uA, sha256 {target.sha256}")
    except (spec.SpecError, sizing.SizingError, drawing.LayoutError, placement.PlacementError, study.StudyError, corners.CornerError, devices.DeviceError,
            equations.EquationError, start.StartError, datasheet.DatasheetError, crossings.CrossingError,
            simulate.SimulationError, wiring.WiringError, optimise.OptimiseError) as error:
        print(f"tahsize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
