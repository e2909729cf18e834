import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
# The command benches import ngspice_log from beside them.
sys.path.insert(0, str(ROOT / "benches"))


# RECORDS OF THE WHOLE RUN
# Fixtures copied from a whole run stand only while the inputs that made them are unchanged.
RUN = ROOT / "tests/fixtures/benches"


def assert_recorded(names, root=ROOT, folder=RUN):
    """Fails unless each input has the digest that the run's report or tree record holds for it."""
    import hashlib
    import json
    import tomllib
    inputs = json.loads((folder / "inputs.json").read_text())
    inputs |= tomllib.loads((folder / "tree.toml").read_text())["inputs"]
    stale = [name for name in names
             if name not in inputs or hashlib.sha256((root / name).read_bytes()).hexdigest() != inputs[name]]
    assert not stale, f"{', '.join(stale)} changed since the run of {folder}, copy its files from a new whole run"


def repository(root, design="buffer_50p"):
    """A git repository at root holding the files that a run of the design reads, committed, and its commit."""
    from tahsize import datasheet
    for path in datasheet.recorded_inputs(ROOT, design):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, root / path)
    git = ["git", "-C", str(root), "-c", "user.name=tahsize", "-c", "user.email=tahsize@localhost"]
    subprocess.run(git + ["init", "-q"], check=True)
    subprocess.run(git + ["add", "."], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "run inputs"], check=True)
    head = subprocess.run(git + ["rev-parse", "HEAD"], capture_output=True, text=True, check=True)
    return root, head.stdout.strip()
