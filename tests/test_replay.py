import hashlib
import math
import tomllib
from pathlib import Path

import pytest

from conftest import RUN, assert_recorded
from tahsize import corners, replay, simulate, sizing, wiring

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "buffer_50p"
SIZING = ROOT / f"designs/{DESIGN}/sizing.toml"
RECORD = ROOT / simulate.RECORD.format(design=DESIGN)
FIGURES = ROOT / simulate.FIGURES_TABLE.format(design=DESIGN)
TOLERANCE = ROOT / "tests/cases/replay/extracted_tolerance.toml"
CASES = ROOT / "tests/cases/replay"
# The record keeps six digits, and a fresh run of the same decks repeats them.
SAME = 1e-4
# The plan's one-point comparison of the allowance with the extracted smallstep bench.
ALLOWANCE_CORNERS = ("tt_27", "ss_m40")
ALLOWANCE_RELATIVE = 0.20
# The inputs of the whole run whose figures the extracted leg reads.
WHOLE_RUN_INPUTS = ["benches/step.sp", "benches/smallstep.sp", "benches/loopgain.py", "benches/loopgain.sp",
                    "benches/quiescent.sp", "benches/follower.sp", "benches/mismatch.py", "benches/mismatch.sp",
                    "designs/buffer_50p/sizing.toml", "signoff/buffer_50p.toml"]


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# RECORD OF THE COMMITTED SIZING
@pytest.fixture(scope="module")
def record():
    return tomllib.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def recorded():
    return simulate.read_figures(FIGURES)


@pytest.fixture(scope="module")
def sized():
    return sizing.load(SIZING)


@pytest.fixture(scope="module")
def replayed(recorded):
    return replay.replay_corners(recorded)


def test_record_is_of_the_committed_sizing_templates_and_allowance(record):
    evaluation = record["evaluation"]
    again = f"run `tahsize evaluate {DESIGN}` again and commit its record"
    assert evaluation["sizing_sha256"] == sha256(SIZING), again
    assert evaluation["spec_sha256"] == sha256(ROOT / evaluation["spec"]), again
    assert evaluation["wiring_sha256"] == sha256(ROOT / evaluation["wiring"]), again
    assert record["templates_sha256"] == simulate.template_digests(simulate.EVALUATED), again
    assert evaluation["corners"] == list(corners.design(ROOT, DESIGN).corners), "the record holds every corner"
    assert evaluation["seeds"] == list(simulate.SEEDS)
    assert evaluation["wired"] == list(simulate.WIRED)


def test_record_names_the_corner_of_each_worst(record, recorded):
    for row in record["row"]:
        if row["verdict"] == "not evaluated":
            continue
        assert row["corner"] in recorded, row["name"]


def test_replayed_corners_tell_the_edges_apart(recorded, replayed):
    assert replayed[0] == "tt_27" and len(set(replayed)) == 3
    assert replay.edges_apart(recorded, replayed), f"no corner of {replayed} tells the rising slew from the falling"


# FRESH FIGURES THROUGH TAHSIZE'S OWN PATH
@pytest.fixture(scope="module")
def with_allowance(tmp_path_factory, record, sized, replayed):
    allowance = wiring.read(ROOT / record["evaluation"]["wiring"])
    folder = tmp_path_factory.mktemp("with_allowance")
    _, figures, _ = simulate.evaluate(ROOT, sized, replayed, folder, allowance, record["evaluation"]["wiring"],
                                      seeds=record["evaluation"]["seeds"])
    return figures


def _without_allowance(folder, sized, jobs):
    table = corners.design(ROOT, DESIGN).corners
    figures, errors = simulate.collect(simulate.run_jobs(jobs, sized, table, folder))
    assert not errors, errors
    return figures


# The step runs apart from the others, so that the swap_edges fault reruns only the step.
@pytest.fixture(scope="module")
def step_without_allowance(tmp_path_factory, sized, replayed):
    jobs = [simulate.Job("step", corner, (("start", "rest"),)) for corner in replayed]
    return _without_allowance(tmp_path_factory.mktemp("step_without_allowance"), sized, jobs)


