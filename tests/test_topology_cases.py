import csv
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


def changed(tmp_path, name, old, new, source=DECKS):
    text = (source / name).read_text()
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
    # A coarser step is enough for a crossing that never comes.
    deck = changed(tmp_path, deck.name, "tran 2n 60u", "tran 20n 60u", source=tmp_path)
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
# Committed results of the study's decks at every corner, from `tahsize study` and `tahsize cases buffer_50p`.
RESULTS = {CHOSEN: ROOT / "study/topology/results.csv", "buffer_50p": ROOT / "study/design/buffer_50p/results.csv"}
# The decks and the run script need one netlist to show a fault, so only the chosen candidate, with
# 62 instances against the drawn design's 139, is simulated. The drawn design's figures are
# read from its committed results.
SIMULATED = CHOSEN


def committed(name, corner="tt_27"):
    """Figures of a buffer at one corner in its committed results. A run that failed left its cell empty."""
    with RESULTS[name].open() as handle:
        rows = [row for row in csv.DictReader(handle) if row["candidate"] == name]
    assert rows, f"{RESULTS[name]} holds no figure of {name}"
    return {row["figure"]: {corner: float(row[corner])} for row in rows if row[corner] != ""}


@pytest.fixture(scope="module")
def simulated():
    names, values, failures = study.run_all(ROOT, study.DESIGN, [SIMULATED], ["tt_27"], workers=len(os.sched_getaffinity(0)),
                                            netlists={SIMULATED: BUFFERS[SIMULATED]})
    assert not failures, failures
    return names, values[SIMULATED]


@pytest.fixture(scope="module", params=sorted(BUFFERS))
def at_typical(request):
    name = request.param
    if name == SIMULATED:
        return request.getfixturevalue("simulated")
    return ["tt_27"], committed(name)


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


def test_committed_results_match_the_simulation(simulated):
    # The committed results carry six digits.
    _, figures = simulated
    expected = committed(SIMULATED)
    assert set(figures) == set(expected)
    differ = [(name, value["tt_27"], expected[name]["tt_27"]) for name, value in sorted(figures.items())
              if value["tt_27"] != pytest.approx(expected[name]["tt_27"], rel=1e-4, abs=1e-4)]
    assert not differ


def test_committed_results_with_a_failed_run_lack_its_figures(tmp_path, monkeypatch):
    text = RESULTS[CHOSEN].read_text()
    line = next(x for x in text.splitlines() if x.startswith(f"{CHOSEN},small_fall@0:slew_fall,"))
    cells = line.split(",")
    cells[3] = ""
    (tmp_path / "results.csv").write_text(text.replace(line, ",".join(cells)))
    monkeypatch.setitem(RESULTS, CHOSEN, tmp_path / "results.csv")
    figures = committed(CHOSEN)
    assert "small_fall@0:slew_fall" not in figures
    rows = study.judge(["tt_27"], figures, {"tt_27": 27}, study.expected_figures(ROOT))
    assert [(name, lacking) for name, _, _, lacking in rows if lacking] == [("small_fall@0:slew_fall", ("tt_27",))]


def test_committed_results_with_a_garbled_figure_fail(tmp_path, monkeypatch):
    text = RESULTS["buffer_50p"].read_text()
    line = next(x for x in text.splitlines() if x.startswith("buffer_50p,rest@0:mcn_vds_min_mv,"))
    cells = line.split(",")
    cells[3] = "fast"
    (tmp_path / "results.csv").write_text(text.replace(line, ",".join(cells)))
    monkeypatch.setitem(RESULTS, "buffer_50p", tmp_path / "results.csv")
    with pytest.raises(ValueError, match="fast"):
        committed("buffer_50p")
