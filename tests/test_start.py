import math
import subprocess
import sys
from pathlib import Path

import pytest

from tahsize import corners, equations, sizing, spec, start

ROOT = Path(__file__).resolve().parent.parent
SPECS = ("buffer_20p", "buffer_50p", "buffer_200p")


# SIZING RULES
def test_capacitor_units_split_past_the_largest_side():
    # 30 um on a side holds 1.8 pF, so 3.6 pF a capacitor still fits one unit and 3.7 pF needs two.
    assert start.capacitor_units(2 * 1.8e-12) == (1, 30.0)
    units, side = start.capacitor_units(2 * 1.85e-12)
    assert units == 2 and side == pytest.approx(21.6, abs=0.1)


def test_capacitor_side_stays_at_the_generator_minimum():
    # Magic's generator draws a MIM unit of 2 um on a side at the least.
    assert start.capacitor_units(1e-15) == (1, 2.0)


def test_level_shift_changes_only_the_followers_and_their_sinks():
    template = sizing.load(ROOT / start.TEMPLATE)
    shifted = start.level_shift(template, 20.0, 2)
    changed = {d.name for d, e in zip(template.devices, shifted.devices) if d != e}
    assert changed == {"M9a", "M9c", "M10a", "M10c"}
    assert shifted.device("M10a").l == 20.0 and shifted.device("M9a").fingers == 2 * template.device("M9a").fingers


# WORST OVER THE CORNERS
def test_worst_picks_least_margin_and_largest_ratio_in_either_order():
    first = {"loads": 0.05, "upper_k": 0.001}
    second = {"loads": 0.02, "upper_k": 0.003}
    for order in ((("tt_27", first), ("ff_85", second)), (("ff_85", second), ("tt_27", first))):
        found = start.worst_of(dict(order))
        assert found["loads"] == (0.02, "ff_85")
        assert found["upper_k"] == (0.003, "ff_85")


def test_worst_refuses_a_value_that_is_not_finite():
    with pytest.raises(start.StartError, match="loads at tt_27"):
        start.worst_of({"tt_27": {"loads": math.nan}})


# BOUNDS
MARGINS = ("upper_pair", "lower_pair", "loads", "control")


def met(**changed):
    """Figures of one corner, each far inside its bound unless changed."""
    return {name: 0.05 if name in MARGINS else 0.01 for name in start.FIGURES} | changed


@pytest.mark.parametrize("name", MARGINS)
def test_margin_just_above_zero_meets_and_zero_misses(name):
    for value, missed in ((1e-6, []), (0.0, [name]), (-1e-6, [name])):
        for order in ((("tt_27", met()), ("ss_m40", met(**{name: value}))),
                      (("ss_m40", met(**{name: value})), ("tt_27", met()))):
            worst, found = start.judge(dict(order))
            assert worst[name] == (value, "ss_m40") and found == missed


@pytest.mark.parametrize("name", ["upper_k", "lower_k"])
def test_ratio_just_below_two_meets_and_two_misses(name):
    for value, missed in ((1.999, []), (2.0, [name]), (2.001, [name])):
        for order in ((("tt_27", met()), ("ff_85", met(**{name: value}))),
                      (("ff_85", met(**{name: value})), ("tt_27", met()))):
            worst, found = start.judge(dict(order))
            assert worst[name] == (value, "ff_85") and found == missed


def test_judge_refuses_missing_unknown_and_absent_figures():
    with pytest.raises(start.StartError, match="no corner"):
        start.judge({})
    lacking = met()
    del lacking["control"]
    with pytest.raises(start.StartError, match=r"at ss_m40: missing \['control'\]"):
        start.judge({"tt_27": met(), "ss_m40": lacking})
    with pytest.raises(start.StartError, match=r"unknown \['gain'\]"):
        start.judge({"tt_27": met(gain=1.0)})
    with pytest.raises(start.StartError, match="upper_k at tt_27"):
        start.judge({"tt_27": met(upper_k=math.inf)})


# CORNERS
def test_start_reads_the_corners_without_the_study(tmp_path):
    with pytest.raises(corners.CornerError, match="signoff/buffer_20p.toml, signoff/buffer_20p.limits.toml"):
        start.corner_figures(tmp_path, None, spec.load(ROOT / "specs/buffer_20p.toml"))
    done = subprocess.run([sys.executable, "-c", "import sys, tahsize.start; print(*sorted(sys.modules))"],
                          cwd=ROOT, capture_output=True, text=True, check=True)
    assert "tahsize.corners" in done.stdout.split() and "tahsize.study" not in done.stdout.split()


# COMMITTED START POINTS
@pytest.mark.parametrize("name", SPECS)
def test_committed_start_is_fresh_and_meets_its_bounds(name, tmp_path):
    path, worst, missed = start.write(ROOT, f"specs/{name}.toml", tmp_path)
    assert path.read_text() == (ROOT / f"designs/{name}/start.toml").read_text()
    assert not missed, missed
    assert sizing.load(path).name == name
