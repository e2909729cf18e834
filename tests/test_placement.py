import dataclasses
import shutil
from pathlib import Path

import pytest

from tahsize import drawing, placement, sizing

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "study/topology/fold_pair.toml"


@pytest.fixture(scope="module")
def design():
    return sizing.load(ROOT / "designs/buffer_50p/sizing.toml")


@pytest.fixture(scope="module")
def shapes(design):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    return drawing.probe(placement.unit_kinds(design) + placement.capacitor_kinds(design))


@pytest.fixture(scope="module")
def layout(design, shapes):
    return placement.place(design, shapes, shapes)


def with_units(design, name, units):
    return dataclasses.replace(design, devices=tuple(
        dataclasses.replace(d, units=units) if d.name == name else d for d in design.devices))


def replaced_row(row, old, new):
    return tuple((name, kind, tuple(g.replace(old, new) for g in groups)) if name == row else (name, kind, groups)
                 for name, kind, groups in placement.FLOORPLAN)


# THE DESIGN IS THE STUDY'S CHOICE
# The level-shift sinks are longer than in the study, as the sizing's origin says, to give
# the upper loads room at fs_85 once the devices are simulated finger by finger.
LENGTHENED = {"M10a": 12.0, "M10c": 12.0}


def test_design_is_the_chosen_candidate_folded(design):
    chosen = sizing.load(STUDY)
    assert [d.name for d in design.devices] == [d.name for d in chosen.devices]
    for drawn, studied in zip(design.devices, chosen.devices):
        assert (drawn.kind, drawn.d, drawn.g, drawn.s) == (studied.kind, studied.d, studied.g, studied.s)
        assert drawn.l == LENGTHENED.get(drawn.name, studied.l), drawn.name
        assert drawn.width == pytest.approx(studied.width, abs=1e-9), drawn.name
    assert design.capacitors == chosen.capacitors
    assert "M10a and M10c lengthened" in design.design["origin"]


# FLOORPLAN CHECKS
def test_floorplan_draws_every_unit(design):
    placement.check_floorplan(design)


def test_too_many_units_in_the_sizing_fail(design):
    with pytest.raises(placement.PlacementError, match="draws 1 units of M5a, sizing asks 2"):
        placement.check_floorplan(with_units(design, "M5a", 2))


def test_too_few_units_in_the_sizing_fail(design):
    with pytest.raises(placement.PlacementError, match="draws 2 units of M1a, sizing asks 1"):
        placement.check_floorplan(with_units(design, "M1a", 1))


def test_device_missing_from_the_floorplan_fails(design):
    floorplan = replaced_row("upper_mirror", "MSR MBP", "MSR")
    with pytest.raises(placement.PlacementError, match="draws 0 units of MBP"):
        placement.check_floorplan(design, floorplan)


def test_unknown_device_in_the_floorplan_fails(design):
    floorplan = replaced_row("upper_mirror", "MSR MBP", "MSR MBP MXX")
    with pytest.raises(placement.PlacementError, match="MXX"):
        placement.check_floorplan(design, floorplan)


def test_device_in_the_wrong_row_fails(design):
    floorplan = replaced_row("upper_mirror", "MSR MBP", "MSR")
    floorplan = tuple((name, kind, groups + ("MBP",) if name == "upper_pair" else groups)
                      for name, kind, groups in floorplan)
    with pytest.raises(placement.PlacementError, match="MBP is not a nfet but stands in row upper_pair"):
        placement.check_floorplan(design, floorplan)


def test_group_of_dummies_only_fails(design):
    floorplan = tuple((name, kind, groups + ("D D",) if name == "control" else groups)
                      for name, kind, groups in placement.FLOORPLAN)
    with pytest.raises(placement.PlacementError, match="without devices"):
        placement.check_floorplan(design, floorplan)


def test_capacitor_without_a_column_fails(design):
    with pytest.raises(placement.PlacementError, match="CCB has no column"):
        placement.check_floorplan(design, columns=("CCA",))