@pytest.fixture(scope="module")
def others_without_allowance(tmp_path_factory, sized, replayed):
    jobs = []
    for corner in replayed:
        jobs.append(simulate.Job("smallstep", corner, (("start", "rest"),)))
        jobs += [simulate.Job("loopgain", corner, (("vin", float(level)),)) for level in replay.LEVELS]
    return _without_allowance(tmp_path_factory.mktemp("others_without_allowance"), sized, jobs)


def test_fresh_figures_equal_the_record(with_allowance, recorded, replayed):
    misses = []
    for corner in replayed:
        if set(with_allowance[corner]) != set(recorded[corner]):
            misses.append(f"{corner}: figures {sorted(set(with_allowance[corner]) ^ set(recorded[corner]))} on one side only")
            continue
        for name, value in recorded[corner].items():
            if not math.isclose(with_allowance[corner][name], value, rel_tol=SAME, abs_tol=1e-9):
                misses.append(f"{corner}: {name} = {with_allowance[corner][name]:.6g} against {value:.6g} in the record")
    assert not misses, "\n".join(misses)


# LEG WITHOUT THE ALLOWANCE, AGAINST THE SCHEMATIC BENCHES
@pytest.fixture(scope="module")
def schematic_step(replayed):
    return replay.schematic_figures(ROOT, DESIGN, replayed, ("step",))


@pytest.fixture(scope="module")
def schematic_others(replayed):
    return replay.schematic_figures(ROOT, DESIGN, replayed, [b for b in replay.SCHEMATIC_BENCHES if b != "step"])


def test_step_template_without_allowance_matches_the_schematic_step_bench(step_without_allowance, schematic_step, replayed):
    figures, _ = schematic_step
    misses = replay.compare(step_without_allowance, figures, replay.schematic_pairs(replayed, ("step",)))
    assert not misses, "\n".join(misses)


def test_smallstep_and_loop_gain_without_allowance_match_the_schematic_benches(others_without_allowance, schematic_others,
                                                                              replayed):
    figures, _ = schematic_others
    misses = replay.compare(others_without_allowance, figures, replay.schematic_pairs(replayed, ("smallstep", "loopgain")))
    assert not misses, "\n".join(misses)


def test_operating_points_match_the_schematic_benches(with_allowance, schematic_others, replayed):
    figures, _ = schematic_others
    misses = replay.compare(with_allowance, figures, replay.schematic_pairs(replayed, ("quiescent", "follower", "offset")))
    assert not misses, "\n".join(misses)


def test_samples_match_the_schematic_mismatch_bench(with_allowance, schematic_others, replayed, record):
    _, statistics = schematic_others
    samples = len(record["evaluation"]["seeds"])
    misses = []
    for corner in replayed:
        for level, name in replay.OFFSET_LEVELS:
            mean = with_allowance[corner][f"mismatch:vos_{level}_mean_mv"]
            sigma = with_allowance[corner][f"mismatch:vos_{level}_sigma_mv"]
            for reason in replay.statistics_agree(mean, sigma, *statistics[corner][name], samples):
                misses.append(f"{corner} {name}: {reason}")
    assert not misses, "\n".join(misses)


# LEG WITH THE ALLOWANCE, AGAINST THE EXTRACTED FIGURES OF THE WHOLE RUN
@pytest.fixture(scope="module")
def tolerance():
    return tomllib.loads(TOLERANCE.read_text())


