from pathlib import Path

import pytest

from tahsize import corners, study

TEMPERATURES = {"tt_27": 27, "ss_m40": -40, "ff_85": 85}
NAMES = list(TEMPERATURES)


# PRINTED FIGURES
def test_parse_reads_each_figure():
    assert study.parse("rise_ns = 3.2e+02\nslew_rise = 3.47\n") == {"rise_ns": 320.0, "slew_rise": 3.47}


@pytest.mark.parametrize("text", ["", "rise_ns = fast\n", "rise_ns = nan\n", "rise_ns = 1\nrise_ns = 2\n",
                                  "rise_ns = 1\nError: no such vector\n"])
def test_parse_refuses_garbled_output(text):
    with pytest.raises(study.StudyError):
        study.parse(text)


# VERDICTS
def rows(figures):
    return {name: (worst.value, worst.corner, worst.met)
            for name, _, worst, _ in study.judge(NAMES, figures, TEMPERATURES) if worst.bound == "max"}


def test_iq_just_past_the_budget_is_missed():
    figures = {"sweep@0:iq_max_s100": {"tt_27": 9.0, "ss_m40": 10.01, "ff_85": 8.0}}
    assert rows(figures)["sweep@0:iq_max_s100"] == (10.01, "ss_m40", False)
    figures = {"sweep@0:iq_max_s100": {"tt_27": 10.0, "ss_m40": 9.0, "ff_85": 8.0}}
    assert rows(figures)["sweep@0:iq_max_s100"] == (10.0, "tt_27", True)


def test_slew_just_under_two_is_missed():
    figures = {"full_step@0:slew_fall": {"tt_27": 2.5, "ss_m40": 1.99, "ff_85": 3.0}}
    ((_, _, worst, _),) = study.judge(NAMES, figures, TEMPERATURES)
    assert (worst.corner, worst.met) == ("ss_m40", False)


def test_error_is_judged_on_both_sides():
    figures = {"powerup@0:err_end_mv": {"tt_27": -5.01, "ss_m40": 0.0, "ff_85": 4.9}}
    low, high = [worst for _, _, worst, _ in study.judge(NAMES, figures, TEMPERATURES)]
    assert (low.corner, low.met, high.corner, high.met) == ("tt_27", False, "ff_85", True)


def test_hot_and_cold_rules_cover_their_corners_only():
    figures = {"rest@0:rising_rest_pct": {"tt_27": 5.0, "ss_m40": 5.0, "ff_85": 0.9},
               "rest@0:mcn_vds_min_mv": {"tt_27": 10.0, "ss_m40": 81.0, "ff_85": 10.0}}
    found = {name: (worst.corner, worst.met) for name, _, worst, _ in study.judge(NAMES, figures, TEMPERATURES)}
    assert found == {"rest@0:rising_rest_pct": ("ff_85", True), "rest@0:mcn_vds_min_mv": ("ss_m40", True)}
    figures["rest@0:mcn_vds_min_mv"]["ss_m40"] = 80.0
    found = {name: worst.met for name, _, worst, _ in study.judge(NAMES, figures, TEMPERATURES)}
    assert found["rest@0:mcn_vds_min_mv"] is False


def test_missing_corner_and_unknown_figure_fail():
    with pytest.raises(corners.CornerError):
        study.judge(NAMES, {"sweep@0:iq_max_s100": {"tt_27": 9.0, "ff_85": 8.0}}, TEMPERATURES)
    with pytest.raises(corners.CornerError):
        study.judge(NAMES, {"sweep@0:gain_db": {"tt_27": 9.0, "ss_m40": 1.0, "ff_85": 8.0}}, TEMPERATURES)


def test_runs_and_tables_fail_without_the_configuration(tmp_path):
    with pytest.raises(corners.CornerError, match="signoff/buffer_50p.toml: cannot read"):
        study.run_all(tmp_path, "buffer_50p", ["fold_pair"])
    with pytest.raises(corners.CornerError, match="signoff/buffer_50p.toml: cannot read"):
        study.write(tmp_path, "buffer_50p", ["fold_pair"], NAMES, {}, [], "tahsize study fold_pair")


def test_figure_of_a_failed_run_is_a_failed_row():
    figures = {"small_fall@0:slew_fall": {"tt_27": 2.5, "ff_85": 3.0}}
    ((name, _, worst, lacking),) = study.judge(NAMES, figures, TEMPERATURES, expected=list(figures))
    assert (worst.corner, lacking) == ("tt_27", ("ss_m40",))
    ((_, _, worst, lacking),) = study.judge(NAMES, {}, TEMPERATURES, expected=["small_fall@0:slew_fall"])
    assert worst is None and lacking == tuple(NAMES)
    text = study.table_markdown("fold_pair", study.judge(NAMES, figures, TEMPERATURES, list(figures)), [])
    assert "FAILED at ss_m40" in text


def test_every_deck_names_its_figures():
    figures = study.expected_figures(Path(__file__).resolve().parent.parent)
    assert "full_step@1.8:slew_fall" in figures and "rest@0:rising_rest_pct" in figures


def test_largest_error_has_an_upper_bound_only():
    figures = {"sweep@0:err_max_s100": {"tt_27": 1.0, "ss_m40": 5.01, "ff_85": 0.5}}
    ((_, _, worst, _),) = study.judge(NAMES, figures, TEMPERATURES)
    assert (worst.bound, worst.corner, worst.met) == ("max", "ss_m40", False)
