import dataclasses
import math
from pathlib import Path

import pytest

from tahsize import corners, simulate, sizing as sizings

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/simulate"
FOLLOWER = simulate.FIGURES["follower"]
EDGES = ("slew_rise", "slew_fall")


def buffer_50p():
    return sizings.load(ROOT / "designs/buffer_50p/sizing.toml")


# READING A RUN
def test_parse_reads_each_figure():
    text = "Circuit: follower\nerror_mv = 1.25\nvos_0v2_mv = -0.5\nvos_0v9_mv = 3.63e-01\nvos_1v6_mv = 2\n"
    assert simulate.parse(text, FOLLOWER) == {"error_mv": 1.25, "vos_0v2_mv": -0.5, "vos_0v9_mv": 0.363,
                                              "vos_1v6_mv": 2.0}


@pytest.mark.parametrize("text, message", [
    ("slew_rise = 2.6 at= 3\nslew_fall = 2.1", r"unparsed line 'slew_rise = 2\.6 at= 3'"),
    ("slew_rise = 2.6", "no figure slew_fall"),
    ("slew_rise = 2.6\nError: no such vector fall_time\nslew_fall = 2.1", "ngspice: Error: no such vector"),
    ("ERROR: fatal error in ngspice\nslew_rise = 2.6\nslew_fall = 2.1", "ngspice: ERROR: fatal error"),
    ("doAnalyses: TRAN:  Timestep too small; time = 2.5e-05\nslew_rise = 2.6\nslew_fall = 2.1",
     "ngspice: .*Timestep too small"),
    ("Too many iterations without convergence\nslew_rise = 2.6\nslew_fall = 2.1",
     "ngspice: Too many iterations without convergence"),
    ("slew_rise = nan\nslew_fall = 2.1", "slew_rise: 'nan' is not finite"),
    ("slew_rise = -nan\nslew_fall = 2.1", "slew_rise: '-nan' is not finite"),
    ("slew_rise = 2.6\nslew_fall = inf", "slew_fall: 'inf' is not finite"),
    ("slew_rise = 2.6\nslew_fall = 2.1\nslew_rise = 2.7", "slew_rise printed twice"),
])
def test_broken_log_fails(text, message):
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.parse(text, EDGES)


def test_parse_without_expected_figure_fails():
    with pytest.raises(simulate.SimulationError, match="no figure expected"):
        simulate.parse("slew_rise = 2.6", ())


def test_figure_named_error_is_no_failure_line():
    assert simulate.parse("error_mv = 1\nslew_rise = 2.6\nslew_fall = 2.1", EDGES) == {"slew_rise": 2.6,
                                                                                      "slew_fall": 2.1}


def test_longer_name_is_not_its_prefix():
    text = "slew_rise_time = 9\nslew_rise = 2.6\nslew_fall_time = 9\nslew_fall = 2.1"
    assert simulate.parse(text, EDGES) == {"slew_rise": 2.6, "slew_fall": 2.1}
    with pytest.raises(simulate.SimulationError, match="no figure slew_rise"):
        simulate.parse("slew_rise_time = 9\nslew_fall = 2.1", EDGES)