def test_allowance_figures_match_the_extracted_run_within_the_measured_tolerance(with_allowance, tolerance, replayed):
    assert_recorded(WHOLE_RUN_INPUTS)
    extracted = replay.extracted_figures(RUN / "values.csv", replayed)
    measured = replay.deviations(with_allowance, extracted, replay.extracted_pairs(replayed))
    bounds = tolerance["tolerance"]
    assert set(bounds) == set(measured), f"tolerances for {sorted(set(bounds) ^ set(measured))} on one side only"
    over = [f"{name}: {measured[name]:.1%} against {bounds[name]:.1%}" for name in measured if measured[name] > bounds[name]]
    assert not over, "\n".join(over)


# ONE-POINT COMPARISON OF THE ALLOWANCE
@pytest.fixture(scope="module")
def small_steps(tmp_path_factory, record, sized):
    table = corners.design(ROOT, DESIGN).corners
    allowance = wiring.read(ROOT / record["evaluation"]["wiring"])
    jobs = [simulate.Job("smallstep", corner, (("start", "rest"),)) for corner in ALLOWANCE_CORNERS]
    results = simulate.run_jobs(jobs, sized, table, tmp_path_factory.mktemp("small_steps"), allowance)
    figures, errors = simulate.collect(results)
    assert not errors, errors
    return figures


def test_small_steps_with_allowance_match_the_extracted_bench_within_a_fifth(small_steps):
    assert_recorded(["benches/smallstep.sp", "designs/buffer_50p/sizing.toml"])
    extracted = replay.extracted_figures(RUN / "values.csv", ALLOWANCE_CORNERS)
    pairs = [(corner, f"smallstep@start=rest:slew_{edge}", f"slew_small_{edge}")
             for corner in ALLOWANCE_CORNERS for edge in ("rise", "fall")]
    misses = replay.compare(small_steps, extracted, pairs, relative=ALLOWANCE_RELATIVE)
    assert not misses, "\n".join(misses)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_fails_the_one_point_comparison(factor):
    ours = {"tt_27": {"smallstep@start=rest:slew_rise": 0.299 * factor}}
    theirs = {"tt_27": {"slew_small_rise": 0.299}}
    pairs = [("tt_27", "smallstep@start=rest:slew_rise", "slew_small_rise")]
    assert replay.compare(ours, theirs, pairs, relative=ALLOWANCE_RELATIVE)
    assert not replay.compare({"tt_27": {"smallstep@start=rest:slew_rise": 0.299 * 1.19}}, theirs, pairs,
                              relative=ALLOWANCE_RELATIVE)


# COMPARISONS
@pytest.mark.parametrize("ours, theirs, absolute, expected", [
    (1.0299, 1.0, None, True), (1.0301, 1.0, None, False), (0.9701, 1.0, None, True), (0.9699, 1.0, None, False),
    (2.49, 2.0, 0.5, True), (2.51, 2.0, 0.5, False), (-1.51, -1.0, 0.5, False), (-1.49, -1.0, 0.5, True),
])
def test_figures_agree_within_three_percent_or_half_a_millivolt(ours, theirs, absolute, expected):
    assert replay.agrees(ours, theirs, absolute=absolute) is expected


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1.0"])
def test_a_figure_that_is_no_finite_number_fails(value):
    with pytest.raises(replay.ReplayError, match="not a finite number"):
        replay.agrees(value, 1.0)
    with pytest.raises(replay.ReplayError, match="not a finite number"):
        replay.agrees(1.0, value)


def test_a_millivolt_figure_takes_the_absolute_bound_and_others_do_not():
    assert replay.absolute_for("follower:vos_0v2_mv") == 0.5
    assert replay.absolute_for("step@start=rest:slew_rise") is None


def test_a_missing_figure_is_a_miss_on_either_side():
    pairs = [("tt_27", "a", "b")]
    assert replay.compare({}, {"tt_27": {"b": 1.0}}, pairs) == ["tt_27: no template figure a"]
    assert replay.compare({"tt_27": {"a": 1.0}}, {}, pairs) == ["tt_27: no bench figure b"]