def test_column_of_an_unknown_capacitor_fails(design):
    with pytest.raises(placement.PlacementError, match="CCX names no capacitor"):
        placement.check_floorplan(design, columns=("CCA", "CCB", "CCX"))


def test_capacitors_of_two_sizes_fail(design, shapes):
    other = dataclasses.replace(design.capacitors[1], w=10.0, l=10.0)
    smaller = dataclasses.replace(design, capacitors=(design.capacitors[0], other))
    shapes = dict(shapes)
    shapes[placement.CapacitorKind(10.0, 10.0)] = placement.CapacitorShape((0, 0, 2000, 2000), (0, 0, 1, 1),
                                                                           (1, 1, 2, 2))
    with pytest.raises(placement.PlacementError, match="one size"):
        placement.place(smaller, shapes, shapes)


def test_bottom_plates_on_two_nets_fail(design, shapes):
    moved = dataclasses.replace(design.capacitors[1], bottom="VSS")
    split = dataclasses.replace(design, capacitors=(design.capacitors[0], moved))
    with pytest.raises(placement.PlacementError, match="one net"):
        placement.place(split, shapes, shapes)


# PACKING
def test_levels_share_only_apart_spans():
    apart = [("A", 0, 100), ("B", 100 + placement.TRACK_GAP, 300)]
    assert placement._levels(apart)[1] == 1
    assert placement._levels(list(reversed(apart)))[1] == 1
    close = [("A", 0, 100), ("B", 100 + placement.TRACK_GAP - 1, 300)]
    assert placement._levels(close)[1] == 2
    assert placement._levels(list(reversed(close)))[1] == 2


def test_columns_share_only_apart_spans():
    apart = {"A": (0, 100), "B": (-300, -placement.SPINE_GAP)}
    assert set(placement._columns(apart).values()) == {0}
    assert set(placement._columns(dict(reversed(apart.items()))).values()) == {0}
    close = {"A": (0, 100), "B": (-300, 1 - placement.SPINE_GAP)}
    assert sorted(placement._columns(close).values()) == [0, 1]
    assert sorted(placement._columns(dict(reversed(close.items()))).values()) == [0, 1]


# THE PLACED LAYOUT
def test_every_unit_is_placed_once(design, layout):
    names = [p.name for p in layout.units if p.device is not None]
    assert len(names) == len(set(names)) == sum(d.units for d in design.devices)
    assert sorted(p.name for p in layout.capacitors) == ["CCA_1", "CCA_2", "CCB_1", "CCB_2"]


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def test_no_two_cells_overlap(layout):
    for group in (layout.units, layout.capacitors):
        boxes = [p.offset(p.shape.bbox) for p in group]
        for index, box in enumerate(boxes):
            for other in boxes[index + 1:]:
                assert not overlap(box, other)


def test_output_devices_end_the_outer_rows(layout):
    top, bottom = layout.rows[0][0], layout.rows[-1][0]
    by_name = {p.name: p for p in layout.units}
    for name, row in (("MP_1", top), ("MN_1", bottom)):
        device = by_name[name]
        same_row = [p for p in layout.units if abs(p.offset(p.shape.diffusion)[3] - device.offset(
            device.shape.diffusion)[3]) == 0]
        assert max(p.x for p in same_row) == device.x, row


def test_capacitors_lie_over_the_rows(layout):
    # The rows reach from the top edge at y = 0 to the last tap strip.
    taps = placement.union([box[1:] for box in layout.paint if box[0] in ("psubdiff", "nsubdiff")])
    rows = (0, taps[1], taps[2], 0)
    for capacitor in layout.capacitors:
        box = capacitor.offset(capacitor.shape.bbox)
        assert rows[0] <= box[0] and box[2] <= rows[2] and rows[1] <= box[1] and box[3] <= rows[3]
