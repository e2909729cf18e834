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


# CORNERS OF THE SPECIFICATION
def limits(tmp_path, case):
    """A root whose locked limits are the case file."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / corners.LIMITS).write_text((ROOT / "tests/cases/corners" / case).read_text())
    return tmp_path


def test_corners_come_from_the_locked_limits():
    table = corners.spec_corners(ROOT)
    assert len(table) == 15
    assert table["sf_m40"] == ("sf", -40) and table["fs_85"] == ("fs", 85)
    assert list(table)[:3] == ["tt_m40", "tt_27", "tt_85"]


def test_one_corner_table_reads(tmp_path):
    assert corners.spec_corners(limits(tmp_path, "one_corner.toml")) == {"ss_m40": ("ss", -40)}


def test_missing_limits_fail(tmp_path):
    with pytest.raises(corners.CornerError, match="cannot read corners"):
        corners.spec_corners(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("unclosed_table.toml", "cannot read corners"),
    ("no_temp.toml", "no temp"),
    ("no_name.toml", "no name"),
    ("temp_as_text.toml", "garbled corner"),
    ("temp_with_fraction.toml", "garbled corner"),
    ("process_as_number.toml", "garbled corner"),
    ("corner_as_text.toml", "garbled corner table"),
    ("corners_as_numbers.toml", "garbled corner 1"),
    ("corner_twice.toml", "corner tt_27 given twice"),
    ("no_corners.toml", "no corners"),
])
def test_garbled_corner_table_fails(tmp_path, case, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.spec_corners(limits(tmp_path, case))
