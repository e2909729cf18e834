from dataclasses import dataclass, field

from tahsize.sizing import BODY, PORTS

# Magic's internal grid on sky130A is 5 nm, the kit's manufacturing grid.
NM = 5


def um(value):
    return int(round(value * 1000 / NM))


# DRAWING RULES OF THE ROUTER
TRACK_WIDTH = um(0.30)
TRACK_PITCH = um(0.60)
TRACK_GAP = um(0.60)
VIA1 = um(0.26)
VIA1_PAD = um(0.38)
VIA2 = um(0.28)
VIA2_PAD = um(0.40)
# Magic writes a via3 cut only where its contact box holds 0.2 um with 0.06 um around it.
VIA3 = um(0.32)
VIA3_PAD = um(0.48)
SPINE_WIDTH = um(0.40)
SPINE_PITCH = um(0.80)
SPINE_GAP = um(1.00)
STUB_WIDTH = um(0.30)
UNIT_GAP = um(0.50)
GROUP_GAP = um(0.80)
TAP_GAP = um(0.45)
TAP_HEIGHT = um(0.41)
TAP_CUT = um(0.17)
BAND_GAP = um(0.40)
SIDE_START = um(0.50)
ROW_GAP = um(0.60)
WELL_MARGIN = um(0.50)
CHANNEL_GAP = um(1.00)
PLATE_WIDTH = um(1.00)
PLATE_GAP = um(1.20)
CAPACITOR_GAP = um(1.20)
LABEL_HEIGHT = um(1.00)

# FLOORPLAN
# Rows run from the top edge down. The upper half sits on the n-well side at the top with MP,
# the lower half on the substrate side at the bottom with MN, and the class-AB
# control and bias mirrors lie between. Each group is drawn left to right as written, and D is
# a dummy of the size of the unit beside it, tied to the row's rail. MP and MN end their rows at
# the output edge on the right, next to the spines.
FLOORPLAN = (
    ("upper_mirror", "pfet", ("MSR MBP", "D M3a MFA M4a MFC MRP1 MCZ M8ar M8af MCZ MRP1 MFC M4a MFA M3a D", "MP")),
    ("upper_pair", "nfet", ("D M1a M2a M2a M1a D", "D M9a M9c M9c M9a D", "D MFY MFX MRP2 D", "MNZ MKar MKaf")),
    ("upper_detector", "nfet", ("D M6ar M6af D", "M7ar M7af MLA", "M10a M10c", "MBN M5a", "MCN MRC MRN")),
    ("control", "pfet", ("MSA MSP", "M5b", "MKbr MKbf MKbf MKbr", "D M6br M6bf D")),
    ("lower_pair", "pfet", ("D M1b M2b M2b M1b D", "M7br M7bf MLB", "MPF MPB MPG MPG MPB MPF")),
    ("lower_mirror", "nfet", ("MSN MSB", "M8br M8bf", "M3b MNE M4b MND MNG", "MN")),
)

# The capacitor block sits over the devices at the right of the rows. Each column holds one
# capacitor's units, stacked, so that its top plates join down the middle and leave the
# bottom-plate strips on the right edge free.
CAPACITOR_COLUMNS = ("CCA", "CCB")


class PlacementError(RuntimeError):
    pass


# UNIT GEOMETRY


@dataclass(frozen=True)
class UnitKind:
    kind: str
    w: float
    l: float
    fingers: int


@dataclass
class UnitShape:
    bbox: tuple
    diffusion: tuple
    strips: list
    pads: list


@dataclass(frozen=True)
class CapacitorKind:
    w: float
    l: float


@dataclass
class CapacitorShape:
    bbox: tuple
    top: tuple
    bottom: tuple


