from pathlib import Path

import pytest

from tahsize import sizing, spec

ROOT = Path(__file__).resolve().parent.parent
SIZINGS = sorted((ROOT / "designs").glob("*/sizing.toml"))
COMMITTED = ROOT / "designs/buffer_50p/sizing.toml"


def changed(tmp_path, old, new, source=COMMITTED):
    text = source.read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# COMMITTED SIZINGS
@pytest.mark.parametrize("path", SIZINGS, ids=[p.parent.name for p in SIZINGS])
def test_sizing_records_its_specification(path):
    design = sizing.load(path)
    target = spec.load(ROOT / design.spec)
    assert design.name == target.name == path.parent.name
    assert design.spec_sha256 == target.sha256, f"{path} was sized for another {design.spec}"


def test_committed_sizing_reads_whole():
    design = sizing.load(COMMITTED)
    assert len(design.devices) == 58 and [c.name for c in design.capacitors] == ["CCA", "CCB"]
    assert design.device("MP").width == pytest.approx(60.0)
    assert design.device("MN").width == pytest.approx(40.0)


# BROKEN SIZINGS
def test_missing_file(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such sizing file"):
        sizing.load(tmp_path / "none.toml")


def test_garbled(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[design\nname = ")
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.load(path)


def test_width_at_kit_minimum(tmp_path):
    design = sizing.load(changed(tmp_path, "w = 1.0", "w = 0.42"))
    assert design.device("M5a").w == pytest.approx(0.42)


def test_width_just_under_kit_minimum(tmp_path):
    path = changed(tmp_path, "w = 1.0", "w = 0.41")
    with pytest.raises(sizing.SizingError, match="minimum"):
        sizing.load(path)


def test_length_at_kit_minimum(tmp_path):
    design = sizing.load(changed(tmp_path, "l = 0.5", "l = 0.15"))
    assert design.device("MRN").l == pytest.approx(0.15)


def test_length_just_under_kit_minimum(tmp_path):
    with pytest.raises(sizing.SizingError, match="minimum"):
        sizing.load(changed(tmp_path, "l = 0.5", "l = 0.149"))


@pytest.mark.parametrize("value", ["0", "true", "1.5", '"2"'])
def test_fingers_not_a_whole_number(tmp_path, value):
    with pytest.raises(sizing.SizingError, match="fingers"):
        sizing.load(changed(tmp_path, "fingers = 4", f"fingers = {value}"))


def test_one_finger_loads(tmp_path):
    design = sizing.load(changed(tmp_path, "fingers = 4", "fingers = 1"))
    assert design.device("MRN").fingers == 1


def test_missing_design_table(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(COMMITTED.read_text().replace("[design]\n", "[about]\n", 1))
    with pytest.raises(sizing.SizingError, match="about"):
        sizing.load(path)
    path.write_text("[[device]]" + COMMITTED.read_text().split("[[device]]", 1)[1])
    with pytest.raises(sizing.SizingError, match=r"no \[design\] table"):
        sizing.load(path)


def test_missing_hash(tmp_path):
    with pytest.raises(sizing.SizingError, match="spec_sha256"):
        sizing.load(changed(tmp_path, 'spec_sha256 = "', 'spec_sha256_old = "'))
    text = COMMITTED.read_text()
    digest = text.split('spec_sha256 = "', 1)[1].split('"', 1)[0]
    with pytest.raises(sizing.SizingError, match="spec_sha256"):
        sizing.load(changed(tmp_path, f'spec_sha256 = "{digest}"', 'spec_sha256 = ""'))


def test_negative_length(tmp_path):
    with pytest.raises(sizing.SizingError, match="positive"):
        sizing.load(changed(tmp_path, "l = 0.5", "l = -0.5"))


def test_unknown_kind(tmp_path):
    with pytest.raises(sizing.SizingError, match="kind"):
        sizing.load(changed(tmp_path, 'kind = "pfet"', 'kind = "resistor"'))


def test_no_units(tmp_path):
    with pytest.raises(sizing.SizingError, match="units"):
        sizing.load(changed(tmp_path, "units = 2", "units = 0"))


def test_port_reaching_no_device(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(COMMITTED.read_text().replace('"IBP"', '"NBP"'))
    with pytest.raises(sizing.SizingError, match="IBP"):
        sizing.load(path)


# CANDIDATES OF THE TOPOLOGY STUDY
CANDIDATE = ROOT / "study/topology/fold_pair.toml"


def candidate_changed(tmp_path, old, new):
    return changed(tmp_path, old, new, CANDIDATE)


@pytest.mark.parametrize("path", sorted((ROOT / "study/topology").glob("*.toml")), ids=lambda p: p.stem)
def test_candidate_records_its_specification_and_capacitors(path):
    design = sizing.load(path)
    assert design.name == path.stem
    assert design.spec_sha256 == spec.load(ROOT / design.spec).sha256
    assert {(c.name, c.top, c.bottom) for c in design.capacitors} == {("CCA", "GP", "OUT"), ("CCB", "B", "OUT")}


@pytest.mark.parametrize("side, ok", [("30.0", True), ("30.01", False), ("2.0", True), ("1.99", False)])
def test_capacitor_side_limits(tmp_path, side, ok):
    path = candidate_changed(tmp_path, "w = 22.2", f"w = {side}")
    if ok:
        assert sizing.load(path).capacitors[0].w == float(side)
    else:
        with pytest.raises(sizing.SizingError, match="outside"):
            sizing.load(path)


def test_capacitor_with_both_plates_on_one_net(tmp_path):
    with pytest.raises(sizing.SizingError, match="both plates"):
        sizing.load(candidate_changed(tmp_path, 'bottom = "OUT"', 'bottom = "GP"'))


def test_capacitor_named_like_a_device(tmp_path):
    with pytest.raises(sizing.SizingError, match="named twice"):
        sizing.load(candidate_changed(tmp_path, 'name = "CCA"', 'name = "MP"'))


@pytest.mark.parametrize("old, new", [
    ('split = "fold"', 'splt = "fold"'),
    ('kind = "nfet"', 'kind = "nfet"\nbody = "TB"'),
    ('top = "GP"', 'top = "GP"\nvalue = 1.0'),
])
def test_unknown_key_is_an_error(tmp_path, old, new):
    with pytest.raises(sizing.SizingError, match="unknown key"):
        sizing.load(candidate_changed(tmp_path, old, new))


def test_device_that_is_not_a_table(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("device = [1, 2]\n" + COMMITTED.read_text().split("[[device]]")[0])
    with pytest.raises(sizing.SizingError, match="not a table"):
        sizing.load(path)


def test_device_named_twice(tmp_path):
    with pytest.raises(sizing.SizingError, match="named twice"):
        sizing.load(changed(tmp_path, 'name = "M2a"', 'name = "M1a"'))


# NOTE OF THE HAND SIZING
def test_hand_sizing_note_lists_the_committed_devices():
    design = sizing.load(ROOT / "designs/buffer_50p/sizing.toml")
    rows = {}
    for line in (ROOT / "doc/hand_sizing.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| M") and len(cells) == 6:
            assert cells[0] not in rows, f"{cells[0]} listed twice"
            rows[cells[0]] = cells[1:5]
        elif line.startswith("| CC") and len(cells) == 5:
            rows[cells[0]] = cells[1:4]
    devices = {d.name: [d.kind, f"{d.d}, {d.g}, {d.s}", f"{d.w:g} / {d.l:g}", f"{d.fingers} x {d.units}"]
               for d in design.devices}
    capacitors = {c.name: [f"{c.top}, {c.bottom}", f"{c.w:g} / {c.l:g}", str(c.units)] for c in design.capacitors}
    assert rows == devices | capacitors
