import hashlib
import shutil
from pathlib import Path

import pytest

from tahsize import drawing, placement, sizing

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "designs/buffer_50p/sizing.toml"
SCRIPT = ROOT / "designs/buffer_50p/buffer_50p.tcl"
FIXTURE = ROOT / "tests/fixtures/nfet_w2_l1_nf2.mag"
CAPACITOR_FIXTURE = ROOT / "tests/fixtures/cap_mim_w22p2_l22p2.mag"


@pytest.fixture(scope="module")
def design():
    return sizing.load(ROOT / SOURCE)


@pytest.fixture(scope="module")
def shapes(design):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    return drawing.probe(placement.unit_kinds(design) + placement.capacitor_kinds(design))


# GENERATOR CELL READING
def test_shape_of_two_finger_unit():
    shape = drawing.shape_from_mag(FIXTURE.read_text(), "nfet")
    assert len(shape.strips) == 3 and len(shape.pads) == 2
    # Finger pitch is L plus one diffusion contact column, 1.29 um at L = 1 um.
    pitch = shape.strips[1][0] - shape.strips[0][0]
    assert pitch == placement.um(1.29)
    for strip in shape.strips:
        assert strip[1] >= shape.diffusion[1] and strip[3] <= shape.diffusion[3]
    for pad in shape.pads:
        assert pad[1] > shape.diffusion[3]


def test_shape_without_diffusion_fails():
    text = FIXTURE.read_text().replace("<< ndiff >>", "<< pdiff >>")
    with pytest.raises(drawing.LayoutError, match="ndiff"):
        drawing.shape_from_mag(text, "nfet")


def test_unit_with_a_strip_missing_fails():
    shape = drawing.shape_from_mag(FIXTURE.read_text(), "nfet")
    unit = placement.UnitKind("nfet", 2.0, 1.0, 2)
    drawing.check_unit(unit, shape)
    shape.strips.pop()
    with pytest.raises(drawing.LayoutError, match="2 strips"):
        drawing.check_unit(unit, shape)


def test_unit_with_a_gate_pad_missing_fails():
    shape = drawing.shape_from_mag(FIXTURE.read_text(), "nfet")
    shape.pads.pop()
    with pytest.raises(drawing.LayoutError, match="1 gate pads"):
        drawing.check_unit(placement.UnitKind("nfet", 2.0, 1.0, 2), shape)


def test_touching_pieces_merge_in_any_order():
    pieces = [(0, 0, 10, 10), (20, 0, 30, 10), (10, 0, 20, 5)]
    assert len(drawing._touching(pieces)) == 1
    assert len(drawing._touching(list(reversed(pieces)))) == 1
    assert len(drawing._touching([(0, 0, 10, 10), (11, 0, 20, 10)])) == 2


def test_capacitor_shape():
    shape = drawing.capacitor_shape_from_mag(CAPACITOR_FIXTURE.read_text())
    # A 22.2 um unit: its top contact lies 0.4 um inside the plate, the bottom strip at the right edge.
    assert shape.top[2] - shape.top[0] == placement.um(21.8)
    assert shape.bottom[0] > shape.top[2]
    assert shape.bbox[0] < shape.top[0] and shape.bottom[2] <= shape.bbox[2]


def test_capacitor_without_via3_fails():
    text = CAPACITOR_FIXTURE.read_text().replace("<< via3 >>", "<< via4 >>")
    with pytest.raises(drawing.LayoutError, match="via3"):
        drawing.capacitor_shape_from_mag(text)


def test_capacitor_with_two_bottom_strips_fails():
    text = CAPACITOR_FIXTURE.read_text().replace("<< via3 >>\n", "<< via3 >>\nrect -2386 -2232 -2322 2232\n")
    with pytest.raises(drawing.LayoutError, match="2 via3 strips"):
        drawing.capacitor_shape_from_mag(text)


# SCRIPT
def test_committed_script_is_fresh(design, shapes):
    layout = placement.place(design, shapes, shapes)
    assert SCRIPT.read_text() == drawing.script(design, layout, SOURCE)


def test_every_port_is_labelled_on_metal(design, shapes):
    layout = placement.place(design, shapes, shapes)
    # The ports of the cell in its signoff configuration.
    ports = ["VDD", "VSS", "IN", "OUT", "IBN", "IBP"]
    assert sorted(label[0] for label in layout.labels) == sorted(ports)
    text = drawing.script(design, layout, SOURCE)
    for port in ports:
        assert f"label {port} c metal3" in text


def test_script_draws_both_capacitors(design, shapes):
    text = drawing.script(design, placement.place(design, shapes, shapes), SOURCE)
    for name in ("CCA_1", "CCA_2", "CCB_1", "CCB_2"):
        assert f"sky130::sky130_fd_pr__cap_mim_m3_1 {name} w 22.2 l 22.2 nx 1 ny 1" in text


