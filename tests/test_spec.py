import hashlib
import tomllib
from pathlib import Path

import pytest

from tahsize import spec

COMMITTED = Path(__file__).resolve().parent.parent / "specs" / "buffer_50p.toml"


def write(tmp_path, old="", new=""):
    text = COMMITTED.read_text()
    assert old in text
    path = tmp_path / "case.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def fails(path, key):
    with pytest.raises(spec.SpecError) as error:
        spec.load(path)
    assert key in str(error.value)
    assert path.name in str(error.value)


# COMMITTED SPEC
def test_committed():
    loaded = spec.load(COMMITTED)
    assert (loaded.name, loaded.kit) == ("buffer_50p", "sky130")
    assert loaded.load_pf == 50 and loaded.vdd_v == 1.8
    assert (loaded.vdd_min_v, loaded.vdd_max_v) == (1.62, 1.98)
    assert (loaded.quiescent_max_ua, loaded.ibn_ua, loaded.ibp_ua) == (10, 0.5, 0.5)
    assert (loaded.input_min_v, loaded.input_max_v) == (0.15, 1.65)
    assert (loaded.bias_scale_min, loaded.bias_scale_max) == (0.78, 1.19)
    assert loaded.path == COMMITTED


def test_hash_is_of_the_file_bytes(tmp_path):
    # A comment changes the bytes and the hash, though no value changes.
    loaded = spec.load(COMMITTED)
    assert loaded.sha256 == hashlib.sha256(COMMITTED.read_bytes()).hexdigest()
    path = write(tmp_path, 'name = "buffer_50p"', 'name = "buffer_50p"  # same values')
    assert spec.load(path).sha256 != loaded.sha256


# FILE AND SYNTAX
def test_missing_file(tmp_path):
    fails(tmp_path / "absent.toml", "absent.toml")


def test_garbled(tmp_path):
    fails(write(tmp_path, "vdd_v = 1.8", "vdd_v = = 1.8"), "TOML")


def test_missing_key(tmp_path):
    fails(write(tmp_path, "vdd_v = 1.8\n"), "supply.vdd_v")


def test_missing_table(tmp_path):
    fails(write(tmp_path, "[load]\ncapacitance_pf = 50\n"), "[load]")


def test_unknown_key(tmp_path):
    fails(write(tmp_path, "capacitance_pf", "capacitance_pff"), "load.capacitance_pff")


def test_unknown_table(tmp_path):
    fails(write(tmp_path, "[input]", "[output]\nswing_v = 1\n[input]"), "output")


# VALUES
def test_kit(tmp_path):
    fails(write(tmp_path, '"sky130"', '"nokit"'), "kit")


def test_bool(tmp_path):
    fails(write(tmp_path, "vdd_v = 1.8", "vdd_v = true"), "supply.vdd_v")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_not_finite(tmp_path, value):
    fails(write(tmp_path, "capacitance_pf = 50", f"capacitance_pf = {value}"),
          "load.capacitance_pf")


@pytest.mark.parametrize("value", ["0", "-50"])
def test_load_not_positive(tmp_path, value):
    fails(write(tmp_path, "capacitance_pf = 50", f"capacitance_pf = {value}"),
          "load.capacitance_pf")


def test_load_just_inside(tmp_path):
    path = write(tmp_path, "capacitance_pf = 50", "capacitance_pf = 1e-3")
    assert spec.load(path).load_pf == 1e-3


def test_input_empty(tmp_path):
    fails(write(tmp_path, "max_v = 1.65", "max_v = 0.15"), "input.max_v")


def test_input_just_apart(tmp_path):
    path = write(tmp_path, "max_v = 1.65", "max_v = 0.150001")
    assert spec.load(path).input_max_v == 0.150001


def test_input_above_supply(tmp_path):
    fails(write(tmp_path, "max_v = 1.65", "max_v = 1.85"), "input.max_v")
    fails(write(tmp_path, "max_v = 1.65", "max_v = 1.800001"), "input.max_v")


