import os
import subprocess
from pathlib import Path

import pytest

from tahsize import study

ROOT = Path(__file__).resolve().parent.parent
RUN = "tests/cases/run"
DECKS = ROOT / "tests/cases/topology"
# The candidate that the topology study chooses.
CHOSEN = "fold_pair"


def run(deck, process, temp, *settings, env=None):
    netlist = f"study/topology/{CHOSEN}.spice"
    command = [RUN, str(deck), process, temp, f"NETLIST={netlist}", f"CELL={CHOSEN}",
               *study.finger_counts(ROOT, netlist), *settings]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)


def changed(tmp_path, name, old, new):
    text = (DECKS / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# RUN SCRIPT
def test_run_fails_without_pdk_root():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    done = run(DECKS / "rest.sp", "tt", "27", env=env)
    assert done.returncode != 0 and "PDK_ROOT" in done.stderr


def test_run_fails_on_a_failed_crossing(tmp_path):
    deck = changed(tmp_path, "small_rise.sp", "when v(out)=0.38", "when v(out)=1.38")
    done = run(deck, "tt", "27", "START=0")
    assert done.returncode != 0 and "rise_ns printed 0 times" in done.stderr
    assert "err_end_mv = " in done.stdout


def test_run_fails_on_an_expected_figure_not_printed(tmp_path):
    deck = changed(tmp_path, "rest.sp", "* expect: mcn_vds_min_mv", "* expect: gain_db mcn_vds_min_mv")
    done = run(deck, "tt", "27")
    assert done.returncode != 0 and "gain_db printed 0 times" in done.stderr


def test_run_fails_on_a_placeholder_left(tmp_path):
    done = run(DECKS / "small_rise.sp", "tt", "27")
    assert done.returncode != 0 and "@START@" in done.stderr


def test_run_fails_on_a_temperature_that_is_not_a_number():
    done = run(DECKS / "rest.sp", "tt", "m40")
    assert done.returncode != 0 and "TEMP" in done.stderr


def test_run_fails_on_a_deck_without_expect_line(tmp_path):
    deck = changed(tmp_path, "rest.sp", "* expect:", "* figures:")
    assert run(deck, "tt", "27").returncode != 0


# CHOSEN CANDIDATE AND DRAWN DESIGN AT TT_27
# The design is the chosen candidate folded into units, which moves its figures a little.
BUFFERS = {CHOSEN: f"study/topology/{CHOSEN}.spice", "buffer_50p": "designs/buffer_50p/buffer_50p.spice"}


@pytest.fixture(scope="module", params=sorted(BUFFERS))
def at_typical(request):
    name = request.param
    names, values, failures = study.run_all(ROOT, [name], ["tt_27"], netlists={name: BUFFERS[name]})
    assert not failures, failures
    return names, values[name]


def test_every_case_runs(at_typical):
    _, figures = at_typical
    cases = {name.split(":")[0] for name in figures}
    assert cases == {f"{deck}@{start}" for deck, start in study.CASES}


def test_every_bound_is_met_at_tt_27(at_typical):
    names, figures = at_typical
    rows = study.judge(names, figures, {"tt_27": 27}, study.expected_figures(ROOT))
    missed = [(name, worst and worst.value, lacking) for name, _, worst, lacking in rows
              if worst is None or not worst.met or lacking]
    assert rows and not missed
