import os
import re
import subprocess
import tempfile
from pathlib import Path

from tahsize import placement
from tahsize.placement import CapacitorKind, CapacitorShape, UnitKind, UnitShape, union
from tahsize.sizing import CAPACITOR, KINDS, PORTS


class LayoutError(RuntimeError):
    pass


# GENERATOR CELLS


def unit_parameters(unit):
    return f"w {unit.w:g} l {unit.l:g} nf {unit.fingers} guard 0 botc 0"


def capacitor_parameters(unit):
    return f"w {unit.w:g} l {unit.l:g} nx 1 ny 1"


def generator(unit):
    if isinstance(unit, CapacitorKind):
        return CAPACITOR, capacitor_parameters(unit)
    return KINDS[unit.kind], unit_parameters(unit)


def _rects(text):
    layers = {}
    layer = None
    for line in text.splitlines():
        heading = re.match(r"<< (\S+) >>", line)
        if heading:
            layer = heading.group(1)
            continue
        if line.startswith("rect ") and layer not in (None, "checkpaint"):
            layers.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
    return layers


def _touching(rects):
    groups = []
    for rect in rects:
        joined = [g for g in groups if any(
            rect[0] <= r[2] and r[0] <= rect[2] and rect[1] <= r[3] and r[1] <= rect[3] for r in g)]
        for g in joined:
            groups.remove(g)
        groups.append(sum(joined, []) + [rect])
    return groups


def shape_from_mag(text, kind):
    layers = _rects(text)
    diffusion_layer = "ndiff" if kind == "nfet" else "pdiff"
    if diffusion_layer not in layers or "metal1" not in layers:
        raise LayoutError(f"generated {kind} cell has no {diffusion_layer} or metal1")
    every = [r for rects in layers.values() for r in rects]
    bbox = union(every)
    diffusion = union(layers[diffusion_layer])
    # Magic splits each strip and pad into several rects around its contacts,
    # so the touching pieces are merged first.
    pieces = [union(group) for group in _touching(layers["metal1"])]
    strips = sorted(r for r in pieces if r[1] < diffusion[3] and r[3] > diffusion[1])
    pads = sorted(r for r in pieces if r[1] >= diffusion[3])
    return UnitShape(bbox, diffusion, strips, pads)


def capacitor_shape_from_mag(text):
    layers = _rects(text)
    for layer in ("metal3", "mimcapcontact", "via3"):
        if layer not in layers:
            raise LayoutError(f"generated capacitor cell has no {layer}")
    every = [r for rects in layers.values() for r in rects]
    # The bottom plate reaches met4 through one strip of via3 at the cell's right edge.
    strips = [union(group) for group in _touching(layers["via3"])]
    if len(strips) != 1:
        raise LayoutError(f"generated capacitor cell has {len(strips)} via3 strips, one expected")
    return CapacitorShape(union(every), union(layers["mimcapcontact"]), strips[0])


def _magic(script, folder, magic):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set, so Magic has no kit")
    rcfile = Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"no Magic rcfile at {rcfile}")
    # Magic writes GDS dates in local time.
    try:
        return subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(Path(script).resolve())],
            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, env=os.environ | {"TZ": "UTC"},
        )
    except FileNotFoundError:
        raise LayoutError(f"{magic} not found") from None


def _sort_key(unit):
    if isinstance(unit, CapacitorKind):
        return ("cap", unit.w, unit.l, 0)
    return (unit.kind, unit.w, unit.l, unit.fingers)


def probe(kinds, magic="magic"):
    kinds = sorted(set(kinds), key=_sort_key)
    with tempfile.TemporaryDirectory() as folder:
        lines = ["drc off", "snap internal", "load probe -silent"]
        for index, unit in enumerate(kinds):
            model, parameters = generator(unit)
            lines += [
                f"box {index * 8000} 0 {index * 8000} 0",
                f"magic::gencell sky130::{model} probe{index} {parameters}",
                f'puts "PROBE {index} [instance list celldef probe{index}]"',
            ]
        lines += ["writeall force", "quit -noprompt"]
        script = Path(folder) / "probe.tcl"
        script.write_text("\n".join(lines) + "\n")
        run = _magic(script, folder, magic)
        if run.returncode != 0:
            raise LayoutError(f"magic exited with {run.returncode} while probing:\n{_errors(run.stdout + run.stderr)}")
        cells = dict(re.findall(r"^PROBE (\d+) (\S+)$", run.stdout, re.M))
        shapes = {}
        for index, unit in enumerate(kinds):
            name = cells.get(str(index))
            mag = Path(folder) / f"{name}.mag"
            if not name or not mag.exists():
                raise LayoutError(f"magic made no cell for {unit}:\n{_errors(run.stdout + run.stderr)}")
            if isinstance(unit, CapacitorKind):
                shapes[unit] = capacitor_shape_from_mag(mag.read_text())
                continue
            shapes[unit] = check_unit(unit, shape_from_mag(mag.read_text(), unit.kind))
    return shapes


def check_unit(unit, shape):
    if len(shape.strips) != unit.fingers + 1 or len(shape.pads) != unit.fingers:
        raise LayoutError(f"{unit}: found {len(shape.strips)} strips and {len(shape.pads)} gate pads "
                          f"in the generated cell, {unit.fingers + 1} and {unit.fingers} expected")
    return shape