def test_swapped_edges_fail_the_comparison():
    bench = {"tt_27": {"step:slew_rise": 2.64, "step:slew_fall": 4.57}}
    swapped = {"tt_27": {"step@start=rest:slew_rise": 4.57, "step@start=rest:slew_fall": 2.64}}
    pairs = [("tt_27", "step@start=rest:slew_rise", "step:slew_rise"), ("tt_27", "step@start=rest:slew_fall", "step:slew_fall")]
    assert len(replay.compare(swapped, bench, pairs)) == 2


# STATISTICS
def test_means_agree_within_three_sigma_over_root_n_and_half_a_millivolt():
    bound = 3 * 2.0 / math.sqrt(40) + 0.5
    assert replay.statistics_agree(1.0 + bound - 1e-6, 2.0, 1.0, 2.0, 40) == []
    assert replay.statistics_agree(1.0 + bound + 1e-6, 2.0, 1.0, 2.0, 40)
    assert replay.statistics_agree(1.0 - bound - 1e-6, 2.0, 1.0, 2.0, 40)


def test_sigmas_agree_within_35_percent_and_a_factor_of_two_fails():
    assert replay.statistics_agree(0.0, 2.69, 0.0, 2.0, 40) == []
    assert replay.statistics_agree(0.0, 2.71, 0.0, 2.0, 40)
    assert replay.statistics_agree(0.0, 1.29, 0.0, 2.0, 40)
    assert replay.statistics_agree(0.0, 4.0, 0.0, 2.0, 40)
    assert replay.statistics_agree(0.0, 1.0, 0.0, 2.0, 40)


def test_a_sigma_of_zero_or_one_sample_fails():
    with pytest.raises(replay.ReplayError, match="no mismatch"):
        replay.statistics_agree(0.0, 0.0, 0.0, 2.0, 40)
    with pytest.raises(replay.ReplayError, match="give no sigma"):
        replay.statistics_agree(0.0, 1.0, 0.0, 2.0, 1)


# CORNERS OF THE REPLAY
def _slews(spreads):
    return {corner: {"step@start=rest:slew_rise": 2.0, "step@start=rest:slew_fall": 2.0 * ratio}
            for corner, ratio in spreads.items()}


def test_replay_takes_tt_27_and_the_two_widest_spreads_in_either_order():
    assert replay.replay_corners(_slews({"tt_27": 1.1, "ss_m40": 1.5, "ff_85": 0.5, "sf_27": 1.2})) == ["tt_27", "ff_85", "ss_m40"]
    assert replay.replay_corners(_slews({"tt_27": 1.1, "ss_m40": 2.0, "ff_85": 0.6, "sf_27": 1.2})) == ["tt_27", "ss_m40", "ff_85"]


def test_replay_without_tt_27_or_a_slew_fails():
    with pytest.raises(replay.ReplayError, match="no figures at tt_27"):
        replay.replay_corners(_slews({"ss_m40": 1.5, "ff_85": 0.5, "sf_27": 1.2}))
    with pytest.raises(replay.ReplayError, match="no slew of the full step at ff_85"):
        replay.replay_corners({**_slews({"tt_27": 1.1, "ss_m40": 1.5}), "ff_85": {}})
    with pytest.raises(replay.ReplayError, match="not positive"):
        replay.replay_corners(_slews({"tt_27": 1.1, "ss_m40": -1.5, "ff_85": 0.5}))


def test_edges_apart_just_past_three_tolerances():
    figures = _slews({"tt_27": 1.0901, "ss_m40": 1.0899})
    assert replay.edges_apart(figures, ["tt_27", "ss_m40"]) == ["tt_27"]
    assert replay.edges_apart(_slews({"tt_27": 1 / 1.0901}), ["tt_27"]) == ["tt_27"]
    assert replay.edges_apart(_slews({"tt_27": 1 / 1.0899}), ["tt_27"]) == []


