import shutil
from pathlib import Path

import pytest

from tahsize import cli, study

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


# WORKERS OF THE STUDIES
@pytest.mark.parametrize("argv", [["study", "fold_pair", "-j", "0"], ["cases", "buffer_50p", "-j", "0"]])
def test_study_without_a_worker_fails(argv, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(argv) == 1
    assert "-j 0 names no worker" in capsys.readouterr().err


@pytest.mark.parametrize(("argv", "workers", "command"), [
    (["cases", "buffer_50p", "-j", "3"], 3, "tahsize cases buffer_50p -j 3"),
    (["cases", "buffer_50p"], None, "tahsize cases buffer_50p"),
    (["study", "fold_pair", "fold_gate", "-j", "2"], 2, "tahsize study fold_pair fold_gate -j 2"),
])
def test_study_passes_its_worker_count(argv, workers, command, monkeypatch):
    monkeypatch.chdir(ROOT)
    seen = {}

    def run_all(root, design, candidates, corner_names=None, workers=None, netlists=None):
        seen["workers"], seen["design"] = workers, design
        return [], {}, []

    def write(root, design, candidates, names, values, failures, command, **options):
        seen["command"] = command
        return "results.md"

    monkeypatch.setattr(study, "run_all", run_all)
    monkeypatch.setattr(study, "write", write)
    assert cli.main(argv) == 0
    assert seen == {"workers": workers, "design": "buffer_50p", "command": command}