def _errors(log):
    lines = [line for line in log.splitlines() if re.search(r"error|cannot|invalid|not found", line, re.I)]
    return "\n".join(lines[-20:]) or log[-2000:]


# MAGIC SCRIPT
# Creation date of every GDS structure, in seconds from 1970, so that one source gives one file.
GDS_DATE = 0

PORT_USE = {"VDD": ("power", "inout"), "VSS": ("ground", "inout"), "IN": ("signal", "input"),
            "OUT": ("signal", "output"), "IBN": ("signal", "input"), "IBP": ("signal", "input")}


def script(sizing, layout, source):
    name = sizing.name
    lines = [
        f"# Generated by tahsize views from {source}. Do not edit.",
        "# Run in build/NAME/ by Magic with the sky130A rc file. Writes NAME.mag, NAME.gds and NAME.lef.",
        "drc off",
        "snap internal",
        f"load {name} -silent",
        "",
        "# DEVICES",
    ]
    for cell in layout.units + layout.capacitors:
        model, parameters = generator(cell.unit)
        lines.append(f"box {cell.x} {cell.y} {cell.x} {cell.y}")
        lines.append(f"magic::gencell sky130::{model} {cell.name} {parameters}")
    lines += ["", "# WIRES, TAPS AND WELLS"]
    for layer, x1, y1, x2, y2 in layout.paint:
        lines.append(f"box {x1} {y1} {x2} {y2}")
        lines.append(f"paint {layer}")
    lines += ["", "# PORTS"]
    for net, x1, y1, x2, y2 in layout.labels:
        use, direction = PORT_USE[net]
        lines += [
            f"box {x1} {y1} {x2} {y2}",
            f"label {net} c metal3",
            f"port make {PORTS.index(net) + 1}",
            f"port use {use}",
            f"port class {direction}",
        ]
    lines += [
        "",
        "# WRITE",
        "writeall force",
        f"gds datestamp {GDS_DATE}",
        f"gds write {name}.gds",
        f"lef write {name}.lef -hide",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def plan(sizing, shapes=None, magic="magic"):
    if shapes is None:
        shapes = probe(placement.unit_kinds(sizing) + placement.capacitor_kinds(sizing), magic)
    return placement.place(sizing, shapes, shapes)


def write(sizing, source, folder, shapes=None):
    layout = plan(sizing, shapes)
    path = Path(folder) / f"{sizing.name}.tcl"
    path.write_text(script(sizing, layout, source))
    return path


def build(tcl, folder, magic="magic"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(tcl).stem
    for old in [*folder.glob("*.mag"), folder / f"{name}.gds", folder / f"{name}.lef"]:
        old.unlink(missing_ok=True)
    run = _magic(tcl, folder, magic)
    log = run.stdout + run.stderr
    (folder / "magic.log").write_text(log)
    if run.returncode != 0:
        raise LayoutError(f"magic exited with {run.returncode}; see {folder / 'magic.log'}\n{_errors(log)}")
    problems = [line for line in log.splitlines() if re.match(r"(Error|Tcl error)", line)]
    if problems:
        raise LayoutError(f"magic reported errors; see {folder / 'magic.log'}\n" + "\n".join(problems[-20:]))
    for ending in ("gds", "mag", "lef"):
        if not (folder / f"{name}.{ending}").exists():
            raise LayoutError(f"magic wrote no {name}.{ending}; see {folder / 'magic.log'}\n{_errors(log)}")
    gds = folder / f"{name}.gds"
    gds.write_bytes(fixed_dates(gds.read_bytes(), gds))
    return gds


# GDS DATES
# gds datestamp sets each structure's creation date, but Magic 8.3 still writes the time of writing
# as the access date of the library and of every structure. The access date is set to the
# creation date here, so that two builds of one script give one file.
BGNLIB = 0x0102
BGNSTR = 0x0502
ENDLIB = 0x0400
DATES = 24


def fixed_dates(data, source="GDS"):
    """The GDS stream with each access date of BGNLIB and BGNSTR set to its creation date."""
    out = bytearray(data)
    offset, libraries = 0, 0
    while offset < len(out):
        if offset + 4 > len(out):
            raise LayoutError(f"{source}: record header cut short at byte {offset}")
        length = int.from_bytes(out[offset:offset + 2], "big")
        kind = int.from_bytes(out[offset + 2:offset + 4], "big")
        if length < 4 or offset + length > len(out):
            raise LayoutError(f"{source}: record of {length} bytes at byte {offset} runs past the end or is too short")
        if kind in (BGNLIB, BGNSTR):
            if length != 4 + DATES:
                raise LayoutError(f"{source}: date record of {length} bytes at byte {offset}, {4 + DATES} expected")
            start = offset + 4
            out[start + DATES // 2:start + DATES] = out[start:start + DATES // 2]
            libraries += kind == BGNLIB
        offset += length
        # A stream may be padded with zeros after its end.
        if kind == ENDLIB:
            if any(out[offset:]):
                raise LayoutError(f"{source}: data after the end of the library at byte {offset}")
            break
    else:
        raise LayoutError(f"{source}: no end of library")
    if libraries != 1:
        raise LayoutError(f"{source}: {libraries} library headers, one expected")
    return bytes(out)
