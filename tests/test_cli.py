import shutil
from pathlib import Path

import pytest

from tahsize import cli

ROOT = Path(__file__).resolve().parent.parent


def project(tmp_path, old="", new=""):
    (tmp_path / "designs/buffer_50p").mkdir(parents=True)
    (tmp_path / "specs").mkdir()
    shutil.copy(ROOT / "specs/buffer_50p.toml", tmp_path / "specs")
    text = (ROOT / "designs/buffer_50p/sizing.toml").read_text()
    assert old in text
    (tmp_path / "designs/buffer_50p/sizing.toml").write_text(text.replace(old, new, 1))
    return tmp_path


# SIZING FILES
def test_missing_sizing_fails_with_a_message(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["views", "nodesign"]) == 1
    assert "designs/nodesign/sizing.toml: no such sizing file" in capsys.readouterr().err


def test_unreadable_sizing_fails_with_a_message(tmp_path, capsys):
    (tmp_path / "sizing.toml").mkdir()
    assert cli.main(["netlist", str(tmp_path / "sizing.toml")]) == 1
    assert "cannot read sizing file" in capsys.readouterr().err


# SPECIFICATION HASH
def test_views_refuse_a_sizing_of_another_specification(tmp_path, monkeypatch):
    root = project(tmp_path, 'spec_sha256 = "c', 'spec_sha256 = "d')
    monkeypatch.chdir(root)
    with pytest.raises(SystemExit, match="sized for another version of specs/buffer_50p.toml"):
        cli.main(["views", "buffer_50p"])
    assert not (root / "designs/buffer_50p/buffer_50p.spice").exists()


def test_netlist_of_a_sizing_of_its_specification(tmp_path, monkeypatch):
    root = project(tmp_path)
    monkeypatch.chdir(root)
    assert cli.main(["netlist", "designs/buffer_50p/sizing.toml"]) == 0
    written = (root / "designs/buffer_50p/buffer_50p.spice").read_text()
    assert written == (ROOT / "designs/buffer_50p/buffer_50p.spice").read_text()
