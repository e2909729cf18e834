from pathlib import Path

import pytest

from tahsize import sizing, spec

ROOT = Path(__file__).resolve().parent.parent
SIZINGS = sorted((ROOT / "designs").glob("*/sizing.toml"))
COMMITTED = ROOT / "designs/buffer_50p/sizing.toml"


def changed(tmp_path, old, new):
    text = COMMITTED.read_text()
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


def test_committed_sizing_has_every_port():
    design = sizing.load(COMMITTED)
    assert set(sizing.PORTS) <= set(design.nets())
    assert design.device("MP").width == pytest.approx(40.0)


# BROKEN SIZINGS
def test_missing_file(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such sizing file"):
        sizing.load(tmp_path / "none.toml")


def test_garbled(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[design\nname = ")
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.load(path)


def test_width_just_under_kit_minimum(tmp_path):
    path = changed(tmp_path, "w = 0.42", "w = 0.41")
    with pytest.raises(sizing.SizingError, match="minimum"):
        sizing.load(path)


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
