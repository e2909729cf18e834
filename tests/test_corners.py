import math
from pathlib import Path

import pytest

from tahsize import corners

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["tt_27", "ss_m40", "ff_85"]


def figures(*values):
    return dict(zip(NAMES, values))


# WORST OF A ONE-SIDED ROW
def test_minimum_picks_least_in_either_order():
    (low,) = corners.reduce(figures(3.0, 2.5, 4.0), NAMES, minimum=2)
    assert (low.value, low.corner, low.margin) == (2.5, "ss_m40", 0.5)
    (low,) = corners.reduce(figures(2.5, 3.0, 4.0), NAMES, minimum=2)
    assert (low.value, low.corner) == (2.5, "tt_27")


def test_maximum_picks_greatest_in_either_order():
    (high,) = corners.reduce(figures(7.0, 9.0, 8.0), NAMES, maximum=10)
    assert (high.value, high.corner, high.margin) == (9.0, "ss_m40", 1.0)
    (high,) = corners.reduce(figures(9.0, 7.0, 8.0), NAMES, maximum=10)
    assert (high.value, high.corner) == (9.0, "tt_27")


def test_just_past_each_limit():
    (low,) = corners.reduce(figures(3.0, 1.999, 4.0), NAMES, minimum=2)
    assert not low.met
    (high,) = corners.reduce(figures(3.0, 10.001, 4.0), NAMES, maximum=10)
    assert not high.met
    (edge,) = corners.reduce(figures(3.0, 10.0, 4.0), NAMES, maximum=10)
    assert edge.met


def test_two_sided_row_gives_both_ends():
    low, high = corners.reduce(figures(-6.0, 1.0, 4.0), NAMES, minimum=-5, maximum=5)
    assert (low.bound, low.corner, low.met) == ("min", "tt_27", False)
    assert (high.bound, high.corner, high.met) == ("max", "ff_85", True)


def test_row_without_limit_names_its_worst_end():
    (slow,) = corners.reduce(figures(300.0, 500.0, 400.0), NAMES, worst="max")
    assert (slow.corner, slow.margin, slow.met) == ("ss_m40", None, True)


# BROKEN INPUT
def test_missing_corner_fails():
    with pytest.raises(corners.CornerError, match="ff_85"):
        corners.reduce({"tt_27": 1.0, "ss_m40": 2.0}, NAMES, maximum=10)


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="nokit_27"):
        corners.reduce({**figures(1.0, 2.0, 3.0), "nokit_27": 1.0}, NAMES, maximum=10)


@pytest.mark.parametrize("bad", [math.nan, math.inf, "3.0", None, True])
def test_value_that_is_not_a_finite_number_fails(bad):
    with pytest.raises(corners.CornerError):
        corners.reduce(figures(1.0, bad, 3.0), NAMES, maximum=10)


def test_row_without_bound_fails():
    with pytest.raises(corners.CornerError):
        corners.reduce(figures(1.0, 2.0, 3.0), NAMES)
    with pytest.raises(corners.CornerError):
        corners.reduce(figures(1.0, 2.0, 3.0), [], maximum=10)


# CORNERS AND ROWS OF A DESIGN
CASES = ROOT / "tests/cases/corners"


