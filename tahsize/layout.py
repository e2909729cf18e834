import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from tahsize.sizing import BODY, KINDS, PORTS

# Magic's internal grid on sky130A is 5 nm, the kit's manufacturing grid.
NM = 5


def um(value):
    return int(round(value * 1000 / NM))


# DRAWING RULES OF THE ROUTER
TRACK_WIDTH = um(0.30)
TRACK_PITCH = um(0.80)
VIA1 = um(0.26)
VIA1_PAD = um(0.38)
VIA2 = um(0.28)
VIA2_PAD = um(0.40)
SPINE_WIDTH = um(0.40)
SPINE_PITCH = um(1.20)
STUB_WIDTH = um(0.30)
UNIT_GAP = um(0.50)
TAP_GAP = um(0.45)
TAP_HEIGHT = um(0.41)
TAP_CUT = um(0.17)
BAND_GAP = um(0.50)
ROW_GAP = um(1.00)
WELL_MARGIN = um(0.50)

# FLOORPLAN
# Each row is a list of groups. A group is drawn in the order given, with a dummy
# of its first unit's kind at its left end and of its last unit's kind at its right.
FLOORPLAN = (
    ("output_p", "pfet", [["MP", "MP"]]),
    ("load_upper", "pfet", [["M3a", "M4a", "M4a", "M3a"], ["M8a"]]),
    ("bias_p", "pfet", [["M5b", "MBP", "M5b", "M5b", "MBP", "M5b"]]),
    ("detector_lower", "pfet", [["M7b", "M7b", "M6b", "M7b", "M7b"]]),
    ("pair_lower", "pfet", [["M1b", "M2b", "M2b", "M1b"]]),
    ("pair_upper", "nfet", [["M1a", "M2a", "M2a", "M1a"]]),
    ("follower_upper", "nfet", [["M9a", "M9a"], ["M3b", "M4b", "M4b", "M3b"]]),
    ("bias_n", "nfet", [["M5a", "MBN", "M5a", "M10a", "M5a", "MBN", "M5a"]]),
    ("detector_upper", "nfet", [["M7a", "M7a", "M6a", "M7a", "M7a"], ["M8b"]]),
    ("output_n", "nfet", [["MN", "MN"]]),
)


class LayoutError(RuntimeError):
    pass


# UNIT GEOMETRY


@dataclass(frozen=True)
class UnitKind:
    kind: str
    w: float
    l: float
    fingers: int

    def parameters(self):
        return f"w {self.w:g} l {self.l:g} nf {self.fingers} guard 0 botc 0"


@dataclass
class UnitShape:
    bbox: tuple
    diffusion: tuple
    strips: list
    pads: list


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


def _union(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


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
    bbox = _union(every)
    diffusion = _union(layers[diffusion_layer])
    metal = layers["metal1"]
    # Magic splits each strip and pad into several rects around its contacts,
    # so the touching pieces are merged first.
    pieces = [_union(group) for group in _touching(metal)]
    strips = sorted(r for r in pieces if r[1] < diffusion[3] and r[3] > diffusion[1])
    pads = sorted(r for r in pieces if r[1] >= diffusion[3])
    return UnitShape(bbox, diffusion, strips, pads)


def _magic(script, folder, magic):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set, so Magic has no kit")
    rcfile = Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"no Magic rcfile at {rcfile}")
    try:
        return subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(Path(script).resolve())],
            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
        )
    except FileNotFoundError:
        raise LayoutError(f"{magic} not found") from None


def probe(kinds, magic="magic"):
    kinds = sorted(set(kinds), key=lambda k: (k.kind, k.w, k.l, k.fingers))
    with tempfile.TemporaryDirectory() as folder:
        lines = ["drc off", "snap internal", "load probe -silent"]
        for index, unit in enumerate(kinds):
            lines += [
                f"box {index * 4000} 0 {index * 4000} 0",
                f"magic::gencell sky130::{KINDS[unit.kind]} probe{index} {unit.parameters()}",
                f'puts "PROBE {index} [instance list celldef probe{index}]"',
            ]
        lines += ["writeall force", "quit -noprompt"]
        script = Path(folder) / "probe.tcl"
        script.write_text("\n".join(lines) + "\n")
        run = _magic(script, folder, magic)
        cells = dict(re.findall(r"^PROBE (\d+) (\S+)$", run.stdout, re.M))
        shapes = {}
        for index, unit in enumerate(kinds):
            name = cells.get(str(index))
            mag = Path(folder) / f"{name}.mag"
            if not name or not mag.exists():
                raise LayoutError(f"magic made no cell for {unit}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
            shapes[unit] = shape_from_mag(mag.read_text(), unit.kind)
            expected = unit.fingers + 1
            if len(shapes[unit].strips) != expected or len(shapes[unit].pads) != unit.fingers:
                raise LayoutError(f"{unit}: found {len(shapes[unit].strips)} strips and "
                                  f"{len(shapes[unit].pads)} gate pads in the generated cell")
    return shapes


# PLACEMENT AND ROUTING


@dataclass
class Placed:
    name: str
    device: str
    unit: UnitKind
    shape: UnitShape
    x: int
    y: int
    nets: dict

    def offset(self, rect):
        dx = self.x - self.shape.bbox[0]
        dy = self.y - self.shape.bbox[1]
        return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


@dataclass
class Drawing:
    paint: list = field(default_factory=list)
    units: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def box(self, layer, x1, y1, x2, y2):
        self.paint.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, layers, cut, pad, x, y):
        for layer, size in ((layers[0], pad), (layers[2], pad), (layers[1], cut)):
            self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via1(self, x, y):
        self.via(("metal1", "via1", "metal2"), VIA1, VIA1_PAD, x, y)

    def via2(self, x, y):
        self.via(("metal2", "via2", "metal3"), VIA2, VIA2_PAD, x, y)