# INPUTS CHECKED BEFORE A RUN
@pytest.fixture
def no_run(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(simulate, "run_jobs", refuse)
    monkeypatch.setattr(simulate, "run", refuse)


def test_evaluate_without_corner_fails(tmp_path, no_run):
    with pytest.raises(simulate.SimulationError, match="no corner to evaluate at"):
        simulate.evaluate(ROOT, buffer_50p(), [], tmp_path)
    assert not any(tmp_path.iterdir())


def test_evaluate_at_unknown_corner_fails(tmp_path, no_run):
    with pytest.raises(simulate.SimulationError, match="no corner nokit_27 in the configuration of buffer_50p"):
        simulate.evaluate(ROOT, buffer_50p(), ["tt_27", "nokit_27"], tmp_path)
    assert not any(tmp_path.iterdir())


def unknown_kind():
    sizing = buffer_50p()
    device = dataclasses.replace(sizing.devices[0], kind="nokit_fet")
    return dataclasses.replace(sizing, devices=(device, *sizing.devices[1:])), device.name


def test_render_of_unknown_kind_names_the_device():
    sizing, name = unknown_kind()
    corner = corners.design(ROOT, "buffer_50p").corners["tt_27"]
    with pytest.raises(simulate.SimulationError, match=f"device {name} of buffer_50p has the unknown kind 'nokit_fet'"):
        simulate.render(simulate.Job("follower", "tt_27"), sizing, corner, kit="nokit.lib.spice")


def test_batch_of_unknown_kind_names_the_device(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "run", lambda *args: pytest.fail("ngspice was started"))
    sizing, name = unknown_kind()
    with pytest.raises(simulate.SimulationError, match=f"device {name} of buffer_50p"):
        simulate.run_jobs([simulate.Job("follower", "tt_27")], sizing, corners.design(ROOT, "buffer_50p").corners,
                          tmp_path, workers=1)


# MISMATCH SAMPLES
SEEDS = (1, 2, 3)
OFFSETS = {"0v2": (1.0, 2.0, 3.0), "0v9": (-4.0, -2.0, 0.0), "1v6": (2.0, 4.0, 6.0)}
CURRENTS = {1: (5.0, 6.0, 7.0, 8.0), 2: (9.0, 1.0, 1.0, 1.0), 3: (2.0, 3.0, 4.0, 5.0)}


def samples(offsets=OFFSETS, currents=CURRENTS):
    found = {}
    for level, values in offsets.items():
        found |= {f"vos_{level}_mv_seed_{seed}": value for seed, value in zip(SEEDS, values)}
    for seed, values in currents.items():
        found |= {f"iq_{label}_ua_seed_{seed}": value for (_, label), value in zip(simulate.SAMPLE_LEVELS, values)}
    return found


def test_sample_statistics_by_hand():
    found = simulate.sample_statistics(samples(), SEEDS)
    # Means 2, -2 and 4 mV with sigmas 1, 2 and 2 mV. The low end is -2-6 at 0v9, the high end 4+6 at 1v6.
    assert (found["vos_0v2_mean_mv"], found["vos_0v2_sigma_mv"]) == (2.0, 1.0)
    assert (found["vos_0v9_mean_mv"], found["vos_0v9_sigma_mv"]) == (-2.0, 2.0)
    assert (found["vos_1v6_mean_mv"], found["vos_1v6_sigma_mv"]) == (4.0, 2.0)
    assert (found["vos_low_mv"], found["vos_high_mv"]) == (-8.0, 10.0)
    # Largest currents of the samples are 8, 9 and 5 uA.
    assert found["iq_ua"] == 9.0
    assert found["iq_mean_ua"] == pytest.approx(22 / 3)
    assert found["iq_sigma_ua"] == pytest.approx(math.sqrt(13 / 3))


def test_samples_without_mismatch_fail():
    with pytest.raises(simulate.SimulationError, match="offset at 0v9 is the same in every sample, so no mismatch was drawn"):
        simulate.sample_statistics(samples({**OFFSETS, "0v9": (0.5, 0.5, 0.5)}), SEEDS)


@pytest.mark.parametrize("largest", [(12.0, 1.0, 1.0, 1.0), (1.0, 1.0, 1.0, 12.0)])
def test_largest_current_at_either_level(largest):
    found = simulate.sample_statistics(samples(currents={**CURRENTS, 2: largest}), SEEDS)
    assert found["iq_ua"] == 12.0


# ROWS
@pytest.mark.parametrize("bound, first, second, worst", [
    ("min", 3.0, 2.5, 2.5), ("min", 2.5, 3.0, 2.5), ("max", 3.0, 2.5, 3.0), ("max", 2.5, 3.0, 3.0),
])
def test_row_takes_the_worst_condition(bound, first, second, worst):
    # The small step's edges are another template's and must not be taken.
    figures = {"tt_27": {"step@start=rest:slew_rise": first, "step@start=0:slew_rise": second,
                         "smallstep@start=rest:slew_rise": 0.1 if bound == "min" else 99.0}}
    assert simulate.row_figures(figures, "step", "slew_rise", bound) == {"tt_27": worst}


def design():
    table = {name: corners.Corner(name, name.split("_")[0], temp, {"cload": "50p"}, 1.8)
             for name, temp in (("tt_27", 27), ("ss_m40", -40))}
    rows = {
        "slew_rise": corners.Row("slew_rise", "step.slew_rise", 2.0, None, False, False, "case", "slew_rise"),
        "step_final_error": corners.Row("step_final_error", "step.final_error_mv", None, 1.0, False, False, "case",
                                        "step_final_error"),
        "area": corners.Row("area", "drawing.area_um2", None, 10000.0, False, False, "case", "area"),
    }
    return corners.Design("case", ("case",), table, rows)


def step(rest, low):
    return {"step@start=rest:slew_rise": rest[0], "step@start=0:slew_rise": low[0],
            "step@start=rest:final_error_mv": rest[1], "step@start=0:final_error_mv": low[1]}


@pytest.mark.parametrize("tt, ss", [
    (step((3.0, 0.4), (2.5, 0.6)), step((4.0, 0.2), (4.5, 0.3))),
    (step((2.5, 0.6), (3.0, 0.4)), step((4.5, 0.3), (4.0, 0.2))),
])
def test_verdicts_take_the_worst_condition_and_corner(tt, ss):
    found = {name: (worsts, reason) for name, worsts, reason in
             simulate.verdicts(design(), {"tt_27": tt, "ss_m40": ss}, ["tt_27", "ss_m40"])}
    ((low,), reason) = found["slew_rise"]
    assert (low.bound, low.value, low.corner, low.margin, reason) == ("min", 2.5, "tt_27", 0.5, None)
    ((high,), reason) = found["step_final_error"]
    assert (high.bound, high.value, high.corner, reason) == ("max", 0.6, "tt_27", None)
    assert found["area"] == ((), "no template gives this row")


def test_a_row_with_its_own_corners_is_not_evaluated():
    found = design()
    rows = {**found.rows, "slew_rise": dataclasses.replace(found.rows["slew_rise"], own_corners=True)}
    figures = {"tt_27": step((3.0, 0.4), (2.5, 0.6)), "ss_m40": step((4.0, 0.2), (4.5, 0.3))}
    verdicts = {name: reason for name, _, reason in
                simulate.verdicts(dataclasses.replace(found, rows=rows), figures, ["tt_27", "ss_m40"])}
    assert verdicts["slew_rise"] == "the row names its own corners, which the evaluation does not follow"


@pytest.mark.parametrize("tt, ss, low_corner, high_corner", [
    ((-9.0, 8.0), (-11.0, 10.5), "ss_m40", "ss_m40"),
    ((-11.0, 10.5), (-9.0, 8.0), "tt_27", "tt_27"),
    ((-11.0, 8.0), (-9.0, 10.5), "tt_27", "ss_m40"),
])
def test_offset_row_takes_each_end_from_its_own_figure(tt, ss, low_corner, high_corner):
    found = design()
    rows = {"offset": corners.Row("offset", "offset.vos_mv", -10.0, 10.0, False, False, "case", "offset")}
    figures = {corner: {"mismatch:vos_low_mv": low, "mismatch:vos_high_mv": high}
               for corner, (low, high) in (("tt_27", tt), ("ss_m40", ss))}
    ((_, (low, high), reason),) = simulate.verdicts(dataclasses.replace(found, rows=rows), figures, ["tt_27", "ss_m40"])
    assert reason is None
    assert (low.bound, low.value, low.corner, low.met) == ("min", -11.0, low_corner, False)
    assert (high.bound, high.value, high.corner, high.met) == ("max", 10.5, high_corner, False)


def test_verdicts_with_a_corner_missing_fail():
    with pytest.raises(corners.CornerError, match="ss_m40"):
        simulate.verdicts(design(), {"tt_27": step((3.0, 0.4), (2.5, 0.6))}, ["tt_27", "ss_m40"])


# FIGURES TABLE
def test_figures_table_reads():
    assert simulate.read_figures(CASES / "figures.csv") == {
        "tt_27": {"follower:error_mv": 1.5, "quiescent:iq_ua": 7.0}, "ss_m40": {"follower:error_mv": 2.25}}


def test_written_figures_read_back(tmp_path):
    figures = {"tt_27": {"follower:error_mv": 1.5, "quiescent:iq_ua": 7.0}, "ss_m40": {"follower:error_mv": 2.25}}
    path = tmp_path / "evaluation.csv"
    path.write_text(simulate.figures_text(figures, ["tt_27", "ss_m40"], "tahsize evaluate buffer_50p"))
    assert simulate.read_figures(path) == figures


@pytest.mark.parametrize("name, message", [
    ("figures_no_header.csv", "no header of figure and corners"),
    ("figures_garbled_row.csv", r"garbled row \['quiescent:iq_ua', '7'\]"),
    ("figures_not_a_number.csv", "'8uA' of quiescent:iq_ua at ss_m40 is not a number"),
    ("figures_nan.csv", "'nan' of follower:error_mv at ss_m40 is not finite"),
    ("figures_twice.csv", "figure follower:error_mv given twice"),
])
def test_garbled_figures_table_fails(name, message):
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.read_figures(CASES / name)


def test_missing_figures_table_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="cannot read .*nokit.csv"):
        simulate.read_figures(tmp_path / "nokit.csv")


