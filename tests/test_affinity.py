import json
import os
import subprocess
import sys
from pathlib import Path

from tahsize import affinity

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def test_asked_count_is_kept():
    assert affinity.workers(3) == 3


def test_pools_take_the_cores_of_a_narrowed_affinity(tmp_path):
    # A root with the design "case" and empty netlists, and a kit with an empty model library.
    for name, case in (("case.toml", "case.toml"), ("case.limits.toml", "one_corner.toml")):
        (tmp_path / "signoff").mkdir(exist_ok=True)
        (tmp_path / "signoff" / name).write_text((CASES / "corners" / case).read_text())
    for path in ("designs/case/case.spice", "build/extracted/case.spice", "kit/sky130A/libs.tech/combined/sky130.lib.spice"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("")
    core = min(os.sched_getaffinity(0))
    done = subprocess.run([sys.executable, str(CASES / "affinity/pools.py"), str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, preexec_fn=lambda: os.sched_setaffinity(0, {core}),
                          env={**os.environ, "PDK_ROOT": str(tmp_path / "kit"), "PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    assert json.loads(done.stdout) == {"workers": 1, "devices": 1, "study": 1, "extraction": 1, "asked": 3}