def signoff(tmp_path, files):
    """A root whose signoff folder holds case files, as {name in signoff/: case}."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    for name, case in files.items():
        (tmp_path / "signoff" / name).write_text((CASES / case).read_text())
    return tmp_path


def limits(tmp_path, case, configuration="case.toml"):
    """A root with the design "case", whose configuration includes the case as its limits."""
    return signoff(tmp_path, {"case.toml": configuration, "case.limits.toml": case})


def test_buffer_50p_takes_its_configuration_and_its_lock():
    found = corners.design(ROOT, "buffer_50p")
    assert found.files == ("signoff/buffer_50p.toml", "signoff/buffer_50p.limits.toml")
    assert len(found.corners) == 15 and list(found.corners)[:3] == ["tt_m40", "tt_27", "tt_85"]
    assert found.corners["sf_m40"] == corners.Corner("sf_m40", "sf", -40, {"cload": "50p"}, 1.8)
    assert found.rows["slew_rise"].minimum == 2 and found.rows["slew_rise"].source == "signoff/buffer_50p.limits.toml"
    assert found.rows["hold_ripple"].maximum == 1 and found.rows["hold_ripple"].source == "signoff/buffer_50p.toml"


@pytest.mark.parametrize("name, load", [("buffer_20p", "20p"), ("buffer_200p", "200p")])
def test_design_without_configuration_takes_the_lock_alone(name, load):
    found = corners.of_specification(ROOT, name)
    assert found.files == (f"signoff/{name}.limits.toml",)
    assert len(found.corners) == 15 and {c.params["cload"] for c in found.corners.values()} == {load}
    assert "hold_ripple" not in found.rows and found.rows["iq"].maximum == 10


def test_two_designs_reduce_the_same_figures_over_their_own_corners(tmp_path):
    root = signoff(tmp_path, {f"{name}{kind}": f"{name}{kind}" for name in ("cold", "hot")
                              for kind in (".toml", ".limits.toml")})
    cold, hot = corners.design(root, "cold"), corners.design(root, "hot")
    assert cold.corners["ss_m40"] == corners.Corner("ss_m40", "ss", -40, {"cload": "20p"}, 1.8)
    assert hot.corners["ff_85"] == corners.Corner("ff_85", "ff", 85, {"cload": "200p"}, 1.8)
    measured = {"tt_27": 3.5, "ss_m40": 1.5, "ff_85": 3.2}
    (low,) = cold.reduce("slew_rise", {c: measured[c] for c in cold.corners})
    assert (low.value, low.corner, low.limit, low.met) == (1.5, "ss_m40", 2, False)
    (low,) = hot.reduce("slew_rise", {c: measured[c] for c in hot.corners})
    assert (low.value, low.corner, low.limit, low.met) == (3.2, "ff_85", 3, True)
    with pytest.raises(corners.CornerError, match="signoff/cold.limits.toml: row slew_rise: figure at unknown corner ff_85"):
        cold.reduce("slew_rise", measured)


def test_project_row_and_two_sided_row_of_a_design(tmp_path):
    root = signoff(tmp_path, {"cold.toml": "cold.toml", "cold.limits.toml": "cold.limits.toml"})
    cold = corners.design(root, "cold")
    (high,) = cold.reduce("hold_ripple", {"tt_27": 0.5, "ss_m40": 1.001})
    assert (high.corner, high.met) == ("ss_m40", False)
    low, high = cold.reduce("offset", {"tt_27": -10.001, "ss_m40": 9.0})
    assert (low.corner, low.met, high.corner, high.met) == ("tt_27", False, "ss_m40", True)


def test_stretch_row_without_limit_needs_its_worst_end(tmp_path):
    cold = corners.design(signoff(tmp_path, {"cold.toml": "cold.toml", "cold.limits.toml": "cold.limits.toml"}), "cold")
    (low,) = cold.reduce("psrr", {"tt_27": 60.0, "ss_m40": 55.0}, worst="min")
    assert (low.corner, low.margin) == ("ss_m40", None)
    with pytest.raises(corners.CornerError, match="signoff/cold.limits.toml: row psrr has no limit"):
        cold.reduce("psrr", {"tt_27": 60.0, "ss_m40": 55.0})
    with pytest.raises(corners.CornerError, match="signoff/cold.limits.toml: row slew_rise has a limit"):
        cold.reduce("slew_rise", {"tt_27": 3.0, "ss_m40": 2.5}, worst="min")
    with pytest.raises(corners.CornerError, match="no row nokit"):
        cold.reduce("nokit", {"tt_27": 3.0, "ss_m40": 2.5})


def test_row_without_limit_fails_naming_its_file(tmp_path):
    found = corners.design(limits(tmp_path, "no_limit.toml"), "case")
    with pytest.raises(corners.CornerError, match="signoff/case.limits.toml: row gain has no limit"):
        found.reduce("gain", {"tt_27": 60.0})
    with pytest.raises(corners.CornerError, match="signoff/case.limits.toml: row gain has no limit and is not a stretch row"):
        found.reduce("gain", {"tt_27": 60.0}, worst="min")


def test_row_with_its_own_corners_fails_naming_its_file(tmp_path):
    found = corners.design(limits(tmp_path, "own_corners.toml"), "case")
    with pytest.raises(corners.CornerError, match="signoff/case.limits.toml: row gain names its own corners"):
        found.reduce("gain", {"tt_27": 60.0})


def test_one_corner_table_reads(tmp_path):
    found = corners.design(limits(tmp_path, "one_corner.toml"), "case")
    assert found.corners == {"ss_m40": corners.Corner("ss_m40", "ss", -40, {}, 1.8)}


# MISSING AND GARBLED FILES
def test_missing_configuration_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="signoff/nokit.toml: cannot read"):
        corners.design(tmp_path, "nokit")
    with pytest.raises(corners.CornerError, match="signoff/nokit.toml, signoff/nokit.limits.toml: neither file exists"):
        corners.of_specification(tmp_path, "nokit")


def test_missing_limits_fail_naming_the_file(tmp_path):
    signoff(tmp_path, {"cold.toml": "cold.toml"})
    with pytest.raises(corners.CornerError, match="signoff/cold.limits.toml, included by signoff/cold.toml: cannot read"):
        corners.design(tmp_path, "cold")
    with pytest.raises(corners.CornerError, match="signoff/cold.limits.toml, included by signoff/cold.toml: cannot read"):
        corners.of_specification(tmp_path, "cold")


@pytest.mark.parametrize("case, message", [
    ("unclosed_table.toml", "cannot read"),
    ("no_temp.toml", "no temp"),
    ("no_name.toml", "no name"),
    ("temp_as_text.toml", "garbled corner"),
    ("temp_with_fraction.toml", "garbled corner"),
    ("process_as_number.toml", "garbled corner"),
    ("params_as_text.toml", "garbled corner"),
    ("vdd_as_text.toml", "garbled vdd of corner"),
    ("corner_as_text.toml", "garbled corner table"),
    ("corners_as_numbers.toml", "garbled corner 1"),
    ("corner_twice.toml", "corner tt_27 given twice"),
    ("no_corners.toml", "no corners"),
    ("min_as_text.toml", "row gain: garbled min '50'"),
    ("max_as_flag.toml", "row gain: garbled max True"),
    ("stretch_as_text.toml", "row gain: garbled stretch 'yes'"),
    ("about_as_number.toml", "row gain: garbled about 3"),
    ("row_without_figure.toml", "row gain: no figure"),
    ("row_without_name.toml", "garbled row"),
    ("rows_as_text.toml", "garbled row table"),
])
def test_garbled_limits_fail_naming_the_file(tmp_path, case, message):
    with pytest.raises(corners.CornerError, match=f"signoff/case.*{message}"):
        corners.design(limits(tmp_path, case), "case")


@pytest.mark.parametrize("configuration, message", [
    ("include_as_number.toml", "signoff/case.toml: garbled include 1"),
    ("include_with_variable.toml", "signoff/case.toml: include signoff/.top.limits.toml has a variable"),
    ("included_twice.toml", "signoff/case.limits.toml: included twice"),
    ("row_of_the_lock_again.toml", "signoff/case.limits.toml: row slew_rise given twice, first in signoff/case.toml"),
])
def test_garbled_configuration_fails_naming_the_file(tmp_path, configuration, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.design(limits(tmp_path, "cold.limits.toml", configuration), "case")
