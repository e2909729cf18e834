import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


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