# BUILD
def test_build_writes_views(tmp_path):
    gds = drawing.build(SCRIPT, tmp_path)
    for ending in ("gds", "mag", "lef"):
        assert (tmp_path / f"buffer_50p.{ending}").stat().st_size > 0
    assert gds.name == "buffer_50p.gds"


def test_two_builds_of_one_script_give_one_gds(tmp_path):
    # make views built the first, from the same script, before pytest.
    first = ROOT / "build/buffer_50p/buffer_50p.gds"
    assert first.is_file(), "run make views first"
    second = drawing.build(SCRIPT, tmp_path)
    assert hashlib.sha256(second.read_bytes()).hexdigest() == hashlib.sha256(first.read_bytes()).hexdigest()
    dates = [record[4:] for record in records(second.read_bytes()) if record[2:4] in (b"\x01\x02", b"\x05\x02")]
    assert len(dates) > 10
    assert all(date == EPOCH + EPOCH for date in dates)


# GDS DATES
# 1970-01-01 00:00:00 as GDS writes a date, the year counted from 1900.
EPOCH = bytes.fromhex("0046 0001 0001 0000 0000 0000")
WRITTEN = bytes.fromhex("007e 000c 0019 0001 0002 0003")


def record(kind, data=b""):
    return (4 + len(data)).to_bytes(2, "big") + bytes.fromhex(kind) + data


def records(data):
    found, offset = [], 0
    while offset < len(data):
        length = int.from_bytes(data[offset:offset + 2], "big")
        if length == 0:
            break
        found.append(data[offset:offset + length])
        offset += length
    return found


def stream(*middle, end=None):
    head = [record("0002", b"\x02\x58"), record("0102", EPOCH + WRITTEN), record("0206", b"buffer")]
    cell = [record("0502", EPOCH + WRITTEN), record("0606", b"cell"), record("0700")]
    return b"".join(head + cell + list(middle) + [record("0400") if end is None else end])


def test_access_dates_take_the_creation_date():
    fixed = drawing.fixed_dates(stream())
    assert fixed == stream().replace(WRITTEN, EPOCH)
    assert WRITTEN not in fixed


def test_padding_after_the_end_passes():
    assert drawing.fixed_dates(stream() + bytes(2048)).endswith(bytes(2048))


@pytest.mark.parametrize("data, says", [
    (stream()[:-2], "cut short"),
    (stream(b"\x00\x02\x00\x02"), "too short"),
    (stream()[:-4] + b"\x00\x08\x04\x00", "runs past the end"),
    (stream(record("0502", EPOCH)), "date record of 16 bytes"),
    (stream(end=b""), "no end of library"),
    (stream() + b"\x00\x04", "data after the end"),
    (stream(record("0102", EPOCH + WRITTEN)), "2 library headers"),
    (stream().replace(record("0102", EPOCH + WRITTEN), b""), "0 library headers"),
    (b"", "no end of library"),
], ids=["cut", "short_record", "past_end", "short_date", "no_end", "after_end", "two_headers", "no_header",
        "empty"])
def test_a_garbled_gds_fails(data, says):
    with pytest.raises(drawing.LayoutError, match=says):
        drawing.fixed_dates(data, "test.gds")


def test_build_fails_on_a_magic_error(tmp_path):
    script = tmp_path / "buffer_50p.tcl"
    script.write_text(SCRIPT.read_text().replace("# DEVICES\n", "# DEVICES\nfrobnicate\n", 1))
    with pytest.raises(drawing.LayoutError, match="frobnicate"):
        drawing.build(script, tmp_path / "build")
    assert "frobnicate" in (tmp_path / "build/magic.log").read_text()


def test_build_fails_on_a_magic_exit_status(tmp_path):
    with pytest.raises(drawing.LayoutError, match="exited with 1"):
        drawing.build(SCRIPT, tmp_path, magic="false")


def test_build_without_magic_fails(tmp_path):
    with pytest.raises(drawing.LayoutError, match="not found"):
        drawing.build(SCRIPT, tmp_path, magic="nomagic")


def test_probe_without_magic_fails(design):
    with pytest.raises(drawing.LayoutError, match="not found"):
        drawing.probe(placement.unit_kinds(design)[:1], magic="nomagic")


def test_probe_fails_on_a_magic_exit_status(design):
    with pytest.raises(drawing.LayoutError, match="exited with 1"):
        drawing.probe(placement.unit_kinds(design)[:1], magic="false")


def test_magic_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(drawing.LayoutError, match="PDK_ROOT"):
        drawing.probe([placement.UnitKind("nfet", 1.0, 1.0, 1)])


def test_magic_with_a_wrong_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(drawing.LayoutError, match="rcfile"):
        drawing.probe([placement.UnitKind("nfet", 1.0, 1.0, 1)])
