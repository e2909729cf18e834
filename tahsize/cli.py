import argparse
import sys
from pathlib import Path

from tahsize import layout, netlist, sizing, spec


def _design(name):
    return Path("designs") / name / "sizing.toml"


def _views(name):
    source = _design(name)
    design = sizing.load(source)
    target = spec.load(design.spec)
    if target.sha256 != design.spec_sha256:
        raise SystemExit(f"{source}: sized for another version of {design.spec} "
                         f"(recorded {design.spec_sha256[:12]}, now {target.sha256[:12]})")
    folder = source.parent
    print(f"{name}: wrote {netlist.write(design, source, folder)}")
    tcl = layout.write(design, source, folder)
    print(f"{name}: wrote {tcl}")
    gds = layout.build(tcl, Path("build") / name)
    print(f"{name}: built {gds}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tahsize", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    views = commands.add_parser("views", help="write the netlist and layout script of each design, and build its layout")
    views.add_argument("designs", nargs="+", help="design names under designs/")
    check = commands.add_parser("spec", help="read and check a specification file")
    check.add_argument("path")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "views":
            for name in arguments.designs:
                _views(name)
        elif arguments.command == "spec":
            target = spec.load(arguments.path)
            print(f"{target.name}: {target.load_pf:g} pF at {target.vdd_v:g} V, "
                  f"{target.quiescent_max_ua:g} uA, sha256 {target.sha256}")
    except (spec.SpecError, sizing.SizingError, layout.LayoutError) as error:
        print(f"tahsize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