def union(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def unit_kinds(sizing):
    return [UnitKind(d.kind, d.w, d.l, d.fingers) for d in sizing.devices]


def capacitor_kinds(sizing):
    return [CapacitorKind(c.w, c.l) for c in sizing.capacitors]


# PLACED OBJECTS


@dataclass
class Placed:
    name: str
    device: str
    unit: object
    shape: object
    x: int
    y: int
    nets: dict

    def offset(self, rect):
        right = self.x - self.shape.bbox[0]
        up = self.y - self.shape.bbox[1]
        return (rect[0] + right, rect[1] + up, rect[2] + right, rect[3] + up)


@dataclass
class Layout:
    paint: list = field(default_factory=list)
    units: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    rows: list = field(default_factory=list)

    def box(self, layer, x1, y1, x2, y2):
        self.paint.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, layers, cut, pad, x, y):
        for layer, size in ((layers[0], pad), (layers[2], pad), (layers[1], cut)):
            self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via1(self, x, y):
        self.via(("metal1", "via1", "metal2"), VIA1, VIA1_PAD, x, y)

    def via2(self, x, y):
        self.via(("metal2", "via2", "metal3"), VIA2, VIA2_PAD, x, y)

    def via3(self, x, y):
        self.via(("metal3", "via3", "metal4"), VIA3, VIA3_PAD, x, y)

    def bbox(self):
        rects = [box[1:] for box in self.paint]
        rects += [cell.offset(cell.shape.bbox) for cell in self.units + self.capacitors]
        return union(rects)


# FLOORPLAN CHECKS


def _groups(group):
    return group.split()


def check_floorplan(sizing, floorplan=FLOORPLAN, columns=CAPACITOR_COLUMNS):
    used = [name for _, _, groups in floorplan for group in groups for name in _groups(group) if name != "D"]
    for device in sizing.devices:
        count = used.count(device.name)
        if count != device.units:
            raise PlacementError(f"floorplan draws {count} units of {device.name}, sizing asks {device.units}")
    known = {d.name for d in sizing.devices}
    for name in used:
        if name not in known:
            raise PlacementError(f"floorplan names {name}, which the sizing does not have")
    for row, kind, groups in floorplan:
        for group in groups:
            names = _groups(group)
            if not names or all(name == "D" for name in names):
                raise PlacementError(f"row {row} has a group without devices")
            for name in names:
                if name != "D" and sizing.device(name).kind != kind:
                    raise PlacementError(f"{name} is not a {kind} but stands in row {row}")
    drawn = list(columns)
    for capacitor in sizing.capacitors:
        if drawn.count(capacitor.name) != 1:
            raise PlacementError(f"capacitor {capacitor.name} has no column of the capacitor block")
    for name in drawn:
        if name not in {c.name for c in sizing.capacitors}:
            raise PlacementError(f"capacitor column {name} names no capacitor of the sizing")


# ROW PLACEMENT


def _slots(sizing, groups):
    slots = []
    for index, group in enumerate(groups):
        names = _groups(group)
        for position, name in enumerate(names):
            if name == "D":
                neighbour = names[position + 1] if position + 1 < len(names) and names[position + 1] != "D" \
                    else names[position - 1]
                slots.append((None, sizing.device(neighbour), index))
            else:
                slots.append((name, sizing.device(name), index))
    return slots


def _pack(intervals, gap):
    # Left-edge packing: nets whose spans lie at least gap apart share a level.
    ends = []
    level = {}
    for net, start, end in sorted(intervals, key=lambda item: (item[1], item[2], item[0])):
        for index, last in enumerate(ends):
            if last + gap <= start:
                ends[index] = end
                level[net] = index
                break
        else:
            level[net] = len(ends)
            ends.append(end)
    return level, len(ends)


def _levels(intervals):
    return _pack(intervals, TRACK_GAP)