def test_input_at_supply(tmp_path):
    assert spec.load(write(tmp_path, "max_v = 1.65", "max_v = 1.8")).input_max_v == 1.8


def test_input_below_ground(tmp_path):
    fails(write(tmp_path, "min_v = 0.15", "min_v = -0.001"), "input.min_v")
    assert spec.load(write(tmp_path, "min_v = 0.15", "min_v = 0")).input_min_v == 0


@pytest.mark.parametrize("old, new, where", [
    ("vdd_v = 1.8", "vdd_v = 0", "supply.vdd_v"),
    ("vdd_v = 1.8", "vdd_v = -1.8", "supply.vdd_v"),
    ("quiescent_max_ua = 10", "quiescent_max_ua = 0", "current.quiescent_max_ua"),
    ("quiescent_max_ua = 10", "quiescent_max_ua = -10", "current.quiescent_max_ua"),
    ("ibn_ua = 0.5", "ibn_ua = 0", "current.ibn_ua"),
    ("ibp_ua = 0.5", "ibp_ua = -0.5", "current.ibp_ua"),
    ("scale_min = 0.78", "scale_min = 0", "bias_range.scale_min"),
    ("scale_min = 0.78", "scale_min = -0.78", "bias_range.scale_min"),
])
def test_not_positive(tmp_path, old, new, where):
    fails(write(tmp_path, old, new), where)


@pytest.mark.parametrize("old, new, field", [
    ("vdd_v = 1.8", "vdd_v = 1.650001", "vdd_v"),
    ("ibn_ua = 0.5", "ibn_ua = 1e-6", "ibn_ua"),
    ("ibp_ua = 0.5", "ibp_ua = 1e-6", "ibp_ua"),
    ("scale_min = 0.78", "scale_min = 1e-6", "bias_scale_min"),
])
def test_just_positive(tmp_path, old, new, field):
    value = float(new.split(" = ")[1])
    assert getattr(spec.load(write(tmp_path, old, new)), field) == value


