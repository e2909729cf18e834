import dataclasses
import shutil
from pathlib import Path

import pytest

from tahsize import layout, sizing

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "designs/buffer_50p/sizing.toml"
FIXTURE = ROOT / "tests/fixtures/nfet_w2_l1_nf2.mag"


@pytest.fixture(scope="module")
def design():
    return sizing.load(ROOT / SOURCE)


@pytest.fixture(scope="module")
def shapes(design):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    return layout.probe(layout.unit_kinds(design))


# GENERATOR CELL READING
def test_shape_of_two_finger_unit():
    shape = layout.shape_from_mag(FIXTURE.read_text(), "nfet")
    assert len(shape.strips) == 3 and len(shape.pads) == 2
    # Finger pitch is L plus one diffusion contact column, 1.29 um at L = 1 um.
    pitch = shape.strips[1][0] - shape.strips[0][0]
    assert pitch == layout.um(1.29)
    for strip in shape.strips:
        assert strip[1] >= shape.diffusion[1] and strip[3] <= shape.diffusion[3]
    for pad in shape.pads:
        assert pad[1] > shape.diffusion[3]


def test_shape_without_diffusion_fails():
    text = FIXTURE.read_text().replace("<< ndiff >>", "<< pdiff >>")
    with pytest.raises(layout.LayoutError, match="ndiff"):
        layout.shape_from_mag(text, "nfet")


def test_touching_pieces_merge_in_any_order():
    pieces = [(0, 0, 10, 10), (20, 0, 30, 10), (10, 0, 20, 5)]
    assert len(layout._touching(pieces)) == 1
    assert len(layout._touching(list(reversed(pieces)))) == 1
    assert len(layout._touching([(0, 0, 10, 10), (11, 0, 20, 10)])) == 2


# FLOORPLAN
def test_floorplan_must_draw_every_unit(design, shapes):
    more = dataclasses.replace(design, devices=tuple(
        dataclasses.replace(d, units=d.units + 1) if d.name == "M5a" else d for d in design.devices))
    with pytest.raises(layout.LayoutError, match="M5a"):
        layout.plan(more, shapes)


def test_committed_script_is_fresh(design, shapes):
    drawing = layout.plan(design, shapes)
    fresh = layout.script(design, drawing, SOURCE)
    assert (ROOT / "designs/buffer_50p/buffer_50p.tcl").read_text() == fresh


def test_every_port_is_labelled_on_metal(design, shapes):
    drawing = layout.plan(design, shapes)
    assert sorted(label[0] for label in drawing.labels) == sorted(sizing.PORTS)
    text = layout.script(design, drawing, SOURCE)
    for port in sizing.PORTS:
        assert f"label {port} c metal3" in text


def test_build_writes_views(tmp_path):
    gds = layout.build(ROOT / "designs/buffer_50p/buffer_50p.tcl", tmp_path)
    for ending in ("gds", "mag", "lef"):
        assert (tmp_path / f"buffer_50p.{ending}").stat().st_size > 0
    assert gds.name == "buffer_50p.gds"


def test_build_without_magic_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="not found"):
        layout.build(ROOT / "designs/buffer_50p/buffer_50p.tcl", tmp_path, magic="nomagic")


def test_probe_without_magic_fails(design):
    with pytest.raises(layout.LayoutError, match="not found"):
        layout.probe(layout.unit_kinds(design)[:1], magic="nomagic")


def test_magic_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(layout.LayoutError, match="PDK_ROOT"):
        layout.probe([layout.UnitKind("nfet", 1.0, 1.0, 1)])


def test_magic_with_a_wrong_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(layout.LayoutError, match="rcfile"):
        layout.probe([layout.UnitKind("nfet", 1.0, 1.0, 1)])
