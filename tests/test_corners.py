import math

import pytest

from tahsize import corners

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