def _row(sizing, shapes, row, kind, groups, counters):
    # Units stand with their diffusion tops on y = 0, so that the gate pads line up.
    rail = BODY[kind]
    x = 0
    placed = []
    previous = None
    for name, device, group in _slots(sizing, groups):
        if previous is not None:
            x += GROUP_GAP if group != previous else UNIT_GAP
        previous = group
        unit = UnitKind(device.kind, device.w, device.l, device.fingers)
        shape = shapes[unit]
        if name is None:
            label = f"D{row}_{len(placed)}"
            nets = {"g": rail, "s": rail, "d": rail}
        else:
            counters[name] = counters.get(name, 0) + 1
            label = f"{name}_{counters[name]}"
            nets = {"g": device.g, "s": device.s, "d": device.d}
        placed.append(Placed(label, name, unit, shape, x, shape.bbox[1] - shape.diffusion[3], nets))
        x += shape.bbox[2] - shape.bbox[0]
    return placed, x


def strip_terminal(index):
    """Terminal of a unit's diffusion strip, counted from the left: sources at even strips, drains at odd."""
    return "s" if index % 2 == 0 else "d"


def _points(placed, rail, tap_x):
    gates = []
    sides = []
    for cell in placed:
        bar = union([cell.offset(pad) for pad in cell.shape.pads])
        gates.append((cell.nets["g"], (bar[0] + bar[2]) // 2, bar))
        for index, strip in enumerate(cell.shape.strips):
            strip = cell.offset(strip)
            net = cell.nets[strip_terminal(index)]
            sides.append((net, (strip[0] + strip[2]) // 2, strip))
    sides.append((rail, tap_x, None))
    return gates, sides


def _moved(rect, up):
    return None if rect is None else (rect[0], rect[1] + up, rect[2], rect[3] + up)


def place(sizing, shapes, capacitor_shapes, floorplan=FLOORPLAN, columns=CAPACITOR_COLUMNS):
    check_floorplan(sizing, floorplan, columns)
    layout = Layout()
    counters = {}
    rows = []
    for row, kind, groups in floorplan:
        placed, right = _row(sizing, shapes, row, kind, groups, counters)
        layout.rows.append((row, right))
        rows.append((row, kind, placed))
    tap_right = max(right for _, right in layout.rows) + um(1.5)
    tap_x = tap_right - um(0.3)
    spine_left = tap_right + WELL_MARGIN + CHANNEL_GAP
    # SPINE NETS
    appearances = {}
    connected = []
    for row, kind, placed in rows:
        gates, sides = _points(placed, BODY[kind], tap_x)
        connected.append((row, kind, placed, gates, sides))
        for side, points in (("gate", gates), ("side", sides)):
            for net in {point[0] for point in points}:
                appearances.setdefault(net, []).append((row, side))
    spine_nets = {net for net, where in appearances.items() if len(where) > 1}
    spine_nets |= set(PORTS)
    for capacitor in sizing.capacitors:
        spine_nets |= {capacitor.top, capacitor.bottom}
    missing = [net for net in sorted(spine_nets) if net not in appearances]
    if missing:
        raise PlacementError(f"nets {missing} reach no device")
    # ROWS FROM THE TOP DOWN
    # Each row has a band of gate tracks above its pads. Its source and drain tracks lie over
    # the devices and run on below them where they need more room, with the tap strip under all.
    tracks = {}
    y_top = 0
    well_bottom = None
    for row, kind, placed, gates, sides in connected:
        gate_level, gate_count = _levels(_intervals(gates, spine_nets, spine_left))
        side_level, side_count = _levels(_intervals(sides, spine_nets, spine_left))
        gate_top = max(cell.offset(pad)[3] for cell in placed for pad in cell.shape.pads)
        shift = y_top - BAND_GAP - gate_count * TRACK_PITCH - gate_top
        for cell in placed:
            cell.y += shift
        gate_top += shift
        gate_y = {net: gate_top + BAND_GAP + level * TRACK_PITCH + TRACK_PITCH // 2
                  for net, level in gate_level.items()}
        side_y = {net: shift - SIDE_START - level * TRACK_PITCH for net, level in side_level.items()}
        lowest = min(min(cell.offset(cell.shape.bbox)[1] for cell in placed),
                     min(side_y.values()) - TRACK_PITCH // 2)
        tap_top = lowest - TAP_GAP
        tap_bottom = tap_top - TAP_HEIGHT
        # TAP STRIP
        tap_layer, cut_layer = ("psubdiff", "psubdiffcont") if kind == "nfet" else ("nsubdiff", "nsubdiffcont")
        middle = (tap_top + tap_bottom) // 2
        layout.box(tap_layer, 0, tap_bottom, tap_right, tap_top)
        layout.box(cut_layer, um(0.12), middle - TAP_CUT // 2, tap_right - um(0.12), middle + TAP_CUT // 2)
        layout.box("locali", 0, middle - TAP_CUT // 2 - um(0.04), tap_right, middle + TAP_CUT // 2 + um(0.04))
        layout.box("viali", tap_x - TAP_CUT // 2, middle - TAP_CUT // 2, tap_x + TAP_CUT // 2, middle + TAP_CUT // 2)
        # WELL
        # Wells of two pfet rows in a row are joined, since two wells closer than the rule are an error.
        if kind == "pfet":
            top = gate_top + WELL_MARGIN if well_bottom is None else well_bottom
            well_bottom = tap_bottom - WELL_MARGIN
            layout.box("nwell", -WELL_MARGIN, well_bottom, tap_right + WELL_MARGIN, top)
        else:
            well_bottom = None
        # GATES
        for net, x, bar in gates:
            bar = _moved(bar, shift)
            y = gate_y[net]
            layout.box("metal1", *bar)
            layout.box("metal1", x - STUB_WIDTH // 2, bar[1], x + STUB_WIDTH // 2, y)
            layout.via1(x, y)
            tracks.setdefault((row, "gate", net), (y, []))[1].append(x)
        # SOURCES AND DRAINS
        for net, x, strip in sides:
            strip = _moved(strip, shift)
            y = side_y[net]
            if strip is None:
                layout.box("metal1", x - STUB_WIDTH // 2, y, x + STUB_WIDTH // 2, tap_bottom)
            else:
                layout.box("metal1", strip[0], min(y, strip[1]), strip[2], strip[3])
            layout.via1(x, y)
            tracks.setdefault((row, "side", net), (y, []))[1].append(x)
        layout.units += placed
        y_top = tap_bottom - ROW_GAP
    # LOCAL TRACKS
    points = {}
    for (row, side, net), (y, xs) in tracks.items():
        if net in spine_nets:
            points.setdefault(net, []).append(("track", y, min(xs)))
        else:
            layout.box("metal2", min(xs) - TRACK_WIDTH // 2, y - TRACK_WIDTH // 2, max(xs) + TRACK_WIDTH // 2,
                       y + TRACK_WIDTH // 2)
    # CAPACITOR BLOCK
    for net, y in _capacitors(sizing, capacitor_shapes, columns, layout, spine_left):
        points.setdefault(net, []).append(("plate", y, None))
    # SPINES
    spans = {}
    for net, found in points.items():
        ys = [y for _, y, _ in found]
        spans[net] = (min(ys) - VIA2_PAD, LABEL_HEIGHT if net in PORTS else max(ys) + VIA2_PAD)
    column = _columns(spans)
    for net in sorted(points):
        x = spine_left + column[net] * SPINE_PITCH + SPINE_PITCH // 2
        bottom, top = spans[net]
        layout.box("metal3", x - SPINE_WIDTH // 2, bottom, x + SPINE_WIDTH // 2, top)
        for kind, y, start in points[net]:
            if kind == "track":
                layout.box("metal2", start - TRACK_WIDTH // 2, y - TRACK_WIDTH // 2, x, y + TRACK_WIDTH // 2)
                layout.via2(x, y)
            else:
                layout.box("metal4", spine_left - CHANNEL_GAP, y - PLATE_WIDTH // 2, x + VIA3_PAD // 2,
                           y + PLATE_WIDTH // 2)
                layout.via3(x, y)
        if net in PORTS:
            layout.labels.append((net, x - SPINE_WIDTH // 2, top - LABEL_HEIGHT, x + SPINE_WIDTH // 2, top))
    return layout


def _intervals(points, spine_nets, far):
    spans = {}
    for net, x, *_ in points:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return [(net, low - VIA1_PAD, far if net in spine_nets else high + VIA1_PAD)
            for net, (low, high) in spans.items()]


def _columns(spans):
    # Spines are packed from the top down by their vertical spans.
    return _pack([(net, -top, -bottom) for net, (bottom, top) in spans.items()], SPINE_GAP)[0]


def _capacitors(sizing, capacitor_shapes, columns, layout, spine_left):
    # Returns the net and height of each plate's met4 lead into the spines.
    if not sizing.capacitors:
        return []
    by_name = {c.name: c for c in sizing.capacitors}
    first = by_name[columns[0]]
    shape = capacitor_shapes[CapacitorKind(first.w, first.l)]
    width = shape.bbox[2] - shape.bbox[0]
    height = shape.bbox[3] - shape.bbox[1]
    for name in columns:
        other = capacitor_shapes[CapacitorKind(by_name[name].w, by_name[name].l)]
        if (other.bbox[2] - other.bbox[0], other.bbox[3] - other.bbox[1]) != (width, height):
            raise PlacementError("the capacitor block needs units of one size")
    stack = max(by_name[name].units for name in columns)
    block_right = spine_left - CHANNEL_GAP - PLATE_GAP
    block_left = block_right - len(columns) * width - (len(columns) - 1) * CAPACITOR_GAP
    block_top = -PLATE_GAP - PLATE_WIDTH
    block_bottom = block_top - stack * height - (stack - 1) * CAPACITOR_GAP
    leads = []
    bottoms = []
    for index, name in enumerate(columns):
        capacitor = by_name[name]
        left = block_left + index * (width + CAPACITOR_GAP)
        tops = []
        for unit in range(capacitor.units):
            y = block_top - height - unit * (height + CAPACITOR_GAP)
            cell = Placed(f"{name}_{unit + 1}", name, CapacitorKind(capacitor.w, capacitor.l), shape, left, y, {})
            layout.capacitors.append(cell)
            tops.append(cell.offset(shape.top))
            bottoms.append(cell.offset(shape.bottom))
        # TOP PLATES
        strap_x = (tops[0][0] + tops[0][2]) // 2
        if index == 0:
            lead = block_top + PLATE_GAP // 2 + PLATE_WIDTH // 2
        else:
            lead = block_bottom - PLATE_GAP // 2 - PLATE_WIDTH // 2
        low = min(lead, min(t[1] for t in tops))
        high = max(lead, max(t[3] for t in tops))
        layout.box("metal4", strap_x - PLATE_WIDTH // 2, low, strap_x + PLATE_WIDTH // 2, high)
        layout.box("metal4", strap_x - PLATE_WIDTH // 2, lead - PLATE_WIDTH // 2, spine_left - CHANNEL_GAP,
                   lead + PLATE_WIDTH // 2)
        leads.append((capacitor.top, lead))
    # BOTTOM PLATES
    layout.box("metal3", block_left, block_bottom, block_right, block_top)
    right_strip = max(bottoms, key=lambda b: (b[2], b[3]))
    middle = (right_strip[1] + right_strip[3]) // 2
    layout.box("metal4", right_strip[0], middle - PLATE_WIDTH // 2, spine_left - CHANNEL_GAP,
               middle + PLATE_WIDTH // 2)
    bottom_nets = {c.bottom for c in sizing.capacitors}
    if len(bottom_nets) != 1:
        raise PlacementError("the capacitor block joins every bottom plate, so they need one net")
    leads.append((bottom_nets.pop(), middle))
    return leads