# WHAT SIGNOFF SIM PRINTED AND WROTE
def test_bench_lines_read_corners_and_levels():
    text = (CASES / "loopgain_output.txt").read_text()
    found = replay.bench_lines(text, "loopgain")
    assert found["tt_27"]["pm_deg@vin=0.65"] == 51.55 and found["tt_27"]["ugf_hz@vin=1.6"] == 1.312e5
    assert len(found["tt_27"]) == 10


def test_bench_lines_without_a_figure_or_with_a_garbled_one_fail():
    with pytest.raises(replay.ReplayError, match="printed no figure of step"):
        replay.bench_lines("Not a sign-off.\n", "step")
    with pytest.raises(replay.ReplayError, match="is not a figure"):
        replay.bench_lines("step tt_27: slew_rise=fast\n", "step")
    with pytest.raises(replay.ReplayError, match="is not finite"):
        replay.bench_lines("step tt_27: slew_rise=nan\n", "step")


def test_mismatch_statistics_read_and_fail_when_garbled(tmp_path):
    found = replay.read_statistics(CASES / "statistics.csv")
    assert found["vos_0v2_mv"] == (-0.796317, 2.62666)
    short = tmp_path / "short.csv"
    short.write_text("level,mean,sigma\nvos_0v2_mv,0.1,2.0\n")
    with pytest.raises(replay.ReplayError, match="no level vos_0v9_mv, vos_1v6_mv"):
        replay.read_statistics(short)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("level,mean,sigma\nvos_0v2_mv,low,2.0\n")
    with pytest.raises(replay.ReplayError, match="garbled row"):
        replay.read_statistics(garbled)
    with pytest.raises(replay.ReplayError, match="cannot read"):
        replay.read_statistics(tmp_path / "missing.csv")


def test_extracted_figures_leave_samples_out_and_fail_when_garbled(tmp_path):
    found = replay.extracted_figures(RUN / "values.csv", ["tt_27"])
    assert "phase_margin vin=0.65" in found["tt_27"] and not any("sample" in name for name in found["tt_27"])
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\niq,tt_27,six,uA,layout\n")
    with pytest.raises(replay.ReplayError, match="garbled row"):
        replay.extracted_figures(garbled, ["tt_27"])


def test_deviations_take_the_largest_over_the_corners_in_either_order():
    theirs = {"tt_27": {"iq": 6.0}, "ss_m40": {"iq": 6.0}}
    pairs = [("tt_27", "quiescent:iq_ua", "iq"), ("ss_m40", "quiescent:iq_ua", "iq")]
    first = replay.deviations({"tt_27": {"quiescent:iq_ua": 6.6}, "ss_m40": {"quiescent:iq_ua": 6.06}}, theirs, pairs)
    second = replay.deviations({"tt_27": {"quiescent:iq_ua": 6.06}, "ss_m40": {"quiescent:iq_ua": 6.6}}, theirs, pairs)
    assert first["quiescent:iq_ua"] == pytest.approx(0.1) and second["quiescent:iq_ua"] == pytest.approx(0.1)
    with pytest.raises(replay.ReplayError, match="no figure"):
        replay.deviations({}, theirs, pairs)


# SAMPLES AGAINST THE EXTRACTED RUN
STATISTICS = ROOT / "tests/fixtures/mismatch/statistics"


def test_samples_match_the_extracted_mismatch_run_as_statistics(with_allowance, replayed, record):
    assert_recorded(["benches/mismatch.py", "benches/mismatch.sp", "designs/buffer_50p/sizing.toml"])
    samples = len(record["evaluation"]["seeds"])
    misses = []
    for corner in replayed:
        statistics = replay.read_statistics(STATISTICS / f"{corner}.csv")
        for level, name in replay.OFFSET_LEVELS:
            mean = with_allowance[corner][f"mismatch:vos_{level}_mean_mv"]
            sigma = with_allowance[corner][f"mismatch:vos_{level}_sigma_mv"]
            for reason in replay.statistics_agree(mean, sigma, *statistics[name], samples):
                misses.append(f"{corner} {name}: {reason}")
    assert not misses, "\n".join(misses)
