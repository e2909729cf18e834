import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from tahsize import crossings, spec

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests/fixtures/crossings"
CASES = ROOT / "tests/cases/crossings"
CONFIG = "signoff/buffer_50p.toml"


@pytest.fixture(scope="module")
def target():
    return spec.load(ROOT / "specs/buffer_50p.toml")


@pytest.fixture(scope="module")
def names():
    return crossings.rows_by_about(ROOT, "buffer_50p")


def spec_with_range(tmp_path, low, high):
    text = (ROOT / "specs/buffer_50p.toml").read_text()
    text = text.replace("min_v = 1.62", f"min_v = {low}", 1).replace("max_v = 1.98", f"max_v = {high}", 1)
    path = tmp_path / "buffer_50p.toml"
    path.write_text(text)
    return spec.load(path)


# CROSSINGS
def test_the_thirteen_crossings_of_the_plan(target):
    found = {case.name: (case.process, case.temp, case.vdd, case.rescap) for case in crossings.crossings(target)}
    assert found == {
        "ss_m40_1v62": ("ss", -40, 1.62, None), "sf_m40_1v62": ("sf", -40, 1.62, None),
        "tt_m40_1v62": ("tt", -40, 1.62, None),
        "ff_85_1v62": ("ff", 85, 1.62, None), "fs_85_1v62": ("fs", 85, 1.62, None),
        "ff_85_1v98": ("ff", 85, 1.98, None), "fs_85_1v98": ("fs", 85, 1.98, None),
        "ss_m40_rc_low": ("ss", -40, 1.8, "low"), "ss_m40_rc_high": ("ss", -40, 1.8, "high"),
        "sf_m40_rc_low": ("sf", -40, 1.8, "low"), "sf_m40_rc_high": ("sf", -40, 1.8, "high"),
        "ff_85_rc_low": ("ff", 85, 1.8, "low"), "ff_85_rc_high": ("ff", 85, 1.8, "high"),
    }


def test_crossings_follow_the_specification_s_range(tmp_path):
    cases = crossings.crossings(spec_with_range(tmp_path, 1.7, 1.9))
    assert sorted({case.vdd for case in cases}) == [1.7, 1.8, 1.9]
    assert "ss_m40_1v7" in {case.name for case in cases} and "ff_85_1v9" in {case.name for case in cases}


def test_loop_levels_at_the_nominal_supply_are_the_locked_row_s():
    limits = tomllib.loads((ROOT / "signoff/buffer_50p.limits.toml").read_text())
    row = next(row for row in limits["spec"] if row["name"] == "phase_margin")
    assert list(crossings.loop_levels(1.8)) == row["at"]["vin"]


def test_loop_levels_follow_the_supply():
    assert crossings.loop_levels(1.62)[-1] == 1.42
    assert crossings.loop_levels(1.98)[-1] == 1.78
    assert crossings.loop_levels(1.201)[-1] == 1.001
    with pytest.raises(crossings.CrossingError, match="1.2 V"):
        crossings.loop_levels(1.2)


def test_configuration_is_valid_for_signoff(tmp_path, target):
    path = ROOT / "build" / f"crossings_test_{os.getpid()}.toml"
    path.parent.mkdir(exist_ok=True)
    try:
        path.write_text(crossings.configuration(target, CONFIG))
        done = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    finally:
        path.unlink(missing_ok=True)
    assert done.returncode == 0, done.stdout + done.stderr
    corners = tomllib.loads(crossings.configuration(target, CONFIG))["corner"]
    assert [corner["name"] for corner in corners] == [case.name for case in crossings.crossings(target)]
    low = next(corner for corner in corners if corner["name"] == "sf_m40_rc_low")
    assert (low["res"], low["cap"], low["params"]["cload"]) == ("low", "low", "50p")


def test_jobs_give_each_crossing_its_own_folders(target, tmp_path):
    found = crossings.jobs(target, tmp_path / "crossings.toml", tmp_path)
    outs = [command[command.index("--out") + 1] for _, _, command in found]
    assert len(found) == 26 and len(set(outs)) == 26
    loop = next(command for case, part, command in found if case.name == "ss_m40_1v62" and part == "loopgain")
    assert loop[loop.index("--at") + 1] == "vin=0.2,0.65,0.7,1,1.42"
    assert all(command[command.index("-j") + 1] == "1" for _, _, command in found)


# SIGNOFF'S TABLE
def test_table_of_a_crossing(names):
    rows = {row["row"]: row for row in crossings.read_table(FIXTURES / "table.md", names)}
    assert rows["hold_ripple"]["worst"] == "297.61" and rows["hold_ripple"]["status"] == "missed"
    assert rows["slew_rise"]["status"] == "met"
    assert rows["settle_rise"]["status"] == "missed (stretch)"


def test_table_missing_fails(tmp_path, names):
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.read_table(tmp_path / "table.md", names)