# RUNS OF NGSPICE
def test_follower_at_tt_27(tmp_path):
    design = corners.design(ROOT, "buffer_50p")
    (result,) = simulate.run_jobs([simulate.Job("follower", "tt_27")], buffer_50p(), design.corners, tmp_path,
                                  workers=1)
    assert result.error is None, result.error
    assert set(result.figures) == set(FOLLOWER)
    assert all(math.isfinite(value) for value in result.figures.values()), result.figures
    assert 0 <= result.figures["error_mv"] <= 5
    # The offset bench gave 0.363 mV at tt_27 on the schematic without samples.
    assert result.figures["vos_0v9_mv"] == pytest.approx(0.363, abs=2)


def test_broken_deck_gives_an_error_and_no_figure(tmp_path):
    deck = (CASES / "broken_deck.sp").read_text()
    result = simulate.run(simulate.Job("follower", "tt_27"), tmp_path / "broken", deck, {})
    assert result.error and result.error.startswith("ngspice: Error on line 4"), result.error
    assert result.figures == {}


# TEMPLATES OF THE RECORD
def test_the_record_digests_every_template_that_an_evaluation_runs():
    assert {job.template for job in simulate.first_jobs(["tt_27"])} == set(simulate.EVALUATED)


def test_digests_of_an_unknown_template_fail():
    with pytest.raises(simulate.SimulationError, match="no template nokit"):
        simulate.template_digests(("step", "nokit"))


def test_digests_of_named_templates_leave_out_the_others():
    found = simulate.template_digests(("step",))
    assert set(found) == {"step", "circuit"}
    assert set(simulate.template_digests()) >= {"rest", "hold", *simulate.EVALUATED, "circuit"}