def test_section_that_is_not_a_table(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text(COMMITTED.read_text().replace("[supply]\nvdd_v = 1.8\nmin_v = 1.62\nmax_v = 1.98\n", "").replace(
        'kit = "sky130"', 'kit = "sky130"\nsupply = 1.8'))
    fails(path, "supply must be a table")


@pytest.mark.parametrize("value", ["5", '""', "true"])
def test_name_that_is_not_a_string(tmp_path, value):
    fails(write(tmp_path, 'name = "buffer_50p"', f"name = {value}"), "name")


def test_bias_at_budget(tmp_path):
    path = write(tmp_path, "ibn_ua = 0.5\nibp_ua = 0.5", "ibn_ua = 5\nibp_ua = 5")
    assert spec.load(path).ibp_ua == 5


def test_bias_past_budget(tmp_path):
    path = write(tmp_path, "ibn_ua = 0.5\nibp_ua = 0.5", "ibn_ua = 5\nibp_ua = 5.001")
    fails(path, "current.quiescent_max_ua")


def test_bias_range_just_past_one(tmp_path):
    assert spec.load(write(tmp_path, "scale_min = 0.78", "scale_min = 1")).bias_scale_min == 1
    fails(write(tmp_path, "scale_min = 0.78", "scale_min = 1.001"), "bias_range.scale_min")
    fails(write(tmp_path, "scale_max = 1.19", "scale_max = 0.999"), "bias_range.scale_max")


def test_bias_range_missing(tmp_path):
    fails(write(tmp_path, "scale_max = 1.19", ""), "bias_range.scale_max")


# SUPPLY RANGE
@pytest.mark.parametrize("old, new, field", [
    ("min_v = 1.62", "min_v = 1.62", "vdd_min_v"),
    ("max_v = 1.98", "max_v = 1.98", "vdd_max_v"),
    ("min_v = 1.62", "min_v = 1.8", "vdd_min_v"),
    ("max_v = 1.98", "max_v = 1.8", "vdd_max_v"),
])
def test_supply_range_at_its_limits(tmp_path, old, new, field):
    value = float(new.split(" = ")[1])
    assert getattr(spec.load(write(tmp_path, old, new)), field) == value


@pytest.mark.parametrize("old, new, where", [
    ("min_v = 1.62", "min_v = 1.619", "supply.min_v"),
    ("max_v = 1.98", "max_v = 1.981", "supply.max_v"),
    ("min_v = 1.62", "min_v = 1.801", "supply.vdd_v"),
    ("max_v = 1.98", "max_v = 1.799", "supply.vdd_v"),
    ("min_v = 1.62", "min_v = 0", "supply.min_v"),
    ("max_v = 1.98", "max_v = nan", "supply.max_v"),
    ("min_v = 1.62", 'min_v = "1.62"', "supply.min_v"),
])
def test_supply_range_past_its_limits(tmp_path, old, new, where):
    fails(write(tmp_path, old, new), where)


@pytest.mark.parametrize("key", ["min_v = 1.62\n", "max_v = 1.98\n"])
def test_supply_range_missing(tmp_path, key):
    fails(write(tmp_path, key), "supply." + key.split(" = ")[0])


def test_every_specification_carries_the_kit_range():
    for path in sorted(COMMITTED.parent.glob("*.toml")):
        loaded = spec.load(path)
        assert (loaded.vdd_min_v, loaded.vdd_v, loaded.vdd_max_v) == (1.62, 1.8, 1.98), path.name


# SIGNOFF ROW OF THE BIAS RANGE
def test_signoff_bias_row_follows_specification():
    configuration = tomllib.loads((COMMITTED.parent.parent / "signoff" / "buffer_50p.toml").read_text())
    rows = [row for row in configuration["spec"] if row["name"] == "iq_bias_range"]
    assert len(rows) == 1, "signoff/buffer_50p.toml has no single iq_bias_range row"
    loaded = spec.load(COMMITTED)
    assert rows[0]["at"]["ibscale"] == [loaded.bias_scale_min, loaded.bias_scale_max]


# SIGNOFF ROWS OF THE STEP AT THE BIAS OF EACH TEMPERATURE
# The bias falls to scale_min at the coldest corners and rises to scale_max at the hottest.
def test_signoff_step_rows_follow_specification_bias_by_temperature():
    root = COMMITTED.parent.parent
    configuration = tomllib.loads((root / "signoff" / "buffer_50p.toml").read_text())
    limits = tomllib.loads((root / "signoff" / "buffer_50p.limits.toml").read_text())
    temperatures = {corner["name"]: corner["temp"] for corner in limits["corner"]}
    coldest = sorted(name for name, temp in temperatures.items() if temp == min(temperatures.values()))
    hottest = sorted(name for name, temp in temperatures.items() if temp == max(temperatures.values()))
    loaded = spec.load(COMMITTED)
    locked = {row["figure"]: row["min"] for row in limits["spec"] if row["name"] in ("slew_rise", "slew_fall")}
    expected = {
        "slew_rise_bias_cold": ("step.slew_rise", loaded.bias_scale_min, coldest),
        "slew_fall_bias_cold": ("step.slew_fall", loaded.bias_scale_min, coldest),
        "slew_rise_bias_hot": ("step.slew_rise", loaded.bias_scale_max, hottest),
        "slew_fall_bias_hot": ("step.slew_fall", loaded.bias_scale_max, hottest),
    }
    rows = {row["name"]: row for row in configuration["spec"] if row["name"] in expected}
    assert sorted(rows) == sorted(expected)
    for name, (figure, scale, corners) in expected.items():
        row = rows[name]
        assert (row["figure"], row["at"], sorted(row["corners"])) == (figure, {"ibscale": scale}, corners)
        assert row["min"] == locked[figure]
    assert len(coldest) == 5 and len(hottest) == 5