@pytest.mark.parametrize("case, error", [
    ("short_line.md", "cannot read the line"),
    ("unknown_row.md", "not in the configuration"),
    ("no_rows.md", "no rows"),
    ("no_header.md", "no table of rows"),
])
def test_garbled_table_fails(names, case, error):
    with pytest.raises(crossings.CrossingError, match=error):
        crossings.read_table(CASES / case, names)


def test_two_rows_of_one_text_fail(tmp_path):
    # signoff's table names a row by its text, so a text that two rows share cannot be read.
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/buffer_50p.limits.toml", tmp_path / "signoff")
    text = (ROOT / CONFIG).read_text()
    assert 'name = "boost_fall"' in text
    text += '\n[[spec]]\nname = "boost_twice"\nfigure = "step.boost_fall"\nmin = 10\n' \
            'about = "peak current in the block\'s VDD pin during the falling edge of the full step, over its rest value"\n'
    (tmp_path / CONFIG).write_text(text)
    with pytest.raises(crossings.CrossingError, match="rows boost_fall and boost_twice share"):
        crossings.rows_by_about(tmp_path, "buffer_50p")



def test_configuration_missing_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="cannot read the configuration: signoff/buffer_50p.toml: cannot read"):
        crossings.rows_by_about(tmp_path, "buffer_50p")


def test_rows_of_the_included_limits_are_read(names):
    assert names["10 to 90 % of a 0.2 to 1.6 V input step into the load"] == "slew_rise"
    assert "boost_fall" in names.values()


# PRINTED FIGURES
def test_figures_of_a_crossing():
    figures = crossings.read_figures(FIXTURES / "transient.txt", crossings.TRANSIENT_BENCHES)
    found = {(bench, where, name): value for bench, where, name, value in figures}
    assert found[("hold", "ss_m40_1v62", "ripple_mid_mv")] == 297.61
    assert found[("quiescent", "ss_m40_1v62 ibscale=1.19", "iq_ua")] == 5.4465
    loop = crossings.read_figures(FIXTURES / "loopgain.txt", (crossings.LOOP_BENCH,))
    assert ("loopgain", "ss_m40_1v62 vin=0.65", "pm_deg", 43.56) in loop


@pytest.mark.parametrize("case, benches, error", [
    ("no_hold.txt", crossings.TRANSIENT_BENCHES, "no figures of hold"),
    ("garbled_value.txt", crossings.TRANSIENT_BENCHES, "prints ripple_mv=high"),
    ("garbled_pair.txt", crossings.TRANSIENT_BENCHES, "cannot read 'ripple_mv 3'"),
])
def test_garbled_figures_fail(case, benches, error):
    with pytest.raises(crossings.CrossingError, match=error):
        crossings.read_figures(CASES / case, benches)


def test_figures_missing_fail(tmp_path):
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.read_figures(tmp_path / "transient.txt", crossings.TRANSIENT_BENCHES)


# WHOLE STUDY
def test_a_signoff_that_writes_nothing_fails_every_job(tmp_path, monkeypatch):
    # A stand-in signoff on PATH exits with an error and writes no table, as a crashed run would.
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "signoff").write_text("#!/bin/sh\necho 'stand-in signoff'\nexit 2\n")
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    found, rows, figures, failures = crossings.run(ROOT, "buffer_50p", 2, folder=tmp_path / "study")
    assert (rows, figures) == ([], [])
    assert len(failures) == 26 and all("exit 2" in failure for failure in failures)
    path, misses = crossings.write(ROOT, found, rows, figures, failures, "test", folder=tmp_path / "study")
    assert path.read_text().count("- run failed: ") == 26


def test_a_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(crossings.CrossingError, match="cannot start signoff"):
        crossings.run(ROOT, "buffer_50p", 1, folder=tmp_path / "study")


def test_misses_are_the_rows_not_met(tmp_path, target, names):
    rows = [{"crossing": "ss_m40_1v62", **row} for row in crossings.read_table(FIXTURES / "table.md", names)]
    rows.append({"crossing": "ff_85_1v62", "row": "hold_ripple", "limit": "at most 1", "worst": "", "unit": "mV",
                 "where": "", "status": "not measured"})
    (tmp_path / "study").mkdir()
    path, misses = crossings.write(ROOT, target, rows, [], [], "test", folder=tmp_path / "study")
    assert sorted((row["crossing"], row["row"]) for row in misses) == [
        ("ff_85_1v62", "hold_ripple"), ("ss_m40_1v62", "boost_fall"), ("ss_m40_1v62", "hold_ripple"),
        ("ss_m40_1v62", "slew_fall"), ("ss_m40_1v62", "step_final_error")]
    assert f"5 of {len(rows)} rows missed" in path.read_text()


def test_no_worker_fails(capsys):
    from tahsize import cli
    assert cli.main(["crossings", "buffer_50p", "-j", "0"]) == 1
    assert "-j 0 names no worker" in capsys.readouterr().err