def unit_kinds(sizing):
    return [UnitKind(d.kind, d.w, d.l, d.fingers) for d in sizing.devices]


def _rows(sizing):
    used = [name for _, _, groups in FLOORPLAN for group in groups for name in group]
    for device in sizing.devices:
        count = used.count(device.name)
        if count != device.units:
            raise LayoutError(f"floorplan draws {count} units of {device.name}, sizing asks {device.units}")
    for name in set(used):
        sizing.device(name)
    for row, kind, groups in FLOORPLAN:
        for group in groups:
            for name in group:
                if sizing.device(name).kind != kind:
                    raise LayoutError(f"{name} is not a {kind} but stands in row {row}")


def plan(sizing, shapes):
    _rows(sizing)
    drawing = Drawing()
    counters = {}
    tracks = {}
    y_top = 0
    right_edge = 0
    for row, kind, groups in FLOORPLAN:
        rail = BODY[kind]
        slots = []
        for group in groups:
            first = sizing.device(group[0])
            last = sizing.device(group[-1])
            slots.append((None, first))
            slots += [(name, sizing.device(name)) for name in group]
            slots.append((None, last))
        # PLACE UNITS
        x = 0
        placed = []
        for name, device in slots:
            unit = UnitKind(device.kind, device.w, device.l, device.fingers)
            shape = shapes[unit]
            if name is None:
                label = f"D{row}_{len(placed)}"
                nets = {"g": rail, "s": rail, "d": rail}
            else:
                counters[name] = counters.get(name, 0) + 1
                label = f"{name}_{counters[name]}"
                nets = {"g": device.g, "s": device.s, "d": device.d}
            placed.append(Placed(label, name, unit, shape, x, 0, nets))
            x += shape.bbox[2] - shape.bbox[0] + UNIT_GAP
        row_right = x - UNIT_GAP
        # ALIGN DIFFUSION BOTTOMS
        for p in placed:
            p.y = -(p.shape.diffusion[1] - p.shape.bbox[1])
        gate_top = max(p.offset(pad)[3] for p in placed for pad in p.shape.pads)
        body_bottom = min(p.offset(p.shape.bbox)[1] for p in placed)
        gate_nets = []
        for p in placed:
            if p.nets["g"] not in gate_nets:
                gate_nets.append(p.nets["g"])
        side_nets = [rail]
        for p in placed:
            for key in ("s", "d"):
                if p.nets[key] not in side_nets:
                    side_nets.append(p.nets[key])
        gate_band = BAND_GAP + len(gate_nets) * TRACK_PITCH
        shift = y_top - gate_band - gate_top
        for p in placed:
            p.y += shift
        gate_top += shift
        body_bottom += shift
        diffusion_bottom = shift
        gate_track = {net: gate_top + BAND_GAP + i * TRACK_PITCH + TRACK_PITCH // 2
                      for i, net in enumerate(reversed(gate_nets))}
        # TAP STRIP
        tap_top = min(diffusion_bottom, body_bottom) - TAP_GAP
        tap_bottom = tap_top - TAP_HEIGHT
        tap_right = row_right + um(1.5)
        tap_layer, cut_layer = ("psubdiff", "psubdiffcont") if kind == "nfet" else ("nsubdiff", "nsubdiffcont")
        middle = (tap_top + tap_bottom) // 2
        drawing.box(tap_layer, 0, tap_bottom, tap_right, tap_top)
        drawing.box(cut_layer, um(0.12), middle - TAP_CUT // 2, tap_right - um(0.12), middle + TAP_CUT // 2)
        drawing.box("locali", 0, middle - TAP_CUT // 2 - um(0.04), tap_right, middle + TAP_CUT // 2 + um(0.04))
        tap_x = tap_right - um(0.3)
        drawing.box("viali", tap_x - TAP_CUT // 2, middle - TAP_CUT // 2, tap_x + TAP_CUT // 2, middle + TAP_CUT // 2)
        side_top = tap_bottom - BAND_GAP
        side_track = {net: side_top - i * TRACK_PITCH - TRACK_PITCH // 2 for i, net in enumerate(side_nets)}
        row_bottom = side_top - len(side_nets) * TRACK_PITCH
        # WELL
        if kind == "pfet":
            drawing.box("nwell", -WELL_MARGIN, tap_bottom - WELL_MARGIN, tap_right + WELL_MARGIN,
                        gate_top + WELL_MARGIN)
        # CONNECT UNITS
        for p in placed:
            drawing.units.append(p)
            pads = [p.offset(pad) for pad in p.shape.pads]
            bar = _union(pads)
            drawing.box("metal1", *bar)
            gx = (bar[0] + bar[2]) // 2
            gy = gate_track[p.nets["g"]]
            drawing.box("metal1", gx - STUB_WIDTH // 2, bar[1], gx + STUB_WIDTH // 2, gy)
            drawing.via1(gx, gy)
            tracks.setdefault(p.nets["g"], []).append((gy, gx))
            for index, strip in enumerate(p.shape.strips):
                strip = p.offset(strip)
                net = p.nets["s"] if index % 2 == 0 else p.nets["d"]
                sy = side_track[net]
                drawing.box("metal1", strip[0], sy, strip[2], strip[3])
                sx = (strip[0] + strip[2]) // 2
                drawing.via1(sx, sy)
                tracks.setdefault(net, []).append((sy, sx))
        # TAP TO RAIL
        drawing.box("metal1", tap_x - STUB_WIDTH // 2, side_track[rail], tap_x + STUB_WIDTH // 2, tap_top)
        drawing.via1(tap_x, side_track[rail])
        tracks.setdefault(rail, []).append((side_track[rail], tap_x))
        right_edge = max(right_edge, tap_right + WELL_MARGIN)
        y_top = row_bottom - ROW_GAP
    # SPINES
    nets = list(PORTS) + sorted(n for n in tracks if n not in PORTS)
    missing = [n for n in PORTS if n not in tracks]
    if missing:
        raise LayoutError(f"ports {missing} reach no device")
    spine_x = {net: right_edge + um(1.0) + i * SPINE_PITCH for i, net in enumerate(nets)}
    for net in nets:
        by_track = {}
        for y, x in tracks[net]:
            by_track.setdefault(y, []).append(x)
        sx = spine_x[net]
        for y, xs in by_track.items():
            drawing.box("metal2", min(xs) - TRACK_WIDTH // 2, y - TRACK_WIDTH // 2, sx, y + TRACK_WIDTH // 2)
            drawing.via2(sx, y)
        ys = list(by_track)
        top = max(ys) + VIA2_PAD // 2
        bottom = min(ys) - VIA2_PAD // 2
        if net in PORTS:
            top = max(top, 0 + um(2.0))
        drawing.box("metal3", sx - SPINE_WIDTH // 2, bottom, sx + SPINE_WIDTH // 2, top)
        if net in PORTS:
            drawing.labels.append((net, sx - SPINE_WIDTH // 2, top - um(1.0), sx + SPINE_WIDTH // 2, top))
    return drawing


# MAGIC SCRIPT

PORT_USE = {"VDD": ("power", "inout"), "VSS": ("ground", "inout"), "IN": ("signal", "input"),
            "OUT": ("signal", "output"), "IBN": ("signal", "input"), "IBP": ("signal", "input")}


def script(sizing, drawing, source):
    name = sizing.name
    lines = [
        f"# Generated by tahsize layout from {source}. Do not edit.",
        "# Run in build/NAME/ by Magic with the sky130A rc file. Writes NAME.mag, NAME.gds and NAME.lef.",
        "drc off",
        "snap internal",
        f"load {name} -silent",
        "",
        "# DEVICES",
    ]
    for p in drawing.units:
        lines.append(f"box {p.x} {p.y} {p.x} {p.y}")
        lines.append(f"magic::gencell sky130::{KINDS[p.unit.kind]} {p.name} {p.unit.parameters()}")
    lines += ["", "# WIRES, TAPS AND WELLS"]
    for layer, x1, y1, x2, y2 in drawing.paint:
        lines.append(f"box {x1} {y1} {x2} {y2}")
        lines.append(f"paint {layer}")
    lines += ["", "# PORTS"]
    for index, (net, x1, y1, x2, y2) in enumerate(drawing.labels, start=1):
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
        f"gds write {name}.gds",
        f"lef write {name}.lef -hide",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def write(sizing, source, folder, shapes=None):
    shapes = shapes or probe(unit_kinds(sizing))
    drawing = plan(sizing, shapes)
    path = Path(folder) / f"{sizing.name}.tcl"
    path.write_text(script(sizing, drawing, source))
    return path


def build(tcl, folder, magic="magic"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(tcl).stem
    for old in [*folder.glob("*.mag"), folder / f"{name}.gds", folder / f"{name}.lef"]:
        old.unlink(missing_ok=True)
    run = _magic(tcl, folder, magic)
    (folder / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LayoutError(f"magic exited with {run.returncode}; see {folder / 'magic.log'}")
    for ending in ("gds", "mag", "lef"):
        if not (folder / f"{name}.{ending}").exists():
            raise LayoutError(f"magic wrote no {name}.{ending}; see {folder / 'magic.log'}")
    return folder / f"{name}.gds"
